v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp l=@l fingers=@fingers starve_l=@starve_l"
template="name=x1 wn=1 wp=2 l=0.15 fingers=1 starve_l=0.5"
}
V {}
S {}
E {}
L 4 -80 0 -50 0 {}
L 4 50 0 80 0 {}
L 4 -20 -60 -20 -40 {}
L 4 20 -60 20 -40 {}
L 4 -20 40 -20 60 {}
L 4 20 40 20 60 {}
L 4 -50 -40 50 -40 {}
L 4 50 -40 50 40 {}
L 4 50 40 -50 40 {}
L 4 -50 40 -50 -40 {}
L 4 -15 -15 10 0 {}
L 4 10 0 -15 15 {}
L 4 -15 15 -15 -15 {}
A 4 14 0 4 180 360 {}
L 4 -25 0 -15 0 {}
L 4 18 0 25 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=A dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=Y dir=out}
B 5 -22.5 -62.5 -17.5 -57.5 {name=VBP dir=in}
B 5 -22.5 57.5 -17.5 62.5 {name=VBN dir=in}
B 5 17.5 -62.5 22.5 -57.5 {name=VDD dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=VSS dir=inout}
T {A} -45 -7.5 0 0 0.15 0.15 {}
T {Y} 45 -7.5 0 1 0.15 0.15 {}
T {VBP} -30 -37.5 0 0 0.15 0.15 {}
T {VDD} 30 -37.5 0 1 0.15 0.15 {}
T {VBN} -30 27.5 0 0 0.15 0.15 {}
T {VSS} 30 27.5 0 1 0.15 0.15 {}
T {@symname} -50 -75 0 0 0.2 0.2 {}
T {@name} -50 62.5 0 0 0.2 0.2 {}
T {wn=@wn wp=@wp l=@l nf=@fingers} -50 80 0 0 0.15 0.15 {layer=13}
T {starve_l=@starve_l} -50 92.5 0 0 0.15 0.15 {layer=13}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp l=@l fingers=@fingers"
template="name=x1 wn=1 wp=2 l=0.15 fingers=1"
}
V {}
S {}
E {}
L 4 -60 -15 -30 -15 {}
L 4 -60 15 -30 15 {}
L 4 30 0 60 0 {}
L 4 0 -40 0 -12 {}
L 4 0 12 0 40 {}
L 4 -30 -25 20 0 {}
L 4 20 0 -30 25 {}
L 4 -30 25 -30 -25 {}
A 4 25 0 5 180 360 {}
B 5 -62.5 -17.5 -57.5 -12.5 {name=AP dir=in}
B 5 -62.5 12.5 -57.5 17.5 {name=AN dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {AP} -55 -27.5 0 0 0.15 0.15 {}
T {AN} -55 2.5 0 0 0.15 0.15 {}
T {Y} 55 -12.5 0 1 0.15 0.15 {}
T {VDD} 5 -37.5 0 0 0.15 0.15 {}
T {VSS} 5 27.5 0 0 0.15 0.15 {}
T {@symname} -60 -45 0 0 0.2 0.2 {}
T {@name} -30 42.5 0 0 0.2 0.2 {}
T {wn=@wn wp=@wp l=@l nf=@fingers} -30 60 0 0 0.15 0.15 {layer=13}

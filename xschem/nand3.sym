v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp l=@l fingers=@fingers"
template="name=x1 wn=1 wp=1 l=0.15 fingers=1"
}
V {}
S {}
E {}
L 4 -80 -20 -30 -20 {}
L 4 -80 0 -30 0 {}
L 4 -80 20 -30 20 {}
L 4 50 0 80 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -30 -40 0 -40 {}
L 4 -30 40 0 40 {}
L 4 -30 -40 -30 40 {}
A 4 0 0 40 270 180 {}
A 4 45 0 5 180 360 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=A dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=B dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=C dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=Y dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {A} -75 -32.5 0 0 0.15 0.15 {}
T {B} -75 -12.5 0 0 0.15 0.15 {}
T {C} -75 7.5 0 0 0.15 0.15 {}
T {Y} 75 -12.5 0 1 0.15 0.15 {}
T {VDD} 5 -57.5 0 0 0.15 0.15 {}
T {VSS} 5 47.5 0 0 0.15 0.15 {}
T {@symname} -80 -55 0 0 0.2 0.2 {}
T {@name} -30 62.5 0 0 0.2 0.2 {}
T {wn=@wn wp=@wp l=@l nf=@fingers} -30 80 0 0 0.15 0.15 {layer=13}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname l=@l units=@units"
template="name=x1 l=2 units=2"
}
V {}
S {}
E {}
L 4 -80 -20 -50 -20 {}
L 4 -80 20 -50 20 {}
L 4 50 -20 80 -20 {}
L 4 50 20 80 20 {}
L 4 0 50 0 80 {}
L 4 -50 -50 50 -50 {}
L 4 50 -50 50 50 {}
L 4 50 50 -50 50 {}
L 4 -50 50 -50 -50 {}
L 4 -50 -20 -30 -20 {}
L 4 -30 -20 -30 -15 {}
L 4 -30 -15 -36 -10 {}
L 4 -36 -10 -24 -5 {}
L 4 -24 -5 -30 0 {}
L 4 -30 0 -36 5 {}
L 4 -36 5 -24 10 {}
L 4 -24 10 -30 15 {}
L 4 -30 15 -30 20 {}
L 4 -30 20 -50 20 {}
L 4 50 -20 30 -20 {}
L 4 30 -20 30 -15 {}
L 4 30 -15 36 -10 {}
L 4 36 -10 24 -5 {}
L 4 24 -5 30 0 {}
L 4 30 0 36 5 {}
L 4 36 5 24 10 {}
L 4 24 10 30 15 {}
L 4 30 15 30 20 {}
L 4 30 20 50 20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=A1 dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=A2 dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=B1 dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=B2 dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {A1} -75 -32.5 0 0 0.15 0.15 {}
T {A2} -75 7.5 0 0 0.15 0.15 {}
T {B1} 75 -32.5 0 1 0.15 0.15 {}
T {B2} 75 7.5 0 1 0.15 0.15 {}
T {VSS} 5 57.5 0 0 0.15 0.15 {}
T {@symname} -50 -67.5 0 0 0.2 0.2 {}
T {@name} -50 82.5 0 0 0.2 0.2 {}
T {l=@l units=@units} -50 100 0 0 0.15 0.15 {layer=13}

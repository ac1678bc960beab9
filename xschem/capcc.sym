v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname unit_w=@unit_w unit_l=@unit_l units=@units"
template="name=x1 unit_w=4 unit_l=4 units=2"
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
L 4 -50 -20 -25 -20 {}
L 4 -25 -20 -25 -5 {}
L 4 -35 -5 -15 -5 {}
L 4 -35 5 -15 5 {}
L 4 -25 5 -25 20 {}
L 4 -25 20 -50 20 {}
L 4 50 -20 25 -20 {}
L 4 25 -20 25 -5 {}
L 4 15 -5 35 -5 {}
L 4 15 5 35 5 {}
L 4 25 5 25 20 {}
L 4 25 20 50 20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=TOPA dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=BOTA dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=TOPB dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=BOTB dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {TOPA} -75 -32.5 0 0 0.15 0.15 {}
T {BOTA} -75 7.5 0 0 0.15 0.15 {}
T {TOPB} 75 -32.5 0 1 0.15 0.15 {}
T {BOTB} 75 7.5 0 1 0.15 0.15 {}
T {VSS} 5 57.5 0 0 0.15 0.15 {}
T {@symname} -50 -67.5 0 0 0.2 0.2 {}
T {@name} -50 82.5 0 0 0.2 0.2 {}
T {unit_w=@unit_w unit_l=@unit_l units=@units} -50 100 0 0 0.15 0.15 {layer=13}

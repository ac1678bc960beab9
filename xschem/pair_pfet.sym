v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname w=@w l=@l units=@units"
template="name=x1 w=2 l=0.5 units=2"
}
V {}
S {}
E {}
L 4 -80 -20 -50 -20 {}
L 4 -80 20 -50 20 {}
L 4 -20 50 -20 80 {}
L 4 20 50 20 80 {}
L 4 -20 -80 -20 -50 {}
L 4 20 -80 20 -50 {}
L 4 -50 -50 50 -50 {}
L 4 50 -50 50 50 {}
L 4 50 50 -50 50 {}
L 4 -50 50 -50 -50 {}
L 4 -20 30 -20 50 {}
L 4 20 30 20 50 {}
L 4 -20 -30 20 -30 {}
L 4 -20 -30 -20 -10 {}
L 4 20 -30 20 -10 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INA dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=INB dir=in}
B 5 -22.5 77.5 -17.5 82.5 {name=DA dir=out}
B 5 17.5 77.5 22.5 82.5 {name=DB dir=out}
B 5 -22.5 -82.5 -17.5 -77.5 {name=S dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=VDD dir=inout}
T {INA} -45 -27.5 0 0 0.15 0.15 {}
T {INB} -45 12.5 0 0 0.15 0.15 {}
T {DA} -17.5 35 0 0 0.15 0.15 {}
T {DB} 17.5 35 0 1 0.15 0.15 {}
T {S} -17.5 -45 0 0 0.15 0.15 {}
T {VDD} 17.5 -45 0 1 0.15 0.15 {}
T {@symname} 30 -77.5 0 0 0.2 0.2 {}
T {@name} -50 82.5 0 0 0.2 0.2 {}
T {w=@w l=@l units=@units} -50 100 0 0 0.15 0.15 {layer=13}

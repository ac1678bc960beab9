v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname rows=@rows columns=@columns"
template="name=x1 rows=3 columns=3"
}
V {}
S {}
E {}
L 4 -20 -80 -20 -50 {}
L 4 20 -80 20 -50 {}
L 4 -80 0 -50 0 {}
L 4 0 50 0 80 {}
L 4 -50 -50 50 -50 {}
L 4 50 -50 50 50 {}
L 4 50 50 -50 50 {}
L 4 -50 50 -50 -50 {}
L 4 -50 0 -35 0 {}
L 4 -35 -15 -35 15 {}
L 4 -35 -5 -20 -20 {}
L 4 -20 -20 -20 -50 {}
L 4 -35 5 -20 20 {}
L 4 -20 20 0 20 {}
L 4 -35 0 5 0 {}
L 4 5 -15 5 15 {}
L 4 5 -5 20 -20 {}
L 4 20 -20 20 -50 {}
L 4 5 5 20 20 {}
L 4 20 20 0 20 {}
L 4 0 20 0 50 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=E1 dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=EN dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=B dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=C dir=inout}
T {E1} -17.5 -45 0 0 0.15 0.15 {}
T {EN} 17.5 -45 0 1 0.15 0.15 {}
T {B} -75 -12.5 0 0 0.15 0.15 {}
T {C} 5 57.5 0 0 0.15 0.15 {}
T {@symname} 30 -77.5 0 0 0.2 0.2 {}
T {@name} -50 82.5 0 0 0.2 0.2 {}
T {rows=@rows columns=@columns} -50 100 0 0 0.15 0.15 {layer=13}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname w=@w l=@l ref_units=@ref_units ratio=@ratio switch_w=@switch_w switch_l=@switch_l switch_fingers=@switch_fingers"
template="name=x1 w=2 l=0.5 ref_units=1 ratio=2 switch_w=2 switch_l=0.15 switch_fingers=4"
}
V {}
S {}
E {}
L 4 -80 0 -50 0 {}
L 4 50 0 80 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -50 -40 50 -40 {}
L 4 50 -40 50 40 {}
L 4 50 40 -50 40 {}
L 4 -50 40 -50 -40 {}
L 4 25 -20 25 20 {}
L 4 -35 0 25 0 {}
L 4 0 -40 0 -25 {}
L 4 25 -20 35 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=IN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=EN dir=in}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {IN} -75 -12.5 0 0 0.15 0.15 {}
T {OUT} 75 -12.5 0 1 0.15 0.15 {}
T {EN} 5 -57.5 0 0 0.15 0.15 {}
T {VSS} 5 42.5 0 0 0.15 0.15 {}
T {@symname} -50 -77.5 0 0 0.2 0.2 {}
T {@name} -50 62.5 0 0 0.2 0.2 {}
T {w=@w l=@l ref_units=@ref_units ratio=@ratio} -50 80 0 0 0.15 0.15 {layer=13}
T {switch_w=@switch_w switch_l=@switch_l switch_fingers=@switch_fingers} -50 95 0 0 0.15 0.15 {layer=13}
T {no reference: IN from another cell's diode} -50 110 0 0 0.15 0.15 {layer=13}

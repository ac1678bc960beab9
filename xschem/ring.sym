v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 0 -40 0 {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -30 -30 30 -30 {}
L 4 30 -30 30 30 {}
L 4 30 30 -30 30 {}
L 4 -30 30 -30 -30 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=B dir=inout}
T {B} -55 -12.5 0 0 0.15 0.15 {}
T {@symname} -40 -57.5 0 0 0.2 0.2 {}
T {@name} -40 42.5 0 0 0.2 0.2 {}
T {kind=@kind width=@width height=@height} -40 60 0 0 0.15 0.15 {layer=13}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -20 80 -20 {}
L 4 80 -20 80 20 {}
L 4 80 20 -40 20 {}
L 4 -40 20 -40 -20 {}
L 4 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=B dir=inout}
T {B} -37.5 -7.5 0 0 0.15 0.15 {layer=7}
T {@symname} 20 -5 0 0 0.2 0.2 {hcenter=true}
T {@name} -40 -40 0 0 0.2 0.2 {}

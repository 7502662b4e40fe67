v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 0 -60 0 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=LA dir=inout}
L 4 0 60 0 40 {}
B 5 -2.5 57.5 2.5 62.5 {name=LB dir=inout}
L 4 60 0 40 0 {}
B 5 57.5 -2.5 62.5 2.5 {name=VSS dir=inout}
T {LA} 2.5 -37.5 0 0 0.15 0.15 {layer=7}
T {LB} 2.5 27.5 0 0 0.15 0.15 {layer=7}
T {VSS} 37.5 -7.5 0 1 0.15 0.15 {layer=7}
T {@symname} 0 -10 0 0 0.2 0.2 {hcenter=true}
T {@name} 45 -55 0 0 0.2 0.2 {}

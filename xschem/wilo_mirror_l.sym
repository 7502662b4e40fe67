v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -20 -80 -20 -60 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=IREF dir=inout}
L 4 20 -80 20 -60 {}
B 5 17.5 -82.5 22.5 -77.5 {name=IOUT dir=inout}
L 4 0 80 0 60 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {IREF} -17.5 -57.5 0 1 0.15 0.15 {layer=7}
T {IOUT} 17.5 -57.5 0 0 0.15 0.15 {layer=7}
T {VSS} 2.5 42.5 0 0 0.15 0.15 {layer=7}
T {@symname} 0 10 0 0 0.2 0.2 {hcenter=true}
T {@name} 65 -75 0 0 0.2 0.2 {}

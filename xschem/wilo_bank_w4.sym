v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -20 -80 -20 -60 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=P dir=inout}
L 4 20 -80 20 -60 {}
B 5 17.5 -82.5 22.5 -77.5 {name=N dir=inout}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=G dir=in}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=VDD dir=inout}
L 4 0 80 0 60 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {P} -17.5 -57.5 0 1 0.15 0.15 {layer=7}
T {N} 17.5 -57.5 0 0 0.15 0.15 {layer=7}
T {G} -77.5 -7.5 0 0 0.15 0.15 {layer=7}
T {VDD} 77.5 -7.5 0 1 0.15 0.15 {layer=7}
T {VSS} 2.5 42.5 0 0 0.15 0.15 {layer=7}
T {@symname} 0 10 0 0 0.2 0.2 {hcenter=true}
T {@name} 85 -75 0 0 0.2 0.2 {}

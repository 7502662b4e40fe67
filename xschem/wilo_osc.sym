v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -110 80 -110 {}
L 4 80 -110 80 110 {}
L 4 80 110 -80 110 {}
L 4 -80 110 -80 -110 {}
L 4 0 -130 0 -110 {}
B 5 -2.5 -132.5 2.5 -127.5 {name=VDD dir=inout}
L 4 0 130 0 110 {}
B 5 -2.5 127.5 2.5 132.5 {name=VSS dir=inout}
L 4 -100 -100 -80 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=EN dir=in}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=IBIAS dir=inout}
L 4 -100 -70 -80 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=D0 dir=in}
L 4 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=D1 dir=in}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=D2 dir=in}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=D3 dir=in}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=D4 dir=in}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=D5 dir=in}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=D6 dir=in}
L 4 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=D7 dir=in}
L 4 100 -20 80 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=OUTP dir=inout}
L 4 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=OUTN dir=inout}
T {VDD} 2.5 -107.5 0 0 0.15 0.15 {layer=7}
T {VSS} 2.5 92.5 0 0 0.15 0.15 {layer=7}
T {EN} -77.5 -107.5 0 0 0.15 0.15 {layer=7}
T {IBIAS} -77.5 92.5 0 0 0.15 0.15 {layer=7}
T {D0} -77.5 -77.5 0 0 0.15 0.15 {layer=7}
T {D1} -77.5 -57.5 0 0 0.15 0.15 {layer=7}
T {D2} -77.5 -37.5 0 0 0.15 0.15 {layer=7}
T {D3} -77.5 -17.5 0 0 0.15 0.15 {layer=7}
T {D4} -77.5 2.5 0 0 0.15 0.15 {layer=7}
T {D5} -77.5 22.5 0 0 0.15 0.15 {layer=7}
T {D6} -77.5 42.5 0 0 0.15 0.15 {layer=7}
T {D7} -77.5 62.5 0 0 0.15 0.15 {layer=7}
T {OUTP} 77.5 -27.5 0 1 0.15 0.15 {layer=7}
T {OUTN} 77.5 12.5 0 1 0.15 0.15 {layer=7}
T {@symname} 0 -30 0 0 0.2 0.2 {hcenter=true}
T {@name} 85 -125 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wilo_caparray_unit} -480 -260 0 0 0.6 0.6 {}
T {Switched capacitor unit of the cmim capacitors C1 and C2, 2.2u x 2.2u each, in series through the nmos switch M of W=3u and L=0.13u} -480 -210 0 0 0.3 0.3 {}
T {The switch nodes A and B are each biased to GB through two rhigh segments of 0.5u x 17u, about 100 kOhm in all} -480 -180 0 0 0.3 0.3 {}
T {P and N take the top plates, and a high G turns the switch on} -480 -150 0 0 0.3 0.3 {}
T {Written by xschem/draw.py, which is edited in place of this file} -480 -120 0 0 0.3 0.3 {}
C {iopin.sym} -460 -40 0 0 {name=p1 lab=P}
C {iopin.sym} -460 0 0 0 {name=p2 lab=N}
C {ipin.sym} -420 40 0 0 {name=p3 lab=G}
C {ipin.sym} -420 80 0 0 {name=p4 lab=GB}
C {iopin.sym} -460 120 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -100 60 0 0 {name=C1
model=cap_cmim
w=2.2u
l=2.2u
m=1
spiceprefix=X
}
N -100 30 -100 -10 {lab=P}
C {lab_pin.sym} -100 -10 0 1 {name=l1 sig_type=std_logic lab=P}
N -100 90 -100 130 {lab=A}
C {lab_pin.sym} -100 130 0 1 {name=l2 sig_type=std_logic lab=A}
C {sg13g2_pr/cap_cmim.sym} 100 60 0 0 {name=C2
model=cap_cmim
w=2.2u
l=2.2u
m=1
spiceprefix=X
}
N 100 30 100 -10 {lab=N}
C {lab_pin.sym} 100 -10 0 1 {name=l3 sig_type=std_logic lab=N}
N 100 90 100 130 {lab=B}
C {lab_pin.sym} 100 130 0 1 {name=l4 sig_type=std_logic lab=B}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=M
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 320 30 320 -10 {lab=A}
C {lab_pin.sym} 320 -10 0 1 {name=l5 sig_type=std_logic lab=A}
N 320 90 320 130 {lab=B}
C {lab_pin.sym} 320 130 0 1 {name=l6 sig_type=std_logic lab=B}
N 280 60 240 60 {lab=G}
C {lab_pin.sym} 240 60 0 0 {name=l7 sig_type=std_logic lab=G}
N 320 60 400 60 {lab=VSS}
C {lab_pin.sym} 400 60 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} -100 300 0 0 {name=RA1
model=rhigh
w=0.5u
l=17u
body=VSS
b=0
m=1
spiceprefix=X
}
N -100 270 -100 230 {lab=A}
C {lab_pin.sym} -100 230 0 1 {name=l9 sig_type=std_logic lab=A}
N -100 330 -100 370 {lab=RA1}
C {lab_pin.sym} -100 370 0 1 {name=l10 sig_type=std_logic lab=RA1}
C {sg13g2_pr/rhigh.sym} 100 300 0 0 {name=RA2
model=rhigh
w=0.5u
l=17u
body=VSS
b=0
m=1
spiceprefix=X
}
N 100 270 100 230 {lab=RA1}
C {lab_pin.sym} 100 230 0 1 {name=l11 sig_type=std_logic lab=RA1}
N 100 330 100 370 {lab=GB}
C {lab_pin.sym} 100 370 0 1 {name=l12 sig_type=std_logic lab=GB}
C {sg13g2_pr/rhigh.sym} -100 500 0 0 {name=RB1
model=rhigh
w=0.5u
l=17u
body=VSS
b=0
m=1
spiceprefix=X
}
N -100 470 -100 430 {lab=B}
C {lab_pin.sym} -100 430 0 1 {name=l13 sig_type=std_logic lab=B}
N -100 530 -100 570 {lab=RB1}
C {lab_pin.sym} -100 570 0 1 {name=l14 sig_type=std_logic lab=RB1}
C {sg13g2_pr/rhigh.sym} 100 500 0 0 {name=RB2
model=rhigh
w=0.5u
l=17u
body=VSS
b=0
m=1
spiceprefix=X
}
N 100 470 100 430 {lab=RB1}
C {lab_pin.sym} 100 430 0 1 {name=l15 sig_type=std_logic lab=RB1}
N 100 530 100 570 {lab=GB}
C {lab_pin.sym} 100 570 0 1 {name=l16 sig_type=std_logic lab=GB}

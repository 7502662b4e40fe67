v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wilo_bank_w1} -480 -320 0 0 0.6 0.6 {}
T {Switched capacitor cell of the oscillator's bank, weight 1. The cmim capacitors C1 and C2, 1.76u x 1.76u each, are in series through the nmos switch M of W=1.4u and L=0.13u} -480 -270 0 0 0.3 0.3 {}
T {The side s solves 1.5 s^2 + 0.16 s = 1 (1.5 x 1.7^2 + 0.16 x 1.7) in fF, from the kit's 1.5 fF/um2 and 40 aF/um of cmim_core, so each plate scales with the weight, its edge included, and then takes the layout generator's trim, which brings the bit near its binary weight of the bank} -480 -240 0 0 0.3 0.3 {}
T {While G is low, the hv pmos MPA and MPB (0.3u/1.5u) sit in triode and hold A and B near VDD through a path that conducts both ways. They are off while G is high} -480 -210 0 0 0.3 0.3 {}
T {While G is high, MNA and MNB (0.3u/0.8u) pull A and B to VSS. Both bias devices are 0.15u wide for each unit of weight and never narrower than 0.3u} -480 -180 0 0 0.3 0.3 {}
T {P and N take the top plates, and a high G turns the cell on} -480 -150 0 0 0.3 0.3 {}
T {Written by xschem/draw.py, which is edited in place of this file} -480 -120 0 0 0.3 0.3 {}
C {iopin.sym} -460 -40 0 0 {name=p1 lab=P}
C {iopin.sym} -460 0 0 0 {name=p2 lab=N}
C {ipin.sym} -420 40 0 0 {name=p3 lab=G}
C {iopin.sym} -460 80 0 0 {name=p4 lab=VDD}
C {iopin.sym} -460 120 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -100 60 0 0 {name=C1
model=cap_cmim
w=1.76u
l=1.76u
m=1
spiceprefix=X
}
N -100 30 -100 -10 {lab=P}
C {lab_pin.sym} -100 -10 0 1 {name=l1 sig_type=std_logic lab=P}
N -100 90 -100 130 {lab=A}
C {lab_pin.sym} -100 130 0 1 {name=l2 sig_type=std_logic lab=A}
C {sg13g2_pr/cap_cmim.sym} 100 60 0 0 {name=C2
model=cap_cmim
w=1.76u
l=1.76u
m=1
spiceprefix=X
}
N 100 30 100 -10 {lab=N}
C {lab_pin.sym} 100 -10 0 1 {name=l3 sig_type=std_logic lab=N}
N 100 90 100 130 {lab=B}
C {lab_pin.sym} 100 130 0 1 {name=l4 sig_type=std_logic lab=B}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=M
l=0.13u
w=1.4u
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
C {sg13g2_pr/sg13_hv_pmos.sym} -100 300 0 0 {name=MPA
l=1.5u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -80 270 -80 230 {lab=VDD}
C {lab_pin.sym} -80 230 0 1 {name=l9 sig_type=std_logic lab=VDD}
N -80 330 -80 370 {lab=A}
C {lab_pin.sym} -80 370 0 1 {name=l10 sig_type=std_logic lab=A}
N -120 300 -160 300 {lab=G}
C {lab_pin.sym} -160 300 0 0 {name=l11 sig_type=std_logic lab=G}
N -80 300 0 300 {lab=VDD}
C {lab_pin.sym} 0 300 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 300 0 0 {name=MNA
l=0.8u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 120 270 120 230 {lab=A}
C {lab_pin.sym} 120 230 0 1 {name=l13 sig_type=std_logic lab=A}
N 120 330 120 370 {lab=VSS}
C {lab_pin.sym} 120 370 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 80 300 40 300 {lab=G}
C {lab_pin.sym} 40 300 0 0 {name=l15 sig_type=std_logic lab=G}
N 120 300 200 300 {lab=VSS}
C {lab_pin.sym} 200 300 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 300 0 0 {name=MPB
l=1.5u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 320 270 320 230 {lab=VDD}
C {lab_pin.sym} 320 230 0 1 {name=l17 sig_type=std_logic lab=VDD}
N 320 330 320 370 {lab=B}
C {lab_pin.sym} 320 370 0 1 {name=l18 sig_type=std_logic lab=B}
N 280 300 240 300 {lab=G}
C {lab_pin.sym} 240 300 0 0 {name=l19 sig_type=std_logic lab=G}
N 320 300 400 300 {lab=VDD}
C {lab_pin.sym} 400 300 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MNB
l=0.8u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 520 270 520 230 {lab=B}
C {lab_pin.sym} 520 230 0 1 {name=l21 sig_type=std_logic lab=B}
N 520 330 520 370 {lab=VSS}
C {lab_pin.sym} 520 370 0 1 {name=l22 sig_type=std_logic lab=VSS}
N 480 300 440 300 {lab=G}
C {lab_pin.sym} 440 300 0 0 {name=l23 sig_type=std_logic lab=G}
N 520 300 600 300 {lab=VSS}
C {lab_pin.sym} 600 300 0 1 {name=l24 sig_type=std_logic lab=VSS}

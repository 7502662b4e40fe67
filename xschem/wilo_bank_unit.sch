v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wilo_bank_unit} -480 -290 0 0 0.6 0.6 {}
T {Switched capacitor unit of the oscillator's bank: cmim capacitors C1 and C2, 1.7u x 1.7u each, in series through the nmos switch M of W=1.4u and L=0.13u} -480 -240 0 0 0.3 0.3 {}
T {While G is high, MDA and MDB (0.3u/2u) pull A and B to VSS. While GB is high, the source followers MUA and MUB (0.3u/5u) pull them up from VDD} -480 -210 0 0 0.3 0.3 {}
T {P and N take the top plates, and a high G with a low GB turns the bit on} -480 -180 0 0 0.3 0.3 {}
T {Written by xschem/draw.py, which is edited in place of this file} -480 -150 0 0 0.3 0.3 {}
C {iopin.sym} -460 -60 0 0 {name=p1 lab=P}
C {iopin.sym} -460 -20 0 0 {name=p2 lab=N}
C {ipin.sym} -420 20 0 0 {name=p3 lab=G}
C {ipin.sym} -420 60 0 0 {name=p4 lab=GB}
C {iopin.sym} -460 100 0 0 {name=p5 lab=VDD}
C {iopin.sym} -460 140 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -100 60 0 0 {name=C1
model=cap_cmim
w=1.7u
l=1.7u
m=1
spiceprefix=X
}
N -100 30 -100 -10 {lab=P}
C {lab_pin.sym} -100 -10 0 1 {name=l1 sig_type=std_logic lab=P}
N -100 90 -100 130 {lab=A}
C {lab_pin.sym} -100 130 0 1 {name=l2 sig_type=std_logic lab=A}
C {sg13g2_pr/cap_cmim.sym} 100 60 0 0 {name=C2
model=cap_cmim
w=1.7u
l=1.7u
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
C {sg13g2_pr/sg13_lv_nmos.sym} -100 300 0 0 {name=MDA
l=2u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -80 270 -80 230 {lab=A}
C {lab_pin.sym} -80 230 0 1 {name=l9 sig_type=std_logic lab=A}
N -80 330 -80 370 {lab=VSS}
C {lab_pin.sym} -80 370 0 1 {name=l10 sig_type=std_logic lab=VSS}
N -120 300 -160 300 {lab=G}
C {lab_pin.sym} -160 300 0 0 {name=l11 sig_type=std_logic lab=G}
N -80 300 0 300 {lab=VSS}
C {lab_pin.sym} 0 300 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 300 0 0 {name=MUA
l=5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 120 270 120 230 {lab=VDD}
C {lab_pin.sym} 120 230 0 1 {name=l13 sig_type=std_logic lab=VDD}
N 120 330 120 370 {lab=A}
C {lab_pin.sym} 120 370 0 1 {name=l14 sig_type=std_logic lab=A}
N 80 300 40 300 {lab=GB}
C {lab_pin.sym} 40 300 0 0 {name=l15 sig_type=std_logic lab=GB}
N 120 300 200 300 {lab=VSS}
C {lab_pin.sym} 200 300 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MDB
l=2u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 320 270 320 230 {lab=B}
C {lab_pin.sym} 320 230 0 1 {name=l17 sig_type=std_logic lab=B}
N 320 330 320 370 {lab=VSS}
C {lab_pin.sym} 320 370 0 1 {name=l18 sig_type=std_logic lab=VSS}
N 280 300 240 300 {lab=G}
C {lab_pin.sym} 240 300 0 0 {name=l19 sig_type=std_logic lab=G}
N 320 300 400 300 {lab=VSS}
C {lab_pin.sym} 400 300 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MUB
l=5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 520 270 520 230 {lab=VDD}
C {lab_pin.sym} 520 230 0 1 {name=l21 sig_type=std_logic lab=VDD}
N 520 330 520 370 {lab=B}
C {lab_pin.sym} 520 370 0 1 {name=l22 sig_type=std_logic lab=B}
N 480 300 440 300 {lab=GB}
C {lab_pin.sym} 440 300 0 0 {name=l23 sig_type=std_logic lab=GB}
N 520 300 600 300 {lab=VSS}
C {lab_pin.sym} 600 300 0 1 {name=l24 sig_type=std_logic lab=VSS}

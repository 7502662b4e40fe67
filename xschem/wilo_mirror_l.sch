v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wilo_mirror_l} -480 -460 0 0 0.6 0.6 {}
T {Low-voltage nmos cascode mirror, large, ratio 1:16: M1 and M3 of 1 units, M2 and M4 of 16 units} -480 -410 0 0 0.3 0.3 {}
T {Units of ng=2 and w=10u, the mirror row at L=1u and the cascode row at L=0.5u} -480 -380 0 0 0.3 0.3 {}
T {IREF biases the cascode gates, and the rppd R1 of 1u x 10u drops it to G, the mirror gates and the drain of M3} -480 -350 0 0 0.3 0.3 {}
T {The dummies MD1 to MD4 end the two rows and have every terminal on VSS} -480 -320 0 0 0.3 0.3 {}
T {Written by xschem/draw.py, which is edited in place of this file} -480 -290 0 0 0.3 0.3 {}
C {iopin.sym} -460 -240 0 0 {name=p1 lab=IREF}
C {iopin.sym} -460 -200 0 0 {name=p2 lab=IOUT}
C {iopin.sym} -460 -160 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/rppd.sym} 880 -100 0 0 {name=R1
model=rppd
w=1u
l=10u
body=VSS
b=0
m=1
spiceprefix=X
}
N 880 -130 880 -170 {lab=IREF}
C {lab_pin.sym} 880 -170 0 1 {name=l1 sig_type=std_logic lab=IREF}
N 880 -70 880 -30 {lab=G}
C {lab_pin.sym} 880 -30 0 1 {name=l2 sig_type=std_logic lab=G}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -100 0 0 {name=MD3
l=0.5u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -140 -130 -140 -170 {lab=VSS}
C {lab_pin.sym} -140 -170 0 1 {name=l3 sig_type=std_logic lab=VSS}
N -140 -70 -140 -30 {lab=VSS}
C {lab_pin.sym} -140 -30 0 1 {name=l4 sig_type=std_logic lab=VSS}
N -180 -100 -220 -100 {lab=VSS}
C {lab_pin.sym} -220 -100 0 0 {name=l5 sig_type=std_logic lab=VSS}
N -140 -100 -60 -100 {lab=VSS}
C {lab_pin.sym} -60 -100 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=M3
l=0.5u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 120 -130 120 -170 {lab=G}
C {lab_pin.sym} 120 -170 0 1 {name=l7 sig_type=std_logic lab=G}
N 120 -70 120 -30 {lab=X1}
C {lab_pin.sym} 120 -30 0 1 {name=l8 sig_type=std_logic lab=X1}
N 80 -100 40 -100 {lab=IREF}
C {lab_pin.sym} 40 -100 0 0 {name=l9 sig_type=std_logic lab=IREF}
N 120 -100 200 -100 {lab=VSS}
C {lab_pin.sym} 200 -100 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -100 0 0 {name=M4
l=0.5u
w=10u
ng=2
m=16
model=sg13_lv_nmos
spiceprefix=X
}
N 380 -130 380 -170 {lab=IOUT}
C {lab_pin.sym} 380 -170 0 1 {name=l11 sig_type=std_logic lab=IOUT}
N 380 -70 380 -30 {lab=X2}
C {lab_pin.sym} 380 -30 0 1 {name=l12 sig_type=std_logic lab=X2}
N 340 -100 300 -100 {lab=IREF}
C {lab_pin.sym} 300 -100 0 0 {name=l13 sig_type=std_logic lab=IREF}
N 380 -100 460 -100 {lab=VSS}
C {lab_pin.sym} 460 -100 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -100 0 0 {name=MD4
l=0.5u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 640 -130 640 -170 {lab=VSS}
C {lab_pin.sym} 640 -170 0 1 {name=l15 sig_type=std_logic lab=VSS}
N 640 -70 640 -30 {lab=VSS}
C {lab_pin.sym} 640 -30 0 1 {name=l16 sig_type=std_logic lab=VSS}
N 600 -100 560 -100 {lab=VSS}
C {lab_pin.sym} 560 -100 0 0 {name=l17 sig_type=std_logic lab=VSS}
N 640 -100 720 -100 {lab=VSS}
C {lab_pin.sym} 720 -100 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 160 0 0 {name=MD1
l=1u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -140 130 -140 90 {lab=VSS}
C {lab_pin.sym} -140 90 0 1 {name=l19 sig_type=std_logic lab=VSS}
N -140 190 -140 230 {lab=VSS}
C {lab_pin.sym} -140 230 0 1 {name=l20 sig_type=std_logic lab=VSS}
N -180 160 -220 160 {lab=VSS}
C {lab_pin.sym} -220 160 0 0 {name=l21 sig_type=std_logic lab=VSS}
N -140 160 -60 160 {lab=VSS}
C {lab_pin.sym} -60 160 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 160 0 0 {name=M1
l=1u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 120 130 120 90 {lab=X1}
C {lab_pin.sym} 120 90 0 1 {name=l23 sig_type=std_logic lab=X1}
N 120 190 120 230 {lab=VSS}
C {lab_pin.sym} 120 230 0 1 {name=l24 sig_type=std_logic lab=VSS}
N 80 160 40 160 {lab=G}
C {lab_pin.sym} 40 160 0 0 {name=l25 sig_type=std_logic lab=G}
N 120 160 200 160 {lab=VSS}
C {lab_pin.sym} 200 160 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 160 0 0 {name=M2
l=1u
w=10u
ng=2
m=16
model=sg13_lv_nmos
spiceprefix=X
}
N 380 130 380 90 {lab=X2}
C {lab_pin.sym} 380 90 0 1 {name=l27 sig_type=std_logic lab=X2}
N 380 190 380 230 {lab=VSS}
C {lab_pin.sym} 380 230 0 1 {name=l28 sig_type=std_logic lab=VSS}
N 340 160 300 160 {lab=G}
C {lab_pin.sym} 300 160 0 0 {name=l29 sig_type=std_logic lab=G}
N 380 160 460 160 {lab=VSS}
C {lab_pin.sym} 460 160 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 160 0 0 {name=MD2
l=1u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 640 130 640 90 {lab=VSS}
C {lab_pin.sym} 640 90 0 1 {name=l31 sig_type=std_logic lab=VSS}
N 640 190 640 230 {lab=VSS}
C {lab_pin.sym} 640 230 0 1 {name=l32 sig_type=std_logic lab=VSS}
N 600 160 560 160 {lab=VSS}
C {lab_pin.sym} 560 160 0 0 {name=l33 sig_type=std_logic lab=VSS}
N 640 160 720 160 {lab=VSS}
C {lab_pin.sym} 720 160 0 1 {name=l34 sig_type=std_logic lab=VSS}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wilo_pair_p_m} -480 -260 0 0 0.6 0.6 {}
T {Matched pmos pair, medium: W=40u (8 fingers of 5u) and L=0.13u for each device} -480 -210 0 0 0.3 0.3 {}
T {Built of units with ng=2 and w=10u, in the row MD1 A B B A ... MD2} -480 -180 0 0 0.3 0.3 {}
T {The dummies MD1 and MD2 have every terminal on B} -480 -150 0 0 0.3 0.3 {}
T {Written by xschem/draw.py, which is edited in place of this file} -480 -120 0 0 0.3 0.3 {}
C {iopin.sym} -460 -40 0 0 {name=p1 lab=DA}
C {iopin.sym} -460 0 0 0 {name=p2 lab=DB}
C {ipin.sym} -420 40 0 0 {name=p3 lab=GA}
C {ipin.sym} -420 80 0 0 {name=p4 lab=GB}
C {iopin.sym} -460 120 0 0 {name=p5 lab=S}
C {iopin.sym} -460 160 0 0 {name=p6 lab=B}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 60 0 0 {name=MD1
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -140 30 -140 -10 {lab=B}
C {lab_pin.sym} -140 -10 0 1 {name=l1 sig_type=std_logic lab=B}
N -140 90 -140 130 {lab=B}
C {lab_pin.sym} -140 130 0 1 {name=l2 sig_type=std_logic lab=B}
N -180 60 -220 60 {lab=B}
C {lab_pin.sym} -220 60 0 0 {name=l3 sig_type=std_logic lab=B}
N -140 60 -60 60 {lab=B}
C {lab_pin.sym} -60 60 0 1 {name=l4 sig_type=std_logic lab=B}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 60 0 0 {name=MA
l=0.13u
w=10u
ng=2
m=4
model=sg13_lv_pmos
spiceprefix=X
}
N 120 30 120 -10 {lab=S}
C {lab_pin.sym} 120 -10 0 1 {name=l5 sig_type=std_logic lab=S}
N 120 90 120 130 {lab=DA}
C {lab_pin.sym} 120 130 0 1 {name=l6 sig_type=std_logic lab=DA}
N 80 60 40 60 {lab=GA}
C {lab_pin.sym} 40 60 0 0 {name=l7 sig_type=std_logic lab=GA}
N 120 60 200 60 {lab=B}
C {lab_pin.sym} 200 60 0 1 {name=l8 sig_type=std_logic lab=B}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 60 0 0 {name=MB
l=0.13u
w=10u
ng=2
m=4
model=sg13_lv_pmos
spiceprefix=X
}
N 380 30 380 -10 {lab=S}
C {lab_pin.sym} 380 -10 0 1 {name=l9 sig_type=std_logic lab=S}
N 380 90 380 130 {lab=DB}
C {lab_pin.sym} 380 130 0 1 {name=l10 sig_type=std_logic lab=DB}
N 340 60 300 60 {lab=GB}
C {lab_pin.sym} 300 60 0 0 {name=l11 sig_type=std_logic lab=GB}
N 380 60 460 60 {lab=B}
C {lab_pin.sym} 460 60 0 1 {name=l12 sig_type=std_logic lab=B}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 60 0 0 {name=MD2
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 640 30 640 -10 {lab=B}
C {lab_pin.sym} 640 -10 0 1 {name=l13 sig_type=std_logic lab=B}
N 640 90 640 130 {lab=B}
C {lab_pin.sym} 640 130 0 1 {name=l14 sig_type=std_logic lab=B}
N 600 60 560 60 {lab=B}
C {lab_pin.sym} 560 60 0 0 {name=l15 sig_type=std_logic lab=B}
N 640 60 720 60 {lab=B}
C {lab_pin.sym} 720 60 0 1 {name=l16 sig_type=std_logic lab=B}

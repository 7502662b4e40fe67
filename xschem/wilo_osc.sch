v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wilo_osc} -480 -390 0 0 0.6 0.6 {}
T {LC oscillator: the core of wilo_osc_core with a footer MF below its tail, a start-up boost branch, an enabled bias diode and a gated bank} -480 -340 0 0 0.3 0.3 {}
T {EN low opens the bias switch MS below the diode MB and the transmission gate MG and MGP to the tail gate, pulls the tail gate to VSS, turns off the footer, the boost switch and the bank's supply header MH, and holds every code bit low} -480 -310 0 0 0.3 0.3 {}
T {The boost branch MTB conducts for the delay of the weak inverter XD1 into the MOS capacitor MC after EN rises} -480 -280 0 0 0.3 0.3 {}
T {The tank's fixed capacitors CF1 and CF2, 9.95u x 9.95u each, stand in antiparallel across OUTP and OUTN} -480 -250 0 0 0.3 0.3 {}
T {Written by xschem/draw.py, which is edited in place of this file} -480 -220 0 0 0.3 0.3 {}
C {iopin.sym} -460 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -460 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -420 -120 0 0 {name=p3 lab=EN}
C {iopin.sym} -460 -80 0 0 {name=p4 lab=IBIAS}
C {ipin.sym} -420 -40 0 0 {name=p5 lab=D0}
C {ipin.sym} -420 0 0 0 {name=p6 lab=D1}
C {ipin.sym} -420 40 0 0 {name=p7 lab=D2}
C {ipin.sym} -420 80 0 0 {name=p8 lab=D3}
C {ipin.sym} -420 120 0 0 {name=p9 lab=D4}
C {ipin.sym} -420 160 0 0 {name=p10 lab=D5}
C {ipin.sym} -420 200 0 0 {name=p11 lab=D6}
C {ipin.sym} -420 240 0 0 {name=p12 lab=D7}
C {iopin.sym} -460 280 0 0 {name=p13 lab=OUTP}
C {iopin.sym} -460 320 0 0 {name=p14 lab=OUTN}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MP1
l=0.13u
w=55.5u
ng=22
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 120 -30 120 -70 {lab=VDD}
C {lab_pin.sym} 120 -70 0 1 {name=l1 sig_type=std_logic lab=VDD}
N 120 30 120 70 {lab=OUTP}
C {lab_pin.sym} 120 70 0 1 {name=l2 sig_type=std_logic lab=OUTP}
N 80 0 40 0 {lab=OUTN}
C {lab_pin.sym} 40 0 0 0 {name=l3 sig_type=std_logic lab=OUTN}
N 120 0 200 0 {lab=VDD}
C {lab_pin.sym} 200 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP2
l=0.13u
w=55.5u
ng=22
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 420 -30 420 -70 {lab=VDD}
C {lab_pin.sym} 420 -70 0 1 {name=l5 sig_type=std_logic lab=VDD}
N 420 30 420 70 {lab=OUTN}
C {lab_pin.sym} 420 70 0 1 {name=l6 sig_type=std_logic lab=OUTN}
N 380 0 340 0 {lab=OUTP}
C {lab_pin.sym} 340 0 0 0 {name=l7 sig_type=std_logic lab=OUTP}
N 420 0 500 0 {lab=VDD}
C {lab_pin.sym} 500 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 250 0 0 {name=MN1
l=0.13u
w=18.5u
ng=7
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 120 220 120 180 {lab=OUTP}
C {lab_pin.sym} 120 180 0 1 {name=l9 sig_type=std_logic lab=OUTP}
N 120 280 120 320 {lab=TAIL}
C {lab_pin.sym} 120 320 0 1 {name=l10 sig_type=std_logic lab=TAIL}
N 80 250 40 250 {lab=OUTN}
C {lab_pin.sym} 40 250 0 0 {name=l11 sig_type=std_logic lab=OUTN}
N 120 250 200 250 {lab=VSS}
C {lab_pin.sym} 200 250 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=MN2
l=0.13u
w=18.5u
ng=7
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 220 420 180 {lab=OUTN}
C {lab_pin.sym} 420 180 0 1 {name=l13 sig_type=std_logic lab=OUTN}
N 420 280 420 320 {lab=TAIL}
C {lab_pin.sym} 420 320 0 1 {name=l14 sig_type=std_logic lab=TAIL}
N 380 250 340 250 {lab=OUTP}
C {lab_pin.sym} 340 250 0 0 {name=l15 sig_type=std_logic lab=OUTP}
N 420 250 500 250 {lab=VSS}
C {lab_pin.sym} 500 250 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 500 0 0 {name=MT
l=0.5u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 270 470 270 430 {lab=TAIL}
C {lab_pin.sym} 270 430 0 1 {name=l17 sig_type=std_logic lab=TAIL}
N 270 530 270 570 {lab=FOOT}
C {lab_pin.sym} 270 570 0 1 {name=l18 sig_type=std_logic lab=FOOT}
N 230 500 190 500 {lab=BIAS}
C {lab_pin.sym} 190 500 0 0 {name=l19 sig_type=std_logic lab=BIAS}
N 270 500 350 500 {lab=VSS}
C {lab_pin.sym} 350 500 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 550 500 0 0 {name=CT
model=cap_cmim
w=18.7u
l=18.7u
m=1
spiceprefix=X
}
N 550 470 550 430 {lab=TAIL}
C {lab_pin.sym} 550 430 0 1 {name=l21 sig_type=std_logic lab=TAIL}
N 550 530 550 570 {lab=VSS}
C {lab_pin.sym} 550 570 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 800 0 0 {name=MF
l=0.13u
w=80u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 270 770 270 730 {lab=FOOT}
C {lab_pin.sym} 270 730 0 1 {name=l23 sig_type=std_logic lab=FOOT}
N 270 830 270 870 {lab=VSS}
C {lab_pin.sym} 270 870 0 1 {name=l24 sig_type=std_logic lab=VSS}
N 230 800 190 800 {lab=EN}
C {lab_pin.sym} 190 800 0 0 {name=l25 sig_type=std_logic lab=EN}
N 270 800 350 800 {lab=VSS}
C {lab_pin.sym} 350 800 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MTB
l=0.5u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 820 470 820 430 {lab=TAIL}
C {lab_pin.sym} 820 430 0 1 {name=l27 sig_type=std_logic lab=TAIL}
N 820 530 820 570 {lab=BST}
C {lab_pin.sym} 820 570 0 1 {name=l28 sig_type=std_logic lab=BST}
N 780 500 740 500 {lab=BIAS}
C {lab_pin.sym} 740 500 0 0 {name=l29 sig_type=std_logic lab=BIAS}
N 820 500 900 500 {lab=VSS}
C {lab_pin.sym} 900 500 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MBS
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 820 770 820 730 {lab=BST}
C {lab_pin.sym} 820 730 0 1 {name=l31 sig_type=std_logic lab=BST}
N 820 830 820 870 {lab=FOOT}
C {lab_pin.sym} 820 870 0 1 {name=l32 sig_type=std_logic lab=FOOT}
N 780 800 740 800 {lab=BOOST}
C {lab_pin.sym} 740 800 0 0 {name=l33 sig_type=std_logic lab=BOOST}
N 820 800 900 800 {lab=VSS}
C {lab_pin.sym} 900 800 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MB
l=0.5u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1220 170 1220 130 {lab=IBIAS}
C {lab_pin.sym} 1220 130 0 1 {name=l35 sig_type=std_logic lab=IBIAS}
N 1220 230 1220 270 {lab=BSRC}
C {lab_pin.sym} 1220 270 0 1 {name=l36 sig_type=std_logic lab=BSRC}
N 1180 200 1140 200 {lab=IBIAS}
C {lab_pin.sym} 1140 200 0 0 {name=l37 sig_type=std_logic lab=IBIAS}
N 1220 200 1300 200 {lab=VSS}
C {lab_pin.sym} 1300 200 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MS
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1220 470 1220 430 {lab=BSRC}
C {lab_pin.sym} 1220 430 0 1 {name=l39 sig_type=std_logic lab=BSRC}
N 1220 530 1220 570 {lab=VSS}
C {lab_pin.sym} 1220 570 0 1 {name=l40 sig_type=std_logic lab=VSS}
N 1180 500 1140 500 {lab=EN}
C {lab_pin.sym} 1140 500 0 0 {name=l41 sig_type=std_logic lab=EN}
N 1220 500 1300 500 {lab=VSS}
C {lab_pin.sym} 1300 500 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MG
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1620 170 1620 130 {lab=IBIAS}
C {lab_pin.sym} 1620 130 0 1 {name=l43 sig_type=std_logic lab=IBIAS}
N 1620 230 1620 270 {lab=BIAS}
C {lab_pin.sym} 1620 270 0 1 {name=l44 sig_type=std_logic lab=BIAS}
N 1580 200 1540 200 {lab=EN}
C {lab_pin.sym} 1540 200 0 0 {name=l45 sig_type=std_logic lab=EN}
N 1620 200 1700 200 {lab=VSS}
C {lab_pin.sym} 1700 200 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=MGP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1620 770 1620 730 {lab=IBIAS}
C {lab_pin.sym} 1620 730 0 1 {name=l47 sig_type=std_logic lab=IBIAS}
N 1620 830 1620 870 {lab=BIAS}
C {lab_pin.sym} 1620 870 0 1 {name=l48 sig_type=std_logic lab=BIAS}
N 1580 800 1540 800 {lab=ENB}
C {lab_pin.sym} 1540 800 0 0 {name=l49 sig_type=std_logic lab=ENB}
N 1620 800 1700 800 {lab=VDD}
C {lab_pin.sym} 1700 800 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 500 0 0 {name=MPD
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1620 470 1620 430 {lab=BIAS}
C {lab_pin.sym} 1620 430 0 1 {name=l51 sig_type=std_logic lab=BIAS}
N 1620 530 1620 570 {lab=VSS}
C {lab_pin.sym} 1620 570 0 1 {name=l52 sig_type=std_logic lab=VSS}
N 1580 500 1540 500 {lab=ENB}
C {lab_pin.sym} 1540 500 0 0 {name=l53 sig_type=std_logic lab=ENB}
N 1620 500 1700 500 {lab=VSS}
C {lab_pin.sym} 1700 500 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=XEP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2020 -30 2020 -70 {lab=VDD}
C {lab_pin.sym} 2020 -70 0 1 {name=l55 sig_type=std_logic lab=VDD}
N 2020 30 2020 70 {lab=ENB}
C {lab_pin.sym} 2020 70 0 1 {name=l56 sig_type=std_logic lab=ENB}
N 1980 0 1940 0 {lab=EN}
C {lab_pin.sym} 1940 0 0 0 {name=l57 sig_type=std_logic lab=EN}
N 2020 0 2100 0 {lab=VDD}
C {lab_pin.sym} 2100 0 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=XEN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2020 270 2020 230 {lab=ENB}
C {lab_pin.sym} 2020 230 0 1 {name=l59 sig_type=std_logic lab=ENB}
N 2020 330 2020 370 {lab=VSS}
C {lab_pin.sym} 2020 370 0 1 {name=l60 sig_type=std_logic lab=VSS}
N 1980 300 1940 300 {lab=EN}
C {lab_pin.sym} 1940 300 0 0 {name=l61 sig_type=std_logic lab=EN}
N 2020 300 2100 300 {lab=VSS}
C {lab_pin.sym} 2100 300 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=XD1P
l=4u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2420 -30 2420 -70 {lab=VDD}
C {lab_pin.sym} 2420 -70 0 1 {name=l63 sig_type=std_logic lab=VDD}
N 2420 30 2420 70 {lab=DLY}
C {lab_pin.sym} 2420 70 0 1 {name=l64 sig_type=std_logic lab=DLY}
N 2380 0 2340 0 {lab=EN}
C {lab_pin.sym} 2340 0 0 0 {name=l65 sig_type=std_logic lab=EN}
N 2420 0 2500 0 {lab=VDD}
C {lab_pin.sym} 2500 0 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=XD1N
l=4u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2420 270 2420 230 {lab=DLY}
C {lab_pin.sym} 2420 230 0 1 {name=l67 sig_type=std_logic lab=DLY}
N 2420 330 2420 370 {lab=VSS}
C {lab_pin.sym} 2420 370 0 1 {name=l68 sig_type=std_logic lab=VSS}
N 2380 300 2340 300 {lab=EN}
C {lab_pin.sym} 2340 300 0 0 {name=l69 sig_type=std_logic lab=EN}
N 2420 300 2500 300 {lab=VSS}
C {lab_pin.sym} 2500 300 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=MC
l=10u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2820 270 2820 230 {lab=VSS}
C {lab_pin.sym} 2820 230 0 1 {name=l71 sig_type=std_logic lab=VSS}
N 2820 330 2820 370 {lab=VSS}
C {lab_pin.sym} 2820 370 0 1 {name=l72 sig_type=std_logic lab=VSS}
N 2780 300 2740 300 {lab=DLY}
C {lab_pin.sym} 2740 300 0 0 {name=l73 sig_type=std_logic lab=DLY}
N 2820 300 2900 300 {lab=VSS}
C {lab_pin.sym} 2900 300 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=XD2P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3220 -30 3220 -70 {lab=VDD}
C {lab_pin.sym} 3220 -70 0 1 {name=l75 sig_type=std_logic lab=VDD}
N 3220 30 3220 70 {lab=ENDEL}
C {lab_pin.sym} 3220 70 0 1 {name=l76 sig_type=std_logic lab=ENDEL}
N 3180 0 3140 0 {lab=DLY}
C {lab_pin.sym} 3140 0 0 0 {name=l77 sig_type=std_logic lab=DLY}
N 3220 0 3300 0 {lab=VDD}
C {lab_pin.sym} 3300 0 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 300 0 0 {name=XD2N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3220 270 3220 230 {lab=ENDEL}
C {lab_pin.sym} 3220 230 0 1 {name=l79 sig_type=std_logic lab=ENDEL}
N 3220 330 3220 370 {lab=VSS}
C {lab_pin.sym} 3220 370 0 1 {name=l80 sig_type=std_logic lab=VSS}
N 3180 300 3140 300 {lab=DLY}
C {lab_pin.sym} 3140 300 0 0 {name=l81 sig_type=std_logic lab=DLY}
N 3220 300 3300 300 {lab=VSS}
C {lab_pin.sym} 3300 300 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=XBOPA
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3620 -30 3620 -70 {lab=VDD}
C {lab_pin.sym} 3620 -70 0 1 {name=l83 sig_type=std_logic lab=VDD}
N 3620 30 3620 70 {lab=XBO_M}
C {lab_pin.sym} 3620 70 0 1 {name=l84 sig_type=std_logic lab=XBO_M}
N 3580 0 3540 0 {lab=ENB}
C {lab_pin.sym} 3540 0 0 0 {name=l85 sig_type=std_logic lab=ENB}
N 3620 0 3700 0 {lab=VDD}
C {lab_pin.sym} 3700 0 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 0 0 0 {name=XBOPB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 4020 -30 4020 -70 {lab=XBO_M}
C {lab_pin.sym} 4020 -70 0 1 {name=l87 sig_type=std_logic lab=XBO_M}
N 4020 30 4020 70 {lab=BOOST}
C {lab_pin.sym} 4020 70 0 1 {name=l88 sig_type=std_logic lab=BOOST}
N 3980 0 3940 0 {lab=ENDEL}
C {lab_pin.sym} 3940 0 0 0 {name=l89 sig_type=std_logic lab=ENDEL}
N 4020 0 4100 0 {lab=VDD}
C {lab_pin.sym} 4100 0 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 300 0 0 {name=XBONA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3620 270 3620 230 {lab=BOOST}
C {lab_pin.sym} 3620 230 0 1 {name=l91 sig_type=std_logic lab=BOOST}
N 3620 330 3620 370 {lab=VSS}
C {lab_pin.sym} 3620 370 0 1 {name=l92 sig_type=std_logic lab=VSS}
N 3580 300 3540 300 {lab=ENB}
C {lab_pin.sym} 3540 300 0 0 {name=l93 sig_type=std_logic lab=ENB}
N 3620 300 3700 300 {lab=VSS}
C {lab_pin.sym} 3700 300 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 300 0 0 {name=XBONB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 4020 270 4020 230 {lab=BOOST}
C {lab_pin.sym} 4020 230 0 1 {name=l95 sig_type=std_logic lab=BOOST}
N 4020 330 4020 370 {lab=VSS}
C {lab_pin.sym} 4020 370 0 1 {name=l96 sig_type=std_logic lab=VSS}
N 3980 300 3940 300 {lab=ENDEL}
C {lab_pin.sym} 3940 300 0 0 {name=l97 sig_type=std_logic lab=ENDEL}
N 4020 300 4100 300 {lab=VSS}
C {lab_pin.sym} 4100 300 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 0 0 0 {name=MH
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 4420 -30 4420 -70 {lab=VDD}
C {lab_pin.sym} 4420 -70 0 1 {name=l99 sig_type=std_logic lab=VDD}
N 4420 30 4420 70 {lab=VDDB}
C {lab_pin.sym} 4420 70 0 1 {name=l100 sig_type=std_logic lab=VDDB}
N 4380 0 4340 0 {lab=ENB}
C {lab_pin.sym} 4340 0 0 0 {name=l101 sig_type=std_logic lab=ENB}
N 4420 0 4500 0 {lab=VDD}
C {lab_pin.sym} 4500 0 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=XG0PA
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 1170 20 1130 {lab=VDD}
C {lab_pin.sym} 20 1130 0 1 {name=l103 sig_type=std_logic lab=VDD}
N 20 1230 20 1270 {lab=DN0}
C {lab_pin.sym} 20 1270 0 1 {name=l104 sig_type=std_logic lab=DN0}
N -20 1200 -60 1200 {lab=D0}
C {lab_pin.sym} -60 1200 0 0 {name=l105 sig_type=std_logic lab=D0}
N 20 1200 100 1200 {lab=VDD}
C {lab_pin.sym} 100 1200 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=XG0PB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 420 1170 420 1130 {lab=VDD}
C {lab_pin.sym} 420 1130 0 1 {name=l107 sig_type=std_logic lab=VDD}
N 420 1230 420 1270 {lab=DN0}
C {lab_pin.sym} 420 1270 0 1 {name=l108 sig_type=std_logic lab=DN0}
N 380 1200 340 1200 {lab=EN}
C {lab_pin.sym} 340 1200 0 0 {name=l109 sig_type=std_logic lab=EN}
N 420 1200 500 1200 {lab=VDD}
C {lab_pin.sym} 500 1200 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=XG0NA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 1470 20 1430 {lab=DN0}
C {lab_pin.sym} 20 1430 0 1 {name=l111 sig_type=std_logic lab=DN0}
N 20 1530 20 1570 {lab=XG0_M}
C {lab_pin.sym} 20 1570 0 1 {name=l112 sig_type=std_logic lab=XG0_M}
N -20 1500 -60 1500 {lab=D0}
C {lab_pin.sym} -60 1500 0 0 {name=l113 sig_type=std_logic lab=D0}
N 20 1500 100 1500 {lab=VSS}
C {lab_pin.sym} 100 1500 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=XG0NB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 1470 420 1430 {lab=XG0_M}
C {lab_pin.sym} 420 1430 0 1 {name=l115 sig_type=std_logic lab=XG0_M}
N 420 1530 420 1570 {lab=VSS}
C {lab_pin.sym} 420 1570 0 1 {name=l116 sig_type=std_logic lab=VSS}
N 380 1500 340 1500 {lab=EN}
C {lab_pin.sym} 340 1500 0 0 {name=l117 sig_type=std_logic lab=EN}
N 420 1500 500 1500 {lab=VSS}
C {lab_pin.sym} 500 1500 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=XH0P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 820 1170 820 1130 {lab=VDD}
C {lab_pin.sym} 820 1130 0 1 {name=l119 sig_type=std_logic lab=VDD}
N 820 1230 820 1270 {lab=DG0}
C {lab_pin.sym} 820 1270 0 1 {name=l120 sig_type=std_logic lab=DG0}
N 780 1200 740 1200 {lab=DN0}
C {lab_pin.sym} 740 1200 0 0 {name=l121 sig_type=std_logic lab=DN0}
N 820 1200 900 1200 {lab=VDD}
C {lab_pin.sym} 900 1200 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=XH0N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 820 1470 820 1430 {lab=DG0}
C {lab_pin.sym} 820 1430 0 1 {name=l123 sig_type=std_logic lab=DG0}
N 820 1530 820 1570 {lab=VSS}
C {lab_pin.sym} 820 1570 0 1 {name=l124 sig_type=std_logic lab=VSS}
N 780 1500 740 1500 {lab=DN0}
C {lab_pin.sym} 740 1500 0 0 {name=l125 sig_type=std_logic lab=DN0}
N 820 1500 900 1500 {lab=VSS}
C {lab_pin.sym} 900 1500 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=XG1PA
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1220 1170 1220 1130 {lab=VDD}
C {lab_pin.sym} 1220 1130 0 1 {name=l127 sig_type=std_logic lab=VDD}
N 1220 1230 1220 1270 {lab=DN1}
C {lab_pin.sym} 1220 1270 0 1 {name=l128 sig_type=std_logic lab=DN1}
N 1180 1200 1140 1200 {lab=D1}
C {lab_pin.sym} 1140 1200 0 0 {name=l129 sig_type=std_logic lab=D1}
N 1220 1200 1300 1200 {lab=VDD}
C {lab_pin.sym} 1300 1200 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=XG1PB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1620 1170 1620 1130 {lab=VDD}
C {lab_pin.sym} 1620 1130 0 1 {name=l131 sig_type=std_logic lab=VDD}
N 1620 1230 1620 1270 {lab=DN1}
C {lab_pin.sym} 1620 1270 0 1 {name=l132 sig_type=std_logic lab=DN1}
N 1580 1200 1540 1200 {lab=EN}
C {lab_pin.sym} 1540 1200 0 0 {name=l133 sig_type=std_logic lab=EN}
N 1620 1200 1700 1200 {lab=VDD}
C {lab_pin.sym} 1700 1200 0 1 {name=l134 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=XG1NA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1220 1470 1220 1430 {lab=DN1}
C {lab_pin.sym} 1220 1430 0 1 {name=l135 sig_type=std_logic lab=DN1}
N 1220 1530 1220 1570 {lab=XG1_M}
C {lab_pin.sym} 1220 1570 0 1 {name=l136 sig_type=std_logic lab=XG1_M}
N 1180 1500 1140 1500 {lab=D1}
C {lab_pin.sym} 1140 1500 0 0 {name=l137 sig_type=std_logic lab=D1}
N 1220 1500 1300 1500 {lab=VSS}
C {lab_pin.sym} 1300 1500 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=XG1NB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1620 1470 1620 1430 {lab=XG1_M}
C {lab_pin.sym} 1620 1430 0 1 {name=l139 sig_type=std_logic lab=XG1_M}
N 1620 1530 1620 1570 {lab=VSS}
C {lab_pin.sym} 1620 1570 0 1 {name=l140 sig_type=std_logic lab=VSS}
N 1580 1500 1540 1500 {lab=EN}
C {lab_pin.sym} 1540 1500 0 0 {name=l141 sig_type=std_logic lab=EN}
N 1620 1500 1700 1500 {lab=VSS}
C {lab_pin.sym} 1700 1500 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=XH1P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2020 1170 2020 1130 {lab=VDD}
C {lab_pin.sym} 2020 1130 0 1 {name=l143 sig_type=std_logic lab=VDD}
N 2020 1230 2020 1270 {lab=DG1}
C {lab_pin.sym} 2020 1270 0 1 {name=l144 sig_type=std_logic lab=DG1}
N 1980 1200 1940 1200 {lab=DN1}
C {lab_pin.sym} 1940 1200 0 0 {name=l145 sig_type=std_logic lab=DN1}
N 2020 1200 2100 1200 {lab=VDD}
C {lab_pin.sym} 2100 1200 0 1 {name=l146 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1500 0 0 {name=XH1N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2020 1470 2020 1430 {lab=DG1}
C {lab_pin.sym} 2020 1430 0 1 {name=l147 sig_type=std_logic lab=DG1}
N 2020 1530 2020 1570 {lab=VSS}
C {lab_pin.sym} 2020 1570 0 1 {name=l148 sig_type=std_logic lab=VSS}
N 1980 1500 1940 1500 {lab=DN1}
C {lab_pin.sym} 1940 1500 0 0 {name=l149 sig_type=std_logic lab=DN1}
N 2020 1500 2100 1500 {lab=VSS}
C {lab_pin.sym} 2100 1500 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1200 0 0 {name=XG2PA
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2420 1170 2420 1130 {lab=VDD}
C {lab_pin.sym} 2420 1130 0 1 {name=l151 sig_type=std_logic lab=VDD}
N 2420 1230 2420 1270 {lab=DN2}
C {lab_pin.sym} 2420 1270 0 1 {name=l152 sig_type=std_logic lab=DN2}
N 2380 1200 2340 1200 {lab=D2}
C {lab_pin.sym} 2340 1200 0 0 {name=l153 sig_type=std_logic lab=D2}
N 2420 1200 2500 1200 {lab=VDD}
C {lab_pin.sym} 2500 1200 0 1 {name=l154 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1200 0 0 {name=XG2PB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2820 1170 2820 1130 {lab=VDD}
C {lab_pin.sym} 2820 1130 0 1 {name=l155 sig_type=std_logic lab=VDD}
N 2820 1230 2820 1270 {lab=DN2}
C {lab_pin.sym} 2820 1270 0 1 {name=l156 sig_type=std_logic lab=DN2}
N 2780 1200 2740 1200 {lab=EN}
C {lab_pin.sym} 2740 1200 0 0 {name=l157 sig_type=std_logic lab=EN}
N 2820 1200 2900 1200 {lab=VDD}
C {lab_pin.sym} 2900 1200 0 1 {name=l158 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1500 0 0 {name=XG2NA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2420 1470 2420 1430 {lab=DN2}
C {lab_pin.sym} 2420 1430 0 1 {name=l159 sig_type=std_logic lab=DN2}
N 2420 1530 2420 1570 {lab=XG2_M}
C {lab_pin.sym} 2420 1570 0 1 {name=l160 sig_type=std_logic lab=XG2_M}
N 2380 1500 2340 1500 {lab=D2}
C {lab_pin.sym} 2340 1500 0 0 {name=l161 sig_type=std_logic lab=D2}
N 2420 1500 2500 1500 {lab=VSS}
C {lab_pin.sym} 2500 1500 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1500 0 0 {name=XG2NB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2820 1470 2820 1430 {lab=XG2_M}
C {lab_pin.sym} 2820 1430 0 1 {name=l163 sig_type=std_logic lab=XG2_M}
N 2820 1530 2820 1570 {lab=VSS}
C {lab_pin.sym} 2820 1570 0 1 {name=l164 sig_type=std_logic lab=VSS}
N 2780 1500 2740 1500 {lab=EN}
C {lab_pin.sym} 2740 1500 0 0 {name=l165 sig_type=std_logic lab=EN}
N 2820 1500 2900 1500 {lab=VSS}
C {lab_pin.sym} 2900 1500 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1200 0 0 {name=XH2P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3220 1170 3220 1130 {lab=VDD}
C {lab_pin.sym} 3220 1130 0 1 {name=l167 sig_type=std_logic lab=VDD}
N 3220 1230 3220 1270 {lab=DG2}
C {lab_pin.sym} 3220 1270 0 1 {name=l168 sig_type=std_logic lab=DG2}
N 3180 1200 3140 1200 {lab=DN2}
C {lab_pin.sym} 3140 1200 0 0 {name=l169 sig_type=std_logic lab=DN2}
N 3220 1200 3300 1200 {lab=VDD}
C {lab_pin.sym} 3300 1200 0 1 {name=l170 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1500 0 0 {name=XH2N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3220 1470 3220 1430 {lab=DG2}
C {lab_pin.sym} 3220 1430 0 1 {name=l171 sig_type=std_logic lab=DG2}
N 3220 1530 3220 1570 {lab=VSS}
C {lab_pin.sym} 3220 1570 0 1 {name=l172 sig_type=std_logic lab=VSS}
N 3180 1500 3140 1500 {lab=DN2}
C {lab_pin.sym} 3140 1500 0 0 {name=l173 sig_type=std_logic lab=DN2}
N 3220 1500 3300 1500 {lab=VSS}
C {lab_pin.sym} 3300 1500 0 1 {name=l174 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1200 0 0 {name=XG3PA
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3620 1170 3620 1130 {lab=VDD}
C {lab_pin.sym} 3620 1130 0 1 {name=l175 sig_type=std_logic lab=VDD}
N 3620 1230 3620 1270 {lab=DN3}
C {lab_pin.sym} 3620 1270 0 1 {name=l176 sig_type=std_logic lab=DN3}
N 3580 1200 3540 1200 {lab=D3}
C {lab_pin.sym} 3540 1200 0 0 {name=l177 sig_type=std_logic lab=D3}
N 3620 1200 3700 1200 {lab=VDD}
C {lab_pin.sym} 3700 1200 0 1 {name=l178 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 1200 0 0 {name=XG3PB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 4020 1170 4020 1130 {lab=VDD}
C {lab_pin.sym} 4020 1130 0 1 {name=l179 sig_type=std_logic lab=VDD}
N 4020 1230 4020 1270 {lab=DN3}
C {lab_pin.sym} 4020 1270 0 1 {name=l180 sig_type=std_logic lab=DN3}
N 3980 1200 3940 1200 {lab=EN}
C {lab_pin.sym} 3940 1200 0 0 {name=l181 sig_type=std_logic lab=EN}
N 4020 1200 4100 1200 {lab=VDD}
C {lab_pin.sym} 4100 1200 0 1 {name=l182 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1500 0 0 {name=XG3NA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3620 1470 3620 1430 {lab=DN3}
C {lab_pin.sym} 3620 1430 0 1 {name=l183 sig_type=std_logic lab=DN3}
N 3620 1530 3620 1570 {lab=XG3_M}
C {lab_pin.sym} 3620 1570 0 1 {name=l184 sig_type=std_logic lab=XG3_M}
N 3580 1500 3540 1500 {lab=D3}
C {lab_pin.sym} 3540 1500 0 0 {name=l185 sig_type=std_logic lab=D3}
N 3620 1500 3700 1500 {lab=VSS}
C {lab_pin.sym} 3700 1500 0 1 {name=l186 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1500 0 0 {name=XG3NB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 4020 1470 4020 1430 {lab=XG3_M}
C {lab_pin.sym} 4020 1430 0 1 {name=l187 sig_type=std_logic lab=XG3_M}
N 4020 1530 4020 1570 {lab=VSS}
C {lab_pin.sym} 4020 1570 0 1 {name=l188 sig_type=std_logic lab=VSS}
N 3980 1500 3940 1500 {lab=EN}
C {lab_pin.sym} 3940 1500 0 0 {name=l189 sig_type=std_logic lab=EN}
N 4020 1500 4100 1500 {lab=VSS}
C {lab_pin.sym} 4100 1500 0 1 {name=l190 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 1200 0 0 {name=XH3P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 4420 1170 4420 1130 {lab=VDD}
C {lab_pin.sym} 4420 1130 0 1 {name=l191 sig_type=std_logic lab=VDD}
N 4420 1230 4420 1270 {lab=DG3}
C {lab_pin.sym} 4420 1270 0 1 {name=l192 sig_type=std_logic lab=DG3}
N 4380 1200 4340 1200 {lab=DN3}
C {lab_pin.sym} 4340 1200 0 0 {name=l193 sig_type=std_logic lab=DN3}
N 4420 1200 4500 1200 {lab=VDD}
C {lab_pin.sym} 4500 1200 0 1 {name=l194 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 1500 0 0 {name=XH3N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 4420 1470 4420 1430 {lab=DG3}
C {lab_pin.sym} 4420 1430 0 1 {name=l195 sig_type=std_logic lab=DG3}
N 4420 1530 4420 1570 {lab=VSS}
C {lab_pin.sym} 4420 1570 0 1 {name=l196 sig_type=std_logic lab=VSS}
N 4380 1500 4340 1500 {lab=DN3}
C {lab_pin.sym} 4340 1500 0 0 {name=l197 sig_type=std_logic lab=DN3}
N 4420 1500 4500 1500 {lab=VSS}
C {lab_pin.sym} 4500 1500 0 1 {name=l198 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 1200 0 0 {name=XG4PA
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 4820 1170 4820 1130 {lab=VDD}
C {lab_pin.sym} 4820 1130 0 1 {name=l199 sig_type=std_logic lab=VDD}
N 4820 1230 4820 1270 {lab=DN4}
C {lab_pin.sym} 4820 1270 0 1 {name=l200 sig_type=std_logic lab=DN4}
N 4780 1200 4740 1200 {lab=D4}
C {lab_pin.sym} 4740 1200 0 0 {name=l201 sig_type=std_logic lab=D4}
N 4820 1200 4900 1200 {lab=VDD}
C {lab_pin.sym} 4900 1200 0 1 {name=l202 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 1200 0 0 {name=XG4PB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 5220 1170 5220 1130 {lab=VDD}
C {lab_pin.sym} 5220 1130 0 1 {name=l203 sig_type=std_logic lab=VDD}
N 5220 1230 5220 1270 {lab=DN4}
C {lab_pin.sym} 5220 1270 0 1 {name=l204 sig_type=std_logic lab=DN4}
N 5180 1200 5140 1200 {lab=EN}
C {lab_pin.sym} 5140 1200 0 0 {name=l205 sig_type=std_logic lab=EN}
N 5220 1200 5300 1200 {lab=VDD}
C {lab_pin.sym} 5300 1200 0 1 {name=l206 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 1500 0 0 {name=XG4NA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 4820 1470 4820 1430 {lab=DN4}
C {lab_pin.sym} 4820 1430 0 1 {name=l207 sig_type=std_logic lab=DN4}
N 4820 1530 4820 1570 {lab=XG4_M}
C {lab_pin.sym} 4820 1570 0 1 {name=l208 sig_type=std_logic lab=XG4_M}
N 4780 1500 4740 1500 {lab=D4}
C {lab_pin.sym} 4740 1500 0 0 {name=l209 sig_type=std_logic lab=D4}
N 4820 1500 4900 1500 {lab=VSS}
C {lab_pin.sym} 4900 1500 0 1 {name=l210 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 1500 0 0 {name=XG4NB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 5220 1470 5220 1430 {lab=XG4_M}
C {lab_pin.sym} 5220 1430 0 1 {name=l211 sig_type=std_logic lab=XG4_M}
N 5220 1530 5220 1570 {lab=VSS}
C {lab_pin.sym} 5220 1570 0 1 {name=l212 sig_type=std_logic lab=VSS}
N 5180 1500 5140 1500 {lab=EN}
C {lab_pin.sym} 5140 1500 0 0 {name=l213 sig_type=std_logic lab=EN}
N 5220 1500 5300 1500 {lab=VSS}
C {lab_pin.sym} 5300 1500 0 1 {name=l214 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 1200 0 0 {name=XH4P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 5620 1170 5620 1130 {lab=VDD}
C {lab_pin.sym} 5620 1130 0 1 {name=l215 sig_type=std_logic lab=VDD}
N 5620 1230 5620 1270 {lab=DG4}
C {lab_pin.sym} 5620 1270 0 1 {name=l216 sig_type=std_logic lab=DG4}
N 5580 1200 5540 1200 {lab=DN4}
C {lab_pin.sym} 5540 1200 0 0 {name=l217 sig_type=std_logic lab=DN4}
N 5620 1200 5700 1200 {lab=VDD}
C {lab_pin.sym} 5700 1200 0 1 {name=l218 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 1500 0 0 {name=XH4N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 5620 1470 5620 1430 {lab=DG4}
C {lab_pin.sym} 5620 1430 0 1 {name=l219 sig_type=std_logic lab=DG4}
N 5620 1530 5620 1570 {lab=VSS}
C {lab_pin.sym} 5620 1570 0 1 {name=l220 sig_type=std_logic lab=VSS}
N 5580 1500 5540 1500 {lab=DN4}
C {lab_pin.sym} 5540 1500 0 0 {name=l221 sig_type=std_logic lab=DN4}
N 5620 1500 5700 1500 {lab=VSS}
C {lab_pin.sym} 5700 1500 0 1 {name=l222 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 1200 0 0 {name=XG5PA
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 6020 1170 6020 1130 {lab=VDD}
C {lab_pin.sym} 6020 1130 0 1 {name=l223 sig_type=std_logic lab=VDD}
N 6020 1230 6020 1270 {lab=DN5}
C {lab_pin.sym} 6020 1270 0 1 {name=l224 sig_type=std_logic lab=DN5}
N 5980 1200 5940 1200 {lab=D5}
C {lab_pin.sym} 5940 1200 0 0 {name=l225 sig_type=std_logic lab=D5}
N 6020 1200 6100 1200 {lab=VDD}
C {lab_pin.sym} 6100 1200 0 1 {name=l226 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 1200 0 0 {name=XG5PB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 6420 1170 6420 1130 {lab=VDD}
C {lab_pin.sym} 6420 1130 0 1 {name=l227 sig_type=std_logic lab=VDD}
N 6420 1230 6420 1270 {lab=DN5}
C {lab_pin.sym} 6420 1270 0 1 {name=l228 sig_type=std_logic lab=DN5}
N 6380 1200 6340 1200 {lab=EN}
C {lab_pin.sym} 6340 1200 0 0 {name=l229 sig_type=std_logic lab=EN}
N 6420 1200 6500 1200 {lab=VDD}
C {lab_pin.sym} 6500 1200 0 1 {name=l230 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 1500 0 0 {name=XG5NA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 6020 1470 6020 1430 {lab=DN5}
C {lab_pin.sym} 6020 1430 0 1 {name=l231 sig_type=std_logic lab=DN5}
N 6020 1530 6020 1570 {lab=XG5_M}
C {lab_pin.sym} 6020 1570 0 1 {name=l232 sig_type=std_logic lab=XG5_M}
N 5980 1500 5940 1500 {lab=D5}
C {lab_pin.sym} 5940 1500 0 0 {name=l233 sig_type=std_logic lab=D5}
N 6020 1500 6100 1500 {lab=VSS}
C {lab_pin.sym} 6100 1500 0 1 {name=l234 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 1500 0 0 {name=XG5NB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 6420 1470 6420 1430 {lab=XG5_M}
C {lab_pin.sym} 6420 1430 0 1 {name=l235 sig_type=std_logic lab=XG5_M}
N 6420 1530 6420 1570 {lab=VSS}
C {lab_pin.sym} 6420 1570 0 1 {name=l236 sig_type=std_logic lab=VSS}
N 6380 1500 6340 1500 {lab=EN}
C {lab_pin.sym} 6340 1500 0 0 {name=l237 sig_type=std_logic lab=EN}
N 6420 1500 6500 1500 {lab=VSS}
C {lab_pin.sym} 6500 1500 0 1 {name=l238 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 6800 1200 0 0 {name=XH5P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 6820 1170 6820 1130 {lab=VDD}
C {lab_pin.sym} 6820 1130 0 1 {name=l239 sig_type=std_logic lab=VDD}
N 6820 1230 6820 1270 {lab=DG5}
C {lab_pin.sym} 6820 1270 0 1 {name=l240 sig_type=std_logic lab=DG5}
N 6780 1200 6740 1200 {lab=DN5}
C {lab_pin.sym} 6740 1200 0 0 {name=l241 sig_type=std_logic lab=DN5}
N 6820 1200 6900 1200 {lab=VDD}
C {lab_pin.sym} 6900 1200 0 1 {name=l242 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 6800 1500 0 0 {name=XH5N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 6820 1470 6820 1430 {lab=DG5}
C {lab_pin.sym} 6820 1430 0 1 {name=l243 sig_type=std_logic lab=DG5}
N 6820 1530 6820 1570 {lab=VSS}
C {lab_pin.sym} 6820 1570 0 1 {name=l244 sig_type=std_logic lab=VSS}
N 6780 1500 6740 1500 {lab=DN5}
C {lab_pin.sym} 6740 1500 0 0 {name=l245 sig_type=std_logic lab=DN5}
N 6820 1500 6900 1500 {lab=VSS}
C {lab_pin.sym} 6900 1500 0 1 {name=l246 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 1200 0 0 {name=XG6PA
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 7220 1170 7220 1130 {lab=VDD}
C {lab_pin.sym} 7220 1130 0 1 {name=l247 sig_type=std_logic lab=VDD}
N 7220 1230 7220 1270 {lab=DN6}
C {lab_pin.sym} 7220 1270 0 1 {name=l248 sig_type=std_logic lab=DN6}
N 7180 1200 7140 1200 {lab=D6}
C {lab_pin.sym} 7140 1200 0 0 {name=l249 sig_type=std_logic lab=D6}
N 7220 1200 7300 1200 {lab=VDD}
C {lab_pin.sym} 7300 1200 0 1 {name=l250 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 7600 1200 0 0 {name=XG6PB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 7620 1170 7620 1130 {lab=VDD}
C {lab_pin.sym} 7620 1130 0 1 {name=l251 sig_type=std_logic lab=VDD}
N 7620 1230 7620 1270 {lab=DN6}
C {lab_pin.sym} 7620 1270 0 1 {name=l252 sig_type=std_logic lab=DN6}
N 7580 1200 7540 1200 {lab=EN}
C {lab_pin.sym} 7540 1200 0 0 {name=l253 sig_type=std_logic lab=EN}
N 7620 1200 7700 1200 {lab=VDD}
C {lab_pin.sym} 7700 1200 0 1 {name=l254 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 1500 0 0 {name=XG6NA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 7220 1470 7220 1430 {lab=DN6}
C {lab_pin.sym} 7220 1430 0 1 {name=l255 sig_type=std_logic lab=DN6}
N 7220 1530 7220 1570 {lab=XG6_M}
C {lab_pin.sym} 7220 1570 0 1 {name=l256 sig_type=std_logic lab=XG6_M}
N 7180 1500 7140 1500 {lab=D6}
C {lab_pin.sym} 7140 1500 0 0 {name=l257 sig_type=std_logic lab=D6}
N 7220 1500 7300 1500 {lab=VSS}
C {lab_pin.sym} 7300 1500 0 1 {name=l258 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 7600 1500 0 0 {name=XG6NB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 7620 1470 7620 1430 {lab=XG6_M}
C {lab_pin.sym} 7620 1430 0 1 {name=l259 sig_type=std_logic lab=XG6_M}
N 7620 1530 7620 1570 {lab=VSS}
C {lab_pin.sym} 7620 1570 0 1 {name=l260 sig_type=std_logic lab=VSS}
N 7580 1500 7540 1500 {lab=EN}
C {lab_pin.sym} 7540 1500 0 0 {name=l261 sig_type=std_logic lab=EN}
N 7620 1500 7700 1500 {lab=VSS}
C {lab_pin.sym} 7700 1500 0 1 {name=l262 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 8000 1200 0 0 {name=XH6P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 8020 1170 8020 1130 {lab=VDD}
C {lab_pin.sym} 8020 1130 0 1 {name=l263 sig_type=std_logic lab=VDD}
N 8020 1230 8020 1270 {lab=DG6}
C {lab_pin.sym} 8020 1270 0 1 {name=l264 sig_type=std_logic lab=DG6}
N 7980 1200 7940 1200 {lab=DN6}
C {lab_pin.sym} 7940 1200 0 0 {name=l265 sig_type=std_logic lab=DN6}
N 8020 1200 8100 1200 {lab=VDD}
C {lab_pin.sym} 8100 1200 0 1 {name=l266 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 8000 1500 0 0 {name=XH6N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 8020 1470 8020 1430 {lab=DG6}
C {lab_pin.sym} 8020 1430 0 1 {name=l267 sig_type=std_logic lab=DG6}
N 8020 1530 8020 1570 {lab=VSS}
C {lab_pin.sym} 8020 1570 0 1 {name=l268 sig_type=std_logic lab=VSS}
N 7980 1500 7940 1500 {lab=DN6}
C {lab_pin.sym} 7940 1500 0 0 {name=l269 sig_type=std_logic lab=DN6}
N 8020 1500 8100 1500 {lab=VSS}
C {lab_pin.sym} 8100 1500 0 1 {name=l270 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 8400 1200 0 0 {name=XG7PA
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 8420 1170 8420 1130 {lab=VDD}
C {lab_pin.sym} 8420 1130 0 1 {name=l271 sig_type=std_logic lab=VDD}
N 8420 1230 8420 1270 {lab=DN7}
C {lab_pin.sym} 8420 1270 0 1 {name=l272 sig_type=std_logic lab=DN7}
N 8380 1200 8340 1200 {lab=D7}
C {lab_pin.sym} 8340 1200 0 0 {name=l273 sig_type=std_logic lab=D7}
N 8420 1200 8500 1200 {lab=VDD}
C {lab_pin.sym} 8500 1200 0 1 {name=l274 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 8800 1200 0 0 {name=XG7PB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 8820 1170 8820 1130 {lab=VDD}
C {lab_pin.sym} 8820 1130 0 1 {name=l275 sig_type=std_logic lab=VDD}
N 8820 1230 8820 1270 {lab=DN7}
C {lab_pin.sym} 8820 1270 0 1 {name=l276 sig_type=std_logic lab=DN7}
N 8780 1200 8740 1200 {lab=EN}
C {lab_pin.sym} 8740 1200 0 0 {name=l277 sig_type=std_logic lab=EN}
N 8820 1200 8900 1200 {lab=VDD}
C {lab_pin.sym} 8900 1200 0 1 {name=l278 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 8400 1500 0 0 {name=XG7NA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 8420 1470 8420 1430 {lab=DN7}
C {lab_pin.sym} 8420 1430 0 1 {name=l279 sig_type=std_logic lab=DN7}
N 8420 1530 8420 1570 {lab=XG7_M}
C {lab_pin.sym} 8420 1570 0 1 {name=l280 sig_type=std_logic lab=XG7_M}
N 8380 1500 8340 1500 {lab=D7}
C {lab_pin.sym} 8340 1500 0 0 {name=l281 sig_type=std_logic lab=D7}
N 8420 1500 8500 1500 {lab=VSS}
C {lab_pin.sym} 8500 1500 0 1 {name=l282 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 8800 1500 0 0 {name=XG7NB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 8820 1470 8820 1430 {lab=XG7_M}
C {lab_pin.sym} 8820 1430 0 1 {name=l283 sig_type=std_logic lab=XG7_M}
N 8820 1530 8820 1570 {lab=VSS}
C {lab_pin.sym} 8820 1570 0 1 {name=l284 sig_type=std_logic lab=VSS}
N 8780 1500 8740 1500 {lab=EN}
C {lab_pin.sym} 8740 1500 0 0 {name=l285 sig_type=std_logic lab=EN}
N 8820 1500 8900 1500 {lab=VSS}
C {lab_pin.sym} 8900 1500 0 1 {name=l286 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 9200 1200 0 0 {name=XH7P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 9220 1170 9220 1130 {lab=VDD}
C {lab_pin.sym} 9220 1130 0 1 {name=l287 sig_type=std_logic lab=VDD}
N 9220 1230 9220 1270 {lab=DG7}
C {lab_pin.sym} 9220 1270 0 1 {name=l288 sig_type=std_logic lab=DG7}
N 9180 1200 9140 1200 {lab=DN7}
C {lab_pin.sym} 9140 1200 0 0 {name=l289 sig_type=std_logic lab=DN7}
N 9220 1200 9300 1200 {lab=VDD}
C {lab_pin.sym} 9300 1200 0 1 {name=l290 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 9200 1500 0 0 {name=XH7N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 9220 1470 9220 1430 {lab=DG7}
C {lab_pin.sym} 9220 1430 0 1 {name=l291 sig_type=std_logic lab=DG7}
N 9220 1530 9220 1570 {lab=VSS}
C {lab_pin.sym} 9220 1570 0 1 {name=l292 sig_type=std_logic lab=VSS}
N 9180 1500 9140 1500 {lab=DN7}
C {lab_pin.sym} 9140 1500 0 0 {name=l293 sig_type=std_logic lab=DN7}
N 9220 1500 9300 1500 {lab=VSS}
C {lab_pin.sym} 9300 1500 0 1 {name=l294 sig_type=std_logic lab=VSS}
C {wilo_coil.sym} 4900 100 0 0 {name=XL}
N 4900 40 4900 10 {lab=OUTP}
C {lab_pin.sym} 4900 10 0 1 {name=l295 sig_type=std_logic lab=OUTP}
N 4900 160 4900 190 {lab=OUTN}
C {lab_pin.sym} 4900 190 0 1 {name=l296 sig_type=std_logic lab=OUTN}
N 4960 100 4990 100 {lab=VSS}
C {lab_pin.sym} 4990 100 0 1 {name=l297 sig_type=std_logic lab=VSS}
C {wilo_bank.sym} 4900 600 0 0 {name=XB}
N 4800 530 4770 530 {lab=DG0}
C {lab_pin.sym} 4770 530 0 0 {name=l298 sig_type=std_logic lab=DG0}
N 4800 550 4770 550 {lab=DG1}
C {lab_pin.sym} 4770 550 0 0 {name=l299 sig_type=std_logic lab=DG1}
N 4800 570 4770 570 {lab=DG2}
C {lab_pin.sym} 4770 570 0 0 {name=l300 sig_type=std_logic lab=DG2}
N 4800 590 4770 590 {lab=DG3}
C {lab_pin.sym} 4770 590 0 0 {name=l301 sig_type=std_logic lab=DG3}
N 4800 610 4770 610 {lab=DG4}
C {lab_pin.sym} 4770 610 0 0 {name=l302 sig_type=std_logic lab=DG4}
N 4800 630 4770 630 {lab=DG5}
C {lab_pin.sym} 4770 630 0 0 {name=l303 sig_type=std_logic lab=DG5}
N 4800 650 4770 650 {lab=DG6}
C {lab_pin.sym} 4770 650 0 0 {name=l304 sig_type=std_logic lab=DG6}
N 4800 670 4770 670 {lab=DG7}
C {lab_pin.sym} 4770 670 0 0 {name=l305 sig_type=std_logic lab=DG7}
N 5000 580 5030 580 {lab=OUTP}
C {lab_pin.sym} 5030 580 0 1 {name=l306 sig_type=std_logic lab=OUTP}
N 5000 620 5030 620 {lab=OUTN}
C {lab_pin.sym} 5030 620 0 1 {name=l307 sig_type=std_logic lab=OUTN}
N 4900 500 4900 470 {lab=VDDB}
C {lab_pin.sym} 4900 470 0 1 {name=l308 sig_type=std_logic lab=VDDB}
N 4900 700 4900 730 {lab=VSS}
C {lab_pin.sym} 4900 730 0 1 {name=l309 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 5200 100 0 0 {name=CF1
model=cap_cmim
w=9.95u
l=9.95u
m=1
spiceprefix=X
}
N 5200 70 5200 30 {lab=OUTP}
C {lab_pin.sym} 5200 30 0 1 {name=l310 sig_type=std_logic lab=OUTP}
N 5200 130 5200 170 {lab=OUTN}
C {lab_pin.sym} 5200 170 0 1 {name=l311 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 5400 100 0 0 {name=CF2
model=cap_cmim
w=9.95u
l=9.95u
m=1
spiceprefix=X
}
N 5400 70 5400 30 {lab=OUTN}
C {lab_pin.sym} 5400 30 0 1 {name=l312 sig_type=std_logic lab=OUTN}
N 5400 130 5400 170 {lab=OUTP}
C {lab_pin.sym} 5400 170 0 1 {name=l313 sig_type=std_logic lab=OUTP}

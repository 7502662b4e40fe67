v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wilo_caparray_s} -480 -390 0 0 0.6 0.6 {}
T {Switched capacitor array, small, of 3 bits. Bit k is the 2^k units XUk_1 and on, with G on Dk and GB on DBk} -480 -340 0 0 0.3 0.3 {}
T {7 active units, the spare unit XS and the 16 dummy units XD1 to XD16 fill a grid of 4 x 6 in the layout} -480 -310 0 0 0.3 0.3 {}
T {Here the units are drawn in rows by bit, not in their places in the layout} -480 -280 0 0 0.3 0.3 {}
T {Each bit has an inverter from Dk to DBk, nmos W=1u and pmos W=2u at L=0.13u} -480 -250 0 0 0.3 0.3 {}
T {XD1 to XD4 end the active rows and, like the spare unit XS in the grid place that mirrors bit 0, have their top plates on P and N and their switches held off. The other dummies, above and below the grid, have every terminal on VSS} -480 -220 0 0 0.3 0.3 {}
T {Written by xschem/draw.py, which is edited in place of this file} -480 -190 0 0 0.3 0.3 {}
C {ipin.sym} -420 -120 0 0 {name=p1 lab=D0}
C {ipin.sym} -420 -80 0 0 {name=p2 lab=D1}
C {ipin.sym} -420 -40 0 0 {name=p3 lab=D2}
C {iopin.sym} -460 0 0 0 {name=p4 lab=P}
C {iopin.sym} -460 40 0 0 {name=p5 lab=N}
C {iopin.sym} -460 80 0 0 {name=p6 lab=VDD}
C {iopin.sym} -460 120 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 -30 20 -70 {lab=VDD}
C {lab_pin.sym} 20 -70 0 1 {name=l1 sig_type=std_logic lab=VDD}
N 20 30 20 70 {lab=DB0}
C {lab_pin.sym} 20 70 0 1 {name=l2 sig_type=std_logic lab=DB0}
N -20 0 -60 0 {lab=D0}
C {lab_pin.sym} -60 0 0 0 {name=l3 sig_type=std_logic lab=D0}
N 20 0 100 0 {lab=VDD}
C {lab_pin.sym} 100 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 170 20 130 {lab=DB0}
C {lab_pin.sym} 20 130 0 1 {name=l5 sig_type=std_logic lab=DB0}
N 20 230 20 270 {lab=VSS}
C {lab_pin.sym} 20 270 0 1 {name=l6 sig_type=std_logic lab=VSS}
N -20 200 -60 200 {lab=D0}
C {lab_pin.sym} -60 200 0 0 {name=l7 sig_type=std_logic lab=D0}
N 20 200 100 200 {lab=VSS}
C {lab_pin.sym} 100 200 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 320 -30 320 -70 {lab=VDD}
C {lab_pin.sym} 320 -70 0 1 {name=l9 sig_type=std_logic lab=VDD}
N 320 30 320 70 {lab=DB1}
C {lab_pin.sym} 320 70 0 1 {name=l10 sig_type=std_logic lab=DB1}
N 280 0 240 0 {lab=D1}
C {lab_pin.sym} 240 0 0 0 {name=l11 sig_type=std_logic lab=D1}
N 320 0 400 0 {lab=VDD}
C {lab_pin.sym} 400 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MN1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 320 170 320 130 {lab=DB1}
C {lab_pin.sym} 320 130 0 1 {name=l13 sig_type=std_logic lab=DB1}
N 320 230 320 270 {lab=VSS}
C {lab_pin.sym} 320 270 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 280 200 240 200 {lab=D1}
C {lab_pin.sym} 240 200 0 0 {name=l15 sig_type=std_logic lab=D1}
N 320 200 400 200 {lab=VSS}
C {lab_pin.sym} 400 200 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 620 -30 620 -70 {lab=VDD}
C {lab_pin.sym} 620 -70 0 1 {name=l17 sig_type=std_logic lab=VDD}
N 620 30 620 70 {lab=DB2}
C {lab_pin.sym} 620 70 0 1 {name=l18 sig_type=std_logic lab=DB2}
N 580 0 540 0 {lab=D2}
C {lab_pin.sym} 540 0 0 0 {name=l19 sig_type=std_logic lab=D2}
N 620 0 700 0 {lab=VDD}
C {lab_pin.sym} 700 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MN2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 620 170 620 130 {lab=DB2}
C {lab_pin.sym} 620 130 0 1 {name=l21 sig_type=std_logic lab=DB2}
N 620 230 620 270 {lab=VSS}
C {lab_pin.sym} 620 270 0 1 {name=l22 sig_type=std_logic lab=VSS}
N 580 200 540 200 {lab=D2}
C {lab_pin.sym} 540 200 0 0 {name=l23 sig_type=std_logic lab=D2}
N 620 200 700 200 {lab=VSS}
C {lab_pin.sym} 700 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {Bit 0} -480 700 0 0 0.4 0.4 {}
C {wilo_caparray_unit.sym} 100 720 0 0 {name=XU0_1}
N 80 640 80 610 {lab=P}
C {lab_pin.sym} 80 610 0 0 {name=l25 sig_type=std_logic lab=P}
N 120 640 120 610 {lab=N}
C {lab_pin.sym} 120 610 0 1 {name=l26 sig_type=std_logic lab=N}
N 0 700 -30 700 {lab=D0}
C {lab_pin.sym} -30 700 0 0 {name=l27 sig_type=std_logic lab=D0}
N 0 740 -30 740 {lab=DB0}
C {lab_pin.sym} -30 740 0 0 {name=l28 sig_type=std_logic lab=DB0}
N 100 800 100 830 {lab=VSS}
C {lab_pin.sym} 100 830 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {Bit 1} -480 1000 0 0 0.4 0.4 {}
C {wilo_caparray_unit.sym} 100 1020 0 0 {name=XU1_1}
N 80 940 80 910 {lab=P}
C {lab_pin.sym} 80 910 0 0 {name=l30 sig_type=std_logic lab=P}
N 120 940 120 910 {lab=N}
C {lab_pin.sym} 120 910 0 1 {name=l31 sig_type=std_logic lab=N}
N 0 1000 -30 1000 {lab=D1}
C {lab_pin.sym} -30 1000 0 0 {name=l32 sig_type=std_logic lab=D1}
N 0 1040 -30 1040 {lab=DB1}
C {lab_pin.sym} -30 1040 0 0 {name=l33 sig_type=std_logic lab=DB1}
N 100 1100 100 1130 {lab=VSS}
C {lab_pin.sym} 100 1130 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 400 1020 0 0 {name=XU1_2}
N 380 940 380 910 {lab=P}
C {lab_pin.sym} 380 910 0 0 {name=l35 sig_type=std_logic lab=P}
N 420 940 420 910 {lab=N}
C {lab_pin.sym} 420 910 0 1 {name=l36 sig_type=std_logic lab=N}
N 300 1000 270 1000 {lab=D1}
C {lab_pin.sym} 270 1000 0 0 {name=l37 sig_type=std_logic lab=D1}
N 300 1040 270 1040 {lab=DB1}
C {lab_pin.sym} 270 1040 0 0 {name=l38 sig_type=std_logic lab=DB1}
N 400 1100 400 1130 {lab=VSS}
C {lab_pin.sym} 400 1130 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {Bit 2} -480 1300 0 0 0.4 0.4 {}
C {wilo_caparray_unit.sym} 100 1320 0 0 {name=XU2_1}
N 80 1240 80 1210 {lab=P}
C {lab_pin.sym} 80 1210 0 0 {name=l40 sig_type=std_logic lab=P}
N 120 1240 120 1210 {lab=N}
C {lab_pin.sym} 120 1210 0 1 {name=l41 sig_type=std_logic lab=N}
N 0 1300 -30 1300 {lab=D2}
C {lab_pin.sym} -30 1300 0 0 {name=l42 sig_type=std_logic lab=D2}
N 0 1340 -30 1340 {lab=DB2}
C {lab_pin.sym} -30 1340 0 0 {name=l43 sig_type=std_logic lab=DB2}
N 100 1400 100 1430 {lab=VSS}
C {lab_pin.sym} 100 1430 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 400 1320 0 0 {name=XU2_2}
N 380 1240 380 1210 {lab=P}
C {lab_pin.sym} 380 1210 0 0 {name=l45 sig_type=std_logic lab=P}
N 420 1240 420 1210 {lab=N}
C {lab_pin.sym} 420 1210 0 1 {name=l46 sig_type=std_logic lab=N}
N 300 1300 270 1300 {lab=D2}
C {lab_pin.sym} 270 1300 0 0 {name=l47 sig_type=std_logic lab=D2}
N 300 1340 270 1340 {lab=DB2}
C {lab_pin.sym} 270 1340 0 0 {name=l48 sig_type=std_logic lab=DB2}
N 400 1400 400 1430 {lab=VSS}
C {lab_pin.sym} 400 1430 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 700 1320 0 0 {name=XU2_3}
N 680 1240 680 1210 {lab=P}
C {lab_pin.sym} 680 1210 0 0 {name=l50 sig_type=std_logic lab=P}
N 720 1240 720 1210 {lab=N}
C {lab_pin.sym} 720 1210 0 1 {name=l51 sig_type=std_logic lab=N}
N 600 1300 570 1300 {lab=D2}
C {lab_pin.sym} 570 1300 0 0 {name=l52 sig_type=std_logic lab=D2}
N 600 1340 570 1340 {lab=DB2}
C {lab_pin.sym} 570 1340 0 0 {name=l53 sig_type=std_logic lab=DB2}
N 700 1400 700 1430 {lab=VSS}
C {lab_pin.sym} 700 1430 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 1000 1320 0 0 {name=XU2_4}
N 980 1240 980 1210 {lab=P}
C {lab_pin.sym} 980 1210 0 0 {name=l55 sig_type=std_logic lab=P}
N 1020 1240 1020 1210 {lab=N}
C {lab_pin.sym} 1020 1210 0 1 {name=l56 sig_type=std_logic lab=N}
N 900 1300 870 1300 {lab=D2}
C {lab_pin.sym} 870 1300 0 0 {name=l57 sig_type=std_logic lab=D2}
N 900 1340 870 1340 {lab=DB2}
C {lab_pin.sym} 870 1340 0 0 {name=l58 sig_type=std_logic lab=DB2}
N 1000 1400 1000 1430 {lab=VSS}
C {lab_pin.sym} 1000 1430 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {Spare} -480 1600 0 0 0.4 0.4 {}
C {wilo_caparray_unit.sym} 100 1620 0 0 {name=XS}
N 80 1540 80 1510 {lab=P}
C {lab_pin.sym} 80 1510 0 0 {name=l60 sig_type=std_logic lab=P}
N 120 1540 120 1510 {lab=N}
C {lab_pin.sym} 120 1510 0 1 {name=l61 sig_type=std_logic lab=N}
N 0 1600 -30 1600 {lab=VSS}
C {lab_pin.sym} -30 1600 0 0 {name=l62 sig_type=std_logic lab=VSS}
N 0 1640 -30 1640 {lab=VSS}
C {lab_pin.sym} -30 1640 0 0 {name=l63 sig_type=std_logic lab=VSS}
N 100 1700 100 1730 {lab=VSS}
C {lab_pin.sym} 100 1730 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {Dummies} -480 1900 0 0 0.4 0.4 {}
C {wilo_caparray_unit.sym} 100 1920 0 0 {name=XD1}
N 80 1840 80 1810 {lab=P}
C {lab_pin.sym} 80 1810 0 0 {name=l65 sig_type=std_logic lab=P}
N 120 1840 120 1810 {lab=N}
C {lab_pin.sym} 120 1810 0 1 {name=l66 sig_type=std_logic lab=N}
N 0 1900 -30 1900 {lab=VSS}
C {lab_pin.sym} -30 1900 0 0 {name=l67 sig_type=std_logic lab=VSS}
N 0 1940 -30 1940 {lab=VSS}
C {lab_pin.sym} -30 1940 0 0 {name=l68 sig_type=std_logic lab=VSS}
N 100 2000 100 2030 {lab=VSS}
C {lab_pin.sym} 100 2030 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 400 1920 0 0 {name=XD2}
N 380 1840 380 1810 {lab=P}
C {lab_pin.sym} 380 1810 0 0 {name=l70 sig_type=std_logic lab=P}
N 420 1840 420 1810 {lab=N}
C {lab_pin.sym} 420 1810 0 1 {name=l71 sig_type=std_logic lab=N}
N 300 1900 270 1900 {lab=VSS}
C {lab_pin.sym} 270 1900 0 0 {name=l72 sig_type=std_logic lab=VSS}
N 300 1940 270 1940 {lab=VSS}
C {lab_pin.sym} 270 1940 0 0 {name=l73 sig_type=std_logic lab=VSS}
N 400 2000 400 2030 {lab=VSS}
C {lab_pin.sym} 400 2030 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 700 1920 0 0 {name=XD3}
N 680 1840 680 1810 {lab=P}
C {lab_pin.sym} 680 1810 0 0 {name=l75 sig_type=std_logic lab=P}
N 720 1840 720 1810 {lab=N}
C {lab_pin.sym} 720 1810 0 1 {name=l76 sig_type=std_logic lab=N}
N 600 1900 570 1900 {lab=VSS}
C {lab_pin.sym} 570 1900 0 0 {name=l77 sig_type=std_logic lab=VSS}
N 600 1940 570 1940 {lab=VSS}
C {lab_pin.sym} 570 1940 0 0 {name=l78 sig_type=std_logic lab=VSS}
N 700 2000 700 2030 {lab=VSS}
C {lab_pin.sym} 700 2030 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 1000 1920 0 0 {name=XD4}
N 980 1840 980 1810 {lab=P}
C {lab_pin.sym} 980 1810 0 0 {name=l80 sig_type=std_logic lab=P}
N 1020 1840 1020 1810 {lab=N}
C {lab_pin.sym} 1020 1810 0 1 {name=l81 sig_type=std_logic lab=N}
N 900 1900 870 1900 {lab=VSS}
C {lab_pin.sym} 870 1900 0 0 {name=l82 sig_type=std_logic lab=VSS}
N 900 1940 870 1940 {lab=VSS}
C {lab_pin.sym} 870 1940 0 0 {name=l83 sig_type=std_logic lab=VSS}
N 1000 2000 1000 2030 {lab=VSS}
C {lab_pin.sym} 1000 2030 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 1300 1920 0 0 {name=XD5}
N 1280 1840 1280 1810 {lab=VSS}
C {lab_pin.sym} 1280 1810 0 0 {name=l85 sig_type=std_logic lab=VSS}
N 1320 1840 1320 1810 {lab=VSS}
C {lab_pin.sym} 1320 1810 0 1 {name=l86 sig_type=std_logic lab=VSS}
N 1200 1900 1170 1900 {lab=VSS}
C {lab_pin.sym} 1170 1900 0 0 {name=l87 sig_type=std_logic lab=VSS}
N 1200 1940 1170 1940 {lab=VSS}
C {lab_pin.sym} 1170 1940 0 0 {name=l88 sig_type=std_logic lab=VSS}
N 1300 2000 1300 2030 {lab=VSS}
C {lab_pin.sym} 1300 2030 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 1600 1920 0 0 {name=XD6}
N 1580 1840 1580 1810 {lab=VSS}
C {lab_pin.sym} 1580 1810 0 0 {name=l90 sig_type=std_logic lab=VSS}
N 1620 1840 1620 1810 {lab=VSS}
C {lab_pin.sym} 1620 1810 0 1 {name=l91 sig_type=std_logic lab=VSS}
N 1500 1900 1470 1900 {lab=VSS}
C {lab_pin.sym} 1470 1900 0 0 {name=l92 sig_type=std_logic lab=VSS}
N 1500 1940 1470 1940 {lab=VSS}
C {lab_pin.sym} 1470 1940 0 0 {name=l93 sig_type=std_logic lab=VSS}
N 1600 2000 1600 2030 {lab=VSS}
C {lab_pin.sym} 1600 2030 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 100 2220 0 0 {name=XD7}
N 80 2140 80 2110 {lab=VSS}
C {lab_pin.sym} 80 2110 0 0 {name=l95 sig_type=std_logic lab=VSS}
N 120 2140 120 2110 {lab=VSS}
C {lab_pin.sym} 120 2110 0 1 {name=l96 sig_type=std_logic lab=VSS}
N 0 2200 -30 2200 {lab=VSS}
C {lab_pin.sym} -30 2200 0 0 {name=l97 sig_type=std_logic lab=VSS}
N 0 2240 -30 2240 {lab=VSS}
C {lab_pin.sym} -30 2240 0 0 {name=l98 sig_type=std_logic lab=VSS}
N 100 2300 100 2330 {lab=VSS}
C {lab_pin.sym} 100 2330 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 400 2220 0 0 {name=XD8}
N 380 2140 380 2110 {lab=VSS}
C {lab_pin.sym} 380 2110 0 0 {name=l100 sig_type=std_logic lab=VSS}
N 420 2140 420 2110 {lab=VSS}
C {lab_pin.sym} 420 2110 0 1 {name=l101 sig_type=std_logic lab=VSS}
N 300 2200 270 2200 {lab=VSS}
C {lab_pin.sym} 270 2200 0 0 {name=l102 sig_type=std_logic lab=VSS}
N 300 2240 270 2240 {lab=VSS}
C {lab_pin.sym} 270 2240 0 0 {name=l103 sig_type=std_logic lab=VSS}
N 400 2300 400 2330 {lab=VSS}
C {lab_pin.sym} 400 2330 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 700 2220 0 0 {name=XD9}
N 680 2140 680 2110 {lab=VSS}
C {lab_pin.sym} 680 2110 0 0 {name=l105 sig_type=std_logic lab=VSS}
N 720 2140 720 2110 {lab=VSS}
C {lab_pin.sym} 720 2110 0 1 {name=l106 sig_type=std_logic lab=VSS}
N 600 2200 570 2200 {lab=VSS}
C {lab_pin.sym} 570 2200 0 0 {name=l107 sig_type=std_logic lab=VSS}
N 600 2240 570 2240 {lab=VSS}
C {lab_pin.sym} 570 2240 0 0 {name=l108 sig_type=std_logic lab=VSS}
N 700 2300 700 2330 {lab=VSS}
C {lab_pin.sym} 700 2330 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 1000 2220 0 0 {name=XD10}
N 980 2140 980 2110 {lab=VSS}
C {lab_pin.sym} 980 2110 0 0 {name=l110 sig_type=std_logic lab=VSS}
N 1020 2140 1020 2110 {lab=VSS}
C {lab_pin.sym} 1020 2110 0 1 {name=l111 sig_type=std_logic lab=VSS}
N 900 2200 870 2200 {lab=VSS}
C {lab_pin.sym} 870 2200 0 0 {name=l112 sig_type=std_logic lab=VSS}
N 900 2240 870 2240 {lab=VSS}
C {lab_pin.sym} 870 2240 0 0 {name=l113 sig_type=std_logic lab=VSS}
N 1000 2300 1000 2330 {lab=VSS}
C {lab_pin.sym} 1000 2330 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 1300 2220 0 0 {name=XD11}
N 1280 2140 1280 2110 {lab=VSS}
C {lab_pin.sym} 1280 2110 0 0 {name=l115 sig_type=std_logic lab=VSS}
N 1320 2140 1320 2110 {lab=VSS}
C {lab_pin.sym} 1320 2110 0 1 {name=l116 sig_type=std_logic lab=VSS}
N 1200 2200 1170 2200 {lab=VSS}
C {lab_pin.sym} 1170 2200 0 0 {name=l117 sig_type=std_logic lab=VSS}
N 1200 2240 1170 2240 {lab=VSS}
C {lab_pin.sym} 1170 2240 0 0 {name=l118 sig_type=std_logic lab=VSS}
N 1300 2300 1300 2330 {lab=VSS}
C {lab_pin.sym} 1300 2330 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 1600 2220 0 0 {name=XD12}
N 1580 2140 1580 2110 {lab=VSS}
C {lab_pin.sym} 1580 2110 0 0 {name=l120 sig_type=std_logic lab=VSS}
N 1620 2140 1620 2110 {lab=VSS}
C {lab_pin.sym} 1620 2110 0 1 {name=l121 sig_type=std_logic lab=VSS}
N 1500 2200 1470 2200 {lab=VSS}
C {lab_pin.sym} 1470 2200 0 0 {name=l122 sig_type=std_logic lab=VSS}
N 1500 2240 1470 2240 {lab=VSS}
C {lab_pin.sym} 1470 2240 0 0 {name=l123 sig_type=std_logic lab=VSS}
N 1600 2300 1600 2330 {lab=VSS}
C {lab_pin.sym} 1600 2330 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 100 2520 0 0 {name=XD13}
N 80 2440 80 2410 {lab=VSS}
C {lab_pin.sym} 80 2410 0 0 {name=l125 sig_type=std_logic lab=VSS}
N 120 2440 120 2410 {lab=VSS}
C {lab_pin.sym} 120 2410 0 1 {name=l126 sig_type=std_logic lab=VSS}
N 0 2500 -30 2500 {lab=VSS}
C {lab_pin.sym} -30 2500 0 0 {name=l127 sig_type=std_logic lab=VSS}
N 0 2540 -30 2540 {lab=VSS}
C {lab_pin.sym} -30 2540 0 0 {name=l128 sig_type=std_logic lab=VSS}
N 100 2600 100 2630 {lab=VSS}
C {lab_pin.sym} 100 2630 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 400 2520 0 0 {name=XD14}
N 380 2440 380 2410 {lab=VSS}
C {lab_pin.sym} 380 2410 0 0 {name=l130 sig_type=std_logic lab=VSS}
N 420 2440 420 2410 {lab=VSS}
C {lab_pin.sym} 420 2410 0 1 {name=l131 sig_type=std_logic lab=VSS}
N 300 2500 270 2500 {lab=VSS}
C {lab_pin.sym} 270 2500 0 0 {name=l132 sig_type=std_logic lab=VSS}
N 300 2540 270 2540 {lab=VSS}
C {lab_pin.sym} 270 2540 0 0 {name=l133 sig_type=std_logic lab=VSS}
N 400 2600 400 2630 {lab=VSS}
C {lab_pin.sym} 400 2630 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 700 2520 0 0 {name=XD15}
N 680 2440 680 2410 {lab=VSS}
C {lab_pin.sym} 680 2410 0 0 {name=l135 sig_type=std_logic lab=VSS}
N 720 2440 720 2410 {lab=VSS}
C {lab_pin.sym} 720 2410 0 1 {name=l136 sig_type=std_logic lab=VSS}
N 600 2500 570 2500 {lab=VSS}
C {lab_pin.sym} 570 2500 0 0 {name=l137 sig_type=std_logic lab=VSS}
N 600 2540 570 2540 {lab=VSS}
C {lab_pin.sym} 570 2540 0 0 {name=l138 sig_type=std_logic lab=VSS}
N 700 2600 700 2630 {lab=VSS}
C {lab_pin.sym} 700 2630 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 1000 2520 0 0 {name=XD16}
N 980 2440 980 2410 {lab=VSS}
C {lab_pin.sym} 980 2410 0 0 {name=l140 sig_type=std_logic lab=VSS}
N 1020 2440 1020 2410 {lab=VSS}
C {lab_pin.sym} 1020 2410 0 1 {name=l141 sig_type=std_logic lab=VSS}
N 900 2500 870 2500 {lab=VSS}
C {lab_pin.sym} 870 2500 0 0 {name=l142 sig_type=std_logic lab=VSS}
N 900 2540 870 2540 {lab=VSS}
C {lab_pin.sym} 870 2540 0 0 {name=l143 sig_type=std_logic lab=VSS}
N 1000 2600 1000 2630 {lab=VSS}
C {lab_pin.sym} 1000 2630 0 1 {name=l144 sig_type=std_logic lab=VSS}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wilo_caparray_m} -480 -390 0 0 0.6 0.6 {}
T {Switched capacitor array, medium, of 5 bits. Bit k is the 2^k units XUk_1 and on, with G on Dk and GB on DBk} -480 -340 0 0 0.3 0.3 {}
T {31 active units, the spare unit XS and the 40 dummy units XD1 to XD40 fill a grid of 4 x 18 in the layout} -480 -310 0 0 0.3 0.3 {}
T {Here the units are drawn in rows by bit, not in their places in the layout} -480 -280 0 0 0.3 0.3 {}
T {Each bit has an inverter from Dk to DBk, nmos W=1u and pmos W=2u at L=0.13u} -480 -250 0 0 0.3 0.3 {}
T {XD1 to XD4 end the active rows and, like the spare unit XS in the grid place that mirrors bit 0, have their top plates on P and N and their switches held off. The other dummies, above and below the grid, have every terminal on VSS} -480 -220 0 0 0.3 0.3 {}
T {Written by xschem/draw.py, which is edited in place of this file} -480 -190 0 0 0.3 0.3 {}
C {ipin.sym} -420 -120 0 0 {name=p1 lab=D0}
C {ipin.sym} -420 -80 0 0 {name=p2 lab=D1}
C {ipin.sym} -420 -40 0 0 {name=p3 lab=D2}
C {ipin.sym} -420 0 0 0 {name=p4 lab=D3}
C {ipin.sym} -420 40 0 0 {name=p5 lab=D4}
C {iopin.sym} -460 80 0 0 {name=p6 lab=P}
C {iopin.sym} -460 120 0 0 {name=p7 lab=N}
C {iopin.sym} -460 160 0 0 {name=p8 lab=VDD}
C {iopin.sym} -460 200 0 0 {name=p9 lab=VSS}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 920 -30 920 -70 {lab=VDD}
C {lab_pin.sym} 920 -70 0 1 {name=l25 sig_type=std_logic lab=VDD}
N 920 30 920 70 {lab=DB3}
C {lab_pin.sym} 920 70 0 1 {name=l26 sig_type=std_logic lab=DB3}
N 880 0 840 0 {lab=D3}
C {lab_pin.sym} 840 0 0 0 {name=l27 sig_type=std_logic lab=D3}
N 920 0 1000 0 {lab=VDD}
C {lab_pin.sym} 1000 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MN3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 920 170 920 130 {lab=DB3}
C {lab_pin.sym} 920 130 0 1 {name=l29 sig_type=std_logic lab=DB3}
N 920 230 920 270 {lab=VSS}
C {lab_pin.sym} 920 270 0 1 {name=l30 sig_type=std_logic lab=VSS}
N 880 200 840 200 {lab=D3}
C {lab_pin.sym} 840 200 0 0 {name=l31 sig_type=std_logic lab=D3}
N 920 200 1000 200 {lab=VSS}
C {lab_pin.sym} 1000 200 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1220 -30 1220 -70 {lab=VDD}
C {lab_pin.sym} 1220 -70 0 1 {name=l33 sig_type=std_logic lab=VDD}
N 1220 30 1220 70 {lab=DB4}
C {lab_pin.sym} 1220 70 0 1 {name=l34 sig_type=std_logic lab=DB4}
N 1180 0 1140 0 {lab=D4}
C {lab_pin.sym} 1140 0 0 0 {name=l35 sig_type=std_logic lab=D4}
N 1220 0 1300 0 {lab=VDD}
C {lab_pin.sym} 1300 0 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MN4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1220 170 1220 130 {lab=DB4}
C {lab_pin.sym} 1220 130 0 1 {name=l37 sig_type=std_logic lab=DB4}
N 1220 230 1220 270 {lab=VSS}
C {lab_pin.sym} 1220 270 0 1 {name=l38 sig_type=std_logic lab=VSS}
N 1180 200 1140 200 {lab=D4}
C {lab_pin.sym} 1140 200 0 0 {name=l39 sig_type=std_logic lab=D4}
N 1220 200 1300 200 {lab=VSS}
C {lab_pin.sym} 1300 200 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {Bit 0} -480 780 0 0 0.4 0.4 {}
C {wilo_caparray_unit.sym} 100 800 0 0 {name=XU0_1}
N 80 720 80 690 {lab=P}
C {lab_pin.sym} 80 690 0 0 {name=l41 sig_type=std_logic lab=P}
N 120 720 120 690 {lab=N}
C {lab_pin.sym} 120 690 0 1 {name=l42 sig_type=std_logic lab=N}
N 0 780 -30 780 {lab=D0}
C {lab_pin.sym} -30 780 0 0 {name=l43 sig_type=std_logic lab=D0}
N 0 820 -30 820 {lab=DB0}
C {lab_pin.sym} -30 820 0 0 {name=l44 sig_type=std_logic lab=DB0}
N 100 880 100 910 {lab=VSS}
C {lab_pin.sym} 100 910 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {Bit 1} -480 1080 0 0 0.4 0.4 {}
C {wilo_caparray_unit.sym} 100 1100 0 0 {name=XU1_1}
N 80 1020 80 990 {lab=P}
C {lab_pin.sym} 80 990 0 0 {name=l46 sig_type=std_logic lab=P}
N 120 1020 120 990 {lab=N}
C {lab_pin.sym} 120 990 0 1 {name=l47 sig_type=std_logic lab=N}
N 0 1080 -30 1080 {lab=D1}
C {lab_pin.sym} -30 1080 0 0 {name=l48 sig_type=std_logic lab=D1}
N 0 1120 -30 1120 {lab=DB1}
C {lab_pin.sym} -30 1120 0 0 {name=l49 sig_type=std_logic lab=DB1}
N 100 1180 100 1210 {lab=VSS}
C {lab_pin.sym} 100 1210 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 400 1100 0 0 {name=XU1_2}
N 380 1020 380 990 {lab=P}
C {lab_pin.sym} 380 990 0 0 {name=l51 sig_type=std_logic lab=P}
N 420 1020 420 990 {lab=N}
C {lab_pin.sym} 420 990 0 1 {name=l52 sig_type=std_logic lab=N}
N 300 1080 270 1080 {lab=D1}
C {lab_pin.sym} 270 1080 0 0 {name=l53 sig_type=std_logic lab=D1}
N 300 1120 270 1120 {lab=DB1}
C {lab_pin.sym} 270 1120 0 0 {name=l54 sig_type=std_logic lab=DB1}
N 400 1180 400 1210 {lab=VSS}
C {lab_pin.sym} 400 1210 0 1 {name=l55 sig_type=std_logic lab=VSS}
T {Bit 2} -480 1380 0 0 0.4 0.4 {}
C {wilo_caparray_unit.sym} 100 1400 0 0 {name=XU2_1}
N 80 1320 80 1290 {lab=P}
C {lab_pin.sym} 80 1290 0 0 {name=l56 sig_type=std_logic lab=P}
N 120 1320 120 1290 {lab=N}
C {lab_pin.sym} 120 1290 0 1 {name=l57 sig_type=std_logic lab=N}
N 0 1380 -30 1380 {lab=D2}
C {lab_pin.sym} -30 1380 0 0 {name=l58 sig_type=std_logic lab=D2}
N 0 1420 -30 1420 {lab=DB2}
C {lab_pin.sym} -30 1420 0 0 {name=l59 sig_type=std_logic lab=DB2}
N 100 1480 100 1510 {lab=VSS}
C {lab_pin.sym} 100 1510 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 400 1400 0 0 {name=XU2_2}
N 380 1320 380 1290 {lab=P}
C {lab_pin.sym} 380 1290 0 0 {name=l61 sig_type=std_logic lab=P}
N 420 1320 420 1290 {lab=N}
C {lab_pin.sym} 420 1290 0 1 {name=l62 sig_type=std_logic lab=N}
N 300 1380 270 1380 {lab=D2}
C {lab_pin.sym} 270 1380 0 0 {name=l63 sig_type=std_logic lab=D2}
N 300 1420 270 1420 {lab=DB2}
C {lab_pin.sym} 270 1420 0 0 {name=l64 sig_type=std_logic lab=DB2}
N 400 1480 400 1510 {lab=VSS}
C {lab_pin.sym} 400 1510 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 700 1400 0 0 {name=XU2_3}
N 680 1320 680 1290 {lab=P}
C {lab_pin.sym} 680 1290 0 0 {name=l66 sig_type=std_logic lab=P}
N 720 1320 720 1290 {lab=N}
C {lab_pin.sym} 720 1290 0 1 {name=l67 sig_type=std_logic lab=N}
N 600 1380 570 1380 {lab=D2}
C {lab_pin.sym} 570 1380 0 0 {name=l68 sig_type=std_logic lab=D2}
N 600 1420 570 1420 {lab=DB2}
C {lab_pin.sym} 570 1420 0 0 {name=l69 sig_type=std_logic lab=DB2}
N 700 1480 700 1510 {lab=VSS}
C {lab_pin.sym} 700 1510 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 1000 1400 0 0 {name=XU2_4}
N 980 1320 980 1290 {lab=P}
C {lab_pin.sym} 980 1290 0 0 {name=l71 sig_type=std_logic lab=P}
N 1020 1320 1020 1290 {lab=N}
C {lab_pin.sym} 1020 1290 0 1 {name=l72 sig_type=std_logic lab=N}
N 900 1380 870 1380 {lab=D2}
C {lab_pin.sym} 870 1380 0 0 {name=l73 sig_type=std_logic lab=D2}
N 900 1420 870 1420 {lab=DB2}
C {lab_pin.sym} 870 1420 0 0 {name=l74 sig_type=std_logic lab=DB2}
N 1000 1480 1000 1510 {lab=VSS}
C {lab_pin.sym} 1000 1510 0 1 {name=l75 sig_type=std_logic lab=VSS}
T {Bit 3} -480 1680 0 0 0.4 0.4 {}
C {wilo_caparray_unit.sym} 100 1700 0 0 {name=XU3_1}
N 80 1620 80 1590 {lab=P}
C {lab_pin.sym} 80 1590 0 0 {name=l76 sig_type=std_logic lab=P}
N 120 1620 120 1590 {lab=N}
C {lab_pin.sym} 120 1590 0 1 {name=l77 sig_type=std_logic lab=N}
N 0 1680 -30 1680 {lab=D3}
C {lab_pin.sym} -30 1680 0 0 {name=l78 sig_type=std_logic lab=D3}
N 0 1720 -30 1720 {lab=DB3}
C {lab_pin.sym} -30 1720 0 0 {name=l79 sig_type=std_logic lab=DB3}
N 100 1780 100 1810 {lab=VSS}
C {lab_pin.sym} 100 1810 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 400 1700 0 0 {name=XU3_2}
N 380 1620 380 1590 {lab=P}
C {lab_pin.sym} 380 1590 0 0 {name=l81 sig_type=std_logic lab=P}
N 420 1620 420 1590 {lab=N}
C {lab_pin.sym} 420 1590 0 1 {name=l82 sig_type=std_logic lab=N}
N 300 1680 270 1680 {lab=D3}
C {lab_pin.sym} 270 1680 0 0 {name=l83 sig_type=std_logic lab=D3}
N 300 1720 270 1720 {lab=DB3}
C {lab_pin.sym} 270 1720 0 0 {name=l84 sig_type=std_logic lab=DB3}
N 400 1780 400 1810 {lab=VSS}
C {lab_pin.sym} 400 1810 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 700 1700 0 0 {name=XU3_3}
N 680 1620 680 1590 {lab=P}
C {lab_pin.sym} 680 1590 0 0 {name=l86 sig_type=std_logic lab=P}
N 720 1620 720 1590 {lab=N}
C {lab_pin.sym} 720 1590 0 1 {name=l87 sig_type=std_logic lab=N}
N 600 1680 570 1680 {lab=D3}
C {lab_pin.sym} 570 1680 0 0 {name=l88 sig_type=std_logic lab=D3}
N 600 1720 570 1720 {lab=DB3}
C {lab_pin.sym} 570 1720 0 0 {name=l89 sig_type=std_logic lab=DB3}
N 700 1780 700 1810 {lab=VSS}
C {lab_pin.sym} 700 1810 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 1000 1700 0 0 {name=XU3_4}
N 980 1620 980 1590 {lab=P}
C {lab_pin.sym} 980 1590 0 0 {name=l91 sig_type=std_logic lab=P}
N 1020 1620 1020 1590 {lab=N}
C {lab_pin.sym} 1020 1590 0 1 {name=l92 sig_type=std_logic lab=N}
N 900 1680 870 1680 {lab=D3}
C {lab_pin.sym} 870 1680 0 0 {name=l93 sig_type=std_logic lab=D3}
N 900 1720 870 1720 {lab=DB3}
C {lab_pin.sym} 870 1720 0 0 {name=l94 sig_type=std_logic lab=DB3}
N 1000 1780 1000 1810 {lab=VSS}
C {lab_pin.sym} 1000 1810 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 1300 1700 0 0 {name=XU3_5}
N 1280 1620 1280 1590 {lab=P}
C {lab_pin.sym} 1280 1590 0 0 {name=l96 sig_type=std_logic lab=P}
N 1320 1620 1320 1590 {lab=N}
C {lab_pin.sym} 1320 1590 0 1 {name=l97 sig_type=std_logic lab=N}
N 1200 1680 1170 1680 {lab=D3}
C {lab_pin.sym} 1170 1680 0 0 {name=l98 sig_type=std_logic lab=D3}
N 1200 1720 1170 1720 {lab=DB3}
C {lab_pin.sym} 1170 1720 0 0 {name=l99 sig_type=std_logic lab=DB3}
N 1300 1780 1300 1810 {lab=VSS}
C {lab_pin.sym} 1300 1810 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 1600 1700 0 0 {name=XU3_6}
N 1580 1620 1580 1590 {lab=P}
C {lab_pin.sym} 1580 1590 0 0 {name=l101 sig_type=std_logic lab=P}
N 1620 1620 1620 1590 {lab=N}
C {lab_pin.sym} 1620 1590 0 1 {name=l102 sig_type=std_logic lab=N}
N 1500 1680 1470 1680 {lab=D3}
C {lab_pin.sym} 1470 1680 0 0 {name=l103 sig_type=std_logic lab=D3}
N 1500 1720 1470 1720 {lab=DB3}
C {lab_pin.sym} 1470 1720 0 0 {name=l104 sig_type=std_logic lab=DB3}
N 1600 1780 1600 1810 {lab=VSS}
C {lab_pin.sym} 1600 1810 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 1900 1700 0 0 {name=XU3_7}
N 1880 1620 1880 1590 {lab=P}
C {lab_pin.sym} 1880 1590 0 0 {name=l106 sig_type=std_logic lab=P}
N 1920 1620 1920 1590 {lab=N}
C {lab_pin.sym} 1920 1590 0 1 {name=l107 sig_type=std_logic lab=N}
N 1800 1680 1770 1680 {lab=D3}
C {lab_pin.sym} 1770 1680 0 0 {name=l108 sig_type=std_logic lab=D3}
N 1800 1720 1770 1720 {lab=DB3}
C {lab_pin.sym} 1770 1720 0 0 {name=l109 sig_type=std_logic lab=DB3}
N 1900 1780 1900 1810 {lab=VSS}
C {lab_pin.sym} 1900 1810 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 2200 1700 0 0 {name=XU3_8}
N 2180 1620 2180 1590 {lab=P}
C {lab_pin.sym} 2180 1590 0 0 {name=l111 sig_type=std_logic lab=P}
N 2220 1620 2220 1590 {lab=N}
C {lab_pin.sym} 2220 1590 0 1 {name=l112 sig_type=std_logic lab=N}
N 2100 1680 2070 1680 {lab=D3}
C {lab_pin.sym} 2070 1680 0 0 {name=l113 sig_type=std_logic lab=D3}
N 2100 1720 2070 1720 {lab=DB3}
C {lab_pin.sym} 2070 1720 0 0 {name=l114 sig_type=std_logic lab=DB3}
N 2200 1780 2200 1810 {lab=VSS}
C {lab_pin.sym} 2200 1810 0 1 {name=l115 sig_type=std_logic lab=VSS}
T {Bit 4} -480 1980 0 0 0.4 0.4 {}
C {wilo_caparray_unit.sym} 100 2000 0 0 {name=XU4_1}
N 80 1920 80 1890 {lab=P}
C {lab_pin.sym} 80 1890 0 0 {name=l116 sig_type=std_logic lab=P}
N 120 1920 120 1890 {lab=N}
C {lab_pin.sym} 120 1890 0 1 {name=l117 sig_type=std_logic lab=N}
N 0 1980 -30 1980 {lab=D4}
C {lab_pin.sym} -30 1980 0 0 {name=l118 sig_type=std_logic lab=D4}
N 0 2020 -30 2020 {lab=DB4}
C {lab_pin.sym} -30 2020 0 0 {name=l119 sig_type=std_logic lab=DB4}
N 100 2080 100 2110 {lab=VSS}
C {lab_pin.sym} 100 2110 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 400 2000 0 0 {name=XU4_2}
N 380 1920 380 1890 {lab=P}
C {lab_pin.sym} 380 1890 0 0 {name=l121 sig_type=std_logic lab=P}
N 420 1920 420 1890 {lab=N}
C {lab_pin.sym} 420 1890 0 1 {name=l122 sig_type=std_logic lab=N}
N 300 1980 270 1980 {lab=D4}
C {lab_pin.sym} 270 1980 0 0 {name=l123 sig_type=std_logic lab=D4}
N 300 2020 270 2020 {lab=DB4}
C {lab_pin.sym} 270 2020 0 0 {name=l124 sig_type=std_logic lab=DB4}
N 400 2080 400 2110 {lab=VSS}
C {lab_pin.sym} 400 2110 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 700 2000 0 0 {name=XU4_3}
N 680 1920 680 1890 {lab=P}
C {lab_pin.sym} 680 1890 0 0 {name=l126 sig_type=std_logic lab=P}
N 720 1920 720 1890 {lab=N}
C {lab_pin.sym} 720 1890 0 1 {name=l127 sig_type=std_logic lab=N}
N 600 1980 570 1980 {lab=D4}
C {lab_pin.sym} 570 1980 0 0 {name=l128 sig_type=std_logic lab=D4}
N 600 2020 570 2020 {lab=DB4}
C {lab_pin.sym} 570 2020 0 0 {name=l129 sig_type=std_logic lab=DB4}
N 700 2080 700 2110 {lab=VSS}
C {lab_pin.sym} 700 2110 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 1000 2000 0 0 {name=XU4_4}
N 980 1920 980 1890 {lab=P}
C {lab_pin.sym} 980 1890 0 0 {name=l131 sig_type=std_logic lab=P}
N 1020 1920 1020 1890 {lab=N}
C {lab_pin.sym} 1020 1890 0 1 {name=l132 sig_type=std_logic lab=N}
N 900 1980 870 1980 {lab=D4}
C {lab_pin.sym} 870 1980 0 0 {name=l133 sig_type=std_logic lab=D4}
N 900 2020 870 2020 {lab=DB4}
C {lab_pin.sym} 870 2020 0 0 {name=l134 sig_type=std_logic lab=DB4}
N 1000 2080 1000 2110 {lab=VSS}
C {lab_pin.sym} 1000 2110 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 1300 2000 0 0 {name=XU4_5}
N 1280 1920 1280 1890 {lab=P}
C {lab_pin.sym} 1280 1890 0 0 {name=l136 sig_type=std_logic lab=P}
N 1320 1920 1320 1890 {lab=N}
C {lab_pin.sym} 1320 1890 0 1 {name=l137 sig_type=std_logic lab=N}
N 1200 1980 1170 1980 {lab=D4}
C {lab_pin.sym} 1170 1980 0 0 {name=l138 sig_type=std_logic lab=D4}
N 1200 2020 1170 2020 {lab=DB4}
C {lab_pin.sym} 1170 2020 0 0 {name=l139 sig_type=std_logic lab=DB4}
N 1300 2080 1300 2110 {lab=VSS}
C {lab_pin.sym} 1300 2110 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 1600 2000 0 0 {name=XU4_6}
N 1580 1920 1580 1890 {lab=P}
C {lab_pin.sym} 1580 1890 0 0 {name=l141 sig_type=std_logic lab=P}
N 1620 1920 1620 1890 {lab=N}
C {lab_pin.sym} 1620 1890 0 1 {name=l142 sig_type=std_logic lab=N}
N 1500 1980 1470 1980 {lab=D4}
C {lab_pin.sym} 1470 1980 0 0 {name=l143 sig_type=std_logic lab=D4}
N 1500 2020 1470 2020 {lab=DB4}
C {lab_pin.sym} 1470 2020 0 0 {name=l144 sig_type=std_logic lab=DB4}
N 1600 2080 1600 2110 {lab=VSS}
C {lab_pin.sym} 1600 2110 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 1900 2000 0 0 {name=XU4_7}
N 1880 1920 1880 1890 {lab=P}
C {lab_pin.sym} 1880 1890 0 0 {name=l146 sig_type=std_logic lab=P}
N 1920 1920 1920 1890 {lab=N}
C {lab_pin.sym} 1920 1890 0 1 {name=l147 sig_type=std_logic lab=N}
N 1800 1980 1770 1980 {lab=D4}
C {lab_pin.sym} 1770 1980 0 0 {name=l148 sig_type=std_logic lab=D4}
N 1800 2020 1770 2020 {lab=DB4}
C {lab_pin.sym} 1770 2020 0 0 {name=l149 sig_type=std_logic lab=DB4}
N 1900 2080 1900 2110 {lab=VSS}
C {lab_pin.sym} 1900 2110 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 2200 2000 0 0 {name=XU4_8}
N 2180 1920 2180 1890 {lab=P}
C {lab_pin.sym} 2180 1890 0 0 {name=l151 sig_type=std_logic lab=P}
N 2220 1920 2220 1890 {lab=N}
C {lab_pin.sym} 2220 1890 0 1 {name=l152 sig_type=std_logic lab=N}
N 2100 1980 2070 1980 {lab=D4}
C {lab_pin.sym} 2070 1980 0 0 {name=l153 sig_type=std_logic lab=D4}
N 2100 2020 2070 2020 {lab=DB4}
C {lab_pin.sym} 2070 2020 0 0 {name=l154 sig_type=std_logic lab=DB4}
N 2200 2080 2200 2110 {lab=VSS}
C {lab_pin.sym} 2200 2110 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 2500 2000 0 0 {name=XU4_9}
N 2480 1920 2480 1890 {lab=P}
C {lab_pin.sym} 2480 1890 0 0 {name=l156 sig_type=std_logic lab=P}
N 2520 1920 2520 1890 {lab=N}
C {lab_pin.sym} 2520 1890 0 1 {name=l157 sig_type=std_logic lab=N}
N 2400 1980 2370 1980 {lab=D4}
C {lab_pin.sym} 2370 1980 0 0 {name=l158 sig_type=std_logic lab=D4}
N 2400 2020 2370 2020 {lab=DB4}
C {lab_pin.sym} 2370 2020 0 0 {name=l159 sig_type=std_logic lab=DB4}
N 2500 2080 2500 2110 {lab=VSS}
C {lab_pin.sym} 2500 2110 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 2800 2000 0 0 {name=XU4_10}
N 2780 1920 2780 1890 {lab=P}
C {lab_pin.sym} 2780 1890 0 0 {name=l161 sig_type=std_logic lab=P}
N 2820 1920 2820 1890 {lab=N}
C {lab_pin.sym} 2820 1890 0 1 {name=l162 sig_type=std_logic lab=N}
N 2700 1980 2670 1980 {lab=D4}
C {lab_pin.sym} 2670 1980 0 0 {name=l163 sig_type=std_logic lab=D4}
N 2700 2020 2670 2020 {lab=DB4}
C {lab_pin.sym} 2670 2020 0 0 {name=l164 sig_type=std_logic lab=DB4}
N 2800 2080 2800 2110 {lab=VSS}
C {lab_pin.sym} 2800 2110 0 1 {name=l165 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 3100 2000 0 0 {name=XU4_11}
N 3080 1920 3080 1890 {lab=P}
C {lab_pin.sym} 3080 1890 0 0 {name=l166 sig_type=std_logic lab=P}
N 3120 1920 3120 1890 {lab=N}
C {lab_pin.sym} 3120 1890 0 1 {name=l167 sig_type=std_logic lab=N}
N 3000 1980 2970 1980 {lab=D4}
C {lab_pin.sym} 2970 1980 0 0 {name=l168 sig_type=std_logic lab=D4}
N 3000 2020 2970 2020 {lab=DB4}
C {lab_pin.sym} 2970 2020 0 0 {name=l169 sig_type=std_logic lab=DB4}
N 3100 2080 3100 2110 {lab=VSS}
C {lab_pin.sym} 3100 2110 0 1 {name=l170 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 3400 2000 0 0 {name=XU4_12}
N 3380 1920 3380 1890 {lab=P}
C {lab_pin.sym} 3380 1890 0 0 {name=l171 sig_type=std_logic lab=P}
N 3420 1920 3420 1890 {lab=N}
C {lab_pin.sym} 3420 1890 0 1 {name=l172 sig_type=std_logic lab=N}
N 3300 1980 3270 1980 {lab=D4}
C {lab_pin.sym} 3270 1980 0 0 {name=l173 sig_type=std_logic lab=D4}
N 3300 2020 3270 2020 {lab=DB4}
C {lab_pin.sym} 3270 2020 0 0 {name=l174 sig_type=std_logic lab=DB4}
N 3400 2080 3400 2110 {lab=VSS}
C {lab_pin.sym} 3400 2110 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 3700 2000 0 0 {name=XU4_13}
N 3680 1920 3680 1890 {lab=P}
C {lab_pin.sym} 3680 1890 0 0 {name=l176 sig_type=std_logic lab=P}
N 3720 1920 3720 1890 {lab=N}
C {lab_pin.sym} 3720 1890 0 1 {name=l177 sig_type=std_logic lab=N}
N 3600 1980 3570 1980 {lab=D4}
C {lab_pin.sym} 3570 1980 0 0 {name=l178 sig_type=std_logic lab=D4}
N 3600 2020 3570 2020 {lab=DB4}
C {lab_pin.sym} 3570 2020 0 0 {name=l179 sig_type=std_logic lab=DB4}
N 3700 2080 3700 2110 {lab=VSS}
C {lab_pin.sym} 3700 2110 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 4000 2000 0 0 {name=XU4_14}
N 3980 1920 3980 1890 {lab=P}
C {lab_pin.sym} 3980 1890 0 0 {name=l181 sig_type=std_logic lab=P}
N 4020 1920 4020 1890 {lab=N}
C {lab_pin.sym} 4020 1890 0 1 {name=l182 sig_type=std_logic lab=N}
N 3900 1980 3870 1980 {lab=D4}
C {lab_pin.sym} 3870 1980 0 0 {name=l183 sig_type=std_logic lab=D4}
N 3900 2020 3870 2020 {lab=DB4}
C {lab_pin.sym} 3870 2020 0 0 {name=l184 sig_type=std_logic lab=DB4}
N 4000 2080 4000 2110 {lab=VSS}
C {lab_pin.sym} 4000 2110 0 1 {name=l185 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 4300 2000 0 0 {name=XU4_15}
N 4280 1920 4280 1890 {lab=P}
C {lab_pin.sym} 4280 1890 0 0 {name=l186 sig_type=std_logic lab=P}
N 4320 1920 4320 1890 {lab=N}
C {lab_pin.sym} 4320 1890 0 1 {name=l187 sig_type=std_logic lab=N}
N 4200 1980 4170 1980 {lab=D4}
C {lab_pin.sym} 4170 1980 0 0 {name=l188 sig_type=std_logic lab=D4}
N 4200 2020 4170 2020 {lab=DB4}
C {lab_pin.sym} 4170 2020 0 0 {name=l189 sig_type=std_logic lab=DB4}
N 4300 2080 4300 2110 {lab=VSS}
C {lab_pin.sym} 4300 2110 0 1 {name=l190 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 4600 2000 0 0 {name=XU4_16}
N 4580 1920 4580 1890 {lab=P}
C {lab_pin.sym} 4580 1890 0 0 {name=l191 sig_type=std_logic lab=P}
N 4620 1920 4620 1890 {lab=N}
C {lab_pin.sym} 4620 1890 0 1 {name=l192 sig_type=std_logic lab=N}
N 4500 1980 4470 1980 {lab=D4}
C {lab_pin.sym} 4470 1980 0 0 {name=l193 sig_type=std_logic lab=D4}
N 4500 2020 4470 2020 {lab=DB4}
C {lab_pin.sym} 4470 2020 0 0 {name=l194 sig_type=std_logic lab=DB4}
N 4600 2080 4600 2110 {lab=VSS}
C {lab_pin.sym} 4600 2110 0 1 {name=l195 sig_type=std_logic lab=VSS}
T {Spare} -480 2280 0 0 0.4 0.4 {}
C {wilo_caparray_unit.sym} 100 2300 0 0 {name=XS}
N 80 2220 80 2190 {lab=P}
C {lab_pin.sym} 80 2190 0 0 {name=l196 sig_type=std_logic lab=P}
N 120 2220 120 2190 {lab=N}
C {lab_pin.sym} 120 2190 0 1 {name=l197 sig_type=std_logic lab=N}
N 0 2280 -30 2280 {lab=VSS}
C {lab_pin.sym} -30 2280 0 0 {name=l198 sig_type=std_logic lab=VSS}
N 0 2320 -30 2320 {lab=VSS}
C {lab_pin.sym} -30 2320 0 0 {name=l199 sig_type=std_logic lab=VSS}
N 100 2380 100 2410 {lab=VSS}
C {lab_pin.sym} 100 2410 0 1 {name=l200 sig_type=std_logic lab=VSS}
T {Dummies} -480 2580 0 0 0.4 0.4 {}
C {wilo_caparray_unit.sym} 100 2600 0 0 {name=XD1}
N 80 2520 80 2490 {lab=P}
C {lab_pin.sym} 80 2490 0 0 {name=l201 sig_type=std_logic lab=P}
N 120 2520 120 2490 {lab=N}
C {lab_pin.sym} 120 2490 0 1 {name=l202 sig_type=std_logic lab=N}
N 0 2580 -30 2580 {lab=VSS}
C {lab_pin.sym} -30 2580 0 0 {name=l203 sig_type=std_logic lab=VSS}
N 0 2620 -30 2620 {lab=VSS}
C {lab_pin.sym} -30 2620 0 0 {name=l204 sig_type=std_logic lab=VSS}
N 100 2680 100 2710 {lab=VSS}
C {lab_pin.sym} 100 2710 0 1 {name=l205 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 400 2600 0 0 {name=XD2}
N 380 2520 380 2490 {lab=P}
C {lab_pin.sym} 380 2490 0 0 {name=l206 sig_type=std_logic lab=P}
N 420 2520 420 2490 {lab=N}
C {lab_pin.sym} 420 2490 0 1 {name=l207 sig_type=std_logic lab=N}
N 300 2580 270 2580 {lab=VSS}
C {lab_pin.sym} 270 2580 0 0 {name=l208 sig_type=std_logic lab=VSS}
N 300 2620 270 2620 {lab=VSS}
C {lab_pin.sym} 270 2620 0 0 {name=l209 sig_type=std_logic lab=VSS}
N 400 2680 400 2710 {lab=VSS}
C {lab_pin.sym} 400 2710 0 1 {name=l210 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 700 2600 0 0 {name=XD3}
N 680 2520 680 2490 {lab=P}
C {lab_pin.sym} 680 2490 0 0 {name=l211 sig_type=std_logic lab=P}
N 720 2520 720 2490 {lab=N}
C {lab_pin.sym} 720 2490 0 1 {name=l212 sig_type=std_logic lab=N}
N 600 2580 570 2580 {lab=VSS}
C {lab_pin.sym} 570 2580 0 0 {name=l213 sig_type=std_logic lab=VSS}
N 600 2620 570 2620 {lab=VSS}
C {lab_pin.sym} 570 2620 0 0 {name=l214 sig_type=std_logic lab=VSS}
N 700 2680 700 2710 {lab=VSS}
C {lab_pin.sym} 700 2710 0 1 {name=l215 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 1000 2600 0 0 {name=XD4}
N 980 2520 980 2490 {lab=P}
C {lab_pin.sym} 980 2490 0 0 {name=l216 sig_type=std_logic lab=P}
N 1020 2520 1020 2490 {lab=N}
C {lab_pin.sym} 1020 2490 0 1 {name=l217 sig_type=std_logic lab=N}
N 900 2580 870 2580 {lab=VSS}
C {lab_pin.sym} 870 2580 0 0 {name=l218 sig_type=std_logic lab=VSS}
N 900 2620 870 2620 {lab=VSS}
C {lab_pin.sym} 870 2620 0 0 {name=l219 sig_type=std_logic lab=VSS}
N 1000 2680 1000 2710 {lab=VSS}
C {lab_pin.sym} 1000 2710 0 1 {name=l220 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 1300 2600 0 0 {name=XD5}
N 1280 2520 1280 2490 {lab=VSS}
C {lab_pin.sym} 1280 2490 0 0 {name=l221 sig_type=std_logic lab=VSS}
N 1320 2520 1320 2490 {lab=VSS}
C {lab_pin.sym} 1320 2490 0 1 {name=l222 sig_type=std_logic lab=VSS}
N 1200 2580 1170 2580 {lab=VSS}
C {lab_pin.sym} 1170 2580 0 0 {name=l223 sig_type=std_logic lab=VSS}
N 1200 2620 1170 2620 {lab=VSS}
C {lab_pin.sym} 1170 2620 0 0 {name=l224 sig_type=std_logic lab=VSS}
N 1300 2680 1300 2710 {lab=VSS}
C {lab_pin.sym} 1300 2710 0 1 {name=l225 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 1600 2600 0 0 {name=XD6}
N 1580 2520 1580 2490 {lab=VSS}
C {lab_pin.sym} 1580 2490 0 0 {name=l226 sig_type=std_logic lab=VSS}
N 1620 2520 1620 2490 {lab=VSS}
C {lab_pin.sym} 1620 2490 0 1 {name=l227 sig_type=std_logic lab=VSS}
N 1500 2580 1470 2580 {lab=VSS}
C {lab_pin.sym} 1470 2580 0 0 {name=l228 sig_type=std_logic lab=VSS}
N 1500 2620 1470 2620 {lab=VSS}
C {lab_pin.sym} 1470 2620 0 0 {name=l229 sig_type=std_logic lab=VSS}
N 1600 2680 1600 2710 {lab=VSS}
C {lab_pin.sym} 1600 2710 0 1 {name=l230 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 1900 2600 0 0 {name=XD7}
N 1880 2520 1880 2490 {lab=VSS}
C {lab_pin.sym} 1880 2490 0 0 {name=l231 sig_type=std_logic lab=VSS}
N 1920 2520 1920 2490 {lab=VSS}
C {lab_pin.sym} 1920 2490 0 1 {name=l232 sig_type=std_logic lab=VSS}
N 1800 2580 1770 2580 {lab=VSS}
C {lab_pin.sym} 1770 2580 0 0 {name=l233 sig_type=std_logic lab=VSS}
N 1800 2620 1770 2620 {lab=VSS}
C {lab_pin.sym} 1770 2620 0 0 {name=l234 sig_type=std_logic lab=VSS}
N 1900 2680 1900 2710 {lab=VSS}
C {lab_pin.sym} 1900 2710 0 1 {name=l235 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 2200 2600 0 0 {name=XD8}
N 2180 2520 2180 2490 {lab=VSS}
C {lab_pin.sym} 2180 2490 0 0 {name=l236 sig_type=std_logic lab=VSS}
N 2220 2520 2220 2490 {lab=VSS}
C {lab_pin.sym} 2220 2490 0 1 {name=l237 sig_type=std_logic lab=VSS}
N 2100 2580 2070 2580 {lab=VSS}
C {lab_pin.sym} 2070 2580 0 0 {name=l238 sig_type=std_logic lab=VSS}
N 2100 2620 2070 2620 {lab=VSS}
C {lab_pin.sym} 2070 2620 0 0 {name=l239 sig_type=std_logic lab=VSS}
N 2200 2680 2200 2710 {lab=VSS}
C {lab_pin.sym} 2200 2710 0 1 {name=l240 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 2500 2600 0 0 {name=XD9}
N 2480 2520 2480 2490 {lab=VSS}
C {lab_pin.sym} 2480 2490 0 0 {name=l241 sig_type=std_logic lab=VSS}
N 2520 2520 2520 2490 {lab=VSS}
C {lab_pin.sym} 2520 2490 0 1 {name=l242 sig_type=std_logic lab=VSS}
N 2400 2580 2370 2580 {lab=VSS}
C {lab_pin.sym} 2370 2580 0 0 {name=l243 sig_type=std_logic lab=VSS}
N 2400 2620 2370 2620 {lab=VSS}
C {lab_pin.sym} 2370 2620 0 0 {name=l244 sig_type=std_logic lab=VSS}
N 2500 2680 2500 2710 {lab=VSS}
C {lab_pin.sym} 2500 2710 0 1 {name=l245 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 2800 2600 0 0 {name=XD10}
N 2780 2520 2780 2490 {lab=VSS}
C {lab_pin.sym} 2780 2490 0 0 {name=l246 sig_type=std_logic lab=VSS}
N 2820 2520 2820 2490 {lab=VSS}
C {lab_pin.sym} 2820 2490 0 1 {name=l247 sig_type=std_logic lab=VSS}
N 2700 2580 2670 2580 {lab=VSS}
C {lab_pin.sym} 2670 2580 0 0 {name=l248 sig_type=std_logic lab=VSS}
N 2700 2620 2670 2620 {lab=VSS}
C {lab_pin.sym} 2670 2620 0 0 {name=l249 sig_type=std_logic lab=VSS}
N 2800 2680 2800 2710 {lab=VSS}
C {lab_pin.sym} 2800 2710 0 1 {name=l250 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 3100 2600 0 0 {name=XD11}
N 3080 2520 3080 2490 {lab=VSS}
C {lab_pin.sym} 3080 2490 0 0 {name=l251 sig_type=std_logic lab=VSS}
N 3120 2520 3120 2490 {lab=VSS}
C {lab_pin.sym} 3120 2490 0 1 {name=l252 sig_type=std_logic lab=VSS}
N 3000 2580 2970 2580 {lab=VSS}
C {lab_pin.sym} 2970 2580 0 0 {name=l253 sig_type=std_logic lab=VSS}
N 3000 2620 2970 2620 {lab=VSS}
C {lab_pin.sym} 2970 2620 0 0 {name=l254 sig_type=std_logic lab=VSS}
N 3100 2680 3100 2710 {lab=VSS}
C {lab_pin.sym} 3100 2710 0 1 {name=l255 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 3400 2600 0 0 {name=XD12}
N 3380 2520 3380 2490 {lab=VSS}
C {lab_pin.sym} 3380 2490 0 0 {name=l256 sig_type=std_logic lab=VSS}
N 3420 2520 3420 2490 {lab=VSS}
C {lab_pin.sym} 3420 2490 0 1 {name=l257 sig_type=std_logic lab=VSS}
N 3300 2580 3270 2580 {lab=VSS}
C {lab_pin.sym} 3270 2580 0 0 {name=l258 sig_type=std_logic lab=VSS}
N 3300 2620 3270 2620 {lab=VSS}
C {lab_pin.sym} 3270 2620 0 0 {name=l259 sig_type=std_logic lab=VSS}
N 3400 2680 3400 2710 {lab=VSS}
C {lab_pin.sym} 3400 2710 0 1 {name=l260 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 3700 2600 0 0 {name=XD13}
N 3680 2520 3680 2490 {lab=VSS}
C {lab_pin.sym} 3680 2490 0 0 {name=l261 sig_type=std_logic lab=VSS}
N 3720 2520 3720 2490 {lab=VSS}
C {lab_pin.sym} 3720 2490 0 1 {name=l262 sig_type=std_logic lab=VSS}
N 3600 2580 3570 2580 {lab=VSS}
C {lab_pin.sym} 3570 2580 0 0 {name=l263 sig_type=std_logic lab=VSS}
N 3600 2620 3570 2620 {lab=VSS}
C {lab_pin.sym} 3570 2620 0 0 {name=l264 sig_type=std_logic lab=VSS}
N 3700 2680 3700 2710 {lab=VSS}
C {lab_pin.sym} 3700 2710 0 1 {name=l265 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 4000 2600 0 0 {name=XD14}
N 3980 2520 3980 2490 {lab=VSS}
C {lab_pin.sym} 3980 2490 0 0 {name=l266 sig_type=std_logic lab=VSS}
N 4020 2520 4020 2490 {lab=VSS}
C {lab_pin.sym} 4020 2490 0 1 {name=l267 sig_type=std_logic lab=VSS}
N 3900 2580 3870 2580 {lab=VSS}
C {lab_pin.sym} 3870 2580 0 0 {name=l268 sig_type=std_logic lab=VSS}
N 3900 2620 3870 2620 {lab=VSS}
C {lab_pin.sym} 3870 2620 0 0 {name=l269 sig_type=std_logic lab=VSS}
N 4000 2680 4000 2710 {lab=VSS}
C {lab_pin.sym} 4000 2710 0 1 {name=l270 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 4300 2600 0 0 {name=XD15}
N 4280 2520 4280 2490 {lab=VSS}
C {lab_pin.sym} 4280 2490 0 0 {name=l271 sig_type=std_logic lab=VSS}
N 4320 2520 4320 2490 {lab=VSS}
C {lab_pin.sym} 4320 2490 0 1 {name=l272 sig_type=std_logic lab=VSS}
N 4200 2580 4170 2580 {lab=VSS}
C {lab_pin.sym} 4170 2580 0 0 {name=l273 sig_type=std_logic lab=VSS}
N 4200 2620 4170 2620 {lab=VSS}
C {lab_pin.sym} 4170 2620 0 0 {name=l274 sig_type=std_logic lab=VSS}
N 4300 2680 4300 2710 {lab=VSS}
C {lab_pin.sym} 4300 2710 0 1 {name=l275 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 4600 2600 0 0 {name=XD16}
N 4580 2520 4580 2490 {lab=VSS}
C {lab_pin.sym} 4580 2490 0 0 {name=l276 sig_type=std_logic lab=VSS}
N 4620 2520 4620 2490 {lab=VSS}
C {lab_pin.sym} 4620 2490 0 1 {name=l277 sig_type=std_logic lab=VSS}
N 4500 2580 4470 2580 {lab=VSS}
C {lab_pin.sym} 4470 2580 0 0 {name=l278 sig_type=std_logic lab=VSS}
N 4500 2620 4470 2620 {lab=VSS}
C {lab_pin.sym} 4470 2620 0 0 {name=l279 sig_type=std_logic lab=VSS}
N 4600 2680 4600 2710 {lab=VSS}
C {lab_pin.sym} 4600 2710 0 1 {name=l280 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 4900 2600 0 0 {name=XD17}
N 4880 2520 4880 2490 {lab=VSS}
C {lab_pin.sym} 4880 2490 0 0 {name=l281 sig_type=std_logic lab=VSS}
N 4920 2520 4920 2490 {lab=VSS}
C {lab_pin.sym} 4920 2490 0 1 {name=l282 sig_type=std_logic lab=VSS}
N 4800 2580 4770 2580 {lab=VSS}
C {lab_pin.sym} 4770 2580 0 0 {name=l283 sig_type=std_logic lab=VSS}
N 4800 2620 4770 2620 {lab=VSS}
C {lab_pin.sym} 4770 2620 0 0 {name=l284 sig_type=std_logic lab=VSS}
N 4900 2680 4900 2710 {lab=VSS}
C {lab_pin.sym} 4900 2710 0 1 {name=l285 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 5200 2600 0 0 {name=XD18}
N 5180 2520 5180 2490 {lab=VSS}
C {lab_pin.sym} 5180 2490 0 0 {name=l286 sig_type=std_logic lab=VSS}
N 5220 2520 5220 2490 {lab=VSS}
C {lab_pin.sym} 5220 2490 0 1 {name=l287 sig_type=std_logic lab=VSS}
N 5100 2580 5070 2580 {lab=VSS}
C {lab_pin.sym} 5070 2580 0 0 {name=l288 sig_type=std_logic lab=VSS}
N 5100 2620 5070 2620 {lab=VSS}
C {lab_pin.sym} 5070 2620 0 0 {name=l289 sig_type=std_logic lab=VSS}
N 5200 2680 5200 2710 {lab=VSS}
C {lab_pin.sym} 5200 2710 0 1 {name=l290 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 100 2900 0 0 {name=XD19}
N 80 2820 80 2790 {lab=VSS}
C {lab_pin.sym} 80 2790 0 0 {name=l291 sig_type=std_logic lab=VSS}
N 120 2820 120 2790 {lab=VSS}
C {lab_pin.sym} 120 2790 0 1 {name=l292 sig_type=std_logic lab=VSS}
N 0 2880 -30 2880 {lab=VSS}
C {lab_pin.sym} -30 2880 0 0 {name=l293 sig_type=std_logic lab=VSS}
N 0 2920 -30 2920 {lab=VSS}
C {lab_pin.sym} -30 2920 0 0 {name=l294 sig_type=std_logic lab=VSS}
N 100 2980 100 3010 {lab=VSS}
C {lab_pin.sym} 100 3010 0 1 {name=l295 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 400 2900 0 0 {name=XD20}
N 380 2820 380 2790 {lab=VSS}
C {lab_pin.sym} 380 2790 0 0 {name=l296 sig_type=std_logic lab=VSS}
N 420 2820 420 2790 {lab=VSS}
C {lab_pin.sym} 420 2790 0 1 {name=l297 sig_type=std_logic lab=VSS}
N 300 2880 270 2880 {lab=VSS}
C {lab_pin.sym} 270 2880 0 0 {name=l298 sig_type=std_logic lab=VSS}
N 300 2920 270 2920 {lab=VSS}
C {lab_pin.sym} 270 2920 0 0 {name=l299 sig_type=std_logic lab=VSS}
N 400 2980 400 3010 {lab=VSS}
C {lab_pin.sym} 400 3010 0 1 {name=l300 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 700 2900 0 0 {name=XD21}
N 680 2820 680 2790 {lab=VSS}
C {lab_pin.sym} 680 2790 0 0 {name=l301 sig_type=std_logic lab=VSS}
N 720 2820 720 2790 {lab=VSS}
C {lab_pin.sym} 720 2790 0 1 {name=l302 sig_type=std_logic lab=VSS}
N 600 2880 570 2880 {lab=VSS}
C {lab_pin.sym} 570 2880 0 0 {name=l303 sig_type=std_logic lab=VSS}
N 600 2920 570 2920 {lab=VSS}
C {lab_pin.sym} 570 2920 0 0 {name=l304 sig_type=std_logic lab=VSS}
N 700 2980 700 3010 {lab=VSS}
C {lab_pin.sym} 700 3010 0 1 {name=l305 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 1000 2900 0 0 {name=XD22}
N 980 2820 980 2790 {lab=VSS}
C {lab_pin.sym} 980 2790 0 0 {name=l306 sig_type=std_logic lab=VSS}
N 1020 2820 1020 2790 {lab=VSS}
C {lab_pin.sym} 1020 2790 0 1 {name=l307 sig_type=std_logic lab=VSS}
N 900 2880 870 2880 {lab=VSS}
C {lab_pin.sym} 870 2880 0 0 {name=l308 sig_type=std_logic lab=VSS}
N 900 2920 870 2920 {lab=VSS}
C {lab_pin.sym} 870 2920 0 0 {name=l309 sig_type=std_logic lab=VSS}
N 1000 2980 1000 3010 {lab=VSS}
C {lab_pin.sym} 1000 3010 0 1 {name=l310 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 1300 2900 0 0 {name=XD23}
N 1280 2820 1280 2790 {lab=VSS}
C {lab_pin.sym} 1280 2790 0 0 {name=l311 sig_type=std_logic lab=VSS}
N 1320 2820 1320 2790 {lab=VSS}
C {lab_pin.sym} 1320 2790 0 1 {name=l312 sig_type=std_logic lab=VSS}
N 1200 2880 1170 2880 {lab=VSS}
C {lab_pin.sym} 1170 2880 0 0 {name=l313 sig_type=std_logic lab=VSS}
N 1200 2920 1170 2920 {lab=VSS}
C {lab_pin.sym} 1170 2920 0 0 {name=l314 sig_type=std_logic lab=VSS}
N 1300 2980 1300 3010 {lab=VSS}
C {lab_pin.sym} 1300 3010 0 1 {name=l315 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 1600 2900 0 0 {name=XD24}
N 1580 2820 1580 2790 {lab=VSS}
C {lab_pin.sym} 1580 2790 0 0 {name=l316 sig_type=std_logic lab=VSS}
N 1620 2820 1620 2790 {lab=VSS}
C {lab_pin.sym} 1620 2790 0 1 {name=l317 sig_type=std_logic lab=VSS}
N 1500 2880 1470 2880 {lab=VSS}
C {lab_pin.sym} 1470 2880 0 0 {name=l318 sig_type=std_logic lab=VSS}
N 1500 2920 1470 2920 {lab=VSS}
C {lab_pin.sym} 1470 2920 0 0 {name=l319 sig_type=std_logic lab=VSS}
N 1600 2980 1600 3010 {lab=VSS}
C {lab_pin.sym} 1600 3010 0 1 {name=l320 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 1900 2900 0 0 {name=XD25}
N 1880 2820 1880 2790 {lab=VSS}
C {lab_pin.sym} 1880 2790 0 0 {name=l321 sig_type=std_logic lab=VSS}
N 1920 2820 1920 2790 {lab=VSS}
C {lab_pin.sym} 1920 2790 0 1 {name=l322 sig_type=std_logic lab=VSS}
N 1800 2880 1770 2880 {lab=VSS}
C {lab_pin.sym} 1770 2880 0 0 {name=l323 sig_type=std_logic lab=VSS}
N 1800 2920 1770 2920 {lab=VSS}
C {lab_pin.sym} 1770 2920 0 0 {name=l324 sig_type=std_logic lab=VSS}
N 1900 2980 1900 3010 {lab=VSS}
C {lab_pin.sym} 1900 3010 0 1 {name=l325 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 2200 2900 0 0 {name=XD26}
N 2180 2820 2180 2790 {lab=VSS}
C {lab_pin.sym} 2180 2790 0 0 {name=l326 sig_type=std_logic lab=VSS}
N 2220 2820 2220 2790 {lab=VSS}
C {lab_pin.sym} 2220 2790 0 1 {name=l327 sig_type=std_logic lab=VSS}
N 2100 2880 2070 2880 {lab=VSS}
C {lab_pin.sym} 2070 2880 0 0 {name=l328 sig_type=std_logic lab=VSS}
N 2100 2920 2070 2920 {lab=VSS}
C {lab_pin.sym} 2070 2920 0 0 {name=l329 sig_type=std_logic lab=VSS}
N 2200 2980 2200 3010 {lab=VSS}
C {lab_pin.sym} 2200 3010 0 1 {name=l330 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 2500 2900 0 0 {name=XD27}
N 2480 2820 2480 2790 {lab=VSS}
C {lab_pin.sym} 2480 2790 0 0 {name=l331 sig_type=std_logic lab=VSS}
N 2520 2820 2520 2790 {lab=VSS}
C {lab_pin.sym} 2520 2790 0 1 {name=l332 sig_type=std_logic lab=VSS}
N 2400 2880 2370 2880 {lab=VSS}
C {lab_pin.sym} 2370 2880 0 0 {name=l333 sig_type=std_logic lab=VSS}
N 2400 2920 2370 2920 {lab=VSS}
C {lab_pin.sym} 2370 2920 0 0 {name=l334 sig_type=std_logic lab=VSS}
N 2500 2980 2500 3010 {lab=VSS}
C {lab_pin.sym} 2500 3010 0 1 {name=l335 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 2800 2900 0 0 {name=XD28}
N 2780 2820 2780 2790 {lab=VSS}
C {lab_pin.sym} 2780 2790 0 0 {name=l336 sig_type=std_logic lab=VSS}
N 2820 2820 2820 2790 {lab=VSS}
C {lab_pin.sym} 2820 2790 0 1 {name=l337 sig_type=std_logic lab=VSS}
N 2700 2880 2670 2880 {lab=VSS}
C {lab_pin.sym} 2670 2880 0 0 {name=l338 sig_type=std_logic lab=VSS}
N 2700 2920 2670 2920 {lab=VSS}
C {lab_pin.sym} 2670 2920 0 0 {name=l339 sig_type=std_logic lab=VSS}
N 2800 2980 2800 3010 {lab=VSS}
C {lab_pin.sym} 2800 3010 0 1 {name=l340 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 3100 2900 0 0 {name=XD29}
N 3080 2820 3080 2790 {lab=VSS}
C {lab_pin.sym} 3080 2790 0 0 {name=l341 sig_type=std_logic lab=VSS}
N 3120 2820 3120 2790 {lab=VSS}
C {lab_pin.sym} 3120 2790 0 1 {name=l342 sig_type=std_logic lab=VSS}
N 3000 2880 2970 2880 {lab=VSS}
C {lab_pin.sym} 2970 2880 0 0 {name=l343 sig_type=std_logic lab=VSS}
N 3000 2920 2970 2920 {lab=VSS}
C {lab_pin.sym} 2970 2920 0 0 {name=l344 sig_type=std_logic lab=VSS}
N 3100 2980 3100 3010 {lab=VSS}
C {lab_pin.sym} 3100 3010 0 1 {name=l345 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 3400 2900 0 0 {name=XD30}
N 3380 2820 3380 2790 {lab=VSS}
C {lab_pin.sym} 3380 2790 0 0 {name=l346 sig_type=std_logic lab=VSS}
N 3420 2820 3420 2790 {lab=VSS}
C {lab_pin.sym} 3420 2790 0 1 {name=l347 sig_type=std_logic lab=VSS}
N 3300 2880 3270 2880 {lab=VSS}
C {lab_pin.sym} 3270 2880 0 0 {name=l348 sig_type=std_logic lab=VSS}
N 3300 2920 3270 2920 {lab=VSS}
C {lab_pin.sym} 3270 2920 0 0 {name=l349 sig_type=std_logic lab=VSS}
N 3400 2980 3400 3010 {lab=VSS}
C {lab_pin.sym} 3400 3010 0 1 {name=l350 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 3700 2900 0 0 {name=XD31}
N 3680 2820 3680 2790 {lab=VSS}
C {lab_pin.sym} 3680 2790 0 0 {name=l351 sig_type=std_logic lab=VSS}
N 3720 2820 3720 2790 {lab=VSS}
C {lab_pin.sym} 3720 2790 0 1 {name=l352 sig_type=std_logic lab=VSS}
N 3600 2880 3570 2880 {lab=VSS}
C {lab_pin.sym} 3570 2880 0 0 {name=l353 sig_type=std_logic lab=VSS}
N 3600 2920 3570 2920 {lab=VSS}
C {lab_pin.sym} 3570 2920 0 0 {name=l354 sig_type=std_logic lab=VSS}
N 3700 2980 3700 3010 {lab=VSS}
C {lab_pin.sym} 3700 3010 0 1 {name=l355 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 4000 2900 0 0 {name=XD32}
N 3980 2820 3980 2790 {lab=VSS}
C {lab_pin.sym} 3980 2790 0 0 {name=l356 sig_type=std_logic lab=VSS}
N 4020 2820 4020 2790 {lab=VSS}
C {lab_pin.sym} 4020 2790 0 1 {name=l357 sig_type=std_logic lab=VSS}
N 3900 2880 3870 2880 {lab=VSS}
C {lab_pin.sym} 3870 2880 0 0 {name=l358 sig_type=std_logic lab=VSS}
N 3900 2920 3870 2920 {lab=VSS}
C {lab_pin.sym} 3870 2920 0 0 {name=l359 sig_type=std_logic lab=VSS}
N 4000 2980 4000 3010 {lab=VSS}
C {lab_pin.sym} 4000 3010 0 1 {name=l360 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 4300 2900 0 0 {name=XD33}
N 4280 2820 4280 2790 {lab=VSS}
C {lab_pin.sym} 4280 2790 0 0 {name=l361 sig_type=std_logic lab=VSS}
N 4320 2820 4320 2790 {lab=VSS}
C {lab_pin.sym} 4320 2790 0 1 {name=l362 sig_type=std_logic lab=VSS}
N 4200 2880 4170 2880 {lab=VSS}
C {lab_pin.sym} 4170 2880 0 0 {name=l363 sig_type=std_logic lab=VSS}
N 4200 2920 4170 2920 {lab=VSS}
C {lab_pin.sym} 4170 2920 0 0 {name=l364 sig_type=std_logic lab=VSS}
N 4300 2980 4300 3010 {lab=VSS}
C {lab_pin.sym} 4300 3010 0 1 {name=l365 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 4600 2900 0 0 {name=XD34}
N 4580 2820 4580 2790 {lab=VSS}
C {lab_pin.sym} 4580 2790 0 0 {name=l366 sig_type=std_logic lab=VSS}
N 4620 2820 4620 2790 {lab=VSS}
C {lab_pin.sym} 4620 2790 0 1 {name=l367 sig_type=std_logic lab=VSS}
N 4500 2880 4470 2880 {lab=VSS}
C {lab_pin.sym} 4470 2880 0 0 {name=l368 sig_type=std_logic lab=VSS}
N 4500 2920 4470 2920 {lab=VSS}
C {lab_pin.sym} 4470 2920 0 0 {name=l369 sig_type=std_logic lab=VSS}
N 4600 2980 4600 3010 {lab=VSS}
C {lab_pin.sym} 4600 3010 0 1 {name=l370 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 4900 2900 0 0 {name=XD35}
N 4880 2820 4880 2790 {lab=VSS}
C {lab_pin.sym} 4880 2790 0 0 {name=l371 sig_type=std_logic lab=VSS}
N 4920 2820 4920 2790 {lab=VSS}
C {lab_pin.sym} 4920 2790 0 1 {name=l372 sig_type=std_logic lab=VSS}
N 4800 2880 4770 2880 {lab=VSS}
C {lab_pin.sym} 4770 2880 0 0 {name=l373 sig_type=std_logic lab=VSS}
N 4800 2920 4770 2920 {lab=VSS}
C {lab_pin.sym} 4770 2920 0 0 {name=l374 sig_type=std_logic lab=VSS}
N 4900 2980 4900 3010 {lab=VSS}
C {lab_pin.sym} 4900 3010 0 1 {name=l375 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 5200 2900 0 0 {name=XD36}
N 5180 2820 5180 2790 {lab=VSS}
C {lab_pin.sym} 5180 2790 0 0 {name=l376 sig_type=std_logic lab=VSS}
N 5220 2820 5220 2790 {lab=VSS}
C {lab_pin.sym} 5220 2790 0 1 {name=l377 sig_type=std_logic lab=VSS}
N 5100 2880 5070 2880 {lab=VSS}
C {lab_pin.sym} 5070 2880 0 0 {name=l378 sig_type=std_logic lab=VSS}
N 5100 2920 5070 2920 {lab=VSS}
C {lab_pin.sym} 5070 2920 0 0 {name=l379 sig_type=std_logic lab=VSS}
N 5200 2980 5200 3010 {lab=VSS}
C {lab_pin.sym} 5200 3010 0 1 {name=l380 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 100 3200 0 0 {name=XD37}
N 80 3120 80 3090 {lab=VSS}
C {lab_pin.sym} 80 3090 0 0 {name=l381 sig_type=std_logic lab=VSS}
N 120 3120 120 3090 {lab=VSS}
C {lab_pin.sym} 120 3090 0 1 {name=l382 sig_type=std_logic lab=VSS}
N 0 3180 -30 3180 {lab=VSS}
C {lab_pin.sym} -30 3180 0 0 {name=l383 sig_type=std_logic lab=VSS}
N 0 3220 -30 3220 {lab=VSS}
C {lab_pin.sym} -30 3220 0 0 {name=l384 sig_type=std_logic lab=VSS}
N 100 3280 100 3310 {lab=VSS}
C {lab_pin.sym} 100 3310 0 1 {name=l385 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 400 3200 0 0 {name=XD38}
N 380 3120 380 3090 {lab=VSS}
C {lab_pin.sym} 380 3090 0 0 {name=l386 sig_type=std_logic lab=VSS}
N 420 3120 420 3090 {lab=VSS}
C {lab_pin.sym} 420 3090 0 1 {name=l387 sig_type=std_logic lab=VSS}
N 300 3180 270 3180 {lab=VSS}
C {lab_pin.sym} 270 3180 0 0 {name=l388 sig_type=std_logic lab=VSS}
N 300 3220 270 3220 {lab=VSS}
C {lab_pin.sym} 270 3220 0 0 {name=l389 sig_type=std_logic lab=VSS}
N 400 3280 400 3310 {lab=VSS}
C {lab_pin.sym} 400 3310 0 1 {name=l390 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 700 3200 0 0 {name=XD39}
N 680 3120 680 3090 {lab=VSS}
C {lab_pin.sym} 680 3090 0 0 {name=l391 sig_type=std_logic lab=VSS}
N 720 3120 720 3090 {lab=VSS}
C {lab_pin.sym} 720 3090 0 1 {name=l392 sig_type=std_logic lab=VSS}
N 600 3180 570 3180 {lab=VSS}
C {lab_pin.sym} 570 3180 0 0 {name=l393 sig_type=std_logic lab=VSS}
N 600 3220 570 3220 {lab=VSS}
C {lab_pin.sym} 570 3220 0 0 {name=l394 sig_type=std_logic lab=VSS}
N 700 3280 700 3310 {lab=VSS}
C {lab_pin.sym} 700 3310 0 1 {name=l395 sig_type=std_logic lab=VSS}
C {wilo_caparray_unit.sym} 1000 3200 0 0 {name=XD40}
N 980 3120 980 3090 {lab=VSS}
C {lab_pin.sym} 980 3090 0 0 {name=l396 sig_type=std_logic lab=VSS}
N 1020 3120 1020 3090 {lab=VSS}
C {lab_pin.sym} 1020 3090 0 1 {name=l397 sig_type=std_logic lab=VSS}
N 900 3180 870 3180 {lab=VSS}
C {lab_pin.sym} 870 3180 0 0 {name=l398 sig_type=std_logic lab=VSS}
N 900 3220 870 3220 {lab=VSS}
C {lab_pin.sym} 870 3220 0 0 {name=l399 sig_type=std_logic lab=VSS}
N 1000 3280 1000 3310 {lab=VSS}
C {lab_pin.sym} 1000 3310 0 1 {name=l400 sig_type=std_logic lab=VSS}

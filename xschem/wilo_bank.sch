v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wilo_bank} -480 -390 0 0 0.6 0.6 {}
T {Switched capacitor bank of the oscillator, 8 bits. The scaled cells XC0 to XC4, wilo_bank_w1 to wilo_bank_w16, are bits D0 to D4} -480 -340 0 0 0.3 0.3 {}
T {Bits D5 to D7 are one, two and four copies of the segment cell wilo_bank_w32, XSk_1 and on for bit k} -480 -310 0 0 0.3 0.3 {}
T {Each bit's code line drives the G of its cells directly. A high bit turns their switches on and adds capacitance} -480 -280 0 0 0.3 0.3 {}
T {Here the cells are drawn in rows by bit, not in their places in the layout} -480 -250 0 0 0.3 0.3 {}
T {Written by xschem/draw.py, which is edited in place of this file} -480 -220 0 0 0.3 0.3 {}
C {ipin.sym} -420 -120 0 0 {name=p1 lab=D0}
C {ipin.sym} -420 -80 0 0 {name=p2 lab=D1}
C {ipin.sym} -420 -40 0 0 {name=p3 lab=D2}
C {ipin.sym} -420 0 0 0 {name=p4 lab=D3}
C {ipin.sym} -420 40 0 0 {name=p5 lab=D4}
C {ipin.sym} -420 80 0 0 {name=p6 lab=D5}
C {ipin.sym} -420 120 0 0 {name=p7 lab=D6}
C {ipin.sym} -420 160 0 0 {name=p8 lab=D7}
C {iopin.sym} -460 200 0 0 {name=p9 lab=P}
C {iopin.sym} -460 240 0 0 {name=p10 lab=N}
C {iopin.sym} -460 280 0 0 {name=p11 lab=VDD}
C {iopin.sym} -460 320 0 0 {name=p12 lab=VSS}
T {Bit 0} -480 580 0 0 0.4 0.4 {}
C {wilo_bank_w1.sym} 100 600 0 0 {name=XC0}
N 80 520 80 490 {lab=P}
C {lab_pin.sym} 80 490 0 0 {name=l1 sig_type=std_logic lab=P}
N 120 520 120 490 {lab=N}
C {lab_pin.sym} 120 490 0 1 {name=l2 sig_type=std_logic lab=N}
N 0 600 -30 600 {lab=D0}
C {lab_pin.sym} -30 600 0 0 {name=l3 sig_type=std_logic lab=D0}
N 200 600 230 600 {lab=VDD}
C {lab_pin.sym} 230 600 0 1 {name=l4 sig_type=std_logic lab=VDD}
N 100 680 100 710 {lab=VSS}
C {lab_pin.sym} 100 710 0 1 {name=l5 sig_type=std_logic lab=VSS}
T {Bit 1} -480 880 0 0 0.4 0.4 {}
C {wilo_bank_w2.sym} 100 900 0 0 {name=XC1}
N 80 820 80 790 {lab=P}
C {lab_pin.sym} 80 790 0 0 {name=l6 sig_type=std_logic lab=P}
N 120 820 120 790 {lab=N}
C {lab_pin.sym} 120 790 0 1 {name=l7 sig_type=std_logic lab=N}
N 0 900 -30 900 {lab=D1}
C {lab_pin.sym} -30 900 0 0 {name=l8 sig_type=std_logic lab=D1}
N 200 900 230 900 {lab=VDD}
C {lab_pin.sym} 230 900 0 1 {name=l9 sig_type=std_logic lab=VDD}
N 100 980 100 1010 {lab=VSS}
C {lab_pin.sym} 100 1010 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {Bit 2} -480 1180 0 0 0.4 0.4 {}
C {wilo_bank_w4.sym} 100 1200 0 0 {name=XC2}
N 80 1120 80 1090 {lab=P}
C {lab_pin.sym} 80 1090 0 0 {name=l11 sig_type=std_logic lab=P}
N 120 1120 120 1090 {lab=N}
C {lab_pin.sym} 120 1090 0 1 {name=l12 sig_type=std_logic lab=N}
N 0 1200 -30 1200 {lab=D2}
C {lab_pin.sym} -30 1200 0 0 {name=l13 sig_type=std_logic lab=D2}
N 200 1200 230 1200 {lab=VDD}
C {lab_pin.sym} 230 1200 0 1 {name=l14 sig_type=std_logic lab=VDD}
N 100 1280 100 1310 {lab=VSS}
C {lab_pin.sym} 100 1310 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {Bit 3} -480 1480 0 0 0.4 0.4 {}
C {wilo_bank_w8.sym} 100 1500 0 0 {name=XC3}
N 80 1420 80 1390 {lab=P}
C {lab_pin.sym} 80 1390 0 0 {name=l16 sig_type=std_logic lab=P}
N 120 1420 120 1390 {lab=N}
C {lab_pin.sym} 120 1390 0 1 {name=l17 sig_type=std_logic lab=N}
N 0 1500 -30 1500 {lab=D3}
C {lab_pin.sym} -30 1500 0 0 {name=l18 sig_type=std_logic lab=D3}
N 200 1500 230 1500 {lab=VDD}
C {lab_pin.sym} 230 1500 0 1 {name=l19 sig_type=std_logic lab=VDD}
N 100 1580 100 1610 {lab=VSS}
C {lab_pin.sym} 100 1610 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {Bit 4} -480 1780 0 0 0.4 0.4 {}
C {wilo_bank_w16.sym} 100 1800 0 0 {name=XC4}
N 80 1720 80 1690 {lab=P}
C {lab_pin.sym} 80 1690 0 0 {name=l21 sig_type=std_logic lab=P}
N 120 1720 120 1690 {lab=N}
C {lab_pin.sym} 120 1690 0 1 {name=l22 sig_type=std_logic lab=N}
N 0 1800 -30 1800 {lab=D4}
C {lab_pin.sym} -30 1800 0 0 {name=l23 sig_type=std_logic lab=D4}
N 200 1800 230 1800 {lab=VDD}
C {lab_pin.sym} 230 1800 0 1 {name=l24 sig_type=std_logic lab=VDD}
N 100 1880 100 1910 {lab=VSS}
C {lab_pin.sym} 100 1910 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {Bit 5} -480 2080 0 0 0.4 0.4 {}
C {wilo_bank_w32.sym} 100 2100 0 0 {name=XS5_1}
N 80 2020 80 1990 {lab=P}
C {lab_pin.sym} 80 1990 0 0 {name=l26 sig_type=std_logic lab=P}
N 120 2020 120 1990 {lab=N}
C {lab_pin.sym} 120 1990 0 1 {name=l27 sig_type=std_logic lab=N}
N 0 2100 -30 2100 {lab=D5}
C {lab_pin.sym} -30 2100 0 0 {name=l28 sig_type=std_logic lab=D5}
N 200 2100 230 2100 {lab=VDD}
C {lab_pin.sym} 230 2100 0 1 {name=l29 sig_type=std_logic lab=VDD}
N 100 2180 100 2210 {lab=VSS}
C {lab_pin.sym} 100 2210 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {Bit 6} -480 2380 0 0 0.4 0.4 {}
C {wilo_bank_w32.sym} 100 2400 0 0 {name=XS6_1}
N 80 2320 80 2290 {lab=P}
C {lab_pin.sym} 80 2290 0 0 {name=l31 sig_type=std_logic lab=P}
N 120 2320 120 2290 {lab=N}
C {lab_pin.sym} 120 2290 0 1 {name=l32 sig_type=std_logic lab=N}
N 0 2400 -30 2400 {lab=D6}
C {lab_pin.sym} -30 2400 0 0 {name=l33 sig_type=std_logic lab=D6}
N 200 2400 230 2400 {lab=VDD}
C {lab_pin.sym} 230 2400 0 1 {name=l34 sig_type=std_logic lab=VDD}
N 100 2480 100 2510 {lab=VSS}
C {lab_pin.sym} 100 2510 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {wilo_bank_w32.sym} 400 2400 0 0 {name=XS6_2}
N 380 2320 380 2290 {lab=P}
C {lab_pin.sym} 380 2290 0 0 {name=l36 sig_type=std_logic lab=P}
N 420 2320 420 2290 {lab=N}
C {lab_pin.sym} 420 2290 0 1 {name=l37 sig_type=std_logic lab=N}
N 300 2400 270 2400 {lab=D6}
C {lab_pin.sym} 270 2400 0 0 {name=l38 sig_type=std_logic lab=D6}
N 500 2400 530 2400 {lab=VDD}
C {lab_pin.sym} 530 2400 0 1 {name=l39 sig_type=std_logic lab=VDD}
N 400 2480 400 2510 {lab=VSS}
C {lab_pin.sym} 400 2510 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {Bit 7} -480 2680 0 0 0.4 0.4 {}
C {wilo_bank_w32.sym} 100 2700 0 0 {name=XS7_1}
N 80 2620 80 2590 {lab=P}
C {lab_pin.sym} 80 2590 0 0 {name=l41 sig_type=std_logic lab=P}
N 120 2620 120 2590 {lab=N}
C {lab_pin.sym} 120 2590 0 1 {name=l42 sig_type=std_logic lab=N}
N 0 2700 -30 2700 {lab=D7}
C {lab_pin.sym} -30 2700 0 0 {name=l43 sig_type=std_logic lab=D7}
N 200 2700 230 2700 {lab=VDD}
C {lab_pin.sym} 230 2700 0 1 {name=l44 sig_type=std_logic lab=VDD}
N 100 2780 100 2810 {lab=VSS}
C {lab_pin.sym} 100 2810 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {wilo_bank_w32.sym} 400 2700 0 0 {name=XS7_2}
N 380 2620 380 2590 {lab=P}
C {lab_pin.sym} 380 2590 0 0 {name=l46 sig_type=std_logic lab=P}
N 420 2620 420 2590 {lab=N}
C {lab_pin.sym} 420 2590 0 1 {name=l47 sig_type=std_logic lab=N}
N 300 2700 270 2700 {lab=D7}
C {lab_pin.sym} 270 2700 0 0 {name=l48 sig_type=std_logic lab=D7}
N 500 2700 530 2700 {lab=VDD}
C {lab_pin.sym} 530 2700 0 1 {name=l49 sig_type=std_logic lab=VDD}
N 400 2780 400 2810 {lab=VSS}
C {lab_pin.sym} 400 2810 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {wilo_bank_w32.sym} 700 2700 0 0 {name=XS7_3}
N 680 2620 680 2590 {lab=P}
C {lab_pin.sym} 680 2590 0 0 {name=l51 sig_type=std_logic lab=P}
N 720 2620 720 2590 {lab=N}
C {lab_pin.sym} 720 2590 0 1 {name=l52 sig_type=std_logic lab=N}
N 600 2700 570 2700 {lab=D7}
C {lab_pin.sym} 570 2700 0 0 {name=l53 sig_type=std_logic lab=D7}
N 800 2700 830 2700 {lab=VDD}
C {lab_pin.sym} 830 2700 0 1 {name=l54 sig_type=std_logic lab=VDD}
N 700 2780 700 2810 {lab=VSS}
C {lab_pin.sym} 700 2810 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {wilo_bank_w32.sym} 1000 2700 0 0 {name=XS7_4}
N 980 2620 980 2590 {lab=P}
C {lab_pin.sym} 980 2590 0 0 {name=l56 sig_type=std_logic lab=P}
N 1020 2620 1020 2590 {lab=N}
C {lab_pin.sym} 1020 2590 0 1 {name=l57 sig_type=std_logic lab=N}
N 900 2700 870 2700 {lab=D7}
C {lab_pin.sym} 870 2700 0 0 {name=l58 sig_type=std_logic lab=D7}
N 1100 2700 1130 2700 {lab=VDD}
C {lab_pin.sym} 1130 2700 0 1 {name=l59 sig_type=std_logic lab=VDD}
N 1000 2780 1000 2810 {lab=VSS}
C {lab_pin.sym} 1000 2810 0 1 {name=l60 sig_type=std_logic lab=VSS}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wilo_osc_core} -480 -390 0 0 0.6 0.6 {}
T {Core of the oscillator: NMOS pair 18.5u/0.13u and PMOS pair 55.5u/0.13u cross-coupled across the tank between OUTP and OUTN} -480 -340 0 0 0.3 0.3 {}
T {The tail transistor 40u/0.5u takes its gate from VBIAS, and a cap_cmim of 18.7u a side shunts the tail node} -480 -310 0 0 0.3 0.3 {}
T {The tank is the coil wilo_coil, the eight-bit bank wilo_bank and the fixed capacitors CF1 and CF2, 9.95u x 9.95u each in antiparallel. The sizes of the pairs and the tail are those that models/sizing.tcl prints} -480 -280 0 0 0.3 0.3 {}
T {Written by xschem/draw.py, which is edited in place of this file} -480 -250 0 0 0.3 0.3 {}
C {iopin.sym} -460 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -460 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -420 -120 0 0 {name=p3 lab=VBIAS}
C {ipin.sym} -420 -80 0 0 {name=p4 lab=D0}
C {ipin.sym} -420 -40 0 0 {name=p5 lab=D1}
C {ipin.sym} -420 0 0 0 {name=p6 lab=D2}
C {ipin.sym} -420 40 0 0 {name=p7 lab=D3}
C {ipin.sym} -420 80 0 0 {name=p8 lab=D4}
C {ipin.sym} -420 120 0 0 {name=p9 lab=D5}
C {ipin.sym} -420 160 0 0 {name=p10 lab=D6}
C {ipin.sym} -420 200 0 0 {name=p11 lab=D7}
C {iopin.sym} -460 240 0 0 {name=p12 lab=OUTP}
C {iopin.sym} -460 280 0 0 {name=p13 lab=OUTN}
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
N 270 530 270 570 {lab=VSS}
C {lab_pin.sym} 270 570 0 1 {name=l18 sig_type=std_logic lab=VSS}
N 230 500 190 500 {lab=VBIAS}
C {lab_pin.sym} 190 500 0 0 {name=l19 sig_type=std_logic lab=VBIAS}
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
C {wilo_coil.sym} 800 100 0 0 {name=XL}
N 800 40 800 10 {lab=OUTP}
C {lab_pin.sym} 800 10 0 1 {name=l23 sig_type=std_logic lab=OUTP}
N 800 160 800 190 {lab=OUTN}
C {lab_pin.sym} 800 190 0 1 {name=l24 sig_type=std_logic lab=OUTN}
N 860 100 890 100 {lab=VSS}
C {lab_pin.sym} 890 100 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {wilo_bank.sym} 800 500 0 0 {name=XB}
N 700 430 670 430 {lab=D0}
C {lab_pin.sym} 670 430 0 0 {name=l26 sig_type=std_logic lab=D0}
N 700 450 670 450 {lab=D1}
C {lab_pin.sym} 670 450 0 0 {name=l27 sig_type=std_logic lab=D1}
N 700 470 670 470 {lab=D2}
C {lab_pin.sym} 670 470 0 0 {name=l28 sig_type=std_logic lab=D2}
N 700 490 670 490 {lab=D3}
C {lab_pin.sym} 670 490 0 0 {name=l29 sig_type=std_logic lab=D3}
N 700 510 670 510 {lab=D4}
C {lab_pin.sym} 670 510 0 0 {name=l30 sig_type=std_logic lab=D4}
N 700 530 670 530 {lab=D5}
C {lab_pin.sym} 670 530 0 0 {name=l31 sig_type=std_logic lab=D5}
N 700 550 670 550 {lab=D6}
C {lab_pin.sym} 670 550 0 0 {name=l32 sig_type=std_logic lab=D6}
N 700 570 670 570 {lab=D7}
C {lab_pin.sym} 670 570 0 0 {name=l33 sig_type=std_logic lab=D7}
N 900 480 930 480 {lab=OUTP}
C {lab_pin.sym} 930 480 0 1 {name=l34 sig_type=std_logic lab=OUTP}
N 900 520 930 520 {lab=OUTN}
C {lab_pin.sym} 930 520 0 1 {name=l35 sig_type=std_logic lab=OUTN}
N 800 400 800 370 {lab=VDD}
C {lab_pin.sym} 800 370 0 1 {name=l36 sig_type=std_logic lab=VDD}
N 800 600 800 630 {lab=VSS}
C {lab_pin.sym} 800 630 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1100 100 0 0 {name=CF1
model=cap_cmim
w=9.95u
l=9.95u
m=1
spiceprefix=X
}
N 1100 70 1100 30 {lab=OUTP}
C {lab_pin.sym} 1100 30 0 1 {name=l38 sig_type=std_logic lab=OUTP}
N 1100 130 1100 170 {lab=OUTN}
C {lab_pin.sym} 1100 170 0 1 {name=l39 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 1300 100 0 0 {name=CF2
model=cap_cmim
w=9.95u
l=9.95u
m=1
spiceprefix=X
}
N 1300 70 1300 30 {lab=OUTN}
C {lab_pin.sym} 1300 30 0 1 {name=l40 sig_type=std_logic lab=OUTN}
N 1300 130 1300 170 {lab=OUTP}
C {lab_pin.sym} 1300 170 0 1 {name=l41 sig_type=std_logic lab=OUTP}

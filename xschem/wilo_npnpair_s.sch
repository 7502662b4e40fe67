v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wilo_npnpair_s} -480 -260 0 0 0.6 0.6 {}
T {Emitter-coupled npn13G2 pair, small: 1 emitter of 0.9 x 0.07 um in each device} -480 -210 0 0 0.3 0.3 {}
T {QA and QB share the emitter node E, and their substrate is VSS} -480 -180 0 0 0.3 0.3 {}
T {Written by xschem/draw.py, which is edited in place of this file} -480 -150 0 0 0.3 0.3 {}
C {iopin.sym} -460 -40 0 0 {name=p1 lab=CA}
C {iopin.sym} -460 0 0 0 {name=p2 lab=CB}
C {ipin.sym} -420 40 0 0 {name=p3 lab=BA}
C {ipin.sym} -420 80 0 0 {name=p4 lab=BB}
C {iopin.sym} -460 120 0 0 {name=p5 lab=E}
C {iopin.sym} -460 160 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 60 0 0 {name=QA
model=npn13G2
spiceprefix=X
Nx=1
}
N 20 30 20 -10 {lab=CA}
C {lab_pin.sym} 20 -10 0 1 {name=l1 sig_type=std_logic lab=CA}
N -20 60 -60 60 {lab=BA}
C {lab_pin.sym} -60 60 0 0 {name=l2 sig_type=std_logic lab=BA}
N 20 90 20 130 {lab=E}
C {lab_pin.sym} 20 130 0 1 {name=l3 sig_type=std_logic lab=E}
N 20 60 100 60 {lab=VSS}
C {lab_pin.sym} 100 60 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 300 60 0 0 {name=QB
model=npn13G2
spiceprefix=X
Nx=1
}
N 320 30 320 -10 {lab=CB}
C {lab_pin.sym} 320 -10 0 1 {name=l5 sig_type=std_logic lab=CB}
N 280 60 240 60 {lab=BB}
C {lab_pin.sym} 240 60 0 0 {name=l6 sig_type=std_logic lab=BB}
N 320 90 320 130 {lab=E}
C {lab_pin.sym} 320 130 0 1 {name=l7 sig_type=std_logic lab=E}
N 320 60 400 60 {lab=VSS}
C {lab_pin.sym} 400 60 0 1 {name=l8 sig_type=std_logic lab=VSS}

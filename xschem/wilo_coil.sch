v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wilo_coil} -480 -260 0 0 0.6 0.6 {}
T {Octagonal coil of the kit's inductor2 PCell: w=10.0u, s=2.1u, d=160.0u and 4 turns} -480 -210 0 0 0.3 0.3 {}
T {The kit has no inductor model: simulations use the closed-form model that tcl/wilo/inductor.tcl writes} -480 -180 0 0 0.3 0.3 {}
T {VSS is the substrate under the coil and the ptap ring around it} -480 -150 0 0 0.3 0.3 {}
T {Written by xschem/draw.py, which is edited in place of this file} -480 -120 0 0 0.3 0.3 {}
C {iopin.sym} -460 -40 0 0 {name=p1 lab=LA}
C {iopin.sym} -460 0 0 0 {name=p2 lab=LB}
C {iopin.sym} -460 40 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/inductor.sym} 100 60 0 0 {name=L1
m=1
spiceprefix=X
device=inductor2
w=10.0u
s=2.1u
d=160.0u
nr_r=4
}
N 100 30 100 -10 {lab=LA}
C {lab_pin.sym} 100 -10 0 1 {name=l1 sig_type=std_logic lab=LA}
N 100 90 100 130 {lab=LB}
C {lab_pin.sym} 100 130 0 1 {name=l2 sig_type=std_logic lab=LB}
N 130 90 200 90 {lab=VSS}
C {lab_pin.sym} 200 90 0 1 {name=l3 sig_type=std_logic lab=VSS}

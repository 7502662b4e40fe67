v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wilo_ring_p_l} -200 -160 0 0 0.6 0.6 {}
T {Guard ring, large, of ptap} -200 -110 0 0 0.3 0.3 {}
T {The ring is a wire on B and holds no device} -200 -80 0 0 0.3 0.3 {}
T {Written by xschem/draw.py, which is edited in place of this file} -200 -50 0 0 0.3 0.3 {}
C {iopin.sym} -180 0 0 0 {name=p1 lab=B}

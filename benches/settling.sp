WILO settling of the frequency from the enable edge at codes 0 and 127

* Written by benches/settling_plan.py, which is edited in place of this file.
* Codes 0 and 127, each from a powered-down operating point, where the bank's switch
* nodes are discharged; EN rises at 1 ns and each run lasts 500 ns from the edge. The
* platform's reference, a pmos mirror from its own supply, drives IBIAS, and a charge of about a
* tenth of the tank's kT/C noise starts the oscillation.
XOSC vdd 0 en ibias d0 d1 d2 d3 d4 d5 d6 d7 outp outn wilo_osc
VDD vdd 0 {vdd}
VDDP vddp 0 {vdd}
VEN en 0 pwl(0 0 1n 0 1.1n {vdd})
IKICK outn outp pulse(0 50n 1.1n 10p 10p 100p 1)
IREF rg 0 1.525m
XRD rg rg vddp vddp sg13_lv_pmos w=100u l=0.5u ng=20 m=1
XRM ibias rg vddp vddp sg13_lv_pmos w=100u l=0.5u ng=20 m=1
VD0 d0 0 0
VD1 d1 0 0
VD2 d2 0 0
VD3 d3 0 0
VD4 d4 0 0
VD5 d5 0 0
VD6 d6 0 0
VD7 d7 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* code 0
reset
alter vd0 dc=0
alter vd1 dc=0
alter vd2 dc=0
alter vd3 dc=0
alter vd4 dc=0
alter vd5 dc=0
alter vd6 dc=0
alter vd7 dc=0
save v(outp) v(outn) v(en)
tran 25p 501.2n 0 25p
wrdata code_0.txt v(outp) v(outn) v(en)
destroy all

* code 127
reset
alter vd0 dc=1.2
alter vd1 dc=1.2
alter vd2 dc=1.2
alter vd3 dc=1.2
alter vd4 dc=1.2
alter vd5 dc=1.2
alter vd6 dc=1.2
alter vd7 dc=0
save v(outp) v(outn) v(en)
tran 25p 501.2n 0 25p
wrdata code_127.txt v(outp) v(outn) v(en)
destroy all
.endc

.end

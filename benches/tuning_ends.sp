WILO tuning at both ends of the code range, loaded and at both ends of the inductance tolerance

* Written by benches/tuning_plan.py, which is edited in place of this file.
* Codes 0 and 255 with 50 fF on each tank node, then unloaded with the
* coil's inductance 5 % high and 5 % low.
* Each code is held from the operating point for 1.6 ns, of which the last 1 ns are
* measured. EN is high from the start, so the boost stays off, and a current pulse
* across the tank starts the oscillation. The platform's reference, a pmos mirror
* from its own supply, drives IBIAS.
XOSC vdd 0 vdd ibias d0 d1 d2 d3 d4 d5 d6 d7 outp outn wilo_osc
VDD vdd 0 {vdd}
VDDP vddp 0 {vdd}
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
CLP outp 0 50f
CLN outn 0 50f
IKICK outn outp pulse(0 2m 10p 10p 10p 100p 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) i(vdd)

* loaded, code 0
alter vd0 dc=0
alter vd1 dc=0
alter vd2 dc=0
alter vd3 dc=0
alter vd4 dc=0
alter vd5 dc=0
alter vd6 dc=0
alter vd7 dc=0
tran 6p 1.6n 0 6p
wrdata loaded_0.txt v(outp) v(outn) i(vdd)
* A dead first run ends the bench, and every figure takes its value over an empty set
let vd = v(outp) - v(outn)
meas tran swing pp vd from=0.8n to=1.2n
if swing <= 1
  let dead = 1
  wrdata dead.txt dead
  quit
end
destroy all

* loaded, code 255
alter vd0 dc=1.2
alter vd1 dc=1.2
alter vd2 dc=1.2
alter vd3 dc=1.2
alter vd4 dc=1.2
alter vd5 dc=1.2
alter vd6 dc=1.2
alter vd7 dc=1.2
tran 6p 1.6n 0 6p
wrdata loaded_255.txt v(outp) v(outn) i(vdd)
destroy all

alter clp 1e-18
alter cln 1e-18
let l_nominal = @l.xosc.xl.xl1.l1[inductance]
let l_end = l_nominal*1.05
alter @l.xosc.xl.xl1.l1[inductance] = $&l_end

* l_high, code 0
alter vd0 dc=0
alter vd1 dc=0
alter vd2 dc=0
alter vd3 dc=0
alter vd4 dc=0
alter vd5 dc=0
alter vd6 dc=0
alter vd7 dc=0
tran 6p 1.6n 0 6p
wrdata l_high_0.txt v(outp) v(outn) i(vdd)
destroy all

* l_high, code 255
alter vd0 dc=1.2
alter vd1 dc=1.2
alter vd2 dc=1.2
alter vd3 dc=1.2
alter vd4 dc=1.2
alter vd5 dc=1.2
alter vd6 dc=1.2
alter vd7 dc=1.2
tran 6p 1.6n 0 6p
wrdata l_high_255.txt v(outp) v(outn) i(vdd)
destroy all

let l_end = l_nominal*0.95
alter @l.xosc.xl.xl1.l1[inductance] = $&l_end

* l_low, code 0
alter vd0 dc=0
alter vd1 dc=0
alter vd2 dc=0
alter vd3 dc=0
alter vd4 dc=0
alter vd5 dc=0
alter vd6 dc=0
alter vd7 dc=0
tran 6p 1.6n 0 6p
wrdata l_low_0.txt v(outp) v(outn) i(vdd)
destroy all

* l_low, code 255
alter vd0 dc=1.2
alter vd1 dc=1.2
alter vd2 dc=1.2
alter vd3 dc=1.2
alter vd4 dc=1.2
alter vd5 dc=1.2
alter vd6 dc=1.2
alter vd7 dc=1.2
tran 6p 1.6n 0 6p
wrdata l_low_255.txt v(outp) v(outn) i(vdd)
destroy all
.endc

.end

WILO tuning at both ends of the code range, loaded and at both ends of the inductance tolerance

* Written by benches/tuning_plan.py, which is edited in place of this file.
* Codes 0 and 255 in one run from EN with 50 fF on each tank node, then in a run
* each with the coil's inductance 5 % high and 5 % low.
* EN rises at 1 ns from a powered-down operating point. A comparator on the tank clocks a
* divider by 16, whose clock steps a state machine through tuning_ends.states: the first code
* holds 224 periods, each later one 144 where it turns bits off and 96 where
* it only turns bits on, and the run stops at the last state.
* The platform's reference, a pmos mirror from its own supply, drives IBIAS.
XOSC vdd 0 en ibias d0 d1 d2 d3 d4 d5 d6 d7 outp outn wilo_osc
VDD vdd 0 {vdd}
VDDP vddp 0 {vdd}
VEN en 0 pwl(0 0 1n 0 1.1n {vdd})
IKICK outn outp pulse(0 50n 1.1n 10p 10p 100p 1)
IREF rg 0 1.525m
XRD rg rg vddp vddp sg13_lv_pmos w=100u l=0.5u ng=20 m=1
XRM ibias rg vddp vddp sg13_lv_pmos w=100u l=0.5u ng=20 m=1
CLP outp 0 1e-18
CLN outn 0 1e-18
* The sequencer
ACMP [%vd(outp outn)] [tick] comparator
.model comparator adc_bridge(in_low=-0.05 in_high=0.05)
ADIV tick clock divider
.model divider d_fdiv(div_factor=16)
ASEQ [high] clock low [q0 q1 q2 q3 q4 q5 q6 q7 qdone] sequencer
.model sequencer d_state(state_file="$ROOT/benches/tuning_ends.states" reset_state=0)
AHIGH high tie_high
.model tie_high d_pullup
ALOW low tie_low
.model tie_low d_pulldown
ADRV [q0 q1 q2 q3 q4 q5 q6 q7] [d0 d1 d2 d3 d4 d5 d6 d7] driver
.model driver dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
AFLAG [qdone] [done] flag
.model flag dac_bridge(out_low=0 out_high=1 t_rise=50p t_fall=50p)

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames

* loaded: codes 0 255
reset
alter clp 50f
alter cln 50f
save v(outp) v(outn) v(vdd) i(vdd) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(done)
stop when v(done) > 0.5
tran 12.5p 187.667n 0 12.5p
let code = (1*v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3) + 16*v(d4) + 32*v(d5) + 64*v(d6) + 128*v(d7))/v(vdd)
wrdata loaded.txt v(outp) v(outn) i(vdd) code v(done)
destroy all
delete all

* l_high: codes 0 255
reset
let l_nominal = @l.xosc.xl.xl1.l1[inductance]
let l_end = l_nominal*1.05
alter @l.xosc.xl.xl1.l1[inductance] = $&l_end
save v(outp) v(outn) v(vdd) i(vdd) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(done)
stop when v(done) > 0.5
tran 12.5p 187.667n 0 12.5p
let code = (1*v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3) + 16*v(d4) + 32*v(d5) + 64*v(d6) + 128*v(d7))/v(vdd)
wrdata l_high.txt v(outp) v(outn) i(vdd) code v(done)
destroy all
delete all

* l_low: codes 0 255
reset
let l_nominal = @l.xosc.xl.xl1.l1[inductance]
let l_end = l_nominal*0.95
alter @l.xosc.xl.xl1.l1[inductance] = $&l_end
save v(outp) v(outn) v(vdd) i(vdd) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(done)
stop when v(done) > 0.5
tran 12.5p 187.667n 0 12.5p
let code = (1*v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3) + 16*v(d4) + 32*v(d5) + 64*v(d6) + 128*v(d7))/v(vdd)
wrdata l_low.txt v(outp) v(outn) i(vdd) code v(done)
destroy all
delete all
.endc

.end

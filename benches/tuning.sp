WILO tuning: frequency, code step, band, supply current and drift over a fixed list of codes

* Written by benches/tuning_plan.py, which is edited in place of this file.
* Codes 0 1 2 4 8 16 31 32 63 64 127 128 255, in one run from EN.
* EN rises at 1 ns from a powered-down operating point. A comparator on the tank clocks a
* divider by 16, whose clock steps a state machine through tuning.states: the first code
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
* The sequencer
ACMP [%vd(outp outn)] [tick] comparator
.model comparator adc_bridge(in_low=-0.05 in_high=0.05)
ADIV tick clock divider
.model divider d_fdiv(div_factor=16)
ASEQ [high] clock low [q0 q1 q2 q3 q4 q5 q6 q7 qdone] sequencer
.model sequencer d_state(state_file="$ROOT/benches/tuning.states" reset_state=0)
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

* nominal: codes 0 1 2 4 8 16 31 32 63 64 127 128 255
reset
save v(outp) v(outn) v(vdd) i(vdd) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(done)
stop when v(done) > 0.5
tran 12.5p 961n 0 12.5p
let code = (1*v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3) + 16*v(d4) + 32*v(d5) + 64*v(d6) + 128*v(d7))/v(vdd)
wrdata nominal.txt v(outp) v(outn) i(vdd) code v(done)
destroy all
delete all
.endc

.end

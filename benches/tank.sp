WILO tank of the coil model, the bank and the fixed capacitor at both ends of the code range

* Code 0 with the inductance at the top of its tolerance and 50 fF on each
* node, and the all-ones code with the inductance at the bottom and no load.
* Each tank has a twin with 100 fF more across it, from which the bench
* finds the tank's inductance and capacitance at resonance. Every tank holds
* the fixed capacitor of wilo_osc, two cap_cmim of 9.95 um in antiparallel.
XL0 p0 n0 0 inductor2 w=10u s=2.1u d=160u nr_r=4 ltol=0.05
XB0 0 0 0 0 0 0 0 0 p0 n0 vdd 0 wilo_bank
XF0A p0 n0 cap_cmim w=9.95u l=9.95u m=1
XF0B n0 p0 cap_cmim w=9.95u l=9.95u m=1
CL0P p0 0 50f
CL0N n0 0 50f
I0 n0 p0 dc 0 ac 1
XL1 p1 n1 0 inductor2 w=10u s=2.1u d=160u nr_r=4 ltol=0.05
XB1 0 0 0 0 0 0 0 0 p1 n1 vdd 0 wilo_bank
XF1A p1 n1 cap_cmim w=9.95u l=9.95u m=1
XF1B n1 p1 cap_cmim w=9.95u l=9.95u m=1
CL1P p1 0 50f
CL1N n1 0 50f
CX1 p1 n1 100f
I1 n1 p1 dc 0 ac 1
XL2 p2 n2 0 inductor2 w=10u s=2.1u d=160u nr_r=4 ltol=-0.05
XB2 vdd vdd vdd vdd vdd vdd vdd vdd p2 n2 vdd 0 wilo_bank
XF2A p2 n2 cap_cmim w=9.95u l=9.95u m=1
XF2B n2 p2 cap_cmim w=9.95u l=9.95u m=1
I2 n2 p2 dc 0 ac 1
XL3 p3 n3 0 inductor2 w=10u s=2.1u d=160u nr_r=4 ltol=-0.05
XB3 vdd vdd vdd vdd vdd vdd vdd vdd p3 n3 vdd 0 wilo_bank
XF3A p3 n3 cap_cmim w=9.95u l=9.95u m=1
XF3B n3 p3 cap_cmim w=9.95u l=9.95u m=1
CX3 p3 n3 100f
I3 n3 p3 dc 0 ac 1
VDD vdd 0 {vdd}

.control
set num_threads=1

* Find each resonance and the impedance across the tank there
save p0 n0 p1 n1 p2 n2 p3 n3
ac lin 1081 1.8e9 4.5e9
let phase0 = ph(v(p0) - v(n0))
let phase1 = ph(v(p1) - v(n1))
let phase2 = ph(v(p2) - v(n2))
let phase3 = ph(v(p3) - v(n3))
let size0 = mag(v(p0) - v(n0))
let size2 = mag(v(p2) - v(n2))
meas ac f_zero when phase0=0
meas ac f_zero_x when phase1=0
meas ac f_full when phase2=0
meas ac f_full_x when phase3=0
meas ac req_zero find size0 at=f_zero
meas ac req_full find size2 at=f_full

* Take L and C at resonance from each pair, and the capacitance that the
* core may still add at code 0, or must add at the all-ones code, to reach
* the band edges
let cx = 100e-15
let w0 = 2*pi*f_zero
let w0x = 2*pi*f_zero_x
let w1 = 2*pi*f_full
let w1x = 2*pi*f_full_x
let l_zero = (1/(w0x*w0x) - 1/(w0*w0))/cx
let l_full = (1/(w1x*w1x) - 1/(w1*w1))/cx
let c_zero = 1/(w0*w0*l_zero)
let c_full = 1/(w1*w1*l_full)
let wt0 = 2*pi*2.4835e9
let wt1 = 2*pi*2.400e9
let room = (1/(wt0*wt0*l_zero) - c_zero)*1e15
let need = (1/(wt1*wt1*l_full) - c_full)*1e15
let window = room - need
let f_zero_ghz = f_zero/1e9
let f_full_ghz = f_full/1e9
let l_zero_nh = l_zero*1e9
let l_full_nh = l_full*1e9
let c_zero_ff = c_zero*1e15
let c_full_ff = c_full*1e15
echo f_zero_ghz = $&f_zero_ghz
echo f_full_ghz = $&f_full_ghz
echo req_zero_ohm = $&req_zero
echo req_full_ohm = $&req_full
echo l_zero_nh = $&l_zero_nh
echo l_full_nh = $&l_full_nh
echo c_zero_ff = $&c_zero_ff
echo c_full_ff = $&c_full_ff
echo room_ff = $&room
echo need_ff = $&need
echo window_ff = $&window
.endc

.end

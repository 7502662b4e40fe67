WILO bank cell of weight 1: capacitance and Q

* Cells on and off, each driven differentially around 0.6 V
XON p1 n1 g1 vdd 0 wilo_bank_w1
XOFF p2 n2 g2 vdd 0 wilo_bank_w1
VDD vdd 0 {vdd}
VG1 g1 0 {vdd}
VG2 g2 0 0
VP1 p1 pd1 dc 0 ac 0.5
VN1 n1 nd1 dc 0 ac -0.5
VPD1 pd1 0 0.6
VND1 nd1 0 0.6
VP2 p2 pd2 dc 0 ac 0.5
VN2 n2 nd2 dc 0 ac -0.5
VPD2 pd2 0 0.6
VND2 nd2 0 0.6

.control
set num_threads=1

* Take C and Q of the admittance into P at 2.48 GHz
ac lin 1 2.48e9 2.48e9
let omega = 2*pi*2.48e9
let y_on = -i(vp1)
let y_off = -i(vp2)
let c_on = imag(y_on)/omega*1e15
let c_off = imag(y_off)/omega*1e15
let q_on = imag(y_on)/real(y_on)
let q_off = imag(y_off)/real(y_off)
let ratio = c_on/c_off
let step = c_on - c_off
echo c_on_ff = $&c_on
echo c_off_ff = $&c_off
echo q_on = $&q_on
echo q_off = $&q_off
echo ratio = $&ratio
echo step_ff = $&step
.endc

.end

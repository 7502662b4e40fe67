WILO bank capacitance and Q at four codes

* Banks at code 0, 127, 128 and 255, each driven differentially around 0.6 V
XZERO 0 0 0 0 0 0 0 0 p0 n0 vdd 0 wilo_bank
XLOW vdd vdd vdd vdd vdd vdd vdd 0 p1 n1 vdd 0 wilo_bank
XHIGH 0 0 0 0 0 0 0 vdd p2 n2 vdd 0 wilo_bank
XFULL vdd vdd vdd vdd vdd vdd vdd vdd p3 n3 vdd 0 wilo_bank
VDD vdd 0 {vdd}
VP0 p0 pd dc 0 ac 0.5
VN0 n0 nd dc 0 ac -0.5
VP1 p1 pd dc 0 ac 0.5
VN1 n1 nd dc 0 ac -0.5
VP2 p2 pd dc 0 ac 0.5
VN2 n2 nd dc 0 ac -0.5
VP3 p3 pd dc 0 ac 0.5
VN3 n3 nd dc 0 ac -0.5
VPD pd 0 0.6
VND nd 0 0.6

.control
set num_threads=1

* Take C and Q of the current into P at 2.48 GHz
ac lin 1 2.48e9 2.48e9
let omega = 2*pi*2.48e9
let y_zero = -i(vp0)
let y_low = -i(vp1)
let y_high = -i(vp2)
let y_full = -i(vp3)
let c_zero = imag(y_zero)/omega*1e15
let c_low = imag(y_low)/omega*1e15
let c_high = imag(y_high)/omega*1e15
let c_full = imag(y_full)/omega*1e15
let q_zero = imag(y_zero)/real(y_zero)
let q_full = imag(y_full)/real(y_full)
let swing = c_full - c_zero
let lsb = swing/255
let carry = (c_high - c_low)/lsb
echo c_zero_ff = $&c_zero
echo c_full_ff = $&c_full
echo q_zero = $&q_zero
echo q_full = $&q_full
echo swing_ff = $&swing
echo lsb_ff = $&lsb
echo carry_lsb = $&carry
.endc

.end

WILO bank switch nodes after a bit turns off

* D0 and D5 turn off at 5 ns while the tank's swing drives P and N. The other
* bits are held low, so that the code steps from 33 to 0 and every switch node
* of the bank is held by its pmos at the end.
XB d0 0 0 0 0 d5 0 0 p n vdd 0 wilo_bank
VDD vdd 0 {vdd}
VD0 d0 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
VD5 d5 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
VP p 0 sin(0.6 0.5 2.44g 0 0 0)
VN n 0 sin(0.6 0.5 2.44g 0 0 180)

* Cells of weight 1 and of the segment, off, each driven differentially around 0.6 V
XW1 p1 n1 0 vdd 0 wilo_bank_w1
XW32 p32 n32 0 vdd 0 wilo_bank_w32
VP1 p1 pd dc 0 ac 0.5
VN1 n1 nd dc 0 ac -0.5
VP32 p32 pd dc 0 ac 0.5
VN32 n32 nd dc 0 ac -0.5
VPD pd 0 0.6
VND nd 0 0.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Keep the bits, the switch nodes and the currents of the AC runs
save v(d0) v(d5) v(xb.xc0.a) v(xb.xc0.b) v(xb.xs5_1.a) v(xb.xs5_1.b) i(vp1) i(vp32)

* Follow the switch nodes for about 20 points a period
tran 20p 100n 0 20p

* Copy the nodes into vectors of fixed names, so that the table's columns do not
* depend on how the sign-off maps the inner nets onto an extracted netlist.
let d0_a = v(xb.xc0.a)
let d0_b = v(xb.xc0.b)
let segment_a = v(xb.xs5_1.a)
let segment_b = v(xb.xs5_1.b)
wrdata bank_bias.txt v(d0) v(d5) d0_a d0_b segment_a segment_b

* Take C and Q of the current into P at 2.44 GHz
ac lin 1 2.44e9 2.44e9
let omega = 2*pi*2.44e9
let y_d0 = -i(vp1)
let y_segment = -i(vp32)
let c_off_d0 = imag(y_d0)/omega*1e15
let c_off_segment = imag(y_segment)/omega*1e15
let q_off_d0 = imag(y_d0)/real(y_d0)
let q_off_segment = imag(y_segment)/real(y_segment)
echo c_off_d0_ff = $&c_off_d0
echo c_off_seg_ff = $&c_off_segment
echo q_off_d0 = $&q_off_d0
echo q_off_seg = $&q_off_segment
.endc

.end

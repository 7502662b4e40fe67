WILO cascode mirror ratio

VDD vdd 0 {vdd}

* Tighten reltol, because at its default the output currents settle only to about
* 2e-4 of their value and a figure moves by up to 0.02 %.
.option reltol=1e-6

* Mirrors
XS ref_s out_s 0 wilo_mirror_s
XM ref_m out_m 0 wilo_mirror_m
XL ref_l out_l 0 wilo_mirror_l

* Reference currents from the supply
IRS vdd feed_s 50u
IRM vdd feed_m 50u
IRL vdd feed_l 100u
VRS feed_s ref_s 0
VRM feed_m ref_m 0
VRL feed_l ref_l 0

* Start the reference nodes near their cascode gate voltage, because from zero
* the first iteration finds the matrix singular and falls back on gmin stepping.
.nodeset v(ref_s)=0.55 v(ref_m)=0.55 v(ref_l)=0.75

* Outputs at the lowest voltage of the datasheet
VOS out_s 0 0.33
VOM out_m 0 0.33
VOL out_l 0 0.47

.control
set num_threads=1
set numdgt=10
set wr_vecnames
set wr_singlescale

* Measure at the lowest output voltage
op
let iref_s = i(vrs)
let iref_m = i(vrm)
let iref_l = i(vrl)
let iout_s = -i(vos)
let iout_m = -i(vom)
let iout_l = -i(vol)
let vds_m2_s = v(xs.x2)
let vds_m2_m = v(xm.x2)
let vds_m2_l = v(xl.x2)
wrdata mirror_low.txt iref_s iout_s vds_m2_s iref_m iout_m vds_m2_m iref_l iout_l vds_m2_l

* Measure with every output at the supply
let supply = v(vdd)
alter vos dc = $&supply
alter vom dc = $&supply
alter vol dc = $&supply
op
let iref_s = i(vrs)
let iref_m = i(vrm)
let iref_l = i(vrl)
let iout_s = -i(vos)
let iout_m = -i(vom)
let iout_l = -i(vol)
wrdata mirror_top.txt iref_s iout_s iref_m iout_m iref_l iout_l
.endc

.end

WILO switched capacitor array ratio

VDD vdd 0 {vdd}

* Use KLU, because the sparse solver takes minutes on the extracted l array
* with its tens of thousands of coupling capacitors.
.option klu

* Arrays
XS ds0 ds1 ds2 p_s n_s vdd 0 wilo_caparray_s
XM dm0 dm1 dm2 dm3 dm4 p_m n_m vdd 0 wilo_caparray_m
XL dl0 dl1 dl2 dl3 dl4 dl5 dl6 p_l n_l vdd 0 wilo_caparray_l

* Drive each bank by 1 V differential at mid supply
VPS p_s 0 dc 0.6 ac 0.5
VNS n_s 0 dc 0.6 ac 0.5 180
VPM p_m 0 dc 0.6 ac 0.5
VNM n_m 0 dc 0.6 ac 0.5 180
VPL p_l 0 dc 0.6 ac 0.5
VNL n_l 0 dc 0.6 ac 0.5 180

* Code bits, set in the loop below
VS0 ds0 0 0
VS1 ds1 0 0
VS2 ds2 0 0
VM0 dm0 0 0
VM1 dm1 0 0
VM2 dm2 0 0
VM3 dm3 0 0
VM4 dm4 0 0
VL0 dl0 0 0
VL1 dl1 0 0
VL2 dl2 0 0
VL3 dl3 0 0
VL4 dl4 0 0
VL5 dl5 0 0
VL6 dl6 0 0

.control
set num_threads=1
set numdgt=10
set wr_vecnames
set wr_singlescale

* Read the supply
op
let supply = v(vdd)
set supply = "$&supply"

* Measure every code
foreach code 0 1 2 4 8 16 32 64 15 31 63 127
  echo caparray code $code

  * Set the bits of each array
  foreach bit 0 1 2 3 4 5 6
    let level = $supply * (floor($code / 2^$bit) % 2)
    alter vl$bit dc = $&level
    if $bit < 5
      alter vm$bit dc = $&level
    end
    if $bit < 3
      alter vs$bit dc = $&level
    end
  end

  * Take the admittance into P
  ac lin 1 2.44g 2.44g
  let code = $code
  let conductance_s = real(-i(vps))
  let susceptance_s = imag(-i(vps))
  let conductance_m = real(-i(vpm))
  let susceptance_m = imag(-i(vpm))
  let conductance_l = real(-i(vpl))
  let susceptance_l = imag(-i(vpl))

  * Write one row per code, the first one over any older table
  wrdata caparray_codes.txt code conductance_s susceptance_s conductance_m susceptance_m conductance_l susceptance_l
  set appendwrite
  unset wr_vecnames
end
.endc

.end

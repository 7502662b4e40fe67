WILO npn pair offset

VDD vdd 0 {vdd}

* Diode-connected pairs with the shared emitter at VSS
XS ca_s cb_s ca_s cb_s 0 0 wilo_npnpair_s
XM ca_m cb_m ca_m cb_m 0 0 wilo_npnpair_m
XL ca_l cb_l ca_l cb_l 0 0 wilo_npnpair_l

* Bias at 50 uA per emitter
IAS vdd ca_s 50u
IBS vdd cb_s 50u
IAM vdd ca_m 100u
IBM vdd cb_m 100u
IAL vdd ca_l 200u
IBL vdd cb_l 200u

.control
set num_threads=1
op

* Write base voltages to ten digits
set numdgt=10
set wr_vecnames
set wr_singlescale
wrdata npnpair_bases.txt v(ca_s) v(cb_s) v(ca_m) v(cb_m) v(ca_l) v(cb_l)
.endc

.end

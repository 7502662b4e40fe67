WILO matched pair offset

VDD vdd 0 {vdd}

* Diode-connected pairs
XNS ga_n_s gb_n_s ga_n_s gb_n_s 0 0 wilo_pair_n_s
XNM ga_n_m gb_n_m ga_n_m gb_n_m 0 0 wilo_pair_n_m
XNL ga_n_l gb_n_l ga_n_l gb_n_l 0 0 wilo_pair_n_l
XPS ga_p_s gb_p_s ga_p_s gb_p_s vdd vdd wilo_pair_p_s
XPM ga_p_m gb_p_m ga_p_m gb_p_m vdd vdd wilo_pair_p_m
XPL ga_p_l gb_p_l ga_p_l gb_p_l vdd vdd wilo_pair_p_l

* Bias at 10 uA per um of device width
IANS 0 ga_n_s 200u
IBNS 0 gb_n_s 200u
IANM 0 ga_n_m 400u
IBNM 0 gb_n_m 400u
IANL 0 ga_n_l 800u
IBNL 0 gb_n_l 800u
IAPS ga_p_s 0 200u
IBPS gb_p_s 0 200u
IAPM ga_p_m 0 400u
IBPM gb_p_m 0 400u
IAPL ga_p_l 0 800u
IBPL gb_p_l 0 800u

.control
set num_threads=1
op

* Write gate voltages to ten digits
set numdgt=10
set wr_vecnames
set wr_singlescale
wrdata pair_gates.txt v(ga_n_s) v(gb_n_s) v(ga_n_m) v(gb_n_m) v(ga_n_l) v(gb_n_l) v(ga_p_s) v(gb_p_s) v(ga_p_m) v(gb_p_m) v(ga_p_l) v(gb_p_l)
.endc

.end

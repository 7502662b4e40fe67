WILO supply current with EN low

* The platform's reference, a pmos mirror from its own supply, still drives
* IBIAS, and the current that enters IBIAS is counted with the supply's
XOSC vdd 0 0 ibias 0 0 0 0 0 0 0 0 outp outn wilo_osc
VDD vdd 0 {vdd}
VDDP vddp 0 {vdd}
IREF rg 0 1.525m
XRD rg rg vddp vddp sg13_lv_pmos w=100u l=0.5u ng=20 m=1
XRM ro rg vddp vddp sg13_lv_pmos w=100u l=0.5u ng=20 m=1
VIN ro ibias 0

.control
set num_threads=1
op
let supply = -i(vdd)
let reference = i(vin)
let idd_ua = (supply + reference)*1e6
let ibias_ua = reference*1e6
echo idd_ua = $&idd_ua
echo ibias_ua = $&ibias_ua
.endc

.end

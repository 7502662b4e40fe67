WILO matched pair random offset

* Diode-connected smallest nmos pair
XNS ga gb ga gb 0 0 wilo_pair_n_s

* Bias at 10 uA per um of device width
IA 0 ga 200u
IB 0 gb 200u

.control
set num_threads=1
op

* Each sample prints its own offset as sigma_mv, and the spread is taken over the samples.
let sigma_mv = (v(ga) - v(gb)) * 1e3
print sigma_mv
.endc

.end

# Frequency pushing against the mean of the ISF

Written by `python3 pushing.py --bench ../../build/studies/phase_noise/schematic/tt_0/phase_noise.json --corner tt --temp 0 --cores 2 --out ../../build/studies/pushing --report pushing.md` in studies/phase_noise, at code 168 (2.4005 GHz), tt and 0 C.

A direct current I through a site moves the settled frequency by dw = I times the mean of the site's ISF over q_max, h = dphi/q in rad/C, which is c0/2 of the bench's Fourier fit. This mean carries the flicker noise into phase noise, so the pushing of a second simulation checks it. Each slope is the difference of two runs at plus and minus 20 uA over 20 ns after the settle of the bench's probes.

| Site | Recovery after each impulse (ns) | Pushing (rad/C) | ISF mean from the bench (rad/C) | ISF mean over pushing |
|---|---|---|---|---|
| xosc.foot to xosc.tail | 10 | 1.017e+11 | 9.948e+10 | 0.978 |
| ibias to xosc.bsrc | 10 | 3.928e+10 | 4.163e+10 | 1.060 |
| 0 to outp | 10 | 7.058e+10 | 6.585e+10 | 0.933 |
| outp to xosc.tail | 10 | 3.955e+10 | 3.55e+10 | 0.898 |

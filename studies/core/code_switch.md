# Code switch and frequency creep

Written by studies/core/code_switch.py, which is edited in place of this file. The schematic of
wilo_osc, with every cell of its bank, runs at tt and 27 C with EN high, IBIAS from a pmos
mirror of 1.525 mA and a kick on the tank: code 0 held, code 255 held, and code 255
switched to code 0 at 4 ns. Each frequency is that of the first whole period after the
time given; node A is the mean over the next 0.5 ns of the switch node of the segment XS7_1 of D7.

| Time (ns) | code 0 held: f (GHz) | code 255 held: f (GHz) | code 255 to 0: f (GHz) | code 255 to 0: node A (V) |
|---|---|---|---|---|
| 1 | 2.9484 | 2.2033 | 2.2033 | 0.004 |
| 2 | 2.9520 | 2.2073 | 2.2073 | -0.000 |
| 5 | 2.9569 | 2.2098 | 2.5285 | -0.031 |
| 10 | 2.9603 | 2.2108 | 2.9895 | 0.354 |
| 20 | 2.9612 | 2.2110 | 2.9767 | 0.866 |
| 40 | 2.9614 | 2.2110 | 2.9615 | 1.125 |
| 70 | 2.9614 | 2.2110 | 2.9614 | 1.125 |
| 100 | 2.9613 | 2.2110 | 2.9613 | 1.048 |
| 140 | 2.9614 | 2.2110 | 2.9613 | 1.059 |

# Code switch and frequency creep

Written by studies/core/code_switch.py, which is edited in place of this file. The schematic of
wilo_osc, with all 311 units of its bank, runs at tt and 27 C with EN high, IBIAS from a pmos
mirror of 1.525 mA and a kick on the tank: code 0 held, code 255 held, and code 255
switched to code 0 at 4 ns. Each frequency is that of the first whole period after the
time given; node A is the mean over the next 0.5 ns of the switch node of the bit-7 unit XU7_1.

| Time (ns) | code 0 held: f (GHz) | code 255 held: f (GHz) | code 255 to 0: f (GHz) | code 255 to 0: node A (V) |
|---|---|---|---|---|
| 1 | 3.8267 | 2.6036 | 2.6036 | 0.008 |
| 2 | 3.8422 | 2.6080 | 2.6080 | -0.001 |
| 5 | 3.8660 | 2.6084 | 2.6820 | -0.019 |
| 10 | 3.8945 | 2.6088 | 3.2478 | 0.010 |
| 20 | 3.9374 | 2.6097 | 3.3868 | 0.871 |
| 30 | 3.9675 | 2.6106 | 3.6878 | 1.049 |
| 45 | 3.9978 | 2.6118 | 3.8444 | 1.111 |
| 58 | 4.0165 | 2.6126 | 3.9082 | 1.179 |

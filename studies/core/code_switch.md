# Code switch and frequency creep

Written by studies/core/code_switch.py, which is edited in place of this file. The schematic of
wilo_osc, with every cell of its bank, runs at tt and 27 C with EN high, IBIAS from a pmos
mirror of 1.525 mA and a kick on the tank: code 0 held, code 255 held, and code 255
switched to code 0 at 4 ns. Each frequency is that of the first whole period after the
time given; node A is the mean over the next 0.5 ns of the switch node of the segment XS7_1 of D7.

| Time (ns) | code 0 held: f (GHz) | code 255 held: f (GHz) | code 255 to 0: f (GHz) | code 255 to 0: node A (V) |
|---|---|---|---|---|
| 1 | 2.9478 | 2.2030 | 2.2030 | 0.004 |
| 2 | 2.9502 | 2.2061 | 2.2061 | -0.001 |
| 5 | 2.9533 | 2.2066 | 2.5206 | -0.031 |
| 10 | 2.9557 | 2.2069 | 2.9831 | 0.340 |
| 20 | 2.9572 | 2.2075 | 2.9713 | 0.794 |
| 40 | 2.9588 | 2.2088 | 2.9590 | 1.107 |
| 70 | 2.9603 | 2.2102 | 2.9602 | 0.994 |
| 100 | 2.9609 | 2.2108 | 2.9608 | 0.939 |
| 140 | 2.9610 | 2.2109 | 2.9610 | 1.128 |

# Block start-up

Written by studies/core/block_startup.py, which is edited in place of this file. The schematic of
wilo_osc runs with the lumped view of the extracted bank, IBIAS driven by a pmos mirror of
1.525 mA from its own 1.2 V supply, and EN rising at 5 ns. The amplitude is the
largest differential swing over 180 to 200 ns, and the start-up time runs from the EN edge to the
first time the swing reaches 80 % of it. A preview at schematic level, not the sign-off's bench.

| Corner | Code | EN to 80 % (ns) | Amplitude (V) | Supply (mA) | Boost ends (ns after EN) | IBIAS (V) |
|---|---|---|---|---|---|---|
| tt, 27 C | 0 | 9.0 | 1.145 | 0.968 | 66.3 | 0.662 |
| tt, 27 C | 255 | 10.4 | 1.026 | 1.145 | 66.3 | 0.662 |
| ss, 0 C | 0 | 17.4 | 1.150 | 0.818 | 68.7 | 0.707 |
| ss, 0 C | 255 | 24.6 | 1.012 | 1.013 | 68.7 | 0.707 |
| ss, 85 C | 0 | 15.1 | 1.085 | 0.893 | 91.3 | 0.732 |
| ss, 85 C | 255 | 21.8 | 0.899 | 1.060 | 91.3 | 0.732 |
| ff, 0 C | 0 | 5.9 | 1.167 | 1.089 | 53.4 | 0.608 |
| ff, 0 C | 255 | 5.8 | 1.084 | 1.251 | 53.4 | 0.608 |
| ff, 85 C | 0 | 5.8 | 1.086 | 1.156 | 70.6 | 0.634 |
| ff, 85 C | 255 | 6.3 | 0.980 | 1.303 | 70.6 | 0.634 |

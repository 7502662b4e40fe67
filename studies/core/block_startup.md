# Block start-up

Written by studies/core/block_startup.py, which is edited in place of this file. The schematic of
wilo_osc runs with the lumped view of the extracted bank, IBIAS driven by a pmos mirror of
1.525 mA from its own 1.2 V supply, and EN rising at 5 ns. The amplitude is the
largest differential swing over 180 to 200 ns, and the start-up time runs from the EN edge to the
first time the swing reaches 80 % of it. A preview at schematic level, not the sign-off's bench.

| Corner | Code | EN to 80 % (ns) | Amplitude (V) | Supply (mA) | Boost ends (ns after EN) | IBIAS (V) |
|---|---|---|---|---|---|---|
| tt, 27 C | 0 | 5.3 | 1.130 | 0.992 | 34.3 | 0.662 |
| tt, 27 C | 255 | 7.4 | 1.023 | 1.150 | 34.3 | 0.662 |
| ss, 0 C | 0 | 9.1 | 1.136 | 0.862 | 35.4 | 0.707 |
| ss, 0 C | 255 | 16.7 | 1.003 | 1.028 | 35.4 | 0.707 |
| ss, 85 C | 0 | 7.7 | 1.057 | 0.915 | 47.0 | 0.732 |
| ss, 85 C | 255 | 14.9 | 0.873 | 1.046 | 47.1 | 0.732 |
| ff, 0 C | 0 | 3.7 | 1.161 | 1.105 | 27.9 | 0.608 |
| ff, 0 C | 255 | 4.5 | 1.089 | 1.241 | 27.9 | 0.608 |
| ff, 85 C | 0 | 3.7 | 1.086 | 1.157 | 37.3 | 0.634 |
| ff, 85 C | 255 | 4.5 | 0.989 | 1.290 | 37.3 | 0.634 |

# Tail sweep

Written by studies/core/tail_sweep.py, which is edited in place of this file. The core schematic
runs at code 255 with the lumped view of the extracted bank, the tail mirroring an ideal reference
current, for 60 ns from a kick, and every figure is the mean over the whole periods of the last
10 ns. The current-limited slope is fitted through the origin over the 3 smallest currents
whose amplitude is at least 0.2 V, and the onset is the least current beyond them whose amplitude
lies more than 10% below it. The tank's R_eq is taken at resonance with the pairs' capacitance
from the sizing report across it.
The plot is tail_sweep.svg.

- tt, 27 C: slope 1086 ohm against the R_eq of 701 ohm of the tank with the pairs' capacitance at 2.194 GHz, a ratio of 1.548 (4/pi is 1.273); onset of the voltage limit at 0.980 mA
- ss, 0 C: slope 1091 ohm against the R_eq of 699 ohm of the tank with the pairs' capacitance at 2.137 GHz, a ratio of 1.560 (4/pi is 1.273); onset of the voltage limit at 1.064 mA

| Corner | Reference (mA) | Core current (mA) | Amplitude (V) | f (GHz) | Tail V_DS (V) | Tail V_DSsat (V) |
|---|---|---|---|---|---|---|
| tt, 27 C | 0.1 | the core does not oscillate: a differential amplitude of 0.0000 V | | | | |
| tt, 27 C | 0.2 | 0.183 | 0.067 | 2.2048 | 0.247 | 0.156 |
| tt, 27 C | 0.3 | 0.275 | 0.267 | 2.2079 | 0.264 | 0.172 |
| tt, 27 C | 0.4 | 0.371 | 0.403 | 2.2103 | 0.289 | 0.186 |
| tt, 27 C | 0.5 | 0.466 | 0.525 | 2.2115 | 0.309 | 0.199 |
| tt, 27 C | 0.6 | 0.558 | 0.627 | 2.2115 | 0.313 | 0.211 |
| tt, 27 C | 0.8 | 0.726 | 0.774 | 2.2092 | 0.279 | 0.232 |
| tt, 27 C | 1 | 0.871 | 0.873 | 2.2049 | 0.234 | 0.250 |
| tt, 27 C | 1.2 | 0.980 | 0.938 | 2.2006 | 0.198 | 0.268 |
| tt, 27 C | 1.5 | 1.084 | 0.995 | 2.1960 | 0.163 | 0.291 |
| tt, 27 C | 1.8 | 1.149 | 1.027 | 2.1932 | 0.143 | 0.312 |
| tt, 27 C | 2.2 | 1.204 | 1.055 | 2.1908 | 0.125 | 0.338 |
| ss, 0 C | 0.1 | the core does not oscillate: a differential amplitude of 0.0000 V | | | | |
| ss, 0 C | 0.2 | the core does not oscillate: a differential amplitude of 0.0336 V | | | | |
| ss, 0 C | 0.3 | 0.233 | 0.220 | 2.1509 | 0.128 | 0.158 |
| ss, 0 C | 0.4 | 0.322 | 0.349 | 2.1534 | 0.152 | 0.172 |
| ss, 0 C | 0.5 | 0.417 | 0.476 | 2.1553 | 0.182 | 0.184 |
| ss, 0 C | 0.6 | 0.512 | 0.596 | 2.1562 | 0.210 | 0.195 |
| ss, 0 C | 0.8 | 0.681 | 0.776 | 2.1558 | 0.213 | 0.215 |
| ss, 0 C | 1 | 0.809 | 0.879 | 2.1536 | 0.182 | 0.233 |
| ss, 0 C | 1.2 | 0.895 | 0.939 | 2.1511 | 0.155 | 0.249 |
| ss, 0 C | 1.5 | 0.973 | 0.989 | 2.1483 | 0.130 | 0.271 |
| ss, 0 C | 1.8 | 1.022 | 1.018 | 2.1465 | 0.114 | 0.291 |
| ss, 0 C | 2.2 | 1.064 | 1.042 | 2.1449 | 0.100 | 0.315 |

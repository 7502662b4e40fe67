# Tail sweep

Written by studies/core/tail_sweep.py, which is edited in place of this file. The core schematic
runs at code 255 with the lumped view of the extracted bank, the tail mirroring an ideal reference
current, for 60 ns from a kick at a step of 2 ps, and every figure is the mean over the
whole periods of the last 10 ns. The current-limited slope is fitted through the origin over the 3
smallest currents whose amplitude is at least 0.2 V, and the onset is the least current beyond them
whose amplitude lies more than 10% below it. The tank's R_eq is taken at resonance with
the pairs' capacitance from the sizing report across it.
The plot is tail_sweep.svg.

- tt, 27 C: slope 1068 ohm against the R_eq of 692 ohm of the tank with the pairs' capacitance at 2.180 GHz, a ratio of 1.543 (4/pi is 1.273); onset of the voltage limit at 0.982 mA
- ss, 0 C: slope 1094 ohm against the R_eq of 677 ohm of the tank with the pairs' capacitance at 2.094 GHz, a ratio of 1.618 (4/pi is 1.273); onset of the voltage limit at 1.032 mA

| Corner | Reference (mA) | Core current (mA) | Amplitude (V) | f (GHz) | Tail V_DS (V) | Tail V_DSsat (V) |
|---|---|---|---|---|---|---|
| tt, 27 C | 0.1 | the core does not oscillate: a differential amplitude of 0.0000 V | | | | |
| tt, 27 C | 0.2 | 0.182 | 0.055 | 2.1903 | 0.245 | 0.156 |
| tt, 27 C | 0.3 | 0.275 | 0.259 | 2.1934 | 0.261 | 0.172 |
| tt, 27 C | 0.4 | 0.370 | 0.395 | 2.1958 | 0.285 | 0.186 |
| tt, 27 C | 0.5 | 0.465 | 0.517 | 2.1971 | 0.306 | 0.199 |
| tt, 27 C | 0.6 | 0.558 | 0.619 | 2.1973 | 0.311 | 0.211 |
| tt, 27 C | 0.8 | 0.726 | 0.768 | 2.1951 | 0.280 | 0.232 |
| tt, 27 C | 1 | 0.871 | 0.868 | 2.1910 | 0.235 | 0.250 |
| tt, 27 C | 1.2 | 0.982 | 0.934 | 2.1866 | 0.199 | 0.268 |
| tt, 27 C | 1.5 | 1.088 | 0.991 | 2.1819 | 0.164 | 0.291 |
| tt, 27 C | 1.8 | 1.152 | 1.024 | 2.1791 | 0.143 | 0.312 |
| tt, 27 C | 2.2 | 1.208 | 1.052 | 2.1767 | 0.126 | 0.338 |
| ss, 0 C | 0.1 | the core does not oscillate: a differential amplitude of 0.0000 V | | | | |
| ss, 0 C | 0.2 | the core does not oscillate: a differential amplitude of 0.0170 V | | | | |
| ss, 0 C | 0.3 | 0.229 | 0.199 | 2.1063 | 0.121 | 0.158 |
| ss, 0 C | 0.4 | 0.317 | 0.326 | 2.1088 | 0.142 | 0.172 |
| ss, 0 C | 0.5 | 0.411 | 0.449 | 2.1108 | 0.170 | 0.184 |
| ss, 0 C | 0.6 | 0.507 | 0.568 | 2.1120 | 0.197 | 0.195 |
| ss, 0 C | 0.8 | 0.679 | 0.753 | 2.1121 | 0.210 | 0.215 |
| ss, 0 C | 1 | 0.811 | 0.861 | 2.1103 | 0.183 | 0.233 |
| ss, 0 C | 1.2 | 0.900 | 0.924 | 2.1080 | 0.157 | 0.249 |
| ss, 0 C | 1.5 | 0.981 | 0.975 | 2.1054 | 0.132 | 0.271 |
| ss, 0 C | 1.8 | 1.032 | 1.005 | 2.1036 | 0.116 | 0.291 |
| ss, 0 C | 2.2 | 1.076 | 1.031 | 2.1019 | 0.101 | 0.315 |

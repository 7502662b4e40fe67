# Cross-coupled pairs of the tank budget

Written by studies/tank_budget/pairs.py, which is edited in place of this file. Each pair of the
complementary core is run at schematic level with the kit's models, its tank nodes joined at DC
through an AC source and an ideal tail of 0.9 mA, at 2.44 GHz. The capacitance
and conductance are those across the tank, and a tail node below about 0.15 V leaves no room for
a tail transistor in saturation.

| NMOS W (um) | PMOS W (um) | Corner | C across the tank (fF) | Conductance (mS) | Tail node (V) |
|---|---|---|---|---|---|
| 10 | 30 | tt, 27 C | 55.8 | -3.47 | -0.081 |
| 10 | 30 | ss, 0 C | 54.8 | -3.59 | -0.208 |
| 10 | 30 | ss, 85 C | 53.9 | -3.19 | -0.150 |
| 10 | 30 | ff, 0 C | 57.6 | -3.64 | 0.006 |
| 10 | 30 | ff, 85 C | 56.6 | -3.25 | 0.075 |
| 15 | 45 | tt, 27 C | 81.7 | -4.05 | -0.003 |
| 15 | 45 | ss, 0 C | 80.3 | -4.24 | -0.132 |
| 15 | 45 | ss, 85 C | 78.9 | -3.75 | -0.066 |
| 15 | 45 | ff, 0 C | 84.4 | -4.22 | 0.081 |
| 15 | 45 | ff, 85 C | 82.8 | -3.76 | 0.157 |
| 20 | 60 | tt, 27 C | 107.2 | -4.49 | 0.046 |
| 20 | 60 | ss, 0 C | 105.4 | -4.74 | -0.086 |
| 20 | 60 | ss, 85 C | 103.6 | -4.18 | -0.014 |
| 20 | 60 | ff, 0 C | 110.8 | -4.67 | 0.128 |
| 20 | 60 | ff, 85 C | 108.7 | -4.13 | 0.210 |

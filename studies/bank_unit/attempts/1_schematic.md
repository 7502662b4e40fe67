# bank_unit_ratio, attempt 1: the unit's schematic

Row: bank_unit_ratio of signoff/oscillator.toml, at least 3 at tt, ff and ss and at 0 and 85 degrees Celsius.

Run: `python3 studies/bank_unit/explore.py --report studies/bank_unit/report.md` at commit ada9cc0, schematic level with the kit's models.

Result: the nmos source-follower bias reaches a ratio of 3.29 only with 2.2 um plates and a 2.0 um switch, where its on-state Q is 39.9 and its step of 2.4 to 3.4 fF is twice the step that eight bits can take. At the plates that eight bits allow (1.6 to 1.7 um) the least ratio is 2.57 to 2.65 before any wiring.

Analysis: with the bit off the unit's capacitance is the two plates in series with the switch's drain and source junctions, its gate-drain overlap and the bias devices' junctions. A larger plate raises the ratio, but the switch must then grow with it to hold the on-state Q, and its junctions grow with it.

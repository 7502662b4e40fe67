# bank_unit_ratio, attempt 3: the extracted cell of weight 1 with via arrays

Row: bank_unit_ratio of signoff/oscillator.toml, at least 3 at tt, ff and ss and at 0 and 85 degrees Celsius, on wilo_bank_w1.

Run: `signoff run signoff/oscillator.toml` in `make check` on commit f26cce1, extracted wilo_bank_w1 with wiring resistance, as kept: each switch strip reaches its bus through a column of vias as tall as the bus, and each node reaches its plate through 1.6 x 1.2 um arrays of via3 and via4.

Result: the ratio is 1.73 (ff, 85 C) to 1.88 (ss, 0 C), with an on-state Q of 43.8 to 66.2 and an off-state Q of 25.4 to 35.0. At tt and 0 C the cell holds 2.551 fF on and 1.412 fF off.

Analysis: the via arrays, which the larger cells need for their Q (the segment's on-state Q rose from 14.6 to 40.9 at tt), add about 0.07 fF to each switch node of the cell of weight 1. The ratio is bounded by the switch node's junctions, the pmos channel of the two-way bias and the wiring of the node, each of which scales with the plate, so no plate size that keeps the step of eight bits near 1.5 fF reaches 3. The tank budget is closed with a fixed capacitor instead (design review R21).

# bank_unit_ratio, attempt 2: the first extracted cell of weight 1

Row: bank_unit_ratio of signoff/oscillator.toml, at least 3 at tt, ff and ss and at 0 and 85 degrees Celsius, on wilo_bank_w1.

Run: `signoff sim signoff/oscillator.toml bank_unit` on the working tree before commit b95ba42, extracted wilo_bank_w1 with wiring resistance, in which each switch strip reached its node bus through one via and each node reached its plate through a single stack of vias.

Result: the ratio is 1.80 (ff, 85 C) to 1.97 (ss, 0 C), with an on-state Q of 42.1 to 63.0 and an off-state Q of 21.4 to 29.5. The segment cell wilo_bank_w32 of the same drawing reached an on-state Q of only 14.6 at tt, because single vias of 9 ohm each sat in series with its switch of about 15 ohm.

Analysis: the extraction adds about 0.5 fF to each switch node with the bit off (1.345 fF against 0.831 fF for the schematic at tt), from the node's bus, its via stack and the metal5 strap to the plate. That brings the schematic's 2.77 at tt down to 1.89.

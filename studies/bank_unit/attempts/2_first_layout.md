# bank_unit_ratio, attempt 2: the first extracted unit

Row: bank_unit_ratio of signoff/oscillator.toml, at least 3 at tt, ff and ss and at 0 and 85 degrees Celsius.

Run: `signoff run signoff/oscillator.toml` by .ci/run on a clean clone of commit b18c260, extracted wilo_bank_unit with wiring resistance.

Result: with 1.6 um plates and a 1.2 um switch the ratio is 1.71 (ff, 85 C) to 2.06 (ss, 0 C), with an on-state Q of 40.2 to 60.2. Two other layouts of the same unit, built on the working tree and not committed, gave 1.79 at tt with the switch nodes 0.31 um apart, and 1.74 to 2.11 with the switch's strips on Metal1 alone but an on-state Q of 39.8.

Analysis: the extracted unit holds about 0.6 fF more with the bit off than its schematic, from the wiring of the switch nodes to the plates and the bias devices, which brings the schematic's 2.6 down to about 2.

# bank_unit_ratio, attempt 1: the schematic of the cell of weight 1

Row: bank_unit_ratio of signoff/oscillator.toml, at least 3 at tt, ff and ss and at 0 and 85 degrees Celsius, on wilo_bank_w1.

Run: `signoff sim signoff/oscillator.toml bank_unit --schematic` on the tree of commit b95ba42, with the cell as drawn: 1.70 um plates, a 1.4 um switch, an sg13_hv_pmos of 0.3/1.5 um on each switch node to VDD and an sg13_lv_nmos of 0.3/0.8 um to VSS, both gated by G.

Result: the ratio is 2.60 (ff, 85 C) to 2.94 (ss, 0 C), with an on-state Q of 45.7 to 69.6 and an off-state Q of 8.1 to 11.6. An earlier schematic of the same cell with bias devices of 0.15 um reached 3.36 at tt (an AC run of the exported netlist outside the sign-off), but the kit's Magic generator draws a 0.15 um device whose gate contact crowds its drain and source pads, so the kit's deck refuses it (M1.b), and both bias devices were widened to 0.3 um.

Analysis: with the bit off, the plate of 4.6 fF is in series with the switch node, which holds the switch's junctions and overlap and the conducting channel of the thick-oxide pmos. The pmos must conduct both ways while the bit is off, so its channel is formed and adds about half its gate capacitance to the node, where the one-way follower of the old unit sat in weak inversion and added almost none (ratio 3.75 to 4.37 for that unit's schematic). The two-way bias is required by design review R16 and R20, so its capacitance is the price of a bank whose off state settles.

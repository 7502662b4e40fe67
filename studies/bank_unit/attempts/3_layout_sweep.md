# bank_unit_ratio, attempt 3: eleven extracted units

Row: bank_unit_ratio of signoff/oscillator.toml, at least 3 at tt, ff and ss and at 0 and 85 degrees Celsius.

Run: `CORES=4 bash studies/bank_unit/layout_sweep.sh` on the tree of commit 05ba388, eleven extracted units from 1.6 to 2.0 um plates and 1.2 to 2.0 um switches at tt, ff and ss and 0 and 85 degrees Celsius (the sweep's report beside it).

Result: the least ratio is 1.71 to 2.09 over the eleven units, and at most 1.80 where the on-state Q stays at 40 or more (1.8 um plates with a 1.6 um switch, and 1.9 um plates with a 2.0 um switch). The unit kept, 1.7 um plates and a 1.4 um switch, reaches 1.75 to 2.11 with an on-state Q of 41.6 to 61.9.

Analysis: where the on-state Q stays near 42, the least ratio rises only from 1.75 to 1.80 as the plate grows from 1.7 to 1.8 um with the switch from 1.4 to 1.6 um, and the 1.9 um plate with a 2.0 um switch gives 1.80 at a Q of 46.7. The wider switch that holds the Q takes back most of what the larger plate gives, so no plate that the unit cell holds (up to 2.0 um) comes near 3. The tank budget does not need 3: with the bank's wiring as its fixed capacitance, the budget closes at 1.75 with 42.2 and 65.4 fF to spare (rows tank_room and tank_need).

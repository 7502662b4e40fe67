Written by studies/budget/tally.py from build/signoff/local3.

| Stage | Bench | Runs | Simulated ns, all runs | Seconds of one core, all runs | Seconds a nanosecond |
|---|---|---|---|---|---|
| spec | bank | 6 | 0 | 12 | (AC) |
| spec | bank_bias | 6 | 600 | 405 | 0.675 |
| spec | bank_unit | 6 | 0 | 1 | (AC) |
| spec | powerdown | 6 | 0 | 3 | (AC) |
| spec | settling | 6 | 6014 | 761 | 0.126 |
| spec | startup | 6 | 84 | 32 | 0.379 |
| spec | tank | 6 | 0 | 72 | (AC) |
| spec | tuning | 11 | 6828 | 1398 | 0.205 |
| spec | tuning_ends | 6 | 2183 | 456 | 0.209 |
| fault one_way_bias | settling | 6 | 6014 | 1283 | 0.213 |
| fault open_cross_gate | tuning | 6 | 3647 | 1037 | 0.284 |
| fault swapped_code_bits | tuning | 6 | 3727 | 1053 | 0.282 |
| fault ungated_bias | powerdown | 6 | 0 | 8 | (AC) |
| all | | 83 | 29097 | 6521 | |

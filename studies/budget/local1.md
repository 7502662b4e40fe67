Written by studies/budget/tally.py from build/signoff/local1.

| Stage | Bench | Runs | Simulated ns, all runs | Seconds of one core, all runs | Seconds a nanosecond |
|---|---|---|---|---|---|
| spec | bank | 6 | 0 | 10 | (AC) |
| spec | bank_bias | 6 | 720 | 372 | 0.516 |
| spec | bank_unit | 6 | 0 | 1 | (AC) |
| spec | powerdown | 6 | 0 | 3 | (AC) |
| spec | settling | 6 | 6014 | 942 | 0.157 |
| spec | startup | 6 | 84 | 31 | 0.374 |
| spec | tank | 6 | 0 | 58 | (AC) |
| spec | tuning | 11 | 7955 | 1703 | 0.214 |
| spec | tuning_ends | 6 | 2771 | 570 | 0.206 |
| fault one_way_bias | settling | 6 | 6014 | 1883 | 0.313 |
| fault open_cross_gate | tuning | 6 | 4251 | 1092 | 0.257 |
| fault swapped_code_bits | tuning | 6 | 4342 | 1409 | 0.324 |
| fault ungated_bias | powerdown | 6 | 0 | 5 | (AC) |
| all | | 83 | 32152 | 8079 | |

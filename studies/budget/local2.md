Written by studies/budget/tally.py from build/signoff/local2.

| Stage | Bench | Runs | Simulated ns, all runs | Seconds of one core, all runs | Seconds a nanosecond |
|---|---|---|---|---|---|
| spec | bank | 6 | 0 | 12 | (AC) |
| spec | bank_bias | 6 | 600 | 368 | 0.613 |
| spec | bank_unit | 6 | 0 | 2 | (AC) |
| spec | powerdown | 6 | 0 | 5 | (AC) |
| spec | settling | 6 | 6014 | 653 | 0.109 |
| spec | startup | 6 | 84 | 29 | 0.342 |
| spec | tank | 6 | 0 | 62 | (AC) |
| spec | tuning | 11 | 6824 | 1680 | 0.246 |
| spec | tuning_ends | 6 | 2181 | 552 | 0.253 |
| fault one_way_bias | settling | 6 | 6014 | 1053 | 0.175 |
| fault open_cross_gate | tuning | 6 | 3647 | 916 | 0.251 |
| fault swapped_code_bits | tuning | 6 | 3725 | 1161 | 0.312 |
| fault ungated_bias | powerdown | 6 | 0 | 8 | (AC) |
| all | | 83 | 29089 | 6500 | |

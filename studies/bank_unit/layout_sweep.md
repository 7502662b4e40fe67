# Bank unit layout sweep

Written by studies/bank_unit/layout_sweep.sh, which is edited in place of this file. Each design point is the
extracted wilo_bank_unit at the plate side and switch width given, with the bench benches/bank_unit.sp at
tt, ff and ss and at 0 and 85 degrees Celsius. The columns give the least or greatest figure over the six runs.

| Plate (um) | Switch W (um) | Runs | Least ratio | Least Q on | C on at ff, least (fF) | C off, greatest (fF) | Step, greatest (fF) |
|---|---|---|---|---|---|---|---|
| 1.6 | 1.2 | 6 | 1.709 | 40.2 | 2.096 | 1.226 | 1.275 |
| 1.7 | 1.2 | 6 | 1.798 | 35.6 | 2.322 | 1.292 | 1.497 |
| 1.7 | 1.4 | 6 | 1.754 | 41.6 | 2.323 | 1.324 | 1.449 |
| 1.7 | 1.6 | 6 | 1.715 | 47.2 | 2.324 | 1.361 | 1.404 |
| 1.75 | 1.5 | 6 | 1.777 | 41.9 | 2.442 | 1.374 | 1.542 |
| 1.8 | 1.2 | 6 | 1.891 | 31.7 | 2.562 | 1.355 | 1.738 |
| 1.8 | 1.6 | 6 | 1.799 | 42.1 | 2.564 | 1.425 | 1.638 |
| 1.8 | 1.8 | 6 | 1.759 | 47.2 | 2.564 | 1.469 | 1.590 |
| 1.9 | 1.2 | 6 | 1.990 | 28.5 | 2.816 | 1.415 | 1.999 |
| 1.9 | 2 | 6 | 1.802 | 46.7 | 2.818 | 1.580 | 1.790 |
| 2 | 1.2 | 6 | 2.092 | 25.7 | 3.082 | 1.473 | 2.278 |

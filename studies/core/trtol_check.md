# Time step, truncation tolerance and cost of the tuning bench

Written by studies/core/trtol_check.py, which is edited in place of this file. The tuning
bench's deck on the schematic of wilo_osc at ss and 0 C, each run with its own
largest step and trtol (a trtol of 1 is what ngspice sets by itself for a circuit with XSPICE
parts). Errors are against the first row, the finest step. The processor time is that of
each ngspice run on one thread, 5 runs side by side
(`CORES=5 python3 trtol_check.py --report trtol_check.md` in studies/core).

| Largest step (ps) | trtol | Processor time (s) | code_step (MHz) | Its error (MHz) | Largest error of a difference of neighbouring codes (MHz) | f of code 0 (GHz) |
|---|---|---|---|---|---|---|
| 5 | 7 | 233 | 5.293 | +0.000 | 0.000 | 2.91352 |
| 12.5 | 1 | 139 | 5.430 | +0.137 | 0.188 | 2.91433 |
| 12.5 | 7 | 106 | 5.288 | -0.005 | 0.117 | 2.91404 |
| 20 | 7 | 79 | 5.336 | +0.043 | 0.349 | 2.91489 |
| 25 | 7 | 74 | 4.997 | -0.296 | 0.675 | 2.91606 |

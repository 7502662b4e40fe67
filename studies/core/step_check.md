# Time step and frequency

Written by studies/core/step_check.py, which is edited in place of this file. The schematic of
wilo_osc at code 0, tt and 27 C, from the EN edge at 1 ns for 200 ns at each step; each
frequency is the mean of the last 64 whole periods between rising zero crossings, raw and
corrected for the trapezoidal rule at the fixed step.

| Step (ps) | Raw f (GHz) | Corrected f (GHz) |
|---|---|---|
| 6 | 2.96051 | 2.96359 |
| 10 | 2.95544 | 2.96396 |
| 12.5 | 2.95100 | 2.96429 |

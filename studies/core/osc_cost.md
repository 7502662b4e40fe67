# Cost of a simulated nanosecond

Written by studies/core/osc_cost.py, which is edited in place of this file, at commit fcf9a80.
Each run is a transient of the schematic of wilo_osc at tt and 27 C from the EN edge at one code, on one
thread with a time step of 6 ps. The cost of a nanosecond is the processor time of a run of 30 ns less that of a run of 10 ns, over the 20 ns between them, so the operating point and the set-up drop out.

The schematic holds 132 MOS devices with 282 gate fingers, of which the bank holds 60 with 113 fingers. The sign-off's extraction of wilo_bank holds 113 MOS devices, one for each gate finger.

| Code | Processor time, 10 ns (s) | Processor time, 30 ns (s) | Cost of a nanosecond (s) |
|---|---|---|---|
| code 0 | 2.6 | 7.0 | 0.218 |
| code 255 | 2.4 | 6.7 | 0.217 |

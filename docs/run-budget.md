# Run budget

CI must finish within 60 minutes on a machine with two cores, and the sign-off runs must stay within 45 minutes of that. Every run size is set by a count (corners, samples, codes, impulses, periods), never by elapsed time. Each configuration and bench is listed below with its run count and its time.

## Measured

The times were measured on 2026-12-24 on a clean clone of commit 0a44568 (fifteen cells: rings, pairs and mirrors) with every process pinned to two cores (`taskset -c 0,1`). The whole .ci/run was timed first, then each stage again on its own in the same clone.

| Configuration | Stage or bench | Runs | Time on two cores |
|---|---|---|---|
| all | `make layouts`, fifteen Magic generator runs | 15 | 6.3 s |
| all | `make netlists`, fifteen xschem exports | 15 | 0.6 s |
| all | unit tests (`pytest tests`), including the ngspice hand checks of the pair and mirror benches | 107 tests | 9.7 s |
| all | `make check-layout`, the matched-group check of fifteen GDS files | 15 | 0.2 s |
| primitives | whole `signoff run`: DRC, LVS, extraction with wiring resistance, three benches, two faults | see below | 24.8 s |
| primitives | bench pair, six pairs in one operating point at each corner | 3 | part of 14.1 s (`--only spec`) |
| primitives | bench pair_mismatch, wilo_pair_n_s at tt | 20 samples | part of 14.1 s |
| primitives | bench mirror, three mirrors in two operating points at each corner | 3 | part of 14.1 s |
| primitives | faults missing_guard_ring and missing_dummy, each rebuilding the fifteen layouts | 2 | 9.3 s (`--only faults`) |
| all | whole .ci/run, including the Python environment | | 49 s |

The sign-off stages run side by side, so the stage times do not add up to the whole run.

## Estimated for the oscillator

No oscillator run exists yet, so its times are estimates. The plan runs each oscillator bench at three corners and two temperatures, five mismatch samples of the tuning bench, and every fault again, which is about 50 transient runs on the extracted netlist. A first estimate put these at about 200 core-minutes, so the budget depends on short transients.

| Configuration | Bench | Runs | Budget on two cores |
|---|---|---|---|
| oscillator | tuning, one transient per corner and temperature | 6 | 8 min |
| oscillator | tuning with mismatch | 5 | 7 min |
| oscillator | phase_noise, ISF over half a period | 6 | 10 min |
| oscillator | startup, stopped once the amplitude settles | 6 | 3 min |
| oscillator | powerdown, operating point | 6 | 1 min |
| oscillator | faults, each rebuilding the layout and its extraction | 5 | 12 min |
| comparator | clock, powerdown and offset | about 30 | 4 min |
| **total** | | | **45 min** |

The first extracted oscillator replaces these estimates with measured times, and any bench that exceeds its share is shortened by count.

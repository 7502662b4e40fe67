# Run budget

CI must finish within 60 minutes on a machine with two cores, and the sign-off runs must stay within 45 minutes of that. Every run size is set by a count (corners, samples, codes, impulses, periods), never by elapsed time. Each configuration and bench is listed below with its run count and its time.

## Measured

The times were measured on 2026-12-24 on a clean clone of commit ded96ff with every process pinned to two cores (`taskset -c 0,1`).

| Configuration | Stage or bench | Runs | Time on two cores |
|---|---|---|---|
| all | `make layouts`, twelve Magic generator runs | 12 | 2.8 s |
| all | `make netlists`, twelve xschem exports | 12 | 0.3 s |
| all | unit tests (`pytest tests`), including the two ngspice hand checks | 25 tests | 4.2 s |
| primitives | whole `signoff run`: DRC, LVS, extraction with wiring resistance, both benches, faults | see below | 9.5 s |
| primitives | bench pair, six pairs in one operating point at each corner | 3 | part of the 9.5 s |
| primitives | bench pair_mismatch, wilo_pair_n_s at tt | 20 samples | part of the 9.5 s |
| all | whole .ci/run, including the Python environment | | 26 s |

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

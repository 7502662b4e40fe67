# Run budget

CI must finish within 60 minutes on a machine with two cores, and the sign-off runs must stay within 45 minutes of that. Every run size is set by a count (corners, samples, codes, impulses, periods), never by elapsed time. Each configuration and bench is listed below with its run count and its time.

## Measured

The times were measured on 2026-12-25 by .ci/run on a clean clone of commit d0974a6 (all 21 cells of the library), with every process pinned to two cores (`taskset -c 0,1`) and an empty HOME. The stage times are those that the sign-off prints for its checks.

| Configuration | Stage or bench | Runs | Time on two cores |
|---|---|---|---|
| all | unit tests (`pytest tests`), including the ngspice hand checks, the generator refusals, the rule measure's layouts and the rebuild of wilo_caparray_s with and without the cut_cap_spacing fault | 221 tests | 29.4 s |
| all | `make check-rules` on 24 GDS files | 24 | 32 s |
| all | `make study-short`, the tail sweep's short form: five transients of the core and one AC run of its tank (measured on the working tree of a1d1155 on two cores) | 6 | 1 min 47 s |
| primitives | drc, 21 cells | 21 | 22 s |
| primitives | lvs, 21 cells | 21 | 42 s |
| primitives | pex, extraction with wiring resistance | 21 | 47 s |
| primitives | spec: pair and mirror at three corners, mirror again at ff and 85 C, pair_mismatch with 20 samples, caparray with 12 codes at three corners, npnpair at three corners | 3 + 4 + 20 + 3 + 3 | 182 s |
| primitives | faults missing_guard_ring, missing_dummy and cut_cap_spacing, each rebuilding the 21 layouts | 3 | 56 s |
| oscillator | drc, lvs and pex of wilo_coil, wilo_bank_unit and wilo_bank (measured at e07a9db) | 3 | 60 s |
| oscillator | spec: the bank unit's, the bank's and the tank's benches at three corners and two temperatures (measured at e07a9db, with the tank bench at 561 frequencies; 284 s at 05ba388 with 2801); the oscillator's other rows and faults are listed as open and run nothing yet | 6 + 6 + 6 | 188 s |
| all | whole .ci/run, including the Python environment, layouts and netlists | | 5 min 36 s |

The sign-off stages run side by side, so the stage times do not add up to the whole run. The caparray bench dominates the spec stage: the extracted l array has about 54,000 coupling capacitors, and the deck uses ngspice's KLU solver. With the default sparse solver a first run had not finished the operating point of the l array after eight minutes.

The whole .ci/run took 10 min 29 s at 9d2d58c, with the block's schematic, its power-down bench and the fault ungated_bias added, where pytest took 43 s for 308 tests. It took 10 min 57 s at a1d1155, with the core's sizing, its lumped bank and the tail sweep's short form added, where pytest took 50 s for 305 tests. It took 8 min 59 s at e07a9db and 10 min 21 s at 05ba388, with the eight-bit bank and the tank bench added, where pytest took 36 to 38 s for 275 tests. It took 5 min 52 s at 3f644f4, with the coil, its model and the oscillator's configuration added, and 5 min 12 s at b18c260 with the bank unit, where pytest took 31 s for 256 tests. The corner crossings of studies/crossings run outside CI. With four cores, beside a CI run on two others, they took about 7 minutes at d0974a6.

Earlier measurements of the same kind: 49 s for the whole .ci/run with fifteen cells (clean clone of 0a44568), 3 min 48 s with eighteen cells (bf14e2c) and 3 min 58 s with 21 cells before the rule measure (54be68b).

## Estimated for the oscillator

No oscillator run exists yet, so its times are estimates. The plan runs each oscillator bench at three corners and two temperatures, five mismatch samples of the tuning bench, and every fault again, which is about 50 transient runs on the extracted netlist. A first estimate put these at about 200 core-minutes, so the budget depends on short transients.

| Configuration | Bench | Runs | Budget on two cores |
|---|---|---|---|
| oscillator | bank unit, bank and tank, measured at e07a9db | 18 | 3 min |
| oscillator | spec with powerdown on the schematic added (an operating point at each corner and temperature), and the fault ungated_bias, which rebuilds the project in a copy and runs powerdown again (measured at 9d2d58c) | 6 + 6 | 166 s for spec, 35 s for the fault |
| oscillator | tuning, one transient per corner and temperature | 6 | 8 min |
| oscillator | tuning with mismatch | 5 | 7 min |
| oscillator | phase_noise, ISF over half a period | 6 | 10 min |
| oscillator | startup, stopped once the amplitude settles | 6 | 3 min |
| oscillator | powerdown, operating point | 6 | 1 min |
| oscillator | faults, each rebuilding the layout and its extraction | 5 | 12 min |
| comparator | clock, powerdown and offset | about 30 | 4 min |
| **total** | | | **48 min** |

The first extracted oscillator replaces these estimates with measured times, and any bench that exceeds its share is shortened by count. With the bank's and the tank's benches the total was 5 minutes over the 45 minutes of the sign-off runs, so the tank bench now runs 561 frequencies in place of 2801, which gave the same figures to four digits at ss and 85 degrees Celsius (signoff sim on the tree of 05ba388). It is still 3 minutes over, which the first measured tuning bench must win back by count.

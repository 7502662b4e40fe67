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

## Cost of a simulated nanosecond

A transient's cost grows with the MOS devices of its netlist, and the sign-off's extraction writes one device for each gate finger. The scaled bank cut both:

| Netlist | MOS devices | Gate fingers | Cost of a simulated nanosecond, one core | Run |
|---|---|---|---|---|
| Schematic of wilo_osc with the bank of 311 copied units | 1,600, of which the bank 1,555 | | about 6 s, at a time step of 6 ps | the tuning bench at tt on the schematic, .ci/run at 4915dac (section below) |
| Schematic of wilo_osc with the scaled bank | 132, of which the bank 60 | 282, of which the bank 113 | 0.218 s at code 0 and 0.217 s at code 255, at a time step of 6 ps | `python3 osc_cost.py --report osc_cost.md` in studies/core on the tree of commit fcf9a80, beside a sign-off run on the same machine |
| Extraction of wilo_bank | 113 | 113 | | `signoff extract signoff/oscillator.toml wilo_bank` on the same tree |

studies/core/osc_cost.py takes the processor time of a 30 ns run less that of a 10 ns run, each from the EN edge at tt and 27 degrees Celsius on one thread, so that the operating point and the set-up drop out, and counts the devices through every level of the netlist. It is a benchmark, run by hand, and not a timed test. The extracted oscillator will add the wiring's resistors and capacitors and one device for each finger of the pairs, the tail and the footer, so its nanosecond will cost more than the schematic's.

With the scaled bank, .ci/run on a clean clone of commit c0ddd98, pinned to two cores (`taskset -c 0,1`) with an empty HOME, took 15 min 9 s, against 47 min 47 s at 4915dac with the copied units. pytest took 64 s for 341 tests, the oscillator's spec stage 735 s and its faults 70 s, and the primitives' spec stage 370 s, the two configurations side by side. The oscillator's benches are those of the section below in the same form (one transient per code, 1.6 ns each), now at a twenty-seventh of the cost, with the bank bias bench added: a transient of 120 ns of the extracted bank at six corners and temperatures, about 100 s each on one core.

## Measured for the oscillator's schematic

The oscillator's rows run on the schematic of wilo_osc, with the 311 units of its bank, until its layout exists. The times below come from .ci/run on a clean clone of commit 4915dac, with every process pinned to two cores (`taskset -c 0,1`) and an empty HOME; `make signoff` runs the two configurations side by side, so the primitives' sign-off (14:14 to 14:18 in that run) shared the cores with the oscillator's spec stage. Each time is from a run's deck to its log, summed over the runs of a bench; the runs of one stage overlap, so a stage's wall time is about half its sum.

| Bench or stage | Runs | Sum of run times | Longest run |
|---|---|---|---|
| tuning: 13 codes, each 1.6 ns from its operating point, at three corners and two temperatures and in five mismatch samples | 6 + 5 | 2099 s | 315 s |
| tuning_ends: codes 0 and 255, loaded and at both ends of the inductance tolerance | 6 | 422 s | 76 s |
| startup: EN edge to a settled swing, 2 ns chunks | 6 | 449 s | 101 s |
| bank, tank, bank unit and powerdown | 24 | 353 s | 40 s |
| faults open_cross_gate and swapped_code_bits: a rebuild with `make`, then the tuning bench at six corners and temperatures each | 2 x 6 | 955 s and 1131 s | 262 s |
| whole .ci/run, with pytest (329 tests, 61 s) and the primitives | | 47 min 47 s | |

A transient of the schematic costs about 6 s of one core for each nanosecond at a time step of 6 ps, almost all of it in the 1,600 PSP devices of the bank, and each code's operating point about 2 s; a code of the tuning bench costs about 11 s alone on a core. The budget decided the bench's form: 13 codes of 1.6 ns, one transient per code, and a time step of 6 ps. A first version with windows of 2 ns took 1739 s, 29 minutes, for the spec stage alone on two cores (`signoff run signoff/oscillator.toml` with its default number of workers, on the working tree before 4915dac), which with the two faults would have left too little of the 60 minutes; `make signoff` now gives each configuration `-j` with the cores that nproc reports. The tuning faults run the whole bench again at six corners and temperatures: swapped_code_bits cannot be caught while the schematic misses code_step, and open_cross_gate is not caught, yet both run, because the gate runs a fixed list of faults.

At cf695e6, where `make check` runs the tests, the layout checks, the tail sweep's short form and the sign-off side by side, .ci/run took 45 min 59 s on a clean clone under the same conditions, with the oscillator's spec stage at 1743 s and its faults at 904 s.

The phase-noise bench, the comparator and the extracted oscillator are not built. The extracted bank adds the wiring's capacitors to the same devices, so its transients will cost somewhat more than the schematic's, and the phase-noise bench adds ISF runs; both must be paid for by count within what is left below 60 minutes.

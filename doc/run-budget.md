# Run budget

CI must finish within 60 minutes on a machine with two cores, and the plan (architecture, Verification) asks that the oscillator's sign-off stay within 45 minutes of that on two cores, 5,400 seconds of one core. Every run size is set by a count (corners, samples, codes, holds of a fixed count of periods, impulses), never by elapsed time. The oscillator's budget is a tally (design review R23): for each bench, the simulated nanoseconds of one run, its runs, and the measured cost of a nanosecond in seconds of one core.

## Tally of the oscillator's sign-off

studies/budget/tally.py reads a finished sign-off's run folders. For each bench of the spec stage and each fault's runs it counts the runs, takes each run's simulated nanoseconds from the last time of the waveforms it wrote, and its time from its deck to its log's last write. Every deck runs one thread, so that time is time of one core when no more runs than cores share the machine, and more than that when they do. The table below is its output for `signoff run signoff/oscillator.toml -j 8 --out build/signoff/local2` on the working tree of the commit that adds the settled benches, with the counts as committed, run with eight workers on a machine of eight cores (studies/budget/local2.md holds the same table, written by the script).

| Stage | Bench | Runs | Simulated ns of one run | Simulated ns, all runs | Seconds, all runs | Seconds a nanosecond |
|---|---|---|---|---|---|---|
| spec | bank (AC) | 6 | | 0 | 12 | |
| spec | bank_bias, extracted bank with its wiring's resistance, 10 ps | 6 | 100 | 600 | 368 | 0.613 |
| spec | bank_unit (AC) | 6 | | 0 | 2 | |
| spec | powerdown (operating point) | 6 | | 0 | 5 | |
| spec | settling, codes 0 and 127, 500 ns each, 25 ps | 6 | 1002 | 6014 | 653 | 0.109 |
| spec | startup, 6 ps | 6 | 14 | 84 | 29 | 0.342 |
| spec | tank (AC) | 6 | | 0 | 62 | |
| spec | tuning, 13 codes from EN, 12.5 ps, at three corners and two temperatures and in five samples | 6 + 5 | 620 | 6824 | 1680 | 0.246 |
| spec | tuning_ends, codes 0 and 255, loaded and at both ends of the inductance tolerance | 6 | 364 | 2181 | 552 | 0.253 |
| faults | one_way_bias: settling again | 6 | 1002 | 6014 | 1053 | 0.175 |
| faults | open_cross_gate: tuning again, without the samples | 6 | 608 | 3647 | 916 | 0.251 |
| faults | swapped_code_bits: tuning again, without the samples | 6 | 621 | 3725 | 1161 | 0.312 |
| faults | ungated_bias: powerdown again | 6 | | 0 | 8 | |
| all | | 83 | | 29089 | 6500 | |

The run took 20 min 34 s on the eight cores and 91 min 1 s of processor time, the tools around the benches included; with eight workers on eight cores the runs' own times read 10 to 60 % above a lone run's, so the processor time is the better total: about 5,500 s of one core for the oscillator's whole sign-off, against the plan's 5,400 s.

.ci/run on a clean clone of commit 8824fe3, with the first version of these benches (every later code held 144 periods, the first 256, the settling bench at 20 ps and the bank bias bench to 120 ns), pinned to two cores, took 63 min 10 s and 112 min 46 s of processor time, over CI's 60 minutes; its tally held 32,152 simulated ns in 83 runs. The counts were then cut as follows, none of them by running a row at fewer corners than the specification names, and the same sign-off on the working tree took 91 min 1 s of processor time against 110 min 35 s for the first version (`signoff run signoff/oscillator.toml -j 7 --out build/signoff/local1`):

- A later code that only turns bits on (1, 31, 63, 127 and 255 in the list's order) holds 96 periods, since its switches pull their nodes down at once: in the first version, which held them 144, their drift was at most 0.04 MHz (build/signoff/local1). A code that turns bits off holds 144 periods, the least that keeps its drift under the row's 0.5 MHz at ss and 85 C, where its switch nodes charge through their bias pmos: with 128 periods it was 0.47 to 0.63 MHz there (a first run at a step of 10 ps, not kept), with 144 at most 0.171 MHz. The first code holds 224 periods from EN, after the boost of at most 47 ns has ended.
- The time step is 12.5 ps for the tuning benches, where a run at tt and 27 C took 150 s of one core against 173, 191 and 197 s at 15, 17.5 and 20 ps (runs of `signoff sim` on the working tree, not kept): the sequencer's events cut the step, and a longer step costs more Newton iterations. The settling bench, whose row judges only differences of frequency, runs at 25 ps, 0.096 s of one core a nanosecond against about 0.157 s at 12.5 ps. The post scripts undo the trapezoidal rule's phase error at each window's own steps (wilo_osc datasheet, Tuning).
- The bank bias bench runs to 100 ns at a step of 10 ps, which gives the same time constants to four digits as 120 ns at 5 ps (wilo_osc datasheet, Bank bias), at 368 s for its six runs against 1,096 s (.ci/run at 1377165).
- A boost of half the length and a transmission gate to the tail gate let the oscillator settle about 50 ns after EN instead of about 150 ns (wilo_osc datasheet, Block), which shortened the first hold of every tuning run.

What it would take to bring the sign-off well within the plan's 5,400 s: the two tuning faults, which cannot catch their faults until the bank is trimmed (design review R24) or the layout exists, cost about 2,000 s, and the sequencer's comparator events cut the solver's step twice a period, so a tuning run holds about 17 % more points than a run with the code held still (11,274 points in 120 ns of the tuning bench at tt and 27 C, against 9,599 of the settling bench at tt and 0 C, both at 12.5 ps). A sequencer whose events come once a clock, or a bank bias that settles in half the time, so that a code that turns bits off could hold 96 periods, would each save some 15 % of the tuning runs; each is a change of the bench or of the bank, not of the counts.

## CI time

.ci/run on a clean clone of commit 1377165, before the settled benches, pinned to two cores (`taskset -c 0,1`) with an empty HOME, took 18 min 52 s (35 min 24 s of processor time), with pytest at 78 s for 345 tests and the oscillator's spec stage at 931 s. With the first version of the settled benches it took 63 min 10 s (8824fe3, above). By the processor time of the two sign-offs above, the cut counts take about 19 minutes of processor time less, which puts .ci/run near 53 minutes on two cores; its time on the commit that lands the settled benches is given in that issue's closing note.

## Cost of a simulated nanosecond

A transient's cost grows with the MOS devices of its netlist, and the sign-off's extraction writes one device for each gate finger.

| Netlist | MOS devices | Gate fingers | Cost of a simulated nanosecond, one core | Run |
|---|---|---|---|---|
| Schematic of wilo_osc with the bank of 311 copied units | 1,600, of which the bank 1,555 | | about 6 s, at a time step of 6 ps | the tuning bench at tt on the schematic, .ci/run at 4915dac |
| Schematic of wilo_osc with the scaled bank | 132, of which the bank 60 | 282, of which the bank 113 | 0.218 s at code 0 and 0.217 s at code 255, at a time step of 6 ps | `python3 osc_cost.py --report osc_cost.md` in studies/core on the tree of commit fcf9a80 |
| The same, with the transmission gate, a code held still | 133 | 283 | 0.157 s at a time step of 12.5 ps, 0.096 s at 25 ps | the settling bench in build/signoff/local1 at 12.5 ps, and `signoff sim signoff/oscillator.toml settling --schematic -j 3` at 25 ps |
| The same, with the tuning bench's sequencer | 133 | 283 | 0.214 s at a time step of 12.5 ps | the tuning bench in build/signoff/local1, with seven workers on eight cores |
| Extraction of wilo_bank | 113 | 113 | 0.516 s for the bank alone, driven by ideal sources, at 10 ps | the bank bias bench in build/signoff/local1 |

studies/core/osc_cost.py takes the processor time of a 30 ns run less that of a 10 ns run, each from the EN edge at tt and 27 degrees Celsius on one thread, so that the operating point and the set-up drop out, and counts the devices through every level of the netlist. It is a benchmark, run by hand, and not a timed test. The extracted oscillator will add the wiring's resistors and capacitors and one device for each finger of the pairs, the tail and the footer, so its nanosecond will cost more than the schematic's; at the tally's counts the extracted sign-off needs a nanosecond of at most about 0.16 s of one core to fit 5,400 s, and about 0.2 s to fit CI's 60 minutes beside the rest, where the schematic's nanosecond with the sequencer already costs 0.214 s.

## Earlier measurements

The primitives' configuration ran its drc, lvs, pex, spec (pair and mirror at three corners, the mirror again at ff and 85 C, pair_mismatch with 20 samples, caparray with 12 codes at three corners, npnpair at three corners) and faults (missing_guard_ring, missing_dummy and cut_cap_spacing, each rebuilding the 21 layouts) in 22, 42, 47, 182 and 56 s on two cores at d0974a6. Its caparray bench dominates: the extracted l array has about 54,000 coupling capacitors, and the deck uses ngspice's KLU solver.

The whole .ci/run took 47 min 47 s at 4915dac, with the bank of 311 copied units, where the tuning bench of 13 one-transient codes cost 2,099 s of one core and its two faults 955 and 1,131 s; 15 min 9 s at c0ddd98 and 20 min 10 s at 57a678b with the scaled bank; 10 min 29 s at 9d2d58c; 10 min 57 s at a1d1155; 8 min 59 s at e07a9db; 5 min 52 s at 3f644f4; 5 min 36 s at d0974a6, each on a clean clone pinned to two cores. The corner crossings of studies/crossings run outside CI.

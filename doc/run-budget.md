# Run budget

CI must finish within 60 minutes on a machine with two cores, and the plan (architecture, Verification) asks that the oscillator's sign-off stay within 45 minutes of that on two cores, 5,400 seconds of one core. Every run size is set by a count (corners, samples, codes, holds of a fixed count of periods, impulses), never by elapsed time. The oscillator's budget is a tally (design review R23): for each bench, the simulated nanoseconds of one run, its runs, and the measured cost of a nanosecond in seconds of one core.

## Tally of the oscillator's sign-off

studies/budget/tally.py reads a finished sign-off's run folders. For each bench of the spec stage and each fault's runs it counts the runs, takes each run's simulated nanoseconds from the last time of the waveforms it wrote, and its time from its deck to its log's last write, which is time of one core, since every deck runs one thread. The table below is its output for `signoff run signoff/oscillator.toml -j 7 --out build/signoff/local1` on the working tree of the commit that adds the settled benches, run with seven workers on a machine of eight cores, with the settling bench then at a step of 12.5 ps (studies/budget/local1.md holds the same table).

| Stage | Bench | Runs | Simulated ns of one run | Simulated ns, all runs | Seconds of one core, all runs | Seconds a nanosecond |
|---|---|---|---|---|---|---|
| spec | bank (AC) | 6 | | 0 | 10 | |
| spec | bank_bias, extracted bank with its wiring's resistance | 6 | 120 | 720 | 372 | 0.516 |
| spec | bank_unit (AC) | 6 | | 0 | 1 | |
| spec | powerdown (operating point) | 6 | | 0 | 3 | |
| spec | settling, codes 0 and 127, 500 ns each | 6 | 1002 | 6014 | 942 | 0.157 |
| spec | startup | 6 | 14 | 84 | 31 | 0.374 |
| spec | tank (AC) | 6 | | 0 | 58 | |
| spec | tuning, 13 codes from EN, at three corners and two temperatures and in five samples | 6 + 5 | 723 | 7955 | 1703 | 0.214 |
| spec | tuning_ends, codes 0 and 255, loaded and at both ends of the inductance tolerance | 6 | 462 | 2771 | 570 | 0.206 |
| faults | one_way_bias: settling again | 6 | 1002 | 6014 | 1883 | 0.313 |
| faults | open_cross_gate: tuning again, without the samples | 6 | 709 | 4251 | 1092 | 0.257 |
| faults | swapped_code_bits: tuning again, without the samples | 6 | 724 | 4342 | 1409 | 0.324 |
| faults | ungated_bias: powerdown again | 6 | | 0 | 5 | |
| all | | 83 | | 32152 | 8079 | |

The run took 29 min 59 s on the seven cores, 110 min 35 s of processor time with the tools around the benches. The faults' nanoseconds cost 0.26 to 0.32 s where the spec stage's cost 0.16 to 0.21 s, because they ran while seven workers shared the machine; at the spec stage's cost the three transient faults take about 2,800 s of one core, and the whole tally about 6,500 s; with the settling bench at 20 ps since, about 6,100 s.

That is over the plan's 5,400 s by about 700 s, and the counts were chosen against it as follows, none of them by running a row at fewer corners than the specification names:

- The tuning bench steps its 13 codes within one run for each corner, temperature and sample, each code held 144 periods after the first 256, which is the least hold that keeps the drift of the codes whose bits turn off under the row's 0.5 MHz at ss and 85 C: with 128 periods it was 0.47 to 0.63 MHz there (a first run at a step of 10 ps, not kept).
- The time step is 12.5 ps for the tuning benches and 20 ps for the settling bench, whose row judges only differences of frequency; the post scripts undo the trapezoidal rule's phase error at each window's own steps (wilo_osc datasheet, Tuning). At 20 ps the settling bench's six runs cost 743 s of one core, 0.124 s a nanosecond (`signoff sim signoff/oscillator.toml settling --schematic -j 3 --out build/signoff/fin_settling`, tallied the same way), against 942 s at 12.5 ps in the tally above.
- The bank bias bench runs at a step of 10 ps, which gives the same time constants to four digits as 5 ps at ss and tt (10.239 and 14.284 ns) at 372 s for its six runs, against 1,096 s at 5 ps (.ci/run at 1377165).
- A boost of half the length and a transmission gate to the tail gate let the oscillator settle about 50 ns after EN instead of about 150 ns (wilo_osc datasheet, Block), which shortened the first hold of every tuning run.

What it would take to meet 5,400 s: the two tuning faults cost about 1,850 s at the spec stage's rate, and the sequencer's comparator events cut the solver's step twice a period, so a tuning run holds about 17 % more points than a run with the code held still (11,274 points in 120 ns of the tuning bench at tt and 27 C, against 9,599 of the settling bench at tt and 0 C, both at 12.5 ps). A sequencer whose events come once a clock, not every half period, or a bank bias that settles in half the time, so that a hold of about 96 periods meets tuning_drift, would bring the tally near the plan's figure; each is a change of the bench or of the bank, not of the counts.

## CI time

.ci/run on a clean clone of commit 1377165, before the settled benches, pinned to two cores (`taskset -c 0,1`) with an empty HOME, took 18 min 52 s (35 min 24 s of processor time), with pytest at 78 s for 345 tests and the oscillator's spec stage at 931 s. By the tally above, with the settling bench at 20 ps and the faults at the spec stage's cost, the oscillator's sign-off takes about 6,100 s of one core and the whole run about 6,400 s, about 53 minutes on two cores; the time of .ci/run on the commit that adds the settled benches is given in that issue's closing note.

## Cost of a simulated nanosecond

A transient's cost grows with the MOS devices of its netlist, and the sign-off's extraction writes one device for each gate finger.

| Netlist | MOS devices | Gate fingers | Cost of a simulated nanosecond, one core | Run |
|---|---|---|---|---|
| Schematic of wilo_osc with the bank of 311 copied units | 1,600, of which the bank 1,555 | | about 6 s, at a time step of 6 ps | the tuning bench at tt on the schematic, .ci/run at 4915dac |
| Schematic of wilo_osc with the scaled bank | 132, of which the bank 60 | 282, of which the bank 113 | 0.218 s at code 0 and 0.217 s at code 255, at a time step of 6 ps | `python3 osc_cost.py --report osc_cost.md` in studies/core on the tree of commit fcf9a80 |
| The same, with the transmission gate, a code held still | 133 | 283 | 0.157 s at a time step of 12.5 ps | the settling bench of the tally above |
| The same, with the tuning bench's sequencer | 133 | 283 | 0.214 s at a time step of 12.5 ps | the tuning bench of the tally above |
| Extraction of wilo_bank | 113 | 113 | 0.516 s for the bank alone, driven by ideal sources, at 10 ps | the bank bias bench of the tally above |

studies/core/osc_cost.py takes the processor time of a 30 ns run less that of a 10 ns run, each from the EN edge at tt and 27 degrees Celsius on one thread, so that the operating point and the set-up drop out, and counts the devices through every level of the netlist. It is a benchmark, run by hand, and not a timed test. The extracted oscillator will add the wiring's resistors and capacitors and one device for each finger of the pairs, the tail and the footer, so its nanosecond will cost more than the schematic's; at the tally's counts the extracted sign-off needs a nanosecond of at most about 0.16 s of one core to fit 5,400 s, and about 0.2 s to fit CI's 60 minutes beside the rest, where the schematic's nanosecond with the sequencer already costs 0.214 s.

## Earlier measurements

The primitives' configuration ran its drc, lvs, pex, spec (pair and mirror at three corners, the mirror again at ff and 85 C, pair_mismatch with 20 samples, caparray with 12 codes at three corners, npnpair at three corners) and faults (missing_guard_ring, missing_dummy and cut_cap_spacing, each rebuilding the 21 layouts) in 22, 42, 47, 182 and 56 s on two cores at d0974a6. Its caparray bench dominates: the extracted l array has about 54,000 coupling capacitors, and the deck uses ngspice's KLU solver.

The whole .ci/run took 47 min 47 s at 4915dac, with the bank of 311 copied units, where the tuning bench of 13 one-transient codes cost 2,099 s of one core and its two faults 955 and 1,131 s; 15 min 9 s at c0ddd98 and 20 min 10 s at 57a678b with the scaled bank; 10 min 29 s at 9d2d58c; 10 min 57 s at a1d1155; 8 min 59 s at e07a9db; 5 min 52 s at 3f644f4; 5 min 36 s at d0974a6, each on a clean clone pinned to two cores. The corner crossings of studies/crossings run outside CI.

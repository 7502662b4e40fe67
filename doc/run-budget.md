# Run budget

CI must finish within 90 minutes on a machine with two cores, and the plan (WILO architecture, Build and CI) asks that the oscillator's sign-off, its drawn checks, phase noise and every fault's build and runs included, stay within 70 minutes of that on two cores, 8,400 seconds of one core. The runs below were planned against the earlier budget of 60 minutes for CI and 45 minutes, 5,400 seconds of one core, for the oscillator's sign-off, which the figures of this page still name where they were measured against it. Every run size is set by a count (corners, samples, codes, holds of a fixed count of periods, impulses), never by elapsed time. The oscillator's budget is a tally (design review R23): for each bench, the simulated nanoseconds of one run, its runs, and the measured cost of a nanosecond in seconds of one core.

## Tally of the oscillator's sign-off

studies/budget/tally.py reads a finished sign-off's run folders. For each bench of the spec stage and each fault's runs it counts the runs, takes each run's simulated nanoseconds from the last time of the waveforms it wrote, and its time from its deck to its log's last write. Every deck runs one thread, so that time is time of one core when no more runs than cores share the machine, and more than that when they do. The table below is its output for `signoff run signoff/oscillator.toml -j 8 --out build/signoff/local3` on the working tree of the commit that sets the tuning decks' trtol, with the counts as committed, run with eight workers on a machine of eight cores (the script writes the same table beside itself for each run it reads, local3 for this one and local2 for the same counts before the trtol was set).

| Stage | Bench | Runs | Simulated ns of one run | Simulated ns, all runs | Seconds, all runs | Seconds a nanosecond |
|---|---|---|---|---|---|---|
| spec | bank (AC) | 6 | | 0 | 12 | |
| spec | bank_bias, extracted bank with its wiring's resistance, 10 ps in this run (20 ps since, below) | 6 | 100 | 600 | 405 | 0.675 |
| spec | bank_unit (AC) | 6 | | 0 | 1 | |
| spec | powerdown (operating point) | 6 | | 0 | 3 | |
| spec | settling, codes 0 and 127, 500 ns each, 25 ps | 6 | 1002 | 6014 | 761 | 0.126 |
| spec | startup, 6 ps | 6 | 14 | 84 | 32 | 0.379 |
| spec | tank (AC) | 6 | | 0 | 72 | |
| spec | tuning, 13 codes from EN, 12.5 ps, at three corners and two temperatures and in five samples | 6 + 5 | 621 | 6828 | 1398 | 0.205 |
| spec | tuning_ends, codes 0 and 255, loaded and at both ends of the inductance tolerance | 6 | 364 | 2183 | 456 | 0.209 |
| faults | one_way_bias: settling again | 6 | 1002 | 6014 | 1283 | 0.213 |
| faults | open_cross_gate: tuning again, without the samples | 6 | 608 | 3647 | 1037 | 0.284 |
| faults | swapped_code_bits: tuning again, without the samples | 6 | 621 | 3727 | 1053 | 0.282 |
| faults | ungated_bias: powerdown again | 6 | | 0 | 8 | |
| all | | 83 | | 29097 | 6521 | |

The run took 21 min 39 s on the eight cores and 90 min 53 s of processor time, the tools around the benches included. With eight workers on eight cores a run's own time reads well above a lone run's, and by different amounts from one sign-off to the next: the settling bench and its fault, which did not change, read 761 and 1,283 s here against 653 and 1,053 s in build/signoff/local2. The tally's seconds are therefore an upper bound; the lone runs of the study Time step, truncation tolerance and cost of the tuning bench and the time of .ci/run (section CI time) are the measures of cost.

.ci/run on a clean clone of commit 8824fe3, with the first version of these benches (every later code held 144 periods, the first 256, the settling bench at 20 ps and the bank bias bench to 120 ns), pinned to two cores, took 63 min 10 s and 112 min 46 s of processor time, over CI's 60 minutes; its tally held 32,152 simulated ns in 83 runs. The cost was then cut as follows, none of it by running a row at fewer corners than the specification names:

- A later code that only turns bits on (1, 31, 63, 127 and 255 in the list's order) holds 96 periods, since its switches pull their nodes down at once: in the first version, which held them 144, their drift was at most 0.04 MHz (build/signoff/local1). A code that turns bits off holds 144 periods, the least that keeps its drift under the row's 0.5 MHz at ss and 85 C, where its switch nodes charge through their bias pmos: with 128 periods it was 0.47 to 0.63 MHz there (a first run at a step of 10 ps, not kept), with 144 at most 0.167 MHz. The first code holds 224 periods from EN, after the boost of at most 47 ns has ended.
- The tuning decks run at ngspice's default truncation tolerance. With any XSPICE 'A' part in a circuit, and the tuning bench's sequencer is one, ngspice lowers trtol from 7 to 1 for the whole circuit, which cut the solver's step across the oscillator, not only near the sequencer's events; the decks set it back to 7 with the control variable xtrtol. A lone tuning run at ss and 0 C then took 106 s of one core against 139 s, and its differences of neighbouring codes lie within 0.12 MHz of a run at 5 ps, against 0.19 MHz (the study Time step, truncation tolerance and cost of the tuning bench). In a probe of 150 ns of the same deck (not kept) the run with the sequencer took 42,695 iterations at trtol 7 against 42,536 with the code held by sources, and 65,368 at ngspice's own trtol of 1: the sequencer's events themselves cost almost nothing. An earlier reading of this document put the cost on the events; it was the tolerance.
- The time step stays 12.5 ps for the tuning benches: at trtol 7 a step of 20 or 25 ps is cheaper (79 and 74 s) but moves the differences of neighbouring codes by up to 0.35 and 0.68 MHz (the same study). The settling bench, which has no XSPICE part and whose row judges only differences of frequency over a window of 16 periods, runs at 25 ps, 0.096 s of one core a nanosecond against about 0.157 s at 12.5 ps. The post scripts undo the trapezoidal rule's phase error at each window's own steps (wilo_osc datasheet, Tuning).
- The bank bias bench runs to 100 ns at a step of 20 ps, which gives the same time constants to three digits as 120 ns at 5 ps (wilo_osc datasheet, Bank bias), at 236 s of processor time for its six runs (`signoff sim signoff/oscillator.toml bank_bias -j 6`) against 368 s at 10 ps (build/signoff/local2) and 1,096 s at 5 ps (.ci/run at 1377165).
- A boost of half the length and a transmission gate to the tail gate let the oscillator settle about 50 ns after EN instead of about 150 ns (wilo_osc datasheet, Block), which shortened the first hold of every tuning run.

The two tuning faults cost about a third of the tuning runs' time, and open_cross_gate cannot catch its fault until the layout exists (swapped_code_bits is caught since the bank's cells were trimmed, design review R24). A bank bias that settles in half the time would let a code that turns bits off hold 96 periods, about 15 % of each tuning run, which is a change of the bank and not of the counts.

## CI time

.ci/run on a clean clone of commit 1377165, before the settled benches, pinned to two cores (`taskset -c 0,1`) with an empty HOME, took 18 min 52 s (35 min 24 s of processor time), with pytest at 78 s for 345 tests and the oscillator's spec stage at 931 s. With the first version of the settled benches it took 63 min 10 s (8824fe3, above), and with the cut holds 60 min 30 s (055de3c) and 61 min 8 s with the tuning decks at trtol 7 (00554f2), both over the 60 minutes. Both shared the machine with other work on its other cores, which may have slowed them, and both lost time to idle cores: in the second, the oscillator's faults took 27 min 45 s, of which the last 15 min ran one_way_bias alone, two runs at a time, one core idle while the slower run of each pair ran on.

The oscillator's sign-off is the bulk of .ci/run. In the run of 00554f2 its spec stage took 29 min 25 s beside the primitives' sign-off, pytest and the short tail sweep, and its faults 27 min 45 s; the tail sweep's short form alone then took 382 s of processor time (232 s on two cores), and at a step of 6 ps in place of 2 ps, which moves its amplitudes by at most 0.002 V (wilo_osc datasheet, Tail sweep), it takes 120 s (72 s on two cores). The sign-off runs two faults side by side, in the order of signoff/oscillator.toml, and each fault's runs a pair at a time, both temperatures of a corner together; one_way_bias now comes first so that the tuning faults fill the core that its shorter runs leave idle, and the bank bias bench runs at 20 ps. On a clean clone of commit 95e79a5, which holds the settled benches with these counts and the tail sweep's short form at 6 ps, pinned to two cores with nothing else on the machine, .ci/run took 46 min 39 s and 82 min 31 s of processor time, and ended with exit status 0: the oscillator's spec stage took 1,414 s and its faults 1,228 s. The runs of 055de3c and 00554f2, at 60 min 30 s and 61 min 8 s, shared the machine with other work; this one did not, and it left 13 minutes under the 60. On a clean clone of 19b9bc4, which adds the virtual-damping study's short form to `make check`, .ci/run took 51 min 49 s and 92 min 9 s of processor time under the same conditions, with exit status 0: the short form's four runs shared the two cores with the sign-off, whose spec stage took 1,627 s and faults 1,327 s, so CI took 5 min 10 s longer than at 95e79a5 and 3 min 44 s longer than at 18641cd (48 min 5 s), where the short form takes 90 s alone. On a clean clone of 64584ea, with the same work and nothing else on the machine, it took 57 min 1 s (101 min 7 s of processor time): the oscillator's drc, pex, spec and faults ran 8 to 18 % slower than at 19b9bc4 (372, 376, 1,763 and 1,473 s against 331, 318, 1,627 and 1,327 s), so the machine's own speed moves CI by about 5 minutes from run to run. On a clean clone of 25361cd, which trims the bank's cells and runs the same benches with the same counts, .ci/run took 64 min 14 s (114 min 17 s of processor time) under the same conditions, with exit status 0: the oscillator's drc, pex, spec and faults took 136, 142, 2,043 and 1,557 s, and pytest 171 s for 479 tests. The spec stage read 16 % above that of 64584ea; whether the machine's speed or the solver's steps on the trimmed bank made the difference was not measured apart. CI leaves about 26 minutes of the plan's 90.

## Phase noise

The phase-noise bench is not in signoff/oscillator.toml, so CI does not run it, and its rows and the fault halved_tail stay on the pending list. One run of the bench at one corner and temperature simulates about 6,100 ns: six probes of 85 ns to find the edge codes, and at each of the two codes an injection run of about 2,800 ns, 80 ns to the settled state and then 8 impulses at each of 65 sites, 12 of them with a recovery of 10 ns and the rest with 2 ns. At a step of 12.5 ps it took 1,114 to 1,142 s of one core, about 0.185 s a simulated nanosecond, in the study Phase noise of wilo_osc, with seven runs on eight cores. The specification names six corners and temperatures, and the fault runs the bench again at each, so the sign-off would add 12 such runs, about 13,600 s of one core or 113 minutes on two, where .ci/run leaves about 26 minutes of the plan's 90 (section CI time). A short form would have to be about fourteen times cheaper: 80 s of one core a run, some 430 simulated ns. In the study's twelve sums the eight largest sites, the two pmos, the two nmos, the tail, the bias diode, the transmission gate to the tail's gate and the coil's resistor, carry 95.4 to 97.3 % of the whole, so the other sites add 0.12 to 0.20 dB; but seven of the eight wait the long recovery, and those eight alone at both codes, with the probes, come to about 2,000 simulated ns, some 380 s a run and 38 minutes on two cores for the twelve. A short form therefore needs fewer runs than the specification's corners and the fault make, which the rules refuse, or a method other than one impulse a phase a site. It is not built.

## Virtual damping

The study Virtual damping of wilo_osc runs 49 members of 480 ns, one without noise and 16 at each of three levels, at 69 to 113 s of one core each with six runs on six cores, about 3,600 s in all; it runs outside CI. Its short form in `make check` runs four members of 280 ns at the highest level, two at a time, and took 90 s on two cores (176 s of processor time) alone: four runs of 41 to 46 s, about 0.16 s of one core a simulated nanosecond with the B source of 16,000 noise samples, against 0.157 s for the settling deck at the same step. Four members of 200 ns leave few phase steps to fit: in a probe of 30 synthetic ensembles of that size with lags of up to 25 ns (not kept) the fit spread by about 20 % of D, and the short form therefore repeats the recorded fit of the same four members instead of judging D on its own.

## Cost of a simulated nanosecond

A transient's cost grows with the MOS devices of its netlist, and the sign-off's extraction writes one device for each gate finger.

| Netlist | MOS devices | Gate fingers | Cost of a simulated nanosecond, one core | Run |
|---|---|---|---|---|
| Schematic of wilo_osc with the bank of 311 copied units | 1,600, of which the bank 1,555 | | about 6 s, at a time step of 6 ps | the tuning bench at tt on the schematic, .ci/run at 4915dac |
| Schematic of wilo_osc with the scaled bank | 132, of which the bank 60 | 282, of which the bank 113 | 0.218 s at code 0 and 0.217 s at code 255, at a time step of 6 ps | `python3 osc_cost.py --report osc_cost.md` in studies/core on the tree of commit fcf9a80 |
| The same, with the transmission gate, a code held still | 133 | 283 | 0.157 s at a time step of 12.5 ps, 0.096 s at 25 ps | the settling bench in build/signoff/local1 at 12.5 ps, and `signoff sim signoff/oscillator.toml settling --schematic -j 3` at 25 ps |
| The same, with the tuning bench's sequencer | 133 | 283 | 0.171 s at a time step of 12.5 ps and trtol 7, the whole run of 621 ns in 106 s; 0.214 s at ngspice's own trtol of 1 | a lone run at ss and 0 C in the study Time step, truncation tolerance and cost of the tuning bench; at trtol 1, the tuning bench in build/signoff/local1, with seven workers on eight cores |
| The same, with the phase-noise bench's 65 B sources of Gaussian pulses | 133 | 283 | about 0.185 s at a time step of 12.5 ps, 1,043 to 1,142 s for a run of about 6,100 ns | the study Phase noise of wilo_osc, seven runs on eight cores |
| Extraction of wilo_bank | 113 | 113 | 0.516 s for the bank alone, driven by ideal sources, at 10 ps | the bank bias bench in build/signoff/local1 |

studies/core/osc_cost.py takes the processor time of a 30 ns run less that of a 10 ns run, each from the EN edge at tt and 27 degrees Celsius on one thread, so that the operating point and the set-up drop out, and counts the devices through every level of the netlist. It is a benchmark, run by hand, and not a timed test. The extracted oscillator will add the wiring's resistors and capacitors and one device for each finger of the pairs, the tail and the footer, so its nanosecond will cost more than the schematic's; at the tally's counts the extracted sign-off needs a nanosecond of at most about 0.16 s of one core to fit 5,400 s, and about 0.2 s to fit CI's 60 minutes beside the rest, where the schematic's nanosecond with the sequencer costs 0.171 s.

## Earlier measurements

The primitives' configuration ran its drc, lvs, pex, spec (pair and mirror at three corners, the mirror again at ff and 85 C, pair_mismatch with 20 samples, caparray with 12 codes at three corners, npnpair at three corners) and faults (missing_guard_ring, missing_dummy and cut_cap_spacing, each rebuilding the 21 layouts) in 22, 42, 47, 182 and 56 s on two cores at d0974a6. Its caparray bench dominates: the extracted l array has about 54,000 coupling capacitors, and the deck uses ngspice's KLU solver.

The whole .ci/run took 47 min 47 s at 4915dac, with the bank of 311 copied units, where the tuning bench of 13 one-transient codes cost 2,099 s of one core and its two faults 955 and 1,131 s; 15 min 9 s at c0ddd98 and 20 min 10 s at 57a678b with the scaled bank; 10 min 29 s at 9d2d58c; 10 min 57 s at a1d1155; 8 min 59 s at e07a9db; 5 min 52 s at 3f644f4; 5 min 36 s at d0974a6, each on a clean clone pinned to two cores. The corner crossings of studies/crossings run outside CI.

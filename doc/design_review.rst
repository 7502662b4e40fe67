Design review
=============

The plan was read against the specification before any block was built,
and again after the first landing. Each finding below gives the failing
case in short, its severity, the fix or the reason for none, the test or
run that covers it, and its state. A finding is closed only when that test
or run passes in CI.

The severity tells you what the finding would cost if it were left:

High
   A row of the specification fails at a locked corner, a planted fault of
   the specification goes uncaught, or no release of a configuration can
   pass.

Medium
   A row fails only at a crossing of the specification's ranges outside the
   locked corners, a check of the project's own is weaker than it should
   be, or the run budget is at risk.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 12 20 7 22 18 21

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - State
   * - R1 Tail current above core_current
     - A 2 to 3 nH coil needs 2.1 to 4.4 mA at the edge of the
       current-limited regime.
     - High
     - A 4 to 6 nH coil, R_eq of at least 500 ohms at ss and 85 degrees
       Celsius, and a tail of at most 1.8 mA. The sizing code refuses a
       tank that needs more.
     - A sizing-code test that refuses a 2.5 nH tank, and the tail sweep
       study at tt.
     - Open. The coil is chosen (w = 10 um, s = 2.1 um, d = 160 um, four
       turns), and its model gives 5.26 nH with Q = 10.5 at 2.44 GHz and
       85 degrees Celsius, a parallel resistance of 845 ohms for the coil
       alone (wilo_osc datasheet, Inductor model). With the extracted bank
       the tank bench gives 606 ohms at ss and 85 degrees Celsius with
       every bit on, and about 590 ohms with the bank's wiring resistance
       added by hand, above 500 ohms (wilo_osc datasheet, Loaded R_eq; row
       tank_req). Closed at schematic level: the sizing code forms R_eq =
       619.7 ohms at 2.400 GHz, 85 degrees Celsius and the inductance 5
       percent low, chooses a tail of 1.525 mA and refuses the 2.5 nH tank
       (tests/test_sizing.py), and the core draws 0.80 to 1.23 mA in the
       48 core runs; the tail sweep, whose short form runs in CI, puts the
       onset of the voltage limit at 0.98 mA at tt (wilo_osc datasheet,
       Core sizing, Core runs and Tail sweep).
   * - R2 No headroom for the tail at 1.2 V
     - Start-up and every row at ss and 0 degrees Celsius.
     - High
     - Wide pairs near moderate inversion, 0.15 V across the tail at tt,
       and a loop gain of 2.5 at ss at both temperatures.
     - A schematic run of start-up and tuning at ss and 0 degrees Celsius.
     - Open. In the 48 core runs at schematic level (tt, ff and ss at 0
       and 85 degrees Celsius, both code ends, with and without the load,
       both tolerance ends) the core starts and oscillates with 0.82 to
       1.16 V, but the tail leaves saturation in every run, not only at
       ss and 0 degrees Celsius: it keeps 0.10 to 0.23 V against a
       saturation voltage of 0.27 to 0.34 V, and the stack of the pairs
       and the tail's resistance set the current (0.80 to 1.23 mA against
       a reference of 1.525 mA). The loop gain at ss is 3.47 to 3.91 at
       the tail current but 1.51 to 1.71 at start-up, where the balanced
       point passes only 0.34 to 0.50 mA; 2.5 at start-up would need an
       NMOS pair of about 35 um and 198 fF, above the 125 fF that the tank
       leaves (wilo_osc datasheet, Core sizing and Core runs). The
       sign-off's start-up and tuning benches on the schematic of wilo_osc
       start and oscillate at ss and 0 degrees Celsius: 20.8 ns from EN to
       80 % of the swing, and every code of the tuning list alive (wilo_osc
       datasheet, Tuning and Start-up).
   * - R3 Code step above 4.0 MHz
     - code_step near 2.4835 GHz with an LSB of 0.2 percent.
     - High
     - An LSB of 0.118 percent, every bit built from identical unit cells,
       and the carries measured directly.
     - The tuning bench's carry codes at every corner, and a superposition
       test.
     - Open. The caparray bench gives wilo_caparray_l a unit bit of
       0.116 percent at tt and carry errors within 0.0061 LSB at tt, ff and
       ss (clean clone of bf14e2c). The oscillator's eight-bit bank steps
       by at most 1.51 fF, 0.20 percent of the tank at the top of the band,
       and its step from code 127 to 128 is 1.23 to 1.35 mean steps (row
       bank_carry, .ci/run at 05ba388), so at most 3.2 MHz if that carry
       fell at the top of the band. The tuning bench (benches/tuning.sp)
       runs code 0, the single bits, the all-ones code and both sides of
       the carries of D5, D6 and D7 at every corner and in five mismatch
       samples, superposes the single bits in 1/f^2 and prints the gap to
       each measured carry (superposition_mhz); tests/test_tuning_bench.py
       checks a heavy carry of D5 and the swapped bits of D0 and D1. On the
       settled schematic with the trimmed bank cells of R24 the largest
       step is 2.63 to 3.31 MHz over the corners and 2.94 to 3.01 MHz in
       the samples, and the superposition agrees with the measured codes
       within 0.58 MHz (wilo_osc datasheet, Tuning). Open until the
       extracted oscillator meets code_step.
   * - R4 Power-down leakage of the lv tail
     - powerdown at ff and 85 degrees Celsius.
     - High
     - A footer switch under the tail and the boost branch, and a leakage
       budget of 0.5 uA.
     - The power-down bench on the schematic at ff and 85 degrees Celsius.
     - Open until the extracted oscillator meets it. On the schematic of
       wilo_osc the bench gives at most 0.412 uA at ff and 85 degrees
       Celsius (powerdown/schematic of the sign-off run in .ci/run on a
       clean clone of 4915dac), within the budget of 0.5 uA, with the
       footer, a supply header for the bank and the bias switch below the
       diode. The bank alone draws 2.0 uA at ff and 85 degrees Celsius when
       its units are held off from a live supply, because each unit's
       pull-up follower feeds its pull-down's leakage, so EN low also turns
       off the bank's supply header. The fault ungated_bias is caught at
       1502 uA (wilo_osc datasheet, Block).
   * - R5 A dead oscillator passes band_low
     - open_cross_gate, with f_low_ghz printed as 0.
     - High
     - Every figure takes its value over an empty set, and a fault patches
       the generator and the schematic together.
     - A measurement test on a waveform that does not oscillate, and
       open_cross_gate caught by the sign-off.
     - Closed for the benches, open for the fault. A dead first code ends
       the tuning bench and every figure takes its value over the empty
       set (f_low_ghz 1e3, f_high_ghz 0, step_mhz 1e6, idd_ma 1e3, and
       t80_ns 1e6 for a start-up that never settles);
       tests/test_tuning_bench.py and tests/test_startup_bench.py check
       dead waveforms against every row. The fault open_cross_gate patches
       the schematic's generator and the schematics together, but it is not
       caught: with the gate of MN1 open the core still oscillates, faster
       than without the fault, so band_high/schematic passes under it, and
       the row band_high fails without it until the layout exists (wilo_osc
       datasheet, Faults of the block). It stays on the pending list as a
       miss.
   * - R6 halved_tail may pass phase_noise
     - Half the tail current costs about 6 dB from about -115 dBc/Hz,
       which still meets the row.
     - Medium
     - None to the design, because the core is not weakened to catch a
       fault. Both figures are recorded, and a fault that is not caught
       stays listed as a miss.
     - The halved_tail fault run.
     - Open, as a listed miss. The study Phase noise of wilo_osc runs the
       bench on the schematic with tests/faults/halved_tail.patch applied
       to a copy: -118.94 to -114.24 dBc/Hz at the six corners and
       temperatures against -119.24 to -115.39 without the fault, so the
       row passes under it by 12.2 dB at the nearest point (ff, 0 C). The
       fault moves the figure by -0.3 to +2.2 dB, not the 6 dB of the
       estimate; the study did not measure the tail current under it. The
       sign-off does not run the fault, because the bench is not in CI
       (Run budget, Phase noise).
   * - R7 Stray band_low rows
     - Every run of the primitives and comparator configurations.
     - High
     - The rows were removed from those locked files.
     - ``signoff run signoff/primitives.toml`` with no band_low item.
     - Closed. The primitives run in CI reports no band_low item.
   * - R8 Operating points on the extracted netlist
     - phase_noise, because the sign-off renumbers the extracted devices.
     - High
     - A command bench that finds the devices by their terminal nets.
     - phase_noise on the extracted netlist at tt, and a parser test with a
       garbled netlist.
     - Half closed. benches/phase_noise.py is a command bench that
       flattens $SIGNOFF_NETLIST, finds the pairs by their nets to the
       labelled TAIL and every other MOS device and resistor by the nets at
       its terminals, groups fingers that share all four nets, and saves
       the operating points under the names it found.
       tests/test_pnsources.py runs it on a small netlist, on three garbled
       copies, a missing file and a copy without the TAIL node, each of
       which fails, and on the schematic. No extracted wilo_osc
       exists yet, so the bench has not run on one; the row stays open
       until it does.
   * - R9 CI time on two cores
     - About 200 core-minutes by estimate for the oscillator.
     - Medium
     - A run budget of at most 45 minutes on two cores, with every run
       size set by a count.
     - The run budget with measured times.
     - Open. The run budget holds the measured times of the 21 primitive
       cells, of the bank and tank benches, and of the oscillator's tuning,
       tuning_ends, start-up and power-down benches on the schematic with
       its two tuning faults: .ci/run took 47 min 47 s on two cores on a
       clean clone of 4915dac. The phase-noise bench, the extracted
       oscillator and the comparator must fit in what is left.
   * - R10 The npn comparator is off at the tank's common mode
     - clock_swing at ss and 0 degrees Celsius.
     - High
     - AC-coupled inputs biased near 1.0 V, rppd loads and self-biased CMOS
       stages.
     - The clock bench at ss and 0 degrees Celsius.
     - Open. The comparator is not built.
   * - R11 Two faults of the specification dropped
     - cut_cap_spacing and swapped_enable_vdd unbuilt and not pending.
     - Medium
     - Both restored beside the plan's own faults.
     - Both caught in the sign-off's faults check.
     - Half closed. cut_cap_spacing is caught by the primitives run in CI.
       swapped_enable_vdd waits for the first oscillator layout.
   * - R12 Seven bits cannot cover the band
     - code_step and band_high at ss with the inductance 5 percent high and
       50 fF on each tank node.
     - High
     - Eight bits (D0 to D7), and a bank unit with an on-to-off ratio of at
       least 3 and an on-state quality factor of at least 40 at 2.48 GHz.
     - The tank budget at every corner and both tolerance ends, the bank
       unit's bench, and the tuning bench with and without the load.
     - Open. The eight-bit bank wilo_bank is built from scaled cells and
       a segment cell (R18, R19), whose cell of weight 1 reaches a ratio of
       1.78 to 1.94 (R14). With the coil's model and the fixed capacitor of
       R21 the tank leaves 136.6 fF for the core at code 0 and asks at most
       55.9 fF at the all-ones code (rows tank_room and tank_need), and the
       schematic covers the band at every corner, loaded, and at both ends
       of the inductance tolerance. On the settled tuning bench its largest
       step is 3.31 MHz with the trimmed cells of R24 (wilo_osc datasheet,
       Tank budget and Tuning).
   * - R13 The cascode mirrors miss their ratio when fast and hot
     - mirror_ratio at ff and 85 degrees Celsius: 1.82 percent for
       wilo_mirror_s and wilo_mirror_m with VCAS held at 0.65 V.
     - Medium
     - The cascode gates now take IREF, and an rppd inside the cell drops
       it to the mirror gates, so the cascode bias tracks V_GS of the
       mirror devices at every corner. VCAS is no longer a port.
     - The row mirror_ratio_hot of signoff/primitives.toml, which runs the
       mirror bench at ff and 85 degrees Celsius in CI.
     - Closed. On the extracted cells the row gives 0.432, 0.386 and
       0.008 percent for s, m and l, and mirror_ratio stays within
       0.552 percent at tt, ff and ss (.ci/run on a clean clone of
       d0974a6). The corner crossings give at most 0.628 percent
       (studies/crossings/run.sh at d0974a6).

   * - R14 A ratio of 3 with an on-state Q of 40 at the step that eight
       bits need
     - The bank unit of R12. At schematic level the rhigh bias gives a Q
       of 3 to 8 with the bit off, which would set R_eq at code 0. With an
       nmos source-follower bias the unit reaches a ratio of 3.29 with a Q
       of 39.9, but only with 2.2 um plates, whose step of 2.4 to 3.4 fF is
       twice the 1.3 fF that eight bits need. At that step the least ratio
       is 2.57 to 2.65.
     - High
     - The rows moved to the cell of weight 1 of the scaled bank (R18),
       wilo_bank_w1, with 1.76 um plates, a 1.4 um switch and the two-way
       bias of R20. The ratio is not reached, and the tank is closed with
       a fixed capacitor instead (R21).
     - The rows bank_unit_q_on and bank_unit_ratio of
       signoff/oscillator.toml on the extracted wilo_bank_w1.
     - Open. The extracted cell meets bank_unit_q_on (least 40.9 at ss and
       85 degrees Celsius; the plate's trim of R24 took 2.9 of it) and
       reaches a ratio of 1.78 to 1.94, which stays pending with its best
       figure. The schematic of the cell reaches 2.71 to 3.08, because the
       pmos channel of the two-way bias loads the switch nodes, and the
       cell's wiring takes it to 1.78. The row
       carries three attempts on this cell as out of reach
       (the bank unit's attempts), so the sign-off prints it as unmet and
       recorded (wilo_osc datasheet, Bank cells).

   * - R15 The bank's wiring holds a quarter of the tank
     - band_high at code 0. The TopMetal buses that join the plates of
       256 units run about 200 um up each of 16 columns, and Magic's
       extraction gives 199 fF between P and N with both buses on
       TopMetal1, about a quarter of the tank at code 0.
     - Medium
     - The copies are gone (R18). The twelve cells of the new bank stand in
       one row under one P rail and over one N rail, and the bank's wiring
       outside its cells is 4.8 fF between P and N and 24.4 and 36.8 fF
       from P and N to VSS. The bank is extracted with wiring resistance,
       so the tank bench reads R_eq directly and the hand correction is
       dropped.
     - The rows tank_req, tank_room and tank_need of the tank bench.
     - Closed. With the fixed capacitor of R21, tank_req is met with
       563 ohms at the least (ss, 85 degrees Celsius), tank_room with
       136.6 fF and tank_need with 55.8 fF (wilo_osc datasheet, Tank
       budget).
   * - R16 The bank's off state creeps and switches slowly
     - band_low, band_high, code_step and code_step_mismatch, and any
       code change while the oscillator runs. Each switch node of a unit
       that is off is held only by an nmos follower from VDD, which
       conducts one way, so the tank's swing on the node pumps it up like
       a peak detector and its junction capacitance falls for as long as
       the oscillator runs. On the schematic at tt and 27 C, code 0 held
       from the operating point runs at 3.803 GHz 1 ns after the start,
       3.960 GHz at 40 ns and 4.051 GHz at 140 ns, still rising, and code
       255, with every switch node clamped, within 2.6119 to 2.6135 GHz.
     - High
     - The follower is gone. Each switch node of a cell whose bit is off
       is held at VDD by a thick-oxide pmos in triode whose gate is the
       bit (R20), a path that conducts both ways, so the node's mean
       follows the swing and settles.
     - The row bank_bias_settle of the bank bias bench on the extracted
       bank, and the settling row freq_settle (R22) once it is built.
     - Closed for the bank and on the schematic. The switch nodes of D0
       and of the segment settle with a time constant of at most 14.3 ns
       at every corner against 20 ns (wilo_osc datasheet, Bank bias). On
       the schematic, freq_settle is met at codes 0 and 127 at every
       corner (R22). At tt, code 0 held moves by 0.2 MHz from 20 to
       140 ns, and code 255 switched to code 0 runs within 0.1 MHz of
       code 0 held from 36 ns after the switch
       (the study Code switch and frequency creep).
   * - R17 The tuning bench reads the oscillator before it settles
     - band_low, band_high, code_step and their loaded and tolerance
       rows. Each code is held from the operating point for 1.6 ns, while
       the swing takes 5.7 to 20.8 ns to reach 80 percent.
     - High
     - Frequencies are means over a fixed count of periods at the end of
       a settled hold, each with its drift against the window before it.
     - The tuning bench's drift figure (tuning_drift) at every code.
     - Closed on the schematic. The tuning bench steps its 13 codes in
       one run from EN, each held a fixed count of periods by a sequencer
       in the bench, and measures the last 32 periods of each hold; the
       drift is at most 0.166 MHz (ss, 85 degrees Celsius) against 0.5 MHz
       (wilo_osc datasheet, Tuning). The superposed steps
       now agree with the measured carries within 0.58 MHz, where the
       fresh-start windows missed them by up to 9.9 MHz, and code_step is
       set by the bank's weights (R24). tuning_drift stays pending until
       the extracted oscillator meets it.
   * - R18 The copied bank units make every transient fourteen times
       slower
     - Every oscillator bench and the extracted sign-off. The bank's 311
       copies held 1,555 of the netlist's 1,600 PSP devices, and a
       simulated nanosecond of the schematic cost about 6 s of one core.
     - High
     - Scaled cells wilo_bank_w1 to wilo_bank_w16 for D0 to D4, drawn by
       one generator with the weight as a parameter, and one, two and four
       copies of the segment cell wilo_bank_w32 for D5 to D7 (R19).
     - The device count of the extracted bank and the cost of a simulated
       nanosecond in the run budget.
     - Closed. The extracted bank holds 113 MOS devices, one for each gate
       finger, against at most 128, and the schematic of wilo_osc holds
       132 MOS devices with 282 fingers. A simulated nanosecond of its
       schematic at tt costs 0.218 s of one core
       (studies/core/osc_cost.py and its report; run budget).
   * - R19 Fully scaled bits cannot hold the carry of D7
     - code_step at the top of the band, where the carry from code 127 to
       128 has about 0.6 of a step to spare.
     - High
     - D5, D6 and D7 drive one, two and four copies of the segment cell of
       weight 32, so each carry of D5 to D7 compares one segment with the
       31 weights below it. The cells of weight 1 to 16 hold more junction
       and wiring for each unit of weight than the segment, which put the
       carry at 1.83 steps on the first extraction, so the generator trims
       the segment's plate side by 0.14 um.
     - bank_carry at every corner and temperature, and code_step.
     - Closed for the bank. bank_carry is 1.04 to 1.08 steps at every
       corner against 0.5 to 1.5, with every cell trimmed (R24), and 0.92
       to 0.97 with the segment's trim alone. code_step is met on the
       settled schematic and waits for the extracted oscillator.
   * - R20 A bias resistor to VDD either settles slowly or draws current
     - core_current at the all-ones code, or freq_settle at code 0.
     - High
     - A thick-oxide pmos of 0.15 um for each unit of weight and 1.5 um
       long on each switch node, whose gate is the bit, so it conducts
       both ways while the bit is off and carries no current while it is
       on. A thin-oxide pmos would hold the node through a channel whose
       gate capacitance loads it, and the thick oxide loads it about four
       times less: on the cell's schematic at tt with 0.15 um bias devices,
       a thin-oxide pmos 5 um long gives a ratio of 2.03 and a thick-oxide
       one 1.5 um long 3.36 (the Bank unit study at fcf9a80). Neither bias device is narrower than 0.3 um, because the
       kit's generator draws a narrower device that the kit's deck
       refuses.
     - The bank bias bench for D0 and the segment (row bank_bias_settle),
       with its off-state Q, and core_current at the all-ones code.
     - Closed for the bank. The off-state Q is 19.3 to 34.6, and the
       bench's hand check holds the time constant to R times C and the Q
       to omega R C_j (1 + C_j / C_p) on the cell of weight 1
       (tests/test_bank_bias.py). The segment settles about 1.6 times
       slower than D0, so the cells do not share one time constant:
       a narrow pmos conducts more for each micrometre of width than a
       wide one.
   * - R21 A larger coil in place of the copies' wiring breaks code_step
     - code_step at the top of the band.
     - High
     - Keep the coil and close the budget with a fixed cap_cmim across
       the tank. By the tank bench on the new bank without it, 248 to
       364 fF meets tank_room and tank_need together, and wilo_osc holds
       two cap_cmim of 150 fF in antiparallel, CF1 and CF2.
     - tank_room, tank_need and code_step.
     - Half closed. tank_room (136.6 fF), tank_need (55.9 fF),
       tank_req (563 ohm) and tank_req_code0 (987 ohm) are met with the
       fixed capacitor in the tank bench, and the schematic of wilo_osc,
       which holds CF1 and CF2, covers the band at every corner on the
       settled tuning benches, loaded and at both ends of the inductance
       tolerance (wilo_osc datasheet, Tuning). The capacitor is not yet
       drawn in a layout of wilo_osc. code_step missed on the schematic
       because of the carries into D3 and D4, not the coil, and is met
       since the cells were trimmed (R24).
   * - R22 A settling row at the all-ones code cannot see the creep
     - freq_settle measured at code 255, where every switch node is
       clamped.
     - High
     - freq_settle runs at codes 0 and 127, with the off bits' switch
       nodes discharged at the start.
     - freq_settle, and the fault one_way_bias.
     - Closed on the schematic. The settling bench runs codes 0 and 127
       for 500 ns from EN from a powered-down operating point, where the
       switch nodes sit at VSS, and the frequency stays within 0.287 MHz
       of its final mean from 300 ns on at every corner against 1.0 MHz
       (wilo_osc datasheet, Settling). The fault one_way_bias, which
       restores the copied units' follower in every cell's schematic,
       fails the row on the schematic: 2.65 to 5.30 MHz at the six corners and
       temperatures, on a patched copy (wilo_osc datasheet, Faults of the
       block). The row stays pending until
       the extracted oscillator meets it.
   * - R23 The cost of a nanosecond does not close the CI budget
     - .ci/run on two cores, which took 47 min 47 s with the oscillator at
       schematic level.
     - Medium
     - The run budget is a tally of simulated nanoseconds, runs and the
       measured cost of a nanosecond.
     - The tally of the run budget and the time of .ci/run.
     - Half closed. The run budget is a tally from
       studies/budget/tally.py of a whole sign-off's run folders: 29,097
       simulated ns in 83 runs (build/signoff/local3). A first version of
       the benches took .ci/run to 63 min 10 s on two cores, so the holds
       of codes that only turn bits on, the settling bench's step and the
       bank bias bench's length and step were cut, and the tuning decks
       set ngspice's truncation tolerance back to its default, which the
       sequencer's XSPICE parts had lowered for the whole circuit
       (the study Time step, truncation tolerance and cost of the tuning bench). The tuning bench steps its codes
       within one run, only freq_settle makes runs of 500 ns, and the bias
       settling is measured on the bank alone. .ci/run on a clean clone of
       commit 95e79a5, pinned to two cores with nothing else on the
       machine, took 46 min 39 s, and 51 min 49 s at 19b9bc4 and 57 min
       1 s at 64584ea with the virtual-damping study's short form beside
       the sign-off and the same work, and 64 min 14 s at 25361cd with the
       trimmed bank; the run budget names what would bring the sign-off
       further within the plan.

   * - R24 The carries into D3 and D4 are too large for code_step
     - code_step and code_step_mismatch, at the codes 143 to 144 and 135
       to 136 of the band, found by the settled tuning bench.
     - High
     - Trim the plates of the cells of weight 1 to 16, as the generator
       already trims the segment's, so that each carry lies near one mean
       step: the cells of weight 1 and 2 read light and those of weight 8
       and 16 heavy, because each cell's switch junctions, bias devices
       and wiring do not scale with its plates. The generator trims the
       sides of weights 1 to 16 by +0.06, +0.07, +0.06, -0.02 and
       -0.07 um, beside the segment's -0.14 um. The cell of weight 1 is
       held to +0.06 um, because a larger plate on its switch takes
       bank_unit_q_on below 40, so D0 stays at about 0.9 mean steps.
     - studies/bank_unit/weights.py on both views, bank_carry, and
       code_step on the settled tuning bench.
     - Closed on the schematic. Before the trims, AC runs at 2.44 GHz
       put the carry into D3 at 1.49 mean steps on the schematic and 1.62
       on the extraction and into D4 at 1.75 and 1.89, and the settled
       tuning bench gave code_step/schematic of 4.03 to 5.31 MHz at the
       carry into D4. With the trims every carry into D1 to D7 lies within
       0.88 to 1.13 mean steps on the schematic and 0.81 to 1.14 on the
       extraction (the study Weights and carries of the bank), bank_carry
       is 1.04 to 1.08, and the settled tuning bench gives a largest step
       of 2.63 to 3.31 MHz, at the carry into D1, and 2.94 to 3.01 MHz in
       the five samples (wilo_osc datasheet, Bank cells and Tuning). The
       fault swapped_code_bits, which could not be caught while the row
       missed, is caught (wilo_osc datasheet, Faults of the block).
       code_step and code_step_mismatch stay pending until the extracted
       oscillator meets them.

Cases of the second review
--------------------------

These cases were found by reading the plan and the specification, and each
was checked by the hand calculation in its row or, for S3, by reading the
circuit. None of the blocks concerned is built yet, so no simulation could
show them. The rule that each adds is written into the description of its
block, and each stays on the pending list until a bench shows it.

.. list-table::
   :header-rows: 1
   :widths: 12 26 7 22 16 17

   * - Case
     - Failing case and hand check
     - Severity
     - Fix
     - Covered by
     - State
   * - S1 Bare tank ports
     - band_high with the comparator on the tank. 2.4835 GHz with 5 nH needs
       0.82 pF. A load of 50 fF a side adds 25 fF across the tank,
       3 percent, and lowers the frequency by 1.5 percent, so code 0 at
       2.490 GHz falls to 2.453 GHz.
     - High
     - OUTP and OUTN carry at most 50 fF each, the comparator's extracted
       input included. The load is charged to the capacitance budget, and
       every oscillator bench runs both unloaded and loaded.
     - The rows band_low_loaded and band_high_loaded of the tuning bench.
     - Open, pending as oscillator:spec:band_high_loaded and
       oscillator:spec:band_low_loaded. The tank bench runs code 0 with
       50 fF on each node, and the tank leaves 136.6 fF for the core at
       the worst corner (wilo_osc datasheet, Tank budget; row tank_room).
       The bench tuning_ends runs codes 0 and 255 with 50 fF on each tank
       node at every corner: on the schematic with the scaled bank and the
       fixed capacitor code 0 stays at 2.841 GHz or more and code 255 at
       2.280 GHz or less, so both loaded rows are met on the schematic
       (wilo_osc datasheet, Tuning; `signoff run signoff/oscillator.toml
       --only spec,faults` on the tree of 957a695).
   * - S2 Common-mode, tail and bias noise
     - phase_noise. With 20 MHz/mA of pushing, 0.55 nA/sqrt(Hz) of tail
       noise gives 11 Hz/sqrt(Hz) of frequency noise, or -102 dBc/Hz at
       1 MHz. A bias diode at a mirror ratio of 16 adds 16 times the tail's
       own thermal noise power. A differential ISF has no DC or even terms,
       so it scores this path as zero.
     - High
     - The phase-noise bench takes the ISF of every noise source between
       its own terminals over a full period, includes the tail, the bias
       diode and flicker noise, and sums the contributions.
     - The row phase_noise_per_source of the phase-noise bench.
     - Open, pending as oscillator:spec:phase_noise_per_source.
   * - S3 Comparator disabled after running
     - comparator_powerdown after a running period. The AC-coupled first
       inverter holds its input near the trip point after EN falls, so
       both of its transistors conduct far above 1 uA.
     - High
     - With EN low the first inverter's input is clamped to VSS, both
       inverters stay powered, and the clock is driven low.
     - The power-down bench measured after a running period.
     - Open, pending as comparator:spec:powerdown_after_run.
   * - S4 Inductance error
     - band_low, band_high and code_step at the ends of the inductance
       tolerance. The bank tunes 15 percent, the capacitor corners take
       10 percent and the band 3.4 percent, which leaves 0.8 percent of
       frequency each way, or 1.6 percent of inductance.
     - High
     - The inductor model carries a stated tolerance that covers the
       closed-form model and the leads. The band and step rows run at both
       ends of it, and the bank's range and segmentation are sized for
       them.
     - The row band_inductance_tolerance of the tuning bench.
     - Open, pending as oscillator:spec:band_inductance_tolerance. The
       inductor model carries the tolerance as its parameter ltol, which a
       bench sets to -0.05 or +0.05 (tests/test_inductor_model.py checks
       that it moves the inductance by 5 percent in ngspice). The tank
       bench runs code 0 at +0.05 and the all-ones code at -0.05, and the
       budget closes at both with 32.6 and 23.1 fF to spare, and on the
       schematic codes 0 and 255 cover the band at both ends with a
       largest step of 3.23 MHz (wilo_osc datasheet, Tank budget and
       Tuning; rows tank_room, tank_need and band_inductance_tolerance).
   * - S5 Unloaded clock output
     - clock_swing, duty_cycle and comparator_current with a real load. A
       1.08 V swing into 100 fF within a 201 ps half period needs 0.54 mA
       on average, and C V f at 2.4835 GHz is 0.3 mA of supply current.
     - High
     - The comparator's port table states the largest clock load, and the
       clock bench drives it for clock_swing, duty_cycle and
       comparator_current.
     - The row clock_loaded of the clock bench.
     - Open, pending as comparator:spec:clock_loaded.

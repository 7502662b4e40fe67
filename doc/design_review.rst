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
       schematic no code lies in the band, so code_step fails over the
       empty set, and the gaps of the superposition are 2.9 to 21.0 MHz
       (wilo_osc datasheet, Tuning). Until R16 is fixed, the steps that a
       1.6 ns window reads also depend on how the oscillator starts.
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
     - Open. The phase-noise bench is not built.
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
     - Open. The phase-noise bench is not built.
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
     - Open. The eight-bit bank wilo_bank is built from a unit of ratio
       1.75 to 2.11 (R14), and with the coil's model it reaches
       2.4835 GHz at code 0 with room for 145.0 fF of the core and
       2.400 GHz at the all-ones code once the core adds 39.0 fF, at every
       corner with the inductance at the matching end of its tolerance and
       the load at code 0. Its mean step is at most 1.51 fF, 2.5 MHz at
       the top of the band (wilo_osc datasheet, Tank budget; rows
       tank_room, tank_need and bank_carry, .ci/run at 05ba388). The band
       and step rows wait for the tuning bench.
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
     - An nmos-biased unit of about 1.6 um plates and a 1.2 um switch,
       whose ratio of about 2.6 the hand budget allows while the pairs,
       wiring and fixed capacitor stay within about 0.4 pF, and a layout
       that keeps the wiring of each unit well below the library's 1.5 fF.
     - studies/bank_unit/explore.py and its report, and the rows
       bank_unit_q_on and bank_unit_ratio of signoff/oscillator.toml on
       the extracted wilo_bank_unit.
     - Open. The extracted unit, re-sized to 1.7 um plates and a 1.4 um
       switch by studies/bank_unit/layout_sweep.sh, meets bank_unit_q_on
       (least 41.6 at ss and 85 degrees Celsius) and reaches a ratio of
       1.75 to 2.11, which stays pending with its best figure. The tank
       budget closes with this ratio, because the bank's wiring takes the
       place of a fixed capacitor (wilo_osc datasheet, The extracted unit
       and Tank budget). The row carries three attempts as out of reach
       (studies/bank_unit/attempts), so the sign-off prints it as unmet
       and recorded.

   * - R15 The bank's wiring holds a quarter of the tank
     - band_high at code 0. The TopMetal buses that join the plates of
       256 units run about 200 um up each of 16 columns, and Magic's
       extraction gives 199 fF between P and N with both buses on
       TopMetal1, about a quarter of the tank at code 0.
     - Medium
     - The buses of a column change between TopMetal1 and TopMetal2 from
       column to column (131 fF between P and N, with 200 and 225 fF to
       VSS), and the tank needs no fixed capacitor. The bank is extracted
       with capacitance only, because Magic's resistance extraction of the
       whole bank did not finish in 20 minutes, so its R_eq is corrected
       by hand for the units' and buses' wiring resistance.
     - The rows tank_room and tank_need of the tank bench.
     - Open. The budget closes with 42.2 and 65.4 fF to spare
       (wilo_osc datasheet, Bank and Tank budget). A tighter floorplan with
       shorter buses would return some of the tank to the bank.
   * - R16 The bank's off state creeps and switches slowly
     - band_low, band_high, code_step and code_step_mismatch, and any
       code change while the oscillator runs. Each switch node of a unit
       that is off is held only by an nmos follower from VDD, which
       conducts one way, so the tank's swing on the node pumps it up like
       a peak detector and its junction capacitance falls for as long as
       the oscillator runs. On the schematic at tt and 27 C, code 0 held
       from the operating point runs at 3.842 GHz 2 ns after the start and
       4.017 GHz at 58 ns, and code 255 at 2.608 and 2.613 GHz. The switch
       node of a unit that turns off stays within 20 mV of VSS for at least
       6 ns and reaches 0.87 V only after about 16 ns: code 255 switched to
       code 0 runs at 3.248 GHz 6 ns after the switch and 3.908 GHz 54 ns
       after it. Where the delay of the first 6 ns comes from, the gate's
       fall or the follower, was not measured.
     - High
     - Not fixed in this issue. A two-way bias of the off state, such as
       a pmos in triode to VDD on each switch node, would hold the node's
       mean instead of its trough and recharge it after a switch. It
       changes the unit's layout, ratio and Q.
     - studies/core/code_switch.py and its report.
     - Open. The tuning benches hold each code from the operating point
       and measure 0.6 to 1.6 ns after the start, so their figures are
       those of a freshly enabled oscillator, as in duty-cycled use, and
       not of one that has run for long (wilo_osc datasheet, Tuning).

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
       50 fF on each node, and the tank leaves 145.0 fF for the core at
       the worst corner (wilo_osc datasheet, Tank budget; row tank_room).
       The bench tuning_ends runs codes 0 and 255 with 50 fF on each tank
       node at every corner: on the schematic code 0 stays at
       3.528 GHz or more, and code 255 at 2.502 GHz or
       more misses band_low_loaded as band_low is missed (wilo_osc
       datasheet, Tuning; the sign-off run in .ci/run on a clean clone of
       4915dac).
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
       budget closes at both with 42.2 and 65.4 fF to spare
       (wilo_osc datasheet, Tank budget; rows tank_room and tank_need).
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

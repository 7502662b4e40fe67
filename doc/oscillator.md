# wilo_osc

wilo_osc is a complementary cross-coupled LC oscillator at 2.4 GHz. The tank is the kit's inductor2 between OUTP and OUTN with a fixed cap_cmim capacitor and an eight-bit bank of switched cap_cmim units. An NMOS tail mirrors the reference current on IBIAS, and a tail capacitor shunts its noise near 2f0. The block is not built yet. Its coil and the coil's model are built, and this page also holds the rules that the rest of its design and benches must keep.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.2 V |
| VSS | supply | Ground and substrate |
| EN | input | High enables the oscillator |
| IBIAS | input | Reference current from the platform |
| D0 to D7 | input | Cap-bank code, D7 is the most significant bit, a high bit adds capacitance |
| OUTP, OUTN | output | Tank nodes, each loaded by at most 50 fF |

## Load on the tank

OUTP and OUTN each carry at most 50 fF to VSS, which includes the comparator's extracted input and the wiring to it. This load is charged to the tank's capacitance budget like the pairs, the coil and the bank. Every oscillator bench runs twice, unloaded and with 50 fF on each tank node, so that the band edges, the code step, the phase noise and the start-up time hold for both.

## Inductance tolerance

The coil's lumped model comes from closed-form expressions, and Magic extracts no inductance of the leads to the core and the bank. The model therefore carries a tolerance of plus and minus 5 percent on the inductance, which covers a few percent of model error and about 0.1 nH of leads. The band and code-step rows run at both ends of this tolerance, and the bank's range and segmentation are sized so that both ends still cover 2.400 to 2.4835 GHz at every corner.

## Phase noise

The phase-noise bench takes the impulse sensitivity function of every noise source between its own terminals over a full period, not only across the tank. The tail, the bias diode and the flicker noise of every device are among the sources, and their contributions are summed. A common-mode injection has DC and even terms that a differential injection cannot show, and these carry flicker noise and tail noise near 2f0 into phase noise.

## Coil

The coil is the kit's inductor2 PCell, an octagonal spiral on TopMetal2 with its leads brought out on TopMetal1. layout/inductor2.py draws it with `klayout -b -r` from the geometry in layout/coil.json, extends each lead by a 10 x 10 um TopMetal2 pad outside the IND marker, and places a ptap ring 5 um outside the coil and its pads. The cell is wilo_coil.

| Port | Description |
|---|---|
| LA, LB | The two ends of the spiral, on the TopMetal2 pads |
| VSS | Substrate under the coil, on the ptap ring's Metal1 |

| Parameter | Value |
|---|---|
| Width w | 10 um |
| Space s | 2.1 um |
| Inner diameter d | 160 um |
| Turns nr_r | 4 |
| Outer diameter of the spiral | 252.6 um |
| Cell, ring included | 324.24 x 335.24 um, 108,700 um2 |

signoff/oscillator.toml checks wilo_coil with the kit's DRC deck, and its LVS with the kit's KLayout deck, which recognises inductor2. Magic cannot extract an inductor, so the cell's extracted netlist (build/extracted/wilo_coil.spice) is written from the model by models/wilo_coil.tcl: the model with its oxide and substrate branches drawn out as elements, and the capacitance of the two pads. It holds 134 fF of capacitance against the 101 fF that Magic finds on the coil's metal, and the sign-off requires at least half of Magic's figure. In `signoff run signoff/oscillator.toml`, run by .ci/run on a clean clone of commit 3f644f4, the coil passes drc, lvs and pex, and the configuration ends SIGNOFF OPEN because the rest of the oscillator is not built.

## Inductor model

The kit has no inductor model, and no field solver is installed. tcl/wilo/inductor.tcl therefore writes a lumped model of inductor2 from closed-form expressions, and every figure of this section is a figure of that model, not of a measurement or a field solution. `make models` writes it to build/models/inductor2.spice as a subcircuit named inductor2, with the kit symbol's ports (p, m and the substrate) and parameters (w, s, d, nr_r). The subcircuit evaluates the same expressions from its parameters, so a bench can change the geometry. The parameter ltol moves the inductance by a fraction, and a bench sets it to -0.05 or +0.05 for the two ends of the model's stated tolerance of plus and minus 5 percent.

The model is the usual pi model: the inductance L in series with the resistance R between the ports, the underpass capacitance across them, and at each port half of the oxide capacitance in series with the substrate's resistance and capacitance in parallel.

| Element | Expression | Source |
|---|---|---|
| Inductance | L = K1 mu0 n^2 d_avg / (1 + K2 rho), with K1 = 2.25 and K2 = 3.55 for an octagon, d_avg the mean of the inner and outer diameters and rho their difference over their sum | Simple Accurate Expressions for Planar Spiral Inductances (Mohan, Hershenson, Boyd and Lee), Section II, the modified Wheeler expression and its table of coefficients |
| Second estimate of the inductance | L = mu0 n^2 d_avg c1 / 2 (ln(c2 / rho) + c3 rho + c4 rho^2), with c1 = 1.07, c2 = 2.29, c3 = 0 and c4 = 0.19 for an octagon | The same paper, Section III, the current-sheet expression |
| Conductor length | l = 8 tan(pi / 8) d_avg n, the perimeter of an octagon at the mean diameter | Geometry |
| Series resistance | R = rho_m l / (w delta (1 - exp(-t / delta))), with delta = sqrt(rho_m / (pi f0 mu0)), rho_m = R_sheet t (1 + TCR (T - 27 C)), R_sheet = 11 mohm per square and t = 3 um | Physical Modeling of Spiral Inductors on Silicon (Yue and Wong), Section II, for the skin effect; the kit's Magic extraction rules for TopMetal2's sheet resistance; the kit's resistor model library (subcircuit Rparasitic) for TCR = 3.53e-3 per kelvin |
| Oxide capacitance | C_ox = 3.233 aF/um2 times l w, plus 31.175 aF/um along the outer edge of the outer turn and the inner edge of the inner turn, half at each port | Yue and Wong, Section II; the kit's Magic extraction rules for TopMetal2's area and perimeter capacitance to substrate |
| Underpass capacitance | C_s = (n - 1) w^2 times 12.965 aF/um2 | Yue and Wong, Section II; the kit's Magic extraction rules for TopMetal2 over TopMetal1 |
| Substrate | C_sub = eps_si l w / h and R_sub = rho_sub h / (l w), halved and doubled at each port, with rho_sub = 50 ohm cm and h = 100 um | Yue and Wong, Section II. The resistivity and depth are assumptions of this model and were not checked against the kit |

The temperature enters through the resistance alone. The subcircuit gives R1 its value at 27 degrees Celsius and a linear temperature coefficient fitted through 27 and 85 degrees Celsius, so it is exact at both and 0.16 percent above the closed form at 0 degrees Celsius.

### Figures of the chosen coil

The figures are those of the model at 2.44 GHz, with the substrate grounded and the ports driven differentially. L and R are the reactance over omega and the resistance of that impedance, so the oxide and substrate branches are included.

| Temperature | ltol | L (nH) | R (ohm) | Q | Self-resonance (GHz) |
|---|---|---|---|---|---|
| 0 C | -0.05 | 4.993 | 6.327 | 12.10 | 22.88 |
| 0 C | 0 | 5.259 | 6.391 | 12.62 | 22.30 |
| 0 C | +0.05 | 5.526 | 6.458 | 13.12 | 21.76 |
| 27 C | -0.05 | 4.993 | 6.746 | 11.35 | 22.88 |
| 27 C | 0 | 5.259 | 6.810 | 11.84 | 22.29 |
| 27 C | +0.05 | 5.526 | 6.878 | 12.32 | 21.76 |
| 85 C | -0.05 | 4.992 | 7.625 | 10.04 | 22.87 |
| 85 C | 0 | 5.258 | 7.691 | 10.48 | 22.29 |
| 85 C | +0.05 | 5.525 | 7.760 | 10.91 | 21.76 |

The coil alone gives a parallel resistance Q omega L of 845 ohms at 85 degrees Celsius and 955 ohms at 27 degrees Celsius, before the bank's losses and the core's load are added. The series inductance is 5.194 nH by the modified Wheeler expression and 5.176 nH by the current-sheet expression, 0.35 percent apart. The series resistance is 6.077 ohm at 2.44 GHz and 3.008 ohm at DC (27 degrees Celsius). These figures come from `make models`, which prints them, at commit 3f644f4 on 2026-12-25.

Three comparisons check the model:

- tests/test_inductor_model.py works out the modified Wheeler expression by hand for this coil (d_out = 252.6 um, 5.1943 nH) and requires the model within 1 percent, and the current-sheet estimate within 5 percent.
- The same test runs ngspice on the written subcircuit at 2.44 GHz and over 1 to 100 GHz, at 27 and 85 degrees Celsius, and requires L within 1 percent, Q within 2 percent and the self-resonance within 2 percent of the closed form. At 27 degrees Celsius ngspice gives 5.2590 nH, Q = 11.839 and 22.26 GHz against 5.2590 nH, 11.839 and 22.29 GHz (`pytest -s tests/test_inductor_model.py`, 2026-12-25), so a factor of 2 or a resistance in the wrong branch shows. A second run checks that ltol = 0.05 moves the inductance by 5 percent.
- For the PCell's smallest geometry (w = 2 um, s = 2.1 um, d = 15.48 um, one turn) the kit's PCell states an estimate of 33.3 pH, and the model gives 35 pH.

The tolerance of plus and minus 5 percent covers the difference between the two expressions, a few percent of error that Mohan and others give for the modified Wheeler expression, and about 0.1 nH of leads to the core and the bank that no extraction gives. The substrate branch is the weakest part of the model, because the kit gives no substrate parameters, and it sets much of the loss at 85 degrees Celsius.

The model's tests refuse a width below 2.0 um, a space below 2.1 um, an inner diameter below the PCell's own minimum for the width, space and turns, a turn count that is not a whole number of at least 1, a garbled number and the made-up kit name nokit, each with a message that names the rule.

## Tank budget, first pass

The tank must reach 2.4835 GHz with code 0 at ss (capacitors 10 percent high), with the inductance at the high end of its tolerance and 50 fF on each tank node, and 2.400 GHz with the all-ones code at ff (capacitors 10 percent low), with the inductance at its low end and no load. With the series inductance of 5.194 nH from the coil's model, these two ends ask for:

| End | Condition | Total differential capacitance |
|---|---|---|
| Code 0 | ss, L = 5.454 nH, 25 fF of load across the tank | at most 0.753 pF, so at most 0.662 pF of the tank's own at tt |
| All-ones code | ff, L = 4.934 nH, no load | at least 0.891 pF, so at least 0.990 pF at tt |

The bank must therefore swing at least 0.328 pF at tt. Over 255 steps that is a step of 1.29 fF, or 2.34 MHz at 2.4835 GHz with the capacitors at their high end, which meets the 4.0 MHz of the code_step row with room for carry errors and mismatch. The bank's off capacitance and the rest of the tank (the pairs, the coil, the wiring and a fixed capacitor) share the 0.662 pF of code 0:

| Part | Differential capacitance at tt | Source |
|---|---|---|
| Coil | 9.8 fF | The model's self-resonance of 22.3 GHz with 5.194 nH |
| Load | 0 or 25 fF | 50 fF on each tank node |
| Pairs, wiring and fixed capacitor | R | Not sized yet |
| Bank, all off | at most 0.662 pF minus R | |
| Bank, all on | the off capacitance plus at least 0.328 pF | |

The bank's on-to-off ratio must then be at least 1.63 if R is 0.14 pF, 1.71 if R is 0.20 pF, 1.91 if R is 0.30 pF and 2.25 if R is 0.40 pF. These figures are a hand calculation from the model's inductance, with each corner taken as 10 percent on every capacitance and the coil's own capacitance left at its tt value. The sizing code of the core replaces R with its own figure.

## Bank unit

The bank unit of the primitive library reaches an on-to-off ratio of 1.65 in the l array and a quality factor of about 31 with every bit off, where the ratio of the unit's schematic is about 3. The layout adds about 1.5 fF of wiring to each unit, and the distributed capacitance of the rhigh bias resistors loads the switch nodes. At 2.48 GHz an rhigh resistor behaves as a distributed RC line, whose first few micrometres set its loss whatever its length, so it also sets the unit's Q with the bit off.

studies/bank_unit/explore.py sweeps the unit's schematic with the kit's models at 2.48 GHz, at tt and at ss and ff with 0 and 85 degrees Celsius, and writes studies/bank_unit/report.md. Besides the rhigh bias it tries two MOS biases, in which each switch node is pulled to VSS through a small sg13_lv_nmos while the bit is on, and pulled up while the bit is off either by a long sg13_lv_pmos whose gate is G (pmos bias) or by an sg13_lv_nmos source follower from VDD whose gate is GB (nmos bias). The least figures over the five corners are:

| Unit | MIM side | Switch W | Ratio | Q, bit on | Q, bit off | Step on minus off |
|---|---|---|---|---|---|---|
| Library unit, rhigh bias | 2.2 um | 3.0 um | 2.85 | 61.6 | 5.4 | 2.2 to 2.9 fF |
| rhigh bias | 1.6 um | 1.0 um | 2.67 | 34.9 | 3.2 | 1.2 to 1.5 fF |
| pmos bias | 1.8 um | 1.5 um | 2.01 | 43.3 | 40.7 | 1.2 to 1.6 fF |
| pmos bias | 2.2 um | 3.0 um | 2.18 | 61.6 | 48.3 | 1.9 to 2.5 fF |
| nmos bias | 1.6 um | 1.2 um | 2.57 | 42.7 | 461 | 1.1 to 1.7 fF |
| nmos bias | 1.7 um | 1.4 um | 2.65 | 44.9 | 484 | 1.3 to 1.9 fF |
| nmos bias | 2.2 um | 2.0 um | 3.29 | 39.9 | 518 | 2.4 to 3.4 fF |

Three things follow. The rhigh bias shows its ratio only because its resistors absorb part of the switch nodes' capacitance, and that costs a Q of 3 to 8 with the bit off. At code 0 the whole bank is off, so such a bank would lower the tank's R_eq far more than the coil does. The pmos bias keeps the Q with the bit off, but its conducting channel loads the switch nodes and halves the ratio. The nmos bias sits in weak inversion once the node has risen to about VDD minus a threshold, so it loads the node least: its Q with the bit off is above 450, and its product of (ratio - 1) and the on-state Q is 87 to 141, against 38 to 109 for the pmos bias.

A ratio of 3 with an on-state Q of 40 is reached by the nmos bias with 2.2 um plates and a 2.0 um switch (3.29 and 39.9), but that unit steps by 2.4 to 3.4 fF, where eight bits over the budget's 0.328 pF need about 1.3 fF. At that step (1.6 to 1.7 um plates) the least ratio is 2.57 to 2.65 with an on-state Q of 43 to 45, which the hand budget above allows as long as the pairs, wiring and fixed capacitor stay within about 0.4 pF. The next step is therefore an nmos-biased unit of about 1.6 um plates and a 1.2 um switch, measured on its extracted layout at tt, ff and ss. Its layout must keep the wiring of each unit well below the 1.5 fF of the library's, which would otherwise bring the ratio back under 2. Note that the kit's Magic generator draws no cap_cmim smaller than 2.0 um a side (its lmin and wmin), and the library's unit cell refuses a smaller plate for that reason, so plates of 1.6 to 1.7 um must be drawn by the project's own code and checked by the kit's deck. With 2.0 um plates and the nmos bias the unit steps by 2.5 fF at tt and 2.8 fF at ss (the same sweep, with a 1.6 um switch), so the largest step at 2.4835 GHz would be about 4.6 MHz, above the 4.0 MHz of the code_step row. These figures are of the schematic alone, from `python3 studies/bank_unit/explore.py --report studies/bank_unit/report.md` at commit ada9cc0 on 2026-12-25, and the extracted unit, the eight-bit bank and the loaded R_eq are not built yet.

### The extracted unit

wilo_bank_unit is the first layout of the nmos-biased unit, drawn by tcl/wilo/bankunit.tcl with 1.6 um plates and a 1.2 um switch. Its plates are drawn by the kit's Magic generator with the generator's own minimum lowered to the 1.14 um of MIM.a, and the kit's deck passes them.

| Port | Description |
|---|---|
| P, N | Top plates of C1 and C2, on TopMetal1 |
| G | High turns the bit on, on Metal3 |
| GB | High while the bit is off, on Metal3 |
| VDD | Drains of the pull-up followers, on Metal3 |
| VSS | Substrate tie and the pull-down sources, on Metal1 |

| Device | W/L (um) | Between |
|---|---|---|
| C1, C2 | 1.6 x 1.6 cap_cmim | P and A, N and B |
| M | 1.2/0.13 | A and B, gate G |
| MDA, MDB | 0.3/2 | A or B and VSS, gate G |
| MUA, MUB | 0.3/5 | VDD and A or B, gate GB |

The plates stand side by side above the switch, and metal5 straps join their bottom plates to the switch's nodes. The nodes run down to the bias devices 2 um apart, because any capacitance between A and B adds to the unit's capacitance with the bit off. A first layout of this session, not kept, ran them 0.31 um apart and gave a ratio of 1.79 at tt, against 1.97 for the layout kept. The cell is 148.6 um2.

benches/bank_unit.sp drives one unit on and one off with 0.5 V in antiphase around 0.6 V and takes C and Q of the admittance into P at 2.48 GHz, on the extracted netlist with wiring resistance. The rows bank_unit_q_on (at least 40) and bank_unit_ratio (at least 3) of signoff/oscillator.toml hold it to the design review's target at every corner and at 0 and 85 degrees Celsius:

| Corner | C on (fF) | C off (fF) | Ratio | Q on |
|---|---|---|---|---|
| tt, 0 C | 2.288 | 1.160 | 1.97 | 53.2 |
| tt, 85 C | 2.288 | 1.194 | 1.92 | 46.3 |
| tt, 27 C | 2.288 | 1.163 | 1.97 | 51.2 |
| ff, 0 C | 2.096 | 1.117 | 1.88 | 60.2 |
| ff, 85 C | 2.096 | 1.227 | 1.71 | 52.1 |
| ss, 0 C | 2.479 | 1.204 | 2.06 | 46.3 |
| ss, 85 C | 2.479 | 1.213 | 2.04 | 40.2 |

The on-state Q meets its target with 0.25 to spare at ss and 85 degrees Celsius. The ratio misses 3 at every corner and stays on the pending list (R14), with 1.71 as its least figure. A third layout of this session, also not kept, left the switch's source and drain strips on Metal1 alone, as the generator's Metal2 over both strips adds about 0.3 fF between A and B in Magic's extraction of the bare switch. It raised the ratio to 1.74 to 2.11 but lowered the on-state Q to 39.8 at ss and 85 degrees Celsius, under its target, so the kept layout has the Metal2. With the bit off the unit's Q is 696 to 1471, against about 31 for the library's l bank as a whole. The extracted unit holds about 0.6 fF more with the bit off than its schematic (0.572 fF at tt in tests/test_bank_unit_hand.py, which also checks the on-state capacitance of the schematic, 2.047 fF, against 2.048 fF from the kit's 1.5 fF/um2 and 0.04 fF/um). The ratio of 1.71 to 2.06 is within the 1.63 to 2.25 that the hand budget asks for only if the rest of the tank stays small, so the next steps are a unit layout with less wiring on A and B, and the eight-bit bank built from it. The ratio and Q columns at 0 and 85 degrees Celsius come from `signoff run signoff/oscillator.toml` run by .ci/run on a clean clone of commit b18c260, on 2026-12-25, and every CI run prints them again. The capacitances and the row at 27 degrees Celsius come from `signoff sim signoff/oscillator.toml bank_unit --corner CORNER --at temp=T` on the same layout.


# WILO primitive library

The primitive library holds the matched devices that the oscillator and the comparator are built from. Every cell is drawn by a Magic Tcl generator in the wilo package, placed inside its own guard ring, and labelled on metal in the top cell. Each cell also has an xschem schematic and symbol under xschem/, drawn apart from the generator, whose exported netlist is the reference for LVS.

This page covers the guard rings, the matched MOS pairs and the cascode mirrors. The switched cap_cmim arrays and the npn13G2 pairs are not built yet and stay on the pending list.

## Calling the generators

Start Magic with the kit's start-up file and put the project's tcl folder on the package path:

```
TCLLIBPATH=$PWD/tcl magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
```

Then load the package and build a cell into a GDS file:

```
package require wilo
wilo::pair::cell n s build/gds
wilo::ring::cell p m build/gds
wilo::mirror::cell l build/gds
wilo::build my_pair build/gds ihp-sg13g2 {wilo::pair::draw p 5.0 0.25 8}
```

`wilo::pair::cell TYPE SIZE ?OUTDIR? ?KIT?`, `wilo::ring::cell TYPE SIZE ?OUTDIR? ?KIT?` and `wilo::mirror::cell SIZE ?OUTDIR? ?KIT?` build the library's cells. `wilo::pair::draw TYPE W L FINGERS` draws a pair of any size inside the current cell, where W is the finger width in um, L the gate length in um and FINGERS the even number of fingers of each device. `wilo::mirror::draw W MIRROR_L CASCODE_L REFERENCE RATIO` draws a mirror whose reference side has REFERENCE two-finger units (1 or 2) and whose output has RATIO times as many. A parameter below the kit's rules, an unknown kit or a pair that fits no guard ring stops the generator with a message, and no GDS is written. The kit's rule values are kept in tcl/wilo/rules.tcl, each with its rule name and its section of the SG13G2 Layout Rules.

## Guard rings

A ptap ring (p) surrounds NMOS devices and is tied to the substrate. An ntap ring (n) surrounds PMOS devices, and NWell covers the ring and everything inside it. Both rings carry one port, B, on Metal1.

| Cell | Tap | Clear inside (um) | Outside (um) | Area (um2) |
|---|---|---|---|---|
| wilo_ring_p_s | ptap, 0.46 um | 16.0 x 8.0 | 16.98 x 8.98 | 152.5 |
| wilo_ring_p_m | ptap, 0.46 um | 20.0 x 8.0 | 20.98 x 8.98 | 188.4 |
| wilo_ring_p_l | ptap, 0.46 um | 34.0 x 8.0 | 34.98 x 8.98 | 314.1 |
| wilo_ring_n_s | ntap, 0.46 um | 16.0 x 8.0 | 17.40 x 9.40 | 163.6 |
| wilo_ring_n_m | ntap, 0.46 um | 20.0 x 8.0 | 21.40 x 9.40 | 201.2 |
| wilo_ring_n_l | ntap, 0.46 um | 34.0 x 8.0 | 35.40 x 9.40 | 332.8 |

The tap is 0.46 um wide, one row of contacts with the kit's Activ enclosure on both sides. NWell extends 0.24 um beyond the ntap (NW.e). A pair takes the smallest ring whose clear area holds its row with 0.6 um to spare on every side.

The sign-off's LVS refuses a cell whose schematic holds no device, and a guard ring holds none. Each ring is therefore checked by checks/ring_check.py in place of LVS, which requires one closed tap and one closed Metal1 loop joined by contacts, the label B on that metal, the right implant or well, and no gate. This item stays on the pending list with a reason that starts with 'tool:'.

## Matched pairs

Each pair holds devices A and B with a common source S. The devices are built of two-finger units in one row, ordered A B B A, so both devices share one centroid whenever each has an even number of units. A dummy unit at each end of the row has its gate, drain and source tied to the bulk through the guard ring. The source and drain buses run on Metal3 across the row, DA above S and DB below it, so the two drains are mirror images. Gate A is picked up above the row and gate B below it.

| Port | Description |
|---|---|
| DA, DB | Drains of devices A and B |
| GA, GB | Gates of devices A and B |
| S | Common source |
| B | Bulk, the guard ring |

| Cell | Device | W of each device | L | Fingers of each device | Units of each device | Ring | Area (um2) |
|---|---|---|---|---|---|---|---|
| wilo_pair_n_s | sg13_lv_nmos | 20 um | 0.50 um | 4 of 5 um | 2 | wilo_ring_p_s | 152.5 |
| wilo_pair_n_m | sg13_lv_nmos | 40 um | 0.13 um | 8 of 5 um | 4 | wilo_ring_p_m | 188.4 |
| wilo_pair_n_l | sg13_lv_nmos | 80 um | 0.13 um | 16 of 5 um | 8 | wilo_ring_p_l | 314.1 |
| wilo_pair_p_s | sg13_lv_pmos | 20 um | 0.50 um | 4 of 5 um | 2 | wilo_ring_n_s | 163.6 |
| wilo_pair_p_m | sg13_lv_pmos | 40 um | 0.13 um | 8 of 5 um | 4 | wilo_ring_n_m | 201.2 |
| wilo_pair_p_l | sg13_lv_pmos | 80 um | 0.13 um | 16 of 5 um | 8 | wilo_ring_n_l | 332.8 |

The three sizes span the oscillator's cross-coupled pairs, which are 20 to 80 um wide at lengths from the minimum to 0.5 um. The small pair is drawn at 0.5 um, because at that length its random offset meets the 2 mV stretch row.

### Offset

The systematic offset is measured on the extracted netlist with wiring resistance. Both devices of a pair are diode-connected and fed 10 uA per um of device width (200, 400 and 800 uA for s, m and l), with S and B at VSS for NMOS and at VDD for PMOS. The offset is V(GA) minus V(GB) at these equal currents.

| Cell | tt, 27 C (uV) | ff, 0 C (uV) | ss, 85 C (uV) |
|---|---|---|---|
| wilo_pair_n_s | -18.37 | -18.33 | -18.47 |
| wilo_pair_n_m | -12.69 | -12.69 | -12.69 |
| wilo_pair_n_l | -12.79 | -12.79 | -12.79 |
| wilo_pair_p_s | 19.12 | 19.13 | 19.18 |
| wilo_pair_p_m | 13.10 | 13.16 | 13.08 |
| wilo_pair_p_l | 13.17 | 13.24 | 13.14 |

The largest magnitude is 19.18 uV against the specification's 200 uV. The random offset of wilo_pair_n_s over the 20 fixed-seed mismatch samples at tt has a standard deviation of 1.64 mV against the 2.0 mV stretch row. Pelgrom's law with the kit's coefficient of 3.9 mV um gives 1.74 mV for this pair.

Every figure in this section comes from `signoff run signoff/primitives.toml` (signoff 1.6c) run by .ci/run on a clean clone of commit ded96ff, on 2026-12-24.

## Cascode mirrors

Each mirror is an sg13_lv_nmos low-voltage cascode mirror. M1 (reference) and M2 (output) form the mirror, and their gates sit on IREF. M3 and M4 are the cascode devices above them, with their gates on VCAS. The drain of M3 is IREF, so the reference is a diode across the stack, and the drain of M4 is IOUT.

| Port | Description |
|---|---|
| IREF | Reference current input, the drain of M3 and the gates of M1 and M2 |
| IOUT | Output current, the drain of M4 |
| VCAS | Cascode gate bias |
| VSS | Sources of M1 and M2 and the ptap guard ring |

Every device is built of two-finger units of 5 um fingers, so one unit is 10 um wide. The mirror row (M1, M2) is drawn at L = 1.0 um and the cascode row (M3, M4) above it at L = 0.5 um. In each row the reference units sit symmetrically about the centre between the output units, so both sides share one centroid, and a dummy unit ends the row on each side. The sources of the mirror row run straight down into the ptap ring, which is VSS.

| Cell | Reference units | Output units | Ratio | Mirror W/L (M1, M2) | Cascode W/L (M3, M4) | IREF | Lowest output | VCAS | Outside (um) | Area (um2) |
|---|---|---|---|---|---|---|---|---|---|---|
| wilo_mirror_s | 2 | 2 | 1:1 | 20/1.0, 20/1.0 | 20/0.5, 20/0.5 | 50 uA | 0.33 V | 0.65 V | 22.54 x 16.24 | 366.05 |
| wilo_mirror_m | 2 | 8 | 1:4 | 20/1.0, 80/1.0 | 20/0.5, 80/0.5 | 50 uA | 0.33 V | 0.65 V | 43.30 x 16.24 | 703.19 |
| wilo_mirror_l | 1 | 16 | 1:16 | 10/1.0, 160/1.0 | 10/0.5, 160/0.5 | 100 uA | 0.47 V | 0.88 V | 67.52 x 16.24 | 1096.5 |

The l mirror has the oscillator's bias ratio of 16: 100 uA into it gives the 1.6 mA tail of the plan's schematic sketch (WILO architecture, Oscillator, Sizing). The m mirror (1:4) and the s mirror (1:1) are for smaller bias branches, such as the mirrored tail of the limiting comparator, whose current the plan does not fix yet. The lowest output voltage is the output at which the mirror was measured and M1 and M2 still have at least 50 mV beyond their saturation voltage at tt, ff and ss in the operating point of the schematic (tests/test_mirror_hand.py).

### Ratio error

The ratio error is the output current against the ratio times IREF, minus one, measured on the extracted netlist with wiring resistance. IREF comes from an ideal source, VCAS and the output voltage from ideal sources.

| Cell | tt, 27 C (%) | ff, 0 C (%) | ss, 85 C (%) |
|---|---|---|---|
| wilo_mirror_s | -0.323 | +0.349 | -0.503 |
| wilo_mirror_m | -0.336 | +0.333 | -0.517 |
| wilo_mirror_l | -0.281 | +0.447 | -0.642 |

The largest magnitude is 0.642 % against the specification's 1 %. The bench also prints the error with the output at the 1.2 V supply, which the specification does not limit:

| Cell | tt, 27 C (%) | ff, 0 C (%) | ss, 85 C (%) |
|---|---|---|---|
| wilo_mirror_s | +2.20 | +3.28 | +2.08 |
| wilo_mirror_m | +2.19 | +3.27 | +2.07 |
| wilo_mirror_l | +1.27 | +2.35 | +0.99 |

This is a limitation of the fixed cascode bias. At the lowest output voltage M3 and M4 both run in triode with almost the same drain voltage, so the drains of M1 and M2 match. As the output rises M4 saturates, the drain of M2 rises above that of M1, and the output conductance of M2 adds up to 3.3 % at ff. A block that needs the ratio over a wide output range moves VCAS with the corner or uses the output near the lowest voltage given here.

Two hand checks in tests/test_mirror_hand.py run the bench on the schematic netlists at tt and compare it with figures from the schematic's operating point. The output conductance of the cascode, integrated from the output voltage at which the mirror balances down to the bench's output voltage, predicts -0.310 %, -0.310 % and -0.161 % for s, m and l, where the bench gives -0.307 %, -0.307 % and -0.161 %. A 0.5 ohm resistor added in the source of M2 of wilo_mirror_l (tests/cases/mirror/source_resistor.spice) shifts the figure by -0.693 %, and the hand estimate from gm, gmb and gds of M2 is -0.713 %. Both checks fail outside 0.9 to 1.1 times the hand figure.

Every figure in this section, except the hand checks, comes from `signoff run signoff/primitives.toml` (signoff 1.6c) run by .ci/run on a clean clone of commit 0a44568, on 2026-12-24. The hand checks come from `pytest tests/test_mirror_hand.py` at the same commit.

## Layout check

`make check-layout` runs checks/layout_check.py, a KLayout Python check, on every built GDS. Each generator writes beside its GDS a list of its matched groups (NAME.groups.json): for each group the ring type it needs and its rows, each row a list of units with a role (A, B, R, O or D for a dummy) and a box. The check fails, naming the cell, the group and the row, when

- no closed tap of the group's type (ptap outside NWell, or ntap in NWell) encloses all of the group's units, or the closed tap carries no contact under Metal1,
- a row does not end in a dummy on either side, or a listed dummy or inner unit has no gate in its box,
- the GDS or the group list is missing, unreadable or garbled, or the list names another cell.

It prints one pass line for each cell that passes and exits with 1 if any cell fails. Its tests in tests/test_layout_check.py cut 1 nm and 5 nm gaps through the ring, remove the dummy at the left and at the right end (in both orders), check that clean built cells pass and that a missing GDS or a garbled group list fails.

Two known misses stay in the tests as strict expected failures:

- Roles come from the group list. If a generator drops the dummy and also lists the next matched unit as a dummy, the check passes.
- Contacts are required somewhere on the ring, not along every side, so a ring strapped on one side only passes.

The faults missing_guard_ring (the ring generator paints no tap, contact or metal) and missing_dummy (the row order drops its right dummy) are patches in tests/faults, and the sign-off applies each to a copy of the project, rebuilds the layouts and runs `make check-layout`. Both were caught in the run named above.

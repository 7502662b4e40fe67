# WILO primitive library

The primitive library holds the matched devices that the oscillator and the comparator are built from. Every cell is drawn by a Magic Tcl generator in the wilo package, placed inside its own guard ring, and labelled on metal in the top cell. Each cell also has an xschem schematic and symbol under xschem/, drawn apart from the generator, whose exported netlist is the reference for LVS.

This page is the datasheet of the library: the guard rings, the matched MOS pairs, the cascode mirrors, the switched cap_cmim arrays and the npn13G2 pairs.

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
wilo::caparray::cell l build/gds
wilo::npnpair::cell m build/gds
wilo::build my_pair build/gds ihp-sg13g2 {wilo::pair::draw p 5.0 0.25 8}
```

`wilo::pair::cell TYPE SIZE ?OUTDIR? ?KIT?`, `wilo::ring::cell TYPE SIZE ?OUTDIR? ?KIT?`, `wilo::mirror::cell SIZE ?OUTDIR? ?KIT?`, `wilo::caparray::cell SIZE ?OUTDIR? ?KIT?` and `wilo::npnpair::cell SIZE ?OUTDIR? ?KIT?` build the library's cells. `wilo::pair::draw TYPE W L FINGERS` draws a pair of any size inside the current cell, where W is the finger width in um, L the gate length in um and FINGERS the even number of fingers of each device. `wilo::mirror::draw W MIRROR_L CASCODE_L REFERENCE RATIO RESISTOR_W RESISTOR_L` draws a mirror whose reference side has REFERENCE two-finger units (1 or 2), whose output has RATIO times as many, and whose cascode bias comes from an rppd of RESISTOR_W x RESISTOR_L um (2 to 40 um long). `wilo::caparray::draw BITS ROWS COLUMNS ?UNIT?` draws a bank of BITS bits (2 to 7) on an active grid of ROWS x COLUMNS places, which must hold exactly 2^BITS places with ROWS even, and UNIT is an optional dict that overrides cap, switch_w, switch_l, resistor_w or resistor_l of the unit. `wilo::npnpair::draw EMITTERS` draws an npn pair whose devices have EMITTERS emitters (1 to 10); it reads the device cell that `make layouts` writes to build/gds/npn, or to the folder in WILO_NPN_DIR. A parameter below the kit's rules, an unknown kit or a pair that fits no guard ring stops the generator with a message, and no GDS is written. The kit's rule values are kept in tcl/wilo/rules.tcl, each with its rule name and its section of the SG13G2 Layout Rules.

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

Each mirror is an sg13_lv_nmos self-biased cascode mirror. M1 (reference) and M2 (output) form the mirror, and their gates sit on the internal net G. M3 and M4 are the cascode devices above them, and their gates sit on IREF. The rppd R1 runs from IREF to G and carries the reference current, and the drain of M3 is G, so the reference is a diode across the stack. The cascode gates therefore stay I·R1 above the mirror gates at every corner and temperature, and the drains of M1 and M2 sit near I·R1 + V_GS1 − V_GS3. The drain of M4 is IOUT.

| Port | Description |
|---|---|
| IREF | Reference current input, the top of R1 and the gates of M3 and M4 |
| IOUT | Output current, the drain of M4 |
| VSS | Sources of M1 and M2, the body of R1 and the ptap guard ring |

Every device is built of two-finger units of 5 um fingers, so one unit is 10 um wide. The mirror row (M1, M2) is drawn at L = 1.0 um and the cascode row (M3, M4) above it at L = 0.5 um. In each row the reference units sit symmetrically about the centre between the output units, so both sides share one centroid, and a dummy unit ends the row on each side. The sources of the mirror row run straight down into the ptap ring, which is VSS. R1 lies along the top of the cell, inside the ring, above the cascode row.

| Cell | Reference units | Output units | Ratio | Mirror W/L (M1, M2) | Cascode W/L (M3, M4) | R1 W/L (um) | IREF | V(IREF) at tt | Lowest output | Outside (um) | Area (um2) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| wilo_mirror_s | 2 | 2 | 1:1 | 20/1.0, 20/1.0 | 20/0.5, 20/0.5 | 1/13, 3.41 kOhm | 50 uA | 0.53 V | 0.33 V | 22.54 x 18.04 | 406.62 |
| wilo_mirror_m | 2 | 8 | 1:4 | 20/1.0, 80/1.0 | 20/0.5, 80/0.5 | 1/13, 3.41 kOhm | 50 uA | 0.53 V | 0.33 V | 43.30 x 18.04 | 781.13 |
| wilo_mirror_l | 1 | 16 | 1:16 | 10/1.0, 160/1.0 | 10/0.5, 160/0.5 | 1/10, 2.64 kOhm | 100 uA | 0.75 V | 0.47 V | 67.52 x 18.04 | 1218.1 |

R1 is sized for the IREF of the table, so use each mirror at that current. The resistances and V(IREF) are those of the schematic at tt at the bench's bias, printed by the hand check in tests/test_mirror_hand.py (`pytest -s`, 2026-12-25), which also requires R1 within a factor of 2 of the 3.38 and 2.60 kOhm that the kit's 260 ohm per square gives for 13 and 10 squares. The l mirror has the oscillator's bias ratio of 16: 100 uA into it gives the 1.6 mA tail of the plan's schematic sketch (WILO architecture, Oscillator, Sizing). The m mirror (1:4) and the s mirror (1:1) are for smaller bias branches, such as the mirrored tail of the limiting comparator, whose current the plan does not fix yet.

The lowest output voltage is the output at which the ratio error is specified. Note that M1 and M2 sit within a few millivolts of the saturation voltage that the model reports (3.6 mV above it at tt, 0.8 mV at ff and 4.2 mV below it at ss for wilo_mirror_s), not 50 mV beyond it, because V_GS1 is shared between M1 and M3 and R1 gives M3 the room it needs when the devices are fast and hot. The drains of M1 and M2 stay equal, so the ratio holds. This is kept as a listed miss in tests/test_mirror_hand.py.

### Ratio error

The ratio error is the output current against the ratio times IREF, minus one, measured on the extracted netlist with wiring resistance. IREF comes from an ideal source and the output voltage from an ideal source. The project's configuration adds the row mirror_ratio_hot, which runs the same bench with fast devices at 85 degrees Celsius, the crossing at which a cascode bias held at a fixed voltage failed.

| Cell | tt, 27 C (%) | ff, 0 C (%) | ss, 85 C (%) | ff, 85 C (%) |
|---|---|---|---|---|
| wilo_mirror_s | -0.143 | +0.016 | -0.326 | +0.432 |
| wilo_mirror_m | -0.167 | -0.010 | -0.353 | +0.386 |
| wilo_mirror_l | -0.196 | -0.054 | -0.552 | +0.008 |

The largest magnitude is 0.552 % against the specification's 1 %. The bench also prints the error with the output at the 1.2 V supply, which the specification does not limit:

| Cell | tt, 27 C (%) | ff, 0 C (%) | ss, 85 C (%) | ff, 85 C (%) |
|---|---|---|---|---|
| wilo_mirror_s | +2.31 | +2.39 | +2.47 | +3.76 |
| wilo_mirror_m | +2.29 | +2.37 | +2.45 | +3.72 |
| wilo_mirror_l | +1.06 | +1.17 | +1.05 | +1.83 |

As the output rises, drain-induced barrier lowering in M4 lifts the drain of M2 above that of M1, and the output conductance of M2 adds up to 3.8 % at ff and 85 degrees Celsius. A block that needs the ratio over a wide output range uses the output near the lowest voltage given here.

Two hand checks in tests/test_mirror_hand.py run the bench on the schematic netlists at tt and compare it with figures from the schematic's operating point. The output conductance of the cascode, integrated from the output voltage at which the mirror balances (V(G), the drain of M3) down to the bench's output voltage, predicts -0.131 %, -0.131 % and -0.067 % for s, m and l, where the bench gives -0.131 %, -0.131 % and -0.067 %. A 0.5 ohm resistor added in the source of M2 of wilo_mirror_l (tests/cases/mirror/source_resistor.spice) shifts the figure by -0.684 %, and the hand estimate from gm, gmb and gds of M2 is -0.715 %. Both checks fail outside 0.9 to 1.1 times the hand figure.

The figures of the tables come from `signoff run signoff/primitives.toml` (signoff 1.6c) run by .ci/run on a clean clone of commit d0974a6, on 2026-12-25. The hand checks come from `pytest tests/test_mirror_hand.py` at the same commit.

## Switched capacitor arrays

Each array is a binary-weighted bank of identical unit cells between the bank terminals P and N. A unit is two 2.2 x 2.2 um cap_cmim units in series with an sg13_lv_nmos switch between them: C1 from P to node A, the switch from A to B, and C2 from B to N. A high Dk turns on the switches of bit k, whose inverter then pulls A and B to 0 V through their bias resistors. A low Dk turns the switches off, and the inverter holds A and B at VDD, so the junctions are reverse biased and the off capacitance is low. Each bias resistor is two 17 um rhigh segments of 0.5 um in series, about 100 kOhm. Bit k is 2^k units, each with its own capacitors, switch and resistors, so switch resistance, off capacitance and local wiring scale with the weight.

| Port | Description |
|---|---|
| D0 to Dn-1 | Bit inputs, CMOS level, a high bit adds its capacitance |
| P, N | Bank terminals, the tank nodes |
| VDD | Supply of the bit inverters, 1.2 V |
| VSS | Ground, substrate and the ptap guard ring |

The subcircuit's port order is the order of this table.

| Cell | Bits | Active grid | Active units | Spare | Dummies | Outside (um) | Area (um2) |
|---|---|---|---|---|---|---|---|
| wilo_caparray_s | 3 | 2 x 4 | 7 | 1 | 16 | 46.92 x 194.98 | 9148.5 |
| wilo_caparray_m | 5 | 2 x 16 | 31 | 1 | 40 | 100.12 x 194.98 | 19521 |
| wilo_caparray_l | 7 | 2 x 64 | 127 | 1 | 136 | 310.52 x 194.98 | 60545 |

The l array is the oscillator's seven-bit bank. The s and m arrays are smaller banks of the same unit.

### Layout

A unit cell is 4.3 um wide and 48.2 um tall. C2 sits at the bottom and C1 at the top, the switch lies across the middle, and the two resistors fill the space between the switch and the plates. Metal5 straps join A and B to their bottom plates, and Metal5 strips on every edge of the cell shield the plates from their neighbours and carry VSS. The units stand side by side in two rows, the upper row flipped, so that one TopMetal1 bus along the middle joins the N plates of both rows and an outer bus along each row joins its P plates. A P bus never runs beside an N bus, which keeps the capacitance between P and N low. Each bus carries a TopMetal2 strap joined to it in every column, and TopMetal2 rails join the P buses on the right and the N buses on the left. P and N are labelled on the rails at mid height.

Places are paired through the centre of the grid, and both places of a pair belong to one bit, so every bit has its centroid at the centre. Bit 0 takes the pair nearest the centre, with the spare unit in the other place of its pair, and the pairs of the other bits are dealt out in bit-reversed order so that each bit is spread along the rows. A row of dummy units above and below the grid has every plate on VSS. A dummy unit at each end of both rows has its plates on the buses and its switch held off, like the spare, so that the outer active units have the same neighbours as the inner ones. The spare and these end dummies add five off units of fixed capacitance to the bank. The bit tracks run along each row on Metal3 (gates) and Metal4 (bias), and the inverters and bit buses stand outside the guard ring on the left.

Magic writes the rhigh segments with pSD alone. The build runs layout/resistor_layers.py on every GDS after Magic, which copies the pSD of each rhigh body onto nSD and EXTBlock as the kit's rules ask (and the pSD of each rppd body onto EXTBlock alone), and fails on a body without pSD.

### Figures

The bench drives P and N with 0.5 V each in antiphase at 2.44 GHz, with P and N at 0.6 V DC, and takes C and Q of the differential admittance into P at each code on the extracted netlist with wiring resistance. The unit bit is C(1) minus C(0). The ratio error of bit k is its capacitance step against 2^k unit bits, minus one. The carry error of the l bank is the step across the carry to Dk (from code 2^k - 1 to 2^k) in unit bits, minus one.

| Figure | Corner | s | m | l |
|---|---|---|---|---|
| Largest ratio error (%) | tt, 27 C | -0.044 (bit 1) | -0.057 (bit 1) | -0.100 (bit 6) |
| | ff, 0 C | -0.042 (bit 1) | -0.054 (bit 1) | -0.031 (bit 1) |
| | ss, 85 C | -0.047 (bit 1) | -0.057 (bit 1) | -0.107 (bit 6) |
| Unit bit (fF) | tt, 27 C | 1.904 | 1.900 | 1.898 |
| | ff, 0 C | 1.647 | 1.644 | 1.641 |
| | ss, 85 C | 2.164 | 2.160 | 2.157 |
| Bank per active unit, all bits on (fF) | tt, 27 C | 7.620 | 5.308 | 4.798 |
| Bank per active unit, all bits off (fF) | tt, 27 C | 5.720 | 3.413 | 2.906 |
| Q, all bits on | tt, 27 C | 58.1 | 61.9 | 57.1 |
| | ss, 85 C | 51.4 | 51.5 | 47.0 |
| Q, all bits off | tt, 27 C | 38.4 | 33.0 | 30.8 |

The largest ratio error is 0.107 % against the specification's 1 %. The largest carry error of the l bank is 0.0055 LSB at tt, 0.0041 LSB at ff and 0.0061 LSB at ss (the D4, D5 and D6 carries, both sides), against the 0.2 LSB that the oscillator's code step needs. The bank per unit includes the bank's share of the buses, rails, spare and end dummies, which is why it is higher in the small arrays. The l bank is 369 fF with all bits off and 609 fF with all bits on at tt, a ratio of 1.65.

The unit bit of 1.9 fF at tt gives 0.116 % of frequency, or 2.9 MHz, at 2.4835 GHz in a tank of 0.82 pF, and 2.16 fF at ss gives 3.3 MHz. The bank spans 241 fF at tt. With the capacitor corners and the inductance tolerance of the oscillator's design rules, the tank needs a ratio of about 1.45 between all bits on and all bits off, so the capacitance outside the bank (pairs, coil, wiring, fixed capacitor and load) must stay below about 170 fF. This is tight, and the oscillator's sizing must show it.

At full code the bank's Q is set by the switches and by a few hundred milliohms of wiring in series, as read from the extracted resistors of P and N. In one run of an earlier version of this layout, not kept, the l bank with every wiring resistor set to 1 mohm reached Q = 81 at full code, as the unit's schematic does, against 34 with its wiring. The TopMetal2 straps and wider rails were added for that reason. With all bits off, the distributed capacitance of the rhigh segments makes them lossier at 2.44 GHz than their resistance suggests. Longer resistors do not help, because the lossy part is the first few micrometres of each segment.

A hand check in tests/test_caparray_hand.py simulates the unit of the schematic netlist with its switch on and compares it with two cap_cmim units in series from the kit's 1.5 fF/um2 and 0.04 fF/um. The hand figure is 3.806 fF and the simulation gives 3.805 fF, and the test fails outside 2 %.

Every figure in this section, except the hand check, comes from `signoff run signoff/primitives.toml` (signoff 1.6c) run by .ci/run on a clean clone of commit bf14e2c, on 2026-12-24. The hand check comes from `pytest tests/test_caparray_hand.py` at the same commit.

### Planted fault

The fault cut_cap_spacing (tests/faults/cut_cap_spacing.patch) places the unit cells 2.70 um apart in place of 4.3 um, so neighbouring cap_cmim units come 0.5 um apart, below the kit's 0.6 um (MIM.b). The sign-off's faults check applies it to a copy, rebuilds the layouts and runs DRC, which then fails MIM.b and other rules in all three arrays. tests/test_cut_cap_spacing.py also applies the patch to a copy of the package, rebuilds wilo_caparray_s, and requires cap_cmim units closer than 0.6 um in the rebuilt layout and none in the clean one.

The faults check counts the fault as caught only when the whole DRC check passes without it. At bf14e2c, with the npn pairs still missing, DRC was open and the check reported that no item went from pass to fail. From the commit that added the npn pairs on, it reports the fault caught.

## npn13G2 pairs

Each pair holds two npn13G2 devices, QA and QB, whose emitters are joined. QA stands on the left and QB, its mirror image, on the right, inside a ptap guard ring on VSS. The emitters meet on Metal2 between the devices, where E is labelled, and each collector runs up and each base runs down on Metal1 to its label.

| Port | Description |
|---|---|
| CA, CB | Collectors of QA and QB |
| BA, BB | Bases of QA and QB |
| E | Shared emitter |
| VSS | Substrate and the ptap guard ring |

Magic's own npn13G2 layout is refused by the kit's DRC deck. The build therefore runs layout/npn_devices.py in KLayout (`klayout -b -r`), which instantiates the kit's npn13G2 PCell with the emitter count of each size and writes it as a cell of its own under build/gds/npn. The generator reads that cell into Magic after `gds readonly true`, so Magic writes the kit's layers back unchanged.

| Cell | Emitters per device, 0.9 x 0.07 um each | Emitter area per device | Bench current per device | Outside (um) | Area (um2) |
|---|---|---|---|---|---|
| wilo_npnpair_s | 1 | 0.063 um2 | 50 uA | 16.58 x 14.14 | 234.44 |
| wilo_npnpair_m | 2 | 0.126 um2 | 100 uA | 20.28 x 14.14 | 286.76 |
| wilo_npnpair_l | 4 | 0.252 um2 | 200 uA | 27.68 x 14.14 | 391.40 |

The plan leaves the comparator's tail current open. At 50 uA per emitter, or about 0.8 mA per um2, the three sizes serve tails of about 100, 200 and 400 uA, below the kit's maximum collector current of 3 mA per um2 of emitter at 2 V.

### Offset

The bench diode-connects both devices of each pair, ties E and VSS to ground, forces the bench current into each collector, and takes V(BA) minus V(BB).

| Cell | tt, 27 C (uV) | ff, 0 C (uV) | ss, 85 C (uV) |
|---|---|---|---|
| wilo_npnpair_s | 0.000 | 0.000 | 0.000 |
| wilo_npnpair_m | 0.000 | 0.000 | 0.000 |
| wilo_npnpair_l | 0.000 | 0.000 | 0.000 |

The offset is 0 at the bench's ten printed digits, against the specification's 200 uV. The sign-off's extraction gives the wires of a cell that holds npn13G2 devices no resistance, so this figure sees the devices, their connections and the wiring capacitance, but no IR drop. Because QB is the mirror image of QA and E is labelled on the axis, a resistive extraction would also see equal paths, but this was not simulated.

A hand check in tests/test_npnpair_hand.py runs the same bench on the schematic netlists with 10 ohm added in the emitter of QA of wilo_npnpair_s (tests/cases/npnpair/emitter_resistor.spice). The whole forced current of 50 uA flows in that resistor, so the offset must be I times R, 500 uV. The bench gives 500.00 uV, and the test fails outside 0.95 to 1.05 times the hand figure, which a doubled current or a swapped sign cannot meet.

Every figure in this section, except the hand check, comes from `signoff run signoff/primitives.toml` (signoff 1.6c) run by .ci/run on a clean clone of commit 54be68b, on 2026-12-25. The hand check comes from `pytest tests/test_npnpair_hand.py` at the same commit.

## Sign-off of the library

With all 21 cells built, `signoff run signoff/primitives.toml` passes lock, DRC, extraction, the specification and the faults, and ends SIGNOFF OPEN. The one open item is the LVS of the six guard rings, which the sign-off refuses because their schematics hold no device (a 'tool:' row on the pending list, with checks/ring_check.py standing in). `signoff run signoff/primitives.toml --release` therefore ends with the line

```
SIGNOFF FAIL primitives (not signed off): 5 passed; failed: lvs; not applicable: lef, rebuilt, goals
```

which was recorded from a run at commit 54be68b. The library is not signed off until that item closes.

## Layout check

`make check-layout` runs checks/layout_check.py, a KLayout Python check, on every built GDS. Each generator writes beside its GDS a list of its matched groups (NAME.groups.json): for each group the ring type it needs and its rows, each row a list of units with a role (A, B, R, O, Bk for a cap array unit of bit k, or D for a dummy) and a box. The check fails, naming the cell, the group and the row, when

- no closed tap of the group's type (ptap outside NWell, or ntap in NWell) encloses all of the group's units, or the closed tap carries no contact under Metal1,
- a row does not end in a dummy on either side, or a listed dummy or inner unit has no gate in its box,
- the GDS or the group list is missing, unreadable or garbled, or the list names another cell.

It prints one pass line for each cell that passes and exits with 1 if any cell fails. The rings and the npn pairs list no matched groups, because the check reads MOS rows with dummies, so for these cells it checks only that the GDS and the list can be read. Its tests in tests/test_layout_check.py cut 1 nm and 5 nm gaps through the ring, remove the dummy at the left and at the right end (in both orders), check that clean built cells pass and that a missing GDS or a garbled group list fails.

Two known misses stay in the tests as strict expected failures:

- Roles come from the group list. If a generator drops the dummy and also lists the next matched unit as a dummy, the check passes.
- Contacts are required somewhere on the ring, not along every side, so a ring strapped on one side only passes.

The faults missing_guard_ring (the ring generator paints no tap, contact or metal) and missing_dummy (the row order drops its right dummy) are patches in tests/faults, and the sign-off applies each to a copy of the project, rebuilds the layouts and runs `make check-layout`. Both were caught in the run named above.

## Kit rules measured by the project

The kit's DRC deck, which the sign-off runs, gives each rule only pass or fail. `make check-rules` runs checks/rule_measure.py, a KLayout Python script, on every GDS that `make` builds (the 21 cells and the three npn13G2 device cells), and prints for each cell the worst value of two rules of the SG13G2 Layout Rules with its margin. It exits with 1 when a rule is broken or a GDS is missing, empty, unreadable or has other than one top cell, and writes build/rules/rules.json.

| Rule | What is measured | Limit |
|---|---|---|
| LU.b | The largest distance from any part of an N+ Activ area (Activ outside pSD and nSD:block) in PWell to the nearest pSD tie in PWell | at most 20 um |
| M1.e | The space beside a Metal1 line wider than 0.3 um, over a parallel run above 1 um | at least 0.22 um |
| Mn.e (M2.e to M5.e) | The space beside a Metal2 to Metal5 line wider than 0.39 um, over a parallel run above 1 um | at least 0.24 um |
| M1.f, Mn.f | The space where both width and parallel run pass 10 um, Metal1 to Metal5 | at least 0.6 um |
| TM2.bR | The space beside a TopMetal2 line wider than 5 um, over a parallel run above 50 um, outside IND | at least 5 um |

The layers follow the kit's deck, where PWell is the area outside NWell and PWell:block. LU.b is found by bisection on the reach of the ties, grown by a polygon that lies inside a circle of that radius, so the figure is an upper bound to within 0.005 um. The spaces use the same separation check as the deck and search out to ten times each limit. TopMetal1 has no wide-line rule in the kit.

| Cells | LU.b worst | LU.b margin | Smallest wide-line space | Rule | Margin |
|---|---|---|---|---|---|
| wilo_caparray_s, _m, _l | 2.959 um | 17.041 um | 0.250 um on Metal5 | M5.e | 0.010 um |
| wilo_mirror_s, _m, _l | 8.265 um | 11.735 um | 0.275 um on Metal3 | M3.e | 0.035 um |
| wilo_pair_n_s, _m, _l | 4.000 um | 16.000 um | 0.275 um on Metal3 | M3.e | 0.035 um |
| wilo_pair_p_s, _m, _l | no N+ area outside NWell | | 0.275 um on Metal3 | M3.e | 0.035 um |
| wilo_npnpair_m, _l | 2.100 um | 17.900 um | 2.040 um on Metal1 | M1.e | 1.820 um |
| wilo_npnpair_s | 2.100 um | 17.900 um | no wide line with a neighbour over a long enough run | | |
| wilo_ring_n and wilo_ring_p, all sizes | no N+ area outside NWell | | no wide line with a neighbour over a long enough run | | |
| wilo_npn13g2_nx2, _nx4 (device cells) | 2.100 um | 17.900 um | 2.040 um on Metal1 | M1.e | 1.820 um |
| wilo_npn13g2_nx1 (device cell) | 2.100 um | 17.900 um | no wide line with a neighbour over a long enough run | | |

The cap arrays come closest to a wide-line rule, with 10 nm to spare on Metal5, where the shield grid runs beside the straps. They hold the most N+ area of the library, and every unit carries its own tie, so their LU.b figure is the smallest of the MOS cells. The mirrors' figure is set by the centre of the rows, which lies about 8 um from the ring.

The tests in tests/test_rule_measure.py build their layouts from tests/cases/rules/cases.json, which tests/cases/rules/make_cases.py writes. They put a layout just inside and just past each limit, widths and runs exactly at each threshold and 5 nm past it, TopMetal2 lines under and outside IND, two violations of unequal size in both orders, and a missing, empty, garbled or two-cell GDS. One LU.b case is checked against a hand calculation: an N+ corner 9 um across and 12 um up from the nearest tie corner is reported at 15.000 um. Two known misses stay in the tests as strict expected failures:

- An N+ corner exactly 20.000 um from a tie on a diagonal is reported at 20.001 um and fails, because the polygon that stands for the circle falls up to 2.5 nm short of it away from the axes.
- A Metal1 neighbour whose facing side has a jog (0.200 and 0.205 um over a 1.8 um run) escapes M1.e, because the run is taken edge by edge, as in the kit's deck, which misses it too.

Note also that the kit's own LU.b check is looser than the rule's wording. It flags an N+ shape only when no part of it lies near a tie, and its octagonal sizing reaches up to about 8 % past 20 um, so it passes a layout 20.005 um away that this script fails.

The figures of this section come from `make check-rules` run by .ci/run on a clean clone of commit d0974a6, on 2026-12-25.

## Corner crossings

The locked corners pair fast devices with cold and best-case passives, and slow devices with hot and worst-case passives. The specification's ranges also allow the crossings of these, so every primitive bench was run once, outside CI, at each of them on the extracted cells:

| Crossing | Devices | Passives (res, cap, hbt) | Temperature |
|---|---|---|---|
| ss_cold | ss | wcs | 0 C |
| ff_hot | ff | bcs | 85 C |
| ff_wcs | ff | wcs | 0 C and 85 C |
| ss_bcs | ss | bcs | 0 C and 85 C |

`bash studies/crossings/run.sh` runs them with `signoff sim` on studies/crossings/primitives.toml, which adds the corners ff_wcs and ss_bcs to the library's configuration, and writes the report Corner crossings of the primitive benches. The worst magnitude of each row over every cell and temperature of a crossing is:

| Row | Limit | ss_cold | ff_hot | ff_wcs | ss_bcs |
|---|---|---|---|---|---|
| pair_offset | 200 uV | 18.96 uV | 19.38 uV | 19.38 uV | 19.18 uV |
| pair_random_offset (sigma of 20 samples) | 2 mV | 1.617 mV | 1.677 mV | 1.677 mV | 1.674 mV |
| mirror_ratio | 1 % | 0.347 % | 0.432 % | 0.466 % | 0.628 % |
| cap_ratio | 1 % | 0.138 % | 0.051 % | 0.050 % | 0.170 % |
| npn_offset | 200 uV | 0 uV | 0 uV | 0 uV | 0 uV |

Every row is met at every crossing. The mirrors' largest error is 0.628 % (ss devices with best-case passives at 85 C), where the low rppd leaves M1 and M2 the least drain voltage. Before the cascode bias was taken from the rppd, ff_hot gave 1.82 % for wilo_mirror_s and wilo_mirror_m, which is why the configuration keeps that crossing as the row mirror_ratio_hot. The cap arrays' figures move by about 0.02 points from one run to the next, as they do at the locked corners. The figures come from `CORES=4 bash studies/crossings/run.sh` at commit d0974a6, on 2026-12-25.


# WILO primitive library

The primitive library holds the matched devices that the oscillator and the comparator are built from. Every cell is drawn by a Magic Tcl generator in the wilo package, placed inside its own guard ring, and labelled on metal in the top cell. Each cell also has an xschem schematic and symbol under xschem/, drawn apart from the generator, whose exported netlist is the reference for LVS.

This page covers the guard rings and the matched MOS pairs. The cascode mirrors, the switched cap_cmim arrays and the npn13G2 pairs are not built yet and stay on the pending list.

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
wilo::build my_pair build/gds ihp-sg13g2 {wilo::pair::draw p 5.0 0.25 8}
```

`wilo::pair::cell TYPE SIZE ?OUTDIR? ?KIT?` and `wilo::ring::cell TYPE SIZE ?OUTDIR? ?KIT?` build the library's cells. `wilo::pair::draw TYPE W L FINGERS` draws a pair of any size inside the current cell, where W is the finger width in um, L the gate length in um and FINGERS the even number of fingers of each device. A parameter below the kit's rules, an unknown kit or a pair that fits no guard ring stops the generator with a message, and no GDS is written. The kit's rule values are kept in tcl/wilo/rules.tcl, each with its rule name and its section of the SG13G2 Layout Rules.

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

# WILO

WILO is a 2.4 GHz local oscillator for duty-cycled wake-up receivers on the IHP SG13G2 process, together with the Magic Tcl library of layout primitives it is built from. The oscillator is a complementary cross-coupled LC oscillator with a tail current source and a tail capacitor, and a limiting comparator beside it squares the tank swing into a clock. Release 1 is the primitive library: matched MOS pairs, cascode mirrors, switched cap_cmim arrays, npn13G2 pairs and the guard rings that they share.

## Set-up

On a fresh machine you need two commands, run from this folder:

```
make          # builds every layout, netlist and view from source into build/
make check    # runs the tests and every sign-off configuration
```

`make` creates a Python environment in .venv with the packages of requirements.txt, draws every layout with the Magic Tcl generators under tcl/wilo (the coil from the kit's PCell), writes the coil's model, and exports every schematic under xschem/ to a SPICE netlist. `make layouts`, `make netlists`, `make models` and `make benches` run one stage each, `make check-layout` and `make check-rules` run the project's own layout checks, and `make study-short` runs the short forms of the core's tail sweep and of the virtual-damping study. PDK_ROOT must name the folder that holds the ihp-sg13g2 kit.

## Tools

| Tool | Used for |
|---|---|
| Magic | Layout generators and extraction |
| xschem | Schematics, symbols and netlist export |
| ngspice | Benches, with its XSPICE digital models for the tuning bench's code sequencer |
| KLayout and its Python module | The kit's DRC and LVS decks, the kit's npn13G2 PCell (layout/npn_devices.py, run as `klayout -b -r`), the poly resistor layer step (layout/resistor_layers.py) and the project's layout checks |
| netgen | LVS inside the sign-off |
| signoff | The project's sign-off: DRC, LVS, extraction and the specification's rows on the extracted netlists |
| Python 3 with NumPy, SciPy and pytest | Measurement code and tests |

The sign-off is `signoff run signoff/NAME.toml` for each configuration in signoff/. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list in signoff/pending, which CI prints after every run.

## Folders

| Folder | Contents |
|---|---|
| tcl/wilo | The Tcl package: kit rules, device placement, guard rings, pairs, mirrors, cap arrays, npn pairs, the oscillator's bank and the coil's closed-form model |
| layout | One Magic Tcl script for each top cell, and the KLayout scripts for the kit's PCells (the npn13G2 devices and the coil, whose geometry is in layout/coil.json) |
| xschem | Schematics and symbols, and the netlist export |
| models | Scripts that write the coil's closed-form model and the coil's extracted netlist from it, the complementary pair table and the core's sizing report, and the lumped view of the extracted bank for transient runs |
| benches | Sign-off decks, the plans that write the tuning, settling and start-up decks and the tuning sequencer's tables, and their Python measurement code |
| checks | The project's own layout checks and the measurement of two kit rules (LU.b and the wide-line spaces) |
| signoff | Sign-off configurations, copies of the locked limits files, and the pending list |
| doc | Datasheets, the design review (doc/design_review.rst) and the run budget |
| studies | Runs made outside CI, each with its script and report, such as the corner crossings |
| tests | Unit tests, with inputs written here in tests/cases, waveforms taken from sign-off runs in tests/fixtures and planted faults in tests/faults |

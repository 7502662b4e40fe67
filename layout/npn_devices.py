"""npn13G2 device cells from the kit's PCells."""

import os
import pathlib
import sys

import pya

# Load the kit's PCell library
#
# Run this with `klayout -b -r`, whose Python has pya but does not put this
# folder on its path.
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit_pcells  # noqa: E402

kit_pcells.load("npn_devices")

# Read the request
counts = [value for value in os.environ.get("WILO_NPN_NX", "").split() if value]
outdir = pathlib.Path(os.environ.get("WILO_OUT", "build/gds/npn"))
if not counts or not all(value.isdigit() and 1 <= int(value) <= 10 for value in counts):
    print(f"npn_devices: WILO_NPN_NX must list emitter counts from 1 to 10, not '{' '.join(counts)}'", file=sys.stderr)
    sys.exit(1)
outdir.mkdir(parents=True, exist_ok=True)

# Write one static cell for each emitter count
for count in counts:
    layout = pya.Layout()
    layout.dbu = 0.001
    variant = layout.create_cell("npn13G2", "SG13_dev", {"Nx": int(count), "le": "0.9u", "we": "0.07u"})
    if variant is None:
        print("npn_devices: the kit's library SG13_dev has no npn13G2 PCell", file=sys.stderr)
        sys.exit(1)
    cell = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
    cell.name = f"wilo_npn13g2_nx{count}"
    for other in [c.cell_index() for c in layout.each_cell() if c.cell_index() != cell.cell_index()]:
        if layout.is_valid_cell_index(other) and layout.cell(other).parent_cells() == 0:
            layout.delete_cell(other)
    path = outdir / f"{cell.name}.gds"
    partial = outdir / f"{cell.name}.partial.gds"
    layout.write(str(partial), pya.SaveLayoutOptions())
    os.replace(partial, path)
    print(f"npn_devices: {path}: npn13G2 with {count} emitters of 0.9 x 0.07 um")

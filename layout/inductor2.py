"""Coil cell from the kit's inductor2 PCell."""

import json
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

kit_pcells.load("inductor2")

TOPMETAL1 = (126, 0)
TOPMETAL1_PIN = (126, 2)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
TOPMETAL2_TEXT = (134, 25)
ACTIV = (1, 0)
PSD = (14, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
PORTS = ("LA", "LB")

# Substrate ring: clearance to the coil, Activ and Metal1 width, pSD
# enclosure, contact size and pitch in um
RING_CLEARANCE = 5.0
RING_WIDTH = 0.6
RING_IMPLANT = 0.18
CONTACT = 0.16
CONTACT_PITCH = 0.5

# Pads below the leads, outside IND: height, via size, pitch and enclosure in um
PAD_HEIGHT = 10.0
VIA = 0.9
VIA_PITCH = 1.96
VIA_ENCLOSURE = 0.5


def fail(message):
    print(f"inductor2: {message}", file=sys.stderr)
    sys.exit(1)


# Read the geometry
source = pathlib.Path(os.environ.get("WILO_COIL", "layout/coil.json"))
outdir = pathlib.Path(os.environ.get("WILO_OUT", "build/gds"))
try:
    geometry = json.loads(source.read_text())
    w, s, d, turns = (geometry[key] for key in ("w", "s", "d", "nr_r"))
except (OSError, ValueError, KeyError) as error:
    fail(f"cannot read the coil geometry from {source}: {error}")
if not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in (w, s, d)) \
        or not isinstance(turns, int) or isinstance(turns, bool):
    fail(f"{source} must give w, s and d in um as numbers and nr_r as a whole number")

# Draw the PCell as a static cell
layout = pya.Layout()
layout.dbu = 0.001
variant = layout.create_cell("inductor2", "SG13_dev", {"w": f"{w}u", "s": f"{s}u", "d": f"{d}u", "nr_r": turns})
if variant is None:
    fail("the kit's library SG13_dev has no inductor2 PCell")
coil = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
coil.name = "wilo_inductor2"

# Place it in the top cell
top = layout.create_cell("wilo_coil")
top.insert(pya.CellInstArray(coil.cell_index(), pya.Trans()))
for other in [c.cell_index() for c in layout.each_cell() if c.cell_index() not in (coil.cell_index(), top.cell_index())]:
    if layout.is_valid_cell_index(other) and layout.cell(other).parent_cells() == 0:
        layout.delete_cell(other)

# Bring each lead up to a TopMetal2 pad and label it there
#
# The PCell ends both leads on TopMetal1 at its lower edge, so each lead is
# extended down by a pad's height and strapped to TopMetal2 through an array
# of TopVia2.
pins = pya.Region(coil.shapes(layout.layer(*TOPMETAL1_PIN))).merged()
leads = sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in pins.each()), key=lambda box: box.center().x)
if len(leads) != 2:
    fail(f"the PCell drew {len(leads)} TopMetal1 pins, not the two leads")
for name, lead in zip(PORTS, leads):
    pad = pya.DBox(lead.left, lead.bottom - PAD_HEIGHT, lead.right, lead.bottom)
    columns = int((pad.width() - 2 * VIA_ENCLOSURE - VIA) // VIA_PITCH) + 1
    rows = int((pad.height() - 2 * VIA_ENCLOSURE - VIA) // VIA_PITCH) + 1
    if columns < 1 or rows < 1:
        fail(f"the lead {name} is too narrow for a TopVia2")
    top.shapes(layout.layer(*TOPMETAL1)).insert(pya.DBox(pad.left, pad.bottom, pad.right, lead.top))
    top.shapes(layout.layer(*TOPMETAL2)).insert(pad)
    x0 = pad.center().x - ((columns - 1) * VIA_PITCH + VIA) / 2
    y0 = pad.center().y - ((rows - 1) * VIA_PITCH + VIA) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = x0 + i * VIA_PITCH, y0 + j * VIA_PITCH
            top.shapes(layout.layer(*TOPVIA2)).insert(pya.DBox(x, y, x + VIA, y + VIA))
    top.shapes(layout.layer(*TOPMETAL2_TEXT)).insert(pya.DText(name, pya.DTrans(pad.center().x, pad.center().y)))

# Tie the substrate around the coil and its pads
inner = top.dbbox().enlarged(RING_CLEARANCE, RING_CLEARANCE)
outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
ring = pya.Region(outer.to_itype(layout.dbu)) - pya.Region(inner.to_itype(layout.dbu))
top.shapes(layout.layer(*ACTIV)).insert(ring)
top.shapes(layout.layer(*METAL1)).insert(ring)
top.shapes(layout.layer(*PSD)).insert(ring.sized(int(round(RING_IMPLANT / layout.dbu))))
middle = inner.enlarged(RING_WIDTH / 2, RING_WIDTH / 2)
contacts = layout.layer(*CONT)
for (x1, y1), (x2, y2) in [((middle.left, middle.bottom), (middle.right, middle.bottom)),
                           ((middle.left, middle.top), (middle.right, middle.top)),
                           ((middle.left, middle.bottom), (middle.left, middle.top)),
                           ((middle.right, middle.bottom), (middle.right, middle.top))]:
    length = max(x2 - x1, y2 - y1)
    count = int(length // CONTACT_PITCH)
    for k in range(1, count):
        x = x1 + (x2 - x1) * k / count
        y = y1 + (y2 - y1) * k / count
        x, y = round(x / 0.005) * 0.005, round(y / 0.005) * 0.005
        top.shapes(contacts).insert(pya.DBox(x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2))
top.shapes(layout.layer(*METAL1_TEXT)).insert(pya.DText("VSS", pya.DTrans(middle.left, middle.center().y)))

# Write the cell and its empty group list
outdir.mkdir(parents=True, exist_ok=True)
path = outdir / "wilo_coil.gds"
partial = outdir / "wilo_coil.partial.gds"
layout.write(str(partial), pya.SaveLayoutOptions())
os.replace(partial, path)
(outdir / "wilo_coil.groups.json").write_text(json.dumps({"cell": "wilo_coil", "groups": []}) + "\n")
box = top.dbbox()
print(f"inductor2: {path}: w {w} um, s {s} um, d {d} um, {turns} turns, {box.width():.2f} x {box.height():.2f} um")

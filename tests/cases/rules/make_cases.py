"""Rule measure test layouts."""

import json
import pathlib
import re
import sys

TARGET = pathlib.Path(__file__).resolve().parent / "cases.json"

# Neighbour widths at or above each layer's minimum width, in nm
NARROW = {"Metal1": 200, "Metal2": 200, "Metal3": 200, "Metal4": 200, "Metal5": 200,
          "TopMetal1": 2000, "TopMetal2": 2000}

TIE = [0, 0, 1000, 1000]

CASES = {}


def add(name, *parts, cells=None):
    """Record a case as one cell named after it, or as the given cells."""
    if cells is None:
        cells = {name: merged(*parts)}
    CASES[name] = cells


def merged(*parts):
    layers = {}
    for part in parts:
        for layer, boxes in part.items():
            layers.setdefault(layer, []).extend(boxes)
    return layers


def tie(box=TIE):
    """Return a substrate tie with pSD over its Activ by the kit's 0.03 um."""
    left, bottom, right, top = box
    return {"Activ": [box], "pSD": [[left - 30, bottom - 30, right + 30, top + 30]]}


def n_plus(*boxes):
    return {"Activ": list(boxes)}


def beside(layer, width, space, run):
    """Return a wide line and a narrow neighbour on its right that runs beside it for run nm."""
    right = width + space
    return {layer: [[0, 0, width, run + 1000], [right, 0, right + NARROW[layer], run]]}


def two_gaps(layer, width, left, right, run):
    """Return a wide line with a narrow neighbour on each side, listed from left to right."""
    narrow = NARROW[layer]
    return {layer: [[-left - narrow, 0, -left, run], [0, 0, width, run + 1000],
                    [width + right, 0, width + right + narrow, run]]}


# LU.b at the limit
add("lu_inside", tie(), n_plus([2000, 0, 20995, 1000]))
add("lu_past", tie(), n_plus([2000, 0, 21005, 1000]))
add("lu_diagonal_at_limit", tie(), n_plus([1500, 1500, 13000, 17000]))

# LU.b distances off the vertices and in pairs
add("lu_pythagorean", tie(), n_plus([1500, 1500, 10000, 13000]))
add("lu_between_ties", tie(), tie([31000, 0, 32000, 1000]), n_plus([2000, 0, 30000, 1000]))
add("lu_two_far_right", tie(), n_plus([-13000, 0, -2000, 1000], [2000, 0, 19000, 1000]))
add("lu_two_far_left", tie(), n_plus([-18000, 0, -2000, 1000], [2000, 0, 14000, 1000]))

# LU.b layer derivation
add("lu_no_tie", n_plus([0, 0, 5000, 1000]))
add("lu_tie_in_nwell", tie(), {"NWell": [[-500, -500, 1500, 1500]]}, n_plus([2000, 0, 5000, 1000]))
add("lu_no_n_plus", tie(), n_plus([3000, 0, 4000, 1000]), {"NWell": [[2500, -500, 4500, 1500]]})
add("lu_excluded", tie(), n_plus([2000, 0, 5000, 1000]),
    n_plus([30000, 0, 31000, 1000]), {"nSD:block": [[29500, -500, 31500, 1500]]},
    n_plus([40000, 0, 41000, 1000]), {"PWell:block": [[39500, -500, 41500, 1500]]},
    n_plus([50000, 0, 51000, 1000]), {"NWell": [[49500, -500, 51500, 1500]]})
add("lu_gate_past", tie(), n_plus([2000, 0, 21005, 1000]), {"GatPoly": [[20000, -500, 21005, 1500]]})

# M1.e and Mn.e at the limit
add("m1_e_at_limit", beside("Metal1", 400, 220, 2000))
add("m1_e_past", beside("Metal1", 400, 215, 2000))
add("m2_e_at_limit", beside("Metal2", 400, 240, 2000))
add("m2_e_past", beside("Metal2", 400, 235, 2000))
add("m5_e_at_limit", beside("Metal5", 400, 240, 2000))
add("m5_e_past", beside("Metal5", 400, 235, 2000))

# M1.e and Mn.e thresholds
add("m1_e_narrow", beside("Metal1", 300, 200, 2000))
add("m1_e_short_run", beside("Metal1", 400, 200, 1000))
add("m2_e_narrow", beside("Metal2", 390, 220, 2000))
add("m1_e_just_wide", beside("Metal1", 305, 215, 2000))
add("m1_e_just_long", beside("Metal1", 400, 215, 1005))

# M1.e gaps in pairs
add("m1_e_two_gaps_left_nearer", two_gaps("Metal1", 400, 190, 210, 2000))
add("m1_e_two_gaps_right_nearer", two_gaps("Metal1", 400, 210, 190, 2000))

# M1.e beside a neighbour with a jog on its facing side
add("m1_e_jogged_neighbour", {"Metal1": [[0, 0, 400, 3000], [600, 0, 800, 900], [605, 900, 800, 1800]]})

# M1.f and Mn.f at the limit and the thresholds
add("m1_f_at_limit", beside("Metal1", 10005, 600, 10005))
add("m1_f_past", beside("Metal1", 10005, 595, 10005))
add("m3_f_past", beside("Metal3", 10005, 595, 10005))
add("m1_f_narrow", beside("Metal1", 10000, 300, 10005))
add("m1_f_short_run", beside("Metal1", 10005, 300, 10000))

# TM2.bR at the limit and the thresholds
add("tm2_at_limit", beside("TopMetal2", 6000, 5000, 50005))
add("tm2_past", beside("TopMetal2", 6000, 4995, 50005))
add("tm2_narrow", beside("TopMetal2", 5000, 3000, 50005))
add("tm2_just_wide", beside("TopMetal2", 5005, 4995, 50005))
add("tm2_short_run", beside("TopMetal2", 6000, 3000, 50000))
add("tm2_inductor", beside("TopMetal2", 6000, 3000, 50005), {"IND": [[-1000, -1000, 7000, 52005]]})

# TopMetal1 without a wide-line rule
add("tm1_wide", {"TopMetal1": [[0, 0, 10000, 60000], [12000, 0, 22000, 60000]]})

# Two top cells
add("two_tops", cells={"first": beside("Metal1", 400, 220, 2000), "second": tie()})


def main(argv):
    target = pathlib.Path(argv[1]) if len(argv) > 1 else TARGET
    text = json.dumps({"unit": "nm", "cases": CASES}, indent=1)

    # Put each box on one line
    text = re.sub(r"\[\s*(-?\d+),\s*(-?\d+),\s*(-?\d+),\s*(-?\d+)\s*\]", r"[\1, \2, \3, \4]", text)
    target.write_text(text + "\n")
    print(f"make_cases: wrote {len(CASES)} cases to {target}")


if __name__ == "__main__":
    main(sys.argv)

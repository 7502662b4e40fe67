"""Latch-up distance and wide-line space measure."""

import argparse
import json
import math
import pathlib
import sys

import klayout.db as db
import numpy

from layers import (ACTIV, DIGISUB, IND, METAL1, METAL2, METAL3, METAL4, METAL5, NSD_BLOCK, NWELL,
                    PSD, PWELL_BLOCK, TOPMETAL2, region)

LU_B_LIMIT = 20.0

# LU.b resolution in database units
# The bisection stops one unit apart, the polygon that stands for the circle falls
# short of it by at most one unit of sag and 1.5 units of rounding, and a boolean
# may drop a sliver thinner than one unit. Together these stay under five units.
LU_B_RESOLUTION = 5

# Search beside a wide line to ten times the limit
SEARCH = 10

LU_B_LAYERS = {
    "n_plus": "Activ not pSD and not nSD:block, outside NWell, PWell:block and the DigiSub border",
    "tie": "Activ and pSD, outside NWell, PWell:block and the DigiSub border",
}


class MeasureError(Exception):
    pass


# Rules

def wide_rule(name, layer_name, layer, limit, width, run, exclude=None):
    return {"rule": name, "layer": layer_name, "gds": layer, "limit": limit,
            "width": width, "run": run, "exclude": exclude}


WIDE_RULES = [wide_rule("M1.e", "Metal1", METAL1, 0.22, 0.3, 1.0),
              wide_rule("M1.f", "Metal1", METAL1, 0.6, 10.0, 10.0)]
for number, layer in ((2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5)):
    WIDE_RULES += [wide_rule(f"M{number}.e", f"Metal{number}", layer, 0.24, 0.39, 1.0),
                   wide_rule(f"M{number}.f", f"Metal{number}", layer, 0.6, 10.0, 10.0)]

# The kit's deck leaves TopMetal2 under IND out of the wide lines of TM2.bR
WIDE_RULES.append(wide_rule("TM2.bR", "TopMetal2", TOPMETAL2, 5.0, 5.0, 50.0, exclude=IND))


# Reading

def read_top(path):
    if not path.is_file():
        raise MeasureError(f"no GDS at {path}")
    if path.stat().st_size == 0:
        raise MeasureError(f"{path} is empty")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except (RuntimeError, OSError) as error:
        raise MeasureError(f"{path} cannot be read: {error}") from error
    tops = layout.top_cells()
    if not tops:
        raise MeasureError(f"{path} holds no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise MeasureError(f"{path} has {len(tops)} top cells ({names}), not one")
    return layout, tops[0]


def units(layout, microns):
    return round(microns / layout.dbu)


def microns(layout, value):
    return round(float(value) * layout.dbu, 4)


# Distances

def point_distances(points, edges):
    """Return the Euclidean distance of each point to the nearest of the edges."""
    x1, y1, x2, y2 = (edges[:, column][None, :] for column in range(4))
    x, y = points[:, 0][:, None], points[:, 1][:, None]
    dx, dy = x2 - x1, y2 - y1
    length = numpy.maximum(dx * dx + dy * dy, 1e-12)
    along = numpy.clip(((x - x1) * dx + (y - y1) * dy) / length, 0.0, 1.0)
    return numpy.hypot(x - x1 - along * dx, y - y1 - along * dy).min(axis=1)


def edge_array(edges):
    return numpy.array([[edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y] for edge in edges], dtype=float)


def pair_distance(pair):
    """Return the Euclidean distance between the two edges of a pair, which never cross."""
    first, second = pair.first, pair.second
    points = numpy.array([[first.p1.x, first.p1.y], [first.p2.x, first.p2.y]], dtype=float)
    others = numpy.array([[second.p1.x, second.p1.y], [second.p2.x, second.p2.y]], dtype=float)
    return min(point_distances(points, edge_array([second])).min(),
               point_distances(others, edge_array([first])).min())


# LU.b

def latchup_regions(layout, cell):
    """Return the N+ area and the substrate ties as the kit's deck derives them."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)

    # Cut PWell along the DigiSub border as the deck does
    digisub = region(layout, cell, DIGISUB)
    border = digisub - digisub.sized(-max(1, units(layout, 0.001)))
    not_pwell = region(layout, cell, NWELL) + region(layout, cell, PWELL_BLOCK) + border

    n_plus = activ - psd - region(layout, cell, NSD_BLOCK) - not_pwell
    ties = (activ & psd) - not_pwell
    return n_plus.merged(), ties.merged()


def disk(radius):
    """Return a polygon inside the circle of a radius in database units, short of it by under 2.5 units."""
    sides = 8 * math.ceil(math.pi / math.acos(1 - 1 / radius) / 8) if radius > 1 else 8

    # Round every vertex toward the centre, so the polygon never reaches past the circle
    points = []
    for k in range(sides):
        angle = 2 * math.pi * k / sides
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def covered(n_plus, ties, reach):
    if reach < 1:
        return False
    return (n_plus - ties.minkowski_sum(disk(reach))).is_empty()


def measure_latchup(layout, cell):
    n_plus, ties = latchup_regions(layout, cell)
    result = {"rule": "LU.b", "limit_um": LU_B_LIMIT, "resolution_um": microns(layout, LU_B_RESOLUTION)}
    if n_plus.is_empty():
        return dict(result, status="no N+ area outside NWell", worst_um=None, margin_um=None, passed=True)
    if ties.is_empty():
        return dict(result, status="no substrate tie", worst_um=None, margin_um=None, passed=False)

    # Bracket the largest distance
    limit = units(layout, LU_B_LIMIT)
    box = n_plus.bbox() + ties.bbox()
    far = math.ceil(math.hypot(box.width(), box.height())) + 2 * LU_B_RESOLUTION
    passed = covered(n_plus, ties, limit)
    lower, upper = (0, limit) if passed else (limit, far)
    if not passed and not covered(n_plus, ties, far):
        raise MeasureError(f"LU.b: ties sized by the cell's diagonal leave N+ area of cell {cell.name} uncovered")

    # Bisect on the reach of the ties
    while upper - lower > 1:
        middle = (lower + upper) // 2
        if covered(n_plus, ties, middle):
            upper = middle
        else:
            lower = middle

    # Find the farthest points beyond the lower reach
    beyond = n_plus - ties.minkowski_sum(disk(lower)) if lower >= 1 else n_plus
    points = numpy.array([[edge.p1.x, edge.p1.y] for polygon in beyond.each() for edge in polygon.each_edge()],
                         dtype=float)
    distances = point_distances(points, edge_array(ties.edges().each()))
    farthest = int(distances.argmax())
    found = distances[farthest]
    if found > upper + LU_B_RESOLUTION:
        raise MeasureError(f"LU.b: a point of cell {cell.name} lies {microns(layout, found)} um from a tie, "
                           f"past the bisection's bound of {microns(layout, upper)} um")

    return dict(result, status="measured", worst_um=microns(layout, upper), found_um=microns(layout, found),
                where_um=[microns(layout, value) for value in points[farthest]],
                margin_um=round(LU_B_LIMIT - microns(layout, upper), 4), passed=passed)


# Wide-line spaces

def measure_rule(layout, cell, rule):
    entry = {"rule": rule["rule"], "layer": rule["layer"], "limit_um": rule["limit"],
             "width_um": rule["width"], "run_um": rule["run"]}
    metal = region(layout, cell, rule["gds"])
    drawn = metal - region(layout, cell, rule["exclude"]) if rule["exclude"] else metal

    # Keep the parts wider than the threshold as the deck does
    half = units(layout, rule["width"] / 2)
    wide = drawn.sized(-half).sized(half)
    if wide.is_empty():
        return dict(entry, status="no wide line", passed=True)

    # Measure the nearest metal with a run above the threshold
    # The run must pass the threshold by one database unit, as in the deck.
    run = units(layout, rule["run"]) + 1
    limit = units(layout, rule["limit"])
    pairs = list(metal.separation_check(wide, SEARCH * limit, min_projection=run).each())
    if not pairs:
        return dict(entry, status="no neighbour", passed=True)
    space, nearest = min((pair_distance(pair), index) for index, pair in enumerate(pairs))
    centre = pairs[nearest].bbox().center()

    # Check at the limit with the deck's own test
    flagged = metal.separation_check(wide, limit, min_projection=run).count()
    if (flagged > 0) != (space < limit):
        raise MeasureError(f"{rule['rule']}: the nearest space of {microns(layout, space)} um and the check at "
                           f"{rule['limit']} um disagree in cell {cell.name}")
    return dict(entry, status="measured", space_um=microns(layout, space),
                margin_um=round(microns(layout, space) - rule["limit"], 4),
                where_um=[microns(layout, centre.x), microns(layout, centre.y)], passed=flagged == 0)


def measure_wide(layout, cell):
    rules = [measure_rule(layout, cell, rule) for rule in WIDE_RULES]
    measured = [entry for entry in rules if entry["status"] == "measured"]
    worst = min(measured, key=lambda entry: (entry["margin_um"], entry["space_um"])) if measured else None
    if worst:
        summary = (f"wide-line space {worst['space_um']:.3f} um on {worst['layer']} ({worst['rule']}, "
                   f"limit {worst['limit_um']:g} um, margin {worst['margin_um']:.3f} um)")
    else:
        layers = sorted({entry["layer"] for entry in rules if entry["status"] == "no neighbour"},
                        key=[rule["layer"] for rule in WIDE_RULES].index)
        if layers:
            summary = (f"wide lines on {', '.join(layers)} but no metal beside them with a run above the "
                       f"threshold within {SEARCH} times the limit")
        else:
            summary = "no line wider than the wide-line thresholds on Metal1 to TopMetal2"
    return {"worst": worst, "summary": summary, "rules": rules}


# Cells

def latchup_text(latchup):
    if latchup["status"] == "measured":
        return (f"LU.b worst {latchup['worst_um']:.3f} um to within {latchup['resolution_um']:g} um "
                f"(limit {latchup['limit_um']:g} um, margin {latchup['margin_um']:.3f} um)")
    if latchup["status"] == "no substrate tie":
        return "LU.b unmeasured"
    return "LU.b no N+ area outside NWell"


def failures(latchup, wide):
    found = []
    if latchup["status"] == "no substrate tie":
        found.append("LU.b: N+ area outside NWell and no substrate tie in the cell")
    elif not latchup["passed"]:
        x, y = latchup["where_um"]
        found.append(f"LU.b: N+ area at ({x:g}, {y:g}) um lies {latchup['worst_um']:.3f} um from the nearest "
                     f"substrate tie, past {latchup['limit_um']:g} um")
    for entry in wide["rules"]:
        if not entry["passed"]:
            x, y = entry["where_um"]
            found.append(f"{entry['rule']}: space {entry['space_um']:.3f} um beside a wide {entry['layer']} line "
                         f"at ({x:g}, {y:g}) um, under {entry['limit_um']:g} um")
    return found


def measure(path):
    layout, cell = read_top(path)
    latchup = measure_latchup(layout, cell)
    wide = measure_wide(layout, cell)
    found = failures(latchup, wide)
    return {"path": str(path), "cell": cell.name, "passed": not found, "failures": found,
            "lu_b": latchup, "wide_line": wide}


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Measure LU.b and the wide-line spaces of the top cell of each GDS.")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--json", metavar="PATH", help="write the per-cell results as JSON")
    arguments = parser.parse_args(argv)

    print(f"rule_measure: LU.b limit {LU_B_LIMIT:g} um, resolution {LU_B_RESOLUTION} database units; "
          f"N+ area is {LU_B_LAYERS['n_plus']}; tie is {LU_B_LAYERS['tie']}")
    print(f"rule_measure: wide-line rules {' '.join(rule['rule'] for rule in WIDE_RULES)}, spaces searched "
          f"to {SEARCH} times each limit; TopMetal1 has no wide-line rule in the kit")

    cells, errors = [], []
    for name in arguments.gds:
        path = pathlib.Path(name)
        try:
            result = measure(path)
        except MeasureError as error:
            print(f"rule_measure: {path}: FAIL {error}")
            errors.append({"path": str(path), "error": str(error)})
            continue
        cells.append(result)
        line = (f"rule_measure: {path}: {result['cell']} {'pass' if result['passed'] else 'FAIL'}, "
                f"{latchup_text(result['lu_b'])}, {result['wide_line']['summary']}")
        print(" | ".join([line] + result["failures"]))

    # Write the results
    if arguments.json:
        target = pathlib.Path(arguments.json)
        target.parent.mkdir(parents=True, exist_ok=True)
        report = {"lu_b_layers": LU_B_LAYERS, "search_factor": SEARCH,
                  "topmetal1": "no wide-line rule in the kit", "cells": cells, "errors": errors}
        target.write_text(json.dumps(report, indent=2) + "\n")
        print(f"rule_measure: wrote {target}")

    passed = sum(result["passed"] for result in cells)
    print(f"rule_measure: {passed} of {len(arguments.gds)} files pass")
    return 0 if passed == len(arguments.gds) else 1


if __name__ == "__main__":
    sys.exit(main())

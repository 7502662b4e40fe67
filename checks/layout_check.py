"""Matched group layout check."""

import argparse
import json
import math
import pathlib
import sys

import klayout.db as db

from layers import ACTIV, CONT, GATPOLY, METAL1, NWELL, PSD, region

TAP_NAMES = {"p": "ptap", "n": "ntap"}


class CellError(Exception):
    pass


class Garbled(CellError):
    pass


# Group list

def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise Garbled(f"{where} holds {value!r}, not a number")
    return float(value)


def field(entry, key, kind, where):
    if not isinstance(entry, dict):
        raise Garbled(f"{where} is not an object")
    if key not in entry:
        raise Garbled(f"{where} has no '{key}'")
    value = entry[key]
    if not isinstance(value, kind):
        raise Garbled(f"'{key}' of {where} is a {type(value).__name__}, not a {kind.__name__}")
    return value


def read_unit(entry, where):
    role = field(entry, "role", str, where)
    if not role.strip():
        raise Garbled(f"{where} has an empty role")
    box = field(entry, "box", list, where)
    if len(box) != 4:
        raise Garbled(f"the box of {where} holds {len(box)} numbers, not 4")
    left, bottom, right, top = (number(value, f"the box of {where}") for value in box)
    if left >= right or bottom >= top:
        raise Garbled(f"the box of {where} is empty or inverted")
    return {"role": role, "box": (left, bottom, right, top)}


def read_groups(path):
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CellError(f"no group list at {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise Garbled(f"group list {path} cannot be read: {error}") from error
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise Garbled(f"group list {path} is not valid JSON ({error})") from error

    # Check the top level
    try:
        cell = field(data, "cell", str, "the group list")
        entries = field(data, "groups", list, "the group list")
    except Garbled as error:
        raise Garbled(f"group list {path} is garbled: {error}") from None

    # Check every group
    groups = []
    try:
        for g, entry in enumerate(entries, 1):
            where = f"group {g}"
            name = field(entry, "name", str, where)
            if not name.strip():
                raise Garbled(f"{where} has an empty name")
            where = f"group {name}"
            ring = field(entry, "ring", str, where)
            if ring not in TAP_NAMES:
                raise Garbled(f"{where} asks for ring '{ring}', not p or n")
            rows = field(entry, "rows", list, where)
            if not rows:
                raise Garbled(f"{where} has no rows")
            units = []
            for r, row in enumerate(rows, 1):
                if not isinstance(row, list) or not row:
                    raise Garbled(f"row {r} of {where} is not a list of units")
                units.append([read_unit(unit, f"unit {u} of row {r} of {where}")
                              for u, unit in enumerate(row, 1)])
                for before, after in zip(units[-1], units[-1][1:]):
                    if after["box"][0] < before["box"][2]:
                        raise Garbled(f"the units of row {r} of {where} are not listed left to right")
            if name in (group["name"] for group in groups):
                raise Garbled(f"group name {name} is used twice")
            groups.append({"name": name, "ring": ring, "rows": units})
    except Garbled as error:
        raise Garbled(f"group list {path} is garbled: {error}") from None
    return cell, groups


# Layout

class Cell:
    def __init__(self, path):
        if not path.is_file():
            raise CellError(f"no GDS at {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise CellError(f"{path} cannot be read: {error}") from error
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise CellError(f"{path} has {len(tops)} top cells, not one")
        self.top = tops[0]
        self.name = self.top.name

        # Derive the layers
        self.activ = self.region(ACTIV)
        self.gatpoly = self.region(GATPOLY)
        self.cont = self.region(CONT)
        self.metal1 = self.region(METAL1)
        self.psd = self.region(PSD)
        self.nwell = self.region(NWELL)
        self.gates = self.gatpoly & self.activ

        # Split the taps by kind
        # A tap is told from device diffusion by its implant and well alone, because
        # NMOS diffusion has no pSD and PMOS diffusion carries pSD inside NWell.
        diffusion = self.activ - self.gatpoly
        self.taps = {
            "p": ((diffusion & self.psd) - self.nwell).merged(),
            "n": ((diffusion & self.nwell) - self.psd).merged(),
            "any": diffusion.merged(),
        }

    def region(self, layer):
        return region(self.layout, self.top, layer)

    def box(self, microns):
        dbu = self.layout.dbu
        return db.Box(*(round(value / dbu) for value in microns))

    def loops_around(self, kind, box):
        found = []
        inside = db.Region(box)
        for polygon in self.taps[kind].each():
            for h in range(polygon.holes()):
                hole = db.Polygon(list(polygon.each_point_hole(h)))
                if (inside - db.Region(hole)).is_empty():
                    found.append((polygon, hole))
        return found


def check_ring(cell, group, box):
    """Return the failures of a group's guard ring and the area inside it."""
    kind = group["ring"]
    label = f"cell {cell.name}, group {group['name']}"
    loops = cell.loops_around(kind, box)

    # Accept a strapped ring of the right kind
    for polygon, hole in sorted(loops, key=lambda loop: loop[1].area()):
        tap = db.Region(polygon)
        contacts = cell.cont & tap
        if not (contacts & cell.metal1).is_empty():
            return [], hole.bbox()
    if loops:
        return [f"{label}: the closed {TAP_NAMES[kind]} guard ring around the group "
                "has no contacts under Metal1"], loops[0][1].bbox()

    # Explain the missing ring
    other = "n" if kind == "p" else "p"
    closed = cell.loops_around("any", box)
    if cell.loops_around(other, box):
        problem = f"is {TAP_NAMES[other]}, not {TAP_NAMES[kind]}"
    elif closed:
        problem = (f"is a closed tap that is not {TAP_NAMES[kind]} all the way round "
                   f"({'pSD missing or NWell over it' if kind == 'p' else 'NWell missing or pSD over it'})")
    else:
        problem = "is open or missing"
    inside = closed[0][1].bbox() if closed else cell.top.bbox()
    return [f"{label}: no closed {kind} guard ring around the group, the tap around it {problem}"], inside


def check_row(cell, group, r, row, inside, others):
    label = f"cell {cell.name}, group {group['name']}, row {r}"
    failures = []
    boxes = [cell.box(unit["box"]) for unit in row]
    has_device = [not cell.gates.inside(db.Region(box)).is_empty() for box in boxes]

    # Require a device in every inner unit
    for u in range(1, len(row) - 1):
        if not has_device[u]:
            failures.append(f"{label}: unit {u + 1} ({row[u]['role']}) has no device in its box")

    # Require a dummy at each end
    matched = [u for u, unit in enumerate(row) if unit["role"] != "D"]
    band_bottom = min(box.bottom for box in boxes)
    band_top = max(box.top for box in boxes)
    for side, end in (("left", 0), ("right", len(row) - 1)):
        role = row[end]["role"]
        if role == "D":
            if not has_device[end]:
                failures.append(f"{label}: the {side} dummy has no device in its box")
            continue
        if not has_device[end]:
            failures.append(f"{label}: the {side} end unit ({role}) has no device in its box")
        outer = boxes[matched[0] if side == "left" else matched[-1]]
        if side == "left":
            beyond = db.Box(inside.left, band_bottom, outer.left, band_top)
        else:
            beyond = db.Box(outer.right, band_bottom, inside.right, band_top)
        devices = cell.gates.overlapping(db.Region(beyond)).not_interacting(others)
        if devices.is_empty():
            failures.append(f"{label}: no dummy at the {side} end, the row ends on unit {role} "
                            "and no device lies beyond it")
        else:
            failures.append(f"{label}: the {side} end of the list is unit {role}, not a dummy")
    return failures


def check(path):
    """Return the groups and the failures of one GDS."""
    path = pathlib.Path(path)
    cell = Cell(path)
    listed, groups = read_groups(path.with_suffix(".groups.json"))
    if listed != cell.name:
        raise CellError(f"the group list names cell {listed}, but the GDS top cell is {cell.name}")

    failures = []
    for group in groups:
        units = [unit for row in group["rows"] for unit in row]
        box = db.Box()
        for unit in units:
            box += cell.box(unit["box"])

        # Collect the units of other groups
        # These are left out of the search beyond a row end, so a device of a
        # neighbouring group is never taken for this row's dummy.
        others = db.Region()
        for other in groups:
            if other is not group:
                for row in other["rows"]:
                    for unit in row:
                        others.insert(cell.box(unit["box"]))

        # Check the ring and the rows
        found, inside = check_ring(cell, group, box)
        failures += found
        for r, row in enumerate(group["rows"], 1):
            failures += check_row(cell, group, r, row, inside, others)
    return groups, failures


def summary(groups):
    if not groups:
        return "pass, no matched groups to check"
    parts = []
    for group in groups:
        rows = len(group["rows"])
        parts.append(f"group {group['name']} in a closed {group['ring']} guard ring "
                     f"with dummies at both ends of {rows} row{'s' if rows > 1 else ''}")
    return "pass, " + ", ".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Check matched groups against their guard rings and dummies.")
    parser.add_argument("gds", nargs="+")
    arguments = parser.parse_args(argv)

    failed = 0
    for path in arguments.gds:
        try:
            groups, failures = check(path)
        except CellError as error:
            print(f"layout_check: {path}: FAIL {error}")
            failed += 1
            continue
        if failures:
            print(f"layout_check: {path}: FAIL " + " | ".join(failures))
            failed += 1
        else:
            print(f"layout_check: {path}: {summary(groups)}")

    print(f"layout_check: {len(arguments.gds) - failed} of {len(arguments.gds)} cells pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

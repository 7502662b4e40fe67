"""Guard ring connectivity check."""

import argparse
import pathlib
import sys

import klayout.db as db

from layers import ACTIV, CONT, GATPOLY, METAL1, METAL1_TEXT, NWELL, PSD, region


class RingError(Exception):
    pass


def closed_loop(found, name):
    polygons = list(found.each())
    if len(polygons) != 1:
        raise RingError(f"{name} forms {len(polygons)} pieces, not one closed ring")
    if polygons[0].holes() != 1:
        raise RingError(f"{name} is not closed around the clear area")


def check(path, kind):
    path = pathlib.Path(path)
    if not path.is_file():
        raise RingError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingError(f"{path} cannot be read: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RingError(f"{path} has {len(tops)} top cells")
    cell = tops[0]

    # Require no device
    if not region(layout, cell, GATPOLY).is_empty():
        raise RingError("GatPoly is drawn, so the ring holds a device")

    # Require closed tap and metal
    activ = region(layout, cell, ACTIV)
    closed_loop(activ, "Activ")
    metal = region(layout, cell, METAL1)
    closed_loop(metal, "Metal1")
    contacts = region(layout, cell, CONT)
    if contacts.is_empty() or not (contacts - activ).is_empty() or not (contacts - metal).is_empty():
        raise RingError("the contacts do not join the tap to Metal1")

    # Require the implant or well
    if kind == "p":
        if not (activ - region(layout, cell, PSD)).is_empty():
            raise RingError("pSD does not cover the whole ptap")
        if not (region(layout, cell, NWELL) & activ).is_empty():
            raise RingError("a ptap lies in NWell")
    else:
        if not (activ - region(layout, cell, NWELL)).is_empty():
            raise RingError("NWell does not cover the whole ntap")

    # Require the port label on the ring metal
    index = layout.find_layer(*METAL1_TEXT)
    labels = []
    if index is not None:
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text() and shape.text.string == "B":
                labels.append(shapes.trans() * shape.text.position())
            shapes.next()
    if not labels:
        raise RingError("no label B on Metal1")
    for point in labels:
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        if (probe & metal).is_empty():
            raise RingError("label B is not on the ring's Metal1")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["p", "n"])
    parser.add_argument("gds", nargs="+")
    arguments = parser.parse_args(argv)
    failed = 0
    for path in arguments.gds:
        try:
            check(path, arguments.kind)
            print(f"ring_check: {path}: one closed {arguments.kind} ring, port B, no device")
        except RingError as error:
            print(f"ring_check: {path}: FAIL {error}")
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

"""Implant and block layers of poly resistors."""

import argparse
import os
import pathlib
import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
ADDED = {"rhigh": (NSD, EXTBLOCK), "rppd": (EXTBLOCK,)}


class LayerError(Exception):
    pass


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.shapes(index))


def add_layers(path):
    """Give every rhigh body of a GDS nSD and EXTBlock, and every rppd body EXTBlock; return the count of bodies."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayerError(f"{path} cannot be read: {error}") from error

    # Copy the pSD of each body onto the missing layers
    #
    # Magic writes rhigh and rppd alike, with pSD alone, so the kind is told
    # by the generator's cell name. The kit's rules and Magic's GDS reader
    # ask for an EXTBlock over both and for nSD beside pSD over an rhigh.
    bodies = 0
    for cell in layout.each_cell():
        resistors = shapes(layout, cell, POLYRES)
        if resistors.is_empty():
            continue
        kind = next((name for name in ADDED if cell.name.startswith(name)), None)
        if kind is None:
            raise LayerError(f"{path}: cell {cell.name} holds a PolyRes body but is neither an rhigh nor an rppd cell")
        implant = shapes(layout, cell, PSD).merged().interacting(resistors)
        uncovered = resistors - implant
        if not uncovered.is_empty():
            box = uncovered.bbox().to_dtype(layout.dbu)
            raise LayerError(f"{path}: cell {cell.name} has an {kind} body at {box} without pSD over it")
        for layer in ADDED[kind]:
            cell.shapes(layout.layer(*layer)).insert(implant)
        bodies += resistors.merged().count()

    # Write beside the file and rename
    partial = path.with_name(path.stem + ".layers.gds")
    layout.write(str(partial))
    os.replace(partial, path)
    return bodies


def main(argv=None):
    parser = argparse.ArgumentParser(description="Add the implant and block layers of the poly resistors of GDS files.")
    parser.add_argument("gds", nargs="+", type=pathlib.Path)
    arguments = parser.parse_args(argv)

    for path in arguments.gds:
        if not path.is_file():
            print(f"resistor_layers: no GDS at {path}", file=sys.stderr)
            return 1
        try:
            bodies = add_layers(path)
        except LayerError as error:
            print(f"resistor_layers: {error}", file=sys.stderr)
            return 1
        print(f"resistor_layers: {path}: {bodies} resistor bodies given their layers")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Implant layers of rhigh resistors."""

import argparse
import os
import pathlib
import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


class LayerError(Exception):
    pass


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.shapes(index))


def add_layers(path):
    """Give every rhigh body of a GDS its nSD and EXTBlock; return the count of bodies."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayerError(f"{path} cannot be read: {error}") from error

    # Copy the pSD of each body onto nSD and EXTBlock
    #
    # Magic writes an rhigh with pSD alone, where the kit's rules ask for
    # identical pSD and nSD and an EXTBlock over the body and its heads.
    bodies = 0
    for cell in layout.each_cell():
        resistors = shapes(layout, cell, POLYRES)
        if resistors.is_empty():
            continue
        implant = shapes(layout, cell, PSD).merged().interacting(resistors)
        uncovered = resistors - implant
        if not uncovered.is_empty():
            box = uncovered.bbox().to_dtype(layout.dbu)
            raise LayerError(f"{path}: cell {cell.name} has an rhigh body at {box} without pSD over it")
        for layer in (NSD, EXTBLOCK):
            cell.shapes(layout.layer(*layer)).insert(implant)
        bodies += resistors.merged().count()

    # Write beside the file and rename
    partial = path.with_name(path.stem + ".layers.gds")
    layout.write(str(partial))
    os.replace(partial, path)
    return bodies


def main(argv=None):
    parser = argparse.ArgumentParser(description="Add nSD and EXTBlock over the rhigh resistors of GDS files.")
    parser.add_argument("gds", nargs="+", type=pathlib.Path)
    arguments = parser.parse_args(argv)

    for path in arguments.gds:
        if not path.is_file():
            print(f"rhigh_layers: no GDS at {path}", file=sys.stderr)
            return 1
        try:
            bodies = add_layers(path)
        except LayerError as error:
            print(f"rhigh_layers: {error}", file=sys.stderr)
            return 1
        print(f"rhigh_layers: {path}: {bodies} rhigh bodies given nSD and EXTBlock")
    return 0


if __name__ == "__main__":
    sys.exit(main())

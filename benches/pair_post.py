"""Matched pair offset figures."""

import decimal
import os
import pathlib
import sys

CELLS = ("n_s", "n_m", "n_l", "p_s", "p_m", "p_l")
GATES = "pair_gates.txt"


class BenchError(Exception):
    pass


def read_gates(path):
    if not path.is_file():
        raise BenchError(f"no gate voltages at {path}, which the deck writes")

    # Split header and values
    rows = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(rows) != 2:
        raise BenchError(f"{path} holds {len(rows)} rows, where one row of names and one of values were expected")
    names, values = rows
    if len(names) != len(values):
        raise BenchError(f"{path} has {len(names)} names but {len(values)} values")

    # Parse values as exact decimals
    gates = {}
    for name, text in zip(names, values):
        try:
            value = decimal.Decimal(text)
        except decimal.InvalidOperation:
            raise BenchError(f"{path} gives {name} as '{text}', which is not a number") from None
        if not value.is_finite():
            raise BenchError(f"{path} gives {name} as {text}")
        gates[name] = value
    return gates


def offsets(gates, path):
    result = {}
    for cell in CELLS:
        first, second = f"v(ga_{cell})", f"v(gb_{cell})"
        missing = [name for name in (first, second) if name not in gates]
        if missing:
            raise BenchError(f"{path} lacks {' and '.join(missing)}")

        # Subtract the printed decimals exactly, so that no rounding can carry a figure under its limit
        result[cell] = (gates[first] - gates[second]).scaleb(6)
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("pair_post: SIGNOFF_DIR is not set, so the run folder is unknown", file=sys.stderr)
        return 1

    # Read the run
    path = pathlib.Path(folder) / GATES
    print(f"pair_post: reading {path}")
    try:
        figures = offsets(read_gates(path), path)
    except BenchError as error:
        print(f"pair_post: {error}", file=sys.stderr)
        return 1

    # Print signed and magnitude figures
    for cell, offset in figures.items():
        print(f"offset_{cell}_uv = {offset:f}")
        print(f"offset_uv = {abs(offset):f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

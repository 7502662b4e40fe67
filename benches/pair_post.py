"""Matched pair offset figures."""

import os
import pathlib
import sys

from wrdata import BenchError, read_row, take

CELLS = ("n_s", "n_m", "n_l", "p_s", "p_m", "p_l")
GATES = "pair_gates.txt"


def offsets(gates, path):
    result = {}
    for cell in CELLS:
        first, second = take(gates, (f"v(ga_{cell})", f"v(gb_{cell})"), path)

        # Subtract the printed decimals exactly, so that no rounding can carry a figure under its limit
        result[cell] = (first - second).scaleb(6)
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
        figures = offsets(read_row(path, "gate voltages"), path)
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

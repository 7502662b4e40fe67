"""Offset figures of a pair from the voltages of its two inputs."""

import sys

from wrdata import BenchError, read_row, run_folder, take


def offsets(row, path, cells, first, second):
    """Return the offset in uV of each cell, the first input's voltage minus the second's."""
    result = {}
    for cell in cells:
        a, b = take(row, (first.format(cell), second.format(cell)), path)

        # Subtract the printed decimals exactly, so that no rounding can carry a figure under its limit
        result[cell] = (a - b).scaleb(6)
    return result


def report(script, table, what, cells, first, second):
    """Read a bench's table in the run folder and print its offsets; return the exit status."""
    # Read the run
    try:
        path = run_folder() / table
        print(f"{script}: reading {path}")
        figures = offsets(read_row(path, what), path, cells, first, second)
    except BenchError as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1

    # Print signed and magnitude figures
    for cell, offset in figures.items():
        print(f"offset_{cell}_uv = {offset:f}")
        print(f"offset_uv = {abs(offset):f}")
    return 0

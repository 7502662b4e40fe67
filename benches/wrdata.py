"""Reader of the tables that ngspice's wrdata writes."""

import decimal
import os
import pathlib
import sys


class BenchError(Exception):
    pass


def print_figures(program, measure):
    """Print what measure() returns as 'name = value' lines and return 0, or name the BenchError it raised and return 1."""
    try:
        found = measure()
    except BenchError as problem:
        print(f"{program}: {problem}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.10g}")
    return 0


def run_folder():
    """Return the run folder that the sign-off names in SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set, so the run folder is unknown")
    return pathlib.Path(folder)


def read_row(path, what):
    """Return the names and exact decimal values of a table of one row."""
    table = read_table(path, what)
    if len(table) != 1:
        raise BenchError(f"{path} holds {len(table) + 1} rows, where one row of names and one of values were expected")
    return table[0]


def take(row, names, path):
    """Return the values of the named columns, or fail naming the missing ones."""
    missing = [name for name in names if name not in row]
    if missing:
        raise BenchError(f"{path} lacks {' and '.join(missing)}")
    return [row[name] for name in names]


def read_table(path, what):
    """Return the rows of a table of many rows, each as names and exact decimal values."""
    if not path.is_file():
        raise BenchError(f"no {what} at {path}, which the deck writes")

    # Separate the names from the rows of values
    lines = [(number, line.split()) for number, line in
             enumerate(path.read_text(errors="replace").splitlines(), start=1) if line.strip()]
    if len(lines) < 2:
        raise BenchError(f"{path} holds {len(lines)} rows, where a row of names and rows of values were expected")
    names = lines[0][1]

    # Read every value as an exact decimal
    table = []
    for number, values in lines[1:]:
        if len(values) != len(names):
            raise BenchError(f"{path} has {len(names)} names but {len(values)} values on line {number}")
        row = {}
        for name, text in zip(names, values):
            try:
                value = decimal.Decimal(text)
            except decimal.InvalidOperation:
                raise BenchError(f"{path} gives {name} as '{text}' on line {number}, which is not a number") from None
            if not value.is_finite():
                raise BenchError(f"{path} gives {name} as {text} on line {number}")
            row[name] = value
        table.append(row)
    return table

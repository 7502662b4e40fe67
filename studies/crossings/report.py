"""Corner crossing report."""

import csv
import math
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[2]
CONFIGS = [ROOT / "signoff" / "primitives.limits.toml", ROOT / "signoff" / "primitives.toml"]


class ReportError(Exception):
    pass


def limits(paths=CONFIGS):
    """Return {row: (max, unit)} of every row with an upper limit."""
    rows = {}
    for path in paths:
        with open(path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                if "max" not in spec:
                    raise ReportError(f"{path}: row {spec['name']} has no upper limit, which this report cannot judge")
                rows[spec["name"]] = (float(spec["max"]), spec.get("unit", ""))
    return rows


def worst_values(path):
    """Return {row: (largest magnitude, where)} from a sign-off values.csv."""
    if not path.is_file():
        raise ReportError(f"no values at {path}; the crossing did not run")
    worst = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ReportError(f"{path} has no row, where and value columns")
        for number, record in enumerate(reader, start=2):
            try:
                value = abs(float(record["value"]))
            except (TypeError, ValueError):
                raise ReportError(f"{path} line {number}: value {record['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise ReportError(f"{path} line {number}: value {record['value']!r} is not finite")
            row = record["row"]
            if row not in worst or value > worst[row][0]:
                worst[row] = (value, record["where"])
    if not worst:
        raise ReportError(f"{path} holds no values")
    return worst


def report(folder, crossings, rows):
    """Print one table line per crossing and row, and return the count of missed rows."""
    missed = 0
    print("| Crossing | Row | Worst | Limit | Margin | Where | Status |")
    print("|---|---|---|---|---|---|---|")
    for crossing in crossings:
        worst = worst_values(folder / crossing / "spec" / "values.csv")
        for row, (value, where) in sorted(worst.items()):
            if row not in rows:
                raise ReportError(f"{crossing}: row {row} is in no limits file")
            limit, unit = rows[row]
            status = "met" if value <= limit else "missed"
            missed += status == "missed"
            print(f"| {crossing} | {row} | {value:.4g} {unit} | {limit:g} {unit} | {limit - value:.4g} {unit} | {where} | {status} |")
    return missed


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) < 2:
        print("usage: report.py FOLDER CROSSING...", file=sys.stderr)
        return 2
    folder = pathlib.Path(arguments[0])
    try:
        missed = report(folder, arguments[1:], limits())
    except (ReportError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    print(f"crossings: {missed} rows missed")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())

"""Cascode mirror ratio figures."""

import decimal
import sys

from wrdata import BenchError, read_row, run_folder, take

RATIOS = {"s": 1, "m": 4, "l": 16}
LOW = "mirror_low.txt"
TOP = "mirror_top.txt"
STEP = decimal.Decimal("0.000001")


def ratio_errors(row, path):
    errors = {}
    for cell, ratio in RATIOS.items():
        reference, output = take(row, (f"iref_{cell}", f"iout_{cell}"), path)
        if reference <= 0:
            raise BenchError(f"{path} gives iref_{cell} as {float(reference):g}, where a positive reference current was expected")

        # Round away from zero, so that no figure can be printed under its limit
        error = (output / (ratio * reference) - 1).scaleb(2)
        errors[cell] = error.quantize(STEP, rounding=decimal.ROUND_UP)
    return errors


def main():
    # Read both operating points
    try:
        low_path = run_folder() / LOW
        top_path = run_folder() / TOP
        print(f"mirror_post: reading {low_path} and {top_path}")
        low = read_row(low_path, "currents")
        low_errors = ratio_errors(low, low_path)
        drains = {cell: take(low, (f"vds_m2_{cell}",), low_path)[0] for cell in RATIOS}
        top_errors = ratio_errors(read_row(top_path, "currents"), top_path)
    except BenchError as error:
        print(f"mirror_post: {error}", file=sys.stderr)
        return 1

    # Print the figures of each cell
    for cell in RATIOS:
        print(f"ratio_error_{cell}_pct = {low_errors[cell]:f}")
        print(f"ratio_error_pct = {abs(low_errors[cell]):f}")
        print(f"ratio_error_{cell}_top_pct = {top_errors[cell]:f}")
        print(f"vds_m2_{cell}_mv = {drains[cell].scaleb(3):f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

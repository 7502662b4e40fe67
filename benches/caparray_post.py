"""Switched capacitor array figures."""

import decimal
import sys

from wrdata import BenchError, read_table, run_folder, take

BITS = {"s": 3, "m": 5, "l": 7}
CODES = (0, 1, 2, 4, 8, 16, 32, 64, 15, 31, 63, 127)
CARRIES = {"l": (4, 5, 6)}
TABLE = "caparray_codes.txt"
STEP = decimal.Decimal("0.000001")
DIGITS = 10
PI = decimal.Decimal("3.1415926535897932384626433833")


def away(value):
    """Round away from zero, so that no figure can be printed under its limit."""
    return value.quantize(STEP, rounding=decimal.ROUND_UP)


def significant(value):
    return value.quantize(decimal.Decimal(1).scaleb(value.adjusted() - DIGITS + 1))


def rows_by_code(table, path):
    """Return the table's rows by code, or fail on a code that is unknown, repeated or missing."""
    rows = {}
    for row in table:
        code = take(row, ("code",), path)[0]
        if code != code.to_integral_value() or int(code) not in CODES:
            raise BenchError(f"{path} gives code {code}, which the deck does not run")
        if int(code) in rows:
            raise BenchError(f"{path} gives code {int(code)} twice")
        rows[int(code)] = row
    missing = [str(code) for code in CODES if code not in rows]
    if missing:
        raise BenchError(f"{path} lacks code {' and '.join(missing)}")
    return rows


def frequency(rows, path):
    """Return the one frequency of every row, or fail on a second or a non-positive one."""
    found = {take(row, ("frequency",), path)[0] for row in rows.values()}
    if len(found) != 1:
        raise BenchError(f"{path} gives {len(found)} frequencies, where every code was expected at one")
    value = found.pop()
    if value <= 0:
        raise BenchError(f"{path} gives frequency as {value}, where a positive frequency was expected")
    return value


def admittances(rows, size, path):
    """Return conductance and susceptance of one array by its own code, from the lowest deck code that sets it."""
    mask = 2 ** BITS[size] - 1
    found = {}
    for code in sorted(CODES):
        if code & mask in found:
            continue
        conductance, susceptance = take(rows[code], (f"conductance_{size}", f"susceptance_{size}"), path)
        if conductance <= 0:
            raise BenchError(f"{path} gives conductance_{size} as {conductance} at code {code}, "
                             "where a positive conductance was expected")
        found[code & mask] = (conductance, susceptance)
    return found


def array_figures(rows, size, path):
    """Return the figures of one array as names and values, in print order."""
    bits = BITS[size]
    omega = 2 * PI * frequency(rows, path)
    values = admittances(rows, size, path)
    susceptance = {code: value[1] for code, value in values.items()}
    unit = susceptance[1] - susceptance[0]
    if unit <= 0:
        raise BenchError(f"{path} gives the unit bit of wilo_caparray_{size} as {float(unit / omega) * 1e15:.6g} fF, "
                         "where a positive step was expected")

    # Compare each bit with its weight times the unit bit. The rows share one frequency, so the
    # susceptances give these ratios without the rounding of a division by omega.
    figures = []
    for bit in range(1, bits):
        error = away(((susceptance[2 ** bit] - susceptance[0]) / (2 ** bit * unit) - 1).scaleb(2))
        figures.append((f"ratio_error_{size}_{bit}_pct", error))
        figures.append(("ratio_error_pct", abs(error)))

    # Step across each carry
    carries = [(bit, away((susceptance[2 ** bit] - susceptance[2 ** bit - 1]) / unit - 1))
               for bit in CARRIES.get(size, ())]
    figures += [(f"carry_error_{bit}_lsb", error) for bit, error in carries]
    if carries:
        figures.append(("carry_error_lsb", max(abs(error) for bit, error in carries)))

    # Describe the unit and the bank
    ones = 2 ** bits - 1
    figures.append((f"unit_delta_{size}_ff", significant((unit / omega).scaleb(15))))
    figures.append((f"unit_on_{size}_ff", significant((susceptance[ones] / omega / ones).scaleb(15))))
    figures.append((f"unit_off_{size}_ff", significant((susceptance[0] / omega / ones).scaleb(15))))
    figures.append((f"q_on_{size}", significant(susceptance[ones] / values[ones][0])))
    figures.append((f"q_off_{size}", significant(susceptance[0] / values[0][0])))
    return figures


def main():
    # Read every code and work out all figures before printing any
    try:
        path = run_folder() / TABLE
        print(f"caparray_post: reading {path}")
        rows = rows_by_code(read_table(path, "admittance table"), path)
        figures = [figure for size in BITS for figure in array_figures(rows, size, path)]
    except BenchError as error:
        print(f"caparray_post: {error}", file=sys.stderr)
        return 1

    # Print the figures of each array
    for name, value in figures:
        print(f"{name} = {value:f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

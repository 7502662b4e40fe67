"""Capacitor array post script."""

import math
import shutil

import pytest

import wilo_tools
from wilo_tools import CASES, ROOT, assert_refused, figures

POST = ROOT / "benches" / "caparray_post.py"
TABLE = "caparray_codes.txt"
CAPARRAY_CASES = CASES / "caparray"
LIMIT_PCT = 1.0
CARRY_LIMIT_LSB = 0.2
OMEGA = 2 * math.pi * 2.44e9

# The case tables were written by a short script from chosen bit errors e_k, in percent, with e_0 = 0.
# At code c, an array of n bits has susceptance (2^n - 1) x 20 uS plus 2^k x 40 uS x (1 + e_k) for each
# bit k that c & (2^n - 1) sets, and conductance of 20, 90 or 370 uS for s, m and l, less 2.5 uS for
# each unit that the code switches on. Every value prints exactly in ngspice's eleven digits, so the
# bit errors come back exact, and a carry at bit k is 2^k e_k less the sum of 2^j e_j below it.
CLEAN = {"s": [0.1, -0.2], "m": [0.15, -0.1, 0.05, -0.25], "l": [0.2, -0.1, 0.3, 0.1, -0.15, 0.05]}


def run_post(folder):
    return wilo_tools.run_post(POST, folder)


def signed_errors(printed, size):
    return [printed[f"ratio_error_{size}_{bit}_pct"][0] for bit in range(1, len(CLEAN[size]) + 1)]


def check_magnitudes(printed):
    """Check one magnitude for each signed bit error, in print order."""
    signed = [value for size in CLEAN for value in signed_errors(printed, size)]
    assert printed["ratio_error_pct"] == [abs(value) for value in signed]


def test_clean_case():
    result = run_post(CAPARRAY_CASES / "clean")
    assert result.returncode == 0
    printed = figures(result.stdout)

    # Check the bit errors that built the table
    for size, errors in CLEAN.items():
        assert signed_errors(printed, size) == errors
    check_magnitudes(printed)
    assert max(printed["ratio_error_pct"]) < LIMIT_PCT

    # Check the carries from the bit errors of l
    assert [printed[f"carry_error_{bit}_lsb"][0] for bit in (4, 5, 6)] == [-0.008, -0.088, 0.04]
    assert printed["carry_error_lsb"] == [0.088]

    # Check the unit and bank figures against the susceptances
    for size in CLEAN:
        assert printed[f"unit_delta_{size}_ff"] == [pytest.approx(40e-6 / OMEGA * 1e15, rel=1e-9)]
        assert printed[f"unit_off_{size}_ff"] == [pytest.approx(20e-6 / OMEGA * 1e15, rel=1e-9)]
    assert printed["unit_on_s_ff"] == [pytest.approx(419.76e-6 / OMEGA / 7 * 1e15, rel=1e-9)]
    assert printed["q_on_s"] == [167.904]
    assert printed["q_off_s"] == [7.0]
    assert printed["q_on_l"] == [pytest.approx(7620.96e-6 / 52.5e-6, rel=1e-9)]

    # Check that nothing printed is zero
    assert all(value != 0 for values in printed.values() for value in values)


def test_past_limit_stays_past():
    result = run_post(CAPARRAY_CASES / "past_limit")
    assert result.returncode == 0
    printed = figures(result.stdout)

    # Check bits 5e-7 % past the limit on either side
    assert "ratio_error_m_2_pct = 1.000001" in result.stdout
    assert "ratio_error_l_3_pct = -1.000001" in result.stdout
    check_magnitudes(printed)
    assert sum(value > LIMIT_PCT for value in printed["ratio_error_pct"]) == 2


@pytest.mark.parametrize("case", ["worst_first", "worst_last"])
def test_worst_bit_found_either_way(case):
    result = run_post(CAPARRAY_CASES / case)
    assert result.returncode == 0
    printed = figures(result.stdout)

    # Check that the worst bit of l sits at the named end
    errors = [1.2, -0.2, 0.3, -0.4, 0.5, -0.6]
    if case == "worst_last":
        errors = errors[::-1]
    assert signed_errors(printed, "l") == errors

    # Check that only the worst bit is past the limit
    check_magnitudes(printed)
    assert max(printed["ratio_error_pct"]) == 1.2
    assert sum(value > LIMIT_PCT for value in printed["ratio_error_pct"]) == 1


@pytest.mark.parametrize("case, carry, errors", [
    ("carry_first", "carry_error_4_lsb = 0.200001", [-0.4, -0.4, -0.4, 0.900001, 0.2, 0.1]),
    ("carry_last", "carry_error_6_lsb = -0.200001", [0.1, 0.1, 0.1, 0.1, 0.1, -0.215626]),
])
def test_worst_carry_found_either_way(case, carry, errors):
    result = run_post(CAPARRAY_CASES / case)
    assert result.returncode == 0
    printed = figures(result.stdout)

    # Check the carry 8e-8 LSB past 0.2 LSB
    assert carry in result.stdout
    assert signed_errors(printed, "l") == errors
    assert printed["carry_error_lsb"] == [0.200001]
    assert sum(abs(printed[f"carry_error_{bit}_lsb"][0]) > CARRY_LIMIT_LSB for bit in (4, 5, 6)) == 1

    # Check that the bits stay within their limit
    assert max(printed["ratio_error_pct"]) < LIMIT_PCT


@pytest.mark.parametrize("case, message", [
    ("garbled", "gives susceptance_m as '9.4016000000e-O4' on line 6, which is not a number"),
    ("not_a_number", "gives conductance_l as nan on line 11"),
    ("short_row", "has 8 names but 6 values on line 13"),
    ("missing_code", "lacks code 15"),
    ("missing_column", "lacks conductance_l"),
    ("zero_unit", "gives the unit bit of wilo_caparray_s as 0 fF, where a positive step was expected"),
])
def test_broken_input_fails(case, message):
    result = run_post(CAPARRAY_CASES / case)
    assert_refused(result, message)


def test_repeated_code_fails(tmp_path):
    lines = (CAPARRAY_CASES / "clean" / TABLE).read_text().splitlines()
    (tmp_path / TABLE).write_text("\n".join(lines + [lines[4]]) + "\n")
    result = run_post(tmp_path)
    assert_refused(result, "gives code 4 twice")


def test_missing_table_fails(tmp_path):
    shutil.copy(CAPARRAY_CASES / "clean" / TABLE, tmp_path / "caparray.txt")
    result = run_post(tmp_path)
    assert_refused(result, "no admittance table at")


def test_unknown_run_folder_fails():
    result = run_post(None)
    assert_refused(result, "SIGNOFF_DIR is not set")

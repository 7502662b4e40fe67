"""Mirror ratio post script."""


import pytest

import wilo_tools
from wilo_tools import CASES, ROOT, assert_refused, figures

POST = ROOT / "benches" / "mirror_post.py"
MIRROR_CASES = CASES / "mirror"
CELLS = ("s", "m", "l")
LIMIT_PCT = 1.0


def run_post(folder):
    return wilo_tools.run_post(POST, folder)


def test_past_limit_stays_past():
    result = run_post(MIRROR_CASES / "past_limit")
    assert result.returncode == 0
    printed = figures(result.stdout)

    # Check figures 1e-7 % past the limit
    assert "ratio_error_s_pct = 1.000001" in result.stdout
    assert "ratio_error_l_pct = -1.000001" in result.stdout
    assert "ratio_error_m_pct = -0.306544" in result.stdout

    # Check one magnitude for each signed figure
    signed = [printed[f"ratio_error_{cell}_pct"][0] for cell in CELLS]
    assert printed["ratio_error_pct"] == [abs(value) for value in signed]
    assert sum(value > LIMIT_PCT for value in printed["ratio_error_pct"]) == 2

    # Check the datasheet figures
    assert "ratio_error_l_top_pct = 1.348686" in result.stdout
    assert "vds_m2_l_mv = 359.16975250" in result.stdout


def test_swapped_errors_flip_sign():
    straight = figures(run_post(MIRROR_CASES / "past_limit").stdout)
    swapped = figures(run_post(MIRROR_CASES / "past_limit_swapped").stdout)

    # Compare both orders cell by cell
    assert swapped["ratio_error_s_pct"] == [-value for value in straight["ratio_error_s_pct"]]
    assert swapped["ratio_error_l_pct"] == [-value for value in straight["ratio_error_l_pct"]]
    assert swapped["ratio_error_m_pct"] == straight["ratio_error_m_pct"]
    assert swapped["ratio_error_pct"] == straight["ratio_error_pct"]
    assert swapped["ratio_error_s_pct"][0] < -LIMIT_PCT and swapped["ratio_error_l_pct"][0] > LIMIT_PCT


@pytest.mark.parametrize("case, message", [
    ("truncated", "has 10 names but 6 values"),
    ("not_a_number", "gives iout_m as nan"),
    ("missing_cell", "lacks iref_l and iout_l"),
    ("zero_reference", "gives iref_m as 0, where a positive reference current was expected"),
    ("no_top", "no currents at"),
])
def test_broken_input_fails(case, message):
    result = run_post(MIRROR_CASES / case)
    assert_refused(result, message)


def test_missing_currents_fail(tmp_path):
    result = run_post(tmp_path)
    assert_refused(result, "no currents at")


def test_unknown_run_folder_fails():
    result = run_post(None)
    assert_refused(result, "SIGNOFF_DIR is not set")

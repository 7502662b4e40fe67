"""Pair offset post script."""


import pytest

import wilo_tools
from wilo_tools import CASES, ROOT, assert_refused, figures

POST = ROOT / "benches" / "pair_post.py"
PAIR_CASES = CASES / "pair"
LIMIT_UV = 200.0


def run_post(folder):
    return wilo_tools.run_post(POST, folder)


def test_past_limit_stays_past():
    result = run_post(PAIR_CASES / "past_limit")
    assert result.returncode == 0
    printed = figures(result.stdout)

    # Check the exact decimals
    assert "offset_n_s_uv = 200.00100" in result.stdout
    assert "offset_p_l_uv = -200.00200" in result.stdout

    # Check one magnitude for each signed figure
    signed = [printed[f"offset_{cell}_uv"][0] for cell in ("n_s", "n_m", "n_l", "p_s", "p_m", "p_l")]
    assert printed["offset_uv"] == [abs(value) for value in signed]
    assert sum(value > LIMIT_UV for value in printed["offset_uv"]) == 2


def test_swapped_devices_flip_sign():
    straight = figures(run_post(PAIR_CASES / "past_limit").stdout)
    swapped = figures(run_post(PAIR_CASES / "past_limit_swapped").stdout)

    # Compare both orders cell by cell
    for name, values in straight.items():
        if name == "offset_uv":
            assert swapped[name] == values
        else:
            assert swapped[name] == [-value for value in values]
    assert swapped["offset_n_s_uv"][0] < -LIMIT_UV and swapped["offset_p_l_uv"][0] > LIMIT_UV


@pytest.mark.parametrize("case, message", [
    ("truncated", "has 13 names but 8 values"),
    ("not_a_number", "gives v(gb_n_m) as nan"),
    ("missing_pair", "lacks v(ga_p_l) and v(gb_p_l)"),
])
def test_broken_input_fails(case, message):
    result = run_post(PAIR_CASES / case)
    assert_refused(result, message)


def test_missing_gates_fail(tmp_path):
    result = run_post(tmp_path)
    assert_refused(result, "no gate voltages at")


def test_unknown_run_folder_fails():
    result = run_post(None)
    assert_refused(result, "SIGNOFF_DIR is not set")

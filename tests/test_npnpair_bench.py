"""npn pair offset post script."""

import pytest

import wilo_tools
from wilo_tools import CASES, ROOT, assert_refused, figures

POST = ROOT / "benches" / "npnpair_post.py"
NPN_CASES = CASES / "npnpair"
LIMIT_UV = 200.0

# The case tables hold base voltages written by hand, so that s is 200.001 uV and l is -200.002 uV past
# the limit and m is 1 uV inside it.


def run_post(folder):
    return wilo_tools.run_post(POST, folder)


def test_past_limit_stays_past():
    result = run_post(NPN_CASES / "past_limit")
    assert result.returncode == 0
    printed = figures(result.stdout)

    # Check the exact decimals
    assert "offset_s_uv = 200.00100" in result.stdout
    assert "offset_m_uv = 1.00000" in result.stdout
    assert "offset_l_uv = -200.00200" in result.stdout

    # Check one magnitude for each signed figure
    signed = [printed[f"offset_{cell}_uv"][0] for cell in ("s", "m", "l")]
    assert printed["offset_uv"] == [abs(value) for value in signed]
    assert sum(value > LIMIT_UV for value in printed["offset_uv"]) == 2


def test_swapped_devices_flip_sign():
    straight = figures(run_post(NPN_CASES / "past_limit").stdout)
    swapped = figures(run_post(NPN_CASES / "past_limit_swapped").stdout)

    # Compare both orders cell by cell
    for name, values in straight.items():
        if name == "offset_uv":
            assert swapped[name] == values
        else:
            assert swapped[name] == [-value for value in values]
    assert swapped["offset_s_uv"][0] < -LIMIT_UV and swapped["offset_l_uv"][0] > LIMIT_UV


@pytest.mark.parametrize("case, message", [
    ("truncated", "has 7 names but 4 values"),
    ("not_a_number", "gives v(cb_m) as nan"),
    ("missing_pair", "lacks v(ca_l) and v(cb_l)"),
])
def test_broken_input_fails(case, message):
    assert_refused(run_post(NPN_CASES / case), message)


def test_missing_bases_fail(tmp_path):
    assert_refused(run_post(tmp_path), "no base voltages at")


def test_unknown_run_folder_fails():
    assert_refused(run_post(None), "SIGNOFF_DIR is not set")

"""Comparison of the tuning bench's runs at several steps and truncation tolerances."""

import sys

import pytest

from wilo_tools import ROOT

sys.path.insert(0, str(ROOT / "studies" / "core"))
import corelib  # noqa: E402
import trtol_check  # noqa: E402
import tuning_plan  # noqa: E402


def windows(mhz):
    return {code: None if f is None else {"f_ghz": f / 1e3} for code, f in mhz.items()}


REFERENCE = windows({0: 2900.0, 1: 2896.0, 2: 2891.0})


def test_the_largest_error_of_a_neighbour_difference_either_sense():
    # the reference falls 4 and then 5 MHz
    # falls of 4.3 and 4.9 MHz: errors 0.3 and 0.1
    assert trtol_check.difference_error(windows({0: 2910.0, 1: 2905.7, 2: 2900.8}), REFERENCE) == pytest.approx(0.3)
    # falls of 3.8 and 5.4 MHz: errors 0.2 and 0.4, the larger on the second pair
    assert trtol_check.difference_error(windows({0: 2910.0, 1: 2906.2, 2: 2900.8}), REFERENCE) == pytest.approx(0.4)
    # falls of 3.6 and 5.3 MHz: errors 0.4 and 0.3, the larger on the first pair
    assert trtol_check.difference_error(windows({0: 2910.0, 1: 2906.4, 2: 2901.1}), REFERENCE) == pytest.approx(0.4)


def test_a_dead_code_or_other_codes_fail():
    with pytest.raises(corelib.CoreError, match="dead or were not reached"):
        trtol_check.difference_error(windows({0: 2910.0, 1: None, 2: 2900.8}), REFERENCE)
    with pytest.raises(corelib.CoreError, match="same codes"):
        trtol_check.difference_error(windows({0: 2910.0, 2: 2900.8, 1: 2905.7}), REFERENCE)
    with pytest.raises(corelib.CoreError, match="two codes"):
        trtol_check.difference_error(windows({0: 2910.0}), windows({0: 2900.0}))


def test_the_deck_is_the_benchs_with_its_own_step_and_trtol():
    if not (ROOT / "build" / "netlist" / "wilo_osc.spice").is_file():
        pytest.fail("no netlist of wilo_osc; run make")
    text = trtol_check.deck(20, 1)
    assert "set xtrtol=1\n" in text and "\ntran 20p " in text
    assert "$ROOT" not in text and ".lib" in text and "mos_ss" in text
    assert f"set xtrtol={tuning_plan.TRTOL}" in tuning_plan.deck("tuning")

"""Bank unit study."""

import math
import sys

import pytest

from wilo_tools import ROOT

sys.path.insert(0, str(ROOT / "studies" / "bank_unit"))
import explore  # noqa: E402

LIBRARY_UNIT = ("library unit", 2.2, 3.0, "rhigh", 17.0)


def test_on_capacitance_against_hand_calculation():
    # Two 2.2 x 2.2 um cap_cmim units in series, from 1.5 fF/um2 and 0.04 fF/um
    single = 1.5 * 2.2 ** 2 + 0.04 * 4 * 2.2
    hand = single / 2
    assert hand == pytest.approx(3.806e0, rel=1e-3)
    result = explore.figures(LIBRARY_UNIT, "tt", 27)
    print(f"on {result['on_c'] * 1e15:.4f} fF against {hand:.4f} fF by hand")
    assert result["on_c"] * 1e15 == pytest.approx(hand, rel=0.02)


def test_on_q_against_switch_resistance():
    # Measure the switch's resistance in a second simulation, at the on state's bias
    folder = explore.models()
    lines = [f".lib {folder / 'models' / 'cornerMOSlv.lib'} mos_tt", ".temp 27",
             "XM a g b 0 sg13_lv_nmos w=3.0u l=0.13u ng=1 m=1", "VG g 0 1.2", "VB b 0 0", "IA 0 a 10u",
             ".control", "op", "let r = v(a)/10u", "echo r_on = $&r", ".endc", ".end"]
    resistance = explore.simulate(["* switch resistance", *lines])["r_on"]
    result = explore.figures(LIBRARY_UNIT, "tt", 27)
    hand = 1 / (2 * math.pi * explore.FREQUENCY * resistance * result["on_c"])
    print(f"switch {resistance:.1f} ohm, Q on {result['on_q']:.1f} against {hand:.1f} from the switch alone")
    assert 0.7 < result["on_q"] / hand <= 1.05


@pytest.mark.parametrize("rows", [
    [("a", {"ratio": 2.0, "on_q": 50.0, "off_q": 9.0}), ("b", {"ratio": 3.0, "on_q": 40.0, "off_q": 5.0})],
    [("b", {"ratio": 3.0, "on_q": 40.0, "off_q": 5.0}), ("a", {"ratio": 2.0, "on_q": 50.0, "off_q": 9.0})],
])
def test_worst_is_picked_in_either_order(rows):
    pick = explore.worst(rows)
    assert pick["ratio"] == (2.0, "a")
    assert pick["on_q"] == (40.0, "b")
    assert pick["off_q"] == (5.0, "b")


def test_no_corner_fails():
    with pytest.raises(explore.StudyError, match="no corner was run"):
        explore.worst([])


@pytest.mark.parametrize("point, message", [
    (("bad", 1.13, 3.0, "rhigh", 17.0), "MIM side 1.13 is not a number of at least 1.14 um"),
    (("bad", 2.2, "3u", "rhigh", 17.0), "switch width '3u' is not a number"),
    (("bad", 2.2, 3.0, "diode", 17.0), "unknown bias kind 'diode'"),
])
def test_bad_design_point_fails(point, message):
    with pytest.raises(explore.StudyError, match=message):
        explore.deck(point, "tt", 27)

"""Pair capacitance of the tank budget against the devices' own capacitances."""

import importlib.util
import re

import pytest

from wilo_tools import ROOT, run_ngspice

SPEC = importlib.util.spec_from_file_location("pairs", ROOT / "studies" / "tank_budget" / "pairs.py")
pairs = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(pairs)


def test_refuses_a_bad_width(tmp_path):
    with pytest.raises(pairs.StudyError, match="wn -1 is not a width"):
        pairs.deck("tt", 27, -1, 45.0, tmp_path)
    with pytest.raises(pairs.StudyError, match="wp '45u' is not a width"):
        pairs.deck("tt", 27, 15.0, "45u", tmp_path)


def test_refuses_an_unknown_corner(tmp_path):
    with pytest.raises(pairs.StudyError, match="unknown corner 'nokit'"):
        pairs.deck("nokit", 27, 15.0, 45.0, tmp_path)


def test_refuses_a_missing_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(pairs.StudyError, match="PDK_ROOT is not set"):
        pairs.run("tt", 27, 15.0, 45.0, tmp_path)


def device_capacitances(tmp_path, wn, wp):
    """Small-signal capacitances of one NMOS and one PMOS of the pairs at their balanced point."""
    deck = pairs.deck("tt", 27, wn, wp, tmp_path).splitlines()
    body = [line for line in deck[2:] if not line.startswith((".temp", ".end", "echo", "ac ", "let ", "set ", "op"))]
    names = {"n": "@n.xn1.nsg13_lv_nmos", "p": "@n.xp1.nsg13_lv_pmos"}
    prints = [f"print {device}[{quantity}]" for device in names.values()
              for quantity in ("cgs", "cgsol", "cgb", "cgd", "cgdol", "cjd")]
    body = [line for line in body if line not in (".control", ".endc")]
    lines = body + [".control", "op", *prints, ".endc", ".end"]
    log = run_ngspice("pair capacitances", lines, [], tmp_path)
    values = {}
    for kind, device in names.items():
        for quantity in ("cgs", "cgsol", "cgb", "cgd", "cgdol", "cjd"):
            found = re.search(re.escape(f"{device}[{quantity}]") + r" = (\S+)", log)
            assert found, f"ngspice printed no {quantity} of the {kind} device:\n{log[-2000:]}"
            values[(kind, quantity)] = abs(float(found.group(1)))
    return values


def test_pair_capacitance_against_hand(tmp_path):
    wn, wp = 15.0, 45.0
    print(f"pairs {wn:g}/{wp:g} at tt, 27 C")
    simulated = pairs.run("tt", 27, wn, wp, tmp_path / "ac")["c_ff"]

    # Each node carries a gate to the tail or VDD and a drain junction, and
    # each device's gate-drain capacitance lies across the tank
    values = device_capacitances(tmp_path / "op", wn, wp)
    hand = 0.0
    for kind in ("n", "p"):
        gate = values[(kind, "cgs")] + values[(kind, "cgsol")] + values[(kind, "cgb")]
        across = values[(kind, "cgd")] + values[(kind, "cgdol")]
        hand += (gate + values[(kind, "cjd")]) / 2 + 2 * across
    hand *= 1e15
    print(f"pair capacitance {simulated:.1f} fF against {hand:.1f} fF from the devices' capacitances")
    assert simulated == pytest.approx(hand, rel=0.15)

"""Bank unit bench against hand figures."""

import re

import pytest

from wilo_tools import ROOT, netlist, ngspice_models, run_ngspice

BENCH = ROOT / "benches" / "bank_unit.sp"


def unit_side():
    """Plate side of the unit that the generator draws, in um."""
    text = (ROOT / "tcl" / "wilo" / "bankunit.tcl").read_text()
    found = re.search(r"variable sizes \{unit \{cap ([\d.]+) switch_w ([\d.]+)\}\}", text)
    assert found, "tcl/wilo/bankunit.tcl states no unit size"
    schematic = (ROOT / "xschem" / "wilo_bank_unit.sch").read_text()
    assert f"w={found.group(1)}u" in schematic, "the unit's schematic and layout differ in plate size"
    return float(found.group(1))


def test_on_capacitance_and_ratio(tmp_path):
    models = ngspice_models() / "models"
    body = [f".lib {models / 'cornerCAP.lib'} cap_typ", *BENCH.read_text().splitlines()[1:]]
    print("bank unit bench on the schematic at tt")
    log = run_ngspice("bank_unit", body, [netlist("wilo_bank_unit")], tmp_path)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.M)}

    # Two cap_cmim units in series, from 1.5 fF/um2 and 0.04 fF/um
    side = unit_side()
    single = 1.5 * side ** 2 + 0.04 * 4 * side
    hand = single / 2
    print(f"on {figures['c_on_ff']:.4f} fF against {hand:.4f} fF by hand, off {figures['c_off_ff']:.4f} fF")
    assert figures["c_on_ff"] == pytest.approx(hand, rel=0.02)

    # Check the ratio and step against the printed capacitances
    assert figures["ratio"] == pytest.approx(figures["c_on_ff"] / figures["c_off_ff"], rel=1e-4)
    assert figures["step_ff"] == pytest.approx(figures["c_on_ff"] - figures["c_off_ff"], rel=1e-4)
    assert figures["c_off_ff"] < figures["c_on_ff"]

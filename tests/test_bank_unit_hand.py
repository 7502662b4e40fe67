"""Bank cell of weight 1 against hand figures."""

import re

import pytest

from wilo_tools import ROOT, netlist, ngspice_models, run_ngspice

BENCH = ROOT / "benches" / "bank_unit.sp"
CELL = "wilo_bank_w1"


def plate_side():
    """Side of the cmim plates C1 and C2 in the cell's schematic, in um."""
    schematic = (ROOT / "xschem" / f"{CELL}.sch").read_text()
    sides = re.findall(r"name=C[12]\nmodel=cap_cmim\nw=([\d.]+)u\nl=([\d.]+)u\n", schematic)
    assert len(sides) == 2, f"xschem/{CELL}.sch does not hold the two plates C1 and C2"
    assert all(w == l for w, l in sides) and sides[0] == sides[1], f"the plates of {CELL} are not equal squares"
    return float(sides[0][0])


def test_on_capacitance_and_ratio(tmp_path):
    models = ngspice_models() / "models"
    body = [f".lib {models / 'cornerMOShv.lib'} mos_tt", f".lib {models / 'cornerCAP.lib'} cap_typ",
            *BENCH.read_text().splitlines()[1:]]
    print(f"bank cell bench on the schematic of {CELL} at tt")
    log = run_ngspice("bank_unit", body, [netlist(CELL)], tmp_path)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.M)}

    # Two cap_cmim plates in series, from 1.5 fF/um2 and 0.04 fF/um
    side = plate_side()
    single = 1.5 * side ** 2 + 0.04 * 4 * side
    hand = single / 2
    print(f"side {side} um, on {figures['c_on_ff']:.4f} fF against {hand:.4f} fF by hand, "
          f"off {figures['c_off_ff']:.4f} fF")
    assert figures["c_on_ff"] == pytest.approx(hand, rel=0.02)

    # Check the ratio and step against the printed capacitances
    assert figures["ratio"] == pytest.approx(figures["c_on_ff"] / figures["c_off_ff"], rel=1e-4)
    assert figures["step_ff"] == pytest.approx(figures["c_on_ff"] - figures["c_off_ff"], rel=1e-4)
    assert figures["c_off_ff"] < figures["c_on_ff"]

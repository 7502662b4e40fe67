"""Device count of the cost benchmark."""

import sys

import pytest

from wilo_tools import CASES, ROOT

sys.path.insert(0, str(ROOT / "studies" / "core"))
import corelib  # noqa: E402
import osc_cost  # noqa: E402


@pytest.fixture
def cells():
    return osc_cost.subcircuits((CASES / "osc_cost" / "nested.spice").read_text())


def test_devices_and_fingers_through_every_level(cells):
    # leaf: 1 + 3 devices, 2 + 3 fingers; middle: 3 leaves and one device of 4 fingers
    leaf = osc_cost.count(cells, "leaf")
    middle = osc_cost.count(cells, "middle")
    top = osc_cost.count(cells, "top")
    print(f"leaf {leaf}, middle {middle}, top {top}")
    assert leaf == (4, 5)
    assert middle == (3 * 4 + 1, 3 * 5 + 4)
    assert top == (middle[0] + leaf[0], middle[1] + leaf[1])


def test_a_missing_or_recursive_cell_fails(cells):
    with pytest.raises(corelib.CoreError, match="no subcircuit absent"):
        osc_cost.count(cells, "absent")
    looped = dict(cells, leaf=cells["leaf"] + [["XL", "A", "B", "VSS", "top"]])
    with pytest.raises(corelib.CoreError, match="holds itself"):
        osc_cost.count(looped, "top")


def test_the_kept_bank_holds_its_devices():
    netlist = ROOT / "build" / "netlist" / "wilo_osc.spice"
    if not netlist.is_file():
        pytest.fail(f"no schematic netlist at {netlist}; run make netlists first")
    cells = osc_cost.subcircuits(netlist.read_text())
    devices, fingers = osc_cost.count(cells, "wilo_bank")
    print(f"wilo_bank: {devices} devices, {fingers} fingers")
    assert (devices, fingers) == (60, 113)

"""Bank cell sizes, the bank's devices and the benches' view of the tank."""

import ast
import json
import os
import re
import subprocess

import pytest

from wilo_tools import CASES, ROOT, require

WEIGHTS = [1, 2, 4, 8, 16, 32]
UNIT_SIDE = 1.7
UNIT_SWITCH = 1.4
FINGER_MOST = 5.6
# A trim corrects a cell's weight by a few percent, not its plate
TRIM_MOST = 0.15

# Cells of weight 1 to 16 once each, and the segment seven times
PLACED = {1: 1, 2: 1, 4: 1, 8: 1, 16: 1, 32: 7}
BIAS_DEVICES = 4
BANK_DEVICES = 113
DEVICES_MOST = 128
MOS = re.compile(r"^X\S+ .*\bsg13_(lv_nmos|hv_pmos)\b", re.M)


def plate(side):
    """Capacitance of a square cap_cmim plate of side um, its edges included, in F."""
    return 1.5e-15 * side ** 2 + 4 * 40e-18 * side


def ideal_side(weight):
    """Side of a plate whose capacitance is weight times the unit plate's."""
    target = weight * plate(UNIT_SIDE)
    edge = 4 * 40e-18
    return (-edge + (edge ** 2 + 4 * 1.5e-15 * target) ** 0.5) / (2 * 1.5e-15)


@pytest.fixture(scope="module")
def figures():
    require("tclsh")
    print("printing the bank cells' plate sides, switch fingers and trims")
    environment = dict(os.environ, TCLLIBPATH=str(ROOT / "tcl"))
    result = subprocess.run(["tclsh", str(CASES / "generators" / "bankcell_figures.tcl")], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    cells = {}
    for weight, side, count, width in re.findall(
            r"^cell (\d+): side (\S+) fingers (\d+) width (\S+)$", result.stdout, re.M):
        cells[int(weight)] = (float(side), int(count), float(width))
    trims = {int(weight): float(trim) for weight, trim in re.findall(r"^trim (\d+): (\S+)$", result.stdout, re.M)}
    assert sorted(cells) == WEIGHTS, result.stdout
    return cells, trims


def schematic_cells():
    """BANK_CELLS of xschem/draw.py, read without running the script."""
    tree = ast.parse((ROOT / "xschem" / "draw.py").read_text())
    for node in tree.body:
        if isinstance(node, ast.Assign) and any(getattr(target, "id", None) == "BANK_CELLS" for target in node.targets):
            return ast.literal_eval(node.value)
    raise AssertionError("xschem/draw.py holds no BANK_CELLS table")


def micrometres(text):
    assert text.endswith("u"), f"'{text}' is not in um"
    return float(text[:-1])


@pytest.mark.parametrize("weight", WEIGHTS)
def test_plate_scales_with_the_weight(figures, weight):
    cells, trims = figures
    side = cells[weight][0]
    assert weight in trims, f"weight {weight} carries no trim in plate_trim ({trims})"
    trim = trims[weight]
    untrimmed = side - trim
    ratio = plate(untrimmed) / (weight * plate(UNIT_SIDE))
    print(f"weight {weight}: side {side} um, trim {trim} um, untrimmed {untrimmed:.2f} um, "
          f"{ratio:.4f} of {weight} unit plates")
    assert ratio == pytest.approx(1.0, abs=0.005)
    assert side == pytest.approx(ideal_side(weight) + trim, abs=0.0051)
    assert abs(trim) <= TRIM_MOST, f"weight {weight} is trimmed by {trim} um, more than {TRIM_MOST} um"


@pytest.mark.parametrize("weight", WEIGHTS)
def test_switch_folds_into_fingers(figures, weight):
    cells, _ = figures
    _, count, width = cells[weight]
    print(f"weight {weight}: {count} fingers of {width} um")
    assert count * width == pytest.approx(weight * UNIT_SWITCH)
    assert width <= FINGER_MOST + 1e-9


@pytest.mark.parametrize("weight", WEIGHTS)
def test_layout_agrees_with_the_schematic(figures, weight):
    cells, _ = figures
    side, count, width = cells[weight]
    table = schematic_cells()
    assert sorted(table) == WEIGHTS, f"BANK_CELLS of xschem/draw.py holds the weights {sorted(table)}"
    drawn_side, drawn_switch, drawn_count = table[weight]
    print(f"weight {weight}: layout {side} um, {count} x {width} um; schematic {drawn_side}, "
          f"{drawn_switch} in {drawn_count}")
    assert micrometres(drawn_side) == pytest.approx(side, abs=1e-9)
    assert micrometres(drawn_switch) == pytest.approx(count * width, abs=1e-9)
    assert drawn_count == count


def devices(cell):
    """MOS devices in a cell's extraction, after checking its GDS and netlist are built."""
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    spice = ROOT / "build" / "extracted" / f"{cell}.spice"
    if not gds.is_file():
        pytest.fail(f"no {gds.relative_to(ROOT)}; run make {gds.relative_to(ROOT)} or make layouts first")
    if not spice.is_file():
        pytest.fail(f"no {spice.relative_to(ROOT)}; run make build/extracted/wilo_bank.spice first")
    return len(MOS.findall(spice.read_text()))


def test_bank_holds_its_devices(figures):
    cells, _ = figures
    expected = {weight: cells[weight][1] + BIAS_DEVICES for weight in WEIGHTS}
    for weight in WEIGHTS:
        found = devices(f"wilo_bank_w{weight}")
        print(f"wilo_bank_w{weight}: {found} devices, {expected[weight]} expected")
        assert found == expected[weight], f"wilo_bank_w{weight}"
    total = sum(expected[weight] * count for weight, count in PLACED.items())
    found = devices("wilo_bank")
    print(f"wilo_bank: {found} devices, {total} from its cells, {BANK_DEVICES} expected")
    assert total == BANK_DEVICES
    assert found == BANK_DEVICES
    assert found <= DEVICES_MOST


def test_tank_bench_uses_the_coil_geometry():
    coil = json.loads((ROOT / "layout" / "coil.json").read_text())
    deck = (ROOT / "benches" / "tank.sp").read_text()
    lines = re.findall(r"^X\S+ .* inductor2 (.*)$", deck, re.M)
    print(f"{len(lines)} coils in the tank bench")
    assert len(lines) == 4
    for line in lines:
        values = dict(re.findall(r"(\w+)=(\S+)", line))
        assert float(values["w"].rstrip("u")) == coil["w"]
        assert float(values["s"].rstrip("u")) == coil["s"]
        assert float(values["d"].rstrip("u")) == coil["d"]
        assert int(values["nr_r"]) == coil["nr_r"]
        assert abs(float(values["ltol"])) == pytest.approx(0.05)

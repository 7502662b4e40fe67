"""Latch-up distance and wide-line space measure."""

import json
import math
import random
import subprocess
import sys

import klayout.db as db
import pytest

from wilo_tools import CASES, ROOT

MEASURE = ROOT / "checks" / "rule_measure.py"
RULES = CASES / "rules"
LAYOUTS = json.loads((RULES / "cases.json").read_text())["cases"]

# Load the layer table from checks/
sys.path.insert(0, str(MEASURE.parent))
import layers  # noqa: E402

LAYERS = {"Activ": layers.ACTIV, "GatPoly": layers.GATPOLY, "nSD:block": layers.NSD_BLOCK,
          "pSD": layers.PSD, "IND": layers.IND, "NWell": layers.NWELL, "PWell:block": layers.PWELL_BLOCK,
          "Metal1": layers.METAL1, "Metal2": layers.METAL2, "Metal3": layers.METAL3,
          "Metal4": layers.METAL4, "Metal5": layers.METAL5, "TopMetal1": layers.TOPMETAL1,
          "TopMetal2": layers.TOPMETAL2}


# Building and running

def write_gds(name, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    for cell_name, drawn in LAYOUTS[name].items():
        cell = layout.create_cell(cell_name)
        for layer_name, boxes in drawn.items():
            shapes = cell.shapes(layout.layer(*LAYERS[layer_name]))
            for box in boxes:
                shapes.insert(db.Box(*box))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def run(*paths, report=None):
    command = [sys.executable, str(MEASURE), *map(str, paths)]
    if report is not None:
        command += ["--json", str(report)]
    print(" ".join(command[1:]))
    result = subprocess.run(command, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def measured(name, folder):
    report = folder / f"{name}.json"
    result = run(write_gds(name, folder), report=report)
    data = json.loads(report.read_text())
    assert data["errors"] == []
    assert len(data["cells"]) == 1
    return result, data["cells"][0]


def rule(cell, name):
    return next(entry for entry in cell["wide_line"]["rules"] if entry["rule"] == name)


def test_cases_are_current(tmp_path):
    target = tmp_path / "cases.json"
    subprocess.run([sys.executable, str(RULES / "make_cases.py"), str(target)], check=True)
    assert target.read_text() == (RULES / "cases.json").read_text(), "run tests/cases/rules/make_cases.py"


# LU.b

LU_B = {
    "lu_inside": (19.995, True),
    "lu_past": (20.005, False),
    "lu_between_ties": (15.0, True),
    "lu_two_far_right": (18.0, True),
    "lu_two_far_left": (18.0, True),
    "lu_excluded": (4.0, True),
    "lu_gate_past": (20.005, False),
}


@pytest.mark.parametrize("name", sorted(LU_B))
def test_lu_b_distance(name, tmp_path):
    distance, passes = LU_B[name]
    result, cell = measured(name, tmp_path)
    latchup = cell["lu_b"]
    assert latchup["status"] == "measured"
    assert distance - 0.001 <= latchup["worst_um"] <= distance + latchup["resolution_um"]
    assert latchup["margin_um"] == pytest.approx(20.0 - latchup["worst_um"], abs=1e-6)
    assert latchup["passed"] is passes
    assert (result.returncode == 0) is passes
    assert ("LU.b: N+ area at" in result.stdout) is not passes


def test_lu_b_matches_hand_calculation(tmp_path):
    # The N+ box runs from (1.5, 1.5) to (10, 13) um and the tie from (0, 0) to (1, 1) um,
    # so the far corner (10, 13) lies 9 and 12 um from the tie corner (1, 1).
    assert LAYOUTS["lu_pythagorean"]["lu_pythagorean"]["Activ"] == [[0, 0, 1000, 1000], [1500, 1500, 10000, 13000]]
    expected = math.hypot(10.0 - 1.0, 13.0 - 1.0)
    assert expected == 15.0

    result, cell = measured("lu_pythagorean", tmp_path)
    latchup = cell["lu_b"]
    assert result.returncode == 0
    assert abs(latchup["worst_um"] - expected) <= latchup["resolution_um"]
    assert abs(latchup["found_um"] - expected) <= latchup["resolution_um"]
    assert latchup["where_um"] == pytest.approx([10.0, 13.0], abs=latchup["resolution_um"])


def test_lu_b_off_vertex_maximum(tmp_path):
    # Ties at both ends of a 28 um N+ strip put the farthest point at its middle, 15 um from either.
    result, cell = measured("lu_between_ties", tmp_path)
    assert cell["lu_b"]["where_um"][0] == pytest.approx(16.0, abs=0.01)


@pytest.mark.parametrize("name", ["lu_no_tie", "lu_tie_in_nwell"])
def test_lu_b_without_tie_fails(name, tmp_path):
    result, cell = measured(name, tmp_path)
    assert result.returncode != 0
    assert cell["lu_b"]["status"] == "no substrate tie"
    assert "N+ area outside NWell and no substrate tie" in result.stdout


def test_lu_b_without_n_plus_says_so(tmp_path):
    result, cell = measured("lu_no_n_plus", tmp_path)
    assert result.returncode == 0
    assert cell["lu_b"]["status"] == "no N+ area outside NWell"
    assert cell["lu_b"]["worst_um"] is None
    assert "LU.b no N+ area outside NWell" in result.stdout


@pytest.mark.xfail(strict=True, reason="the polygon that stands for the circle reaches up to 2.5 nm short of it "
                                       "off the axes, so an N+ corner exactly 20 um away on a diagonal fails")
def test_lu_b_diagonal_at_limit_passes(tmp_path):
    result, cell = measured("lu_diagonal_at_limit", tmp_path)
    assert result.returncode == 0


# Wide-line spaces

WIDE = {
    "m1_e_at_limit": ("M1.e", "Metal1", 0.22, True),
    "m1_e_past": ("M1.e", "Metal1", 0.215, False),
    "m1_e_just_wide": ("M1.e", "Metal1", 0.215, False),
    "m1_e_just_long": ("M1.e", "Metal1", 0.215, False),
    "m1_e_two_gaps_left_nearer": ("M1.e", "Metal1", 0.19, False),
    "m1_e_two_gaps_right_nearer": ("M1.e", "Metal1", 0.19, False),
    "m2_e_at_limit": ("M2.e", "Metal2", 0.24, True),
    "m2_e_past": ("M2.e", "Metal2", 0.235, False),
    "m5_e_at_limit": ("M5.e", "Metal5", 0.24, True),
    "m5_e_past": ("M5.e", "Metal5", 0.235, False),
    "m1_f_at_limit": ("M1.f", "Metal1", 0.6, True),
    "m1_f_past": ("M1.f", "Metal1", 0.595, False),
    "m3_f_past": ("M3.f", "Metal3", 0.595, False),
    "m1_f_narrow": ("M1.e", "Metal1", 0.3, True),
    "m1_f_short_run": ("M1.e", "Metal1", 0.3, True),
    "tm2_at_limit": ("TM2.bR", "TopMetal2", 5.0, True),
    "tm2_past": ("TM2.bR", "TopMetal2", 4.995, False),
    "tm2_just_wide": ("TM2.bR", "TopMetal2", 4.995, False),
}


@pytest.mark.parametrize("name", sorted(WIDE))
def test_wide_line_space(name, tmp_path):
    rule_name, layer, space, passes = WIDE[name]
    result, cell = measured(name, tmp_path)
    worst = cell["wide_line"]["worst"]
    assert (worst["rule"], worst["layer"]) == (rule_name, layer)
    assert worst["space_um"] == pytest.approx(space, abs=1e-6)
    assert worst["margin_um"] == pytest.approx(space - worst["limit_um"], abs=1e-6)
    assert worst["passed"] is passes
    assert (result.returncode == 0) is passes
    assert (f"{rule_name}: space {space:.3f} um beside a wide {layer} line" in result.stdout) is not passes


QUIET = {
    "m1_e_narrow": ("M1.e", "no wide line"),
    "m1_e_short_run": ("M1.e", "no neighbour"),
    "m2_e_narrow": ("M2.e", "no wide line"),
    "m1_f_narrow": ("M1.f", "no wide line"),
    "m1_f_short_run": ("M1.f", "no neighbour"),
    "tm2_narrow": ("TM2.bR", "no wide line"),
    "tm2_short_run": ("TM2.bR", "no neighbour"),
    "tm2_inductor": ("TM2.bR", "no wide line"),
}


@pytest.mark.parametrize("name", sorted(QUIET))
def test_wide_line_threshold(name, tmp_path):
    rule_name, status = QUIET[name]
    result, cell = measured(name, tmp_path)
    assert result.returncode == 0
    assert rule(cell, rule_name)["status"] == status
    assert rule(cell, rule_name)["passed"] is True


def test_short_run_says_so(tmp_path):
    result, cell = measured("m1_e_short_run", tmp_path)
    assert cell["wide_line"]["worst"] is None
    assert "wide lines on Metal1 but no metal beside them with a run above the threshold" in result.stdout


def test_topmetal1_has_no_wide_line_rule(tmp_path):
    result, cell = measured("tm1_wide", tmp_path)
    assert result.returncode == 0
    assert not [entry for entry in cell["wide_line"]["rules"] if entry["layer"] == "TopMetal1"]
    assert "TopMetal1 has no wide-line rule in the kit" in result.stdout
    assert "no line wider than the wide-line thresholds on Metal1 to TopMetal2" in result.stdout
    assert "LU.b no N+ area outside NWell" in result.stdout


@pytest.mark.xfail(strict=True, reason="the run is taken per edge as in the kit's deck, so a neighbour whose facing "
                                       "side has a jog escapes M1.e over a 1.8 um run")
def test_m1_e_jogged_neighbour_fails(tmp_path):
    result, cell = measured("m1_e_jogged_neighbour", tmp_path)
    assert result.returncode != 0


# Files that cannot be measured

def test_bad_files_fail(tmp_path):
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(1).randbytes(4096))
    no_cell = tmp_path / "no_cell.gds"
    db.Layout().write(str(no_cell))
    report = tmp_path / "bad.json"

    result = run(tmp_path / "absent.gds", empty, garbled, no_cell, write_gds("two_tops", tmp_path), report=report)
    assert result.returncode != 0
    assert f"{tmp_path / 'absent.gds'}: FAIL no GDS at" in result.stdout
    assert f"{empty}: FAIL {empty} is empty" in result.stdout
    assert f"{garbled}: FAIL {garbled} cannot be read" in result.stdout
    assert f"{no_cell}: FAIL {no_cell} holds no top cell" in result.stdout
    assert "has 2 top cells (first, second), not one" in result.stdout
    assert "0 of 5 files pass" in result.stdout
    assert len(json.loads(report.read_text())["errors"]) == 5


def test_bad_file_beside_good_fails(tmp_path):
    result = run(write_gds("m1_e_at_limit", tmp_path), tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "m1_e_at_limit pass" in result.stdout
    assert "1 of 2 files pass" in result.stdout

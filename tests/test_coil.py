"""Coil cell and its extraction."""

import json
import os
import re
import subprocess

import klayout.db as db
import pytest

from wilo_tools import ROOT, require

BUILT = ROOT / "build" / "gds" / "wilo_coil.gds"
EXTRACTED = ROOT / "build" / "extracted" / "wilo_coil.spice"
TEXTS = {"LA": (134, 25), "LB": (134, 25), "VSS": (8, 25)}


def run_layout(tmp_path, geometry):
    require("klayout")
    source = tmp_path / "coil.json"
    source.write_text(geometry if isinstance(geometry, str) else json.dumps(geometry))
    environment = dict(os.environ, WILO_COIL=str(source), WILO_OUT=str(tmp_path / "out"))
    print(f"drawing the coil from {source.read_text()}")
    return subprocess.run(["klayout", "-b", "-r", str(ROOT / "layout" / "inductor2.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=300)


def run_extraction(tmp_path, geometry):
    source = tmp_path / "coil.json"
    source.write_text(json.dumps(geometry))
    environment = dict(os.environ, TCLLIBPATH=str(ROOT / "tcl"))
    return subprocess.run(["tclsh", str(ROOT / "models" / "wilo_coil.tcl"), str(source), str(tmp_path / "coil.spice")],
                          env=environment, capture_output=True, text=True, timeout=60)


def test_built_coil_labels_its_ports():
    if not BUILT.is_file():
        raise RuntimeError(f"no coil at {BUILT}; run make layouts first")
    layout = db.Layout()
    layout.read(str(BUILT))
    top = layout.top_cell()
    assert top.name == "wilo_coil"
    for name, (layer, datatype) in TEXTS.items():
        texts = [shape.text.string for shape in top.shapes(layout.layer(layer, datatype)).each() if shape.is_text()]
        print(f"{name}: labels {texts} on {layer}/{datatype}")
        assert name in texts


@pytest.mark.parametrize("geometry, message", [
    ('{"w": 10, "s": 2.1, "d": 160}', "cannot read the coil geometry"),
    ('{"w": 10, "s": 2.1, "d": 160, "nr_r": 4.5}', "must give w, s and d in um as numbers and nr_r as a whole number"),
    ('{"w": 10, "s": 2.1, ', "cannot read the coil geometry"),
])
def test_layout_refuses_a_bad_geometry(tmp_path, geometry, message):
    result = run_layout(tmp_path, geometry)
    assert result.returncode != 0
    assert message in result.stderr + result.stdout
    assert not (tmp_path / "out" / "wilo_coil.gds").exists()


def test_extraction_refuses_a_missing_key(tmp_path):
    result = run_extraction(tmp_path, {"w": 10, "s": 2.1, "nr_r": 4})
    assert result.returncode != 0
    assert "gives no d" in result.stderr


def test_extraction_refuses_a_geometry_past_the_pcell(tmp_path):
    result = run_extraction(tmp_path, {"w": 10, "s": 2.0, "d": 160, "nr_r": 4})
    assert result.returncode != 0
    assert "below the PCell's minimum space" in result.stderr


def test_extraction_holds_the_model_with_its_branches_drawn_out():
    if not EXTRACTED.is_file():
        raise RuntimeError(f"no extraction at {EXTRACTED}; run make models first")
    text = EXTRACTED.read_text()
    assert re.search(r"^XL1 LA LB VSS inductor2 .* shunt=0$", text, re.M)
    oxide = [float(value) for value in re.findall(r"^COX\w+ \S+ \S+ (\S+)$", text, re.M)]
    print(f"oxide branches {oxide}")
    assert len(oxide) == 2 and oxide[0] == oxide[1] and 10e-15 < oxide[0] < 1e-12

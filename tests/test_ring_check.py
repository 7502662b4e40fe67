"""Guard ring check."""

import subprocess
import sys

import klayout.db as db

from wilo_tools import ROOT

CHECK = ROOT / "checks" / "ring_check.py"
BUILT = ROOT / "build" / "gds"


def run(kind, *paths):
    result = subprocess.run([sys.executable, str(CHECK), kind, *map(str, paths)],
                            capture_output=True, text=True)
    print(result.stdout)
    return result


def edited(source, target, change):
    layout = db.Layout()
    layout.read(str(source))
    change(layout, layout.top_cell())
    layout.write(str(target))
    return target


def cut_gap(width_nm):
    def change(layout, cell):
        box = cell.bbox()
        gap = db.Box(box.center().x - width_nm // 2, box.bottom, box.center().x + width_nm // 2, box.bottom + 2000)
        for layer in layout.layer_indexes():
            shapes = cell.shapes(layer)
            kept = db.Region(shapes) - db.Region(gap)
            texts = [shape.text for shape in shapes.each() if shape.is_text()]
            shapes.clear()
            shapes.insert(kept)
            for text in texts:
                shapes.insert(text)
    return change


def test_built_rings_pass():
    assert run("p", *sorted(BUILT.glob("wilo_ring_p_*.gds"))).returncode == 0
    assert run("n", *sorted(BUILT.glob("wilo_ring_n_*.gds"))).returncode == 0


def test_gap_opens_ring(tmp_path):
    flat = tmp_path / "flat.gds"
    edited(BUILT / "wilo_ring_p_s.gds", flat, lambda layout, cell: cell.flatten(True))
    cut = edited(flat, tmp_path / "cut.gds", cut_gap(10))
    result = run("p", cut)
    assert result.returncode != 0
    assert "not one closed ring" in result.stdout or "not closed" in result.stdout


def test_wrong_kind_fails():
    result = run("n", BUILT / "wilo_ring_p_s.gds")
    assert result.returncode != 0 and "NWell does not cover" in result.stdout


def test_missing_label_fails(tmp_path):
    def drop_labels(layout, cell):
        cell.flatten(True)
        cell.shapes(layout.find_layer(8, 25)).clear()
    result = run("p", edited(BUILT / "wilo_ring_p_m.gds", tmp_path / "bare.gds", drop_labels))
    assert result.returncode != 0 and "no label B" in result.stdout


def test_missing_and_garbled_fail(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a GDS stream\n")
    result = run("p", tmp_path / "absent.gds", garbled)
    assert result.returncode != 0
    assert "no GDS at" in result.stdout and "cannot be read" in result.stdout

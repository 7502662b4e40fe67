"""Implant and block layers added over poly resistors."""

import sys

import klayout.db as db
import pytest

from wilo_tools import ROOT

sys.path.insert(0, str(ROOT / "layout"))
import resistor_layers  # noqa: E402

PSD, NSD, POLYRES, EXTBLOCK = resistor_layers.PSD, resistor_layers.NSD, resistor_layers.POLYRES, resistor_layers.EXTBLOCK


def box(x1, y1, x2, y2):
    return db.DBox(x1, y1, x2, y2)


def write(path, cells):
    """Write a GDS whose top cell holds one instance of each named cell of {name: {layer: [boxes]}}."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for name, shapes in cells.items():
        cell = top if name == "top" else layout.create_cell(name)
        for layer, boxes in shapes.items():
            for item in boxes:
                cell.shapes(layout.layer(*layer)).insert(item)
        if cell is not top:
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(10, 0))))
    layout.write(str(path))


def region(path, cell_name, layer):
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(layout.cell(cell_name).shapes(index))


def test_body_gets_both_layers(tmp_path):
    path = tmp_path / "resistor.gds"
    implant = box(-0.18, -0.18, 0.68, 17.04)
    write(path, {"rhigh": {POLYRES: [box(0, 0.43, 0.5, 16.43)], PSD: [implant]},
                 "top": {PSD: [box(5, 5, 5.5, 5.5)]}})
    print("adding layers to one resistor beside a tap")
    assert resistor_layers.add_layers(path) == 1
    expected = db.Region(implant.to_itype(0.001))
    assert (region(path, "rhigh", NSD) ^ expected).is_empty()
    assert (region(path, "rhigh", EXTBLOCK) ^ expected).is_empty()
    assert region(path, "top", NSD).is_empty(), "the tap's pSD was given nSD"


def test_two_bodies_in_one_cell(tmp_path):
    path = tmp_path / "pair.gds"
    write(path, {"rhigh": {POLYRES: [box(0, 0.43, 0.5, 16.43), box(0.98, 0.43, 1.48, 16.43)],
                           PSD: [box(-0.18, -0.18, 1.66, 17.04)]}})
    assert resistor_layers.add_layers(path) == 2


def test_cell_without_resistor_is_left_alone(tmp_path):
    path = tmp_path / "plain.gds"
    write(path, {"top": {PSD: [box(0, 0, 1, 1)]}})
    assert resistor_layers.add_layers(path) == 0
    assert region(path, "top", NSD).is_empty()


def test_body_without_implant_fails(tmp_path):
    path = tmp_path / "bare.gds"
    write(path, {"rhigh": {POLYRES: [box(0, 0.43, 0.5, 16.43)]}})
    with pytest.raises(resistor_layers.LayerError, match="without pSD over it"):
        resistor_layers.add_layers(path)


def test_body_just_past_its_implant_fails(tmp_path):
    path = tmp_path / "short.gds"
    write(path, {"rhigh": {POLYRES: [box(0, 0.43, 0.5, 16.43)], PSD: [box(-0.18, -0.18, 0.68, 16.425)]}})
    with pytest.raises(resistor_layers.LayerError, match="without pSD over it"):
        resistor_layers.add_layers(path)


def test_missing_file_fails(tmp_path, capsys):
    assert resistor_layers.main([str(tmp_path / "absent.gds")]) == 1
    assert "no GDS at" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_text("this is not a GDS file\n")
    assert resistor_layers.main([str(path)]) == 1
    assert "cannot be read" in capsys.readouterr().err


def test_rppd_body_gets_block_alone(tmp_path):
    path = tmp_path / "rppd.gds"
    implant = box(-0.18, -0.18, 1.18, 14.04)
    write(path, {"rppd_UHXJJV": {POLYRES: [box(0, 0.43, 1.0, 13.43)], PSD: [implant]},
                 "rhigh_28NJPC": {POLYRES: [box(0, 0.43, 0.5, 4.43)], PSD: [box(-0.18, -0.18, 0.68, 5.04)]}})
    print("adding layers to an rppd beside an rhigh")
    assert resistor_layers.add_layers(path) == 2
    assert region(path, "rppd_UHXJJV", NSD).is_empty(), "the rppd was given nSD, which makes it an rhigh"
    assert (region(path, "rppd_UHXJJV", EXTBLOCK) ^ db.Region(implant.to_itype(0.001))).is_empty()
    assert not region(path, "rhigh_28NJPC", NSD).is_empty()


def test_body_in_unknown_cell_fails(tmp_path):
    path = tmp_path / "unknown.gds"
    write(path, {"resistor": {POLYRES: [box(0, 0.43, 0.5, 4.43)], PSD: [box(-0.18, -0.18, 0.68, 5.04)]}})
    with pytest.raises(resistor_layers.LayerError, match="neither an rhigh nor an rppd cell"):
        resistor_layers.add_layers(path)

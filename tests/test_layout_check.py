"""Matched group layout check."""

import contextlib
import io
import json
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from wilo_tools import CASES, ROOT

CHECK = ROOT / "checks" / "layout_check.py"
BUILT = ROOT / "build" / "gds"
GARBLED = CASES / "layout_check"

PAIRS = [f"wilo_pair_{kind}_{size}" for kind in "np" for size in "sml"]
RINGS = [f"wilo_ring_{kind}_{size}" for kind in "pn" for size in "sml"]
MIRRORS = [f"wilo_mirror_{size}" for size in "sml"]

# Load the check and its layer table from checks/
sys.path.insert(0, str(CHECK.parent))
import layout_check  # noqa: E402
from layers import ACTIV, CONT, METAL1, NWELL, PSD  # noqa: E402


# Running the check

def run(*paths):
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        code = layout_check.main([str(path) for path in paths])
    print(output.getvalue(), end="")
    return code, output.getvalue()


def failures(output):
    """Return the failure messages without the paths, which hold test names."""
    return " ".join(line.split(": FAIL ", 1)[1] for line in output.splitlines() if ": FAIL " in line)


def built(cell):
    path = BUILT / f"{cell}.gds"
    if not path.is_file() or not path.with_suffix(".groups.json").is_file():
        pytest.fail(f"no {cell} in build/gds, run make layouts first")
    return path


def copy(cell, folder):
    source = built(cell)
    target = folder / source.name
    shutil.copyfile(source, target)
    shutil.copyfile(source.with_suffix(".groups.json"), target.with_suffix(".groups.json"))
    return target


# Editing the copies

def edit(path, change):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    cell.flatten(True)
    change(layout, cell)
    layout.write(str(path))
    return path


def edit_list(path, change):
    listing = path.with_suffix(".groups.json")
    groups = json.loads(listing.read_text())
    change(groups)
    listing.write_text(json.dumps(groups))
    return path


def layer(layout, cell, info):
    return cell.shapes(layout.layer(*info))


def replace(shapes, kept):
    shapes.clear()
    shapes.insert(kept)


def ring_loop(layout, cell):
    loops = [polygon for polygon in db.Region(layer(layout, cell, ACTIV)).merged().each() if polygon.holes()]
    assert len(loops) == 1, "expected one tap loop in the cell"
    return loops[0]


def cut(layers, width_nm):
    """Cut a vertical gap of width_nm through the bottom side of the ring."""
    def change(layout, cell):
        ring = ring_loop(layout, cell).bbox()
        x = ring.center().x
        gap = db.Region(db.Box(x, ring.bottom - 1000, x + width_nm, ring.bottom + 1000))
        for info in layers:
            shapes = layer(layout, cell, info)
            replace(shapes, db.Region(shapes) - gap)
    return change


def remove_unit(box_um):
    """Delete every shape that lies inside a unit's box, gate overhang included."""
    def change(layout, cell):
        box = db.Box(*(round(value / layout.dbu) for value in box_um)).enlarged(10, 500)
        for index in layout.layer_indexes():
            shapes = cell.shapes(index)
            texts = [shape.text for shape in shapes.each() if shape.is_text()]
            replace(shapes, db.Region(shapes).not_inside(db.Region(box)))
            for text in texts:
                shapes.insert(text)
    return change


def add_ring(kind, margin):
    """Draw a closed tap loop of a kind with contacts and Metal1 around the cell."""
    def change(layout, cell):
        inner = cell.bbox().enlarged(margin, margin)
        outer = inner.enlarged(460, 460)
        loop = db.Region(outer) - db.Region(inner)
        layer(layout, cell, ACTIV).insert(loop)
        layer(layout, cell, METAL1).insert(loop.sized(-50))
        for x in range(outer.left + 150, outer.right - 310, 1000):
            layer(layout, cell, CONT).insert(db.Box(x, outer.bottom + 150, x + 160, outer.bottom + 310))
            layer(layout, cell, CONT).insert(db.Box(x, outer.top - 310, x + 160, outer.top - 150))
        if kind == "p":
            layer(layout, cell, PSD).insert(loop.sized(30))
        else:
            layer(layout, cell, NWELL).insert(loop.sized(240))
    return change


def units(path):
    return json.loads(path.with_suffix(".groups.json").read_text())["groups"][0]["rows"][0]


# Clean cells

@pytest.mark.parametrize("cell", PAIRS + RINGS)
def test_built_cell_passes(tmp_path, cell):
    print(f"checking {cell} as built")
    code, output = run(copy(cell, tmp_path))
    assert code == 0 and ": pass," in output


@pytest.mark.parametrize("cell", MIRRORS)
def test_built_mirror_passes(tmp_path, cell):
    if not (BUILT / f"{cell}.gds").is_file():
        pytest.skip(f"{cell} is not built yet")
    print(f"checking {cell} as built")
    code, output = run(copy(cell, tmp_path))
    assert code == 0 and "group mirror" in output and "group cascode" in output


def test_command_line_exit_codes(tmp_path):
    print("running the check as a command on a clean and an open cell")
    clean = copy("wilo_pair_n_s", tmp_path)
    command = [sys.executable, str(CHECK), str(clean)]
    result = subprocess.run(command, capture_output=True, text=True)
    print(result.stdout, end="")
    assert result.returncode == 0

    edit(clean, cut([ACTIV, CONT, METAL1], 5))
    result = subprocess.run(command, capture_output=True, text=True)
    print(result.stdout, end="")
    assert result.returncode == 1 and "FAIL" in result.stdout


# Guard rings

# One database unit is the narrowest gap a GDS can hold, so a 1 nm cut is the
# case just past the limit of a closed ring.
@pytest.mark.parametrize("cell", ["wilo_pair_n_s", "wilo_pair_p_l"])
@pytest.mark.parametrize("width_nm", [1, 5])
def test_gap_opens_ring(tmp_path, cell, width_nm):
    print(f"cutting a {width_nm} nm gap through the tap, contacts and Metal1 of {cell}")
    path = edit(copy(cell, tmp_path), cut([ACTIV, CONT, METAL1], width_nm))
    code, output = run(path)
    assert code == 1
    assert f"cell {cell}, group pair: no closed" in output and "guard ring" in output
    assert "is open or missing" in output


def test_metal_gap_keeps_tap_closed(tmp_path):
    print("cutting Metal1 and contacts only, so the tap loop stays closed and strapped")
    path = edit(copy("wilo_pair_n_s", tmp_path), cut([CONT, METAL1], 5))
    code, output = run(path)
    assert code == 0 and "closed p guard ring" in output


def test_implant_gap_is_not_a_ptap(tmp_path):
    print("cutting pSD only, so the Activ loop stays closed but is not ptap all round")
    path = edit(copy("wilo_pair_n_s", tmp_path), cut([PSD], 5))
    code, output = run(path)
    assert code == 1 and "guard ring" in output and "not ptap all the way round" in output


def test_ring_without_contacts_fails(tmp_path):
    print("stripping every contact from the tap, leaving the loop closed")
    def strip(layout, cell):
        contacts = layer(layout, cell, CONT)
        replace(contacts, db.Region(contacts) - db.Region(ring_loop(layout, cell)))
    path = edit(copy("wilo_pair_p_s", tmp_path), strip)
    code, output = run(path)
    assert code == 1 and "guard ring" in output and "no contacts under Metal1" in output


def test_missing_ring_fails(tmp_path):
    print("removing the tap loop of wilo_pair_n_m")
    def strip(layout, cell):
        activ = layer(layout, cell, ACTIV)
        replace(activ, db.Region(activ) - db.Region(ring_loop(layout, cell)))
    path = edit(copy("wilo_pair_n_m", tmp_path), strip)
    code, output = run(path)
    assert code == 1 and "cell wilo_pair_n_m, group pair" in output
    assert "guard ring" in output and "is open or missing" in output


@pytest.mark.parametrize("cell, asked, found",
                         [("wilo_pair_n_s", "n", "ptap"), ("wilo_pair_p_s", "p", "ntap")])
def test_wrong_ring_type_in_list_fails(tmp_path, cell, asked, found):
    print(f"listing {cell} as needing an {asked} ring")
    def swap(groups):
        groups["groups"][0]["ring"] = asked
    code, output = run(edit_list(copy(cell, tmp_path), swap))
    assert code == 1 and f"no closed {asked} guard ring" in output and f"is {found}, not" in output


def test_ptap_in_nwell_fails(tmp_path):
    print("covering wilo_pair_n_s with NWell")
    def cover(layout, cell):
        layer(layout, cell, NWELL).insert(cell.bbox())
    code, output = run(edit(copy("wilo_pair_n_s", tmp_path), cover))
    assert code == 1 and "guard ring" in output and "not ptap all the way round" in output


@pytest.mark.parametrize("outer, asked", [("n", "n"), ("n", "p"), ("p", "n"), ("p", "p")])
def test_nested_rings_pick_the_right_type(tmp_path, outer, asked):
    cell = "wilo_pair_n_s" if outer == "n" else "wilo_pair_p_s"
    print(f"drawing an outer {outer} ring around {cell} and asking for {asked}")
    path = edit(copy(cell, tmp_path), add_ring(outer, 1000))
    def ask(groups):
        groups["groups"][0]["ring"] = asked
    code, output = run(edit_list(path, ask))
    assert code == 0 and f"closed {asked} guard ring" in output


def test_open_outer_ring_is_not_hidden_by_inner(tmp_path):
    print("opening the outer n ring around wilo_pair_n_s, whose inner p ring stays closed")
    path = copy("wilo_pair_n_s", tmp_path)
    def draw(layout, cell):
        add_ring("n", 1000)(layout, cell)
        outer = cell.bbox()
        gap = db.Region(db.Box(0, outer.bottom, 5, outer.bottom + 1000))
        for info in [ACTIV, CONT, METAL1]:
            shapes = layer(layout, cell, info)
            replace(shapes, db.Region(shapes) - gap)
    edit(path, draw)
    def ask(groups):
        groups["groups"][0]["ring"] = "n"
    code, output = run(edit_list(path, ask))
    assert code == 1 and "no closed n guard ring" in output and "is ptap, not ntap" in output


# Dummies

@pytest.mark.parametrize("cell", ["wilo_pair_n_s", "wilo_pair_p_m"])
@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("from_list", [False, True], ids=["layout", "layout_and_list"])
def test_missing_dummy_fails(tmp_path, cell, side, from_list):
    print(f"removing the {side} dummy of {cell} from the layout" + (" and the list" if from_list else ""))
    path = copy(cell, tmp_path)
    end = 0 if side == "left" else -1
    edit(path, remove_unit(units(path)[end]["box"]))
    if from_list:
        edit_list(path, lambda groups: groups["groups"][0]["rows"][0].pop(end))
    code, output = run(path)
    found = failures(output)
    assert code == 1 and f"cell {cell}, group pair, row 1" in found and "dummy" in found
    assert ("right" if side == "left" else "left") not in found
    if from_list:
        assert f"no dummy at the {side} end" in found
    else:
        assert f"the {side} dummy has no device" in found


@pytest.mark.parametrize("side", ["left", "right"])
def test_dummy_missing_from_list_only_fails(tmp_path, side):
    print(f"dropping the {side} dummy of wilo_pair_n_l from the list only")
    end = 0 if side == "left" else -1
    path = edit_list(copy("wilo_pair_n_l", tmp_path), lambda groups: groups["groups"][0]["rows"][0].pop(end))
    code, output = run(path)
    assert code == 1 and f"the {side} end of the list is unit A, not a dummy" in output


def test_missing_matched_unit_fails(tmp_path):
    print("removing the third unit of wilo_pair_n_s from the layout")
    path = copy("wilo_pair_n_s", tmp_path)
    edit(path, remove_unit(units(path)[2]["box"]))
    code, output = run(path)
    assert code == 1 and "unit 3 (B) has no device in its box" in output


# Two groups in one cell

def two_pairs(folder, broken, fault):
    """Place two copies of wilo_pair_n_s side by side and break the copy named broken."""
    source = db.Layout()
    source.read(str(built("wilo_pair_n_s")))
    pair = source.top_cell()
    pair.flatten(True)
    half = (pair.bbox().width() + 3000) // 2
    listing = json.loads(built("wilo_pair_n_s").with_suffix(".groups.json").read_text())

    layout = db.Layout()
    layout.dbu = source.dbu
    top = layout.create_cell("wilo_two_pairs")
    groups = {}
    for name, shift in (("west", -half), ("east", half)):
        copied = layout.create_cell(f"pair_{name}")
        copied.copy_tree(pair)
        if name == broken and fault == "ring":
            cut([ACTIV, CONT, METAL1], 5)(layout, copied)
        if name == broken and fault == "dummy":
            remove_unit(listing["groups"][0]["rows"][0][0]["box"])(layout, copied)
        top.insert(db.CellInstArray(copied.cell_index(), db.Trans(db.Vector(shift, 0))))
        rows = [[{"role": unit["role"], "box": [unit["box"][0] + shift * source.dbu, unit["box"][1],
                                                unit["box"][2] + shift * source.dbu, unit["box"][3]]}
                 for unit in row] for row in listing["groups"][0]["rows"]]
        groups[name] = {"name": name, "ring": "p", "rows": rows}
    top.flatten(True)

    path = folder / "wilo_two_pairs.gds"
    layout.write(str(path))
    order = [broken, "east" if broken == "west" else "west"]
    return path, order, groups


@pytest.mark.parametrize("fault", ["ring", "dummy"])
@pytest.mark.parametrize("broken", ["west", "east"])
@pytest.mark.parametrize("listed", ["first", "second"])
def test_one_bad_group_of_two(tmp_path, fault, broken, listed):
    print(f"breaking the {fault} of the {broken} group, listed {listed}")
    path, order, groups = two_pairs(tmp_path, broken, fault)
    if listed == "second":
        order.reverse()
    listing = {"cell": "wilo_two_pairs", "groups": [groups[name] for name in order]}
    path.with_suffix(".groups.json").write_text(json.dumps(listing))
    good = "east" if broken == "west" else "west"
    code, output = run(path)
    found = failures(output)
    assert code == 1
    assert f"group {broken}" in found and f"group {good}" not in found
    assert ("guard ring" if fault == "ring" else "left dummy") in found


def test_two_clean_groups_pass(tmp_path):
    print("placing two clean copies of wilo_pair_n_s")
    path, order, groups = two_pairs(tmp_path, None, None)
    listing = {"cell": "wilo_two_pairs", "groups": [groups["west"], groups["east"]]}
    path.with_suffix(".groups.json").write_text(json.dumps(listing))
    code, output = run(path)
    assert code == 0 and "group west" in output and "group east" in output


def test_other_group_is_not_a_dummy(tmp_path):
    print("splitting the row of wilo_pair_n_s into two groups that meet in the middle")
    def split(groups):
        row = groups["groups"][0]["rows"][0]
        groups["groups"] = [{"name": "west", "ring": "p", "rows": [row[:3]]},
                            {"name": "east", "ring": "p", "rows": [row[3:]]}]
    code, output = run(edit_list(copy("wilo_pair_n_s", tmp_path), split))
    assert code == 1
    assert "group west, row 1: no dummy at the right end, the row ends on unit B" in output
    assert "group east, row 1: no dummy at the left end, the row ends on unit B" in output


# Missing and garbled inputs

def test_missing_gds_fails(tmp_path):
    print("checking a GDS that does not exist")
    code, output = run(tmp_path / "wilo_pair_n_s.gds")
    assert code == 1 and "no GDS at" in output


def test_unreadable_gds_fails(tmp_path):
    print("checking a GDS that is not a GDS stream")
    path = copy("wilo_pair_n_s", tmp_path)
    path.write_text("not a GDS stream\n")
    code, output = run(path)
    assert code == 1 and "cannot be read" in output


def test_missing_list_fails(tmp_path):
    print("checking a GDS without its group list")
    path = copy("wilo_pair_n_s", tmp_path)
    path.with_suffix(".groups.json").unlink()
    code, output = run(path)
    assert code == 1 and "no group list at" in output


GARBLED_CASES = [
    ("truncated", "is not valid JSON"),
    ("not_an_object", "the group list is not an object"),
    ("no_ring", "group pair has no 'ring'"),
    ("unknown_ring", "asks for ring 'x', not p or n"),
    ("short_box", "holds 3 numbers, not 4"),
    ("text_box", "holds '-7.180', not a number"),
    ("right_to_left", "are not listed left to right"),
    ("no_rows", "group pair has no rows"),
    ("wrong_cell", "names cell wilo_pair_n_m, but the GDS top cell is wilo_pair_n_s"),
]


@pytest.mark.parametrize("case, message", GARBLED_CASES)
def test_garbled_list_fails(tmp_path, case, message):
    print(f"checking wilo_pair_n_s against the group list {case}")
    path = copy("wilo_pair_n_s", tmp_path)
    shutil.copyfile(GARBLED / f"{case}.groups.json", path.with_suffix(".groups.json"))
    code, output = run(path)
    assert code == 1 and message in output


def test_one_failure_fails_the_run(tmp_path):
    print("checking a clean cell together with a missing one")
    code, output = run(copy("wilo_pair_n_s", tmp_path), tmp_path / "absent.gds")
    assert code == 1 and "1 of 2 cells pass" in output


# Known misses

@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="roles come from the list, so a matched unit listed as a dummy "
                          "hides a dummy missing from the layout")
def test_matched_unit_listed_as_dummy(tmp_path):
    print("removing the left dummy of wilo_pair_n_s and listing the next unit A as a dummy")
    path = copy("wilo_pair_n_s", tmp_path)
    edit(path, remove_unit(units(path)[0]["box"]))
    def relabel(groups):
        row = groups["groups"][0]["rows"][0]
        row.pop(0)
        row[0]["role"] = "D"
    code, output = run(edit_list(path, relabel))
    assert code == 1 and "left dummy" in failures(output)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the check asks for contacts somewhere on the ring, not along every side of it")
def test_ring_contacted_on_one_side_only(tmp_path):
    print("stripping the contacts from all but the top side of the ring of wilo_pair_n_s")
    def strip(layout, cell):
        ring = ring_loop(layout, cell).bbox()
        contacts = layer(layout, cell, CONT)
        top_side = db.Region(db.Box(ring.left, ring.top - 460, ring.right, ring.top))
        kept = db.Region(contacts) - db.Region(ring_loop(layout, cell))
        replace(contacts, kept + (db.Region(contacts) & top_side))
    code, output = run(edit(copy("wilo_pair_n_s", tmp_path), strip))
    assert code == 1 and "guard ring" in failures(output)

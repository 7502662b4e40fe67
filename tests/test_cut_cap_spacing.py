"""Planted cap spacing fault in the rebuilt layout."""

import shutil
import subprocess

import klayout.db as db

from wilo_tools import CASES, ROOT, require, run_magic

PATCH = ROOT / "tests" / "faults" / "cut_cap_spacing.patch"
MIM = (36, 0)
MIM_SPACE_UM = 0.60


def build(tmp_path, patched):
    """Build wilo_caparray_s from a copy of the package, with or without the fault."""
    library = tmp_path / "tcl"
    shutil.copytree(ROOT / "tcl", library)
    if patched:
        require("patch")
        result = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(PATCH)],
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
    outdir = tmp_path / "gds"
    outdir.mkdir()
    print(f"building wilo_caparray_s {'with' if patched else 'without'} the fault")
    result = run_magic(CASES / "generators" / "caparray_small.tcl", outdir, library=library)
    assert result.returncode == 0, result.stderr[-2000:]
    return outdir / "wilo_caparray_s.gds"


def close_pairs(path):
    """Count the places where two cap_cmim units lie closer than the kit's MIM spacing."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    index = layout.find_layer(*MIM)
    assert index is not None, f"{path} holds no MIM layer"
    mim = db.Region(top.begin_shapes_rec(index)).merged()
    assert mim.count() > 0, f"{path} holds no cap_cmim unit"
    return mim.space_check(round(MIM_SPACE_UM / layout.dbu)).count()


def test_patch_says_it_is_a_test_bug():
    assert PATCH.read_text().splitlines()[0].startswith("Deliberate test bug")


def test_clean_units_keep_their_spacing(tmp_path):
    count = close_pairs(build(tmp_path, patched=False))
    print(f"clean build: {count} places under {MIM_SPACE_UM} um")
    assert count == 0


def test_fault_narrows_the_rebuilt_units(tmp_path):
    count = close_pairs(build(tmp_path, patched=True))
    print(f"faulty build: {count} places under {MIM_SPACE_UM} um")
    assert count > 0

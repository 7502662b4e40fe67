"""Shared helpers for the WILO tests."""

import os
import pathlib
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def require(tool):
    path = shutil.which(tool)
    if path is None:
        raise RuntimeError(f"{tool} is not on PATH, so this test cannot run")
    return path


def magicrc():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set, so Magic cannot load the kit")
    path = pathlib.Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not path.is_file():
        raise RuntimeError(f"no Magic set-up for the kit at {path}")
    return path


def run_magic(script, outdir, timeout=120):
    """Run a layout script in batch Magic with the wilo package on its path."""
    require("magic")
    environment = dict(os.environ, TCLLIBPATH=str(ROOT / "tcl"), WILO_OUT=str(outdir))
    return subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)],
        cwd=outdir, env=environment, stdin=subprocess.DEVNULL,
        capture_output=True, text=True, timeout=timeout)

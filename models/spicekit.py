"""The kit's ngspice models and one ngspice run in its own folder."""

import os
import pathlib
import re
import subprocess


class KitError(Exception):
    pass


def kit():
    """The kit's ngspice folder, or a KitError naming what is missing."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    folder = pathlib.Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (folder / "models" / "cornerMOSlv.lib").is_file():
        raise KitError(f"no ngspice models of the kit under {folder}")
    return folder


def run(text, folder, name="run.sp", timeout=900):
    """Run a deck with the kit's compact models on one thread; return its log, or raise KitError on any error."""
    tech = kit()
    folder.mkdir(parents=True, exist_ok=True)
    osdi = [f"osdi {path}" for path in sorted((tech / "osdi").glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", *osdi]) + "\n")
    (folder / name).write_text(text)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (folder / (pathlib.Path(name).stem + ".log")).write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M):
        raise KitError(f"ngspice failed in {folder}:\n{log[-2000:]}")
    return log

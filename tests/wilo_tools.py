"""Shared helpers for the WILO tests."""

import os
import pathlib
import re
import shutil
import subprocess
import sys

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


def run_magic(script, outdir, timeout=120, library=None):
    """Run a layout script in batch Magic with the wilo package, or another copy of it, on its path."""
    require("magic")
    library = ROOT / "tcl" if library is None else library
    environment = dict(os.environ, TCLLIBPATH=str(library), WILO_OUT=str(outdir))
    return subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)],
        cwd=outdir, env=environment, stdin=subprocess.DEVNULL,
        capture_output=True, text=True, timeout=timeout)


def netlist(cell):
    """Return the schematic netlist of a cell, or fail if the build has not exported it."""
    path = ROOT / "build" / "netlist" / f"{cell}.spice"
    if not path.is_file():
        raise RuntimeError(f"no schematic netlist at {path}; run make netlists first")
    return path


def printed(output, name):
    """Return every value printed under a name, or fail if there is none."""
    values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", output, re.M)
    assert values, f"{name} was not printed"
    return [float(value) for value in values]


def run_post(script, folder, *arguments):
    """Run a bench's post script on a run folder, or with SIGNOFF_DIR unset when folder is None."""
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    print(f"{script.name} on {folder}")
    result = subprocess.run([sys.executable, str(script), *arguments], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def figures(output):
    """Return every 'name = value' line of a post script's output, values in order."""
    found = {}
    for line in output.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            found.setdefault(name, []).append(float(value))
    return found


def assert_refused(result, message):
    """Require a post script to fail with the message and print no figure."""
    assert result.returncode != 0, result.stdout
    assert message in result.stderr, result.stderr
    assert figures(result.stdout) == {}


def ngspice_models():
    """Return the kit's ngspice folder, or fail naming what is missing."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set, so the kit's models cannot be found")
    tech = pathlib.Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    for library in ("cornerMOSlv.lib", "cornerMOShv.lib"):
        if not (tech / "models" / library).is_file():
            raise RuntimeError(f"no ngspice models for ihp-sg13g2 under {tech} ({library} is missing)")
    return tech


def run_ngspice(title, body, cells, folder, library="mos_tt", temperature=27, seed=1, thick_oxide=False):
    """Run deck lines in folder after the kit's models, the cells and a 1.2 V supply; return the log.

    The thick-oxide models of cornerMOShv.lib are loaded at the same corner only when thick_oxide is set,
    as some decks load them themselves.
    """
    require("ngspice")
    tech = ngspice_models()
    folder.mkdir(parents=True, exist_ok=True)

    # Load the kit's compact models, one thread
    osdi = [f"osdi {path}" for path in sorted((tech / "osdi").glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", *osdi]) + "\n")

    # Put models and cells ahead of the deck
    lines = [f"* {title}, {library} at {temperature} C, seed {seed}",
             f".lib {tech / 'models' / 'cornerMOSlv.lib'} {library}"]
    if thick_oxide:
        lines.append(f".lib {tech / 'models' / 'cornerMOShv.lib'} {library}")
    lines += [f".option seed={seed}", f".temp {temperature}", ".param vdd=1.2"]
    lines += [f'.include "{path}"' for path in cells]
    (folder / "run.sp").write_text("\n".join(lines + list(body)) + "\n")

    # Run and refuse any error
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M):
        raise AssertionError(f"ngspice failed in {folder}:\n{log}")
    return log

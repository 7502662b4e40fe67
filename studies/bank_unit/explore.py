"""Bank unit study at schematic level."""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile

FREQUENCY = 2.48e9
CORNERS = [("tt", 27), ("ss", 85), ("ss", 0), ("ff", 0), ("ff", 85)]
PASSIVES = {"tt": "typ", "ss": "wcs", "ff": "bcs"}
MIN_MIM = 1.14
MIN_GATE = 0.13

# Design points: MIM side, switch width, bias kind and its length in um
#
# The rhigh bias ties each switch node to GB through two segments. The mos
# bias pulls each node to VDD through a pmos whose gate is G, the
# thick-oxide bias through an sg13_hv_pmos of 0.15 um whose gate is G, and
# the nmos bias through an nmos source follower whose gate is GB. All three
# pull the node to VSS through a small nmos whose gate is G.
POINTS = [
    ("library unit", 2.2, 3.0, "rhigh", 17.0),
    ("rhigh, small MIM", 1.6, 1.0, "rhigh", 17.0),
    ("rhigh, small MIM", 1.6, 2.0, "rhigh", 17.0),
    ("rhigh, small MIM", 1.8, 1.5, "rhigh", 17.0),
    ("MOS bias", 1.6, 1.0, "mos", 5.0),
    ("MOS bias", 1.6, 2.0, "mos", 5.0),
    ("MOS bias", 1.8, 1.5, "mos", 5.0),
    ("MOS bias", 2.2, 3.0, "mos", 5.0),
    ("NMOS bias", 1.5, 1.2, "nmos", 5.0),
    ("NMOS bias", 1.6, 1.2, "nmos", 5.0),
    ("NMOS bias", 1.7, 1.4, "nmos", 5.0),
    ("NMOS bias", 2.0, 1.6, "nmos", 5.0),
    ("NMOS bias", 2.2, 2.0, "nmos", 5.0),
    ("NMOS bias", 2.2, 3.0, "nmos", 5.0),
    ("MOS bias", 1.7, 1.4, "mos", 5.0),
    ("Thick-oxide bias", 1.7, 1.4, "hvmos", 1.5),
    ("Thick-oxide bias", 1.7, 1.4, "hvmos", 3.0),
]


class StudyError(Exception):
    pass


def models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set")
    folder = pathlib.Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not folder.is_dir():
        raise StudyError(f"no ngspice models of the kit under {folder}")
    return folder


def unit_lines(mim, switch_w, bias, length):
    """Subcircuit of one unit with ports P N G GB VDD VSS."""
    if not (isinstance(mim, (int, float)) and mim >= MIN_MIM):
        raise StudyError(f"MIM side {mim!r} is not a number of at least {MIN_MIM} um (MIM.a)")
    if not (isinstance(switch_w, (int, float)) and switch_w >= 0.15):
        raise StudyError(f"switch width {switch_w!r} is not a number of at least 0.15 um")
    lines = [".subckt unit P N G GB VDD VSS",
             f"XC1 P A cap_cmim w={mim}u l={mim}u m=1",
             f"XC2 N B cap_cmim w={mim}u l={mim}u m=1",
             f"XM A G B VSS sg13_lv_nmos w={switch_w}u l={MIN_GATE}u ng=1 m=1"]
    if bias == "rhigh":
        for node in ("A", "B"):
            lines += [f"XR{node}1 {node} R{node} VSS rhigh w=0.5u l={length}u m=1 b=0",
                      f"XR{node}2 R{node} GB VSS rhigh w=0.5u l={length}u m=1 b=0"]
    elif bias == "mos":
        for node in ("A", "B"):
            lines += [f"XP{node} {node} G VDD VDD sg13_lv_pmos w=0.15u l={length}u ng=1 m=1",
                      f"XN{node} {node} G VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 m=1"]
    elif bias == "hvmos":
        for node in ("A", "B"):
            lines += [f"XP{node} {node} G VDD VDD sg13_hv_pmos w=0.15u l={length}u ng=1 m=1",
                      f"XN{node} {node} G VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 m=1"]
    elif bias == "nmos":
        for node in ("A", "B"):
            lines += [f"XU{node} VDD GB {node} VSS sg13_lv_nmos w=0.15u l={length}u ng=1 m=1",
                      f"XN{node} {node} G VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 m=1"]
    else:
        raise StudyError(f"unknown bias kind {bias!r}; use rhigh, mos, hvmos or nmos")
    return lines + [".ends"]


def deck(point, corner, temperature):
    name, mim, switch_w, bias, length = point
    folder = models()
    passive = PASSIVES[corner]
    lines = [f"* bank unit: {name}",
             f".lib {folder / 'models' / 'cornerMOSlv.lib'} mos_{corner}",
             f".lib {folder / 'models' / 'cornerMOShv.lib'} mos_{corner}",
             f".lib {folder / 'models' / 'cornerCAP.lib'} cap_{passive}",
             f".lib {folder / 'models' / 'cornerRES.lib'} res_{passive}",
             f".temp {temperature}", ".param gon=0",
             *unit_lines(mim, switch_w, bias, length),
             "X1 p n g gb vdd 0 unit",
             "VDD vdd 0 1.2",
             "VP p pd dc 0 ac 0.5", "VN n nd dc 0 ac -0.5", "VPD pd 0 0.6", "VND nd 0 0.6",
             "VG g 0 {gon*1.2}", "VGB gb 0 {(1-gon)*1.2}",
             ".control", "set num_threads=1"]
    for state, value in (("on", 1), ("off", 0)):
        lines += [f"alterparam gon={value}", "reset", f"ac lin 1 {FREQUENCY} {FREQUENCY}",
                  "let y = -i(vp)", f"let c = imag(y)/(2*pi*{FREQUENCY})", "let q = imag(y)/real(y)",
                  f"echo {state}_c = $&c", f"echo {state}_q = $&q"]
    return lines + [".endc", ".end"]


def simulate(lines):
    """Run a deck in a folder of its own and return the printed values."""
    folder = models()
    with tempfile.TemporaryDirectory() as work:
        work = pathlib.Path(work)
        osdi = sorted((folder / "osdi").glob("*.osdi"))
        (work / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in osdi))
        (work / "run.sp").write_text("\n".join(lines) + "\n")
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M):
        raise StudyError(f"ngspice failed:\n{log[-2000:]}")
    values = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.M)}
    for name, value in values.items():
        if not math.isfinite(value):
            raise StudyError(f"ngspice printed {name} = {value}")
    return values


def figures(point, corner, temperature):
    values = simulate(deck(point, corner, temperature))
    missing = [name for name in ("on_c", "on_q", "off_c", "off_q") if name not in values]
    if missing:
        raise StudyError(f"ngspice printed no {', '.join(missing)}")
    if values["off_c"] <= 0:
        raise StudyError(f"the off capacitance is {values['off_c']:g} F, not positive")
    return dict(values, ratio=values["on_c"] / values["off_c"], step=values["on_c"] - values["off_c"])


def worst(rows):
    """Least ratio, least on-state Q and least off-state Q over the corners, each with its corner."""
    if not rows:
        raise StudyError("no corner was run")
    pick = {}
    for key in ("ratio", "on_q", "off_q"):
        where, row = min(rows, key=lambda item: item[1][key])
        pick[key] = (row[key], where)
    return pick


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep bank unit designs at schematic level.")
    parser.add_argument("--report", type=pathlib.Path, help="write the Markdown table here")
    arguments = parser.parse_args(argv)
    lines = ["| Design | MIM side (um) | Switch W (um) | Bias | Corner | C on (fF) | Q on | C off (fF) | Q off | Ratio | (ratio - 1) Q on |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    try:
        for point in POINTS:
            name, mim, switch_w, bias, length = point
            rows = []
            for corner, temperature in CORNERS:
                result = figures(point, corner, temperature)
                where = f"{corner} {temperature} C"
                rows.append((where, result))
                print(f"explore: {name} {mim} {switch_w} {bias} at {where}: ratio {result['ratio']:.2f}, Q on {result['on_q']:.1f}")
            pick = worst(rows)
            bias_text = {"rhigh": f"rhigh 2 x {length} um", "mos": f"pmos pull-up, L {length} um",
                         "hvmos": f"thick-oxide pmos pull-up, L {length} um",
                         "nmos": f"nmos pull-up, L {length} um"}[bias]
            for where, result in rows:
                lines.append(f"| {name} | {mim} | {switch_w} | {bias_text} | {where} | {result['on_c'] * 1e15:.3f} | "
                             f"{result['on_q']:.1f} | {result['off_c'] * 1e15:.3f} | {result['off_q']:.1f} | "
                             f"{result['ratio']:.2f} | {(result['ratio'] - 1) * result['on_q']:.0f} |")
            print(f"explore: {name} {mim} {switch_w}: least ratio {pick['ratio'][0]:.2f} ({pick['ratio'][1]}), "
                  f"least Q on {pick['on_q'][0]:.1f} ({pick['on_q'][1]})")
    except StudyError as error:
        print(f"explore: {error}", file=sys.stderr)
        return 1
    table = "\n".join(lines) + "\n"
    if arguments.report:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
        header = ("# Bank unit study\n\nWritten by studies/bank_unit/explore.py, which is run in place of editing this file, "
                  f"at commit {commit or 'unknown'}. Every figure is of the unit's schematic with the kit's models at "
                  f"{FREQUENCY / 1e9:.2f} GHz, with no layout parasitics, and (ratio - 1) Q on is the switch's figure of merit.\n\n")
        arguments.report.write_text(header + table)
    else:
        print(table)
    return 0


if __name__ == "__main__":
    sys.exit(main())

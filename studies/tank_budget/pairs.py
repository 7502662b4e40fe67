"""Cross-coupled pairs at their balanced point."""

import argparse
import pathlib
import re
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent.parent / "models"))
import spicekit  # noqa: E402

FREQUENCY = 2.44e9
CORNERS = [("tt", 27), ("ss", 0), ("ss", 85), ("ff", 0), ("ff", 85)]
TAIL_MA = 0.9
FINGER_UM = 2.5

# NMOS and PMOS widths of each pair in um, at L = 0.13 um
SIZES = [(10.0, 30.0), (15.0, 45.0), (20.0, 60.0)]


class StudyError(Exception):
    pass


def models():
    try:
        return spicekit.kit()
    except spicekit.KitError as problem:
        raise StudyError(str(problem)) from None


def fingers(width):
    return max(1, round(width / FINGER_UM))


def deck(corner, temperature, wn, wp, folder):
    """Pairs between VDD and an ideal tail, the tank nodes joined at DC by the AC source."""
    for name, width in (("wn", wn), ("wp", wp)):
        if not (isinstance(width, (int, float)) and width >= 0.15):
            raise StudyError(f"{name} {width!r} is not a width of at least 0.15 um")
    if corner not in ("tt", "ss", "ff"):
        raise StudyError(f"unknown corner {corner!r}; use tt, ss or ff")
    tech = models()
    return "\n".join([
        f"* pairs {wn}/{wp} at {corner}, {temperature} C",
        f".lib {tech / 'models' / 'cornerMOSlv.lib'} mos_{corner}",
        f".temp {temperature}",
        "VDD vdd 0 1.2",
        f"XP1 p n vdd vdd sg13_lv_pmos w={wp}u l=0.13u ng={fingers(wp)} m=1",
        f"XP2 n p vdd vdd sg13_lv_pmos w={wp}u l=0.13u ng={fingers(wp)} m=1",
        f"XN1 p n t 0 sg13_lv_nmos w={wn}u l=0.13u ng={fingers(wn)} m=1",
        f"XN2 n p t 0 sg13_lv_nmos w={wn}u l=0.13u ng={fingers(wn)} m=1",
        f"IT t 0 {TAIL_MA}m",
        "VD p n dc 0 ac 1",
        ".control",
        "set num_threads=1",
        "op",
        "let v_node = v(p)",
        "let v_tail = v(t)",
        "echo v_node = $&v_node",
        "echo v_tail = $&v_tail",
        f"ac lin 1 {FREQUENCY} {FREQUENCY}",
        "let y = -i(vd)",
        "let g_ms = real(y)*1e3",
        f"let c_ff = imag(y)/(2*pi*{FREQUENCY})*1e15",
        "echo g_ms = $&g_ms",
        "echo c_ff = $&c_ff",
        ".endc",
        ".end", ""])


def run(corner, temperature, wn, wp, folder):
    """Return v_node, v_tail, g_ms and c_ff of one pair at one corner."""
    try:
        log = spicekit.run(deck(corner, temperature, wn, wp, folder), folder, timeout=300)
    except spicekit.KitError as problem:
        raise StudyError(str(problem)) from None
    figures = dict(re.findall(r"^(\w+) = (\S+)$", log, re.M))
    try:
        return {name: float(figures[name]) for name in ("v_node", "v_tail", "g_ms", "c_ff")}
    except (KeyError, ValueError):
        raise StudyError(f"ngspice printed no figures in {folder}:\n{log[-2000:]}") from None


def table(results):
    lines = ["| NMOS W (um) | PMOS W (um) | Corner | C across the tank (fF) | Conductance (mS) | Tail node (V) |",
             "|---|---|---|---|---|---|"]
    for (wn, wp, corner, temperature), figures in results.items():
        lines.append(f"| {wn:g} | {wp:g} | {corner}, {temperature} C | {figures['c_ff']:.1f} | "
                     f"{figures['g_ms']:.2f} | {figures['v_tail']:.3f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Capacitance and conductance of the core's cross-coupled pairs.")
    parser.add_argument("--folder", help="run folder, a temporary one by default")
    parser.add_argument("--report", help="Markdown file to write the table to")
    options = parser.parse_args(argv)
    base = pathlib.Path(options.folder or tempfile.mkdtemp(prefix="pairs-"))
    results = {}
    try:
        for wn, wp in SIZES:
            for corner, temperature in CORNERS:
                print(f"pairs {wn:g}/{wp:g} at {corner}, {temperature} C", flush=True)
                folder = base / f"{wn:g}_{wp:g}_{corner}_{temperature}"
                results[(wn, wp, corner, temperature)] = run(corner, temperature, wn, wp, folder)
    except StudyError as problem:
        print(f"pairs: {problem}", file=sys.stderr)
        return 1
    text = table(results)
    print(text)
    if options.report:
        heading = ["# Cross-coupled pairs of the tank budget", "",
                   "Written by studies/tank_budget/pairs.py, which is edited in place of this file. Each pair of the",
                   "complementary core is run at schematic level with the kit's models, its tank nodes joined at DC",
                   f"through an AC source and an ideal tail of {TAIL_MA} mA, at {FREQUENCY / 1e9:g} GHz. The capacitance",
                   "and conductance are those across the tank, and a tail node below about 0.15 V leaves no room for",
                   "a tail transistor in saturation.", ""]
        pathlib.Path(options.report).write_text("\n".join(heading) + "\n" + text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())

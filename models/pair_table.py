"""Complementary pair table for the core's sizing code."""

import pathlib
import re
import sys
import tempfile

import spicekit

FREQUENCY = 2.44e9
CORNERS = [("tt", 27), ("ss", 0), ("ss", 85), ("ff", 0), ("ff", 85)]
WN = 10.0
RATIO = 3.0
FINGER_UM = 2.5

# Tail currents in mA, for a 10 um NMOS pair
CURRENTS = [0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.2, 1.4, 1.6, 1.8, 2.0]

# Tail transistor of the core and its diode, the reference currents in mA
# and the drain voltages in V at which its current is tabled
TAIL = {"w": 40.0, "l": 0.5, "ng": 8}
REFERENCES = [0.5, 1.0, 1.5, 2.0]
DRAINS = [round(0.025 * n, 3) for n in range(25)]


class TableError(Exception):
    pass


def models():
    try:
        return spicekit.kit()
    except spicekit.KitError as problem:
        raise TableError(str(problem)) from None


def deck(corner, temperature, tech):
    """Pairs of WN and RATIO * WN between VDD and an ideal tail, stepped through CURRENTS."""
    wp = RATIO * WN
    fingers_n = max(1, round(WN / FINGER_UM))
    fingers_p = max(1, round(wp / FINGER_UM))
    lines = [f"* pair table at {corner}, {temperature} C",
             f".lib {tech / 'models' / 'cornerMOSlv.lib'} mos_{corner}",
             f".temp {temperature}",
             "VDD vdd 0 1.2",
             f"XP1 p n vdd vdd sg13_lv_pmos w={wp}u l=0.13u ng={fingers_p} m=1",
             f"XP2 n p vdd vdd sg13_lv_pmos w={wp}u l=0.13u ng={fingers_p} m=1",
             f"XN1 p n t 0 sg13_lv_nmos w={WN}u l=0.13u ng={fingers_n} m=1",
             f"XN2 n p t 0 sg13_lv_nmos w={WN}u l=0.13u ng={fingers_n} m=1",
             f"IT t 0 {CURRENTS[0]}m",
             "VD p n dc 0 ac 1",
             ".control",
             "set num_threads=1"]
    for current in CURRENTS:
        lines += [f"alter IT dc = {current}m",
                  "op",
                  "let v_tail = v(t)",
                  "set tail_volts = \"$&v_tail\"",
                  f"ac lin 1 {FREQUENCY} {FREQUENCY}",
                  "let y = -i(vd)",
                  "let g_ms = real(y)*1e3",
                  f"let c_ff = imag(y)/(2*pi*{FREQUENCY})*1e15",
                  f"echo point {current} $tail_volts $&g_ms $&c_ff"]
    return "\n".join(lines + [".endc", ".end", ""])


def tail_deck(corner, temperature, tech):
    """The tail transistor mirroring its diode, stepped through REFERENCES and DRAINS."""
    device = f"sg13_lv_nmos w={TAIL['w']}u l={TAIL['l']}u ng={TAIL['ng']} m=1"
    lines = [f"* tail table at {corner}, {temperature} C",
             f".lib {tech / 'models' / 'cornerMOSlv.lib'} mos_{corner}",
             f".temp {temperature}",
             "VREF vref 0 1.2",
             f"IREF vref bias {REFERENCES[0]}m",
             f"XD bias bias 0 0 {device}",
             f"XT t bias 0 0 {device}",
             "VDS t 0 0",
             ".control",
             "set num_threads=1"]
    for reference in REFERENCES:
        for drain in DRAINS:
            lines += [f"alter IREF dc = {reference}m", f"alter VDS dc = {drain}", "op",
                      "let id_ma = -i(vds)*1e3", f"echo point {reference} {drain} $&id_ma"]
    return "\n".join(lines + [".endc", ".end", ""])


def simulate(text, folder, fields, count):
    """Run a deck and return its printed points, each of fields numbers."""
    try:
        log = spicekit.run(text, folder, timeout=300)
    except spicekit.KitError as problem:
        raise TableError(str(problem)) from None
    rows = []
    for text in re.findall(r"^point (.*)$", log, re.M):
        values = text.split()
        if len(values) != fields:
            raise TableError(f"ngspice printed a point of {len(values)} fields, not {fields}, in {folder}")
        try:
            rows.append(tuple(float(value) for value in values))
        except ValueError:
            raise TableError(f"ngspice printed a garbled point '{text}' in {folder}") from None
    if len(rows) != count:
        raise TableError(f"ngspice printed {len(rows)} points, not {count}, in {folder}")
    return rows


def run(corner, temperature, folder):
    """Return the pair's rows (current_ma, v_tail, g_ms, c_ff) and the tail's rows (reference, drain, id) of one corner."""
    tech = models()
    pair = simulate(deck(corner, temperature, tech), folder / "pair", 4, len(CURRENTS))
    tail = simulate(tail_deck(corner, temperature, tech), folder / "tail", 3, len(REFERENCES) * len(DRAINS))
    return pair, tail


def tcl(table):
    """The tables as Tcl dicts: corner -> list of {density v_tail g c} per um of NMOS width, and
    corner -> list of {reference drain current} of the tail transistor."""
    lines = ["# Complementary pair table: written by models/pair_table.py, which is edited in place of this file.",
             f"# Per um of NMOS pair width, with a PMOS pair {RATIO:g} times as wide, at {FREQUENCY / 1e9:g} GHz:",
             "# tail current density in mA/um, tail node in V, conductance across the tank in mS/um",
             "# (negative) and capacitance across the tank in fF/um.",
             f"set wilo::sizing::pair_ratio {RATIO:g}",
             "set wilo::sizing::pair_table {"]
    for (corner, temperature), (rows, _) in table.items():
        points = " ".join(f"{{{current / WN:.6g} {v_tail:.6g} {g / WN:.6g} {c / WN:.6g}}}"
                          for current, v_tail, g, c in rows)
        lines.append(f"    {corner}{temperature} {{{points}}}")
    lines += ["}",
              f"# Tail transistor {TAIL['w']:g}/{TAIL['l']:g} um in {TAIL['ng']} fingers, mirroring a diode of its size:",
              "# reference current in mA, drain voltage in V and drain current in mA.",
              f"set wilo::sizing::tail_device {{w {TAIL['w']:g} l {TAIL['l']:g} ng {TAIL['ng']}}}",
              "set wilo::sizing::tail_table {"]
    for (corner, temperature), (_, rows) in table.items():
        points = " ".join(f"{{{reference:g} {drain:g} {current:.6g}}}" for reference, drain, current in rows)
        lines.append(f"    {corner}{temperature} {{{points}}}")
    return "\n".join(lines + ["}", ""])


def main(argv):
    if len(argv) != 1:
        print("usage: python3 models/pair_table.py PATH", file=sys.stderr)
        return 2
    path = pathlib.Path(argv[0])
    try:
        table = {}
        with tempfile.TemporaryDirectory(prefix="pair-table-") as base:
            for corner, temperature in CORNERS:
                print(f"pair table: {corner}, {temperature} C", flush=True)
                table[(corner, temperature)] = run(corner, temperature, pathlib.Path(base) / f"{corner}{temperature}")
    except TableError as problem:
        print(f"pair table: {problem}", file=sys.stderr)
        return 1
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(tcl(table))
    print(f"pair table: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""Core runs at schematic level: decks and waveform measurement."""

import json
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "models"))
sys.path.insert(0, str(ROOT / "benches"))
import oscmeasure  # noqa: E402
import spicekit  # noqa: E402
PASSIVES = {"tt": "typ", "ss": "wcs", "ff": "bcs"}
TAIL = {"w": "40u", "l": "0.5u", "ng": 8}
LOAD = "50f"


class CoreError(Exception):
    pass


def kit():
    try:
        return spicekit.kit()
    except spicekit.KitError as problem:
        raise CoreError(str(problem)) from None


BANK_CELLS = ("wilo_bank_w1", "wilo_bank_w2", "wilo_bank_w4", "wilo_bank_w8", "wilo_bank_w16", "wilo_bank_w32")


def block(path, name):
    """One subcircuit of a netlist, from .subckt to .ends."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CoreError(f"no netlist at {path}; run make") from None
    found = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S)
    if not found:
        raise CoreError(f"{path} holds no subcircuit {name}")
    return found.group(0)


def block_head(title, reference_ma):
    """Models, coil, the schematic of wilo_osc and the platform's IBIAS mirror, at tt and 27 C."""
    tech = kit()
    netlist = ROOT / "build" / "netlist" / "wilo_osc.spice"
    cells = [block(netlist, name) for name in ("wilo_coil", *BANK_CELLS, "wilo_bank", "wilo_osc")]
    return [f"* {title}",
            f".lib {tech / 'models' / 'cornerMOSlv.lib'} mos_tt",
            f".lib {tech / 'models' / 'cornerMOShv.lib'} mos_tt",
            f".lib {tech / 'models' / 'cornerCAP.lib'} cap_typ",
            f".include {ROOT / 'build' / 'models' / 'inductor2.spice'}",
            *cells,
            ".temp 27",
            "VDD vdd 0 1.2",
            "VDDP vddp 0 1.2",
            f"IREF rg 0 {reference_ma}m",
            "XRD rg rg vddp vddp sg13_lv_pmos w=100u l=0.5u ng=20 m=1",
            "XRM ibias rg vddp vddp sg13_lv_pmos w=100u l=0.5u ng=20 m=1"]


def deck(corner, temperature, code, load=False, ltol=0.0, reference_ma=1.525, stop_ns=40, window_ns=10, step_ps=2):
    """A transient of the core with the lumped extracted bank, fed by an ideal reference into a tail mirror.

    step_ps is both the print step and the largest time step of the transient.

    Returns the deck's text. The waveforms go to wave.txt: time, OUTP,
    OUTN, the supply current, the tail node and the tail's saturation voltage.
    """
    if corner not in PASSIVES:
        raise CoreError(f"unknown corner {corner!r}; use {', '.join(PASSIVES)}")
    if not (isinstance(code, int) and 0 <= code <= 255):
        raise CoreError(f"code {code!r} is not a whole number from 0 to 255")
    if not (isinstance(reference_ma, (int, float)) and reference_ma > 0):
        raise CoreError(f"reference current {reference_ma!r} mA is not above 0")
    if abs(ltol) > 0.05 + 1e-12:
        raise CoreError(f"ltol {ltol} is outside the model's stated tolerance of 0.05")
    if not 0 < window_ns < stop_ns:
        raise CoreError(f"a window of {window_ns} ns does not fit a run of {stop_ns} ns")
    if not (isinstance(step_ps, (int, float)) and 0 < step_ps <= 20):
        raise CoreError(f"a time step of {step_ps!r} ps is not above 0 and at most 20 ps, a tenth of a period at 5 GHz")
    tech = kit()
    coil = json.loads((ROOT / "layout" / "coil.json").read_text())
    core = block(ROOT / "build" / "netlist" / "wilo_osc_core.spice", "wilo_osc_core")
    bits = " ".join("vdd" if code >> k & 1 else "0" for k in range(8))
    lines = [f"* core at {corner}, {temperature} C, code {code}, load {load}, ltol {ltol}, reference {reference_ma} mA",
             f".lib {tech / 'models' / 'cornerMOSlv.lib'} mos_{corner}",
             f".lib {tech / 'models' / 'cornerMOShv.lib'} mos_{corner}",
             f".lib {tech / 'models' / 'cornerCAP.lib'} cap_{PASSIVES[corner]}",
             f".include {ROOT / 'build' / 'models' / 'inductor2.spice'}",
             f".include {ROOT / 'build' / 'models' / 'wilo_bank_lumped.spice'}",
             ".subckt wilo_coil LA LB VSS",
             f"XL1 LA LB VSS inductor2 w={coil['w']}u s={coil['s']}u d={coil['d']}u nr_r={coil['nr_r']} ltol={ltol}",
             ".ends",
             core,
             f".temp {temperature}",
             "VDD vdd 0 1.2",
             "VREF vref 0 1.2",
             f"IREF vref bias {reference_ma}m",
             f"XD bias bias 0 0 sg13_lv_nmos w={TAIL['w']} l={TAIL['l']} ng={TAIL['ng']} m=1",
             f"XC vdd 0 bias {bits} outp outn wilo_osc_core"]
    if load:
        lines += [f"CLP outp 0 {LOAD}", f"CLN outn 0 {LOAD}"]
    lines += [".ic v(outp)=0.7 v(outn)=0.5",
              ".control",
              "set num_threads=1",
              "save v(outp) v(outn) i(vdd) v(xc.tail) @n.xc.xmt.nsg13_lv_nmos[vdss]",
              f"tran {step_ps:g}p {stop_ns}n {stop_ns - window_ns}n {step_ps:g}p",
              "wrdata wave.txt v(outp) v(outn) i(vdd) v(xc.tail) @n.xc.xmt.nsg13_lv_nmos[vdss]",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def run(text, folder, timeout=900):
    """Run a deck in its own folder and return the path of its waveforms."""
    wave = folder / "wave.txt"
    wave.unlink(missing_ok=True)
    try:
        spicekit.run(text, folder, timeout=timeout)
    except spicekit.KitError as problem:
        raise CoreError(str(problem)) from None
    return wave


def read_wave(path):
    """Columns time, OUTP, OUTN, supply current, tail node and tail saturation voltage."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CoreError(f"no waveform file at {path}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 10:
            raise CoreError(f"{path}, line {number}: {len(fields)} fields, not 10")
        try:
            values = [float(value) for value in fields]
        except ValueError:
            raise CoreError(f"{path}, line {number}: '{line.strip()}' holds a field that is not a number") from None
        rows.append((values[0], values[1], values[3], values[5], values[7], values[9]))
    if len(rows) < 10:
        raise CoreError(f"{path} holds {len(rows)} points, too few to measure")
    return rows


def crossings(times, values):
    """Times at which values rise through zero, by linear interpolation (the benches' own measure)."""
    return oscmeasure.rising(times, values)


def measure(rows, least_cycles=5, least_amplitude=0.05):
    """Amplitude, frequency, supply current, tail voltage and tail saturation voltage of a window.

    Every figure is taken over the whole periods between the first and last
    rising zero crossing of OUTP - OUTN. A window with fewer than
    least_cycles periods, or a differential swing below least_amplitude, is
    a dead oscillator and is refused.
    """
    times = [row[0] for row in rows]
    differential = [row[1] - row[2] for row in rows]
    rising = crossings(times, differential)
    if len(rising) < least_cycles + 1:
        raise CoreError(f"the core does not oscillate: {len(rising)} rising crossings in the window, "
                        f"fewer than the {least_cycles + 1} of {least_cycles} periods")
    start, stop = rising[0], rising[-1]
    inside = [row for row in rows if start <= row[0] <= stop]
    amplitude = (max(row[1] - row[2] for row in inside) - min(row[1] - row[2] for row in inside)) / 2
    if amplitude < least_amplitude:
        raise CoreError(f"the core does not oscillate: a differential amplitude of {amplitude:.4f} V")

    # Average over whole periods, by the trapezoid rule
    def mean(column):
        area = 0.0
        for a, b in zip(inside, inside[1:]):
            area += (a[column] + b[column]) / 2 * (b[0] - a[0])
        return area / (inside[-1][0] - inside[0][0])

    return {"amplitude_v": amplitude,
            "frequency_ghz": (len(rising) - 1) / (stop - start) / 1e9,
            "idd_ma": -mean(3) * 1e3,
            "v_tail": mean(4),
            "v_dsat": mean(5)}


def fixed_caps(core):
    """The core's capacitors from OUTP to OUTN, as lines across the tank nodes p and n.

    core is the text of the wilo_osc_core subcircuit. A core with no such
    capacitor is refused, since the tank budget places one there.
    """
    found = []
    for line in core.splitlines():
        words = line.split()
        if len(words) > 3 and words[0].upper().startswith("X") and words[3] == "cap_cmim" \
                and {words[1], words[2]} == {"OUTP", "OUTN"}:
            nodes = ["p" if word == "OUTP" else "n" for word in words[1:3]]
            found.append(" ".join([f"{words[0]}F", *nodes, *words[3:]]))
    if not found:
        raise CoreError("the core holds no cap_cmim from OUTP to OUTN, which the tank budget places there")
    return found


def tank_deck(corner, temperature, code, extra_ff=0.0):
    """An AC run of the coil's model, the lumped bank and the core's fixed capacitors, with extra_ff across them.

    It prints the resonance and R_eq.
    """
    if corner not in PASSIVES:
        raise CoreError(f"unknown corner {corner!r}; use {', '.join(PASSIVES)}")
    tech = kit()
    fixed = fixed_caps(block(ROOT / "build" / "netlist" / "wilo_osc_core.spice", "wilo_osc_core"))
    coil = json.loads((ROOT / "layout" / "coil.json").read_text())
    bits = " ".join("vdd" if code >> k & 1 else "0" for k in range(8))
    return "\n".join([
        f"* tank at {corner}, {temperature} C, code {code}",
        f".lib {tech / 'models' / 'cornerMOSlv.lib'} mos_{corner}",
        f".lib {tech / 'models' / 'cornerMOShv.lib'} mos_{corner}",
        f".lib {tech / 'models' / 'cornerCAP.lib'} cap_{PASSIVES[corner]}",
        f".include {ROOT / 'build' / 'models' / 'inductor2.spice'}",
        f".include {ROOT / 'build' / 'models' / 'wilo_bank_lumped.spice'}",
        f".temp {temperature}",
        "VDD vdd 0 1.2",
        f"XL p n 0 inductor2 w={coil['w']}u s={coil['s']}u d={coil['d']}u nr_r={coil['nr_r']}",
        f"XB {bits} p n vdd 0 wilo_bank",
        *fixed,
        f"CX p n {max(extra_ff, 1e-6)}f",
        "I1 n p dc 0 ac 1",
        ".control",
        "set num_threads=1",
        "save p n",
        "ac lin 561 1.8e9 4.6e9",
        "let phase = ph(v(p) - v(n))",
        "let size = mag(v(p) - v(n))",
        "meas ac f_res when phase=0",
        "meas ac r_eq find size at=f_res",
        ".endc",
        ".end", ""])


def tank(corner, temperature, code, folder, extra_ff=0.0):
    """Resonance in GHz and R_eq in ohm of the tank, with extra_ff across it."""
    try:
        log = spicekit.run(tank_deck(corner, temperature, code, extra_ff), folder, name="tank.sp", timeout=600)
    except spicekit.KitError as problem:
        raise CoreError(f"the tank run in {folder} failed: {problem}") from None
    found = dict(re.findall(r"^(f_res|r_eq)\s*=\s*(\S+)", log, re.M))
    if len(found) != 2:
        raise CoreError(f"the tank run in {folder} gave no resonance:\n{log[-2000:]}")
    return float(found["f_res"]) / 1e9, float(found["r_eq"])

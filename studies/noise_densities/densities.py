"""Operating-point noise densities against .noise."""

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import sys
import tempfile

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT / "models"))
import spicekit  # noqa: E402

BOLTZMANN = 1.380649e-23
VDD = 1.2
TEMPERATURES = (27, 0, 85)
THERMAL_HZ = 1e9
FLICKER_HZ = 1e5
TOP_HZ = 1e10
BOUND_DB = 1.0
GAMMA_BAND = (0.7, 2.0)
NYQUIST_TOLERANCE = 0.1
LEAST_CROSSINGS = 10
NETLIST = ROOT / "build" / "netlist" / "wilo_osc.spice"
DEVICES = ("XMN1", "XMP1")
OPVARS = ("sid", "sfl", "fknee", "gm", "ids", "vgs", "vds", "fug", "tk", "lp_fnt", "rg")

# PSP splits the white channel noise between idid and igig, the part correlated with the induced gate noise
CHANNEL = ("idid", "ididedge", "igig")
FLICKER = ("flicker",)
GATE = ("rgate",)


class NoiseError(Exception):
    pass


def say(text):
    sys.stdout.write(text + "\n")
    sys.stdout.flush()


def kit():
    try:
        return spicekit.kit()
    except spicekit.KitError as problem:
        raise NoiseError(str(problem)) from None


def run(text, folder):
    try:
        spicekit.run(text, folder, timeout=600)
    except spicekit.KitError as problem:
        raise NoiseError(str(problem)) from None


def read_columns(path):
    """Named columns of an ngspice wrdata file written with wr_vecnames, in file order; names may repeat."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise NoiseError(f"no ngspice output at {path}") from None
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise NoiseError(f"{path} holds no header and data")
    names = lines[0]
    if any(re.fullmatch(r"[-+.0-9eE]+", name) for name in names):
        raise NoiseError(f"{path} begins with numbers, not the vector names")
    values = [[] for _ in names]
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(names):
            raise NoiseError(f"{path}, line {number}: {len(fields)} fields under {len(names)} names")
        for column, field in zip(values, fields):
            try:
                value = float(field)
            except ValueError:
                raise NoiseError(f"{path}, line {number}: '{field}' is not a number") from None
            if not math.isfinite(value):
                raise NoiseError(f"{path}, line {number}: '{field}' is not a finite number")
            column.append(value)
    return list(zip(names, values))


def single(columns, name):
    """The one value of the one column of that name."""
    found = [values for column, values in columns if column == name]
    if len(found) != 1 or len(found[0]) != 1:
        raise NoiseError(f"{name} is not one column of one value")
    return found[0][0]


def column(columns, name):
    found = [values for column, values in columns if column == name]
    if not found:
        raise NoiseError(f"no column {name}")
    return found[0]


def crossing_bias(times, outp, outn, tail, least=LEAST_CROSSINGS):
    """Common mode of OUTP and OUTN and the tail voltage at the zero crossings of OUTP - OUTN.

    Each sense is averaged apart, and the bias is the mean of the two.
    """
    found = {"rising": [], "falling": []}
    for i in range(1, len(times)):
        before, after = outp[i - 1] - outn[i - 1], outp[i] - outn[i]
        if before < 0 <= after:
            sense = "rising"
        elif before > 0 >= after:
            sense = "falling"
        else:
            continue
        fraction = before / (before - after)
        common = [(outp[k] + outn[k]) / 2 for k in (i - 1, i)]
        found[sense].append((common[0] + fraction * (common[1] - common[0]),
                             tail[i - 1] + fraction * (tail[i] - tail[i - 1])))
    counts = {sense: len(points) for sense, points in found.items()}
    if min(counts.values()) < least:
        raise NoiseError(f"the oscillator does not oscillate: {counts['rising']} rising and "
                         f"{counts['falling']} falling crossings, fewer than {least} either way")
    means = {sense: [sum(point[k] for point in points) / len(points) for k in (0, 1)]
             for sense, points in found.items()}
    return {"common": (means["rising"][0] + means["falling"][0]) / 2,
            "tail": (means["rising"][1] + means["falling"][1]) / 2,
            "split": means["rising"][0] - means["falling"][0],
            "rising": counts["rising"], "falling": counts["falling"]}


def device_line(text, name):
    """Kit device and parameters of one instance of the wilo_osc subcircuit."""
    body = re.search(r"^\.subckt wilo_osc .*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise NoiseError("the netlist holds no subcircuit wilo_osc")
    found = re.search(rf"^{name}\s+(\S+\s+){{4}}(sg13_lv_[np]mos)\s+(.*)$", body.group(0), re.M | re.I)
    if not found:
        raise NoiseError(f"wilo_osc holds no low-voltage MOS device {name}")
    return found.group(2).lower(), found.group(3).strip()


def oscillator_deck(temperature):
    """A transient of wilo_osc at tt, kicked at enable, saving its last 10 ns."""
    tech = kit()
    if not NETLIST.is_file():
        raise NoiseError(f"no netlist at {NETLIST}; run make")
    models = tech / "models"
    return "\n".join([
        f"* wilo_osc at tt and {temperature} C, for its bias at the zero crossings",
        f".lib {models / 'cornerMOSlv.lib'} mos_tt",
        f".lib {models / 'cornerMOShv.lib'} mos_tt",
        f".lib {models / 'cornerCAP.lib'} cap_typ",
        f".lib {models / 'cornerRES.lib'} res_typ",
        f".include {ROOT / 'build' / 'models' / 'inductor2.spice'}",
        f".include {NETLIST}",
        f".temp {temperature}",
        "XOSC vdd 0 en ibias 0 0 0 0 0 0 0 vdd outp outn wilo_osc",
        f"VDD vdd 0 {VDD}",
        f"VDDP vddp 0 {VDD}",
        f"VEN en 0 pwl(0 0 1n 0 1.1n {VDD})",
        "IKICK outn outp pulse(0 50n 1.1n 10p 10p 100p 1)",
        "IREF rg 0 1.525m",
        "XRD rg rg vddp vddp sg13_lv_pmos w=100u l=0.5u ng=20 m=1",
        "XRM ibias rg vddp vddp sg13_lv_pmos w=100u l=0.5u ng=20 m=1",
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        "save v(outp) v(outn) v(xosc.tail)",
        "tran 5p 95n 85n 5p",
        "wrdata wave.txt v(outp) v(outn) v(xosc.tail)",
        ".endc",
        ".end", ""])


def oscillator_bias(folder):
    columns = read_columns(folder / "wave.txt")
    return crossing_bias(column(columns, "time"), column(columns, "v(outp)"),
                         column(columns, "v(outn)"), column(columns, "v(xosc.tail)"))


def terminals(model, bias):
    """Gate, drain, source and bulk voltages of one device of the pairs at the crossing."""
    if model.endswith("nmos"):
        return bias["common"], bias["common"], bias["tail"], 0.0
    return bias["common"], bias["common"], VDD, VDD


def device_deck(name, model, parameters, temperature, voltages):
    """One device held by ideal sources, its drain current sensed by a 1-ohm CCVS, with a twin at Vds = 0."""
    tech = kit()
    instance = "n" + model
    gate, drain, source, bulk = voltages
    return "\n".join([
        f"* {name} of wilo_osc at its zero-crossing bias, tt, {temperature} C",
        f".lib {tech / 'models' / 'cornerMOSlv.lib'} mos_tt",
        f".temp {temperature}",
        f"VG g 0 dc {gate:.6f} ac 1",
        f"VD d 0 {drain:.6f}",
        f"VS s 0 {source:.6f}",
        f"VB b 0 {bulk:.6f}",
        f"VE e 0 {source:.6f}",
        f"XM d g s b {model} {parameters}",
        f"XE e g s b {model} {parameters}",
        "HSENSE sense 0 VD 1",
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        "op",
        *(f"let {opvar} = @n.xm.{instance}[{opvar}]" for opvar in OPVARS),
        f"let twin_sid = @n.xe.{instance}[sid]",
        f"let twin_gds = @n.xe.{instance}[gds]",
        f"wrdata op.txt {' '.join(OPVARS)} twin_sid twin_gds",
        f"noise v(sense) VG dec 1 {FLICKER_HZ:g} {TOP_HZ:g} 1",
        "setplot noise1",
        "wrdata noise.txt all",
        ".endc",
        ".end", ""])


def noise_parts(columns, instance, frequency):
    """The output density at one frequency in A^2/Hz, whole and split by the device's generators.

    The per-generator vectors of ngspice hold square roots of densities, as
    onoise_spectrum does.
    """
    frequencies = column(columns, "frequency")
    rows = [i for i, f in enumerate(frequencies) if abs(f - frequency) <= 1e-6 * frequency]
    if len(rows) != 1:
        raise NoiseError(f"the noise sweep holds no single point at {frequency:g} Hz")
    row = rows[0]
    total = column(columns, "onoise_spectrum")[row] ** 2
    device = column(columns, f"onoise_{instance}")[row] ** 2
    parts = {"total": total, "channel": 0.0, "flicker": 0.0, "gate": 0.0, "other": 0.0}
    prefix = f"onoise_{instance}_"
    for name, values in columns:
        if not name.startswith(prefix):
            continue
        generator = name[len(prefix):]
        group = ("channel" if generator in CHANNEL else "flicker" if generator in FLICKER
                 else "gate" if generator in GATE else "other")
        parts[group] += values[row] ** 2
    summed = parts["channel"] + parts["flicker"] + parts["gate"] + parts["other"]
    if not (total > 0 and parts["channel"] > 0 and parts["flicker"] > 0):
        raise NoiseError(f"the noise output at {frequency:g} Hz holds no channel or no flicker noise of {instance}")
    if abs(summed - device) > 1e-6 * device:
        raise NoiseError(f"the generators of {instance} sum to {summed:.6e}, not its total {device:.6e}")
    if abs(device - total) > 1e-6 * total:
        raise NoiseError(f"{instance} gives {device:.6e} of an output of {total:.6e} at {frequency:g} Hz")
    return parts


def decibels(found, expected):
    if not (math.isfinite(found) and math.isfinite(expected) and found > 0 and expected > 0):
        raise NoiseError(f"no ratio in dB of {found!r} to {expected!r}")
    return 10 * math.log10(found / expected)


def within(difference_db, bound=BOUND_DB):
    return abs(difference_db) <= bound


def share(total, part):
    """How far, in dB, one part raises a whole."""
    return decibels(total, total - part)


def implied_gamma(sid, gm, kelvin):
    return sid / (4 * BOLTZMANN * kelvin * gm) if gm > 0 and kelvin > 0 else math.nan


def gamma_in_band(gamma, band=GAMMA_BAND):
    return band[0] <= gamma <= band[1]


def nyquist_ratio(sid, gds, kelvin, factor):
    """Channel noise at Vds = 0 against 4kT gds, scaled by the card's thermal noise factor."""
    return sid / (4 * BOLTZMANN * kelvin * gds * factor) if gds > 0 and kelvin > 0 and factor > 0 else math.nan


def nyquist_holds(ratio, tolerance=NYQUIST_TOLERANCE):
    return abs(ratio - 1) <= tolerance


def measure(folder, name, model, temperature):
    """One row of the study from a device run's op.txt and noise.txt."""
    instance = f"n.xm.n{model}"
    op = read_columns(folder / "op.txt")
    values = {opvar: single(op, opvar) for opvar in (*OPVARS, "twin_sid", "twin_gds")}
    noise = read_columns(folder / "noise.txt")
    thermal = noise_parts(noise, instance, THERMAL_HZ)
    flicker = noise_parts(noise, instance, FLICKER_HZ)
    top = noise_parts(noise, instance, TOP_HZ)
    flicker_density = values["sfl"] / FLICKER_HZ
    row = {"name": name, "model": model, "temperature": temperature, **values,
           "thermal": thermal, "flicker": flicker,
           "flicker_density": flicker_density,
           "thermal_db": decibels(thermal["total"], values["sid"]),
           "flicker_db": decibels(flicker["total"], flicker_density),
           "channel_db": decibels(thermal["channel"], values["sid"]),
           "rise_db": decibels(top["total"] - top["flicker"], thermal["total"] - thermal["flicker"]),
           "gamma": implied_gamma(values["sid"], values["gm"], values["tk"]),
           "nyquist": nyquist_ratio(values["twin_sid"], values["twin_gds"], values["tk"], values["lp_fnt"])}
    row["passes"] = within(row["thermal_db"]) and within(row["flicker_db"])
    row["gamma_passes"] = gamma_in_band(row["gamma"])
    row["nyquist_passes"] = nyquist_holds(row["nyquist"])
    return row


def verdict(passes):
    return "pass" if passes else "FAIL"


def bias_table(biases, given):
    lines = ["| T (C) | Common mode at the crossings (V) | TAIL at the crossings (V) "
             "| Rising less falling common mode (mV) | Crossings, rising and falling |",
             "|---|---|---|---|---|"]
    for temperature, bias in biases.items():
        if given:
            lines.append(f"| {temperature} | {bias['common']:.4f} | {bias['tail']:.4f} | given | given |")
        else:
            lines.append(f"| {temperature} | {bias['common']:.4f} | {bias['tail']:.4f} | {bias['split'] * 1e3:+.1f} "
                         f"| {bias['rising']}, {bias['falling']} |")
    return "\n".join(lines)


def density_table(rows):
    lines = ["| Device | T (C) | Vgs (V) | Vds (V) | Id (uA) | sid (A^2/Hz) | .noise at 1 GHz (A^2/Hz) | dB "
             "| sfl/f at 100 kHz (A^2/Hz) | .noise at 100 kHz (A^2/Hz) | dB | Verdict |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['name']} | {row['temperature']} | {row['vgs']:.4f} | {row['vds']:.4f} "
                     f"| {abs(row['ids']) * 1e6:.1f} | {row['sid']:.4e} | {row['thermal']['total']:.4e} "
                     f"| {row['thermal_db']:+.3f} | {row['flicker_density']:.4e} | {row['flicker']['total']:.4e} "
                     f"| {row['flicker_db']:+.3f} | {verdict(row['passes'])} |")
    return "\n".join(lines)


def parts_table(rows):
    lines = ["| Device | T (C) | fknee (MHz) | rg (ohm) | Flicker at 1 GHz (dB) | Gate resistance at 1 GHz (dB) "
             "| Shot and other at 1 GHz (dB) | Channel part less sid at 1 GHz (dB) "
             "| White channel at 100 kHz (dB) | Non-flicker part, 10 GHz less 1 GHz (dB) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        thermal, flicker = row["thermal"], row["flicker"]
        lines.append(f"| {row['name']} | {row['temperature']} | {row['fknee'] / 1e6:.2f} | {row['rg']:.3g} "
                     f"| {share(thermal['total'], thermal['flicker']):.3f} "
                     f"| {share(thermal['total'], thermal['gate']):.3f} "
                     f"| {share(thermal['total'], thermal['other']):.1e} "
                     f"| {row['channel_db']:+.4f} "
                     f"| {share(flicker['total'], flicker['channel']):.3f} "
                     f"| {row['rise_db']:+.3f} |")
    return "\n".join(lines)


def hand_table(rows):
    lines = ["| Device | T (C) | gm (mS) | fug (GHz) | gamma = sid / (4kT gm) | In 0.7 to 2 "
             "| FNT of the card | gamma / FNT | sid / (4kT FNT gds) at Vds = 0 | Within 10 % of 1 |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['name']} | {row['temperature']} | {row['gm'] * 1e3:.3f} | {row['fug'] / 1e9:.1f} "
                     f"| {row['gamma']:.3f} | {verdict(row['gamma_passes'])} | {row['lp_fnt']:g} | {row['gamma'] / row['lp_fnt']:.3f} "
                     f"| {row['nyquist']:.3f} | {verdict(row['nyquist_passes'])} |")
    return "\n".join(lines)


def report(rows, biases, given, command, cores):
    worst = {"flicker": max(share(row["thermal"]["total"], row["thermal"]["flicker"]) for row in rows),
             "gate": max(share(row["thermal"]["total"], row["thermal"]["gate"]) for row in rows),
             "other": max(share(row["thermal"]["total"], row["thermal"]["other"]) for row in rows),
             "channel": max(abs(row["channel_db"]) for row in rows),
             "white": max(share(row["flicker"]["total"], row["flicker"]["channel"]) for row in rows),
             "rise": max(abs(row["rise_db"]) for row in rows),
             "thermal": max(abs(row["thermal_db"]) for row in rows),
             "flicker_db": max(abs(row["flicker_db"]) for row in rows)}
    slowest = min(rows, key=lambda row: row["fug"])
    knees = min(row["fknee"] for row in rows) / 1e6, max(row["fknee"] for row in rows) / 1e6
    factors = ", ".join(sorted({f"{row['lp_fnt']:g} for {row['model']}" for row in rows}))
    gammas = [row["gamma"] / row["lp_fnt"] for row in rows]
    failed = [row for row in rows if not (row["passes"] and row["gamma_passes"] and row["nyquist_passes"])]
    doubled = sorted({row["name"] for row in rows if gamma_in_band(2 * row["gamma"])})
    hidden = (f" A doubled gamma of {' and '.join(doubled)} would still lie in the band of {GAMMA_BAND[0]:g} to "
              f"{GAMMA_BAND[1]:g}, while the check at Vds = 0 would read 2." if doubled else "")
    ratios = [row["nyquist"] for row in rows]
    text = [
        "# Noise densities of the operating point against .noise",
        "",
        "The phase-noise bench takes each MOS device's drain-current noise from the PSP103 operating-point",
        "outputs of the transient: sid, the white density in A^2/Hz, and sfl, the flicker density at 1 Hz,",
        "so that the density at f is sfl/f. This study holds one NMOS (XMN1) and one PMOS (XMP1) of the",
        "cross-coupled pairs of wilo_osc at the bias they see at the zero crossing of the tank's differential",
        "voltage and compares those outputs with ngspice's small-signal noise analysis of the same device.",
        "",
        f"Written by `{command}`, run in studies/noise_densities on cores {cores}, one ngspice thread each.",
        ("Every row passes." if not failed else
         "These rows fail: " + ", ".join(f"{row['name']} at {row['temperature']} C" for row in failed) + "."),
        "",
        "## Bias",
        "",
        ("The bias was given on the command line, so no transient was run." if given else
         "A transient of the schematic of wilo_osc at tt (code 128, the platform's 1.525 mA reference into "
         "its IBIAS mirror, a kick at enable, 95 ns at a largest step of 5 ps) gives OUTP, OUTN and TAIL over "
         "its last 10 ns. At each crossing of OUTP - OUTN through zero both nets sit at the common mode. "
         "The common mode and TAIL are interpolated at every crossing, averaged over each sense and then "
         "over the two senses."),
        "",
        bias_table(biases, given),
        "",
        "The NMOS then has its gate and drain at the common mode, its source at TAIL and its bulk at 0 V.",
        f"The PMOS has its gate and drain at the common mode and its source and bulk at {VDD} V. Every terminal",
        "is held by an ideal source, so the noise output is the short-circuit drain current. The current of the",
        "drain source is sensed by a CCVS of 1 ohm, and the output density at its node in V^2/Hz is the drain",
        "current density in A^2/Hz. Vgs and Vds are the model's own, magnitudes for the PMOS.",
        "",
        "## Densities",
        "",
        f"The pass bound is {BOUND_DB:g} dB either way, on the white density at {THERMAL_HZ / 1e9:g} GHz and on",
        f"the flicker density at {FLICKER_HZ / 1e3:g} kHz. The .noise figure is the whole output density of the",
        f"device, every generator included. The largest differences are {worst['thermal']:.3f} dB and",
        f"{worst['flicker_db']:.3f} dB.",
        "",
        density_table(rows),
        "",
        f"fknee lies from {knees[0]:.1f} to {knees[1]:.1f} MHz, so at {THERMAL_HZ / 1e9:g} GHz the flicker noise",
        f"raises the .noise figure by at most {worst['flicker']:.3f} dB, and at {FLICKER_HZ / 1e3:g} kHz the white",
        f"channel noise raises it by at most {worst['white']:.3f} dB. {THERMAL_HZ / 1e9:g} GHz is",
        f"{slowest['fug'] / THERMAL_HZ:.1f} times below the lowest fug ({slowest['name']} at {slowest['temperature']} C).",
        "The table below gives, in dB, how far each other part raises the .noise figure. The gate",
        f"resistance rg, small because the cards' RF gate resistance is off, adds at most {worst['gate']:.3f} dB,",
        f"and junction and gate-current shot noise at most {worst['other']:.1e} dB. The channel part is the sum",
        "of PSP's generators idid and igig (the part correlated with the induced gate noise), and it differs",
        f"from sid by at most {worst['channel']:.4f} dB. The white part of the .noise figure moves by at most",
        f"{worst['rise']:.3f} dB from {THERMAL_HZ / 1e9:g} to {TOP_HZ / 1e9:g} GHz, so the induced gate noise",
        "that reaches the drain is small there, and any frequency from a few hundred MHz to a few GHz would",
        "serve as well.",
        "",
        parts_table(rows),
        "",
        "## Hand check",
        "",
        "Design Issues in CMOS Differential LC Oscillators, Section III.A, equation (4), gives the drain",
        "noise as 4kT gamma mu Cox (W/L)(Vgs - Vt), a long-channel form. Here sid is divided by 4kT gm with",
        "the device's own gm to give its gamma. To catch a factor of 2 either way, a twin of each device with",
        "its drain at its source potential gives sid against 4kT gds. For a channel at rest that ratio is 1",
        "by the fluctuation-dissipation theorem, times the thermal noise factor FNT of the card",
        f"({factors}).{hidden}",
        "",
        hand_table(rows),
        "",
        f"At Vds = 0 the ratio lies from {min(ratios):.3f} to {max(ratios):.3f}. Its departure from 1 was not traced",
        f"further, as it lies well inside the tolerance of {NYQUIST_TOLERANCE:.0%}.",
        f"Divided by FNT, gamma lies from {min(gammas):.2f} to {max(gammas):.2f}, so the higher gamma of the PMOS",
        "comes from its card's thermal noise factor.",
        "",
    ]
    return "\n".join(text)


def bias_run(temperature, base):
    folder = base / f"oscillator_{temperature}"
    say(f"transient of wilo_osc at {temperature} C in {folder}")
    run(oscillator_deck(temperature), folder)
    bias = oscillator_bias(folder)
    say(f"  {temperature} C: common mode {bias['common']:.4f} V, TAIL {bias['tail']:.4f} V at "
        f"{bias['rising']} rising and {bias['falling']} falling crossings")
    return bias


def device_run(name, temperature, bias, netlist, base):
    model, parameters = device_line(netlist, name)
    folder = base / f"{name.lower()}_{temperature}"
    say(f"op and noise of {name} at {temperature} C in {folder}")
    run(device_deck(name, model, parameters, temperature, terminals(model, bias)), folder)
    row = measure(folder, name, model, temperature)
    say(f"  {name} at {temperature} C: {row['thermal_db']:+.3f} dB at 1 GHz, {row['flicker_db']:+.3f} dB at "
        f"100 kHz, gamma {row['gamma']:.3f}: {verdict(row['passes'])}")
    return row


def main(argv=None):
    parser = argparse.ArgumentParser(description="PSP103 noise opvars of the pair devices against .noise. "
                                                 "Exits 1 when a row fails its bound and 2 when a run fails.")
    parser.add_argument("--report", help="Markdown file to write the tables to")
    parser.add_argument("--temperatures", type=int, nargs="+", default=list(TEMPERATURES))
    parser.add_argument("--bias", type=float, nargs=2, metavar=("COMMON", "TAIL"),
                        help="take this crossing bias in V for every temperature instead of running the oscillator")
    parser.add_argument("--folder", help="folder for the runs (default a new temporary folder)")
    options = parser.parse_args(argv)
    base = pathlib.Path(options.folder) if options.folder else pathlib.Path(tempfile.mkdtemp(prefix="noise-densities-"))
    workers = len(os.sched_getaffinity(0))
    try:
        if not NETLIST.is_file():
            raise NoiseError(f"no netlist at {NETLIST}; run make")
        netlist = NETLIST.read_text()

        # Find the crossing bias
        if options.bias:
            biases = {temperature: {"common": options.bias[0], "tail": options.bias[1]}
                      for temperature in options.temperatures}
        else:
            with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
                found = list(pool.map(bias_run, options.temperatures, [base] * len(options.temperatures)))
            biases = dict(zip(options.temperatures, found))

        # Run every device at its bias
        jobs = [(name, temperature) for temperature in options.temperatures for name in DEVICES]
        with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
            rows = list(pool.map(lambda job: device_run(job[0], job[1], biases[job[1]], netlist, base), jobs))
    except NoiseError as problem:
        print(f"noise densities: {problem}", file=sys.stderr)
        return 2

    # Print and write the tables
    command = " ".join(["python3", "densities.py", *(sys.argv[1:] if argv is None else argv)])
    cores = ", ".join(str(core) for core in sorted(os.sched_getaffinity(0)))
    text = report(rows, biases, bool(options.bias), command, cores)
    print(text)
    if options.report:
        pathlib.Path(options.report).write_text(text)
        print(f"wrote {options.report}")
    failed = [f"{row['name']} at {row['temperature']} C" for row in rows
              if not (row["passes"] and row["gamma_passes"] and row["nyquist_passes"])]
    if failed:
        print(f"noise densities: {', '.join(failed)} fail", file=sys.stderr)
        return 1
    print("noise densities: every row passes")
    return 0


if __name__ == "__main__":
    sys.exit(main())

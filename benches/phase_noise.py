"""Phase noise from the ISF of every noise source"""

import argparse
import json
import math
import os
import pathlib
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "models"))
import isf  # noqa: E402
import oscmeasure  # noqa: E402
import pnsources  # noqa: E402
import spicekit  # noqa: E402
from wrdata import BenchError  # noqa: E402

BENCH_NETS = "vdd 0 en ibias d0 d1 d2 d3 d4 d5 d6 d7 outp outn".split()
SUPPLIES = {"vdd", "0"}
BAND_GHZ = (2.400, 2.4835)
EDGE_NS = 1.0
SETTLE_NS = 80.0
PROBE_NS = 5.0
STEP_PS = 12.5
PHASES = 8
HARMONICS = 3
RECOVER_NS = 2.0
SLOW_RECOVER_NS = 10.0
WINDOW_NS = 1.5
PULSE_PS = 10.0
KICK_V = 0.05
LEAST_FC = 1.0
MOST_FC = 20.0
OFFSET_HZ = 1e6
GRID = 256
TRIES = 6
REFERENCE_MA = 1.525
LOAD_FF = 50
LOADED = False
# Nets of the core's pairs, tail and bias, whose sites recover slowly
SLOW = ("xosc.tail", "xosc.foot", "ibias", "xosc.bsrc", "xosc.bias")
# Nets of the enable and code logic, whose sources are listed but not injected
LOGIC = ("dn", "xg", "enb", "dly", "endel", "boost", "xbo_m", "bst")


class Dead(Exception):
    """The oscillator does not run at a code."""


def counted(nets):
    """Whether a site is injected: not one whose every net is a supply or a net of the logic."""
    def logic(net):
        local = net.rsplit(".", 1)[-1]
        return net == "0" or (net.startswith("xosc.") and net.count(".") == 1 and local.startswith(LOGIC))
    return not all(logic(net) for net in nets)


def recovery(nets):
    """Recovery in ns after an impulse at a site.

    An impulse at the pairs, the tail or the bias moves the amplitude, and the
    phase goes on moving through the tank's amplitude-to-phase conversion for
    several ns. Read 2 ns after the impulse, the mean of the ISF of the tail,
    the pmos and the nmos was 0.75 to 0.82 of the frequency pushing of a
    direct current through the same site, in a probe at tt and 0 C that was
    not kept and that read the shift against the window before alone; read
    after 10 ns with the joint fit it is 0.90 to 1.06 of it, the bias
    diode's included (the study Frequency pushing against the mean of the
    ISF). That
    mean carries the flicker noise, so these sites wait SLOW_RECOVER_NS; the
    bank's and the coil's, whose flicker is nil or far below, wait RECOVER_NS.
    """
    return SLOW_RECOVER_NS if nets in (("0", "outp"), ("0", "outn")) or any(net in SLOW for net in nets) else RECOVER_NS


def bench_lines(code, vdd):
    """The bench around the oscillator: supply, EN edge, the platform's reference, the code and the load."""
    bits = " ".join("vdd" if code >> bit & 1 else "0" for bit in range(8))
    load = [f"CLP outp 0 {LOAD_FF}f", f"CLN outn 0 {LOAD_FF}f"] if LOADED else []
    return [*load, f"XOSC vdd 0 en ibias {bits} outp outn wilo_osc",
            f"VDD vdd 0 {vdd}",
            f"VDDP vddp 0 {vdd}",
            f"VEN en 0 pwl(0 0 {EDGE_NS}n 0 {EDGE_NS + 0.1}n {vdd})",
            f"IKICK outn outp pulse(0 50n {EDGE_NS + 0.1}n 10p 10p 100p 1)",
            f"IREF rg 0 {REFERENCE_MA}m",
            "XRD rg rg vddp vddp sg13_lv_pmos w=100u l=0.5u ng=20 m=1",
            "XRM ibias rg vddp vddp sg13_lv_pmos w=100u l=0.5u ng=20 m=1"]


def vector(element, name):
    return f"@{pnsources.operating_name(element)}[{name}]"


COIL = "@l.xosc.xl.xl1.l1[inductance]"


def probe_deck(header, netlist, code, vdd, sources):
    """A run to the settled oscillator that writes its last PROBE_NS: the tank and each source's operating point."""
    saved = ["v(outp)", "v(outn)"]
    if any(element.path == "xosc.xl.xl1.r1" for element in sources):
        saved.append(COIL)
    for element in sources:
        if element.kind == "mos":
            saved += [vector(element, name) for name in ("sid", "sfl", "gds")]
        else:
            saved += [vector(element, name) for name in ("resistance", "tc1") if name == "resistance" or name in element.params]
    stop = SETTLE_NS + PROBE_NS
    return "\n".join([f"* phase noise probe at code {code}", header, f".include {netlist}", *bench_lines(code, vdd),
                      ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      "save " + " ".join(saved),
                      f"tran {STEP_PS}p {stop}n {SETTLE_NS}n {STEP_PS}p",
                      "wrdata probe.txt " + " ".join(saved),
                      ".endc", ".end", ""]), saved


def injection_deck(header, netlist, code, vdd, injections, stop):
    """A run to the settled oscillator and on through every site's injections.

    Each impulse is a Gaussian pulse of current from a B source. A pulse of
    a PWL source would set breakpoints, after which ngspice restarts its
    integration at first order, and that alone moved the phase by about
    1e-3 rad whatever the charge; the Gaussian sets none, and at the
    benches' step it delivers its charge to 1e-4.
    """
    lines = [f"* phase noise injections at code {code}", header, f".include {netlist}", *bench_lines(code, vdd)]
    width = PULSE_PS * 1e-12
    for index, (nets, times, charge, _) in enumerate(injections):
        height = charge / (width * math.sqrt(2 * math.pi))
        pulses = " + ".join(f"exp(-((time-{time:.9e})/{width:.3e})^2/2)" for time in times)
        lines.append(f"BJ{index} {nets[0]} {nets[1]} I = {{{height:.6e}*({pulses})}}")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save v(outp) v(outn)",
              f"tran {STEP_PS}p {stop * 1e9:.4f}n {SETTLE_NS - WINDOW_NS - 1}n {STEP_PS}p",
              "wrdata inject.txt v(outp) v(outn)", ".endc", ".end", ""]
    return "\n".join(lines)


def read_columns(path, names):
    """Columns of a wrdata table with a row of names, by name, as arrays."""
    try:
        lines = pathlib.Path(path).read_text().split("\n")
    except OSError:
        raise BenchError(f"no waveform at {path}") from None
    head = lines[0].split()
    missing = [name for name in names if name not in head]
    if missing:
        raise BenchError(f"{path} holds no column {missing[0]}")
    try:
        table = numpy.array([[float(value) for value in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise BenchError(f"{path} holds a value that is not a number") from None
    if table.ndim != 2 or table.shape[0] < 10 or table.shape[1] != len(head):
        raise BenchError(f"{path} is not a table of {len(head)} columns and at least 10 rows")
    return {name: table[:, head.index(name)] for name in names}


def frequency(times, differential):
    """Frequency in GHz, with the trapezoidal rule's loss at the run's steps undone, peak differential amplitude in V, and the crossings; or Dead."""
    crossings = isf.rising(times, differential)
    if len(crossings) < 4 or numpy.max(numpy.abs(differential)) < 0.1:
        raise Dead("no steady oscillation in the probe window")
    period = (crossings[-1] - crossings[0]) / (len(crossings) - 1)
    step = oscmeasure.effective_step(list(times), crossings[0], crossings[-1])
    return oscmeasure.trapezoid(1 / period, step) * 1e-9, float(numpy.max(numpy.abs(differential))), crossings


def on_grid(times, values, start, period):
    """Values over one period from a rising crossing, at GRID even phases."""
    grid = start + numpy.arange(GRID) * period / GRID
    return numpy.interp(grid, times, values)


def probe(folder, header, netlist, code, vdd, sources):
    """Frequency, amplitude, period and the sources' densities along one period at a code."""
    text, saved = probe_deck(header, netlist, code, vdd, sources)
    run_folder = folder / f"probe_{code}"
    run(text, run_folder)
    found = read_columns(run_folder / "probe.txt", ["time", *saved])
    times = found["time"]
    f_ghz, amplitude, crossings = frequency(times, found["v(outp)"] - found["v(outn)"])
    start, period = crossings[-2], crossings[-1] - crossings[-2]
    along = {name: on_grid(times, found[name], start, period) for name in saved}
    inductance = float(numpy.mean(found[COIL])) if COIL in found else math.nan
    return {"code": code, "f_ghz": f_ghz, "amplitude_v": amplitude, "period_s": period, "inductance_h": inductance,
            "last_crossing_s": float(crossings[-1]), "along": along}


def run(text, folder):
    try:
        spicekit.run(text, folder)
    except spicekit.KitError as problem:
        raise BenchError(str(problem)) from None


def edge_codes(folder, header, netlist, vdd, sources):
    """Probes at the in-band codes nearest the two band edges, found from codes 0 and 255 and checked by their neighbours."""
    cache = {}

    def at(code):
        if code not in cache:
            cache[code] = probe(folder, header, netlist, code, vdd, sources)
        return cache[code]

    top, bottom = at(0)["f_ghz"], at(255)["f_ghz"]
    if not (top >= BAND_GHZ[1] and bottom <= BAND_GHZ[0]):
        raise Dead(f"codes 0 and 255 run at {top:.4f} and {bottom:.4f} GHz and do not cover the band")
    offset, slope = top ** -2, (bottom ** -2 - top ** -2) / 255

    def search(code, inside, toward):
        for _ in range(TRIES):
            code = min(255, max(0, code))
            if not inside(at(code)["f_ghz"]):
                code -= toward
            elif 0 <= code + toward <= 255 and inside(at(code + toward)["f_ghz"]):
                code += toward
            else:
                return at(code)
        raise BenchError(f"no in-band code at the band's edge within {TRIES} probes about code {code}")

    low_edge = search(int((BAND_GHZ[0] ** -2 - offset) / slope), lambda f: f >= BAND_GHZ[0], 1)
    high_edge = search(int(math.ceil((BAND_GHZ[1] ** -2 - offset) / slope)), lambda f: f <= BAND_GHZ[1], -1)
    for edge in (low_edge, high_edge):
        if not BAND_GHZ[0] <= edge["f_ghz"] <= BAND_GHZ[1]:
            raise Dead(f"code {edge['code']} at the band's edge runs at {edge['f_ghz']:.4f} GHz, outside the band")
    return low_edge, high_edge


def find_sources(netlist):
    """Elements of wilo_osc and its injection sites: each site's nets and its sources' elements by their twin's name."""
    subckts = pnsources.read(netlist)
    if "inductor2" not in subckts:
        subckts.update(pnsources.read(ROOT / "build" / "models" / "inductor2.spice"))
    elements = pnsources.flatten(subckts, "wilo_osc", "xosc", BENCH_NETS, SUPPLIES)
    found = pnsources.sites(elements)
    if not any(nets == ("outp", "xosc.tail") for nets, _ in found):
        raise BenchError(f"{netlist} holds no nmos of the pair between OUTP and the labelled tail node")
    return elements, found


def twins(elements):
    """Each element's twin, whose operating point it shares, by path."""
    by_path = {element.path: element for element in elements}
    return {element.path: pnsources.twin_of(element, by_path) for element in elements}


def summed(group, twin, along, name):
    """A vector of the operating point summed over a source's elements, each read at its twin."""
    return sum(along[vector(twin[element.path], name)] for element in group)


def schedule(sites, period, start):
    """Impulse centres, charge and recovery of each site: PHASES a site, one period's PHASES-th apart, each after the recovery of the last."""
    plan = []
    cursor = start
    for nets, charge in sites:
        wait = recovery(nets)
        spacing = math.ceil((wait + WINDOW_NS + 4 * PULSE_PS * 1e-3) * 1e-9 / period) * period + period / PHASES
        times = [cursor + k * spacing for k in range(PHASES)]
        plan.append((nets, times, charge, wait))
        cursor = times[-1] + spacing
    return plan, cursor + 0.5e-9


def site_charge(elements, nets, sources, along):
    """Charge of a site's impulses: KICK_V on its nets' capacitance and on the conductance across it over one pulse."""
    conductance = 0.0
    twin = twins(elements)
    for group in sources.values():
        for element in group:
            if element.kind == "mos":
                conductance += float(numpy.mean(numpy.abs(along[vector(twin[element.path], "gds")])))
            else:
                conductance += 1.0 / float(numpy.mean(along[vector(twin[element.path], "resistance")]))
    held = max(pnsources.capacitance(elements, net) for net in nets if net != "0")
    charge = KICK_V * (held + PULSE_PS * 1e-12 * conductance)
    return min(max(charge, LEAST_FC * 1e-15), MOST_FC * 1e-15)


def code_noise(folder, header, netlist, vdd, temperature, elements, found, probed):
    """Per-source thermal and flicker parts, and the tank's checks, at one code from its probe."""
    along = probed["along"]
    period = probed["period_s"]
    injected = [(nets, sources) for nets, sources in found if counted(nets)]
    charges = [(nets, site_charge(elements, nets, sources, along)) for nets, sources in injected]
    tank_charge = min(KICK_V * pnsources.capacitance(elements, "outp"), MOST_FC * 1e-15)
    charges.append((("outp", "outn"), tank_charge))
    start = (SETTLE_NS + WINDOW_NS) * 1e-9
    plan, stop = schedule(charges, period, start)
    crossing = probed["last_crossing_s"]
    double_time = crossing + math.ceil((stop - crossing) / period) * period
    plan.append((("outp", "outn"), [double_time], 2 * tank_charge, recovery(("outp", "outn"))))
    stop = double_time + (RECOVER_NS + WINDOW_NS) * 1e-9 + 0.5e-9
    run_folder = folder / f"inject_{probed['code']}"
    run(injection_deck(header, netlist, probed["code"], vdd, plan, stop), run_folder)
    wave = read_columns(run_folder / "inject.txt", ["time", "v(outp)", "v(outn)"])
    crossings = isf.rising(wave["time"], wave["v(outp)"] - wave["v(outn)"])
    guard = 4 * PULSE_PS * 1e-12
    angular = 2 * math.pi / period
    grid = numpy.arange(GRID) * 2 * math.pi / GRID
    kelvin = temperature + 273.15
    fits = {}
    for nets, times, charge, wait in plan[:-1]:
        shifts = isf.phase_shifts(crossings, times, wait * 1e-9, WINDOW_NS * 1e-9, guard=guard)
        phases = [phase for phase, _ in shifts]
        sensitivity = [shift / charge for _, shift in shifts]
        c0, amplitudes, angles = isf.fourier(phases, sensitivity, HARMONICS)
        fits[nets] = ((c0, isf.unsmeared(amplitudes, angular, PULSE_PS * 1e-12), angles), charge, (c0, amplitudes, angles), wait)

    parts = []
    twin = twins(elements)
    for nets, sources in injected:
        (c0, amplitudes, angles), charge, _, wait = fits[nets]
        sensitivity = isf.evaluate(c0, amplitudes, angles, grid)
        for name, group in sources.items():
            if group[0].kind == "mos":
                thermal, flicker = summed(group, twin, along, "sid"), summed(group, twin, along, "sfl")
            else:
                thermal, flicker = numpy.zeros(GRID), numpy.zeros(GRID)
                for element in group:
                    own = twin[element.path]
                    rise = along[vector(own, "tc1")] * (temperature - 27.0) if "tc1" in own.params else 0.0
                    thermal = thermal + 4 * isf.BOLTZMANN * kelvin / (along[vector(own, "resistance")] * (1 + rise))
            white, pink = isf.contribution(sensitivity, thermal, flicker, OFFSET_HZ)
            parts.append({"source": name, "nets": list(nets), "count": len(group), "white": white,
                          "flicker": pink, "c0": c0, "c": list(amplitudes), "charge": charge, "recovery_ns": wait,
                          "thermal_density": float(numpy.mean(thermal)),
                          "flicker_density_1mhz": float(numpy.mean(flicker)) / OFFSET_HZ})
    (c0, amplitudes, angles), tank_q, smeared, _ = fits[("outp", "outn")]
    (double_phase, double_shift), = isf.phase_shifts(crossings, [double_time], RECOVER_NS * 1e-9, WINDOW_NS * 1e-9, guard=guard)
    single = tank_q * float(isf.evaluate(*smeared, [double_phase])[0])
    ratio, linear = isf.linearity(single, double_shift)
    return parts, {"tank": (c0, list(amplitudes)), "linearity_ratio": ratio, "linearity_phase": double_phase}




def header_for(corner, temperature, vdd):
    """The sign-off's header for a run outside it: the kit's corner libraries, temperature and supply."""
    tech = spicekit.kit() / "models"
    passive = {"tt": "typ", "ss": "wcs", "ff": "bcs"}[corner]
    return "\n".join([f".lib {tech / 'cornerMOSlv.lib'} mos_{corner}", f".lib {tech / 'cornerMOShv.lib'} mos_{corner}",
                      f".lib {tech / 'cornerRES.lib'} res_{passive}", f".lib {tech / 'cornerCAP.lib'} cap_{passive}",
                      f".temp {temperature}", f".param vdd={vdd}",
                      f".include {ROOT / 'build' / 'models' / 'inductor2.spice'}"])


def edge_figures(label, probed, summed, parts, checks, temperature):
    """Figures of one edge code: its code, frequency and sum, the linearity, and the checks that need q_max.

    q_max is the differential amplitude on the tank's capacitance 1/(w^2 L),
    with L the coil model's; a netlist without that model, or without the
    schematic's tail and coil sites, leaves out the figures that need them.
    """
    found = {f"code_{label}": probed["code"], f"f_{label}_ghz": probed["f_ghz"], f"pn_{label}_dbc": summed,
             f"linearity_{label}": checks["linearity_ratio"]}
    angular = 2 * math.pi * probed["f_ghz"] * 1e9
    inductance = probed.get("inductance_h", math.nan)
    if not (math.isfinite(inductance) and inductance > 0):
        print(f"phase_noise: no coil model's inductance, so no q_max and no figure that needs it at {label}", file=sys.stderr)
        return found
    q_max = probed["amplitude_v"] / (angular ** 2 * inductance)
    c0, amplitudes = checks["tank"]
    found[f"q_max_{label}_pc"] = q_max * 1e12
    found[f"tank_gamma_rms2_{label}"] = (isf.rms(c0, amplitudes) * q_max) ** 2
    tail = next((part for part in parts if part["nets"] == ["xosc.foot", "xosc.tail"]), None)
    if tail:
        found.update({f"tail_c{order}_{label}": value * q_max for order, value in enumerate([tail["c0"], *tail["c"][:2]])})
    coil = next((part for part in parts if part["source"] == "xosc.xl.xl1.r1"), None)
    if coil:
        kelvin = temperature + 273.15
        series = 4 * isf.BOLTZMANN * kelvin / coil["thermal_density"]
        parallel = (angular * inductance) ** 2 / series
        by_hand = 4 * isf.BOLTZMANN * kelvin / parallel * 0.5 / q_max ** 2 / (2 * (2 * math.pi * OFFSET_HZ) ** 2)
        found[f"coil_{label}_dbc"] = isf.decibels(coil["white"])
        found[f"coil_hand_{label}_dbc"] = isf.decibels(by_hand)
    return found


def measure(folder, header, netlist, vdd, temperature):
    """Figures of the bench, and the per-source table written beside them."""
    elements, found = find_sources(netlist)
    sources = sorted({twin.path: twin for twin in twins(elements).values() if twin.kind != "leaf"}.items())
    sources = [element for _, element in sources]
    print(f"phase_noise: {len(found)} sites, {sum(counted(nets) for nets, _ in found)} injected", file=sys.stderr)
    try:
        edges = edge_codes(folder, header, netlist, vdd, sources)
    except Dead as reason:
        print(f"phase_noise: {reason}; every figure takes its value for no oscillation", file=sys.stderr)
        return {"pn_1mhz_dbc": isf.NO_OSCILLATION_DBC, "pn_sources_1mhz_dbc": isf.NO_OSCILLATION_DBC}, {}
    figures = {}
    report = {"temperature": temperature, "codes": []}
    worst = -math.inf
    for label, probed in zip(("low_edge", "high_edge"), edges):
        print(f"phase_noise: code {probed['code']} at {probed['f_ghz']:.4f} GHz, injecting", file=sys.stderr)
        parts, checks = code_noise(folder, header, netlist, vdd, temperature, elements, found, probed)
        level, largest = isf.total([(part["source"], part["white"], part["flicker"]) for part in parts])
        worst = max(worst, level)
        figures.update(edge_figures(label, probed, level, parts, checks, temperature))
        q_max = figures.get(f"q_max_{label}_pc", math.nan) * 1e-12
        report["codes"].append({"edge": label, "code": probed["code"], "f_ghz": probed["f_ghz"],
                                "amplitude_v": probed["amplitude_v"], "q_max_c": q_max, "pn_dbc": level,
                                "largest": largest, "checks": checks, "parts": parts})
    figures["pn_1mhz_dbc"] = worst
    figures["pn_sources_1mhz_dbc"] = worst
    return figures, report


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=("tt", "ss", "ff"), help="run outside the sign-off at this corner")
    parser.add_argument("--temp", type=float, help="temperature in degrees Celsius, with --corner")
    parser.add_argument("--netlist", type=pathlib.Path, default=ROOT / "build" / "netlist" / "wilo_osc.spice")
    parser.add_argument("--dir", type=pathlib.Path, help="run folder, with --corner")
    parser.add_argument("--load", action="store_true", help=f"load each tank node with {LOAD_FF} fF")
    args = parser.parse_args(argv)
    global LOADED
    LOADED = args.load
    try:
        if args.corner:
            if args.temp is None or args.dir is None:
                raise BenchError("--corner needs --temp and --dir")
            vdd, temperature, folder, netlist = 1.2, args.temp, args.dir, args.netlist
            header = header_for(args.corner, temperature, vdd)
        else:
            missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD")
                       if not os.environ.get(name)]
            if missing:
                raise BenchError(f"{missing[0]} is not set; run under the sign-off or give --corner")
            header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
            netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
            folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
            temperature, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
        folder.mkdir(parents=True, exist_ok=True)
        figures, report = measure(folder, header, netlist, vdd, temperature)
    except (BenchError, spicekit.KitError, OSError) as problem:
        print(f"phase_noise: {problem}", file=sys.stderr)
        return 1
    (folder / "phase_noise.json").write_text(json.dumps(report, indent=1, default=float))
    for name, value in figures.items():
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

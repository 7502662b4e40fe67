"""Tail-current sweep to the onset of the voltage-limited regime."""

import argparse
import concurrent.futures
import itertools
import math
import os
import pathlib
import sys
import tempfile

import corelib

# Reference currents in mA and corners, the all-ones code at which the
# tank's R_eq is least, the points fitted, the least amplitude of a fitted
# point and the share below the fitted line that marks the onset
CURRENTS = [0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2, 1.5, 1.8, 2.2]
SHORT_CURRENTS = [0.3, 0.4, 0.5, 0.8, 1.5]
CORNERS = [("tt", 27), ("ss", 0)]
SHORT_CORNERS = [("tt", 27)]
CODE = 255
# Time step in ps of the full study and of the short form run in CI; the
# short form's amplitudes lie within 0.002 V of those at the full study's
# step (wilo_osc datasheet, Tail sweep)
STEP_PS = 2
SHORT_STEP_PS = 6
FIT_POINTS = 3
LEAST = 0.2
DROP = 0.10


class SweepError(Exception):
    pass


def onset(points, fit_points=FIT_POINTS, drop=DROP, least=LEAST):
    """Fit the current-limited slope and find the onset of the voltage limit.

    points are (current in mA, amplitude in V) of the runs that oscillate, in
    any order. Points below least volts, where the loop gain and not the
    current sets the amplitude, are left out. The slope is a least-squares
    line through the origin over the fit_points smallest currents left, in
    V/mA (kilohms). The onset is the least current beyond them whose
    amplitude lies more than drop below that line, or None.
    """
    for current, amplitude in points:
        for name, value in (("current", current), ("amplitude", amplitude)):
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise SweepError(f"a point has the {name} {value!r}, not a number above 0")
    ordered = sorted(point for point in points if point[1] >= least)
    if len(ordered) < fit_points + 1:
        raise SweepError(f"{len(ordered)} points of at least {least} V, too few to fit {fit_points} and look beyond them")
    fit = ordered[:fit_points]
    slope = sum(i * a for i, a in fit) / sum(i * i for i, _ in fit)
    for current, amplitude in ordered[fit_points:]:
        if amplitude < (1 - drop) * slope * current:
            return slope, current
    return slope, None


def pairs_ff():
    """Capacitance of the pairs across the tank from the sizing report, the mean of its two ends."""
    path = corelib.ROOT / "build" / "models" / "core_sizing.txt"
    try:
        figures = dict(line.split() for line in path.read_text().splitlines() if line and not line.startswith("#"))
        return (float(figures["c_pairs_min"]) + float(figures["c_pairs_max"])) / 2 * 1e15
    except (FileNotFoundError, KeyError, ValueError) as problem:
        raise SweepError(f"no pair capacitance in {path}: {problem}") from None


def point(case, base, step_ps=STEP_PS):
    corner, temperature, current = case
    folder = base / f"{corner}{temperature}_{current:g}"
    try:
        wave = corelib.run(corelib.deck(corner, temperature, CODE, reference_ma=current, stop_ns=60, step_ps=step_ps),
                           folder)
        return case, corelib.measure(corelib.read_wave(wave))
    except corelib.CoreError as problem:
        text = str(problem).splitlines()[0]
        if "does not oscillate" not in text:
            raise
        return case, text


def svg(series, width=640, height=420):
    """A plot of amplitude against core current, one line of points and its fit for each corner."""
    colours = ["#1f5fbf", "#bf3f1f", "#2f8f2f"]
    left, bottom, right, top = 60, height - 50, width - 20, 20
    x_max = max(i for _, points, _ in series for i, _ in points) * 1.1
    y_max = max(a for _, points, _ in series for _, a in points) * 1.2

    def x(value):
        return left + (right - left) * value / x_max

    def y(value):
        return bottom - (bottom - top) * value / y_max

    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" font-family="sans-serif" font-size="12">',
             f'<rect width="{width}" height="{height}" fill="white"/>',
             f'<line x1="{left}" y1="{bottom}" x2="{right}" y2="{bottom}" stroke="black"/>',
             f'<line x1="{left}" y1="{bottom}" x2="{left}" y2="{top}" stroke="black"/>',
             f'<text x="{(left + right) / 2}" y="{height - 12}" text-anchor="middle">core supply current (mA)</text>',
             f'<text x="15" y="{(top + bottom) / 2}" transform="rotate(-90 15 {(top + bottom) / 2})" '
             'text-anchor="middle">differential amplitude (V)</text>']
    for step in range(6):
        value = x_max * step / 5
        parts.append(f'<text x="{x(value)}" y="{bottom + 16}" text-anchor="middle">{value:.2f}</text>')
        value = y_max * step / 5
        parts.append(f'<text x="{left - 6}" y="{y(value) + 4}" text-anchor="end">{value:.2f}</text>')
    for number, (name, points, slope) in enumerate(series):
        colour = colours[number % len(colours)]
        ordered = sorted(points)
        parts.append(f'<polyline fill="none" stroke="{colour}" points="'
                     + " ".join(f"{x(i):.1f},{y(a):.1f}" for i, a in ordered) + '"/>')
        for i, a in ordered:
            parts.append(f'<circle cx="{x(i):.1f}" cy="{y(a):.1f}" r="3" fill="{colour}"/>')
        end = min(x_max, y_max / slope)
        parts.append(f'<line x1="{x(0)}" y1="{y(0)}" x2="{x(end):.1f}" y2="{y(slope * end):.1f}" stroke="{colour}" '
                     'stroke-dasharray="4 3"/>')
        parts.append(f'<text x="{left + 10}" y="{top + 16 * (number + 1)}" fill="{colour}">{name}, fit {slope * 1e3:.0f} ohm</text>')
    return "\n".join(parts + ["</svg>", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep the tail current to the onset of the voltage limit.")
    parser.add_argument("--short", action="store_true",
                        help=f"{len(SHORT_CURRENTS)} currents at tt only, at a step of {SHORT_STEP_PS} ps, for CI")
    parser.add_argument("--step", type=float, help="time step in ps, in place of the form's own")
    parser.add_argument("--report", help="Markdown file to write the table to, beside which the plot goes")
    parser.add_argument("--folder", help="run folder, a temporary one by default")
    options = parser.parse_args(argv)
    base = pathlib.Path(options.folder or tempfile.mkdtemp(prefix="tail-sweep-"))
    cores = int(os.environ.get("CORES", "2"))
    currents = SHORT_CURRENTS if options.short else CURRENTS
    corners = SHORT_CORNERS if options.short else CORNERS
    step_ps = options.step or (SHORT_STEP_PS if options.short else STEP_PS)
    cases = [(corner, temperature, current) for (corner, temperature), current in itertools.product(corners, currents)]
    print(f"tail sweep: {len(cases)} runs at a step of {step_ps:g} ps on {cores} cores in {base}", flush=True)
    with concurrent.futures.ProcessPoolExecutor(max_workers=cores) as pool:
        results = list(pool.map(point, cases, itertools.repeat(base), itertools.repeat(step_ps)))

    # Fit each corner and compare its slope with the tank's R_eq
    lines = ["| Corner | Reference (mA) | Core current (mA) | Amplitude (V) | f (GHz) | Tail V_DS (V) | Tail V_DSsat (V) |",
             "|---|---|---|---|---|---|---|"]
    summary = []
    series = []
    status = 0
    for corner, temperature in corners:
        points = []
        for (c, t, current), figures in results:
            if (c, t) != (corner, temperature):
                continue
            if isinstance(figures, str):
                lines.append(f"| {c}, {t} C | {current:g} | {figures} | | | | |")
                continue
            lines.append(f"| {c}, {t} C | {current:g} | {figures['idd_ma']:.3f} | {figures['amplitude_v']:.3f} | "
                         f"{figures['frequency_ghz']:.4f} | {figures['v_tail']:.3f} | {figures['v_dsat']:.3f} |")
            points.append((figures["idd_ma"], figures["amplitude_v"]))
        try:
            slope, found = onset(points)
            f_tank, r_eq = corelib.tank(corner, temperature, CODE, base / f"tank_{corner}{temperature}",
                                        extra_ff=pairs_ff())
        except (SweepError, corelib.CoreError) as problem:
            print(f"tail sweep: {corner}, {temperature} C: {problem}", file=sys.stderr)
            status = 1
            continue
        text = (f"{corner}, {temperature} C: slope {slope * 1e3:.0f} ohm against the R_eq of {r_eq:.0f} ohm of the tank with the pairs' capacitance at "
                f"{f_tank:.3f} GHz, a ratio of {slope * 1e3 / r_eq:.3f} (4/pi is 1.273); onset of the voltage limit "
                + (f"at {found:.3f} mA" if found else "beyond the currents run"))
        print(f"tail sweep: {text}")
        summary.append(text)
        series.append((f"{corner}, {temperature} C", points, slope))
    print("\n".join(lines))
    if options.report and series:
        report = pathlib.Path(options.report)
        plot = report.with_suffix(".svg")
        plot.write_text(svg(series))
        heading = ["# Tail sweep", "",
                   "Written by studies/core/tail_sweep.py, which is edited in place of this file. The core schematic",
                   f"runs at code {CODE} with the lumped view of the extracted bank, the tail mirroring an ideal reference",
                   f"current, for 60 ns from a kick at a step of {step_ps:g} ps, and every figure is the mean over the",
                   f"whole periods of the last 10 ns. The current-limited slope is fitted through the origin over the {FIT_POINTS}",
                   f"smallest currents whose amplitude is at least {LEAST} V, and the onset is the least current beyond them",
                   f"whose amplitude lies more than {DROP:.0%} below it. The tank's R_eq is taken at resonance with",
                   "the pairs' capacitance from the sizing report across it.",
                   f"The plot is {plot.name}.", ""]
        report.write_text("\n".join(heading + [f"- {line}" for line in summary] + [""] + lines) + "\n")
    return status


if __name__ == "__main__":
    sys.exit(main())

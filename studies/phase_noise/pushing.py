"""Frequency pushing against the ISF's mean"""

import argparse
import concurrent.futures
import json
import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import phase_noise  # noqa: E402

# Sites checked, the direct current pushed through each in A, and the window
PUSHED = (("xosc.foot", "xosc.tail"), ("ibias", "xosc.bsrc"), ("0", "outp"), ("outp", "xosc.tail"))
CURRENT_A = 20e-6
WINDOW_NS = 20.0


def pushed(header, netlist, code, nets, current, folder):
    """Frequency in Hz of the settled oscillator with a direct current from the first net to the second."""
    text, _ = phase_noise.probe_deck(header, netlist, code, 1.2, [])
    if nets:
        text = text.replace(".control", f"IPUSH {nets[0]} {nets[1]} dc {current:.6e}\n.control", 1)
    phase_noise.run(text, folder)
    found = phase_noise.read_columns(folder / "probe.txt", ["time", "v(outp)", "v(outn)"])
    f_ghz, _, _ = phase_noise.frequency(found["time"], found["v(outp)"] - found["v(outn)"])
    return f_ghz * 1e9


def slope(plus_hz, minus_hz, current):
    """Frequency pushing in rad/C from the frequencies at plus and minus a direct current in A."""
    if not current > 0:
        raise ValueError(f"a pushing current of {current} A is not above 0")
    for value in (plus_hz, minus_hz):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"a frequency of {value} Hz is not a number above 0")
    return 2 * math.pi * (plus_hz - minus_hz) / (2 * current)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", type=pathlib.Path, required=True, help="phase_noise.json of a bench run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=0.0)
    parser.add_argument("--edge", default="low_edge")
    parser.add_argument("--cores", type=int, default=3)
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "studies" / "pushing")
    parser.add_argument("--report", type=pathlib.Path)
    args = parser.parse_args()
    table = json.loads(args.bench.read_text())
    code = next(item for item in table["codes"] if item["edge"] == args.edge)
    netlist = ROOT / "build" / "netlist" / "wilo_osc.spice"
    header = phase_noise.header_for(args.corner, args.temp, 1.2)
    phase_noise.PROBE_NS = WINDOW_NS
    runs = [("none", None, 0.0)] + [(f"{nets[0]} to {nets[1]} {sign:+d}", nets, sign * CURRENT_A)
                                     for nets in PUSHED for sign in (1, -1)]
    print(f"pushing: code {code['code']} at {args.corner}, {args.temp} C, {len(runs)} runs on {args.cores} cores")
    with concurrent.futures.ThreadPoolExecutor(args.cores) as pool:
        futures = {label: pool.submit(pushed, header, netlist, code["code"], nets, current, args.out / f"run_{index}")
                   for index, (label, nets, current) in enumerate(runs)}
        frequencies = {label: future.result() for label, future in futures.items()}
    rows = []
    for nets in PUSHED:
        label = f"{nets[0]} to {nets[1]}"
        pushing = slope(frequencies[f"{label} +1"], frequencies[f"{label} -1"], CURRENT_A)
        part = next((part for part in code["parts"] if tuple(part["nets"]) == tuple(sorted(nets))), None)
        mean = part["c0"] / 2 if part else math.nan
        sign = 1 if tuple(nets) == tuple(sorted(nets)) else -1
        rows.append((label, pushing, sign * mean, part["recovery_ns"] if part else math.nan))
        print(f"  {label}: pushing {pushing:.4g} rad/C, ISF mean {sign * mean:.4g} rad/C")
    lines = ["# Frequency pushing against the mean of the ISF", "",
             f"Written by `python3 {' '.join(sys.argv)}` in studies/phase_noise, at code {code['code']} "
             f"({code['f_ghz']:.4f} GHz), {args.corner} and {args.temp:g} C.", "",
             "A direct current I through a site moves the settled frequency by dw = I times the mean of the site's "
             "ISF over q_max, h = dphi/q in rad/C, which is c0/2 of the bench's Fourier fit. This mean carries the "
             "flicker noise into phase noise, so the pushing of a second simulation checks it. Each slope is the "
             f"difference of two runs at plus and minus {CURRENT_A * 1e6:g} uA over {WINDOW_NS:g} ns after the settle "
             "of the bench's probes.", "",
             "| Site | Recovery after each impulse (ns) | Pushing (rad/C) | ISF mean from the bench (rad/C) | ISF mean over pushing |",
             "|---|---|---|---|---|"]
    for label, pushing, mean, wait in rows:
        ratio = mean / pushing if pushing else math.nan
        lines.append(f"| {label} | {wait:g} | {pushing:.4g} | {mean:.4g} | {ratio:.3f} |")
    if args.report:
        args.report.write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Frequency of the schematic of wilo_osc against time, with a code held and after a code change.

Three transients at tt and 27 C on the full schematic, the bank's
cells included: code 0 held from the operating point, code 255 held from
the operating point, and code 255 switched to code 0 at SWITCH_NS. Each
prints the frequency of single periods at fixed times, and the third the
mean voltage of the switch node A of one segment of D7.
"""

import argparse
import concurrent.futures
import os
import pathlib
import sys
import tempfile

import corelib

STOP_NS = 150
SWITCH_NS = 4
TIMES_NS = (1, 2, 5, 10, 20, 40, 70, 100, 140)
REFERENCE_MA = 1.525
CASES = {"code 0 held": "0", "code 255 held": "1.2", "code 255 to 0": f"pwl(0 1.2 {SWITCH_NS}n 1.2 {SWITCH_NS + 0.1}n 0)"}


def deck(drive):
    return "\n".join([
        *corelib.block_head("wilo_osc with a code held or switched, at tt and 27 C", REFERENCE_MA),
        f"VD d 0 {drive}",
        "XO vdd 0 vdd ibias d d d d d d d d outp outn wilo_osc",
        ".ic v(outp)=0.9 v(outn)=0.3",
        ".control",
        "set num_threads=1",
        "save v(outp) v(outn) v(xo.xb.xs7_1.a)",
        f"tran 5p {STOP_NS}n 0 5p",
        "wrdata wave.txt v(outp) v(outn) v(xo.xb.xs7_1.a)",
        ".endc", ".end", ""])


def one(name, base):
    folder = base / name.replace(" ", "_")
    corelib.spicekit.run(deck(CASES[name]), folder, timeout=3600)
    rows = []
    for line in (folder / "wave.txt").read_text().splitlines():
        fields = [float(value) for value in line.split()]
        rows.append((fields[0], fields[1] - fields[3], fields[5]))
    times = [r[0] for r in rows]
    rising = corelib.crossings(times, [r[1] for r in rows])
    result = {}
    for at in TIMES_NS:
        pair = next(((a, b) for a, b in zip(rising, rising[1:]) if a >= at * 1e-9), None)
        if pair is None:
            raise corelib.CoreError(f"{name}: no whole period after {at} ns")
        inside = [r[2] for r in rows if at * 1e-9 <= r[0] <= at * 1e-9 + 0.5e-9]
        result[at] = (1e-9 / (pair[1] - pair[0]), sum(inside) / len(inside))
    return name, result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Frequency of wilo_osc against time with a code held or changed.")
    parser.add_argument("--report", help="Markdown file to write the table to")
    options = parser.parse_args(argv)
    base = pathlib.Path(tempfile.mkdtemp(prefix="code-switch-"))
    with concurrent.futures.ProcessPoolExecutor(max_workers=int(os.environ.get("CORES", "3"))) as pool:
        results = dict(pool.map(one, CASES, [base] * len(CASES)))
    lines = ["| Time (ns) | " + " | ".join(f"{name}: f (GHz)" for name in CASES) + f" | code 255 to 0: node A (V) |",
             "|---|" + "---|" * (len(CASES) + 1)]
    for at in TIMES_NS:
        cells = [f"{results[name][at][0]:.4f}" for name in CASES]
        lines.append(f"| {at} | " + " | ".join(cells) + f" | {results['code 255 to 0'][at][1]:.3f} |")
    text = "\n".join(lines)
    print(text)
    if options.report:
        heading = [
            "# Code switch and frequency creep", "",
            "Written by studies/core/code_switch.py, which is edited in place of this file. The schematic of",
            "wilo_osc, with every cell of its bank, runs at tt and 27 C with EN high, IBIAS from a pmos",
            f"mirror of {REFERENCE_MA} mA and a kick on the tank: code 0 held, code 255 held, and code 255",
            f"switched to code 0 at {SWITCH_NS} ns. Each frequency is that of the first whole period after the",
            "time given; node A is the mean over the next 0.5 ns of the switch node of the segment XS7_1 of D7.", ""]
        pathlib.Path(options.report).write_text("\n".join(heading) + "\n" + text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())

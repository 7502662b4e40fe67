"""Frequency of the schematic of wilo_osc against the solver's time step, raw and corrected.

Code 0 at tt and 27 C, from the EN edge at 1 ns, for 200 ns at each step
of STEPS_PS; the frequency is the mean of the last 64 whole periods between
rising zero crossings. The correction undoes the trapezoidal rule's phase
error at the fixed step (benches/oscmeasure.py, trapezoid), so the
corrected figures should agree where the raw ones part by (omega h)^2 / 12.
"""

import argparse
import concurrent.futures
import os
import pathlib
import sys
import tempfile

import corelib

STEPS_PS = (6, 10, 12.5)
STOP_NS = 200
PERIODS = 64


def deck(step_ps):
    return "\n".join([
        *corelib.block_head("wilo_osc at code 0 from EN, at one time step", 1.525),
        "VEN en 0 pwl(0 0 1n 0 1.1n 1.2)",
        "VD d 0 0",
        "XO vdd 0 en ibias d d d d d d d d outp outn wilo_osc",
        "IKICK outn outp pulse(0 50n 1.1n 10p 10p 100p 1)",
        ".control",
        "set num_threads=1",
        "save v(outp) v(outn)",
        f"tran {step_ps}p {STOP_NS}n 0 {step_ps}p",
        "wrdata wave.txt v(outp) v(outn)",
        ".endc", ".end", ""])


def one(step_ps, base):
    folder = base / f"step_{step_ps}"
    corelib.spicekit.run(deck(step_ps), folder, timeout=3600)
    rows = [[float(v) for v in line.split()] for line in (folder / "wave.txt").read_text().splitlines()]
    times = [r[0] for r in rows]
    up = corelib.oscmeasure.rising(times, [r[1] - r[3] for r in rows])
    if len(up) < PERIODS + 1:
        raise corelib.CoreError(f"step {step_ps} ps: {len(up)} rising crossings, fewer than {PERIODS + 1}")
    raw = PERIODS / (up[-1] - up[-1 - PERIODS])
    return step_ps, raw, corelib.oscmeasure.trapezoid(raw, step_ps * 1e-12)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Frequency of wilo_osc at code 0 against the time step.")
    parser.add_argument("--report", help="Markdown file to write the table to")
    options = parser.parse_args(argv)
    base = pathlib.Path(tempfile.mkdtemp(prefix="step-check-"))
    with concurrent.futures.ProcessPoolExecutor(max_workers=int(os.environ.get("CORES", "3"))) as pool:
        results = list(pool.map(one, STEPS_PS, [base] * len(STEPS_PS)))
    lines = ["| Step (ps) | Raw f (GHz) | Corrected f (GHz) |", "|---|---|---|"]
    lines += [f"| {step:g} | {raw / 1e9:.5f} | {fixed / 1e9:.5f} |" for step, raw, fixed in results]
    text = "\n".join(lines)
    print(text)
    if options.report:
        heading = ["# Time step and frequency", "",
                   "Written by studies/core/step_check.py, which is edited in place of this file. The schematic of",
                   f"wilo_osc at code 0, tt and 27 C, from the EN edge at 1 ns for {STOP_NS} ns at each step; each",
                   f"frequency is the mean of the last {PERIODS} whole periods between rising zero crossings, raw and",
                   "corrected for the trapezoidal rule at the fixed step.", ""]
        pathlib.Path(options.report).write_text("\n".join(heading) + "\n" + text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())

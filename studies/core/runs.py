"""Core runs over corners, codes, load and inductance tolerance."""

import argparse
import concurrent.futures
import itertools
import os
import pathlib
import sys
import tempfile

import corelib

CORNERS = [("tt", 0), ("tt", 85), ("ff", 0), ("ff", 85), ("ss", 0), ("ss", 85)]
CODES = [0, 255]
LOADS = [False, True]
LTOLS = [-0.05, 0.05]


def one(case, base):
    corner, temperature, code, load, ltol = case
    folder = base / f"{corner}{temperature}_{code}_{'loaded' if load else 'bare'}_{ltol:+.2f}"
    try:
        wave = corelib.run(corelib.deck(corner, temperature, code, load, ltol), folder)
        return case, corelib.measure(corelib.read_wave(wave)), None
    except corelib.CoreError as problem:
        return case, None, str(problem).splitlines()[0]


def table(results):
    lines = ["| Corner | Code | Load | L | Amplitude (V) | f (GHz) | Supply (mA) | Tail V_DS (V) | Tail V_DSsat (V) | Tail |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for (corner, temperature, code, load, ltol), figures, problem in results:
        head = f"| {corner}, {temperature} C | {code} | {'50 fF' if load else 'none'} | {ltol * 100:+.0f} % |"
        if problem:
            lines.append(f"{head} {problem} | | | | | |")
            continue
        state = "saturated" if figures["v_tail"] >= figures["v_dsat"] else "triode"
        lines.append(f"{head} {figures['amplitude_v']:.3f} | {figures['frequency_ghz']:.4f} | {figures['idd_ma']:.3f} | "
                     f"{figures['v_tail']:.3f} | {figures['v_dsat']:.3f} | {state} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the core at every corner, code end, load and tolerance end.")
    parser.add_argument("--report", help="Markdown file to write the table to")
    parser.add_argument("--folder", help="run folder, a temporary one by default")
    options = parser.parse_args(argv)
    base = pathlib.Path(options.folder or tempfile.mkdtemp(prefix="core-runs-"))
    cores = int(os.environ.get("CORES", "2"))
    cases = [(corner, temperature, code, load, ltol)
             for (corner, temperature), code, load, ltol in itertools.product(CORNERS, CODES, LOADS, LTOLS)]
    print(f"core runs: {len(cases)} cases on {cores} cores in {base}", flush=True)
    with concurrent.futures.ProcessPoolExecutor(max_workers=cores) as pool:
        results = list(pool.map(one, cases, itertools.repeat(base)))
    for case, figures, problem in results:
        print(f"core runs: {case}: {problem or figures}", flush=True)
    text = table(results)
    print(text)
    if options.report:
        heading = ["# Core runs", "",
                   "Written by studies/core/runs.py, which is edited in place of this file. The core schematic",
                   "wilo_osc_core runs with the lumped view of the extracted bank, the coil's model and an ideal",
                   "reference of 1.525 mA into a diode that the tail mirrors. Each",
                   "transient starts from a kick and runs 40 ns, and every figure is the mean over the whole",
                   "periods of its last 10 ns.", ""]
        pathlib.Path(options.report).write_text("\n".join(heading) + "\n" + text + "\n")
    failed = [case for case, figures, problem in results if problem]
    if failed:
        print(f"core runs: {len(failed)} of {len(results)} cases did not oscillate or did not run", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

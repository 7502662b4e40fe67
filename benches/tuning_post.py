"""Figures of the tuning benches, from the waveform of each code that their decks write.

Usage: tuning_post.py tuning|tuning_ends, in the run folder that SIGNOFF_DIR names.
"""

import sys

import oscmeasure
import tuning_plan
from wrdata import BenchError, run_folder

NAMES = ("time", "v(outp)", "v(outn)", "i(vdd)")


def measure_file(path):
    """The window's figures of one run, or None if the oscillator is dead in it."""
    columns = oscmeasure.read_wave(path, NAMES)
    times = columns["time"]
    differential = [p - n for p, n in zip(columns["v(outp)"], columns["v(outn)"])]
    supply = [-i for i in columns["i(vdd)"]]
    stop = tuning_plan.WINDOW_NS * 1e-9
    return oscmeasure.window(times, differential, supply, stop - tuning_plan.MEASURE_NS * 1e-9, stop)


def measure_folder(folder, bench):
    """Each run's figures by variant and code; after a dead first run the deck runs nothing more."""
    runs = {}
    dead = (folder / tuning_plan.DEAD_MARK).is_file()
    for variant, code in tuning_plan.RUNS[bench]:
        path = folder / tuning_plan.wave_name(variant, code)
        if path.is_file():
            runs.setdefault(variant, {})[code] = measure_file(path)
        elif dead:
            runs.setdefault(variant, {})[code] = None
        else:
            raise BenchError(f"no waveform at {path}, which the deck writes")
    return runs


def figures(runs, bench):
    if bench == "tuning":
        return oscmeasure.tuning_figures(runs["nominal"])
    return oscmeasure.ends_figures(runs["loaded"], [runs["l_high"], runs["l_low"]])


def main(argv):
    if len(argv) != 2 or argv[1] not in tuning_plan.RUNS:
        print(f"usage: tuning_post.py {'|'.join(tuning_plan.RUNS)}", file=sys.stderr)
        return 2
    try:
        found = figures(measure_folder(run_folder(), argv[1]), argv[1])
    except BenchError as problem:
        print(f"tuning_post: {problem}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

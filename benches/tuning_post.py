"""Figures of the tuning benches, from the waveform of each run that their decks write.

Usage: tuning_post.py tuning|tuning_ends, in the run folder that SIGNOFF_DIR names.

Each run steps through its plan's codes from EN (benches/tuning_plan.py).
Every code's frequency, amplitude and current are those of the last
tuning_plan.WINDOW periods of its hold, and its drift is the change from the
WINDOW periods before them. A code that the run did not finish, or whose
hold is dead, counts as dead, and every figure that needs it takes its value
over the empty set.
"""

import sys

import oscmeasure
import tuning_plan
from wrdata import BenchError, print_figures, run_folder

NAMES = ("time", "v(outp)", "v(outn)", "i(vdd)", "code", "v(done)")


def measure_file(path, codes):
    """Each code of the plan mapped to its settled window, or to None where it is dead or was not reached."""
    columns = oscmeasure.read_wave(path, NAMES, repeats=True)
    times = columns["time"]
    differential = [p - n for p, n in zip(columns["v(outp)"], columns["v(outn)"])]
    supply = [-i for i in columns["i(vdd)"]]
    windows = {code: None for code in codes}
    for code, start, end in oscmeasure.holds(times, columns["code"], columns["v(done)"], codes):
        windows[code] = oscmeasure.settled_window(times, differential, supply, start, end, tuning_plan.WINDOW)
    return windows


def measure_folder(folder, bench):
    """Each variant's windows by code."""
    if bench not in tuning_plan.RUNS:
        raise BenchError(f"no bench {bench!r}")
    return {variant: measure_file(folder / tuning_plan.wave_name(variant), codes)
            for variant, codes in tuning_plan.RUNS[bench]}


def figures(runs, bench):
    if bench == "tuning":
        found = oscmeasure.tuning_figures(runs["nominal"])
        found["drift_mhz"] = oscmeasure.largest_drift(list(runs["nominal"].values()))
        return found
    found = oscmeasure.ends_figures(runs["loaded"], [runs["l_high"], runs["l_low"]])
    found["drift_ends_mhz"] = oscmeasure.largest_drift([w for run in runs.values() for w in run.values()])
    return found


def main(argv):
    if len(argv) != 2 or argv[1] not in tuning_plan.RUNS:
        print(f"usage: tuning_post.py {'|'.join(tuning_plan.RUNS)}", file=sys.stderr)
        return 2
    return print_figures("tuning_post", lambda: figures(measure_folder(run_folder(), argv[1]), argv[1]))


if __name__ == "__main__":
    sys.exit(main(sys.argv))

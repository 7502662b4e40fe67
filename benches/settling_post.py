"""Figures of the settling bench, from the waveform of each code that its deck writes.

Usage: settling_post.py, in the run folder that SIGNOFF_DIR names. Prints
settle_error_mhz, the worse of the two codes, and each code's settled frequency.
"""

import sys

import oscmeasure
import settling_plan
from wrdata import BenchError, print_figures, run_folder

NAMES = ("time", "v(outp)", "v(outn)", "v(en)")


def measure_file(path):
    """The settling error in MHz and the settled frequency in GHz of one code's run."""
    columns = oscmeasure.read_wave(path, NAMES)
    times = columns["time"]
    enable = columns["v(en)"]
    half = max(enable) / 2
    edges = [t for t, a, b in zip(times[1:], enable, enable[1:]) if a < half <= b]
    if not edges or half <= 0:
        raise BenchError(f"{path}: EN never rises, so the run has no edge to start from")
    differential = [p - n for p, n in zip(columns["v(outp)"], columns["v(outn)"])]
    if times[-1] < edges[0] + settling_plan.RUN_NS * 1e-9 * (1 - 1e-6):
        raise BenchError(f"{path} ends {(times[-1] - edges[0]) * 1e9:.1f} ns after the edge, short of the run's "
                         f"{settling_plan.RUN_NS:g} ns")
    return oscmeasure.settle_error(times, differential, edges[0], settling_plan.AFTER_NS * 1e-9,
                                   settling_plan.WINDOW, settling_plan.FINAL)


def figures(folder):
    found = {code: measure_file(folder / settling_plan.wave_name(code)) for code in settling_plan.CODES}
    result = {"settle_error_mhz": max(error for error, _ in found.values())}
    for code, (error, settled) in found.items():
        result[f"f_code{code}_ghz"] = settled
        result[f"settle_error_code{code}_mhz"] = error
    return result


def main(argv):
    if len(argv) != 1:
        print("usage: settling_post.py (no arguments; reads SIGNOFF_DIR)", file=sys.stderr)
        return 2
    return print_figures("settling_post", lambda: figures(run_folder()))


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""Figures of the start-up bench, from the waveform that its deck writes."""

import sys

import oscmeasure
import startup_plan
from wrdata import print_figures, run_folder

NAMES = ("time", "v(outp)", "v(outn)", "v(en)")
WAVE = "startup.txt"


def figures(path):
    """t80_ns, and the final swing in V that it is taken against."""
    columns = oscmeasure.read_wave(path, NAMES)
    differential = [p - n for p, n in zip(columns["v(outp)"], columns["v(outn)"])]
    t80, final = oscmeasure.startup_time(columns["time"], differential, columns["v(en)"],
                                         startup_plan.EDGE_NS * 1e-9, startup_plan.CHUNK_NS * 1e-9,
                                         startup_plan.LEAST_CHUNKS, startup_plan.SETTLED)
    return {"t80_ns": t80, "final_swing_v": final}


def main():
    return print_figures("startup_post", lambda: figures(run_folder() / WAVE))


if __name__ == "__main__":
    sys.exit(main())

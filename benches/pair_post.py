"""Matched pair offset figures."""

import sys

from offsets import report

CELLS = ("n_s", "n_m", "n_l", "p_s", "p_m", "p_l")

if __name__ == "__main__":
    sys.exit(report("pair_post", "pair_gates.txt", "gate voltages", CELLS, "v(ga_{})", "v(gb_{})"))

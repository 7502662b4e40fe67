"""Emitter-coupled pair offset figures."""

import sys

from offsets import report

CELLS = ("s", "m", "l")

if __name__ == "__main__":
    sys.exit(report("npnpair_post", "npnpair_bases.txt", "base voltages", CELLS, "v(ca_{})", "v(cb_{})"))

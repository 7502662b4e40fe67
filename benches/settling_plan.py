"""The settling bench's codes and times, and the writer of benches/settling.sp from them.

Run `python3 benches/settling_plan.py benches/settling.sp` after an edit;
tests/test_settling_bench.py fails while the committed deck differs.

Each code runs from a powered-down operating point, where every switch node
of the bank is discharged as after a long power-down, and EN rises at
EDGE_NS. The run lasts RUN_NS from the edge. The post script takes the
frequency over consecutive windows of WINDOW periods, counted back from the
run's end, and compares every window that starts AFTER_NS or more after the
edge with the mean over the run's last FINAL periods (design review R16 and
R22: codes 0 and 127 hold off bits whose switch nodes must charge).
"""

import pathlib
import sys

import blockdeck

CODES = (0, 127)
EDGE_NS = 1.0
RUN_NS = 500.0          # from the edge to the end of each run
AFTER_NS = 300.0        # from the edge to the first window that the row judges
WINDOW = 16             # periods of each window
FINAL = 64              # periods of the run's end, whose mean frequency is the settled one
STEP_PS = 25            # largest time step; the post undoes the trapezoidal rule's phase error, and only differences are judged


def wave_name(code):
    return f"code_{code}.txt"


def deck():
    lines = [
        "WILO settling of the frequency from the enable edge at codes 0 and 127",
        "",
        "* Written by benches/settling_plan.py, which is edited in place of this file.",
        f"* Codes {' and '.join(map(str, CODES))}, each from a powered-down operating point, where the bank's switch",
        f"* nodes are discharged; EN rises at {EDGE_NS:g} ns and each run lasts {RUN_NS:g} ns from the edge. The",
        "* platform's reference, a pmos mirror from its own supply, drives IBIAS, and a charge of about a",
        "* tenth of the tank's kT/C noise starts the oscillation.",
        *blockdeck.enabled_block("d0 d1 d2 d3 d4 d5 d6 d7", EDGE_NS),
        *[f"VD{bit} d{bit} 0 0" for bit in range(8)],
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames"]
    for code in CODES:
        lines += ["", f"* code {code}", "reset"]
        lines += [f"alter vd{bit} dc={1.2 if code >> bit & 1 else 0:g}" for bit in range(8)]
        lines += ["save v(outp) v(outn) v(en)",
                  f"tran {STEP_PS}p {EDGE_NS + 0.2 + RUN_NS:g}n 0 {STEP_PS}p",
                  f"wrdata {wave_name(code)} v(outp) v(outn) v(en)",
                  "destroy all"]
    return "\n".join(lines + [".endc", "", ".end", ""])


def main(argv):
    if len(argv) != 2:
        print("usage: settling_plan.py DECK (writes the settling bench's deck there)", file=sys.stderr)
        return 2
    pathlib.Path(argv[1]).write_text(deck())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""The start-up bench's timing, and the writer of benches/startup.sp from it.

Run `python3 benches/startup_plan.py benches/startup.sp` after an edit;
tests/test_startup_bench.py fails while the committed deck differs.

The block starts powered down at the all-ones code, whose tank has the most
capacitance and the least R_eq, and EN rises at EDGE_NS. The run goes on in
chunks of CHUNK_NS and stops once the largest swing of a chunk is within
SETTLED of the chunk before, or after MOST_CHUNKS. The post script finds the
same chunks again and takes the time to 80 % of the last one's swing.
"""

import pathlib
import sys

import blockdeck

CODE = 255
EDGE_NS = 1.0
CHUNK_NS = 2.0
MOST_CHUNKS = 30
LEAST_CHUNKS = 3
SETTLED = 0.02
STEP_PS = 6


def deck():
    bits = " ".join("vdd" if CODE >> bit & 1 else "0" for bit in range(8))
    stop = EDGE_NS + CHUNK_NS * MOST_CHUNKS
    lines = [
        "WILO start-up from the enable edge",
        "",
        "* Written by benches/startup_plan.py, which is edited in place of this file.",
        f"* Code {CODE}; EN rises at {EDGE_NS:g} ns. The run stops once the largest swing of a {CHUNK_NS:g} ns",
        f"* chunk is within {SETTLED * 100:g} % of the chunk before, after at least {LEAST_CHUNKS} chunks and at most {MOST_CHUNKS}.",
        "* The platform's reference, a pmos mirror from its own supply, drives IBIAS. A charge of about a",
        "* tenth of the tank's kT/C noise starts the oscillation, which the symmetric schematic would",
        "* otherwise leave to the solver's rounding.",
        *blockdeck.enabled_block(bits, EDGE_NS),
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(outp) v(outn) v(en)",
        f"let chunk = {CHUNK_NS:g}e-9",
        f"let edge = {EDGE_NS:g}e-9",
        "let count = 1",
        "let until = edge + chunk",
        "let before = 0",
        "stop when time > $&until",
        f"tran {STEP_PS}p {stop:g}n 0 {STEP_PS}p",
        f"while count < {MOST_CHUNKS}",
        "  let from = until - chunk",
        "  let vd = v(outp) - v(outn)",
        "  meas tran high max vd from=$&from to=$&until",
        "  meas tran low min vd from=$&from to=$&until",
        "  let swing = high",
        "  if -low > high",
        "    let swing = -low",
        "  end",
        f"  if count >= {LEAST_CHUNKS} and abs(swing - before) <= {SETTLED:g}*swing and swing > 0",
        "    break",
        "  end",
        "  let before = swing",
        "  let count = count + 1",
        "  let until = until + chunk",
        "  delete all",
        "  stop when time > $&until",
        "  resume",
        "end",
        "delete all",
        "wrdata startup.txt v(outp) v(outn) v(en)",
        ".endc",
        "",
        ".end",
        ""]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: startup_plan.py DECK", file=sys.stderr)
        return 2
    pathlib.Path(argv[1]).write_text(deck())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""The start-up bench at ss and 0 C run to 121 ns, past the end of the boost, with its settle test off.

The bench stops once the swing settles, which happens while the boost
branch still conducts. This run shows whether the swing after the boost
ends is smaller than the plateau that the bench takes as final, which makes
the bench's 80 % point later, not earlier, than that of the true final swing.
"""

import argparse
import pathlib
import re
import sys
import tempfile

import corelib

sys.path.insert(0, str(corelib.ROOT / "benches"))
import startup_plan  # noqa: E402

CHUNKS = 60


def deck():
    startup_plan.MOST_CHUNKS = CHUNKS
    startup_plan.SETTLED = -1.0
    text = startup_plan.deck()
    tech = corelib.kit()
    netlist = corelib.ROOT / "build" / "netlist" / "wilo_osc.spice"
    cells = [corelib.block(netlist, name) for name in ("wilo_coil", *corelib.BANK_CELLS, "wilo_bank", "wilo_osc")]
    head = ["* start-up at ss and 0 C, settle test off",
            f".lib {tech / 'models' / 'cornerMOSlv.lib'} mos_ss",
            f".lib {tech / 'models' / 'cornerMOShv.lib'} mos_ss",
            f".lib {tech / 'models' / 'cornerCAP.lib'} cap_wcs",
            f".include {corelib.ROOT / 'build' / 'models' / 'inductor2.spice'}",
            *cells, ".temp 0", ".param vdd=1.2"]
    return "\n".join(head) + "\n" + text.split("\n", 1)[1]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the start-up bench at ss and 0 C past the end of the boost.")
    parser.add_argument("--report", help="Markdown file to write the table to")
    options = parser.parse_args(argv)
    folder = pathlib.Path(tempfile.mkdtemp(prefix="startup-plateau-"))
    log = corelib.spicekit.run(deck(), folder, timeout=3600)
    peaks = [(float(at) * 1e9, float(value)) for value, at in
             re.findall(r"^high\s*=\s*(\S+)\s+at=\s*(\S+)", log, re.M)]
    if len(peaks) < CHUNKS - 1:
        raise corelib.CoreError(f"only {len(peaks)} chunk peaks in {folder}")
    lines = ["| Chunk ends (ns) | Largest swing (V) |", "|---|---|"]
    for index, (at, value) in enumerate(peaks):
        if index % 5 == 4:
            lines.append(f"| {startup_plan.EDGE_NS + (index + 1) * startup_plan.CHUNK_NS:g} | {value:.4f} |")
    text = "\n".join(lines)
    print(text)
    if options.report:
        heading = ["# Start-up past the boost", "",
                   "Written by studies/core/startup_plateau.py, which is edited in place of this file. The deck of",
                   "benches/startup.sp runs on the schematic of wilo_osc at ss and 0 C for 60 chunks, with its settle",
                   "test off, so that it goes on past the end of the boost. Each row gives the largest differential",
                   "swing of the chunk that ends there.", ""]
        pathlib.Path(options.report).write_text("\n".join(heading) + "\n" + text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())

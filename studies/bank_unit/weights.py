"""Weight of each bit of wilo_bank and the step at each carry, on the schematic and on the extraction.

An AC run at 2.44 GHz of banks at code 0, 255, each single bit and each
code 2^k - 1, every one driven differentially around 0.6 V as in the bank
bench. A bit's weight is its capacitance over code 0 in steps of the mean
step (C(255) - C(0)) / 255, and the carry into bit k is C(2^k) - C(2^k - 1)
in the same steps. The tuning step at a carry is about that many of the
band's mean steps, 2.3 to 2.9 MHz over the corners, so a carry above
about 1.4 steps misses code_step at ss.
"""

import argparse
import pathlib
import re
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "models"))
import spicekit  # noqa: E402

CODES = [0, 255] + [1 << k for k in range(8)] + [(1 << k) - 1 for k in range(2, 8)]
PASSIVES = {"tt": "typ", "ss": "wcs", "ff": "bcs"}
CORNERS = (("tt", 27), ("ss", 85), ("ff", 0))
VIEWS = {"schematic": ROOT / "build" / "netlist" / "wilo_bank.spice",
         "extracted": ROOT / "build" / "extracted" / "wilo_bank.spice"}


def deck(view, corner, temperature):
    tech = spicekit.kit()
    netlist = VIEWS[view]
    if not netlist.is_file():
        raise SystemExit(f"weights: no netlist at {netlist}; run make")
    lines = [f"* wilo_bank weights, {view}, {corner}, {temperature} C",
             f".lib {tech / 'models' / 'cornerMOSlv.lib'} mos_{corner}",
             f".lib {tech / 'models' / 'cornerMOShv.lib'} mos_{corner}",
             f".lib {tech / 'models' / 'cornerCAP.lib'} cap_{PASSIVES[corner]}",
             f".lib {tech / 'models' / 'cornerRES.lib'} res_{PASSIVES[corner]}",
             f".include {netlist}"]
    if view == "schematic":
        lines += [f".include {ROOT / 'build' / 'netlist' / f'wilo_bank_w{w}.spice'}" for w in (1, 2, 4, 8, 16, 32)]
    lines += [f".temp {temperature}", "VDD vdd 0 1.2", "VPD pd 0 0.6", "VND nd 0 0.6"]
    for code in CODES:
        bits = " ".join("vdd" if code >> k & 1 else "0" for k in range(8))
        lines += [f"X{code} {bits} p{code} n{code} vdd 0 wilo_bank",
                  f"VP{code} p{code} pd dc 0 ac 0.5", f"VN{code} n{code} nd dc 0 ac -0.5"]
    lines += [".control", "set num_threads=1", "ac lin 1 2.44e9 2.44e9", "let omega = 2*pi*2.44e9"]
    for code in CODES:
        lines += [f"let c{code} = imag(-i(vp{code}))/omega*1e15", f"echo c{code}_ff = $&c{code}"]
    return "\n".join(lines + [".endc", ".end", ""])


def weights(view, corner, temperature, base):
    folder = base / f"{view}_{corner}_{temperature}"
    output = spicekit.run(deck(view, corner, temperature), folder, timeout=900)
    found = {int(k): float(v) for k, v in re.findall(r"^c(\d+)_ff = (\S+)", output, re.M)}
    if sorted(found) != sorted(CODES):
        raise SystemExit(f"weights: the {view} run at {corner} printed codes {sorted(found)}")
    return reduce(found)


def reduce(found):
    """The mean step in fF, each bit's weight and the carry into each bit from D1 on, in mean steps."""
    lsb = (found[255] - found[0]) / 255
    if lsb <= 0:
        raise ValueError(f"the all-ones code holds {found[255]} fF against {found[0]} fF at code 0")
    bits = [(found[1 << k] - found[0]) / lsb for k in range(8)]
    carries = [(found[1 << k] - found[(1 << k) - 1]) / lsb for k in range(1, 8)]
    return lsb, bits, carries


def main(argv=None):
    parser = argparse.ArgumentParser(description="Per-bit weights and carries of wilo_bank.")
    parser.add_argument("--report", help="Markdown file to write the tables to")
    options = parser.parse_args(argv)
    base = pathlib.Path(tempfile.mkdtemp(prefix="bank-weights-"))
    lines = ["| View | Corner | Mean step (fF) | " + " | ".join(f"D{k}" for k in range(8)) + " | "
             + " | ".join(f"carry D{k}" for k in range(1, 8)) + " |",
             "|---|---|---|" + "---|" * 15]
    for view in VIEWS:
        for corner, temperature in CORNERS:
            lsb, bits, carries = weights(view, corner, temperature, base)
            lines.append(f"| {view} | {corner}, {temperature} C | {lsb:.4f} | " + " | ".join(f"{b:.3f}" for b in bits)
                         + " | " + " | ".join(f"{c:.3f}" for c in carries) + " |")
    text = "\n".join(lines)
    print(text)
    if options.report:
        head = ["# Weights and carries of the bank", "",
                "Written by studies/bank_unit/weights.py, which is edited in place of this file. Weights and",
                "carries are in steps of the mean step (C(255) - C(0)) / 255, from an AC run at 2.44 GHz.", ""]
        pathlib.Path(options.report).write_text("\n".join(head) + "\n" + text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())

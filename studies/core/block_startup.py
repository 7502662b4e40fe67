"""Start-up of the whole block from its enable edge, at schematic level."""

import argparse
import concurrent.futures
import os
import pathlib
import re
import sys
import tempfile

import corelib

CASES = [(corner, temperature, code) for corner, temperature in
         (("tt", 27), ("ss", 0), ("ss", 85), ("ff", 0), ("ff", 85)) for code in (0, 255)]
REFERENCE_MA = 1.525
EDGE_NS = 5


def deck(corner, temperature, code):
    """wilo_osc with the lumped bank, IBIAS from a pmos mirror of the platform, EN rising at EDGE_NS."""
    tech = corelib.kit()
    block = corelib.block(corelib.ROOT / "build" / "netlist" / "wilo_osc.spice", "wilo_osc")
    core = corelib.deck(corner, temperature, code)
    coil = re.search(r"^\.subckt wilo_coil .*?^\.ends", core, re.M | re.S).group(0)
    bits = " ".join("vdd" if code >> k & 1 else "0" for k in range(8))
    return "\n".join([
        f"* wilo_osc start-up at {corner}, {temperature} C, code {code}",
        f".lib {tech / 'models' / 'cornerMOSlv.lib'} mos_{corner}",
        f".lib {tech / 'models' / 'cornerMOShv.lib'} mos_{corner}",
        f".lib {tech / 'models' / 'cornerCAP.lib'} cap_{corelib.PASSIVES[corner]}",
        f".include {corelib.ROOT / 'build' / 'models' / 'inductor2.spice'}",
        f".include {corelib.ROOT / 'build' / 'models' / 'wilo_bank_lumped.spice'}",
        coil, block,
        f".temp {temperature}",
        "VDD vdd 0 1.2",
        "VDDP vddp 0 1.2",
        f"IREF rg 0 {REFERENCE_MA}m",
        "XRD rg rg vddp vddp sg13_lv_pmos w=100u l=0.5u ng=20 m=1",
        "XRM ibias rg vddp vddp sg13_lv_pmos w=100u l=0.5u ng=20 m=1",
        f"VEN en 0 pulse(0 1.2 {EDGE_NS}n 100p 100p 1 2)",
        f"XO vdd 0 en ibias {bits} outp outn wilo_osc",
        ".control",
        "set num_threads=1",
        "save v(outp) v(outn) i(vdd) v(xo.boost) v(ibias)",
        "tran 5p 200n 0 5p",
        "let vd = v(outp)-v(outn)",
        "meas tran amp max vd from=180n to=200n",
        "meas tran idd avg i(vdd) from=180n to=200n",
        "meas tran t80 when vd=0.8*amp rise=1",
        "meas tran boff when v(xo.boost)=0.6 fall=1",
        "meas tran vib avg v(ibias) from=180n to=200n",
        ".endc", ".end", ""])


def one(case, base):
    corner, temperature, code = case
    folder = base / f"{corner}{temperature}_{code}"
    log = corelib.spicekit.run(deck(corner, temperature, code), folder, timeout=900)
    found = dict(re.findall(r"^(amp|idd|t80|boff|vib)\s*=\s*(\S+)", log, re.M))
    if len(found) != 5:
        raise corelib.CoreError(f"the run in {folder} measured only {sorted(found)}")
    return case, {key: float(value) for key, value in found.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Start the block from EN at five corners and both code ends.")
    parser.add_argument("--report", help="Markdown file to write the table to")
    options = parser.parse_args(argv)
    base = pathlib.Path(tempfile.mkdtemp(prefix="block-startup-"))
    cores = int(os.environ.get("CORES", "2"))
    with concurrent.futures.ProcessPoolExecutor(max_workers=cores) as pool:
        results = list(pool.map(one, CASES, [base] * len(CASES)))
    lines = ["| Corner | Code | EN to 80 % (ns) | Amplitude (V) | Supply (mA) | Boost ends (ns after EN) | IBIAS (V) |",
             "|---|---|---|---|---|---|---|"]
    for (corner, temperature, code), f in results:
        lines.append(f"| {corner}, {temperature} C | {code} | {(f['t80'] * 1e9 - EDGE_NS):.1f} | {f['amp']:.3f} | "
                     f"{-f['idd'] * 1e3:.3f} | {(f['boff'] * 1e9 - EDGE_NS):.1f} | {f['vib']:.3f} |")
    text = "\n".join(lines)
    print(text)
    if options.report:
        heading = ["# Block start-up", "",
                   "Written by studies/core/block_startup.py, which is edited in place of this file. The schematic of",
                   "wilo_osc runs with the lumped view of the extracted bank, IBIAS driven by a pmos mirror of",
                   f"{REFERENCE_MA} mA from its own 1.2 V supply, and EN rising at {EDGE_NS} ns. The amplitude is the",
                   "largest differential swing over 180 to 200 ns, and the start-up time runs from the EN edge to the",
                   "first time the swing reaches 80 % of it. A preview at schematic level, not the sign-off's bench.", ""]
        pathlib.Path(options.report).write_text("\n".join(heading) + "\n" + text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())

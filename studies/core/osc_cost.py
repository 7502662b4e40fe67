"""Cost of a simulated nanosecond of the schematic of wilo_osc."""

import argparse
import pathlib
import re
import resource
import subprocess
import sys
import tempfile

import corelib

SHORT_NS = 10
LONG_NS = 30
STEP_PS = 6
CODES = {"code 0": "0", "code 255": "vdd"}
REFERENCE_MA = 1.525
MOS = re.compile(r"\bsg13_(lv|hv)_(nmos|pmos)\b")
PASSIVES = {"cap_cmim", "inductor2", "rhigh", "rppd", "rsil"}


def subcircuits(text):
    """Body lines of every subcircuit of a netlist, by name."""
    found = {}
    for match in re.finditer(r"^\.subckt (\S+)[^\n]*\n(.*?)^\.ends", text, re.M | re.S):
        found[match.group(1).lower()] = [line.split() for line in match.group(2).splitlines()
                                         if line.strip() and not line.startswith("*")]
    return found


def count(cells, name, seen=()):
    """MOS instances and gate fingers under one subcircuit, through every level."""
    if name in seen:
        raise corelib.CoreError(f"the subcircuit {name} holds itself")
    if name not in cells:
        raise corelib.CoreError(f"no subcircuit {name} in the netlist")
    devices = fingers = 0
    for fields in cells[name]:
        if not fields[0].upper().startswith("X"):
            continue
        model = [field for field in fields[1:] if "=" not in field][-1]
        values = dict(field.split("=", 1) for field in fields if "=" in field)
        copies = int(float(values.get("m", "1")))
        if model.lower() in PASSIVES:
            continue
        if MOS.match(model):
            devices += copies
            fingers += copies * int(float(values.get("ng", "1")))
        else:
            inner = count(cells, model.lower(), seen + (name,))
            devices += copies * inner[0]
            fingers += copies * inner[1]
    return devices, fingers


def deck(code, stop_ns):
    bits = " ".join([code] * 8)
    return "\n".join([
        *corelib.block_head("wilo_osc from EN at one code, tt and 27 C", REFERENCE_MA),
        "VEN en 0 pwl(0 0 1n 0 1.1n 1.2)",
        "IKICK outn outp pulse(0 50n 1.1n 10p 10p 100p 1)",
        f"XOSC vdd 0 en ibias {bits} outp outn wilo_osc",
        ".control",
        "set num_threads=1",
        f"tran {STEP_PS}p {stop_ns}n 0 {STEP_PS}p",
        "meas tran swing pp v(outp) from=" + f"{stop_ns - 2}n to={stop_ns}n",
        ".endc",
        ".end"])


def cpu_seconds(code, stop_ns):
    """Processor time of one ngspice run of the deck, on one thread."""
    folder = pathlib.Path(tempfile.mkdtemp(prefix="osc-cost-"))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = corelib.spicekit.run(deck(code, stop_ns), folder, timeout=3600)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if not re.search(r"^swing\s*=", log, re.M):
        raise corelib.CoreError(f"the run in {folder} printed no swing")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the processor time of a simulated nanosecond of wilo_osc.")
    parser.add_argument("--report", help="Markdown file to write the table to")
    options = parser.parse_args(argv)
    try:
        cells = subcircuits((corelib.ROOT / "build" / "netlist" / "wilo_osc.spice").read_text())
        devices, fingers = count(cells, "wilo_osc")
        bank = count(cells, "wilo_bank")
        extracted = corelib.ROOT / "build" / "extracted" / "wilo_bank.spice"
        drawn = len([line for line in extracted.read_text().splitlines() if MOS.search(line)])
        print(f"osc cost: wilo_osc holds {devices} MOS devices with {fingers} gate fingers, the bank {bank[0]} "
              f"with {bank[1]}; the extracted bank {drawn}")
        rows = []
        for name, code in CODES.items():
            short = cpu_seconds(code, SHORT_NS)
            long = cpu_seconds(code, LONG_NS)
            cost = (long - short) / (LONG_NS - SHORT_NS)
            print(f"osc cost: {name}: {short:.1f} s for {SHORT_NS} ns, {long:.1f} s for {LONG_NS} ns, "
                  f"{cost:.3f} s a nanosecond")
            rows.append((name, short, long, cost))
    except (corelib.CoreError, corelib.spicekit.KitError, OSError) as problem:
        print(f"osc cost: {problem}", file=sys.stderr)
        return 1
    if options.report:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
        lines = ["# Cost of a simulated nanosecond", "",
                 f"Written by studies/core/osc_cost.py, which is edited in place of this file, at commit {commit or 'unknown'}.",
                 "Each run is a transient of the schematic of wilo_osc at tt and 27 C from the EN edge at one code, on one",
                 f"thread with a time step of {STEP_PS} ps. The cost of a nanosecond is the processor time of a run of "
                 f"{LONG_NS} ns less that of a run of {SHORT_NS} ns, over the {LONG_NS - SHORT_NS} ns between them, so the "
                 "operating point and the set-up drop out.", "",
                 f"The schematic holds {devices} MOS devices with {fingers} gate fingers, of which the bank holds "
                 f"{bank[0]} with {bank[1]} fingers. The sign-off's extraction of wilo_bank holds {drawn} MOS devices, one "
                 "for each gate finger.", "",
                 f"| Code | Processor time, {SHORT_NS} ns (s) | Processor time, {LONG_NS} ns (s) | Cost of a nanosecond (s) |",
                 "|---|---|---|---|"]
        lines += [f"| {name} | {short:.1f} | {long:.1f} | {cost:.3f} |" for name, short, long, cost in rows]
        pathlib.Path(options.report).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())

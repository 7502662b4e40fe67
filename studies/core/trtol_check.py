"""The tuning bench against the solver's largest step and truncation tolerance, with its cost.

With any XSPICE 'A' part in a circuit, ngspice lowers the truncation
tolerance trtol of the whole circuit from its default of 7 to 1, unless the
control variable xtrtol sets it. The tuning bench's sequencer is such a part.
This study runs the tuning bench's own deck (benches/tuning_plan.py) on the
schematic of wilo_osc at ss and 0 C, where the code step is largest, once
for each setting of SETTINGS: a largest step in ps and a trtol, where a
trtol of 1 is what ngspice chooses by itself. Each run's figures come from
the bench's post script's measurement, and each is compared with the run at
the finest step: the error of the frequency difference between each pair of
neighbours in the code list, and that of the code_step figure. The cost is
the processor time of each ngspice run, one thread each.

Usage: python3 trtol_check.py [--report trtol_check.md]; CORES sets the runs side by side (default 3).
"""

import argparse
import concurrent.futures
import os
import pathlib
import re
import resource
import sys
import tempfile

import corelib
import tuning_plan
import tuning_post

CORNER = "ss"
TEMPERATURE = 0
# (largest step in ps, trtol); the first is the reference
SETTINGS = ((5, 7), (12.5, 1), (12.5, 7), (20, 7), (25, 7))
# The corner's model sections, as the sign-off chooses them for ss
SECTIONS = (("cornerMOSlv.lib", "mos_ss"), ("cornerMOShv.lib", "mos_ss"), ("cornerRES.lib", "res_wcs"),
            ("cornerCAP.lib", "cap_wcs"), ("cornerHBT.lib", "hbt_wcs"), ("cornerDIO.lib", "dio_ss"))


def deck(step_ps, trtol):
    """The tuning bench's deck with its own step and xtrtol lines set to these, at ss and 0 C."""
    text = tuning_plan.deck("tuning")
    lines = text.splitlines()
    control = [i for i, line in enumerate(lines) if line.startswith("tran ") or line.startswith("set xtrtol=")]
    if len(control) != 2:
        raise corelib.CoreError("the tuning deck no longer has one tran line and one xtrtol line")
    for i in control:
        if lines[i].startswith("tran "):
            parts = lines[i].split()
            lines[i] = f"tran {step_ps}p {parts[2]} 0 {step_ps}p"
        else:
            lines[i] = f"set xtrtol={trtol}"
    tech = corelib.kit()
    netlist = corelib.ROOT / "build" / "netlist" / "wilo_osc.spice"
    cells = [corelib.block(netlist, name) for name in ("wilo_coil", *corelib.BANK_CELLS, "wilo_bank", "wilo_osc")]
    head = [f"* the tuning bench at {CORNER}, {TEMPERATURE} C, a largest step of {step_ps} ps and trtol {trtol}",
            *(f".lib {tech / 'models' / name} {section}" for name, section in SECTIONS),
            f".include {corelib.ROOT / 'build' / 'models' / 'inductor2.spice'}",
            *cells,
            f".temp {TEMPERATURE}",
            ".param vdd=1.2"]
    body = "\n".join(lines[1:]).replace("$ROOT", str(corelib.ROOT))
    return "\n".join(head) + "\n" + body


def one(setting, base):
    step_ps, trtol = setting
    folder = base / f"step_{step_ps}_trtol_{trtol}"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        log = corelib.spicekit.run(deck(step_ps, trtol), folder, timeout=3600)
    except corelib.spicekit.KitError as problem:
        raise corelib.CoreError(str(problem)) from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    told = re.search(r"(?:Reducing|Override) trtol to (\S+) for xspice", log)
    if not told or float(told.group(1)) != trtol:
        raise corelib.CoreError(f"{folder}: ngspice did not run at trtol {trtol}")
    windows = tuning_post.measure_file(folder / tuning_plan.wave_name("nominal"), tuning_plan.CODES)
    return {"step_ps": step_ps, "trtol": trtol, "seconds": seconds, "windows": windows}


def frequencies(windows):
    """Each code's frequency in MHz; a dead or unreached code fails."""
    missing = [code for code, window in windows.items() if window is None]
    if missing:
        raise corelib.CoreError(f"codes {missing} are dead or were not reached")
    return {code: window["f_ghz"] * 1e3 for code, window in windows.items()}


def difference_error(run, reference):
    """The largest error in MHz, either sense, of the frequency difference between neighbours in the code list."""
    found, wanted = frequencies(run), frequencies(reference)
    if list(found) != list(wanted):
        raise corelib.CoreError("the two runs do not hold the same codes in the same order")
    codes = list(found)
    if len(codes) < 2:
        raise corelib.CoreError("a difference needs two codes")
    return max(abs((found[b] - found[a]) - (wanted[b] - wanted[a])) for a, b in zip(codes, codes[1:]))


def table(results):
    reference = results[0]
    lines = ["| Largest step (ps) | trtol | Processor time (s) | code_step (MHz) | Its error (MHz) "
             "| Largest error of a difference of neighbouring codes (MHz) | f of code 0 (GHz) |",
             "|---|---|---|---|---|---|---|"]
    step_ref = corelib.oscmeasure.tuning_figures(reference["windows"])["step_mhz"]
    for found in results:
        step = corelib.oscmeasure.tuning_figures(found["windows"])["step_mhz"]
        error = difference_error(found["windows"], reference["windows"])
        lines.append(f"| {found['step_ps']:g} | {found['trtol']:g} | {found['seconds']:.0f} | {step:.3f} "
                     f"| {step - step_ref:+.3f} | {error:.3f} | {found['windows'][0]['f_ghz']:.5f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="The tuning bench against its step and trtol, with its cost.")
    parser.add_argument("--report", help="Markdown file to write the table to")
    options = parser.parse_args(argv)
    base = pathlib.Path(tempfile.mkdtemp(prefix="trtol-check-"))
    with concurrent.futures.ProcessPoolExecutor(max_workers=int(os.environ.get("CORES", "3"))) as pool:
        results = list(pool.map(one, SETTINGS, [base] * len(SETTINGS)))
    text = table(results)
    print(text)
    if options.report:
        heading = ["# Time step, truncation tolerance and cost of the tuning bench", "",
                   "Written by studies/core/trtol_check.py, which is edited in place of this file. The tuning",
                   f"bench's deck on the schematic of wilo_osc at {CORNER} and {TEMPERATURE} C, each run with its own",
                   "largest step and trtol (a trtol of 1 is what ngspice sets by itself for a circuit with XSPICE",
                   "parts). Errors are against the first row, the finest step. The processor time is that of",
                   f"each ngspice run on one thread, {os.environ.get('CORES', '3')} runs side by side",
                   f"(`CORES={os.environ.get('CORES', '3')} python3 trtol_check.py --report {options.report}` in studies/core).", ""]
        pathlib.Path(options.report).write_text("\n".join(heading) + "\n" + text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())

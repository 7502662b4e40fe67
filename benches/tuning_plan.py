"""The tuning benches' codes and windows, and the writer of their two decks.

The decks and the post script take the plan from here. Run
`python3 benches/tuning_plan.py benches` after an edit;
tests/test_tuning_bench.py fails while a committed deck differs.

Each code runs as its own transient from the operating point with the code
held, a kick on the tank, and a window whose last part is measured, so each
figure is that of the first 1.6 ns after a start and not of the settled
oscillator, which runs about 13 MHz higher at code 0 at tt
(studies/core/code_switch.md).
"""

import pathlib
import sys

# Code 0, each single bit, the all-ones code and both sides of the carries of D5, D6 and D7
CODES = (0, 1, 2, 4, 8, 16, 31, 32, 63, 64, 127, 128, 255)
# The ends of the code range, for the loaded run and each end of the inductance tolerance
ENDS = (0, 255)
WINDOW_NS = 1.6         # from the kick to the end of each run
MEASURE_NS = 1.0        # the last part of each window, whose whole periods are measured
CHECK_NS = 1.2          # a first run whose swing over the 0.4 ns before this is under DEAD_PP_V ends the deck
DEAD_PP_V = 1.0
STEP_PS = 6             # largest time step; trapezoidal integration reads low by (wh)^2/12, 0.07 % at 2.45 GHz
LOAD_FF = 50            # on each tank node in the loaded run
LTOL = 0.05             # inductance tolerance of the coil's model
REFERENCE_MA = 1.525    # the platform's reference into IBIAS, the datasheet's nominal value
KICK_MA = 2             # for 0.11 ns across the tank at the start, about 0.4 V; an .ic on the tank
                        # instead made the operating point at ss and 0 C take minutes
RUNS = {"tuning": [("nominal", code) for code in CODES],
        "tuning_ends": [(variant, code) for variant in ("loaded", "l_high", "l_low") for code in ENDS]}
DEAD_MARK = "dead.txt"  # written in place of every later waveform when the first run is dead


def wave_name(variant, code):
    return f"{variant}_{code}.txt"


def one_run(variant, code, first):
    """Control lines that hold a code, run its window and write its waveform; a dead first run ends the deck."""
    lines = ["", f"* {variant}, code {code}"]
    lines += [f"alter vd{bit} dc={1.2 if code >> bit & 1 else 0:g}" for bit in range(8)]
    lines += [f"tran {STEP_PS}p {WINDOW_NS:g}n 0 {STEP_PS}p",
              f"wrdata {wave_name(variant, code)} v(outp) v(outn) i(vdd)"]
    if first:
        lines += ["* A dead first run ends the bench, and every figure takes its value over an empty set",
                  "let vd = v(outp) - v(outn)",
                  f"meas tran swing pp vd from={CHECK_NS - 0.4:g}n to={CHECK_NS:g}n",
                  f"if swing <= {DEAD_PP_V:g}",
                  "  let dead = 1",
                  f"  wrdata {DEAD_MARK} dead",
                  "  quit",
                  "end"]
    return lines + ["destroy all"]


def deck(bench):
    """The deck of the bench tuning (the code list) or tuning_ends (codes 0 and 255, loaded and at the tolerance's ends)."""
    if bench not in RUNS:
        raise ValueError(f"no bench {bench!r}; the benches are {', '.join(RUNS)}")
    if bench == "tuning":
        title = "WILO tuning: frequency, code step, band and supply current over a fixed list of codes"
        about = [f"* Codes {' '.join(map(str, CODES))}."]
    else:
        title = "WILO tuning at both ends of the code range, loaded and at both ends of the inductance tolerance"
        about = [f"* Codes {ENDS[0]} and {ENDS[1]} with {LOAD_FF} fF on each tank node, then unloaded with the",
                 f"* coil's inductance {LTOL * 100:g} % high and {LTOL * 100:g} % low."]
    lines = [
        title,
        "",
        "* Written by benches/tuning_plan.py, which is edited in place of this file.",
        *about,
        f"* Each code is held from the operating point for {WINDOW_NS:g} ns, of which the last {MEASURE_NS:g} ns are",
        "* measured. EN is high from the start, so the boost stays off, and a current pulse",
        "* across the tank starts the oscillation. The platform's reference, a pmos mirror",
        "* from its own supply, drives IBIAS.",
        "XOSC vdd 0 vdd ibias d0 d1 d2 d3 d4 d5 d6 d7 outp outn wilo_osc",
        "VDD vdd 0 {vdd}",
        "VDDP vddp 0 {vdd}",
        f"IREF rg 0 {REFERENCE_MA}m",
        "XRD rg rg vddp vddp sg13_lv_pmos w=100u l=0.5u ng=20 m=1",
        "XRM ibias rg vddp vddp sg13_lv_pmos w=100u l=0.5u ng=20 m=1",
        *[f"VD{bit} d{bit} 0 0" for bit in range(8)]]
    if bench == "tuning_ends":
        lines += [f"CLP outp 0 {LOAD_FF}f", f"CLN outn 0 {LOAD_FF}f"]
    lines += [
        f"IKICK outn outp pulse(0 {KICK_MA:g}m 10p 10p 10p 100p 1)",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(outp) v(outn) i(vdd)"]
    variant = None
    for index, (name, code) in enumerate(RUNS[bench]):
        if name != variant:
            if name == "l_high":
                lines += ["", "alter clp 1e-18", "alter cln 1e-18",
                          "let l_nominal = @l.xosc.xl.xl1.l1[inductance]",
                          f"let l_end = l_nominal*{1 + LTOL:g}",
                          "alter @l.xosc.xl.xl1.l1[inductance] = $&l_end"]
            elif name == "l_low":
                lines += ["", f"let l_end = l_nominal*{1 - LTOL:g}",
                          "alter @l.xosc.xl.xl1.l1[inductance] = $&l_end"]
            variant = name
        lines += one_run(name, code, index == 0)
    return "\n".join(lines + [".endc", "", ".end", ""])


def main(argv):
    if len(argv) != 2 or not pathlib.Path(argv[1]).is_dir():
        print("usage: tuning_plan.py FOLDER (writes tuning.sp and tuning_ends.sp there)", file=sys.stderr)
        return 2
    for bench in RUNS:
        (pathlib.Path(argv[1]) / f"{bench}.sp").write_text(deck(bench))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

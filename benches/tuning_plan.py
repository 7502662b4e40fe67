"""The tuning benches' codes and holds, and the writer of their decks and sequencer tables.

The decks, the post script and the tests take the plan from here. Run
`python3 benches/tuning_plan.py benches` after an edit; tests/test_tuning_bench.py
fails while a committed deck or table differs.

Each run starts powered down, with every switch node of the bank discharged,
and raises EN at EDGE_NS. A sequencer in the deck then steps the code through
a fixed list within the one run: a comparator on the tank's differential
voltage clocks a divider by DIVIDE, so that one clock is DIVIDE periods of the
oscillator, and a state machine read from a table holds each code for a fixed
count of clocks. The first code holds FIRST_CLOCKS clocks from EN. A later
code that turns bits off holds HOLD_CLOCKS, since the switch nodes of those
bits charge through their bias pmos, and one that only turns bits on holds
ON_CLOCKS, since its switches pull their nodes down at once. The last state
raises DONE, and the run stops there.
The post script measures the last WINDOW periods of each hold and the
WINDOW periods before them, and the difference of the two is the code's drift.
The sequencer, the comparator and the code's drivers are ideal parts of the
bench, not of the block.

With any XSPICE 'A' part in a circuit, ngspice lowers the truncation
tolerance trtol of the whole circuit from its default of 7 to 1, and the
sequencer is such a part. The decks set the control variable xtrtol, which
overrides that, to TRTOL, the default under which the settling and start-up
benches run. At ss and 0 C and a largest step of 12.5 ps this costs about
30 % less processor time, and its frequency differences of neighbouring
codes lie closer to those of a run at 5 ps (the study Time step, truncation
tolerance and cost of the tuning bench).
"""

import pathlib
import sys

import blockdeck

# Code 0, each single bit, the all-ones code and both sides of the carries of D5, D6 and D7
CODES = (0, 1, 2, 4, 8, 16, 31, 32, 63, 64, 127, 128, 255)
# The ends of the code range, for the loaded run and each end of the inductance tolerance
ENDS = (0, 255)
BITS = 8
EDGE_NS = 1.0           # EN rises here, from a powered-down operating point
DIVIDE = 16             # periods of the oscillator per clock of the sequencer
FIRST_CLOCKS = 14       # the first code's hold from EN: the start-up, the boost and the bias settle in it
HOLD_CLOCKS = 9         # the hold of a later code that turns bits off, 144 periods: their switch nodes charge
ON_CLOCKS = 6           # the hold of a later code that only turns bits on, 96 periods: their nodes are pulled down
WINDOW = 32             # periods of each measured window; the drift compares the last two of a hold
LEAST_GHZ = 1.8         # the run's stop time is the whole plan at this frequency, past which a run has failed
STEP_PS = 12.5          # largest time step; the post undoes the trapezoidal rule's phase error (trapezoid)
TRTOL = 7               # ngspice's own truncation tolerance, which it would lower to 1 for the sequencer's parts
LOAD_FF = 50            # on each tank node in the loaded run
LTOL = 0.05             # inductance tolerance of the coil's model
COMPARATOR_V = 0.05     # the sequencer's comparator switches at plus and minus this differential voltage
RUNS = {"tuning": [("nominal", CODES)],
        "tuning_ends": [("loaded", ENDS), ("l_high", ENDS), ("l_low", ENDS)]}


def wave_name(variant):
    return f"{variant}.txt"


def table_name(bench):
    return f"{bench}.states"


def clocks(before, code):
    """Clocks of a later code's hold: ON_CLOCKS where it keeps every bit of the code before it, else HOLD_CLOCKS."""
    return ON_CLOCKS if before & code == before else HOLD_CLOCKS


def holds(codes):
    """Clocks of each code's hold, in the order of the list, each a count fixed by the plan."""
    if not codes:
        raise ValueError("a plan needs at least one code")
    for code in codes:
        if not (isinstance(code, int) and 0 <= code < 1 << BITS):
            raise ValueError(f"code {code!r} is not a whole number from 0 to {(1 << BITS) - 1}")
    return [(code, FIRST_CLOCKS if index == 0 else clocks(codes[index - 1], code)) for index, code in enumerate(codes)]


def states(codes):
    """The state machine's table: one state a clock, each driving its code's bits and a low DONE, then DONE high.

    Each line is 'state bit0 .. bit7 done input -> next', where the one
    input is tied high; the last state holds the last code and raises DONE.
    """
    lines = []
    number = 0
    for code, clocks in holds(codes):
        bits = " ".join("1s" if code >> bit & 1 else "0s" for bit in range(BITS))
        for _ in range(clocks):
            lines.append(f"{number} {bits} 0s 1 -> {number + 1}")
            number += 1
    lines.append(f"{number} {bits} 1s 1 -> {number}")
    return lines


def stop_ns(codes):
    """The run's upper bound: EN's edge and every hold at LEAST_GHZ, with one spare clock."""
    periods = DIVIDE * (sum(clocks for _, clocks in holds(codes)) + 1)
    return EDGE_NS + periods / LEAST_GHZ


def table(bench):
    """The text of a bench's sequencer table; every variant of a bench runs the same codes."""
    if bench not in RUNS:
        raise ValueError(f"no bench {bench!r}; the benches are {', '.join(RUNS)}")
    codes = RUNS[bench][0][1]
    head = [f"* Sequencer of the {bench} bench. Written by benches/tuning_plan.py, which is edited in place",
            "* of this file. Columns: state, D0 to D7, DONE, the input (tied high), and the next state.",
            f"* One state a clock of {DIVIDE} periods; codes {' '.join(map(str, codes))}."]
    return "\n".join(head + states(codes)) + "\n"


def one_run(bench, variant, codes):
    """Control lines that run one variant from EN to DONE and write its waveform."""
    return ["", f"* {variant}: codes {' '.join(map(str, codes))}",
            "reset",
            *variant_lines(variant),
            "save v(outp) v(outn) v(vdd) i(vdd) " + " ".join(f"v(d{bit})" for bit in range(BITS)) + " v(done)",
            "stop when v(done) > 0.5",
            f"tran {STEP_PS}p {stop_ns(codes):.6g}n 0 {STEP_PS}p",
            "let code = (" + " + ".join(f"{1 << bit}*v(d{bit})" for bit in range(BITS)) + ")/v(vdd)",
            f"wrdata {wave_name(variant)} v(outp) v(outn) i(vdd) code v(done)",
            "destroy all",
            "delete all"]


def variant_lines(variant):
    """The alter lines of a variant, after the reset that restores the deck's own values."""
    if variant in ("nominal", "loaded"):
        return [] if variant == "nominal" else [f"alter clp {LOAD_FF}f", f"alter cln {LOAD_FF}f"]
    if variant not in ("l_high", "l_low"):
        raise ValueError(f"no variant {variant!r}")
    factor = 1 + LTOL if variant == "l_high" else 1 - LTOL
    return ["let l_nominal = @l.xosc.xl.xl1.l1[inductance]",
            f"let l_end = l_nominal*{factor:g}",
            "alter @l.xosc.xl.xl1.l1[inductance] = $&l_end"]


def deck(bench):
    """The deck of the bench tuning (the code list) or tuning_ends (codes 0 and 255, loaded and at the tolerance's ends)."""
    if bench not in RUNS:
        raise ValueError(f"no bench {bench!r}; the benches are {', '.join(RUNS)}")
    if bench == "tuning":
        title = "WILO tuning: frequency, code step, band, supply current and drift over a fixed list of codes"
        about = [f"* Codes {' '.join(map(str, CODES))}, in one run from EN."]
    else:
        title = "WILO tuning at both ends of the code range, loaded and at both ends of the inductance tolerance"
        about = [f"* Codes {ENDS[0]} and {ENDS[1]} in one run from EN with {LOAD_FF} fF on each tank node, then in a run",
                 f"* each with the coil's inductance {LTOL * 100:g} % high and {LTOL * 100:g} % low."]
    bus = " ".join(f"q{bit}" for bit in range(BITS))
    lines = [
        title,
        "",
        "* Written by benches/tuning_plan.py, which is edited in place of this file.",
        *about,
        f"* EN rises at {EDGE_NS:g} ns from a powered-down operating point. A comparator on the tank clocks a",
        f"* divider by {DIVIDE}, whose clock steps a state machine through {table_name(bench)}: the first code",
        f"* holds {FIRST_CLOCKS * DIVIDE} periods, each later one {HOLD_CLOCKS * DIVIDE} where it turns bits off and {ON_CLOCKS * DIVIDE} where",
        "* it only turns bits on, and the run stops at the last state.",
        "* The platform's reference, a pmos mirror from its own supply, drives IBIAS.",
        *blockdeck.enabled_block("d0 d1 d2 d3 d4 d5 d6 d7", EDGE_NS)]
    if bench == "tuning_ends":
        lines += ["CLP outp 0 1e-18", "CLN outn 0 1e-18"]
    lines += [
        "* The sequencer",
        "ACMP [%vd(outp outn)] [tick] comparator",
        f".model comparator adc_bridge(in_low={-COMPARATOR_V:g} in_high={COMPARATOR_V:g})",
        "ADIV tick clock divider",
        f".model divider d_fdiv(div_factor={DIVIDE})",
        f"ASEQ [high] clock low [{bus} qdone] sequencer",
        f'.model sequencer d_state(state_file="$ROOT/benches/{table_name(bench)}" reset_state=0)',
        "AHIGH high tie_high",
        ".model tie_high d_pullup",
        "ALOW low tie_low",
        ".model tie_low d_pulldown",
        f"ADRV [{bus}] [d0 d1 d2 d3 d4 d5 d6 d7] driver",
        ".model driver dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)",
        "AFLAG [qdone] [done] flag",
        ".model flag dac_bridge(out_low=0 out_high=1 t_rise=50p t_fall=50p)",
        "",
        ".control",
        "set num_threads=1",
        f"set xtrtol={TRTOL}",
        "set wr_singlescale",
        "set wr_vecnames"]
    for variant, codes in RUNS[bench]:
        lines += one_run(bench, variant, codes)
    return "\n".join(lines + [".endc", "", ".end", ""])


def main(argv):
    if len(argv) != 2 or not pathlib.Path(argv[1]).is_dir():
        print("usage: tuning_plan.py FOLDER (writes the tuning decks and their sequencer tables there)", file=sys.stderr)
        return 2
    for bench in RUNS:
        (pathlib.Path(argv[1]) / f"{bench}.sp").write_text(deck(bench))
        (pathlib.Path(argv[1]) / table_name(bench)).write_text(table(bench))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

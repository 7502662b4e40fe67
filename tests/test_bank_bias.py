"""The bank bias bench's measurement, on switch nodes of known settling and on one cell at the kit's models."""

import math
import sys

import numpy
import pytest

from wilo_tools import ROOT, assert_refused, figures, netlist, ngspice_models, printed, run_ngspice, run_post

sys.path.insert(0, str(ROOT / "benches"))
import bank_bias_post  # noqa: E402
import oscmeasure  # noqa: E402

POST = ROOT / "benches" / "bank_bias_post.py"
DECK = ROOT / "benches" / "bank_bias.sp"
EDGE = 5e-9
OMEGA = 2 * math.pi * bank_bias_post.FREQUENCY
LIMIT_NS = 20.0


def settling(tau_ns, final=1.1):
    """Mean of a switch node that rises from 0 V to final with the time constant tau_ns after the edge."""
    return lambda since: numpy.where(since > 0, final * (1 - numpy.exp(-since / (tau_ns * 1e-9))), 0.0)


def ramp(volts_per_ns):
    return lambda since: numpy.where(since > 0, volts_per_ns * since * 1e9, 0.0)


def write_wave(folder, d0=(4.0, 4.0), segment=(9.0, 9.0), stop=120e-9, swing=0.35, drop=None):
    """Bits D0 and D5 falling at 5 ns and the switch nodes of both cells, as the deck's wrdata writes them.

    Each node is its mean (a time constant in ns, or a function of the time
    since the edge) plus the tank's swing, A in phase with P and B in
    antiphase. Steps of 3 and 7 ps alternate, as ngspice's steps are not
    uniform either.
    """
    times = numpy.cumsum(numpy.tile([3e-12, 7e-12], int(stop / 10e-12) + 1))
    times = numpy.concatenate([[0.0], times[times <= stop]])
    since = times - EDGE
    bit = numpy.interp(times, [0, EDGE, EDGE + 1e-10, stop], [1.2, 1.2, 0.0, 0.0])
    carrier = swing * numpy.sin(OMEGA * times)
    columns = {"time": times, "v(d0)": bit, "v(d5)": bit}
    for prefix, (a, b) in (("d0", d0), ("segment", segment)):
        for side, mean, sign in (("a", a, 1), ("b", b, -1)):
            shape = mean if callable(mean) else settling(mean)
            columns[f"{prefix}_{side}"] = shape(since) + sign * carrier
    if drop:
        del columns[drop]
    header = " " + " ".join(f"{name:<15}" for name in columns)
    numpy.savetxt(folder / bank_bias_post.WAVE, numpy.column_stack(list(columns.values())), fmt=" %.8e",
                  delimiter="", header=header, comments="")
    return folder


def post(folder):
    result = run_post(POST, folder)
    assert result.returncode == 0, result.stderr
    return {name: values[0] for name, values in figures(result.stdout).items()}


def subfolder(base, name):
    folder = base / name
    folder.mkdir()
    return folder


def test_deck_writes_the_columns_that_the_measurement_reads():
    line = next(line for line in DECK.read_text().splitlines() if line.startswith("wrdata "))
    assert line.split()[1] == bank_bias_post.WAVE
    assert sorted(line.split()[2:]) == sorted(bank_bias_post.NAMES[1:])


@pytest.mark.parametrize("d0, segment", [((4.0, 3.0), (6.0, 9.0)), ((9.0, 6.0), (3.0, 4.0))])
def test_the_worse_node_and_the_worse_cell_are_printed(tmp_path, d0, segment):
    found = post(write_wave(tmp_path, d0=d0, segment=segment))
    print(f"tau {found['tau_d0_ns']:.4f} and {found['tau_seg_ns']:.4f} ns against {max(d0)} and {max(segment)}")

    # An exponential reads its own time constant, both from 1/e and in the tail
    assert found["tau_d0_ns"] == pytest.approx(max(d0), rel=2e-3)
    assert found["tau_seg_ns"] == pytest.approx(max(segment), rel=2e-3)
    assert found["tail_d0_ns"] == pytest.approx(max(d0), rel=2e-3)
    assert found["tail_seg_ns"] == pytest.approx(max(segment), rel=2e-3)
    assert found["settle_ns"] == max(found["tau_d0_ns"], found["tau_seg_ns"])
    assert found["settle_ns"] == pytest.approx(9.0, rel=2e-3)
    assert found["drift_mv"] < 0.01


@pytest.mark.parametrize("tau_ns, meets", [(19.5, True), (20.5, False)])
def test_settling_on_either_side_of_the_limit(tmp_path, tau_ns, meets):
    found = post(write_wave(tmp_path, segment=(tau_ns, tau_ns)))
    print(f"settle_ns {found['settle_ns']:.4f} for {tau_ns} ns, drift {found['drift_mv']:.4f} mV")
    assert found["settle_ns"] == pytest.approx(tau_ns, abs=0.3)
    assert (found["settle_ns"] <= LIMIT_NS) is meets


def test_a_node_that_never_settles_fails(tmp_path):
    found = post(write_wave(tmp_path, segment=(ramp(0.01), 9.0)))
    assert found["tau_seg_ns"] == bank_bias_post.UNSETTLED
    assert found["settle_ns"] == bank_bias_post.UNSETTLED
    assert found["tau_d0_ns"] == pytest.approx(4.0, rel=2e-3)
    assert found["drift_mv"] > 1.0


def test_missing_garbled_and_short_runs_fail(tmp_path):
    assert_refused(run_post(POST, tmp_path), "no waveform at")
    assert_refused(run_post(POST, None), "SIGNOFF_DIR is not set")
    assert_refused(run_post(POST, write_wave(subfolder(tmp_path, "column"), drop="segment_b")), "lacks segment_b")
    assert_refused(run_post(POST, write_wave(subfolder(tmp_path, "short"), stop=12e-9)), "whole periods")

    # Garble one value
    path = write_wave(subfolder(tmp_path, "garbled")) / bank_bias_post.WAVE
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e-0", "e-0x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_refused(run_post(POST, path.parent), "which is not a number")

    # Hold the bits high throughout
    path = write_wave(subfolder(tmp_path, "edgeless")) / bank_bias_post.WAVE
    lines = path.read_text().splitlines()
    held = [" ".join(row.split()[:1] + ["1.2", "1.2"] + row.split()[3:]) for row in lines[1:]]
    path.write_text("\n".join(lines[:1] + held) + "\n")
    assert_refused(run_post(POST, path.parent), "never falls")


def hand_cell_deck():
    """The schematic of the weight-1 cell turning off under the swing, two held off with a small current into each switch node,
    and AC runs of the node, the plate and the cell."""
    models = ngspice_models() / "models"
    return [f".lib {models / 'cornerMOShv.lib'} mos_tt",
            f".lib {models / 'cornerCAP.lib'} cap_typ",
            "VDD vdd 0 {vdd}",
            "VP p 0 sin(0.6 0.5 2.44g 0 0 0)",
            "VN n 0 sin(0.6 0.5 2.44g 0 0 180)",
            "VG g 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)",
            "XOFF p n g vdd 0 wilo_bank_w1",
            "XUP p n 0 vdd 0 wilo_bank_w1",
            "IUPA vdd xup.a 10n",
            "IUPB vdd xup.b 10n",
            "XDOWN p n 0 vdd 0 wilo_bank_w1",
            "IDOWNA xdown.a vdd 10n",
            "IDOWNB xdown.b vdd 10n",
            "XNODE pn nn 0 vdd 0 wilo_bank_w1",
            "VPN pn 0 0.6",
            "VNN nn 0 0.6",
            "INODEA 0 xnode.a dc 0 ac 1",
            "INODEB 0 xnode.b dc 0 ac 1",
            "XPLATE pc 0 cap_cmim w=1.7u l=1.7u",
            "VPC pc 0 dc 0.6 ac 1",
            "XCELL pq nq 0 vdd 0 wilo_bank_w1",
            "VPQ pq pd dc 0 ac 0.5",
            "VNQ nq nd dc 0 ac -0.5",
            "VPD pd 0 0.6",
            "VND nd 0 0.6",
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            "tran 5p 60n 0 5p",
            "wrdata hand.txt v(g) v(xoff.a) v(xoff.b) v(xup.a) v(xdown.a)",
            "op",
            "let gds = @n.xnode.xmpa.nsg13_hv_pmos[gds]",
            "echo gds = $&gds",
            "ac lin 1 2.44e9 2.44e9",
            "let omega = 2*pi*2.44e9",
            "let c_node = imag(1/v(xnode.a))/omega",
            "let c_plate = imag(-i(vpc))/omega",
            "let q_off = imag(-i(vpq))/real(-i(vpq))",
            "echo c_node = $&c_node",
            "echo c_plate = $&c_plate",
            "echo q_off = $&q_off",
            ".endc",
            ".end"]


def within(found, hand, factor=1.5):
    return 1 / factor <= found / hand <= factor


def test_one_cell_against_r_times_c(tmp_path):
    """The tail and the off-state Q of one weight-1 cell at tt and 27 C against its R and C.

    The swing rectifies in the pmos, so the node's mean settles about 90 mV
    below VDD, where the mean current changes less with the mean voltage than
    at the quiet operating point. R is therefore taken from the shift of the
    settled mean under a 10 nA step, with the swing applied. The off-state Q
    of a plate C_p in series with a node of C_j and R is omega R C_j (1 +
    C_j / C_p), which is 2 omega R C_j only where C_p equals C_j.
    """
    print("one weight-1 cell at tt and 27 C, schematic level")
    log = run_ngspice("bank bias hand check", hand_cell_deck(), [netlist("wilo_bank_w1")], tmp_path)
    found = {name: printed(log, name)[0] for name in ("gds", "c_node", "c_plate", "q_off")}
    names = ("time", "v(g)", "v(xoff.a)", "v(xoff.b)", "v(xup.a)", "v(xdown.a)")
    columns = {name: numpy.array(values) for name, values in oscmeasure.read_wave(tmp_path / "hand.txt", names).items()}
    times = columns["time"]
    edge = bank_bias_post.off_edge(times, columns["v(g)"])

    # Measure the tail as the bench does
    tails = [bank_bias_post.settling(bank_bias_post.period_means(times, columns[node], edge))[1]
             for node in ("v(xoff.a)", "v(xoff.b)")]
    tail = max(tails)

    # Take R from the current step and from the quiet operating point
    up, down = (bank_bias_post.period_means(times, columns[node], edge)[-10:].mean()
                for node in ("v(xup.a)", "v(xdown.a)"))
    resistance = (up - down) / 20e-9
    quiet = 1 / found["gds"]
    capacitance = found["c_node"]
    junction = capacitance - found["c_plate"]
    print(f"tail {tail * 1e9:.3f} ns, R {resistance / 1e3:.1f} kohm under the swing and {quiet / 1e3:.1f} kohm "
          f"quiet, C {capacitance * 1e15:.3f} fF, so R C {resistance * capacitance * 1e9:.3f} ns and "
          f"{quiet * capacitance * 1e9:.3f} ns")
    assert within(tail, resistance * capacitance)

    # Compare the off-state Q at the quiet operating point
    hand_q = OMEGA * quiet * junction * (1 + junction / found["c_plate"])
    print(f"q_off {found['q_off']:.3f} against {hand_q:.3f} by hand, C_j {junction * 1e15:.3f} fF, "
          f"plate {found['c_plate'] * 1e15:.3f} fF, 2 omega R C_j {2 * OMEGA * quiet * junction:.3f}")
    assert within(found["q_off"], hand_q)

"""The settling bench's deck and measurement, on sine waves whose frequency settles at known times."""

import math
import sys

import numpy
import pytest

from wilo_tools import ROOT, assert_refused, figures, run_post

sys.path.insert(0, str(ROOT / "benches"))
import oscmeasure  # noqa: E402
import settling_plan  # noqa: E402
from wrdata import BenchError  # noqa: E402

POST = ROOT / "benches" / "settling_post.py"
SAMPLE_S = 10e-12
STEP_S = SAMPLE_S
EDGE_S = (settling_plan.EDGE_NS + 0.05) * 1e-9
STOP_S = (settling_plan.EDGE_NS + 0.2 + settling_plan.RUN_NS) * 1e-9


def solver_reads(f_hz):
    """The frequency that a trapezoidal run at the samples' step prints for a linear tank at f_hz, which the post undoes."""
    return math.atan(math.pi * f_hz * STEP_S) / (math.pi * STEP_S)


def run(f_ghz=2.5, offset_mhz=0.0, until_ns=0.0, gap=None, stop=STOP_S):
    """Time, OUTP - OUTN and EN of a run whose frequency is offset_mhz high until until_ns after the edge.

    gap = (from_ns, to_ns) after the edge holds the tank still there.
    """
    times = numpy.arange(0.0, stop, SAMPLE_S)
    after = (times - EDGE_S) * 1e9
    f = numpy.where(after < until_ns, f_ghz * 1e9 + offset_mhz * 1e6, f_ghz * 1e9)
    reads = numpy.arctan(numpy.pi * f * STEP_S) / (numpy.pi * STEP_S)
    phase = 2 * math.pi * numpy.cumsum(reads) * SAMPLE_S
    swing = numpy.where(after > 0, 0.5, 0.0)
    if gap:
        swing = numpy.where((after >= gap[0]) & (after < gap[1]), 0.0, swing)
    enable = numpy.where(times >= EDGE_S, 1.2, 0.0)
    return times, swing * numpy.sin(phase), enable


def write(path, times, differential, enable):
    lines = [" time v(outp) v(outn) v(en)"]
    lines += [f" {t:.10e} {0.6 + d / 2:.10e} {0.6 - d / 2:.10e} {e:.4e}" for t, d, e in zip(times, differential, enable)]
    path.write_text("\n".join(lines) + "\n")
    return path


def error(times, differential):
    return oscmeasure.settle_error(list(times), list(differential), EDGE_S, settling_plan.AFTER_NS * 1e-9,
                                   settling_plan.WINDOW, settling_plan.FINAL)


def post(folder):
    result = run_post(POST, folder)
    assert result.returncode == 0, result.stderr
    return {name: values[0] for name, values in figures(result.stdout).items()}


def test_committed_deck_matches_the_plan():
    assert (ROOT / "benches" / "settling.sp").read_text() == settling_plan.deck(), \
        "benches/settling.sp differs; run settling_plan.py benches/settling.sp"


def test_the_run_reaches_the_rows_span():
    assert settling_plan.RUN_NS >= 500 and settling_plan.AFTER_NS == 300
    assert "tran" in settling_plan.deck() and f"{settling_plan.EDGE_NS + 0.2 + settling_plan.RUN_NS:g}n" in settling_plan.deck()


def test_a_settled_run_against_hand():
    # Offset 0.7 MHz over the whole run but the last 80 ns: every window from 300 ns on reads 0.7 MHz
    # above the final mean, by hand, and the final mean is the run's own 2.5 GHz
    times, differential, _ = run(offset_mhz=0.7, until_ns=420.0)
    worst, settled = error(times, differential)
    assert settled == pytest.approx(2.5, abs=1e-5)
    assert worst == pytest.approx(0.7, abs=0.02)


def test_a_frequency_that_settles_just_after_300_ns():
    # 3 MHz high until just before or just after 300 ns; the first judged window starts at 300 ns or later
    early, _ = error(*run(offset_mhz=3.0, until_ns=295.0)[:2])
    late, _ = error(*run(offset_mhz=3.0, until_ns=310.0)[:2])
    assert early < 0.01
    assert late > 1.0


def test_a_gap_without_crossings_fails():
    worst, _ = error(*run(gap=(350.0, 352.0))[:2])
    assert worst > 1.0
    worst, _ = error(*run(gap=(0.0, 480.0))[:2])
    assert worst == oscmeasure.EMPTY["settle_error_mhz"]


def test_the_worse_of_two_codes_in_both_orders(tmp_path):
    for first, second in ((0.2, 0.6), (0.6, 0.2)):
        folder = tmp_path / f"{first}"
        folder.mkdir()
        for code, offset in zip(settling_plan.CODES, (first, second)):
            write(folder / settling_plan.wave_name(code), *run(offset_mhz=offset, until_ns=420.0))
        found = post(folder)
        assert found["settle_error_mhz"] == pytest.approx(0.6, abs=0.02)
        assert found[f"settle_error_code{settling_plan.CODES[0]}_mhz"] == pytest.approx(first, abs=0.02)


def test_missing_short_edgeless_and_garbled_runs_fail(tmp_path):
    assert_refused(run_post(POST, tmp_path), "no waveform at")
    write(tmp_path / settling_plan.wave_name(settling_plan.CODES[0]), *run())
    write(tmp_path / settling_plan.wave_name(settling_plan.CODES[1]), *run(stop=400e-9))
    assert_refused(run_post(POST, tmp_path), "short of the run's")
    times, differential, enable = run()
    write(tmp_path / settling_plan.wave_name(settling_plan.CODES[1]), times, differential, enable * 0)
    assert_refused(run_post(POST, tmp_path), "EN never rises")
    path = write(tmp_path / settling_plan.wave_name(settling_plan.CODES[1]), times, differential, enable)
    path.write_text(path.read_text().replace("e-01", "e-0x", 1))
    assert_refused(run_post(POST, tmp_path), "which is not a number")
    assert_refused(run_post(POST, None), "SIGNOFF_DIR is not set")


def test_a_span_outside_the_run_is_refused():
    times, differential, _ = run(stop=200e-9)
    with pytest.raises(BenchError, match="outside the run"):
        error(times, differential)

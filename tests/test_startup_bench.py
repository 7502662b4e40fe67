"""The start-up bench's deck and measurement, on growing sine waves of known envelope and on a recorded run."""

import math
import sys

import pytest

from wilo_tools import ROOT, assert_refused, figures, run_post

sys.path.insert(0, str(ROOT / "benches"))
import oscmeasure  # noqa: E402
import startup_plan  # noqa: E402

POST = ROOT / "benches" / "startup_post.py"
FIXTURES = ROOT / "tests" / "fixtures" / "startup"


def write_wave(folder, delay_ns, tau_ns, stop_ns, amplitude=0.5, frequency=2.5e9, step=5e-12, droop=0.0):
    """OUTP and OUTN in antiphase around 0.6 V, with a swing that grows as 1 - exp(-t/tau) from delay_ns after
    the enable edge, and EN rising at the plan's edge; droop lowers the swing by that fraction per ns."""
    edge = startup_plan.EDGE_NS * 1e-9
    lines = [" time v(outp) v(outn) v(en)"]
    for n in range(int(round(stop_ns * 1e-9 / step)) + 1):
        t = n * step
        since = t - edge - delay_ns * 1e-9
        envelope = amplitude * (1 - math.exp(-since / (tau_ns * 1e-9))) if since > 0 else 0.0
        envelope *= 1 - droop * max(0.0, t - edge) * 1e9
        swing = envelope * math.sin(2 * math.pi * frequency * t) if frequency else envelope
        enable = 0.0 if t <= edge else min(1.2, (t - edge) / 1e-10 * 1.2)
        lines.append(f" {t:.10e} {0.6 + swing:.10e} {0.6 - swing:.10e} {enable:.10e}")
    (folder / "startup.txt").write_text("\n".join(lines) + "\n")
    return folder


def post(folder):
    result = run_post(POST, folder)
    assert result.returncode == 0, result.stderr
    return {name: values[0] for name, values in figures(result.stdout).items()}


def hand_t80(delay_ns, tau_ns):
    """80 % of the final swing, from the edge's half-way point 0.05 ns after EDGE_NS: delay + tau ln 5 - 0.05."""
    return delay_ns + tau_ns * math.log(5) - 0.05


def test_committed_deck_matches_the_plan():
    assert (ROOT / "benches" / "startup.sp").read_text() == startup_plan.deck(), \
        "benches/startup.sp differs; run startup_plan.py benches/startup.sp"


def test_growing_sine_against_hand(tmp_path):
    found = post(write_wave(tmp_path, delay_ns=3.0, tau_ns=4.0, stop_ns=61.0))
    assert found["final_swing_v"] == pytest.approx(1.0, rel=2e-3)
    # The swing reaches 80 % at the first peak of the sine after the envelope does, within half a period
    assert hand_t80(3.0, 4.0) - 0.01 <= found["t80_ns"] <= hand_t80(3.0, 4.0) + 0.2


def test_start_up_just_past_its_limit(tmp_path):
    # 80 % reached at 299.9 and at 300.1 ns after the edge, by a swing without a carrier,
    # so that the crossing is not held back to the next peak of a sine
    for target, meets in ((299.9, True), (300.1, False)):
        folder = tmp_path / f"{target}"
        folder.mkdir()
        delay = target - hand_t80(0.0, 2.0)
        found = post(write_wave(folder, delay_ns=delay, tau_ns=2.0, stop_ns=delay + 31.0, frequency=0,
                                step=2e-11))
        assert found["t80_ns"] == pytest.approx(target, abs=0.05)
        assert (found["t80_ns"] <= 300.0) is meets


def test_an_unsettled_swing_fails(tmp_path):
    # Still growing by more than 2 % a chunk when the run ends
    found = post(write_wave(tmp_path, delay_ns=1.0, tau_ns=20.0, stop_ns=21.0))
    assert found["t80_ns"] == oscmeasure.EMPTY["t80_ns"] and found["t80_ns"] > 300


def test_a_falling_swing_fails(tmp_path):
    found = post(write_wave(tmp_path, delay_ns=1.0, tau_ns=1.0, stop_ns=21.0, droop=0.02))
    assert found["t80_ns"] == oscmeasure.EMPTY["t80_ns"]


def test_a_dead_oscillator_fails(tmp_path):
    found = post(write_wave(tmp_path, delay_ns=1.0, tau_ns=1.0, stop_ns=61.0, amplitude=0.0))
    assert found["t80_ns"] == oscmeasure.EMPTY["t80_ns"]


def test_too_few_chunks_fail(tmp_path):
    found = post(write_wave(tmp_path, delay_ns=0.5, tau_ns=0.5, stop_ns=startup_plan.EDGE_NS + 2 * startup_plan.CHUNK_NS))
    assert found["t80_ns"] == oscmeasure.EMPTY["t80_ns"]


def test_missing_garbled_and_edgeless_files_fail(tmp_path):
    assert_refused(run_post(POST, tmp_path), "no waveform at")
    write_wave(tmp_path, delay_ns=1.0, tau_ns=1.0, stop_ns=21.0)
    path = tmp_path / "startup.txt"
    text = path.read_text()
    path.write_text(text.replace("e-01", "e-0x", 1))
    assert_refused(run_post(POST, tmp_path), "which is not a number")
    lines = text.splitlines()
    path.write_text("\n".join(lines[:1] + [" ".join(line.split()[:3] + ["0"]) for line in lines[1:]]) + "\n")
    assert_refused(run_post(POST, tmp_path), "never rises")
    assert_refused(run_post(POST, None), "SIGNOFF_DIR is not set")


def test_recorded_run_against_a_reading_by_hand():
    """A schematic run at ss and 0 C, against a reading of its waveform apart from the bench.

    The run: startup.txt of `signoff run signoff/oscillator.toml` at ss and
    0 C (tests/fixtures/startup). The reading: EN first reaches 0.6 V at the
    sample at 1.051 ns (0.612 V); the deck stopped at
    25 ns, after the chunk from 21 to 23 ns peaked at 1.1127 V and the one
    from 23 to 25 ns at 1.1260 V; 80 % of 1.1260 V is 0.9008 V, which OUTP -
    OUTN first passes between the samples at 21.849 ns (-0.8992 V) and
    21.855 ns (-0.9239 V), so t80 is 21.855 - 1.051 = 20.804 ns.
    """
    found = post(FIXTURES)
    assert found["final_swing_v"] == pytest.approx(1.1260, rel=1e-3)
    assert found["t80_ns"] == pytest.approx(20.804, abs=0.01)

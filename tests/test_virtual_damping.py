"""Fit of the virtual damping rate and the study's inputs."""

import importlib.util
import json
import math
import sys

import numpy
import pytest

from wilo_tools import ROOT

STUDY = ROOT / "studies" / "virtual_damping"
sys.path.insert(0, str(STUDY))
import damping  # noqa: E402

# Load the study's run.py under its own name, since the phase-noise study has a run.py too
spec = importlib.util.spec_from_file_location("virtual_damping_run", STUDY / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

PERIOD = 0.4027e-9


def ensemble(rate, members, noise_ns, seed):
    """Crossing times of oscillators whose phases walk with diffusion constant rate from a common start."""
    generator = numpy.random.default_rng(seed)
    count = int(noise_ns * 1e-9 / PERIOD)
    found = []
    for _ in range(members):
        phase = numpy.cumsum(generator.normal(0, math.sqrt(2 * rate * PERIOD), count))
        found.append(80e-9 + numpy.arange(count) * PERIOD - phase * PERIOD / (2 * math.pi))
    return found


def test_known_rate_is_recovered_within_its_error():
    print("fitting a synthetic ensemble of 16 members with D of 1e6 per s")
    fit = damping.damping(ensemble(1e6, 16, 400, 1), 250)
    assert abs(fit["damping_per_s"] - 1e6) < 3 * fit["error_per_s"]
    assert 0.03 < fit["error_per_s"] / 1e6 < 0.3
    assert abs(fit["start_damping_per_s"] - 1e6) < 3 * fit["start_error_per_s"]


def test_rate_is_not_off_by_a_factor_of_two():
    print("fitting ensembles of D 5e5 and 1e6 per s from the same draws")
    low = damping.damping(ensemble(5e5, 16, 400, 2), 250)["damping_per_s"]
    high = damping.damping(ensemble(1e6, 16, 400, 2), 250)["damping_per_s"]
    assert high / low == pytest.approx(2.0, rel=0.1)


def test_ensemble_without_decay_is_refused():
    print("fitting identical members and members of a fixed period")
    still = 80e-9 + numpy.arange(1000) * PERIOD
    with pytest.raises(damping.FitError, match="does not decay"):
        damping.damping([still, still.copy(), still.copy()], 250)
    with pytest.raises(damping.FitError, match="does not decay"):
        damping.damping(ensemble(1e-3, 8, 400, 3), 250)


def test_slow_decay_against_its_error():
    print("fitting a decay within three errors of zero")
    with pytest.raises(damping.FitError, match="does not decay"):
        damping.damping(ensemble(2e3, 4, 200, 4), 60)


@pytest.mark.parametrize("members", [
    [],
    [numpy.arange(10.0), numpy.arange(10.0)],
    [numpy.arange(10.0), numpy.arange(10.0), numpy.array([0.0, 1.0, numpy.nan, 3.0, 4.0])],
    [numpy.arange(10.0), numpy.arange(10.0), numpy.array([0.0, 2.0, 1.0, 3.0, 4.0])],
    [numpy.arange(10.0), numpy.arange(10.0), numpy.arange(3.0)],
    [numpy.arange(10.0), numpy.arange(10.0), "garbled"],
])
def test_garbled_ensemble_is_refused(members):
    print("fitting a garbled ensemble")
    with pytest.raises((damping.FitError, ValueError)):
        damping.damping(members, 5)


def test_lags_stop_at_half_the_run():
    print("asking for lags longer than the run")
    table = damping.aligned(ensemble(1e6, 4, 40, 5))
    times, squares = damping.by_lag(table, PERIOD, 10 * table.shape[1])
    assert len(times) == table.shape[1] // 2
    assert numpy.all(numpy.isfinite(squares))


def test_wave_without_crossings_is_refused():
    print("reading a run that stops before the noise")
    times = numpy.linspace(0, 81e-9, 20000)
    with pytest.raises(run.StudyError, match="too few crossings"):
        run.shape(times, numpy.sin(2 * math.pi * 2.48e9 * times) * (times < 79e-9))
    with pytest.raises(run.StudyError, match="too few crossings"):
        run.shape(times, numpy.zeros_like(times))


def test_linearity_does_not_depend_on_order():
    print("fitting two levels in both orders")
    forward = damping.linear([1e-18, 2e-18], [4e5, 9e5], [4e4, 9e4])
    backward = damping.linear([2e-18, 1e-18], [9e5, 4e5], [9e4, 4e4])
    assert forward["gain"] == pytest.approx(backward["gain"])
    assert forward["residual_sigmas"] == pytest.approx(backward["residual_sigmas"][::-1])
    assert forward["intercept_per_s"] == pytest.approx(backward["intercept_per_s"])
    assert 4e23 < forward["gain"] < 4.5e23


def test_linearity_by_hand():
    print("fitting three levels on a line through zero")
    line = damping.linear([1.0, 2.0, 4.0], [2.0, 4.0, 8.0], [0.1, 0.2, 0.4])
    assert line["gain"] == pytest.approx(2.0)
    assert line["residual_sigmas"] == pytest.approx([0.0, 0.0, 0.0], abs=1e-12)
    assert line["intercept_per_s"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("levels, rates, errors", [
    ([1.0], [2.0], [0.1]),
    ([1.0, 2.0], [2.0], [0.1, 0.1]),
    ([1.0, 0.0], [2.0, 4.0], [0.1, 0.1]),
    ([1.0, 2.0], [2.0, math.nan], [0.1, 0.1]),
    ([1.0, 2.0], [2.0, 4.0], [0.1, 0.0]),
])
def test_garbled_levels_are_refused(levels, rates, errors):
    print("fitting garbled levels")
    with pytest.raises(damping.FitError):
        damping.linear(levels, rates, errors)


def test_injected_density_against_a_periodogram():
    print("measuring the density of the joined samples at 2.48 GHz")
    density, frequency, count, fine = 5e-18, 2.48e9, 2 ** 16, 8
    values = run.noise_values(density, 1, 0, count)
    times = numpy.arange(count * fine) * run.STEP_S / fine
    joined = numpy.interp(times, numpy.arange(count) * run.STEP_S, values)
    spectrum = numpy.abs(numpy.fft.rfft(joined)) ** 2 * 2 * (run.STEP_S / fine) / len(joined)
    bins = numpy.fft.rfftfreq(len(joined), run.STEP_S / fine)
    near = numpy.abs(bins - frequency) < 0.1e9
    assert numpy.mean(spectrum[near]) == pytest.approx(run.effective_density(density, frequency), rel=0.06)
    low = (bins > 0.05e9) & (bins < 0.25e9)
    assert numpy.mean(spectrum[low]) == pytest.approx(density, rel=0.06)


def test_seeds_are_fixed_and_distinct():
    print("drawing the noise of two members twice")
    first = run.noise_values(1e-18, 1, 0, 100)
    assert numpy.array_equal(first, run.noise_values(1e-18, 1, 0, 100))
    assert not numpy.allclose(first, run.noise_values(1e-18, 1, 1, 100))
    assert not numpy.allclose(first, run.noise_values(1e-18, 2, 0, 100))


def short_fit(rate, error, peak):
    return {"damping_per_s": rate, "error_per_s": error, "peak_rms": peak}


@pytest.mark.parametrize("rate, peak, failures", [
    (1.0e6 * 1.0499, 0.02, 0),
    (1.0e6 * 1.0501, 0.02, 1),
    (1.0e6 * 0.9501, 0.02, 0),
    (1.0e6 * 0.9499, 0.02, 1),
    (1.0e6, 0.0499, 0),
    (1.0e6, 0.0501, 1),
    (2.0e6, 0.02, 1),
    (0.5e6, 0.02, 1),
])
def test_short_form_just_past_its_bounds(rate, peak, failures):
    print("judging a short form near its bounds")
    recorded = {"damping_per_s": 1.0e6, "error_per_s": 2e5}
    found, failed = run.judge(short_fit(rate, 2.5e5, peak), recorded)
    assert found["bound_per_s"] == pytest.approx(5e4)
    assert len(failed) == failures


def bench_table(tmp_path, **changes):
    table = {"temperature": 0, "codes": [{"edge": "high_edge", "code": 136, "f_ghz": 2.4834, "amplitude_v": 1.1,
                                          "q_max_c": 0.886e-12, "pn_dbc": -117.8,
                                          "checks": {"tank": [0.0, [5.0e11, 1.0e10, 1.0e9]]},
                                          "parts": [{"source": run.COIL, "white": 1.1e-13, "thermal_density": 2.9e-21}]}]}
    table.update(changes)
    path = tmp_path / "phase_noise.json"
    path.write_text(json.dumps(table))
    return path


def test_bench_figures_by_hand(tmp_path):
    print("reading a bench table")
    found = run.bench_figures(bench_table(tmp_path), "tt", 0, "high_edge")
    assert found["code"] == 136
    assert found["tank_gamma_rms2"] == pytest.approx((5.0e11 ** 2 + 1.0e10 ** 2 + 1.0e9 ** 2) / 2 * 0.886e-12 ** 2)


def test_bench_figures_refuse_bad_tables(tmp_path):
    print("reading bench tables that are missing, garbled or of another temperature")
    with pytest.raises(run.StudyError):
        run.bench_figures(tmp_path / "none.json", "tt", 0, "high_edge")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{ not json")
    with pytest.raises(run.StudyError):
        run.bench_figures(garbled, "tt", 0, "high_edge")
    with pytest.raises(run.StudyError, match="85"):
        run.bench_figures(bench_table(tmp_path, temperature=85), "tt", 0, "high_edge")
    with pytest.raises(run.StudyError):
        run.bench_figures(bench_table(tmp_path, codes=[]), "tt", 0, "high_edge")


def test_command_line_refuses_missing_inputs(tmp_path, capsys):
    print("running the study without its inputs")
    assert run.main(["--dir", str(tmp_path)]) == 1
    assert "--bench-json" in capsys.readouterr().err
    assert run.main(["--short", "--against", str(tmp_path / "none.json"), "--dir", str(tmp_path)]) == 1
    assert run.main(["--from-json", str(tmp_path / "none.json")]) == 1


@pytest.mark.parametrize("figures, written", [("virtual_damping.json", "report.md"),
                                               ("virtual_damping_ff85.json", "report_ff85.md")])
def test_committed_report_matches_its_figures(figures, written):
    print(f"writing {written} again from {figures}")
    study = json.loads((STUDY / figures).read_text())
    text = (STUDY / written).read_text()
    assert run.report(study, text.split("`")[1]) == text

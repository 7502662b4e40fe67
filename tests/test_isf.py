"""ISF, Fourier fit and the sum of equation (1), on waveforms and sensitivities of known form."""

import math
import sys

import numpy
import pytest

from wilo_tools import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import isf  # noqa: E402
from wrdata import BenchError  # noqa: E402

F_HZ = 2.5e9
PERIOD = 1 / F_HZ
COUNT = 8
RECOVER = 2e-9
WINDOW = 1.5e-9
SPACING = 3.5e-9


def shifted_sine(injections, shifts, step=2e-12, stop=None):
    """Time and a unit sine whose phase jumps by each shift at each injection."""
    stop = stop or injections[-1] + SPACING
    times = numpy.arange(0.0, stop, step)
    phase = 2 * math.pi * F_HZ * times
    for time, shift in zip(injections, shifts):
        phase = phase + numpy.where(times >= time, shift, 0.0)
    return times, numpy.sin(phase)


def injections(count=COUNT):
    """Injection times that walk one period in count steps."""
    return [5e-9 + k * SPACING + k * PERIOD / count + 0.013e-9 for k in range(count)]


def test_phase_shift_and_phase_of_a_known_jump():
    print("a jump of 0.01 rad read back from crossings")
    times, values = shifted_sine(injections(), [0.01] * COUNT)
    found = isf.phase_shifts(isf.rising(times, values), injections(), RECOVER, WINDOW)
    for index, ((phase, shift), time) in enumerate(zip(found, injections())):
        assert shift == pytest.approx(0.01, abs=2e-4)
        assert phase == pytest.approx((2 * math.pi * time * F_HZ + 0.01 * index) % (2 * math.pi), abs=0.005)


def test_sign_of_a_lag():
    print("a delay reads as a negative shift")
    times, values = shifted_sine(injections(), [-0.02] * COUNT)
    found = isf.phase_shifts(isf.rising(times, values), injections(), RECOVER, WINDOW)
    assert all(shift == pytest.approx(-0.02, abs=2e-4) for _, shift in found)


def test_sinusoidal_isf_at_the_bench_count():
    print("a sinusoidal ISF sampled at 8 phases: Gamma_rms squared 0.5, c0 zero")
    phases = numpy.arange(COUNT) * 2 * math.pi / COUNT + 0.1
    c0, amplitudes, angles = isf.fourier(phases, numpy.sin(phases), 3)
    assert isf.rms(c0, amplitudes) ** 2 == pytest.approx(0.5, rel=1e-9)
    assert c0 == pytest.approx(0.0, abs=1e-12)
    assert amplitudes[0] == pytest.approx(1.0)
    assert isf.evaluate(c0, amplitudes, angles, [0.7]) == pytest.approx(math.sin(0.7))


def test_even_isf_has_no_fundamental():
    print("an ISF at 2 f0 with an offset: c1 zero, c0 and c2 kept")
    phases = numpy.arange(COUNT) * 2 * math.pi / COUNT
    values = 0.1 + 0.3 * numpy.cos(2 * phases + 0.4)
    c0, amplitudes, _ = isf.fourier(phases, values, 3)
    assert c0 == pytest.approx(0.2)
    assert amplitudes[0] == pytest.approx(0.0, abs=1e-12)
    assert amplitudes[1] == pytest.approx(0.3)


def test_fit_refuses_too_few_or_clustered_phases():
    print("too few phases, or phases in half a period, are refused")
    with pytest.raises(BenchError, match="cannot fit"):
        isf.fourier([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 3)
    clustered = numpy.linspace(0, 3.0, 8)
    with pytest.raises(BenchError, match="gap"):
        isf.fourier(clustered, numpy.sin(clustered), 3)
    with pytest.raises(BenchError, match="finite"):
        isf.fourier(numpy.arange(8.0), [0.0] * 7 + [math.nan], 3)


def test_linearity_bound():
    print("q and 2q: a ratio just past 5 % fails, one inside passes")
    assert isf.linearity(0.010, 0.0209)[1]
    assert not isf.linearity(0.010, 0.02102)[1]
    assert not isf.linearity(0.010, 0.01898)[1]
    with pytest.raises(BenchError):
        isf.linearity(0.0, 0.01)


def test_tank_contribution_by_hand():
    print("a sinusoidal ISF across a tank against equation (1) by hand")
    q_max = 1e-12
    density = 4 * isf.BOLTZMANN * 300 / 700
    phases = numpy.arange(256) * 2 * math.pi / 256
    white, pink = isf.contribution(numpy.sin(phases) / q_max, [density] * 256, [0.0] * 256, 1e6)
    by_hand = density / q_max ** 2 * 0.5 / (2 * (2 * math.pi * 1e6) ** 2)
    assert white == pytest.approx(by_hand, rel=1e-9)
    assert pink == 0.0


def test_flicker_enters_through_c0():
    print("flicker of an ISF with c0: c0 squared over 8 as in the general theory")
    q_max = 1e-12
    phases = numpy.arange(256) * 2 * math.pi / 256
    c0 = 0.4
    gamma = c0 / 2 + numpy.cos(phases)
    corner = 1e-15
    _, pink = isf.contribution(gamma / q_max, [0.0] * 256, [corner] * 256, 1e6)
    by_hand = c0 ** 2 / q_max ** 2 * (corner / 1e6) / (8 * (2 * math.pi * 1e6) ** 2)
    assert pink == pytest.approx(by_hand, rel=1e-9)


def test_sum_and_largest_do_not_depend_on_order():
    print("unequal sources in both orders give the same sum and largest")
    first = ("tank", 2e-12, 0.0)
    second = ("pair", 1e-12, 5e-13)
    forward = isf.total([first, second])
    backward = isf.total([second, first])
    assert forward == backward
    assert forward[1] == "tank"
    assert forward[0] == pytest.approx(10 * math.log10(3.5e-12))
    assert isf.total([("pair", 1e-12, 2e-12), first])[1] == "pair"


def test_no_oscillation_prints_zero():
    print("a run with no oscillation sums to 0 dBc/Hz, which fails the row")
    value, largest = isf.total([])
    assert value == isf.NO_OSCILLATION_DBC == 0.0
    assert largest is None
    assert value > -102.0


def test_dead_window_is_refused():
    print("an injection where the waveform holds no crossing fails")
    times = numpy.arange(0.0, 40e-9, 2e-12)
    values = numpy.where(times < 10e-9, numpy.sin(2 * math.pi * F_HZ * times), 0.0)
    with pytest.raises(BenchError, match="not running"):
        isf.phase_shifts(isf.rising(times, values), [12e-9], RECOVER, WINDOW)


def test_crowded_injections_are_refused():
    print("injections closer than the recovery and window fail")
    with pytest.raises(BenchError, match="closer"):
        isf.phase_shifts([0.0], [5e-9, 6e-9], RECOVER, WINDOW)


def test_garbled_waveform_is_refused():
    print("a waveform with a nan or a falling time fails")
    with pytest.raises(BenchError, match="finite"):
        isf.rising([0.0, 1.0, 2.0], [-1.0, math.nan, 1.0])
    with pytest.raises(BenchError, match="rise"):
        isf.rising([0.0, 2.0, 1.0], [-1.0, 1.0, 2.0])
    with pytest.raises(BenchError):
        isf.contribution([1.0, 2.0], [1.0], [1.0], 1e6)
    with pytest.raises(BenchError, match="negative"):
        isf.contribution([1.0], [-1.0], [0.0], 1e6)


def test_cubic_crossings_on_an_uneven_grid():
    print("crossings of a distorted sine on an uneven 12.5 ps grid lie within 1e-5 of a period")
    generator = numpy.random.default_rng(7)
    times = numpy.cumsum(generator.uniform(8e-12, 12.5e-12, 4000))
    phase = 2 * math.pi * F_HZ * times
    values = numpy.sin(phase) + 0.1 * numpy.sin(3 * phase)
    found = isf.rising(times, values)
    exact = (numpy.arange(len(found)) + numpy.ceil(times[0] * F_HZ)) * PERIOD
    assert numpy.max(numpy.abs(found - exact)) < 1e-5 * PERIOD


def test_gaussian_pulses_lose_their_harmonics_by_hand():
    print("a Gaussian pulse of 10 ps at 2.5 GHz keeps exp(-(n w s)^2/2) of harmonic n; unsmeared restores it")
    angular, width = 2 * math.pi * F_HZ, 10e-12
    offsets = numpy.linspace(-60e-12, 60e-12, 4001)
    pulse = numpy.exp(-(offsets / width) ** 2 / 2)
    pulse /= pulse.sum()
    kept = [float(numpy.sum(pulse * numpy.cos(order * angular * offsets))) for order in (1, 2, 3)]
    assert isf.unsmeared(kept, angular, width) == pytest.approx([1.0, 1.0, 1.0], rel=1e-6)

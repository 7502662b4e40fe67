"""Impulse sensitivity and phase noise"""

import math

import numpy

from wrdata import BenchError

BOLTZMANN = 1.380649e-23
LINEARITY = 0.05
NO_OSCILLATION_DBC = 0.0


def paired(first, second, what):
    """Two arrays of one dimension, of equal length and finite values, or a BenchError naming what they are."""
    first = numpy.asarray(first, dtype=float)
    second = numpy.asarray(second, dtype=float)
    if first.shape != second.shape or first.ndim != 1:
        raise BenchError(f"{what} differ in length")
    if not (numpy.all(numpy.isfinite(first)) and numpy.all(numpy.isfinite(second))):
        raise BenchError(f"{what} hold a value that is not a finite number")
    return first, second


def rising(times, values):
    """Times at which values rise through zero, each the root of a cubic through the two points on either side.

    A line through the two points about a crossing misplaces it by up to
    about 1e-4 of a period at the benches' step, which is more than the
    phase shift of a weak injection; the cubic brings that below 1e-5.
    """
    times, values = paired(times, values, "the waveform's times and values")
    if numpy.any(numpy.diff(times) <= 0):
        raise BenchError("the time column does not rise at every point")
    found = []
    for index in numpy.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]:
        offset = -values[index] / (values[index + 1] - values[index]) * (times[index + 1] - times[index])
        if 1 <= index < len(times) - 2:
            window = slice(index - 1, index + 3)
            cubic = numpy.polyfit(times[window] - times[index], values[window], 3)
            slope = numpy.polyder(cubic)

            # refine the line's root on the cubic
            refined = offset
            for _ in range(6):
                refined -= numpy.polyval(cubic, refined) / numpy.polyval(slope, refined)
            if 0 <= refined <= times[index + 1] - times[index]:
                offset = refined
        found.append(times[index] + offset)
    return numpy.array(found)


def phase_shifts(crossings, injections, recover, window, least=3, guard=0.0):
    """Phase of each injection and the phase shift that it left, both in radians.

    The phase runs from 0 at a rising crossing of the differential voltage
    to 2 pi at the next. The crossings of the window before an injection
    and those from recover after it to recover + window after it are fitted
    together with one period and a jump between the windows, so that the
    period comes from the whole span and not from the window before alone,
    whose line would carry its error across the recovery. The shift is the
    jump in radians, positive where the crossings came early.
    The window before ends guard before the injection, clear of its pulse.
    """
    crossings = numpy.asarray(crossings, dtype=float)
    injections = numpy.asarray(injections, dtype=float)
    if len(injections) == 0:
        raise BenchError("no injection to measure")
    if numpy.any(numpy.diff(injections) < recover + window + guard):
        raise BenchError(f"injections lie closer than the recovery and window of {(recover + window) * 1e9:.3g} ns")
    found = []
    for time in injections:
        before = crossings[(crossings > time - guard - window) & (crossings < time - guard)]
        after = crossings[(crossings > time + recover) & (crossings < time + recover + window)]
        if len(before) < least or len(after) < least:
            raise BenchError(f"the windows about the injection at {time * 1e9:.4g} ns hold {len(before)} and {len(after)} "
                             f"crossings, fewer than {least}: the oscillator is not running there")

        # count the crossings after from a line through those before
        slope, intercept = numpy.polyfit(numpy.arange(len(before)), before, 1)
        counts = numpy.concatenate([numpy.arange(len(before)), numpy.round((after - intercept) / slope)])

        # one period and one jump through both windows
        design = numpy.column_stack([numpy.ones(len(counts)), counts,
                                     numpy.concatenate([numpy.zeros(len(before)), numpy.ones(len(after))])])
        (_, period, late), *_ = numpy.linalg.lstsq(design, numpy.concatenate([before, after]), rcond=None)
        phase = 2 * math.pi * (((time - before[-1]) / period) % 1.0)
        found.append((phase, -2 * math.pi * late / period))
    return found


def fourier(phases, values, harmonics):
    """c0, c_n and theta_n of f(x) = c0/2 + sum of c_n cos(n x + theta_n), n = 1 .. harmonics, by least squares."""
    phases, values = paired(phases, values, "the phases and values of a fit")
    if len(phases) < 2 * harmonics + 1:
        raise BenchError(f"{len(phases)} phases cannot fit {harmonics} harmonics, which need {2 * harmonics + 1}")
    ordered = numpy.sort(numpy.mod(phases, 2 * math.pi))
    gaps = numpy.diff(numpy.concatenate([ordered, [ordered[0] + 2 * math.pi]]))
    if gaps.max() > 2 * math.pi / (harmonics + 1):
        raise BenchError(f"the phases leave a gap of {gaps.max():.3g} rad, too wide for {harmonics} harmonics")
    columns = [numpy.full_like(phases, 0.5)]
    for order in range(1, harmonics + 1):
        columns += [numpy.cos(order * phases), numpy.sin(order * phases)]
    solution, *_ = numpy.linalg.lstsq(numpy.column_stack(columns), values, rcond=None)
    cosine, sine = solution[1::2], solution[2::2]
    return solution[0], numpy.hypot(cosine, sine), numpy.arctan2(-sine, cosine)


def unsmeared(amplitudes, angular, width):
    """Amplitudes of a fit to injections of Gaussian pulses of standard deviation width, each restored by its pulse's loss."""
    orders = numpy.arange(1, len(amplitudes) + 1)
    return numpy.asarray(amplitudes) * numpy.exp((orders * angular * width) ** 2 / 2)


def evaluate(c0, amplitudes, angles, phases):
    """f(x) of a Fourier fit at the given phases."""
    phases = numpy.asarray(phases, dtype=float)
    total = numpy.full_like(phases, c0 / 2)
    for order, (amplitude, angle) in enumerate(zip(amplitudes, angles), start=1):
        total += amplitude * numpy.cos(order * phases + angle)
    return total


def rms(c0, amplitudes):
    """Root mean square over a period of a Fourier fit."""
    return math.sqrt(c0 ** 2 / 4 + float(numpy.sum(numpy.asarray(amplitudes) ** 2)) / 2)


def linearity(single, double):
    """Ratio of the shifts of 2q and q, and whether it is 2 within LINEARITY."""
    if single == 0:
        raise BenchError("an injection of q left no phase shift, so linearity cannot be judged")
    ratio = double / single
    return ratio, abs(ratio / 2 - 1) <= LINEARITY


def contribution(sensitivity, thermal, flicker, offset):
    """Thermal and flicker parts of the phase noise at offset Hz, each as a fraction per Hz.

    sensitivity is the phase shift per coulomb along one period, sampled at
    even phases, which is the ISF over q_max; thermal the white density in
    A^2/Hz and flicker the flicker density at 1 Hz in A^2 at the same phases.
    Equation (1) of Design Issues in CMOS Differential LC Oscillators takes
    the thermal part; the flicker part enters through c0, the mean of the ISF
    weighted by the noise modulating function.
    """
    arrays = [numpy.asarray(item, dtype=float) for item in (sensitivity, thermal, flicker)]
    if len({item.shape for item in arrays}) != 1 or arrays[0].ndim != 1 or len(arrays[0]) == 0:
        raise BenchError("the sensitivity and the densities are not sampled at the same phases")
    if not all(numpy.all(numpy.isfinite(item)) for item in arrays):
        raise BenchError("a sensitivity or a density is not a finite number")
    sensitivity, thermal, flicker = arrays
    if numpy.any(thermal < 0) or numpy.any(flicker < 0):
        raise BenchError("a noise density is negative")
    if not offset > 0:
        raise BenchError(f"an offset of {offset} Hz is not above 0")
    angular = 2 * math.pi * offset
    white = float(numpy.mean(thermal * sensitivity ** 2)) / (2 * angular ** 2)
    pink = float(numpy.mean(sensitivity * numpy.sqrt(flicker))) ** 2 / offset / (2 * angular ** 2)
    return white, pink


def decibels(value):
    """A fraction per Hz in dBc/Hz; no noise at all reads as minus infinity."""
    if value < 0 or not math.isfinite(value):
        raise BenchError(f"a noise figure of {value} is not a finite number of at least 0")
    return 10 * math.log10(value) if value > 0 else -math.inf


def total(parts):
    """Sum of (name, thermal, flicker) parts in dBc/Hz and the name of the largest, independent of their order."""
    if not parts:
        return NO_OSCILLATION_DBC, None
    ordered = sorted(parts, key=lambda part: (part[1] + part[2], part[0]))
    summed = math.fsum(part[1] + part[2] for part in ordered)
    return decibels(summed), ordered[-1][0]

"""Measurement of the oscillator's waveforms: frequency and current in code windows, steps, start-up time.

Every figure that finds nothing to measure takes its value over an empty
set, so that its row fails (design review R5): the lowest frequency of no
code is 1e3 GHz, the highest 0, the largest step 1e6 MHz, the supply current
of no steady oscillation 1e3 mA and the start-up time of an oscillator that
never settles 1e6 ns.
"""

import math

from wrdata import BenchError, read_table, take

BAND_GHZ = (2.400, 2.4835)
BITS = 8
EMPTY = {"f_low_ghz": 1e3, "f_high_ghz": 0.0, "step_mhz": 1e6, "idd_ma": 1e3, "t80_ns": 1e6}
LEAST_PERIODS = 1
LEAST_AMPLITUDE_V = 0.1


def read_wave(path, names):
    """Columns of a wrdata table with a row of names and one time scale, as lists of floats, by name."""
    table = read_table(path, "waveform")
    if len(table) < 10:
        raise BenchError(f"{path} holds {len(table)} points, too few to measure")
    columns = {name: [] for name in names}
    for row in table:
        for name, value in zip(names, take(row, names, path)):
            columns[name].append(float(value))
    times = columns[names[0]]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise BenchError(f"{path}: the time column does not rise at every point")
    return columns


def rising(times, values):
    """Times at which values rise through zero, by linear interpolation."""
    found = []
    for i in range(1, len(values)):
        if values[i - 1] < 0 <= values[i]:
            fraction = -values[i - 1] / (values[i] - values[i - 1])
            found.append(times[i - 1] + fraction * (times[i] - times[i - 1]))
    return found


def window(times, differential, supply, start, stop):
    """Frequency in GHz, amplitude in V and mean supply current in mA over the whole periods in [start, stop].

    The frequency is the mean of the rising and the falling crossings' counts
    of whole periods over their spans. Returns None for a dead window: fewer
    than LEAST_PERIODS periods either way, a differential amplitude under
    LEAST_AMPLITUDE_V, or a run that ends before stop. The supply is the
    current into the block's VDD pin, positive when the block draws it.
    """
    if not start < stop:
        raise BenchError(f"a window from {start} s to {stop} s is empty")
    if times[-1] < stop * (1 - 1e-9):
        return None
    first = next(i for i, t in enumerate(times) if t >= start)
    last = max(i for i, t in enumerate(times) if t <= stop)
    span_t = times[first:last + 1]
    up = rising(span_t, differential[first:last + 1])
    down = rising(span_t, [-v for v in differential[first:last + 1]])
    if min(len(up), len(down)) < LEAST_PERIODS + 1:
        return None
    begin, end = up[0], up[-1]
    inside = [i for i in range(first, last + 1) if begin <= times[i] <= end]
    swing = [differential[i] for i in inside]
    amplitude = (max(swing) - min(swing)) / 2
    if amplitude < LEAST_AMPLITUDE_V:
        return None
    frequency = ((len(up) - 1) / (up[-1] - up[0]) + (len(down) - 1) / (down[-1] - down[0])) / 2
    area = sum((supply[a] + supply[b]) / 2 * (times[b] - times[a]) for a, b in zip(inside, inside[1:]))
    return {"f_ghz": frequency / 1e9,
            "amplitude_v": amplitude,
            "idd_ma": area / (times[inside[-1]] - times[inside[0]]) * 1e3}


def superpose(found):
    """Frequencies of all 256 codes in GHz from code 0 and the eight single bits, which superpose in 1/f^2.

    found maps measured codes to GHz. Returns None when code 0 or a single
    bit is missing, since the bank's weights are then unknown.
    """
    needed = [0] + [1 << k for k in range(BITS)]
    if any(code not in found for code in needed):
        return None
    base = found[0] ** -2
    weights = [found[1 << k] ** -2 - base for k in range(BITS)]
    predicted = []
    for code in range(1 << BITS):
        y = base + sum(weights[k] for k in range(BITS) if code >> k & 1)
        if y <= 0:
            raise BenchError(f"the bit weights give code {code} a non-positive 1/f^2")
        predicted.append(y ** -0.5)
    return predicted


def largest_step(frequencies, measured=None, band=BAND_GHZ):
    """Largest step in MHz between adjacent codes whose frequencies reach into the band.

    frequencies lists all 256 codes in GHz. Where both codes of a pair were
    measured, measured gives their frequencies, which take the place of the
    superposed ones. A pair counts when the span between its two frequencies
    meets the band; with no such pair the band is not covered, and the step
    takes its value over the empty set.
    """
    measured = measured or {}
    low, high = band
    steps = []
    for code in range(len(frequencies) - 1):
        if code in measured and code + 1 in measured:
            a, b = measured[code], measured[code + 1]
        else:
            a, b = frequencies[code], frequencies[code + 1]
        if max(a, b) >= low and min(a, b) <= high:
            steps.append(abs(a - b) * 1e3)
    return max(steps) if steps else EMPTY["step_mhz"]


def covered(found, band=BAND_GHZ):
    """Whether code 0 reaches above the band and the all-ones code below it."""
    top = (1 << BITS) - 1
    return 0 in found and top in found and found[0] >= band[1] and found[top] <= band[0]


def binary(ends):
    """All 256 frequencies of a bank of exact binary weights, from the measured codes 0 and 255, linear in 1/f^2."""
    top = (1 << BITS) - 1
    y0, y1 = ends[0] ** -2, ends[top] ** -2
    return [(y0 + (y1 - y0) * code / top) ** -0.5 for code in range(top + 1)]


def live(runs):
    """The frequencies of the codes that oscillate."""
    return {code: w["f_ghz"] for code, w in runs.items() if w}


def tuning_figures(nominal):
    """The tuning bench's figures from each code's window (None for a dead one)."""
    found = live(nominal)
    figures = {"f_low_ghz": min(found.values()) if found else EMPTY["f_low_ghz"],
               "f_high_ghz": max(found.values()) if found else EMPTY["f_high_ghz"]}
    currents = [w["idd_ma"] for w in nominal.values() if w]
    figures["idd_ma"] = max(currents) if currents else EMPTY["idd_ma"]
    predicted = superpose(found)
    figures["step_mhz"] = largest_step(predicted, found) if predicted else EMPTY["step_mhz"]
    errors = [abs(predicted[code] - f) * 1e3 for code, f in found.items()] if predicted else []
    figures["superposition_mhz"] = max(errors) if errors else EMPTY["step_mhz"]
    return figures


def ends_figures(loaded, tolerance_ends):
    """Band edges with the load, and the largest step at each end of the inductance tolerance.

    The step at an end counts only where codes 0 and 255 there cover the
    band, and is taken for a bank of exact binary weights between them: the
    carries' own errors are the nominal run's (code_step).
    """
    found = live(loaded)
    figures = {"f_low_loaded_ghz": min(found.values()) if found else EMPTY["f_low_ghz"],
               "f_high_loaded_ghz": max(found.values()) if found else EMPTY["f_high_ghz"]}
    steps = []
    for end in tolerance_ends:
        found = live(end)
        steps.append(largest_step(binary(found)) if covered(found) else EMPTY["step_mhz"])
    figures["step_ltol_mhz"] = max(steps) if steps else EMPTY["step_mhz"]
    return figures


def startup_time(times, differential, enable, start, chunk, least_chunks, settled):
    """Time in ns from the enable edge to the first time the differential swing reaches 80 % of its final value.

    The enable edge is where enable first rises through half its highest
    value. From start on, the run is cut into chunks of the given length
    in seconds, and the final amplitude is the largest swing in the last
    whole chunk. It counts only after least_chunks chunks, with the last two
    within the fraction settled of each other and at least LEAST_AMPLITUDE_V;
    otherwise the oscillator has not settled, and the time takes its value
    over the empty set. Returns the time and the final amplitude.
    """
    if chunk <= 0:
        raise BenchError(f"a chunk of {chunk} s is not positive")
    half = max(enable) / 2
    edges = [t for t, a, b in zip(times[1:], enable, enable[1:]) if a < half <= b]
    if not edges or half <= 0:
        raise BenchError("the enable input never rises, so the run has no edge to start from")
    edge = edges[0]
    whole = int(math.floor((times[-1] - start) / chunk + 1e-9))
    if whole < max(least_chunks, 2):
        return EMPTY["t80_ns"], 0.0

    def peak(index):
        lo, hi = start + index * chunk, start + (index + 1) * chunk
        return max(abs(v) for t, v in zip(times, differential) if lo <= t <= hi)

    final, before = peak(whole - 1), peak(whole - 2)
    if final < LEAST_AMPLITUDE_V or abs(final - before) > settled * final:
        return EMPTY["t80_ns"], final
    for t, v in zip(times, differential):
        if t >= edge and abs(v) >= 0.8 * final:
            return (t - edge) * 1e9, final
    raise BenchError("the final swing is never reached after the edge, which cannot be")

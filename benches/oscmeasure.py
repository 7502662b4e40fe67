"""Measurement of the oscillator's waveforms: frequency and current in code windows, steps, start-up time.

Every figure that finds nothing to measure takes its value over an empty
set, so that its row fails (design review R5): the lowest frequency of no
code is 1e3 GHz, the highest 0, the largest step 1e6 MHz, the supply current
of no steady oscillation 1e3 mA, the start-up time of an oscillator that
never settles 1e6 ns, and the drift and the settling error of a run with a
dead or missing window 1e6 MHz.
"""

import math

from wrdata import BenchError, read_table, take

BAND_GHZ = (2.400, 2.4835)
BITS = 8
EMPTY = {"f_low_ghz": 1e3, "f_high_ghz": 0.0, "step_mhz": 1e6, "idd_ma": 1e3, "t80_ns": 1e6,
         "drift_mhz": 1e6, "settle_error_mhz": 1e6}
LEAST_PERIODS = 1
LEAST_AMPLITUDE_V = 0.1


def read_wave(path, names, repeats=False):
    """Columns of a wrdata table with a row of names and one time scale, as lists of floats, by name.

    With repeats, a point at the same time as the one before it, as the
    digital parts of a sequenced run write while their events settle, takes
    the place of that one; otherwise every time must rise.
    """
    table = read_table(path, "waveform")
    if len(table) < 10:
        raise BenchError(f"{path} holds {len(table)} points, too few to measure")
    columns = {name: [] for name in names}
    for row in table:
        values = [float(value) for value in take(row, names, path)]
        if repeats and columns[names[0]] and values[0] == columns[names[0]][-1]:
            for name in names:
                columns[name].pop()
        for name, value in zip(names, values):
            columns[name].append(value)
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


def holds(times, code, done, plan, shortest=0.2e-9):
    """The holds of a sequenced run: (code, start, end) for each code of plan that the run finished.

    code is the code that the bench drove at each point, and done its last
    state's flag, from 0 to 1. A hold runs from the point where the driven
    code first reads its value to the point where the next code first reads
    its own, or for the last code of the plan to the point where done rises;
    stretches shorter than shortest are the drivers' edges and are skipped.
    The codes must follow the plan in its order; a run that stops early has
    finished only a prefix of it, and the rest is missing from the list.
    """
    if not plan:
        raise BenchError("the plan holds no code")
    if not (len(times) == len(code) == len(done)):
        raise BenchError("the columns of the run are of unequal length")
    runs = []
    for t, value in zip(times, code):
        level = round(value)
        if abs(value - level) > 0.25 or not 0 <= level < 1 << BITS:
            continue
        if runs and runs[-1][0] == level and runs[-1][2] == "open":
            runs[-1][1][1] = t
        else:
            if runs:
                runs[-1][2] = "closed"
            runs.append([level, [t, t], "open"])
    steady = []
    for level, (start, end), _ in runs:
        if end - start < shortest:
            continue
        if steady and steady[-1][0] == level:
            steady[-1][2] = end
        else:
            steady.append([level, start, end])
    if len(steady) > len(plan) or [s[0] for s in steady] != list(plan[:len(steady)]):
        raise BenchError(f"the run drove the codes {[s[0] for s in steady]}, which do not follow the plan {list(plan)}")
    finished = []
    for index, (level, start, _) in enumerate(steady):
        if index + 1 < len(steady):
            finished.append((level, start, steady[index + 1][1]))
            continue
        rises = [t for t, a, b in zip(times[1:], done, done[1:]) if a < 0.5 <= b and t > start]
        if index + 1 == len(plan) and rises:
            finished.append((level, start, rises[0]))
    return finished


def trapezoid(frequency, step):
    """The frequency of a linear oscillator whose trapezoidal solution at a fixed step in s runs at frequency.

    The trapezoidal rule turns a phase of omega h a step into 2 atan(omega h / 2),
    so a run reads low by about (omega h)^2 / 12; this undoes it. A step of
    0 leaves the frequency as it is.
    """
    if step < 0 or frequency < 0:
        raise BenchError(f"a frequency of {frequency} Hz at a step of {step} s cannot be corrected")
    if step == 0:
        return frequency
    half = math.pi * frequency * step
    if half >= math.pi / 2:
        raise BenchError(f"a step of {step} s is too long for {frequency} Hz")
    return math.tan(half) / half * frequency


def effective_step(times, start, stop):
    """The step whose square is the time-weighted mean square of the solver's steps from start to stop, in s.

    A trapezoidal step of h loses a phase of about (omega h)^3 / 12, so a
    window of steps h_i reads low by omega^2 sum(h_i^3) / (12 sum(h_i)), which
    is the loss of a fixed step of this size. The sequencer's events cut the
    solver's step near each clock edge, so the step is read from the run.
    """
    steps = [b - a for a, b in zip(times, times[1:]) if a >= start and b <= stop]
    if not steps or sum(steps) <= 0:
        raise BenchError(f"no solver step lies between {start} s and {stop} s")
    return (sum(h ** 3 for h in steps) / sum(steps)) ** 0.5


def settled_window(times, differential, supply, start, end, periods):
    """Frequency, drift, amplitude and current of the last whole periods of a hold from start to before end in s.

    The last window is the last `periods` whole periods before end, counted
    between rising zero crossings and again between falling ones, and its
    frequency is the mean of the two counts over their spans; the drift in
    MHz is its frequency less that of the `periods` periods before it.
    Both frequencies are corrected for the trapezoidal rule at the
    effective step of their own window (trapezoid). Returns None for a hold with fewer than
    2 periods + 1 crossings either way or a differential amplitude under
    LEAST_AMPLITUDE_V in its last window. The supply is the current into
    the block's VDD pin.
    """
    if periods < 1:
        raise BenchError(f"a window of {periods} periods is empty")
    if not start < end:
        raise BenchError(f"a hold from {start} s to {end} s is empty")
    inside = [i for i, t in enumerate(times) if start <= t < end]
    if len(inside) < 2:
        return None
    span_t = [times[i] for i in inside]
    span_v = [differential[i] for i in inside]
    up = rising(span_t, span_v)
    down = rising(span_t, [-v for v in span_v])
    if min(len(up), len(down)) < 2 * periods + 1:
        return None

    def frequency(crossings, back):
        last = len(crossings) - 1 - back * periods
        return periods / (crossings[last] - crossings[last - periods])

    def corrected(back):
        last = len(up) - 1 - back * periods
        step = effective_step(span_t, up[last - periods], up[last])
        return trapezoid((frequency(up, back) + frequency(down, back)) / 2, step)

    f_last, f_before = corrected(0), corrected(1)
    begin, finish = up[-1 - periods], up[-1]
    window_points = [i for i in inside if begin <= times[i] <= finish]
    swing = [differential[i] for i in window_points]
    amplitude = (max(swing) - min(swing)) / 2
    if amplitude < LEAST_AMPLITUDE_V:
        return None
    area = sum((supply[a] + supply[b]) / 2 * (times[b] - times[a]) for a, b in zip(window_points, window_points[1:]))
    return {"f_ghz": f_last / 1e9,
            "drift_mhz": (f_last - f_before) / 1e6,
            "amplitude_v": amplitude,
            "idd_ma": area / (times[window_points[-1]] - times[window_points[0]]) * 1e3}


def largest_drift(windows):
    """The largest drift in MHz, either sense, over every hold's window; a dead hold or none takes the empty set's value."""
    if not windows or any(w is None for w in windows):
        return EMPTY["drift_mhz"]
    return max(abs(w["drift_mhz"]) for w in windows)


def settle_error(times, differential, edge, after, window, final):
    """Largest distance in MHz of a window's frequency from the mean over the run's last final periods.

    The windows of `window` whole periods between rising zero crossings are
    counted back from the run's last rising crossing, and each that starts
    `after` seconds or more after the edge at `edge` is judged. Returns the
    distance and the settled frequency in GHz; a run with fewer rising
    crossings than the final periods need, or with a window under the
    judged span that holds no whole period, takes the empty set's value.
    Every frequency is corrected for the trapezoidal rule at the effective
    step of its own window.
    """
    if window < 1 or final < 1:
        raise BenchError(f"windows of {window} and {final} periods cannot be measured")
    if not times[0] <= edge + after < times[-1]:
        raise BenchError(f"the judged span from {(edge + after) * 1e9:g} ns lies outside the run")
    up = rising(times, differential)
    if len(up) < final + 1 or up[0] > edge + after:
        return EMPTY["settle_error_mhz"], 0.0
    settled = trapezoid(final / (up[-1] - up[-1 - final]), effective_step(times, up[-1 - final], up[-1]))
    worst = 0.0
    last = len(up) - 1
    while last - window >= 0 and up[last - window] >= edge + after:
        f = trapezoid(window / (up[last] - up[last - window]), effective_step(times, up[last - window], up[last]))
        worst = max(worst, abs(f - settled) / 1e6)
        last -= window
    if last == len(up) - 1:
        return EMPTY["settle_error_mhz"], settled / 1e9
    # the judged span must reach back to its start: a gap with no crossing before the first window counted fails
    if up[last] - (edge + after) > 2 * window / settled:
        return EMPTY["settle_error_mhz"], settled / 1e9
    return worst, settled / 1e9

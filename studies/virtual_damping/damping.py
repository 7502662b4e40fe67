"""Virtual damping of an ensemble of oscillators"""

import math

import numpy

LEAST_MEMBERS = 3
LEAST_ENVELOPE = 0.3
DECAY_SIGMAS = 3.0
LEAST_DECAY = 0.01


class FitError(Exception):
    """An ensemble that cannot be fitted."""


def aligned(members):
    """Crossing times of every member as one table, each cut to the shortest member."""
    if len(members) < LEAST_MEMBERS:
        raise FitError(f"an ensemble needs at least {LEAST_MEMBERS} members, not {len(members)}")
    rows = []
    for index, times in enumerate(members):
        row = numpy.asarray(times, dtype=float)
        if row.ndim != 1 or row.size < 4 or not numpy.all(numpy.isfinite(row)):
            raise FitError(f"member {index} holds no row of at least 4 finite crossing times")
        if numpy.any(numpy.diff(row) <= 0):
            raise FitError(f"member {index} holds crossing times that do not rise")
        rows.append(row)
    shortest = min(row.size for row in rows)
    return numpy.array([row[:shortest] for row in rows])


def mean_period(table):
    """The ensemble's mean period from each member's first and last crossing."""
    return float(numpy.mean((table[:, -1] - table[:, 0]) / (table.shape[1] - 1)))


def squared_coherence(phasors):
    """|<z>|^2 from one mean phasor per member, without the bias of a finite ensemble.

    E|sum z|^2 = sum E|z|^2 + N(N-1)|<z>|^2 for independent members, so the
    pairs of distinct members alone estimate |<z>|^2.
    """
    count = len(phasors)
    total = numpy.sum(phasors)
    return float((abs(total) ** 2 - numpy.sum(numpy.abs(phasors) ** 2)) / (count * (count - 1)))


def from_start(table, period):
    """Squared envelope of the ensemble average at each crossing after the common start, and the time since it."""
    phasors = numpy.exp(2j * math.pi * table / period)
    squares = numpy.array([squared_coherence(phasors[:, n]) for n in range(table.shape[1])])
    return table.mean(axis=0) - table[:, 0].mean(), squares


def by_lag(table, period, most):
    """Squared envelope of the ensemble's autocorrelation at lags of 1 to most periods, and at most half the run.

    The phase steps over a lag are pooled over every member and every start
    in its run, which the phase's stationary increments allow. The square of
    a mean of n unit phasors exceeds the square of their expectation by
    (1 - that) / n, with n the count of independent steps, about the
    members times the run over the lag, and that excess is taken off.
    """
    lags = numpy.arange(1, min(most, table.shape[1] // 2) + 1)
    squares = []
    for lag in lags:
        steps = numpy.exp(2j * math.pi * (table[:, lag:] - table[:, :-lag]) / period)
        independent = len(table) * (table.shape[1] - lag) / lag
        squares.append((abs(steps.mean()) ** 2 - 1 / independent) / (1 - 1 / independent))
    return lags * period, numpy.array(squares)


def slope(times, squares):
    """D of e^(-D t) through the origin, from the lags whose envelope stays above LEAST_ENVELOPE."""
    keep = squares > LEAST_ENVELOPE ** 2
    if numpy.count_nonzero(keep) < 2:
        raise FitError("fewer than two lags keep an envelope above the fit's floor")
    decay = -0.5 * numpy.log(squares[keep])
    return float(numpy.sum(times[keep] * decay) / numpy.sum(times[keep] ** 2))


def jackknife(table, fit):
    """The jackknife's error of a fit, each member left out in turn."""
    left = []
    for index in range(len(table)):
        try:
            left.append(fit(numpy.delete(table, index, axis=0)))
        except FitError:
            raise FitError(f"the ensemble without member {index} cannot be fitted") from None
    return float(math.sqrt((len(left) - 1) * numpy.mean((numpy.array(left) - numpy.mean(left)) ** 2)))


def damping(members, most_lag):
    """D in 1/s and its error from a fit of the ensemble's envelope, refused where it does not decay.

    D is fitted to the autocorrelation over lags of up to most_lag periods,
    and again to the ensemble average from the members' common start.
    """
    table = aligned(members)
    period = mean_period(table)

    # Fit the autocorrelation
    times, squares = by_lag(table, period, most_lag)
    rate = slope(times, squares)
    if not rate * times[-1] >= LEAST_DECAY:
        raise FitError(f"the ensemble does not decay: D = {rate:.4g} per s takes its envelope down by less than "
                       f"{100 * LEAST_DECAY:g} % over {times[-1] * 1e9:.1f} ns")
    error = jackknife(table, lambda part: slope(*by_lag(part, period, most_lag)))
    if not rate > DECAY_SIGMAS * error or error == 0.0:
        raise FitError(f"the ensemble does not decay: D = {rate:.4g} per s against an error of {error:.4g}")

    # Fit the average from the start
    since, average = from_start(table, period)
    try:
        start_rate = slope(since[1:], average[1:])
        start_error = jackknife(table, lambda part: slope(*(values[1:] for values in from_start(part, period))))
    except FitError:
        start_rate, start_error = math.nan, math.nan
    return {"damping_per_s": rate, "error_per_s": error, "start_damping_per_s": start_rate, "start_error_per_s": start_error,
            "period_s": period, "members": len(table), "crossings": int(table.shape[1]),
            "lag_s": [float(value) for value in times], "envelope": [float(math.sqrt(max(value, 0.0))) for value in squares],
            "since_s": [float(value) for value in since[::10]],
            "average_envelope": [float(math.sqrt(max(value, 0.0))) for value in average[::10]]}


def linear(levels, rates, errors):
    """D against the injected density: the slope through zero, its error, each level's residual in sigmas, and the intercept of a line through the levels and zero."""
    if not (len(levels) == len(rates) == len(errors)) or len(levels) < 2:
        raise FitError("a linearity fit needs at least two levels, each with a rate and an error")
    levels, rates, errors = (numpy.asarray(values, dtype=float) for values in (levels, rates, errors))
    if numpy.any(levels <= 0) or numpy.any(errors <= 0) or not numpy.all(numpy.isfinite(rates)):
        raise FitError("every level needs a density and an error above zero and a finite rate")
    weights = 1 / errors ** 2
    gain = float(numpy.sum(weights * levels * rates) / numpy.sum(weights * levels ** 2))
    gain_error = float(1 / math.sqrt(numpy.sum(weights * levels ** 2)))
    residuals = [float(value) for value in (rates - gain * levels) / errors]
    with_zero = numpy.polyfit(numpy.append(levels, 0.0), numpy.append(rates, 0.0), 1)
    return {"gain": gain, "gain_error": gain_error, "residual_sigmas": residuals,
            "intercept_per_s": float(with_zero[1]), "line_gain": float(with_zero[0])}

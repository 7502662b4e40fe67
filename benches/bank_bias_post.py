"""Figures of the bank bias bench, from the switch nodes that its deck writes."""

import math
import sys

import numpy

import oscmeasure
from wrdata import BenchError, print_figures, run_folder

WAVE = "bank_bias.txt"
FREQUENCY = 2.44e9
POINTS = 64
FINAL_PERIODS = 10
LEAST_PERIODS = 2 * FINAL_PERIODS
DRIFT_LIMIT = 1e-3
UNSETTLED = 1e6
BITS = {"d0": ("v(d0)", "d0_a", "d0_b"), "seg": ("v(d5)", "segment_a", "segment_b")}
NAMES = ("time",) + tuple(name for columns in BITS.values() for name in columns)


def off_edge(times, bit):
    """Time at which the bit first falls through half its highest value."""
    half = bit.max() / 2
    falling = numpy.nonzero((bit[:-1] > half) & (bit[1:] <= half))[0]
    if half <= 0 or not len(falling):
        raise BenchError("the bit never falls, so the run has no off edge to start from")
    i = falling[0]
    return times[i] + (bit[i] - half) / (bit[i] - bit[i + 1]) * (times[i + 1] - times[i])


def period_means(times, values, start, period=1 / FREQUENCY, points=POINTS):
    """Mean of each whole period from start, over a uniform grid of points a period."""
    count = int(math.floor((times[-1] - start) / period * (1 + 1e-12)))
    if count < LEAST_PERIODS:
        raise BenchError(f"the run holds {count} whole periods after the off edge, "
                         f"fewer than the {LEAST_PERIODS} that the measurement needs")
    grid = start + period * numpy.arange(count * points) / points
    return numpy.interp(grid, times, values).reshape(count, points).mean(axis=1)


def settling(means, period=1 / FREQUENCY):
    """Time constant, tail time constant in s and drift in V of one node's period means.

    Each mean is stamped with the start of its period, so that an exponential
    from the edge reads its own time constant whatever the period. A node
    that still drifts at the end, never falls to 1/e or never moved gives
    UNSETTLED for both times.
    """
    last = means[-FINAL_PERIODS:]
    final = last.mean()
    drift = last.max() - last.min()
    deviation = numpy.abs(means - final)
    initial = deviation[0]
    if drift > DRIFT_LIMIT or initial <= 10 * DRIFT_LIMIT:
        return UNSETTLED, UNSETTLED, drift

    # Find where the deviation falls to 1/e for good
    target = initial / math.e
    above = numpy.nonzero(deviation > target)[0][-1]
    if above + 1 >= len(means):
        return UNSETTLED, UNSETTLED, drift
    before, after = deviation[above], deviation[above + 1]
    if after > 0:
        fraction = math.log(before / target) / math.log(before / after)
    else:
        fraction = (before - target) / before
    tau = (above + fraction) * period

    # Fit the tail from 1/e down to 1/e^3
    tail = above + 1
    while tail < len(means) and deviation[tail] >= initial * math.exp(-3):
        tail += 1
    span = numpy.arange(above + 1, tail)
    if len(span) < 2:
        return tau, UNSETTLED, drift
    slope = numpy.polyfit(span * period, numpy.log(deviation[span]), 1)[0]
    return tau, (-1 / slope if slope < 0 else UNSETTLED), drift


def figures(path):
    """tau, tail and settle in ns and drift in mV, the worse node of each bit."""
    columns = {name: numpy.array(values) for name, values in oscmeasure.read_wave(path, NAMES).items()}
    times = columns["time"]
    found = {}
    drifts = []
    for bit, (gate, *nodes) in BITS.items():
        edge = off_edge(times, columns[gate])
        results = [settling(period_means(times, columns[node], edge)) for node in nodes]
        found[f"tau_{bit}_ns"] = max(tau for tau, _, _ in results)
        found[f"tail_{bit}_ns"] = max(tail for _, tail, _ in results)
        drifts += [drift for _, _, drift in results]

    # Convert to the printed units
    printed = {name: value if value == UNSETTLED else value * 1e9 for name, value in found.items()}
    printed["settle_ns"] = max(printed["tau_d0_ns"], printed["tau_seg_ns"])
    printed["drift_mv"] = max(drifts) * 1e3
    return printed


def main():
    return print_figures("bank_bias_post", lambda: figures(run_folder() / WAVE))


if __name__ == "__main__":
    sys.exit(main())

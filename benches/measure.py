# ----------------------------------------------------------------------------
# measure.py    edge, duty, phase error and lock measurements
# ----------------------------------------------------------------------------
"""Measurements on sampled waveforms, shared by the line and loop benches.

Times are in seconds. A measurement that finds nothing to measure raises
MeasurementError rather than returning a number.
"""

import numpy


class MeasurementError(ValueError):
    pass


def _checked(time, signal):
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise MeasurementError("time and signal must be equal one-dimensional arrays")
    if not numpy.all(numpy.isfinite(time)) or not numpy.all(numpy.isfinite(signal)):
        raise MeasurementError("waveform holds NaN or infinite samples")
    if numpy.any(numpy.diff(time) < 0):
        raise MeasurementError("time is not monotonic")
    return time, signal


def crossings(time, signal, level, edge="rise"):
    """Interpolated times at which the signal crosses level on the given edge."""
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"unknown edge {edge!r}")
    time, signal = _checked(time, signal)
    above = signal >= level
    if edge == "rise":
        index = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = numpy.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = signal[index], signal[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def following(starts, ends):
    """For each start edge, the delay to the first end edge after it."""
    starts = numpy.asarray(starts, dtype=float)
    ends = numpy.asarray(ends, dtype=float)
    if starts.size == 0 or ends.size == 0:
        raise MeasurementError("no edges to pair")
    index = numpy.searchsorted(ends, starts, side="right")
    keep = index < ends.size
    if not numpy.any(keep):
        raise MeasurementError("no end edge follows any start edge")
    return ends[index[keep]] - starts[keep]


def cycle_delays(reference_rises, tap_rises, period_s):
    """Delay from each reference rise to its tap rise, for delays of 0.5 to 1.5 periods."""
    half = period_s / 2
    return following(numpy.asarray(reference_rises) + half, tap_rises) + half


def line_delay(reference_rises, tap_rises, period_s):
    """Mean of cycle_delays."""
    return float(numpy.mean(cycle_delays(reference_rises, tap_rises, period_s)))


def period(edges):
    edges = numpy.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasurementError("a period needs two edges")
    return float(numpy.mean(numpy.diff(edges)))


def duty_cycle(time, signal, level):
    """High fraction over the whole cycles between the first and last rising edges."""
    rises = crossings(time, signal, level, "rise")
    falls = crossings(time, signal, level, "fall")
    if rises.size < 2:
        raise MeasurementError("duty cycle needs two rising edges")
    highs = []
    for start, stop in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > start) & (falls < stop)]
        if fall.size != 1:
            raise MeasurementError("a cycle has no single falling edge")
        highs.append((fall[0] - start) / (stop - start))
    return float(numpy.mean(highs))


def worst_duty_error(duties):
    """Largest departure from 50 % over a set of duty cycles, in %."""
    duties = numpy.asarray(duties, dtype=float)
    if duties.size == 0 or not numpy.all(numpy.isfinite(duties)):
        raise MeasurementError("no duty cycles")
    return float(numpy.max(numpy.abs(duties - 0.5)) * 100)


def phase_errors(reference_rises, tap_rises, period_s):
    """Error of each tap rise against the reference rise one period before it.

    Positive means the tap is late. Each reference edge is paired with the tap
    edge nearest to one period after it.
    """
    reference = numpy.asarray(reference_rises, dtype=float)
    taps = numpy.asarray(tap_rises, dtype=float)
    if reference.size == 0 or taps.size == 0:
        raise MeasurementError("no edges for a phase error")
    if not period_s > 0:
        raise MeasurementError("period must be positive")
    times, errors = [], []
    for edge in reference:
        target = edge + period_s
        nearest = taps[numpy.argmin(numpy.abs(taps - target))]
        if abs(nearest - target) < period_s / 2:
            times.append(edge)
            errors.append(nearest - target)
    if not errors:
        raise MeasurementError("no tap edge lies within half a period of its target")
    return numpy.array(times), numpy.array(errors)


def reversals(decisions):
    """Indices at which a run of equal decisions changes sign."""
    decisions = numpy.asarray(decisions)
    if decisions.size == 0:
        raise MeasurementError("no decisions")
    return numpy.nonzero(decisions[1:] != decisions[:-1])[0] + 1


def lock_index(errors, decisions, window, hold, least_reversals):
    """First detector cycle from which the error stays inside +-window.

    Lock also needs the decisions to have reversed least_reversals times by
    then, and the error to stay inside for at least hold more cycles.
    """
    errors = numpy.asarray(errors, dtype=float)
    decisions = numpy.asarray(decisions)
    if errors.size != decisions.size:
        raise MeasurementError("one error is needed for each decision")
    flips = reversals(decisions)
    outside = numpy.nonzero(numpy.abs(errors) > window)[0]
    start = 0 if outside.size == 0 else outside[-1] + 1
    if flips.size < least_reversals:
        raise MeasurementError(f"only {flips.size} decision reversals, {least_reversals} needed")
    start = max(start, flips[least_reversals - 1])
    if errors.size - start < hold:
        raise MeasurementError("the error was not held inside the window long enough")
    return int(start)


def dither_mean(errors, decisions):
    """Mean error over the whole dither cycles after the first reversal.

    A dither cycle runs from one reversal to the next reversal of the same
    direction, so the span starts and ends on reversals into the same decision.
    """
    errors = numpy.asarray(errors, dtype=float)
    decisions = numpy.asarray(decisions)
    flips = reversals(decisions)
    if flips.size < 3:
        raise MeasurementError("whole dither cycles need three reversals")
    first = flips[0]
    same = flips[decisions[flips] == decisions[first]]
    if same.size < 2:
        raise MeasurementError("no whole dither cycle")
    return float(numpy.mean(errors[first:same[-1]]))


def dither_bound(errors, decisions):
    """Largest error magnitude from the first reversal on.

    Once the decisions have reversed, the loop dithers about its balance, so
    the mean of any whole dither cycle lies within this bound.
    """
    errors = numpy.asarray(errors, dtype=float)
    decisions = numpy.asarray(decisions)
    if errors.shape != decisions.shape:
        raise MeasurementError("one error is needed for each decision")
    flips = reversals(decisions)
    if flips.size == 0:
        raise MeasurementError("the decisions never reversed")
    return float(numpy.max(numpy.abs(errors[flips[0]:])))


def time_constant(times, errors):
    """Time for the error to fall to 1/e of its starting value."""
    times = numpy.asarray(times, dtype=float)
    errors = numpy.asarray(errors, dtype=float)
    if times.size != errors.size or times.size < 2:
        raise MeasurementError("time constant needs matched samples")
    start = errors[0]
    if start == 0:
        raise MeasurementError("the error starts at zero")
    below = numpy.nonzero(errors / start <= numpy.exp(-1))[0]
    if below.size == 0:
        raise MeasurementError("the error never fell to 1/e of its start")
    k = below[0]
    if k == 0:
        return 0.0
    x0, x1 = errors[k - 1] / start, errors[k] / start
    t0, t1 = times[k - 1], times[k]
    return float(t0 + (numpy.exp(-1) - x0) * (t1 - t0) / (x1 - x0) - times[0])


def band_overlap(ranges):
    """Least overlap of adjacent frequency ranges, in % of the narrower range.

    ranges holds one (fmin, fmax) a band in band order.
    """
    if len(ranges) < 2:
        raise MeasurementError("overlap needs two bands")
    least = None
    for (low_a, high_a), (low_b, high_b) in zip(ranges[:-1], ranges[1:]):
        if not (low_a < high_a and low_b < high_b):
            raise MeasurementError("a band range is empty or reversed")
        shared = min(high_a, high_b) - max(low_a, low_b)
        narrower = min(high_a - low_a, high_b - low_b)
        value = 100.0 * shared / narrower
        least = value if least is None else min(least, value)
    return least

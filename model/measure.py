# ----------------------------------------------------------------------------
# measure.py    lock time and static error of model runs
# ----------------------------------------------------------------------------
import numpy

from .blocks import ModelError


def lock_time(times, locked):
    """Time at which locked last rose, when it then holds to the end of the run."""
    times = numpy.asarray(times, dtype=float)
    locked = numpy.asarray(locked)
    if times.size == 0 or times.shape != locked.shape:
        raise ModelError("lock time needs one locked value for each time")
    if not numpy.all(numpy.isin(locked, (0, 1))):
        raise ModelError("locked must read 0 or 1")
    if not locked[-1]:
        raise ModelError("locked is low at the end of the run")
    low = numpy.nonzero(locked == 0)[0]
    if low.size == 0:
        raise ModelError("locked was already high at the start of the run")
    return float(times[low[-1] + 1])


def static_error(errors, decisions):
    """Mean error over the whole dither cycles of a tracking span.

    A dither cycle runs from a reversal to the next reversal into the same
    decision, so the span starts and ends on reversals of one direction.
    """
    errors = numpy.asarray(errors, dtype=float)
    decisions = numpy.asarray(decisions)
    if errors.size == 0 or errors.shape != decisions.shape:
        raise ModelError("static error needs one decision for each error")
    flips = numpy.nonzero(decisions[1:] != decisions[:-1])[0] + 1
    if flips.size < 3:
        raise ModelError(f"only {flips.size} reversals, whole dither cycles need 3")
    same = flips[decisions[flips] == decisions[flips[0]]]
    if same.size < 2:
        raise ModelError("no whole dither cycle")
    return float(numpy.mean(errors[flips[0]:same[-1]]))


def tracking_spans(autozero, settle=1):
    """Index ranges of tracking between auto-zero refreshes.

    Each span starts settle cycles after a refresh ends and stops where the
    next refresh begins, so a span that runs into the end of the record is
    dropped.
    """
    autozero = numpy.asarray(autozero)
    starts = numpy.nonzero((autozero[:-1] == 1) & (autozero[1:] == 0))[0] + 1
    stops = numpy.nonzero((autozero[:-1] == 0) & (autozero[1:] == 1))[0] + 1
    spans = []
    for start in starts:
        later = stops[stops > start]
        if later.size:
            spans.append((int(start + settle), int(later[0])))
    return spans


def worst_refresh_error(errors, decisions, autozero, least=16):
    """Largest static error, by magnitude, over the spans between refreshes."""
    errors = numpy.asarray(errors, dtype=float)
    decisions = numpy.asarray(decisions)
    spans = tracking_spans(autozero)
    if len(spans) < least:
        raise ModelError(f"only {len(spans)} spans between refreshes, {least} needed")
    values = [static_error(errors[start:stop], decisions[start:stop]) for start, stop in spans]
    worst = max(values, key=abs)
    return worst, values

# ----------------------------------------------------------------------------
# test_measure.py    known answers for the bench measurements
# ----------------------------------------------------------------------------
import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import measure

PERIOD = 200e-12


def square(time, period, duty, delay=0.0, edge=5e-12, high=0.7):
    """Trapezoidal clock with linear edges."""
    phase = numpy.mod(time - delay, period)
    rise = numpy.clip(phase / edge, 0, 1)
    fall = numpy.clip((phase - duty * period) / edge, 0, 1)
    return high * (rise - fall)


@pytest.fixture
def time():
    return numpy.arange(0, 20 * PERIOD, 0.25e-12)


# ---------------------------------------------------------------- crossings
def test_crossings_find_rising_and_falling_edges(time):
    wave = square(time, PERIOD, 0.5, delay=30e-12)
    rises = measure.crossings(time, wave, 0.35, "rise")
    falls = measure.crossings(time, wave, 0.35, "fall")
    assert rises[0] == pytest.approx(30e-12 + 2.5e-12, abs=0.01e-12)
    assert falls[0] == pytest.approx(30e-12 + 100e-12 + 2.5e-12, abs=0.01e-12)
    assert numpy.diff(rises) == pytest.approx(PERIOD, abs=0.01e-12)


def test_crossings_reject_unknown_edge_and_garbled_input(time):
    wave = square(time, PERIOD, 0.5)
    with pytest.raises(measure.MeasurementError):
        measure.crossings(time, wave, 0.35, "both")
    broken = wave.copy()
    broken[100] = numpy.nan
    with pytest.raises(measure.MeasurementError):
        measure.crossings(time, broken, 0.35)
    with pytest.raises(measure.MeasurementError):
        measure.crossings(time[:-1], wave, 0.35)
    with pytest.raises(measure.MeasurementError):
        measure.crossings(time[::-1], wave, 0.35)


# ---------------------------------------------------------------- delay and duty
def test_following_measures_delay_not_its_complement():
    starts = numpy.array([0.0, 200e-12, 400e-12])
    ends = starts + 30e-12
    assert measure.following(starts, ends) == pytest.approx(30e-12)
    assert measure.following(ends, starts) == pytest.approx(170e-12)


def test_following_fails_without_edges():
    with pytest.raises(measure.MeasurementError):
        measure.following([], [1.0])
    with pytest.raises(measure.MeasurementError):
        measure.following([2.0], [1.0])


def test_duty_cycle_known_answer_and_inversion(time):
    wave = square(time, PERIOD, 0.4)
    assert measure.duty_cycle(time, wave, 0.35) == pytest.approx(0.4, abs=1e-3)
    assert measure.duty_cycle(time, 0.7 - wave, 0.35) == pytest.approx(0.6, abs=1e-3)


def test_duty_cycle_fails_on_a_flat_signal(time):
    with pytest.raises(measure.MeasurementError):
        measure.duty_cycle(time, numpy.zeros_like(time), 0.35)


def test_worst_duty_error_in_either_order():
    assert measure.worst_duty_error([0.49, 0.53, 0.5]) == pytest.approx(3.0)
    assert measure.worst_duty_error([0.53, 0.49, 0.5]) == pytest.approx(3.0)
    assert measure.worst_duty_error([0.51, 0.46]) == pytest.approx(4.0)
    with pytest.raises(measure.MeasurementError):
        measure.worst_duty_error([])


def test_line_delay_pairs_edges_beyond_half_a_period():
    reference = numpy.arange(10) * PERIOD
    assert measure.line_delay(reference, reference + 190e-12, PERIOD) == pytest.approx(190e-12)
    assert measure.line_delay(reference, reference + 260e-12, PERIOD) == pytest.approx(260e-12)
    assert measure.line_delay(reference + 190e-12, reference, PERIOD) == pytest.approx(210e-12)
    with pytest.raises(measure.MeasurementError):
        measure.line_delay(reference, [], PERIOD)


def test_period_needs_two_edges():
    assert measure.period([0.0, 200e-12, 400e-12]) == pytest.approx(200e-12)
    with pytest.raises(measure.MeasurementError):
        measure.period([1.0])


# ---------------------------------------------------------------- phase error
def test_phase_error_sign_and_size():
    reference = numpy.arange(10) * PERIOD
    late = reference + PERIOD + 3e-12
    early = reference + PERIOD - 5e-12
    _, errors_late = measure.phase_errors(reference, late, PERIOD)
    _, errors_early = measure.phase_errors(reference, early, PERIOD)
    assert errors_late == pytest.approx(3e-12)
    assert errors_early == pytest.approx(-5e-12)


def test_phase_error_fails_without_edges():
    with pytest.raises(measure.MeasurementError):
        measure.phase_errors([], [1e-9], PERIOD)
    with pytest.raises(measure.MeasurementError):
        measure.phase_errors([0.0], [1e-9], -PERIOD)


# ---------------------------------------------------------------- lock
def bang_bang(start, step, cycles):
    """Error and decisions of an ideal first-order bang-bang loop."""
    errors, decisions = [], []
    error = start
    for _ in range(cycles):
        decision = 1 if error < 0 else 0
        errors.append(error)
        decisions.append(decision)
        error += step if decision else -step
    return numpy.array(errors), numpy.array(decisions)


def test_lock_index_counts_slewing_cycles():
    errors, decisions = bang_bang(-10.0, 0.4, 60)
    index = measure.lock_index(errors, decisions, 2.0, 10, 3)
    # 10 ps at 0.4 ps a cycle enters the window after 20 cycles and
    # reverses near 25, so lock lands on the third reversal
    assert 24 <= index <= 30


def test_lock_index_with_twice_the_step_locks_sooner():
    slow = measure.lock_index(*bang_bang(-10.0, 0.4, 60), 2.0, 10, 3)
    fast = measure.lock_index(*bang_bang(-10.0, 0.8, 60), 2.0, 10, 3)
    assert fast < slow * 0.7


def test_lock_needs_reversals():
    errors = numpy.linspace(-1.5, 1.5, 40)
    decisions = numpy.ones(40, dtype=int)
    with pytest.raises(measure.MeasurementError):
        measure.lock_index(errors, decisions, 2.0, 10, 3)


def test_lock_needs_the_error_held():
    errors, decisions = bang_bang(-10.0, 0.4, 60)
    errors[-3] = 5.0
    with pytest.raises(measure.MeasurementError):
        measure.lock_index(errors, decisions, 2.0, 10, 3)


def test_static_error_over_whole_dither_cycles():
    errors, decisions = bang_bang(-10.3, 0.4, 80)
    offset = 1.5
    mean = measure.dither_mean(errors + offset, decisions)
    assert mean == pytest.approx(offset, abs=0.25)
    assert measure.dither_mean(errors - offset, decisions) == pytest.approx(-offset, abs=0.25)


def test_static_error_fails_without_dither():
    with pytest.raises(measure.MeasurementError):
        measure.dither_mean(numpy.zeros(20), numpy.ones(20, dtype=int))


# ---------------------------------------------------------------- bandwidth
def test_time_constant_of_an_exponential():
    times = numpy.linspace(0, 100e-9, 400)
    tau = 12e-9
    assert measure.time_constant(times, -10 * numpy.exp(-times / tau)) == pytest.approx(tau, rel=0.01)
    assert measure.time_constant(times, 10 * numpy.exp(-times / (2 * tau))) == pytest.approx(2 * tau, rel=0.01)


def test_time_constant_fails_when_the_error_never_falls():
    times = numpy.linspace(0, 1e-9, 10)
    with pytest.raises(measure.MeasurementError):
        measure.time_constant(times, numpy.full(10, -10.0))


# ---------------------------------------------------------------- band overlap
def test_band_overlap_picks_the_least_in_either_order():
    ranges = [(3.6, 6.5), (2.5, 4.8), (1.7, 3.3)]
    # shared 1.2 of 2.3, and 0.8 of 1.6
    assert measure.band_overlap(ranges) == pytest.approx(50.0, abs=0.1)
    swapped = [(3.6, 6.5), (2.5, 4.0), (1.7, 3.3)]
    assert measure.band_overlap(swapped) == pytest.approx(100 * 0.4 / 1.5, abs=0.1)


def test_band_overlap_negative_for_a_gap_and_fails_on_bad_ranges():
    assert measure.band_overlap([(3.0, 5.0), (2.0, 2.5)]) < 0
    with pytest.raises(measure.MeasurementError):
        measure.band_overlap([(3.0, 5.0)])
    with pytest.raises(measure.MeasurementError):
        measure.band_overlap([(5.0, 3.0), (2.0, 4.0)])


def test_dither_bound_is_the_largest_error_after_the_first_reversal():
    errors = [-3.0, -2.0, -1.0, 0.5, 1.4, 1.1, 0.6]
    decisions = [1, 1, 1, 1, 0, 0, 1]
    assert measure.dither_bound(errors, decisions) == pytest.approx(1.4)
    assert measure.dither_bound([-e for e in errors], [1 - d for d in decisions]) == pytest.approx(1.4)
    assert measure.dither_bound([0.2, 0.9, -1.6, 0.4], [1, 0, 0, 1]) == pytest.approx(1.6)


def test_dither_bound_fails_without_a_reversal_or_on_garbled_input():
    with pytest.raises(measure.MeasurementError):
        measure.dither_bound([-3.0, -2.0, -1.0], [1, 1, 1])
    with pytest.raises(measure.MeasurementError):
        measure.dither_bound([-3.0, -2.0], [1, 0, 1])

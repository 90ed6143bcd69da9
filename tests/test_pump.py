# ----------------------------------------------------------------------------
# test_pump.py    pump step and leakage measurements
# ----------------------------------------------------------------------------
import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import measure
import pump

VDD = 0.7
SIZES = dict(hold=-0.02, fine_up=3.0, fine_down=-2.5, coarse_up=24.0, coarse_down=-20.0,
             fine_up_run=3.6, fine_down_run=-3.1, coarse_up_run=29.0, coarse_down_run=-25.0)


def levels_for(cycles, sizes, first=0.0):
    """vctrl at the start of each cycle; the first cycle of a mode moves by first mV."""
    levels, previous = [0.3], None
    for k, (enable, coarse, decision) in enumerate(cycles):
        mode = (enable, coarse)
        if previous is None or mode != previous[:2] or k < pump.SETTLE:
            change = first
        elif not enable:
            change = sizes["hold"]
        else:
            repeat = "_run" if decision == previous[2] else ""
            change = sizes[f"{'coarse' if coarse else 'fine'}_{'down' if decision else 'up'}{repeat}"]
        previous = (enable, coarse, decision)
        levels.append(levels[-1] + change / 1000)
    return numpy.array(levels)


def test_steps_are_read_per_mode():
    cycles = pump.schedule()
    figures = pump.steps(levels_for(cycles, SIZES, first=7.0), cycles)
    for key, value in SIZES.items():
        assert figures[key] == pytest.approx(value, abs=1e-9)


@pytest.mark.parametrize("size", ["fine", "coarse", "fine_run", "coarse_run"])
def test_swapped_pump_fails(size):
    cycles = pump.schedule()
    up, down = f"{size.split('_')[0]}_up", f"{size.split('_')[0]}_down"
    if size.endswith("_run"):
        up, down = up + "_run", down + "_run"
    swapped = dict(SIZES, **{up: SIZES[down], down: SIZES[up]})
    with pytest.raises(measure.MeasurementError):
        pump.steps(levels_for(cycles, swapped), cycles)


def test_schedule_holds_steps_in_a_row_of_each_size():
    cycles = pump.schedule()
    fine = [decision for enable, coarse, decision in cycles if enable and not coarse]
    assert fine[-2 * pump.RUN:] == [1] * pump.RUN + [0] * pump.RUN
    assert fine[:pump.FINE] == [1, 0] * (pump.FINE // 2)


def test_short_or_garbled_levels_fail():
    cycles = pump.schedule()
    levels = levels_for(cycles, SIZES)
    with pytest.raises(measure.MeasurementError):
        pump.steps(levels[:-1], cycles)
    levels[9] = numpy.nan
    with pytest.raises(measure.MeasurementError):
        pump.steps(levels, cycles)


def test_fine_only_schedule_needs_no_coarse_cycle():
    cycles = pump.schedule(hold=1, coarse=0)
    figures = pump.steps(levels_for(cycles, SIZES), cycles, required=("fine_up", "fine_down"))
    assert figures == pytest.approx(dict(fine_up=3.0, fine_down=-2.5))
    with pytest.raises(measure.MeasurementError):
        pump.steps(levels_for(cycles, SIZES), cycles)


def test_cycle_levels_are_read_at_rising_clock_edges():
    period = pump.DETECTOR_PS * 1e-12
    time = numpy.arange(0, 4 * period, 5e-12)
    clock = numpy.where(numpy.mod(time, period) < period / 2, 0.0, VDD)
    vctrl = 0.3 + 0.001 * numpy.floor(time / period)
    levels = pump.cycle_levels(dict(time=time, det_clk=clock, vctrl=vctrl), VDD)
    assert levels == pytest.approx([0.300, 0.301, 0.302, 0.303], abs=1e-6)
    with pytest.raises(measure.MeasurementError):
        pump.cycle_levels(dict(time=time, det_clk=numpy.zeros(time.size), vctrl=vctrl), VDD)


def test_reset_time_constant_of_an_exponential():
    time = numpy.linspace(0, 40e-9, 40001)
    for tau in (2e-9, 4e-9):
        final, reset_ps = pump.reset_figures(dict(time=time, vctrl=0.7 * (1 - numpy.exp(-time / tau))))
        assert final == pytest.approx(0.7, abs=1e-4)
        assert reset_ps == pytest.approx(tau * 1e12, rel=0.01)


def test_reset_that_never_rises_fails():
    time = numpy.linspace(0, 40e-9, 401)
    with pytest.raises(measure.MeasurementError):
        pump.reset_figures(dict(time=time, vctrl=numpy.zeros(time.size)))
    with pytest.raises(measure.MeasurementError):
        pump.reset_figures(dict(time=time, vctrl=0.7 * numpy.exp(-time / 2e-9)))

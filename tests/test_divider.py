# ----------------------------------------------------------------------------
# test_divider.py    known answers for the divider bench measurements
# ----------------------------------------------------------------------------
import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import divider
import measure

VDD = 0.7
PERIOD = 200e-12


def square(time, period, duty, delay=0.0, edge=5e-12):
    phase = numpy.mod(time - delay, period)
    rise = numpy.clip(phase / edge, 0, 1)
    fall = numpy.clip((phase - duty * period) / edge, 0, 1)
    return VDD * (rise - fall)


def figures(ratio=16, duty=0.5, current_a=-10e-6):
    time = numpy.arange(0, 7 * ratio * PERIOD, 0.5e-12)
    clock = square(time, PERIOD, 0.5)
    divided = square(time, ratio * PERIOD, duty, delay=30e-12)
    current = numpy.full_like(time, current_a)
    return divider.divider_figures(time, clock, divided, current, VDD, PERIOD)


# ---------------------------------------------------------------- known answers
def test_divide_by_sixteen():
    found = figures()
    assert found["counts"] == [16, 16, 16]
    assert found["ratio"] == pytest.approx(16, abs=0.01)
    assert found["duty"] == pytest.approx(0.5, abs=0.01)
    assert found["power_uw"] == pytest.approx(7.0, rel=0.01)
    assert divider.check(found) == []


def test_divide_by_eight_fails():
    found = figures(ratio=8)
    assert found["counts"] == [8, 8, 8]
    assert divider.check(found)


def test_divide_by_thirty_two_fails():
    assert divider.check(figures(ratio=32))


@pytest.mark.parametrize("duty", [0.3, 0.7])
def test_duty_either_side_fails(duty):
    found = figures(duty=duty)
    assert found["duty"] == pytest.approx(duty, abs=0.01)
    assert divider.check(found)


# ---------------------------------------------------------------- bad input
def test_stopped_divider_fails():
    time = numpy.arange(0, 7 * 16 * PERIOD, 0.5e-12)
    with pytest.raises(measure.MeasurementError):
        divider.divider_figures(time, square(time, PERIOD, 0.5), numpy.zeros_like(time),
                                numpy.zeros_like(time), VDD, PERIOD)


def test_missing_table_fails(tmp_path):
    with pytest.raises(Exception):
        divider.spice.read_columns(tmp_path / "divider.txt", ["clock", "det_clk", "current"])

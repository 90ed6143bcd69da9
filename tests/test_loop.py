# ----------------------------------------------------------------------------
# test_loop.py    decision sampling and closing-run figures
# ----------------------------------------------------------------------------
import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import loop
import measure

VDD = 0.7


def clock_and_decisions(values, delay_ps):
    """det_clk with a decision that settles delay_ps after each rising edge."""
    period = loop.DETECTOR_PS * 1e-12
    time = numpy.arange(0, (len(values) + 1) * period, 10e-12)
    clock = numpy.where(numpy.mod(time, period) < period / 2, VDD, 0.0)
    clock[0] = 0.0
    decision = numpy.zeros_like(time)
    for index, value in enumerate(values):
        start = index * period + delay_ps * 1e-12
        decision[time >= start] = value * VDD
    return dict(time=time, det_clk=clock, decision=decision)


def test_decisions_are_read_after_they_settle():
    values = [1, 0, 0, 1, 1, 0, 1]
    edges, read = loop.decisions(clock_and_decisions(values, 300), VDD)
    assert list(read[:len(values)]) == values
    assert numpy.diff(edges) == pytest.approx(loop.DETECTOR_PS * 1e-12, abs=20e-12)


def test_a_decision_later_than_the_sample_point_is_read_a_cycle_late():
    values = [1, 0, 1, 0, 1, 0]
    _, read_early = loop.decisions(clock_and_decisions(values, 300), VDD)
    _, read_late = loop.decisions(clock_and_decisions(values, 900), VDD)
    assert list(read_early) != list(read_late)


def test_decisions_fail_without_a_clock():
    table = dict(time=numpy.linspace(0, 1e-8, 100), det_clk=numpy.zeros(100), decision=numpy.zeros(100))
    edges, read = loop.decisions(table, VDD)
    assert edges.size == 0 and read.size == 0
    with pytest.raises(measure.MeasurementError):
        measure.reversals(read)

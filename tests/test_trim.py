# ----------------------------------------------------------------------------
# test_trim.py    known answers for the trim bench
# ----------------------------------------------------------------------------
import math
import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import measure
import trim

VDD    = 0.7
PERIOD = 3.2e-9
STEP   = 1.5e-3


def ladder(plan, time_constants, hold=10):
    """det_clk and a trim difference that moves exponentially to STEP a code after each change."""
    time = numpy.arange(0, (len(plan) * hold + 1) * PERIOD, 10e-12)
    clock = numpy.where(numpy.mod(time, PERIOD) < PERIOD / 2, VDD, 0.0)
    clock[0] = 0.0
    difference = numpy.full_like(time, STEP * plan[0][1])
    for (start, code), (_, before), tau in zip(plan[1:], plan[:-1], time_constants):
        after = time >= start
        level = STEP * before + STEP * (code - before) * (1 - numpy.exp(-(time[after] - start) / tau))
        difference[after] = level
    return dict(time=time, det_clk=clock, trim_v=difference / 2 + 0.5, trim_m=0.5 - difference / 2)


def plan(codes, hold=10):
    return [(0.0 if k == 0 else k * hold * PERIOD - 1e-12, code) for k, code in enumerate(codes)]


# ---------------------------------------------------------------- settling
@pytest.mark.parametrize("codes", [(64, 32), (64, 96)])
def test_an_exponential_settles_at_its_time_constant_times_the_log_of_twice_the_step(codes):
    changes = plan(codes)
    steps = trim.settle_figures(ladder(changes, [2e-9]), VDD, changes)
    assert steps[0]["codes"] == list(codes)
    assert steps[0]["step_v"] == pytest.approx(STEP, rel=1e-3)
    assert steps[0]["settle_s"] == pytest.approx(2e-9 * math.log(64), rel=0.01)


def test_the_slowest_step_is_found_in_either_order():
    changes = plan((64, 32, 64))
    for fast, slow in ((1e-9, 2.5e-9), (2.5e-9, 1e-9)):
        steps = trim.settle_figures(ladder(changes, [fast, slow]), VDD, changes)
        assert steps[0]["settle_s"] == pytest.approx(fast * math.log(64), rel=0.01)
        assert trim.slowest(steps)["settle_s"] == pytest.approx(2.5e-9 * math.log(64), rel=0.01)


def test_a_step_within_half_a_code_at_the_first_edge_settles_before_it():
    changes = plan((64, 63))
    steps = trim.settle_figures(ladder(changes, [0.2e-9]), VDD, changes)
    assert 0 < steps[0]["settle_s"] < PERIOD


def test_a_hold_too_short_to_settle_fails():
    changes = plan((64, 32), hold=3)
    with pytest.raises(measure.MeasurementError):
        trim.settle_figures(ladder(changes, [2e-9], hold=3), VDD, changes)


def test_a_garbled_or_missing_record_fails():
    changes = plan((64, 32))
    table = ladder(changes, [2e-9])
    table["trim_v"][len(table["time"]) // 2] = numpy.nan
    with pytest.raises(measure.MeasurementError):
        trim.settle_figures(table, VDD, changes)
    with pytest.raises(measure.MeasurementError):
        trim.settle_figures(ladder(changes, [2e-9]), VDD, changes[:1])
    with pytest.raises(measure.MeasurementError):
        trim.settle_time([], [], 0.0, 0.0, (64, 32))
    with pytest.raises(measure.MeasurementError):
        trim.slowest([])


def test_a_code_step_that_does_not_move_the_trim_fails():
    changes = plan((64, 32))
    table = ladder(changes, [2e-9])
    table["trim_v"][:] = 0.5
    table["trim_m"][:] = 0.5
    with pytest.raises(measure.MeasurementError):
        trim.settle_figures(table, VDD, changes)


# ---------------------------------------------------------------- logic's wait
def test_the_wait_runs_from_the_code_to_the_edge_of_the_first_counted_decision(tmp_path):
    assert trim.wait_cycles() == 2
    source = tmp_path / "logic.sv"
    source.write_text("            settle_cycles    <= 4'd3;\n")
    assert trim.wait_cycles(source) == 4


def test_a_logic_source_without_one_reset_value_fails(tmp_path):
    with pytest.raises(trim.BenchError):
        trim.wait_cycles(tmp_path / "missing.sv")
    source = tmp_path / "logic.sv"
    source.write_text("settle_cycles <= 4'd1;\nsettle_cycles <= 4'd2;\n")
    with pytest.raises(trim.BenchError):
        trim.wait_cycles(source)


def test_code_changes_fall_on_rising_det_clk_edges():
    changes = trim.changes((64, 32, 96), 4)
    assert [code for _, code in changes] == [64, 32, 96]
    for moment, _ in changes[1:]:
        assert (moment - trim.DETECTOR_PS / 2) % trim.DETECTOR_PS == pytest.approx(0)

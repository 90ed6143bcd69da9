# ----------------------------------------------------------------------------
# test_monitor.py    vctrl_monitor bench measurements on synthetic records
# ----------------------------------------------------------------------------
import math
import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import measure
import monitor
import spice

VDD = 0.7
CYCLE = monitor.DETECTOR_PS * 1e-12
SHARES = (0.76, 0.42)


# ---------------------------------------------------------------- synthetic records
def record(levels, high_v, low_v, high_sense=1, low_sense=-1, high_delay_ps=40.0, low_delay_ps=40.0):
    """det_clk, vctrl and both outputs every 5 ps, vctrl stepping in the low half as the deck does."""
    step = 5e-12
    time = numpy.arange(0, len(levels) * CYCLE, step)
    cycle = numpy.floor(time / CYCLE).astype(int)
    phase = time - cycle * CYCLE
    clock = numpy.clip(phase / 20e-12, 0, 1) * VDD
    clock[phase > CYCLE / 2] = 0.0
    following = numpy.minimum(cycle + (phase >= monitor.STEP_AFTER_PS * 1e-12), len(levels) - 1)
    vctrl = numpy.array(levels)[following]
    table = dict(time=time, det_clk=clock, vctrl=vctrl)
    for name, threshold, sense, delay in (("vctrl_high", high_v, high_sense, high_delay_ps),
                                          ("vctrl_low", low_v, low_sense, low_delay_ps)):
        decided = (sense * (numpy.array(levels) - threshold) > 0).astype(float)
        previous = numpy.concatenate([[decided[0]], decided[:-1]])
        after = phase >= 10e-12 + delay * 1e-12
        table[name] = numpy.where(after, decided[cycle], previous[cycle]) * VDD
    return table


def ramp(low, high, count):
    up = list(numpy.linspace(low, high, count))
    return [low] * monitor.SETTLE_CYCLES + up + up[-2::-1]


# ---------------------------------------------------------------- one ramp
def test_crossing_reads_the_midpoint_and_each_sense():
    vctrl = [0.28, 0.29, 0.30, 0.31]
    assert monitor.crossing(vctrl, [0, 0, 1, 1]) == (pytest.approx(0.295), 1)
    assert monitor.crossing(vctrl, [1, 1, 0, 0]) == (pytest.approx(0.295), -1)
    assert monitor.crossing(vctrl[::-1], [1, 0, 0, 0]) == (pytest.approx(0.305), 1)
    assert monitor.crossing(vctrl[::-1], [0, 0, 1, 1]) == (pytest.approx(0.295), -1)


def test_crossing_fails_without_one_clean_change():
    with pytest.raises(measure.MeasurementError):
        monitor.crossing([0.1, 0.2, 0.3], [1, 1, 1])
    with pytest.raises(measure.MeasurementError):
        monitor.crossing([0.1, 0.2, 0.3, 0.4], [0, 1, 0, 1])
    with pytest.raises(measure.MeasurementError):
        monitor.crossing([0.1, 0.3, 0.2], [0, 1, 1])
    with pytest.raises(measure.MeasurementError):
        monitor.crossing([0.1, 0.2, math.nan], [0, 1, 1])
    with pytest.raises(measure.MeasurementError):
        monitor.crossing([0.1, 0.2, 0.3], [0, 1, 2])
    with pytest.raises(measure.MeasurementError):
        monitor.crossing([0.1, 0.2, 0.3], [0, 1])


# ---------------------------------------------------------------- up and down
def test_threshold_averages_both_ramps_in_either_order():
    vctrl = [0.27, 0.28, 0.29, 0.30, 0.31, 0.32, 0.31, 0.30, 0.29, 0.28, 0.27]
    levels = [1, 1, 1, 1, 0, 0, 0, 0, 1, 1, 1]
    volts, sense, hysteresis = monitor.threshold(vctrl, levels)
    assert (volts, sense, hysteresis) == (pytest.approx(0.300), -1, pytest.approx(0.010))
    levels = [1, 1, 0, 0, 0, 0, 0, 0, 0, 1, 1]
    volts, sense, hysteresis = monitor.threshold(vctrl, levels)
    assert (volts, sense, hysteresis) == (pytest.approx(0.285), -1, pytest.approx(0.0))


def test_threshold_fails_on_a_sense_that_changes_or_no_turn():
    vctrl = [0.27, 0.28, 0.29, 0.30, 0.29, 0.28, 0.27]
    with pytest.raises(measure.MeasurementError):
        monitor.threshold(vctrl, [0, 0, 1, 1, 1, 1, 1])
    with pytest.raises(measure.MeasurementError):
        monitor.threshold([0.27, 0.28, 0.29, 0.30], [0, 0, 1, 1])


# ---------------------------------------------------------------- delays
def test_resolve_delays_from_the_last_rise():
    clock = [0.0, CYCLE, 2 * CYCLE]
    edges = [50e-12, CYCLE + 120e-12]
    assert monitor.resolve_delays(clock, edges) == pytest.approx([50.0, 120.0])
    with pytest.raises(measure.MeasurementError):
        monitor.resolve_delays([CYCLE], [50e-12])
    with pytest.raises(measure.MeasurementError):
        monitor.resolve_delays(clock, [CYCLE / 2 + 100e-12])
    with pytest.raises(measure.MeasurementError):
        monitor.resolve_delays([], [50e-12])


def test_worst_delay_in_both_orders():
    assert monitor.worst_delay([40.0, 90.0, 55.0]) == 90.0
    assert monitor.worst_delay([90.0, 40.0, 55.0][::-1]) == 90.0
    with pytest.raises(measure.MeasurementError):
        monitor.worst_delay([])


# ---------------------------------------------------------------- whole record
def test_figures_of_a_clean_monitor():
    table = record(ramp(0.20, 0.60, 81), high_v=0.532, low_v=0.294, high_delay_ps=45.0, low_delay_ps=90.0)
    found = monitor.figures(table, VDD)
    assert found["high_threshold_v"] == pytest.approx(0.532, abs=0.003)
    assert found["low_threshold_v"] == pytest.approx(0.294, abs=0.003)
    assert (found["high_sense"], found["low_sense"]) == (1, -1)
    assert found["delay_ps"] == pytest.approx(90.0, abs=6.0)


def test_figures_of_a_swapped_low_comparator():
    table = record(ramp(0.20, 0.60, 81), high_v=0.532, low_v=0.294, low_sense=1, high_delay_ps=90.0,
                   low_delay_ps=45.0)
    found = monitor.figures(table, VDD)
    assert found["low_sense"] == 1 and found["high_sense"] == 1
    assert found["low_threshold_v"] == pytest.approx(0.294, abs=0.003)
    assert found["delay_ps"] == pytest.approx(90.0, abs=6.0)


def test_figures_fail_when_an_output_never_switches():
    table = record(ramp(0.20, 0.50, 61), high_v=0.532, low_v=0.294)
    with pytest.raises(measure.MeasurementError):
        monitor.figures(table, VDD)


def test_staircase_goes_up_then_down_finely_near_each_threshold():
    levels = monitor.staircase(VDD, SHARES)
    peak = int(numpy.argmax(levels))
    assert numpy.all(numpy.diff(levels[monitor.SETTLE_CYCLES - 1:peak + 1]) > 0)
    assert numpy.all(numpy.diff(levels[peak:]) < 0)
    assert levels[-1] == pytest.approx(monitor.LOWEST_SHARE * VDD)
    assert levels[peak] >= monitor.HIGHEST_SHARE * VDD
    steps = numpy.diff(levels[:peak + 1])
    near = [abs(a - share * VDD) < 0.005 for a in levels[:peak] for share in SHARES]
    assert any(near)
    for start, size in zip(levels[:peak], steps):
        if any(abs(start - share * VDD) < 0.01 for share in SHARES):
            assert size == pytest.approx(monitor.FINE_MV / 1000)


def test_characterise_fails_on_a_garbled_record(tmp_path, monkeypatch):
    def garbled(deck, folder, name="bench", timeout=3600, **options):
        pathlib.Path(folder).mkdir(parents=True, exist_ok=True)
        (pathlib.Path(folder) / "monitor.txt").write_text("0 0.1 0 0.2\n1e-12 0.1 1e-12 0.2\n")
        return ""

    monkeypatch.setattr(spice, "run", garbled)
    monkeypatch.setattr(spice, "supply", lambda corner=None: VDD)
    monkeypatch.setattr(monitor, "nominal_shares", lambda: SHARES)
    monkeypatch.setattr(spice, "header", lambda corner=None: "* header\n")
    monkeypatch.setattr(spice, "cells", lambda names, corner=None: "* cells\n")
    with pytest.raises(spice.SimulationError):
        monitor.characterise(tmp_path, "tt")

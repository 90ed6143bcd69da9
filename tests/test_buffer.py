# ----------------------------------------------------------------------------
# test_buffer.py    known answers for the buffer bench measurements
# ----------------------------------------------------------------------------
import pathlib
import re
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import buffer
import measure
import netlist
import spice

VDD = 0.7
PERIOD = 200e-12


def square(time, duty, delay, edge, low, high):
    """Trapezoidal clock with linear edges."""
    phase = numpy.mod(time - delay, PERIOD)
    rise = numpy.clip(phase / edge, 0, 1)
    fall = numpy.clip((phase - duty * PERIOD) / edge, 0, 1)
    return low + (high - low) * (rise - fall)


def waveforms(complement_rise_ps=5.0, complement_fall_ps=3.0, duty=0.46):
    """Stage input crossing zero at 10 ps, tap rising through vdd/2 at 42.5 ps."""
    time = numpy.arange(0, 12 * PERIOD, 0.25e-12)
    stage_p = square(time, 0.5, 0.0, 20e-12, 0.45, 0.65)
    stage_n = square(time, 0.5, PERIOD / 2, 20e-12, 0.45, 0.65)
    tap = square(time, duty, 40e-12, 5e-12, 0.0, VDD)
    start = 40e-12 + complement_fall_ps * 1e-12
    stretch = (complement_rise_ps - complement_fall_ps) * 1e-12 / PERIOD
    complement = VDD - square(time, duty + stretch, start, 5e-12, 0.0, VDD)
    return dict(time=time, in_p=stage_p, in_n=stage_n, out_p=stage_p + 0.05,
                out_n=stage_n + 0.05, tap=tap, tap_b=complement,
                current=numpy.full_like(time, -100e-6))


# ---------------------------------------------------------------- one run
def test_edge_figures_known_answers():
    figures = buffer.edge_figures(waveforms(), VDD, 2 * PERIOD)
    assert figures["duty_pct"] == pytest.approx(46.0, abs=0.01)
    assert figures["complement_duty_pct"] == pytest.approx(53.0, abs=0.01)
    assert figures["delay_ps"] == pytest.approx(32.5, abs=0.01)
    assert figures["skew_rise_ps"] == pytest.approx(3.0, abs=0.01)
    assert figures["skew_fall_ps"] == pytest.approx(5.0, abs=0.01)
    assert figures["swing_mv"] == pytest.approx(400.0, abs=0.1)
    assert figures["power_uw"] == pytest.approx(70.0, abs=0.01)


def test_edge_figures_keep_the_skews_with_their_edges():
    figures = buffer.edge_figures(waveforms(complement_rise_ps=2.0, complement_fall_ps=6.0),
                                  VDD, 2 * PERIOD)
    assert figures["skew_rise_ps"] == pytest.approx(6.0, abs=0.01)
    assert figures["skew_fall_ps"] == pytest.approx(2.0, abs=0.01)


def test_edge_figures_delay_follows_the_tap_not_the_stage():
    early = buffer.edge_figures(waveforms(), VDD, 2 * PERIOD)
    table = waveforms()
    table["tap"] = numpy.roll(table["tap"], 40)
    late = buffer.edge_figures(table, VDD, 2 * PERIOD)
    assert late["delay_ps"] - early["delay_ps"] == pytest.approx(10.0, abs=0.01)


def test_edge_figures_reject_garbled_runs():
    table = waveforms()
    del table["tap_b"]
    with pytest.raises(measure.MeasurementError):
        buffer.edge_figures(table, VDD, 2 * PERIOD)
    table = waveforms()
    table["tap"][5000] = numpy.nan
    with pytest.raises(measure.MeasurementError):
        buffer.edge_figures(table, VDD, 2 * PERIOD)
    with pytest.raises(measure.MeasurementError):
        buffer.edge_figures(waveforms(), VDD, 20 * PERIOD)
    table = waveforms()
    table["tap"] = numpy.zeros_like(table["tap"])
    with pytest.raises(measure.MeasurementError):
        buffer.edge_figures(table, VDD, 2 * PERIOD)


def test_duty_drift_sign_and_size():
    table = waveforms()
    assert buffer.duty_drift(table, VDD, 2 * PERIOD) == pytest.approx(0.0, abs=1e-6)
    late = waveforms(duty=0.50)
    middle = table["time"] >= 7 * PERIOD
    table["tap"][middle] = late["tap"][middle]
    assert buffer.duty_drift(table, VDD, 2 * PERIOD) == pytest.approx(4.0, abs=0.01)
    table["tap"] = waveforms(duty=0.46)["tap"]
    table["tap"][~middle] = late["tap"][~middle]
    assert buffer.duty_drift(table, VDD, 2 * PERIOD) == pytest.approx(-4.0, abs=0.01)


def test_duty_drift_fails_without_edges():
    table = waveforms()
    table["tap"] = numpy.full_like(table["tap"], VDD)
    with pytest.raises(measure.MeasurementError):
        buffer.duty_drift(table, VDD, 2 * PERIOD)


# ---------------------------------------------------------------- over the seeds
def row(duty, delay, rise, fall):
    return dict(duty_pct=duty, delay_ps=delay, skew_rise_ps=rise, skew_fall_ps=fall,
                power_uw=250.0, swing_mv=280.0)


def test_spread_known_answer_and_bad_input():
    assert buffer.spread([1.0, 2.0, 3.0]) == pytest.approx((2.0, 1.0))
    with pytest.raises(measure.MeasurementError):
        buffer.spread([1.0])
    with pytest.raises(measure.MeasurementError):
        buffer.spread([1.0, numpy.nan, 2.0])


def test_summary_takes_the_worse_skew_in_either_order():
    rows = [row(49.0, 60.0, 6.0, 5.0), row(51.0, 62.0, 6.2, 5.6), row(50.0, 64.0, 6.4, 6.2)]
    swapped = [row(r["duty_pct"], r["delay_ps"], r["skew_fall_ps"], r["skew_rise_ps"]) for r in rows]
    for table in (rows, swapped):
        figures = buffer.summary(table)
        assert figures["complement_skew_sigma_ps"] == pytest.approx(0.6, abs=1e-9)
        assert figures["duty_mean_pct"] == pytest.approx(50.0)
        assert figures["duty_sigma_pct"] == pytest.approx(1.0)
        assert figures["delay_sigma_ps"] == pytest.approx(2.0)


def test_summary_worst_duty_error_in_either_order():
    rows = [row(47.0, 60.0, 6.0, 5.0), row(51.0, 61.0, 6.0, 5.0), row(52.0, 62.0, 6.0, 5.0)]
    assert buffer.summary(rows)["duty_worst_error_pct"] == pytest.approx(3.0)
    assert buffer.summary(rows[::-1])["duty_worst_error_pct"] == pytest.approx(3.0)


def test_summary_rejects_no_runs():
    with pytest.raises(measure.MeasurementError):
        buffer.summary([])


# ---------------------------------------------------------------- deck
def test_bound_ports_by_name_and_missing_net():
    table = {"mixer": (["vdd", "vss", "in0", "bias_n"], [])}
    line = buffer.bound(table, "mixer", "xlegs", dict(vdd="vdd", vss="0", in0="tap_b", bias_n="b"))
    assert line.split() == ["xlegs", "vdd", "0", "tap_b", "b", "mixer"]
    with pytest.raises(buffer.BenchError):
        buffer.bound(table, "mixer", "xlegs", dict(vdd="vdd", vss="0", in0="tap_b"))
    with pytest.raises(buffer.BenchError):
        buffer.bound(table, "offset_delay", "xoffset", {})


def test_deck_draws_mismatch_on_the_driving_stage_and_buffer_only():
    text = buffer.deck(3, "tt")
    mismatched = [line.split()[0] for line in text.splitlines() if "delvtrand" in line]
    assert mismatched
    assert all(name.lower().startswith(("nxdrive.", "nxbuffer.")) for name in mismatched)
    assert any(name.lower().startswith("nxdrive.") for name in mismatched)
    assert any(name.lower().startswith("nxbuffer.") for name in mismatched)
    tail = next(line for line in text.splitlines() if line.lower().startswith("nxbuffer.ntail "))
    fins = int(re.search(r"nfin=(\d+)", tail).group(1))
    assert f"delvtrand={netlist.offset(3, 'xbuffer.ntail', fins):.6e}" in tail
    assert "delvtrand" not in buffer.deck(None, "tt")

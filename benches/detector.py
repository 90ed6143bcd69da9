#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# detector.py    comparator ramp, trim, mixer slope and noise
# ----------------------------------------------------------------------------
"""Detector bench: comparator thresholds, trim, mixer slope and noise.

The comparator is driven through the mixers' own 10 kOhm and 75 fF, with the
charge pump and replica bias on its output and det_clk from a 200 ohm source.
"""

import argparse
import json
import math
import os
import pathlib
import sys
import time

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import measure
import netlist
import spice

# ---------------------------------------------------------------- settings
DETECTOR_PS   = 3200.0      # det_clk at 312.5 MHz
CLOCK_EDGE_PS = 20.0
COMMON_SHARE  = 0.76        # mixer outputs near lock, in shares of vdd
SETTLE_CYCLES = 4           # trim ladder, bias and pump before the first ramp
READ_AFTER_PS = 1500.0      # decision read just before the falling edge
SAMPLE_AHEAD_PS = 10.0      # input read this long before the clock crosses vdd/2
TRIM_BITS     = 7
MID_CODE      = 64
MAX_STEP_PS   = 2.0

COMPARATOR_LEAVES = ["comparator", "charge_pump", "replica_bias"]


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- measurements
def _record(inputs, decisions):
    inputs = numpy.asarray(inputs, dtype=float)
    decisions = numpy.asarray(decisions)
    if inputs.ndim != 1 or inputs.shape != decisions.shape or inputs.size < 2:
        raise measure.MeasurementError("one input is needed for each decision")
    if not numpy.all(numpy.isfinite(inputs)):
        raise measure.MeasurementError("input record holds NaN or infinite values")
    if not numpy.all((decisions == 0) | (decisions == 1)):
        raise measure.MeasurementError("decisions must be 0 or 1")
    return inputs, decisions.astype(int)


def threshold(inputs, decisions):
    """Input at which one ramp's decisions flip, midway between the two samples.

    A rising ramp must start at 0 and end at 1, a falling ramp the reverse, with
    exactly one flip between.
    """
    inputs, decisions = _record(inputs, decisions)
    steps = numpy.diff(inputs)
    if numpy.all(steps > 0):
        first, last = 0, 1
    elif numpy.all(steps < 0):
        first, last = 1, 0
    else:
        raise measure.MeasurementError("the ramp is not monotonic")
    if decisions[0] != first or decisions[-1] != last:
        raise measure.MeasurementError("the threshold lies outside the ramp")
    flips = numpy.nonzero(decisions[1:] != decisions[:-1])[0]
    if flips.size != 1:
        raise measure.MeasurementError(f"{flips.size} flips in one ramp, one expected")
    k = flips[0]
    return float((inputs[k] + inputs[k + 1]) / 2)


def hysteresis(up_inputs, up_decisions, down_inputs, down_decisions):
    """Thresholds of a rising and a falling ramp, their difference and mean."""
    rising = threshold(up_inputs, up_decisions)
    falling = threshold(down_inputs, down_decisions)
    if not numpy.all(numpy.diff(up_inputs) > 0) or not numpy.all(numpy.diff(down_inputs) < 0):
        raise measure.MeasurementError("the up ramp must rise and the down ramp fall")
    return dict(up=rising, down=falling, hysteresis=rising - falling, mean=(rising + falling) / 2)


def split_ramp(inputs, decisions):
    """Splits a record that rises and then falls at its largest input."""
    inputs, decisions = _record(inputs, decisions)
    top = int(numpy.argmax(inputs))
    if top == 0 or top == inputs.size - 1:
        raise measure.MeasurementError("the record does not rise and then fall")
    return (inputs[:top + 1], decisions[:top + 1]), (inputs[top:], decisions[top:])


def sampled(table, vdd, read_after_ps=READ_AFTER_PS, ahead_ps=SAMPLE_AHEAD_PS):
    """Clock edges, differential input (mV) and decision of each detector cycle."""
    edges = measure.crossings(table["time"], table["det_clk"], vdd / 2, "rise")
    keep = edges + read_after_ps * 1e-12 < table["time"][-1]
    edges = edges[keep]
    if edges.size == 0:
        raise measure.MeasurementError("no detector clock edge")
    difference = table["in_p"] - table["in_n"]
    inputs = numpy.interp(edges - ahead_ps * 1e-12, table["time"], difference) * 1e3
    levels = numpy.interp(edges + read_after_ps * 1e-12, table["time"], table["decision"])
    if numpy.any((levels > 0.2 * vdd) & (levels < 0.8 * vdd)):
        raise measure.MeasurementError("a decision is not settled when it is read")
    return edges, inputs, (levels > vdd / 2).astype(int)


def decision_delays(table, vdd):
    """Delay from each det_clk rise to a decision edge within its high phase, in ps."""
    clock = measure.crossings(table["time"], table["det_clk"], vdd / 2, "rise")
    changes = numpy.sort(numpy.concatenate([
        measure.crossings(table["time"], table["decision"], vdd / 2, "rise"),
        measure.crossings(table["time"], table["decision"], vdd / 2, "fall")]))
    if clock.size == 0 or changes.size == 0:
        raise measure.MeasurementError("no clock or no decision edge")
    index = numpy.searchsorted(clock, changes, side="right") - 1
    keep = index >= 0
    delays = (changes[keep] - clock[index[keep]]) * 1e12
    return delays[delays < DETECTOR_PS / 2]


def line_fit(x, y):
    """Slope and intercept of a least-squares line."""
    x = numpy.asarray(x, dtype=float)
    y = numpy.asarray(y, dtype=float)
    if x.size != y.size or x.size < 2 or numpy.ptp(x) == 0:
        raise measure.MeasurementError("a line needs two distinct points")
    if not numpy.all(numpy.isfinite(y)):
        raise measure.MeasurementError("a line through NaN")
    slope, intercept = numpy.polyfit(x, y, 1)
    return float(slope), float(intercept)


# ---------------------------------------------------------------- decks
def logic_level(net, value):
    """A logic input held by a driver of 1 kOhm."""
    return f"v{net} {net}_source 0 {{{int(value)}*vdd}}\nr{net} {net}_source {net} 1k\n"


def trim_levels(code):
    if not 0 <= code < 2 ** TRIM_BITS:
        raise BenchError(f"trim code {code} out of range")
    return "".join(logic_level(f"trim{bit}", (code >> bit) & 1) for bit in range(TRIM_BITS))


def detector_clock(delay_ps=DETECTOR_PS / 2):
    high = DETECTOR_PS / 2 - CLOCK_EDGE_PS
    return (f"vdetector det_source 0 pulse(0 {{vdd}} {delay_ps:.1f}p {CLOCK_EDGE_PS}p "
            f"{CLOCK_EDGE_PS}p {high:.1f}p {DETECTOR_PS:.1f}p)\n"
            "rdetector det_source det_clk 200\n")


def ramp_plan(segments, settle_cycles=SETTLE_CYCLES):
    """Times of a sequence of ramps, one (code, from_mv, to_mv, cycles) a segment.

    Each segment holds its first input for settle_cycles while a new trim code
    settles, then moves linearly across its cycles. Returns the PWL corners of
    the input, the trim code steps and each segment's measuring window in ps.
    """
    if not segments:
        raise BenchError("no ramp segments")
    now = 0.0
    points = [(0.0, segments[0][1])]
    codes, windows = [], []
    previous = None
    for code, begin, end, cycles in segments:
        if cycles < 2:
            raise BenchError("a ramp needs two cycles")
        if points[-1][1] != begin:
            points.append((now + 1.0, begin))
        if code != previous:
            codes.append((now, code))
            hold = settle_cycles if previous is None else max(2, settle_cycles // 2)
            now += hold * DETECTOR_PS
            points.append((now, begin))
            previous = code
        windows.append((now, now + cycles * DETECTOR_PS))
        now += cycles * DETECTOR_PS
        points.append((now, end))
    return points, codes, windows, now + DETECTOR_PS


def ramp_sources(points, common):
    plus = " ".join(f"{t:.1f}p {common + v / 2000:.6f}" for t, v in points)
    minus = " ".join(f"{t:.1f}p {common - v / 2000:.6f}" for t, v in points)
    return f"""vin_p in_p_source 0 pwl({plus})
vin_n in_n_source 0 pwl({minus})
rin_p in_p_source in_p {{10k*res_scale}}
rin_n in_n_source in_n {{10k*res_scale}}
cin_p in_p 0 {{75f*cap_scale}}
cin_n in_n 0 {{75f*cap_scale}}
"""


def trim_sources(codes):
    """Trim bits as logic levels through 1 kOhm, switching with 20 ps edges."""
    if any(not 0 <= code < 2 ** TRIM_BITS for _, code in codes):
        raise BenchError("trim code out of range")
    lines = []
    for bit in range(TRIM_BITS):
        corners = []
        level = (codes[0][1] >> bit) & 1
        corners.append(f"0 {{{level}*vdd}}")
        for start, code in codes[1:]:
            new = (code >> bit) & 1
            corners.append(f"{start:.1f}p {{{level}*vdd}} {start + 20:.1f}p {{{new}*vdd}}")
            level = new
        lines.append(f"vtrim{bit} trim{bit}_source 0 pwl({' '.join(corners)})\n"
                     f"rtrim{bit} trim{bit}_source trim{bit} 1k\n")
    return "".join(lines)


def comparator_body(corner, seed):
    """Comparator with the pump and bias on its output, flat when seeded."""
    ports = {
        "comparator": "vdd 0 det_clk in_p in_n trim0 trim1 trim2 trim3 trim4 trim5 trim6 decision",
        "charge_pump": "vdd 0 det_clk decision pump_enable coarse vctrl_reset pump_p pump_n vctrl",
        "replica_bias": "vdd 0 vctrl vbn vbp bias_n pump_p pump_n",
    }
    names = {"comparator": "xdut", "charge_pump": "xpump", "replica_bias": "xbias"}
    if seed is None:
        text = spice.cells(COMPARATOR_LEAVES, corner)
        text += "".join(f"{names[cell]} {ports[cell]} {cell}\n" for cell in COMPARATOR_LEAVES)
        return text
    files = spice.netlist_files(COMPARATOR_LEAVES)
    return "".join(netlist.flat_instance(files, cell, names[cell], ports[cell].split(), seed=seed)
                   for cell in COMPARATOR_LEAVES)


def ramp_deck(segments, corner=None, seed=None):
    vdd = spice.supply(corner)
    points, codes, _, stop_ps = ramp_plan(segments)
    return f"""* detector bench ramp
{spice.header(corner)}
vsupply vdd 0 pwl(0 0 50p {{vdd}})
{detector_clock()}{ramp_sources(points, COMMON_SHARE * vdd)}{trim_sources(codes)}{logic_level('pump_enable', 1)}{logic_level('coarse', 0)}{logic_level('vctrl_reset', 0)}
{comparator_body(corner, seed)}
.ic v(vctrl)={0.55 * vdd:.4f}
.control
tran 1p {stop_ps:.1f}p 0 {MAX_STEP_PS}p uic
wrdata ramp.txt v(det_clk) v(in_p) v(in_n) v(decision)
.endc
.end
"""


RAMP_COLUMNS = ["det_clk", "in_p", "in_n", "decision"]


def run_ramp(folder, segments, corner=None, seed=None, name="ramp"):
    """Runs one ramp deck and returns each segment's samples and the delays."""
    vdd = spice.supply(corner)
    started = time.time()
    spice.run(ramp_deck(segments, corner, seed), folder, name)
    seconds = time.time() - started
    table = spice.read_columns(pathlib.Path(folder) / "ramp.txt", RAMP_COLUMNS)
    edges, inputs, decisions = sampled(table, vdd)
    _, _, windows, _ = ramp_plan(segments)
    records = []
    for start, stop in windows:
        inside = (edges >= start * 1e-12) & (edges < stop * 1e-12)
        records.append((inputs[inside], decisions[inside]))
    return dict(records=records, delays=decision_delays(table, vdd), seconds=seconds)


# ---------------------------------------------------------------- mixer slope
PERIOD_PS     = 200.0       # 5 GHz input
DRIFT_PS      = 0.4         # tap 8 clock period longer by this, so the skew sweeps
AUTOZERO_NS   = 5.0
SWEEP_NS      = (8.5, 14.5)
SWEEP_SPAN_PS = 12.0
VCTRL_SHARE   = 0.6         # inside the usable window

SLOPE_LEAVES = ["tap_buffer", "tap_load", "offset_delay", "mixer", "comparator", "replica_bias"]


def clock_source(name, period_ps, delay_ps=0.0):
    """Differential CML clock through 50 ohm, 400 mV differential, 20 ps edges."""
    half = period_ps / 2
    return f"""v{name}_p {name}_source_p 0 pulse({{vdd-0.25}} {{vdd-0.05}} {delay_ps:.3f}p 20p 20p {half - 20:.3f}p {period_ps:.3f}p)
v{name}_n {name}_source_n 0 pulse({{vdd-0.05}} {{vdd-0.25}} {delay_ps:.3f}p 20p 20p {half - 20:.3f}p {period_ps:.3f}p)
r{name}_p {name}_source_p {name}_p 50
r{name}_n {name}_source_n {name}_n 50
"""


def instances(parts, leaves, corner, seed):
    """Instance lines, or flat seeded netlists of the same instances."""
    if seed is None:
        return spice.cells(leaves, corner) + spice.levels(["phase_detector"]) + "".join(
            f"{name} {nets} {cell}\n" for name, nets, cell in parts)
    files = spice.netlist_files(leaves) + spice.level_files(["phase_detector"])
    return "".join(netlist.flat_instance(files, cell, name, nets.split(), seed=seed)
                   for name, nets, cell in parts)


def slope_deck(corner=None, seed=None):
    """Two tap buffers into the detector, auto-zero first, then a skew sweep.

    The tap 8 clock runs DRIFT_PS slower than the reference, so the tap 8
    rising-edge error crosses zero in the middle of the sweep window.
    """
    middle_ps = sum(SWEEP_NS) / 2 * 1000
    start_error = -DRIFT_PS * middle_ps / PERIOD_PS
    delay_ps = start_error % PERIOD_PS
    parts = [
        ("xbias", "vdd 0 vctrl vbn vbp bias_n pump_p pump_n", "replica_bias"),
        ("xref_buffer", "vdd 0 ref_p ref_n bias_n ref ref_b", "tap_buffer"),
        ("xtap_buffer", "vdd 0 tap_p tap_n bias_n tap8 tap8_b", "tap_buffer"),
        ("xref_load", "vdd 0 ref", "tap_load"),
        ("xtap_load", "vdd 0 tap8", "tap_load"),
        ("xdetector", "vdd 0 ref_b tap8_b autozero det_clk trim0 trim1 trim2 trim3 trim4 trim5 "
                      "trim6 decision bias_n", "phase_detector"),
    ]
    stop_ps = SWEEP_NS[1] * 1000 + PERIOD_PS
    switch_ps = AUTOZERO_NS * 1000
    return f"""* detector bench slope
{spice.header(corner)}
vsupply vdd 0 pwl(0 0 50p {{vdd}})
vcontrol vctrl_source 0 {{{VCTRL_SHARE}*vdd}}
rcontrol vctrl_source vctrl 1k
{clock_source('ref', PERIOD_PS)}{clock_source('tap', PERIOD_PS + DRIFT_PS, delay_ps)}{detector_clock()}{trim_levels(MID_CODE)}vautozero autozero_source 0 pwl(0 {{vdd}} {switch_ps:.1f}p {{vdd}} {switch_ps + 20:.1f}p 0)
rautozero autozero_source autozero 1k
{instances(parts, SLOPE_LEAVES, corner, seed)}
.control
tran 1p {stop_ps:.1f}p 0 1p uic
wrdata slope.txt v(ref) v(tap8) v(xdetector.track) v(xdetector.replica)
.endc
.end
"""


SLOPE_COLUMNS = ["ref", "tap8", "track", "replica"]


def edge_errors(time, reference, tap, vdd, period_s):
    """Reference rises and the tap rise nearest each, as errors in ps."""
    starts = measure.crossings(time, reference, vdd / 2, "rise")
    times, errors = measure.phase_errors(starts - period_s, measure.crossings(time, tap, vdd / 2, "rise"),
                                         period_s)
    return times + period_s, errors * 1e12


def period_means(time, signal, starts, period_s):
    """Mean of a signal over one period from each start."""
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    means = []
    for start in starts:
        if start < time[0] or start + period_s > time[-1]:
            raise measure.MeasurementError("a period lies outside the record")
        grid = numpy.linspace(start, start + period_s, 41)
        means.append(numpy.trapezoid(numpy.interp(grid, time, signal), grid) / period_s)
    return numpy.array(means)


def slope_figures(table, vdd):
    """Auto-zero offset, slope and output levels of one slope run."""
    period_s = PERIOD_PS * 1e-12
    time = table["time"]
    difference = table["track"] - table["replica"]

    # auto-zero, last nanosecond before the switch
    starts = numpy.arange(AUTOZERO_NS - 1.0, AUTOZERO_NS - 0.1, PERIOD_PS / 1000) * 1e-9
    autozero_mv = float(numpy.mean(period_means(time, difference, starts, period_s))) * 1e3

    # sweep
    edges, errors = edge_errors(time, table["ref"], table["tap8"], vdd, period_s)
    keep = (edges > SWEEP_NS[0] * 1e-9) & (edges + period_s < SWEEP_NS[1] * 1e-9)
    edges, errors = edges[keep], errors[keep]
    if edges.size < 10 or numpy.ptp(errors) < SWEEP_SPAN_PS / 2:
        raise measure.MeasurementError("the sweep holds too few edges or too little skew")
    differences = period_means(time, difference, edges, period_s) * 1e3
    slope, intercept = line_fit(errors, differences)
    centre = numpy.argmin(numpy.abs(errors))
    return dict(slope_mv_per_ps=slope, autozero_mv=autozero_mv, balance_mv=intercept,
                track_v=float(period_means(time, table["track"], edges[centre:centre + 1], period_s)[0]),
                replica_v=float(period_means(time, table["replica"], edges[centre:centre + 1], period_s)[0]),
                error_span_ps=(float(errors.min()), float(errors.max())))


def run_slope(folder, corner=None, seed=None):
    vdd = spice.supply(corner)
    started = time.time()
    spice.run(slope_deck(corner, seed), folder, "slope")
    table = spice.read_columns(pathlib.Path(folder) / "slope.txt", SLOPE_COLUMNS)
    figures = slope_figures(table, vdd)
    figures["seconds"] = time.time() - started
    return figures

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
COMMON_MODE   = 0.55        # mixer outputs near lock, volts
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


def ramp_points(segments, start_ps):
    """PWL corners of a differential input, one (from_mv, to_mv, cycles) a segment.

    The input moves linearly across each segment, so each sample sits one step
    further along it.
    """
    points = [(0.0, segments[0][0])]
    now = start_ps
    points.append((now, segments[0][0]))
    for begin, end, cycles in segments:
        if points[-1][1] != begin:
            points.append((now + 1.0, begin))
        now += cycles * DETECTOR_PS
        points.append((now, end))
    return points


def ramp_sources(points, vdd_common):
    plus = " ".join(f"{t:.1f}p {vdd_common + v / 2000:.6f}" for t, v in points)
    minus = " ".join(f"{t:.1f}p {vdd_common - v / 2000:.6f}" for t, v in points)
    return f"""vin_p in_p_source 0 pwl({plus})
vin_n in_n_source 0 pwl({minus})
rin_p in_p_source in_p {{10k*res_scale}}
rin_n in_n_source in_n {{10k*res_scale}}
cin_p in_p 0 {{75f*cap_scale}}
cin_n in_n 0 {{75f*cap_scale}}
"""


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


def ramp_deck(code, segments, corner=None, seed=None):
    vdd = spice.supply(corner)
    start_ps = DETECTOR_PS * SETTLE_CYCLES
    points = ramp_points(segments, start_ps)
    stop_ps = points[-1][0] + DETECTOR_PS
    return f"""* detector bench ramp, trim {code}
{spice.header(corner)}
vsupply vdd 0 pwl(0 0 50p {{vdd}})
{detector_clock()}{ramp_sources(points, min(COMMON_MODE, vdd - 0.12))}{trim_levels(code)}{logic_level('pump_enable', 1)}{logic_level('coarse', 0)}{logic_level('vctrl_reset', 0)}
{comparator_body(corner, seed)}
.ic v(vctrl)={0.55 * vdd:.4f}
.control
tran 1p {stop_ps:.1f}p 0 {MAX_STEP_PS}p uic
wrdata ramp.txt v(det_clk) v(in_p) v(in_n) v(decision)
.endc
.end
"""


RAMP_COLUMNS = ["det_clk", "in_p", "in_n", "decision"]


def run_ramp(folder, code, segments, corner=None, seed=None, name="ramp"):
    """Runs one ramp deck and returns its samples, delays and CPU seconds."""
    vdd = spice.supply(corner)
    started = time.process_time()
    wall = time.time()
    spice.run(ramp_deck(code, segments, corner, seed), folder, name)
    seconds = time.time() - wall
    table = spice.read_columns(pathlib.Path(folder) / "ramp.txt", RAMP_COLUMNS)
    edges, inputs, decisions = sampled(table, vdd)
    first = numpy.searchsorted(edges, DETECTOR_PS * SETTLE_CYCLES * 1e-12)
    return dict(inputs=inputs[first:], decisions=decisions[first:],
                delays=decision_delays(table, vdd), seconds=seconds,
                python_seconds=time.process_time() - started)

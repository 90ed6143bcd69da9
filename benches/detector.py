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
import os
import pathlib
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import measure
import netlist
import spice

# ---------------------------------------------------------------- settings
DETECTOR_PS     = 3200.0    # det_clk at 312.5 MHz
CLOCK_EDGE_PS   = 20.0
COMMON_SHARE    = 0.76      # mixer outputs near lock, in shares of vdd
SETTLE_CYCLES   = 6         # trim ladder, bias and pump before the first ramp
READ_AFTER_PS   = 1500.0    # decision read just before the falling edge
SAMPLE_AHEAD_PS = 10.0      # input read this long before the clock crosses vdd/2
TRIM_BITS       = 7
MID_CODE        = 64

# A 4 ps limit ended one ff ramp with a timestep error at a clock edge, so the step is
# held short by breakpoints after each det_clk edge and only grows between them.
MAX_STEP_PS     = 2.0
LONG_STEP_PS    = 40.0
EDGE_SPACING_PS = 8.0
RISE_WINDOW_PS  = 300.0     # past the slowest decision, 177 ps at ss
FALL_WINDOW_PS  = 300.0

COMPARATOR_LEAVES = ["comparator", "charge_pump", "bias_reference", "replica_bias"]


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


def integration_time(table, vdd, share=0.9):
    """Median time from each det_clk rise until the latch outputs leave vdd, in ps.

    Until the mean of out_p and out_n falls below share of vdd the latch has
    not begun to regenerate, so the input pair is still integrating.
    """
    clock = measure.crossings(table["time"], table["det_clk"], vdd / 2, "rise")
    falls = measure.crossings(table["time"], (table["out_p"] + table["out_n"]) / 2, share * vdd, "fall")
    if clock.size == 0 or falls.size == 0:
        raise measure.MeasurementError("no clock edge or no latch activity")
    index = numpy.searchsorted(falls, clock)
    keep = index < falls.size
    delays = (falls[index[keep]] - clock[keep]) * 1e12
    delays = delays[delays < DETECTOR_PS / 2]
    if delays.size == 0:
        raise measure.MeasurementError("the latch never left vdd within half a cycle")
    return float(numpy.median(delays))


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


def trim_line(codes, thresholds):
    """Trim step and the shift of each code against mid-scale, from a fitted line.

    The threshold falls as the code rises, so the step is positive and a code
    above mid-scale shifts the equivalent input upward.
    """
    slope, _ = line_fit(codes, thresholds)
    if not slope < 0:
        raise measure.MeasurementError(f"the threshold rises with the trim code ({slope:.3f} mV a code)")
    step = -slope
    return step, [step * (code - MID_CODE) for code in range(2 ** TRIM_BITS)]


# ---------------------------------------------------------------- time steps
def breakpoints(windows, stop_ps, spacing_ps):
    """A source with corners every spacing_ps through each (start_ps, length_ps) window, and at 0.

    ngspice ends a step on each corner and starts the next one short, so a
    step inside a window stays near half the spacing or below (4.2 ps at
    most with 8 ps, ramp deck at tt). The source drives only its own resistor.
    """
    if not (spacing_ps > 0 and stop_ps > 0):
        raise BenchError("breakpoints need a positive spacing and stop")
    corners = {0.0}
    for start, length in windows:
        for k in range(int(length // spacing_ps) + 1):
            time = round(start + k * spacing_ps, 1)
            if 0 < time < stop_ps:
                corners.add(time)
    points = " ".join(f"{time:.1f}p 0" for time in sorted(corners))
    return f"vsteps steps 0 pwl({points})\nrsteps steps 0 1k\n"


def clock_windows(stop_ps, first_rise_ps, after_rise_ps, after_fall_ps, period_ps=DETECTOR_PS):
    """Windows after each det_clk edge, with the start-up counted as a fall."""
    windows = []
    for start in numpy.arange(0.0, stop_ps, period_ps / 2):
        rise = abs((start - first_rise_ps) % period_ps) < 1e-6
        windows.append((float(start), after_rise_ps if rise else after_fall_ps))
    return windows


def run_stepped(deck, fallback, folder, name):
    """Runs deck, and fallback in its place when ngspice stops on a too-small step.

    The long step between breakpoints only saves time. The fallback holds the
    short step throughout, as these decks did before. Both keep only the
    vectors that they write.
    """
    try:
        return spice.run(deck, folder, name, written=True)
    except spice.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        print(f"{folder}: {name} stopped on its long step (log kept as {name}.stopped.log), rerun at the short step",
              file=sys.stderr, flush=True)
    log = pathlib.Path(folder) / f"{name}.log"
    log.replace(log.with_suffix(".stopped.log"))
    return spice.run(fallback, folder, name, written=True)


def submit(pool, function, *args):
    """Submits function to pool with its simulator runs on this thread's CPU meter."""
    meter = getattr(spice.METER, "spent", None)

    def call():
        if meter is None:
            return function(*args)
        with spice.metered(meter):
            return function(*args)

    return pool.submit(call)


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


COMPARATOR = "xdut.xdetector.xcompare"


def flat_parts(parts, leaves, seed):
    """Flat netlists of (instance, nets, cell), named as in the macro.

    The names match the macro's, so a seed gives every device the offset it
    has in the loop bench.
    """
    files = spice.netlist_files(leaves) + spice.level_files(["phase_detector"])
    return "".join(netlist.flat_instance(files, cell, name, nets.split(), seed=seed)
                   for name, nets, cell in parts)


def comparator_body(seed):
    """Comparator with the pump and bias on its output."""
    parts = [
        (COMPARATOR, "vdd 0 det_clk in_p in_n trim0 trim1 trim2 trim3 trim4 trim5 trim6 decision",
         "comparator"),
        ("xdut.xpump", "vdd 0 det_clk decision pump_enable coarse vctrl_reset pump_p pump_n vctrl",
         "charge_pump"),
        ("xdut.xreference", "vdd 0 bias_n", "bias_reference"),
        ("xdut.xbias", "vdd 0 vctrl vbn vbp bias_n pump_p pump_n", "replica_bias"),
    ]
    return flat_parts(parts, COMPARATOR_LEAVES, seed)


def ramp_deck(segments, corner=None, seed=None, stepped=False):
    vdd = spice.supply(corner)
    points, codes, _, stop_ps = ramp_plan(segments)
    steps = ""
    limit = MAX_STEP_PS
    if stepped:
        windows = clock_windows(stop_ps, DETECTOR_PS / 2, RISE_WINDOW_PS, FALL_WINDOW_PS)
        steps = breakpoints(windows, stop_ps, EDGE_SPACING_PS)
        limit = LONG_STEP_PS
    return f"""* detector bench ramp
{spice.header(corner)}
vsupply vdd 0 pwl(0 0 50p {{vdd}})
{detector_clock()}{ramp_sources(points, COMMON_SHARE * vdd)}{trim_sources(codes)}{logic_level('pump_enable', 1)}{logic_level('coarse', 0)}{logic_level('vctrl_reset', 0)}
{comparator_body(seed)}{steps}
.ic v(vctrl)={0.55 * vdd:.4f}
.control
tran 1p {stop_ps:.1f}p 0 {limit:g}p uic
wrdata ramp.txt v(det_clk) v(in_p) v(in_n) v(decision) v({COMPARATOR}.out_p) v({COMPARATOR}.out_n)
.endc
.end
"""


RAMP_COLUMNS = ["det_clk", "in_p", "in_n", "decision", "out_p", "out_n"]


def run_ramp(folder, segments, corner=None, seed=None, name="ramp"):
    """Runs one ramp deck and returns each segment's samples and the delays."""
    vdd = spice.supply(corner)
    started = time.time()
    run_stepped(ramp_deck(segments, corner, seed, stepped=True), ramp_deck(segments, corner, seed), folder, name)
    seconds = time.time() - started
    table = spice.read_columns(pathlib.Path(folder) / "ramp.txt", RAMP_COLUMNS)
    edges, inputs, decisions = sampled(table, vdd)
    _, _, windows, _ = ramp_plan(segments)
    records = []
    for start, stop in windows:
        inside = (edges >= start * 1e-12) & (edges < stop * 1e-12)
        records.append((inputs[inside], decisions[inside]))
    return dict(records=records, delays=decision_delays(table, vdd), seconds=seconds,
                integration_ps=integration_time(table, vdd))


# ---------------------------------------------------------------- mixer slope
PERIOD_PS     = 200.0       # 5 GHz input
DRIFT_PS      = 0.4         # tap 8 clock period longer by this, so the skew sweeps
AUTOZERO_NS   = 5.0
SWEEP_NS      = (8.5, 14.5)
SWEEP_SPAN_PS = 12.0
VCTRL_SHARE   = 0.6         # inside the usable window
# At 1.5 ps the slope read 0.1 % steeper than at 1 ps at tt and 1.0 % less steep at ff, the
# auto-zero level within 0.04 mV and the offset delay within 0.06 ps, for 38 % less CPU, where
# 2 ps read the slope 1.4 and 2.7 % off (slope deck, tt and ff, seed 7, schematic).
SLOPE_STEP_PS = 1.5

SLOPE_LEAVES = ["tap_buffer", "tap_load", "offset_delay", "mixer", "comparator", "bias_reference", "replica_bias"]


def slope_deck(corner=None, seed=None):
    """Two tap buffers into the detector, auto-zero first, then a skew sweep.

    The tap 8 clock runs DRIFT_PS slower than the reference, so the tap 8
    rising-edge error crosses zero in the middle of the sweep window.
    """
    middle_ps = sum(SWEEP_NS) / 2 * 1000
    start_error = -DRIFT_PS * middle_ps / PERIOD_PS
    delay_ps = start_error % PERIOD_PS
    parts = [
        ("xdut.xreference", "vdd 0 bias_n", "bias_reference"),
        ("xdut.xbias", "vdd 0 vctrl vbn vbp bias_n pump_p pump_n", "replica_bias"),
        ("xdut.xline.xbuffer0", "vdd 0 ref_p ref_n bias_n ref ref_b", "tap_buffer"),
        ("xdut.xline.xbuffer8", "vdd 0 tap_p tap_n bias_n tap8 tap8_b", "tap_buffer"),
        ("xdut.xline.xref_load", "vdd 0 ref", "tap_load"),
        ("xload8", "vdd 0 tap8", "tap_load"),
        ("xdut.xdetector", "vdd 0 ref_b tap8_b autozero det_clk trim0 trim1 trim2 trim3 trim4 trim5 "
                      "trim6 decision bias_n", "phase_detector"),
    ]
    stop_ps = SWEEP_NS[1] * 1000 + PERIOD_PS
    switch_ps = AUTOZERO_NS * 1000
    return f"""* detector bench slope
{spice.header(corner)}
vsupply vdd 0 pwl(0 0 50p {{vdd}})
vcontrol vctrl_source 0 {{{VCTRL_SHARE}*vdd}}
rcontrol vctrl_source vctrl 1k
{spice.clock_source('ref', PERIOD_PS)}{spice.clock_source('tap', PERIOD_PS + DRIFT_PS, delay_ps)}{detector_clock()}{trim_levels(MID_CODE)}vautozero autozero_source 0 pwl(0 {{vdd}} {switch_ps:.1f}p {{vdd}} {switch_ps + 20:.1f}p 0)
rautozero autozero_source autozero 1k
{flat_parts(parts, SLOPE_LEAVES, seed)}
.control
tran 1p {stop_ps:.1f}p 0 {SLOPE_STEP_PS:g}p uic
wrdata slope.txt v(ref) v(tap8) v(xdut.xdetector.track) v(xdut.xdetector.replica) v(ref_b) v(xdut.xdetector.td)
.endc
.end
"""


SLOPE_COLUMNS = ["ref", "tap8", "track", "replica", "ref_b", "td"]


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
    slope, _ = line_fit(errors, differences)
    centre = numpy.argmin(numpy.abs(errors))

    # offset delay on the rising and falling edges
    delays = []
    for edge in ("rise", "fall"):
        starts = measure.crossings(time, table["ref_b"], vdd / 2, edge)
        ends = measure.crossings(time, table["td"], vdd / 2, edge)
        delays.append(float(numpy.median(measure.following(starts, ends))) * 1e12)
    return dict(slope_mv_per_ps=slope, autozero_mv=autozero_mv, td_rise_ps=delays[0], td_fall_ps=delays[1],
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


# ---------------------------------------------------------------- noise
NOISE_DEVICES = ["ntail", "nin_p", "nin_n", "ntrim_p", "ntrim_n"]
INTEGRATING_DROP = 0.1      # int nodes this far below vdd


def pair_lines(seed):
    """The comparator's tail, input and trim pairs, taken from its netlist.

    Flattening names each device as in the seeded block benches, so a seed
    gives these devices the same offsets there and here.
    """
    files = spice.netlist_files(["comparator"])
    table = netlist.read_subcircuits(path.read_text() for path in files)
    ports, _ = table["comparator"]
    binding = {"vdd": "vdd", "vss": "0", "clk": "vdd"}
    nets = [binding.get(port, port) for port in ports]
    prefix = f"n{COMPARATOR}.".lower()
    lines = [line for line in netlist.flatten(table, "comparator", COMPARATOR, nets)
             if line.split()[0].lower().removeprefix(prefix) in NOISE_DEVICES]
    if len(lines) != len(NOISE_DEVICES):
        raise BenchError("the comparator's input devices were not all found")
    if seed is not None:
        lines = netlist.with_mismatch(lines, seed)
    return "\n".join(lines) + "\n"


def noise_deck(corner=None, seed=None):
    """Input pair at its integrating bias, read through noiseless loads.

    The int nodes are held by sources and their currents are read by current
    controlled sources, which add no noise of their own. The gates are driven
    directly, so the mixers' own filter noise is not part of this figure.
    """
    vdd = spice.supply(corner)
    return f"""* detector bench comparator noise
{spice.header(corner)}
vsupply vdd 0 {{vdd}}
vin in_p 0 dc {COMMON_SHARE * vdd:.4f} ac 1
vref in_n 0 dc {COMMON_SHARE * vdd:.4f}
vtrim_v {COMPARATOR}.trim_v 0 {COMMON_SHARE * vdd:.4f}
vtrim_m {COMPARATOR}.trim_m 0 {COMMON_SHARE * vdd:.4f}
vhold_p {COMPARATOR}.int_p 0 {vdd - INTEGRATING_DROP:.4f}
vhold_n {COMPARATOR}.int_n 0 {vdd - INTEGRATING_DROP:.4f}
hread_p read_p 0 vhold_p 1k
hread_n read_n 0 vhold_n 1k
{pair_lines(seed)}
.control
noise v(read_n, read_p) vin dec 20 1meg 200g
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
"""


def integrated_noise(frequency, density, window_s):
    """RMS of an input noise density seen through an integrator of window_s.

    The integrator's weight is sinc squared, so its noise bandwidth is
    1/(2 window_s).
    """
    frequency = numpy.asarray(frequency, dtype=float)
    density = numpy.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.shape != density.shape:
        raise measure.MeasurementError("noise spectrum needs matched frequencies and densities")
    if not numpy.all(numpy.isfinite(density)) or numpy.any(density < 0):
        raise measure.MeasurementError("noise density must be finite and positive")
    if not window_s > 0:
        raise measure.MeasurementError("integration window must be positive")
    weight = numpy.sinc(frequency * window_s) ** 2
    return float(numpy.sqrt(numpy.trapezoid(density ** 2 * weight, frequency)))


def run_noise(folder, window_s, corner=None, seed=None):
    spice.run(noise_deck(corner, seed), folder, "noise")
    data = numpy.loadtxt(pathlib.Path(folder) / "noise.txt", ndmin=2)
    if data.shape[1] != 2:
        raise BenchError("noise.txt must hold frequency and density")
    return integrated_noise(data[:, 0], data[:, 1], window_s) * 1e3


# ---------------------------------------------------------------- cases
COARSE_SPAN   = 60.0        # mV either side of zero
COARSE_CYCLES = 24
FINE_SPAN     = 5.0         # one coarse step either side
FINE_CYCLES   = 18
TRIM_REACH    = 32          # codes either side of mid-scale
TRIM_CYCLES   = 14
STEP_RANGE    = (1.0, 2.2)  # mV a code, the window searched for the trim ramps


def locate(folder, code, corner=None, seed=None):
    """Threshold at one code from a coarse rising ramp."""
    coarse = run_ramp(folder, [(code, -COARSE_SPAN, COARSE_SPAN, COARSE_CYCLES)], corner, seed)
    return threshold(*coarse["records"][0]), coarse


def ramp_case(folder, corner=None, seed=None, span=FINE_SPAN, cycles=50):
    """Hysteresis at mid-scale from a fine ramp up and then down."""
    folder = pathlib.Path(folder)
    centre, coarse = locate(folder / "coarse", MID_CODE, corner, seed)
    fine = run_ramp(folder / "fine", [(MID_CODE, centre - span, centre + span, cycles),
                                      (MID_CODE, centre + span, centre - span, cycles)], corner, seed)
    loop = hysteresis(*fine["records"][0], *fine["records"][1])
    return dict(hysteresis_mv=loop["hysteresis"], threshold_mv=loop["mean"], up_mv=loop["up"],
                down_mv=loop["down"], resolution_mv=2 * span / cycles,
                decision_delay_ps=float(numpy.concatenate([coarse["delays"], fine["delays"]]).max()),
                integration_ps=fine["integration_ps"])


def trim_case(folder, corner=None, seed=None, codes=(0, 32, 96, 127), cycles=30):
    """Thresholds across the trim range, each searched inside STEP_RANGE of mid-scale."""
    folder = pathlib.Path(folder)
    centre, _ = locate(folder / "coarse", MID_CODE, corner, seed)
    segments = []
    for code in codes:
        ends = [centre - (code - MID_CODE) * step for step in STEP_RANGE]
        segments.append((code, min(ends), max(ends), cycles))
    run = run_ramp(folder / "codes", segments, corner, seed)
    thresholds = {code: threshold(*record) for code, record in zip(codes, run["records"])}
    step, _ = trim_line(list(thresholds), list(thresholds.values()))
    slope, intercept = line_fit(list(thresholds), list(thresholds.values()))
    middle = intercept + slope * MID_CODE
    return dict(thresholds_mv=thresholds, trim_step_mv=step, middle_mv=middle,
                range_low_mv=min(thresholds.values()) - middle, range_high_mv=max(thresholds.values()) - middle,
                resolution_mv=max((b - a) / cycles for _, a, b, _ in segments))


def characterise(folder, corner=None, seed=7):
    """Block figures of the detector for the model fit, at one corner and seed.

    A decision is 1 when slope_mv_per_ps * error + offset_mv + trim_codes_mv[code]
    is above zero, where error is the tap 8 rising-edge error in ps (late is
    positive). slope_mv_per_ps is (track - replica) per ps of that error, so it
    is negative. offset_mv is track - replica in auto-zero less the comparator
    threshold, both at trim 64. noise_mv_rms is an estimate from .noise of the
    comparator's input and trim pairs at their integrating bias, weighted by
    the integration window measured in the ramp.
    """
    folder = pathlib.Path(folder)
    spent = []
    with spice.metered(spent.append):
        return _characterise(folder, corner, seed, spent)


def _characterise(folder, corner, seed, spent):
    with ThreadPoolExecutor(max_workers=1) as pool:
        slope_run = submit(pool, run_slope, folder / "slope", corner, seed)
        figures = _ramps(folder, corner, seed)
        slope = slope_run.result()
    return dict(slope_mv_per_ps=slope["slope_mv_per_ps"], offset_mv=slope["autozero_mv"] - figures["threshold_mv"],
                trim_step_mv=figures["trim_step_mv"], trim_codes_mv=figures["trim_codes_mv"],
                hysteresis_mv=figures["hysteresis_mv"], noise_mv_rms=figures["noise_mv_rms"],
                decision_delay_ps=figures["decision_delay_ps"], threshold_mv=figures["threshold_mv"],
                autozero_mv=slope["autozero_mv"], track_v=slope["track_v"], replica_v=slope["replica_v"],
                td_rise_ps=slope["td_rise_ps"], td_fall_ps=slope["td_fall_ps"],
                integration_ps=figures["integration_ps"], corner=corner or spice.corner_name(), seed=seed,
                cpu_seconds=sum(spent))


def _ramps(folder, corner, seed):
    centre, coarse = locate(folder / "coarse", MID_CODE, corner, seed)

    # hysteresis at mid-scale, then one code group either side
    low, high = STEP_RANGE
    segments = [(MID_CODE, centre - FINE_SPAN, centre + FINE_SPAN, FINE_CYCLES),
                (MID_CODE, centre + FINE_SPAN, centre - FINE_SPAN, FINE_CYCLES),
                (MID_CODE - TRIM_REACH, centre + TRIM_REACH * low, centre + TRIM_REACH * high, TRIM_CYCLES),
                (MID_CODE + TRIM_REACH, centre - TRIM_REACH * high, centre - TRIM_REACH * low, TRIM_CYCLES)]
    fine = run_ramp(folder / "fine", segments, corner, seed)
    records = fine["records"]
    loop = hysteresis(*records[0], *records[1])
    codes = [MID_CODE - TRIM_REACH, MID_CODE, MID_CODE + TRIM_REACH]
    step, shifts = trim_line(codes, [threshold(*records[2]), loop["mean"], threshold(*records[3])])

    noise = run_noise(folder / "noise", fine["integration_ps"] * 1e-12, corner, seed)
    delays = numpy.concatenate([coarse["delays"], fine["delays"]])
    return dict(threshold_mv=loop["mean"], trim_step_mv=step, trim_codes_mv=shifts, hysteresis_mv=loop["hysteresis"],
                noise_mv_rms=noise, decision_delay_ps=float(delays.max()), integration_ps=fine["integration_ps"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("case", choices=["ramp", "trim", "characterise"])
    parser.add_argument("--corner", help="design corner when run outside signoff")
    parser.add_argument("--seed", type=int, help="mismatch seed, none by default")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/detector"))
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.folder) / args.case / (args.corner or spice.corner_name())
    spent = []
    with spice.metered(spent.append):
        figures = run_case(args, folder)
    figures["cpu_seconds"] = sum(spent)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{args.case}.json").write_text(json.dumps(figures, indent=1))
    for name, value in figures.items():
        if isinstance(value, float):
            print(f"{name} = {value:.4f}")
        elif not isinstance(value, list):
            print(f"{name} = {value}")


def run_case(args, folder):
    if args.case == "ramp":
        figures = ramp_case(folder, args.corner, args.seed)
    elif args.case == "trim":
        figures = trim_case(folder, args.corner, args.seed)
    else:
        figures = characterise(folder, args.corner, 7 if args.seed is None else args.seed)
    return figures


if __name__ == "__main__":
    main()

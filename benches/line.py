#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# line.py    band table of the delay line against vctrl
# ----------------------------------------------------------------------------
"""Line bench: band table at the vctrl_monitor thresholds."""

import argparse
import json
import math
import os
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import detector
import measure
import monitor
import slots
import spice

# ---------------------------------------------------------------- settings
LEAVES = ["clock_receiver", "band_select", "delay_stage", "tap_buffer", "tap_load",
          "offset_delay", "mixer", "comparator", "bias_reference", "replica_bias"]
LEVELS = ["delay_line", "phase_detector"]
BANDS = 4

# Shares of vdd, the thresholds from the vctrl_monitor bench
VCTRL_WINDOW     = (0.36, 0.82)
VCTRL_LOW_SHARE  = monitor.VCTRL_LOW_SHARE
VCTRL_HIGH_SHARE = monitor.VCTRL_HIGH_SHARE

# Expected delays in ps at the low and high thresholds, for the model fit's curve periods and
# the power bench's lock point
STARTING_DELAY_PS = {
    "tt": {0: (204, 130), 1: (292, 173), 2: (402, 243), 3: (535, 328)},
    "ss": {0: (208, 153), 1: (284, 191), 2: (399, 269), 3: (533, 376)},
    "ff": {0: (185, 106), 1: (263, 145), 2: (361, 196), 3: (475, 262)},
}

# First periods of the band table's searches, the delays that the searches found with the bias
# reference and band step 3 at 5.4 fF (line bench, tt, ss and ff, schematic).
SEARCH_START_PS = {
    "tt": {0: (204, 130), 1: (292, 173), 2: (402, 243), 3: (535, 328)},
    "ss": {0: (208, 153), 1: (284, 191), 2: (399, 269), 3: (533, 376)},
    "ff": {0: (185, 106), 1: (263, 145), 2: (361, 196), 3: (475, 262)},
}

AGREEMENT         = 0.03
# delay gained per ps of period on the way to the lock, 0.19 to 0.32 in line bench
# searches at tt, ss and ff (schematic)
PERIOD_SLOPE      = 0.25
# the tap buffers' duty loops settle in about 4 ns from power-up
SETTLE_NS         = 5.0
# Band table, clock and curve runs measure from here. At tt every line bench run reads within
# 0.1 ps of its delay after 5 ns (schematic, no mismatch), and 4 ns read band 3 at vctrl_low
# 0.8 ps long. At ff every run at 3.5 ns reads within 0.2 ps of 4 ns. The ss runs keep 5 ns,
# where band 3 at vctrl_low still moves by 10 ps at 4.4 ns. Curve points measured from here
# read within 0.2 % of the earlier 6 ns, no further off than the points after a step (twelve
# line_curve runs, tt, schematic).
TABLE_SETTLE_NS   = {"tt": 4.5, "ff": 3.5}
CYCLES            = 4
STEP_SETTLE_NS    = 1.0
# A band-table point is read only once its delay moves by DRIFT_PS or less from each cycle to
# the next. A run that moves more continues from its own end state for CYCLES, at most
# CONTINUATIONS times. A band's fast end, later runs of a search and the clock passing runs
# start from the end state of an earlier table run and read after RESTART_CYCLES. The four
# passing runs started so read tap 8 within 0.03 ps of the same runs from power-up (line
# bench, tt, schematic). At ff a passing run stalled its gear step after the step to vctrl 0,
# so a run from a state that stalls is run again from power-up.
DRIFT_PS          = 0.01
# The cycles just after a continuation are not read. The first read 0.02 ps short in every one
# of six continuations of band 0 at vctrl_high at ff, and band 1 at vctrl_high at ss moved by
# 0.013 ps over the first three, while the later cycles agreed within 0.001 ps (schematic).
CONTINUED_SKIP    = 3
CONTINUATIONS     = 6
RESTART_CYCLES    = 8
# A clock passing run asks only whether tap 8 toggles rail to rail once a cycle, and waits
# PASSING_CYCLES after its restart. Restarted at vctrl 0 with a 400 ps clock at ff, tap 8 in
# bands 0 and 3 swung 0.747 and 0.744 V in every cycle from the first, and rose once a cycle,
# within 0.4 ps of its settled place from the fourth (line bench, schematic).
PASSING_CYCLES    = 4
# A curve point after a period step waits PERIOD_SETTLE_NS or PERIOD_SETTLE_CYCLES of the new
# period, whichever is longer, and then to the clock phase of the first point after power-up,
# so that the next vctrl step meets the line's ringing as it does there. After a period step
# the delay came within 0.01 ps of its settled value in 8 to 10 cycles, and 1 ns read 0.26 ps
# long. Every point then read within 0.04 ps of a separate run for each period at tt. The
# cycles after a period step spread by 0.005 ps or less at tt and ff and up to 0.08 ps at ss,
# where the points after power-up spread by up to 2 ps and read up to 0.7 ps long (line_curve,
# all bands, tt, ss and ff, schematic).
PERIOD_SETTLE_NS  = 2.0
PERIOD_SETTLE_CYCLES = 8
PERIOD_SPREAD_PS  = 0.1
STEP_CYCLES       = 3
LOCK_PERIOD_PS    = 200.0
SLOW_PERIOD_PS    = 400.0
SWING_MARGIN      = 2.5
STEERED           = 0.9
MONITOR_PERIOD_NS = 3.2
MONITOR_CYCLES    = 60
MONITOR_ERROR     = 0.015
# The monitor deck steps up to 40 ps between det_clk edges and about 2 ps after them. It reads
# both thresholds within 0.000003 of vdd of the plain 2 ps deck in 30 to 45 % of its CPU (line
# bench, tt, ss and ff, schematic). A run that stops on a too-small step is rerun at 2 ps.
MONITOR_STEP_PS   = 2.0
WORKERS           = 2 * BANDS

# Method and largest step a corner. Trap at 2 ps reads within 0.1 % of trap at 1 ps where
# gear at 2 ps reads 0.3 % long. Trap at 3 ps read band 1 at vctrl_low at tt 0.03 % long and
# band 3 there at ss 0.004 % long against 2 ps, for 26 and 37 % less CPU. At ff a 3 ps step
# stalled on vctrl with either method in band 2 at vctrl_low, where trap at 2 ps ran through,
# read 0.03 % short of gear and took 13 % less CPU (line runs from power-up, schematic). Trap
# at 2 ps stalls in band 3 with the band step a decade small. Of the model's curves at ff,
# which are the same decks in every run, trap at 2 ps ran bands 0 and 1 through and stalled
# late in bands 2 and 3, after their vctrl steps, where trap with xmu at 0.45 (a little
# backward-Euler damping) ran through, read tap 8 in band 2 0.96 ps (0.3 %) earlier than gear,
# as trap does, and took 8 % less CPU; with that damping band 1 stalled (model bench, ff,
# schematic). With the bias reference and band step 3 at 5.4 fF, band 3's curve at ff stalled
# with that damping and with gear at 2 ps, and in the sign-off with plain trap at 2 ps after 73 s,
# while trap and gear at 1.5 ps ran through in 128 s (model bench, ff, schematic), so band 3 takes
# trap at 1.5 ps there. A run whose step fails is rerun with gear at 2 ps, and then with trap at 1 ps: band 0
# at vctrl_low at ff, powered up with the bias reference settled, stalled at 3.08 ns with both
# at 2 ps and ran through at 1 ps (line bench, ff, schematic).
INTEGRATION       = {"tt": ("trap", 3.0), "ss": ("trap", 3.0), "ff": ("trap", 2.0)}
CURVE_INTEGRATION = {"tt": [("trap", 3.0)] * 4, "ss": [("trap", 3.0)] * 4,
                     "ff": [("trap", 2.0), ("trap", 2.0), ("trap", 2.0, 0.45), ("trap", 1.5)]}
FALLBACKS         = (("gear", 2.0), ("trap", 1.0))
STEP_FAILURES     = ("timestep too small", "singular matrix")


# ---------------------------------------------------------------- waveform checks
def passes_clock(time, reference, tap, vdd):
    """True when tap toggles rail to rail once for every reference cycle."""
    reference_rises = measure.crossings(time, reference, vdd / 2, "rise")
    tap_rises = measure.crossings(time, tap, vdd / 2, "rise")
    if reference_rises.size < 2:
        raise measure.MeasurementError("the reference has fewer than two rising edges")
    tap = numpy.asarray(tap, dtype=float)
    full_swing = tap.max() > 0.9 * vdd and tap.min() < 0.1 * vdd
    return bool(full_swing and abs(tap_rises.size - reference_rises.size) <= 1)


def checked_delay(time, reference, middle, tap, vdd, period_s):
    """Reference to tap delay, failing outside half to one and a half periods.

    The tap delay alone wraps silently, so the middle tap, whose delay is half
    of it, must agree with it to within an eighth of a period.
    """
    if not passes_clock(time, reference, tap, vdd):
        raise measure.MeasurementError("the line does not pass the clock")
    reference_rises = measure.crossings(time, reference, vdd / 2, "rise")
    middle_rises = measure.crossings(time, middle, vdd / 2, "rise")
    tap_rises = measure.crossings(time, tap, vdd / 2, "rise")
    delay = measure.line_delay(reference_rises, tap_rises, period_s)
    half = float(numpy.mean(measure.following(reference_rises, middle_rises)))
    if abs(2 * half - delay) > period_s / 8:
        raise measure.MeasurementError(
            f"delay outside half to one and a half periods (tap 4 at {half * 1e12:.1f} ps, "
            f"tap 8 read as {delay * 1e12:.1f} ps at a {period_s * 1e12:.1f} ps period)")
    return delay


def differential_swing(positive, negative):
    difference = numpy.asarray(positive, dtype=float) - numpy.asarray(negative, dtype=float)
    if difference.size < 2:
        raise measure.MeasurementError("no samples for a swing")
    return float(difference.max() - difference.min())


def full_steering_voltage(differential_in, differential_out, fraction=STEERED):
    """Smallest input at which the output reaches fraction of its full value."""
    x = numpy.asarray(differential_in, dtype=float)
    y = numpy.asarray(differential_out, dtype=float)
    if x.size < 3 or x.shape != y.shape:
        raise measure.MeasurementError("a transfer curve needs matched samples")
    order = numpy.argsort(x)
    x, y = x[order], y[order]
    full = y[-1]
    if not full > 0 or x[-1] <= 0:
        raise measure.MeasurementError("the transfer curve does not end high")
    above = numpy.nonzero((x > 0) & (y >= fraction * full))[0]
    if above.size == 0 or above[0] == 0:
        raise measure.MeasurementError("the output never reaches the steered fraction")
    k = above[0]
    return float(x[k - 1] + (fraction * full - y[k - 1]) * (x[k] - x[k - 1]) / (y[k] - y[k - 1]))


def switching_level(control, output, vdd):
    """Control level at which a held monitor output changes, mean of both directions."""
    control = numpy.asarray(control, dtype=float)
    state = numpy.asarray(output, dtype=float) > vdd / 2
    if control.size < 3 or control.shape != state.shape:
        raise measure.MeasurementError("monitor samples are missing")
    flips = numpy.nonzero(state[1:] != state[:-1])[0]
    if flips.size != 2:
        raise measure.MeasurementError(f"the monitor output changed {flips.size} times, 2 expected")
    levels = [(control[k] + control[k + 1]) / 2 for k in flips]
    return float(numpy.mean(levels))


def switching_sense(control, output, vdd):
    """+1 for a monitor output asserted above its switching level, -1 for one asserted below it."""
    control = numpy.asarray(control, dtype=float)
    state = numpy.asarray(output, dtype=float) > vdd / 2
    if control.size < 3 or control.shape != state.shape:
        raise measure.MeasurementError("monitor samples are missing")
    low, high = state[numpy.argmin(control)], state[numpy.argmax(control)]
    if low == high:
        raise measure.MeasurementError("the monitor output is the same at both ends of the ramp")
    return 1 if high else -1


# ---------------------------------------------------------------- decks
def deck(band, control, period_ps, stop_ps, corner=None, probes="v(ref) v(tap4) v(tap8)",
         vbp=None, settle_ns=SETTLE_NS, integration=None, clock=None, state=None, keep_state=False):
    """One line run. control is the vctrl source value or a pwl().

    clock is a pwl() pair for the two clock sides, or None for pulses of period_ps.
    With state, the node voltages of an earlier run that ended on a whole clock
    period, the operating point is solved with every node held there and the
    supply and clock run from the start. keep_state writes the end state.
    """
    half = period_ps / 2
    if clock is None:
        clock = tuple(f"pulse({{vdd-{first}}} {{vdd-{second}}} 0 20p 20p {half - 20:.3f}p {period_ps:.3f}p)"
                      for first, second in ((0.25, 0.05), (0.05, 0.25)))
    if state is None:
        supply, uic = "pwl(0 0 50p {vdd})", " uic"
        start = "" if vbp is None else f".ic v(vbp)={vbp:.4f}\n"
    else:
        supply, uic = "{vdd}", ""
        start = "".join(f".ic v({node})={value:.6e}\n" for node, value in sorted(state.items()))
    method, step_ps, *damping = integration or INTEGRATION[spice.base_corner(corner)]
    start += f".options method={method}{''.join(f' xmu={value:g}' for value in damping)}\n"
    end = "wrnodev state.ic\n" if keep_state else ""
    return f"""* line bench, band {band}, period {period_ps:.1f} ps
{spice.header(corner)}{spice.cells(LEAVES, corner)}{spice.levels(LEVELS)}
* supply and controls
vsupply vdd 0 {supply}
vcontrol vctrl_source 0 {control}
rcontrol vctrl_source vctrl 1k
* The ff corner stalled its time step on a bare vctrl after a step of control.
ccontrol vctrl 0 100f
vband0 band0 0 {{{band & 1}*vdd}}
vband1 band1 0 {{{band >> 1}*vdd}}

* CML clock through 50 ohm, 400 mV differential, 20 ps edges
vclock_p clock_p 0 {clock[0]}
vclock_n clock_n 0 {clock[1]}
rclock_p clock_p clk_p 50
rclock_n clock_n clk_n 50

* line with its loads
xreference vdd 0 bias_n bias_reference
xbias vdd 0 vctrl vbn vbp bias_n pump_p pump_n replica_bias
xreceiver vdd 0 clk_p clk_n bias_n line_p line_n clock_receiver
xline vdd 0 line_p line_n vbn vbp band0 band1 bias_n
+ ref ref_b tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap8_b delay_line
xload1 vdd 0 tap1 tap_load
xload2 vdd 0 tap2 tap_load
xload3 vdd 0 tap3 tap_load
xload4 vdd 0 tap4 tap_load
xload5 vdd 0 tap5 tap_load
xload6 vdd 0 tap6 tap_load
xload7 vdd 0 tap7 tap_load
xload8 vdd 0 tap8 tap_load
xdetector vdd 0 ref_b tap8_b 0 0 0 0 0 0 0 0 0 decision bias_n phase_detector

{start}.control
tran 1p {stop_ps:.1f}p {settle_ns}n {step_ps:g}p{uic}
wrdata line.txt {probes}
{end}.endc
.end
"""


BIAS_INSTANCE = "xreference vdd 0 bias_n bias_reference\nxbias vdd 0 vctrl vbn vbp bias_n pump_p pump_n replica_bias\n"


def bias_deck(vctrl, corner=None, instance=BIAS_INSTANCE):
    """Replica bias alone, to find where vbp settles; instance may be a flattened bias with mismatch."""
    return f"""* replica bias at vctrl {vctrl:.3f} V
{spice.header(corner)}{spice.cells(["bias_reference", "replica_bias"], corner)}
vsupply vdd 0 pwl(0 0 50p {{vdd}})
vcontrol vctrl 0 {vctrl}
{instance}
* Started from its held operating point, this deck and the transfer deck stalled at tt and ff
* with a first step of 0.1 ns or a longest of 0.2 to 0.5 ns.
.control
tran 1p 40n 30n 0.05n uic
wrdata bias.txt v(vbp)
.endc
.end
"""


def transfer_deck(vctrl, corner=None):
    """One stage swept through its differential input at a fixed vctrl."""
    return f"""* stage transfer at vctrl {vctrl:.3f} V
{spice.header(corner)}{spice.cells(["bias_reference", "replica_bias", "delay_stage"], corner)}
vsupply vdd 0 pwl(0 0 50p {{vdd}})
vcontrol vctrl 0 {vctrl}
vin_p in_p 0 pwl(0 {{vdd-0.4}} 5n {{vdd-0.4}} 105n {{vdd}})
vin_n in_n 0 pwl(0 {{vdd}} 5n {{vdd}} 105n {{vdd-0.4}})
xreference vdd 0 bias_n bias_reference
xbias vdd 0 vctrl vbn vbp bias_n pump_p pump_n replica_bias
xstage vdd 0 in_p in_n out_p out_n vbn vbp vdd vdd vdd delay_stage
xnext vdd 0 out_p out_n next_p next_n vbn vbp vdd vdd vdd delay_stage

.control
tran 1p 105n 5.5n 0.05n uic
wrdata transfer.txt v(in_p,in_n) v(out_p,out_n)
.endc
.end
"""


def monitor_deck(corner=None, stepped=False):
    """vctrl ramped up and down through both thresholds under a real det_clk.

    This deck starts from an operating point, since uic stalls the first
    evaluation on the vctrl node. stepped lets the step grow between the
    breakpoints that the monitor bench sets after each det_clk edge.
    """
    period = MONITOR_PERIOD_NS
    ramp = MONITOR_CYCLES * period / 2
    steps, limit = "", MONITOR_STEP_PS
    if stepped:
        stop_ps = 2 * ramp * 1000
        windows = detector.clock_windows(stop_ps, period * 500, monitor.RISE_WINDOW_PS, monitor.FALL_WINDOW_PS,
                                         period * 1000)
        steps = detector.breakpoints(windows, stop_ps, monitor.EDGE_SPACING_PS)
        limit = monitor.LONG_STEP_PS
    return f"""* vctrl_monitor thresholds
{spice.header(corner)}{spice.cells(["vctrl_monitor"], corner)}
vsupply vdd 0 pwl(0 0 50p {{vdd}})
vcontrol vctrl_source 0 pwl(0 {{0.3*vdd}} {ramp:.2f}n {{0.9*vdd}} {2 * ramp:.2f}n {{0.3*vdd}})
rcontrol vctrl_source vctrl 1k
cpump vctrl 0 {{1.5p*cap_scale}}
vclock clock_source 0 pulse(0 {{vdd}} {period / 2:.2f}n 20p 20p {period / 2 - 0.02:.2f}n {period:.2f}n)
rclock clock_source det_clk 200
xmonitor vdd 0 det_clk vctrl vctrl_high vctrl_low vctrl_monitor
{steps}
.control
tran 2p {2 * ramp:.2f}n 0 {limit:g}p
wrdata monitor.txt v(det_clk) v(vctrl) v(vctrl_high) v(vctrl_low)
.endc
.end
"""


# ---------------------------------------------------------------- measurements
def stalled(error):
    """True for a run that stopped on its time step."""
    return any(failure in str(error).lower() for failure in STEP_FAILURES)


def run_line(folder, name, band, control, period_ps, stop_ps, corner=None, written=False, integration=None,
             **options):
    """Runs a line deck with its integration, and again with each of FALLBACKS while its step fails.

    integration is the corner's INTEGRATION unless given. written keeps only
    the vectors that the deck writes, as spice.run does.
    """
    args = (band, control, period_ps, stop_ps, corner)
    integration = integration or INTEGRATION[spice.base_corner(corner)]
    saves = {"written": True} if written else {}
    tries = [integration] + [fallback for fallback in FALLBACKS if fallback != integration]
    for attempt, chosen in enumerate(tries):
        try:
            return spice.run(deck(*args, **options, integration=chosen), folder, name, **saves)
        except spice.SimulationError as error:
            if attempt == len(tries) - 1 or not stalled(error):
                raise
            following = tries[attempt + 1]
            print(f"{folder}: {name} stopped on a step failure with {chosen[0]} at {chosen[1]:g} ps, "
                  f"rerun with {following[0]} at {following[1]:g} ps", file=sys.stderr, flush=True)


def settled_vbp(vctrl, folder, corner=None, instance=BIAS_INSTANCE):
    """vbp of the replica bias at an absolute vctrl.

    The line decks start vbp here, because from 0 V the swing amplifier's 5 uA
    takes several ns to charge vbp at the slow end and 2.5 ns read 4 % fast at ss.
    """
    spice.run(bias_deck(vctrl, corner, instance), folder, "bias")
    table = spice.read_columns(pathlib.Path(folder) / "bias.txt", ["vbp"])
    if numpy.ptp(table["vbp"]) > 0.005:
        raise measure.MeasurementError(f"vbp did not settle in the bias deck at vctrl {vctrl:.5f} V")
    return float(table["vbp"][-1])


def table_settle_ns(corner=None):
    """Settling time of the band table and clock runs at a corner."""
    name = corner or spice.corner_name()
    spice.base_corner(name)
    return TABLE_SETTLE_NS.get(name, SETTLE_NS)


def read_state(path):
    """Node voltages that ngspice's wrnodev wrote at the end of a run."""
    try:
        return spice.read_state(path)
    except spice.SimulationError as error:
        raise measure.MeasurementError(str(error)) from error


def delay_drift(delays_ps):
    """Change of the delay a cycle, in ps, from the mean of the last half of the cycles against the half before.

    As the tuning runs' check, the drift is read on means, so a delay that
    alternates from one cycle to the next about a steady mean reads as still.
    Band 3 at its vctrl_low threshold at ff with the band capacitors a decade
    small alternated by 0.026 ps from cycle to cycle through six continuations
    at a period far from its delay.
    """
    delays = numpy.asarray(delays_ps, dtype=float)
    if delays.ndim != 1 or delays.size < 2:
        raise measure.MeasurementError("a drift needs two or more cycle delays")
    if not numpy.all(numpy.isfinite(delays)):
        raise measure.MeasurementError("a cycle delay is not finite")
    half = delays.size // 2
    return float(abs(delays[-half:].mean() - delays[-2 * half:-half].mean()) / half)


def whole_cycles_ps(least_ps, period_ps):
    """The shortest whole number of clock periods that lasts least_ps or more."""
    return math.ceil(least_ps / period_ps - 1e-9) * period_ps


def line_delay(band, share, period_ps, folder, corner=None, state=None, settle_cycles=0, moved=True):
    """Delay from ref to tap8, its drift, supply current and stage 8 swing of one run.

    Without state the run powers up and reads CYCLES periods after the
    band table's settling time. With state it starts from that end state
    and reads CYCLES periods after settle_cycles. Every run ends on a whole
    clock period and writes its own end state.
    """
    vdd = spice.supply(corner)
    folder = pathlib.Path(folder)
    if state is None:
        read_ps = whole_cycles_ps(table_settle_ns(corner) * 1000, period_ps)
        vbp = settled_vbp(share * vdd, folder, corner)
        nodes = None
    else:
        read_ps = settle_cycles * period_ps
        vbp = None
        nodes = read_state(state)

    # a restart takes its own vctrl, a continuation its state as it stands
    if state is not None and moved:
        vbp = settled_vbp(share * vdd, folder, corner)
        nodes.update(vctrl_source=share * vdd, vctrl=share * vdd, vbp=vbp)
    stop_ps = read_ps + CYCLES * period_ps
    probes = "v(ref) v(tap4) v(tap8) i(vsupply) v(xline.s8_p) v(xline.s8_n)"
    run_line(folder, "line", band, f"{share * vdd:.4f}", period_ps, stop_ps, corner, probes=probes, vbp=vbp,
             settle_ns=round(read_ps / 1000, 6), state=nodes, keep_state=True)
    table = spice.read_columns(folder / "line.txt", ["ref", "tap4", "tap8", "current", "stage_p", "stage_n"])
    delay = checked_delay(table["time"], table["ref"], table["tap4"], table["tap8"], vdd,
                          period_ps * 1e-12)
    drift = delay_drift(cycle_delays(table["time"], table["ref"], table["tap8"], vdd, period_ps * 1e-12) * 1e12)
    swing = differential_swing(table["stage_p"], table["stage_n"])
    return dict(delay_ps=delay * 1e12, drift_ps=drift, current_ma=float(-table["current"].mean()) * 1e3,
                swing_mv=swing * 1e3, state=str(folder / "state.ic"))


def settled_delay(band, share, period_ps, folder, corner=None, state=None, settle_cycles=0):
    """A line_delay run continued from its own end state until it drifts by DRIFT_PS a cycle or less."""
    folder = pathlib.Path(folder)
    try:
        result = line_delay(band, share, period_ps, folder, corner, state, settle_cycles)
    except spice.SimulationError as error:
        if state is None or not stalled(error):
            raise
        print(f"{folder}: band {band} stalled on its step from an earlier state, run again from power-up",
              file=sys.stderr, flush=True)
        result = line_delay(band, share, period_ps, folder / "power_up", corner)
    for continuation in range(1, CONTINUATIONS + 1):
        if result["drift_ps"] <= DRIFT_PS:
            return result
        print(f"{folder}: band {band} at {period_ps:.2f} ps drifts {result['drift_ps']:.3f} ps a cycle, "
              f"continued", file=sys.stderr, flush=True)
        result = line_delay(band, share, period_ps, folder / f"continued_{continuation}", corner,
                            result["state"], CONTINUED_SKIP, moved=False)
    if result["drift_ps"] <= DRIFT_PS:
        return result
    raise measure.MeasurementError(
        f"band {band} at vctrl {share:.2f} of vdd still drifts {result['drift_ps']:.3f} ps a cycle "
        f"after {CONTINUATIONS} continuations")


def next_period(points):
    """Next period of the search, from (period, delay - period) pairs of the runs so far."""
    if not points:
        raise measure.MeasurementError("the period search has no runs")
    period, error = points[-1]
    if len(points) > 1 and error != points[-2][1]:
        previous, previous_error = points[-2]
        return period - error * (period - previous) / (error - previous_error)

    # Setting the period to the delay leaves about PERIOD_SLOPE of the error, so a start
    # too far off for that to agree steps along the slope instead.
    if PERIOD_SLOPE * abs(error) < AGREEMENT * (period + error):
        return period + error
    return period + error / (1 - PERIOD_SLOPE)


def locked_delay(band, share, folder, corner=None, iterations=6, state=None):
    """Line delay at the period equal to it, to within AGREEMENT (secant on delay - period).

    The first run powers up, or starts from state, the end state of another table run.
    """
    start = SEARCH_START_PS[spice.base_corner(corner)][band]
    period = start[0] if share < 0.6 else start[1]
    folder = pathlib.Path(folder)
    points, drift = [], 0.0
    for iteration in range(iterations):
        result = settled_delay(band, share, period, folder / f"run_{iteration}" if iteration else folder,
                               corner, state, RESTART_CYCLES)
        delay, state, drift = result["delay_ps"], result["state"], max(drift, result["drift_ps"])
        print(f"band {band}, vctrl {share:.2f} of vdd: {delay:.2f} ps at a {period:.2f} ps period, "
              f"drift {result['drift_ps']:.4f} ps a cycle", file=sys.stderr, flush=True)
        if abs(delay - period) < AGREEMENT * period:
            return dict(result, drift_ps=drift)
        points.append((period, delay - period))
        period = next_period(points)
    raise measure.MeasurementError(f"band {band}: the delay did not settle against the period")


def band_ends(band, folder, corner=None):
    """Slow and fast ends of a band. The fast end starts from the slow end's end state."""
    slow = locked_delay(band, VCTRL_LOW_SHARE, folder / f"band{band}_low", corner)
    fast = locked_delay(band, VCTRL_HIGH_SHARE, folder / f"band{band}_high", corner, state=slow["state"])
    return slow, fast


def band_table(folder, corner=None):
    """Band table rows, from the period searches of the four bands run side by side in folders of their own."""
    folder = pathlib.Path(folder)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        searches = [pool.submit(band_ends, band, folder, corner) for band in range(BANDS)]
        try:
            results = [search.result() for search in searches]
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    rows = []
    for band, (slow, fast) in enumerate(results):
        rows.append(dict(band=band, dmin_ps=fast["delay_ps"], dmax_ps=slow["delay_ps"],
                         fmin_ghz=1000 / slow["delay_ps"], fmax_ghz=1000 / fast["delay_ps"],
                         current_ma=fast["current_ma"], swing_fast_mv=fast["swing_mv"],
                         swing_slow_mv=slow["swing_mv"], drift_ps=max(slow["drift_ps"], fast["drift_ps"]),
                         slow_state=slow["state"]))
    return rows


def clock_passes(band, vctrl, period_ps, folder, corner=None, state=None):
    """True when tap 8 follows the clock at an absolute vctrl and period.

    With state, the end state of a band-table run, the run starts there with
    vctrl and vbp set to their new values and reads CYCLES periods after
    PASSING_CYCLES. Without it the run powers up.
    """
    vdd = spice.supply(corner)
    vbp = settled_vbp(vctrl, folder, corner)
    if state is None:
        settle_ns = table_settle_ns(corner)
        nodes = None
    else:
        settle_ns = round(PASSING_CYCLES * period_ps / 1000, 6)
        nodes = dict(read_state(state), vctrl_source=vctrl, vctrl=vctrl, vbp=vbp)
    stop_ps = settle_ns * 1000 + CYCLES * period_ps
    try:
        run_line(folder, "line", band, f"{vctrl:.4f}", period_ps, stop_ps, corner, vbp=vbp,
                 settle_ns=settle_ns, state=nodes)
    except spice.SimulationError as error:
        if state is None or not stalled(error):
            raise
        print(f"{folder}: band {band} stalled on its step from the table state, run again from power-up",
              file=sys.stderr, flush=True)
        return clock_passes(band, vctrl, period_ps, pathlib.Path(folder) / "power_up", corner)
    table = spice.read_columns(pathlib.Path(folder) / "line.txt", ["ref", "tap4", "tap8"])
    return passes_clock(table["time"], table["ref"], table["tap8"], vdd)


def stepped_clock(changes, stop_ps):
    """Clock pwl() pair whose period steps, from (time, period) pairs that each start a whole cycle.

    Each deck line holds one cycle.
    """
    edges = []
    for index, (begin, period) in enumerate(changes):
        until = changes[index + 1][0] if index + 1 < len(changes) else stop_ps + period
        cycle = begin
        while cycle < until - period / 1000:
            edges.append((cycle, period))
            cycle += period
    sides = []
    for low, high in ((0.25, 0.05), (0.05, 0.25)):
        cycles = []
        for cycle, period in edges:
            corners = ((cycle, low), (cycle + 20, high), (cycle + period / 2, high), (cycle + period / 2 + 20, low))
            cycles.append(" ".join(f"{time:.3f}p {{vdd-{level}}}" for time, level in corners))
        sides.append("pwl(" + "\n+ ".join(cycles) + ")")
    return tuple(sides)


def cycle_delays(time, reference, tap, vdd, period_s):
    """Delay from each reference rise to its tap rise, one a cycle, as line_delay pairs them."""
    return measure.cycle_delays(measure.crossings(time, reference, vdd / 2, "rise"),
                                measure.crossings(time, tap, vdd / 2, "rise"), period_s)


def first_window_ps(settle_ns, period_ps):
    """Start of the first measuring window after power-up."""
    return settle_ns * 1000 + period_ps / 2


def same_phase(least_ps, phase_ps, period_ps):
    """The shortest wait of least_ps or more that ends at phase_ps within a clock cycle."""
    return phase_ps + math.ceil((least_ps - phase_ps) / period_ps - 1e-9) * period_ps


def curve_plan(vctrl_volts, periods_ps, settle_ns):
    """Measuring windows, vctrl pwl() corners and clock period changes of one curve run.

    Also returns the indices of the points that follow a period step.
    """
    first = first_window_ps(settle_ns, periods_ps[0])
    windows = [(first, first + STEP_CYCLES * periods_ps[0])]
    corners = [f"0 {vctrl_volts[0]:.4f}"]
    changes = [(0.0, periods_ps[0])]
    stepped = []
    for index in range(1, len(vctrl_volts)):
        step = windows[-1][1]
        settle_ps = STEP_SETTLE_NS * 1000
        if periods_ps[index] != periods_ps[index - 1]:
            begin, period = changes[-1]
            step = begin + math.ceil((step - begin) / period - 1e-6) * period
            changes.append((step, periods_ps[index]))
            settle_ps = same_phase(max(PERIOD_SETTLE_NS * 1000, PERIOD_SETTLE_CYCLES * periods_ps[index]),
                                   first_window_ps(settle_ns, periods_ps[index]), periods_ps[index])
            stepped.append(index)
        corners.append(f"{step:.1f}p {vctrl_volts[index - 1]:.4f} {step + 20:.1f}p {vctrl_volts[index]:.4f}")
        windows.append((step + settle_ps, step + settle_ps + STEP_CYCLES * periods_ps[index]))
    return windows, "pwl(" + " ".join(corners) + ")", changes, stepped


def line_curve(band, vctrl_volts, periods_ps, folder, corner=None):
    """Ref rise to tap 8 rise in ps at each vctrl and its own input period, from one run.

    The first value is measured over STEP_CYCLES periods from half a period
    after the band table's settling time. Each later value is stepped within
    the same transient and measured over STEP_CYCLES periods, STEP_SETTLE_NS
    after a vctrl step, or after a longer wait when the period steps too. A
    period step waits for the end of the clock cycle. A point after a period
    step whose cycles spread by more than PERIOD_SPREAD_PS is run again from
    power-up with the rest of its period, in a run of its own.
    """
    vctrl_volts = [float(v) for v in vctrl_volts]
    periods_ps = [float(p) for p in periods_ps]
    if not vctrl_volts or len(periods_ps) != len(vctrl_volts) or not all(p > 0 for p in periods_ps):
        raise measure.MeasurementError("line_curve needs vctrl values, each with a positive period")
    folder = pathlib.Path(folder)
    vdd = spice.supply(corner)
    settle_ns = table_settle_ns(corner)
    windows, control, changes, stepped = curve_plan(vctrl_volts, periods_ps, settle_ns)
    clock = None if len(changes) == 1 else stepped_clock(changes, windows[-1][1])

    vbp = settled_vbp(vctrl_volts[0], folder, corner)
    run_line(folder, "curve", band, control, periods_ps[0], windows[-1][1], corner, written=True,
             integration=CURVE_INTEGRATION[spice.base_corner(corner)][band], vbp=vbp, settle_ns=settle_ns,
             clock=clock)
    table = spice.read_columns(folder / "line.txt", ["ref", "tap4", "tap8"])
    time = table["time"]
    delays, spreads = [], []
    for (begin, end), period in zip(windows, periods_ps):
        keep = (time >= (begin - period / 2) * 1e-12) & (time <= end * 1e-12)
        delay = checked_delay(time[keep], table["ref"][keep], table["tap4"][keep],
                              table["tap8"][keep], vdd, period * 1e-12)
        delays.append(delay * 1e12)
        spreads.append(float(numpy.ptp(cycle_delays(time[keep], table["ref"][keep], table["tap8"][keep], vdd,
                                                    period * 1e-12))) * 1e12)

    # a period step still settling reads its points from a run of their own
    for index in stepped:
        if spreads[index] <= PERIOD_SPREAD_PS:
            continue
        last = next((later for later in stepped if later > index), len(vctrl_volts))
        print(f"{folder}: band {band} at {periods_ps[index]:.1f} ps spread {spreads[index]:.3f} ps over its "
              f"cycles after the period step, run again from power-up", file=sys.stderr, flush=True)
        delays[index:last] = line_curve(band, vctrl_volts[index:last], periods_ps[index:last],
                                        folder / f"period_{index}", corner)
    return delays


def full_steering(share, folder, corner=None):
    """Differential input in volts at which a stage steers STEERED of its swing."""
    vdd = spice.supply(corner)
    spice.run(transfer_deck(share * vdd, corner), folder, "transfer")
    table = spice.read_columns(pathlib.Path(folder) / "transfer.txt", ["input", "output"])
    return full_steering_voltage(table["input"], table["output"])


def monitor_shares(folder, corner=None):
    """Measured switching shares of vdd of vctrl_high and vctrl_low, and their senses."""
    vdd = spice.supply(corner)
    detector.run_stepped(monitor_deck(corner, stepped=True), monitor_deck(corner), folder, "monitor")
    table = spice.read_columns(pathlib.Path(folder) / "monitor.txt",
                               ["clock", "vctrl", "high", "low"])
    time = table["time"]
    rises = measure.crossings(time, table["clock"], vdd / 2, "rise")
    if rises.size < MONITOR_CYCLES / 2:
        raise measure.MeasurementError("det_clk did not run in the monitor deck")
    # Each decision is read just before the next rising edge, where it must hold.
    # The first is skipped because it follows the operating point, not a decision.
    sample_times = rises[2:] - 0.05e-9
    before = rises[1:-1]
    control = numpy.interp(before, time, table["vctrl"])
    high = numpy.interp(sample_times, time, table["high"])
    low = numpy.interp(sample_times, time, table["low"])
    shares = (switching_level(control, high, vdd) / vdd, switching_level(control, low, vdd) / vdd)
    return shares, (switching_sense(control, high, vdd), switching_sense(control, low, vdd))


def worst_drift(rows):
    """Largest drift a cycle read at any band-table point, in ps."""
    drifts = [row.get("drift_ps") for row in rows]
    if not drifts or any(drift is None or not math.isfinite(drift) or drift < 0 for drift in drifts):
        raise measure.MeasurementError("a band-table row has no drift")
    return max(drifts)


def holding_bands(rows, period_ps):
    """Bands whose delay range holds the period."""
    return [row["band"] for row in rows if row["dmin_ps"] <= period_ps <= row["dmax_ps"]]


def passing_cases(rows, period_ps, vdd):
    """Band and vctrl pairs at which the line must pass a clock of this period.

    Every band whose delays all lie below the period is checked at vctrl = 0,
    and the first band that holds the lock point at its vctrl_low threshold.
    A period that no band holds has no lock point to check, and the fmin or
    fmax figure reports the gap.
    """
    cases = [(row["band"], 0.0) for row in rows if row["dmax_ps"] < period_ps]
    holding = holding_bands(rows, period_ps)
    if holding:
        cases.append((min(holding), VCTRL_LOW_SHARE * vdd))
    return cases


# ---------------------------------------------------------------- bench
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="design corner when run outside signoff")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/line"))
    args = parser.parse_args(argv)
    spice.report_cpu()
    slots.PRIORITY = slots.LINE
    folder = pathlib.Path(args.folder)
    vdd = spice.supply(args.corner)

    # monitor thresholds, first, since a wrong monitor voids the band table
    (high, low), senses = monitor_shares(folder / "monitor", args.corner)
    print(f"vctrl_high at {high:.3f} of vdd, vctrl_low at {low:.3f} of vdd")
    if abs(high - VCTRL_HIGH_SHARE) > MONITOR_ERROR or abs(low - VCTRL_LOW_SHARE) > MONITOR_ERROR:
        raise measure.MeasurementError("vctrl_monitor thresholds are off the divider shares")

    # the band search reads vctrl_high above its threshold and vctrl_low below it
    for name, sense, wanted in (("vctrl_high", senses[0], 1), ("vctrl_low", senses[1], -1)):
        if sense != wanted:
            raise measure.MeasurementError(f"{name} is asserted {'above' if sense > 0 else 'below'} its threshold")

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        try:
            table = pool.submit(band_table, folder / "table", args.corner)
            steering = [(share, key, pool.submit(full_steering, share, folder / f"transfer_{name}", args.corner))
                        for share, key, name in ((VCTRL_HIGH_SHARE, "swing_fast_mv", "high"),
                                                 (VCTRL_LOW_SHARE, "swing_slow_mv", "low"))]

            # band table
            rows = table.result()
            passing = {period: [(band, vctrl, pool.submit(clock_passes, band, vctrl, period,
                                                          folder / f"passing_{period:.0f}_{band}", args.corner,
                                                          rows[band]["slow_state"]))
                                for band, vctrl in passing_cases(rows, period, vdd)]
                       for period in (LOCK_PERIOD_PS, SLOW_PERIOD_PS)}
            for row in rows:
                print(f"band {row['band']}: D {row['dmin_ps']:.1f} to {row['dmax_ps']:.1f} ps, "
                      f"{row['fmin_ghz']:.3f} to {row['fmax_ghz']:.3f} GHz, "
                      f"span {100 * (row['dmax_ps'] / row['dmin_ps'] - 1):.1f} %, "
                      f"stage 8 swing {row['swing_fast_mv']:.0f} and {row['swing_slow_mv']:.0f} mV pp")

            # Swing against full steering, a target of the offset-free stage (design review T7) that the
            # present stage misses; it is printed as met or not met and does not fail the bench.
            for share, key, voltage in steering:
                ratio = min(row[key] for row in rows) / 1e3 / voltage.result()
                verdict = "met" if ratio >= SWING_MARGIN else "not met"
                print(f"full steering at {share:.2f} of vdd {1e3 * voltage.result():.0f} mV, least stage 8 swing "
                      f"{ratio:.2f} times it ({SWING_MARGIN} needed, {verdict})")

            # clock passing where the search can take vctrl
            for period, cases in passing.items():
                if not holding_bands(rows, period):
                    print(f"no band holds a {period:.0f} ps period")
                for band, vctrl, run in cases:
                    passed = run.result()
                    print(f"band {band} at vctrl {vctrl:.3f} V and {period:.0f} ps: "
                          f"{'passes' if passed else 'does not pass'} the clock")
                    if not passed:
                        raise measure.MeasurementError("the line stops the clock where the search can go")
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise

    # figures
    ranges = [(row["fmin_ghz"], row["fmax_ghz"]) for row in rows]
    figures = dict(fmin_ghz=min(r[0] for r in ranges), fmax_ghz=max(r[1] for r in ranges),
                   overlap_pct=measure.band_overlap(ranges), table_drift_ps=worst_drift(rows))
    print(f"line.table_drift_ps = {figures['table_drift_ps']:.4f}")
    print(f"fmin_ghz = {figures['fmin_ghz']:.4f}")
    print(f"fmax_ghz = {figures['fmax_ghz']:.4f}")
    print(f"overlap_pct = {figures['overlap_pct']:.2f}")
    table = [{key: value for key, value in row.items() if key != "slow_state"} for row in rows]
    (folder / "line.json").write_text(json.dumps(dict(figures, bands=table), indent=1))


if __name__ == "__main__":
    main()

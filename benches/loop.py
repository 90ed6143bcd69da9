#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py    settling and ten-cycle loop runs at 5 GHz
# ----------------------------------------------------------------------------
"""Loop bench: block benches at the corner, a settling run and ten transistor cycles."""

import argparse
import json
import math
import os
import pathlib
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import detector
import line
import macro
import measure
import pump
import slots
import spice
import trim
from macro import DETECTOR_PS, DIVIDE, ENABLE_NS, PERIOD_PS, TRIM_BITS, TRIM_MIDDLE, BenchError
from model import bench as model_bench
from model.blocks import ModelError


# ---------------------------------------------------------------- settings
START_ERROR_PS   = -10.0      # tap 8 early
TUNING_AGREEMENT = 0.3        # ps from the lock point
SETTLING_ENABLE  = 5.0
# The slews took 0.68 to 0.81 of the time at the alternating fine step at tt, ss and ff (loop bench,
# seed 7, schematic), because steps in a row are larger, so no margin is added to it.
SETTLING_MARGIN  = 1.0        # run length over the slewing time
SETTLING_BLOCK   = 16         # detector cycles a continuation
SETTLING_CAP     = 2          # whole run over its first length
TEN_CYCLES       = 10
CLOSING_CYCLES   = 50         # full transistor run from 10 ps, three reversals and ten held cycles
# Method and largest step of the settling runs and trim visits a corner. With trap at 3 ps the
# settling run at tt made the same 36 decisions as at 2 ps through its slew and first reversals,
# then dithered about the same lock point in another pattern, for 30 % less CPU, and a trim
# visit made the same decisions for 28 % less (tt, seed 7, schematic). At ff every trim visit
# and the settling run stalled with trap at 3 ps, and trim visits with gear at 2.5 and 3 ps,
# while the settling run with gear at 3 ps slewed within 0.01 ps of trap at 2 ps and took 35 %
# less CPU alone than that run took beside other runs. With the bias reference the settling
# run at ff stalled 32 s in with gear at 3 ps and 55 s in with trap at 3 ps, and ran through with
# trap or gear at 2 ps in 196 and 202 s (seed 7, schematic), so ff takes trap at 2 ps. A run whose
# step stalls is run again with the whole-macro decks' trap at 2 ps.
SETTLING_INTEGRATION = {"tt": ("trap", 3.0), "ss": ("trap", 3.0), "ff": ("trap", 2.0)}
TRIM_INTEGRATION     = {"tt": ("trap", 3.0), "ss": ("trap", 3.0), "ff": ("trap", 2.0)}
MACRO_INTEGRATION    = ("trap", macro.MACRO_STEP_PS)
CLOSING_STEP_PS  = 1.0
LOCK_WINDOW_PS   = 2.0
HOLD_CYCLES      = 10
LEAST_REVERSALS  = 3
# Decisions 2 to 4 of every visit agreed at tt (seed 7, schematic, ladder of 400 kOhm legs), and
# three a visit took 264 CPU-s against 160 for the former decks from rest, so one is read.
VOTES            = 1          # decisions read a trim visit after the logic's wait
SIGN_AGREEMENT   = 0.8        # share of cycles whose error moves with the decision


# ---------------------------------------------------------------- tuning search
def nearest_seed(points, vctrl):
    """The settled point nearest vctrl, or None."""
    settled = [point for point in points if point.get("state")]
    return min(settled, key=lambda point: abs(point["vctrl"] - vctrl), default=None)


def tune_near(folder, band, vctrl, points, timer):
    """A tuning point restarted from the nearest settled point, for a length that follows its step."""
    seed = nearest_seed(points, vctrl)
    cycles = None if seed is None else macro.restart_cycles(abs(seed["vctrl"] - vctrl))
    return macro.tune(folder, band, vctrl, timer, cycles=cycles, seed=seed)


def next_vctrl(points, target_ps):
    """vctrl of the next search step toward target_ps, inside the bracket of the points.

    With three points or more, the step is taken on the quadratic through
    the three nearest the target, which a band's convex curve follows closely.
    With two, or where that quadratic crosses the target other than once
    inside the bracket, the secant through the bracket's inner points.
    """
    below = max((p for p in points if p["delay_ps"] <= target_ps), key=lambda p: p["delay_ps"])
    above = min((p for p in points if p["delay_ps"] > target_ps), key=lambda p: p["delay_ps"])
    low, high = sorted((below["vctrl"], above["vctrl"]))
    nearest = sorted(points, key=lambda p: abs(p["delay_ps"] - target_ps))[:3]
    if len(nearest) == 3 and min(numpy.diff(sorted(p["vctrl"] for p in nearest))) > 0:
        curve = numpy.polyfit([p["vctrl"] for p in nearest], [p["delay_ps"] for p in nearest], 2)
        roots = numpy.roots(numpy.polysub(curve, [target_ps]))
        inside = [r.real for r in roots if abs(r.imag) < 1e-12 and low < r.real < high]
        if len(inside) == 1:
            return float(inside[0])
    slope = (above["delay_ps"] - below["delay_ps"]) / (above["vctrl"] - below["vctrl"])
    return below["vctrl"] + (target_ps - below["delay_ps"]) / slope


def secant(folder, band, points, target_ps, agreement_ps, log, timer):
    """Tuning point within agreement_ps of target_ps, stepped on vctrl by next_vctrl.

    A settled point already within agreement_ps of the target is taken
    without a run.
    """
    near = [p for p in points if p.get("state") and abs(p["delay_ps"] - target_ps) < agreement_ps]
    if near:
        return min(near, key=lambda p: abs(p["delay_ps"] - target_ps))
    for _ in range(8):
        guess = next_vctrl(points, target_ps)
        point = tune_near(pathlib.Path(folder) / f"step_{len(points)}", band, guess, points, timer)
        log.append(f"tuning band {band}: vctrl {guess:.4f} V gives {point['delay_ps']:.2f} ps")
        points.append(point)
        if abs(point["delay_ps"] - target_ps) < agreement_ps:
            return point
    raise BenchError(f"band {band}: vctrl for {target_ps:.1f} ps not found")


def find_lock_point(folder, log, timer):
    """Band that holds both the start and the lock point inside the usable vctrl window, and its curve.

    A band is tried on its slow end first, from where the band before it
    ended, and only the band that reaches the period there is run at its
    fast end, restarted from the slow end's end state. The curve is read at
    the lock point, the start and halfway between, the range that the
    settling run covers.

    The start search follows the lock search and begins from every point
    that search ran, because those points lie near the start on the band's
    curve (tt, seed 7, schematic: one run from the lock search's first step
    at 187.99 ps to 190.03 ps).
    """
    vdd = spice.supply()
    slow_end, fast_end = (share * vdd for share in line.VCTRL_WINDOW)
    start_ps = PERIOD_PS + START_ERROR_PS
    folder = pathlib.Path(folder)
    slow = None
    for band in range(4):
        slow = macro.tune(folder / f"band{band}_slow", band, slow_end, timer, window=False, seed=slow)
        log.append(f"tuning band {band}: {slow['delay_ps']:.2f} ps at vctrl {slow_end:.4f} V")
        if slow["delay_ps"] < PERIOD_PS:
            continue
        # The fast end restarted across the 322 mV step read 155.62 ps after 24 cycles, where 20 cycles
        # from power-up read 153.21 ps and still moved 1.7 ps from cycle 18 to 20 (tt, seed 7).
        fast = macro.tune(folder / f"band{band}_fast", band, fast_end, timer, window=False, seed=slow)
        log.append(f"tuning band {band}: {fast['delay_ps']:.2f} ps at vctrl {fast_end:.4f} V")
        if fast["delay_ps"] > start_ps:
            raise BenchError(f"band {band} starts at {fast['delay_ps']:.1f} ps, above the {start_ps} ps start")

        tried = [slow, fast]
        lock = secant(folder / "lock", band, tried, PERIOD_PS, TUNING_AGREEMENT, log, timer)
        start = secant(folder / "start", band, list(tried), start_ps, 1.0, log, timer)
        log.append(f"tuning band {band}: start at vctrl {start['vctrl']:.4f} V, {start['delay_ps']:.2f} ps")
        halfway = 0.5 * (lock["vctrl"] + start["vctrl"])
        middle = tune_near(folder / "middle", band, halfway, [lock, start], timer)
        log.append(f"tuning band {band}: vctrl {middle['vctrl']:.4f} V gives {middle['delay_ps']:.2f} ps")
        return band, lock, [lock, middle, start]
    raise BenchError(f"no band holds {PERIOD_PS} ps at 5 GHz inside the usable vctrl window")


def delay_fit(points, key):
    """Quadratic in vctrl through three tuning points, in ps."""
    vctrl = sorted(p["vctrl"] for p in points)
    if len(points) != 3 or min(numpy.diff(vctrl)) < 1e-3:
        raise BenchError("the delay fit needs three points at least 1 mV apart")
    return numpy.polyfit([p["vctrl"] for p in points], [p[key] for p in points], 2)


def fit_span(points, margin=0.01):
    """vctrl span of the tuning points with a margin, where the quadratic holds."""
    vctrl = [p["vctrl"] for p in points]
    return min(vctrl) - margin, max(vctrl) + margin


def solve_fit(coefficients, target_ps, low, high):
    """vctrl at which the fitted delay equals target_ps, inside [low, high]."""
    roots = numpy.roots(numpy.polysub(coefficients, [target_ps]))
    inside = [r.real for r in roots if abs(r.imag) < 1e-12 and low <= r.real <= high]
    if len(inside) != 1:
        raise BenchError(f"the fitted curve does not cross {target_ps:.1f} ps once inside the window")
    return inside[0]


# ---------------------------------------------------------------- pump bench
def pump_rows(folder, points, timer):
    """Steps and leakage of the macro's own bias, pump and monitor, with the bench's draw, at each vctrl.

    The decks step long between the det_clk and input edges, as the pump
    bench does, and fall back to the short step throughout. Every step read
    within 0.01 % and the leakage within 0.5 % of the short-step decks (tt,
    seed 7, schematic).
    """
    vdd = spice.supply()
    cycles = pump.schedule()
    blocks = macro.flat("bias_reference", "xdut.xreference", "vdd 0 bias_n".split())
    blocks += macro.flat("replica_bias", "xdut.xbias", "vdd 0 vctrl vbn vbp bias_n pump_p pump_n".split())
    blocks += macro.flat("charge_pump", "xdut.xpump",
                   "vdd 0 det_clk decision pump_enable coarse vctrl_reset pump_p pump_n vctrl".split())
    blocks += macro.flat("vctrl_monitor", "xdut.xmonitor", "vdd 0 det_clk vctrl vctrl_high vctrl_low".split())

    def levels(index, vctrl):
        point = pathlib.Path(folder) / f"point_{index}"
        vbp = macro.BIAS.vbp(vctrl)
        decks = [pump.step_deck(vctrl, cycles, blocks=blocks, vbp=vbp, stepped=stepped) for stepped in (True, False)]
        with spice.metered(lambda seconds: timer.add("pump", seconds)):
            detector.run_stepped(*decks, point, "pump")
        return pump.cycle_levels(spice.read_columns(point / "pump.txt", ["det_clk", "vctrl"]), vdd)

    with ThreadPoolExecutor(max_workers=len(points)) as pool:
        runs = [pool.submit(levels, index, vctrl) for index, vctrl in enumerate(sorted(points))]
        rows = pump.empty_rows()
        for run in runs:
            pump.add_row(rows, run.result(), cycles)
    return rows


def reset_figures(folder, timer):
    """Final vctrl and time constant of the pump's reset from vss, for the model.

    Stepped as the pump decks, it read both within 0.001 % of the short step.
    """
    with spice.metered(lambda seconds: timer.add("pump", seconds)):
        detector.run_stepped(pump.reset_deck(stepped=True), pump.reset_deck(), folder, "reset")
    return pump.reset_figures(spice.read_columns(pathlib.Path(folder) / "reset.txt", ["vctrl"]))


# ---------------------------------------------------------------- trim bench
def corner_integration(table, corner=None):
    """Method and largest step of a run at the corner, from a table by design corner."""
    return table[spice.base_corner(corner)]


def run_stepped(timer, name, deck_at, folder, tag, integration):
    """Runs deck_at(integration), and again with MACRO_INTEGRATION where its step stalls."""
    try:
        return timer.run(name, deck_at(integration), folder, tag)
    except spice.SimulationError as error:
        if integration == MACRO_INTEGRATION or "timestep too small" not in str(error).lower():
            raise
        print(f"{folder}: {tag} stalled with {integration[0]} at {integration[1]:g} ps, run again with "
              f"{MACRO_INTEGRATION[0]} at {MACRO_INTEGRATION[1]:g} ps", file=sys.stderr, flush=True)
    return timer.run(name, deck_at(MACRO_INTEGRATION), folder, tag)


def trim_deck(code, band, vctrl, vbp, state=None, integration=None):
    """Detector in auto-zero, fed by the macro's own receiver, stage 0 and buffer 0.

    Stage 1 and buffer 8 give tap8_b from the same draw, so both mixer inputs
    carry their loads from the macro. Without a state the deck powers up and
    det_clk starts at ENABLE_NS. With the node voltages of the previous code's
    run, which ended on a rising det_clk edge, the operating point is solved
    with every node held there, the trim drivers switch to the new code and
    det_clk rises at once, as the logic's register changes on that edge. The
    run lasts the logic's wait and VOTES decisions, and writes its end state.
    """
    body = macro.flat("bias_reference", "xdut.xreference", "vdd 0 bias_n".split())
    body += macro.flat("replica_bias", "xdut.xbias", "vdd 0 vctrl vbn vbp bias_n pump_p pump_n".split())
    body += macro.flat("clock_receiver", "xdut.xreceiver", "vdd 0 clk_p clk_n bias_n line_p line_n".split())
    body += macro.flat("band_select", "xdut.xline.xselect", "vdd 0 band0 band1 step1_b step2_b step3_b".split())
    body += macro.flat("delay_stage", "xdut.xline.xstage0",
                 "vdd 0 line_p line_n s0_p s0_n vbn vbp step1_b step2_b step3_b".split())
    body += macro.flat("delay_stage", "xdut.xline.xstage1",
                 "vdd 0 s0_p s0_n s1_p s1_n vbn vbp step1_b step2_b step3_b".split())
    body += macro.flat("tap_buffer", "xdut.xline.xbuffer0", "vdd 0 s0_p s0_n bias_n ref ref_b".split())
    body += macro.flat("tap_buffer", "xdut.xline.xbuffer8", "vdd 0 s1_p s1_n bias_n tap8 tap8_b".split())
    body += macro.flat("phase_detector", "xdut.xdetector",
                 ("vdd 0 ref_b tap8_b autozero det_clk trim0 trim1 trim2 trim3 trim4 trim5 "
                  "trim6 decision bias_n").split())
    if state is None:
        supply = "pwl(0 0 50p {vdd})"
        start_ps = ENABLE_NS * 1000
        initial = f".ic v(vbp)={vbp:.4f}\n"
        start = " uic"
    else:
        # The trim drivers' own nodes take the new code, the trim nets start at the old one.
        supply = "{vdd}"
        start_ps = 0.0
        held = {node: value for node, value in state.items() if not node.startswith("trim") or "_source" not in node}
        nodes = dict(held, vctrl_source=vctrl, vctrl=vctrl)
        initial = "".join(f".ic v({node})={value:.6e}\n" for node, value in sorted(nodes.items()))
        start = ""
    stop_ps = start_ps + (trim.wait_cycles() + VOTES) * DETECTOR_PS
    method, step_ps = integration or corner_integration(TRIM_INTEGRATION)
    return f"""* trim, code {code}
{spice.header()}{spice.cells(['tap_load'])}
vsupply vdd 0 {supply}
vcontrol vctrl_source 0 {vctrl:.5f}
rcontrol vctrl_source vctrl 1k
{macro.logic_level('band0', band & 1)}{macro.logic_level('band1', band >> 1)}{spice.clock_source('clk', PERIOD_PS)}xload_ref vdd 0 ref tap_load
xload_tap vdd 0 tap8 tap_load
vdetector det_source 0 pulse(0 {{vdd}} {start_ps:.1f}p 15p 15p {DETECTOR_PS / 2 - 15:.1f}p {DETECTOR_PS:.1f}p)
rdetector det_source det_clk 200
{macro.logic_level('autozero', 1)}{macro.trim_levels(code)}{body}
{initial}.options method={method}
.control
tran 2p {stop_ps:.1f}p 0 {step_ps:g}p{start}
wrdata trim.txt v(det_clk) v(decision)
wrnodev state.ic
.endc
.end
"""


def vote(folder, code, band, vctrl, timer, state=None):
    """Ones among the VOTES decisions after the logic's wait, and the run's end state."""
    vdd = spice.supply()
    vbp = macro.BIAS.vbp(vctrl)
    folder = pathlib.Path(folder)
    held = None if state is None else macro.read_state(state)
    run_stepped(timer, "trim", lambda integration: trim_deck(code, band, vctrl, vbp, held, integration), folder,
                "trim", corner_integration(TRIM_INTEGRATION))
    table = spice.read_columns(folder / "trim.txt", ["det_clk", "decision"])
    _, values = macro.decisions(table, vdd)
    wait = trim.wait_cycles()
    if values.size != wait + VOTES:
        raise BenchError(f"trim code {code}: {values.size} decisions, {wait + VOTES} expected")
    return int(values[wait:].sum()), str(folder / "state.ic")


def auto_zero(folder, band, vctrl, log, timer):
    """The logic's binary search from code 64, then its closing vote.

    Each code runs from the previous code's end state, as the logic steps its
    register, and only code 64 from power-up. The vote visits the lower code
    and the next in turn, twice each, and keeps the upper code when their ones
    together fall short of half their decisions, the lower code when they
    exceed it or split exactly. The logic counts eight decisions a visit, the
    bench the first VOTES of them, made on the same edges after the same wait.
    A visit reads high on a majority of its VOTES, as the logic's on more than
    four of eight, and the vote's half is 2 VOTES of the 4 VOTES decisions, as
    the logic's 16 of 32. The transient has no noise, and once the ladder has
    settled a visit's decisions repeat, so VOTES of them stand for the logic's
    eight.
    """
    folder = pathlib.Path(folder)
    visits = []
    state = None

    def ones(code):
        nonlocal state
        count, state = vote(folder / f"visit_{len(visits)}", code, band, vctrl, timer, state)
        visits.append((code, count))
        return count

    # binary search
    code = 0
    for bit in reversed(range(TRIM_BITS)):
        trial = code | (1 << bit)
        count = ones(trial)
        log.append(f"trim search: code {trial} gives {count} of {VOTES} ones")
        if count <= VOTES // 2:
            code = trial
    if code == 2 ** TRIM_BITS - 1:
        raise BenchError(f"auto-zero ended at code {code}")

    # closing vote, the codes in turn
    low = high = 0
    for _ in range(2):
        low += ones(code)
        high += ones(code + 1)
    log.append(f"trim vote: code {code} gives {low}, code {code + 1} gives {high} of {2 * VOTES} ones")
    choice = code + 1 if low + high < 2 * VOTES else code
    if choice in (0, 2 ** TRIM_BITS - 1):
        raise BenchError(f"auto-zero ended at code {choice}")
    return choice


# ---------------------------------------------------------------- settling run
def waveform(vdd, period_s, delay, fall_s, rise_s, duty):
    """B-source expression of a complement tap whose falling edge crosses at delay.

    delay is an expression in seconds. The fall ramp starts half a fall time
    before the crossing, and the output stays low for (1 - duty) of a period.
    """
    low = (1 - duty) * period_s
    origin = f"(time-({delay})+{fall_s / 2:.6e})"
    phase = f"({origin}-{period_s:.6e}*floor({origin}/{period_s:.6e}))"
    rise_start = fall_s / 2 + low - rise_s / 2
    return (f"{vdd}*min(1,max(0,max(({phase}-{rise_start:.6e})/{rise_s:.6e},"
            f"1-{phase}/{fall_s:.6e})))")


def polynomial(coefficients, variable):
    """Horner form of a polynomial in ps, as a B-source expression in seconds."""
    text = f"{coefficients[0]:.9e}"
    for value in coefficients[1:]:
        text = f"({text})*{variable}+{value:.9e}"
    return f"({text})*1e-12"


def settling_deck(band, code, vctrl, cycles, fit, shape, state=None, origin_ps=0.0, integration=None):
    """Detector, pump and bias on transistors behind a fitted line and divider.

    With a state, the node voltages of an earlier run that ended at
    origin_ps, the deck goes on from there with its sources in phase.
    """
    vdd = spice.supply()
    method, step_ps = integration or corner_integration(SETTLING_INTEGRATION)
    period = PERIOD_PS * 1e-12
    enable_ps = SETTLING_ENABLE * 1000
    line_start_ps = 1000.0
    convert = 1 / 0.6  # 20 to 80 % edge to a whole linear ramp

    # The first run ends half a detector cycle after its last decision, where det_clk is low, so that a
    # continuation's clock pulse starts low and rises on the next edge of the one long run.
    if state is None:
        stop_ps = enable_ps + (cycles + 0.5) * DETECTOR_PS
        supply = "pwl(0 0 50p {vdd})"
        enable = f"pwl(0 0 {enable_ps:.1f}p 0 {enable_ps + 20:.1f}p {{vdd}})"
        initial = f".ic v(vctrl)={vctrl:.5f}\n"
        start = " uic"
    else:
        stop_ps = cycles * DETECTOR_PS
        supply = enable = "{vdd}"
        nodes = {node: value for node, value in state.items() if not held_node(node)}
        initial = "".join(f".ic v({node})={value:.9e}\n" for node, value in sorted(nodes.items()))
        # The solved start is not listed, because the line of node error in it reads as a simulator failure.
        initial += ".option noinit\n"
        start = ""
    clock_delay_ps = (line_start_ps - origin_ps) % DETECTOR_PS
    if state is not None and not DETECTOR_PS / 2 < DETECTOR_PS - clock_delay_ps < DETECTOR_PS - 30:
        raise BenchError(f"a continuation from {origin_ps:.1f} ps starts while det_clk is high or moving")

    line_start = f"{(line_start_ps - origin_ps) * 1e-12:.15e}"
    reference = waveform(vdd, period, line_start, shape["ref_b_fall_ps"] * 1e-12 * convert,
                         shape["ref_b_rise_ps"] * 1e-12 * convert, shape["ref_b_duty"])
    tap = waveform(vdd, period, f"{line_start}+{polynomial(fit['complement'], 'v(vctrl)')}",
                   shape["tap8_b_fall_ps"] * 1e-12 * convert, shape["tap8_b_rise_ps"] * 1e-12 * convert,
                   shape["tap8_b_duty"])
    body = macro.flat("bias_reference", "xdut.xreference", "vdd 0 bias_n".split())
    body += macro.flat("replica_bias", "xdut.xbias", "vdd 0 vctrl vbn vbp bias_n pump_p pump_n".split())
    body += macro.flat("phase_detector", "xdut.xdetector",
                 ("vdd 0 ref_b tap8_b 0 det_clk trim0 trim1 trim2 trim3 trim4 trim5 "
                  "trim6 decision bias_n").split())
    body += macro.flat("charge_pump", "xdut.xpump",
                 "vdd 0 det_clk decision pump_enable coarse vctrl_reset pump_p pump_n vctrl".split())
    body += macro.flat("vctrl_monitor", "xdut.xmonitor", "vdd 0 det_clk vctrl vctrl_high vctrl_low".split())
    return f"""* loop bench settling run, band {band}, trim {code}, vctrl {vctrl:.4f} V, from {origin_ps:.1f} ps
{spice.header()}
vsupply vdd 0 {supply}

* fitted line and divider
* The complement taps are driven through 200 ohm, near the tap buffer's output
* inverter, so the detector's gates load their edges.
breference reference_source 0 v = {reference}
rreference reference_source ref_b 200
btap tap_source 0 v = {tap}
rtap tap_source tap8_b 200
berror error 0 v = {polynomial(fit['delay'], 'v(vctrl)')}*1e12-{PERIOD_PS}
vdetector det_source 0 pulse(0 {{vdd}} {clock_delay_ps:.1f}p 15p 15p {DETECTOR_PS / 2 - 15:.1f}p {DETECTOR_PS:.1f}p)
rdetector det_source det_clk 200

* controls held at preset codes
{macro.trim_levels(code)}{macro.logic_level('coarse', 0)}{macro.logic_level('vctrl_reset', 0)}venable enable_source 0 {enable}
renable enable_source pump_enable 1k

{body}
{initial}.options method={method}
.control
tran 2p {stop_ps:.1f}p 0 {step_ps:g}p{start}
wrdata settling.txt v(det_clk) v(decision) v(vctrl) v(error)
wrnodev state.ic
.endc
.end
"""


def held_node(node):
    """Nodes that a source sets, which a continuation leaves to its sources."""
    return node in ("vdd", "error") or node.endswith("_source")


def settling_record(table, vdd, after_s, origin_s):
    """Det_clk edges after after_s, their decisions and errors, on the time of the one long run."""
    clock_edges, values = macro.decisions(table, vdd)
    keep = clock_edges > after_s
    clock_edges, values = clock_edges[keep], values[keep]

    # error at each rising edge of det_clk, while the pump is idle
    errors = numpy.interp(clock_edges, table["time"], table["error"])
    return clock_edges + origin_s, values, errors


def settling_figures(clock_edges, values, errors, enable_s):
    """Lock, static error and bandwidth of one settling record."""
    if len(clock_edges) < 2 or not len(clock_edges) == len(values) == len(errors):
        raise measure.MeasurementError("the settling run holds fewer than two detector cycles")
    clock_edges = numpy.asarray(clock_edges, dtype=float)
    errors = numpy.asarray(errors, dtype=float)
    values = numpy.asarray(values)
    figures = dict(start_error_ps=float(errors[0]), cycle_errors=errors.tolist(), decisions=values.tolist(),
                   cycle_times_ns=((clock_edges - clock_edges[0]) * 1e9).tolist())
    try:
        tau = measure.time_constant(clock_edges - clock_edges[0], errors)
        figures["track_bw_mhz"] = 1 / (2 * numpy.pi * tau) / 1e6
    except measure.MeasurementError as error:
        figures["bandwidth_failure"] = str(error)
    try:
        figures["settling_static_ps"] = measure.dither_mean(errors, values)
    except measure.MeasurementError as error:
        figures["static_failure"] = str(error)
    try:
        index = measure.lock_index(errors, values, LOCK_WINDOW_PS, HOLD_CYCLES, LEAST_REVERSALS)
        figures["lock_ns"] = (clock_edges[index] - enable_s) * 1e9
    except measure.MeasurementError as error:
        figures["lock_failure"] = str(error)
    return figures


def settled_outside(errors, values):
    """Reason the record proves that more cycles cannot lock, or None.

    A loop whose last whole dither cycle has its mean outside the window
    balances there. An error that grew by a window without a reversal is
    slewing away from its balance.
    """
    errors = numpy.asarray(errors, dtype=float)
    values = numpy.asarray(values)
    flips = measure.reversals(values)
    if flips.size >= LEAST_REVERSALS:
        same = flips[values[flips] == values[flips[-1]]]
        if same.size >= 2:
            balance = float(numpy.mean(errors[same[-2]:same[-1]]))
            if abs(balance) > LOCK_WINDOW_PS:
                return f"the last dither cycle balances at {balance:+.2f} ps, outside +-{LOCK_WINDOW_PS} ps"
    if flips.size == 0 and abs(errors[-1]) > abs(errors[0]) + LOCK_WINDOW_PS:
        return f"the error grew from {errors[0]:+.2f} to {errors[-1]:+.2f} ps without a reversal"
    return None


def continuation_blocks(first_cycles):
    """Lengths of the continuations after a first run, up to SETTLING_CAP times its length."""
    blocks, total = [], first_cycles
    while total < SETTLING_CAP * first_cycles:
        blocks.append(min(SETTLING_BLOCK, SETTLING_CAP * first_cycles - total))
        total += blocks[-1]
    return blocks


def slewing_step_ps(rows, delay_fit, vctrl_span, start_error_ps):
    """Smaller fine step in the slewing direction over vctrl_span, in ps a detector cycle.

    The slope of the fitted delay at each end of the span turns the pump's
    steps there into ps. Decision 1 adds delay, so a start error below zero
    slews on the steps that add delay.
    """
    try:
        vctrl = numpy.asarray(rows["vctrl_v"], dtype=float)
        steps = dict(up=numpy.asarray(rows["fine_up_mv"], dtype=float),
                     down=numpy.asarray(rows["fine_down_mv"], dtype=float))
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"no fine steps in the pump rows: {error!r}") from error
    if vctrl.size == 0 or not vctrl.size == steps["up"].size == steps["down"].size:
        raise BenchError("the pump rows need one up and one down step at each vctrl")
    order = numpy.argsort(vctrl)
    found = []
    for end in vctrl_span:
        slope = numpy.polyval(numpy.polyder(numpy.asarray(delay_fit, dtype=float)), end) / 1000  # ps a mV
        if not (math.isfinite(slope) and slope != 0):
            raise BenchError(f"the fitted delay has a slope of {slope} ps/mV at {end:.4f} V")
        for name, sign in (("up", 1.0), ("down", -1.0)):
            step_mv = float(numpy.interp(end, vctrl[order], steps[name][order]))
            if not (math.isfinite(step_mv) and sign * step_mv > 0):
                raise BenchError(f"fine {name} step of {step_mv} mV at {end:.4f} V")
            adds_delay = sign * slope > 0
            if start_error_ps == 0 or (start_error_ps < 0) == adds_delay:
                found.append(abs(step_mv * slope))
    return min(found)


def settling_cycles(step_ps, start_error_ps):
    """Detector cycles to slew from the start at step_ps, reverse and hold."""
    if not (math.isfinite(step_ps) and step_ps > 0):
        raise BenchError(f"fine step {step_ps} ps cannot settle the loop")
    if not math.isfinite(start_error_ps):
        raise BenchError(f"start error {start_error_ps} ps")
    slewing = abs(start_error_ps) / step_ps
    return int(math.ceil(SETTLING_MARGIN * slewing)) + LEAST_REVERSALS * 2 + HOLD_CYCLES


def trim_offset_ps(found, code):
    """Start error of a run at mid-scale from the searched code's balance, in ps.

    A decision is 1 when slope * error + offset + trim_step * (code - 64) is
    above zero, so mid-scale moves the balance by (code - 64) * trim_step /
    slope, and the run starts that far on the other side of it.
    """
    step_mv, slope = found["trim_step_mv"], found["slope_mv_per_ps"]
    if not (math.isfinite(step_mv) and math.isfinite(slope) and step_mv != 0 and slope != 0):
        raise BenchError(f"no trim offset from a trim step of {step_mv} mV and a slope of {slope} mV/ps")
    return -(code - TRIM_MIDDLE) * step_mv / slope



def cycle_errors(edge_times, errors, clock_edges):
    """Mean tap 8 error over the first half of each detector cycle, while the pump is idle."""
    half = DETECTOR_PS * 1e-12 / 2
    means = []
    for start in clock_edges:
        inside = errors[(edge_times >= start) & (edge_times < start + half)]
        if inside.size == 0:
            raise measure.MeasurementError("a detector cycle holds no tap 8 edge")
        means.append(float(numpy.mean(inside)))
    return numpy.array(means)


def divide_count(reference_rises, clock_rises):
    """Reference edges in each whole detector cycle; each must be DIVIDE."""
    reference = numpy.asarray(reference_rises, dtype=float)
    clock = numpy.asarray(clock_rises, dtype=float)
    if clock.size < 2:
        raise measure.MeasurementError("det_clk has fewer than two rising edges")
    counts = [int(numpy.count_nonzero((reference >= a) & (reference < b))) for a, b in zip(clock[:-1], clock[1:])]
    return counts


def correction_sign(errors, values):
    """Share of cycles whose error moves the way the decision asks.

    Decision 1 asks for more delay, so the error must grow over that cycle.
    Cycles in which the error does not move are not counted.
    """
    errors = numpy.asarray(errors, dtype=float)
    values = numpy.asarray(values)
    if errors.size != values.size or errors.size < 2:
        raise measure.MeasurementError("one error is needed for each decision")
    if not numpy.all(numpy.isin(values, (0, 1))):
        raise measure.MeasurementError("decisions must be 0 or 1")
    change = numpy.diff(errors)
    wanted = numpy.where(values[:-1] == 1, 1.0, -1.0)
    moved = change != 0
    if not numpy.any(moved):
        raise measure.MeasurementError("the error never moved")
    return float(numpy.mean(numpy.sign(change[moved]) == wanted[moved]))


def macro_figures(table, vdd, enable_s):
    """Static error, duty, power, divide count and correction sign of a whole-macro run."""
    time = table["time"]
    reference = measure.crossings(time, table["ref"], vdd / 2, "rise")
    tap8 = measure.crossings(time, table["tap8"], vdd / 2, "rise")
    edge_times, errors = measure.phase_errors(reference, tap8, PERIOD_PS * 1e-12)
    clock_rises = measure.crossings(time, table["det_clk"], vdd / 2, "rise")

    clock_edges, values = macro.decisions(table, vdd)
    keep = clock_edges > enable_s
    clock_edges, values = clock_edges[keep], values[keep]
    means = cycle_errors(edge_times, errors, clock_edges) * 1e12

    window = time >= clock_edges[0]
    duty = [measure.duty_cycle(time[window], table[f"tap{k}"][window], vdd / 2) for k in range(1, 9)]
    current = numpy.trapezoid(-table["current"][window], time[window]) / (time[-1] - clock_edges[0])
    counts = divide_count(reference, clock_rises[clock_rises > enable_s])
    figures = dict(duty_error_pct=measure.worst_duty_error(duty), power_mw=current * vdd * 1e3,
                   duty=duty, cycle_errors=means.tolist(), decisions=values.tolist(),
                   divide_counts=counts, correction_agreement=correction_sign(means, values),
                   start_error_ps=float(means[0]))
    try:
        figures["static_ps"] = measure.dither_mean(means, values)
    except measure.MeasurementError as error:
        figures["static_failure"] = str(error)
        try:
            figures["static_bound_ps"] = measure.dither_bound(means, values)
        except measure.MeasurementError as reason:
            figures["static_failure"] += f"; no bound either: {reason}"
    return figures


def closing_figures(table, vdd, enable_s):
    """Lock and bandwidth of the full transistor run from 10 ps."""
    figures = macro_figures(table, vdd, enable_s)
    errors = numpy.array(figures["cycle_errors"])
    values = numpy.array(figures["decisions"])
    clock_edges, _ = macro.decisions(table, vdd)
    clock_edges = clock_edges[clock_edges > enable_s]
    try:
        tau = measure.time_constant(clock_edges - clock_edges[0], errors)
        figures["track_bw_mhz"] = 1 / (2 * numpy.pi * tau) / 1e6
        index = measure.lock_index(errors, values, LOCK_WINDOW_PS, HOLD_CYCLES, LEAST_REVERSALS)
        figures["lock_ns"] = (clock_edges[index] - enable_s) * 1e9
    except measure.MeasurementError as error:
        figures["lock_failure"] = str(error)
    return figures


# ---------------------------------------------------------------- bench
def block_benches(folder, log, timer, characterised=None):
    """Band, lock point, fitted line, pump steps, trim and fine step at this corner.

    The pump runs beside the trim search. characterised, the detector's own
    bench, which only the model's settling needs, is waited for at the end.
    """
    band, lock, points = find_lock_point(folder / "tuning", log, timer)
    fit = dict(delay=delay_fit(points, "delay_ps"), complement=delay_fit(points, "complement_ps"))
    low, high = fit_span(points)
    start_vctrl = solve_fit(fit["delay"], PERIOD_PS + START_ERROR_PS, low, high)
    slope = numpy.polyval(numpy.polyder(fit["delay"]), lock["vctrl"])  # ps a volt
    log.append(f"lock point: band {band}, vctrl {lock['vctrl']:.4f} V, {lock['delay_ps']:.2f} ps, "
               f"{slope / 1000:.4f} ps/mV; start vctrl {start_vctrl:.4f} V")

    with ThreadPoolExecutor(max_workers=1) as pool:
        pumped = pool.submit(pump_rows, folder / "pump", [lock["vctrl"], points[-1]["vctrl"]], timer)
        code = auto_zero(folder / "trim", band, lock["vctrl"], log, timer)
        rows = pumped.result()
    at_lock = [abs(numpy.interp(lock["vctrl"], rows["vctrl_v"], rows[key])) for key in ("fine_up_mv", "fine_down_mv")]
    step_ps = 0.5 * sum(at_lock) * abs(slope) / 1000
    log.append(f"fine step at the lock point: up {at_lock[0]:.3f} mV, down {at_lock[1]:.3f} mV, {step_ps:.3f} ps")
    found = characterised.result() if characterised else None
    return dict(band=band, lock=lock, points=points, fit={k: v.tolist() for k, v in fit.items()},
                start=points[-1], start_vctrl=start_vctrl, slope_ps_per_mv=slope / 1000, fine_step_ps=step_ps,
                pump=rows, trim=code, detector=found)


def detector_figures(folder, timer):
    """The detector bench at this corner with the bench's draw."""
    with spice.metered(lambda seconds: timer.add("detector", seconds)):
        return detector.characterise(folder, None, seed=macro.SEED)


def settling(folder, blocks, code, vctrl, cycles, timer, name, step_ps=None, wanted="lock_ns"):
    """A settling run, continued from its end state while its record is undecided.

    The continuations' edges, decisions and errors join the first run's
    record, and the lock rule reads the joined record. A record still
    undecided at SETTLING_CAP times the first length reads as no lock. The
    run at trim 64 gives only its static error, so with wanted set to
    settling_static_ps it is continued only while that is undecided. A
    step_ps given runs trap at that step, else the corner's integration.
    """
    vdd = spice.supply()
    integration = ("trap", step_ps) if step_ps else corner_integration(SETTLING_INTEGRATION)
    fit = {k: numpy.array(v) for k, v in blocks["fit"].items()}
    enable_s = SETTLING_ENABLE * 1e-9
    columns = ["det_clk", "decision", "vctrl", "error"]
    folder = pathlib.Path(folder)

    run_stepped(timer, name, lambda chosen: settling_deck(blocks["band"], code, vctrl, cycles, fit, blocks["lock"],
                                                          integration=chosen), folder, "settling", integration)
    table = spice.read_columns(folder / "settling.txt", columns)
    record = [list(part) for part in settling_record(table, vdd, enable_s, 0.0)]
    origin_ps = SETTLING_ENABLE * 1000 + (cycles + 0.5) * DETECTOR_PS
    figures = settling_figures(*record, enable_s)

    continued = []
    for index, block in enumerate(continuation_blocks(cycles)):
        if wanted in figures or settled_outside(record[2], record[1]):
            break
        state = macro.read_state(folder / "state.ic")
        folder = folder / f"continued_{index + 1}"
        run_stepped(timer, name, lambda chosen: settling_deck(blocks["band"], code, vctrl, block, fit, blocks["lock"],
                                                              state, origin_ps, chosen), folder, "settling",
                    integration)
        table = spice.read_columns(folder / "settling.txt", columns)
        for whole, part in zip(record, settling_record(table, vdd, 0.0, origin_ps * 1e-12)):
            whole.extend(part)
        origin_ps += block * DETECTOR_PS
        continued.append(block)
        figures = settling_figures(*record, enable_s)

    proof = settled_outside(record[2], record[1])
    if "lock_failure" in figures and proof:
        figures["lock_failure"] += f"; {proof}"
    figures.update(first_cycles=cycles, continued_cycles=continued)
    return figures


def model_figures(folder):
    """The model bench: its own block benches, the fit and the lock figures from reset."""
    found = model_bench.run(folder / "model", None if os.environ.get("SIGNOFF_HEADER") else spice.corner_name())
    (folder / "model.json").write_text(json.dumps(found, indent=1, default=str))
    for line_text in model_bench.lines(found):
        print(line_text, flush=True)


def settling_set(blocks, reset):
    """Model parameters of the locked band from this bench's own block runs.

    The line is the tuning fit that the settling run drives, the pump rows
    are the macro's own at the lock point and the start, and the detector
    is its block bench with the same draw. The monitor never acts in fine
    tracking and takes its design thresholds.
    """
    vdd = spice.supply()
    name = spice.corner_name()
    points = sorted(blocks["points"], key=lambda point: point["vctrl"])
    reset_v, reset_ps = reset
    rows = dict(blocks["pump"], reset_v=reset_v, reset_ps=reset_ps)
    monitor = dict(high_threshold_v=line.VCTRL_HIGH_SHARE * vdd, high_sense=1,
                   low_threshold_v=line.VCTRL_LOW_SHARE * vdd, low_sense=-1, delay_ps=0.0)
    source = (f"fitted at {name} by the loop bench (schematic, mismatch seed {macro.SEED}): band {blocks['band']} "
              f"from its tuning runs, the pump from its own bias and pump, the detector bench, the monitor's "
              f"design thresholds")
    return model_bench.fit.assemble(name, vdd, spice.corners()[name]["params"], [p["vctrl"] for p in points],
                                    [[p["delay_ps"] for p in points]], blocks["detector"], rows, monitor, source,
                                    bands=None)


def model_agreement(folder, blocks, settled, reset, log):
    """Model against the settling run on a 10 ps step, or None where it cannot be judged.

    reset is the running pump reset, whose figures the model takes.
    """
    if len(settled.get("cycle_errors", [])) < 2:
        log.append("settle_error_pct not measured: the settling run gave no record")
        return None
    try:
        params = settling_set(blocks, reset.result())
        (folder / "params.json").write_text(json.dumps(params, indent=1))
        return model_bench.settle_error_pct(params, settled["cycle_times_ns"], settled["cycle_errors"],
                                            PERIOD_PS, settled["cycle_errors"][0], band=0)
    except model_bench.SettlingUnmeasured as error:
        log.append(f"settle_error_pct: {error}")
        return error.least_pct
    except (ModelError, measure.MeasurementError, spice.SimulationError) as error:
        log.append(f"settle_error_pct not measured: {error}")
        return None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/loop"))
    parser.add_argument("--closing", action="store_true",
                        help="the full transistor run from 10 ps instead of the two-run form")
    parser.add_argument("--model", action="store_true",
                        help="the model bench: block benches, fit and the model's lock figures")
    parser.add_argument("--seed", type=int, default=macro.SEED, help="mismatch draw of the macro's devices")
    parser.add_argument("--step-ps", type=float,
                        help="largest time step of the settling and ten-cycle decks with trap, the corner's "
                             f"SETTLING_INTEGRATION and {macro.MACRO_STEP_PS:g} ps unless set")
    args = parser.parse_args(argv)
    macro.SEED = args.seed
    spice.report_cpu()
    slots.PRIORITY = slots.MODEL if args.model else slots.CHAIN
    folder = pathlib.Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    if args.model:
        return model_figures(folder)
    vdd = spice.supply()
    log = macro.Log()
    timer = macro.Timer(written=True)
    started = time.time()
    macro.BIAS.folder = folder / "bias"
    log.append(f"corner {spice.corner_name()}, mismatch seed {macro.SEED}")

    # the detector bench and the pump's reset need no lock point, so they start at once
    background = ThreadPoolExecutor(max_workers=2)
    reset = characterised = None
    if not args.closing:
        reset = background.submit(reset_figures, folder / "model" / "reset", timer)
        characterised = background.submit(detector_figures, folder / "detector", timer)
    try:
        blocks = block_benches(folder, log, timer, characterised)
    except (BenchError, measure.MeasurementError, spice.SimulationError) as error:
        log.append(f"FAIL: block benches: {error}")
        for name, seconds in timer.seconds.items():
            log.append(f"cpu {name}: {seconds:.0f} s")
        (folder / "loop.json").write_text(json.dumps(dict(log=log, corner=spice.corner_name(),
                                                          cpu_seconds=timer.seconds), indent=1))
        sys.exit(1)
    band, code = blocks["band"], blocks["trim"]
    result = dict(log=log, corner=spice.corner_name(), detector_ns=DETECTOR_PS / 1000, blocks=blocks)
    failures = []
    printed = {}

    if args.closing:
        table = macro.run_macro(folder / "closing", band, code, blocks["start_vctrl"], CLOSING_CYCLES, "closing", timer,
                          CLOSING_STEP_PS)
        closing = closing_figures(table, vdd, ENABLE_NS * 1e-9)
        result["closing"] = closing
        result.update(run="closing", cycle_errors=closing["cycle_errors"], decisions=closing["decisions"])
        for key, name in (("lock_failure", "lock_failure"), ("static_ps", "static_ps")):
            if key in closing:
                result[name] = closing[key]
        printed = {name: closing.get(name) for name in ("lock_ns", "track_bw_mhz", "duty_error_pct", "power_mw")}
        if "lock_failure" in closing:
            log.append(f"closing run, no lock: {closing['lock_failure']}")
    else:
        # settling runs from 10 ps early at the searched trim and from the lock point at mid-scale, beside
        # ten transistor cycles from the lock point of the tuning runs
        balance = blocks["lock"]["vctrl"]
        raw_error = trim_offset_ps(blocks["detector"], code)
        step = slewing_step_ps(blocks["pump"], blocks["fit"]["delay"], [balance, blocks["start"]["vctrl"]],
                               START_ERROR_PS)
        raw_step = slewing_step_ps(blocks["pump"], blocks["fit"]["delay"], [balance], raw_error)
        cycles = settling_cycles(step, START_ERROR_PS)
        raw_cycles = settling_cycles(raw_step, raw_error)
        log.append(f"settling runs: {cycles} detector cycles at a {step:.3f} ps step, {raw_cycles} at trim "
                   f"{TRIM_MIDDLE} from {raw_error:+.2f} ps at a {raw_step:.3f} ps step; "
                   f"ten cycles from vctrl {balance:.4f} V")
        with ThreadPoolExecutor(max_workers=3) as pool:
            runs = dict(settling=pool.submit(settling, folder / "settling", blocks, code, blocks["start_vctrl"],
                                             cycles, timer, "settling", args.step_ps),
                        settling_raw=pool.submit(settling, folder / "settling_raw", blocks, TRIM_MIDDLE,
                                                 blocks["lock"]["vctrl"], raw_cycles, timer, "settling_raw",
                                                 args.step_ps, "settling_static_ps"),
                        ten_cycles=pool.submit(macro.run_macro, folder / "ten_cycles", band, code, balance, TEN_CYCLES,
                                               "ten_cycles", timer, args.step_ps or macro.MACRO_STEP_PS))
            settled, raw, table = (runs[name].result() for name in ("settling", "settling_raw", "ten_cycles"))
        for name, figures in (("settling", settled), ("settling at trim 64", raw)):
            if figures["continued_cycles"]:
                log.append(f"{name}: {figures['first_cycles']} detector cycles, continued by "
                           f"{' + '.join(str(block) for block in figures['continued_cycles'])}")
            if "lock_failure" in figures:
                log.append(f"{name}, no lock: {figures['lock_failure']}")
        ten = macro_figures(table, vdd, ENABLE_NS * 1e-9)
        settle_error = model_agreement(folder / "model", blocks, settled, reset, log)
        if settle_error is not None:
            printed["settle_error_pct"] = settle_error
        result.update(settling=settled, settling_raw=raw, ten_cycles=ten, run="settling",
                      cycle_errors=settled["cycle_errors"], decisions=settled["decisions"])
        for key, name in (("lock_failure", "lock_failure"), ("settling_static_ps", "static_ps")):
            if key in settled:
                result[name] = settled[key]
        log.append(f"ten cycles: divide counts {ten['divide_counts']}, decisions {ten['decisions']}, "
                   f"errors {', '.join(f'{e:+.2f}' for e in ten['cycle_errors'])} ps")
        if any(count != DIVIDE for count in ten["divide_counts"]):
            failures.append(f"divide count {ten['divide_counts']}, {DIVIDE} expected")
        if ten["correction_agreement"] < SIGN_AGREEMENT:
            failures.append(f"the error moved with the decision in only {ten['correction_agreement']:.0%} of cycles")
        if "static_failure" in ten:
            log.append(f"ten cycles, no static error: {ten['static_failure']}")
        for name, figures in (("settling", settled), ("settling at trim 64", raw)):
            if "static_failure" in figures:
                log.append(f"{name}, no static error: {figures['static_failure']}")

        # static error before auto-zero, shifted from the settling runs onto the transistor run
        printed.update(lock_ns=settled.get("lock_ns"), track_bw_mhz=settled.get("track_bw_mhz"),
                       duty_error_pct=ten["duty_error_pct"], power_mw=ten["power_mw"])
        shift = None
        if "settling_static_ps" in raw and "settling_static_ps" in settled:
            shift = raw["settling_static_ps"] - settled["settling_static_ps"]
        if "static_ps" in ten:
            printed["spe_ps"] = abs(ten["static_ps"])
            if shift is not None:
                printed["spe_raw_ps"] = abs(ten["static_ps"] + shift)
        elif "static_bound_ps" in ten:
            # no whole dither cycle in ten, so the figure is the bound of the dither after its first reversal
            printed["spe_ps"] = ten["static_bound_ps"]
            log.append(f"spe_ps is a bound: the largest error after the first reversal, "
                       f"{ten['static_bound_ps']:.3f} ps")
            if shift is not None:
                printed["spe_raw_ps"] = ten["static_bound_ps"] + abs(shift)
                log.append("spe_raw_ps is that bound plus the settling runs' shift")

    background.shutdown()
    result["cpu_seconds"] = timer.seconds
    result["wall_seconds"] = time.time() - started
    for name, seconds in timer.seconds.items():
        log.append(f"cpu {name}: {seconds:.0f} s")
    result.update({k: v for k, v in printed.items() if v is not None})
    (folder / "loop.json").write_text(json.dumps(result, indent=1))
    for name, value in printed.items():
        if value is None:
            log.append(f"{name} not measured")
        else:
            print(f"{name} = {value:.4f}")
    if failures:
        for failure in failures:
            log.append(f"FAIL: {failure}")
        sys.exit(1)


if __name__ == "__main__":
    main()

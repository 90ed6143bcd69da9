#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# macro.py    whole-macro netlists, decks and state readers
# ----------------------------------------------------------------------------
"""Flattened instances of the macro, logic levels, tuning and whole-macro decks."""

import math
import pathlib
import sys
import threading

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import line
import measure
import netlist
import spice

LEAVES = ["clock_receiver", "band_select", "delay_stage", "tap_buffer", "tap_load", "offset_delay", "mixer",
          "comparator", "charge_pump", "bias_reference", "replica_bias", "tspc_divide2", "vctrl_monitor"]
LEVELS = ["delay_line", "phase_detector", "divider", "mackerel_phase"]
TOP_PORTS = ("vdd 0 clk_p clk_n tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 det_clk decision "
             "band0 band1 autozero trim0 trim1 trim2 trim3 trim4 trim5 trim6 "
             "coarse pump_enable vctrl_reset vctrl vctrl_high vctrl_low").split()

# ---------------------------------------------------------------- settings
SEED             = 7          # the one fixed mismatch draw
PERIOD_PS        = 200.0      # 5 GHz input
DIVIDE           = 16
TUNING_START_PS  = 2000.0     # the clock starts once the bias and bands have settled
# A run from power-up reads its delay after POWER_UP_CYCLES where its drift check passes, and
# otherwise goes on from its own end state to TUNING_CYCLES in all. The slow end of band 0 read
# its delay and complement within 0.003 ps of 40 cycles after 28 (loop bench, tt, seed 7,
# schematic, 7daa190), where 26 to 28 cycles moved them by 0.008 ps. The buffer duty loops
# settle within 25 cycles at ss.
POWER_UP_CYCLES  = 28
TUNING_CYCLES    = 40
# Restarts solve their operating point. After 16 cycles that read tap 8 and its complement
# within 0.001 ps of the former 24-cycle restarts with uic for steps of up to 30 mV, and within
# 0.01 ps after the 158 mV step from the slow end of band 1 (tt, seed 7, schematic). Those had
# read within 0.01 ps of runs from power-up. A run that still drifts is continued.
RESTART_CYCLES   = 16         # from the end state of an earlier run
# A restart within NEAR_STEP_V of its seed in the same band runs NEAR_RESTART_CYCLES. Steps of
# 1.4 and 7.4 mV moved tap 8 and its complement by 0.002 ps or less over cycles 10 to 12 and
# read within 0.002 ps of 16 cycles, while a 40 mV step still moved 0.034 ps there. The middle
# point's 17.3 mV step read 0.007 ps off at 12 cycles, which moved the fitted slope at the lock
# point by 0.0007 ps/mV, so it keeps 16 (loop bench, tt, seed 7, schematic).
NEAR_STEP_V      = 0.01
NEAR_RESTART_CYCLES = 12
CONTINUED_CYCLES = 8          # from its own end state, where the drift check fails
DRIFT_CYCLES     = 2          # the drift is read against the run this much shorter
DRIFT_PS         = 0.01
SETTLED_EDGES    = 6          # edges at the end of a run that its delays are read on
ENABLE_NS        = 5.0        # bias, ladder, filters and buffer duty loops settle before pump_enable
MACRO_STEP_PS    = 2.0
# The tuning runs take the whole-macro decks' step. At 2 ps the slow end of band 0 read tap 8
# 0.03 ps (0.016 %) longer than at 1 ps, for 46 % less CPU (tuning run from power-up, tt,
# seed 7, schematic).
TUNING_STEP_PS   = MACRO_STEP_PS
TRIM_BITS        = 7
TRIM_MIDDLE      = 64
DECISION_PS      = 600.0      # decisions are read this long after det_clk rises

DETECTOR_PS = PERIOD_PS * DIVIDE


class BenchError(RuntimeError):
    pass


class Log(list):
    """Bench log lines, printed as they come."""

    def append(self, line):
        print(line, flush=True)
        super().append(line)


class Timer:
    """CPU seconds of the ngspice runs, by run name, safe across threads.

    With written set, its runs keep only the vectors that their decks write.
    """

    def __init__(self, written=False):
        self.seconds = {}
        self.lock = threading.Lock()
        self.written = written

    def add(self, name, seconds):
        with self.lock:
            self.seconds[name] = self.seconds.get(name, 0.0) + seconds

    def run(self, name, deck, folder, tag):
        return spice.run(deck, folder, tag, spent=lambda seconds: self.add(name, seconds), written=self.written)


# ---------------------------------------------------------------- netlists
def files():
    return spice.netlist_files(LEAVES) + spice.level_files(LEVELS)


def flat(top, instance, nets):
    return netlist.flat_instance(files(), top, instance, nets, seed=SEED)


def logic_level(net, value):
    """A logic input held by a driver of 1 kOhm."""
    return f"v{net} {net}_source 0 {{{int(value)}*vdd}}\nr{net} {net}_source {net} 1k\n"


def trim_levels(code):
    return "".join(logic_level(f"trim{bit}", (code >> bit) & 1) for bit in range(TRIM_BITS))


def tap_loads():
    return "".join(f"xload{k} vdd 0 tap{k} tap_load\n" for k in range(1, 9))


# ---------------------------------------------------------------- edge measurements
def edge_time(time, signal, vdd, edge):
    """Mean 20 to 80 % time of the given edge."""
    low, high = 0.2 * vdd, 0.8 * vdd
    if edge == "rise":
        starts = measure.crossings(time, signal, low, "rise")
        ends = measure.crossings(time, signal, high, "rise")
    else:
        starts = measure.crossings(time, signal, high, "fall")
        ends = measure.crossings(time, signal, low, "fall")
    spans = measure.following(starts, ends)
    period = measure.period(starts)
    spans = spans[spans < period / 2]
    if spans.size == 0:
        raise measure.MeasurementError(f"no whole {edge} edge")
    return float(numpy.mean(spans))


def chain_delay(rises, period_s, start_s):
    """Line delay as the sum of the delays between successive taps of rises, in order.

    Each step of the chain is well under a period, so it is read from the next
    edge alone. The sum needs no count of edges from the start, which the
    line and its buffers can swallow or add while they settle.
    """
    total = 0.0
    for before, after in zip(rises[:-1], rises[1:]):
        before = numpy.asarray(before, dtype=float)
        after = numpy.asarray(after, dtype=float)
        before = before[before > start_s][-SETTLED_EDGES:]
        if before.size < SETTLED_EDGES:
            raise measure.MeasurementError("the line did not pass the clock")
        steps = measure.following(before, after[after > start_s])
        if steps.size < SETTLED_EDGES - 1 or numpy.any(steps > period_s):
            raise measure.MeasurementError("a quarter of the line took over a period")
        total += float(numpy.mean(steps))
    return total


def absolute_delay(reference_rises, tap_rises, period_s, chain_s, window=True):
    """Line delay read on the settled edges, taken to the period turn that chain_s gives.

    With window set, a delay outside half to one and a half periods fails,
    because the detector would lock to another edge.
    """
    reference = numpy.asarray(reference_rises, dtype=float)
    taps = numpy.asarray(tap_rises, dtype=float)
    if reference.size < SETTLED_EDGES or taps.size < SETTLED_EDGES:
        raise measure.MeasurementError("the line did not pass the clock")
    settled = measure.line_delay(reference[-SETTLED_EDGES:], taps, period_s)
    delay = settled + round((chain_s - settled) / period_s) * period_s
    if window and not 0.5 * period_s < delay < 1.5 * period_s:
        raise measure.MeasurementError(
            f"line delay {delay * 1e12:.1f} ps lies outside half to one and a half periods")
    return delay


# ---------------------------------------------------------------- bias point
class BiasPoint:
    """Settled vbp of the macro's own replica bias, once a vctrl.

    The decks start vbp here, because from 0 V vbp takes several ns at the
    slow end. The bias carries the bench's mismatch draw, which moves vbp by
    54 mV at ss (seed 7, vctrl 0.261 V), so the unmatched bias of the line
    bench would start every deck far from its own point.
    """

    def __init__(self):
        self.folder = None
        self.points = {}
        self.lock = threading.Lock()

    def vbp(self, vctrl):
        key = f"{vctrl:.5f}"
        with self.lock:
            if key not in self.points:
                instance = flat("bias_reference", "xdut.xreference", "vdd 0 bias_n".split()) + flat("replica_bias", "xdut.xbias", "vdd 0 vctrl vbn vbp bias_n pump_p pump_n".split())
                folder = pathlib.Path(self.folder) / f"bias_{len(self.points)}"
                self.points[key] = line.settled_vbp(vctrl, folder, instance=instance)
            return self.points[key]


BIAS = BiasPoint()


# ---------------------------------------------------------------- tuning bench
def tuning_deck(band, vctrl, vbp, cycles=POWER_UP_CYCLES, state=None):
    """Receiver, bias, line and detector loads of the macro at a forced vctrl.

    Without a state the deck powers up and the clock starts at
    TUNING_START_PS. With the node voltages of an earlier run, which ended
    on a whole clock period, the operating point is solved with every node
    held there and the clock starts at once in phase with it. That settles
    in fewer cycles than uic. Every run writes its own end state.
    """
    body = flat("bias_reference", "xdut.xreference", "vdd 0 bias_n".split())
    body += flat("replica_bias", "xdut.xbias", "vdd 0 vctrl vbn vbp bias_n pump_p pump_n".split())
    body += flat("clock_receiver", "xdut.xreceiver", "vdd 0 clk_p clk_n bias_n line_p line_n".split())
    body += flat("delay_line", "xdut.xline",
                 ("vdd 0 line_p line_n vbn vbp band0 band1 bias_n ref ref_b "
                  "tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap8_b").split())
    body += flat("phase_detector", "xdut.xdetector",
                 "vdd 0 ref_b tap8_b 0 0 0 0 0 0 0 0 0 decision bias_n".split())
    if state is None:
        supply = "pwl(0 0 50p {vdd})"
        start_ps = TUNING_START_PS
        initial = f".ic v(vbp)={vbp:.4f}\n"
        start = " uic"
    else:
        supply = "{vdd}"
        start_ps = 0.0
        nodes = dict(state, vctrl_source=vctrl, vctrl=vctrl, vbp=vbp)
        initial = "".join(f".ic v({node})={value:.6e}\n" for node, value in sorted(nodes.items()))
        start = ""
    stop_ps = start_ps + cycles * PERIOD_PS
    return f"""* tuning, band {band}, vctrl {vctrl:.4f} V
{spice.header()}{spice.cells(['tap_load'])}
vsupply vdd 0 {supply}
vcontrol vctrl_source 0 {vctrl:.5f}
rcontrol vctrl_source vctrl 1k
{logic_level('band0', band & 1)}{logic_level('band1', band >> 1)}{spice.clock_source('clk', PERIOD_PS, start_ps)}{tap_loads()}{body}
{initial}.control
tran 1p {stop_ps:.1f}p 0 {TUNING_STEP_PS:g}p{start}
wrdata tuning.txt v(ref) v(ref_b) v(tap2) v(tap4) v(tap6) v(tap8) v(tap8_b)
wrnodev state.ic
.endc
.end
"""


def read_state(path, internal=True):
    """Node voltages that ngspice's wrnodev wrote at the end of a run, as spice.read_state."""
    try:
        return spice.read_state(path, internal)
    except spice.SimulationError as error:
        raise BenchError(str(error)) from error


TUNING_COLUMNS = ["ref", "ref_b", "tap2", "tap4", "tap6", "tap8", "tap8_b"]


def tuning_figures(table, vdd, window=True, cycles=POWER_UP_CYCLES, start_ps=TUNING_START_PS):
    """Delays of true and complement taps, and the complement edges for the fit."""
    time = table["time"]
    period = PERIOD_PS * 1e-12
    start = start_ps * 1e-12
    rises = {name: measure.crossings(time, table[name], vdd / 2, "rise") for name in ("ref", "tap2", "tap4", "tap6",
                                                                                     "tap8")}
    falls = {name: measure.crossings(time, table[name], vdd / 2, "fall") for name in ("ref_b", "tap8_b")}
    chain = chain_delay([rises[name] for name in ("ref", "tap2", "tap4", "tap6", "tap8")], period, start)
    delay = absolute_delay(rises["ref"], rises["tap8"], period, chain, window)
    complement = absolute_delay(falls["ref_b"], falls["tap8_b"], period, delay, window)

    # edges and duty over the last half of the run
    late = time > start + cycles * period / 2
    shape = {}
    for name in ("ref_b", "tap8_b"):
        shape[f"{name}_fall_ps"] = edge_time(time[late], table[name][late], vdd, "fall") * 1e12
        shape[f"{name}_rise_ps"] = edge_time(time[late], table[name][late], vdd, "rise") * 1e12
        shape[f"{name}_duty"] = measure.duty_cycle(time[late], table[name][late], vdd / 2)
    return dict(delay_ps=delay * 1e12, complement_ps=complement * 1e12, **shape)


def tune(folder, band, vctrl, timer, window=True, cycles=None, seed=None):
    """One tuning point. The band ends only bracket the search, so they may lie outside the window.

    With seed, a settled point, the run restarts from that point's end state
    for cycles, RESTART_CYCLES unless given. Without a seed and cycles, the
    run powers up with its drift checked. A run from power-up given its
    cycles runs that long and is taken as it ends.
    """
    vdd = spice.supply()
    vbp = BIAS.vbp(vctrl)
    folder = pathlib.Path(folder)
    if seed is not None:
        return restart(folder, band, vctrl, vbp, seed["state"], timer, window, cycles or RESTART_CYCLES)
    if cycles is not None:
        timer.run("tuning", tuning_deck(band, vctrl, vbp, cycles), folder, "tuning")
        table = spice.read_columns(folder / "tuning.txt", TUNING_COLUMNS)
        return dict(vctrl=vctrl, **tuning_figures(table, vdd, window, cycles), state=str(folder / "state.ic"))
    return power_up(folder, band, vctrl, vbp, timer, window)


def power_up(folder, band, vctrl, vbp, timer, window=True):
    """A tuning point run for POWER_UP_CYCLES from power-up, with its drift checked.

    Where tap 8 or its complement moved by more than DRIFT_PS over the last
    DRIFT_CYCLES, the run goes on from its own end state, held as it stands,
    to TUNING_CYCLES in all, and that run gives the point.
    """
    vdd = spice.supply()
    timer.run("tuning", tuning_deck(band, vctrl, vbp, POWER_UP_CYCLES), folder, "tuning")
    table = spice.read_columns(folder / "tuning.txt", TUNING_COLUMNS)
    figures = tuning_figures(table, vdd, window, POWER_UP_CYCLES)
    drift = restart_drift(table, vdd, window, POWER_UP_CYCLES, TUNING_START_PS)
    if drift > DRIFT_PS:
        held, folder = read_state(folder / "state.ic"), folder / "continued"
        if "vbp" not in held:
            raise BenchError(f"{folder.parent / 'state.ic'}: no vbp")
        cycles = TUNING_CYCLES - POWER_UP_CYCLES
        timer.run("tuning", tuning_deck(band, vctrl, held["vbp"], cycles, held), folder, "tuning")
        table = spice.read_columns(folder / "tuning.txt", TUNING_COLUMNS)
        figures = tuning_figures(table, vdd, window, cycles, 0.0)
    return dict(vctrl=vctrl, **figures, drift_ps=drift, state=str(folder / "state.ic"))


def restart_cycles(step_v):
    """Length of a restart in the same band, from the vctrl step to its seed."""
    if not math.isfinite(step_v) or step_v < 0:
        raise BenchError(f"restart step {step_v} V")
    return NEAR_RESTART_CYCLES if step_v <= NEAR_STEP_V else RESTART_CYCLES


def restart(folder, band, vctrl, vbp, state, timer, window=True, cycles=RESTART_CYCLES):
    """A tuning point run for cycles from the end state of another, with its drift checked.

    Where tap 8 or its complement moved by more than DRIFT_PS over the last
    DRIFT_CYCLES, the run goes on from its own end state for
    CONTINUED_CYCLES, and that run gives the point.
    """
    vdd = spice.supply()
    timer.run("tuning", tuning_deck(band, vctrl, vbp, cycles, read_state(state)), folder, "tuning")
    table = spice.read_columns(folder / "tuning.txt", TUNING_COLUMNS)
    figures = tuning_figures(table, vdd, window, cycles, 0.0)
    drift = restart_drift(table, vdd, window, cycles)
    if drift > DRIFT_PS:
        state, folder = folder / "state.ic", folder / "continued"
        deck = tuning_deck(band, vctrl, vbp, CONTINUED_CYCLES, read_state(state))
        timer.run("tuning", deck, folder, "tuning")
        table = spice.read_columns(folder / "tuning.txt", TUNING_COLUMNS)
        figures = tuning_figures(table, vdd, window, CONTINUED_CYCLES, 0.0)
    return dict(vctrl=vctrl, **figures, drift_ps=drift, state=str(folder / "state.ic"))


def restart_drift(table, vdd, window, cycles, start_ps=0.0):
    """Largest change of the delay or complement over the last DRIFT_CYCLES of a restart, in ps.

    A shorter record that reads no delay counts as an infinite drift, so the
    run is continued.
    """
    figures = tuning_figures(table, vdd, window, cycles, start_ps)
    shorter = cycles - DRIFT_CYCLES
    keep = table["time"] <= (start_ps + shorter * PERIOD_PS + 0.5) * 1e-12
    try:
        earlier = tuning_figures({name: values[keep] for name, values in table.items()}, vdd, window, shorter,
                                 start_ps)
    except measure.MeasurementError:
        return math.inf
    return max(abs(figures[key] - earlier[key]) for key in ("delay_ps", "complement_ps"))


# ---------------------------------------------------------------- decisions
def decisions(table, vdd, after_ps=DECISION_PS):
    """Decision sampled a set time after each rising edge of det_clk."""
    edges = measure.crossings(table["time"], table["det_clk"], vdd / 2, "rise")
    samples = numpy.interp(edges + after_ps * 1e-12, table["time"], table["decision"])
    keep = edges + after_ps * 1e-12 < table["time"][-1]
    return edges[keep], (samples[keep] > vdd / 2).astype(int)


# ---------------------------------------------------------------- whole macro
def macro_deck(band, code, vctrl, cycles, title, vbp, step_ps=MACRO_STEP_PS):
    body = flat("mackerel_phase", "xdut", TOP_PORTS)
    enable_ps = ENABLE_NS * 1000
    stop_ps = enable_ps + cycles * DETECTOR_PS
    return f"""* {title}, band {band}, trim {code}, vctrl {vctrl:.4f} V
{spice.header()}{spice.cells(['tap_load'])}
vsupply vdd 0 pwl(0 0 50p {{vdd}})
{spice.clock_source('clk', PERIOD_PS)}{logic_level('band0', band & 1)}{logic_level('band1', band >> 1)}{logic_level('autozero', 0)}{trim_levels(code)}{logic_level('coarse', 0)}{logic_level('vctrl_reset', 0)}venable enable_source 0 pwl(0 0 {enable_ps:.1f}p 0 {enable_ps + 20:.1f}p {{vdd}})
renable enable_source pump_enable 1k
{tap_loads()}{body}
.ic v(vctrl)={vctrl:.5f} v(xdut.vbp)={vbp:.4f}
.control
tran 2p {stop_ps:.1f}p 0 {step_ps:g}p uic
wrdata macro.txt v(xdut.ref) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(det_clk) v(decision) v(vctrl) i(vsupply)
.endc
.end
"""


MACRO_COLUMNS = ["ref"] + [f"tap{k}" for k in range(1, 9)] + ["det_clk", "decision", "vctrl", "current"]


def run_macro(folder, band, code, vctrl, cycles, title, timer, step_ps=MACRO_STEP_PS):
    vbp = BIAS.vbp(vctrl)
    timer.run(title, macro_deck(band, code, vctrl, cycles, title, vbp, step_ps), folder, "macro")
    return spice.read_columns(pathlib.Path(folder) / "macro.txt", MACRO_COLUMNS)

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# taps.py    tap position error over seeded mismatch draws
# ----------------------------------------------------------------------------
"""Taps bench: tap position error of the line and its buffers at 5 GHz.

Each seed draws a threshold offset of 25 mV / sqrt(nfin) (delvtrand, through
netlist.py) on every device of the receiver, the band select, the ten delay
stages and the ten tap buffers, nine on the line and one for the divider.
The replica bias, the detector's input loads, the divider stage and the tap
loads are not part of the draw. The line runs in the band of the loop bench's
5 GHz lock point, band 1 at tt.
"""

import argparse
import json
import os
import pathlib
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import line
import macro
import measure
import netlist
import slots
import spice

LEAVES = ["clock_receiver", "band_select", "delay_stage", "tap_buffer", "tap_load", "offset_delay", "mixer",
          "bias_reference", "replica_bias", "tspc_divide2"]
LEVELS = ["delay_line"]
TAPS = [f"tap{k}" for k in range(1, 9)]
PARTS = ("stages", "buffers")

# ---------------------------------------------------------------- settings
SEEDS           = tuple(range(101, 131))
PERIOD_PS       = 200.0
BAND            = {"tt": 1, "ss": 0, "ff": 2}     # bands of the loop bench's 5 GHz lock points
VCTRL_GUESS     = {"tt": 0.446, "ss": 0.300, "ff": 0.400}
SLOPE_STEP      = 0.010        # V either side of the nominal lock point
LOCK_AGREEMENT  = 0.5          # ps of tap 8 error left at the nominal lock point
LOCK_TRIES      = 4
CLOCK_START_PS  = 2000.0
POWER_UP_NS     = 8.0          # a whole number of periods after the clock starts
SETTLE_NS       = 2.5          # from the nominal state to the first measured cycle
NEAR_SETTLE_NS  = 2.0          # from a solved start at the draw's previous end, seeds 101 to 108 at tt
# From a solved start at the nominal end state, the passing draws of seeds 101 to 108 at tt moved
# by up to 0.13 ps across the cycles measured after 2 ns, and by up to 0.014 ps after 3 ns.
FIRST_SETTLE_NS = 3.0
LONG_SETTLE_NS  = 5.0          # for a draw still settling after SETTLE_NS
FULL_SETTLE_NS  = 10.0         # from power-up, for a draw that a restart does not settle
CYCLES          = 4
MAX_STEP_PS     = 2.0
DRIFT_PCT       = 0.2          # duty change of any tap across the measured cycles
DUTY_ERROR_PCT  = 3.0          # duty of any tap from 50 %, the loop run's limit
DRIFT_PS        = 0.05         # delay change of any tap across the measured cycles
DRAW_AGREEMENT  = 0.3          # ps of tap 8 error left for a move on the nominal slope
OWN_AGREEMENT   = 1.0          # ps left for a move on the draw's own slope
DRAW_STEPS      = 4
STEP_PS         = 0.05         # largest error change at half the time step
WORKERS         = len(slots.cores())

COLUMNS = ["ref"] + TAPS + ["line_current", "buffer_current"]


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- netlist
def files():
    return spice.netlist_files(LEAVES) + spice.level_files(LEVELS)


def on_supply(lines, supply):
    """Device lines with their vdd terminals moved to another supply net."""
    moved = []
    for text in lines:
        words = text.split()
        count = 4 if words[0][0].upper() == "N" else 2
        nodes = [supply if node == "vdd" else node for node in words[1:1 + count]]
        moved.append(" ".join([words[0]] + nodes + words[1 + count:]))
    return moved


def line_parts(table):
    """Flat device lines of the macro's line side, by part.

    stages holds the receiver, band select and the ten delay stages, buffers
    the ten tap buffers, and loads the rest, which never take the draw.
    """
    ports = ("vdd 0 line_p line_n vbn vbp band0 band1 bias_n ref ref_b "
             "tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap8_b").split()
    parts = dict(stages=[], buffers=[], loads=[])
    for text in netlist.flatten(table, "delay_line", "xdut.xline", ports):
        path = text.split()[0][1:]
        if path.startswith("xdut.xline.xbuffer"):
            parts["buffers"].append(text)
        elif path.startswith(("xdut.xline.xstage", "xdut.xline.xdummy", "xdut.xline.xselect")):
            parts["stages"].append(text)
        else:
            parts["loads"].append(text)
    parts["stages"] += netlist.flatten(table, "clock_receiver", "xdut.xreceiver",
                                       "vdd 0 clk_p clk_n bias_n line_p line_n".split())
    parts["buffers"] += netlist.flatten(table, "tap_buffer", "xdut.xdivider_buffer",
                                        "vdd 0 line_p line_n bias_n divider_clock divider_clock_b".split())

    # bias and loads as in the macro, outside the draw
    loads = [("offset_delay", "xdut.xdivider_offset", "vdd 0 divider_clock_b divider_offset"),
             ("mixer", "xdut.xdivider_legs", "vdd 0 divider_clock_b divider_clock_b 0 0 divider_legs bias_n"),
             ("tspc_divide2", "xdut.xdivider.xdivide1", "vdd 0 divider_clock half"),
             ("offset_delay", "xdut.xdetector.xoffset", "vdd 0 ref_b td"),
             ("offset_delay", "xdut.xdetector.xdummy", "vdd 0 tap8_b td_dummy"),
             ("mixer", "xdut.xdetector.xtrack", "vdd 0 tap8_b ref_b 0 td track bias_n"),
             ("mixer", "xdut.xdetector.xreplica", "vdd 0 ref_b tap8_b 0 td replica bias_n"),
             ("bias_reference", "xdut.xreference", "vdd 0 bias_n"),
             ("replica_bias", "xdut.xbias", "vdd 0 vctrl vbn vbp bias_n pump_p pump_n")]
    loads += [("tap_load", f"xload{k}", f"vdd 0 tap{k}") for k in range(1, 9)]
    for cell, instance, nets in loads:
        parts["loads"] += netlist.flatten(table, cell, instance, nets.split())
    return parts


def read_state(path):
    """Node voltages that ngspice's wrnodev wrote at the end of a run, without the models' internal nodes."""
    try:
        return macro.read_state(path, internal=False)
    except macro.BenchError as error:
        raise BenchError(str(error)) from error


def deck(seed, vctrl, corner=None, mismatch=PARTS, state=None, vbp=None, max_step_ps=MAX_STEP_PS,
         settle_ns=SETTLE_NS, save_state=False, phase=0.0, end_state=False, solve_start=False):
    """The line, its buffers and their loads at a forced vctrl, for one seed or none.

    Without a state the deck powers up from vbp alone. With one, every node
    starts from that point and the clock starts in phase with it, the state
    being taken phase periods (0 or a half) into a clock cycle. The deck
    writes the CYCLES periods after settle_ns, or with save_state the last
    point of a POWER_UP_NS run. With end_state it also writes its own last
    point. With solve_start the run starts from an operating point with the
    state's nodes held, not from the state as given (uic).
    """
    unknown = set(mismatch) - set(PARTS)
    if unknown or not mismatch:
        raise BenchError(f"mismatch must name {' or '.join(PARTS)}, not {sorted(mismatch)}")
    band = BAND[corner or spice.corner_name()]
    table = netlist.read_subcircuits(path.read_text() for path in files())
    parts = line_parts(table)
    if seed is not None:
        for part in mismatch:
            parts[part] = netlist.with_mismatch(parts[part], seed)
    body = on_supply(parts["stages"], "vdd_line") + on_supply(parts["buffers"], "vdd_buffers") + parts["loads"]

    # power-up or restart
    if state is None:
        supply = "pwl(0 0 50p {vdd})"
        clock = spice.clock_source("clk", PERIOD_PS, CLOCK_START_PS)
        initial = f".ic v(vbp)={vbp:.4f}\n"
    else:
        supply = "{vdd}"
        clock = spice.clock_source("clk", PERIOD_PS)
        if phase == 0.5:
            # half a cycle into the symmetric pulse, each side runs as the other side from zero
            clock = re.sub(r"^(vclk_\w) clk_source_(\w)",
                           lambda found: f"{found[1]} clk_source_{dict(p='n', n='p')[found[2]]}",
                           clock, flags=re.MULTILINE)
        elif phase != 0.0:
            raise BenchError(f"a restart starts whole or half clock cycles from its state, not {phase}")
        initial = "".join(f".ic v({node})={value:.6e}\n" for node, value in sorted(state.items()))
    if save_state:
        stop_ps = POWER_UP_NS * 1000
        analysis = f"tran 1p {stop_ps:.1f}p {stop_ps - 2:.1f}p {max_step_ps}p uic\nwrnodev state.ic\n"
    else:
        stop_ps = settle_ns * 1000 + CYCLES * PERIOD_PS
        probes = " ".join(f"v({name})" for name in ["ref"] + TAPS)
        # from uic the models' internal nodes start at 0 V and the line needs about 1.3 ns to recover
        start = "" if solve_start and state is not None else " uic"
        analysis = (f"save {probes} i(vline) i(vbuffers)\n"
                    f"tran 1p {stop_ps:.1f}p {settle_ns * 1000 - PERIOD_PS:.1f}p {max_step_ps}p{start}\n"
                    f"wrdata taps.txt {probes} i(vline) i(vbuffers)\n")
        if end_state:
            analysis += "wrnodev end.ic\n"
    return f"""* taps bench, seed {seed}, band {band}, vctrl {vctrl:.5f} V
{spice.header(corner)}
* supplies and controls
vsupply vdd 0 {supply}
vline vdd_line 0 {supply}
vbuffers vdd_buffers 0 {supply}
vcontrol vctrl_source 0 {vctrl:.5f}
rcontrol vctrl_source vctrl 1k
{macro.logic_level('band0', band & 1)}{macro.logic_level('band1', band >> 1)}{clock}
* line, buffers and loads
{chr(10).join(body)}

{initial}.control
{analysis}.endc
.end
"""


def end_phase(phase, settle_ns, power_up=False):
    """Phase of the clock cycle at the end of a measured run that started phase periods into one."""
    clock_ps = CLOCK_START_PS if power_up else 0.0
    return (phase + (settle_ns * 1000 + CYCLES * PERIOD_PS - clock_ps) / PERIOD_PS) % 1.0


# ---------------------------------------------------------------- measurements
def tap_delays(table, vdd, period_s, cycles=CYCLES):
    """Delay of each tap from ref over the measured cycles, in s.

    Each delay is the sum of the steps between neighbouring taps, each well
    under a period, so no edge count from the start is needed. A tap that
    does not toggle rail to rail once a cycle, a step over a period or a
    line delay outside half to one and a half periods fails.
    """
    for name in ["time", "ref"] + TAPS:
        if name not in table:
            raise measure.MeasurementError(f"no {name} waveform")
    time_s = numpy.asarray(table["time"], dtype=float)
    names = ["ref"] + TAPS
    for name in TAPS:
        if not line.passes_clock(time_s, table["ref"], table[name], vdd):
            raise measure.MeasurementError(f"{name} does not pass the clock")
    rises = {name: measure.crossings(time_s, table[name], vdd / 2, "rise") for name in names}
    total, delays = 0.0, []
    for before, after in zip(names[:-1], names[1:]):
        starts = rises[before][rises[before] < time_s[-1] - period_s]
        if starts.size < cycles - 1:
            raise measure.MeasurementError(f"{before} has {starts.size} rising edges, {cycles - 1} needed")
        steps = measure.following(starts, rises[after])
        if steps.size != starts.size or numpy.any(steps > period_s):
            raise measure.MeasurementError(f"the step from {before} to {after} took over a period")
        total += float(numpy.mean(steps))
        delays.append(total)
    if not 0.5 * period_s < delays[-1] < 1.5 * period_s:
        raise measure.MeasurementError(
            f"line delay {delays[-1] * 1e12:.1f} ps lies outside half to one and a half periods")
    return numpy.array(delays)


def worst_duty_error(table, vdd):
    """Largest departure of any tap's duty cycle from 50 %, in %."""
    time_s = numpy.asarray(table["time"], dtype=float)
    return measure.worst_duty_error([measure.duty_cycle(time_s, table[name], vdd / 2) for name in TAPS])


def drift(table, vdd, period_s):
    """Largest change of duty (%) and of delay (s) of any tap from the first half of the run to the second."""
    time_s = numpy.asarray(table["time"], dtype=float)
    middle = (time_s[0] + time_s[-1]) / 2
    halves = [time_s < middle, time_s >= middle]
    duty, delay = 0.0, 0.0
    for name in TAPS:
        values = [measure.duty_cycle(time_s[half], table[name][half], vdd / 2) for half in halves]
        duty = max(duty, 100 * abs(values[1] - values[0]))
    first, second = ({name: table[name][half] for name in ["time", "ref"] + TAPS} for half in halves)
    first["time"], second["time"] = time_s[halves[0]], time_s[halves[1]]
    change = tap_delays(second, vdd, period_s, 2) - tap_delays(first, vdd, period_s, 2)
    delay = float(numpy.max(numpy.abs(change)))
    return duty, delay


def slopes(low, high, step_v):
    """Change of each tap delay a volt of vctrl, from runs at lock - step_v and lock + step_v."""
    low = numpy.asarray(low, dtype=float)
    high = numpy.asarray(high, dtype=float)
    if low.shape != (len(TAPS),) or high.shape != (len(TAPS),) or not step_v > 0:
        raise measure.MeasurementError("slopes need eight delays at each end and a positive step")
    result = (high - low) / (2 * step_v)
    if not numpy.all(numpy.isfinite(result)) or result[-1] == 0:
        raise measure.MeasurementError("tap 8 does not move with vctrl")
    return result


def position_errors(delays, slope, period_s):
    """Tap errors once vctrl has moved tap 8 to exactly one period, and that move in V.

    The move is first order, through the nominal line's slope of each tap.
    """
    delays = numpy.asarray(delays, dtype=float)
    slope = numpy.asarray(slope, dtype=float)
    if delays.shape != (len(TAPS),) or slope.shape != (len(TAPS),):
        raise measure.MeasurementError("position errors need eight delays and eight slopes")
    if not numpy.all(numpy.isfinite(delays)) or not slope[-1]:
        raise measure.MeasurementError("a delay is not finite or tap 8 has no slope")
    raw = delays - numpy.arange(1, len(TAPS) + 1) * period_s / len(TAPS)
    move = -raw[-1] / slope[-1]
    return raw + move * slope, float(move)


def tap_sigmas(errors):
    """Sample sigma of each tap's error over the draws, and the worst tap (1 to 8)."""
    errors = numpy.asarray(errors, dtype=float)
    if errors.ndim != 2 or errors.shape[1] != len(TAPS) or errors.shape[0] < 2:
        raise measure.MeasurementError("sigmas need eight errors for each of two or more draws")
    if not numpy.all(numpy.isfinite(errors)):
        raise measure.MeasurementError("an error is NaN or infinite")
    sigma = errors.std(axis=0, ddof=1)
    return sigma, int(numpy.argmax(sigma)) + 1


# ---------------------------------------------------------------- runs
class Runner:
    """Checked runs of one bench, with their CPU seconds by name."""

    def __init__(self, folder, corner, mismatch, max_step_ps=MAX_STEP_PS):
        self.folder = pathlib.Path(folder)
        self.corner = corner
        self.mismatch = mismatch
        self.max_step_ps = max_step_ps
        self.vdd = spice.supply(corner)
        self.vbp = {}
        self.seconds = {}

    def spend(self, name):
        def add(seconds):
            self.seconds[name] = self.seconds.get(name, 0.0) + seconds
        return add

    def settled_vbp(self, vctrl):
        key = f"{vctrl:.5f}"
        if key not in self.vbp:
            self.vbp[key] = line.settled_vbp(vctrl, self.folder / f"bias_{len(self.vbp)}", self.corner)
        return self.vbp[key]

    def power_up(self, vctrl, name):
        folder = self.folder / name
        text = deck(None, vctrl, self.corner, vbp=self.settled_vbp(vctrl), max_step_ps=self.max_step_ps,
                    save_state=True)
        spice.run(text, folder, "taps", spent=self.spend(name))
        return read_state(folder / "state.ic")

    def run_draw(self, seed, vctrl, state, name, max_step_ps=None, near=None, keep_end=False,
                 near_settle_ns=NEAR_SETTLE_NS):
        """Tap delays in ps and supply powers in mW of one draw, and with keep_end its end state.

        With near, a state and the phase of the clock cycle at which it was
        taken, the draw first starts from an operating point with near's
        nodes held, near_settle_ns before its measured cycles. A draw still
        settling there goes on once from the end of that run, NEAR_SETTLE_NS
        before a second window. Then, or without near, it restarts from the
        nominal state, and again with a longer settling time when its taps
        still move or one stops. A draw far from the nominal state can leave a
        duty loop stuck for a while after the restart, so only a run from
        power-up can fail the draw. Every draw whose tap stopped after the
        first restart stopped again after the second (seeds 101, 102 and 105
        at tt), so a tap that stops after a solved start sends the draw
        straight to power-up.
        """
        step = max_step_ps or self.max_step_ps
        period = PERIOD_PS * 1e-12
        tries = [("restart", SETTLE_NS, state, 0.0), ("restart", LONG_SETTLE_NS, state, 0.0),
                 ("power_up", FULL_SETTLE_NS, None, 0.0)]
        if near is not None:
            tries[:1] = [("solved", near_settle_ns, near["state"], near["phase"])]
        failed = []
        while tries:
            start, settle_ns, initial, phase = tries.pop(0)
            folder = self.folder / name / f"{start}_{settle_ns:g}ns"
            solved = start in ("solved", "continued")
            text = deck(seed, vctrl, self.corner, self.mismatch, initial, self.settled_vbp(vctrl), step,
                        settle_ns, phase=phase, end_state=keep_end or start == "solved", solve_start=solved)
            spice.run(text, folder, "taps", spent=self.spend(name))
            table = spice.read_columns(folder / "taps.txt", COLUMNS)
            try:
                delays = tap_delays(table, self.vdd, period) * 1e12
                duty, moved = drift(table, self.vdd, period)
                if duty > DRIFT_PCT or moved > DRIFT_PS * 1e-12:
                    raise BenchError(f"still settling {settle_ns:g} ns after {start.replace('_', ' ')}, "
                                     f"duty moved {duty:.2f} % and a delay {moved * 1e12:.3f} ps "
                                     f"across the measured cycles")
                error = worst_duty_error(table, self.vdd)
                if error > DUTY_ERROR_PCT:
                    raise BenchError(f"a tap's duty cycle lies {error:.2f} % from 50 % "
                                     f"{settle_ns:g} ns after {start.replace('_', ' ')}")
                break
            except BenchError as error:
                if start == "power_up":
                    raise
                failed.append(str(error))
                if start == "solved":
                    end = read_state(folder / "end.ic")
                    tries.insert(0, ("continued", NEAR_SETTLE_NS, end, end_phase(phase, settle_ns)))
            except measure.MeasurementError as error:
                if start == "power_up":
                    raise BenchError(str(error)) from error
                failed.append(str(error))
                if solved:
                    tries = tries[-1:]

        end = None
        if keep_end:
            end = dict(state=read_state(folder / "end.ic"), phase=end_phase(phase, settle_ns, initial is None))
        power = {key: -1e3 * self.vdd * float(numpy.mean(table[column]))
                 for key, column in (("line_mw", "line_current"), ("buffers_mw", "buffer_current"))}
        return dict(delays_ps=delays.tolist(), start=f"{start} {settle_ns:g} ns", failed_starts=failed,
                    duty_drift_pct=duty, delay_drift_ps=moved * 1e12, **power), end


def lock_point(runner, log):
    """Nominal state, lock vctrl and tap slopes where nominal tap 8 lies within LOCK_AGREEMENT of a period.

    end is the nominal line's state at the end of its run at the lock point.
    """
    vdd = runner.vdd
    low_end, high_end = (share * vdd for share in line.VCTRL_WINDOW)
    vctrl = VCTRL_GUESS[runner.corner or spice.corner_name()]
    for attempt in range(LOCK_TRIES):
        if not low_end <= vctrl <= high_end:
            raise BenchError(f"the lock point {vctrl:.4f} V lies outside the usable vctrl window")
        state = runner.power_up(vctrl, f"power_up_{attempt}")
        points = [vctrl, vctrl - SLOPE_STEP, vctrl + SLOPE_STEP]
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            runs = list(pool.map(lambda pair: runner.run_draw(None, pair[1], state, f"nominal_{attempt}_{pair[0]}",
                                                              keep_end=pair[0] == 0), enumerate(points)))
        (centre, end), (low, _), (high, _) = runs
        slope = slopes(numpy.array(low["delays_ps"]), numpy.array(high["delays_ps"]), SLOPE_STEP)
        error = centre["delays_ps"][-1] - PERIOD_PS
        log(f"nominal line at vctrl {vctrl:.4f} V: tap 8 at {centre['delays_ps'][-1]:.2f} ps, "
            f"{slope[-1] / 1e3:.4f} ps/mV")
        if abs(error) < LOCK_AGREEMENT:
            return dict(vctrl=vctrl, state=state, end=end, slope=slope, nominal=centre)
        vctrl -= error / slope[-1]
    raise BenchError(f"the nominal line did not reach {PERIOD_PS} ps within {LOCK_TRIES} power-ups")


# ---------------------------------------------------------------- bench
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="design corner when run outside signoff")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/taps"))
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="first seeds only")
    parser.add_argument("--every-draw", action="store_true",
                        help="run every draw after one fails, for the spread of the others")
    parser.add_argument("--mismatch", default=",".join(PARTS), help="parts that get the draw: stages, buffers or both")
    parser.add_argument("--step-check", action="store_true", help="rerun the nominal lock point at half the step")
    args = parser.parse_args(argv)
    spice.report_cpu()
    corner = args.corner or spice.corner_name()
    mismatch = tuple(args.mismatch.split(","))
    folder = pathlib.Path(args.folder)
    runner = Runner(folder, args.corner, mismatch)
    period = PERIOD_PS * 1e-12
    started = time.time()
    record = dict(corner=corner, band=BAND[corner], mismatch=mismatch, seeds=list(SEEDS[:args.seeds]), log=[])

    def log(text):
        print(text, flush=True)
        record["log"].append(text)

    def log_draw_cpu():
        spent = [sum(seconds for name, seconds in runner.seconds.items() if name.startswith(f"seed{seed}/"))
                 for seed in SEEDS[:args.seeds]]
        spent = [seconds for seconds in spent if seconds > 0]
        if spent:
            log(f"ngspice CPU {sum(runner.seconds.values()):.0f} s, {numpy.mean(spent):.0f} s a draw "
                f"over the {len(spent)} draws run")
            print(f"draw_cpu_s = {numpy.mean(spent):.1f}")

    def save():
        record["cpu_seconds"] = runner.seconds
        record["wall_seconds"] = time.time() - started
        (folder / "taps.json").write_text(json.dumps(record, indent=1))

    folder.mkdir(parents=True, exist_ok=True)
    log(f"corner {corner}, band {BAND[corner]}, {PERIOD_PS:.0f} ps, mismatch on {' and '.join(mismatch)}, "
        f"sigma {netlist.SIGMA_ONE_FIN * 1e3:.0f} mV / sqrt(nfin)")
    try:
        # nominal lock point
        found = lock_point(runner, log)
        vctrl, state, slope = found["vctrl"], found["state"], found["slope"]
        nominal, _ = position_errors(numpy.array(found["nominal"]["delays_ps"]) * 1e-12, slope * 1e-12, period)
        record.update(vctrl=vctrl, slope_ps_per_v=slope.tolist(), nominal=found["nominal"],
                      nominal_errors_ps=(nominal * 1e12).tolist())
        log(f"lock point {vctrl:.4f} V, line {found['nominal']['line_mw']:.3f} mW, "
            f"ten buffers {found['nominal']['buffers_mw']:.3f} mW, nominal errors "
            + " ".join(f"{value * 1e12:+.2f}" for value in nominal) + " ps")

        # draws, each brought to its own lock point
        def draw(seed):
            """The draw's errors once its own tap 8 lies near a period, with the last small move.

            The nominal slope takes the first step from the nominal lock point,
            and the draw's own slope between its last two runs every later step,
            because a draw's slope can differ from the nominal one by a third.
            The first run first starts from the nominal line's end state, and
            every later run from the end of the draw's previous run.
            """
            own, runs, end = slope, [], found["end"]
            vctrl_draw = vctrl
            for step in range(DRAW_STEPS):
                row, end = runner.run_draw(seed, vctrl_draw, state, f"seed{seed}/step{step}", near=end,
                                           keep_end=step < DRAW_STEPS - 1,
                                           near_settle_ns=NEAR_SETTLE_NS if step else FIRST_SETTLE_NS)
                row["vctrl"] = vctrl_draw
                runs.append(row)
                if len(runs) > 1:
                    low, high = sorted(runs[-2:], key=lambda run: run["vctrl"])
                    own = slopes(numpy.array(low["delays_ps"]), numpy.array(high["delays_ps"]),
                                 (high["vctrl"] - low["vctrl"]) / 2)
                errors, move = position_errors(numpy.array(row["delays_ps"]) * 1e-12, own * 1e-12, period)
                if abs(row["delays_ps"][-1] - PERIOD_PS) < (OWN_AGREEMENT if len(runs) > 1 else DRAW_AGREEMENT):
                    break
                vctrl_draw += move
            else:
                raise BenchError(f"tap 8 still {row['delays_ps'][-1] - PERIOD_PS:+.2f} ps from a period "
                                 f"after {DRAW_STEPS} runs")
            cpu = sum(seconds for name, seconds in runner.seconds.items() if name.startswith(f"seed{seed}/"))
            result = dict(seed=seed, runs=runs, errors_ps=(errors * 1e12).tolist(), vctrl_v=vctrl_draw + move,
                          cpu_s=cpu)
            log(f"seed {seed}: tap 8 at {runs[0]['delays_ps'][-1]:.2f} ps at the nominal lock point, locked at "
                f"{result['vctrl_v']:.4f} V after {len(runs)} runs, errors "
                + " ".join(f"{value:+.2f}" for value in result["errors_ps"]) + f" ps, {cpu:.0f} s")
            return result

        rows, failures = [], []
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            futures = {seed: pool.submit(draw, seed) for seed in SEEDS[:args.seeds]}
            for seed, future in futures.items():
                if future.cancelled():
                    continue
                try:
                    rows.append(future.result())
                except (BenchError, measure.MeasurementError, spice.SimulationError) as error:
                    failures.append(f"seed {seed}: {error}")
                    log(f"FAIL: seed {seed}: {error}")
                    if not args.every_draw:
                        for other in futures.values():
                            other.cancel()
        skipped = sum(future.cancelled() for future in futures.values())
        if skipped:
            log(f"{skipped} draws not run after the first failing draw")
        record["draws"] = rows
        record["failures"] = failures
        record["not_run"] = skipped

        # time step
        if args.step_check:
            fine, _ = runner.run_draw(None, vctrl, state, "nominal_half_step", max_step_ps=MAX_STEP_PS / 2)
            errors, _ = position_errors(numpy.array(fine["delays_ps"]) * 1e-12, slope * 1e-12, period)
            change = float(numpy.max(numpy.abs(errors - nominal))) * 1e12
            record["step_check_ps"] = change
            log(f"nominal errors at half the step differ by {change:.3f} ps at most")
            if change > STEP_PS:
                raise BenchError(f"the tap errors move {change:.3f} ps at half the time step")
        if failures:
            raise BenchError(f"{len(failures)} of {len(futures) - skipped} draws run failed")
    except (BenchError, measure.MeasurementError, spice.SimulationError) as error:
        log(f"FAIL: {error}")
        passing = record.get("draws", [])
        if len(passing) > 1:
            sigma, worst = tap_sigmas([row["errors_ps"] for row in passing])
            log(f"no figure; the {len(passing)} draws that pass give {sigma[worst - 1]:.2f} ps sigma at tap {worst}")
        log_draw_cpu()
        save()
        sys.exit(1)

    # figures
    errors = numpy.array([row["errors_ps"] for row in rows])
    sigma, worst = tap_sigmas(errors)
    record.update(sigma_ps=sigma.tolist(), worst_tap=worst, mean_ps=errors.mean(axis=0).tolist())
    save()
    for k in range(1, len(TAPS) + 1):
        log(f"tap {k}: mean {errors[:, k - 1].mean():+.3f} ps, sigma {sigma[k - 1]:.3f} ps")
    log_draw_cpu()
    for k in range(1, len(TAPS) + 1):
        print(f"tap{k}_sigma_ps = {sigma[k - 1]:.4f}")
    print(f"worst_tap = {worst}")
    print(f"tap_sigma_ps = {sigma[worst - 1]:.4f}")


if __name__ == "__main__":
    main()

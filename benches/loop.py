#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py    closed transistor loop at 5 GHz from a 10 ps error
# ----------------------------------------------------------------------------
"""Loop bench: block benches at the corner, then the whole transistor loop.

The band, the trim code and the starting vctrl come from short block benches
with the same mismatch draw as the closing run. The trim is found by the
binary search with its closing vote that dll_control runs, on the detector
alone. The closing run holds the logic's outputs at those codes, starts with
tap 8 about 10 ps early and is timed from pump_enable.
"""

import argparse
import json
import os
import pathlib
import sys
import time

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import measure
import netlist
import spice

LEAVES = ["clock_receiver", "band_select", "delay_stage", "tap_buffer", "tap_load", "offset_delay", "mixer",
          "comparator", "charge_pump", "replica_bias", "tspc_divide2"]
LEVELS = ["delay_line", "phase_detector", "divider", "mackerel_phase"]
TOP_PORTS = ("vdd 0 clk_p clk_n tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 det_clk decision "
             "band0 band1 autozero trim0 trim1 trim2 trim3 trim4 trim5 trim6 "
             "coarse pump_enable vctrl_reset vctrl").split()

# ---------------------------------------------------------------- settings
SEED            = 7         # the one fixed mismatch draw
PERIOD_PS       = 200.0     # 5 GHz input
START_ERROR_PS  = -10.0     # tap 8 early
DIVIDE          = 16
ENABLE_NS       = 3.0       # bias and line settle before pump_enable
RUN_CYCLES      = 40        # detector cycles of the closing run
LOCK_WINDOW_PS  = 2.0
HOLD_CYCLES     = 10
LEAST_REVERSALS = 3
TRIM_BITS       = 7
VOTES           = 8         # decisions a trim step

DETECTOR_PS = PERIOD_PS * DIVIDE


class BenchError(RuntimeError):
    pass


class Log(list):
    """Bench log lines, printed as they come."""

    def append(self, line):
        print(line, flush=True)
        super().append(line)


# ---------------------------------------------------------------- netlists
def files():
    return spice.netlist_files(LEAVES) + spice.level_files(LEVELS)


def flat(top, instance, nets):
    return netlist.flat_instance(files(), top, instance, nets, seed=SEED)


def clock_source(name, period_ps, delay_ps=0.0):
    """Differential CML clock through 50 ohm, 400 mV differential, 20 ps edges."""
    half = period_ps / 2
    return f"""v{name}_p {name}_source_p 0 pulse({{vdd-0.25}} {{vdd-0.05}} {delay_ps:.3f}p 20p 20p {half - 20:.3f}p {period_ps:.3f}p)
v{name}_n {name}_source_n 0 pulse({{vdd-0.05}} {{vdd-0.25}} {delay_ps:.3f}p 20p 20p {half - 20:.3f}p {period_ps:.3f}p)
r{name}_p {name}_source_p {name}_p 50
r{name}_n {name}_source_n {name}_n 50
"""


def logic_level(net, value):
    """A logic input held by a driver of 1 kOhm."""
    return f"v{net} {net}_source 0 {{{int(value)}*vdd}}\nr{net} {net}_source {net} 1k\n"


def trim_levels(code):
    return "".join(logic_level(f"trim{bit}", (code >> bit) & 1) for bit in range(TRIM_BITS))


# ---------------------------------------------------------------- tuning bench
def tuning_deck(band, vctrl):
    """Receiver, bias, line and detector loads of the macro at a forced vctrl."""
    body = flat("replica_bias", "xdut.xbias", "vdd 0 vctrl vbn vbp bias_n pump_p pump_n".split())
    body += flat("clock_receiver", "xdut.xreceiver", "vdd 0 clk_p clk_n bias_n line_p line_n".split())
    body += flat("delay_line", "xdut.xline",
                 ("vdd 0 line_p line_n vbn vbp band0 band1 bias_n ref ref_b "
                  "tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap8_b").split())
    body += flat("phase_detector", "xdut.xdetector",
                 "vdd 0 ref_b tap8_b 0 0 0 0 0 0 0 0 0 decision bias_n".split())
    loads = "".join(f"xload{k} vdd 0 tap{k} tap_load\n" for k in range(1, 9))
    stop_ps = 2000 + 6 * PERIOD_PS
    return f"""* loop bench tuning, band {band}, vctrl {vctrl:.4f} V
{spice.header()}{spice.cells(['tap_load'])}
vsupply vdd 0 pwl(0 0 50p {{vdd}})
vcontrol vctrl_source 0 {vctrl:.5f}
rcontrol vctrl_source vctrl 1k
{logic_level('band0', band & 1)}{logic_level('band1', band >> 1)}{clock_source('clk', PERIOD_PS)}{loads}{body}
.control
tran 1p {stop_ps:.1f}p 2n 0.5p uic
wrdata tuning.txt v(ref) v(tap8)
.endc
.end
"""


def line_delay(folder, band, vctrl):
    vdd = spice.supply()
    spice.run(tuning_deck(band, vctrl), folder, "tuning")
    table = spice.read_columns(pathlib.Path(folder) / "tuning.txt", ["ref", "tap8"])
    reference = measure.crossings(table["time"], table["ref"], vdd / 2, "rise")
    tap = measure.crossings(table["time"], table["tap8"], vdd / 2, "rise")
    return measure.line_delay(reference, tap, PERIOD_PS * 1e-12) * 1e12


def find_band_and_vctrl(folder, log):
    """First band whose range holds the starting delay, and vctrl for it."""
    vdd = spice.supply()
    target = PERIOD_PS + START_ERROR_PS
    for band in range(4):
        fast = line_delay(folder, band, vdd)
        slow = line_delay(folder, band, 0.0)
        log.append(f"tuning band {band}: {fast:.2f} to {slow:.2f} ps at 5 GHz")
        if not fast < target < slow:
            continue

        # secant on vctrl, delay falls as vctrl rises
        points = [(vdd, fast), (0.0, slow)]
        for _ in range(8):
            (v0, d0), (v1, d1) = points[-2], points[-1]
            guess = v1 + (target - d1) * (v1 - v0) / (d1 - d0)
            guess = min(max(guess, 0.05 * vdd), 0.95 * vdd)
            delay = line_delay(folder, band, guess)
            log.append(f"tuning band {band}: vctrl {guess:.4f} V gives {delay:.2f} ps")
            points.append((guess, delay))
            if abs(delay - target) < 1.0:
                return band, guess, delay
        raise BenchError(f"band {band}: vctrl for {target} ps not found")
    raise BenchError(f"no band holds {target} ps at 5 GHz")


# ---------------------------------------------------------------- trim bench
def trim_deck(code, cycles):
    """Detector alone in auto-zero, fed by two tap buffers of the macro's kind."""
    body = flat("phase_detector", "xdut.xdetector",
                ("vdd 0 ref_b tap8_b autozero det_clk trim0 trim1 trim2 trim3 trim4 trim5 "
                 "trim6 decision bias_n").split())
    stop_ps = 3000 + cycles * DETECTOR_PS
    return f"""* loop bench trim, code {code}
{spice.header()}{spice.cells(['tap_buffer', 'tap_load'])}
vsupply vdd 0 pwl(0 0 50p {{vdd}})
vbias_source bias_source 0 {{vdd}}
rbias bias_source bias_n 40k
nbias bias_n bias_n 0 0 nmos_lvt l=20n nfin=20
{clock_source('clk', PERIOD_PS)}xdriver_ref vdd 0 clk_p clk_n bias_n ref ref_b tap_buffer
xdriver_tap vdd 0 clk_p clk_n bias_n tap8 tap8_b tap_buffer
xload_ref vdd 0 ref tap_load
xload_tap vdd 0 tap8 tap_load
vdetector det_source 0 pulse(0 {{vdd}} {DETECTOR_PS / 2:.1f}p 20p 20p {DETECTOR_PS / 2 - 20:.1f}p {DETECTOR_PS:.1f}p)
rdetector det_source det_clk 200
{logic_level('autozero', 1)}{trim_levels(code)}{body}
.control
tran 2p {stop_ps:.1f}p 2n 1p uic
wrdata trim.txt v(det_clk) v(decision)
.endc
.end
"""


def decisions(table, vdd, after_ps=600.0):
    """Decision sampled a set time after each rising edge of det_clk."""
    edges = measure.crossings(table["time"], table["det_clk"], vdd / 2, "rise")
    samples = numpy.interp(edges + after_ps * 1e-12, table["time"], table["decision"])
    keep = edges + after_ps * 1e-12 < table["time"][-1]
    return edges[keep], (samples[keep] > vdd / 2).astype(int)


def vote(folder, code):
    vdd = spice.supply()
    spice.run(trim_deck(code, VOTES + 1), folder, "trim")
    table = spice.read_columns(pathlib.Path(folder) / "trim.txt", ["det_clk", "decision"])
    _, values = decisions(table, vdd)
    if values.size < VOTES:
        raise BenchError(f"trim code {code}: only {values.size} decisions")
    return int(values[-VOTES:].sum())


def auto_zero(folder, log):
    """The logic's binary search, then a vote between the code and the next."""
    code = 0
    for bit in reversed(range(TRIM_BITS)):
        trial = code | (1 << bit)
        ones = vote(folder, trial)
        log.append(f"trim search: code {trial} gives {ones} of {VOTES} ones")
        if ones <= VOTES // 2:
            code = trial
    if code in (0, 2 ** TRIM_BITS - 1):
        raise BenchError(f"auto-zero ended at code {code}")
    low, high = vote(folder, code), vote(folder, code + 1)
    log.append(f"trim vote: code {code} gives {low}, code {code + 1} gives {high} ones")
    return code if abs(low - VOTES / 2) <= abs(high - VOTES / 2) else code + 1


# ---------------------------------------------------------------- closing run
def closing_deck(band, code, vctrl, cycles):
    body = flat("mackerel_phase", "xdut", TOP_PORTS)
    loads = "".join(f"xload{k} vdd 0 tap{k} tap_load\n" for k in range(1, 9))
    enable_ps = ENABLE_NS * 1000
    stop_ps = enable_ps + cycles * DETECTOR_PS
    return f"""* loop bench closing run, band {band}, trim {code}, vctrl {vctrl:.4f} V
{spice.header()}{spice.cells(['tap_load'])}
vsupply vdd 0 pwl(0 0 50p {{vdd}})
{clock_source('clk', PERIOD_PS)}{logic_level('band0', band & 1)}{logic_level('band1', band >> 1)}{logic_level('autozero', 0)}{trim_levels(code)}{logic_level('coarse', 0)}{logic_level('vctrl_reset', 0)}venable enable_source 0 pwl(0 0 {enable_ps:.1f}p 0 {enable_ps + 20:.1f}p {{vdd}})
renable enable_source pump_enable 1k
{loads}{body}
.ic v(vctrl)={vctrl:.5f}
.control
tran 2p {stop_ps:.1f}p 0 1p uic
wrdata closing.txt v(xdut.ref) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(det_clk) v(decision) v(vctrl) i(vsupply)
.endc
.end
"""


CLOSING_COLUMNS = ["ref"] + [f"tap{k}" for k in range(1, 9)] + ["det_clk", "decision", "vctrl", "current"]


def closing_figures(table, vdd, enable_s):
    """Lock, static error, duty, power and bandwidth of one closing run."""
    time = table["time"]
    reference = measure.crossings(time, table["ref"], vdd / 2, "rise")
    tap8 = measure.crossings(time, table["tap8"], vdd / 2, "rise")
    edge_times, errors = measure.phase_errors(reference, tap8, PERIOD_PS * 1e-12)

    # one error and one decision a detector cycle
    clock_edges, values = decisions(table, vdd)
    keep = clock_edges > enable_s
    clock_edges, values = clock_edges[keep], values[keep]
    cycle_errors = numpy.array([
        numpy.mean(errors[(edge_times >= start) & (edge_times < start + DETECTOR_PS * 1e-12)])
        for start in clock_edges])
    if numpy.any(numpy.isnan(cycle_errors)):
        raise BenchError("a detector cycle holds no tap 8 edge")
    cycle_errors *= 1e12

    tau = measure.time_constant(clock_edges - enable_s, cycle_errors)

    # duty and power over the last HOLD_CYCLES cycles of the run
    start = clock_edges[-HOLD_CYCLES]
    window = time >= start
    duty = [measure.duty_cycle(time[window], table[f"tap{k}"][window], vdd / 2) for k in range(1, 9)]
    current = numpy.trapezoid(-table["current"][window], time[window]) / (time[-1] - start)
    figures = dict(duty_error_pct=measure.worst_duty_error(duty), power_mw=current * vdd * 1e3,
                   track_bw_mhz=1 / (2 * numpy.pi * tau) / 1e6,
                   start_error_ps=float(cycle_errors[0]), cycle_errors=cycle_errors.tolist(),
                   decisions=values.tolist(), duty=duty)

    # lock and static error only where the run reached and held lock
    try:
        index = measure.lock_index(cycle_errors, values, LOCK_WINDOW_PS, HOLD_CYCLES, LEAST_REVERSALS)
        static = measure.dither_mean(cycle_errors, values)
    except measure.MeasurementError as error:
        figures["lock_failure"] = str(error)
        return figures
    figures.update(lock_ns=(clock_edges[index] - enable_s) * 1e9, spe_ps=abs(static),
                   spe_signed_ps=static)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/loop"))
    parser.add_argument("--cycles", type=int, default=RUN_CYCLES)
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spice.supply()
    log = Log()
    log.append(f"corner {spice.corner_name()}, mismatch seed {SEED}")

    band, vctrl, delay = find_band_and_vctrl(folder / "tuning", log)
    code = auto_zero(folder / "trim", log)
    log.append(f"start: band {band}, trim {code}, vctrl {vctrl:.4f} V, delay {delay:.2f} ps")

    closing_started = time.time()
    spice.run(closing_deck(band, code, vctrl, args.cycles), folder / "closing", "closing")
    closing_seconds = time.time() - closing_started
    table = spice.read_columns(folder / "closing" / "closing.txt", CLOSING_COLUMNS)
    figures = closing_figures(table, vdd, ENABLE_NS * 1e-9)
    log.append(f"closing run: {closing_seconds:.0f} s of wall time")
    if "lock_failure" in figures:
        log.append(f"no lock: {figures['lock_failure']}")
    (folder / "loop.json").write_text(json.dumps(dict(log=log, corner=spice.corner_name(), band=band,
                                                      trim=code, vctrl=vctrl, detector_ns=DETECTOR_PS / 1000,
                                                      closing_seconds=closing_seconds,
                                                      **figures), indent=1))
    for name in ("lock_ns", "spe_ps", "duty_error_pct", "power_mw", "track_bw_mhz"):
        if name in figures:
            print(f"{name} = {figures[name]:.4f}")


if __name__ == "__main__":
    main()

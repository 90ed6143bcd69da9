#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pump.py    charge pump steps and hold leakage
# ----------------------------------------------------------------------------
"""Pump bench: fine and coarse steps and hold leakage against vctrl.

The pump runs with its replica bias and the vctrl monitor. The control node
starts at each point from an initial condition and is left free, so every
step is read on the pump's own capacitor.
"""

import argparse
import json
import os
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import measure
import spice
from detector import breakpoints, clock_windows, run_stepped, submit

LEAVES = ["charge_pump", "bias_reference", "replica_bias", "vctrl_monitor"]

# ---------------------------------------------------------------- settings
DETECTOR_PS  = 3200.0                        # 5 GHz divided by 16
VCTRL_SHARES = (0.36, 0.45, 0.55, 0.65, 0.75, 0.82)
SETTLE       = 2                             # cycles held while the bias settles
HOLD         = 4                             # cycles of hold leakage
FINE         = 6                             # alternating fine steps, down first
COARSE       = 6                             # alternating coarse steps, down first
RUN          = 4                             # then this many down and as many up steps in a row
RESET_NS     = 40.0
DECISION_PS  = 500.0                         # decision valid after det_clk rises

# The monitor's latches stop ngspice on a too-small step at det_clk's edges once the
# step passes about 3 ps at ff. The step is held short there and after each input
# change by breakpoints, since without them after the inputs the fine up step read
# 0.8 % low (ff, vctrl 0.36 of vdd, schematic).
MAX_STEP_PS     = 2.0
LONG_STEP_PS    = 40.0
EDGE_SPACING_PS = 4.0
EDGE_WINDOW_PS  = 80.0
RESET_WINDOW_PS = 2000.0    # without it the reset run stopped 0.5 ns in at ss and ff


def schedule(hold=HOLD, fine=FINE, coarse=COARSE, run=RUN):
    """Per detector cycle: (pump_enable, coarse, decision)."""
    cycles = [(0, 0, 0)] * (SETTLE + hold)
    for size, count in ((0, fine), (1, coarse)):
        if count:
            cycles += [(1, size, (k + 1) % 2) for k in range(count)]
            cycles += [(1, size, 1)] * run + [(1, size, 0)] * run
    return cycles


def input_edges(cycles, offset_ps=DECISION_PS):
    """Times at which any driven input changes."""
    return [k * DETECTOR_PS + offset_ps for k in range(1, len(cycles)) if cycles[k] != cycles[k - 1]]


def stepping(stop_ps, cycles, stepped, start_ps=EDGE_WINDOW_PS):
    """Breakpoint source and largest step of a deck, or none and the short step throughout.

    The first window lasts start_ps.
    """
    if not stepped:
        return "", MAX_STEP_PS
    windows = clock_windows(stop_ps, 0.0, EDGE_WINDOW_PS, EDGE_WINDOW_PS) + [(0.0, start_ps)]
    windows += [(time, EDGE_WINDOW_PS) for time in input_edges(cycles)]
    return breakpoints(windows, stop_ps, EDGE_SPACING_PS), LONG_STEP_PS


def driven(net, values, offset_ps):
    """A logic input from a piecewise source through 1 kOhm, changing once a cycle."""
    points = [f"0 {{{values[0]}*vdd}}"]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            start = k * DETECTOR_PS + offset_ps
            points.append(f"{start:.1f}p {{{values[k - 1]}*vdd}}")
            points.append(f"{start + 20:.1f}p {{{values[k]}*vdd}}")
    return f"v{net} {net}_source 0 pwl({' '.join(points)})\nr{net} {net}_source {net} 1k\n"


BLOCKS = """xreference vdd 0 bias_n bias_reference
xbias vdd 0 vctrl vbn vbp bias_n pump_p pump_n replica_bias
xpump vdd 0 det_clk decision pump_enable coarse vctrl_reset pump_p pump_n vctrl charge_pump
xmonitor vdd 0 det_clk vctrl vctrl_high vctrl_low vctrl_monitor
"""


def step_deck(vctrl, cycles, corner=None, blocks=BLOCKS, vbp=None, stepped=False):
    """Pump steps on a schedule; blocks may be flattened instances with mismatch, started at vbp.

    stepped lets the step grow between det_clk and input edges.
    """
    stop_ps = len(cycles) * DETECTOR_PS + 200
    half = DETECTOR_PS / 2
    enable, coarse, decision = ([c[i] for c in cycles] for i in range(3))
    start = f" v(vbp)={vbp:.4f}" if vbp is not None else ""
    steps, limit = stepping(stop_ps, cycles, stepped)
    return f"""* pump bench, vctrl {vctrl:.4f} V
{spice.header(corner)}{spice.cells(LEAVES, corner)}
vsupply vdd 0 pwl(0 0 50p {{vdd}})
vclock clock_source 0 pulse(0 {{vdd}} 0 15p 15p {half - 15:.1f}p {DETECTOR_PS:.1f}p)
rclock clock_source det_clk 200
cclock det_clk 0 {{5f*cap_scale}}
{driven('pump_enable', enable, DECISION_PS)}{driven('coarse', coarse, DECISION_PS)}{driven('decision', decision, DECISION_PS)}vreset reset_source 0 0
rreset reset_source vctrl_reset 1k
{blocks}{steps}.ic v(vctrl)={vctrl:.5f}{start}
.control
tran 2p {stop_ps:.1f}p 0 {limit:g}p uic
wrdata pump.txt v(det_clk) v(vctrl)
.endc
.end
"""


def reset_deck(corner=None, stepped=False):
    stop_ps = RESET_NS * 1000
    steps, limit = stepping(stop_ps, [], stepped, RESET_WINDOW_PS)
    return f"""* pump bench, reset from vss
{spice.header(corner)}{spice.cells(LEAVES, corner)}
vsupply vdd 0 pwl(0 0 50p {{vdd}})
vclock clock_source 0 pulse(0 {{vdd}} 0 15p 15p {DETECTOR_PS / 2 - 15:.1f}p {DETECTOR_PS:.1f}p)
rclock clock_source det_clk 200
cclock det_clk 0 {{5f*cap_scale}}
venable enable_source 0 0
renable enable_source pump_enable 1k
vcoarse coarse_source 0 0
rcoarse coarse_source coarse 1k
vdecision decision_source 0 0
rdecision decision_source decision 1k
vreset reset_source 0 {{vdd}}
rreset reset_source vctrl_reset 1k
xreference vdd 0 bias_n bias_reference
xbias vdd 0 vctrl vbn vbp bias_n pump_p pump_n replica_bias
xpump vdd 0 det_clk decision pump_enable coarse vctrl_reset pump_p pump_n vctrl charge_pump
xmonitor vdd 0 det_clk vctrl vctrl_high vctrl_low vctrl_monitor
{steps}.ic v(vctrl)=0
* A 5 ps step stalled on det_clk's edges at ff.
.control
tran 2p {stop_ps:.1f}p 0 {limit:g}p uic
wrdata reset.txt v(vctrl)
.endc
.end
"""


# ---------------------------------------------------------------- measurements
def cycle_levels(table, vdd):
    """vctrl at each rising edge of det_clk, when the pump is idle."""
    edges = measure.crossings(table["time"], table["det_clk"], vdd / 2, "rise")
    if edges.size < 2:
        raise measure.MeasurementError("det_clk has fewer than two rising edges")
    return numpy.interp(edges, table["time"], table["vctrl"])


STEPS = ("hold", "fine_up", "fine_down", "coarse_up", "coarse_down",
         "fine_up_run", "fine_down_run", "coarse_up_run", "coarse_down_run")


def steps(levels, cycles, required=STEPS):
    """Fine, coarse and hold changes of vctrl in mV a cycle, from the per-cycle levels.

    levels[k] is read at the start of cycle k, so cycle k moved vctrl by
    levels[k + 1] - levels[k], and one more level than cycles is needed. The
    first cycle of each mode is left out, because the coarse mirror gate and
    the pump bias settle in it. A step that repeats the decision before it is
    kept apart (the _run keys), because the switch nodes of the pump then start
    where the last step left them and the step grows: 1.12 mV in a row against
    0.91 mV alternating (fine down, ss, seed 7, vctrl 0.27 V, schematic).
    """
    levels = numpy.asarray(levels, dtype=float)
    if levels.size < len(cycles) + 1 or not numpy.all(numpy.isfinite(levels)):
        raise measure.MeasurementError(f"{levels.size} cycle levels for {len(cycles)} cycles")
    change = numpy.diff(levels[:len(cycles) + 1]) * 1e3
    result = {key: [] for key in STEPS}
    previous = None
    for k, (enable, coarse, decision) in enumerate(cycles):
        mode = (enable, coarse)
        first = previous is None or mode != previous[:2]
        repeat = not first and decision == previous[2]
        previous = (enable, coarse, decision)
        if first or k < SETTLE:
            continue
        if not enable:
            result["hold"].append(change[k])
            continue
        size = "coarse" if coarse else "fine"
        result[f"{size}_{'down' if decision else 'up'}{'_run' if repeat else ''}"].append(change[k])
    for key in required:
        if not result[key]:
            raise measure.MeasurementError(f"no {key} cycle to measure")
    figures = {key: float(numpy.mean(result[key])) for key in required}

    # decision 1 adds delay, so it must lower vctrl
    for up in (key for key in required if "_up" in key):
        down = up.replace("_up", "_down")
        if down in figures and not figures[up] > 0 > figures[down]:
            raise measure.MeasurementError(f"{up} and {down} have the wrong sign: "
                                           f"{figures[up]:.3f} mV and {figures[down]:.3f} mV")
    return figures


def empty_rows():
    return dict(vctrl_v=[], leak_mv_per_cycle=[], **{f"{key}_mv": [] for key in STEPS if key != "hold"})


def add_row(rows, levels, cycles):
    """One vctrl point's steps and leakage, as the model takes them."""
    figures = steps(levels, cycles)
    rows["vctrl_v"].append(float(numpy.mean(levels[SETTLE + HOLD:len(cycles)])))
    for key in STEPS:
        rows["leak_mv_per_cycle" if key == "hold" else f"{key}_mv"].append(figures[key])


def characterise(folder, corner=None):
    """Steps and leakage in mV a detector cycle at 5 GHz, at points across the window."""
    folder = pathlib.Path(folder)
    vdd = spice.supply(corner)
    cycles = schedule()

    def point(share):
        path = folder / f"vctrl_{share:.2f}"
        run_stepped(step_deck(share * vdd, cycles, corner, stepped=True), step_deck(share * vdd, cycles, corner),
                    path, "pump")
        return cycle_levels(spice.read_columns(path / "pump.txt", ["det_clk", "vctrl"]), vdd)

    def reset():
        run_stepped(reset_deck(corner, stepped=True), reset_deck(corner), folder / "reset", "reset")
        return reset_figures(spice.read_columns(folder / "reset" / "reset.txt", ["vctrl"]))

    # every point in its own run, all at once
    with ThreadPoolExecutor(max_workers=len(VCTRL_SHARES) + 1) as pool:
        levels = [submit(pool, point, share) for share in VCTRL_SHARES]
        reset_run = submit(pool, reset)
        rows = empty_rows()
        for run in levels:
            add_row(rows, run.result(), cycles)
        rows["reset_v"], rows["reset_ps"] = reset_run.result()
    return rows


def reset_figures(table):
    """Final vctrl of the reset run and its time constant from vss, in ps."""
    final = float(table["vctrl"][-1])
    if not final > 0:
        raise measure.MeasurementError(f"vctrl ended at {final:.3f} V during reset")
    rises = measure.crossings(table["time"], table["vctrl"], (1 - numpy.exp(-1)) * final, "rise")
    if rises.size == 0:
        raise measure.MeasurementError("vctrl never rose during reset")
    return final, float(rises[0]) * 1e12


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="design corner when run outside signoff")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/pump"))
    args = parser.parse_args(argv)
    rows = characterise(args.folder, args.corner)
    print(" vctrl  fine up  fine down  coarse up  coarse down   hold   in a row: fine up  down  coarse up  down")
    for k, vctrl in enumerate(rows["vctrl_v"]):
        print(f"{vctrl:6.3f} {rows['fine_up_mv'][k]:8.3f} {rows['fine_down_mv'][k]:10.3f} "
              f"{rows['coarse_up_mv'][k]:10.3f} {rows['coarse_down_mv'][k]:12.3f} "
              f"{rows['leak_mv_per_cycle'][k]:6.3f} {rows['fine_up_run_mv'][k]:17.3f} "
              f"{rows['fine_down_run_mv'][k]:5.3f} {rows['coarse_up_run_mv'][k]:10.3f} "
              f"{rows['coarse_down_run_mv'][k]:5.3f}")
    print(f"reset_v = {rows['reset_v']:.4f}")
    print(f"reset_ps = {rows['reset_ps']:.1f}")
    pathlib.Path(args.folder, "pump.json").write_text(json.dumps(rows, indent=1))


if __name__ == "__main__":
    main()

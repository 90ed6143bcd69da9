#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# monitor.py    vctrl_monitor thresholds, senses and delay
# ----------------------------------------------------------------------------
"""Monitor bench: vctrl_monitor on a slow vctrl staircase, up and then down.

det_clk carries 5 fF for the comparator, pump and logic that share the net.
Without it ngspice stops on a too-small timestep at a det_clk edge.
"""

import argparse
import json
import os
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import measure
import spice
from detector import breakpoints, clock_windows, run_stepped

LEAVES = ["vctrl_monitor"]

# Shares of vdd. The thresholds are the vctrl_monitor divider (24k, 34k, 42k).
VCTRL_LOW_SHARE  = 0.42
VCTRL_HIGH_SHARE = 0.76

# ---------------------------------------------------------------- settings
DETECTOR_PS     = 3200.0    # det_clk at 312.5 MHz
CLOCK_EDGE_PS   = 20.0
STEP_AFTER_PS   = 1700.0    # vctrl steps this long after det_clk rises, in its low half
STEP_PS         = 100.0
READ_AFTER_PS   = 1500.0    # outputs read just before det_clk falls
SAMPLE_AHEAD_PS = 10.0      # vctrl read this long before det_clk crosses vdd/2
SETTLE_CYCLES   = 3
LOWEST_SHARE    = 0.2
HIGHEST_SHARE   = 0.9
FINE_MV         = 2.0       # staircase step near a nominal threshold
COARSE_MV       = 20.0
FINE_SPAN_MV    = 20.0      # fine steps this far either side of a nominal threshold

# The latches stop ngspice on a too-small step at det_clk's edges once the step passes
# about 3 ps at ff, so breakpoints hold it short after each edge and it grows between.
# Breakpoints 8 ps apart still stopped the ff run 44 ps after a rising edge.
MAX_STEP_PS     = 2.0
LONG_STEP_PS    = 40.0
EDGE_SPACING_PS = 4.0
RISE_WINDOW_PS  = 300.0
FALL_WINDOW_PS  = 80.0
OUTPUTS         = ("vctrl_high", "vctrl_low")


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- measurements
def _levels(vctrl, levels):
    vctrl = numpy.asarray(vctrl, dtype=float)
    levels = numpy.asarray(levels)
    if vctrl.ndim != 1 or vctrl.shape != levels.shape or vctrl.size < 2:
        raise measure.MeasurementError("one output level is needed for each vctrl sample")
    if not numpy.all(numpy.isfinite(vctrl)):
        raise measure.MeasurementError("vctrl record holds NaN or infinite values")
    if not numpy.all((levels == 0) | (levels == 1)):
        raise measure.MeasurementError("output levels must be 0 or 1")
    return vctrl, levels.astype(int)


def crossing(vctrl, levels):
    """Switching vctrl and sense of one output over one monotonic ramp.

    The sense is +1 when the output is asserted above the switching point.
    """
    vctrl, levels = _levels(vctrl, levels)
    steps = numpy.diff(vctrl)
    if not (numpy.all(steps > 0) or numpy.all(steps < 0)):
        raise measure.MeasurementError("a ramp must move vctrl one way only")
    changes = numpy.nonzero(numpy.diff(levels))[0]
    if changes.size == 0:
        raise measure.MeasurementError(f"the output stays at {levels[0]} from {vctrl[0]:.3f} to {vctrl[-1]:.3f} V")
    if changes.size > 1:
        raise measure.MeasurementError(f"the output changes {changes.size} times on one ramp")
    k = changes[0] + 1
    rising = vctrl[k] > vctrl[k - 1]
    sense = 1 if bool(levels[k]) == rising else -1
    return float((vctrl[k - 1] + vctrl[k]) / 2), sense


def threshold(vctrl, levels):
    """Threshold, sense and hysteresis of one output over a ramp up then down."""
    vctrl, levels = _levels(vctrl, levels)
    turn = int(numpy.argmax(vctrl))
    if turn == 0 or turn == vctrl.size - 1:
        raise measure.MeasurementError("the record is not a ramp up then down")
    up, up_sense = crossing(vctrl[:turn + 1], levels[:turn + 1])
    down, down_sense = crossing(vctrl[turn:], levels[turn:])
    if up_sense != down_sense:
        raise measure.MeasurementError("the output changes sense between the two ramps")
    return (up + down) / 2, up_sense, abs(up - down)


def resolve_delays(clock_rises, output_edges, cycle_ps=DETECTOR_PS):
    """Delay from the last det_clk rise to each output edge, in ps.

    An edge more than half a cycle after its clock did not resolve with that
    clock, and an edge before the first rise has no clock.
    """
    clock = numpy.asarray(clock_rises, dtype=float)
    edges = numpy.asarray(output_edges, dtype=float)
    if clock.size == 0:
        raise measure.MeasurementError("det_clk never rose")
    delays = []
    for edge in edges:
        earlier = clock[clock <= edge]
        if earlier.size == 0:
            raise measure.MeasurementError(f"an output edge at {edge * 1e9:.3f} ns comes before det_clk")
        delay = (edge - earlier[-1]) * 1e12
        if delay > cycle_ps / 2:
            raise measure.MeasurementError(f"an output edge comes {delay:.0f} ps after det_clk rose")
        delays.append(delay)
    return delays


def worst_delay(delays):
    if len(delays) == 0:
        raise measure.MeasurementError("no output edge to time")
    return float(max(delays))


# ---------------------------------------------------------------- deck
def nominal_shares():
    return VCTRL_HIGH_SHARE, VCTRL_LOW_SHARE


def staircase(vdd, shares):
    """vctrl of each detector cycle, fine near each nominal threshold, up and then down."""
    levels = [LOWEST_SHARE * vdd] * SETTLE_CYCLES
    value = levels[-1]
    while value < HIGHEST_SHARE * vdd:
        near = any(abs(value - share * vdd) < FINE_SPAN_MV / 1000 for share in shares)
        value += (FINE_MV if near else COARSE_MV) / 1000
        levels.append(value)
    return levels + levels[-2:SETTLE_CYCLES - 2:-1]


def deck(levels, corner=None, stepped=False):
    vdd = spice.supply(corner)
    half = DETECTOR_PS / 2
    points = [f"0 {levels[0]:.5f}"]
    for index in range(1, len(levels)):
        start = (index - 1) * DETECTOR_PS + STEP_AFTER_PS
        points.append(f"{start:.1f}p {levels[index - 1]:.5f} {start + STEP_PS:.1f}p {levels[index]:.5f}")
    stop_ps = len(levels) * DETECTOR_PS
    steps, limit = "", MAX_STEP_PS
    if stepped:
        steps = breakpoints(clock_windows(stop_ps, 0.0, RISE_WINDOW_PS, FALL_WINDOW_PS), stop_ps, EDGE_SPACING_PS)
        limit = LONG_STEP_PS
    return f"""* monitor bench, vctrl up then down over {len(levels)} detector cycles
{spice.header(corner)}{spice.cells(LEAVES, corner)}
vsupply vdd 0 pwl(0 0 50p {{vdd}})

* det_clk and vctrl sources
vclock clock_source 0 pulse(0 {{vdd}} 0 {CLOCK_EDGE_PS:.0f}p {CLOCK_EDGE_PS:.0f}p {half - CLOCK_EDGE_PS:.1f}p {DETECTOR_PS:.1f}p)
rclock clock_source det_clk 200
cclock det_clk 0 {{5f*cap_scale}}
vcontrol control_source 0 pwl({' '.join(points)})
rcontrol control_source vctrl 1k
cpump vctrl 0 {{1.5p*cap_scale}}

xmonitor vdd 0 det_clk vctrl vctrl_high vctrl_low vctrl_monitor

* logic inputs
Nhigh_n high_input vctrl_high 0   0   nmos_lvt l=20n nfin=2
Nhigh_p high_input vctrl_high vdd vdd pmos_lvt l=20n nfin=2
Nlow_n  low_input  vctrl_low  0   0   nmos_lvt l=20n nfin=2
Nlow_p  low_input  vctrl_low  vdd vdd pmos_lvt l=20n nfin=2
{steps}
.control
tran 2p {stop_ps:.1f}p 0 {limit:g}p
wrdata monitor.txt v(det_clk) v(vctrl) v(vctrl_high) v(vctrl_low)
.endc
.end
"""


# ---------------------------------------------------------------- figures
def figures(table, vdd):
    """Thresholds, senses, hysteresis and worst resolve delay from one staircase record."""
    time = table["time"]
    rises = measure.crossings(time, table["det_clk"], vdd / 2, "rise")
    rises = rises[SETTLE_CYCLES:]
    if rises.size < 2 * SETTLE_CYCLES:
        raise BenchError(f"only {rises.size} det_clk edges after settling")
    control = numpy.interp(rises - SAMPLE_AHEAD_PS * 1e-12, time, table["vctrl"])
    found = {}
    delays = []
    for name in OUTPUTS:
        levels = (numpy.interp(rises + READ_AFTER_PS * 1e-12, time, table[name]) > vdd / 2).astype(int)
        volts, sense, hysteresis = threshold(control, levels)
        key = name.split("_")[1]
        found.update({f"{key}_threshold_v": volts, f"{key}_sense": sense, f"{key}_hysteresis_mv": 1000 * hysteresis})
        settled = time >= rises[0] - DETECTOR_PS * 1e-12 / 2
        for edge in ("rise", "fall"):
            edges = measure.crossings(time[settled], table[name][settled], vdd / 2, edge)
            delays += resolve_delays(rises, edges)
    found["delay_ps"] = worst_delay(delays)
    return found


def characterise(folder, corner=None):
    """Thresholds in volts, senses and worst resolve delay of vctrl_monitor at one corner."""
    vdd = spice.supply(corner)
    levels = staircase(vdd, nominal_shares())
    run_stepped(deck(levels, corner, stepped=True), deck(levels, corner), folder, "monitor")
    table = spice.read_columns(pathlib.Path(folder) / "monitor.txt", ["det_clk", "vctrl"] + list(OUTPUTS))
    found = figures(table, vdd)
    (pathlib.Path(folder) / "monitor.json").write_text(json.dumps(found, indent=1))
    return {key: found[key] for key in ("high_threshold_v", "high_sense", "low_threshold_v", "low_sense",
                                        "delay_ps")}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="design corner when run outside signoff")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/monitor"))
    args = parser.parse_args(argv)
    found = characterise(args.folder, args.corner)
    vdd = spice.supply(args.corner)
    for key in ("high", "low"):
        print(f"vctrl_{key}: {found[f'{key}_threshold_v']:.4f} V ({found[f'{key}_threshold_v'] / vdd:.3f} of vdd), "
              f"sense {found[f'{key}_sense']:+d}")
    print(f"delay_ps = {found['delay_ps']:.1f}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# divider.py    detector clock divider count, duty and power
# ----------------------------------------------------------------------------
"""Divider bench: the divide-by-16 as the macro drives and loads it.

The receiver takes a CML clock through 50 ohm and drives stage 0 of the line
and the divider's own tap buffer, whose complement carries the offset delay
and two mixer legs as in the macro. det_clk drives the comparator, the
vctrl monitor and the pump. The divider has its own supply source, so its
power is read alone. No mismatch is drawn.
"""

import argparse
import json
import os
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import macro
import measure
import spice

LEAVES = ["clock_receiver", "band_select", "delay_stage", "tap_buffer", "offset_delay", "mixer",
          "comparator", "charge_pump", "bias_reference", "replica_bias", "vctrl_monitor", "tspc_divide2"]

# ---------------------------------------------------------------- settings
PERIODS_PS   = (200.0, 400.0)
RATIO        = 16
SETTLE       = 2            # detector cycles before the count starts
COUNTED      = 4            # detector cycles counted
DUTY_ERROR   = 0.05         # largest departure of det_clk duty from one half
VCTRL_SHARE  = 0.5
INPUT_V      = 0.45         # mixer output level at the comparator


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- deck
def deck(period_ps, corner=None):
    vdd = spice.supply(corner)
    stop_ps = (SETTLE + COUNTED + 0.5) * RATIO * period_ps
    trims = "".join(macro.logic_level(f"trim{bit}", 0) for bit in range(7))
    return f"""* divider bench, {period_ps:.0f} ps input
{spice.header(corner)}{spice.cells(LEAVES, corner)}{spice.levels(['divider'])}
* supplies and controls
vsupply vdd 0 pwl(0 0 50p {{vdd}})
vdivider vdd_divider 0 pwl(0 0 50p {{vdd}})
vcontrol vctrl_source 0 {VCTRL_SHARE * vdd:.5f}
rcontrol vctrl_source vctrl 1k
{macro.logic_level('band0', 0)}{macro.logic_level('band1', 0)}{trims}{macro.logic_level('pump_enable', 0)}{macro.logic_level('coarse', 0)}{macro.logic_level('vctrl_reset', 0)}{macro.logic_level('decision', 0)}{spice.clock_source('clk', period_ps)}vinput_p input_p_source 0 {INPUT_V + 0.005}
rinput_p input_p_source input_p 1k
vinput_n input_n_source 0 {INPUT_V}
rinput_n input_n_source input_n 1k
* receiver and its loads
xreference vdd 0 bias_n bias_reference
xbias vdd 0 vctrl vbn vbp bias_n pump_p pump_n replica_bias
xselect vdd 0 band0 band1 step1_b step2_b step3_b band_select
xreceiver vdd 0 clk_p clk_n bias_n line_p line_n clock_receiver
xstage0 vdd 0 line_p line_n stage_p stage_n vbn vbp step1_b step2_b step3_b delay_stage
xnext vdd 0 stage_p stage_n next_p next_n vbn vbp step1_b step2_b step3_b delay_stage

* divider tap and its complement loads
xdivider_buffer vdd 0 line_p line_n bias_n divider_clock divider_clock_b tap_buffer
xdivider_offset vdd 0 divider_clock_b divider_offset offset_delay
xdivider_legs vdd 0 divider_clock_b divider_clock_b 0 0 divider_legs bias_n mixer

* divider under test
xdivider vdd_divider 0 divider_clock det_clk divider

* det_clk loads
xcomparator vdd 0 det_clk input_p input_n trim0 trim1 trim2 trim3 trim4 trim5 trim6 compared comparator
xmonitor vdd 0 det_clk vctrl high low vctrl_monitor
xpump vdd 0 det_clk decision pump_enable coarse vctrl_reset pump_p pump_n pump_out charge_pump
cpump pump_out 0 {{1p*cap_scale}}
.control
tran 1p {stop_ps:.1f}p 0 1p uic
wrdata divider.txt v(divider_clock) v(det_clk) i(vdivider)
.endc
.end
"""


# ---------------------------------------------------------------- measurements
def divider_figures(time, clock, divided, current, vdd, period_s):
    """Input edges a detector period, det_clk duty and the divider's power after SETTLE cycles."""
    clock_rises = measure.crossings(time, clock, vdd / 2, "rise")
    divided_rises = measure.crossings(time, divided, vdd / 2, "rise")
    if len(clock_rises) < RATIO * (SETTLE + 1) or len(divided_rises) < SETTLE + COUNTED:
        raise measure.MeasurementError(f"too few edges: {len(clock_rises)} input, {len(divided_rises)} divided")
    window = divided_rises[SETTLE:SETTLE + COUNTED]
    counts = [int(numpy.count_nonzero((clock_rises > start) & (clock_rises <= stop)))
              for start, stop in zip(window[:-1], window[1:])]
    detector_s = float(numpy.mean(numpy.diff(window)))
    inside = (time >= window[0]) & (time <= window[-1])
    duty = measure.duty_cycle(time[inside], divided[inside], vdd / 2)
    power_uw = float(-numpy.mean(current[inside])) * vdd * 1e6
    return dict(counts=counts, ratio=detector_s / period_s, duty=duty, power_uw=power_uw)


def check(figures):
    """Exactly RATIO input edges in every counted cycle, and duty within DUTY_ERROR of one half."""
    failures = []
    if any(count != RATIO for count in figures["counts"]):
        failures.append(f"counts {figures['counts']} instead of {RATIO}")
    if abs(figures["duty"] - 0.5) > DUTY_ERROR:
        failures.append(f"duty {100 * figures['duty']:.1f} %")
    return failures


def run(period_ps, folder, corner=None):
    folder = pathlib.Path(folder)
    spice.run(deck(period_ps, corner), folder, "divider")
    table = spice.read_columns(folder / "divider.txt", ["clock", "det_clk", "current"])
    return divider_figures(table["time"], table["clock"], table["det_clk"], table["current"],
                           spice.supply(corner), period_ps * 1e-12)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="design corner when run outside signoff")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/divider"))
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.folder)
    failures = []
    results = {}
    for period in PERIODS_PS:
        found = run(period, folder / f"period_{period:.0f}", args.corner)
        results[f"{period:.0f}"] = found
        print(f"{1000 / period:.2f} GHz input: counts {found['counts']}, ratio {found['ratio']:.3f}, "
              f"duty {100 * found['duty']:.2f} %, divider {found['power_uw']:.1f} uW")
        failures += [f"{1000 / period:.2f} GHz: {text}" for text in check(found)]
    (folder / "divider.json").write_text(json.dumps(results, indent=1))
    if failures:
        print("FAIL: " + "; ".join(failures))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

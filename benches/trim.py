#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim.py    trim ladder settling against the logic's wait
# ----------------------------------------------------------------------------
"""Trim bench: the ladder's settling after the search's largest code steps.

The phase detector runs in auto-zero behind the macro's tap buffers, clocked
at 5 GHz's det_clk, so the ladder carries the comparator's own kickback. The
settling is read on the trim pair's gate difference at each rising det_clk
edge, where the comparator starts to integrate.
"""

import argparse
import json
import math
import os
import pathlib
import re
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import detector
import measure
import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------- settings
SEED          = 7            # the loop bench's mismatch draw
PERIOD_PS     = 200.0        # 5 GHz, the shortest det_clk and so the shortest wait
DETECTOR_PS   = detector.DETECTOR_PS
HOLD_CYCLES   = 8            # six held 0.2 of a step apart at ss
# The search's 32-code steps both ways, and the retry after no lock, which sets 64 again from
# wherever the trim stood (63 codes from code 1).
CODES         = (64, 32, 1, 64, 96)
VCTRL_SHARE   = 0.6
MAX_STEP_PS   = 2.0
SETTLED_SHARE = 0.1          # of a step, between the last two edges of a hold
RTL           = ROOT / "rtl" / "dll_control.sv"
LADDER        = "xdut.xdetector.xcompare"


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- logic's wait
def wait_cycles(path=RTL):
    """det_clk cycles from a new trim code to the comparator edge of its first counted decision.

    The sequencer loads settle_count with settle_cycles + 1 on the edge that
    sets the code and counts down to zero, and each count takes the decision
    held from the edge before, so the first counted decision is the one made
    settle_cycles + 1 edges after the code.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no logic source")
    found = re.findall(r"^\s*settle_cycles\s*<=\s*4'd(\d+)\s*;", path.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{path}: {len(found)} reset values of settle_cycles, one expected")
    return int(found[0]) + 1


# ---------------------------------------------------------------- settling
def settle_time(times, values, start, before, codes):
    """Time from start until the trim difference stays within half a step of its final value.

    times and values are the difference at each comparator edge of one hold,
    before is the previous hold's final value, codes the (from, to) codes.
    The crossing of half a step is placed between two edges on an exponential
    through them. A hold whose last two edges differ by more than
    SETTLED_SHARE of a step has no final value and fails.
    """
    times = numpy.asarray(times, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 3:
        raise measure.MeasurementError("a hold needs three or more edges, one value each")
    if not (numpy.all(numpy.isfinite(times)) and numpy.all(numpy.isfinite(values)) and math.isfinite(before)):
        raise measure.MeasurementError("the trim record holds NaN or infinite values")
    if numpy.any(numpy.diff(times) <= 0) or times[0] <= start:
        raise measure.MeasurementError("the edges do not follow the code change in order")
    if codes[0] == codes[1]:
        raise measure.MeasurementError("a hold without a code step")

    final = values[-1]
    step = abs(final - before) / abs(codes[1] - codes[0])
    if step == 0:
        raise measure.MeasurementError(f"code {codes[0]} to {codes[1]} did not move the trim")
    if abs(values[-2] - final) > SETTLED_SHARE * step:
        raise measure.MeasurementError(f"code {codes[0]} to {codes[1]} has not settled by the end of its hold")

    # last edge outside half a step, then the crossing after it
    moments = numpy.concatenate(([start], times))
    errors = numpy.abs(numpy.concatenate(([before], values)) - final)
    outside = numpy.nonzero(errors > step / 2)[0]
    last = outside[-1]
    if last + 1 >= errors.size - 1:
        raise measure.MeasurementError(f"code {codes[0]} to {codes[1]} settles only at the end of its hold")
    high, low = errors[last], max(errors[last + 1], 1e-3 * step)
    share = math.log(high / (step / 2)) / math.log(high / low)
    crossing = moments[last] + share * (moments[last + 1] - moments[last])
    return dict(codes=list(codes), settle_s=float(crossing - start), step_v=float(step))


def settle_figures(table, vdd, changes):
    """Settling of each code change in changes, a list of (time_s, code), from one run."""
    if len(changes) < 2:
        raise measure.MeasurementError("no code step in the run")
    if not all(numpy.all(numpy.isfinite(table[name])) for name in ("time", "det_clk", "trim_v", "trim_m")):
        raise measure.MeasurementError("the trim record holds NaN or infinite values")
    time = table["time"]
    edges = measure.crossings(time, table["det_clk"], vdd / 2, "rise")
    difference = table["trim_v"] - table["trim_m"]
    ends = [moment for moment, _ in changes[1:]] + [time[-1]]
    holds = []
    for (start, code), end in zip(changes, ends):
        inside = edges[(edges > start) & (edges < end)]
        holds.append((start, code, inside, numpy.interp(inside, time, difference)))
    steps = []
    for (_, code, _, earlier), (start, new, inside, values) in zip(holds, holds[1:]):
        if earlier.size == 0:
            raise measure.MeasurementError(f"no edge at code {code}")
        steps.append(settle_time(inside, values, start, earlier[-1], (code, new)))
    return steps


def slowest(steps):
    if not steps:
        raise measure.MeasurementError("no settled step")
    return max(steps, key=lambda step: step["settle_s"])


# ---------------------------------------------------------------- deck
PARTS = [
    ("xdut.xreference", "vdd 0 bias_n", "bias_reference"),
    ("xdut.xbias", "vdd 0 vctrl vbn vbp bias_n pump_p pump_n", "replica_bias"),
    ("xdut.xline.xbuffer0", "vdd 0 ref_p ref_n bias_n ref ref_b", "tap_buffer"),
    ("xdut.xline.xbuffer8", "vdd 0 tap_p tap_n bias_n tap8 tap8_b", "tap_buffer"),
    ("xdut.xline.xref_load", "vdd 0 ref", "tap_load"),
    ("xload8", "vdd 0 tap8", "tap_load"),
    ("xdut.xdetector", "vdd 0 ref_b tap8_b autozero det_clk trim0 trim1 trim2 trim3 trim4 trim5 trim6 "
                       "decision bias_n", "phase_detector"),
]


def changes(codes=CODES, hold_cycles=HOLD_CYCLES):
    """Code changes in ps, each at the start of a rising det_clk edge, as the logic's register."""
    first_edge = DETECTOR_PS / 2
    return [(0.0 if k == 0 else first_edge + k * hold_cycles * DETECTOR_PS, code) for k, code in enumerate(codes)]


def settle_deck(plan, corner=None):
    stop_ps = plan[-1][0] + HOLD_CYCLES * DETECTOR_PS
    return f"""* trim bench ladder settling
{spice.header(corner)}
vsupply vdd 0 pwl(0 0 50p {{vdd}})
vcontrol vctrl_source 0 {{{VCTRL_SHARE}*vdd}}
rcontrol vctrl_source vctrl 1k
{spice.clock_source('ref', PERIOD_PS)}{spice.clock_source('tap', PERIOD_PS)}{detector.detector_clock()}{detector.trim_sources(plan)}{detector.logic_level('autozero', 1)}{detector.flat_parts(PARTS, detector.SLOPE_LEAVES, SEED)}
.control
tran 1p {stop_ps:.1f}p 0 {MAX_STEP_PS:g}p uic
wrdata settle.txt v(det_clk) v({LADDER}.trim_v) v({LADDER}.trim_m)
.endc
.end
"""


# ---------------------------------------------------------------- bench
def run(folder, corner=None):
    plan = changes()
    spent = []
    with spice.metered(spent.append):
        spice.run(settle_deck(plan, corner), folder, "settle", written=True)
    table = spice.read_columns(pathlib.Path(folder) / "settle.txt", ["det_clk", "trim_v", "trim_m"])
    steps = settle_figures(table, spice.supply(corner), [(moment * 1e-12, code) for moment, code in plan])
    wait_ns = wait_cycles() * DETECTOR_PS / 1000
    worst = slowest(steps)["settle_s"] * 1e9
    return dict(trim_settle_ns=worst, trim_wait_ns=wait_ns, steps=steps, cpu_s=sum(spent))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="design corner when run outside signoff")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/trim"))
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.folder)
    figures = run(folder, args.corner)
    (folder / "trim.json").write_text(json.dumps(figures, indent=1))
    for step in figures["steps"]:
        print(f"code {step['codes'][0]} to {step['codes'][1]}: settles in {step['settle_s'] * 1e9:.2f} ns, "
              f"step {step['step_v'] * 1e3:.3f} mV")
    print(f"trim_settle_ns = {figures['trim_settle_ns']:.2f}")
    print(f"trim_wait_ns = {figures['trim_wait_ns']:.2f}")
    print(f"cpu_s = {figures['cpu_s']:.1f}")
    if figures["trim_settle_ns"] > figures["trim_wait_ns"]:
        sys.exit(f"the trim ladder settles in {figures['trim_settle_ns']:.2f} ns, "
                 f"past the logic's wait of {figures['trim_wait_ns']:.2f} ns")


if __name__ == "__main__":
    main()

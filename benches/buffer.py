#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# buffer.py    tap buffer duty, delay and skew with mismatch
# ----------------------------------------------------------------------------
"""Buffer bench: one tap buffer driven by a real stage at the lock point.

The receiver takes a CML clock through 50 ohm and drives a chain of band 0
delay stages biased by replica_bias at a fixed vctrl. The buffer under test
sits on the last driven stage, whose next stage is its load as in the line.
The tap carries tap_load and the complement carries the offset delay input
and two mixer legs. Each seed draws a threshold offset of 25 mV / sqrt(nfin)
(delvtrand) on every device of the driving stage and of the buffer, or of
one of them when --mismatch names it.
"""

import argparse
import os
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import macro
import measure
import netlist
import spice

LEAVES = ["clock_receiver", "band_select", "delay_stage", "tap_buffer", "tap_load",
          "offset_delay", "mixer", "bias_reference", "replica_bias"]

# ---------------------------------------------------------------- settings
PERIOD_PS    = 200.0
SEEDS        = tuple(range(1, 21))
LEAD_STAGES  = 2            # stages ahead of the driving stage
SETTLE_NS    = 5.0
CYCLES       = 6            # whole cycles measured after SETTLE_NS
DRIFT_PCT    = 0.2          # largest duty change across the window of a settled run
VCTRL_SHARE  = {"tt": 0.35, "ss": 0.82, "ff": 0.36}
PARTS        = ("stage", "buffer")

COLUMNS = ["in_p", "in_n", "out_p", "out_n", "tap", "tap_b", "current"]


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- netlist
def bound(table, cell, instance, nets):
    """Instance line of a cell whose ports are bound by name."""
    if cell not in table:
        raise BenchError(f"no subcircuit {cell}")
    ports, _ = table[cell]
    missing = [port for port in ports if port not in nets]
    if missing:
        raise BenchError(f"{cell}: no net for ports {missing}")
    return f"{instance} {' '.join(nets[port] for port in ports)} {cell}\n"


def deck(seed, corner=None, mismatch=PARTS):
    """Receiver, lead stages, the driving stage and its buffer, for one seed.

    mismatch names the parts that get the seed's draw, "stage" and "buffer".
    """
    unknown = set(mismatch) - set(PARTS)
    if unknown:
        raise BenchError(f"no part {sorted(unknown)} to draw mismatch on")
    files = spice.netlist_files(LEAVES)
    table = netlist.read_subcircuits(path.read_text() for path in files)
    vdd = spice.supply(corner)
    vctrl = VCTRL_SHARE[spice.base_corner(corner)] * vdd

    # lead stages, each with a tap buffer and its sampler
    lead = ""
    previous = "line"
    for k in range(1, LEAD_STAGES + 1):
        lead += (f"xstage{k} vdd 0 {previous}_p {previous}_n s{k}_p s{k}_n vbn vbp "
                 f"step1_b step2_b step3_b delay_stage\n"
                 f"xbuffer{k} vdd 0 s{k}_p s{k}_n bias_n lead{k} lead{k}_b tap_buffer\n"
                 f"xlead_load{k} vdd 0 lead{k} tap_load\n")
        previous = f"s{k}"

    # driving stage and buffer under test, with this seed's mismatch
    stage_nets = f"vdd 0 {previous}_p {previous}_n out_p out_n vbn vbp step1_b step2_b step3_b".split()
    buffer_nets = "vdd_buffer 0 out_p out_n bias_n tap tap_b".split()
    parts = dict(stage=netlist.flatten(table, "delay_stage", "xdrive", stage_nets),
                 buffer=netlist.flatten(table, "tap_buffer", "xbuffer", buffer_nets))
    body = []
    for part, lines in parts.items():
        if seed is not None and part in mismatch:
            lines = netlist.with_mismatch(lines, seed)
        body += lines

    # loads of the tap and its complement
    legs = bound(table, "mixer", "xlegs", dict(vdd="vdd", vss="0", in0="tap_b", in1="tap_b",
                                               sel="0", td="0", out="legs", bias_n="bias_n"))
    stop_ps = SETTLE_NS * 1000 + (CYCLES + 1) * PERIOD_PS
    return f"""* buffer bench, seed {seed}, vctrl {vctrl:.4f} V
{spice.header(corner)}{spice.cells(LEAVES, corner)}
* supplies and controls
vsupply vdd 0 pwl(0 0 50p {{vdd}})
vbuffer vdd_buffer 0 pwl(0 0 50p {{vdd}})
vcontrol vctrl_source 0 {vctrl:.5f}
rcontrol vctrl_source vctrl 1k
{macro.logic_level('band0', 0)}{macro.logic_level('band1', 0)}{spice.clock_source('clk', PERIOD_PS)}
* receiver, bias and lead stages
xreference vdd 0 bias_n bias_reference
xbias vdd 0 vctrl vbn vbp bias_n pump_p pump_n replica_bias
xselect vdd 0 band0 band1 step1_b step2_b step3_b band_select
xreceiver vdd 0 clk_p clk_n bias_n line_p line_n clock_receiver
{lead}
* driving stage and buffer under test
{chr(10).join(body)}

* next stage and the buffer loads
xnext vdd 0 out_p out_n next_p next_n vbn vbp step1_b step2_b step3_b delay_stage
xtap_load vdd 0 tap tap_load
xoffset vdd 0 tap_b offset offset_delay
{legs}
.control
tran 1p {stop_ps:.1f}p {SETTLE_NS - 0.5:.1f}n 1p uic
wrdata buffer.txt v({previous}_p) v({previous}_n) v(out_p) v(out_n) v(tap) v(tap_b) i(vbuffer)
.endc
.end
"""


# ---------------------------------------------------------------- measurements
def edge_figures(table, vdd, start_s):
    """Duty, delay, complement skew, swing and power of one run after start_s.

    The delay runs from the driving stage's differential input rising through
    zero to the tap rising through vdd/2. The skews run from each tap edge to
    the complement's opposite edge.
    """
    for name in ["time"] + COLUMNS:
        if name not in table:
            raise measure.MeasurementError(f"no {name} waveform")
    window = table["time"] >= start_s
    if numpy.count_nonzero(window) < 2:
        raise measure.MeasurementError("nothing to measure after the settling time")
    time = table["time"][window]
    wave = {name: numpy.asarray(table[name], dtype=float)[window] for name in COLUMNS}

    stage_in = measure.crossings(time, wave["in_p"] - wave["in_n"], 0.0, "rise")
    tap_rises = measure.crossings(time, wave["tap"], vdd / 2, "rise")
    tap_falls = measure.crossings(time, wave["tap"], vdd / 2, "fall")
    complement_rises = measure.crossings(time, wave["tap_b"], vdd / 2, "rise")
    complement_falls = measure.crossings(time, wave["tap_b"], vdd / 2, "fall")

    swing = wave["out_p"] - wave["out_n"]
    current = -wave["current"]
    return dict(
        duty_pct=100 * measure.duty_cycle(time, wave["tap"], vdd / 2),
        complement_duty_pct=100 * measure.duty_cycle(time, wave["tap_b"], vdd / 2),
        delay_ps=1e12 * float(numpy.mean(measure.following(stage_in, tap_rises))),
        skew_rise_ps=1e12 * float(numpy.mean(measure.following(tap_rises, complement_falls))),
        skew_fall_ps=1e12 * float(numpy.mean(measure.following(tap_falls, complement_rises))),
        swing_mv=1e3 * float(swing.max() - swing.min()),
        power_uw=1e6 * vdd * float(numpy.trapezoid(current, time) / (time[-1] - time[0])))


def duty_drift(table, vdd, start_s):
    """Duty of the second half of the window less that of the first, in %."""
    time = numpy.asarray(table["time"], dtype=float)
    middle = (start_s + time[-1]) / 2
    halves = []
    for window in (time >= start_s) & (time < middle), time >= middle:
        halves.append(measure.duty_cycle(time[window], table["tap"][window], vdd / 2))
    return 100 * (halves[1] - halves[0])


def spread(values):
    """Mean and sample standard deviation of one figure over the seeds."""
    values = numpy.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise measure.MeasurementError("a spread needs two or more values")
    if not numpy.all(numpy.isfinite(values)):
        raise measure.MeasurementError("a figure is NaN or infinite")
    return float(values.mean()), float(values.std(ddof=1))


def summary(rows):
    """Bench figures over the seeds; the complement skew is its worse edge."""
    if not rows:
        raise measure.MeasurementError("no runs to summarise")
    duty_mean, duty_sigma = spread([row["duty_pct"] for row in rows])
    _, delay_sigma = spread([row["delay_ps"] for row in rows])
    _, rise_sigma = spread([row["skew_rise_ps"] for row in rows])
    _, fall_sigma = spread([row["skew_fall_ps"] for row in rows])
    return dict(duty_sigma_pct=duty_sigma, duty_mean_pct=duty_mean,
                duty_worst_error_pct=max(abs(row["duty_pct"] - 50) for row in rows),
                delay_sigma_ps=delay_sigma, complement_skew_sigma_ps=max(rise_sigma, fall_sigma),
                power_ten_mw=10e-3 * float(numpy.mean([row["power_uw"] for row in rows])),
                swing_mv=float(numpy.mean([row["swing_mv"] for row in rows])))


# ---------------------------------------------------------------- runs
def run_seed(seed, folder, corner=None, mismatch=PARTS):
    folder = pathlib.Path(folder) / ("nominal" if seed is None else f"seed{seed}")
    vdd = spice.supply(corner)
    spice.run(deck(seed, corner, mismatch), folder, "buffer")
    table = spice.read_columns(folder / "buffer.txt", COLUMNS)
    start = table["time"][-1] - CYCLES * PERIOD_PS * 1e-12
    drift = duty_drift(table, vdd, start)
    if abs(drift) > DRIFT_PCT:
        raise BenchError(f"{folder}: duty still moving by {drift:.2f} % across the window")
    return edge_figures(table, vdd, start)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="design corner when run outside signoff")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/buffer"))
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="first seeds only")
    parser.add_argument("--mismatch", default=",".join(PARTS),
                        help="parts that get the draw: stage, buffer or both")
    args = parser.parse_args(argv)
    corner = args.corner or spice.corner_name()
    mismatch = tuple(args.mismatch.split(","))
    folder = pathlib.Path(args.folder) / corner / "_".join(mismatch)

    started = os.times()
    print(f"corner {corner}, mismatch on {' and '.join(mismatch)}, "
          f"sigma {netlist.SIGMA_ONE_FIN * 1e3:.0f} mV / sqrt(nfin)", flush=True)
    nominal = run_seed(None, folder, corner, mismatch)
    print(f"nominal: duty {nominal['duty_pct']:.2f} %, delay {nominal['delay_ps']:.2f} ps, "
          f"swing {nominal['swing_mv']:.0f} mV, power {nominal['power_uw']:.1f} uW", flush=True)
    rows = []
    for seed in SEEDS[:args.seeds]:
        row = run_seed(seed, folder, corner, mismatch)
        print(f"seed {seed}: duty {row['duty_pct']:.2f} %, delay {row['delay_ps']:.2f} ps, "
              f"skew {row['skew_rise_ps']:.3f} / {row['skew_fall_ps']:.3f} ps, "
              f"swing {row['swing_mv']:.0f} mV, power {row['power_uw']:.1f} uW", flush=True)
        rows.append(row)

    figures = summary(rows)
    finished = os.times()
    figures["cpu_s"] = (finished.children_user + finished.children_system
                        - started.children_user - started.children_system)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()

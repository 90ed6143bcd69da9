#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# reference.py    bias reference against supply, temperature and power-up
# ----------------------------------------------------------------------------
"""Reference bench: the bias reference's current and its start from power-up.

The reference drives bias_n into a tail-sized mirror and the gate load of the
macro's bias_n blocks. Its current is read in Rcopy, the mirrored current in
the mirror's drain. Every draw flattens the reference with its own threshold
offsets.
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
import netlist
import spice

# ---------------------------------------------------------------- settings
SUPPLY_LOW_V   = 0.665
SUPPLY_HIGH_V  = 0.735
SUPPLY_STEP_V  = 0.005
SENSITIVITY_V  = 0.010       # the supply change the sensitivity is given for
TEMPERATURES_C = (-40, 25, 125)
FAST_RAMP_NS   = 1.0
SLOW_RAMP_NS   = 10000.0
# 1 % settling took 0.81 us at ss over 21 draws; runs go on 2.5 us past the ramp.
AFTER_RAMP_NS  = 2500.0
# The start node falls fast as the start-up lets go. With a 1 ns step the solver stalled there at ff
# and at ss -40 C for 6 of 26 draws, while 0.2 ns ran every draw.
MAX_STEP_NS    = 0.2
SETTLED_SHARE  = 0.01
STARTED_SHARE  = 0.5         # below this share of the settled current the reference counts as off
MIRROR_FINS    = 80          # one clock receiver tail's worth of bias_n
# Gates on bias_n in the macro: receiver, ten buffers, three mixer pairs, the replica bias
LOAD_FINS      = 3100
SEEDS          = tuple(range(201, 221))
WORKERS        = 4
CURVE_POINTS   = 120         # power-up samples kept for the model


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- measurements
def supply_sensitivity(supply_v, current_a, change_v=SENSITIVITY_V):
    """Largest change of current for change_v of supply, in % of the mean of the two points."""
    supply = numpy.asarray(supply_v, dtype=float)
    current = numpy.asarray(current_a, dtype=float)
    if supply.ndim != 1 or supply.shape != current.shape or supply.size < 2:
        raise measure.MeasurementError("the supply sweep needs matched points")
    if not (numpy.all(numpy.isfinite(supply)) and numpy.all(numpy.isfinite(current))):
        raise measure.MeasurementError("the supply sweep holds NaN or infinite points")
    if numpy.any(numpy.diff(supply) <= 0):
        raise measure.MeasurementError("the supply sweep must rise")
    if numpy.any(current <= 0):
        raise measure.MeasurementError("the reference carries no current at a point of the sweep")
    if supply[-1] - supply[0] < change_v * (1 - 1e-6):
        raise measure.MeasurementError("the supply sweep is narrower than the change")
    worst = 0.0
    for low in supply[supply <= supply[-1] - change_v * (1 - 1e-6)]:
        first = numpy.interp(low, supply, current)
        second = numpy.interp(low + change_v, supply, current)
        worst = max(worst, abs(second - first) / ((first + second) / 2))
    return 100.0 * worst


def settle_time(time_s, current_a, settled_a, start_s, share=SETTLED_SHARE):
    """Time from start_s until the current stays within share of settled_a.

    The run must end inside the band, and a current that never left it
    settles at start_s.
    """
    time = numpy.asarray(time_s, dtype=float)
    current = numpy.asarray(current_a, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise measure.MeasurementError("the power-up run needs matched samples")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(current))):
        raise measure.MeasurementError("the power-up run holds NaN or infinite samples")
    if numpy.any(numpy.diff(time) < 0):
        raise measure.MeasurementError("the power-up run's time runs backwards")
    if not settled_a > 0:
        raise measure.MeasurementError("the settled current must be positive")
    if not time[0] <= start_s <= time[-1]:
        raise measure.MeasurementError("the ramp ends outside the run")
    distance = numpy.abs(current / settled_a - 1)
    outside = distance > share
    if outside[-1]:
        raise measure.MeasurementError(
            f"the mirrored current ends {100 * (current[-1] / settled_a - 1):+.2f} % off its settled value")
    if not outside.any():
        return 0.0
    last = int(numpy.nonzero(outside)[0][-1])
    # into the band between the last sample outside it and the next
    part = (distance[last] - share) / (distance[last] - distance[last + 1])
    crossing = time[last] + part * (time[last + 1] - time[last])
    return max(0.0, float(crossing) - start_s)


def started(current_a, settled_a, share=STARTED_SHARE):
    """True once the run's last current has left the zero-current state."""
    current = numpy.asarray(current_a, dtype=float)
    if current.size == 0 or not numpy.all(numpy.isfinite(current)):
        raise measure.MeasurementError("the power-up run holds no usable samples")
    return bool(current[-1] >= share * settled_a)


def temperature_change(temperature_c, current_a):
    """Change of current from the coldest to the hottest point, in % of the current at 25 C."""
    temperature = numpy.asarray(temperature_c, dtype=float)
    current = numpy.asarray(current_a, dtype=float)
    if temperature.size < 2 or temperature.shape != current.shape:
        raise measure.MeasurementError("the temperature sweep needs matched points")
    if numpy.any(numpy.diff(temperature) <= 0) or not temperature[0] <= 25 <= temperature[-1]:
        raise measure.MeasurementError("the temperature sweep must rise through 25 C")
    if numpy.any(current <= 0) or not numpy.all(numpy.isfinite(current)):
        raise measure.MeasurementError("the temperature sweep holds a current that is not positive")
    return 100.0 * (current[-1] - current[0]) / numpy.interp(25.0, temperature, current)


def fraction_curve(time_s, current_a, settled_a, start_s, points=CURVE_POINTS):
    """The mirrored current as a fraction of its settled value from start_s on, evenly sampled."""
    time = numpy.asarray(time_s, dtype=float)
    current = numpy.asarray(current_a, dtype=float)
    after = numpy.linspace(0.0, time[-1] - start_s, points)
    return after, numpy.interp(start_s + after, time, current) / settled_a


# ---------------------------------------------------------------- decks
def reference_lines(seed=None, corner=None):
    """The reference, flattened with the draw's threshold offsets when a seed is given."""
    if seed is None:
        return "xreference vdd 0 bias_n bias_reference\n"
    files = spice.netlist_files(["bias_reference"])
    return netlist.flat_instance(files, "bias_reference", "xreference", ["vdd", "0", "bias_n"], seed=seed)


def loads():
    return (f"vmirror vdd mirror 0\n"
            f"Nmirror mirror bias_n 0 0 nmos_lvt l=20n nfin={MIRROR_FINS}\n"
            f"Nload 0 bias_n 0 0 nmos_lvt l=20n nfin={LOAD_FINS}\n")


def guesses(corner=None):
    vdd = spice.supply(corner)
    return (".nodeset v(xreference.diode)=0.2 v(xreference.ratio)=0.2 v(xreference.start)=0 "
            f"v(xreference.gate_p)={vdd - 0.23:.3f} v(xreference.gate_filtered)={vdd - 0.23:.3f}\n")


def copy_current(seed=None):
    """The vector of Rcopy's current: ngspice names a subcircuit's device by its path, a flat one as written."""
    return "@r.xreference.rcopy[i]" if seed is None else "@rxreference.rcopy[i]"


def sweep_deck(seed=None, corner=None):
    """The corner's temperature swept at its supply, then its supply swept from 0.665 to 0.735 V."""
    current = copy_current(seed)
    return f"""* reference bench, supply and temperature
{spice.header(corner)}{spice.cells(["bias_reference"], corner)}
vsupply vdd 0 {{vdd}}
{reference_lines(seed, corner)}{loads()}{guesses(corner)}
.control
save {current} i(vmirror)
dc temp {TEMPERATURES_C[0]} {TEMPERATURES_C[-1]} 5
wrdata temperature.txt {current} i(vmirror)
save {current} i(vmirror)
dc vsupply {SUPPLY_LOW_V} {SUPPLY_HIGH_V} {SUPPLY_STEP_V}
wrdata supply.txt {current} i(vmirror)
.endc
.end
"""


def power_up_deck(ramp_ns, seed=None, corner=None):
    """Power-up with the supply ramped from 0 V in ramp_ns, every node starting at 0 V."""
    stop_ns = ramp_ns + AFTER_RAMP_NS
    return f"""* reference bench, power-up in {ramp_ns:g} ns
{spice.header(corner)}{spice.cells(["bias_reference"], corner)}
vsupply vdd 0 pwl(0 0 {ramp_ns:g}n {{vdd}})
{reference_lines(seed, corner)}{loads()}
.control
tran 1p {stop_ns:g}n 0 {MAX_STEP_NS:g}n uic
wrdata power_up.txt i(vmirror)
.endc
.end
"""


# ---------------------------------------------------------------- runs
def read_pairs(path, names):
    data = numpy.loadtxt(path, ndmin=2)
    if data.ndim != 2 or data.shape[1] != 2 * len(names) or data.shape[0] < 2:
        raise BenchError(f"{path}: unreadable sweep of shape {data.shape}")
    table = {"x": data[:, 0]}
    for index, name in enumerate(names):
        table[name] = data[:, 2 * index + 1]
    return table


def sweep(folder, seed=None, corner=None):
    folder = pathlib.Path(folder)
    spice.run(sweep_deck(seed, corner), folder, "sweep")
    vdd = spice.supply(corner)
    temperature = read_pairs(folder / "temperature.txt", ["reference", "mirror"])
    supply = read_pairs(folder / "supply.txt", ["reference", "mirror"])
    reference, mirror = numpy.abs(supply["reference"]), numpy.abs(supply["mirror"])
    sensitivity = supply_sensitivity(supply["x"], reference)
    points = [float(numpy.interp(value, temperature["x"], numpy.abs(temperature["reference"])))
              for value in TEMPERATURES_C]
    return dict(reference_ua=1e6 * float(numpy.interp(vdd, supply["x"], reference)),
                mirror_ua=1e6 * float(numpy.interp(vdd, supply["x"], mirror)),
                sensitivity_pct=sensitivity,
                mirror_sensitivity_pct=supply_sensitivity(supply["x"], mirror),
                temperature_ua=[1e6 * value for value in points],
                temperature_change_pct=temperature_change(temperature["x"], numpy.abs(temperature["reference"])))


def power_up(folder, ramp_ns, settled_ua, seed=None, corner=None):
    folder = pathlib.Path(folder)
    spice.run(power_up_deck(ramp_ns, seed, corner), folder, "power_up", settled_reference=False)
    table = spice.read_columns(folder / "power_up.txt", ["mirror"])
    current = numpy.abs(table["mirror"])
    settled = settled_ua * 1e-6
    result = dict(ramp_ns=ramp_ns, started=started(current, settled))
    if result["started"]:
        result["settle_ns"] = 1e9 * settle_time(table["time"], current, settled, ramp_ns * 1e-9)
        if ramp_ns == FAST_RAMP_NS and seed is None:
            after, fraction = fraction_curve(table["time"], current, settled, ramp_ns * 1e-9)
            result["curve"] = dict(time_ps=[1e12 * value for value in after], fraction=fraction.tolist())
    return result


def draw(folder, seed=None, corner=None, ramps=(FAST_RAMP_NS, SLOW_RAMP_NS)):
    """Sweeps and power-up runs of one draw, or of the reference without mismatch."""
    folder = pathlib.Path(folder)
    figures = sweep(folder / "sweep", seed, corner)
    figures["seed"] = seed
    figures["power_up"] = [power_up(folder / f"power_up_{ramp:g}", ramp, figures["mirror_ua"], seed, corner)
                           for ramp in ramps]
    return figures


def characterise(folder, corner=None):
    """The reference's settling after a fast power-up, as the model takes it."""
    figures = power_up(pathlib.Path(folder) / "power_up", FAST_RAMP_NS,
                       sweep(pathlib.Path(folder) / "sweep", None, corner)["mirror_ua"], None, corner)
    if not figures["started"]:
        raise BenchError("the reference stays in its zero-current state after power-up")
    return dict(figures["curve"], settle_ns=figures["settle_ns"])


def summary(draws):
    worst = max(draws, key=lambda entry: entry["sensitivity_pct"])
    currents = numpy.array([entry["reference_ua"] for entry in draws if entry["seed"] is not None])
    mirrors = numpy.array([entry["mirror_ua"] for entry in draws if entry["seed"] is not None])
    runs = [(entry["seed"], run) for entry in draws for run in entry["power_up"]]
    stuck = [(seed, run["ramp_ns"]) for seed, run in runs if not run["started"]]
    slowest = max((run["settle_ns"] for _, run in runs if run["started"]), default=float("nan"))
    return dict(sensitivity_pct=worst["sensitivity_pct"], sensitivity_seed=worst["seed"],
                current_sigma_pct=100 * float(currents.std(ddof=1) / currents.mean()) if currents.size > 1 else None,
                mirror_sigma_pct=100 * float(mirrors.std(ddof=1) / mirrors.mean()) if mirrors.size > 1 else None,
                stuck=stuck, settle_ns=slowest)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="design corner when run outside signoff")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/reference"))
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="mismatch draws besides the nominal")
    args = parser.parse_args(argv)
    spice.report_cpu()
    folder = pathlib.Path(args.folder)
    seeds = [None] + list(SEEDS[:args.seeds])
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(draw, folder / ("nominal" if seed is None else f"seed_{seed}"), seed, args.corner)
                for seed in seeds]
        draws = [job.result() for job in jobs]

    for entry in draws:
        name = "nominal" if entry["seed"] is None else f"seed {entry['seed']}"
        runs = ", ".join(f"{run['ramp_ns']:g} ns ramp " + (f"settles in {run['settle_ns']:.0f} ns"
                                                          if run["started"] else "stays off")
                         for run in entry["power_up"])
        print(f"{name}: {entry['reference_ua']:.2f} uA, {entry['sensitivity_pct']:.4f} % for 10 mV, "
              f"mirror {entry['mirror_ua']:.2f} uA; {runs}")
    nominal = draws[0]
    totals = summary(draws)
    cold, room, hot = nominal["temperature_ua"]
    print(f"reference current {cold:.2f} / {room:.2f} / {hot:.2f} uA at -40 / 25 / 125 C "
          f"({nominal['temperature_change_pct']:+.1f} % of the 25 C current)")
    print(f"reference_ua = {nominal['reference_ua']:.3f}")
    print(f"mirror_ua = {nominal['mirror_ua']:.3f}")
    print(f"sensitivity_pct = {totals['sensitivity_pct']:.4f}")
    print(f"mirror_sensitivity_pct = {nominal['mirror_sensitivity_pct']:.4f}")
    print(f"temperature_change_pct = {nominal['temperature_change_pct']:.2f}")
    if totals["current_sigma_pct"] is not None:
        print(f"current_sigma_pct = {totals['current_sigma_pct']:.2f}")
        print(f"mirror_sigma_pct = {totals['mirror_sigma_pct']:.2f}")
    print(f"settle_ns = {totals['settle_ns']:.0f}")
    (folder / "reference.json").write_text(json.dumps(dict(totals, draws=draws), indent=1))
    if totals["stuck"]:
        sys.exit(f"the reference stays off: {totals['stuck']}")


if __name__ == "__main__":
    main()

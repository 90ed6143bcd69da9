#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ripple.py    tap 8 jitter under 50 MHz supply ripple
# ----------------------------------------------------------------------------
"""Ripple bench: the locked transistor loop with 10 mV of 50 MHz on vdd."""

import argparse
import json
import os
import pathlib
import sys
import time

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import line
import macro
import measure
import slots
import spice

# ---------------------------------------------------------------- settings
RIPPLE_MV       = 10.0       # amplitude at the vdd pin, 20 mV peak to peak
SOURCE_MV       = 10.025     # the macro's current takes 0.25 % across the grid
PIN_TOLERANCE   = 0.02
RIPPLE_MHZ      = 50.0
RIPPLE_PERIODS  = 3
GRID_OHM        = 0.2        # package and grid to the macro
GRID_PH         = 20.0
DECOUPLING_PF   = 200.0      # grid decoupling beside the macro
SUPPLY_RAMP_PS  = 500.0
LEAD_IN_NS      = 6.0        # pump enabled at 5 ns, ripple from 6 ns
LARGEST_STEP_PS = 2.0
BANDS           = {"tt": 1, "ss": 0, "ff": 2}                # the loop bench's bands at 5 GHz
# The lock points that the tuning runs found on the schematic (0.44683, 0.3850 and 0.4653 V
# at tt, ss and ff). At tt the lead-in of a run from 0.44683 V read 200.235 ps against the
# tuning run's 200.22 ps (7acb231, cores 0 and 1), so the first run needs no tuning run.
LOCK_GUESS      = {"tt": 0.63833, "ss": 0.5789, "ff": 0.6331}  # share of vdd
SLOPE_GUESS     = -0.3       # ps a mV, only for the first secant step
TUNING_CYCLES   = 20
AGREEMENT_PS    = 0.5
TUNING_RUNS     = 5
SAMPLE_PS       = 5.0        # uniform grid for the pin voltage fit

RIPPLE_COLUMNS = ["clk_p", "clk_n", "ref", "tap8", "det_clk", "decision", "vctrl", "vdd", "current"]


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- ripple fit
def harmonic_fit(times, values, start, frequency):
    """Least-squares constant, drift, fundamental and second harmonic, with time from start."""
    elapsed = times - start
    phase = 2 * numpy.pi * frequency * elapsed
    basis = numpy.column_stack([numpy.ones_like(elapsed), elapsed, numpy.cos(phase), numpy.sin(phase),
                                numpy.cos(2 * phase), numpy.sin(2 * phase)])
    coefficients, *_ = numpy.linalg.lstsq(basis, values, rcond=None)
    return coefficients, values - basis @ coefficients


def periodic_part(coefficients, frequency, points=2000):
    """The fitted fundamental and second harmonic over one period."""
    phase = numpy.linspace(0, 2 * numpy.pi, points, endpoint=False)
    return (coefficients[2] * numpy.cos(phase) + coefficients[3] * numpy.sin(phase)
            + coefficients[4] * numpy.cos(2 * phase) + coefficients[5] * numpy.sin(2 * phase))


def window_samples(times, values, start, frequency, periods, largest_gap):
    """Samples inside the ripple periods, which the samples must cover without a gap."""
    times = numpy.asarray(times, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape:
        raise measure.MeasurementError("times and values must be equal one-dimensional arrays")
    if not numpy.all(numpy.isfinite(times)) or not numpy.all(numpy.isfinite(values)):
        raise measure.MeasurementError("the series holds NaN or infinite values")
    if not frequency > 0 or periods < 1:
        raise measure.MeasurementError("the ripple needs a positive frequency and a whole period")
    stop = start + periods / frequency
    inside = (times >= start) & (times < stop)
    times, values = times[inside], values[inside]
    if times.size < 6 or numpy.any(numpy.diff(times) <= 0):
        raise measure.MeasurementError(f"fewer than {periods} whole ripple periods of samples")
    gaps = numpy.diff(numpy.concatenate(([start], times, [stop])))
    if numpy.max(gaps) > largest_gap:
        raise measure.MeasurementError(
            f"fewer than {periods} whole ripple periods of samples: a gap of {numpy.max(gaps) * 1e9:.2f} ns")
    return times, values


def ripple_jitter(times, errors, start, frequency=RIPPLE_MHZ * 1e6, periods=RIPPLE_PERIODS, largest_gap=None):
    """Peak-to-peak of the ripple's periodic part in an edge error series.

    Times and errors are in seconds. The fit holds a constant and a linear
    drift beside the fundamental and second harmonic, so the loop's slow
    drift stays out of the figure. Its bang-bang dither stays in the
    residual, apart from the part that leaks into the harmonics.
    """
    if largest_gap is None:
        largest_gap = 0.05 / frequency
    times, errors = window_samples(times, errors, start, frequency, periods, largest_gap)
    coefficients, residual = harmonic_fit(times, errors, start, frequency)
    periodic = periodic_part(coefficients, frequency)
    return dict(dj_pp_ps=float(numpy.ptp(periodic)) * 1e12,
                constant_ps=float(coefficients[0]) * 1e12,
                drift_ps_per_ns=float(coefficients[1]) * 1e3,
                fundamental_ps=float(numpy.hypot(coefficients[2], coefficients[3])) * 1e12,
                second_ps=float(numpy.hypot(coefficients[4], coefficients[5])) * 1e12,
                residual_rms_ps=float(numpy.sqrt(numpy.mean(residual ** 2))) * 1e12,
                edges=int(times.size))


def pin_ripple(times, voltage, start, frequency=RIPPLE_MHZ * 1e6, periods=RIPPLE_PERIODS):
    """Mean and fundamental amplitude of the pin voltage over the ripple periods, in mV.

    The simulator's time points crowd at the clock edges, so the voltage is
    taken onto a uniform grid before the fit.
    """
    times, voltage = window_samples(times, voltage, start, frequency, periods, 0.05 / frequency)
    grid = numpy.arange(start, start + periods / frequency, SAMPLE_PS * 1e-12)
    uniform = numpy.interp(grid, times, voltage)
    coefficients, _ = harmonic_fit(grid, uniform, start, frequency)
    return dict(mean_mv=float(numpy.mean(uniform)) * 1e3,
                amplitude_mv=float(numpy.hypot(coefficients[2], coefficients[3])) * 1e3,
                ptp_mv=float(numpy.ptp(uniform)) * 1e3)


# ---------------------------------------------------------------- edge errors
def edge_errors(reference_rises, tap_rises, period_s, start):
    """Error of each tap rise after start against the reference edges, taken modulo the period.

    The errors lie within half a period of their circular mean, which lies
    within half a period of zero, so a series near the wrap stays whole.
    Every tap interval after start must lie within a quarter period of the
    period, or the clock counts as lost.
    """
    reference = numpy.asarray(reference_rises, dtype=float)
    taps = numpy.asarray(tap_rises, dtype=float)
    if not period_s > 0:
        raise measure.MeasurementError("period must be positive")
    taps = taps[taps >= start]
    if taps.size < 2:
        raise measure.MeasurementError("the tap lost its clock: fewer than two edges")
    intervals = numpy.diff(taps)
    if numpy.any(numpy.abs(intervals - period_s) > period_s / 4):
        worst = intervals[numpy.argmax(numpy.abs(intervals - period_s))]
        raise measure.MeasurementError(f"the tap lost its clock: an interval of {worst * 1e12:.1f} ps")
    index = numpy.searchsorted(reference, taps, side="right") - 1
    if numpy.any(index < 0):
        raise measure.MeasurementError("a tap edge has no reference edge before it")
    if numpy.any(taps - reference[index] > 1.25 * period_s):
        raise measure.MeasurementError("the reference lost its clock")
    offsets = numpy.mod(taps - reference[index], period_s)
    centre = numpy.angle(numpy.mean(numpy.exp(2j * numpy.pi * offsets / period_s))) * period_s / (2 * numpy.pi)
    errors = centre + numpy.mod(offsets - centre + period_s / 2, period_s) - period_s / 2
    return taps, errors


def differential_rises(time, positive, negative):
    return measure.crossings(time, numpy.asarray(positive) - numpy.asarray(negative), 0.0, "rise")


def ripple_figures(table, vdd, start):
    """Jitter of tap 8 against the input clock and against ref, and the ripple at the pin."""
    time_axis = table["time"]
    period = macro.PERIOD_PS * 1e-12
    clock = differential_rises(time_axis, table["clk_p"], table["clk_n"])

    # tap edges at half the pin's own supply, which the lanes' samplers share
    tap8 = measure.crossings(time_axis, table["tap8"] - table["vdd"] / 2, 0.0, "rise")
    ref = measure.crossings(time_axis, table["ref"] - table["vdd"] / 2, 0.0, "rise")
    clock_times, clock_errors = edge_errors(clock, tap8, period, start)
    ref_times, ref_errors = edge_errors(ref, tap8, period, start)
    figures = dict(input=ripple_jitter(clock_times, clock_errors, start),
                   ref=ripple_jitter(ref_times, ref_errors, start),
                   pin=pin_ripple(time_axis, table["vdd"], start))

    edges, values = macro.decisions(table, vdd)
    inside = edges >= start
    figures["decisions"] = values[inside].tolist()
    return figures


# ---------------------------------------------------------------- decks
def ripple_deck(band, vctrl, vbp, stop_ns, step_ps, ripple_start_ns, ripple_mv=SOURCE_MV, code=macro.TRIM_MIDDLE):
    """The whole macro in closed loop, its vdd pin fed through the grid."""
    body = macro.flat("mackerel_phase", "xdut", macro.TOP_PORTS)
    enable_ps = macro.ENABLE_NS * 1000
    controls = spice.clock_source("clk", macro.PERIOD_PS)
    controls += macro.logic_level("band0", band & 1) + macro.logic_level("band1", band >> 1)
    controls += macro.logic_level("autozero", 0) + macro.trim_levels(code)
    controls += macro.logic_level("coarse", 0) + macro.logic_level("vctrl_reset", 0)
    controls += f"venable enable_source 0 pwl(0 0 {enable_ps:.1f}p 0 {enable_ps + 20:.1f}p {{vdd}})\n"
    return f"""* ripple bench, band {band}, trim {code}, vctrl {vctrl:.4f} V
{spice.header()}{spice.cells(['tap_load'])}
* supply and grid
* Without the grid decoupling the grid's inductance would ring with the
* macro's own capacitance at tens of GHz, and 200 pF leaves 50 MHz untouched.
* The supply ramps over more than the grid's ring period, so vdd does not
* overshoot at power-up.
vsupply supply_dc 0 pwl(0 0 {SUPPLY_RAMP_PS:.1f}p {{vdd}})
vripple supply_source supply_dc sin(0 {ripple_mv * 1e-3:.6f} {RIPPLE_MHZ * 1e6:.6e} {ripple_start_ns * 1e-9:.6e})
rgrid supply_source grid {{{GRID_OHM}*res_scale}}
lgrid grid vdd {GRID_PH}p
cdecoupling vdd 0 {{{DECOUPLING_PF}p*cap_scale}}

* clock and controls
{controls}renable enable_source pump_enable 1k

{macro.tap_loads()}{body}
.ic v(vctrl)={vctrl:.5f} v(xdut.vbp)={vbp:.4f}
.control
tran 1p {stop_ns * 1000:.1f}p 0 {step_ps:g}p uic
wrdata ripple.txt v(clk_p) v(clk_n) v(xdut.ref) v(tap8) v(det_clk) v(decision) v(vctrl) v(vdd) i(vsupply)
.endc
.end
"""


# ---------------------------------------------------------------- supply sensitivity
PATH_NODES = [("input", "clk_p", "clk_n"), ("receiver", "line_p", "line_n"),
              ("stage 0", "xdut.xline.s0_p", "xdut.xline.s0_n"), ("stages 1 to 8", "xdut.xline.s8_p", "xdut.xline.s8_n"),
              ("buffer 0", "ref", None), ("buffer 8", "tap8", None)]
PATH_FROM = {"receiver": "input", "stage 0": "receiver", "stages 1 to 8": "stage 0", "buffer 0": "stage 0",
             "buffer 8": "stages 1 to 8"}


def offset_deck(band, vctrl, vbp, offset_mv):
    """The tuning deck with vdd moved by offset_mv, recording every point of the clock path."""
    deck = macro.tuning_deck(band, vctrl, vbp, TUNING_CYCLES)
    supply = "vsupply vdd 0 pwl(0 0 50p {vdd})"
    probes = " ".join(f"v({node})" + (f" v({negative})" if negative else "") for _, node, negative in PATH_NODES)
    lines = deck.splitlines()
    written = [index for index, text in enumerate(lines) if text.startswith("wrdata ")]
    if supply not in lines or len(written) != 1:
        raise BenchError("the tuning deck has no supply line or wrdata line to replace")
    lines[lines.index(supply)] = f"vsupply vdd 0 pwl(0 0 50p {{vdd+{offset_mv * 1e-3:.6f}}})"
    lines[written[0]] = f"wrdata path.txt {probes}"
    return "\n".join(lines) + "\n"


def path_times(table, supply_v, start):
    """Mean crossing of every point of the clock path, modulo the period, against the input.

    The taps are read at half the supply that the deck applies.
    """
    period = macro.PERIOD_PS * 1e-12
    clock = differential_rises(table["time"], table["clk_p"], table["clk_n"])
    times = {}
    for name, node, negative in PATH_NODES:
        if negative:
            rises = differential_rises(table["time"], table[node], table[negative])
        else:
            rises = measure.crossings(table["time"], table[node], supply_v / 2, "rise")
        _, errors = edge_errors(clock, rises[-macro.SETTLED_EDGES:], period, start)
        times[name] = float(numpy.mean(errors))
    return times


def block_shifts(low, high, period_s):
    """Change of each block's delay from low to high path times, in ps.

    Each change is kept within half a period, because the times are read
    modulo the period.
    """
    shifts = {}
    for name, before in PATH_FROM.items():
        change = (high[name] - high[before]) - (low[name] - low[before])
        shifts[name] = float(numpy.mod(change + period_s / 2, period_s) - period_s / 2) * 1e12
    shifts["input to tap 8"] = sum(shifts[name] for name in ("receiver", "stage 0", "stages 1 to 8", "buffer 8"))
    shifts["ref to tap 8"] = shifts["stages 1 to 8"] + shifts["buffer 8"] - shifts["buffer 0"]
    return shifts


def sensitivity(folder, band, vctrl, log, timer):
    """Delay of each block of the clock path against a static vdd step of twice the ripple amplitude."""
    vdd = spice.supply()
    vbp = macro.BIAS.vbp(vctrl)
    columns = [column for _, node, negative in PATH_NODES for column in ([node, negative] if negative else [node])]
    times = {}
    for offset in (-RIPPLE_MV, RIPPLE_MV):
        run = pathlib.Path(folder) / f"offset_{offset:+.0f}mv"
        timer.run("sensitivity", offset_deck(band, vctrl, vbp, offset), run, "path")
        table = spice.read_columns(run / "path.txt", columns)
        times[offset] = path_times(table, vdd + offset * 1e-3, macro.TUNING_START_PS * 1e-12)
    shifts = block_shifts(times[-RIPPLE_MV], times[RIPPLE_MV], macro.PERIOD_PS * 1e-12)
    log.append(f"delay change for a static vdd step of {2 * RIPPLE_MV:.0f} mV at vctrl {vctrl:.4f} V:")
    for name, shift in shifts.items():
        log.append(f"  {name:<16} {shift:+7.3f} ps")
    return shifts


# ---------------------------------------------------------------- lock point
def lock_point(folder, band, log, timer):
    """vctrl at which the line delays the period, by a secant on short tuning runs."""
    vdd = spice.supply()
    low, high = (share * vdd for share in line.VCTRL_WINDOW)
    vctrl = LOCK_GUESS[spice.corner_name()] * vdd
    points = []
    for attempt in range(TUNING_RUNS):
        run = pathlib.Path(folder) / f"point_{attempt}"
        if points:
            nearest = min(points, key=lambda p: abs(p["vctrl"] - vctrl))
            point = macro.tune(run, band, vctrl, timer, seed=nearest)
        else:
            point = macro.tune(run, band, vctrl, timer, cycles=TUNING_CYCLES)
            point["state"] = str(run / "state.ic")
        points.append(point)
        log.append(f"tuning band {band}: vctrl {vctrl:.4f} V gives {point['delay_ps']:.2f} ps")
        error = point["delay_ps"] - macro.PERIOD_PS
        if abs(error) < AGREEMENT_PS:
            return point

        # secant through the two points nearest the period
        if len(points) == 1:
            slope = SLOPE_GUESS * 1000
        else:
            first, second = sorted(points, key=lambda p: abs(p["delay_ps"] - macro.PERIOD_PS))[:2]
            slope = (second["delay_ps"] - first["delay_ps"]) / (second["vctrl"] - first["vctrl"])
        if not slope < 0:
            raise BenchError(f"band {band}: the delay does not fall with vctrl near {vctrl:.4f} V")
        guess = min(max(vctrl - error / slope, low), high)
        if abs(guess - vctrl) < 1e-5:
            raise BenchError(f"band {band}: the period lies outside the usable vctrl window")
        vctrl = guess
    raise BenchError(f"band {band}: vctrl for {macro.PERIOD_PS} ps not found in {TUNING_RUNS} tuning runs")


# ---------------------------------------------------------------- lead-in
def lead_in_delay(table, enable_ns=macro.ENABLE_NS):
    """Delay from ref to tap 8 on the last settled edges before the pump starts, in ps.

    Until the pump starts, vctrl rests where the deck set it, so this is the
    line's delay at that vctrl on the whole macro. Each edge pair must end
    before the pump starts.
    """
    time_axis = table["time"]
    period = macro.PERIOD_PS * 1e-12
    half = numpy.asarray(table["vdd"]) / 2
    ref = measure.crossings(time_axis, table["ref"] - half, 0.0, "rise")
    tap8 = measure.crossings(time_axis, table["tap8"] - half, 0.0, "rise")
    reference = ref[ref + 1.5 * period < enable_ns * 1e-9]
    return macro.absolute_delay(reference, tap8, period, period) * 1e12


def ripple_run(folder, band, vctrl, args, log, timer):
    """The lead-in and exactly the ripple periods, with the ripple figures and the lead-in's delay."""
    vdd = spice.supply()
    with spice.metered(lambda seconds: timer.add("bias", seconds)):
        vbp = macro.BIAS.vbp(vctrl)
    stop_ns = LEAD_IN_NS + RIPPLE_PERIODS * 1e3 / RIPPLE_MHZ + 0.2
    log.append(f"ripple run: band {band}, vctrl {vctrl:.4f} V, {LEAD_IN_NS} ns lead-in, "
               f"{RIPPLE_PERIODS} periods of {args.ripple} mV at {RIPPLE_MHZ} MHz, {args.step} ps step")
    deck = ripple_deck(band, vctrl, vbp, stop_ns, args.step, LEAD_IN_NS, args.ripple)
    timer.run("ripple", deck, folder, "ripple")
    table = spice.read_columns(pathlib.Path(folder) / "ripple.txt", RIPPLE_COLUMNS)
    delay = lead_in_delay(table)
    log.append(f"lead-in: the line delays {delay:.2f} ps before the pump starts")
    return ripple_figures(table, vdd, LEAD_IN_NS * 1e-9), delay


# ---------------------------------------------------------------- bench
def report(folder, result, log, timer, failure=None):
    for name, seconds in timer.seconds.items():
        log.append(f"cpu {name}: {seconds:.0f} s")
    log.append(f"cpu total: {sum(timer.seconds.values()):.0f} s")
    if failure:
        log.append(f"FAIL: {failure}")
    result.update(log=log, cpu_seconds=timer.seconds)
    (pathlib.Path(folder) / "ripple.json").write_text(json.dumps(result, indent=1))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--step", type=float, default=LARGEST_STEP_PS, help="largest time step in ps")
    parser.add_argument("--ripple", type=float, default=SOURCE_MV, help="ripple amplitude at the source in mV")
    parser.add_argument("--sensitivity", action="store_true",
                        help="block delays at vdd plus and minus the ripple amplitude instead of the ripple run")
    args = parser.parse_args(argv)
    spice.report_cpu()
    slots.PRIORITY = slots.CHAIN
    corner = spice.corner_name()
    folder = pathlib.Path(args.folder or f"build/ripple/{corner}")
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spice.supply()
    log = macro.Log()
    timer = macro.Timer(written=True)
    started = time.time()
    result = dict(corner=corner)

    # The macro draws no mismatch, so the comparator balances at mid-scale trim
    # and the loop starts in lock without an auto-zero search.
    macro.SEED = None
    macro.BIAS.folder = folder / "bias"
    log.append(f"corner {corner}, no mismatch, trim {macro.TRIM_MIDDLE}")

    try:
        if corner not in BANDS:
            raise BenchError(f"no band is set for corner {corner}")
        band = BANDS[corner]
        if args.sensitivity:
            with spice.metered(lambda seconds: timer.add("bias", seconds)):
                point = lock_point(folder / "tuning", band, log, timer)
            result["sensitivity_ps"] = sensitivity(folder / "sensitivity", band, point["vctrl"], log, timer)
            report(folder, result, log, timer)
            return

        # The first run starts at the corner's lock guess, and its lead-in checks the
        # start in lock. Only a run whose lead-in misses is repeated at a tuned vctrl.
        point = dict(vctrl=LOCK_GUESS[corner] * vdd)
        figures, point["lead_in_ps"] = ripple_run(folder / "ripple", band, point["vctrl"], args, log, timer)
        if abs(point["lead_in_ps"] - macro.PERIOD_PS) >= AGREEMENT_PS:
            with spice.metered(lambda seconds: timer.add("bias", seconds)):
                point = lock_point(folder / "tuning", band, log, timer)
            figures, point["lead_in_ps"] = ripple_run(folder / "tuned", band, point["vctrl"], args, log, timer)
            if abs(point["lead_in_ps"] - macro.PERIOD_PS) >= AGREEMENT_PS:
                raise BenchError(f"the line delays {point['lead_in_ps']:.2f} ps in the lead-in at the tuned "
                                 f"vctrl {point['vctrl']:.4f} V, so the loop does not start in lock")
        wanted = RIPPLE_MV * args.ripple / SOURCE_MV
        if abs(figures["pin"]["amplitude_mv"] - wanted) > PIN_TOLERANCE * RIPPLE_MV:
            raise BenchError(f"the vdd pin carries {figures['pin']['amplitude_mv']:.3f} mV of ripple, "
                             f"not {wanted:.3f} mV")
    except (BenchError, ValueError, OSError, spice.SimulationError) as error:
        report(folder, result, log, timer, str(error))
        sys.exit(1)

    # notes, then the figure
    clock, ref, pin = figures["input"], figures["ref"], figures["pin"]
    values = figures["decisions"]
    log.append(f"tap 8 against the input clock: {clock['edges']} edges, drift {clock['drift_ps_per_ns']:+.4f} ps/ns, "
               f"fundamental {clock['fundamental_ps']:.3f} ps, second harmonic {clock['second_ps']:.3f} ps, "
               f"residual {clock['residual_rms_ps']:.3f} ps rms")
    log.append(f"tap 8 against ref: {ref['dj_pp_ps']:.3f} ps peak to peak, static error {ref['constant_ps']:+.3f} ps, "
               f"drift {ref['drift_ps_per_ns']:+.4f} ps/ns, residual {ref['residual_rms_ps']:.3f} ps rms")
    log.append(f"vdd pin: {pin['amplitude_mv']:.3f} mV amplitude at {RIPPLE_MHZ} MHz, mean {pin['mean_mv']:.2f} mV, "
               f"{pin['ptp_mv']:.2f} mV peak to peak")
    log.append(f"decisions in the ripple periods: {sum(values)} of {len(values)} ask for more delay")
    result.update(figures=figures, band=band, lock=point, dj_pp_ps=clock["dj_pp_ps"],
                  wall_seconds=time.time() - started)
    report(folder, result, log, timer)
    print(f"dj_pp_ps = {clock['dj_pp_ps']:.4f}")


if __name__ == "__main__":
    main()

# ----------------------------------------------------------------------------
# fit.py    model parameters from the block benches
# ----------------------------------------------------------------------------
import json
import math
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy

from . import blocks
from .blocks import ModelError

ROOT = pathlib.Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------- line points
# Each pair of points runs at the period of its expected delay. The delay at
# one vctrl depends on the period: band 1 at 0.76 of vdd reads 209.0 ps at a
# 295 ps period and 194.1 ps at 209 ps (line_curve, tt, schematic).
CURVE_POINTS = 6
GROUP_POINTS = 2
WORKERS      = 16       # a thread for each line run and bench, which wait for their simulator slots

# Expected delays in ps of each band at the low and high vctrl shares, near the line
# bench's locked delays at each corner, which set the periods of the points
EXPECTED_DELAY_PS = {
    "tt": {0: (204, 130), 1: (292, 173), 2: (402, 243), 3: (535, 328)},
    "ss": {0: (208, 153), 1: (284, 191), 2: (399, 269), 3: (533, 376)},
    "ff": {0: (185, 106), 1: (263, 145), 2: (361, 196), 3: (475, 262)},
}

# ---------------------------------------------------------------- design values
# The mixer filter is an ideal 10 kOhm and 75 fF, so its time constant follows
# the corner's scales exactly. TD and the reset switch have no block figures
# yet. TD takes the offset delay's tt design value at every corner, and the
# reset its 0.25 to 0.6 V in about 40 ns at ss, read as a time constant.
FILTER_PS       = 750.0
OFFSET_DELAY_PS = 35.0
RESET_PS        = 21500.0
REFERENCE_DUTY  = 0.5

DETECTOR_KEYS  = ("slope_mv_per_ps", "offset_mv", "trim_step_mv", "trim_codes_mv", "hysteresis_mv",
                  "noise_mv_rms", "decision_delay_ps")
PUMP_KEYS      = ("vctrl_v", "fine_up_mv", "fine_down_mv", "coarse_up_mv", "coarse_down_mv",
                  "fine_up_run_mv", "fine_down_run_mv", "coarse_up_run_mv", "coarse_down_run_mv",
                  "leak_mv_per_cycle", "reset_v")
STEP_KEYS      = ("fine_up_mv", "fine_down_mv", "coarse_up_mv", "coarse_down_mv",
                  "fine_up_run_mv", "fine_down_run_mv", "coarse_up_run_mv", "coarse_down_run_mv")
MONITOR_KEYS   = ("high_threshold_v", "high_sense", "low_threshold_v", "low_sense", "delay_ps")
REFERENCE_KEYS = ("time_ps", "fraction")

# The reference bench's power-up curve ends within 1 % of the settled current,
# and the model takes the current as settled after the curve.
SETTLED_SHARE  = 0.01


def _benches():
    folder = str(ROOT / "benches")
    if folder not in sys.path:
        sys.path.insert(0, folder)
    import detector
    import line
    import monitor
    import pump
    import reference
    import spice
    return line, detector, pump, monitor, reference, spice


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{name} must be a finite number, found {value!r}")
    return float(value)


def _numbers(values, name, length=None):
    if not isinstance(values, (list, tuple)):
        raise ModelError(f"{name} must be a list, found {type(values).__name__}")
    if length is not None and len(values) != length:
        raise ModelError(f"{name} needs {length} values, found {len(values)}")
    return [_number(value, f"{name}[{index}]") for index, value in enumerate(values)]


def _magnitudes(values, name):
    """Pump steps as positive magnitudes, whichever sign the bench reports them in."""
    if all(value > 0 for value in values):
        return values
    if all(value < 0 for value in values):
        return [-value for value in values]
    raise ModelError(f"{name} mixes signs or holds a zero: {values}")


# ---------------------------------------------------------------- checks
def check(params, bands=4):
    """Raises ModelError on a missing, garbled or inconsistent parameter set.

    bands is the number of line bands the set must hold, or None for one or
    more, as in the loop bench's set of the band that it locks in.
    """
    try:
        vdd = _number(params["vdd"], "vdd")
        line = params["line"]
        vctrl = _numbers(line["vctrl_v"], "line.vctrl_v")
        for band, delays in enumerate(line["delay_ps"]):
            blocks.LineCurve(vctrl, _numbers(delays, f"line.delay_ps[{band}]", len(vctrl)))
        if bands is not None and len(line["delay_ps"]) != bands:
            raise ModelError(f"the line needs {bands} bands, found {len(line['delay_ps'])}")
        if not line["delay_ps"]:
            raise ModelError("the line holds no band")

        detector = params["detector"]
        for key in DETECTOR_KEYS:
            if key != "trim_codes_mv":
                _number(detector[key], f"detector.{key}")
        codes = _numbers(detector["trim_codes_mv"], "detector.trim_codes_mv")
        if len(codes) not in (2, blocks.TRIM_CODES):
            raise ModelError(f"trim_codes_mv holds {len(codes)} values, not 128 or a line of 2")
        if detector["slope_mv_per_ps"] == 0:
            raise ModelError("the detector slope is zero")
        # The ramp reads the two thresholds in reverse order when they lie within its
        # step of each other, so a negative hysteresis is taken as none.
        detector["hysteresis_mv"] = max(detector["hysteresis_mv"], 0.0)
        for name in ("noise_mv_rms", "decision_delay_ps"):
            if detector[name] < 0:
                raise ModelError(f"detector.{name} is negative")
        sign = math.copysign(1.0, detector["slope_mv_per_ps"])
        shifts = [sign * blocks.trim_offset(code, detector) for code in range(blocks.TRIM_CODES)]
        if shifts[-1] >= shifts[0]:
            raise ModelError("a higher trim code must give more decisions to add delay")

        pump = params["pump"]
        points = _numbers(pump["vctrl_v"], "pump.vctrl_v")
        if len(points) < 1 or any(b <= a for a, b in zip(points, points[1:])):
            raise ModelError("pump.vctrl_v must rise")
        for key in STEP_KEYS:
            if any(value <= 0 for value in _numbers(pump[key], f"pump.{key}", len(points))):
                raise ModelError(f"pump.{key} must hold positive magnitudes")
        _numbers(pump["leak_mv_per_cycle"], "pump.leak_mv_per_cycle", len(points))
        _number(pump["reset_v"], "pump.reset_v")
        if _number(pump["reset_ps"], "pump.reset_ps") <= 0:
            raise ModelError("pump.reset_ps must be positive")

        monitor = params["monitor"]
        low = _number(monitor["low_threshold_v"], "monitor.low_threshold_v")
        high = _number(monitor["high_threshold_v"], "monitor.high_threshold_v")
        if not 0 < low < high < vdd:
            raise ModelError(f"monitor thresholds {low} and {high} V must lie in order between 0 and vdd")
        for name in ("high_sense", "low_sense"):
            if _number(monitor[name], f"monitor.{name}") not in (-1.0, 1.0):
                raise ModelError(f"monitor.{name} must be +1 or -1, found {monitor[name]}")
        if _number(monitor["delay_ps"], "monitor.delay_ps") < 0:
            raise ModelError("monitor.delay_ps is negative")

        mixer = params["mixer"]
        for key in ("offset_delay_ps", "filter_ps", "reference_duty"):
            if _number(mixer[key], f"mixer.{key}") <= 0:
                raise ModelError(f"mixer.{key} must be positive")
        if vdd <= 0:
            raise ModelError("vdd must be positive")

        reference = params["reference"]
        times = _numbers(reference["time_ps"], "reference.time_ps")
        fractions = _numbers(reference["fraction"], "reference.fraction", len(times))
        if len(times) < 2 or times[0] != 0 or any(b <= a for a, b in zip(times, times[1:])):
            raise ModelError("reference.time_ps must rise from 0 in two or more points")
        if any(value < 0 for value in fractions):
            raise ModelError("reference.fraction holds a negative current")
        if abs(fractions[-1] - 1) > SETTLED_SHARE:
            raise ModelError(f"reference.fraction ends at {fractions[-1]:.4f}, not settled within "
                             f"{100 * SETTLED_SHARE:g} %")
    except (KeyError, TypeError) as error:
        raise ModelError(f"parameter set is missing or garbles {error}") from error
    return params


def load(path):
    return check(json.loads(pathlib.Path(path).read_text()))


def save(params, path):
    pathlib.Path(path).write_text(json.dumps(check(params), indent=1) + "\n")


# ---------------------------------------------------------------- fit
def assemble(corner, vdd, scales, vctrl_v, delays, detector, pump, monitor, source, bands=4, reference=None):
    """Parameter set from block figures, with the pump steps as magnitudes.

    Without the reference bench's power-up curve the bias reference is taken
    as settled from the start, and the source says so.
    """
    settled = reference is None
    if settled:
        reference = dict(time_ps=[0.0, 1.0], fraction=[1.0, 1.0])
    if not isinstance(reference, dict):
        raise ModelError(f"the reference figures are a {type(reference).__name__}, not a mapping")
    missing = ([key for key in DETECTOR_KEYS if key not in detector] + [key for key in PUMP_KEYS if key not in pump]
               + [key for key in MONITOR_KEYS if key not in monitor]
               + [f"reference.{key}" for key in REFERENCE_KEYS if key not in reference])
    if missing:
        raise ModelError(f"block figures missing: {missing}")
    pump = dict(pump)
    for key in STEP_KEYS:
        pump[key] = _magnitudes(_numbers(pump[key], f"pump.{key}"), f"pump.{key}")
    offset_delay = detector.get("offset_delay_ps")
    if offset_delay is None:
        offset_delay = OFFSET_DELAY_PS
        source += f", TD the offset delay's design value of {OFFSET_DELAY_PS:g} ps"
    reset_ps = pump.get("reset_ps")
    if reset_ps is None:
        reset_ps = RESET_PS
        source += f", the vctrl reset time constant the charge pump's design value of {RESET_PS / 1000:g} ns"
    if settled:
        source += ", the bias reference settled from the start"
    detector = {key: detector[key] for key in DETECTOR_KEYS}
    mixer = dict(offset_delay_ps=offset_delay,
                 filter_ps=FILTER_PS * scales["res_scale"] * scales["cap_scale"],
                 reference_duty=REFERENCE_DUTY)
    params = dict(corner=corner, source=source, vdd=vdd,
                  line=dict(vctrl_v=list(vctrl_v), delay_ps=[list(row) for row in delays]),
                  detector=detector, pump=dict({key: pump[key] for key in PUMP_KEYS}, reset_ps=reset_ps),
                  monitor={key: monitor[key] for key in MONITOR_KEYS},
                  mixer=mixer, reference={key: reference[key] for key in REFERENCE_KEYS})
    return check(params, bands)


def start_blocks(pool, folder, corner=None):
    """Submits the line, detector, pump, monitor and reference block benches of one corner to pool.

    Each line run and each bench goes in on its own, so the pool should hold
    a thread for each. Returns the futures and what the fit needs besides.
    """
    line, detector, pump, monitor, reference, spice = _benches()
    folder = pathlib.Path(folder)
    name = corner or spice.corner_name()
    vdd = spice.supply(corner)
    shares = (line.VCTRL_HIGH_SHARE, line.VCTRL_LOW_SHARE)
    vctrl_v = list(numpy.linspace(shares[1], shares[0], CURVE_POINTS) * vdd)

    try:
        expected_ends = EXPECTED_DELAY_PS[spice.base_corner(name)]
    except KeyError as error:
        raise ModelError(f"no expected line delays at {name}") from error

    # the detector's chain of runs is the longest, so it goes in first
    runs = dict(name=name, vdd=vdd, vctrl_v=vctrl_v, scales=spice.corners()[name]["params"])
    runs["detector"] = pool.submit(detector.characterise, folder / "detector", corner, 7)
    runs["curves"] = [pool.submit(line.line_curve, band, vctrl_v, curve_periods(vctrl_v, expected_ends[band]),
                                  folder / f"line_{band}", corner)
                      for band in range(4)]
    runs["monitor"] = pool.submit(monitor.characterise, folder / "monitor", corner)
    runs["pump"] = pool.submit(pump.characterise, folder / "pump", corner)
    runs["reference"] = pool.submit(reference.characterise, folder / "reference", corner)
    return runs


def curve_periods(vctrl_v, ends):
    """Period of each point, the mean expected delay of its pair, from the delays at the two ends."""
    expected = numpy.interp(vctrl_v, (vctrl_v[0], vctrl_v[-1]), ends)
    periods = []
    for first in range(0, len(vctrl_v), GROUP_POINTS):
        group = expected[first:first + GROUP_POINTS]
        periods += [float(numpy.mean(group))] * len(group)
    return periods


def line_delays(runs):
    """Delay of each band at the fit's vctrl points, once its line runs have ended."""
    return [list(curve.result()) for curve in runs["curves"]]


def fit_blocks(runs):
    """The checked parameter set, once every block bench of start_blocks has ended."""
    delays = line_delays(runs)
    detector_figures, pump_figures, monitor_figures, reference_figures = (
        runs[key].result() for key in ("detector", "pump", "monitor", "reference"))
    source = (f"fitted at {runs['name']} from the line, detector, pump, monitor and reference block benches "
              f"(schematic), detector mismatch seed 7")
    return assemble(runs["name"], runs["vdd"], runs["scales"], runs["vctrl_v"], delays, detector_figures,
                    pump_figures, monitor_figures, source, reference=reference_figures)


def from_blocks(folder, corner=None):
    """Runs the line, detector, pump, monitor and reference block benches at one corner and fits the model."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return fit_blocks(start_blocks(pool, folder, corner))

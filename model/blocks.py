# ----------------------------------------------------------------------------
# blocks.py    line, mixers, comparator, pump and vctrl monitor
# ----------------------------------------------------------------------------
import math

import numpy

DIVIDE        = 16
PUMP_CYCLE_PS = 3200.0      # detector cycle at 5 GHz, the cycle the pump figures are given for
SLOPE_PS      = 200.0       # input period at which the detector slope is given
TRIM_CODES    = 128
TRIM_MIDDLE   = 64


class ModelError(ValueError):
    pass


# ---------------------------------------------------------------- line
class LineCurve:
    """Delay of one band against vctrl, a least-squares fit with straight ends."""

    def __init__(self, vctrl_v, delay_ps):
        vctrl = numpy.asarray(vctrl_v, dtype=float)
        delay = numpy.asarray(delay_ps, dtype=float)
        if vctrl.ndim != 1 or vctrl.shape != delay.shape or vctrl.size < 2:
            raise ModelError("a line curve needs two or more matched points")
        if not (numpy.all(numpy.isfinite(vctrl)) and numpy.all(numpy.isfinite(delay))):
            raise ModelError("a line curve holds NaN or infinite points")
        order = numpy.argsort(vctrl)
        vctrl, delay = vctrl[order], delay[order]
        if numpy.any(numpy.diff(vctrl) <= 0):
            raise ModelError("line curve points repeat a vctrl")
        if numpy.any(numpy.diff(delay) >= 0):
            raise ModelError("line delay must fall as vctrl rises")
        self.low, self.high = float(vctrl[0]), float(vctrl[-1])
        self.polynomial = numpy.polynomial.Polynomial.fit(vctrl, delay, min(2, vctrl.size - 1))
        self.derivative = self.polynomial.deriv()
        inside = numpy.linspace(self.low, self.high, 64)
        if numpy.any(numpy.diff(self.polynomial(inside)) >= 0):
            raise ModelError("the fitted line curve is not monotonic over its points")

    def __call__(self, vctrl):
        if vctrl < self.low:
            return float(self.polynomial(self.low) + self.derivative(self.low) * (vctrl - self.low))
        if vctrl > self.high:
            return float(self.polynomial(self.high) + self.derivative(self.high) * (vctrl - self.high))
        return float(self.polynomial(vctrl))

    def vctrl_for(self, delay_ps):
        """vctrl that gives delay_ps, by bisection over a wide range."""
        low, high = self.low - 1.0, self.high + 1.0
        if not self(high) <= delay_ps <= self(low):
            raise ModelError(f"{delay_ps:.1f} ps is outside the curve")
        for _ in range(60):
            middle = (low + high) / 2
            if self(middle) > delay_ps:
                low = middle
            else:
                high = middle
        return (low + high) / 2


# ---------------------------------------------------------------- mixers
def window_overlap(shift_ps, width_ps, period_ps):
    """Overlap of two pulse trains of equal width and period, shift_ps apart."""
    shift = abs(math.remainder(shift_ps, period_ps))
    return max(0.0, width_ps - shift) + max(0.0, width_ps - (period_ps - shift))


def track_overlap(delay_ps, offset_delay_ps, period_ps, reference_duty):
    """tap8_b against ref_b delayed by TD, a triangle in D peaking at D = TD mod T."""
    width = (1 - reference_duty) * period_ps
    return window_overlap(delay_ps - offset_delay_ps, width, period_ps)


def replica_overlap(offset_delay_ps, period_ps, reference_duty):
    width = (1 - reference_duty) * period_ps
    return window_overlap(offset_delay_ps, width, period_ps)


def mixer_difference(delay_ps, autozero, offset_delay_ps, period_ps, reference_duty, slope_mv_per_ps):
    """Settled track minus replica output in mV.

    Each filter averages its overlap over the period, so the slope given at
    5 GHz falls in proportion to the period.
    """
    if autozero:
        return 0.0
    track = track_overlap(delay_ps, offset_delay_ps, period_ps, reference_duty)
    replica = replica_overlap(offset_delay_ps, period_ps, reference_duty)
    return slope_mv_per_ps * SLOPE_PS / period_ps * (track - replica)


def filter_settle(value, target, time_ps, filter_ps):
    return target + (value - target) * math.exp(-time_ps / filter_ps)


# ---------------------------------------------------------------- comparator
def trim_offset(code, detector, fraction=1.0):
    """Input-referred offset in auto-zero at one trim code, in mV.

    The offset at mid-scale is taken in proportion to the bias reference's
    fraction of its settled current, and the comparator's trim shift is not.
    """
    if not 0 <= code < TRIM_CODES:
        raise ModelError(f"trim code {code} out of range")
    table = detector["trim_codes_mv"]
    if len(table) == TRIM_CODES:
        shift = table[code] - table[TRIM_MIDDLE]
    else:
        intercept, step = table
        shift = step * (code - TRIM_MIDDLE)
    return fraction * detector["offset_mv"] + shift


def comparator(difference_mv, offset_mv, slope_sign, last_decision, hysteresis_mv, noise_mv):
    """1 (add delay) when the input, referred to the error, lies below the threshold.

    The threshold sits half the hysteresis on the side of the last decision.
    """
    value = slope_sign * (difference_mv + offset_mv) + noise_mv
    threshold = hysteresis_mv / 2 if last_decision else -hysteresis_mv / 2
    return int(value < threshold)


# ---------------------------------------------------------------- bias reference
def reference_fraction(time_ps, reference):
    """Mirrored bias current as a fraction of its settled value, time_ps after power-up."""
    times = reference["time_ps"]
    if time_ps >= times[-1]:
        return 1.0
    return float(numpy.interp(time_ps, times, reference["fraction"]))


# ---------------------------------------------------------------- pump
def pump_step(vctrl, decision, coarse, pump, detector_ps, mismatch=1.0, repeat=False):
    """Change of vctrl in one pumping cycle, in V.

    A step that repeats the pump's last step, same size and direction, is
    larger, because the switch nodes start where that step left them.
    """
    key = f"{'coarse' if coarse else 'fine'}_{'down' if decision else 'up'}{'_run' if repeat else ''}_mv"
    size = float(numpy.interp(vctrl, pump["vctrl_v"], pump[key]))
    step = -size if decision else mismatch * size
    return step * detector_ps / PUMP_CYCLE_PS / 1000


def hold_leak(vctrl, pump, time_ps):
    """Drift of a held vctrl over time_ps, in V."""
    leak = numpy.interp(vctrl, pump["vctrl_v"], pump["leak_mv_per_cycle"])
    return float(leak) * time_ps / PUMP_CYCLE_PS / 1000


def reset_settle(vctrl, pump, time_ps):
    """vctrl after time_ps of the reset switch, which charges the control capacitor."""
    return pump["reset_v"] + (vctrl - pump["reset_v"]) * math.exp(-time_ps / pump["reset_ps"])


# ---------------------------------------------------------------- vctrl monitor
def asserted(vctrl, threshold_v, sense):
    """A clocked comparator output, asserted above its threshold for sense +1 and below it for -1."""
    return int(sense * (vctrl - threshold_v) > 0)


def monitor(vctrl, monitor):
    """vctrl_high and vctrl_low as the two clocked comparators give them."""
    return (asserted(vctrl, monitor["high_threshold_v"], monitor["high_sense"]),
            asserted(vctrl, monitor["low_threshold_v"], monitor["low_sense"]))

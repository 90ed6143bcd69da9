# ----------------------------------------------------------------------------
# loop.py    one detector cycle of the loop at a time
# ----------------------------------------------------------------------------
import math

import numpy

from . import blocks
from .blocks import ModelError


class Loop:
    """Line, mixers, comparator, pump and monitor stepped once a detector cycle.

    The comparator decides on the rising edge of det_clk from the filtered
    mixer outputs. The pump acts in the low half of the cycle, so the filters
    see the old line delay for half a cycle and the new one for the other half.
    """

    def __init__(self, params, period_ps, seed=1):
        self.params = params
        self.detector = params["detector"]
        self.pump = params["pump"]
        self.mixer = params["mixer"]
        self.vdd = params["vdd"]
        self.curves = [blocks.LineCurve(params["line"]["vctrl_v"], delays)
                       for delays in params["line"]["delay_ps"]]
        self.random = numpy.random.default_rng(seed)
        self.slope_sign = 1.0 if self.detector["slope_mv_per_ps"] > 0 else -1.0

        # disturbances a case can set
        self.delay_offset_ps = 0.0
        self.offset_drift_mv = 0.0
        self.pump_mismatch = 1.0

        # Model time starts at reset release, and the bias reference powers up
        # powered_ps before it, none by default as the worst case.
        self.powered_ps = 0.0

        # state
        self.period_ps = float(period_ps)
        self.band = 0
        self.autozero = 1
        self.trim = blocks.TRIM_MIDDLE
        self.vctrl = 0.0
        self.last_decision = 0
        self.last_step = None
        self.time_ps = 0.0
        self.difference_mv = self.target_mv()

    # ------------------------------------------------------------ line and detector
    @property
    def detector_ps(self):
        return blocks.DIVIDE * self.period_ps

    def delay_ps(self):
        return self.curves[self.band](self.vctrl) + self.delay_offset_ps

    def error_ps(self):
        return self.delay_ps() - self.period_ps

    def reference_fraction(self):
        """The mixers' tail current as a fraction of its settled value, from the bias reference."""
        return blocks.reference_fraction(self.time_ps + self.powered_ps, self.params["reference"])

    def target_mv(self):
        slope = self.reference_fraction() * self.detector["slope_mv_per_ps"]
        return blocks.mixer_difference(self.delay_ps(), self.autozero, self.mixer["offset_delay_ps"],
                                       self.period_ps, self.mixer["reference_duty"], slope)

    def settle(self, time_ps):
        self.difference_mv = blocks.filter_settle(self.difference_mv, self.target_mv(), time_ps,
                                                  self.mixer["filter_ps"])

    def offset_mv(self):
        return blocks.trim_offset(self.trim, self.detector, self.reference_fraction()) + self.offset_drift_mv

    # ------------------------------------------------------------ one cycle
    def sample(self):
        """Decision, vctrl_high and vctrl_low at the rising edge of det_clk."""
        noise = self.random.normal(0.0, self.detector["noise_mv_rms"])
        decision = blocks.comparator(self.difference_mv, self.offset_mv(), self.slope_sign,
                                     self.last_decision, self.detector["hysteresis_mv"], noise)
        self.last_decision = decision
        high, low = blocks.monitor(self.vctrl, self.params["monitor"])
        return decision, high, low

    def first_half(self, band, autozero, trim):
        """The logic's new band, multiplexer and trim, and the filters' first half cycle."""
        if band not in range(len(self.curves)):
            raise ModelError(f"band {band} does not exist")
        self.band, self.autozero, self.trim = int(band), int(autozero), int(trim)
        self.settle(self.detector_ps / 2)

    def second_half(self, decision, pump_enable, coarse, vctrl_reset):
        """The pump's step in the low half of det_clk, then the filters settle."""
        step = (decision, coarse) if pump_enable and not vctrl_reset else None
        if vctrl_reset:
            self.vctrl = blocks.reset_settle(self.vctrl, self.pump, self.detector_ps)
        elif pump_enable:
            self.vctrl += blocks.pump_step(self.vctrl, decision, coarse, self.pump, self.detector_ps,
                                           self.pump_mismatch, repeat=step == self.last_step)
        else:
            self.vctrl += blocks.hold_leak(self.vctrl, self.pump, self.detector_ps)
        self.last_step = step
        self.vctrl = min(max(self.vctrl, 0.0), self.vdd)
        self.settle(self.detector_ps / 2)
        self.time_ps += self.detector_ps

    def stop(self, time_ps):
        """A stopped input clock: no edges reach the detector and vctrl is held."""
        self.vctrl = min(max(self.vctrl + blocks.hold_leak(self.vctrl, self.pump, time_ps), 0.0), self.vdd)
        self.time_ps += time_ps

    def cycle(self, band, autozero, trim, pump_enable, coarse, vctrl_reset):
        decision, high, low = self.sample()
        self.first_half(band, autozero, trim)
        self.second_half(decision, pump_enable, coarse, vctrl_reset)
        return decision, high, low

    # ------------------------------------------------------------ operating points
    def balance_code(self):
        """Trim code whose auto-zero offset is nearest zero."""
        return min(range(blocks.TRIM_CODES), key=lambda code: abs(blocks.trim_offset(code, self.detector)))

    def window(self):
        monitor = self.params["monitor"]
        return monitor["low_threshold_v"], monitor["high_threshold_v"]

    def band_for(self, delay_ps):
        """First band that reaches delay_ps inside the monitor's window, with its vctrl."""
        return band_for(self.curves, self.window(), delay_ps)

    def fine_step_ps(self):
        """Delay change of one fine down step after an up step, as in the dither, at the present vctrl."""
        step = blocks.pump_step(self.vctrl, 1, 0, self.pump, self.detector_ps)
        return self.curves[self.band](self.vctrl + step) - self.curves[self.band](self.vctrl)


def band_for(curves, window, delay_ps):
    """First of the line curves that reaches delay_ps between the window's low and high vctrl, with its vctrl."""
    low, high = window
    for band, curve in enumerate(curves):
        if curve(high) <= delay_ps <= curve(low):
            return band, curve.vctrl_for(delay_ps)
    raise ModelError(f"no band reaches {delay_ps:.1f} ps inside the vctrl window")


# ---------------------------------------------------------------- settling
def settling(params, period_ps, start_error_ps, cycles=None, seed=7, band=None):
    """Fine tracking from a phase error, with the logic's outputs held and the bias reference settled.

    The run starts in the given band, or else in the first band that reaches
    the starting delay inside the vctrl window. Returns the detector-cycle
    times in ns from pump_enable, with tap 8's error in ps and the decision
    at each of them.
    """
    loop = Loop(params, period_ps, seed)
    loop.powered_ps = params["reference"]["time_ps"][-1]
    if band is None:
        loop.band, loop.vctrl = loop.band_for(period_ps + start_error_ps)
    else:
        if band not in range(len(loop.curves)):
            raise ModelError(f"band {band} does not exist")
        loop.band, loop.vctrl = band, loop.curves[band].vctrl_for(period_ps + start_error_ps)
    loop.autozero, loop.trim = 0, loop.balance_code()
    loop.difference_mv = loop.target_mv()
    if cycles is None:
        cycles = 64 + 4 * math.ceil(abs(start_error_ps) / abs(loop.fine_step_ps()))
    times, errors, decisions = [], [], []
    for _ in range(cycles):
        times.append(loop.time_ps / 1000)
        errors.append(loop.error_ps())
        decisions.append(loop.cycle(loop.band, 0, loop.trim, 1, 0, 0)[0])
    return dict(times_ns=times, errors_ps=errors, decisions=decisions, band=loop.band, trim=loop.trim)

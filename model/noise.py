# ----------------------------------------------------------------------------
# noise.py    random jitter at tap 8 from .noise and kicks
# ----------------------------------------------------------------------------
import json
import math
import pathlib
import sys

import numpy

from . import blocks, fit
from . import measure as model_measure
from .blocks import ModelError
from .loop import Loop, band_for, settling

PERIOD_PS      = 200.0
LOW_HZ         = 1e6
HIGH_HZ        = 2.5e9
DECISION_RUNS  = 8192         # detector cycles of the model's noisy tracking
DECISION_SKIP  = 256          # cycles to reach the dither
STEP_ERROR_PS  = -10.0        # step whose decay gives the loop bandwidth
LINEARITY      = 0.05         # largest relative change of Gamma from q to 2q
BUDGET_LINE_PS = 0.3
BUDGET_LOOP_PS = 0.3
CONTROL_F      = 2.4e-12      # Cctrl of the charge pump before its corner scale
SEGMENT        = 512          # detector cycles in one segment of the decision spectrum

# Noise of each kicked node stands for these copies of it in the path to tap 8. The
# two sides of a differential node are alike half a cycle apart, so both sides count.
COPIES = {"receiver": 2, "stage": 18, "load_p": 1, "load_n": 1, "fold": 1, "conv": 1, "drive": 1, "tap": 1}
PARTS  = {"receiver": "line", "stage": "line", "load_p": "buffer", "load_n": "buffer", "fold": "buffer",
          "conv": "buffer", "drive": "buffer", "tap": "buffer"}


class NoiseEstimateError(ModelError):
    pass


def _finite(values, name):
    array = numpy.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0 or not numpy.all(numpy.isfinite(array)):
        raise NoiseEstimateError(f"{name} must be a list of finite numbers")
    return array


# ---------------------------------------------------------------- impulse sensitivity
def isf(shifts_ps, charges_fc):
    """Gamma in s/C: the edge's shift per unit of injected charge."""
    shifts = _finite(shifts_ps, "shifts")
    charges = _finite(charges_fc, "charges")
    if shifts.shape != charges.shape or numpy.any(charges == 0):
        raise NoiseEstimateError("every shift needs its own non-zero charge")
    return shifts * 1e-12 / (charges * 1e-15)


def linearity(gamma_small, gamma_large):
    """Largest relative change of Gamma between the two kick sizes."""
    small = _finite(gamma_small, "small kicks")
    large = _finite(gamma_large, "large kicks")
    if small.shape != large.shape or numpy.any(small == 0):
        raise NoiseEstimateError("linearity needs matched non-zero sensitivities")
    return float(numpy.max(numpy.abs(large / small - 1)))


# ---------------------------------------------------------------- sources
def split_psd(frequency_hz, psd):
    """White level W in A^2/Hz and flicker coefficient K in A^2 of S(f) = W + K/f.

    The fit weighs every point by its own level, so the flicker end and the
    white end count alike.
    """
    frequency = _finite(frequency_hz, "frequencies")
    spectrum = _finite(psd, "spectrum")
    if frequency.shape != spectrum.shape or frequency.size < 3 or numpy.any(frequency <= 0) \
            or numpy.any(spectrum <= 0):
        raise NoiseEstimateError("a spectrum needs three or more positive points")
    design = numpy.column_stack([1 / spectrum, 1 / (frequency * spectrum)])
    (white, flicker), *_ = numpy.linalg.lstsq(design, numpy.ones_like(spectrum), rcond=None)
    return max(float(white), 0.0), max(float(flicker), 0.0)


# ---------------------------------------------------------------- band of the loop
def white_share(low_hz, high_hz, bandwidth_hz, edge_hz):
    """Share of white edge jitter between low_hz and high_hz that the loop leaves.

    Each edge samples the noise, so white jitter spreads evenly up to half the
    edge rate, and the loop takes away the part below its bandwidth b:
    |H|^2 = f^2 / (f^2 + b^2).
    """
    b = bandwidth_hz
    passed = (high_hz - low_hz) - b * (math.atan(high_hz / b) - math.atan(low_hz / b))
    return passed / (edge_hz / 2)


def flicker_band(low_hz, high_hz, bandwidth_hz):
    """Integral of (1/f) f^2 / (f^2 + b^2) over the band."""
    b = bandwidth_hz
    return 0.5 * math.log((high_hz ** 2 + b ** 2) / (low_hz ** 2 + b ** 2))


# ---------------------------------------------------------------- jitter of one node
def node_variance(lead_s, gamma, white, flicker, bandwidth_hz, edge_hz, low_hz=LOW_HZ, high_hz=HIGH_HZ):
    """Variance in s^2 of one edge from one node's cyclostationary noise.

    sigma_w^2 = share * integral of Gamma(u)^2 * W(u) / 2 du, with W one-sided
    sigma_f^2 = (integral of Gamma(u) * sqrt(K(u)) du)^2 * flicker_band
    u is the kick's lead on the edge, and W(u), K(u) the source at that instant.
    """
    lead = _finite(lead_s, "leads")
    gamma = _finite(gamma, "Gamma")
    white = _finite(white, "white levels")
    flicker = _finite(flicker, "flicker coefficients")
    if not lead.shape == gamma.shape == white.shape == flicker.shape:
        raise NoiseEstimateError("leads, Gamma and sources must match")
    if lead.size < 2:
        raise NoiseEstimateError("an integral over the kick times needs two kicks or more")
    if numpy.any(white < 0) or numpy.any(flicker < 0):
        raise NoiseEstimateError("a noise source is negative")
    order = numpy.argsort(lead)
    lead, gamma, white, flicker = lead[order], gamma[order], white[order], flicker[order]
    per_edge = numpy.trapezoid(gamma ** 2 * white / 2, lead)
    effective = numpy.trapezoid(gamma * numpy.sqrt(flicker), lead)
    white_part = per_edge * white_share(low_hz, high_hz, bandwidth_hz, edge_hz)
    flicker_part = effective ** 2 * flicker_band(low_hz, high_hz, bandwidth_hz)
    return float(white_part), float(flicker_part)


# ---------------------------------------------------------------- vctrl
def vctrl_variance(gain_s_per_v, white, flicker, capacitance_f, bandwidth_hz, low_hz=LOW_HZ, high_hz=HIGH_HZ):
    """Variance in s^2 from a noise current integrated on the control capacitor.

    S_t(f) = G^2 * S_i(f) / (2 pi f C)^2 * f^2 / (f^2 + b^2), S_i = W + K/f
    """
    if not (capacitance_f > 0 and bandwidth_hz > 0) or white < 0 or flicker < 0:
        raise NoiseEstimateError("vctrl needs a positive capacitance and bandwidth and non-negative sources")
    b = bandwidth_hz
    scale = gain_s_per_v ** 2 / (2 * math.pi * capacitance_f) ** 2
    white_part = white / b * (math.atan(high_hz / b) - math.atan(low_hz / b))

    def flicker_integral(f):
        return math.log(f ** 2 / (f ** 2 + b ** 2)) / (2 * b ** 2)

    flicker_part = flicker * (flicker_integral(high_hz) - flicker_integral(low_hz))
    return float(scale * white_part), float(scale * flicker_part)


# ---------------------------------------------------------------- decision noise
def high_passed_rms(errors_ps, sample_hz, low_hz=LOW_HZ):
    """rms of a sampled error with everything below low_hz taken out."""
    errors = _finite(errors_ps, "errors")
    if errors.size < 16:
        raise NoiseEstimateError("too few samples for a spectrum")
    spectrum = numpy.fft.rfft(errors - errors.mean())
    frequency = numpy.fft.rfftfreq(errors.size, 1 / sample_hz)
    spectrum[frequency < low_hz] = 0
    return float(numpy.std(numpy.fft.irfft(spectrum, errors.size)))


def decision_jitter(params, period_ps=PERIOD_PS, band=None, cycles=DECISION_RUNS, seed=1):
    """Wander of tap 8 in the model's own tracking with the detector's measured noise, in ps rms.

    Returns the figure with and without the noise. The noise turns the loop's
    dither into a random walk, so the first holds both. The second, a fixed
    dither, is deterministic and is reported for comparison only.
    """
    detector_hz = 1e12 / (blocks.DIVIDE * period_ps)
    found = {}
    for name, noise in (("noisy", params["detector"]["noise_mv_rms"]), ("quiet", 0.0)):
        quiet = dict(params, detector=dict(params["detector"], noise_mv_rms=noise))
        run = settling(quiet, period_ps, 0.0, cycles=cycles + DECISION_SKIP, seed=seed, band=band)
        found[name] = high_passed_rms(run["errors_ps"][DECISION_SKIP:], detector_hz)
    return found["noisy"], found["quiet"]


def welch_psd(errors_ps, sample_hz):
    """One-sided PSD in s^2/Hz of an error record in ps, Hann segments overlapped by half."""
    errors = _finite(errors_ps, "errors") * 1e-12
    if errors.size < SEGMENT:
        raise NoiseEstimateError(f"a spectrum needs {SEGMENT} samples or more")
    window = numpy.hanning(SEGMENT)
    segments = [errors[start:start + SEGMENT] for start in range(0, errors.size - SEGMENT + 1, SEGMENT // 2)]
    power = numpy.mean([numpy.abs(numpy.fft.rfft((segment - segment.mean()) * window)) ** 2
                        for segment in segments], axis=0)
    return numpy.fft.rfftfreq(SEGMENT, 1 / sample_hz), 2 * power / (sample_hz * numpy.sum(window ** 2))


def decision_spectrum(params, period_ps, band, frequency_hz, cycles=DECISION_RUNS, seed=1):
    """PSD in s^2/Hz of the noisy tracking error, None above half the detector rate."""
    detector_hz = 1e12 / (blocks.DIVIDE * period_ps)
    run = settling(params, period_ps, 0.0, cycles=cycles + DECISION_SKIP, seed=seed, band=band)
    grid, psd = welch_psd(run["errors_ps"][DECISION_SKIP:], detector_hz)
    return [float(numpy.interp(f, grid, psd)) if f <= detector_hz / 2 else None for f in frequency_hz]


def budget_decision_ps(step_ps, detector_noise_ps):
    """The plan's relation, delay variance about 0.63 x step x detector noise."""
    return math.sqrt(0.63 * abs(step_ps) * abs(detector_noise_ps))


def loop_bandwidth_hz(params, period_ps=PERIOD_PS, band=None):
    """1 / (2 pi tau) of the model's decay from a 10 ps step."""
    run = settling(params, period_ps, STEP_ERROR_PS, band=band)
    tau_ns = model_measure.decay_time(run["times_ns"], run["errors_ps"])
    if tau_ns is None:
        raise NoiseEstimateError("the model did not settle from the step, so the loop has no bandwidth")
    return 1 / (2 * math.pi * tau_ns * 1e-9)


# ---------------------------------------------------------------- sum
def notes(result, details):
    """Note lines on the budget's parts over their allocations and on kicks out of their linear range."""
    found = {}
    line = math.sqrt(sum(result[name] ** 2 for name in ("rj_line_ps", "rj_buffer_ps", "rj_vctrl_ps")))
    if line > BUDGET_LINE_PS:
        found["rj_budget_line"] = (f"stages, buffer and vctrl give {line:.3f} ps together, over their budget of "
                                   f"{BUDGET_LINE_PS} ps")
    if result["rj_decision_ps"] > BUDGET_LOOP_PS:
        found["rj_budget_decision"] = (f"decisions through the loop give {result['rj_decision_ps']:.3f} ps, over "
                                       f"their budget of {BUDGET_LOOP_PS} ps")
    for node, change in details["linearity"].items():
        if change > LINEARITY:
            found[f"rj_linearity_{node}"] = (f"Gamma of {node} changed by {100 * change:.0f} % from one kick size "
                                             f"to twice it")
    return found


def root_sum(parts):
    values = [float(value) for value in parts.values()]
    if not values or any(not math.isfinite(value) or value < 0 for value in values):
        raise NoiseEstimateError(f"parts must be non-negative numbers, found {parts}")
    return math.sqrt(sum(value ** 2 for value in values))


# ---------------------------------------------------------------- runs
def _bench():
    folder = str(fit.ROOT / "benches")
    if folder not in sys.path:
        sys.path.insert(0, folder)
    import line
    import noise as decks
    import spice
    return decks, line, spice


def lock_point(params, period_ps=PERIOD_PS):
    """Band and vctrl of the 5 GHz lock, as the model's band search finds them."""
    return Loop(params, period_ps).band_for(period_ps)


def block_lock_point(vctrl_v, delays, monitor, period_ps=PERIOD_PS):
    """lock_point from the line and monitor block figures alone, before the rest of the fit."""
    curves = [blocks.LineCurve(vctrl_v, row) for row in delays]
    return band_for(curves, (monitor["low_threshold_v"], monitor["high_threshold_v"]), period_ps)


def sources(decks, reference, kicks, band, vctrl, folder):
    """White level and flicker coefficient at each kick's bias point, the pump's and the bias's spectra."""
    last = float(decks.edges_after_settling(decks.tap_rises(reference, decks.spice.supply()), PERIOD_PS)[-1]) * 1e-12
    groups = {}
    for index, kick in enumerate(kicks):
        if not kick.get("large"):
            groups.setdefault(kick["node"], []).append(index)
    found = {}
    for node, indices in groups.items():
        points = [decks.bias_point(reference, last - kicks[k]["lead_ps"] * 1e-12) for k in indices]
        if node == "stage":
            deck, output = decks.stage_deck(points, band), "out_p"
        elif node == "receiver":
            deck, output = decks.receiver_deck(points), "line_p"
        else:
            deck, output = decks.buffer_deck(points, [node]), node
        spectra = decks.run_noise(deck, folder / node, [output], len(points))[output]
        for k, (frequency, psd) in zip(indices, spectra):
            found[k] = split_psd(frequency, psd)

    # bias at its mean over the last settled period, pump in each of its states
    late = (reference["time"] > last - PERIOD_PS * 1e-12) & (reference["time"] <= last)
    mean = {net: float(numpy.mean(reference[net][late])) for net in decks.PROBES}
    mean["vctrl"] = vctrl
    bias = decks.run_bias(mean, band, folder / "bias")
    vdd = decks.spice.supply()
    states = {"hold": (vdd, 0.0), "up": (0.0, 0.0), "down": (0.0, vdd)}
    pump = decks.run_noise(decks.pump_deck(vctrl, states, mean), folder / "pump", ["vctrl"], len(states))["vctrl"]
    # the pump steps in the low half of det_clk, up or down as the dither goes
    average = 0.5 * pump[0][1] + 0.25 * pump[1][1] + 0.25 * pump[2][1]
    return found, (pump[0][0], average), bias


def sensitivities(decks, line, band, vctrl, folder):
    """Reference run, kick plan and kick run: the kicks with their Gamma, and the reference waveforms."""
    spice = decks.spice
    vdd = spice.supply()
    vbp = line.settled_vbp(vctrl, folder / "vbp")
    count = decks.kick_count()
    state = decks.settle(folder / "settling", band, vctrl, vbp, PERIOD_PS)
    reference = decks.run_kicks(folder / "reference", state, band, vctrl, PERIOD_PS, count)
    leads = {node: decks.lead_ps(reference, vdd, node, PERIOD_PS) for node in decks.NODES}
    kicks = decks.plan(leads)
    decks.place(kicks, decks.tap_rises(reference, vdd), PERIOD_PS)
    kicked = decks.run_kicks(folder / "kicks", state, band, vctrl, PERIOD_PS, count, kicks)
    shifts, trailing = decks.edge_shifts(reference, kicked, vdd, PERIOD_PS, kicks)
    for kick, moved in zip(kicks, shifts):
        kick["shift_ps"] = moved
        kick["gamma"] = float(isf([moved], [kick["charge_fc"]])[0])
    return kicks, leads, trailing, reference


def linearity_check(kicks):
    """Gamma at 2q against q at the same lead, for each node kicked at both sizes."""
    found = {}
    for large in (kick for kick in kicks if kick.get("large")):
        small = [kick for kick in kicks if kick["node"] == large["node"] and not kick.get("large")
                 and kick["lead_ps"] == large["lead_ps"]]
        if not small:
            raise NoiseEstimateError(f"no small kick of {large['node']} at {large['lead_ps']} ps")
        found[large["node"]] = linearity([small[0]["gamma"]], [large["gamma"]])
    return found


# ---------------------------------------------------------------- estimate
def node_spectrum(lead_s, gamma, white, flicker, frequency, bandwidth_hz, edge_hz):
    """One-sided PSD of tap 8's timing error in s^2/Hz from one node, before its copies."""
    order = numpy.argsort(lead_s)
    lead, gamma, white, flicker = (numpy.asarray(a, dtype=float)[order] for a in (lead_s, gamma, white, flicker))
    per_edge = numpy.trapezoid(gamma ** 2 * white / 2, lead)
    effective = numpy.trapezoid(gamma * numpy.sqrt(flicker), lead)
    passed = frequency ** 2 / (frequency ** 2 + bandwidth_hz ** 2)
    return (per_edge / (edge_hz / 2) + effective ** 2 / frequency) * passed


def transit(frequency_hz, period_ps):
    """Power response of the edge's delay to a bias change, averaged over its transit of one period."""
    return numpy.sinc(numpy.asarray(frequency_hz) * period_ps * 1e-12) ** 2


def band_variance(frequency_hz, psd):
    """Integral of a one-sided PSD over the band, on a log grid through its points."""
    frequency = _finite(frequency_hz, "frequencies")
    spectrum = _finite(psd, "spectrum")
    if frequency.shape != spectrum.shape or frequency.size < 2 or numpy.any(frequency <= 0) \
            or numpy.any(spectrum < 0) or numpy.any(numpy.diff(frequency) <= 0):
        raise NoiseEstimateError("a spectrum needs two or more rising positive frequencies")
    if frequency[0] > LOW_HZ * 1.001 or frequency[-1] < HIGH_HZ * 0.999:
        raise NoiseEstimateError("the spectrum does not cover the band")
    grid = numpy.logspace(math.log10(LOW_HZ), math.log10(HIGH_HZ), 400)
    return float(numpy.trapezoid(numpy.interp(grid, frequency, spectrum), grid))


def transistor_runs(band, vctrl, folder):
    """The kick and .noise decks of benches/noise.py at a lock point, at the corner of the environment.

    Returns what estimate takes from them, with the CPU seconds of each run.
    """
    decks, line, spice = _bench()
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cpu = []
    with spice.metered(cpu.append):
        kicks, leads, trailing, reference = sensitivities(decks, line, band, vctrl, folder)
        node_sources, pump, bias = sources(decks, reference, kicks, band, vctrl, folder / "noise")
    return dict(band=band, vctrl=vctrl, kicks=kicks, leads=leads, trailing=trailing, sources=node_sources,
                pump=pump, bias=bias, cpu=cpu)


def estimate(params, folder, period_ps=PERIOD_PS, runs=None):
    """rj_ps, its parts and the details behind them at the 5 GHz lock point of a fitted set.

    runs holds transistor_runs at that lock point, which run here when it is
    None, at the corner of the environment, which must be the set's own.
    Writes noise.json and the timing spectra by part, phase_noise.json, into
    folder.
    """
    _, _, spice = _bench()
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    band, vctrl = lock_point(params, period_ps)
    if runs is None:
        runs = transistor_runs(band, vctrl, folder)
    elif (runs["band"], runs["vctrl"]) != (band, vctrl):
        raise NoiseEstimateError(f"the noise runs are at band {runs['band']}, vctrl {runs['vctrl']:.4f} V, and the "
                                 f"fitted set locks in band {band} at {vctrl:.4f} V")
    kicks, leads, trailing = runs["kicks"], runs["leads"], runs["trailing"]
    node_sources, pump, bias, cpu = runs["sources"], runs["pump"], runs["bias"], runs["cpu"]
    curve = blocks.LineCurve(params["line"]["vctrl_v"], params["line"]["delay_ps"][band])
    edge_hz = 1e12 / period_ps
    bandwidth = loop_bandwidth_hz(params, period_ps, band)
    frequency = numpy.logspace(math.log10(LOW_HZ), math.log10(HIGH_HZ), 121)
    passed = frequency ** 2 / (frequency ** 2 + bandwidth ** 2)
    checked = linearity_check(kicks)

    # stage, receiver and buffer nodes
    variances = dict(line=0.0, buffer=0.0, vctrl=0.0)
    spectra = {name: numpy.zeros_like(frequency) for name in ("line", "buffer", "vctrl")}
    by_node = {}
    for node in COPIES:
        chosen = [k for k, kick in enumerate(kicks) if kick["node"] == node and not kick.get("large")]
        lead = [kicks[k]["lead_ps"] * 1e-12 for k in chosen]
        gamma = [kicks[k]["gamma"] for k in chosen]
        white = [node_sources[k][0] for k in chosen]
        flicker = [node_sources[k][1] for k in chosen]
        white_part, flicker_part = node_variance(lead, gamma, white, flicker, bandwidth, edge_hz)
        variances[PARTS[node]] += COPIES[node] * (white_part + flicker_part)
        spectra[PARTS[node]] += COPIES[node] * node_spectrum(lead, gamma, white, flicker, frequency, bandwidth,
                                                             edge_hz)
        by_node[node] = dict(white_ps=math.sqrt(COPIES[node] * white_part) * 1e12,
                             flicker_ps=math.sqrt(COPIES[node] * flicker_part) * 1e12)

    # pump current on the control capacitor
    gain = abs(curve.derivative(vctrl)) * 1e-12
    capacitance = CONTROL_F * spice.corners()[params["corner"]]["params"]["cap_scale"]
    pump_white, pump_flicker = vctrl_variance(gain, *split_psd(*pump), capacitance, bandwidth)
    variances["vctrl"] += pump_white + pump_flicker
    by_node["pump"] = dict(white_ps=math.sqrt(pump_white) * 1e12, flicker_ps=math.sqrt(pump_flicker) * 1e12)
    spectra["vctrl"] += gain ** 2 * numpy.interp(frequency, *pump) / ((2 * math.pi * capacitance) ** 2
                                                                      * (frequency ** 2 + bandwidth ** 2))

    # replica bias noise on vbn, as the vctrl change that moves vbn alike
    referred = {name: gain ** 2 * numpy.interp(frequency, *bias[name]) * passed * transit(frequency, period_ps)
                for name in bias}
    bias_variance = band_variance(frequency, referred["vbn"])
    variances["vctrl"] += bias_variance
    spectra["vctrl"] += referred["vbn"]
    by_node["bias"] = dict(vbn_ps=math.sqrt(bias_variance) * 1e12,
                           vbp_ps=math.sqrt(band_variance(frequency, referred["vbp"])) * 1e12)

    # decisions through the bang-bang loop
    decision, dither = decision_jitter(params, period_ps, band)
    loop = Loop(params, period_ps)
    loop.band, loop.vctrl = band, vctrl
    detector_ps = params["detector"]["noise_mv_rms"] / abs(params["detector"]["slope_mv_per_ps"])
    budget = budget_decision_ps(loop.fine_step_ps(), detector_ps)

    parts = dict(rj_line_ps=math.sqrt(variances["line"]) * 1e12, rj_buffer_ps=math.sqrt(variances["buffer"]) * 1e12,
                 rj_vctrl_ps=math.sqrt(variances["vctrl"]) * 1e12, rj_decision_ps=decision)
    result = dict(rj_ps=root_sum(parts), **parts)
    details = dict(band=band, vctrl=vctrl, bandwidth_mhz=bandwidth / 1e6, gain_ps_per_mv=gain * 1e9,
                   fine_step_ps=loop.fine_step_ps(), detector_noise_ps=detector_ps,
                   decision_budget_relation_ps=budget, noiseless_dither_ps=dither, leads_ps=leads,
                   untouched_shift_ps=trailing, linearity=checked, nodes=by_node, cpu_s=sum(cpu), cpu_runs_s=cpu,
                   kicks=[dict({key: kick[key] for key in ("node", "lead_ps", "charge_fc", "shift_ps", "gamma")},
                               sources=node_sources.get(k)) for k, kick in enumerate(kicks)])
    phase = dict(corner=params["corner"], carrier_hz=edge_hz, frequency_hz=list(frequency),
                 timing_psd_s2_per_hz={name: list(value) for name, value in spectra.items()})
    phase["timing_psd_s2_per_hz"]["decision"] = decision_spectrum(params, period_ps, band, frequency)
    (folder / "noise.json").write_text(json.dumps(dict(result, details=details), indent=1))
    (folder / "phase_noise.json").write_text(json.dumps(phase, indent=1))
    return result, details

# ----------------------------------------------------------------------------
# noise.py    charge kick and .noise decks of the jitter estimate
# ----------------------------------------------------------------------------
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import macro
import measure
import netlist
import spice

LEAVES = ["clock_receiver", "band_select", "delay_stage", "tap_buffer", "tap_load", "offset_delay", "mixer",
          "comparator", "charge_pump", "bias_reference", "replica_bias"]
LEVELS = ["delay_line", "phase_detector"]

# ---------------------------------------------------------------- settings
START_PS          = 1000.0     # clock starts once vbp, started at its settled level, has steadied
SETTLE_CYCLES     = 17         # the buffers' duty loops settle in about 4 ns
# The reference and kicked runs both restart from the end state of one settling run, so
# the power-up is simulated once. The restart holds every node, the models' internal
# ones too, for its operating point, and is left alone for these cycles before edge 0.
RESTART_CYCLES    = 3
TRAIL_CYCLES      = 3          # kick-free cycles after the last kick
STEP_PS           = 1.0        # 200 steps a cycle at 5 GHz
# The power-up run steps up to 2 ps at tt and ss. Its end state lay within 3 mV of a 1 ps run on
# every node at tt, a tap edge the most, for 40 % less CPU (schematic). At ff trap at 2 ps stalled
# on vctrl, and gear at 2 ps ran through at one lock point and stalled at another 0.4 mV away, so
# ff keeps 1 ps, and a power-up whose step stalls runs again at 1 ps. The reference and kicked runs
# both restart from its end state at STEP_PS.
POWER_UP = {"tt": ("trap", 2.0), "ss": ("trap", 2.0), "ff": ("trap", STEP_PS)}
KICK_PS           = 2.0        # half base of the triangular kick
NOISE_FREQUENCIES = (1e6, 2.5e9)
NOISE_POINTS      = 8          # a decade
# Deck whose operating point fails is rerun with a shunt on every node. The bias deck at ff met a
# singular matrix in gmin stepping, and the shunt moved its spectra by 0.1 % or less (model
# bench at ff, schematic).
SHUNT_OHM         = 1e12
OPERATING_POINT_FAILURES = ("singular matrix", "operating point could not be simulated")

# Kicked nodes: net in the flat deck, the edge of it that leads tap 8's rising edge,
# the kick charge in fC and the expected lead of the crossing on tap 8 in periods,
# which picks the tap 8 edge the crossing becomes.
NODES = {
    "receiver": ("line_p", "rise", 0.03, 1.2),
    "stage":    ("xline.s4_p", "rise", 0.03, 0.6),
    "load_p":   ("xline.xbuffer8.load_p", "fall", 0.025, 0.1),
    "load_n":   ("xline.xbuffer8.load_n", "rise", 0.025, 0.1),
    "fold":     ("xline.xbuffer8.fold", "fall", 0.025, 0.1),
    "conv":     ("xline.xbuffer8.conv", "rise", 0.025, 0.05),
    "drive":    ("xline.xbuffer8.drive", "fall", 0.05, 0.0),
    "tap":      ("tap8", "rise", 0.2, 0.0),
}

# Nets whose voltages set the bias points of the .noise decks.
PROBES = ["ref", "tap8", "clk_p", "clk_n", "line_p", "line_n", "xline.s3_p", "xline.s3_n", "xline.s4_p",
          "xline.s4_n", "xline.s8_p", "xline.s8_n", "vbn", "vbp", "bias_n", "vctrl",
          "xline.xbuffer8.load_p", "xline.xbuffer8.load_n", "xline.xbuffer8.fold", "xline.xbuffer8.conv",
          "xline.xbuffer8.drive", "xline.xbuffer8.hold", "xline.xbuffer8.err_d"]


class NoiseError(RuntimeError):
    pass


# ---------------------------------------------------------------- kick decks
def files():
    return spice.netlist_files(LEAVES) + spice.level_files(LEVELS)


def flat(top, instance, nets):
    """One block of the macro, flattened without mismatch like the line bench's curves."""
    return netlist.flat_instance(files(), top, instance, nets)


# The complementary loads of taps 1 to 7 are left out, because they hang on buffers
# that do not drive tap 8, and they are a fifth of the deck's devices.
UNUSED = ("xline.xoffset", "xline.xlegs")


def line_body():
    """Bias, receiver, line and detector loads of the macro, as in the loop bench's tuning deck."""
    body = flat("bias_reference", "xreference", "vdd 0 bias_n".split())
    body += flat("replica_bias", "xbias", "vdd 0 vctrl vbn vbp bias_n pump_p pump_n".split())
    body += flat("clock_receiver", "xreceiver", "vdd 0 clk_p clk_n bias_n line_p line_n".split())
    line = flat("delay_line", "xline", ("vdd 0 line_p line_n vbn vbp band0 band1 bias_n ref ref_b "
                                        "tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap8_b").split())
    body += "".join(f"{text}\n" for text in line.splitlines() if not text[1:].lower().startswith(UNUSED))
    body += flat("phase_detector", "xdetector", "vdd 0 ref_b tap8_b 0 0 0 0 0 0 0 0 0 decision bias_n".split())
    return body


def kick_sources(kicks):
    """One triangular current pulse into its node for each kick, charge in fC."""
    lines = []
    for index, kick in enumerate(kicks):
        start = kick["time_ps"] - KICK_PS
        peak = kick["charge_fc"] * 1e-15 / (KICK_PS * 1e-12)
        lines.append(f"ikick{index} 0 {kick['net']} pwl(0 0 {start:.3f}p 0 {start + KICK_PS:.3f}p {peak:.6e} "
                     f"{start + 2 * KICK_PS:.3f}p 0)")
    return "\n".join(lines) + "\n" if lines else ""


def kick_deck(band, vctrl, vbp, period_ps, stop, kicks=(), state=None, power_up=None):
    """The line at its lock point. Without a state it powers up and writes its end state.

    With the node voltages of a settling run, which ended on a whole clock
    period, the run restarts from them with the clock in phase and writes the
    probes.
    """
    band_levels = "".join(f"v{name} {name}_source 0 {{{value}*vdd}}\nr{name} {name}_source {name} 1k\n"
                         for name, value in (("band0", band & 1), ("band1", band >> 1)))
    loads = "".join(f"xload{k} vdd 0 tap{k} tap_load\n" for k in range(1, 9))
    probes = " ".join(f"v({net})" for net in PROBES)
    if state is None:
        supply, clock_ps = "pwl(0 0 50p {vdd})", START_PS
        method, step_ps = power_up or POWER_UP[spice.base_corner()]
        initial = f".ic v(vbp)={vbp:.4f}\n.options method={method}\n"
        analysis = (f"tran {STEP_PS}p {stop:.1f}p {stop - 2 * STEP_PS:.1f}p {step_ps}p uic\n"
                    f"wrnodev state.ic\n")
    else:
        supply, clock_ps = "{vdd}", 0.0
        initial = "".join(f".ic v({node})={value:.6e}\n" for node, value in sorted(state.items()))
        analysis = f"tran {STEP_PS}p {stop:.1f}p 0 {STEP_PS}p\nwrdata kick.txt {probes}\n"
    return f"""* line at its lock point with charge kicks, band {band}, vctrl {vctrl:.4f} V
{spice.header()}{spice.cells(['tap_load'])}
vsupply vdd 0 {supply}
vcontrol vctrl_source 0 {vctrl:.5f}
rcontrol vctrl_source vctrl 1k
{band_levels}{spice.clock_source('clk', period_ps, clock_ps)}{loads}{line_body()}{kick_sources(kicks)}
{initial}.control
{analysis}.endc
.end
"""


def settling_ps(period_ps):
    """End of the power-up run, a whole number of clock periods after the clock starts."""
    return START_PS + SETTLE_CYCLES * period_ps


def settled_ps(period_ps):
    """Time in a restarted run from which its tap 8 edges are counted."""
    return RESTART_CYCLES * period_ps


def stop_ps(period_ps, count):
    """End of a restarted run that kicks count edges, one after another."""
    return settled_ps(period_ps) + (count + 1 + TRAIL_CYCLES) * period_ps


def settle(folder, band, vctrl, vbp, period_ps):
    """Powers the line up at its lock point and returns its end state."""
    power_up = POWER_UP[spice.base_corner()]
    try:
        spice.run(kick_deck(band, vctrl, vbp, period_ps, settling_ps(period_ps), power_up=power_up), folder, "kick")
    except spice.SimulationError as error:
        if power_up[1] <= STEP_PS or "timestep too small" not in str(error).lower():
            raise
        print(f"{folder}: the power-up stalled at {power_up[1]:g} ps, run again at {STEP_PS:g} ps",
              file=sys.stderr, flush=True)
        spice.run(kick_deck(band, vctrl, vbp, period_ps, settling_ps(period_ps), power_up=("trap", STEP_PS)),
                  folder, "kick")
    return macro.read_state(pathlib.Path(folder) / "state.ic")


def run_kicks(folder, state, band, vctrl, period_ps, count, kicks=()):
    """One run from the settled state, long enough for count kicks, and its waveforms."""
    deck = kick_deck(band, vctrl, None, period_ps, stop_ps(period_ps, count), kicks, state)
    spice.run(deck, folder, "kick", written=True)
    return spice.read_columns(pathlib.Path(folder) / "kick.txt", PROBES)


# ---------------------------------------------------------------- kick plan
# Kicks of a node spread from its crossing lead: their number, their leads in ps after
# and before the crossing, and whether one further kick goes SPARSE ps beyond them,
# where Gamma should be near zero. CML nodes sit at a rail through a load of tens of
# ps, so a kick well before the crossing still moves it.
SPREAD = {
    "receiver": (3, 8.0, 24.0, True),
    "stage":    (8, 12.0, 96.0, False),
    "drive":    (2, 4.0, 12.0, False),
    "tap":      (2, 2.0, 8.0, False),
}
SPARSE = 75.0

# The buffer's converter nodes keep a charge from the falling edge before, so they are
# kicked near both edges, at these leads from their crossing lead.
BOTH_EDGES = (-5.0, 20.0, 90.0, 115.0)

LINEARITY     = ("stage", "conv")
LEAST_LEAD_PS = 2 * KICK_PS


def plan(leads):
    """Kicks on successive edges, with their leads and charges.

    leads holds each node's crossing lead on tap 8 in ps. Edge 0, the first
    tap 8 rise after settling, is left alone. Successive kicks change sign, so
    the slow part of each kick's effect, which reaches later edges through
    the bias lines, largely cancels on the next.
    """
    kicks = []
    for node, (net, _, charge, _) in NODES.items():
        centre = leads[node]
        if node in SPREAD:
            count, after, before, sparse = SPREAD[node]
            grid = list(numpy.linspace(centre - after, centre + before, count))
            if sparse:
                grid.append(centre + before + SPARSE)
        else:
            grid = [centre + lead for lead in BOTH_EDGES]
        grid = sorted({round(max(lead, LEAST_LEAD_PS), 3) for lead in grid})
        kicks += [dict(node=node, net=net, lead_ps=lead, charge_fc=charge) for lead in grid]
        if node in LINEARITY:
            nearest = min(grid, key=lambda lead: abs(lead - centre - 3.0))
            kicks.append(dict(node=node, net=net, lead_ps=nearest, charge_fc=2 * charge, large=True))
    for index, kick in enumerate(kicks):
        kick["edge"] = index + 1
        kick["charge_fc"] *= 1 if index % 2 == 0 else -1
    return kicks


def kick_count():
    return len(plan({node: 100.0 for node in NODES}))


def place(kicks, reference_rises_s, period_ps):
    """Kick times from the kick-free run's tap 8 rises."""
    rises = edges_after_settling(reference_rises_s, period_ps)
    if rises.size <= max(kick["edge"] for kick in kicks):
        raise measure.MeasurementError("the kick-free run ended before the last kicked edge")
    for kick in kicks:
        kick["time_ps"] = rises[kick["edge"]] - kick["lead_ps"]
    return kicks


# ---------------------------------------------------------------- edges
def mid_level(signal):
    signal = numpy.asarray(signal, dtype=float)
    return float((signal.max() + signal.min()) / 2)


def tap_rises(table, vdd):
    return measure.crossings(table["time"], table["tap8"], vdd / 2, "rise")


def edges_after_settling(rises_s, period_ps):
    """Tap 8 rises in ps from the first after settling, checked to be one a period."""
    rises = numpy.asarray(rises_s, dtype=float) * 1e12
    rises = rises[rises > settled_ps(period_ps) - period_ps / 2]
    if rises.size < 2:
        raise measure.MeasurementError("tap 8 does not rise after settling")
    steps = numpy.diff(rises)
    if numpy.any(numpy.abs(steps - period_ps) > period_ps / 4):
        raise measure.MeasurementError("tap 8 lost or gained an edge")
    return rises


def lead_ps(table, vdd, node, period_ps):
    """Mean time from the node's crossing to the tap 8 rise its edge becomes, in ps.

    The next tap 8 rise can belong to an earlier edge still in the line, so
    whole periods are added to come nearest the node's expected lead.
    """
    net, edge, _, expected = NODES[node]
    time = table["time"]
    late = time > (settled_ps(period_ps) - period_ps) * 1e-12
    rises = tap_rises(table, vdd)
    crossings = measure.crossings(time[late], table[net][late], mid_level(table[net][late]), edge)
    if crossings.size < 2:
        raise measure.MeasurementError(f"{net} does not switch in the reference run")
    following = float(numpy.mean(measure.following(crossings, rises))) * 1e12
    return following - round(following / period_ps - expected) * period_ps


def bias_point(table, time_s):
    """Probed voltages at one instant."""
    return {net: float(numpy.interp(time_s, table["time"], table[net])) for net in PROBES}


def edge_shifts(reference, kicked, vdd, period_ps, kicks):
    """Shift in ps of each kick's own tap 8 rise against the kick-free run.

    Also returns the largest shift of the edge before the first kick and of
    the trailing edges after the last, which bounds what a kick leaves on
    later edges.
    """
    before = edges_after_settling(tap_rises(reference, vdd), period_ps)
    after = edges_after_settling(tap_rises(kicked, vdd), period_ps)
    count = min(before.size, after.size)
    last = max(kick["edge"] for kick in kicks)
    if count < last + 2:
        raise measure.MeasurementError("a run ended before the last kicked edge")
    shifts = after[:count] - before[:count]
    untouched = numpy.concatenate([shifts[:1], shifts[last + 1:]])
    return [float(shifts[kick["edge"]]) for kick in kicks], float(numpy.max(numpy.abs(untouched)))


# ---------------------------------------------------------------- .noise decks
def noise_sweep():
    low, high = NOISE_FREQUENCIES
    return f"dec {NOISE_POINTS} {low:.4g} {high:.4g}"


def noise_control(points, sources, outputs):
    """One .noise a point and an output, each spectrum to its own file.

    ngspice names the spectrum of its k-th noise analysis noise(2k+1).
    """
    lines, analysis = [], 0
    for index, point in enumerate(points):
        for source, value in sources(point).items():
            lines.append(f"alter {source} dc={value:.6f}")
        for output in outputs:
            lines.append(f"noise v(sense_{output}) vdrive {noise_sweep()}")
            lines.append(f"setplot noise{2 * analysis + 1}")
            lines.append(f"wrdata {output}_{index}.txt onoise_spectrum")
            analysis += 1
    return "\n".join(lines) + "\n"


def held(nets, point):
    """DC sources holding nets at a bias point, and a sense of each one's current."""
    lines = []
    for name, net in nets.items():
        lines.append(f"vhold_{name} {net} 0 {point[name]:.6f}")
        lines.append(f"hsense_{name} sense_{name} 0 vhold_{name} 1")
    return "\n".join(lines) + "\n"


def stage_deck(points, band):
    """Delay stage held at its inputs and outputs, for the short-circuit noise current of out_p."""
    steps = [int(band < k) for k in (1, 2, 3)]
    first = points[0]
    nets = {"out_p": "out_p", "out_n": "out_n"}
    start = dict(out_p=first["xline.s4_p"], out_n=first["xline.s4_n"])

    def sources(point):
        return {"vdrive": point["xline.s3_p"], "vin_n": point["xline.s3_n"], "vbn": point["vbn"],
                "vbp": point["vbp"], "vhold_out_p": point["xline.s4_p"], "vhold_out_n": point["xline.s4_n"]}

    return f"""* delay stage at bias points of the cycle
{spice.header()}{spice.cells(['delay_stage'])}
vsupply vdd 0 {{vdd}}
vdrive in_p 0 {first['xline.s3_p']:.6f} ac 1
vin_n in_n 0 {first['xline.s3_n']:.6f}
vbn vbn 0 {first['vbn']:.6f}
vbp vbp 0 {first['vbp']:.6f}
vstep1 step1_b 0 {{{steps[0]}*vdd}}
vstep2 step2_b 0 {{{steps[1]}*vdd}}
vstep3 step3_b 0 {{{steps[2]}*vdd}}
{held(nets, start)}xstage vdd 0 in_p in_n out_p out_n vbn vbp step1_b step2_b step3_b delay_stage
.control
{noise_control(points, sources, ['out_p'])}.endc
.end
"""


def receiver_deck(points):
    """Clock receiver held at its outputs, driven by the clock's levels at each point."""
    nets = {"line_p": "out_p", "line_n": "out_n"}
    first = points[0]

    def sources(point):
        return {"vdrive": point["clk_p"], "vin_n": point["clk_n"], "vbias": point["bias_n"],
                "vhold_line_p": point["line_p"], "vhold_line_n": point["line_n"]}

    return f"""* clock receiver at bias points of the cycle
{spice.header()}{spice.cells(['clock_receiver'])}
vsupply vdd 0 {{vdd}}
vdrive in_p 0 {first['clk_p']:.6f} ac 1
vin_n in_n 0 {first['clk_n']:.6f}
vbias bias_n 0 {first['bias_n']:.6f}
{held(nets, first)}xreceiver vdd 0 in_p in_n bias_n out_p out_n clock_receiver
.control
{noise_control(points, sources, ['line_p'])}.endc
.end
"""


BUFFER_NETS = {"load_p": "xbuffer.load_p", "load_n": "xbuffer.load_n", "fold": "xbuffer.fold",
               "conv": "xbuffer.conv", "drive": "xbuffer.drive", "tap": "tap", "hold": "xbuffer.hold",
               "err_d": "xbuffer.err_d"}


def buffer_deck(points, outputs):
    """Tap buffer with its converter nodes held, for the short-circuit noise currents of outputs."""
    probe = {"load_p": "xline.xbuffer8.load_p", "load_n": "xline.xbuffer8.load_n", "fold": "xline.xbuffer8.fold",
             "conv": "xline.xbuffer8.conv", "drive": "xline.xbuffer8.drive", "tap": "tap8",
             "hold": "xline.xbuffer8.hold", "err_d": "xline.xbuffer8.err_d"}
    first = {name: points[0][net] for name, net in probe.items()}

    def sources(point):
        values = {"vdrive": point["xline.s8_p"], "vin_n": point["xline.s8_n"], "vbias": point["bias_n"]}
        values.update({f"vhold_{name}": point[net] for name, net in probe.items()})
        return values

    # The duty loop's integrator, amplifier and sense nodes are held too, because at a
    # DC point the integrator rails and the sense nodes leave the matrix singular.
    return f"""* tap buffer at bias points of the cycle
{spice.header()}{spice.cells(['tap_buffer'])}
vsupply vdd 0 {{vdd}}
vsense_p xbuffer.sense_p 0 {{vdd/2}}
vsense_n xbuffer.sense_n 0 {{vdd/2}}
vdrive in_p 0 {points[0]['xline.s8_p']:.6f} ac 1
vin_n in_n 0 {points[0]['xline.s8_n']:.6f}
vbias bias_n 0 {points[0]['bias_n']:.6f}
{held(BUFFER_NETS, first)}xbuffer vdd 0 in_p in_n bias_n tap tap_b tap_buffer
.control
{noise_control(points, sources, outputs)}.endc
.end
"""


def bias_start(point):
    """A .nodeset of the reference and replica bias at the lock point's levels.

    The bias's operating point at ff can fail in gmin and source stepping and
    in the transient operating point from ngspice's own start, and converges
    from the levels that the lock point's transient holds. The reference's own
    nodes keep its operating point off the zero-current state.
    """
    nets = ["vbn", "vbp", "bias_n"] + sorted(net for net in point if net.lower().startswith("xreference."))
    return ".nodeset " + " ".join(f"v({net})={point[net]:.6f}" for net in nets) + "\n"


def bias_deck(point, band):
    """Replica bias at the lock point, loaded by the line's ten stages, with vctrl as the noise input.

    Each stage is held at the inputs of stage 4 at that point, so its tail and
    load gates load vbn and vbp as in the line.
    """
    steps = [int(band < k) for k in (1, 2, 3)]
    stages = "".join(f"xstage{k} vdd 0 in_p in_n out{k}_p out{k}_n vbn vbp step1_b step2_b step3_b delay_stage\n"
                     for k in range(10))
    return f"""* replica bias at the lock point with its stage loads
{spice.header()}{spice.cells(['bias_reference', 'replica_bias', 'delay_stage'])}
vsupply vdd 0 {{vdd}}
vdrive vctrl 0 {point['vctrl']:.6f} ac 1
vin_p in_p 0 {point['xline.s3_p']:.6f}
vin_n in_n 0 {point['xline.s3_n']:.6f}
vstep1 step1_b 0 {{{steps[0]}*vdd}}
vstep2 step2_b 0 {{{steps[1]}*vdd}}
vstep3 step3_b 0 {{{steps[2]}*vdd}}
xreference vdd 0 bias_n bias_reference
xbias vdd 0 vctrl vbn vbp bias_n pump_p pump_n replica_bias
{stages}{bias_start(point)}.control
noise v(vbn) vdrive {noise_sweep()}
setplot noise1
wrdata vbn_out.txt onoise_spectrum
wrdata vbn_in.txt inoise_spectrum
noise v(vbp) vdrive {noise_sweep()}
setplot noise3
wrdata vbp_out.txt onoise_spectrum
wrdata vbp_in.txt inoise_spectrum
.endc
.end
"""


def run_bias(point, band, folder):
    """Output noise of vbn and vbp in V^2/Hz, each over its low-frequency gain from vctrl squared."""
    folder = pathlib.Path(folder)
    run_deck(bias_deck(point, band), folder)
    referred = {}
    for name in ("vbn", "vbp"):
        output = numpy.loadtxt(folder / f"{name}_out.txt", ndmin=2)
        source = numpy.loadtxt(folder / f"{name}_in.txt", ndmin=2)
        if output.shape != source.shape or output.shape[1] != 2 or not numpy.all(numpy.isfinite(output)) \
                or not numpy.all(numpy.isfinite(source)) or numpy.any(source[:, 1] <= 0):
            raise NoiseError(f"{folder}: garbled spectrum of {name}")
        gain = output[0, 1] / source[0, 1]
        referred[name] = (output[:, 0], (output[:, 1] / gain) ** 2)
    return referred


def pump_deck(vctrl, states, point):
    """Bias and charge pump with vctrl held, one .noise for each pump state.

    states maps a name to the levels of det_clk and decision, and point holds
    the lock point's bias levels.
    """
    points = list(states.values())

    def sources(point):
        return {"vclock": point[0], "vdecision": point[1]}

    return f"""* charge pump noise current into vctrl
{spice.header()}{spice.cells(['bias_reference', 'replica_bias', 'charge_pump'])}
vsupply vdd 0 {{vdd}}
vdrive bias_vctrl 0 {vctrl:.6f} ac 1
vclock det_clk 0 {points[0][0]:.6f}
vdecision decision 0 {points[0][1]:.6f}
venable pump_enable 0 {{vdd}}
vcoarse coarse 0 0
vreset vctrl_reset 0 0
{held({'vctrl': 'vctrl'}, {'vctrl': vctrl})}xreference vdd 0 bias_n bias_reference
xbias vdd 0 bias_vctrl vbn vbp bias_n pump_p pump_n replica_bias
xpump vdd 0 det_clk decision pump_enable coarse vctrl_reset pump_p pump_n vctrl charge_pump
{bias_start(point)}.control
{noise_control(points, sources, ['vctrl'])}.endc
.end
"""


def run_deck(deck, folder):
    """Runs one .noise deck, and again with SHUNT_OHM on every node if its operating point fails."""
    try:
        return spice.run(deck, folder, "noise")
    except spice.SimulationError:
        log = pathlib.Path(folder) / "noise.log"
        text = log.read_text(errors="replace") if log.is_file() else ""
        if not any(failure in text for failure in OPERATING_POINT_FAILURES):
            raise
        log.replace(log.with_suffix(".failed.log"))
        print(f"{folder}: the operating point failed (log kept as noise.failed.log), rerun with {SHUNT_OHM:.0e} ohm on every node",
              file=sys.stderr, flush=True)
    return spice.run(deck.replace(".control\n", f".options rshunt={SHUNT_OHM:.0e}\n.control\n", 1), folder, "noise")


def run_noise(deck, folder, outputs, count):
    """Runs one .noise deck and returns, by output, count spectra of (frequency, A^2/Hz)."""
    folder = pathlib.Path(folder)
    run_deck(deck, folder)
    spectra = {}
    for output in outputs:
        spectra[output] = []
        for index in range(count):
            data = numpy.loadtxt(folder / f"{output}_{index}.txt", ndmin=2)
            if data.shape[1] != 2 or data.shape[0] < 2 or not numpy.all(numpy.isfinite(data)):
                raise NoiseError(f"{folder}: garbled spectrum of {output} at point {index}")
            spectra[output].append((data[:, 0], data[:, 1] ** 2))
    return spectra

# ----------------------------------------------------------------------------
# test_noise.py    known answers for the random jitter estimate
# ----------------------------------------------------------------------------
import math
import re
import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import measure
import noise as decks
from model import noise
from model.blocks import ModelError

PERIOD_PS = 200.0
VDD       = 0.7
EDGE_HZ   = 5e9


# ---------------------------------------------------------------- impulse sensitivity
def test_isf_from_edge_shifts():
    gamma = noise.isf([-1.0, 0.5, 2.0], [0.05, 0.05, -0.1])
    assert gamma == pytest.approx([-2e4, 1e4, -2e4])


@pytest.mark.parametrize("shifts, charges", [([1.0], [0.0]), ([1.0, 2.0], [0.05]), ([float("nan")], [0.05]),
                                             ([], [])])
def test_isf_refuses_garbled_kicks(shifts, charges):
    with pytest.raises(ModelError):
        noise.isf(shifts, charges)


def test_linearity_reads_the_larger_change():
    assert noise.linearity([1e4, 2e4], [1.1e4, 1.9e4]) == pytest.approx(0.1)
    assert noise.linearity([2e4, 1e4], [1.9e4, 1.1e4]) == pytest.approx(0.1)


# ---------------------------------------------------------------- sources
def test_split_psd_recovers_white_and_flicker():
    frequency = numpy.logspace(6, math.log10(2.5e9), 28)
    white, flicker = noise.split_psd(frequency, 3e-23 + 2e-17 / frequency)
    assert white == pytest.approx(3e-23, rel=1e-6)
    assert flicker == pytest.approx(2e-17, rel=1e-6)


@pytest.mark.parametrize("frequency, psd", [([1e6, 1e7], [1e-23, 1e-23]), ([1e6, 1e7, 1e8], [1e-23, -1e-23, 1e-23]),
                                            ([1e6, 1e7, 1e8], [1e-23, 1e-23])])
def test_split_psd_refuses_garbled_spectra(frequency, psd):
    with pytest.raises(ModelError):
        noise.split_psd(frequency, psd)


# ---------------------------------------------------------------- jitter of one node
def flat_node(gamma=1e4, white=2e-23, flicker=0.0, window_ps=50.0, points=51):
    lead = numpy.linspace(100e-12, (100 + window_ps) * 1e-12, points)
    return lead, numpy.full(points, gamma), numpy.full(points, white), numpy.full(points, flicker)


def test_white_variance_uses_half_the_one_sided_psd():
    lead, gamma, white, flicker = flat_node()
    white_part, flicker_part = noise.node_variance(lead, gamma, white, flicker, 1.0, EDGE_HZ)
    share = (2.5e9 - 1e6) / 2.5e9
    assert white_part == pytest.approx(1e8 * 2e-23 / 2 * 50e-12 * share, rel=1e-6)
    assert flicker_part == 0


def test_node_variance_ignores_sign_and_order_of_the_kicks():
    lead, gamma, white, flicker = flat_node()
    forward = noise.node_variance(lead, gamma, white, flicker, 6e6, EDGE_HZ)
    backward = noise.node_variance(lead[::-1], -gamma[::-1], white, flicker, 6e6, EDGE_HZ)
    assert backward == pytest.approx(forward)


def test_flicker_follows_the_signed_area_of_gamma():
    lead, gamma, white, flicker = flat_node(flicker=1e-17, white=0.0)
    _, same = noise.node_variance(lead, gamma, white, flicker, 1.0, EDGE_HZ)
    area = 1e4 * 50e-12 * math.sqrt(1e-17)
    assert same == pytest.approx(area ** 2 * math.log(2.5e9 / 1e6), rel=1e-6)
    gamma[lead > lead.mean()] *= -1
    gamma[numpy.isclose(lead, lead.mean())] = 0
    _, cancelled = noise.node_variance(lead, gamma, white, flicker, 1.0, EDGE_HZ)
    assert cancelled < 1e-6 * same


def test_loop_bandwidth_takes_out_the_slow_part():
    assert noise.white_share(1e6, 2.5e9, 1e-3, EDGE_HZ) == pytest.approx(1.0, rel=1e-3)
    share = noise.white_share(1e6, 2.5e9, 6e6, EDGE_HZ)
    assert share == pytest.approx(1 - 6e6 * math.pi / 2 / 2.5e9, rel=1e-3)
    assert noise.flicker_band(1e6, 2.5e9, 1e-3) == pytest.approx(math.log(2500), rel=1e-6)
    assert noise.flicker_band(1e6, 2.5e9, 6e6) < math.log(2500 / 6)


def test_node_variance_refuses_mismatched_inputs():
    lead, gamma, white, flicker = flat_node()
    with pytest.raises(ModelError):
        noise.node_variance(lead, gamma[:-1], white, flicker, 6e6, EDGE_HZ)
    with pytest.raises(ModelError):
        noise.node_variance(lead[:1], gamma[:1], white[:1], flicker[:1], 6e6, EDGE_HZ)
    white[3] = -1e-23
    with pytest.raises(ModelError):
        noise.node_variance(lead, gamma, white, flicker, 6e6, EDGE_HZ)


# ---------------------------------------------------------------- vctrl and bias
def test_vctrl_variance_matches_its_integral():
    gain, white, flicker, capacitance, bandwidth = 4e-10, 1e-28, 1e-22, 2.4e-12, 6e6
    frequency = numpy.logspace(6, math.log10(2.5e9), 200001)
    integrand = gain ** 2 * (white + flicker / frequency) / ((2 * math.pi * capacitance) ** 2
                                                            * (frequency ** 2 + bandwidth ** 2))
    expected = numpy.trapezoid(integrand, frequency)
    white_part, flicker_part = noise.vctrl_variance(gain, white, flicker, capacitance, bandwidth)
    assert white_part + flicker_part == pytest.approx(expected, rel=1e-4)
    with pytest.raises(ModelError):
        noise.vctrl_variance(gain, white, flicker, 0.0, bandwidth)


def test_band_variance_of_a_flat_spectrum():
    frequency = numpy.logspace(6, math.log10(2.5e9), 10)
    assert noise.band_variance(frequency, numpy.full(10, 4e-30)) == pytest.approx(4e-30 * (2.5e9 - 1e6), rel=1e-3)
    with pytest.raises(ModelError):
        noise.band_variance(frequency[2:], numpy.full(8, 4e-30))


def test_transit_averages_out_at_the_edge_rate():
    assert noise.transit([0.0], PERIOD_PS)[0] == pytest.approx(1.0)
    assert noise.transit([5e9], PERIOD_PS)[0] == pytest.approx(0.0, abs=1e-12)
    assert noise.transit([2.5e9], PERIOD_PS)[0] == pytest.approx((2 / math.pi) ** 2)


# ---------------------------------------------------------------- decision noise
def test_high_passed_rms_keeps_the_band_and_drops_the_drift():
    rate = 312.5e6
    time = numpy.arange(8192) / rate
    inside = 0.3 * numpy.sin(2 * math.pi * 300 * rate / 8192 * time)
    below = 5.0 * numpy.sin(2 * math.pi * 3 * rate / 8192 * time)
    assert noise.high_passed_rms(inside + below, rate) == pytest.approx(0.3 / math.sqrt(2), rel=0.02)
    with pytest.raises(ModelError):
        noise.high_passed_rms([0.1, float("nan")] * 20, rate)


def test_budget_relation():
    assert noise.budget_decision_ps(0.4, 0.25) == pytest.approx(math.sqrt(0.063))
    assert noise.budget_decision_ps(-0.4, 0.25) == pytest.approx(math.sqrt(0.063))


# ---------------------------------------------------------------- sum of parts
def test_root_sum_of_parts_in_either_order():
    assert noise.root_sum(dict(a=0.3, b=0.4)) == pytest.approx(0.5)
    assert noise.root_sum(dict(b=0.4, a=0.3)) == pytest.approx(0.5)
    for parts in (dict(a=-0.1), dict(a=float("nan")), {}):
        with pytest.raises(ModelError):
            noise.root_sum(parts)


# ---------------------------------------------------------------- edges of the kick runs
def tap_table(rises_ps, stop_ps):
    time = numpy.arange(0, stop_ps, 0.5) * 1e-12
    tap = numpy.zeros_like(time)
    for rise in rises_ps:
        ramp = numpy.clip((time * 1e12 - rise + 4) / 8, 0, 1)
        fall = numpy.clip((time * 1e12 - rise - PERIOD_PS / 2 + 4) / 8, 0, 1)
        tap += VDD * (ramp - fall)
    return {"time": time, "tap8": tap}


def kick_runs(moved):
    """A kick-free run and a kicked one of the same length."""
    settled = decks.settled_ps(PERIOD_PS)
    rises = numpy.arange(settled - 3 * PERIOD_PS + 37.0, settled + 12 * PERIOD_PS, PERIOD_PS)
    shifted = rises.copy()
    first = numpy.nonzero(rises > settled - PERIOD_PS / 2)[0][0]
    for edge, shift in moved.items():
        shifted[first + edge] += shift
    return tap_table(rises, rises[-1] + PERIOD_PS), tap_table(shifted, rises[-1] + PERIOD_PS)


def test_edge_shifts_read_each_kick_on_its_own_edge():
    reference, kicked = kick_runs({1: -0.8, 2: 0.3, 3: 0.02, 6: 0.01})
    kicks = [dict(edge=1), dict(edge=2), dict(edge=3)]
    shifts, untouched = decks.edge_shifts(reference, kicked, VDD, PERIOD_PS, kicks)
    assert shifts == pytest.approx([-0.8, 0.3, 0.02], abs=1e-3)
    assert untouched == pytest.approx(0.01, abs=1e-3)


def test_edge_shifts_fail_on_a_lost_edge():
    reference, kicked = kick_runs({})
    start = (decks.settled_ps(PERIOD_PS) + 2 * PERIOD_PS) * 1e-12
    kicked["tap8"][(kicked["time"] > start) & (kicked["time"] < start + 1.5 * PERIOD_PS * 1e-12)] = 0
    with pytest.raises(measure.MeasurementError):
        decks.edge_shifts(reference, kicked, VDD, PERIOD_PS, [dict(edge=1)])


def test_lead_picks_the_edge_the_crossing_becomes():
    time = numpy.arange(0, decks.settled_ps(PERIOD_PS) + 900, 0.5) * 1e-12
    tap = tap_table(numpy.arange(37.0, time[-1] * 1e12 + PERIOD_PS, PERIOD_PS), time[-1] * 1e12 + 0.5)
    table = {"time": time, "tap8": tap["tap8"][:time.size]}
    # the receiver crosses 270 ps ahead of its own tap 8 rise, 70 ps ahead of the next one
    table["line_p"] = numpy.interp(time, tap["time"] - 270e-12, tap["tap8"], period=PERIOD_PS * 1e-12)
    table["xline.s4_p"] = numpy.interp(time, tap["time"] - 150e-12, tap["tap8"], period=PERIOD_PS * 1e-12)
    assert decks.lead_ps(table, VDD, "receiver", PERIOD_PS) == pytest.approx(270.0, abs=0.5)
    assert decks.lead_ps(table, VDD, "stage", PERIOD_PS) == pytest.approx(150.0, abs=0.5)


def test_plan_alternates_signs_on_successive_edges():
    kicks = decks.plan({node: 100.0 for node in decks.NODES})
    assert [kick["edge"] for kick in kicks] == list(range(1, len(kicks) + 1))
    assert all(a["charge_fc"] * b["charge_fc"] < 0 for a, b in zip(kicks, kicks[1:]))
    assert {kick["node"] for kick in kicks if kick.get("large")} == set(decks.LINEARITY)
    assert len(kicks) == decks.kick_count()


def test_welch_psd_integrates_to_the_variance():
    rate = 312.5e6
    record = numpy.random.default_rng(3).normal(0.0, 0.2, 8192)
    grid, psd = noise.welch_psd(record, rate)
    assert numpy.trapezoid(psd, grid) == pytest.approx((0.2e-12) ** 2, rel=0.1)
    with pytest.raises(ModelError):
        noise.welch_psd(record[:100], rate)


def test_notes_name_each_part_over_its_budget():
    result = dict(rj_line_ps=0.2, rj_buffer_ps=0.2, rj_vctrl_ps=0.1, rj_decision_ps=0.25)
    found = noise.notes(result, dict(linearity=dict(stage=0.01, conv=0.3)))
    assert set(found) == {"rj_budget_line", "rj_linearity_conv"}
    result.update(rj_line_ps=0.1, rj_buffer_ps=0.1, rj_decision_ps=0.35)
    assert set(noise.notes(result, dict(linearity={}))) == {"rj_budget_decision"}


# ---------------------------------------------------------------- lock point before the fit
def test_block_lock_point_is_the_fitted_sets():
    from model import fit
    for corner in ("tt", "ss", "ff"):
        params = fit.load(ROOT / "tests" / "cases" / f"params_{corner}.json")
        found = noise.block_lock_point(params["line"]["vctrl_v"], params["line"]["delay_ps"], params["monitor"])
        assert found == noise.lock_point(params)
    params = fit.load(ROOT / "tests" / "cases" / "params_tt.json")
    with pytest.raises(ModelError):
        noise.block_lock_point(params["line"]["vctrl_v"], params["line"]["delay_ps"][:1], params["monitor"], 100.0)


def test_estimate_refuses_runs_at_another_lock_point(tmp_path):
    from model import fit
    params = fit.load(ROOT / "tests" / "cases" / "params_tt.json")
    band, vctrl = noise.lock_point(params)
    with pytest.raises(ModelError, match="noise runs"):
        noise.estimate(params, tmp_path, runs=dict(band=band, vctrl=vctrl + 0.01))


# ---------------------------------------------------------------- failed operating points
def failing_runs(monkeypatch, logs):
    """Replaces spice.run with one that writes each given log in turn and fails on it, and records the decks."""
    decks_run = []

    def run(deck, folder, name):
        decks_run.append(deck)
        if logs:
            text = logs.pop(0)
            pathlib.Path(folder).mkdir(parents=True, exist_ok=True)
            (pathlib.Path(folder) / f"{name}.log").write_text(text)
            raise decks.spice.SimulationError(f"{folder}/{name}.sp: {text.splitlines()[0]}")
        return "ok"

    monkeypatch.setattr(decks.spice, "run", run)
    return decks_run


@pytest.mark.parametrize("log", ["Warning: singular matrix:  check node n1\n",
                                 "Error: Transient op failed, timestep too small\n"
                                 "Error: The operating point could not be simulated successfully.\n"])
def test_failed_operating_point_is_rerun_with_a_shunt(monkeypatch, tmp_path, log):
    decks_run = failing_runs(monkeypatch, [log])
    assert decks.run_deck("* deck\n.control\nnoise v(a) vin dec 8 1e6 1e9\n.endc\n", tmp_path) == "ok"
    assert len(decks_run) == 2
    assert ".options rshunt=1e+12\n.control\n" in decks_run[1]
    assert ".options rshunt" not in decks_run[0]
    assert (tmp_path / "noise.failed.log").read_text() == log


@pytest.mark.parametrize("logs", [["Error: unknown subckt x\n"],
                                  ["Warning: singular matrix\n", "Warning: singular matrix\n"]])
def test_other_or_repeated_failures_are_raised(monkeypatch, tmp_path, logs):
    failing_runs(monkeypatch, logs)
    with pytest.raises(decks.spice.SimulationError):
        decks.run_deck("* deck\n.control\n.endc\n", tmp_path)


def test_bias_start_sets_the_bias_levels():
    text = decks.bias_start({"vbn": 0.28, "vbp": 0.386, "bias_n": 0.2564, "vctrl": 0.33})
    assert text == ".nodeset v(vbn)=0.280000 v(vbp)=0.386000 v(bias_n)=0.256400\n"
    with pytest.raises(KeyError):
        decks.bias_start({"vbn": 0.28, "vbp": 0.386})


# ---------------------------------------------------------------- power-up and restarts
def test_power_up_deck_writes_its_state_on_a_whole_clock_period(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setenv("MACKEREL_CORNER", "tt")
    stop = decks.settling_ps(PERIOD_PS)
    deck = decks.kick_deck(1, 0.4, 0.31, PERIOD_PS, stop)
    assert stop == 1000.0 + 17 * PERIOD_PS
    assert ((stop - decks.START_PS) / PERIOD_PS).is_integer()
    assert re.search(r"^\.options method=trap\n\.control\ntran 1\.0p 4400\.0p 4398\.0p 2\.0p uic\nwrnodev state\.ic$",
                     deck, re.MULTILINE)
    assert "wrdata" not in deck and ".ic v(vbp)=0.3100" in deck
    assert "pulse({vdd-0.25} {vdd-0.05} 1000.000p" in deck


def test_power_up_deck_at_ff_steps_1_ps(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setenv("MACKEREL_CORNER", "ff")
    deck = decks.kick_deck(1, 0.4, 0.31, PERIOD_PS, decks.settling_ps(PERIOD_PS))
    assert re.search(r"^\.options method=trap\n\.control\ntran 1\.0p 4400\.0p 4398\.0p 1\.0p uic$", deck,
                     re.MULTILINE)


@pytest.mark.parametrize("failure, runs", [("Timestep too small; trouble with node vctrl", ["2.0p", "1.0p"]),
                                           ("unknown subckt: xline", ["2.0p"])])
def test_a_stalled_power_up_runs_again_at_1_ps_and_nothing_else_does(monkeypatch, tmp_path, failure, runs):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setenv("MACKEREL_CORNER", "tt")
    steps = []

    def run(deck, folder, name):
        steps.append(re.search(r"^tran \S+ \S+ \S+ (\S+) uic$", deck, re.MULTILINE).group(1))
        if len(steps) == 1:
            raise decks.spice.SimulationError(f"{folder}/{name}.sp: {failure}")
        return "log"

    monkeypatch.setattr(decks.spice, "run", run)
    monkeypatch.setattr(decks.macro, "read_state", lambda path: {"vbp": 0.31})
    if len(runs) == 1:
        with pytest.raises(decks.spice.SimulationError):
            decks.settle(tmp_path, 1, 0.4, 0.31, PERIOD_PS)
    else:
        assert decks.settle(tmp_path, 1, 0.4, 0.31, PERIOD_PS) == {"vbp": 0.31}
    assert steps == runs


def test_restarted_deck_holds_every_node_and_starts_the_clock_at_once():
    state = {"vbp": 0.31, "xline.s4_p": 0.52, "xline.xbuffer8.n#dbody": 0.1}
    deck = decks.kick_deck(1, 0.4, None, PERIOD_PS, decks.stop_ps(PERIOD_PS, 34), state=state)
    for node, value in state.items():
        assert f".ic v({node})={value:.6e}" in deck
    assert "uic" not in deck and "wrnodev" not in deck and "wrdata kick.txt" in deck
    assert re.search(r"^tran 1\.0p 8200\.0p 0 1\.0p$", deck, re.MULTILINE) and "method=" not in deck
    assert "pulse({vdd-0.25} {vdd-0.05} 0.000p" in deck and "vsupply vdd 0 {vdd}\n" in deck


def test_restarted_runs_count_edges_after_their_quiet_cycles():
    assert decks.settled_ps(PERIOD_PS) == pytest.approx(3 * PERIOD_PS)
    assert decks.stop_ps(PERIOD_PS, 10) - decks.settled_ps(PERIOD_PS) == pytest.approx(14 * PERIOD_PS)
    rises = numpy.arange(37.0, 3000.0, PERIOD_PS) * 1e-12
    assert decks.edges_after_settling(rises, PERIOD_PS)[0] == pytest.approx(637.0)


@pytest.mark.parametrize("text", [None, "", ".ic v(vbp) = nan\n", ".ic v(vbp) 0.3\n"])
def test_settle_fails_on_a_missing_or_garbled_state(monkeypatch, tmp_path, text):
    def run(deck, folder, name):
        if text is not None:
            (pathlib.Path(folder) / "state.ic").write_text(text)
    monkeypatch.setattr(decks.spice, "run", run)
    with pytest.raises(decks.macro.BenchError):
        decks.settle(tmp_path, 1, 0.4, 0.31, PERIOD_PS)


def test_settle_returns_every_node_of_the_state(monkeypatch, tmp_path):
    def run(deck, folder, name):
        assert "wrnodev state.ic" in deck
        (pathlib.Path(folder) / "state.ic").write_text("* state\n.ic v(vbp) = 3.1e-01\n.ic v(xline.n#dbody) = -2e-02\n")
    monkeypatch.setattr(decks.spice, "run", run)
    assert decks.settle(tmp_path, 1, 0.4, 0.31, PERIOD_PS) == {"vbp": 0.31, "xline.n#dbody": -0.02}

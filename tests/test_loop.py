# ----------------------------------------------------------------------------
# test_loop.py    decision sampling and closing-run figures
# ----------------------------------------------------------------------------
import math
import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import loop
import macro
import measure
import spice
import trim

VDD = 0.7


def clock_and_decisions(values, delay_ps):
    """det_clk with a decision that settles delay_ps after each rising edge."""
    period = macro.DETECTOR_PS * 1e-12
    time = numpy.arange(0, (len(values) + 1) * period, 10e-12)
    clock = numpy.where(numpy.mod(time, period) < period / 2, VDD, 0.0)
    clock[0] = 0.0
    decision = numpy.zeros_like(time)
    for index, value in enumerate(values):
        start = index * period + delay_ps * 1e-12
        decision[time >= start] = value * VDD
    return dict(time=time, det_clk=clock, decision=decision)


def test_decisions_are_read_after_they_settle():
    values = [1, 0, 0, 1, 1, 0, 1]
    edges, read = macro.decisions(clock_and_decisions(values, 300), VDD)
    assert list(read[:len(values)]) == values
    assert numpy.diff(edges) == pytest.approx(macro.DETECTOR_PS * 1e-12, abs=20e-12)


def test_a_decision_later_than_the_sample_point_is_read_a_cycle_late():
    values = [1, 0, 1, 0, 1, 0]
    _, read_early = macro.decisions(clock_and_decisions(values, 300), VDD)
    _, read_late = macro.decisions(clock_and_decisions(values, 900), VDD)
    assert list(read_early) != list(read_late)


def test_decisions_fail_without_a_clock():
    table = dict(time=numpy.linspace(0, 1e-8, 100), det_clk=numpy.zeros(100), decision=numpy.zeros(100))
    edges, read = macro.decisions(table, VDD)
    assert edges.size == 0 and read.size == 0
    with pytest.raises(measure.MeasurementError):
        measure.reversals(read)


# ---------------------------------------------------------------- line delay from rest
PERIOD = macro.PERIOD_PS * 1e-12


def edges_from_rest(delay, count=12, start=1e-9):
    reference = start + PERIOD * numpy.arange(count)
    return reference, reference + delay


def quarter_taps(delay, count=12, start=1e-9, missing=0):
    """Rises of ref and taps 2, 4, 6 and 8 of a line whose quarters are equal, the first edges missing."""
    reference = start + PERIOD * numpy.arange(count)
    return [reference[missing:] + k * delay / 4 for k in range(5)]


def test_chain_delay_adds_the_quarters_whatever_edges_were_swallowed():
    for delay in (0.6 * PERIOD, 1.3 * PERIOD, 2.2 * PERIOD):
        for missing in (0, 3):
            assert macro.chain_delay(quarter_taps(delay, missing=missing), PERIOD, 0.0) == pytest.approx(delay)


def test_chain_delay_fails_without_a_clock_or_with_a_lost_edge():
    rises = quarter_taps(PERIOD)
    with pytest.raises(measure.MeasurementError):
        macro.chain_delay([edges[:3] for edges in rises], PERIOD, 0.0)
    rises[2] = numpy.delete(rises[2], -3)
    with pytest.raises(measure.MeasurementError):
        macro.chain_delay(rises, PERIOD, 0.0)


def test_absolute_delay_takes_its_turn_from_the_chain():
    for share in (0.6, 1.3):
        reference, taps = edges_from_rest(share * PERIOD)
        for chain in (share * PERIOD - 0.3 * PERIOD, share * PERIOD + 0.3 * PERIOD):
            assert macro.absolute_delay(reference, taps, PERIOD, chain) == pytest.approx(share * PERIOD, rel=1e-9)


@pytest.mark.parametrize("share", [0.3, 0.45, 1.6])
def test_absolute_delay_fails_outside_the_window(share):
    reference, taps = edges_from_rest(share * PERIOD)
    with pytest.raises(measure.MeasurementError):
        macro.absolute_delay(reference, taps, PERIOD, share * PERIOD)


def test_absolute_delay_without_window_reads_a_band_end():
    reference, taps = edges_from_rest(0.45 * PERIOD)
    assert macro.absolute_delay(reference, taps, PERIOD, 0.45 * PERIOD, window=False) == pytest.approx(0.45 * PERIOD)
    reference, taps = edges_from_rest(2.2 * PERIOD)
    assert macro.absolute_delay(reference, taps, PERIOD, 2.2 * PERIOD, window=False) == pytest.approx(2.2 * PERIOD)


def test_absolute_delay_fails_without_a_clock():
    reference, taps = edges_from_rest(PERIOD)
    with pytest.raises(measure.MeasurementError):
        macro.absolute_delay(reference, taps[:4], PERIOD, PERIOD)


# ---------------------------------------------------------------- edges and fitted sources
def trapezoid(rise_s, fall_s, period_s=PERIOD, cycles=4, step=0.1e-12):
    """A 0.7 V clock with linear edges of the given 20 to 80 % times."""
    time = numpy.arange(0, cycles * period_s, step)
    phase = numpy.mod(time, period_s)
    rise, fall = rise_s / 0.6, fall_s / 0.6
    high = period_s / 2
    value = numpy.clip(numpy.minimum(phase / rise, (high + fall - phase) / fall), 0, 1)
    return time, VDD * value


def test_edge_time_reads_each_edge():
    time, signal = trapezoid(10e-12, 16e-12)
    assert macro.edge_time(time, signal, VDD, "rise") == pytest.approx(10e-12, rel=0.02)
    assert macro.edge_time(time, signal, VDD, "fall") == pytest.approx(16e-12, rel=0.02)
    time, signal = trapezoid(16e-12, 10e-12)
    assert macro.edge_time(time, signal, VDD, "rise") == pytest.approx(16e-12, rel=0.02)


def test_edge_time_fails_on_a_flat_signal():
    time = numpy.linspace(0, 1e-9, 1000)
    with pytest.raises(measure.MeasurementError):
        macro.edge_time(time, numpy.full(time.size, VDD), VDD, "rise")


def evaluate(expression, time, control=0.0):
    """Evaluates a B-source expression of the bench in Python."""
    text = expression.replace("v(vctrl)", repr(control)).replace("floor", "math.floor")
    return eval(text, dict(math=math, min=min, max=max, time=time))


def test_waveform_falls_at_its_delay_and_holds_its_duty():
    expression = loop.waveform(VDD, PERIOD, "30e-12", 20e-12, 30e-12, 0.6)
    time = numpy.arange(0, 3 * PERIOD, 0.1e-12)
    signal = numpy.array([evaluate(expression, t) for t in time])
    falls = measure.crossings(time, signal, VDD / 2, "fall")
    rises = measure.crossings(time, signal, VDD / 2, "rise")
    assert falls[0] == pytest.approx(30e-12, abs=0.2e-12)
    assert numpy.diff(falls) == pytest.approx(PERIOD, abs=0.2e-12)
    assert rises[0] - falls[0] == pytest.approx(0.4 * PERIOD, abs=0.2e-12)
    assert macro.edge_time(time, signal, VDD, "fall") == pytest.approx(0.6 * 20e-12, rel=0.02)


def test_polynomial_gives_seconds_from_picoseconds():
    expression = loop.polynomial(numpy.array([10.0, -200.0, 250.0]), "v(vctrl)")
    assert evaluate(expression, 0.0, 0.3) == pytest.approx((10 * 0.09 - 60 + 250) * 1e-12)


def test_fit_is_solved_inside_the_window_only():
    coefficients = numpy.polyfit([0.25, 0.35, 0.5], [200.0, 180.0, 160.0], 2)
    vctrl = loop.solve_fit(coefficients, 190.0, 0.25, 0.57)
    assert numpy.polyval(coefficients, vctrl) == pytest.approx(190.0)
    assert 0.25 < vctrl < 0.35
    with pytest.raises(macro.BenchError):
        loop.solve_fit(coefficients, 230.0, 0.25, 0.57)


def test_delay_fit_passes_through_its_points():
    points = [dict(vctrl=0.25, delay_ps=200.0), dict(vctrl=0.28, delay_ps=194.0), dict(vctrl=0.3, delay_ps=190.5)]
    coefficients = loop.delay_fit(points, "delay_ps")
    for point in points:
        assert numpy.polyval(coefficients, point["vctrl"]) == pytest.approx(point["delay_ps"])


def test_delay_fit_needs_three_distinct_points():
    points = [dict(vctrl=0.3, delay_ps=190.0), dict(vctrl=0.3002, delay_ps=189.9), dict(vctrl=0.4, delay_ps=170.0)]
    with pytest.raises(macro.BenchError):
        loop.delay_fit(points, "delay_ps")
    with pytest.raises(macro.BenchError):
        loop.delay_fit(points[:2], "delay_ps")


# ---------------------------------------------------------------- restarts from a saved state
STATE = """* Intermediate Transient Solution
* Circuit: * loop bench tuning, band 1, vctrl 0.3725 v
* Recorded at simulation time: 1e-08
.ic v(vdd) = 0.7
.ic v(vctrl) = 0.372341
.ic v(xdut.xline.s0_p) = 0.512
.ic v(vbp) = 0.2875
.ic v(tap8) = -1.5e-06
"""


def test_read_state_gives_every_node(tmp_path):
    path = tmp_path / "state.ic"
    path.write_text(STATE)
    state = macro.read_state(path)
    assert state == {"vdd": 0.7, "vctrl": 0.372341, "xdut.xline.s0_p": 0.512, "vbp": 0.2875, "tap8": -1.5e-06}


def test_read_state_leaves_out_internal_nodes_when_asked(tmp_path):
    path = tmp_path / "state.ic"
    path.write_text(STATE + ".ic v(xdut.xline.m1#dnode) = 0.3\n")
    assert "xdut.xline.m1#dnode" in macro.read_state(path)
    assert "xdut.xline.m1#dnode" not in macro.read_state(path, internal=False)
    assert len(macro.read_state(path, internal=False)) == 5


@pytest.mark.parametrize("text", ["", "* Intermediate Transient Solution\n", STATE + ".ic v(tap7) = \n",
                                  STATE + ".ic v(tap7) = nan\n", STATE + ".ic v(tap7) = 0.5x\n",
                                  STATE + "garbage\n"])
def test_read_state_fails_on_a_missing_or_garbled_file(tmp_path, text):
    path = tmp_path / "state.ic"
    with pytest.raises(macro.BenchError):
        macro.read_state(path)
    path.write_text(text)
    with pytest.raises(macro.BenchError):
        macro.read_state(path)


def test_restart_deck_starts_every_node_and_the_clock_at_once(monkeypatch):
    monkeypatch.setattr(macro, "flat", lambda top, instance, nets: "")
    monkeypatch.setenv("MACKEREL_CORNER", "tt")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    state = {"vdd": 0.7, "vctrl": 0.372341, "vctrl_source": 0.3725, "xdut.xline.s0_p": 0.512, "vbp": 0.2875}
    deck = macro.tuning_deck(1, 0.4, 0.31, 24, state)
    assert ".ic v(vctrl)=4.000000e-01" in deck and ".ic v(vctrl_source)=4.000000e-01" in deck
    assert ".ic v(vbp)=3.100000e-01" in deck and ".ic v(xdut.xline.s0_p)=5.120000e-01" in deck
    assert "pulse({vdd-0.25} {vdd-0.05} 0.000p" in deck
    assert "vsupply vdd 0 {vdd}" in deck
    assert f"tran 1p {24 * macro.PERIOD_PS:.1f}p 0 2p\n" in deck
    assert "wrnodev state.ic" in deck
    cold = macro.tuning_deck(1, 0.4, 0.31, 40)
    assert ".ic v(vbp)=0.3100" in cold and "xdut.xline.s0_p" not in cold
    assert f"tran 1p {macro.TUNING_START_PS + 40 * macro.PERIOD_PS:.1f}p 0 2p uic" in cold
    assert f"pulse({{vdd-0.25}} {{vdd-0.05}} {macro.TUNING_START_PS:.3f}p" in cold


def square(time, delay_s, vdd=VDD, edge_s=10e-12, invert=False):
    """A clock of the bench's period rising at delay_s, with linear edges of edge_s."""
    phase = numpy.mod(time - delay_s, PERIOD)
    value = numpy.clip(numpy.minimum(phase / edge_s, (PERIOD / 2 + edge_s - phase) / edge_s), 0, 1)
    value[phase > PERIOD - edge_s] = 0.0
    return vdd * (1 - value if invert else value)


def restart_table(delay_ps, complement_ps, cycles=macro.RESTART_CYCLES):
    """Tuning record whose tap 8 and complement delays follow functions of time in ps."""
    time = numpy.arange(0, cycles * PERIOD + 0.05e-12, 0.25e-12)
    delay = delay_ps(time * 1e12) * 1e-12
    complement = complement_ps(time * 1e12) * 1e-12
    table = dict(time=time, ref=square(time, 0.0), ref_b=square(time, 0.0, invert=True))
    for k in (2, 4, 6, 8):
        table[f"tap{k}"] = square(time, delay * k / 8)
    table["tap8_b"] = square(time, complement, invert=True)
    return table


def test_restart_drift_reads_a_settled_run_as_still():
    table = restart_table(lambda t: 200.3 + 0 * t, lambda t: 199.8 + 0 * t)
    assert macro.restart_drift(table, VDD, True, macro.RESTART_CYCLES) < 1e-3


@pytest.mark.parametrize("moving", ["delay", "complement"])
def test_restart_drift_takes_the_larger_change_of_either_tap(moving):
    # 0.05 ps a cycle reads as about 0.1 ps over the last two cycles
    ramp = lambda t: 200.0 + 0.05 * t / macro.PERIOD_PS
    still = lambda t: 199.5 + 0 * t
    table = restart_table(ramp, still) if moving == "delay" else restart_table(still, ramp)
    drift = macro.restart_drift(table, VDD, True, macro.RESTART_CYCLES)
    assert drift == pytest.approx(macro.DRIFT_CYCLES * 0.05, rel=0.2)
    assert drift > macro.DRIFT_PS


def test_restart_drift_is_infinite_where_the_shorter_record_reads_nothing():
    table = restart_table(lambda t: 200.0 + 0 * t, lambda t: 200.0 + 0 * t, cycles=macro.SETTLED_EDGES + 1)
    assert macro.restart_drift(table, VDD, True, macro.SETTLED_EDGES + 1) == math.inf
    with pytest.raises(measure.MeasurementError):
        macro.restart_drift(restart_table(lambda t: 200.0 + 0 * t, lambda t: 200.0 + 0 * t, cycles=3), VDD, True, 3)
    del table["tap8_b"]
    with pytest.raises(KeyError):
        macro.restart_drift(table, VDD, True, macro.SETTLED_EDGES + 1)


def fake_restarts(monkeypatch, tmp_path, drifts):
    """tune with a seed, where each run reads the next of drifts and writes its own state."""
    runs = []
    monkeypatch.setattr(macro.BIAS, "vbp", lambda vctrl: 0.3)
    monkeypatch.setattr(macro, "tuning_deck", lambda band, vctrl, vbp, cycles, state=None: cycles)
    monkeypatch.setattr(macro, "read_state", lambda path: {"path": str(path)})
    monkeypatch.setattr(loop.spice, "read_columns", lambda path, names: dict(path=str(path)))
    monkeypatch.setattr(macro, "tuning_figures", lambda table, vdd, window, cycles, start: dict(delay_ps=cycles))
    monkeypatch.setattr(macro, "restart_drift", lambda table, vdd, window, cycles: drifts[len(runs) - 1])

    class Timer:
        def run(self, name, deck, folder, tag):
            runs.append((deck, pathlib.Path(folder)))

    point = macro.tune(tmp_path, 1, 0.4, Timer(), seed=dict(state="seed.ic"))
    return point, runs


def test_a_still_restart_gives_its_point_at_once(monkeypatch, tmp_path):
    point, runs = fake_restarts(monkeypatch, tmp_path, [macro.DRIFT_PS / 2])
    assert runs == [(macro.RESTART_CYCLES, tmp_path)]
    assert point["delay_ps"] == macro.RESTART_CYCLES and point["state"] == str(tmp_path / "state.ic")


def test_a_drifting_restart_goes_on_from_its_own_end_state(monkeypatch, tmp_path):
    point, runs = fake_restarts(monkeypatch, tmp_path, [2 * macro.DRIFT_PS])
    assert runs == [(macro.RESTART_CYCLES, tmp_path), (macro.CONTINUED_CYCLES, tmp_path / "continued")]
    assert point["delay_ps"] == macro.CONTINUED_CYCLES
    assert point["state"] == str(tmp_path / "continued" / "state.ic")
    assert macro.RESTART_CYCLES + macro.CONTINUED_CYCLES >= 24


def test_restart_drift_of_a_power_up_reads_after_the_clock_starts():
    start = macro.TUNING_START_PS
    ramp = lambda t: 200.0 + 0.05 * numpy.maximum(t - start, 0) / macro.PERIOD_PS
    still = lambda t: 199.5 + 0 * t
    table = restart_table(ramp, still, cycles=start / macro.PERIOD_PS + macro.RESTART_CYCLES)
    drift = macro.restart_drift(table, VDD, True, macro.RESTART_CYCLES, start)
    assert drift == pytest.approx(macro.DRIFT_CYCLES * 0.05, rel=0.2)
    table = restart_table(still, still, cycles=start / macro.PERIOD_PS + macro.RESTART_CYCLES)
    assert macro.restart_drift(table, VDD, True, macro.RESTART_CYCLES, start) < 1e-3


def fake_power_ups(monkeypatch, tmp_path, drifts, state=None):
    """tune without a seed, where each run reads the next of drifts and writes its own state."""
    runs = []
    monkeypatch.setattr(macro.BIAS, "vbp", lambda vctrl: 0.3)
    monkeypatch.setattr(macro, "tuning_deck",
                        lambda band, vctrl, vbp, cycles, state=None: (cycles, vbp, state and state["path"]))
    monkeypatch.setattr(macro, "read_state", lambda path: dict(path=str(path), vbp=0.31) if state is None else state)
    monkeypatch.setattr(loop.spice, "read_columns", lambda path, names: dict(path=str(path)))
    monkeypatch.setattr(macro, "tuning_figures",
                        lambda table, vdd, window, cycles, start=macro.TUNING_START_PS: dict(delay_ps=start + cycles))
    starts = []

    def drift(table, vdd, window, cycles, start_ps=0.0):
        starts.append(start_ps)
        return drifts[len(runs) - 1]

    monkeypatch.setattr(macro, "restart_drift", drift)

    class Timer:
        def run(self, name, deck, folder, tag):
            runs.append((deck, pathlib.Path(folder)))

    return lambda: macro.tune(tmp_path, 1, 0.4, Timer()), runs, starts


def test_a_still_power_up_gives_its_point_at_once(monkeypatch, tmp_path):
    tune, runs, starts = fake_power_ups(monkeypatch, tmp_path, [macro.DRIFT_PS / 2])
    point = tune()
    assert runs == [((macro.POWER_UP_CYCLES, 0.3, None), tmp_path)] and starts == [macro.TUNING_START_PS]
    assert point["delay_ps"] == macro.TUNING_START_PS + macro.POWER_UP_CYCLES
    assert point["state"] == str(tmp_path / "state.ic")
    assert macro.POWER_UP_CYCLES < macro.TUNING_CYCLES


def test_a_drifting_power_up_goes_on_from_its_own_end_state_as_it_stands(monkeypatch, tmp_path):
    tune, runs, starts = fake_power_ups(monkeypatch, tmp_path, [2 * macro.DRIFT_PS])
    point = tune()
    rest = macro.TUNING_CYCLES - macro.POWER_UP_CYCLES
    assert runs == [((macro.POWER_UP_CYCLES, 0.3, None), tmp_path),
                    ((rest, 0.31, str(tmp_path / "state.ic")), tmp_path / "continued")]
    assert starts == [macro.TUNING_START_PS]
    assert point["delay_ps"] == rest and point["drift_ps"] == 2 * macro.DRIFT_PS
    assert point["state"] == str(tmp_path / "continued" / "state.ic")


def test_a_drifting_power_up_fails_on_a_state_without_vbp(monkeypatch, tmp_path):
    tune, runs, _ = fake_power_ups(monkeypatch, tmp_path, [2 * macro.DRIFT_PS], state=dict(path="x", vctrl=0.4))
    with pytest.raises(macro.BenchError, match="no vbp"):
        tune()
    assert len(runs) == 1


def test_a_power_up_given_its_cycles_is_taken_as_it_ends(monkeypatch, tmp_path):
    tune, runs, starts = fake_power_ups(monkeypatch, tmp_path, [2 * macro.DRIFT_PS])
    point = macro.tune(tmp_path, 1, 0.4, type("Timer", (), {"run": lambda self, *args: runs.append(args)})(),
                       cycles=20)
    assert len(runs) == 1 and starts == [] and point["delay_ps"] == macro.TUNING_START_PS + 20


def trim_deck_text(monkeypatch, state=None):
    monkeypatch.setattr(macro, "flat", lambda top, instance, nets: "")
    monkeypatch.setenv("MACKEREL_CORNER", "tt")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    return loop.trim_deck(59, 1, 0.4, 0.31, state)


def test_trim_deck_ends_on_the_edge_after_its_last_counted_decision(monkeypatch):
    deck = trim_deck_text(monkeypatch)
    stop = float(deck.split("\ntran 2p ")[1].split("p")[0])
    assert stop == macro.ENABLE_NS * 1000 + (trim.wait_cycles() + loop.VOTES) * macro.DETECTOR_PS
    assert " uic" in deck and "wrnodev state.ic" in deck


def test_a_restarted_trim_deck_switches_the_code_on_its_first_edge(monkeypatch):
    state = {"trim0_source": 0.0, "trim0": 0.0, "trim3_source": 0.7, "trim3": 0.7, "det_clk": 0.0,
             "xdut.xdetector.xcompare.trim0_b": 0.7, "vctrl": 0.1, "vbp": 0.2}
    deck = trim_deck_text(monkeypatch, state)
    stop = float(deck.split("\ntran 2p ")[1].split("p")[0])
    assert stop == (trim.wait_cycles() + loop.VOTES) * macro.DETECTOR_PS
    assert "pulse(0 {vdd} 0.0p" in deck and " uic" not in deck
    assert "vtrim0 trim0_source 0 {1*vdd}" in deck and "vtrim3 trim3_source 0 {1*vdd}" in deck
    assert ".ic v(trim0)=0.000000e+00" in deck and ".ic v(trim3)=7.000000e-01" in deck
    assert "trim0_source)" not in deck and "trim3_source)" not in deck
    assert ".ic v(xdut.xdetector.xcompare.trim0_b)=7.000000e-01" in deck
    assert ".ic v(vctrl)=4.000000e-01" in deck and ".ic v(vbp)=2.000000e-01" in deck


def test_nearest_seed_takes_the_closest_settled_point():
    points = [dict(vctrl=0.25, state="slow"), dict(vctrl=0.57), dict(vctrl=0.40, state="step")]
    assert loop.nearest_seed(points, 0.52)["state"] == "step"
    assert loop.nearest_seed(points, 0.30)["state"] == "slow"
    assert loop.nearest_seed([dict(vctrl=0.57)], 0.5) is None


def curve_point(vctrl, delay=lambda v: 120.0 + 3000.0 * (0.62 - v) ** 2):
    return dict(vctrl=vctrl, delay_ps=delay(vctrl))


@pytest.mark.parametrize("order", [1, -1])
def test_next_vctrl_lands_on_a_quadratic_curve_through_three_points(order):
    points = [curve_point(v) for v in (0.25, 0.57, 0.40)][::order]
    guess = loop.next_vctrl(points, 200.0)
    assert 120.0 + 3000.0 * (0.62 - guess) ** 2 == pytest.approx(200.0, abs=1e-9)
    assert guess == pytest.approx(0.62 - math.sqrt(80.0 / 3000.0), abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_next_vctrl_takes_the_secant_between_two_points(order):
    points = [dict(vctrl=0.3, delay_ps=240.0), dict(vctrl=0.5, delay_ps=160.0)][::order]
    assert loop.next_vctrl(points, 200.0) == pytest.approx(0.4)
    assert loop.next_vctrl(points, 220.0) == pytest.approx(0.35)


def test_next_vctrl_keeps_to_the_bracket_where_the_quadratic_leaves_it():
    # the three nearest points lie below 200 ps on a concave arc that never reaches it
    points = [dict(vctrl=0.30, delay_ps=230.0), dict(vctrl=0.40, delay_ps=199.0), dict(vctrl=0.42, delay_ps=198.5),
              dict(vctrl=0.44, delay_ps=197.5)]
    assert loop.next_vctrl(points, 200.0) == pytest.approx(0.30 + 0.1 * 30.0 / 31.0)
    assert loop.next_vctrl(points[::-1], 200.0) == pytest.approx(0.30 + 0.1 * 30.0 / 31.0)


@pytest.mark.parametrize("points", [[dict(vctrl=0.3, delay_ps=240.0), dict(vctrl=0.5, delay_ps=230.0)],
                                    [dict(vctrl=0.3, delay_ps=180.0), dict(vctrl=0.5, delay_ps=160.0)],
                                    [dict(vctrl=0.3, delay_ps=240.0), dict(vctrl=0.5)]])
def test_next_vctrl_fails_without_a_bracket_or_a_delay(points):
    with pytest.raises((ValueError, KeyError)):
        loop.next_vctrl(points, 200.0)


@pytest.mark.parametrize("step, cycles", [(0.0, "near"), (0.0074, "near"), (0.01, "near"), (0.0101, "full"),
                                          (0.0173, "full")])
def test_restart_cycles_follow_the_step(step, cycles):
    expected = macro.NEAR_RESTART_CYCLES if cycles == "near" else macro.RESTART_CYCLES
    assert macro.restart_cycles(step) == expected
    assert macro.NEAR_RESTART_CYCLES < macro.RESTART_CYCLES


@pytest.mark.parametrize("step", [-0.001, math.nan, math.inf])
def test_restart_cycles_fail_on_a_garbled_step(step):
    with pytest.raises(macro.BenchError):
        macro.restart_cycles(step)


def test_tune_near_restarts_from_the_nearest_point_for_the_length_of_its_step(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(macro, "tune", lambda folder, band, vctrl, timer, window=True, cycles=None, seed=None:
                        calls.append((vctrl, cycles, seed and seed["state"])))
    points = [dict(vctrl=0.25, state="slow"), dict(vctrl=0.57, state="fast"), dict(vctrl=0.40, state="step"),
              dict(vctrl=0.42)]
    for vctrl in (0.405, 0.42, 0.30):
        loop.tune_near(tmp_path, 1, vctrl, points, None)
    loop.tune_near(tmp_path, 1, 0.41, [dict(vctrl=0.41)], None)
    assert calls == [(0.405, macro.NEAR_RESTART_CYCLES, "step"), (0.42, macro.RESTART_CYCLES, "step"),
                     (0.30, macro.RESTART_CYCLES, "slow"), (0.41, None, None)]


def test_secant_restarts_each_step_from_the_nearest_settled_point(monkeypatch, tmp_path):
    seeds = []

    def tune(folder, band, vctrl, timer, window=True, cycles=None, seed=None):
        seeds.append(None if seed is None else seed["vctrl"])
        delay = 120.0 + 3000.0 * (0.62 - vctrl) ** 2
        return dict(vctrl=vctrl, delay_ps=delay, complement_ps=delay, state=str(folder))

    monkeypatch.setattr(macro, "tune", tune)
    ends = [dict(vctrl=0.25, delay_ps=530.7, state="slow"), dict(vctrl=0.57, delay_ps=127.5)]
    loop.secant(tmp_path, 1, ends, 200.0, 0.3, macro.Log(), None)
    assert seeds[0] == 0.25 and None not in seeds


# ---------------------------------------------------------------- run length
def test_settling_cycles_follow_the_step():
    short = loop.settling_cycles(0.4, -10.0)
    long = loop.settling_cycles(0.2, -10.0)
    fixed = loop.LEAST_REVERSALS * 2 + loop.HOLD_CYCLES
    assert short == math.ceil(loop.SETTLING_MARGIN * 25) + fixed
    assert long - fixed == pytest.approx(2 * (short - fixed), abs=1)
    with pytest.raises(macro.BenchError):
        loop.settling_cycles(0.0, -10.0)


def test_trim_offset_follows_the_distance_from_mid_scale():
    found = dict(trim_step_mv=1.5, slope_mv_per_ps=-3.0)
    assert loop.trim_offset_ps(found, 59) == pytest.approx(-2.5)
    assert loop.trim_offset_ps(found, 70) == pytest.approx(3.0)
    assert loop.trim_offset_ps(dict(found, slope_mv_per_ps=3.0), 59) == pytest.approx(2.5)
    assert loop.trim_offset_ps(found, macro.TRIM_MIDDLE) == 0.0


@pytest.mark.parametrize("found", [dict(trim_step_mv=1.5, slope_mv_per_ps=0.0),
                                   dict(trim_step_mv=float("nan"), slope_mv_per_ps=-3.0)])
def test_trim_offset_fails_without_a_step_or_slope(found):
    with pytest.raises(macro.BenchError):
        loop.trim_offset_ps(found, 59)
    with pytest.raises(KeyError):
        loop.trim_offset_ps(dict(trim_step_mv=1.5), 59)


# ---------------------------------------------------------------- ten-cycle checks
def test_divide_count_reads_sixteen_and_a_wrong_ratio():
    reference = 1e-9 + PERIOD * numpy.arange(200)
    clock = 1e-9 + 16 * PERIOD * numpy.arange(10) - 30e-12
    assert loop.divide_count(reference, clock) == [16] * 9
    clock = 1e-9 + 8 * PERIOD * numpy.arange(10) - 30e-12
    assert loop.divide_count(reference, clock) == [8] * 9
    with pytest.raises(measure.MeasurementError):
        loop.divide_count(reference, clock[:1])


def test_correction_sign_of_a_right_and_a_swapped_pump():
    values = numpy.array([1, 1, 0, 1, 0, 0, 1, 0, 1, 1])
    right = numpy.concatenate([[0.0], numpy.cumsum(numpy.where(values[:-1] == 1, 0.4, -0.4))])
    assert loop.correction_sign(right, values) == 1.0
    assert loop.correction_sign(-right, values) == 0.0


def test_correction_sign_fails_on_garbled_input():
    with pytest.raises(measure.MeasurementError):
        loop.correction_sign([0.0, 0.4, 0.8], [1, 1])
    with pytest.raises(measure.MeasurementError):
        loop.correction_sign([0.0, 0.4, 0.8], [1, 2, 1])
    with pytest.raises(measure.MeasurementError):
        loop.correction_sign([0.5, 0.5, 0.5], [1, 0, 1])


def test_cycle_errors_use_the_idle_half_of_each_cycle():
    clock = 1e-9 + macro.DETECTOR_PS * 1e-12 * numpy.arange(3)
    edge_times = 1e-9 + PERIOD * numpy.arange(48)
    errors = numpy.where(numpy.mod(numpy.arange(48), 16) < 8, 1e-12, 5e-12)
    assert loop.cycle_errors(edge_times, errors, clock) == pytest.approx([1e-12] * 3)
    with pytest.raises(measure.MeasurementError):
        loop.cycle_errors(edge_times, errors, clock + 1e-6)


# ---------------------------------------------------------------- trim search
def fake_votes(monkeypatch, count):
    runs = []

    def vote(folder, code, band, vctrl, timer, state=None):
        runs.append((code, state))
        return count(code), f"end of {code}"

    monkeypatch.setattr(loop, "vote", vote)
    return runs


def test_auto_zero_visits_the_codes_in_the_logics_order_each_from_the_last(monkeypatch):
    half, votes = loop.VOTES // 2, loop.VOTES
    runs = fake_votes(monkeypatch, lambda code: 0 if code <= 70 else (half if code == 71 else votes))
    assert loop.auto_zero("unused", 0, 0.3, macro.Log(), None) == 71
    assert [code for code, _ in runs] == [64, 96, 80, 72, 68, 70, 71, 71, 72, 71, 72]
    assert [state for _, state in runs] == [None] + [f"end of {code}" for code, _ in runs[:-1]]
    runs = fake_votes(monkeypatch, lambda code: 0 if code < 40 else votes)
    assert loop.auto_zero("unused", 0, 0.3, macro.Log(), None) == 39
    assert [code for code, _ in runs] == [64, 32, 48, 40, 36, 38, 39, 39, 40, 39, 40]


def test_auto_zero_vote_counts_all_four_visits(monkeypatch):
    votes = loop.VOTES
    search = [votes, 0, votes, votes, votes, 0, 0]
    for visits, choice in (([0, votes, 0, 0], 36), ([0, votes, votes, 0], 35), ([votes, 0, 0, 0], 36),
                           ([0, 0, votes, votes], 35), ([0, 0, 0, votes], 36)):
        answers = iter(search + visits)
        runs = fake_votes(monkeypatch, lambda code: next(answers))
        assert loop.auto_zero("unused", 0, 0.3, macro.Log(), None) == choice
        assert [code for code, _ in runs] == [64, 32, 48, 40, 36, 34, 35, 35, 36, 35, 36]


@pytest.mark.parametrize("share", [0, 1])
def test_auto_zero_fails_at_either_end_of_the_range(monkeypatch, share):
    fake_votes(monkeypatch, lambda code: share * loop.VOTES)
    with pytest.raises(macro.BenchError):
        loop.auto_zero("unused", 0, 0.3, macro.Log(), None)


def visit_record(values):
    """det_clk and decisions with one rising edge a value."""
    table = clock_and_decisions(values, 100)
    keep = table["time"] < (len(values) - 0.1) * macro.DETECTOR_PS * 1e-12
    return {name: column[keep] for name, column in table.items()}


def test_a_trim_run_counts_after_the_wait_and_fails_on_a_missing_decision(monkeypatch, tmp_path):
    table = {}
    monkeypatch.setattr(macro.BIAS, "vbp", lambda vctrl: 0.3)
    monkeypatch.setattr(loop, "trim_deck", lambda *args: "")
    monkeypatch.setattr(spice, "read_columns", lambda path, names: table)

    class Timer:
        def run(self, *args):
            pass

    wait = trim.wait_cycles()
    table.update(visit_record([1] * wait + [0] * loop.VOTES))
    assert loop.vote(tmp_path, 64, 0, 0.3, Timer()) == (0, str(tmp_path / "state.ic"))
    table.update(visit_record([0] * wait + [1] * loop.VOTES))
    assert loop.vote(tmp_path, 64, 0, 0.3, Timer()) == (loop.VOTES, str(tmp_path / "state.ic"))
    for values in ([1] * (wait + loop.VOTES - 1), [1] * (wait + loop.VOTES + 1)):
        table.clear()
        table.update(visit_record(values))
        with pytest.raises(macro.BenchError):
            loop.vote(tmp_path, 64, 0, 0.3, Timer())


# ---------------------------------------------------------------- band and lock point search
def fake_line(monkeypatch, slow_ends, fast_ps=130.0, corner="tt"):
    """Each band falls linearly from its slow end at 0.36 of vdd to fast_ps at 0.82 of vdd."""
    monkeypatch.setenv("MACKEREL_CORNER", corner)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    vdd = loop.spice.supply()
    low, high = (share * vdd for share in loop.line.VCTRL_WINDOW)
    visited = []

    def tune(folder, band, vctrl, timer, window=True, cycles=None, seed=None):
        visited.append((band, round(vctrl, 4), cycles, seed and seed["state"], str(folder)))
        delay = slow_ends[band] + (fast_ps - slow_ends[band]) * (vctrl - low) / (high - low)
        return dict(vctrl=vctrl, delay_ps=delay, complement_ps=delay, state=str(folder))

    monkeypatch.setattr(macro, "tune", tune)
    return visited


def test_lock_point_is_found_in_the_first_band_that_reaches_the_period(monkeypatch, tmp_path):
    visited = fake_line(monkeypatch, [180.0, 260.0, 340.0, 420.0])
    band, lock, points = loop.find_lock_point(tmp_path, macro.Log(), None)
    assert band == 1
    assert lock["delay_ps"] == pytest.approx(200.0, abs=loop.TUNING_AGREEMENT)
    assert points[-1]["delay_ps"] == pytest.approx(190.0, abs=1.0)
    assert {entry[0] for entry in visited} == {0, 1}
    ends = [entry for entry in visited if "_slow" in entry[4] or "_fast" in entry[4]]
    assert len(ends) == 3 and all(entry[2] is None for entry in ends)
    fast = [entry for entry in visited if entry[4].endswith("band1_fast")]
    assert len(fast) == 1 and fast[0][3].endswith("band1_slow")
    assert visited[0][3] is None and visited[1][3].endswith("band0_slow")


def test_lock_point_search_fails_where_no_band_reaches_or_a_band_starts_late(monkeypatch, tmp_path):
    fake_line(monkeypatch, [150.0, 160.0, 170.0, 180.0])
    with pytest.raises(macro.BenchError):
        loop.find_lock_point(tmp_path, macro.Log(), None)
    fake_line(monkeypatch, [260.0, 300.0, 340.0, 420.0], fast_ps=195.0)
    with pytest.raises(macro.BenchError):
        loop.find_lock_point(tmp_path, macro.Log(), None)


def test_secant_converges_on_a_curved_line_in_few_runs(monkeypatch, tmp_path):
    runs = []

    def tune(folder, band, vctrl, timer, window=True, cycles=None, seed=None):
        runs.append(vctrl)
        delay = 120.0 + 3000.0 * (0.62 - vctrl) ** 2
        return dict(vctrl=vctrl, delay_ps=delay, complement_ps=delay)

    monkeypatch.setattr(macro, "tune", tune)
    ends = [tune(None, 1, 0.25, None), tune(None, 1, 0.57, None)]
    runs.clear()
    point = loop.secant(tmp_path, 1, ends, 200.0, 0.3, macro.Log(), None)
    assert point["delay_ps"] == pytest.approx(200.0, abs=0.3)
    assert len(runs) <= 2


def curve_runs(monkeypatch):
    runs = []

    def tune(folder, band, vctrl, timer, window=True, cycles=None, seed=None):
        runs.append(vctrl)
        delay = 120.0 + 3000.0 * (0.62 - vctrl) ** 2
        return dict(vctrl=vctrl, delay_ps=delay, complement_ps=delay, state=str(folder))

    monkeypatch.setattr(macro, "tune", tune)
    return runs


@pytest.mark.parametrize("order", [1, -1])
def test_secant_takes_the_nearest_settled_point_within_agreement_without_a_run(monkeypatch, tmp_path, order):
    runs = curve_runs(monkeypatch)
    points = [dict(vctrl=0.25, delay_ps=530.7, state="slow"), dict(vctrl=0.57, delay_ps=127.5),
              dict(vctrl=0.4681, delay_ps=189.2, state="a"), dict(vctrl=0.4668, delay_ps=190.4, state="b")]
    point = loop.secant(tmp_path, 1, points[:2] + points[2:][::order], 190.0, 1.0, macro.Log(), None)
    assert point["state"] == "b" and runs == []


def test_secant_runs_where_the_near_point_is_not_settled(monkeypatch, tmp_path):
    runs = curve_runs(monkeypatch)
    points = [dict(vctrl=0.25, delay_ps=530.7, state="slow"), dict(vctrl=0.57, delay_ps=127.5),
              dict(vctrl=0.4674, delay_ps=189.9)]
    point = loop.secant(tmp_path, 1, points, 190.0, 1.0, macro.Log(), None)
    assert runs and point["delay_ps"] == pytest.approx(190.0, abs=1.0)


def test_secant_fails_on_a_point_without_a_delay(monkeypatch, tmp_path):
    curve_runs(monkeypatch)
    points = [dict(vctrl=0.25, delay_ps=530.7, state="slow"), dict(vctrl=0.57, state="fast")]
    with pytest.raises(KeyError):
        loop.secant(tmp_path, 1, points, 190.0, 1.0, macro.Log(), None)


def test_start_search_begins_from_the_lock_search_points(monkeypatch, tmp_path):
    runs = curve_runs(monkeypatch)
    ends = [dict(vctrl=0.25, delay_ps=530.7, state="slow"), dict(vctrl=0.57, delay_ps=127.5)]
    loop.secant(tmp_path / "alone", 1, list(ends), 190.0, 1.0, macro.Log(), None)
    alone = len(runs)

    tried = list(ends)
    loop.secant(tmp_path / "lock", 1, tried, 200.0, 0.3, macro.Log(), None)
    before = len(runs)
    start = loop.secant(tmp_path / "start", 1, list(tried), 190.0, 1.0, macro.Log(), None)
    assert start["delay_ps"] == pytest.approx(190.0, abs=1.0)
    assert len(runs) - before < alone

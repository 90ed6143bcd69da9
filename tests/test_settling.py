# ----------------------------------------------------------------------------
# test_settling.py    settling run length and continuations
# ----------------------------------------------------------------------------
import pathlib
import re
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import loop
import macro

VDD = 0.7
DETECTOR = macro.DETECTOR_PS
FALLING = [0.0, -400.0, 200.0]       # delay fits in ps of vctrl in V, 0.4 ps/mV
RISING  = [0.0, 400.0, 200.0]


def rows(up, down, vctrl=(0.0,)):
    count = len(vctrl)
    return dict(vctrl_v=list(vctrl), fine_up_mv=list(up)[:count], fine_down_mv=list(down)[:count])


# ---------------------------------------------------------------- slewing step
@pytest.mark.parametrize("up, down", [(1.5, -0.5), (0.5, -1.5)])
def test_the_step_follows_the_slewing_direction(up, down):
    pump = rows([up], [down])
    assert loop.slewing_step_ps(pump, FALLING, [0.0], -10.0) == pytest.approx(0.4 * abs(down))
    assert loop.slewing_step_ps(pump, FALLING, [0.0], 10.0) == pytest.approx(0.4 * up)
    assert loop.slewing_step_ps(pump, RISING, [0.0], -10.0) == pytest.approx(0.4 * up)
    assert loop.slewing_step_ps(pump, RISING, [0.0], 10.0) == pytest.approx(0.4 * abs(down))


def test_no_start_error_takes_the_smaller_step():
    assert loop.slewing_step_ps(rows([1.5], [-0.5]), FALLING, [0.0], 0.0) == pytest.approx(0.2)


@pytest.mark.parametrize("order", [1, -1])
def test_the_smaller_step_over_the_span_is_taken(order):
    vctrl = [0.0, 0.1][::order]
    pump = rows([1.0, 1.0][::order], [-0.5, -1.0][::order], vctrl)
    fit = [0.0, -400.0, 0.0]
    assert loop.slewing_step_ps(pump, fit, [0.0, 0.1], -10.0) == pytest.approx(0.4 * 0.5)
    assert loop.slewing_step_ps(pump, fit, [0.1, 0.0], -10.0) == pytest.approx(0.4 * 0.5)


def test_the_slope_is_taken_at_each_end_of_the_span():
    fit = [-2e3, 0.0, 0.0]
    pump = rows([1.0, 1.0], [-1.0, -1.0], [0.1, 0.2])
    assert loop.slewing_step_ps(pump, fit, [0.1, 0.2], 10.0) == pytest.approx(0.4)


@pytest.mark.parametrize("pump", [rows([1.5], [0.0]), rows([1.5], [0.5]), rows([0.0], [-0.5]),
                                  rows([-1.5], [-0.5]), rows([1.5], [float("nan")]), rows([], [], ()),
                                  dict(vctrl_v=[0.0], fine_up_mv=[1.5]), None])
def test_a_zero_negative_or_missing_step_fails(pump):
    with pytest.raises(macro.BenchError):
        loop.slewing_step_ps(pump, FALLING, [0.0], -10.0)


def test_a_flat_fit_fails():
    with pytest.raises(macro.BenchError):
        loop.slewing_step_ps(rows([1.5], [-0.5]), [0.0, 0.0, 200.0], [0.0], -10.0)


# ---------------------------------------------------------------- run length
@pytest.mark.parametrize("start", [-10.0, 10.0])
def test_run_length_is_the_slew_and_the_lock_rule(start):
    fixed = loop.LEAST_REVERSALS * 2 + loop.HOLD_CYCLES
    assert loop.settling_cycles(0.25, start) == 40 + fixed
    assert loop.settling_cycles(0.5, start) == 20 + fixed
    assert loop.settling_cycles(0.3, start) == 34 + fixed


@pytest.mark.parametrize("step, start", [(0.0, -10.0), (-0.25, -10.0), (float("nan"), -10.0),
                                         (0.25, float("nan"))])
def test_run_length_fails_without_a_step(step, start):
    with pytest.raises(macro.BenchError):
        loop.settling_cycles(step, start)


def test_continuations_stop_at_twice_the_first_length():
    assert loop.continuation_blocks(40) == [16, 16, 8]
    assert loop.continuation_blocks(16) == [16]
    assert loop.continuation_blocks(20) == [16, 4]


# ---------------------------------------------------------------- proof of no lock
@pytest.mark.parametrize("balance", [2.4, -2.4])
def test_a_dither_balanced_outside_the_window_cannot_lock(balance):
    values = [1] * 10 + [0, 1, 1] * 4
    errors = [-10.0 + k for k in range(10)] + [balance + 0.5, balance - 0.5, balance] * 4
    assert "outside" in loop.settled_outside(errors, values)
    assert loop.settled_outside([e - balance + 1.6 for e in errors], values) is None


def test_an_error_growing_without_a_reversal_cannot_lock():
    values = [1] * 12
    assert "grew" in loop.settled_outside([-4.0 - 0.3 * k for k in range(12)], values)
    assert loop.settled_outside([-10.0 + 0.3 * k for k in range(12)], values) is None


# ---------------------------------------------------------------- continued runs
def loop_errors(slew_cycles, balance=0.0):
    """Errors and decisions of a loop that slews from -10 ps and then dithers about balance."""
    def at(k):
        if k < slew_cycles:
            return -10.0 + 10.0 * k / slew_cycles, 1
        return (balance + 0.3, 0) if (k - slew_cycles) % 2 == 0 else (balance - 0.3, 1)
    return at


def table(at, first_index, count, clock_start_ps, stop_ps):
    """det_clk, decision and error of cycles first_index on, with rises from clock_start_ps."""
    time = numpy.arange(0.0, stop_ps + 1, 5.0) * 1e-12
    phase = numpy.mod(time * 1e12 - clock_start_ps, DETECTOR)
    clock = numpy.where((phase < DETECTOR / 2) & (time * 1e12 >= clock_start_ps), VDD, 0.0)
    decision = numpy.zeros_like(time)
    error = numpy.zeros_like(time)
    for j in range(int(stop_ps // DETECTOR) + 2):
        edge = clock_start_ps + j * DETECTOR
        value, sign = at(first_index + j)
        error[time * 1e12 >= edge - DETECTOR / 2] = value
        decision[time * 1e12 >= edge + 300] = sign * VDD
    return dict(time=time, det_clk=clock, decision=decision, vctrl=numpy.zeros_like(time), error=error)


class Runs:
    """Settling decks read back as the tables of one loop."""

    def __init__(self, monkeypatch, at):
        self.at, self.decks, self.tables = at, [], {}
        monkeypatch.setattr(loop, "settling_deck", self.deck)
        monkeypatch.setattr(loop.spice, "supply", lambda *args: VDD)
        monkeypatch.setattr(loop.spice, "read_columns", lambda path, columns: self.tables[pathlib.Path(path).parent])
        monkeypatch.setattr(macro, "read_state", lambda path: {"vctrl": 0.3})

    def deck(self, band, code, vctrl, cycles, fit, shape, state=None, origin_ps=0.0, integration=None):
        self.decks.append(dict(cycles=cycles, state=state, origin_ps=origin_ps))
        return self.decks[-1]

    def run(self, name, deck, folder, tag):
        enable = loop.SETTLING_ENABLE * 1000
        if deck["state"] is None:
            stop = enable + (deck["cycles"] + 0.5) * DETECTOR
            self.tables[pathlib.Path(folder)] = table(self.at, 0, deck["cycles"], 1000.0, stop)
        else:
            done = round((deck["origin_ps"] - 1000.0) / DETECTOR)
            self.tables[pathlib.Path(folder)] = table(self.at, done, deck["cycles"],
                                                      (1000.0 - deck["origin_ps"]) % DETECTOR,
                                                      deck["cycles"] * DETECTOR)


def settle(monkeypatch, tmp_path, at, cycles, wanted="lock_ns"):
    runs = Runs(monkeypatch, at)
    blocks = dict(band=1, fit=dict(delay=FALLING, complement=FALLING), lock={})
    figures = loop.settling(tmp_path / "settling", blocks, 59, 0.3, cycles, runs, "settling", wanted=wanted)
    return figures, runs


def test_a_run_that_locks_in_its_first_part_is_not_continued(monkeypatch, tmp_path):
    figures, runs = settle(monkeypatch, tmp_path, loop_errors(10), 40)
    assert len(runs.decks) == 1 and figures["continued_cycles"] == []
    assert len(figures["cycle_errors"]) == 40
    assert figures["lock_ns"] == pytest.approx(12 * DETECTOR * 1e-3 - 4.0, abs=0.01)


def test_a_continued_run_joins_its_record_in_phase(monkeypatch, tmp_path):
    figures, runs = settle(monkeypatch, tmp_path, loop_errors(36), 30)
    assert figures["continued_cycles"] == [16]
    assert runs.decks[1]["state"] == {"vctrl": 0.3}
    assert runs.decks[1]["origin_ps"] == pytest.approx(loop.SETTLING_ENABLE * 1000 + 30.5 * DETECTOR)
    assert numpy.diff(figures["cycle_times_ns"]) == pytest.approx(DETECTOR * 1e-3, abs=0.01)
    expected = [loop_errors(36)(k + 2)[0] for k in range(46)]
    assert figures["cycle_errors"] == pytest.approx(expected)
    assert figures["lock_ns"] == pytest.approx(38 * DETECTOR * 1e-3 - 4.0, abs=0.01)


def test_a_run_that_never_locks_stops_at_twice_its_first_length(monkeypatch, tmp_path):
    figures, runs = settle(monkeypatch, tmp_path, lambda k: (-10.0 + 0.01 * k, 1), 40)
    assert [deck["cycles"] for deck in runs.decks] == [40, 16, 16, 8]
    assert len(figures["cycle_errors"]) == 80
    assert "lock_ns" not in figures and "lock_failure" in figures


def test_a_run_for_its_static_error_stops_once_that_is_read(monkeypatch, tmp_path):
    figures, runs = settle(monkeypatch, tmp_path, loop_errors(24), 30, "settling_static_ps")
    assert len(runs.decks) == 1 and figures["continued_cycles"] == []
    assert figures["settling_static_ps"] == pytest.approx(0.0, abs=0.31)
    assert "lock_ns" not in figures
    figures, runs = settle(monkeypatch, tmp_path, loop_errors(24), 30)
    assert figures["continued_cycles"] == [16] and "lock_ns" in figures


def test_a_run_for_its_static_error_goes_on_while_it_slews(monkeypatch, tmp_path):
    figures, runs = settle(monkeypatch, tmp_path, loop_errors(36), 30, "settling_static_ps")
    assert figures["continued_cycles"] == [16]
    assert "settling_static_ps" in figures


def test_a_run_proven_unable_to_lock_is_not_continued(monkeypatch, tmp_path):
    figures, runs = settle(monkeypatch, tmp_path, loop_errors(10, balance=4.0), 40)
    assert len(runs.decks) == 1
    assert "outside" in figures["lock_failure"]


# ---------------------------------------------------------------- decks
def test_a_continuation_deck_starts_its_sources_in_phase(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setenv("MACKEREL_CORNER", "tt")
    monkeypatch.setattr(macro, "flat", lambda *args: "")
    monkeypatch.setattr(loop.spice, "supply", lambda *args: VDD)
    monkeypatch.setattr(loop.spice, "header", lambda *args: "")
    fit = dict(delay=numpy.array(FALLING), complement=numpy.array(FALLING))
    shape = dict(ref_b_fall_ps=10.0, ref_b_rise_ps=10.0, ref_b_duty=0.5, tap8_b_fall_ps=10.0,
                 tap8_b_rise_ps=10.0, tap8_b_duty=0.5)
    first = loop.settling_deck(1, 59, 0.3, 40, fit, shape)
    assert f"tran 2p {5000 + 40.5 * DETECTOR:.1f}p 0 3p uic" in first and "wrnodev state.ic" in first
    origin = 5000 + 40.5 * DETECTOR
    state = dict(vctrl=0.31, det_clk=0.0, det_source=0.0, vdd=VDD, error=-3.0)
    later = loop.settling_deck(1, 59, 0.3, 16, fit, shape, state, origin, integration=("trap", 1.0))
    assert "pulse(0 {vdd} 800.0p" in later
    assert f"tran 2p {16 * DETECTOR:.1f}p 0 1p\n" in later
    assert ".ic v(vctrl)=3.1" in later and ".ic v(det_clk)=" in later
    assert ".ic v(det_source)" not in later and ".ic v(vdd)" not in later and ".ic v(error)" not in later
    assert f"{(1000 - origin) * 1e-12:.15e}" in later
    with pytest.raises(macro.BenchError):
        loop.settling_deck(1, 59, 0.3, 16, fit, shape, state, origin - DETECTOR / 2)


def test_a_garbled_record_fails():
    with pytest.raises(loop.measure.MeasurementError):
        loop.settling_figures([1e-8, 2e-8, 3e-8], [1, 0], [-1.0, 0.5, 0.2], 5e-9)
    with pytest.raises(loop.measure.MeasurementError):
        loop.settling_figures([1e-8], [1], [-1.0], 5e-9)


# ---------------------------------------------------------------- stalled steps
class StalledRuns:
    """A timer whose runs stall on their step at the listed steps."""

    def __init__(self, stalls, message="doAnalyses: TRAN:  Timestep too small; trouble with node vctrl"):
        self.stalls, self.message, self.steps = stalls, message, []

    def run(self, name, deck, folder, tag):
        self.steps.append(deck)
        if deck in self.stalls:
            raise loop.spice.SimulationError(f"{folder}/{tag}.sp: {self.message}")
        return "log"


TRAP_2, TRAP_3, GEAR_3 = ("trap", 2.0), ("trap", 3.0), ("gear", 3.0)


@pytest.mark.parametrize("first", [TRAP_3, GEAR_3])
def test_a_run_that_stalls_runs_again_with_trap_at_2_ps(tmp_path, first):
    runs = StalledRuns({first})
    assert loop.run_stepped(runs, "settling", lambda chosen: chosen, tmp_path, "settling", first) == "log"
    assert runs.steps == [first, TRAP_2] and loop.MACRO_INTEGRATION == TRAP_2


def test_a_run_that_stalls_with_trap_at_2_ps_fails(tmp_path):
    runs = StalledRuns({TRAP_3, TRAP_2})
    with pytest.raises(loop.spice.SimulationError):
        loop.run_stepped(runs, "trim", lambda chosen: chosen, tmp_path, "trim", TRAP_3)
    assert runs.steps == [TRAP_3, TRAP_2]
    runs = StalledRuns({TRAP_2})
    with pytest.raises(loop.spice.SimulationError):
        loop.run_stepped(runs, "trim", lambda chosen: chosen, tmp_path, "trim", TRAP_2)
    assert runs.steps == [TRAP_2]


def test_a_run_that_fails_otherwise_is_not_run_again(tmp_path):
    runs = StalledRuns({TRAP_3}, "unknown subckt: xstage")
    with pytest.raises(loop.spice.SimulationError):
        loop.run_stepped(runs, "trim", lambda chosen: chosen, tmp_path, "trim", TRAP_3)
    assert runs.steps == [TRAP_3]


def deck_corner(monkeypatch, corner):
    """Trim and settling decks without netlists, at a design corner."""
    monkeypatch.setattr(macro, "flat", lambda *args: "")
    monkeypatch.setattr(loop.spice, "header", lambda *args: "")
    monkeypatch.setattr(loop.spice, "cells", lambda *args: "")
    monkeypatch.setattr(loop.spice, "supply", lambda *args: VDD)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setenv("MACKEREL_CORNER", corner)


def test_trim_and_settling_decks_take_their_steps(monkeypatch):
    deck_corner(monkeypatch, "tt")
    assert re.search(r"^tran 2p \S+ 0 3p uic$", loop.trim_deck(64, 1, 0.3, 0.4), re.MULTILINE)
    assert re.search(r"^tran 2p \S+ 0 2p uic$", loop.trim_deck(64, 1, 0.3, 0.4, integration=("trap", 2.0)),
                     re.MULTILINE)
    assert ".options method=trap\n" in loop.trim_deck(64, 1, 0.3, 0.4)


def test_ff_trim_visits_and_settling_runs_step_2_ps(monkeypatch):
    deck_corner(monkeypatch, "ff")
    assert re.search(r"^\.options method=trap\n\.control\ntran 2p \S+ 0 2p uic$", loop.trim_deck(64, 1, 0.3, 0.4),
                     re.MULTILINE)
    fit = dict(delay=numpy.array(FALLING), complement=numpy.array(FALLING))
    shape = dict(ref_b_fall_ps=10.0, ref_b_rise_ps=10.0, ref_b_duty=0.5, tap8_b_fall_ps=10.0,
                 tap8_b_rise_ps=10.0, tap8_b_duty=0.5)
    assert re.search(r"^\.options method=trap\n\.control\ntran 2p \S+ 0 2p uic$",
                     loop.settling_deck(1, 59, 0.3, 40, fit, shape), re.MULTILINE)
    monkeypatch.setenv("MACKEREL_CORNER", "ss")
    assert re.search(r"^\.options method=trap\n\.control\ntran 2p \S+ 0 3p uic$",
                     loop.settling_deck(1, 59, 0.3, 40, fit, shape), re.MULTILINE)

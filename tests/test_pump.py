# ----------------------------------------------------------------------------
# test_pump.py    pump step and leakage measurements
# ----------------------------------------------------------------------------
import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import measure
import pump

VDD = 0.7
SIZES = dict(hold=-0.02, fine_up=3.0, fine_down=-2.5, coarse_up=24.0, coarse_down=-20.0,
             fine_up_run=3.6, fine_down_run=-3.1, coarse_up_run=29.0, coarse_down_run=-25.0)


def levels_for(cycles, sizes, first=0.0):
    """vctrl at the start of each cycle; the first cycle of a mode moves by first mV."""
    levels, previous = [0.3], None
    for k, (enable, coarse, decision) in enumerate(cycles):
        mode = (enable, coarse)
        if previous is None or mode != previous[:2] or k < pump.SETTLE:
            change = first
        elif not enable:
            change = sizes["hold"]
        else:
            repeat = "_run" if decision == previous[2] else ""
            change = sizes[f"{'coarse' if coarse else 'fine'}_{'down' if decision else 'up'}{repeat}"]
        previous = (enable, coarse, decision)
        levels.append(levels[-1] + change / 1000)
    return numpy.array(levels)


def test_steps_are_read_per_mode():
    cycles = pump.schedule()
    figures = pump.steps(levels_for(cycles, SIZES, first=7.0), cycles)
    for key, value in SIZES.items():
        assert figures[key] == pytest.approx(value, abs=1e-9)


@pytest.mark.parametrize("size", ["fine", "coarse", "fine_run", "coarse_run"])
def test_swapped_pump_fails(size):
    cycles = pump.schedule()
    up, down = f"{size.split('_')[0]}_up", f"{size.split('_')[0]}_down"
    if size.endswith("_run"):
        up, down = up + "_run", down + "_run"
    swapped = dict(SIZES, **{up: SIZES[down], down: SIZES[up]})
    with pytest.raises(measure.MeasurementError):
        pump.steps(levels_for(cycles, swapped), cycles)


def test_schedule_holds_steps_in_a_row_of_each_size():
    cycles = pump.schedule()
    fine = [decision for enable, coarse, decision in cycles if enable and not coarse]
    assert fine[-2 * pump.RUN:] == [1] * pump.RUN + [0] * pump.RUN
    assert fine[:pump.FINE] == [1, 0] * (pump.FINE // 2)


def test_short_or_garbled_levels_fail():
    cycles = pump.schedule()
    levels = levels_for(cycles, SIZES)
    with pytest.raises(measure.MeasurementError):
        pump.steps(levels[:-1], cycles)
    levels[9] = numpy.nan
    with pytest.raises(measure.MeasurementError):
        pump.steps(levels, cycles)


def test_fine_only_schedule_needs_no_coarse_cycle():
    cycles = pump.schedule(hold=1, coarse=0)
    figures = pump.steps(levels_for(cycles, SIZES), cycles, required=("fine_up", "fine_down"))
    assert figures == pytest.approx(dict(fine_up=3.0, fine_down=-2.5))
    with pytest.raises(measure.MeasurementError):
        pump.steps(levels_for(cycles, SIZES), cycles)


def test_cycle_levels_are_read_at_rising_clock_edges():
    period = pump.DETECTOR_PS * 1e-12
    time = numpy.arange(0, 4 * period, 5e-12)
    clock = numpy.where(numpy.mod(time, period) < period / 2, 0.0, VDD)
    vctrl = 0.3 + 0.001 * numpy.floor(time / period)
    levels = pump.cycle_levels(dict(time=time, det_clk=clock, vctrl=vctrl), VDD)
    assert levels == pytest.approx([0.300, 0.301, 0.302, 0.303], abs=1e-6)
    with pytest.raises(measure.MeasurementError):
        pump.cycle_levels(dict(time=time, det_clk=numpy.zeros(time.size), vctrl=vctrl), VDD)


def test_reset_time_constant_of_an_exponential():
    time = numpy.linspace(0, 40e-9, 40001)
    for tau in (2e-9, 4e-9):
        final, reset_ps = pump.reset_figures(dict(time=time, vctrl=0.7 * (1 - numpy.exp(-time / tau))))
        assert final == pytest.approx(0.7, abs=1e-4)
        assert reset_ps == pytest.approx(tau * 1e12, rel=0.01)


def test_reset_that_never_rises_fails():
    time = numpy.linspace(0, 40e-9, 401)
    with pytest.raises(measure.MeasurementError):
        pump.reset_figures(dict(time=time, vctrl=numpy.zeros(time.size)))
    with pytest.raises(measure.MeasurementError):
        pump.reset_figures(dict(time=time, vctrl=0.7 * numpy.exp(-time / 2e-9)))


# ---------------------------------------------------------------- time steps
def test_input_edges_come_where_a_driven_input_changes():
    cycles = [(0, 0, 0), (0, 0, 0), (1, 0, 1), (1, 0, 0), (1, 0, 0), (1, 1, 0)]
    assert pump.input_edges(cycles) == [k * pump.DETECTOR_PS + pump.DECISION_PS for k in (2, 3, 5)]
    assert pump.input_edges([(0, 0, 0)]) == []


def test_stepped_decks_hold_short_steps_at_every_edge():
    cycles = pump.schedule()
    deck = pump.step_deck(0.3, cycles, "tt", stepped=True)
    assert f"0 {pump.LONG_STEP_PS:g}p uic" in deck
    corners = deck[deck.index("vsteps"):].split("pwl(")[1].split(")")[0].split()[::2]
    times = {float(value.rstrip("p")) for value in corners}
    for edge in [0.0, pump.DETECTOR_PS / 2] + pump.input_edges(cycles):
        assert {edge, edge + pump.EDGE_WINDOW_PS} <= times
    assert "vsteps" not in pump.step_deck(0.3, cycles, "tt") and "0 2p uic" in pump.step_deck(0.3, cycles, "tt")
    assert "vsteps" in pump.reset_deck("tt", stepped=True) and "vsteps" not in pump.reset_deck("tt")


def test_points_run_together_keep_their_order(monkeypatch, tmp_path):
    cycles = pump.schedule()

    def read_columns(path, names):
        if path.parent.name == "reset":
            time = numpy.linspace(0, 40e-9, 401)
            return {"time": time, "vctrl": 0.3 * (1 - numpy.exp(-time / 10e-9))}
        share = float(path.parent.name.split("_")[1])
        return levels_for(cycles, {key: value * share for key, value in SIZES.items()}) + share

    monkeypatch.setattr(pump, "run_stepped", lambda deck, fallback, folder, name: "")
    monkeypatch.setattr(pump.spice, "read_columns", read_columns)
    monkeypatch.setattr(pump, "cycle_levels", lambda table, vdd: table)
    rows = pump.characterise(tmp_path, "tt")
    assert rows["fine_up_mv"] == pytest.approx([SIZES["fine_up"] * share for share in pump.VCTRL_SHARES])
    assert numpy.all(numpy.diff(rows["vctrl_v"]) > 0)
    assert rows["reset_v"] == pytest.approx(0.3 * (1 - numpy.exp(-4)))
    assert rows["reset_ps"] == pytest.approx(10e3, rel=0.05)


def test_reset_deck_holds_short_steps_while_vctrl_slews():
    deck = pump.reset_deck("tt", stepped=True)
    corners = deck[deck.index("vsteps"):].split("pwl(")[1].split(")")[0].split()[::2]
    times = sorted(float(value.rstrip("p")) for value in corners)
    start = [time for time in times if time <= pump.RESET_WINDOW_PS]
    assert numpy.diff(start) == pytest.approx(pump.EDGE_SPACING_PS)
    assert start[-1] > pump.RESET_WINDOW_PS - pump.EDGE_SPACING_PS

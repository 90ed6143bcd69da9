# ----------------------------------------------------------------------------
# test_line.py    known answers for the line bench checks
# ----------------------------------------------------------------------------
import pathlib
import re
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import line
import measure

PERIOD = 200e-12
VDD = 0.7


def square(time, period, delay=0.0, edge=5e-12, high=VDD):
    phase = numpy.mod(time - delay, period)
    rise = numpy.clip(phase / edge, 0, 1)
    fall = numpy.clip((phase - period / 2) / edge, 0, 1)
    return high * (rise - fall)


@pytest.fixture
def time():
    return numpy.arange(0, 20 * PERIOD, 0.25e-12)


# ---------------------------------------------------------------- line delay
@pytest.mark.parametrize("delay", [0.6 * PERIOD, 1.0 * PERIOD, 1.4 * PERIOD])
def test_checked_delay_reads_delays_inside_the_window(time, delay):
    reference = square(time, PERIOD)
    middle = square(time, PERIOD, delay / 2)
    tap = square(time, PERIOD, delay)
    assert line.checked_delay(time, reference, middle, tap, VDD, PERIOD) == pytest.approx(
        delay, abs=0.05e-12)


@pytest.mark.parametrize("delay", [0.4 * PERIOD, 1.7 * PERIOD])
def test_checked_delay_fails_outside_the_window(time, delay):
    reference = square(time, PERIOD)
    middle = square(time, PERIOD, delay / 2)
    tap = square(time, PERIOD, delay)
    with pytest.raises(measure.MeasurementError):
        line.checked_delay(time, reference, middle, tap, VDD, PERIOD)


def test_checked_delay_catches_swapped_middle_and_tap(time):
    reference = square(time, PERIOD)
    with pytest.raises(measure.MeasurementError):
        line.checked_delay(time, reference, square(time, PERIOD, 1.2 * PERIOD),
                           square(time, PERIOD, 0.6 * PERIOD), VDD, PERIOD)


def test_stopped_or_small_tap_does_not_pass_the_clock(time):
    reference = square(time, PERIOD)
    assert line.passes_clock(time, reference, square(time, PERIOD, 50e-12), VDD)
    assert not line.passes_clock(time, reference, numpy.zeros_like(time), VDD)
    assert not line.passes_clock(time, reference, 0.3 + 0.1 * square(time, PERIOD), VDD)
    assert not line.passes_clock(time, reference, square(time, 2 * PERIOD), VDD)
    with pytest.raises(measure.MeasurementError):
        line.checked_delay(time, reference, reference, numpy.zeros_like(time), VDD, PERIOD)


def test_missing_reference_fails(time):
    with pytest.raises(measure.MeasurementError):
        line.passes_clock(time, numpy.zeros_like(time), square(time, PERIOD), VDD)
    with pytest.raises(measure.MeasurementError):
        line.passes_clock(time, numpy.full_like(time, numpy.nan), square(time, PERIOD), VDD)


# ---------------------------------------------------------------- swing and steering
def test_differential_swing_is_peak_to_peak():
    phase = numpy.linspace(0, 4 * numpy.pi, 400)
    positive = 0.55 + 0.1 * numpy.sin(phase)
    negative = 0.55 - 0.1 * numpy.sin(phase)
    assert line.differential_swing(positive, negative) == pytest.approx(0.4, rel=1e-3)
    with pytest.raises(measure.MeasurementError):
        line.differential_swing([], [])


def test_full_steering_of_a_tanh_pair():
    x = numpy.linspace(-0.4, 0.4, 801)
    y = 0.25 * numpy.tanh(x / 0.05)
    expected = 0.05 * numpy.arctanh(0.9)
    assert line.full_steering_voltage(x, y) == pytest.approx(expected, rel=0.01)
    assert line.full_steering_voltage(x[::-1], y[::-1]) == pytest.approx(expected, rel=0.01)
    assert line.full_steering_voltage(x, 0.25 * numpy.tanh(x / 0.1)) == pytest.approx(
        2 * expected, rel=0.01)


def test_full_steering_fails_on_an_inverted_or_short_curve():
    x = numpy.linspace(-0.4, 0.4, 81)
    with pytest.raises(measure.MeasurementError):
        line.full_steering_voltage(x, -numpy.tanh(x / 0.05))
    with pytest.raises(measure.MeasurementError):
        line.full_steering_voltage(x[:2], x[:2])


# ---------------------------------------------------------------- monitor
def test_switching_level_is_the_mean_of_both_directions():
    control = numpy.concatenate([numpy.linspace(0.2, 0.6, 41), numpy.linspace(0.6, 0.2, 41)])
    output = numpy.where(control > 0.5, VDD, 0.0)
    output[41:] = numpy.where(control[41:] > 0.4, VDD, 0.0)
    assert line.switching_level(control, output, VDD) == pytest.approx(0.45, abs=0.011)


def test_switching_level_fails_on_a_stuck_or_chattering_output():
    control = numpy.linspace(0.2, 0.6, 41)
    with pytest.raises(measure.MeasurementError):
        line.switching_level(control, numpy.zeros_like(control), VDD)
    chatter = numpy.where(numpy.arange(41) % 2, VDD, 0.0)
    with pytest.raises(measure.MeasurementError):
        line.switching_level(control, chatter, VDD)


def test_switching_sense_reads_either_side():
    control = numpy.concatenate([numpy.linspace(0.2, 0.6, 41), numpy.linspace(0.6, 0.2, 41)])
    above = numpy.where(control > 0.45, VDD, 0.0)
    assert line.switching_sense(control, above, VDD) == 1
    assert line.switching_sense(control, VDD - above, VDD) == -1
    assert line.switching_sense(control[::-1], above[::-1], VDD) == 1


def test_switching_sense_fails_on_a_stuck_or_missing_output():
    control = numpy.linspace(0.2, 0.6, 41)
    with pytest.raises(measure.MeasurementError):
        line.switching_sense(control, numpy.full_like(control, VDD), VDD)
    with pytest.raises(measure.MeasurementError):
        line.switching_sense(control, control[:10], VDD)


def test_exported_shares_equal_the_monitor_divider():
    text = (ROOT / "cells" / "vctrl_monitor.sch").read_text()
    values = {name: float(value) for name, value in
              re.findall(r"name=(Rtop|Rmiddle|Rbottom) value=\"\\\{([\d.]+)k", text)}
    total = sum(values.values())
    assert len(values) == 3
    assert line.VCTRL_LOW_SHARE == pytest.approx(values["Rbottom"] / total, abs=1e-9)
    assert line.VCTRL_HIGH_SHARE == pytest.approx(
        (values["Rmiddle"] + values["Rbottom"]) / total, abs=1e-9)
    assert line.VCTRL_WINDOW[0] < line.VCTRL_LOW_SHARE < line.VCTRL_HIGH_SHARE < line.VCTRL_WINDOW[1]


# ---------------------------------------------------------------- passing cases
def test_passing_cases_pick_fast_bands_and_the_holding_band():
    rows = [dict(band=0, dmin_ps=130, dmax_ps=210), dict(band=1, dmin_ps=170, dmax_ps=290),
            dict(band=2, dmin_ps=250, dmax_ps=420), dict(band=3, dmin_ps=360, dmax_ps=600)]
    assert line.passing_cases(rows, 200, 0.7) == [(0, line.VCTRL_LOW_SHARE * 0.7)]
    assert line.passing_cases(rows, 400, 0.7) == [(0, 0.0), (1, 0.0),
                                                   (2, line.VCTRL_LOW_SHARE * 0.7)]
    assert line.passing_cases(rows[::-1], 400, 0.7)[-1] == (2, line.VCTRL_LOW_SHARE * 0.7)


def test_passing_cases_without_a_band_that_holds_the_period():
    rows = [dict(band=0, dmin_ps=130, dmax_ps=180), dict(band=1, dmin_ps=220, dmax_ps=290)]
    assert line.passing_cases(rows, 200, 0.7) == [(0, 0.0)]
    assert line.passing_cases(rows, 400, 0.7) == [(0, 0.0), (1, 0.0)]


# ---------------------------------------------------------------- period search
def test_near_start_takes_the_delay_as_its_next_period():
    # delay = 100 + 0.25 period, locked at 133.3 ps
    assert line.next_period([(140.0, -5.0)]) == pytest.approx(135.0)


@pytest.mark.parametrize("start", [200.0, 80.0])
def test_far_start_steps_along_the_slope_to_the_lock(start):
    error = 100 + 0.25 * start - start
    assert line.next_period([(start, error)]) == pytest.approx(400 / 3, abs=1e-9)


def test_secant_finds_the_lock_of_a_straight_delay():
    assert line.next_period([(200.0, -50.0), (150.0, -12.5)]) == pytest.approx(400 / 3, abs=1e-9)
    assert line.next_period([(150.0, -12.5), (200.0, -50.0)]) == pytest.approx(400 / 3, abs=1e-9)


def test_search_starts_cover_every_corner_and_band():
    assert line.SEARCH_START_PS.keys() == line.STARTING_DELAY_PS.keys()
    for corner, table in line.SEARCH_START_PS.items():
        assert sorted(table) == list(range(line.BANDS))
        assert all(slow > fast > 0 for slow, fast in table.values()), corner


@pytest.mark.parametrize("share, index", [(line.VCTRL_LOW_SHARE, 0), (line.VCTRL_HIGH_SHARE, 1)])
def test_search_starts_from_its_own_table(monkeypatch, share, index):
    periods = []
    start = line.SEARCH_START_PS["tt"][2][index]

    def line_delay(band, share, period_ps, folder, corner=None, state=None, settle_cycles=0, moved=True):
        periods.append(period_ps)
        return dict(delay_ps=0.75 * start + 0.25 * period_ps + 1.0, drift_ps=0.0, state="state.ic")

    monkeypatch.setattr(line, "line_delay", line_delay)
    assert line.locked_delay(2, share, "x", "tt")["delay_ps"] == pytest.approx(start + 1.0)
    assert periods == [start]


def test_search_steps_on_from_a_far_start(monkeypatch):
    periods = []

    def line_delay(band, share, period_ps, folder, corner=None, state=None, settle_cycles=0, moved=True):
        periods.append((period_ps, state))
        return dict(delay_ps=300.0 + 0.25 * (period_ps - 300.0), drift_ps=0.0, state=f"{folder}/state.ic")

    monkeypatch.setattr(line, "line_delay", line_delay)
    assert abs(line.locked_delay(3, line.VCTRL_LOW_SHARE, "x", "tt")["delay_ps"] - 300.0) < 0.03 * 300.0
    assert len(periods) == 2
    assert periods[0][1] is None
    assert periods[1][1] == "x/state.ic"


def test_period_search_without_runs_fails():
    with pytest.raises(measure.MeasurementError):
        line.next_period([])


# ---------------------------------------------------------------- settling
def test_table_runs_settle_by_corner():
    assert line.table_settle_ns("ff") == pytest.approx(3.5)
    assert line.table_settle_ns("tt") == pytest.approx(4.5)
    assert line.table_settle_ns("ss") == pytest.approx(line.SETTLE_NS) == pytest.approx(5.0)
    with pytest.raises(line.spice.SimulationError):
        line.table_settle_ns("fast_corner")


def test_deck_measures_from_its_settling_time():
    assert "tran 1p 5800.0p 5.0n 3p uic" in line.deck(0, "0.3", 200, 5800, "tt")
    assert "tran 1p 4800.0p 4.0n 2p uic" in line.deck(0, "0.3", 200, 4800, "ff", settle_ns=4.0)


# ---------------------------------------------------------------- monitor deck
def test_stepped_monitor_deck_holds_the_step_short_after_each_clock_edge():
    plain = line.monitor_deck("tt")
    stepped = line.monitor_deck("tt", stepped=True)
    assert "tran 2p 192.00n 0 2p" in plain and "vsteps" not in plain
    assert "tran 2p 192.00n 0 40p" in stepped
    corners = [float(value) for value in re.findall(r"([\d.]+)p 0", stepped.split("vsteps steps 0 pwl(")[1])]
    assert {1600.0, 1604.0, 1896.0, 3200.0, 3280.0, 4800.0} <= set(corners)
    assert not {1904.0, 3284.0} & set(corners)
    assert plain == re.sub(r"vsteps.*\nrsteps.*\n", "", stepped).replace(" 0 40p", " 0 2p")


# ---------------------------------------------------------------- integration method
def recording_runs(monkeypatch, failures):
    """Replaces spice.run with one that fails with each given message in turn."""
    methods = []

    def run(deck, folder, name, written=False):
        method = re.search(r"\.options method=(\w+)", deck).group(1)
        step = re.search(r"^tran \S+ \S+ \S+ (\S+)", deck, re.MULTILINE).group(1)
        methods.append(f"{method} {step}" + (" written" if written else ""))
        failure = failures.pop(0) if failures else None
        if failure:
            raise line.spice.SimulationError(f"{folder}/{name}.sp: {failure}")
        return "log"

    monkeypatch.setattr(line.spice, "run", run)
    return methods


def test_line_runs_use_trap_at_3_ps_first(monkeypatch):
    methods = recording_runs(monkeypatch, [])
    assert line.run_line("x", "line", 0, "0.3", 200, 4800, "tt") == "log"
    assert methods == ["trap 3p"]


@pytest.mark.parametrize("failure", ["Timestep too small", "singular matrix"])
def test_a_failed_trap_step_is_rerun_with_gear_at_2_ps(monkeypatch, failure):
    methods = recording_runs(monkeypatch, [failure])
    assert line.run_line("x", "line", 0, "0.3", 200, 4800, "ss") == "log"
    assert methods == ["trap 3p", "gear 2p"]


def test_a_written_run_keeps_its_saves_on_the_gear_rerun(monkeypatch):
    methods = recording_runs(monkeypatch, ["Timestep too small"])
    assert line.run_line("x", "curve", 0, "0.3", 200, 4800, "tt", written=True) == "log"
    assert methods == ["trap 3p written", "gear 2p written"]


def test_a_failed_gear_rerun_runs_again_with_trap_at_1_ps(monkeypatch):
    methods = recording_runs(monkeypatch, ["Timestep too small", "Timestep too small"])
    assert line.run_line("x", "line", 0, "0.3", 200, 4800, "tt") == "log"
    assert methods == ["trap 3p", "gear 2p", "trap 1p"]


def test_a_run_that_stalls_at_every_step_fails(monkeypatch):
    methods = recording_runs(monkeypatch, ["Timestep too small"] * 3)
    with pytest.raises(line.spice.SimulationError):
        line.run_line("x", "line", 0, "0.3", 200, 4800, "tt")
    assert methods == ["trap 3p", "gear 2p", "trap 1p"]


def test_ff_runs_trap_at_2_ps_then_gear(monkeypatch):
    methods = recording_runs(monkeypatch, [])
    assert line.run_line("x", "line", 0, "0.3", 96, 4800, "ff") == "log"
    assert methods == ["trap 2p"]
    methods = recording_runs(monkeypatch, ["Timestep too small"])
    assert line.run_line("x", "line", 0, "0.3", 96, 4800, corner="ff") == "log"
    assert methods == ["trap 2p", "gear 2p"]


def test_deck_takes_its_corner_method_and_step():
    assert ".options method=trap" in line.deck(0, "0.3", 200, 5800, "ss")
    assert re.search(r"^tran 1p 5800.0p 5.0n 3p uic$", line.deck(0, "0.3", 200, 5800, "ss"), re.MULTILINE)
    assert re.search(r"^tran 1p 4800.0p 5.0n 2p uic$", line.deck(0, "0.3", 96, 4800, "ff"), re.MULTILINE)
    assert ".options method=gear" in line.deck(0, "0.3", 96, 4800, "ff", integration=line.FALLBACKS[0])


def test_other_failures_are_not_rerun(monkeypatch):
    methods = recording_runs(monkeypatch, ["unknown subckt"])
    with pytest.raises(line.spice.SimulationError):
        line.run_line("x", "line", 0, "0.3", 200, 4800, "tt")
    assert methods == ["trap 3p"]


# ---------------------------------------------------------------- line curve
def test_line_curve_steps_after_each_window(monkeypatch, tmp_path):
    decks, saves = [], []

    def run(deck, folder, name, written=False):
        decks.append(deck)
        saves.append(written)
        return "log"

    def read(path, names):
        time = numpy.arange(4.5e-9, 12e-9, 0.25e-12)
        return dict(time=time, ref=square(time, PERIOD), tap4=square(time, PERIOD, 0.5 * PERIOD),
                    tap8=square(time, PERIOD, 1.05 * PERIOD))

    monkeypatch.setattr(line.spice, "run", run)
    monkeypatch.setattr(line.spice, "read_columns", read)
    monkeypatch.setattr(line, "settled_vbp", lambda *args: 0.3)
    delays = line.line_curve(0, [0.3, 0.5], [200, 200], tmp_path, "tt")
    assert delays == pytest.approx([210, 210], abs=0.5)
    assert "pwl(0 0.3000 5200.0p 0.3000 5220.0p 0.5000)" in decks[0]
    assert "tran 1p 6800.0p 4.5n 3p uic" in decks[0]
    assert "pulse({vdd-0.25} {vdd-0.05} 0 20p 20p 80.000p 200.000p)" in decks[0]
    assert saves == [True]


def test_line_curve_steps_the_period_at_the_end_of_a_cycle(monkeypatch, tmp_path):
    decks = []
    slow, fast, change = 210e-12, 250e-12, 6930e-12

    def run(deck, folder, name, written=False):
        assert written
        decks.append(deck)
        return "log"

    def read(path, names):
        time = numpy.arange(4.5e-9, 10e-9, 0.25e-12)
        after = time >= change
        waves = {}
        for name, share in (("ref", 0.0), ("tap4", 0.5), ("tap8", 1.0)):
            waves[name] = numpy.where(after, square(time - change, fast, share * 260e-12),
                                      square(time, slow, share * 220e-12))
        return dict(time=time, **waves)

    monkeypatch.setattr(line.spice, "run", run)
    monkeypatch.setattr(line.spice, "read_columns", read)
    monkeypatch.setattr(line, "settled_vbp", lambda *args: 0.3)
    delays = line.line_curve(1, [0.3, 0.5, 0.6], [210, 210, 250], tmp_path, "tt")
    assert delays == pytest.approx([220, 220, 260], abs=0.5)
    assert "pwl(0 0.3000 5235.0p 0.3000 5255.0p 0.5000 6930.0p 0.5000 6950.0p 0.6000)" in decks[0]
    assert "tran 1p 9805.0p 4.5n 3p uic" in decks[0]
    assert "6720.000p {vdd-0.25} 6740.000p {vdd-0.05} 6825.000p {vdd-0.05} 6845.000p {vdd-0.25} " \
           "6930.000p {vdd-0.25}" in decks[0].replace("\n+ ", " ")
    assert "7055.000p {vdd-0.05} 7075.000p {vdd-0.25} 7180.000p {vdd-0.25}" in decks[0].replace("\n+ ", " ")
    assert "pulse(" not in decks[0]
    assert len(decks) == 1


@pytest.mark.parametrize("drift", [0.001, -0.001])
def test_line_curve_reruns_a_period_step_that_still_moves(monkeypatch, tmp_path, drift):
    decks = []
    slow, fast, change = 210e-12, 250e-12, 6930e-12

    def run(deck, folder, name, written=False):
        assert written
        decks.append((pathlib.Path(folder).name, deck))
        return "log"

    def read(path, names):
        time = numpy.arange(4.5e-9, 10e-9, 0.25e-12)
        if path.parent.name == "period_2":
            return {"time": time, **{name: square(time, fast, share * 261e-12)
                                     for name, share in (("ref", 0.0), ("tap4", 0.5), ("tap8", 1.0))}}
        after = time >= change
        drifting = 260e-12 + drift * (time - change)
        waves = {}
        for name, share in (("ref", 0.0), ("tap4", 0.5), ("tap8", 1.0)):
            waves[name] = numpy.where(after, square(time - change, fast, share * drifting),
                                      square(time, slow, share * 220e-12))
        return dict(time=time, **waves)

    monkeypatch.setattr(line.spice, "run", run)
    monkeypatch.setattr(line.spice, "read_columns", read)
    monkeypatch.setattr(line, "settled_vbp", lambda *args: 0.3)
    delays = line.line_curve(1, [0.3, 0.5, 0.6], [210, 210, 250], tmp_path, "tt")
    assert delays == pytest.approx([220, 220, 261], abs=0.5)
    assert [folder for folder, _ in decks] == [tmp_path.name, "period_2"]
    assert "pulse({vdd-0.25} {vdd-0.05} 0 20p 20p 105.000p 250.000p)" in decks[1][1]
    assert "tran 1p 5375.0p 4.5n 3p uic" in decks[1][1]


def test_cycle_delays_read_each_cycle(time):
    reference = square(time, PERIOD)
    tap = square(time, PERIOD, 1.1 * PERIOD)
    delays = line.cycle_delays(time, reference, tap, VDD, PERIOD)
    assert delays.size >= 18
    assert delays == pytest.approx(numpy.full(delays.size, 1.1 * PERIOD), abs=0.05e-12)


def test_cycle_delays_fail_without_tap_edges(time):
    with pytest.raises(measure.MeasurementError):
        line.cycle_delays(time, square(time, PERIOD), numpy.zeros_like(time), VDD, PERIOD)


def test_same_phase_waits_for_the_phase_of_the_first_window():
    assert line.same_phase(2000, 4625, 250) == pytest.approx(2125)
    assert line.same_phase(2125, 4625, 250) == pytest.approx(2125)
    assert line.same_phase(3812, 4738.25, 476.5) == pytest.approx(4261.75)
    assert line.same_phase(5000, 4625, 250) == pytest.approx(5125)


def test_stepped_clock_holds_whole_cycles_of_each_period():
    positive, negative = (side.replace("\n+ ", " ") for side in line.stepped_clock([(0.0, 250.0), (500.0, 200.0)], 900))
    times = [float(word[:-1]) for word in positive[4:-1].split()[0::2]]
    assert times[:4] == [0, 20, 125, 145]
    assert [times[k] for k in range(0, len(times), 4)] == [0, 250, 500, 700, 900]
    assert [times[k] for k in range(2, len(times), 4)] == [125, 375, 600, 800, 1000]
    assert positive.split()[1] == negative.split()[3] == "{vdd-0.25}"
    assert negative.split()[1] == "{vdd-0.05}"


def test_line_curve_fails_on_garbled_periods():
    for periods in ([200], [200, 0], [200, -5]):
        with pytest.raises(measure.MeasurementError):
            line.line_curve(0, [0.3, 0.5], periods, "x", "tt")


def test_line_curve_fails_without_values():
    with pytest.raises(measure.MeasurementError):
        line.line_curve(0, [], [], "x", "tt")


# ---------------------------------------------------------------- drift check
def test_a_settled_delay_reads_the_change_of_its_mean():
    assert line.delay_drift([300.004, 300.001, 300.007, 300.002]) == pytest.approx(0.001, abs=1e-9)


def test_a_delay_alternating_about_a_steady_mean_reads_still():
    assert line.delay_drift([400.0, 400.026, 400.0, 400.026]) == pytest.approx(0.0, abs=1e-9)
    assert line.delay_drift([400.026, 400.0, 400.026, 400.0, 400.026]) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_a_drifting_delay_of_either_sign(sign):
    delays = 400 + sign * numpy.array([0.0, 0.1, 0.2, 0.3])
    assert line.delay_drift(delays) == pytest.approx(0.1, abs=1e-9)
    assert line.delay_drift(delays[::-1]) == pytest.approx(0.1, abs=1e-9)
    assert line.delay_drift(400 + sign * numpy.array([0.0, 0.3])) == pytest.approx(0.3, abs=1e-9)


@pytest.mark.parametrize("delays", [[], [300.0], [300.0, float("nan"), 300.0], [[300.0, 300.1]]])
def test_drift_fails_on_a_short_or_garbled_record(delays):
    with pytest.raises(measure.MeasurementError):
        line.delay_drift(delays)


def test_worst_drift_picks_the_largest_in_either_order():
    rows = [dict(drift_ps=0.002), dict(drift_ps=0.008)]
    assert line.worst_drift(rows) == pytest.approx(0.008)
    assert line.worst_drift(rows[::-1]) == pytest.approx(0.008)


@pytest.mark.parametrize("rows", [[], [dict(drift_ps=0.002), dict()], [dict(drift_ps=float("nan"))]])
def test_worst_drift_fails_without_a_drift_for_every_row(rows):
    with pytest.raises(measure.MeasurementError):
        line.worst_drift(rows)


def drifting_runs(monkeypatch, drifts):
    runs = []

    def line_delay(band, share, period_ps, folder, corner=None, state=None, settle_cycles=0, moved=True):
        runs.append((str(folder), state))
        return dict(delay_ps=300.0, drift_ps=drifts[len(runs) - 1], state=f"{folder}/state.ic")

    monkeypatch.setattr(line, "line_delay", line_delay)
    return runs


def test_a_drifting_point_continues_from_its_own_end_state(monkeypatch):
    runs = drifting_runs(monkeypatch, [0.3, 0.02, 0.004])
    result = line.settled_delay(1, line.VCTRL_LOW_SHARE, 300.0, "x", "tt")
    assert result["drift_ps"] == pytest.approx(0.004)
    assert runs == [("x", None), ("x/continued_1", "x/state.ic"), ("x/continued_2", "x/continued_1/state.ic")]


def test_a_settled_point_is_read_at_once(monkeypatch):
    runs = drifting_runs(monkeypatch, [0.009])
    assert line.settled_delay(1, line.VCTRL_LOW_SHARE, 300.0, "x", "tt")["drift_ps"] == pytest.approx(0.009)
    assert len(runs) == 1


def test_a_point_that_never_settles_fails_naming_band_and_share(monkeypatch):
    drifting_runs(monkeypatch, [0.05] * (line.CONTINUATIONS + 1))
    with pytest.raises(measure.MeasurementError, match=r"band 2 at vctrl 0\.42 of vdd"):
        line.settled_delay(2, 0.42, 300.0, "x", "tt")


def test_the_search_reports_its_worst_drift(monkeypatch):
    periods = iter([0.004, 0.009])

    def line_delay(band, share, period_ps, folder, corner=None, state=None, settle_cycles=0, moved=True):
        return dict(delay_ps=300.0 + 0.25 * (period_ps - 300.0), drift_ps=next(periods), state="state.ic")

    monkeypatch.setattr(line, "line_delay", line_delay)
    assert line.locked_delay(3, line.VCTRL_LOW_SHARE, "x", "tt")["drift_ps"] == pytest.approx(0.009)


def write_state(tmp_path, text):
    path = tmp_path / "state.ic"
    path.write_text(text)
    return path


def test_state_reads_every_node(tmp_path):
    path = write_state(tmp_path, "* end state\n.ic v(vbp) = 3.64e-01\n.ic v(xline.s8_p) = 6.1e-01\n")
    assert line.read_state(path) == {"vbp": pytest.approx(0.364), "xline.s8_p": pytest.approx(0.61)}


@pytest.mark.parametrize("text", ["", "* only a title\n", ".ic v(vbp) = high\n", ".ic v(vbp) = nan\n",
                                  "v(vbp) 0.36\n"])
def test_a_garbled_state_fails(tmp_path, text):
    with pytest.raises(measure.MeasurementError):
        line.read_state(write_state(tmp_path, text))


def test_a_missing_state_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        line.read_state(tmp_path / "state.ic")


def test_a_restart_solves_its_operating_point_from_the_state():
    text = line.deck(0, "0.2940", 200, 2400, "tt", settle_ns=1.6, state={"vbp": 0.364, "xline.s8_p": 0.61},
                     keep_state=True)
    assert ".ic v(vbp)=3.640000e-01" in text and ".ic v(xline.s8_p)=6.100000e-01" in text
    assert "tran 1p 2400.0p 1.6n 3p\n" in text
    assert "vsupply vdd 0 {vdd}" in text
    assert "wrnodev state.ic" in text
    power_up = line.deck(0, "0.2940", 200, 5400, "tt", settle_ns=4.5, vbp=0.364)
    assert "uic" in power_up and "wrnodev" not in power_up


def test_runs_end_on_a_whole_clock_period():
    assert line.whole_cycles_ps(4500.0, 205.0) == pytest.approx(22 * 205.0)
    assert line.whole_cycles_ps(4100.0, 205.0) == pytest.approx(20 * 205.0)


@pytest.mark.parametrize("step", [0.3e-12, -0.3e-12])
def test_a_table_run_reads_the_drift_of_its_tap(monkeypatch, tmp_path, step):
    period = 250e-12
    time = numpy.arange(0, 6 * period, 0.1e-12)

    def run_line(folder, name, band, control, period_ps, stop_ps, corner=None, **options):
        assert options["state"] == {"vbp": 0.36}
        delay = 1.0 * period + step * numpy.floor(time / period)
        reference = square(time, period, 20e-12)
        columns = [reference, square(time, period, 20e-12 + delay / 2), square(time, period, 20e-12 + delay),
                   -numpy.full(time.size, 1e-3), reference, VDD - reference]
        numpy.savetxt(pathlib.Path(folder) / "line.txt", numpy.column_stack(
            [value for column in columns for value in (time, column)]))

    (tmp_path / "earlier.ic").write_text(".ic v(vbp) = 0.36\n")
    monkeypatch.setattr(line, "run_line", run_line)
    result = line.line_delay(1, line.VCTRL_LOW_SHARE, period * 1e12, tmp_path, "tt", tmp_path / "earlier.ic",
                              moved=False)
    assert result["drift_ps"] == pytest.approx(0.3, abs=0.02)
    assert result["delay_ps"] == pytest.approx(250.0 + 2 * step * 1e12, abs=0.6)
    assert result["current_ma"] == pytest.approx(1.0)
    assert result["state"] == str(tmp_path / "state.ic")


def test_a_restart_that_stalls_runs_again_from_power_up(monkeypatch):
    runs = []

    def line_delay(band, share, period_ps, folder, corner=None, state=None, settle_cycles=0, moved=True):
        runs.append((str(folder), state))
        if state is not None:
            raise line.spice.SimulationError("line.sp: Timestep too small")
        return dict(delay_ps=300.0, drift_ps=0.002, state=f"{folder}/state.ic")

    monkeypatch.setattr(line, "line_delay", line_delay)
    assert line.settled_delay(1, 0.76, 300.0, "x", "ff", "earlier.ic", 8)["drift_ps"] == pytest.approx(0.002)
    assert runs == [("x", "earlier.ic"), ("x/power_up", None)]


def test_a_restart_that_fails_otherwise_fails(monkeypatch):
    def line_delay(band, share, period_ps, folder, corner=None, state=None, settle_cycles=0, moved=True):
        raise line.spice.SimulationError("line.sp: unknown subckt")

    monkeypatch.setattr(line, "line_delay", line_delay)
    with pytest.raises(line.spice.SimulationError):
        line.settled_delay(1, 0.76, 300.0, "x", "ff", "earlier.ic", 8)


def test_curves_at_ff_take_damped_trap_in_band_2_and_a_shorter_step_in_band_3(monkeypatch):
    decks = []

    def run(deck, folder, name, written=False):
        decks.append(deck)
        return "log"

    monkeypatch.setattr(line.spice, "run", run)
    for band in range(4):
        assert line.run_line("x", "curve", band, "0.3", 96, 4800, "ff", written=True,
                             integration=line.CURVE_INTEGRATION["ff"][band]) == "log"
        step = "1.5p" if band == 3 else "2p"
        assert re.search(rf"^tran 1p 4800.0p 5.0n {step} uic$", decks[-1], re.MULTILINE)
    assert [".options method=trap xmu=0.45\n" in deck for deck in decks] == [False, False, True, False]
    assert all(".options method=trap" in deck for deck in decks)
    assert line.run_line("x", "curve", 3, "0.3", 200, 4800, "ss", written=True,
                         integration=line.CURVE_INTEGRATION["ss"][3]) == "log"
    assert ".options method=trap\n" in decks[-1] and re.search(r" 3p uic$", decks[-1], re.MULTILINE)
    assert "xmu" not in line.deck(0, "0.3", 96, 4800, "ff")


def test_a_clock_passing_run_from_a_table_state_waits_passing_cycles(monkeypatch, tmp_path):
    decks = []

    def run(deck, folder, name, written=False):
        decks.append(deck)
        time = numpy.arange(0.0, 3.2e-9, 1e-12)
        write = numpy.column_stack([time, square(time, 400e-12), time, square(time, 400e-12), time,
                                    square(time, 400e-12, 100e-12)])
        numpy.savetxt(pathlib.Path(folder) / "line.txt", write)
        return "log"

    monkeypatch.setattr(line.spice, "run", run)
    monkeypatch.setattr(line, "settled_vbp", lambda *args: 0.3)
    monkeypatch.setattr(line, "read_state", lambda path: {"vctrl": 0.294, "xline.s8_p": 0.6})
    assert line.clock_passes(3, 0.0, 400.0, tmp_path, "ff", state="state.ic")
    assert line.PASSING_CYCLES == 4
    assert re.search(r"^tran 1p 3200.0p 1.6n 2p$", decks[0], re.MULTILINE)
    assert ".ic v(vctrl)=0.000000e+00" in decks[0]

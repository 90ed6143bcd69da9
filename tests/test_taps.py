# ----------------------------------------------------------------------------
# test_taps.py    known answers for the taps bench measurements
# ----------------------------------------------------------------------------
import pathlib
import re
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure
import netlist
import spice
import taps

VDD = 0.7
PERIOD = 200e-12
STEP = PERIOD / 8


def square(time, delay, duty=0.5, edge=6e-12):
    """Rail-to-rail clock rising through vdd/2 at delay."""
    phase = numpy.mod(time - delay + edge / 2, PERIOD)
    rise = numpy.clip(phase / edge, 0, 1)
    fall = numpy.clip((phase - duty * PERIOD) / edge, 0, 1)
    return VDD * (rise - fall)


def waveforms(errors_ps=(0,) * 8, duties=(0.5,) * 8, cycles=5):
    """ref rising at 30 ps, tap k at k/8 of a period plus its error."""
    time = numpy.arange(0, cycles * PERIOD, 0.25e-12)
    table = dict(time=time, ref=square(time, 30e-12))
    for k in range(1, 9):
        table[f"tap{k}"] = square(time, 30e-12 + k * STEP + errors_ps[k - 1] * 1e-12, duties[k - 1])
    return table


# ---------------------------------------------------------------- tap delays
def test_tap_delays_known_answer():
    errors = (0.5, -1.0, 0.0, 2.0, 0.0, -0.25, 0.0, 3.0)
    delays = taps.tap_delays(waveforms(errors), VDD, PERIOD)
    expected = numpy.arange(1, 9) * 25.0 + numpy.array(errors)
    assert delays * 1e12 == pytest.approx(expected, abs=0.01)


def test_tap_delays_follow_rising_edges_only():
    late_fall = waveforms(duties=(0.5, 0.5, 0.5, 0.56, 0.5, 0.5, 0.5, 0.5))
    assert taps.tap_delays(late_fall, VDD, PERIOD)[3] * 1e12 == pytest.approx(100.0, abs=0.01)
    table = waveforms()
    table["tap4"] = VDD - table["tap4"]
    with pytest.raises(measure.MeasurementError):
        taps.tap_delays(table, VDD, PERIOD)


def test_tap_delays_fail_outside_the_window():
    table = waveforms()
    time = table["time"]
    for k in range(1, 9):
        table[f"tap{k}"] = square(time, 30e-12 + k * 2 * STEP)
    with pytest.raises(measure.MeasurementError):
        taps.tap_delays(table, VDD, PERIOD)


def test_tap_delays_fail_on_a_tap_that_stops_or_drops_edges():
    table = waveforms()
    table["tap5"] = numpy.full_like(table["tap5"], VDD)
    with pytest.raises(measure.MeasurementError):
        taps.tap_delays(table, VDD, PERIOD)
    table = waveforms(cycles=8)
    time = table["time"]
    table["tap8"] = numpy.where(numpy.mod(time, 3 * PERIOD) < PERIOD, 0.0, table["tap8"])
    with pytest.raises(measure.MeasurementError):
        taps.tap_delays(table, VDD, PERIOD)


def test_tap_delays_fail_on_missing_or_garbled_waveforms():
    table = waveforms()
    del table["tap3"]
    with pytest.raises(measure.MeasurementError):
        taps.tap_delays(table, VDD, PERIOD)
    table = waveforms()
    table["tap2"][100] = numpy.nan
    with pytest.raises(measure.MeasurementError):
        taps.tap_delays(table, VDD, PERIOD)


def test_drift_sees_a_moving_tap():
    table = waveforms(cycles=6)
    duty, delay = taps.drift(table, VDD, PERIOD)
    assert duty == pytest.approx(0.0, abs=1e-6) and delay == pytest.approx(0.0, abs=1e-15)
    later = waveforms((0, 0, 0, 0, 0, 0.4, 0, 0), (0.5, 0.5, 0.5, 0.5, 0.5, 0.52, 0.5, 0.5), cycles=6)
    second = table["time"] >= 3 * PERIOD
    table["tap6"][second] = later["tap6"][second]
    duty, delay = taps.drift(table, VDD, PERIOD)
    assert duty == pytest.approx(2.0, abs=0.21)
    assert delay * 1e12 == pytest.approx(0.4, abs=0.01)


# ---------------------------------------------------------------- lock and errors
SLOPE = -numpy.arange(1, 9) * 40e-12        # s a volt, tap k moves k times a stage's 40 ps/V


def test_slopes_known_answer_and_bad_input():
    low = numpy.arange(1, 9) * 25.4e-12
    high = numpy.arange(1, 9) * 24.6e-12
    assert taps.slopes(low, high, 0.01) == pytest.approx(SLOPE, rel=1e-9)
    with pytest.raises(measure.MeasurementError):
        taps.slopes(low, low, 0.01)
    with pytest.raises(measure.MeasurementError):
        taps.slopes(low[:7], high[:7], 0.01)
    with pytest.raises(measure.MeasurementError):
        taps.slopes(low, high, 0.0)


def test_position_errors_take_out_the_lock_move():
    slow = numpy.arange(1, 9) * (STEP + 1e-12)
    errors, move = taps.position_errors(slow, SLOPE, PERIOD)
    assert errors * 1e12 == pytest.approx(numpy.zeros(8), abs=1e-9)
    assert move == pytest.approx(8e-12 / 320e-12)
    late = slow.copy()
    late[3] += 0.5e-12
    errors, _ = taps.position_errors(late, SLOPE, PERIOD)
    assert errors[3] * 1e12 == pytest.approx(0.5, abs=1e-9)
    assert numpy.delete(errors, 3) * 1e12 == pytest.approx(numpy.zeros(7), abs=1e-9)


def test_position_errors_half_the_move_reaches_the_middle_tap():
    delays = numpy.arange(1, 9) * STEP
    delays[-1] += 2e-12
    errors, move = taps.position_errors(delays, SLOPE, PERIOD)
    assert move == pytest.approx(2e-12 / 320e-12)
    assert errors[3] * 1e12 == pytest.approx(-1.0, abs=1e-9)
    assert errors[7] * 1e12 == pytest.approx(0.0, abs=1e-9)


def test_position_errors_reject_bad_input():
    with pytest.raises(measure.MeasurementError):
        taps.position_errors(numpy.arange(1, 8) * STEP, SLOPE[:7], PERIOD)
    delays = numpy.arange(1, 9) * STEP
    delays[2] = numpy.nan
    with pytest.raises(measure.MeasurementError):
        taps.position_errors(delays, SLOPE, PERIOD)
    with pytest.raises(measure.MeasurementError):
        taps.position_errors(numpy.arange(1, 9) * STEP, numpy.zeros(8), PERIOD)


# ---------------------------------------------------------------- over the draws
def draws(spread_ps, worst):
    """Four draws whose errors are +-spread at every tap and twice that at worst."""
    signs = numpy.array([1.0, -1.0, 1.0, -1.0])[:, None]
    errors = numpy.full((4, 8), spread_ps) * signs
    errors[:, worst - 1] *= 2
    return errors


def test_tap_sigmas_known_answer():
    sigma, worst = taps.tap_sigmas(draws(0.3, 4))
    expected = 0.3 * numpy.sqrt(4 / 3)
    assert sigma[0] == pytest.approx(expected)
    assert sigma[3] == pytest.approx(2 * expected)
    assert worst == 4


def test_tap_sigmas_worst_in_either_order():
    assert taps.tap_sigmas(draws(0.3, 2))[1] == 2
    assert taps.tap_sigmas(draws(0.3, 7))[1] == 7
    assert taps.tap_sigmas(draws(0.3, 7)[:, ::-1])[1] == 2


def test_tap_sigmas_reject_bad_input():
    with pytest.raises(measure.MeasurementError):
        taps.tap_sigmas(numpy.zeros((1, 8)))
    with pytest.raises(measure.MeasurementError):
        taps.tap_sigmas(numpy.zeros((5, 7)))
    errors = draws(0.3, 4)
    errors[2, 5] = numpy.inf
    with pytest.raises(measure.MeasurementError):
        taps.tap_sigmas(errors)


# ---------------------------------------------------------------- state and deck
STATE = """* Intermediate Transient Solution
* Circuit: * taps bench
* Recorded at simulation time: 3.3e-09
.ic v(xdut.xline.s0_p) = 0.55
.ic v(nxdut.xbias.namp_a#di) = 0.2
.ic v(vbp) = 0
"""


def test_read_state_keeps_the_node_voltages(tmp_path):
    path = tmp_path / "end.ic"
    path.write_text(STATE)
    assert taps.read_state(path) == {"xdut.xline.s0_p": 0.55, "vbp": 0.0}


@pytest.mark.parametrize("text", [STATE[:-10], STATE.replace("0.55", "nan"), STATE.replace("0.55", "0.5x"),
                                  "* Intermediate Transient Solution\n"])
def test_read_state_fails_on_a_cut_garbled_or_empty_file(tmp_path, text):
    path = tmp_path / "end.ic"
    path.write_text(text)
    with pytest.raises(taps.BenchError):
        taps.read_state(path)


def test_read_state_fails_without_a_file(tmp_path):
    with pytest.raises(taps.BenchError):
        taps.read_state(tmp_path / "missing.ic")


def test_on_supply_moves_only_supply_terminals():
    lines = ["Nx.a d vdd s vdd pmos_lvt l=20n nfin=2", "Rx.b vdd out {1k*res_scale}"]
    moved = taps.on_supply(lines, "vdd_line")
    assert moved == ["Nx.a d vdd_line s vdd_line pmos_lvt l=20n nfin=2", "Rx.b vdd_line out {1k*res_scale}"]


@pytest.fixture
def sources():
    """The cells' netlists from the drawn schematics, which make test builds first."""
    return spice.NETLISTS


def mismatched(text):
    return [line.split()[0].lower() for line in text.splitlines() if "delvtrand" in line]


def test_deck_draws_on_the_line_and_buffers_only(sources):
    text = taps.deck(105, 0.45, "tt", vbp=0.3)
    names = mismatched(text)
    assert any(name.startswith("nxdut.xline.xstage8.") for name in names)
    assert any(name.startswith("nxdut.xline.xdummy.") for name in names)
    assert any(name.startswith("nxdut.xreceiver.") for name in names)
    assert any(name.startswith("nxdut.xline.xbuffer0.") for name in names)
    assert any(name.startswith("nxdut.xdivider_buffer.") for name in names)
    assert not any(name.startswith(("nxdut.xbias.", "nxdut.xdetector.", "nxload", "nxdut.xline.xoffset",
                                    "nxdut.xline.xlegs", "nxdut.xline.xref_load", "nxdut.xdivider."))
                   for name in names)
    tail = next(line for line in text.splitlines() if line.lower().startswith("nxdut.xline.xstage3.ntail "))
    fins = int(re.search(r"nfin=(\d+)", tail).group(1))
    assert f"delvtrand={netlist.offset(105, 'xdut.xline.xstage3.ntail', fins):.6e}" in tail
    assert "delvtrand" not in taps.deck(None, 0.45, "tt", vbp=0.3)


def test_deck_draws_on_one_part_when_asked(sources):
    stages = mismatched(taps.deck(105, 0.45, "tt", ("stages",), vbp=0.3))
    buffers = mismatched(taps.deck(105, 0.45, "tt", ("buffers",), vbp=0.3))
    assert stages and buffers
    assert not any("xbuffer" in name for name in stages)
    assert all("buffer" in name for name in buffers)
    with pytest.raises(taps.BenchError):
        taps.deck(105, 0.45, "tt", ("stage",), vbp=0.3)


def test_deck_restart_sets_every_node_and_the_clock_in_phase(sources):
    text = taps.deck(105, 0.45, "tt", state={"xdut.xline.s0_p": 0.55, "vbp": 0.31})
    assert ".ic v(vbp)=3.100000e-01" in text
    assert ".ic v(xdut.xline.s0_p)=5.500000e-01" in text
    assert re.search(r"pulse\(\S+ \S+ 0\.000p", text)
    assert "wrnodev state.ic" not in text and "wrdata taps.txt" in text
    assert re.search(r"^save v\(ref\) v\(tap1\) .* i\(vline\) i\(vbuffers\)$", text, re.MULTILINE)


def test_deck_restart_half_a_cycle_in_swaps_the_clock_sides_and_can_solve_its_start(sources):
    state = {"xdut.xline.s0_p": 0.55}
    whole = taps.deck(105, 0.45, "tt", state=state)
    half = taps.deck(105, 0.45, "tt", state=state, phase=0.5, end_state=True)
    source = {line.split()[0]: line.split()[1] for line in whole.splitlines() if line.startswith("vclk_")}
    swapped = {line.split()[0]: line.split()[1] for line in half.splitlines() if line.startswith("vclk_")}
    assert source == {"vclk_p": "clk_source_p", "vclk_n": "clk_source_n"}
    assert swapped == {"vclk_p": "clk_source_n", "vclk_n": "clk_source_p"}
    assert [line for line in half.splitlines() if line.startswith("rclk_")] == \
        [line for line in whole.splitlines() if line.startswith("rclk_")]
    assert "wrnodev end.ic" in half and "wrnodev end.ic" not in whole
    solved = taps.deck(105, 0.45, "tt", state=state, solve_start=True)
    assert re.search(r"^tran .* uic$", whole, re.MULTILINE)
    assert re.search(r"^tran \S+ \S+ \S+ \S+$", solved, re.MULTILINE)
    assert re.search(r"^tran .* uic$", taps.deck(105, 0.45, "tt", vbp=0.3, solve_start=True), re.MULTILINE)
    with pytest.raises(taps.BenchError):
        taps.deck(105, 0.45, "tt", state=state, phase=0.25)


def test_end_phase_carries_the_start_phase_and_the_power_up_delay():
    assert taps.end_phase(0.0, 2.5) == 0.5
    assert taps.end_phase(0.5, 2.5) == 0.0
    assert taps.end_phase(0.5, 1.4) == 0.5
    assert taps.end_phase(0.0, 5.0) == 0.0
    assert taps.end_phase(0.0, 10.0, power_up=True) == 0.0
    assert taps.end_phase(0.0, 10.1, power_up=True) == 0.5


def test_worst_duty_error_in_either_order():
    duties = (0.5, 0.5, 0.46, 0.5, 0.5, 0.5, 0.52, 0.5)
    assert taps.worst_duty_error(waveforms(duties=duties), VDD) == pytest.approx(4.0, abs=0.01)
    assert taps.worst_duty_error(waveforms(duties=duties[::-1]), VDD) == pytest.approx(4.0, abs=0.01)
    table = waveforms()
    table["tap1"] = numpy.zeros_like(table["tap1"])
    with pytest.raises(measure.MeasurementError):
        taps.worst_duty_error(table, VDD)


# ---------------------------------------------------------------- starts of a draw
def fake_runs(monkeypatch, tmp_path, outcomes):
    """A runner whose runs read as outcomes gives for each start in turn: ok, settling or stopped."""
    starts = []

    def run(text, folder, name, spent=None):
        starts.append(pathlib.Path(folder).name)
        (pathlib.Path(folder)).mkdir(parents=True, exist_ok=True)
        (pathlib.Path(folder) / "end.ic").write_text(STATE)
        return "log"

    def delays(table, vdd, period_s):
        if outcomes[len(starts) - 1] == "stopped":
            raise measure.MeasurementError("tap3 does not pass the clock")
        return numpy.arange(1, 9) * 25e-12

    def moved(table, vdd, period_s):
        return (0.0, 0.2e-12 if outcomes[len(starts) - 1] == "settling" else 0.0)

    monkeypatch.setattr(taps.spice, "run", run)
    monkeypatch.setattr(taps.spice, "read_columns", lambda path, names: {column: numpy.zeros(4) for column in names})
    monkeypatch.setattr(taps, "deck", lambda *args, **options: "deck")
    monkeypatch.setattr(taps, "tap_delays", delays)
    monkeypatch.setattr(taps, "drift", moved)
    monkeypatch.setattr(taps, "worst_duty_error", lambda table, vdd: 0.5)
    runner = taps.Runner(tmp_path, "tt", taps.PARTS)
    runner.settled_vbp = lambda vctrl: 0.3
    return runner, starts


NEAR = dict(state={"vbp": 0.3}, phase=0.5)


def test_a_settled_solved_start_is_the_only_run(monkeypatch, tmp_path):
    runner, starts = fake_runs(monkeypatch, tmp_path, ["ok"])
    row, end = runner.run_draw(105, 0.45, {}, "draw", near=NEAR, keep_end=True)
    assert starts == ["solved_2ns"] and row["start"] == "solved 2 ns" and row["failed_starts"] == []
    assert end["state"] == {"xdut.xline.s0_p": 0.55, "vbp": 0.0}


def test_a_solved_start_still_settling_goes_on_from_its_own_end(monkeypatch, tmp_path):
    runner, starts = fake_runs(monkeypatch, tmp_path, ["settling", "ok"])
    row, _ = runner.run_draw(105, 0.45, {}, "draw", near=NEAR, near_settle_ns=3.0)
    assert starts == ["solved_3ns", "continued_2ns"] and "still settling" in row["failed_starts"][0]
    runner, starts = fake_runs(monkeypatch, tmp_path, ["settling", "settling", "ok"])
    assert runner.run_draw(105, 0.45, {}, "draw", near=NEAR)[0]["start"] == "restart 5 ns"
    assert starts == ["solved_2ns", "continued_2ns", "restart_5ns"]


def test_a_tap_that_stops_after_a_solved_start_goes_to_power_up(monkeypatch, tmp_path):
    runner, starts = fake_runs(monkeypatch, tmp_path, ["stopped", "ok"])
    assert runner.run_draw(105, 0.45, {}, "draw", near=NEAR)[0]["start"] == "power_up 10 ns"
    assert starts == ["solved_2ns", "power_up_10ns"]
    runner, starts = fake_runs(monkeypatch, tmp_path, ["stopped", "stopped"])
    with pytest.raises(taps.BenchError):
        runner.run_draw(105, 0.45, {}, "draw", near=NEAR)


def test_without_a_near_state_the_restarts_come_first(monkeypatch, tmp_path):
    runner, starts = fake_runs(monkeypatch, tmp_path, ["stopped", "settling", "ok"])
    assert runner.run_draw(None, 0.45, {}, "nominal")[0]["start"] == "power_up 10 ns"
    assert starts == ["restart_2.5ns", "restart_5ns", "power_up_10ns"]
    runner, starts = fake_runs(monkeypatch, tmp_path, ["settling", "settling", "settling"])
    with pytest.raises(taps.BenchError):
        runner.run_draw(None, 0.45, {}, "nominal")

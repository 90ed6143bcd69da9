# ----------------------------------------------------------------------------
# test_model.py    known answers for the loop model and its measurements
# ----------------------------------------------------------------------------
import copy
import importlib
import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import model
from model import blocks, measure

CASES = pathlib.Path(__file__).resolve().parent / "cases"
PERIOD = 200.0
TD = 35.0


@pytest.fixture
def params():
    return model.load(CASES / "params_tt.json")


# ---------------------------------------------------------------- mixers
def test_overlap_triangle_known_answers():
    assert blocks.window_overlap(0, 100, 200) == pytest.approx(100)
    assert blocks.window_overlap(30, 100, 200) == pytest.approx(70)
    assert blocks.window_overlap(-30, 100, 200) == pytest.approx(70)
    assert blocks.window_overlap(100, 100, 200) == pytest.approx(0)
    assert blocks.window_overlap(170, 100, 200) == pytest.approx(70)
    assert blocks.window_overlap(230, 100, 200) == pytest.approx(70)
    assert blocks.window_overlap(60, 120, 200) == pytest.approx(60)
    assert blocks.window_overlap(100, 120, 200) == pytest.approx(20 + 20)


def test_track_overlap_peaks_at_td_modulo_the_period():
    delays = numpy.arange(0, 3 * PERIOD, 0.5)
    values = [blocks.track_overlap(d, TD, PERIOD, 0.5) for d in delays]
    peaks = delays[numpy.isclose(values, max(values))]
    assert list(peaks) == pytest.approx([TD, TD + PERIOD, TD + 2 * PERIOD])
    assert max(values) == pytest.approx(100)


def test_replica_overlap_is_the_window_less_td():
    assert blocks.replica_overlap(TD, PERIOD, 0.5) == pytest.approx(100 - TD)
    assert blocks.replica_overlap(TD, PERIOD, 0.4) == pytest.approx(120 - TD)


def test_mixer_balances_at_one_period_and_at_twice_td():
    for delay in (PERIOD, 2 * TD, 2 * PERIOD):
        assert blocks.mixer_difference(delay, 0, TD, PERIOD, 0.5, 2.5) == pytest.approx(0, abs=1e-9)


def test_mixer_sign_near_one_period_and_twice_td():
    late = blocks.mixer_difference(PERIOD + 4, 0, TD, PERIOD, 0.5, 2.5)
    early = blocks.mixer_difference(PERIOD - 4, 0, TD, PERIOD, 0.5, 2.5)
    assert late == pytest.approx(10.0)
    assert early == pytest.approx(-10.0)
    assert blocks.mixer_difference(2 * TD + 4, 0, TD, PERIOD, 0.5, 2.5) == pytest.approx(-10.0)
    assert blocks.mixer_difference(2 * TD - 4, 0, TD, PERIOD, 0.5, 2.5) == pytest.approx(10.0)


def test_mixer_slope_falls_with_the_period():
    assert blocks.mixer_difference(400 + 4, 0, TD, 400, 0.5, 2.5) == pytest.approx(5.0)


def test_auto_zero_gives_no_difference():
    assert blocks.mixer_difference(PERIOD + 20, 1, TD, PERIOD, 0.5, 2.5) == 0.0


def test_filter_settles_by_its_time_constant():
    assert blocks.filter_settle(10.0, 0.0, 750, 750) == pytest.approx(10 * numpy.exp(-1))


# ---------------------------------------------------------------- comparator
def test_comparator_adds_delay_when_the_tap_is_early():
    assert blocks.comparator(-1.0, 0.0, 1.0, 0, 0.0, 0.0) == 1
    assert blocks.comparator(+1.0, 0.0, 1.0, 0, 0.0, 0.0) == 0
    assert blocks.comparator(+1.0, 0.0, -1.0, 0, 0.0, 0.0) == 1


def test_comparator_hysteresis_holds_the_last_decision():
    assert blocks.comparator(0.4, 0.0, 1.0, 1, 1.0, 0.0) == 1
    assert blocks.comparator(0.4, 0.0, 1.0, 0, 1.0, 0.0) == 0
    assert blocks.comparator(-0.4, 0.0, 1.0, 0, 1.0, 0.0) == 0
    assert blocks.comparator(0.6, 0.0, 1.0, 1, 1.0, 0.0) == 0


def test_trim_offset_from_table_and_from_line(params):
    table = params["detector"]
    codes = table["trim_codes_mv"]
    assert blocks.trim_offset(64, table) == pytest.approx(table["offset_mv"])
    assert blocks.trim_offset(0, table) == pytest.approx(table["offset_mv"] + codes[0] - codes[64])
    assert blocks.trim_offset(127, table) == pytest.approx(table["offset_mv"] + codes[127] - codes[64])
    line = dict(table, trim_codes_mv=[96.0, -1.5], offset_mv=18.0)
    assert blocks.trim_offset(64, line) == pytest.approx(18.0)
    assert blocks.trim_offset(76, line) == pytest.approx(0.0)
    assert blocks.trim_offset(0, line) == pytest.approx(18.0 + 96.0)
    synthetic = dict(table, trim_codes_mv=[5.0 + 2.0 * code for code in range(128)], offset_mv=133.0)
    assert blocks.trim_offset(65, synthetic) == pytest.approx(135.0)
    with pytest.raises(model.ModelError):
        blocks.trim_offset(128, line)


# ---------------------------------------------------------------- bias reference
RISING = dict(time_ps=[0.0, 400000.0, 1000000.0], fraction=[0.2, 0.6, 1.0])


def test_reference_fraction_interpolates_and_is_settled_after_the_curve():
    assert blocks.reference_fraction(0.0, RISING) == pytest.approx(0.2)
    assert blocks.reference_fraction(200000.0, RISING) == pytest.approx(0.4)
    assert blocks.reference_fraction(700000.0, RISING) == pytest.approx(0.8)
    assert blocks.reference_fraction(1000000.0, RISING) == 1.0
    assert blocks.reference_fraction(5e6, dict(RISING, fraction=[0.2, 0.6, 0.995])) == 1.0


def test_trim_offset_scales_the_offset_but_not_the_trim_shift():
    line = dict(trim_codes_mv=[96.0, -1.5], offset_mv=18.0)
    assert blocks.trim_offset(64, line, 0.25) == pytest.approx(4.5)
    assert blocks.trim_offset(70, line, 0.25) == pytest.approx(4.5 - 9.0)
    assert blocks.trim_offset(70, line) == pytest.approx(18.0 - 9.0)
    assert blocks.trim_offset(64, dict(line, offset_mv=-18.0), 0.25) == pytest.approx(-4.5)


def test_loop_offset_and_slope_follow_the_reference_from_reset(params):
    params = dict(params, reference=RISING)
    detector = params["detector"]
    loop = model.Loop(params, PERIOD)
    loop.band, loop.vctrl = loop.band_for(PERIOD + 4.0)
    loop.autozero, loop.trim = 0, 70
    shift = blocks.trim_offset(70, detector) - detector["offset_mv"]
    settled_mv = blocks.mixer_difference(loop.delay_ps(), 0, loop.mixer["offset_delay_ps"], PERIOD,
                                         loop.mixer["reference_duty"], detector["slope_mv_per_ps"])
    assert loop.offset_mv() == pytest.approx(0.2 * detector["offset_mv"] + shift)
    assert loop.target_mv() == pytest.approx(0.2 * settled_mv)
    loop.time_ps = 200000.0
    assert loop.offset_mv() == pytest.approx(0.4 * detector["offset_mv"] + shift)
    assert loop.target_mv() == pytest.approx(0.4 * settled_mv)
    loop.time_ps = 1200000.0
    assert loop.offset_mv() == pytest.approx(blocks.trim_offset(70, detector))
    assert loop.target_mv() == pytest.approx(settled_mv)


def test_loop_time_and_a_stopped_clock_age_the_reference(params):
    loop = model.Loop(dict(params, reference=RISING), PERIOD)
    for _ in range(125):
        loop.cycle(0, 1, 64, 0, 1, 1)
    assert loop.time_ps == pytest.approx(400000.0)
    assert loop.reference_fraction() == pytest.approx(0.6)
    loop.stop(300000.0)
    assert loop.reference_fraction() == pytest.approx(0.8)
    loop.powered_ps = 300000.0
    assert loop.reference_fraction() == 1.0


def test_settling_runs_on_a_settled_reference(params):
    settled = model.settling(params, PERIOD, -10.0, cycles=40)
    starved = model.settling(dict(params, reference=dict(RISING, fraction=[0.01, 0.01, 1.0])), PERIOD, -10.0,
                             cycles=40)
    assert settled["errors_ps"] == pytest.approx(starved["errors_ps"])


def test_check_rejects_a_missing_or_garbled_reference(params):
    broken = copy.deepcopy(params)
    del broken["reference"]
    with pytest.raises(model.ModelError):
        model.check(broken)
    for key, value in (("time_ps", [0.0, 1000.0]), ("fraction", "1.0"), ("fraction", [0.5, float("nan"), 1.0]),
                       ("fraction", [-0.2, -0.6, -1.0]), ("fraction", [0.1, 0.3, 0.5]),
                       ("time_ps", [0.0, 0.0, 1000.0]), ("time_ps", [100.0, 400000.0, 1000000.0])):
        broken = dict(params, reference=dict(RISING, **{key: value}))
        with pytest.raises(model.ModelError):
            model.check(broken)
    broken = dict(params, reference=dict(time_ps=RISING["time_ps"]))
    with pytest.raises(model.ModelError):
        model.check(broken)
    model.check(dict(params, reference=RISING))


# ---------------------------------------------------------------- pump and monitor
def test_pump_steps_follow_decision_and_detector_period(params):
    pump = params["pump"]
    step = {key: float(numpy.interp(0.4, pump["vctrl_v"], pump[key])) / 1000
            for key in ("fine_up_mv", "fine_down_mv", "coarse_up_mv", "coarse_down_mv")}
    assert step["fine_up_mv"] != pytest.approx(step["fine_down_mv"])
    assert blocks.pump_step(0.4, 1, 0, pump, 3200) == pytest.approx(-step["fine_down_mv"])
    assert blocks.pump_step(0.4, 0, 0, pump, 3200) == pytest.approx(step["fine_up_mv"])
    assert blocks.pump_step(0.4, 0, 1, pump, 3200) == pytest.approx(step["coarse_up_mv"])
    assert blocks.pump_step(0.4, 1, 1, pump, 3200) == pytest.approx(-step["coarse_down_mv"])
    assert blocks.pump_step(0.4, 1, 0, pump, 6400) == pytest.approx(-2 * step["fine_down_mv"])
    assert blocks.pump_step(0.4, 0, 0, pump, 3200, 1.05) == pytest.approx(1.05 * step["fine_up_mv"])


def test_a_pump_step_in_a_row_takes_its_own_size(params):
    pump = params["pump"]
    for coarse, size in ((0, "fine"), (1, "coarse")):
        for decision, direction, sign in ((0, "up", 1), (1, "down", -1)):
            alone = float(numpy.interp(0.4, pump["vctrl_v"], pump[f"{size}_{direction}_mv"])) / 1000
            in_row = float(numpy.interp(0.4, pump["vctrl_v"], pump[f"{size}_{direction}_run_mv"])) / 1000
            assert in_row != pytest.approx(alone)
            assert blocks.pump_step(0.4, decision, coarse, pump, 3200) == pytest.approx(sign * alone)
            assert blocks.pump_step(0.4, decision, coarse, pump, 3200, repeat=True) == pytest.approx(sign * in_row)


def test_loop_takes_the_step_in_a_row_only_after_the_same_step(params):
    loop = model.Loop(params, PERIOD)
    loop.band, loop.vctrl = loop.band_for(PERIOD)
    pump = params["pump"]
    steps = []
    for decision, coarse in ((1, 0), (1, 0), (0, 0), (0, 1), (0, 1)):
        before = loop.vctrl
        loop.second_half(decision, 1, coarse, 0)
        steps.append(loop.vctrl - before)
    keys = ["fine_down_mv", "fine_down_run_mv", "fine_up_mv", "coarse_up_mv", "coarse_up_run_mv"]
    signs = [-1, -1, 1, 1, 1]
    for step, key, sign in zip(steps, keys, signs):
        assert step == pytest.approx(sign * float(numpy.interp(loop.vctrl, pump["vctrl_v"], pump[key])) / 1000, rel=0.05)


def test_reset_charges_vctrl_with_its_time_constant(params):
    pump = dict(params["pump"], reset_v=0.7, reset_ps=20000.0)
    assert blocks.reset_settle(0.2, pump, 20000.0) == pytest.approx(0.7 - 0.5 * numpy.exp(-1))
    loop = model.Loop(dict(params, pump=pump), PERIOD)
    assert loop.vctrl == 0.0
    loop.cycle(0, 1, 64, 0, 1, 1)
    assert loop.vctrl == pytest.approx(0.7 * (1 - numpy.exp(-3200 / 20000)))


def monitor_points(monitor):
    """vctrl above the high threshold, below the low one and between them."""
    low, high = monitor["low_threshold_v"], monitor["high_threshold_v"]
    return high + 0.05, low - 0.05, (low + high) / 2


def test_monitor_flags_each_end(params):
    monitor = params["monitor"]
    above, below, between = monitor_points(monitor)
    assert blocks.monitor(above, monitor) == (1, 0)
    assert blocks.monitor(below, monitor) == (0, 1)
    assert blocks.monitor(between, monitor) == (0, 0)


def test_monitor_honours_each_sense(params):
    above, below, between = monitor_points(params["monitor"])
    swapped = dict(params["monitor"], low_sense=1)
    assert blocks.monitor(between, swapped) == (0, 1)
    assert blocks.monitor(below, swapped) == (0, 0)
    assert blocks.monitor(above, swapped) == (1, 1)
    swapped = dict(params["monitor"], high_sense=-1)
    assert blocks.monitor(between, swapped) == (1, 0)
    assert blocks.monitor(above, swapped) == (0, 0)


def test_check_rejects_a_garbled_monitor(params):
    for key, value in (("low_sense", 0), ("high_sense", 2), ("low_threshold_v", 0.6), ("high_threshold_v", 0.8),
                       ("delay_ps", -1.0), ("low_sense", "-1")):
        broken = copy.deepcopy(params)
        broken["monitor"][key] = value
        with pytest.raises(model.ModelError):
            model.check(broken)
    broken = copy.deepcopy(params)
    del broken["monitor"]["low_sense"]
    with pytest.raises(model.ModelError):
        model.check(broken)


# ---------------------------------------------------------------- line
def test_line_curve_passes_its_points_and_inverts():
    curve = blocks.LineCurve([0.25, 0.40, 0.57], [258.0, 200.0, 159.0])
    assert curve(0.40) == pytest.approx(200.0)
    assert curve.vctrl_for(200.0) == pytest.approx(0.40, abs=1e-6)
    assert curve(0.70) < curve(0.57)


def test_line_curve_rejects_rising_or_garbled_points():
    with pytest.raises(model.ModelError):
        blocks.LineCurve([0.25, 0.57], [159.0, 258.0])
    with pytest.raises(model.ModelError):
        blocks.LineCurve([0.25, 0.57], [258.0, float("nan")])
    with pytest.raises(model.ModelError):
        blocks.LineCurve([0.25], [258.0])


# ---------------------------------------------------------------- loop
def test_noise_is_reproducible_from_its_seed(params):
    def decisions(seed):
        loop = model.Loop(params, PERIOD, seed)
        loop.powered_ps = params["reference"]["time_ps"][-1]
        code = loop.balance_code()
        loop.autozero, loop.trim = 1, code
        return [loop.cycle(0, 1, code, 0, 0, 0)[0] for _ in range(64)]
    assert decisions(3) == decisions(3)
    assert decisions(3) != decisions(4)


def test_settling_converges_from_either_side(params):
    for start in (-10.0, 10.0):
        run = model.settling(params, PERIOD, start)
        errors = numpy.array(run["errors_ps"])
        assert errors[0] == pytest.approx(start, abs=0.01)
        assert numpy.all(numpy.abs(errors[-20:]) < 2.0)
        assert numpy.sign(errors[1] - errors[0]) == -numpy.sign(start)


def test_loop_holds_a_true_lock_not_a_harmonic(params):
    run = model.settling(params, 400.0, 10.0)
    loop = model.Loop(params, 400.0)
    band, _ = loop.band_for(410.0)
    loop.band, loop.vctrl = band, loop.curves[band].vctrl_for(400.0)
    assert run["band"] == band
    assert abs(numpy.mean(run["errors_ps"][-32:])) < abs(loop.fine_step_ps())


# ---------------------------------------------------------------- measurements
def test_lock_time_is_the_last_rise_of_locked():
    times = numpy.arange(10) * 0.5
    assert measure.lock_time(times, [0, 0, 1, 1, 0, 0, 1, 1, 1, 1]) == pytest.approx(3.0)
    assert measure.lock_time(times, [0, 1, 1, 1, 1, 1, 1, 1, 1, 1]) == pytest.approx(0.5)


def test_lock_time_fails_without_a_held_lock():
    times = numpy.arange(4)
    with pytest.raises(model.ModelError):
        measure.lock_time(times, [0, 1, 1, 0])
    with pytest.raises(model.ModelError):
        measure.lock_time(times, [1, 1, 1, 1])
    with pytest.raises(model.ModelError):
        measure.lock_time(times, [0, 1, 1])
    with pytest.raises(model.ModelError):
        measure.lock_time(times, [0, 2, 1, 1])


def test_static_error_averages_whole_dither_cycles():
    decisions = [1, 1, 1, 0, 0, 1, 1, 0, 0, 1, 1, 0]
    errors = [-5, -4, -3, 1.5, 0.5, -0.5, 0.5, 1.5, 0.5, -0.5, 0.5, 1.5]
    assert measure.static_error(errors, decisions) == pytest.approx(0.5)
    assert measure.static_error([-e for e in errors], [1 - d for d in decisions]) == pytest.approx(-0.5)


def test_static_error_fails_without_dither():
    with pytest.raises(model.ModelError):
        measure.static_error([1, 2, 3, 4], [1, 1, 1, 1])
    with pytest.raises(model.ModelError):
        measure.static_error([1, 2, 3], [1, 0, 1, 0])


def refresh_record(offsets):
    errors, decisions, autozero = [], [], []
    for offset in offsets:
        errors += [0.0] * 4
        decisions += [0] * 4
        autozero += [1] * 4
        errors += [offset + 0.5, offset - 0.5] * 6
        decisions += [0, 1] * 6
        autozero += [0] * 12
    errors.append(0.0)
    decisions.append(0)
    autozero.append(1)
    return errors, decisions, autozero


def test_worst_refresh_error_in_both_orders():
    offsets = [0.1] * 14 + [1.5, -0.7]
    worst, values = measure.worst_refresh_error(*refresh_record(offsets))
    assert worst == pytest.approx(1.5)
    assert len(values) == 16
    worst, _ = measure.worst_refresh_error(*refresh_record(offsets[::-1]))
    assert worst == pytest.approx(1.5)
    offsets[14], offsets[15] = -1.5, 0.7
    worst, _ = measure.worst_refresh_error(*refresh_record(offsets))
    assert worst == pytest.approx(-1.5)


def test_worst_refresh_error_needs_sixteen_refreshes():
    with pytest.raises(model.ModelError):
        measure.worst_refresh_error(*refresh_record([0.1] * 15))


# ---------------------------------------------------------------- parameter sets
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_case_parameter_sets_load(corner):
    params = model.load(CASES / f"params_{corner}.json")
    assert params["corner"] == corner
    assert params["source"].startswith("Written by make params, fitted at " + corner)
    assert "block benches (schematic)" in params["source"]


def test_check_rejects_missing_and_garbled_sets(params):
    broken = copy.deepcopy(params)
    del broken["detector"]["noise_mv_rms"]
    with pytest.raises(model.ModelError):
        model.check(broken)
    broken = copy.deepcopy(params)
    broken["pump"]["fine_up_mv"] = ["3.3", 3.3]
    with pytest.raises(model.ModelError):
        model.check(broken)
    broken = copy.deepcopy(params)
    broken["detector"]["trim_codes_mv"] = [-value for value in params["detector"]["trim_codes_mv"]]
    with pytest.raises(model.ModelError):
        model.check(broken)
    broken = copy.deepcopy(params)
    broken["line"]["delay_ps"] = broken["line"]["delay_ps"][:3]
    with pytest.raises(model.ModelError):
        model.check(broken)


# ---------------------------------------------------------------- entry
def test_entry_saves_the_set_with_its_note_before_the_figures(tmp_path, monkeypatch):
    entry = importlib.import_module("model.__main__")
    saved = tmp_path / "saved.json"

    def broken_figures(params, folder):
        raise model.ModelError("a broken case")

    monkeypatch.setattr(entry, "figures", broken_figures)
    with pytest.raises(model.ModelError):
        entry.main(["--folder", str(tmp_path), "--params", str(CASES / "params_tt.json"), "--save", str(saved),
                    "--note", "Copied by a test"])
    source = model.load(saved)["source"]
    assert source.startswith("Copied by a test, Written by make params, fitted at tt")


def test_entry_keeps_the_source_without_a_note(tmp_path, monkeypatch):
    entry = importlib.import_module("model.__main__")
    saved = tmp_path / "saved.json"
    monkeypatch.setattr(entry, "figures", lambda params, folder: dict(notes={}, failures={}, lock_us_5g=0.5))
    assert entry.main(["--folder", str(tmp_path), "--params", str(CASES / "params_ss.json"), "--save", str(saved)]) == 0
    assert model.load(saved)["source"] == model.load(CASES / "params_ss.json")["source"]

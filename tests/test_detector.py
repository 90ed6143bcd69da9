# ----------------------------------------------------------------------------
# test_detector.py    known answers for the detector bench
# ----------------------------------------------------------------------------
import pathlib
import re
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import detector
import measure

VDD = 0.7


def ramp(start, stop, count, flip_at, rising_decision=True):
    """Ideal comparator record on a linear ramp, flipping at flip_at mV."""
    inputs = numpy.linspace(start, stop, count)
    decisions = (inputs > flip_at).astype(int)
    return inputs, decisions if rising_decision else 1 - decisions


# ---------------------------------------------------------------- thresholds
def test_threshold_of_a_rising_ramp():
    inputs, decisions = ramp(-5.0, 5.0, 101, 1.23)
    assert detector.threshold(inputs, decisions) == pytest.approx(1.25, abs=0.051)


def test_threshold_of_a_falling_ramp():
    inputs, decisions = ramp(5.0, -5.0, 101, -2.07)
    assert detector.threshold(inputs, decisions) == pytest.approx(-2.05, abs=0.051)


def test_hysteresis_is_up_minus_down():
    up = ramp(-10.0, 10.0, 201, 3.0)
    down = ramp(10.0, -10.0, 201, -1.0)
    result = detector.hysteresis(*up, *down)
    assert result["up"] == pytest.approx(3.05, abs=0.06)
    assert result["down"] == pytest.approx(-0.95, abs=0.06)
    assert result["hysteresis"] == pytest.approx(4.0, abs=0.11)
    assert result["mean"] == pytest.approx(1.05, abs=0.06)


def test_negative_hysteresis_keeps_its_sign():
    up = ramp(-10.0, 10.0, 201, -1.0)
    down = ramp(10.0, -10.0, 201, 3.0)
    assert detector.hysteresis(*up, *down)["hysteresis"] == pytest.approx(-4.0, abs=0.11)


def test_swapped_ramps_fail():
    up = ramp(-10.0, 10.0, 201, 3.0)
    down = ramp(10.0, -10.0, 201, -1.0)
    with pytest.raises(measure.MeasurementError):
        detector.hysteresis(*down, *up)


def test_inverted_decisions_fail():
    inputs, decisions = ramp(-5.0, 5.0, 101, 1.0, rising_decision=False)
    with pytest.raises(measure.MeasurementError):
        detector.threshold(inputs, decisions)


def test_split_ramp_at_its_top():
    inputs = numpy.concatenate([numpy.linspace(-4, 4, 9), numpy.linspace(3, -4, 8)])
    decisions = (inputs > 0.5).astype(int)
    (up_inputs, _), (down_inputs, _) = detector.split_ramp(inputs, decisions)
    assert up_inputs[-1] == down_inputs[0] == 4
    assert up_inputs.size == 9 and down_inputs.size == 9


@pytest.mark.parametrize("inputs, decisions", [
    ([0.0, 1.0, numpy.nan, 3.0], [0, 0, 1, 1]),
    ([0.0, 1.0, 2.0], [0, 1]),
    ([0.0, 1.0, 2.0, 3.0], [0, 0, 2, 1]),
    ([0.0, 2.0, 1.0, 3.0], [0, 0, 1, 1]),
    ([0.0, 1.0, 2.0, 3.0], [0, 0, 0, 0]),
    ([0.0, 1.0, 2.0, 3.0], [0, 1, 0, 1]),
    ([], []),
])
def test_garbled_records_fail(inputs, decisions):
    with pytest.raises(measure.MeasurementError):
        detector.threshold(inputs, decisions)


# ---------------------------------------------------------------- sampled waveforms
def clocked_table(inputs_mv, decisions, delay_ps=60.0):
    """det_clk, a stepped differential input and a decision that follows each edge."""
    period = detector.DETECTOR_PS * 1e-12
    time = numpy.arange(0, (len(inputs_mv) + 1) * period, 2e-12)
    phase = numpy.mod(time, period)
    clock = numpy.where((phase >= period / 2) & (phase < period), VDD, 0.0)
    difference = numpy.zeros_like(time)
    decision = numpy.zeros_like(time)
    for index, (value, level) in enumerate(zip(inputs_mv, decisions)):
        edge = index * period + period / 2
        difference[time >= edge - period / 2] = value * 1e-3
        decision[time >= edge + delay_ps * 1e-12] = level * VDD
    return dict(time=time, det_clk=clock, in_p=0.5 + difference / 2, in_n=0.5 - difference / 2,
                decision=decision)


def test_sampled_reads_input_before_and_decision_after_each_edge():
    inputs = [-3.0, -1.0, 1.0, 3.0, 1.0, -1.0]
    decisions = [0, 0, 1, 1, 1, 0]
    _, read_inputs, read_decisions = detector.sampled(clocked_table(inputs, decisions), VDD)
    assert read_inputs[:6] == pytest.approx(inputs, abs=1e-6)
    assert list(read_decisions[:6]) == decisions


def test_sampled_fails_on_a_decision_read_while_moving():
    table = clocked_table([1.0, -1.0, 1.0], [1, 0, 1])
    table["decision"] = numpy.full_like(table["time"], VDD / 2)
    with pytest.raises(measure.MeasurementError):
        detector.sampled(table, VDD)


def test_decision_delay_known_answer():
    table = clocked_table([1.0, -1.0, 1.0, -1.0], [1, 0, 1, 0], delay_ps=75.0)
    delays = detector.decision_delays(table, VDD)
    assert delays == pytest.approx(75.0, abs=2.1)
    assert delays.size == 4


def test_decision_delay_fails_without_decision_edges():
    table = clocked_table([1.0, 1.0, 1.0], [0, 0, 0])
    with pytest.raises(measure.MeasurementError):
        detector.decision_delays(table, VDD)


def test_integration_time_from_the_latch_outputs():
    table = clocked_table([1.0, 1.0, 1.0], [1, 1, 1])
    period = detector.DETECTOR_PS * 1e-12
    phase = numpy.mod(table["time"] - period / 2, period)
    falling = numpy.clip(VDD - (phase - 40e-12) * (VDD / 20e-12), 0, VDD)
    table["out_p"] = table["out_n"] = numpy.where(phase < period / 2, falling, VDD)
    assert detector.integration_time(table, VDD) == pytest.approx(42.0, abs=2.1)
    table["out_p"] = table["out_n"] = numpy.full_like(table["time"], VDD)
    with pytest.raises(measure.MeasurementError):
        detector.integration_time(table, VDD)


# ---------------------------------------------------------------- slope and trim
def test_line_fit_keeps_the_sign():
    x = numpy.array([-6.0, -2.0, 0.0, 3.0, 5.0])
    assert detector.line_fit(x, -2.5 * x + 1.0) == pytest.approx((-2.5, 1.0))
    assert detector.line_fit(x, 2.5 * x) == pytest.approx((2.5, 0.0), abs=1e-12)
    with pytest.raises(measure.MeasurementError):
        detector.line_fit([1.0], [2.0])
    with pytest.raises(measure.MeasurementError):
        detector.line_fit([1.0, 1.0], [2.0, 3.0])


def test_period_means_of_a_sine_and_an_offset():
    time = numpy.arange(0, 2e-9, 1e-12)
    wave = 0.3 + 0.1 * numpy.sin(2 * numpy.pi * time / 200e-12)
    means = detector.period_means(time, wave, [100e-12, 530e-12], 200e-12)
    assert means == pytest.approx(0.3, abs=1e-4)
    with pytest.raises(measure.MeasurementError):
        detector.period_means(time, wave, [1.9e-9], 200e-12)


def test_edge_errors_sign():
    period = detector.PERIOD_PS * 1e-12
    time = numpy.arange(0, 20 * period, 0.5e-12)
    reference = numpy.where(numpy.mod(time, period) < period / 2, VDD, 0.0)
    late = numpy.where(numpy.mod(time - 3e-12, period) < period / 2, VDD, 0.0)
    _, errors = detector.edge_errors(time, reference, late, VDD, period)
    assert errors == pytest.approx(3.0, abs=0.6)
    _, errors = detector.edge_errors(time, late, reference, VDD, period)
    assert errors == pytest.approx(-3.0, abs=0.6)


def test_trim_line_known_step_and_sign():
    codes = [0, 32, 64, 96, 127]
    thresholds = [1.0 - 1.5 * (code - 64) for code in codes]
    step, shifts = detector.trim_line(codes, thresholds)
    assert step == pytest.approx(1.5)
    assert shifts[64] == pytest.approx(0.0)
    assert shifts[96] == pytest.approx(48.0)
    assert shifts[0] == pytest.approx(-96.0)
    assert len(shifts) == 128


def test_trim_line_fails_on_a_reversed_step():
    codes = [32, 64, 96]
    with pytest.raises(measure.MeasurementError):
        detector.trim_line(codes, [-48.0, 0.0, 48.0])


# ---------------------------------------------------------------- noise
def test_white_noise_through_an_integrator():
    frequency = numpy.linspace(0, 1e13, 2_000_001)
    density = numpy.full_like(frequency, 1e-8)
    window = 50e-12
    expected = 1e-8 * numpy.sqrt(1 / (2 * window))
    assert detector.integrated_noise(frequency, density, window) == pytest.approx(expected, rel=0.01)
    longer = detector.integrated_noise(frequency, density, 2 * window)
    assert longer == pytest.approx(expected / numpy.sqrt(2), rel=0.01)


def test_noise_fails_on_a_garbled_spectrum():
    with pytest.raises(measure.MeasurementError):
        detector.integrated_noise([1.0, 2.0], [1e-9], 1e-11)
    with pytest.raises(measure.MeasurementError):
        detector.integrated_noise([1.0, 2.0], [1e-9, numpy.nan], 1e-11)
    with pytest.raises(measure.MeasurementError):
        detector.integrated_noise([1.0, 2.0], [1e-9, 1e-9], 0.0)


# ---------------------------------------------------------------- ramp plan
def test_ramp_plan_windows_and_code_steps():
    period = detector.DETECTOR_PS
    settle = detector.SETTLE_CYCLES
    points, codes, windows, stop = detector.ramp_plan([(64, -2.0, 2.0, 10), (64, 2.0, -2.0, 10),
                                                       (32, 40.0, 60.0, 20)])
    assert codes == [(0.0, 64), (20 * period + settle * period, 32)]
    assert windows[0] == (settle * period, (settle + 10) * period)
    assert windows[1] == ((settle + 10) * period, (settle + 20) * period)
    assert windows[2][1] - windows[2][0] == 20 * period
    assert stop == windows[2][1] + period
    times = [time for time, _ in points]
    assert times == sorted(times) and len(set(times)) == len(times)


def test_ramp_plan_and_trim_sources_refuse_bad_input():
    with pytest.raises(detector.BenchError):
        detector.ramp_plan([])
    with pytest.raises(detector.BenchError):
        detector.ramp_plan([(64, 0.0, 1.0, 1)])
    with pytest.raises(detector.BenchError):
        detector.trim_sources([(0.0, 128)])


# ---------------------------------------------------------------- time steps
def corners_of(source):
    values = source.split("pwl(")[1].split(")")[0].split()
    return [float(value.rstrip("p")) for value in values[::2]], [float(value) for value in values[1::2]]


def test_breakpoints_fill_each_window_and_stop_inside_the_run():
    source = detector.breakpoints([(100.0, 20.0), (1000.0, 8.0), (1990.0, 40.0)], 2000.0, 8.0)
    times, values = corners_of(source)
    assert times == [0.0, 100.0, 108.0, 116.0, 1000.0, 1008.0, 1990.0, 1998.0]
    assert set(values) == {0.0}
    assert source.startswith("vsteps steps 0 pwl(") and "rsteps steps 0 1k" in source


def test_breakpoints_refuse_a_garbled_spacing():
    for spacing, stop in ((0.0, 100.0), (-4.0, 100.0), (4.0, 0.0)):
        with pytest.raises(detector.BenchError):
            detector.breakpoints([(0.0, 20.0)], stop, spacing)


def test_clock_windows_follow_the_first_rise():
    windows = detector.clock_windows(8000.0, 1600.0, 300.0, 80.0)
    assert windows == [(0.0, 80.0), (1600.0, 300.0), (3200.0, 80.0), (4800.0, 300.0), (6400.0, 80.0)]
    windows = detector.clock_windows(4000.0, 0.0, 300.0, 80.0)
    assert windows == [(0.0, 300.0), (1600.0, 80.0), (3200.0, 300.0)]


def test_stepped_ramp_deck_grows_the_step_only_between_breakpoints():
    segments = [(64, -5.0, 5.0, 4)]
    short = detector.ramp_deck(segments, "tt")
    stepped = detector.ramp_deck(segments, "tt", stepped=True)
    assert "vsteps" not in short and f"0 {detector.MAX_STEP_PS:g}p uic" in short
    assert "vsteps" in stepped and f"0 {detector.LONG_STEP_PS:g}p uic" in stepped
    times, _ = corners_of(stepped[stepped.index("vsteps"):])
    window = [time for time in times if 1600.0 <= time <= 1600.0 + detector.RISE_WINDOW_PS]
    assert window[0] == 1600.0 and window[-1] > 1600.0 + detector.RISE_WINDOW_PS - detector.EDGE_SPACING_PS
    assert numpy.diff(window) == pytest.approx(detector.EDGE_SPACING_PS)
    assert max(numpy.diff(times)) > detector.LONG_STEP_PS


def test_run_stepped_falls_back_only_on_a_too_small_step(monkeypatch, tmp_path):
    calls = []

    def run(deck, folder, name, **options):
        calls.append(deck)
        (folder / f"{name}.log").write_text(deck)
        if deck == "stalls":
            raise detector.spice.SimulationError("x.sp: Timestep too small")
        if deck == "broken":
            raise detector.spice.SimulationError("x.sp: singular matrix")
        return "log"

    monkeypatch.setattr(detector.spice, "run", run)
    assert detector.run_stepped("runs", "short", tmp_path, "ramp") == "log" and calls == ["runs"]
    calls.clear()
    assert detector.run_stepped("stalls", "short", tmp_path, "ramp") == "log" and calls == ["stalls", "short"]
    assert (tmp_path / "ramp.stopped.log").read_text() == "stalls" and (tmp_path / "ramp.log").read_text() == "short"
    with pytest.raises(detector.spice.SimulationError):
        detector.run_stepped("broken", "short", tmp_path, "ramp")
    with pytest.raises(detector.spice.SimulationError):
        detector.run_stepped("stalls", "stalls", tmp_path, "ramp")


def test_submitted_runs_report_to_the_callers_meter():
    spent = []

    def run():
        detector.spice.METER.spent(2.5)
        return "done"

    with detector.spice.metered(spent.append), detector.ThreadPoolExecutor(max_workers=1) as pool:
        assert detector.submit(pool, run).result() == "done"
    assert spent == [2.5]
    with detector.ThreadPoolExecutor(max_workers=1) as pool:
        assert detector.submit(pool, lambda: "alone").result() == "alone"


def test_slope_deck_steps_1_5_ps():
    deck = detector.slope_deck("tt")
    assert re.search(r"^tran 1p \S+p 0 1\.5p uic$", deck, re.MULTILINE)

# ----------------------------------------------------------------------------
# test_ripple.py    ripple fit, tap 8 edge errors and lock point
# ----------------------------------------------------------------------------
import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import measure
import ripple

PERIOD = 200e-12
RIPPLE = 50e6
START = 6e-9
DETECTOR = 16 * PERIOD


def edge_times(start=START, periods=3):
    return numpy.arange(start, start + periods / RIPPLE, PERIOD) + 37e-12


def dither(times, period=6e-9):
    """Triangle of 0.6 ps peak to peak, ten whole turns in three ripple periods."""
    phase = numpy.mod((times - START) / period, 1.0)
    return 0.6e-12 * (2 * numpy.abs(2 * phase - 1) - 1) / 2


def series(amplitude, frequency=RIPPLE, second=0.0, phase=0.7, dither_period=6e-9):
    times = edge_times()
    elapsed = times - START
    errors = (2.5e-12 + 0.03e-12 * elapsed / 1e-9 + dither(times, dither_period)
              + amplitude * numpy.sin(2 * numpy.pi * frequency * elapsed + phase)
              + second * numpy.cos(4 * numpy.pi * RIPPLE * elapsed))
    return times, errors


# ---------------------------------------------------------------- ripple fit
def test_a_sine_gives_twice_its_amplitude():
    figures = ripple.ripple_jitter(*series(0.8e-12), START)
    assert figures["dj_pp_ps"] == pytest.approx(1.6, abs=0.03)
    assert figures["fundamental_ps"] == pytest.approx(0.8, abs=0.02)


def test_drift_and_constant_are_separated():
    figures = ripple.ripple_jitter(*series(0.8e-12), START)
    assert figures["drift_ps_per_ns"] == pytest.approx(0.03, abs=0.005)
    assert figures["constant_ps"] == pytest.approx(2.5, abs=0.05)
    assert figures["residual_rms_ps"] == pytest.approx(0.6 / 2 / numpy.sqrt(3), abs=0.05)


def test_second_harmonic_joins_the_periodic_part():
    figures = ripple.ripple_jitter(*series(0.5e-12, second=0.3e-12, phase=0.0), START)
    phase = numpy.linspace(0, 2 * numpy.pi, 4000)
    expected = numpy.ptp(0.5 * numpy.sin(phase) + 0.3 * numpy.cos(2 * phase))
    assert figures["dj_pp_ps"] == pytest.approx(expected, abs=0.03)
    assert figures["second_ps"] == pytest.approx(0.3, abs=0.02)


@pytest.mark.parametrize("frequency", [150e6, 250e6])
def test_another_frequency_is_not_picked_up(frequency):
    figures = ripple.ripple_jitter(*series(1.0e-12, frequency=frequency), START)
    assert figures["dj_pp_ps"] < 0.1


def test_bang_bang_dither_leaks_little():
    """Four detector cycles a turn, which three ripple periods do not hold whole."""
    clean = ripple.ripple_jitter(*series(0.8e-12, dither_period=4 * DETECTOR), START)
    assert clean["dj_pp_ps"] == pytest.approx(1.6, abs=0.2)


def test_the_sign_of_the_ripple_does_not_change_the_figure():
    up = ripple.ripple_jitter(*series(0.8e-12, phase=0.0), START)
    down = ripple.ripple_jitter(*series(0.8e-12, phase=numpy.pi), START)
    assert up["dj_pp_ps"] == pytest.approx(down["dj_pp_ps"], abs=0.01)


def test_fewer_than_three_periods_fail():
    times, errors = series(0.8e-12)
    short = times < START + 2.5 / RIPPLE
    with pytest.raises(measure.MeasurementError, match="three|3"):
        ripple.ripple_jitter(times[short], errors[short], START)


def test_a_late_start_fails():
    times, errors = series(0.8e-12)
    with pytest.raises(measure.MeasurementError):
        ripple.ripple_jitter(times, errors, START - 5e-9)


def test_a_gap_fails():
    times, errors = series(0.8e-12)
    keep = (times < 30e-9) | (times > 32e-9)
    with pytest.raises(measure.MeasurementError, match="gap"):
        ripple.ripple_jitter(times[keep], errors[keep], START)


@pytest.mark.parametrize("times, errors", [([], []), ([1e-9, 2e-9], [0.0]), (None, None)])
def test_missing_input_fails(times, errors):
    with pytest.raises((measure.MeasurementError, TypeError, ValueError)):
        ripple.ripple_jitter(times, errors, START)


def test_garbled_input_fails():
    times, errors = series(0.8e-12)
    errors[100] = numpy.nan
    with pytest.raises(measure.MeasurementError, match="NaN"):
        ripple.ripple_jitter(times, errors, START)


# ---------------------------------------------------------------- pin ripple
def test_pin_amplitude_on_uneven_time_points():
    fine = numpy.arange(0, 70e-9, 1e-12)
    time = numpy.unique(numpy.concatenate((fine[::7], fine[numpy.mod(fine, PERIOD) < 20e-12])))
    elapsed = time - START
    voltage = 0.7 - 0.0015 + 0.010 * numpy.sin(2 * numpy.pi * RIPPLE * elapsed) * (elapsed >= 0)
    voltage += 0.0003 * numpy.sin(2 * numpy.pi * time / PERIOD)
    pin = ripple.pin_ripple(time, voltage, START)
    assert pin["amplitude_mv"] == pytest.approx(10.0, abs=0.05)
    assert pin["mean_mv"] == pytest.approx(698.5, abs=0.05)


# ---------------------------------------------------------------- edge errors
def test_a_late_tap_reads_positive_and_an_early_one_negative():
    reference = numpy.arange(0, 40) * PERIOD
    for shift in (3e-12, -3e-12):
        taps = reference[1:] + PERIOD + shift
        _, errors = ripple.edge_errors(reference, taps, PERIOD, 0.0)
        assert errors == pytest.approx(numpy.full(errors.size, shift), abs=1e-15)


def test_errors_near_the_wrap_stay_whole():
    reference = numpy.arange(0, 40) * PERIOD
    taps = reference[1:] + PERIOD / 2 + numpy.where(numpy.arange(39) % 2, 1e-12, -1e-12)
    _, errors = ripple.edge_errors(reference, taps, PERIOD, 0.0)
    assert numpy.ptp(errors) == pytest.approx(2e-12, abs=1e-15)


def test_a_missing_tap_edge_is_a_lost_clock():
    reference = numpy.arange(0, 40) * PERIOD
    taps = numpy.delete(reference[1:] + PERIOD + 1e-12, 20)
    with pytest.raises(measure.MeasurementError, match="lost"):
        ripple.edge_errors(reference, taps, PERIOD, 0.0)


def test_a_missing_reference_edge_is_a_lost_clock():
    reference = numpy.delete(numpy.arange(0, 40) * PERIOD, [20, 21])
    taps = numpy.arange(1, 40) * PERIOD + 1e-12
    with pytest.raises(measure.MeasurementError, match="reference"):
        ripple.edge_errors(reference, taps, PERIOD, 0.0)


# ---------------------------------------------------------------- whole table
def square(time, rises, high):
    """Clock whose rising edges cross half of high at the given times, 10 ps edges, 50 % duty."""
    index = numpy.clip(numpy.searchsorted(rises - 10e-12, time, side="right") - 1, 0, rises.size - 1)
    since = time - rises[index]
    rise = numpy.clip(since / 10e-12 + 0.5, 0, 1)
    fall = numpy.clip((since - PERIOD / 2) / 10e-12 + 0.5, 0, 1)
    return high * (rise - fall) * (time >= rises[0] - 5e-12)


def test_the_table_gives_the_tap_ripple_against_the_input_clock():
    time = numpy.arange(0, START + 60.5e-9, 0.5e-12)
    clock_rises = numpy.arange(10e-12, time[-1], PERIOD)
    modulation = 0.9e-12 * numpy.sin(2 * numpy.pi * RIPPLE * numpy.clip(clock_rises - START, 0, None))
    tap_rises = clock_rises + 150e-12 + 0.5 * modulation
    ref_rises = clock_rises + 150e-12 - 0.5 * modulation
    clock = square(time, clock_rises, 0.2)
    table = dict(time=time, clk_p=0.6 + clock - 0.1, clk_n=0.6 - clock + 0.1,
                 tap8=square(time, tap_rises, 0.7), ref=square(time, ref_rises, 0.7),
                 det_clk=square(time, numpy.arange(1e-9, time[-1], DETECTOR), 0.7), decision=numpy.zeros_like(time),
                 vdd=numpy.full_like(time, 0.7))
    figures = ripple.ripple_figures(table, 0.7, START)
    assert figures["input"]["dj_pp_ps"] == pytest.approx(0.9, abs=0.03)
    assert figures["ref"]["dj_pp_ps"] == pytest.approx(1.8, abs=0.05)
    assert figures["ref"]["constant_ps"] == pytest.approx(0.0, abs=0.05)


# ---------------------------------------------------------------- block sensitivity
def path_table(delays_ps, supply=0.7):
    """Clock path whose points cross delays_ps after the input, as ripple.PATH_NODES names them."""
    time = numpy.arange(0, 4e-9, 0.5e-12)
    clock_rises = numpy.arange(10e-12, time[-1] + PERIOD, PERIOD)
    table = dict(time=time)
    for name, node, negative in ripple.PATH_NODES:
        wave = square(time, clock_rises + delays_ps[name] * 1e-12, 0.3 if negative else supply)
        if negative:
            table[node], table[negative] = 0.5 + wave - 0.15, 0.5 - wave + 0.15
        else:
            table[node] = wave
    return table


NOMINAL = {"input": 0.0, "receiver": 21.0, "stage 0": 46.0, "stages 1 to 8": 243.0, "buffer 0": 61.0,
           "buffer 8": 261.0}


def test_path_times_read_each_point_against_the_input():
    times = ripple.path_times(path_table(NOMINAL), 0.7, 1e-9)
    assert times["receiver"] * 1e12 == pytest.approx(21.0, abs=0.01)
    assert times["stages 1 to 8"] * 1e12 == pytest.approx(43.0, abs=0.01)
    assert times["buffer 8"] * 1e12 == pytest.approx(61.0, abs=0.01)


def test_block_shifts_follow_each_block_across_the_wrap():
    slow = dict(NOMINAL, **{"stages 1 to 8": 300.4, "buffer 0": 61.2, "buffer 8": 318.6})
    low = ripple.path_times(path_table(NOMINAL), 0.7, 1e-9)
    high = ripple.path_times(path_table(slow), 0.7, 1e-9)
    shifts = ripple.block_shifts(low, high, PERIOD)
    assert shifts["stages 1 to 8"] == pytest.approx(57.4, abs=0.02)
    assert shifts["buffer 8"] == pytest.approx(0.2, abs=0.02)
    assert shifts["buffer 0"] == pytest.approx(0.2, abs=0.02)
    assert shifts["ref to tap 8"] == pytest.approx(57.4, abs=0.03)
    assert ripple.block_shifts(high, low, PERIOD)["stages 1 to 8"] == pytest.approx(-57.4, abs=0.02)


def test_a_path_without_a_clock_fails():
    table = path_table(NOMINAL)
    table["tap8"] = numpy.zeros_like(table["time"])
    with pytest.raises(measure.MeasurementError):
        ripple.path_times(table, 0.7, 1e-9)


# ---------------------------------------------------------------- lock point
def fake_tuning(monkeypatch, lock_v, slope_ps_per_v=-260.0):
    """Tuning runs whose delay falls through the period at lock_v, recorded in order."""
    calls = []

    def tune(folder, band, vctrl, timer, window=True, cycles=ripple.TUNING_CYCLES, seed=None):
        calls.append(dict(folder=pathlib.Path(folder), vctrl=vctrl, cycles=cycles, seed=seed))
        point = dict(vctrl=vctrl, delay_ps=200.0 + slope_ps_per_v * (vctrl - lock_v))
        if seed is not None:
            point["state"] = str(pathlib.Path(folder) / "state.ic")
        return point

    monkeypatch.setattr(ripple.macro, "tune", tune)
    monkeypatch.setenv("MACKEREL_CORNER", "tt")
    return calls


def test_a_first_guess_in_agreement_takes_one_tuning_run(monkeypatch, tmp_path):
    guess = ripple.LOCK_GUESS["tt"] * 0.7
    calls = fake_tuning(monkeypatch, guess + 0.001)
    point = ripple.lock_point(tmp_path, 1, [], None)
    assert len(calls) == 1
    assert calls[0]["seed"] is None and calls[0]["cycles"] == ripple.TUNING_CYCLES
    assert calls[0]["vctrl"] == pytest.approx(guess, abs=1e-6)
    assert point["delay_ps"] == pytest.approx(200.26, abs=0.01)
    assert point["state"] == str(tmp_path / "point_0" / "state.ic")


@pytest.mark.parametrize("offset_v", [0.02, -0.02])
def test_later_tuning_runs_restart_from_the_nearest_point(monkeypatch, tmp_path, offset_v):
    guess = ripple.LOCK_GUESS["tt"] * 0.7
    calls = fake_tuning(monkeypatch, guess + offset_v, slope_ps_per_v=-200.0)
    point = ripple.lock_point(tmp_path, 1, [], None)
    assert abs(point["delay_ps"] - 200.0) < ripple.AGREEMENT_PS
    assert len(calls) >= 2
    assert calls[1]["seed"]["state"] == str(tmp_path / "point_0" / "state.ic")
    for index, call in enumerate(calls[2:], start=2):
        earlier = [dict(vctrl=c["vctrl"]) for c in calls[:index]]
        nearest = min(earlier, key=lambda p: abs(p["vctrl"] - call["vctrl"]))
        assert call["seed"]["vctrl"] == nearest["vctrl"]


def test_a_delay_that_rises_with_vctrl_fails(monkeypatch, tmp_path):
    fake_tuning(monkeypatch, ripple.LOCK_GUESS["tt"] * 0.7 + 0.02, slope_ps_per_v=+200.0)
    with pytest.raises(ripple.BenchError, match="does not fall"):
        ripple.lock_point(tmp_path, 1, [], None)


def test_a_lock_point_outside_the_window_fails(monkeypatch, tmp_path):
    fake_tuning(monkeypatch, 5.0)
    with pytest.raises(ripple.BenchError, match="window|not found"):
        ripple.lock_point(tmp_path, 1, [], None)



# ---------------------------------------------------------------- lead-in
def lead_in_table(delay_ps, late_ps=0.0, enable_ns=5.0):
    """ref and tap 8 with the given delay until the pump starts, and late_ps more after it."""
    time = numpy.arange(0, 8e-9, 0.5e-12)
    ref_rises = numpy.arange(1e-9 + 10e-12, time[-1], PERIOD)
    tap_rises = ref_rises + delay_ps * 1e-12
    tap_rises[tap_rises > enable_ns * 1e-9] += late_ps * 1e-12
    return dict(time=time, ref=square(time, ref_rises, 0.7), tap8=square(time, tap_rises, 0.7),
                vdd=numpy.full_like(time, 0.7))


@pytest.mark.parametrize("delay_ps", [200.3, 199.6])
def test_the_lead_in_reads_the_line_delay(delay_ps):
    assert ripple.lead_in_delay(lead_in_table(delay_ps)) == pytest.approx(delay_ps, abs=0.01)


def test_the_lead_in_ignores_edges_after_the_pump_starts():
    assert ripple.lead_in_delay(lead_in_table(200.3, late_ps=3.0)) == pytest.approx(200.3, abs=0.01)
    assert ripple.lead_in_delay(lead_in_table(200.3, late_ps=3.0), enable_ns=7.0) > 201.0


def test_a_lead_in_without_a_tap_clock_fails():
    table = lead_in_table(200.3)
    table["tap8"] = numpy.zeros_like(table["time"])
    with pytest.raises(measure.MeasurementError):
        ripple.lead_in_delay(table)


def test_a_garbled_lead_in_fails():
    table = lead_in_table(200.3)
    table["ref"][100] = numpy.nan
    with pytest.raises(measure.MeasurementError):
        ripple.lead_in_delay(table)


# ---------------------------------------------------------------- start in lock
def fake_bench(monkeypatch, lead_in_ps):
    """Ripple runs whose lead-ins read lead_in_ps in turn, and tuning that records its calls."""
    runs, tunings = [], []
    clock = dict(dj_pp_ps=3.4, edges=300, drift_ps_per_ns=0.0, fundamental_ps=1.7, second_ps=0.1,
                 residual_rms_ps=0.2, constant_ps=0.0)
    figures = dict(input=clock, ref=dict(clock, dj_pp_ps=2.0),
                   pin=dict(amplitude_mv=10.0, mean_mv=698.7, ptp_mv=20.1), decisions=[0, 1])

    def ripple_run(folder, band, vctrl, args, log, timer):
        runs.append(dict(folder=pathlib.Path(folder), vctrl=vctrl))
        return figures, lead_in_ps[len(runs) - 1]

    def lock_point(folder, band, log, timer):
        tunings.append(folder)
        return dict(vctrl=0.45, delay_ps=200.1)

    monkeypatch.setattr(ripple, "ripple_run", ripple_run)
    monkeypatch.setattr(ripple, "lock_point", lock_point)
    monkeypatch.setattr(ripple.spice, "report_cpu", lambda: None)
    monkeypatch.setenv("MACKEREL_CORNER", "tt")
    return runs, tunings


def test_a_lead_in_in_agreement_takes_no_tuning_run(monkeypatch, tmp_path):
    runs, tunings = fake_bench(monkeypatch, [200.23])
    ripple.main(["--folder", str(tmp_path)])
    assert len(runs) == 1 and not tunings
    assert runs[0]["vctrl"] == pytest.approx(ripple.LOCK_GUESS["tt"] * 0.7, abs=1e-6)


@pytest.mark.parametrize("lead_in_ps", [200.6, 199.4])
def test_a_lead_in_that_misses_is_tuned_and_run_again(monkeypatch, tmp_path, lead_in_ps):
    runs, tunings = fake_bench(monkeypatch, [lead_in_ps, 200.1])
    ripple.main(["--folder", str(tmp_path)])
    assert len(tunings) == 1 and len(runs) == 2
    assert runs[1]["vctrl"] == 0.45 and runs[1]["folder"] != runs[0]["folder"]


def test_a_tuned_run_whose_lead_in_misses_fails(monkeypatch, tmp_path):
    fake_bench(monkeypatch, [200.6, 200.7])
    with pytest.raises(SystemExit):
        ripple.main(["--folder", str(tmp_path)])
    assert "does not start in lock" in (tmp_path / "ripple.json").read_text()

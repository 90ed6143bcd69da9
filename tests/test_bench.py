# ----------------------------------------------------------------------------
# test_bench.py    model bench and settling comparison
# ----------------------------------------------------------------------------
import math
import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import model
from model import bench, measure

CASES = pathlib.Path(__file__).resolve().parent / "cases"
PERIOD = 200.0


@pytest.fixture
def params():
    return model.load(CASES / "params_tt.json")


def model_record(params, start=-10.0, cycles=200):
    run = model.settling(params, PERIOD, start, cycles=cycles)
    return numpy.array(run["times_ns"]), numpy.array(run["errors_ps"])


# ---------------------------------------------------------------- decay time
def test_decay_time_of_known_curves():
    times = numpy.arange(0, 40, 0.01)
    assert measure.decay_time(times, 10 * numpy.exp(-times / 5)) == pytest.approx(5.0, abs=0.01)
    assert measure.decay_time(times + 7, -10 * numpy.exp(-times / 5)) == pytest.approx(5.0, abs=0.01)
    ramp = numpy.minimum(-10 + times, 0.0)
    assert measure.decay_time(times, ramp) == pytest.approx(10 * (1 - math.exp(-1)), abs=0.01)


def test_decay_time_interpolates_between_cycles():
    assert measure.decay_time([0, 1, 2], [10.0, 5.0, 0.0]) == pytest.approx(1 + (5 - 10 / math.e) / 5)


def test_decay_time_is_none_for_a_record_that_never_settles():
    assert measure.decay_time([0, 1, 2, 3], [-10, -9, -8, -7]) is None


def test_decay_time_rejects_garbled_records():
    for times, errors in (([0, 1], [1.0]), ([0], [1.0]), ([0, 1, 1], [3, 2, 1]), ([0, 1, 2], [3, math.nan, 1]),
                          ([0, 1, 2], [0.0, 1, 0]), ([], [])):
        with pytest.raises(model.ModelError):
            measure.decay_time(times, errors)


# ---------------------------------------------------------------- comparison
def test_difference_is_relative_to_the_transistor_figure():
    assert bench.difference_pct(10.0, 10.0) == 0.0
    assert bench.difference_pct(20.0, 10.0) == pytest.approx(100.0)
    assert bench.difference_pct(10.0, 20.0) == pytest.approx(50.0)
    assert bench.difference_pct(8.0, 10.0) == pytest.approx(20.0)
    with pytest.raises(model.ModelError):
        bench.difference_pct(0.0, 10.0)
    with pytest.raises(model.ModelError):
        bench.difference_pct(10.0, -1.0)


def test_the_model_against_its_own_record_gives_zero(params):
    times, errors = model_record(params)
    assert bench.settle_error_pct(params, times, errors, PERIOD, errors[0]) == pytest.approx(0.0, abs=1e-9)


def test_transistors_twice_as_fast_give_about_100_percent(params):
    times, errors = model_record(params)
    assert bench.settle_error_pct(params, times / 2, errors, PERIOD, errors[0]) == pytest.approx(100.0, rel=0.05)


def test_transistors_twice_as_slow_give_about_50_percent(params):
    times, errors = model_record(params)
    assert bench.settle_error_pct(params, times * 2, errors, PERIOD, errors[0]) == pytest.approx(50.0, rel=0.05)


def test_a_step_from_the_late_side_compares_the_same_way(params):
    times, errors = model_record(params, start=10.0)
    assert bench.settle_error_pct(params, times, errors, PERIOD, 10.0) == pytest.approx(0.0, abs=1e-9)
    assert bench.settle_error_pct(params, times / 2, errors, PERIOD, 10.0) == pytest.approx(100.0, rel=0.05)


def test_a_transistor_record_that_never_settles_gives_a_lower_bound(params):
    times = numpy.arange(80) * 3.2
    errors = -10.0 + 0.01 * numpy.arange(80)
    with pytest.raises(bench.SettlingUnmeasured) as failure:
        bench.settle_error_pct(params, times, errors, PERIOD, -10.0)
    model_times, model_errors = model_record(params)
    modelled = measure.decay_time(model_times, model_errors)
    assert failure.value.least_pct == pytest.approx(100 * (1 - modelled / times[-1]))
    assert failure.value.least_pct > 20


def test_settling_rejects_garbled_input(params):
    times, errors = model_record(params)
    with pytest.raises(model.ModelError):
        bench.settle_error_pct(params, times[:-1], errors, PERIOD, errors[0])
    bad = errors.copy()
    bad[5] = math.nan
    with pytest.raises(model.ModelError):
        bench.settle_error_pct(params, times, bad, PERIOD, errors[0])
    broken = dict(params, monitor=dict(params["monitor"], low_sense=0))
    with pytest.raises(model.ModelError):
        bench.settle_error_pct(broken, times, errors, PERIOD, errors[0])


# ---------------------------------------------------------------- model bench
def fake_blocks(monkeypatch, params, calls):
    monkeypatch.setattr(bench.fit, "start_blocks",
                        lambda pool, folder, corner=None: calls.append((folder, corner)) or dict(started=True))
    monkeypatch.setattr(bench.fit, "fit_blocks", lambda runs: params)


def test_run_fits_then_returns_figures_and_parameters(params, monkeypatch, tmp_path):
    calls = []
    fake_blocks(monkeypatch, params, calls)
    monkeypatch.setattr(bench, "noise_runs", lambda runs, folder: dict(runs, folder=folder))
    monkeypatch.setattr(bench, "figures", lambda found, folder: dict(lock_us_2g5=1.5, lock_us_5g=0.6,
                                                                      refresh_worst_spe_ps=0.1, failures={},
                                                                      notes={}))
    estimate = dict(rj_ps=0.4, rj_line_ps=0.3, rj_buffer_ps=0.1, rj_vctrl_ps=0.2, rj_decision_ps=0.1)

    def jitter(found, folder, decks):
        assert decks.result() == dict(started=True, folder=tmp_path / "noise")
        return estimate, dict(cpu_s=1.0)

    monkeypatch.setattr(bench, "random_jitter", jitter)
    monkeypatch.setattr(bench.noise, "notes", lambda estimate, details: {})
    found = bench.run(tmp_path, "ss")
    assert calls == [(tmp_path / "blocks", "ss")]
    assert found["params"] is params and found["lock_us_5g"] == 0.6
    assert found["rj_ps"] == 0.4


def test_run_fails_on_garbled_block_figures(monkeypatch, tmp_path):
    def garbled(runs):
        raise model.ModelError("block figures missing: ['hysteresis_mv']")

    fake_blocks(monkeypatch, None, [])
    monkeypatch.setattr(bench.fit, "fit_blocks", garbled)
    monkeypatch.setattr(bench, "noise_runs", lambda runs, folder: None)
    with pytest.raises(model.ModelError):
        bench.run(tmp_path)


def test_run_fails_when_a_noise_deck_fails(params, monkeypatch, tmp_path):
    def stopped(runs, folder):
        raise RuntimeError("kick.sp: Timestep too small")

    fake_blocks(monkeypatch, params, [])
    monkeypatch.setattr(bench, "noise_runs", stopped)
    monkeypatch.setattr(bench, "figures", lambda found, folder: dict(failures={}, notes={}))
    with pytest.raises(model.ModelError, match="Timestep too small"):
        bench.run(tmp_path)


def test_lines_print_a_missed_lock_as_its_run_length_and_reason():
    found = dict(lock_us_2g5=16.0, lock_us_5g=0.613, refresh_worst_spe_ps=None,
                 failures=dict(lock_us_2g5="no lock within 16 us at 2.5 GHz: locked not reached within 16.0 us",
                               refresh_worst_spe_ps="CaseFailure: locked not reached within 8.0 us"),
                 notes={})
    lines = bench.lines(found)
    assert lines[:2] == ["lock_us_2g5 = 16.0000", "lock_us_5g = 0.6130"]
    assert "lock_us_2g5: no lock within 16 us at 2.5 GHz: locked not reached within 16.0 us" in lines
    assert not any(line.startswith("refresh_worst_spe_ps =") for line in lines)

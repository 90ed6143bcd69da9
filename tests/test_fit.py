# ----------------------------------------------------------------------------
# test_fit.py    model fit from block-bench answers
# ----------------------------------------------------------------------------
import copy
import json
import pathlib
import sys
import types

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import model
from model import blocks, fit

ANSWERS = json.loads((pathlib.Path(__file__).resolve().parent / "cases" / "blocks_synthetic_tt.json").read_text())


def fake_benches(monkeypatch, answers, calls):
    def line_curve(band, vctrl_volts, periods_ps, folder, corner=None):
        assert len(periods_ps) == len(vctrl_volts)
        calls.append((band, list(vctrl_volts), list(periods_ps)))
        indices = [min(range(len(answers["vctrl_v"])), key=lambda k: abs(answers["vctrl_v"][k] - volts))
                   for volts in vctrl_volts]
        assert vctrl_volts == pytest.approx([answers["vctrl_v"][k] for k in indices], abs=1e-4)
        return [answers["line_curve"][str(band)][k] for k in indices]

    starting = {int(band): (curve[0], curve[-1]) for band, curve in answers["line_curve"].items()}
    monkeypatch.setattr(fit, "EXPECTED_DELAY_PS", {corner: starting for corner in ("tt", "ss")})
    line = types.SimpleNamespace(line_curve=line_curve, VCTRL_HIGH_SHARE=answers["vctrl_high_share"],
                                 VCTRL_LOW_SHARE=answers["vctrl_low_share"])
    detector = types.SimpleNamespace(characterise=lambda folder, corner=None, seed=7: dict(answers["detector"]))
    pump = types.SimpleNamespace(characterise=lambda folder, corner=None: copy.deepcopy(answers["pump"]))
    monitor = types.SimpleNamespace(characterise=lambda folder, corner=None: dict(answers["monitor"]))

    def reference_curve(folder, corner=None):
        calls.append(("reference", corner))
        return copy.deepcopy(answers["reference"])

    reference = types.SimpleNamespace(characterise=reference_curve)
    spice = types.SimpleNamespace(corner_name=lambda: "tt", supply=lambda corner=None: 0.7,
                                  base_corner=lambda corner=None: corner or "tt",
                                  corners=lambda: {"tt": {"params": {"res_scale": 1.0, "cap_scale": 1.0}},
                                                   "ss": {"params": {"res_scale": 1.15, "cap_scale": 1.15}}})
    for name, module in (("line", line), ("detector", detector), ("pump", pump), ("monitor", monitor),
                         ("reference", reference), ("spice", spice)):
        monkeypatch.setitem(sys.modules, name, module)


def test_fit_builds_a_checked_parameter_set(monkeypatch, tmp_path):
    calls = []
    fake_benches(monkeypatch, ANSWERS, calls)
    params = fit.from_blocks(tmp_path, "tt")
    lines = [call for call in calls if call[0] != "reference"]
    assert sorted(band for band, _, _ in lines) == [0, 1, 2, 3]
    assert all(len(volts) == 6 for _, volts, _ in lines)
    assert params["line"]["delay_ps"][3] == ANSWERS["line_curve"]["3"]
    assert params["pump"]["fine_down_mv"][0] == pytest.approx(2.9)
    assert params["pump"]["fine_up_mv"][0] == pytest.approx(3.6)
    assert params["monitor"] == ANSWERS["monitor"]
    assert params["line"]["vctrl_v"][0] == pytest.approx(0.36 * 0.7)
    assert params["mixer"]["filter_ps"] == pytest.approx(750.0)
    assert params["pump"]["reset_ps"] == pytest.approx(fit.RESET_PS)
    assert "TD the offset delay's design value" in params["source"]
    assert "reset time constant" in params["source"]


def test_fitted_set_locks_with_a_negative_slope(monkeypatch, tmp_path):
    fake_benches(monkeypatch, ANSWERS, [])
    params = fit.from_blocks(tmp_path, "tt")
    run = model.settling(params, 200.0, -10.0)
    assert abs(run["errors_ps"][-1]) < 2.0
    offset = blocks.trim_offset(run["trim"], params["detector"])
    assert abs(offset) <= abs(params["detector"]["trim_step_mv"])


def test_fit_scales_the_filter_with_the_corner(monkeypatch, tmp_path):
    fake_benches(monkeypatch, ANSWERS, [])
    monkeypatch.setattr(sys.modules["spice"], "corner_name", lambda: "ss")
    params = fit.from_blocks(tmp_path)
    assert params["mixer"]["filter_ps"] == pytest.approx(750.0 * 1.15 * 1.15)
    assert params["corner"] == "ss"


def test_fit_fails_on_a_missing_figure(monkeypatch, tmp_path):
    answers = copy.deepcopy(ANSWERS)
    del answers["detector"]["hysteresis_mv"]
    fake_benches(monkeypatch, answers, [])
    with pytest.raises(model.ModelError):
        fit.from_blocks(tmp_path, "tt")


def test_fit_fails_on_garbled_pump_steps(monkeypatch, tmp_path):
    answers = copy.deepcopy(ANSWERS)
    answers["pump"]["fine_up_mv"][2] = -3.4
    fake_benches(monkeypatch, answers, [])
    with pytest.raises(model.ModelError):
        fit.from_blocks(tmp_path, "tt")


def test_fit_fails_on_a_line_that_does_not_tune(monkeypatch, tmp_path):
    answers = copy.deepcopy(ANSWERS)
    answers["line_curve"]["1"] = answers["line_curve"]["1"][::-1]
    fake_benches(monkeypatch, answers, [])
    with pytest.raises(model.ModelError):
        fit.from_blocks(tmp_path, "tt")


def test_fit_fails_on_a_trim_against_the_search(monkeypatch, tmp_path):
    answers = copy.deepcopy(ANSWERS)
    answers["detector"]["slope_mv_per_ps"] = 2.6
    fake_benches(monkeypatch, answers, [])
    with pytest.raises(model.ModelError):
        fit.from_blocks(tmp_path, "tt")


def test_fit_keeps_a_swapped_monitor_sense(monkeypatch, tmp_path):
    answers = copy.deepcopy(ANSWERS)
    answers["monitor"]["low_sense"] = 1
    fake_benches(monkeypatch, answers, [])
    params = fit.from_blocks(tmp_path, "tt")
    loop = model.Loop(params, 200.0)
    loop.vctrl = 0.45
    assert loop.sample()[1:] == (0, 1)


def test_fit_fails_on_a_garbled_monitor(monkeypatch, tmp_path):
    for key, value in (("low_sense", 0), ("high_threshold_v", None)):
        answers = copy.deepcopy(ANSWERS)
        answers["monitor"][key] = value
        fake_benches(monkeypatch, answers, [])
        with pytest.raises(model.ModelError):
            fit.from_blocks(tmp_path, "tt")
    answers = copy.deepcopy(ANSWERS)
    del answers["monitor"]["delay_ps"]
    fake_benches(monkeypatch, answers, [])
    with pytest.raises(model.ModelError):
        fit.from_blocks(tmp_path, "tt")


def test_fit_runs_each_pair_of_points_at_its_expected_delay(monkeypatch, tmp_path):
    calls = []
    fake_benches(monkeypatch, ANSWERS, calls)
    fit.from_blocks(tmp_path, "tt")
    slow, fast = ANSWERS["line_curve"]["1"][0], ANSWERS["line_curve"]["1"][-1]
    periods = [call[2] for call in calls if call[0] == 1][0]
    assert periods[0] == periods[1] == pytest.approx(slow - (slow - fast) / 10)
    assert periods[4] == periods[5] == pytest.approx(fast + (slow - fast) / 10)
    assert periods[1] > periods[2] == periods[3] > periods[4]


def test_curve_periods_pair_the_points():
    assert fit.curve_periods([0.3, 0.4, 0.5, 0.6], (300.0, 240.0)) == pytest.approx([290.0, 290.0, 250.0, 250.0])
    assert fit.curve_periods([0.3, 0.4, 0.5], (300.0, 240.0)) == pytest.approx([285.0, 285.0, 240.0])


def test_fit_keeps_its_own_expected_delays():
    assert sorted(fit.EXPECTED_DELAY_PS) == ["ff", "ss", "tt"]
    for corner in fit.EXPECTED_DELAY_PS.values():
        assert sorted(corner) == [0, 1, 2, 3]
        assert all(slow > fast > 0 for slow, fast in corner.values())


def test_fit_fails_without_expected_delays_at_the_corner(monkeypatch, tmp_path):
    fake_benches(monkeypatch, ANSWERS, [])
    with pytest.raises(model.ModelError):
        fit.from_blocks(tmp_path, "ff")


# ---------------------------------------------------------------- bias reference
def test_fit_takes_the_reference_curve_at_its_corner(monkeypatch, tmp_path):
    calls = []
    fake_benches(monkeypatch, ANSWERS, calls)
    params = fit.from_blocks(tmp_path, "tt")
    assert ("reference", "tt") in calls
    assert params["reference"] == {key: ANSWERS["reference"][key] for key in ("time_ps", "fraction")}
    assert "reference block benches" in params["source"]
    loop = model.Loop(params, 200.0)
    loop.time_ps = 250000.0
    assert loop.reference_fraction() == pytest.approx((0.43 + 0.76) / 2)


@pytest.mark.parametrize("key, value", [
    ("fraction", None),
    ("time_ps", None),
    ("fraction", "0.5"),
    ("fraction", [0.02, 0.07]),
    ("fraction", [-value for value in ANSWERS["reference"]["fraction"]]),
    ("fraction", [0.5 * value for value in ANSWERS["reference"]["fraction"]]),
    ("time_ps", ANSWERS["reference"]["time_ps"][::-1]),
    ("time_ps", [value + 1000.0 for value in ANSWERS["reference"]["time_ps"]]),
])
def test_fit_fails_on_a_missing_or_garbled_reference(monkeypatch, tmp_path, key, value):
    answers = copy.deepcopy(ANSWERS)
    if value is None:
        del answers["reference"][key]
    else:
        answers["reference"][key] = value
    fake_benches(monkeypatch, answers, [])
    with pytest.raises(model.ModelError):
        fit.from_blocks(tmp_path, "tt")


def test_fit_fails_on_reference_figures_that_are_not_a_mapping(monkeypatch, tmp_path):
    answers = copy.deepcopy(ANSWERS)
    answers["reference"] = [answers["reference"]["time_ps"], answers["reference"]["fraction"]]
    fake_benches(monkeypatch, answers, [])
    with pytest.raises(model.ModelError):
        fit.from_blocks(tmp_path, "tt")


def test_assemble_without_a_curve_takes_a_settled_reference_and_says_so(monkeypatch, tmp_path):
    fake_benches(monkeypatch, ANSWERS, [])
    params = fit.from_blocks(tmp_path, "tt")
    again = fit.assemble("tt", params["vdd"], {"res_scale": 1.0, "cap_scale": 1.0}, params["line"]["vctrl_v"],
                         params["line"]["delay_ps"], dict(ANSWERS["detector"]), copy.deepcopy(ANSWERS["pump"]),
                         dict(ANSWERS["monitor"]), "fitted by a test")
    assert again["source"].endswith(", the bias reference settled from the start")
    loop = model.Loop(again, 200.0)
    assert loop.reference_fraction() == 1.0

# ----------------------------------------------------------------------------
# test_logic.py    checks of the logic bench and its harness
# ----------------------------------------------------------------------------
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches" / "cosim"), str(ROOT / "benches"), str(ROOT)]

import cases
import logic
import model
from model import blocks
import run
from harness import CaseFailure

PARAMS = ROOT / "tests" / "cases" / "params_tt.json"


class Record:
    """Stands in for a harness: its loop and its per-cycle record."""

    def __init__(self, errors, locked=1, band=0):
        self.params = model.load(PARAMS)
        self.loop = model.Loop(self.params, 200.0)
        self.loop.band, self.loop.vctrl = 0, self.loop.curves[0].vctrl_for(200.0)
        self.record = [dict(error_ps=error, locked=locked, no_lock=0, az_fail=0, band=band, trim=76,
                            vctrl=self.loop.vctrl, vctrl_high=0, vctrl_low=0, decision=index % 2,
                            autozero=0) for index, error in enumerate(errors)]

    def column(self, name, start=0):
        return [row[name] for row in self.record[start:]]


# ---------------------------------------------------------------- lock checks
def test_true_lock_passes_a_small_dither():
    details = cases.true_lock(Record([0.6, -0.4] * 32))
    assert details["mean_error_ps"] == pytest.approx(0.1)
    assert details["guard"] == "none"


def test_true_lock_fails_at_a_harmonic_or_off_by_a_few_ps():
    with pytest.raises(CaseFailure):
        cases.true_lock(Record([200.0, 200.5] * 32))
    step = abs(Record([0.0]).loop.fine_step_ps())
    with pytest.raises(CaseFailure):
        cases.true_lock(Record([cases.LOCK_ERROR_PS + step + 0.2] * 64))
    with pytest.raises(CaseFailure):
        cases.true_lock(Record([-(cases.LOCK_ERROR_PS + step + 0.2)] * 64))


def test_true_lock_fails_when_locked_drops_or_flags_are_set():
    record = Record([0.1] * 64)
    record.record[10]["locked"] = 0
    with pytest.raises(CaseFailure):
        cases.true_lock(record)
    record = Record([0.1] * 64)
    record.record[-1]["no_lock"] = 1
    with pytest.raises(CaseFailure):
        cases.true_lock(record)


def test_held_lock_fails_on_a_band_change():
    record = Record([0.1] * 8)
    cases.held_lock(record.record, 0)
    record.record[4]["band"] = 1
    with pytest.raises(CaseFailure):
        cases.held_lock(record.record, 0)


def test_guard_period_lies_in_band_zero_guard_at_tt():
    record = Record([0.0])
    band, period = cases.guard_period(record)
    monitor, vdd = record.params["monitor"], record.params["vdd"]
    low, high = monitor["low_threshold_v"], monitor["high_threshold_v"]
    curves = record.loop.curves
    assert band == 0
    assert period == pytest.approx(curves[0](low - 0.02 * vdd), abs=0.05)
    assert curves[0](low) < period < curves[0](low - 0.04 * vdd)
    assert curves[1](high) < period < curves[1](low)


def test_band_3_period_lies_between_the_reaches():
    record = Record([0.0])
    record.params = model.load(ROOT / "tests" / "cases" / "params_ff.json")
    record.loop = model.Loop(record.params, cases.SLOWEST_PS)
    period, band_2_reach, band_3_reach = cases.band_3_period(record)
    low = record.params["monitor"]["low_threshold_v"]
    assert band_2_reach == pytest.approx(record.loop.curves[2](low))
    assert band_3_reach == pytest.approx(record.loop.curves[3](low))
    assert period == pytest.approx((band_2_reach + min(cases.SLOWEST_PS, band_3_reach)) / 2)

    record.params["line"]["delay_ps"][3] = [1.5 * delay for delay in record.params["line"]["delay_ps"][3]]
    record.loop = model.Loop(record.params, cases.SLOWEST_PS)
    period, band_2_reach, _ = cases.band_3_period(record)
    assert period == pytest.approx((band_2_reach + cases.SLOWEST_PS) / 2)


def test_band_3_period_fails_when_band_2_reaches_the_slowest_input():
    record = Record([0.0])
    record.params["line"]["delay_ps"][2] = [2 * delay for delay in record.params["line"]["delay_ps"][2]]
    record.loop = model.Loop(record.params, cases.SLOWEST_PS)
    with pytest.raises(CaseFailure):
        cases.band_3_period(record)


def test_saturated_end_follows_the_trim_direction():
    line = dict(model.load(PARAMS)["detector"], trim_codes_mv=[96.0, -1.5], offset_mv=18.0)
    assert cases.saturated_end(dict(line, offset_mv=268.0)) == 127
    assert cases.saturated_end(dict(line, offset_mv=-232.0)) == 0
    rising = dict(line, trim_codes_mv=[-96.0, 1.5])
    assert cases.saturated_end(dict(rising, offset_mv=268.0)) == 0
    assert cases.saturated_end(dict(rising, offset_mv=-232.0)) == 127


def test_last_static_error_reads_the_last_span():
    record = Record([0.0] * 40)
    for index, row in enumerate(record.record):
        row["autozero"] = int(index < 4 or 20 <= index < 24 or index == 39)
        row["error_ps"] = 5.0 if index < 20 else (1.5 if index % 2 else 0.5)
    assert cases.last_static_error(record, 0) == pytest.approx(1.0)


def test_bias_wait_matches_the_logic_reset_value():
    text = (ROOT / "rtl" / "dll_control.sv").read_text()
    found = re.findall(r"^\s*bias_wait\s+<= 10'd(\d+);$", text, re.MULTILINE)
    assert found == [str(cases.BIAS_WAIT)]
    assert cases.REGISTERS[cases.ADDRESS_BIAS_WAIT] == ("bias_wait", cases.BIAS_WAIT, 0x3ff)


def test_auto_zero_limit_adds_the_bias_wait_at_the_period():
    record = Record([0.0])
    assert cases.auto_zero_limit_ns(record) == pytest.approx(320 * 3.2 + cases.AUTO_ZERO_NS)
    record.loop.period_ps = 400.0
    assert cases.auto_zero_limit_ns(record) == pytest.approx(320 * 6.4 + cases.AUTO_ZERO_NS)


def test_first_code_case_fails_where_the_offset_cannot_show(tmp_path):
    params = model.load(ROOT / "tests" / "cases" / "params_ss.json")
    params["detector"].update(offset_mv=0.0, noise_mv_rms=0.0)
    quiet = tmp_path / "params_ss.json"
    model.save(params, quiet)
    results = run.run_plan([("bias_wait_first_code", "ss", quiet)], tmp_path / "run")
    assert not results[0]["passed"] and not results[0]["broken"]
    assert "without the bias wait also ended at code" in results[0]["reason"]


# ---------------------------------------------------------------- bench output
def test_summary_lists_failed_cases_by_name():
    results = [dict(name="lock_5g", corner="tt", passed=True, details=dict(band=0)),
               dict(name="az_fail_high", corner="tt", passed=False, reason="CaseFailure: az_fail not reached")]
    lines = logic.summary(results)
    assert "FAILED az_fail_high (tt): CaseFailure: az_fail not reached" in lines
    assert lines[-2:] == ["failures = 1", "cases = 2"]
    assert logic.summary(results[::-1])[-2:] == ["failures = 1", "cases = 2"]


def test_plan_rejects_an_unknown_case():
    with pytest.raises(SystemExit):
        logic.plan(["lock_7g"])
    assert len(logic.plan()) == len(cases.CASES) - len(cases.FIGURE_CASES)
    assert not {name for name, _, _ in logic.plan()} & set(cases.FIGURE_CASES)


def test_a_case_with_a_missing_parameter_set_fails_by_name(tmp_path):
    results = run.run_plan([("register_access", "tt", PARAMS),
                            ("lock_5g", "tt", tmp_path / "missing.json")], tmp_path / "run")
    assert results[0]["passed"]
    assert not results[1]["passed"] and "missing.json" in results[1]["reason"]
    assert results[1]["broken"]


# ---------------------------------------------------------------- model figures
def test_figures_at_tt_lock_within_the_limit(tmp_path):
    found = model.figures(model.load(PARAMS), tmp_path)
    assert found["failures"] == {}
    assert 0 < found["lock_us_5g"] < found["lock_us_2g5"] < 8.0
    assert abs(found["refresh_worst_spe_ps"]) < 2.0
    assert len(found["details"]["refresh"]["refresh_spe_ps"]) >= 16


def test_figures_keep_the_reason_of_a_missed_lock(tmp_path):
    params = model.load(PARAMS)
    params["line"]["delay_ps"] = [[2 * delay for delay in band] for band in params["line"]["delay_ps"]]
    found = model.figures(params, tmp_path)
    assert found["lock_us_5g"] == pytest.approx(cases.FIGURE_LIMIT_NS / 1000, abs=0.01)
    assert found["refresh_worst_spe_ps"] is None
    assert found["failures"]["lock_us_5g"].startswith("no lock within 16")
    assert found["lock_us_2g5"] < 8.0 and "lock_us_2g5" not in found["failures"]


def test_figures_give_the_whole_run_for_a_loop_that_never_settles(tmp_path):
    params = model.load(PARAMS)
    for key in ("fine_up_mv", "fine_up_run_mv", "coarse_up_mv", "coarse_up_run_mv"):
        params["pump"][key] = [4 * step for step in params["pump"][key]]
    found = model.figures(params, tmp_path)
    assert found["lock_us_2g5"] >= cases.FIGURE_LIMIT_NS / 1000
    assert found["failures"]["lock_us_2g5"].startswith("no lock within 16")
    assert "at 2.5 GHz" in found["failures"]["lock_us_2g5"]


def test_figures_fail_the_5g_lock_with_vctrl_low_asserted_above(tmp_path):
    params = model.load(PARAMS)
    params["monitor"]["low_sense"] = 1
    found = model.figures(params, tmp_path)
    assert found["lock_us_5g"] > 8.0
    assert found["failures"]["lock_us_5g"].startswith("no lock within 16 us at 5 GHz")


def test_figures_raise_on_a_broken_case(tmp_path, monkeypatch):
    params = model.load(PARAMS)

    def broken_plan(plan, folder):
        return [dict(name=name, corner="tt", passed=False, broken=name == "refresh",
                     reason="KeyError: 'trim'") for name, _, _ in plan]

    monkeypatch.setattr(run, "run_plan", broken_plan)
    with pytest.raises(model.ModelError):
        model.figures(params, tmp_path)


def test_figures_note_a_lock_inside_a_guard(tmp_path):
    params = model.load(ROOT / "tests" / "cases" / "params_ff.json")

    # band 0 moved so that 5 GHz locks 5 mV inside its vctrl_high guard
    line = params["line"]
    curve = blocks.LineCurve(line["vctrl_v"], line["delay_ps"][0])
    shift = 200.0 - curve(params["monitor"]["high_threshold_v"] + 0.005)
    line["delay_ps"][0] = [delay + shift for delay in line["delay_ps"][0]]
    found = model.figures(params, tmp_path)
    assert "vctrl_high guard" in found["notes"]["lock_us_5g"]
    assert "extended past" in found["notes"]["lock_us_5g"]
    assert "lock_us_2g5" not in found["notes"]

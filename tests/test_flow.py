# ----------------------------------------------------------------------------
# test_flow.py    report readers of the flow bench
# ----------------------------------------------------------------------------
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import flow
from flow import FlowError

UNITS = """ time 1ps
 capacitance 1fF
 resistance 1kohm
"""


def timing_report(setup, hold, units=UNITS):
    return f"""{units}Startpoint: decision_held$_DFF_NN0_
         258.14   slack (MET)
corner slow
worst slack max {setup}
worst slack min {hold}
tns max 0.00
Design area 413 um^2 46% utilization.
"""


DRC_REPORT = """violation type: Short
	srcs: net:net12 net:net40
	comment: same layer
	bbox = ( 10.512, 4.32 ) - ( 10.548, 4.356 ) on Layer M2
violation type: Metal Spacing
	srcs: net:net7 inst:_0123_
	bbox = ( 3.1, 7.02 ) - ( 3.136, 7.056 ) on Layer M3
violation type: Cut Spacing
	srcs: net:net9
	bbox = ( 20.0, 1.0 ) - ( 20.1, 1.1 ) on Layer V2
"""


# ---------------------------------------------------------------- slack
def test_slacks_are_read_in_ns():
    setup, hold = flow.corner_slacks(timing_report("258.14", "50.21"))
    assert setup == pytest.approx(0.25814)
    assert hold == pytest.approx(0.05021)


def test_negative_slack_keeps_its_sign():
    setup, hold = flow.corner_slacks(timing_report("-1409.50", "-3.20"))
    assert setup == pytest.approx(-1.4095)
    assert hold == pytest.approx(-0.0032)


def test_ns_units_are_not_scaled_again():
    setup, _ = flow.corner_slacks(timing_report("0.258", "0.05", units=" time 1ns\n"))
    assert setup == pytest.approx(0.258)


@pytest.mark.parametrize("values", [[0.258, 0.101], [0.101, 0.258]])
def test_worst_over_corners_picks_the_least(values):
    assert flow.worst_over(values) == pytest.approx(0.101)


@pytest.mark.parametrize("values", [[-0.2, 0.3], [0.3, -0.2]])
def test_worst_over_corners_picks_the_negative(values):
    assert flow.worst_over(values) == pytest.approx(-0.2)


def test_no_corner_fails():
    with pytest.raises(FlowError):
        flow.worst_over([])


@pytest.mark.parametrize("text", [
    "",
    timing_report("258.14", "50.21", units=""),
    timing_report("258.14", "50.21").replace("worst slack min 50.21\n", ""),
    timing_report("n/a", "50.21"),
    timing_report("258.14", "INF"),
    timing_report("258.14", "50.21") + "worst slack max 12.00\n",
])
def test_missing_or_garbled_timing_report_fails(text):
    with pytest.raises(FlowError):
        flow.corner_slacks(text)


def test_untimed_points_are_found():
    text = "Warning: There is 1 input port missing set_input_delay.\n  rst_n\n"
    assert flow.unconstrained(text) == ["Warning: There is 1 input port missing set_input_delay."]
    assert flow.unconstrained(timing_report("1", "1")) == []


def test_tool_errors_are_found():
    text = timing_report("1", "1") + "[ERROR ORD-0001] read_spef failed\n"
    assert flow.tool_errors(text) == ["[ERROR ORD-0001] read_spef failed"]
    assert flow.tool_errors(timing_report("1", "1")) == []


# ---------------------------------------------------------------- DRC and area
def test_drc_markers_are_counted():
    assert flow.violation_count(DRC_REPORT) == 3


def test_clean_drc_report_counts_zero():
    assert flow.violation_count("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(FlowError):
        flow.violation_count(DRC_REPORT + "Segmentation fault\n")


def test_design_area_is_read():
    assert flow.design_area(timing_report("1", "1")) == pytest.approx(413.0)


def test_missing_design_area_fails():
    with pytest.raises(FlowError):
        flow.design_area("worst slack max 1\n")


# ---------------------------------------------------------------- CPU by stage
def time_line(user, system):
    return (f"Elapsed time: 0:20.00[h:]min:sec. CPU time: user {user} sys {system} (110%). "
            "Peak memory: 300000KB.\n")


def step_logs():
    logs = {name: f"OpenROAD 26Q2\n{time_line(1, 0)}" for name in (
        "1_2_yosys.log", "2_1_floorplan.log", "3_3_place_gp.log", "4_1_cts.log",
        "5_1_grt.log", "5_2_route.log", "5_3_fillcell.log", "6_report.log")}
    logs["timing_slow.log"] = "worst slack max 1\n"
    return logs


def test_step_cpu_adds_user_and_system():
    text = "Elapsed time: 6:37.43[h:]min:sec. CPU time: user 717.46 sys 27.67 (187%). Peak memory: 1898128KB.\n"
    assert flow.step_cpu("detailed_route\n" + text) == pytest.approx(745.13)


@pytest.mark.parametrize("text", ["", "Elapsed time: 0:01.00[h:]min:sec.\n", time_line(1, 0) * 2])
def test_missing_or_doubled_time_line_fails(text):
    with pytest.raises(FlowError):
        flow.step_cpu(text)


def test_stage_cpu_sums_steps_by_stage():
    logs = step_logs()
    logs["5_2_route.log"] = time_line(400.5, 20)
    logs["5_1_grt.log"] = time_line(50, 5)
    logs["2_4_floorplan_pdn.log"] = time_line(4, 1)
    seconds = flow.stage_cpu(logs)
    assert list(seconds) == ["synth", "floorplan", "place", "cts", "grt", "route", "finish"]
    assert seconds["route"] == pytest.approx(420.5)
    assert seconds["grt"] == pytest.approx(55)
    assert seconds["floorplan"] == pytest.approx(6)
    assert seconds["finish"] == pytest.approx(2)


def test_stage_without_log_fails():
    logs = step_logs()
    del logs["5_2_route.log"]
    with pytest.raises(FlowError, match="route"):
        flow.stage_cpu(logs)


def test_step_log_without_time_line_fails():
    logs = step_logs()
    logs["5_2_route.tmp.log"] = "[INFO DRT-0195] Start 0th optimization iteration.\n"
    with pytest.raises(FlowError, match="5_2_route.tmp.log"):
        flow.stage_cpu(logs)


# ---------------------------------------------------------------- timing-only mode
def routed_folder(tmp_path):
    results = tmp_path / flow.RESULT_FOLDER
    results.mkdir(parents=True)
    for name in flow.ROUTED:
        (results / name).write_text("routed\n")
    return tmp_path


def fake_timer(reports):
    def timer(folder, corner):
        return reports[corner]
    return timer


def run_timing(monkeypatch, folder, reports, capsys):
    monkeypatch.setattr(flow, "time_corner", fake_timer(reports))
    code = flow.main(["--timing", "--folder", str(folder)])
    captured = capsys.readouterr()
    return code, captured.out + captured.err


def test_routed_result_is_found(tmp_path):
    flow.check_routed(routed_folder(tmp_path))


@pytest.mark.parametrize("name", flow.ROUTED)
def test_missing_or_empty_routed_result_fails(tmp_path, name):
    folder = routed_folder(tmp_path)
    (folder / flow.RESULT_FOLDER / name).write_text("")
    with pytest.raises(FlowError, match=name):
        flow.check_routed(folder)
    (folder / flow.RESULT_FOLDER / name).unlink()
    with pytest.raises(FlowError, match=name):
        flow.check_routed(folder)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_corners_keep_their_own_slacks(monkeypatch, order):
    reports = {order[0]: timing_report("258.14", "53.00"), order[1]: timing_report("955.00", "-24.00")}
    monkeypatch.setattr(flow, "time_corner", fake_timer(reports))
    results = flow.time_corners(pathlib.Path("unused"))
    assert list(results) == list(flow.CORNERS)
    assert results[order[0]][:2] == pytest.approx((0.25814, 0.053))
    assert results[order[1]][:2] == pytest.approx((0.955, -0.024))
    assert flow.negative_slacks(results) == [f"hold at {order[1]}"]


def test_untimed_point_fails_the_corner(monkeypatch):
    reports = {"slow": timing_report("1", "1"),
               "fast": "Warning: There are 2 unclocked register/latch pins.\n" + timing_report("1", "1")}
    monkeypatch.setattr(flow, "time_corner", fake_timer(reports))
    with pytest.raises(FlowError, match="check_setup at fast"):
        flow.time_corners(pathlib.Path("unused"))


@pytest.mark.parametrize("values, found", [
    ((0.256, 0.053, 0.955, 0.024), []),
    ((-1.409, 0.053, 0.955, 0.024), ["setup at slow"]),
    ((0.256, 0.053, 0.955, -0.001), ["hold at fast"]),
    ((0.256, -0.2, -0.3, 0.024), ["hold at slow", "setup at fast"]),
])
def test_negative_slacks_are_named(values, found):
    results = {"slow": (values[0], values[1], 412.0), "fast": (values[2], values[3], 412.0)}
    assert flow.negative_slacks(results) == found


def test_timing_only_passes_on_positive_slack(monkeypatch, tmp_path, capsys):
    reports = {"slow": timing_report("256.00", "53.00"), "fast": timing_report("955.00", "24.00")}
    code, text = run_timing(monkeypatch, routed_folder(tmp_path), reports, capsys)
    assert code == 0
    assert "setup_slack_ns = 0.256" in text
    assert "hold_slack_ns = 0.024" in text
    assert flow.NEGATIVE_SLACK not in text


@pytest.mark.parametrize("setup, hold", [("-1409.50", "53.00"), ("256.00", "-3.20")])
def test_timing_only_fails_on_negative_slack(monkeypatch, tmp_path, capsys, setup, hold):
    reports = {"slow": timing_report(setup, "53.00"), "fast": timing_report("955.00", hold)}
    code, text = run_timing(monkeypatch, routed_folder(tmp_path), reports, capsys)
    assert code != 0
    assert flow.NEGATIVE_SLACK in text


@pytest.mark.parametrize("fast", ["", timing_report("955.00", "nan"), timing_report("955.00", "24.00", units="")])
def test_timing_only_fails_on_garbled_report(monkeypatch, tmp_path, capsys, fast):
    reports = {"slow": timing_report("256.00", "53.00"), "fast": fast}
    code, text = run_timing(monkeypatch, routed_folder(tmp_path), reports, capsys)
    assert code != 0
    assert "flow bench failed" in text
    assert flow.NEGATIVE_SLACK not in text


def test_timing_only_fails_without_routed_result(monkeypatch, tmp_path, capsys):
    reports = {"slow": timing_report("256.00", "53.00"), "fast": timing_report("955.00", "24.00")}
    code, text = run_timing(monkeypatch, tmp_path, reports, capsys)
    assert code != 0
    assert "no routed result" in text


def test_missing_timing_report_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setattr(flow, "make", lambda *args, **kwargs: "")
    with pytest.raises(FlowError, match="no timing report"):
        flow.time_corner(tmp_path, "slow")


def test_stale_timing_report_is_not_read(monkeypatch, tmp_path):
    report = tmp_path / flow.LOG_FOLDER / "timing_slow.log"
    report.parent.mkdir(parents=True)
    report.write_text(timing_report("256.00", "53.00"))
    monkeypatch.setattr(flow, "make", lambda *args, **kwargs: "")
    with pytest.raises(FlowError, match="no timing report"):
        flow.time_corner(tmp_path, "slow")


def test_routed_result_stays_in_the_project(monkeypatch, tmp_path):
    seen = []

    def check(folder):
        seen.append(folder)
        raise FlowError("stop")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flow, "check_routed", check)
    assert flow.main(["--timing"]) == 1
    assert seen == [ROOT / "build" / "flow"]

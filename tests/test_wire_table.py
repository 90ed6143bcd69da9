# ----------------------------------------------------------------------------
# test_wire_table.py    doubled-wire table against known runs
# ----------------------------------------------------------------------------
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))

import wire_table

LIMITS = {"spec": [
    dict(name="fmin", figure="line.fmin_ghz", max=2.5, unit="GHz"),
    dict(name="fmax", figure="line.fmax_ghz", min=5.0, unit="GHz"),
    dict(name="ripple", figure="ripple.dj_pp_ps", max=1.0, unit="ps", stretch=True),
    dict(name="tap_sigma", figure="taps.tap_sigma_ps", max=1.0, unit="ps", corners=["tt"]),
]}


def write(folder, bench, corner, lines):
    log = folder / bench / corner / "command.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text("".join(f"{line}\n" for line in lines))
    return folder


# ---------------------------------------------------------------- known answers
def test_shift_is_doubled_minus_nominal():
    nominal = {("fmin", "ss"): 1.40, ("fmax", "ss"): 5.80}
    doubled = {("fmin", "ss"): 1.30, ("fmax", "ss"): 5.90}
    lines = wire_table.rows(LIMITS, nominal, doubled)
    assert [(line["row"], line["shift"]) for line in lines] == [("fmin", "-0.1"), ("fmax", "+0.1")]


@pytest.mark.parametrize("name, value, answer", [
    ("fmin", 2.4, "yes"), ("fmin", 2.6, "no"),
    ("fmax", 5.1, "yes"), ("fmax", 4.9, "no"),
    ("ripple", 0.5, "stretch, yes"), ("ripple", 2.0, "stretch, no"),
])
def test_within_limit_on_both_sides(name, value, answer):
    row = next(row for row in LIMITS["spec"] if row["name"] == name)
    assert wire_table.within(value, row) == answer


def test_corners_in_order_and_unmeasured_rows_named():
    doubled = {("fmin", "ff"): 2.4, ("fmin", "tt"): 1.7}
    lines = wire_table.rows(LIMITS, {}, doubled)
    assert [line["corner"] for line in lines] == ["tt", "ff"]
    assert lines[0]["shift"] == ""
    assert wire_table.missing(LIMITS, doubled) == ["fmin at ss", "fmax", "ripple", "tap_sigma"]


def test_run_read_from_command_logs(tmp_path):
    write(tmp_path, "line", "tt", ["band 0: D 130.9 to 207.7 ps", "fmin_ghz = 1.8000", "fmin_ghz = 1.7592",
                                   "fmax_ghz = 7.6834"])
    write(tmp_path, "line", "ss", ["FAIL: the line stops the clock"])
    write(tmp_path, "taps", "tt", ["tap_sigma_ps = 0.9000"])
    found = wire_table.read_run(tmp_path, LIMITS)
    assert found == {("fmin", "tt"): 1.7592, ("fmax", "tt"): 7.6834, ("tap_sigma", "tt"): 0.9}


def test_whole_table_from_runs(tmp_path):
    nominal = write(tmp_path / "nominal", "line", "tt", ["fmin_ghz = 1.7592"])
    doubled = write(tmp_path / "doubled", "line", "tt", ["fmin_ghz = 1.6000"])
    output = tmp_path / "table.md"
    assert wire_table.main(["--nominal", str(nominal), "--doubled", str(doubled), "--output", str(output)]) == 0
    text = output.read_text()
    assert "| fmin | tt | 1.759 GHz | 1.6 GHz | -0.1592 | yes |" in text
    assert "Not measured with doubled wires: fmin at ss and ff, fmax, band_overlap," in text


def test_datasheet_table_holds_the_same_lines(tmp_path):
    lines = wire_table.rows(LIMITS, {("fmin", "tt"): 1.7592}, {("fmin", "tt"): 1.6})
    text = wire_table.restructured(lines, ["fmax"], "Runs of 21 December.")
    assert text.startswith(".. Written by tools/wire_table.py. Runs of 21 December.")
    assert "   * - fmin\n     - tt\n     - 1.759 GHz\n     - 1.6 GHz\n     - -0.1592\n     - yes" in text
    assert text.rstrip().endswith("Not measured with doubled wires: fmax.")


# ---------------------------------------------------------------- bad input
def test_garbled_value_fails(tmp_path):
    write(tmp_path, "line", "tt", ["fmin_ghz = fast"])
    with pytest.raises(wire_table.TableError):
        wire_table.read_run(tmp_path, LIMITS)


def test_empty_or_missing_run_fails(tmp_path):
    write(tmp_path, "line", "tt", ["no figures here"])
    with pytest.raises(wire_table.TableError):
        wire_table.read_run(tmp_path, LIMITS)
    with pytest.raises(wire_table.TableError):
        wire_table.read_run(tmp_path / "absent", LIMITS)


def test_missing_run_fails(tmp_path):
    nominal = write(tmp_path / "nominal", "line", "tt", ["fmin_ghz = 1.7592"])
    output = tmp_path / "table.md"
    assert wire_table.main(["--nominal", str(nominal), "--doubled", str(tmp_path / "absent"),
                            "--output", str(output)]) == 1
    assert not output.exists()


def test_run_without_a_row_of_the_specification_fails():
    with pytest.raises(wire_table.TableError):
        wire_table.rows(LIMITS, {}, {("power", "tt"): 4.8})

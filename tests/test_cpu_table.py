# ----------------------------------------------------------------------------
# test_cpu_table.py    CPU table of a sign-off run
# ----------------------------------------------------------------------------
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))

import cpu_table


def write(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{line}\n" for line in lines))


@pytest.fixture
def run(tmp_path):
    write(tmp_path / "spec" / "loop" / "tt" / "command.log",
          ["processor: test", "cpu tuning: 624 s", "cpu_macro_s = 303.8", "cpu_tuning_s = 624.3", "lock_ns = 95.2",
           "cpu_s = 1652.6"])
    write(tmp_path / "spec" / "loop" / "ss" / "command.log", ["cpu_settling_s = 12.0", "cpu_s = 40.0"])
    write(tmp_path / "faults" / "band" / "run" / "spec" / "line" / "ff" / "command.log", ["cpu_s = 490"])
    return tmp_path


def test_the_total_and_parts_are_read_apart(run):
    total, parts = cpu_table.read_log(run / "spec" / "loop" / "tt" / "command.log")
    assert total == pytest.approx(1652.6)
    assert parts == {"macro": pytest.approx(303.8), "tuning": pytest.approx(624.3)}


def test_every_bench_and_fault_is_a_row(run):
    rows = cpu_table.read_run(run)
    assert [(name, bench, corner) for name, bench, corner, _, _ in rows] == [
        ("spec", "loop", "ss"), ("spec", "loop", "tt"), ("band", "line", "ff")]
    text = cpu_table.table(rows)
    assert "| spec | loop | tt | 1653 | 1080, over | tuning 624, macro 304 |" in text
    assert "| spec | loop | ss | 40 | 1080 | settling 12 |" in text
    assert "| faults | | | 490 | 1200 | |" in text
    assert "| all | | | 2183 (36 min) | 10800 less the build | |" in text


def test_a_fault_command_and_its_clean_run_are_rows(run):
    write(run / "faults" / "period" / "command.log", ["setup_slack_ns = -3.1", "cpu_s = 30.5"])
    write(run / "faults" / "clean-1a2b3c4d.log", ["setup_slack_ns = 0.25", "cpu_s = 28.0"])
    rows = cpu_table.read_run(run)
    assert [(name, bench, total) for name, bench, _, total, _ in rows][-2:] == [
        ("period", "command", pytest.approx(30.5)), ("clean copy", "command", pytest.approx(28.0))]
    assert "| faults | | | 548 | 1200 | |" in cpu_table.table(rows)


def test_faults_over_their_share_are_marked(run):
    write(run / "faults" / "model" / "run" / "spec" / "model" / "tt" / "command.log", ["cpu_s = 900"])
    assert "| faults | | | 1390 | 1200, over | |" in cpu_table.table(cpu_table.read_run(run))


def test_a_fault_command_without_its_total_fails(run):
    write(run / "faults" / "period" / "command.log", ["setup_slack_ns = -3.1"])
    with pytest.raises(cpu_table.TableError, match="no cpu_s"):
        cpu_table.read_run(run)


def test_a_log_without_its_total_fails(run):
    write(run / "spec" / "line" / "tt" / "command.log", ["cpu_line_s = 10.0", "fmin_ghz = 1.75"])
    with pytest.raises(cpu_table.TableError, match="no cpu_s"):
        cpu_table.read_run(run)


def test_a_total_printed_twice_fails(run):
    write(run / "spec" / "line" / "tt" / "command.log", ["cpu_s = 10.0", "cpu_s = 11.0"])
    with pytest.raises(cpu_table.TableError, match="twice"):
        cpu_table.read_run(run)


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(cpu_table.TableError):
        cpu_table.read_run(tmp_path / "nowhere")
    (tmp_path / "spec").mkdir()
    with pytest.raises(cpu_table.TableError, match="no bench logs"):
        cpu_table.read_run(tmp_path)

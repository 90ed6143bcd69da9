# ----------------------------------------------------------------------------
# test_spice.py    checked ngspice runs and wrdata reading
# ----------------------------------------------------------------------------
import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import spice

DIVIDER = """* divider
v1 top 0 1
r1 top middle 3k
r2 middle 0 1k
.control
op
print v(middle)
wrdata divider.txt v(middle) v(top)
.endc
.end
"""


def test_run_returns_the_log_of_a_good_deck(tmp_path):
    log = spice.run(DIVIDER, tmp_path)
    assert "v(middle) = 2.500000e-01" in log
    table = spice.read_columns(tmp_path / "divider.txt", ["middle", "top"])
    assert table["middle"][0] == pytest.approx(0.25)
    assert table["top"][0] == pytest.approx(1.0)


def test_run_fails_on_a_missing_vector(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run(DIVIDER.replace("wrdata divider.txt v(middle)", "wrdata divider.txt v(nowhere)"),
                  tmp_path)


def test_run_fails_on_an_unknown_subcircuit(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run(DIVIDER.replace("r2 middle 0 1k", "x2 middle 0 missing_cell"), tmp_path)


def test_read_columns_fails_on_a_wrong_or_missing_file(tmp_path):
    spice.run(DIVIDER, tmp_path)
    with pytest.raises(spice.SimulationError):
        spice.read_columns(tmp_path / "divider.txt", ["middle"])
    with pytest.raises(OSError):
        spice.read_columns(tmp_path / "absent.txt", ["middle", "top"])


def test_header_carries_the_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    text = spice.header("ss")
    assert "7nm_SS.pm" in text and ".temp 125" in text and ".param vdd=0.665" in text
    assert "res_scale=1.15" in text and "wire_1.spice" in text
    monkeypatch.setenv("MACKEREL_WIRE", "2")
    assert "wire_2.spice" in spice.header("ff")


def test_unknown_corner_fails():
    with pytest.raises(KeyError):
        spice.header("nokit")


def test_run_reports_its_own_cpu(tmp_path):
    seconds = []
    spice.run(DIVIDER, tmp_path, spent=seconds.append)
    assert len(seconds) == 1 and 0 <= seconds[0] < 60


def test_run_fails_past_its_time_out(tmp_path):
    slow = DIVIDER.replace(".control", ".control\nshell sleep 5")
    with pytest.raises(spice.SimulationError, match="ran past"):
        spice.run(slow, tmp_path, timeout=1)


def test_meter_counts_the_runs_of_its_thread(tmp_path):
    seconds = []
    with spice.metered(seconds.append):
        spice.run(DIVIDER, tmp_path / "first")
        spice.run(DIVIDER, tmp_path / "second")
    spice.run(DIVIDER, tmp_path / "third")
    assert len(seconds) == 2

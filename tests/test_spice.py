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


# node c has no DC path, so the operating point meets a singular matrix and gmin stepping
FLOATING = """* floating node
v1 a 0 1
r1 a b 1k
c1 b c 1p
c2 c 0 1p
.control
tran 1n 10n
wrdata floating.txt v(c)
.endc
.end
"""

# the operating point of this source cannot converge in two iterations without stepping
DIVERGING = """* diverging operating point
v1 a 0 1
b1 b 0 v = 1e6*v(b)*v(b) + v(a)
r1 b 0 1
.options itl1=2 itl6=0 gminsteps=0 srcsteps=0 noopiter
.control
tran 1p 10p
wrdata diverging.txt v(b)
.endc
.end
"""

CONVERGED_LOG = """Warning: singular matrix:  check node c
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
"""

FAILED_LOG = """Note: Transient op started
Error: Transient op failed, timestep too small
Error: The operating point could not be simulated successfully.
Transient solution failed -
doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "b"
tran simulation(s) aborted
"""

ABORTED_LOG = """Initial Transient Solution
error                              -1.0e-11
doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22: trouble with node "xdut.s3_p"
tran simulation(s) aborted
"""


def test_gmin_stepping_warnings_are_not_fatal():
    assert spice.fatal_lines(CONVERGED_LOG) == []


def test_a_node_named_error_is_not_fatal():
    assert spice.fatal_lines("Initial Transient Solution\nerror        -1.0e-11\nvctrl   0.45\n") == []


def test_an_error_on_a_netlist_line_is_fatal():
    assert len(spice.fatal_lines("Error on line 12 or its substitute:\n  xdut a b missing\n")) == 1


@pytest.mark.parametrize("log, count", [(FAILED_LOG, 5), (ABORTED_LOG, 2)])
def test_fatal_messages_are_found(log, count):
    assert len(spice.fatal_lines(log)) == count


def test_run_passes_a_deck_that_converges_by_gmin_stepping(tmp_path):
    log = spice.run(FLOATING, tmp_path)
    assert "singular matrix" in log.lower()
    assert spice.read_columns(tmp_path / "floating.txt", ["c"])["c"].size > 1


def test_run_fails_a_deck_whose_operating_point_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="(?i)timestep too small"):
        spice.run(DIVERGING, tmp_path)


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


# ---------------------------------------------------------------- saved vectors
LADDER = """* ladder
vsupply top 0 pwl(0 0 1n 1)
r1 top middle 1k
c1 middle 0 1p
r2 middle bottom 1k
c2 bottom 0 1p
.control
tran 10p 5n
wrdata ladder.txt v(bottom) i(vsupply)
wrnodev state.ic
.endc
.end
"""


def test_only_written_saves_exactly_the_written_vectors_before_the_transient():
    lines = spice.only_written(LADDER).splitlines()
    assert lines[lines.index("tran 10p 5n") - 1] == "save v(bottom) i(vsupply)"
    assert sum(text.startswith("save") for text in lines) == 1


def test_only_written_keeps_the_output_and_the_state(tmp_path):
    spice.run(LADDER, tmp_path / "all")
    spice.run(LADDER, tmp_path / "written", written=True)
    for name in ("ladder.txt", "state.ic"):
        assert (tmp_path / "all" / name).read_bytes() == (tmp_path / "written" / name).read_bytes()
    table = spice.read_columns(tmp_path / "written" / "ladder.txt", ["bottom", "current"])
    assert table["bottom"][-1] > 0.5
    assert table["current"][-1] < 0
    assert "v(middle)" in (tmp_path / "written" / "state.ic").read_text()


def test_a_saved_run_without_its_other_vectors_cannot_read_them(tmp_path):
    deck = LADDER.replace("wrnodev state.ic", "wrdata other.txt v(middle)")
    spice.run(deck, tmp_path, written=True)
    assert "save v(bottom) i(vsupply) v(middle)" in (tmp_path / "bench.sp").read_text()


@pytest.mark.parametrize("change", [
    ("wrdata ladder.txt v(bottom) i(vsupply)", "wrdata ladder.txt v(bottom)-v(middle)"),
    ("wrdata ladder.txt v(bottom) i(vsupply)", "meas tran top max v(bottom)"),
    ("wrdata ladder.txt v(bottom) i(vsupply)", "let gap = v(middle) - v(bottom)"),
    ("wrdata ladder.txt v(bottom) i(vsupply)", "wrdata ladder.txt"),
    ("wrdata ladder.txt v(bottom) i(vsupply)", ""),
    ("tran 10p 5n", "save v(top)\ntran 10p 5n"),
    ("tran 10p 5n", "tran 10p 5n\ntran 10p 6n"),
    ("tran 10p 5n\n", ""),
    (".control", ".meas tran top max v(bottom)\n.control"),
    (".endc\n", ""),
])
def test_only_written_fails_on_a_deck_it_cannot_read(change):
    with pytest.raises(spice.SimulationError, match="saved vectors"):
        spice.only_written(LADDER.replace(*change))

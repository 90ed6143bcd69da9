# ----------------------------------------------------------------------------
# test_rtl.py    lint, directed checks and reset test of dll_control
# ----------------------------------------------------------------------------
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from reset_test import ResetTestError, reset_unknowns

DESIGN = ROOT / "rtl" / "dll_control.sv"
CHECK = ROOT / "rtl" / "check" / "dll_control_check.sv"
UNRESET = ROOT / "tests" / "cases" / "dll_control_unreset.sv"


def test_lint_is_clean():
    done = subprocess.run(["verilator", "--lint-only", "-Wall", str(DESIGN)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "%Warning" not in done.stderr


def directed_checks(folder, design=DESIGN):
    """Cases and failures of the directed checks run against design."""
    image = folder / "check.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(design), str(CHECK)], check=True)
    log = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True).stdout
    cases = re.search(r"^cases = (\d+)$", log, re.MULTILINE)
    failures = re.search(r"^failures = (\d+)$", log, re.MULTILINE)
    assert cases and failures, log
    return int(cases.group(1)), int(failures.group(1)), log


def test_directed_checks_pass(tmp_path):
    cases, failures, log = directed_checks(tmp_path)
    assert cases == 48
    assert failures == 0, log


@pytest.mark.parametrize("original, changed, failed", [
    ("            state            <= STATE_BIAS_WAIT;", "            state            <= STATE_ZERO_START;",
     "reset waits 0 cycles"),
    ("                            state            <= STATE_ZERO_START;",
     "                            state            <= STATE_BIAS_WAIT;", "retry timer relocks without the bias wait"),
    ("if (bias_timer + 10'd1 >= bias_wait)", "if (bias_timer >= bias_wait)", "reset waits 321 cycles"),
], ids=["reset_into_auto_zero", "retry_through_the_wait", "wait_one_cycle_long"])
def test_directed_checks_catch_a_wrong_bias_wait(tmp_path, original, changed, failed):
    text = DESIGN.read_text()
    assert text.count(original) == 1
    design = tmp_path / "dll_control.sv"
    design.write_text(text.replace(original, changed))
    _, failures, log = directed_checks(tmp_path, design)
    assert failures > 0
    assert f"FAIL {failed}" in log


def test_reset_leaves_no_unknown_output(tmp_path):
    assert reset_unknowns(tmp_path) == 0


def test_reset_test_counts_each_unknown_bit(tmp_path):
    assert reset_unknowns(tmp_path, UNRESET) == 3


def test_reset_test_fails_on_a_missing_design(tmp_path):
    with pytest.raises(ResetTestError):
        reset_unknowns(tmp_path, tmp_path / "absent.sv")


def test_reset_test_fails_on_a_garbled_design(tmp_path):
    garbled = tmp_path / "dll_control.sv"
    garbled.write_text(DESIGN.read_text()[:4000])
    with pytest.raises(ResetTestError):
        reset_unknowns(tmp_path, garbled)

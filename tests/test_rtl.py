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


def test_directed_checks_pass(tmp_path):
    image = tmp_path / "check.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(DESIGN), str(CHECK)], check=True)
    log = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True).stdout
    cases = re.search(r"^cases = (\d+)$", log, re.MULTILINE)
    failures = re.search(r"^failures = (\d+)$", log, re.MULTILINE)
    assert cases and failures, log
    assert int(cases.group(1)) == 37
    assert int(failures.group(1)) == 0, log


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

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run.py    Icarus reset test of dll_control
# ----------------------------------------------------------------------------
"""Reset test: count dll_control's output bits that are unknown after reset.

The design starts unreset in Icarus with both clocks running, then the reset
is asserted and released. Every output bit that reads x or z at any clock
edge from the assertion onwards counts once.
"""

import argparse
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
DESIGN = ROOT / "rtl" / "dll_control.sv"
BENCH = pathlib.Path(__file__).resolve().parent / "dll_control_reset.sv"
RESULT = re.compile(r"^reset_unknowns = (\d+)$", re.MULTILINE)


class ResetTestError(RuntimeError):
    pass


def run_tool(command, folder):
    if shutil.which(command[0]) is None:
        raise ResetTestError(f"{command[0]} is not on PATH")
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=300)
    if done.returncode != 0:
        raise ResetTestError(f"{command[0]} exited {done.returncode}:\n{done.stdout}{done.stderr}")
    return done.stdout


def reset_unknowns(folder, design=DESIGN):
    """Number of unknown output bits after reset; raises when the test cannot run."""
    folder = pathlib.Path(folder).resolve()
    design = pathlib.Path(design).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for source in (design, BENCH):
        if not pathlib.Path(source).is_file():
            raise ResetTestError(f"missing source {source}")
    image = folder / "reset_test.vvp"
    run_tool(["iverilog", "-g2012", "-o", str(image), str(design), str(BENCH)], folder)
    log = run_tool(["vvp", "-n", str(image)], folder)
    (folder / "reset_test.log").write_text(log)
    found = RESULT.findall(log)
    if len(found) != 1:
        raise ResetTestError(f"no single reset_unknowns line in the log:\n{log}")
    return int(found[0])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default=str(ROOT / "build" / "reset_test"))
    parser.add_argument("--design", default=str(DESIGN))
    arguments = parser.parse_args()
    count = reset_unknowns(arguments.folder, arguments.design)
    print(f"reset_unknowns = {count}")
    return 0 if count == 0 else 1


if __name__ == "__main__":
    sys.exit(main())

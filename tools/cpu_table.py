#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cpu_table.py    CPU of every bench of a sign-off run
# ----------------------------------------------------------------------------
"""Writes the CPU of each bench at each corner of one sign-off run.

Each bench prints `cpu_s = N` at its exit, and `cpu_<deck>_s = N` for its
simulator runs by deck name. A run folder holds spec/BENCH/CORNER/command.log,
faults/FAULT/run/spec/BENCH/CORNER/command.log for a planted fault that reruns
a bench, and faults/FAULT/command.log with faults/clean-*.log for a fault with
its own command, run once planted and once on a clean copy.
"""

import argparse
import pathlib
import re
import sys

CPU = re.compile(r"^cpu_(?:(\w+)_)?s = ([0-9.]+)\s*$", re.MULTILINE)

# ---------------------------------------------------------------- shares
# CPU seconds a corner of each bench on two cores, and of the four faults together
SHARES = {"line": 360, "taps": 1500, "model": 720, "loop": 1080, "ripple": 600, "logic": 120, "flow": 600}
FAULTS_SHARE = 1200
BUDGET = 180 * 60


class TableError(ValueError):
    pass


def read_log(path):
    """Total and parts of one bench log, in CPU seconds."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no command log")
    total, parts = None, {}
    for part, value in CPU.findall(path.read_text()):
        if part:
            parts[part] = float(value)
        elif total is None:
            total = float(value)
        else:
            raise TableError(f"{path}: cpu_s printed twice")
    if total is None:
        raise TableError(f"{path}: no cpu_s line")
    return total, parts


def read_run(folder):
    """Rows of (run, bench, corner, total, parts) of a sign-off run folder."""
    folder = pathlib.Path(folder)
    spec = folder / "spec"
    if not spec.is_dir():
        raise TableError(f"{folder}: no spec folder")
    groups = [("spec", spec)]
    faults = sorted(path for path in (folder / "faults").glob("*") if path.is_dir())
    groups += [(fault.name, fault / "run" / "spec") for fault in faults]
    rows = []
    for name, group in groups:
        for log in sorted(group.glob("*/*/command.log")):
            total, parts = read_log(log)
            rows.append((name, log.parent.parent.name, log.parent.name, total, parts))
    commands = [(fault.name, fault / "command.log") for fault in faults if (fault / "command.log").is_file()]
    commands += [("clean copy", log) for log in sorted((folder / "faults").glob("clean-*.log"))]
    for name, log in commands:
        total, parts = read_log(log)
        rows.append((name, "command", "", total, parts))
    if not rows:
        raise TableError(f"{folder}: no bench logs")
    return rows


def table(rows, parts_shown=4):
    """Markdown table of the rows beside their shares, with the largest parts of each, and the sums."""
    lines = ["| run | bench | corner | CPU (s) | share (s) | largest parts (s) |", "|---|---|---|---|---|---|"]
    for run, bench, corner, total, parts in rows:
        largest = sorted(parts.items(), key=lambda item: -item[1])[:parts_shown]
        shown = ", ".join(f"{name} {value:.0f}" for name, value in largest)
        share = ""
        if run == "spec" and bench in SHARES:
            over = "" if total <= SHARES[bench] else ", over"
            share = f"{SHARES[bench]}{over}"
        lines.append(f"| {run} | {bench} | {corner} | {total:.0f} | {share} | {shown} |")
    faults = sum(row[3] for row in rows if row[0] != "spec")
    if faults:
        over = "" if faults <= FAULTS_SHARE else ", over"
        lines.append(f"| faults | | | {faults:.0f} | {FAULTS_SHARE}{over} | |")
    spent = sum(row[3] for row in rows)
    lines.append(f"| all | | | {spent:.0f} ({spent / 60:.0f} min) | {BUDGET} less the build | |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", default="build/signoff/mackerel_phase",
                        help="sign-off run folder, with spec/ and faults/")
    args = parser.parse_args(argv)
    try:
        print(table(read_run(args.folder)), end="")
    except TableError as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cpu_table.py    CPU of every bench of a sign-off run
# ----------------------------------------------------------------------------
"""Writes the CPU of each bench at each corner of one sign-off run.

Each bench prints `cpu_s = N` at its exit, and `cpu_<deck>_s = N` for its
simulator runs by deck name. A run folder holds spec/BENCH/CORNER/command.log,
and faults/FAULT/run/spec/BENCH/CORNER/command.log for each planted fault.
"""

import argparse
import pathlib
import re
import sys

CPU = re.compile(r"^cpu_(?:(\w+)_)?s = ([0-9.]+)\s*$", re.MULTILINE)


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
    groups += [(fault.name, fault / "run" / "spec") for fault in sorted((folder / "faults").glob("*"))]
    rows = []
    for name, group in groups:
        for log in sorted(group.glob("*/*/command.log")):
            total, parts = read_log(log)
            rows.append((name, log.parent.parent.name, log.parent.name, total, parts))
    if not rows:
        raise TableError(f"{folder}: no bench logs")
    return rows


def table(rows, parts_shown=4):
    """Markdown table of the rows, with the largest parts of each, and the sum in CPU-minutes."""
    lines = ["| run | bench | corner | CPU (s) | largest parts (s) |", "|---|---|---|---|---|"]
    for run, bench, corner, total, parts in rows:
        largest = sorted(parts.items(), key=lambda item: -item[1])[:parts_shown]
        shown = ", ".join(f"{name} {value:.0f}" for name, value in largest)
        lines.append(f"| {run} | {bench} | {corner} | {total:.0f} | {shown} |")
    lines.append(f"| all | | | {sum(row[3] for row in rows):.0f} ({sum(row[3] for row in rows) / 60:.0f} min) | |")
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

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py    dll_control closed around the loop model
# ----------------------------------------------------------------------------
import argparse
import json
import os
import pathlib
import resource
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path[:0] = [str(HERE / "cosim"), str(HERE), str(ROOT)]

import cases
import run
import slots
from reset_test import reset_unknowns

CASES = ROOT / "tests" / "cases"


def parameter_file(corner):
    return CASES / f"params_{corner}.json"


def plan(names=None):
    names = names or list(cases.CASES)
    unknown = [name for name in names if name not in cases.CASES]
    if unknown:
        raise SystemExit(f"unknown cases: {unknown}")
    return [(name, cases.CASES[name][1], parameter_file(cases.CASES[name][1])) for name in names
            if name not in cases.FIGURE_CASES]


def summary(results):
    """Printed lines of a plan's results, failed cases by name."""
    lines = []
    for result in results:
        if result["passed"]:
            lines.append(f"passed {result['name']} ({result['corner']}): {json.dumps(result['details'])}")
        else:
            lines.append(f"FAILED {result['name']} ({result['corner']}): {result['reason']}")
    failures = sum(not result["passed"] for result in results)
    lines += [f"failures = {failures}", f"cases = {len(results)}"]
    return lines


def cpu_seconds():
    """CPU of this process and of the simulators it ran."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description="dll_control closed around the loop model")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    parser.add_argument("cases", nargs="*", help="case names, all by default")
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.folder)
    slots.PRIORITY = slots.SHORT

    print(f"processor: {slots.processor()}", flush=True)
    results = run.run_plan(plan(args.cases), folder / "cases")
    with slots.held():
        unknowns = reset_unknowns(folder / "reset")
    for line in summary(results):
        print(line, flush=True)
    (folder / "logic.json").write_text(json.dumps(results, indent=1))

    print(f"reset_unknowns = {unknowns}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow.py    dll_control through the stock OpenROAD flow
# ----------------------------------------------------------------------------
import argparse
import concurrent.futures
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

import slots

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
TIMING = ROOT / "flow" / "timing.tcl"

# The routed result stays in the project's build folder, outside any sign-off run folder, so
# that the timing-only mode finds it in a copy of the project.
FOLDER = ROOT / "build" / "flow"

CORNERS = ("slow", "fast")
# The router's result can depend on its thread count, so every machine runs two, in two slots.
CORES = 2
# Each timing session holds one slot and one thread, and the two corners run side by side.
SESSION_CORES = 1
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
LOG_FOLDER = pathlib.Path("logs") / "asap7" / "dll_control" / "base"
RESULT_FOLDER = pathlib.Path("results") / "asap7" / "dll_control" / "base"
ROUTED = ("6_final.odb", "6_final.spef")

NEGATIVE_SLACK = "negative slack in the routed logic"

# step log prefixes of the stock flow, by stage
STAGES = (("1_", "synth"), ("2_", "floorplan"), ("3_", "place"), ("4_", "cts"),
          ("5_1_", "grt"), ("5_2_", "route"), ("5_3_", "finish"), ("6_", "finish"))


class FlowError(RuntimeError):
    pass


# ---------------------------------------------------------------- report readers
def time_unit_ps(text):
    """Picoseconds in the time unit that report_units prints."""
    found = re.findall(r"^\s*time\s+1(ps|ns)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError("no single time unit in the timing report")
    return {"ps": 1.0, "ns": 1000.0}[found[0]]


def worst_slack(text, check):
    """Worst slack of one check ('max' or 'min') in the report's time unit."""
    found = re.findall(rf"^worst slack {check}\s+(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"no single 'worst slack {check}' line in the timing report")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"'worst slack {check} {found[0]}' is not a number") from None
    if value != value or abs(value) == float("inf"):
        raise FlowError(f"worst slack {check} is {found[0]}, so nothing is timed")
    return value


def corner_slacks(text):
    """Setup and hold slack of one corner's report, in ns."""
    scale = time_unit_ps(text) / 1000.0
    return worst_slack(text, "max") * scale, worst_slack(text, "min") * scale


def worst_over(values):
    if not values:
        raise FlowError("no corner was timed")
    return min(values)


def violation_count(text):
    """Markers of the detailed router's DRC report."""
    markers = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    stray = [line for line in text.splitlines()
             if line.strip() and not re.match(r"\s*(violation type:|srcs:|comment:|bbox\s*=)", line)]
    if stray:
        raise FlowError(f"unread line in the DRC report: {stray[0].strip()!r}")
    return markers


def design_area(text):
    found = re.findall(r"^Design area ([0-9.]+) um\^2 ([0-9.]+)% utilization", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError("no single design area in the timing report")
    return float(found[0][0])


def tool_errors(text):
    """Error lines of an OpenROAD log, whose exit code the flow's run target loses."""
    return re.findall(r"^(?:\[ERROR .*|Error: .*)$", text, re.MULTILINE)


def unconstrained(text):
    """Lines of check_setup that name an untimed point."""
    return re.findall(r"^Warning: There (?:is|are) \d+ .*$", text, re.MULTILINE)


def step_cpu(text, name="a flow step log"):
    """User and system seconds of one flow step, from its log's time line."""
    found = re.findall(r"^Elapsed time: \S+ CPU time: user ([0-9.]+) sys ([0-9.]+) ", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"no single time line in {name}")
    return float(found[0][0]) + float(found[0][1])


def stage_of(name):
    for prefix, stage in STAGES:
        if name.startswith(prefix):
            return stage
    return None


def stage_cpu(logs):
    """CPU seconds by flow stage, from a mapping of step log name to text."""
    seconds = {}
    for name, text in logs.items():
        stage = stage_of(name)
        if stage is None:
            continue
        seconds[stage] = seconds.get(stage, 0.0) + step_cpu(text, name)
    ordered = {}
    for _, stage in STAGES:
        if stage not in seconds:
            raise FlowError(f"no step log of stage {stage}")
        ordered[stage] = seconds[stage]
    return ordered


# ---------------------------------------------------------------- flow runs
def make(folder, goal, log, cores, extra=None):
    if "FLOW_HOME" not in os.environ:
        raise FlowError("FLOW_HOME is not set")
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={folder}", f"NUM_CORES={cores}", goal]
    environment = dict(os.environ, **(extra or {}))
    with open(log, "w") as handle, slots.held(cores):
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise FlowError(f"make {goal} failed with exit code {result.returncode}, see {log}")
    return log.read_text()


def run_flow(folder):
    for name in FLOW_FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)
    folder.mkdir(parents=True, exist_ok=True)
    make(folder, "finish", folder / "flow.log", CORES)


def check_routed(folder):
    for name in ROUTED:
        path = folder / RESULT_FOLDER / name
        if not path.is_file() or path.stat().st_size == 0:
            raise FlowError(f"no routed result {path}, so the flow bench has to run first")


def time_corner(folder, corner):
    report = folder / LOG_FOLDER / f"timing_{corner}.log"
    report.unlink(missing_ok=True)
    extra = {"TIMING_CORNER": corner, "TIMING_SDC": str(SDC),
             "RUN_SCRIPT": str(TIMING), "RUN_LOG_NAME_STEM": f"timing_{corner}"}
    make(folder, "run", folder / f"make_timing_{corner}.log", SESSION_CORES, extra)
    if not report.is_file():
        raise FlowError(f"no timing report {report}")
    text = report.read_text()
    errors = tool_errors(text)
    if errors:
        raise FlowError(f"timing session at {corner}: {errors[0]}")
    return text


def corner_results(corner, text):
    """Setup slack, hold slack and area of one corner's report, failing on an untimed point."""
    untimed = unconstrained(text)
    if untimed:
        raise FlowError(f"check_setup at {corner}: {untimed[0]}")
    setup, hold = corner_slacks(text)
    return setup, hold, design_area(text)


def time_corners(folder):
    """Setup slack, hold slack and area by corner, the corners timed side by side."""
    with concurrent.futures.ThreadPoolExecutor(len(CORNERS)) as pool:
        futures = {corner: pool.submit(time_corner, folder, corner) for corner in CORNERS}
    return {corner: corner_results(corner, futures[corner].result()) for corner in CORNERS}


def print_slacks(results):
    for corner, (setup, hold, _) in results.items():
        print(f"setup_slack_{corner}_ns = {setup:.3f}")
        print(f"hold_slack_{corner}_ns = {hold:.3f}")
    print(f"setup_slack_ns = {worst_over([setup for setup, _, _ in results.values()]):.3f}")
    print(f"hold_slack_ns = {worst_over([hold for _, hold, _ in results.values()]):.3f}")


def negative_slacks(results):
    """Names of the negative slacks, as check and corner."""
    found = []
    for corner, (setup, hold, _) in results.items():
        found += [f"{check} at {corner}" for check, value in (("setup", setup), ("hold", hold)) if value < 0]
    return found


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def flow_bench(folder, start):
    run_flow(folder)
    logs = {path.name: path.read_text() for path in (folder / LOG_FOLDER).glob("*.log")}
    stages = stage_cpu(logs)

    timing_start = cpu_seconds()
    results = time_corners(folder)
    stages["timing"] = cpu_seconds() - timing_start

    drc = folder / "reports" / "asap7" / "dll_control" / "base" / "5_route_drc.rpt"
    if not drc.is_file():
        raise FlowError(f"no DRC report {drc}")
    violations = violation_count(drc.read_text())

    print_slacks(results)
    print(f"violations = {violations}")
    print(f"area_um2 = {results['slow'][2]:.1f}")
    for stage, seconds in stages.items():
        print(f"cpu_{stage}_s = {seconds:.0f}")
    print(f"wall_s = {time.monotonic() - start:.0f}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    return 0


def timing_only(folder, start):
    check_routed(folder)
    results = time_corners(folder)
    print_slacks(results)
    print(f"wall_s = {time.monotonic() - start:.0f}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    negative = negative_slacks(results)
    if negative:
        print(f"{NEGATIVE_SLACK}: {', '.join(negative)}", flush=True)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="dll_control through the stock OpenROAD flow")
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--timing", action="store_true",
                        help="time the routed result already in the folder again, with the present constraints")
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.folder).absolute()
    start = time.monotonic()
    print(f"processor: {slots.processor()}", flush=True)

    try:
        if args.timing:
            return timing_only(folder, start)
        return flow_bench(folder, start)
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

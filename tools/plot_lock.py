#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_lock.py    lock transient plot from a loop bench run
# ----------------------------------------------------------------------------
import argparse
import json
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot


def main(argv=None):
    parser = argparse.ArgumentParser(description="lock transient plot from loop.json")
    parser.add_argument("run", type=pathlib.Path, help="loop.json of a loop bench run")
    parser.add_argument("png", type=pathlib.Path)
    args = parser.parse_args(argv)

    result = json.loads(args.run.read_text())
    errors = result["cycle_errors"]
    decisions = result["decisions"]
    cycle_ns = result["detector_ns"]
    times = [k * cycle_ns for k in range(len(errors))]

    figure, (top, bottom) = pyplot.subplots(2, 1, sharex=True, figsize=(6.4, 4.2),
                                            gridspec_kw=dict(height_ratios=[3, 1]))
    top.plot(times, errors, marker=".", linewidth=1)
    top.axhspan(-2, 2, color="0.9", zorder=0)
    top.set_ylabel("tap 8 error (ps)")
    if "lock_ns" in result:
        top.axvline(result["lock_ns"], color="0.4", linestyle="--", linewidth=1)
        title = f"lock in {result['lock_ns']:.0f} ns, static error {result['static_ps']:+.2f} ps"
    elif "static_ps" in result:
        title = f"lock not held ten cycles, static error {result['static_ps']:+.2f} ps"
    else:
        title = "lock not held ten cycles"
    top.set_title(f"{result['corner']} {result['run']} run: {title} (schematic)", fontsize=10)
    bottom.step(times, decisions, where="post", linewidth=1)
    bottom.set_yticks([0, 1])
    bottom.set_ylabel("decision")
    bottom.set_xlabel("time from pump_enable (ns)")
    figure.tight_layout()
    figure.savefig(args.png, dpi=90)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_tuning.py    line tuning curves of every band and corner
# ----------------------------------------------------------------------------
"""Writes doc/tuning_curves.png from the fitted parameter sets of make params."""

import argparse
import json
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ("ss", "tt", "ff")
STYLES = {"ss": ":", "tt": "-", "ff": "--"}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cases", type=pathlib.Path, default=ROOT / "tests" / "cases")
    parser.add_argument("png", type=pathlib.Path, nargs="?", default=ROOT / "doc" / "tuning_curves.png")
    args = parser.parse_args(argv)

    figure, axes = pyplot.subplots(figsize=(6.4, 4.2))
    for corner in CORNERS:
        params = json.loads((args.cases / f"params_{corner}.json").read_text())
        line = params["line"]
        for band, delays in enumerate(line["delay_ps"]):
            axes.plot(line["vctrl_v"], delays, STYLES[corner], marker=".", color=f"C{band}",
                      label=f"band {band}" if corner == "tt" else None)
    for period, text in ((200, "5 GHz"), (400, "2.5 GHz")):
        axes.axhline(period, color="0.6", linewidth=0.8)
        axes.text(axes.get_xlim()[0], period + 5, text, fontsize=8, color="0.4")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("ref to tap 8 delay (ps)")
    axes.set_title("Line tuning, schematic block bench points (ss dotted, tt solid, ff dashed)", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.png, dpi=90)


if __name__ == "__main__":
    main()

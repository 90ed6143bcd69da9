#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_phase_noise.py    tap 8 phase noise by source from the model bench
# ----------------------------------------------------------------------------
"""Writes doc/phase_noise.png, or the given file, from the model bench's phase_noise.json."""

import argparse
import json
import math
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot

ROOT = pathlib.Path(__file__).resolve().parent.parent
LABELS = {"line": "receiver and stages", "buffer": "tap 8 buffer", "vctrl": "bias and pump on vctrl",
          "decision": "decisions through the loop"}


def phase_noise_dbc(carrier_hz, timing_psd):
    """L(f) in dBc/Hz from the one-sided PSD of the timing error in s^2/Hz."""
    if timing_psd is None or timing_psd <= 0:
        return None
    return 10 * math.log10((2 * math.pi * carrier_hz) ** 2 * timing_psd / 2)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=pathlib.Path, help="phase_noise.json of a model bench run at tt")
    parser.add_argument("png", type=pathlib.Path, nargs="?", default=ROOT / "doc" / "phase_noise.png")
    args = parser.parse_args(argv)

    found = json.loads(args.run.read_text())
    frequency = found["frequency_hz"]
    carrier = found["carrier_hz"]
    spectra = found["timing_psd_s2_per_hz"]
    if set(spectra) != set(LABELS) or any(len(values) != len(frequency) for values in spectra.values()):
        raise SystemExit(f"{args.run}: expected spectra of {sorted(LABELS)} on {len(frequency)} frequencies")

    # sum, with the decisions' part taken as none above half the detector rate
    total = [sum(spectra[name][index] or 0.0 for name in LABELS) for index in range(len(frequency))]

    figure, axes = pyplot.subplots(figsize=(6.4, 4.0))
    for name, label in LABELS.items():
        points = [(f, phase_noise_dbc(carrier, value)) for f, value in zip(frequency, spectra[name])]
        points = [(f, level) for f, level in points if level is not None]
        axes.semilogx([f for f, _ in points], [level for _, level in points], linewidth=1.2, label=label)
    points = [(f, phase_noise_dbc(carrier, value)) for f, value in zip(frequency, total) if value]
    axes.semilogx([f for f, _ in points], [level for _, level in points], color="black", linewidth=1.6,
                  label="sum")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) at tap 8 (dBc/Hz)")
    axes.grid(True, which="both", color="0.9")
    axes.legend(fontsize=8, loc="lower left")
    axes.set_title(f"{found['corner']}, 5 GHz: estimate from .noise and impulse sensitivity (schematic)",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(args.png, dpi=80)


if __name__ == "__main__":
    main()

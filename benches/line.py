#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# line.py    band table of the delay line against vctrl
# ----------------------------------------------------------------------------
"""Line bench: per-band delay of the transistor delay line at both ends of vctrl.

The receiver drives the line from a CML source through 50 ohm, the taps carry
their samplers and lanes, and ref_b and tap8_b drive the phase detector. Each
point is simulated at the period that equals the line delay, where the loop
would lock, so every band is judged at the frequency it serves. The ends are
those of the usable vctrl window, where both pump steps hold within 25 %.
"""

import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import measure
import spice

LEAVES = ["clock_receiver", "band_select", "delay_stage", "tap_buffer", "tap_load",
          "offset_delay", "mixer", "comparator", "replica_bias"]
LEVELS = ["delay_line", "phase_detector"]
BANDS = 4
VCTRL_ENDS = (0.36, 0.82)        # usable window in shares of vdd: slow end, fast end
STARTING_DELAY_PS = {0: (270, 145), 1: (385, 194), 2: (560, 275), 3: (675, 350)}
CORNER_FACTOR = {"tt": 1.0, "ss": 1.35, "ff": 0.8}
AGREEMENT = 0.03
SETTLE_NS = 2.5
CYCLES = 4


def deck(band, vctrl, period_ps, corner=None):
    """One line run at a fixed vctrl and input period."""
    vdd = spice.supply(corner)
    stop_ps = SETTLE_NS * 1000 + CYCLES * period_ps
    half = period_ps / 2
    return f"""* line bench, band {band}, vctrl {vctrl:.3f} V, period {period_ps:.1f} ps
{spice.header(corner)}{spice.cells(LEAVES, corner)}{spice.levels(LEVELS)}
* supply and controls
vsupply vdd 0 pwl(0 0 50p {{vdd}})
vcontrol vctrl_source 0 {vctrl}
rcontrol vctrl_source vctrl 1k
vband0 band0 0 {{{band & 1}*vdd}}
vband1 band1 0 {{{band >> 1}*vdd}}

* CML clock through 50 ohm, 400 mV differential, 20 ps edges
vclock_p clock_p 0 pulse({{vdd-0.25}} {{vdd-0.05}} 0 20p 20p {half - 20:.3f}p {period_ps:.3f}p)
vclock_n clock_n 0 pulse({{vdd-0.05}} {{vdd-0.25}} 0 20p 20p {half - 20:.3f}p {period_ps:.3f}p)
rclock_p clock_p clk_p 50
rclock_n clock_n clk_n 50

* line with its loads
xbias vdd 0 vctrl vbn vbp bias_n pump_p pump_n replica_bias
xreceiver vdd 0 clk_p clk_n bias_n line_p line_n clock_receiver
xline vdd 0 line_p line_n vbn vbp band0 band1 bias_n
+ ref ref_b tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap8_b delay_line
xload1 vdd 0 tap1 tap_load
xload2 vdd 0 tap2 tap_load
xload3 vdd 0 tap3 tap_load
xload4 vdd 0 tap4 tap_load
xload5 vdd 0 tap5 tap_load
xload6 vdd 0 tap6 tap_load
xload7 vdd 0 tap7 tap_load
xload8 vdd 0 tap8 tap_load
xdetector vdd 0 ref_b tap8_b 0 0 0 0 0 0 0 0 0 decision bias_n phase_detector

.control
tran 1p {stop_ps:.1f}p {SETTLE_NS}n 2p uic
wrdata line.txt v(ref) v(tap8) i(vsupply)
.endc
.end
"""


def line_delay(band, vctrl, period_ps, folder, corner=None):
    """Delay from ref to tap8 and the supply current of one run."""
    vdd = spice.supply(corner)
    spice.run(deck(band, vctrl * vdd, period_ps, corner), folder, "line")
    table = spice.read_columns(pathlib.Path(folder) / "line.txt", ["ref", "tap8", "current"])
    time = table["time"]
    reference = measure.crossings(time, table["ref"], vdd / 2, "rise")
    tap = measure.crossings(time, table["tap8"], vdd / 2, "rise")
    if reference.size < 3 or tap.size < 3:
        raise measure.MeasurementError(f"band {band}: the line did not pass the clock")
    delay = measure.line_delay(reference, tap, period_ps * 1e-12)
    return delay * 1e12, float(-table["current"].mean()) * 1e3


def locked_delay(band, vctrl, folder, corner=None, iterations=6):
    """Line delay at the period equal to it, to within AGREEMENT.

    The delay grows a little with the period, so the fixed point is found by
    the secant method on delay - period.
    """
    factor = CORNER_FACTOR.get(corner or spice.corner_name(), 1.0)
    period = STARTING_DELAY_PS[band][0 if vctrl < 0.5 else 1] * factor
    points = []
    for _ in range(iterations):
        delay, current = line_delay(band, vctrl, period, folder, corner)
        print(f"band {band}, vctrl {vctrl:.2f} of vdd: {delay:.2f} ps at a {period:.2f} ps period",
              file=sys.stderr, flush=True)
        if abs(delay - period) < AGREEMENT * period:
            return delay, current
        points.append((period, delay - period))
        if len(points) < 2 or points[-1][1] == points[-2][1]:
            period = delay
        else:
            (p0, f0), (p1, f1) = points[-2], points[-1]
            period = p1 - f1 * (p1 - p0) / (f1 - f0)
    raise measure.MeasurementError(f"band {band}: the delay did not settle against the period")


def band_table(folder, corner=None):
    rows = []
    for band in range(BANDS):
        slow, _ = locked_delay(band, VCTRL_ENDS[0], folder, corner)
        fast, current = locked_delay(band, VCTRL_ENDS[1], folder, corner)
        rows.append(dict(band=band, dmin_ps=fast, dmax_ps=slow, fmin_ghz=1000 / slow,
                         fmax_ghz=1000 / fast, current_ma=current))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="design corner when run outside signoff")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/line"))
    args = parser.parse_args(argv)

    rows = band_table(args.folder, args.corner)
    for row in rows:
        print(f"band {row['band']}: D {row['dmin_ps']:.1f} to {row['dmax_ps']:.1f} ps, "
              f"{row['fmin_ghz']:.3f} to {row['fmax_ghz']:.3f} GHz")
    ranges = [(row["fmin_ghz"], row["fmax_ghz"]) for row in rows]
    print(f"fmin_ghz = {min(r[0] for r in ranges):.4f}")
    print(f"fmax_ghz = {max(r[1] for r in ranges):.4f}")
    print(f"overlap_pct = {measure.band_overlap(ranges):.2f}")


if __name__ == "__main__":
    main()

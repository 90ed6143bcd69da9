#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# power.py    supply power of each block at 5 GHz
# ----------------------------------------------------------------------------
"""Power bench: the whole macro at 5 GHz with a supply for each block."""

import argparse
import json
import os
import pathlib
import re
import sys
import time

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import line
import macro
import measure
import netlist
import spice

# ---------------------------------------------------------------- blocks
BLOCKS = [
    ("receiver",     r"xdut\.xreceiver\."),
    ("stages",       r"xdut\.xline\.(xstage\d|xdummy|xselect)\."),
    ("buffers",      r"xdut\.(xline\.xbuffer\d|xdivider_buffer)\."),
    ("buffer_loads", r"(xload\d|xdut\.xline\.(xref_load|xoffset\d|xlegs\d)|xdut\.xdivider_(offset|legs))\."),
    ("detector",     r"xdut\.xdetector\."),
    ("pump",         r"xdut\.xpump\."),
    ("bias",         r"xdut\.(xbias|xreference)\."),
    ("monitor",      r"xdut\.xmonitor\."),
    ("divider",      r"xdut\.xdivider\."),
]

# plan allocation at 5 GHz, mW
ALLOCATIONS = [
    ("receiver and 10 delay stages",   ("receiver", "stages"),                    3.5),
    ("10 tap buffers and their loads", ("buffers", "buffer_loads"),               3.0),
    ("detector, pump, bias, monitor",  ("detector", "pump", "bias", "monitor"),   0.5),
    ("divider",                        ("divider",),                              0.3),
]

# ---------------------------------------------------------------- settings
BAR_MW          = 12.0
AGREEMENT       = 0.005     # total against the sum of the blocks
AVERAGED_CYCLES = 2         # whole detector cycles
RUN_CYCLES      = 3         # detector cycles after the settling time, so two whole ones follow the first edge
TRIM            = macro.TRIM_MIDDLE
NODE_COUNTS     = {"N": 4, "R": 2, "C": 2}
BENCH_SUPPLY    = "vsupply"


class PowerError(RuntimeError):
    pass


# ---------------------------------------------------------------- supply split
def block_of(path, blocks=BLOCKS):
    """The one block whose pattern matches a device's hierarchical path."""
    found = [name for name, pattern in blocks if re.match(pattern, path.lower())]
    if not found:
        raise PowerError(f"{path} lies in no block")
    if len(found) > 1:
        raise PowerError(f"{path} lies in {' and '.join(found)}")
    return found[0]


def supply_net(block):
    return f"vdd_{block}"


def split_supplies(text, blocks=BLOCKS):
    """Flat device lines with vdd renamed to their block's supply, and the device count of each block."""
    counts = {name: 0 for name, _ in blocks}
    lines = []
    for device in text.splitlines():
        words = device.split()
        if not words:
            continue
        kind = words[0][0].upper()
        if kind not in NODE_COUNTS:
            raise PowerError(f"unexpected element {words[0]}")
        block = block_of(words[0][1:], blocks)
        last = 1 + NODE_COUNTS[kind]
        nodes = [supply_net(block) if node == "vdd" else node for node in words[1:last]]
        lines.append(" ".join([words[0]] + nodes + words[last:]))
        counts[block] += 1
    empty = [name for name, count in counts.items() if count == 0]
    if empty:
        raise PowerError(f"no device in {', '.join(empty)}")
    return "\n".join(lines) + "\n", counts


# ---------------------------------------------------------------- operating point
def lock_point(corner=None):
    """Band and vctrl of the 5 GHz lock point, between the line table's delays at the two guard shares.

    The band is the first whose slow end reaches the period, as in the loop
    bench's search.
    """
    vdd = spice.supply(corner)
    table = line.STARTING_DELAY_PS[spice.base_corner(corner)]
    for band in sorted(table):
        slow_ps, fast_ps = table[band]
        if slow_ps < macro.PERIOD_PS:
            continue
        if fast_ps > macro.PERIOD_PS:
            raise PowerError(f"band {band} starts at {fast_ps} ps, above the period")
        share = line.VCTRL_LOW_SHARE + (slow_ps - macro.PERIOD_PS) / (slow_ps - fast_ps) * (
            line.VCTRL_HIGH_SHARE - line.VCTRL_LOW_SHARE)
        return band, share * vdd
    raise PowerError(f"no band reaches {macro.PERIOD_PS} ps")


# ---------------------------------------------------------------- deck
def replace_once(text, pattern, replacement):
    """The loop bench's deck with one line group replaced; a deck that has changed fails."""
    result, count = re.subn(pattern, lambda _: replacement, text, flags=re.MULTILINE)
    if count != 1:
        raise PowerError(f"the macro deck holds {count} matches of {pattern!r}")
    return result


def supplies():
    """The bench supply and a 0 V source on it for each block.

    The block sources hang from the bench supply, so the bench supply carries
    the total and anything still on vdd shows as a gap against the blocks' sum.
    """
    lines = [f"{BENCH_SUPPLY} vdd 0 pwl(0 0 50p {{vdd}})"]
    lines += [f"{BENCH_SUPPLY}_{name} {supply_net(name)} vdd 0" for name, _ in BLOCKS]
    return "\n".join(lines) + "\n"


def power_deck(band, vctrl, vbp):
    """The loop bench's whole-macro deck with block supplies and the pump held."""
    deck = macro.macro_deck(band, TRIM, vctrl, RUN_CYCLES, "power", vbp)
    body = macro.flat("mackerel_phase", "xdut", macro.TOP_PORTS)
    loads = "".join(netlist.flat_instance(macro.files(), "tap_load", f"xload{k}", ["vdd", "0", f"tap{k}"])
                    for k in range(1, 9))
    devices, counts = split_supplies(body + loads)

    # The tap loads are flattened without mismatch, as the loop bench's instances have none.

    deck = replace_once(deck, r"^\* loop bench power", "* power bench")
    deck = replace_once(deck, r"^vsupply vdd 0 .*\n", supplies())
    deck = replace_once(deck, re.escape(macro.tap_loads()), "")
    deck = replace_once(deck, re.escape(body), devices)
    deck = replace_once(deck, r"^venable .*$", "venable enable_source 0 0")
    currents = " ".join(f"i({BENCH_SUPPLY}_{name})" for name, _ in BLOCKS)
    deck = replace_once(deck, r"^wrdata .*$", f"wrdata power.txt v(det_clk) i({BENCH_SUPPLY}) {currents}")
    return deck, counts


COLUMNS = ["det_clk", "total"] + [name for name, _ in BLOCKS]


# ---------------------------------------------------------------- averages
def whole_cycles(clock_rises, after_s, count=AVERAGED_CYCLES):
    """Start and end of the first count whole detector cycles after after_s."""
    rises = numpy.asarray(clock_rises, dtype=float)
    rises = rises[rises > after_s]
    if rises.size < count + 1:
        raise PowerError(f"{rises.size} det_clk rises after {after_s * 1e9:.2f} ns, {count + 1} needed")
    start, end = rises[0], rises[count]
    expected = count * macro.DETECTOR_PS * 1e-12
    if abs(end - start - expected) > macro.PERIOD_PS * 1e-12 / 2:
        raise PowerError(f"{count} detector cycles took {(end - start) * 1e9:.3f} ns, "
                         f"{expected * 1e9:.3f} ns expected")
    return start, end


def mean_delivered(time_s, current, start, end):
    """Mean current a supply delivers from start to end.

    ngspice gives a source's current into its positive node, so a supply
    that delivers current reads negative.
    """
    time_s = numpy.asarray(time_s, dtype=float)
    current = numpy.asarray(current, dtype=float)
    if time_s.size < 2 or time_s.shape != current.shape:
        raise PowerError("time and current differ in length or are empty")
    if not numpy.all(numpy.isfinite(time_s)) or not numpy.all(numpy.isfinite(current)):
        raise PowerError("the record holds values that are not finite")
    if numpy.any(numpy.diff(time_s) <= 0):
        raise PowerError("time does not increase")
    if not time_s[0] <= start < end <= time_s[-1]:
        raise PowerError("the averaging window lies outside the record")
    inside = (time_s > start) & (time_s < end)
    points = numpy.concatenate([[start], time_s[inside], [end]])
    values = numpy.interp(points, time_s, current)
    return -numpy.trapezoid(values, points) / (end - start)


def block_powers(table, vdd, after_s, blocks=BLOCKS):
    """mW of each block and of the bench supply over whole detector cycles after after_s."""
    missing = [name for name in ["time", "det_clk", "total"] + [n for n, _ in blocks] if name not in table]
    if missing:
        raise PowerError(f"the record lacks {', '.join(missing)}")
    rises = measure.crossings(table["time"], table["det_clk"], vdd / 2, "rise")
    start, end = whole_cycles(rises, after_s)
    power = {name: mean_delivered(table["time"], table[name], start, end) * vdd * 1e3 for name, _ in blocks}
    total = mean_delivered(table["time"], table["total"], start, end) * vdd * 1e3
    parts = sum(power.values())
    if not total > 0:
        raise PowerError(f"the bench supply delivers {total:.4f} mW")
    return dict(block_mw=power, sum_mw=parts, total_mw=total, gap=(total - parts) / total,
                window_ns=[start * 1e9, end * 1e9])


def allocation_rows(block_mw):
    return [dict(group=group, mw=sum(block_mw[name] for name in names), allocation_mw=allocation)
            for group, names, allocation in ALLOCATIONS]


# ---------------------------------------------------------------- bench
def table_lines(figures, counts):
    lines = [f"{'block':<32}{'devices':>8}{'mW':>9}"]
    lines += [f"{name:<32}{counts[name]:>8}{figures['block_mw'][name]:>9.4f}" for name, _ in BLOCKS]
    lines.append(f"{'sum of blocks':<32}{sum(counts.values()):>8}{figures['sum_mw']:>9.4f}")
    lines.append(f"{'bench supply':<32}{'':>8}{figures['total_mw']:>9.4f}")
    lines.append(f"{'gap':<32}{'':>8}{100 * figures['gap']:>8.3f}%")
    lines.append("")
    lines.append(f"{'allocation group':<32}{'mW':>8}{'budget':>9}")
    for row in figures["allocations"]:
        flag = "  over" if row["mw"] > row["allocation_mw"] else ""
        lines.append(f"{row['group']:<32}{row['mw']:>8.4f}{row['allocation_mw']:>9.3f}{flag}")
    lines.append(f"{'whole macro':<32}{figures['total_mw']:>8.4f}{BAR_MW:>9.3f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=os.environ.get("MACKEREL_CORNER", "tt"))
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    os.environ["MACKEREL_CORNER"] = args.corner
    corner = spice.corner_name()
    folder = pathlib.Path(args.folder or f"build/power/{corner}")
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spice.supply()
    timer = macro.Timer()
    started = time.time()

    # operating point
    band, vctrl = lock_point()
    macro.BIAS.folder = folder / "bias"
    with spice.metered(lambda seconds: timer.add("bias", seconds)):
        vbp = macro.BIAS.vbp(vctrl)
    print(f"corner {corner}, mismatch seed {macro.SEED}: band {band}, vctrl {vctrl:.4f} V, vbp {vbp:.4f} V, "
          f"trim {TRIM}, pump held", flush=True)

    # whole macro
    deck, counts = power_deck(band, vctrl, vbp)
    timer.run("macro", deck, folder / "macro", "power")
    table = spice.read_columns(folder / "macro" / "power.txt", COLUMNS)
    figures = block_powers(table, vdd, macro.ENABLE_NS * 1e-9)
    figures["allocations"] = allocation_rows(figures["block_mw"])

    for text in table_lines(figures, counts):
        print(text)
    for name, seconds in timer.seconds.items():
        print(f"cpu {name}: {seconds:.0f} s")
    result = dict(corner=corner, seed=macro.SEED, band=band, vctrl_v=vctrl, vbp_v=vbp, trim=TRIM,
                  devices=counts, cpu_seconds=timer.seconds, wall_seconds=time.time() - started, **figures)
    (folder / "power.json").write_text(json.dumps(result, indent=1))
    if abs(figures["gap"]) > AGREEMENT:
        print(f"FAIL: the bench supply and the sum of the blocks differ by {100 * figures['gap']:.3f} %")
        sys.exit(1)


if __name__ == "__main__":
    main()

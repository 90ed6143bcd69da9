#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# wire_load.py    estimated wire load on every net of a cell
# ----------------------------------------------------------------------------
"""Adds the 0.15 fF wire estimate to every net but the supplies.

The capacitors are written from the netlist xschem makes of the drawn
schematic, so a net added to the drawing gets its load without being drawn.
"""

import argparse
import pathlib
import sys

SUPPLIES = {"vdd", "vss"}
WIRE_LOAD = "{0.15f*wire_scale}"
NODE_COUNTS = {"N": 4, "R": 2, "C": 2}


class WireLoadError(ValueError):
    pass


def nets_of(header, devices):
    """Ports in order, then other nets in order of first use, supplies left out."""
    ordered = []
    for net in header[1:]:
        if "=" not in net and net not in ordered:
            ordered.append(net)
    for words in devices:
        count = NODE_COUNTS.get(words[0][0].upper())
        if count is None:
            raise WireLoadError(f"device {words[0]} is not a transistor, resistor or capacitor")
        if len(words) < count + 2:
            raise WireLoadError(f"device {words[0]} has too few fields")
        for net in words[1:count + 1]:
            if net not in ordered:
                ordered.append(net)
    return [net for net in ordered if net.lower() not in SUPPLIES]


def add_wire_loads(text):
    """The netlist with one Cwire_ capacitor a net before each .ends."""
    output = []
    header = None
    devices = []
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if header is not None:
                raise WireLoadError(f"nested .subckt {words[1]}")
            header, devices = words[1:], []
        elif keyword == ".ends":
            if header is None:
                raise WireLoadError(".ends without .subckt")
            supplies = {net.lower() for net in header[1:]} & SUPPLIES
            if supplies != SUPPLIES:
                raise WireLoadError(f"{header[0]} has no vdd and vss ports")
            output += [f"Cwire_{net} {net} vss {WIRE_LOAD}" for net in nets_of(header, devices)]
            header = None
        elif header is not None and words and not line.startswith(("*", "+")):
            if words[0].lower().startswith("cwire_"):
                raise WireLoadError(f"{words[0]} is drawn in the schematic; the build adds wire loads")
            devices.append(words)
        elif line.startswith("+"):
            raise WireLoadError("continuation lines are not expected in a cell netlist")
        output.append(line)
    if header is not None:
        raise WireLoadError(f".subckt {header[0]} has no .ends")
    if not any(line.split()[:1] == [".ends"] for line in output):
        raise WireLoadError("no subcircuit in the netlist")
    return "\n".join(output) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", type=pathlib.Path, help="netlist written by xschem")
    parser.add_argument("output", type=pathlib.Path)
    args = parser.parse_args(argv)
    try:
        text = add_wire_loads(args.source.read_text())
    except (OSError, WireLoadError) as error:
        print(f"wire_load: {args.source}: {error}", file=sys.stderr)
        return 1
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

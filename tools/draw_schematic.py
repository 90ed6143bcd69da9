#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# draw_schematic.py    xschem schematic and symbol from a cell source
# ----------------------------------------------------------------------------
"""Draws cells/NAME.sch and cells/NAME.sym from cells/source/NAME.sp.

The source is one .subckt with *.PININFO lines, group labels as '* label'
comments and the reason for a size after ';' on the device line. Devices are
placed on a grid and connected by net labels. Every net but the supplies gets
its 0.15 fF wire load here, so no net can be missed.
"""

import argparse
import pathlib
import re
import sys

SUPPLIES = {"vdd", "vss"}
WIRE_LOAD = "{0.15f*wire_scale}"
COLUMN_PITCH = 360
ROW_PITCH = 200
COLUMNS = 4

SYMBOLS = {
    "nmos": ("nfet.sym", ["d", "g", "s", "b"], [(20, -30), (-20, 0), (20, 30), (20, 0)]),
    "pmos": ("pfet.sym", ["d", "g", "s", "b"], [(20, -30), (-20, 0), (20, 30), (20, 0)]),
    "R": ("resistor.sym", ["p", "m"], [(0, -30), (0, 30)]),
    "C": ("capacitor.sym", ["p", "m"], [(0, -30), (0, 30)]),
}


class SourceError(Exception):
    pass


def parse(text):
    cell = None
    ports = []
    directions = {}
    groups = []
    label = ""
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if line.lower().startswith(".subckt"):
            words = line.split()
            cell, ports = words[1], words[2:]
            continue
        if line.lower().startswith(".ends"):
            break
        if line.upper().startswith("*.PININFO"):
            for item in line.split()[1:]:
                net, direction = item.split(":")
                directions[net] = direction
            continue
        if line.startswith("*"):
            if cell is not None:
                label = line.lstrip("* ").strip()
                if re.fullmatch(r"-+", label) or label == "":
                    label = ""
            continue
        if cell is None:
            raise SourceError(f"line {number}: device before .subckt")
        body, _, reason = line.partition(";")
        words = body.split()
        groups.append(device(words, reason.strip(), label, number))
    if cell is None:
        raise SourceError("no .subckt")
    missing = [p for p in ports if p not in directions]
    if missing:
        raise SourceError(f"ports without *.PININFO direction: {missing}")
    return cell, ports, directions, groups


def device(words, reason, label, number):
    name = words[0]
    kind = name[0].upper()
    if kind == "N":
        if len(words) < 6:
            raise SourceError(f"line {number}: transistor needs d g s b model")
        model = words[5]
        family = "nmos" if model.startswith("nmos") else "pmos" if model.startswith("pmos") else None
        if family is None:
            raise SourceError(f"line {number}: unknown model {model}")
        params = dict(w.split("=", 1) for w in words[6:])
        if set(params) - {"l", "nfin"} or "nfin" not in params:
            raise SourceError(f"line {number}: transistor takes l= and nfin= only")
        return dict(name=name, family=family, nets=words[1:5], model=model,
                    l=params.get("l", "20n"), nfin=params["nfin"], reason=reason, label=label)
    if kind in "RC":
        if len(words) != 4:
            raise SourceError(f"line {number}: {kind} needs two nets and a value")
        return dict(name=name, family=kind, nets=words[1:3], value=words[3], reason=reason, label=label)
    raise SourceError(f"line {number}: unsupported device {name}")


def attribute(value):
    return value.replace("{", "\\{").replace("}", "\\}")


def wire_loads(ports, groups):
    nets = []
    for net in ports + [n for d in groups for n in d["nets"]]:
        if net not in SUPPLIES and net not in nets:
            nets.append(net)
    return [dict(name=f"Cwire_{net}", family="C", nets=[net, "vss"], value=WIRE_LOAD,
                 reason="", label="wire loads") for net in nets]


def schematic(cell, ports, directions, groups, source):
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append(f"T {{{cell}: drawn by tools/draw_schematic.py from {source}}} 0 -260 0 0 0.4 0.4 {{}}")

    pin_symbol = {"I": "ipin.sym", "O": "opin.sym", "B": "iopin.sym"}
    for index, port in enumerate(ports):
        lines.append(f"C {{{pin_symbol[directions[port]]}}} {-300} {index * 30} 0 0 "
                     f"{{name=p{index + 1} lab={port}}}")

    labels = 0
    row = 0
    column = 0
    current = None
    for item in groups + wire_loads(ports, groups):
        if item["label"] != current:
            if column:
                row += 1
                column = 0
            current = item["label"]
            if current:
                lines.append(f"T {{{current}}} 0 {row * ROW_PITCH - 70} 0 0 0.3 0.3 {{}}")
        x = column * COLUMN_PITCH
        y = row * ROW_PITCH
        symbol, _, pins = SYMBOLS[item["family"]]
        if item["family"] in ("nmos", "pmos"):
            attrs = f"name={item['name']} model={item['model']} l={item['l']} nfin={item['nfin']}"
        else:
            attrs = f"name={item['name']} value=\"{attribute(item['value'])}\""
        lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attrs}}}")
        for net, (dx, dy) in zip(item["nets"], pins):
            labels += 1
            flip = 1 if dx < 0 else 0
            lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {1 - flip} {{name=l{labels} lab={net}}}")
        if item["reason"]:
            lines.append(f"T {{{item['reason']}}} {x + 40} {y + 30} 0 0 0.2 0.2 {{layer=8}}")
        column += 1
        if column == COLUMNS:
            column = 0
            row += 1
    return "\n".join(lines) + "\n"


def symbol(cell, ports, directions):
    left = [p for p in ports if directions[p] == "I"]
    right = [p for p in ports if directions[p] != "I"]
    height = 20 * max(len(left), len(right), 1) + 20
    pin_dir = {"I": "in", "O": "out", "B": "inout"}
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}", f"B 4 -100 -20 100 {height - 20} {{}}"]

    # pins in port order, which sets the order of the subcircuit line
    for port in ports:
        side = left if directions[port] == "I" else right
        x = -120 if side is left else 120
        y = side.index(port) * 20
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} "
                     f"{{name={port} dir={pin_dir[directions[port]]}}}")
    for port in ports:
        side = left if directions[port] == "I" else right
        x, inner = (-120, -100) if side is left else (120, 100)
        y = side.index(port) * 20
        lines.append(f"L 4 {x} {y} {inner} {y} {{}}")
        text_x, flip = (inner + 5, 0) if side is left else (inner - 5, 1)
        lines.append(f"T {{{port}}} {text_x} {y - 5} 0 {flip} 0.15 0.15 {{}}")
    lines.append(f"T {{@symname}} -30 {height - 15} 0 0 0.2 0.2 {{}}")
    lines.append("T {@name} -30 -35 0 0 0.2 0.2 {}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("sources", nargs="+", type=pathlib.Path)
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("cells"))
    args = parser.parse_args(argv)
    for source in args.sources:
        try:
            cell, ports, directions, groups = parse(source.read_text())
        except SourceError as error:
            sys.exit(f"{source}: {error}")
        if cell != source.stem:
            sys.exit(f"{source}: .subckt {cell} does not match the file name")
        (args.out / f"{cell}.sch").write_text(schematic(cell, ports, directions, groups, source.as_posix()))
        (args.out / f"{cell}.sym").write_text(symbol(cell, ports, directions))


if __name__ == "__main__":
    main()

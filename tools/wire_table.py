#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# wire_table.py    doubled-wire figures against the nominal run
# ----------------------------------------------------------------------------
"""Writes the doubled-wire table of the README and the datasheet.

Each figure of a doubled-wire run is set beside the same row and corner of a
nominal run, with its shift and whether it still lies within the row's limit.
A run is a spec folder that signoff writes, and each figure is the last
"name = number" line of its bench's command log at that corner, so a corner
is read even where another corner of the same row gave no value.
"""

import argparse
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "mackerel_phase.limits.toml"
CORNERS = ("tt", "ss", "ff")


class TableError(ValueError):
    pass


def read_run(folder, limits):
    """Figures by (row, corner) from the command logs of a spec folder."""
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise TableError(f"{folder}: no such run")
    table = {}
    for row in limits["spec"]:
        bench, name = row["figure"].split(".", 1)
        for corner in row.get("corners", CORNERS):
            log = folder / bench / corner / "command.log"
            if not log.is_file():
                continue
            found = None
            for line in log.read_text().splitlines():
                words = line.split()
                if len(words) == 3 and words[0] == name and words[1] == "=":
                    try:
                        found = float(words[2])
                    except ValueError as error:
                        raise TableError(f"{log}: {line!r}") from error
            if found is not None:
                table[(row["name"], corner)] = found
    if not table:
        raise TableError(f"{folder}: no figures")
    return table


def within(value, row):
    """'yes' or 'no' against the row's bounds, 'stretch, yes' or 'stretch, no' for a stretch row."""
    inside = ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
    answer = "yes" if inside else "no"
    return f"stretch, {answer}" if row.get("stretch") else answer


def rows(limits, nominal, doubled):
    """One line a row and corner that the doubled run measured."""
    lines = []
    for row in limits["spec"]:
        for corner in CORNERS:
            key = (row["name"], corner)
            if key not in doubled:
                continue
            value = doubled[key]
            base = nominal.get(key)
            shift = "" if base is None else f"{value - base:+.4g}"
            lines.append(dict(row=row["name"], unit=row.get("unit", ""), corner=corner,
                              nominal="" if base is None else f"{base:.4g}", doubled=f"{value:.4g}",
                              shift=shift, meets=within(value, row)))
    if not lines:
        raise TableError("the doubled-wire runs hold no row of the specification")
    return lines


def missing(limits, doubled):
    """Rows of the specification, with the corners that no doubled-wire run measured."""
    left = []
    for row in limits["spec"]:
        corners = [corner for corner in row.get("corners", CORNERS) if (row["name"], corner) not in doubled]
        if len(corners) == len(row.get("corners", CORNERS)):
            left.append(row["name"])
        elif corners:
            left.append(f"{row['name']} at {' and '.join(corners)}")
    return left


def markdown(lines):
    text = ["| row | corner | nominal | doubled wires | shift | within limit |",
            "|---|---|---|---|---|---|"]
    for line in lines:
        unit = f" {line['unit']}" if line["unit"] else ""
        text.append(f"| {line['row']} | {line['corner']} | {line['nominal']}{unit if line['nominal'] else ''} "
                    f"| {line['doubled']}{unit} | {line['shift']} | {line['meets']} |")
    return "\n".join(text) + "\n"


def restructured(lines, left, note):
    """The same table as a list-table for the datasheet."""
    text = [f".. Written by tools/wire_table.py. {note}".rstrip(), "",
            ".. list-table::", "   :header-rows: 1", "   :widths: 24 10 18 18 14 16", ""]
    for cells in [("Row", "Corner", "Nominal", "Doubled wires", "Shift", "Within limit")] + [
            (line["row"], line["corner"], f"{line['nominal']} {line['unit']}".strip() if line["nominal"] else "",
             f"{line['doubled']} {line['unit']}".strip(), line["shift"], line["meets"]) for line in lines]:
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    if left:
        text += ["", f"Not measured with doubled wires: {', '.join(left)}."]
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--nominal", type=pathlib.Path, required=True, help="spec folder of the nominal run")
    parser.add_argument("--doubled", type=pathlib.Path, nargs="+", required=True,
                        help="spec folder of each doubled-wire run")
    parser.add_argument("--output", type=pathlib.Path, required=True)
    parser.add_argument("--note", default="", help="sentence naming the runs, written above the table")
    parser.add_argument("--rst", type=pathlib.Path, help="the same table as a list-table for the datasheet")
    args = parser.parse_args(argv)
    try:
        with open(LIMITS, "rb") as handle:
            limits = tomllib.load(handle)
        nominal = read_run(args.nominal, limits)
        doubled = {}
        for path in args.doubled:
            doubled.update(read_run(path, limits))
        lines = rows(limits, nominal, doubled)
    except (OSError, TableError) as error:
        print(f"wire_table: {error}", file=sys.stderr)
        return 1
    text = f"Written by tools/wire_table.py. {args.note}".rstrip() + "\n\n" + markdown(lines)
    left = missing(limits, doubled)
    if left:
        text += f"\nNot measured with doubled wires: {', '.join(left)}.\n"
    args.output.write_text(text)
    if args.rst:
        args.rst.write_text(restructured(lines, left, args.note))
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ----------------------------------------------------------------------------
# netlist.py    flattening and seeded threshold mismatch
# ----------------------------------------------------------------------------
"""Flat netlists with one delvtrand value on every transistor.

Every instance of a cell needs its own mismatch, so the hierarchy is expanded
before the offsets are written. Each offset is drawn from the seed and the
device's hierarchical name, so a block bench and the whole macro give the same
device the same offset.
"""

import math
import pathlib
import re
import zlib

import numpy

SIGMA_ONE_FIN = 0.025


class NetlistError(ValueError):
    pass


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(texts):
    """Subcircuit bodies by name: (ports, lines)."""
    table = {}
    for text in texts:
        current = None
        for line in _logical_lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise NetlistError(f"nested .subckt {words[1]}")
                current = (words[1], [w for w in words[2:] if "=" not in w], [])
            elif keyword == ".ends":
                if current is None:
                    raise NetlistError(".ends without .subckt")
                table[current[0]] = (current[1], current[2])
                current = None
            elif current is not None:
                current[2].append(line)
        if current is not None:
            raise NetlistError(f".subckt {current[0]} has no .ends")
    return table


def flatten(table, top, instance, nets):
    """Device lines of one instance of top, with its nets bound."""
    if top not in table:
        raise NetlistError(f"unknown subcircuit {top}")
    ports, body = table[top]
    if len(ports) != len(nets):
        raise NetlistError(f"{instance}: {top} has {len(ports)} ports, {len(nets)} given")
    binding = dict(zip(ports, nets))

    def net(name):
        if name in binding:
            return binding[name]
        if name in ("0", "gnd"):
            return name
        return f"{instance}.{name}"

    lines = []
    for line in body:
        words = line.split()
        name = words[0]
        kind = name[0].upper()
        path = f"{instance}.{name}".lower()
        if kind == "X":
            args = [w for w in words[1:] if "=" not in w]
            lines += flatten(table, args[-1], path, [net(n) for n in args[:-1]])
        elif kind == "N":
            nodes = [net(n) for n in words[1:5]]
            lines.append(" ".join([f"N{path}"] + nodes + words[5:]))
        elif kind in "RC":
            nodes = [net(n) for n in words[1:3]]
            lines.append(" ".join([f"{kind}{path}"] + nodes + words[3:]))
        else:
            raise NetlistError(f"{path}: unsupported element {name}")
    return lines


def offset(seed, path, fins):
    """Threshold offset of one device, in volts."""
    key = zlib.crc32(f"{seed}:{path.lower()}".encode())
    draw = numpy.random.default_rng(key).standard_normal()
    return SIGMA_ONE_FIN / math.sqrt(fins) * draw


def with_mismatch(lines, seed):
    """Adds delvtrand to every transistor line."""
    result = []
    for line in lines:
        if line[0].upper() == "N":
            found = re.search(r"\bnfin=(\d+)", line)
            if not found:
                raise NetlistError(f"transistor without nfin: {line}")
            value = offset(seed, line.split()[0][1:], int(found.group(1)))
            line = f"{line} delvtrand={value:.6e}"
        result.append(line)
    return result


def flat_instance(paths, top, instance, nets, seed=None):
    """A flat netlist of one instance from the given netlist files."""
    table = read_subcircuits(pathlib.Path(p).read_text() for p in paths)
    lines = flatten(table, top, instance, nets)
    if seed is not None:
        lines = with_mismatch(lines, seed)
    return "\n".join(lines) + "\n"

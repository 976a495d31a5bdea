#!/usr/bin/env python3
"""Extracted coupling capacitance between the data pad and the reference node of data_rx."""

import os
import re
import sys
from pathlib import Path

CELL = "data_rx"
NETS = ("pad", "n3")
WIRED = ("pad", "n3", "tail", "boost", "di_p", "di_n", "sa_p", "sa_n")
SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class CouplingError(Exception):
    pass


def value(text):
    """A SPICE number in farads: 7.087e-17, 0.07f or 70a."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnuma]?)f?", text.lower())
    if not found:
        raise CouplingError(f"not a capacitance: {text}")
    return float(found.group(1)) * SUFFIXES[found.group(2)]


def cell_lines(text, cell):
    """The element lines of one subcircuit, continuation lines joined."""
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and inside and lines:
            lines[-1] += " " + line[1:].strip()
            continue
        words = line.lower().split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return lines
        elif inside and line and not line.startswith("*"):
            lines.append(line)
    raise CouplingError(f"no complete subcircuit {cell}")


def capacitors(text, cell):
    """Each extracted capacitor of the cell as (net, net, farads)."""
    found = []
    for line in cell_lines(text, cell):
        if line[0] not in "cC":
            continue
        words = line.split()
        if len(words) < 4:
            raise CouplingError(f"short capacitor line: {line}")
        found.append((words[1].lower(), words[2].lower(), value(words[3])))
    if not found:
        raise CouplingError(f"{cell} has no capacitor, so it is not an extracted netlist")
    return found


def coupling(text, cell=CELL, nets=NETS):
    """Sum of the capacitors joining the two nets, in farads."""
    return sum(farads for a, b, farads in capacitors(text, cell) if {a, b} == set(nets))


def wiring(text, net, cell=CELL):
    """Sum of every extracted capacitor on one net, in farads."""
    net = net.lower()
    touching = [farads for a, b, farads in capacitors(text, cell) if net in (a, b) and a != b]
    if not touching:
        raise CouplingError(f"{cell} has no extracted capacitor on {net}")
    return sum(touching)


def main():
    try:
        name = os.environ.get("SIGNOFF_NETLIST")
        if not name:
            raise CouplingError("SIGNOFF_NETLIST is not set")
        path = Path(name)
        if not path.is_file():
            raise CouplingError(f"no netlist {path}")
        text = path.read_text()
        farads = coupling(text)
        wired = {net: wiring(text, net) for net in WIRED}
    except CouplingError as error:
        print(f"slice_coupling: {error}", file=sys.stderr)
        return 1
    print(f"reading {name}: {CELL} extracted, {NETS[0]} to {NETS[1]} and each net's wiring")
    print(f"pad_n3_ff = {farads * 1e15:.4f}")
    for net, total in wired.items():
        print(f"{net}_wiring_ff = {total * 1e15:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

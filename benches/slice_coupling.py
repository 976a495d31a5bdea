#!/usr/bin/env python3
"""Extracted coupling capacitance between the data pad and the reference node of data_rx."""

import os
import re
import sys
from pathlib import Path

CELL = "data_rx"
NETS = ("pad", "n3")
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


def coupling(text, cell=CELL, nets=NETS):
    """Sum of the capacitors joining the two nets, in farads."""
    capacitors = [line.split() for line in cell_lines(text, cell) if line[0] in "cC"]
    if not capacitors:
        raise CouplingError(f"{cell} has no capacitor, so it is not an extracted netlist")
    total = 0.0
    for words in capacitors:
        if len(words) < 4:
            raise CouplingError(f"short capacitor line: {' '.join(words)}")
        if {words[1].lower(), words[2].lower()} == set(nets):
            total += value(words[3])
    return total


def main():
    try:
        name = os.environ.get("SIGNOFF_NETLIST")
        if not name:
            raise CouplingError("SIGNOFF_NETLIST is not set")
        path = Path(name)
        if not path.is_file():
            raise CouplingError(f"no netlist {path}")
        farads = coupling(path.read_text())
    except CouplingError as error:
        print(f"slice_coupling: {error}", file=sys.stderr)
        return 1
    print(f"reading {name}: {CELL} extracted, {NETS[0]} to {NETS[1]}")
    print(f"pad_n3_ff = {farads * 1e15:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

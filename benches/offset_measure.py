#!/usr/bin/env python3
# Sense flip-flop offset from a stepped sweep

import math
import os
import sys

TABLE = "offset_cycles.txt"
COLUMNS = ("tsae", "vin", "vq", "supply")
MIN_CYCLES = 20
MAX_STEP_MV = 1.0
MAX_BAND_MV = 2.5


class SweepError(Exception):
    pass


def read_table(path):
    """Return the cycle table as a dict of float lists, one per column."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise SweepError(f"cannot read {path}: {error.strerror}")
    if not lines:
        raise SweepError(f"{path} is empty")

    header = lines[0]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise SweepError(f"{path} lacks columns {', '.join(missing)}")

    table = {name: [] for name in COLUMNS}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise SweepError(f"{path} line {number} has {len(fields)} fields, not {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SweepError(f"{path} line {number} is not numeric")
        if not all(math.isfinite(value) for value in values):
            raise SweepError(f"{path} line {number} is not finite")
        for name in COLUMNS:
            table[name].append(values[header.index(name)])

    if len(table["vin"]) < MIN_CYCLES:
        raise SweepError(f"{path} has {len(table['vin'])} cycles, fewer than {MIN_CYCLES}")
    return table


def decisions(table):
    """Turn the held q of every cycle into a bit."""
    bits = []
    for cycle, (q, supply) in enumerate(zip(table["vq"], table["supply"])):
        if supply <= 0:
            raise SweepError(f"cycle {cycle}: supply {supply} V")
        if q > 0.8 * supply:
            bits.append(1)
        elif q < 0.2 * supply:
            bits.append(0)
        else:
            raise SweepError(f"cycle {cycle}: q at {q:.3f} V is neither 0 nor 1")
    return bits


def check_timing(table):
    """Sense-enable edges must come once a period, so no sample was left stale."""
    times = table["tsae"]
    gaps = [later - earlier for earlier, later in zip(times, times[1:])]
    period = sorted(gaps)[len(gaps) // 2]
    if period <= 0 or any(abs(gap - period) > 0.01 * period for gap in gaps):
        raise SweepError("sense-enable edges are not evenly spaced")


def find_offset(inputs_mv, bits):
    """Return the input in mV halfway across the band where the decisions turn from 0 to 1."""
    if len(inputs_mv) != len(bits):
        raise SweepError("inputs and decisions differ in length")
    steps = [later - earlier for earlier, later in zip(inputs_mv, inputs_mv[1:])]
    if any(step <= 0 for step in steps):
        raise SweepError("the input does not rise every cycle")
    if max(steps) > MAX_STEP_MV:
        raise SweepError(f"input step of {max(steps):.3f} mV is coarser than {MAX_STEP_MV} mV")

    changes = [index for index in range(1, len(bits)) if bits[index] != bits[index - 1]]
    if bits[0] != 0 or bits[-1] != 1:
        raise SweepError("the sweep does not run from 0 to 1, so the offset is outside it")
    # A decision near the offset can go back once or twice, because the previous bit's kickback
    # leaves a little of it on N2 and N3. Take the middle of such a narrow band, and refuse a wide one.
    first = 0.5 * (inputs_mv[changes[0] - 1] + inputs_mv[changes[0]])
    last = 0.5 * (inputs_mv[changes[-1] - 1] + inputs_mv[changes[-1]])
    if last - first > MAX_BAND_MV:
        raise SweepError(f"the decisions change {len(changes)} times over {last - first:.2f} mV")
    return 0.5 * (first + last)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("offset_measure: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    path = os.path.join(folder, TABLE)
    try:
        print(f"offset_measure: reading {path}")
        table = read_table(path)
        check_timing(table)
        inputs_mv = [value * 1e3 for value in table["vin"]]
        bits = decisions(table)
        print(f"offset_measure: {len(bits)} cycles from {inputs_mv[0]:.2f} mV to {inputs_mv[-1]:.2f} mV")
        offset = find_offset(inputs_mv, bits)
    except SweepError as error:
        print(f"offset_measure: {error}", file=sys.stderr)
        return 1
    print(f"offset_mv = {offset:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

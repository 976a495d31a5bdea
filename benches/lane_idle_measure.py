#!/usr/bin/env python3
"""Clock edges and idle levels over the lane_idle bench's clock stops."""

import math
import os
import sys
from pathlib import Path

COLUMNS = {
    "fclk": "fclk",
    "ck": "xlanerx.ck",
    "pc": "xlanerx.pc",
    "sae": "xlanerx.sae",
}

# A stop is a gap in the forwarded clock longer than this
GAP = 100e-9
# The last pad edge reaches ck well within this
SETTLE = 1e-9
# The reset is the one low gap longer than this
RESET_GAP = 500e-9


class MeasureError(Exception):
    pass


def read_waveforms(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: first line is not a header of vector names")
    missing = [name for name in COLUMNS.values() if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column for {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    data = {"time": [row[0] for row in rows]}
    for key, name in COLUMNS.items():
        index = header.index(name)
        data[key] = [row[index] for row in rows]
    if any(not math.isfinite(value) for values in data.values() for value in values):
        raise MeasureError(f"{path}: a sample is not finite")
    return data


def crossings(time, values, level):
    """Interpolated times and directions (+1 rising, -1 falling) where values cross level."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if before < 0 <= after or before >= 0 > after:
            share = before / (before - after)
            found.append((time[index - 1] + share * (time[index] - time[index - 1]),
                          1 if after >= 0 else -1))
    return found


def value_at(time, values, instant):
    """Linear interpolation of values at instant."""
    for index in range(1, len(time)):
        if time[index] >= instant:
            span = time[index] - time[index - 1]
            share = 0.0 if span == 0 else (instant - time[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise MeasureError(f"instant {instant:.4e} s lies past the waveform")


def stops(data, vddtx):
    """The stop high, the stop low and the reset, each as (start, end), from gaps in fclk."""
    time = data["time"]
    edges = [instant for instant, _ in crossings(time, data["fclk"], vddtx / 2)]
    if not edges:
        raise MeasureError("the forwarded clock never toggled")
    high, low, reset = [], [], []
    for start, end in zip(edges, edges[1:]):
        if end - start < GAP:
            continue
        level = value_at(time, data["fclk"], (start + end) / 2)
        if level > vddtx / 2:
            high.append((start, end))
        elif end - start > RESET_GAP:
            reset.append((start, end))
        else:
            low.append((start, end))
    found = {"stop_high": high, "stop_low": low, "reset": reset}
    for name, gaps in found.items():
        if len(gaps) != 1:
            raise MeasureError(f"{len(gaps)} gaps of the forwarded clock look like the {name}, expected 1")
    return {name: gaps[0] for name, gaps in found.items()}


def measure(data, vdd, vddtx):
    """ck edges after the timeout in each stop, the timeout, and the idle levels at each stop's end."""
    time = data["time"]
    ck_edges = crossings(time, data["ck"], vdd / 2)
    figures = {}
    wrong = 0
    for name, (start, end) in stops(data, vddtx).items():
        inside = [(instant, direction) for instant, direction in ck_edges
                  if start + SETTLE <= instant < end]
        if name == "stop_high":
            if not inside or inside[0][1] > 0:
                raise MeasureError("ck never fell while the clock was stopped high")
            figures["timeout_ns"] = 1e9 * (inside[0][0] - start)
            inside = inside[1:]
        figures[f"{name}_edges"] = len(inside)

        # Idle state just before the clock starts again
        instant = end - SETTLE
        ck = value_at(time, data["ck"], instant)
        pc = value_at(time, data["pc"], instant)
        sae = value_at(time, data["sae"], instant)
        if ck > 0.2 * vdd or pc < 0.8 * vdd or sae > 0.2 * vdd:
            wrong += 1
    figures["stops_wrong"] = wrong
    return figures


def supply(name):
    text = os.environ.get(name)
    if text is None:
        raise MeasureError(f"{name} is not set")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"{name} is not a number: {text}") from None


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        figures = measure(read_waveforms(Path(folder) / "idle.dat"),
                          supply("SIGNOFF_VDD"), supply("SIGNOFF_VDDTX"))
    except MeasureError as error:
        print(f"lane_idle_measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if name == "timeout_ns" else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

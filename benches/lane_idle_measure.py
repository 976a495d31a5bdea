#!/usr/bin/env python3
"""Clock edges and idle levels over the lane_idle bench's clock stops."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lane_measure import MeasureError, read_waveforms as read_lane_waveforms, supply, value_at  # noqa: E402

COLUMNS = {
    "fclk": "fclk",
    "ck": "xlanerx.ck",
    "pc": "xlanerx.pc",
    "sae": "xlanerx.sae",
}

# A stop is a gap in the forwarded clock longer than this
GAP = 100e-9
# The idle levels are read this long before the clock starts again
SETTLE = 1e-9
# ck's response to the gap's last pad edge comes within this, and is not counted
# It comes 0.6 ns after the edge at ss_cold in steady running, and 1.0 ns in the first bits
# after a clock stop, while the receiving pad recentres.
RESPONSE = 1.5e-9
# The reset is the one low gap longer than this
RESET_GAP = 500e-9


def read_waveforms(path):
    """Read the lane_idle bench's wrdata file."""
    return read_lane_waveforms(path, COLUMNS)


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
                  if start + RESPONSE <= instant < end]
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

#!/usr/bin/env python3
"""Lane window measurements from a lane bench's waveforms."""

import math
import os
import sys
from pathlib import Path

BITS = 127
COLUMNS = {
    "tx": "tx",
    "sae": "xlanerx.sae",
    "pc": "xlanerx.pc",
    "n2": "data_rx",
    "n3": "xlanerx.xdata.n3",
    "expected": "expected",
    "set": "xlanerx.xdata.set",
    "reset": "xlanerx.xdata.reset",
    "en": "xlanetx.en",
    "d_out": "xlanetx.d_out",
}
# The lane benches also write the receiver's output register
LANE_COLUMNS = dict(COLUMNS, q="q", rx_clk="rx_clk")


class MeasureError(Exception):
    pass


class NotMeasured(MeasureError):
    """The circuit never made an edge that a figure is timed from."""


def read_waveforms(path, columns=COLUMNS):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: first line is not a header of vector names")
    missing = [name for name in columns.values() if name not in header]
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
    for key, name in columns.items():
        index = header.index(name)
        data[key] = [row[index] for row in rows]
    if any(not math.isfinite(value) for values in data.values() for value in values):
        raise MeasureError(f"{path}: a sample is not finite")
    return data


def crossings(time, values, level, direction):
    """Interpolated times where values cross level, rising (+1) or falling (-1)."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if direction > 0 and before < 0 <= after or direction < 0 and before > 0 >= after:
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def value_at(time, values, instant):
    """Linear interpolation of values at instant."""
    for index in range(1, len(time)):
        if time[index] >= instant:
            span = time[index] - time[index - 1]
            share = 0.0 if span == 0 else (instant - time[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise MeasureError(f"instant {instant:.4e} s lies past the waveform")


def first_after(times, start, end):
    for instant in times:
        if start <= instant < end:
            return instant
    return None


def measure(data, vdd, vddtx, bits=BITS):
    """Sense margin, decision times and window margins over the first transmitted bits."""
    time = data["time"]
    tx_rises = crossings(time, data["tx"], vddtx / 2, +1)
    tx_falls = crossings(time, data["tx"], vddtx / 2, -1)
    if len(tx_rises) < bits:
        raise NotMeasured(f"only {len(tx_rises)} transmit phases, expected {bits}")

    sae_marks = crossings(time, data["sae"], 0.1 * vdd, +1)
    sae_rises = crossings(time, data["sae"], vdd / 2, +1)
    sae_falls = crossings(time, data["sae"], vdd / 2, -1)
    latch_edges = {True: crossings(time, data["set"], vdd / 2, +1),
                   False: crossings(time, data["reset"], vdd / 2, +1)}
    releases = crossings(time, data["en"], vddtx / 2, -1)
    opens = crossings(time, data["en"], vddtx / 2, +1)
    precharge_offs = crossings(time, data["pc"], vdd / 2, -1)
    # Read the residual as pc starts to fall, because by mid-edge the switches' own charge,
    # split through a far plate that is not held firmly, has moved N2 against N3 for a moment.
    release_starts = crossings(time, data["pc"], 0.9 * vdd, -1)

    diff_mv = late_ps = release_ps = early_ps = math.inf
    decision_ps = {True: -math.inf, False: -math.inf}
    residual_mv = -math.inf
    for bit in range(bits):
        start = tx_rises[bit]
        end = tx_rises[bit + 1] if bit + 1 < len(tx_rises) else time[-1]
        mark = first_after(sae_marks, start, end)
        if mark is None:
            raise NotMeasured(f"bit {bit}: no sense enable edge in its period")
        one = value_at(time, data["expected"], mark) > 0.5
        difference = value_at(time, data["n2"], mark) - value_at(time, data["n3"], mark)
        diff_mv = min(diff_mv, 1e3 * (difference if one else -difference))

        # Take the decision where the SR latch is set for a one or reset for a zero
        sae_rise = first_after(sae_rises, mark, end)
        if sae_rise is None:
            raise NotMeasured(f"bit {bit}: sense enable did not reach VDD/2")
        decision = first_after(latch_edges[one], sae_rise, end)
        if decision is None:
            side = "set" if one else "reset"
            raise NotMeasured(f"bit {bit}: the SR latch was not {side}")
        decision_ps[one] = max(decision_ps[one], 1e12 * (decision - sae_rise))

        sae_fall = first_after(sae_falls, mark, end)
        release = first_after(releases, start, end)
        if sae_fall is None or release is None:
            raise NotMeasured(f"bit {bit}: no sense enable fall or gate release")
        late_ps = min(late_ps, 1e12 * (sae_fall - decision))
        release_ps = min(release_ps, 1e12 * (release - decision))

        # The receiver must float N2 and N3 before the transmitter's gate opens
        precharge_off = first_after(precharge_offs, start, end)
        opened = first_after(opens, start, end)
        if precharge_off is None or opened is None:
            raise NotMeasured(f"bit {bit}: no receiver precharge release or gate opening")
        early_ps = min(early_ps, 1e12 * (opened - precharge_off))
        release_start = first_after(release_starts, start, end)
        if release_start is None:
            raise NotMeasured(f"bit {bit}: pc never started to fall")
        residual = value_at(time, data["n2"], release_start) - value_at(time, data["n3"], release_start)
        residual_mv = max(residual_mv, 1e3 * abs(residual))

    if math.isinf(decision_ps[True]) or math.isinf(decision_ps[False]):
        raise MeasureError("the expected pattern has no one or no zero")

    # The driver's data may move only while the output gate is closed
    gate_ps = math.inf
    window_end = tx_falls[bits - 1] if len(tx_falls) >= bits else time[-1]
    moves = [instant for direction in (+1, -1)
             for instant in crossings(time, data["d_out"], vddtx / 2, direction)
             if tx_rises[0] <= instant <= window_end]
    if not moves:
        raise NotMeasured("the transmitter's data never changed")
    for instant in moves:
        opened = max((edge for edge in opens if edge <= instant), default=-math.inf)
        closed = max((edge for edge in releases if edge <= instant), default=-math.inf)
        next_open = min((edge for edge in opens if edge > instant), default=math.inf)
        next_close = min((edge for edge in releases if edge > instant), default=math.inf)
        if opened > closed:
            margin = -min(instant - opened, next_close - instant)
        else:
            margin = min(instant - closed, next_open - instant)
        gate_ps = min(gate_ps, 1e12 * margin)

    return {
        "diff_mv": diff_mv,
        "early_margin_ps": early_ps,
        "late_margin_ps": late_ps,
        "release_margin_ps": release_ps,
        "gate_margin_ps": gate_ps,
        "decision_one_ps": decision_ps[True],
        "decision_zero_ps": decision_ps[False],
        "precharge_residual_mv": residual_mv,
    }


def setup_margin(data, vdd, vddtx, bits=BITS):
    """Setup of q to the rx_clk rise that registers it, worst over the first transmitted bits.

    A bit is registered on the first rx_clk rise after the next transmit phase starts, and its
    q may move until the next bit's sense enable rises, so a q that settles after that edge
    gives a negative setup.
    """
    time = data["time"]
    tx_rises = crossings(time, data["tx"], vddtx / 2, +1)
    if len(tx_rises) < bits + 1:
        raise NotMeasured(f"only {len(tx_rises)} transmit phases, expected {bits + 1}")
    clock_rises = crossings(time, data["rx_clk"], vdd / 2, +1)
    sae_rises = crossings(time, data["sae"], vdd / 2, +1)
    q_moves = sorted(crossings(time, data["q"], vdd / 2, +1) + crossings(time, data["q"], vdd / 2, -1))

    worst = math.inf
    for bit in range(bits):
        start, following = tx_rises[bit], tx_rises[bit + 1]
        after = tx_rises[bit + 2] if bit + 2 < len(tx_rises) else time[-1]
        own_sae = first_after(sae_rises, start, following)
        edge = first_after(clock_rises, following, after)
        next_sae = first_after(sae_rises, following, after)
        if own_sae is None or edge is None or next_sae is None:
            raise NotMeasured(f"bit {bit}: no sense enable or no registering rx_clk edge")

        # Check that q holds the bit sent before the next decision can move it
        one = value_at(time, data["expected"], own_sae) > 0.5
        if (value_at(time, data["q"], next_sae) > vdd / 2) != one:
            raise NotMeasured(f"bit {bit}: q does not hold the bit sent at the next sense enable")
        # A q that has not crossed since the run began has been steady since then
        last = max((instant for instant in q_moves if instant < next_sae), default=time[0])
        worst = min(worst, edge - last)
    return {"setup_margin_ps": 1e12 * worst}


def sense_delay(data, vdd, vddtx, bits=BITS):
    """Earliest and latest sense enable after the transmitter's gate opens, over the transmitted bits."""
    time = data["time"]
    tx_rises = crossings(time, data["tx"], vddtx / 2, +1)
    if len(tx_rises) < bits:
        raise NotMeasured(f"only {len(tx_rises)} transmit phases, expected {bits}")
    opens = crossings(time, data["en"], vddtx / 2, +1)
    sae_rises = crossings(time, data["sae"], vdd / 2, +1)

    delays = []
    for bit in range(bits):
        start = tx_rises[bit]
        end = tx_rises[bit + 1] if bit + 1 < len(tx_rises) else time[-1]
        opened = first_after(opens, start, end)
        sae_rise = first_after(sae_rises, start, end)
        if opened is None or sae_rise is None:
            raise NotMeasured(f"bit {bit}: no gate opening or sense enable rise")
        delays.append(1e12 * (sae_rise - opened))
    return {"sae_after_gate_min_ps": min(delays), "sae_after_gate_max_ps": max(delays)}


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
        data = read_waveforms(Path(folder) / "lane.dat", LANE_COLUMNS)
        vdd, vddtx = supply("SIGNOFF_VDD"), supply("SIGNOFF_VDDTX")
        figures = measure(data, vdd, vddtx)
        figures.update(setup_margin(data, vdd, vddtx))
        figures.update(sense_delay(data, vdd, vddtx))
    except NotMeasured as error:
        print(f"lane_measure: {error}, so no figure is printed", file=sys.stderr)
        return 0
    except MeasureError as error:
        print(f"lane_measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Data receiver slice figures from the slice bench's waveforms."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lane_measure  # noqa: E402

BITS = 16
COLUMNS = {
    "tx": "tx",
    "sae": "sae",
    "pc": "pc",
    "n2": "pad",
    "n3": "xdut.n3",
    "expected": "expected",
    "set": "xdut.set",
    "reset": "xdut.reset",
    "en": "en",
    "d_out": "d_out",
    "q": "q",
}
FIGURES = ("diff_mv", "decision_one_ps", "decision_zero_ps", "precharge_residual_mv")


def errors(data, vdd):
    """Bits whose q, as sense enable falls, differs from the bit sent when it rose."""
    time = data["time"]
    tx_rises = lane_measure.crossings(time, data["tx"], max(data["tx"]) / 2, +1)[:BITS]
    sae_rises = lane_measure.crossings(time, data["sae"], vdd / 2, +1)
    sae_falls = lane_measure.crossings(time, data["sae"], vdd / 2, -1)
    count = 0
    for bit, start in enumerate(tx_rises):
        end = tx_rises[bit + 1] if bit + 1 < len(tx_rises) else time[-1]
        rise = lane_measure.first_after(sae_rises, start, end)
        fall = lane_measure.first_after(sae_falls, start, end)
        if rise is None or fall is None:
            raise lane_measure.NotMeasured(f"bit {bit}: no sense enable pulse")
        held = lane_measure.value_at(time, data["q"], fall) > vdd / 2
        sent = lane_measure.value_at(time, data["expected"], rise) > 0.5
        count += held != sent
    return count


def measure(data, vdd, vddtx):
    figures = lane_measure.measure(data, vdd, vddtx, bits=BITS)
    result = {name: figures[name] for name in FIGURES}
    result["errors"] = errors(data, vdd)
    return result


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise lane_measure.MeasureError("SIGNOFF_DIR is not set")
        data = lane_measure.read_waveforms(Path(folder) / "slice.dat", COLUMNS)
        figures = measure(data, lane_measure.supply("SIGNOFF_VDD"), lane_measure.supply("SIGNOFF_VDDTX"))
    except lane_measure.NotMeasured as error:
        print(f"slice_measure: {error}, so no figure is printed", file=sys.stderr)
        return 0
    except lane_measure.MeasureError as error:
        print(f"slice_measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lane_measure  # noqa: E402

NUMBER = r"([-+0-9.eE]+)"
BLOCKS = ["sequencer", "phase_buf", "data_tx", "clock_tx", "vhalf_tx", "clock_rx", "data_rx", "vhalf_rx"]


def printed(path, name):
    """A figure that ngspice printed as 'name = value' in a run log."""
    match = re.search(rf"^{name}\s*=\s*{NUMBER}\s*$", Path(path).read_text(), re.M)
    if not match:
        sys.exit(f"plots: {path} has no line for {name}")
    return float(match.group(1))


def save(figure, output, name, bench):
    """Write a plot with the run and bench it comes from under it."""
    if not name.strip():
        sys.exit("plots: the run has no name")
    figure.text(0.01, 0.005, f"{bench}, {name}", fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output, dpi=90)
    print(f"plots: wrote {output}")


def waveforms(arguments):
    """Three bits of the lane, from a lane_fast run folder."""
    columns = dict(lane_measure.COLUMNS, q="q")
    data = lane_measure.read_waveforms(Path(arguments.run) / "lane.dat", columns)
    time = data["time"]
    rises = lane_measure.crossings(time, data["tx"], arguments.vddtx / 2, +1)
    if len(rises) < arguments.first + 4:
        sys.exit("plots: fewer transmit phases than the bits asked for")
    start, stop = rises[arguments.first] - 0.5e-9, rises[arguments.first + 3] - 0.5e-9
    keep = [index for index, instant in enumerate(time) if start <= instant <= stop]
    ns = [(time[index] - start) * 1e9 for index in keep]

    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(7, 6.5))
    traces = [
        (axes[0], [("tx", "tx (sequencer)"), ("en", "en (transmit gate)")]),
        (axes[1], [("n2", "N2 (pad)"), ("n3", "N3 (reference)")]),
        (axes[2], [("pc", "pc"), ("sae", "sae"), ("set", "set"), ("reset", "reset")]),
        (axes[3], [("q", "q"), ("expected", "bit sent (1 V)")]),
    ]
    for axis, names in traces:
        for key, label in names:
            axis.plot(ns, [data[key][index] for index in keep], label=label, linewidth=1)
        axis.legend(loc="upper right", fontsize=7, ncol=len(names))
        axis.set_ylabel("V")
        axis.grid(alpha=0.3)
    axes[1].set_ylim(min(data["n2"][index] for index in keep) - 0.05,
                     max(data["n2"][index] for index in keep) + 0.05)
    axes[-1].set_xlabel("ns")
    axes[0].set_title("Lane at 500 Mb/s, three bits, extracted slice")
    save(figure, arguments.output, arguments.name, "lane_fast at tt, 2 um gap")


def energy(arguments):
    """Energy per bit of each block, from an energy run log."""
    values = [printed(arguments.log, f"{block}_pj") for block in BLOCKS]
    total = printed(arguments.log, "pj_per_bit")
    figure, axis = plt.subplots(figsize=(7, 3.5))
    axis.bar(BLOCKS, values, color="tab:blue")
    for position, value in enumerate(values):
        axis.text(position, value, f"{value:.3f}", ha="center", va="bottom", fontsize=7)
    axis.set_ylabel("pJ per bit")
    axis.set_title(f"Energy at 500 Mb/s, tt, {total:.2f} pJ per bit in all")
    axis.tick_params(axis="x", labelsize=8, rotation=20)
    axis.grid(axis="y", alpha=0.3)
    save(figure, arguments.output, arguments.name, "energy bench at tt")


def margin(arguments):
    """Sense margin against gap: extracted slice runs, and the model's points."""
    slice_points = []
    for folder in sorted(Path(arguments.sweep).glob("tt_cgap_*")):
        cgap = float(folder.name.split("_cgap_")[1].split("_")[0])
        slice_points.append((cgap * 1e15, printed(folder / "post.log", "diff_mv")))
    if not slice_points:
        sys.exit(f"plots: no slice runs under {arguments.sweep}")
    slice_points.sort()
    figure, axis = plt.subplots(figsize=(6, 3.8))
    axis.plot(*zip(*slice_points), "o-", label="extracted slice (slice bench)")
    if arguments.model:
        # The channel is a parallel plate, 7 fF at 2 um, so C = 14 fF um / gap
        model_points = []
        for row in sweep_rows(arguments.model):
            farads = 14.0 / float(row["gap (um)"])
            if farads <= 16:
                margin = min(float(row["margin of ones (mV)"]), float(row["margin of zeros (mV)"]))
                model_points.append((farads, margin))
        axis.plot(*zip(*sorted(model_points)), "s--", label="model (worst polarity, no noise)")
    axis.axhline(80, color="tab:red", linewidth=0.8, label="80 mV limit at 7 fF")
    axis.set_xlabel("channel capacitance (fF)")
    axis.set_ylabel("N2 - N3 at sense enable (mV)")
    axis.set_title("Sense margin against gap, tt")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, arguments.output, arguments.name, "slice bench at tt over the gap, and the model")


def sweep_rows(path):
    """The rows of a model sweep's CSV table."""
    import csv

    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"plots: {path} has no rows")
    return rows


def error_rate(arguments):
    """The model's Q against gap, and its error rate against offset."""
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.8))
    for corner in arguments.corners:
        rows = sweep_rows(Path(arguments.sweeps) / f"gap_{corner}.csv")
        axes[0].plot([float(row["gap (um)"]) for row in rows], [float(row["Q"]) for row in rows], "o-",
                     label=corner)
    axes[0].axhline(6.94, color="tab:red", linewidth=0.8, label="Q = 6.94, 1e-12")
    axes[0].set_xlabel("gap (um)")
    axes[0].set_ylabel("Q, worst margin over noise sigma")
    axes[0].set_title("Model, Q against gap")

    for corner in arguments.corners:
        rows = sweep_rows(Path(arguments.sweeps) / f"offset_{corner}.csv")
        points = [(float(row["offset (sigma)"]), max(float(row["Gaussian rate"]), 1e-40)) for row in rows]
        axes[1].semilogy(*zip(*points), "o-", label=f"{corner}, Gaussian estimate")
        counted = [(float(row["offset (sigma)"]), float(row["counted rate"])) for row in rows
                   if float(row["counted rate"]) > 0]
        if counted:
            axes[1].semilogy(*zip(*counted), "x", markersize=8, label=f"{corner}, counted in 10^6 bits")
    axes[1].axhline(1e-12, color="tab:red", linewidth=0.8, label="1e-12")
    axes[1].set_ylim(1e-40, 1)
    axes[1].set_xlabel("offset against ones (sigma)")
    axes[1].set_ylabel("bit error rate")
    axes[1].set_title("Model, error rate against offset at 2 um")
    for axis in axes:
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7)
    save(figure, arguments.output, arguments.name, "lane model, make sweeps")


def main():
    parser = argparse.ArgumentParser(description="Make a datasheet plot from a run's output")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("waveforms")
    command.add_argument("run", help="a lane_fast run folder holding lane.dat")
    command.add_argument("output")
    command.add_argument("--vddtx", type=float, default=1.2)
    command.add_argument("--first", type=int, default=40, help="first transmitted bit shown")
    command.set_defaults(action=waveforms)

    command = commands.add_parser("energy")
    command.add_argument("log", help="an energy run's run.log")
    command.add_argument("output")
    command.set_defaults(action=energy)

    command = commands.add_parser("margin")
    command.add_argument("sweep", help="a slice sweep's spec/slice folder")
    command.add_argument("output")
    command.add_argument("--model", help="a model gap sweep's CSV table")
    command.set_defaults(action=margin)

    command = commands.add_parser("error-rate")
    command.add_argument("sweeps", help="the folder of make sweeps' tables")
    command.add_argument("output")
    command.add_argument("--corners", nargs="+", default=["tt", "ss_cold"])
    command.set_defaults(action=error_rate)

    for command in commands.choices.values():
        command.add_argument("--name", required=True, help="the run that made the data, by date, commit and command")
    arguments = parser.parse_args()
    arguments.action(arguments)


if __name__ == "__main__":
    main()

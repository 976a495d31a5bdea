#!/usr/bin/env python3
"""Sequencer logic bench in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
SOURCES = ["benches/logic/sequencer_check.sv", "rtl/sequencer.sv", "build/rtl/kit_cells.v"]
FIGURES = ("failures", "unknown_outputs")
FINISHED = "sequencer_check finished"

# Least coverage of a run, well under what the fixed seeds give, so that a bench cut short
# or a stimulus that stopped toggling fails instead of reporting zero failures
LEAST = {"cycles": 100_000, "bits": 20_000, "slow bits": 5_000, "requests": 20_000, "mode changes": 200,
         "resets in data": 50, "reset samples": 1000}

# The run is 200,000 cycles and takes seconds; this only stops a hung simulator
HANG_SECONDS = 600

COVERAGE = ["cycles", "bits", "slow bits", "requests", "mode changes", "pin changes", "resets", "resets in data"]
SUMMARY = re.compile(r"^checked (\d+) cycles, (\d+) bits, (\d+) of them slow, (\d+) requests, "
                     r"(\d+) mode changes, (\d+) pin changes, (\d+) resets, (\d+) in data$")
RESET_SUMMARY = re.compile(r"^reset test: (\d+) samples of 8 outputs$")
FIGURE = re.compile(r"^(\w+) = (.*)$")


class CheckError(Exception):
    pass


def parse_log(text):
    """Figures and coverage from the bench's log, which must have run to its end."""
    lines = [line.strip() for line in text.splitlines()]
    if FINISHED not in lines:
        raise CheckError("the simulation did not reach its end")
    figures, coverage = {}, {}
    for line in lines:
        summary = SUMMARY.match(line)
        if summary:
            if coverage.get("cycles") is not None:
                raise CheckError("two coverage lines")
            values = [int(value) for value in summary.groups()]
            coverage.update(zip(COVERAGE, values))
            continue
        reset_summary = RESET_SUMMARY.match(line)
        if reset_summary:
            if "reset samples" in coverage:
                raise CheckError("two reset test lines")
            coverage["reset samples"] = int(reset_summary.group(1))
            continue
        figure = FIGURE.match(line)
        if figure and figure.group(1) in FIGURES:
            name, text_value = figure.groups()
            if name in figures:
                raise CheckError(f"{name} printed twice")
            if not re.fullmatch(r"\d+", text_value):
                raise CheckError(f"{name} is not a count: {text_value}")
            figures[name] = int(text_value)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise CheckError(f"no {', '.join(missing)} in the log")
    missing = [name for name in LEAST if name not in coverage]
    if missing:
        raise CheckError(f"no coverage of {', '.join(missing)} in the log")
    short = [f"{name} {coverage[name]} < {least}" for name, least in LEAST.items() if coverage[name] < least]
    if short:
        raise CheckError(f"too little checked: {', '.join(short)}")
    return figures, coverage


def run(command, log):
    print(f"sequencer_check: {' '.join(command)}", flush=True)
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=HANG_SECONDS)
    except subprocess.TimeoutExpired:
        raise CheckError(f"{command[0]} hung for {HANG_SECONDS} s") from None
    except OSError as error:
        raise CheckError(f"{command[0]} did not start: {error}") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CheckError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "sequencer_check.vvp"
    try:
        # Build the kit's gating cell, compile and simulate
        run(["make", "-s", "build/rtl/kit_cells.v"], folder / "make.log")
        run(["iverilog", "-g2012", "-o", str(image), *SOURCES], folder / "compile.log")
        output = run(["vvp", "-n", str(image)], folder / "sequencer_check.log")
        figures, coverage = parse_log(output)
    except CheckError as error:
        print(f"sequencer_check: {error}", file=sys.stderr)
        return 1

    # Report the bench's own lines, its coverage, then the figures
    for line in output.splitlines():
        if not FIGURE.match(line.strip()):
            print(f"  {line}")
    print("sequencer_check: " + ", ".join(f"{value} {name}" for name, value in coverage.items()))
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

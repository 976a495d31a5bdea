#!/usr/bin/env python3
"""Datasheet tables from a signoff run"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ["signoff/jelpadlink.toml", "signoff/data_rx.toml"]
BLOCKS = ["sequencer", "phase_buf", "data_tx", "clock_tx", "vhalf_tx", "clock_rx", "data_rx", "vhalf_rx"]

# Where each bench's figures come from
SOURCES = {
    "lane_fast": "lane, extracted slice",
    "lane_slow": "lane, extracted slice",
    "lane_ripple": "lane, extracted slice",
    "lane_1g": "lane, extracted slice",
    "lane_idle": "lane, extracted slice",
    "energy": "lane, extracted slice, routed sequencer with its wiring",
    "offset": "extracted slice",
    "slice": "extracted slice",
    "coupling": "extracted slice",
    "data_rx": "layout",
    "vhalf": "schematic, extracted slice as load",
    "clock": "schematic",
    "clock_stop": "schematic",
    "model": "model against the extracted slice",
    "logic": "RTL in Icarus",
    "flow": "routed sequencer",
}


class DatasheetError(Exception):
    pass


def spec_rows(config):
    """Every [[spec]] of a configuration and the files it includes, by its table text."""
    rows = {}
    pending = [ROOT / config]
    while pending:
        path = pending.pop()
        data = tomllib.loads(path.read_text())
        include = data.get("include")
        if include:
            pending.append(ROOT / include)
        for row in data.get("spec", []):
            rows[row.get("about", row["name"])] = row
            rows[row["name"]] = row
    return rows


def signoff_table(path):
    """The rows of signoff's spec/table.md."""
    if not path.is_file():
        raise DatasheetError(f"no table {path}; run signoff first")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3 or not lines[0].startswith("| Row | Limit | Worst"):
        raise DatasheetError(f"{path}: not a signoff table")
    table = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise DatasheetError(f"{path}: a row with {len(cells)} cells: {line}")
        table.append(dict(zip(["about", "limit", "worst", "unit", "where", "least", "greatest", "status"], cells)))
    return table


def pending_reasons(own=False):
    """Reasons of signoff/pending by row name, for signoff's rows or for the project's own."""
    reasons = {}
    for line in (ROOT / "signoff/pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            if (":" not in key) == own:
                reasons[key.split(":")[-1]] = reason.strip()
    return reasons


def targets_table():
    """The project's own open items of signoff/pending, those without a colon."""
    out = ["| Item | State |", "|---|---|"]
    for key, reason in pending_reasons(own=True).items():
        out.append(f"| {key} | {reason} |")
    return "\n".join(out)


def rows_table(run):
    reasons = pending_reasons()
    out = ["| Row | Limit | Worst | Where | Source | Status |", "|---|---|---|---|---|---|"]
    misses = []
    for config in CONFIGS:
        name = Path(config).stem
        rows = spec_rows(config)
        for entry in signoff_table(run / name / "spec" / "table.md"):
            row = rows.get(entry["about"])
            if row is None:
                raise DatasheetError(f"{name}: no [[spec]] reads '{entry['about']}'")
            bench = row["figure"].split(".")[0]
            source = SOURCES.get(bench)
            if source is None:
                raise DatasheetError(f"{row['name']}: no source is known for bench {bench}")
            unit = f" {entry['unit']}" if entry["unit"] else ""
            worst = f"{entry['worst']}{unit}" if entry["worst"] else "none"
            status = entry["status"]
            out.append(f"| {entry['about']} ({row['name']}) | {entry['limit']}{unit} | {worst} "
                       f"| {entry['where']} | {source} | {status} |")
            if not status.startswith("met"):
                if row.get("stretch"):
                    reason = f"stretch row, which gates nothing: {worst} at {entry['where']}"
                else:
                    reason = reasons.get(row["name"], "not listed in signoff/pending")
                misses.append(f"| {row['name']} | {reason} |")
    return "\n".join(out), misses


def run_figure(path, key):
    """One figure printed by ngspice in a run log, as key = value."""
    if not path.is_file():
        raise DatasheetError(f"no run log {path}")
    match = re.search(rf"^{key}\s*=\s*([-+0-9.eE]+)\s*$", path.read_text(), re.M)
    if not match:
        raise DatasheetError(f"{path}: no line for {key}")
    return float(match.group(1))


def energy_table(fast_log, slow_log):
    def figures(path):
        values = {block: run_figure(path, f"{block}_pj") for block in BLOCKS}
        values["pj_per_bit"] = run_figure(path, "pj_per_bit")
        values["power_mw"] = run_figure(path, "power_mw")
        values["clock_source"] = run_figure(path, "clock_source_pj")
        return values

    fast, slow = figures(fast_log), figures(slow_log)
    out = ["| Block | 500 Mb/s, pJ/bit | 100 Mb/s, pJ/bit |", "|---|---|---|"]
    for block in BLOCKS:
        out.append(f"| {block} | {fast[block]:.3f} | {slow[block]:.3f} |")
    out.append(f"| total | {fast['pj_per_bit']:.3f} | {slow['pj_per_bit']:.3f} |")
    out.append(f"| power, mW | {fast['power_mw']:.3f} | {slow['power_mw']:.3f} |")
    out.append(f"| clock source, not in the total | {fast['clock_source']:.3f} | {slow['clock_source']:.3f} |")

    # Name the block that takes the most at each speed
    for speed, values in (("500 Mb/s", fast), ("100 Mb/s", slow)):
        largest = max(BLOCKS, key=lambda block: values[block])
        share = values[largest] / values["pj_per_bit"] * 100
        out.append("")
        out.append(f"At {speed} the largest block is {largest}, with {values[largest]:.3f} pJ a bit "
                   f"({share:.0f}% of the lane).")
    return "\n".join(out)


def static_table(clock_log, vhalf_log):
    clock_rx = run_figure(clock_log, "idle_ua")
    vhalf = run_figure(vhalf_log, "iidle_ua")
    return "\n".join([
        "| Block | Static current at tt | Where it flows |",
        "|---|---|---|",
        f"| clock_rx | {clock_rx:.1f} uA | input amplifier and idle monitor at their trip points, no forwarded clock (clock bench) |",
        f"| vhalf_gen, one on each die | {vhalf:.1f} uA each | replica bias and output followers, no load switching (vhalf bench) |",
        f"| total of both dies | {clock_rx + 2 * vhalf:.1f} uA | |",
    ])


def main():
    parser = argparse.ArgumentParser(description="Fill the datasheet's tables from a signoff run")
    parser.add_argument("--run", default="build/signoff", help="the folder holding each configuration's run")
    parser.add_argument("--name", required=True, help="the run's name, printed under every table")
    parser.add_argument("--template", default="doc/datasheet.in.md")
    parser.add_argument("--output", default="doc/datasheet.md")
    arguments = parser.parse_args()
    run = ROOT / arguments.run
    try:
        rows, misses = rows_table(run)
        energy = energy_table(run / "jelpadlink/spec/energy/tt_cgap_7e-15/run.log",
                              run / "jelpadlink/spec/energy/tt_cgap_7e-15_slow_1/run.log")
        static = static_table(run / "jelpadlink/spec/clock/tt/run.log", run / "jelpadlink/spec/vhalf/tt/run.log")
        text = (ROOT / arguments.template).read_text()
        for marker in ("@ROWS@", "@MISSES@", "@TARGETS@", "@ENERGY@", "@STATIC@", "@RUN@"):
            if marker not in text:
                raise DatasheetError(f"{arguments.template} has no {marker}")
        missed = "\n".join(["| Row | Reason |", "|---|---|"] + misses) if misses else "Every row is met."
        text = (text.replace("@ROWS@", rows).replace("@MISSES@", missed)
                .replace("@TARGETS@", targets_table())
                .replace("@ENERGY@", energy).replace("@STATIC@", static).replace("@RUN@", arguments.name))
    except (DatasheetError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"datasheet: {error}")
    header = f"<!-- Generated by scripts/datasheet.py from {arguments.template} and the run named below. -->\n"
    (ROOT / arguments.output).write_text(header + text)
    print(f"datasheet: wrote {arguments.output}")


if __name__ == "__main__":
    main()

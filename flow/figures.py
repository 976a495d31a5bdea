"""Sequencer flow figures."""

import re
import sys
from pathlib import Path

PATH_LINE = re.compile(r"(setup|hold) (\S+) (\S+) (-?\d+(?:\.\d+)?)")
UNROUTED_LINE = re.compile(r"unrouted (\S+)")
NETS_LINE = re.compile(r"nets (\d+)")
CORNER = {"setup": "slow", "hold": "fast"}

VIOLATION_LINE = re.compile(r"\s*violation type: \S.*")
SOURCES_LINE = re.compile(r"\s+srcs:(\s.*)?")
NUMBER = r"-?\d+(?:\.\d+)?"
BOX_LINE = re.compile(rf"\s+bbox = \( ?{NUMBER}, {NUMBER} ?\) - \( ?{NUMBER}, {NUMBER} ?\) on Layer \S+")


class ReportError(Exception):
    pass


def read_lines(path):
    try:
        return Path(path).read_text().splitlines()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error


def read_timing(path):
    """Worst setup and hold slack in ns with their endpoints, the unrouted nets and the nets checked."""
    worst = {}
    unrouted = []
    nets = None
    for number, line in enumerate(read_lines(path), 1):
        if not line.strip():
            continue
        found = PATH_LINE.fullmatch(line)
        if found:
            check, corner, endpoint, slack = found.group(1), found.group(2), found.group(3), float(found.group(4))
            if corner != CORNER[check]:
                raise ReportError(f"{path}:{number}: {check} at {corner}, expected {CORNER[check]}")
            if check not in worst or slack < worst[check][0]:
                worst[check] = (slack, endpoint)
            continue
        found = UNROUTED_LINE.fullmatch(line)
        if found:
            unrouted.append(found.group(1))
            continue
        found = NETS_LINE.fullmatch(line)
        if found and nets is None:
            nets = int(found.group(1))
            continue
        raise ReportError(f"{path}:{number}: unparsed line: {line!r}")

    # Check that every section is there
    for check in CORNER:
        if check not in worst:
            raise ReportError(f"{path}: no {check} path at {CORNER[check]}")
    if not nets:
        raise ReportError(f"{path}: no count of checked nets")
    return worst, unrouted, nets


def count_violations(path):
    """Routing violations in a detailed router's DRC report; an empty report has none."""
    violations = boxes = 0
    for number, line in enumerate(read_lines(path), 1):
        if not line.strip():
            continue
        if VIOLATION_LINE.fullmatch(line):
            violations += 1
        elif BOX_LINE.fullmatch(line):
            boxes += 1
        elif not SOURCES_LINE.fullmatch(line):
            raise ReportError(f"{path}:{number}: unparsed line: {line!r}")
        if boxes > violations:
            raise ReportError(f"{path}:{number}: a box without its violation")
    if boxes != violations:
        raise ReportError(f"{path}: {violations} violations but {boxes} boxes")
    return violations


def figures(timing_path, drc_path):
    worst, unrouted, nets = read_timing(timing_path)
    violations = count_violations(drc_path)
    return {
        "setup_slack_ps": round(worst["setup"][0] * 1000, 1),
        "hold_slack_ps": round(worst["hold"][0] * 1000, 1),
        "violations": violations + len(unrouted),
    }, worst, unrouted, nets


def main(arguments):
    if len(arguments) != 2:
        print("usage: figures.py TIMING_REPORT DRC_REPORT", file=sys.stderr)
        return 2
    try:
        values, worst, unrouted, nets = figures(*arguments)
    except ReportError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1

    # Report the worst endpoints, then the figures
    for check, (slack, endpoint) in worst.items():
        print(f"figures: worst {check} at {CORNER[check]} is {endpoint}")
    print(f"figures: {nets} nets checked, {len(unrouted)} unrouted {' '.join(unrouted)}".rstrip())
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

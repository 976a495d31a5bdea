"""Sequencer flow figures."""

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

NUMBER = r"-?\d+(?:\.\d+)?"
PATH_LINE = re.compile(rf"(setup|hold) (\S+) (\S+) ({NUMBER})")
ARRIVAL_LINE = re.compile(rf"arrival (max|min) (\S+) (\S+) (rise|fall) ({NUMBER})")
PIN_LINE = re.compile(r"(unclocked|unconstrained|path_delay|unrouted) (\S+)")
COUNT_LINE = re.compile(r"(clock_pins|unclocked_pins|unconstrained_endpoints|nets) (\d+)")
CORNER = {"setup": "slow", "hold": "fast"}
ARRIVAL_CORNER = {"max": "slow", "min": "fast"}
PORTS = ("fclk", "tx", "d")
TRANSITIONS = ("rise", "fall")
PIN_KINDS = ("unclocked", "unconstrained", "path_delay", "unrouted")

VIOLATION_LINE = re.compile(r"\s*violation type: \S.*")
SOURCES_LINE = re.compile(r"\s+srcs:(\s.*)?")
BOX_LINE = re.compile(rf"\s+bbox = \( ?{NUMBER}, {NUMBER} ?\) - \( ?{NUMBER}, {NUMBER} ?\) on Layer \S+")


class ReportError(Exception):
    pass


@dataclass
class Timing:
    worst: dict = field(default_factory=dict)
    arrivals: dict = field(default_factory=dict)
    pins: dict = field(default_factory=lambda: {kind: [] for kind in PIN_KINDS})
    counts: dict = field(default_factory=dict)


def read_lines(path):
    try:
        return Path(path).read_text().splitlines()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error


def read_timing(path):
    """Worst slacks, output arrivals in ns, listed pins and counts from the timing report."""
    timing = Timing()
    for number, line in enumerate(read_lines(path), 1):
        if not line.strip():
            continue
        where = f"{path}:{number}"

        found = PATH_LINE.fullmatch(line)
        if found:
            check, corner, endpoint, slack = found.group(1), found.group(2), found.group(3), float(found.group(4))
            if corner != CORNER[check]:
                raise ReportError(f"{where}: {check} at {corner}, expected {CORNER[check]}")
            if check not in timing.worst or slack < timing.worst[check][0]:
                timing.worst[check] = (slack, endpoint)
            continue

        found = ARRIVAL_LINE.fullmatch(line)
        if found:
            delay, corner, port, transition = found.group(1, 2, 3, 4)
            if corner != ARRIVAL_CORNER[delay]:
                raise ReportError(f"{where}: {delay} arrival at {corner}, expected {ARRIVAL_CORNER[delay]}")
            if port not in PORTS:
                raise ReportError(f"{where}: arrival of an unexpected port {port}")
            if (corner, port, transition) in timing.arrivals:
                raise ReportError(f"{where}: a second {transition} arrival of {port} at {corner}")
            timing.arrivals[corner, port, transition] = float(found.group(5))
            continue

        found = PIN_LINE.fullmatch(line)
        if found:
            timing.pins[found.group(1)].append(found.group(2))
            continue

        found = COUNT_LINE.fullmatch(line)
        if found and found.group(1) not in timing.counts:
            timing.counts[found.group(1)] = int(found.group(2))
            continue
        raise ReportError(f"{where}: unparsed line: {line!r}")

    # Check that every section is there
    for check in CORNER:
        if check not in timing.worst:
            raise ReportError(f"{path}: no {check} path at {CORNER[check]}")
    for corner in ARRIVAL_CORNER.values():
        for port in PORTS:
            if not any((corner, port, transition) in timing.arrivals for transition in TRANSITIONS):
                raise ReportError(f"{path}: no arrival of {port} at {corner}")
    for name in ("clock_pins", "nets"):
        if not timing.counts.get(name):
            raise ReportError(f"{path}: no count of {name.replace('_', ' ')}")

    # Check each count against its list of names
    for name, kind in (("unclocked_pins", "unclocked"), ("unconstrained_endpoints", "unconstrained")):
        if name not in timing.counts:
            raise ReportError(f"{path}: no count of {name.replace('_', ' ')}")
        if timing.counts[name] != len(timing.pins[kind]):
            raise ReportError(f"{path}: {name} {timing.counts[name]} but {len(timing.pins[kind])} listed")
    return timing


def port_skews(arrivals, path):
    """fclk's arrival less that of tx and of d in ps, edge against like edge, per corner."""
    skews = {}
    for corner in ARRIVAL_CORNER.values():
        for port in PORTS[1:]:
            common = [transition for transition in TRANSITIONS
                      if (corner, "fclk", transition) in arrivals and (corner, port, transition) in arrivals]
            if not common:
                raise ReportError(f"{path}: fclk and {port} share no edge at {corner}")
            skews[corner, port] = {
                transition: (arrivals[corner, "fclk", transition] - arrivals[corner, port, transition]) * 1000
                for transition in common}
    return skews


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
    timing = read_timing(timing_path)
    skews = port_skews(timing.arrivals, timing_path)
    violations = count_violations(drc_path)

    def worst_skew(port):
        return round(max(abs(skew) for (_, other), edges in skews.items() if other == port
                         for skew in edges.values()), 1)

    return {
        "setup_slack_ps": round(timing.worst["setup"][0] * 1000, 1),
        "hold_slack_ps": round(timing.worst["hold"][0] * 1000, 1),
        "violations": violations + len(timing.pins["unrouted"]),
        "unclocked": timing.counts["unclocked_pins"] + timing.counts["unconstrained_endpoints"],
        "fclk_tx_skew_ps": worst_skew("tx"),
        "fclk_d_skew_ps": worst_skew("d"),
    }, timing, skews


def names(pins):
    return f": {' '.join(pins)}" if pins else ""


def main(arguments):
    if len(arguments) != 2:
        print("usage: figures.py TIMING_REPORT DRC_REPORT", file=sys.stderr)
        return 2
    try:
        values, timing, skews = figures(*arguments)
    except ReportError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1

    # Report the worst endpoints and the routing check
    for check, (slack, endpoint) in timing.worst.items():
        print(f"figures: worst {check} at {CORNER[check]} is {endpoint}")
    unrouted = timing.pins["unrouted"]
    print(f"figures: {timing.counts['nets']} nets checked, {len(unrouted)} unrouted{names(unrouted)}")

    # Report the clock checks
    unclocked, unconstrained = timing.pins["unclocked"], timing.pins["unconstrained"]
    print(f"figures: {timing.counts['clock_pins']} register clock pins, {len(unclocked)} unclocked{names(unclocked)}")
    print(f"figures: {len(unconstrained)} unconstrained endpoints{names(unconstrained)}")
    if timing.pins["path_delay"]:
        print(f"figures: timed by a path delay alone{names(timing.pins['path_delay'])}")

    # Report each corner's port arrivals and skews
    for delay, corner in ARRIVAL_CORNER.items():
        arrivals = ", ".join(
            f"{port} {transition} {timing.arrivals[corner, port, transition]:.4f}"
            for port in PORTS for transition in TRANSITIONS if (corner, port, transition) in timing.arrivals)
        print(f"figures: {delay} arrivals at {corner} in ns, {arrivals}")
        for port in PORTS[1:]:
            edges = ", ".join(f"{skew:+.1f} ps {transition}" for transition, skew in skews[corner, port].items())
            print(f"figures: fclk minus {port} at {corner}, {edges}")

    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

# Flow figures tests

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import figures  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "flow", "figures.py")

PATHS = """\
setup slow count[0]$_DFF_PN0_/D 0.1830
setup slow tx$_DFF_PN0_/D 0.0410
setup slow req 0.3646
hold fast rst_sync_n$_DFF_PN0_/D 0.1235
hold fast d 0.0520
hold fast tx 0.1371
"""

# fclk minus tx is +50 and +10 ps at slow, +20 and -20 ps at fast; fclk minus d is -30 and +20 ps
# at slow, -5 and +2 ps at fast.
ARRIVALS = {
    ("slow", "fclk", "rise"): 1.2000, ("slow", "fclk", "fall"): 1.1900,
    ("slow", "tx", "rise"): 1.1500, ("slow", "tx", "fall"): 1.1800,
    ("slow", "d", "rise"): 1.2300, ("slow", "d", "fall"): 1.1700,
    ("fast", "fclk", "rise"): 0.4600, ("fast", "fclk", "fall"): 0.4500,
    ("fast", "tx", "rise"): 0.4400, ("fast", "tx", "fall"): 0.4700,
    ("fast", "d", "rise"): 0.4650, ("fast", "d", "fall"): 0.4480,
}

CHECKS = """\
clock_pins 28
unclocked_pins 0
path_delay slow_meta$_DFF_PN0_/D
unconstrained_endpoints 0
nets 138
"""

DRC = """\
violation type: Short
\tsrcs: net:_000_ net:net1
\tbbox = (69.9950, 59.1200) - (70.1950, 59.3200) on Layer Metal2
violation type: Metal Spacing
\tsrcs: net:tx inst:gate_count
\tbbox = (3.1000, 7.0000) - (3.2000, 7.4200) on Layer Metal3
"""


def arrival_lines(arrivals):
    delay = {"slow": "max", "fast": "min"}
    return "".join(f"arrival {delay[corner]} {corner} {port} {transition} {value:.4f}\n"
                   for (corner, port, transition), value in arrivals.items())


def report(arrivals=None, paths=PATHS, checks=CHECKS):
    return paths + arrival_lines(ARRIVALS if arrivals is None else arrivals) + checks


TIMING = report()


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return str(path)


def run_script(timing, drc):
    return subprocess.run([sys.executable, SCRIPT, timing, drc], capture_output=True, text=True)


def printed(output):
    values = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def read_figures(tmp_path, timing, drc=""):
    return figures.figures(write(tmp_path, "timing.txt", timing), write(tmp_path, "drc.rpt", drc))


def test_known_answer(tmp_path):
    result = run_script(write(tmp_path, "timing.txt", TIMING), write(tmp_path, "drc.rpt", DRC))
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout) == {
        "setup_slack_ps": 41.0, "hold_slack_ps": 52.0, "violations": 2,
        "unclocked": 0, "fclk_tx_skew_ps": 50.0, "fclk_d_skew_ps": 30.0,
    }
    assert "fclk minus tx at slow, +50.0 ps rise, +10.0 ps fall" in result.stdout
    assert "fclk minus d at fast, -5.0 ps rise, +2.0 ps fall" in result.stdout
    assert "timed by a path delay alone: slow_meta$_DFF_PN0_/D" in result.stdout


def test_clean_route_and_negative_slack(tmp_path):
    timing = TIMING.replace("0.0410", "-0.4355")
    values, timing, _ = read_figures(tmp_path, timing)
    assert values["setup_slack_ps"] == -435.5
    assert values["hold_slack_ps"] == 52.0
    assert values["violations"] == 0
    assert timing.worst["setup"][1] == "tx$_DFF_PN0_/D"
    assert timing.counts["nets"] == 138


@pytest.mark.parametrize("order", [1, -1])
def test_worst_slack_in_either_order(tmp_path, order):
    lines = PATHS.splitlines()
    setup, hold = lines[:3], lines[3:6]
    paths = "\n".join(setup[::order] + hold[::order]) + "\n"
    values, timing, _ = read_figures(tmp_path, report(paths=paths))
    assert values["setup_slack_ps"] == 41.0
    assert values["hold_slack_ps"] == 52.0
    assert timing.worst["hold"][1] == "d"


def test_unrouted_nets_add_to_violations(tmp_path):
    timing = TIMING.replace("nets 138", "unrouted fclk\nunrouted net12\nnets 138")
    values, timing, _ = read_figures(tmp_path, timing, DRC)
    assert timing.pins["unrouted"] == ["fclk", "net12"]
    assert values["violations"] == 4


def test_unclocked_pins_and_unconstrained_endpoints_add(tmp_path):
    checks = CHECKS.replace("unclocked_pins 0", "unclocked count[1]$_DFF_PN0_/CLK\nunclocked_pins 1")
    checks = checks.replace("unconstrained_endpoints 0",
                            "unconstrained count[1]$_DFF_PN0_/D\nunconstrained req\nunconstrained_endpoints 2")
    result = run_script(write(tmp_path, "timing.txt", report(checks=checks)), write(tmp_path, "drc.rpt", ""))
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout)["unclocked"] == 3
    assert "1 unclocked: count[1]$_DFF_PN0_/CLK" in result.stdout
    assert "2 unconstrained endpoints: count[1]$_DFF_PN0_/D req" in result.stdout


@pytest.mark.parametrize("sign", [1, -1])
def test_skew_of_either_sign(tmp_path, sign):
    arrivals = {key: 1.0 if key[0] == "slow" else 0.4 for key in ARRIVALS}
    arrivals["fast", "tx", "fall"] += sign * 0.0372
    arrivals["slow", "d", "rise"] -= sign * 0.0154
    values, _, skews = read_figures(tmp_path, report(arrivals))
    assert values["fclk_tx_skew_ps"] == 37.2
    assert values["fclk_d_skew_ps"] == 15.4
    assert skews["fast", "tx"]["fall"] == pytest.approx(-sign * 37.2)
    assert skews["slow", "d"]["rise"] == pytest.approx(sign * 15.4)


@pytest.mark.parametrize("large, small", [
    (("slow", "rise"), ("fast", "fall")),
    (("fast", "fall"), ("slow", "rise")),
    (("slow", "fall"), ("slow", "rise")),
    (("fast", "rise"), ("fast", "fall")),
])
def test_worst_skew_is_picked(tmp_path, large, small):
    arrivals = {key: 1.0 if key[0] == "slow" else 0.4 for key in ARRIVALS}
    arrivals[large[0], "tx", large[1]] -= 0.0613
    arrivals[small[0], "tx", small[1]] += 0.0208
    arrivals[small[0], "d", small[1]] -= 0.0441
    arrivals[large[0], "d", large[1]] += 0.0127
    values, _, _ = read_figures(tmp_path, report(arrivals))
    assert values["fclk_tx_skew_ps"] == 61.3
    assert values["fclk_d_skew_ps"] == 44.1


def test_skew_doubles_with_the_arrival_gap(tmp_path):
    doubled = dict(ARRIVALS)
    for (corner, port, transition), value in ARRIVALS.items():
        if port != "fclk":
            fclk = ARRIVALS[corner, "fclk", transition]
            doubled[corner, port, transition] = fclk - 2 * (fclk - value)
    values, _, _ = read_figures(tmp_path, TIMING)
    twice, _, _ = read_figures(tmp_path, report(doubled))
    assert twice["fclk_tx_skew_ps"] == 2 * values["fclk_tx_skew_ps"] == 100.0
    assert twice["fclk_d_skew_ps"] == 2 * values["fclk_d_skew_ps"] == 60.0


def test_skew_from_the_edges_both_ports_have(tmp_path):
    arrivals = dict(ARRIVALS)
    del arrivals["slow", "tx", "rise"]
    del arrivals["fast", "fclk", "fall"]
    values, _, skews = read_figures(tmp_path, report(arrivals))
    assert set(skews["slow", "tx"]) == {"fall"}
    assert set(skews["fast", "d"]) == {"rise"}
    assert values["fclk_tx_skew_ps"] == 20.0


def without(text, start):
    return "".join(line + "\n" for line in text.splitlines() if not line.startswith(start))


@pytest.mark.parametrize("timing", [
    TIMING.replace("hold fast d 0.0520", "hold fast d 5.2e-2 ns"),
    TIMING.replace("setup slow req", "setup fast req"),
    without(TIMING, "hold"),
    without(TIMING, "nets"),
    TIMING[:40],
    "",
    TIMING.replace("arrival max slow tx fall 1.1800", "arrival max slow tx fall 1.18 ns"),
    TIMING.replace("arrival max slow tx fall", "arrival max fast tx fall"),
    TIMING.replace("arrival min fast d rise", "arrival min fast req rise"),
    TIMING.replace("arrival max slow tx fall", "arrival max slow tx rise"),
    TIMING.replace("arrival min fast fclk rise 0.4600", "arrival min fast fclk rise 0.4600 fclk$_DFF_PN0_/Q"),
    without(TIMING, "arrival"),
    without(TIMING, "arrival max slow d"),
    without(TIMING, "arrival min fast fclk"),
    report({key: value for key, value in ARRIVALS.items()
            if key not in {("fast", "tx", "rise"), ("fast", "fclk", "fall")}}),
    without(TIMING, "clock_pins"),
    TIMING.replace("clock_pins 28", "clock_pins 0"),
    without(TIMING, "unclocked_pins"),
    without(TIMING, "unconstrained_endpoints"),
    TIMING.replace("unclocked_pins 0", "unclocked_pins 1"),
    TIMING.replace("unconstrained_endpoints 0", "unconstrained fclk\nunconstrained_endpoints 0"),
    TIMING.replace("unclocked_pins 0", "unclocked_pins 0\nunclocked_pins 0"),
    TIMING.replace("unclocked_pins 0", "unclocked pins 0"),
], ids=["garbled slack", "wrong corner", "no hold", "no net count", "cut short", "empty",
        "garbled arrival", "arrival at the wrong corner", "unexpected port", "second arrival",
        "arrival with a trailing field", "no arrivals", "no d at slow", "no fclk at fast",
        "no shared edge", "no clock pin count", "no clock pins", "no unclocked count",
        "no unconstrained count", "unclocked count without its pin", "unconstrained pin without its count",
        "second unclocked count", "garbled unclocked count"])
def test_bad_timing_report_fails(tmp_path, timing):
    result = run_script(write(tmp_path, "timing.txt", timing), write(tmp_path, "drc.rpt", DRC))
    assert result.returncode != 0
    assert "figures: " in result.stderr
    assert " = " not in result.stdout


@pytest.mark.parametrize("drc", [
    DRC.replace("\tbbox = (3.1000, 7.0000) - (3.2000, 7.4200) on Layer Metal3\n", ""),
    DRC.replace("violation type: Short\n", ""),
    DRC + "Total violations: 2\n",
], ids=["missing box", "missing type", "unknown line"])
def test_bad_drc_report_fails(tmp_path, drc):
    result = run_script(write(tmp_path, "timing.txt", TIMING), write(tmp_path, "drc.rpt", drc))
    assert result.returncode != 0
    assert "violations =" not in result.stdout


def test_missing_reports_fail(tmp_path):
    timing = write(tmp_path, "timing.txt", TIMING)
    drc = write(tmp_path, "drc.rpt", DRC)
    assert run_script(str(tmp_path / "none.txt"), drc).returncode != 0
    assert run_script(timing, str(tmp_path / "none.rpt")).returncode != 0

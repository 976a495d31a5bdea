# Flow figures tests

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import figures  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "flow", "figures.py")

TIMING = """\
setup slow count[0]$_DFF_PN0_/D 0.1830
setup slow tx$_DFF_PN0_/D 0.0410
setup slow req 0.3646
hold fast rst_sync_n$_DFF_PN0_/D 0.1235
hold fast d 0.0520
hold fast tx 0.1371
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


def test_known_answer(tmp_path):
    result = run_script(write(tmp_path, "timing.txt", TIMING), write(tmp_path, "drc.rpt", DRC))
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout) == {"setup_slack_ps": 41.0, "hold_slack_ps": 52.0, "violations": 2}


def test_clean_route_and_negative_slack(tmp_path):
    timing = TIMING.replace("0.0410", "-0.4355")
    values, worst, unrouted, nets = figures.figures(write(tmp_path, "timing.txt", timing),
                                                    write(tmp_path, "drc.rpt", ""))
    assert values == {"setup_slack_ps": -435.5, "hold_slack_ps": 52.0, "violations": 0}
    assert worst["setup"][1] == "tx$_DFF_PN0_/D"
    assert nets == 138


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_either_order(tmp_path, order):
    lines = TIMING.splitlines()
    setup, hold, nets = lines[:3], lines[3:6], lines[6:]
    timing = "\n".join(setup[::order] + hold[::order] + nets) + "\n"
    values, worst, _, _ = figures.figures(write(tmp_path, "timing.txt", timing), write(tmp_path, "drc.rpt", ""))
    assert values["setup_slack_ps"] == 41.0
    assert values["hold_slack_ps"] == 52.0
    assert worst["hold"][1] == "d"


def test_unrouted_nets_add_to_violations(tmp_path):
    timing = TIMING.replace("nets 138", "unrouted fclk\nunrouted net12\nnets 138")
    values, _, unrouted, _ = figures.figures(write(tmp_path, "timing.txt", timing), write(tmp_path, "drc.rpt", DRC))
    assert unrouted == ["fclk", "net12"]
    assert values["violations"] == 4


@pytest.mark.parametrize("timing", [
    TIMING.replace("hold fast d 0.0520", "hold fast d 5.2e-2 ns"),
    TIMING.replace("setup slow req", "setup fast req"),
    "".join(line + "\n" for line in TIMING.splitlines() if not line.startswith("hold")),
    "".join(line + "\n" for line in TIMING.splitlines() if not line.startswith("nets")),
    TIMING[:40],
    "",
], ids=["garbled slack", "wrong corner", "no hold", "no net count", "cut short", "empty"])
def test_bad_timing_report_fails(tmp_path, timing):
    result = run_script(write(tmp_path, "timing.txt", timing), write(tmp_path, "drc.rpt", DRC))
    assert result.returncode != 0
    assert "_ps =" not in result.stdout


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

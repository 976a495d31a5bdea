"""Lane checker cases in Icarus."""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    build = tmp_path_factory.mktemp("checker")
    subprocess.run(["make", "-s", "build/rtl/kit_cells.v"], cwd=ROOT, check=True)
    image = build / "checker_tb.vvp"
    sources = [
        "tests/checker/checker_tb.sv",
        "benches/digital/prbs7.sv",
        "benches/digital/lane_checker.sv",
        "rtl/sequencer.sv",
        "build/rtl/kit_cells.v",
    ]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources], cwd=ROOT, check=True)
    return image


def run_case(image, case, *plusargs):
    result = subprocess.run(["vvp", "-n", str(image), f"+{case}", *plusargs], capture_output=True, text=True, check=True)
    found = re.search(r"errors (\d+) done (\d+)", result.stdout)
    assert found, f"no result line from case {case}:\n{result.stdout}"
    print(f"case {case}: {found.group(0)}")
    return int(found.group(1)), int(found.group(2))


FAST = "+half_ps=250"


@pytest.mark.parametrize("case, plusargs", [("ideal", ()), ("slow_ideal", ()), ("ideal", (FAST, "+decision_ps=600"))])
def test_known_pattern_has_no_errors(bench, case, plusargs):
    assert run_case(bench, case, *plusargs) == (0, 1)


# The next rising rx_clk comes a bit period plus 300 ps after tx rises, and the decision must
# come after the rx_clk of its own phase and before that next one.
@pytest.mark.parametrize("case, latency", [("ideal", 400), ("ideal", 2200), ("slow_ideal", 400), ("slow_ideal", 10200)])
def test_decision_anywhere_before_the_next_edge_has_no_errors(bench, case, latency):
    assert run_case(bench, case, f"+decision_ps={latency}") == (0, 1)


@pytest.mark.parametrize("case, latency", [("ideal", 2400), ("slow_ideal", 10400)])
def test_q_moving_after_the_edge_fails(bench, case, latency):
    errors, done = run_case(bench, case, f"+decision_ps={latency}")
    assert errors >= 32 and done == 1


def test_q_moving_after_the_edge_fails_at_1g(bench):
    errors, _ = run_case(bench, "ideal", FAST, "+decision_ps=1400")
    assert errors >= 32


def test_late_clock_is_not_a_late_decision(bench):
    assert run_case(bench, "ideal", "+clock_ps=700", "+decision_ps=2600") == (0, 1)


@pytest.mark.parametrize("case, count", [("stuck_low", 64), ("stuck_high", 63)])
def test_stuck_output_fails_half_the_bits(bench, case, count):
    assert run_case(bench, case) == (count, 1)


def test_one_bit_late_fails(bench):
    errors, _ = run_case(bench, "late")
    assert errors >= 32


def test_stuck_receiving_clock_counts_every_bit(bench):
    assert run_case(bench, "clock_stuck") == (127, 0)


def test_missing_clock_edge_leaves_done_low(bench):
    errors, done = run_case(bench, "drop_edge")
    assert done == 0 and errors >= 1


def test_spare_clock_edge_fails(bench):
    errors, _ = run_case(bench, "spare_edge")
    assert errors >= 32


@pytest.mark.parametrize("case", ["floating", "unknown"])
def test_missing_or_garbled_output_fails(bench, case):
    errors, _ = run_case(bench, case)
    assert errors == 127

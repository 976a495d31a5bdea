"""Clock-stop testbench schedule in Icarus."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    subprocess.run(["make", "-s", "build/rtl/kit_cells.v"], cwd=ROOT, check=True)
    image = tmp_path_factory.mktemp("lane_idle") / "schedule_tb.vvp"
    sources = ["tests/lane_idle/schedule_tb.sv", "benches/digital/lane_idle_digital.sv",
               "benches/digital/prbs7.sv", "benches/digital/lane_checker.sv", "rtl/sequencer.sv",
               "build/rtl/kit_cells.v"]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources], cwd=ROOT, check=True)
    return image


def run(image, *plusargs):
    result = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, check=True)
    gaps = [(int(length), int(level)) for length, level in re.findall(r"gap (\d+) ns level (\d+)", result.stdout)]
    found = re.search(r"done (\d+) errors (\d+)", result.stdout)
    assert found, f"no result line:\n{result.stdout}"
    print(f"schedule {' '.join(plusargs) or 'ideal receiver'}: gaps {gaps}, {found.group(0)}")
    return gaps, int(found.group(1)), int(found.group(2))


def test_stops_high_then_low_then_reset(bench):
    gaps, _, _ = run(bench)
    assert len(gaps) == 3
    (high, high_level), (low, low_level), (reset, reset_level) = gaps
    assert high_level == 1 and 199 <= high <= 201
    assert low_level == 0 and 199 <= low <= 201
    assert reset_level == 0 and 1000 <= reset <= 1004


def test_ideal_receiver_gives_no_errors(bench):
    _, done, errors = run(bench)
    assert done == 1
    assert errors == 0


def test_stuck_receiver_gives_errors(bench):
    _, done, errors = run(bench, "+stuck")
    assert done == 1
    assert errors >= 4

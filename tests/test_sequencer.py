"""Sequencer warm-up in Icarus."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    subprocess.run(["make", "-s", "build/rtl/kit_cells.v"], cwd=ROOT, check=True)
    image = tmp_path_factory.mktemp("sequencer") / "warmup_tb.vvp"
    sources = ["tests/sequencer/warmup_tb.sv", "rtl/sequencer.sv", "build/rtl/kit_cells.v"]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources], cwd=ROOT, check=True)
    return image


def run(image, *plusargs):
    result = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, check=True)
    found = re.search(r"first_req (-?\d+) early_outputs (\d+) clock_edges (\d+)", result.stdout)
    assert found, f"no result line:\n{result.stdout}"
    print(f"warm-up {' '.join(plusargs) or 'fast'}: {found.group(0)}")
    return tuple(int(value) for value in found.groups())


@pytest.mark.parametrize("mode, edges", [((), 120), (("+slow",), 24)])
def test_no_request_or_data_during_warm_up(bench, mode, edges):
    first_req, early_outputs, clock_edges = run(bench, *mode)
    assert early_outputs == 0
    assert 256 <= first_req <= 256 + 12
    assert clock_edges >= edges

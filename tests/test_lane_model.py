"""Lane model in Icarus on parameters with known answers."""

import importlib.util
import math
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "model/model_bench.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)

# 0.6 V through 7 fF onto 35 fF: 120 mV on N2, 12 mV of it reaching N3 for a one
BASE = {
    "cgap": 7e-15, "c_n2_own": 28e-15, "c_n3": 35e-15,
    "swing_one_after_one": 0.6, "swing_one_after_zero": 0.6,
    "swing_zero_after_one": -0.6, "swing_zero_after_zero": -0.6,
    "q_sw2": 1.2e-15, "q_sw3": 1.2e-15,
    "q_kb2_one": 0.0, "q_kb3_one": 0.0, "q_kb2_zero": 0.0, "q_kb3_zero": 0.0,
    "share_one": 0.1, "share_zero": 0.0,
    "q_res2_one": 0.0, "q_res3_one": 0.0, "q_res2_zero": 0.0, "q_res3_zero": 0.0,
    "t0_one": 100e-12, "tau_one": 30e-12, "t0_zero": 150e-12, "tau_zero": 30e-12,
    "window": 700e-12, "noise_sigma": 1e-3, "offset": 0.0,
}


def run(tmp_path, changes=None, bits=40, skip=2):
    return model_bench.run_model(tmp_path, dict(BASE, **(changes or {})), bits, skip)


def test_charge_sharing_and_share_on_n3(tmp_path):
    figures = run(tmp_path)
    assert figures["margin_one_mv"] == pytest.approx(0.9 * 120.0, abs=0.01)
    assert figures["margin_zero_mv"] == pytest.approx(120.0, abs=0.01)
    assert figures["diff_mv"] == pytest.approx(108.0, abs=0.01)
    assert figures["errors"] == 0


def test_unequal_switch_charge_leaves_a_pedestal(tmp_path):
    # 1.2 fC on 35 fF against 0.7 fC on 35 fF raises both polarities' N2 - N3 by 14.3 mV
    figures = run(tmp_path, {"q_sw3": 0.7e-15})
    assert figures["margin_one_mv"] == pytest.approx(108.0 + 500.0 / 35.0, abs=0.01)
    assert figures["margin_zero_mv"] == pytest.approx(120.0 - 500.0 / 35.0, abs=0.01)


def test_residual_follows_the_previous_decision(tmp_path):
    # 0.35 fC left on N2 after a one lowers the next zero's margin by 10 mV
    figures = run(tmp_path, {"q_res2_one": 0.35e-15})
    assert figures["margin_zero_mv"] == pytest.approx(110.0, abs=0.01)
    assert figures["margin_one_mv"] == pytest.approx(108.0, abs=0.01)


def test_swapped_swing_fails_every_bit(tmp_path):
    figures = run(tmp_path, {"swing_one_after_one": -0.6, "swing_one_after_zero": -0.6,
                             "swing_zero_after_one": 0.6, "swing_zero_after_zero": 0.6}, bits=129, skip=2)
    assert figures["errors"] == 127
    assert figures["diff_mv"] < 0


def test_late_decision_holds_the_previous_bit(tmp_path):
    # t0 + tau ln(1 / 0.108) = 767 ps for a one, past the 700 ps window, so the SR latch keeps
    # every zero and misses all 64 ones of the period, while zeros decide in 214 ps
    figures = run(tmp_path, {"t0_one": 700e-12}, bits=129, skip=2)
    assert figures["errors"] == 64


def test_offset_and_noise_give_the_gaussian_rate(tmp_path):
    # The offset leaves ones 3 sigma of margin, so about 0.135% of ones fail
    parameters = dict(BASE, offset=0.108 - 3 * 0.01, noise_sigma=0.01)
    folder = tmp_path
    model_bench.run_model(folder, parameters, 2, 1)
    binary = folder / "lane_model.vvp"
    command = ["vvp", "-n", str(binary), "+bits=200002", "+skip=2", "+noise=1", "+seed=7"]
    command += model_bench.model_arguments(parameters)
    result = subprocess.run(command, capture_output=True, text=True, check=True)
    errors = model_bench.parse_figures(result.stdout, ("errors",))["errors"]
    expected = 0.5 * math.erfc(3 / math.sqrt(2)) * 100000
    assert expected * 0.7 < errors < expected * 1.3


def test_missing_parameter_stops_the_model(tmp_path):
    parameters = dict(BASE)
    del parameters["c_n3"]
    with pytest.raises(model_bench.BenchError):
        model_bench.run_model(tmp_path, parameters, 20, 2)


def test_garbled_parameter_stops_the_model(tmp_path):
    with pytest.raises(model_bench.BenchError):
        run(tmp_path, {"tau_one": -30e-12})

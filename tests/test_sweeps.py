"""Sweep extrapolation on known answers."""

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("sweeps", ROOT / "model/sweeps.py")
sweeps = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sweeps)


def test_channel_follows_the_gap():
    assert sweeps.cgap_at(2.0) == pytest.approx(7e-15)
    assert sweeps.cgap_at(1.0) == pytest.approx(14e-15)
    assert sweeps.cgap_at(0.5) == pytest.approx(28e-15)


def test_q_for_a_rate_inverts_the_gaussian_tail():
    assert sweeps.q_for_rate(1e-12, share=1.0) == pytest.approx(7.034, abs=0.001)
    assert sweeps.q_for_rate(0.5 * math.erfc(3 / math.sqrt(2)), share=1.0) == pytest.approx(3.0, abs=1e-6)
    assert sweeps.gaussian_rate(sweeps.q_for_rate(1e-9)) == pytest.approx(1e-9, rel=1e-6)
    assert sweeps.q_for_rate(1e-12, share=0.5) < sweeps.q_for_rate(1e-12, share=1.0)


def test_slowest_input_from_the_decision_law():
    parameters = {"t0_one": 100e-12, "tau_one": 50e-12, "window": 700e-12}
    assert sweeps.slowest_input(parameters, "one") == pytest.approx(math.exp(-12), rel=1e-9)


def test_crossing_interpolates_where_q_first_falls_through():
    points = [{"value": 1.0, "q": 20.0}, {"value": 2.0, "q": 10.0}, {"value": 3.0, "q": 4.0},
              {"value": 4.0, "q": 9.0}, {"value": 5.0, "q": 2.0}]
    assert sweeps.crossing(points, "value", 7.0) == pytest.approx(2.5)
    assert sweeps.crossing(points, "value", 30.0) is None
    assert sweeps.crossing(points, "value", 1.0) is None


def test_parameters_are_read_and_garbled_ones_refused(tmp_path):
    path = tmp_path / "model_parameters.txt"
    path.write_text("c_n3 3.49e-14\nwindow 7e-10\n")
    assert sweeps.read_parameters(path) == {"c_n3": 3.49e-14, "window": 7e-10}
    path.write_text("c_n3 3.49e-14 extra\n")
    with pytest.raises(sweeps.SweepError):
        sweeps.read_parameters(path)
    path.write_text("c_n3 3,49e-14\n")
    with pytest.raises(sweeps.SweepError):
        sweeps.read_parameters(path)
    with pytest.raises(sweeps.SweepError):
        sweeps.read_parameters(tmp_path / "absent.txt")

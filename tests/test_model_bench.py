"""Model bench measurements on synthetic block waveforms with known answers."""

import importlib.util
import math
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "model/model_bench.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)
lane_measure = model_bench.lane_measure

VDD = 1.2
PERIOD = model_bench.PERIOD
ORIGIN = model_bench.ORIGIN
STEP = 2e-12
C_N2 = 36e-15
C_N3 = 35e-15
PATTERN = model_bench.DECISION_PATTERN

# Known answers of the synthetic blocks
SWITCH_N2, SWITCH_N3 = 0.030, 0.036
SWING_ONE, SWING_ZERO = 0.55, -0.58
KICK_N2, KICK_N3 = 0.004, 0.001
SHARE_ONE, SHARE_ZERO = 0.10, 0.02
RESIDUAL_N2 = {1: -0.003, 0: 0.002}
RESIDUAL_N3 = {1: 0.001, 0: -0.001}
T0 = {1: 20e-12, 0: 170e-12}
TAU = {1: 80e-12, 0: 20e-12}
INTEGRATION = 110e-12


def ramp(t, start, width=10e-12):
    return min(1.0, max(0.0, (t - start) / width))


def pulse(t, start, stop, width=10e-12):
    return ramp(t, start, width) - ramp(t, stop, width)


def block_waves(pattern=PATTERN, swap_swing=False):
    """Ideal blocks: every phase at its bench time, each node stepping by its known answer.

    Sense enable rises over 200 ps from 500 ps into each bit (2% at 504 ps, the 10% mark at 520 ps,
    VDD/2 at 600 ps), and the kickback lands between its 2% and its mark.
    """
    bits = model_bench.prbs7(len(pattern))
    inputs = [charge * 1e-15 / C_N2 for charge in pattern]
    data = {name: [] for name in ["time"] + list(model_bench.BLOCK_COLUMNS)}
    for index in range(int((ORIGIN + len(pattern) * PERIOD) / STEP)):
        t = index * STEP
        k = int((t - ORIGIN) // PERIOD)
        v = dict.fromkeys(model_bench.BLOCK_COLUMNS, 0.0)
        v.update({"vhr_sw": 0.6, "vhr_dec": 0.6, "n2_sw": 0.6, "xsw.n3": 0.6, "n2_dec": 0.6,
                  "xdec.n3": 0.6, "n1_tx": 0.6, "pcr_sw": VDD, "pcr_dec": VDD, "pcr_ref": VDD,
                  "xdec.sa_p": VDD, "xdec.sa_n": VDD})
        if k >= 0:
            start = ORIGIN + k * PERIOD
            one = 1 if pattern[k] > 0 else 0
            previous = 1 if k > 0 and pattern[k - 1] > 0 else 0
            share = SHARE_ONE if one else SHARE_ZERO
            v["tx"] = VDD * pulse(t, start, start + PERIOD / 2)
            for name in ("pcr_sw", "pcr_dec", "pcr_ref"):
                v[name] = VDD * (1 - pulse(t, start + 200e-12, start + 1250e-12, 20e-12))
            v["sae_dec"] = v["sae_ref"] = VDD * pulse(t, start + 500e-12, start + 1200e-12, 200e-12)

            # Transmitter swing to the rail of the bit
            swing = SWING_ONE if bits[k] else SWING_ZERO
            v["n1_tx"] += (-swing if swap_swing else swing) * pulse(t, start + 300e-12, start + 1300e-12, 50e-12)

            # Switch charge after the release, in both instances
            released = ramp(t, start + 220e-12, 100e-12)
            v["n2_sw"] += SWITCH_N2 * released
            v["xsw.n3"] += SWITCH_N3 * released

            # Residual, switch charge, injected input with its share on N3, kickback
            injected = inputs[k] * ramp(t, start + 240e-12, 200e-12)
            kicked = ramp(t, start + 506e-12, 10e-12)
            v["n2_dec"] += RESIDUAL_N2[previous] + SWITCH_N2 * released + injected + KICK_N2 * kicked
            v["xdec.n3"] += RESIDUAL_N3[previous] + SWITCH_N3 * released + share * injected + KICK_N3 * kicked

            # Sense outputs fall together, then the latch takes the input's side
            rise = start + 600e-12
            difference = (RESIDUAL_N2[previous] - RESIDUAL_N3[previous] + SWITCH_N2 - SWITCH_N3
                          + (1 - share) * inputs[k] + KICK_N2 - KICK_N3)
            decision = rise + T0[one] + TAU[one] * math.log(1.0 / abs(difference))
            fall = INTEGRATION * 0.3 / 0.25
            v["xdec.sa_p"] -= 0.3 * VDD * pulse(t, rise, start + 1250e-12, fall)
            v["xdec.sa_n"] -= 0.3 * VDD * pulse(t, rise, start + 1250e-12, fall)
            v["xdec.set" if one else "xdec.reset"] = VDD * pulse(t, decision - 10e-12, start + 1250e-12, 20e-12)
        for name, value in v.items():
            data[name].append(value)
        data["time"].append(t)
    return data, bits


@pytest.fixture(scope="module")
def waves():
    return block_waves()


def test_prbs7_starts_and_repeats_as_the_lane_source():
    bits = model_bench.prbs7(254)
    assert bits[:16] == [1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1, 0, 0]
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64


def test_capacitances_from_the_injected_steps():
    time = [index * STEP for index in range(3000)]
    n2 = [0.6 + 0.025 * ramp(t, 2e-9, 90e-12) for t in time]
    n3 = [0.6 + 0.030 * ramp(t, 4e-9, 90e-12) for t in time]
    found = model_bench.capacitances({"time": time, "n2_c": n2, "xcap.n3": n3})
    assert found["c_n2"] == pytest.approx(model_bench.CAPACITANCE_CHARGE / 0.025, rel=1e-6)
    assert found["c_n3"] == pytest.approx(model_bench.CAPACITANCE_CHARGE / 0.030, rel=1e-6)


def test_capacitance_refuses_a_falling_node():
    time = [index * STEP for index in range(3000)]
    flat = [0.6 - 0.02 * ramp(t, 2e-9) for t in time]
    with pytest.raises(lane_measure.MeasureError):
        model_bench.capacitances({"time": time, "n2_c": flat, "xcap.n3": flat})


def test_switch_charge_on_each_node(waves):
    data, _ = waves
    marks = {bit: ORIGIN + bit * PERIOD + 520e-12 for bit in range(len(PATTERN))}  # sense marks
    found = model_bench.switch_charge(data, VDD, marks, C_N2, C_N3)
    assert found["q_sw2"] == pytest.approx(C_N2 * SWITCH_N2, rel=0.01)
    assert found["q_sw3"] == pytest.approx(C_N3 * SWITCH_N3, rel=0.01)


def test_swing_per_bit_value(waves):
    data, bits = waves
    marks = {bit: ORIGIN + bit * PERIOD + 520e-12 for bit in range(len(PATTERN))}  # sense marks
    found = model_bench.swing(data, VDD, marks, bits)
    for previous in ("one", "zero"):
        assert found[f"swing_one_after_{previous}"] == pytest.approx(SWING_ONE, rel=0.01)
        assert found[f"swing_zero_after_{previous}"] == pytest.approx(SWING_ZERO, rel=0.01)


def test_swing_needs_every_pair_of_bits(waves):
    data, _ = waves
    marks = {bit: ORIGIN + bit * PERIOD + 520e-12 for bit in range(len(PATTERN))}  # sense marks
    with pytest.raises(lane_measure.MeasureError):
        model_bench.swing(data, VDD, marks, [1] * len(PATTERN))


def test_swing_to_the_wrong_rail_fails():
    data, bits = block_waves(swap_swing=True)
    marks = {bit: ORIGIN + bit * PERIOD + 520e-12 for bit in range(len(PATTERN))}  # sense marks
    with pytest.raises(lane_measure.MeasureError):
        model_bench.swing(data, VDD, marks, bits)


def test_decisions_give_the_known_parameters(waves):
    data, _ = waves
    found = model_bench.decisions(data, VDD, PATTERN, C_N2, C_N3)
    for one, name in ((1, "one"), (0, "zero")):
        assert found[f"share_{name}"] == pytest.approx(SHARE_ONE if one else SHARE_ZERO, abs=0.005)
        assert found[f"q_kb2_{name}"] == pytest.approx(C_N2 * KICK_N2, rel=0.05)
        assert found[f"q_kb3_{name}"] == pytest.approx(C_N3 * KICK_N3, rel=0.05)
        assert found[f"q_res2_{name}"] == pytest.approx(C_N2 * RESIDUAL_N2[one], rel=0.05)
        assert found[f"q_res3_{name}"] == pytest.approx(C_N3 * RESIDUAL_N3[one], rel=0.05)
    assert found["t_integration"] == pytest.approx(INTEGRATION, rel=0.05)


def test_decision_times_fit_the_logarithm(waves):
    data, _ = waves
    found = model_bench.decisions(data, VDD, PATTERN, C_N2, C_N3)
    for one, name in ((1, "one"), (0, "zero")):
        assert found[f"tau_{name}"] == pytest.approx(TAU[one], rel=0.05)
        assert found[f"t0_{name}"] == pytest.approx(T0[one], abs=5e-12)


def test_decisions_refuse_a_latch_on_the_wrong_side(waves):
    data, _ = waves
    swapped = dict(data)
    swapped["xdec.set"], swapped["xdec.reset"] = data["xdec.reset"], data["xdec.set"]
    with pytest.raises(lane_measure.NotMeasured):
        model_bench.decisions(swapped, VDD, PATTERN, C_N2, C_N3)


def test_decisions_need_both_sizes():
    pattern = (+4.4, -4.4, +4.4, -4.4, +4.4, -4.4)
    data, _ = block_waves(pattern=pattern)
    with pytest.raises(lane_measure.MeasureError):
        model_bench.decisions(data, VDD, pattern, C_N2, C_N3)


def test_noise_total_is_read_once():
    text = "No. of Data Rows : 1\nonoise_total = 6.119334e-04\ninoise_total = 3.99e+00\n"
    assert model_bench.noise_total(text, "onoise_total") == pytest.approx(6.119334e-4)
    with pytest.raises(model_bench.BenchError):
        model_bench.noise_total("onoise_total = nan\n", "onoise_total")
    with pytest.raises(model_bench.BenchError):
        model_bench.noise_total("inoise_total = 1e-3\n", "onoise_total")
    with pytest.raises(model_bench.BenchError):
        model_bench.noise_total(text + text, "onoise_total")


def test_spectrum_interpolates_on_a_log_scale(tmp_path):
    path = tmp_path / "noise.dat"
    path.write_text(" frequency inoise_spectrum onoise_spectrum\n 1e8 4e-9 1\n 1e10 1e-9 1\n")
    assert model_bench.spectrum_at(path, "inoise_spectrum", 1e9) == pytest.approx(2e-9, rel=1e-6)
    with pytest.raises(model_bench.BenchError):
        model_bench.spectrum_at(path, "inoise_spectrum", 1e11)
    path.write_text(" frequency inoise_spectrum\n 1e8 4e-9\n 1e10 x\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.spectrum_at(path, "inoise_spectrum", 1e9)
    with pytest.raises(model_bench.BenchError):
        model_bench.spectrum_at(tmp_path / "absent.dat", "inoise_spectrum", 1e9)


def test_pair_noise_over_the_integrator_band():
    assert model_bench.pair_noise(1e-8, 100e-12) == pytest.approx(1e-8 * math.sqrt(5e9), rel=1e-9)
    with pytest.raises(model_bench.BenchError):
        model_bench.pair_noise(1e-8, 0.0)


def test_error_pct_both_ways_and_refused_figures():
    assert model_bench.error_pct(105.0, 100.0) == pytest.approx(5.0)
    assert model_bench.error_pct(95.0, 100.0) == pytest.approx(5.0)
    assert model_bench.error_pct(50.0, 100.0) == pytest.approx(50.0)
    with pytest.raises(model_bench.BenchError):
        model_bench.error_pct(95.0, -100.0)
    with pytest.raises(model_bench.BenchError):
        model_bench.error_pct(math.nan, 100.0)


def test_model_figures_are_read_once():
    text = "diff_mv = 97.2\nmargin_one_mv = 97.2\nmargin_zero_mv = 116.8\nerrors = 0\n"
    found = model_bench.parse_figures(text, ("diff_mv", "errors"))
    assert found == {"diff_mv": 97.2, "errors": 0.0}
    with pytest.raises(model_bench.BenchError):
        model_bench.parse_figures(text.replace("97.2\n", "x\n"), ("diff_mv",))
    with pytest.raises(model_bench.BenchError):
        model_bench.parse_figures("errors = 0\n", ("diff_mv",))


def test_reference_needs_the_measured_bits():
    time = [index * STEP for index in range(3000)]
    data = {name: [0.0] * len(time) for name in model_bench.BLOCK_COLUMNS}
    data["time"] = time
    with pytest.raises(lane_measure.NotMeasured):
        model_bench.reference(data, VDD, VDD)


def test_main_fails_without_its_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_a_deck_that_ngspice_refuses_fails(tmp_path):
    (tmp_path / "broken.sp").write_text("broken\nR1 a 0 1k\nXnone a b missing_cell\n.control\ntran 1n 10n\n.endc\n.end\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.run_ngspice(tmp_path, "broken.sp", "broken.log")


def reference_waves(differences, bits):
    """Reference instance: N2 - N3 of each bit at its sense mark, latch and gate edges in place."""
    data = {name: [] for name in ["time"] + list(model_bench.BLOCK_COLUMNS)}
    for index in range(int((ORIGIN + len(bits) * PERIOD) / STEP)):
        t = index * STEP
        k = int((t - ORIGIN) // PERIOD)
        v = dict.fromkeys(model_bench.BLOCK_COLUMNS, 0.0)
        v.update({"pcr_ref": VDD, "n2_ref": 0.6, "xref.n3": 0.6})
        if k >= 0:
            start = ORIGIN + k * PERIOD
            v["tx"] = VDD * pulse(t, start, start + PERIOD / 2)
            v["expected"] = float(bits[k])
            v["d"] = VDD * bits[k] if t < start + 1450e-12 else VDD * bits[min(k + 1, len(bits) - 1)]
            v["pcr_ref"] = VDD * (1 - pulse(t, start + 200e-12, start + 1250e-12, 20e-12))
            v["sae_ref"] = VDD * pulse(t, start + 500e-12, start + 1200e-12, 200e-12)
            v["en_ref"] = VDD * pulse(t, start + 300e-12, start + 1300e-12, 20e-12)
            v["n2_ref"] += differences[k] * pulse(t, start + 300e-12, start + 1250e-12, 50e-12)
            latch = "xref.set" if bits[k] else "xref.reset"
            v[latch] = VDD * pulse(t, start + 750e-12, start + 1250e-12, 20e-12)
        for name, value in v.items():
            data[name].append(value)
        data["time"].append(t)
    return data


def test_reference_takes_the_worst_measured_bit_and_skips_the_warmup():
    bits = [1, 0] + [1, 0, 0, 1, 1, 0]
    differences = [0.01, -0.01] + [0.095, -0.12, -0.11, 0.101, 0.097, -0.118]
    found = model_bench.reference(reference_waves(differences, bits), VDD, VDD)
    assert found["sim_diff_mv"] == pytest.approx(95.0, abs=0.05)


def test_reference_sign_follows_the_bit_sent():
    bits = [1, 0] + [1, 0, 0, 1, 1, 0]
    differences = [0.01, -0.01] + [0.095, 0.02, -0.11, 0.101, 0.097, -0.118]
    found = model_bench.reference(reference_waves(differences, bits), VDD, VDD)
    assert found["sim_diff_mv"] == pytest.approx(-20.0, abs=0.05)

"""Sense enable after the transmitter's gate opens, on synthetic waveforms with known answers."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("lane_measure", ROOT / "benches/lane_measure.py")
lane_measure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane_measure)

VDD = 1.2
VDDTX = 1.0
PERIOD = 2e-9
STEP = 10e-12
BITS = 8


def ramp(t, start, width):
    return min(1.0, max(0.0, (t - start) / width))


def pulse(t, start, stop, width):
    return ramp(t, start, width) - ramp(t, stop, width)


def waves(sae_at=None, drop_sae=None, bits=BITS):
    """Gate opens 300 ps into each transmit phase and sense enable 500 ps in, at mid-edge."""
    sae_at = sae_at or {}
    data = {"time": [], "tx": [], "en": [], "sae": []}
    for index in range(int((bits + 1) * PERIOD / STEP)):
        t = index * STEP
        tx = en = sae = 0.0
        for k in range(bits + 1):
            rise = k * PERIOD + PERIOD / 2
            tx += VDDTX * pulse(t, rise, rise + PERIOD / 2, 1e-12)
            en += VDDTX * pulse(t, rise + 295e-12, rise + 1300e-12, 10e-12)
            if k != drop_sae:
                sae_rise = sae_at.get(k, 500e-12)
                sae += VDD * pulse(t, rise + sae_rise - 25e-12, rise + 1200e-12, 50e-12)
        data["time"].append(t)
        data["tx"].append(tx)
        data["en"].append(en)
        data["sae"].append(sae)
    return data


def test_known_delay():
    print("checking 200 ps from gate opening to sense enable")
    figures = lane_measure.sense_delay(waves(), VDD, VDDTX, bits=BITS)
    assert figures["sae_after_gate_min_ps"] == pytest.approx(200, abs=1)
    assert figures["sae_after_gate_max_ps"] == pytest.approx(200, abs=1)


@pytest.mark.parametrize("early, late", [(2, 5), (5, 2)])
def test_earliest_and_latest_in_either_order(early, late):
    print(f"checking an early bit {early} and a late bit {late}")
    data = waves(sae_at={early: 420e-12, late: 680e-12})
    figures = lane_measure.sense_delay(data, VDD, VDDTX, bits=BITS)
    assert figures["sae_after_gate_min_ps"] == pytest.approx(120, abs=1)
    assert figures["sae_after_gate_max_ps"] == pytest.approx(380, abs=1)


def test_sense_enable_before_the_gate_is_negative():
    print("checking a sense enable 100 ps before the gate opens")
    data = waves(sae_at={3: 200e-12})
    figures = lane_measure.sense_delay(data, VDD, VDDTX, bits=BITS)
    assert figures["sae_after_gate_min_ps"] == pytest.approx(-100, abs=1)


def test_falling_edge_is_not_taken():
    print("checking that sense enable's fall is not read as its rise")
    data = waves()
    data["sae"] = [VDD - value for value in data["sae"]]
    figures = lane_measure.sense_delay(data, VDD, VDDTX, bits=BITS)
    assert figures["sae_after_gate_min_ps"] == pytest.approx(925, abs=1)


def test_missing_sense_enable_fails():
    print("checking a bit without sense enable")
    with pytest.raises(lane_measure.NotMeasured):
        lane_measure.sense_delay(waves(drop_sae=4), VDD, VDDTX, bits=BITS)


def test_too_few_bits_fails():
    print("checking a run shorter than the pattern")
    with pytest.raises(lane_measure.NotMeasured):
        lane_measure.sense_delay(waves(bits=4), VDD, VDDTX, bits=BITS)


def test_garbled_file_fails(tmp_path, monkeypatch, capsys):
    print("checking a waveform file with an unparsed line")
    header = ["time"] + list(lane_measure.COLUMNS.values())
    (tmp_path / "lane.dat").write_text(" ".join(header) + "\n0 " + " ".join(["0"] * (len(header) - 1))
                                       + "\n1e-12 x\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VDDTX", "1.2")
    assert lane_measure.main() == 1
    assert "sae_after_gate" not in capsys.readouterr().out


def test_missing_file_fails(tmp_path, monkeypatch):
    print("checking a run folder without waveforms")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VDDTX", "1.2")
    assert lane_measure.main() == 1

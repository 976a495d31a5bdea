"""Lane window measurements on synthetic waveforms with known answers."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("lane_measure", ROOT / "benches/lane_measure.py")
lane_measure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane_measure)

VDD = 1.2
PERIOD = 2e-9
STEP = 5e-12
BITS = 130


def ramp(t, start, width):
    """0 before start, 1 after start + width, linear between."""
    return min(1.0, max(0.0, (t - start) / width))


def pulse(t, start, stop, width):
    return ramp(t, start, width) - ramp(t, stop, width)


def lane_waves(amplitudes=None, decisions=None, flip_expected=False, gate_early=False, drop_sae=None,
               releases=None, drop_pc=None):
    """Ideal lane: bit k is sent in [k T, (k + 1) T), its transmit phase in the second half."""
    amplitudes = amplitudes or {}
    decisions = decisions or {}
    releases = releases or {}
    pattern = [(k * 37 + 11) % 5 < 2 for k in range(BITS + 1)]
    names = list(lane_measure.COLUMNS.values())
    move = 50e-12 if gate_early else 400e-12
    rows = []
    for index in range(int(BITS * PERIOD / STEP)):
        t = index * STEP
        now = int(t // PERIOD)
        values = {"tx": 0.0, "xlanerx.sae": 0.0, "xlanerx.pc": VDD, "data_rx": 0.6, "xlanerx.xdata.n3": 0.6,
                  "xlanerx.xdata.sa_p": VDD, "xlanerx.xdata.sa_n": VDD, "xlanetx.en": 0.0}
        for k in (now - 1, now):
            if k < 0:
                continue
            rise = k * PERIOD + PERIOD / 2
            sign = 1 if pattern[k] else -1
            values["tx"] += VDD * pulse(t, rise, rise + PERIOD / 2, 1e-12)
            if k != drop_sae:
                values["xlanerx.sae"] += VDD * pulse(t, rise + 500e-12, rise + 1200e-12, 50e-12)
            if k != drop_pc:
                values["xlanerx.pc"] -= VDD * pulse(t, rise + releases.get(k, 200e-12), rise + 1250e-12, 20e-12)
            values["data_rx"] += sign * amplitudes.get(k, 0.2) * pulse(t, rise + 300e-12, rise + 1200e-12, 20e-12)
            losing = "xlanerx.xdata.sa_p" if pattern[k] else "xlanerx.xdata.sa_n"
            values[losing] -= VDD * pulse(t, rise + decisions.get(k, 650e-12), rise + 1210e-12, 20e-12)
            values["xlanetx.en"] += VDD * pulse(t, rise + 300e-12, rise + 1300e-12, 10e-12)
        sent = now if t - now * PERIOD >= move else now - 1
        values["xlanetx.d_out"] = VDD if sent >= 0 and pattern[sent] else 0.0
        values["expected"] = 1.0 if pattern[now] != flip_expected else 0.0
        rows.append([t] + [values[name] for name in names])
    return names, rows


def write(path, names, rows):
    lines = [" ".join(["time"] + names)]
    lines += [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(tmp_path, **options):
    path = write(tmp_path / "lane.dat", *lane_waves(**options))
    return lane_measure.measure(lane_measure.read_waveforms(path), VDD, VDD)


def test_known_lane_gives_known_figures(tmp_path):
    figures = run(tmp_path)
    print(figures)
    assert figures["diff_mv"] == pytest.approx(200, abs=1)
    assert figures["late_margin_ps"] == pytest.approx(1225 - 660, abs=6)
    assert figures["release_margin_ps"] == pytest.approx(1300 - 660, abs=6)
    assert figures["gate_margin_ps"] == pytest.approx(95, abs=6)
    assert figures["early_margin_ps"] == pytest.approx(305 - 210, abs=6)


@pytest.mark.parametrize("small, large", [(3, 90), (90, 3)])
def test_worst_bit_wins_in_either_order(tmp_path, small, large):
    figures = run(tmp_path, amplitudes={small: 0.09, large: 0.15}, decisions={small: 700e-12, large: 900e-12})
    assert figures["diff_mv"] == pytest.approx(90, abs=1)
    assert figures["late_margin_ps"] == pytest.approx(1225 - 910, abs=6)


@pytest.mark.parametrize("early, late", [(7, 77), (77, 7)])
def test_latest_precharge_release_wins_in_either_order(tmp_path, early, late):
    figures = run(tmp_path, releases={early: 250e-12, late: 280e-12})
    assert figures["early_margin_ps"] == pytest.approx(305 - 290, abs=6)


def test_precharge_released_after_the_gate_is_negative(tmp_path):
    figures = run(tmp_path, releases={33: 420e-12})
    assert figures["early_margin_ps"] == pytest.approx(305 - 430, abs=6)


def test_missing_precharge_release_fails(tmp_path):
    with pytest.raises(lane_measure.MeasureError):
        run(tmp_path, drop_pc=60)


def test_one_inverted_bit_gives_negative_margin(tmp_path):
    figures = run(tmp_path, amplitudes={20: -0.05})
    assert figures["diff_mv"] == pytest.approx(-50, abs=1)


def test_swapped_sign_is_negative(tmp_path):
    figures = run(tmp_path, flip_expected=True)
    assert figures["diff_mv"] == pytest.approx(-200, abs=1)


def test_data_moving_under_an_open_gate_is_negative(tmp_path):
    figures = run(tmp_path, gate_early=True)
    assert figures["gate_margin_ps"] < 0


def test_missing_sense_edge_fails(tmp_path):
    with pytest.raises(lane_measure.MeasureError):
        run(tmp_path, drop_sae=40)


def test_missing_file_fails(tmp_path):
    with pytest.raises(lane_measure.MeasureError):
        lane_measure.read_waveforms(tmp_path / "absent.dat")


def test_garbled_file_fails(tmp_path):
    names, rows = lane_waves()
    path = write(tmp_path / "lane.dat", names, rows[:50])
    path.write_text(path.read_text().replace("e-", "x-", 3))
    with pytest.raises(lane_measure.MeasureError):
        lane_measure.read_waveforms(path)


def test_missing_column_fails(tmp_path):
    names, rows = lane_waves()
    names = [name.replace("expected", "other") for name in names]
    path = write(tmp_path / "lane.dat", names, rows[:50])
    with pytest.raises(lane_measure.MeasureError):
        lane_measure.read_waveforms(path)


def test_lane_without_sense_edges_prints_no_figure(tmp_path, monkeypatch, capsys):
    write(tmp_path / "lane.dat", *lane_waves(drop_sae=40))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VDDTX", str(VDD))
    assert lane_measure.main() == 0
    assert " = " not in capsys.readouterr().out


def test_garbled_file_exits_non_zero(tmp_path, monkeypatch):
    names, rows = lane_waves()
    path = write(tmp_path / "lane.dat", names, rows[:50])
    path.write_text(path.read_text().replace("e-", "x-", 3))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VDDTX", str(VDD))
    assert lane_measure.main() == 1

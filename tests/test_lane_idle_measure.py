"""Clock-stop measurements on synthetic waveforms with known answers."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("lane_idle_measure", ROOT / "benches/lane_idle_measure.py")
lane_idle_measure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane_idle_measure)

VDD = 1.2
STEP = 50e-12
END = 1600e-9
DELAY = 0.3e-9
# (start, end, level) of each gap in the forwarded clock
STOPS = [(99e-9, 300e-9, 1), (316e-9, 516e-9, 0), (530e-9, 1530e-9, 0)]
NAMES = ["fclk", "xlanerx.ck", "xlanerx.pc", "xlanerx.sae"]


def fclk_at(t, stops):
    for start, end, level in stops:
        if start <= t < end:
            return level
    return int(t // 1e-9) % 2


def idle_waves(timeout=12e-9, stops=STOPS, glitch=None, stuck_pc=None, late=None):
    """fclk toggles every ns outside the gaps, and ck follows it 0.3 ns later.

    ck falls a timeout after a stop high begins. glitch = (gap, width) puts a ck pulse
    in the middle of that gap, stuck_pc = gap holds pc low over that gap's last 10 ns, and
    late = (gap, delay) makes ck follow that gap's first edge after delay."""
    rows = []
    for index in range(int(END / STEP)):
        t = index * STEP
        fclk = fclk_at(t, stops)
        ck = fclk_at(t - DELAY, stops)
        for number, (start, end, level) in enumerate(stops):
            if level and timeout is not None and start + timeout <= t < end + DELAY:
                ck = 0
            if late and late[0] == number and start + DELAY <= t < start + late[1]:
                ck = fclk_at(start - STEP, stops)
            if glitch and glitch[0] == number:
                middle = (start + end) / 2
                if middle <= t < middle + glitch[1]:
                    ck = 1 - ck
        pc = VDD * (1 - ck)
        if stuck_pc is not None and stops[stuck_pc][1] - 10e-9 <= t < stops[stuck_pc][1]:
            pc = 0.0
        rows.append([t, VDD * fclk, VDD * ck, pc, VDD * ck])
    return NAMES, rows


def write(path, names, rows):
    lines = [" ".join(["time"] + names)]
    lines += [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(tmp_path, **options):
    path = write(tmp_path / "idle.dat", *idle_waves(**options))
    return lane_idle_measure.measure(lane_idle_measure.read_waveforms(path), VDD, VDD)


def test_clean_stops_give_known_figures(tmp_path):
    figures = run(tmp_path)
    print(figures)
    assert figures["timeout_ns"] == pytest.approx(12.0, abs=0.1)
    assert figures["stop_high_edges"] == 0
    assert figures["stop_low_edges"] == 0
    assert figures["reset_edges"] == 0
    assert figures["stops_wrong"] == 0


def test_longer_timeout_is_read(tmp_path):
    assert run(tmp_path, timeout=24e-9)["timeout_ns"] == pytest.approx(24.0, abs=0.1)


@pytest.mark.parametrize("gap, name", [(0, "stop_high_edges"), (1, "stop_low_edges"), (2, "reset_edges")])
def test_pulse_in_a_stop_counts_two_edges(tmp_path, gap, name):
    figures = run(tmp_path, glitch=(gap, 2e-9))
    assert figures[name] == 2
    others = {"stop_high_edges", "stop_low_edges", "reset_edges"} - {name}
    assert all(figures[other] == 0 for other in others)


@pytest.mark.parametrize("gap, name", [(1, "stop_low_edges"), (2, "reset_edges")])
def test_late_response_to_the_last_edge_is_not_counted(tmp_path, gap, name):
    assert run(tmp_path, late=(gap, 1.2e-9))[name] == 0
    assert run(tmp_path, late=(gap, 1.8e-9))[name] == 1


def test_clock_stopped_high_without_timeout_fails(tmp_path):
    with pytest.raises(lane_idle_measure.MeasureError):
        run(tmp_path, timeout=None)


def test_wrong_precharge_level_is_counted(tmp_path):
    assert run(tmp_path, stuck_pc=1)["stops_wrong"] == 1


def test_missing_stop_fails(tmp_path):
    with pytest.raises(lane_idle_measure.MeasureError):
        run(tmp_path, stops=[STOPS[0], STOPS[2]])


def test_two_high_stops_fail(tmp_path):
    with pytest.raises(lane_idle_measure.MeasureError):
        run(tmp_path, stops=[STOPS[0], (317e-9, 516e-9, 1), STOPS[2]])


def test_missing_file_fails(tmp_path):
    with pytest.raises(lane_idle_measure.MeasureError):
        lane_idle_measure.read_waveforms(tmp_path / "absent.dat")


def test_garbled_file_fails(tmp_path):
    names, rows = idle_waves()
    path = write(tmp_path / "idle.dat", names, rows[:50])
    path.write_text(path.read_text().replace("e-", "x-", 3))
    with pytest.raises(lane_idle_measure.MeasureError):
        lane_idle_measure.read_waveforms(path)


def test_missing_column_fails(tmp_path):
    names, rows = idle_waves()
    names = [name.replace("xlanerx.sae", "other") for name in names]
    path = write(tmp_path / "idle.dat", names, rows[:50])
    with pytest.raises(lane_idle_measure.MeasureError):
        lane_idle_measure.read_waveforms(path)


def test_garbled_file_exits_non_zero(tmp_path, monkeypatch):
    names, rows = idle_waves()
    path = write(tmp_path / "idle.dat", names, rows[:50])
    path.write_text(path.read_text().replace("e-", "x-", 3))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VDDTX", str(VDD))
    assert lane_idle_measure.main() == 1


def test_figures_are_printed(tmp_path, monkeypatch, capsys):
    write(tmp_path / "idle.dat", *idle_waves())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VDDTX", str(VDD))
    assert lane_idle_measure.main() == 0
    out = capsys.readouterr().out
    assert "timeout_ns = 12.0" in out and "stop_low_edges = 0" in out

"""Slice figures on the lane measure's synthetic waveforms, renamed to the slice bench's columns."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


lane_tests = load("lane_tests", ROOT / "tests/test_lane_measure.py")
slice_measure = load("slice_measure", ROOT / "benches/slice_measure.py")
VDD = lane_tests.VDD
RENAMED = {"xlanerx.sae": "sae", "xlanerx.pc": "pc", "data_rx": "pad", "xlanerx.xdata.n3": "xdut.n3",
           "xlanerx.xdata.sa_p": "xdut.sa_p", "xlanerx.xdata.sa_n": "xdut.sa_n", "xlanerx.xdata.set": "xdut.set",
           "xlanerx.xdata.reset": "xdut.reset", "xlanetx.en": "en", "xlanetx.d_out": "d_out"}


def slice_file(path, stuck=None, **options):
    """Write the synthetic lane as a slice bench file, with q following the latch inputs."""
    names, rows = lane_tests.lane_waves(**options)
    set_index, reset_index = names.index("xlanerx.xdata.set"), names.index("xlanerx.xdata.reset")
    q = 0.0
    for row in rows:
        if row[1 + set_index] > VDD / 2:
            q = VDD
        if row[1 + reset_index] > VDD / 2:
            q = 0.0
        row.append(q if stuck is None else stuck)
    return lane_tests.write(path, [RENAMED.get(name, name) for name in names] + ["q"], rows)


def run(tmp_path, **options):
    path = slice_file(tmp_path / "slice.dat", **options)
    data = slice_measure.lane_measure.read_waveforms(path, slice_measure.COLUMNS)
    return slice_measure.measure(data, VDD, VDD)


def test_known_slice_gives_known_figures(tmp_path):
    figures = run(tmp_path)
    print(figures)
    assert figures["diff_mv"] == pytest.approx(200, abs=1)
    assert figures["decision_one_ps"] == pytest.approx(135, abs=3)
    assert figures["decision_zero_ps"] == pytest.approx(185, abs=3)
    assert figures["precharge_residual_mv"] == pytest.approx(2, abs=0.05)
    assert figures["errors"] == 0


def test_slice_reads_only_its_sixteen_bits(tmp_path):
    late = max(slice_measure.BITS + 3, 20)
    figures = run(tmp_path, decisions={late: 900e-12})
    assert figures["decision_one_ps" if lane_tests.PATTERN[late] else "decision_zero_ps"] < 200


@pytest.mark.parametrize("level, wrong", [(0.0, "ones"), (VDD, "zeros")])
def test_stuck_q_counts_every_bit_of_the_other_value(tmp_path, level, wrong):
    pattern = lane_tests.PATTERN[:slice_measure.BITS]
    expected = pattern.count(True) if wrong == "ones" else pattern.count(False)
    assert 0 < expected < slice_measure.BITS
    assert run(tmp_path, stuck=level)["errors"] == expected


def test_missing_q_column_fails(tmp_path):
    path = lane_tests.write(tmp_path / "slice.dat", *lane_tests.lane_waves())
    with pytest.raises(slice_measure.lane_measure.MeasureError):
        slice_measure.lane_measure.read_waveforms(path, slice_measure.COLUMNS)


def test_garbled_file_exits_non_zero(tmp_path, monkeypatch):
    path = slice_file(tmp_path / "slice.dat")
    text = path.read_text()
    path.write_text(text[:len(text) // 3].replace("e-", "x-", 3))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VDDTX", str(VDD))
    assert slice_measure.main() == 1

"""Logic bench log reading."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("sequencer_check", ROOT / "benches/logic/sequencer_check.py")
sequencer_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sequencer_check)

SUMMARY = ("checked 199999 cycles, 59023 bits, 10093 of them slow, 47485 requests, 976 mode changes, "
           "916 pin changes, 147 resets, 135 in data")
LOG = f"""sequencer_check: 49999 cycles, 14342 bits, 0 failures
failure at 260000 ps, cycle 256 after reset: req is 1, expected 0
{SUMMARY}
reset test: 1201 samples of 8 outputs
failures = 7
unknown_outputs = 3
sequencer_check finished
"""


def parse(text):
    return sequencer_check.parse_log(text)


def test_known_log():
    figures, coverage = parse(LOG)
    print(f"figures {figures}")
    assert figures == {"failures": 7, "unknown_outputs": 3}
    assert coverage["bits"] == 59023
    assert coverage["slow bits"] == 10093
    assert coverage["resets in data"] == 135
    assert coverage["reset samples"] == 1201


@pytest.mark.parametrize("broken", [
    "",
    LOG.replace("sequencer_check finished\n", ""),
    LOG.replace("failures = 7\n", ""),
    LOG.replace("unknown_outputs = 3\n", ""),
    LOG.replace("failures = 7", "failures = seven"),
    LOG.replace("unknown_outputs = 3", "unknown_outputs = -3"),
    LOG.replace("failures = 7\n", "failures = 7\nfailures = 0\n"),
    LOG.replace(SUMMARY + "\n", ""),
    LOG.replace("reset test: 1201 samples", "reset test: many samples"),
    LOG.replace("59023 bits", "590 bits"),
    LOG.replace("135 in data", "5 in data"),
    LOG.replace(SUMMARY, SUMMARY + "\n" + SUMMARY),
], ids=["empty", "unfinished", "no failures", "no unknown outputs", "word", "negative", "twice",
        "no coverage", "garbled reset test", "few bits", "few resets", "coverage twice"])
def test_broken_log_fails(broken):
    with pytest.raises(sequencer_check.CheckError) as error:
        parse(broken)
    print(f"refused: {error.value}")


def test_compile_error_exits_non_zero(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sequencer_check, "SOURCES", [*sequencer_check.SOURCES, "rtl/missing.sv"])
    assert sequencer_check.main() == 1
    assert not (tmp_path / "sequencer_check.log").exists()


def test_failed_simulator_raises(tmp_path):
    with pytest.raises(sequencer_check.CheckError):
        sequencer_check.run(["false"], tmp_path / "false.log")

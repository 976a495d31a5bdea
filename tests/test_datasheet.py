"""Datasheet tables"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import datasheet  # noqa: E402

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def energy_log(path, scale, bit_rate_gbps):
    lines = [f"{block}_pj = {scale * (index + 1):.4e}" for index, block in enumerate(datasheet.BLOCKS)]
    lines.append(f"pj_per_bit = {scale * 36:.4e}")
    lines.append(f"power_mw = {scale * 36 * bit_rate_gbps:.4e}")
    lines.append(f"clock_source_pj = {scale * 2:.4e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def edited_log(source, path, old, new):
    path.write_text(source.read_text().replace(old, new))
    return path


def test_energy_table_gives_both_speeds_and_power(tmp_path):
    print("datasheet: energy table from two known logs")
    table = datasheet.energy_table(energy_log(tmp_path / "fast.log", 0.1, 0.5), energy_log(tmp_path / "slow.log", 0.5, 0.1))
    assert "| sequencer | 0.100 | 0.500 |" in table
    assert "| vhalf_rx | 0.800 | 4.000 |" in table
    assert "| total | 3.600 | 18.000 |" in table
    # 3.6 pJ a bit at 500 Mb/s is 1.8 mW, 18 pJ at 100 Mb/s is 1.8 mW
    assert "| power, mW | 1.800 | 1.800 |" in table
    assert "| clock source, not in the total | 0.200 | 1.000 |" in table
    # vhalf_rx is the last block and the largest in the known logs, 8 of 36
    assert "At 500 Mb/s the largest block is vhalf_rx, with 0.800 pJ a bit (22% of the lane)." in table


def test_energy_table_names_the_largest_block_in_either_order(tmp_path):
    print("datasheet: the largest block is picked whichever comes first")
    fast = energy_log(tmp_path / "fast.log", 0.1, 0.5)
    slow = edited_log(fast, tmp_path / "slow.log", "sequencer_pj = 1.0000e-01", "sequencer_pj = 9.0000e-01")
    table = datasheet.energy_table(fast, slow)
    assert "At 500 Mb/s the largest block is vhalf_rx" in table
    assert "At 100 Mb/s the largest block is sequencer, with 0.900 pJ a bit" in table


def test_energy_table_needs_every_block(tmp_path):
    print("datasheet: a log without a block fails")
    fast = energy_log(tmp_path / "fast.log", 0.1, 0.5)
    for old, new in (("clock_rx_pj", "clock_rx_energy"), ("power_mw", "power")):
        with pytest.raises(datasheet.DatasheetError):
            datasheet.energy_table(fast, edited_log(fast, tmp_path / "slow.log", old, new))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.energy_table(fast, tmp_path / "missing.log")


def idle_logs(tmp_path, clock_text, vhalf_text):
    clock, vhalf = tmp_path / "clock.log", tmp_path / "vhalf.log"
    clock.write_text(clock_text)
    vhalf.write_text(vhalf_text)
    return clock, vhalf


def test_static_table_adds_both_generators(tmp_path):
    print("datasheet: static currents from two known logs")
    clock, vhalf = idle_logs(tmp_path, "pm_deg = 7.0e+01\nidle_ua = 4.25e+01\n", "iidle_ua = 2.5e+01\nirun_ua = 9.9e+01\n")
    table = datasheet.static_table(clock, vhalf)
    assert "| clock_rx | 42.5 uA |" in table
    assert "| 25.0 uA each |" in table
    assert "| total of both dies | 92.5 uA |" in table


def test_static_table_needs_both_figures(tmp_path):
    print("datasheet: a run log without its idle current, or no log, fails")
    clock, vhalf = idle_logs(tmp_path, "idd_ua = 4.25e+01\n", "iidle_ua = 2.5e+01\n")
    with pytest.raises(datasheet.DatasheetError, match="idle_ua"):
        datasheet.static_table(clock, vhalf)
    clock.write_text("idle_ua = 4.25e+01\n")
    vhalf.write_text("irun_ua = 2.5e+01\n")
    with pytest.raises(datasheet.DatasheetError, match="iidle_ua"):
        datasheet.static_table(clock, vhalf)
    with pytest.raises(datasheet.DatasheetError, match="no run log"):
        datasheet.static_table(clock, tmp_path / "missing.log")


def test_signoff_table_reads_rows(tmp_path):
    print("datasheet: signoff's table is read cell by cell")
    path = tmp_path / "table.md"
    path.write_text(HEADER + "| gain | at least 50 | 61.5 | dB | ss | 61.5 | 70 | met |\n")
    rows = datasheet.signoff_table(path)
    assert rows == [{"about": "gain", "limit": "at least 50", "worst": "61.5", "unit": "dB", "where": "ss",
                     "least": "61.5", "greatest": "70", "status": "met"}]


def test_signoff_table_rejects_garbled_or_missing(tmp_path):
    print("datasheet: a garbled or missing table fails")
    path = tmp_path / "table.md"
    path.write_text(HEADER + "| gain | at least 50 | 61.5 |\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.signoff_table(path)
    path.write_text("| Name | Value |\n|---|---|\n| gain | 1 |\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.signoff_table(path)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.signoff_table(tmp_path / "none.md")

"""Extracted pad-to-reference coupling read from small netlists with known answers."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("slice_coupling", ROOT / "benches/slice_coupling.py")
slice_coupling = importlib.util.module_from_spec(spec)
spec.loader.exec_module(slice_coupling)

NETLIST = """* data_rx, extracted
.subckt data_rx pad vhalf pc sae q vdd vss
X0 di_p pad tail vss sg13_lv_nmos w=3u l=0.2u
Cw0 pad n3 3e-17
Cw1 n3 PAD 0.04f
Cw2 pad vss 5.5f
Cw3 n3 di_n 70a
Cw4 pad
+ n3 20a
.ends
.subckt other pad n3
C1 pad n3 1p
.ends
"""


def test_both_orders_and_suffixes_add_up():
    assert slice_coupling.coupling(NETLIST) == pytest.approx(0.09e-15, rel=1e-6)


def test_other_nets_and_cells_are_left_out():
    assert slice_coupling.coupling(NETLIST, nets=("pad", "vss")) == pytest.approx(5.5e-15, rel=1e-6)
    assert slice_coupling.coupling(NETLIST, cell="other") == pytest.approx(1e-12, rel=1e-6)


def test_wiring_adds_every_capacitor_on_the_net():
    assert slice_coupling.wiring(NETLIST, "n3") == pytest.approx(0.16e-15, rel=1e-6)
    assert slice_coupling.wiring(NETLIST, "pad") == pytest.approx(5.59e-15, rel=1e-6)
    assert slice_coupling.wiring(NETLIST, "di_n") == pytest.approx(0.07e-15, rel=1e-6)


def test_wiring_of_an_absent_net_fails():
    with pytest.raises(slice_coupling.CouplingError):
        slice_coupling.wiring(NETLIST, "tail")


def test_schematic_without_capacitors_fails():
    with pytest.raises(slice_coupling.CouplingError):
        slice_coupling.coupling(".subckt data_rx pad n3\nX0 a b c d sg13_lv_nmos\n.ends\n")


def test_missing_cell_fails():
    with pytest.raises(slice_coupling.CouplingError):
        slice_coupling.coupling(NETLIST.replace("data_rx", "data_tx"))


def test_unfinished_cell_fails():
    with pytest.raises(slice_coupling.CouplingError):
        slice_coupling.coupling(NETLIST.split(".ends")[0])


def test_garbled_value_fails():
    with pytest.raises(slice_coupling.CouplingError):
        slice_coupling.coupling(NETLIST.replace("0.04f", "0.O4f"))


def test_main_prints_the_figure(tmp_path, monkeypatch, capsys):
    path = tmp_path / "netlist.spice"
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    wired = NETLIST.replace(".ends", "\n".join(f"Cx{index} {net} vss 1f" for index, net in enumerate(slice_coupling.WIRED)) + "\n.ends", 1)
    path.write_text(wired)
    assert slice_coupling.main() == 0
    out = capsys.readouterr().out
    assert "pad_n3_ff = 0.0900" in out
    assert "pad_wiring_ff = 6.590" in out
    assert "n3_wiring_ff = 1.160" in out
    assert "tail_wiring_ff = 1.000" in out


def test_main_fails_without_an_inner_net(tmp_path, monkeypatch):
    path = tmp_path / "netlist.spice"
    path.write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    assert slice_coupling.main() == 1


def test_main_fails_without_a_netlist(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    assert slice_coupling.main() == 1

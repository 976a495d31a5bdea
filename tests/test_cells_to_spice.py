"""Kit-cell netlist with SPEF wiring."""

import json
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "cells_to_spice.py"

KIT = """\
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_buf_4 X A VDD VSS
.ends
"""

# Two cells in a row: a buffer from a port into a bus bit, and an inverter to the output
NETLIST = {
    "modules": {
        "sequencer": {
            "ports": {
                "clk": {"direction": "input", "bits": [2]},
                "fclk": {"direction": "output", "bits": [3]},
            },
            "cells": {
                "buffer": {"type": "sg13g2_buf_4", "connections": {"A": [2], "X": [5]}},
                "inverter": {"type": "sg13g2_inv_1", "connections": {"A": [5], "Y": [3]}},
            },
            "netnames": {
                "clk": {"bits": [2]},
                "fclk": {"bits": [3]},
                "step": {"bits": [4, 5, 6], "offset": 1},
            },
        }
    }
}

SPEF = """\
*SPEF "ieee 1481-1999"
*DESIGN "sequencer"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM

*NAME_MAP
*1 clk
*2 step\\[2\\]

*PORTS
clk I
fclk O

*D_NET *1 0.0025
*CONN
*P clk I
*I buffer:A I *D sg13g2_buf_4
*CAP
1 clk 0.002
2 buffer:A *2:3 0.0005
*RES
1 clk buffer:A 12.5
*END

*D_NET *2 0.004
*CONN
*I buffer:X O *D sg13g2_buf_4
*I inverter:A I *D sg13g2_inv_1
*CAP
1 buffer:X 0.0035
2 buffer:A *2:3 0.0005
*END

*D_NET fclk 0.0011
*CONN
*P fclk O
*I inverter:Y O *D sg13g2_inv_1
*END
"""


def run(tmp_path, spef=SPEF, netlist=NETLIST, spef_name="wiring.spef"):
    (tmp_path / "netlist.json").write_text(json.dumps(netlist))
    (tmp_path / "kit.spice").write_text(KIT)
    if spef is not None:
        (tmp_path / spef_name).write_text(spef)
    output = tmp_path / "cells.spice"
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "netlist.json", "kit.spice", "--top", "sequencer",
         "--name", "sequencer_cells", "--ports", "clk fclk", "--spef", "wiring.spef", "--output", str(output)],
        cwd=tmp_path, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result, output


def capacitors(output):
    values = {}
    for line in output.read_text().splitlines():
        if line.startswith("cwire_"):
            name, node, ground, value = line.split()
            assert ground == "vss"
            values[node] = float(value)
    return values


def test_known_answer_in_picofarads(tmp_path):
    result, output = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert capacitors(output) == pytest.approx({"clk": 2.5e-15, "step_1": 4.0e-15, "fclk": 1.1e-15})
    text = output.read_text()
    assert "x0 step_1 clk vdd vss sg13g2_buf_4" in text
    assert text.index("cwire_") > text.index("x1 ")
    assert text.rstrip().endswith(".ends sequencer_cells")
    assert "3 nets, 7.60 fF in all" in result.stdout


def test_unit_from_header(tmp_path):
    result, output = run(tmp_path, SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))
    assert result.returncode == 0, result.stderr
    assert capacitors(output) == pytest.approx({"clk": 2.5e-18, "step_1": 4.0e-18, "fclk": 1.1e-18})

    result, output = run(tmp_path, SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 10 FF"))
    assert result.returncode == 0, result.stderr
    assert capacitors(output)["clk"] == pytest.approx(2.5e-17)


def test_upto_bus(tmp_path):
    # Index 3 of step[1:3] is its first bit
    netlist = json.loads(json.dumps(NETLIST))
    netlist["modules"]["sequencer"]["netnames"]["step"]["upto"] = 1
    result, output = run(tmp_path, SPEF.replace("*2 step\\[2\\]", "*2 step\\[3\\]"), netlist)
    assert result.returncode == 0, result.stderr
    assert capacitors(output) == pytest.approx({"clk": 2.5e-15, "step_0": 4.0e-15, "fclk": 1.1e-15})


def test_net_missing_from_netlist(tmp_path):
    result, _ = run(tmp_path, SPEF.replace("*D_NET fclk", "*D_NET rx_clk"))
    assert result.returncode != 0
    assert "net rx_clk of the SPEF is not in the netlist" in result.stderr


@pytest.mark.parametrize("before, after, why", [
    ("*D_NET *2 0.004", "*D_NET *2", "net header not understood"),
    ("*D_NET *2 0.004", "*D_NET *2 4,0e-3", "net capacitance not a number"),
    ("*D_NET *2 0.004", "*D_NET *7 0.004", "net index not in the name map"),
    ("*C_UNIT 1 PF", "*C_UNIT 1 PICO", "capacitance unit not understood"),
    ("*C_UNIT 1 PF", "*C_UNIT PF", "capacitance unit not understood"),
    ("*C_UNIT 1 PF\n", "", "net before the *C_UNIT line"),
    ("*2 step\\[2\\]", "*2 step [2]", "name map entry not understood"),
    ("1 buffer:X 0.0035\n2 buffer:A *2:3 0.0005\n*END", "1 buffer:X 0.0035", "has no *END"),
])
def test_garbled_line(tmp_path, before, after, why):
    assert before in SPEF
    result, _ = run(tmp_path, SPEF.replace(before, after, 1))
    assert result.returncode != 0
    assert why in result.stderr


def test_missing_file(tmp_path):
    result, output = run(tmp_path, spef=None)
    assert result.returncode != 0
    assert "cannot read wiring.spef" in result.stderr
    assert not output.exists()


def test_without_spef(tmp_path):
    (tmp_path / "netlist.json").write_text(json.dumps(NETLIST))
    (tmp_path / "kit.spice").write_text(KIT)
    output = tmp_path / "cells.spice"
    subprocess.run([sys.executable, str(SCRIPT), "netlist.json", "kit.spice", "--top", "sequencer",
                    "--name", "sequencer_cells", "--output", str(output)], cwd=tmp_path, check=True)
    assert capacitors(output) == {}

#!/usr/bin/env python3
"""Write a Yosys JSON netlist of kit cells as a SPICE subcircuit."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
OUTPUTS = {"X", "Y", "Q", "Q_N", "GCLK", "L_HI", "L_LO"}
CAPACITANCE_UNITS = {"FF": 1e-15, "PF": 1e-12}


def kit_pin_orders(spice_path):
    """Pin order of every subcircuit in the kit's SPICE library."""
    orders = {}
    for line in Path(spice_path).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            orders[fields[1]] = fields[2:]
    if not orders:
        raise SystemExit(f"cells_to_spice: no subcircuits in {spice_path}")
    return orders


def net_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))


def spef_name(name):
    return re.sub(r"\\(.)", r"\1", name)


def read_spef(path):
    """Total capacitance of every net in a SPEF file, in farads."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SystemExit(f"cells_to_spice: cannot read {path}: {error.strerror}")

    def garbled(number, why):
        raise SystemExit(f"cells_to_spice: {path} line {number}: {why}: {lines[number - 1].strip()}")

    unit = None
    name_map = {}
    totals = {}
    in_name_map = False
    open_net = None
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("//"):
            continue
        keyword = fields[0]

        # Collect the name map
        if keyword == "*NAME_MAP":
            in_name_map = True
            continue
        if in_name_map and re.fullmatch(r"\*\d+", keyword):
            if len(fields) != 2:
                garbled(number, "name map entry not understood")
            name_map[keyword] = spef_name(fields[1])
            continue
        in_name_map = False

        # Take the capacitance unit from the header
        if keyword == "*C_UNIT":
            if len(fields) != 3 or fields[2].upper() not in CAPACITANCE_UNITS:
                garbled(number, "capacitance unit not understood")
            try:
                unit = float(fields[1]) * CAPACITANCE_UNITS[fields[2].upper()]
            except ValueError:
                garbled(number, "capacitance unit not understood")
            continue

        # Read each net's total
        if keyword == "*D_NET":
            if open_net:
                garbled(number, f"net {open_net} has no *END")
            if len(fields) != 3:
                garbled(number, "net header not understood")
            if unit is None:
                garbled(number, "net before the *C_UNIT line")
            if fields[1].startswith("*") and fields[1] not in name_map:
                garbled(number, "net index not in the name map")
            name = name_map.get(fields[1], spef_name(fields[1]))
            try:
                total = float(fields[2]) * unit
            except ValueError:
                garbled(number, "net capacitance not a number")
            if not math.isfinite(total) or total < 0:
                garbled(number, "net capacitance out of range")
            if name in totals:
                garbled(number, f"net {name} given twice")
            totals[name] = total
            open_net = name
        elif keyword == "*END":
            if not open_net:
                garbled(number, "*END outside a net")
            open_net = None

    if open_net:
        raise SystemExit(f"cells_to_spice: {path} ends inside net {open_net}")
    if not totals:
        raise SystemExit(f"cells_to_spice: no nets in {path}")
    return totals


def bit_names(name, net):
    """Each bit of a net under its Verilog name, as a SPEF file gives it."""
    base = name.lstrip("\\")
    bits = net["bits"]
    if len(bits) == 1:
        return [(base, bits[0])]
    offset = net.get("offset", 0)
    indices = [offset + len(bits) - 1 - index if net.get("upto") else offset + index
               for index in range(len(bits))]
    return [(f"{base}[{index}]", bit) for index, bit in zip(indices, bits)]


def wiring_lines(module, names, wiring):
    """A capacitor to ground for each net of the SPEF, with the total per netlist node."""
    bits = {}
    for name, net in module["netnames"].items():
        bits.update(bit_names(name, net))

    # Sum per node, since two names of one node would each come with their own total
    node_totals = {}
    for name, capacitance in sorted(wiring.items()):
        bit = bits.get(name)
        if bit is None:
            raise SystemExit(f"cells_to_spice: net {name} of the SPEF is not in the netlist")
        if not isinstance(bit, int):
            raise SystemExit(f"cells_to_spice: net {name} of the SPEF is a constant in the netlist")
        node_totals[names[bit]] = node_totals.get(names[bit], 0.0) + capacitance

    # Lump the coupling capacitance to ground
    # A SPEF net's total already counts each coupling capacitor on both of its nets. Grounding it is
    # exact for an edge whose neighbour holds still, and edges that move together or apart err in
    # opposite directions.
    lines = ["* wiring"]
    for node, capacitance in sorted(node_totals.items()):
        if capacitance > 0:
            lines.append(f"cwire_{node} {node} vss {capacitance:.6g}")
    return lines


def convert(netlist, top, orders, subckt_name, port_order=None, wiring=None):
    module = netlist["modules"].get(top)
    if module is None:
        raise SystemExit(f"cells_to_spice: no module {top} in the netlist")

    # Name each bit after its first public net
    names = {}
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                width = len(net["bits"])
                names[bit] = net_name(name) if width == 1 else f"{net_name(name)}_{index}"

    # Keep the ports in the order asked for, since a routed netlist lists them by name
    module_ports = module["ports"]
    if port_order:
        if sorted(port_order) != sorted(module_ports):
            raise SystemExit(f"cells_to_spice: ports {' '.join(port_order)} do not match {' '.join(module_ports)}")
        module_ports = {name: module_ports[name] for name in port_order}
    ports = []
    for name, port in module_ports.items():
        ports += [names[bit] for bit in port["bits"]]

    lines = [f".subckt {subckt_name} {' '.join(ports)} vdd vss"]
    for index, (cell_name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in orders:
            raise SystemExit(f"cells_to_spice: {kind} is not a kit cell")
        pins = []
        for pin in orders[kind]:
            if pin in SUPPLIES:
                pins.append(SUPPLIES[pin])
                continue
            bits = cell["connections"].get(pin)
            # Leave an output that the netlist omits on a node of its own, as on the clock
            # tree's dummy loads
            if bits is None and pin in OUTPUTS:
                pins.append(f"open_{index}_{pin.lower()}")
                continue
            if bits is None or len(bits) != 1 or not isinstance(bits[0], int):
                raise SystemExit(f"cells_to_spice: {cell_name} pin {pin} is unconnected or constant")
            pins.append(names[bits[0]])
        lines.append(f"x{index} {' '.join(pins)} {kind}")
    if wiring:
        lines += wiring_lines(module, names, wiring)
    lines.append(f".ends {subckt_name}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys write_json output")
    parser.add_argument("kit_spice", help="the kit's standard-cell SPICE library")
    parser.add_argument("--top", required=True)
    parser.add_argument("--name", required=True, help="name of the written subcircuit")
    parser.add_argument("--output", required=True)
    parser.add_argument("--ports", help="the subcircuit's port order, with spaces between names")
    parser.add_argument("--spef", help="parasitics of the same netlist, whose net totals are added as capacitors")
    options = parser.parse_args()

    netlist = json.loads(Path(options.netlist).read_text())
    wiring = None
    sources = options.netlist
    if options.spef:
        wiring = read_spef(options.spef)
        sources += f" and {options.spef}"
        print(f"cells_to_spice: read {len(wiring)} nets, {sum(wiring.values()) * 1e15:.2f} fF in all, "
              f"from {options.spef}")
    text = convert(netlist, options.top, kit_pin_orders(options.kit_spice), options.name,
                   options.ports.split() if options.ports else None, wiring)
    header = f"* {options.name}: generated by scripts/cells_to_spice.py from {sources}\n"
    Path(options.output).write_text(header + text)
    cells = sum(1 for line in text.splitlines() if line.startswith("x"))
    capacitors = sum(1 for line in text.splitlines() if line.startswith("cwire_"))
    print(f"cells_to_spice: wrote {options.output}, {cells} cells and {capacitors} wiring capacitors")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# Yosys's write_spice orders each cell's pins as the Liberty does, not as the kit's SPICE subcircuits do, and leaves out VDD and VSS, so the netlist is written here from the kit's SPICE.
"""Turn the Yosys JSON of the mapped sequencer into a SPICE subcircuit of SG13G2 cells."""

import argparse
import json
import os
import re
import sys
from collections import Counter
from pathlib import Path

TOP = "sequencer"
SUBCKT = "sequencer_cells"
# as the wrapper orders its pins, with clk for sq_cmos and the arms that its clamps invert
PORT_ORDER = ["en", "blank1", "blank0", "data_n", "clk", "arm_a", "arm_b"]
SUPPLIES = {"VDD": "vcc", "VSS": "vss"}
CONSTANTS = {"0": "vss", "1": "vcc"}
CELLS_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class NetlistError(Exception):
    pass


def read_cell_ports(path):
    """Port order of every .subckt in a SPICE library, keyed by lower-case name."""
    ports = {}
    lines = Path(path).read_text().splitlines()
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.lower().startswith(".subckt"):
            fields = line.split()[1:]
            while index + 1 < len(lines) and lines[index + 1].startswith("+"):
                index += 1
                fields += lines[index][1:].split()
            name = fields[0]
            # parameters such as w=1u are not ports
            ports[name.lower()] = [field for field in fields[1:] if "=" not in field]
        index += 1
    if not ports:
        raise NetlistError(f"no .subckt found in {path}")
    return ports


def sanitize(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_") or "n"


def bit_names(name, netname):
    """SPICE names of a bus's bits in Yosys order (LSB first): blank[1] becomes blank1."""
    bits = netname["bits"]
    if len(bits) == 1:
        return [sanitize(name)]
    offset = netname.get("offset", 0)
    indices = [offset + position for position in range(len(bits))]
    if netname.get("upto", 0):
        indices.reverse()
    return [f"{sanitize(name)}{index}" for index in indices]


def build(design, cell_ports, port_order):
    modules = design.get("modules", {})
    if TOP not in modules:
        raise NetlistError(f"module {TOP} not in the JSON (found: {', '.join(sorted(modules))})")
    module = modules[TOP]
    netnames = module.get("netnames", {})

    # ports
    names = {}
    directions = {}
    for port, info in module["ports"].items():
        netname = netnames.get(port, {"bits": info["bits"]})
        for bit, spice_name in zip(info["bits"], bit_names(port, netname)):
            if isinstance(bit, str):
                raise NetlistError(
                    f"port bit {spice_name} is the constant {bit!r}, which a subcircuit port "
                    "can't carry; map it to a tie cell in synthesis (hilomap)")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {spice_name} are the same net")
            names[bit] = spice_name
            directions[spice_name] = info["direction"]
    if sorted(directions) != sorted(port_order):
        raise NetlistError(
            f"module ports {sorted(directions)} differ from the subcircuit's {sorted(port_order)}")
    taken = set(names.values()) | set(SUPPLIES.values())

    # internal net names
    for name, netname in sorted(netnames.items()):
        if netname.get("hide_name", 0):
            continue
        for bit, spice_name in zip(netname["bits"], bit_names(name, netname)):
            if isinstance(bit, int) and bit not in names and spice_name not in taken:
                names[bit] = spice_name
                taken.add(spice_name)

    def net(bit):
        if isinstance(bit, str):
            if bit not in CONSTANTS:
                raise NetlistError(f"constant {bit!r} has no supply to map to")
            return CONSTANTS[bit]
        if bit not in names:
            names[bit] = f"n{bit}"
        return names[bit]

    # drivers
    drivers = {}
    for port, info in module["ports"].items():
        if info["direction"] != "output":
            for bit in info["bits"]:
                drivers[bit] = f"input {net(bit)}"
    for instance, cell in module["cells"].items():
        for pin, direction in cell.get("port_directions", {}).items():
            if direction == "input":
                continue
            for bit in cell["connections"].get(pin, []):
                if isinstance(bit, str):
                    raise NetlistError(f"{cell['type']} {instance} output {pin} is tied to {bit!r}")
                if bit in drivers:
                    raise NetlistError(
                        f"net {net(bit)} has two drivers: {drivers[bit]} and {cell['type']}.{pin}")
                drivers[bit] = f"{cell['type']}.{pin}"

    # instances
    lines = []
    counts = Counter()
    tied = []
    for number, (instance, cell) in enumerate(module["cells"].items(), start=1):
        kind = cell["type"]
        if kind.lower() not in cell_ports:
            raise NetlistError(f"cell {kind} ({instance}) has no .subckt in the cell SPICE")
        pin_directions = cell.get("port_directions")
        if not pin_directions:
            raise NetlistError(f"cell {kind} ({instance}) has no pin directions in the JSON")
        connections = cell["connections"]
        spice_pins = cell_ports[kind.lower()]
        extra = set(connections) - set(spice_pins)
        if extra:
            raise NetlistError(f"{kind} ({instance}) pins {sorted(extra)} are not in its .subckt")
        nodes = []
        for pin in spice_pins:
            if pin in SUPPLIES and pin not in connections:
                nodes.append(SUPPLIES[pin])
                continue
            direction = pin_directions.get(pin)
            if direction is None:
                raise NetlistError(f"{kind} pin {pin} is in its .subckt but not in the Liberty")
            bits = connections.get(pin)
            if not bits:
                if direction == "output":
                    # an unused output still needs a node of its own
                    nodes.append(f"open{number}_{sanitize(pin)}")
                    continue
                raise NetlistError(f"{kind} ({instance}) input {pin} is unconnected")
            if len(bits) != 1:
                raise NetlistError(f"{kind} ({instance}) pin {pin} has {len(bits)} bits")
            bit = bits[0]
            if direction == "input":
                if isinstance(bit, str):
                    if bit not in CONSTANTS:
                        raise NetlistError(
                            f"{kind} ({instance}) input {pin} is the constant {bit!r}, "
                            "which maps to neither supply")
                    tied.append(f"{kind}.{pin} -> {net(bit)}")
                elif bit not in drivers:
                    raise NetlistError(
                        f"{kind} ({instance}) input {pin} is unconnected (net {net(bit)} has no driver)")
            nodes.append(net(bit))
        lines.append(f"x{number} {' '.join(nodes)} {kind}")
        counts[kind] += 1

    for port, direction in directions.items():
        if direction == "output":
            bit = next(bit for bit, name in names.items() if name == port)
            if bit not in drivers:
                raise NetlistError(f"output {port} has no driver")

    return lines, counts, tied


def write_spice(path, source, lines, counts, tied, port_order):
    header = [
        f"* Generated by scripts/cells_to_spice.py from {Path(source).name}, do not edit",
        "* cells: " + ", ".join(f"{kind} {count}" for kind, count in sorted(counts.items())),
    ]
    if tied:
        header.append("* constant inputs tied to the supplies: " + ", ".join(tied))
    body = [f".subckt {SUBCKT} vcc vss {' '.join(port_order)}", *lines, f".ends {SUBCKT}"]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(header + body) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="Yosys write_json output")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--cells", help="standard-cell SPICE (default: the kit's under $PDK_ROOT)")
    parser.add_argument("--ports", nargs="+", default=PORT_ORDER,
                        help=f"subcircuit port order after vcc and vss (default: {' '.join(PORT_ORDER)})")
    arguments = parser.parse_args()

    cells = arguments.cells
    if cells is None:
        if "PDK_ROOT" not in os.environ:
            sys.exit("cells_to_spice: PDK_ROOT is not set and --cells is not given")
        cells = os.path.join(os.environ["PDK_ROOT"], CELLS_SPICE)
    try:
        cell_ports = read_cell_ports(cells)
        design = json.loads(Path(arguments.json).read_text())
        lines, counts, tied = build(design, cell_ports, arguments.ports)
    except (NetlistError, OSError, json.JSONDecodeError, KeyError) as error:
        sys.exit(f"cells_to_spice: {arguments.json}: {error}")

    write_spice(arguments.output, arguments.json, lines, counts, tied, arguments.ports)
    for kind, count in sorted(counts.items()):
        print(f"{kind} {count}")
    print(f"total {sum(counts.values())}")
    for item in tied:
        print(f"tied {item}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Write the whole pomspike macro as one SPICE netlist and its CDL for the kit's KLayout LVS."""

import argparse
import os
import re
import sys
from collections import Counter
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sp_to_cdl  # noqa: E402

TOP = "pomspike"
ROUTED = "sequencer_routed"
WRAPPER = "sequencer"
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
SUPPLIES = {"VDD": "vcc", "VSS": "vss"}

# flow port to macro net, in the routed subcircuit's port order after vcc and vss
FLOW_PORTS = {
    "clk": "sq_cmos",
    "en": "en_i",
    "blank[1]": "blank1",
    "blank[0]": "blank0",
    "data_n": "data_n",
    "arm_a": "arm_a",
    "arm_b": "arm_b",
}
# each clamp is a kit inverter of its arm
CLAMPS = {"clamp_a": "arm_a", "clamp_b": "arm_b"}


class NetlistError(Exception):
    pass


# SPICE reading

def spice_lines(text):
    """Logical lines with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = re.split(r"\s\$|^\$", line)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"continuation with nothing before it: {line}")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def subcircuits(text):
    """Every .subckt as (ports, body lines), keyed by name."""
    found = {}
    current = None
    for line in spice_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current:
                raise NetlistError(f"nested .subckt {words[1]} in {current}")
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            if not current:
                raise NetlistError(f".ends without .subckt: {line}")
            current = None
        elif current:
            found[current][1].append(line)
        elif not keyword.startswith("."):
            raise NetlistError(f"element outside a subcircuit: {line}")
    if current:
        raise NetlistError(f".subckt {current} has no .ends")
    return found


def kit_cells(spice_path, cdl_path):
    """Port order from the kit's SPICE, directions and CDL bodies from its CDL."""
    ports = {name: pins for name, (pins, _) in subcircuits(Path(spice_path).read_text()).items()}
    if not ports:
        raise NetlistError(f"no .subckt in {spice_path}")
    directions = {}
    bodies = {}
    current = None
    for line in Path(cdl_path).read_text().splitlines():
        words = line.split()
        if words and words[0].upper() == ".SUBCKT":
            current = words[1]
            directions[current] = {}
            bodies[current] = [line]
        elif current:
            bodies[current].append(line)
            if line.startswith("*.PININFO"):
                for item in words[1:]:
                    pin, direction = item.split(":")
                    directions[current][pin] = direction
            if words and words[0].upper() == ".ENDS":
                current = None
    return ports, directions, {name: "\n".join(lines) + "\n" for name, lines in bodies.items()}


# Verilog reading

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/|\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<number>\d*'[bBhHdDoO][0-9a-fA-FxXzZ_]+|\d+)
  | (?P<symbol>[()\[\]{}.,;:=\#])
""", re.VERBOSE | re.DOTALL)


def tokens(text):
    position = 0
    found = []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"line {line}: can't read {text[position:position + 20]!r}")
        kind = match.lastgroup
        if kind == "escaped":
            found.append(match.group()[1:])
        elif kind not in ("space", "comment"):
            found.append(match.group())
        position = match.end()
    return found


def read_verilog(text, module_name):
    """Ports (bit names in declared order), directions, nets and instances of one flat module."""
    words = tokens(text)
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(words):
            raise NetlistError("the Verilog ends early")
        word = words[position]
        if expected is not None and word != expected:
            raise NetlistError(f"expected {expected!r} before {' '.join(words[position:position + 6])!r}")
        position += 1
        return word

    def peek():
        return words[position] if position < len(words) else None

    def bit_range():
        take("[")
        high = int(take())
        take(":")
        low = int(take())
        take("]")
        step = -1 if high >= low else 1
        return list(range(high, low + step, step))

    modules = []
    result = None
    while position < len(words):
        take("module")
        name = take()
        modules.append(name)
        header = []
        take("(")
        while peek() != ")":
            header.append(take())
            if peek() == ",":
                take()
        take(")")
        take(";")
        declared = {}
        directions = {}
        instances = []
        while peek() != "endmodule":
            word = take()
            if word in ("input", "output", "inout", "wire"):
                indices = bit_range() if peek() == "[" else None
                while True:
                    net = take()
                    declared[net] = indices
                    if word != "wire":
                        directions[net] = word
                    if take() == ";":
                        break
            elif word == "assign":
                raise NetlistError(f"module {name}: assign statements are not handled")
            else:
                cell = word
                instance = take()
                take("(")
                pins = {}
                while peek() != ")":
                    take(".")
                    pin = take()
                    take("(")
                    if peek() == ")":
                        net = None
                    else:
                        net = take()
                        if peek() == "[":
                            take("[")
                            net = f"{net}[{int(take())}]"
                            take("]")
                        elif re.match(r"\d", net) or net == "{":
                            raise NetlistError(
                                f"{cell} {instance} pin {pin}: constants and concatenations are not handled")
                    take(")")
                    if pin in pins:
                        raise NetlistError(f"{cell} {instance} pin {pin} is connected twice")
                    pins[pin] = net
                    if peek() == ",":
                        take()
                take(")")
                take(";")
                instances.append((cell, instance, pins))
        take("endmodule")
        if name == module_name:
            result = (header, declared, directions, instances)
    if result is None:
        raise NetlistError(f"no module {module_name} (found: {', '.join(modules) or 'none'})")
    if len(modules) > 1:
        raise NetlistError(f"{len(modules)} modules; the routed netlist must be flat")
    header, declared, directions, instances = result

    def bits(net):
        indices = declared[net]
        return [net] if indices is None else [f"{net}[{index}]" for index in indices]

    ports = []
    for port in header:
        if port not in directions:
            raise NetlistError(f"port {port} has no direction")
        ports += [(bit, directions[port]) for bit in bits(port)]
    nets = {bit for net in declared for bit in bits(net)}
    for cell, instance, pins in instances:
        for pin, net in pins.items():
            if net is not None and net not in nets:
                if net in declared:
                    raise NetlistError(f"{cell} {instance} pin {pin}: bus {net} on a one-bit pin")
                raise NetlistError(f"{cell} {instance} pin {pin}: net {net} is not declared")
    return ports, instances


# routed sequencer

def spice_name(name):
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return name if name[:1].isalpha() else "n" + name


def routed_subckt(verilog_text, module_name, cell_ports, cell_directions, port_map):
    ports, instances = read_verilog(verilog_text, module_name)
    port_names = [name for name, _ in ports]
    if sorted(port_names) != sorted(port_map):
        raise NetlistError(f"module {module_name} ports {sorted(port_names)} differ from the map's {sorted(port_map)}")

    names = dict(port_map)
    taken = set(names.values()) | set(SUPPLIES.values())

    def net(verilog_net):
        if verilog_net not in names:
            name = spice_name(verilog_net)
            if name in taken:
                raise NetlistError(f"net {verilog_net} and another net both become {name}")
            names[verilog_net] = name
            taken.add(name)
        return names[verilog_net]

    # drivers
    drivers = Counter()
    for port, direction in ports:
        if direction != "output":
            drivers[port] += 1
    for cell, instance, pins in instances:
        for pin, verilog_net in pins.items():
            if verilog_net is not None and cell_directions.get(cell, {}).get(pin) == "O":
                drivers[verilog_net] += 1
    shorted = sorted(net for net, count in drivers.items() if count > 1)
    if shorted:
        raise NetlistError(f"nets with more than one driver: {', '.join(shorted)}")

    lines = []
    counts = Counter()
    instance_names = set()
    for cell, instance, pins in instances:
        if cell not in cell_ports:
            raise NetlistError(f"cell {cell} ({instance}) is not in the kit's SPICE")
        unknown = set(pins) - set(cell_ports[cell])
        if unknown:
            raise NetlistError(f"{cell} {instance} has no port {', '.join(sorted(unknown))}")
        element = "X" + re.sub(r"[^A-Za-z0-9_]", "_", instance)
        if element.lower() in instance_names:
            raise NetlistError(f"instance {instance} and another both become {element}")
        instance_names.add(element.lower())
        nodes = []
        for pin in cell_ports[cell]:
            if pin in SUPPLIES:
                if pin in pins:
                    raise NetlistError(f"{cell} {instance}: supply pins in the Verilog are not handled")
                nodes.append(SUPPLIES[pin])
                continue
            verilog_net = pins.get(pin)
            direction = cell_directions.get(cell, {}).get(pin)
            if direction is None:
                raise NetlistError(f"{cell} pin {pin} has no direction in the kit's CDL")
            if verilog_net is None:
                if direction != "O":
                    raise NetlistError(f"{cell} {instance} input {pin} is unconnected")
                # an unused output keeps a node of its own
                nodes.append(net(f"{instance}_{pin}"))
                continue
            if direction == "I" and not drivers[verilog_net]:
                raise NetlistError(f"{cell} {instance} input {pin}: net {verilog_net} has no driver")
            nodes.append(net(verilog_net))
        lines.append(f"{element} {' '.join(nodes)} {cell}")
        counts[cell] += 1
    for port, direction in ports:
        if direction == "output" and not drivers[port]:
            raise NetlistError(f"output {port} has no driver")

    header = f".subckt {ROUTED} vcc vss {' '.join(port_map[name] for name in port_map)}"
    return [header, *lines, f".ends {ROUTED}"], counts


# macro top

def top_subckt(top_ports, top_lines, wrapper_ports):
    """The top's instances less the estimated wire loads, with the routed sequencer for the wrapper."""
    kept = []
    wrapper_calls = []
    for line in top_lines:
        words = line.split()
        if words[0].lower().startswith("cw_"):
            continue
        # The top's wire loads come in by an include, which the drawn macro replaces.
        if words[0].lower() in (".include", ".inc"):
            continue
        if words[0].startswith("."):
            raise NetlistError(f"{words[0]} in the top is not handled: {line}")
        if words[-1] == WRAPPER:
            wrapper_calls.append(words)
            continue
        kept.append(line)
    if len(wrapper_calls) != 1:
        raise NetlistError(f"the top calls {WRAPPER} {len(wrapper_calls)} times, not once")
    call = wrapper_calls[0]
    if len(call) - 2 != len(wrapper_ports):
        raise NetlistError(f"{call[0]} has {len(call) - 2} nodes for {WRAPPER}'s {len(wrapper_ports)} ports")

    # the routed block and the clamps must land on the nets the wrapper's call used
    expected = {"vcc", "vss", *(name for name in FLOW_PORTS.values() if name not in CLAMPS.values()), *CLAMPS}
    if set(call[1:-1]) != expected:
        raise NetlistError(f"{call[0]} connects {sorted(call[1:-1])}, expected {sorted(expected)}")
    taken = {word for line in kept for word in line.split()[1:]}
    for arm in CLAMPS.values():
        if arm in taken:
            raise NetlistError(f"net {arm} is already used in the top")

    kept.append(f"Xseq vcc vss {' '.join(FLOW_PORTS.values())} {ROUTED}")
    for clamp, arm in CLAMPS.items():
        kept.append(f"X{clamp} {clamp} {arm} vcc vss sg13g2_inv_1")
    return [f".subckt {TOP} {' '.join(top_ports)}", *kept, f".ends {TOP}"]


def build(circuits, verilog_path, kit_spice, kit_cdl, module_name=WRAPPER):
    circuits = Path(circuits)
    top_text = (circuits / f"{TOP}.sp").read_text()
    found = subcircuits(top_text)
    if TOP not in found:
        raise NetlistError(f"no .subckt {TOP} in {circuits / (TOP + '.sp')}")
    top_ports, top_lines = found[TOP]
    wrapper = subcircuits((circuits / f"{WRAPPER}.sp").read_text())
    if WRAPPER not in wrapper:
        raise NetlistError(f"no .subckt {WRAPPER} in {circuits / (WRAPPER + '.sp')}")

    cell_ports, cell_directions, cell_bodies = kit_cells(kit_spice, kit_cdl)
    routed, counts = routed_subckt(Path(verilog_path).read_text(), module_name,
                                   cell_ports, cell_directions, FLOW_PORTS)
    top = top_subckt(top_ports, top_lines, wrapper[WRAPPER][0])

    # blocks from circuits/, kit cells from the kit
    blocks = {}
    for path in sorted(circuits.glob("*.sp")):
        text = path.read_text()
        # a file without subcircuits, such as the top's wire loads, is only included
        if path.stem in (TOP, WRAPPER) or not re.search(r"^\s*\.subckt", text, re.IGNORECASE | re.MULTILINE):
            continue
        for name in subcircuits(text):
            blocks[name] = path
    used_blocks = []
    used_cells = set()
    for line in top[1:-1] + routed[1:-1]:
        model = line.split()[-1]
        if model == ROUTED:
            continue
        if model in blocks:
            if blocks[model] not in used_blocks:
                used_blocks.append(blocks[model])
        elif model in cell_ports:
            used_cells.add(model)
        else:
            raise NetlistError(f"{line.split()[0]} calls {model}, found neither in circuits/ nor in the kit's cells")
    missing = used_cells - set(cell_bodies)
    if missing:
        raise NetlistError(f"no CDL in the kit for {', '.join(sorted(missing))}")
    for cell in used_cells:
        cdl_ports = cell_bodies[cell].split("\n")[0].split()[2:]
        if cdl_ports != cell_ports[cell]:
            raise NetlistError(f"{cell}: the kit's CDL orders its ports {cdl_ports}, its SPICE {cell_ports[cell]}")
    top_counts = Counter(line.split()[-1] for line in top[1:-1] if line.split()[-1] in cell_ports)
    return top, routed, used_blocks, sorted(used_cells), cell_bodies, counts, top_counts


def write(top, routed, used_blocks, used_cells, cell_bodies, sources, spice_path, cdl_path):
    header = [
        f"* pomspike macro, whole: written by scripts/macro_netlist.py from {' and '.join(sources)}",
    ]
    spice = header + [""] + top + [""] + routed + [""]
    cdl = header + [""] + top + [""] + routed + [""]
    for path in used_blocks:
        text = path.read_text()
        spice += [f"* from {path.as_posix()}", text.rstrip(), ""]
        cdl += [f"* from {path.as_posix()}", sp_to_cdl.convert(text).rstrip(), ""]
    for cell in used_cells:
        cdl += [cell_bodies[cell].rstrip(), ""]
    Path(spice_path).parent.mkdir(parents=True, exist_ok=True)
    Path(spice_path).write_text("\n".join(spice))
    Path(cdl_path).parent.mkdir(parents=True, exist_ok=True)
    Path(cdl_path).write_text("\n".join(cdl))


def recount(verilog_text, spice_path):
    """Cells per kit cell in 6_final.v against the X lines written for them, read afresh."""
    verilog = Counter(re.findall(r"^\s*(sg13g2_\w+)\s", verilog_text, re.MULTILINE))
    written = Counter()
    inside = False
    for line in spice_lines(Path(spice_path).read_text()):
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == ROUTED
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            written[words[-1]] += 1
    if verilog != written:
        raise NetlistError(f"{ROUTED} holds {dict(written)}, the Verilog {dict(verilog)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="the flow's routed netlist (6_final.v)")
    parser.add_argument("--circuits", default="circuits", help="folder of pomspike.sp, sequencer.sp and the blocks")
    parser.add_argument("--module", default=WRAPPER, help="routed module's name")
    parser.add_argument("--cells", help="kit standard-cell folder (default: under $PDK_ROOT)")
    parser.add_argument("-o", "--output", required=True, help="SPICE to write")
    parser.add_argument("--cdl", required=True, help="CDL to write")
    arguments = parser.parse_args()

    cells = arguments.cells
    if cells is None:
        if "PDK_ROOT" not in os.environ:
            sys.exit("macro_netlist: PDK_ROOT is not set and --cells is not given")
        cells = os.path.join(os.environ["PDK_ROOT"], STDCELL)
    cells = Path(cells)
    try:
        top, routed, used_blocks, used_cells, cell_bodies, counts, top_counts = build(
            arguments.circuits, arguments.verilog, cells / "spice/sg13g2_stdcell.spice",
            cells / "cdl/sg13g2_stdcell.cdl", arguments.module)
        sources = [f"{Path(arguments.circuits).as_posix()}/{TOP}.sp", arguments.verilog]
        write(top, routed, used_blocks, used_cells, cell_bodies, sources, arguments.output, arguments.cdl)
        recount(Path(arguments.verilog).read_text(), arguments.output)
    except (NetlistError, ValueError, OSError) as error:
        sys.exit(f"macro_netlist: {error}")

    print(f"{ROUTED}:")
    for cell, count in sorted(counts.items()):
        print(f"  {cell} {count}")
    print(f"  total {sum(counts.values())}")
    print(f"{TOP} top:")
    for cell, count in sorted(top_counts.items()):
        print(f"  {cell} {count}")


if __name__ == "__main__":
    main()

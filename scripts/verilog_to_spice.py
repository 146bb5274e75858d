#!/usr/bin/env python3
"""Convert a flat gate-level Verilog netlist of kit cells to a SPICE subcircuit.

The netlist is the one Yosys writes with write_verilog -noattr -noexpr: port
and wire declarations, cell instances with named pin connections, and plain
one-bit assign statements. Cell pins are placed in the order of the cell's
.subckt line in the kit SPICE library, and the VDD and VSS pins go to the
subcircuit's vdd and vss.
"""

import argparse
import re
import sys

SUPPLY_PINS = {"VDD": "vdd", "VSS": "vss"}
CONSTANTS = {"1'b0": "vss", "1'b1": "vdd"}

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
BIT = rf"{IDENTIFIER}(?:\s*\[\s*\d+\s*\])?"
NET = rf"(?:{BIT}|1'b[01])"

DECLARATION = re.compile(rf"^(input|output|wire|inout)\s+(\[\s*\d+\s*:\s*\d+\s*\]\s*)?({IDENTIFIER})$")
ASSIGN = re.compile(rf"^assign\s+({BIT})\s*=\s*({NET})$")
INSTANCE = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", re.S)
PIN = re.compile(rf"^\.([A-Za-z_][A-Za-z0-9_]*)\s*\(\s*({NET})?\s*\)$")
MODULE = re.compile(rf"^module\s+({IDENTIFIER})\s*\(([^()]*)\)$", re.S)


class NetlistError(Exception):
    pass


def read_cell_pins(path):
    """Pin order of every .subckt in a SPICE library, by cell name."""
    cells = {}
    lines = []
    with open(path) as handle:
        for raw in handle:
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:].strip()
            else:
                lines.append(raw.strip())
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins = [field for field in fields[2:] if "=" not in field]
            cells[fields[1]] = pins
    if not cells:
        raise NetlistError(f"{path}: no .subckt lines found")
    return cells


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def bit_name(net):
    """SPICE node name of one Verilog bit."""
    net = net.strip()
    if net.startswith("\\"):
        net = net[1:]
    net = re.sub(r"\s*\[\s*(\d+)\s*\]\s*$", r"_\1", net)
    net = re.sub(r"[^A-Za-z0-9_]", "_", net)
    return net


def parse_netlist(text, top):
    """Ports, instances and aliases of module top."""
    statements = [part.strip() for part in strip_comments(text).split(";")]
    module = None
    ports = []
    directions = {}
    instances = []
    aliases = []
    for statement in statements:
        if not statement:
            continue
        statement = " ".join(statement.split())
        if module is None:
            match = MODULE.match(statement)
            if not match:
                raise NetlistError(f"expected a module header, found: {statement[:60]}")
            if match.group(1) != top:
                raise NetlistError(f"module {match.group(1)} found, expected {top}")
            module = top
            ports = [bit_name(port) for port in match.group(2).split(",") if port.strip()]
            continue
        if statement == "endmodule":
            module = "done"
            continue
        if module == "done":
            raise NetlistError(f"text after endmodule: {statement[:60]}")
        match = DECLARATION.match(statement)
        if match:
            kind, width, name = match.groups()
            if kind in ("input", "output", "inout"):
                if width:
                    raise NetlistError(f"bus port {name} is not supported, use one-bit ports")
                directions[bit_name(name)] = kind
            continue
        match = ASSIGN.match(statement)
        if match:
            aliases.append((match.group(1), match.group(2)))
            continue
        match = INSTANCE.match(statement)
        if match:
            cell, name, body = match.groups()
            pins = {}
            for connection in split_connections(body):
                pin_match = PIN.match(connection)
                if not pin_match:
                    raise NetlistError(f"instance {name}: cannot read connection {connection!r}")
                pin, net = pin_match.groups()
                if pin in pins:
                    raise NetlistError(f"instance {name}: pin {pin} connected twice")
                pins[pin] = net
            instances.append((cell, bit_name(name), pins))
            continue
        raise NetlistError(f"cannot read statement: {statement[:60]}")
    if module != "done":
        raise NetlistError("module header or endmodule missing")
    for port in ports:
        if port not in directions:
            raise NetlistError(f"port {port} has no direction")
    return ports, instances, aliases


def split_connections(body):
    parts = []
    depth = 0
    current = ""
    for character in body:
        if character == "(":
            depth += 1
        elif character == ")":
            depth -= 1
        if character == "," and depth == 0:
            parts.append(current.strip())
            current = ""
        else:
            current += character
    if current.strip():
        parts.append(current.strip())
    return parts


def resolve_aliases(ports, aliases):
    """Map every aliased bit to one node, a port name where there is one."""
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for left, right in aliases:
        left = CONSTANTS.get(left, bit_name(left))
        right = CONSTANTS.get(right, bit_name(right))
        parent[find(left)] = find(right)

    groups = {}
    for node in list(parent):
        groups.setdefault(find(node), []).append(node)

    mapping = {}
    for members in groups.values():
        fixed = [node for node in members if node in ports or node in SUPPLY_PINS.values()]
        if len(fixed) > 1:
            raise NetlistError(f"assign joins {' and '.join(sorted(fixed))}, which a subcircuit cannot short")
        target = fixed[0] if fixed else sorted(members)[0]
        for node in members:
            mapping[node] = target
    return mapping


def convert(text, top, cell_pins, port_order):
    ports, instances, aliases = parse_netlist(text, top)
    if sorted(port_order) != sorted(ports):
        raise NetlistError(f"port list {' '.join(port_order)} does not match the module ports {' '.join(ports)}")
    mapping = resolve_aliases(ports, aliases)

    def node(net):
        if net in CONSTANTS:
            return CONSTANTS[net]
        name = bit_name(net)
        return mapping.get(name, name)

    lines = [f".subckt {top} {' '.join(port_order)} vdd vss"]
    names = set()
    for cell, name, pins in instances:
        if cell not in cell_pins:
            raise NetlistError(f"instance {name}: unknown cell {cell}")
        order = cell_pins[cell]
        for pin in pins:
            if pin not in order or pin in SUPPLY_PINS:
                raise NetlistError(f"instance {name}: cell {cell} has no signal pin {pin}")
        if name in names:
            raise NetlistError(f"instance {name} appears twice")
        names.add(name)
        nodes = []
        for pin in order:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pins.get(pin):
                nodes.append(node(pins[pin]))
            elif pin in pins:
                nodes.append(f"{name}_{pin.lower()}_open")
            else:
                raise NetlistError(f"instance {name}: pin {pin} of {cell} is missing, list it as .{pin}() if it is meant to be open")
        lines.append(f"x{name} {' '.join(nodes)} {cell}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("verilog", help="gate-level Verilog netlist")
    parser.add_argument("spice", help="SPICE file to write")
    parser.add_argument("--top", required=True, help="module to convert")
    parser.add_argument("--cells", required=True, help="kit SPICE library with the cell .subckt lines")
    parser.add_argument("--ports", required=True, help="subcircuit port order, space separated, before vdd vss")
    arguments = parser.parse_args(argv)
    try:
        cell_pins = read_cell_pins(arguments.cells)
        with open(arguments.verilog) as handle:
            text = handle.read()
        result = convert(text, arguments.top, cell_pins, arguments.ports.split())
    except (NetlistError, OSError) as error:
        print(f"verilog_to_spice: {arguments.verilog}: {error}", file=sys.stderr)
        return 1
    with open(arguments.spice, "w") as handle:
        handle.write(f"* {arguments.top}, from {arguments.verilog.split('/')[-1]} by verilog_to_spice.py\n")
        handle.write(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())

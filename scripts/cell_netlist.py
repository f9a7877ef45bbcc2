#!/usr/bin/env python3
"""Synthesized netlist as a SPICE subcircuit of kit cells."""

import argparse
import json
import re
import sys
from pathlib import Path

POWER = ("VDD", "VSS")
CONSTANTS = {"0": "VSS", "1": "VDD"}


class NetlistError(Exception):
    pass


def kit_ports(text):
    """Port order of every .subckt in a SPICE or CDL library."""
    ports = {}
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
    if not ports:
        raise NetlistError("no .subckt in the cell library")
    return ports


def node_name(name):
    return re.sub(r"\W", "_", name).strip("_")


def convert(netlist, library, top, subckt, order=None, wire=None):
    """Lines of the subcircuit, with every cell pin connected by name."""
    modules = netlist.get("modules", {})
    if top not in modules:
        raise NetlistError(f"no module {top} in the netlist")
    module = modules[top]

    # name the port nets
    names = {}
    ports = []
    for port, entry in module["ports"].items():
        if len(entry["bits"]) != 1:
            raise NetlistError(f"port {port} has {len(entry['bits'])} bits; split the ports first")
        bit = entry["bits"][0]
        node = node_name(port)
        if isinstance(bit, str):
            raise NetlistError(f"port {port} is the constant {bit}; tie it with a cell")
        if bit in names:
            raise NetlistError(f"ports {names[bit]} and {node} are one net; buffer it")
        if node in POWER or node in ports:
            raise NetlistError(f"port name {node} is taken")
        names[bit] = node
        ports.append(node)

    # put the ports in the order that the instances expect
    if order is not None:
        if sorted(order) != sorted(ports):
            raise NetlistError(f"ports {ports} do not match the order given, {order}")
        ports = list(order)

    def node(bit, where):
        if isinstance(bit, str):
            if bit not in CONSTANTS:
                raise NetlistError(f"{where} is {bit!r}")
            return CONSTANTS[bit]
        return names.setdefault(bit, f"n{bit}")

    # connect every cell by its kit pin order
    lines = [f".subckt {subckt} {' '.join(ports)} {' '.join(POWER)}"]
    for number, (instance, cell) in enumerate(sorted(module["cells"].items()), 1):
        kind = cell["type"]
        if kind not in library:
            raise NetlistError(f"cell {kind} ({instance}) is not in the library")
        order = library[kind]
        connections = dict(cell["connections"])
        for pin in POWER:
            if pin not in order:
                raise NetlistError(f"library cell {kind} has no {pin} pin")
            connections.setdefault(pin, [pin])
        unknown = sorted(set(connections) - set(order))
        missing = [pin for pin in order if pin not in connections]
        if unknown or missing:
            raise NetlistError(f"{kind} ({instance}): pins {unknown} not in the library, {missing} not connected")

        nodes = []
        for pin in order:
            bits = connections[pin]
            if len(bits) != 1:
                raise NetlistError(f"{kind} ({instance}) pin {pin} has {len(bits)} bits")
            nodes.append(pin if pin in POWER else node(bits[0], f"{kind} ({instance}) pin {pin}"))
        lines.append(f"x{number} {' '.join(nodes)} {kind}")

    # estimate the wire load of every net between cells
    if wire is not None:
        if not re.fullmatch(r"\d+(\.\d*)?(e-?\d+)?[fpn]?", wire):
            raise NetlistError(f"wire load {wire!r} is not a capacitance")
        inner = sorted(set(names.values()) - set(ports), key=lambda name: (len(name), name))
        lines += [f"cw_{net} {net} VSS {wire}" for net in ports + inner]

    lines.append(f".ends {subckt}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("library", help="the kit's standard-cell SPICE or CDL")
    parser.add_argument("out")
    parser.add_argument("--top", required=True)
    parser.add_argument("--subckt", required=True)
    parser.add_argument("--ports", help="port order of the subcircuit, blank-separated")
    parser.add_argument("--wire", help="capacitance to VSS on every net, such as 2f")
    arguments = parser.parse_args(argv)
    order = arguments.ports.split() if arguments.ports else None

    try:
        netlist = json.loads(Path(arguments.netlist).read_text())
        library = kit_ports(Path(arguments.library).read_text(errors="replace"))
        lines = convert(netlist, library, arguments.top, arguments.subckt, order, arguments.wire)
    except (NetlistError, OSError, json.JSONDecodeError, KeyError) as error:
        print(f"cell_netlist: {error}", file=sys.stderr)
        return 1

    Path(arguments.out).write_text(f"* {arguments.subckt}, synthesized from {arguments.top}\n\n"
                                   + "\n".join(lines) + "\n")
    instances = sum(line.startswith("x") for line in lines)
    print(f"cell_netlist: {arguments.subckt} with {instances} instances written to {arguments.out}",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

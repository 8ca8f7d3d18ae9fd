#!/usr/bin/env python3
"""Write a Yosys JSON netlist of kit cells as one SPICE subcircuit."""

import argparse
import json
import os
import re
import sys

POWER = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}


class NetlistError(Exception):
    pass


def kit_subcircuits(path):
    pins = {}
    with open(path) as handle:
        lines = handle.read().splitlines()

    # Join continuation lines
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    for line in joined:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    if not pins:
        raise NetlistError(f"no .subckt lines in {path}")
    return pins


def plain(name):
    name = name.lstrip("\\")
    name = re.sub(r"\[(\d+)\]", r"\1", name)
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return name


def bit_names(module):
    names = {}
    ports = []

    def claim(bit, name):
        if isinstance(bit, str):
            raise NetlistError(f"constant '{bit}' on {name}; tie cells are not mapped")
        if bit in names and names[bit] != name:
            raise NetlistError(f"net {name} is also {names[bit]}")
        names[bit] = name

    # Ports, bus bits as NAME0, NAME1, ...
    for port, data in module["ports"].items():
        bits = data["bits"]
        offset = data.get("offset", 0)
        for index, bit in enumerate(bits):
            name = plain(port) if len(bits) == 1 else f"{plain(port)}{offset + index}"
            claim(bit, name)
            ports.append((name, data["direction"], bit))

    # Named internal nets, then anonymous ones
    for net, data in sorted(module["netnames"].items()):
        if net.startswith("$") or data.get("hide_name"):
            continue
        bits = data["bits"]
        offset = data.get("offset", 0)
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            names[bit] = plain(net) if len(bits) == 1 else f"{plain(net)}{offset + index}"

    taken = set(names.values())
    if len(taken) != len(names):
        raise NetlistError("two nets share a name")
    return names, ports, taken


def convert(netlist_path, kit_path, top, command):
    with open(netlist_path) as handle:
        design = json.load(handle)
    if top not in design.get("modules", {}):
        raise NetlistError(f"module {top} not in {netlist_path}")
    module = design["modules"][top]
    subcircuits = kit_subcircuits(kit_path)
    names, ports, taken = bit_names(module)

    def net(bit, where):
        if isinstance(bit, str):
            raise NetlistError(f"constant '{bit}' on {where}; tie cells are not mapped")
        if bit not in names:
            name = f"n{bit}"
            if name in taken:
                raise NetlistError(f"generated name {name} is taken")
            names[bit] = name
            taken.add(name)
        return names[bit]

    drivers = {}
    loads = {}
    for name, direction, bit in ports:
        if direction == "input":
            drivers.setdefault(bit, []).append(name)
        elif direction == "output":
            loads.setdefault(bit, []).append(name)
        else:
            raise NetlistError(f"port {name} is {direction}")

    # Instances, pins in the kit's order
    instances = []
    serial = 0
    for cell_name, cell in module["cells"].items():
        kind = cell["type"]
        if kind not in subcircuits:
            raise NetlistError(f"{cell_name}: {kind} is not a kit subcircuit")
        directions = cell.get("port_directions", {})
        connections = cell["connections"]
        where_cell = plain(cell_name) if not cell_name.startswith("$") else None
        if where_cell is None:
            serial += 1
            where_cell = f"g{serial}"
        nodes = []
        for pin in subcircuits[kind]:
            if pin in POWER:
                nodes.append(POWER[pin])
                continue
            if pin not in connections:
                raise NetlistError(f"{cell_name}: pin {pin} of {kind} is unconnected")
            bits = connections[pin]
            if len(bits) != 1:
                raise NetlistError(f"{cell_name}: pin {pin} has {len(bits)} bits")
            where = f"{cell_name}.{pin}"
            node = net(bits[0], where)
            if directions.get(pin) == "output":
                drivers.setdefault(bits[0], []).append(where)
            elif directions.get(pin) == "input":
                loads.setdefault(bits[0], []).append(where)
            else:
                raise NetlistError(f"{where} has no direction")
            nodes.append(node)
        extra = set(connections) - set(subcircuits[kind])
        if extra:
            raise NetlistError(f"{cell_name}: pins {sorted(extra)} are not in the kit's {kind}")
        instances.append((f"X{where_cell}", nodes, kind))

    # Every load has exactly one driver
    for bit, where in loads.items():
        count = len(drivers.get(bit, []))
        if count != 1:
            raise NetlistError(f"net {names.get(bit, bit)} into {where[0]} has {count} drivers")
    for bit, where in drivers.items():
        if len(where) > 1:
            raise NetlistError(f"net {names[bit]} has drivers {where}")

    port_names = [name for name, _, _ in ports]
    lines = [
        f"* Generated by {command}; do not edit",
        f"* {design.get('creator', 'Yosys')}",
        f".subckt {top} {' '.join(port_names)} VDD VSS",
    ]
    for instance, nodes, kind in instances:
        lines.append(f"{instance} {' '.join(nodes)} {kind}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="sequencer")
    parser.add_argument("--kit-spice", default=None,
                        help="the kit's cell netlist (default: sky130_fd_sc_hd under $PDK_ROOT)")
    parser.add_argument("--command", default=None,
                        help="the command named on the first line (default: make OUTPUT)")
    args = parser.parse_args()

    kit = args.kit_spice
    if kit is None:
        if "PDK_ROOT" not in os.environ:
            parser.error("PDK_ROOT is not set and no --kit-spice was given")
        kit = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd",
                           "spice", "sky130_fd_sc_hd.spice")
    command = args.command or f"make {args.output}"

    try:
        text = convert(args.netlist, kit, args.top, command)
    except (NetlistError, OSError, KeyError, ValueError) as error:
        print(f"netlist_to_spice: {error}", file=sys.stderr)
        return 1

    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

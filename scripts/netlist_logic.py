#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# netlist_logic.py    Yosys JSON netlist to SPICE subcircuit
# ----------------------------------------------------------------------------

import argparse
import json
import re
import sys
from pathlib import Path

SUPPLY_PINS = ("VDD", "VSS")
LINE_WIDTH = 100


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# kit cells
# ----------------------------------------------------------------------------

def read_kit_pins(spice_path):
    """Pin order of every .subckt in a SPICE library, continuation lines joined."""
    path = Path(spice_path)
    if not path.is_file():
        raise NetlistError(f"kit SPICE library not found: {path}")

    logical_lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and logical_lines:
            logical_lines[-1] += " " + raw[1:]
        else:
            logical_lines.append(raw)

    pins = {}
    for line in logical_lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            names = [field for field in fields[2:] if "=" not in field]
            pins[fields[1]] = names
    if not pins:
        raise NetlistError(f"no .subckt found in {path}")
    return pins


# ----------------------------------------------------------------------------
# Yosys netlist
# ----------------------------------------------------------------------------

def load_module(json_path, top):
    path = Path(json_path)
    if not path.is_file():
        raise NetlistError(f"Yosys netlist not found: {path}")
    try:
        design = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path} is not valid JSON: {error}") from error
    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict) or top not in modules:
        raise NetlistError(f"module {top} not found in {path}")
    module = modules[top]
    for key in ("ports", "cells", "netnames"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"module {top} in {path} has no '{key}'")
    return module


def bit_indices(netname, width):
    """Declared index of each bit, in Yosys order (LSB first)."""
    offset = int(netname.get("offset", 0))
    if netname.get("upto"):
        return [offset + width - 1 - i for i in range(width)]
    return [offset + i for i in range(width)]


def spice_name(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def port_nodes(module):
    """Subckt ports in declaration order, each bus MSB first, and a bit-to-node map."""
    ports = []
    node_of_bit = {}
    for name, port in module["ports"].items():
        direction = port.get("direction")
        bits = port.get("bits")
        if direction not in ("input", "output") or not bits:
            raise NetlistError(f"port {name} has direction {direction!r} and bits {bits!r}")
        if len(bits) == 1:
            names = [name]
        else:
            indices = bit_indices(module["netnames"].get(name, {}), len(bits))
            names = [f"{name}{index}" for index in indices]
        for bit, node in zip(bits, names):
            if not isinstance(bit, int):
                raise NetlistError(f"port {name} is tied to constant {bit!r}")
            if bit in node_of_bit:
                raise NetlistError(f"ports {node_of_bit[bit]} and {node} share one net")
            node_of_bit[bit] = node
        ports.extend(reversed(names))
    if not ports:
        raise NetlistError("module has no ports")
    clash = set(ports) & set(SUPPLY_PINS)
    if clash:
        raise NetlistError(f"port name clashes with a supply: {sorted(clash)}")
    return ports, node_of_bit


def internal_node_names(module, node_of_bit):
    """Names for nets that are not ports: a visible Yosys name, else net<bit>."""
    names = dict(node_of_bit)
    taken = set(names.values()) | set(SUPPLY_PINS)
    for name, net in module["netnames"].items():
        if net.get("hide_name"):
            continue
        bits = net.get("bits", [])
        indices = bit_indices(net, len(bits))
        for bit, index in zip(bits, indices):
            if not isinstance(bit, int) or bit in names:
                continue
            node = spice_name(name if len(bits) == 1 else f"{name}{index}")
            if node not in taken:
                names[bit] = node
                taken.add(node)
    return names


def node_for(bit, names):
    if not isinstance(bit, int):
        raise NetlistError(f"constant {bit!r} on a cell pin; map constants to tie cells first")
    if bit not in names:
        names[bit] = f"net{bit}"
    return names[bit]


# ----------------------------------------------------------------------------
# conversion
# ----------------------------------------------------------------------------

def convert(module, kit_pins):
    ports, node_of_bit = port_nodes(module)
    names = internal_node_names(module, node_of_bit)

    instances = []
    used_instance_names = set()
    for cell_name, cell in module["cells"].items():
        cell_type = cell.get("type", "")
        if cell_type not in kit_pins:
            raise NetlistError(f"cell {cell_name} of type {cell_type!r} is not in the kit SPICE library")
        connections = cell.get("connections", {})
        pins = kit_pins[cell_type]
        if not cell.get("port_directions"):
            raise NetlistError(f"cell {cell_name} has no pin directions; read the Liberty before write_json")

        extra = set(connections) - set(pins)
        if extra:
            raise NetlistError(f"cell {cell_name} ({cell_type}) has pins the kit cell lacks: {sorted(extra)}")

        nodes = []
        for pin in pins:
            if pin in SUPPLY_PINS:
                nodes.append(pin)
                continue
            bits = connections.get(pin)
            if not bits:
                raise NetlistError(f"pin {pin} of cell {cell_name} ({cell_type}) is unconnected")
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of cell {cell_name} ({cell_type}) has {len(bits)} bits")
            nodes.append(node_for(bits[0], names))

        # instance named after its first output
        directions = cell.get("port_directions", {})
        outputs = [pin for pin in pins if directions.get(pin) == "output" and pin in connections]
        base = "X" + (names[connections[outputs[0]][0]] if outputs else spice_name(cell_type))
        instance = base
        suffix = 1
        while instance in used_instance_names:
            instance = f"{base}_{suffix}"
            suffix += 1
        used_instance_names.add(instance)
        instances.append((instance, nodes, cell_type))

    check_nets_driven(module, names)
    return ports + list(SUPPLY_PINS), instances


def check_nets_driven(module, names):
    """Every net read by a cell or an output port is an input port or a cell output."""
    driven = set()
    read = {}
    for name, port in module["ports"].items():
        for bit in port["bits"]:
            if port["direction"] == "input":
                driven.add(bit)
            else:
                read.setdefault(bit, f"output {name}")
    for cell_name, cell in module["cells"].items():
        directions = cell.get("port_directions", {})
        for pin, bits in cell.get("connections", {}).items():
            for bit in bits:
                if directions.get(pin) == "output":
                    driven.add(bit)
                else:
                    read.setdefault(bit, f"{cell_name}.{pin}")
    floating = [f"{names.get(bit, bit)} ({where})" for bit, where in read.items() if bit not in driven]
    if floating:
        raise NetlistError(f"nets read but never driven: {', '.join(sorted(floating))}")


def wrap(words, first_prefix=""):
    lines = [first_prefix + words[0]]
    for word in words[1:]:
        if len(lines[-1]) + 1 + len(word) > LINE_WIDTH:
            lines.append("+ " + word)
        else:
            lines[-1] += " " + word
    return lines


def render(top, ports, instances, source):
    out = [
        "* " + "-" * 76,
        f"* {top}.spice    {top} mapped to sg13g2 standard cells",
        "* " + "-" * 76,
        f"* Generated by scripts/netlist_logic.py from the Yosys netlist {source}.",
        "* Do not edit. Rebuild with 'make logic'.",
        "",
    ]
    out += wrap([top] + ports, ".subckt ")
    out.append("")
    width = max(len(name) for name, _, _ in instances)
    for name, nodes, cell_type in instances:
        out += wrap([name.ljust(width)] + nodes + [cell_type])
    out += ["", f".ends {top}", ""]
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a Yosys JSON netlist as a SPICE subcircuit of kit cells.")
    parser.add_argument("--json", required=True, help="Yosys write_json output")
    parser.add_argument("--top", required=True, help="module to convert")
    parser.add_argument("--kit-spice", required=True, help="kit standard-cell SPICE library")
    parser.add_argument("--out", required=True, help="SPICE file to write")
    args = parser.parse_args(argv)

    try:
        kit_pins = read_kit_pins(args.kit_spice)
        module = load_module(args.json, args.top)
        ports, instances = convert(module, kit_pins)
        if not instances:
            raise NetlistError(f"module {args.top} has no cells")
    except NetlistError as error:
        print(f"netlist_logic: error: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render(args.top, ports, instances, args.json))
    print(f"netlist_logic: wrote {out} with {len(instances)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())

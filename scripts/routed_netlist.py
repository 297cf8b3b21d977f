#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# routed_netlist.py    routed block to SPICE with wire capacitance
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from netlist_logic import SUPPLY_PINS, NetlistError, read_kit_pins, wrap  # noqa: E402

# the extracted total and the sum of its pieces may differ by rounding only
CAP_SUM_TOLERANCE = 0.01


def read_file(path, what):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{what} not found: {path}")
    return path.read_text(errors="replace")


def logical_lines(text):
    """SPICE lines with '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


# ----------------------------------------------------------------------------
# reference port order
# ----------------------------------------------------------------------------

def read_port_order(path, top):
    """Ports of the gate-level subcircuit that the routed one replaces."""
    for line in logical_lines(read_file(path, "reference netlist")):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == top:
            ports = fields[2:]
            if ports[-len(SUPPLY_PINS):] != list(SUPPLY_PINS):
                raise NetlistError(f"{path}: {top} does not end with {' '.join(SUPPLY_PINS)}")
            return ports[:-len(SUPPLY_PINS)]
    raise NetlistError(f"{path}: no .subckt {top}")


# ----------------------------------------------------------------------------
# structural Verilog
# ----------------------------------------------------------------------------

TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBhHdD][0-9a-fA-FxXzZ_]+|\d+|[()\[\]{}:;,.=]")


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    position = 0
    for match in TOKEN.finditer(text):
        gap = text[position:match.start()]
        if gap.strip():
            raise NetlistError(f"unexpected text in Verilog: {gap.strip()[:40]!r}")
        tokens.append(match.group(0))
        position = match.end()
    if text[position:].strip():
        raise NetlistError(f"unexpected text in Verilog: {text[position:].strip()[:40]!r}")
    return tokens


def plain(name):
    """An identifier with the escape of an escaped Verilog name removed."""
    return name[1:] if name.startswith("\\") else name


def split_statements(tokens):
    statements = []
    current = []
    for token in tokens:
        if token == ";":
            statements.append(current)
            current = []
        else:
            current.append(token)
    if current and current != ["endmodule"]:
        raise NetlistError(f"Verilog ends inside a statement: {' '.join(current[:8])}")
    return statements


def parse_net(tokens):
    """A net reference: name or name[bit]."""
    if len(tokens) == 1:
        if re.fullmatch(r"\d+'.*", tokens[0]):
            raise NetlistError(f"constant {tokens[0]} on a cell pin; the flow should place tie cells")
        return plain(tokens[0])
    if len(tokens) == 4 and tokens[1] == "[" and tokens[2].isdigit() and tokens[3] == "]":
        return f"{plain(tokens[0])}[{tokens[2]}]"
    raise NetlistError(f"unsupported net expression: {' '.join(tokens)}")


def parse_verilog(text, top):
    """Ports (bit names, declared order, buses MSB first) and cell instances of one module."""
    statements = split_statements(tokenize(text))
    module = None
    ports = {}
    instances = []
    for statement in statements:
        if statement and statement[0] == "endmodule":
            statement = statement[1:]
        if not statement:
            continue
        keyword = statement[0]
        if keyword == "module":
            if module is not None:
                raise NetlistError("more than one module in the routed netlist")
            module = plain(statement[1])
            continue
        if module != top:
            raise NetlistError(f"module {top} not found first in the routed netlist")
        if keyword in ("input", "output", "inout"):
            if keyword == "inout":
                raise NetlistError(f"inout port {statement[-1]} is not supported")
            names = [token for token in statement[1:] if token != ","]
            width = None
            if names and names[0] == "[":
                msb, lsb = int(names[1]), int(names[3])
                width = (msb, lsb)
                names = names[5:]
            for name in names:
                name = plain(name)
                if width is None:
                    ports[name] = keyword
                else:
                    step = -1 if width[0] >= width[1] else 1
                    for bit in range(width[0], width[1] + step, step):
                        ports[f"{name}[{bit}]"] = keyword
            continue
        if keyword in ("wire", "supply0", "supply1", "tri"):
            continue
        if keyword == "assign":
            raise NetlistError(f"assign statements are not supported: {' '.join(statement)}")
        instances.append(parse_instance(statement))
    if module != top:
        raise NetlistError(f"module {top} not found in the routed netlist")
    if not instances:
        raise NetlistError(f"module {top} has no cells")
    return ports, instances


def parse_instance(statement):
    if len(statement) < 4 or statement[2] != "(" or statement[-1] != ")":
        raise NetlistError(f"unsupported statement: {' '.join(statement[:8])}")
    cell, name = statement[0], plain(statement[1])
    body = statement[3:-1]
    connections = {}
    position = 0
    while position < len(body):
        if body[position] == ",":
            position += 1
            continue
        if body[position] != "." or position + 2 >= len(body) or body[position + 2] != "(":
            raise NetlistError(f"instance {name}: only named pin connections are supported")
        pin = body[position + 1]
        depth = 0
        end = position + 2
        while True:
            if end >= len(body):
                raise NetlistError(f"instance {name}: unbalanced parentheses at pin {pin}")
            if body[end] == "(":
                depth += 1
            elif body[end] == ")":
                depth -= 1
                if depth == 0:
                    break
            end += 1
        net_tokens = body[position + 3:end]
        connections[pin] = parse_net(net_tokens) if net_tokens else None
        position = end + 1
    return {"cell": cell, "name": name, "pins": connections}


# ----------------------------------------------------------------------------
# SPEF
# ----------------------------------------------------------------------------

def unescape_spef(name):
    return re.sub(r"\\(.)", r"\1", name)


def parse_spef(text):
    """Total capacitance of each net in farads."""
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)", text, re.MULTILINE)
    if not unit:
        raise NetlistError("SPEF has no *C_UNIT")
    scale = {"F": 1.0, "PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "UF": 1e-6}.get(unit.group(2).upper())
    if scale is None:
        raise NetlistError(f"SPEF capacitance unit {unit.group(2)} is not known")
    scale *= float(unit.group(1))

    name_map = {}
    section = None
    capacitance = {}
    net = None
    pieces = 0.0
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "*NAME_MAP":
            section = "map"
            continue
        if section == "map" and fields[0].startswith("*") and len(fields) == 2 and fields[0][1:].isdigit():
            name_map[fields[0]] = unescape_spef(fields[1])
            continue
        if fields[0] == "*D_NET":
            section = "net"
            if len(fields) != 3:
                raise NetlistError(f"SPEF line {number}: garbled *D_NET")
            net = name_map.get(fields[1], unescape_spef(fields[1]))
            try:
                total = float(fields[2])
            except ValueError as error:
                raise NetlistError(f"SPEF line {number}: capacitance {fields[2]!r} is not a number") from error
            if net in capacitance:
                raise NetlistError(f"SPEF line {number}: net {net} given twice")
            capacitance[net] = total * scale
            pieces = 0.0
            continue
        if section not in ("net", "conn", "cap", "res"):
            continue
        if fields[0] in ("*CONN", "*CAP", "*RES"):
            section = fields[0][1:].lower()
            continue
        if fields[0] == "*END":
            if abs(pieces * scale - capacitance[net]) > CAP_SUM_TOLERANCE * max(capacitance[net], 1e-18):
                raise NetlistError(f"SPEF net {net}: pieces add up to {pieces * scale:.4g} F, total {capacitance[net]:.4g} F")
            section = None
            continue
        if section == "cap":
            if not fields[0].isdigit() or len(fields) not in (3, 4):
                raise NetlistError(f"SPEF line {number}: garbled capacitance")
            try:
                pieces += float(fields[-1])
            except ValueError as error:
                raise NetlistError(f"SPEF line {number}: capacitance {fields[-1]!r} is not a number") from error
    if section in ("net", "conn", "cap", "res"):
        raise NetlistError("SPEF ends inside a net")
    if not capacitance:
        raise NetlistError("SPEF has no *D_NET")
    return capacitance


# ----------------------------------------------------------------------------
# conversion
# ----------------------------------------------------------------------------

def spice_node(name):
    match = re.fullmatch(r"(.+)\[(\d+)\]", name)
    if match:
        name = match.group(1) + match.group(2)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def convert(ports, instances, capacitance, kit_pins, reference_ports):
    # ports in the reference order
    node_of = {}
    for name in ports:
        node_of[name] = spice_node(name)
    missing = sorted(set(reference_ports) - set(node_of.values()))
    extra = sorted(set(node_of.values()) - set(reference_ports))
    if missing or extra:
        raise NetlistError(f"ports differ from the reference: missing {missing}, extra {extra}")
    taken = {node.lower() for node in node_of.values()} | {pin.lower() for pin in SUPPLY_PINS}

    def node_for(net):
        if net not in node_of:
            node = spice_node(net)
            base, suffix = node, 1
            while node.lower() in taken:
                node = f"{base}_{suffix}"
                suffix += 1
            node_of[net] = node
            taken.add(node.lower())
        return node_of[net]

    lines = []
    pin_count = {}
    for instance in instances:
        cell = instance["cell"]
        if cell not in kit_pins:
            raise NetlistError(f"cell {instance['name']} of type {cell!r} is not in the kit SPICE library")
        extra_pins = set(instance["pins"]) - set(kit_pins[cell])
        if extra_pins:
            raise NetlistError(f"cell {instance['name']} ({cell}) has pins the kit cell lacks: {sorted(extra_pins)}")
        nodes = []
        for pin in kit_pins[cell]:
            if pin in SUPPLY_PINS:
                nodes.append(pin)
                continue
            net = instance["pins"].get(pin)
            if net is None:
                # an unconnected output, such as a load cell's
                nodes.append(node_for(f"{instance['name']}_{pin}_open"))
                continue
            nodes.append(node_for(net))
            pin_count[net] = pin_count.get(net, 0) + 1
        lines.append(("X" + spice_node(instance["name"]), nodes, cell))

    # wire capacitance of every connected net
    loads = []
    for net in sorted(pin_count, key=lambda name: node_of[name]):
        if net not in capacitance:
            if pin_count[net] + (net in ports) > 1:
                raise NetlistError(f"net {net} has no capacitance in the SPEF")
            continue
        loads.append((node_of[net], capacitance[net]))
    unknown = sorted(set(capacitance) - set(pin_count) - set(ports))
    if unknown:
        raise NetlistError(f"SPEF nets not in the netlist: {', '.join(unknown[:5])}")

    subckt_ports = reference_ports + list(SUPPLY_PINS)
    return subckt_ports, lines, loads


def render(top, subckt_ports, lines, loads, sources):
    out = [
        "* " + "-" * 76,
        f"* {top}_routed.spice    routed {top} with wire capacitance",
        "* " + "-" * 76,
        f"* Generated by scripts/routed_netlist.py from {sources}.",
        "* Do not edit. Rebuild with 'make routed'.",
        "* Fill cells are left out.",
        "",
    ]
    out += wrap([top] + subckt_ports, ".subckt ")
    out += ["", "* cells"]
    width = max(len(name) for name, _, _ in lines)
    for name, nodes, cell in lines:
        out += wrap([name.ljust(width)] + nodes + [cell])
    out += ["", "* wire capacitance to ground, coupling included"]
    width = max((len(node) for node, _ in loads), default=1)
    for node, value in loads:
        out.append(f"Xwire_{node.ljust(width)} {node.ljust(width)} VSS cparasitic c={value * 1e15:.4g}f")
    out += ["", f".ends {top}", ""]
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a routed block as a SPICE subcircuit with wire capacitance.")
    parser.add_argument("--verilog", required=True, help="final netlist of the flow")
    parser.add_argument("--spef", required=True, help="extracted parasitics of the flow")
    parser.add_argument("--kit-spice", required=True, help="kit standard-cell SPICE library")
    parser.add_argument("--ports-from", required=True, help="gate-level SPICE netlist whose port order is kept")
    parser.add_argument("--top", required=True, help="module to convert")
    parser.add_argument("--out", required=True, help="SPICE file to write")
    args = parser.parse_args(argv)

    try:
        kit_pins = read_kit_pins(args.kit_spice)
        reference_ports = read_port_order(args.ports_from, args.top)
        ports, instances = parse_verilog(read_file(args.verilog, "routed netlist"), args.top)
        capacitance = parse_spef(read_file(args.spef, "SPEF"))
        subckt_ports, lines, loads = convert(ports, instances, capacitance, kit_pins, reference_ports)
    except NetlistError as error:
        print(f"routed_netlist: error: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render(args.top, subckt_ports, lines, loads, f"{args.verilog} and {args.spef}"))
    total = sum(value for _, value in loads)
    print(f"routed_netlist: wrote {out} with {len(lines)} cells, {len(loads)} wire loads, "
          f"{total * 1e15:.1f} fF in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gates_to_spice  gate netlist as kit-cell SPICE subcircuit
# ---------------------------------------------------------------------------
"""Type a flat Yosys gate netlist (write_verilog -noattr -noexpr) out as one
SPICE subcircuit of kit-cell instances.

    gates_to_spice.py NETLIST.v KIT.spice OUT.spice [--name SUBCKT]

Bus bits become NAME_INDEX, ports keep the module's order (buses from the left
index), and VPWR VGND close the port list. Cell pins follow the kit's .subckt
lines; VPB and VNB go to VPWR and VGND.
"""

import argparse
import re
import sys

SUPPLY = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}


class NetlistError(Exception):
    pass


# --------------------------------- parsing ---------------------------------

def kit_pins(text):
    """{cell: [pins]} from .subckt lines (continuations joined)."""
    text = re.sub(r"\n\+", " ", text)
    cells = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cells[words[1]] = [w for w in words[2:] if "=" not in w]
    if not cells:
        raise NetlistError("the kit netlist holds no .subckt line")
    return cells


def net_name(token):
    """Verilog net or bit select as a SPICE node name."""
    token = token.strip()
    if token.startswith("\\"):
        token = token[1:]
    match = re.fullmatch(r"([A-Za-z_][\w$.]*)\s*\[(\d+)\]", token)
    if match:
        return f"{match[1]}_{match[2]}"
    if not re.fullmatch(r"[A-Za-z_][\w$.]*", token):
        raise NetlistError(f"cannot read the net {token!r}")
    return token


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def parse(text):
    """(module name, ports in order as (name, direction), instances, aliases)."""
    text = strip_comments(text)
    modules = re.findall(r"\bmodule\s+(\S+)\s*\((.*?)\)\s*;(.*?)\bendmodule", text, re.S)
    if len(modules) != 1:
        raise NetlistError(f"expected one flat module, found {len(modules)}")
    name, header, body = modules[0]
    order = [net_name(p) for p in header.split(",") if p.strip()]

    widths, directions = {}, {}
    for direction, msb, lsb, names in re.findall(
            r"\b(input|output|inout)\s+(?:\[(\d+):(\d+)\]\s*)?([^;]+);", body):
        for port in names.split(","):
            port = net_name(port)
            directions[port] = direction
            widths[port] = (int(msb), int(lsb)) if msb else None
    ports = []
    for port in order:
        if port not in directions:
            raise NetlistError(f"port {port} has no direction")
        if widths[port] is None:
            ports.append((port, directions[port]))
        else:
            msb, lsb = widths[port]
            step = -1 if msb >= lsb else 1
            ports += [(f"{port}_{i}", directions[port]) for i in range(msb, lsb + step, step)]

    aliases = []
    for left, right in re.findall(r"\bassign\s+([^=;]+?)\s*=\s*([^;]+?)\s*;", body):
        aliases.append((net_name(left), constant(right) or net_name(right)))

    instances = []
    cleaned = re.sub(r"\b(input|output|inout|wire|reg|assign)\b[^;]*;", "", body)
    for cell, instance, pins in re.findall(r"(\S+)\s+(\S+)\s*\((.*?)\)\s*;", cleaned, re.S):
        connections = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", pins):
            net = net.strip()
            connections[pin] = (constant(net) or net_name(net)) if net else None
        if not connections:
            raise NetlistError(f"instance {instance} has no named pins")
        instances.append((cell, net_name(instance), connections))
    if not instances:
        raise NetlistError("the netlist holds no cell instance")
    return name, ports, instances, aliases


def constant(token):
    match = re.fullmatch(r"\d*'[bh]([01])", token.strip())
    if match:
        return "VPWR" if match[1] == "1" else "VGND"
    return None


# --------------------------------- writing ---------------------------------

def resolve(aliases, ports):
    """Map every alias to one node, keeping port names where one is involved."""
    port_names = {p for p, _ in ports} | {"VPWR", "VGND"}
    parent = {}

    def find(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    for left, right in aliases:
        a, b = find(left), find(right)
        if a == b:
            continue
        if a in port_names and b in port_names:
            raise NetlistError(f"ports {a} and {b} are joined; a buffer is needed between them")
        if a in port_names:
            parent[b] = a
        else:
            parent[a] = b
    return find


def to_spice(verilog, kit, subckt=None):
    name, ports, instances, aliases = parse(verilog)
    pins = kit_pins(kit)
    find = resolve(aliases, ports)
    lines = [f".subckt {subckt or name} " + " ".join(p for p, _ in ports) + " VPWR VGND"]
    for cell, instance, connections in instances:
        if cell not in pins:
            raise NetlistError(f"cell {cell} is not in the kit netlist")
        nodes = []
        for pin in pins[cell]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif connections.get(pin):
                nodes.append(find(connections[pin]))
            else:
                raise NetlistError(f"pin {pin} of {instance} ({cell}) is not connected")
        unknown = set(connections) - set(pins[cell])
        if unknown:
            raise NetlistError(f"{instance} ({cell}) names pins the kit cell lacks: {sorted(unknown)}")
        lines.append(f"x{instance.strip('_')} " + " ".join(nodes) + f" {cell}")
    lines.append(".ends")
    return "\n".join(lines) + "\n", ports, len(instances)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("kit")
    parser.add_argument("out")
    parser.add_argument("--name", default=None, help="subcircuit name (default: the module's)")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            verilog = handle.read()
        with open(args.kit) as handle:
            kit = handle.read()
        body, ports, count = to_spice(verilog, kit, args.name)
    except (OSError, NetlistError) as error:
        print(f"gates_to_spice: {error}", file=sys.stderr)
        return 1
    banner = "* " + "-" * 75
    with open(args.out, "w") as handle:
        handle.write(f"{banner}\n* {args.out.rsplit('/', 1)[-1]}  kit-cell netlist of the synthesised logic\n"
                     f"{banner}\n* typed out by tools/gates_to_spice.py from {args.netlist}, {count} cells\n")
        handle.write(body)
    print(f"gates_to_spice: {count} cells, {len(ports)} ports")
    return 0


if __name__ == "__main__":
    sys.exit(main())

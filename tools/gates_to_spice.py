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

# Output pins of the kit's cells; the flow leaves one open on a clock-tree
# load cell, which then gets a node of its own
OUTPUTS = {"X", "Y", "Q", "Q_N", "GCLK", "SUM", "COUT", "HI", "LO"}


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
    escaped = token.startswith("\\")
    if escaped:
        token = token[1:]
    match = re.fullmatch(r"([A-Za-z_][\w$.]*)\s*\[(\d+)\]", token)
    if match:
        return f"{match[1]}_{match[2]}"
    # An escaped name from the flow (a register's instance, say
    # "CODE[0]$_DFF_PN0_") has its brackets typed as underscores
    if escaped and re.fullmatch(r"[A-Za-z_][\w$.\[\]]*", token):
        return re.sub(r"[\[\]]", "_", token)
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


def spef_loads(text):
    """{node: total capacitance in fF} from a SPEF's D_NET lines."""
    units = re.search(r"^\*C_UNIT\s+([\d.eE+-]+)\s+(PF|FF)\s*$", text, re.M)
    if not units:
        raise NetlistError("the SPEF has no C_UNIT in PF or FF")
    scale = float(units[1]) * (1000.0 if units[2] == "PF" else 1.0)
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", text.split("*NAME_MAP", 1)[-1].split("*PORTS", 1)[0], re.M))
    loads = {}
    for net, total in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)\s*$", text, re.M):
        name = names.get(net, net)
        escaped = "\\" in name
        name = name.replace("\\", "")
        try:
            loads[net_name(("\\" if escaped else "") + name)] = float(total) * scale
        except ValueError:
            raise NetlistError(f"cannot read the capacitance of {name}: {total!r}")
    if not loads:
        raise NetlistError("the SPEF holds no D_NET")
    return loads


def to_spice(verilog, kit, subckt=None, loads=None, order=None):
    name, ports, instances, aliases = parse(verilog)
    if order is not None:
        # The flow writes its ports in an order of its own; instances in the
        # benches follow the RTL's
        if sorted(order) != sorted(ports):
            raise NetlistError("the port order given names other ports or directions")
        ports = list(order)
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
            elif pin in OUTPUTS and pin not in connections:
                nodes.append(f"{instance.strip('_')}_{pin}_open")
            else:
                raise NetlistError(f"pin {pin} of {instance} ({cell}) is not connected")
        unknown = set(connections) - set(pins[cell])
        if unknown:
            raise NetlistError(f"{instance} ({cell}) names pins the kit cell lacks: {sorted(unknown)}")
        lines.append(f"x{instance.strip('_')} " + " ".join(nodes) + f" {cell}")
    if loads:
        # Routed wires, each net's total to ground
        nets = {node for line in lines[1:] for node in line.split()[1:-1]}
        for index, (net, cap) in enumerate(sorted(loads.items())):
            node = find(net)
            if node not in nets:
                raise NetlistError(f"the SPEF's net {net} is not in the netlist")
            lines.append(f"Cwire{index} {node} VGND {cap:.4g}f")
    lines.append(".ends")
    return "\n".join(lines) + "\n", ports, len(instances)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("kit")
    parser.add_argument("out")
    parser.add_argument("--name", default=None, help="subcircuit name (default: the module's)")
    parser.add_argument("--spef", default=None, help="routed wire capacitance, lumped for each net")
    parser.add_argument("--port-order", default=None, help="gate netlist whose port order the subcircuit takes")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            verilog = handle.read()
        with open(args.kit) as handle:
            kit = handle.read()
        loads = None
        if args.spef:
            with open(args.spef) as handle:
                loads = spef_loads(handle.read())
        order = None
        if args.port_order:
            with open(args.port_order) as handle:
                order = parse(handle.read())[1]
        body, ports, count = to_spice(verilog, kit, args.name, loads, order)
    except (OSError, NetlistError) as error:
        print(f"gates_to_spice: {error}", file=sys.stderr)
        return 1
    banner = "* " + "-" * 75
    with open(args.out, "w") as handle:
        handle.write(f"{banner}\n* {args.out.rsplit('/', 1)[-1]}  kit-cell netlist of the synthesised logic\n"
                     f"{banner}\n* typed out by tools/gates_to_spice.py from {args.netlist}, {count} cells\n")
        if loads:
            handle.write(f"* wire capacitance of {len(loads)} nets from {args.spef}\n")
        handle.write(body)
    print(f"gates_to_spice: {count} cells, {len(ports)} ports")
    return 0


if __name__ == "__main__":
    sys.exit(main())

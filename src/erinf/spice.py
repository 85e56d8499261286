"""SPICE text of a design point, in the form signoff's LVS reads."""

from .design import DesignPoint


def _um(value):
    return f"{value:g}u"


def merged_nets(point: DesignPoint) -> dict:
    """Map every node to its net in the LVS view, where each line is a short.

    A merged net takes the name of a port where it holds one, so GND and VCC
    survive the lines that tie E1 and C2 to them.
    """
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for device in point.devices:
        for node in device.nodes.values():
            find(node)
    for line in point.of_kind("line"):
        a, b = find(line.nodes["a"]), find(line.nodes["b"])
        if a != b:
            keep, drop = (b, a) if b in point.ports and a not in point.ports else (a, b)
            if a in point.ports and b in point.ports:
                raise ValueError(f"line {line.name} shorts ports {a} and {b}")
            parent[drop] = keep
    return {node: find(node) for node in parent}


def device_line(device, net) -> str:
    nodes = device.nodes
    size = device.size
    if device.kind == "hbt":
        pins = [net(nodes[t]) for t in ("c", "b", "e", "bn")]
        return f"X{device.name} {' '.join(pins)} npn13G2 Nx={size['nx']}"
    if device.kind == "resistor":
        pins = [net(nodes[t]) for t in ("p", "n", "bn")]
        return f"X{device.name} {' '.join(pins)} rppd w={_um(size['w'])} l={_um(size['l'])} b=0 m=1"
    if device.kind == "capacitor":
        pins = [net(nodes[t]) for t in ("plus", "minus")]
        return f"X{device.name} {' '.join(pins)} cap_cmim w={_um(size['w'])} l={_um(size['l'])} m=1"
    raise ValueError(f"no LVS form for {device.kind} {device.name}")


def lvs_netlist(point: DesignPoint) -> str:
    nets = merged_nets(point)
    lines = [f"* LVS view of {point.cell}, written by erinf from {point.path.name}",
             f".subckt {point.cell} {' '.join(point.ports)}"]
    for device in point.devices:
        if device.kind != "line":
            lines.append(device_line(device, nets.__getitem__))
    lines += [".ends", ""]
    return "\n".join(lines)

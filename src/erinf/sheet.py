"""An xschem schematic of any design point, on a grid joined by labels, and what every schematic writer shares.

A cell with a drawing of its own (lna, lna_stage) is written by erinf.drawing. Any other design point, a hand-made
cell or a copy of the LNA with changed nets, is written here: every device is placed on a grid with the kit's
symbol (or the project's tline.sym, gvia.sym and conn.sym), and a pin carries a net label, so most of the schematic
is joined by names. A line, a via stack or a connection joins its two nets only in the simulation view: in the LVS
view it is a short. A net that the short merges into another name is therefore wired to a single label marked
lvs_ignore=open, which the LVS view drops, so the merged net keeps one name.
"""

import re
from pathlib import Path

from . import kit
from .design import SHORTS
from .errors import ErinfError

# xschem reads its version record first, so the generator is named inside it
HEADER = "v {{xschem version=3.4.7 file_version=1.2 written by {command}}}\nG {{}}\nK {{}}\nV {{}}\nS {{}}\nE {{}}"
SYMBOLS = {
    "hbt": "sg13g2_pr/npn13G2.sym",
    "resistor": "sg13g2_pr/rppd.sym",
    "capacitor": "sg13g2_pr/cap_cmim.sym",
    "rfcmim": "sg13g2_pr/cap_rfcmim.sym",
    "line": "tline.sym",
    "via": "gvia.sym",
    "conn": "conn.sym",
    "pmos": "sg13g2_pr/sg13_lv_pmos.sym",
    "nmos": "sg13g2_pr/sg13_lv_nmos.sym",
    "hvpmos": "sg13g2_pr/sg13_hv_pmos.sym",
}
# design point terminal -> symbol pin
PINS = {
    "hbt": {"c": "C", "b": "B", "e": "E", "bn": "S"},
    "resistor": {"p": "P", "n": "M"},
    "capacitor": {"plus": "c0", "minus": "c1"},
    "rfcmim": {"plus": "c0", "minus": "c1", "bn": "bn"},
    "line": {"a": "a", "b": "b"},
    "via": {"a": "a", "b": "b"},
    "conn": {"a": "a", "b": "b"},
    "pmos": {"d": "D", "g": "G", "s": "S", "b": "B"},
    "nmos": {"d": "D", "g": "G", "s": "S", "b": "B"},
    "hvpmos": {"d": "D", "g": "G", "s": "S", "b": "B"},
}
MOS_MODELS = {"pmos": "sg13_lv_pmos", "nmos": "sg13_lv_nmos", "hvpmos": "sg13_hv_pmos"}
PORT_SYMBOLS = {"in": "devices/ipin.sym", "out": "devices/opin.sym", "inout": "devices/iopin.sym"}
PIN_BOX = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{[^}]*\bname=(\S+)", re.MULTILINE)
COLUMNS = 8
PITCH_X = 320
PITCH_Y = 200
# wiring of merged nets: each has a vertical lane in every column gap and a bus under the devices.
# A lane lies clear of every pin, whose x is within 20 of its device's, so a wire meets no pin but its own.
LANE_START = 40
LANE_STEP = 5
# left of every lane of the first column, whose lanes reach down to -PITCH_X + LANE_START
HUB_X = -PITCH_X - 20


def symbol_pins(path):
    """Centre of each pin box of a symbol, by pin name."""
    path = Path(path)
    if not path.is_file():
        raise ErinfError(f"symbol {path} does not exist")
    pins = {}
    for x1, y1, x2, y2, name in PIN_BOX.findall(path.read_text()):
        pins[name] = ((float(x1) + float(x2)) / 2, (float(y1) + float(y2)) / 2)
    if not pins:
        raise ErinfError(f"symbol {path} has no pins")
    return pins


def symbol_path(kind, design_dir):
    name = SYMBOLS[kind]
    if name.startswith("sg13g2_pr/"):
        return kit.kit_dir() / "libs.tech" / "xschem" / name
    return Path(design_dir) / name


def kept_names(point):
    """For every net a line, via or connection merges in the LVS view, the name the merged net keeps.

    A port's name wins, in the order of the ports, then a name on no connection's device side, and otherwise the
    first name in sorted order. So a merged net keeps the name of the element a transistor's terminal meets.
    """
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for short in (device for device in point.devices if device.kind in SHORTS):
        a, b = root(short.nodes["a"]), root(short.nodes["b"])
        if a != b:
            parent[max(a, b)] = min(a, b)
    groups = {}
    for net in {node for device in point.devices for node in device.nodes.values()}:
        groups.setdefault(root(net), []).append(net)
    rank = {port: index for index, port in enumerate(point.ports)}
    sides = {joint.nodes["a"] for joint in point.devices if joint.kind == "conn"}
    kept = {}
    for members in groups.values():
        best = min(members, key=lambda net: (rank.get(net, len(rank)), net in sides, net))
        kept.update({net: best for net in members})
    return kept


def check_bodies(point, kept):
    """Refuse a resistor whose body is on a net that a line or via merges into another in the LVS view."""
    for device in point.of_kind("resistor"):
        # the body is an attribute, which the LVS view can't rename
        if kept[device.nodes["bn"]] != device.nodes["bn"]:
            raise ErinfError(f"{point.path}: the body of {device.name} is on {device.nodes['bn']}, which a line "
                             f"or via merges into {kept[device.nodes['bn']]} in the LVS view")


def number(value_um):
    """A length in um as the metres the kit's symbols take (14 -> 14e-6)."""
    text = f"{value_um:.4f}".rstrip("0").rstrip(".")
    return f"{text}e-6"


def attributes(device, ground):
    size = device.size
    if device.kind == "hbt":
        return f"name={device.name} model=npn13G2 spiceprefix=X Nx={size['nx']}"
    if device.kind == "resistor":
        return (f"name={device.name} w={number(size['w'])} l={number(size['l'])} model=rppd "
                f"body={device.nodes['bn']} spiceprefix=X b=0 m=1")
    if device.kind == "capacitor":
        return f"name={device.name} model=cap_cmim w={number(size['w'])} l={number(size['l'])} m=1 spiceprefix=X"
    if device.kind == "rfcmim":
        return (f"name={device.name} model=cap_rfcmim w={number(size['w'])} l={number(size['l'])} "
                f"wfeed={number(size['wfeed'])} spiceprefix=X")
    if device.kind in MOS_MODELS:
        return (f"name={device.name} model={MOS_MODELS[device.kind]} w={number(size['w'])} l={number(size['l'])} "
                f"ng={size['ng']} m=1 spiceprefix=X")
    if device.kind == "via":
        # ngspice reads a name as a parameter only in double quotes, which xschem keeps when escaped
        return (f'name={device.name} top=\\\\"{size["top"]}\\\\" columns={size["columns"]} rows={size["rows"]} '
                f"pitch={number(size['pitch'])} spiceprefix=X lvs_ignore=short")
    if device.kind == "conn":
        metals = " ".join(f'{key}=\\\\"{size[key]}\\\\"' for key in ("bottom", "top", "metal"))
        pitch = number(size["pitch"]) if size["pitch"] else "0"
        return (f"name={device.name} {metals} columns={size['columns']} rows={size['rows']} pitch={pitch} "
                f"w={number(size['w'])} length={number(size['length'])} gnd={ground} spiceprefix=X lvs_ignore=short")
    meander = int(bool(device.extra.get("meander")))
    return (f"name={device.name} w={number(size['w'])} length={number(size['length'])} meander={meander} "
            f"gnd={ground} model=tline spiceprefix=X lvs_ignore=short")


def write(point, path, command, design_dir, notes=(), ground="GND", directions=None):
    """Write the schematic of a design point to path; returns its text."""
    kept = kept_names(point)
    check_bodies(point, kept)
    directions = directions or {}
    lines = [HEADER.format(command=command)]
    y_text = -200
    for note in (f"{point.cell}: written by {command} from {Path(point.path).name}", *notes):
        size = 0.5 if y_text == -200 else 0.3
        lines.append(f"T {{{note}}} 0 {y_text} 0 0 {size} {size} {{}}")
        y_text += 40

    for index, port in enumerate(point.ports):
        symbol = PORT_SYMBOLS[directions.get(port, "inout")]
        lines.append(f"C {{{symbol}}} {-300} {index * 60} 0 0 {{name=p{index + 1} lab={port}}}")

    labels = 0
    pins_of = {}
    merged = sorted({net for net in kept if kept[net] != net})
    lane = {net: LANE_START + LANE_STEP * k for k, net in enumerate(merged)}
    if merged and lane[merged[-1]] >= PITCH_X - LANE_START:
        raise ErinfError(f"{point.cell}: {len(merged)} merged nets need more lanes than a column holds")
    rows = (len(point.devices) + COLUMNS - 1) // COLUMNS
    bus_y = {net: 200 + rows * PITCH_Y + LANE_STEP * k for k, net in enumerate(merged)}
    wires = []
    for index, device in enumerate(point.devices):
        x = (index % COLUMNS) * PITCH_X
        y = 200 + (index // COLUMNS) * PITCH_Y
        symbol = symbol_path(device.kind, design_dir)
        if symbol not in pins_of:
            pins_of[symbol] = symbol_pins(symbol)
        pins = pins_of[symbol]
        reference = SYMBOLS[device.kind]
        lines.append(f"C {{{reference}}} {x} {y} 0 0 {{{attributes(device, ground)}}}")
        for terminal, pin in PINS[device.kind].items():
            if pin not in pins:
                raise ErinfError(f"symbol {symbol} has no pin {pin}")
            net = device.nodes[terminal]
            px, py = pins[pin]
            spot = (x + px, y + py)
            if net in lane:
                # to the net's own lane beside the device, down it to the net's bus under the sheet
                lane_x = x + lane[net] if px >= 0 else x - PITCH_X + lane[net]
                wires += [(spot, (lane_x, spot[1])), ((lane_x, spot[1]), (lane_x, bus_y[net])),
                          ((lane_x, bus_y[net]), (HUB_X, bus_y[net]))]
                continue
            labels += 1
            flip = 1 if px > 0 else 0
            lines.append(f"C {{devices/lab_pin.sym}} {spot[0]:g} {spot[1]:g} 0 {flip} "
                         f"{{name=l{labels} lab={net}}}")
    for net in merged:
        labels += 1
        lines.append(f"C {{devices/lab_pin.sym}} {HUB_X:g} {bus_y[net]:g} 0 0 "
                     f"{{name=l{labels} lab={net} lvs_ignore=open}}")
    for (x1, y1), (x2, y2) in sorted(set(wires)):
        if (x1, y1) != (x2, y2):
            lines.append(f"N {x1:g} {y1:g} {x2:g} {y2:g} {{}}")
    text = "\n".join(lines) + "\n"
    Path(path).write_text(text)
    return text

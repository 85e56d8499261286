"""An xschem schematic drawn as a designer draws it: devices placed along the signal path, wires between pins.

A drawing places every device of a design point (position, rotation, flip), draws wires between pins and puts
grounds, supplies and labels where a designer would. The writer follows every wire from pin to pin, so it knows the
net of each piece of wire: it refuses a drawing that joins two nets or leaves a pin unconnected, and names every
piece of wire that carries no label. A net that a line, via or connection merges into another name in the LVS view
must be drawn all in wires, and its one label is marked lvs_ignore=open, so the LVS view drops it and the merged net
keeps one name. Symbol texts are hidden, and each device gets a short text of its own with its value in units.
"""

import math
import tempfile
from dataclasses import dataclass
from pathlib import Path

from . import bench, networks
from .errors import ErinfError
from .sheet import (HEADER, PINS, PORT_SYMBOLS, SYMBOLS, attributes, check_bodies, kept_names, symbol_path,
                    symbol_pins)

GROUND_SYMBOL = "ground.sym"
SUPPLY_SYMBOL = "supply.sym"
LABEL_SYMBOL = "devices/lab_pin.sym"
OWN_SYMBOLS = ("tline.sym", "gvia.sym", "conn.sym", GROUND_SYMBOL, SUPPLY_SYMBOL)
# device texts: the name a little larger than its values, in xschem's text scale
NAME_SIZE = 0.28
VALUE_SIZE = 0.24
# rows of a device's text, apart by a little more than each font's height
NAME_PITCH = 17
VALUE_PITCH = 14
LABEL_SIZE = 0.27
# a device's body reaches this far past its outermost pins, and its text starts this far beyond the body
BODY_MARGIN = 10
TEXT_GAP = 6
MOS_KINDS = {"pmos": "lv pmos", "nmos": "lv nmos", "hvpmos": "hv pmos"}
# a connection's metals as the kit's layer table abbreviates them
SHORT_METALS = {"Metal1": "M1", "Metal2": "M2", "Metal3": "M3", "Metal4": "M4", "Metal5": "M5", "TopMetal1": "TM1",
                "TopMetal2": "TM2"}
# where a device's text goes; 'low' is to the right under a body or substrate pin's label
SIDES = ("right", "left", "above", "below", "low")
LOW_DROP = 20


@dataclass
class Place:
    x: float
    y: float
    rot: int
    flip: int
    text: str


@dataclass
class Mark:
    symbol: str
    x: float
    y: float
    net: str
    rot: int = 0
    flip: int = 0


def turned(px, py, rot, flip):
    """A symbol's point after xschem's flip (about x = 0) and then rot quarter turns."""
    if flip:
        px = -px
    return [(px, py), (-py, px), (-px, -py), (py, -px)][rot]


def engineering(value, unit):
    """A value with an SI prefix and three significant figures: 1990 ohm -> '1.99 kohm'."""
    if value <= 0 or not math.isfinite(value):
        raise ErinfError(f"can't print {value!r} {unit}")
    prefixes = ((1e12, "T"), (1e9, "G"), (1e6, "M"), (1e3, "k"), (1, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"),
                (1e-12, "p"), (1e-15, "f"), (1e-18, "a"))
    for scale, prefix in prefixes:
        if value >= scale * 0.9995:
            break
    return f"{value / scale:.3g} {prefix}{unit}"


def um(value):
    return f"{value:g}"


class Drawing:
    """Placements, wires and marks of one cell's schematic."""

    def __init__(self, point, design_dir):
        self.point = point
        self.design_dir = Path(design_dir)
        self.devices = {device.name: device for device in point.devices}
        self.places = {}
        self.order = []
        self.wires = []
        self.marks = []
        self.ports = {}
        self.names = {}
        self._pins = {}

    def place(self, name, x, y, rot=0, flip=0, text="right"):
        if name not in self.devices:
            raise ErinfError(f"{self.point.path}: the drawing places {name}, which the design point lacks")
        if name in self.places:
            raise ErinfError(f"the drawing places {name} twice")
        if rot not in (0, 1, 2, 3) or flip not in (0, 1) or text not in SIDES:
            raise ErinfError(f"{name}: rotation {rot}, flip {flip} or text side {text} is not one the drawing knows")
        self.places[name] = Place(x, y, rot, flip, text)
        self.order.append(name)

    def pins(self, name):
        """Each terminal of a placed device at its point on the sheet."""
        if name not in self._pins:
            device, place = self.devices[name], self.places[name]
            symbol = symbol_path(device.kind, self.design_dir)
            offsets = symbol_pins(symbol)
            found = {}
            for terminal, pin in PINS[device.kind].items():
                if pin not in offsets:
                    raise ErinfError(f"symbol {symbol} has no pin {pin}")
                dx, dy = turned(*offsets[pin], place.rot, place.flip)
                found[terminal] = (place.x + dx, place.y + dy)
            self._pins[name] = found
        return self._pins[name]

    def at(self, ref):
        """A point given as (x, y), 'DEVICE.terminal' or 'port NAME'."""
        if isinstance(ref, tuple):
            return ref
        if ref.startswith("port "):
            if ref[5:] not in self.ports:
                raise ErinfError(f"the drawing refers to {ref} before placing it")
            return self.ports[ref[5:]]
        name, _, terminal = ref.partition(".")
        if name not in self.places:
            raise ErinfError(f"the drawing refers to {ref} before placing {name}")
        pins = self.pins(name)
        if terminal not in pins:
            raise ErinfError(f"{name} has no terminal {terminal}")
        return pins[terminal]

    def wire(self, *refs):
        points = [self.at(ref) for ref in refs]
        for start, end in zip(points, points[1:]):
            if start[0] != end[0] and start[1] != end[1]:
                raise ErinfError(f"the wire from {start} to {end} is not horizontal or vertical")
            if start != end:
                self.wires.append((start, end))

    def ground(self, ref, net="GND"):
        self.marks.append(Mark(GROUND_SYMBOL, *self.at(ref), net))

    def supply(self, ref, net="VCC"):
        self.marks.append(Mark(SUPPLY_SYMBOL, *self.at(ref), net))

    def label(self, ref, net, side="left"):
        """A net label at a pin or a wire's end, its text to the given side."""
        self.marks.append(Mark(LABEL_SYMBOL, *self.at(ref), net, flip=int(side == "right")))

    def port(self, name, ref):
        self.ports[name] = self.at(ref)

    def name(self, net, ref, side="left"):
        """Where the label that names a piece of wire goes, instead of where the writer would put it."""
        self.names[net] = (self.at(ref), side)


def _between(point, start, end):
    (x, y), (x1, y1), (x2, y2) = point, start, end
    if x1 == x2 == x:
        return min(y1, y2) < y < max(y1, y2)
    if y1 == y2 == y:
        return min(x1, x2) < x < max(x1, x2)
    return False


def _split(wires, points):
    """Wires cut at every point that lies inside one, so every joint is at a wire's end."""
    pieces = list(wires)
    for point in sorted(points):
        cut = []
        for start, end in pieces:
            if _between(point, start, end):
                cut += [(start, point), (point, end)]
            else:
                cut.append((start, end))
        pieces = cut
    return sorted(set(pieces))


class _Nets:
    """Points of the sheet joined by wires."""

    def __init__(self):
        self.parent = {}

    def root(self, point):
        self.parent.setdefault(point, point)
        while self.parent[point] != point:
            self.parent[point] = self.parent[self.parent[point]]
            point = self.parent[point]
        return point

    def join(self, a, b):
        self.parent[self.root(a)] = self.root(b)


def connect(drawing):
    """Pieces of wire, each joint's net, and the labels the writer adds; refuses a drawing that shorts or opens."""
    point, kept = drawing.point, kept_names(drawing.point)
    check_bodies(point, kept)
    unplaced = [device.name for device in point.devices if device.name not in drawing.places]
    if unplaced:
        raise ErinfError(f"the drawing of {point.cell} does not place {', '.join(unplaced)}")
    missing = [port for port in point.ports if port not in drawing.ports]
    if missing:
        raise ErinfError(f"the drawing of {point.cell} has no pin for port(s) {', '.join(missing)}")

    # every pin, port and mark with its net; a port or mark names its net on the sheet, a pin does not
    anchors = []
    for name in drawing.order:
        device = drawing.devices[name]
        for terminal, spot in drawing.pins(name).items():
            anchors.append((spot, device.nodes[terminal], f"{name}.{terminal}", False))
    anchors += [(spot, port, f"port {port}", True) for port, spot in drawing.ports.items()]
    anchors += [((mark.x, mark.y), mark.net, f"{mark.net} at ({mark.x:g}, {mark.y:g})", True)
                for mark in drawing.marks]

    ends = {end for wire in drawing.wires for end in wire}
    pieces = _split(drawing.wires, {spot for spot, _, _, _ in anchors} | ends)
    nets = _Nets()
    for start, end in pieces:
        nets.join(start, end)
    carried = {}
    for spot, net, what, names in anchors:
        carried.setdefault(nets.root(spot), []).append((net, what, names))
    wired = {}
    for piece in pieces:
        wired.setdefault(nets.root(piece[0]), []).append(piece)
    stray = sorted(set(wired) - set(carried))
    if stray:
        raise ErinfError(f"the drawing of {point.cell} has a wire at {stray[0]} that reaches no pin")

    groups = {}
    for root, found in carried.items():
        names = sorted({net for net, _, _ in found})
        if len(names) > 1:
            raise ErinfError(f"the drawing of {point.cell} joins {' and '.join(names)} at "
                             f"{', '.join(what for _, what, _ in found)}")
        if len(found) == 1 and root not in wired:
            raise ErinfError(f"the drawing of {point.cell} leaves {found[0][1]} (net {names[0]}) unconnected")
        groups.setdefault(names[0], []).append(root)

    adds = []
    for net, roots in sorted(groups.items()):
        merged = kept[net] != net
        named = [root for root in roots if any(names for _, _, names in carried[root])]
        if merged and (len(roots) > 1 or named):
            raise ErinfError(f"net {net} of {point.cell} becomes {kept[net]} in the LVS view, so its pins must be "
                             f"joined by wires alone and carry no label of the drawing's")
        for root in roots:
            if root in named:
                continue
            adds.append(_name_label(drawing, net, wired[root], merged))
    for net, (spot, _) in drawing.names.items():
        if net not in groups or not any(_on(spot, wired.get(root, [])) for root in groups[net]):
            raise ErinfError(f"the drawing names {net} at {spot}, which is not on a wire of {net}")
    return pieces, adds


def _on(spot, pieces):
    return any(_between(spot, *piece) or spot in piece for piece in pieces)


def _name_label(drawing, net, pieces, merged):
    """The label of a piece of wire: where the drawing asks, or beside the middle of its longest wire."""
    asked = drawing.names.get(net)
    if asked and _on(asked[0], pieces):
        (x, y), side = asked
    else:
        start, end = max(pieces, key=lambda piece: (abs(piece[1][0] - piece[0][0]) + abs(piece[1][1] - piece[0][1]),
                                                     piece))
        x, y = 10 * round((start[0] + end[0]) / 20), 10 * round((start[1] + end[1]) / 20)
        side = "right" if start[0] == end[0] else "left"
    extra = " lvs_ignore=open" if merged else ""
    return Mark(LABEL_SYMBOL, x, y, net, flip=int(side == "right")), extra


def values(point, folder):
    """A device's value and size lines, in units, for the text beside it."""
    resistors = point.of_kind("resistor")
    ohms = bench.rppd_resistances(resistors, bench.corners()["typ"], folder) if resistors else {}
    texts = {}
    for device in point.devices:
        size = device.size
        if device.kind == "hbt":
            lines = [f"Nx {size['nx']}"]
        elif device.kind == "resistor":
            lines = [engineering(ohms[device.name], "ohm"), f"{um(size['w'])} x {um(size['l'])} um"]
        elif device.kind in ("capacitor", "rfcmim"):
            farad = networks.cmim_capacitance(size["w"], size["l"])
            lines = [engineering(farad, "F"), f"{um(size['w'])} x {um(size['l'])} um"]
        elif device.kind == "line":
            shape = ", meander" if device.extra.get("meander") else ""
            lines = [f"w {um(size['w'])} um", f"l {um(size['length'])} um{shape}"]
        elif device.kind == "via":
            lines = [f"{size['top']} to Metal1", f"{size['columns']} x {size['rows']} at {um(size['pitch'])} um"]
        elif device.kind == "conn":
            bottom, top, metal = (SHORT_METALS[size[key]] for key in ("bottom", "top", "metal"))
            stack = f"{bottom} to {top}, {size['columns']} x {size['rows']}" if size["columns"] else "no stack"
            lines = [stack, f"run {metal} {um(size['w'])} x {um(size['length'])} um"]
        else:
            lines = [f"{MOS_KINDS[device.kind]} {um(size['w'])} / {um(size['l'])} um, ng {size['ng']}"]
        texts[device.name] = lines
    return texts


def _text_rows(drawing, name, lines):
    """The T records of a device's name and value lines beside its body."""
    place = drawing.places[name]
    spots = list(drawing.pins(name).values())
    xs, ys = [x for x, _ in spots], [y for _, y in spots]
    left, right = min(xs) - BODY_MARGIN, max(xs) + BODY_MARGIN
    top, bottom = min(ys), max(ys)
    if top == bottom:
        # a device lying across the sheet: its body is as thick as a standing one is wide
        top, bottom = top - 2 * BODY_MARGIN, bottom + 2 * BODY_MARGIN
    rows = [(name, NAME_SIZE)] + [(line, VALUE_SIZE) for line in lines]
    height = NAME_PITCH + VALUE_PITCH * (len(rows) - 1)
    if place.text == "right":
        x, y, flip, centre = right + TEXT_GAP, (top + bottom - height) / 2, 0, False
    elif place.text == "low":
        x, y, flip, centre = right + TEXT_GAP, (top + bottom) / 2 + LOW_DROP, 0, False
    elif place.text == "left":
        x, y, flip, centre = left - TEXT_GAP, (top + bottom - height) / 2, 1, False
    elif place.text == "above":
        x, y, flip, centre = (left + right) / 2, top - TEXT_GAP - height, 0, True
    else:
        x, y, flip, centre = (left + right) / 2, bottom + TEXT_GAP, 0, True
    records = []
    props = "hcenter=true" if centre else ""
    for index, (text, scale) in enumerate(rows):
        row = y + (NAME_PITCH + VALUE_PITCH * (index - 1) if index else 0)
        records.append(f"T {{{text}}} {x:g} {row:g} 0 {flip} {scale} {scale} {{{props}}}")
    return records


def write(drawing, path, command, notes=(), directions=None):
    """Write the drawing as an xschem schematic at path; returns its text."""
    point = drawing.point
    pieces, adds = connect(drawing)
    # a label inside a wire is joined to it only at a wire's end
    pieces = _split(pieces, {(mark.x, mark.y) for mark, _ in adds})
    with tempfile.TemporaryDirectory(prefix="erinf-sheet-") as folder:
        texts = values(point, Path(folder))

    directions = directions or {}
    rows = [HEADER.format(command=command)]
    spots = [*drawing.ports.values(), *((place.x, place.y) for place in drawing.places.values())]
    left, top = min(x for x, _ in spots), min(y for _, y in spots)
    y_text = top - 60 - 40 * len(notes)
    for index, note in enumerate((f"{point.cell}: written by {command} from {Path(point.path).name}", *notes)):
        size = 0.5 if index == 0 else 0.3
        rows.append(f"T {{{note}}} {left:g} {y_text + 40 * index:g} 0 0 {size} {size} {{}}")

    for index, port in enumerate(point.ports):
        x, y = drawing.ports[port]
        direction = directions.get(port, "inout")
        symbol = PORT_SYMBOLS[direction]
        # pins on the sheet's left edge face left, with their names outside
        rot = 2 if direction == "inout" and x <= left else 0
        rows.append(f"C {{{symbol}}} {x:g} {y:g} {rot} 0 {{name=p{index + 1} lab={port}}}")

    for name in drawing.order:
        device, place = drawing.devices[name], drawing.places[name]
        rows.append(f"C {{{SYMBOLS[device.kind]}}} {place.x:g} {place.y:g} {place.rot} {place.flip} "
                    f"{{{attributes(device, 'GND')} hide_texts=true}}")
    for name in drawing.order:
        rows += _text_rows(drawing, name, texts[name])

    count = 0
    for mark, extra in [(mark, "") for mark in drawing.marks] + adds:
        count += 1
        size = f" text_size_0={LABEL_SIZE}" if mark.symbol == LABEL_SYMBOL else ""
        rows.append(f"C {{{mark.symbol}}} {mark.x:g} {mark.y:g} {mark.rot} {mark.flip} "
                    f"{{name=l{count} lab={mark.net}{extra}{size}}}")
    for (x1, y1), (x2, y2) in pieces:
        rows.append(f"N {x1:g} {y1:g} {x2:g} {y2:g} {{}}")
    text = "\n".join(rows) + "\n"
    Path(path).write_text(text)
    return text

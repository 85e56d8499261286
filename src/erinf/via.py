"""Series resistance and inductance of a via stack: from TopMetal2 or Metal5 down to the Metal1 ground, or between
any two metals for a transistor's connection.

The planned array of top-level cuts sets the stack's plates, and every lower level fills them with the array that
the layout draws there. R sums each level's resistance per cut from the kit's ITF over its count, and L is the
partial self-inductance of one post whose radius is the plates' geometric mean distance. A stack of one level is
wider than it is tall, and its L is that of a rectangular bar of its plates and height. The notes on the line
model give the references and the range of validity. Only the standard library is imported at module level, so
KLayout's own Python can import the module while it draws.
"""

import functools
import json
import math
import numbers
from dataclasses import astuple, dataclass
from pathlib import Path

from . import kit, tline
from .errors import ErinfError

GROUND = "Metal1"
TOPS = ("TopMetal2", "Metal5")
# self-GMD of a rectangle of sides a and b, in units of a + b
RECTANGLE_GMD = 0.2235
# tolerance on lengths in um
SLACK = 1e-9

# the kit's rule names: size, spaces, enclosures by the metal below and by the metal above
RULE_NAMES = {
    "Via1": ("V1_a", ("V1_b", "V1_b1"), ("V1_c", "V1_c1"), ("Mn_c", "Mn_c1")),
    "Via2": ("Vn_a", ("Vn_b", "Vn_b1"), ("Vn_c", "Vn_c1"), ("Mn_c", "Mn_c1")),
    "Via3": ("Vn_a", ("Vn_b", "Vn_b1"), ("Vn_c", "Vn_c1"), ("Mn_c", "Mn_c1")),
    "Via4": ("Vn_a", ("Vn_b", "Vn_b1"), ("Vn_c", "Vn_c1"), ("Mn_c", "Mn_c1")),
    "TopVia1": ("TV1_a", ("TV1_b",), ("TV1_c",), ("TV1_d",)),
    "TopVia2": ("TV2_a", ("TV2_b",), ("TV2_c",), ("TV2_d",)),
}
WIDTH_NAMES = {
    "Metal1": "M1_a", "Metal2": "Mn_a", "Metal3": "Mn_a", "Metal4": "Mn_a", "Metal5": "Mn_a",
    "TopMetal1": "TM1_a", "TopMetal2": "TM2_a",
}
SPACE_NAMES = {
    "Metal1": "M1_b", "Metal2": "Mn_b", "Metal3": "Mn_b", "Metal4": "Mn_b", "Metal5": "Mn_b",
    "TopMetal1": "TM1_b", "TopMetal2": "TM2_b",
}


@dataclass(frozen=True)
class Array:
    """The planned array of top-level cuts of a stack down to the Metal1 ground; pitch in um."""

    top: str
    columns: int
    rows: int
    pitch: float

    @property
    def bottom(self):
        return GROUND


@dataclass(frozen=True)
class Stack:
    """The planned array of top-level cuts of a stack from bottom up to top; pitch in um."""

    bottom: str
    top: str
    columns: int
    rows: int
    pitch: float


@dataclass(frozen=True)
class Rule:
    """One cut's size, space and enclosures by the metal below and above, um."""

    size: float
    space: float
    below: float
    above: float


@dataclass(frozen=True)
class Rules:
    source: Path
    grid: float
    cuts: dict
    widths: dict
    spaces: dict


@dataclass(frozen=True)
class Cut:
    name: str
    below: str
    above: str
    rpv: float


@dataclass(frozen=True)
class Itf:
    """Conductors' bottom and top faces in um, their sheet resistance in ohm, and the cuts between them."""

    source: Path
    faces: dict
    cuts: tuple
    sheets: dict


# Kit files
def tech_path() -> Path:
    return kit.kit_dir() / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"


def read_rules(path) -> Rules:
    """Cut rules, least metal widths and spaces, and grid from the kit's tech JSON.

    Our arrays use one space and one enclosure on every side, so each takes the larger of the kit's pair: the
    space of large arrays over that of small ones, and the enclosure at a line end over that at a side.
    """
    path = Path(path)
    if not path.is_file():
        raise ErinfError(f"the kit's tech rules {path} do not exist")
    try:
        params = json.loads(path.read_text(encoding="utf-8"))["techParams"]
    except (ValueError, KeyError, TypeError):
        raise ErinfError(f"{path} is not a tech JSON with techParams") from None

    def value(key):
        try:
            return float(params[key])
        except KeyError:
            raise ErinfError(f"{path} has no rule {key}") from None
        except (TypeError, ValueError):
            raise ErinfError(f"{path}: rule {key}={params[key]!r} is not a number") from None

    cuts = {}
    for name, (size, spaces, below, above) in RULE_NAMES.items():
        cuts[name] = Rule(value(size), max(map(value, spaces)), max(map(value, below)), max(map(value, above)))
    widths = {metal: value(key) for metal, key in WIDTH_NAMES.items()}
    spaces = {metal: value(key) for metal, key in SPACE_NAMES.items()}
    return Rules(source=path, grid=value("grid"), cuts=cuts, widths=widths, spaces=spaces)


def read_itf(path) -> Itf:
    """Faces and cuts of an ITF stack; a conductor sits in the dielectric listed just above it, bottoms level."""
    path = Path(path)
    layers = tline.parse_itf(path)

    # heights from the bottom of the lowest dielectric
    bottoms = {}
    height = 0.0
    for index in reversed(range(len(layers))):
        if layers[index].kind == "DIELECTRIC":
            bottoms[index] = height
            height += tline.itf_number(path, layers[index], "THICKNESS")
    faces, sheets = {}, {}
    for index, layer in enumerate(layers):
        if layer.kind != "CONDUCTOR":
            continue
        if index - 1 not in bottoms:
            raise ErinfError(f"{path}, line {layer.line}: conductor {layer.name} follows no dielectric")
        base = bottoms[index - 1]
        faces[layer.name] = (base, base + tline.itf_number(path, layer, "THICKNESS"))
        sheets[layer.name] = tline.itf_number(path, layer, "RPSQ")

    cuts = []
    for layer in layers:
        if layer.kind != "VIA":
            continue
        ends = [layer.fields.get(key) for key in ("FROM", "TO")]
        if None in ends:
            raise ErinfError(f"{path}, line {layer.line}: via {layer.name} needs FROM and TO")
        cuts.append(Cut(layer.name, ends[0], ends[1], tline.itf_number(path, layer, "RPV")))
    return Itf(source=path, faces=faces, cuts=tuple(cuts), sheets=sheets)


@functools.lru_cache(maxsize=None)
def kit_rules() -> Rules:
    return read_rules(tech_path())


@functools.lru_cache(maxsize=None)
def kit_itf() -> Itf:
    return read_itf(tline.itf_path())


def drawn_rules() -> dict:
    """The layout's own table of cuts (primitives.VIAS), by cut name."""
    # primitives needs klayout.db, which KLayout's Python and the venv both provide. It is imported here, on
    # call, so that importing this module needs the standard library only.
    from .layout import primitives
    return {name: Rule(*values) for name, values in primitives.VIAS.items()}


@functools.lru_cache(maxsize=None)
def counting_rules() -> dict:
    """Per cut, the larger of the kit's rule and the layout's value, field by field."""
    drawn = drawn_rules()
    rules = {}
    for name, rule in kit_rules().cuts.items():
        if name not in drawn:
            raise ErinfError(f"the layout's via table has no {name}")
        rules[name] = Rule(*map(max, astuple(rule), astuple(drawn[name])))
    return rules


# Stack
def levels(top, itf=None, bottom=GROUND) -> list:
    """The cuts from top down to bottom, top first."""
    itf = itf or kit_itf()
    for metal in (top, bottom):
        if metal not in itf.faces:
            raise ErinfError(f"{itf.source} has no CONDUCTOR {metal}")
    chain = []
    metal = top
    while metal != bottom:
        found = [cut for cut in itf.cuts if cut.above == metal]
        if len(found) != 1 or found[0].below not in itf.faces:
            raise ErinfError(f"{itf.source}: {len(found)} vias end on {metal}, where one leads down to {bottom}")
        chain.append(found[0])
        metal = found[0].below
    return chain


def height(top, itf=None, bottom=GROUND) -> float:
    """The top face of bottom to the bottom face of top, um."""
    itf = itf or kit_itf()
    for metal in (top, bottom):
        if metal not in itf.faces:
            raise ErinfError(f"{itf.source} has no CONDUCTOR {metal}")
    return itf.faces[top][0] - itf.faces[bottom][1]


def _ground(array):
    return isinstance(array, Array)


def _chain(array):
    """The stack's cuts, top first; a stack whose metals are unknown or not one above the other stops here."""
    if _ground(array):
        if array.top not in TOPS:
            raise ErinfError(f"{describe(array)} is unknown; via stacks start from {' or '.join(TOPS)}")
        return levels(array.top)
    itf = kit_itf()
    for metal in (array.bottom, array.top):
        if not isinstance(metal, str) or metal not in itf.faces or metal not in WIDTH_NAMES:
            raise ErinfError(f"{describe(array)}: {metal!r} is not a metal of the kit "
                             f"({', '.join(WIDTH_NAMES)})")
    if itf.faces[array.top][0] <= itf.faces[array.bottom][0]:
        raise ErinfError(f"{describe(array)}: {array.top} does not lie above {array.bottom}")
    return levels(array.top, bottom=array.bottom)


def describe(array) -> str:
    pitch = array.pitch
    length = f"{pitch:g} um" if isinstance(pitch, numbers.Real) and not isinstance(pitch, bool) else repr(pitch)
    if _ground(array):
        if array.top not in TOPS:
            return f"the via stack from {array.top!r}"
        cut = levels(array.top)[0].name
        return f"the {array.top} via stack of {array.columns!r} x {array.rows!r} {cut} at {length}"
    try:
        cut = levels(array.top, bottom=array.bottom)[0].name
    except (ErinfError, TypeError, KeyError):
        return f"the via stack from {array.bottom!r} to {array.top!r}"
    return (f"the via stack from {array.bottom} to {array.top} of {array.columns!r} x {array.rows!r} {cut} "
            f"at {length}")


def _whole(count):
    return isinstance(count, numbers.Integral) and not isinstance(count, bool)


def _check_geometry(array):
    chain = _chain(array)
    for name in ("columns", "rows"):
        count = getattr(array, name)
        if not _whole(count) or count < 1:
            raise ErinfError(f"{describe(array)}: {name}={count!r} must be a whole number of at least 1")
    pitch = array.pitch
    if isinstance(pitch, bool) or not isinstance(pitch, numbers.Real) or not math.isfinite(pitch):
        raise ErinfError(f"{describe(array)}: the pitch {pitch!r} is not a length in um")
    cut = chain[0].name
    rule = counting_rules()[cut]
    least = cut_pitch(array.top)
    if pitch < least - SLACK:
        raise ErinfError(f"{describe(array)}: the pitch is under {cut}'s size and space, "
                         f"{rule.size:g} + {rule.space:g} = {least:g} um")


def least_pitch(top) -> float:
    """Size and space of the top cut of a stack from top down to the ground, um."""
    if top not in TOPS:
        raise ErinfError(f"the via stack from {top!r} is unknown; via stacks start from {' or '.join(TOPS)}")
    return cut_pitch(top)


def cut_pitch(top) -> float:
    """Size and space of the cut just under top, um."""
    found = [cut for cut in kit_itf().cuts if cut.above == top]
    if len(found) != 1:
        raise ErinfError(f"{kit_itf().source}: {len(found)} vias end on {top!r}, where one leads down")
    rule = counting_rules()[found[0].name]
    return rule.size + rule.space


def cut_side(top) -> float:
    """Side of the plates that one cut under top needs with its enclosure, um."""
    found = [cut for cut in kit_itf().cuts if cut.above == top]
    if len(found) != 1:
        raise ErinfError(f"{kit_itf().source}: {len(found)} vias end on {top!r}, where one leads down")
    rule = counting_rules()[found[0].name]
    return rule.size + 2 * max(rule.below, rule.above)


def radius(array) -> float:
    """Equivalent radius of the stack, the self-GMD of its footprint, um."""
    width, length = footprint(array)
    return RECTANGLE_GMD * (width + length)


def flat(array) -> bool:
    """A stack of one level, whose plates are wider than it is tall: a bar rather than a post."""
    return len(_chain(array)) == 1


def check(array) -> None:
    _check_geometry(array)
    if flat(array):
        return
    h, r = height(array.top, bottom=array.bottom), radius(array)
    if r > h + SLACK:
        raise ErinfError(f"{describe(array)}: its equivalent radius of {r:.3f} um is over its height of "
                         f"{h:.3f} um, outside the post formula's range (radius at most the height)")


def footprint(array) -> tuple:
    """(width, length) of the plates in um: the top array with its enclosure, at least every metal's least width."""
    _check_geometry(array)
    rules = kit_rules()
    chain = _chain(array)
    rule = counting_rules()[chain[0].name]
    inset = max(rule.below, rule.above)
    widest = max(rules.widths[metal] for metal in [array.top] + [cut.below for cut in chain])
    sides = []
    for count in (array.columns, array.rows):
        side = max((count - 1) * array.pitch + rule.size + 2 * inset, widest)
        # up to the grid, as the plates are drawn
        sides.append(round(math.ceil(side / rules.grid - 1e-6) * rules.grid, 9))
    return tuple(sides)


def cuts(array) -> dict:
    """Cuts at each level, top first; below the top, the count of primitives.via_array over the footprint."""
    width, length = footprint(array)
    chain = _chain(array)
    counts = {chain[0].name: array.columns * array.rows}
    for cut in chain[1:]:
        rule = counting_rules()[cut.name]
        inset = max(rule.below, rule.above)
        across, along = (max(0, int((side - 2 * inset + rule.space + SLACK) // (rule.size + rule.space)))
                         for side in (width, length))
        if not across * along:
            raise ErinfError(f"{describe(array)}: no {cut.name} fits in its {width:g} x {length:g} um plates")
        counts[cut.name] = across * along
    return counts


# Impedance
def resistance(array, temp_c=tline.TNOM_C) -> float:
    """Sum over the levels of the ITF's RPV over the count, with the metals' TC1 and TC2; ohm."""
    check(array)
    counts = cuts(array)
    total = sum(cut.rpv / counts[cut.name] for cut in _chain(array))
    return total * tline.temperature_factor(temp_c, tline.stack())


def post_inductance(h, r) -> float:
    """Goldfarb and Pucel: a post of height h and radius r over the ground, lengths in m; H."""
    root = math.sqrt(r ** 2 + h ** 2)
    return tline.MU0 / (2 * math.pi) * (h * math.log((h + root) / r) + 1.5 * (r - root))


def bar_inductance(width, thickness, length) -> float:
    """Hoer and Love: the partial self-inductance of a bar of rectangular section, lengths in m; H.

    Eight corners of the function F of the bar's dimensions, each F a closed form in logarithms and arctangents;
    exact for every shape of bar with a uniform current along its length.
    """
    for name, value in (("width", width), ("thickness", thickness), ("length", length)):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
            raise ErinfError(f"a bar's {name} of {value!r} m is not a positive length")
    # in um, so the eight terms of size length^5 stay near 1
    a, b, l = width * 1e6, thickness * 1e6, length * 1e6
    total = 0.0
    for x in (a, 0.0):
        for y in (b, 0.0):
            for z in (l, 0.0):
                sign = (-1) ** ((x == 0) + (y == 0) + (z == 0))
                total += sign * _hoer_love(x, y, z)
    return 2 * tline.MU0 / math.pi * total / (a * a * b * b) * 1e-6


def _hoer_love(x, y, z):
    """Hoer and Love's F(x, y, z), whose second derivative in each of x, y and z is 1 / sqrt(x^2 + y^2 + z^2)."""
    rho = math.sqrt(x * x + y * y + z * z)
    total = (x ** 4 + y ** 4 + z ** 4 - 3 * (x * x * y * y + y * y * z * z + x * x * z * z)) * rho / 60
    for along, one, two in ((x, y, z), (y, x, z), (z, x, y)):
        factor = one * one * two * two / 4 - one ** 4 / 24 - two ** 4 / 24
        # a zero factor goes with a logarithm that diverges only as fast as the factor vanishes
        if along and factor:
            total += factor * along * math.log((along + rho) / math.sqrt(one * one + two * two))
    if x and y and z:
        total -= (x * y * z ** 3 * math.atan(x * y / (z * rho)) + x * y ** 3 * z * math.atan(x * z / (y * rho))
                  + x ** 3 * y * z * math.atan(y * z / (x * rho))) / 6
    return total


def inductance(array) -> float:
    check(array)
    h = height(array.top, bottom=array.bottom)
    if flat(array):
        width, length = footprint(array)
        return bar_inductance(width * 1e-6, length * 1e-6, h * 1e-6)
    return post_inductance(h * 1e-6, radius(array) * 1e-6)


def impedance(array, temp_c=tline.TNOM_C) -> tuple:
    return resistance(array, temp_c), inductance(array)

"""Matching networks of the LNA: T-sections in closed form, and their parts as lines and MIM capacitors.

A T-section of series, shunt and series reactance is solved for a conjugate match at its load. Its reactances
are then realised as TopMetal2 lines, series or shorted at the far end, and as cap_cmim capacitors, whose
densities and size range are read from the kit's ngspice models. The RF capacitor cap_rfcmim is built from
its subcircuit in the same models, element by element and branch by branch, with a small evaluator for its
.param expressions. Every part is also an ABCD matrix, so a network can be checked by cascading it.
"""

import ast
import cmath
import functools
import math
import numbers
import operator
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq
from skrf.network import a2s

from . import kit, ladder, tline
from .errors import ErinfError

# coarser than the kit's manufacturing grid, to keep sides round
DRAW_GRID_UM = 0.1
CORNERS_FILE = "cornerCAP.lib"
MODELS_FILE = "capacitors_mod.lib"
PARAM_LINE = re.compile(r"^\.param\s+(\w+)\s*=\s*(.*?)\s*$", re.I | re.M)
CARD_FIELD = re.compile(r"(\w+)\s*=\s*([^\s)]+)")


def _check(kind, **values):
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, kind) or not cmath.isfinite(value):
            label = "real number" if kind is numbers.Real else "number"
            raise ErinfError(f"{name}={value!r} is not a finite {label}")


# T-section
@dataclass(frozen=True)
class TSection:
    """Series x1 on the source side and x2 on the load side in ohm, shunt b between them in S."""

    x1: float
    b: float
    x2: float


def t_section(z_source, z_load, x1) -> list:
    """The T-sections with the given x1 that present conj(z_load) to the load; one if both coincide."""
    _check(numbers.Complex, z_source=z_source, z_load=z_load)
    _check(numbers.Real, x1=x1)
    z_source, z_load = complex(z_source), complex(z_load)
    if z_source.real <= 0:
        raise ErinfError(f"source impedance {z_source:.4g} ohm has no positive resistance")
    if z_load.real <= 0:
        raise ErinfError(f"load impedance {z_load:.4g} ohm has no positive resistance")

    admittance = 1 / (z_source + 1j * x1)
    ga, ba = admittance.real, admittance.imag
    square = ga / z_load.real - ga ** 2
    # rounding at the limit counts as the one coinciding solution
    if square < -1e-12 * ga ** 2:
        raise ErinfError(f"no shunt susceptance matches: after x1 = {x1:.4g} ohm the source conductance "
                         f"{ga:.4g} S exceeds 1/R_load = {1 / z_load.real:.4g} S")
    root = math.sqrt(max(square, 0.0))

    sections = []
    for sign in ((1, -1) if root > 0 else (1,)):
        b = -ba + sign * root
        back = 1 / complex(ga, ba + b)
        sections.append(TSection(x1=float(x1), b=b, x2=-z_load.imag - back.imag))
    return sections


def looking_back(z_source, section: TSection) -> complex:
    """Impedance seen from the load side into the section and its source."""
    abcd = series(1j * section.x2) @ shunt(1j * section.b) @ series(1j * section.x1)
    return impedance_through(abcd, z_source)


def input_impedance(section: TSection, z_load) -> complex:
    """Impedance seen from the source side into the section and its load."""
    abcd = series(1j * section.x1) @ shunt(1j * section.b) @ series(1j * section.x2)
    return impedance_through(abcd, z_load)


# ABCD matrices
def series(z):
    return np.array([[1, z], [0, 1]], dtype=complex)


def shunt(y):
    return np.array([[1, 0], [y, 1]], dtype=complex)


def _figures(w_um, f, temp_c):
    _check(numbers.Real, w_um=w_um, f=f, temp_c=temp_c)
    if f <= 0:
        raise ErinfError(f"frequency {f} Hz is not positive")
    return tline.figures(w_um * 1e-6, f, temp_c)


def line(w_um, length_um, f, temp_c=tline.TNOM_C):
    """The distributed line with its full R', L', G' and C', its series impedance that of the ladder's network."""
    _check(numbers.Real, length_um=length_um)
    if length_um <= 0:
        raise ErinfError(f"a line length of {length_um} um is not positive")
    figures = _figures(w_um, f, temp_c)
    omega = 2 * math.pi * f
    z = ladder.series_impedance(w_um * 1e-6, f, temp_c) + 1j * omega * figures.l
    y = figures.g + 1j * omega * figures.c
    zc, gamma = cmath.sqrt(z / y), cmath.sqrt(z * y)
    angle = gamma * length_um * 1e-6
    return np.array([[cmath.cosh(angle), zc * cmath.sinh(angle)],
                     [cmath.sinh(angle) / zc, cmath.cosh(angle)]], dtype=complex)


def shorted_stub_admittance(w_um, length_um, f, temp_c=tline.TNOM_C) -> complex:
    """Input admittance of a line shorted at its far end."""
    abcd = line(w_um, length_um, f, temp_c)
    return abcd[1, 1] / abcd[0, 1]


def impedance_through(abcd, z_load) -> complex:
    (a, b), (c, d) = abcd
    return (a * z_load + b) / (c * z_load + d)


def to_s(abcd, z0=50.0):
    return a2s(np.asarray(abcd, dtype=complex)[np.newaxis], z0)[0]


# Lines for reactances
def lossless(w_um, f, temp_c=tline.TNOM_C):
    """Z0 in ohm and beta in rad/m of the line without its R' and G'."""
    figures = _figures(w_um, f, temp_c)
    inductance = figures.l + ladder.series_impedance(w_um * 1e-6, f, temp_c).imag / (2 * math.pi * f)
    return math.sqrt(inductance / figures.c), 2 * math.pi * f * math.sqrt(inductance * figures.c)


def series_line_length(x, w_um, f, temp_c=tline.TNOM_C) -> float:
    """Length in um whose pi-equivalent series reactance Z0 sin(beta l) is x."""
    _check(numbers.Real, x=x)
    z0, beta = lossless(w_um, f, temp_c)
    if not 0 < x < z0:
        raise ErinfError(f"a series reactance of {x:.4g} ohm is outside 0 to Z0 = {z0:.4g} ohm "
                         f"of a {w_um:g} um line")
    return math.asin(x / z0) / beta * 1e6


def stub_length(b, w_um, f, temp_c=tline.TNOM_C) -> float:
    """Length in um of a shorted stub of susceptance b: the shortest, under half a wavelength."""
    _check(numbers.Real, b=b)
    z0, beta = lossless(w_um, f, temp_c)
    # b = -cot(beta l)/Z0, so beta l runs from 0 to 180 degrees as b rises
    return (math.pi / 2 + math.atan(b * z0)) / beta * 1e6


# cap_cmim
def _read(path, what):
    if not path.is_file():
        raise ErinfError(f"the kit's {what} file {path} does not exist")
    return path.read_text(encoding="latin-1")


def _number(text, where):
    """A number, or a product of numbers such as 0.9*1.5E-15."""
    try:
        value = math.prod(float(factor) for factor in text.split("*"))
    except ValueError:
        raise ErinfError(f"{where}: can't read '{text}' as a number") from None
    if not value > 0 or not math.isfinite(value):
        raise ErinfError(f"{where}: '{text}' is not a positive number")
    return value


def corner_parameters(corner):
    """The .param values of section cap_CORNER of the kit's capacitor corners, as text."""
    if not isinstance(corner, str) or not re.fullmatch(r"\w+", corner):
        raise ErinfError(f"capacitor corner {corner!r} is not a name")
    path = kit.ngspice_models() / CORNERS_FILE
    text = _read(path, "capacitor corner")
    match = re.search(rf"^\.lib\s+cap_{re.escape(corner)}\s*$(.*?)^\.endl\b", text, re.I | re.M | re.S)
    if not match:
        raise ErinfError(f"{path} has no section .lib cap_{corner}")
    return {name.lower(): value for name, value in PARAM_LINE.findall(match[1])}


def cmim_densities(corner="typ"):
    """CJ in F/um2 and CJSW in F/um of cmim_core, a parameter name resolved in the corner's section."""
    return _densities(kit.ngspice_models(), corner)


# the sizing's fits ask for a cmim on every step, so the kit's files are read once for each folder and corner
@functools.lru_cache(maxsize=None)
def _densities(models, corner):
    path = models / MODELS_FILE
    text = _read(path, "capacitor model")
    match = re.search(r"^\.model\s+cmim_core\s+C\s*\((.*?)\)", text, re.I | re.M)
    if not match:
        raise ErinfError(f"{path} has no .model cmim_core C (...) line")
    fields = {key.upper(): value for key, value in CARD_FIELD.findall(match[1])}
    parameters = corner_parameters(corner)

    values = []
    for key in ("CJ", "CJSW"):
        if key not in fields:
            raise ErinfError(f"{path}: .model cmim_core has no {key}")
        value, where = fields[key], f"{path}, cmim_core {key}"
        if value.lower() in parameters:
            where = f"{kit.ngspice_models() / CORNERS_FILE}, cap_{corner} {value}"
            value = parameters[value.lower()]
        elif re.fullmatch(r"[A-Za-z_]\w*", value):
            raise ErinfError(f"{where}: {value} is not set in section cap_{corner} of {CORNERS_FILE}")
        values.append(_number(value, where))
    return tuple(values)


def cmim_capacitance(w_um, l_um, corner="typ") -> float:
    """Capacitance in F of a cap_cmim plate w by l um: area and perimeter."""
    _check(numbers.Real, w_um=w_um, l_um=l_um)
    if w_um <= 0 or l_um <= 0:
        raise ErinfError(f"a cmim of {w_um:g} x {l_um:g} um has no area")
    per_area, per_edge = cmim_densities(corner)
    return per_area * w_um * l_um + per_edge * 2 * (w_um + l_um)


def cmim_range():
    """Least and greatest side in um."""
    path = kit.ngspice_models() / MODELS_FILE
    text = _read(path, "capacitor model")
    # cap_cmim states no range, so we keep to the one stated for rfcmim on the same cmim_core plate
    block = re.search(r"((?:^\*.*\n)+)^\.subckt\s+cap_rfcmim\b", text, re.I | re.M)
    note = block and re.search(r"range for w and l:\s*(\S+?)\s*um\s+to\s+(\S+?)\s*um", block[1], re.I)
    if not note:
        raise ErinfError(f"{path} states no range for w and l above .subckt cap_rfcmim")
    where = f"{path}, range of cap_rfcmim"
    return tuple(sorted((_number(note[1], where), _number(note[2], where))))


def cmim_side(c_farad, grid_um=DRAW_GRID_UM, corner="typ") -> float:
    """Side in um of the square cmim of capacitance c_farad, rounded up to the grid."""
    _check(numbers.Real, c_farad=c_farad, grid_um=grid_um)
    if c_farad <= 0 or grid_um <= 0:
        raise ErinfError(f"a cmim of {c_farad:g} F on a {grid_um:g} um grid can't be drawn")
    per_area, per_edge = cmim_densities(corner)
    # per_area s^2 + per_edge 4 s = c
    exact = (-2 * per_edge + math.sqrt(4 * per_edge ** 2 + per_area * c_farad)) / per_area
    side = round(math.ceil(exact / grid_um - 1e-9) * grid_um, 6)
    least, greatest = cmim_range()
    if not least <= side <= greatest:
        raise ErinfError(f"{c_farad * 1e12:.4g} pF needs a cmim side of {side:g} um, outside the kit's "
                         f"{least:g} to {greatest:g} um")
    return side


# cap_rfcmim
RFCMIM = "cap_rfcmim"
RFCMIM_VALUES = ("lplate_val", "lfeed_val", "lskin_val", "cox_val", "csub_val", "rsub_val", "rmim_val",
                 "rskin_val")
# the instance's own sizes, which take the place of the subcircuit's defaults
RFCMIM_SIZES = ("w", "l", "wfeed")
PLATE_MODEL = "cmim_core"
PLATE_FIELDS = {"TC1", "TC2", "TNOM", "CJ", "CJSW"}
SPICE_SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
                  "f": 1e-15}
SPICE_NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?(?![\w.])", re.I)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos, ast.Gt: operator.gt,
             ast.GtE: operator.ge, ast.Lt: operator.lt, ast.LtE: operator.le, ast.Eq: operator.eq,
             ast.NotEq: operator.ne}
# ngspice's log is the natural one
FUNCTIONS = {"log": math.log, "ln": math.log, "log10": math.log10, "sqrt": math.sqrt, "exp": math.exp}
RESONANCE_SCAN_HZ = np.geomspace(1e8, 1e12, 401)


@dataclass(frozen=True)
class Expression:
    text: str
    tree: ast.Expression


@dataclass(frozen=True)
class RfcmimModel:
    """The parsed subcircuit: its ports, its statements in file order and the kit's stated ranges in um."""

    path: Path
    ports: tuple
    statements: tuple
    side_range: tuple
    feed_range: tuple
    feed_margin: float
    densities: tuple


def _expression(text, where):
    body = text.strip()
    if body.startswith("{") and body.endswith("}"):
        body = body[1:-1]

    def plain(match):
        return repr(float(match[1]) * SPICE_SUFFIXES.get((match[2] or "").lower(), 1.0))

    try:
        tree = ast.parse(SPICE_NUMBER.sub(plain, body).lower(), mode="eval")
    except SyntaxError:
        raise ErinfError(f"{where}: can't read the expression '{text}'") from None
    for node in ast.walk(tree):
        if isinstance(node, ast.Call):
            known = isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS
            if not known or len(node.args) != 1 or node.keywords:
                raise ErinfError(f"{where}: '{text}' calls a function other than {', '.join(FUNCTIONS)}")
        elif isinstance(node, ast.Constant):
            if isinstance(node.value, bool) or not isinstance(node.value, (int, float)):
                raise ErinfError(f"{where}: '{text}' holds {node.value!r}, which is not a number")
        elif not isinstance(node, (ast.Expression, ast.BinOp, ast.UnaryOp, ast.Compare, ast.Name, ast.Load,
                                   *OPERATORS)):
            raise ErinfError(f"{where}: can't read '{text}' (only numbers, names, + - * / ** and log)")
    return Expression(text.strip(), tree)


def _evaluate(expression, names, where):
    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise ErinfError(f"{where}: {node.id} in '{expression.text}' is not set")
            return names[node.id]
        if isinstance(node, ast.UnaryOp):
            return OPERATORS[type(node.op)](value(node.operand))
        if isinstance(node, ast.BinOp):
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.Compare):
            left, result = value(node.left), True
            for comparison, other in zip(node.ops, node.comparators):
                right = value(other)
                result = result and OPERATORS[type(comparison)](left, right)
                left = right
            return float(result)
        return FUNCTIONS[node.func.id](value(node.args[0]))

    try:
        result = value(expression.tree)
    except (ZeroDivisionError, OverflowError, ValueError, TypeError) as err:
        raise ErinfError(f"{where}: '{expression.text}' can't be evaluated ({err})") from None
    if not isinstance(result, float) or not math.isfinite(result):
        raise ErinfError(f"{where}: '{expression.text}' gives {result!r}, not a finite number")
    return result


def _statement(row, path):
    """One line of the subcircuit's body as a tuple whose first item names its kind."""
    where = f"{path}, .subckt {RFCMIM}"
    directive = re.match(r"^\.(\w+)\s*(.*)$", row)
    if directive:
        keyword, rest = directive[1].lower(), directive[2].strip()
        if keyword == "param":
            match = re.fullmatch(r"(\w+)\s*=\s*(.+)", rest)
            if not match:
                raise ErinfError(f"{where}: can't read '.param {rest}'")
            name = match[1].lower()
            return ("param", name, _expression(match[2], f"{where}, .param {name}"))
        if keyword in ("if", "elseif"):
            return (keyword, _expression(rest, f"{where}, .{keyword}"))
        if keyword in ("else", "endif"):
            return (keyword,)
        raise ErinfError(f"{where}: can't model the directive '{row}'")

    # name, nodes, then a model or value, then key=value pairs
    fields = re.sub(r"\s*=\s*", "=", row).split()
    name = fields[0]
    if name[0].upper() not in "RLC" or len(fields) < 4:
        raise ErinfError(f"{where}: can't model the element '{row}'")
    nodes = (fields[1].lower(), fields[2].lower())
    positional = [field for field in fields[3:] if "=" not in field]
    pairs = dict(field.split("=", 1) for field in fields[3:] if "=" in field)
    model = None
    if positional and re.fullmatch(r"[A-Za-z_]\w*", positional[0]):
        model = positional.pop(0).lower()
    value_key = {"R": "r", "L": "l", "C": "c"}[name[0].upper()]
    if positional:
        pairs[value_key] = positional.pop(0)
    known = {"l", "w", "scale", "m", "ic"} if model else {value_key, "ic"}
    unknown = {key.lower() for key in pairs} - known
    if positional or unknown or (model and model != PLATE_MODEL) or (model and name[0].upper() != "C"):
        raise ErinfError(f"{where}: can't model the element '{row}'")
    values = {key.lower(): _expression(text, f"{where}, {name}") for key, text in pairs.items()
              if key.lower() != "ic"}
    if not model and value_key not in values:
        raise ErinfError(f"{where}: element {name} has no value")
    return ("element", name, nodes, model, values)


def _range(note, pattern, path, what):
    match = re.search(pattern, note, re.I)
    if not match:
        raise ErinfError(f"{path} states no valid range for {what} above .subckt {RFCMIM}")
    where = f"{path}, range of {RFCMIM}"
    return tuple(_number(text, where) for text in match.groups())


@functools.lru_cache(maxsize=None)
def _rfcmim(models, corner):
    path = models / MODELS_FILE
    text = _read(path, "capacitor model")
    block = re.search(rf"^\.subckt\s+{RFCMIM}\b([^\n]*)(.*?)^\.ends\b", text, re.I | re.M | re.S)
    if not block:
        raise ErinfError(f"{path} has no .subckt {RFCMIM} ... .ends")
    ports, body = tuple(block[1].lower().split()), block[2]
    if len(ports) != 3:
        raise ErinfError(f"{path}: .subckt {RFCMIM} has ports '{block[1].strip()}', not plus, minus and bulk")

    # the kit states the ranges only in the comment right above
    above = text[:block.start()].splitlines()
    comment = []
    while above and above[-1].startswith("*"):
        comment.append(above.pop())
    note = "\n".join(reversed(comment))
    side_range = _range(note, r"range for w and l:\s*(\S+?)\s*um\s+to\s+(\S+?)\s*um", path, "w and l")
    feed_range = _range(note, r"range for wfeed:\s*(\S+?)\s*um\s+to\s+(\S+?)\s*um", path, "wfeed")
    margin = _range(note, r"maximum\s+wfeed\s*=\s*w\s*-\s*(\S+?)\s*um", path, "wfeed against w")[0]

    rows = []
    for row in body.splitlines():
        row = re.sub(r"\s[$;].*$", "", row).strip()
        if row.startswith("+") and rows:
            rows[-1] += " " + row[1:].strip()
        elif row and not row.startswith("*"):
            rows.append(row)
    statements = tuple(_statement(row, path) for row in rows)

    params = {statement[1] for statement in statements if statement[0] == "param"}
    for name in (*RFCMIM_SIZES, *RFCMIM_VALUES):
        if name not in params:
            raise ErinfError(f"{path}: .subckt {RFCMIM} has no .param {name}")
    depth = 0
    for statement in statements:
        depth += {"if": 1, "endif": -1}.get(statement[0], 0)
        if depth < 0 or (depth == 0 and statement[0] in ("elseif", "else")):
            raise ErinfError(f"{path}: .subckt {RFCMIM} has a .{statement[0]} outside any .if")
    if depth:
        raise ErinfError(f"{path}: .subckt {RFCMIM} has an .if without .endif")

    card = re.search(rf"^\.model\s+{PLATE_MODEL}\s+C\s*\((.*?)\)", text, re.I | re.M)
    fields = {key.upper() for key, _ in CARD_FIELD.findall(card[1])} if card else set()
    if fields - PLATE_FIELDS:
        raise ErinfError(f"{path}: .model {PLATE_MODEL} has {', '.join(sorted(fields - PLATE_FIELDS))}, "
                         f"which the rfcmim model does not follow")
    return RfcmimModel(path, ports, statements, tuple(sorted(side_range)), tuple(sorted(feed_range)), margin,
                       _densities(models, corner))


def rfcmim_model(corner="typ") -> RfcmimModel:
    if not isinstance(corner, str) or not re.fullmatch(r"\w+", corner):
        raise ErinfError(f"capacitor corner {corner!r} is not a name")
    return _rfcmim(kit.ngspice_models(), corner)


def rfcmim_check(w_um, l_um, wfeed_um, corner="typ") -> RfcmimModel:
    """The model, once the sizes are inside the ranges the kit states above the subcircuit."""
    _check(numbers.Real, w_um=w_um, l_um=l_um, wfeed_um=wfeed_um)
    model = rfcmim_model(corner)
    least, greatest = model.side_range
    for name, value in (("w", w_um), ("l", l_um)):
        if not least - 1e-9 <= value <= greatest + 1e-9:
            raise ErinfError(f"a {RFCMIM} {name} of {value:g} um is outside the kit's {least:g} to {greatest:g} um "
                             f"({model.path})")
    least, greatest = model.feed_range
    if not least - 1e-9 <= wfeed_um <= greatest + 1e-9:
        raise ErinfError(f"a {RFCMIM} wfeed of {wfeed_um:g} um is outside the kit's {least:g} to {greatest:g} um "
                         f"({model.path})")
    if wfeed_um > w_um - model.feed_margin + 1e-9:
        raise ErinfError(f"a {RFCMIM} wfeed of {wfeed_um:g} um is over w - {model.feed_margin:g} = "
                         f"{w_um - model.feed_margin:g} um, the kit's greatest for w = {w_um:g} um ({model.path})")
    return model


def rfcmim_elements(w_um, l_um, wfeed_um, corner="typ") -> tuple:
    """The subcircuit's elements as (name, node, node, kind, value in ohm, H or F), on the branches it takes.

    The plate is taken at the kit's nominal temperature, leaving out cmim_core's TC1 and TC2 of a few ppm/K.
    """
    return _elements(kit.ngspice_models(), w_um, l_um, wfeed_um, corner)


# the sizing's fits ask for the same capacitor at every step and frequency, so each size is evaluated once
@functools.lru_cache(maxsize=None)
def _elements(models, w_um, l_um, wfeed_um, corner):
    model = rfcmim_check(w_um, l_um, wfeed_um, corner)
    where = f"{model.path}, .subckt {RFCMIM}"
    names = {"w": w_um * 1e-6, "l": l_um * 1e-6, "wfeed": wfeed_um * 1e-6}
    per_area, per_edge = model.densities

    elements = []
    active, stack = True, []
    for statement in model.statements:
        kind = statement[0]
        if kind == "if":
            taken = active and _evaluate(statement[1], names, f"{where}, .if") != 0
            stack.append([active, taken])
            active = taken
        elif kind == "elseif":
            outer, done = stack[-1]
            taken = outer and not done and _evaluate(statement[1], names, f"{where}, .elseif") != 0
            stack[-1][1] = done or taken
            active = taken
        elif kind == "else":
            outer, done = stack[-1]
            active = outer and not done
            stack[-1][1] = True
        elif kind == "endif":
            active = stack.pop()[0]
        elif not active:
            continue
        elif kind == "param":
            # an instance's size replaces the default
            if statement[1] not in RFCMIM_SIZES:
                names[statement[1]] = _evaluate(statement[2], names, f"{where}, .param {statement[1]}")
        else:
            _, name, nodes, plate, values = statement
            value = {key: _evaluate(expression, names, f"{where}, {name}") for key, expression in values.items()}
            if plate:
                # CJ and CJSW per square and edge of the sides in um, as the card is written
                width, length = value["w"], value["l"]
                amount = ((per_area * width * length + per_edge * 2 * (width + length))
                          * value.get("scale", 1.0) * value.get("m", 1.0))
            else:
                amount = value[{"R": "r", "L": "l", "C": "c"}[name[0].upper()]]
            if not amount > 0:
                raise ErinfError(f"{where}: element {name} comes to {amount:g}, which is not positive")
            elements.append((name, *nodes, name[0].upper(), amount))
    return tuple(elements)


def _rfcmim_y(w_um, l_um, wfeed_um, f, corner):
    """Admittance matrix of PLUS and MINUS with bn at ground, the inner nodes eliminated."""
    _check(numbers.Real, f=f)
    if not f > 0:
        raise ErinfError(f"a {RFCMIM} at {f:g} Hz has no impedance")
    elements = rfcmim_elements(w_um, l_um, wfeed_um, corner)
    model = rfcmim_model(corner)
    plus, minus, bulk = model.ports
    ground = {bulk, "0"}
    inner = sorted({node for _, a, b, _, _ in elements for node in (a, b)} - ground - {plus, minus})
    index = {node: k for k, node in enumerate((plus, minus, *inner))}
    omega = 2 * math.pi * f

    matrix = np.zeros((len(index), len(index)), dtype=complex)
    for _, a, b, kind, value in elements:
        y = {"R": 1 / value, "L": 1 / (1j * omega * value), "C": 1j * omega * value}[kind]
        for node, other in ((a, b), (b, a)):
            if node in index:
                matrix[index[node], index[node]] += y
                if other in index:
                    matrix[index[node], index[other]] -= y
    outer, rest = matrix[:2, :2], matrix[2:, 2:]
    try:
        return outer - matrix[:2, 2:] @ np.linalg.solve(rest, matrix[2:, :2])
    except np.linalg.LinAlgError:
        raise ErinfError(f"{model.path}: .subckt {RFCMIM} leaves an inner node floating") from None


def rfcmim_abcd(w_um, l_um, wfeed_um, f, corner="typ"):
    """ABCD of the capacitor in series from PLUS to MINUS, bn at ground."""
    (y11, y12), (y21, y22) = _rfcmim_y(w_um, l_um, wfeed_um, f, corner)
    return np.array([[-y22 / y21, -1 / y21], [-(y11 * y22 - y12 * y21) / y21, -y11 / y21]], dtype=complex)


def rfcmim_series_impedance(w_um, l_um, wfeed_um, f, corner="typ") -> complex:
    """Transfer impedance from PLUS to MINUS, -1 / y21: the series branch as the substrate branch leaves it."""
    (_, _), (y21, _) = _rfcmim_y(w_um, l_um, wfeed_um, f, corner)
    return complex(-1 / y21)


def reverse(abcd):
    """ABCD of a reciprocal two-port seen from its other side."""
    (a, b), (c, d) = abcd
    return np.array([[d, b], [c, a]], dtype=complex)


def rfcmim_shunt_impedance(w_um, l_um, wfeed_um, f, corner="typ", z_ground=0) -> complex:
    """Impedance from PLUS to ground, MINUS reaching ground through z_ground and bn at ground."""
    _check(numbers.Complex, z_ground=z_ground)
    (y11, y12), (y21, y22) = _rfcmim_y(w_um, l_um, wfeed_um, f, corner)
    return complex(1 / (y11 - y12 * y21 * z_ground / (1 + y22 * z_ground)))


def rfcmim_resonance_hz(w_um, l_um, wfeed_um, corner="typ") -> float:
    """First series resonance of a shunt capacitor with MINUS at ground, where its reactance turns positive."""
    return _resonance(kit.ngspice_models(), w_um, l_um, wfeed_um, corner)


@functools.lru_cache(maxsize=None)
def _resonance(models, w_um, l_um, wfeed_um, corner):
    def reactance(f):
        return rfcmim_shunt_impedance(w_um, l_um, wfeed_um, f, corner).imag

    values = [reactance(f) for f in RESONANCE_SCAN_HZ]
    for k in range(len(values) - 1):
        if values[k] < 0 <= values[k + 1]:
            return float(brentq(reactance, RESONANCE_SCAN_HZ[k], RESONANCE_SCAN_HZ[k + 1], xtol=1.0, rtol=1e-12))
    raise ErinfError(f"a {RFCMIM} of {w_um:g} x {l_um:g} um has no series resonance from "
                     f"{RESONANCE_SCAN_HZ[0]:g} to {RESONANCE_SCAN_HZ[-1]:g} Hz")

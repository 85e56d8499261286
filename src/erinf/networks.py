"""Matching networks of the LNA: T-sections in closed form, and their parts as lines and MIM capacitors.

A T-section of series, shunt and series reactance is solved for a conjugate match at its load. Its reactances
are then realised as TopMetal2 lines, series or shorted at the far end, and as cap_cmim capacitors, whose
densities and size range are read from the kit's ngspice models. Every part is also an ABCD matrix, so a
network can be checked by cascading it.
"""

import cmath
import functools
import math
import numbers
import re
from dataclasses import dataclass

import numpy as np
from skrf.network import a2s

from . import kit, tline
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
    """The distributed line with its full R', L', G' and C'."""
    _check(numbers.Real, length_um=length_um)
    if length_um <= 0:
        raise ErinfError(f"a line length of {length_um} um is not positive")
    figures = _figures(w_um, f, temp_c)
    omega = 2 * math.pi * f
    z = figures.r + 1j * omega * (figures.l + figures.l_int)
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
    inductance = figures.l + figures.l_int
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


@functools.lru_cache(maxsize=None)
def _plate_resistance(models):
    path = models / MODELS_FILE
    text = _read(path, "capacitor model")
    block = re.search(r"^\.subckt\s+cap_cmim\b(.*?)^\.ends\b", text, re.I | re.M | re.S)
    resistor = block and re.search(r"^R\w*\s+PLUS\s+\S+\s+r\s*=\s*(\S+)\s*$", block[1], re.I | re.M)
    if not resistor:
        raise ErinfError(f"{path} has no series resistor from PLUS in .subckt cap_cmim")
    return _ohms(resistor[1], f"{path}, cap_cmim series resistor")


def _ohms(text, where):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)(m|k|meg)?", text.lower())
    if not match:
        raise ErinfError(f"{where}: can't read '{text}' as a resistance")
    return _number(match[1], where) * {"m": 1e-3, "k": 1e3, "meg": 1e6}.get(match[2], 1.0)


def cmim_impedance(w_um, l_um, f, corner="typ") -> complex:
    """Impedance in ohm of a cap_cmim at f: the kit's series plate resistance and the capacitance."""
    _check(numbers.Real, f=f)
    if not f > 0:
        raise ErinfError(f"a cmim at {f:g} Hz has no impedance")
    return _plate_resistance(kit.ngspice_models()) + 1 / (2j * math.pi * f * cmim_capacitance(w_um, l_um, corner))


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

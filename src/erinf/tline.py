"""Closed-form model of a TopMetal2 line over the Metal1 ground.

The stack is read from the kit's ITF file at run time. L' is that of the air-filled line after Hammerstad and
Jensen, with their strip-thickness correction; C' fills that line's field with the substrate, with the oxide
beside the strip and with the nitride over it; R' follows the skin depth in strip and ground, scaled by
Hammerstad and Bekkadal's factor for surface roughness. Every formula and its reference is in the notes on the
line model. Only the standard library is used here, so KLayout's own Python can import the module while it draws.
"""

import cmath
import functools
import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import kit
from .errors import ErinfError

C0 = 299792458.0
MU0 = 4e-7 * math.pi
EPS0 = 1 / (MU0 * C0 ** 2)
ETA0 = MU0 * C0

STRIP = "TopMetal2"
GROUND = "Metal1"
# not given by the kit; a stated value for deposited oxide
LOSS_TANGENT = 1e-3
# rms height of the metals' surface roughness, fitted so the model meets IHP's measured line at 60 GHz; the kit
# states none, and the value is larger than the metals' surfaces are likely to be (the notes on the line model)
ROUGHNESS = 0.59e-6
# the kit's nominal temperature, at which the ITF's sheet values are taken
TNOM_C = 27.0
# share of L' that the mutual inductance of two parallel runs may reach
MAX_SHARE = 0.03
RELATIVE_STEP = 1e-4

ITF_LINE = re.compile(r"^(DIELECTRIC|CONDUCTOR|VIA)\s+(\w+)\s*\{([^}]*)\}\s*$")
ITF_FIELD = re.compile(r"(\w+)\s*=\s*(\S+)")


@dataclass(frozen=True)
class Layer:
    kind: str
    name: str
    fields: dict
    line: int


@dataclass(frozen=True)
class Stack:
    """What the line model takes from the ITF; lengths in m."""

    source: Path
    h: float
    t: float
    er: float
    er_side: float
    cover: float
    er_cover: float
    t_ground: float
    sheet_strip: float
    sheet_ground: float
    wmin: float
    tc1: float
    tc2: float


def itf_path() -> Path:
    return kit.kit_dir() / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"


def parse_itf(path) -> list:
    """Layers of an ITF file from top to bottom; any line that is not understood stops erinf."""
    path = Path(path)
    if not path.is_file():
        raise ErinfError(f"the kit's ITF stack {path} does not exist")
    layers = []
    for number, text in enumerate(path.read_text(encoding="latin-1").splitlines(), 1):
        text = text.strip()
        if not text or text.startswith("$") or re.fullmatch(r"TECHNOLOGY\s*=\s*\w+", text):
            continue
        match = ITF_LINE.match(text)
        if not match:
            raise ErinfError(f"{path}, line {number}: can't read '{text}'")
        fields = {}
        for key, value in ITF_FIELD.findall(match[3]):
            fields[key] = value
        leftover = ITF_FIELD.sub("", match[3]).strip()
        if leftover:
            raise ErinfError(f"{path}, line {number}: can't read '{leftover}'")
        layers.append(Layer(match[1], match[2], fields, number))
    return layers


def itf_number(path, layer, key):
    try:
        return float(layer.fields[key])
    except KeyError:
        raise ErinfError(f"{path}, line {layer.line}: {layer.name} has no {key}") from None
    except ValueError:
        raise ErinfError(f"{path}, line {layer.line}: {layer.name} {key}={layer.fields[key]} "
                         "is not a number") from None


def stack_from_itf(path, models=None) -> Stack:
    """TopMetal2 over Metal1 from an ITF file.

    Layers are listed from the top down. A conductor is embedded in the dielectric listed just above it, with
    both bottoms level, and may reach up into the dielectrics above that one.
    """
    path = Path(path)
    layers = parse_itf(path)
    dielectrics = [layer for layer in layers if layer.kind == "DIELECTRIC"]
    if not dielectrics:
        raise ErinfError(f"{path} has no DIELECTRIC layers")

    # heights in um from the bottom of the lowest dielectric
    bottom = {}
    height = 0.0
    for layer in reversed(dielectrics):
        bottom[id(layer)] = height
        height += itf_number(path, layer, "THICKNESS")
    conductors = {}
    for index, layer in enumerate(layers):
        if layer.kind != "CONDUCTOR":
            continue
        host = layers[index - 1] if index else None
        if host is None or host.kind != "DIELECTRIC":
            raise ErinfError(f"{path}, line {layer.line}: conductor {layer.name} follows no dielectric")
        base = bottom[id(host)]
        conductors[layer.name] = (layer, base, base + itf_number(path, layer, "THICKNESS"))
    for name in (STRIP, GROUND):
        if name not in conductors:
            raise ErinfError(f"{path} has no CONDUCTOR {name}")

    strip, strip_bottom, strip_top = conductors[STRIP]
    ground, _, ground_top = conductors[GROUND]
    if strip_bottom <= ground_top:
        raise ErinfError(f"{path}: {STRIP} does not lie above {GROUND}")

    def spans(low, high):
        """(thickness, ER) of each dielectric's part between low and high."""
        parts = []
        for layer in dielectrics:
            start = bottom[id(layer)]
            end = start + itf_number(path, layer, "THICKNESS")
            overlap = min(end, high) - max(start, low)
            if overlap > 1e-9:
                parts.append((overlap, itf_number(path, layer, "ER")))
        return parts

    below = spans(ground_top, strip_bottom)
    beside = spans(strip_bottom, strip_top)
    above = [layer for layer in dielectrics if bottom[id(layer)] >= strip_top - 1e-9]
    cover = [(itf_number(path, layer, "THICKNESS"), itf_number(path, layer, "ER"))
             for layer in reversed(above) if itf_number(path, layer, "ER") > 1.0]
    if not cover or len(cover) == len(above):
        raise ErinfError(f"{path}: no dielectric between {STRIP} and the air above it")
    # vertical fields below and above the strip see the layers in series, the field beside it in parallel
    h = sum(part for part, _ in below)
    er = h / sum(part / permittivity for part, permittivity in below)
    side = sum(part for part, _ in beside)
    er_side = sum(part * permittivity for part, permittivity in beside) / side
    cover_thickness = sum(part for part, _ in cover)
    er_cover = cover_thickness / sum(part / permittivity for part, permittivity in cover)

    tc1, tc2 = metal_tc(models)
    return Stack(source=path, h=h * 1e-6, t=(strip_top - strip_bottom) * 1e-6, er=er, er_side=er_side,
                 cover=cover_thickness * 1e-6, er_cover=er_cover,
                 t_ground=itf_number(path, ground, "THICKNESS") * 1e-6,
                 sheet_strip=itf_number(path, strip, "RPSQ"), sheet_ground=itf_number(path, ground, "RPSQ"),
                 wmin=itf_number(path, strip, "WMIN") * 1e-6, tc1=tc1, tc2=tc2)


def metal_tc(models=None):
    """TC1 and TC2 of the kit's aluminium parasitic resistor (subcircuit Rparasitic) in its ngspice models."""
    path = Path(models) if models else kit.ngspice_models() / "resistors_mod.lib"
    if not path.is_file():
        raise ErinfError(f"the kit's resistor models {path} do not exist")
    text = path.read_text(encoding="latin-1")
    match = re.search(r"^\.subckt\s+Rparasitic\b.*?^\.param\s+(.*?)$", text, re.MULTILINE | re.DOTALL | re.I)
    if not match:
        raise ErinfError(f"{path} has no .subckt Rparasitic with a .param line")
    params = {key.upper(): value for key, value in ITF_FIELD.findall(match[1])}
    try:
        return float(params["TC1"]), float(params["TC2"])
    except (KeyError, ValueError):
        raise ErinfError(f"{path}: can't read TC1 and TC2 of Rparasitic from '{match[1].strip()}'") from None


@functools.lru_cache(maxsize=None)
def _kit_stack():
    return stack_from_itf(itf_path())


def stack() -> Stack:
    return _kit_stack()


# Hammerstad and Jensen
def z01(u):
    """Impedance of the air-filled line of width ratio u = W/h, zero thickness."""
    f = 6 + (2 * math.pi - 6) * math.exp(-(30.666 / u) ** 0.7528)
    return ETA0 / (2 * math.pi) * math.log(f / u + math.sqrt(1 + (2 / u) ** 2))


def eps_plain(u, er):
    """Effective permittivity of a zero-thickness strip with air above."""
    a = 1 + math.log((u ** 4 + (u / 52) ** 2) / (u ** 4 + 0.432)) / 49 + math.log(1 + (u / 18.1) ** 3) / 18.7
    b = 0.564 * ((er - 0.9) / (er + 3)) ** 0.053
    return (er + 1) / 2 + (er - 1) / 2 * (1 + 10 / u) ** (-a * b)


def widened(u, thickness, er):
    """Width ratios u1 (air) and ur (dielectric) with the strip-thickness correction; thickness is t/h."""
    if thickness <= 0:
        return u, u
    du1 = thickness / math.pi * math.log(1 + 4 * math.e / (thickness / math.tanh(math.sqrt(6.517 * u)) ** 2))
    dur = (1 + 1 / math.cosh(math.sqrt(er - 1))) / 2 * du1
    return u + du1, u + dur


def inductance(w, h, t):
    """L' of the air-filled line, H/m; lengths in m."""
    u1, _ = widened(w / h, t / h, 1.0)
    return z01(u1) / C0


@dataclass(frozen=True)
class QuasiStatic:
    u: float
    c_air: float
    l_ext: float
    eps_plain: float
    eps_cover: float
    side_share: float


def quasi_static(w, s=None, cover=True) -> QuasiStatic:
    """Air-line C' and L', and the effective permittivity of the plain and the covered line; w in m."""
    s = s or stack()
    u = w / s.h
    u1, ur = widened(u, s.t / s.h, s.er)
    c_air = 1 / (C0 * z01(u1))
    plain = eps_plain(ur, s.er) * (z01(u1) / z01(ur)) ** 2
    # sidewalls: the part of the air line's C that the thickness adds stands in the oxide beside the strip
    side = c_air - 1 / (C0 * z01(u))
    side_share = side / c_air
    covered = plain
    if cover:
        covered += side_share * (s.er_side - 1)
        # what is left of the field above stands under the cover (embedded microstrip, Wadell)
        filled = (plain - 1) / (s.er - 1)
        above = max(0.0, 1 - filled - side_share)
        covered += above * (1 - math.exp(-2 * s.cover / s.h)) * (s.er_cover - 1)
    return QuasiStatic(u=u, c_air=c_air, l_ext=1 / (C0 ** 2 * c_air), eps_plain=plain, eps_cover=covered,
                       side_share=side_share)


def dispersion(eps0, u, er, f, h):
    """Kirschning and Jansen: the effective permittivity at f from its quasi-static value."""
    fn = f * h * 1e-6  # GHz mm
    p1 = 0.27488 + (0.6315 + 0.525 / (1 + 0.0157 * fn) ** 20) * u - 0.065683 * math.exp(-8.7513 * u)
    p2 = 0.33622 * (1 - math.exp(-0.03442 * er))
    p3 = 0.0363 * math.exp(-4.6 * u) * (1 - math.exp(-((fn / 38.7) ** 4.97)))
    p4 = 1 + 2.751 * (1 - math.exp(-((er / 15.916) ** 8)))
    p = p1 * p2 * ((0.1844 + p3 * p4) * fn) ** 1.5763
    return er - (er - eps0) / (1 + p)


# Conductor loss
def temperature_factor(temp_c, s):
    """The metals' resistivity at temp_c over that at the nominal temperature."""
    delta_t = temp_c - TNOM_C
    return 1 + s.tc1 * delta_t + s.tc2 * delta_t ** 2


def resistivity(sheet, thickness, temp_c, s):
    return sheet * thickness * temperature_factor(temp_c, s)


def skin_depth(rho, f):
    return math.sqrt(rho / (math.pi * f * MU0))


def slab(rho, thickness, f):
    """Surface impedance of a conductor of finite thickness with its field on one face, ohm per square."""
    if f <= 0:
        return complex(rho / thickness, 0)
    k = (1 + 1j) / skin_depth(rho, f)
    return rho * k / cmath.tanh(k * thickness)


def wheeler_factors(w, s=None):
    """Geometric factors (1/m) of strip and ground by Wheeler's incremental inductance rule.

    R' of a conductor is Rs / mu0 times the rise of L' as its walls recede into it. The ground recedes as h
    grows; the strip's bottom face as h grows and t shrinks, its top face as t shrinks, its sides as w shrinks.
    """
    s = s or stack()

    def slope(index):
        args = [w, s.h, s.t]
        step = args[index] * RELATIVE_STEP
        up, down = list(args), list(args)
        up[index] += step
        down[index] -= step
        return (inductance(*up) - inductance(*down)) / (2 * step)

    d_w, d_h, d_t = slope(0), slope(1), slope(2)
    ground = d_h / MU0
    strip = (d_h - 2 * d_t - 2 * d_w) / MU0
    return strip, ground


def roughness_factor(rho, f, roughness=None):
    """Hammerstad and Bekkadal's factor on a conductor's R: 1 at DC, towards 2 as the skin depth falls under it."""
    roughness = ROUGHNESS if roughness is None else roughness
    if f <= 0 or roughness <= 0:
        return 1.0
    return 1 + 2 / math.pi * math.atan(1.4 * (roughness / skin_depth(rho, f)) ** 2)


def series_impedance(w, f, temp_c=TNOM_C, s=None, roughness=None):
    """R' + j omega L'_int of strip and ground together, ohm/m; the external L' is apart.

    roughness is the rms height in m, ROUGHNESS unless given; 0 gives smooth metals.
    """
    s = s or stack()
    g_strip, g_ground = wheeler_factors(w, s)
    rho_strip = resistivity(s.sheet_strip, s.t, temp_c, s)
    rho_ground = resistivity(s.sheet_ground, s.t_ground, temp_c, s)
    # each face of the strip carries its current down to the middle of the strip
    strip = rho_strip / (s.t * w) + g_strip * (slab(rho_strip, s.t / 2, f) - slab(rho_strip, s.t / 2, 0))
    ground = g_ground * slab(rho_ground, s.t_ground, f)
    # Roughness scales R alone, as Hammerstad and Bekkadal give it; the measured line's Z0 and permittivity
    # leave no room for the internal inductance that a rough surface impedance would add.
    r = (strip.real * roughness_factor(rho_strip, f, roughness)
         + ground.real * roughness_factor(rho_ground, f, roughness))
    return complex(r, strip.imag + ground.imag)


@dataclass(frozen=True)
class Figures:
    w: float
    f: float
    temp_c: float
    z0: float
    eps_eff: float
    l: float
    l_int: float
    c: float
    r: float
    r_smooth: float
    g: float
    alpha: float
    beta: float

    @property
    def eps_phase(self):
        """Effective permittivity from the phase constant, (beta c / omega)^2, as a measured line gives it."""
        if self.f <= 0:
            return self.eps_eff * (self.l + self.l_int) / self.l
        return (self.beta * C0 / (2 * math.pi * self.f)) ** 2


def figures(w, f, temp_c=TNOM_C, s=None, cover=True, roughness=None) -> Figures:
    """The line's per-metre figures at f; w in m, f in Hz, roughness as for series_impedance."""
    s = s or stack()
    if w < s.wmin:
        raise ErinfError(f"a width of {w * 1e6:g} um is under {STRIP}'s least width of {s.wmin * 1e6:g} um "
                         f"in {s.source}")
    if f < 0:
        raise ErinfError(f"frequency {f} Hz is negative")
    static = quasi_static(w, s, cover)
    eps = dispersion(static.eps_cover, static.u, s.er, f, s.h) if f > 0 else static.eps_cover
    c = eps * static.c_air
    internal = series_impedance(w, f, temp_c, s, roughness)
    omega = 2 * math.pi * f
    l_int = internal.imag / omega if f > 0 else internal_inductance_dc(w, temp_c, s)
    # dielectric loss on the part of C' that the dielectrics add (Pucel, Masse and Hartwig)
    g = omega * LOSS_TANGENT * static.c_air * s.er * (eps - 1) / (s.er - 1)
    z = internal.real + 1j * omega * (static.l_ext + l_int)
    y = g + 1j * omega * c
    if f > 0:
        gamma = cmath.sqrt(z * y)
        z0 = cmath.sqrt(z / y).real
    else:
        gamma, z0 = 0j, math.sqrt(static.l_ext / c)
    return Figures(w=w, f=f, temp_c=temp_c, z0=z0, eps_eff=eps, l=static.l_ext, l_int=l_int, c=c,
                   r=internal.real, r_smooth=series_impedance(w, f, temp_c, s, 0.0).real, g=g,
                   alpha=gamma.real, beta=gamma.imag)


def internal_inductance_dc(w, temp_c=TNOM_C, s=None):
    f = 1.0
    return series_impedance(w, f, temp_c, s).imag / (2 * math.pi * f)


# Coupling of parallel runs
def filament_height(s=None):
    """Height of the current's filament over the ground: mid-way up the strip."""
    s = s or stack()
    return s.h + s.t / 2


def mutual_inductance(pitch, s=None):
    """M' of two thin parallel lines a centre pitch apart over the ground, by the image method; H/m."""
    if pitch <= 0:
        raise ErinfError(f"pitch of {pitch} m is not positive")
    height = filament_height(s)
    return MU0 / (4 * math.pi) * math.log(1 + (2 * height / pitch) ** 2)


def mutual_share(pitch, w, s=None):
    s = s or stack()
    return mutual_inductance(pitch, s) / quasi_static(w, s).l_ext


def least_pitch(w, max_share=MAX_SHARE, s=None):
    """Centre pitch at which two runs of width w couple by max_share of L'; m."""
    s = s or stack()
    l_ext = quasi_static(w, s).l_ext
    return 2 * filament_height(s) / math.sqrt(math.exp(max_share * l_ext * 4 * math.pi / MU0) - 1)

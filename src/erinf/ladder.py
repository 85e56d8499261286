"""A line of the simulation view: an RLGC ladder from the closed-form model, and the same line exact.

Each section's series branch is R0 and L in series with a few parallel R-L pairs, fitted to the model's
R' and internal L' from DC to the ladder's top frequency, so the ladder's resistors carry the line's DC
resistance, its skin-effect loss and its thermal noise. The top is 110 GHz for every bench but the stability
bench above the band, whose ladders are cut and fitted for its own top. That fitted network is the series
impedance of the line wherever erinf simulates one, because the model's roughness law alone is not causal. The
exact line is the distributed line of the fitted series impedance and the model's G' and C' at every frequency, as
a scikit-rf network.
"""

import functools
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import skrf
from skrf.network import a2s
from scipy.optimize import nnls

from . import bench, tline
from .errors import ErinfError

F_TOP = 110e9
# sections per wavelength at the top: 20 keep S21 within 0.1 dB, and S11 of a 300 um line needs about 50
PER_WAVELENGTH = 60
# corners of the parallel R-L pairs; they follow R' within 3% up to 500 GHz too
CORNERS_HZ = (0.3e9, 1.5e9, 6e9, 25e9, 100e9, 400e9)
FIT_POINTS = 120
# the lines file cut for the stability bench above the band, NAME.lines_high.spice beside NAME.lines.spice
HIGH_LINES = "lines_high"
# weight of the reactance against R in the fit of the series branch
REACTANCE_WEIGHT = 0.1
# G' is placed at 60 GHz whatever f the LNA is sized for, because a netlist carries no design frequency. It rises
# as f^2 from there where the oxide's loss tangent gives f, so it is 1.8 times the model's at 110 GHz (0.014 dB/mm).
DESIGN_HZ = 60e9
Z_REF = 50.0


@dataclass
class SeriesFit:
    """Series branch per metre: r0 and l0 in series with pairs of (R, corner, TC1)."""

    r0: float
    l0: float
    pairs: list = field(default_factory=list)

    def impedance(self, f, temp_c=tline.TNOM_C, s=None):
        s = s or tline.stack()
        delta = temp_c - tline.TNOM_C
        f = np.asarray(f, dtype=float)
        z = self.r0 * tline.temperature_factor(temp_c, s) + 2j * np.pi * f * self.l0
        for resistance, corner, tc1 in self.pairs:
            inductance = resistance / (2 * np.pi * corner)
            hot = resistance * (1 + tc1 * delta)
            z = z + hot * 2j * np.pi * f * inductance / (hot + 2j * np.pi * f * inductance)
        return z


def model_impedance(w, f, temp_c=tline.TNOM_C, s=None):
    return np.array([tline.series_impedance(w, value, temp_c, s) for value in np.atleast_1d(f)])


@functools.lru_cache(maxsize=256)
def _fit(w, s, top=F_TOP):
    return fit_series(w, s, top)


def series_impedance(w, f, temp_c=tline.TNOM_C, s=None):
    """R' + j omega L'_int of the fitted series network, ohm/m, as tline.series_impedance gives the model's."""
    s = s or tline.stack()
    return complex(_fit(w, s).impedance(f, temp_c, s))


def fit_frequencies(top=F_TOP):
    if not (math.isfinite(top) and top > 1e7):
        raise ErinfError(f"a ladder's top frequency of {top:g} Hz is not above 10 MHz")
    return np.geomspace(1e7, top, FIT_POINTS)


def fit_series(w, s=None, top=F_TOP) -> SeriesFit:
    """R-L network per metre that follows the model's R' and internal L' at the nominal temperature up to top."""
    s = s or tline.stack()
    fit_hz = fit_frequencies(top)
    target = model_impedance(w, fit_hz, s=s)
    r0 = model_impedance(w, 0.0, s=s)[0].real
    omega = 2 * np.pi * fit_hz
    # No causal network follows the roughness's R(f) and keeps the model's internal L' (the notes on the line
    # model), so R is held relative to itself and the reactance relative to the line's whole omega L'.
    r_scale = target.real
    x_scale = omega * tline.quasi_static(w, s).l_ext / REACTANCE_WEIGHT
    columns = []
    for corner in CORNERS_HZ:
        x = 1j * fit_hz / corner
        columns.append(x / (1 + x))
    columns.append(1j * omega)
    matrix = np.array(columns).T
    rest = target - r0
    rows = np.vstack([(matrix.real.T / r_scale).T, (matrix.imag.T / x_scale).T])
    values = np.concatenate([rest.real / r_scale, rest.imag / x_scale])
    solution, _ = nnls(rows, values)
    resistances, l0 = solution[:-1], solution[-1]

    # each pair's R scales with resistivity as the model's R' does near its corner
    pairs = []
    for resistance, corner in zip(resistances, CORNERS_HZ):
        if resistance <= r0 * 1e-6:
            continue
        cold = tline.series_impedance(w, corner, tline.TNOM_C, s).real
        hot = tline.series_impedance(w, corner, tline.TNOM_C + 10, s).real
        rise = tline.temperature_factor(tline.TNOM_C + 10, s) - 1
        pairs.append((float(resistance), corner, s.tc1 * (hot / cold - 1) / rise))
    return SeriesFit(r0=float(r0), l0=float(l0), pairs=pairs)


def sections_for(w, length, s=None, top=F_TOP):
    """One section for every 1/60 wavelength at top, so at least one for every 1/20."""
    eps = tline.figures(w, top, s=s).eps_phase
    wavelength = tline.C0 / (top * math.sqrt(eps))
    return max(1, math.ceil(length / (wavelength / PER_WAVELENGTH) - 1e-9))


@dataclass
class Ladder:
    name: str
    w: float
    length: float
    meander: bool
    sections: int
    series: SeriesFit
    l_ext: float
    c: float
    g: float

    def section_values(self):
        """Per section: series R0, series L, pairs of (R, L, TC1), and the shunt C with its series R and L."""
        share = self.length / self.sections
        pairs = [(r * share, r * share / (2 * math.pi * corner), tc1) for r, corner, tc1 in self.series.pairs]
        c = self.c * share
        omega = 2 * math.pi * DESIGN_HZ
        # a series R with C gives G' at the design frequency, and G rising as f^2 around it
        rd = self.g * share / (omega * c) ** 2
        # R in series lowers the branch's C by (omega R C)^2, and an L of R^2 C raises it back
        ld = rd ** 2 * c
        return self.series.r0 * share, (self.l_ext + self.series.l0) * share, pairs, c, rd, ld


def build(name, w_um, length_um, meander=False, sections=None, s=None, top=F_TOP) -> Ladder:
    """The line's ladder, cut and fitted for frequencies up to top."""
    s = s or tline.stack()
    w, length = w_um * 1e-6, length_um * 1e-6
    if length <= 0:
        raise ErinfError(f"line {name} has a length of {length_um} um")
    figures = tline.figures(w, DESIGN_HZ, s=s)
    series = _fit(w, s, top)
    count = sections if sections is not None else sections_for(w, length, s, top)
    return Ladder(name=name, w=w, length=length, meander=bool(meander), sections=count,
                  series=series, l_ext=figures.l, c=figures.c, g=figures.g)


def subcircuit(ladder: Ladder, s=None) -> str:
    """SPICE text of the ladder as .subckt tline_NAME a b gnd, with its geometry as parameters."""
    s = s or tline.stack()
    r0, l, pairs, c, rd, ld = ladder.section_values()
    w_um, length_um = ladder.w * 1e6, ladder.length * 1e6
    lines = [f"* {ladder.name}: TopMetal2 line {w_um:g} um x {length_um:g} um over Metal1, "
             f"{ladder.sections} sections",
             "* bends of a meander are not modelled; the flag is carried for the record",
             f".subckt tline_{ladder.name} a b gnd w={w_um:g}u length={length_um:g}u "
             f"meander={int(ladder.meander)}"]
    nodes = ["a"] + [f"n{index}" for index in range(1, ladder.sections)] + ["b"]
    for index, node in enumerate(nodes):
        end = index in (0, ladder.sections)
        scale = 0.5 if end else 1.0
        lines.append(f"C{index} {node} d{index} {c * scale:.6e}")
        lines.append(f"LD{index} d{index} e{index} {ld / scale:.6e}")
        lines.append(f"RD{index} e{index} gnd {rd / scale:.6e}")
    for index in range(ladder.sections):
        chain = [nodes[index]] + [f"s{index}_{step}" for step in range(len(pairs) + 1)] + [nodes[index + 1]]
        lines.append(f"R{index} {chain[0]} {chain[1]} {r0:.6e} tc1={s.tc1:g} tc2={s.tc2:g}")
        lines.append(f"L{index} {chain[1]} {chain[2]} {l:.6e}")
        for step, (resistance, inductance, tc1) in enumerate(pairs, 1):
            left, right = chain[step + 1], chain[step + 2]
            lines.append(f"RP{index}_{step} {left} {right} {resistance:.6e} tc1={tc1:.4g}")
            lines.append(f"LP{index}_{step} {left} {right} {inductance:.6e}")
    lines += [f".ends tline_{ladder.name}", ""]
    return "\n".join(lines)


def ladder_abcd(ladder: Ladder, f, temp_c=tline.TNOM_C, s=None):
    """ABCD matrices of the ladder's sections, evaluated in Python; shape (len(f), 2, 2)."""
    s = s or tline.stack()
    f = np.atleast_1d(np.asarray(f, dtype=float))
    _, _, _, c, rd, ld = ladder.section_values()
    share = ladder.length / ladder.sections
    omega = 2 * np.pi * f
    z = (ladder.series.impedance(f, temp_c, s) + 1j * omega * ladder.l_ext) * share
    shunt = 1 / (rd + 1j * omega * ld + 1 / (1j * omega * c))
    # the ends hold half a section's shunt, each inner node two halves
    section = _shunt(shunt / 2) @ _series(z) @ _shunt(shunt / 2)
    result = np.tile(np.eye(2, dtype=complex), (len(f), 1, 1))
    for _ in range(ladder.sections):
        result = result @ section
    return result


def _shunt(y):
    m = np.zeros((len(y), 2, 2), dtype=complex)
    m[:, 0, 0] = m[:, 1, 1] = 1
    m[:, 1, 0] = y
    return m


def _series(z):
    m = np.zeros((len(z), 2, 2), dtype=complex)
    m[:, 0, 0] = m[:, 1, 1] = 1
    m[:, 0, 1] = z
    return m


def exact_abcd(w, length, f, temp_c=tline.TNOM_C, s=None):
    """ABCD of the distributed line from the fitted series network and the model's L', G' and C' at each f."""
    result = np.zeros((len(f), 2, 2), dtype=complex)
    for index, value in enumerate(f):
        figures = tline.figures(w, value, temp_c, s)
        omega = 2 * np.pi * value
        z = series_impedance(w, value, temp_c, s) + 1j * omega * figures.l
        y = figures.g + 1j * omega * figures.c
        gamma, zc = np.sqrt(z * y), np.sqrt(z / y)
        result[index] = [[np.cosh(gamma * length), zc * np.sinh(gamma * length)],
                         [np.sinh(gamma * length) / zc, np.cosh(gamma * length)]]
    return result


def network(abcd, f, name=""):
    frequency = skrf.Frequency.from_f(np.asarray(f), unit="Hz")
    return skrf.Network(frequency=frequency, s=a2s(abcd, Z_REF), z0=Z_REF, name=name)


def exact(w_um, length_um, f, temp_c=tline.TNOM_C, s=None):
    """The line as a scikit-rf network, exact and distributed."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    return network(exact_abcd(w_um * 1e-6, length_um * 1e-6, f, temp_c, s), f, f"exact {w_um:g}x{length_um:g}")


def simulate(ladder: Ladder, f, folder, corner=None):
    """S-parameters of the ladder's SPICE text from an ngspice .sp run, as a scikit-rf network."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    folder = Path(folder)
    if len(f) < 2 or np.any(np.diff(f) <= 0):
        raise ErinfError("an ngspice sweep needs at least two rising frequencies")
    step = np.diff(f)
    if not np.allclose(step, step[0], rtol=1e-9):
        raise ErinfError("an ngspice sweep needs evenly spaced frequencies")
    temp = corner["temp"] if corner else tline.TNOM_C
    deck = "\n".join([
        f"ladder of {ladder.name}",
        f".option temp={temp}",
        subcircuit(ladder),
        f"V1 p1 0 dc 0 ac 1 portnum 1 z0 {Z_REF:g}",
        f"V2 p2 0 dc 0 ac 0 portnum 2 z0 {Z_REF:g}",
        f"X1 p1 p2 0 tline_{ladder.name}",
        ".control",
        f"sp lin {len(f)} {f[0]:g} {f[-1]:g}",
        "wrdata sp.txt s_1_1 s_2_1 s_1_2 s_2_2",
        ".endc",
        ".end",
        "",
    ])
    bench.run(deck, folder, [])
    return read_sp(folder / "sp.txt", f, folder)


def read_sp(path, f, folder):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as err:
        raise ErinfError(f"{folder}: can't read the S-parameters: {err}") from None
    if data.shape != (len(f), 12) or not np.all(np.isfinite(data)):
        raise ErinfError(f"{folder}: the S-parameter file has shape {data.shape}, expected ({len(f)}, 12)")
    if not np.allclose(data[:, 0], f, rtol=1e-6):
        raise ErinfError(f"{folder}: the S-parameter file's frequencies are not the ones asked for")
    s = np.zeros((len(f), 2, 2), dtype=complex)
    for column, (row, col) in enumerate(((0, 0), (1, 0), (0, 1), (1, 1))):
        s[:, row, col] = data[:, 3 * column + 1] + 1j * data[:, 3 * column + 2]
    frequency = skrf.Frequency.from_f(f, unit="Hz")
    return skrf.Network(frequency=frequency, s=s, z0=Z_REF)


def difference(a, b):
    """Worst gaps between two networks: dB and degrees of S21 and S12, and |S11|, |S22| as complex gaps."""
    gaps = {}
    for name, (row, col) in (("s21", (1, 0)), ("s12", (0, 1))):
        x, y = a.s[:, row, col], b.s[:, row, col]
        gaps[f"{name}_db"] = float(np.max(np.abs(20 * np.log10(np.abs(x)) - 20 * np.log10(np.abs(y)))))
        gaps[f"{name}_deg"] = float(np.max(np.abs(np.degrees(np.angle(x / y)))))
    for name, (row, col) in (("s11", (0, 0)), ("s22", (1, 1))):
        gaps[name] = float(np.max(np.abs(a.s[:, row, col] - b.s[:, row, col])))
    return gaps

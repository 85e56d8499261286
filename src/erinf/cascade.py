"""The LNA as a cascade of the tool's own two-port models, and its line lengths refined on that cascade.

Each stage is its ngspice sweep at its bias, each line the line model, each RF capacitor the kit's cap_rfcmim
model on its via stack and each pad its estimate. Chain matrices and their noise correlation matrices (Hillbrand
and Russer) are multiplied out over frequency, every passive part at the circuit temperature. The two collector
stubs meet at VCC through their feed resistors, so together they are one passive two-port from N2 to N3 in
parallel with stage 2 and its networks. The refinement moves the six matching lines by a seeded differential
evolution under a hard count of evaluations, against the specification's limits less margins.
"""

import math
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import differential_evolution
from skrf.network import a2s, s2a

from . import bench, ladder, lna_bench, lna_parts, networks, pool, rf, stability, stage_model, supply, tline, via
from .errors import ErinfError

Z0 = 50.0
LINES = ("TLS1", "TLB1", "TLC1", "TLD1", "TLC2", "TLD2")
# the networks' parts, each with the nodes it must join in the design point. RB1, which feeds Q1's base into
# NS1, is left out: choked off in ngspice it moved the sp bench's B1 by under 1% and nothing else measurably.
PARTS = {
    "CIN": ("rfcmim", {"N1", "RFIN"}),
    "TLS1": ("line", {"N1", "NS1"}),
    "CS1": ("rfcmim", {"NS1", "CS1G"}),
    "VCS1": ("via", {"CS1G", "GND"}),
    "TLB1": ("line", {"N1", "B1"}),
    "TLD1": ("line", {"C2", "N2"}),
    "TLC1": ("line", {"N2", "VD1"}),
    "CDEC1": ("rfcmim", {"VD1", "CDEC1G"}),
    "VCDEC1": ("via", {"CDEC1G", "GND"}),
    "RF1": ("resistor", {"VCC", "VD1"}),
    "CIS": ("rfcmim", {"N2", "B3"}),
    "TLD2": ("line", {"C4", "N3"}),
    "TLC2": ("line", {"N3", "VD2"}),
    "CDEC2": ("rfcmim", {"VD2", "CDEC2G"}),
    "VCDEC2": ("via", {"CDEC2G", "GND"}),
    "RF2": ("resistor", {"VCC", "VD2"}),
    "COUT": ("rfcmim", {"N3", "RFOUT"}),
}
# what the supply may hold besides the stages' bias and the stub feeds
SUPPLY_KINDS = ("resistor", "capacitor", "rfcmim", "via")
# series capacitors, each with the node the signal enters it from
BLOCKS = {"CIN": "RFIN", "CIS": "N2", "COUT": "N3"}
# figures of the sp bench that the specification limits
FIGURES = ("s21_db", "nf_db", "s11_db", "s22_max_db", "k_min", "b1_min")
# each figure where it is worst: gain and noise at the slow corner, S11 and K at the fast one
GOAL = {"slow": FIGURES, "fast": ("s11_db", "k_min", "b1_min")}
# how far inside each limit the cascade must stay
MARGIN = {
    # slow S21 of 16.5 dB and NF of 5.0 dB on the view before extraction, the room that the layout will take
    "s21_db": 1.5,
    "nf_db": 1.0,
    # the pads' capacitance is an estimate until the layout extracts it
    "s11_db": 2.0,
    "s22_max_db": 1.0,
    # the cascade's grid is coarser than the sp bench's refined one and reads K up to 4% high
    "k_min": 1.0,
    # B1 is least at 1 GHz, where it is a difference of numbers near 1: a third of the committed design's
    "b1_min": 0.0005,
}
# the step of each figure that counts one point of score: a dB, a unit of K, a thousandth of B1
SCALE = {"s21_db": 1.0, "nf_db": 1.0, "s11_db": 1.0, "s22_max_db": 1.0, "k_min": 1.0, "b1_min": 0.001}
# a stretch row is pursued while the binding rows keep their margins: a tenth of a binding row's weight
STRETCH_WEIGHT = 0.1
# the search retunes the closed form's sections rather than replacing them
LENGTH_SPAN = 0.25
SEED = 1
EVALUATIONS = 400
# 48 members judged at the start and in each of 6 generations, 336 evaluations, with room for the start and the
# snapped result under the bound
POPULATION = 8
GENERATIONS = 6
# the optimiser's stability grid, every tenth point of the sp bench's decade sweep and every fourth of its linear one
REDUCED = (("dec", 20, 1e9, 10e9), ("lin", 101, 10e9, 110e9))


# parts of the design point

def parts(devices):
    """The networks' devices by name, each checked against the nodes it must join."""
    by_name = {device.name: device for device in devices}
    for name, (kind, nodes) in PARTS.items():
        device = by_name.get(name)
        if device is None:
            raise ErinfError(f"the design has no {kind} {name}")
        if device.kind != kind:
            raise ErinfError(f"{name} is a {device.kind}, not a {kind}")
        joined = set(ends(device))
        if joined != nodes:
            raise ErinfError(f"{name} joins {', '.join(sorted(joined))}, not {', '.join(sorted(nodes))}")
    return by_name


def lengths_of(devices):
    by_name = parts(devices)
    return {name: by_name[name].size["length"] for name in LINES}


def with_lengths(devices, lengths):
    """The devices with the networks' lines set to new lengths."""
    out = []
    for device in devices:
        if device.name in lengths:
            device = lna_parts.line(device.name, lengths[device.name], device.nodes["a"], device.nodes["b"],
                                device.size["w"])
        out.append(device)
    return out


def stage_names(index):
    """Devices of stage 1 (Q1, Q2) or 2 (Q3, Q4) with their connections, named as size.stage_devices names them."""
    low, high = 2 * index - 1, 2 * index
    connections = [f"KQ{device}{terminal}" for device in (low, high) for terminal in "EBC"]
    return (f"Q{low}", f"Q{high}", f"QR{index}", f"MO{index}", f"RB{index}", f"RBR{index}", f"CM{index}",
            f"RCB{index}", f"RD{index}", f"CB{index}", f"VCB{index}", f"TLE{index}", f"VE{low}",
            *connections, f"KCB{index}", *lna_parts.bandgap_names())


def ends(device):
    """The nodes a device joins, its substrate left out."""
    return [node for key, node in device.nodes.items() if key != "bn"]


def supply_parts(devices):
    """The design's own parts on VCC besides the stages' bias and the stub feeds, as far as they reach GND."""
    known = {*stage_names(1), *stage_names(2), *PARTS}
    taken = {node for device in devices if device.name in known for node in ends(device)} - {"VCC", "GND"}
    found, reached, frontier = [], {"VCC"}, ["VCC"]
    while frontier:
        node = frontier.pop()
        for device in devices:
            if device.name in known or node not in ends(device) or device in found:
                continue
            if device.kind not in SUPPLY_KINDS or device.nodes.get("bn", "GND") != "GND":
                raise ErinfError(f"{device.name} on the supply is a {device.kind} the cascade can't place")
            found.append(device)
            for other in set(ends(device)) - reached - {"GND"}:
                if other in taken:
                    raise ErinfError(f"{device.name} joins the supply to {other}, a node of the RF path")
                reached.add(other)
                frontier.append(other)
    return found


def stage_of(devices, index):
    by_name = {device.name: device for device in devices}
    missing = [name for name in stage_names(index) if name not in by_name]
    if missing:
        raise ErinfError(f"stage {index} lacks {', '.join(missing)}")
    return lna_parts.stage_of([by_name[name] for name in stage_names(index)], index)


# the corners' own measurements

@dataclass
class Characterised:
    """One corner's stage sweeps and the resistance of every rppd the cascade holds, from ngspice."""

    name: str
    corner: dict
    stages: tuple
    ohms: dict


def sweeps_for(f, band=None):
    """ngspice's sweeps for the stages: the sp bench's stability grid, the S22 band (by default around f) and f."""
    low, high, points = band or lna_bench.s22_band(f)
    return (*stability.COARSE, ("lin", points, low, high), ("lin", 1, f, f))


def characterise(devices, names, folder, f=lna_bench.F_DESIGN, vdd=None, workers=None, band=None):
    """Each stage swept in ngspice and the rppd measured at every named corner, over the grid of sweeps_for."""
    known = bench.corners()
    unknown = [name for name in names if name not in known]
    if unknown:
        raise ErinfError(f"unknown corner {', '.join(unknown)}; known: {', '.join(sorted(known))}")
    by_name = parts(devices)
    resistors = [by_name["RF1"], by_name["RF2"]] + [d for d in supply_parts(devices) if d.kind == "resistor"]
    stages = {index: stage_of(devices, index) for index in (1, 2)}
    folder = Path(folder)
    sweeps = sweeps_for(f, band)
    jobs = [(name, index) for name in names for index in (1, 2, None)]

    def one(job):
        name, index = job
        if index is None:
            return bench.rppd_resistances(resistors, known[name], folder / name / "rppd")
        return stage_model.simulate_sweep(stages[index], known[name], sweeps, folder / name / f"stage{index}", vdd)

    results = dict(zip(jobs, pool.run_all(jobs, one, workers, label="sweeps")))
    return {name: Characterised(name, known[name], (results[(name, 1)], results[(name, 2)]), results[(name, None)])
            for name in names}


# supply

def probe_impedance(f):
    """The benches' VCC probe, with nothing across VCC outside the chip."""
    inductance, resistance = supply.probe_model()
    return resistance + 2j * np.pi * np.asarray(f, dtype=float) * inductance


def stamp(y, index, first, second, admittance):
    """A two-terminal admittance into a nodal matrix, GND being the reference."""
    for node, other in ((first, second), (second, first)):
        if node != "GND":
            y[:, index[node], index[node]] += admittance
            if other != "GND":
                y[:, index[node], index[other]] -= admittance


# chain matrices and their noise

def shunt(y):
    a = np.zeros((len(y), 2, 2), dtype=complex)
    a[:, 0, 0] = a[:, 1, 1] = 1
    a[:, 1, 0] = y
    return a


def kelvin(temp_c):
    return temp_c + rf.KELVIN


def passive_noise(a, temp_c):
    """Chain correlation matrix of a passive two-port at one temperature, from its chain matrix alone.

    Bosma's theorem gives CY = 2kT (Y + Y^H); moved to the chain form it is 2kT (M + M^H) with
    M = [[A B*, A D* - 1], [C B*, C D*]], which stays finite for a shunt part that has no Y.
    """
    m = np.empty_like(a)
    m[:, 0, 0] = a[:, 0, 0] * a[:, 0, 1].conj()
    m[:, 0, 1] = a[:, 0, 0] * a[:, 1, 1].conj() - 1
    m[:, 1, 0] = a[:, 1, 0] * a[:, 0, 1].conj()
    m[:, 1, 1] = a[:, 1, 0] * a[:, 1, 1].conj()
    return 2 * rf.BOLTZMANN * kelvin(temp_c) * (m + hermitian(m))


def stage_noise(sweep, at):
    """Chain correlation matrix of a stage from ngspice's NFmin, Sopt and Rn, which are taken at its temperature."""
    factor = 10 ** (sweep.nfmin_db[at] / 10)
    sopt = sweep.sopt[at]
    y_opt = (1 - sopt) / (1 + sopt) / Z0
    rn = sweep.rn[at]
    c = np.empty((len(rn), 2, 2), dtype=complex)
    c[:, 0, 0] = rn
    c[:, 0, 1] = (factor - 1) / 2 - rn * y_opt.conj()
    c[:, 1, 0] = c[:, 0, 1].conj()
    c[:, 1, 1] = rn * np.abs(y_opt) ** 2
    return 4 * rf.BOLTZMANN * kelvin(sweep.temp_c) * c


def hermitian(m):
    """Conjugate transpose of each matrix of a stack."""
    return np.conj(np.swapaxes(m, -1, -2))


def chain(*pieces):
    """Chain matrix and noise of pieces (a, c) in the order the signal meets them."""
    a, c = pieces[0]
    for a_next, c_next in pieces[1:]:
        c = c + a @ c_next @ hermitian(a)
        a = a @ a_next
    return a, c


def parallel(piece, y, cy):
    """A two-port in chain form joined port to port with one in admittance form: admittances and noise add."""
    a, c = piece
    own = a_to_y(a)
    transform = np.zeros_like(a)
    transform[:, 0, 0], transform[:, 0, 1], transform[:, 1, 0] = -own[:, 0, 0], 1, -own[:, 1, 0]
    y = y + own
    cy = cy + transform @ c @ hermitian(transform)
    a = y_to_a(y)
    transform = np.zeros_like(a)
    transform[:, 0, 1], transform[:, 1, 0], transform[:, 1, 1] = a[:, 0, 1], 1, a[:, 1, 1]
    return a, transform @ cy @ hermitian(transform)


def a_to_y(a):
    a11, a12, a21, a22 = a[:, 0, 0], a[:, 0, 1], a[:, 1, 0], a[:, 1, 1]
    y = np.empty_like(a)
    y[:, 0, 0], y[:, 0, 1], y[:, 1, 0], y[:, 1, 1] = a22, a12 * a21 - a11 * a22, -1, a11
    return y / a12[:, None, None]


def y_to_a(y):
    y11, y12, y21, y22 = y[:, 0, 0], y[:, 0, 1], y[:, 1, 0], y[:, 1, 1]
    a = np.empty_like(y)
    a[:, 0, 0], a[:, 0, 1], a[:, 1, 0], a[:, 1, 1] = -y22, -1, y12 * y21 - y11 * y22, -y11
    return a / y21[:, None, None]


def noise_factor(c, z_source=Z0):
    """IEEE noise factor of a two-port with chain correlation c, from a source of z_source at 290 K."""
    noise = c[:, 0, 0].real + 2 * (np.conj(z_source) * c[:, 0, 1]).real + abs(z_source) ** 2 * c[:, 1, 1].real
    return 1 + noise / (4 * rf.BOLTZMANN * rf.T0_K * np.real(z_source))


# the LNA at one corner

class Model:
    """The LNA at one corner on part of its stages' grid, with every part fixed but the six lines' lengths."""

    def __init__(self, devices, measured, f=lna_bench.F_DESIGN, reduced=False, vcc_impedance=probe_impedance,
                 band=None):
        stage1, stage2 = measured.stages
        if stage1.f.shape != stage2.f.shape or not np.allclose(stage1.f, stage2.f, rtol=stage_model.F_TOLERANCE):
            raise ErinfError(f"{measured.name}: the two stages were swept on different grids")
        by_name = parts(devices)
        self.name = measured.name
        self.temp_c = float(measured.corner["temp"])
        cap = measured.corner["cap"]
        band = band or lna_bench.s22_band(f)
        at = reduced_points(stage1, f, band) if reduced else np.arange(len(stage1.f))
        self.f = stage1.f[at]
        self.at_f = int(np.flatnonzero(at == stage1.index(f))[0])
        low, high, points = band
        self.band = np.array([int(np.flatnonzero(at == stage1.index(value))[0])
                              for value in np.linspace(low, high, points)])
        self.widths = {name: by_name[name].size["w"] for name in LINES}
        self.constants = {w: line_constants(w, self.f, self.temp_c) for w in set(self.widths.values())}

        pad = shunt(2j * np.pi * self.f * lna_bench.PAD_FF * 1e-15)
        self.pad = (pad, np.zeros_like(pad))
        # equal capacitors are evaluated once, the kit's model being slow at each frequency
        self.known = {}
        self.blocks = {name: self.block(by_name[name], source, cap) for name, source in BLOCKS.items()}
        self.shorts = {name: self.short(by_name[name], by_name[f"V{name}"], cap) for name in ("CS1", "CDEC1", "CDEC2")}
        self.stages = [(s2a(sweep.s[at], Z0), stage_noise(sweep, at)) for sweep in measured.stages]
        self.ohms = measured.ohms
        outside = np.broadcast_to(vcc_impedance(self.f), self.f.shape).astype(complex)
        if not np.all(np.isfinite(outside)):
            raise ErinfError(f"{measured.name}: the VCC impedance is not finite")
        if np.any(outside == 0) and not np.all(outside == 0):
            raise ErinfError(f"{measured.name}: the VCC impedance is 0 at some frequencies only")
        # VCC's admittance to ground, or None where it is held at ground
        self.vcc = None
        if np.any(outside != 0):
            self.vcc = 1 / outside + self.supply(supply_parts(devices), cap)

    def capacitor(self, device, cap):
        """Chain matrix of a cap_rfcmim from PLUS to MINUS, bn at ground."""
        key = ("capacitor", device.size["w"], device.size["l"], device.size["wfeed"])
        if key not in self.known:
            self.known[key] = np.array([networks.rfcmim_abcd(*key[1:], value, cap) for value in self.f])
        return self.known[key]

    def block(self, device, source, cap):
        a = self.capacitor(device, cap)
        if device.nodes["plus"] != source:
            a = np.array([networks.reverse(matrix) for matrix in a])
        return a, passive_noise(a, self.temp_c)

    def short(self, device, ground, cap):
        key = ("short", device.size["w"], device.size["l"], device.size["wfeed"], *ground.size.values())
        if key not in self.known:
            resistance, inductance = via.impedance(via.Array(**ground.size), self.temp_c)
            self.known[key] = np.array([
                networks.rfcmim_shunt_impedance(device.size["w"], device.size["l"], device.size["wfeed"], value, cap,
                                                resistance + 2j * math.pi * value * inductance)
                for value in self.f])
        return self.known[key]

    def supply(self, devices, cap):
        """Admittance to ground of the design's own parts on VCC."""
        nodes = ["VCC"] + sorted({node for device in devices for node in ends(device)} - {"VCC", "GND"})
        index = {node: k for k, node in enumerate(nodes)}
        y = np.zeros((len(self.f), len(nodes), len(nodes)), dtype=complex)
        omega = 2 * np.pi * self.f
        for device in devices:
            if device.kind == "resistor":
                stamp(y, index, *ends(device), 1 / self.ohms[device.name])
            elif device.kind == "via":
                resistance, inductance = via.impedance(via.Array(**device.size), self.temp_c)
                stamp(y, index, *ends(device), 1 / (resistance + 1j * omega * inductance))
            elif device.kind == "capacitor":
                farad = networks.cmim_capacitance(device.size["w"], device.size["l"], cap)
                stamp(y, index, *ends(device), 1j * omega * farad)
            else:
                part = a_to_y(self.capacitor(device, cap))
                terminals = (device.nodes["plus"], device.nodes["minus"])
                for i, node in enumerate(terminals):
                    for j, other in enumerate(terminals):
                        if "GND" not in (node, other):
                            y[:, index[node], index[other]] += part[:, i, j]
        if len(nodes) == 1:
            return y[:, 0, 0]
        return y[:, 0, 0] - (y[:, :1, 1:] @ np.linalg.solve(y[:, 1:, 1:], y[:, 1:, :1]))[:, 0, 0]

    def line(self, name, length):
        return line_chain(*self.constants[self.widths[name]], length)

    def stub(self, name, length, end):
        """A shunt line ended in an impedance to ground, as a shunt part."""
        line = self.line(name, length)
        a = shunt((line[:, 1, 0] * end + line[:, 1, 1]) / (line[:, 0, 0] * end + line[:, 0, 1]))
        return a, passive_noise(a, self.temp_c)

    def bridge(self, lengths):
        """Both collector stubs from N2 and N3 with their decoupling, feeds and VCC: admittance and noise.

        With VCC at ground the two stubs are apart, and the two-port has no chain matrix.
        """
        grounded = self.vcc is None
        nodes = ["N2", "N3", "VD1", "VD2"] + ([] if grounded else ["VCC"])
        index = {node: k for k, node in enumerate(nodes)}
        y = np.zeros((len(self.f), len(nodes), len(nodes)), dtype=complex)
        stubs = (("TLC1", "N2", "CDEC1", "VD1", "RF1"), ("TLC2", "N3", "CDEC2", "VD2", "RF2"))
        for line, near, end, far, feed in stubs:
            part = a_to_y(self.line(line, lengths[line]))
            for i, node in enumerate((near, far)):
                for j, other in enumerate((near, far)):
                    y[:, index[node], index[other]] += part[:, i, j]
            stamp(y, index, far, "GND", 1 / self.shorts[end])
            stamp(y, index, far, "GND" if grounded else "VCC", 1 / self.ohms[feed])
        if not grounded:
            stamp(y, index, "VCC", "GND", self.vcc)
        outer, inner = y[:, :2, :2], y[:, 2:, 2:]
        y = outer - y[:, :2, 2:] @ np.linalg.solve(inner, y[:, 2:, :2])
        return y, 2 * rf.BOLTZMANN * kelvin(self.temp_c) * (y + hermitian(y))

    def cascade(self, lengths):
        """Chain matrix and noise correlation of the LNA from pad to pad."""
        lines = {name: self.line(name, lengths[name]) for name in ("TLB1", "TLD1", "TLD2")}
        lines = {name: (a, passive_noise(a, self.temp_c)) for name, a in lines.items()}
        amplifier = chain(self.blocks["CIS"], self.stages[1], lines["TLD2"])
        return chain(self.pad, self.blocks["CIN"], self.stub("TLS1", lengths["TLS1"], self.shorts["CS1"]),
                     lines["TLB1"], self.stages[0], lines["TLD1"], parallel(amplifier, *self.bridge(lengths)),
                     self.blocks["COUT"], self.pad)

    def split(self, lengths):
        """The cascade as five named blocks (name, (a, c)) that multiply back to it.

        The stubs' bridge is cut as a pi. What couples the two stubs through VCC, a series admittance from N2
        to N3, stays across stage 2, so stage 2's block runs from N2 to N3 with CIS and TLD2. TLC1's branch to
        ground ends the interstage network. TLC2's branch ends stage 2's block rather than starting the output
        network, because at the fast corner stage 2 seen back from N3 without it has a negative resistance at
        60 GHz, and so no available gain.
        """
        lines = {name: self.line(name, lengths[name]) for name in ("TLB1", "TLD1", "TLD2")}
        lines = {name: (a, passive_noise(a, self.temp_c)) for name, a in lines.items()}
        y, _ = self.bridge(lengths)
        coupling = -y[:, 0, 1]
        across = np.empty_like(y)
        across[:, 0, 0] = across[:, 1, 1] = coupling
        across[:, 0, 1] = across[:, 1, 0] = -coupling
        noise = 2 * rf.BOLTZMANN * kelvin(self.temp_c) * (across + hermitian(across))
        near, far = shunt(y[:, 0, 0] - coupling), shunt(y[:, 1, 1] - coupling)
        amplifier = chain(self.blocks["CIS"], self.stages[1], lines["TLD2"])
        return [
            ("input", chain(self.pad, self.blocks["CIN"], self.stub("TLS1", lengths["TLS1"], self.shorts["CS1"]),
                            lines["TLB1"])),
            ("stage 1", self.stages[0]),
            ("interstage", chain(lines["TLD1"], (near, passive_noise(near, self.temp_c)))),
            ("stage 2", chain(parallel(amplifier, across, noise), (far, passive_noise(far, self.temp_c)))),
            ("output", chain(self.blocks["COUT"], self.pad)),
        ]

    def network(self, lengths):
        """The cascade as a scikit-rf network, noise included."""
        a, c = self.cascade(lengths)
        frequency = skrf.Frequency.from_f(self.f, unit="hz")
        result = skrf.Network(frequency=frequency, s=a2s(a, Z0), z0=Z0, name=f"lna {self.name}")
        result.noise, result.noise_freq = c, frequency
        return result

    def figures(self, lengths):
        """The sp bench's figures on the cascade: NF referred to 290 K, K and B1 over this model's grid."""
        a, c = self.cascade(lengths)
        s = a2s(a, Z0)
        k_min, k_hz = stability.least(self.f, stability.rollet_k(s))
        b1_min, b1_hz = stability.least(self.f, stability.b1(s))
        nf = noise_factor(c[[self.at_f]])[0]
        return {
            "s21_db": 20 * math.log10(abs(s[self.at_f, 1, 0])),
            "s11_db": 20 * math.log10(abs(s[self.at_f, 0, 0])),
            "nf_db": rf.factor_db(nf),
            "s22_max_db": float(np.max(20 * np.log10(np.abs(s[self.band, 1, 1])))),
            "k_min": k_min,
            "k_min_ghz": k_hz / 1e9,
            "b1_min": b1_min,
            "b1_min_ghz": b1_hz / 1e9,
        }


def line_chain(zc, gamma, length_um):
    """Chain matrix of a line of characteristic impedance zc and propagation constant gamma per metre."""
    angle = gamma * length_um * 1e-6
    a = np.empty((len(angle), 2, 2), dtype=complex)
    a[:, 0, 0] = a[:, 1, 1] = np.cosh(angle)
    a[:, 0, 1] = zc * np.sinh(angle)
    a[:, 1, 0] = np.sinh(angle) / zc
    return a


def line_constants(w_um, f, temp_c):
    """Characteristic impedance and propagation constant per metre of networks.line, at each frequency."""
    zc, gamma = [], []
    for value in f:
        figures = tline.figures(w_um * 1e-6, value, temp_c)
        omega = 2 * math.pi * value
        z = ladder.series_impedance(w_um * 1e-6, value, temp_c) + 1j * omega * figures.l
        y = figures.g + 1j * omega * figures.c
        zc.append(np.sqrt(z / y))
        gamma.append(np.sqrt(z * y))
    return np.array(zc), np.array(gamma)


def reduced_points(sweep, f, band=None):
    """Indices of the optimiser's grid on a stage sweep: f, the S22 band and a thinned stability grid."""
    low, high, points = band or lna_bench.s22_band(f)
    wanted = [stability.sweep_points(*piece) for piece in REDUCED] + [np.linspace(low, high, points), [f]]
    return np.unique([sweep.index(value) for value in np.concatenate(wanted)])


# the goal

@dataclass(frozen=True)
class Limit:
    bound: str
    value: float
    stretch: bool


def limits(path=bench.LIMITS):
    """The specification's limit on each figure of the goal, by the figure's name in the sp bench."""
    path = Path(path)
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise ErinfError(f"can't read limits from {path}: {err}") from None
    found = {}
    for row in rows:
        figure = row.get("figure", "").removeprefix("sp.")
        if figure not in FIGURES:
            continue
        bounds = [key for key in ("min", "max") if key in row]
        if len(bounds) != 1:
            raise ErinfError(f"{path}: row {row.get('name')} must give exactly one of min and max")
        found[figure] = Limit(bounds[0], float(row[bounds[0]]), bool(row.get("stretch", False)))
    missing = [figure for figure in FIGURES if figure not in found]
    if missing:
        raise ErinfError(f"{path} limits no sp.{', sp.'.join(missing)}")
    return found


def score(figures, limits):
    """Hinge penalties of the goal's figures against their limits moved in by the margins; 0 meets them all."""
    total = 0.0
    for name, wanted in GOAL.items():
        for figure in wanted:
            limit = limits[figure]
            value = figures[name][figure]
            if limit.bound == "min":
                short = limit.value + MARGIN[figure] - value
            else:
                short = value - (limit.value - MARGIN[figure])
            weight = STRETCH_WEIGHT if limit.stretch else 1.0
            total += weight * max(short, 0.0) / SCALE[figure]
    return total


# the refinement

class Spent(Exception):
    """The objective's bound of evaluations is reached."""


class Budget:
    """An objective that runs at most bound times and keeps the best point it was given."""

    def __init__(self, objective, bound):
        self.objective = objective
        self.bound = bound
        self.count = 0
        self.best = None
        self.best_value = math.inf

    def __call__(self, x):
        if self.count >= self.bound:
            raise Spent
        self.count += 1
        value = self.objective(x)
        if value < self.best_value:
            self.best, self.best_value = np.array(x, dtype=float), value
        return value


@dataclass
class Refinement:
    """The six lengths, the score and the figures before and after, and what the search cost."""

    before: dict
    after: dict
    score_before: float
    score_after: float
    evaluations: int
    bound: int
    grid_points: int
    seconds: float
    # the figures of every characterised corner on its full grid
    figures_before: dict = field(default_factory=dict)
    figures_after: dict = field(default_factory=dict)


def refine(devices, corners, f=lna_bench.F_DESIGN, seed=SEED, bound=EVALUATIONS, vcc_impedance=probe_impedance,
           band=None):
    """The six lines' lengths that best meet the goal on the cascade, snapped to the drawing grid.

    The search starts from the design's own lengths and never returns lengths that score worse.
    """
    started = time.monotonic()
    missing = [name for name in GOAL if name not in corners]
    if missing:
        raise ErinfError(f"the goal needs the stages characterised at {', '.join(missing)}")
    if bound < 2:
        raise ErinfError(f"a bound of {bound} evaluations leaves none for the search")
    wanted = limits()
    models = {name: Model(devices, corners[name], f, True, vcc_impedance, band) for name in GOAL}
    start = lengths_of(devices)

    def objective(x):
        lengths = dict(zip(LINES, x))
        return score({name: model.figures(lengths) for name, model in models.items()}, wanted)

    # one evaluation is kept for the snapped result
    search = Budget(objective, bound - 1)
    x0 = np.array([start[name] for name in LINES])
    score_before = search(x0)
    spans = [(max(lna_parts.SHORTEST_LINE_UM, value * (1 - LENGTH_SPAN)),
              min(lna_parts.LONGEST_LINE_UM, value * (1 + LENGTH_SPAN))) for value in x0]
    try:
        differential_evolution(search, spans, rng=seed, popsize=POPULATION, maxiter=GENERATIONS, polish=False,
                               x0=x0, tol=0)
    except Spent:
        pass
    after = {name: lna_parts.snap(value, "line") for name, value in zip(LINES, search.best)}
    score_after = objective([after[name] for name in LINES])
    if score_after > score_before:
        after, score_after = dict(start), score_before

    report = Refinement(start, after, score_before, score_after, search.count + 1, bound,
                        len(next(iter(models.values())).f), 0.0)
    for name, corner in corners.items():
        model = Model(devices, corner, f, False, vcc_impedance, band)
        report.figures_before[name] = model.figures(start)
        report.figures_after[name] = model.figures(after)
    report.seconds = time.monotonic() - started
    return after, report


# printing

ROWS = (
    ("S21 (dB)", "s21_db", "{:.2f}"),
    ("NF, 290 K (dB)", "nf_db", "{:.2f}"),
    ("S11 (dB)", "s11_db", "{:.2f}"),
    ("S22 in band, largest (dB)", "s22_max_db", "{:.2f}"),
    ("K, least", "k_min", "{:.3f}"),
    ("  at (GHz)", "k_min_ghz", "{:.2f}"),
    ("B1, least", "b1_min", "{:.5f}"),
    ("  at (GHz)", "b1_min_ghz", "{:.2f}"),
)


def side_by_side(columns):
    """Rows of figures, one column for each (heading, figures) pair."""
    width = max([14] + [len(heading) + 2 for heading, _ in columns])
    lines = [f"{'':<26}" + "".join(f"{heading:>{width}}" for heading, _ in columns)]
    for label, key, form in ROWS:
        lines.append(f"{label:<26}" + "".join(f"{form.format(figures[key]):>{width}}" for _, figures in columns))
    return lines

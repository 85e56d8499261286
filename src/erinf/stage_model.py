"""One cascode stage of the LNA as a two-port, simulated in ngspice at its bias.

The stage is the lower device with its degeneration line, the cascode device with its base network, and the
mirror, between the lower device's base and the cascode device's collector. The deck reaches both ends
through ideal DC blocks and feeds the collector through an ideal choke, because the feed line and the DC
blocks belong to the matching networks. These ideal parts stay in this characterisation deck, never in the
design.
"""

import cmath
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import bench, conn, ladder, schematic, stability
from .errors import ErinfError

FORMAT = {
    "hbt": "X{name} {c} {b} {e} {bn} npn13G2 Nx={nx}",
    "resistor": "X{name} {p} {n} {bn} rppd w={w}e-6 l={l}e-6 m=1 b=0",
    "capacitor": "X{name} {plus} {minus} cap_cmim w={w}e-6 l={l}e-6 m=1",
    "rfcmim": "X{name} {plus} {minus} {bn} cap_rfcmim w={w}e-6 l={l}e-6 wfeed={wfeed}e-6",
    "pmos": "X{name} {d} {g} {s} {b} sg13_lv_pmos w={w}e-6 l={l}e-6 ng={ng} m=1",
    "nmos": "X{name} {d} {g} {s} {b} sg13_lv_nmos w={w}e-6 l={l}e-6 ng={ng} m=1",
    "hvpmos": "X{name} {d} {g} {s} {b} sg13_hv_pmos w={w}e-6 l={l}e-6 ng={ng} m=1",
}
S_NAMES = ("s11_re", "s11_im", "s21_re", "s21_im", "s12_re", "s12_im", "s22_re", "s22_im")
NOISE_NAMES = ("nfmin_db", "sopt_re", "sopt_im", "rn")
DC_NAMES = ("ic_lower_ma", "ic_reference_ma", "vce_lower", "vce_cascode", "supply_ma")


@dataclass
class Stage:
    """The devices of one stage and the nodes the deck drives and reads."""

    devices: list
    base: str
    collector: str
    lower: str
    cascode: str
    reference: str
    # where the mirror's feed resistor meets the base path; joined to the base by an ideal choke
    feed: str | None = None
    extra_lines: list = field(default_factory=list)


def spice_line(device):
    if device.kind == "conn":
        return (f"X{device.name} {device.nodes['a']} {device.nodes['b']} GND conn_{device.name} "
                f"{conn.parameters(conn.Connection(**device.size), 'e-6')}")
    if device.kind == "via":
        return (f"X{device.name} {device.nodes['a']} {device.nodes['b']} gvia_{device.name} "
                f"{schematic.via_parameters(device, 'e-6')}")
    if device.kind == "line":
        return (f"X{device.name} {device.nodes['a']} {device.nodes['b']} GND tline_{device.name} "
                f"w={device.size['w']:g}u length={device.size['length']:g}u "
                f"meander={int(bool(device.extra.get('meander')))}")
    values = dict(device.nodes)
    values.update({key: (f"{value:g}" if isinstance(value, float) else value)
                   for key, value in device.size.items()})
    return FORMAT[device.kind].format(name=device.name, **values)


def _echo(name, expression):
    return f"let value = {expression}\necho \"{name} = $&value\""


def deck(stage, corner, f, vdd=None, title="stage two-port"):
    """The stage between 50 ohm ports at f, with S-parameters, noise and the bias point echoed."""
    lines = _front(stage, corner, vdd, title)
    lines.append(f"sp lin 1 {f:.9g} {f:.9g} 1")
    for name, vector in (("s11", "S_1_1"), ("s21", "S_2_1"), ("s12", "S_1_2"), ("s22", "S_2_2")):
        lines.append(_echo(f"{name}_re", f"real({vector})"))
        lines.append(_echo(f"{name}_im", f"imag({vector})"))
    lines += [
        _echo("nfmin_db", "real(NFmin)"),
        _echo("sopt_re", "real(SOpt)"),
        _echo("sopt_im", "imag(SOpt)"),
        _echo("rn", "real(Rn)"),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _front(stage, corner, vdd, title):
    """The deck up to its bias point: devices, ports, supply and the echoed DC figures."""
    supply = corner["vdd"] if vdd is None else vdd
    lines = [title, bench.header(corner).rstrip("\n")]
    for device in stage.devices:
        if device.kind == "line":
            lines.append(ladder.subcircuit(ladder.build(device.name, device.size["w"], device.size["length"],
                                                        bool(device.extra.get("meander")))))
        elif device.kind == "via":
            lines.append(schematic.via_subcircuit(device))
        elif device.kind == "conn":
            lines.append(conn.subcircuit(device.name, conn.Connection(**device.size)))
    lines += [spice_line(device) for device in stage.devices]
    lines += [
        f"Vcc VCC 0 {supply}",
        f"Cblock1 port1 {stage.base} 1",
        f"Lchoke VCC {stage.collector} 1",
        f"Cblock2 {stage.collector} port2 1",
        "V1 port1 0 dc 0 ac 1 portnum 1 z0 50",
        "V2 port2 0 dc 0 ac 0 portnum 2 z0 50",
        *stage.extra_lines,
    ]
    if stage.feed:
        lines.append(f"Lfeed {stage.feed} {stage.base} 1")
    nodes = {device.name: device.nodes for device in stage.devices}
    lower = f"@q.x{stage.lower.lower()}.qnpn13g2"
    reference = f"@q.x{stage.reference.lower()}.qnpn13g2"
    lines += [
        ".control",
        "op",
        _echo("ic_lower_ma", f"{lower}[ic] * 1e3"),
        _echo("ic_reference_ma", f"{reference}[ic] * 1e3"),
        _echo("vce_lower", f"v({nodes[stage.lower]['c']}) - v({nodes[stage.lower]['e']})"),
        _echo("vce_cascode", f"v({nodes[stage.cascode]['c']}) - v({nodes[stage.cascode]['e']})"),
        _echo("supply_ma", "-i(vcc) * 1e3"),
    ]
    return lines


@dataclass
class TwoPort:
    s: np.ndarray
    f: float
    temp_c: float
    nfmin_db: float
    zopt: complex
    rn: float
    bias: dict

    def z_in(self, z_load, z0=50.0):
        return gamma_to_z(gamma_in(self.s, z_to_gamma(z_load, z0)), z0)

    def z_out(self, z_source, z0=50.0):
        return gamma_to_z(gamma_out(self.s, z_to_gamma(z_source, z0)), z0)

    def power_gain(self, z_load, z0=50.0):
        """Power into the load over power into the input, (|S21|^2 (1 - |GL|^2)) / ((1 - |Gin|^2) |1 - S22 GL|^2)."""
        gamma_load = z_to_gamma(z_load, z0)
        gamma_input = gamma_in(self.s, gamma_load)
        if abs(gamma_input) >= 1:
            raise ErinfError(f"the stage's input reflects {abs(gamma_input):.3f} of the wave with a load of "
                             f"{z_load:.4g} ohm, so it has no power gain")
        return (abs(self.s[1, 0]) ** 2 * (1 - abs(gamma_load) ** 2)
                / ((1 - abs(gamma_input) ** 2) * abs(1 - self.s[1, 1] * gamma_load) ** 2))

    def input_reflection(self, z_load, z0=50.0):
        return abs(gamma_in(self.s, z_to_gamma(z_load, z0)))


def z_to_gamma(z, z0=50.0):
    return (z - z0) / (z + z0)


def gamma_to_z(gamma, z0=50.0):
    if abs(1 - gamma) < 1e-12:
        raise ErinfError("a reflection coefficient of 1 has no finite impedance")
    return z0 * (1 + gamma) / (1 - gamma)


def gamma_in(s, gamma_load):
    return s[0, 0] + s[0, 1] * s[1, 0] * gamma_load / (1 - s[1, 1] * gamma_load)


def gamma_out(s, gamma_source):
    return s[1, 1] + s[0, 1] * s[1, 0] * gamma_source / (1 - s[0, 0] * gamma_source)


def simulate(stage, corner, f, folder, vdd=None):
    """Run the stage deck in its own folder; its S-matrix at f, noise parameters and bias."""
    values = bench.run(deck(stage, corner, f, vdd), Path(folder), S_NAMES + NOISE_NAMES + DC_NAMES)
    s = np.array([[complex(values["s11_re"], values["s11_im"]), complex(values["s12_re"], values["s12_im"])],
                  [complex(values["s21_re"], values["s21_im"]), complex(values["s22_re"], values["s22_im"])]])
    sopt = complex(values["sopt_re"], values["sopt_im"])
    if not all(cmath.isfinite(value) for value in s.flat) or not math.isfinite(values["nfmin_db"]):
        raise ErinfError(f"{folder}: the stage's S-parameters or noise are not finite")
    bias = {name: values[name] for name in DC_NAMES}
    return TwoPort(s, f, float(corner["temp"]), values["nfmin_db"], gamma_to_z(sopt), values["rn"], bias)


# the stage over frequency

# ngspice writes a complex vector as two columns, real then imaginary
SWEEP_VECTORS = ("S_1_1", "S_1_2", "S_2_1", "S_2_2", "NF", "NFmin", "SOpt", "Rn")
# noise figures that are real numbers, written with an imaginary column of zeros
REAL_VECTORS = ("NF", "NFmin", "Rn")
# wrdata keeps 9 significant digits of the frequency
F_TOLERANCE = 1e-7
# NF at the 50 ohm port against NFmin, Sopt and Rn: a file whose columns are out of place fails this
NF_AGREEMENT_DB = 0.01


@dataclass
class Sweep:
    """The stage's S-matrices and noise parameters at each frequency, at the circuit temperature."""

    f: np.ndarray
    s: np.ndarray
    nfmin_db: np.ndarray
    sopt: np.ndarray
    rn: np.ndarray
    temp_c: float
    bias: dict

    def index(self, f):
        """Position of frequency f on the sweep."""
        at = int(np.argmin(np.abs(self.f - f)))
        if abs(self.f[at] - f) > F_TOLERANCE * f:
            raise ErinfError(f"the stage was not swept at {f / 1e9:g} GHz")
        return at


def sweep_deck(stage, corner, sweeps, vdd=None, title="stage two-port over frequency"):
    """The stage between 50 ohm ports, each sweep (kind, points, start, stop) written to sweep<k>.txt."""
    lines = _front(stage, corner, vdd, title) + ["set wr_singlescale", "set wr_vecnames"]
    for index, (kind, points, start, stop) in enumerate(sweeps):
        lines.append(f"sp {kind} {points} {start:.9g} {stop:.9g} 1")
        lines.append(f"wrdata sweep{index}.txt {' '.join(SWEEP_VECTORS)}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(path, expected):
    """Columns of one sweep's wrdata file, checked against the frequencies it was asked for."""
    f, values = bench.read_wrdata(path, SWEEP_VECTORS)
    if len(f) != len(expected) or not np.allclose(f, expected, rtol=F_TOLERANCE, atol=0):
        raise ErinfError(f"{path}: {len(f)} frequencies from {f[0]:.6g} Hz, not the {len(expected)} asked for "
                         f"from {expected[0]:.6g} Hz")
    for vector in REAL_VECTORS:
        if np.any(values[vector].imag != 0):
            raise ErinfError(f"{path}: {vector} has an imaginary part")
    return f, values


def sweep_noise_check(path, values):
    """ngspice's own NF into 50 ohm must follow from its NFmin, Sopt and Rn."""
    nfmin_db, rn = values["NFmin"].real, values["Rn"].real
    if np.any(rn <= 0) or np.any(nfmin_db < 0):
        raise ErinfError(f"{path}: Rn is not positive or NFmin is below 0 dB")
    sopt = values["SOpt"]
    if np.any(np.abs(sopt) >= 1):
        raise ErinfError(f"{path}: |Sopt| reaches 1")
    y_opt = (1 - sopt) / (1 + sopt) / 50.0
    factor = 10 ** (nfmin_db / 10) + rn * 50.0 * np.abs(1 / 50.0 - y_opt) ** 2
    miss = np.abs(10 * np.log10(factor) - values["NF"].real)
    if np.max(miss) > NF_AGREEMENT_DB:
        raise ErinfError(f"{path}: NF into 50 ohm is {np.max(miss):.3g} dB off what NFmin, Sopt and Rn give")


def simulate_sweep(stage, corner, sweeps, folder, vdd=None):
    """Run the sweep deck in its own folder; the stage at every frequency of the sweeps, in ascending order."""
    folder = Path(folder)
    bias = bench.run(sweep_deck(stage, corner, sweeps, vdd), folder, DC_NAMES)
    parts = []
    for index, sweep in enumerate(sweeps):
        path = folder / f"sweep{index}.txt"
        f, values = read_sweep(path, stability.sweep_points(*sweep))
        sweep_noise_check(path, values)
        parts.append((f, values))

    # a frequency that two sweeps share is kept once
    f = np.concatenate([part[0] for part in parts])
    order = np.argsort(f, kind="stable")
    keep = np.concatenate(([True], np.diff(f[order]) > F_TOLERANCE * f[order][1:]))
    chosen = order[keep]

    def joined(vector):
        return np.concatenate([part[1][vector] for part in parts])[chosen]

    s = np.stack([np.stack([joined("S_1_1"), joined("S_1_2")], axis=-1),
                  np.stack([joined("S_2_1"), joined("S_2_2")], axis=-1)], axis=-2)
    return Sweep(f[chosen], s, joined("NFmin").real, joined("SOpt"), joined("Rn").real,
                 float(corner["temp"]), bias)

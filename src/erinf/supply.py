"""The LNA's supply resonance: the impedance at the on-chip VCC node, with the probe model and the decoupling.

The bench injects a unit AC current into VCC with both RF ports on 50 ohm, so v(vcc) is the impedance there.
A log sweep fine enough for a Q of 30 gives the largest |Z|, and Q is f0 over the band between the points
where |Z| has fallen to 1/sqrt(2) of its peak, each interpolated between grid points.
"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import bench, lna_bench, schematic
from .errors import ErinfError

SWEEP_HZ = (0.1e9, 30e9)
POINTS_PER_DECADE = 1000
DATA = "supply_z.txt"
VECTOR = "v(vcc)"


@dataclass(frozen=True)
class Resonance:
    f0_hz: float
    z_peak_ohm: float
    q: float
    f_low_hz: float
    f_high_hz: float


def bench_text(command):
    return "\n".join([
        f"lna supply impedance at VCC, written by {command}",
        *lna_bench.pads(),
        "Rin rfin 0 50",
        "Rout rfout 0 50",
        *lna_bench.SUPPLIED,
        "* a unit AC current into VCC, so v(vcc) is the impedance there",
        "Iinj 0 vcc dc 0 ac 1",
        ".control",
        "* sweeps",
        ".endc",
        ".end",
    ]) + "\n"


def control():
    low, high = SWEEP_HZ
    return "\n".join([
        "set wr_singlescale",
        "set wr_vecnames",
        f"ac dec {POINTS_PER_DECADE} {low:.9g} {high:.9g}",
        f"wrdata {DATA} {VECTOR}",
    ])


def figures(folder, header_lines, views, bench_path):
    """Frequency and size of the largest |Z| at VCC, and its Q."""
    folder = Path(folder)
    if not Path(bench_path).is_file():
        raise ErinfError(f"{bench_path} does not exist")
    bench.run(lna_bench.deck(bench_path, header_lines, views, control()), folder, ())
    f, z = read_z(folder / DATA)
    return resonance(f, z)


def read_z(path):
    """Frequencies and complex impedance from the wrdata file of v(vcc)."""
    f, values = bench.read_wrdata(path, (VECTOR,))
    return f, values[VECTOR]


def resonance(f, z):
    """The largest |Z| on the grid and Q = f0 / (f_high - f_low) between its -3 dB points."""
    try:
        f = np.asarray(f, dtype=float)
        magnitude = np.abs(np.asarray(z, dtype=complex))
    except (TypeError, ValueError):
        raise ErinfError("the sweep is not numbers") from None
    if f.ndim != 1 or magnitude.shape != f.shape:
        raise ErinfError(f"the sweep has {f.shape} frequencies and {magnitude.shape} impedances")
    if len(f) < 3:
        raise ErinfError(f"the sweep has {len(f)} points, too few for a peak")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(magnitude))):
        raise ErinfError("a value of the sweep is not finite")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise ErinfError("the sweep's frequencies are not positive and increasing")

    peak = int(np.argmax(magnitude))
    if peak in (0, len(f) - 1):
        raise ErinfError(f"|Z| is largest at {f[peak] / 1e9:g} GHz, the end of the sweep, so it has no peak there")
    level = magnitude[peak] / math.sqrt(2)
    below = np.flatnonzero(magnitude[:peak] <= level)
    above = np.flatnonzero(magnitude[peak:] <= level)
    if not len(below) or not len(above):
        side = "below" if not len(below) else "above"
        raise ErinfError(f"|Z| of {magnitude[peak]:.4g} ohm at {f[peak] / 1e9:.4g} GHz does not fall by 3 dB "
                         f"{side} it within the sweep")

    # the -3 dB points, each between the last grid point over the level and the first at or under it
    low, high = below[-1], peak + above[0]
    f_low = np.interp(level, magnitude[low:low + 2], f[low:low + 2])
    f_high = np.interp(level, magnitude[high - 1:high + 1][::-1], f[high - 1:high + 1][::-1])
    return Resonance(float(f[peak]), float(magnitude[peak]), float(f[peak] / (f_high - f_low)),
                     float(f_low), float(f_high))


def probe_model(path=bench.PROBE):
    """Series inductance in H and resistance in ohm of the benches' VCC probe subcircuit."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise ErinfError(f"can't read the probe model {path}: {err}") from None
    match = re.search(r"^\.subckt\s+vcc_probe\b[^\n]*\n(.*?)^\.ends", text, re.I | re.M | re.S)
    if not match:
        raise ErinfError(f"{path} has no .subckt vcc_probe")
    values = {"l": [], "r": []}
    for row in match[1].splitlines():
        fields = row.split()
        if not fields or fields[0].startswith("*"):
            continue
        kind = fields[0][0].lower()
        if kind not in values or len(fields) != 4:
            raise ErinfError(f"{path}: the probe holds '{row.strip()}', not only one L and one R in series")
        values[kind].append(schematic.spice_number(fields[3], f"{path}, {fields[0]}"))
    if len(values["l"]) != 1 or len(values["r"]) != 1:
        raise ErinfError(f"{path}: the probe must hold exactly one inductor and one resistor")
    return values["l"][0], values["r"][0]

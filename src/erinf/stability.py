"""Stability of the LNA's sp benches, judged on a grid fine enough to see narrow dips.

The sp bench runs the coarse sweeps from 1 to 110 GHz, the sp_high bench one from 110 GHz to the devices' fmax.
Each asks here for a window around every local minimum, sweeps each window again at a step under 5 MHz, and
brings all the pieces back together for the least K, B1 and mu over every point.
"""

import math
from dataclasses import dataclass

import numpy as np

from .errors import ErinfError

# The grid ends at 110 GHz at any design frequency, because the lines' ladders are fitted up to there, and erinf
# size takes no f or S22 band above it.
BAND_TOP_HZ = 110e9
COARSE = (("dec", 200, 1e9, 10e9), ("lin", 401, 10e9, BAND_TOP_HZ))
SPAN_HZ = (1e9, BAND_TOP_HZ)
# The top of the sp_high bench: the greatest fmax of Q1 to Q4 over typ, fast and slow from erinf device, 468 GHz
# for Q4 (Nx 4 at 1.8 mA, VCE 0.83 V) at fast and 0 C, rounded up. No device has power gain above its fmax.
F_HIGH = 500e9
HIGH_STEP_HZ = 0.25e9
HIGH = (("lin", round((F_HIGH - BAND_TOP_HZ) / HIGH_STEP_HZ) + 1, BAND_TOP_HZ, F_HIGH),)
HIGH_SPAN_HZ = (BAND_TOP_HZ, F_HIGH)
STEP_HZ = 4e6
# a two-port is unconditionally stable where K is above 1 and B1 above 0
UNCONDITIONAL = {"K": 1.0, "B1": 0.0}


@dataclass(frozen=True)
class Stability:
    k_min: float
    k_min_hz: float
    b1_min: float
    b1_min_hz: float
    mu_min: float
    mu_min_hz: float
    points: int

    def figures(self, tag=""):
        """The least K, B1 and mu with their frequencies in GHz, named k{tag}_min, k{tag}_min_ghz and so on."""
        return {f"{name}{tag}_min{unit}": value
                for name in ("k", "b1", "mu")
                for unit, value in (("", getattr(self, f"{name}_min")), ("_ghz", getattr(self, f"{name}_min_hz") / 1e9))}


def sweep_points(kind, points, start, stop):
    """The frequencies of one ngspice sweep."""
    if kind == "lin":
        return np.linspace(start, stop, points)
    if kind == "dec":
        return np.geomspace(start, stop, round(points * math.log10(stop / start)) + 1)
    raise ErinfError(f"a sweep of kind {kind!r} is neither lin nor dec")


def coarse_grid(sweeps=COARSE):
    """Frequencies of the coarse sweeps, a point that two sweeps share once."""
    return np.unique(np.concatenate([sweep_points(*sweep) for sweep in sweeps]))


def joined(parts):
    """One sorted curve of (f, values) pieces; a repeated frequency keeps its first piece."""
    f, first = np.unique(np.concatenate([part[0] for part in parts]), return_index=True)
    return f, np.concatenate([part[1] for part in parts])[first]


# Input checks

def _matrices(s):
    try:
        s = np.asarray(s, dtype=complex)
    except (TypeError, ValueError):
        raise ErinfError("S-parameters are not complex numbers") from None
    if s.ndim != 3 or s.shape[1:] != (2, 2) or len(s) == 0:
        raise ErinfError(f"S-parameters of shape {s.shape} are not a list of 2 x 2 matrices")
    if not np.all(np.isfinite(s)):
        raise ErinfError("S-parameters hold a value that is not finite")
    return s


def _array(values, name):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ErinfError(f"{name} are not real numbers") from None
    if values.ndim != 1 or len(values) == 0:
        raise ErinfError(f"{name} of shape {values.shape} are not a nonempty list")
    if not np.all(np.isfinite(values)):
        raise ErinfError(f"{name} hold a value that is not finite")
    return values


def _frequencies(f):
    f = _array(f, "frequencies")
    if np.any(f <= 0):
        raise ErinfError(f"frequency {f.min():.6g} Hz is not positive")
    return f


def _curve(f, values):
    f = _frequencies(f)
    values = _array(values, "curve values")
    if len(f) != len(values):
        raise ErinfError(f"{len(f)} frequencies and {len(values)} values do not pair up")
    return f, values


def _transfer(s):
    transfer = np.abs(s[:, 0, 1] * s[:, 1, 0])
    if np.any(transfer == 0):
        at = int(np.argmin(transfer))
        raise ErinfError(f"S12 S21 is 0 at point {at}, so the two-port has no K or mu")
    return transfer


# Stability factors

def delta(s):
    s = _matrices(s)
    return s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]


def rollet_k(s):
    s = _matrices(s)
    transfer = _transfer(s)
    numerator = 1 - np.abs(s[:, 0, 0]) ** 2 - np.abs(s[:, 1, 1]) ** 2 + np.abs(delta(s)) ** 2
    return numerator / (2 * transfer)


def b1(s):
    s = _matrices(s)
    return 1 + np.abs(s[:, 0, 0]) ** 2 - np.abs(s[:, 1, 1]) ** 2 - np.abs(delta(s)) ** 2


def mu(s):
    """Edwards-Sinsky mu, above 1 exactly where the two-port is unconditionally stable."""
    s = _matrices(s)
    transfer = _transfer(s)
    cross = np.abs(s[:, 1, 1] - delta(s) * np.conj(s[:, 0, 0]))
    return (1 - np.abs(s[:, 0, 0]) ** 2) / (cross + transfer)


# Local minima and refinement windows

def _minimum_runs(f, values):
    """First and last index of every run of equal values lower than its neighbours."""
    f, values = _curve(f, values)
    if len(f) < 3:
        raise ErinfError(f"{len(f)} points are too few to find local minima")
    if np.any(np.diff(f) <= 0):
        raise ErinfError("frequencies are not strictly increasing")

    starts = np.concatenate(([0], np.flatnonzero(np.diff(values)) + 1))
    stops = np.concatenate((starts[1:], [len(values)])) - 1
    levels = values[starts]
    runs = []
    for index, (first, last) in enumerate(zip(starts, stops)):
        below_left = index == 0 or levels[index - 1] > levels[index]
        below_right = index == len(starts) - 1 or levels[index + 1] > levels[index]
        if below_left and below_right:
            runs.append((int(first), int(last)))
    return runs


def local_minima(f, values):
    """Indices of the local minima of a sampled curve, a flat run by its first index."""
    return [first for first, _ in _minimum_runs(f, values)]


def refine_windows(f, curves, step=STEP_HZ):
    """(f_start, f_stop, points) around every local minimum of the curves, for `sp lin`."""
    f = _frequencies(f)
    if len(curves) == 0:
        raise ErinfError("no curve to refine")
    if not (math.isfinite(step) and step > 0):
        raise ErinfError(f"refinement step {step} Hz is not positive")

    # One grid point either side, clipped at the ends
    spans = sorted((max(first - 1, 0), min(last + 1, len(f) - 1))
                   for curve in curves for first, last in _minimum_runs(f, curve))

    # Merge overlapping spans
    merged = []
    for low, high in spans:
        if merged and low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])

    return [(float(f[low]), float(f[high]), math.ceil((f[high] - f[low]) / step) + 1)
            for low, high in merged]


# Judgement over all pieces

def least(f, values):
    """(value, frequency) of the least value; of equal values the lower frequency."""
    f, values = _curve(f, values)
    candidates = np.flatnonzero(values == values.min())
    at = candidates[np.argmin(f[candidates])]
    return float(values[at]), float(f[at])


def judge(parts, span=None):
    """Least K, B1 and mu over coarse and refinement sweeps given as (f, S) pieces, every point inside span
    (low, high) in Hz when it is given."""
    if parts is None or len(parts) == 0:
        raise ErinfError("no sweep to judge stability on")

    frequencies, matrices = [], []
    for part in parts:
        try:
            f, s = part
        except (TypeError, ValueError):
            raise ErinfError("a sweep piece is not a pair of frequencies and S-parameters") from None
        f, s = _frequencies(f), _matrices(s)
        if len(f) != len(s):
            raise ErinfError(f"a sweep piece has {len(f)} frequencies but {len(s)} S matrices")
        frequencies.append(f)
        matrices.append(s)

    f, s = joined(list(zip(frequencies, matrices)))
    if span is not None:
        low, high = span
        # a point off the span would be judged against the other bench's rows
        if f[0] < low * (1 - 1e-9) or f[-1] > high * (1 + 1e-9):
            raise ErinfError(f"the sweeps reach {f[0] / 1e9:.6g} to {f[-1] / 1e9:.6g} GHz, outside the judged "
                             f"{low / 1e9:g} to {high / 1e9:g} GHz")

    k_min, k_min_hz = least(f, rollet_k(s))
    b1_min, b1_min_hz = least(f, b1(s))
    mu_min, mu_min_hz = least(f, mu(s))
    return Stability(k_min, k_min_hz, b1_min, b1_min_hz, mu_min, mu_min_hz, len(f))


def misses(found):
    """What the least K and B1, given as {"K": (value, hz), "B1": (value, hz)}, miss of K above 1 and B1 above 0,
    as printable words; empty when both hold."""
    if set(found) != set(UNCONDITIONAL):
        raise ErinfError(f"least values of {', '.join(sorted(found)) or 'nothing'} given, not of K and B1")
    words = []
    for name, limit in UNCONDITIONAL.items():
        value, hz = found[name]
        if not (math.isfinite(value) and math.isfinite(hz)):
            raise ErinfError(f"the least {name} {value} at {hz} Hz is not a number")
        if not value > limit:
            words.append(f"least {name} {value:.4g} at {hz / 1e9:.3f} GHz is not above {limit:g}")
    return words

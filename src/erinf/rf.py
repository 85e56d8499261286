"""Two-port figures shared by the device sweep and the benches."""

import cmath
import math

import numpy as np

from .errors import ErinfError

T0_K = 290.0
KELVIN = 273.15
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


def refer_factor(temp_c):
    """Noise factor (less one) at the circuit temperature, referred to 290 K.

    ngspice takes the port noise at the circuit temperature, so the IEEE noise
    factor is F = 1 + (F_sp - 1) T / 290 K.
    """
    kelvin = temp_c + KELVIN
    if not kelvin > 0:
        raise ErinfError(f"temperature {temp_c} C is below absolute zero")
    return kelvin / T0_K


def refer_nf_db(nf_db, temp_c):
    """A noise figure in dB from ngspice at temp_c, referred to 290 K."""
    if not math.isfinite(nf_db) or nf_db < 0:
        raise ErinfError(f"noise figure {nf_db} dB can't be referred to 290 K")
    excess = 10 ** (nf_db / 10) - 1
    return 10 * math.log10(1 + excess * refer_factor(temp_c))


def factor_db(factor):
    if not factor >= 1:
        raise ErinfError(f"noise factor {factor} is below 1")
    return 10 * math.log10(factor)


def z_from_gamma(gamma, z0=50.0):
    if abs(1 - gamma) == 0:
        raise ErinfError("a reflection coefficient of 1 has no finite impedance")
    return z0 * (1 + gamma) / (1 - gamma)


def slope_db_per_decade(low, high, ratio):
    """Slope of a magnitude between two frequencies a ratio apart."""
    if low <= 0 or high <= 0:
        raise ErinfError(f"magnitudes {low} and {high} have no slope in dB")
    return 20 * math.log10(high / low) / math.log10(ratio)


def mason_u(y11, y12, y21, y22):
    """Mason's unilateral gain from the Y-parameters of a two-port."""
    denominator = 4 * (y11.real * y22.real - y12.real * y21.real)
    if denominator <= 0:
        raise ErinfError("Mason's U is undefined where Re(y11) Re(y22) <= Re(y12) Re(y21)")
    return abs(y21 - y12) ** 2 / denominator


def _check_finite(*values):
    for value in values:
        if not cmath.isfinite(complex(value)):
            raise ErinfError(f"two-port parameter {value} is not finite")


def msg(y12, y21):
    """Maximum stable gain |y21/y12| of a two-port, as a power ratio."""
    _check_finite(y12, y21)
    if y12 == 0 or y21 == 0:
        raise ErinfError(f"the maximum stable gain needs y12 and y21 both nonzero, not {y12} and {y21}")
    return abs(y21 / y12)


def rollet_k(y11, y12, y21, y22):
    """Rollet's stability factor from the Y-parameters of a two-port."""
    _check_finite(y11, y12, y21, y22)
    product = y12 * y21
    if product == 0:
        raise ErinfError(f"Rollet's K is undefined where y12 y21 is 0 (y12 {y12}, y21 {y21})")
    return (2 * y11.real * y22.real - product.real) / abs(product)


def max_gain(y11, y12, y21, y22):
    """MAG where K > 1, otherwise MSG, as a power ratio."""
    k = rollet_k(y11, y12, y21, y22)
    stable = msg(y12, y21)
    if k <= 1:
        return stable
    if y11.real <= 0 or y22.real <= 0:
        raise ErinfError(f"K is {k:.4g} but the port conductances {y11.real:.4g} and {y22.real:.4g} S "
                         "are not positive, so the two-port has no MAG")
    # 1/(K + root) is K - root without the cancellation at large K
    return stable / (k + math.sqrt(k * k - 1))


def power_db(ratio):
    if not (math.isfinite(ratio) and ratio > 0):
        raise ErinfError(f"power ratio {ratio} has no value in dB")
    return 10 * math.log10(ratio)


def _finite(**values):
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ErinfError(f"{name} {value!r} is not a finite number")


def fom(gain_db, bw_ghz, nf_db, pd_mw):
    """Gain x BW / ((NF - 1) x PD) in GHz/mW, with gain and NF in dB, BW in GHz and PD in mW."""
    _finite(gain_db=gain_db, bw_ghz=bw_ghz, nf_db=nf_db, pd_mw=pd_mw)
    if nf_db <= 1:
        raise ErinfError(f"a noise figure of {nf_db} dB leaves NF - 1 at or below 0, so the FOM has no value")
    if bw_ghz <= 0:
        raise ErinfError(f"bandwidth {bw_ghz} GHz is not positive")
    if pd_mw <= 0:
        raise ErinfError(f"power {pd_mw} mW is not positive")
    return gain_db * bw_ghz / ((nf_db - 1) * pd_mw)


def band_3db(f, s21_db):
    """Lower and upper edge of the contiguous band around the peak of S21 where it stays within 3 dB of the peak.

    Each edge is interpolated linearly in dB between the two points that straddle it.
    """
    try:
        f = np.asarray(f, dtype=float)
        s21_db = np.asarray(s21_db, dtype=float)
    except (TypeError, ValueError):
        raise ErinfError("frequencies and S21 must be real numbers") from None
    if f.ndim != 1 or f.shape != s21_db.shape or len(f) < 3:
        raise ErinfError(f"{f.size} frequencies and {s21_db.size} values of S21 are not one curve of 3 or more points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s21_db))):
        raise ErinfError("the S21 curve holds a value that is not finite")
    if np.any(np.diff(f) <= 0):
        raise ErinfError("frequencies are not strictly increasing")

    peak = int(np.argmax(s21_db))
    level = s21_db[peak] - 3.0
    low = peak
    while low > 0 and s21_db[low - 1] >= level:
        low -= 1
    high = peak
    while high < len(f) - 1 and s21_db[high + 1] >= level:
        high += 1
    if low == 0:
        raise ErinfError(f"S21 is still within 3 dB of its peak at the sweep's start, {f[0]:.6g}")
    if high == len(f) - 1:
        raise ErinfError(f"S21 is still within 3 dB of its peak at the sweep's end, {f[-1]:.6g}")

    def crossing(inside, outside):
        share = (s21_db[inside] - level) / (s21_db[inside] - s21_db[outside])
        return float(f[inside] + share * (f[outside] - f[inside]))

    return crossing(low, low - 1), crossing(high, high + 1)


def bandwidth_3db(f, s21_db):
    """Width of the 3 dB band of S21 around its peak, in the unit of f."""
    low, high = band_3db(f, s21_db)
    return high - low

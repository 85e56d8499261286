"""Two-port figures shared by the device sweep and the benches."""

import math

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

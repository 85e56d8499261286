import math

import numpy as np
import pytest
import skrf
from skrf.network import y2s

from erinf import bench, rf
from erinf.errors import ErinfError

from conftest import need

ATTENUATION_DB = 3.0


def pad_deck(temp_c):
    """A matched resistive T pad of 3 dB between two 50 ohm ports."""
    k = 10 ** (ATTENUATION_DB / 20)
    series = 50 * (k - 1) / (k + 1)
    shunt = 2 * 50 * k / (k * k - 1)
    return "\n".join([
        "matched 3 dB pad",
        f".option temp={temp_c}",
        f"R1 p1 m {series:.9g}",
        f"R2 m 0 {shunt:.9g}",
        f"R3 m p2 {series:.9g}",
        "V1 p1 0 dc 0 ac 1 portnum 1 z0 50",
        "V2 p2 0 dc 0 ac 0 portnum 2 z0 50",
        ".control",
        "sp lin 1 60e9 60e9 1",
        "let value = real(NF)",
        'echo "nf = $&value"',
        "let value = real(db(S_2_1))",
        'echo "s21 = $&value"',
        "let value = real(db(S_1_1))",
        'echo "s11 = $&value"',
        ".endc",
        ".end",
        "",
    ])


@pytest.mark.parametrize("temp_c, expected_db", [(100.0, 3.58), (16.85, 3.0)])
def test_pad_noise_figure_is_referred_to_290_k(temp_c, expected_db, tmp_path):
    # IEEE: F = 1 + (L - 1) T / 290 K, so 3.58 dB at 373.15 K and 3.0 dB at 290 K
    need("ngspice")
    figures = bench.run(pad_deck(temp_c), tmp_path, ("nf", "s21", "s11"))
    assert figures["s21"] == pytest.approx(-ATTENUATION_DB, abs=1e-3)
    assert figures["s11"] < -60
    # ngspice takes the port noise at the circuit temperature, so it prints 3.0 dB at both
    assert figures["nf"] == pytest.approx(3.0, abs=0.01)
    assert rf.refer_nf_db(figures["nf"], temp_c) == pytest.approx(expected_db, abs=0.05)


def test_referring_goes_the_right_way():
    assert rf.refer_nf_db(3.0, 100.0) > 3.5
    assert rf.refer_nf_db(3.0, 0.0) < 3.0
    assert rf.refer_nf_db(0.0, 100.0) == 0.0


@pytest.mark.parametrize("bad", [-0.1, math.nan, math.inf])
def test_a_noise_figure_that_cant_be_referred_stops(bad):
    with pytest.raises(ErinfError):
        rf.refer_nf_db(bad, 27.0)


def test_below_absolute_zero_stops():
    with pytest.raises(ErinfError):
        rf.refer_factor(-273.15)


def test_mason_u_of_a_unilateral_two_port():
    # y12 = 0: U = |y21|^2 / (4 g11 g22)
    assert rf.mason_u(0.01 + 0.02j, 0, 0.1 - 0.05j, 0.002 + 0.01j) == pytest.approx(
        abs(0.1 - 0.05j) ** 2 / (4 * 0.01 * 0.002))


def test_mason_u_of_a_passive_two_port_stops():
    with pytest.raises(ErinfError):
        rf.mason_u(0.01, -0.01, -0.01, -0.001)


def test_slope_of_a_single_pole_is_minus_20():
    assert rf.slope_db_per_decade(10.0, 2.5, 4) == pytest.approx(-20.0)
    assert rf.slope_db_per_decade(2.5, 10.0, 4) == pytest.approx(20.0)
    with pytest.raises(ErinfError):
        rf.slope_db_per_decade(0.0, 1.0, 4)


def test_z_from_gamma():
    assert rf.z_from_gamma(0) == 50
    assert rf.z_from_gamma(1 / 3) == pytest.approx(100)
    assert rf.z_from_gamma(-1 / 3) == pytest.approx(25)
    with pytest.raises(ErinfError):
        rf.z_from_gamma(1)


# gains of hand-made two-ports against scikit-rf

POTENTIALLY_UNSTABLE = (2e-3 + 8e-3j, -1e-4 - 6e-4j, 0.08 - 0.03j, 1e-3 + 4e-3j)
LOADED = (1e-2 + 8e-3j, -1e-4 - 6e-4j, 0.08 - 0.03j, 2.6e-3 + 4e-3j)


def reference(y):
    frequency = skrf.Frequency.from_f([60e9], unit="Hz")
    return skrf.Network(frequency=frequency, s=y2s(np.array(y).reshape(1, 2, 2), 50.0), z0=50.0)


def with_k(k):
    """POTENTIALLY_UNSTABLE with y22's conductance set for a given K."""
    y11, y12, y21, y22 = POTENTIALLY_UNSTABLE
    product = y12 * y21
    g22 = (k * abs(product) + product.real) / (2 * y11.real)
    return y11, y12, y21, complex(g22, y22.imag)


@pytest.mark.parametrize("y, k", [(POTENTIALLY_UNSTABLE, 0.577), (LOADED, 1.501),
                                  (with_k(0.999), 0.999), (with_k(1.001), 1.001)])
def test_gains_against_scikit_rf(y, k):
    network = reference(y)
    assert rf.rollet_k(*y) == pytest.approx(k, abs=1e-3)
    assert rf.rollet_k(*y) == pytest.approx(network.stability[0], rel=1e-9)
    assert rf.msg(y[1], y[2]) == pytest.approx(network.max_stable_gain[0], rel=1e-9)
    assert rf.max_gain(*y) == pytest.approx(network.max_gain[0], rel=1e-9)


def test_gains_by_hand():
    # |0.08 - 0.03j| / |-1e-4 - 6e-4j| = 0.0854400 / 6.08276e-4 = 140.463, or 21.476 dB
    y11, y12, y21, y22 = LOADED
    assert rf.msg(y12, y21) == pytest.approx(140.463, rel=1e-5)
    assert rf.power_db(rf.msg(y12, y21)) == pytest.approx(21.476, abs=1e-3)
    assert rf.msg(y21, y12) == pytest.approx(1 / 140.463, rel=1e-5)
    # y12 y21 = -2.6e-5 - 4.5e-5j; K = (2 x 0.01 x 0.0026 + 2.6e-5) / 5.19711e-5 = 1.50083
    assert rf.rollet_k(*LOADED) == pytest.approx(1.50083, rel=1e-5)
    # MAG = MSG (K - sqrt(K^2 - 1)) = 140.463 x 0.381672 = 53.6120
    assert rf.max_gain(*LOADED) == pytest.approx(53.6120, rel=1e-5)
    assert rf.max_gain(*POTENTIALLY_UNSTABLE) == rf.msg(y12, y21)


@pytest.mark.parametrize("y", [
    (1e-2, 0, 0.08, 1e-3),
    (1e-2, -1e-4j, 0, 1e-3),
    (1e-2, complex(math.nan, 0), 0.08, 1e-3),
    (1e-2, -1e-4j, complex(0, math.inf), 1e-3),
    (complex(math.nan, 0), -1e-4j, 0.08, 1e-3),
])
def test_degenerate_two_ports_stop(y):
    with pytest.raises(ErinfError):
        rf.rollet_k(*y)
    with pytest.raises(ErinfError):
        rf.max_gain(*y)


@pytest.mark.parametrize("y12, y21", [(0, 0.08), (-1e-4j, 0), (math.nan, 0.08), (-1e-4j, math.inf)])
def test_degenerate_msg_stops(y12, y21):
    with pytest.raises(ErinfError):
        rf.msg(y12, y21)


def test_mag_of_negative_port_conductances_stops():
    y11, y12, y21, y22 = LOADED
    assert rf.rollet_k(-y11.conjugate(), y12, y21, -y22.conjugate()) > 1
    with pytest.raises(ErinfError, match="no MAG"):
        rf.max_gain(-y11.conjugate(), y12, y21, -y22.conjugate())


@pytest.mark.parametrize("ratio", [0.0, -1.0, math.nan, math.inf])
def test_power_db_of_no_power_stops(ratio):
    with pytest.raises(ErinfError):
        rf.power_db(ratio)

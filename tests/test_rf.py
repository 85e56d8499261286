import math

import pytest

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

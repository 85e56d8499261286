import numpy as np
import pytest

from erinf import stage_model
from erinf.errors import ErinfError


def two_port(s11, s12, s21, s22):
    return stage_model.TwoPort(np.array([[s11, s12], [s21, s22]], dtype=complex), 60e9, 27.0, 2.0, 50j, 10.0, {})


def test_matched_attenuator_gives_its_loss_as_power_gain():
    pad = two_port(0, 0.5, 0.5, 0)
    assert pad.power_gain(50.0) == pytest.approx(0.25)
    assert pad.z_in(50.0) == pytest.approx(50.0)
    assert pad.z_out(50.0) == pytest.approx(50.0)


def test_unilateral_gain_into_a_mismatched_load_by_hand():
    # S12 = 0: Gin = S11, and Gp = |S21|^2 (1 - |GL|^2) / ((1 - |S11|^2) |1 - S22 GL|^2)
    # 100 ohm gives GL = 1/3; S11 = 0.2, S22 = 0.5, S21 = 2: 4 x (8/9) / (0.96 x (5/6)^2) = 5.3333
    amplifier = two_port(0.2, 0, 2, 0.5)
    assert amplifier.power_gain(100.0) == pytest.approx(5.3333, rel=1e-4)
    assert amplifier.input_reflection(100.0) == pytest.approx(0.2)


def test_input_impedance_sees_the_load_through_the_feedback():
    # S12 S21 = 0.1, GL = 1/3, S22 = 0: Gin = 0.1 + 0.1/3 = 0.1333, so Zin = 50 x 1.1333 / 0.8667
    amplifier = two_port(0.1, 0.05, 2, 0)
    assert amplifier.z_in(100.0) == pytest.approx(50 * (1 + 0.4 / 3) / (1 - 0.4 / 3))
    # the ports exchanged read differently
    assert amplifier.z_out(100.0) != pytest.approx(amplifier.z_in(100.0))


def test_input_that_reflects_more_than_it_receives_has_no_gain():
    unstable = two_port(1.2, 0, 2, 0)
    with pytest.raises(ErinfError, match="no power gain"):
        unstable.power_gain(50.0)

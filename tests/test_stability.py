import math

import numpy as np
import pytest

from erinf import stability
from erinf.errors import ErinfError

PLAIN = np.arange(2, 221) * 0.5e9


def two_port(s11, s12, s21, s22):
    return np.array([[[s11, s12], [s21, s22]]], dtype=complex)


def resonant(f, centre_hz, half_width_hz):
    """A two-port whose input reflection peaks at one narrow resonance."""
    # S22 = 0 and S12 S21 = 0.2 give Delta = -0.2 and K = (1.04 - |S11|^2) / 0.4,
    # so K < 1 exactly where |S11| > 0.8
    s = np.zeros((len(f), 2, 2), dtype=complex)
    # The small slope keeps K free of flat runs away from the resonance
    s[:, 0, 0] = 0.3 + 0.05 * f / 110e9 + 0.55 / (1 + ((f - centre_hz) / half_width_hz) ** 2)
    s[:, 0, 1] = 0.1
    s[:, 1, 0] = 2.0
    return s


def refined(centre_hz, half_width_hz):
    coarse = stability.coarse_grid()
    s = resonant(coarse, centre_hz, half_width_hz)
    windows = stability.refine_windows(coarse, [stability.rollet_k(s), stability.b1(s)])
    sweeps = [np.linspace(*window) for window in windows]
    return [(coarse, s)] + [(f, resonant(f, centre_hz, half_width_hz)) for f in sweeps]


def test_coarse_grid():
    f = stability.coarse_grid()
    assert len(f) == 201 + 400
    assert f[0] == 1e9 and f[200] == 10e9 and f[-1] == 110e9
    assert f[1] / f[0] == pytest.approx(10 ** (1 / 200))
    assert np.diff(f[200:]) == pytest.approx(0.25e9)


# |S11| > 0.8 over about 20 MHz, between log points 2.884 and 2.917 GHz, and between 60.0 and 60.25 GHz
@pytest.mark.parametrize("centre_hz, half_width_hz", [(2.9e9, 30e6), (60.1e9, 25e6)])
def test_refinement_finds_a_narrow_dip(centre_hz, half_width_hz):
    result = stability.judge(refined(centre_hz, half_width_hz))
    assert result.k_min < 1
    assert result.k_min_hz == pytest.approx(centre_hz, abs=5e6)

    coarse = stability.coarse_grid()
    assert stability.judge([(coarse, resonant(coarse, centre_hz, half_width_hz))]).k_min > 1
    assert stability.judge([(PLAIN, resonant(PLAIN, centre_hz, half_width_hz))]).k_min > 1


def test_hand_values_tell_the_ports_apart():
    # Delta = 0.5 x 0.2 - 0.02 x 2 = 0.06, the same with the ports exchanged
    # K = (1 - 0.25 - 0.04 + 0.0036) / (2 x 0.04) = 8.92 either way
    # B1 = 1 + 0.25 - 0.04 - 0.0036 = 1.2064, exchanged 1 + 0.04 - 0.25 - 0.0036 = 0.7864
    # mu = 0.75 / (|0.2 - 0.06 x 0.5| + 0.04) = 3.5714, exchanged 0.96 / (|0.5 - 0.06 x 0.2| + 0.04) = 1.8182
    forward = two_port(0.5, 0.02, 2, 0.2)
    exchanged = two_port(0.2, 2, 0.02, 0.5)
    assert stability.delta(forward)[0] == pytest.approx(0.06)
    assert stability.delta(exchanged)[0] == pytest.approx(0.06)
    assert stability.rollet_k(forward)[0] == pytest.approx(8.92)
    assert stability.rollet_k(exchanged)[0] == pytest.approx(8.92)
    assert stability.b1(forward)[0] == pytest.approx(1.2064)
    assert stability.b1(exchanged)[0] == pytest.approx(0.7864)
    assert stability.mu(forward)[0] == pytest.approx(3.5714, abs=1e-4)
    assert stability.mu(exchanged)[0] == pytest.approx(1.8182, abs=1e-4)


def test_attenuator_and_unstable_two_port():
    # Delta = -0.25, K = (1 + 0.0625) / 0.5 = 2.125, B1 = 1 - 0.0625, mu = 1 / 0.25
    pad = two_port(0, 0.5, 0.5, 0)
    assert stability.rollet_k(pad)[0] == pytest.approx(2.125)
    assert stability.b1(pad)[0] == pytest.approx(0.9375)
    assert stability.mu(pad)[0] == pytest.approx(4.0)

    # Delta = -0.01, K = (1 - 1.0201 + 0.0001) / 0.02 = -1, mu = -0.0201 / (0.0101 + 0.01) = -1
    reflecting = two_port(1.01, 0.01, 1, 0)
    assert stability.rollet_k(reflecting)[0] == pytest.approx(-1.0)
    assert stability.mu(reflecting)[0] == pytest.approx(-1.0)


def test_least_takes_the_deeper_dip_in_either_order():
    f = np.array([1e9, 2e9, 3e9, 4e9, 5e9])
    assert stability.least(f, [1.5, 0.9, 1.5, 0.7, 1.5]) == (0.7, 4e9)
    assert stability.least(f, [1.5, 0.7, 1.5, 0.9, 1.5]) == (0.7, 2e9)
    assert stability.least(f, [1.5, 0.8, 1.5, 0.8, 1.5]) == (0.8, 2e9)
    assert stability.least(f[::-1], [1.5, 0.8, 1.5, 0.8, 1.5]) == (0.8, 2e9)


def test_judge_merges_pieces_in_either_order():
    # K falls as |S11| rises, so the 0.7 point at 5 GHz is the least
    low = (np.array([1e9, 3e9]), np.concatenate([two_port(0.5, 0.1, 2, 0), two_port(0.6, 0.1, 2, 0)]))
    high = (np.array([3e9, 5e9]), np.concatenate([two_port(0.6, 0.1, 2, 0), two_port(0.7, 0.1, 2, 0)]))
    for parts in ([low, high], [high, low]):
        result = stability.judge(parts)
        assert result.k_min == pytest.approx((1.04 - 0.49) / 0.4)
        assert result.k_min_hz == 5e9
        assert result.b1_min_hz == 1e9
        assert result.points == 3


def test_a_reflecting_port_reads_unstable_though_k_is_above_1():
    # Delta = 1.1 x 1 + 0.1 x 0.5 = 1.15, K = (1 - 1.21 - 1 + 1.3225) / 0.1 = 1.125,
    # B1 = 1 + 1.21 - 1 - 1.3225 = -0.1125, mu = -0.21 / (|1 - 1.15 x 1.1| + 0.05) = -0.6667
    s = two_port(1.1, 0.1, -0.5, 1.0)
    assert abs(stability.delta(s)[0]) == pytest.approx(1.15)
    assert stability.rollet_k(s)[0] == pytest.approx(1.125)
    assert stability.mu(s)[0] == pytest.approx(-0.6667, abs=1e-4)
    result = stability.judge([(np.array([60e9]), s)])
    assert result.k_min > 1
    assert result.b1_min == pytest.approx(-0.1125)


def dips(first, second):
    """K of (1.04 - |S11|^2) / 0.4 with a dip at 2 GHz and one at 4 GHz, |S11| being first and second there."""
    f = np.arange(1, 6) * 1e9
    return f, np.concatenate([two_port(value, 0.1, 2, 0) for value in (0.3, first, 0.3, second, 0.3)])


@pytest.mark.parametrize("first, second, deeper_hz", [(0.85, 0.9, 4e9), (0.9, 0.85, 2e9)])
def test_judge_takes_the_deeper_of_two_unequal_dips_in_either_order(first, second, deeper_hz):
    # K is (1.04 - 0.7225) / 0.4 = 0.79375 at |S11| = 0.85 and (1.04 - 0.81) / 0.4 = 0.575 at 0.9
    f, s = dips(first, second)
    assert stability.least(f, stability.rollet_k(s)) == (pytest.approx(0.575), deeper_hz)
    low, high = (f[:3], s[:3]), (f[3:], s[3:])
    for parts in ([low, high], [high, low]):
        result = stability.judge(parts)
        assert (result.k_min, result.k_min_hz) == (pytest.approx(0.575), deeper_hz)


def test_local_minima():
    f = np.arange(1, 9) * 1e9
    assert stability.local_minima(f, [3, 1, 2, 2, 1, 1, 3, 0.5]) == [1, 4, 7]
    assert stability.local_minima(f[:3], [1, 2, 3]) == [0]
    assert stability.local_minima(f[:3], [2, 2, 2]) == [0]


def test_windows_merge_and_keep_the_step():
    f = 1e9 + np.arange(10) * 0.25e9
    k = [5, 4, 3, 1, 2, 3, 4, 2, 4, 5]
    b1 = [5, 4, 3, 2, 1, 3, 4, 5, 6, 7]
    windows = stability.refine_windows(f, [k, b1])
    assert [(start, stop) for start, stop, _ in windows] == [(f[2], f[5]), (f[6], f[8])]
    assert all((stop - start) / (points - 1) < 5e6 for start, stop, points in windows)

    # A window of exactly two steps takes 3 points, one hertz more takes 4
    assert stability.refine_windows([1e9, 1.004e9, 1.008e9], [[2, 1, 2]]) == [(1e9, 1.008e9, 3)]
    assert stability.refine_windows([1e9, 1.004e9, 1.008e9 + 1], [[2, 1, 2]])[0][2] == 4


GOOD = two_port(0.5, 0.02, 2, 0.2)


@pytest.mark.parametrize("call", [
    lambda: stability.rollet_k(two_port(math.nan, 0.02, 2, 0.2)),
    lambda: stability.b1(two_port(0.5, 0.02, complex(0, math.inf), 0.2)),
    lambda: stability.rollet_k(two_port(0.5, 0, 2, 0.2)),
    lambda: stability.mu(two_port(0.5, 0.02, 0, 0.2)),
    lambda: stability.delta(np.zeros((3, 2))),
    lambda: stability.local_minima([1e9, 3e9, 2e9], [2, 1, 2]),
    lambda: stability.local_minima([1e9, 2e9, 2e9], [2, 1, 2]),
    lambda: stability.local_minima([1e9, 2e9, 3e9], [2, 1]),
    lambda: stability.local_minima([1e9, 2e9], [2, 1]),
    lambda: stability.local_minima([1e9, 2e9, 3e9], [2, math.nan, 2]),
    lambda: stability.refine_windows([1e9, 2e9, 3e9], []),
    lambda: stability.refine_windows([1e9, 2e9, 3e9], [[2, 1, 2]], step=0),
    lambda: stability.least([1e9, 2e9], [1.0]),
    lambda: stability.least([], []),
    lambda: stability.judge([]),
    lambda: stability.judge([(np.array([]), np.zeros((0, 2, 2)))]),
    lambda: stability.judge([(np.array([1e9, 2e9]), GOOD)]),
    lambda: stability.judge([(np.array([1e9]), two_port(0.5, 0.02, math.nan, 0.2))]),
    lambda: stability.judge([(np.array([1e9]), GOOD, None)]),
    lambda: stability.judge([(np.array([-1e9]), GOOD)]),
])
def test_garbled_input_stops(call):
    with pytest.raises(ErinfError):
        call()


def test_sweep_points_of_each_kind_and_an_unknown_one():
    assert len(stability.sweep_points("dec", 200, 1e9, 10e9)) == 201
    assert list(stability.sweep_points("lin", 3, 1e9, 3e9)) == [1e9, 2e9, 3e9]
    with pytest.raises(ErinfError, match="neither lin nor dec"):
        stability.sweep_points("oct", 10, 1e9, 2e9)


@pytest.mark.parametrize("order", [1, -1])
def test_joined_pieces_keep_the_first_of_a_repeated_frequency(order):
    pieces = [(np.array([2.0, 1.0]), np.array([20.0, 10.0])), (np.array([2.0, 3.0]), np.array([99.0, 30.0]))][::order]
    f, values = stability.joined(pieces)
    assert list(f) == [1.0, 2.0, 3.0]
    assert values[1] == (20.0 if order == 1 else 99.0)


# Above the band

def test_high_grid():
    f = stability.coarse_grid(stability.HIGH)
    assert len(f) == 1561
    assert f[0] == 110e9 and f[-1] == stability.F_HIGH == 500e9
    assert np.diff(f) == pytest.approx(0.25e9)


def exchanged(s):
    """The two-port with its ports exchanged: S11 and S22, S12 and S21 swap places."""
    return s[:, ::-1, ::-1]


def judged(sweeps, span, s_of):
    """The least K, B1 and mu over the coarse sweeps and a window around each of their local minima."""
    coarse = stability.coarse_grid(sweeps)
    s = s_of(coarse)
    windows = stability.refine_windows(coarse, [stability.rollet_k(s), stability.b1(s), stability.mu(s)])
    parts = [(coarse, s)] + [(f, s_of(f)) for f in (np.linspace(*window) for window in windows)]
    return stability.judge(parts, span)


def both(result):
    return {"K": (result.k_min, result.k_min_hz), "B1": (result.b1_min, result.b1_min_hz)}


BAND = (1e9, 110e9)
ABOVE = (110e9, stability.F_HIGH)


@pytest.mark.parametrize("turn", [lambda s: s, exchanged])
def test_a_dip_at_120_ghz_is_found_above_the_band_and_passed_in_it(turn):
    # |S11| peaks at 0.90 at 120 GHz, so K is 0.56 there, and it is 0.35 with K of 2.3 at 110 GHz
    def s_of(f):
        return turn(resonant(f, 120e9, 0.2e9))

    band = judged(stability.COARSE, BAND, s_of)
    assert band.k_min > 1 and stability.misses(both(band)) == []

    above = judged(stability.HIGH, ABOVE, s_of)
    assert above.k_min < 1 and above.k_min_hz == pytest.approx(120e9, abs=5e6)
    assert above.mu_min < 1 and above.mu_min_hz == pytest.approx(120e9, abs=5e6)
    missed = stability.misses(both(above))
    assert len(missed) == 1 and missed[0].startswith(f"least K {above.k_min:.4g} at 1")


def tent(f, peak, centre_hz=120e9, half_hz=2e9):
    """0.3 rising slowly with f, and a tent that reaches peak exactly at centre_hz, a point of the grid."""
    base = 0.3 + 0.05 * f / stability.F_HIGH
    share = np.clip(1 - np.abs(f - centre_hz) / half_hz, 0, None)
    return base + (peak - (0.3 + 0.05 * centre_hz / stability.F_HIGH)) * share


@pytest.mark.parametrize("k, missed", [(0.999, True), (1.001, False)])
def test_k_just_under_1_above_the_band_misses(k, missed):
    # S22 = 0 and S12 S21 = 0.2 give K = (1.04 - |S11|^2) / 0.4
    def s_of(f):
        s = np.zeros((len(f), 2, 2), dtype=complex)
        s[:, 0, 0] = tent(f, math.sqrt(1.04 - 0.4 * k))
        s[:, 0, 1], s[:, 1, 0] = 0.1, 2.0
        return s

    for turn in (lambda s: s, exchanged):
        above = judged(stability.HIGH, ABOVE, lambda f: turn(s_of(f)))
        assert (above.k_min, above.k_min_hz) == (pytest.approx(k, abs=1e-9), 120e9)
        assert bool(stability.misses(both(above))) == missed
        assert judged(stability.COARSE, BAND, lambda f: turn(s_of(f))).k_min > 1


@pytest.mark.parametrize("b1, missed", [(-0.001, True), (0.001, False)])
def test_b1_just_under_0_above_the_band_misses(b1, missed):
    # S11 = 0 and S12 S21 = 0.2 give B1 = 1 - |S22|^2 - 0.04
    def s_of(f):
        s = np.zeros((len(f), 2, 2), dtype=complex)
        s[:, 1, 1] = tent(f, math.sqrt(0.96 - b1))
        s[:, 0, 1], s[:, 1, 0] = 0.1, 2.0
        return s

    above = judged(stability.HIGH, ABOVE, s_of)
    assert (above.b1_min, above.b1_min_hz) == (pytest.approx(b1, abs=1e-9), 120e9)
    assert any(word.startswith("least B1") for word in stability.misses(both(above))) == missed
    assert judged(stability.COARSE, BAND, s_of).b1_min > 0


@pytest.mark.parametrize("least, words", [
    ({"K": (0.9999, 120e9), "B1": (0.1, 130e9)}, ["least K 0.9999 at 120.000 GHz is not above 1"]),
    ({"K": (1.0, 120e9), "B1": (0.1, 130e9)}, ["least K 1 at 120.000 GHz is not above 1"]),
    ({"K": (1.0001, 120e9), "B1": (0.0001, 130e9)}, []),
    ({"K": (3.0, 120e9), "B1": (-0.0001, 130e9)}, ["least B1 -0.0001 at 130.000 GHz is not above 0"]),
    ({"K": (3.0, 120e9), "B1": (0.0, 130e9)}, ["least B1 0 at 130.000 GHz is not above 0"]),
])
def test_misses_just_past_each_limit(least, words):
    assert stability.misses(least) == words


@pytest.mark.parametrize("least", [{"K": (1.5, 120e9)}, {"K": (math.nan, 120e9), "B1": (0.1, 130e9)},
                                   {"K": (1.5, 120e9), "B1": (0.1, math.inf)}, {}])
def test_missing_or_garbled_least_values_fail(least):
    with pytest.raises(ErinfError):
        stability.misses(least)


@pytest.mark.parametrize("f", [np.array([109.75e9, 110e9]), np.array([500e9, 500.25e9])])
def test_a_point_off_the_judged_span_is_refused(f):
    with pytest.raises(ErinfError, match="outside the judged 110 to 500 GHz"):
        stability.judge([(f, np.concatenate([GOOD, GOOD]))], ABOVE)


@pytest.mark.parametrize("first, second, deeper_hz", [(0.85, 0.9, 4e9), (0.9, 0.85, 2e9)])
def test_least_mu_of_two_unequal_dips_in_either_order(first, second, deeper_hz):
    f, s = dips(first, second)
    mu = stability.mu(s)
    result = stability.judge([(f, s)])
    assert (result.mu_min, result.mu_min_hz) == (pytest.approx(mu.min()), deeper_hz)


def test_figures_are_named_by_tag_in_ghz():
    found = stability.Stability(1.5, 120e9, 0.2, 130e9, 1.1, 125e9, 10).figures("_high")
    assert found == {"k_high_min": 1.5, "k_high_min_ghz": 120.0, "b1_high_min": 0.2, "b1_high_min_ghz": 130.0,
                     "mu_high_min": 1.1, "mu_high_min_ghz": 125.0}
    assert set(stability.Stability(1.5, 120e9, 0.2, 130e9, 1.1, 125e9, 10).figures()) == {
        "k_min", "k_min_ghz", "b1_min", "b1_min_ghz", "mu_min", "mu_min_ghz"}

import math

import numpy as np
import pytest
from skrf.network import a2s

from erinf import bench, cascade, ladder, lna_bench, networks, proof, rf, schematic
from erinf.errors import ErinfError

from conftest import ROOT, hand_views, need

DESIGN_DIR = ROOT / "design" / "lna"


# FOM

def test_fom_by_hand_and_with_bandwidth_and_noise_exchanged():
    # 22.99 x 3.9 / (3.43 x 7.6) = 3.4395, exchanged 22.99 x 4.43 / (2.9 x 7.6) = 4.6209
    assert rf.fom(22.99, 3.9, 4.43, 7.6) == pytest.approx(3.44, abs=0.01)
    exchanged = rf.fom(22.99, 4.43, 3.9, 7.6)
    assert exchanged == pytest.approx(4.62, abs=0.01)
    assert exchanged != pytest.approx(3.44, abs=0.01)


def test_fom_just_above_1_db_of_noise_has_a_value():
    assert rf.fom(20.0, 10.0, 1.0 + 1e-9, 8.0) > 0


@pytest.mark.parametrize("gain_db, bw_ghz, nf_db, pd_mw", [
    (22.99, 3.9, 1.0, 7.6),
    (22.99, 3.9, 0.5, 7.6),
    (22.99, 0.0, 4.43, 7.6),
    (22.99, 3.9, 4.43, 0.0),
    (22.99, -3.9, 4.43, 7.6),
    (math.nan, 3.9, 4.43, 7.6),
    (22.99, math.inf, 4.43, 7.6),
    (22.99, 3.9, 4.43, "7.6"),
])
def test_fom_without_a_value_stops(gain_db, bw_ghz, nf_db, pd_mw):
    with pytest.raises(ErinfError):
        rf.fom(gain_db, bw_ghz, nf_db, pd_mw)


# 3 dB bandwidth

def slopes(f):
    """20 dB at 60 GHz, falling 0.8 dB/GHz below and 0.4 dB/GHz above: edges at 56.25 and 67.5 GHz."""
    f = np.asarray(f, dtype=float)
    return np.where(f < 60, 20 - 0.8 * (60 - f), 20 - 0.4 * (f - 60))


def test_bandwidth_of_a_hand_curve():
    f = np.arange(50.0, 71.0)
    assert rf.band_3db(f, slopes(f)) == pytest.approx((56.25, 67.5))
    assert rf.bandwidth_3db(f, slopes(f)) == pytest.approx(11.25)
    assert rf.bandwidth_3db(f * 1e9, slopes(f)) == pytest.approx(11.25e9)


@pytest.mark.parametrize("start, stop", [(56.0, 70.0), (50.0, 68.0)])
def test_an_edge_one_point_inside_the_sweep_is_found(start, stop):
    f = np.arange(start, stop + 1)
    assert rf.bandwidth_3db(f, slopes(f)) == pytest.approx(11.25)


@pytest.mark.parametrize("start, stop, message", [(57.0, 70.0, "start"), (50.0, 67.0, "end")])
def test_an_edge_off_the_sweep_stops(start, stop, message):
    # 17.6 dB at 57 GHz and 17.2 dB at 67 GHz are still within 3 dB of the peak
    f = np.arange(start, stop + 1)
    with pytest.raises(ErinfError, match=message):
        rf.bandwidth_3db(f, slopes(f))


@pytest.mark.parametrize("f, s21_db", [
    ([50, 60, 70], [10, 20, math.nan]),
    ([50, 60, 70], [10, 20]),
    ([50, 70, 60], [10, 20, 10]),
    ([50, 60], [10, 20]),
    ([50, 60, 70], ["low", 20, 10]),
])
def test_a_garbled_curve_stops(f, s21_db):
    with pytest.raises(ErinfError):
        rf.bandwidth_3db(f, s21_db)


# Friis

def test_two_hand_stages_and_the_same_stages_reversed():
    # 10 dB and 3.01 dB, then 20 dB and 6.02 dB: 2 + 3 / 10 = 2.3; reversed 4 + 1 / 100 = 4.01
    first, second = (10.0, 2.0), (100.0, 4.0)
    assert proof.friis([first, second]) == pytest.approx(2.3)
    assert proof.friis([second, first]) == pytest.approx(4.01)
    assert proof.friis([first]) == 2.0


@pytest.mark.parametrize("stages", [
    [],
    [(10.0, 2.0), (0.0, 4.0)],
    [(10.0, 0.99), (100.0, 4.0)],
    [(10.0, 2.0), (100.0, 0.99)],
    [(10.0, 2.0), (-100.0, 1.5), (-10.0, 2.0), (10.0, 0.99)],
    [(-10.0, 2.0), (-5.0, 0.5), (10.0, 0.9)],
    [(10.0, 2.0), (math.nan, 4.0)],
    [(10.0, 2.0), (100.0,)],
])
def test_garbled_stages_stop(stages):
    with pytest.raises(ErinfError):
        proof.friis(stages)


def test_available_gain_and_noise_of_a_series_resistor_from_a_mismatched_source():
    # 50 ohm in series from 50 ohm: Zout 100 ohm and Ga = 50 / 100; at 100 C, F = 1 + (1 / Ga - 1) T / 290 K
    a = networks.series(50.0)
    gain, z_out = proof.available(a, complex(50.0))
    assert (gain, z_out) == (pytest.approx(0.5), pytest.approx(100.0))
    factor = cascade.noise_factor(cascade.passive_noise(a[np.newaxis], 100.0), 50.0)[0]
    assert factor == pytest.approx(1 + (100 + rf.KELVIN) / rf.T0_K)
    # from 25 ohm: Zout 75 ohm, Ga = 25 / 75
    assert proof.available(a, complex(25.0))[0] == pytest.approx(1 / 3)


def test_no_resistance_at_either_port_stops():
    with pytest.raises(ErinfError, match="no exchangeable power"):
        proof.available(networks.series(10.0), complex(0.0, 20.0))
    with pytest.raises(ErinfError, match="no exchangeable gain"):
        proof.available(networks.series(-50.0), complex(50.0))


def test_extended_factor_below_1_only_from_a_negative_source():
    # -10 turns the source negative and +5 keeps it so, so the third stage may be under 1: 2 + 0.5 / 10 + 0.1 / 50;
    # -10 then -5, or -100 then -10, turns it back positive, so there it may not (test_garbled_stages_stop)
    assert proof.friis([(-10.0, 2.0), (5.0, 0.5), (10.0, 0.9)]) == pytest.approx(2.0 + 0.05 + 0.002)


def test_exchangeable_gain_of_a_negative_output_resistance():
    # -60 ohm in series from 50 ohm: Zout -10 ohm and Ge = 50 / -10 = -5; from there 20 ohm more: Zout 10 ohm and
    # Ge = -10 / 10 = -1
    gain, z_out = proof.available(networks.series(-60.0), complex(50.0))
    assert (gain, z_out) == (pytest.approx(-5.0), pytest.approx(-10.0))
    assert proof.available(networks.series(20.0), z_out)[0] == pytest.approx(-1.0)


def test_friis_holds_through_a_negative_output_resistance():
    # a noiseless -60 ohm, then 20 ohm at 27 C and 30 ohm at 100 C: Friis over the exchangeable gains and
    # extended factors gives the whole chain's factor
    pieces = [(networks.series(-60.0)[np.newaxis], np.zeros((1, 2, 2), complex))]
    for ohm, temp_c in ((20.0, 27.0), (30.0, 100.0)):
        a = networks.series(ohm)[np.newaxis]
        pieces.append((a, cascade.passive_noise(a, temp_c)))
    z, stages = complex(50.0), []
    for a, c in pieces:
        gain, z_out = proof.available(a[0], z)
        stages.append((gain, float(cascade.noise_factor(c, z)[0].real)))
        z = z_out
    whole = cascade.noise_factor(cascade.chain(*pieces)[1], 50.0)[0].real
    assert stages[0][0] < 0 and stages[1][1] < 1
    assert proof.friis(stages) == pytest.approx(whole, rel=1e-9)


@pytest.mark.parametrize("offset, passed", [(0.3 - 1e-6, True), (0.3 + 1e-6, False),
                                             (-0.3 + 1e-6, True), (-0.3 - 1e-6, False)])
def test_friis_tolerance(offset, passed):
    assert proof.FriisProof("typ", (), 3.2 + offset, 3.2).passed is passed


def test_a_friis_proof_without_a_figure_stops():
    with pytest.raises(ErinfError):
        proof.FriisProof("typ", (), 3.2, math.nan)


# the cascade against ngspice

SPICE = np.tile(np.array([[0.1, 0.01], [10.0, 0.3]], dtype=complex), (3, 1, 1))
BAND = np.array([59e9, 60e9, 61e9])


def moved(figure, gap_db, at=1):
    s = SPICE.copy()
    row, column = proof.FIGURES[figure]
    s[at, row, column] *= 10 ** (gap_db / 20)
    return s


@pytest.mark.parametrize("figure", list(proof.FIGURES))
@pytest.mark.parametrize("sign", [1, -1])
def test_cascade_tolerance(figure, sign):
    limit = proof.CASCADE_TOLERANCE_DB[figure]
    inside = proof.CascadeProof("typ", BAND, SPICE, moved(figure, sign * (limit - 1e-3)))
    outside = proof.CascadeProof("typ", BAND, SPICE, moved(figure, sign * (limit + 1e-3)))
    assert inside.passed and not outside.passed
    assert outside.differences()[figure] == pytest.approx(sign * (limit + 1e-3))
    # a gap away from 60 GHz is reported, never judged
    away = proof.CascadeProof("typ", BAND, SPICE, moved(figure, 2.0, at=2))
    assert away.passed
    assert away.worst()[figure] == (pytest.approx(2.0), 61e9)


def spoilt(value, at=(2, 1, 0)):
    s = SPICE.copy()
    s[at] = value
    return s


@pytest.mark.parametrize("f, spice, ours", [
    (BAND, SPICE, spoilt(math.nan)),
    (BAND, spoilt(0), SPICE),
    (BAND, SPICE, SPICE[:2]),
    (BAND + 0.5e9, SPICE, SPICE),
])
def test_a_garbled_cascade_proof_stops(f, spice, ours):
    with pytest.raises(ErinfError):
        proof.CascadeProof("typ", f, spice, ours)


# a line and a cap_rfcmim, through the cascade's algebra and in ngspice

PAIR = {"w": 10.0, "length": 200.0, "side": 7.3}
PAIR_BENCH = """line and cap_rfcmim between 50 ohm ports
Vcc vcc 0 0
Xdut rfin rfout vcc 0 lna
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50
.control
* sweeps
.endc
.end
"""


def test_a_line_and_a_cmim_through_the_cascade_follow_ngspice(tmp_path):
    need("ngspice")
    corner = bench.corners()["slow"]
    views = hand_views(tmp_path, f"XTL RFIN N GND tline_TL w={PAIR['w']:g}u length={PAIR['length']:g}u meander=0\n"
                                 f"XC N RFOUT GND cap_rfcmim w={PAIR['side']:g}e-6 l={PAIR['side']:g}e-6 wfeed=2e-6")
    views.lines.write_text(ladder.subcircuit(ladder.build("TL", PAIR["w"], PAIR["length"])))
    deck = tmp_path / "pair.sp"
    deck.write_text(PAIR_BENCH)
    f, spice = proof.simulate_band(tmp_path / "run", bench.header(corner), views, deck, (50e9, 70e9, 5))

    temp_c = float(corner["temp"])
    line = cascade.line_chain(*cascade.line_constants(PAIR["w"], f, temp_c), PAIR["length"])
    cap = np.array([networks.rfcmim_abcd(PAIR["side"], PAIR["side"], 2.0, value, corner["cap"]) for value in f])
    a, _ = cascade.chain((line, cascade.passive_noise(line, temp_c)), (cap, cascade.passive_noise(cap, temp_c)))
    for figure in proof.FIGURES:
        assert proof.db(a2s(a, 50.0), figure) == pytest.approx(proof.db(spice, figure), abs=0.05), figure

    # the capacitor turned round misses ngspice's S22 by 0.3 dB at 66 GHz
    turned = line @ np.array([networks.reverse(matrix) for matrix in cap])
    assert np.max(np.abs(proof.db(a2s(turned, 50.0), "s22_db") - proof.db(spice, "s22_db"))) > 0.2


def test_a_bench_without_its_sweeps_line_stops(tmp_path):
    views = hand_views(tmp_path, "R1 RFIN RFOUT 50")
    deck = tmp_path / "pair.sp"
    deck.write_text(PAIR_BENCH.replace("* sweeps\n", ""))
    with pytest.raises(ErinfError, match="sweeps"):
        proof.simulate_band(tmp_path / "run", bench.header(bench.corners()["typ"]), views, deck)


# both proofs on the committed design

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    need("ngspice")
    need("xschem")
    lvs, sim, lines, _ = schematic.netlist("lna", DESIGN_DIR, tmp_path_factory.mktemp("netlist"))
    return proof.run(("typ",), tmp_path_factory.mktemp("proof"), views=lna_bench.Views(sim, lines, lvs))


def test_the_committed_design_passes_both_proofs_at_typ(typical):
    assert typical.cascade["typ"].passed
    assert typical.friis["typ"].passed
    assert [block.name for block in typical.friis["typ"].blocks] == ["input", "stage 1", "interstage", "stage 2",
                                                                     "output"]
    assert typical.fom["fom"] == pytest.approx(rf.fom(typical.fom["gain_db"], typical.fom["bw_ghz"],
                                                      typical.fom["nf_db"], typical.fom["pd_mw"]))


def test_each_passive_block_has_f_of_its_loss(typical):
    # a passive two-port at T from any source: F = 1 + (1 / Ga - 1) T / 290 K
    kelvin = bench.corners()["typ"]["temp"] + rf.KELVIN
    for block in typical.friis["typ"].blocks:
        if block.name in ("input", "interstage", "output"):
            assert block.factor == pytest.approx(1 + (1 / block.gain - 1) * kelvin / rf.T0_K, rel=1e-6), block.name
        else:
            assert block.gain > 10

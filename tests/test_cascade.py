import math

import numpy as np
import pytest
import skrf

from erinf import cascade, design, lna_bench, networks, rf, schematic, size, stability, stage_model
from erinf.errors import ErinfError

from conftest import ROOT, need

DESIGN_DIR = ROOT / "design" / "lna"
# the cascade against the sp bench: these catch a part counted twice or a stage turned round
AGREEMENT_DB = {"s21_db": 0.2, "nf_db": 0.1, "s11_db": 0.5, "s22_max_db": 0.2}
AGREEMENT_SHARE = {"k_min": 0.05, "b1_min": 0.05}


@pytest.fixture(scope="module")
def devices():
    return design.load(DESIGN_DIR / "lna.toml").devices


@pytest.fixture(scope="module")
def corners(devices, tmp_path_factory):
    need("ngspice")
    return cascade.characterise(devices, tuple(cascade.GOAL), tmp_path_factory.mktemp("corners"), workers=3)


# the refinement

def test_two_runs_with_one_seed_give_the_same_design(devices, corners):
    first, report = cascade.refine(devices, corners, seed=7)
    second, _ = cascade.refine(devices, corners, seed=7)
    assert first == second
    assert report.evaluations <= cascade.EVALUATIONS
    assert report.score_after <= report.score_before


@pytest.mark.parametrize("bound", [2, 30])
def test_evaluations_never_pass_their_bound(devices, corners, monkeypatch, bound):
    calls = []
    score = cascade.score

    def counted(*args):
        calls.append(args)
        return score(*args)

    monkeypatch.setattr(cascade, "score", counted)
    _, report = cascade.refine(devices, corners, bound=bound)
    assert len(calls) == report.evaluations <= bound


def test_a_bound_without_room_for_the_search_stops(devices, corners):
    with pytest.raises(ErinfError, match="leaves none for the search"):
        cascade.refine(devices, corners, bound=1)


def test_stage_sweeps_hold_the_s22_band_around_f():
    assert cascade.sweeps_for(77e9)[-2:] == (("lin", 48, 73.15e9, 84.7e9), ("lin", 1, 77e9, 77e9))
    assert cascade.sweeps_for(60e9)[-2:] == (("lin", 37, 57e9, 66e9), ("lin", 1, 60e9, 60e9))


# the goal

def comfortable(limits):
    """Every figure of the goal ten margins inside its limit."""
    figures = {}
    for corner, wanted in cascade.GOAL.items():
        figures[corner] = {}
        for figure in wanted:
            limit = limits[figure]
            inward = 10 * cascade.MARGIN[figure]
            figures[corner][figure] = limit.value + (inward if limit.bound == "min" else -inward)
    return figures


def test_figures_inside_their_margins_score_nothing():
    limits = cascade.limits()
    assert cascade.score(comfortable(limits), limits) == 0


@pytest.mark.parametrize("corner, figure", [(corner, figure) for corner, wanted in cascade.GOAL.items()
                                            for figure in wanted])
def test_a_figure_just_past_its_limit_scores_worse_than_just_inside(corner, figure):
    limits = cascade.limits()
    limit = limits[figure]
    step = 0.01 * cascade.SCALE[figure]
    inward = step if limit.bound == "min" else -step
    scores = []
    for value in (limit.value - inward, limit.value + inward):
        figures = comfortable(limits)
        figures[corner][figure] = value
        scores.append(cascade.score(figures, limits))
    past, inside = scores
    assert past > inside > 0


def test_limits_without_the_s22_row_stop(tmp_path):
    text = (ROOT / "signoff" / "lna.limits.toml").read_text()
    path = tmp_path / "limits.toml"
    path.write_text(text.replace('figure = "sp.s22_max_db"', 'figure = "sp.s22_db"'))
    with pytest.raises(ErinfError, match=r"limits no sp\.s22_max_db"):
        cascade.limits(path)


# stage sweeps

def sweep_text(rows=((1e9, 0.0), (2e9, 0.0))):
    """A wrdata file of two points whose NF agrees with its NFmin, Sopt and Rn; rows are (f, imaginary Rn)."""
    names = ["frequency"] + [name for vector in stage_model.SWEEP_VECTORS for name in (vector, vector)]
    lines = [" ".join(names)]
    for f, rn_imag in rows:
        sopt = complex(0.2, 0.1)
        y_opt = (1 - sopt) / (1 + sopt) / 50
        nf = 10 * math.log10(10 ** 0.2 + 30 * 50 * abs(1 / 50 - y_opt) ** 2)
        values = [f, 0.1, -0.2, 0.01, 0.0, 2.0, 1.0, 0.5, -0.1, nf, 0, 2.0, 0, sopt.real, sopt.imag, 30.0, rn_imag]
        lines.append(" ".join(f"{value:.8e}" for value in values))
    return "\n".join(lines) + "\n"


def test_a_sweep_file_reads_back(tmp_path):
    path = tmp_path / "sweep0.txt"
    path.write_text(sweep_text())
    f, values = stage_model.read_sweep(path, stability.sweep_points("lin", 2, 1e9, 2e9))
    stage_model.sweep_noise_check(path, values)
    assert list(f) == [1e9, 2e9]
    assert values["S_2_1"][0] == 2 + 1j


@pytest.mark.parametrize("garble, message", [
    (lambda text: None, "was not written"),
    (lambda text: text.replace("NF NF NFmin NFmin", "NFmin NFmin NF NF"), "columns are"),
    (lambda text: text.replace("3.00000000e+01", "thirty", 1), "not numbers"),
    (lambda text: text.replace("3.00000000e+01", "nan", 1), "not finite"),
    (lambda text: text.rsplit("\n", 2)[0] + "\n", "not the 2 asked for"),
    (lambda text: text.rsplit(" ", 1)[0] + "\n", "line 3 holds 16 values, not 17"),
    (lambda text: sweep_text(((1e9, 0.0), (2e9, 1.0))), "Rn has an imaginary part"),
])
def test_a_missing_or_garbled_sweep_file_stops(tmp_path, garble, message):
    path = tmp_path / "sweep0.txt"
    text = garble(sweep_text())
    if text is not None:
        path.write_text(text)
    with pytest.raises(ErinfError, match=message):
        stage_model.read_sweep(path, stability.sweep_points("lin", 2, 1e9, 2e9))


def test_nf_that_disagrees_with_the_noise_parameters_stops(tmp_path):
    path = tmp_path / "sweep0.txt"
    path.write_text(sweep_text())
    _, values = stage_model.read_sweep(path, stability.sweep_points("lin", 2, 1e9, 2e9))
    values["NF"] = values["NF"] + 0.5
    with pytest.raises(ErinfError, match="off what NFmin, Sopt and Rn give"):
        stage_model.sweep_noise_check(path, values)


# noise of the chain

def test_matched_pad_at_100_c_has_its_loss_times_t_over_t0_as_excess_noise():
    # a 3 dB T pad in 50 ohm: F = 1 + (L - 1) T / 290 K
    loss = 2.0
    root = math.sqrt(loss)
    arm, leg = 50 * (root - 1) / (root + 1), 50 * 2 * root / (loss - 1)
    pad = (networks.series(arm) @ networks.shunt(1 / leg) @ networks.series(arm))[np.newaxis]
    factor = cascade.noise_factor(cascade.passive_noise(pad, 100.0))[0]
    assert factor == pytest.approx(1 + (loss - 1) * (100 + rf.KELVIN) / rf.T0_K, rel=1e-9)


def test_chain_noise_agrees_with_scikit_rf_cascade():
    frequency = skrf.Frequency.from_f([60e9], unit="hz")
    amplifier = skrf.Network(frequency=frequency, s=[[[0.3, 0.05], [3.0, 0.4]]], z0=50)
    amplifier.set_noise_a(frequency, nfmin_db=2.0, gamma_opt=0.3 + 0.2j, rn=20.0)
    line = networks.line(10.0, 300.0, 60e9, 100.0)
    passive = skrf.Network(frequency=frequency, s=networks.to_s(line)[np.newaxis], z0=50)
    line = line[np.newaxis]
    passive.noise, passive.noise_freq = cascade.passive_noise(line, 100.0), frequency
    _, noise = cascade.chain((line, passive.noise), (amplifier.a, amplifier.noise))
    assert noise == pytest.approx((passive ** amplifier).noise, rel=1e-9)


# against ngspice

@pytest.fixture(scope="module")
def views(tmp_path_factory):
    need("xschem")
    lvs, sim, lines, _ = schematic.netlist("lna", DESIGN_DIR, tmp_path_factory.mktemp("netlist"))
    return lna_bench.Views(sim, lines, lvs)


@pytest.mark.xfail(strict=True, reason="listed miss: on the resized design the cascade reads S21 of 16.83 dB at slow "
                   "against the sp bench's 16.56 dB (0.2 dB allowed), and its least K, 43.2 at 110 GHz, against the "
                   "bench's 119.0 at 57.0 GHz; at 110 GHz the two were 11% apart on the design of 6ce972e as well")
def test_cascade_follows_the_sp_bench_at_the_slow_corner(devices, corners, views, tmp_path):
    slow = corners["slow"]
    header = size.own_header(slow.corner, slow.corner["vdd"])
    spice = lna_bench.sp_figures(tmp_path, header, views, float(slow.corner["temp"]),
                                 DESIGN_DIR / "benches" / "lna_sp.sp")
    model = cascade.Model(devices, slow)
    lengths = cascade.lengths_of(devices)
    ours = model.figures(lengths)
    for figure, tolerance in AGREEMENT_DB.items():
        assert ours[figure] == pytest.approx(spice[figure], abs=tolerance), figure
    for figure, share in AGREEMENT_SHARE.items():
        assert ours[figure] == pytest.approx(spice[figure], rel=share), figure
    # scikit-rf's Boltzmann constant is an older one
    network = model.network(lengths)
    assert 10 * math.log10(network.nf(50.0)[model.at_f]) == pytest.approx(ours["nf_db"], abs=1e-4)

import cmath
import math
import tomllib

import numpy as np
import pytest

from erinf import ladder, tline
from erinf.errors import ErinfError

from conftest import ROOT, need

SWEEP_HZ = np.linspace(1e9, 110e9, 110)


@pytest.fixture(scope="module")
def tlc():
    return ladder.build("TLC", 10.0, 300.0, meander=True)


@pytest.fixture(scope="module")
def simulated(tlc, tmp_path_factory):
    need("ngspice")
    return ladder.simulate(tlc, SWEEP_HZ, tmp_path_factory.mktemp("ladder"))


def within(gaps, db=0.1, degrees=2.0):
    """S21 and S12 within db and degrees, and S11 and S22 no further off than that on a full reflection."""
    reflection = abs(1 - 10 ** (-db / 20) * complex(math.cos(math.radians(degrees)),
                                                     math.sin(math.radians(degrees))))
    return (max(gaps["s21_db"], gaps["s12_db"]) <= db and max(gaps["s21_deg"], gaps["s12_deg"]) <= degrees
            and max(gaps["s11"], gaps["s22"]) <= reflection)


def test_ladder_in_ngspice_follows_the_exact_line(simulated):
    gaps = ladder.difference(simulated, ladder.exact(10.0, 300.0, SWEEP_HZ))
    assert within(gaps), gaps


def test_reflection_in_db_follows_the_exact_line(simulated):
    exact = ladder.exact(10.0, 300.0, SWEEP_HZ)
    for row in (0, 1):
        gap_db = np.abs(simulated.s_db[:, row, row] - exact.s_db[:, row, row])
        gap_deg = np.abs(np.degrees(np.angle(simulated.s[:, row, row] / exact.s[:, row, row])))
        assert gap_db.max() <= 0.1 and gap_deg.max() <= 2.0


def test_ngspice_runs_the_ladder_as_python_evaluates_it(simulated, tlc):
    gaps = ladder.difference(simulated, ladder.network(ladder.ladder_abcd(tlc, SWEEP_HZ), SWEEP_HZ))
    assert within(gaps, db=1e-4, degrees=1e-3), gaps


@pytest.mark.parametrize("sections", [1, 2])
def test_too_few_sections_fail_the_same_comparison(sections):
    short = ladder.build("TLC", 10.0, 300.0, sections=sections)
    gaps = ladder.difference(ladder.network(ladder.ladder_abcd(short, SWEEP_HZ), SWEEP_HZ),
                             ladder.exact(10.0, 300.0, SWEEP_HZ))
    assert not within(gaps), gaps


@pytest.mark.parametrize("length_um", [100.0, 300.0])
def test_sections_are_no_longer_than_a_twentieth_wavelength(length_um):
    built = ladder.build("TL", 10.0, length_um)
    wavelength = tline.C0 / (110e9 * math.sqrt(tline.figures(10e-6, 110e9).eps_phase))
    assert built.length / built.sections <= wavelength / 20


@pytest.mark.parametrize("temp_c", [27.0, 100.0])
@pytest.mark.parametrize("f", [0.0, 1e9, 10e9, 60e9, 110e9])
def test_section_resistance_follows_the_model(tlc, f, temp_c):
    model = tline.series_impedance(tlc.w, f, temp_c).real
    assert tlc.series.impedance(f, temp_c).real == pytest.approx(model, rel=0.10)


def test_subcircuit_carries_the_geometry_and_ground(tlc):
    text = ladder.subcircuit(tlc)
    assert ".subckt tline_TLC a b gnd w=10u length=300u meander=1" in text
    shunts = [line for line in text.splitlines() if line.startswith("RD")]
    assert len(shunts) == tlc.sections + 1 and all(line.split()[2] == "gnd" for line in shunts)
    assert " m=" not in text


def test_dc_resistance_of_the_written_ladder(tlc):
    r0 = sum(float(line.split()[3]) for line in ladder.subcircuit(tlc).splitlines() if line.startswith("R")
             and not line.startswith(("RD", "RP")))
    assert r0 == pytest.approx(tline.series_impedance(10e-6, 0).real * 300e-6, rel=1e-5)


def test_zero_length_is_refused():
    with pytest.raises(ErinfError, match="length of 0"):
        ladder.build("TL", 10.0, 0.0)


def test_garbled_sp_file_fails(tmp_path):
    path = tmp_path / "sp.txt"
    path.write_text("1e9 0.1 0.2\n")
    with pytest.raises(ErinfError, match="shape"):
        ladder.read_sp(path, SWEEP_HZ, tmp_path)


# Ladders cut for the stability bench above the band

HIGH_SWEEP_HZ = np.linspace(1e9, 500e9, 200)


@pytest.fixture(scope="module")
def high():
    return ladder.build("TLC", 10.0, 300.0, meander=True, top=500e9)


@pytest.mark.parametrize("temp_c", [27.0, 100.0])
@pytest.mark.parametrize("f", [0.0, 1e9, 60e9, 110e9, 250e9, 400e9, 500e9])
def test_high_section_resistance_follows_the_model_to_the_top(high, f, temp_c):
    model = tline.series_impedance(high.w, f, temp_c).real
    assert high.series.impedance(f, temp_c).real == pytest.approx(model, rel=0.10)


@pytest.mark.parametrize("length_um", [59.2, 300.0])
def test_high_sections_are_no_longer_than_a_twentieth_wavelength_at_the_top(length_um):
    built = ladder.build("TL", 10.0, length_um, top=500e9)
    wavelength = tline.C0 / (500e9 * math.sqrt(tline.figures(10e-6, 500e9).eps_phase))
    assert built.length / built.sections <= wavelength / 20
    # the ladder cut for 110 GHz is not
    assert ladder.build("TL", 10.0, length_um).length / ladder.build("TL", 10.0, length_um).sections > wavelength / 20


def test_default_top_is_the_ladder_of_every_other_bench(tlc):
    assert ladder.subcircuit(ladder.build("TLC", 10.0, 300.0, meander=True, top=110e9)) == ladder.subcircuit(tlc)


def test_ngspice_runs_the_high_ladder_as_python_evaluates_it(high, tmp_path):
    need("ngspice")
    simulated = ladder.simulate(high, HIGH_SWEEP_HZ, tmp_path)
    gaps = ladder.difference(simulated, ladder.network(ladder.ladder_abcd(high, HIGH_SWEEP_HZ), HIGH_SWEEP_HZ))
    assert within(gaps, db=1e-4, degrees=1e-3), gaps


@pytest.mark.parametrize("top", [0.0, -1e9, 1e7, math.nan])
def test_top_at_or_below_10_mhz_is_refused(top):
    with pytest.raises(ErinfError, match="is not above 10 MHz"):
        ladder.build("TL", 10.0, 100.0, top=top)


# IHP's measured line, as the simulation view carries it

def measured_line():
    with open(ROOT / "tests" / "cases" / "tline" / "ihp_line.toml", "rb") as handle:
        return tomllib.load(handle)


def simulated_line(w, f):
    """Z0, the permittivity from the phase constant and the loss in dB/mm of the fitted series network's line."""
    figures = tline.figures(w, f)
    omega = 2 * math.pi * f
    z = ladder.series_impedance(w, f) + 1j * omega * figures.l
    y = figures.g + 1j * omega * figures.c
    gamma = cmath.sqrt(z * y)
    return cmath.sqrt(z / y).real, (gamma.imag * tline.C0 / omega) ** 2, gamma.real * 20 / math.log(10) / 1e3


def test_simulated_line_meets_ihp_measured_line_at_60_ghz():
    line = measured_line()
    z0, eps, _ = simulated_line(line["w_um"] * 1e-6, line["f_hz"])
    assert z0 == pytest.approx(line["z0_ohm"], rel=0.03)
    assert eps == pytest.approx(line["eps_eff"], rel=0.03)


@pytest.mark.parametrize("index", [0, 1, 2])
def test_simulated_loss_meets_ihp_measured_line(index):
    line = measured_line()
    point = line["loss"][index]
    _, _, loss = simulated_line(line["w_um"] * 1e-6, point["f_hz"])
    for key in ("from_gamma_db_per_mm", "insertion_db_per_mm"):
        assert loss == pytest.approx(point[key], rel=0.15), (point["f_hz"], key, loss)

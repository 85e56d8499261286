import dataclasses
import math
import shutil

import numpy as np
import pytest
import skrf
from skrf.media import DefinedGammaZ0

from erinf import kit, ladder, networks, tline
from erinf.errors import ErinfError

F = 60e9
OMEGA = 2 * math.pi * F
W_UM = 10.0


# T-section
def hand_case():
    """50 ohm in parallel with 21 fF, x1 of 0.3 pF, into 50 - j30 ohm."""
    z_source = 1 / (1 / 50 + 1j * OMEGA * 21e-15)
    return z_source, 50 - 30j, -1 / (OMEGA * 0.3e-12)


def test_t_section_matches_the_hand_calculation():
    # Ys = 0.02 + j0.00792 S, so Zs = 43.23 - j17.11 ohm
    # x1 = -1/(omega 0.3 pF) = -8.84 ohm, so Za = 43.23 - j25.95 ohm and Ya = 0.01700 + j0.01021 S
    # (Ba + b)^2 = 0.01700/50 - 0.01700^2 = 5.094e-5, so Ba + b = +-7.137e-3 S
    # b = -0.01021 + 0.007137 = -3.072e-3 S, 1/Y = 50 - j20.99 ohm, x2 = 30 + 20.99 = 50.99 ohm
    z_source, z_load, x1 = hand_case()
    sections = networks.t_section(z_source, z_load, x1)
    assert len(sections) == 2
    for section in sections:
        assert abs(networks.looking_back(z_source, section) - z_load.conjugate()) <= 0.01 * abs(z_load)
        assert abs(networks.input_impedance(section, z_load) - z_source.conjugate()) <= 0.01 * abs(z_source)
    first = sections[0]
    assert first.b == pytest.approx(-3.072e-3, rel=0.01)
    assert first.x2 == pytest.approx(50.99, rel=0.01)


def test_t_section_at_the_limit_has_one_solution():
    sections = networks.t_section(50.0, 50 - 30j, 0.0)
    assert len(sections) == 1
    assert sections[0].b == pytest.approx(0.0, abs=1e-9)
    assert sections[0].x2 == pytest.approx(30.0)


def test_t_section_just_inside_the_limit_solves():
    assert len(networks.t_section(50.0, 49.95, 0.0)) == 2


@pytest.mark.parametrize("z_source, z_load, x1, message", [
    (50.0, 50.05, 0.0, "exceeds 1/R_load"),
    (50.0, 0.0, 0.0, "load impedance"),
    (0.0, 50.0, 50.0, "source impedance"),
    (-1 + 5j, 50.0, 50.0, "source impedance"),
    (50.0, float("nan"), 0.0, "not a finite number"),
    (50.0, "50", 0.0, "not a finite number"),
    (50.0, 50.0, 1j, "not a finite real number"),
])
def test_t_section_without_a_solution_fails(z_source, z_load, x1, message):
    with pytest.raises(ErinfError, match=message):
        networks.t_section(z_source, z_load, x1)


def test_t_section_near_zero_resistances_solves():
    assert networks.t_section(50.0, 1e-3, 0.0)
    assert networks.t_section(1e-3, 50.0, 50.0)


# ABCD
def test_lossless_line_into_its_z0_shows_z0(monkeypatch):
    plain, series = tline.figures, ladder.series_impedance
    monkeypatch.setattr(tline, "figures", lambda *args: dataclasses.replace(plain(*args), r=0.0, g=0.0))
    monkeypatch.setattr(ladder, "series_impedance", lambda *args: 1j * series(*args).imag)
    z0, _ = networks.lossless(W_UM, F)
    for length_um in (100.0, 300.0, 700.0):
        assert networks.impedance_through(networks.line(W_UM, length_um, F), z0) == pytest.approx(z0)


def test_line_follows_scikit_rf():
    length_um = 300.0
    s21 = networks.to_s(networks.line(W_UM, length_um, F))[1, 0]
    assert s21 == pytest.approx(ladder.exact(W_UM, length_um, F).s[0, 1, 0], rel=0.005)

    figures = tline.figures(W_UM * 1e-6, F)
    z = figures.r + 1j * OMEGA * (figures.l + figures.l_int)
    y = figures.g + 1j * OMEGA * figures.c
    media = DefinedGammaZ0(skrf.Frequency.from_f([F], unit="Hz"), z0_port=50, z0=np.sqrt(z / y),
                           gamma=np.sqrt(z * y))
    assert s21 == pytest.approx(media.line(length_um * 1e-6, "m").s[0, 1, 0], rel=0.005)


def test_quarter_wave_stub_is_open():
    z0, _ = networks.lossless(W_UM, F)
    quarter_um = math.pi / 2 / tline.figures(W_UM * 1e-6, F).beta * 1e6
    assert abs(networks.shorted_stub_admittance(W_UM, quarter_um, F).imag) < 0.01 / z0
    assert networks.stub_length(0.0, W_UM, F) == pytest.approx(quarter_um, rel=0.01)


@pytest.mark.parametrize("b", [
    pytest.param(-0.01, marks=pytest.mark.xfail(
        strict=True, reason="stub_length solves the lossless line; with the metals' roughness in R' the 436 um "
                            "stub gives -0.009899 S, 1.01% short of -0.01 S")),
    0.01,
])
def test_stub_length_gives_its_susceptance(b):
    length_um = networks.stub_length(b, W_UM, F)
    quarter_um = networks.stub_length(0.0, W_UM, F)
    assert (length_um < quarter_um) == (b < 0)
    assert networks.shorted_stub_admittance(W_UM, length_um, F).imag == pytest.approx(b, rel=0.01)


def test_series_line_gives_its_reactance():
    length_um = networks.series_line_length(30.0, W_UM, F)
    assert networks.line(W_UM, length_um, F)[0, 1].imag == pytest.approx(30.0, rel=0.01)


def test_series_line_just_below_z0_works():
    z0, _ = networks.lossless(W_UM, F)
    assert networks.series_line_length(0.999 * z0, W_UM, F) > 0


@pytest.mark.parametrize("share", [1.0, 1.001, 0.0, -0.1])
def test_series_line_outside_zero_to_z0_fails(share):
    z0, _ = networks.lossless(W_UM, F)
    with pytest.raises(ErinfError, match="outside 0 to Z0"):
        networks.series_line_length(share * z0, W_UM, F)


@pytest.mark.parametrize("length_um, f", [(0.0, F), (100.0, 0.0), (float("nan"), F)])
def test_line_without_length_or_frequency_fails(length_um, f):
    with pytest.raises(ErinfError):
        networks.line(W_UM, length_um, f)


# cap_cmim
def test_cmim_of_14_um_holds_0p3_pf():
    # 196 um2 x 1.5 fF/um2 + 56 um x 0.04 fF/um = 294 + 2.24 = 296.24 fF
    per_area, per_edge = networks.cmim_densities("typ")
    c = networks.cmim_capacitance(14.0, 14.0)
    assert c == pytest.approx(196 * per_area + 56 * per_edge)
    assert c == pytest.approx(0.3e-12, rel=0.02)
    assert networks.cmim_side(c) == 14.0
    assert networks.cmim_side(1.001 * c) == 14.1


def test_cmim_corners_are_ordered():
    values = [networks.cmim_capacitance(14.0, 14.0, corner) for corner in ("bcs", "typ", "wcs")]
    assert values == sorted(values) and len(set(values)) == 3


@pytest.mark.parametrize("end, step, fits", [
    (0, 0.0, True), (0, -networks.DRAW_GRID_UM, False), (1, 0.0, True), (1, 0.01, False),
])
def test_cmim_side_keeps_to_the_kit_range(end, step, fits):
    side_um = networks.cmim_range()[end]
    c = networks.cmim_capacitance(side_um + step, side_um + step)
    if fits:
        assert networks.cmim_side(c) == side_um
    else:
        with pytest.raises(ErinfError, match="outside the kit's"):
            networks.cmim_side(c)


@pytest.mark.parametrize("c_farad, grid_um", [(0.0, networks.DRAW_GRID_UM), (0.3e-12, 0.0), (None, 0.1)])
def test_cmim_side_of_nothing_fails(c_farad, grid_um):
    with pytest.raises(ErinfError):
        networks.cmim_side(c_farad, grid_um)


@pytest.mark.parametrize("corner, message", [("nokit", "no section .lib cap_nokit"), ("", "not a name"),
                                             (None, "not a name")])
def test_cmim_corner_the_kit_lacks_fails(corner, message):
    with pytest.raises(ErinfError, match=message):
        networks.cmim_capacitance(14.0, 14.0, corner)


def fake_models(tmp_path, monkeypatch, name, old, new):
    """A PDK_ROOT whose capacitor models are the kit's, with old replaced by new in the named file."""
    models = tmp_path / kit.KIT / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    for file in (networks.CORNERS_FILE, networks.MODELS_FILE):
        shutil.copy(kit.ngspice_models() / file, models / file)
    text = (models / name).read_text(encoding="latin-1")
    assert old in text
    (models / name).write_text(text.replace(old, new, 1), encoding="latin-1")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


@pytest.mark.parametrize("name, old, new, message", [
    (networks.MODELS_FILE, "CJSW=", "CJSWX=", "has no CJSW"),
    (networks.MODELS_FILE, ".model cmim_core", ".model cmim_plate", "no .model cmim_core"),
    (networks.CORNERS_FILE, ".param cap_carea", ".param cap_cfringe", "cap_carea is not set in section cap_typ"),
    (networks.CORNERS_FILE, "cap_carea = 1.5E-15", "cap_carea = 1,5E-15", "can't read '1,5E-15'"),
    (networks.MODELS_FILE, "range for w and l", "range for w", "states no range"),
])
def test_missing_or_garbled_cmim_figure_fails(tmp_path, monkeypatch, name, old, new, message):
    fake_models(tmp_path, monkeypatch, name, old, new)
    with pytest.raises(ErinfError, match=message):
        networks.cmim_side(0.3e-12)


def test_cmim_range_reads_in_either_order(tmp_path, monkeypatch):
    least, greatest = networks.cmim_range()
    old = f"{least:g}um to {greatest:g}um"
    fake_models(tmp_path, monkeypatch, networks.MODELS_FILE, old, f"{greatest:g}um to {least:g}um")
    assert networks.cmim_range() == (least, greatest)



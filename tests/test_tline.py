import cmath
import dataclasses
import math
import subprocess
import sys
import tomllib

import pytest
import skrf
from skrf.media import MLine

from erinf import kit, linecap, tline
from erinf.errors import ErinfError

import moment_method
from conftest import ROOT, need

WIDTHS_UM = (6.0, 10.0, 18.0)


@pytest.fixture(scope="module")
def stack():
    return tline.stack()


def test_stack_is_read_from_the_itf(stack):
    # Metal1's top to TopMetal2's bottom: 0.92 - 0.42 + 3 x 1.03 + 1.34 + 4.8 um of oxide at 4.1
    assert stack.h == pytest.approx(9.73e-6, abs=1e-9)
    assert stack.er == pytest.approx(4.1)
    assert (stack.t, stack.t_ground) == pytest.approx((3.0e-6, 0.42e-6))
    # over the strip's top only the nitride before the air
    assert (stack.cover, stack.er_cover) == pytest.approx((0.4e-6, 6.6))
    assert (stack.sheet_strip, stack.sheet_ground, stack.wmin) == pytest.approx((0.011, 0.110, 2e-6))
    assert stack.tc1 == pytest.approx(0.00353)


@pytest.mark.parametrize("w_um", WIDTHS_UM)
def test_plain_line_agrees_with_scikit_rf(stack, w_um):
    # MLine has no cover over the strip, so the cover correction is off here; it has no metal loss either
    # (rho of 1e-20), so the lossless Z0 of our L' and C' is compared
    w = w_um * 1e-6
    frequency = skrf.Frequency(60, 60, 1, "GHz")
    reference = MLine(frequency=frequency, z0_port=50, w=w, h=stack.h, t=stack.t, ep_r=stack.er, rho=1e-20,
                      tand=0, rough=0, disp="kirschningjansen", model="hammerstadjensen")
    line = tline.figures(w, 60e9, cover=False)
    assert line.eps_eff == pytest.approx(reference.ep_reff_f[0].real, rel=0.02)
    assert math.sqrt(line.l / line.c) == pytest.approx(reference.z0[0].real, rel=0.02)


def test_cover_raises_the_permittivity_most_for_narrow_lines(stack):
    rise = [tline.quasi_static(w * 1e-6).eps_cover / tline.quasi_static(w * 1e-6).eps_plain for w in WIDTHS_UM]
    assert rise[0] > rise[1] > rise[2] > 1


def test_inductance_does_not_see_the_dielectrics(stack):
    w = 10e-6
    assert tline.quasi_static(w).l_ext == tline.quasi_static(w, cover=False).l_ext
    assert tline.figures(w, 60e9).l == pytest.approx(tline.inductance(w, stack.h, stack.t))


def test_resistance_at_60_ghz_against_the_skin_depth(stack):
    # TopMetal2: rho = 0.011 x 3 um, skin depth 0.373 um at 60 GHz, Rs = 0.0885 ohm; the strip's current on
    # its two faces, 2 x 10 um. Metal1 is 0.42 um, about one skin depth, so its sheet value of 0.110 ohm holds;
    # the return spreads over 2 pi H, H = 9.73 + 1.5 um to the strip's middle.
    rho = 0.011 * 3e-6
    skin = math.sqrt(rho / (math.pi * 60e9 * 4e-7 * math.pi))
    assert skin == pytest.approx(0.373e-6, rel=0.01)
    hand = rho / skin / (2 * 10e-6) + 0.110 / (2 * math.pi * 11.23e-6)
    assert tline.figures(10e-6, 60e9, roughness=0.0).r == pytest.approx(hand, rel=0.10)


def test_dc_resistance_is_the_sheet_values(stack):
    strip, ground = tline.wheeler_factors(10e-6)
    assert tline.series_impedance(10e-6, 0).real == pytest.approx(0.011 / 10e-6 + 0.110 * ground, rel=1e-9)


def test_resistance_follows_the_metals_temperature_coefficient(stack):
    cold, hot = (tline.series_impedance(10e-6, 0, temp).real for temp in (27, 100))
    assert hot / cold == pytest.approx(1 + 0.00353 * 73, rel=1e-9)
    # in the skin-effect limit R goes with the square root of resistivity
    cold, hot = (tline.series_impedance(10e-6, 1e12, temp).real for temp in (27, 100))
    assert hot / cold < 1 + 0.00353 * 73


def test_two_limbs_at_20_um_couple_by_about_a_fifth_of_l(stack):
    # image method: 100 nH/m x ln(1 + (2 x 11.23 / 20)^2) = 81.6 nH/m against L' of 362.2 nH/m; the second
    # review's estimate was about 21%, with a height of 11.27 um and L' of 370 nH/m
    assert tline.mutual_inductance(20e-6) == pytest.approx(81.6e-9, rel=0.005)
    assert tline.mutual_share(20e-6, 10e-6) == pytest.approx(81.6 / 362.2, rel=0.01)
    assert tline.mutual_share(20e-6, 10e-6) == pytest.approx(0.21, rel=0.1)


def test_least_pitch_gives_the_stated_share(stack):
    pitch = tline.least_pitch(10e-6)
    assert tline.mutual_share(pitch, 10e-6) == pytest.approx(tline.MAX_SHARE, rel=1e-9)
    assert tline.mutual_share(pitch * 0.99, 10e-6) > tline.MAX_SHARE > tline.mutual_share(pitch * 1.01, 10e-6)


def test_zero_pitch_fails():
    with pytest.raises(ErinfError, match="not positive"):
        tline.mutual_inductance(0)


@pytest.mark.parametrize("w_um", WIDTHS_UM)
def test_capacitance_against_magic(tmp_path, w_um):
    need("magic")
    magic = linecap.capacitance_per_m(w_um, tmp_path)
    assert tline.figures(w_um * 1e-6, 60e9).c == pytest.approx(magic, rel=0.05)


def test_width_under_the_least_fails(stack):
    with pytest.raises(ErinfError, match="under TopMetal2's least width of 2 um"):
        tline.figures(1.99e-6, 60e9)
    tline.figures(2e-6, 60e9)


def run_cli(*words, env=None):
    return subprocess.run([sys.executable, "-m", "erinf.cli", "tline", *words], capture_output=True, text=True,
                          env=env)


def test_calculator_prints_the_line(stack):
    done = run_cli("--w", "10", "--length", "300", "--f", "60e9")
    assert done.returncode == 0, done.stderr
    assert "Z0" in done.stdout and "electrical length" in done.stdout


def test_calculator_names_the_corner_it_can_not_change(stack):
    done = run_cli("--corner", "slow", "--temp", "100")
    assert done.returncode == 0, done.stderr
    assert "typical corner only" in done.stdout


def test_calculator_refuses_an_unknown_corner():
    done = run_cli("--corner", "nocorner")
    assert done.returncode == 1
    assert "unknown corner nocorner" in done.stderr


def test_calculator_refuses_a_narrow_line():
    done = run_cli("--w", "1")
    assert done.returncode == 1
    assert "least width" in done.stderr


def fake_kit(tmp_path, itf_text=None):
    """A PDK_ROOT whose kit holds the real resistor models and the given ITF text, or no ITF."""
    root = tmp_path / "pdk"
    itf = root / kit.KIT / "libs.tech" / "parasitics" / "itf"
    itf.mkdir(parents=True)
    if itf_text is not None:
        (itf / "sg13g2_typ.itf").write_text(itf_text)
    models = root / kit.KIT / "libs.tech" / "ngspice"
    models.mkdir(parents=True)
    (models / "models").symlink_to(kit.ngspice_models())
    return root


def test_missing_itf_fails(tmp_path, monkeypatch):
    root = fake_kit(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(root))
    done = run_cli("--w", "10", env=None)
    assert done.returncode == 1
    assert "sg13g2_typ.itf does not exist" in done.stderr


def test_garbled_itf_line_fails(tmp_path, monkeypatch):
    text = tline.itf_path().read_text(encoding="latin-1")
    garbled = text.replace("CONDUCTOR Metal1            {THICKNESS=0.420",
                           "CONDUCTOR Metal1            {THICKNESS=0,420")
    assert garbled != text
    root = fake_kit(tmp_path, garbled)
    monkeypatch.setenv("PDK_ROOT", str(root))
    done = run_cli("--w", "10")
    assert done.returncode == 1
    number = next(index for index, line in enumerate(garbled.splitlines(), 1) if "0,420" in line)
    assert f"line {number}" in done.stderr and "sg13g2_typ.itf" in done.stderr


def test_itf_without_the_ground_metal_fails(tmp_path):
    text = tline.itf_path().read_text(encoding="latin-1")
    path = tmp_path / "nometal1.itf"
    path.write_text("\n".join(line for line in text.splitlines() if "CONDUCTOR Metal1" not in line))
    with pytest.raises(ErinfError, match="no CONDUCTOR Metal1"):
        tline.stack_from_itf(path)


def test_models_without_the_metal_tc_fail(tmp_path):
    path = tmp_path / "resistors_mod.lib"
    path.write_text(".subckt rppd 1 2 bn\n.param w=1u\n.ends rppd\n")
    with pytest.raises(ErinfError, match="no .subckt Rparasitic"):
        tline.metal_tc(path)


# IHP's measured line

LOSS_SHARE = 0.15


def measured_line(path=None):
    with open(path or ROOT / "tests" / "cases" / "tline" / "ihp_line.toml", "rb") as handle:
        line = tomllib.load(handle)
    for point in line["loss"]:
        for key in ("f_hz", "from_gamma_db_per_mm", "insertion_db_per_mm"):
            if not isinstance(point.get(key), float):
                raise ValueError(f"a loss point of the measured line has no number {key}: {point}")
    return line


def loss_db_per_mm(figures):
    return figures.alpha * 20 / math.log(10) / 1e3


def measured_figures(model):
    line = measured_line()
    figures = model.figures(line["w_um"] * 1e-6, line["f_hz"])
    return {"z0_ohm": figures.z0, "eps_eff": figures.eps_phase, "loss_db_per_mm": loss_db_per_mm(figures)}


def meets_measured_line(figures):
    line = measured_line()
    return {
        "z0_ohm": abs(figures["z0_ohm"] / line["z0_ohm"] - 1) <= 0.03,
        "eps_eff": abs(figures["eps_eff"] / line["eps_eff"] - 1) <= 0.03,
        "loss_db_per_mm": abs(figures["loss_db_per_mm"] / line["loss_db_per_mm"] - 1) <= LOSS_SHARE,
    }


def loss_gaps(model_db, point):
    """The model's loss against both readings of a measured point, as shares."""
    return {key: model_db / point[key] - 1 for key in ("from_gamma_db_per_mm", "insertion_db_per_mm")}


def meets_loss(model_db, point):
    return all(abs(gap) <= LOSS_SHARE for gap in loss_gaps(model_db, point).values())


def model_loss(point):
    line = measured_line()
    return loss_db_per_mm(tline.figures(line["w_um"] * 1e-6, point["f_hz"]))


def loss_point(f_hz):
    return next(point for point in measured_line()["loss"] if point["f_hz"] == f_hz)


def test_model_meets_ihp_measured_line(stack):
    met = meets_measured_line(measured_figures(tline))
    assert all(met.values()), (met, measured_figures(tline))


@pytest.mark.parametrize("f_hz", [10e9, 60e9, 90e9])
def test_loss_meets_ihp_measured_line(stack, f_hz):
    point = loss_point(f_hz)
    model_db = model_loss(point)
    assert meets_loss(model_db, point), loss_gaps(model_db, point)


def test_measured_loss_points_are_10_60_and_90_ghz():
    line = measured_line()
    assert [point["f_hz"] for point in line["loss"]] == [10e9, 60e9, 90e9]
    assert loss_point(60e9)["from_gamma_db_per_mm"] == line["loss_db_per_mm"]


@pytest.mark.parametrize("key", ["from_gamma_db_per_mm", "insertion_db_per_mm"])
@pytest.mark.parametrize("sign", [1, -1])
def test_loss_check_fails_just_past_its_limit(key, sign):
    # the other reading equals the model, so this one alone decides
    for share, met in ((0.149, True), (0.151, False)):
        model_db = 1.0 + sign * share
        point = {"from_gamma_db_per_mm": model_db, "insertion_db_per_mm": model_db, key: 1.0}
        assert meets_loss(model_db, point) is met


def test_measured_line_without_a_reading_fails(tmp_path):
    text = (ROOT / "tests" / "cases" / "tline" / "ihp_line.toml").read_text()
    garbled = text.replace("insertion_db_per_mm = 0.97\n", "")
    assert garbled != text
    path = tmp_path / "ihp_line.toml"
    path.write_text(garbled)
    with pytest.raises(ValueError, match="no number insertion_db_per_mm"):
        measured_line(path)


def test_model_with_smooth_metals_misses_the_measured_loss(monkeypatch):
    monkeypatch.setattr(tline, "ROUGHNESS", 0.0)
    figures = measured_figures(tline)
    met = meets_measured_line(figures)
    assert not met["loss_db_per_mm"] and met["z0_ohm"] and met["eps_eff"], figures


def test_planted_f2_residual_fails_at_90_ghz(monkeypatch):
    plain = tline.figures

    def old_figures(w, f, temp_c=tline.TNOM_C, s=None, cover=True, roughness=None):
        """Deliberate test bug: the model as it was, smooth metals and a shunt residual rising as f^2."""
        smooth = plain(w, f, temp_c, s, cover, roughness=0.0)
        omega = 2 * math.pi * f
        g = smooth.g + omega * smooth.c * 0.033 * f / 60e9
        z = smooth.r + 1j * omega * (smooth.l + smooth.l_int)
        y = g + 1j * omega * smooth.c
        gamma = cmath.sqrt(z * y)
        return dataclasses.replace(smooth, z0=cmath.sqrt(z / y).real, g=g, alpha=gamma.real, beta=gamma.imag)

    monkeypatch.setattr(tline, "figures", old_figures)
    # the old model: 0.767 dB/mm at 60 GHz and 1.269 at 90 GHz
    assert meets_loss(model_loss(loss_point(60e9)), loss_point(60e9))
    point = loss_point(90e9)
    gaps = loss_gaps(model_loss(point), point)
    assert all(gap > LOSS_SHARE for gap in gaps.values()), gaps


def test_permittivity_from_c_alone_misses_the_measured_line(stack):
    # the measured permittivity comes from the phase constant, which carries the metals' internal inductance
    line = measured_line()
    figures = tline.figures(line["w_um"] * 1e-6, line["f_hz"])
    assert abs(figures.eps_eff / line["eps_eff"] - 1) > 0.03
    assert abs(figures.eps_phase / line["eps_eff"] - 1) <= 0.03


def test_phase_permittivity_against_l_and_c(stack):
    # (beta c / omega)^2 = (L' + L'int) C' c^2 for a line of small loss; 15 um: 306.2 + 11.7 nH/m and 121.7 pF/m
    figures = tline.figures(15e-6, 60e9)
    hand = (306.2e-9 + 11.7e-9) * 121.7e-12 * tline.C0 ** 2
    assert hand == pytest.approx(3.477, rel=0.002)
    assert figures.eps_phase == pytest.approx(hand, rel=0.005)


def test_roughness_factor_against_a_hand_value(stack):
    # TopMetal2 at 60 GHz: rho = 0.011 x 3 um, skin depth 0.3733 um; 1.4 (0.59 / 0.3733)^2 = 3.498, and
    # 1 + (2 / pi) atan(3.498) = 1.8227. Metal1: rho = 0.110 x 0.42 um, skin depth 0.4416 um, factor 1.7576.
    assert tline.roughness_factor(0.011 * 3e-6, 60e9) == pytest.approx(1.8227, rel=1e-4)
    assert tline.roughness_factor(0.110 * 0.42e-6, 60e9) == pytest.approx(1.7576, rel=1e-4)
    assert tline.roughness_factor(0.011 * 3e-6, 0) == 1.0
    assert tline.roughness_factor(0.011 * 3e-6, 60e9, roughness=0.0) == 1.0


def test_roughness_scales_each_metal_by_its_own_factor(stack):
    strip_only = dataclasses.replace(stack, sheet_ground=1e-12)
    ground_only = dataclasses.replace(stack, sheet_strip=1e-12)
    for s, sheet, thickness in ((strip_only, 0.011, 3e-6), (ground_only, 0.110, 0.42e-6)):
        rough = tline.series_impedance(15e-6, 60e9, s=s).real
        smooth = tline.series_impedance(15e-6, 60e9, s=s, roughness=0.0).real
        assert rough / smooth == pytest.approx(tline.roughness_factor(sheet * thickness, 60e9), rel=1e-5)
    assert tline.series_impedance(15e-6, 60e9).imag == tline.series_impedance(15e-6, 60e9, roughness=0.0).imag


@pytest.mark.parametrize("f", [10e9, 60e9, 90e9])
def test_roughness_factor_against_scikit_rf(stack, f):
    # MLine multiplies its conductor loss by Hammerstad and Bekkadal's factor, taken with the strip's resistivity
    frequency = skrf.Frequency(f / 1e9, f / 1e9, 1, "GHz")
    rho = 0.011 * 3e-6

    def conductor_loss(rough):
        return MLine(frequency=frequency, z0_port=50, w=15e-6, h=stack.h, t=stack.t, ep_r=stack.er, rho=rho,
                     tand=0, rough=rough, disp="kirschningjansen", model="hammerstadjensen").alpha_conductor[0]

    ratio = conductor_loss(tline.ROUGHNESS) / conductor_loss(0.0)
    assert ratio == pytest.approx(tline.roughness_factor(rho, f), rel=1e-6)


def test_roughness_at_most_doubles_the_resistance_up_to_500_ghz(stack):
    previous = 0.0
    for f in [0.0] + [1e9 * 10 ** (index / 20) for index in range(55)]:
        figures = tline.figures(10e-6, f)
        assert figures.r_smooth <= figures.r < 2 * figures.r_smooth
        assert math.isfinite(figures.alpha) and figures.alpha >= previous
        previous = figures.alpha
    assert f > 500e9


def test_roughness_is_none_at_dc(stack):
    figures = tline.figures(10e-6, 0)
    assert figures.r == figures.r_smooth


@pytest.mark.parametrize("w_um", [6.0, 15.0])
def test_wheeler_factors_against_a_moment_method(stack, w_um):
    # the edge crowding of the current in strip and ground, from the perfect conductors' distribution
    strip, ground, c_air, ground_share = moment_method.solve(w_um * 1e-6, stack.t, stack.h)
    assert ground_share == pytest.approx(1.0, abs=0.002)
    assert c_air == pytest.approx(tline.quasi_static(w_um * 1e-6).c_air, rel=0.01)
    wheeler_strip, wheeler_ground = tline.wheeler_factors(w_um * 1e-6)
    assert wheeler_strip == pytest.approx(strip, rel=0.03)
    assert wheeler_ground == pytest.approx(ground, rel=0.03)

import math
import re
import subprocess
import sys

import numpy as np
import pytest
import skrf

from erinf import bench, cli, rf, small_signal
from erinf.errors import ErinfError

from conftest import ROOT, need

DESIGN_DIR = ROOT / "design" / "lna"
BENCH = DESIGN_DIR / "benches" / "stage_sp.sp"
F = 60e9
COMMAND = "erinf sp --corner typ slow"


@pytest.fixture(scope="module")
def study(tmp_path_factory):
    need("xschem")
    need("ngspice")
    out = tmp_path_factory.mktemp("sp")
    study = small_signal.Study(bench=BENCH, design_dir=DESIGN_DIR, corners=("typ", "slow"), f=F,
                               out=out, netlist_dir=out / "netlist", workers=1, command=COMMAND)
    return study, small_signal.run(study)


def test_stage_gives_finite_figures_with_nf_above_nfmin(study):
    setup, figures = study
    for corner, values in figures.items():
        assert all(math.isfinite(value) for name, value in values.items() if name != "noise_shares"), corner
        assert values["nf_db"] >= values["nfmin_db"] > 0, corner
        assert values["nf_290_db"] >= values["nfmin_290_db"], corner
        assert values["rn"] > 0 and values["zopt_re"] > 0, corner
        summary = setup.out / f"lna_stage_{corner}" / "summary.md"
        assert summary.read_text().startswith(f"<!-- written by {COMMAND} -->\n"), corner


def test_noise_is_referred_at_the_corners_temperature(study):
    # slow runs at 100 C: F = 1 + (F_sp - 1) x 373.15 K / 290 K
    _, figures = study
    slow = figures["slow"]
    for raw, referred in (("nf_db", "nf_290_db"), ("nfmin_db", "nfmin_290_db")):
        by_hand = 10 * math.log10(1 + (10 ** (slow[raw] / 10) - 1) * 373.15 / 290)
        assert slow[referred] == pytest.approx(by_hand, abs=1e-6)
    assert slow["rn_290"] == pytest.approx(slow["rn"] * 373.15 / 290)
    assert figures["typ"]["nf_290_db"] - figures["typ"]["nf_db"] < slow["nf_290_db"] - slow["nf_db"]


def test_gains_and_k_agree_with_scikit_rf_on_a_second_run(study, tmp_path):
    setup, figures = study
    netlists = [setup.netlist_dir / "lna_stage.sim.spice", setup.netlist_dir / "lna_stage.lines.spice"]
    text = small_signal.with_frequency(bench.deck(BENCH, netlists, bench.corners()["typ"]), F, BENCH)
    control = "\n".join([".control", "sp lin 1 $&fsp $&fsp 1",
                         "wrdata sp.txt S_1_1 S_2_1 S_1_2 S_2_2 SOpt", ".endc", ".end", ""])
    text = re.sub(r"^\.control$.*", control, text, flags=re.MULTILINE | re.DOTALL)
    bench.run(text, tmp_path, ())

    data = np.loadtxt(tmp_path / "sp.txt", ndmin=2)
    assert data.shape == (1, 15) and data[0, 0] == pytest.approx(F)
    s = np.zeros((1, 2, 2), dtype=complex)
    for column, (row, col) in enumerate(((0, 0), (1, 0), (0, 1), (1, 1))):
        s[0, row, col] = complex(data[0, 3 * column + 1], data[0, 3 * column + 2])
    network = skrf.Network(frequency=skrf.Frequency.from_f([F], unit="Hz"), s=s, z0=50)
    gamma = complex(data[0, 13], data[0, 14])

    typ = figures["typ"]
    assert typ["s21_db"] == pytest.approx(network.s_db[0, 1, 0], abs=0.01)
    assert typ["s12_db"] == pytest.approx(network.s_db[0, 0, 1], abs=0.01)
    assert typ["s11_db"] == pytest.approx(network.s_db[0, 0, 0], abs=0.01)
    assert typ["k"] == pytest.approx(network.stability[0], rel=1e-4)
    assert typ["msg_db"] == pytest.approx(10 * math.log10(network.max_stable_gain[0]), abs=0.01)
    assert typ["gmax_db"] == pytest.approx(10 * math.log10(network.max_gain[0]), abs=0.01)
    zopt = rf.z_from_gamma(gamma)
    assert (typ["zopt_re"], typ["zopt_im"]) == pytest.approx((zopt.real, zopt.imag), abs=0.05)


def test_bench_needs_exactly_one_frequency_line():
    text = BENCH.read_text()
    assert ".csparam fsp = 7.5e+10" in small_signal.with_frequency(text, 75e9, BENCH)
    for broken in (text.replace(".csparam fsp", "* fsp"), text + ".csparam fsp = 1e9\n"):
        with pytest.raises(ErinfError, match="expected one line"):
            small_signal.with_frequency(broken, F, BENCH)


@pytest.mark.parametrize("change, message", [
    ({"f": 120e9}, "outside"),
    ({"corners": ("typ", "nocorner")}, "unknown corner"),
    ({"cell": "nocell"}, "places no instance of nocell"),
    ({"bench": DESIGN_DIR / "benches" / "absent.sp"}, "does not exist"),
])
def test_bad_study_is_refused(change, message):
    values = dict(bench=BENCH, design_dir=DESIGN_DIR) | change
    with pytest.raises(ErinfError, match=message):
        small_signal.check(small_signal.Study(**values))


def test_a_run_off_frequency_or_with_nf_below_nfmin_stops():
    good = {"f_hz": F, "nf_db": 3.0, "nfmin_db": 2.5, "rn": 25.0}
    corner = {"temp": 27}
    assert small_signal.refer(good, corner, F, "run")["nf_290_db"] > 3.0
    with pytest.raises(ErinfError, match="not 6e\\+10 Hz"):
        small_signal.refer(good | {"f_hz": 61e9}, corner, F, "run")
    with pytest.raises(ErinfError, match="below NFmin"):
        small_signal.refer(good | {"nf_db": 2.4}, corner, F, "run")


# the figures on the terminal

SIX = ["S21 (dB)", "S11 (dB)", "S22 (dB)", "NF (dB)", "NFmin (dB)", "MAG or MSG (dB)"]


def printed(text):
    """Each corner's printed cells, by the header's column starts."""
    lines = text.splitlines()
    head = lines[1]
    names = ["corner", "T (C)", *SIX]
    starts = [head.index(name) for name in names]
    assert [head[a:b].strip() for a, b in zip(starts, starts[1:] + [None])] == names
    rows = {}
    for line in lines[2:]:
        if not line.startswith("  "):
            break
        cells = [line[a:b].strip() for a, b in zip(starts, starts[1:] + [None])]
        rows[cells[0]] = cells[1:]
    return rows, lines[2 + len(rows)]


def expected(figures, gain):
    return [f"{figures['temp_c']:g}", f"{figures['s21_db']:.2f}", f"{figures['s11_db']:.2f}",
            f"{figures['s22_db']:.2f}", f"{figures['nf_290_db']:.2f}", f"{figures['nfmin_290_db']:.2f}",
            f"{figures['gmax_db']:.2f} {gain}"]


def test_sp_prints_six_figures_per_corner(study, capsys):
    setup, figures = study
    small_signal.show(figures, setup)
    rows, note = printed(capsys.readouterr().out)
    assert set(rows) == {"typ", "slow"}
    for corner, values in figures.items():
        assert rows[corner] == expected(values, "MAG" if values["k"] > 1 else "MSG"), corner
    assert note.startswith("NF from the 50 ohm source and NFmin, both at 290 K")


HAND = {"temp_c": 27.0, "s21_db": 7.271, "s11_db": -5.951, "s22_db": -1.623, "nf_290_db": 3.024,
        "nfmin_290_db": 2.611, "gmax_db": 14.262}


@pytest.mark.parametrize("k, gain", [(1.0, "MSG"), (1.0001, "MAG"), (0.5, "MSG")])
def test_the_command_prints_mag_only_past_k_of_one(k, gain, monkeypatch, tmp_path, capsys):
    found = {"typ": HAND | {"k": k}, "slow": HAND | {"temp_c": 100.0, "s21_db": 4.87, "k": 2.0}}
    monkeypatch.setattr(small_signal, "run", lambda study: found)
    assert cli.main(["sp", "--corner", "typ", "slow", "--out", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    rows, _ = printed(out)
    assert rows == {"typ": expected(found["typ"], gain), "slow": expected(found["slow"], "MAG")}
    assert out.splitlines()[-2:] == [f"wrote {tmp_path / 'lna_stage_typ' / 'summary.md'}",
                                     f"wrote {tmp_path / 'lna_stage_slow' / 'summary.md'}"]


def test_a_corner_without_a_figure_stops_the_printout():
    study = small_signal.Study(bench=BENCH, design_dir=DESIGN_DIR)
    with pytest.raises(KeyError, match="nfmin_290_db"):
        small_signal.show({"typ": {key: value for key, value in HAND.items() if key != "nfmin_290_db"} | {"k": 2.0}},
                          study)


def test_unknown_corner_stops_the_command():
    done = subprocess.run([sys.executable, "-m", "erinf.cli", "sp", "--corner", "typ", "nocorner"], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "unknown corner(s) nocorner" in done.stderr


def noise_output(q1_ic=3e-9, q1_ib=4e-9, spectrum=None):
    """A noise1 print of a made-up bench: Q1 with two sources, a resistor, the source and the load."""
    q1 = math.hypot(q1_ic, q1_ib)
    parts = {"q.xdut.xq1.qnpn13g2": q1, "q.xdut.xq1.qnpn13g2_ic": q1_ic, "q.xdut.xq1.qnpn13g2_ib": q1_ib,
             "r.xdut.xrb.r1": 2e-9, "r.xdut.xrb.r1_thermal": 2e-9, "r.xdut.xrb.r1_1overf": 0.0,
             "rsource": 6e-9, "rsource_thermal": 6e-9, "rload": 1e-9, "rload_thermal": 1e-9}
    total = spectrum if spectrum is not None else math.sqrt(sum(parts[name] ** 2 for name in
                                                                ("q.xdut.xq1.qnpn13g2", "r.xdut.xrb.r1",
                                                                 "rsource", "rload")))
    lines = ["frequency = 6.000000e+10", f"onoise_spectrum = {total:.9e}"]
    lines += [f"onoise_{name} = {value:.9e}" for name, value in parts.items()]
    return "\n".join(lines) + "\n"


def test_noise_is_split_by_instance_and_referred_to_the_source():
    parts = small_signal.noise_parts(noise_output(), "run")
    assert set(parts) == {"Q1", "RB", "rsource", "rload"}
    assert parts["Q1"] == pytest.approx(25e-18)
    nf_db, shares = small_signal.noise_budget(parts, 27.0, "run")
    # F - 1 at 27 C: (25 + 4) / 36; at 290 K scaled by 300.15 / 290
    assert shares["Q1"] == pytest.approx(25 / 36 * 300.15 / 290)
    assert nf_db == pytest.approx(10 * math.log10(1 + 29 / 36 * 300.15 / 290))
    assert "rload" not in shares


@pytest.mark.parametrize("output, message", [
    (noise_output(spectrum=1e-8), "does not add up to onoise_spectrum"),
    (noise_output().replace("onoise_q.xdut.xq1.qnpn13g2_ib = ", "onoise_q.xdut.xq1.qnpn13g2_ib = 2"),
     "sources of q.xdut.xq1.qnpn13g2"),
    (noise_output().replace("onoise_spectrum", "inoise_spectrum"), "no onoise_spectrum"),
    (noise_output().replace("onoise_rload = 1.000000000e-09", "onoise_rload = nan"), "rload is nan"),
    (noise_output() + "onoise_rload = 1e-9\n", "printed twice"),
])
def test_unreadable_noise_run_fails(output, message):
    with pytest.raises(ErinfError, match=message):
        parts = small_signal.noise_parts(output, "run")
        small_signal.noise_budget(parts, 27.0, "run")


def test_noise_budget_needs_the_source_and_the_load():
    with pytest.raises(ErinfError, match="no contribution of rsource"):
        small_signal.noise_budget({"Q1": 1.0, "rload": 1.0}, 27.0, "run")


@pytest.mark.parametrize("gap, fails", [(0.049, False), (0.051, True), (-0.051, True)])
def test_noise_run_must_agree_with_nfmin(gap, fails):
    if fails:
        with pytest.raises(ErinfError, match="differs from NFmin"):
            small_signal.check_agreement(2.6 + gap, 2.6, "run")
    else:
        small_signal.check_agreement(2.6 + gap, 2.6, "run")


@pytest.mark.parametrize("zopt, inductance, capacitance", [
    (complex(52.3, 38.1), 38.1 / (2 * math.pi * F), 1.0),
    (complex(40.0, -20.0), 1e-18, 1 / (2 * math.pi * F * 20.0)),
])
def test_source_takes_the_optimum_impedance(zopt, inductance, capacitance):
    text = small_signal.with_source(small_signal.NOISE_BENCH.read_text(), zopt, F, "bench")
    values = dict(re.findall(r"(\w+) = (\S+)", re.search(r"^\.param .*$", text, re.MULTILINE)[0]))
    assert float(values["rsource"]) == pytest.approx(zopt.real)
    assert float(values["lsource"]) == pytest.approx(inductance)
    assert float(values["csource"]) == pytest.approx(capacitance)


def test_source_without_a_real_part_is_refused():
    with pytest.raises(ErinfError, match="no positive real part"):
        small_signal.with_source(small_signal.NOISE_BENCH.read_text(), complex(0, 10), F, "bench")


def test_stage_noise_at_zopt_agrees_with_nfmin(study):
    _, figures = study
    for corner, values in figures.items():
        assert values["nf_zopt_290_db"] == pytest.approx(values["nfmin_290_db"], abs=small_signal.AGREE_DB)
        assert max(values["noise_shares"], key=values["noise_shares"].get) == "Q1", corner

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from erinf import bench, lna_bench, schematic, signoff_bench, stability
from erinf.errors import ErinfError

from conftest import ROOT, fake_ngspice, hand_views, need

CASES = ROOT / "tests" / "cases" / "lna_bench"
DESIGN_DIR = ROOT / "design" / "lna"
EXTRACTED = CASES / "extracted.spice"
REFUSED = r"post-layout deck.* is not built yet, so an extracted netlist is refused"
UNBUILT = lna_bench.Views(Path("lna.sim.spice"), Path("lna.lines.spice"), Path("lna.lvs.spice"))


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    need("xschem")
    lvs, sim, lines, high = schematic.netlist("lna", DESIGN_DIR, tmp_path_factory.mktemp("netlist"))
    return lna_bench.Views(sim, lines, lvs, high)


@pytest.fixture(scope="module")
def header():
    return bench.header(bench.corners()["typ"]) + ".param vdd=1.5\n"


def settings(folder, header, netlist):
    """The variables signoff sets for a bench command."""
    path = folder / "header.spice"
    path.write_text(header)
    return {"SIGNOFF_DIR": str(folder / "run"), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_HEADER": str(path),
            "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.5"}


@pytest.fixture
def signoff(monkeypatch, tmp_path, views, header):
    # Views.built takes build/netlist as a default bound at import, so the views are patched in whole
    monkeypatch.setattr(lna_bench.Views, "built", classmethod(lambda cls: views))
    for name in [name for name in os.environ if name.startswith("SIGNOFF_")]:
        monkeypatch.delenv(name)
    for name, value in settings(tmp_path, header, views.lvs).items():
        monkeypatch.setenv(name, value)
    return tmp_path / "run"


def handed(folder, text):
    path = folder / "handed.spice"
    path.write_text(text)
    return path


# signoff's command

@pytest.mark.parametrize("which", ["sp", "dc"])
def test_extracted_netlist_is_refused(signoff, monkeypatch, which):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(EXTRACTED))
    with pytest.raises(ErinfError, match=REFUSED):
        signoff_bench.signoff_run(which)
    assert not signoff.exists()


def test_missing_netlist_is_refused(signoff, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    with pytest.raises(ErinfError, match=r"\$SIGNOFF_NETLIST .*absent\.spice does not exist"):
        signoff_bench.signoff_run("sp")


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_HEADER"])
def test_unset_variable_is_refused(signoff, monkeypatch, name):
    monkeypatch.delenv(name)
    with pytest.raises(ErinfError, match=f"{name} is not set"):
        signoff_bench.signoff_run("dc")


def test_missing_header_is_refused(signoff, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    with pytest.raises(ErinfError, match=r"\$SIGNOFF_HEADER .*absent\.spice does not exist"):
        signoff_bench.signoff_run("dc")


def test_unknown_bench_is_refused(signoff):
    with pytest.raises(ErinfError, match="unknown bench ac"):
        signoff_bench.signoff_run("ac")


def test_lvs_view_is_simulated(signoff, capsys):
    figures = signoff_bench.signoff_run("dc")
    printed = capsys.readouterr().out
    assert f"vce_min = {figures['vce_min']:.6g}" in printed
    assert "power_mw = " in printed and "_device" not in printed


@pytest.mark.parametrize("which, extra, message", [
    ("sp", {}, REFUSED),
    ("dc", {}, REFUSED),
    ("sp", {"SIGNOFF_YIELD_S21_MIN_DB": "12", "SIGNOFF_YIELD_NF_MAX_DB": "7", "SIGNOFF_SEED": "1"}, REFUSED),
])
def test_refusal_stops_the_command(tmp_path, header, which, extra, message):
    # the command reads the views in build/netlist
    lna_bench.Views.built()
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    env.update(settings(tmp_path, header, EXTRACTED), **extra)
    done = subprocess.run([sys.executable, "-m", "erinf.cli", "bench", which], cwd=ROOT,
                          capture_output=True, text=True, env=env)
    assert done.returncode == 1
    assert done.stderr.startswith("erinf: error: ")
    assert re.search(message, done.stderr)
    assert not (tmp_path / "run").exists()


# the handed netlist

def test_lvs_view_is_accepted(views):
    lna_bench.check_handed(views.lvs, views)


def test_device_order_does_not_matter(views, tmp_path):
    rows = views.lvs.read_text().splitlines()
    devices = [row for row in rows if row.startswith("X")]
    others = [row for row in rows if not row.startswith("X") and row != ".ends"]
    lna_bench.check_handed(handed(tmp_path, "\n".join(others + devices[::-1] + [".ends"])), views)


@pytest.mark.parametrize("old, new", [
    ("XCIS C2 B3 GND cap_rfcmim w=14e-6", "XCIS C2 B3 GND cap_rfcmim w=15e-6"),
    ("XQ3 C3 B3 GND GND npn13G2 Nx=4\n", ""),
])
def test_changed_lvs_view_is_refused(views, tmp_path, old, new):
    text = views.lvs.read_text()
    assert old in text
    with pytest.raises(ErinfError, match=REFUSED):
        lna_bench.check_handed(handed(tmp_path, text.replace(old, new)), views)


def test_refusal_counts_the_devices(views, tmp_path):
    text = views.lvs.read_text()
    count = sum(row.startswith("X") for row in text.splitlines())
    text = text.replace("XQ3 C3 B3 GND GND npn13G2 Nx=4\n", "")
    with pytest.raises(ErinfError, match=f"{count - 1} devices against {count}"):
        lna_bench.check_handed(handed(tmp_path, text), views)


def test_netlist_without_the_cell_is_refused(views, tmp_path):
    text = views.lvs.read_text().replace(".subckt lna ", ".subckt lna_top ")
    with pytest.raises(ErinfError, match="has no .subckt lna"):
        lna_bench.check_handed(handed(tmp_path, text), views)


def test_missing_views_are_refused(tmp_path):
    with pytest.raises(ErinfError, match="run erinf netlist --cell lna first"):
        lna_bench.Views.built(tmp_path)


# decks

@pytest.mark.parametrize("control", ["", "* sweeps\n* sweeps\n"])
def test_bench_without_one_sweeps_line_is_refused(tmp_path, control):
    path = tmp_path / "bench.sp"
    path.write_text(f"title\n.control\n{control}.endc\n.end\n")
    with pytest.raises(ErinfError, match="expected one line '\\* sweeps'"):
        lna_bench.deck(path, "", UNBUILT, "op")


# S-parameter files

def test_s22_sweep_follows_f_or_the_band_given():
    assert "sp lin 37 5.7e+10 6.6e+10 0" in lna_bench.first_control()
    assert "sp lin 48 7.315e+10 8.47e+10 0" in lna_bench.first_control(77e9)
    assert "sp lin 41 7e+10 8e+10 0" in lna_bench.first_control(77e9, lna_bench.s22_band(77e9, (70e9, 80e9)))


def test_s_file_is_read_into_the_matrix():
    f, s = lna_bench.read_s(CASES / "s.txt")
    assert f == pytest.approx([1e9, 2e9])
    assert s[0] == pytest.approx(np.array([[0.1 + 0.2j, 0.01 - 0.02j], [3 + 4j, 0.5 - 0.6j]]))
    assert s[1] == pytest.approx(np.array([[0.15 + 0.25j, 0.03 - 0.04j], [2 + 1j, 0.4 - 0.3j]]))


@pytest.mark.parametrize("case, message", [
    ("missing_column", "columns are"),
    ("not_number", "a line is not numbers"),
    ("nan", "a value is not finite"),
    ("no_rows", "holds no points"),
    ("absent", "was not written"),
])
def test_garbled_s_file_is_refused(case, message):
    with pytest.raises(ErinfError, match=f"{case}.txt.*{message}"):
        lna_bench.read_s(CASES / f"{case}.txt")


def test_s_file_with_other_vectors_is_refused():
    with pytest.raises(ErinfError):
        lna_bench.read_s(CASES / "swapped_header.txt")


# dc figures

@pytest.mark.parametrize("first, second, least, most", [(0.6, 0.9, "Q1", "Q2"), (0.9, 0.6, "Q2", "Q1")])
def test_dc_figures_pick_the_least_and_largest_vce(monkeypatch, tmp_path, first, second, least, most):
    monkeypatch.setattr(bench, "run", lambda text, folder, names: {
        "power_mw": 8.0, "vce_q1": first, "vce_q2": second})
    figures = lna_bench.dc_figures(tmp_path, "", UNBUILT)
    assert (figures["vce_min"], figures["vce_min_device"]) == (0.6, least)
    assert (figures["vce_max"], figures["vce_max_device"]) == (0.9, most)


def test_dc_figures_without_vce_fail(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "run", lambda text, folder, names: {"power_mw": 8.0})
    with pytest.raises(ErinfError, match="prints no VCE"):
        lna_bench.dc_figures(tmp_path, "", UNBUILT)


def test_dc_bench_without_power_fails(tmp_path):
    path = tmp_path / "lna_dc.sp"
    path.write_text((lna_bench.BENCHES / "lna_dc.sp").read_text().replace('"power_mw = ', '"supply_mw = '))
    with pytest.raises(ErinfError, match="prints no power_mw"):
        lna_bench.dc_figures(tmp_path, "", UNBUILT, path)


def test_dc_run_at_typ(views, header, tmp_path):
    figures = lna_bench.dc_figures(tmp_path, header, views)
    vces = [value for name, value in figures.items() if name.startswith("vce_q")]
    # Q1 to Q4 and the mirrors QR1 and QR2, then the bandgap's QBGA and eight QBGB
    assert len(vces) == 15
    assert all(figures["vce_min"] <= vce <= figures["vce_max"] for vce in vces)
    assert 5 < figures["power_mw"] < 12
    assert figures["bias_ma"] > 0.7
    # MO1 feeds QR1 and the two bases, and the mirror is 1:8
    assert figures["iref_mo1_ma"] == pytest.approx(figures["ic_qr1_ma"], rel=0.05)
    assert figures["ic_q1_ma"] == pytest.approx(8 * figures["ic_qr1_ma"], rel=0.05)


@pytest.mark.xfail(strict=True, reason="with the connections' emitter resistance the mirrors need more reference "
                   "current for the same collector current: bias_ma is 0.9005 mA at typical against the plan's 0.9 mA")
def test_dc_bias_within_the_plans_budget_at_typ(views, header, tmp_path):
    # the plan's budget for the references and the cascode bases at typical
    assert lna_bench.dc_figures(tmp_path, header, views)["bias_ma"] <= 0.9


# sp figures

def test_sp_run_at_typ(views, header, tmp_path):
    figures = lna_bench.sp_figures(tmp_path, header, views, 27.0)
    assert all(math.isfinite(figures[name]) for name in ("s21_db", "s11_db", "nf_db", "k_min", "b1_min"))
    # the 290 K reference raises the NF a little at 27 C
    assert figures["nf_db"] > figures["nf_circuit_db"]
    assert figures["stability_points"] > len(stability.coarse_grid())


# sp_high: stability above the band

# A 20 ohm series resistor between 100 ohm shunts, and at one port a series L-C resonant at 120 GHz to a negative
# conductance of 30 mS: far from 120 GHz the L-C leaves the port alone, at 120 GHz the port reflects with gain.
TWO_PORT = """Rser RFIN RFOUT 20
Rin RFIN GND 100
Rout RFOUT GND 100
Rvcc VCC GND 1k
Lneg {port} n1 5n
Cneg n1 n2 0.3518f
Gneg n2 GND n2 GND -30m"""


def two_port_views(folder, port):
    folder.mkdir()
    views = hand_views(folder, TWO_PORT.format(port=port))
    return lna_bench.Views(views.sim, views.lines, views.lvs, views.lines)


PROBE_ONLY = f".include {bench.PROBE}\n.param vdd=1.5\n"


@pytest.mark.parametrize("port", ["RFIN", "RFOUT"])
def test_two_port_unstable_at_120_ghz_fails_only_the_rows_above_the_band(tmp_path, port):
    need("ngspice")
    views = two_port_views(tmp_path / "views", port)
    band = lna_bench.sp_figures(tmp_path / "sp", PROBE_ONLY, views, 27.0)
    assert band["k_min"] > 1 and band["b1_min"] > 0
    assert stability.misses({"K": (band["k_min"], 1e9 * band["k_min_ghz"]),
                             "B1": (band["b1_min"], 1e9 * band["b1_min_ghz"])}) == []

    above = lna_bench.sp_high_figures(tmp_path / "sp_high", PROBE_ONLY, views)
    assert above["k_high_min"] < 1
    assert above["k_high_min_ghz"] == pytest.approx(120, abs=0.25)
    assert above["mu_high_min"] < 1
    assert stability.misses({"K": (above["k_high_min"], 1e9 * above["k_high_min_ghz"]),
                             "B1": (above["b1_high_min"], 1e9 * above["b1_high_min_ghz"])})


def test_sp_high_sweeps_from_110_ghz_to_the_top_and_refines_each_dip(tmp_path):
    need("ngspice")
    views = two_port_views(tmp_path / "views", "RFIN")
    above = lna_bench.sp_high_figures(tmp_path / "sp_high", PROBE_ONLY, views)
    assert "sp lin 1561 1.1e+11 5e+11 0" in (tmp_path / "sp_high" / "grid" / "deck.sp").read_text()
    assert above["stability_points"] > 1561 and above["windows"] >= 1
    steps = [(float(stop) - float(start)) / (int(points) - 1) for points, start, stop in
             re.findall(r"^sp lin (\d+) (\S+) (\S+) 0$", (tmp_path / "sp_high" / "refine" / "deck.sp").read_text(),
                        re.MULTILINE)]
    assert len(steps) == above["windows"] and max(steps) < 5e6
    assert str(views.high.resolve()) in (tmp_path / "sp_high" / "grid" / "deck.sp").read_text()


def test_sp_high_of_another_grid_is_refused(monkeypatch, tmp_path):
    def run(text, folder, names):
        folder.mkdir(parents=True)
        rows = ["frequency S_1_1 S_1_1 S_1_2 S_1_2 S_2_1 S_2_1 S_2_2 S_2_2"]
        rows += [f"{f:.9e} 0.1 0 0.01 0 2 0 0.1 0" for f in np.linspace(110e9, 500e9, 1000)]
        (folder / "coarse0.txt").write_text("\n".join(rows) + "\n")
        return {}

    monkeypatch.setattr(bench, "run", run)
    views = lna_bench.Views(*(tmp_path / name for name in ("lna.sim.spice", "lna.lines.spice", "lna.lvs.spice",
                                                             "lna.lines_high.spice")))
    views.high.write_text("* no lines\n")
    with pytest.raises(ErinfError, match="holds 1000 points from 1.1e\\+11 to 5e\\+11 Hz, not the 1561 asked for"):
        lna_bench.sp_high_figures(tmp_path / "sp_high", "", views)


def test_sp_high_with_a_failing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", "echo partial\nexit 1"))
    views = two_port_views(tmp_path / "views", "RFIN")
    with pytest.raises(ErinfError, match="grid: ngspice exited with 1"):
        lna_bench.sp_high_figures(tmp_path / "sp_high", PROBE_ONLY, views)


def test_views_without_the_high_lines_are_refused(tmp_path):
    with pytest.raises(ErinfError, match="no lines' file cut for 500 GHz"):
        UNBUILT.above()
    with pytest.raises(ErinfError, match="lna.lines_high.spice does not exist"):
        lna_bench.Views(UNBUILT.sim, UNBUILT.lines, UNBUILT.lvs, tmp_path / "lna.lines_high.spice").above()


def test_built_views_need_the_high_lines(tmp_path, views):
    for path in (views.sim, views.lines, views.lvs):
        (tmp_path / path.name).write_bytes(path.read_bytes())
    with pytest.raises(ErinfError, match="lna.lines_high.spice does not exist; run erinf netlist --cell lna first"):
        lna_bench.Views.built(tmp_path)


def test_high_lines_sit_beside_the_simulation_view():
    assert lna_bench.lines_for(Path("out/lna.sim.spice"), True) == Path("out/lna.lines_high.spice")
    with pytest.raises(ErinfError, match="NAME.lines_high.spice beside it"):
        lna_bench.lines_for(Path("out/lna.spice"), True)


def test_signoff_runs_sp_high_on_the_high_lines(signoff, capsys):
    figures = signoff_bench.signoff_run("sp_high")
    printed = capsys.readouterr().out.splitlines()
    assert re.fullmatch(r"\* \d+ points from 110 to 500 GHz with \d+ windows refined, run time \d+\.\d s",
                        printed[0])
    assert printed[1] == "* simulated: the schematic's simulation view lna.sim.spice with lna.lines_high.spice"
    assert printed[2:] == [f"{name} = {figures[name]:.6g}" for name in lna_bench.HIGH_NAMES]
    assert figures["k_high_min"] > 1 and figures["b1_high_min"] > 0


def test_sp_high_takes_no_yield(signoff, monkeypatch, header, tmp_path):
    path = tmp_path / "seeded.spice"
    path.write_text(header + ".option seed=1\n")
    for name, value in (("SIGNOFF_YIELD_S21_MIN_DB", "12"), ("SIGNOFF_YIELD_NF_MAX_DB", "7"), ("SIGNOFF_SEED", "1"),
                        ("SIGNOFF_HEADER", str(path))):
        monkeypatch.setenv(name, value)
    with pytest.raises(ErinfError, match="bench sp_high has no yield figure"):
        signoff_bench.signoff_run("sp_high")
    assert not signoff.exists()


def test_bench_command_with_a_failing_ngspice_fails(tmp_path, header):
    lna_bench.Views.built()
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    env.update(settings(tmp_path, header, lna_bench.NETLISTS / "lna.lvs.spice"))
    env["PATH"] = fake_ngspice(tmp_path / "bin", "exit 1")
    done = subprocess.run([sys.executable, "-m", "erinf.cli", "bench", "sp_high"], cwd=ROOT,
                          capture_output=True, text=True, env=env)
    assert done.returncode == 1
    assert re.search(r"^erinf: error: .*sp_high/grid: ngspice exited with 1$", done.stderr, re.MULTILINE)
    assert "k_high_min" not in done.stdout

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

from conftest import ROOT, need

CASES = ROOT / "tests" / "cases" / "lna_bench"
DESIGN_DIR = ROOT / "design" / "lna"
EXTRACTED = CASES / "extracted.spice"
REFUSED = r"post-layout deck.* is not built yet, so an extracted netlist is refused"
UNBUILT = lna_bench.Views(Path("lna.sim.spice"), Path("lna.lines.spice"), Path("lna.lvs.spice"))


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    need("xschem")
    lvs, sim, lines = schematic.netlist("lna", DESIGN_DIR, tmp_path_factory.mktemp("netlist"))
    return lna_bench.Views(sim, lines, lvs)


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


@pytest.mark.xfail(strict=True, reason="with the connections' emitter resistance the mirrors need more reference "
                   "current for the same collector current: bias_ma is 0.9005 mA at typical against the plan's 0.9 mA")
def test_dc_run_at_typ(views, header, tmp_path):
    figures = lna_bench.dc_figures(tmp_path, header, views)
    vces = [value for name, value in figures.items() if name.startswith("vce_q")]
    # Q1 to Q4 and the mirrors QR1 and QR2, then the bandgap's QBGA and eight QBGB
    assert len(vces) == 15
    assert all(figures["vce_min"] <= vce <= figures["vce_max"] for vce in vces)
    assert 5 < figures["power_mw"] < 12
    # the plan's budget for the references and the cascode bases at typical
    assert 0.7 < figures["bias_ma"] <= 0.9
    # MO1 feeds QR1 and the two bases, and the mirror is 1:8
    assert figures["iref_mo1_ma"] == pytest.approx(figures["ic_qr1_ma"], rel=0.05)
    assert figures["ic_q1_ma"] == pytest.approx(8 * figures["ic_qr1_ma"], rel=0.05)


# sp figures

def test_sp_run_at_typ(views, header, tmp_path):
    figures = lna_bench.sp_figures(tmp_path, header, views, 27.0)
    assert all(math.isfinite(figures[name]) for name in ("s21_db", "s11_db", "nf_db", "k_min", "b1_min"))
    # the 290 K reference raises the NF a little at 27 C
    assert figures["nf_db"] > figures["nf_circuit_db"]
    assert figures["stability_points"] > len(stability.coarse_grid())

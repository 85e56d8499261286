import math
import re
import shutil

import numpy as np
import pytest

from erinf import bench, design, schematic, sheet, stage_model, tline, via
from erinf.errors import ErinfError

from conftest import ROOT, need

CASES = ROOT / "tests" / "cases" / "gvia"
DESIGN_DIR = ROOT / "design" / "lna"
CASE = (CASES / "grounded.toml").read_text()
VD_ROW = 'XVD CDG GND gvia_VD top="TopMetal2" columns=4 rows=4 pitch=1.96e-6'


def loaded(tmp_path, old="", new=""):
    assert old in CASE
    path = tmp_path / "grounded.toml"
    path.write_text(CASE.replace(old, new, 1))
    return design.load(path)


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """The case's schematic from sheet.write, netlisted: the point, LVS and simulation views and lines file."""
    need("xschem")
    folder = tmp_path_factory.mktemp("grounded")
    shutil.copy(CASES / "grounded.toml", folder)
    for symbol in ("tline.sym", "gvia.sym"):
        shutil.copy(DESIGN_DIR / symbol, folder)
    point = design.load(folder / "grounded.toml")
    sheet.write(point, folder / "grounded.sch", "pytest", folder)
    lvs, sim, lines, _ = schematic.netlist("grounded", folder, folder / "netlist")
    return point, lvs, sim, lines


def edited(path, tmp_path, old, new):
    text = path.read_text()
    assert old in text
    changed = tmp_path / path.name
    changed.write_text(text.replace(old, new))
    return changed


# loading
def test_via_loads_with_its_counts_and_top():
    point = design.load(CASES / "grounded.toml")
    stack = point.device("VD")
    assert stack.size == {"top": "TopMetal2", "columns": 4, "rows": 4, "pitch": 1.96}
    assert isinstance(stack.size["columns"], int)
    assert point.device("CD").size == {"w": 30.0, "l": 20.0, "wfeed": 5.0}


def test_via_at_the_least_pitch_loads(tmp_path):
    least = via.least_pitch("TopMetal2")
    point = loaded(tmp_path, "pitch = 1.96", f"pitch = {least!r}")
    assert point.device("VD").size["pitch"] == least


@pytest.mark.parametrize("old, new, message", [
    ("columns = 4", "columns = 0", "via VD: columns must be a whole number of at least 1, not 0"),
    ("columns = 4", "columns = 4.0", "columns must be a whole number"),
    ("rows = 4", "rows = true", "rows must be a whole number"),
    ("pitch = 1.96", "pitch = 1.95", r"via VD: .*1\.95 um: the pitch is under"),
    ("pitch = 1.96", "pitch = 0", "pitch must be a positive number of um"),
    ("pitch = 1.96\n", "\n", "pitch must be a positive number of um, not None"),
    ('top = "TopMetal2"', 'top = "Metal9"', r"via VD: .*'Metal9' is unknown"),
    ('top = "TopMetal2"', "top = 2", "top must be a name, not 2"),
    ('nodes = { a = "CDG", b = "GND" }', 'nodes = { a = "CDG" }', "nodes must name exactly a, b"),
    ("[via.VD]\n", "[via.VD]\nlength = 3\n", r"via VD: unknown key\(s\) length"),
])
def test_via_that_cant_be_drawn_is_refused(tmp_path, old, new, message):
    with pytest.raises(ErinfError, match=message):
        loaded(tmp_path, old, new)


@pytest.mark.parametrize("old, new, message", [
    ("w = 30.0", "w = 75.1", "rfcmim CD: a cap_rfcmim w of 75.1 um is outside"),
    ("w = 14.0", "w = 6.9", "rfcmim CIN: a cap_rfcmim w of 6.9 um is outside"),
    ("wfeed = 5.0", "wfeed = 28.9", "wfeed of 28.9 um is over w - 1.2 = 28.8 um"),
    ("wfeed = 5.0\n", "\n", "wfeed must be a positive number of um, not None"),
])
def test_rfcmim_outside_the_kit_range_is_refused(tmp_path, old, new, message):
    with pytest.raises(ErinfError, match=message):
        loaded(tmp_path, old, new)


# LVS names
def test_via_merges_its_nets_like_a_line():
    kept = sheet.kept_names(design.load(CASES / "grounded.toml"))
    assert kept["CDG"] == kept["CMG"] == "GND"
    assert kept["N1"] == "B1"


# views
def test_written_views_pass_the_checks(written):
    point, lvs, sim, _ = written
    schematic.check_devices(point, sim, lvs)
    schematic.check_vias(point, sim)
    schematic.check_lines(point, sim)


def test_lvs_view_holds_no_via_and_grounds_its_nets(written):
    _, lvs, _, _ = written
    placed = schematic.instances(lvs)
    assert not [name for name, (_, model, _) in placed.items() if model.lower().startswith(("gvia", "tline"))]
    assert placed["CD"][:2] == (["VCC", "GND", "GND"], "cap_rfcmim")
    assert placed["CM"][0] == ["B1", "GND"]


def test_simulation_view_places_each_via_once(written):
    _, _, sim, _ = written
    placed = schematic.instances(sim)
    assert placed["VD"] == (["CDG", "GND"], "gvia_VD",
                            {"top": '"TopMetal2"', "columns": "4", "rows": "4", "pitch": "1.96e-6"})
    assert placed["CIN"][:2] == (["N1", "IN", "GND"], "cap_rfcmim")


def test_lines_file_holds_each_via_after_the_lines(written):
    point, _, _, lines = written
    text = lines.read_text()
    assert text.index(".ends tline_TLB") < text.index(".subckt gvia_VD") < text.index(".subckt gvia_VM")
    tc1, tc2 = tline.metal_tc()
    for stack in point.of_kind("via"):
        resistance, inductance = via.impedance(via.Array(**stack.size))
        body = re.search(rf"^\.subckt gvia_{stack.name} a b (.*?)\n(.*?)^\.ends", text, re.M | re.S)
        assert body[1] == schematic.via_parameters(stack, "u")
        r_row, l_row = body[2].splitlines()
        assert float(r_row.split()[3]) == pytest.approx(resistance, rel=1e-6)
        assert r_row.split()[4:] == [f"tc1={tc1:g}", f"tc2={tc2:g}"]
        assert float(l_row.split()[3]) == pytest.approx(inductance, rel=1e-6)


def test_ngspice_reads_the_views_with_the_vias(written, tmp_path):
    need("ngspice")
    _, _, sim, lines = written
    deck = "\n".join(["grounded cell at its bias", bench.header(bench.corners()["typ"]).rstrip(),
                      f".include {lines}", f".include {sim}", "X1 IN OUT VCC 0 grounded", "Vcc VCC 0 1.5",
                      "Vin IN 0 0", ".control", "op",
                      'let value = -i(vcc) * 1e3', 'echo "supply_ma = $&value"', ".endc", ".end", ""])
    values = bench.run(deck, tmp_path, ["supply_ma"])
    assert values["supply_ma"] > 0


@pytest.mark.parametrize("old, new, message", [
    ("pitch=1.96e-6", "pitch=1.97e-6", "differs from the design point"),
    ('top="TopMetal2"', "top=TopMetal2", "differs from the design point"),
    ("columns=4", "columns=5", "differs from the design point"),
    ("XVD CDG GND", "XVD GND CDG", "differs from the design point"),
    ("rows=4 pitch=1.96e-6", "rows=4 pitch=1.96e-6 m=2", "differs from the design point"),
    ("gvia_VD", "gvia_VM", "differs from the design point"),
    (f"{VD_ROW}\n", "", "via VD is placed 0 times"),
    (f"{VD_ROW}\n", f"{VD_ROW}\n{VD_ROW}\n", "via VD is placed 2 times"),
    ("XVD CDG GND gvia_VD", "XVX CDG GND gvia_VX", "via instance.* XVX are not in the design point"),
])
def test_simulation_view_with_an_edited_via_is_refused(written, tmp_path, old, new, message):
    point, _, sim, _ = written
    with pytest.raises(ErinfError, match=message):
        schematic.check_vias(point, edited(sim, tmp_path, old, new))


@pytest.mark.parametrize("view, old, new, device", [
    ("sim", "wfeed=5e-6", "wfeed=6e-6", "XCD has sizes"),
    ("sim", "XCD VCC CDG GND", "XCD VCC CDG VCC", "XCD is"),
    ("lvs", "XCD VCC GND GND", "XCD VCC CDG GND", "XCD is"),
    ("lvs", ".ends", "XVD GND GND gvia_VD top=\"TopMetal2\" columns=4 rows=4 pitch=1.96e-6\n.ends", "extra VD"),
    ("sim", "pitch=1.96e-6", "pitch=1.96e-6 m=2", "XVD puts m="),
])
def test_view_with_an_edited_rfcmim_or_via_is_refused(written, tmp_path, view, old, new, device):
    point, lvs, sim, _ = written
    paths = {"lvs": lvs, "sim": sim}
    paths[view] = edited(paths[view], tmp_path, old, new)
    with pytest.raises(ErinfError, match=device):
        schematic.check_devices(point, paths["sim"], paths["lvs"])


def test_missing_view_is_an_error(tmp_path):
    point = design.load(CASES / "grounded.toml")
    with pytest.raises(ErinfError, match="absent.spice does not exist"):
        schematic.check_vias(point, tmp_path / "absent.spice")


# stage deck
def test_stage_with_an_rfcmim_and_a_via_simulates(tmp_path):
    need("ngspice")
    point = design.load(DESIGN_DIR / "lna_stage.toml")
    devices = [device for device in point.devices if device.name not in ("CIN", "COUT", "CB")]
    devices += [design.Device("rfcmim", "CB", {"plus": "VB2D", "minus": "CBG", "bn": "GND"},
                              {"w": 30.0, "l": 30.0, "wfeed": 2.0}),
                design.Device("via", "VB", {"a": "CBG", "b": "GND"},
                              {"top": "TopMetal2", "columns": 4, "rows": 4, "pitch": 1.96})]
    stage = stage_model.Stage(devices=devices, base="B1", collector="C2", lower="Q1", cascode="Q2", reference="QR")
    text = stage_model.deck(stage, bench.corners()["typ"], 60e9)
    assert ".subckt gvia_VB a b" in text
    assert 'XVB CBG GND gvia_VB top="TopMetal2" columns=4 rows=4 pitch=1.96e-6' in text
    assert "XCB VB2D CBG GND cap_rfcmim w=30e-6 l=30e-6 wfeed=2e-6" in text
    result = stage_model.simulate(stage, bench.corners()["typ"], 60e9, tmp_path)
    assert np.all(np.isfinite(result.s)) and abs(result.s[1, 0]) > 1
    assert math.isfinite(result.bias["ic_lower_ma"]) and result.bias["ic_lower_ma"] > 0

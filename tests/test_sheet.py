import shutil
from pathlib import Path

import pytest

from erinf import design, schematic, sheet
from erinf.errors import ErinfError

from conftest import ROOT, need

CASES = ROOT / "tests" / "cases" / "sheet"
DESIGN_DIR = ROOT / "design" / "lna"


def lines_point(*lines, ports=("GND",)):
    devices = [design.Device("line", name, {"a": a, "b": b}, {"w": 10.0, "length": 100.0}, {"meander": False})
               for name, a, b in lines]
    return design.DesignPoint("lines", list(ports), devices, Path("lines.toml"))


def written(cell, folder):
    """Write the schematic of a case's design point and netlist it: the point, LVS and simulation views."""
    shutil.copy(CASES / f"{cell}.toml", folder)
    shutil.copy(DESIGN_DIR / "tline.sym", folder)
    point = design.load(folder / f"{cell}.toml")
    sheet.write(point, folder / f"{cell}.sch", "pytest", folder)
    lvs, sim, *_ = schematic.netlist(cell, folder, folder / "netlist")
    return point, lvs, sim


@pytest.fixture(scope="module")
def joined(tmp_path_factory):
    need("xschem")
    return written("joined", tmp_path_factory.mktemp("joined"))


# kept names

def test_port_keeps_its_name():
    assert sheet.kept_names(lines_point(("TL1", "A", "IN"), ports=("IN",))) == {"A": "IN", "IN": "IN"}


@pytest.mark.parametrize("ports", [("IN", "OUT"), ("OUT", "IN")])
def test_first_port_wins(ports):
    kept = sheet.kept_names(lines_point(("TL1", "IN", "OUT"), ports=ports))
    assert kept == {"IN": ports[0], "OUT": ports[0]}


@pytest.mark.parametrize("order", [1, -1])
def test_chain_of_lines_merges_three_nets(order):
    lines = [("TLS1", "N1", "NS1"), ("TLB1", "N1", "B1")][::order]
    assert sheet.kept_names(lines_point(*lines)) == {"B1": "B1", "N1": "B1", "NS1": "B1"}


# writing

def test_forty_eight_merged_nets_fit(tmp_path):
    point = lines_point(*[(f"TL{k}", f"N{k}", "GND") for k in range(48)])
    text = sheet.write(point, tmp_path / "lines.sch", "pytest", DESIGN_DIR)
    assert text.count("lvs_ignore=open") == 48


def test_forty_nine_merged_nets_are_refused(tmp_path):
    point = lines_point(*[(f"TL{k}", f"N{k}", "GND") for k in range(49)])
    with pytest.raises(ErinfError, match="49 merged nets need more lanes"):
        sheet.write(point, tmp_path / "lines.sch", "pytest", DESIGN_DIR)


@pytest.mark.parametrize("symbol, message", [
    ("no_pins.sym", "has no pins"),
    ("absent.sym", "does not exist"),
])
def test_garbled_symbol_is_refused(symbol, message):
    with pytest.raises(ErinfError, match=f"{symbol} {message}"):
        sheet.symbol_pins(CASES / symbol)


def test_written_schematic_netlists_as_the_design_point(joined):
    point, lvs, sim = joined
    schematic.check_devices(point, sim, lvs)
    placed = schematic.instances(lvs)
    assert not [name for name, (_, model, _) in placed.items() if model.lower().startswith("tline")]
    assert placed["CIN"][0] == ["B1", "IN"]
    assert placed["Q1"][0][:2] == ["OUT", "B1"]


def test_lane_of_a_left_pin_in_the_first_column_misses_the_hubs(tmp_path):
    need("xschem")
    point, lvs, sim = written("hub", tmp_path)
    schematic.check_devices(point, sim, lvs)


# device check

@pytest.mark.parametrize("view, old, new, device", [
    ("sim", "Nx=2", "Nx=3", "XQ1"),
    ("sim", "l=3e-6", "l=3.00000001e-6", "XRB"),
    ("sim", "XRB VCC N1 GND", "XRB N1 VCC GND", "XRB"),
    ("lvs", "XCIN B1 IN", "XCIN N1 IN", "XCIN"),
    ("sim", "XRC VCC C1 GND rppd w=0.5e-6 l=2e-6 m=1 b=0\n", "", "missing RC"),
    ("lvs", ".ends", "XTLB B1 B1 GND tline_TLB w=10e-6 length=100e-6 meander=0\n.ends", "extra TLB"),
    ("sim", "meander=0", "meander=0 m=2", "XTLB puts m="),
])
def test_view_unlike_the_design_point_is_refused(joined, tmp_path, view, old, new, device):
    point, lvs, sim = joined
    paths = {"lvs": lvs, "sim": sim}
    text = paths[view].read_text()
    assert old in text
    paths[view] = tmp_path / paths[view].name
    paths[view].write_text(text.replace(old, new))
    with pytest.raises(ErinfError, match=device):
        schematic.check_devices(point, paths["sim"], paths["lvs"])


@pytest.mark.parametrize("length", ["3u", "3.000000001e-6"])
def test_equal_size_written_otherwise_is_accepted(joined, tmp_path, length):
    point, lvs, sim = joined
    changed = tmp_path / sim.name
    changed.write_text(sim.read_text().replace("l=3e-6", f"l={length}"))
    schematic.check_devices(point, changed, lvs)

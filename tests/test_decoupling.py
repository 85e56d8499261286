import shutil
import tomllib
from pathlib import Path

import pytest
import tomli_w

from erinf import bench, design, lna_bench, schematic, sheet, size

from conftest import ROOT, need

DESIGN = ROOT / "design" / "lna"


def shared_node(folder):
    """A copy of the LNA's design point with both collector stubs and their decoupling on VCC itself."""
    data = tomllib.loads((DESIGN / "lna.toml").read_text())
    for line in ("TLC1", "TLC2"):
        data["line"][line]["nodes"]["b"] = "VCC"
    for cap in ("CDEC1", "CDEC2"):
        data["rfcmim"][cap]["nodes"]["plus"] = "VCC"
    for feed in ("RF1", "RF2"):
        del data["resistor"][feed]
    (folder / "lna.toml").write_text(tomli_w.dumps(data))
    return folder


def stability(folder, corner_name="typ"):
    for name in ("tline.sym", "gvia.sym", "conn.sym"):
        shutil.copy(DESIGN / name, folder / name)
    point = design.load(folder / "lna.toml")
    sheet.write(point, folder / "lna.sch", "tests/test_decoupling.py", folder, directions=size.DIRECTIONS)
    lvs, sim, lines, _ = schematic.netlist("lna", folder, folder / "netlist")
    views = lna_bench.Views(Path(sim), Path(lines), Path(lvs))
    corner = bench.corners()[corner_name]
    return lna_bench.sp_figures(folder / "sp", size.own_header(corner, 1.5), views, float(corner["temp"]),
                                DESIGN / "benches" / "lna_sp.sp")


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    need("xschem")
    need("ngspice")
    written = tmp_path_factory.mktemp("written")
    (written / "lna.toml").write_bytes((DESIGN / "lna.toml").read_bytes())
    shared = shared_node(tmp_path_factory.mktemp("shared"))
    return {"written": stability(written), "shared": stability(shared)}


def test_stubs_on_one_supply_node_are_unstable(figures):
    # the loop from stage 2's output through TLC2, the shared node and TLC1 back to stage 1's output
    assert figures["shared"]["k_min"] < 1


def test_stubs_decoupled_on_their_own_are_stable(figures):
    assert figures["written"]["k_min"] > 1
    assert figures["written"]["b1_min"] > 0


def test_the_copy_differs_only_in_the_supply_nodes(tmp_path):
    point = design.load(shared_node(tmp_path) / "lna.toml")
    written = design.load(DESIGN / "lna.toml")
    assert {device.name for device in written.devices} - {device.name for device in point.devices} == {"RF1", "RF2"}
    assert point.device("TLC1").nodes["b"] == point.device("TLC2").nodes["b"] == "VCC"

import shutil
import subprocess

import pytest

from erinf import bench, design, schematic, spice

from conftest import ROOT, need

BENCH = ROOT / "design" / "lna" / "benches" / "stage_dc.sp"
PATCH = ROOT / "tests" / "faults" / "no_reference_base_resistor.patch"
DESIGN_RATIO = 9.0
NAMES = ("mirror_ratio", "vce_min", "ic1_ma", "iref_ma")
EXTREMES = ("fast", "slow")


def stage_ratio(netlist, corner_name, folder):
    corner = bench.corners()[corner_name]
    return bench.run(bench.deck(BENCH, netlist, corner), folder / corner_name, NAMES)


def error_pct(ratio):
    return abs(ratio / DESIGN_RATIO - 1) * 100


@pytest.mark.parametrize("corner", EXTREMES)
def test_mirror_ratio_holds_at_the_extremes(corner, tmp_path):
    need("ngspice")
    need("xschem")
    views = schematic.netlist("lna_stage", ROOT / "design" / "lna", tmp_path / "netlist")
    lvs_view = next(path for path in views if path.name.endswith(".lvs.spice"))
    figures = stage_ratio(lvs_view, corner, tmp_path)
    assert error_pct(figures["mirror_ratio"]) < 5, figures


def test_mirror_without_reference_base_resistor_drifts(tmp_path):
    need("ngspice")
    need("patch")
    copy = tmp_path / "copy"
    touched = [line[6:].strip() for line in PATCH.read_text().splitlines() if line.startswith("+++ b/")]
    for name in touched:
        (copy / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, copy / name)
    subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(PATCH)], check=True, capture_output=True)
    point = design.load(copy / "design" / "lna" / "lna_stage.toml")
    assert "RBR" not in [device.name for device in point.devices]
    # the design point and the LVS view agree device by device (tests/test_netlist.py)
    netlist = tmp_path / "patched.lvs.spice"
    netlist.write_text(spice.lvs_netlist(point))

    errors = {corner: error_pct(stage_ratio(netlist, corner, tmp_path)["mirror_ratio"]) for corner in EXTREMES}
    assert max(errors.values()) > 5, errors

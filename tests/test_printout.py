"""What erinf netlist and erinf layout print besides the files they wrote, and the aligned tables."""

import re
import subprocess
import sys
from collections import Counter

from erinf import design, printout

from conftest import ROOT, need

STAGE = ROOT / "design" / "lna" / "lna_stage.toml"


def erinf(*args):
    return subprocess.run([sys.executable, "-m", "erinf.cli", *args], cwd=ROOT, capture_output=True, text=True)


def test_columns_are_as_wide_as_their_widest_cell():
    assert printout.aligned(["a", "long head"], [["wide cell", "1"], ["b", "22"]]) == [
        "a          long head", "wide cell  1", "b          22"]
    assert printout.aligned(["only", "a head"], []) == ["only  a head"]


def test_netlist_prints_the_views_contents(tmp_path):
    need("xschem")
    done = erinf("netlist", "--cell", "lna_stage", "--out", str(tmp_path))
    assert done.returncode == 0, done.stderr
    point = design.load(STAGE)
    kinds = Counter(device.kind for device in point.devices)
    lines = done.stdout.splitlines()
    assert lines[0] == "lna_stage: ports IN, OUT, VCC, GND; both views hold every device of lna_stage.toml"
    assert lines[1] == f"  simulation view: {len(point.devices)} devices (" + ", ".join(
        f"{count} {kind}" for kind, count in sorted(kinds.items())) + ")"
    assert lines[2] == f"  LVS view: {len(point.devices) - kinds['line'] - kinds['via']} devices, each line, via " \
                       "and connection a short"
    total = sum(line.size["length"] for line in point.of_kind("line"))
    assert lines[3] == f"  lines: {kinds['line']} of TopMetal2, {total / 1e3:.3f} mm in all, each an RLGC ladder " \
                       "in the lines file and again in the one cut for the sp_high bench"
    assert [line.split()[1] for line in lines[4:]] == [str(tmp_path / f"lna_stage.{view}.spice")
                                                       for view in ("lvs", "sim", "lines", "lines_high")]


def test_layout_prints_the_cell_and_its_lines(tmp_path):
    need("klayout")
    gds = tmp_path / "lna_stage.gds"
    done = erinf("layout", "--cell", "lna_stage", "--out", str(gds))
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert re.fullmatch(r"lna_stage: \d+\.\d x \d+\.\d um", lines[0])
    assert re.split(r"\s{2,}", lines[1].strip()) == ["line", "width (um)", "drawn length (um)", "design length (um)"]
    point = design.load(STAGE)
    rows = {cells[0]: cells[1:] for cells in (line.split() for line in lines[2:2 + len(point.of_kind("line"))])}
    assert rows == {line.name: [f"{line.size['w']:.2f}", f"{line.size['length']:.1f}", f"{line.size['length']:.1f}"]
                    for line in point.of_kind("line")}
    assert lines[-2:] == ["no parallel runs of lines closer than the least pitch of their widths", f"wrote {gds}"]

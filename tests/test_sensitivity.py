import shutil
from pathlib import Path

import pytest

from erinf import bench, design, lna_bench, networks, schematic, sensitivity, sheet, size
from erinf.errors import ErinfError

from conftest import need
from test_decoupling import DESIGN, shared_node

SIM = """** hand-written
.subckt lna RFIN RFOUT VCC GND
XCDEC1 VD1 CDEC1G GND cap_rfcmim w=16.7e-6 l=16.7e-6 wfeed=2e-6
XCDEC2 VD2 CDEC2G GND cap_rfcmim w=10e-6 l=12e-6 wfeed=3e-6
XVCDEC1 CDEC1G GND gvia_VCDEC1 top="Metal5" columns=17 rows=17 pitch=0.48e-6
XVCDEC2 CDEC2G GND gvia_VCDEC2 top="Metal5" columns=9 rows=9 pitch=0.48e-6
XVE1 E1V GND gvia_VE1 top="TopMetal2" columns=5 rows=5 pitch=1.96e-6
XTLE1 E1 E1V GND tline_TLE1 w=10e-6 length=186e-6 meander=1
.ends
"""
LINES = """* hand-written
.subckt tline_TLE1 a b gnd w=10u length=186u meander=1
L0 a b 8.433591e-12
.ends tline_TLE1
.subckt gvia_VCDEC1 a b top="Metal5" columns=17 rows=17 pitch=0.48u
R1 a m 1.245675e-01 tc1=0.00353 tc2=0
L1 m b 1.877124e-13
.ends gvia_VCDEC1
.subckt gvia_VCDEC2 a b top="Metal5" columns=9 rows=9 pitch=0.48u
R1 a m 3.1e-01 tc1=0.00353 tc2=0
L1 m b 3.3e-13
.ends gvia_VCDEC2
.subckt gvia_VE1 a b top="TopMetal2" columns=5 rows=5 pitch=1.96u
R1 a m 1.521818e-01 tc1=0.00353 tc2=0
L1 m b 1.112828e-12
.ends gvia_VE1
"""


def written(folder, sim=SIM, lines=LINES):
    views = lna_bench.Views(folder / "lna.sim.spice", folder / "lna.lines.spice", folder / "lna.lvs.spice")
    views.sim.write_text(sim)
    views.lines.write_text(lines)
    views.lvs.write_text("* hand-written\n")
    return views


def values(path, prefix):
    """Each element's value by name, for the elements whose name starts with prefix, subcircuit by subcircuit."""
    found, subcircuit = {}, None
    for row in path.read_text().splitlines():
        fields = row.split()
        if fields and fields[0].lower() == ".subckt":
            subcircuit = fields[1]
        elif fields and fields[0].startswith(prefix):
            found[(subcircuit, fields[0])] = (fields[1:3], float(fields[3]))
    return found


def model_inductance(w_um, l_um, wfeed_um):
    elements = {name: value for name, _, _, _, value in networks.rfcmim_elements(w_um, l_um, wfeed_um, "typ")}
    return elements["Lmim"] + elements["Lfeed"]


def test_returns_doubled_and_decoupling_added(tmp_path):
    views = written(tmp_path)
    perturbed = sensitivity.perturb(views, tmp_path / "perturbed", "typ")

    before, after = values(views.lines, "L"), values(perturbed.views.lines, "L")
    assert after[("tline_TLE1", "L0")] == before[("tline_TLE1", "L0")]
    for stack in ("gvia_VCDEC1", "gvia_VCDEC2", "gvia_VE1"):
        assert after[(stack, "L1")][1] == 2 * before[(stack, "L1")][1]

    added = values(perturbed.views.sim, "LDOUBLED_")
    assert added[("lna", "LDOUBLED_CDEC1")] == (["CDEC1G_DOUBLED", "CDEC1G"],
                                                 model_inductance(16.7, 16.7, 2) + 1.877124e-13)
    assert added[("lna", "LDOUBLED_CDEC2")] == (["CDEC2G_DOUBLED", "CDEC2G"], model_inductance(10, 12, 3) + 3.3e-13)
    placed = schematic.instances(perturbed.views.sim)
    assert placed["CDEC1"][0] == ["VD1", "CDEC1G_DOUBLED", "GND"]
    assert perturbed.changes == 5
    assert perturbed.summary() == "ground returns doubled: 3 via stacks; CDEC1 +16.4 pH, CDEC2 +12.7 pH"


def with_high(folder, lines=LINES):
    views = written(folder)
    high = folder / "lna.lines_high.spice"
    high.write_text(lines.replace("L0 a b 8.433591e-12", "L0 a n1 4.2e-12\nL1 n1 b 4.2e-12"))
    return lna_bench.Views(views.sim, views.lines, views.lvs, high)


def test_returns_doubled_in_the_high_lines_too(tmp_path):
    views = with_high(tmp_path)
    perturbed = sensitivity.perturb(views, tmp_path / "perturbed", "typ")
    assert perturbed.views.high == tmp_path / "perturbed" / "lna.lines_high.spice"
    before, after = values(views.high, "L"), values(perturbed.views.high, "L")
    assert after[("tline_TLE1", "L1")] == before[("tline_TLE1", "L1")]
    for stack in ("gvia_VCDEC1", "gvia_VCDEC2", "gvia_VE1"):
        assert after[(stack, "L1")][1] == 2 * before[(stack, "L1")][1]

    kept = sensitivity.perturb(views, tmp_path / "kept", "typ", ("CDEC2",), returns=False)
    assert kept.views.high.read_text() == views.high.read_text()


def test_high_lines_with_other_via_stacks_fail(tmp_path):
    views = with_high(tmp_path, LINES.replace("L1 m b 3.3e-13", "L1 m b 3.4e-13"))
    with pytest.raises(ErinfError, match="holds other via stacks than"):
        sensitivity.perturb(views, tmp_path / "perturbed", "typ")
    assert not (tmp_path / "perturbed").exists()


def test_decoupling_alone_leaves_the_returns_as_drawn(tmp_path):
    views = written(tmp_path)
    perturbed = sensitivity.perturb(views, tmp_path / "perturbed", "typ", ("CDEC2",), returns=False)
    assert perturbed.views.lines.read_text() == LINES
    assert perturbed.changes == 1
    assert perturbed.summary() == "ground returns as drawn; CDEC2 +12.7 pH"


@pytest.mark.parametrize("view, old, new, message", [
    ("sim", "XCDEC2 ", "XCOTHER ", "has no capacitor XCDEC2"),
    ("lines", "L1 m b 3.3e-13", "L1 m b 3.3e-1x3", "'3.3e-1x3' is not a SPICE number"),
    ("lines", "L1 m b 3.3e-13", "L1 m b 0", "0 is not a positive inductance"),
    ("lines", "L1 m b 3.3e-13", "", "gvia_VCDEC2 holds no inductor"),
    ("lines", ".subckt gvia_VE1", ".subckt other_VE1", "places the via stacks VCDEC1, VCDEC2, VE1, the lines file"),
    ("sim", "XVE1 E1V", "XVE1 CDEC2G", "bottom plate CDEC2G reaches XVCDEC2, XVE1, not one via stack alone"),
])
def test_broken_view_fails(tmp_path, view, old, new, message):
    texts = {"sim": SIM, "lines": LINES}
    texts[view] = texts[view].replace(old, new, 1)
    views = written(tmp_path, texts["sim"], texts["lines"])
    with pytest.raises(ErinfError, match=message):
        sensitivity.perturb(views, tmp_path / "perturbed", "typ")
    assert not (tmp_path / "perturbed").exists()


def shared_views(folder):
    for name in ("tline.sym", "gvia.sym", "conn.sym"):
        shutil.copy(DESIGN / name, folder / name)
    point = design.load(shared_node(folder) / "lna.toml")
    sheet.write(point, folder / "lna.sch", "tests/test_sensitivity.py", folder, directions=size.DIRECTIONS)
    lvs, sim, lines, _ = schematic.netlist("lna", folder, folder / "netlist")
    return lna_bench.Views(Path(sim), Path(lines), Path(lvs))


def perturbed_figures(folder, views, corner_name, **options):
    corner = bench.corners()[corner_name]
    found, _ = sensitivity.figures(folder, size.own_header(corner, 1.5), views, corner, **options)
    return found


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    need("xschem")
    need("ngspice")
    lvs, sim, lines, high = schematic.netlist("lna", DESIGN, tmp_path_factory.mktemp("committed"))
    return {"committed": lna_bench.Views(Path(sim), Path(lines), Path(lvs), Path(high)),
            "shared": shared_views(tmp_path_factory.mktemp("shared"))}


def test_shared_node_unstable_in_the_sensitivity_run(tmp_path, views):
    assert perturbed_figures(tmp_path, views["shared"], "typ")["k_min"] < 1


def test_committed_design_stable_with_returns_doubled(tmp_path, views):
    found = perturbed_figures(tmp_path, views["committed"], "fast", capacitors=())
    assert found["k_min"] > 1
    assert found["b1_min"] > 0


def test_committed_design_stable_with_returns_and_decoupling_doubled(tmp_path, views):
    found = perturbed_figures(tmp_path, views["committed"], "fast")
    assert found["k_min"] > 1
    assert found["b1_min"] > 0


def test_committed_design_stable_above_the_band_with_returns_and_decoupling_doubled(tmp_path, views):
    corner = bench.corners()["fast"]
    found, perturbed = sensitivity.high_figures(tmp_path, size.own_header(corner, 1.5), views["committed"], corner)
    assert perturbed.views.high.name == "lna.lines_high.spice"
    assert found["k_high_min"] > 1
    assert found["b1_high_min"] > 0


# The review's cases on the written design: a series R and L and a shunt C added at each terminal on top of the
# planned connections, at the fast corner, judged from 1 GHz to the top of sp_high

def review_figures(folder, views, devices, l_h):
    corner = bench.corners()["fast"]
    copy = lna_bench.Views(folder / "lna.sim.spice", views.lines, views.lvs, views.high)
    copy.sim.write_text(sensitivity.added_at_terminals(views.sim, devices, 0.5, l_h, 5e-15))
    header = size.own_header(corner, 1.5)
    return (lna_bench.sp_figures(folder / "sp", header, copy, float(corner["temp"]), DESIGN / "benches" / "lna_sp.sp"),
            lna_bench.sp_high_figures(folder / "sp_high", header, copy, DESIGN / "benches" / "lna_sp.sp"))


def test_committed_design_stable_with_5_ph_more_at_each_cascode_terminal(tmp_path, views):
    band, high = review_figures(tmp_path, views["committed"], ("Q2", "Q4"), 5e-12)
    assert band["k_min"] > 1 and high["k_high_min"] > 1
    assert band["b1_min"] > 0 and high["b1_high_min"] > 0


@pytest.mark.xfail(strict=True, reason="listed miss: with 10 pH, 0.5 ohm and 5 fF more at each terminal of Q2 and Q4 "
                   "the committed design reads K of 0.65 at 122.3 GHz at fast (B1 0.014 at 123 GHz); 5 pH holds")
def test_committed_design_stable_with_10_ph_more_at_each_cascode_terminal(tmp_path, views):
    band, high = review_figures(tmp_path, views["committed"], ("Q2", "Q4"), 10e-12)
    assert band["k_min"] > 1 and high["k_high_min"] > 1
    assert band["b1_min"] > 0 and high["b1_high_min"] > 0


def test_shorted_instance_becomes_a_zero_volt_source(tmp_path):
    views = written(tmp_path)
    text = sensitivity.short_instances(views.sim, ("CDEC2",))
    assert "VSHORTED_CDEC2 VD2 CDEC2G dc 0" in text.splitlines()
    assert "XCDEC2" not in text and "XCDEC1 VD1 CDEC1G" in text


def test_opened_instances_are_left_out(tmp_path):
    views = written(tmp_path)
    rows = sensitivity.short_instances(views.sim, (), ("CDEC2", "VCDEC2")).splitlines()
    assert not [row for row in rows if row.startswith(("XCDEC2", "XVCDEC2"))]
    assert len(rows) == len(SIM.splitlines()) - 2


@pytest.mark.parametrize("names, opened, message", [
    (("RD9",), (), "no instance XRD9"), ((), (), "none"), (("CDEC1", "cdec1"), (), "name one twice"),
    ((), ("CDEC9",), "no instance XCDEC9"), ((), ("CDEC2", "cdec2"), "name one twice"),
    (("CDEC2",), ("CDEC2",), "both shorted and opened")])
def test_short_of_a_missing_or_repeated_instance_fails(tmp_path, names, opened, message):
    views = written(tmp_path)
    with pytest.raises(ErinfError, match=message):
        sensitivity.short_instances(views.sim, names, opened)


def test_block_loss_raised_by_its_share(tmp_path):
    views = written(tmp_path)
    text, added = sensitivity.add_loss(views.sim, ("CDEC2",), "typ", 0.1)
    elements = {name: value for name, _, _, _, value in networks.rfcmim_elements(10, 12, 3, "typ")}
    assert added["CDEC2"] == pytest.approx(0.1 * (elements["Rmim"] + elements["Rskin"]), rel=1e-12)
    rows = text.splitlines()
    assert f"RLOSS_CDEC2 VD2 VD2_LOSS {added['CDEC2']!r}" in rows
    assert any(row.startswith("XCDEC2 VD2_LOSS CDEC2G GND") for row in rows)


@pytest.mark.parametrize("blocks, share, message", [(("CIN",), 0.1, "no capacitor XCIN"),
                                                    (("CDEC1",), 0.0, "adds no loss"),
                                                    (("CDEC1",), -0.1, "adds no loss"),
                                                    (("XVE1",), 0.1, "no capacitor")])
def test_block_loss_of_a_missing_block_or_no_share_fails(tmp_path, blocks, share, message):
    views = written(tmp_path)
    with pytest.raises(ErinfError, match=message):
        sensitivity.add_loss(views.sim, blocks, "typ", share)


def without_damping(folder, views, corner_name, names):
    corner = bench.corners()[corner_name]
    return sensitivity.without(folder, size.own_header(corner, 1.5), views, corner, names,
                               DESIGN / "benches" / "lna_sp.sp")


def test_committed_design_without_its_stub_feeds_reads_k_below_1(tmp_path, views):
    assert without_damping(tmp_path, views["committed"], "fast", ("RF1", "RF2"))["k_min"] < 1


def test_committed_design_with_its_cascode_base_damping_reads_k_above_1(tmp_path, views):
    found = lna_bench.sp_figures(tmp_path, size.own_header(bench.corners()["fast"], 1.5), views["committed"], 0.0,
                                 DESIGN / "benches" / "lna_sp.sp")
    assert found["k_min"] > 1


@pytest.mark.xfail(strict=True, reason="the series rppd at the cascode base is not what holds K in this design: with "
                   "RD1 and RD2 shorted the LNA reads K of 26.0 at 110 GHz at fast (erinf size's run on the committed "
                   "design), and before the connections stage 1 alone read K of 0.95 at 60 GHz against 0.53 with RD1")
def test_committed_design_without_its_cascode_base_damping_reads_k_below_1(tmp_path, views):
    assert without_damping(tmp_path, views["committed"], "fast", ("RD1", "RD2"))["k_min"] < 1


TERMINAL_SIM = """** hand-written
.subckt lna RFIN RFOUT VCC GND
XQ1 C1 B1 E1 GND npn13G2 Nx=8
XQ2 C2 VB2 C1 GND npn13G2 Nx=8
XRD1 VB2 VB2D GND rppd w=80e-6 l=0.5e-6 m=1 b=0
.ends
"""


def test_parts_added_at_each_terminal(tmp_path):
    path = tmp_path / "lna.sim.spice"
    path.write_text(TERMINAL_SIM)
    rows = sensitivity.added_at_terminals(path, ("Q2",), 0.5, 5e-12, 5e-15).splitlines()
    assert "XQ2 Q2_C_DOUBLED Q2_B_DOUBLED Q2_E_DOUBLED GND npn13G2 Nx=8" in rows
    assert "RDOUBLED_Q2_b Q2_B_DOUBLED Q2_B_DOUBLED_M 0.5" in rows
    assert "LDOUBLED_Q2_b Q2_B_DOUBLED_M VB2 5e-12" in rows
    assert "CDOUBLED_Q2_b Q2_B_DOUBLED GND 5e-15" in rows
    assert "LDOUBLED_Q2_e Q2_E_DOUBLED_M C1 5e-12" in rows
    assert "XQ1 C1 B1 E1 GND npn13G2 Nx=8" in rows
    assert sum(row.startswith(("R", "L", "C")) for row in rows) == 9


def test_no_capacitor_added_when_c_is_zero(tmp_path):
    path = tmp_path / "lna.sim.spice"
    path.write_text(TERMINAL_SIM)
    rows = sensitivity.added_at_terminals(path, ("Q1", "Q2"), 1.0, 1e-11, 0).splitlines()
    assert not [row for row in rows if row.startswith("C")]
    assert sum(row.startswith("L") for row in rows) == 6


@pytest.mark.parametrize("devices, r, l, c, message", [
    (("Q3",), 0.5, 5e-12, 5e-15, "no instance XQ3"),
    (("RD1",), 0.5, 5e-12, 5e-15, "not an npn13G2"),
    (("Q2", "q2"), 0.5, 5e-12, 5e-15, "name one twice"),
    ((), 0.5, 5e-12, 5e-15, "none"),
    (("Q2",), 0, 5e-12, 5e-15, "R of 0"),
    (("Q2",), 0.5, -1e-12, 5e-15, "L of -1e-12"),
    (("Q2",), 0.5, 5e-12, float("nan"), "C of nan"),
])
def test_terminal_parts_refused(tmp_path, devices, r, l, c, message):
    path = tmp_path / "lna.sim.spice"
    path.write_text(TERMINAL_SIM)
    with pytest.raises(ErinfError, match=message):
        sensitivity.added_at_terminals(path, devices, r, l, c)

import json
import math
import re
import subprocess
from dataclasses import replace

import pytest
from scipy import integrate

from erinf import cascade, conn, design, kit, linecap, schematic, sensitivity, tline, via
from erinf.errors import ErinfError

from conftest import ROOT, need

DESIGN_DIR = ROOT / "design" / "lna"
CASES = ROOT / "tests" / "cases"
POINT = design.load(DESIGN_DIR / "lna.toml")
EMITTER = conn.Connection("Metal2", "TopMetal2", 7, 2, 2.15, "TopMetal2", 4.05, 9.45)
JOIN = conn.Connection("Metal2", "Metal2", 0, 0, 0, "Metal2", 14.8, 2.705)


# the run's partial self-inductance

def test_run_inductance_of_a_long_bar_by_hand():
    # Grover's bar, L = (mu0 l / 2 pi) [ln(2 l / (w + t)) + 1/2 + 0.2235 (w + t) / l], for TopMetal2 (t = 3 um) of
    # w = 2 um and l = 100 um: 2e-7 x 100e-6 x [ln(200 / 5) + 0.5 + 0.2235 x 5 / 100]
    # = 2e-11 x [3.68888 + 0.5 + 0.01118] = 2e-11 x 4.20006 = 84.001 pH
    assert conn.thickness("TopMetal2") == pytest.approx(3.0)
    assert conn.run_inductance("TopMetal2", 2.0, 100.0) == pytest.approx(84.001e-12, rel=1e-4)


@pytest.mark.parametrize("width, thickness, length", [(14.8, 0.49, 2.705), (2.24, 0.42, 11.45), (20.0, 20.0, 20.0)])
def test_bar_inductance_against_the_integral(width, thickness, length):
    # the partial self-inductance is mu0 / (4 pi a^2 b^2) times the integral of 1 / r over the bar twice, which
    # folds to 8 times the integral of (a - x)(b - y)(l - z) / r over one octant
    def integrand(z, y, x):
        return (width - x) * (thickness - y) * (length - z) / math.sqrt(x * x + y * y + z * z)

    value, _ = integrate.tplquad(integrand, 0, width, 0, thickness, 0, length, epsabs=1e-10, epsrel=1e-9)
    numeric = 1e-7 * 8 * value / (width * thickness) ** 2 * 1e-6
    assert via.bar_inductance(width * 1e-6, thickness * 1e-6, length * 1e-6) == pytest.approx(numeric, rel=1e-6)


def test_short_wide_bar_is_far_under_grovers_long_bar():
    # Grover's form is for l >> w + t; for the cascode join's Metal2 (14.8 x 0.49 x 2.705 um) it gives 0.41 pH
    grover = 2e-7 * 2.705e-6 * (math.log(2 * 2.705 / 15.29) + 0.5 + 0.2235 * 15.29 / 2.705)
    assert grover == pytest.approx(0.41e-12, rel=0.01)
    assert conn.run_inductance("Metal2", 14.8, 2.705) < 0.75 * grover


@pytest.mark.parametrize("size", [(0.0, 1e-6, 1e-6), (1e-6, -1e-6, 1e-6), (1e-6, 1e-6, 0.0), (math.nan, 1e-6, 1e-6)])
def test_bar_of_no_size_is_refused(size):
    with pytest.raises(ErinfError, match="not a positive length"):
        via.bar_inductance(*size)


# the stack and the run together

def test_stack_plus_run_is_the_two_pieces():
    # R of the run: 0.011 ohm per square x 9.45 / 4.05 = 0.025667 ohm
    stack = via.Stack("Metal2", "TopMetal2", 7, 2, 2.15)
    resistance, inductance = conn.impedance(EMITTER)
    assert conn.run_resistance("TopMetal2", 4.05, 9.45) == pytest.approx(0.011 * 9.45 / 4.05, rel=1e-9)
    assert resistance == pytest.approx(via.resistance(stack) + 0.011 * 9.45 / 4.05, rel=1e-9)
    assert inductance == pytest.approx(via.inductance(stack) + conn.run_inductance("TopMetal2", 4.05, 9.45), rel=1e-9)
    tc1, tc2 = tline.metal_tc()
    hot, _ = conn.impedance(EMITTER, 100.0)
    assert hot == pytest.approx(resistance * (1 + tc1 * 73 + tc2 * 73 ** 2), rel=1e-9)


def test_connection_without_a_stack_is_its_run():
    run = (conn.run_resistance("Metal2", 14.8, 2.705), conn.run_inductance("Metal2", 14.8, 2.705))
    assert conn.impedance(JOIN) == run


def test_capacitance_from_magics_coefficients_by_hand():
    # Metal2 over Metal1: 67.225 aF/um2 and 49.543 aF/um; 14.8 x 2.705 um is 40.034 um2 and 35.01 um of edge
    assert linecap.tech_coefficients(metal="Metal2")[1:] == (67.225, 49.543)
    assert conn.capacitance(JOIN) == pytest.approx((40.034 * 67.225 + 35.01 * 49.543) * 1e-18, rel=1e-4)
    # a Metal1 run over the substrate: 35.015 aF/um2 and 39.585 aF/um
    assert linecap.tech_coefficients(metal="Metal1")[1:] == (35.015, 39.585)


def test_subcircuit_holds_half_the_capacitance_at_each_end():
    text = conn.subcircuit("KQ1E", EMITTER)
    rows = {row.split()[0]: row.split() for row in text.splitlines() if row and row[0] in "CRL"}
    assert rows["CA"][1:3] == ["a", "gnd"] and rows["CB"][1:3] == ["b", "gnd"]
    half = conn.capacitance(EMITTER) / 2
    assert float(rows["CA"][3]) == pytest.approx(half, rel=1e-6)
    assert float(rows["CB"][3]) == pytest.approx(half, rel=1e-6)
    resistance, inductance = conn.impedance(EMITTER)
    assert rows["R1"][1:3] == ["a", "m"] and float(rows["R1"][3]) == pytest.approx(resistance, rel=1e-6)
    assert rows["L1"][1:3] == ["m", "b"] and float(rows["L1"][3]) == pytest.approx(inductance, rel=1e-6)
    assert ".subckt conn_KQ1E a b gnd " in text


# geometry that the kit can't build

@pytest.mark.parametrize("change, message", [
    ({"w": 0.0}, "width of 0 um is not a positive length"),
    ({"w": -4.05}, "width of -4.05 um is not a positive length"),
    ({"length": 0.0}, "length of 0 um is not a positive length"),
    ({"length": -1.0}, "length of -1 um is not a positive length"),
    ({"length": math.inf}, "length of inf um is not a positive length"),
    ({"w": 1.995}, "width of 1.995 um is under TopMetal2's least width of 2 um"),
    ({"metal": "Metal3"}, "on Metal3 is on neither of its stack's metals"),
    ({"top": "Metal9"}, "top 'Metal9' is not a metal of the kit"),
    ({"bottom": "TopMetal2", "top": "Metal2", "metal": "Metal2", "w": 1.0}, "Metal2 does not lie above TopMetal2"),
    ({"columns": 0}, "columns=0 must be a whole number of at least 1"),
    ({"pitch": 1.95}, r"the pitch is under TopVia2's size and space, 0\.9 \+ 1\.06 = 1\.96 um"),
])
def test_unbuildable_connection_is_refused(change, message):
    with pytest.raises(ErinfError, match=message):
        conn.check(replace(EMITTER, **change))


def test_width_at_the_least_is_taken():
    conn.check(replace(EMITTER, w=2.0))


@pytest.mark.parametrize("change", [{"columns": 1}, {"rows": 1}, {"pitch": 0.48}])
def test_connection_without_a_stack_gives_no_cuts(change):
    with pytest.raises(ErinfError, match="has no stack, so its columns, rows and pitch must be 0"):
        conn.check(replace(JOIN, **change))


@pytest.mark.parametrize("old, new, message", [
    ("length = 2.705", "length = 0", "length must be a positive number of um, not 0"),
    ("length = 2.705", "length = -2.705", "length must be a positive number of um"),
    ("w = 14.8", "w = 0", "w must be a positive number of um, not 0"),
    ('metal = "Metal2"\nw = 14.8', 'metal = "Metal2"\nw = "wide"', "w must be a positive number of um"),
    ("columns = 0\nrows = 0\npitch = 0\nmetal = \"Metal2\"\nw = 14.8",
     "columns = -1\nrows = 0\npitch = 0\nmetal = \"Metal2\"\nw = 14.8", "columns must be a number of at least 0"),
])
def test_design_point_with_a_garbled_connection_is_refused(tmp_path, old, new, message):
    text = (DESIGN_DIR / "lna.toml").read_text()
    block = re.search(r"^\[conn\.KQ2E\]\n(?:(?!\[).*\n)*", text, re.MULTILINE)[0]
    assert old in block
    path = tmp_path / "lna.toml"
    path.write_text(text.replace(block, block.replace(old, new)))
    with pytest.raises(ErinfError, match=f"conn KQ2E: {message}"):
        design.load(path)


# the plan against the PCell

@pytest.fixture(scope="module")
def pcell_terminals(tmp_path_factory):
    need("klayout")
    out = tmp_path_factory.mktemp("pcell") / "terminals.json"
    done = subprocess.run(["klayout", "-zz", "-r", str(CASES / "conn" / "terminals.py"), "-rd", f"out={out}"],
                          env=kit.klayout_env(), capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    return {int(nx): boxes for nx, boxes in json.loads(out.read_text()).items()}


@pytest.mark.parametrize("nx", [4, 8])
def test_terminals_are_where_the_pcell_draws_them(pcell_terminals, nx):
    drawn = sorted(tuple(round(value, 6) for value in box[1:]) + (box[0],) for box in pcell_terminals[nx])
    planned = sorted(tuple(round(value, 6) for value in conn.terminal(nx, name)[1:]) + (conn.terminal(nx, name)[0],)
                     for name in "cbe")
    assert drawn == planned


@pytest.mark.parametrize("nx, base_metal", [(4, "Metal5"), (8, "TopMetal2")])
def test_plan_spans_each_terminal_and_no_more(nx, base_metal):
    roles = conn.plan(nx, base_metal, 16.7)
    for role, name in (("lower_e", "e"), ("lower_b", "b"), ("lower_c", "c"), ("upper_c", "c")):
        _, start, end, _, _ = conn.terminal(nx, name)
        width, _ = via.footprint(conn.stack(roles[role]))
        assert end - start - 2 * via.cut_pitch(roles[role].top) < width <= end - start + 1e-9, role
    assert conn.stack(roles["upper_e"]) is None and conn.stack(roles["upper_b"]) is None
    assert roles["lower_b"].top == base_metal


# the connections in the views

@pytest.fixture(scope="module")
def views(tmp_path_factory):
    need("xschem")
    lvs, sim, lines, _ = schematic.netlist("lna", DESIGN_DIR, tmp_path_factory.mktemp("views"))
    return lvs, sim, lines


def without_row(sim, name, folder, twice=False):
    text = sim.read_text()
    row = re.search(rf"^X{name} .*\n(?:\+.*\n)*", text, re.MULTILINE)[0]
    path = folder / "lna.sim.spice"
    path.write_text(text.replace(row, row + row if twice else ""))
    return path


def test_every_connection_is_placed_once_with_its_geometry(views):
    _, sim, lines = views
    schematic.check_connections(POINT, sim)
    # three at each terminal of Q1 to Q4, and one to each cascode base's two bypasses
    assert len(POINT.of_kind("conn")) == 16
    text = lines.read_text()
    for joint in POINT.of_kind("conn"):
        assert text.count(f".subckt conn_{joint.name} ") == 1


def test_connection_missing_from_the_view_fails(views, tmp_path):
    _, sim, _ = views
    with pytest.raises(ErinfError, match="conn KQ2B is placed 0 times"):
        schematic.check_connections(POINT, without_row(sim, "KQ2B", tmp_path))


def test_connection_placed_twice_fails(views, tmp_path):
    _, sim, _ = views
    with pytest.raises(ErinfError, match="conn KQ1E is placed 2 times"):
        schematic.check_connections(POINT, without_row(sim, "KQ1E", tmp_path, twice=True))


def test_connection_of_another_width_fails(views, tmp_path):
    _, sim, _ = views
    path = tmp_path / "lna.sim.spice"
    path.write_text(sim.read_text().replace("w=14.8e-6", "w=14.9e-6", 1))
    with pytest.raises(ErinfError, match="differs from the design point"):
        schematic.check_connections(POINT, path)


def test_lvs_view_merges_each_connection_into_the_element_it_meets(views):
    lvs, _, _ = views
    placed = schematic.instances(lvs)
    assert not [name for name, (_, model, _) in placed.items() if model.lower().startswith("conn_")]
    assert placed["Q1"][0] == ["C1", "B1", "GND", "GND"]
    assert placed["Q2"][0] == ["C2", "VB2", "C1", "GND"]
    assert placed["Q3"][0] == ["C3", "B3", "GND", "GND"]
    assert placed["Q4"][0] == ["C4", "VB4", "C3", "GND"]
    assert placed["RD1"][0][:2] == ["VB2", "VB2D"]
    sides = {joint.nodes["a"].upper() for joint in POINT.of_kind("conn")}
    assert not sides & {net.upper() for nets, _, _ in placed.values() for net in nets}


def test_stage_characterisation_holds_its_connections():
    stage = cascade.stage_of(POINT.devices, 1)
    names = {device.name for device in stage.devices}
    assert {"KQ1E", "KQ1B", "KQ1C", "KQ2E", "KQ2B", "KQ2C", "KCB1"} <= names
    assert not {"KQ3B", "KCB2"} & names


# the margin run

def test_margin_run_doubles_every_connections_inductance(views, tmp_path):
    _, _, lines = views
    text, returns, connections = sensitivity.double_returns(lines)
    nominal = sensitivity.connection_inductances(lines)
    assert connections == nominal
    assert sorted(nominal) == sorted(joint.name for joint in POINT.of_kind("conn"))
    doubled = tmp_path / "doubled.spice"
    doubled.write_text(text)
    again = sensitivity.connection_inductances(doubled)
    for name, value in nominal.items():
        assert value == pytest.approx(conn.impedance(schematic.connection(POINT.device(name)))[1], rel=1e-6)
        assert again[name] == pytest.approx(2 * value, rel=1e-12)
    assert len(returns) == len(POINT.of_kind("via"))


def test_connection_without_an_inductor_fails_the_margin_run(views, tmp_path):
    _, _, lines = views
    garbled = tmp_path / "lna.lines.spice"
    garbled.write_text(re.sub(r"^L1 m b \S+\n(?=CB b gnd \S+\n\.ends conn_KQ2B)", "", lines.read_text(),
                              flags=re.MULTILINE))
    with pytest.raises(ErinfError, match="conn_KQ2B holds no inductor"):
        sensitivity.double_returns(garbled)

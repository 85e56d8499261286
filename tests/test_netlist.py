import math
import re
import shlex

import pytest

from erinf import design, drawing, ladder, schematic, spice, stability
from erinf.errors import ErinfError

from conftest import ROOT, need

DESIGN_DIR = ROOT / "design" / "lna"
POINT = design.load(DESIGN_DIR / "lna_stage.toml")
CASES = ROOT / "tests" / "cases" / "netlist"
OWN_SUBCIRCUITS = {POINT.cell} | {f"tline_{line.name}" for line in POINT.of_kind("line")}
MODELS = {"hbt": "npn13G2", "resistor": "rppd", "capacitor": "cap_cmim", "line": "tline"}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}
PORT_SYMBOLS = ("devices/ipin.sym", "devices/opin.sym", "devices/iopin.sym")


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    assert match, f"{text!r} is not a SPICE number"
    return float(match[1]) * SUFFIXES.get(match[2], 1)


def parse(text):
    """Ports and devices of the one .subckt in a netlist: name -> (model, nets, params)."""
    ports, devices = None, {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            ports = fields[2:]
        elif fields[0][0] in "Xx":
            positional = [field for field in fields[1:] if "=" not in field]
            params = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
            devices[fields[0]] = (positional[-1], positional[:-1], params)
    return ports, devices


def symbol_defaults(path):
    """Attributes an instance of an xschem symbol takes from the symbol's template."""
    match = re.search(r'template="(.*?)"', path.read_text(), re.DOTALL)
    return dict(token.split("=", 1) for token in shlex.split(match[1]))


def instances(path):
    """Instances of an xschem schematic: (symbol, attributes) in file order."""
    found = []
    for match in re.finditer(r"^C \{([^}]*)\} \S+ \S+ \d+ \d+ \{(.*?)\}", path.read_text(),
                             re.MULTILINE | re.DOTALL):
        found.append((match[1], dict(token.split("=", 1) for token in shlex.split(match[2]))))
    return found


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    need("xschem")
    lvs, sim, lines, high = schematic.netlist(POINT.cell, DESIGN_DIR, tmp_path_factory.mktemp("netlist"))
    return {"lvs": lvs.read_text(), "sim": sim.read_text(), "lines": lines.read_text(), "high": high.read_text(),
            "sim_path": sim, "high_path": high}


def test_lvs_view_drops_each_line_and_ties_its_ends(views):
    _, devices = parse(views["lvs"])
    assert not [name for name, (model, _, _) in devices.items() if model == "tline"]
    net_of = {}
    for device in POINT.devices:
        if device.kind != "line":
            nets = devices[f"X{device.name}"][1]
            net_of.update(zip(device.nodes.values(), nets))
    for line in POINT.of_kind("line"):
        assert net_of[line.nodes["a"]] == net_of[line.nodes["b"]], line.name


def test_simulation_view_has_each_line_as_an_instance(views):
    _, devices = parse(views["sim"])
    for line in POINT.of_kind("line"):
        model, nets, params = devices[f"X{line.name}"]
        assert (model, nets) == (f"tline_{line.name}", [line.nodes["a"], line.nodes["b"], "GND"])
        assert set(params) == {"w", "length", "meander"}
        assert math.isclose(number(params["w"]), line.size["w"] * 1e-6)
        assert math.isclose(number(params["length"]), line.size["length"] * 1e-6)
        assert params["meander"] == str(int(line.extra["meander"]))


def test_lines_file_holds_each_ladder(views):
    text = views["lines"]
    assert text.startswith(f"* TopMetal2 lines of {POINT.cell}, written by erinf netlist --cell {POINT.cell}")
    for line in POINT.of_kind("line"):
        built = ladder.build(line.name, line.size["w"], line.size["length"], line.extra["meander"])
        assert ladder.subcircuit(built) in text, line.name
        assert re.search(rf"^\.subckt tline_{line.name} a b gnd w=.* meander={int(line.extra['meander'])}$",
                         text, re.MULTILINE), line.name


def test_high_lines_file_holds_each_ladder_cut_for_the_top(views):
    text = views["high"]
    assert views["high_path"].name == f"{POINT.cell}.lines_high.spice"
    assert text.startswith(f"* TopMetal2 lines of {POINT.cell} cut for 500 GHz, written by erinf netlist --cell "
                           f"{POINT.cell}")
    for line in POINT.of_kind("line"):
        built = ladder.build(line.name, line.size["w"], line.size["length"], line.extra["meander"],
                             top=stability.F_HIGH)
        assert ladder.subcircuit(built) in text, line.name
        assert built.sections > ladder.build(line.name, line.size["w"], line.size["length"]).sections
    # the same subcircuits with the same geometry as in the lines file
    heads = [[row for row in views[name].splitlines() if row.startswith(".subckt")] for name in ("lines", "high")]
    assert heads[0] == heads[1] and heads[0]


@pytest.mark.parametrize("old, new", [
    ("length=300e-6", "length=310e-6"),
    ("XTLC C2 VCC GND", "XTLC C2 VCC 0"),
    ("XTLC C2 VCC GND", "XTLC VCC C2 GND"),
    ("meander=1", "meander=0"),
    ("tline_TLC", "tline_TLE"),
    ("XTLE E1 GND GND tline_TLE w=10e-6 length=100e-6 meander=0", "*"),
])
def test_simulation_view_unlike_the_design_point_is_refused(views, tmp_path, old, new):
    changed = tmp_path / "lna_stage.sim.spice"
    assert old in views["sim"]
    changed.write_text(views["sim"].replace(old, new, 1))
    with pytest.raises(ErinfError, match=r"lna_stage\.sim\.spice: .*(TLC|TLE)"):
        schematic.check_lines(POINT, changed)


def test_simulation_view_as_written_passes_the_check(views):
    schematic.check_lines(POINT, views["sim_path"])


@pytest.mark.parametrize("view", ["lvs", "sim"])
def test_no_own_subcircuit_carries_m(views, view):
    _, devices = parse(views[view])
    carrying = [name for name, (model, _, params) in devices.items()
                if model in OWN_SUBCIRCUITS and "m" in {key.lower() for key in params}]
    assert not carrying


def test_lvs_view_agrees_with_the_design_point_device_by_device(views):
    ports, devices = parse(views["lvs"])
    reference_ports, reference = parse(spice.lvs_netlist(POINT))
    assert ports == reference_ports == POINT.ports
    assert set(devices) == set(reference)
    for name, (model, nets, params) in reference.items():
        got_model, got_nets, got_params = devices[name]
        assert (got_model, got_nets) == (model, nets), name
        assert set(got_params) == set(params), name
        for key, value in params.items():
            assert math.isclose(number(got_params[key]), number(value)), f"{name} {key}"


def test_schematic_values_equal_the_design_point():
    placed = instances(DESIGN_DIR / f"{POINT.cell}.sch")
    ports = [attributes["lab"] for symbol, attributes in placed if symbol in PORT_SYMBOLS]
    assert ports == POINT.ports
    devices = {attributes["name"]: (symbol, attributes) for symbol, attributes in placed
               if not symbol.startswith("devices/") and symbol not in (drawing.GROUND_SYMBOL, drawing.SUPPLY_SYMBOL)}
    assert set(devices) == {device.name for device in POINT.devices}
    for device in POINT.devices:
        symbol, attributes = devices[device.name]
        assert attributes["model"] == MODELS[device.kind], device.name
        if device.kind == "hbt":
            assert int(attributes["Nx"]) == device.size["nx"], device.name
            continue
        for key, um in device.size.items():
            assert math.isclose(number(attributes[key]), um * 1e-6), f"{device.name} {key}"
        if device.kind == "resistor":
            assert (attributes["body"], attributes["b"]) == (device.nodes["bn"], "0"), device.name
        if device.kind == "line":
            assert symbol == "tline.sym" and attributes["lvs_ignore"] == "short", device.name
            assert "m" not in attributes, device.name
            placed = symbol_defaults(DESIGN_DIR / symbol) | attributes
            assert placed["meander"] == str(int(device.extra["meander"])), device.name
            assert placed["gnd"] == "GND", device.name


def test_missing_schematic_is_an_error(tmp_path):
    with pytest.raises(ErinfError, match="schematic .*lna_stage.sch does not exist"):
        schematic.netlist("lna_stage", tmp_path, tmp_path / "out")


@pytest.mark.parametrize("case, message", [
    ("nokit_symbol", "lacks symbol.*nokit/npn13G2.sym"),
    ("shorted_ports", "xschem failed on the lvs view"),
])
def test_broken_schematic_is_an_error(tmp_path, case, message):
    need("xschem")
    with pytest.raises(ErinfError, match=message):
        schematic.netlist("lna_stage", CASES / case, tmp_path)


@pytest.mark.parametrize("extra", [{}, {"meander": 1}])
def test_line_without_a_true_or_false_meander_is_refused(extra):
    line = next(device for device in POINT.of_kind("line") if device.name == "TLE")
    changed = design.Device(line.kind, line.name, line.nodes, line.size, extra)
    with pytest.raises(ErinfError, match="meander"):
        schematic.meander(POINT, changed)

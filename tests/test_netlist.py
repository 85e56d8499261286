import math
import re
import shlex

import pytest

from erinf import design, schematic, spice
from erinf.errors import ErinfError

from conftest import ROOT, need

DESIGN_DIR = ROOT / "design" / "lna"
POINT = design.load(DESIGN_DIR / "lna_stage.toml")
CASES = ROOT / "tests" / "cases" / "netlist"
OWN_SUBCIRCUITS = {"tline", POINT.cell}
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
    lvs, sim = schematic.netlist(POINT.cell, DESIGN_DIR, tmp_path_factory.mktemp("netlist"))
    return {"lvs": lvs.read_text(), "sim": sim.read_text()}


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
        assert (model, nets) == ("tline", [line.nodes["a"], line.nodes["b"]])
        assert math.isclose(number(params["w"]), line.size["w"] * 1e-6)
        assert math.isclose(number(params["length"]), line.size["length"] * 1e-6)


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
               if not symbol.startswith("devices/")}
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

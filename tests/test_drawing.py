import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
import zlib

import pytest

from erinf import design, drawing, lna_drawing, render, schematic
from erinf.errors import ErinfError

from conftest import ROOT, need

DESIGN_DIR = ROOT / "design" / "lna"
CASES = ROOT / "tests" / "cases"
CELLS = ("lna", "lna_stage")
DOC = ROOT / "doc"


def joined_drawing(folder):
    """A drawing of the sheet case 'joined': N1 merges into B1 and C1 into OUT in the LVS view."""
    for name in drawing.OWN_SYMBOLS:
        shutil.copy(DESIGN_DIR / name, folder)
    shutil.copy(CASES / "sheet" / "joined.toml", folder)
    point = design.load(folder / "joined.toml")
    d = drawing.Drawing(point, folder)
    d.port("IN", (-400, 0))
    d.place("CIN", -300, 0, rot=1, text="above")
    d.place("TLB", -120, 0, rot=3, text="below")
    d.place("RB", -200, -60, text="left")
    d.place("Q1", 0, 0, text="low")
    d.place("RC", 20, -160, text="right")
    d.place("TLC", 100, -100, rot=3, text="above")
    n1, c1 = (-200, 0), (20, -100)
    d.wire("port IN", "CIN.minus")
    d.wire("CIN.plus", n1, "TLB.a")
    d.wire(n1, "RB.n")
    d.supply("RB.p")
    d.wire("TLB.b", "Q1.b")
    d.ground("Q1.e")
    d.wire("Q1.bn", (50, 0))
    d.ground((50, 0))
    d.wire("Q1.c", c1, "RC.n")
    d.supply("RC.p")
    d.wire(c1, "TLC.a")
    d.port("OUT", (200, -100))
    d.wire("TLC.b", "port OUT")
    d.port("VCC", (-400, -200))
    d.wire("port VCC", (-360, -200))
    d.supply((-360, -200))
    d.port("GND", (-400, -300))
    d.wire("port GND", (-360, -300))
    d.ground((-360, -300))
    return d


# the writer's own connectivity

def test_joined_case_netlists_as_its_design_point(tmp_path):
    need("xschem")
    d = joined_drawing(tmp_path)
    drawing.write(d, tmp_path / "joined.sch", "pytest", directions={"IN": "in", "OUT": "out"})
    lvs, sim, *_ = schematic.netlist("joined", tmp_path, tmp_path / "netlist")
    schematic.check_devices(d.point, sim, lvs)
    placed = schematic.instances(lvs)
    assert placed["RB"][0][:2] == ["VCC", "B1"]
    assert placed["RC"][0][:2] == ["VCC", "OUT"]


def test_merged_nets_carry_one_open_label_each(tmp_path):
    text = drawing.write(joined_drawing(tmp_path), tmp_path / "joined.sch", "pytest")
    assert len(re.findall(r"lab=N1 lvs_ignore=open", text)) == 1
    assert len(re.findall(r"lab=C1 lvs_ignore=open", text)) == 1
    assert "lab=B1 lvs_ignore" not in text


def change(kind):
    """The joined drawing with one fault of the given kind."""
    def short(d):
        d.wire("RB.p", (-200, -120), (-150, -120), (-150, 0))

    def opened(d):
        d.wires.remove((d.at("TLB.b"), d.at("Q1.b")))

    def labelled(d):
        d.label("RB.n", "N1")

    def split(d):
        d.wires.remove(((-200, 0), d.at("RB.n")))
        d.wire("RB.n", (-200, -20))

    def unplaced(d):
        del d.places["RC"]
        d.order.remove("RC")

    def stray(d):
        d.wire((500, 500), (600, 500))

    def misnamed(d):
        d.name("C1", (999, 999))

    def portless(d):
        del d.ports["GND"]

    return {"short": short, "open": opened, "labelled": labelled, "split": split, "unplaced": unplaced,
            "stray": stray, "misnamed": misnamed, "portless": portless}[kind]


@pytest.mark.parametrize("kind, message", [
    ("short", "joins N1 and VCC"),
    ("open", r"leaves (Q1\.b|TLB\.b) \(net B1\) unconnected"),
    ("labelled", "N1 of joined becomes B1 in the LVS view"),
    ("split", "N1 of joined becomes B1 in the LVS view"),
    ("unplaced", "does not place RC"),
    ("stray", r"wire at \(\d+, 500\) that reaches no pin"),
    ("misnamed", "names C1 at"),
    ("portless", "no pin for port.* GND"),
])
def test_faulty_drawing_is_refused(tmp_path, kind, message):
    d = joined_drawing(tmp_path)
    change(kind)(d)
    with pytest.raises(ErinfError, match=message):
        drawing.write(d, tmp_path / "joined.sch", "pytest")


def test_diagonal_wire_is_refused(tmp_path):
    d = joined_drawing(tmp_path)
    with pytest.raises(ErinfError, match="not horizontal or vertical"):
        d.wire("RB.p", "RC.p")


@pytest.mark.parametrize("name, message", [("Q1", "places Q1 twice"), ("QX", "design point lacks")])
def test_device_placed_twice_or_unknown_is_refused(tmp_path, name, message):
    d = joined_drawing(tmp_path)
    with pytest.raises(ErinfError, match=message):
        d.place(name, 900, 900)


def test_wire_ending_inside_another_joins_it(tmp_path):
    d = joined_drawing(tmp_path)
    pieces, _ = drawing.connect(d)
    # RB.n's wire meets the CIN to TLB wire at its end, and that wire is cut there
    assert ((-270, 0), (-200, 0)) in pieces and ((-200, 0), (-150, 0)) in pieces


@pytest.mark.parametrize("rot, flip, expected", [
    (0, 0, (20, -30)), (1, 0, (30, 20)), (2, 0, (-20, 30)), (3, 0, (-30, -20)),
    (0, 1, (-20, -30)), (1, 1, (30, -20)),
])
def test_turned_pin_follows_xschem(rot, flip, expected):
    assert drawing.turned(20, -30, rot, flip) == expected


@pytest.mark.parametrize("value, unit, text", [
    (1989.8, "ohm", "1.99 kohm"), (999.6, "ohm", "1 kohm"), (999.4, "ohm", "999 ohm"),
    (1.9e-13, "F", "190 fF"), (2.406e-12, "F", "2.41 pF"), (10.0, "ohm", "10 ohm"),
])
def test_engineering_values(value, unit, text):
    assert drawing.engineering(value, unit) == text


@pytest.mark.parametrize("value", [0.0, -1.0, float("nan"), float("inf")])
def test_engineering_refuses_what_is_no_value(value):
    with pytest.raises(ErinfError):
        drawing.engineering(value, "ohm")


# the committed schematics

def device_texts(cell):
    """Each device's value rows from the committed schematic, by the name row that heads them."""
    point = design.load(DESIGN_DIR / f"{cell}.toml")
    names = {device.name for device in point.devices}
    rows = re.findall(r"^T \{([^}]*)\} ", (DESIGN_DIR / f"{cell}.sch").read_text(), re.MULTILINE)
    texts, current = {}, None
    for row in rows:
        if row in names:
            current = row
            texts[current] = []
        elif current:
            texts[current].append(row)
    return point, texts


@pytest.mark.parametrize("cell", CELLS)
def test_committed_schematic_is_drawn_as_its_drawing_gives(cell):
    need("ngspice")
    point = design.load(DESIGN_DIR / f"{cell}.toml")
    text = (DESIGN_DIR / f"{cell}.sch").read_text()
    command = re.match(r"v \{xschem version=\S+ file_version=\S+ written by ([^}]*)\}", text)[1]
    again = drawing.write(lna_drawing.DRAWINGS[cell](point, DESIGN_DIR), "/dev/null", command,
                          notes=lna_drawing.NOTES[cell], directions=lna_drawing.DIRECTIONS[cell])
    assert again == text


@pytest.mark.parametrize("cell", CELLS)
def test_every_line_shows_its_width_and_length_in_um(cell):
    point, texts = device_texts(cell)
    for line in point.of_kind("line"):
        rows = texts[line.name]
        assert rows[0] == f"w {line.size['w']:g} um", line.name
        assert rows[1].startswith(f"l {line.size['length']:g} um"), line.name
        assert ("meander" in rows[1]) == bool(line.extra["meander"]), line.name


@pytest.mark.parametrize("cell", CELLS)
def test_every_resistor_and_capacitor_shows_its_value_with_its_unit(cell):
    point, texts = device_texts(cell)
    for device in point.devices:
        unit = {"resistor": "ohm", "capacitor": "F", "rfcmim": "F"}.get(device.kind)
        if unit:
            assert re.fullmatch(rf"[\d.]+ [kMmunpf]?{unit}", texts[device.name][0]), device.name
            assert texts[device.name][1] == f"{device.size['w']:g} x {device.size['l']:g} um", device.name


def test_values_agree_with_the_kit_symbols_closed_forms():
    # hand calculation from the expressions in the kit's rppd and cap_rfcmim symbols: RB1 is 0.5 x 3.6 um,
    # R = 70e-6 / w + 260 * l / (w + 6e-9) = 140 + 1849.8 = 1989.8 ohm, and CH1 (the second bypass, sized by its
    # resonance alone) is 8.2 x 8.2 um, C = w * l * 1.5e-3 + 2 * (w + l) * 40e-12 = 100.86 fF + 1.31 fF = 102.2 fF
    _, texts = device_texts("lna")
    ohm = float(texts["RB1"][0].split()[0]) * 1e3
    farad = float(texts["CH1"][0].split()[0]) * 1e-15
    assert texts["RB1"][0].endswith(" kohm") and math.isclose(ohm, 1989.8, rel_tol=0.02)
    assert texts["CH1"][0].endswith(" fF") and math.isclose(farad, 102.2e-15, rel_tol=0.01)


@pytest.mark.parametrize("cell", CELLS)
def test_no_two_labels_overlap(cell, tmp_path):
    need("xschem")
    drawn = render.svg(DESIGN_DIR / f"{cell}.sch", tmp_path / f"{cell}.svg")
    boxes = render.text_boxes(drawn.read_text())
    point = design.load(DESIGN_DIR / f"{cell}.toml")
    assert len(boxes) > 3 * len(point.devices)
    assert render.overlaps(boxes) == []


@pytest.mark.parametrize("cell", CELLS)
def test_each_netlist_holds_every_element_of_the_design_point_once(cell, tmp_path):
    need("xschem")
    lvs, sim, *_ = schematic.netlist(cell, DESIGN_DIR, tmp_path)
    point = design.load(DESIGN_DIR / f"{cell}.toml")
    schematic.check_devices(point, sim, lvs)
    schematic.check_lines(point, sim)
    schematic.check_vias(point, sim)


def dropped(cell, name, folder):
    """A copy of the cell's design point without one device."""
    text = (DESIGN_DIR / f"{cell}.toml").read_text()
    kind = design.load(DESIGN_DIR / f"{cell}.toml").device(name).kind
    block = re.search(rf"^\[{kind}\.{name}\]\n(?:(?!\[).*\n)*", text, re.MULTILINE)
    path = folder / f"{cell}.toml"
    path.write_text(text.replace(block[0], ""))
    return design.load(path)


@pytest.fixture(scope="module")
def lna_views(tmp_path_factory):
    need("xschem")
    lvs, sim, *_ = schematic.netlist("lna", DESIGN_DIR, tmp_path_factory.mktemp("views"))
    return lvs, sim


@pytest.mark.parametrize("name", ["TLB1", "RB1", "Q3", "VE1", "CS1", "MBGN5", "KQ2B"])
def test_design_point_with_one_element_dropped_fails(lna_views, tmp_path, name):
    lvs, sim = lna_views
    point = dropped("lna", name, tmp_path)
    assert name not in {device.name for device in point.devices}
    with pytest.raises(ErinfError, match=name):
        schematic.check_devices(point, sim, lvs)


def test_instance_written_twice_fails(lna_views, tmp_path):
    lvs, sim = lna_views
    text = sim.read_text()
    row = re.search(r"^XRB1 .*$", text, re.MULTILINE)[0]
    twice = tmp_path / "lna.sim.spice"
    twice.write_text(text.replace(row, f"{row}\n{row}"))
    with pytest.raises(ErinfError, match="XRB1"):
        schematic.check_devices(design.load(DESIGN_DIR / "lna.toml"), twice, lvs)


# pictures

@pytest.mark.parametrize("cell", CELLS)
def test_committed_picture_shows_the_committed_schematic(cell):
    data = (DOC / f"{cell}_schematic.png").read_bytes()
    found = render.texts(data)
    digest = hashlib.sha256((DESIGN_DIR / f"{cell}.sch").read_bytes()).hexdigest()
    assert found["Software"] == f"written by erinf schematic --cell {cell} --png doc/{cell}_schematic.png"
    assert found["Source"] == f"{cell}.sch sha256 {digest}", "run make schematic-png"


def tiny_png():
    def chunk(kind, body):
        return len(body).to_bytes(4, "big") + kind + body + (zlib.crc32(kind + body) & 0xFFFFFFFF).to_bytes(4, "big")
    header = (1).to_bytes(4, "big") * 2 + bytes([8, 0, 0, 0, 0])
    return (b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header) + chunk(b"IDAT", zlib.compress(b"\0\0"))
            + chunk(b"IEND", b""))


def test_text_chunks_go_in_and_come_out():
    data = render.with_text(tiny_png(), {"Software": "written by pytest", "Source": "x.sch sha256 0"})
    assert render.texts(data) == {"Software": "written by pytest", "Source": "x.sch sha256 0"}
    assert [kind for kind, _ in render.chunks(data)] == [b"IHDR", b"tEXt", b"tEXt", b"IDAT", b"IEND"]


@pytest.mark.parametrize("spoil, message", [
    (lambda data: data[:-6], "cut short"),
    (lambda data: data[:20] + bytes([data[20] ^ 1]) + data[21:], "fails its CRC"),
    (lambda data: b"GIF89a" + data[6:], "not a PNG"),
    (lambda data: data[:-12], "end with IEND"),
])
def test_spoilt_png_is_refused(spoil, message):
    with pytest.raises(ErinfError, match=message):
        render.chunks(spoil(tiny_png()))


# label boxes

def box_svg(*texts):
    rows = "".join(f'<text font-size="{size}" transform="translate({x}, {y}){turn}" >{string}</text>\n'
                   for string, size, x, y, turn in texts)
    return f"<svg>\n{rows}</svg>\n"


@pytest.mark.parametrize("gap, overlapping", [(-1.0, True), (1.0, False)])
@pytest.mark.parametrize("order", [1, -1])
def test_boxes_just_over_and_just_clear(gap, overlapping, order):
    # "AB" at size 10 is 12 wide: the second text starts 1 before its end, or 1 after it
    texts = [("AB", 10, 0, 0, ""), ("CD", 10, 12 + gap, 0, "")][::order]
    assert bool(render.overlaps(render.text_boxes(box_svg(*texts)))) == overlapping


def test_turned_text_runs_upwards():
    boxes = render.text_boxes(box_svg(("ABCD", 10, 100, 100, " rotate(270)")))
    assert boxes[0][0] == pytest.approx((91, 76, 102, 100))


@pytest.mark.parametrize("svg_text, message", [
    (box_svg(("AB", 10, 0, 0, " rotate(90)")), "turned by 90"),
    ('<svg><text font-size="x" transform="translate(0, 0)">AB</text></svg>', "can't read"),
    ("<svg></svg>", "holds no text"),
])
def test_garbled_svg_is_refused(svg_text, message):
    with pytest.raises(ErinfError, match=message):
        render.text_boxes(svg_text)


def test_empty_schematic_has_no_frame(tmp_path):
    (tmp_path / "empty.sch").write_text("v {xschem version=3.4.7 file_version=1.2}\nG {}\n")
    with pytest.raises(ErinfError, match="nothing|no instance"):
        render.frame(tmp_path / "empty.sch")


# xschem in an empty environment

def test_first_error_is_the_rc_files():
    log = (CASES / "drawing" / "xschem_rc_error.txt").read_text()
    assert schematic.first_error(log) == ("Tcl_AppInit() error: can not execute "
                                          "$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc, please fix: "
                                          "can't read \"env(PWD)\": no such variable Line No: 54")


def test_clean_log_names_no_error():
    assert schematic.first_error((CASES / "drawing" / "xschem_clean.txt").read_text()) is None


def test_missing_symbol_is_the_first_error_when_the_rc_file_ran():
    log = "Sourcing rc\nl_s_d(): Symbol not found: ground.sym\nError: undriven node: B1\n"
    assert schematic.first_error(log) == "l_s_d(): Symbol not found: ground.sym"


def test_netlist_runs_with_only_home_path_and_pdk_root(tmp_path):
    need("xschem")
    home = tmp_path / "home"
    home.mkdir()
    env = {"HOME": str(home), "PATH": os.environ["PATH"], "PDK_ROOT": os.environ["PDK_ROOT"]}
    done = subprocess.run([sys.executable, "-m", "erinf.cli", "netlist", "--cell", "lna_stage",
                           "--out", str(tmp_path / "out")], cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=300)
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "out" / "lna_stage.lvs.spice").is_file()
    assert (home / ".xschem").is_dir()

import dataclasses
import tomllib

import klayout.db as db
import pytest

from erinf import design
from erinf.errors import ErinfError
from erinf.layout import check_pitches, readback, run
from erinf.layout import primitives as draw
from erinf.layout.pitch import gds_pitch_faults, least_pitch_um

from conftest import ROOT, need

CASES = tomllib.loads((ROOT / "tests" / "cases" / "layout" / "lines.toml").read_text())
POINT = design.load(ROOT / "design" / "lna" / "lna_stage.toml")
MEANDERS = ("meander", "meander_odd")


def write(tmp_path, lines):
    """A GDS whose top cell holds lines: (name, centreline points, width)."""
    layout = db.Layout()
    layout.dbu = draw.DBU
    cell = layout.create_cell("case")
    for name, points, width in lines:
        draw.line(cell, name, points, width)
    path = tmp_path / "case.gds"
    layout.write(str(path))
    return path


def straight(case):
    return [db.DPoint(0, 0), db.DPoint(case["length"], 0)]


def meander(case, pitch=None):
    return draw.meander_points(db.DPoint(0, 0), db.DVector(0, 1), case["length"], case["width"],
                               pitch or case["pitch"], case["runs"], case["lead"])


def centreline(name):
    case = CASES[name]
    return straight(case) if name == "straight" else meander(case)


def ground(name):
    case = CASES[name]
    return draw.ground([(centreline(name), case["width"])], case["margin"], case["strip"])


def side_by_side(labels):
    """Straight lines 40 um apart, one for each label."""
    return [(name, [db.DPoint(0, 40 * index), db.DPoint(50, 40 * index)], 10.0) for index, name in enumerate(labels)]


def test_straight_line_reads_back_its_width_and_length(tmp_path):
    case = CASES["straight"]
    [line] = readback.read(write(tmp_path, [("TL1", straight(case), case["width"])]))
    assert line.name == "TL1"
    assert line.width == pytest.approx(case["width"], abs=0.01)
    assert line.length == pytest.approx(case["length"], abs=0.01)


@pytest.mark.parametrize("name", MEANDERS)
def test_meander_centreline_is_the_asked_length(name):
    case = CASES[name]
    assert draw.centreline_length(meander(case)) == pytest.approx(case["length"], abs=0.01)


def test_meander_pitch_just_below_the_least_is_refused():
    case = CASES["meander"]
    least = least_pitch_um(case["width"])
    pitch = round(least - 0.01, 2)
    with pytest.raises(ErinfError, match=rf"pitch of {pitch:g} um is below the least pitch of {least:.3f} um"):
        meander(case, pitch)


def test_meander_pitch_just_above_the_least_is_drawn_clear_of_faults(tmp_path):
    case = CASES["meander"]
    pitch = draw.snap(least_pitch_um(case["width"]) + 0.01)
    points = meander(case, pitch)
    assert draw.centreline_length(points) == pytest.approx(case["length"], abs=0.01)
    assert gds_pitch_faults(write(tmp_path, [("TLM", points, case["width"])])) == []


def test_close_runs_fail_the_pitch_check(tmp_path):
    close = [("TLA", [db.DPoint(0, 0), db.DPoint(100, 0)], 10.0), ("TLB", [db.DPoint(0, 40), db.DPoint(100, 40)], 10.0)]
    with pytest.raises(ErinfError, match="closer than the least pitch.*TLA and TLB with edges 30 um apart"):
        check_pitches(write(tmp_path, close))


def test_runs_a_least_pitch_apart_pass_the_pitch_check(tmp_path):
    pitch = draw.snap(least_pitch_um(10) + 0.01)
    apart = [("TLA", [db.DPoint(0, 0), db.DPoint(100, 0)], 10.0),
             ("TLB", [db.DPoint(0, pitch), db.DPoint(100, pitch)], 10.0)]
    check_pitches(write(tmp_path, apart))


@pytest.mark.parametrize("name", MEANDERS)
def test_drawn_meander_reads_back_its_width_and_length(tmp_path, name):
    case = CASES[name]
    [line] = readback.read(write(tmp_path, [("TLM", meander(case), case["width"])]), ["TLM"])
    assert line.width == pytest.approx(case["width"], abs=0.01)
    assert line.length == pytest.approx(case["length"], abs=0.01)


@pytest.mark.parametrize("name", MEANDERS)
def test_every_bend_of_a_meander_is_mitred(name):
    case = CASES[name]
    points = meander(case)
    polygon = draw.line_polygon(points, case["width"])
    diagonals = [edge for edge in polygon.each_edge() if edge.dx() and edge.dy()]
    assert len(diagonals) == len(points) - 2


@pytest.mark.parametrize("name", MEANDERS)
def test_ground_under_a_meander_has_no_span_over_30_um(name):
    assert not draw.has_wide_span(ground(name))


def test_span_check_finds_a_plate_wider_than_30_um():
    plate = db.Region(draw.box(0, 0, 30.1, 30.1).to_itype(draw.DBU))
    strip = db.Region(draw.box(0, 0, 30.0, 200.0).to_itype(draw.DBU))
    assert draw.has_wide_span(plate)
    assert not draw.has_wide_span(strip)


@pytest.mark.parametrize("name", ("straight", *MEANDERS))
def test_no_slit_runs_under_a_line(name):
    line = db.Region(draw.line_polygon(centreline(name), CASES[name]["width"]).to_itype(draw.DBU))
    assert (line - ground(name)).is_empty()


@pytest.mark.parametrize("name", ("straight", *MEANDERS))
def test_slits_are_2_8_to_3_um_wide(name):
    plane = ground(name)
    closing = int(1.6 / draw.DBU)
    slits = plane.sized(closing).sized(-closing) - plane
    assert not slits.is_empty()
    assert slits.width_check(int(2.8 / draw.DBU)).is_empty()
    assert slits.sized(-int(1.5 / draw.DBU)).is_empty()


def test_label_given_twice_is_an_error(tmp_path):
    case = CASES["twice"]
    with pytest.raises(ErinfError, match="labelled twice"):
        readback.read(write(tmp_path, side_by_side(case["labels"])), case["asked"])


def test_missing_label_is_an_error(tmp_path):
    case = CASES["missing"]
    with pytest.raises(ErinfError, match="no label for line.*TL2"):
        readback.read(write(tmp_path, side_by_side(case["labels"])), case["asked"])


def test_label_off_every_line_is_an_error(tmp_path):
    layout = db.Layout()
    layout.dbu = draw.DBU
    cell = layout.create_cell("case")
    draw.line(cell, "TL1", [db.DPoint(0, 0), db.DPoint(50, 0)], 10.0)
    cell.shapes(layout.layer(*draw.LINE_LABEL)).insert(db.DText("TL2", db.DTrans(db.DVector(200, 200))))
    path = tmp_path / "case.gds"
    layout.write(str(path))
    with pytest.raises(ErinfError, match="TL2 lies on no edge"):
        readback.read(path, ["TL2"])


@pytest.fixture(scope="module")
def stage(tmp_path_factory):
    need("klayout")
    gds = tmp_path_factory.mktemp("layout") / "lna_stage.gds"
    run(POINT, gds)
    return gds


def test_stage_draws_each_line_of_its_design_point_and_labels_its_ports(stage):
    lines = {line.name: line for line in readback.read(stage)}
    assert set(lines) == {device.name for device in POINT.of_kind("line")}
    for device in POINT.of_kind("line"):
        assert lines[device.name].width == pytest.approx(device.size["w"], abs=0.01)
        assert lines[device.name].length == pytest.approx(device.size["length"], abs=0.01)

    layout = db.Layout()
    layout.read(str(stage))
    top = layout.top_cell()
    ports = set()
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == draw.PIN:
            ports |= {shape.text.string for shape in top.shapes(index).each(db.Shapes.STexts)}
    assert ports == set(POINT.ports)


def test_stage_lines_keep_the_least_pitch(stage):
    assert gds_pitch_faults(stage) == []


def ports(gds):
    """Each port's text and pin box on a metal of gds's top cell: name to (metal, box)."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    found = {}
    for metal in draw.METALS:
        index = layout.find_layer(draw.LAYERS[metal][0], draw.PIN)
        if index is None:
            continue
        shapes = list(top.shapes(index).each())
        boxes = [shape.dbbox() for shape in shapes if shape.is_box()]
        for text in (shape.dtext for shape in shapes if shape.is_text()):
            [pin] = [pin for pin in boxes if pin.contains(text.trans.disp.to_p())]
            found[text.string] = (metal, pin)
    return found, top.dbbox()


def test_stage_ports_in_and_out_are_tabs_on_metal5_or_higher(stage):
    found, edges = ports(stage)
    upper = draw.METALS[draw.METALS.index("Metal5"):]
    assert found["IN"][0] in upper and edges.contains(found["IN"][1].center())
    assert found["OUT"][0] in upper and found["OUT"][1].right == pytest.approx(edges.right, abs=0.001)
    assert (found["VCC"][0], found["GND"][0]) == ("Metal2", "Metal1")


def test_stage_ground_has_no_metal1_span_over_30_um(stage):
    layout = db.Layout()
    layout.read(str(stage))
    metal1 = layout.find_layer(*draw.LAYERS["Metal1"])
    assert not draw.has_wide_span(db.Region(layout.top_cell().shapes(metal1)).merged())


def test_klayout_failure_is_one_line_error(tmp_path, monkeypatch):
    need("klayout")
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ErinfError, match="klayout wrote no layout of lna_stage") as caught:
        run(POINT, tmp_path / "out.gds")
    assert "\n" not in str(caught.value)
    assert not (tmp_path / "out.gds").exists()


def test_devices_that_outgrow_their_places_are_an_error(tmp_path):
    need("klayout")
    devices = [dataclasses.replace(device, size={**device.size, "w": 30.0}) if device.name == "RD" else device
               for device in POINT.devices]
    with pytest.raises(ErinfError, match="RD at .* overlaps RCB"):
        run(dataclasses.replace(POINT, devices=devices), tmp_path / "out.gds")


def test_cell_without_generator_is_an_error(tmp_path):
    with pytest.raises(ErinfError, match="no layout generator for cell nocell"):
        run(dataclasses.replace(POINT, cell="nocell"), tmp_path / "out.gds")

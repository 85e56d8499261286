import dataclasses
import tomllib

import klayout.db as db
import pytest

from erinf import design
from erinf.errors import ErinfError
from erinf.layout import primitives as draw
from erinf.layout import readback, run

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


def meander(case):
    pitch = case["width"] + 2 * case["margin"] + draw.SLIT_UM
    return draw.meander_points(db.DPoint(0, 0), db.DVector(0, 1), case["length"], case["width"], pitch,
                               case["runs"], case["lead"])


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


def test_cell_without_generator_is_an_error(tmp_path):
    with pytest.raises(ErinfError, match="no layout generator for cell nocell"):
        run(dataclasses.replace(POINT, cell="nocell"), tmp_path / "out.gds")

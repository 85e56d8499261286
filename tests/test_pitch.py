import klayout.db as db
import pytest

from erinf.errors import ErinfError
from erinf.layout import primitives
from erinf.layout.pitch import gds_pitch_faults, least_pitch_um


def draw(path, lines):
    layout = db.Layout()
    layout.dbu = primitives.DBU
    top = layout.create_cell("lines")
    for name, points, width in lines:
        primitives.line(top, name, [db.DPoint(*point) for point in points], width)
    layout.write(str(path))
    return path


def meander(pitch):
    return [("TLC", [(0, 0), (0, 100), (-pitch, 100), (-pitch, 0), (-2 * pitch, 0), (-2 * pitch, 100)], 10)]


def test_meander_limbs_just_inside_the_pitch_fail(tmp_path):
    least = least_pitch_um(10)
    near = gds_pitch_faults(draw(tmp_path / "near.gds", meander(least - 0.01)))
    far = gds_pitch_faults(draw(tmp_path / "far.gds", meander(least + 0.01)))
    assert near and {fault[:2] for fault in near} == {("TLC", "TLC")}
    assert far == []


@pytest.mark.parametrize("order", [("TLA", "TLB"), ("TLB", "TLA")])
def test_two_lines_close_fail_in_either_order(order, tmp_path):
    lines = [(order[0], [(0, 0), (200, 0)], 10), (order[1], [(50, 30), (150, 30)], 10)]
    faults = gds_pitch_faults(draw(tmp_path / "two.gds", lines))
    assert faults == [("TLA", "TLB", 20.0)]


def test_a_bend_and_lines_in_a_row_are_no_pair(tmp_path):
    lines = [("TLA", [(0, 0), (0, 150), (150, 150)], 10), ("TLB", [(0, -108), (0, -8)], 10)]
    assert gds_pitch_faults(draw(tmp_path / "bend.gds", lines)) == []


def test_runs_that_do_not_overlap_are_no_pair(tmp_path):
    lines = [("TLA", [(0, 0), (100, 0)], 10), ("TLB", [(150, 20), (250, 20)], 10)]
    assert gds_pitch_faults(draw(tmp_path / "apart.gds", lines)) == []


def test_a_missing_gds_fails(tmp_path):
    with pytest.raises(ErinfError, match="does not exist"):
        gds_pitch_faults(tmp_path / "absent.gds")


@pytest.mark.parametrize("widths", [(10, 18), (18, 10)])
def test_runs_of_two_widths_take_the_least_pitch_of_the_wider(widths):
    assert least_pitch_um(*widths) == least_pitch_um(18) > least_pitch_um(10)

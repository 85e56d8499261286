import klayout.db as db
import pytest

from erinf import coupling
from erinf.errors import ErinfError
from erinf.layout import primitives


def test_mutual_share_against_hand_value():
    # two limbs 20 um apart, 11 um over ground: 100 nH/m x ln(1 + 1.21) = 79.3 nH/m of 370
    assert coupling.mutual_share(20e-6, height_m=11e-6) == pytest.approx(79.3e-9 / 370e-9, rel=2e-3)


def test_least_pitch_gives_the_stated_share():
    pitch = coupling.least_pitch_m()
    # 2 x 11.27 um / sqrt(exp(0.03 x 370 / 100) - 1) = 22.54 um / 0.3426 = 65.79 um
    assert pitch == pytest.approx(65.79e-6, abs=0.01e-6)
    assert coupling.mutual_share(pitch) == pytest.approx(coupling.MAX_SHARE, rel=1e-9)
    assert coupling.mutual_share(pitch * 0.99) > coupling.MAX_SHARE


def test_share_falls_with_pitch():
    assert coupling.mutual_share(30e-6) > coupling.mutual_share(60e-6)


def test_zero_pitch_fails():
    with pytest.raises(ErinfError):
        coupling.mutual_share(0)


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
    least = coupling.least_pitch_m() * 1e6
    near = coupling.gds_pitch_faults(draw(tmp_path / "near.gds", meander(least - 0.01)))
    far = coupling.gds_pitch_faults(draw(tmp_path / "far.gds", meander(least + 0.01)))
    assert [fault[:2] for fault in near] == [("TLC", "TLC")]
    assert far == []


@pytest.mark.parametrize("order", [("TLA", "TLB"), ("TLB", "TLA")])
def test_two_lines_close_fail_in_either_order(order, tmp_path):
    lines = [(order[0], [(0, 0), (200, 0)], 10), (order[1], [(50, 30), (150, 30)], 10)]
    faults = coupling.gds_pitch_faults(draw(tmp_path / "two.gds", lines))
    assert faults == [("TLA", "TLB", 20.0)]


def test_a_bend_and_lines_in_a_row_are_no_pair(tmp_path):
    lines = [("TLA", [(0, 0), (0, 150), (150, 150)], 10), ("TLB", [(0, -108), (0, -8)], 10)]
    assert coupling.gds_pitch_faults(draw(tmp_path / "bend.gds", lines)) == []


def test_runs_that_do_not_overlap_are_no_pair(tmp_path):
    lines = [("TLA", [(0, 0), (100, 0)], 10), ("TLB", [(150, 20), (250, 20)], 10)]
    assert coupling.gds_pitch_faults(draw(tmp_path / "apart.gds", lines)) == []


def test_a_missing_gds_fails(tmp_path):
    with pytest.raises(ErinfError, match="does not exist"):
        coupling.gds_pitch_faults(tmp_path / "absent.gds")

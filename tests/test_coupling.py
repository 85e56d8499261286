import math

import pytest

from erinf import coupling
from erinf.errors import ErinfError


def test_mutual_share_against_hand_value():
    # two limbs 20 um apart, 11 um over ground: 100 nH/m x ln(1 + 1.21) = 79.3 nH/m of 370
    assert coupling.mutual_share(20e-6) == pytest.approx(79.3e-9 / 370e-9, rel=2e-3)


def test_least_pitch_gives_the_stated_share():
    pitch = coupling.least_pitch_m()
    assert 63e-6 < pitch < 65e-6
    assert coupling.mutual_share(pitch) == pytest.approx(coupling.MAX_SHARE, rel=1e-9)
    assert coupling.mutual_share(pitch * 0.99) > coupling.MAX_SHARE


def test_share_falls_with_pitch():
    assert coupling.mutual_share(30e-6) > coupling.mutual_share(60e-6)


def test_meander_limbs_just_inside_the_pitch_fail():
    least = coupling.least_pitch_m() * 1e6
    near = {"TLC": [(0, 0), (0, 100), (least - 0.01, 100), (least - 0.01, 0)]}
    far = {"TLC": [(0, 0), (0, 100), (least + 0.01, 100), (least + 0.01, 0)]}
    assert len(coupling.pitch_faults(near)) == 1
    assert coupling.pitch_faults(far) == []


@pytest.mark.parametrize("order", [("TLA", "TLB"), ("TLB", "TLA")])
def test_two_lines_close_fail_in_either_order(order):
    lines = {order[0]: [(0, 0), (200, 0)], order[1]: [(50, 30), (150, 30)]}
    assert [fault[2] for fault in coupling.pitch_faults(lines)] == [30.0]


def test_runs_that_do_not_overlap_are_no_pair():
    lines = {"TLA": [(0, 0), (100, 0)], "TLB": [(150, 10), (250, 10)]}
    assert coupling.pitch_faults(lines) == []


def test_crossing_runs_are_no_pair():
    lines = {"TLA": [(0, 0), (100, 0)], "TLB": [(50, -50), (50, 50)]}
    assert coupling.pitch_faults(lines) == []


def test_garbled_centreline_fails():
    with pytest.raises(ErinfError):
        coupling.pitch_faults({"TLA": [(0, 0)]})
    with pytest.raises(ErinfError):
        coupling.mutual_share(0)

import pytest

from erinf import bench
from erinf.errors import ErinfError

NAMES = ("mirror_ratio", "vce_min")
GOOD = "Circuit: x\nmirror_ratio = 8.99\nvce_min = 0.665\n"


def test_figures_are_read():
    assert bench.parse(GOOD, NAMES) == {"mirror_ratio": 8.99, "vce_min": 0.665}


@pytest.mark.parametrize("output, reason", [
    ("mirror_ratio = 8.99\n", "no value for vce_min"),
    ("mirror_ratio = 8.99\nvce_min = 0.6a5\n", "not a number"),
    ("mirror_ratio = nan\nvce_min = 0.665\n", "is nan"),
    (GOOD + "Error: singular matrix\n", "singular matrix"),
    (GOOD + "vce_min = 0.7\n", "printed twice"),
    ("", "no value"),
])
def test_missing_or_garbled_output_fails(output, reason):
    with pytest.raises(ErinfError, match=reason):
        bench.parse(output, NAMES)


def test_a_failed_ngspice_run_fails():
    with pytest.raises(ErinfError, match="exited with 1"):
        bench.parse(GOOD, NAMES, returncode=1)


def test_corners_cover_the_specification_and_the_project(tmp_path):
    found = bench.corners()
    assert {"typ", "fast", "slow", "fast_hot"} <= set(found)
    assert found["fast_hot"]["temp"] == 100 and found["fast_hot"]["hbt"] == "bcs"


def test_a_missing_corner_file_fails(tmp_path):
    with pytest.raises(ErinfError, match="can't read corners"):
        bench.corners(tmp_path / "absent.toml")


def test_every_deck_runs_on_one_thread(tmp_path):
    text = "one thread\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"x = 1\"\n.endc\n.end\n"
    assert bench.run(text, tmp_path, ("x",)) == {"x": 1.0}
    written = (tmp_path / "deck.sp").read_text().splitlines()
    assert written[:4] == ["one thread", ".control", "set num_threads=1", ".endc"]

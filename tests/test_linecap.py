import re

import pytest

from erinf import linecap
from erinf.errors import ErinfError

from conftest import need


@pytest.fixture(scope="module")
def line10(tmp_path_factory):
    """Magic's total C of a 10 um x 200 um line, and the .ext it came from."""
    need("magic")
    folder = tmp_path_factory.mktemp("linecap")
    return linecap.magic_capacitance(10.0, folder), folder / "w10_l200" / "linecap.ext"


def test_magic_agrees_with_tech_file(line10):
    capacitance, _ = line10
    # Magic splits each side's fringe between Metal1 and the substrate over its 8 um halo, which lands about 1 %
    # off the plain sum; 5 % still catches a missing fringe (35 % of the sum left) or a factor of 2.
    assert capacitance == pytest.approx(linecap.hand_capacitance(10.0, 200.0), rel=0.05)


def test_capacitance_rises_with_width(tmp_path):
    need("magic")
    per_m = [linecap.capacitance_per_m(width, tmp_path) for width in (6.0, 10.0, 18.0)]
    assert per_m[0] < per_m[1] < per_m[2]


def cut(lines):
    return [" ".join(line.split()[:3]) if line.startswith(f'node "{linecap.LINE}"') else line for line in lines]


def bad_number(lines):
    return [line.rsplit(" ", 1)[0] + " 12,1" if line.startswith("cap ") else line for line in lines]


def no_line(lines):
    return [line for line in lines if not line.startswith(f'node "{linecap.LINE}"')]


def unknown(lines):
    return lines + ["fet nfet 0 0 1 1"]


@pytest.mark.parametrize("garble", [cut, bad_number, no_line, unknown, lambda lines: []],
                         ids=["cut", "bad_number", "no_line", "unknown", "empty"])
def test_garbled_extraction_is_an_error(line10, tmp_path, garble):
    _, ext = line10
    lines = garble(ext.read_text().splitlines())
    copy = tmp_path / "garbled.ext"
    copy.write_text("\n".join(lines) + "\n")
    with pytest.raises(ErinfError, match=re.escape(str(copy))):
        linecap.parse_ext(copy, linecap.LINE)


def test_missing_extraction_is_an_error(tmp_path):
    with pytest.raises(ErinfError, match="none.ext"):
        linecap.parse_ext(tmp_path / "none.ext", linecap.LINE)


def test_missing_magic_is_an_error(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(ErinfError, match="magic"):
        linecap.magic_capacitance(10.0, tmp_path / "run")

import csv

import pytest

from erinf import design, drift
from erinf.errors import ErinfError

from conftest import ROOT, need

STAGE = ROOT / "design" / "lna" / "lna_stage.toml"


@pytest.fixture(scope="module")
def study(tmp_path_factory):
    need("ngspice")
    out = tmp_path_factory.mktemp("drift")
    drift.run(drift.Study(design=STAGE, out=out, workers=2))
    lines = (out / "table.csv").read_text().splitlines()
    assert lines[0].startswith("# written by erinf device --bias-drift")
    return {int(row["temp_c"]): row for row in csv.DictReader(lines[1:])}


def test_every_kind_is_sized_for_the_same_current_at_27_c(study):
    at_27 = study[drift.REFERENCE_C]
    currents = [float(at_27[f"ic1_{kind}_ma"]) for kind in drift.KINDS]
    assert max(currents) / min(currents) - 1 < 2 * drift.SIZING_TOLERANCE


def test_the_table_spans_0_to_100_c(study):
    assert min(study) == 0 and max(study) == 100


def test_rppd_current_rises_with_temperature(study):
    # VBE falls by about 0.9 mV/K, so (VCC - VBE) / R rises when R hardly moves
    assert float(study[100]["ic1_rppd_ma"]) > float(study[0]["ic1_rppd_ma"])


def test_only_rppd_is_swapped(tmp_path):
    point = design.load(STAGE)
    text = drift.stage_netlist(point, "rsil", 143.0)
    assert "XRREF VCC M GND rsil w=0.5u l=143u" in text
    assert text.count(" rsil ") == 1
    assert text.count(" rppd ") == len(point.of_kind("resistor")) - 1


def test_a_stage_without_rref_is_refused(tmp_path):
    path = tmp_path / "stage.toml"
    path.write_text(STAGE.read_text().replace("[resistor.RREF]", "[resistor.RREG]"))
    with pytest.raises(ErinfError):
        drift.stage_netlist(design.load(path), "rsil", 10.0)

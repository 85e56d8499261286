import csv
import os
import shutil
import stat

import pytest

from erinf import design, drift, lna_parts, stage_model
from erinf.errors import ErinfError

from conftest import ROOT, need

LNA = ROOT / "design" / "lna" / "lna.toml"


def read(path):
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# written by erinf device --bias-drift")
    return list(csv.DictReader(lines[1:]))


@pytest.fixture(scope="module")
def study(tmp_path_factory):
    need("ngspice")
    out = tmp_path_factory.mktemp("drift")
    drift.run(drift.Study(design=LNA, out=out, workers=2))
    temps = {int(row["temp_c"]): row for row in read(out / "table.csv")}
    return temps, read(out / "sizes.csv")


def test_every_kind_is_sized_for_the_same_current_at_27_c(study):
    at_27 = study[0][drift.REFERENCE_C]
    currents = [float(at_27[f"ic1_{kind}_ma"]) for kind in drift.KINDS]
    assert max(currents) / min(currents) - 1 < 2 * drift.SIZING_TOLERANCE


def test_the_table_spans_0_to_100_c(study):
    assert min(study[0]) == 0 and max(study[0]) == 100


def test_rppd_current_rises_with_temperature(study):
    # the cell's VT ln(8) / RBGP share outweighs its falling VBE / RBGA share
    assert float(study[0][100]["ic1_rppd_ma"]) > float(study[0][0]["ic1_rppd_ma"])


def test_every_kind_keeps_the_resistance_ratios(study):
    ohms = {(row["kind"], row["resistor"]): float(row["ohm"]) for row in study[1]}
    for kind in drift.KINDS:
        for name in ("RBGP", "RBGB"):
            ratio = ohms[kind, name] / ohms[kind, "RBGA"]
            assert ratio == pytest.approx(ohms["rppd", name] / ohms["rppd", "RBGA"], rel=0.01)


def test_only_the_bandgap_resistors_change_kind():
    dc = drift.circuit(design.load(LNA))
    names = {device.name for device in dc.devices}
    assert set(lna_parts.bandgap_names()) | {"Q1", "Q2", "QR1", "MO1", "RB1", "RBR1", "RCB1", "RD1", "CM1"} <= names
    assert not names & {"Q3", "QR2", "MO2", "RB2", "CB1", "CIN"}

    text = drift.netlist(dc, {name: ("rsil", 0.5, 100.0) for name in drift.SWAPPED})
    rows = text.splitlines()
    for device in dc.devices:
        if device.name in drift.SWAPPED:
            nodes = device.nodes
            assert f"X{device.name} {nodes['p']} {nodes['n']} GND rsil w=0.5e-6 l=100e-6 m=1 b=0" in rows
        else:
            assert stage_model.spice_line(device) in rows
    assert text.count(" rsil ") == len(drift.SWAPPED)
    assert text.count(" rppd ") == len([device for device in dc.devices if device.kind == "resistor"]) - 3


def test_a_wrong_kind_is_refused(tmp_path):
    with pytest.raises(ErinfError, match="nokit"):
        drift.run(drift.Study(design=LNA, out=tmp_path, kinds=("rppd", "nokit")))
    assert not (tmp_path / "table.csv").exists()


def test_a_design_without_the_bandgap_resistor_is_refused(tmp_path):
    path = tmp_path / "lna.toml"
    path.write_text(LNA.read_text().replace("[resistor.RBGP]", "[resistor.RBGX]"))
    with pytest.raises(ErinfError, match="RBGP"):
        drift.circuit(design.load(path))


@pytest.mark.parametrize("spoil, message", [
    ("false", "exited with 1"),
    ("head -n 40", "no value for"),
    ("sed 's/^ic1_21 = .*/ic1_21 = 2.8x-3/'", "not a number"),
])
def test_a_spoilt_temperature_run_stops_the_study_with_no_table(spoil, message, tmp_path, monkeypatch):
    need("ngspice")
    # an ngspice on PATH that spoils only the runs over temperature, the last of each kind
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\nif grep -q ic1_21 deck.sp; then {shutil.which('ngspice')} \"$@\" 2>&1 | {spoil}\n"
                      f"else exec {shutil.which('ngspice')} \"$@\"; fi\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")

    out = tmp_path / "out"
    out.mkdir()
    (out / "table.csv").write_text("# written by erinf device --bias-drift, an earlier run\n")
    with pytest.raises(ErinfError, match=message) as caught:
        drift.run(drift.Study(design=LNA, out=out, workers=2))
    assert "temperature" in str(caught.value)
    assert not [path.name for path in out.iterdir() if path.is_file()]

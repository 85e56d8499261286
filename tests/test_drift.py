import csv
import os
import re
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
def test_a_spoilt_temperature_run_stops_the_study_and_leaves_the_earlier_table(spoil, message, tmp_path, monkeypatch):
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
    assert [path.name for path in out.iterdir()] == ["table.csv"]
    assert (out / "table.csv").read_text() == "# written by erinf device --bias-drift, an earlier run\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["bin", "out", "out.partial"]


# the summary on the terminal

def hand_result(kind, scale, ohms):
    currents = [2.8 * (1 + scale * (temp - drift.REFERENCE_C) / 100) for temp in drift.TEMPS_C]
    return {"kind": kind, "sizes": {name: (kind, 0.5, length) for name, length in zip(drift.SWAPPED, (22, 420, 378))},
            "ohms": dict(zip(drift.SWAPPED, ohms)), "ic_ma": currents, "spread_ma": [3.1, 2.56],
            "low_vcc_ma": 2.754}


def test_the_study_prints_its_summary_with_units(tmp_path, capsys):
    ohms = (11.31e3, 213.4e3, 192.1e3)
    results = [hand_result("rppd", 0.08, ohms), hand_result("rsil", -0.15, ohms)]
    drift.show(results, 2.8e-3, drift.Study(design=LNA, out=tmp_path))
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == ("Q1's current with the bandgap's RBGP, RBGA and RBGB of each kind, sized for 2.8 mA at 27 C, "
                        "typ corner, VCC 1.5 V; the corner columns at 27 C")
    assert re.split(r"\s{2,}", lines[1].strip()) == [
        "kind", "width (um)", "RBGP length (um)", "RBGA length (um)", "RBGB length (um)", "IC1 at 0 C (mA)",
        "IC1 at 27 C (mA)", "IC1 at 100 C (mA)", "drift 0 to 100 C", "res_bcs (mA)", "res_wcs (mA)",
        "IC1 at 1.35 V (mA)", "1.35 against 1.5 V"]
    assert lines[2].split() == ["rppd", "0.5", "22", "420", "378", "2.740", "2.800", "2.964", "+8.2%", "3.100",
                                "2.560", "2.754", "-1.64%"]
    assert lines[3].split()[0] == "rsil" and lines[3].split()[8] == "-14.4%"
    assert lines[4] == "resistances at 1 V and 27 C"
    assert re.split(r"\s{2,}", lines[5].strip()) == ["kind", "RBGP (kohm)", "RBGA (kohm)", "RBGB (kohm)", "RBGA / RBGP"]
    assert lines[6].split() == ["rppd", "11.31", "213.4", "192.1", "18.87"]


def test_a_result_without_its_low_supply_current_stops_the_summary(tmp_path):
    result = hand_result("rppd", 0.08, (11.31e3, 213.4e3, 192.1e3))
    del result["low_vcc_ma"]
    with pytest.raises(KeyError, match="low_vcc_ma"):
        drift.show([result], 2.8e-3, drift.Study(design=LNA, out=tmp_path))

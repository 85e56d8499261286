import shutil
from pathlib import Path

import pytest

from erinf import cli, output
from erinf.errors import ErinfError

from conftest import ROOT, fake_ngspice, need

TINY_SWEEP = ("--nx", "1", "2", "--vce", "0.8", "--jc", "1:10:3", "--workers", "1")


def snapshot(folder):
    return {path.relative_to(folder): path.read_bytes() for path in sorted(folder.rglob("*")) if path.is_file()}


def earlier(out):
    out.mkdir()
    (out / "table.csv").write_text("an earlier table\n")
    return snapshot(out)


# the staging helpers

def test_finished_folder_replaces_the_earlier_one(tmp_path):
    out = tmp_path / "out"
    earlier(out)
    with output.folder(out) as stage:
        assert stage == tmp_path / "out.partial"
        (stage / "table.csv").write_text("a new table\n")
    assert snapshot(out) == {Path("table.csv"): b"a new table\n"}
    assert sorted(path.name for path in tmp_path.iterdir()) == ["out"]


# a failed run keeps its staging beside the output when it holds a run folder, for the log its error names; an
# interrupt or a crash keeps nothing
@pytest.mark.parametrize("error, run, left", [
    (ErinfError("a run failed"), True, ["out", "out.partial"]),
    (ErinfError("a run failed"), False, ["out"]),
    (KeyboardInterrupt(), True, ["out"]),
    (ValueError("a crash"), True, ["out"]),
])
def test_stopped_folder_leaves_the_earlier_one(tmp_path, error, run, left):
    out = tmp_path / "out"
    before = earlier(out)
    with pytest.raises(type(error)):
        with output.folder(out) as stage:
            (stage / "table.csv").write_text("half a table\n")
            if run:
                (stage / "runs").mkdir()
                (stage / "runs" / "run.log").write_text("why it failed\n")
            raise error
    assert snapshot(out) == before
    assert sorted(path.name for path in tmp_path.iterdir()) == left


def test_leftover_staging_of_an_earlier_run_is_cleared(tmp_path):
    out = tmp_path / "out"
    output.staging(out).mkdir()
    (output.staging(out) / "table.csv").write_text("half a table\n")
    with output.folder(out) as stage:
        assert not (stage / "table.csv").exists()


@pytest.mark.parametrize("error", [ErinfError("a run failed"), KeyboardInterrupt()])
def test_stopped_files_leave_the_folders_other_files(tmp_path, error):
    folder = tmp_path / "netlist"
    folder.mkdir()
    (folder / "lna.sim.spice").write_text("an earlier view\n")
    (folder / "lna_stage.sim.spice").write_text("another cell's view\n")
    before = snapshot(folder)
    with pytest.raises(type(error)):
        with output.files(folder, "lna") as stage:
            (stage / "lna.sim.spice").write_text("a new view\n")
            raise error
    assert snapshot(folder) == before


def test_finished_files_move_in_beside_the_folders_other_files(tmp_path):
    folder = tmp_path / "design"
    folder.mkdir()
    (folder / "lna_stage.toml").write_text("another cell\n")
    with output.files(folder, "lna") as stage:
        (stage / "benches").mkdir()
        (stage / "benches" / "lna_sp.sp").write_text("a bench\n")
        (stage / "lna.toml").write_text("a design\n")
    assert snapshot(folder) == {Path("lna_stage.toml"): b"another cell\n",
                                Path("lna.toml"): b"a design\n",
                                Path("benches/lna_sp.sp"): b"a bench\n"}


def test_output_that_is_a_file_is_refused(tmp_path):
    out = tmp_path / "out"
    out.write_text("mine\n")
    with pytest.raises(ErinfError, match="is a file, not an output folder"):
        with output.folder(out):
            pass
    assert out.read_text() == "mine\n"


# commands

def test_killed_device_run_leaves_the_earlier_table(tmp_path, monkeypatch, capsys):
    need("ngspice")
    out = tmp_path / "device"
    assert cli.main(["device", *TINY_SWEEP, "--out", str(out)]) == 0
    before = snapshot(out / "npn13G2_typ_27C")
    assert (out / "npn13G2_typ_27C" / "table.csv").is_file()

    # the first ngspice run of the second sweep is the real one, every later one kills itself
    real, seen = shutil.which("ngspice"), tmp_path / "seen"
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", f'[ -e {seen} ] && kill -9 $$\ntouch {seen}\n'
                                                             f'exec {real} "$@"'))
    capsys.readouterr()
    assert cli.main(["device", *TINY_SWEEP, "--out", str(out)]) == 1
    assert "ngspice exited with -9" in capsys.readouterr().err
    assert snapshot(out / "npn13G2_typ_27C") == before
    assert sorted(path.name for path in out.iterdir()) == ["npn13G2_typ_27C", "npn13G2_typ_27C.partial"]
    assert list((out / "npn13G2_typ_27C.partial").rglob("run.log"))


# Tests run as root, which writes into a folder without write permission anyway; a path under a regular file
# can't be made by anyone, so it stands for an output folder that can't be written.
@pytest.mark.parametrize("words, place", [
    (("device", "--nx", "1", "--vce", "0.8", "--jc", "1:1:1", "--out", "{blocked}/device"),
     "{blocked}/device/npn13G2_typ_27C"),
    (("device", "--bias-drift", "--out", "{blocked}/device"), "{blocked}/device/bias_drift"),
    (("size", "--out", "{blocked}/size"), "{blocked}/size"),
    (("netlist", "--cell", "lna_stage", "--out", "{blocked}/netlist"), "{blocked}/netlist"),
    (("layout", "--out", "{blocked}/gds/lna_stage.gds"), "{blocked}/gds"),
    (("check", "--corners", "typ", "--vcc", "1.5", "--temps", "27", "--out", "{blocked}/check"), "{blocked}/check"),
    (("mc", "--n", "1", "--corners", "typ", "--out", "{blocked}/mc"), "{blocked}/mc"),
])
def test_output_that_cant_be_written_is_a_one_line_error(tmp_path, capsys, monkeypatch, words, place):
    monkeypatch.chdir(ROOT)
    blocked = tmp_path / "blocked"
    blocked.write_text("a file, not a folder\n")
    assert cli.main([word.format(blocked=blocked) for word in words]) == 1
    error = capsys.readouterr().err
    assert error.splitlines() == [f"erinf: error: can't write {place.format(blocked=blocked)}: Not a directory"]
    assert blocked.read_text() == "a file, not a folder\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["blocked"]


@pytest.mark.parametrize("out", [".", ".."])
def test_output_without_a_name_of_its_own_is_refused(tmp_path, monkeypatch, out):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(ErinfError, match="can't be replaced as an output folder"):
        with output.folder(out):
            pass
    assert list(tmp_path.iterdir()) == []

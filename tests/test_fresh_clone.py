import csv
import shutil
import subprocess

import pytest

from conftest import ROOT, need


def without_paths(path):
    return [line for line in path.read_text().splitlines() if not line.startswith("** sch_path:")]


def table(path):
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# written by erinf")
    return list(csv.DictReader(lines[1:]))


# A clone holds no build; the worktree's environment (erinf installed editable) and its device tables are all
# it is given, as after the first steps of the README.
@pytest.mark.slow
def test_check_and_mc_write_their_netlists_in_a_fresh_clone(tmp_path):
    for tool in ("git", "ngspice", "xschem"):
        need(tool)
    tables = ROOT / "build" / "device"
    if not tables.is_dir():
        pytest.fail(f"{tables} does not exist; make device writes it")
    clone = tmp_path / "clone"
    subprocess.run(["git", "clone", "--quiet", str(ROOT), str(clone)], check=True)
    (clone / ".venv").symlink_to(ROOT / ".venv")
    shutil.copytree(tables, clone / "build" / "device")
    erinf = str(clone / ".venv" / "bin" / "erinf")

    done = subprocess.run([erinf, "check", "--corners", "typ", "--vcc", "1.5", "--temps", "27", "--workers", "2"],
                          cwd=clone, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[0] == ("writing the LNA's views into build/netlist from design/lna/lna.sch, "
                                           "as erinf netlist --cell lna does")
    # the same views as make writes, but for the schematic's path that xschem notes
    for name in ("lna.sim.spice", "lna.lvs.spice", "lna.lines.spice"):
        written, made = (without_paths(folder / "build" / "netlist" / name) for folder in (clone, ROOT))
        assert written == made, name
    rows = table(clone / "build" / "check" / "check.csv")
    assert [(row["corner"], float(row["vcc_v"]), float(row["temp_c"])) for row in rows] == [("typ", 1.5, 27.0)]

    done = subprocess.run([erinf, "mc", "--n", "2", "--corners", "typ", "--workers", "2"],
                          cwd=clone, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "writing the LNA's views" not in done.stdout
    rows = table(clone / "build" / "mc" / "mc.csv")
    assert [(row["sample"], row["corner"]) for row in rows] == [("1", "typ"), ("2", "typ")]


def test_missing_netlist_given_names_the_command_that_writes_it(tmp_path, capsys, monkeypatch):
    from erinf import cli

    monkeypatch.chdir(ROOT)
    missing = tmp_path / "lna.sim.spice"
    for command in ("check", "mc"):
        assert cli.main([command, "--netlist", str(missing), "--out", str(tmp_path / command)]) == 1
        assert capsys.readouterr().err.splitlines() == [
            f"erinf: error: netlist {missing} does not exist (erinf netlist --cell lna --out {tmp_path} writes "
            f"lna.sim.spice there)"]
    assert sorted(path.name for path in tmp_path.iterdir()) == []

import csv
import os
import shutil
import subprocess

import pytest

from conftest import ROOT, need

# make builds the device tables, the design, the netlists and the layout; the fast tests follow. Generous,
# because CI runs this on two cores beside nothing else, and a count of seconds here only stops a hung run.
MAKE_S = 1800
TESTS_S = 1800


@pytest.mark.slow
def test_fresh_clone_builds_and_passes_its_fast_tests_in_an_empty_environment(tmp_path):
    need("git")
    need("make")
    clone = tmp_path / "erinf"
    subprocess.run(["git", "clone", "--quiet", str(ROOT), str(clone)], check=True, timeout=300)
    # only what the issue allows: HOME (the caller's, so pip finds the wheels it already has), PATH and PDK_ROOT
    env = {"HOME": os.environ["HOME"], "PATH": os.environ["PATH"], "PDK_ROOT": os.environ["PDK_ROOT"]}

    made = subprocess.run(["make"], cwd=clone, env=env, capture_output=True, text=True, timeout=MAKE_S)
    assert made.returncode == 0, made.stdout[-3000:] + made.stderr[-3000:]
    for built in ("build/netlist/lna.sim.spice", "build/netlist/lna_stage.lvs.spice", "build/gds/lna_stage.gds"):
        assert (clone / built).is_file(), built

    tested = subprocess.run([str(clone / ".venv" / "bin" / "python"), "-m", "pytest", "-q", "-x", "-m", "not slow",
                             "-p", "no:cacheprovider"], cwd=clone, env=env, capture_output=True, text=True,
                            timeout=TESTS_S)
    assert tested.returncode == 0, tested.stdout[-3000:] + tested.stderr[-3000:]
    assert " passed" in tested.stdout.splitlines()[-1]
    shutil.rmtree(clone / ".venv", ignore_errors=True)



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

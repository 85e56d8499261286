import csv
import dataclasses
import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

from erinf import check, cli, output
from erinf.errors import ErinfError

from conftest import ROOT, fake_ngspice, need

NETLIST = ROOT / "build" / "netlist" / "lna.sim.spice"
ONE_POINT = ("--corners", "typ", "--vcc", "1.5", "--temps", "25", "--workers", "3")


@pytest.fixture
def command():
    def main(*words):
        return cli.main(["check", *words])
    return main


def nothing_written(out):
    assert not (out / "check.md").exists()
    assert not (out / "check.csv").exists()


# bad input

@pytest.mark.parametrize("words, message", [
    (("--corners", "typ,nokit"), "unknown corner nokit; known: fast, fast_hot, slow, typ"),
    (("--vcc", "0"), "supply 0 V is not positive"),
    (("--vcc=-1",), "supply -1 V is not positive"),
    (("--vcc", "1.5,-0.01"), "supply -0.01 V is not positive"),
    (("--temps", "-40.01"), "temperature -40.01 C is outside -40 to 125 C"),
    (("--temps", "0,125.01"), "temperature 125.01 C is outside -40 to 125 C"),
    (("--vcc", "1.5,1.5"), "supply 1.5 V asked for twice"),
])
def test_bad_request_stops_the_command(command, tmp_path, capsys, words, message):
    out = tmp_path / "check"
    assert command(*words, "--out", str(out)) == 1
    assert message in capsys.readouterr().err
    assert not out.exists()
    assert not output.staging(out).exists()


def test_missing_netlist_stops_the_command(command, tmp_path, capsys):
    out = tmp_path / "check"
    assert command("--netlist", str(tmp_path / "lna.sim.spice"), "--out", str(out)) == 1
    assert "lna.sim.spice does not exist" in capsys.readouterr().err
    assert not out.exists()


def test_missing_lines_stop_the_command(command, tmp_path, capsys):
    shutil.copy(NETLIST, tmp_path / "lna.sim.spice")
    out = tmp_path / "check"
    assert command("--netlist", str(tmp_path / "lna.sim.spice"), "--out", str(out)) == 1
    assert f"lines' file {tmp_path / 'lna.lines.spice'} for lna.sim.spice does not exist" in capsys.readouterr().err
    assert not out.exists()


def test_missing_high_lines_stop_the_command(command, tmp_path, capsys):
    for name in ("lna.sim.spice", "lna.lines.spice"):
        shutil.copy(NETLIST.with_name(name), tmp_path / name)
    out = tmp_path / "check"
    assert command("--netlist", str(tmp_path / "lna.sim.spice"), "--out", str(out)) == 1
    assert (f"lines' file {tmp_path / 'lna.lines_high.spice'} for lna.sim.spice, cut for the sp_high bench, does not "
            "exist") in capsys.readouterr().err
    assert not out.exists()


def test_garbled_list_stops_the_command(command, tmp_path):
    with pytest.raises(SystemExit) as stopped:
        command("--vcc", "1.5,one", "--out", str(tmp_path / "check"))
    assert stopped.value.code != 0
    assert not (tmp_path / "check").exists()


def test_foreign_output_folder_is_not_replaced(command, tmp_path, capsys):
    out = tmp_path / "check"
    out.mkdir()
    (out / "notes.txt").write_text("mine\n")
    assert command("--out", str(out)) == 1
    assert "is not the folder of an earlier erinf check" in capsys.readouterr().err
    assert (out / "notes.txt").read_text() == "mine\n"


@pytest.mark.parametrize("temp", [-40.0, 125.0])
def test_temperatures_at_the_limits_are_taken(tmp_path, temp):
    check.validate(check.Request(temps=(temp,), out=tmp_path / "check", kinds=("sp",)))


# failed runs

def test_killed_ngspice_stops_the_command(command, tmp_path, monkeypatch, capsys):
    need("ngspice")
    real = shutil.which("ngspice")
    # the noise and start-up runs kill themselves, the others are ngspice's own
    path = fake_ngspice(tmp_path / "bin", f'grep -q "^noise \\|^tran " deck.sp && kill -9 $$\nexec {real} "$@"')
    monkeypatch.setenv("PATH", path)
    out = tmp_path / "check"
    assert command(*ONE_POINT, "--out", str(out)) == 1
    error = capsys.readouterr().err
    point = output.staging(out) / "runs" / "typ_1.5V_25C"
    named = point / "noise" if f"{point / 'noise'}: ngspice exited with -9" in error else point / "ring" / "run"
    assert f"{named}: ngspice exited with -9" in error
    assert not out.exists()
    # the folder the error names stays, beside the output, for its log
    assert (named / "run.log").is_file()


def test_silent_ngspice_stops_the_command(command, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", "exit 0"))
    out = tmp_path / "check"
    assert command(*ONE_POINT, "--out", str(out)) == 1
    error = capsys.readouterr().err
    assert f"erinf: error: {output.staging(out) / 'runs' / 'typ_1.5V_25C'}" in error
    assert not out.exists()
    assert list((output.staging(out) / "runs" / "typ_1.5V_25C").rglob("run.log"))


def test_failed_check_leaves_the_earlier_table(command, tmp_path, monkeypatch):
    out = tmp_path / "check"
    out.mkdir()
    (out / check.MARKER).write_text("written by erinf check\n")
    (out / "check.md").write_text("an earlier table\n")
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", "exit 0"))
    assert command(*ONE_POINT, "--out", str(out)) == 1
    assert sorted(path.name for path in out.iterdir()) == sorted([check.MARKER, "check.md"])
    assert (out / "check.md").read_text() == "an earlier table\n"
    assert output.staging(out).is_dir()
    assert command(*ONE_POINT, "--out", str(out)) == 1
    assert (out / "check.md").read_text() == "an earlier table\n"


# one point in ngspice

def test_one_point_writes_every_output(command, tmp_path, capsys):
    need("ngspice")
    out = tmp_path / "check"
    assert command(*ONE_POINT, "--out", str(out)) == 0
    printed = capsys.readouterr().out
    assert "FOM at typ, 1.5 V, 27 C:" in printed

    lines = (out / "check.csv").read_text().splitlines()
    assert lines[0].startswith("# written by erinf")
    rows = list(csv.DictReader(lines[1:]))
    assert len(rows) == 1
    row = rows[0]
    for name in ("corner", "vcc_v", "temp_c", "s21_db", "s11_db", "s22_band_max_db", "nf_db", "nfmin_db",
                 "nf_noise_db", "k_min", "k_min_ghz", "b1_min", "b1_min_ghz", "mu_min", "mu_min_ghz", "delta_at_f",
                 "delta_max", "delta_max_ghz", "k_high_min", "k_high_min_ghz", "b1_high_min", "b1_high_min_ghz",
                 "mu_high_min", "mu_high_min_ghz", "power_mw", "vce_min", "vce_max"):
        assert name in row
    for device in ("q1", "q2", "qr1", "q3", "q4", "qr2"):
        assert f"ic_{device}_ma" in row and f"vce_{device}" in row
    assert "ring_ratio" in row
    assert (row["corner"], float(row["vcc_v"]), float(row["temp_c"])) == ("typ", 1.5, 25.0)
    assert 15 < float(row["s21_db"]) < 30
    assert float(row["nfmin_db"]) <= float(row["nf_db"]) + 0.01
    assert float(row["k_high_min"]) > 1 and 110 <= float(row["k_high_min_ghz"]) <= 500
    assert float(row["b1_high_min"]) > 0 and 110 <= float(row["b1_high_min_ghz"]) <= 500
    assert abs(float(row["nf_noise_db"]) - float(row["nf_db"])) < 0.05

    table = (out / "check.md").read_text()
    assert "| typ | 1.5 | 25 |" in table
    assert "Least K above 110 GHz" in table and f"{float(row['k_high_min']):.3f} at " in table
    assert "K high" in printed.splitlines()[0]
    assert "## Figure of merit" in table

    import skrf
    network = skrf.Network(str(out / "s2p" / "typ_1.5V_25C.s2p"))
    assert network.nports == 2
    assert network.f[0] == pytest.approx(1e9) and network.f[-1] == pytest.approx(110e9)
    assert sorted(path.name for path in (out / "plots").iterdir()) == [
        "typ_smith.png", "typ_sparameters.png", "typ_stability.png"]
    assert not output.staging(out).exists()
    decks = list((out / "runs").rglob("deck.sp"))
    assert decks and all("set num_threads=1" in deck.read_text() for deck in decks)


# picking the least and the largest

def two_port(products):
    """Two-ports of S11 0 and S22 0.01 with S12 S21 of the given sizes, so |Delta| = |S12 S21| and
    mu = 1 / (0.01 + |S12 S21|)."""
    s = np.zeros((len(products), 2, 2), dtype=complex)
    s[:, 1, 0] = products
    s[:, 0, 1] = 1
    s[:, 1, 1] = 0.01
    return s


@pytest.mark.parametrize("deeper", [0, 1])
def test_least_mu_and_largest_delta_over_two_dips(deeper):
    low = np.array([1e9, 2e9, 3e9])
    high = np.array([58e9, 59e9, 60e9])
    peaks = (0.5, 0.8) if deeper else (0.8, 0.5)
    parts = [(low, two_port([0.1, peaks[0], 0.1])), (high, two_port([0.1, peaks[1], 0.1]))]
    for order in (parts, parts[::-1]):
        figures = check.judge(order)
        assert figures["mu_min"] == pytest.approx(1 / 0.81)
        assert figures["mu_min_ghz"] == pytest.approx(59.0 if deeper else 2.0)
        assert figures["delta_max"] == pytest.approx(0.8)
        assert figures["delta_max_ghz"] == figures["mu_min_ghz"]


def test_equal_dips_are_given_at_the_lower_frequency():
    parts = [(np.array([2e9, 58e9, 60e9]), two_port([0.5, 0.5, 0.1]))]
    figures = check.judge(parts)
    assert figures["mu_min_ghz"] == pytest.approx(2.0)
    assert figures["delta_max_ghz"] == pytest.approx(2.0)


def test_repeated_frequency_keeps_its_first_piece():
    f = np.array([58e9, 59e9, 60e9])
    first, second = two_port([0.1, 0.2, 0.1]), two_port([0.1, 0.9, 0.1])
    assert check.judge([(f, first), (f, second)])["delta_max"] == pytest.approx(0.2)
    assert check.judge([(f, second), (f, first)])["delta_max"] == pytest.approx(0.9)


@pytest.mark.parametrize("values, expected", [([1.0, 3.0, 2.0], (3.0, 2.0)), ([2.0, 3.0, 1.0], (3.0, 2.0)),
                                              ([3.0, 1.0, 3.0], (3.0, 1.0))])
def test_greatest_takes_the_lower_frequency_of_equals(values, expected):
    assert check.greatest(np.array([1.0, 2.0, 3.0]), values) == expected


def test_sweep_without_a_point_in_the_band_is_refused():
    with pytest.raises(ErinfError, match="no point of the sweep lies in 57 to 66 GHz"):
        check.judge([(np.array([1e9, 2e9, 3e9]), two_port([0.1, 0.2, 0.1]))])


# the start-up transient's figures

def test_start_up_keeps_the_ring_figures(monkeypatch, tmp_path):
    from erinf import ring
    found = {"ring_ratio": 0.002, "ring_event": "VB2 kick", "ring_node": "C2", "ring_ratio_ramp": 0.001,
             "run_s": 40.0, "rings": [object()], "rows": ["a row"]}
    monkeypatch.setattr(ring, "figures", lambda *args: dict(found))
    assert check.startup(tmp_path, "", None, tmp_path / "lna_ring.sp") == {
        "ring_ratio": 0.002, "ring_event": "VB2 kick", "ring_node": "C2", "ring_ratio_ramp": 0.001}


def test_start_up_without_a_ratio_is_refused(monkeypatch, tmp_path):
    from erinf import ring
    monkeypatch.setattr(ring, "figures", lambda *args: {"ring_event": "VB2 kick"})
    with pytest.raises(ErinfError, match="gives no ring_ratio"):
        check.startup(tmp_path, "", None, tmp_path / "lna_ring.sp")


# the crossings

def crossing_row(vcc, **figures):
    row = {"corner": "slow_cold", "vcc_v": vcc, "s21_db": 20.0, "nf_db": 4.0, "s11_db": -15.0, "k_min": 10.0,
           "b1_min": 0.001, "k_high_min": 3.0, "b1_high_min": 0.1, "power_mw": 8.0, "vce_min": 0.6, "vce_max": 0.9,
           "ring_ratio": 1e-4}
    row.update(figures)
    return row


def test_crossing_rows_follow_the_specification():
    rows = {(name, supplies) for name, _, _, _, supplies in check.crossing_rows()}
    assert ("s21", (1.5,)) in rows and ("yield S21", (1.35,)) in rows and ("yield NF", (1.35,)) in rows
    assert ("lna_vce_min", (1.35, 1.5)) in rows and ("ring", (1.5,)) in rows
    assert ("k_high", (1.5,)) in rows and ("b1_high", (1.5,)) in rows
    assert not any(name == "s22_band" for name, _ in rows)


@pytest.mark.parametrize("vcc, figures, missed", [
    (1.5, {"s21_db": 14.99}, "s21 14.99 (at least 15)"),
    (1.5, {"nf_db": 6.01}, "nf 6.01 (at most 6)"),
    (1.5, {"ring_ratio": 0.0101}, "ring 0.0101 (at most 0.01)"),
    (1.5, {"k_high_min": 0.999}, "k_high 0.999 (at least 1)"),
    (1.5, {"b1_high_min": -0.0001}, "b1_high -0.0001 (at least 0)"),
    (1.35, {"s21_db": 11.99}, "yield S21 11.99 (at least 12)"),
    (1.35, {"nf_db": 7.01}, "yield NF 7.01 (at most 7)"),
    (1.35, {"vce_min": 0.449}, "lna_vce_min 0.449 (at least 0.45)"),
])
def test_crossing_just_past_a_row_misses_it(vcc, figures, missed):
    assert check.judge_crossing(crossing_row(vcc, **figures), check.crossing_rows()) == [missed]


@pytest.mark.parametrize("vcc, figures", [
    (1.5, {"s21_db": 15.01}), (1.5, {"nf_db": 5.99}), (1.35, {"s21_db": 12.01, "nf_db": 6.99}),
    (1.5, {"k_high_min": 1.001, "b1_high_min": 0.0001}),
    # 1.35 V is judged on the yield thresholds, not the binding rows
    (1.35, {"s21_db": 14.0}),
])
def test_crossing_just_inside_meets_every_row(vcc, figures):
    assert check.judge_crossing(crossing_row(vcc, **figures), check.crossing_rows()) == []


@pytest.mark.parametrize("missing", ["ring_ratio", "k_high_min"])
def test_crossing_without_a_judged_figure_fails(missing):
    row = crossing_row(1.5)
    del row[missing]
    with pytest.raises(ErinfError, match=f"has no {missing}"):
        check.judge_crossing(row, check.crossing_rows())


def test_crossings_at_a_supply_no_row_is_asked_at_stop(command, tmp_path, capsys):
    out = tmp_path / "out"
    assert command("--crossings", "--vcc", "1.4", "--out", str(out)) == 1
    assert "judged at 1.35, 1.5 V only" in capsys.readouterr().err
    nothing_written(out)


# an interrupt

def test_interrupt_ends_every_ngspice_and_leaves_the_earlier_table(tmp_path):
    need("ngspice")
    # each run is a shell and its ngspice, one process group, and the shell notes when ngspice has ended
    shells, pids, finished = tmp_path / "shells", tmp_path / "pids", tmp_path / "finished"
    path = fake_ngspice(tmp_path / "bin", f'echo $$ >> {shells}\n{shutil.which("ngspice")} "$@" &\n'
                                          f'echo $! >> {pids}\nwait $!\nstatus=$?\necho $$ >> {finished}\n'
                                          f'exit $status')
    out = tmp_path / "check"
    out.mkdir()
    (out / check.MARKER).write_text("written by erinf check\n")
    (out / "check.md").write_text("an earlier table\n")
    process = subprocess.Popen([sys.executable, "-m", "erinf.cli", "check", *ONE_POINT, "--out", str(out)],
                               cwd=ROOT, env=dict(os.environ, PATH=path), stdout=subprocess.PIPE,
                               stderr=subprocess.PIPE, text=True)
    for _ in range(3000):
        if pids.is_file() and pids.read_text().strip() or process.poll() is not None:
            break
        time.sleep(0.01)
    assert process.poll() is None, "erinf check ended before its first ngspice started"
    process.send_signal(signal.SIGINT)
    _, error = process.communicate(timeout=120)

    assert process.returncode == 130
    assert error.splitlines()[-1] == "erinf: interrupted; earlier outputs are left as they were"
    started = [int(pid) for path in (shells, pids) for pid in path.read_text().split()]
    assert started
    for pid in started:
        assert not running(pid), pid
    ended = finished.read_text().split() if finished.is_file() else []
    assert len(ended) < len(shells.read_text().split())
    assert sorted(path.name for path in out.iterdir()) == sorted([check.MARKER, "check.md"])
    assert (out / "check.md").read_text() == "an earlier table\n"
    assert not output.staging(out).exists()


def running(pid):
    """Whether a process is alive; a zombie has ended and only waits to be reaped."""
    try:
        return Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0] != "Z"
    except FileNotFoundError:
        return False

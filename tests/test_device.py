import csv
import math
import os
import re
import stat
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from erinf import bench, device, device_report
from erinf.errors import ErinfError

from conftest import ROOT, need

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def erinf(*args, env=None):
    return subprocess.run([sys.executable, "-m", "erinf.cli", *args], cwd=ROOT,
                          capture_output=True, text=True, env=env)


def table(folder):
    lines = (Path(folder) / "npn13G2_typ_27C" / "table.csv").read_text().splitlines()
    assert lines[0].startswith("# written by erinf device")
    return [{key: float(value) for key, value in row.items()} for row in csv.DictReader(lines[1:])]


@pytest.fixture(scope="module")
def low_bias(tmp_path_factory):
    """One point of Nx 4 at 1 mA/um2 and VCE 0.83 V, where junction capacitance sets fT."""
    need("ngspice")
    out = tmp_path_factory.mktemp("device")
    done = erinf("device", "--nx", "4", "--vce", "0.83", "--jc", "1:1:1", "--out", str(out))
    assert done.returncode == 0, done.stderr
    rows = table(out)
    assert len(rows) == 1
    return rows[0]


# the kit's card, read here and never in the tool

def card(nx, temp_c=27.0):
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_hbt_mod.lib"
    text = path.read_text(encoding="latin-1")
    block = text[text.index(".model npn13G2_NX_vbic"):text.index(".ends npn13G2\n")]
    names = {"Nx": nx, "temper": temp_c, "sw_nqs": 0, "selft": 1}
    names.update({f"vbic_{key}": 1.0 for key in ("cje", "cjc", "cjcp", "is", "ibei", "re", "rcx", "rbx", "tf")})
    values = {}
    for name, expression in re.findall(r"^\+\s*(\w+)\s*=\s*'?([^'\n]+?)'?\s*$", block, re.MULTILINE):
        values[name] = eval(expression, {}, names)
    return values


def depletion_c(c0, built_in, grading, v, fc):
    if v < fc * built_in:
        return c0 * (1 - v / built_in) ** -grading
    return c0 * (1 - fc) ** (-1 - grading) * (1 - fc * (1 + grading) + grading * v / built_in)


def depletion_q(built_in, grading, v, fc):
    """Depletion charge over the zero-bias capacitance, in volts."""
    if v < fc * built_in:
        return built_in / (1 - grading) * (1 - (1 - v / built_in) ** (1 - grading))
    edge = fc * built_in
    return (built_in / (1 - grading) * (1 - (1 - fc) ** (1 - grading)) + (1 - fc) ** -grading * (v - edge)
            + grading / (2 * built_in) * (1 - fc) ** (-1 - grading) * (v - edge) ** 2)


def intrinsic_voltages(row, c):
    vbe = row["vbe_v"] - row["ic_ma"] * 1e-3 * c["re"] - row["ib_ua"] * 1e-6 * (c["rbx"] + c["rbi"])
    return vbe, vbe - row["vce_v"]


def test_ft_against_the_card(low_bias):
    # 1/(2 pi fT) = tf + (Cje + Cbc + cbeo) nf VT / IC + (re + rcx + rci) Cbc, with Cbc = cjc + cjep + cbco
    c = card(4)
    vbe, vbc = intrinsic_voltages(low_bias, c)
    vt = BOLTZMANN * 300.15 / CHARGE
    cje = depletion_c(c["cje"], c["pe"], c["me"], vbe, c["fc"])
    cbc = (depletion_c(c["cjc"], c["pc"], c["mc"], vbc, c["fc"]) + depletion_c(c["cjep"], c["pc"], c["mc"], vbc, c["fc"])
           + c["cbco"])
    tau = c["tf"] + (cje + cbc + c["cbeo"]) * c["nf"] * vt / (low_bias["ic_ma"] * 1e-3) \
        + (c["re"] + c["rcx"] + c["rci"]) * cbc
    hand_ghz = 1 / (2 * math.pi * tau) / 1e9
    assert 60 < hand_ghz < 72
    assert low_bias["ft_ghz"] == pytest.approx(hand_ghz, rel=0.15)


def test_rb_against_the_card(low_bias):
    # RB = rbx + rbi / qb, qb = q1 (1 + sqrt(1 + 4 q2)) / 2, q1 = 1 + qje/ver + qjc/vef, q2 = IC qb / ikf
    c = card(4)
    vbe, vbc = intrinsic_voltages(low_bias, c)
    q1 = 1 + depletion_q(c["pe"], c["me"], vbe, c["fc"]) / c["ver"] + depletion_q(c["pc"], c["mc"], vbc, c["fc"]) / c["vef"]
    qb = q1
    for _ in range(30):
        qb = q1 / 2 * (1 + math.sqrt(1 + 4 * low_bias["ic_ma"] * 1e-3 * qb / c["ikf"]))
    hand = c["rbx"] + c["rbi"] / qb
    assert 20 < hand < 30
    assert low_bias["rb_ohm"] == pytest.approx(hand, rel=0.1)
    assert low_bias["re_ohm"] == pytest.approx(c["re"], rel=1e-3)


def test_the_table_states_the_emitter_area(low_bias):
    # JC over Nx x 0.07 x 0.9 um2
    assert low_bias["jc_ma_um2"] == pytest.approx(low_bias["ic_ma"] / (4 * 0.063), rel=1e-5)
    assert low_bias["beta"] == pytest.approx(low_bias["ic_ma"] * 1e3 / low_bias["ib_ua"], rel=1e-5)


def test_the_table_records_its_frequency(low_bias, tmp_path):
    assert low_bias["f_hz"] == 60e9
    done = erinf("device", "--nx", "4", "--vce", "0.83", "--jc", "1:1:1", "--f", "77e9", "--out", str(tmp_path))
    assert done.returncode == 0, done.stderr
    assert [path.name for path in tmp_path.iterdir()] == ["npn13G2_typ_27C_77GHz"]
    lines = (tmp_path / "npn13G2_typ_27C_77GHz" / "table.csv").read_text().splitlines()
    row = next(csv.DictReader(lines[1:]))
    assert row["f_hz"] == "77000000000"
    # the same bias point, its gain and noise taken higher up
    assert float(row["ic_ma"]) == pytest.approx(low_bias["ic_ma"], rel=1e-6)
    assert float(row["msg_db"]) < low_bias["msg_db"]


@pytest.mark.parametrize("f, name", [(60e9, "npn13G2_slow_100C"), (77e9, "npn13G2_slow_100C_77GHz"),
                                     (60.5e9, "npn13G2_slow_100C_60.5GHz"), (59.999e9, "npn13G2_slow_100C_59.999GHz")])
def test_only_the_default_frequency_keeps_the_plain_folder_name(f, name):
    assert device.folder_name("npn13G2", "slow", 100.0, f) == name


# closed forms, evaluated at IC 3 mA, RB 10 ohm, RE 2 ohm, fT 200 GHz, beta 700, n 1.02, 60 GHz, 16.85 C

HAND = dict(ic=3e-3, rb=10.0, re=2.0, ft=200e9, beta=700.0, n=1.02, f=60e9, temp_c=16.85)


def test_closed_forms_against_a_hand_evaluation():
    vt = BOLTZMANN * 290.0 / CHARGE
    assert vt == pytest.approx(0.0249903, rel=1e-5)
    # 2 IC / VT = 0.240093 S; (f/fT)^2 + 1/beta = 0.09 + 0.00142857 = 0.0914286
    simple = 1 + math.sqrt(0.240093 * 10.0 * 0.0914286)
    full = 1 + 1.02 / 700 + math.sqrt(0.240093 * 12.0 * 0.0914286 + 1.02 ** 2 / 700)
    assert simple == pytest.approx(1.468523, rel=1e-5)
    assert full == pytest.approx(1.516144, rel=1e-5)
    assert device.fmin_simple(3e-3, 10.0, 200e9, 700.0, 60e9, 16.85) == pytest.approx(simple, rel=1e-5)
    assert device.fmin_full(**HAND) == pytest.approx(full, rel=1e-5)
    # (fT/f) sqrt(2 RB VT / IC) = 3.33333 x sqrt(166.602) = 43.0248 ohm
    assert device.rsopt_closed(200e9, 60e9, 10.0, 3e-3, 9, 16.85) == pytest.approx(43.0248, rel=1e-5)


def test_closed_forms_with_ft_and_rb_exchanged_do_not_pass():
    swapped = dict(HAND, ft=HAND["rb"], rb=HAND["ft"])
    with pytest.raises(AssertionError):
        assert device.fmin_full(**swapped) == pytest.approx(1.516144, rel=1e-2)
    with pytest.raises(AssertionError):
        assert device.rsopt_closed(10.0, 60e9, 200e9, 3e-3, 9, 16.85) == pytest.approx(43.0248, rel=1e-2)


def test_rsopt_scales_with_the_emitter_length_only_through_ic():
    # equation 4.3 with JC = IC / (WE LE): the emitter length cancels at a fixed IC
    assert device.rsopt_closed(200e9, 60e9, 10.0, 3e-3, 1, 27) == pytest.approx(
        device.rsopt_closed(200e9, 60e9, 10.0, 3e-3, 10, 27), rel=1e-9)


# the pick of least NFmin

def rows_of(pairs):
    return [{"jc_ma_um2": jc, "nfmin_db": nf} for jc, nf in pairs]


@pytest.mark.parametrize("pairs, expected", [
    ([(1, 2.0), (2, 1.7), (4, 1.6), (8, 1.8), (16, 2.3)], 4),
    ([(1, 2.0), (2, 1.61), (4, 1.9), (8, 1.6), (16, 2.3)], 8),
    ([(1, 2.0), (2, 1.6), (4, 1.9), (8, 1.61), (16, 2.3)], 2),
    ([(1, 2.0), (2, 1.6), (4, 1.6), (8, 2.0)], 2),
])
def test_least_nfmin_does_not_depend_on_the_order(pairs, expected):
    assert device_report.least_nfmin(rows_of(pairs))["jc_ma_um2"] == expected
    assert device_report.least_nfmin(rows_of(pairs[::-1]))["jc_ma_um2"] == expected


def test_least_nfmin_of_nothing_is_an_error():
    with pytest.raises(ErinfError):
        device_report.least_nfmin([])


# the summary on the terminal

PRINTED_HEAD = ["Nx", "JC (mA/um2)", "IC (mA)", "fT (GHz)", "NFmin (dB)", "Fmin 4.1 (dB)", "Fmin 4.2 (dB)",
                "Rs,opt (ohm)", "Rs,opt 4.3 (ohm)", "RB (ohm)", "peak fT"]


def printed_rows(text, vce):
    """The cells of the printed table under VCE vce, split on the header's column starts."""
    lines = text.splitlines()
    start = lines.index(f"VCE {vce:g} V")
    head = lines[start + 1]
    assert head.startswith("  Nx  ")
    starts = [head.index(name) for name in PRINTED_HEAD]
    assert [head[a:b].strip() for a, b in zip(starts, starts[1:] + [None])] == PRINTED_HEAD
    rows = []
    for line in lines[start + 2:]:
        if not line.startswith("  ") or not line.strip()[0].isdigit():
            break
        rows.append([line[a:b].strip() for a, b in zip(starts, starts[1:] + [None])])
    return rows, lines[start + 2 + len(rows):]


@pytest.fixture(scope="module")
def small_sweep(tmp_path_factory):
    """Nx 8 at VCE 0.55 V over 2 to 6 mA/um2, where Rs,opt falls through 50 ohm."""
    need("ngspice")
    out = tmp_path_factory.mktemp("device")
    done = erinf("device", "--nx", "8", "--vce", "0.55", "--jc", "2:6:3", "--workers", "1", "--out", str(out))
    assert done.returncode == 0, done.stderr
    return done.stdout, table(out)


def test_the_sweep_prints_its_summary_with_units(small_sweep):
    stdout, rows = small_sweep
    assert stdout.splitlines()[0] == "npn13G2 at typ, 27 C, 60 GHz: each Nx at its bias point of least NFmin, " \
                                     "noise figures at 290 K"
    printed, rest = printed_rows(stdout, 0.55)
    best = min(rows, key=lambda row: row["nfmin_db"])
    peak = max(rows, key=lambda row: row["ft_ghz"])
    assert printed == [["8", f"{best['jc_ma_um2']:.3g}", f"{best['ic_ma']:.3g}", f"{best['ft_ghz']:.0f}",
                        f"{best['nfmin_db']:.2f}", f"{best['fmin_full_db']:.2f}", f"{best['fmin_simple_db']:.2f}",
                        f"{best['rsopt_ohm']:.1f}", f"{best['rsopt_closed_ohm']:.1f}", f"{best['rb_ohm']:.2f}",
                        f"{peak['ft_ghz']:.0f} GHz at {peak['jc_ma_um2']:.3g} mA/um2"]]
    assert rest[0] == "  Rs,opt of 50 ohm:"
    assert re.fullmatch(r"    Nx 8 at [\d.]+ mA/um2 \([\d.]+ mA\), NFmin [\d.]+ dB", rest[1])
    assert re.fullmatch(r"  lowest NFmin there: [\d.]+ dB, with Nx 8 at [\d.]+ mA/um2", rest[2])
    assert rest[3].startswith("wrote ")


def hand_row(nx, jc, nfmin, ft, rsopt):
    return {"nx": nx, "vce_v": 0.55, "jc_ma_um2": jc, "ic_ma": jc * 0.063 * nx, "ft_ghz": ft, "nfmin_db": nfmin,
            "fmin_full_db": nfmin + 0.3, "fmin_simple_db": nfmin + 0.1, "rsopt_ohm": rsopt,
            "rsopt_closed_ohm": rsopt * 0.98, "rb_ohm": 12.0}


HAND_ROWS = [hand_row(4, 2.0, 1.70, 150.0, 120.0), hand_row(4, 4.0, 1.60, 190.0, 90.0),
             hand_row(4, 8.0, 1.65, 230.0, 70.0),
             hand_row(8, 2.0, 1.72, 150.0, 60.0), hand_row(8, 4.0, 1.62, 190.0, 45.0),
             hand_row(8, 8.0, 1.66, 229.0, 35.0)]
HAND_SWEEP = device.Sweep(temp=27.0)


@pytest.mark.parametrize("rows", [HAND_ROWS, HAND_ROWS[::-1]], ids=["rising", "falling"])
def test_the_printed_picks_do_not_depend_on_the_order(rows, capsys):
    device_report.show(rows, HAND_SWEEP)
    printed, rest = printed_rows(capsys.readouterr().out, 0.55)
    assert [cells[0] for cells in printed] == ["4", "8"]
    assert [cells[1] for cells in printed] == ["4", "4"]
    assert [cells[10] for cells in printed] == ["230 GHz at 8 mA/um2", "229 GHz at 8 mA/um2"]
    # 60 to 45 ohm from 2 to 4 mA/um2: two thirds of the way in log JC
    assert rest[:2] == ["  Rs,opt of 50 ohm:", "    Nx 8 at 3.17 mA/um2 (1.6 mA), NFmin 1.65 dB"]
    assert rest[2] == "  lowest NFmin there: 1.65 dB, with Nx 8 at 3.17 mA/um2"


def test_rsopt_just_short_of_the_target_prints_that_it_is_not_reached(capsys):
    rows = [hand_row(8, 2.0, 1.72, 150.0, 50.01), hand_row(8, 4.0, 1.62, 190.0, 50.02)]
    device_report.show(rows, HAND_SWEEP)
    _, rest = printed_rows(capsys.readouterr().out, 0.55)
    assert rest == ["  Rs,opt of 50 ohm: not reached by any Nx in this sweep"]


def test_a_row_without_a_closed_form_stops_the_summary(capsys):
    rows = [dict(row) for row in HAND_ROWS]
    del rows[1]["rsopt_closed_ohm"]
    with pytest.raises(KeyError, match="rsopt_closed_ohm"):
        device_report.show(rows, HAND_SWEEP)


# limits of the sweep

@pytest.mark.parametrize("slope, good", [(-20.0, True), (-21.99, True), (-22.01, False),
                                         (-18.01, True), (-17.99, False), (math.nan, False)])
def test_slope_just_past_its_tolerance(slope, good):
    if good:
        device.check_slope("h21", slope)
    else:
        with pytest.raises(ErinfError, match="off the -20 dB/decade slope"):
            device.check_slope("h21", slope)


@pytest.mark.parametrize("change, message", [
    (dict(hbt="nokit"), "unknown HBT 'nokit'"),
    (dict(nx=(0,)), "outside 1 to 10"),
    (dict(nx=(11,)), "outside 1 to 10"),
    (dict(jc=(1.0, 47.7, 4)), "valid range"),
    (dict(jc=(0.0, 10.0, 4)), "valid range"),
    (dict(jc=(10.0, 1.0, 4)), "not a sweep"),
    (dict(vce=(1.61,)), "outside 0.3 to 1.6 V"),
    (dict(vce=(0.29,)), "outside 0.3 to 1.6 V"),
    (dict(corner="nokit"), "unknown corner"),
    (dict(jc=None), "either"),
])
def test_bad_sweeps_are_refused(change, message):
    sweep = device.Sweep(**change)
    with pytest.raises(ErinfError, match=message):
        sweep.check()


def test_sweep_edges_are_accepted():
    device.Sweep(jc=(1.0, device.JC_MAX_MA_UM2, 4), vce=(0.3, 1.6)).check()


@pytest.mark.parametrize("args, message", [
    (("--hbt", "nokit"), "unknown HBT 'nokit'"),
    (("--nx", "0"), "outside 1 to 10"),
    (("--nx", "11"), "outside 1 to 10"),
    (("--jc", "1:40"), "LOW:HIGH:POINTS"),
    (("--nx", "2", "--vce", "0.55", "--vbe", "0.8:1.05:3"), "valid range of 3 mA"),
])
def test_bad_input_stops_the_command(args, message, tmp_path):
    done = erinf("device", *args, "--out", str(tmp_path))
    assert done.returncode != 0
    assert message in done.stderr
    assert not list(tmp_path.rglob("table.csv"))


def test_missing_pdk_root_stops_the_command(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    done = erinf("device", "--out", str(tmp_path), env=env)
    assert done.returncode != 0
    assert "PDK_ROOT is not set" in done.stderr


GARBLED_GUMMEL = {
    "truncated": lambda text: "\n".join(text.splitlines()[:100]),
    "garbled": lambda text: text.replace("e-0", "x-0", 5),
    "empty": lambda text: "",
    "falling": lambda text: "\n".join(reversed(text.splitlines())),
}


@pytest.fixture(scope="module")
def gummel_file(tmp_path_factory):
    need("ngspice")
    folder = tmp_path_factory.mktemp("gummel")
    sweep = device.Sweep(nx=(1,), vce=(0.55,))
    sweep.check()
    bench.run(device.gummel_deck(sweep, 1, 0.55), folder, ())
    return folder / "gummel.txt"


def test_gummel_file_reads(gummel_file):
    vbe, ic = device.read_gummel(gummel_file, "run")
    assert device.ideality(vbe, ic, 1, 27, "run") == pytest.approx(1.02, abs=0.02)


@pytest.mark.parametrize("case", sorted(GARBLED_GUMMEL))
def test_garbled_gummel_file_stops_the_sweep(case, gummel_file, tmp_path):
    bad = tmp_path / "gummel.txt"
    bad.write_text(GARBLED_GUMMEL[case](gummel_file.read_text()))
    with pytest.raises(ErinfError):
        device.read_gummel(bad, "run")


def fake_ngspice(folder, filter_command):
    """An ngspice on PATH that runs the real one and spoils what it prints."""
    real = subprocess.run(["which", "ngspice"], capture_output=True, text=True).stdout.strip()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\n{real} \"$@\" 2>&1 | {filter_command}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return dict(os.environ, PATH=f"{folder}:{os.environ['PATH']}")


@pytest.mark.parametrize("filter_command, message", [
    ("head -n 60", "no value for"),
    ("sed 's/^ic_3 = .*/ic_3 = 2.5x-3/'", "not a number"),
    ("sed 's/^gx_0 = .*/gx_0 = nan/'", "gx_0 is nan"),
    ("grep -v '^y21if_2 = '", "no value for y21if_2"),
    ("sed -e 's/^y12rf_1 = .*/y12rf_1 = 0/' -e 's/^y12if_1 = .*/y12if_1 = 0/'", "y12 and y21 both nonzero"),
])
def test_spoilt_ngspice_output_stops_the_command_and_leaves_the_earlier_table(filter_command, message, tmp_path):
    need("ngspice")
    out = tmp_path / "out"
    earlier = out / "npn13G2_typ_27C" / "table.csv"
    earlier.parent.mkdir(parents=True)
    earlier.write_text("# written by erinf device, an earlier run\n")
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    done = erinf("device", "--nx", "2", "--vce", "0.55", "--jc", "1:10:4", "--out", str(out),
                 env=fake_ngspice(bin_folder, filter_command))
    assert done.returncode != 0
    assert message in done.stderr
    assert [path.name for path in earlier.parent.iterdir()] == ["table.csv"]
    assert earlier.read_text() == "# written by erinf device, an earlier run\n"
    # the failed run's folders stay beside it, for the log its error names
    assert sorted(path.name for path in out.iterdir()) == ["npn13G2_typ_27C", "npn13G2_typ_27C.partial"]


def test_two_runs_give_the_same_table(tmp_path):
    need("ngspice")
    tables = []
    for _ in range(2):
        done = erinf("device", "--nx", "1", "3", "--vce", "0.55", "0.83", "--jc", "1:20:3",
                     "--workers", "2", "--out", str(tmp_path))
        assert done.returncode == 0, done.stderr
        tables.append((tmp_path / "npn13G2_typ_27C" / "table.csv").read_bytes())
    assert tables[0] == tables[1]
    assert len(tables[0].splitlines()) == 2 + 2 * 2 * 3


def test_nfmin_and_rsopt_against_the_closed_forms(low_bias):
    # at one point the simulated noise parameters sit near equations 4.2 and 4.3
    excess = 10 ** (low_bias["nfmin_db"] / 10) - 1
    closed = 10 ** (low_bias["fmin_simple_db"] / 10) - 1
    assert excess == pytest.approx(closed, rel=0.25)
    assert low_bias["rsopt_ohm"] == pytest.approx(low_bias["rsopt_closed_ohm"], rel=0.15)


def single_pole(corner_hz, frequencies=device.FREQUENCIES):
    """Root of U of a one-pole roll-off with its corner at corner_hz, at the sweep's frequencies."""
    return [1e3 / math.sqrt(1 + (device.probe_hz(index) / corner_hz) ** 2) for index in range(frequencies)]


def test_fmax_is_read_at_the_first_probe_on_the_slope():
    # slopes from 10 to 40, 20 to 80 and 40 to 160 GHz: -19.7, -19.9, -20.0 dB/decade with the
    # corner at 2 GHz; -16.7, -19.0, -19.7 at 8 GHz; -14.2, -17.9, -19.4 at 12 GHz
    assert device.fmax_centre(single_pole(2e9), "point")[0] == 1
    assert device.fmax_centre(single_pole(8e9), "point")[0] == 2
    assert device.fmax_centre(single_pole(12e9), "point")[0] == 3
    with pytest.raises(ErinfError, match="off the -20 dB/decade slope at every probe"):
        device.fmax_centre(single_pole(60e9), "point")


# MSG, K and MAG against a second run

S_NAMES = ("s11", "s12", "s21", "s22")


def s_deck(row, corner):
    """The low_bias point between two ports, printing its S-parameters at 60 GHz."""
    lines = ["npn13G2 S-parameters at one point", bench.header(corner).rstrip(),
             f"VB bb 0 dc {row['vbe_v']}", f"VC cc 0 dc {row['vce_v']}",
             "LB bb b 1", "LC cc c 1", "CB p1 b 1", "CC p2 c 1",
             "V1 p1 0 dc 0 ac 1 portnum 1 z0 50", "V2 p2 0 dc 0 ac 0 portnum 2 z0 50",
             f"XQ1 c b 0 0 npn13G2 Nx={int(row['nx'])}", ".control", "sp lin 1 60e9 60e9 0"]
    for param in S_NAMES:
        for part in ("real", "imag"):
            lines += [f"let value = {part}(S_{param[1]}_{param[2]})", f'echo "{param}{part[0]} = $&value"']
    return "\n".join(lines + [".endc", ".end", ""])


def test_gains_against_scikit_rf_on_s_parameters(low_bias, tmp_path):
    # a second run prints S rather than Y, and scikit-rf takes its gains from S
    sweep = device.Sweep()
    sweep.check()
    names = [f"{name}{part}" for name in S_NAMES for part in "ri"]
    figures = bench.run(s_deck(low_bias, sweep.corner_data), tmp_path, names)
    s = np.array([complex(figures[f"{name}r"], figures[f"{name}i"]) for name in S_NAMES]).reshape(1, 2, 2)
    network = skrf.Network(frequency=skrf.Frequency.from_f([60e9], unit="Hz"), s=s, z0=50.0)
    assert low_bias["msg_db"] == pytest.approx(10 * math.log10(network.max_stable_gain[0]), abs=0.01)
    assert low_bias["k"] == pytest.approx(network.stability[0], rel=1e-3)
    assert low_bias["gmax_db"] == pytest.approx(10 * math.log10(network.max_gain[0]), abs=0.01)
    # this point is potentially unstable, so the table gives MSG for MAG
    assert low_bias["k"] < 1 and low_bias["gmax_db"] == low_bias["msg_db"]

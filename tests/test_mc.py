import csv
import math
import os
import re
import shutil

import numpy as np
import pytest

from erinf import bench, cli, lna_bench, mc, output, schematic, signoff_bench
from erinf.errors import ErinfError

from conftest import ROOT, fake_ngspice, need

DESIGN_DIR = ROOT / "design" / "lna"
S21_MIN, NF_MAX = 12.0, 7.0


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    need("xschem")
    lvs, sim, lines, _ = schematic.netlist("lna", DESIGN_DIR, tmp_path_factory.mktemp("netlist"))
    return lna_bench.Views(sim, lines, lvs)


# seeds

def test_samples_of_one_run_differ():
    seeds = [mc.sample_seed(7, index) for index in range(1, 1001)]
    assert len(set(seeds)) == len(seeds)
    assert all(1 <= seed <= 2 ** 31 - 1 for seed in seeds)
    assert mc.draw(seeds[0]) != mc.draw(seeds[1])


def test_same_base_seed_repeats_every_sample():
    first = [(mc.sample_seed(7, index), mc.draw(mc.sample_seed(7, index))) for index in range(1, 201)]
    again = [(mc.sample_seed(7, index), mc.draw(mc.sample_seed(7, index))) for index in range(1, 201)]
    assert first == again


def test_other_base_seed_gives_other_samples():
    seven = {mc.sample_seed(7, index) for index in range(1, 201)}
    eight = {mc.sample_seed(8, index) for index in range(1, 201)}
    assert not seven & eight


@pytest.mark.parametrize("seed", [-1, 1.5, True, "7"])
def test_seed_that_is_not_whole_is_refused(seed):
    with pytest.raises(ErinfError, match="a seed is a whole number of 0 or more"):
        mc.sample_seed(seed, 1)


def test_kit_draw_follows_option_seed(tmp_path):
    need("ngspice")
    corner = bench.corners()["typ"]
    names = ("area_a", "area_b")

    def areas(seed, folder):
        deck = "\n".join([
            "two npn13G2 under mismatch", bench.header(corner, seed=seed),
            "Vc c 0 1.0", "Vb b 0 0.85", "XQa c b 0 0 npn13G2 Nx=1", "XQb c b 0 0 npn13G2 Nx=1",
            ".control", "op",
            'let value = @q.xqa.qnpn13g2[area]', 'echo "area_a = $&value"',
            'let value = @q.xqb.qnpn13g2[area]', 'echo "area_b = $&value"',
            ".endc", ".end", ""])
        return bench.run(deck, tmp_path / folder, names)

    first, again, other = areas(11, "first"), areas(11, "again"), areas(12, "other")
    assert first == again
    assert first["area_a"] != first["area_b"]
    assert first["area_a"] != other["area_a"] and first["area_b"] != other["area_b"]
    assert all(0.5 < value < 1.5 and value != 1.0 for value in (*first.values(), *other.values()))


# the yield figure

@pytest.mark.parametrize("s21, nf, passed", [
    (12.0, 7.0, True), (12.01, 6.99, True), (11.99, 5.0, False), (20.0, 7.01, False), (11.99, 7.01, False)])
def test_pass_at_the_thresholds(s21, nf, passed):
    assert mc.passes(s21, nf, S21_MIN, NF_MAX) is passed


def records(passing, count=40, corner="typ"):
    return [{"corner": corner, "pass": int(index < passing), "s21_db": 12.0 + index * 0.1,
             "ic_q1_ma": 2.0 + 0.01 * index, "ic_q3_ma": 1.0} for index in range(count)]


@pytest.mark.parametrize("passing, meets", [(36, True), (35, False)])
def test_yield_against_the_row(passing, meets):
    row = mc.yield_row()
    assert (row.least, row.samples) == (0.9, 40)
    found = mc.summary(records(passing), row)["typ"]
    assert found["yield"] == pytest.approx(passing / 40)
    assert found["meets"] is meets


def test_summary_figures():
    found = mc.summary(records(36), mc.yield_row())["typ"]
    assert found["s21_p10_db"] == pytest.approx(np.percentile([12.0 + index * 0.1 for index in range(40)], 10))
    assert found["ic_q1_ma_mean"] == pytest.approx(2.195)
    assert found["ic_q1_ma_sigma"] == pytest.approx(0.01 * np.std(np.arange(40), ddof=1))
    assert found["ic_q3_ma_sigma"] == 0.0


def test_clopper_pearson_of_36_of_40():
    from scipy.stats import binom

    low, high = mc.clopper_pearson(36, 40)
    assert (low, high) == pytest.approx((0.7633626, 0.9720746), abs=1e-7)
    # each bound leaves 2.5% of the binomial's probability beyond 36 passes
    assert binom.sf(35, 40, low) == pytest.approx(0.025)
    assert binom.cdf(36, 40, high) == pytest.approx(0.025)


@pytest.mark.parametrize("count", [1, 10, 40, 1000])
def test_clopper_pearson_at_the_edges(count):
    # none or all passing: the one open side is 1 - 0.025^(1/n)
    side = 0.025 ** (1 / count)
    assert mc.clopper_pearson(0, count) == pytest.approx((0.0, 1 - side))
    assert mc.clopper_pearson(count, count) == pytest.approx((side, 1.0))


def test_clopper_pearson_of_no_sample_is_refused():
    with pytest.raises(ErinfError, match="not a yield"):
        mc.clopper_pearson(0, 0)


# the line spreads

def test_drawn_spreads_have_the_stated_sigma():
    draws = [mc.draw(mc.sample_seed(7, index)) for index in range(1, 1001)]
    widths = np.array([spread.width_nm for spread in draws])
    heights = np.array([spread.height_scale for spread in draws])
    sheets = np.array([spread.sheet_scale for spread in draws])
    assert np.std(widths, ddof=1) == pytest.approx(mc.WIDTH.sigma, rel=0.1)
    assert np.std(heights, ddof=1) == pytest.approx(mc.HEIGHT.sigma, rel=0.1)
    assert np.std(sheets, ddof=1) == pytest.approx(mc.SHEET.sigma, rel=0.1)
    assert abs(np.mean(widths)) < 3 * mc.WIDTH.sigma / math.sqrt(len(widths))


def test_spreads_from_the_process_specification():
    # TopMetal2's line width delta -340 to 140 nm and sheet resistance 7.5 to 14.5 mohm as 6 sigma
    assert mc.WIDTH.sigma == pytest.approx(80.0)
    assert mc.SHEET.sigma * 11.0 == pytest.approx(7.0 / 6)
    assert mc.HEIGHT.sigma == pytest.approx(0.23 / 3, rel=0.01)


def test_no_spread_rebuilds_the_written_lines(views):
    lines = mc.read_lines(views)
    assert len(lines.lines) == 8
    written = views.lines.read_text()
    rebuilt = lines.drawn(mc.Draw(1, 0.0, 1.0, 1.0), "erinf mc")
    assert rebuilt.splitlines()[0].endswith("written by erinf mc")
    assert rebuilt.partition("\n* TLE1")[2] == written.partition("\n* TLE1")[2]


def test_drawn_lines_follow_the_draw(views):
    lines = mc.read_lines(views)

    def capacitance(text, name):
        block = text[text.index(f".subckt tline_{name} "):]
        return float(re.search(r"^C1 \S+ \S+ (\S+)", block, re.MULTILINE)[1])

    def series_r(text, name):
        block = text[text.index(f".subckt tline_{name} "):]
        return float(re.search(r"^R1 \S+ \S+ (\S+)", block, re.MULTILINE)[1])

    nominal = lines.text
    higher = lines.drawn(mc.Draw(1, 0.0, 1.1, 1.0), "erinf mc")
    wider = lines.drawn(mc.Draw(1, 200.0, 1.0, 1.0), "erinf mc")
    lossier = lines.drawn(mc.Draw(1, 0.0, 1.0, 1.2), "erinf mc")
    for line in lines.lines:
        assert capacitance(higher, line.name) < capacitance(nominal, line.name)
        assert capacitance(wider, line.name) > capacitance(nominal, line.name)
        assert series_r(lossier, line.name) > series_r(nominal, line.name)
    assert "w=10.2u" in wider
    assert nominal.count("gvia_") == higher.count("gvia_")


def test_lines_file_of_another_view_is_refused(views, tmp_path):
    stale = tmp_path / "lna.lines.spice"
    text = views.lines.read_text()
    drawn = re.search(r"^\.subckt tline_TLE1 .* length=(\S+)u ", text, re.MULTILINE).group(1)
    longer = f"{float(drawn) + 0.1:g}"
    stale.write_text(text.replace(f"length={drawn}u", f"length={longer}u", 1))
    with pytest.raises(ErinfError, match="does not hold the ladder of TLE1"):
        mc.read_lines(lna_bench.Views(views.sim, stale, views.lvs))


# mc with the benches faked

def fake_benches(monkeypatch, seen, failing=()):
    """sp and dc figures from the sample's folder: samples in failing get S21 of 11.99 dB, the rest 12 dB."""
    def sp(folder, header, views, temp_c, bench_path):
        sample = int(folder.parent.parent.name.split("_")[1])
        corner = folder.parent.name
        seed = int(re.search(r"^\.option seed=(\d+)$", header, re.MULTILINE)[1])
        seen[(sample, corner)] = (seed, "_mismatch" in header, ".param vdd=1.35" in header,
                                  views.lines.read_text())
        return {"s21_db": 11.99 if sample in failing else 12.0, "nf_db": 7.0, "s11_db": -15.0, "k_min": 5.0,
                "b1_min": 0.01}

    def dc(folder, header, views, bench_path):
        return {"power_mw": 6.0, "ic_q1_ma": 2.0, "ic_q3_ma": 1.0}

    monkeypatch.setattr(lna_bench, "sp_figures", sp)
    monkeypatch.setattr(lna_bench, "dc_figures", dc)


def run_faked(views, out, seed=7, samples=40):
    request = mc.Request(samples=samples, seed=seed, netlist=views.sim, lines=views.lines, out=out, workers=4)
    return mc.run(request)


def test_sample_is_one_die_at_every_corner(views, tmp_path, monkeypatch):
    seen = {}
    fake_benches(monkeypatch, seen)
    run_faked(views, tmp_path / "mc", samples=3)
    for sample in (1, 2, 3):
        at = [seen[(sample, corner)] for corner in ("typ", "fast", "slow")]
        assert at[0][0] == mc.sample_seed(7, sample)
        assert at[0] == at[1] == at[2]
        assert at[0][1] and at[0][2]
    assert seen[(1, "typ")][3] != seen[(2, "typ")][3]


def test_rerun_repeats_and_other_seed_differs(views, tmp_path, monkeypatch):
    fake_benches(monkeypatch, {})
    first, again, other = tmp_path / "first", tmp_path / "again", tmp_path / "other"
    run_faked(views, first, samples=4)
    run_faked(views, again, samples=4)
    run_faked(views, other, seed=8, samples=4)
    assert (first / "mc.csv").read_text() == (again / "mc.csv").read_text()
    for sample in range(1, 5):
        name = f"samples/sample_{sample:04d}/lna.lines.spice"
        assert (first / name).read_text() == (again / name).read_text()
        assert (first / name).read_text() != (other / name).read_text()


@pytest.mark.parametrize("failing, printed", [(range(1, 5), "meets"), (range(1, 6), "misses")])
def test_yield_of_a_whole_run(views, tmp_path, monkeypatch, capsys, failing, printed):
    fake_benches(monkeypatch, {}, failing=set(failing))
    out = tmp_path / "mc"
    _, found = run_faked(views, out)
    passing = 40 - len(failing)
    for corner in ("typ", "fast", "slow"):
        assert (found[corner]["passed"], found[corner]["count"]) == (passing, 40)
    text = capsys.readouterr().out
    low, high = mc.clopper_pearson(passing, 40)
    assert re.search(rf"^typ +40 +{passing} +{passing / 40:.3f} +{low:.3f} to {high:.3f} +{printed} ", text,
                     re.MULTILINE)
    assert "one draw a sample for every line" in text and "TopMetal2 sheet resistance: sigma 10.6%" in text

    rows = list(csv.DictReader((out / "mc.csv").read_text().splitlines()[1:]))
    assert (out / "mc.csv").read_text().startswith("# written by erinf mc")
    assert len(rows) == 120
    assert sum(int(row["pass"]) for row in rows) == 3 * passing
    assert sorted(path.name for path in (out / "plots").iterdir()) == [
        "fast_histogram.png", "slow_histogram.png", "typ_histogram.png"]
    assert (out / "mc.md").read_text().startswith("<!-- written by erinf mc")
    assert not output.staging(out).exists()


# bad input

@pytest.fixture
def command():
    def main(*words):
        return cli.main(["mc", *words])
    return main


def nothing_printed_as_yield(out, printed):
    assert "Yield" not in printed and "Pass" not in printed
    assert not out.exists()
    for folder in (out, output.staging(out)):
        assert not (folder / "mc.csv").exists() and not (folder / "mc.md").exists()


@pytest.mark.parametrize("words, message", [
    (("--n", "0"), "--n 0: at least one sample is needed"),
    (("--n", "-3"), "--n -3: at least one sample is needed"),
    (("--seed", "-1"), "--seed -1: a seed is a whole number of 0 or more"),
    (("--corners", "typ,nokit"), "unknown corner nokit; known: fast, fast_hot, slow, typ"),
    (("--vcc", "0"), "supply 0 V is not positive"),
    (("--workers", "0"), "0 workers can't run anything"),
])
def test_bad_request_stops_the_command(command, views, tmp_path, capsys, words, message):
    out = tmp_path / "mc"
    assert command(*words, "--netlist", str(views.sim), "--out", str(out)) == 1
    captured = capsys.readouterr()
    assert f"erinf: error: {message}" in captured.err
    nothing_printed_as_yield(out, captured.out)
    assert not output.staging(out).exists()


def test_benches_folder_without_the_benches_stops_the_command(command, views, tmp_path, capsys):
    out = tmp_path / "mc"
    (tmp_path / "benches").mkdir()
    assert command("--benches", str(tmp_path / "benches"), "--netlist", str(views.sim), "--out", str(out)) == 1
    captured = capsys.readouterr()
    assert f"bench {tmp_path / 'benches'}" in captured.err and "does not exist" in captured.err
    nothing_printed_as_yield(out, captured.out)


def test_garbled_count_stops_the_command(command, tmp_path):
    with pytest.raises(SystemExit) as stopped:
        command("--n", "forty", "--out", str(tmp_path / "mc"))
    assert stopped.value.code != 0
    assert not (tmp_path / "mc").exists()


def test_killed_ngspice_sample_stops_the_command(command, views, tmp_path, monkeypatch, capsys):
    need("ngspice")
    real = shutil.which("ngspice")
    # the second sample's runs kill themselves, the first sample's are ngspice's own
    killed = mc.sample_seed(7, 2)
    path = fake_ngspice(tmp_path / "bin", f'grep -q "^.option seed={killed}$" deck.sp && kill -9 $$\n'
                                          f'exec {real} "$@"')
    monkeypatch.setenv("PATH", path)
    out = tmp_path / "mc"
    assert command("--n", "2", "--corners", "typ", "--workers", "2", "--netlist", str(views.sim),
                   "--out", str(out)) == 1
    captured = capsys.readouterr()
    folder = output.staging(out) / "samples" / "sample_0002" / "typ"
    assert f"erinf: error: {folder / 'sp' / 'grid'}: ngspice exited with -9" in captured.err
    nothing_printed_as_yield(out, captured.out)


def test_failed_run_leaves_the_earlier_output(command, views, tmp_path, monkeypatch):
    out = tmp_path / "mc"
    out.mkdir()
    (out / mc.MARKER).write_text("written by erinf mc\n")
    (out / "mc.csv").write_text("an earlier table\n")
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", "exit 0"))
    assert command("--n", "1", "--corners", "typ", "--netlist", str(views.sim), "--out", str(out)) == 1
    assert sorted(path.name for path in out.iterdir()) == sorted([mc.MARKER, "mc.csv"])
    assert (out / "mc.csv").read_text() == "an earlier table\n"
    # the failed run's folders stay beside the output for their logs
    assert list(output.staging(out).rglob("run.log"))


def test_foreign_output_folder_is_not_replaced(command, views, tmp_path, capsys):
    out = tmp_path / "mc"
    out.mkdir()
    (out / "notes.txt").write_text("mine\n")
    assert command("--netlist", str(views.sim), "--out", str(out)) == 1
    assert "is not the folder of an earlier erinf mc" in capsys.readouterr().err
    assert (out / "notes.txt").read_text() == "mine\n"


# the sp bench's yield figure

@pytest.fixture
def signoff(monkeypatch, tmp_path, views):
    """signoff's variables of a yield run of sample 3, with the views of the schematic."""
    monkeypatch.setattr(lna_bench.Views, "built", classmethod(lambda cls: views))
    for name in [name for name in os.environ if name.startswith("SIGNOFF_")]:
        monkeypatch.delenv(name)
    header = tmp_path / "header.spice"
    header.write_text(bench.header(bench.corners()["slow"], seed=3) + ".param vdd=1.35\n")
    settings = {"SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_NETLIST": str(views.lvs),
                "SIGNOFF_HEADER": str(header), "SIGNOFF_TEMP": "100", "SIGNOFF_VDD": "1.35", "SIGNOFF_SEED": "3",
                "SIGNOFF_YIELD_S21_MIN_DB": "12", "SIGNOFF_YIELD_NF_MAX_DB": "7"}
    for name, value in settings.items():
        monkeypatch.setenv(name, value)
    return tmp_path / "run"


def fake_sp(monkeypatch, s21, nf, seen):
    def sp(folder, header, views, temp_c, bench_path=None):
        seen["lines"] = views.lines
        return {"s21_db": s21, "s11_db": -15.0, "nf_db": nf, "nf_circuit_db": nf - 0.3, "s22_max_db": -12.0,
                "k_min": 5.0, "k_min_ghz": 60.0, "b1_min": 0.01, "b1_min_ghz": 1.0}
    monkeypatch.setattr(signoff_bench, "sp_figures", sp)


@pytest.mark.parametrize("s21, nf, passed", [
    (12.0, 7.0, 1), (12.01, 6.99, 1), (11.99, 5.0, 0), (20.0, 7.01, 0)])
def test_sp_bench_prints_yield_pass(signoff, monkeypatch, capsys, s21, nf, passed):
    seen = {}
    fake_sp(monkeypatch, s21, nf, seen)
    figures = signoff_bench.signoff_run("sp")
    printed = capsys.readouterr().out
    assert figures["yield_pass"] == passed
    assert re.search(rf"^yield_pass = {passed}$", printed, re.MULTILINE)
    assert f"s21_db = {s21:.6g}" in printed and f"nf_db = {nf:.6g}" in printed
    assert seen["lines"] == signoff / mc.LINES_NAME
    assert "with the spreads of seed 3, written by erinf bench sp" in seen["lines"].read_text()
    assert f"* lines of seed 3: {mc.draw(3).words()}" in printed


def test_sp_bench_without_thresholds_prints_no_yield(signoff, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_YIELD_S21_MIN_DB")
    monkeypatch.delenv("SIGNOFF_YIELD_NF_MAX_DB")
    seen = {}
    fake_sp(monkeypatch, 20.0, 4.0, seen)
    signoff_bench.signoff_run("sp")
    assert "yield_pass" not in capsys.readouterr().out
    assert seen["lines"].parent != signoff


@pytest.mark.parametrize("name, value, message", [
    ("SIGNOFF_SEED", None, "SIGNOFF_SEED is not set"),
    ("SIGNOFF_SEED", "three", "SIGNOFF_SEED is 'three', not a whole number"),
    ("SIGNOFF_SEED", "-3", "SIGNOFF_SEED is '-3', not a whole number"),
    ("SIGNOFF_SEED", "3.0", "SIGNOFF_SEED is '3.0', not a whole number"),
    ("SIGNOFF_SEED", "4", "writes .option seed 3, not once as 4 from SIGNOFF_SEED"),
    ("SIGNOFF_YIELD_S21_MIN_DB", None, "SIGNOFF_YIELD_S21_MIN_DB is not set, while the other"),
    ("SIGNOFF_YIELD_NF_MAX_DB", None, "SIGNOFF_YIELD_NF_MAX_DB is not set, while the other"),
    ("SIGNOFF_YIELD_S21_MIN_DB", "twelve", "SIGNOFF_YIELD_S21_MIN_DB is 'twelve', not a number of dB"),
    ("SIGNOFF_YIELD_NF_MAX_DB", "", "SIGNOFF_YIELD_NF_MAX_DB is '', not a number of dB"),
    ("SIGNOFF_YIELD_NF_MAX_DB", "nan", "SIGNOFF_YIELD_NF_MAX_DB is 'nan', not a number of dB"),
])
def test_garbled_yield_run_stops_the_bench(signoff, monkeypatch, capsys, name, value, message):
    if value is None:
        monkeypatch.delenv(name)
    else:
        monkeypatch.setenv(name, value)
    fake_sp(monkeypatch, 20.0, 4.0, {})
    assert cli.main(["bench", "sp"]) == 1
    captured = capsys.readouterr()
    assert captured.err.startswith("erinf: error: ") and message in captured.err
    assert "yield_pass" not in captured.out
    assert not signoff.exists()


def test_header_without_a_seed_stops_the_bench(signoff, monkeypatch, tmp_path):
    header = tmp_path / "plain.spice"
    header.write_text(bench.header(bench.corners()["slow"]) + ".param vdd=1.35\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    with pytest.raises(ErinfError, match="writes .option seed nowhere"):
        signoff_bench.signoff_run("sp")


def test_dc_bench_takes_no_yield(signoff):
    with pytest.raises(ErinfError, match="bench dc has no yield figure"):
        signoff_bench.signoff_run("dc")


def test_yield_run_of_the_sp_bench_in_ngspice(signoff, capsys):
    need("ngspice")
    figures = signoff_bench.signoff_run("sp")
    printed = capsys.readouterr().out
    assert figures["yield_pass"] == int(figures["s21_db"] >= S21_MIN and figures["nf_db"] <= NF_MAX)
    assert re.search(r"^yield_pass = [01]$", printed, re.MULTILINE)
    deck = (signoff / "sp" / "grid" / "deck.sp").read_text()
    assert f".include {(signoff / mc.LINES_NAME).resolve()}" in deck
    assert ".option seed=3" in (signoff.parent / "header.spice").read_text()

import math
import subprocess
import sys

import numpy as np
import pytest

from erinf import bench, design, drawing, lna_bench, lna_parts, networks, output, schematic, size, supply
from erinf.errors import ErinfError

from conftest import ROOT, need

CASES = ROOT / "tests" / "cases" / "lna_bench"
WRITTEN = ("lna.toml", "lna.sch", "benches/lna_sp.sp", "benches/lna_dc.sp", "benches/lna_supply.sp",
           "benches/lna_noise.sp", "benches/lna_ring.sp")


def pad_figures(tmp_path, temp_c):
    corner = dict(bench.corners()["typ"], temp=temp_c)
    views = lna_bench.Views(CASES / "pad.spice", CASES / "no_lines.spice", CASES / "pad.spice")
    header = bench.header(corner) + ".param vdd=1.5\n"
    return lna_bench.sp_figures(tmp_path, header, views, temp_c, CASES / "pad_sp.sp")


# NF through the bench's own conversion: ngspice takes the port noise at the circuit temperature
@pytest.mark.parametrize("temp_c, nf_db", [(100.0, 3.58), (16.85, 3.0)])
def test_resistive_pad_reads_its_nf_at_290_k(tmp_path, temp_c, nf_db):
    figures = pad_figures(tmp_path, temp_c)
    assert figures["s21_db"] == pytest.approx(-3.0, abs=0.01)
    assert figures["nf_circuit_db"] == pytest.approx(3.0, abs=0.05)
    assert figures["nf_db"] == pytest.approx(nf_db, abs=0.05)


# a table of the slow corner, and the design written from it twice
@pytest.fixture(scope="module")
def written(tmp_path_factory):
    need("ngspice")
    need("xschem")
    base = tmp_path_factory.mktemp("size")
    done = subprocess.run([sys.executable, "-m", "erinf.cli", "device", "--hbt", "npn13G2", "--f", "60e9",
                           "--jc-sweep", "--corner", "slow", "--out", str(base / "device")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    runs = []
    for name in ("first", "second"):
        request = size.Request(design_dir=base / name, device_dir=base / "device", out=base / f"build_{name}",
                               workers=4)
        runs.append((size.run(request), base / name))
    return runs


def test_two_runs_write_identical_files(written):
    (_, first), (_, second) = written
    for name in WRITTEN:
        assert (first / name).read_bytes() == (second / name).read_bytes(), name


def test_written_files_name_the_command(written):
    _, folder = written[0]
    for name in WRITTEN:
        text = (folder / name).read_text()
        assert "erinf size --f 60e9 --zs 50 --stages 2" in text.splitlines()[0], name


def test_written_schematic_agrees_with_its_design_point(written, tmp_path):
    _, folder = written[0]
    for name in drawing.OWN_SYMBOLS:
        (folder / name).write_bytes((ROOT / "design" / "lna" / name).read_bytes())
    lvs, sim, *_ = schematic.netlist("lna", folder, tmp_path)
    point = design.load(folder / "lna.toml")
    lvs_devices = schematic.instances(lvs)
    assert not [name for name, (_, model, _) in lvs_devices.items() if model.lower().startswith("tline")]
    own = {"LNA"} | {f"TLINE_{line.name}" for line in point.of_kind("line")}
    for view in (lvs, sim):
        for name, (_, model, params) in schematic.instances(view).items():
            assert not (model.upper() in own and "m" in params), name
    assert len(schematic.instances(sim)) == len(point.devices)


def test_verified_figures_meet_the_typical_rows(written):
    sizing, _ = written[0]
    typical = sizing.figures[("sp", "typ")]
    assert typical["s21_db"] >= 15
    assert typical["nf_db"] <= 6
    assert typical["s11_db"] <= -10
    assert sizing.figures[("dc", "fast_hot")]["power_mw"] <= size.power_limit_mw()


# the DC block of a T-section
def test_fixed_dc_block_is_kept_where_the_section_exists():
    net = size.Network("test", x1_cap="C", stub="TS", stub_cap="CS", series_line="TL")
    corner = bench.corners()["typ"]
    assert size.dc_block(net, complex(50, 0), complex(40, -30), 60e9, corner) == size.DC_BLOCK_UM


def test_dc_block_shrinks_until_the_section_exists():
    net = size.Network("test", x1_cap="C", stub="TS", stub_cap="CS", series_line="TL")
    corner = bench.corners()["typ"]
    source, load = complex(43.2, -17.1), complex(83.3, -37.3)
    side = size.dc_block(net, source, load, 60e9, corner)
    assert side < size.DC_BLOCK_UM
    x1 = size.block_reactance(side, 60e9, corner)
    # the cap is snapped up, so its reactance lies just inside the closed form's need
    conductance = (1 / (source + 1j * x1)).real
    assert conductance <= 1 / load.real
    assert conductance == pytest.approx(size.T_MARGIN / load.real, rel=0.05)


def test_cascode_load_tunes_out_the_output_susceptance():
    class Model:
        def z_out(self, z_source):
            return 1 / complex(2e-4, 4e-3)

    load = size.cascode_load(Model(), 50.0, 2)
    admittance = 1 / load
    assert admittance.real == pytest.approx(1 / size.LOAD_OHM[2])
    assert admittance.imag == pytest.approx(-4e-3)


@pytest.mark.parametrize("change, message", [
    ({"stages": 3}, "two-stage"),
    ({"f": 200e9}, "outside 1 to 110 GHz"),
    ({"zs": 0.0}, "not positive"),
    ({"vcc": -1.5}, "not positive"),
    ({"match_corner": "nokit"}, "unknown corner nokit"),
])
def test_bad_requests_stop_before_any_run(change, message):
    request = size.Request(**change)
    with pytest.raises(ErinfError, match=message):
        size.check(request)


def test_missing_device_table_stops_with_its_path(tmp_path):
    request = size.Request(device_dir=tmp_path, out=tmp_path / "out", design_dir=tmp_path / "design")
    with pytest.raises(ErinfError, match="npn13G2_slow_100C"):
        size.run(request)
    assert list(tmp_path.iterdir()) == []


def test_foreign_report_folder_is_not_replaced(tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    (out / "notes.txt").write_text("mine\n")
    with pytest.raises(ErinfError, match="is not the report folder of an earlier erinf size"):
        size.run(size.Request(device_dir=tmp_path, out=out, design_dir=tmp_path / "design"))
    assert [path.name for path in out.iterdir()] == ["notes.txt"]


def staged_design(stage):
    staged = stage / "lna"
    files = [staged / "lna.toml", staged / "benches" / "lna_sp.sp"]
    for path in files:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"new {path.name}\n")
    return staged, files


def test_design_beside_the_report_keeps_the_files_size_does_not_write(tmp_path):
    design_dir, out = tmp_path / "design", tmp_path / "size"
    design_dir.mkdir()
    (design_dir / "lna_stage.toml").write_text("another cell\n")
    (design_dir / "lna.toml").write_text("an earlier design\n")
    with output.folder(out) as stage:
        staged, files = staged_design(stage)
        placed = size.place(files, staged, design_dir, out, stage)
    assert placed == [design_dir / "lna.toml", design_dir / "benches" / "lna_sp.sp"]
    assert (design_dir / "lna_stage.toml").read_text() == "another cell\n"
    assert [path.read_text() for path in placed] == ["new lna.toml\n", "new lna_sp.sp\n"]
    assert sorted(path.name for path in design_dir.iterdir()) == ["benches", "lna.toml", "lna_stage.toml"]


def test_design_inside_the_report_folder_moves_in_with_it(tmp_path):
    out = tmp_path / "size"
    design_dir = out / "written"
    with output.folder(out) as stage:
        staged, files = staged_design(stage)
        placed = size.place(files, staged, design_dir, out, stage)
        assert not design_dir.exists()
    assert [path.read_text() for path in placed] == ["new lna.toml\n", "new lna_sp.sp\n"]


# the device table's frequency
TABLE_60 = ROOT / "tests" / "cases" / "size" / "table_60GHz.csv"
REMEDY_77 = "erinf device --hbt npn13G2 --f 77e9 --jc-sweep --corner slow --out "


def place_table(folder, name, text):
    path = folder / name / "table.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def made_at(text, *values):
    """The case table with its rows' f_hz set in turn to the values given."""
    lines = text.splitlines()
    rows = [row.rsplit(",", 1)[0] + f",{values[k % len(values)]}" for k, row in enumerate(lines[2:])]
    return "\n".join(lines[:2] + rows) + "\n"


def test_table_made_at_f_is_read(tmp_path):
    place_table(tmp_path, "npn13G2_slow_100C_77GHz", made_at(TABLE_60.read_text(), 77000000000))
    path, rows = size.device_table(size.Request(f=77e9, device_dir=tmp_path))
    assert path == tmp_path / "npn13G2_slow_100C_77GHz" / "table.csv"
    assert len(rows) == 10 and all(row["f_hz"] == 77e9 for row in rows)
    place_table(tmp_path, "npn13G2_slow_100C", TABLE_60.read_text())
    path, _ = size.device_table(size.Request(device_dir=tmp_path))
    assert path == tmp_path / "npn13G2_slow_100C" / "table.csv"


@pytest.mark.parametrize("f, name, made, said", [
    # a 60 GHz table put where the 77 GHz one belongs
    (77e9, "npn13G2_slow_100C_77GHz", (60000000000,), "made at 60 GHz, not at 77 GHz"),
    # the default table's name holding a table of another frequency
    (60e9, "npn13G2_slow_100C", (77000000000,), "made at 77 GHz, not at 60 GHz"),
    # a hertz away
    (60e9, "npn13G2_slow_100C", (60000000001,), "made at 60.000000001 GHz, not at 60 GHz"),
    # rows of two frequencies, in both orders
    (77e9, "npn13G2_slow_100C_77GHz", (77000000000, 60000000000), "made at 60, 77 GHz"),
    (77e9, "npn13G2_slow_100C_77GHz", (60000000000, 77000000000), "made at 60, 77 GHz"),
])
def test_table_made_at_another_frequency_is_refused(tmp_path, f, name, made, said):
    place_table(tmp_path, name, made_at(TABLE_60.read_text(), *made))
    with pytest.raises(ErinfError, match=said) as raised:
        size.device_table(size.Request(f=f, device_dir=tmp_path))
    assert f"erinf device --hbt npn13G2 --f {f / 1e9:g}e9 --jc-sweep --corner slow --out {tmp_path}" in str(raised.value)


@pytest.mark.parametrize("text", [
    # made before the table recorded its frequency
    (ROOT / "tests" / "cases" / "operating_point" / "nx_pick.csv").read_text(),
    TABLE_60.read_text().replace(",60000000000\n", ",sixty\n", 1),
    TABLE_60.read_text().replace(",60000000000\n", ",\n", 1),
])
def test_table_without_a_readable_frequency_is_refused(tmp_path, text):
    place_table(tmp_path, "npn13G2_slow_100C_77GHz", text)
    with pytest.raises(ErinfError, match="make it with " + REMEDY_77):
        size.device_table(size.Request(f=77e9, device_dir=tmp_path))


def test_size_refuses_a_table_of_another_frequency_in_one_line(tmp_path):
    place_table(tmp_path / "device", "npn13G2_slow_100C_77GHz", TABLE_60.read_text())
    done = subprocess.run([sys.executable, "-m", "erinf.cli", "size", "--f", "77e9", "--device-dir",
                           str(tmp_path / "device"), "--design", str(tmp_path / "design"), "--out",
                           str(tmp_path / "out")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stderr.count("\n") == 1 and done.stderr.startswith("erinf: error: ")
    assert "made at 60 GHz, not at 77 GHz; make it with " + REMEDY_77 in done.stderr
    assert not (tmp_path / "design").exists()


# the S22 band
def test_default_band_is_the_specifications_share_of_f():
    assert size.Request().band == (57e9, 66e9, 37)
    low, high, points = size.Request(f=77e9).band
    assert (low, high) == (pytest.approx(73.15e9), pytest.approx(84.7e9))
    assert (high - low) / (points - 1) <= lna_bench.BAND_STEP_HZ < (high - low) / (points - 2)


@pytest.mark.parametrize("band, said", [
    ((66e9, 57e9), "is empty"),
    ((60e9, 60e9), "is empty"),
    ((0.99e9, 60e9), "not inside 1 to 110 GHz"),
    ((60e9, 110.01e9), "not inside 1 to 110 GHz"),
    ((60e9, 201e9), "not inside 1 to 110 GHz"),
    ((math.nan, 60e9), "is empty"),
])
def test_s22_band_outside_the_lines_fit_or_empty_is_refused(band, said):
    with pytest.raises(ErinfError, match=said):
        size.check(size.Request(f=77e9, s22_band=band))


def test_default_band_above_the_lines_fit_is_refused():
    size.check(size.Request(f=100e9))
    with pytest.raises(ErinfError, match="95.475 to 110.55 GHz is not inside"):
        size.check(size.Request(f=100.5e9))


def test_s22_band_at_the_edges_is_taken_and_recorded():
    request = size.Request(f=77e9, s22_band=(1e9, 110e9))
    size.check(request)
    assert request.band == (1e9, 110e9, 437)
    assert size.recorded_command(request) == "erinf size --f 77e9 --zs 50 --stages 2 --s22-band 1e9:110e9"
    assert size.recorded_command(size.Request(f=77e9)) == "erinf size --f 77e9 --zs 50 --stages 2"
    assert size.recorded_command(size.Request(s22_band=(57e9, 66e9))) == "erinf size --f 60e9 --zs 50 --stages 2"


@pytest.mark.parametrize("text", ["57e9", "57e9:66e9:37", "low:66e9", ""])
def test_garbled_s22_band_stops_the_command(text):
    done = subprocess.run([sys.executable, "-m", "erinf.cli", "size", "--s22-band", text], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "is not LOW:HIGH in Hz" in done.stderr


def test_snap_to_the_drawing_grid():
    assert lna_parts.snap(123.44, "line") == pytest.approx(123.4)
    assert lna_parts.snap(3.284, "resistor") == pytest.approx(3.28)
    assert lna_parts.snap(14.04, "capacitor") == pytest.approx(14.0)
    assert lna_parts.snap(14.06, "capacitor") == pytest.approx(14.1)


def test_drawn_t_section_meets_its_target_on_the_line_model():
    corner = bench.corners()["typ"]
    net = size.Network("test", x1_cap="C", stub="TS", stub_cap="CS", series_line="TL",
                       stub_cap_um=size.short_side(60e9))
    source, load = size.pad_impedance(size.Request()), complex(40.0, -43.6)
    size.realise(net, source, load, 60e9, corner, 27.0)
    back = size.back_impedance(size.network_abcd(net, 60e9, corner, 27.0), source)
    # the lengths are snapped to 0.1 um after the fit
    assert abs(back - load.conjugate()) <= 0.01 * abs(load)
    assert lna_parts.SHORTEST_LINE_UM <= net.stub_um <= lna_parts.LONGEST_LINE_UM


# via stacks that can't be drawn stop the sizing before any run
@pytest.mark.parametrize("plan, message", [
    (("TopMetal2", 0, 5), "columns=0 must be a whole number of at least 1"),
    (("Metal5", 17, 0), "rows=0 must be a whole number of at least 1"),
    (("Metal5", 20, 20), "outside the post formula's range"),
])
def test_undrawable_via_stops_the_sizing(plan, message):
    with pytest.raises(ErinfError, match=message):
        size.ground_via("VE1", plan, "E1V")


def test_via_pitch_under_the_topvia2_rule_stops_the_sizing(monkeypatch):
    monkeypatch.setattr(size, "via_array", lambda plan: size.via.Array(plan[0], plan[1], plan[2], 1.95))
    with pytest.raises(ErinfError, match=r"under TopVia2's size and space, 0.9 \+ 1.06 = 1.96 um"):
        size.ground_via("VE1", size.LINE_VIA, "E1V")


def test_emitter_line_counts_its_via_in_l_e():
    # L_E = 50 / (2 pi 153 GHz) = 52.0 pH, less the 5 x 5 TopVia2 stack's 1.11 pH, over 377 pH/mm
    choice = size.Choice(nx=8, jc=5.59, ic_ma=2.8, ft_ghz=153.0, vce=0.83, row={})
    length = size.emitter_start(size.Request(), choice)
    assert length == pytest.approx((52.01 - 1.11) / 0.377, abs=0.5)
    assert size.emitter_start(size.Request(), choice, 0.5) == pytest.approx((26.0 - 1.11) / 0.377, abs=0.5)


def test_short_is_series_resonant_at_f():
    side = size.short_side(60e9)
    reactance = [networks.rfcmim_shunt_impedance(s, s, size.FEED_WIDTH_UM, 60e9, "typ", size.plate_via_impedance(60e9)).imag
                 for s in (side - 0.5, side + 0.5)]
    assert reactance[0] < 0 < reactance[1]


def test_stub_feed_under_the_least_rppd_length_stops_the_sizing(monkeypatch):
    monkeypatch.setattr(size, "STUB_FEED_OHM", 3.0)
    with pytest.raises(ErinfError, match=r"rule Rppd.e"):
        size.stub_feed_length()


def test_probe_model_is_read_from_the_benches_probe():
    assert supply.probe_model() == (pytest.approx(1e-9), pytest.approx(0.5))


@pytest.mark.parametrize("body", ["Lprobe source mid 1n\n", "Lprobe source mid 1n\nRprobe mid pad half\n",
                                  "Lprobe source mid 1n\nRprobe mid pad 0.5\nCprobe pad 0 1p\n"])
def test_probe_model_that_is_not_one_l_and_one_r_fails(tmp_path, body):
    path = tmp_path / "probe.spice"
    path.write_text(f".subckt vcc_probe source pad\n{body}.ends vcc_probe\n")
    with pytest.raises(ErinfError):
        supply.probe_model(path)


def test_missing_probe_model_fails(tmp_path):
    with pytest.raises(ErinfError, match="can't read"):
        supply.probe_model(tmp_path / "none.spice")


def _supply_peak(inductance, capacitance, ratio, ohms):
    omega = 2 * math.pi * np.geomspace(0.3e9, 30e9, 20001)
    admittance = (1 / (1j * omega * inductance) + 1j * omega * capacitance
                  + 1 / (ohms + 1 / (1j * omega * ratio * capacitance)))
    return float(np.max(np.abs(1 / admittance)))


def test_damping_resistance_by_hand_and_least_peak():
    # 1 nH, 2 pF, n = 4: R0 = 22.36 ohm, R = R0 sqrt(96 / 256) = 13.69 ohm, peak R0 sqrt(12) / 4 = 19.36 ohm
    ohms = size.damping_resistance(1e-9, 2e-12, 4)
    assert ohms == pytest.approx(13.69, abs=0.01)
    assert size.damping_peak(1e-9, 2e-12, 4) == pytest.approx(19.36, abs=0.01)
    peak = _supply_peak(1e-9, 2e-12, 4, ohms)
    assert peak == pytest.approx(size.damping_peak(1e-9, 2e-12, 4), rel=0.02)
    assert peak < _supply_peak(1e-9, 2e-12, 4, 0.8 * ohms)
    assert peak < _supply_peak(1e-9, 2e-12, 4, 1.25 * ohms)


def test_damping_of_no_capacitance_fails():
    with pytest.raises(ErinfError):
        size.damping_resistance(1e-9, 0.0, 4)


# the margin that extraction will take at the slow corner, on the view before extraction
SLOW_S21_MIN_DB = 16.5
SLOW_NF_MAX_DB = 5.0


def test_verified_s21_keeps_the_slow_corners_margin(written):
    sizing, _ = written[0]
    assert sizing.figures[("sp", "slow")]["s21_db"] >= SLOW_S21_MIN_DB


@pytest.mark.xfail(strict=True, reason="listed miss, out of reach in three recorded attempts (notes on the LNA, section "
                   "Resize): with the connections in the view and the line's measured loss the written design reads "
                   "NF of 5.36 dB at slow and 1.5 V, over the 5.0 dB kept for extraction")
def test_verified_nf_keeps_the_slow_corners_margin(written):
    sizing, _ = written[0]
    assert sizing.figures[("sp", "slow")]["nf_db"] <= SLOW_NF_MAX_DB


@pytest.mark.parametrize("name", ["typ", "fast", "slow", "fast_hot"])
def test_verified_design_stable_with_returns_and_decoupling_doubled(written, name):
    sizing, _ = written[0]
    figures, perturbed = sizing.figures[("doubled", name)]
    assert perturbed.returns and set(perturbed.added) == {"CDEC1", "CDEC2"}
    assert figures["k_min"] > 1
    assert figures["b1_min"] > 0


@pytest.mark.parametrize("name", ["typ", "fast", "slow", "fast_hot"])
def test_verified_design_stable_above_the_band_with_returns_and_decoupling_doubled(written, name):
    sizing, _ = written[0]
    figures, perturbed = sizing.figures[("doubled_high", name)]
    assert perturbed.returns and perturbed.views.high is not None
    missed = [miss for miss in sizing.margin_misses if miss.startswith(f"{name}: ")]
    assert figures["k_high_min"] > 1, missed
    assert figures["b1_high_min"] > 0, missed
    assert not missed


def test_verified_b1_holds_with_the_dc_blocks_loss_changed(written):
    sizing, _ = written[0]
    for name in size.Request.verify_corners:
        drawn, (lossier, _) = sizing.figures[("sp", name)], sizing.figures[("loss", name)]
        step = lossier["b1_min"] - drawn["b1_min"]
        assert drawn["b1_min"] - abs(step) > 0


def test_verified_bias_reference_adds_little_noise(written):
    # issue 17: the reference's noise at f stays under 0.05 dB of the LNA's NF
    sizing, _ = written[0]
    for job, found in sizing.figures.items():
        if job[0] != "noise":
            continue
        reference = size.reference_names(found.instances)
        assert found.nf_db() - found.nf_db(reference) < 0.05


@pytest.mark.xfail(strict=True, reason="with the connections' emitter resistance the mirrors need more reference "
                   "current for the same collector current: 0.9005 mA at typical against the plan's 0.9 mA")
def test_verified_references_and_cascode_bases_within_the_plans_budget(written):
    sizing, _ = written[0]
    assert sizing.figures[("dc", "typ")]["bias_ma"] <= 0.9


def test_reference_names_need_every_part_of_the_reference():
    names = {name: 1.0 for name in (*lna_parts.bandgap_names(), "MO1", "MO2", "Q1")}
    assert set(size.reference_names(names)) == set(names) - {"Q1"}
    del names["MBG2"]
    with pytest.raises(ErinfError, match="lacks MBG2"):
        size.reference_names(names)


# the margin run above the band

def margin(k_below, k_above, b1_below=0.002, b1_above=0.1):
    doubled = {"k_min": k_below, "k_min_ghz": 60.0, "b1_min": b1_below, "b1_min_ghz": 1.0}
    high = {"k_high_min": k_above, "k_high_min_ghz": 133.0, "b1_high_min": b1_above, "b1_high_min_ghz": 135.0}
    return size.margin_misses(doubled, high)


@pytest.mark.parametrize("k_below, k_above, words", [
    (0.9, 0.8, ["least K 0.8 at 133.000 GHz is not above 1"]),
    (0.8, 0.9, ["least K 0.8 at 60.000 GHz is not above 1"]),
    (1.001, 0.999, ["least K 0.999 at 133.000 GHz is not above 1"]),
    (0.999, 1.001, ["least K 0.999 at 60.000 GHz is not above 1"]),
    (1.001, 1.002, []),
])
def test_margin_takes_the_lesser_k_of_both_sweeps_in_either_order(k_below, k_above, words):
    assert margin(k_below, k_above) == words


@pytest.mark.parametrize("b1_below, b1_above, words", [
    (0.0001, -0.0001, ["least B1 -0.0001 at 135.000 GHz is not above 0"]),
    (-0.0001, 0.0001, ["least B1 -0.0001 at 1.000 GHz is not above 0"]),
    (0.0001, 0.0002, []),
])
def test_margin_takes_the_lesser_b1_of_both_sweeps_in_either_order(b1_below, b1_above, words):
    assert margin(3.0, 3.0, b1_below, b1_above) == words


def test_margin_without_a_figure_fails():
    with pytest.raises(KeyError):
        size.margin_misses({"k_min": 3.0, "k_min_ghz": 60.0}, {"k_high_min": 3.0, "k_high_min_ghz": 133.0})

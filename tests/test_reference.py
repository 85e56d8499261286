"""The LNA's bias reference, the bandgap of lna_parts.bandgap_devices, in the written schematic."""

import math

import pytest

from erinf import bench, lna_bench, lna_parts, rf, schematic, size

from conftest import ROOT, need

DESIGN_DIR = ROOT / "design" / "lna"
PROBES = {
    "vbe_a": "v(xdut.bga)",
    "offset": "v(xdut.bga) - v(xdut.bgb)",
    "core_ma": "@n.xdut.xmbg1.nsg13_lv_pmos[ids] * 1e3",
    "other_ma": "@n.xdut.xmbg2.nsg13_lv_pmos[ids] * 1e3",
    "out1_ma": "@n.xdut.xmo1.nsg13_lv_pmos[ids] * 1e3",
    "out2_ma": "@n.xdut.xmo2.nsg13_lv_pmos[ids] * 1e3",
}


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    need("xschem")
    lvs, sim, lines, _ = schematic.netlist("lna", DESIGN_DIR, tmp_path_factory.mktemp("netlist"))
    return lna_bench.Views(sim, lines, lvs)


def probe(folder, views, corner, vcc, seed=None):
    control = "\n".join(f'let value = {expression}\necho "{name} = $&value"' for name, expression in PROBES.items())
    header = bench.header(corner, seed=seed) + f".param vdd={vcc:g}\n"
    text = lna_bench.deck(lna_bench.BENCHES / "lna_dc.sp", header, views, control).replace("{vdd}", f"{vcc:g}")
    return bench.run(text, folder, tuple(PROBES))


def hand_ma(vbe, corner, sense=1):
    """The cell's equations by hand, each rppd's resistance from its line at the corner.

    QBGA's collector current IA and the eight QBGB's IB share A's voltage V with RBGA and RBGB, so one source
    carries IA + V/RBGA = IB + V/RBGB, and RBGP drops VT ln(8 IA / IB) = IB RBGP. With RBGA and RBGB equal this is
    VBE/RBGA + VT ln(8)/RBGP.
    """
    slope, offset = size.rppd_line(corner, lna_parts.REFERENCE_W_UM)
    ohm_a = slope * lna_parts.BANDGAP_VBE_L_UM + offset
    ohm_b = slope * lna_parts.BANDGAP_VBE_L_UM * lna_parts.BANDGAP_B_SHARE + offset
    ohm_p = slope * lna_parts.BANDGAP_PTAT_L_UM + offset
    vt = rf.thermal_voltage(corner["temp"])
    steal = vbe * (1 / ohm_b - 1 / ohm_a)
    current_b = vt * math.log(lna_parts.BANDGAP_N) / ohm_p
    for _ in range(50):
        current_b = vt * math.log(lna_parts.BANDGAP_N * (current_b + steal) / current_b) / ohm_p
    return 1e3 * (vbe / ohm_b + sense * current_b)


@pytest.fixture(scope="module")
def typical(views, tmp_path_factory):
    corner = bench.corners()["typ"]
    folder = tmp_path_factory.mktemp("reference")
    return corner, {vcc: probe(folder / f"v{vcc:g}", views, corner, vcc) for vcc in (1.35, 1.5)}


def test_core_current_against_hand(typical):
    corner, runs = typical
    for figures in runs.values():
        hand = hand_ma(figures["vbe_a"], corner)
        assert figures["core_ma"] == pytest.approx(hand, rel=0.1)
        # with the PTAT part's sense swapped the hand figure misses by far more than the 10%
        assert not figures["core_ma"] == pytest.approx(hand_ma(figures["vbe_a"], corner, sense=-1), rel=0.1)
        # the OTA holds A and B within 2 mV (1.3 mV here), so both sources carry one current
        assert abs(figures["offset"]) < 2e-3
        assert figures["other_ma"] == pytest.approx(figures["core_ma"], rel=0.01)


def test_reference_holds_over_supply(typical):
    _, runs = typical
    for name in ("core_ma", "out1_ma", "out2_ma"):
        assert runs[1.35][name] == pytest.approx(runs[1.5][name], rel=0.05)


def test_outputs_are_copies_in_fingers(typical):
    _, runs = typical
    point = size.design.load(DESIGN_DIR / "lna.toml")
    core = point.device("MBG1").size
    for index in (1, 2):
        output = point.device(f"MO{index}").size
        ratio = (output["w"] / output["l"]) / (core["w"] / core["l"])
        assert runs[1.5][f"out{index}_ma"] == pytest.approx(ratio * runs[1.5]["core_ma"], rel=0.1)


def test_no_operating_point_with_the_cell_nearly_off(views, tmp_path):
    # With a weaker start-up sensor the operating point at -35 C, slow HBT and MOS with fast passives, was found
    # with A at 0.42 V and 0.28 of the current; the corners, the crossings' mixes and the ends of the range:
    from erinf import check, pool

    corners = bench.corners()
    mixes = {"typ": corners["typ"], "fast": corners["fast"], "slow": corners["slow"],
             "slow_hbt_fast_passives": check.CROSSINGS["slow_hbt_fast_passives_cold"][0],
             "fast_hbt_slow_passives": check.CROSSINGS["fast_hbt_slow_passives_cold"][0]}
    jobs = [(name, temp) for name in mixes for temp in (-40.0, -35.0, -30.0, -20.0, 0.0, 125.0)]

    def one(job):
        name, temp = job
        return probe(tmp_path / f"{name}_{temp:g}", views, dict(mixes[name], temp=temp), 1.35)

    typical = probe(tmp_path / "typ", views, corners["typ"], 1.5)["out1_ma"]
    for job, figures in zip(jobs, pool.run_all(jobs, one)):
        assert figures["vbe_a"] > 0.5, job
        assert 0.75 < figures["out1_ma"] / typical < 1.35, job


def test_no_mismatch_sample_with_the_cell_nearly_off(views, tmp_path):
    # With RBGA and RBGB equal, 25 of 300 samples at 1.35 V (100 seeds at typ, fast and slow) kept the cell at a
    # third of its current (10 at typ, 15 at fast); seeds 1 to 30 at typ and fast held six of them.
    from erinf import pool

    corners = bench.corners()
    jobs = [(name, seed) for name in ("typ", "fast") for seed in range(1, 31)]

    def one(job):
        name, seed = job
        return probe(tmp_path / f"{name}_{seed}", views, corners[name], 1.35, seed)

    typical = probe(tmp_path / "typ", views, corners["typ"], 1.5)["out1_ma"]
    for job, figures in zip(jobs, pool.run_all(jobs, one)):
        assert figures["vbe_a"] > 0.6, job
        assert figures["out1_ma"] / typical > 0.75, job


def test_thin_oxide_devices_stay_within_their_supply(views, tmp_path):
    # The process specification (SG13G2 Process Specification, section 1) gives the thin oxide for 1.2 V logic.
    # VCC is 1.5 V, so no lv device may hold a steady 1.2 V across two of its terminals; the start-up's pull-up,
    # whose gate sits at ground, is the 3.3 V PMOS for that reason.
    point = size.design.load(DESIGN_DIR / "lna.toml")
    thin = [device for device in point.devices if device.kind in ("pmos", "nmos")]
    assert thin and point.device("MBGP6").kind == "hvpmos"
    nets = sorted({net for device in thin for net in device.nodes.values()} - {"GND"})
    corners = bench.corners()
    for name in ("typ", "fast", "slow", "fast_hot"):
        # the LNA's ports are the bench's own nodes, the rest are inside Xdut
        control = "\n".join(f'let value = v({size._node(net)})\necho "v_{net.lower()} = $&value"' for net in nets)
        header = bench.header(corners[name]) + ".param vdd=1.5\n"
        text = lna_bench.deck(lna_bench.BENCHES / "lna_dc.sp", header, views, control).replace("{vdd}", "1.5")
        volts = bench.run(text, tmp_path / name, tuple(f"v_{net.lower()}" for net in nets))
        volts = {net: volts[f"v_{net.lower()}"] for net in nets} | {"GND": 0.0}
        for device in thin:
            across = [abs(volts[a] - volts[b]) for a, b in (("g", "s"), ("g", "d"), ("d", "s"), ("g", "b"))
                      for a, b in [(device.nodes[a], device.nodes[b])]]
            assert max(across) < 1.2, (name, device.name, across)

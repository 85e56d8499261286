import math
from pathlib import Path

import numpy as np
import pytest

from erinf import bench, lna_bench, ring, schematic, signoff_bench, size
from erinf.errors import ErinfError

from conftest import ROOT, hand_views as views, need

HEADER = f".include {bench.PROBE}\n.param vdd=1.5\n"
EXTRACTED = ROOT / "tests" / "cases" / "lna_bench" / "extracted.spice"
TANK_C = 1e-12
TANK_L = 1e-9


def tank(r):
    """A parallel RLC on its own net TANK, and VCC loaded by 100 ohm so that the ramp moves it."""
    return f"R0 VCC GND 100\nL1 TANK GND {TANK_L}\nC1 TANK GND {TANK_C}\nR1 TANK GND {r}"


def tank_bench(folder):
    path = folder / "lna_ring.sp"
    path.write_text(ring.bench_text("test", kicks=(("TANK", 100e-6),), watched=("VCC", "TANK")))
    return path


def decaying(t, start, tau, amplitude, f=5e9):
    after = np.clip(t - start, 0, None)
    return np.where(t >= start, amplitude * np.exp(-after / tau) * np.cos(2 * math.pi * f * after), 0.0)


GRID = np.arange(0, 31001) * 1e-12
KICK = ring.Event("A kick", ring.RUNS[1], "A", 0.993e-9, 1e-9)
SPAN = (1e-9, 31e-9)


# in ngspice: a kicked parallel RLC, whose envelope decays with tau = 2RC

@pytest.mark.parametrize("r, fails", [(2400.0, True), (1950.0, False)])
def test_tank_ratio_follows_its_envelope(tmp_path, r, fails):
    need("ngspice")
    found = ring.figures(tmp_path / "run", HEADER, views(tmp_path, tank(r)), tank_bench(tmp_path))
    assert (found["ring_event"], found["ring_node"]) == ("TANK kick", "TANK")
    assert found["ring_ratio"] == pytest.approx(math.exp(-ring.HORIZON_S / (2 * r * TANK_C)), rel=0.03)
    assert (found["ring_ratio"] > ring.RING_MAX) is fails


def test_quiet_nodes_are_listed_not_judged(tmp_path):
    need("ngspice")
    found = ring.figures(tmp_path / "run", HEADER, views(tmp_path, tank(1950.0)), tank_bench(tmp_path))
    quiet = {(one.event, one.node) for one in found["rings"] if one.quiet}
    assert {("ramp", "TANK"), ("TANK kick", "VCC"), ("ramp", "RFIN")} <= quiet
    assert any("TANK   quiet" in row for row in found["rows"])


def test_ngspice_error_fails(tmp_path):
    need("ngspice")
    with pytest.raises(ErinfError, match="ngspice"):
        ring.figures(tmp_path / "run", HEADER, views(tmp_path, tank("x1")), tank_bench(tmp_path))


def test_signoff_prints_the_ratio(tmp_path, monkeypatch, capsys):
    need("ngspice")
    hand = views(tmp_path, tank(1950.0))
    hand.lvs.write_text(hand.sim.read_text())
    tank_bench(tmp_path)
    (tmp_path / "header.spice").write_text(HEADER)
    monkeypatch.setattr(lna_bench.Views, "built", classmethod(lambda cls: hand))
    monkeypatch.setattr(signoff_bench, "BENCHES", tmp_path)
    settings = {"SIGNOFF_DIR": tmp_path / "signoff", "SIGNOFF_NETLIST": hand.lvs,
                "SIGNOFF_HEADER": tmp_path / "header.spice", "SIGNOFF_TEMP": "27"}
    for name, value in settings.items():
        monkeypatch.setenv(name, str(value))
    found = signoff_bench.signoff_run("ring")
    printed = capsys.readouterr().out
    assert f"ring_ratio = {found['ring_ratio']:.6g}\n" in printed
    assert "* largest: TANK kick at TANK" in printed

    monkeypatch.setenv("SIGNOFF_NETLIST", str(EXTRACTED))
    with pytest.raises(ErinfError, match="extracted netlist is refused"):
        signoff_bench.signoff_run("ring")


# the copy of the view with the kicked and watched nets as ports

def test_nets_become_ports_in_order(tmp_path):
    text = ring.with_ports(views(tmp_path, tank(100) + "\nR9 OTHER GND 1").sim, ["OTHER", "TANK"])
    assert text.startswith(".subckt lna RFIN RFOUT VCC GND OTHER TANK\n")


@pytest.mark.parametrize("body", ["C2 VCC GND 1p", "XC VCC GND cap_cmim w=1e-6 l=1e-6"])
def test_missing_net_to_kick_fails(tmp_path, body):
    bench_path = tmp_path / "lna_ring.sp"
    bench_path.write_text(ring.bench_text("test", kicks=(("C2", 100e-6),), watched=("VCC",)))
    with pytest.raises(ErinfError, match="has no net C2 to kick or watch"):
        ring.figures(tmp_path / "run", HEADER, views(tmp_path, body), bench_path)


def test_missing_bench_fails(tmp_path):
    with pytest.raises(ErinfError, match="absent.sp does not exist"):
        ring.figures(tmp_path / "run", HEADER, views(tmp_path, tank(100)), tmp_path / "absent.sp")


# the bench's schedule

def test_schedule_reads_the_written_bench():
    added, events = ring.schedule(ring.bench_text("test"))
    assert added == ["VB2", "VB4", "C2", "C4", "VD1", "VD2"]
    assert [(event.name, event.start_s) for event in events] == [
        ("ramp", 0.0), ("VB2 kick", 1e-9), ("VB4 kick", 27e-9), ("VCC kick", 53e-9)]
    assert events[1].end_s == pytest.approx(1e-9 + 2 * ring.KICK_EDGE_S + ring.KICK_FLAT_S)


@pytest.mark.parametrize("old, new, message", [
    ("Vsup supply 0 pwl", "Vsup supply 0 dc 1.5 pwl", "expected one line 'Vsup"),
    ("Xdut rfin rfout vcc 0", "Xdut rfin vcc rfout 0", "not rfin rfout vcc 0"),
    ("Ikick_vb4 0 vb4", "Ikick_vb4 0 vb2", "not its own net"),
    ("{0.0001*(1-ramping)} 2.7e-08", "0.0001 2.7e-08", "3 Ikick lines, of which 2 read as pulses"),
])
def test_garbled_bench_fails(old, new, message):
    text = ring.bench_text("test")
    assert old in text
    with pytest.raises(ErinfError, match=message):
        ring.schedule(text.replace(old, new))


@pytest.mark.parametrize("gap, fails", [(24.99e-9, True), (25e-9, False)])
def test_events_closer_than_the_window_fail(gap, fails):
    first = ring.Event("A kick", ring.RUNS[1], "A", 1e-9, 1.007e-9)
    second = ring.Event("B kick", ring.RUNS[1], "B", first.end_s + gap, first.end_s + gap + 7e-12)
    if fails:
        with pytest.raises(ErinfError, match="A kick has 24.99 ns before the next event"):
            ring.windows([first, second])
    else:
        spans, stops = ring.windows([second, first])
        assert spans[first] == (first.end_s, second.start_s)
        assert stops[ring.RUNS[1]] == pytest.approx(second.end_s + ring.WINDOW_S)


# the measure

def test_ratio_of_a_decaying_ring():
    values = {"A": 1.2 + decaying(GRID, 1e-9, 4e-9, 1e-3)}
    found = ring.measure(GRID, values, [KICK], {KICK: SPAN})[0]
    assert found.settled_v == pytest.approx(1.2, abs=1e-9)
    assert found.first_v == pytest.approx(1e-3, rel=1e-6)
    assert found.ratio == pytest.approx(math.exp(-5), rel=0.01)


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_largest_ratio_is_picked_in_either_order(order):
    waves = {"A": decaying(GRID, 1e-9, 3e-9, 1e-3), "B": decaying(GRID, 1e-9, 6e-9, 2e-4)}
    rings = ring.measure(GRID, {name: waves[name] for name in order}, [KICK], {KICK: SPAN})
    worst = ring.largest(rings)
    assert worst.node == "B"
    assert worst.ratio == pytest.approx(math.exp(-20 / 6), rel=0.01)


@pytest.mark.parametrize("scale, quiet", [(0.99, True), (1.01, False)])
def test_floor_parts_quiet_from_judged(scale, quiet):
    waves = {"A": decaying(GRID, 1e-9, 3e-9, 1e-3), "B": decaying(GRID, 1e-9, 3e-9, scale * ring.FLOOR_V)}
    rings = ring.measure(GRID, waves, [KICK], {KICK: SPAN})
    assert rings[1].quiet is quiet
    assert "quiet" in rings[1].row() if quiet else "ratio" in rings[1].row()


def test_event_that_does_not_move_its_node_fails():
    waves = {"A": decaying(GRID, 1e-9, 3e-9, 0.5 * ring.FLOOR_V), "B": decaying(GRID, 1e-9, 3e-9, 1e-3)}
    with pytest.raises(ErinfError, match="A kick moves A by 5 uV at most"):
        ring.measure(GRID, waves, [KICK], {KICK: SPAN})


def test_all_quiet_fails():
    with pytest.raises(ErinfError, match="every node is quiet"):
        ring.largest([ring.Ring("A kick", "A", 0.0, 0.5 * ring.FLOOR_V, 0.0)])


@pytest.mark.parametrize("share, fails", [(1.002, True), (1.0, False)])
def test_data_coarser_than_the_step_fail(share, fails):
    step = share * ring.STEP_S
    t = np.arange(0, 31e-9 + step / 2, step)
    values = {"A": decaying(t, 1e-9, 3e-9, 1e-3)}
    if fails:
        with pytest.raises(ErinfError, match=f"the data step .* reaches {step * 1e12:.3g} ps, "
                                             f"over {ring.STEP_S * 1e12:g} ps"):
            ring.measure(t, values, [KICK], {KICK: SPAN})
    else:
        assert ring.measure(t, values, [KICK], {KICK: SPAN})[0].ratio < 0.01


def test_window_without_data_fails():
    t = GRID[GRID < 25e-9]
    with pytest.raises(ErinfError, match="no data in the A kick's window"):
        ring.measure(t, {"A": decaying(t, 1e-9, 3e-9, 1e-3)}, [KICK], {KICK: SPAN})


# the data file

def data_file(folder, text):
    path = folder / "kicks.txt"
    path.write_text(text)
    return path


def test_data_file_is_read(tmp_path):
    rows = "".join(f" {k * 1e-12:.8e} {0.1 * k:.8e}\n" for k in range(4))
    t, values = ring.read_data(data_file(tmp_path, " time v(vcc)\n" + rows), ["VCC"], 3e-12)
    assert t[-1] == pytest.approx(3e-12)
    assert values["VCC"][2] == pytest.approx(0.2)


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(ErinfError, match="was not written"):
        ring.read_data(tmp_path / "kicks.txt", ["VCC"], 1e-9)


@pytest.mark.parametrize("text, message", [
    (" time v(vcc)\n 0 1.5\n 1e-12 x\n", "a line is not numbers"),
    (" time v(vb2)\n 0 1.5\n 1e-12 1.5\n", "columns are"),
    (" time v(vcc)\n 0 1.5\n 1e-12 1.5 1.5\n", "line 3 holds 3 values, not 2"),
    (" time v(vcc)\n 0 1.5\n 1e-12 nan\n", "not finite"),
    (" time v(vcc)\n 0 1.5\n 2e-12 1.5\n 1e-12 1.5\n", "does not start at 0 and rise"),
    (" time v(vcc)\n 0 1.5\n 1e-12 1.5\n 2e-12 1.5\n", r"the data end at 0.002 ns, before 1 ns"),
    (" time v(vcc)\n", "holds no points"),
    (" time v(vcc)\n 0 1.5\n", "holds 1 points, under 2"),
    ("", "columns are 'nothing'"),
])
def test_garbled_or_short_data_fails(tmp_path, text, message):
    with pytest.raises(ErinfError, match=message):
        ring.read_data(data_file(tmp_path, text), ["VCC"], 1e-9)


# the committed design at typical

def test_committed_design_rings_down_at_typ(tmp_path):
    need("xschem")
    need("ngspice")
    lvs, sim, lines, _ = schematic.netlist("lna", ROOT / "design" / "lna", tmp_path / "netlist")
    bench_path = tmp_path / "lna_ring.sp"
    bench_path.write_text(ring.bench_text("test"))
    found = ring.figures(tmp_path / "run", size.own_header(bench.corners()["typ"], 1.5),
                         lna_bench.Views(Path(sim), Path(lines), Path(lvs)), bench_path)
    assert found["ring_ratio"] < ring.RING_MAX
    assert not any(one.quiet for one in found["rings"] if one.node in ("VCC", "VB2", "VB4", "RFOUT"))

import math
from pathlib import Path

import numpy as np
import pytest

from erinf import bench, lna_bench, schematic, size, supply
from erinf.errors import ErinfError

from conftest import ROOT, hand_views as views, need

DESIGN = ROOT / "design" / "lna"

F = np.geomspace(1e8, 3e10, 2478)
PROBE_L = 1e-9
PROBE_R = 0.5


def parallel_rlc(f, r, l, c):
    w = 2 * np.pi * f
    return 1 / (1 / r + 1 / (1j * w * l) + 1j * w * c)


def bench_file(folder, text):
    path = folder / "bench.sp"
    path.write_text(text)
    return path


# in ngspice

def test_parallel_rlc_has_its_hand_q(tmp_path):
    need("ngspice")
    r, l, c = 632.0, 1e-9, 1e-12
    text = "\n".join(["parallel RLC at VCC", "Rin rfin 0 50", "Rout rfout 0 50", "Xdut rfin rfout vcc 0 lna",
                      "Iinj 0 vcc dc 0 ac 1", ".control", "* sweeps", ".endc", ".end", ""])
    tank = views(tmp_path, f"R1 VCC GND {r}\nL1 VCC GND {l}\nC1 VCC GND {c}")
    found = supply.figures(tmp_path / "run", "", tank, bench_file(tmp_path, text))
    assert found.q == pytest.approx(r * math.sqrt(c / l), rel=0.05)
    assert found.f0_hz == pytest.approx(1 / (2 * math.pi * math.sqrt(l * c)), rel=0.005)
    assert found.z_peak_ohm == pytest.approx(r, rel=0.01)


def test_probe_with_decoupling_has_its_hand_q(tmp_path):
    need("ngspice")
    c = 4.7e-12
    header = f".include {bench.PROBE}\n.param vdd=1.5\n"
    found = supply.figures(tmp_path / "run", header, views(tmp_path, f"C1 VCC GND {c}"),
                           bench_file(tmp_path, supply.bench_text("test")))
    w0 = 1 / math.sqrt(PROBE_L * c)
    assert found.q == pytest.approx(w0 * PROBE_L / PROBE_R, rel=0.05)
    assert found.f0_hz == pytest.approx(w0 / (2 * math.pi), rel=0.005)
    assert found.z_peak_ohm == pytest.approx(PROBE_L / (c * PROBE_R), rel=0.02)


def test_ngspice_error_fails(tmp_path):
    need("ngspice")
    with pytest.raises(ErinfError, match="ngspice"):
        supply.figures(tmp_path / "run", "", views(tmp_path, "C1 VCC GND 1p"),
                       bench_file(tmp_path, supply.bench_text("test")))


def test_missing_bench_fails(tmp_path):
    with pytest.raises(ErinfError, match="absent.sp does not exist"):
        supply.figures(tmp_path / "run", "", views(tmp_path, ""), tmp_path / "absent.sp")


# the impedance file

def test_missing_file_fails(tmp_path):
    with pytest.raises(ErinfError, match="was not written"):
        supply.read_z(tmp_path / "supply_z.txt")


@pytest.mark.parametrize("text, message", [
    (" frequency v(vcc) v(vcc)\n 1e9 1.0 x\n", "a line is not numbers"),
    (" frequency v(vcc)\n 1e9 1.0\n", "columns are"),
    (" frequency v(vcc) v(vcc)\n 1e9 1.0 2.0 3.0\n", "line 2 holds 4 values, not 3"),
    (" frequency v(vcc) v(vcc)\n", "holds no points"),
])
def test_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "supply_z.txt"
    path.write_text(text)
    with pytest.raises(ErinfError, match=message):
        supply.read_z(path)


# the peak and its Q

def test_q_of_a_parallel_rlc():
    found = supply.resonance(F, parallel_rlc(F, 950.0, 1e-9, 1e-12))
    assert found.q == pytest.approx(950 * math.sqrt(1e-12 / 1e-9), rel=0.005)
    assert found.f_low_hz < found.f0_hz < found.f_high_hz


@pytest.mark.parametrize("first, second", [(300.0, 600.0), (600.0, 300.0)])
def test_larger_of_two_peaks_is_taken(first, second):
    z = parallel_rlc(F, first, 1e-9, 4e-12) + parallel_rlc(F, second, 0.2e-9, 1e-12)
    low_f0 = 1 / (2 * math.pi * math.sqrt(4e-21))
    high_f0 = 1 / (2 * math.pi * math.sqrt(0.2e-21))
    found = supply.resonance(F, z)
    assert found.f0_hz == pytest.approx(low_f0 if first > second else high_f0, rel=0.01)


@pytest.mark.parametrize("z", [np.linspace(1, 2, len(F)), np.linspace(2, 1, len(F))])
def test_peak_at_an_end_fails(z):
    with pytest.raises(ErinfError, match="the end of the sweep"):
        supply.resonance(F, z)


@pytest.mark.parametrize("side", ["below", "above"])
def test_missing_crossing_fails(side):
    z = np.abs(parallel_rlc(F, 632.0, 1e-9, 1e-12))
    peak = int(np.argmax(z))
    floor = np.s_[:peak] if side == "below" else np.s_[peak + 1:]
    z[floor] = np.maximum(z[floor], 0.8 * z[peak])
    with pytest.raises(ErinfError, match=f"does not fall by 3 dB {side} it"):
        supply.resonance(F, z)


@pytest.mark.parametrize("f, z, message", [
    (F, np.where(F > 5e9, np.nan, 1.0), "not finite"),
    (F[:-1], np.ones(len(F)), "frequencies and"),
    (F[::-1], parallel_rlc(F, 632.0, 1e-9, 1e-12), "not positive and increasing"),
    (["a", "b", "c"], [1, 2, 1], "not numbers"),
    (F[:2], [1, 2], "too few"),
])
def test_garbled_sweep_fails(f, z, message):
    with pytest.raises(ErinfError, match=message):
        supply.resonance(f, z)


# the committed design: the VCC decoupling's damping holds the supply resonance's Q at 30 or less
SUPPLY_Q_MAX = 30


@pytest.fixture(scope="module")
def committed(tmp_path_factory):
    need("xschem")
    need("ngspice")
    lvs, sim, lines, _ = schematic.netlist("lna", DESIGN, tmp_path_factory.mktemp("committed"))
    return lna_bench.Views(Path(sim), Path(lines), Path(lvs))


@pytest.mark.parametrize("name", ["typ", "fast", "slow", "fast_hot"])
def test_committed_supply_resonance_is_damped(tmp_path, committed, name):
    corner = bench.corners()[name]
    found = supply.figures(tmp_path, size.own_header(corner, 1.5), committed, DESIGN / "benches" / "lna_supply.sp")
    assert found.q <= SUPPLY_Q_MAX

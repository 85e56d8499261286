"""The LNA's benches sp, sp_high and dc, run by signoff as commands and by erinf size on its own design.

A bench takes its deck from design/lna/benches, puts the corner's header and the simulation view (each line
an RLGC ladder) after the title, and runs ngspice in its own folder. Signoff hands the LVS view of the
schematic in $SIGNOFF_NETLIST; the bench checks that it holds exactly the devices of our LVS view, and
refuses anything else (an extracted netlist), because the post-layout deck that rebuilds the lines from the
layout does not exist yet.
"""

import math
import re
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import bench, ladder, rf, stability
from .errors import ErinfError

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "design" / "lna" / "benches"
NETLISTS = ROOT / "build" / "netlist"
CELL = "lna"
F_DESIGN = 60e9
# S22 is judged over the specification's 57 to 66 GHz around 60 GHz, and around another f over the same shares of
# it, on points at most a quarter GHz apart
BAND_GHZ_AT_60 = (57, 66)
BAND_STEP_HZ = 0.25e9
# GSG pad: a 60 x 60 um TopMetal2 plate over the Metal1 ground, from Magic's TopMetal2-to-Metal1
# coefficients (3.716 aF/um2 and 32.3 aF/um of edge), until the layout extracts it
PAD_FF = 21.0
# the LNA in every bench: VCC through the probe model
SUPPLIED = ("Vsup supply 0 {vdd}", "Xprobe supply vcc vcc_probe", "Xdut rfin rfout vcc 0 lna")
CONTROL = re.compile(r"^\* sweeps\s*$", re.MULTILINE)
SP_NAMES = ("f_hz", "s21_db", "s11_db", "nf_raw_db", "s22_max_db")
HIGH_NAMES = ("k_high_min", "k_high_min_ghz", "b1_high_min", "b1_high_min_ghz", "mu_high_min", "mu_high_min_ghz")
VECTORS = ("S_1_1", "S_1_2", "S_2_1", "S_2_2")


def s22_band(f=F_DESIGN, given=None):
    """The S22 band as (low, high, points): the given LOW and HIGH in Hz, or the default shares of f."""
    low, high = given or (f * BAND_GHZ_AT_60[0] / 60, f * BAND_GHZ_AT_60[1] / 60)
    if not low < high:
        raise ErinfError(f"S22 band {low / 1e9:g} to {high / 1e9:g} GHz is empty: LOW must be under HIGH")
    if not (1e9 <= low and high <= ladder.F_TOP):
        raise ErinfError(f"S22 band {low / 1e9:g} to {high / 1e9:g} GHz is not inside 1 to "
                         f"{ladder.F_TOP / 1e9:g} GHz, where the lines' ladders are fitted")
    return low, high, math.ceil(round((high - low) / BAND_STEP_HZ, 6)) + 1


def pads():
    """A bench's lines for the GSG pads at both RF ports."""
    return [f"* GSG pads: {PAD_FF:g} fF each, a stated estimate until the layout extracts them",
            f"Cpad1 rfin 0 {PAD_FF:g}f", f"Cpad2 rfout 0 {PAD_FF:g}f"]


@dataclass
class Views:
    sim: Path
    lines: Path
    lvs: Path
    # the lines cut for the sp_high bench, NAME.lines_high.spice
    high: Path | None = None

    @classmethod
    def built(cls, folder=NETLISTS, cell=CELL):
        folder = Path(folder)
        views = cls(folder / f"{cell}.sim.spice", folder / f"{cell}.lines.spice", folder / f"{cell}.lvs.spice",
                    folder / f"{cell}.{ladder.HIGH_LINES}.spice")
        for path in (views.sim, views.lines, views.lvs, views.high):
            if not path.is_file():
                raise ErinfError(f"{path} does not exist; run erinf netlist --cell {cell} first")
        return views

    def above(self):
        """The views with the lines cut for the sp_high bench in place of the lines."""
        if self.high is None:
            raise ErinfError(f"no lines' file cut for {stability.F_HIGH / 1e9:g} GHz is given beside {self.sim}")
        if not Path(self.high).is_file():
            raise ErinfError(f"lines' file {self.high} does not exist; run erinf netlist --cell {CELL} first")
        return Views(self.sim, self.high, self.lvs)


def check_handed(handed, views, cell=CELL):
    """The netlist signoff handed must be our schematic's LVS view, device by device."""
    handed = Path(handed)
    if not handed.is_file():
        raise ErinfError(f"$SIGNOFF_NETLIST {handed} does not exist")
    ours = _subcircuit(views.lvs.read_text(), cell, views.lvs)
    theirs = _subcircuit(handed.read_text(), cell, handed)
    if ours != theirs:
        differ = sorted(set(theirs) ^ set(ours))
        example = min(differ, key=lambda row: (row not in theirs, row)) if differ else "the ports"
        raise ErinfError(
            f"{handed} is not the LVS view of the {cell} schematic ({len(theirs) - 1} devices against "
            f"{len(ours) - 1}; the first that differs is '{example}'). This bench simulates "
            "the schematic only: the post-layout deck, which rebuilds each line from the layout, is not "
            "built yet, so an extracted netlist is refused rather than judged on a schematic simulation")


def _subcircuit(text, cell, where):
    body, inside = [], False
    for row in text.splitlines():
        fields = row.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1].lower() == cell.lower():
            inside = True
            body.append(" ".join(fields[2:]).upper())
            continue
        if inside and fields[0].lower() == ".ends":
            break
        if inside and not fields[0].startswith("*"):
            if fields[0].startswith("+") and body:
                body[-1] += " " + " ".join(fields)[1:].upper()
            else:
                body.append(" ".join(fields).upper())
    if not inside:
        raise ErinfError(f"{where} has no .subckt {cell}")
    return sorted(body)


def deck(bench_path, header_lines, views, control):
    text = Path(bench_path).read_text()
    title, _, body = text.partition("\n")
    if len(CONTROL.findall(body)) != 1:
        raise ErinfError(f"{bench_path}: expected one line '* sweeps' inside its .control block")
    body = CONTROL.sub(lambda _: control, body)
    includes = f".include {views.sim.resolve()}\n.include {views.lines.resolve()}\n"
    return f"{title}\n{header_lines}{includes}{body}"


def _wrdata(name):
    return f"wrdata {name} {' '.join(VECTORS)}"


def first_control(f=F_DESIGN, band=None):
    low, high, points = band or s22_band(f)
    lines = [
        "set wr_singlescale",
        "set wr_vecnames",
        f"sp lin 1 {f:.9g} {f:.9g} 1",
        'let value = real(frequency)\necho "f_hz = $&value"',
        'let value = real(db(S_2_1))\necho "s21_db = $&value"',
        'let value = real(db(S_1_1))\necho "s11_db = $&value"',
        'let value = real(NF)\necho "nf_raw_db = $&value"',
        f"sp lin {points} {low:.9g} {high:.9g} 0",
        'let value = vecmax(real(db(S_2_2)))\necho "s22_max_db = $&value"',
    ]
    for index, (kind, count, start, stop) in enumerate(stability.COARSE):
        lines.append(f"sp {kind} {count} {start:.9g} {stop:.9g} 0")
        lines.append(_wrdata(f"coarse{index}.txt"))
    return "\n".join(lines)


def refine_control(windows):
    lines = ["set wr_singlescale", "set wr_vecnames"]
    for index, (start, stop, points) in enumerate(windows):
        lines.append(f"sp lin {points} {start:.9g} {stop:.9g} 0")
        lines.append(_wrdata(f"fine{index}.txt"))
    return "\n".join(lines)


def read_s(path):
    """Frequencies and S-matrices from a wrdata file of the four S vectors (with wr_singlescale)."""
    f, values = bench.read_wrdata(path, VECTORS)
    s = np.empty((len(f), 2, 2), dtype=complex)
    for vector, (i, j) in zip(VECTORS, ((0, 0), (0, 1), (1, 0), (1, 1))):
        s[:, i, j] = values[vector]
    return f, s


def sp_figures(folder, header_lines, views, temp_c, bench_path=BENCHES / "lna_sp.sp", f=F_DESIGN, band=None):
    """S21, S11 and NF (290 K) at f, the largest S22 in the band (by default around f), and the least K and B1
    on the grid."""
    folder = Path(folder)
    first = bench.run(deck(bench_path, header_lines, views, first_control(f, band)), folder / "grid", SP_NAMES)
    if not math.isclose(first["f_hz"], f, rel_tol=1e-6):
        raise ErinfError(f"{folder}: the run is at {first['f_hz']:g} Hz, not {f:g} Hz")
    parts = [read_s(folder / "grid" / f"coarse{index}.txt") for index in range(len(stability.COARSE))]
    grid_f, grid_s = stability.joined(parts)
    windows = stability.refine_windows(grid_f, [stability.rollet_k(grid_s), stability.b1(grid_s)])
    bench.run(deck(bench_path, header_lines, views, refine_control(windows)), folder / "refine", ())
    parts += [read_s(folder / "refine" / f"fine{index}.txt") for index in range(len(windows))]
    judged = stability.judge(parts, stability.SPAN_HZ)
    return {
        "s21_db": first["s21_db"],
        "s11_db": first["s11_db"],
        "nf_db": rf.refer_nf_db(first["nf_raw_db"], temp_c),
        "nf_circuit_db": first["nf_raw_db"],
        "s22_max_db": first["s22_max_db"],
        **judged.figures(),
        "stability_points": judged.points,
        "windows": len(windows),
    }


def high_control():
    lines = ["set wr_singlescale", "set wr_vecnames"]
    for index, (kind, count, start, stop) in enumerate(stability.HIGH):
        lines.append(f"sp {kind} {count} {start:.9g} {stop:.9g} 0")
        lines.append(_wrdata(f"coarse{index}.txt"))
    return "\n".join(lines)


def sp_high_figures(folder, header_lines, views, bench_path=BENCHES / "lna_sp.sp"):
    """The least K, B1 and mu from 110 GHz to the top frequency on the lines cut for it, without noise."""
    folder = Path(folder)
    high = views.above()
    start = time.monotonic()
    bench.run(deck(bench_path, header_lines, high, high_control()), folder / "grid", ())
    parts = [read_s(folder / "grid" / f"coarse{index}.txt") for index in range(len(stability.HIGH))]
    grid_f, grid_s = stability.joined(parts)
    wanted = stability.coarse_grid(stability.HIGH)
    if len(grid_f) != len(wanted) or not np.allclose(grid_f, wanted, rtol=1e-6):
        raise ErinfError(f"{folder / 'grid'}: the sweep holds {len(grid_f)} points from {grid_f[0]:g} to "
                         f"{grid_f[-1]:g} Hz, not the {len(wanted)} asked for")
    curves = [stability.rollet_k(grid_s), stability.b1(grid_s), stability.mu(grid_s)]
    windows = stability.refine_windows(grid_f, curves)
    bench.run(deck(bench_path, header_lines, high, refine_control(windows)), folder / "refine", ())
    parts += [read_s(folder / "refine" / f"fine{index}.txt") for index in range(len(windows))]
    judged = stability.judge(parts, stability.HIGH_SPAN_HZ)
    return {
        **judged.figures("_high"),
        "stability_points": judged.points,
        "windows": len(windows),
        "run_s": time.monotonic() - start,
    }


def dc_figures(folder, header_lines, views, bench_path=BENCHES / "lna_dc.sp"):
    """Total power with the bias, each collector current and the least and largest VCE."""
    folder = Path(folder)
    text = deck(bench_path, header_lines, views, "")
    names = _dc_names(Path(bench_path).read_text())
    values = bench.run(text, folder, names)
    vces = {name: value for name, value in values.items() if name.startswith("vce_")}
    if not vces:
        raise ErinfError(f"{bench_path} prints no VCE")
    least = min(vces, key=lambda name: (vces[name], name))
    most = max(vces, key=lambda name: (vces[name], name))
    figures = dict(values)
    figures.update({"vce_min": vces[least], "vce_max": vces[most]})
    figures["vce_min_device"], figures["vce_max_device"] = least[4:].upper(), most[4:].upper()
    return figures


def _dc_names(text):
    names = tuple(re.findall(r'^echo "(\w+) = ', text, re.MULTILINE))
    if "power_mw" not in names:
        raise ErinfError("the dc bench prints no power_mw")
    return names


def lines_for(netlist, high=False):
    """The lines' file NAME.lines.spice beside a simulation view NAME.sim.spice, or with high the one cut for the
    sp_high bench, NAME.lines_high.spice."""
    netlist = Path(netlist)
    kind = ladder.HIGH_LINES if high else "lines"
    if not netlist.name.endswith(".sim.spice"):
        raise ErinfError(f"{netlist}: give the lines' file too, as only NAME.sim.spice has a default "
                         f"NAME.{kind}.spice beside it")
    return netlist.with_name(netlist.name[:-len(".sim.spice")] + f".{kind}.spice")

"""S-parameters and noise of a cell at one frequency, from its bench deck, once per corner.

The cell's views and lines file are written first, as `erinf netlist` writes them, and the bench is put
together with the simulation view and the lines file. Each corner runs in a folder of its own. NF, NFmin and
Rn come from ngspice at the circuit temperature and are referred to 290 K before they are reported.
"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import bench, output, pool, printout, rf, schematic
from .errors import ErinfError

NAMES = ("f_hz", "s21_db", "s11_db", "s22_db", "s12_db", "nf_db", "nfmin_db", "zopt_re", "zopt_im", "rn",
         "k", "msg_db", "gmax_db")
FREQUENCY = re.compile(r"^\.csparam fsp = \S+[ \t]*$", re.MULTILINE)
SOURCE = re.compile(r"^\.param rsource = \S+ lsource = \S+ csource = \S+[ \t]*$", re.MULTILINE)
OUTPUT_NOISE = re.compile(r"^onoise_(\S+) = (\S+)[ \t]*$", re.MULTILINE)
NOISE_BENCH = Path(__file__).resolve().parents[2] / "design" / "lna" / "benches" / "stage_noise.sp"
# NF at Zopt from the noise run against NFmin of the S-parameter run
AGREE_DB = 0.05
# the lines' ladders are fitted up to 110 GHz
F_RANGE = (1e9, 110e9)


@dataclass
class Study:
    bench: Path
    design_dir: Path
    cell: str = "lna_stage"
    corners: tuple = ("typ",)
    f: float = 60e9
    out: Path = Path("build/sp")
    netlist_dir: Path = Path("build/netlist")
    workers: int | None = None
    command: str = "erinf sp"
    noise_bench: Path = NOISE_BENCH


def with_frequency(text, f, where):
    """The deck with its one `.csparam fsp = ...` line set to f."""
    found = FREQUENCY.findall(text)
    if len(found) != 1:
        raise ErinfError(f"{where}: expected one line '.csparam fsp = HZ', found {len(found)}")
    return FREQUENCY.sub(f".csparam fsp = {f:.9g}", text)


def check(study):
    low, high = F_RANGE
    if not low <= study.f <= high:
        raise ErinfError(f"frequency {study.f:g} Hz is outside {low:g} to {high:g} Hz, "
                         "where the lines' ladders are fitted")
    if not study.corners:
        raise ErinfError("no corner to run")
    known = bench.corners()
    unknown = [name for name in study.corners if name not in known]
    if unknown:
        raise ErinfError(f"unknown corner(s) {', '.join(unknown)}; known: {', '.join(sorted(known))}")
    path = Path(study.bench)
    if not path.is_file():
        raise ErinfError(f"bench {path} does not exist")
    placed = rf"^X\S*(\s+\S+)+\s+{re.escape(study.cell)}\s*$"
    if not re.search(placed, path.read_text(), re.MULTILINE | re.IGNORECASE):
        raise ErinfError(f"bench {path} places no instance of {study.cell}")
    return {name: known[name] for name in dict.fromkeys(study.corners)}


def refer(raw, corner, f, folder):
    """Figures of one run, with the noise referred to 290 K and the run's frequency checked."""
    if not math.isclose(raw["f_hz"], f, rel_tol=1e-6):
        raise ErinfError(f"{folder}: the run is at {raw['f_hz']:g} Hz, not {f:g} Hz")
    temp = float(corner["temp"])
    figures = dict(raw)
    figures["temp_c"] = temp
    figures["nf_290_db"] = rf.refer_nf_db(raw["nf_db"], temp)
    figures["nfmin_290_db"] = rf.refer_nf_db(raw["nfmin_db"], temp)
    figures["rn_290"] = raw["rn"] * rf.refer_factor(temp)
    # NF can't lie below NFmin; the echo keeps six digits
    if figures["nf_290_db"] < figures["nfmin_290_db"] - 1e-3:
        raise ErinfError(f"{folder}: NF of {figures['nf_290_db']:.3f} dB lies below NFmin of "
                         f"{figures['nfmin_290_db']:.3f} dB")
    return figures


def with_source(text, zopt, f, where):
    """The noise deck with its source set to zopt: Rsource with a series L or, for a negative part, a series C."""
    if not zopt.real > 0:
        raise ErinfError(f"{where}: the optimum source {zopt:.3g} ohm has no positive real part")
    found = SOURCE.findall(text)
    if len(found) != 1:
        raise ErinfError(f"{where}: expected one line '.param rsource = R lsource = L csource = C', "
                         f"found {len(found)}")
    omega = 2 * math.pi * f
    inductance, capacitance = 1e-18, 1.0
    if zopt.imag >= 0:
        inductance = max(zopt.imag / omega, inductance)
    else:
        capacitance = 1 / (omega * -zopt.imag)
    return SOURCE.sub(f".param rsource = {zopt.real:.9g} lsource = {inductance:.9g} "
                      f"csource = {capacitance:.9g}", text)


def noise_parts(output, folder):
    """Output noise power by instance, from the noise run's `print all` of the noise1 plot.

    ngspice prints each device's total and its sources beside it (Q1's ib, ic, rb, ...; a resistor's
    thermal and 1overf). A name that extends another by _SOURCE is a source. Each device's sources must add
    up to its total and the devices to the whole, in power, or the run is not read.
    """
    values = {}
    for name, text in OUTPUT_NOISE.findall(output):
        try:
            value = float(text)
        except ValueError:
            raise ErinfError(f"{folder}: onoise_{name} is not a number: {text!r}") from None
        if not math.isfinite(value) or name in values:
            raise ErinfError(f"{folder}: onoise_{name} is {text} or printed twice")
        values[name] = value
    if "spectrum" not in values:
        raise ErinfError(f"{folder}: the noise run printed no onoise_spectrum")
    total = values.pop("spectrum") ** 2
    names = sorted(values)
    sources = {name for name in names if any(name.startswith(other + "_") for other in names)}
    devices = [name for name in names if name not in sources]
    for device in devices:
        own = [values[name] ** 2 for name in sources if name.startswith(device + "_")]
        if own and not math.isclose(sum(own), values[device] ** 2, rel_tol=1e-3, abs_tol=1e-40):
            raise ErinfError(f"{folder}: the sources of {device} do not add up to its output noise")
    if not devices or not math.isclose(sum(values[name] ** 2 for name in devices), total, rel_tol=1e-3):
        raise ErinfError(f"{folder}: the devices' output noise does not add up to onoise_spectrum")

    parts = {}
    for device in devices:
        words = device.split(".")
        if "xdut" in words[:-1]:
            key = words[words.index("xdut") + 1][1:].upper()
        elif len(words) > 2:
            key = words[1][1:] if words[1].startswith("x") else words[1]
        else:
            key = words[-1]
        parts[key] = parts.get(key, 0.0) + values[device] ** 2
    return parts


def noise_budget(parts, temp_c, folder):
    """NF at the source and each instance's share of F - 1, both referred to 290 K."""
    for name in ("rsource", "rload"):
        if name not in parts:
            raise ErinfError(f"{folder}: the noise run has no contribution of {name}")
    source = parts["rsource"]
    own = {name: power / source for name, power in parts.items() if name not in ("rsource", "rload")}
    factor = 1 + sum(own.values())
    scale = rf.refer_factor(temp_c)
    return rf.refer_nf_db(rf.factor_db(factor), temp_c), {name: value * scale for name, value in own.items()}


def check_agreement(nf_zopt_db, nfmin_db, folder):
    if not abs(nf_zopt_db - nfmin_db) <= AGREE_DB:
        raise ErinfError(f"{folder}: NF at Zopt of {nf_zopt_db:.3f} dB from the noise run differs from NFmin "
                         f"of {nfmin_db:.3f} dB by more than {AGREE_DB} dB")


def summary(figures, study, corner_name, path):
    temp = figures["temp_c"]
    gain = "MAG" if figures["k"] > 1 else "MSG (K <= 1, so no MAG)"
    rows = [
        ("S21", f"{figures['s21_db']:.2f} dB", ""),
        ("S11", f"{figures['s11_db']:.2f} dB", ""),
        ("S22", f"{figures['s22_db']:.2f} dB", ""),
        ("S12", f"{figures['s12_db']:.2f} dB", ""),
        ("NF, 50 ohm source", f"{figures['nf_290_db']:.2f} dB", f"{figures['nf_db']:.2f} dB"),
        ("NFmin", f"{figures['nfmin_290_db']:.2f} dB", f"{figures['nfmin_db']:.2f} dB"),
        ("Zopt", f"{figures['zopt_re']:.1f} {'+' if figures['zopt_im'] >= 0 else '-'} "
                 f"j{abs(figures['zopt_im']):.1f} ohm", ""),
        ("Rn", f"{figures['rn_290']:.1f} ohm", f"{figures['rn']:.1f} ohm"),
        ("Rollet K", f"{figures['k']:.3f}", ""),
        ("MSG, abs(S21) / abs(S12)", f"{figures['msg_db']:.2f} dB", ""),
        (gain, f"{figures['gmax_db']:.2f} dB", ""),
    ]
    lines = [
        f"<!-- written by {study.command} -->",
        f"# {study.cell} at {corner_name}, {temp:g} C, {study.f / 1e9:g} GHz",
        "",
        f"The bench `{Path(study.bench).name}` drives IN and OUT from 50 ohm ports and feeds VCC through the "
        "probe model. The deck it ran is `deck.sp` in this folder. The stage has no input match (only CIN), "
        "so S21 and NF in 50 ohm are not the LNA's figures. Noise figures and Rn are referred to 290 K, "
        f"and ngspice's values at {temp:g} C are given beside them.",
        "",
        f"| Figure | Value | ngspice at {temp:g} C |",
        "|---|---|---|",
    ]
    lines += [f"| {name} | {value} | {raw} |" for name, value, raw in rows]
    shares = figures["noise_shares"]
    excess = sum(shares.values())
    lines += [
        "",
        "## Noise by instance at Zopt",
        "",
        f"The bench `{Path(study.noise_bench).name}` drives IN from Zopt and gives each instance's share of the "
        f"output noise (`noise/run.log`). NF there is {figures['nf_zopt_290_db']:.2f} dB, against NFmin of "
        f"{figures['nfmin_290_db']:.2f} dB from the S-parameter run. Shares are of F - 1 at 290 K.",
        "",
        "| Instance | F - 1 | Share |",
        "|---|---|---|",
    ]
    for name, value in sorted(shares.items(), key=lambda item: -item[1]):
        lines.append(f"| {name} | {value:.4f} | {100 * value / excess:.1f}% |")
    path.write_text("\n".join(lines) + "\n")


def show(results, study):
    """S21, S11, S22, NF, NFmin and the greatest gain of each corner on the terminal."""
    head = ["corner", "T (C)", "S21 (dB)", "S11 (dB)", "S22 (dB)", "NF (dB)", "NFmin (dB)", "MAG or MSG (dB)"]
    rows = []
    for name, figures in results.items():
        gain = "MAG" if figures["k"] > 1 else "MSG"
        rows.append([name, f"{figures['temp_c']:g}", f"{figures['s21_db']:.2f}", f"{figures['s11_db']:.2f}",
                     f"{figures['s22_db']:.2f}", f"{figures['nf_290_db']:.2f}", f"{figures['nfmin_290_db']:.2f}",
                     f"{figures['gmax_db']:.2f} {gain}"])
    print(f"{study.cell} at {study.f / 1e9:g} GHz, {Path(study.bench).name} between 50 ohm ports")
    for line in printout.aligned(head, rows):
        print(f"  {line}")
    print("NF from the 50 ohm source and NFmin, both at 290 K; MSG where K <= 1, which leaves no MAG")


def run(study):
    """Write the views, then run every corner; returns {corner: figures}."""
    corners = check(study)
    netlist_dir = Path(study.netlist_dir)
    with output.files(netlist_dir, study.cell) as stage:
        views = schematic.netlist(study.cell, study.design_dir, stage, study.command)
    netlists = [netlist_dir / path.name for path in views if path.name.endswith((".sim.spice", ".lines.spice"))]
    names = list(corners)

    def one(job):
        corner_name, folder = job
        corner = corners[corner_name]
        text = with_frequency(bench.deck(study.bench, netlists, corner), study.f, study.bench)
        figures = refer(bench.run(text, folder, NAMES), corner, study.f, folder)

        noise_folder = folder / "noise"
        zopt = complex(figures["zopt_re"], figures["zopt_im"])
        text = with_frequency(bench.deck(study.noise_bench, netlists, corner), study.f, study.noise_bench)
        text = with_source(text, zopt, study.f, study.noise_bench)
        bench.run(text, noise_folder, ("frequency",))
        parts = noise_parts((noise_folder / "run.log").read_text(), noise_folder)
        figures["nf_zopt_290_db"], figures["noise_shares"] = noise_budget(parts, figures["temp_c"], noise_folder)
        check_agreement(figures["nf_zopt_290_db"], figures["nfmin_290_db"], noise_folder)
        summary(figures, study, corner_name, folder / "summary.md")
        return figures

    with output.folders([Path(study.out) / f"{study.cell}_{name}" for name in names]) as stages:
        results = pool.run_all(list(zip(names, stages)), one, study.workers, label="sp")
    return dict(zip(names, results))

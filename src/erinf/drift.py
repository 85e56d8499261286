"""Drift of the stage's bias current over temperature, for three kinds of reference resistor.

The study takes the DC circuit of lna_stage (mirror, feed resistors, Q1 and its cascode)
from its design point and swaps the kind of RREF. Each kind is sized by simulation for
the current that the design's rppd gives at 27 C, then Q1's collector current is
simulated from 0 to 100 C, and at the resistor corners at 27 C.
"""

import csv
import re
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import bench, design, pool, spice  # noqa: E402
from .errors import ErinfError  # noqa: E402

KINDS = ("rppd", "rsil", "rhigh")
# rhigh is drawn wider so that its body, not its heads, sets the resistance
WIDTH_UM = {"rsil": 0.5, "rhigh": 2.0}
REFERENCE_C = 27
TEMPS_C = tuple(sorted(set(range(0, 101, 5)) | {REFERENCE_C}))
VCC = 1.5
SIZING_TOLERANCE = 1e-4
SIZING_STEPS = 8
PROBE_LENGTHS_UM = (2.0, 20.0)
RESISTOR_CORNERS = ("bcs", "wcs")


@dataclass
class Study:
    design: Path
    corner: str = "typ"
    out: Path = Path("build/device/bias_drift")
    workers: int | None = None
    command: str = "erinf device --bias-drift"


def width(point, kind):
    return point.device("RREF").size["w"] if kind == "rppd" else WIDTH_UM[kind]


def stage_netlist(point, kind, length):
    """The cell's LVS view with RREF of another kind and size."""
    width_um = width(point, kind)
    text = spice.lvs_netlist(point)
    pattern = re.compile(r"^XRREF (\S+ \S+ \S+) rppd w=\S+ l=\S+", re.MULTILINE)
    if len(pattern.findall(text)) != 1:
        raise ErinfError(f"{point.path}: the netlist has no single rppd RREF to swap")
    return pattern.sub(rf"XRREF \1 {kind} w={width_um:g}u l={length:.6g}u", text)


def _deck(title, corner, netlist, temps):
    lines = [title, bench.header(corner).rstrip(), netlist.rstrip(),
             f"Vsup vcc 0 dc {VCC}", "Xdut in out vcc 0 lna_stage", "Rin in 0 50", "Rout out 0 50",
             ".control"]
    for index, temp in enumerate(temps):
        lines += [f"option temp={temp}", "op", "let value = @q.xdut.xq1.qnpn13g2[ic]",
                  f'echo "ic1_{index} = $&value"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def collector_current(point, kind, length, corner, temps, folder):
    netlist = stage_netlist(point, kind, length)
    text = _deck(f"lna_stage bias with {kind} RREF", corner, netlist, temps)
    values = bench.run(text, folder, [f"ic1_{index}" for index in range(len(temps))])
    return [values[f"ic1_{index}"] for index in range(len(temps))]


def resistance(kind, width_um, length, corner, folder):
    """Resistance of one resistor at 27 C, from the current at 1 V."""
    text = "\n".join([f"{kind} at 1 V", bench.header(corner).rstrip(), "V1 a 0 dc 1",
                      f"XR a 0 0 {kind} w={width_um:g}u l={length:g}u b=0 m=1", ".control",
                      f"option temp={REFERENCE_C}", "op", "let value = 1 / -i(V1)",
                      'echo "r = $&value"', ".endc", ".end", ""])
    return bench.run(text, folder, ["r"])["r"]


def size(point, kind, target, wanted, typical, folder):
    """Length of RREF of this kind that gives Q1 the target current at 27 C.

    The start is the length with the wanted resistance, from two lengths of the kind at 1 V.
    """
    short, long = (resistance(kind, width(point, kind), length, typical, folder / f"r_{kind}_{length:g}")
                   for length in PROBE_LENGTHS_UM)
    per_um = (long - short) / (PROBE_LENGTHS_UM[1] - PROBE_LENGTHS_UM[0])
    length = PROBE_LENGTHS_UM[0] + (wanted - short) / per_um
    for step in range(SIZING_STEPS):
        if length <= 0:
            raise ErinfError(f"{folder}: {kind} can't reach {wanted:.4g} ohm at {width(point, kind)} um width")
        current = collector_current(point, kind, length, typical, (REFERENCE_C,),
                                    folder / f"step{step}")[0]
        if abs(current / target - 1) < SIZING_TOLERANCE:
            return length
        length *= current / target
    raise ErinfError(f"{folder}: {kind} did not reach {target * 1e3:.4g} mA in {SIZING_STEPS} steps")


def _study_kind(point, corners, study, kind, target, wanted):
    folder = study.out / "runs" / kind
    typical = corners[study.corner]
    length = point.device("RREF").size["l"] if kind == "rppd" else \
        size(point, kind, target, wanted, typical, folder / "sizing")
    drift = collector_current(point, kind, length, typical, TEMPS_C, folder / "temperature")
    spread = []
    for name in RESISTOR_CORNERS:
        corner = dict(typical, res=name)
        spread += collector_current(point, kind, length, corner, (REFERENCE_C,), folder / f"res_{name}")
    return {"kind": kind, "width_um": width(point, kind), "length_um": length, "ic_ma": [value * 1e3 for value in drift],
            "spread_ma": [value * 1e3 for value in spread]}


def run(study):
    point = design.load(study.design)
    corners = bench.corners()
    if study.corner not in corners:
        raise ErinfError(f"unknown corner '{study.corner}'")
    study.out.mkdir(parents=True, exist_ok=True)
    for name in ("table.csv", "summary.md", "bias_drift.png"):
        (study.out / name).unlink(missing_ok=True)

    typical = corners[study.corner]
    rref = point.device("RREF").size
    target = collector_current(point, "rppd", rref["l"], typical, (REFERENCE_C,),
                               study.out / "runs" / "target")[0]
    wanted = resistance("rppd", rref["w"], rref["l"], typical, study.out / "runs" / "r_rppd")
    results = pool.run_all(KINDS, lambda kind: _study_kind(point, corners, study, kind, target, wanted),
                           study.workers, label="bias drift")
    write(results, target, study)
    return study.out


def drift_pct(result):
    currents = dict(zip(TEMPS_C, result["ic_ma"]))
    return (currents[TEMPS_C[-1]] / currents[TEMPS_C[0]] - 1) * 100


def write(results, target, study):
    table = study.out / "table.csv"
    partial = table.with_suffix(".partial")
    with partial.open("w", newline="") as handle:
        handle.write(f"# written by {study.command}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["temp_c"] + [f"ic1_{result['kind']}_ma" for result in results])
        for index, temp in enumerate(TEMPS_C):
            writer.writerow([temp] + [f"{result['ic_ma'][index]:.6g}" for result in results])
    partial.replace(table)

    lines = [
        f"<!-- written by {study.command} -->",
        f"# Bias drift of lna_stage's Q1 from {TEMPS_C[0]} to {TEMPS_C[-1]} C",
        "",
        "RREF of each kind is sized for Q1's current with the design's rppd "
        f"at {REFERENCE_C} C ({target * 1e3:.4g} mA), at the {study.corner} corner and VCC of {VCC} V. "
        "The other resistors of the mirror stay rppd. The corner columns are Q1's current at 27 C "
        "with every resistor at the kit's best and worst case.",
        "",
        f"| RREF | width (um) | length (um) | IC1 at {TEMPS_C[0]} C (mA) | IC1 at {REFERENCE_C} C (mA) | "
        f"IC1 at {TEMPS_C[-1]} C (mA) | drift {TEMPS_C[0]} to {TEMPS_C[-1]} C | res_bcs (mA) | res_wcs (mA) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        currents = dict(zip(TEMPS_C, result["ic_ma"]))
        lines.append(
            f"| {result['kind']} | {result['width_um']:g} | {result['length_um']:.4g} | {currents[TEMPS_C[0]]:.4g} | "
            f"{currents[REFERENCE_C]:.4g} | {currents[TEMPS_C[-1]]:.4g} | {drift_pct(result):+.1f}% | "
            f"{result['spread_ma'][0]:.4g} | {result['spread_ma'][1]:.4g} |")
    (study.out / "summary.md").write_text("\n".join(lines) + "\n")

    figure, axes = plt.subplots(figsize=(6.5, 4))
    for result in results:
        axes.plot(TEMPS_C, result["ic_ma"], label=f"RREF {result['kind']}")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("IC of Q1 (mA)")
    axes.set_title(f"lna_stage bias, {study.corner} corner, VCC {VCC} V", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(study.out / "bias_drift.png", dpi=110)
    plt.close(figure)


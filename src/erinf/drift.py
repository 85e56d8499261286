"""Drift of stage 1's bias current over temperature, for three kinds of resistor in the bandgap.

The study takes the LNA's design point, keeps the bandgap and the devices that carry stage 1's DC current,
and swaps the kind of the bandgap's RBGP, RBGA and RBGB. Each kind is sized by simulation for the current
that the design's rppd gives Q1 at 27 C, with the three resistances scaled together so that their ratios
stay. Q1's collector current is then simulated from 0 to 100 C, at the resistor corners and at the lower
supply.
"""

import csv
import dataclasses
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import bench, conn, design, ladder, output, pool, printout, schematic, stage_model  # noqa: E402
from .errors import ErinfError  # noqa: E402

KINDS = ("rppd", "rsil", "rhigh")
SWAPPED = ("RBGP", "RBGA", "RBGB")
# rhigh is drawn wider so that its body, not its heads, sets the resistance
WIDTH_UM = {"rsil": 0.5, "rhigh": 2.0}
REFERENCE_C = 27
TEMPS_C = tuple(sorted(set(range(0, 101, 5)) | {REFERENCE_C}))
VCC = 1.5
LOW_VCC = 1.35
SIZING_TOLERANCE = 1e-4
SIZING_STEPS = 8
PROBE_LENGTHS_UM = (20.0, 200.0)
RESISTOR_CORNERS = ("bcs", "wcs")
LOWER = "Q1"
# terminals that carry DC current; a capacitor carries none, and a gate only needs its driver
CONDUCTING = {"hbt": ("c", "b", "e"), "resistor": ("p", "n"), "line": ("a", "b"), "via": ("a", "b"),
              "conn": ("a", "b"), "pmos": ("d", "s"), "nmos": ("d", "s"), "hvpmos": ("d", "s")}
CAPACITORS = ("capacitor", "rfcmim")
RAILS = ("VCC", "GND")
# A bandgap also has an operating point with no current, and .op could land there. QBGA's VBE shows which
# point was found.
RUNNING_VBE_V = 0.3


@dataclass
class Study:
    design: Path
    corner: str = "typ"
    out: Path = Path("build/device/bias_drift")
    workers: int | None = None
    command: str = "erinf device --bias-drift"
    kinds: tuple = KINDS


@dataclass
class Circuit:
    """The devices of the design point that set Q1's DC current, with the subcircuits of its lines and vias."""

    devices: list
    models: str
    running_node: str
    path: Path

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise ErinfError(f"{self.path}: {name} does not carry {LOWER}'s DC current")


def dc_devices(point):
    """Q1 and every device reached from it through conducting terminals short of the rails, the drivers of
    each gate among them, and the capacitors between the nodes reached."""
    chosen = {point.device(LOWER).name}
    queue = [point.device(LOWER).nodes[terminal] for terminal in CONDUCTING["hbt"]]
    reached = set()
    while queue:
        node = queue.pop()
        if node in reached or node in RAILS:
            continue
        reached.add(node)
        for device in point.devices:
            terminals = CONDUCTING.get(device.kind, ())
            if device.name in chosen or node not in (device.nodes[terminal] for terminal in terminals):
                continue
            chosen.add(device.name)
            queue += [device.nodes[terminal] for terminal in terminals]
            if device.kind in ("pmos", "nmos", "hvpmos"):
                queue.append(device.nodes["g"])

    for device in point.devices:
        if device.kind in CAPACITORS and all(node in reached or node in RAILS for node in device.nodes.values()):
            chosen.add(device.name)
    return [device for device in point.devices if device.name in chosen]


def circuit(point):
    devices = dc_devices(point)
    names = {device.name: device for device in devices}
    for name in SWAPPED:
        if names.get(name) is None or names[name].kind != "resistor":
            raise ErinfError(f"{point.path}: no resistor {name} of the bandgap feeds {LOWER}")
    if "QBGA" not in names:
        raise ErinfError(f"{point.path}: no QBGA of the bandgap feeds {LOWER}")

    models = []
    for device in devices:
        if device.kind == "line":
            models.append(ladder.subcircuit(ladder.build(device.name, device.size["w"], device.size["length"],
                                                         bool(device.extra.get("meander")))))
        elif device.kind == "via":
            models.append(schematic.via_subcircuit(device))
        elif device.kind == "conn":
            models.append(conn.subcircuit(device.name, conn.Connection(**device.size)))
    return Circuit(devices, "\n".join(models), names["QBGA"].nodes["c"], point.path)


def check_kind(kind):
    if kind not in KINDS:
        raise ErinfError(f"unknown resistor kind '{kind}'; the study knows {', '.join(KINDS)}")
    return kind


def resistor_line(device, kind, width_um, length):
    nodes = device.nodes
    return (f"X{device.name} {nodes['p']} {nodes['n']} {nodes['bn']} {check_kind(kind)} "
            f"w={width_um:g}e-6 l={length:.7g}e-6 m=1 b=0")


def netlist(circuit, sizes):
    """The circuit with each resistor named in sizes drawn as (kind, width, length) instead."""
    lines = [circuit.models]
    for device in circuit.devices:
        if device.name in sizes:
            lines.append(resistor_line(device, *sizes[device.name]))
        else:
            lines.append(stage_model.spice_line(device))
    return "\n".join(lines)


def design_sizes(circuit):
    return {name: ("rppd", circuit.device(name).size["w"], circuit.device(name).size["l"]) for name in SWAPPED}


def _deck(title, corner, text, temps, vcc, running_node):
    lines = [title, bench.header(corner).rstrip(), text, f"Vsup VCC 0 dc {vcc:g}", ".control"]
    for index, temp in enumerate(temps):
        lines += [f"option temp={temp}", "op",
                  f"let value = @q.x{LOWER.lower()}.qnpn13g2[ic]", f'echo "ic1_{index} = $&value"',
                  f"let value = v({running_node.lower()})", f'echo "vbe_{index} = $&value"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def collector_current(circuit, sizes, corner, temps, folder, vcc=VCC):
    kind = sizes[SWAPPED[0]][0]
    text = _deck(f"stage 1 bias with {kind} in the bandgap", corner, netlist(circuit, sizes), temps, vcc,
                 circuit.running_node)
    names = [f"{name}_{index}" for index in range(len(temps)) for name in ("ic1", "vbe")]
    values = bench.run(text, folder, names)
    for index, temp in enumerate(temps):
        if values[f"vbe_{index}"] < RUNNING_VBE_V:
            raise ErinfError(f"{folder}: the bandgap did not start at {temp} C (VBE of QBGA "
                             f"{values[f'vbe_{index}']:.3g} V)")
    return [values[f"ic1_{index}"] for index in range(len(temps))]


def resistances(kind, items, corner, folder):
    """Resistance at 1 V and 27 C of each (width, length) of one kind."""
    lines = [f"{kind} at 1 V", bench.header(corner).rstrip()]
    for index, (width_um, length) in enumerate(items):
        lines += [f"V{index} a{index} 0 dc 1",
                  f"XR{index} a{index} 0 0 {check_kind(kind)} w={width_um:g}u l={length:.7g}u b=0 m=1"]
    lines += [".control", f"option temp={REFERENCE_C}", "op"]
    for index in range(len(items)):
        lines += [f"let value = 1 / -i(V{index})", f'echo "r{index} = $&value"']
    lines += [".endc", ".end", ""]
    values = bench.run("\n".join(lines), folder, [f"r{index}" for index in range(len(items))])
    return [values[f"r{index}"] for index in range(len(items))]


def size(circuit, kind, target, wanted, typical, folder):
    """Lengths of RBGP, RBGA and RBGB of this kind that give Q1 the target current at 27 C, their resistances
    those of the design's rppd times one factor.

    The lengths for a resistance come from two lengths of the kind at 1 V; the factor starts at 1 and follows
    the current, which goes as its inverse.
    """
    width_um = WIDTH_UM[kind]
    short, long = resistances(kind, [(width_um, length) for length in PROBE_LENGTHS_UM], typical,
                              folder / "probe")
    per_um = (long - short) / (PROBE_LENGTHS_UM[1] - PROBE_LENGTHS_UM[0])
    heads = short - per_um * PROBE_LENGTHS_UM[0]
    factor = 1.0
    for step in range(SIZING_STEPS):
        sizes = {name: (kind, width_um, (factor * wanted[name] - heads) / per_um) for name in SWAPPED}
        if min(length for _, _, length in sizes.values()) <= 0:
            raise ErinfError(f"{folder}: {kind} {width_um:g} um wide can't reach "
                             f"{factor * min(wanted.values()):.4g} ohm")
        current = collector_current(circuit, sizes, typical, (REFERENCE_C,), folder / f"step{step}")[0]
        if abs(current / target - 1) < SIZING_TOLERANCE:
            return sizes
        factor *= current / target
    raise ErinfError(f"{folder}: {kind} did not reach {target * 1e3:.4g} mA in {SIZING_STEPS} steps")


def _study_kind(circuit, corners, study, kind, target, wanted):
    folder = study.out / "runs" / kind
    typical = corners[study.corner]
    sizes = design_sizes(circuit) if kind == "rppd" else \
        size(circuit, kind, target, wanted, typical, folder / "sizing")
    ohms = resistances(kind, [sizes[name][1:] for name in SWAPPED], typical, folder / "resistance")
    drift = collector_current(circuit, sizes, typical, TEMPS_C, folder / "temperature")
    spread = []
    for name in RESISTOR_CORNERS:
        corner = dict(typical, res=name)
        spread += collector_current(circuit, sizes, corner, (REFERENCE_C,), folder / f"res_{name}")
    low = collector_current(circuit, sizes, typical, (REFERENCE_C,), folder / f"vcc_{LOW_VCC:g}", LOW_VCC)[0]
    return {"kind": kind, "sizes": sizes, "ohms": dict(zip(SWAPPED, ohms)),
            "ic_ma": [value * 1e3 for value in drift], "spread_ma": [value * 1e3 for value in spread],
            "low_vcc_ma": low * 1e3}


def run(study):
    for kind in study.kinds:
        check_kind(kind)
    point = design.load(study.design)
    corners = bench.corners()
    if study.corner not in corners:
        raise ErinfError(f"unknown corner '{study.corner}'")
    with output.folder(study.out) as stage:
        staged = dataclasses.replace(study, out=stage)
        dc = circuit(point)
        typical = corners[study.corner]
        rppd = design_sizes(dc)
        target = collector_current(dc, rppd, typical, (REFERENCE_C,), stage / "runs" / "target")[0]
        wanted = dict(zip(SWAPPED, resistances("rppd", [rppd[name][1:] for name in SWAPPED], typical,
                                               stage / "runs" / "r_rppd")))
        results = pool.run_all(study.kinds, lambda kind: _study_kind(dc, corners, staged, kind, target, wanted),
                               study.workers, label="bias drift")
        write(results, target, staged)
    show(results, target, study)
    return study.out


def drift_pct(result):
    currents = dict(zip(TEMPS_C, result["ic_ma"]))
    return (currents[TEMPS_C[-1]] / currents[TEMPS_C[0]] - 1) * 100


def _length(value):
    return f"{value:.4g}" if value < 1e4 else f"{value:.0f}"


def _widths(result):
    return ", ".join(f"{width:g}" for width in sorted({result["sizes"][name][1] for name in SWAPPED}))


def write(results, target, study):
    for name, rows in (("table.csv", _temperature_rows(results)), ("sizes.csv", _size_rows(results))):
        with (study.out / name).open("w", newline="") as handle:
            handle.write(f"# written by {study.command}\n")
            csv.writer(handle, lineterminator="\n").writerows(rows)

    head, rows = current_table(results)
    lines = [
        f"<!-- written by {study.command} -->",
        f"# Bias drift of the LNA's Q1 from {TEMPS_C[0]} to {TEMPS_C[-1]} C, by kind of the bandgap's resistors",
        "",
        f"RBGP, RBGA and RBGB of each kind are sized together, their ratios kept, for Q1's current with the "
        f"design's rppd at {REFERENCE_C} C ({target * 1e3:.4g} mA), at the {study.corner} corner and VCC of "
        f"{VCC:g} V. The bandgap's tail RBGT and the mirror's resistors stay rppd. The corner columns are Q1's "
        f"current at {REFERENCE_C} C with every resistor at the kit's best and worst case, and the last two "
        f"are Q1's current at {LOW_VCC:g} V and its change from {VCC:g} V.",
        "",
        "| " + " | ".join(head) + " |",
        "|---" * len(head) + "|",
    ]
    lines += ["| " + " | ".join(cells) + " |" for cells in rows]
    head, rows = resistance_table(results)
    lines += [
        "",
        f"Resistances at 1 V and {REFERENCE_C} C, {study.corner} corner:",
        "",
        "| " + " | ".join(head) + " |",
        "|---" * len(head) + "|",
    ]
    lines += ["| " + " | ".join(cells) + " |" for cells in rows]
    (study.out / "summary.md").write_text("\n".join(lines) + "\n")

    figure, axes = plt.subplots(figsize=(6.5, 4))
    for result in results:
        axes.plot(TEMPS_C, result["ic_ma"], label=f"bandgap resistors {result['kind']}")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("IC of Q1 (mA)")
    axes.set_title(f"LNA stage 1 bias, {study.corner} corner, VCC {VCC:g} V", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(study.out / "bias_drift.png", dpi=110)
    plt.close(figure)


def current_table(results):
    """Per kind: the sizes, Q1's current over temperature, at the resistor corners and at the lower supply."""
    head = ["kind", "width (um)", *[f"{name} length (um)" for name in SWAPPED],
            f"IC1 at {TEMPS_C[0]} C (mA)", f"IC1 at {REFERENCE_C} C (mA)", f"IC1 at {TEMPS_C[-1]} C (mA)",
            f"drift {TEMPS_C[0]} to {TEMPS_C[-1]} C", "res_bcs (mA)", "res_wcs (mA)", f"IC1 at {LOW_VCC:g} V (mA)",
            f"{LOW_VCC:g} against {VCC:g} V"]
    rows = []
    for result in results:
        currents = dict(zip(TEMPS_C, result["ic_ma"]))
        supply = (result["low_vcc_ma"] / currents[REFERENCE_C] - 1) * 100
        rows.append([result["kind"], _widths(result), *[_length(result["sizes"][name][2]) for name in SWAPPED],
                     f"{currents[TEMPS_C[0]]:.3f}", f"{currents[REFERENCE_C]:.3f}", f"{currents[TEMPS_C[-1]]:.3f}",
                     f"{drift_pct(result):+.1f}%", f"{result['spread_ma'][0]:.3f}", f"{result['spread_ma'][1]:.3f}",
                     f"{result['low_vcc_ma']:.3f}", f"{supply:+.2f}%"])
    return head, rows


def resistance_table(results):
    head = ["kind", *[f"{name} (kohm)" for name in SWAPPED], "RBGA / RBGP"]
    rows = [[result["kind"], *[f"{result['ohms'][name] / 1e3:.4g}" for name in SWAPPED],
             f"{result['ohms']['RBGA'] / result['ohms']['RBGP']:.4g}"] for result in results]
    return head, rows


def show(results, target, study):
    """The summary's tables on the terminal."""
    print(f"Q1's current with the bandgap's RBGP, RBGA and RBGB of each kind, sized for {target * 1e3:.4g} mA at "
          f"{REFERENCE_C} C, {study.corner} corner, VCC {VCC:g} V; the corner columns at {REFERENCE_C} C")
    for line in printout.aligned(*current_table(results)):
        print(f"  {line}")
    print(f"resistances at 1 V and {REFERENCE_C} C")
    for line in printout.aligned(*resistance_table(results)):
        print(f"  {line}")


def _temperature_rows(results):
    rows = [["temp_c"] + [f"ic1_{result['kind']}_ma" for result in results]]
    for index, temp in enumerate(TEMPS_C):
        rows.append([temp] + [f"{result['ic_ma'][index]:.6g}" for result in results])
    return rows


def _size_rows(results):
    rows = [["kind", "resistor", "width_um", "length_um", "ohm"]]
    for result in results:
        for name in SWAPPED:
            _, width_um, length = result["sizes"][name]
            rows.append([result["kind"], name, f"{width_um:g}", f"{length:.7g}", f"{result['ohms'][name]:.7g}"])
    return rows

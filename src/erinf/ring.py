"""The LNA's start-up and kick transient: how long every ringing takes to die after the supply ramps and after a
current kick on each cascode base and on VCC.

The deck runs two transients. In the first, VCC ramps from 0 V through the probe model; in the second, which
starts from the powered operating point, short current pulses kick the named nets one after another. Each event
gets a window of its own, and every watched node's ringing ratio is its largest deviation from the settled value
later than 20 ns after the event, over its first peak. The LNA's cascode bases are inside its subcircuit, so the
bench runs on a copy of the simulation view that brings every kicked and watched net out as a port.
"""

import re
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import bench, lna_bench, schematic
from .errors import ErinfError

# 100 ps, under a third of the 3 GHz supply resonance's period, so the ramp rings the probe and decoupling like a step
RAMP_S = 100e-12
# 2 ps edges and 3 ps flat: within 5 dB of a flat spectrum up to 100 GHz, so a kick excites any loop up to there
KICK_EDGE_S = 2e-12
KICK_FLAT_S = 3e-12
# 100 uA moves a cascode base by about 1.5 mV, far under VT; VCC's decoupling needs 1 mA for 2.5 mV
KICKS = (("VB2", 100e-6), ("VB4", 100e-6), ("VCC", 1e-3))
# the kicks start 1 ns into their run, so the data show the operating point at rest ahead of the first
FIRST_KICK_S = 1e-9
# each event's window: the 20 ns of the row, then 6 ns in which the ringing is judged
WINDOW_S = 26e-9
HORIZON_S = 20e-9
LEAST_LATE_S = 5e-9
# the settled value averages a window's last 1 ns, three periods of the supply resonance
SETTLE_S = 1e-9
# 3 ps, a third of a 110 GHz period: the trapezoidal rule keeps a ringing's amplitude and shows its decay 24%
# slower at 60 GHz and 47% slower at 100 GHz, so a ring is never shown better damped than it is; 1 ps took 3.3
# times as long, which put erinf check over its two minutes
STEP_S = 3e-12
WATCHED = ("VCC", "VB2", "VB4", "C2", "C4", "VD1", "VD2", "RFIN", "RFOUT")
PORTS = ("RFIN", "RFOUT", "VCC", "GND")
RING_MAX = 0.01
# wrdata prints 9 significant digits, so a node near 1.5 V is read to 10 nV, and the LNA at rest holds still to
# that digit; under 10 uV, the 1% of a first peak would be within ten such digits
FLOOR_V = 10e-6
PARAMETER = "ramping"
RUNS = ("ramp", "kicks")

_XDUT = re.compile(r"^Xdut\s+(.*)\s+lna\s*$", re.IGNORECASE | re.MULTILINE)
_RAMP = re.compile(r"^Vsup\s+supply\s+0\s+pwl\(0\s+\{vdd\s*\*\s*\(1\s*-\s*" + PARAMETER
                   + r"\)\}\s+(\S+)\s+\{vdd\}\)\s*$", re.IGNORECASE | re.MULTILINE)
_KICK = re.compile(r"^Ikick_(\w+)\s+0\s+(\w+)\s+pulse\(0\s+\{[^}\s]+\*\(1\s*-\s*" + PARAMETER
                   + r"\)\}\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\)\s*$", re.IGNORECASE | re.MULTILINE)


@dataclass(frozen=True)
class Event:
    name: str
    run: str
    node: str
    start_s: float
    end_s: float


@dataclass(frozen=True)
class Ring:
    event: str
    node: str
    settled_v: float
    first_v: float
    late_v: float

    @property
    def quiet(self):
        return self.first_v < FLOOR_V

    @property
    def ratio(self):
        return self.late_v / self.first_v

    def row(self):
        if self.quiet:
            return (f"{self.event:10s} {self.node:6s} quiet: first peak {self.first_v * 1e6:.3g} uV, under the "
                    f"{FLOOR_V * 1e6:g} uV floor")
        return (f"{self.event:10s} {self.node:6s} ratio {self.ratio:.3g}: first peak {self.first_v * 1e3:.4g} mV, "
                f"{self.late_v * 1e6:.4g} uV after {HORIZON_S * 1e9:g} ns, settled at {self.settled_v:.6g} V")


def bench_text(command, kicks=KICKS, watched=WATCHED):
    nets = [net for net in dict.fromkeys((*watched, *(net for net, _ in kicks))) if net.upper() not in PORTS]
    lines = [
        f"lna start-up ramp and current kicks, written by {command}",
        *lna_bench.pads(),
        "Rin rfin 0 50",
        "Rout rfout 0 50",
        "* the first run ramps VCC from 0 V with the kicks off; the second starts powered and kicks",
        f".param {PARAMETER}=1",
        f"Vsup supply 0 pwl(0 {{vdd*(1-{PARAMETER})}} {RAMP_S:g} {{vdd}})",
        "Xprobe supply vcc vcc_probe",
        " ".join(["Xdut rfin rfout vcc 0", *(net.lower() for net in nets), "lna"]),
    ]
    for index, (net, amps) in enumerate(kicks):
        delay = FIRST_KICK_S + index * WINDOW_S
        lines.append(f"Ikick_{net.lower()} 0 {net.lower()} pulse(0 {{{amps:g}*(1-{PARAMETER})}} {delay:g} "
                     f"{KICK_EDGE_S:g} {KICK_EDGE_S:g} {KICK_FLAT_S:g} 1)")
    lines += [
        "* the trapezoidal rule, whatever the header sets, because Gear damps a ringing that the circuit does not",
        ".option method=trap",
        ".control",
        "* sweeps",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def schedule(text, where="the bench"):
    """The ports the bench adds to the LNA and its events, read from the deck's Xdut, Vsup and Ikick lines."""
    found = _XDUT.findall(text)
    if len(found) != 1:
        raise ErinfError(f"{where}: expected one line 'Xdut rfin rfout vcc 0 NETS... lna', found {len(found)}")
    nets = found[0].split()
    if [net.lower() for net in nets[:4]] != ["rfin", "rfout", "vcc", "0"]:
        raise ErinfError(f"{where}: Xdut connects '{' '.join(nets[:4])}', not rfin rfout vcc 0")
    added = [net.upper() for net in nets[4:]]
    if len(set(added)) != len(added) or set(added) & set(PORTS):
        raise ErinfError(f"{where}: Xdut adds the ports '{' '.join(nets[4:])}', one twice or one of the LNA's own")

    ramps = _RAMP.findall(text)
    if len(ramps) != 1:
        raise ErinfError(f"{where}: expected one line 'Vsup supply 0 pwl(0 {{vdd*(1-{PARAMETER})}} T {{vdd}})'")
    ramp_end = schematic.spice_number(ramps[0], f"{where}, Vsup")
    events = [Event("ramp", RUNS[0], "VCC", 0.0, ramp_end)]

    reachable = {"VCC", *added}
    for name, net, *times in _KICK.findall(text):
        if name.upper() != net.upper() or net.upper() not in reachable:
            raise ErinfError(f"{where}: Ikick_{name} kicks {net}, which is not its own net or not an LNA port")
        delay, rise, fall, flat = (schematic.spice_number(value, f"{where}, Ikick_{name}") for value in times)
        events.append(Event(f"{net.upper()} kick", RUNS[1], net.upper(), delay, delay + rise + flat + fall))
    if len(events) == 1:
        raise ErinfError(f"{where} kicks nothing: no line 'Ikick_NET 0 NET pulse(...)'")
    lines = [row for row in text.splitlines() if row[:5].lower() == "ikick"]
    if len(lines) != len(events) - 1:
        raise ErinfError(f"{where}: {len(lines)} Ikick lines, of which {len(events) - 1} read as pulses")
    return added, events


def windows(events):
    """Each event's window, from its end to the next event's start in its run, and each run's stop time."""
    spans, stops = {}, {}
    for run in RUNS:
        ordered = sorted((event for event in events if event.run == run), key=lambda event: event.start_s)
        for event, following in zip(ordered, ordered[1:] + [None]):
            stop = following.start_s if following else event.end_s + WINDOW_S
            if not event.end_s > event.start_s:
                raise ErinfError(f"the {event.name} ends at {event.end_s:g} s, not after its start")
            if stop - event.end_s < HORIZON_S + LEAST_LATE_S:
                raise ErinfError(f"the {event.name} has {(stop - event.end_s) * 1e9:.4g} ns before the next event, "
                                 f"under {(HORIZON_S + LEAST_LATE_S) * 1e9:g} ns")
            spans[event] = (event.end_s, stop)
        if ordered:
            stops[run] = spans[ordered[-1]][1]
    return spans, stops


def subckt_nets(path, cell=lna_bench.CELL):
    """The nets that the devices of the view's subcircuit cell connect."""
    nets, inside = set(), False
    for row in schematic.joined_rows(path):
        fields = row.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == cell:
            inside = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] == "x":
            nets |= {field.upper() for field in [field for field in fields[1:] if "=" not in field][:-1]}
        elif inside and keyword[0] in "rlcvi" and len(fields) > 3:
            nets |= {fields[1].upper(), fields[2].upper()}
    return nets


def with_ports(path, added, cell=lna_bench.CELL):
    """The simulation view with the named nets of the cell's subcircuit added to its ports, in that order."""
    header = [row for row in schematic.joined_rows(path) if [field.lower() for field in row.split()[:2]]
              == [".subckt", cell]]
    if len(header) != 1:
        raise ErinfError(f"{path} has {len(header)} subcircuits {cell}, not one")
    ports = [field.upper() for field in header[0].split()[2:] if "=" not in field]
    if ports != list(PORTS):
        raise ErinfError(f"{path}: .subckt {cell} has the ports {' '.join(ports)}, not {' '.join(PORTS)}")
    nets = subckt_nets(path, cell)
    missing = [net for net in added if net.upper() not in nets]
    if missing:
        raise ErinfError(f"{path}: the subcircuit {cell} has no net {', '.join(missing)} to kick or watch")

    rows = []
    for row in schematic.joined_rows(path):
        if row == header[0]:
            fields = row.split()
            row = " ".join(fields[:2 + len(ports)] + list(added) + fields[2 + len(ports):])
        rows.append(row)
    return "\n".join(rows) + "\n"


def control(nodes, stops):
    vectors = " ".join(f"v({node.lower()})" for node in nodes)
    steps = []
    for run in RUNS:
        if run == RUNS[1]:
            steps += [f"alterparam {PARAMETER}=0", "reset"]
        steps += [f"save {vectors}", f"tran {STEP_S:g} {stops[run]:.9g} 0 {STEP_S:g}", f"wrdata {run}.txt {vectors}"]
    return "\n".join(["set wr_singlescale", "set wr_vecnames", *steps])


def read_data(path, nodes, stop):
    """Time and each node's voltage from a wrdata file of a transient that must reach stop."""
    data = bench.read_columns(path, ["time"] + [f"v({node.lower()})" for node in nodes], least=2)
    t = data[:, 0]
    if t[0] != 0 or np.any(np.diff(t) <= 0):
        raise ErinfError(f"{path}: time does not start at 0 and rise at every point")
    if t[-1] < stop * (1 - 1e-9):
        raise ErinfError(f"{path}: the data end at {t[-1] * 1e9:.4g} ns, before {stop * 1e9:.4g} ns")
    return t, {node.upper(): data[:, 1 + k] for k, node in enumerate(nodes)}


def _part(t, low, high, what):
    """The points in [low, high], which must be spaced no wider than the transient's step."""
    inside = (t >= low) & (t <= high)
    if np.count_nonzero(inside) < 2:
        raise ErinfError(f"no data in {what}, {low * 1e9:.4g} to {high * 1e9:.4g} ns")
    spaced = np.diff(np.concatenate(([low], t[inside], [high])))
    if spaced.max() > STEP_S * 1.001:
        raise ErinfError(f"the data step {what} reaches {spaced.max() * 1e12:.3g} ps, over {STEP_S * 1e12:g} ps")
    return inside


def ringing(t, y, event, span, node):
    """One node's ringing after one event.

    The settled value is the node's mean over the last SETTLE_S of the event's window, where it has come to rest.
    The first peak is the largest deviation from the settled value between the event's end (the ramp's top, a
    kick's last edge) and HORIZON_S later. For a decaying response that is its first swing, and for the ramp
    most of the node's step up from 0 V, since the nodes lag the ramp. The late deviation is the largest from
    HORIZON_S after the event's end to the window's end.
    """
    end, stop = span
    what = f"the {event.name}'s window at {node}"
    tail = _part(t, stop - SETTLE_S, stop, f"{what}'s last {SETTLE_S * 1e9:g} ns")
    settled = float(np.trapezoid(y[tail], t[tail]) / (t[tail][-1] - t[tail][0]))
    early = _part(t, end, end + HORIZON_S, f"{what}'s first {HORIZON_S * 1e9:g} ns")
    late = _part(t, end + HORIZON_S, stop, f"{what} after {HORIZON_S * 1e9:g} ns")
    deviation = np.abs(y - settled)
    return Ring(event.name, node, settled, float(deviation[early].max()), float(deviation[late].max()))


def measure(t, values, events, spans):
    """Every watched node's ringing after each event of one run, event by event and node by node.

    An event whose own node (VCC for the ramp, the kicked net for a kick) stays under the floor has not happened,
    and fails.
    """
    found = []
    for event in events:
        if event.node not in values:
            raise ErinfError(f"the {event.name} moves {event.node}, which the data do not hold")
        rings = [ringing(t, y, event, spans[event], node) for node, y in values.items()]
        own = next(candidate for candidate in rings if candidate.node == event.node)
        if own.quiet:
            raise ErinfError(f"the {event.name} moves {event.node} by {own.first_v * 1e6:.3g} uV at most, under "
                             f"the {FLOOR_V * 1e6:g} uV floor")
        found += rings
    return found


def largest(rings):
    """The ring with the largest ratio among those that are not quiet."""
    judged = [found for found in rings if not found.quiet]
    if not judged:
        raise ErinfError("every node is quiet after every event, so no ringing is measured")
    return max(judged, key=lambda found: (found.ratio, found.event, found.node))


def figures(folder, header_lines, views, bench_path=lna_bench.BENCHES / "lna_ring.sp"):
    """The largest ringing ratio over every event and watched node, where it falls, and print-ready rows."""
    folder = Path(folder)
    bench_path = Path(bench_path)
    if not bench_path.is_file():
        raise ErinfError(f"{bench_path} does not exist")
    text = bench_path.read_text()
    added, events = schedule(text, bench_path)
    spans, stops = windows(events)
    nodes = ["RFIN", "RFOUT", "VCC", *added]

    copy = lna_bench.Views(folder / "views" / Path(views.sim).name, views.lines, views.lvs)
    if copy.sim.resolve() == Path(views.sim).resolve():
        raise ErinfError(f"the copy would overwrite {views.sim}")
    copy.sim.parent.mkdir(parents=True, exist_ok=True)
    copy.sim.write_text(with_ports(views.sim, added))

    began = time.monotonic()
    bench.run(lna_bench.deck(bench_path, header_lines, copy, control(nodes, stops)), folder / "run", ())
    seconds = time.monotonic() - began

    rings = []
    for run in RUNS:
        t, values = read_data(folder / "run" / f"{run}.txt", nodes, stops[run])
        rings += measure(t, values, [event for event in events if event.run == run], spans)
    worst = largest(rings)
    found = {"ring_ratio": worst.ratio, "ring_event": worst.event, "ring_node": worst.node, "run_s": seconds,
             "rings": rings}
    for event in events:
        name = "ring_ratio_ramp" if event.run == RUNS[0] else f"ring_ratio_{event.node.lower()}"
        found[name] = largest([one for one in rings if one.event == event.name]).ratio
    found["rows"] = [one.row() for one in rings]
    return found

"""The LNA's noise by instance at one frequency, from an ngspice .noise run between a 50 ohm source and load.

ngspice prints each device's output noise and, under longer names, the parts of it (a transistor's _ic, _rb
and so on, a resistor's _thermal). Only the names that are no part of another are counted, after checking
that every device's parts add up to its total and all the devices to the output's. Each instance of the LNA
then gets its share of the output noise relative to the source resistor's, so the noise factor is one plus
the shares of everything but the load.
"""

import math
import re
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from . import bench, lna_bench, rf
from .errors import ErinfError

SOURCE = "rsource"
LOAD = "rload"
DUT = "xdut"
TOTAL = "onoise_spectrum"
PREFIX = "onoise_"
START = "noise by instance"
END = "end of noise by instance"
LINE = re.compile(r"^(\S(?:.*\S)?) = (\S+)$")
TEMPERATURE = re.compile(r"^Doing analysis at TEMP = (\S+) and TNOM")
# parts add up to their device's total within this, for the small correlated terms of the transistor model
SUM_TOLERANCE = 1e-3
# or within this share of the output's noise, which no NF can show (the bandgap's transistors run at microamps)
FLOOR_SHARE = 1e-6
# The kit's MOS model (PSP through OSDI) prints its two flicker sources under one name, and its drain and
# induced gate noise are correlated, so its parts do not add up to its total. Its repeated names are summed and
# its total is taken as printed; the sum of every device against the output still holds it.
CORRELATED = re.compile(r"\.nsg13_(lv|hv)_[np]mos$")
# both analyses take the same noise sources, so they differ by little more than the sp bench's printed digits
NF_TOLERANCE_DB = 0.01


@dataclass(frozen=True)
class Noise:
    f_hz: float
    temp_c: float
    # output noise in V^2/Hz
    total: float
    source: float
    load: float
    instances: dict
    others: dict

    def shares(self):
        """Each instance's output noise over the source resistor's, largest first."""
        ranked = sorted(self.instances.items(), key=lambda item: (-item[1], item[0]))
        return {name: power / self.source for name, power in ranked}

    def factor_circuit(self):
        """Noise factor at the circuit temperature: everything but the load over the source."""
        return (self.total - self.load) / self.source

    def nf_db(self, without=()):
        """Noise figure referred to 290 K, with the named instances' noise left out if asked."""
        missing = sorted(set(without) - set(self.instances))
        if missing:
            raise ErinfError(f"no noise of {', '.join(missing)} is printed")
        left = self.total - self.load - sum(self.instances[name] for name in without)
        excess = (left / self.source - 1) * rf.refer_factor(self.temp_c)
        return rf.factor_db(1 + excess)


def bench_text(command):
    return "\n".join([
        f"lna noise by instance, written by {command}",
        *lna_bench.pads(),
        *lna_bench.SUPPLIED,
        "Vsource source 0 dc 0 ac 1",
        "Rsource source rfin 50",
        "Rload rfout 0 50",
        ".control",
        "* sweeps",
        ".endc",
        ".end",
    ]) + "\n"


def control(f=lna_bench.F_DESIGN):
    return "\n".join([
        f"noise v(rfout) Vsource lin 1 {f:.9g} {f:.9g} 1",
        "setplot noise1",
        f'echo "{START}"',
        "print all",
        f'echo "{END}"',
    ])


def measure(folder, header_lines, views, bench_path, f=lna_bench.F_DESIGN):
    """Noise by instance of the LNA at f."""
    folder = Path(folder)
    if not Path(bench_path).is_file():
        raise ErinfError(f"{bench_path} does not exist")
    bench.run(lna_bench.deck(bench_path, header_lines, views, control(f)), folder, ())
    return parse((folder / "run.log").read_text(), f, folder)


def parse(output, f, where="run"):
    values, temp_c = _printed(output, where)
    frequency = values.pop("frequency", None)
    if frequency is None or not math.isclose(frequency, f, rel_tol=1e-6):
        raise ErinfError(f"{where}: the noise is at {frequency} Hz, not {f:g} Hz")
    values.pop("inoise_spectrum", None)
    if TOTAL not in values:
        raise ErinfError(f"{where}: no {TOTAL} is printed")
    # ngspice prints noise densities in V/sqrt(Hz)
    total = values.pop(TOTAL) ** 2
    powers = {}
    for name, value in values.items():
        if not name.startswith(PREFIX):
            raise ErinfError(f"{where}: '{name}' is no noise vector")
        powers[name[len(PREFIX):]] = value ** 2

    devices = _devices(powers, where, FLOOR_SHARE * total)
    counted = sum(devices.values())
    if not math.isclose(counted, total, rel_tol=SUM_TOLERANCE):
        raise ErinfError(f"{where}: the devices' noise adds up to {counted:.6g} V^2/Hz, "
                         f"not the output's {total:.6g}")
    for name in (SOURCE, LOAD):
        if name not in devices:
            raise ErinfError(f"{where}: no noise of {name} is printed")
    if not devices[SOURCE] > 0:
        raise ErinfError(f"{where}: the source resistor makes no noise at the output")

    instances, others = defaultdict(float), defaultdict(float)
    origin = {}
    for name, power in devices.items():
        level, inside = _instance(name, where)
        if inside:
            label = level[1:].upper() if level.startswith("x") else level.upper()
            if origin.setdefault(label, level) != level:
                raise ErinfError(f"{where}: {origin[label]} and {level} both read as {label}")
            instances[label] += power
        elif level not in (SOURCE, LOAD):
            others[level] += power
    if not instances:
        raise ErinfError(f"{where}: no noise of an instance inside {DUT} is printed")
    return Noise(frequency, temp_c, total, devices[SOURCE], devices[LOAD], dict(instances), dict(others))


def _printed(output, where):
    """The lines between the markers, as names and numbers, and the circuit temperature."""
    lines = output.splitlines()
    if lines.count(START) != 1 or lines.count(END) != 1:
        raise ErinfError(f"{where}: expected one '{START}' and one '{END}' line")
    first, last = lines.index(START), lines.index(END)
    values = {}
    for line in lines[first + 1:last]:
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise ErinfError(f"{where}: can't read the noise line '{line}'")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ErinfError(f"{where}: {name} is not a number: {text!r}") from None
        if not (math.isfinite(value) and value >= 0):
            raise ErinfError(f"{where}: {name} is {text}")
        if name in values:
            parent = _parent(name, values)
            if parent is None or not CORRELATED.search(parent):
                raise ErinfError(f"{where}: {name} is printed twice")
            # densities: the two sources' powers add
            values[name] = math.hypot(values[name], value)
            continue
        values[name] = value
    temperatures = {match.group(1) for match in map(TEMPERATURE.match, lines) if match}
    if len(temperatures) != 1:
        raise ErinfError(f"{where}: expected one analysis temperature, found {sorted(temperatures) or 'none'}")
    return values, float(temperatures.pop())


def _devices(powers, where, floor=0.0):
    """Each device's total: the names that are no part of another, checked against their parts."""
    parents = {name: _parent(name, powers) for name in powers}
    parts = defaultdict(list)
    for name, parent in parents.items():
        if parent is not None:
            parts[parent].append(name)
    for name, children in parts.items():
        if CORRELATED.search(name):
            continue
        added = sum(powers[child] for child in children)
        if not math.isclose(added, powers[name], rel_tol=SUM_TOLERANCE, abs_tol=floor):
            raise ErinfError(f"{where}: the parts of {name} add up to {added:.6g} V^2/Hz, "
                             f"not its {powers[name]:.6g}")
    return {name: powers[name] for name, parent in parents.items() if parent is None}


def _parent(name, powers):
    """The longest other name that this one extends by '_' or a space."""
    for end in range(len(name) - 1, 0, -1):
        if name[end] in "_ " and name[:end] in powers:
            return name[:end]
    return None


def _instance(name, where):
    """The first instance level below the LNA, or the bench's own element, and whether it is inside the LNA."""
    if "." not in name:
        return name, False
    kind, *path = name.split(".")
    if len(kind) != 1 or not kind.isalpha() or len(path) < 2:
        raise ErinfError(f"{where}: can't read the device name '{name}'")
    if path[0] == DUT:
        return path[1], True
    return path[0], False


def check_nf(noise, sp_nf_db):
    """The noise figure from the shares must match the sp bench's at the same corner."""
    nf_db = noise.nf_db()
    if abs(nf_db - sp_nf_db) > NF_TOLERANCE_DB:
        raise ErinfError(f"NF from the noise by instance is {nf_db:.3f} dB, the sp bench's {sp_nf_db:.3f} dB, "
                         f"more than {NF_TOLERANCE_DB:g} dB apart")
    return nf_db - sp_nf_db

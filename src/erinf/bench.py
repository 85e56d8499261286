"""Run a bench deck in ngspice on one netlist at one corner, and read its figures.

A bench deck prints its figures as "name = number" lines, the form signoff reads
too, so the same deck serves signoff and erinf's own runs. Each run gets a folder
of its own and one ngspice thread. Any ngspice error, a figure that is missing or
a line that can't be read stops the run with the folder named.
"""

import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np

from . import kit, pool
from .errors import ErinfError

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "lna.limits.toml"
CONFIG = ROOT / "signoff" / "lna.toml"
PROBE = ROOT / "design" / "lna" / "benches" / "probe.spice"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
NGSPICE_SECONDS = 300


def corners(*configs):
    """Corners of the locked limits and of the project's own configuration, by name."""
    found = {}
    for path in configs or (LIMITS, CONFIG):
        try:
            data = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as err:
            raise ErinfError(f"can't read corners from {path}: {err}") from None
        for corner in data.get("corner", []):
            found[corner["name"]] = corner
    if not found:
        raise ErinfError("no corner is defined")
    return found


def header(corner, vdd=None, seed=None):
    """The corner's model libraries, its temperature and the supply probe.

    With a seed, each library is its _mismatch section and the seed is written as .option seed, the only way
    ngspice repeats a draw (a 'set rndseed' draws anew on every run).
    """
    models = kit.ngspice_models()
    tail = "" if seed is None else "_mismatch"
    lines = [
        f".lib {models / 'cornerHBT.lib'} hbt_{corner['hbt']}{tail}",
        f".lib {models / 'cornerRES.lib'} res_{corner['res']}{tail}",
        f".lib {models / 'cornerCAP.lib'} cap_{corner['cap']}{tail}",
        f".lib {models / 'cornerMOSlv.lib'} mos_{corner['process']}{tail}",
        f".lib {models / 'cornerMOShv.lib'} mos_{corner['process']}{tail}",
        f".option temp={corner['temp']}",
        f".include {PROBE}",
    ]
    if seed is not None:
        if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
            raise ErinfError(f"a mismatch seed is a whole number of 0 or more, not {seed!r}")
        lines.insert(5, f".option seed={seed}")
    return "\n".join(lines) + "\n"


def deck(bench, netlist, corner, vdd=None):
    """A deck of the bench's lines with the corner's models and the netlists put in after the title."""
    text = Path(bench).read_text()
    title, _, body = text.partition("\n")
    supply = vdd if vdd is not None else corner["vdd"]
    body = body.replace("{vdd}", str(supply))
    netlists = [netlist] if isinstance(netlist, (str, Path)) else list(netlist)
    includes = "".join(f".include {Path(path).resolve()}\n" for path in netlists)
    return f"{title}\n{header(corner, supply)}{includes}{body}"


# ngspice sets OpenMP to 2 threads at each analysis whatever OMP_NUM_THREADS says, which doubled the start-up
# transient's CPU time, so every deck asks for one thread ahead of its own control block
ONE_THREAD = ".control\nset num_threads=1\n.endc\n"


def run(text, folder, names):
    """Run one deck in its own folder, on one thread, and return the figures asked for."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    title, _, body = text.partition("\n")
    (folder / "deck.sp").write_text(f"{title}\n{ONE_THREAD}{body}")
    shutil.copy(kit.kit_dir() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    env = dict(os.environ, OMP_NUM_THREADS="1", PDK=kit.KIT)
    if not shutil.which("ngspice"):
        raise ErinfError("ngspice is not on PATH")
    # started through the pool, which kills it on an interrupt or another run's failure
    with pool.child(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, stdin=subprocess.DEVNULL,
                    stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True) as process:
        try:
            stdout, stderr = process.communicate(timeout=NGSPICE_SECONDS)
        except subprocess.TimeoutExpired:
            raise ErinfError(f"{folder}: ngspice did not finish in {NGSPICE_SECONDS} s") from None
    output = stdout + stderr
    (folder / "run.log").write_text(output)
    return parse(output, names, folder, process.returncode)


def parse(output, names, folder="run", returncode=0):
    if returncode != 0:
        raise ErinfError(f"{folder}: ngspice exited with {returncode}")
    for line in output.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE):
            raise ErinfError(f"{folder}: ngspice: {line.strip()}")
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ErinfError(f"{folder}: {name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise ErinfError(f"{folder}: {name} is {text}")
        if name in figures:
            raise ErinfError(f"{folder}: {name} is printed twice")
        figures[name] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise ErinfError(f"{folder}: no value for {', '.join(missing)}")
    return figures


def rppd_resistances(resistors, corner, folder):
    """Each rppd of a design point at the corner and its temperature, from ngspice's operating point."""
    text = ["rppd of a design point", header(corner).rstrip("\n")]
    for k, device in enumerate(resistors):
        text.append(f"V{k} n{k} 0 1")
        text.append(f"X{device.name} n{k} 0 0 rppd w={device.size['w']:g}e-6 l={device.size['l']:g}e-6 m=1 b=0")
    text += [".control", "op"]
    for k, device in enumerate(resistors):
        text += [f"let value = -1 / i(v{k})", f'echo "ohm_{device.name} = $&value"']
    text += [".endc", ".end"]
    values = run("\n".join(text) + "\n", folder, tuple(f"ohm_{device.name}" for device in resistors))
    return {device.name: values[f"ohm_{device.name}"] for device in resistors}


def read_columns(path, wanted, least=1):
    """The numbers of a wrdata file written with wr_vecnames, its head checked against the names wanted."""
    path = Path(path)
    if not path.is_file():
        raise ErinfError(f"{path} was not written")
    rows = [row for row in path.read_text().splitlines() if row.strip()]
    names = rows[0].split() if rows else []
    if [name.lower() for name in names] != [name.lower() for name in wanted]:
        raise ErinfError(f"{path}: columns are '{' '.join(names) or 'nothing'}', not '{' '.join(wanted)}'")
    points = len(rows) - 1
    if points < least:
        raise ErinfError(f"{path} holds no points" if not points else f"{path} holds {points} points, under {least}")
    for number, row in enumerate(rows[1:], start=2):
        if len(row.split()) != len(wanted):
            raise ErinfError(f"{path}: line {number} holds {len(row.split())} values, not {len(wanted)}")
    try:
        data = np.array([[float(word) for word in row.split()] for row in rows[1:]])
    except ValueError:
        raise ErinfError(f"{path}: a line is not numbers") from None
    if not np.all(np.isfinite(data)):
        raise ErinfError(f"{path}: a value is not finite")
    return data


def read_wrdata(path, vectors):
    """Frequencies and each complex vector from a wrdata file written with wr_singlescale and wr_vecnames."""
    # wr_vecnames heads each column, a complex vector's twice
    wanted = ["frequency"] + [name for vector in vectors for name in (vector, vector)]
    data = read_columns(path, wanted)
    return data[:, 0], {vector: data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k, vector in enumerate(vectors)}

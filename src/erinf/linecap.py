"""Capacitance per metre of a TopMetal2 line over the slotted Metal1 ground, as Magic extracts it.

A straight line is drawn with the layout primitives over the ground that lna_stage uses, written to GDS in a run
folder and extracted by Magic with the kit's magicrc, in its default extract style. The line's total capacitance
is read from the .ext file, and the tech file's own coefficients give a hand estimate to hold Magic to.
"""

import math
import shlex
import shutil
import subprocess
from pathlib import Path

import klayout.db as db

from . import kit
from .errors import ErinfError
from .layout import primitives as draw

LINE = "LINE"
GROUND = "GND"
SUBSTRATE = "substrate"
CELL = "linecap"
STRIP_UM = 20.0
MARGIN_UM = 10.0
MAGIC_SECONDS = 120

SCRIPT = f"""\
gds read {CELL}.gds
load {CELL}
extract do capacitance
extract do coupling
extract all
quit -noprompt
"""


def magic_dir():
    return kit.kit_dir() / "libs.tech" / "magic"


def margin_um(width_um):
    """The core strip's margin beside the line: 10 um as in lna_stage, less where the core would pass 30 um.

    An 18 um line gets 6 um, the widest margin that keeps its core at 30 um.
    """
    widest = math.floor((draw.SLOT_MAX_UM - width_um) / 2 / draw.GRID + 1e-6) * draw.GRID
    if widest <= 0:
        raise ErinfError(f"a {width_um:g} um line leaves no room for a ground core of at most {draw.SLOT_MAX_UM:g} um")
    return min(MARGIN_UM, widest)


def draw_cell(width_um, length_um, path):
    """A straight line along x over its slotted ground, with the labels LINE and GND, written to path."""
    layout = db.Layout()
    layout.dbu = draw.DBU
    top = layout.create_cell(CELL)
    points = [db.DPoint(0, 0), db.DPoint(draw.snap(length_um), 0)]
    draw.line(top, LINE, points, width_um)
    ground = draw.ground([(points, width_um)], margin_um(width_um), STRIP_UM)
    top.shapes(draw.layer(layout, "Metal1")).insert(ground)

    middle = points[1].x / 2
    pad = draw.box(middle - 1, -1, middle + 1, 1)
    draw.label(top, "TopMetal2", LINE, middle, 0, pad)
    draw.label(top, "Metal1", GROUND, middle, 0, pad)
    layout.write(str(path))


def run_magic(folder):
    """Extract the cell in folder with Magic; returns the .ext file."""
    magic = shutil.which("magic")
    if magic is None:
        raise ErinfError("magic is not on PATH")
    rcfile = magic_dir() / f"{kit.KIT}.magicrc"
    if not rcfile.is_file():
        raise ErinfError(f"the kit has no magicrc at {rcfile}")
    (folder / "extract.tcl").write_text(SCRIPT)
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), "extract.tcl"]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                              timeout=MAGIC_SECONDS, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise ErinfError(f"{folder}: magic did not finish in {MAGIC_SECONDS} s") from None
    (folder / "magic.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ErinfError(f"{folder}: magic exited with {done.returncode}; see magic.log")
    return folder / f"{CELL}.ext"


def parse_ext(path, net):
    """The style of a .ext file and the capacitances of net in it, in farads by the other net.

    The node's own capacitance, which Magic gives to the substrate, is filed under SUBSTRATE, and so is a
    coupling capacitance to the substrate node.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise ErinfError(f"can't read the extraction {path}: {err.strerror}") from None

    style = None
    scale = None
    substrate = None
    nodes = {}
    couplings = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            words = shlex.split(line)
            keyword = words[0]
            if keyword == "style":
                (style,) = words[1:]
            elif keyword == "scale":
                if len(words) != 4 or not _number(words[2]) > 0:
                    raise ValueError
                scale = _number(words[2]) * 1e-18
            elif keyword == "node":
                name, value = words[1], _number(words[3])
                if len(words) < 7 or name in nodes:
                    raise ValueError
                nodes[name] = value
            elif keyword == "cap":
                first, second, value = words[1:]
                couplings.append((first, second, _number(value)))
            elif keyword == "substrate":
                substrate = words[1]
            elif keyword not in ("timestamp", "version", "tech", "resistclasses", "port"):
                raise ValueError
        except (ValueError, IndexError):
            raise ErinfError(f"{path}:{number}: can't read {line.strip()!r}") from None

    if style is None or scale is None:
        raise ErinfError(f"{path} has no style or no scale line")
    if net not in nodes:
        raise ErinfError(f"{path} has no net {net}")
    parts = {SUBSTRATE: nodes[net] * scale}
    for first, second, value in couplings:
        if net not in (first, second):
            continue
        other = second if first == net else first
        other = SUBSTRATE if other == substrate else other
        parts[other] = parts.get(other, 0.0) + value * scale
    return style, parts


def _number(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


# Magic's planes of the kit's metals, and what each lies over: Metal1 for the others, the substrate for Metal1
MAGIC_METALS = {"Metal1": ("allm1", "metal1"), "Metal2": ("allm2", "metal2"), "Metal3": ("allm3", "metal3"),
                "Metal4": ("allm4", "metal4"), "Metal5": ("allm5", "metal5"), "TopMetal1": ("allm6", "metal6"),
                "TopMetal2": ("allm7", "metal7")}
BELOW = {"Metal1": ("pwell", "well")}


def tech_coefficients(path=None, metal="TopMetal2"):
    """Magic's default extract style and, in it, metal over Metal1 (Metal1 over the substrate):
    (style, aF/um^2 of area, aF/um of edge).

    Magic takes the first variant of the first style in the extract section as its default.
    """
    if metal not in MAGIC_METALS:
        raise ErinfError(f"{metal!r} is not a metal of the kit ({', '.join(MAGIC_METALS)})")
    path = Path(path) if path else magic_dir() / f"{kit.KIT}-extract.tech"
    try:
        lines = path.read_text().splitlines()
    except OSError as err:
        raise ErinfError(f"can't read the extract tech {path}: {err.strerror}") from None
    pair = [*MAGIC_METALS[metal], *BELOW.get(metal, MAGIC_METALS["Metal1"])]
    what = f"{pair[1]} over {pair[2]}"

    style = variant = None
    active = True
    found = {}
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "style" and style is None:
            style = words[1]
            variant = words[3].split(",")[0] if len(words) > 3 and words[2] == "variants" else ""
        elif words[0] == "variants":
            active = "*" in words[1].split(",") or variant in words[1].split(",")
        elif active and words[0] in ("defaultoverlap", "defaultsideoverlap") and words[1:5] == pair:
            if words[0] in found or len(words) != 6:
                raise ErinfError(f"{path}: {words[0]} of {what} is given twice or malformed")
            try:
                found[words[0]] = float(words[5])
            except ValueError:
                raise ErinfError(f"{path}: can't read {line.strip()!r}") from None
    if style is None:
        raise ErinfError(f"{path} names no extract style")
    missing = [key for key in ("defaultoverlap", "defaultsideoverlap") if key not in found]
    if missing:
        raise ErinfError(f"{path} has no {' or '.join(missing)} of {what} in style {style}{variant}")
    return f"{style}{variant}", found["defaultoverlap"], found["defaultsideoverlap"]


def hand_capacitance(width_um, length_um=200.0):
    """Area times the overlap plus perimeter times the fringe of Magic's default style, in farads."""
    _, overlap, fringe = tech_coefficients()
    area = width_um * length_um
    perimeter = 2 * (width_um + length_um)
    return (area * overlap + perimeter * fringe) * 1e-18


def line_capacitances(width_um, folder, length_um=200.0):
    """Magic's capacitances of a line of width_um and length_um, in farads by net (GND, substrate, ...).

    The run goes into its own subfolder of folder, named by width and length, which is cleared first.
    """
    run = Path(folder) / f"w{width_um:g}_l{length_um:g}"
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    draw_cell(width_um, length_um, run / f"{CELL}.gds")
    ext = run_magic(run)

    style, parts = parse_ext(ext, LINE)
    expected, _, _ = tech_coefficients()
    if style != expected:
        raise ErinfError(f"{ext}: Magic used style {style}, the hand estimate reads style {expected}")
    if GROUND not in parts:
        raise ErinfError(f"{ext}: {LINE} has no capacitance to {GROUND}")
    return parts


def magic_capacitance(width_um, folder, length_um=200.0):
    """Total capacitance of the line's net in farads: to the ground, to the substrate and to anything else."""
    return sum(line_capacitances(width_um, folder, length_um).values())


def capacitance_per_m(width_um, folder, length_um=200.0):
    """Capacitance per metre of centreline, from lines of length_um and twice that.

    The ends add their fringe to the total, 2.2 % of a 200 um line's C at 6 um of width, 3.1 % at 10 um and 4.3 %
    at 18 um, so C/length would read high. The difference of the two totals, divided by length_um, drops both ends.
    """
    short = magic_capacitance(width_um, folder, length_um)
    long = magic_capacitance(width_um, folder, 2 * length_um)
    return (long - short) / (length_um * 1e-6)

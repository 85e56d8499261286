"""erinf mc: the LNA's yield over mismatch samples at each corner.

A sample is one die. Its seed goes into the deck at every corner as .option seed under the kit's _mismatch
libraries, so sample i draws the same devices at each corner, and the same seed draws the spreads of the
lines' width, dielectric height and TopMetal2 sheet resistance, which the kit does not vary. Each sample and
corner runs the sp bench as signoff does and the dc bench, in a folder of its own on the pool. Everything is
written into a staging folder that takes the output's place only once every sample has been read.
"""

import csv
import dataclasses
import math
import re
import tomllib
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import numpy as np

from . import bench, ladder, lna_bench, output, pool, schematic, tline
from .errors import ErinfError

# an earlier mc's output folder carries this file, so only such a folder is ever replaced
MARKER = ".erinf-mc"
LINES_NAME = "lna.lines.spice"
SP_BENCH = "lna_sp.sp"
DC_BENCH = "lna_dc.sp"
# ngspice reads .option seed as a signed 32-bit number
SEED_RANGE = 2 ** 31 - 1
CONFIDENCE = 0.95


# Line spreads

@dataclass(frozen=True)
class Spread:
    name: str
    sigma: float
    unit: str
    source: str

    def words(self):
        if self.unit == "nm":
            return f"{self.name}: sigma {self.sigma:.0f} nm about the drawn width ({self.source})"
        return f"{self.name}: sigma {self.sigma:.1%} of nominal ({self.source})"


# TopMetal2's line width delta spans -340 to +140 nm about a target of -140 nm, which is not symmetric. The
# whole range is taken as 6 sigma about the drawn width, since the line model has no width offset.
WIDTH = Spread("TopMetal2 width", (140.0 - -340.0) / 6, "nm",
               "SG13G2 Process Specification, section 2.13, DWTM2 -340 to 140 nm as +-3 sigma")
SHEET = Spread("TopMetal2 sheet resistance", (14.5 - 7.5) / 6 / 11.0, "relative",
               "SG13G2 Process Specification, section 2.13, RSTM2 7.5 to 14.5 mohm about 11 mohm as +-3 sigma")
# The specification gives no tolerance on any isolator's thickness. The widest of its area capacitances
# between neighbours, TopMetal2 to TopMetal1 over the 2.8 um isolator (13 +- 3 aF/um2), stands in for h.
HEIGHT = Spread("dielectric height over Metal1", 3.0 / 13.0 / 3, "relative",
                "an estimate from SG13G2 Process Specification, section 2.17, CATOPMET2 10 to 16 aF/um2 as +-3 sigma")
SPREADS = (WIDTH, HEIGHT, SHEET)


@dataclass(frozen=True)
class Draw:
    """One die's line spreads, shared by every line on it."""

    seed: int
    width_nm: float
    height_scale: float
    sheet_scale: float

    def stack(self, s=None):
        s = s or tline.stack()
        return dataclasses.replace(s, h=s.h * self.height_scale, sheet_strip=s.sheet_strip * self.sheet_scale)

    def words(self):
        return (f"width {self.width_nm:+.1f} nm, dielectric height x{self.height_scale:.4f}, "
                f"TopMetal2 sheet resistance x{self.sheet_scale:.4f}")


def draw(seed):
    """The line spreads of the sample with this seed; the same seed always gives the same draw."""
    seed = whole_seed(seed)
    normal = np.random.default_rng(seed).standard_normal(len(SPREADS))
    width, height, sheet = (float(value) for value in normal)
    found = Draw(seed, WIDTH.sigma * width, 1 + HEIGHT.sigma * height, 1 + SHEET.sigma * sheet)
    if not (found.height_scale > 0 and found.sheet_scale > 0):
        raise ErinfError(f"seed {seed} draws a dielectric height or sheet resistance of 0 or less")
    return found


def whole_seed(seed):
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or seed < 0:
        raise ErinfError(f"a seed is a whole number of 0 or more, not {seed!r}")
    return int(seed)


def sample_seed(base, index):
    """The seed of sample index under the base seed, 1 to 2^31 - 1, as ngspice takes it."""
    base, index = whole_seed(base), whole_seed(index)
    state = np.random.SeedSequence([base, index]).generate_state(1)[0]
    return int(state) % SEED_RANGE + 1


# The lines file of a sample

@dataclass(frozen=True)
class Line:
    name: str
    w_um: float
    length_um: float
    meander: bool
    sections: int
    nominal: str


@dataclass(frozen=True)
class Lines:
    """The lines of a simulation view and the lines file written for it, checked against each other."""

    path: Path
    text: str
    lines: tuple

    def drawn(self, die, command):
        """The lines file with every ladder rebuilt on the die's width and stack."""
        s = die.stack()
        text = self.text
        for line in self.lines:
            w_um = line.w_um + die.width_nm * 1e-3
            rebuilt = ladder.build(line.name, w_um, line.length_um, line.meander, line.sections, s)
            text = text.replace(line.nominal, ladder.subcircuit(rebuilt, s))
        _, _, rest = text.partition("\n")
        head = (f"* TopMetal2 lines of {self.path.name} with the spreads of seed {die.seed}, written by "
                f"{command}\n* {die.words()}, on every line\n")
        return head + rest

    def write(self, seed, folder, command):
        """Draw the seed's spreads and write the lines file into folder; returns the draw and the file."""
        die = draw(seed)
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / LINES_NAME
        path.write_text(self.drawn(die, command))
        return die, path


def read_lines(views):
    """Each line that the simulation view places, with the ladder its lines file must hold for it."""
    placed = []
    for name, (_, model, params) in schematic.instances(views.sim).items():
        if not model.lower().startswith("tline_"):
            continue
        where = f"{views.sim}: X{name}"
        missing = [key for key in schematic.LINE_PARAMETERS if key not in params]
        if missing:
            raise ErinfError(f"{where} gives no {', '.join(missing)}")
        # the view writes metres; the design point and the lines file carry micrometres
        w_um = round(schematic.spice_number(params["w"], where) * 1e6, 9)
        length_um = round(schematic.spice_number(params["length"], where) * 1e6, 9)
        if params["meander"] not in ("0", "1"):
            raise ErinfError(f"{where} has meander={params['meander']}, not 0 or 1")
        placed.append((model[len("tline_"):], w_um, length_um, params["meander"] == "1"))
    if not placed:
        raise ErinfError(f"{views.sim} places no line, so there is nothing to spread")

    path = Path(views.lines)
    if not path.is_file():
        raise ErinfError(f"lines' file {path} does not exist")
    text = path.read_text()
    held = sum(1 for row in text.splitlines() if row.lower().startswith(".subckt tline_"))
    if held != len(placed):
        raise ErinfError(f"{path} holds {held} lines and {views.sim.name} places {len(placed)}")
    lines = []
    for name, w_um, length_um, meander in placed:
        nominal = ladder.build(name, w_um, length_um, meander)
        written = ladder.subcircuit(nominal)
        if text.count(written) != 1:
            raise ErinfError(f"{path} does not hold the ladder of {name} that the line model gives for "
                             f"{w_um:g} um x {length_um:g} um; write the views again with erinf netlist")
        lines.append(Line(name, w_um, length_um, meander, nominal.sections, written))
    return Lines(path, text, tuple(lines))


# The yield row

@dataclass(frozen=True)
class YieldRow:
    s21_min_db: float
    nf_max_db: float
    vdd: float
    least: float
    samples: int
    corners: tuple


def yield_row(path=bench.LIMITS):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise ErinfError(f"can't read the yield row from {path}: {err}") from None
    rows = [row for row in data.get("spec", []) if row.get("name") == "yield"]
    if len(rows) != 1:
        raise ErinfError(f"{path} has {len(rows)} yield rows, not one")
    row, at = rows[0], rows[0].get("at", {})
    values = {}
    for key, value in (("yield_s21_min_db", at.get("yield_s21_min_db")), ("yield_nf_max_db", at.get("yield_nf_max_db")),
                       ("vdd", at.get("vdd")), ("min", row.get("min")), ("samples", row.get("samples"))):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ErinfError(f"{path}: the yield row gives no number for {key}")
        values[key] = value
    corners = row.get("corners")
    if not corners or not all(isinstance(name, str) for name in corners):
        raise ErinfError(f"{path}: the yield row names no corners")
    return YieldRow(float(values["yield_s21_min_db"]), float(values["yield_nf_max_db"]), float(values["vdd"]),
                    float(values["min"]), int(values["samples"]), tuple(corners))


def passes(s21_db, nf_db, s21_min_db, nf_max_db):
    """A sample passes with S21 of at least the least S21 and NF of at most the largest NF."""
    return s21_db >= s21_min_db and nf_db <= nf_max_db


def clopper_pearson(passed, count, confidence=CONFIDENCE):
    """Two-sided exact interval of a yield of passed out of count."""
    from scipy.stats import beta

    if not 0 <= passed <= count or count < 1:
        raise ErinfError(f"{passed} passes out of {count} samples is not a yield")
    tail = (1 - confidence) / 2
    low = 0.0 if passed == 0 else float(beta.ppf(tail, passed, count - passed + 1))
    high = 1.0 if passed == count else float(beta.ppf(1 - tail, passed + 1, count - passed))
    return low, high


def meets(passed, count, least):
    """The yield against the row's least, exactly: 36 of 40 meets 0.9."""
    return Fraction(passed, count) >= Fraction(str(least))


def summary(records, row):
    """Per corner: the count, passes, yield with its interval, the 10th percentile of S21, IC1 and IC3."""
    found = {}
    for corner in dict.fromkeys(record["corner"] for record in records):
        mine = [record for record in records if record["corner"] == corner]
        count = len(mine)
        passed = sum(record["pass"] for record in mine)
        low, high = clopper_pearson(passed, count)
        s21 = np.array([record["s21_db"] for record in mine])
        figures = {"count": count, "passed": passed, "yield": passed / count, "low": low, "high": high,
                   "meets": meets(passed, count, row.least), "s21_p10_db": float(np.percentile(s21, 10))}
        for name in ("ic_q1_ma", "ic_q3_ma"):
            values = np.array([record[name] for record in mine])
            figures[f"{name}_mean"] = float(np.mean(values))
            figures[f"{name}_sigma"] = float(np.std(values, ddof=1)) if count > 1 else None
        found[corner] = figures
    return found


# Running

@dataclass
class Request:
    samples: int = 40
    seed: int = 7
    # default: the yield row's corners and supply
    corners: tuple | None = None
    vcc: float | None = None
    netlist: Path = lna_bench.NETLISTS / "lna.sim.spice"
    # the lines' ladders; by default NAME.lines.spice beside NAME.sim.spice
    lines: Path | None = None
    benches: Path = lna_bench.BENCHES
    out: Path = Path("build/mc")
    workers: int | None = None
    command: str = "erinf mc"


@dataclass(frozen=True)
class Plan:
    row: YieldRow
    corners: tuple
    vcc: float
    known: dict
    views: lna_bench.Views
    lines: Lines


def validate(request):
    """Every input checked before any run."""
    count = request.samples
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ErinfError(f"--n {count}: at least one sample is needed")
    if isinstance(request.seed, bool) or not isinstance(request.seed, int) or request.seed < 0:
        raise ErinfError(f"--seed {request.seed}: a seed is a whole number of 0 or more")
    if request.workers is not None and request.workers < 1:
        raise ErinfError(f"{request.workers} workers can't run anything")

    row = yield_row()
    known = bench.corners()
    corners = tuple(request.corners) if request.corners is not None else row.corners
    if not corners:
        raise ErinfError("no corner asked for")
    for name in corners:
        if name not in known:
            raise ErinfError(f"unknown corner {name}; known: {', '.join(sorted(known))}")
    if len(set(corners)) != len(corners):
        raise ErinfError(f"a corner is asked for twice in {', '.join(corners)}")
    vcc = row.vdd if request.vcc is None else request.vcc
    if isinstance(vcc, bool) or not isinstance(vcc, (int, float)) or not math.isfinite(vcc):
        raise ErinfError(f"supply {vcc!r} is not a number of V")
    if not vcc > 0:
        raise ErinfError(f"supply {vcc:g} V is not positive")

    netlist = Path(request.netlist)
    if not netlist.is_file():
        raise ErinfError(f"netlist {netlist} does not exist")
    lines_path = Path(request.lines) if request.lines is not None else lna_bench.lines_for(netlist)
    if not lines_path.is_file():
        raise ErinfError(f"lines' file {lines_path} for {netlist.name} does not exist")
    views = lna_bench.Views(netlist, lines_path, netlist.with_name(netlist.name.replace(".sim.", ".lvs.")))
    for name in (SP_BENCH, DC_BENCH):
        if not (Path(request.benches) / name).is_file():
            raise ErinfError(f"bench {Path(request.benches) / name} does not exist")

    for folder in (Path(request.out), output.staging(request.out)):
        if folder.exists() and not folder.is_dir():
            raise ErinfError(f"{folder} is a file, not a folder for mc's output")
        if folder.exists() and not (folder / MARKER).is_file() and any(folder.iterdir()):
            raise ErinfError(f"{folder} exists and is not the folder of an earlier erinf mc")
    return Plan(row, corners, float(vcc), known, views, read_lines(views))


def sample_folder(stage, index, count):
    return Path(stage) / "samples" / f"sample_{index:0{max(4, len(str(count)))}d}"


def run(request):
    """Validate, write each sample's lines, run every sample at every corner, then write and print the yield."""
    plan = validate(request)
    out = Path(request.out)
    with output.folder(out) as stage:
        (stage / MARKER).write_text(f"written by {request.command}\n")

        print(f"{request.samples} samples from seed {request.seed} at {', '.join(plan.corners)}, {plan.vcc:g} V")
        print("line spreads, one draw a sample for every line:")
        for spread in SPREADS:
            print(f"  {spread.words()}")

        # each sample's lines, written once for all its corners
        indices = range(1, request.samples + 1)
        seeds = {index: sample_seed(request.seed, index) for index in indices}

        def write_lines(index):
            return plan.lines.write(seeds[index], sample_folder(stage, index, request.samples), request.command)

        written = dict(zip(indices, pool.run_all(indices, write_lines, 1, label="lines")))

        benches = Path(request.benches)
        jobs = [(index, corner) for index in indices for corner in plan.corners]

        def one(job):
            index, corner = job
            folder = sample_folder(stage, index, request.samples) / corner
            header = bench.header(plan.known[corner], seed=seeds[index]) + f".param vdd={plan.vcc:g}\n"
            views = lna_bench.Views(plan.views.sim, written[index][1], plan.views.lvs)
            temp = float(plan.known[corner]["temp"])
            sp = lna_bench.sp_figures(folder / "sp", header, views, temp, benches / SP_BENCH)
            dc = lna_bench.dc_figures(folder / "dc", header, views, benches / DC_BENCH)
            for name in ("ic_q1_ma", "ic_q3_ma"):
                if name not in dc:
                    raise ErinfError(f"{folder / 'dc'}: the dc bench prints no {name}")
            return sp, dc, temp

        workers = min(request.workers or pool.cores(), pool.cores())
        results = pool.run_all(jobs, one, workers, label="mc")

        records = []
        for (index, corner), (sp, dc, temp) in zip(jobs, results):
            die = written[index][0]
            records.append({
                "sample": index, "seed": seeds[index], "corner": corner, "vcc_v": plan.vcc, "temp_c": temp,
                "width_delta_nm": die.width_nm, "height_scale": die.height_scale,
                "sheet_scale": die.sheet_scale, "s21_db": sp["s21_db"], "nf_db": sp["nf_db"],
                "s11_db": sp["s11_db"], "k_min": sp["k_min"], "b1_min": sp["b1_min"], "ic_q1_ma": dc["ic_q1_ma"],
                "ic_q3_ma": dc["ic_q3_ma"], "power_mw": dc["power_mw"],
                "pass": int(passes(sp["s21_db"], sp["nf_db"], plan.row.s21_min_db, plan.row.nf_max_db)),
            })
        records.sort(key=lambda record: (plan.corners.index(record["corner"]), record["sample"]))
        found = summary(records, plan.row)
        write_csv(records, stage / "mc.csv", request.command)
        write_markdown(found, plan, request, stage / "mc.md")
        plot(records, found, plan, stage / "plots")

    report(found, plan, request, out)
    return records, found


# Outputs

COLUMNS = ("sample", "seed", "corner", "vcc_v", "temp_c", "width_delta_nm", "height_scale", "sheet_scale",
           "s21_db", "nf_db", "s11_db", "k_min", "b1_min", "ic_q1_ma", "ic_q3_ma", "power_mw", "pass")


def write_csv(records, path, command):
    with open(path, "w", newline="") as handle:
        handle.write(f"# written by {command}\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        for record in records:
            writer.writerow({name: value if isinstance(value, (int, str)) else f"{value:.6g}"
                             for name, value in record.items()})


def _sigma(value):
    return "-" if value is None else f"{value:.3f}"


def table(found, plan):
    head = ["Corner", "Samples", "Pass", "Yield", f"{CONFIDENCE:.0%} interval", f"Row (at least {plan.row.least:g})",
            "S21 10th pct (dB)", "IC1 mean (mA)", "IC1 sigma (mA)", "IC3 mean (mA)", "IC3 sigma (mA)"]
    rows = []
    for corner, figures in found.items():
        rows.append([corner, str(figures["count"]), str(figures["passed"]), f"{figures['yield']:.3f}",
                     f"{figures['low']:.3f} to {figures['high']:.3f}", "meets" if figures["meets"] else "misses",
                     f"{figures['s21_p10_db']:.2f}", f"{figures['ic_q1_ma_mean']:.3f}",
                     _sigma(figures["ic_q1_ma_sigma"]), f"{figures['ic_q3_ma_mean']:.3f}",
                     _sigma(figures["ic_q3_ma_sigma"])])
    return head, rows


def notes(plan, request):
    lines = [f"A sample passes with S21 of at least {plan.row.s21_min_db:g} dB and NF (290 K) of at most "
             f"{plan.row.nf_max_db:g} dB at 60 GHz. The interval is the two-sided Clopper-Pearson interval."]
    if request.samples < 2:
        lines.append("A sigma needs two samples or more, so it is not given.")
    if request.samples != plan.row.samples or not math.isclose(plan.vcc, plan.row.vdd):
        lines.append(f"The yield row is judged on {plan.row.samples} samples at {plan.row.vdd:g} V, and this run "
                     f"has {request.samples} at {plan.vcc:g} V.")
    return lines


def write_markdown(found, plan, request, path):
    head, rows = table(found, plan)
    lines = [f"<!-- written by {request.command} -->", "# The LNA's yield over mismatch samples", "",
             f"{request.samples} samples from base seed {request.seed} at {plan.vcc:g} V, simulating "
             f"`{plan.views.sim}` with each sample's own lines file drawn from `{plan.views.lines}`.", ""]
    lines += ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(cells) + " |" for cells in rows]
    lines += [""] + notes(plan, request) + ["", "Line spreads, one draw a sample for every line:", ""]
    lines += [f"- {spread.words()}" for spread in SPREADS] + [""]
    path.write_text("\n".join(lines))


def plot(records, found, plan, folder):
    """Per corner: histograms of S21 and NF with the yield's thresholds."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder.mkdir(parents=True, exist_ok=True)
    for corner, figures in found.items():
        mine = [record for record in records if record["corner"] == corner]
        figure, axes = plt.subplots(1, 2, figsize=(11, 4.5))
        for ax, name, label, limit in ((axes[0], "s21_db", "S21 at 60 GHz (dB)", plan.row.s21_min_db),
                                       (axes[1], "nf_db", "NF at 60 GHz, 290 K (dB)", plan.row.nf_max_db)):
            ax.hist([record[name] for record in mine], bins="auto", color="tab:blue", alpha=0.8)
            ax.axvline(limit, color="tab:red", linewidth=1.2, label=f"yield threshold {limit:g} dB")
            ax.set_xlabel(label)
            ax.set_ylabel("samples")
            ax.grid(True, alpha=0.3)
        axes[0].axvline(figures["s21_p10_db"], color="black", linestyle="--", linewidth=0.9,
                        label=f"10th percentile {figures['s21_p10_db']:.2f} dB")
        for ax in axes:
            ax.legend(fontsize=8)
        figure.suptitle(f"LNA at {corner}, {plan.vcc:g} V: {figures['passed']} of {figures['count']} samples pass")
        figure.tight_layout()
        figure.savefig(folder / f"{corner}_histogram.png", dpi=110)
        plt.close(figure)


def report(found, plan, request, out):
    head, rows = table(found, plan)
    widths = [max(len(cells[k]) for cells in [head, *rows]) for k in range(len(head))]
    for cells in [head, *rows]:
        print("  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip())
    for line in notes(plan, request):
        print(line)
    for name in ("mc.md", "mc.csv"):
        print(f"wrote {out / name}")
    print(f"wrote {out / 'plots'} ({len(list((out / 'plots').iterdir()))} histograms)")


# signoff's yield run of the sp bench

@dataclass(frozen=True)
class SignoffYield:
    seed: int
    s21_min_db: float
    nf_max_db: float


def signoff_yield(environ, header_path):
    """The seed and thresholds of a yield run from signoff's variables, or None when none is asked for."""
    names = ("SIGNOFF_YIELD_S21_MIN_DB", "SIGNOFF_YIELD_NF_MAX_DB")
    if not any(name in environ for name in names):
        return None
    thresholds = []
    for name in names:
        text = environ.get(name)
        if text is None:
            raise ErinfError(f"{name} is not set, while the other yield threshold is")
        try:
            value = float(text)
        except ValueError:
            raise ErinfError(f"{name} is '{text}', not a number of dB") from None
        if not math.isfinite(value):
            raise ErinfError(f"{name} is '{text}', not a number of dB")
        thresholds.append(value)
    text = environ.get("SIGNOFF_SEED")
    if text is None:
        raise ErinfError("SIGNOFF_SEED is not set; a yield run draws its lines from it")
    if not re.fullmatch(r"[0-9]+", text.strip()):
        raise ErinfError(f"SIGNOFF_SEED is '{text}', not a whole number of 0 or more")
    seed = int(text)
    # the lines' draw and the devices' draw must be one sample's
    header = Path(header_path).read_text()
    written = [row.split("=", 1)[1].strip() for row in header.splitlines()
               if row.strip().lower().replace(" ", "").startswith(".optionseed=")]
    if written != [str(seed)]:
        raise ErinfError(f"$SIGNOFF_HEADER {header_path} writes .option seed {', '.join(written) or 'nowhere'}, "
                         f"not once as {seed} from SIGNOFF_SEED")
    return SignoffYield(seed, *thresholds)

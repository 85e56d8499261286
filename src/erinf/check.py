"""erinf check: the LNA at every corner, supply and temperature asked for.

Each point runs the sp bench with noise on the stability grid, the sp_high bench above the band, the dc bench,
the noise by instance at the design frequency and the start-up transient, each in a folder of its own on a pool
of workers. Everything is
written into a staging folder beside the output and moved into place once every run has been read, so a
failed or interrupted check leaves no table at the output that could pass for a complete one.
"""

import csv
import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import bench, instance_noise, lna_bench, output, pool, rf, ring, stability
from .errors import ErinfError

KINDS = ("sp", "sp_high", "dc", "noise", "ring")
CORNERS = ("typ", "fast", "slow")
VCCS = (1.35, 1.5)
TEMPS = (0.0, 25.0, 50.0, 75.0, 100.0)
# the range the kit's models are fitted over
TEMP_RANGE_C = (-40.0, 125.0)
# the stability grid's span, which the design frequency must lie in
GRID_HZ = (1e9, 110e9)
BAND_HZ = (57e9, 66e9)
RING_BENCH = "lna_ring.sp"
BENCH_FILES = {"sp": "lna_sp.sp", "sp_high": "lna_sp.sp", "dc": "lna_dc.sp", "noise": "lna_noise.sp",
               "ring": RING_BENCH}
# an earlier check's output folder carries this file, so only such a folder is ever replaced
MARKER = ".erinf-check"
NOISE_VECTORS = ("NF", "NFmin")
# a run's analysis temperature must be the one asked for within this
TEMP_TOLERANCE_C = 1e-6
# the crossings outside the corners: the slow corner cold, the fast one hot, and the passives (rppd, cmim) at one
# extreme against the active devices (the HBT and the reference's MOS) at the other, cold and hot
CROSSINGS = {
    "slow_cold": ({"hbt": "wcs", "process": "ss", "res": "wcs", "cap": "wcs"}, 0.0),
    "fast_hot": ({"hbt": "bcs", "process": "ff", "res": "bcs", "cap": "bcs"}, 100.0),
    "slow_hbt_fast_passives_cold": ({"hbt": "wcs", "process": "ss", "res": "bcs", "cap": "bcs"}, 0.0),
    "slow_hbt_fast_passives_hot": ({"hbt": "wcs", "process": "ss", "res": "bcs", "cap": "bcs"}, 100.0),
    "fast_hbt_slow_passives_cold": ({"hbt": "bcs", "process": "ff", "res": "wcs", "cap": "wcs"}, 0.0),
    "fast_hbt_slow_passives_hot": ({"hbt": "bcs", "process": "ff", "res": "wcs", "cap": "wcs"}, 100.0),
}
# the check's columns that the specification's figures name
FIGURES = {"sp.s21_db": "s21_db", "sp.nf_db": "nf_db", "sp.s11_db": "s11_db", "sp.k_min": "k_min",
           "sp.b1_min": "b1_min", "sp_high.k_high_min": "k_high_min", "sp_high.b1_high_min": "b1_high_min",
           "dc.power_mw": "power_mw", "dc.vce_min": "vce_min", "dc.vce_max": "vce_max",
           "ring.ring_ratio": "ring_ratio"}


@dataclass
class Request:
    corners: tuple = CORNERS
    vccs: tuple = VCCS
    temps: tuple = TEMPS
    netlist: Path = lna_bench.NETLISTS / "lna.sim.spice"
    # the lines' ladders; by default NAME.lines.spice beside NAME.sim.spice
    lines: Path | None = None
    # the ladders cut for sp_high; by default NAME.lines_high.spice beside NAME.sim.spice
    lines_high: Path | None = None
    benches: Path = lna_bench.BENCHES
    out: Path = Path("build/check")
    workers: int | None = None
    f: float = lna_bench.F_DESIGN
    kinds: tuple = KINDS
    command: str = "erinf check"
    # the crossings' own corners and temperatures in place of corners and temps, judged against the rows
    crossings: bool = False


@dataclass(frozen=True)
class Point:
    corner: str
    vcc: float
    temp: float

    @property
    def label(self):
        return f"{self.corner}_{self.vcc:g}V_{self.temp:g}C"


@dataclass
class Result:
    point: Point
    figures: dict = field(default_factory=dict)
    # the coarse grid's frequencies, S-matrices and noise figures (290 K), for the plots and Touchstone files
    f: np.ndarray | None = None
    s: np.ndarray | None = None
    nf_db: np.ndarray | None = None
    nfmin_db: np.ndarray | None = None
    # K and mu on every point swept, refinement included
    fine_f: np.ndarray | None = None
    fine_k: np.ndarray | None = None
    fine_mu: np.ndarray | None = None


# Input checks

def _numbers(values, name, unit):
    values = tuple(values)
    if not values:
        raise ErinfError(f"no {name} asked for")
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ErinfError(f"{name} {value!r} is not a number of {unit}")
    repeated = sorted({value for value in values if values.count(value) > 1})
    if repeated:
        raise ErinfError(f"{name} {', '.join(f'{value:g}' for value in repeated)} {unit} asked for twice")
    return values


def validate(request):
    """Every input checked before any run; returns the known corners and the views."""
    kinds = tuple(request.kinds)
    unknown = [kind for kind in kinds if kind not in KINDS]
    if not kinds or unknown:
        raise ErinfError(f"runs {', '.join(unknown) or 'none'} asked for; check knows {', '.join(KINDS)}")

    known = bench.corners()
    if request.crossings:
        known = dict(known, **crossing_corners())
        supplies = judged_supplies()
        odd = [vcc for vcc in request.vccs if not any(math.isclose(vcc, value) for value in supplies)]
        if odd:
            raise ErinfError(f"the crossings are judged at {', '.join(f'{value:g}' for value in supplies)} V only, "
                             f"not at {', '.join(f'{value:g}' for value in odd)} V")
    if not request.corners:
        raise ErinfError("no corner asked for")
    for name in request.corners:
        if name not in known:
            raise ErinfError(f"unknown corner {name}; known: {', '.join(sorted(known))}")
    if len(set(request.corners)) != len(request.corners):
        raise ErinfError(f"a corner is asked for twice in {', '.join(request.corners)}")

    for vcc in _numbers(request.vccs, "supply", "V"):
        if not vcc > 0:
            raise ErinfError(f"supply {vcc:g} V is not positive")
    low, high = TEMP_RANGE_C
    for temp in _numbers(request.temps, "temperature", "C"):
        if not low <= temp <= high:
            raise ErinfError(f"temperature {temp:g} C is outside {low:g} to {high:g} C, where the kit's models "
                             "are fitted")
    if not GRID_HZ[0] <= request.f <= GRID_HZ[1]:
        raise ErinfError(f"frequency {request.f:g} Hz is outside the stability grid of 1 to 110 GHz")
    if request.workers is not None and request.workers < 1:
        raise ErinfError(f"{request.workers} workers can't run anything")

    netlist = Path(request.netlist)
    if not netlist.is_file():
        raise ErinfError(f"netlist {netlist} does not exist")
    lines = Path(request.lines) if request.lines is not None else lna_bench.lines_for(netlist)
    if not lines.is_file():
        raise ErinfError(f"lines' file {lines} for {netlist.name} does not exist")
    high = None
    if "sp_high" in kinds:
        high = Path(request.lines_high) if request.lines_high is not None else lna_bench.lines_for(netlist, True)
        if not high.is_file():
            raise ErinfError(f"lines' file {high} for {netlist.name}, cut for the sp_high bench, does not exist")
    lvs = netlist.with_name(netlist.name.replace(".sim.spice", ".lvs.spice"))
    views = lna_bench.Views(netlist, lines, lvs, high)

    for kind in {"sp", "dc", "noise"} | set(kinds):
        path = Path(request.benches) / BENCH_FILES[kind]
        if not path.is_file():
            raise ErinfError(f"bench {path} does not exist")

    for folder in (Path(request.out), output.staging(request.out)):
        if folder.exists() and not folder.is_dir():
            raise ErinfError(f"{folder} is a file, not a folder for the check's output")
        if folder.exists() and not (folder / MARKER).is_file() and any(folder.iterdir()):
            raise ErinfError(f"{folder} exists and is not the folder of an earlier erinf check")
    return known, views


# The points

def points(request):
    if request.crossings:
        return [Point(name, float(vcc), temp) for name, (_, temp) in CROSSINGS.items() for vcc in request.vccs]
    return [Point(corner, float(vcc), float(temp))
            for corner in request.corners for vcc in request.vccs for temp in request.temps]


# The crossings

def crossing_corners():
    """Each crossing as a corner: its model sections and temperature, at the specification's own supply."""
    supply = nominal_supply()
    return {name: dict(models, name=name, temp=temp, vdd=supply) for name, (models, temp) in CROSSINGS.items()}


def _limits(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise ErinfError(f"can't read the rows from {path}: {err}") from None


def nominal_supply():
    supplies = {float(corner["vdd"]) for corner in _limits(bench.LIMITS).get("corner", [])}
    if len(supplies) != 1:
        raise ErinfError(f"{bench.LIMITS}: the corners give {len(supplies)} supplies, not one")
    return supplies.pop()


def _yield_row():
    rows = [row for row in _limits(bench.LIMITS).get("spec", []) if row.get("name") == "yield"]
    if len(rows) != 1:
        raise ErinfError(f"{bench.LIMITS} has {len(rows)} yield rows, not one")
    at = rows[0].get("at", {})
    for key in ("vdd", "yield_s21_min_db", "yield_nf_max_db"):
        if key not in at:
            raise ErinfError(f"{bench.LIMITS}: the yield row gives no {key}")
    return at


def judged_supplies():
    return (float(_yield_row()["vdd"]), nominal_supply())


def crossing_rows():
    """(name, column, bound, limit, supplies) of every row a crossing is judged against.

    At the nominal supply: the binding rows of the LNA and the project's own rows on its benches. At the yield
    row's supply: the yield row's S21 and NF thresholds, and every row that the configuration also asks at it.
    """
    nominal = nominal_supply()
    low = float(_yield_row()["vdd"])
    rows = []
    for path in (bench.LIMITS, bench.CONFIG):
        for row in _limits(path).get("spec", []):
            if row.get("stretch") or row.get("cell") != "lna" or row.get("figure") not in FIGURES:
                continue
            bound = "min" if "min" in row else "max"
            asked = row.get("at", {}).get("vdd", nominal)
            supplies = tuple(float(value) for value in (asked if isinstance(asked, list) else [asked]))
            rows.append((row["name"], FIGURES[row["figure"]], bound, float(row[bound]), supplies))
    yielded = _yield_row()
    rows.append(("yield S21", "s21_db", "min", float(yielded["yield_s21_min_db"]), (low,)))
    rows.append(("yield NF", "nf_db", "max", float(yielded["yield_nf_max_db"]), (low,)))
    return rows


def judge_crossing(row, rows):
    """The rows a crossing's table row misses at its supply, as printable words; empty when it meets them all."""
    misses, judged = [], 0
    for name, column, bound, limit, supplies in rows:
        if not any(math.isclose(row["vcc_v"], value) for value in supplies):
            continue
        if column not in row:
            raise ErinfError(f"{row['corner']} at {row['vcc_v']:g} V has no {column} to judge {name} on")
        judged += 1
        value = row[column]
        if (bound == "min" and not value >= limit) or (bound == "max" and not value <= limit):
            word = "at least" if bound == "min" else "at most"
            misses.append(f"{name} {value:.4g} ({word} {limit:g})")
    if not judged:
        raise ErinfError(f"{row['corner']} at {row['vcc_v']:g} V: no row is judged at that supply")
    return misses


def fom_point(known):
    """The typical corner as the specification gives it, where the FOM is taken."""
    typical = known["typ"]
    return Point("typ", float(typical["vdd"]), float(typical["temp"]))


def header(corner, point):
    """The corner's model sections at the point's temperature and the point's supply."""
    return bench.header(dict(corner, temp=point.temp)) + f".param vdd={point.vcc:g}\n"


# The sp bench with noise

def sp_control(f):
    vectors = " ".join(lna_bench.VECTORS + NOISE_VECTORS)
    lines = ["set wr_singlescale", "set wr_vecnames",
             f"sp lin 1 {f:.9g} {f:.9g} 1", f"wrdata point.txt {vectors}"]
    for index, (kind, count, start, stop) in enumerate(stability.COARSE):
        lines.append(f"sp {kind} {count} {start:.9g} {stop:.9g} 1")
        lines.append(f"wrdata coarse{index}.txt {vectors}")
    return "\n".join(lines)


def read_noisy(path):
    """Frequencies, S-matrices, NF and NFmin (dB at the circuit temperature) from a wrdata file."""
    f, values = bench.read_wrdata(path, lna_bench.VECTORS + NOISE_VECTORS)
    s = np.empty((len(f), 2, 2), dtype=complex)
    for vector, (i, j) in zip(lna_bench.VECTORS, ((0, 0), (0, 1), (1, 0), (1, 1))):
        s[:, i, j] = values[vector]
    return f, s, values["NF"].real, values["NFmin"].real


def analysis_temps(folder):
    log = (Path(folder) / "run.log").read_text()
    return {float(match.group(1)) for match in map(instance_noise.TEMPERATURE.match, log.splitlines()) if match}


def check_temp(folder, temp):
    found = analysis_temps(folder)
    if not found:
        raise ErinfError(f"{folder}: ngspice's log names no analysis temperature")
    if any(abs(value - temp) > TEMP_TOLERANCE_C for value in found):
        raise ErinfError(f"{folder}: ngspice ran at {', '.join(f'{value:g}' for value in sorted(found))} C, "
                         f"not the {temp:g} C asked for")


def greatest(f, values):
    """(value, frequency) of the greatest value; of equal values the lower frequency."""
    value, at = stability.least(f, -np.asarray(values, dtype=float))
    return -value, at


def refer_curve(nf_db, temp):
    return np.array([rf.refer_nf_db(value, temp) for value in nf_db])


def sp_run(folder, header_lines, views, bench_path, point, f):
    """S21, S11, S22, NF and NFmin at f, S22 over the band, and the least K, B1 and mu over the refined grid."""
    folder = Path(folder)
    grid = folder / "grid"
    bench.run(lna_bench.deck(bench_path, header_lines, views, sp_control(f)), grid, ())
    check_temp(grid, point.temp)
    point_f, point_s, point_nf, point_nfmin = read_noisy(grid / "point.txt")
    if len(point_f) != 1 or not math.isclose(point_f[0], f, rel_tol=1e-6):
        raise ErinfError(f"{grid}: the point run is at {point_f} Hz, not {f:g} Hz")
    coarse = [read_noisy(grid / f"coarse{index}.txt") for index in range(len(stability.COARSE))]
    # the sweeps share 10 GHz, kept once
    grid_f, take = np.unique(np.concatenate([part[0] for part in coarse]), return_index=True)
    grid_s, grid_nf, grid_nfmin = (np.concatenate([part[k] for part in coarse])[take] for k in (1, 2, 3))

    curves = [stability.rollet_k(grid_s), stability.b1(grid_s), stability.mu(grid_s)]
    windows = stability.refine_windows(grid_f, curves)
    refine = folder / "refine"
    bench.run(lna_bench.deck(bench_path, header_lines, views, lna_bench.refine_control(windows)), refine, ())
    check_temp(refine, point.temp)
    parts = [(grid_f, grid_s)] + [lna_bench.read_s(refine / f"fine{index}.txt") for index in range(len(windows))]

    at = point_s[0]
    figures = {
        "s21_db": 20 * math.log10(abs(at[1, 0])),
        "s11_db": 20 * math.log10(abs(at[0, 0])),
        "s22_db": 20 * math.log10(abs(at[1, 1])),
        "nf_db": rf.refer_nf_db(float(point_nf[0]), point.temp),
        "nfmin_db": rf.refer_nf_db(float(point_nfmin[0]), point.temp),
        "delta_at_f": float(abs(stability.delta(point_s)[0])),
    }
    figures.update(judge(parts))
    fine_f, fine_s = stability.joined(parts)
    return Result(point, figures, grid_f, grid_s, refer_curve(grid_nf, point.temp),
                  refer_curve(grid_nfmin, point.temp), fine_f, stability.rollet_k(fine_s), stability.mu(fine_s))


def judge(parts):
    """Least K, B1 and mu, largest |Delta| and largest S22 in the band, over every (f, S) piece."""
    judged = stability.judge(parts, stability.SPAN_HZ)
    f, s = stability.joined(parts)
    delta_max, delta_max_hz = greatest(f, np.abs(stability.delta(s)))
    band = (f >= BAND_HZ[0]) & (f <= BAND_HZ[1])
    if not np.any(band):
        raise ErinfError(f"no point of the sweep lies in {BAND_HZ[0] / 1e9:g} to {BAND_HZ[1] / 1e9:g} GHz")
    s22_band, _ = greatest(f[band], 20 * np.log10(np.abs(s[band, 1, 1])))
    return {
        "s22_band_max_db": s22_band,
        **judged.figures(),
        "delta_max": delta_max,
        "delta_max_ghz": delta_max_hz / 1e9,
    }


# Stability above the band

def high_run(folder, header_lines, views, bench_path, point):
    """The least K, B1 and mu from 110 GHz to the top frequency, each with its frequency."""
    found = lna_bench.sp_high_figures(folder, header_lines, views, bench_path)
    for run in ("grid", "refine"):
        check_temp(Path(folder) / run, point.temp)
    return {name: found[name] for name in lna_bench.HIGH_NAMES}


# The other benches

def noise_run(folder, header_lines, views, bench_path, point, f):
    noise = instance_noise.measure(folder, header_lines, views, bench_path, f)
    if abs(noise.temp_c - point.temp) > TEMP_TOLERANCE_C:
        raise ErinfError(f"{folder}: ngspice ran at {noise.temp_c:g} C, not the {point.temp:g} C asked for")
    device, share = next(iter(noise.shares().items()))
    return {"nf_noise_db": noise.nf_db(), "noise_top": device, "noise_top_share": share}


def startup(folder, header_lines, views, bench_path):
    """The largest ringing ratio, the event and node it falls at, and the largest after each event."""
    figures = ring.figures(folder, header_lines, views, bench_path)
    if "ring_ratio" not in figures:
        raise ErinfError(f"{folder}: the start-up transient gives no ring_ratio")
    return {name: value for name, value in figures.items()
            if name.startswith("ring_") and isinstance(value, (str, int, float))}


# Running

def run(request):
    """Validate, run every point and kind, then write the tables, Touchstone files and plots."""
    known, views = validate(request)
    out = Path(request.out)
    with output.folder(out) as stage:
        (stage / MARKER).write_text(f"written by {request.command}\n")

        asked = points(request)
        typical = fom_point(known)
        extra = [] if request.crossings else [(typical, kind) for kind in ("sp", "dc")
                                              if typical not in asked and kind in request.kinds]
        # the start-up transients take longest, so they start first
        jobs = [(point, kind) for kind in sorted(request.kinds, key=lambda kind: kind != "ring") for point in asked]
        jobs += extra
        benches = Path(request.benches)

        def one(job):
            point, kind = job
            header_lines = header(known[point.corner], point)
            folder = stage / "runs" / point.label / kind
            path = benches / BENCH_FILES[kind]
            if kind == "sp":
                return sp_run(folder, header_lines, views, path, point, request.f)
            if kind == "sp_high":
                return high_run(folder, header_lines, views, path, point)
            if kind == "dc":
                return lna_bench.dc_figures(folder, header_lines, views, path)
            if kind == "noise":
                return noise_run(folder, header_lines, views, path, point, request.f)
            return startup(folder, header_lines, views, path)

        workers = min(request.workers or pool.cores(), pool.cores())
        results = dict(zip(jobs, pool.run_all(jobs, one, workers, label="check")))
        rows, sweeps = [], []
        for point in asked:
            sweep = results[(point, "sp")] if "sp" in request.kinds else Result(point)
            row = {"corner": point.corner, "vcc_v": point.vcc, "temp_c": point.temp}
            row.update(sweep.figures)
            for kind in request.kinds:
                if kind != "sp":
                    row.update(results[(point, kind)])
            rows.append(row)
            sweeps.append(sweep)
        fom = None if request.crossings else figure_of_merit(results, typical, request.kinds)
        verdicts = None
        if request.crossings:
            judged = crossing_rows()
            verdicts = [judge_crossing(row, judged) for row in rows]

        columns = _columns(rows)
        write_csv(rows, columns, stage / "check.csv", request.command)
        write_markdown(rows, columns, fom, views, request, stage / "check.md", verdicts)
        if "sp" in request.kinds:
            write_touchstone(sweeps, stage / "s2p", request.command)
            plot(sweeps, request, stage / "plots")

    summary(rows, fom, out, verdicts)
    return rows, fom


def figure_of_merit(results, typical, kinds):
    """Gain x BW / ((NF - 1) x PD), gain and NF in dB, BW in GHz, PD in mW, at the typical corner."""
    if "sp" not in kinds or "dc" not in kinds:
        return None
    sweep, bias = results[(typical, "sp")], results[(typical, "dc")]
    s21 = 20 * np.log10(np.abs(sweep.s[:, 1, 0]))
    bandwidth_ghz = rf.bandwidth_3db(sweep.f, s21) / 1e9
    gain, nf, power = sweep.figures["s21_db"], sweep.figures["nf_db"], bias["power_mw"]
    return {"point": typical, "gain_db": gain, "bw_ghz": bandwidth_ghz, "nf_db": nf, "pd_mw": power,
            "fom": rf.fom(gain, bandwidth_ghz, nf, power)}


# Tables

LEADING = ("corner", "vcc_v", "temp_c", "s21_db", "s11_db", "s22_db", "s22_band_max_db", "nf_db", "nfmin_db",
           "nf_noise_db", "noise_top", "noise_top_share", "k_min", "k_min_ghz", "b1_min", "b1_min_ghz", "mu_min",
           "mu_min_ghz", "delta_at_f", "delta_max", "delta_max_ghz", "k_high_min", "k_high_min_ghz", "b1_high_min",
           "b1_high_min_ghz", "mu_high_min", "mu_high_min_ghz", "power_mw")


def _columns(rows):
    """The leading columns, then the dc bench's currents and VCEs and the start-up figures in their order."""
    names = [name for name in LEADING if name in rows[0]]
    names += [name for name in rows[0] if name not in names]
    for row in rows:
        if set(row) != set(names):
            differ = sorted(set(row) ^ set(names))
            raise ErinfError(f"the point {row['corner']}, {row['vcc_v']:g} V, {row['temp_c']:g} C has other "
                             f"figures than the first ({', '.join(differ)})")
    return names


def _text(value):
    if isinstance(value, str):
        return value
    return f"{value:.6g}"


def write_csv(rows, columns, path, command):
    with open(path, "w", newline="") as handle:
        handle.write(f"# written by {command}\n")
        writer = csv.DictWriter(handle, fieldnames=columns, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({name: _text(row[name]) for name in columns})


def _at(value, ghz, digits):
    return f"{value:.{digits}f} at {ghz:.3f} GHz"


def _rf_row(row):
    cells = [row["corner"], f"{row['vcc_v']:g}", f"{row['temp_c']:g}"]
    if "s21_db" in row:
        cells += [f"{row['s21_db']:.2f}", f"{row['s11_db']:.2f}", f"{row['s22_band_max_db']:.2f}",
                  f"{row['nf_db']:.2f}", f"{row['nfmin_db']:.2f}"]
    if "nf_noise_db" in row:
        cells += [f"{row['nf_noise_db']:.2f}", f"{row['noise_top']} {row['noise_top_share']:.3f}"]
    if "k_min" in row:
        cells += [_at(row["k_min"], row["k_min_ghz"], 3), _at(row["b1_min"], row["b1_min_ghz"], 4),
                  _at(row["mu_min"], row["mu_min_ghz"], 4), f"{row['delta_at_f']:.3f}",
                  _at(row["delta_max"], row["delta_max_ghz"], 3)]
    if "k_high_min" in row:
        cells += [_at(row["k_high_min"], row["k_high_min_ghz"], 3), _at(row["b1_high_min"], row["b1_high_min_ghz"], 4),
                  _at(row["mu_high_min"], row["mu_high_min_ghz"], 4)]
    return cells


def _bias_row(row, currents, vces, ring):
    cells = [row["corner"], f"{row['vcc_v']:g}", f"{row['temp_c']:g}"]
    if "power_mw" in row:
        cells.append(f"{row['power_mw']:.2f}")
        cells += [f"{row[name]:.3f}" for name in currents]
        cells += [f"{row['vce_min']:.3f} {row['vce_min_device']}", f"{row['vce_max']:.3f} {row['vce_max_device']}"]
        cells += [f"{row[name]:.3f}" for name in vces]
    if "ring_ratio" in row:
        cells.append(f"{row['ring_ratio']:.3g} at {row['ring_node']} after the {row['ring_event']}")
    cells += [f"{row[name]:.3g}" if isinstance(row[name], float) else _text(row[name]) for name in ring]
    return cells


def _ring_head(name):
    if not name.startswith("ring_ratio_"):
        return name
    event = name[len("ring_ratio_"):]
    return "Ringing after the ramp" if event == "ramp" else f"Ringing after the {event.upper()} kick"


def _table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(cells) + " |" for cells in rows]
    return lines


def write_markdown(rows, columns, fom, views, request, path, verdicts=None):
    lines = [f"<!-- written by {request.command} -->", "# The LNA over corners, supply and temperature", ""]
    lines.append(f"Each point simulates `{views.sim}` with `{views.lines}` between the benches' 50 ohm ports, VCC "
                 f"through the probe model, at the corner's models and the temperature of its row. S-parameters "
                 f"and noise figures are at {request.f / 1e9:g} GHz unless a frequency is given, and every noise "
                 "figure is referred to 290 K. The least K, B1 and mu and the largest |Delta| are over 1 to "
                 "110 GHz on the stability grid, every local minimum of K, B1 and mu swept again at 4 MHz. "
                 f"S22 is the largest over {BAND_HZ[0] / 1e9:g} to {BAND_HZ[1] / 1e9:g} GHz.")
    if "sp_high" in request.kinds:
        lines[-1] += (f" Above the band, the sp_high bench gives the least K, B1 and mu from 110 to "
                      f"{stability.F_HIGH / 1e9:g} GHz without noise, on `{views.high}`, whose ladders are cut for "
                      f"{stability.F_HIGH / 1e9:g} GHz, on 0.25 GHz steps with every local minimum swept again at "
                      "4 MHz.")
    if "ring" in request.kinds:
        lines[-1] += (" A ringing ratio is a node's largest deviation from its settled value later than 20 ns after "
                      "the VCC ramp or a current kick, over its first peak, and the largest is over every node.")
    lines.append("")

    first = rows[0]
    head = ["Corner", "VCC (V)", "T (C)"]
    if "s21_db" in first:
        head += ["S21 (dB)", "S11 (dB)", "S22 in band (dB)", "NF (dB)", "NFmin (dB)"]
    if "nf_noise_db" in first:
        head += [".noise NF (dB)", "Largest noise share"]
    if "k_min" in first:
        head += ["Least K", "Least B1", "Least mu", "abs(Delta)", "Largest abs(Delta)"]
    if "k_high_min" in first:
        head += ["Least K above 110 GHz", "Least B1 above 110 GHz", "Least mu above 110 GHz"]
    if len(head) > 3:
        lines += ["## RF and stability", ""] + _table(head, [_rf_row(row) for row in rows]) + [""]

    currents = [name for name in columns if name.startswith("ic_")]
    vces = [name for name in columns if name.startswith("vce_") and name not in
            ("vce_min", "vce_max", "vce_min_device", "vce_max_device")]
    known = set(LEADING) | set(currents) | set(vces) | {"vce_min", "vce_max", "vce_min_device", "vce_max_device"}
    known |= {"ring_ratio", "ring_node", "ring_event"}
    ring = [name for name in columns if name not in known]
    head = ["Corner", "VCC (V)", "T (C)"]
    if "power_mw" in first:
        head += ["Power (mW)"] + [f"IC {name[3:-3].upper()} (mA)" for name in currents]
        head += ["Least VCE (V)", "Largest VCE (V)"] + [f"VCE {name[4:].upper()} (V)" for name in vces]
    if "ring_ratio" in first:
        head.append("Largest ringing ratio")
    head += [_ring_head(name) for name in ring]
    if len(head) > 3:
        lines += ["## Bias and start-up", ""] + _table(head, [_bias_row(row, currents, vces, ring) for row in rows])
        lines.append("")

    if verdicts is not None:
        known = crossing_corners()
        head = ["Crossing", "HBT", "rppd and cmim", "VCC (V)", "T (C)", "Verdict"]
        cells = [[row["corner"], known[row["corner"]]["hbt"], known[row["corner"]]["res"], f"{row['vcc_v']:g}",
                  f"{row['temp_c']:g}", "misses " + "; ".join(misses) if misses else "meets every row"]
                 for row, misses in zip(rows, verdicts)]
        lines += ["## Crossings", "",
                  f"At {nominal_supply():g} V a crossing is judged against the binding rows of the LNA and the "
                  f"project's rows on its benches, at {float(_yield_row()['vdd']):g} V against the yield row's S21 "
                  "and NF thresholds and the rows asked at that supply.", ""] + _table(head, cells) + [""]
    if fom is not None:
        point = fom["point"]
        lines += ["## Figure of merit", "",
                  f"At the typical corner as the specification gives it ({point.vcc:g} V, {point.temp:g} C, run on "
                  "its own when the table does not hold that point), "
                  f"Gain x BW / ((NF - 1) x PD) with gain and NF in dB, the 3 dB bandwidth of S21 in GHz and the "
                  f"power in mW is {fom['gain_db']:.2f} x {fom['bw_ghz']:.2f} / (({fom['nf_db']:.2f} - 1) x "
                  f"{fom['pd_mw']:.2f}) = {fom['fom']:.2f} GHz/mW.", ""]
    path.write_text("\n".join(lines))


# Touchstone files and plots

def write_touchstone(sweeps, folder, command):
    import skrf

    folder.mkdir(parents=True, exist_ok=True)
    for sweep in sweeps:
        network = skrf.Network(frequency=skrf.Frequency.from_f(sweep.f, unit="hz"), s=sweep.s, z0=50)
        network.comments = f"written by {command}\n{sweep.point.label}: the LNA on the stability grid"
        # the label holds a decimal point, which skrf would take for the extension
        network.write_touchstone(filename=f"{sweep.point.label}.s2p", dir=str(folder), skrf_comment=False)


def _styles(sweeps):
    import matplotlib

    temps = sorted({sweep.point.temp for sweep in sweeps})
    vccs = sorted({sweep.point.vcc for sweep in sweeps}, reverse=True)
    colours = matplotlib.colormaps["coolwarm"](np.linspace(0, 1, max(len(temps), 2)))
    dashes = ("-", "--", ":", "-.")
    return {(vcc, temp): {"color": colours[temps.index(temp)], "linestyle": dashes[vccs.index(vcc) % len(dashes)],
                          "label": f"{vcc:g} V, {temp:g} C"}
            for vcc in vccs for temp in temps}


def plot(sweeps, request, folder):
    """Per corner: S-parameters and NF, K and mu against frequency, and S11 and S22 on the Smith chart."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import skrf

    folder.mkdir(parents=True, exist_ok=True)
    styles = _styles(sweeps)
    design_ghz = request.f / 1e9
    for corner in dict.fromkeys(sweep.point.corner for sweep in sweeps):
        mine = [sweep for sweep in sweeps if sweep.point.corner == corner]

        # S-parameters and NF
        figure, axes = plt.subplots(2, 2, figsize=(11, 7.5), sharex=True)
        panels = ((axes[0, 0], "S21 (dB)", (1, 0)), (axes[0, 1], "S11 (dB)", (0, 0)), (axes[1, 0], "S22 (dB)", (1, 1)))
        for sweep in mine:
            style = styles[(sweep.point.vcc, sweep.point.temp)]
            for ax, _, (i, j) in panels:
                ax.plot(sweep.f / 1e9, 20 * np.log10(np.abs(sweep.s[:, i, j])), **style)
            axes[1, 1].plot(sweep.f / 1e9, sweep.nf_db, **style)
        for ax, name, _ in panels:
            ax.set_ylabel(name)
        axes[1, 1].set_ylabel("NF, 290 K (dB)")
        axes[1, 1].set_ylim(0, 15)
        for ax in axes.flat:
            ax.axvline(design_ghz, color="grey", linewidth=0.6)
            ax.grid(True, alpha=0.3)
        for ax in axes[1]:
            ax.set_xlabel("frequency (GHz)")
        axes[0, 0].legend(fontsize=7, ncol=2)
        figure.suptitle(f"LNA at {corner}")
        figure.tight_layout()
        figure.savefig(folder / f"{corner}_sparameters.png", dpi=110)
        plt.close(figure)

        # K and mu
        figure, axes = plt.subplots(2, 1, figsize=(9, 7), sharex=True)
        for sweep in mine:
            style = styles[(sweep.point.vcc, sweep.point.temp)]
            axes[0].plot(sweep.fine_f / 1e9, sweep.fine_k, **style)
            axes[1].plot(sweep.fine_f / 1e9, sweep.fine_mu, **style)
        # K spans decades where the amplifier is far from oscillating, mu stays near 1
        positive = all(np.all(sweep.fine_k > 0) for sweep in mine)
        for ax, name, scale in zip(axes, ("Rollet K", "mu"), ("log" if positive else "linear", "linear")):
            ax.set_yscale(scale)
            ax.axhline(1, color="black", linewidth=0.8)
            ax.set_ylabel(name)
            ax.grid(True, which="both", alpha=0.3)
        axes[1].set_xlabel("frequency (GHz)")
        axes[0].legend(fontsize=7, ncol=2)
        figure.suptitle(f"LNA stability at {corner}, grid with refined minima")
        figure.tight_layout()
        figure.savefig(folder / f"{corner}_stability.png", dpi=110)
        plt.close(figure)

        # Smith chart
        figure, axes = plt.subplots(1, 2, figsize=(12, 6))
        for ax, name, (i, j) in zip(axes, ("S11", "S22"), ((0, 0), (1, 1))):
            skrf.plotting.smith(ax=ax, draw_labels=True)
            for sweep in mine:
                style = styles[(sweep.point.vcc, sweep.point.temp)]
                gamma = sweep.s[:, i, j]
                ax.plot(gamma.real, gamma.imag, linewidth=0.9, **style)
                at = int(np.argmin(np.abs(sweep.f - request.f)))
                ax.plot(gamma[at].real, gamma[at].imag, "o", color=style["color"], markersize=3)
            ax.set_title(f"{name}, 1 to 110 GHz, dots at {design_ghz:g} GHz")
        axes[0].legend(fontsize=7, ncol=2, loc="lower left")
        figure.suptitle(f"LNA at {corner}")
        figure.tight_layout()
        figure.savefig(folder / f"{corner}_smith.png", dpi=110)
        plt.close(figure)


# Terminal

def summary(rows, fom, out, verdicts=None):
    head = ("point", "S21", "S11", "S22 band", "NF", "least K", "least B1", "least mu", "K high", "B1 high", "power",
            "VCE", "ring")
    lines = []
    for row in rows:
        label = f"{row['corner']} {row['vcc_v']:g} V {row['temp_c']:g} C"
        cells = [label]
        for name, digits in (("s21_db", 2), ("s11_db", 2), ("s22_band_max_db", 2), ("nf_db", 2), ("k_min", 3),
                             ("b1_min", 4), ("mu_min", 4), ("k_high_min", 3), ("b1_high_min", 4), ("power_mw", 2),
                             ("vce_min", 3)):
            cells.append(f"{row[name]:.{digits}f}" if name in row else "-")
        cells.append(f"{row['ring_ratio']:.2e}" if "ring_ratio" in row else "-")
        lines.append(cells)
    widths = [max(len(cells[k]) for cells in [head, *lines]) for k in range(len(head))]
    print("  ".join(name.ljust(width) for name, width in zip(head, widths)))
    for cells in lines:
        print("  ".join(cell.ljust(width) for cell, width in zip(cells, widths)))
    print(f"dB, NF at 290 K, power in mW, least VCE in V; K and B1 up to 110 GHz, and high from 110 to "
          f"{stability.F_HIGH / 1e9:g} GHz")
    for row, misses in zip(rows, verdicts or []):
        verdict = "misses " + "; ".join(misses) if misses else "meets every row"
        print(f"crossing {row['corner']} at {row['vcc_v']:g} V: {verdict}")
    if fom is not None:
        point = fom["point"]
        print(f"FOM at typ, {point.vcc:g} V, {point.temp:g} C: {fom['gain_db']:.2f} dB x {fom['bw_ghz']:.2f} GHz / "
              f"(({fom['nf_db']:.2f} - 1) dB x {fom['pd_mw']:.2f} mW) = {fom['fom']:.2f} GHz/mW")
    for name in ("check.md", "check.csv"):
        print(f"wrote {out / name}")
    for name, kind in (("s2p", "Touchstone files"), ("plots", "plots")):
        if (out / name).is_dir():
            print(f"wrote {out / name} ({len(list((out / name).iterdir()))} {kind})")

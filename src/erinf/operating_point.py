"""Operating point of each stage, read from a device table of `erinf device`.

The input stage is biased at the current density of least NFmin and given the Nx whose
Rs,opt is nearest the source impedance. The gain stage takes the greatest Gmax under a
current limit, and of nearly equal gains the least current.
Every pick returns one sentence saying what was chosen and why.
"""

import csv
import math
from pathlib import Path

from .errors import ErinfError

COLUMNS = (
    "nx", "vce_v", "vbe_v", "ic_ma", "jc_ma_um2", "ft_ghz", "nfmin_db",
    "rsopt_ohm", "xopt_ohm", "gmax_db", "msg_db", "k", "beta",
)
FIRST_LINE = "# written by"

# Densities of one grid point differ between Nx, because each was solved from its own
# Gummel curve, so densities within this share of each other count as one.
GRID_TOLERANCE = 0.02

# Distances are rounded before they are compared, so that a tie in the table's six
# digits stays a tie after the subtraction.
DIGITS = 9


# reading the table

def load_table(path, columns=COLUMNS):
    """Rows of a device table with the given columns, nx as int and the others as float."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as err:
        raise ErinfError(f"can't read the device table {path}: {err.strerror}") from None
    except UnicodeDecodeError:
        raise ErinfError(f"{path}: the device table is not text") from None

    if not lines or not lines[0].startswith(FIRST_LINE):
        raise ErinfError(f"{path}, line 1: expected '{FIRST_LINE} erinf device ...'")
    reader = csv.reader(lines[1:])
    header = next(reader, [])
    missing = [name for name in columns if name not in header]
    if missing:
        raise ErinfError(f"{path}, line 2: the header lacks {', '.join(missing)}")

    rows = []
    for number, values in enumerate(reader, start=3):
        if len(values) != len(header):
            raise ErinfError(f"{path}, line {number}: {len(values)} values for {len(header)} columns")
        text = dict(zip(header, values))
        rows.append({name: _number(text[name], name, path, number) for name in columns})
    if not rows:
        raise ErinfError(f"{path}: the device table has no rows")
    return rows


def _number(text, name, path, number):
    try:
        value = int(text) if name == "nx" else float(text)
    except ValueError:
        kind = "a whole number" if name == "nx" else "a number"
        raise ErinfError(f"{path}, line {number}: {name} is '{text}', not {kind}") from None
    if not math.isfinite(value):
        raise ErinfError(f"{path}, line {number}: {name} is {text}")
    return value


# grid of current densities

def _grid(rows):
    """Grid points as (density, rows), the density being the mean of the group's."""
    groups = []
    for row in sorted(rows, key=lambda row: row["jc_ma_um2"]):
        if groups and row["jc_ma_um2"] <= groups[-1][0]["jc_ma_um2"] * (1 + GRID_TOLERANCE):
            groups[-1].append(row)
        else:
            groups.append([row])
    return [(sum(row["jc_ma_um2"] for row in group) / len(group), group) for group in groups]


def _at_density(rows, jc):
    return [row for row in rows if abs(row["jc_ma_um2"] - jc) <= GRID_TOLERANCE * jc]


def _one_vce(rows):
    if not rows:
        raise ErinfError("the device table has no rows")
    voltages = sorted({row["vce_v"] for row in rows})
    if len(voltages) > 1:
        listed = " and ".join(f"{vce:g}" for vce in voltages)
        raise ErinfError(f"rows at VCE {listed} V were given where one VCE was expected")


# picks

def nearest_vce(rows, vce):
    """The table's VCE nearest the one the device sees, and the rows at it; of two, the lower."""
    if not rows:
        raise ErinfError("the device table has no rows")
    voltages = {row["vce_v"] for row in rows}
    chosen = min(voltages, key=lambda table_vce: (round(abs(table_vce - vce), DIGITS), table_vce))
    return chosen, [row for row in rows if row["vce_v"] == chosen]


def noise_density(rows):
    """Grid density of the row of least NFmin; of equal NFmin, the lower density."""
    _one_vce(rows)
    best = min(rows, key=lambda row: (row["nfmin_db"], row["jc_ma_um2"]))
    return next(jc for jc, group in _grid(rows) if best in group)


def pick_nx(rows, jc, zs, tolerance=0.2):
    """Row of the Nx whose Rs,opt at density jc is nearest zs; of equal distance, the smaller Nx."""
    _one_vce(rows)
    candidates = _at_density(rows, jc)
    if not candidates:
        grid = ", ".join(f"{density:.3g}" for density, _ in _grid(rows))
        raise ErinfError(f"no row at {jc:.3g} mA/um2; the table's densities are {grid} mA/um2")

    row = min(candidates, key=lambda row: (round(abs(row["rsopt_ohm"] - zs), DIGITS), row["nx"]))
    off = abs(row["rsopt_ohm"] - zs) / zs
    if off > tolerance:
        raise ErinfError(
            f"no Nx at {jc:.3g} mA/um2 has Rs,opt within {tolerance:.0%} of {zs:g} ohm; "
            f"the nearest is Nx {row['nx']} at {row['rsopt_ohm']:.1f} ohm")
    reason = (f"Nx {row['nx']} is taken because its Rs,opt of {row['rsopt_ohm']:.1f} ohm at "
              f"{jc:.3g} mA/um2 is the nearest to {zs:g} ohm, {off:.0%} off.")
    return row, reason


def gain_point(rows, ic_max_ma, margin_db=0.1):
    """Row of least IC within margin_db of the greatest Gmax at or under ic_max_ma; then the smaller Nx."""
    allowed = [row for row in rows if row["ic_ma"] <= ic_max_ma]
    if not allowed:
        raise ErinfError(f"no bias point of the device table draws {ic_max_ma:g} mA or less")

    best = max(row["gmax_db"] for row in allowed)
    close = [row for row in allowed if row["gmax_db"] >= best - margin_db]
    row = min(close, key=lambda row: (row["ic_ma"], row["nx"]))
    reason = (f"Nx {row['nx']} at {row['jc_ma_um2']:.3g} mA/um2 and VCE {row['vce_v']:g} V draws "
              f"{row['ic_ma']:.3g} mA for a Gmax of {row['gmax_db']:.2f} dB, the least current within "
              f"{margin_db:g} dB of the best {best:.2f} dB at {ic_max_ma:g} mA or less.")
    return row, reason

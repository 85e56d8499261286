"""Characterisation of the kit's npn13G2 over current density, beside the thesis' closed forms.

For each Nx and VCE a Gummel run maps VBE to IC, and the VBE of every asked current
density is read off it. A second run per Nx and VCE then takes each bias point
through .op, .sp from 10 to 160 GHz (fT and fmax on their slopes) and .sp with
noise at the design frequency, where MSG, K and MAG are read as well. Every run has
its own folder and one ngspice thread.
The closed forms of Fmin and Rs,opt are evaluated from the same point's simulated
IC, beta, fT and base resistance, and no model-card number enters the tool.
"""

import csv
import math
import re
import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import bench, kit, output, pool, rf
from .device_probe import FMAX_CENTRES, FREQUENCIES, PROBE_HZ, SLOPE_DB_DEC, SLOPE_TOLERANCE
from .errors import ErinfError

# Gummel run and bias points
GUMMEL_VBE = (0.40, 1.10, 0.002)
N_FIT_AMPS = (1e-8, 1e-6)
JC_MAX_MA_UM2 = kit.MAX_IC_PER_EMITTER_MA / kit.emitter_area_um2(1)

Z0 = 50.0
# a table of the default frequency keeps the plain folder name that the Makefile follows; one of another f has
# the frequency in its folder's name as well as in its column f_hz
DEFAULT_HZ = 60e9

COLUMNS = (
    "nx", "vce_v", "vbe_v", "ic_ma", "ib_ua", "beta", "ic_per_emitter_ma", "jc_ma_um2",
    "ft_ghz", "h21_slope_db_dec", "fmax_ghz", "fmax_probe_ghz", "u_slope_db_dec",
    "nfmin_db", "rn_ohm", "gopt_mag", "gopt_deg", "rsopt_ohm", "xopt_ohm",
    "rb_ohm", "re_ohm", "rb_zin_ohm", "n",
    "fmin_full_db", "fmin_simple_db", "rsopt_closed_ohm",
    "msg_db", "k", "gmax_db", "f_hz",
)
# instance model of the kit's npn13G2 subcircuit, and what is read of it
MODEL = "xq1:npn13g2_nx_vbic"
MODEL_PARAMETERS = ("rbx", "xrbx", "re", "xre", "tnom")


@dataclass
class Sweep:
    hbt: str = "npn13G2"
    nx: tuple = tuple(range(1, 11))
    vce: tuple = (0.55, 0.83)
    corner: str = "typ"
    temp: float | None = None
    f: float = DEFAULT_HZ
    jc: tuple | None = (1.0, 40.0, 16)
    vbe: tuple | None = None
    out: Path = Path("build/device")
    workers: int | None = None
    command: str = "erinf device"
    corner_data: dict = field(default_factory=dict)

    def check(self):
        kit.check_hbt(self.hbt)
        if not self.nx:
            raise ErinfError("no Nx to sweep")
        for nx in self.nx:
            kit.check_nx(nx)
        if not self.vce or any(not 0.3 <= vce <= 1.6 for vce in self.vce):
            raise ErinfError(f"VCE {self.vce} is outside 0.3 to 1.6 V")
        if not 1e9 <= self.f <= 200e9:
            raise ErinfError(f"frequency {self.f:g} Hz is outside 1 to 200 GHz")
        if (self.jc is None) == (self.vbe is None):
            raise ErinfError("give either a current-density range or a VBE range")
        low, high, count = self.jc or self.vbe
        if not (count >= 1 and low <= high and (count > 1 or low == high)):
            raise ErinfError(f"range {low} to {high} in {count} points is not a sweep")
        if self.jc and not 0 < low <= high <= JC_MAX_MA_UM2:
            raise ErinfError(f"current density {low} to {high} mA/um2 is outside the model's "
                             f"valid range (up to {JC_MAX_MA_UM2:.1f} mA/um2, 3 mA per emitter)")
        if self.vbe and not GUMMEL_VBE[0] <= low <= high <= GUMMEL_VBE[1]:
            raise ErinfError(f"VBE {low} to {high} V is outside {GUMMEL_VBE[0]} to {GUMMEL_VBE[1]} V")
        corners = bench.corners()
        if self.corner not in corners:
            raise ErinfError(f"unknown corner '{self.corner}'; known: {', '.join(sorted(corners))}")
        self.corner_data = dict(corners[self.corner])
        if self.temp is not None:
            self.corner_data["temp"] = self.temp
        self.temp = float(self.corner_data["temp"])

    @property
    def name(self):
        return folder_name(self.hbt, self.corner, self.temp, self.f)


def folder_name(hbt, corner, temp_c, f):
    name = f"{hbt}_{corner}_{temp_c:g}C"
    return name if f == DEFAULT_HZ else f"{name}_{f / 1e9:g}GHz"


def bias_grid(low, high, count, spacing=np.geomspace):
    if count == 1:
        return [low]
    return [float(value) for value in spacing(low, high, count)]


# decks

def _device_lines(nx, vce, vbe):
    return [
        f"VB b 0 dc {vbe:.6f}",
        f"VC c 0 dc {vce}",
        f"XQ1 c b 0 0 npn13G2 Nx={nx}",
    ]


def gummel_deck(sweep, nx, vce):
    start, stop, step = GUMMEL_VBE
    lines = [f"npn13G2 Gummel run, Nx={nx}, VCE={vce}", bench.header(sweep.corner_data).rstrip()]
    lines += _device_lines(nx, vce, start)
    lines += [".control", f"dc VB {start} {stop} {step}", "let ic = -i(VC)",
              "wrdata gummel.txt ic", ".endc", ".end", ""]
    return "\n".join(lines)


def _echo(name, expression):
    return [f"let value = {expression}", f'echo "{name} = $&value"']


def sp_deck(sweep, nx, vce, vbes):
    """One deck that takes every bias point of an Nx and VCE through op and sp."""
    header = bench.header(sweep.corner_data).rstrip()
    lines = [f"npn13G2 small-signal and noise, Nx={nx}, VCE={vce}", header]
    lines += [
        # ideal bias tees: this bench characterises the device alone
        f"VB bb 0 dc {vbes[0]:.6f}",
        f"VC cc 0 dc {vce}",
        "LB bb b 1", "LC cc c 1", "CB p1 b 1", "CC p2 c 1",
        f"V1 p1 0 dc 0 ac 1 portnum 1 z0 {Z0}",
        f"V2 p2 0 dc 0 ac 0 portnum 2 z0 {Z0}",
        f"XQ1 c b 0 0 npn13G2 Nx={nx}",
        ".control",
    ]
    for parameter in MODEL_PARAMETERS:
        lines += _echo(f"model_{parameter}", f"@{MODEL}[{parameter}]")
    for k, vbe in enumerate(vbes):
        lines += [f"alter VB dc = {vbe:.6f}", "op"]
        lines += _echo(f"ic_{k}", "-i(VC)")
        lines += _echo(f"ib_{k}", "-i(VB)")
        lines += _echo(f"gx_{k}", "@q.xq1.qnpn13g2[gx]")
        lines += [f"sp oct 1 {PROBE_HZ / 2:g} {PROBE_HZ * 2 ** (FREQUENCIES - 2):g} 0"]
        for index in range(FREQUENCIES):
            for param in ("1_1", "1_2", "2_1", "2_2"):
                for part in ("real", "imag"):
                    lines += _echo(f"y{param.replace('_', '')}{part[0]}{index}_{k}",
                                   f"{part}(Y_{param}[{index}])")
        lines += [f"sp lin 1 {sweep.f:g} {sweep.f:g} 1"]
        lines += _echo(f"nfmin_{k}", "real(NFmin)")
        lines += _echo(f"rn_{k}", "real(Rn)")
        lines += _echo(f"goptr_{k}", "real(SOpt)")
        lines += _echo(f"gopti_{k}", "imag(SOpt)")
        for param in ("1_1", "1_2", "2_1", "2_2"):
            for part in ("real", "imag"):
                lines += _echo(f"y{param.replace('_', '')}{part[0]}f_{k}", f"{part}(Y_{param})")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


ECHOED = re.compile(r'^echo "(\w+) = ', re.MULTILINE)


def echoed_names(deck):
    """Names of the figures a deck prints, in the order it prints them."""
    return ECHOED.findall(deck)


# reading the runs

def read_gummel(path, folder):
    """VBE and IC of a Gummel run; a short, garbled or non-monotonic file stops the sweep."""
    start, stop, step = GUMMEL_VBE
    expected = round((stop - start) / step) + 1
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as err:
        raise ErinfError(f"{folder}: can't read the Gummel run: {err}") from None
    if data.shape != (expected, 2) or not np.all(np.isfinite(data)):
        raise ErinfError(f"{folder}: the Gummel run has {data.shape[0]} rows of {data.shape[1]} "
                         f"columns, expected {expected} of 2")
    vbe, ic = data[:, 0], data[:, 1]
    if np.any(np.diff(vbe) <= 0) or np.any(np.diff(ic) <= 0) or ic[0] <= 0:
        raise ErinfError(f"{folder}: IC of the Gummel run does not rise with VBE")
    return vbe, ic


def ideality(vbe, ic, nx, temp_c, folder):
    """IC ideality from the slope of ln IC against VBE at low current."""
    low, high = N_FIT_AMPS
    window = (ic / nx >= low) & (ic / nx <= high)
    if np.count_nonzero(window) < 5:
        raise ErinfError(f"{folder}: the Gummel run has too few points between "
                         f"{low:g} and {high:g} A per emitter to read the ideality")
    slope = np.polyfit(np.log(ic[window]), vbe[window], 1)[0]
    return slope / rf.thermal_voltage(temp_c)


def vbe_for(ic_target, vbe, ic, folder):
    if not ic[0] <= ic_target <= ic[-1]:
        raise ErinfError(f"{folder}: IC {ic_target * 1e3:.4g} mA is beyond the Gummel run "
                         f"({ic[0] * 1e3:.3g} to {ic[-1] * 1e3:.3g} mA)")
    return float(np.interp(math.log(ic_target), np.log(ic), vbe))


# closed forms of "Design of a 60 GHz Low Noise Amplifier in a 0.13 um SiGe BiCMOS Process", sections 4.2.2
# and 4.2.3

def fmin_full(ic, rb, re, ft, beta, n, f, temp_c):
    """Equation 4.1: noise factor at temp_c, source at the same temperature."""
    vt = rf.thermal_voltage(temp_c)
    root = 2 * ic / vt * (rb + re) * ((f / ft) ** 2 + 1 / beta) + n ** 2 / beta
    return 1 + n / beta + math.sqrt(root)


def fmin_simple(ic, rb, ft, beta, f, temp_c):
    """Equation 4.2, with beta large, n of 1 and RE left out."""
    vt = rf.thermal_voltage(temp_c)
    return 1 + math.sqrt(2 * ic / vt * rb * ((f / ft) ** 2 + 1 / beta))


def rsopt_closed(ft, f, rb, ic, nx, temp_c):
    """Equation 4.3 with the emitter length LE = Nx x 0.9 um and width WE = 0.07 um.

    As printed, the root holds kT/(q IC), which does not give ohms. With kT/q it does,
    and it equals (fT/f) sqrt(2 RB VT / IC), because IC = JC WE LE.
    """
    length = nx * kit.EMITTER_L_UM * 1e-6
    width = kit.EMITTER_W_UM * 1e-6
    density = ic / (width * length)
    vt = rf.thermal_voltage(temp_c)
    return ft / f / math.sqrt(length) * math.sqrt(2 * rb / (density * width) * vt)


def referred_db(factor, temp_c):
    return rf.factor_db(1 + (factor - 1) * rf.refer_factor(temp_c))


def scaled(value, exponent, temp_c, tnom_c):
    """A resistance of the VBIC card at temp_c, by the card's own exponent."""
    return value * ((temp_c + rf.KELVIN) / (tnom_c + rf.KELVIN)) ** exponent


def check_slope(what, slope):
    if not abs(slope - SLOPE_DB_DEC) <= SLOPE_TOLERANCE:
        raise ErinfError(f"{what} falls by {slope:.2f} dB/decade from {PROBE_HZ / 2e9:g} to "
                         f"{PROBE_HZ * 2 / 1e9:g} GHz, off the -20 dB/decade slope, so fT or fmax "
                         "can't be read there")


def fmax_centre(root_u, where):
    """Index of the first probe frequency where the root of U falls at -20 dB/decade, and that slope."""
    slopes = []
    for centre in FMAX_CENTRES:
        slope = rf.slope_db_per_decade(root_u[centre - 1], root_u[centre + 1], 4)
        if abs(slope - SLOPE_DB_DEC) <= SLOPE_TOLERANCE:
            return centre, slope
        slopes.append(f"{slope:.2f} dB/decade at {probe_hz(centre) / 1e9:g} GHz")
    raise ErinfError(f"{where}: the root of U is off the -20 dB/decade slope at every probe "
                     f"frequency ({', '.join(slopes)}), so fmax can't be read")


def probe_hz(index):
    return PROBE_HZ * 2 ** (index - 1)


def point_row(values, k, nx, vce, vbe, n, sweep):
    """One row of the table from the figures a run printed for bias point k."""
    def get(name):
        return values[f"{name}_{k}"]

    def y(index):
        return [complex(get(f"y{p}r{index}"), get(f"y{p}i{index}")) for p in ("11", "12", "21", "22")]

    temp = sweep.temp
    ic, ib = get("ic"), get("ib")
    where = f"Nx={nx}, VCE={vce}, VBE={vbe:.4f} V"
    if ic <= 0 or ib <= 0:
        raise ErinfError(f"{where}: IC {ic} and IB {ib} must both be positive")
    beta = ic / ib
    if ic / nx * 1e3 > kit.MAX_IC_PER_EMITTER_MA:
        raise ErinfError(f"{where}: {ic / nx * 1e3:.3g} mA per emitter is beyond the model's "
                         f"valid range of {kit.MAX_IC_PER_EMITTER_MA:g} mA")

    h21 = [abs(y21 / y11) for y11, y12, y21, y22 in map(y, range(FREQUENCIES))]
    root_u = [math.sqrt(rf.mason_u(*y(index))) for index in range(FREQUENCIES)]
    h21_slope = rf.slope_db_per_decade(h21[0], h21[2], 4)
    check_slope(f"{where}: h21", h21_slope)
    ft = PROBE_HZ * h21[1]
    centre, u_slope = fmax_centre(root_u, where)
    fmax = probe_hz(centre) * root_u[centre]

    gamma = complex(get("goptr"), get("gopti"))
    zopt = rf.z_from_gamma(gamma, Z0)
    if get("gx") <= 0:
        raise ErinfError(f"{where}: the internal base conductance gx is {get('gx')}")
    tnom = values["model_tnom"]
    rbx = scaled(values["model_rbx"], values["model_xrbx"], temp, tnom)
    re = scaled(values["model_re"], values["model_xre"], temp, tnom)
    rb = rbx + 1 / get("gx")
    y_f = [complex(get(f"y{p}rf"), get(f"y{p}if")) for p in ("11", "12", "21", "22")]
    y11_f, y12_f, y21_f, y22_f = y_f
    try:
        gains = rf.msg(y12_f, y21_f), rf.rollet_k(*y_f), rf.max_gain(*y_f)
    except ErinfError as err:
        raise ErinfError(f"{where}: at {sweep.f / 1e9:g} GHz, {err}") from None

    per_emitter = ic / nx
    row = {
        "nx": nx, "vce_v": vce, "vbe_v": vbe,
        "ic_ma": ic * 1e3, "ib_ua": ib * 1e6, "beta": beta,
        "ic_per_emitter_ma": per_emitter * 1e3, "jc_ma_um2": ic * 1e3 / kit.emitter_area_um2(nx),
        "ft_ghz": ft / 1e9, "h21_slope_db_dec": h21_slope,
        "fmax_ghz": fmax / 1e9, "fmax_probe_ghz": probe_hz(centre) / 1e9, "u_slope_db_dec": u_slope,
        "nfmin_db": rf.refer_nf_db(get("nfmin"), temp),
        "rn_ohm": get("rn") * rf.refer_factor(temp),
        "gopt_mag": abs(gamma), "gopt_deg": math.degrees(math.atan2(gamma.imag, gamma.real)),
        "rsopt_ohm": zopt.real, "xopt_ohm": zopt.imag,
        "rb_ohm": rb, "re_ohm": re, "rb_zin_ohm": (1 / y11_f).real - re, "n": n,
        "fmin_full_db": referred_db(fmin_full(ic, rb, re, ft, beta, n, sweep.f, temp), temp),
        "fmin_simple_db": referred_db(fmin_simple(ic, rb, ft, beta, sweep.f, temp), temp),
        "rsopt_closed_ohm": rsopt_closed(ft, sweep.f, rb, ic, nx, temp),
        "msg_db": rf.power_db(gains[0]), "k": gains[1], "gmax_db": rf.power_db(gains[2]),
        "f_hz": round(sweep.f),
    }
    return row


# the sweep

def _run_one(sweep, runs, job):
    nx, vce = job
    folder = runs / f"nx{nx}_vce{vce:g}"
    if folder.exists():
        shutil.rmtree(folder)
    gummel = folder / "gummel"
    bench.run(gummel_deck(sweep, nx, vce), gummel, ())
    vbe, ic = read_gummel(gummel / "gummel.txt", gummel)
    n = ideality(vbe, ic, nx, sweep.temp, gummel)

    if sweep.jc:
        area = kit.emitter_area_um2(nx)
        vbes = [vbe_for(jc * area * 1e-3, vbe, ic, gummel) for jc in bias_grid(*sweep.jc)]
    else:
        vbes = bias_grid(*sweep.vbe, spacing=np.linspace)
    small_signal = folder / "sp"
    deck = sp_deck(sweep, nx, vce, vbes)
    values = bench.run(deck, small_signal, echoed_names(deck))
    return [point_row(values, k, nx, vce, point, n, sweep) for k, point in enumerate(vbes)]


def run(sweep):
    """Run the whole sweep and write the table, the summary and the plots."""
    sweep.check()
    kit.pdk_root()
    folder = sweep.out / sweep.name
    with output.folder(folder) as stage:
        jobs = [(nx, vce) for vce in sweep.vce for nx in sweep.nx]
        runs = stage / "runs"
        results = pool.run_all(jobs, lambda job: _run_one(sweep, runs, job), sweep.workers,
                               label="device")
        rows = [row for result in results for row in result]

        write_table(rows, stage / "table.csv", sweep.command)
        from . import device_report
        device_report.plots(rows, sweep, stage)
        device_report.summary(rows, sweep, stage / "summary.md")
    device_report.show(rows, sweep)
    return folder


def write_table(rows, path, command):
    with Path(path).open("w", newline="") as handle:
        handle.write(f"# written by {command}\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: _format(row[key]) for key in COLUMNS})


def _format(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}"


def command_line(argv=None):
    words = ["erinf"] + list(sys.argv[1:] if argv is None else argv)
    return " ".join(words)

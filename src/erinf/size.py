"""erinf size: the LNA from the device table to a written, simulated schematic.

The operating point comes from the device table at the slow corner and 100 C, where gain and noise are
lowest. The bias and the degeneration are solved in ngspice on each stage alone, and the input, interstage and
output networks are T-sections of lines and cap_rfcmim by closed form, realised on the line model and the kit's
RF capacitor model. The six lines are then refined with scipy on the cascade of the stages' swept two-ports.
The design point, the schematic and the benches are written, and the written schematic is simulated at every
corner, also with its ground returns and stub decoupling made worse, before the command ends."""

import contextlib
import dataclasses
import functools
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import (bench, cascade, conn, design, device, drawing, instance_noise, lna_bench, lna_drawing, networks,
               operating_point, output, pool, printout, ring, schematic, sensitivity, stability, stage_model, supply,
               tline, via)
from .errors import ErinfError
from .lna_parts import (BANDGAP_FINGER, GRID_UM, LINE_W_UM, LONGEST_LINE_UM, REFERENCE_W_UM, SHORTEST_LINE_UM,
                    bandgap_devices, bandgap_names, connection, hbt, line, mos, resistor, snap, stage_of)
from .supply import probe_model

ROOT = Path(__file__).resolve().parents[2]
# the device table: npn13G2 at the slow corner and 100 C, made at the request's f
TABLE = ("npn13G2", "slow", 100.0)
# the report folder is replaced whole, so an existing one must hold this file
MARKER = ".erinf-size"

# series DC blocks
DC_BLOCK_UM = 14.0
# every capacitor with RF current is the kit's cap_rfcmim with its model's default feed, the width that
# signoff's extraction reported for the PCell at review
FEED_WIDTH_UM = 2.0
# via stacks to the Metal1 ground at the least pitch of their top cut: the end of an emitter line drops from
# TopMetal2 under the 10 um line, a capacitor's bottom plate from Metal5 beside its feed
LINE_VIA = ("TopMetal2", 5, 5)
PLATE_VIA = ("Metal5", 17, 17)
# each collector stub has its own decoupling, fed from VCC through a few ohms of rppd; 10 ohm held the least
# K at the fast corner at 10.7 against 8.2 with 5 ohm, for 0.12 dB of S21 (the notes on the LNA)
STUB_FEED_OHM = 10.0
STUB_FEED_W_UM = 20.0
# VCC decoupling: a direct cap and a damping branch of SUPPLY_DAMPING_RATIO times its capacitance through an
# rppd, whose value gives the least peak of the supply impedance against the probe's inductance
SUPPLY_CAP_F = 2e-12
SUPPLY_DAMPING_RATIO = 4
SUPPLY_DAMPING_W_UM = 20.0
# the drawn measures for stability, each priced in verify by a run with its resistors shorted and its capacitors
# left out: (shorted, opened)
MEASURES = {
    "cascode-base damping": (("RD1", "RD2"), ()),
    "each stub's own feed": (("RF1", "RF2"), ()),
    "VCC damping branch": (("RDAMP",), ()),
    "the cascode bases' second bypass": ((), ("CH1", "CH2")),
    "the second bypass's rppd": (("RH1", "RH2"), ()),
}
# B1 is least at 1 GHz, where both ports reflect nearly all their power through the DC blocks, so it is run
# again with the blocks' series loss this much higher
DC_BLOCKS = ("CIN", "CIS", "COUT")
LOSS_ERROR = 0.1
# rule Rppd.e: the least SalBlock length
RPPD_LEAST_L_UM = 0.5
# mirror and cascode base, as drawn in lna_stage
FEED = {"w": 0.5, "l": 3.6}
CASCODE_FEED = {"w": 0.5, "l": 2.0}
# the cascode base's rppd in series with CB, by stage: stage 1's is a quarter of stage 2's, because its noise
# reaches the output through the whole gain of stage 1's cascode
DAMPING = {1: {"w": 80.0, "l": 0.5}, 2: {"w": 20.0, "l": 0.5}}
# A second bypass at the cascode base's node, series resonant on its own stack here, through an rppd of its own.
# Above CB's resonance the base's connection and CB's stack make an inductive base, which gave K of -3.2 at
# 110 GHz at the fast corner with 8 pH at every terminal; this cap shorts the base through the 110 to 190 GHz where
# K dipped. Its rppd damps the base's next resonance near 186 GHz, which the margin run found at K 0.36 with 0 ohm,
# 1.6 with 3 ohm and 3.0 with 6 ohm, while 10 ohm let the dip at 124 GHz back (notes on the LNA, section Damping
# that holds).
HIGH_BYPASS_HZ = 140e9
HIGH_DAMPING = {"w": 30.0, "l": 0.5}
# the metal of the element at each lower device's base: TLB1 on TopMetal2, CIS's bottom plate on Metal5
BASE_METAL = {1: "TopMetal2", 2: "Metal5"}
MIRROR_CAP_UM = 20.0
# what one finger carries at typical, 27 C, for the first guess of an output's width
BANDGAP_FINGER_MA = 0.0076
# power: the limit at the fast corner and 100 C, budgeted with the mirrors at 1.21 times their typical current
# (the plan's figure for a reference fed from VCC; the bandgap gives about 1.18), with a tenth kept in hand
POWER_GROWTH = 1.21
POWER_MARGIN = 0.9
# a 1:Nx mirror's reference costs a quarter or more of the stage's current below Nx 4
GAIN_NX_MIN = 4
# the table's VCE for a first pick, the lower device's under the cascode in lna_stage
FIRST_VCE = 0.55
# the table's cascode VCE
CASCODE_VCE = 0.83
DEGENERATION_STEPS = (0.5, 0.75, 1.0, 1.4, 2.0)
BIAS_TOLERANCE = 0.01
# each cascode device's load at f, real once the feed stub tunes out its output capacitance; stage 2's
# is lower, for S22 and because the output T-section can't reach 130 ohm with the kit's least cap_rfcmim
LOAD_OHM = {1: 200.0, 2: 100.0}
# Q1's source: the conjugate of its input moved this share of the way to its noise optimum
NOISE_SHARE = 0.5
# Stage 1's degeneration makes Re(Zin) this share of Zs, and the input network matches the rest. With the
# connections in the view, 0.7 gave S21 of 16.56 dB and NF of 5.36 dB at slow against 15.99 and 5.89 dB at 1.0,
# and 0.6 gave 16.93 and 5.43 dB but left the margin run's least K at 1.04 (notes on the LNA, section Resize).
INPUT_REAL_SHARE = 0.7
# stage 2's degeneration as a share of Zs / (2 pi fT); half of it gave 1.1 dB more S21 at the slow corner
SECOND_DEGENERATION = 0.5
# a T-section's two solutions kept apart: the shunt's conductance at most this share of 1/R_load
T_MARGIN = 0.95


@dataclass
class Request:
    f: float = 60e9
    zs: float = 50.0
    stages: int = 2
    vcc: float = 1.5
    design_dir: Path = ROOT / "design" / "lna"
    device_dir: Path = Path("build/device")
    out: Path = Path("build/size")
    # the networks are matched where gain and noise are least
    match_corner: str = "slow"
    verify_corners: tuple = ("typ", "fast", "slow", "fast_hot")
    workers: int | None = None
    write: bool = True
    # LOW and HIGH in Hz; by default the specification's 57 to 66 GHz as shares of f
    s22_band: tuple | None = None

    @property
    def band(self):
        return lna_bench.s22_band(self.f, self.s22_band)


@dataclass
class Choice:
    nx: int
    jc: float
    ic_ma: float
    ft_ghz: float
    vce: float
    row: dict


@dataclass
class Sizing:
    request: Request
    stage1: Choice | None = None
    stage2: Choice | None = None
    figures: dict = field(default_factory=dict)
    # what the margin run misses of K above 1 and B1 above 0, by corner
    margin_misses: list = field(default_factory=list)

    def say(self, text):
        print(text, flush=True)


def power_limit_mw():
    data = tomllib.loads(bench.LIMITS.read_text())
    for row in data.get("spec", []):
        if row.get("name") == "power":
            return float(row["max"])
    raise ErinfError(f"{bench.LIMITS} has no power row")


# the operating point

def device_table(request):
    """The device table's path and rows, refused unless every row was made at the request's f."""
    hbt, corner, temp_c = TABLE
    folder = Path(request.device_dir)
    path = folder / device.folder_name(hbt, corner, temp_c, request.f) / "table.csv"
    remedy = (f"make it with erinf device --hbt {hbt} --f {request.f / 1e9:.12g}e9 --jc-sweep --corner {corner} "
              f"--out {folder}")
    try:
        rows = operating_point.load_table(path, (*operating_point.COLUMNS, "f_hz"))
    except ErinfError as err:
        raise ErinfError(f"{err}; {remedy}") from None
    made = sorted({row["f_hz"] for row in rows})
    if made != [round(request.f)]:
        raise ErinfError(f"{path} was made at {', '.join(f'{value / 1e9:.12g}' for value in made)} GHz, not at "
                         f"{request.f / 1e9:.12g} GHz; {remedy}")
    return path, rows


def operating_points(sizing):
    request = sizing.request
    path, rows = device_table(request)
    sizing.say(f"device table: {path} (slow corner, 100 C, where gain and noise are budgeted)")

    vce, at_vce = operating_point.nearest_vce(rows, FIRST_VCE)
    jc = operating_point.noise_density(at_vce)
    row, _ = operating_point.pick_nx(at_vce, jc, request.zs)
    cascode = [r for r in rows if r["vce_v"] == operating_point.nearest_vce(rows, CASCODE_VCE)[0]
               and r["nx"] == row["nx"] and math.isclose(r["jc_ma_um2"], row["jc_ma_um2"], rel_tol=0.02)]
    if not cascode:
        raise ErinfError(f"{path}: no row of Nx {row['nx']} at the cascode VCE near {CASCODE_VCE} V")
    vce_real = request.vcc - cascode[0]["vbe_v"]
    sizing.say(f"stage 1: Q1 sits at VCE = VCC - VBE(Q2) = {request.vcc:g} - {cascode[0]['vbe_v']:.3f} = "
               f"{vce_real:.3f} V under the cascode")
    vce, at_vce = operating_point.nearest_vce(rows, vce_real)
    jc = operating_point.noise_density(at_vce)
    row, reason = operating_point.pick_nx(at_vce, jc, request.zs)
    sizing.say(f"stage 1: the table's nearest VCE is {vce:g} V; its least NFmin is at {jc:.3g} mA/um2")
    sizing.say(f"stage 1: {reason}")
    sizing.stage1 = Choice(row["nx"], row["jc_ma_um2"], row["ic_ma"], row["ft_ghz"], vce, row)

    limit = power_limit_mw()
    allowance = limit * POWER_MARGIN / (request.vcc * POWER_GROWTH)
    first = row["ic_ma"] * (1 + 1 / row["nx"])
    left = allowance - first
    sizing.say(f"power: {limit:g} mW at the fast corner and 100 C allows {allowance:.2f} mA at typical "
               f"(x{POWER_GROWTH} growth, {POWER_MARGIN:.0%} of the limit); stage 1 with its reference "
               f"takes {first:.2f} mA, which leaves {left:.2f} mA for stage 2 with its reference")
    fits = [r for r in at_vce if r["nx"] >= GAIN_NX_MIN and r["ic_ma"] * (1 + 1 / r["nx"]) <= left]
    if not fits:
        raise ErinfError(f"no row of Nx {GAIN_NX_MIN} or more fits {left:.2f} mA with its reference")
    row2, reason = operating_point.gain_point(fits, left)
    sizing.say(f"stage 2: Nx {GAIN_NX_MIN} or more, so a 1:Nx mirror's reference costs under a quarter "
               f"of the stage; {reason}")
    sizing.stage2 = Choice(row2["nx"], row2["jc_ma_um2"], row2["ic_ma"], row2["ft_ghz"], vce, row2)


# devices of the LNA

def capacitor(name, side, plus, minus):
    side = snap(side, "capacitor")
    return design.Device("capacitor", name, {"plus": plus, "minus": minus}, {"w": side, "l": side})


def rf_capacitor(name, side, plus, minus):
    side = snap(side, "capacitor")
    return design.Device("rfcmim", name, {"plus": plus, "minus": minus, "bn": "GND"},
                         {"w": side, "l": side, "wfeed": FEED_WIDTH_UM})


def via_array(plan):
    top, columns, rows = plan
    return via.Array(top, columns, rows, round(via.least_pitch(top), 6))


def ground_via(name, plan, node):
    array = via_array(plan)
    via.check(array)
    return design.Device("via", name, {"a": node, "b": "GND"},
                         {"top": array.top, "columns": array.columns, "rows": array.rows, "pitch": array.pitch})


def grounded_capacitor(name, side, plus):
    """A cap_rfcmim from plus to the ground, its bottom plate dropped to Metal1 by a via stack."""
    plate = f"{name}G"
    return [rf_capacitor(name, side, plus, plate), ground_via(f"V{name}", PLATE_VIA, plate)]


def reference_names(instances):
    """The instances of the bias reference among those of a noise run: the bandgap's and the outputs MO1, MO2."""
    wanted = {name.upper() for name in bandgap_names()} | {"MO1", "MO2"}
    found = [name for name in instances if name.upper() in wanted]
    if len(found) != len(wanted):
        raise ErinfError(f"the noise run lacks {', '.join(sorted(wanted - {name.upper() for name in found}))} "
                         "of the bias reference")
    return found


def bandgap_output(index, w):
    """MO1 or MO2: the copy of the bandgap's source into mirror M1 or M2, in fingers of about the core's width."""
    fingers = max(1, round(w / BANDGAP_FINGER["w"]))
    return mos("pmos", f"MO{index}", f"M{index}", "BGG", "VCC", "VCC", w, BANDGAP_FINGER["l"], fingers)


def stage_devices(index, choice, output_w, emitter_um, f):
    """Lower and cascode device with their connections, mirror, cascode base and emitter line of stage 1 (Q1, Q2)
    or 2 (Q3, Q4).

    Each terminal of Q1 to Q4 has a net of its own, named by device and terminal (Q1B), that a connection joins to
    the element it meets; the far end of RD has one too (RD1N), which the bypass's connection joins to CB.
    """
    low, high = 2 * index - 1, 2 * index
    c_low, b_low, e_low = f"C{low}", f"B{low}", f"E{low}"
    collector, cascode_base = f"C{high}", f"VB{high}"
    mirror, reference_base = f"M{index}", f"BR{index}"
    feed_end = "NS1" if index == 1 else b_low
    nx = choice.nx
    bypass = short_side(f)
    plan = conn.plan(nx, BASE_METAL[index], min(DAMPING[index]["w"], bypass))
    high_bypass = short_side(HIGH_BYPASS_HZ)
    lower, upper = f"Q{low}", f"Q{high}"
    return [
        hbt(lower, nx, f"{lower}C", f"{lower}B", f"{lower}E"),
        hbt(upper, nx, f"{upper}C", f"{upper}B", f"{upper}E"),
        hbt(f"QR{index}", 1, mirror, reference_base, "GND"),
        bandgap_output(index, output_w),
        resistor(f"RB{index}", FEED["w"], FEED["l"], mirror, feed_end),
        resistor(f"RBR{index}", FEED["w"], feed_length(nx), mirror, reference_base),
        capacitor(f"CM{index}", MIRROR_CAP_UM, mirror, "GND"),
        resistor(f"RCB{index}", CASCODE_FEED["w"], CASCODE_FEED["l"], "VCC", cascode_base),
        resistor(f"RD{index}", DAMPING[index]["w"], DAMPING[index]["l"], cascode_base, f"RD{index}N"),
        *grounded_capacitor(f"CB{index}", bypass, f"{cascode_base}D"),
        line(f"TLE{index}", emitter_um, e_low, f"{e_low}V"),
        ground_via(f"VE{low}", LINE_VIA, f"{e_low}V"),
        connection(f"K{lower}E", plan["lower_e"], f"{lower}E", e_low),
        connection(f"K{lower}B", plan["lower_b"], f"{lower}B", b_low),
        connection(f"K{lower}C", plan["lower_c"], f"{lower}C", c_low),
        connection(f"K{upper}E", plan["upper_e"], f"{upper}E", c_low),
        connection(f"K{upper}B", plan["upper_b"], f"{upper}B", cascode_base),
        connection(f"K{upper}C", plan["upper_c"], f"{upper}C", collector),
        connection(f"KCB{index}", plan["bypass"], f"RD{index}N", f"{cascode_base}D"),
        resistor(f"RH{index}", HIGH_DAMPING["w"], HIGH_DAMPING["l"], cascode_base, f"RH{index}N"),
        *grounded_capacitor(f"CH{index}", high_bypass, f"{cascode_base}H"),
        connection(f"KCH{index}", conn.bypass(high_bypass), f"RH{index}N", f"{cascode_base}H"),
    ]


# rppd

_RPPD = {}


def rppd_line(corner, w_um, out=Path("build/size")):
    """Resistance of an rppd of width w against its length: ohm per um and ohm at zero length."""
    key = (corner["res"], w_um)
    if key not in _RPPD:
        lengths = (5.0, 50.0)
        text = ["rppd against length", bench.header(corner).rstrip("\n")]
        for k, length in enumerate(lengths):
            text.append(f"V{k} n{k} 0 1")
            text.append(f"XR{k} n{k} 0 0 rppd w={w_um:g}e-6 l={length:g}e-6 m=1 b=0")
        text += [".control", "op"] + [_echo_ohm(k) for k in range(len(lengths))] + [".endc", ".end"]
        folder = Path(out) / "rppd" / f"{corner['res']}_w{w_um:g}"
        values = bench.run("\n".join(text) + "\n", folder, tuple(f"r{k}" for k in range(len(lengths))))
        slope = (values["r1"] - values["r0"]) / (lengths[1] - lengths[0])
        _RPPD[key] = (slope, values["r0"] - slope * lengths[0])
    return _RPPD[key]


def _echo_ohm(k):
    return f"let value = -1 / i(v{k})\necho \"r{k} = $&value\""


def feed_length(nx, corner=None):
    """RBR = Nx times RB, so both base-current drops cancel at a 1:Nx mirror."""
    corner = corner or bench.corners()["typ"]
    slope, offset = rppd_line(corner, FEED["w"])
    ohms = nx * (slope * FEED["l"] + offset)
    return (ohms - offset) / slope


# the stages alone

def solve_bias(sizing, index, choice, corner, emitter_um):
    """MO1 or MO2's width for the chosen collector current at the typical corner, by secant on ngspice's .op, with
    the stage alone on the bandgap.

    Returns the width and a line to print once the pool of runs is done.
    """
    request = sizing.request
    target = choice.ic_ma
    reference_ma = target / choice.nx
    guesses = [snap(BANDGAP_FINGER["w"] * reference_ma / BANDGAP_FINGER_MA, "mos")]
    guesses.append(snap(guesses[0] * 1.1, "mos"))
    currents = []
    folder = Path(request.out) / f"bias{index}"
    for attempt in range(6):
        width = guesses[attempt]
        devices = stage_devices(index, choice, width, emitter_um, request.f) + bandgap_devices()
        two_port = stage_model.simulate(stage_of(devices, index), corner, request.f,
                                        folder / f"try{attempt}", request.vcc)
        current = two_port.bias["ic_lower_ma"]
        currents.append(current)
        if abs(current / target - 1) <= BIAS_TOLERANCE:
            output = bandgap_output(index, width)
            return width, (f"stage {index}: MO{index} of {output.size['ng']} fingers, {width:g} / "
                           f"{output.size['l']:g} um, gives IC of {current:.3f} mA for {target:.3f} mA at typical "
                           f"(reference {two_port.bias['ic_reference_ma']:.3f} mA, 1:{choice.nx})")
        if attempt >= 1:
            # current goes as the width
            a, b = guesses[attempt - 1], guesses[attempt]
            ia, ib = currents[attempt - 1], currents[attempt]
            if ia == ib:
                raise ErinfError(f"stage {index}: MO{index}'s width does not move the collector current")
            step = b + (target - ib) * (b - a) / (ib - ia)
            guesses.append(snap(step if step > 0 else b / 2, "mos"))
    raise ErinfError(f"stage {index}: MO{index} did not reach {target:.3f} mA within 1% in 6 runs "
                     f"(last {currents[-1]:.3f} mA)")


def emitter_start(request, choice, share=1.0):
    """The line that with its via stack to ground makes L_E = share x Zs / (2 pi fT)."""
    figures = tline.figures(LINE_W_UM * 1e-6, request.f)
    henry = share * request.zs / (2 * math.pi * choice.ft_ghz * 1e9) - via.inductance(via_array(LINE_VIA))
    return snap(henry / ((figures.l + figures.l_int) * 1e-6), "line")


def solve_degeneration(sizing, choice, output_w, corner):
    """TLE1 from L_E = Zs / (2 pi fT), then set so that Re(Zin) of stage 1 is INPUT_REAL_SHARE of Zs at f."""
    request = sizing.request
    figures = tline.figures(LINE_W_UM * 1e-6, request.f)
    henry_per_um = (figures.l + figures.l_int) * 1e-6
    start = request.zs / (2 * math.pi * choice.ft_ghz * 1e9)
    stack = via.inductance(via_array(LINE_VIA))
    length0 = emitter_start(request, choice)
    sizing.say(f"degeneration: L_E = Zs / (2 pi fT) = {request.zs:g} / (2 pi x {choice.ft_ghz:.0f} GHz) = "
               f"{start * 1e12:.1f} pH, of which the via stack to ground gives {stack * 1e12:.2f} pH and a "
               f"{LINE_W_UM:g} um line of {length0:.0f} um the rest ({henry_per_um * 1e15:.0f} pH/mm)")
    folder = Path(request.out) / "degeneration"

    def run(step):
        length = snap(length0 * step, "line")
        devices = stage_devices(1, choice, output_w, length, request.f) + bandgap_devices()
        model = stage_model.simulate(stage_of(devices, 1), corner, request.f, folder / f"l{length:g}",
                                     request.vcc)
        return length, model.z_in(50.0).real

    points = pool.run_all(DEGENERATION_STEPS, run, request.workers, label="degeneration")
    lengths = np.array([p[0] for p in points])
    resistances = np.array([p[1] for p in points])
    if not np.all(np.diff(resistances) > 0):
        raise ErinfError(f"Re(Zin) of stage 1 does not rise with the emitter line: "
                         f"{', '.join(f'{r:.1f}' for r in resistances)} ohm")
    target = INPUT_REAL_SHARE * request.zs
    if not resistances[0] <= target <= resistances[-1]:
        raise ErinfError(f"Re(Zin) of stage 1 spans {resistances[0]:.1f} to {resistances[-1]:.1f} ohm "
                         f"for TLE1 of {lengths[0]:g} to {lengths[-1]:g} um, which misses {target:g} ohm")
    length = snap(float(np.interp(target, resistances, lengths)), "line")
    final, real = run(length / length0)
    sizing.say(f"degeneration: Re(Zin) of stage 1 is {', '.join(f'{r:.1f}' for r in resistances)} ohm "
               f"at {', '.join(f'{l:g}' for l in lengths)} um; TLE1 of {final:g} um gives {real:.1f} ohm")
    return final


# networks

@dataclass
class Network:
    """A T-section from its source side: a series DC block, a shunt stub ended by a cap to ground, a series line.

    The DC block's bottom plate (MINUS) faces the source when reversed is set, its top plate otherwise.
    """

    name: str
    x1_cap: str
    stub: str
    stub_cap: str
    series_line: str
    reversed: bool = False
    x1_cap_um: float = DC_BLOCK_UM
    stub_cap_um: float = 0.0
    stub_um: float = 0.0
    series_um: float = 0.0
    section: object = None


def plate_via_impedance(f, temp_c=tline.TNOM_C):
    resistance, inductance = via.impedance(via_array(PLATE_VIA), temp_c)
    return resistance + 2j * math.pi * f * inductance


@functools.lru_cache(maxsize=None)
def short_side(f):
    """Side of the cap_rfcmim that, on its via stack, is series resonant at f: the RF short of the LNA.

    Above its resonance a larger cap is an inductor, which at a cascode base makes negative resistance, so
    every capacitor that must short f to ground is sized at resonance, on the typical corner's plate.
    """
    least, greatest = networks.cmim_range()

    def reactance(side):
        return networks.rfcmim_shunt_impedance(side, side, FEED_WIDTH_UM, f, "typ", plate_via_impedance(f)).imag

    if not reactance(least) < 0 < reactance(greatest):
        raise ErinfError(f"no cap_rfcmim of {least:g} to {greatest:g} um is series resonant at {f / 1e9:g} GHz")
    low, high = least, greatest
    for _ in range(60):
        middle = (low + high) / 2
        if reactance(middle) < 0:
            low = middle
        else:
            high = middle
    return snap(low, "capacitor")


def block_abcd(net, f, corner):
    abcd = networks.rfcmim_abcd(net.x1_cap_um, net.x1_cap_um, FEED_WIDTH_UM, f, corner["cap"])
    return networks.reverse(abcd) if net.reversed else abcd


def block_reactance(side_um, f, corner):
    """The DC block's series reactance, its substrate branch left out, for the closed form."""
    return networks.rfcmim_series_impedance(side_um, side_um, FEED_WIDTH_UM, f, corner["cap"]).imag


def stub_end(net, f, corner, temp_c):
    return networks.rfcmim_shunt_impedance(net.stub_cap_um, net.stub_cap_um, FEED_WIDTH_UM, f, corner["cap"],
                                           plate_via_impedance(f, temp_c))


def network_abcd(net, f, corner, temp_c):
    stub = networks.line(LINE_W_UM, net.stub_um, f, temp_c)
    z_stub = networks.impedance_through(stub, stub_end(net, f, corner, temp_c))
    return (block_abcd(net, f, corner) @ networks.shunt(1 / z_stub)
            @ networks.line(LINE_W_UM, net.series_um, f, temp_c))


def back_impedance(abcd, z_source):
    """Impedance at the load side of a two-port whose source side ends in z_source."""
    a, b, c, d = abcd[0, 0], abcd[0, 1], abcd[1, 0], abcd[1, 1]
    return (d * z_source + b) / (c * z_source + a)


def dc_block(net, z_source, z_load, f, corner):
    """The DC block's side: DC_BLOCK_UM, or the smaller cap that still lets the T-section reach its load.

    After x1 the source's conductance Rs / (Rs^2 + (Xs + x1)^2) must be at most 1/R_load, so x1 needs
    a reactance of at least sqrt(Rs / g - Rs^2) beyond -Xs, on the capacitive side.
    """
    x1 = block_reactance(DC_BLOCK_UM, f, corner)
    ceiling = T_MARGIN / z_load.real
    after = 1 / (z_source + 1j * x1)
    if after.real <= ceiling:
        return DC_BLOCK_UM
    rs, xs = z_source.real, z_source.imag
    x1 = -xs - math.sqrt(max(rs / ceiling - rs * rs, 0.0))
    if x1 >= 0:
        raise ErinfError(f"{net.name}: the T-section needs x1 of {x1:.1f} ohm, which no cap gives")
    least, _ = networks.cmim_range()
    side = DC_BLOCK_UM
    # the side whose series reactance meets x1, by bisection between the kit's least side and DC_BLOCK_UM
    low, high = least, DC_BLOCK_UM
    if block_reactance(low, f, corner) > x1:
        raise ErinfError(f"{net.name}: the T-section needs x1 of {x1:.1f} ohm, beyond the kit's least "
                         f"cap_rfcmim of {least:g} um")
    for _ in range(60):
        side = (low + high) / 2
        if block_reactance(side, f, corner) <= x1:
            low = side
        else:
            high = side
    return math.floor(low / GRID_UM["capacitor"]) * GRID_UM["capacitor"]


def realise(net, z_source, z_load, f, corner, temp_c):
    """Closed-form T-section, then the stub and series line set on the line model to meet it exactly."""
    net.x1_cap_um = round(dc_block(net, z_source, z_load, f, corner), 6)
    x1 = block_reactance(net.x1_cap_um, f, corner)
    sections = networks.t_section(z_source, z_load, x1)
    options = []
    for section in sections:
        try:
            stub = stub_start(net, section.b, f, corner, temp_c)
            series = networks.series_line_length(section.x2, LINE_W_UM, f, temp_c)
        except ErinfError:
            continue
        options.append((stub + series, stub, series, section))
    if not options:
        found = ", ".join(f"b {s.b * 1e3:.1f} mS and x2 {s.x2:.1f} ohm" for s in sections)
        raise ErinfError(f"{net.name}: no T-section ({found}) can be drawn as a stub and a series line")
    _, stub, series, section = min(options, key=lambda option: option[0])
    target = z_load.conjugate()

    def residual(lengths):
        net.stub_um, net.series_um = lengths
        z = back_impedance(network_abcd(net, f, corner, temp_c), z_source)
        return [(z - target).real / 50, (z - target).imag / 50]

    # a closed form past the drawable lengths starts the fit at the nearest one
    start = np.clip([stub, series], SHORTEST_LINE_UM, LONGEST_LINE_UM)
    fit = least_squares(residual, start, bounds=([SHORTEST_LINE_UM] * 2, [LONGEST_LINE_UM] * 2),
                        xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=200)
    if max(abs(value) for value in fit.fun) > 0.01:
        raise ErinfError(f"{net.name}: the drawn T-section misses conj(Zload) = {_z(target)} "
                         f"by {50 * max(abs(v) for v in fit.fun):.1f} ohm")
    net.stub_um, net.series_um = (snap(value, "line") for value in fit.x)
    net.section = section
    return section


def stub_start(net, b, f, corner, temp_c):
    """The stub's length in closed form: the line that, ended in its cap's impedance, gives susceptance b.

    The cap to ground is above its series resonance at f, so it ends the stub in a small inductance; the stub
    is the part of a shorted stub that is left once that inductance's length of line is taken off.
    """
    length = networks.stub_length(b, LINE_W_UM, f, temp_c)
    z0, beta = networks.lossless(LINE_W_UM, f, temp_c)
    end = stub_end(net, f, corner, temp_c)
    taken = math.atan2(end.imag, z0) / beta * 1e6
    return max(length - taken, SHORTEST_LINE_UM)


def pad_impedance(request):
    return 1 / (1 / request.zs + 2j * math.pi * request.f * lna_bench.PAD_FF * 1e-15)


def cascode_load(model, z_source, index):
    """LOAD_OHM of the stage in parallel with the inverse of the cascode's output susceptance."""
    y_out = 1 / model.z_out(z_source)
    return 1 / complex(1 / LOAD_OHM[index], -y_out.imag)


def match(sizing, corner, stage1, stage2):
    """The three networks on the stages' two-ports, iterated so each sees the others' terminations.

    The input network matches the pad to Q1's input. The interstage and output networks give each
    cascode device LOAD_OHM with its output capacitance tuned out, because the cascode's own output
    resistance is kilohms and a conjugate match to it would be narrow and leave the stage unstable.
    """
    request = sizing.request
    f, temp_c = request.f, float(corner["temp"])
    z_pad = pad_impedance(request)
    side = short_side(f)
    entry = Network("input", x1_cap="CIN", stub="TLS1", stub_cap="CS1", series_line="TLB1", reversed=True,
                    stub_cap_um=side)
    between = Network("interstage", x1_cap="CIS", stub="TLC1", stub_cap="CDEC1", series_line="TLD1", reversed=True,
                      stub_cap_um=side)
    exit_ = Network("output", x1_cap="COUT", stub="TLC2", stub_cap="CDEC2", series_line="TLD2", reversed=True,
                    stub_cap_um=side)
    z_source1, z_source2 = complex(request.zs), complex(request.zs)
    for _ in range(4):
        load2 = cascode_load(stage2, z_source2, 2)
        realise(exit_, z_pad, load2.conjugate(), f, corner, temp_c)
        z_in3 = stage2.z_in(back_impedance(network_abcd(exit_, f, corner, temp_c), z_pad))
        load1 = cascode_load(stage1, z_source1, 1)
        realise(between, z_in3, load1.conjugate(), f, corner, temp_c)
        z_in1 = stage1.z_in(back_impedance(network_abcd(between, f, corner, temp_c), z_in3))
        source1 = z_in1.conjugate() + NOISE_SHARE * (stage1.zopt - z_in1.conjugate())
        realise(entry, z_pad, source1.conjugate(), f, corner, temp_c)
        z_source1 = back_impedance(network_abcd(entry, f, corner, temp_c), z_pad)
        z_source2 = networks.impedance_through(network_abcd(between, f, corner, temp_c), stage1.z_out(z_source1))
    for index, model, load in ((1, stage1, load1), (2, stage2, load2)):
        sizing.say(f"stage {index}: its cascode's load {_z(load)} ({LOAD_OHM[index]:g} ohm once tuned) gives "
                   f"{10 * math.log10(model.power_gain(load)):.1f} dB of power gain on the two-port against "
                   f"{10 * math.log10(model.power_gain(complex(50))):.1f} dB into 50 ohm, with |Gamma_in| "
                   f"{model.input_reflection(load):.2f} against {model.input_reflection(complex(50)):.2f}")
    for net in (entry, between, exit_):
        resonance = networks.rfcmim_resonance_hz(net.stub_cap_um, net.stub_cap_um, FEED_WIDTH_UM, corner["cap"])
        end = stub_end(net, f, corner, temp_c)
        sizing.say(f"{net.name}: {net.stub_cap} of {net.stub_cap_um:g} um resonates at {resonance / 1e9:.1f} GHz "
                   f"with its feed and plate, so with its via stack it ends {net.stub} in {_z(end)} at "
                   f"{f / 1e9:g} GHz")
    rows = ((entry, z_pad, f"Q1's source ({NOISE_SHARE:g} of the way from its input's conjugate "
                           f"{_z(z_in1.conjugate())} to its Zopt {_z(stage1.zopt)})", source1),
            (between, z_in3, "Q2's load", load1), (exit_, z_pad, "Q4's load", load2))
    for net, source, what, presented in rows:
        section = net.section
        sizing.say(f"{net.name}: from {_z(source)} to {what} {_z(presented)}; closed form x1 {section.x1:.1f} "
                   f"ohm ({net.x1_cap} {net.x1_cap_um:g} um), b {section.b * 1e3:.2f} mS, x2 {section.x2:.1f} ohm; "
                   f"drawn as stub {net.stub} {net.stub_um:g} um to {net.stub_cap} and line {net.series_line} "
                   f"{net.series_um:g} um")
    return entry, between, exit_


def _z(z):
    return f"{z.real:.1f} {'+' if z.imag >= 0 else '-'} j{abs(z.imag):.1f} ohm"


# the LNA

PORTS = ["RFIN", "RFOUT", "VCC", "GND"]
DIRECTIONS = lna_drawing.DIRECTIONS["lna"]


def stub_feed_length(corner=None):
    """Length of the rppd of STUB_FEED_W_UM that gives STUB_FEED_OHM."""
    return rppd_length(STUB_FEED_OHM, STUB_FEED_W_UM, corner)


def damping_resistance(inductance, capacitance, ratio):
    """The rppd of a damping branch (ratio x capacitance) across capacitance fed through inductance, chosen
    for the least peak of the impedance at the capacitor: R0 sqrt((2 + n)(4 + 3n) / (2 n^2 (4 + n))),
    R0 = sqrt(L / C), the optimum of parallel R-C damping in Erickson and Maksimovic's Fundamentals of Power
    Electronics (input filter design)."""
    if not (inductance > 0 and capacitance > 0 and ratio > 0):
        raise ErinfError(f"no damping for L {inductance:g} H, C {capacitance:g} F and ratio {ratio:g}")
    n = ratio
    return math.sqrt(inductance / capacitance) * math.sqrt((2 + n) * (4 + 3 * n) / (2 * n * n * (4 + n)))


def damping_peak(inductance, capacitance, ratio):
    """The peak impedance that damping_resistance gives, R0 sqrt(2 (2 + n)) / n."""
    return math.sqrt(inductance / capacitance) * math.sqrt(2 * (2 + ratio)) / ratio


def rppd_length(ohms, w_um, corner=None):
    corner = corner or bench.corners()["typ"]
    slope, offset = rppd_line(corner, w_um)
    length = snap((ohms - offset) / slope, "resistor")
    if length < RPPD_LEAST_L_UM:
        raise ErinfError(f"{ohms:g} ohm needs an rppd of {w_um:g} x {length:g} um, under the least length of "
                         f"{RPPD_LEAST_L_UM:g} um (rule Rppd.e)")
    return length


def supply_devices():
    """The direct VCC decoupling CVCC and its damping branch RDAMP and CDAMP, each cap on its via stack."""
    inductance, _ = probe_model()
    direct = networks.cmim_side(SUPPLY_CAP_F)
    damping = networks.cmim_side(SUPPLY_CAP_F * SUPPLY_DAMPING_RATIO)
    ohms = damping_resistance(inductance, SUPPLY_CAP_F, SUPPLY_DAMPING_RATIO)
    return [
        *grounded_capacitor("CVCC", direct, "VCC"),
        resistor("RDAMP", SUPPLY_DAMPING_W_UM, rppd_length(ohms, SUPPLY_DAMPING_W_UM), "VCC", "VDAMP"),
        *grounded_capacitor("CDAMP", damping, "VDAMP"),
    ]


def lna_devices(stage1, stage2, entry, between, exit_):
    feed = stub_feed_length()
    devices = list(stage1) + list(stage2) + bandgap_devices()
    devices += [
        rf_capacitor("CIN", entry.x1_cap_um, "N1", "RFIN"),
        line("TLS1", entry.stub_um, "N1", "NS1"),
        *grounded_capacitor("CS1", entry.stub_cap_um, "NS1"),
        line("TLB1", entry.series_um, "N1", "B1"),
        line("TLD1", between.series_um, "C2", "N2"),
        line("TLC1", between.stub_um, "N2", "VD1"),
        *grounded_capacitor("CDEC1", between.stub_cap_um, "VD1"),
        resistor("RF1", STUB_FEED_W_UM, feed, "VCC", "VD1"),
        rf_capacitor("CIS", between.x1_cap_um, "N2", "B3"),
        line("TLD2", exit_.series_um, "C4", "N3"),
        line("TLC2", exit_.stub_um, "N3", "VD2"),
        *grounded_capacitor("CDEC2", exit_.stub_cap_um, "VD2"),
        resistor("RF2", STUB_FEED_W_UM, feed, "VCC", "VD2"),
        rf_capacitor("COUT", exit_.x1_cap_um, "N3", "RFOUT"),
        *supply_devices(),
    ]
    return devices


def toml_text(devices, sizing, command):
    """The design point in the form design.load reads, with the operating point in comments."""
    request = sizing.request
    one, two = sizing.stage1, sizing.stage2
    parts = [
        f"# written by {command}",
        'cell = "lna"',
        f"ports = [{', '.join(f'{chr(34)}{port}{chr(34)}' for port in PORTS)}]",
        f"# f = {request.f / 1e9:g} GHz, Zs = {request.zs:g} ohm, VCC = {request.vcc:g} V",
        f"# stage 1: Nx {one.nx} at {one.jc:.3g} mA/um2, IC {one.ic_ma:.3f} mA (least NFmin, Rs,opt nearest Zs)",
        f"# stage 2: Nx {two.nx} at {two.jc:.3g} mA/um2, IC {two.ic_ma:.3f} mA (gain inside the power budget)",
    ]
    headings = {
        "hbt": "# npn13G2: nx emitters of 0.07 x 0.90 um each",
        "resistor": "# rppd, w and l in um",
        "capacitor": "# cap_cmim where no RF current flows, w and l in um; plus is the top plate",
        "rfcmim": "# cap_rfcmim, w, l and feed width in um; plus is the top plate, bn the substrate ring",
        "line": "# TopMetal2 lines over the Metal1 ground, width and centreline length in um",
        "via": "# via stacks down to the Metal1 ground: columns x rows of the top metal's cut at a pitch in um",
        "conn": ("# each terminal's connection, a the device's side: a via stack from bottom up to top (columns x rows "
                 "of top's cut at a pitch in um,\n# all 0 where bottom is top) and a run of metal, w x length in um"),
        "pmos": "# sg13_lv_pmos of the bias reference: total width, length in um and fingers",
        "nmos": "# sg13_lv_nmos of the bias reference: total width, length in um and fingers",
        "hvpmos": "# sg13_hv_pmos (3.3 V oxide) of the bias reference: total width, length in um and fingers",
    }
    for kind in headings:
        parts += ["", headings[kind]]
        for device in [d for d in devices if d.kind == kind]:
            parts.append(f"[{kind}.{device.name}]")
            for key, value in device.size.items():
                parts.append(f"{key} = {_toml_value(value)}")
            if kind == "line":
                parts.append(f"meander = {'true' if device.extra['meander'] else 'false'}")
            nodes = ", ".join(f'{key} = "{value}"' for key, value in device.nodes.items())
            parts.append(f"nodes = {{ {nodes} }}")
    return "\n".join(parts) + "\n"


def _toml_value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, int):
        return str(value)
    return f"{value:g}"


def sp_bench(command):
    return "\n".join([
        f"lna S-parameters, noise and stability between 50 ohm ports, written by {command}",
        *lna_bench.pads(),
        *lna_bench.SUPPLIED,
        "V1 rfin 0 dc 0 ac 1 portnum 1 z0 50",
        "V2 rfout 0 dc 0 ac 0 portnum 2 z0 50",
        ".control",
        "* sweeps",
        ".endc",
        ".end",
    ]) + "\n"


def _node(net):
    if net in PORTS:
        return net.lower()
    return f"xdut.{net.lower()}"


def dc_bench(command, devices):
    lines = [
        f"lna DC operating point, written by {command}",
        *lna_bench.SUPPLIED,
        "Rin rfin 0 50",
        "Rout rfout 0 50",
        ".control",
        "op",
        "let value = -i(vsup) * v(supply) * 1e3",
        'echo "power_mw = $&value"',
    ]
    for device in devices:
        if device.kind != "hbt":
            continue
        name = device.name.lower()
        lines.append(f"let value = @q.xdut.x{name}.qnpn13g2[ic] * 1e3")
        lines.append(f'echo "ic_{name}_ma = $&value"')
        emitter = device.nodes["e"]
        drop = "" if emitter == "GND" else f" - v({_node(emitter)})"
        lines.append(f"let value = v({_node(device.nodes['c'])}){drop}")
        lines.append(f'echo "vce_{name} = $&value"')
    outputs = [device.name.lower() for device in devices if device.kind == "pmos" and device.name.startswith("MO")]
    for name in outputs:
        lines.append(f"let value = @n.xdut.x{name}.nsg13_lv_pmos[ids] * 1e3")
        lines.append(f'echo "iref_{name}_ma = $&value"')
    # the references, the bandgap and the cascode bases: the supply's current less the cascode collectors'
    uppers = {f"Q{2 * index}" for index in (1, 2)}
    cascodes = [device.name.lower() for device in devices if device.kind == "hbt" and device.name in uppers]
    if cascodes:
        collectors = " + ".join(f"@q.xdut.x{name}.qnpn13g2[ic]" for name in cascodes)
        lines.append(f"let value = (-i(vsup) - ({collectors})) * 1e3")
        lines.append('echo "bias_ma = $&value"')
    lines += ["* sweeps", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def recorded_command(request):
    """The command as typed, less the options that only say where files go or how many runs share the cores."""
    words = f"erinf size --f {request.f / 1e9:g}e9 --zs {request.zs:g} --stages {request.stages}"
    if request.vcc != Request.vcc:
        words += f" --vcc {request.vcc:g}"
    if request.match_corner != Request.match_corner:
        words += f" --match-corner {request.match_corner}"
    if request.band != lna_bench.s22_band(request.f):
        low, high, _ = request.band
        words += f" --s22-band {low / 1e9:.12g}e9:{high / 1e9:.12g}e9"
    return words


def own_header(corner, vdd):
    return bench.header(corner) + f".param vdd={vdd:g}\n"


def check(request):
    if request.stages != 2:
        raise ErinfError(f"--stages {request.stages}: erinf sizes the two-stage cascode LNA only")
    if not 1e9 <= request.f <= 110e9:
        raise ErinfError(f"frequency {request.f:g} Hz is outside 1 to 110 GHz, where the lines are fitted")
    # an S22 band outside the lines' fit stops here
    lna_bench.s22_band(request.f, request.s22_band)
    if not request.zs > 0:
        raise ErinfError(f"source impedance {request.zs:g} ohm is not positive")
    if not request.vcc > 0:
        raise ErinfError(f"supply {request.vcc:g} V is not positive")
    known = bench.corners()
    for name in (request.match_corner, *request.verify_corners, "typ", "fast", "fast_hot"):
        if name not in known:
            raise ErinfError(f"unknown corner {name}; known: {', '.join(sorted(known))}")
    out = Path(request.out)
    if out.is_dir() and any(out.iterdir()) and not (out / MARKER).is_file():
        raise ErinfError(f"{out} exists and is not the report folder of an earlier erinf size; remove it or "
                         f"give another --out")
    return known


def run(request):
    """Size the LNA and simulate the written design in the report folder's staging folder, then move the design
    and the report folder into place."""
    known = check(request)
    out = Path(request.out)
    with output.folder(out) as stage:
        (stage / MARKER).write_text(f"written by {recorded_command(request)}\n")
        sizing, files = sized(dataclasses.replace(request, out=stage), known)
        written = place(files, stage / "lna", Path(request.design_dir), out, stage) if request.write else []
    for path in written:
        sizing.say(f"wrote {path}")
    # A margin miss does not stop the command, because it is mended by damping or resizing the design, which is not
    # done here. It is printed last and on stderr, where a long run's output can't bury it.
    if sizing.margin_misses:
        print(f"erinf size: {margin_words(sizing.margin_misses)}", file=sys.stderr, flush=True)
    sizing.request = request
    return sizing


def place(files, staged, design_dir, out, stage):
    """Copy the staged design into the design folder, or into the report's staging folder when it lies inside
    the report folder, and return where each file will be."""
    # The design folder also holds what size does not write (lna_stage's schematic and benches, the probe), so
    # it can't be replaced whole; each file is moved into it once every one is written.
    try:
        inside = design_dir.resolve().relative_to(out.resolve())
    except ValueError:
        inside = None
    with output.files(design_dir, "lna") if inside is None else contextlib.nullcontext(stage / inside) as target:
        for path in files:
            copy = target / path.relative_to(staged)
            copy.parent.mkdir(parents=True, exist_ok=True)
            copy.write_bytes(path.read_bytes())
    return [design_dir / path.relative_to(staged) for path in files]


def sized(request, known):
    """Size the LNA, write it into the report folder and simulate it there; the sizing and the files written."""
    sizing = Sizing(request)
    out = Path(request.out)
    typical = dict(known["typ"])
    match_corner = dict(known[request.match_corner])
    command = recorded_command(request)

    operating_points(sizing)
    one, two = sizing.stage1, sizing.stage2
    start_um = emitter_start(request, one)
    emitter2 = emitter_start(request, two, SECOND_DEGENERATION)
    sizing.say(f"degeneration: stage 2 takes {SECOND_DEGENERATION:g} of L_E = Zs / (2 pi fT) with fT "
               f"{two.ft_ghz:.0f} GHz, TLE2 of {emitter2:g} um with its via stack: its input need not be "
               f"{request.zs:g} ohm, and a lower Re(Zin) gives it more gain")

    # once, before the pool: every stage reads the same rppd runs
    rppd_line(typical, REFERENCE_W_UM, out)
    rppd_line(typical, FEED["w"], out)

    def bias(index):
        choice, emitter = (one, start_um) if index == 1 else (two, emitter2)
        return solve_bias(sizing, index, choice, typical, emitter)

    (reference1, said1), (reference2, said2) = pool.run_all((1, 2), bias, request.workers, label="bias")
    sizing.say(said1)
    sizing.say(said2)
    emitter1 = solve_degeneration(sizing, one, reference1, match_corner)
    stage1 = stage_devices(1, one, reference1, emitter1, request.f)
    stage2 = stage_devices(2, two, reference2, emitter2, request.f)
    sizing.say("connections of the transistors' terminals, as planned (R at 27 C, C split half to each end):")
    head, rows = conn.table([(device.name, device.nodes["a"], device.nodes["b"], schematic.connection(device))
                             for device in stage1 + stage2 if device.kind == "conn"])
    for row in printout.aligned(head, rows):
        sizing.say(f"  {row}")

    def characterise(index):
        devices = (stage1 if index == 1 else stage2) + bandgap_devices()
        return stage_model.simulate(stage_of(devices, index), match_corner, request.f,
                                    out / f"stage{index}", request.vcc)

    model1, model2 = pool.run_all((1, 2), characterise, request.workers, label="stages")
    for index, model in ((1, model1), (2, model2)):
        k = stability.rollet_k(model.s[np.newaxis])[0]
        sizing.say(f"stage {index} at {request.match_corner}: S21 {20 * math.log10(abs(model.s[1, 0])):.2f} dB, "
                   f"K {k:.2f}, NFmin {model.nfmin_db:.2f} dB at {model.temp_c:g} C, Zopt {_z(model.zopt)}, "
                   f"IC {model.bias['ic_lower_ma']:.3f} mA")
    entry, between, exit_ = match(sizing, match_corner, model1, model2)
    devices = lna_devices(stage1, stage2, entry, between, exit_)
    devices, refinement = refine(sizing, devices)

    staged = out / "lna"
    files = write_design(staged, devices, sizing, command)
    views = schematic.netlist("lna", staged, out / "netlist", command)
    views = lna_bench.Views(*(Path(path) for path in (views[1], views[2], views[0], views[3])))
    verify(sizing, views, staged, known)
    sizing.say("the written schematic on the cascade and in ngspice:")
    columns = []
    for name in request.verify_corners:
        columns += [(f"{name} cascade", refinement.figures_after[name]),
                    (f"{name} ngspice", sizing.figures[("sp", name)])]
    for row in cascade.side_by_side(columns):
        sizing.say(row)
    return sizing, files


def refine(sizing, devices):
    """The six lines refined on the cascade of the stages' swept two-ports at the goal's corners."""
    request = sizing.request
    names = tuple(dict.fromkeys((*cascade.GOAL, *request.verify_corners)))
    measured = cascade.characterise(devices, names, Path(request.out) / "cascade", request.f, request.vcc,
                                    request.workers, request.band)
    lengths, report = cascade.refine(devices, measured, request.f, band=request.band)
    moved = ", ".join(f"{name} {report.before[name]:g} to {report.after[name]:g} um" for name in cascade.LINES)
    sizing.say(f"refinement: {report.evaluations} of at most {report.bound} evaluations on {report.grid_points} "
               f"points, score {report.score_before:.3f} to {report.score_after:.3f}: {moved}")
    return cascade.with_lengths(devices, lengths), report


def write_design(folder, devices, sizing, command):
    folder = Path(folder)
    (folder / "benches").mkdir(parents=True, exist_ok=True)
    for name in drawing.OWN_SYMBOLS:
        symbol = Path(sizing.request.design_dir) / name
        if not symbol.is_file():
            symbol = ROOT / "design" / "lna" / name
        (folder / name).write_bytes(symbol.read_bytes())
    point_path = folder / "lna.toml"
    point_path.write_text(toml_text(devices, sizing, command))
    point = design.load(point_path)
    drawing.write(lna_drawing.lna(point, folder), folder / "lna.sch", command, notes=lna_drawing.NOTES["lna"],
                  directions=DIRECTIONS)
    benches = {
        "lna_sp.sp": sp_bench(command),
        "lna_dc.sp": dc_bench(command, devices),
        "lna_supply.sp": supply.bench_text(command),
        "lna_noise.sp": instance_noise.bench_text(command),
        "lna_ring.sp": ring.bench_text(command),
    }
    for name, text in benches.items():
        (folder / "benches" / name).write_text(text)
    return [point_path, folder / "lna.sch", *(folder / "benches" / name for name in benches)]


def margin_words(misses):
    return (f"the margin run misses K above 1 and B1 above 0 from 1 to {stability.F_HIGH / 1e9:g} GHz at "
            + "; ".join(misses))


def margin_misses(doubled, high):
    """What the doubled copy's sp and sp_high figures miss of K above 1 and B1 above 0 from 1 GHz to the top."""
    least = {}
    for name, below, above in (("K", "k_min", "k_high_min"), ("B1", "b1_min", "b1_high_min")):
        least[name] = min((doubled[below], doubled[f"{below}_ghz"] * 1e9), (high[above], high[f"{above}_ghz"] * 1e9))
    return stability.misses(least)


def verify(sizing, views, staged, known):
    """The written schematic in ngspice at every verify corner: sp as drawn, sp and sp_high with the ground returns
    and the stub decoupling's inductance doubled, the supply resonance, and dc at typical and the fast, hot corner;
    noise by instance at the match corner and typical. The doubled copy is held to K above 1 and B1 above 0 from
    1 GHz to the top of sp_high at every corner, and what it misses is recorded and printed."""
    request = sizing.request
    out = Path(request.out) / "verify"
    corners = request.verify_corners
    jobs = ([("sp", name) for name in corners] + [("doubled", name) for name in corners]
            + [("doubled_high", name) for name in corners]
            + [("supply", name) for name in corners] + [("loss", name) for name in corners]
            + [("dc", "typ"), ("dc", "fast_hot")]
            + [("noise", name) for name in dict.fromkeys((request.match_corner, "typ"))]
            + [("without", name, measure) for measure in MEASURES
               for name in dict.fromkeys((request.match_corner, "fast"))]
            + [("without_high", "fast", measure) for measure in MEASURES])
    benches = staged / "benches"

    def one(job):
        kind, name = job[:2]
        corner = known[name]
        header = own_header(corner, request.vcc)
        folder = out / f"{kind}_{name}"
        if kind in ("without", "without_high"):
            shorted, opened = MEASURES[job[2]]
            return sensitivity.without(out / f"{kind}_{'_'.join(shorted + opened).lower()}_{name}", header, views,
                                       corner, shorted, benches / "lna_sp.sp", request.f, request.band, opened,
                                       high=kind == "without_high")
        if kind == "sp":
            return lna_bench.sp_figures(folder, header, views, float(corner["temp"]), benches / "lna_sp.sp",
                                        request.f, request.band)
        if kind == "doubled":
            return sensitivity.figures(folder, header, views, corner, bench_path=benches / "lna_sp.sp", f=request.f,
                                       band=request.band)
        if kind == "doubled_high":
            return sensitivity.high_figures(folder, header, views, corner, bench_path=benches / "lna_sp.sp")
        if kind == "supply":
            return supply.figures(folder, header, views, benches / "lna_supply.sp")
        if kind == "loss":
            return sensitivity.with_loss(folder, header, views, corner, DC_BLOCKS, LOSS_ERROR, benches / "lna_sp.sp",
                                         request.f, request.band)
        if kind == "noise":
            return instance_noise.measure(folder, header, views, benches / "lna_noise.sp", request.f)
        return lna_bench.dc_figures(folder, header, views, benches / "lna_dc.sp")

    results = dict(zip(jobs, pool.run_all(jobs, one, request.workers, label="verify")))
    sizing.figures.update(results)
    low, high, _ = request.band
    for name in corners:
        figures = results[("sp", name)]
        sizing.say(f"verify {name} ({known[name]['temp']:g} C): S21 {figures['s21_db']:.2f} dB, "
                   f"NF {figures['nf_db']:.2f} dB (290 K), S11 {figures['s11_db']:.2f} dB, "
                   f"S22 up to {figures['s22_max_db']:.2f} dB in {low / 1e9:g} to {high / 1e9:g} GHz, least K "
                   f"{figures['k_min']:.3f} at {figures['k_min_ghz']:.3f} GHz, least B1 "
                   f"{figures['b1_min']:.4f} at {figures['b1_min_ghz']:.3f} GHz")
    misses = []
    for name in corners:
        figures, perturbed = results[("doubled", name)]
        high, _ = results[("doubled_high", name)]
        sizing.say(f"sensitivity {name}: {perturbed.summary()}: least K {figures['k_min']:.3f} at "
                   f"{figures['k_min_ghz']:.3f} GHz, least B1 {figures['b1_min']:.4f} at "
                   f"{figures['b1_min_ghz']:.3f} GHz; from 110 to {stability.F_HIGH / 1e9:g} GHz least K "
                   f"{high['k_high_min']:.3f} at {high['k_high_min_ghz']:.3f} GHz, least B1 "
                   f"{high['b1_high_min']:.4f} at {high['b1_high_min_ghz']:.3f} GHz")
        misses += [f"{name}: {miss}" for miss in margin_misses(figures, high)]
    sizing.margin_misses = misses
    if misses:
        sizing.say(margin_words(misses))
    for name in corners:
        drawn, (lossier, added) = results[("sp", name)], results[("loss", name)]
        step = lossier["b1_min"] - drawn["b1_min"]
        sizing.say(f"B1 at {name} with the DC blocks' series loss {LOSS_ERROR:.0%} higher "
                   f"({', '.join(f'{block} +{ohms * 1e3:.0f} mohm' for block, ohms in added.items())}): "
                   f"{lossier['b1_min']:.5f} at {lossier['b1_min_ghz']:.3f} GHz against {drawn['b1_min']:.5f}, "
                   f"so {LOSS_ERROR:.0%} less loss leaves about {drawn['b1_min'] - step:.5f}")
    for name in corners:
        found = results[("supply", name)]
        sizing.say(f"supply {name}: |Z| at VCC peaks at {found.z_peak_ohm:.1f} ohm at {found.f0_hz / 1e9:.2f} GHz "
                   f"with a Q of {found.q:.2f}")
    for name in ("typ", "fast_hot"):
        figures = results[("dc", name)]
        sizing.say(f"verify {name} ({known[name]['temp']:g} C): power {figures['power_mw']:.2f} mW, VCE "
                   f"{figures['vce_min']:.3f} ({figures['vce_min_device']}) to {figures['vce_max']:.3f} V "
                   f"({figures['vce_max_device']})")
    for measure, (shorted, opened) in MEASURES.items():
        drawn, bare = results[("sp", request.match_corner)], results[("without", request.match_corner, measure)]
        fast, high = results[("without", "fast", measure)], results[("without_high", "fast", measure)]
        removed = " and ".join(words for words in (shorted and f"{', '.join(shorted)} shorted",
                                                   opened and f"{', '.join(opened)} left out") if words)
        sizing.say(f"{measure} costs {bare['s21_db'] - drawn['s21_db']:.2f} dB of S21 and "
                   f"{drawn['nf_db'] - bare['nf_db']:.2f} dB of NF at {request.match_corner}; with {removed}, the "
                   f"least K at fast is {fast['k_min']:.3f} at {fast['k_min_ghz']:.3f} GHz and the least B1 "
                   f"{fast['b1_min']:.4f} at {fast['b1_min_ghz']:.3f} GHz, and above the band {high['k_high_min']:.3f} "
                   f"at {high['k_high_min_ghz']:.3f} GHz and {high['b1_high_min']:.4f} at "
                   f"{high['b1_high_min_ghz']:.3f} GHz")
    for job, found in results.items():
        kind, name = job[:2]
        if kind != "noise":
            continue
        shares = ", ".join(f"{device} {share:.3f}" for device, share in list(found.shares().items())[:8])
        sizing.say(f"noise by instance at {name}, share of the source's own noise: {shares}; NF from the shares "
                   f"{found.nf_db():.2f} dB (290 K)")
        reference = reference_names(found.instances)
        share = sum(found.shares()[device] for device in reference)
        sizing.say(f"the bias reference at {name} ({len(reference)} instances: the bandgap, MO1 and MO2): "
                   f"{share:.2e} of the source's noise, {found.nf_db() - found.nf_db(reference):.1e} dB of the NF")

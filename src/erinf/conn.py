"""A transistor's connection: a via stack from its terminal's metal up to the metal of the element it meets, and a
lateral run on one of the two metals to that element.

The design point holds each connection's geometry, which erinf layout will draw. Its series R is the stack's from
erinf.via plus the run's from the metal's sheet resistance, both with the metals' TC, and its series L is the
stack's plus the run's partial self-inductance, which add because the two stand at right angles. Its C is the
run's over Metal1 (a Metal1 run over the substrate) from Magic's coefficients, half at each end. plan() lays out
the connections of one cascode stage from npn13G2's terminals as its PCell draws them.
"""

import math
import numbers
from dataclasses import dataclass

from . import linecap, tline, via
from .errors import ErinfError

KEYS = ("bottom", "top", "columns", "rows", "pitch", "metal", "w", "length")
METAL_KEYS = ("bottom", "top", "metal")
# lengths are planned to the drawing grid
GRID_UM = 0.005

# npn13G2's terminals as its PCell draws them, around the first emitter's centre: metal, how far the strip reaches
# past the first and last emitter along x, and its bottom and top in y, um. Emitters stand 1.85 um apart.
EMITTER_STEP_UM = 1.85
TERMINALS = {
    "c": ("Metal1", 0.925, 1.02, 1.46),
    "b": ("Metal1", 0.975, -1.26, -1.02),
    "e": ("Metal2", 0.925, -0.785, 0.77),
}
# The cascode device stands this far above the lower one, as lna_stage draws them.
CASCODE_PITCH_UM = 7.5
# a stack beside its terminal takes as many rows of cuts as fit this deep at their least pitch
DEPTH_UM = 4.0
# the Via1 rows on the lower collector, under the cascode device's base
JOIN_DEPTH_UM = 2.0
# The cascode base's Metal1 is widened toward the lower device over the whole strip, and reaches the node of RCB
# and RD this far past the strip's end, clear of the PCell's substrate ring.
BASE_WIDENING_UM = 2.0
NODE_UM = 4.0


@dataclass(frozen=True)
class Connection:
    """Stack from bottom up to top (columns x rows of top's cut at a pitch; no stack, all three 0, where bottom is
    top), and a run on metal of width w and length; lengths in um."""

    bottom: str
    top: str
    columns: int
    rows: int
    pitch: float
    metal: str
    w: float
    length: float


def describe(conn) -> str:
    if conn.bottom == conn.top:
        return f"the connection on {conn.bottom}"
    return f"the connection from {conn.bottom} to {conn.top}"


def stack(conn):
    """The connection's via stack, or None where its terminal is on the element's metal."""
    if conn.bottom == conn.top:
        return None
    return via.Stack(conn.bottom, conn.top, conn.columns, conn.rows, conn.pitch)


def _length(value):
    return not isinstance(value, bool) and isinstance(value, numbers.Real) and math.isfinite(value)


def check(conn) -> None:
    """A connection the kit can build: known metals, a stack the via model takes, a run of positive size on one of
    the stack's two metals and at least the metal's least width."""
    widths = via.kit_rules().widths
    for key in METAL_KEYS:
        value = getattr(conn, key)
        if not isinstance(value, str) or value not in widths:
            raise ErinfError(f"{describe(conn)}: {key} {value!r} is not a metal of the kit ({', '.join(widths)})")
    if conn.bottom == conn.top:
        if (conn.columns, conn.rows, conn.pitch) != (0, 0, 0):
            raise ErinfError(f"{describe(conn)} has no stack, so its columns, rows and pitch must be 0, not "
                             f"{conn.columns!r}, {conn.rows!r} and {conn.pitch!r}")
    else:
        via.check(stack(conn))
    if conn.metal not in (conn.bottom, conn.top):
        raise ErinfError(f"{describe(conn)}: its run on {conn.metal} is on neither of its stack's metals")
    for key, what in (("w", "width"), ("length", "length")):
        value = getattr(conn, key)
        if not _length(value) or value <= 0:
            shown = f"{value:g}" if isinstance(value, numbers.Real) and not isinstance(value, bool) else repr(value)
            raise ErinfError(f"{describe(conn)}: the run's {what} of {shown} um is not a positive length")
    if conn.w < widths[conn.metal] - via.SLACK:
        raise ErinfError(f"{describe(conn)}: the run's width of {conn.w:g} um is under {conn.metal}'s least width "
                         f"of {widths[conn.metal]:g} um")


# Impedance
def thickness(metal) -> float:
    bottom, top = via.kit_itf().faces[metal]
    return top - bottom


def run_resistance(metal, w, length, temp_c=tline.TNOM_C) -> float:
    """The run's DC resistance from the ITF's sheet value, with the metals' TC1 and TC2; ohm."""
    return via.kit_itf().sheets[metal] * length / w * tline.temperature_factor(temp_c, tline.stack())


def run_inductance(metal, w, length) -> float:
    """The run's partial self-inductance as a bar of its width, the metal's thickness and its length; H."""
    return via.bar_inductance(w * 1e-6, thickness(metal) * 1e-6, length * 1e-6)


def capacitance(conn) -> float:
    """The run's area and edge over Metal1, a Metal1 run's over the substrate, by Magic's coefficients; F."""
    check(conn)
    _, overlap, fringe = linecap.tech_coefficients(metal=conn.metal)
    return (conn.w * conn.length * overlap + 2 * (conn.w + conn.length) * fringe) * 1e-18


def parts(conn, temp_c=tline.TNOM_C) -> dict:
    """R and L of the stack and of the run, by part; ohm and H."""
    check(conn)
    found = {"stack": (0.0, 0.0)}
    if stack(conn) is not None:
        found["stack"] = via.impedance(stack(conn), temp_c)
    found["run"] = (run_resistance(conn.metal, conn.w, conn.length, temp_c),
                    run_inductance(conn.metal, conn.w, conn.length))
    return found


def impedance(conn, temp_c=tline.TNOM_C) -> tuple:
    """Series R and L of the whole connection; ohm and H."""
    found = parts(conn, temp_c)
    return sum(r for r, _ in found.values()), sum(l for _, l in found.values())


# SPICE
def parameters(conn, unit) -> str:
    """The instance's parameters, lengths in um followed by unit ('u' or 'e-6'); no stack writes its pitch as 0."""
    pitch = f"{conn.pitch:g}{unit}" if conn.pitch else "0"
    return (f'bottom="{conn.bottom}" top="{conn.top}" columns={conn.columns} rows={conn.rows} pitch={pitch} '
            f'metal="{conn.metal}" w={conn.w:g}{unit} length={conn.length:g}{unit}')


def subcircuit(name, conn) -> str:
    """SPICE text of .subckt conn_NAME a b gnd: C/2 at each end to gnd, R (with the metals' TC) and L between."""
    resistance, inductance = impedance(conn)
    half = capacitance(conn) / 2
    tc1, tc2 = tline.metal_tc()
    if conn.bottom == conn.top:
        what = f"{conn.bottom}, no stack"
    else:
        what = f"{conn.bottom} to {conn.top}, {conn.columns} x {conn.rows} cuts at {conn.pitch:g} um"
    return "\n".join([
        f"* {name}: {what}; run of {conn.metal} {conn.w:g} um x {conn.length:g} um",
        f".subckt conn_{name} a b gnd {parameters(conn, 'u')}",
        f"CA a gnd {half:.6e}",
        f"R1 a m {resistance:.6e} tc1={tc1:g} tc2={tc2:g}",
        f"L1 m b {inductance:.6e}",
        f"CB b gnd {half:.6e}",
        f".ends conn_{name}",
        "",
    ])


def table(named):
    """Rows of a table of connections given as (name, a, b, Connection): geometry, R at 27 C, L and C."""
    head = ["connection", "from", "to", "stack", "run (um)", "R (ohm)", "L (pH)", "C (fF)"]
    rows = []
    for name, a, b, conn in named:
        resistance, inductance = impedance(conn)
        if conn.bottom == conn.top:
            what = "none"
        else:
            what = f"{conn.bottom} to {conn.top}, {conn.columns} x {conn.rows} at {conn.pitch:g} um"
        rows.append([name, a, b, what, f"{conn.metal} {conn.w:g} x {conn.length:g}", f"{resistance:.3f}",
                     f"{inductance * 1e12:.2f}", f"{capacitance(conn) * 1e15:.2f}"])
    return head, rows


# The plan
def terminal(nx, name):
    """(metal, x from, x to, y from, y to) of a terminal strip of an npn13G2 of nx emitters, um."""
    metal, reach, low, high = TERMINALS[name]
    return metal, -reach, (nx - 1) * EMITTER_STEP_UM + reach, low, high


def snap(value):
    return round(math.floor(value / GRID_UM + 1e-6) * GRID_UM, 6)


def across(bottom, top, span, depth=None):
    """The stack from bottom to top whose top cuts fill span at a stretched pitch, rows to depth at the least pitch
    (one row without depth)."""
    least, side = via.cut_pitch(top), via.cut_side(top)
    if span < side - via.SLACK:
        raise ErinfError(f"{span:g} um is too short for one cut under {top} ({side:g} um with its enclosure)")
    columns = int((span - side) / least + 1e-9) + 1
    pitch = snap((span - side) / (columns - 1)) if columns > 1 else least
    rows = 1 if depth is None else max(1, int((depth - side) / least + 1e-9) + 1)
    return Connection(bottom, top, columns, rows, max(pitch, least), top, 1.0, 1.0)


def _with_run(conn, metal, w, length):
    return Connection(conn.bottom, conn.top, conn.columns, conn.rows, conn.pitch, metal, snap(w), snap(length))


def bypass(span):
    """A cascode base's rppd to its capacitor's top plate on TopMetal1, over span um of the rppd's head."""
    stack_p = across("Metal1", "TopMetal1", span, DEPTH_UM)
    width_p, depth_p = via.footprint(stack(stack_p))
    found = _with_run(stack_p, "TopMetal1", width_p, depth_p / 2)
    check(found)
    return found


def plan(nx, base_metal, bypass_span):
    """The connections of a cascode stage of two npn13G2 of nx emitters, by role.

    lower_e, lower_b, lower_c, upper_e, upper_b and upper_c reach each terminal of the lower and the cascode device,
    and bypass the cascode base's capacitor from the far end of its rppd. base_metal is the metal of the element at
    the lower base, bypass_span how far along the rppd's head the capacitor's plate reaches, um.
    """
    widths = via.kit_rules().widths
    metal_e, e_from, e_to, e_low, e_high = terminal(nx, "e")
    metal_b, b_from, b_to, b_low, b_high = terminal(nx, "b")
    metal_c, c_from, c_to, _, _ = terminal(nx, "c")
    emitter, base, collector = e_to - e_from, b_to - b_from, c_to - c_from
    roles = {}

    # The emitter climbs over its strip and the base strip below it, its plates' top edge as far above its strip as
    # the bottom edge of one row's plates would stand below. The degeneration line leaves along the strips,
    # TopMetal2's spacing past the base strip's end.
    stack_e = across(metal_e, "TopMetal2", emitter, DEPTH_UM)
    width_e, height_e = via.footprint(stack(stack_e))
    single = max(via.cut_side("TopMetal2"), widths["TopMetal2"])
    emitter_top = (e_low + e_high) / 2 + single / 2
    roles["lower_e"] = _with_run(stack_e, "TopMetal2", height_e, base / 2 + via.kit_rules().spaces["TopMetal2"])

    # The base's Metal1 runs under the emitter's plates to a stack below them, its plates their metal's spacing
    # away; the element starts over that stack.
    stack_b = across(metal_b, base_metal, base, DEPTH_UM)
    width_b, depth_b = via.footprint(stack(stack_b))
    middle_b = emitter_top - height_e - via.kit_rules().spaces[base_metal] - depth_b / 2
    roles["lower_b"] = _with_run(stack_b, metal_b, width_b, (b_low + b_high) / 2 - middle_b)

    # The cascode node: Via1 over the lower collector, clear of the emitter's Metal2 by its spacing, and Metal2 up to
    # the cascode device's emitter strip. The node sits half way.
    stack_c = across(metal_c, metal_e, collector, JOIN_DEPTH_UM)
    width_c, depth_c = via.footprint(stack(stack_c))
    emitter_middle = (e_low + e_high) / 2
    start = emitter_top + via.kit_rules().spaces[metal_e]
    half = (CASCODE_PITCH_UM + emitter_middle - (start + depth_c / 2)) / 2
    roles["lower_c"] = _with_run(stack_c, metal_e, width_c, half)
    roles["upper_e"] = Connection(metal_e, metal_e, 0, 0, 0, metal_e, snap(emitter), snap(half))

    # the cascode base in Metal1 to the node of RCB and RD beside the device
    roles["upper_b"] = Connection(metal_b, metal_b, 0, 0, 0, metal_b, snap(b_high - b_low + BASE_WIDENING_UM),
                                  snap(base / 2 + NODE_UM))

    stack_u = across(metal_c, "TopMetal2", collector, DEPTH_UM)
    width_u, depth_u = via.footprint(stack(stack_u))
    roles["upper_c"] = _with_run(stack_u, "TopMetal2", width_u, depth_u / 2)

    roles["bypass"] = bypass(bypass_span)

    for role, conn in roles.items():
        try:
            check(conn)
        except ErinfError as err:
            raise ErinfError(f"the plan's {role} connection for Nx {nx}: {err}") from None
    return roles

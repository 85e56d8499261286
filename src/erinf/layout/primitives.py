"""Drawing primitives of erinf on IHP SG13G2, written with klayout.db.

Lengths are in um on the kit's 5 nm grid. A line is one TopMetal2 polygon along a Manhattan centreline with
mitred bends and flat ends; its name stands as a text at the middle of its start edge, and readback.py measures
it back from the polygon alone. The ground under the lines is Metal1 in strips of at most 30 um (rule Slt.c).
"""

import math

import klayout.db as db

from .. import tline
from ..errors import ErinfError

GRID = 0.005
DBU = 0.001
LAYERS = {
    "Activ": (1, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
PIN = 2
# The kit's comment text layer: a line's name there names no net in extraction.
LINE_LABEL = (63, 0)
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")

# via: (size, space, enclosure by the metal below, enclosure by the metal above)
VIAS = {
    "Via1": (0.19, 0.29, 0.06, 0.06),
    "Via2": (0.19, 0.29, 0.06, 0.06),
    "Via3": (0.19, 0.29, 0.06, 0.06),
    "Via4": (0.19, 0.29, 0.06, 0.06),
    "TopVia1": (0.42, 0.42, 0.10, 0.42),
    "TopVia2": (0.90, 1.06, 0.50, 0.50),
}
CONTACT = (0.16, 0.20, 0.07, 0.06)

SLOT_MAX_UM = 30.0
SLIT_UM = 2.9


def snap(value):
    return round(value / GRID) * GRID


def layer(layout, name, purpose=0):
    number, datatype = LAYERS[name]
    return layout.layer(number, purpose if purpose else datatype)


def box(x1, y1, x2, y2):
    return db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))


def via_array(cell, name, area, spec=None):
    """Fill area (a DBox) with a legal array of cuts on layer name; returns the number of cuts."""
    size, space, below, above = spec or VIAS[name]
    inset = max(below, above)
    counts = []
    for extent in (area.width() - 2 * inset, area.height() - 2 * inset):
        counts.append(max(0, int((extent + space + 1e-9) // (size + space))))
    columns, rows = counts
    if not columns or not rows:
        return 0
    pitch = size + space
    x0 = snap(area.center().x - (columns * pitch - space) / 2)
    y0 = snap(area.center().y - (rows * pitch - space) / 2)
    shapes = cell.shapes(layer(cell.layout(), name))
    for column in range(columns):
        for row in range(rows):
            x, y = x0 + column * pitch, y0 + row * pitch
            shapes.insert(box(x, y, x + size, y + size))
    return columns * rows


def via_stack(cell, area, bottom, top, skip=()):
    """Metal plates of area from bottom to top and every via between them; metals in skip are left to the caller."""
    layout = cell.layout()
    first, last = METALS.index(bottom), METALS.index(top)
    if first >= last:
        raise ValueError(f"via stack from {bottom} to {top}")
    cuts = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
    for metal in METALS[first:last + 1]:
        if metal not in skip:
            cell.shapes(layer(layout, metal)).insert(area)
    for cut in cuts[first:last]:
        if not via_array(cell, cut, area):
            raise ValueError(f"{cut} does not fit in {area}")


def substrate_tie(cell, area):
    """A ptap: Activ, pSD, contacts and Metal1 over area."""
    layout = cell.layout()
    cell.shapes(layer(layout, "Activ")).insert(area)
    cell.shapes(layer(layout, "pSD")).insert(area.enlarged(0.1, 0.1))
    cell.shapes(layer(layout, "Metal1")).insert(area)
    if not via_array(cell, "Cont", area, CONTACT):
        raise ValueError(f"no contact fits in the tie {area}")


def label(cell, metal, text, x, y, pin=None):
    """A port: text on the metal's pin purpose, over a pin shape (pin, a DBox) on the same metal."""
    layout = cell.layout()
    shapes = cell.shapes(layer(layout, metal, PIN))
    if pin is not None:
        shapes.insert(pin)
    shapes.insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def centreline_length(points):
    return sum(abs(b.x - a.x) + abs(b.y - a.y) for a, b in zip(points, points[1:]))


def mitre_legs(width):
    """Legs of the corner cut: the Douville-James optimum share of the bend's diagonal, over the Metal1 ground."""
    share = 0.52 + 0.65 * math.exp(-1.35 * width / (tline.stack().h * 1e6))
    return snap(2 * share * width)


def line_polygon(points, width):
    """The drawn polygon (DPolygon) of a line along points, whose segments are horizontal or vertical."""
    points = [db.DPoint(snap(p.x), snap(p.y)) for p in points]
    for a, b in zip(points, points[1:]):
        if (a.x != b.x) == (a.y != b.y):
            raise ValueError(f"segment {a} to {b} is not horizontal or vertical")
    path = db.DPath(points, width, 0, 0)
    region = db.Region(path.to_itype(DBU))
    legs = mitre_legs(width)
    for before, corner, after in zip(points, points[1:], points[2:]):
        incoming = _unit(corner - before)
        outgoing = _unit(after - corner)
        outer = corner + (incoming - outgoing) * (width / 2)
        cut = db.DPolygon([outer, outer - incoming * legs, outer + outgoing * legs])
        region -= db.Region(cut.to_itype(DBU))
    polygons = list(region.merged().each())
    if len(polygons) != 1:
        raise ValueError("a line must draw one polygon")
    return polygons[0].to_dtype(DBU)


def _unit(vector):
    length = vector.length()
    return db.DVector(vector.x / length, vector.y / length)


def line(cell, name, points, width):
    """Draw a TopMetal2 line and its name at the middle of its start edge."""
    layout = cell.layout()
    polygon = line_polygon(points, width)
    cell.shapes(layer(layout, "TopMetal2")).insert(polygon)
    start = points[0]
    cell.shapes(layout.layer(*LINE_LABEL)).insert(db.DText(name, db.DTrans(db.DVector(snap(start.x), snap(start.y)))))
    return polygon


def meander_points(start, heading, length, width, pitch, runs, lead, turn=1):
    """Centreline of a meander: a lead along heading, then runs across it, each turn stepping pitch along heading.

    turn=1 sends the first run to the left of heading, -1 to the right. The runs share what the lead and the
    steps leave of length; their run length is snapped to the grid and the remainder goes into the lead. A pitch
    below the least pitch of the line model is refused, since neighbouring runs would couple too strongly.
    """
    least = tline.least_pitch(width * 1e-6) * 1e6
    if runs > 1 and pitch < least:
        raise ErinfError(f"a meander pitch of {pitch:g} um is below the least pitch of {least:.3f} um")
    if runs < 1:
        raise ValueError("a meander needs at least one run")
    across = db.DVector(-heading.y, heading.x) * turn
    run = snap((length - lead - (runs - 1) * pitch) / runs)
    lead = snap(length - (runs - 1) * pitch - runs * run)
    if run <= width or lead <= width / 2:
        raise ValueError(f"a meander of {length} um does not fit {runs} runs at a pitch of {pitch} um")
    points = [start, start + heading * lead]
    side = 1
    for index in range(runs):
        points.append(points[-1] + across * (run * side))
        if index < runs - 1:
            points.append(points[-1] + heading * pitch)
        side = -side
    return [db.DPoint(snap(p.x), snap(p.y)) for p in points]


def _segment_box(a, b, half, extend):
    """The box around segment a-b, half wide on each side and longer by extend at both ends."""
    return box(min(a.x, b.x) - (half if a.x == b.x else extend), min(a.y, b.y) - (half if a.y == b.y else extend),
               max(a.x, b.x) + (half if a.x == b.x else extend), max(a.y, b.y) + (half if a.y == b.y else extend))


def _side_boxes(a, b, near, far):
    """The two boxes beside segment a-b between offsets near and far from its centreline, as long as the segment."""
    if a.x == b.x:
        y1, y2 = sorted((a.y, b.y))
        return [box(a.x - far, y1, a.x - near, y2), box(a.x + near, y1, a.x + far, y2)]
    x1, x2 = sorted((a.x, b.x))
    return [box(x1, a.y - far, x2, a.y - near), box(x1, a.y + near, x2, a.y + far)]


def ground(lines, margin, strip, slit=SLIT_UM):
    """Slotted Metal1 ground under lines, a Region in dbu.

    Under each line lies a solid core strip of its width plus margin on each side; beside it, past a slit that
    runs along the line, an outer strip of width strip. Between two parallel runs the outer strips merge into one
    strip, pitch - width - 2 margin - 2 slit wide. Where that strip would be wider than 30 um, or where the two
    outer strips miss each other by less than a slit, one more slit runs along the middle between the runs. The slits stop where their segment ends, so the cores join the outer strips at
    bends and ends.
    """
    core_half = max(width / 2 + margin for _, width in lines)
    if 2 * core_half > SLOT_MAX_UM or strip > SLOT_MAX_UM:
        raise ValueError(f"ground strips wider than {SLOT_MAX_UM} um")
    if not 2.8 <= slit <= 3.0:
        raise ValueError(f"slit of {slit} um is outside 2.8 to 3 um")
    core, field, slits = db.Region(), db.Region(), db.Region()
    for points, width in lines:
        half = width / 2 + margin
        for a, b in zip(points, points[1:]):
            core.insert(_segment_box(a, b, half, half).to_itype(DBU))
            field.insert(_segment_box(a, b, half + slit + strip, half).to_itype(DBU))
            for side in _side_boxes(a, b, half, half + slit):
                slits.insert(side.to_itype(DBU))
    segments = [(a, b, width / 2 + margin) for points, width in lines for a, b in zip(points, points[1:])]
    for index, (a, b, half) in enumerate(segments):
        for c, d, other in segments[index + 1:]:
            middle = _middle_slit(a, b, half, c, d, other, slit, strip)
            if middle is not None:
                slits.insert(middle.to_itype(DBU))
    return (field - (slits - core)).merged()


def _middle_slit(a, b, half, c, d, other, slit, strip):
    """The slit along the middle between two parallel runs, or None where their outer strips need none.

    It reaches as far past the runs' overlap as their fields do, so no sliver is left at an open end.
    """
    vertical = a.x == b.x
    if vertical != (c.x == d.x):
        return None
    across = (a.x, c.x) if vertical else (a.y, c.y)
    along = sorted((a.y, b.y)) if vertical else sorted((a.x, b.x))
    other_along = sorted((c.y, d.y)) if vertical else sorted((c.x, d.x))
    start, end = max(along[0], other_along[0]), min(along[1], other_along[1])
    distance = abs(across[1] - across[0])
    merged = distance - half - other - 2 * slit
    gap = merged - 2 * strip
    if end <= start or gap >= slit or (merged <= SLOT_MAX_UM and gap <= 0):
        return None
    start, end = start - min(half, other), end + min(half, other)
    centre = (across[0] + across[1]) / 2 + (half - other) / 2 * (1 if across[1] > across[0] else -1)
    if vertical:
        return box(centre - slit / 2, start, centre + slit / 2, end)
    return box(start, centre - slit / 2, end, centre + slit / 2)


def has_wide_span(region, limit=SLOT_MAX_UM):
    """Whether region (in dbu) holds a square wider than limit um, the span that rule Slt.c bounds."""
    shrink = int(round(limit / 2 / DBU)) + 1
    return not region.sized(-shrink).is_empty()

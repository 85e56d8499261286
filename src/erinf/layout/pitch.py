"""Pitch check of the labelled TopMetal2 lines in a GDS, against the least pitch of the line model."""

import klayout.db as db

from .. import tline
from . import readback
from .primitives import DBU


def least_pitch_um(*widths_um):
    """The least centre pitch of runs of these widths: that of the widest, whose L' is the smallest."""
    return tline.least_pitch(max(widths_um) * 1e-6) * 1e6


def gds_pitch_faults(gds):
    """Facing edges of labelled TopMetal2 lines in a GDS, closer than the least pitch allows.

    Within one line (the limbs of a meander) and between two lines, two parallel edges that face each other
    across a gap of less than the least pitch less the lines' mean width are a fault. Edges at right angles, as
    at a bend, are not compared, and neither are pairs that overlap by no more than a line's width, such as the
    facing ends of two lines in a row.
    """
    lines = {line.name: line for line in readback.read(gds)}
    regions = {name: db.Region(line.polygon.to_itype(DBU)) for name, line in lines.items()}
    overlap = round(max((line.width for line in lines.values()), default=0) / DBU) + 1

    faults = []
    names = sorted(regions)
    for index, name in enumerate(names):
        width = lines[name].width
        gap = least_pitch_um(width) - width
        pairs = regions[name].notch_check(round(gap / DBU), False, db.Metrics.Projection, None, overlap)
        faults += [(name, name, round(pair.distance() * DBU, 3)) for pair in pairs.each()]
        for other in names[index + 1:]:
            widths = (width, lines[other].width)
            gap = least_pitch_um(*widths) - sum(widths) / 2
            pairs = regions[name].separation_check(regions[other], round(gap / DBU), False,
                                                   db.Metrics.Projection, None, overlap)
            faults += [(name, other, round(pair.distance() * DBU, 3)) for pair in pairs.each()]
    return sorted(set(faults))

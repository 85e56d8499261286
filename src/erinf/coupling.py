"""Magnetic coupling between parallel runs of TopMetal2 lines.

The benches rebuild every line as an isolated microstrip, so two parallel runs
must lie far enough apart that their mutual inductance is a small share of L'.
Two thin lines at height h over a ground plane, a centre pitch s apart, have
M' = (mu0 / 4 pi) ln(1 + (2h / s)^2) by the image method.
"""

import math

from .errors import ErinfError
from .kit import TOPMETAL2_HEIGHT_UM, TOPMETAL2_THICKNESS_UM

MU0_OVER_4PI = 1e-7
# the current's filament runs mid-way up the strip
HEIGHT_M = (TOPMETAL2_HEIGHT_UM + TOPMETAL2_THICKNESS_UM / 2) * 1e-6
L_PER_M = 370e-9
MAX_SHARE = 0.03


def mutual_share(pitch_m, height_m=HEIGHT_M, l_per_m=L_PER_M):
    if pitch_m <= 0:
        raise ErinfError(f"pitch of {pitch_m} m is not positive")
    mutual = MU0_OVER_4PI * math.log(1 + (2 * height_m / pitch_m) ** 2)
    return mutual / l_per_m


def least_pitch_m(max_share=MAX_SHARE, height_m=HEIGHT_M, l_per_m=L_PER_M):
    return 2 * height_m / math.sqrt(math.exp(max_share * l_per_m / MU0_OVER_4PI) - 1)


def gds_pitch_faults(gds, least_um=None):
    """Facing edges of labelled TopMetal2 lines in a GDS, closer than the least pitch allows.

    Within one line (the limbs of a meander) and between two lines, two parallel
    edges that face each other across a gap of less than the least pitch less the
    lines' mean width are a fault. Edges at right angles, as at a bend, are not
    compared, and neither are pairs that overlap by no more than a line's width,
    such as the facing ends of two lines in a row.
    """
    import klayout.db as db

    from .layout import readback
    from .layout.primitives import DBU as dbu

    least_um = least_um if least_um is not None else least_pitch_m() * 1e6
    lines = {line.name: line for line in readback.read(gds)}
    regions = {name: db.Region(line.polygon.to_itype(dbu)) for name, line in lines.items()}

    overlap = round(max(line.width for line in lines.values()) / dbu) + 1

    faults = []
    names = sorted(regions)
    for index, name in enumerate(names):
        gap = least_um - lines[name].width
        pairs = regions[name].notch_check(round(gap / dbu), False, db.Metrics.Projection, None, overlap)
        faults += [(name, name, round(pair.distance() * dbu, 3)) for pair in pairs.each()]
        for other in names[index + 1:]:
            gap = least_um - (lines[name].width + lines[other].width) / 2
            pairs = regions[name].separation_check(regions[other], round(gap / dbu), False,
                                                   db.Metrics.Projection, None, overlap)
            faults += [(name, other, round(pair.distance() * dbu, 3)) for pair in pairs.each()]
    return sorted(set(faults))

"""Magnetic coupling between parallel runs of TopMetal2 lines.

The benches rebuild every line as an isolated microstrip, so two parallel runs
must lie far enough apart that their mutual inductance is a small share of L'.
Two thin lines at height h over a ground plane, a centre pitch s apart, have
M' = (mu0 / 4 pi) ln(1 + (2h / s)^2) by the image method.
"""

import math

from .errors import ErinfError

MU0_OVER_4PI = 1e-7
HEIGHT_M = 11e-6
L_PER_M = 370e-9
MAX_SHARE = 0.03


def mutual_share(pitch_m, height_m=HEIGHT_M, l_per_m=L_PER_M):
    if pitch_m <= 0:
        raise ErinfError(f"pitch of {pitch_m} m is not positive")
    mutual = MU0_OVER_4PI * math.log(1 + (2 * height_m / pitch_m) ** 2)
    return mutual / l_per_m


def least_pitch_m(max_share=MAX_SHARE, height_m=HEIGHT_M, l_per_m=L_PER_M):
    return 2 * height_m / math.sqrt(math.exp(max_share * l_per_m / MU0_OVER_4PI) - 1)


def _segments(name, points):
    if len(points) < 2:
        raise ErinfError(f"line {name} has fewer than two centreline points")
    return [(name, index, points[index], points[index + 1]) for index in range(len(points) - 1)]


def _parallel_run(first, second):
    """Centre distance and overlap length of two segments, or None if they are not parallel."""
    (ax, ay), (bx, by) = first
    (cx, cy), (dx, dy) = second
    ux, uy = bx - ax, by - ay
    length = math.hypot(ux, uy)
    if length == 0 or math.hypot(dx - cx, dy - cy) == 0:
        return None
    ux, uy = ux / length, uy / length
    vx, vy = dx - cx, dy - cy
    if abs(ux * vy - uy * vx) > 1e-9 * math.hypot(vx, vy):
        return None
    distance = abs((cx - ax) * uy - (cy - ay) * ux)
    along = sorted(((cx - ax) * ux + (cy - ay) * uy, (dx - ax) * ux + (dy - ay) * uy))
    overlap = min(length, along[1]) - max(0.0, along[0])
    return distance, overlap


def pitch_faults(lines, least_um=None):
    """Pairs of parallel runs closer than the least pitch, from centrelines in um.

    lines maps a line's name to its centreline points. Runs that do not overlap
    along their length, and neighbouring segments of one line, are not pairs.
    """
    least_um = least_um if least_um is not None else least_pitch_m() * 1e6
    segments = [segment for name, points in sorted(lines.items()) for segment in _segments(name, points)]
    faults = []
    for i, (name_a, index_a, *first) in enumerate(segments):
        for name_b, index_b, *second in segments[i + 1:]:
            if name_a == name_b and abs(index_a - index_b) < 2:
                continue
            run = _parallel_run(first, second)
            if run is None:
                continue
            distance, overlap = run
            if overlap > 0 and distance < least_um:
                faults.append((f"{name_a}[{index_a}]", f"{name_b}[{index_b}]", round(distance, 3)))
    return faults

"""Frequencies at which the device sweep reads fT and fmax, shared by the sweep and its summary."""

# .sp runs at PROBE_HZ x 1/2, 1, 2, 4 and 8. fT is read at PROBE_HZ, and fmax at the first of
# PROBE_HZ x 1, 2 or 4 where the root of U is on its slope; the octave either side checks it.
PROBE_HZ = 20e9
FREQUENCIES = 5
FMAX_CENTRES = (1, 2, 3)
SLOPE_DB_DEC = -20.0
SLOPE_TOLERANCE = 2.0

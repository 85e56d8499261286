"""The LNA's own parts on the drawing grid: its lines, its shared bias reference, and a stage for the stage sweeps."""

from dataclasses import asdict

from . import design, stage_model

# drawing grid of each kind of size, um
GRID_UM = {"line": 0.1, "capacitor": 0.1, "resistor": 0.01, "mos": 0.01}
LINE_W_UM = 10.0
# longer lines are meandered in the layout
MEANDER_ABOVE_UM = 150.0
SHORTEST_LINE_UM = 20.0
LONGEST_LINE_UM = 1500.0
# the rppd width of the bandgap's resistors
REFERENCE_W_UM = 0.5
# The mirrors' reference: a current-mode bandgap (Banba's cell) shared by both mirrors. Two equal PMOS sources
# feed A (QBGA, and RBGA to ground) and B (RBGP into the eight QBGB, and RBGB to ground), and an NMOS-input OTA
# holds A and B equal, so each source carries about VBE/RBGA + VT ln(8)/RBGP: the first part falls with
# temperature, the second rises, and these lengths leave a rise of about 6% from 27 to 100 C, which keeps gm at the slow,
# hot corner and stays inside the power budget's growth at the fast, hot one (doc/device.md). MO1 and MO2 copy
# the source into the mirrors M1 and M2, in fingers of the core's. The OTA's load runs at the core's density,
# so its two drains sit alike and its offset stays near a millivolt; its rppd tail and the short fingers
# (2 / 1 um) let the cell settle inside the ring bench's 20 ns after VCC steps up. MBGN6 starts the cell:
# while A is low, MBGP6 lifts BGS and MBGN5 pulls the gates down. MBGN6 is sized so that no operating point
# with the cell nearly off (A near 0.4 V) is left from -40 to 125 C, and so that the start-up ends early enough
# for the ring bench. (An npn sensor, saturated once the cell runs, made the transient drift off the operating
# point by 0.1% in 100 ns, and the ring bench saw it.)
BANDGAP_FINGER = {"w": 2.0, "l": 1.0}
BANDGAP_N = 8
BANDGAP_PTAT_L_UM = 22.0
BANDGAP_VBE_L_UM = 420.0
BANDGAP_TAIL_L_UM = 20.0
# RBGB is this share of RBGA. With both diodes off, A and B sit at the current times RBGA and RBGB, so with
# RBGB the shorter B sits lower, the OTA pulls the gates down and the cell leaves the low state on its own.
# With them equal, the OTA's offset and the resistors' mismatch left operating points at a third of the
# current (A at 0.4 to 0.53 V, which the start-up can't tell from a running cell) in 25 of 300 mismatch
# samples at 1.35 V (100 seeds at typ, fast and slow); at 0.96 in 3 of them, at 0.90 in none.
BANDGAP_B_SHARE = 0.90
BANDGAP_PAIR = {"w": 4.0, "l": 1.0}
BANDGAP_LOAD = {"w": 3.2, "l": 1.0}
BANDGAP_PULL_UP = {"w": 0.5, "l": 3.0}
BANDGAP_KICK = {"w": 0.5, "l": 0.5}
BANDGAP_SENSE = {"w": 0.5, "l": 1.0}


def snap(value, kind):
    grid = GRID_UM[kind]
    return round(round(value / grid) * grid, 6)


def hbt(name, nx, c, b, e):
    return design.Device("hbt", name, {"c": c, "b": b, "e": e, "bn": "GND"}, {"nx": nx})


def resistor(name, w, length, p, n):
    return design.Device("resistor", name, {"p": p, "n": n, "bn": "GND"},
                         {"w": w, "l": snap(length, "resistor")})


def mos(kind, name, d, g, s, b, w, l, ng=1):
    return design.Device(kind, name, {"d": d, "g": g, "s": s, "b": b},
                         {"w": snap(w, "mos"), "l": snap(l, "mos"), "ng": ng})


def bandgap_devices():
    """The shared reference's core: the cell, its OTA and its start-up (see BANDGAP_FINGER)."""
    unit = BANDGAP_FINGER
    return [
        mos("pmos", "MBG1", "BGA", "BGG", "VCC", "VCC", **unit),
        mos("pmos", "MBG2", "BGB", "BGG", "VCC", "VCC", **unit),
        hbt("QBGA", 1, "BGA", "BGA", "GND"),
        resistor("RBGP", REFERENCE_W_UM, BANDGAP_PTAT_L_UM, "BGB", "BGQ"),
        *[hbt(f"QBGB{k + 1}", 1, "BGQ", "BGQ", "GND") for k in range(BANDGAP_N)],
        resistor("RBGA", REFERENCE_W_UM, BANDGAP_VBE_L_UM, "BGA", "GND"),
        resistor("RBGB", REFERENCE_W_UM, BANDGAP_VBE_L_UM * BANDGAP_B_SHARE, "BGB", "GND"),
        # the OTA: B on the side of the load's diode, A on the output's, its tail an rppd
        mos("nmos", "MBGN1", "BGL", "BGB", "BGT", "GND", **BANDGAP_PAIR),
        mos("nmos", "MBGN2", "BGG", "BGA", "BGT", "GND", **BANDGAP_PAIR),
        mos("pmos", "MBGP3", "BGL", "BGL", "VCC", "VCC", **BANDGAP_LOAD),
        mos("pmos", "MBGP4", "BGG", "BGL", "VCC", "VCC", **BANDGAP_LOAD),
        resistor("RBGT", REFERENCE_W_UM, BANDGAP_TAIL_L_UM, "BGT", "GND"),
        # the start-up
        mos("hvpmos", "MBGP6", "BGS", "GND", "VCC", "VCC", **BANDGAP_PULL_UP),
        mos("nmos", "MBGN6", "BGS", "BGA", "GND", "GND", **BANDGAP_SENSE),
        mos("nmos", "MBGN5", "BGG", "BGS", "GND", "GND", **BANDGAP_KICK),
    ]


def bandgap_names():
    return tuple(device.name for device in bandgap_devices())


def line(name, length, a, b, w=LINE_W_UM):
    length = snap(length, "line")
    return design.Device("line", name, {"a": a, "b": b}, {"w": w, "length": length},
                         {"meander": length > MEANDER_ABOVE_UM})


def connection(name, geometry, a, b):
    """A connection from a (the device's side) to b (the element's), of a conn.Connection's geometry."""
    return design.Device("conn", name, {"a": a, "b": b}, asdict(geometry))


def stage_of(devices, index):
    low, high = 2 * index - 1, 2 * index
    feed = "NS1" if index == 1 else None
    return stage_model.Stage(devices=devices, base=f"B{low}", collector=f"C{high}", lower=f"Q{low}",
                             cascode=f"Q{high}", reference=f"QR{index}", feed=feed)

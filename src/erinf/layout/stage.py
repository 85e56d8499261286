"""KLayout script that draws lna_stage, one cascode gain stage; erinf.layout.run starts it.

Q1 and Q2 stand stacked at the origin. TLE runs straight down from Q1's emitter to a via stack into the Metal1
ground. TLC is a hairpin: up from Q2's collector, left by the least pitch of parallel runs, and down to the VCC
node, which CDEC left of it decouples. CIN and the bias parts fill the lower left, COUT sits right of Q2; the
port IN is a Metal5 tab under CIN and OUT a Metal5 tab at the right edge. Bias wiring runs in Metal2 over the ground.
"""

import json
import math
import sys

import klayout.db as db

# klayout -rd sets point (a JSON design point), out (the GDS) and source (the folder that holds erinf)
sys.path.insert(0, source)
from erinf import tline
from erinf.errors import ErinfError
from erinf.layout import primitives as draw

with open(point) as file:
    design = json.load(file)
devices = {device["name"]: device for device in design["devices"]}

layout = db.Layout()
layout.dbu = draw.DBU
layout.technology_name = "sg13g2"
top = layout.create_cell(design["cell"])
M1, M2, M5, TM1 = (draw.layer(layout, name) for name in ("Metal1", "Metal2", "Metal5", "TopMetal1"))

# Metal1 of other nets, and the devices, that the ground keeps clear of
signal_m1 = db.Region()
device_areas = db.Region()
# name and box of each placed device, by kind
placed = {"device": [], "capacitor": []}
ground_m1 = db.Region()


def um(value):
    return f"{value:g}u"


def place(name, pcell, params, x, y, keepout=True):
    """Place a kit PCell; a device whose box overlaps one of its own kind's is an error.

    Transistors and resistors share the layers up to Metal1 and capacitors their plates, so only boxes of the
    same kind are compared: a resistor under a capacitor's bottom plate is legal.
    """
    cell = layout.create_cell(pcell, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"the kit's library has no PCell {pcell}")
    trans = db.DTrans(db.DVector(draw.snap(x), draw.snap(y)))
    area = cell.dbbox().transformed(trans)
    kind = placed["device" if keepout else "capacitor"]
    for other, other_area in kind:
        if area.overlaps(other_area):
            raise ErinfError(f"{name} at {area} overlaps {other} at {other_area}; the sizes no longer fit the placement")
    kind.append((name, area))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    if keepout:
        device_areas.insert(area.to_itype(layout.dbu))


def signal(area):
    """Metal1 of a net other than GND."""
    top.shapes(M1).insert(area)
    signal_m1.insert(area.to_itype(layout.dbu))


def hbt(name, x, y):
    place(name, "npn13G2", {"Nx": devices[name]["size"]["nx"]}, x, y)


def resistor(name, x, y):
    size = devices[name]["size"]
    place(name, "rppd", {"w": um(size["w"]), "l": um(size["l"]), "b": "0"}, x, y)


def capacitor(name, x, y):
    """A cmim whose MIM has its lower left corner at x, y; returns its MIM box."""
    size = devices[name]["size"]
    place(name, "cmim", {"w": um(size["w"]), "l": um(size["l"])}, x, y, keepout=False)
    return draw.box(x, y, x + size["w"], y + size["l"])


def stack(area, bottom, top_metal, skip=()):
    draw.via_stack(top, area, bottom, top_metal, skip)
    if bottom == "Metal1":
        signal_m1.insert(area.to_itype(layout.dbu))


def ground_stack(area, bottom_metal="Metal1", top_metal="Metal5", skip=()):
    draw.via_stack(top, area, bottom_metal, top_metal, skip)
    ground_m1.insert(area.to_itype(layout.dbu))


def via1(area):
    """Metal1 and Metal2 pads over area, joined by Via1."""
    draw.via_array(top, "Via1", area)
    top.shapes(M1).insert(area)
    top.shapes(M2).insert(area)


def metal2(area):
    top.shapes(M2).insert(area)


# The lines' TopVia2 sit this far inside a line's edges and ends
INSET = 0.5

# Q1 and Q2, emitter arrays centred on x = 0
nx = devices["Q1"]["size"]["nx"]
half = (nx - 1) * 1.85 / 2
hbt("Q1", -half, 0)
hbt("Q2", -half, 7.5)
reach = half + 0.925

# C1: Q1's collector up to Q2's emitter in Metal2
signal(draw.box(-reach, 1.02, reach, 2.8))
draw.via_array(top, "Via1", draw.box(-reach, 1.55, reach, 2.8))
metal2(draw.box(-reach, 1.55, reach, 6.8))

# E1: Q1's emitter up to TLE, whose end drops into the ground
tle_width, tle_length = devices["TLE"]["size"]["w"], devices["TLE"]["size"]["length"]
stack(draw.box(-reach, -0.785, reach, 0.77), "Metal2", "TopMetal1", skip=("Metal2", "TopMetal1"))
top.shapes(TM1).insert(draw.box(-reach, -0.95, reach, 0.95))
stack(draw.box(-tle_width / 2 + INSET, -0.95, tle_width / 2 - INSET, 0.95), "TopMetal1", "TopMetal2", skip=("TopMetal2",))
tle_points = [db.DPoint(0, 0.95), db.DPoint(0, draw.snap(0.95 - tle_length))]
draw.line(top, "TLE", tle_points, tle_width)
tle_end = tle_points[-1].y
ground_stack(draw.box(-tle_width / 2 + INSET, tle_end + INSET, tle_width / 2 - INSET, tle_end + 3.5),
             "Metal1", "TopMetal2", skip=("TopMetal2",))

# C2: Q2's collector up to TLC, and across in TopMetal1 to COUT
tlc_width, tlc_length = devices["TLC"]["size"]["w"], devices["TLC"]["size"]["length"]
signal(draw.box(-reach, 8.52, reach, 13.0))
stack(draw.box(-tlc_width / 2 + INSET, 10.0, tlc_width / 2 - INSET, 13.0), "Metal1", "TopMetal2", skip=("TopMetal2",))
margin, strip = 10.0, 20.0

# TLC's limbs stand the least pitch apart, rounded up to a whole um, which leaves the ground between them a
# little over 30 um wide, so draw.ground slits it along the middle. The down limb ends at foot, high enough that
# its ground clears the bias parts.
pitch = math.ceil(tline.least_pitch(tlc_width * 1e-6) * 1e6)
start, foot = 9.5, 25.0
crest = draw.snap((tlc_length - pitch + start + foot) / 2)
foot = draw.snap(2 * crest - start + pitch - tlc_length)
if crest - foot < tlc_width:
    raise ErinfError(f"TLC of {tlc_length:g} um is too short for a hairpin of {pitch} um pitch")
tlc_points = [db.DPoint(0, start), db.DPoint(0, crest), db.DPoint(-pitch, crest), db.DPoint(-pitch, foot)]
draw.line(top, "TLC", tlc_points, tlc_width)

cout = capacitor("COUT", 14.0, 4.0)
top.shapes(TM1).insert(draw.box(tlc_width / 2 - 1.0, 10.0, cout.left + 2.0, 13.0))

# VCC node in the end of TLC, CDEC to its left, VCC trunk in Metal2 down to the bias parts. CDEC's ground stack
# below it lands on TLC's ground, which reaches 15 um below the foot.
tlc_end = tlc_points[-1]
node = draw.box(tlc_end.x - tlc_width / 2 + INSET, tlc_end.y + INSET, tlc_end.x + tlc_width / 2 - INSET, tlc_end.y + 3.5)
stack(node, "Metal2", "TopMetal2", skip=("TopMetal2",))
cdec_size = devices["CDEC"]["size"]
cdec = capacitor("CDEC", tlc_end.x - tlc_width / 2 - 4.5 - cdec_size["w"], foot - 10.0)
top.shapes(TM1).insert(draw.box(cdec.right - 2.0, node.bottom, node.right, node.top))
top.shapes(M5).insert(draw.box(cdec.right - 10.0, cdec.bottom - 4.0, cdec.right + 0.6, cdec.bottom - 0.6))
ground_stack(draw.box(cdec.right - 10.0, cdec.bottom - 4.0, cdec.right - 0.6, cdec.bottom - 0.6))
trunk = tlc_end.x
metal2(draw.box(trunk - 0.5, 9.0, trunk + 0.5, node.top))
metal2(draw.box(trunk - 0.5, 9.0, -19.2, 10.0))
draw.label(top, "Metal2", "VCC", trunk, 15.0, draw.box(trunk - 0.5, 13.0, trunk + 0.5, 17.0))

# Bias parts at fixed places left of the transistors

# VB2: Q2's base left to RCB (up to VCC) and RD (down to VB2D and CB)
signal(draw.box(-44.0, 6.16, -half - 0.9, 6.56))
resistor("RCB", -22.5, 6.64)
signal(draw.box(-22.8, 8.77, -21.7, 10.0))
via1(draw.box(-22.8, 9.0, -21.7, 10.0))
resistor("RD", -44.0, 5.57)
stack(draw.box(-39.5, 1.5, -36.5, 4.5), "Metal1", "TopMetal1")
signal(draw.box(-39.5, 1.5, -36.5, 5.44))
cb = capacitor("CB", -72.0, -29.0)
top.shapes(TM1).insert(draw.box(cb.right - 3.0, cb.top - 3.0, -36.5, 4.5))
top.shapes(M5).insert(draw.box(cb.left - 0.6, cb.bottom - 4.5, cb.right + 0.6, cb.bottom - 0.6))
ground_stack(draw.box(cb.left + 2.0, cb.bottom - 4.5, cb.right - 2.0, cb.bottom - 1.0))

# B1: Q1's base left to CIN's top plate and RB
signal(draw.box(-15.3, -1.34, -half - 0.9, -0.94))
stack(draw.box(-18.3, -2.6, -15.3, 0.4), "Metal1", "TopMetal1")
cin = capacitor("CIN", -34.5, -9.0)
top.shapes(TM1).insert(draw.box(cin.right - 2.0, -2.6, -15.3, 0.4))
resistor("RB", -17.0, -6.43)
signal(draw.box(-17.45, -8.6, -16.05, -6.56))
via1(draw.box(-17.45, -8.6, -16.05, -7.2))

# M: RREF from VCC, RB, QR's collector, RBR and CM's top plate
resistor("RREF", -20.0, 0.5)
signal(draw.box(-20.3, 4.18, -19.2, 5.4))
via1(draw.box(-20.3, 4.5, -19.2, 5.4))
metal2(draw.box(-20.3, 4.5, -19.2, 10.0))
signal(draw.box(-20.3, -1.5, -19.2, 0.37))
via1(draw.box(-20.3, -1.5, -19.2, -0.5))
metal2(draw.box(-20.25, -16.0, -19.25, -0.5))
metal2(draw.box(-20.25, -8.6, -16.05, -7.2))

hbt("QR", -24.0, -20.0)
signal(draw.box(-24.5, -18.99, -23.5, -14.8))
via1(draw.box(-24.5, -16.0, -23.5, -14.8))
metal2(draw.box(-33.5, -16.0, -19.25, -14.8))
signal(draw.box(-24.5, -24.32, -23.5, -21.02))
signal(draw.box(-29.48, -24.32, -23.5, -24.02))
metal2(draw.box(-23.075, -20.6, -18.0, -19.4))
via1(draw.box(-19.2, -20.6, -18.0, -19.4))
ground_m1.insert(draw.box(-19.2, -20.6, -18.0, -19.4).to_itype(layout.dbu))

resistor("RBR", -29.5, -59.05)
signal(draw.box(-29.9, -60.9, -28.6, -59.18))
via1(draw.box(-29.9, -60.9, -28.6, -59.7))
metal2(draw.box(-33.5, -60.9, -28.6, -59.7))
metal2(draw.box(-33.5, -60.9, -32.5, -14.8))
cm = capacitor("CM", -60.0, -72.0)
stack(draw.box(-38.5, -60.0, -35.5, -57.0), "Metal2", "TopMetal1")
metal2(draw.box(-38.5, -60.9, -32.5, -57.0))
top.shapes(TM1).insert(draw.box(cm.right - 2.0, -60.0, -35.5, -57.0))
top.shapes(M5).insert(draw.box(cm.left - 0.6, cm.bottom - 4.5, cm.right + 0.6, cm.bottom - 0.6))
ground_stack(draw.box(cm.left + 2.0, cm.bottom - 4.5, cm.right - 2.0, cm.bottom - 1.0))

# Substrate ties under the ground
for tie in (draw.box(19.5, -3.0, 31.5, 0.0), draw.box(20.0, -60.0, 32.0, -57.0),
            draw.box(-46.0, -45.0, -36.0, -42.0), draw.box(-12.0, tle_end - 13.0, 12.0, tle_end - 11.0)):
    draw.substrate_tie(top, tie)
    ground_m1.insert(tie.to_itype(layout.dbu))

# Ground: slotted strips under the lines, and left of TLE's slit a bias field of vertical strips
field = draw.ground([(tle_points, tle_width), (tlc_points, tlc_width)], margin, strip)
edge = -(tle_width / 2 + margin + draw.SLIT_UM)
bias = db.Region(draw.box(edge - 3 * draw.SLOT_MAX_UM - 2 * draw.SLIT_UM, -110.0, edge, -3.4).to_itype(layout.dbu))
for index in (1, 2):
    x = edge - index * (draw.SLOT_MAX_UM + draw.SLIT_UM) + draw.SLIT_UM
    bias -= db.Region(draw.box(x - draw.SLIT_UM, -105.0, x, -12.0).to_itype(layout.dbu))
keepout = (signal_m1 + device_areas).merged().sized(int(1.0 / layout.dbu))
plane = (field + bias).merged() - keepout
# an opening drops the slivers that the keepout leaves
clean = int(0.5 / layout.dbu)
plane = plane.sized(-clean).sized(clean) & plane
plane = (plane + ground_m1).merged().interacting(ground_m1)
if draw.has_wide_span(plane):
    raise RuntimeError("the Metal1 ground has a span wider than 30 um")
top.shapes(M1).insert(plane)
draw.label(top, "Metal1", "GND", 27.0, -80.0, draw.box(25.0, -82.0, 29.0, -78.0))

# Ports IN and OUT: Metal5 tabs on the capacitors' bottom plates. IN stays a short tab under CIN, because a
# feed out to the cell's edge would add some 90 um of thin wire to the RF input; the level above reaches it from
# TopMetal2. OUT runs out to the right edge.
edges = top.dbbox()
tab = cin.center().x
top.shapes(M5).insert(draw.box(tab - 2.5, cin.bottom - 5.5, tab + 2.5, cin.bottom - 0.6))
draw.label(top, "Metal5", "IN", tab, cin.bottom - 4.0, draw.box(tab - 2.5, cin.bottom - 5.5, tab + 2.5, cin.bottom - 2.5))
top.shapes(M5).insert(draw.box(cout.right + 0.6, 9.0, edges.right, 13.0))
draw.label(top, "Metal5", "OUT", edges.right - 2.0, 11.0, draw.box(edges.right - 4.0, 9.0, edges.right, 13.0))

layout.write(out)

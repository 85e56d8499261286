"""The drawings of lna and lna_stage: the signal path from left to right, bias and supply below their stage."""

from .drawing import Drawing

# xschem's y grows downwards; the signal row holds the bases of the lower devices
SIGNAL_Y = 0
CASCODE_Y = -260
OUTPUT_Y = -340
MIRROR_Y = 420
# the LNA's rows stand further apart than lna_stage's, to make room for the transistors' connections
LNA_CASCODE_Y = -420
LNA_OUTPUT_Y = -560
STAGE2_X = 640


def _substrate(d, name):
    """An HBT's substrate pin to ground beside it."""
    x, y = d.at(f"{name}.bn")
    d.wire((x, y), (x + 30, y))
    d.ground((x + 30, y))


def _body(d, name, net):
    """A MOS device's body pin to its supply or ground by a label."""
    d.label(f"{name}.b", net, side="right")


def _cascode(d, x, lower, upper, degeneration, via, feed, damping, bypass, bypass_via, bypass_joint,
             high=None):
    """A cascode stage at x: lower device on the signal row, its degeneration line and via below, the upper
    device above with its base fed from VCC and bypassed to the left.

    Every terminal but the lower base meets its element through its connection (K and the device's terminal), drawn
    here; the upper collector's ends at (x + 20, LNA_OUTPUT_Y).
    """
    top = LNA_CASCODE_Y
    d.place(lower, x, SIGNAL_Y, text="low")
    d.place(upper, x, top, text="low")
    for name in (lower, upper):
        _substrate(d, name)

    # emitter: the connection, then the degeneration line and its via to ground
    d.place(f"K{lower}E", x + 20, SIGNAL_Y + 110)
    d.place(degeneration, x + 20, SIGNAL_Y + 200)
    d.place(via, x + 20, SIGNAL_Y + 290)
    d.wire(f"{lower}.e", f"K{lower}E.a")
    d.name(f"{lower}E", (x + 20, SIGNAL_Y + 55))
    d.wire(f"K{lower}E.b", f"{degeneration}.a")
    d.name(d.devices[f"K{lower}E"].nodes["b"], (x + 20, SIGNAL_Y + 155))
    d.wire(f"{degeneration}.b", f"{via}.a")
    d.ground(f"{via}.b")

    # the cascode node between the two connections
    d.place(f"K{lower}C", x + 20, SIGNAL_Y - 100, rot=2)
    d.place(f"K{upper}E", x + 20, top + 100)
    d.wire(f"{lower}.c", f"K{lower}C.a")
    d.name(f"{lower}C", (x + 20, SIGNAL_Y - 50))
    d.wire(f"K{lower}C.b", f"K{upper}E.b")
    d.name(d.devices[f"K{lower}C"].nodes["b"], (x + 20, SIGNAL_Y - 160))
    d.wire(f"K{upper}E.a", f"{upper}.e")
    d.name(f"{upper}E", (x + 20, top + 50))

    # collector: its connection up to the output row
    d.place(f"K{upper}C", x + 20, top - 90, rot=2)
    d.wire(f"{upper}.c", f"K{upper}C.a")
    d.name(f"{upper}C", (x + 20, top - 45))
    d.wire(f"K{upper}C.b", (x + 20, LNA_OUTPUT_Y))

    # base: its connection to the node of RCB and RD, and RD's far end through the bypass's connection to CB
    node = (x - 160, top)
    d.place(f"K{upper}B", x - 90, top, rot=1, text="below")
    d.place(feed, x - 160, top - 60, text="right")
    d.place(damping, x - 220, top, rot=1, text="above")
    d.place(bypass_joint, x - 320, top, rot=1, text="below")
    d.place(bypass, x - 410, top + 60, flip=1, text="left")
    d.place(bypass_via, x - 410, top + 150, text="left")
    d.wire(f"{upper}.b", f"K{upper}B.a")
    d.name(f"{upper}B", (x - 40, top))
    d.wire(f"K{upper}B.b", node)
    d.name(d.devices[f"K{upper}B"].nodes["b"], (x - 140, top))
    d.wire(f"{feed}.n", node)
    d.supply(f"{feed}.p")
    d.wire(f"{damping}.p", node)
    d.wire(f"{damping}.n", f"{bypass_joint}.a")
    d.name(d.devices[bypass_joint].nodes["a"], (x - 270, top))
    d.wire(f"{bypass_joint}.b", (x - 410, top), f"{bypass}.plus")
    d.name(d.devices[bypass].nodes["plus"], (x - 410, top + 20))
    d.ground(f"{bypass}.bn")
    d.wire(f"{bypass}.minus", f"{bypass_via}.a")
    d.ground(f"{bypass_via}.b")

    # the second bypass straight down from the node, through its own rppd and connection
    if high is not None:
        resistor, joint, capacitor, capacitor_via = high
        d.place(resistor, x - 160, top + 80, text="left")
        d.place(joint, x - 160, top + 160, text="right")
        d.place(capacitor, x - 160, top + 240, text="right")
        d.place(capacitor_via, x - 160, top + 320, text="right")
        d.wire(node, f"{resistor}.p")
        d.wire(f"{resistor}.n", f"{joint}.a")
        d.name(d.devices[joint].nodes["a"], (x - 160, top + 120))
        d.wire(f"{joint}.b", f"{capacitor}.plus")
        d.name(d.devices[joint].nodes["b"], (x - 160, top + 200))
        d.ground(f"{capacitor}.bn")
        d.wire(f"{capacitor}.minus", f"{capacitor_via}.a")
        d.ground(f"{capacitor_via}.b")


def _collector_feed(d, x, line, feed, capacitor, via):
    """A collector stub from its node at (x, LNA_OUTPUT_Y) up to its own decoupling, fed from VCC through an rppd."""
    d.place(line, x, LNA_OUTPUT_Y - 60, rot=2, text="right")
    top = (x, LNA_OUTPUT_Y - 120)
    d.place(feed, x, LNA_OUTPUT_Y - 180, text="left")
    d.place(capacitor, x + 160, LNA_OUTPUT_Y - 60)
    d.place(via, x + 160, LNA_OUTPUT_Y + 30)
    d.wire((x, LNA_OUTPUT_Y), f"{line}.a")
    d.wire(f"{line}.b", top, f"{feed}.n")
    d.supply(f"{feed}.p")
    d.wire(top, (x + 160, LNA_OUTPUT_Y - 120), f"{capacitor}.plus")
    d.ground(f"{capacitor}.bn")
    d.wire(f"{capacitor}.minus", f"{via}.a")
    d.ground(f"{via}.b")


def _mirror(d, x, source, reference, base_resistor, capacitor, node):
    """The mirror under a stage: the PMOS copy of the bandgap's current into the reference device."""
    d.place(source, x, MIRROR_Y, text="low")
    d.supply(f"{source}.s")
    d.label(f"{source}.g", "BGG")
    _body(d, source, "VCC")
    junction = (x + 20, MIRROR_Y + 60)
    d.place(reference, x, MIRROR_Y + 140, text="low")
    d.place(base_resistor, x - 70, MIRROR_Y + 100, text="left")
    d.place(capacitor, x + 120, MIRROR_Y + 90, text="right")
    d.wire(f"{source}.d", junction, f"{reference}.c")
    d.wire(f"{base_resistor}.p", (x - 70, MIRROR_Y + 60), junction)
    d.wire(f"{base_resistor}.n", (x - 70, MIRROR_Y + 140), f"{reference}.b")
    d.ground(f"{reference}.e")
    _substrate(d, reference)
    d.wire(junction, (x + 120, MIRROR_Y + 60), f"{capacitor}.plus")
    d.ground(f"{capacitor}.minus")
    d.name(node, (x + 70, MIRROR_Y + 60), side="right")
    d.name(d.devices[reference].nodes["b"], (x - 30, MIRROR_Y + 140))


def _bandgap(d, x, y):
    """The current-mode bandgap with its OTA and start-up, under the mirrors."""
    # core: QBGA and RBGA on BGA, RBGP into the eight QBGB on BGQ, RBGB on BGB
    d.place("MBG1", x, y, text="low")
    d.place("MBG2", x + 250, y, text="low")
    for name in ("MBG1", "MBG2"):
        d.supply(f"{name}.s")
        d.label(f"{name}.g", "BGG")
        _body(d, name, "VCC")
    bga = (x + 20, y + 70)
    d.place("QBGA", x, y + 160, text="low")
    d.place("RBGA", x - 120, y + 140, text="left")
    d.wire("MBG1.d", bga, "QBGA.c")
    d.wire("QBGA.b", (x - 40, y + 160), (x - 40, y + 70), bga)
    d.wire("RBGA.p", (x - 120, y + 70), (x - 40, y + 70))
    d.ground("RBGA.n")
    d.ground("QBGA.e")
    _substrate(d, "QBGA")

    bgb = (x + 270, y + 60)
    d.place("RBGP", x + 270, y + 120, text="right")
    d.place("RBGB", x + 170, y + 120, text="left")
    d.wire("MBG2.d", bgb, "RBGP.p")
    d.wire(bgb, (x + 170, y + 60), "RBGB.p")
    d.name("BGB", (x + 230, y + 60))
    d.ground("RBGB.n")
    bus = y + 330
    d.wire("RBGP.n", (x + 270, bus))
    last = x + 270
    for k in range(1, 9):
        name = f"QBGB{k}"
        qx = x + 320 + 110 * (k - 1)
        d.place(name, qx, bus + 70, text="low")
        d.wire(f"{name}.c", (qx + 20, bus))
        d.wire(f"{name}.b", (qx - 20, bus))
        d.ground(f"{name}.e")
        _substrate(d, name)
        last = qx + 20
    d.wire((x + 270, bus), (last, bus))
    d.name("BGQ", (x + 270, bus - 60))

    # OTA: MBGN1 and MBGN2 on the tail RBGT, MBGP3 and MBGP4 as their load
    ox = x + 560
    d.place("MBGP3", ox, y, text="low")
    d.place("MBGP4", ox + 230, y, text="low")
    d.place("MBGN1", ox, y + 140, text="low")
    d.place("MBGN2", ox + 230, y + 140, text="low")
    d.place("RBGT", ox + 120, y + 250, text="right")
    for name in ("MBGP3", "MBGP4"):
        d.supply(f"{name}.s")
        _body(d, name, "VCC")
    for name in ("MBGN1", "MBGN2"):
        _body(d, name, "GND")
    bgl = (ox + 20, y + 70)
    d.wire("MBGP3.d", bgl, "MBGN1.d")
    d.wire("MBGP3.g", (ox - 40, y), (ox - 40, y + 70), bgl)
    d.wire(bgl, (ox + 150, y + 70), (ox + 150, y), "MBGP4.g")
    d.wire("MBGP4.d", "MBGN2.d")
    d.label("MBGN1.g", "BGB")
    d.label("MBGN2.g", "BGA")
    tail = (ox + 120, y + 200)
    d.wire("MBGN1.s", (ox + 20, y + 200), tail, (ox + 250, y + 200), "MBGN2.s")
    d.wire(tail, "RBGT.p")
    d.ground("RBGT.n")
    d.name("BGG", (ox + 250, y + 70), side="right")

    # start-up: MBGP6 pulls BGS up, MBGN6 pulls it down once BGA rises, MBGN5 pulls BGG down until then
    sx = ox + 480
    d.place("MBGP6", sx, y, text="low")
    d.place("MBGN6", sx, y + 140, text="low")
    d.place("MBGN5", sx + 230, y + 140, text="low")
    d.supply("MBGP6.s")
    _body(d, "MBGP6", "VCC")
    d.wire("MBGP6.g", (sx - 40, y), (sx - 40, y + 30))
    d.ground((sx - 40, y + 30))
    bgs = (sx + 20, y + 70)
    d.wire("MBGP6.d", bgs, "MBGN6.d")
    d.wire(bgs, (sx + 130, y + 70), (sx + 130, y + 140), "MBGN5.g")
    d.label("MBGN6.g", "BGA")
    d.ground("MBGN6.s")
    d.ground("MBGN5.s")
    d.label("MBGN5.d", "BGG", side="right")
    for name in ("MBGN6", "MBGN5"):
        _body(d, name, "GND")


def lna(point, design_dir):
    d = Drawing(point, design_dir)

    # supply: the pin, the on-chip decoupling and its damping branch
    d.port("VCC", (-720, -820))
    d.place("CVCC", -660, -790)
    d.place("VCVCC", -660, -700)
    d.place("RDAMP", -460, -790)
    d.place("CDAMP", -460, -700)
    d.place("VCDAMP", -460, -610)
    d.wire("port VCC", "CVCC.plus")
    d.wire((-660, -820), "RDAMP.p")
    d.ground("CVCC.bn")
    d.wire("CVCC.minus", "VCVCC.a")
    d.ground("VCVCC.b")
    d.wire("RDAMP.n", "CDAMP.plus")
    d.ground("CDAMP.bn")
    d.wire("CDAMP.minus", "VCDAMP.a")
    d.ground("VCDAMP.b")
    d.port("GND", (-720, -380))
    d.wire("port GND", (-680, -380))
    d.ground((-680, -380))

    # input network: CIN in series, the stub TLS1 to CS1 that also takes stage 1's bias through RB1, TLB1 to Q1
    d.port("RFIN", (-720, SIGNAL_Y))
    d.place("CIN", -620, SIGNAL_Y, rot=1, flip=1, text="above")
    d.place("TLB1", -420, SIGNAL_Y, rot=3, text="below")
    d.place("TLS1", -520, SIGNAL_Y + 60, text="left")
    d.place("CS1", -520, SIGNAL_Y + 180, flip=1, text="left")
    d.place("VCS1", -520, SIGNAL_Y + 270, text="left")
    d.place("RB1", -440, SIGNAL_Y + 120, rot=1, text="below")
    n1 = (-520, SIGNAL_Y)
    d.wire("port RFIN", "CIN.minus")
    d.ground("CIN.bn")
    d.wire("CIN.plus", n1, "TLB1.a")
    d.wire(n1, "TLS1.a")
    ns1 = (-520, SIGNAL_Y + 120)
    d.wire("TLS1.b", ns1, "CS1.plus")
    d.wire(ns1, "RB1.n")
    d.name("NS1", (-520, SIGNAL_Y + 100), side="right")
    d.label("RB1.p", "M1", side="right")
    d.ground("CS1.bn")
    d.wire("CS1.minus", "VCS1.a")
    d.ground("VCS1.b")

    # stage 1, its base's connection from TLB1
    _cascode(d, -200, "Q1", "Q2", "TLE1", "VE1", "RCB1", "RD1", "CB1", "VCB1", "KCB1", ("RH1", "KCH1", "CH1", "VCH1"))
    d.place("KQ1B", -290, SIGNAL_Y, rot=1, text="above")
    d.wire("Q1.b", "KQ1B.a")
    d.name("Q1B", (-240, SIGNAL_Y))
    d.wire("TLB1.b", "KQ1B.b")

    # interstage: TLD1 from Q2's connection, the stub TLC1 to its own decoupling, CIS down to Q3's base
    d.place("TLD1", -100, LNA_OUTPUT_Y, rot=3, text="above")
    d.wire((-180, LNA_OUTPUT_Y), "TLD1.a")
    n2 = (0, LNA_OUTPUT_Y)
    d.wire("TLD1.b", n2)
    _collector_feed(d, 0, "TLC1", "RF1", "CDEC1", "VCDEC1")
    d.place("CIS", 0, LNA_OUTPUT_Y + 60, text="right")
    d.wire(n2, "CIS.plus")
    d.ground("CIS.bn")

    # stage 2 with its bias at the base, and its base's connection from CIS
    _cascode(d, STAGE2_X, "Q3", "Q4", "TLE2", "VE3", "RCB2", "RD2", "CB2", "VCB2", "KCB2", ("RH2", "KCH2", "CH2", "VCH2"))
    d.place("KQ3B", STAGE2_X - 90, SIGNAL_Y, rot=1, text="above")
    d.place("RB2", STAGE2_X - 180, SIGNAL_Y + 60, rot=2, text="left")
    b3 = (STAGE2_X - 180, SIGNAL_Y)
    d.wire("Q3.b", "KQ3B.a")
    d.name("Q3B", (STAGE2_X - 40, SIGNAL_Y))
    d.wire("CIS.minus", (0, SIGNAL_Y), b3, "KQ3B.b")
    d.wire(b3, "RB2.n")
    d.label("RB2.p", "M2", side="right")

    # output network: TLD2 from Q4's connection, the stub TLC2 to its own decoupling, COUT down to the output row
    d.place("TLD2", STAGE2_X + 100, LNA_OUTPUT_Y, rot=3, text="above")
    d.wire((STAGE2_X + 20, LNA_OUTPUT_Y), "TLD2.a")
    n3 = (STAGE2_X + 200, LNA_OUTPUT_Y)
    d.wire("TLD2.b", n3)
    _collector_feed(d, STAGE2_X + 200, "TLC2", "RF2", "CDEC2", "VCDEC2")
    d.place("COUT", STAGE2_X + 200, LNA_OUTPUT_Y + 60, text="right")
    d.wire(n3, "COUT.plus")
    d.ground("COUT.bn")
    d.port("RFOUT", (STAGE2_X + 510, SIGNAL_Y))
    d.wire("COUT.minus", (STAGE2_X + 200, SIGNAL_Y), "port RFOUT")

    # bias: a mirror under each stage, the bandgap under both
    _mirror(d, -300, "MO1", "QR1", "RBR1", "CM1", "M1")
    _mirror(d, STAGE2_X - 100, "MO2", "QR2", "RBR2", "CM2", "M2")
    _bandgap(d, -560, 760)

    # instances in the design point's order, so the netlists keep theirs
    d.order = [device.name for device in point.devices]
    return d


def lna_stage(point, design_dir):
    d = Drawing(point, design_dir)

    # supply pin with the decoupling, and the ground pin
    d.port("VCC", (-640, -460))
    d.place("CDEC", -560, -430)
    d.wire("port VCC", "CDEC.plus")
    d.ground("CDEC.minus")
    d.port("GND", (-640, -360))
    d.wire("port GND", (-600, -360))
    d.ground((-600, -360))

    # input: CIN in series to Q1's base, the bias through RB from the mirror below
    d.port("IN", (-640, SIGNAL_Y))
    d.place("CIN", -520, SIGNAL_Y, rot=1, text="above")
    b1 = (-400, SIGNAL_Y)
    d.place("RB", -400, SIGNAL_Y + 60, rot=2, text="left")
    d.wire("port IN", "CIN.minus")
    d.wire("CIN.plus", b1)
    d.wire(b1, "RB.n")

    # the cascode with TLE from Q1's emitter to the ground
    d.place("Q1", -200, SIGNAL_Y, text="low")
    d.place("Q2", -200, CASCODE_Y, text="low")
    d.place("TLE", -180, SIGNAL_Y + 90)
    d.wire(b1, "Q1.b")
    d.wire("Q1.e", "TLE.a")
    d.name("E1", (-180, SIGNAL_Y + 50))
    d.ground("TLE.b")
    d.wire("Q1.c", "Q2.e")
    for name in ("Q1", "Q2"):
        _substrate(d, name)
    node = (-280, CASCODE_Y)
    d.place("RCB", -280, CASCODE_Y - 60, text="right")
    d.place("RD", -340, CASCODE_Y, rot=1, text="above")
    d.place("CB", -400, CASCODE_Y + 60, text="left")
    d.wire("Q2.b", node)
    d.name("VB2", (-230, CASCODE_Y))
    d.wire("RCB.n", node)
    d.supply("RCB.p")
    d.wire("RD.p", node)
    d.wire("RD.n", (-400, CASCODE_Y), "CB.plus")
    d.name("VB2D", (-400, CASCODE_Y + 20))
    d.ground("CB.minus")

    # output: TLC from Q2's collector to VCC, COUT in series to OUT
    d.place("TLC", -80, OUTPUT_Y - 60, rot=2, text="left")
    d.place("COUT", 0, OUTPUT_Y, rot=3, text="above")
    c2 = (-80, OUTPUT_Y)
    d.wire("Q2.c", (-180, OUTPUT_Y), c2, "COUT.plus")
    d.wire(c2, "TLC.a")
    d.supply("TLC.b")
    d.port("OUT", (120, OUTPUT_Y))
    d.wire("COUT.minus", "port OUT")

    # mirror: RREF from VCC into QR, RBR in its base for the base current of Q1 through RB
    bus = SIGNAL_Y + 120
    d.place("RREF", -320, bus - 30, text="right")
    d.place("QR", -540, bus + 80, text="low")
    d.place("RBR", -600, bus + 40, text="left")
    d.place("CM", -440, bus + 30, text="right")
    d.supply("RREF.p")
    d.wire((-600, bus), (-320, bus))
    d.wire("RREF.n", (-320, bus))
    d.wire("RB.p", (-400, bus))
    d.wire((-520, bus), "QR.c")
    d.wire((-600, bus), "RBR.p")
    d.wire("RBR.n", (-600, bus + 80), "QR.b")
    d.ground("QR.e")
    _substrate(d, "QR")
    d.wire((-440, bus), "CM.plus")
    d.ground("CM.minus")

    # instances in the order the hand-drawn sheet had, so the netlists keep theirs
    d.order = ["RREF", "RBR", "QR", "CM", "RB", "CIN", "RCB", "RD", "CB", "Q2", "Q1", "TLE", "TLC", "COUT", "CDEC"]
    return d


DRAWINGS = {"lna": lna, "lna_stage": lna_stage}
DIRECTIONS = {"lna": {"RFIN": "in", "RFOUT": "out"}, "lna_stage": {"IN": "in", "OUT": "out"}}
NOTES = {
    "lna": ("Two cascode stages between 50 ohm GSG pads, the signal from RFIN on the left to RFOUT on the right, "
            "each stage's mirror below it and the bandgap below both.",
            "Lines are TopMetal2 (w, length). Each transistor's terminal meets its element through a connection K "
            "(stack and run, um). The LVS view shorts each line, via stack and connection and drops the labels of "
            "the nets they merge."),
    "lna_stage": ("One cascode stage with its mirror, sized by the hand calculation in the notes on lna_stage.",
                  "Lines are TopMetal2 (w, length). The LVS view shorts each line and drops the labels of the nets "
                  "it merges, so E1 joins GND and C2 joins VCC."),
}

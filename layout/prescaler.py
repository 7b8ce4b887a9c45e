# prescaler layout, run as: klayout -zz -rd out=build/gds/prescaler.gds -r layout/prescaler.py
# with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout, so that the kit's PCells are loaded
import os

import klayout.db as db

KIT_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("prescaler")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0), "via1": (19, 0),
    "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "nwell": (31, 0), "via3": (49, 0), "m4": (50, 0),
    "via4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0), "tv2": (133, 0), "tm2": (134, 0),
    "nbulay": (32, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
VIAS = ["via1", "via2", "via3", "via4", "tv1", "tv2"]
# cut size, and the pad that encloses it on the metals below and above
CUT = {"via1": 0.19, "via2": 0.19, "via3": 0.19, "via4": 0.19, "tv1": 0.42, "tv2": 0.9}
PAD = {"via1": 0.4, "via2": 0.4, "via3": 0.4, "via4": 0.4, "tv1": 1.64, "tv2": 2.0}


def layer(name):
    return layout.layer(*LAYERS[name])


def rect(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hwire(name, x1, x2, y, width=0.3):
    rect(name, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vwire(name, x, y1, y2, width=0.3):
    rect(name, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def via(lower, upper, x, y):
    """Cuts and pads from metal lower up to metal upper at one point."""
    first, last = METALS.index(lower), METALS.index(upper)
    for level in range(first, last):
        cut = VIAS[level]
        half, pad = CUT[cut] / 2, PAD[cut] / 2
        rect(cut, x - half, y - half, x + half, y + half)
        below = max(pad, PAD[VIAS[level - 1]] / 2) if level > first else pad
        rect(METALS[level], x - below, y - below, x + below, y + below)
        rect(METALS[level + 1], x - pad, y - pad, x + pad, y + pad)


def label(metal, text, x, y):
    number, _ = LAYERS[metal]
    top.shapes(layout.layer(number, 25)).insert(db.DText(text, x, y))


_pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in _pcells:
        _pcells[key] = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
        if _pcells[key] is None:
            raise RuntimeError(f"no PCell {name}")
    return _pcells[key]


def place(cell, x, y, mirror=False):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(x, y))))


_kit = db.Layout()
_kit.read(KIT_GDS)
NPN = layout.create_cell("npn13G2")
NPN.copy_tree(_kit.cell("npn13G2"))


# kit npn13G2, origin at the emitter: base m1 below, collector m1 above, emitter on m2
def npn(x, y):
    place(NPN, x, y)
    return {"b": (x, y - 1.14), "c": (x, y + 1.13), "e": (x, y)}


def rppd(x, y, width, length):
    """Vertical rppd with its body's lower left corner at (x, y). Returns the two terminal centres."""
    place(pcell("rppd", w=f"{width}u", l=f"{length}u"), x, y)
    return (x + width / 2, y - 0.28), (x + width / 2, y + length + 0.28)


def collector_via(x, y):
    """Via onto a collector stripe without an m1 pad, which would come too near the emitter."""
    rect("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect("m2", x - 0.3, y - 0.1, x + 0.3, y + 0.1)


def base_tap(device, side=1, reach=1.3):
    """Base brought out beside the device on m2, clear of the emitter's m2."""
    x, y = device["b"]
    rect("m1", x, y - 0.12, x + side * (reach + 0.25), y + 0.12)
    via("m1", "m2", x + side * reach, y)
    return x + side * reach, y


# floorplan, in um
PITCH = 26.0                  # stage pitch, six stages in the order c b d a e f from west to east
CENTRE = PITCH / 2
ORDER = ["c", "b", "d", "a", "e", "f"]
SPREAD = 4.5                  # npn13G2 cells overlap their outer rings at this pitch
RAIL_VSS = (-3.0, 0.0)
RESISTOR_TOP = 43.8           # tail resistors hang below this line
BUS_Y = {"vt": 44.8, "s0": 45.4, "s1": 46.0, "s2": 46.6, "s3": 47.2}
TAIL_Y = 49.5
ROW1_Y = TAIL_Y + 6.0
ROW2_Y = TAIL_Y + 12.0
TRACK_Y0 = 66.0               # ring tracks, p lanes below n lanes
TRACK_PITCH = 1.0
TRACK_METAL, TRACK_WIDTH = "m4", 0.24
CROSS_Y = (71.8, 72.6)        # collector crossings on m4
SPINE_Y = 73.6
RAIL_VDD33 = (SPINE_Y + 32.1, SPINE_Y + 34.1)
GATE_Y = {"g0": RAIL_VDD33[1] + 5.0, "g1": RAIL_VDD33[1] + 5.6, "g2": RAIL_VDD33[1] + 6.2, "g3": RAIL_VDD33[1] + 6.8}

# injection lines on TopMetal2, and the divide-by-3 capacitors' sizes and inputs of their p and n nodes
LINES = {"INP": SPINE_Y + 14.5, "INN": SPINE_Y + 20.5}
DIVIDE3 = {"b": (2.5, "INP", "INN"), "d": (2.5, "INN", "INP"), "f": (3.5, "INP", "INN")}
DIVIDE2 = {"b": "INP", "d": "INN"}
# delay capacitors, where the drawn wiring leaves a node lighter than the ring's balance needs
DELAY = {"b": 1.27}
# output buffer, above stage a
BUFFER_PAIR = 20.0
VSS_NORTH = (115.1, 116.1)
VBN_Y = 117.0
BUFFER_TAIL_Y = 124.0
FOLLOWER_Y = 130.0
VDD33_NORTH = (134.0, 135.0)
# tail bias and trim decode east of the ring, which takes VBN in on m4 a micron lower
EAST = 157.0
EAST_VBN_Y = 116.0

# tail devices: offset from the stage centre, base line, emitter resistor width and length
TAILS = [(0.0, "vt", 1.0, 4.6), (-4.5, "s0", 0.5, 42.6), (4.5, "s1", 0.5, 25.6), (-9.0, "s2", 1.0, 25.0),
         (9.0, "s3", 1.0, 12.6)]
# load resistors of the p side: centre offset, width and length. The longest lie outermost, so that the buffer's
# pair fits above the short ones in the middle of stage a.
LOADS = {"seg0": (-10.43, 0.5, 30.2), "seg1": (-9.11, 0.5, 18.97), "seg2": (-7.79, 0.5, 9.95),
         "main": (-6.22, 1.0, 4.79), "seg3": (-4.65, 0.5, 4.85)}
# load switches: segment, gate line, width, fingers, the active's left edge from the stage centre and its bottom
# above the segment's top, whether the device is flipped so that its source is on the right, and the side of its
# well tie. Each switch stands just above its own segment's top, because wire on the node between them hangs on
# the ring node through the segment while the switch is off, and 2.5 to 4.4 fF there moved the ratio of the two
# loop frequencies by 0.3 over the codes.
SWITCHES = [("seg0", "g0", 1.65, 1, -11.41, 1.29, False, -1), ("seg1", "g1", 2.6, 1, -9.06, 1.32, True, 1),
            ("seg2", "g2", 5.2, 2, -7.74, 1.34, False, 1), ("seg3", "g3", 10.4, 4, -5.32, 1.64, False, 1)]


def tail(cx):
    """Five tail devices on one collector bar, each emitter resistor below its device."""
    for offset, bus, width, length in TAILS:
        device = npn(cx + offset, TAIL_Y)
        x0 = cx + offset - width / 2
        low, high = rppd(x0, RESISTOR_TOP - length, width, length)
        vwire("m2", cx + offset, TAIL_Y - 0.6, high[1])
        via("m1", "m2", *high)
        vwire("m1", low[0], low[1], RAIL_VSS[1], 0.4)
        bx, by = base_tap(device)
        vwire("m2", bx, by, BUS_Y[bus])
        via("m2", "m3", bx, BUS_Y[bus])
    rect("m1", cx - 9.925, TAIL_Y + 1.01, cx + 9.925, TAIL_Y + 1.6)


def to_tail_bar(x, y_from):
    """An emitter on m2 taken down to the tail's collector bar."""
    vwire("m2", x, y_from, TAIL_Y + 1.3)
    via("m1", "m2", x, TAIL_Y + 1.3)


def load(cx, side):
    """One side's load resistors on the spine, each switch just above its segment's top. The n side is the
    mirror image of the p side about the stage centre."""
    def at(x):
        return x if side == "p" else 2 * cx - x

    def box(name, x1, y1, x2, y2):
        rect(name, at(x1), y1, at(x2), y2)

    tops, wells = {}, {}
    for name, (offset, width, length) in LOADS.items():
        _, high = rppd(at(cx + offset) - width / 2, SPINE_Y + 0.43, width, length)
        via("m1", "m2", *high)
        tops[name] = cx + offset, high[1]

    # main segment to the supply, through the seg3 switch's source line
    mx, my = tops["main"]
    via("m2", "m3", at(mx), my)

    for segment, gate, width, fingers, offset, rise, flip, tie_side in SWITCHES:
        finger, x0, span = width / fingers, cx + offset, 0.83 * fingers + 0.3
        y0 = round(tops[segment][1] + rise, 2)
        sign = -1 if flip else 1
        # a flipped device is placed by its right edge and runs leftwards
        origin = x0 + (span if flip else 0)
        place(pcell("pmosHV", w=f"{width}u", l="0.45u", ng=fingers), at(origin), y0, mirror=(side == "n") != flip)
        stripes = [origin + sign * (0.15 + 0.83 * k) for k in range(fingers + 1)]
        drains, sources = stripes[1::2], stripes[0::2]

        # drains to the segment's top
        top_y = y0 + finger - 0.35
        for x in drains:
            via("m1", "m2", at(x), top_y)
        if len(drains) > 1:
            hwire("m2", at(drains[0]), at(drains[-1]), top_y)
        rx, ry = tops[segment]
        dx = min(drains, key=lambda x: abs(x - rx))
        vwire("m2", at(dx), top_y, ry)
        hwire("m2", at(rx), at(dx), ry)

        # sources to the supply on m3, and the well tie beside the outer source
        low_y = y0 + 0.35
        for x in sources:
            via("m1", "m3", at(x), low_y)
        if len(sources) > 1:
            hwire("m3", at(sources[0]), at(sources[-1]), low_y)
        outer = max(sources) if tie_side > 0 else min(sources)
        tie = x0 + span + 0.4 if tie_side > 0 else x0 - 1.4
        place(pcell("ntap1", w="1u", l="1u"), min(at(tie), at(tie + 1.0)), y0)
        box("m1", outer, y0, tie + 0.5, y0 + 0.3)

        # one well over the device and its tie, with the buried layer that the tie draws, so that the two
        # merge; the seg3 wells of the two sides meet at the stage centre
        west, east = min(x0 - 0.62, tie - 0.24), max(x0 + span + 0.62, tie + 1.24)
        if segment == "seg3":
            east = cx
        wells[segment] = west, y0 - 0.62, east, y0 + finger + 0.62
        for name in ("nwell", "nbulay"):
            box(name, *wells[segment])
        if segment == "seg3":
            hwire("m3", at(mx), at(outer), low_y)
            vwire("m3", at(mx), my, low_y)
        if y0 < RAIL_VDD33[0]:
            vwire("m3", at(outer), low_y, RAIL_VDD33[0] + 0.5)

        # gate bar above the fingers, contacted over the first finger and taken up to its line
        gx0, gx1 = origin + sign * 0.34, origin + sign * (0.34 + 0.83 * (fingers - 1) + 0.45)
        box("poly", gx0, y0 + finger + 0.1, gx1, y0 + finger + 0.65)
        gx, gy = at(origin + sign * 0.565), y0 + finger + 0.45
        rect("cont", gx - 0.08, gy - 0.08, gx + 0.08, gy + 0.08)
        rect("m1", gx - 0.2, gy - 0.13, gx + 0.2, gy + 0.4)
        via("m1", "m2", gx, gy + 0.2)
        vwire("m2", gx, gy, GATE_Y[gate])
        via("m2", "m3", gx, GATE_Y[gate])

    # the seg2 and seg3 wells lie closer than their buried layers may, so they are joined
    upper, lower = wells["seg2"], wells["seg3"]
    for name in ("nwell", "nbulay"):
        box(name, max(upper[0], lower[0]), lower[3], min(upper[2], lower[2]), upper[1])
    return {name: (at(x), y) for name, (x, y) in tops.items()}


def stage(index, mux=False):
    """One ring stage. A plain stage crosses its collectors, so that its left output is OUTP like its
    left input INP; the mux's pairs already take the ring's inversion and run straight."""
    cx = index * PITCH + CENTRE
    tail(cx)
    rect("m1", cx - 12.8, SPINE_Y - 0.3, cx - 0.25, SPINE_Y + 0.3)
    rect("m1", cx + 0.25, SPINE_Y - 0.3, cx + 12.8, SPINE_Y + 0.3)
    load(cx, "p")
    load(cx, "n")
    bases = {}
    if not mux:
        left, right = npn(cx - 2.25, ROW2_Y), npn(cx + 2.25, ROW2_Y)
        for device in (left, right):
            to_tail_bar(device["e"][0], ROW2_Y - 0.6)
        # crossed collectors, the two paths mirror images of equal length
        for device, sign, y in ((left, 1, CROSS_Y[0]), (right, -1, CROSS_Y[1])):
            x, yc = device["c"]
            collector_via(x, yc)
            vwire("m2", x, yc + 0.05, y)
            via("m2", "m4", x, y)
            hwire("m4", x, x + sign * 5.1, y)
            via("m2", "m4", x + sign * 5.1, y)
            vwire("m2", x + sign * 5.1, y, SPINE_Y)
            via("m1", "m2", x + sign * 5.1, SPINE_Y)
        bases["in"] = (left["b"], right["b"])
    else:
        qan, qbn = npn(cx - 6.75, ROW2_Y), npn(cx - 2.25, ROW2_Y)
        qbp, qap = npn(cx + 2.25, ROW2_Y), npn(cx + 6.75, ROW2_Y)
        qsa, qsb = npn(cx - 2.25, ROW1_Y), npn(cx + 2.25, ROW1_Y)
        for device in (qsa, qsb):
            to_tail_bar(device["e"][0], ROW1_Y - 0.6)
        # the select row's rings overlap the tail's, and pSD fills the notch between them
        rect("psd", cx - 7.85, ROW1_Y - 3.4, cx + 7.85, TAIL_Y + 3.8)
        for device in (qan, qbn, qbp, qap):
            x, yc = device["c"]
            collector_via(x, yc)
            vwire("m2", x, yc + 0.05, SPINE_Y)
            via("m1", "m2", x, SPINE_Y)
        # select a into the outer pair on an m1 bar, select b into the inner pair
        ea = ROW1_Y + 1.75
        rect("m1", cx - 6.9, ea - 0.15, cx + 6.9, ea + 0.15)
        rect("m1", cx - 2.55, ROW1_Y + 1.1, cx - 1.95, ea)
        for device in (qan, qap):
            vwire("m2", device["e"][0], ROW2_Y - 0.6, ea)
            via("m1", "m2", device["e"][0], ea)
        eb = ROW1_Y + 3.0
        collector_via(cx + 2.25, ROW1_Y + 1.13)
        vwire("m2", cx + 2.25, ROW1_Y + 1.18, ROW2_Y - 0.6)
        vwire("m2", cx - 2.25, ROW2_Y - 0.6, eb)
        via("m2", "m3", cx - 2.25, eb)
        via("m2", "m3", cx + 2.25, eb)
        hwire("m3", cx - 2.25, cx + 2.25, eb)
        bases["d"] = (qan["b"], qap["b"])
        bases["f"] = (qbn["b"], qbp["b"])
        bases["select"] = (base_tap(qsa, -1), base_tap(qsb))
    return cx, bases


def rails(x1, x2):
    rect("m1", x1, RAIL_VSS[0], x2, RAIL_VSS[1])
    rect("m2", x1, RAIL_VSS[0], x2, RAIL_VSS[1])
    rect("m3", x1, RAIL_VSS[0], x2, RAIL_VSS[1])
    x = x1 + 1.0
    while x < x2 - 1.0:
        via("m1", "m3", x, RAIL_VSS[0] + 0.6)
        via("m1", "m3", x, RAIL_VSS[0] + 2.4)
        x += 2.0
    x = x1 + 0.5
    while x + 10.5 < x2:
        place(pcell("ptap1", w="10u", l="1u"), x, RAIL_VSS[0] + 1.0)
        x += 12.0
    rect("m3", x1, RAIL_VDD33[0], x2, RAIL_VDD33[1])
    for bus, y in BUS_Y.items():
        hwire("m3", x1, x2, y)
    for gate, y in GATE_Y.items():
        hwire("m3", x1, x2, y)


# ring hops: the node, its p lane (the n lane is three above), and the drop offset of its output. Every hop
# leaves its source and reaches its destination at the same offset, so its p and n wires are of equal length,
# and no p wire runs beside the n wire of its own node.
HOPS = {
    "a": (2, 0.9, [("b", "in")]),
    "b": (0, 9.0, [("c", "in")]),
    "c": (1, 0.9, [("d", "in")]),
    "d": (0, 9.0, [("a", "d"), ("e", "in")]),
    "e": (2, 0.9, [("f", "in")]),
    "f": (1, 4.5, [("a", "f")]),
}


def hop(node, centres, inputs):
    track, offset, targets = HOPS[node]
    source = centres[node]
    ends = [source] + [centres[name] for name, _ in targets]
    for sign, side, lane in ((-1, 0, track), (1, 1, track + 3)):
        y = TRACK_Y0 + TRACK_PITCH * lane
        x = source + sign * offset
        via("m1", "m2", x, SPINE_Y)
        vwire("m2", x, SPINE_Y, y)
        via("m2", TRACK_METAL, x, y)
        hwire(TRACK_METAL, min(ends) + sign * offset, max(ends) + sign * offset, y, TRACK_WIDTH)
        for name, pair in targets:
            tx = centres[name] + sign * offset
            bx, by = inputs[name][pair][side]
            via("m2", TRACK_METAL, tx, y)
            vwire("m2", tx, y, by)
            via("m1", "m2", tx, by)
            rect("m1", min(tx, bx) - 0.15, by - 0.12, max(tx, bx) + 0.15, by + 0.12)


def divide3(cx, size, inputs):
    """Injection into the load nodes, through a resistor standing on each spine and a capacitor above it."""
    for sign, source in zip((-1, 1), inputs):
        x = cx + sign * 12.0
        _, high = rppd(x - 0.5, SPINE_Y + 0.43, 1.0, 1.8)
        via("m1", "m5", *high)
        xc, yc = cx + sign * 10.0, SPINE_Y + 7.5
        place(pcell("cmim", w=f"{size}u", l=f"{size}u"), xc - size / 2, yc - size / 2)
        rect("m5", x - 0.3, high[1] - 0.3, x + 0.3, yc)
        rect("tm1", xc - 0.95, yc, xc + 0.95, LINES[source] + 1.0)
        via("tm1", "tm2", xc, LINES[source])


def delay(cx, size):
    """A capacitor from each spine to a ground plate on TopMetal1, fed from the tail's ground strap."""
    for sign in (-1, 1):
        x = cx + sign * 2.0
        via("m1", "m5", x, SPINE_Y)
        place(pcell("cmim", w=f"{size}u", l=f"{size}u"), x - size / 2, SPINE_Y - 0.2)
    rect("tm1", cx - 3.0, SPINE_Y - 0.6, cx + 3.0, SPINE_Y + 1.5)
    via("m1", "tm1", cx, 30.0)
    rect("tm1", cx - 0.82, 30.0, cx + 0.82, SPINE_Y + 1.0)


def divide2(cx, source):
    """Injection into the tail node, through a resistor beside the pair's row and a capacitor over the loads."""
    x = cx + 7.0
    low, high = rppd(x - 0.5, 54.3, 1.0, 3.6)
    rect("m1", x - 0.23, TAIL_Y + 1.3, x + 0.23, low[1])
    via("m1", "m5", *high)
    plate = SPINE_Y + 12.0
    rect("m5", x - 0.3, high[1] - 0.3, x + 0.3, plate)
    rect("m5", cx + 5.5, plate - 1.0, x + 0.3, plate + 1.0)
    place(pcell("cmim", w="12u", l="12u"), cx - 6.0, plate)
    via("tm1", "tm2", cx, LINES[source])


def buffer(cx):
    """Output buffer of ring node a: its pair in the middle of stage a's loads, the rest above the gate lines."""
    # the pair stands above the seg2 switches, its bases tapped towards the centre onto the hop drops of a
    qop, qon = npn(cx - 2.25, SPINE_Y + BUFFER_PAIR), npn(cx + 2.25, SPINE_Y + BUFFER_PAIR)
    for device, side in ((qop, 1), (qon, -1)):
        bx, by = base_tap(device, side, reach=1.35)
        vwire("m2", bx, SPINE_Y, by)
        via("m1", "m2", bx, SPINE_Y)
    hwire("m2", cx - 2.25, cx + 2.25, SPINE_Y + BUFFER_PAIR)
    via("m2", "m5", cx, SPINE_Y + BUFFER_PAIR)

    # tails, each emitter resistor below its device
    tails = [npn(cx + offset, BUFFER_TAIL_Y) for offset in (-4.5, 0.0, 4.5)]
    for device in tails:
        x = device["e"][0]
        low, high = rppd(x - 0.5, BUFFER_TAIL_Y - 5.7 - 1.7, 1.0, 1.7)
        vwire("m2", x, BUFFER_TAIL_Y - 0.6, high[1])
        via("m1", "m2", *high)
        via("m1", "m3", x, VSS_NORTH[1] + 0.15)
        rect("m1", x - 0.23, VSS_NORTH[1] + 0.15, x + 0.23, low[1])
        bx, by = base_tap(device)
        vwire("m2", bx, by, VBN_Y)
        via("m2", "m4", bx, VBN_Y)
    x, y = tails[1]["c"]
    collector_via(x, y)
    vwire("m2", x, y + 0.05, y + 1.1)
    via("m2", "m5", x, y + 1.1)
    vwire("m5", cx, SPINE_Y + BUFFER_PAIR, y + 1.1)

    # followers, their loads and the outputs
    followers = {"n": npn(cx - 4.5, FOLLOWER_Y), "p": npn(cx + 4.5, FOLLOWER_Y)}
    for (side, follower), pair, tail, sign in zip(followers.items(), (qop, qon), (tails[0], tails[2]), (-1, 1)):
        x, y = pair["c"]
        collector_via(x, y)
        base = follower["b"][1]
        vwire("m2", x, y + 0.05, base)
        via("m1", "m2", x, base)
        load_x = cx + sign * 9.5
        rect("m1", min(x, load_x) - 0.15, base - 0.12, max(x, load_x) + 0.15, base + 0.12)
        _, high = rppd(load_x - 0.5, base + 0.28, 1.0, 2.1)
        via("m1", "m2", *high)
        vwire("m2", load_x, high[1], sum(VDD33_NORTH) / 2)
        via("m2", "m3", load_x, sum(VDD33_NORTH) / 2)
        fx, fy = follower["c"]
        collector_via(fx, fy)
        vwire("m2", fx, fy + 0.05, sum(VDD33_NORTH) / 2)
        via("m2", "m3", fx, sum(VDD33_NORTH) / 2)
        tx, ty = tail["c"]
        collector_via(tx, ty)
        vwire("m2", tx, ty + 0.05, FOLLOWER_Y - 0.6)
        label("m2", "OUT" + side.upper(), tx, ty + 1.0)

    # north supplies, the 3.3 V one strapped down to the rail on m5
    rect("m3", cx - 12.0, *VDD33_NORTH[:1], cx + 12.0, VDD33_NORTH[1])
    for x in (cx - 11.0, cx + 11.0):
        via("m3", "m5", x, sum(VDD33_NORTH) / 2)
        via("m3", "m5", x, sum(RAIL_VDD33) / 2)
        vwire("m5", x, sum(RAIL_VDD33) / 2, sum(VDD33_NORTH) / 2, 1.0)


def select(cx, bases):
    """The modulus control from the counters, on m5 from the north edge down to the select pair."""
    for (bx, by), name in zip(bases, ("MCN", "MCP")):
        via("m2", "m5", bx, by)
        vwire("m5", bx, by, VDD33_NORTH[1] + 1.0)
        label("m5", name, bx, VDD33_NORTH[1] + 0.8)


def gate_contact(x1, x2, edge, side, x):
    """Poly bar across gate ends x1 to x2 beyond an activ edge (side 1 above, -1 below), contacted at x.
    Returns the via point on its m1 pad."""
    rect("poly", min(x1, x - 0.2), edge + side * 0.1, max(x2, x + 0.2), edge + side * 0.65)
    y = edge + side * 0.45
    rect("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect("m1", x - 0.2, y - side * 0.13, x + 0.2, y + side * 0.4)
    return x, y + side * 0.2


def east(x0):
    """Tail bias and the four trim decoders, east of the ring from x0 to x0 + 29."""
    right = x0 + 29.0
    north = (128.0, 130.0)
    vbn_y = 116.0
    strap = x0 + 28.15
    lanes = [x0 + 25.1 + 0.7 * k for k in range(4)]
    resistor_top = 43.3

    # vss rails and strap
    for metal in ("m1", "m2", "m3"):
        rect(metal, x0, RAIL_VSS[0], right, RAIL_VSS[1])
    for metal in ("m1", "m3"):
        rect(metal, x0, north[0], right, north[1])
    place(pcell("ptap1", w="27u", l="1u"), x0 + 1.0, RAIL_VSS[0] + 1.0)
    place(pcell("ptap1", w="26u", l="1u"), x0 + 1.0, north[0] + 0.5)
    x = x0 + 1.0
    while x < right - 0.5:
        for y in (RAIL_VSS[0] + 0.6, RAIL_VSS[0] + 2.4, north[0] + 0.25, north[1] - 0.25):
            via("m1", "m3", x, y)
        x += 2.0
    rect("m4", strap - 0.5, RAIL_VSS[0], strap + 0.5, north[1])
    for x in (strap - 0.25, strap + 0.25):
        for y in (RAIL_VSS[0] + 0.6, RAIL_VSS[0] + 2.4, north[0] + 0.25, north[1] - 0.25):
            via("m3", "m4", x, y)

    # bus ends from the ring
    rect("m3", x0, BUS_Y["vt"] - 0.15, x0 + 21.64, BUS_Y["vt"] + 0.15)
    for k in range(4):
        y = BUS_Y[f"s{k}"]
        rect("m3", x0, y - 0.15, x0 + 14.35 + 2.0 * k, y + 0.15)
        y = GATE_Y[f"g{k}"]
        rect("m3", x0, y - 0.15, x0 + 1.65 + 6.7 * k, y + 0.15)
    rect("m3", x0, RAIL_VDD33[0], x0 + 28.1, RAIL_VDD33[1])

    # resistors to ground
    tops = {}
    for node, x, width, length in (("e0", 0.75, 0.5, 15.1), ("vt", 2.1, 0.5, 30.0), ("e2", 12.0, 1.0, 4.95)):
        low, tops[node] = rppd(x0 + x, resistor_top - length, width, length)
        via("m1", "m2", *tops[node])
        vwire("m1", low[0], low[1], RAIL_VSS[1], 0.4)
    vwire("m2", tops["vt"][0], tops["vt"][1], BUS_Y["vt"])
    via("m2", "m3", tops["vt"][0], BUS_Y["vt"])

    # rsil halves side by side, rp above the second
    for x in (25.35, 26.7):
        place(pcell("rsil", w="0.5u", l="79u"), x0 + x, 1.5)
    rect("m1", x0 + 25.37, 1.17, x0 + 27.18, 1.43)
    _, tops["d"] = rppd(x0 + 26.7, 82.2, 0.5, 2.69)
    rect("m1", x0 + 26.75, 80.6, x0 + 27.15, 82.0)
    via("m1", "m3", *tops["d"])
    tops["h"] = (x0 + 25.6, 80.7)
    via("m1", "m2", *tops["h"])

    # trim decoders, 1.2 v part
    for k in range(4):
        cx = x0 + 14.0 + 2.0 * k
        place(pcell("nmos", w="0.5u", l="0.13u"), cx, 37.5)
        place(pcell("pmos", w="1u", l="0.13u"), cx, 40.0)
        rect("poly", cx + 0.34, 38.0, cx + 0.47, 40.0)
        rect("poly", cx + 0.34, 38.85, cx + 1.35, 39.15)
        rect("cont", cx + 1.12, 38.92, cx + 1.28, 39.08)
        via("m1", "m2", cx + 1.2, 39.0)
        y = 35.6 - 0.6 * k
        vwire("m2", cx + 1.2, y, 39.0)
        via("m2", "m3", cx + 1.2, y)
        hwire("m3", cx + 1.2, lanes[k], y)
        via("m3", "m4", lanes[k], y)
        rect("m1", cx + 0.07, 38.0, cx + 0.23, 40.0)
        via("m1", "m2", cx + 0.15, 39.0)
        vwire("m2", cx + 0.15, 39.0, BUS_Y[f"s{k}"])
        via("m2", "m3", cx + 0.15, BUS_Y[f"s{k}"])
        rect("m1", cx + 0.58, 36.6, cx + 0.74, 37.5)
        rect("m1", cx + 0.58, 41.0, cx + 0.74, 41.8)
    rect("m1", x0 + 12.3, 36.6, x0 + 20.74, 36.9)
    place(pcell("ptap1", w="1u", l="1u"), x0 + 13.0, 35.9)
    rect("m1", x0 + 14.58, 41.5, x0 + 21.64, 41.8)
    via("m1", "m2", x0 + 21.44, 41.65)
    vwire("m2", x0 + 21.44, 41.65, BUS_Y["vt"])
    via("m2", "m3", x0 + 21.44, BUS_Y["vt"])
    place(pcell("ntap1", w="1u", l="1u"), x0 + 21.9, 40.0)
    rect("nwell", x0 + 13.69, 39.69, x0 + 23.14, 41.31)
    via("m1", "m3", x0 + 22.4, 40.5)
    hwire("m3", x0 + 22.4, right - 0.15, 40.5)
    label("m3", "VDD", right - 0.15, 40.5)

    # vt filter cap, top plate out to the bus
    place(pcell("cmim", w="8u", l="8u"), x0 + 20.4, 34.0)
    for step in range(8):
        via("m4", "m5", strap, 34.5 + step)
    rect("tm1", x0 + 20.62, 41.0, x0 + 22.26, BUS_Y["vt"])
    via("m3", "tm1", x0 + 21.44, BUS_Y["vt"])

    # delta-vbe pair, q2 in two rows
    columns = [x0 + 3.5 + SPREAD * i for i in range(5)]
    rows = (55.0, 61.0, 67.0)
    q1, q0 = npn(columns[0], rows[0]), npn(columns[0], rows[1])
    for y in rows[:2]:
        for cx in columns[1:]:
            npn(cx, y)
            via("m2", "m3", cx, y)
        hwire("m3", columns[1], columns[4], y)
        rect("m1", columns[1] - 0.925, y + 1.01, x0 + 23.95, y + 1.6)
        via("m1", "m2", x0 + 23.75, y + 1.3)
        via("m1", "m2", x0 + 6.4, y - 1.14)
    rect("m1", x0 + 2.05, rows[0] - 1.26, columns[4] + 0.975, rows[0] - 1.02)
    rect("m1", x0 + 6.2, rows[1] - 1.26, columns[4] + 0.975, rows[1] - 1.02)
    vwire("m3", x0 + 14.75, rows[0], rows[1])
    vwire("m2", columns[2], tops["e2"][1], rows[0])
    vwire("m2", x0 + 6.4, rows[0] - 1.14, 102.5)
    vwire("m2", x0 + 23.75, rows[0] + 1.3, 100.85)

    # q1 as a diode
    rect("m1", x0 + 2.05, rows[0] - 1.26, x0 + 2.35, rows[0] + 1.25)
    rect("m1", x0 + 2.05, rows[0] + 1.01, columns[0] - 0.9, rows[0] + 1.25)
    vwire("m2", columns[0], rows[0], RAIL_VSS[0] + 1.5)

    # q0 from vbn
    # VBN turns down on m4 near the west edge and runs east on m3, since the vss strap holds m4.
    bx, by = base_tap(q0, -1)
    via("m2", "m4", bx, by)
    vwire("m4", bx, by, vbn_y)
    rect("m4", x0, vbn_y - 0.15, bx + 0.15, vbn_y + 0.15)
    via("m3", "m4", bx, vbn_y)
    hwire("m3", bx, right - 0.15, vbn_y)
    label("m3", "VBN", right - 0.15, vbn_y)
    collector_via(*q0["c"])
    vwire("m2", columns[0], q0["c"][1] + 0.05, 100.85)
    via("m2", "m3", *q0["e"])
    hwire("m3", tops["e0"][0], columns[0], rows[1])
    via("m2", "m3", tops["e0"][0], rows[1])
    vwire("m2", tops["e0"][0], tops["e0"][1], rows[1])

    # vbe stack, q3 into q4
    q4, q3, qf = npn(columns[2], rows[2]), npn(columns[3], rows[2]), npn(columns[4], rows[2])
    base_y, collector_y = rows[2] - 1.26, rows[2] + 1.25
    for x1, x2 in ((columns[2] + 0.9, x0 + 14.15), (x0 + 15.55, columns[3] - 0.9)):
        rect("m1", x1, base_y, x2, base_y + 0.24)
        rect("m1", x1, collector_y - 0.24, x2, collector_y)
    rect("m1", x0 + 13.85, base_y, x0 + 14.15, collector_y)
    rect("m1", x0 + 15.55, base_y, x0 + 15.85, collector_y)
    via("m1", "m2", x0 + 14.0, rows[2])
    hwire("m2", x0 + 14.0, columns[3], rows[2])
    via("m2", "m3", *q4["e"])
    hwire("m3", columns[2], strap, rows[2])
    via("m3", "m4", strap, rows[2])
    collector_via(*q3["c"])
    vwire("m2", columns[3], q3["c"][1] + 0.05, tops["d"][1])
    via("m2", "m3", columns[3], tops["d"][1])
    hwire("m3", columns[3], tops["d"][0], tops["d"][1])

    # follower onto vt
    collector_via(*qf["c"])
    vwire("m2", columns[4], qf["c"][1] + 0.05, 105.9)
    via("m2", "m3", columns[4], 105.9)
    bx, by = base_tap(qf)
    vwire("m2", bx + 0.3, by, 82.0)
    via("m2", "m3", bx + 0.3, 82.0)
    hwire("m2", x0 + 19.25, columns[4], rows[2])
    vwire("m2", x0 + 19.25, BUS_Y["vt"], rows[2])
    via("m2", "m3", x0 + 19.25, BUS_Y["vt"])

    # h from the mirror to the rsil and the follower
    vwire("m2", tops["h"][0], tops["h"][1], 82.0)
    via("m2", "m3", tops["h"][0], 82.0)
    via("m2", "m3", x0 + 19.29, 82.0)
    hwire("m3", x0 + 19.29, tops["h"][0], 82.0)
    vwire("m2", x0 + 19.29, 82.0, 102.5)

    # mirrors on vdd33
    place(pcell("pmosHV", w="4u", l="0.5u", ng=2), x0 + 2.47, 101.5)
    place(pcell("pmosHV", w="4u", l="0.5u", ng=2), x0 + 5.37, 101.5)
    place(pcell("pmosHV", w="8u", l="0.5u", ng=4), x0 + 16.5, 101.5)
    place(pcell("pmosHV", w="4u", l="0.5u", ng=2), x0 + 22.72, 101.5)
    for x in (2.62, 4.38, 5.52, 7.28, 16.65, 18.41, 20.17, 22.87, 24.63):
        rect("m1", x0 + x - 0.08, 103.5, x0 + x + 0.08, 106.05)
    for x in (11.5, 26.0):
        place(pcell("ntap1", w="1u", l="1u"), x0 + x, 102.0)
        rect("m1", x0 + x + 0.08, 102.5, x0 + x + 0.92, 106.05)
    rect("m1", x0 + 2.54, 105.75, x0 + 26.92, 106.05)
    for x in (2.62, 7.28, 12.0, 16.65, 20.17, 24.63, 26.5):
        via("m1", "m3", x0 + x, 105.9)
    rect("nwell", x0 + 0.6, 100.5, x0 + 28.1, 113.1)
    via("m1", "m2", *gate_contact(x0 + 2.81, x0 + 7.09, 101.5, -1, x0 + 3.5))
    rect("m1", x0 + 3.42, 101.18, x0 + 3.58, 101.5)
    via("m1", "m2", *gate_contact(x0 + 16.84, x0 + 24.44, 101.5, -1, x0 + 23.75))
    rect("m1", x0 + 23.67, 101.18, x0 + 23.83, 101.5)
    via("m1", "m2", x0 + 6.4, 102.5)
    for x in (17.53, 19.29):
        via("m1", "m2", x0 + x, 102.5)
    hwire("m2", x0 + 17.53, x0 + 19.29, 102.5)

    # trim decoders, 3.3 v part
    first = x0 + 1.3
    for k in range(4):
        base = first + 6.7 * k
        place(pcell("nmosHV", w="4u", l="0.45u"), base, 121.5)
        place(pcell("nmosHV", w="4u", l="0.45u"), base + 2.6, 121.5)
        place(pcell("pmosHV", w="4u", l="0.45u"), base, 108.4)
        place(pcell("pmosHV", w="0.5u", l="2u"), base + 3.3, 108.4)
        for x in (0.98, 3.58):
            rect("m1", base + x - 0.08, 125.5, base + x + 0.08, north[0])
        for x in (0.98, 5.83):
            rect("m1", base + x - 0.08, 107.2, base + x + 0.08, 108.4)
            via("m1", "m3", base + x, 107.4)

        # switch gate
        via("m1", "m2", base + 0.15, 122.0)
        via("m1", "m2", base + 0.15, 110.4)
        vwire("m2", base + 0.15, 110.4, 122.0)
        via("m2", "m3", base + 0.15, GATE_Y[f"g{k}"])

        # inner node
        node = base + 2.75
        via("m1", "m2", node, 122.0)
        vwire("m2", node, 108.65, 122.0)
        gx, gy = gate_contact(base + 0.34, base + 0.79, 121.5, -1, base + 1.9)
        via("m1", "m2", gx, gy)
        hwire("m2", gx, node, gy)
        via("m1", "m2", *gate_contact(base + 0.34, base + 0.79, 112.4, 1, node))
        via("m1", "m2", base + 3.45, 108.65)
        hwire("m2", node, base + 3.45, 108.65)
        via("m1", "m3", *gate_contact(base + 3.64, base + 5.64, 108.9, 1, base + 4.64))

        # trim input
        gx, gy = gate_contact(base + 2.94, base + 3.39, 121.5, -1, base + 3.8)
        via("m1", "m2", gx, gy)
        y = 117.4 + 0.6 * k
        vwire("m2", gx, y, gy)
        via("m2", "m3", gx, y)
        hwire("m3", gx, right - 0.15, y)
        via("m3", "m4", lanes[k], y)
        vwire("m4", lanes[k], 35.6 - 0.6 * k, y)
        label("m3", f"PT{k}", right - 0.15, y)
    hwire("m3", first + 4.64, strap, 109.55)
    via("m3", "m4", strap, 109.55)


def ring():
    centres, inputs = {}, {}
    for index, name in enumerate(ORDER):
        centres[name], inputs[name] = stage(index, mux=(name == "a"))
    for node in HOPS:
        hop(node, centres, inputs)
        label("m1", node + "p", centres[node] - 1.0, SPINE_Y)
        label("m1", node + "n", centres[node] + 1.0, SPINE_Y)
    for node, (size, *sources) in DIVIDE3.items():
        divide3(centres[node], size, sources)
    for node, source in DIVIDE2.items():
        divide2(centres[node], source)
    for node, size in DELAY.items():
        delay(centres[node], size)
    buffer(centres["a"])
    select(centres["a"], inputs["a"]["select"])
    end = PITCH * len(ORDER)
    rails(0.0, EAST)

    # injection lines from the west edge
    for name, y in LINES.items():
        rect("tm2", 0.0, y - 1.5, end - 1.0, y + 1.5)
        label("tm2", name, 1.5, y)

    # north ground line, strapped to the rail at the west edge
    rect("m3", 0.3, VSS_NORTH[0], end, VSS_NORTH[1])
    rect("m4", 0.3, RAIL_VSS[0], 1.5, VSS_NORTH[1])
    for y in (RAIL_VSS[0] + 1.5, sum(VSS_NORTH) / 2):
        via("m3", "m4", 0.9, y)
    hwire("m4", centres["a"] - 6.0, end, VBN_Y)
    rect("m4", end - 0.3, EAST_VBN_Y - 0.15, EAST + 0.3, VBN_Y + 0.15)
    return centres, inputs


ring()
east(EAST)
label("m1", "VSS", 5.0, sum(RAIL_VSS) / 2)
label("m3", "VDD33", 5.0, sum(RAIL_VDD33) / 2)
layout.write(globals().get("out", "build/gds/prescaler.gds"))

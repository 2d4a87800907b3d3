#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# core.py   drawn core, polyphase network and selector
# ----------------------------------------------------------------------------

import os
import shutil
import sys
import tempfile

# ----------------------------------------------------------------------------
# device sizes, as in spice/polyphase.spice and spice/selector.spice
# ----------------------------------------------------------------------------
RES_W         = 6.5                               # tuned branch resistor, total width (um)
RES_L         = 0.8                               # tuned branch resistor, length (um)
RES_NG        = 1                                 # tuned branch resistor, fingers
BRIDGE        = 2.53                              # cap_cmim across each tuned resistor (um square)
SWITCH_W      = 4.0                               # selector and bank switches (um)
SWITCH_L      = 0.13
SWITCH_NG     = 2
UNIT          = 3.2                               # branch and bank cap_cmim unit (um square)
COUPLER       = 57.7                              # input coupler cap_cmim (um square)
RETURN_L      = 3.8                               # 2 kohm input return rppd, w = 0.5 um
BANK_L        = 38.0                              # 20 kohm bank return rppd, w = 0.5 um

# ----------------------------------------------------------------------------
# floorplan (um), origin at the array centre
# ----------------------------------------------------------------------------
PITCH         = 8.4                               # unit pitch, three tracks a channel
TRACK         = 1.2                               # track spacing in a channel
LINE_W        = 0.3
TAB_W         = 0.5
TM1_W         = 1.64
PLATE         = UNIT / 2 + 0.6                    # half width of a unit's Metal5
RING          = 3.5                               # ring position in pitches
EDGE          = RING * PITCH + PLATE              # outer edge of the ring

BAND_Y0       = EDGE + 1.0                        # first collector line
BAND_STEP     = 2.0
BAND_ROWS     = ["BKA", "BKB", "PHA", "PHB"]
BAND_END      = {"PHA": 35.0, "PHB": 27.0, "BKA": 18.4, "BKB": 18.4}
BAND_GAP      = 0.55                              # lines stop short of x = 0

DEVICE_Y      = BAND_Y0 + len(BAND_ROWS) * BAND_STEP  # diffusion bottom
SEL_BAR       = DEVICE_Y + 1.0
ROW_NEAR      = DEVICE_Y + 4.0
ROW_FAR       = ROW_NEAR + 0.8
ROW_BANDN     = ROW_FAR + 0.8
ROW_VTUNE     = ROW_BANDN + 0.8
TAP_Y         = ROW_VTUNE + 1.0
BANK_Y        = TAP_Y + 1.6
BANK_X        = 10.6

SEL_X         = TRACK                             # SELN trunk, SELP at -SEL_X
NEAR_X        = 2.2                               # selector switch on S0 / S3
FAR_X         = 4.4                               # selector switch on S2 / S1
BANK_SWITCH_X = 7.4
GAP_TAP_X     = EDGE + 1.0
RES_X         = EDGE + 2.4
FEED_X        = EDGE + 4.6
VTUNE_X       = EDGE + 7.4
BANDN_X       = EDGE + 8.4
COUPLER_X     = EDGE + 10.9                       # inner edge of the coupler MIM

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", KIT)
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

# The kit's library writes preprocessed modules under fixed names in the
# temporary folder and deletes them, so runs at the same time (a fault build
# beside a normal one) would remove each other's. This run gets its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="core_layout_")

import klayout.db as db          # noqa: E402
import pya                       # noqa: E402,F401  loaded before the kit's library
import sg13g2_pycell_lib         # noqa: E402,F401  registers SG13_dev

shutil.rmtree(tempfile.tempdir, ignore_errors=True)
tempfile.tempdir = None

# ----------------------------------------------------------------------------
# layers and drawing helpers
# ----------------------------------------------------------------------------
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
TEXT = {"Metal1": (8, 25), "Metal3": (30, 25), "Metal4": (50, 25), "TopMetal1": (126, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUT_ABOVE = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4",
             "Metal5": "TopVia1", "TopMetal1": "TopVia2"}
# cut: size, enclosure below, enclosure above
CUTS = {"Via1": (0.19, 0.055, 0.055), "Via2": (0.19, 0.055, 0.055), "Via3": (0.19, 0.055, 0.055),
        "Via4": (0.19, 0.055, 0.055), "TopVia1": (0.42, 0.1, 0.42), "TopVia2": (0.9, 0.5, 0.5)}
# smallest pad on a metal, set by its width and area rules
PAD = {"Metal1": 0.26, "Metal2": 0.4, "Metal3": 0.4, "Metal4": 0.4, "Metal5": 0.4,
       "TopMetal1": 1.64, "TopMetal2": 2.0}

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("core")
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

# Every drawing call is repeated for each mirror in force, so a quadrant
# drawn once gives its symmetric copies.
D2 = [(1, 1), (-1, 1), (1, -1), (-1, -1)]
LEFT_RIGHT = [(1, 1), (-1, 1)]
TOP_BOTTOM = [(1, 1), (1, -1)]
ONCE = [(1, 1)]
mirrors = ONCE


class Mirrored:
    def __init__(self, *sides):
        self.sides = list(sides)

    def __enter__(self):
        global mirrors
        self.saved, mirrors = mirrors, self.sides

    def __exit__(self, *exc):
        global mirrors
        mirrors = self.saved


def rect(name, x1, y1, x2, y2):
    for sx, sy in mirrors:
        top.shapes(layer[name]).insert(db.DBox(sx * x1, sy * y1, sx * x2, sy * y2))


def hwire(name, x1, x2, y, width):
    rect(name, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)


def vwire(name, x, y1, y2, width):
    rect(name, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def square(name, x, y, size):
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(lower, upper, x, y):
    """Via stack from metal lower to metal upper, with a pad on each metal."""
    first, last = METALS.index(lower), METALS.index(upper)
    for k in range(first, last + 1):
        metal = METALS[k]
        half = PAD[metal] / 2 if first < k < last or metal.startswith("Top") else 0.0
        if k > first:
            size, _, above = CUTS[CUT_ABOVE[METALS[k - 1]]]
            half = max(half, size / 2 + above)
        if k < last:
            size, below, _ = CUTS[CUT_ABOVE[metal]]
            half = max(half, size / 2 + below)
            square(CUT_ABOVE[metal], x, y, size)
        square(metal, x, y, 2 * half)


TRANSFORMS = {(1, 1): db.DCplxTrans(), (-1, 1): db.DCplxTrans(1, 180, True, 0, 0),
              (1, -1): db.DCplxTrans(1, 0, True, 0, 0), (-1, -1): db.DCplxTrans(1, 180, False, 0, 0)}


def kit_cell(name, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None or cell.bbox().empty():
        sys.exit("core.py: the kit drew no %s for %s" % (name, params))
    return cell


def pcell(name, x, y, rotation=0, **params):
    """One kit PCell placed at (x, y), repeated for each mirror."""
    cell = kit_cell(name, **params)
    for side in mirrors:
        top.insert(db.DCellInstArray(cell.cell_index(), TRANSFORMS[side] * db.DCplxTrans(1, rotation, False, x, y)))
    return cell


def label(name, text, x, y):
    top.shapes(layout.layer(*TEXT[name])).insert(db.DText(text, x, y))


def um(value):
    return "%gu" % value


# ----------------------------------------------------------------------------
# capacitor array
# ----------------------------------------------------------------------------
# Rows from y = +2.5 pitches down, columns from x = -2.5 pitches. Each group
# of five is centred within a tenth of a pitch, each bank pair is point
# symmetric, and the mirror about x = 0 swaps 0/180, 90/270 and the buses.
# The NETP top plates fill the top right and bottom left quadrants.
ARRAY = [
    ["PH180", "-",     "BK180", "BK0",   "-",     "PH0"],
    ["PH270", "PH180", "PH270", "PH90",  "PH0",   "PH90"],
    ["BK270", "-",     "PH270", "PH90",  "-",     "BK90"],
    ["BK90",  "-",     "PH0",   "PH180", "-",     "BK270"],
    ["PH0",   "PH90",  "PH0",   "PH180", "PH270", "PH180"],
    ["PH90",  "-",     "BK0",   "BK180", "-",     "PH270"],
]
UP = {"PH0", "PH180", "BK0", "BK180"}      # collected above the array

# Right-half routing; the left half is its mirror. A lane is one wire in a
# channel: (net, channel, track, metal, y from, y to), where channel c runs
# between columns c - 0.5 and c + 0.5, track t sits t * TRACK from its
# centre, and None stands for the net's collector line. Phase lanes are on
# Metal4 and are the images of each other about y = 0 (0 with 270, 90 with
# 180); where two of them share a channel they change tracks at y = 0. Bank
# lanes run on Metal2, under the phase lanes' layer.
P = PITCH

# Matching lengths, set from the pair sums of the extracted core with the
# sizes above. They must be set again when a resistor or bridge size changes.
BK0_FROM    = 12.46    # lower end of the short BK0 lane
PH0_FROM    = 9.13     # lower end of the PH0 lane in channel 2
FINGER      = 19.89    # bus finger over the 0 and 180 lanes
CROSS_PIECE = 3.35     # branch of the 90 bank under the 180 lane

LANES = [
    ("PH90", 1, -1, "Metal4", 0.6, 1.5 * P), ("PH180", 1, -1, "Metal4", -1.5 * P, -0.3),
    ("PH180", 1, 0, "Metal4", -0.3, None), ("PH90", 1, 0, "Metal4", None, -0.9),
    ("BK0", 1, -1, "Metal2", BK0_FROM, None),
    ("BK180", 1, 1, "Metal2", -2.5 * P, None),
    ("PH0", 2, 0, "Metal4", PH0_FROM, None), ("PH270", 2, 0, "Metal4", None, -1.5 * P),
    ("BK90", 2, 1, "Metal2", None, 0.5 * P),
    ("BK270", 2, -1, "Metal2", None, -0.5 * P),
    ("PH90", 3, -1, "Metal4", 0.6, 1.5 * P), ("PH180", 3, -1, "Metal4", -1.5 * P, -0.3),
    ("PH180", 3, 1, "Metal4", -0.3, None), ("PH90", 3, 1, "Metal4", None, -0.9),
]
# track changes at y = 0: (channel, track through y = 0, track of the taps)
SWAPS = [(1, 0, -1), (3, 1, -1)]
# Bottom-plate taps, (column, row) -> (channel, track). Bank taps leave on
# Metal2 below the phase lanes, and on Metal3 where they cross the other bank
# lane of their channel.
OVER_BANK = {(2.5, -0.5)}
TAPS = {
    (0.5, 2.5): (1, -1),  (0.5, 1.5): (1, -1),  (0.5, 0.5): (1, -1),
    (0.5, -0.5): (1, -1), (0.5, -1.5): (1, -1), (0.5, -2.5): (1, 1),
    (1.5, 1.5): (2, 0),   (1.5, -1.5): (2, 0),
    (2.5, 2.5): (2, 0),   (2.5, -2.5): (2, 0),
    (2.5, 0.5): (2, 1),   (2.5, -0.5): (2, -1),
    (2.5, 1.5): (3, -1),  (2.5, -1.5): (3, -1),
}
SWAP = {"PH0": "PH180", "PH180": "PH0", "PH90": "PH270", "PH270": "PH90",
        "BK0": "BK180", "BK180": "BK0", "BK90": "BK270", "BK270": "BK90"}

INNER = [k - 2.5 for k in range(6)]
ALL = [k - 3.5 for k in range(8)]


def net_at(column, row):
    if abs(column) > 3 or abs(row) > 3:
        return "-"
    return ARRAY[int(round(2.5 - row))][int(round(column + 2.5))]


def tap_at(column, row):
    if column > 0:
        return TAPS[(column, row)]
    channel, track = TAPS[(-column, row)]
    return -channel, -track


def band_y(name):
    return BAND_Y0 + BAND_ROWS.index(name) * BAND_STEP


def band_of(net, x):
    """Collector line of a net at the side of x, signed for top or bottom."""
    rows = {"PH0": "PHA", "PH270": "PHA", "PH180": "PHB", "PH90": "PHB",
            "BK0": "BKA", "BK270": "BKA", "BK180": "BKB", "BK90": "BKB"}
    name = rows[net]
    if x < 0:
        name = {"PHA": "PHB", "PHB": "PHA", "BKA": "BKB", "BKB": "BKA"}[name]
    return band_y(name) if net in UP else -band_y(name)


unit = kit_cell("cmim", w=um(UNIT), l=um(UNIT))
for column in ALL:
    for row in ALL:
        x, y = column * PITCH, row * PITCH
        top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(x - UNIT / 2, y - UNIT / 2)))

# lanes, both halves
for net, channel, track, metal, y1, y2 in LANES:
    for side, name in ((1, net), (-1, SWAP[net])):
        x = side * (channel * PITCH + track * TRACK)
        ends = [band_of(name, x) if y is None else y for y in (y1, y2)]
        vwire(metal, x, ends[0] - 0.15, ends[1] + 0.15, LINE_W)
        if None in (y1, y2):
            low, high = sorted((metal, "Metal3"), key=METALS.index)
            via(low, high, x, band_of(name, x))

# track changes: the lower net steps across on Metal4, the upper on Metal3
with Mirrored(*LEFT_RIGHT):
    for channel, through, taps in SWAPS:
        x0, x1 = channel * PITCH + through * TRACK, channel * PITCH + taps * TRACK
        hwire("Metal4", x0, x1, -0.3, LINE_W)
        via("Metal3", "Metal4", x1, 0.6)
        hwire("Metal3", x0, x1, 0.6, LINE_W)
        vwire("Metal3", x0, -0.9, 0.6, LINE_W)
        via("Metal3", "Metal4", x0, -0.9)

# bottom-plate taps
for column in INNER:
    for row in INNER:
        net = net_at(column, row)
        if net == "-":
            continue
        channel, track = tap_at(column, row)
        x0, y = column * PITCH, row * PITCH
        x = channel * PITCH + track * TRACK
        side = 1 if x > x0 else -1
        if net.startswith("BK"):
            edge = x0 + side * (PLATE - 0.3)
            metal = "Metal3" if (abs(column), row) in OVER_BANK else "Metal2"
            via(metal, "Metal5", edge, y)
            hwire(metal, edge, x, y, LINE_W)
            if metal == "Metal3":
                via("Metal2", "Metal3", x, y)
        else:
            hwire("Metal5", x0 + side * PLATE, x + side * 0.25, y, TAB_W)
            via("Metal4", "Metal5", x, y)

# Dummies: the top plate is shorted to the bottom plate by a TopVia1 in the
# plate margin, on the side that faces the ring or the centre.
for column in ALL:
    for row in ALL:
        if net_at(column, row) != "-":
            continue
        x0, y0 = column * PITCH, row * PITCH
        if abs(column) == RING:
            sx = 1 if column > 0 else -1
            rect("TopVia1", x0 + sx * 1.68, y0 - 0.21, x0 + sx * 2.10, y0 + 0.21)
            rect("TopMetal1", x0 + sx * 0.88, y0 - 0.82, x0 + sx * 2.52, y0 + 0.82)
        else:
            sy = 1 if row > 0 else -1
            if abs(row) < 1:
                sy = -sy
            rect("TopVia1", x0 - 0.21, y0 + sy * 1.68, x0 + 0.21, y0 + sy * 2.10)
            rect("TopMetal1", x0 - 0.82, y0 + sy * 0.88, x0 + 0.82, y0 + sy * 2.52)

with Mirrored(*D2):
    # dummy ring and the inner dummies on TopMetal1, all VSS
    hwire("TopMetal1", 0, RING * PITCH, RING * PITCH, TM1_W)
    vwire("TopMetal1", RING * PITCH, 0, RING * PITCH, TM1_W)
    vwire("TopMetal1", 1.5 * PITCH, 2.5 * PITCH, RING * PITCH, TM1_W)
    vwire("TopMetal1", 1.5 * PITCH, 0, 0.5 * PITCH, TM1_W)
    hwire("TopMetal1", 1.5 * PITCH, RING * PITCH, 0, TM1_W)

    # top plates: one H of TopMetal1 a quadrant
    for column in (0.5, 2.5):
        vwire("TopMetal1", column * PITCH, 0.5 * PITCH, 2.5 * PITCH, TM1_W)
    hwire("TopMetal1", 0.5 * PITCH, 2.5 * PITCH, 1.5 * PITCH, TM1_W)

    # ring to the substrate ties in the gap
    hwire("Metal5", EDGE - 0.2, GAP_TAP_X + 0.2, 0.5 * PITCH, 1.0)
    via("Metal1", "Metal5", GAP_TAP_X, 0.5 * PITCH)

# Matching pieces. The resistors of 90 and 270 and their bridges couple their
# phase to the opposite bus through their own strips and plate edges, so a
# Metal5 finger of each top quadrant's plate runs over the lane of 180 (and
# of 0) in channel 1. The bank lanes pass 90 and 270 more than 0 and 180, so
# a Metal3 branch of the 90 bank (and of 270) runs under the lane of 180 (and
# of 0) in channel 3.
with Mirrored(*LEFT_RIGHT):
    x, y = PITCH, 1.5 * PITCH + 1.2
    if FINGER > 0:
        via("Metal5", "TopMetal1", x, y)
        vwire("Metal5", x, y, y + FINGER, TAB_W)
    x0, x1, y = 2 * PITCH + TRACK, 3 * PITCH - TRACK, -1.0 * PITCH
    if CROSS_PIECE > 0:
        via("Metal2", "Metal3", x0, y)
        hwire("Metal3", x0, x1, y, LINE_W)
        vwire("Metal3", x1, y - CROSS_PIECE, y + 0.15, LINE_W)

# The NETP quadrants meet the NETN quadrants at the centre: NETN crosses on
# TopMetal1 through the centre channel, NETP on TopMetal2 above it.
c = 0.5 * PITCH
vwire("TopMetal1", -c, 0, c, TM1_W)
hwire("TopMetal1", -c - TM1_W / 2, c + TM1_W / 2, 0, TM1_W)
vwire("TopMetal1", c, -c, 0, TM1_W)
via("TopMetal1", "TopMetal2", c, c)
via("TopMetal1", "TopMetal2", -c, -c)
hwire("TopMetal2", -c - 1.0, c + 1.0, c, 2.0)
vwire("TopMetal2", -c, -c - 1.0, c + 1.0, 2.0)

# ----------------------------------------------------------------------------
# collector bands
# ----------------------------------------------------------------------------
# Every line stops short of x = 0, where the two phases of a pair (and the
# two banks) change lines. Drawn once and mirrored, so each phase and each
# bank gets wire of one length.
with Mirrored(*D2):
    for name in BAND_ROWS:
        hwire("Metal3", BAND_GAP, BAND_END[name], band_y(name), LINE_W)

# crossovers: line A at the right to line B at the left on Metal2, line B at
# the right to line A at the left on Metal1
with Mirrored(*TOP_BOTTOM):
    for a, b in (("PHA", "PHB"), ("BKA", "BKB")):
        ya, yb = band_y(a), band_y(b)
        via("Metal2", "Metal3", 0.75, ya)
        hwire("Metal2", -0.15, 0.75, ya, LINE_W)
        vwire("Metal2", -0.15, ya, yb, LINE_W)
        via("Metal2", "Metal3", -0.15, yb)
        hwire("Metal3", -BAND_GAP, -0.15, yb, LINE_W)
        via("Metal1", "Metal3", 0.75, yb)
        vwire("Metal1", 0.75, ya, yb, LINE_W)
        hwire("Metal1", -0.75, 0.75, ya, LINE_W)
        via("Metal1", "Metal3", -0.75, ya)


# ----------------------------------------------------------------------------
# switches, resistors and gate rows, drawn for the top right quadrant
# ----------------------------------------------------------------------------
def nmos(x, y, w, l, ng):
    """nmos at (x, y) with a poly head over its fingers. Returns the strip
    centres, the top of the diffusion and the gate contact."""
    cell = pcell("nmos", x, y, w=um(w), l=um(l), ng=ng)
    strips = sorted({(b.left + b.right) / 2 for b in (s.dbox for s in cell.each_shape(layout.layer(8, 0)))})
    fingers = sorted((s.dbox for s in cell.each_shape(layout.layer(5, 0))), key=lambda b: b.left)
    contacts = cell.shapes(layout.layer(6, 0)).size()
    if len(strips) != ng + 1 or len(fingers) != ng or contacts < 2 * (ng + 1):
        sys.exit("core.py: the kit's nmos w=%g l=%g ng=%d has broken fingers" % (w, l, ng))
    height = w / ng
    centre = (fingers[0].left + fingers[-1].right) / 2
    rect("GatPoly", x + min(fingers[0].left, centre - 0.15), y + height + 0.18,
         x + max(fingers[-1].right, centre + 0.15), y + height + 0.48)
    rect("Cont", x + centre - 0.08, y + height + 0.25, x + centre + 0.08, y + height + 0.41)
    rect("Metal1", x + centre - 0.2, y + height + 0.2, x + centre + 0.2, y + height + 0.46)
    return [x + s for s in strips], y + height, (x + centre, y + height + 0.33)


def strap(xs, y):
    """Via1 on each strip at height y, joined on Metal2."""
    for x in xs:
        rect("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        square("Via1", x, y, 0.19)
    hwire("Metal2", min(xs) - 0.15, max(xs) + 0.15, y, LINE_W)


def drop(x, y_to):
    """Middle strip carried below the device and down on Metal2 to a line."""
    rect("Metal1", x - 0.08, DEVICE_Y - 0.55, x + 0.08, DEVICE_Y)
    rect("Metal1", x - 0.15, DEVICE_Y - 0.55, x + 0.15, DEVICE_Y - 0.25)
    square("Via1", x, DEVICE_Y - 0.4, 0.19)
    vwire("Metal2", x, y_to, DEVICE_Y - 0.25, LINE_W)
    via("Metal2", "Metal3", x, y_to)


def gate_up(gate, y_row):
    square("Via1", gate[0], gate[1], 0.19)
    vwire("Metal2", gate[0], gate[1] - 0.15, y_row + 0.15, LINE_W)
    via("Metal2", "Metal3", gate[0], y_row)


with Mirrored(*D2):
    # selector: the PH side on the middle diffusion, the SEL side outside
    for x, phase, row in ((NEAR_X, "PHB", ROW_NEAR), (FAR_X, "PHA", ROW_FAR)):
        strips, _, gate = nmos(x, DEVICE_Y, SWITCH_W, SWITCH_L, SWITCH_NG)
        drop(strips[1], band_y(phase))
        strap(strips[0::2], SEL_BAR)
        gate_up(gate, row)
    hwire("Metal2", SEL_X, FAR_X + 1.32, SEL_BAR, LINE_W)
    via("Metal2", "Metal4", SEL_X, SEL_BAR)
    vwire("Metal4", SEL_X, 0, SEL_BAR, LINE_W)

    # bank switch: the bank node on the middle diffusion, the phase outside
    strips, _, gate = nmos(BANK_SWITCH_X, DEVICE_Y, SWITCH_W, SWITCH_L, SWITCH_NG)
    drop(strips[1], band_y("BKA"))
    strap(strips[0::2], SEL_BAR)
    hwire("Metal2", strips[2], BANK_SWITCH_X + 1.9, SEL_BAR, LINE_W)
    vwire("Metal2", BANK_SWITCH_X + 1.75, band_y("PHA"), SEL_BAR, LINE_W)
    via("Metal2", "Metal3", BANK_SWITCH_X + 1.75, band_y("PHA"))
    gate_up(gate, ROW_BANDN)

    # bank return along x above the gate rows, VSS end into the tie row
    pcell("rppd", BANK_X, BANK_Y, rotation=270, w="0.5u", l=um(BANK_L))
    near = BANK_X - 0.28
    square("Via1", near, BANK_Y - 0.25, 0.19)
    vwire("Metal2", near, band_y("BKA"), BANK_Y - 0.1, LINE_W)
    via("Metal2", "Metal3", near, band_y("BKA"))
    far = BANK_X + BANK_L + 0.28
    vwire("Metal1", far, TAP_Y, BANK_Y - 0.1, LINE_W)

    # gate rows, joined to the other half at x = 0
    hwire("Metal3", 0, NEAR_X + 1.0, ROW_NEAR, LINE_W)
    hwire("Metal3", 0, FAR_X + 1.0, ROW_FAR, LINE_W)
    hwire("Metal3", 0, BANDN_X + 0.15, ROW_BANDN, LINE_W)
    hwire("Metal3", 0, VTUNE_X + 0.15, ROW_VTUNE, LINE_W)
    for x, y in ((BANDN_X, ROW_BANDN), (VTUNE_X, ROW_VTUNE)):
        via("Metal2", "Metal3", x, y)
        vwire("Metal2", x, 0, y, LINE_W)

    # substrate ties: a row above the gate rows and a column in the gap
    pcell("ptap1", 0.0, TAP_Y + 0.39, rotation=270, w="0.78u", l=um(far + 0.6))
    pcell("ptap1", GAP_TAP_X - 0.39, 0.0, w="0.78u", l=um(TAP_Y - 1.0))
    vwire("Metal1", GAP_TAP_X, 0, 1.0, 0.5)
    vwire("Metal1", GAP_TAP_X, TAP_Y - 1.2, TAP_Y, 0.5)

    # tuned resistor beside the band, the phase on the even strips and the
    # bus on the odd ones, with its bridging capacitor below it
    top_y = BAND_Y0 - 0.1
    low_y = top_y - RES_W / RES_NG
    strips, _, gate = nmos(RES_X, low_y, RES_W, RES_L, RES_NG)
    sources, drains = strips[0::2], strips[1::2]
    for x in sources:
        vwire("Metal1", x, low_y - 0.6, top_y, LINE_W)
    hwire("Metal1", sources[0] - 0.15, sources[-1] + 0.15, low_y - 0.6, LINE_W)
    vwire("Metal1", sources[0], top_y, band_y("PHA"), LINE_W)
    via("Metal1", "Metal3", sources[0], band_y("PHA"))
    middle = (low_y + top_y) / 2
    strap(drains, middle)
    hwire("Metal2", drains[0], FEED_X, middle, LINE_W)
    via("Metal2", "Metal5", FEED_X, middle)
    hwire("Metal5", FEED_X - 0.2, COUPLER_X + 0.4, middle, 1.0)
    vwire("Metal5", COUPLER_X - 0.1, COUPLER / 2, middle + 0.5, 1.0)
    square("Via1", gate[0], gate[1], 0.19)
    hwire("Metal2", gate[0] - 0.15, VTUNE_X, gate[1], LINE_W)

    x, y = RES_X + 0.6, low_y - 1.2 - (BRIDGE + 0.6)
    pcell("cmim", x, y, w=um(BRIDGE), l=um(BRIDGE))
    via("Metal1", "Metal5", sources[0], low_y - 0.9)
    rect("Metal5", sources[0] - 0.2, y + BRIDGE, sources[0] + 0.2, low_y - 0.7)
    # The top plate leaves on TopMetal2, well above its own bottom plate.
    x = FEED_X + 0.2
    via("TopMetal1", "TopMetal2", RES_X + 0.6 + BRIDGE / 2, y + BRIDGE / 2)
    hwire("TopMetal2", RES_X + 0.6 + BRIDGE / 2 - 1.0, x + 1.0, y + BRIDGE / 2, 2.0)
    vwire("TopMetal2", x, y + BRIDGE / 2, middle, 2.0)
    via("Metal5", "TopMetal2", x, middle)

# ----------------------------------------------------------------------------
# input couplers and returns
# ----------------------------------------------------------------------------
with Mirrored(*LEFT_RIGHT):
    pcell("cmim", COUPLER_X, -COUPLER / 2, w=um(COUPLER), l=um(COUPLER))

    # NETP quadrant (top right) to its coupler; the mirror takes NETN
    y = 1.5 * PITCH
    via("TopMetal1", "TopMetal2", 2.5 * PITCH, y)
    hwire("TopMetal2", 2.5 * PITCH - 1.0, COUPLER_X - 2.3, y, 2.0)
    rect("Metal5", COUPLER_X - 3.6, y - 1.2, COUPLER_X - 0.6, y + 1.2)
    via("Metal5", "TopMetal2", COUPLER_X - 2.3, y)

    # 2 kohm return, bus end up
    pcell("rppd", RES_X, -RETURN_L / 2, w="0.5u", l=um(RETURN_L))
    y = RETURN_L / 2 + 0.28
    via("Metal1", "Metal5", RES_X + 0.25, y)
    hwire("Metal5", RES_X + 0.05, COUPLER_X, y, 1.0)
    hwire("Metal1", GAP_TAP_X, RES_X + 0.48, -y, LINE_W)

# ----------------------------------------------------------------------------
# port labels
# ----------------------------------------------------------------------------
label("TopMetal1", "INP", COUPLER_X + COUPLER / 2, 0)
label("TopMetal1", "INN", -COUPLER_X - COUPLER / 2, 0)
label("Metal4", "SELP", -SEL_X, 0)
label("Metal4", "SELN", SEL_X, 0)
label("Metal3", "S0", 0.5, ROW_NEAR)
label("Metal3", "S2", 0.5, ROW_FAR)
label("Metal3", "S3", 0.5, -ROW_NEAR)
label("Metal3", "S1", 0.5, -ROW_FAR)
label("Metal3", "BANDN", 0.5, ROW_BANDN)
label("Metal3", "VTUNE", 0.5, ROW_VTUNE)
label("Metal1", "VSS", 1.0, TAP_Y)

layout.write(sys.argv[1])

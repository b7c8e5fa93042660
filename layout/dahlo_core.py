# ==============================================================================
# dahlo_core.py    Drawn VCO core from the kit's PCells
# ==============================================================================

import math

import klayout.db as db

# ------------------------------------------------------------------------------
# Sizes from the schematic (w and l in um)
# ------------------------------------------------------------------------------

# Oscillator
PAIR        = dict(w=96.0,   l=0.13, ng=32)
ENABLE      = dict(w=240.0,  l=0.13, ng=48)
TAIL        = dict(w=184.0,  l=0.5,  ng=92)
STEP        = dict(w=16.0,   l=0.5,  ng=8)
STEP_SWITCH = dict(w=10.0,   l=0.13, ng=2)
VARACTOR    = dict(w=165.0,  l=1.0,  ng=33)
CENTRE      = dict(w=5.8,    l=5.8)
DECAP       = dict(w=1000.0, l=1.0,  ng=200)

# Resistor array: rppd (w, l), base first
LADDER_BASE = (1.0, 14.975)
SEGMENTS    = ([(2.0, 0.64), (2.0, 0.62), (2.0, 0.61), (1.0, 1.87), (1.0, 1.66), (1.0, 1.47)] + [(5.0, 0.50)] * 3
               + [(2.0, 0.68), (2.0, 0.71), (2.0, 0.74), (2.0, 1.13), (2.0, 1.19), (2.0, 1.25)])
OPENING     = range(9, 15)             # segments whose gates take the complementary lines
GATE_N      = dict(w=240.0,  l=0.13, ng=24)
GATE_P      = dict(w=4.0,    l=0.13, ng=1)

# Current array
UNIT_L      = 1.0
BASE_UNIT   = dict(w=11.14,  ng=3)
UNIT_WIDTHS = [2.60, 2.58, 2.58, 4.53, 5.00, 5.77, 2.96, 2.92, 2.89, 1.03, 0.87, 0.74, 0.30, 0.30, 0.30]
UNIT_FINGER = 4.8                      # the row's height; a wider unit takes two fingers
STEER       = dict(w=16.0,   l=0.13, ng=4)
DUMP        = dict(w=2.0,    l=0.13, ng=1)
KICK_P      = dict(w=4.0,    l=0.13, ng=2)
KICK_N      = dict(w=2.0,    l=0.13, ng=1)
KICK_CAP    = dict(w=18.6,   l=18.6)
FINE_RES    = (0.5, 120.0)
FINE_P      = dict(w=4.0,    l=0.5,  ng=1)
FINE_N      = dict(w=4.0,    l=0.5,  ng=1)
FINE_PMIR   = dict(w=16.0,   l=1.0,  ng=2)
FINE_NMIR   = dict(w=20.0,   l=1.0,  ng=4)

# ------------------------------------------------------------------------------
# Layers and rules of IHP SG13G2
# ------------------------------------------------------------------------------

LAYERS = {
    "Activ":     (1, 0),   "GatPoly":   (5, 0),   "Cont":      (6, 0),
    "pSD":       (14, 0),  "NWell":     (31, 0),  "nBuLay":    (32, 0),
    "Metal1":    (8, 0),   "Via1":      (19, 0),  "Metal2":    (10, 0),
    "Via2":      (29, 0),  "Metal3":    (30, 0),  "Via3":      (49, 0),
    "Metal4":    (50, 0),  "Via4":      (66, 0),  "Metal5":    (67, 0),
    "TopVia1":   (125, 0), "TopMetal1": (126, 0), "TopVia2":   (133, 0),
    "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
PIN    = 2
GRID   = 0.005

# Cut above each metal: layer, size, space, enclosure
CUTS = {
    "Metal1":    ("Via1",    0.19, 0.29, 0.05),
    "Metal2":    ("Via2",    0.19, 0.29, 0.05),
    "Metal3":    ("Via3",    0.19, 0.29, 0.05),
    "Metal4":    ("Via4",    0.19, 0.29, 0.05),
    "Metal5":    ("TopVia1", 0.42, 0.42, 0.42),
    "TopMetal1": ("TopVia2", 0.90, 1.06, 0.50),
}

# MOS PCell geometry
STRIP       = 0.30     # S/D contact strip
GATE_SHIFT  = 0.34     # first gate from the Activ's edge
POLY_END    = 0.18
HEAD        = 0.29     # strap contact to Activ, which keeps its Metal1 clear of the strips
TIE_GAP     = 0.21     # Act.b
TIE_TO_PMOS = 0.33     # the PCell's pSD runs 0.3 um past P+ Activ at the gate ends
RUNG_GAP    = 0.33     # NMOS Activ to a substrate tie: pSD.j
RUNG_END    = 0.4      # a tie's pSD to a crossing tie's: pSD.b

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("dahlo_core")
variants = {}


def snap(value):
    return round(value / GRID) * GRID


def um(value):
    return f"{value:g}u"


def box(layer, x1, y1, x2, y2, purpose=0):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(layout.layer(LAYERS[layer][0], purpose)).insert(db.DBox(x1, y1, x2, y2))
    return x1, y1, x2, y2


def mirrored(side, layer, x1, y1, x2, y2):
    return box(layer, side * x1, y1, side * x2, y2)


def square(layer, x, y, half):
    return box(layer, x - half, y - half, x + half, y + half)


def cut(layer, x, y):
    square(layer, x, y, CUTS["Metal5"][1] / 2 if layer == "TopVia1" else 0.095)


def cuts(layer, x1, y1, x2, y2, size=0.19, space=0.29):
    columns = max(1, int((x2 - x1 + space) / (size + space) + 1e-6))
    rows    = max(1, int((y2 - y1 + space) / (size + space) + 1e-6))
    left    = snap((x1 + x2 - columns * size - (columns - 1) * space) / 2)
    bottom  = snap((y1 + y2 - rows * size - (rows - 1) * space) / 2)
    for column in range(columns):
        for row in range(rows):
            x = left + column * (size + space)
            y = bottom + row * (size + space)
            box(layer, x, y, x + size, y + size)


def contacts(x1, y1, x2, y2):
    cuts("Cont", x1, y1, x2, y2, 0.16, 0.20)


def via(x1, y1, x2, y2, low="Metal1", high="Metal2"):
    """Every metal from low to high over the box, with cut arrays between."""
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for metal in levels:
        box(metal, x1, y1, x2, y2)
    for metal in levels[:-1]:
        layer, size, space, inset = CUTS[metal]
        cuts(layer, x1 + inset, y1 + inset, x2 - inset, y2 - inset, size, space)


def tap(x, y):
    """Via1 on a 0.16 um Metal1 strip, widened to enclose it."""
    box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    cut("Via1", x, y)


def pad(x, y):
    tap(x, y)
    square("Metal2", x, y, 0.19)


def drop(x, y):
    """From a Metal1 bar up to a Metal3 line."""
    box("Metal1", x - 0.2, y - 0.13, x + 0.2, y + 0.13)
    cut("Via1", x, y)
    square("Metal2", x, y, 0.19)
    cut("Via2", x, y)


def pin(net, metal, x1, y1, x2, y2):
    box(metal, x1, y1, x2, y2, PIN)
    text = db.DText(net, db.DTrans(db.DVector(snap((x1 + x2) / 2), snap((y1 + y2) / 2))))
    top.shapes(layout.layer(LAYERS[metal][0], PIN)).insert(text)


def pcell(name, **parameters):
    key = (name, tuple(sorted(parameters.items())))
    if key not in variants:
        cell = layout.create_cell(name, "SG13_dev", parameters)
        if cell is None:
            raise RuntimeError(f"library SG13_dev has no PCell {name}: set KLAYOUT_PATH to the kit's klayout folder")
        variants[key] = cell
    return variants[key]


def place(cell, x, y, mirror=False, rotation=db.DTrans.R0):
    rotation = db.DTrans.M90 if mirror else rotation
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, db.DVector(snap(x), snap(y)))))


def tie(kind, x1, y1, x2, y2):
    """A ptap1 or ntap1 bar over the box, with Metal1 over all of it."""
    place(pcell(kind, w=um(round(x2 - x1, 3)), l=um(round(y2 - y1, 3))), x1, y1)
    box("Metal1", x1, y1, x2, y2)


class Mos:
    """A placed MOS PCell: strip i is its i-th S/D column from the left, gate i its i-th finger."""

    def __init__(self, kind, w, l, ng, x, y, mirror=False):
        self.l, self.ng, self.x, self.y = l, ng, x, y
        self.finger = math.floor(w / ng / GRID + 1e-6) * GRID
        self.pitch  = l + 0.38
        self.width  = ng * self.pitch + STRIP
        self.top    = y + self.finger
        self.right  = x + self.width
        place(pcell(f"{kind}mos", w=um(w), l=um(l), ng=str(ng)), x + (self.width if mirror else 0), y, mirror)

    def strip(self, index):
        return self.x + index * self.pitch + STRIP / 2

    def gate(self, index):
        left = self.x + index * self.pitch + GATE_SHIFT
        return left, left + self.l


def strap(mos, side):
    """GatPoly across all fingers beyond the Activ, contacted, under a Metal1 bar: returns the bar."""
    left, right = mos.gate(0)[0], mos.gate(mos.ng - 1)[1]
    centre = (left + right) / 2
    edge, sign = (mos.y, -1) if side == "bottom" else (mos.top, 1)
    # A single short finger gets a head wide enough for one contact
    head_left, head_right = min(left, centre - 0.15), max(right, centre + 0.15)
    box("GatPoly", left, edge + sign * POLY_END, right, edge + sign * (HEAD + 0.23))
    box("GatPoly", head_left, edge + sign * (HEAD - 0.07), head_right, edge + sign * (HEAD + 0.23))
    contacts(head_left + 0.07, edge + sign * HEAD, head_right - 0.07, edge + sign * (HEAD + 0.16))
    return box("Metal1", min(head_left, centre - 0.2), edge + sign * (HEAD - 0.05),
               max(head_right, centre + 0.2), edge + sign * (HEAD + 0.21))


def sources_up(mos, strips, y):
    """Metal1 from the strips' top up to a tie at y."""
    for strip in strips:
        x = mos.strip(strip)
        box("Metal1", x - 0.08, mos.top - 0.1, x + 0.08, y)

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Tank's axis at x = 0, first varactor row at y = 0
VSS_RAIL = (-59.6, -58.1)              # Metal5 along the bottom
VDD_RAIL = (-61.6, -60.1)
BOTTOM_Y = VDD_RAIL[0]                 # code lines end on this edge
CODE_Y   = -56.4                       # Metal4 lines taking therm_b_k to the steps

# ------------------------------------------------------------------------------
# Varactor banks, mirrored about the axis
# ------------------------------------------------------------------------------

# One PCell per finger, n-well ties between
VARACTOR_COLUMNS = 11
VARACTOR_ROWS    = 3
VARACTOR_FINGER  = VARACTOR["w"] / VARACTOR["ng"]
VARACTOR_ACTIV   = VARACTOR["l"] + 0.38 + STRIP
TIE_WIDTH        = 1.0
COLUMN           = VARACTOR_ACTIV + 2 * TIE_GAP + TIE_WIDTH
ROW              = VARACTOR_FINGER + 2 * HEAD + 0.16
BANK_HEIGHT      = (VARACTOR_ROWS - 1) * ROW + VARACTOR_FINGER
BANK_X           = 4.3
BANK_END         = BANK_X + VARACTOR_COLUMNS * COLUMN + TIE_WIDTH
HEADS            = [row * ROW - HEAD - 0.08 for row in range(VARACTOR_ROWS + 1)]   # shared by rows
STRAP            = (0.7, 4.3)          # vvar straps within each row

# TopMetal2 carries 16 mA/um (JMAXM7, process specification 2.15), so the
# 3 um spines hold the tank's 15 mA peak with room. The TopMetal1 bars, at
# 15 mA/um (JMAXM6), carry a quarter of it each.
SPINE_X     = 4.3
SPINE_WIDTH = 3.0
BAR_HEIGHT  = 1.9
TANK        = {-1: "tankp", 1: "tankn"}


def head_stack(x, y):
    """Via1 to TopVia1 on one spot, from a gate head up to its bar."""
    for layer in ("Via1", "Via2", "Via3", "Via4", "TopVia1"):
        cut(layer, x, y)
    for layer in ("Metal2", "Metal3", "Metal4"):
        square(layer, x, y, 0.19)
    square("Metal5", x, y, 0.31)


def varactor_bank(side):
    finger = pcell("pmos", w=um(VARACTOR_FINGER), l=um(VARACTOR["l"]), ng="1")
    for column in range(VARACTOR_COLUMNS + 1):
        tie_x = BANK_X + column * COLUMN
        x1, x2 = sorted((side * tie_x, side * (tie_x + TIE_WIDTH)))
        tie("ntap1", x1, 0, x2, BANK_HEIGHT)

        # Source, drain and tie plate
        left  = tie_x - TIE_GAP - 0.23 if column > 0 else tie_x
        right = tie_x + TIE_WIDTH + TIE_GAP + 0.23 if column < VARACTOR_COLUMNS else tie_x + TIE_WIDTH
        mirrored(side, "Metal1", left, 0, right, BANK_HEIGHT)
        x1, x2 = sorted((side * left, side * right))
        for row in range(VARACTOR_ROWS):
            via(x1, row * ROW + STRAP[0], x2, row * ROW + STRAP[1], "Metal1", "Metal5")
        if column == VARACTOR_COLUMNS:
            break

        # Fingers on one gate column
        finger_x = tie_x + TIE_WIDTH + TIE_GAP
        for row in range(VARACTOR_ROWS):
            place(finger, side * finger_x, row * ROW, side < 0)
        mirrored(side, "GatPoly", finger_x + GATE_SHIFT, -(HEAD + 0.23),
                 finger_x + GATE_SHIFT + VARACTOR["l"], BANK_HEIGHT + HEAD + 0.23)
        mirrored(side, "pSD", finger_x - 0.18, -0.30, finger_x + VARACTOR_ACTIV + 0.18, BANK_HEIGHT + 0.30)
        centre = finger_x + GATE_SHIFT + VARACTOR["l"] / 2
        for y in HEADS:
            x1, x2 = sorted((side * (centre - 0.43), side * (centre + 0.43)))
            contacts(x1, y - 0.08, x2, y + 0.08)
            mirrored(side, "Metal1", centre - 0.31, y - 0.15, centre + 0.31, y + 0.15)
            head_stack(side * centre, y)
    last = finger_x + GATE_SHIFT + VARACTOR["l"] / 2

    # Heads to TopMetal1 bars, bars to the spine
    for y in HEADS:
        mirrored(side, "TopMetal1", BANK_X, y - BAR_HEIGHT / 2, last + 0.63, y + BAR_HEIGHT / 2)
        mirrored(side, "TopVia2", SPINE_X + 1.05, y - 0.45, SPINE_X + 1.95, y + 0.45)

    # vvar straps on Metal4 and Metal5, clear of the centre capacitor
    for row in range(VARACTOR_ROWS):
        inner = BANK_X if row == 1 else 0
        for layer in ("Metal4", "Metal5"):
            mirrored(side, layer, inner, row * ROW + STRAP[0], BANK_END, row * ROW + STRAP[1])


for side in (-1, 1):
    varactor_bank(side)

# Draw nBuLay under the whole well, as the process generates it there anyway:
# Magic reads the ties' narrow nBuLay stripes as pnpMPA devices wherever P+
# lies within 1.05 um of them.
for layer in ("NWell", "nBuLay"):
    box(layer, -BANK_END - 0.5, -0.9, BANK_END + 0.5, BANK_HEIGHT + 0.9)

# ------------------------------------------------------------------------------
# Centre capacitor on the axis
# ------------------------------------------------------------------------------

# Top plate left, bottom plate right
centre_y = (HEADS[0] + HEADS[-1]) / 2 - CENTRE["l"] / 2
place(pcell("cmim", w=um(CENTRE["w"]), l=um(CENTRE["l"])), -CENTRE["w"] / 2, centre_y)
box("TopMetal1", -SPINE_X - 2.0, centre_y + 0.38, -CENTRE["w"] / 2 + 0.38, centre_y + CENTRE["l"] - 0.38)
for y in HEADS[1:3]:
    box("Metal5", CENTRE["w"] / 2 + 0.6, y - 0.31, BANK_X + TIE_WIDTH + TIE_GAP + GATE_SHIFT + 0.5, y + 0.31)
    cut("TopVia1", SPINE_X + 0.63, y)

# ------------------------------------------------------------------------------
# Cross-coupled pair, interdigitated about the axis
# ------------------------------------------------------------------------------

# Take each unit's drain out on one side and its gate on the other, so that
# tankp gathers above the row and tankn below it, each on one short bus:
# buses of both nets on one side would couple the tank to itself.
PAIR_Y     = -8.3
UNIT_W     = 2 * PAIR["w"] / PAIR["ng"]
UNITS      = PAIR["ng"]
UNIT_PITCH = 2 * (PAIR["l"] + 0.38)
PAIR_X     = -(UNITS * UNIT_PITCH + STRIP) / 2
PAIR_END   = -PAIR_X
UNIT_TOP   = PAIR_Y + UNIT_W / 2
RING_X     = 18.21                     # inner edge of the NMOS devices' tie ring
pair_bus   = {"tankp": (UNIT_TOP + 0.5, UNIT_TOP + 1.8), "tankn": (PAIR_Y - 1.8, PAIR_Y - 0.5)}
source_bus = (PAIR_Y + 1.1, PAIR_Y + 1.9)

for unit in range(UNITS):
    mos = Mos("n", UNIT_W, PAIR["l"], 2, PAIR_X + unit * UNIT_PITCH, PAIR_Y)
    drain, gate, side = ("tankp", "tankn", "bottom") if unit % 2 == 0 else ("tankn", "tankp", "top")
    x = mos.strip(1)
    y = sum(pair_bus[drain]) / 2
    box("Metal1", x - 0.105, y - 0.145 if drain == "tankn" else mos.top - 0.1,
        x + 0.105, y + 0.145 if drain == "tankp" else mos.y + 0.1)
    cut("Via1", x, y)
    bar = strap(mos, side)
    y = sum(pair_bus[gate]) / 2
    box("Metal1", x - 0.13, min(y - 0.145, bar[1]), x + 0.13, max(y + 0.145, bar[3]))
    cut("Via1", x, y)
for y1, y2 in pair_bus.values():
    box("Metal2", PAIR_X, y1, PAIR_END, y2)

# Sources on Metal3
y = sum(source_bus) / 2
for strip in range(UNITS + 1):
    x = PAIR_X + strip * UNIT_PITCH + STRIP / 2
    pad(x, y)
    cut("Via2", x, y)
box("Metal3", PAIR_X, source_bus[0], PAIR_END, source_bus[1])

# Dummy units on vss
for x in (PAIR_X - TIE_GAP - UNIT_PITCH - STRIP, PAIR_END + TIE_GAP):
    dummy = Mos("n", UNIT_W, PAIR["l"], 2, x, PAIR_Y)
    strap(dummy, "bottom")
    box("Metal1", x + 0.07, PAIR_Y - 0.5, x + dummy.width - 0.07, dummy.top)
    edge = -RING_X if x < 0 else RING_X
    box("Metal1", edge, PAIR_Y + 1.0, x + 0.07 if x < 0 else x + dummy.width - 0.07, PAIR_Y + 2.0)

# Buses up to the spines
for side, net in ((-1, "tankp"), (1, "tankn")):
    y = sum(pair_bus[net]) / 2
    x1, x2 = sorted((side * SPINE_X, side * (SPINE_X + SPINE_WIDTH)))
    via(x1, y - 0.95, x2, y + 0.95, "Metal2", "TopMetal2")
    mirrored(side, "TopMetal2", SPINE_X, pair_bus["tankn"][0] - 0.45, SPINE_X + SPINE_WIDTH, BANK_HEIGHT + 2.0)

# ------------------------------------------------------------------------------
# Enable switch
# ------------------------------------------------------------------------------

ENABLE_Y   = PAIR_Y - 7.8
enable     = Mos("n", ENABLE["w"], ENABLE["l"], ENABLE["ng"], -(ENABLE["ng"] * (ENABLE["l"] + 0.38) + STRIP) / 2, ENABLE_Y)
enable_bus = {"source": (ENABLE_Y + 2.8, ENABLE_Y + 4.6), "tail": (ENABLE_Y + 0.4, ENABLE_Y + 2.2)}
for strip in range(ENABLE["ng"] + 1):
    y1, y2 = enable_bus["tail" if strip % 2 == 0 else "source"]
    tap(enable.strip(strip), y1 + 0.5)
    tap(enable.strip(strip), y2 - 0.5)
box("Metal2", enable.x, enable_bus["source"][0], enable.right, enable_bus["source"][1])
box("Metal2", enable.x, enable_bus["tail"][0], 15.7, enable_bus["tail"][1])
enable_gate = strap(enable, "top")

# Pair's source down to the enable's drain
for x in (-12.0, -2.0, 2.0, 12.0):
    box("Metal3", x - 0.4, enable_bus["source"][0], x + 0.4, source_bus[1])
    via(x - 0.4, enable_bus["source"][0], x + 0.4, enable_bus["source"][1], "Metal2", "Metal3")

# ------------------------------------------------------------------------------
# Tail and its steps
# ------------------------------------------------------------------------------

# Rows between substrate tie rungs
TAIL_ROWS = 5
ROW_PITCH = 3.7
TAIL_Y    = ENABLE_Y - 3.3
TAIL_X    = -(math.ceil(TAIL["ng"] / TAIL_ROWS) * (TAIL["l"] + 0.38) + STRIP) / 2
VBN_X     = TAIL_X - 0.75
tail_rows = []


def rung(bottom):
    """Substrate tie across the ring, on Metal1 to its side bars: returns its top."""
    tie("ptap1", -RING_X + RUNG_END, bottom, RING_X - RUNG_END, bottom + 0.6)
    box("Metal1", -RING_X, bottom, RING_X, bottom + 0.6)
    return bottom + 0.6


for row in range(TAIL_ROWS):
    y = TAIL_Y - row * ROW_PITCH
    fingers = TAIL["ng"] // TAIL_ROWS + (row < TAIL["ng"] % TAIL_ROWS)
    mos = Mos("n", TAIL["w"] * fingers / TAIL["ng"], TAIL["l"], fingers, TAIL_X, y)
    sources_up(mos, range(0, fingers + 1, 2), rung(mos.top + RUNG_GAP))
    for strip in range(1, fingers + 1, 2):
        tap(mos.strip(strip), y + 1.0)
    box("Metal2", -17.0, y + 0.6, 17.0, y + 1.4)
    bar = strap(mos, "bottom")
    box("Metal1", VBN_X - 0.25, bar[1], bar[2], bar[3])
    via(VBN_X - 0.25, bar[1] - 0.02, VBN_X + 0.25, bar[3] + 0.02, "Metal1", "Metal3")
    tail_rows.append(y)

# Steps, three to a row
STEP_ROWS    = 5
STEP_PITCH   = 4.4
STEP_Y       = tail_rows[-1] - ROW_PITCH
SWITCH_NG    = 5                      # drawn as five fingers of 2 um, the rows' height
STEP_SOURCE  = STEP["ng"] * (STEP["l"] + 0.38) + STRIP
STEP_WIDTH   = SWITCH_NG * (STEP_SWITCH["l"] + 0.38) + STRIP
STEP_SLICE   = STEP_SOURCE + 0.5 + STEP_WIDTH
STEP_X       = -(3 * STEP_SLICE + 2 * 0.6) / 2
STEP_BOTTOM  = STEP_Y - (STEP_ROWS - 1) * STEP_PITCH - 1.15
tail_lines   = []
step_lines   = []

for step in range(15):
    row, column = divmod(step, 3)
    y = STEP_Y - row * STEP_PITCH
    x = STEP_X + column * (STEP_SLICE + 0.6)
    source = Mos("n", STEP["w"], STEP["l"], STEP["ng"], x, y)
    switch = Mos("n", STEP_SWITCH["w"], STEP_SWITCH["l"], SWITCH_NG, x + STEP_SOURCE + 0.5, y)
    rung_top = rung(source.top + RUNG_GAP) if column == 0 else source.top + RUNG_GAP + 0.6
    sources_up(source, range(0, STEP["ng"] + 1, 2), rung_top)
    for strip in range(1, STEP["ng"] + 1, 2):
        tap(source.strip(strip), y + 0.625)
    for strip in range(SWITCH_NG + 1):
        tap(switch.strip(strip), y + (0.625 if strip % 2 == 0 else 1.6))
    box("Metal2", source.strip(1) - 0.3, y + 0.25, switch.right, y + 1.0)
    box("Metal2", switch.x, y + 1.3, switch.right, y + 1.9)
    if row == 0:
        tail_lines.append(switch.x + STEP_WIDTH / 2)

    # vbn along the row
    bias = strap(source, "bottom")
    cut("Via1", bias[0] + 0.195, bias[1] + 0.13)
    box("Metal2", min(VBN_X - 0.25, bias[0]) if column == 0 else bias[0] - STEP_SLICE,
        bias[1] - 0.02, bias[2], bias[3] + 0.02)
    if column == 0:
        cut("Via2", VBN_X, bias[1] + 0.13)

    # Switch gate to its code line
    gate = strap(switch, "bottom")
    track = x + 3.5 + row * 0.6
    gate_x = (gate[0] + gate[2]) / 2
    box("Metal1", gate_x - 0.13, y - 1.15, gate_x + 0.13, gate[3])
    cut("Via1", gate_x, y - 1.0)
    box("Metal2", track - 0.15, y - 1.15, gate_x + 0.13, y - 0.85)
    cut("Via2", track, y - 1.0)
    step_lines.append((track, y - 1.15))

box("Metal3", VBN_X - 0.25, BOTTOM_Y, VBN_X + 0.25, TAIL_Y - 0.2)
for x in tail_lines:
    box("Metal3", x - 0.4, STEP_BOTTOM + 0.8, x + 0.4, enable_bus["tail"][1])
    via(x - 0.4, enable_bus["tail"][0], x + 0.4, enable_bus["tail"][1], "Metal2", "Metal3")
    for y in tail_rows:
        via(x - 0.4, y + 0.6, x + 0.4, y + 1.4, "Metal2", "Metal3")
    for row in range(STEP_ROWS):
        y = STEP_Y - row * STEP_PITCH
        via(x - 0.4, y + 1.3, x + 0.4, y + 1.9, "Metal2", "Metal3")

# Tie ring about the pair, enable, tail and steps
RING_TOP    = UNIT_TOP + 2.2
RING_BOTTOM = STEP_BOTTOM - 0.9
for side in (-1, 1):
    x1, x2 = sorted((side * RING_X, side * (RING_X + 0.6)))
    tie("ptap1", x1, RING_BOTTOM, x2, RING_TOP + 0.6)
    via(x1, RING_BOTTOM + 0.9, x2, RING_TOP + 0.6, "Metal1", "Metal3")
rung(RING_TOP)
rung(RING_BOTTOM)

# ------------------------------------------------------------------------------
# vvar decoupling, one half either side of the NMOS ring
# ------------------------------------------------------------------------------

# Row pairs sharing gate heads and ties
DECAP_WIDE   = 13                      # fingers in a full row
DECAP_HALF   = DECAP["ng"] // 2
DECAP_ROWS   = [DECAP_WIDE] * (DECAP_HALF // DECAP_WIDE) + [DECAP_HALF % DECAP_WIDE] * (DECAP_HALF % DECAP_WIDE > 0)
DECAP_FINGER = DECAP["w"] / DECAP["ng"]
DECAP_PITCH  = DECAP["l"] + 0.38
DECAP_X      = 21.61
DECAP_TOP    = -6.4                    # 5.3 um below the varactors' well, which is on another net
DECAP_END    = DECAP_X + max(DECAP_ROWS) * DECAP_PITCH + STRIP
VVAR_X       = DECAP_END + 0.9         # vvar and vdd risers beyond the wells
VDD_X        = DECAP_END + 2.0
decap_heads  = []
decap_ties   = []


def decap_half(side):
    y = DECAP_TOP
    x1, x2 = sorted((side * (DECAP_X - 0.1), side * (DECAP_END + 0.1)))
    for pair in range(len(DECAP_ROWS) // 2):
        decap_ties.append(y)
        tie("ntap1", x1, y - 1.0, x2, y)
        upper_top = y - 1.0 - TIE_TO_PMOS
        lower_top = upper_top - DECAP_FINGER - 2 * HEAD - 0.16
        for fingers, row_top, up in ((DECAP_ROWS[2 * pair], upper_top, True),
                                     (DECAP_ROWS[2 * pair + 1], lower_top, False)):
            width = fingers * DECAP_PITCH + STRIP
            x = DECAP_X if side > 0 else -DECAP_X - width
            mos = Mos("p", fingers * DECAP_FINGER, DECAP["l"], fingers, x, row_top - DECAP_FINGER, side < 0)
            for strip in range(fingers + 1):
                centre = mos.strip(strip)
                if up:
                    box("Metal1", centre - 0.08, mos.top - 0.1, centre + 0.08, y - 1.0)
                else:
                    box("Metal1", centre - 0.08, mos.y + 0.1, centre + 0.08, mos.y - TIE_TO_PMOS)

        # Shared gate head and pSD
        head = lower_top + HEAD + 0.08
        p1, p2 = sorted((side * (DECAP_X - 0.18), side * (DECAP_END + 0.18)))
        box("pSD", p1, lower_top - DECAP_FINGER - 0.3, p2, upper_top + 0.3)
        fingers = DECAP_ROWS[2 * pair]
        left, right = DECAP_X + GATE_SHIFT, DECAP_X + (fingers - 1) * DECAP_PITCH + GATE_SHIFT + DECAP["l"]
        g1, g2 = sorted((side * left, side * right))
        box("GatPoly", g1, head - 0.19, g2, head + 0.19)
        contacts(g1 + 0.07, head - 0.08, g2 - 0.07, head + 0.08)
        mirrored(side, "Metal1", left, head - 0.13, VVAR_X + 0.25, head + 0.13)
        decap_heads.append(head)
        y = lower_top - DECAP_FINGER - TIE_TO_PMOS
    decap_ties.append(y)
    tie("ntap1", x1, y - 1.0, x2, y)
    for layer in ("NWell", "nBuLay"):
        mirrored(side, layer, DECAP_X - 0.41, y - 1.24, DECAP_END + 0.41, DECAP_TOP + 0.24)


for side in (-1, 1):
    decap_half(side)

    # vvar riser to the varactors
    x1, x2 = sorted((side * (VVAR_X - 0.25), side * (VVAR_X + 0.25)))
    box("Metal2", x1, decap_heads[-1] - 0.13, x2, STRAP[1])
    for head in decap_heads[-4:]:
        cut("Via1", side * VVAR_X, head)
    via(x1, STRAP[0], x2, STRAP[1], "Metal2", "Metal4")
    mirrored(side, "Metal4", BANK_END - 0.5, STRAP[0], VVAR_X + 0.25, STRAP[1])

    # vdd riser
    x1, x2 = sorted((side * (VDD_X - 0.3), side * (VDD_X + 0.3)))
    box("Metal3", x1, VDD_RAIL[0], x2, 0.02)
    via(x1, VDD_RAIL[0], x2, VDD_RAIL[1], "Metal3", "Metal5")
    for tie_y in decap_ties[-5:]:
        mirrored(side, "Metal1", DECAP_END + 0.1, tie_y - 1.0, VDD_X + 0.3, tie_y)
        via(x1, tie_y - 0.9, x2, tie_y - 0.1, "Metal1", "Metal3")

# ------------------------------------------------------------------------------
# Resistor array: one row of segments, each beside its transmission gate
# ------------------------------------------------------------------------------

# Node k's Metal2 bus takes the lower half of the row for even k and the
# upper half for odd k, so that neighbouring nodes pass each other over a
# segment and its gate.
LADDER_X    = 66.0                     # segment 0's body
LADDER_Y    = -46.2                    # row centre
SLICE       = 10.5
GATE_OFFSET = 3.0                      # NMOS gate's Activ from its segment's body
GATE_FINGER = 20.0                     # the schematic's 24 fingers of 10 um drawn as 12 of 20 um
EXTENT      = 0.61                     # rppd EXTBlock beyond its body
SPACING     = 0.6                      # between a resistor's EXTBlock and its neighbour
DUMMY       = (1.0, 1.16)
LEVELS      = [(LADDER_Y - 1.6, LADDER_Y - 0.12), (LADDER_Y + 0.12, LADDER_Y + 1.6)]
RAIL_LOW    = LADDER_Y - GATE_FINGER / 2 - 1.35     # clear of the gates' straps
RAIL_HIGH   = LADDER_Y + GATE_FINGER / 2 + 0.6      # EXTBlock 0.31 um from pSD
BASE_X      = LADDER_X - 2 * EXTENT - SPACING - LADDER_BASE[1]
ARRAY_LEFT  = BASE_X - 3 * EXTENT - SPACING - DUMMY[1] - 0.3


def segment(w, l, x):
    """rppd with its body from x along the row: returns its heads' Metal1 (left, right)."""
    place(pcell("rppd", w=um(w), l=um(l), b="0"), x, LADDER_Y + w / 2, rotation=db.DTrans.R270)
    y1, y2 = LADDER_Y - w / 2 + 0.02, LADDER_Y + w / 2 - 0.02
    return (x - 0.43, y1, x - 0.13, y2), (x + l + 0.13, y1, x + l + 0.43, y2)


def head_to_bus(head, node):
    x1, y1, x2, y2 = head
    b1, b2 = LEVELS[node % 2]
    box("Metal1", x1, min(y1, b1), x2, max(y2, b2))
    cuts("Via1", x1 + 0.05, b1 + 0.05, x2 - 0.05, b2 - 0.05)


def strip_to_bus(x, node):
    b1, b2 = LEVELS[node % 2]
    box("Metal1", x - 0.105, b1, x + 0.105, b2)
    cuts("Via1", x - 0.095, b1 + 0.05, x + 0.095, b2 - 0.05)


def dummy_resistor(x):
    left, right = segment(*DUMMY, x)
    box("Metal1", left[0], LADDER_Y - 0.48, right[2], LADDER_Y + 0.48)
    box("Metal1", x, RAIL_LOW + 0.6, x + 0.6, LADDER_Y)


dummy_resistor(BASE_X - 2 * EXTENT - SPACING - DUMMY[1])
vvar_head, previous = segment(*LADDER_BASE, BASE_X)
bus_start = [previous[0]]
slices = []
for k, (w, l) in enumerate(SEGMENTS):
    x = LADDER_X + k * SLICE
    left, right = segment(w, l, x)
    head_to_bus(left, k)
    head_to_bus(previous, k)
    gate = Mos("n", GATE_N["w"], GATE_N["l"], round(GATE_N["w"] / GATE_FINGER), x + GATE_OFFSET,
               LADDER_Y - GATE_FINGER / 2)
    for strip in range(gate.ng + 1):
        strip_to_bus(gate.strip(strip), k + strip % 2)
    slices.append(dict(x=x, gate=gate, gate_bar=strap(gate, "bottom")))
    previous = right
    bus_start.append(right[0])
head_to_bus(previous, 15)
for node in range(16):
    end = slices[min(node, 14)]["gate"].right + (0.6 if node == 15 else 0)
    box("Metal2", bus_start[node], LEVELS[node % 2][0], end, LEVELS[node % 2][1])

# Node 15 to vss
end = slices[-1]["gate"].right
right_dummy = end + SPACING + EXTENT
dummy_resistor(right_dummy)
ARRAY_RIGHT = right_dummy + DUMMY[1] + EXTENT + 1.0
box("Metal1", end + 0.3, LEVELS[1][0], right_dummy, LEVELS[1][1])
cuts("Via1", end + 0.355, LEVELS[1][0] + 0.05, end + 0.545, LEVELS[1][1] - 0.05)

# Tie ring about the row
tie("ptap1", ARRAY_LEFT, RAIL_LOW, ARRAY_RIGHT, RAIL_LOW + 0.6)
tie("ptap1", ARRAY_LEFT, RAIL_HIGH, ARRAY_RIGHT, RAIL_HIGH + 0.6)
for x in (ARRAY_LEFT - RUNG_END - 0.6, ARRAY_RIGHT + RUNG_END):
    tie("ptap1", x, RAIL_LOW, x + 0.6, RAIL_HIGH + 0.6)
    for y in (RAIL_LOW, RAIL_HIGH):
        box("Metal1", min(x, ARRAY_LEFT), y, max(x + 0.6, ARRAY_RIGHT), y + 0.6)

# ------------------------------------------------------------------------------
# Steering pairs, kick inverters and PMOS gates, a slice per code line
# ------------------------------------------------------------------------------

# Metal3 tracks within a slice
TRACK     = dict(VSS=0.3, SOURCE=1.6, VVAR=2.6, THERM=3.5, THERM_B=4.3, KICK=5.66, NODE=7.5, NEXT=8.3)
PMOS_Y    = -33.1
PMOS_WELL = (-33.5, -27.53)
NTAP_Y    = -28.77
KICK_N_Y  = -25.5
NMOS_RAIL = KICK_N_Y + 2.0 + RUNG_GAP


def line(slice_x, name, y1, y2):
    x = slice_x + TRACK[name]
    box("Metal3", x - 0.15, y1, x + 0.15, y2)


for k, piece in enumerate(slices):
    x = piece["x"]
    dump   = Mos("p", DUMP["w"], DUMP["l"], 1, x + 0.6, PMOS_Y)
    steer  = Mos("p", STEER["w"], STEER["l"], STEER["ng"], x + 1.8, PMOS_Y)
    kick_p = Mos("p", KICK_P["w"], KICK_P["l"], KICK_P["ng"], x + 5.0, PMOS_Y)
    gate_p = Mos("p", GATE_P["w"], GATE_P["l"], 1, x + 7.3, PMOS_Y)
    kick_n = Mos("n", KICK_N["w"], KICK_N["l"], 1, x + 4.0, KICK_N_Y)
    bars = {name: strap(mos, "bottom") for name, mos in
            (("dump", dump), ("steer", steer), ("kick_p", kick_p), ("gate_p", gate_p), ("kick_n", kick_n))}

    # therm_b_k to the steer, kick and PMOS gates. A rising segment's gate
    # swaps lines: therm_k on its PMOS, therm_b_k on its NMOS.
    opening = k in OPENING
    y = PMOS_Y - 0.37
    on_therm_b = ("steer", "kick_p") if opening else ("steer", "kick_p", "gate_p")
    box("Metal2", bars["steer"][0], y - 0.15, bars[on_therm_b[-1]][2], y + 0.15)
    for name in on_therm_b:
        cut("Via1", (bars[name][0] + bars[name][2]) / 2, y)
    cut("Via2", x + TRACK["THERM_B"], y)
    drop(x + TRACK["THERM_B"], (bars["kick_n"][1] + bars["kick_n"][3]) / 2)
    line(x, "THERM_B", BOTTOM_Y, bars["kick_n"][3] + 0.06)

    # therm_k to the dump and NMOS gates
    centre = (bars["dump"][0] + bars["dump"][2]) / 2
    box("Metal1", centre - 0.13, PMOS_Y - 1.345, centre + 0.13, bars["dump"][3])
    cut("Via1", centre, PMOS_Y - 1.2)
    box("Metal2", centre - 0.145, PMOS_Y - 1.35, x + TRACK["THERM"] + 0.15, PMOS_Y - 1.05)
    cut("Via2", x + TRACK["THERM"], PMOS_Y - 1.2)
    drop(x + TRACK["THERM_B" if opening else "THERM"], (piece["gate_bar"][1] + piece["gate_bar"][3]) / 2)
    line(x, "THERM", BOTTOM_Y, PMOS_Y - 1.05)
    if opening:
        centre = (bars["gate_p"][0] + bars["gate_p"][2]) / 2
        box("Metal1", centre - 0.13, PMOS_Y - 1.345, centre + 0.13, bars["gate_p"][3])
        cut("Via1", centre, PMOS_Y - 1.2)
        box("Metal2", x + TRACK["THERM"] - 0.15, PMOS_Y - 1.35, centre + 0.145, PMOS_Y - 1.05)

    # Dump drain to vss, shared source to its unit, steer drain to vvar
    y = PMOS_Y + 1.0
    tap(dump.strip(0), y)
    box("Metal2", x + TRACK["VSS"] - 0.15, y - 0.19, dump.strip(0) + 0.105, y + 0.19)
    cut("Via2", x + TRACK["VSS"], y)
    line(x, "VSS", RAIL_HIGH, y + 0.19)
    via(x + TRACK["VSS"] - 0.15, RAIL_HIGH + 0.05, x + TRACK["VSS"] + 0.15, RAIL_HIGH + 0.55, "Metal1", "Metal3")
    box("Metal1", dump.strip(1) - 0.08, y - 0.2, steer.strip(0) + 0.08, y + 0.2)
    pad(x + TRACK["SOURCE"], y)
    cut("Via2", x + TRACK["SOURCE"], y)
    drains, steered = range(1, STEER["ng"] + 1, 2), range(0, STEER["ng"] + 1, 2)
    for strip in drains:
        tap(steer.strip(strip), y)
    box("Metal2", steer.strip(1) - 0.105, y - 0.19,
        max(x + TRACK["VVAR"] + 0.19, steer.strip(drains[-1]) + 0.105), y + 0.19)

    # Steer's inner sources to its first, above the drains' bar
    if STEER["ng"] > 1:
        high = PMOS_Y + 3.0
        for strip in steered:
            tap(steer.strip(strip), high)
        box("Metal2", steer.strip(0) - 0.105, high - 0.19, steer.strip(steered[-1]) + 0.105, high + 0.19)
    cut("Via2", x + TRACK["VVAR"], y)
    line(x, "VVAR", y - 0.19, y + 0.19)

    # Kick inverter
    sources_up(kick_p, (0, 2), NTAP_Y)
    sources_up(kick_n, (0,), NMOS_RAIL + 0.6)
    pad(x + TRACK["KICK"], y)
    cut("Via2", x + TRACK["KICK"], y)
    tap(kick_n.strip(1), KICK_N_Y + 1.0)
    box("Metal2", kick_n.strip(1) - 0.105, KICK_N_Y + 0.81, x + TRACK["KICK"] + 0.19, KICK_N_Y + 1.19)
    cut("Via2", x + TRACK["KICK"], KICK_N_Y + 1.0)

    # PMOS gate down to its two node buses
    pad(x + TRACK["NODE"], y)
    box("Metal1", gate_p.strip(0) - 0.08, y - 0.145, x + TRACK["NODE"] + 0.105, y + 0.145)
    y_next = PMOS_Y + 3.0
    tap(gate_p.strip(1), y_next)
    box("Metal2", gate_p.strip(1) - 0.105, y_next - 0.19, x + TRACK["NEXT"] + 0.19, y_next + 0.19)
    for name, node, top_y in (("NODE", k, y), ("NEXT", k + 1, y_next)):
        bus_y = sum(LEVELS[node % 2]) / 2
        line(x, name, bus_y - 0.19, top_y + 0.19)
        cut("Via2", x + TRACK[name], top_y)
        cut("Via2", x + TRACK[name], bus_y)
    piece.update(kick=x + TRACK["KICK"], source=x + TRACK["SOURCE"], vvar=x + TRACK["VVAR"], tap_y=y)

tie("ntap1", ARRAY_LEFT, NTAP_Y, ARRAY_RIGHT, NTAP_Y + 1.0)
box("pSD", ARRAY_LEFT, PMOS_Y - 0.3, ARRAY_RIGHT, PMOS_Y + GATE_P["w"] + 0.3)
for layer in ("NWell", "nBuLay"):
    box(layer, ARRAY_LEFT - 0.3, PMOS_WELL[0], ARRAY_RIGHT + 0.3, PMOS_WELL[1])
tie("ptap1", ARRAY_LEFT, NMOS_RAIL, ARRAY_RIGHT, NMOS_RAIL + 0.6)

# ------------------------------------------------------------------------------
# Kick capacitors over the slices
# ------------------------------------------------------------------------------

# Two rows of eight, top plates out to islands
CAPS_X      = 47.0
CAPS_Y      = -57.3
CAP_PLATE   = 19.8                     # Metal5 plate of release 3's 18.6 um MIM, kept so the slices' vias land
CAP_PITCH   = (CAP_PLATE + 2.0, CAP_PLATE + 0.6)
CAP_COLUMNS = 8
CAPS_TOP    = CAPS_Y + CAP_PITCH[1] + CAP_PLATE

for k, piece in enumerate(slices):
    column, row = divmod(k, 2)
    x = CAPS_X + column * CAP_PITCH[0]
    y = CAPS_Y + row * CAP_PITCH[1]
    place(pcell("cmim", w=um(KICK_CAP["w"]), l=um(KICK_CAP["l"])), x + 0.6, y + 0.6)
    box("Metal5", x, y, x + CAP_PLATE, y + CAP_PLATE)
    island_x, island_y = x + CAP_PLATE + 0.55, y + CAP_PLATE / 2
    square("Metal5", island_x, island_y, 0.31)
    cut("Via4", island_x, island_y)
    cut("TopVia1", island_x, island_y)
    box("TopMetal1", x + CAP_PLATE - 2.0, island_y - 0.82, island_x + 0.63, island_y + 0.82)
    kick_x = piece["kick"]
    box("Metal4", min(kick_x, island_x) - 0.15, island_y - 0.15, max(kick_x, island_x) + 0.15, island_y + 0.15)
    cut("Via3", kick_x, island_y)
    box("Metal3", kick_x - 0.15, min(island_y - 0.15, piece["tap_y"] - 0.19), kick_x + 0.15, KICK_N_Y + 1.19)

# Plate alone in the sixteenth place
box("Metal5", CAPS_X + 7 * CAP_PITCH[0], CAPS_Y + CAP_PITCH[1], CAPS_X + 7 * CAP_PITCH[0] + CAP_PLATE, CAPS_TOP)

# Plate bridges and steered current
for column in range(CAP_COLUMNS):
    x = CAPS_X + column * CAP_PITCH[0]
    box("Metal5", x + 2.0, CAPS_Y + CAP_PLATE, x + 5.0, CAPS_Y + CAP_PITCH[1])
    if column < CAP_COLUMNS - 1:
        box("Metal5", x + CAP_PLATE, CAPS_Y + 2.0, x + CAP_PITCH[0], CAPS_Y + 4.0)
        box("Metal5", x + CAP_PLATE, PMOS_Y + 0.5, x + CAP_PITCH[0], PMOS_Y + 1.5)
for piece in slices:
    via(piece["vvar"] - 0.24, piece["tap_y"] - 0.24, piece["vvar"] + 0.24, piece["tap_y"] + 0.24, "Metal3", "Metal5")

# Varactors' riser and ladder top
box("Metal5", VVAR_X - 0.25, PMOS_Y + 0.5, CAPS_X + 1.0, PMOS_Y + 1.5)
via(VVAR_X - 0.25, PMOS_Y + 0.5, VVAR_X + 0.25, PMOS_Y + 1.5, "Metal2", "Metal5")
x = (vvar_head[0] + vvar_head[2]) / 2
cut("Via1", x, LADDER_Y)
via(x - 0.24, LADDER_Y - 0.24, x + 0.24, LADDER_Y + 0.24, "Metal2", "Metal5")

# ------------------------------------------------------------------------------
# Unit current sources, one array with dummies at both ends
# ------------------------------------------------------------------------------

# One gate strap, drains to a fan-out
UNITS_X   = 48.0
UNITS_Y   = -5.5
UNIT_GAP  = 0.4
UNIT_TALL = UNIT_FINGER
UNITS_TIE = UNITS_Y + UNIT_TALL + TIE_TO_PMOS
FAN_Y     = -16.3
FAN_PITCH = 0.6
VVAR_DROP = CAPS_TOP - 0.8             # onto the upper plates from above

x = UNITS_X
sources = []
for index, width in enumerate([3.0, None] + UNIT_WIDTHS + [3.0]):
    w, ng = (BASE_UNIT["w"], BASE_UNIT["ng"]) if width is None else (width, 1 if width <= UNIT_FINGER else 2)
    mos = Mos("p", w, UNIT_L, ng, x, UNITS_Y)
    sources_up(mos, range(0, ng + 1, 2), UNITS_TIE)
    if index in (0, len(UNIT_WIDTHS) + 2):
        strap(mos, "bottom")
        box("Metal1", x + 0.07, UNITS_Y - 0.5, x + mos.width - 0.07, mos.top)
    else:
        sources.append(mos)
    x = mos.right + UNIT_GAP
UNITS_END = x - UNIT_GAP
left, right = sources[0].gate(0)[0], sources[-1].gate(0)[1]
box("GatPoly", left, UNITS_Y - 0.52, right, UNITS_Y - 0.18)
contacts(left + 0.07, UNITS_Y - 0.45, right - 0.07, UNITS_Y - 0.29)
bias_bar = box("Metal1", left, UNITS_Y - 0.5, right, UNITS_Y - 0.24)
box("pSD", UNITS_X - 0.18, UNITS_Y - 0.3, UNITS_END + 0.18, UNITS_Y + UNIT_TALL + 0.3)

# Base unit's drains on vvar
y = UNITS_Y + 1.0
base = sources[0]
for strip in (1, 3):
    pad(base.strip(strip), y)
box("Metal2", base.strip(1) - 0.19, y - 0.19, base.strip(3) + 0.19, y + 0.19)
cut("Via2", base.strip(1), y)
box("Metal3", base.strip(1) - 0.15, VVAR_DROP, base.strip(1) + 0.15, y + 0.19)
via(base.strip(1) - 0.24, VVAR_DROP, base.strip(1) + 0.24, VVAR_DROP + 0.48, "Metal3", "Metal5")

# Fan-out to the slices
# A unit narrower than 2 um takes its drain contact at its middle
for k, (mos, piece) in enumerate(zip(sources[1:], slices)):
    drain = mos.strip(1)
    fan = FAN_Y + k * FAN_PITCH
    y = UNITS_Y + min(1.0, mos.finger / 2)
    pad(drain, y)
    # A finger under 0.6 um leaves the pad short of Metal1's least area, so
    # the pad runs on above the finger, away from the bias bar below it
    if mos.finger < 0.6:
        box("Metal1", drain - 0.105, y - 0.145, drain + 0.105, y + 0.3)
    cut("Via2", drain, y)
    box("Metal3", drain - 0.15, fan - 0.15, drain + 0.15, y + 0.19)
    box("Metal3", piece["source"] - 0.15, piece["tap_y"] - 0.19, piece["source"] + 0.15, fan + 0.15)
    box("Metal4", drain - 0.15, fan - 0.15, piece["source"] + 0.15, fan + 0.15)
    cut("Via3", drain, fan)
    cut("Via3", piece["source"], fan)

# ------------------------------------------------------------------------------
# Fine V-I at the right end, its resistors along the top
# ------------------------------------------------------------------------------

# Draw the mirrors with fingers of 4 um, to stay within the units' row height.
FINE_X    = 190.0
FINE_RAIL = UNITS_Y + 4.0 + RUNG_GAP
LEVEL     = dict(pd=UNITS_Y + 1.0, vvar=UNITS_Y + 2.0, nd=UNITS_Y + 3.0)

fine_p = Mos("p", FINE_P["w"], FINE_P["l"], 1, FINE_X, UNITS_Y)
pdio   = Mos("p", FINE_PMIR["w"], FINE_PMIR["l"], 4, fine_p.right + 0.6, UNITS_Y)
pmir   = Mos("p", FINE_PMIR["w"], FINE_PMIR["l"], 4, pdio.right + 0.6, UNITS_Y)
ndio   = Mos("n", FINE_NMIR["w"], FINE_NMIR["l"], 5, pmir.right + 2.6, UNITS_Y)
nmir   = Mos("n", FINE_NMIR["w"], FINE_NMIR["l"], 5, ndio.right + 0.6, UNITS_Y)
fine_n = Mos("n", FINE_N["w"], FINE_N["l"], 1, nmir.right + 0.6, UNITS_Y)

for mos in (pdio, pmir):
    sources_up(mos, (0, 2, 4), UNITS_TIE)
for mos in (ndio, nmir):
    sources_up(mos, (0, 2, 4), FINE_RAIL + 0.6)
fine_bars = {name: strap(mos, "bottom") for name, mos in (("p", fine_p), ("n", fine_n))}

# Mirror gate straps
for first, second in ((pdio, pmir), (ndio, nmir)):
    left, right = first.gate(0)[0], second.gate(second.ng - 1)[1]
    box("GatPoly", left, UNITS_Y - 0.52, right, UNITS_Y - 0.18)
    contacts(left + 0.07, UNITS_Y - 0.45, right - 0.07, UNITS_Y - 0.29)
    box("Metal1", left, UNITS_Y - 0.5, right, UNITS_Y - 0.24)
    for strip in range(1, first.ng + 1, 2):
        box("Metal1", first.strip(strip) - 0.08, UNITS_Y - 0.3, first.strip(strip) + 0.08, UNITS_Y + 0.1)

# fine_pd, fine_nd and vvar on Metal2
for mos, strips, level in ((pdio, (1, 3), "pd"), (fine_n, (1,), "pd"), (pmir, (1, 3), "nd"),
                           (ndio, (1, 3, 5), "nd"), (nmir, (1, 3, 5), "vvar"), (fine_p, (1,), "vvar")):
    for strip in strips:
        tap(mos.strip(strip), LEVEL[level])
for first, last, level in ((pdio.strip(1), fine_n.strip(1), "pd"), (pmir.strip(1), ndio.strip(5), "nd"),
                           (nmir.strip(1), nmir.strip(5), "vvar")):
    box("Metal2", first - 0.105, LEVEL[level] - 0.19, last + 0.105, LEVEL[level] + 0.19)
for x in (fine_p.strip(1), nmir.strip(3)):
    square("Metal2", x, LEVEL["vvar"], 0.19)
    cut("Via2", x, LEVEL["vvar"])
    box("Metal3", x - 0.15, VVAR_DROP, x + 0.15, LEVEL["vvar"] + 0.19)
    via(x - 0.24, VVAR_DROP, x + 0.24, VVAR_DROP + 0.48, "Metal3", "Metal5")

# vfine between the input gates
y = (fine_bars["p"][1] + fine_bars["p"][3]) / 2
box("Metal2", fine_bars["p"][0], y - 0.15, fine_bars["n"][2], y + 0.15)
for bar in fine_bars.values():
    cut("Via1", (bar[0] + bar[2]) / 2, y)

# Degeneration resistors
FINE_RES_Y = (1.65, 3.15)
fine_ends  = {}
for name, mos, y in (("p", fine_p, FINE_RES_Y[0]), ("n", fine_n, FINE_RES_Y[1])):
    w, l = FINE_RES
    x = mos.strip(0) - 0.28 - l
    place(pcell("rppd", w=um(w), l=um(l), b="0"), x, y + w / 2, rotation=db.DTrans.R270)
    fine_ends[name] = x - 0.28
    right = x + l + 0.28
    box("Metal1", right - 0.15, y - 0.23, right + 0.15, y + 0.23)
    cut("Via1", right, y)
    box("Metal2", right - 0.15, LEVEL["nd"] - 0.19, right + 0.15, y + 0.15)
    tap(mos.strip(0), LEVEL["nd"])
    box("Metal2", mos.strip(0) - 0.15, LEVEL["nd"] - 0.19, right + 0.15, LEVEL["nd"] + 0.19)

# Supply ends
x = fine_ends["p"]
box("Metal1", x - 0.15, UNITS_TIE, x + 0.15, FINE_RES_Y[0] + 0.23)
x, y = fine_ends["n"], FINE_RES_Y[1] + 1.15
box("Metal1", x - 0.15, FINE_RES_Y[1] - 0.23, x + 0.15, y + 0.15)
cut("Via1", x, y)
box("Metal2", x - 0.15, y - 0.15, fine_n.right + 0.6, y + 0.15)
x = fine_n.right + 0.45
cut("Via2", x, y)
box("Metal3", x - 0.15, FINE_RAIL + 0.05, x + 0.15, y + 0.15)
via(x - 0.15, FINE_RAIL + 0.05, x + 0.15, FINE_RAIL + 0.55, "Metal1", "Metal3")

# Wells and ties
tie("ntap1", UNITS_X, UNITS_TIE, UNITS_END, UNITS_TIE + 1.0)
tie("ntap1", fine_p.x, UNITS_TIE, pmir.right, UNITS_TIE + 1.0)
tie("ptap1", ndio.x, FINE_RAIL, fine_n.right + 0.6, FINE_RAIL + 0.6)
box("pSD", fine_p.x - 0.18, UNITS_Y - 0.3, pmir.right + 0.18, UNITS_Y + 4.3)
for x1, x2 in ((UNITS_X, UNITS_END), (fine_p.x, pmir.right)):
    for layer in ("NWell", "nBuLay"):
        box(layer, x1 - 0.6, UNITS_Y - 0.9, x2 + 0.6, UNITS_TIE + 1.24)

# ------------------------------------------------------------------------------
# Supply rails and straps
# ------------------------------------------------------------------------------

LEFT_EDGE = -VDD_X - 0.3
VSS_STRAP = ARRAY_RIGHT + 0.8
VDD_STRAP = ARRAY_RIGHT + 2.0
RIGHT_EDGE = VDD_STRAP + 0.3
box("Metal5", LEFT_EDGE, VDD_RAIL[0], RIGHT_EDGE, VDD_RAIL[1])
box("Metal5", LEFT_EDGE, VSS_RAIL[0], RIGHT_EDGE, VSS_RAIL[1])

# NMOS ring down onto vss, which Metal4 doubles up to the edge
via(LEFT_EDGE, VSS_RAIL[0], -RING_X - 0.9, VSS_RAIL[1], "Metal4", "Metal5")
for side in (-1, 1):
    x1, x2 = sorted((side * (RING_X - 1.5), side * (RING_X + 0.6)))
    via(x1, RING_BOTTOM, x2, RING_BOTTOM + 0.6, "Metal1", "Metal2")
    box("Metal2", x1, VSS_RAIL[0], x2, RING_BOTTOM + 0.6)
    via(x1, VSS_RAIL[0], x2, VSS_RAIL[1], "Metal2", "Metal5")

# Array ties onto right straps
box("Metal3", VSS_STRAP - 0.3, VSS_RAIL[0], VSS_STRAP + 0.3, FINE_RAIL + 0.6)
box("Metal3", VDD_STRAP - 0.3, VDD_RAIL[0], VDD_STRAP + 0.3, NTAP_Y + 1.0)
via(VSS_STRAP - 0.3, VSS_RAIL[0], VSS_STRAP + 0.3, VSS_RAIL[1], "Metal3", "Metal5")
via(VDD_STRAP - 0.3, VDD_RAIL[0], VDD_STRAP + 0.3, VDD_RAIL[1], "Metal3", "Metal5")
for rail, height, strap_x in ((RAIL_LOW, 0.6, VSS_STRAP), (RAIL_HIGH, 0.6, VSS_STRAP), (NMOS_RAIL, 0.6, VSS_STRAP),
                              (FINE_RAIL, 0.6, VSS_STRAP), (NTAP_Y, 1.0, VDD_STRAP)):
    box("Metal1", fine_n.right if rail == FINE_RAIL else ARRAY_RIGHT, rail, strap_x + 0.3, rail + height)
    via(strap_x - 0.3, rail, strap_x + 0.3, rail + height, "Metal1", "Metal3")
via(ARRAY_LEFT + 0.2, VSS_RAIL[0], ARRAY_LEFT + 1.2, RAIL_LOW + 0.6, "Metal1", "Metal5")

# n-well ties onto the vdd riser
for y in (NTAP_Y, UNITS_TIE):
    box("Metal1", VDD_X - 0.3, y, UNITS_X + 1.0, y + 1.0)
    via(VDD_X - 0.3, y, VDD_X + 0.3, y + 1.0, "Metal1", "Metal3")
box("Metal1", UNITS_END, UNITS_TIE, fine_p.x, UNITS_TIE + 1.0)

# ------------------------------------------------------------------------------
# Code lines
# ------------------------------------------------------------------------------

# therm_b_k across to the steps, under the lower kick capacitors
for k, piece in enumerate(slices):
    y = CODE_Y + k * FAN_PITCH
    track, stub_y = step_lines[k]
    x = piece["x"] + TRACK["THERM_B"]
    box("Metal3", track - 0.15, min(y, stub_y) - 0.15, track + 0.15, max(y, stub_y + 0.15) + 0.15)
    box("Metal4", track - 0.15, y - 0.15, x + 0.15, y + 0.15)
    cut("Via3", track, y)
    cut("Via3", x, y)

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

for side in (-1, 1):
    x1, x2 = sorted((side * SPINE_X, side * (SPINE_X + SPINE_WIDTH)))
    pin(TANK[side], "TopMetal2", x1, BANK_HEIGHT + 0.5, x2, BANK_HEIGHT + 2.0)
box("Metal4", LEFT_EDGE, STRAP[0], -BANK_END, STRAP[1])
pin("vvar", "Metal4", LEFT_EDGE, STRAP[0], LEFT_EDGE + 0.5, STRAP[1])
pin("vdd", "Metal5", LEFT_EDGE, VDD_RAIL[0], LEFT_EDGE + 0.5, VDD_RAIL[1])
pin("vss", "Metal5", LEFT_EDGE, VSS_RAIL[0], LEFT_EDGE + 0.5, VSS_RAIL[1])
pin("vbn", "Metal3", VBN_X - 0.25, BOTTOM_Y, VBN_X + 0.25, BOTTOM_Y + 0.5)
for k, piece in enumerate(slices):
    for net, name in ((f"therm{k}", "THERM"), (f"therm_b{k}", "THERM_B")):
        x = piece["x"] + TRACK[name]
        pin(net, "Metal3", x - 0.15, BOTTOM_Y, x + 0.15, BOTTOM_Y + 0.5)

# en out to the left edge on Metal4
y = (enable_gate[1] + enable_gate[3]) / 2
via(-7.3, enable_gate[1], -6.7, enable_gate[3], "Metal1", "Metal4")
box("Metal4", LEFT_EDGE, y - 0.15, -6.7, y + 0.15)
pin("en", "Metal4", LEFT_EDGE, y - 0.15, LEFT_EDGE + 0.5, y + 0.15)

# vbp and vfine out to the right edge on Metal4
for net, low, x, height in (("vbp", "Metal1", bias_bar[0] + 0.25, 7.5), ("vfine", "Metal2", fine_bars["n"][2] - 0.25, 6.0)):
    y = UNITS_Y - 0.37
    via(x - 0.25, y - 0.15, x + 0.25, y + 0.15, low, "Metal4")
    box("Metal4", x - 0.15, y - 0.15, x + 0.15, height + 0.15)
    box("Metal4", x - 0.15, height - 0.15, RIGHT_EDGE, height + 0.15)
    pin(net, "Metal4", RIGHT_EDGE - 0.5, height - 0.15, RIGHT_EDGE, height + 0.15)

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

layout.write(output)

# Picture for the documents
if "png" in globals():
    import os

    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(output)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, 1000, round(1000 * top.dbbox().height() / top.dbbox().width()))

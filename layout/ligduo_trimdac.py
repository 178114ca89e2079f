# ==========================================================================
# ligduo_trimdac.py   Ligduo trim DAC drawn from SG13_dev PCells
# ==========================================================================

import math
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import METAL, TOP_WIDTH, Canvas, width_for   # noqa: E402

ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
NWELL   = (31, 0)

# --------------------------------------------------------------------------
# Device sizes
# --------------------------------------------------------------------------

# MOS rows: PCell, total w and l in um, fingers. The extraction simulates
# every finger as one PSP instance, so the DC-only steering and sign devices
# take fingers of up to 160 um and the fewest that fit the block's width.
MOS = {
    "unit":   ("nmos", 11.2,  2.0, 1),
    "ref":    ("nmos", 10.0,  2.0, 1),
    "bleed":  ("nmos", 2.8,   2.0, 1),
    "on4":    ("nmos", 320.0, 1.0, 2),
    "off4":   ("nmos", 640.0, 1.0, 4),
    "on3":    ("nmos", 160.0, 1.0, 1),
    "off3":   ("nmos", 320.0, 1.0, 2),
    "on2":    ("nmos", 80.0,  1.0, 1),
    "off2":   ("nmos", 160.0, 1.0, 1),
    "on1":    ("nmos", 40.0,  1.0, 1),
    "off1":   ("nmos", 80.0,  1.0, 1),
    "on0":    ("nmos", 20.0,  1.0, 1),
    "off0":   ("nmos", 40.0,  1.0, 1),
    "sign_p": ("nmos", 640.0, 0.5, 4),
    "sign_n": ("nmos", 640.0, 0.5, 4),
    "invn":   ("nmos", 0.15,  8.0, 1),
    "invp":   ("pmos", 4.0,   0.5, 1),
}

# Resistor rows: PCell, w and l in um, bends. A bent resistor is given the
# l of one stripe, as in the schematic, so the kit model's leff keeps the
# straight length of the first cut.
RES = {
    "unit":        ("rppd",  1.0, 33.2,  0),
    "ref":         ("rppd",  1.0, 37.2,  0),
    "bleed":       ("rppd",  0.5, 32.84, 1),
    "xrdivider1":  ("rhigh", 0.5, 16.41, 1),
    "xrdivider2":  ("rhigh", 0.5, 35.77, 3),
    "xrdivider3":  ("rhigh", 0.5, 45.52, 3),
    "xrdivider4":  ("rhigh", 0.5, 46.51, 1),
    "xrdivider5":  ("rhigh", 0.5, 24.89, 3),
    "xrfollower":  ("rhigh", 0.5, 44.49, 3),
    "xrleak_p":    ("rhigh", 0.5, 36.91, 7),
    "xrleak_n":    ("rhigh", 0.5, 36.91, 7),
    "xrdump_keep": ("rhigh", 0.5, 32.77, 5),
}

# Banks beside the array, left to right, with the nets at each end. An odd
# bend count puts both ends at the foot.
LEFT_BANK = [
    ("xrdivider1",  "vcc",        "tap_upper"),
    ("xrdivider2",  "tap_upper",  "tap_lower"),
    ("xrdivider3",  "tap_lower",  "logic_rail"),
    ("xrdivider4",  "logic_rail", "threshold"),
    ("xrdivider5",  "threshold",  "vss"),
    ("xrfollower",  "vss",        "base_lower"),
    ("xrleak_p",    "emitter_p",  "vss"),
]
RIGHT_BANK = [
    ("xrleak_n",    "emitter_n",  "vss"),
    ("xrdump_keep", "vss",        "dump"),
]

CAP_SIDE = 20.0

# gate net of each sign switch
SIGN_GATES = {"sign_p": "select_p", "sign_n": "select_n"}

# --------------------------------------------------------------------------
# Unit array
# --------------------------------------------------------------------------

def unit_pattern():
    # Bit 4 - k takes the distances from the centre whose lowest set bit is
    # k, on both sides, which spreads every bit over the array about bit 0.
    half = "".join(str(4 - ((d & -d).bit_length() - 1)) for d in range(1, 16))
    return half[::-1] + "0" + half


# P and N bleeds, R reference, D dummy units at both ends of the units
COLUMNS = "PRD" + unit_pattern() + "DN"
CENTRE = COLUMNS.index("0")

# --------------------------------------------------------------------------
# Wire currents
# --------------------------------------------------------------------------

# Sizing currents in mA at fast hot, 3.465 V, where a unit sinks 15 uA.
NET_CURRENT = {
    "vss":       0.6,     # every unit, bleed and the divider
    "vcc":       0.6,     # dump stack at code 0 and the divider
    "bus":       0.5,     # 31 units
    "dump":      0.5,
    "emitter_p": 0.5,     # bus, bleed and leak
    "emitter_n": 0.5,
    "tail4":     0.25,
    "tail3":     0.12,
    "tail2":     0.06,
    "tail1":     0.03,
    "tail0":     0.015,
}

VIA_MA = 0.4      # Via1 to Via4


def strap(net, level):
    # wire width for the net's current, and room for two vias at least
    current = NET_CURRENT[net]
    vias = max(2, math.ceil(current / VIA_MA))
    room = 0.12 + vias * 0.19 + (vias - 1) * 0.29
    return max(width_for(current, level), math.ceil(room * 10 - 1e-6) / 10)


# --------------------------------------------------------------------------
# Floorplan
# --------------------------------------------------------------------------

PITCH      = 3.6     # unit columns
RAIL       = (0.0, 1.6)
RES_TOP    = 40.03   # upper contact of every unit resistor
NMOS_TOP   = 52.03   # upper Activ edge of the unit row
TRACK      = 0.6
TRACK_STEP = 1.3
UNIT_TIE   = 53.6    # substrate tie over the unit row, under bit 4
BANK_FOOT  = 3.6
BANK_GAP   = 1.0
ROW_GAP    = 0.8     # Activ to Activ between rows and ties
ROW_LEFT   = -68.8   # full rows start right of the inverters
FULL       = 160.0   # finger of a full row
GATE_REACH = 1.2     # gate pad left of its row
HBT_STEP   = 7.0     # lower HBT row to upper
X_P        = -3.3
X_N        = 3.3
X_DUMP     = -9.9
X_DIODE    = -16.5
X_FOLLOW   = -23.1
TIE_REACH  = 4.4     # HBT row tie from the last unit centre
LEFT_EDGE  = -96.4
RIGHT_EDGE = 92.4

# Metal4 line of each row net. Shorter rows are centred on x = 0, so that
# every line crosses all the rows it taps.
TAP_X = {"dump": X_DUMP + 0.5, "tail0": -3.0, "bus": 6.0, "tail1": 14.0,
         "tail2": 24.0, "tail3": 34.0, "tail4": 44.0}

# steering bits between substrate ties, bottom to top
STEERING = ((4, 3), (2, 1, 0))


def bank_width(name):
    kind, w, l, bends = RES[name]
    return (bends + 1) * w + bends * 0.18


def column_x(i):
    return (i - CENTRE) * PITCH


def row_left(name):
    kind, w, l, fingers = MOS[name]
    length = w / fingers
    return ROW_LEFT if length == FULL else -length / 2


class Dac(Canvas):

    def __init__(self):
        Canvas.__init__(self, "ligduo_trimdac")
        self.tracks = {}

    # ----------------------------------------------------------------------
    # Shapes the kit module lacks
    # ----------------------------------------------------------------------

    def contacts(self, x1, x2, y1):
        # one row of 0.16 um contacts at 0.18 um spacing, centred
        count = int((x2 - x1 + 0.18) / 0.34 + 1e-6)
        left = (x1 + x2) / 2 - (count * 0.34 - 0.18) / 2
        for i in range(count):
            self.rect(CONT, left + i * 0.34, y1, left + i * 0.34 + 0.16, y1 + 0.16)

    def tie(self, x1, x2, y):
        # substrate tie along x, Activ from y to y + 1
        cell = self.pcell("ptap1", w="1u", l="%gu" % round(x2 - x1, 3))
        self.place(cell, x2, y, turn=pya.Trans.R90)
        return (x1 + 0.15, y + 0.08, x2 - 0.15, y + 0.92)

    def vertical_tie(self, x, y1, y2):
        cell = self.pcell("ptap1", w="1u", l="%gu" % round(y2 - y1, 3))
        self.place(cell, x - 0.5, y1)
        return (x - 0.42, y1 + 0.15, x + 0.42, y2 - 0.15)

    # ----------------------------------------------------------------------
    # MOS devices
    # ----------------------------------------------------------------------

    def spans(self, cell, trans, spec, across):
        # placed extent of each shape on a layer, in x or, across, in y
        found = set()
        for shape in cell.shapes(self.layer(spec)).each():
            box = shape.bbox().transformed(trans)
            found.add((box.bottom / 1000, box.top / 1000) if across else (box.left / 1000, box.right / 1000))
        return sorted(found)

    def device(self, name, x, y, bar_end=None):
        kind, w, l, fingers = MOS[name]
        cell = self.mos(kind, w, l, fingers)
        trans = self.place(cell, x, y)
        strips = self.spans(cell, trans, METAL[1], across=False)
        gates = self.spans(cell, trans, GATPOLY, across=False)
        device = {"strips": strips, "gates": gates, "fingers": fingers,
                  "activ": self.outline(cell, trans, ACTIV)}
        device["gate"] = self.gate_strap(device, bar_end)
        return device

    def gate_strap(self, device, bar_end=None):
        # The PCells leave every finger uncontacted, so a poly strap over the
        # upper Activ edge joins them under one contact row and a Metal1 bar.
        x1 = device["gates"][0][0]
        x2 = device["gates"][-1][1]
        top = device["activ"][3]
        bottom = top if device["fingers"] == 1 else top + 0.18
        self.rect(GATPOLY, x1, bottom, x2, top + 0.68)
        if bar_end is not None:
            x2 = bar_end
        self.contacts(x1 + 0.07, x2 - 0.07, top + 0.35)
        bar = (x1 + 0.02, top + 0.30, x2 - 0.02, top + 0.56)
        self.rect(METAL[1], *bar)
        return bar

    def row(self, name, x, y):
        # fingers along x from x, Activ bottom at y
        kind, w, l, fingers = MOS[name]
        length = w / fingers
        cell = self.mos(kind, w, l, fingers)
        trans = self.place(cell, x + length, y, turn=pya.Trans.R90)
        strips = self.spans(cell, trans, METAL[1], across=True)
        gates = self.spans(cell, trans, GATPOLY, across=True)
        activ = self.outline(cell, trans, ACTIV)

        # The kit draws 0.16 um of Metal1 on each strip, which holds only
        # 0.16 mA. Every strip is widened to 0.32 um over its whole length.
        bands = []
        for y1, y2 in strips:
            middle = (y1 + y2) / 2
            band = (middle - 0.16, middle + 0.16)
            self.rect(METAL[1], activ[0], band[0], activ[2], band[1])
            bands.append(band)
        return {"strips": bands, "gates": gates, "fingers": fingers, "activ": activ}

    def row_gate(self, device, reach):
        # poly strap over the left finger ends, contacted, and a pad further left
        x = device["activ"][0]
        y1 = device["gates"][0][0]
        y2 = device["gates"][-1][1]
        inner = x if device["fingers"] == 1 else x - 0.18
        self.rect(GATPOLY, x - 0.68, y1, inner, y2)
        count = int((y2 - y1 - 0.14 + 0.18) / 0.34 + 1e-6)
        bottom = (y1 + y2) / 2 - (count * 0.34 - 0.18) / 2
        for i in range(count):
            self.rect(CONT, x - 0.51, bottom + i * 0.34, x - 0.35, bottom + i * 0.34 + 0.16)
        self.rect(METAL[1], x - 0.56, y1 + 0.02, x - 0.30, y2 - 0.02)
        middle = (y1 + y2) / 2
        pad = (x - reach - 0.3, middle - 0.3, x - reach + 0.3, middle + 0.3)
        self.rect(METAL[1], pad[0], pad[1], x - 0.30, pad[3])
        return pad

    def strip_tap(self, band, x, width, high):
        self.stack(x - width / 2, band[0], x + width / 2, band[1], 1, high)

    def landing(self, strip, y1, y2, high):
        # widened Metal1 over a source or drain strip, stacked up to level high
        x1, x2 = strip[0] - 0.08, strip[1] + 0.08
        self.rect(METAL[1], x1, y1, x2, y2)
        self.stack(x1, y1, x2, y2, 1, high)
        return (x1, y1, x2, y2)

    # ----------------------------------------------------------------------
    # Tracks and risers
    # ----------------------------------------------------------------------

    def add_track(self, key, y):
        self.tracks[key] = {"y": (y, y + TRACK), "x": None}
        return self.tracks[key]

    def reach(self, key, x1, x2=None):
        track = self.tracks[key]
        x2 = x1 if x2 is None else x2
        low, high = track["x"] or (min(x1, x2), max(x1, x2))
        track["x"] = (min(low, x1, x2), max(high, x1, x2))

    def tap(self, key, x, width, level):
        # Metal2 from below or Metal4 from above onto a Metal3 track
        y1, y2 = self.tracks[key]["y"]
        self.rect(METAL[level], x - width / 2, y1, x + width / 2, y2)
        self.via_array(min(level, 3), x - width / 2, y1, x + width / 2, y2)
        self.reach(key, x - width / 2, x + width / 2)

    def rise(self, key, x, y_from, width=0.4):
        # Metal2 from a pad up to a track above it
        y2 = self.tracks[key]["y"][1]
        self.rect(METAL[2], x - width / 2, y_from, x + width / 2, y2)
        self.tap(key, x, width, 2)

    def riser(self, x, y1, y2, width):
        self.rect(METAL[4], x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))

    def draw_tracks(self):
        for key, track in self.tracks.items():
            if track["x"] is None:
                raise ValueError("track %s has no connection" % (key,))
            self.rect(METAL[3], track["x"][0], track["y"][0], track["x"][1], track["y"][1])


# --------------------------------------------------------------------------
# Unit array
# --------------------------------------------------------------------------

def draw_array(dac):
    dac.unit_tie = dac.tie(LEFT_EDGE + 0.5, RIGHT_EDGE - 0.5, UNIT_TIE)

    # tracks over the units, iptat lowest
    y = NMOS_TOP - MOS["unit"][1] + 0.5
    dac.add_track("iptat", y)
    for bit in range(5):
        y += TRACK_STEP
        dac.add_track("tail%d" % bit, y)

    unit_res = dac.resistor(*RES["unit"][:3])
    ref_res = dac.resistor(*RES["ref"][:3])
    bleed_res = dac.resistor(*RES["bleed"])
    bleeds = {}

    for i, letter in enumerate(COLUMNS):
        xc = column_x(i)
        name = "bleed" if letter in "PN" else "ref" if letter == "R" else "unit"
        width = MOS[name][2] + 0.68
        bottom = NMOS_TOP - MOS[name][1]
        nmos = dac.device(name, xc - width / 2, bottom)
        source, drain = nmos["strips"][0], nmos["strips"][1]
        if letter == "P":
            source, drain = drain, source
        link = (source[0], source[0] + 0.6) if source[0] < xc else (source[1] - 0.6, source[1])
        gate = nmos["gate"]

        # resistor under the source, upper contacts level with the units'
        if letter in "PN":
            trans = dac.place(bleed_res, xc - 0.59, RES_TOP - 0.43, mirror=True)
            pins = sorted(dac.pins(bleed_res, trans, (8, 2)), key=lambda b: b[0])
            outer, inner = (pins[0], pins[1]) if letter == "P" else (pins[1], pins[0])
            dac.rect(METAL[1], min(link[0], inner[0]), inner[1], max(link[1], inner[2]), inner[3])
            dac.rect(METAL[1], link[0], inner[1], link[1], bottom + 0.6)

            # far end down the outer side to the ground rail
            edge = xc - 1.5 if letter == "P" else xc + 1.5
            dac.rect(METAL[1], min(outer[0], edge - 0.2), outer[1], max(outer[2], edge + 0.2), outer[3])
            dac.rect(METAL[1], edge - 0.2, RAIL[1] - 0.1, edge + 0.2, outer[3])
        else:
            cell = ref_res if name == "ref" else unit_res
            trans = dac.place(cell, xc - 0.5, RES_TOP - RES[name][2] - 0.43)
            low, high = dac.pins(cell, trans, (8, 2))
            dac.rect(METAL[1], link[0], high[1], high[2], high[3])
            dac.rect(METAL[1], link[0], high[1], link[1], bottom + 0.6)
            dac.rect(METAL[1], low[0], RAIL[1] - 0.1, low[2], low[3])

        # gate down to iptat on Metal2
        if letter != "D":
            pad = (xc - 0.2, gate[1], xc + 0.2, gate[1] + 0.6)
            dac.rect(METAL[1], *pad)
            dac.via_array(1, *pad)
            track = dac.tracks["iptat"]["y"]
            dac.rect(METAL[2], pad[0], track[0], pad[2], pad[3])
            dac.tap("iptat", xc, 0.4, 2)

        if letter == "D":
            # every terminal onto the substrate tie
            dac.rect(METAL[1], source[0], bottom, source[1], gate[3])
            dac.rect(METAL[1], drain[0], bottom, drain[1], gate[3])
            dac.rect(METAL[1], source[0], gate[1], drain[1], gate[3])
            dac.rect(METAL[1], xc - 0.3, gate[1], xc + 0.3, dac.unit_tie[1] + 0.3)
        elif letter == "R":
            # diode, drain onto the gate bar
            dac.rect(METAL[1], drain[0], bottom + 1.0, drain[1], gate[3])
            dac.rect(METAL[1], gate[2] - 0.3, gate[1], drain[1], gate[3])
        elif letter in "PN":
            bleeds[letter] = dac.landing(drain, NMOS_TOP - 1.7, NMOS_TOP - 0.9, 4)
        else:
            key = "tail" + letter
            track = dac.tracks[key]["y"]
            dac.landing(drain, track[0], track[1] + 0.2, 3)
            dac.reach(key, drain[0] - 0.08, drain[1] + 0.08)

    # ground rail under the array
    dac.rect(METAL[1], LEFT_EDGE, RAIL[0], RIGHT_EDGE, RAIL[1])
    dac.rect(METAL[2], LEFT_EDGE, RAIL[0], RIGHT_EDGE, RAIL[1])
    for x in range(int(LEFT_EDGE) + 5, int(RIGHT_EDGE) - 5, 8):
        dac.via_array(1, x, RAIL[0], x + 2, RAIL[1])
    dac.label("vss", 2, LEFT_EDGE, RAIL[0], LEFT_EDGE + 2.0, RAIL[1])
    return bleeds


# --------------------------------------------------------------------------
# Resistor banks
# --------------------------------------------------------------------------

def draw_bank(dac, rows, x_left):
    # feet down, vss feet onto the rail and every other foot onto a Metal4 pad
    feet = []
    x = x_left
    for name, left_net, right_net in rows:
        kind, w, l, bends = RES[name]
        cell = dac.resistor(kind, w, l, bends)
        trans = dac.place(cell, x, BANK_FOOT)
        pins = sorted(dac.pins(cell, trans, (8, 2)), key=lambda b: b[0])
        feet += [(left_net, pins[0]), (right_net, pins[1])]
        x += bank_width(name) + BANK_GAP

    groups = []
    for net, pin in feet:
        if groups and groups[-1][0] == net:
            groups[-1][1].append(pin)
        else:
            groups.append((net, [pin]))
    pads = {}
    for net, pins in groups:
        x1 = min(p[0] for p in pins)
        x2 = max(p[2] for p in pins)
        y2 = pins[0][3]
        if net == "vss":
            dac.rect(METAL[1], x1, RAIL[1] - 0.1, x2, y2)
            continue
        middle = (x1 + x2) / 2
        dac.rect(METAL[1], x1, y2 - 1.0, x2, y2)
        dac.stack(middle - 0.23, y2 - 1.0, middle + 0.23, y2, 1, 4)
        pads[net] = (middle, y2 - 1.0)
    return pads


def bank_span(rows):
    return sum(bank_width(name) for name, _, _ in rows) + BANK_GAP * (len(rows) - 1)


# --------------------------------------------------------------------------
# Steering and sign rows
# --------------------------------------------------------------------------

# Every device is one row of horizontal fingers. A pair is drawn with the
# net the two devices share on the strips that face each other.

def row_pair(dac, lower, upper, y):
    low = dac.row(lower, row_left(lower), y)
    high = dac.row(upper, row_left(upper), low["activ"][3] + ROW_GAP)
    parity = low["fingers"] % 2
    low["shared"] = low["strips"][parity::2]
    low["own"] = low["strips"][1 - parity::2]
    high["shared"] = high["strips"][0::2]
    high["own"] = high["strips"][1::2]
    return low, high


def extend(lines, net, strips):
    # vertical span that the Metal4 line of a net must cover
    low = min(band[0] for band in strips)
    high = max(band[1] for band in strips)
    if net in lines:
        low, high = min(low, lines[net][0]), max(high, lines[net][1])
    lines[net] = (low, high)


def steering_pair(dac, bit, y, lines):
    on, off = row_pair(dac, "on%d" % bit, "off%d" % bit, y)
    tail = "tail%d" % bit
    for net, strips in ((tail, on["shared"] + off["shared"]), ("bus", on["own"]), ("dump", off["own"])):
        width = strap(net, 4)
        for band in strips:
            dac.strip_tap(band, TAP_X[net], width, 4)
        extend(lines, net, strips)

    # gates out to the left on Metal3
    for device, key in ((on, "trim%d" % bit), (off, ("threshold", bit))):
        pad = dac.row_gate(device, GATE_REACH)
        dac.stack(*pad, 1, 3)
        dac.add_track(key, pad[1])
        dac.reach(key, pad[0], pad[2])
    return off["activ"][3]


def sign_pair(dac, y, lines):
    sign_p, sign_n = row_pair(dac, "sign_p", "sign_n", y)
    strips = sign_p["shared"] + sign_n["shared"]
    width = strap("bus", 4)
    for band in strips:
        dac.strip_tap(band, TAP_X["bus"], width, 4)
    extend(lines, "bus", strips)
    return {"sign_p": sign_p, "sign_n": sign_n}


# --------------------------------------------------------------------------
# Drawing
# --------------------------------------------------------------------------

def draw(path):
    dac = Dac()
    bleeds = draw_array(dac)

    # ----------------------------------------------------------------------
    # Resistor banks beside the array
    # ----------------------------------------------------------------------

    array_left = column_x(0) - 1.6
    array_right = column_x(len(COLUMNS) - 1) + 1.6
    lanes = draw_bank(dac, LEFT_BANK, array_left - 1.6 - bank_span(LEFT_BANK))
    lanes.update(draw_bank(dac, RIGHT_BANK, array_right + 1.6))

    # ----------------------------------------------------------------------
    # Steering pairs over the array, bit 4 lowest
    # ----------------------------------------------------------------------

    lines = {}
    ties = [dac.unit_tie]
    y = UNIT_TIE + 1.0 + ROW_GAP
    for group in STEERING:
        for bit in group:
            y = steering_pair(dac, bit, y, lines) + ROW_GAP
        ties.append(dac.tie(LEFT_EDGE + 0.5, RIGHT_EDGE - 0.5, y))
        y += 1.0 + ROW_GAP

    # dump line over the middle tie, out to the keep resistor
    middle = (ties[1][1] + ties[1][3]) / 2
    dac.add_track("dump", middle - TRACK / 2)

    # tails down to their tracks over the units on Metal4
    for bit in range(5):
        net = "tail%d" % bit
        width = strap(net, 4)
        dac.riser(TAP_X[net], dac.tracks[net]["y"][0], lines[net][1], width)
        dac.tap(net, TAP_X[net], width, 4)

    # ----------------------------------------------------------------------
    # Sign switches, inverters at their left
    # ----------------------------------------------------------------------

    tie_c = ties[-1]
    y_c = tie_c[3] + 2.28
    signs = sign_pair(dac, y, lines)

    # bus from every on row up to the sign sources on Metal4
    dac.riser(TAP_X["bus"], lines["bus"][0], lines["bus"][1], strap("bus", 4))

    y = y_c + 9.6
    dac.add_track("emitter_p", y)
    dac.add_track("emitter_n", y)
    dac.add_track("select_n", y + TRACK_STEP)
    dac.add_track("select_p", y + 2 * TRACK_STEP)
    dac.add_track("trim_sign", y_c + 2.5)
    dac.add_track("logic_rail", y_c + 6.0)

    # sign gates up to the select tracks, the lower one further out
    for name, reach in (("sign_p", GATE_REACH + 1.0), ("sign_n", GATE_REACH)):
        pad = dac.row_gate(signs[name], reach)
        dac.stack(*pad, 1, 2)
        dac.rise(SIGN_GATES[name], (pad[0] + pad[2]) / 2, pad[1])

    # inverters: nmos along the row foot, pmos over its drain end
    x_inv2 = ROW_LEFT - 13.8
    outputs = {}
    for name, x0 in (("inv1", x_inv2 - 10.0), ("inv2", x_inv2)):
        nmos = dac.device("invn", x0, y_c + 1.0, bar_end=x0 + 7.6)
        pmos = dac.device("invp", x0 + 7.6, y_c + 4.0)
        dac.place(dac.pcell("ntap1", w="1u", l="4u"), x0 + 5.6, y_c + 4.0)
        dac.rect(NWELL, x0 + 5.0, y_c + 3.4, x0 + 9.3, y_c + 9.1)

        # nmos source down to the row tie
        source = nmos["strips"][0]
        dac.rect(METAL[1], source[0] - 0.5, tie_c[1], source[1], y_c + 1.28)

        # output: nmos drain up to the pmos drain, out on Metal2
        drain = nmos["strips"][1]
        pdrain = pmos["strips"][1]
        out = (drain[0], y_c + 1.02, pdrain[1] + 0.1, y_c + 4.6)
        dac.rect(METAL[1], *out)
        port = (out[0], y_c + 2.3, out[2] + 0.2, y_c + 3.1)
        dac.stack(*port, 1, 2)
        dac.rect(METAL[2], port[0], port[1], port[2] + 0.5, port[3])
        outputs[name] = port

        # pmos source and well tie on logic_rail
        psource = pmos["strips"][0]
        dac.rect(METAL[1], x0 + 5.68, y_c + 5.6, psource[1], y_c + 6.4)
        dac.rect(METAL[1], x0 + 5.68, y_c + 4.15, x0 + 6.52, y_c + 7.85)
        rail = dac.tracks["logic_rail"]["y"]
        dac.stack(x0 + 5.68, rail[0] - 0.1, x0 + 6.52, rail[1] + 0.1, 1, 3)
        dac.reach("logic_rail", x0 + 5.68, x0 + 6.52)

        # both gates on one Metal2 riser
        ngate, pgate = nmos["gate"], pmos["gate"]
        xg = x0 + 7.0
        dac.stack(xg - 0.2, ngate[1], xg + 0.2, ngate[1] + 0.6, 1, 2)
        dac.rect(METAL[1], xg - 0.2, pgate[1], pgate[2], pgate[1] + 0.6)
        dac.stack(xg - 0.2, pgate[1], xg + 0.2, pgate[1] + 0.6, 1, 2)
        dac.rect(METAL[2], xg - 0.2, ngate[1], xg + 0.2, pgate[1] + 0.6)
        outputs[name + "_gate"] = xg

    # trim_sign into inverter 1, select_n on to inverter 2, both outputs up
    dac.tap("trim_sign", outputs["inv1_gate"], 0.4, 2)
    out1, out2 = outputs["inv1"], outputs["inv2"]
    dac.rect(METAL[2], out1[0], out1[1], outputs["inv2_gate"] + 0.2, out1[3])
    dac.rise("select_n", out1[2] + 0.3, out1[1])
    dac.rise("select_p", out2[2] + 0.3, out2[1])

    # ----------------------------------------------------------------------
    # Followers, dump stack and cascodes over the sign switches
    # ----------------------------------------------------------------------

    y_lower = dac.tracks["select_p"]["y"][1] + 0.6 + 3.1
    y_upper = y_lower + HBT_STEP
    cap_y = y_lower - 4.4

    base_upper = dac.add_track("base_upper", y_upper - 3.1)
    base_lower = dac.add_track("base_lower", y_lower - 3.1)
    npn = dac.npn()
    units = {}
    for name, x, y in (("follow_up", X_FOLLOW, y_upper), ("diode", X_DIODE, y_upper),
                       ("dump_upper", X_DUMP, y_upper), ("upper_p", X_P, y_upper),
                       ("upper_n", X_N, y_upper), ("follow_low", X_FOLLOW, y_lower),
                       ("dump_lower", X_DUMP, y_lower), ("lower_p", X_P, y_lower),
                       ("lower_n", X_N, y_lower)):
        units[name] = (x, y, dac.unit(npn, x, y))

    def side(name):
        # n-side units mirror the p side's wiring about the centre line
        return 1 if name.endswith("_n") else -1

    def collector_pad(name, x1, x2, high):
        x, y, pins = units[name]
        pad = (x + x1, y + 1.45, x + x2, y + 2.25)
        dac.rect(METAL[1], pad[0], pins["C"][1], pad[2], pad[3])
        dac.stack(pad[0], pad[1], pad[2], pad[3], 1, high)
        return pad

    # bases down to their tracks
    for name, key in (("dump_upper", "base_upper"), ("upper_p", "base_upper"), ("upper_n", "base_upper"),
                      ("dump_lower", "base_lower"), ("lower_p", "base_lower"), ("lower_n", "base_lower")):
        x, y, pins = units[name]
        xb = x + side(name) * 0.6
        track = dac.tracks[key]["y"]
        dac.rect(METAL[1], xb - 0.2, track[0], xb + 0.2, pins["B"][3])
        dac.stack(xb - 0.2, track[0], xb + 0.2, track[1], 1, 3)
        dac.reach(key, xb - 0.2, xb + 0.2)

    # upper emitters onto the lower collectors
    for upper, lower in (("dump_upper", "dump_lower"), ("upper_p", "lower_p"), ("upper_n", "lower_n")):
        x, y, pins = units[lower]
        xe = x - side(lower) * 0.5
        pad = (xe - 0.4, y + 1.45, xe + 0.4, y + 2.25)
        dac.rect(METAL[1], pad[0], pins["C"][1], pad[2], pad[3])
        dac.stack(*pad, 1, 2)
        top = units[upper][2]["E"][3]
        dac.rect(METAL[2], xe - 0.3, pad[1], xe + 0.3, top)

    # quad taps: collectors straight up to the top edge on Metal3
    top_edge = cap_y + CAP_SIDE + 0.6
    for name, net in (("upper_p", "qp"), ("upper_n", "qn")):
        pad = collector_pad(name, -0.6, 0.6, 3)
        dac.rect(METAL[3], pad[0], pad[1], pad[2], top_edge)
        dac.label(net, 3, pad[0], top_edge - 0.8, pad[2], top_edge)

    # lower emitters down onto the sign drains, tapping the emitter tracks
    for name, key in (("lower_p", "emitter_p"), ("lower_n", "emitter_n")):
        x, y, pins = units[name]
        xe = x - side(name) * 0.5
        width = strap(key, 2)
        drains = signs["sign" + key[-2:]]["own"]
        for band in drains:
            dac.strip_tap(band, xe, width, 2)
        dac.rect(METAL[2], xe - width / 2, drains[0][0], xe + width / 2, pins["E"][3])
        dac.tap(key, xe, width, 2)

    # diode from vcc, its emitter over to the upper dump collector
    x, y, pins = units["diode"]
    dac.rect(METAL[1], x - 1.6, pins["B"][1], x - 1.2, pins["C"][3])
    dac.rect(METAL[1], x - 1.6, pins["C"][1], pins["C"][0] + 0.2, pins["C"][3])
    dac.rect(METAL[1], x - 1.6, pins["B"][1], pins["B"][0] + 0.2, pins["B"][3])
    vcc_pad = collector_pad("diode", -0.9, -0.1, 3)
    target = collector_pad("dump_upper", -0.4, 0.4, 2)
    width = strap("vcc", 2)
    dac.rect(METAL[2], x + 0.6 - width / 2, pins["E"][1], x + 0.6 + width / 2, y + 3.2)
    dac.rect(METAL[2], x + 0.6 - width / 2, y + 3.2 - width, X_DUMP + 0.4, y + 3.2)
    dac.rect(METAL[2], X_DUMP - 0.4, target[1], X_DUMP + 0.4, y + 3.2)

    # lower dump emitter down the dump line through every off row
    x, y, pins = units["dump_lower"]
    xe = TAP_X["dump"]
    width = strap("dump", 4)
    dac.rect(METAL[2], xe - 0.3, y - 2.1, xe + 0.3, pins["E"][3])
    dac.stack(xe - width / 2, y - 2.1, xe + width / 2, y - 2.1 + width, 2, 4)
    dac.riser(xe, y - 2.1, lines["dump"][0], width)
    dac.tap("dump", xe, width, 4)

    # followers: collectors, emitters onto the base tracks, bases to the taps
    x, y, pins = units["follow_up"]
    collector_pad("follow_up", -0.6, 0.6, 3)
    dac.rect(METAL[2], x + 0.2, base_upper["y"][0], x + 0.8, pins["E"][3])
    dac.tap("base_upper", x + 0.5, 0.6, 2)
    tap_upper = (y - 2.3, y - 1.7)
    dac.rect(METAL[1], x - 0.8, tap_upper[0], x - 0.4, pins["B"][3])
    dac.via_array(1, x - 0.8, tap_upper[0], x - 0.4, tap_upper[1])

    # the lower collector meets the upper emitter on Metal2 over the track
    x, y, pins = units["follow_low"]
    pad = collector_pad("follow_low", -0.1, 0.5, 2)
    dac.rect(METAL[2], x - 0.1, pad[1], x + 0.5, base_upper["y"][1])
    dac.rect(METAL[2], x + 0.2, base_lower["y"][0], x + 0.8, pins["E"][3])
    dac.tap("base_lower", x + 0.5, 0.6, 2)
    tap_lower = (y - 2.3, y - 1.7)
    dac.rect(METAL[1], x - 0.8, tap_lower[0], x - 0.4, pins["B"][3])
    dac.via_array(1, x - 0.8, tap_lower[0], x - 0.4, tap_lower[1])

    # ----------------------------------------------------------------------
    # Base capacitors left of the followers
    # ----------------------------------------------------------------------

    # Each top plate reaches its base track through a TopVia1 pad at the
    # track, the upper one right of its capacitor, the lower one in the gap.
    cap = dac.capacitor(CAP_SIDE, CAP_SIDE)
    tie_x = X_FOLLOW - TIE_REACH
    upper_right = tie_x - 1.8
    pad_upper = (upper_right + 0.5, base_upper["y"][0], upper_right + 0.5 + TOP_WIDTH, base_upper["y"][0] + TOP_WIDTH)
    cap_upper_x = upper_right - CAP_SIDE - 0.6
    pad_lower = (cap_upper_x - 1.2 - TOP_WIDTH, base_lower["y"][0], cap_upper_x - 1.2, base_lower["y"][0] + TOP_WIDTH)
    cap_lower_x = pad_lower[0] - 1.1 - CAP_SIDE
    plates = []
    for x, pad, key in ((cap_upper_x, pad_upper, "base_upper"), (cap_lower_x, pad_lower, "base_lower")):
        trans = dac.place(cap, x, cap_y)
        plates.append(dac.outline(cap, trans, METAL[5]))
        top_plate = dac.outline(cap, trans, METAL[6])
        dac.top_via(*pad)
        dac.stack(pad[0], pad[1], pad[2], pad[3], 3, 5)
        dac.reach(key, pad[0], pad[2])
        dac.rect(METAL[6], top_plate[2] - 1.0, pad[1], pad[2], pad[3])

    # bottom plates to vss on a Metal4 strap over the row tie
    ground = (cap_y + 17.0, cap_y + 18.0)
    dac.rect(METAL[4], cap_lower_x + 3.0, ground[0], tie_x + 0.42, ground[1])
    for plate in plates:
        dac.via_array(4, max(plate[0] + 0.3, cap_lower_x + 3.0), ground[0], plate[2] - 0.3, ground[1])

    # HBT row ties, on to the vss spines on Metal1
    for x in (tie_x, X_N + TIE_REACH):
        box = dac.vertical_tie(x, y_lower - 3.2, ground[1] + 0.4)
        dac.stack(box[0], ground[0], box[2], ground[1], 1, 4 if x < 0 else 1)
        far = LEFT_EDGE if x < 0 else RIGHT_EDGE
        dac.rect(METAL[1], min(far, box[0]), ground[0] + 0.2, max(far, box[2]), ground[1] - 0.2)

    # ----------------------------------------------------------------------
    # Lanes from the banks and the bleeds
    # ----------------------------------------------------------------------

    def lane(net, y_end, width=0.6):
        x, y = lanes[net]
        dac.riser(x, y, y_end, width)
        return x

    keys = [("threshold", bit) for bit in range(5)]
    x = lane("threshold", max(dac.tracks[key]["y"][1] for key in keys))
    for key in keys:
        dac.tap(key, x, 0.6, 4)

    x = lane("logic_rail", dac.tracks["logic_rail"]["y"][1])
    dac.tap("logic_rail", x, 0.6, 4)

    for key in ("emitter_p", "emitter_n"):
        x = lane(key, dac.tracks[key]["y"][1])
        dac.tap(key, x, 0.6, 4)
    for letter, key in (("P", "emitter_p"), ("N", "emitter_n")):
        landing = bleeds[letter]
        x = (landing[0] + landing[2]) / 2
        dac.riser(x, landing[1], dac.tracks[key]["y"][1], 0.6)
        dac.tap(key, x, 0.6, 4)

    x = lane("dump", dac.tracks["dump"]["y"][1])
    dac.tap("dump", x, 0.6, 4)

    x = lane("base_lower", base_lower["y"][1])
    dac.tap("base_lower", x, 0.6, 4)

    # divider taps to the follower bases on Metal2
    for net, band in (("tap_upper", tap_upper), ("tap_lower", tap_lower)):
        x = lane(net, band[1])
        dac.stack(x - 0.3, band[0], x + 0.3, band[1], 2, 4)
        dac.rect(METAL[2], x - 0.3, band[0], X_FOLLOW - 0.4, band[1])

    # vcc up to a Metal3 line over the follower and the diode
    vcc_line = (y_upper + 1.45, y_upper + 2.25)
    x = lane("vcc", vcc_line[1], strap("vcc", 4))
    dac.stack(x - 0.3, vcc_line[0], x + 0.3, vcc_line[1], 3, 4)
    dac.rect(METAL[3], x - 0.3, vcc_line[0], vcc_pad[2], vcc_line[1])
    dac.label("vcc", 3, x - 0.3, vcc_line[0], x + 0.3, vcc_line[1])

    # ----------------------------------------------------------------------
    # Pins on the left edge, vss spines at both edges
    # ----------------------------------------------------------------------

    for net in ("iptat", "trim4", "trim3", "trim2", "trim1", "trim0", "trim_sign"):
        dac.reach(net, LEFT_EDGE)
        y1, y2 = dac.tracks[net]["y"]
        dac.label(net, 3, LEFT_EDGE, y1, LEFT_EDGE + 1.0, y2)

    dac.draw_tracks()

    spine = max(1.2, width_for(NET_CURRENT["vss"], 4))
    for x1 in (LEFT_EDGE + 1.6, RIGHT_EDGE - 1.6 - spine):
        x2 = x1 + spine
        dac.rect(METAL[4], x1, RAIL[0], x2, ground[1])
        dac.stack(x1, RAIL[0], x2, RAIL[1], 1, 4)
        for tie in ties:
            dac.stack(x1, tie[1], x2, tie[3], 1, 4)
        dac.stack(x1, ground[0] + 0.2, x2, ground[1] - 0.2, 1, 4)

    dac.write(path)


draw(out)

# ==========================================================================
# ligduo_outbuf.py   Ligduo output buffer drawn from SG13_dev PCells
# ==========================================================================

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import METAL, TOP_WIDTH, VIA, Canvas   # noqa: E402

# --------------------------------------------------------------------------
# Device sizes
# --------------------------------------------------------------------------

# w and l in um, bends for the bent rhigh
SIZES = {
    # instance   kind       w      l      bends
    "xrte":    ("rppd",    25.0,  0.97,  0),
    "xrcsp":   ("rppd",    1.0,   20.5,  0),
    "xrcsn":   ("rppd",    1.0,   20.5,  0),
    "xrcsb":   ("rppd",    1.0,   26.4,  0),
    "xrdcp":   ("rppd",    10.0,  5.0,   0),
    "xrdcn":   ("rppd",    10.0,  5.0,   0),
    "xrdmy":   ("rhigh",   0.5,   24.5,  5),
    "xccs1":   ("cmim",    26.0,  13.0,  0),
    "xcft":    ("cmim",    26.0,  26.0,  0),
    "xcnp":    ("cmim",    1.9,   1.9,   0),
    "xcnn":    ("cmim",    1.9,   1.9,   0),
}

# --------------------------------------------------------------------------
# Unit rows
# --------------------------------------------------------------------------

# The pair row reads P N N P N P P N, so both sides share one centroid and
# the mirror about the centre line swaps the sides. Each row ends in a
# diode-connected dummy on the dmy net.
PAIR_ROW     = "PNNPNPPN"
CASCODE_ROW  = "CCCCC"
TAIL_ROW     = "TTTTTTTTTT"
PITCH        = 5.8

# --------------------------------------------------------------------------
# Floorplan, um
# --------------------------------------------------------------------------

# Rows, bottom to top. The cascode and tail rows are upside down, so their
# collectors face the row below.
Y_PAIR       = 8.6
Y_CASCODE    = 23.16
Y_TAIL       = Y_CASCODE + 7.0

# side channels: dmy on Metal3, vss on Metal4, cascode on Metal2
VSS_COLUMN   = (41.9, 43.3)
DMY_COLUMN   = (40.4, 41.0)
CAS_COLUMN   = (46.0, 46.6)
DMY_CROSS    = (Y_CASCODE + 2.8, Y_CASCODE + 3.2)
CORNER       = (39.0, 41.5)
CORNER_STRAP = (Y_TAIL - 1.6, Y_TAIL + 0.3)

# supply bands on TopMetal1, 1.64 um for 24 mA: vss at the top edge, vcc
# over the tail row
VSS_BAND     = (Y_TAIL + 5.4, Y_TAIL + 7.04)
VCC_BAND     = (Y_TAIL - 0.82, Y_TAIL + 0.82)
TOP          = VSS_BAND[1]
BAND_HALF    = 41.5
VCC_HALF     = 46.1

# base divider halves on their sides along the bottom edge
DIVIDER_X    = 5.2
DIVIDER_Y    = 0.2

# The top strip over the vss band holds the foot MIM on the centre line and a
# bypass half either side, with every plate's TopMetal1 at least 1.64 um
# above the band. Each foot runs along the top edge from a TopMetal1 riser
# over its coil return.
MIM_FLOOR    = TOP + 1.5
BYPASS_INNER = 15.2
FOOT_TOP     = MIM_FLOOR + SIZES["xcft"][2] - 0.4
FOOT_RUN     = (FOOT_TOP - TOP_WIDTH, FOOT_TOP)
FOOT_JOIN    = 14.3
FOOT_PIN     = 4.0
CAS_LANDING  = (45.48, 47.12)
LEG_Y        = MIM_FLOOR + 18.3
CAS_FLOOR    = 0.5


class Buffer(Canvas):

    def __init__(self):
        Canvas.__init__(self, "ligduo_outbuf")
        self.columns = {}
        self.risers = {}

    # ----------------------------------------------------------------------
    # Placement helpers
    # ----------------------------------------------------------------------

    def resistor_cell(self, name):
        kind, w, l, bends = SIZES[name]
        return self.resistor(kind, w, l, bends)

    def capacitor_cell(self, name):
        _, w, l, _ = SIZES[name]
        return self.capacitor(w, l)

    # ----------------------------------------------------------------------
    # Dummies and ties
    # ----------------------------------------------------------------------

    def dummy(self, x, y, flip, side):
        # collector and base joined on the outer side, emitter to vss
        pins = self.unit(self.npn(), x, y, flip)
        collector, base, emitter = pins["C"], pins["B"], pins["E"]
        inner = x + side * 1.2
        outer = x + side * 1.6
        for bar in (collector, base):
            self.rect(METAL[1], x, bar[1], outer, bar[3])
        low = min(collector[1], base[1])
        high = max(collector[3], base[3])
        self.rect(METAL[1], inner, low, outer, high)

        # dmy leaves on Metal2 on the collector side, vss along the centre
        toward = -1 if flip else 1
        tap = sorted((y + toward * 0.6, y + toward * 1.0))
        self.stack(min(inner, outer), tap[0], max(inner, outer), tap[1], 1, 2)
        edge = side * DMY_COLUMN[1]
        self.rect(METAL[2], outer, tap[0], edge, tap[1])
        self.stack(min(edge, side * DMY_COLUMN[0]), tap[0], max(edge, side * DMY_COLUMN[0]), tap[1], 2, 3)
        self.rect(METAL[2], x, y - 0.3, side * VSS_COLUMN[0], y + 0.3)
        self.vss_column(side, y - 0.3, y + 0.3, 2)

    def tie(self, x, y):
        # substrate tie beside the dummy, on the dummy's vss strap
        cell = self.pcell("ptap1", w="1u", l="4u")
        self.place(cell, x - 0.5, y - 2.0)
        self.via_array(1, x - 0.3, y - 0.3, x + 0.3, y + 0.3)

    def vss_column(self, side, y1, y2, level):
        x1, x2 = sorted((side * VSS_COLUMN[0], side * VSS_COLUMN[1]))
        self.stack(x1, y1, x2, y2, level, 4)
        self.columns["vss", side] = self.span(self.columns.get(("vss", side)), y1, y2)

    def dmy_column(self, side, y1, y2):
        self.columns["dmy", side] = self.span(self.columns.get(("dmy", side)), y1, y2)

    @staticmethod
    def span(old, y1, y2):
        if old is None:
            return (y1, y2)
        return (min(old[0], y1), max(old[1], y2))

    def row_ends(self, count, y, flip):
        half = (count + 1) / 2 * PITCH
        for side in (-1, 1):
            self.dummy(side * half, y, flip, side)
            self.tie(side * (half + 4.5), y)
            toward = -1 if flip else 1
            self.dmy_column(side, y + toward * 0.6, y + toward * 1.0)


def unit_x(count, index):
    return (index - (count - 1) / 2) * PITCH


def stacked_row(buffer, count, y, track, collector_half, emitter_edge, emitter_top):
    # Each unit's collector drops onto the track below, its emitter steps
    # aside and rises on Metal3 to emitter_top, and its base rises to the
    # base track above the row.
    xs = []
    for k in range(count):
        x = unit_x(count, k)
        pins = buffer.unit(buffer.npn(), x, y, True)
        xs.append(x)
        buffer.rect(METAL[1], x - collector_half, track[0], x + collector_half, pins["C"][3])
        buffer.stack(x - collector_half, track[0], x + collector_half, track[1], 1, 4)
        buffer.rect(METAL[2], pins["E"][0], y - 0.7, x + emitter_edge, y + 0.7)
        buffer.stack(x + 1.25, y - 0.7, x + emitter_edge, y + 0.7, 2, 3)
        buffer.rect(METAL[3], x + 1.25, y - 0.7, x + emitter_edge, emitter_top)
        buffer.rect(METAL[1], x - 0.2, pins["B"][1], x + 0.2, y + 2.2)
        buffer.via_array(1, x - 0.2, y + 1.8, x + 0.2, y + 2.2)
    return xs


# --------------------------------------------------------------------------
# Pair
# --------------------------------------------------------------------------

# Heights above the pair row's centre. The pair's wiring is sized for each
# side's 5 mA DC, 1.25 mA a unit, because the 10 mA a side when switched at
# 80 GHz is a peak and not a DC load.
#
# In each half the end units land on a near lane and the middle pair on a far
# lane, P near on the left and N near on the right. Each side's junction and
# riser stand on its own far lane with nothing above them, so outp rises on
# the right and outn on the left, and the two risers are mirror images. The
# two connectors run along the far height, N on Metal3 under P on Metal5.
# Lanes of the two sides keep 2 um apart.
PAD          = (1.46, 2.25)
FAR_PAD      = (1.96, 2.75)
NEAR         = (3.5, 4.75)
FAR          = (6.75, 8.0)
FAR_WIDE     = (6.75, 8.65)
JUNCTION_Y   = (6.75, 8.85)
JUNCTION     = (10.55, 12.65)
EB_BUS       = (-0.85, 0.45)
SINGLE       = 0.65
EB_EXIT      = (22.5, 23.9)

# Base wiring, centre lines of the tracks under the row. The base current is
# tens of uA, so every base wire is drawn at the 0.2 um minimum and widens
# only where a via lands.
BASE_PAD     = (-1.95, -1.55)
BASE_WIDTH   = 0.2
TRACK_NEAR   = -2.4
TRACK_FAR    = -4.4
TRACK_LOW    = -6.4
PIN_X        = 3.3

# Neutralisation MIMs, one between each side's two far units, under the far
# lane and clear of the emitter bus. The landing carries the base's TopVia1.
NEUT_LANDING = (1.0, 1.62)
NEUT_FLOOR   = 2.5


def draw_pair(buffer):
    count = len(PAIR_ROW)
    y = Y_PAIR
    buffer.row_ends(count, y, False)
    xs = [unit_x(count, j) for j in range(count)]
    bases = {}
    for j, letter in enumerate(PAIR_ROW):
        x = xs[j]
        pins = buffer.unit(buffer.npn(), x, y)
        near = j in (0, 3, 4, 7)

        # collector: 1.3 um of Metal1 and 2 x 2 vias just above the bar, then
        # up on Metal2 clear of the emitter stack
        buffer.rect(METAL[1], x - 0.65, pins["C"][1], x + 0.65, y + PAD[0])
        buffer.rect(METAL[1], x - 0.4, pins["C"][1], x + 0.4, y + PAD[1])
        buffer.stack(x - 0.4, y + PAD[0], x + 0.4, y + PAD[1], 1, 2)
        if near:
            buffer.rect(METAL[2], x - 0.4, y + PAD[0], x + 0.4, y + NEAR[0])
            buffer.stack(x - 0.4, y + NEAR[0] - 0.79, x + 0.4, y + NEAR[0], 2, 3)
            buffer.rect(METAL[3], x - 0.4, y + NEAR[0] - 0.79, x + 0.4, y + NEAR[1])
        else:
            # a far unit climbs on Metal5 across the other side's near lane
            buffer.rect(METAL[2], x - 0.4, y + PAD[0], x + 0.4, y + FAR_PAD[1])
            buffer.stack(x - 0.45, y + FAR_PAD[0], x + 0.45, y + FAR_PAD[1], 2, 5)
            buffer.rect(METAL[5], x - 0.45, y + FAR_PAD[0], x + 0.45, y + FAR[1])

        # emitter up to the bus on Metal4 and Metal5
        buffer.stack(x - 0.9, y - 0.7, x + 0.9, y + 0.3, 2, 5)
        bases[j] = pins["B"]

    # near lanes over the end units on Metal3, far lanes over the middle pairs
    # on Metal5
    for side in (-1, 1):
        ends = [xs[j] for j in ((0, 3) if side < 0 else (4, 7))]
        lone = sorted((max(ends, key=abs) + side * 0.4, min(ends, key=abs)))
        buffer.rect(METAL[3], lone[0], y + NEAR[0], lone[1], y + NEAR[0] + SINGLE)

        # far lane: 3.75 mA DC between the connector and the junction
        middle = [xs[j] for j in ((1, 2) if side < 0 else (5, 6))]
        inner = min(middle, key=abs) - side * 0.45
        outer = max(middle, key=abs) + side * 0.45
        junction = sorted((side * JUNCTION[0], side * JUNCTION[1]))
        buffer.rect(METAL[5], min(inner, outer), y + FAR[0], max(inner, outer), y + FAR[0] + SINGLE)
        wide = sorted((inner, side * JUNCTION[0]))
        buffer.rect(METAL[5], wide[0], y + FAR_WIDE[0], wide[1], y + FAR_WIDE[1])

        # 4 TopVia1 and one TopVia2 for 5 mA DC
        buffer.stack(junction[0], y + JUNCTION_Y[0], junction[1], y + JUNCTION_Y[1], 5, 7)
        buffer.rect(METAL[7], junction[0], y + JUNCTION_Y[0], junction[1], TOP)
        net = "outn" if side < 0 else "outp"
        buffer.label(net, 7, junction[0], TOP - 2.0, junction[1], TOP)

    # two units' current from the inner near unit into each connector
    buffer.rect(METAL[3], xs[3] - 0.4, y + NEAR[0], xs[3] + 1.65, y + NEAR[1])
    buffer.rect(METAL[3], xs[4] - 1.65, y + NEAR[0], xs[4] + 0.4, y + NEAR[1])

    # P connector: up beside j3, onto Metal5 below the far height and along
    # it to the far P lane
    rise = (xs[3] + 0.4, xs[3] + 1.65)
    step = (FAR[0] - 2.35, FAR[0] - 0.6)
    buffer.rect(METAL[3], rise[0], y + NEAR[0], rise[1], y + step[1])
    buffer.stack(rise[0], y + step[0], rise[1], y + step[1], 3, 5)
    buffer.rect(METAL[5], rise[0], y + step[0], rise[1], y + FAR[1])
    buffer.rect(METAL[5], rise[0], y + FAR[0], xs[5] - 0.45, y + FAR[1])

    # N connector: up beside j4 and along the far height on Metal3, under
    # the P connector, onto the far N lane
    rise = (xs[4] - 1.65, xs[4] - 0.4)
    drop = (xs[2] - 0.45, xs[2] + 0.45)
    buffer.rect(METAL[3], rise[0], y + NEAR[0], rise[1], y + FAR[1])
    buffer.rect(METAL[3], drop[0], y + FAR[0], rise[1], y + FAR[1])
    buffer.stack(drop[0], y + FAR_WIDE[1] - 1.75, drop[1], y + FAR_WIDE[1], 3, 5)

    # emitter bus, out at both row ends beside the dummies
    for level in (4, 5):
        buffer.rect(METAL[level], -EB_EXIT[1], y + EB_BUS[0], EB_EXIT[1], y + EB_BUS[1])
    bus = (-EB_EXIT[1], y + EB_BUS[0], EB_EXIT[1], y + EB_BUS[1])

    draw_bases(buffer, xs, bases)
    draw_neutralisation(buffer, xs)
    return bus


def draw_bases(buffer, xs, bases):
    # Near and far tracks swap sides between inp and inn, so both nets run
    # nearly the same lengths. inn climbs past the inp far run on its pin's
    # Metal5 riser.
    y = Y_PAIR
    half = BASE_WIDTH / 2

    def land(x, height, low, high):
        buffer.stack(x - 0.2, y + height - 0.2, x + 0.2, y + height + 0.2, low, high)

    def run(height, x1, x2):
        buffer.rect(METAL[3], x1, y + height - half, x2, y + height + half)

    def rise(x, height1, height2, level):
        low, high = sorted((height1, height2))
        buffer.rect(METAL[level], x - half, y + low, x + half, y + high)

    # stubs on Metal2 from a via under each bar down to its own track
    pad = sum(BASE_PAD) / 2
    for j, bar in bases.items():
        x = xs[j]
        net = "inp" if PAIR_ROW[j] == "P" else "inn"
        near = (x < 0) == (net == "inp")
        height = TRACK_NEAR if near else TRACK_FAR
        buffer.rect(METAL[1], x - 0.2, y + BASE_PAD[0], x + 0.2, bar[3])
        land(x, pad, 1, 2)
        rise(x, pad, height, 2)
        land(x, height, 2, 3)

    # inp: near run, a drop beside its pin, far run to its outer unit
    run(TRACK_NEAR, xs[0] - 0.2, xs[3] + half)
    rise(xs[3], TRACK_FAR - half, TRACK_NEAR + half, 3)
    run(TRACK_FAR, -PIN_X - 0.2, xs[6] + 0.2)

    # Fill between the pin landing and the drop, whose 0.1 um gap is a notch.
    buffer.rect(METAL[3], -PIN_X, y + TRACK_FAR - 0.2, xs[3] + half, y + TRACK_FAR + 0.2)

    # inn: near run, low run under the inp far run, far run over its own
    # units
    run(TRACK_NEAR, xs[4] - 0.2, xs[7] + 0.2)
    run(TRACK_LOW, xs[2] - half, PIN_X + 0.2)
    rise(xs[2], TRACK_LOW - half, TRACK_FAR + half, 3)
    run(TRACK_FAR, xs[1] - 0.2, xs[2] + 0.2)

    # pins on TopMetal1 at the bottom edge, one TopVia1 down to a Metal5 riser
    for net, x, heights in (("inp", -PIN_X, (TRACK_FAR,)), ("inn", PIN_X, (TRACK_LOW, TRACK_NEAR))):
        width = TOP_WIDTH / 2
        buffer.rect(METAL[6], x - width, 0.0, x + width, TOP_WIDTH)
        buffer.rect(METAL[5], x - 0.31, 0.51, x + 0.31, 1.13)
        buffer.via_array(5, x - width, 0.0, x + width, TOP_WIDTH)
        rise(x, 0.51 - y, max(heights), 5)
        for height in heights:
            land(x, height, 3, 5)
        buffer.label(net, 6, x - width, 0.0, x + width, TOP_WIDTH)


def draw_neutralisation(buffer, xs):
    # Each MIM sits between its side's two far units, outn on the left and
    # outp on the right, and the near run below the row on that side carries
    # the other base, so each crossed route is a short climb through the row.
    # The top plates take the bases, because the bottom plate's Metal5 holds
    # most of a MIM's own capacitance and the bases have the tighter budget.
    y = Y_PAIR
    half = BASE_WIDTH / 2
    for side, name in ((-1, "xcnp"), (1, "xcnn")):
        cell = buffer.capacitor_cell(name)
        size = SIZES[name][1]
        middle = [xs[j] for j in ((1, 2) if side < 0 else (5, 6))]
        x = sum(middle) / 2
        trans = buffer.place(cell, x - size / 2, y + NEUT_FLOOR)
        bottom = buffer.outline(cell, trans, METAL[5])
        plate = buffer.outline(cell, trans, METAL[6])

        # bottom plate straight up into the far lane under the junction
        buffer.rect(METAL[5], x - 0.45, bottom[3], x + 0.45, y + FAR[0] + 0.1)

        # top plate widened into a TopMetal1 tab down past the bottom plate,
        # one TopVia1 onto the landing, and Metal3 down to the near run
        landing = (y + NEUT_LANDING[0], y + NEUT_LANDING[1])
        centre = sum(landing) / 2
        buffer.stack(x - 0.31, landing[0], x + 0.31, landing[1], 3, 5)
        buffer.rect(VIA[5], x - 0.21, centre - 0.21, x + 0.21, centre + 0.21)
        buffer.rect(METAL[6], x - TOP_WIDTH / 2, centre - 0.63, x + TOP_WIDTH / 2, plate[3])
        buffer.rect(METAL[3], x - half, y + TRACK_NEAR - half, x + half, landing[0])


# --------------------------------------------------------------------------
# Cascode and tail
# --------------------------------------------------------------------------

def draw_cascode(buffer, bus):
    count = len(CASCODE_ROW)
    y = Y_CASCODE
    buffer.row_ends(count, y, True)
    track = (y - 2.6, y - 1.46)
    # collectors onto the eb track, 10 vias a level for 2 mA, emitters up
    # to the ct track
    xs = stacked_row(buffer, count, y, track, 1.3, 2.35, Y_TAIL - 1.46)

    # eb track, fed from both ends of the pair's emitter bus; each end brings
    # 5 mA to the first cascode unit on 1.39 um of Metal3 and Metal4
    for level in (3, 4):
        buffer.rect(METAL[level], -EB_EXIT[1], track[0], EB_EXIT[1], track[1])
    for side in (-1, 1):
        feed = sorted((side * EB_EXIT[1], side * (abs(xs[0]) + 1.6)))
        buffer.stack(feed[0], track[0] - 0.25, feed[1], track[1], 3, 4)
    for side in (-1, 1):
        x1, x2 = sorted((side * EB_EXIT[0], side * EB_EXIT[1]))
        for level in (4, 5):
            buffer.rect(METAL[level], x1, bus[1], x2, track[1])
        buffer.via_array(4, x1, bus[3], x2, track[0])

    # cascode base track out to both channels
    buffer.rect(METAL[2], -CAS_COLUMN[1], y + 1.8, CAS_COLUMN[1], y + 2.2)
    return (y + 1.8, y + 2.2)


def draw_tail(buffer):
    count = len(TAIL_ROW)
    y = Y_TAIL
    buffer.row_ends(count, y, True)
    track = (y - 2.6, y - 1.46)
    etl = (y + 2.8, y + 3.8)
    # collectors onto the ct track, emitters up to the etl track
    xs = stacked_row(buffer, count, y, track, 1.0, 1.95, etl[1])

    for level in (3, 4):
        buffer.rect(METAL[level], min(xs) - 1.0, track[0], max(xs) + 1.0, track[1])
    buffer.rect(METAL[2], min(xs) - 0.2, y + 1.8, max(xs) + 0.2, y + 2.2)
    buffer.label("vbn", 2, min(xs) - 0.2, y + 1.8, min(xs) + 1.8, y + 2.2)
    buffer.stack(min(xs) - 0.4, etl[0], max(xs) + 1.95, etl[1], 3, 4)

    # tail resistor over the etl track, its vss end onto the band
    cell = buffer.resistor_cell("xrte")
    box = cell.bbox()
    low_pin = buffer.pins(cell, pya.Trans(), (8, 2))[0]
    trans = buffer.place(cell, -(box.left + box.right) / 2000, etl[1] + 0.37 - low_pin[3])
    low, high = buffer.pins(cell, trans, (8, 2))
    buffer.rect(METAL[1], low[0], etl[0], low[2], low[3])
    buffer.stack(low[0], etl[0], low[2], etl[1], 1, 3)
    pad = (high[1], high[1] + 1.5)
    buffer.rect(METAL[1], high[0], high[1], high[2], pad[1])
    buffer.stack(high[0], pad[0], high[2], pad[1], 1, 6)


# --------------------------------------------------------------------------
# Passive devices, channels and supplies
# --------------------------------------------------------------------------

def draw_dividers(buffer):
    # Both halves lie on their sides along the bottom edge, the pair end beside
    # its input pin and the divider end run out to the cascode channel.
    cell = buffer.resistor_cell("xrcsp")
    for side, code in ((-1, pya.Trans.R90), (1, pya.Trans.M45)):
        trans = buffer.place(cell, side * DIVIDER_X, DIVIDER_Y, turn=code)
        pins = sorted(buffer.pins(cell, trans, (8, 2)), key=lambda b: side * b[0])
        inner, outer = pins

        # pair end onto the pin's Metal5
        x1, x2 = (inner[0], inner[0] + 0.4) if side < 0 else (inner[2] - 0.4, inner[2])
        middle = (inner[1] + inner[3]) / 2
        buffer.stack(x1, middle - 0.2, x2, middle + 0.2, 1, 5)
        strap = sorted((side * PIN_X, x2 if side < 0 else x1))
        buffer.rect(METAL[5], strap[0], middle - 0.2, strap[1], middle + 0.2)

        # divider end onto the cascode channel
        pad = (outer[0] - 0.3, outer[2]) if side < 0 else (outer[0], outer[2] + 0.3)
        buffer.rect(METAL[1], pad[0], outer[1], pad[1], outer[3])
        buffer.stack(pad[0], inner[1] + 0.28, pad[1], inner[3] - 0.28, 1, 2)
        column = sorted((side * CAS_COLUMN[0], side * CAS_COLUMN[1]))
        buffer.rect(METAL[2], min(column[0], pad[0]), inner[1] + 0.28, max(column[1], pad[1]), inner[3] - 0.28)


def draw_channels(buffer, cascode_track):
    # vss and dmy columns, and dmy across between the cascode and tail rows
    for side in (-1, 1):
        y1, y2 = buffer.columns["vss", side]
        x1, x2 = sorted((side * VSS_COLUMN[0], side * VSS_COLUMN[1]))
        buffer.rect(METAL[4], x1, y1, x2, CORNER_STRAP[1])
        corner = sorted((side * CORNER[0], side * CORNER[1]))
        buffer.rect(METAL[4], min(x1, corner[0]), CORNER_STRAP[0], max(x2, corner[1]), CORNER_STRAP[1])
        buffer.rect(METAL[4], corner[0], CORNER_STRAP[0], corner[1], VSS_BAND[0] + 1.5)
        buffer.stack(corner[0], VSS_BAND[0], corner[1], VSS_BAND[0] + 1.5, 4, 6)

        y1, y2 = buffer.columns["dmy", side]
        x1, x2 = sorted((side * DMY_COLUMN[0], side * DMY_COLUMN[1]))
        buffer.rect(METAL[3], x1, min(y1, DMY_CROSS[0]), x2, max(y2, DMY_CROSS[1]))
        buffer.stack(x1, DMY_CROSS[0], x2, DMY_CROSS[1], 3, 5)

        # cascode channel from the divider end to the cascode track
        x1, x2 = sorted((side * CAS_COLUMN[0], side * CAS_COLUMN[1]))
        buffer.rect(METAL[2], x1, CAS_FLOOR, x2, cascode_track[1])
    buffer.rect(METAL[5], -DMY_COLUMN[1], DMY_CROSS[0], DMY_COLUMN[1], DMY_CROSS[1])


def draw_supplies(buffer):
    buffer.rect(METAL[6], -BAND_HALF, VSS_BAND[0], BAND_HALF, VSS_BAND[1])
    buffer.rect(METAL[6], -VCC_HALF, VCC_BAND[0], VCC_HALF, VCC_BAND[1])
    buffer.label("vss", 6, -2.0, VSS_BAND[0], 2.0, VSS_BAND[1])
    buffer.label("vcc", 6, -2.0, VCC_BAND[0], 2.0, VCC_BAND[1])

    # coil returns on their sides in the channels, across the vcc band
    cell = buffer.resistor_cell("xrdcp")
    for side, code, net in ((-1, pya.Trans.R90, "footn"), (1, pya.Trans.M45, "footp")):
        trans = buffer.place(cell, side * 45.59, TOP - 10.2, turn=code)
        pins = sorted(buffer.pins(cell, trans, (8, 2)), key=lambda b: side * b[0])
        inner, outer = pins

        # vcc end outward, 40 vias a level, and 6 TopVia1 into the vcc band
        # for the 5 mA DC of one output
        if side < 0:
            pad = (inner[0], inner[2] + 0.9)
            reach = (pad[0], -39.5)
        else:
            pad = (inner[0] - 0.9, inner[2])
            reach = (39.5, pad[1])
        buffer.stack(pad[0], inner[1], pad[1], inner[3], 1, 5)
        buffer.rect(METAL[5], reach[0], VCC_BAND[0], reach[1], VCC_BAND[1])
        buffer.via_array(5, reach[0], VCC_BAND[0], reach[1], VCC_BAND[1])

        # foot end over its own body, 11 TopVia1 and a TopMetal1 riser up to
        # the foot run
        if side < 0:
            pad = (outer[0], outer[2] + 0.9)
            stack = (pad[0] + 0.12, pad[1])
        else:
            pad = (outer[0] - 0.9, outer[2])
            stack = (pad[0], pad[1] - 0.12)
        buffer.rect(METAL[1], pad[0], outer[1], pad[1], outer[3])
        buffer.stack(stack[0], outer[1], stack[1], outer[3], 1, 5)
        middle = (stack[0] + stack[1]) / 2
        buffer.via_array(5, middle - 0.63, outer[1], middle + 0.63, outer[3])
        riser = (middle - TOP_WIDTH / 2, middle + TOP_WIDTH / 2)
        buffer.rect(METAL[6], riser[0], outer[1], riser[1], FOOT_TOP)
        buffer.risers[side] = riser


def draw_feet(buffer):
    # one MIM from foot to foot on the centre line, top plate on footp
    cell = buffer.capacitor_cell("xcft")
    trans = buffer.place(cell, -SIZES["xcft"][1] / 2, MIM_FLOOR)
    bottom = buffer.outline(cell, trans, METAL[5])
    plate = buffer.outline(cell, trans, METAL[6])

    # The two feet run in alike along the top edge. footp ends over the top
    # plate, and footn stops short of it, where 4 TopVia1 drop it onto a
    # Metal5 tab of the bottom plate.
    for side, net in ((-1, "footn"), (1, "footp")):
        riser = buffer.risers[side]
        outer = riser[0] if side < 0 else riser[1]
        end = plate[2] - 0.6 if side > 0 else -FOOT_JOIN
        buffer.rect(METAL[6], end, FOOT_RUN[0], outer, FOOT_RUN[1])
        pin = sorted((side * FOOT_JOIN, side * (FOOT_JOIN + FOOT_PIN)))
        buffer.label(net, 6, pin[0], FOOT_RUN[0], pin[1], FOOT_RUN[1])
    buffer.rect(METAL[5], -FOOT_JOIN - FOOT_PIN, FOOT_RUN[0], bottom[0], FOOT_RUN[1])
    buffer.via_array(5, -FOOT_JOIN - FOOT_PIN, FOOT_RUN[0], -FOOT_JOIN, FOOT_RUN[1])


def draw_dummy_feed(buffer):
    # one rhigh from vcc for all six dummies, upside down in the left channel
    # so that both ends sit at its top, by the coil return's vcc end
    cell = buffer.resistor_cell("xrdmy")
    box = cell.bbox()
    trans = buffer.place(cell, -49.4 - box.left / 1000, TOP - 10.8 + box.bottom / 1000, mirror=True)
    dmy, vcc = sorted(buffer.pins(cell, trans, (8, 2)), key=lambda b: b[0])
    feed = (vcc[1] - 0.1, vcc[3] + 0.1)

    # vcc end across to the coil return's vcc pad on Metal2. The riser keeps
    # 0.26 um from the cascode channel, which is wider than 0.39 um and runs
    # beside it for more than 1 um, so the two need 0.24 um (rule M2.e).
    buffer.rect(METAL[1], vcc[0], feed[0], vcc[2], feed[1])
    buffer.via_array(1, vcc[0], feed[0], vcc[2], feed[1])
    riser = (-CAS_COLUMN[0] + 0.26, vcc[2])
    buffer.rect(METAL[2], riser[0], feed[0], riser[1], TOP - 9.7)
    buffer.rect(METAL[2], riser[0], TOP - 10.1, -45.0, TOP - 9.7)

    # dmy end across to the left dmy column on Metal3
    buffer.rect(METAL[1], dmy[0], feed[0], dmy[2], feed[1])
    buffer.stack(dmy[0], feed[0], dmy[2], feed[1], 1, 3)
    buffer.rect(METAL[3], dmy[0], feed[0], -DMY_COLUMN[0], feed[1])
    buffer.columns["dmy", -1] = buffer.span(buffer.columns["dmy", -1], feed[0], feed[1])


def draw_bypass(buffer):
    # cascode bypass in two halves beside the foot MIM, and the divider's
    # lower leg above the right half
    cell = buffer.capacitor_cell("xccs1")
    width = SIZES["xccs1"][1]
    plates = {}
    for side in (-1, 1):
        x = BYPASS_INNER if side > 0 else -BYPASS_INNER - width
        trans = buffer.place(cell, x, MIM_FLOOR)
        bottom = buffer.outline(cell, trans, METAL[5])
        plate = buffer.outline(cell, trans, METAL[6])
        plates[side] = bottom

        # bottom plate down under the vss band, clear of the corner's vias
        inner = bottom[0] if side > 0 else bottom[2]
        reach = sorted((inner, side * BAND_HALF))
        buffer.rect(METAL[5], reach[0], VSS_BAND[0], reach[1], bottom[1])
        reach = sorted((inner, side * (CORNER[0] - 0.4)))
        buffer.via_array(5, reach[0], VSS_BAND[0], reach[1], VSS_BAND[1])

        # cascode channel up past the coil return, two TopVia1 and a strap
        # onto the top plate
        column = sorted((side * CAS_COLUMN[0], side * CAS_COLUMN[1]))
        landing = sorted((side * CAS_LANDING[0], side * CAS_LANDING[1]))
        low = plate[1]
        high = low + 2.48
        buffer.rect(METAL[2], column[0], Y_CASCODE, column[1], high)
        buffer.stack(landing[0], low, landing[1], high, 2, 5)
        buffer.via_array(5, landing[0], low, landing[1], high)
        edge = plate[2] - 0.8 if side > 0 else plate[0] + 0.8
        strap = sorted((edge, side * CAS_LANDING[1]))
        buffer.rect(METAL[6], landing[0], low, landing[1], high)
        buffer.rect(METAL[6], strap[0], low, strap[1], low + TOP_WIDTH)

    leg = buffer.resistor_cell("xrcsb")
    box = leg.bbox().transformed(pya.Trans(pya.Trans.M45, 0, 0))
    trans = buffer.place(leg, plates[1][0] - box.left / 1000, LEG_Y, turn=pya.Trans.M45)
    low, high = sorted(buffer.pins(leg, trans, (8, 2)), key=lambda b: b[0])

    # vss end down to the right half's bottom plate, cascode end across to
    # the channel, which rises to meet it
    buffer.rect(METAL[1], low[0] - 0.3, low[1], low[2], low[3])
    buffer.stack(low[0] - 0.3, low[1], low[2], low[3], 1, 5)
    buffer.rect(METAL[5], low[0] - 0.3, plates[1][3] - 0.3, low[2], low[3])
    middle = (high[1] + high[3]) / 2
    buffer.rect(METAL[1], high[0], high[1], high[2] + 0.3, high[3])
    buffer.stack(high[0], middle - 0.2, high[2] + 0.3, middle + 0.2, 1, 2)
    buffer.rect(METAL[2], high[0], middle - 0.2, CAS_COLUMN[1], middle + 0.2)
    buffer.rect(METAL[2], CAS_COLUMN[0], Y_CASCODE, CAS_COLUMN[1], middle + 0.2)


# --------------------------------------------------------------------------
# Drawing
# --------------------------------------------------------------------------

def draw(path):
    buffer = Buffer()

    bus = draw_pair(buffer)
    cascode_track = draw_cascode(buffer, bus)
    draw_tail(buffer)
    draw_dividers(buffer)
    draw_supplies(buffer)
    draw_feet(buffer)
    draw_dummy_feed(buffer)
    draw_bypass(buffer)
    draw_channels(buffer, cascode_track)

    buffer.write(path)


draw(out)   # noqa: F821

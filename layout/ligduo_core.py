# ==========================================================================
# ligduo_core.py   Ligduo core drawn from SG13_dev PCells
# ==========================================================================

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import METAL, DENSITY, TOP_WIDTH, Canvas, width_for   # noqa: E402

# --------------------------------------------------------------------------
# Device sizes
# --------------------------------------------------------------------------

# HBT rows name a group of unit instances (xqfp covers xqfp1 to xqfp8).
# Resistor and capacitor rows are whole devices, w and l in um, and the
# last field of a bent resistor is its number of bends.
SIZES = {
    # instance   kind        w       l       Nx or bends
    "xqfp":    ("npn13G2",  None,   None,   1),
    "xqfn":    ("npn13G2",  None,   None,   1),
    "xqssp":   ("npn13G2",  None,   None,   1),
    "xqssn":   ("npn13G2",  None,   None,   1),
    "xq1":     ("npn13G2",  None,   None,   1),
    "xq2":     ("npn13G2",  None,   None,   1),
    "xq3":     ("npn13G2",  None,   None,   1),
    "xq4":     ("npn13G2",  None,   None,   1),
    "xq5":     ("npn13G2",  None,   None,   1),
    "xq6":     ("npn13G2",  None,   None,   1),
    "xqt":     ("npn13G2",  None,   None,   1),
    "xrsfp":   ("rppd",     6.0,    14.2,   None),
    "xrsfn":   ("rppd",     6.0,    14.2,   None),
    "xr1p":    ("rppd",     10.0,   0.9,    None),
    "xr1n":    ("rppd",     10.0,   0.9,    None),
    "xr2p":    ("rppd",     8.0,    16.6,   None),
    "xr2n":    ("rppd",     8.0,    16.6,   None),
    "xrsspe":  ("rppd",     16.0,   12.9,   None),
    "xrsspc":  ("rppd",     2.0,    4.6,    None),
    "xrssne":  ("rppd",     16.0,   12.9,   None),
    "xrssnc":  ("rppd",     2.0,    4.6,    None),
    "xrte":    ("rppd",     13.3,   0.6,    None),
    "xrcm":    ("rppd",     14.0,   5.2,    None),
    "xrftp":   ("rsil",     20.0,   9.5,    None),
    "xrftn":   ("rsil",     20.0,   9.5,    None),
    "xc1p":    ("cmim",     30.0,   30.0,   None),
    "xc1n":    ("cmim",     30.0,   30.0,   None),
    "xc2p":    ("cmim",     20.0,   20.0,   None),
    "xc2n":    ("cmim",     20.0,   20.0,   None),
    "xcftp":   ("cmim",     36.0,   36.0,   None),
    "xcftn":   ("cmim",     36.0,   36.0,   None),
    "xrdummyp": ("rhigh",   0.5,    17.0,   4),
    "xrdummyn": ("rhigh",   0.5,    17.0,   4),
}

# --------------------------------------------------------------------------
# Unit arrays
# --------------------------------------------------------------------------

# One string a row, one letter a unit, read left to right. The quad sits in
# columns over the lower pair, so each column's two quad emitters and its
# lower-pair collector are one net. Mirroring the quad and lower rows about
# the centre line maps xq1 to xq3, xq2 to xq4 and xq5 to xq6, which swaps
# both input phases and leaves the collectors in place.
QUAD_ROWS     = ["23413214", "14324123"]
LOWER_ROWS    = ["56656556"]
FOLLOWER_ROWS = ["PNPNPNPN", "NPNPNPNP"]
TAIL_ROWS     = ["TTTTTTTT"]
SINK_ROWS     = ["PNPNPNPN", "NPNPNPNP", "PNPNPNPN", "NPNPNPNP"]

# letter: group, collector, base, emitter, current a unit in mA
UNIT_NETS = {
    "follower": {"P": ("xqfp",  "vcc",  "inp", "ep",   0.75),
                 "N": ("xqfn",  "vcc",  "inn", "en",   0.75)},
    "quad":     {"1": ("xq1",   "colp", "qp",  "ea",   1.0),
                 "2": ("xq2",   "coln", "qn",  "ea",   1.0),
                 "3": ("xq3",   "colp", "qn",  "eb",   1.0),
                 "4": ("xq4",   "coln", "qp",  "eb",   1.0)},
    "lower":    {"5": ("xq5",   "ea",   "lp",  "et",   1.125),
                 "6": ("xq6",   "eb",   "ln",  "et",   1.125)},
    "tail":     {"T": ("xqt",   "et",   "vbn", "etl",  1.125)},
    "sink":     {"P": ("xqssp", "cssp", "vbn", "essp", 0.075),
                 "N": ("xqssn", "cssn", "vbn", "essn", 0.075)},
}

# --------------------------------------------------------------------------
# Wire currents
# --------------------------------------------------------------------------

# Sizing currents in mA at fast hot, 3.465 V, for each column, strap, link
# or rail of a net. Tracks in a row carry the sum of their own units instead.
NET_CURRENT = {
    "vcc":   6.0,     # half of the 12 mA into both follower phases
    "vss":   6.0,     # one follower sink and one string, 4.8 + 1.2
    "ep":    6.0,     # follower phase into its sink and string
    "en":    6.0,
    "qp":    1.2,     # string through R1
    "qn":    1.2,
    "lp":    1.2,     # string through R2
    "ln":    1.2,
    "cssp":  1.2,
    "cssn":  1.2,
    "essp":  1.2,
    "essn":  1.2,
    "colp":  8.0,     # rectified differential DC under drive
    "coln":  8.0,
    "footp": 8.0,
    "footn": 8.0,
    "cm":    9.0,     # whole core through the common-mode load
    "ea":    4.5,     # mean of one lower-pair side
    "eb":    4.5,
    "et":    9.0,
    "dummyp": 0.1,    # ten diode dummies at about 1 uA
    "dummyn": 0.1,
    "etl":   9.0,
    "inp":   0.2,     # base current only
    "inn":   0.2,
    "vbn":   0.2,
}

BETA       = 50     # base current sized at a fiftieth of the unit's, far above npn13G2's own
BASE_WIRE  = 0.4    # base current only
RAIL_MIN   = 0.9    # room for a 2 x 2 Via4 landing
COLUMN_MIN = 1.4    # room for a TopVia1 where a MIM top plate lands

UNIT_GAP   = 0.4
COLUMN_GAP = 1.0
TRACK_GAP  = 1.2
ROW_GAP    = 1.5
BAND_GAP   = 3.0
PAD_REACH  = 1.0
RAIL_WIDTH = 4.0

# --------------------------------------------------------------------------
# Floorplan
# --------------------------------------------------------------------------

# Offsets in um from the centre of an upright npn13G2 unit. The quad and
# lower pair sit at 6.6 um, where the units' pSD implants merge and their
# Activ rings stay 0.3 um apart. From 6.8 to 7.0 um the pSD gap is under the
# 0.31 um of pSD.b.
RF_PITCH      = 6.6
QUAD_STEP     = 8.0            # row A to row B, room for both collector rails
LOWER_STEP    = 7.0
FOLLOWER_STEP = 8.0
STRIP         = (1.27, 0.31)   # three vias in a row, 1.2 mA
PIN_INNER     = 1.01           # collector bar from here outward, base bar mirrored
STRIP_OFFSET  = 0.45           # collector vias kept clear of the emitter
RAIL_INNER    = PIN_INNER + STRIP_OFFSET
LINK_NEAR     = (1.3, 1.9)     # quad emitter link, beside the unit
LINK_WIDE     = (1.1, 2.1)     # via landing on the lower-pair collector
FAR_DOWN      = 0.9            # row A collector down to the far rail on Metal4
FAR_UP        = 2.1            # row B collector up to the far rail on Metal2
FAR_WIDTH     = 0.6
QUAD_TRACK    = 5              # quad base tracks, high above the substrate

# halves of R1 and R2 in the order p n n p about the centre line
SHIFT_CENTRES = [(-11.1, "p"), (-3.7, "n"), (3.7, "n"), (11.1, "p")]
RUN_X         = 14.2           # quad-tap run from R1 and R2 up to both quad rows
LP_DROP       = 12.0
LN_DROP       = 5.0
C_GAP         = 4.1            # C2 to C1, room for the string sink resistor
ES_BAR        = (36.1, 38.5)   # follower emitter bar, joins both rows, the sink and C1
COLUMN_INNER  = 74.0           # quiet-net columns start beyond C1

PORTS = ["vcc", "vss", "inp", "inn", "vbn"]
LEFT_NETS  = ["inp", "ep", "qp", "lp", "colp", "footp", "cssp", "essp", "dummyp"]
RIGHT_NETS = ["inn", "en", "qn", "ln", "coln", "footn", "cssn", "essn", "dummyn"]
BOTH_NETS  = ["vcc", "vss", "vbn", "etl", "cm", "et"]

# Columns from the array outward, p side on the left and n side mirrored.
# Only quiet nets and the tail node use them.
COLUMN_ORDER = ["et", "inp", "etl", "vbn", "cssp", "essp", "vss", "vcc", "cm", "dummyp"]
PARTNER = dict(zip(LEFT_NETS, RIGHT_NETS))


class Core(Canvas):

    def __init__(self):
        Canvas.__init__(self, "ligduo_core")
        self.columns = {}
        self.reach = {}

    def resistor_cell(self, name, w=None):
        kind, width, length, bends = SIZES[name]
        return self.resistor(kind, w or width, length, bends or 0)

    def capacitor_cell(self, name):
        _, width, length, _ = SIZES[name]
        return self.capacitor(width, length)

    # ----------------------------------------------------------------------
    # Columns, tracks and straps
    # ----------------------------------------------------------------------

    def plan_columns(self, inner):
        x = inner
        for net in COLUMN_ORDER:
            width = max(COLUMN_MIN, width_for(NET_CURRENT[net], 4))
            self.columns[(net, -1)] = (-(x + width), -x)
            if net in BOTH_NETS:
                self.columns[(net, 1)] = (x, x + width)
            else:
                self.columns[(PARTNER[net], 1)] = (x, x + width)
            x += width + COLUMN_GAP
        return x

    def sides(self, net):
        return [side for side in (-1, 1) if (net, side) in self.columns]

    def touch(self, net, side, y1, y2):
        low, high = self.reach.get((net, side), (y1, y2))
        self.reach[(net, side)] = (min(low, y1, y2), max(high, y1, y2))

    def track(self, net, y1, y2, x1, x2, current):
        height = max(abs(y2 - y1), width_for(current, 3))
        if not self.sides(net):
            self.rect(METAL[3], x1, y1, x2, y1 + height)
        for side in self.sides(net):
            cx1, cx2 = self.columns[(net, side)]
            self.rect(METAL[3], min(x1, cx1), y1, max(x2, cx2), y1 + height)
            self.via_array(3, cx1, y1, cx2, y1 + height)
            self.touch(net, side, y1, y1 + height)

    def strap(self, net, y1, y2, x, side, level=5):
        cx1, cx2 = self.columns[(net, side)]
        self.rect(METAL[level], min(x, cx1), y1, max(x, cx2), y2)
        if level == 6:
            self.stack(cx1, y1, cx2, y2, 5, 6)
        if level > 4:
            self.via_array(4, cx1, y1, cx2, y2)
        elif level < 4:
            self.stack(cx1, y1, cx2, y2, level, 4)
        self.touch(net, side, y1, y2)

    def draw_columns(self):
        for (net, side), (x1, x2) in self.columns.items():
            if (net, side) in self.reach:
                y1, y2 = self.reach[(net, side)]
                self.rect(METAL[4], x1, y1, x2, y2)

    # ----------------------------------------------------------------------
    # Units
    # ----------------------------------------------------------------------

    def unit_cell(self, group):
        return self.npn(SIZES[group][3])

    def unit(self, group, x, y, mirror):
        return Canvas.unit(self, self.unit_cell(group), x, y, mirror)

    def diode_dummy(self, x, collector, base, emitter, side, tie, strap_pin="C"):
        # collector and base joined on the outer side and strapped to the
        # side's dummy column beside strap_pin, emitter out on Metal2 to the tie
        inner = x + side * 1.2
        outer = x + side * 1.6
        self.rect(METAL[1], x, collector[1], outer, collector[3])
        self.rect(METAL[1], x, base[1], outer, base[3])
        self.rect(METAL[1], inner, min(base[1], collector[1]), outer, max(base[3], collector[3]))
        pin, other = (collector, base) if strap_pin == "C" else (base, collector)
        if pin[1] > other[1]:
            pad = (pin[1], pin[1] + 0.5)
        else:
            pad = (pin[3] - 0.5, pin[3])
        self.rect(METAL[1], inner, pad[0], outer, pad[1])
        self.via_array(1, inner, pad[0], outer, pad[1])
        net = "dummyp" if side < 0 else "dummyn"
        self.strap(net, pad[0], pad[1], inner, side, level=2)
        middle = (emitter[1] + emitter[3]) / 2
        self.rect(METAL[2], x, middle - 0.3, tie + side * 0.3, middle + 0.3)
        self.via_array(1, tie - 0.3, middle - 0.3, tie + 0.3, middle + 0.3)

    def strap_vss(self, side, x, y):
        x1, x2 = self.columns[("vss", side)]
        self.rect(METAL[1], min(x, x1), y - 0.3, max(x, x2), y + 0.3)
        self.stack(x1, y - 0.3, x2, y + 0.3, 1, 4)
        self.touch("vss", side, y - 0.3, y + 0.3)

    def dummies(self, group, pitch, y, mirror, strap_pins=("C", "C")):
        # diode dummies at both row ends, emitters on a substrate tap
        edge = 4.5 * pitch + pitch / 2
        for side, strap_pin in zip((-1, 1), strap_pins):
            x = side * 4.5 * pitch
            pins = self.unit(group, x, y, mirror)
            self.diode_dummy(x, pins["C"], pins["B"], pins["E"], side, side * (edge + 1.1), strap_pin)
            tie = self.pcell("ptap1", w="1u", l="6u")
            self.place(tie, side * (edge + 1.1) - 0.5, y - 3.0)
            self.strap_vss(side, side * (edge + 1.1), y)

    def strip(self, x, pin, outward, low, high):
        # three vias in a row just outside a collector bar, clear of the emitter
        inner = pin[1] if outward > 0 else pin[3]
        y1 = inner + outward * STRIP_OFFSET
        y2 = y1 + outward * STRIP[1]
        x1, x2 = x - STRIP[0] / 2, x + STRIP[0] / 2
        self.rect(METAL[1], x1, inner, x2, y2)
        for level in range(low, high + 1):
            self.rect(METAL[level], x1, y1, x2, y2)
        for level in range(low, high):
            self.via_array(level, x1, y1, x2, y2)
        return (x1, min(y1, y2), x2, max(y1, y2))

    def base_stub(self, x, pin, track, level):
        # Metal1 from the base bar to its track, one via a level
        y1 = min(pin[1], track[0])
        y2 = max(pin[3], track[1])
        half = BASE_WIRE / 2
        self.rect(METAL[1], x - half, y1, x + half, y2)
        for k in range(1, level):
            self.rect(METAL[k + 1], x - half, track[0], x + half, track[1])
            self.via_array(k, x - half, track[0], x + half, track[1])

    # ----------------------------------------------------------------------
    # Row generator for the quiet arrays
    # ----------------------------------------------------------------------

    def row(self, kind, pattern, top, flip_tracks):
        units = UNIT_NETS[kind]
        cell = self.unit_cell(units[pattern[0]][0])
        bbox = cell.bbox()
        pitch = (bbox.width() + UNIT_GAP * 1000) / 1000
        body_top, body_bottom = bbox.top / 1000, bbox.bottom / 1000
        letters = "D" + pattern + "D"
        count = len(letters)

        emitters, collectors, bases = [], [], []
        for letter in pattern:
            _, collector, base, emitter, _ = units[letter]
            for net, group in ((emitter, emitters), (collector, collectors), (base, bases)):
                if net not in group:
                    group.append(net)
        for group in (emitters, collectors, bases):
            group.sort(key=lambda net: (net in RIGHT_NETS, net))
            if flip_tracks:
                group.reverse()

        def current(net):
            total = sum(units[l][4] for l in pattern if net in units[l][1:4])
            return total / BETA if net in bases else total

        # tracks: emitters then collectors above the units, bases below
        y = top
        upper = []
        for net in reversed(emitters + collectors):
            height = width_for(current(net), 3)
            upper.append((net, y - height, y))
            y -= height + TRACK_GAP
        centre = y + TRACK_GAP - 0.8 - body_top
        y = centre + body_bottom - 0.8
        lower = []
        for net in bases:
            height = width_for(current(net), 3)
            lower.append((net, y - height, y))
            y -= height + TRACK_GAP
        bottom = y + TRACK_GAP
        tracks = dict((net, (y1, y2)) for net, y1, y2 in upper + lower)

        # Stubs carry one unit: a collector 1 um of Metal2 and Metal3 (2 mA)
        # on four vias a level (1.6 mA), an emitter 0.7 um of Metal2 (1.4 mA)
        # with one via a row of its track (0.4 mA each), a base 0.8 um.
        stub = 2.0
        narrow = 1.0
        base_stub = 0.8
        half = (count - 1) / 2 * pitch
        spans = {}
        for i, letter in enumerate(letters):
            x = -half + i * pitch
            trans = self.place(cell, x, centre)
            collector_pin = self.pin_of(cell, trans, "C")
            base_pin = self.pin_of(cell, trans, "B")
            emitter_pin = self.pin_of(cell, trans, "E")
            if letter == "D":
                side = -1 if i == 0 else 1
                self.diode_dummy(x, collector_pin, base_pin, emitter_pin, side, side * (half + pitch / 2 + 1.1))
                continue
            _, collector, base, emitter, _ = units[letter]
            for net in (collector, base, emitter):
                low, high = spans.get(net, (x, x))
                spans[net] = (min(low, x - stub / 2), max(high, x + stub / 2))

            y1, y2 = tracks[collector]
            foot = collector_pin[1] + 1.1
            self.rect(METAL[1], x - narrow / 2, collector_pin[1], x + narrow / 2, foot)
            self.via_array(1, x - narrow / 2, collector_pin[1], x + narrow / 2, foot)
            self.rect(METAL[2], x - narrow / 2, collector_pin[1], x + narrow / 2, y2)
            self.rect(METAL[3], x - narrow / 2, y1, x + narrow / 2, y2)
            self.via_array(2, x - narrow / 2, y1, x + narrow / 2, y2)

            # emitter jogs aside so it does not ride on the collector stub
            y1, y2 = tracks[emitter]
            self.rect(METAL[2], x, emitter_pin[1], x + 2.0, emitter_pin[3])
            self.rect(METAL[2], x + 1.3, min(emitter_pin[1], y1), x + 2.0, max(emitter_pin[3], y2))
            self.stack(x + 1.3, y1, x + 2.0, y2, 2, 3)
            spans[emitter] = (spans[emitter][0], max(spans[emitter][1], x + 2.0))

            y1, y2 = tracks[base]
            self.rect(METAL[1], x - base_stub / 2, y1, x + base_stub / 2, base_pin[3])
            self.stack(x - base_stub / 2, y1, x + base_stub / 2, y2, 1, 3)

        for net, (y1, y2) in tracks.items():
            x1, x2 = spans[net]
            self.track(net, y1, y2, x1, x2, current(net))

        # substrate ties at both row ends, on vss, carrying no DC
        edge = half + pitch / 2
        for side in (-1, 1):
            tie = self.pcell("ptap1", w="1u", l="6u")
            self.place(tie, side * (edge + 1.1) - 0.5, centre - 3.0)
            self.strap_vss(side, side * (edge + 1.1), centre)
        return bottom

    # ----------------------------------------------------------------------
    # Passive devices
    # ----------------------------------------------------------------------

    def end_pads(self, cell, trans, heights):
        # Each end feeds through the PCell's single contact bar, which bounds
        # the end current (4.8 mA on xrsfp, 9 mA on xrte), not these pads.
        low, high = self.pins(cell, trans, (8, 2))
        pads = []
        for pin, direction, height in ((low, -1, heights[0]), (high, 1, heights[1])):
            x1, y1, x2, y2 = pin
            if direction < 0:
                y1 = y2 - height
            else:
                y2 = y1 + height
            self.rect(METAL[1], x1, y1, x2, y2)
            pads.append((x1, y1, x2, y2))
        return pads

    def side_resistor(self, name, side, x_inner, top, nets):
        cell = self.resistor_cell(name)
        bbox = cell.bbox()
        heights = [max(0.3 + PAD_REACH, width_for(NET_CURRENT[net], 5)) for net in nets]
        high_pin = self.pins(cell, pya.Trans(), (8, 2))[1]
        y = top - heights[1] - high_pin[1]
        if side < 0:
            x = -x_inner - bbox.right / 1000
        else:
            x = x_inner - bbox.left / 1000
        trans = self.place(cell, x, y)
        pads = self.end_pads(cell, trans, heights)
        for (x1, y1, x2, y2), net in zip(pads, nets):
            self.stack(x1, y1, x2, y2, 1, 5)
            self.strap(net, y1, y2, (x1 + x2) / 2, side)
        return pads[0][1]

    def rail_resistor(self, name, top, rail_net, other_net):
        # strapped end on top, rail end below on a TopMetal1 band
        cell = self.resistor_cell(name)
        bbox = cell.bbox()
        rail = RAIL_WIDTH
        strap = max(0.3 + PAD_REACH, width_for(NET_CURRENT[other_net], 5))
        x = -(bbox.left + bbox.right) / 2000
        high_pin = self.pins(cell, pya.Trans(), (8, 2))[1]
        trans = self.place(cell, x, top - strap - high_pin[1])
        rail_pin, strap_pin = self.pins(cell, trans, (8, 2))
        band = (rail_pin[1] - BAND_GAP - rail, rail_pin[1] - BAND_GAP)
        pad = (strap_pin[0], strap_pin[1], strap_pin[2], strap_pin[1] + strap)

        # rail end, the full resistor width for 9 mA
        x1, y1, x2, y2 = rail_pin
        self.rect(METAL[1], x1, min(y1, band[0]), x2, max(y2, band[1]))
        self.stack(x1, band[0], x2, band[1], 1, 6)

        x1, y1, x2, y2 = pad
        self.stack(x1, y1, x2, y2, 1, 5)
        for side in (-1, 1):
            self.strap(other_net, y1, y2, x1 if side > 0 else x2, side)
        return band

    def rail(self, net, band, x1, x2):
        # 4 um of TopMetal1 for the 22 mA supply
        y1, y2 = band
        self.rect(METAL[6], x1, y1, x2, y2)
        for side in (-1, 1):
            cx1, cx2 = self.columns[(net, side)]
            self.stack(cx1, y1, cx2, y2, 4, 6)
            self.touch(net, side, y1, y2)
        self.label(net, 6, x1, y1, x1 + 4.0, y2)


# --------------------------------------------------------------------------
# Quad over lower pair
# --------------------------------------------------------------------------

class Doubler:

    def __init__(self, core, pitch, top):
        self.core = core
        self.pitch = pitch
        self.y_a = top - 4.2
        self.y_b = self.y_a - QUAD_STEP
        self.y_l = self.y_b - LOWER_STEP
        self.tracks = {}

    def column_x(self, j):
        return (j - 3.5) * self.pitch

    def outward(self, j):
        return -1 if j < 4 else 1

    def check(self):
        # each column's two quad emitters and its lower collector are one net
        quad, lower = UNIT_NETS["quad"], UNIT_NETS["lower"]
        for j, letter in enumerate(LOWER_ROWS[0]):
            collector = lower[letter][1]
            for row in QUAD_ROWS:
                if quad[row[j]][3] != collector:
                    raise ValueError("column %d mixes emitter nets" % j)

    def draw(self):
        self.check()
        core = self.core
        y_a, y_b, y_l = self.y_a, self.y_b, self.y_l

        # base tracks, A above its row, B and the lower pair below theirs
        self.tracks = {
            ("A", "qp"): (y_a + 1.7, y_a + 2.1), ("A", "qn"): (y_a + 3.3, y_a + 3.7),
            ("B", "qn"): (y_b - 2.1, y_b - 1.7), ("B", "qp"): (y_b - 3.7, y_b - 3.3),
            ("L", "lp"): (y_l - 2.1, y_l - 1.7), ("L", "ln"): (y_l - 3.7, y_l - 3.3),
        }
        spans = {}

        def reach(key, x1, x2):
            low, high = spans.get(key, (x1, x2))
            spans[key] = (min(low, x1), max(high, x2))

        rail_points = {"colp": [], "coln": []}
        joins = {"ea": [], "eb": []}

        # quad rows: A upside down so both rows face the collector rails
        for name, pattern, y, mirror in (("A", QUAD_ROWS[0], y_a, True), ("B", QUAD_ROWS[1], y_b, False)):
            core.dummies("xq1", self.pitch, y, mirror)
            for j, letter in enumerate(pattern):
                group, collector, base, emitter, _ = UNIT_NETS["quad"][letter]
                x = self.column_x(j)
                s = self.outward(j)
                pins = core.unit(group, x, y, mirror)
                out = -1 if mirror else 1
                near = (name == "A") == (collector == "colp")
                if near:
                    core.strip(x, pins["C"], out, 1, 5)
                    rail_points[collector].append(x)
                elif name == "A":
                    # row A collector drops on Metal4 to the far rail
                    box = core.strip(x, pins["C"], out, 1, 4)
                    xv = x - s * FAR_DOWN
                    core.rect(METAL[4], min(box[0], xv - 0.4), box[1], max(box[2], xv + 0.4), box[3])
                    landing = (y_b + RAIL_INNER + 0.05, y_b + RAIL_INNER + 0.85)
                    core.rect(METAL[4], xv - FAR_WIDTH / 2, landing[0], xv + FAR_WIDTH / 2, box[3])
                    core.rect(METAL[4], xv - 0.4, landing[0], xv + 0.4, landing[1])
                    core.via_array(4, xv - 0.4, landing[0], xv + 0.4, landing[1])
                    rail_points[collector].append(xv)
                else:
                    # row B collector steps aside and rises on Metal2, away from
                    # the Metal4 drops of the other rail
                    box = core.strip(x, pins["C"], out, 1, 2)
                    xv = x - s * FAR_UP
                    half = FAR_WIDTH / 2
                    core.rect(METAL[2], min(box[0], xv - half), box[1], max(box[2], xv + half), box[3])
                    landing = (y_a - RAIL_INNER - 0.85, y_a - RAIL_INNER - 0.05)
                    core.rect(METAL[2], xv - half, box[1], xv + half, landing[1])
                    core.stack(xv - 0.4, landing[0], xv + 0.4, landing[1], 2, 5)
                    rail_points[collector].append(xv)

                # base onto its own track
                track = self.tracks[(name, base)]
                core.base_stub(x, pins["B"], track, QUAD_TRACK)
                reach((name, base), x - BASE_WIRE / 2, x + BASE_WIRE / 2)

                # emitter jogs outward onto the column link
                link = sorted((x + s * LINK_NEAR[0], x + s * LINK_NEAR[1]))
                e = pins["E"]
                core.rect(METAL[2], min(e[0], link[0]), y - 0.7, max(e[2], link[1]), y + 0.7)
                core.rect(METAL[3], link[0], y - 0.7, link[1], y + 0.7)
                core.via_array(2, link[0], y - 0.7, link[1], y + 0.7)
                joins[emitter].append((link[0], link[1]))

        # lower pair under the quad, closing each column link
        core.dummies("xq5", self.pitch, y_l, False)
        for j, letter in enumerate(LOWER_ROWS[0]):
            group, collector, base, emitter, _ = UNIT_NETS["lower"][letter]
            x = self.column_x(j)
            s = self.outward(j)
            pins = core.unit(group, x, y_l, False)
            box = core.strip(x, pins["C"], 1, 1, 2)
            wide = sorted((x + s * LINK_WIDE[0], x + s * LINK_WIDE[1]))
            top = y_l + RAIL_INNER + 0.99
            core.rect(METAL[2], min(box[0], wide[0]), box[1], max(box[2], wide[1]), top)
            core.via_array(2, wide[0], box[1], wide[1], top)
            narrow = sorted((x + s * LINK_NEAR[0], x + s * LINK_NEAR[1]))
            core.rect(METAL[3], wide[0], box[1], wide[1], top)
            core.rect(METAL[3], narrow[0], top, narrow[1], y_b)
            core.rect(METAL[3], narrow[0], y_b, narrow[1], y_a + 0.7)

            # emitter straight up to the tail track on Metal4
            core.stack(x - 0.8, y_l - 0.6, x + 0.8, y_l + 0.6, 2, 4)

            track = self.tracks[("L", base)]
            core.base_stub(x, pins["B"], track, 2)
            reach(("L", base), x - BASE_WIRE / 2, x + BASE_WIRE / 2)

        # emitter joins on Metal4 along the quad row centres
        for net, y in (("eb", y_a), ("ea", y_b)):
            links = joins[net]
            x1 = min(l[0] for l in links)
            x2 = max(l[1] for l in links)
            core.rect(METAL[4], x1, y - 0.3, x2, y + 0.3)
            for lx1, lx2 in links:
                core.via_array(3, lx1, y - 0.3, lx2, y + 0.3)

        self.rails(rail_points)
        return spans

    def rails(self, points):
        core = self.core
        y_a, y_b = self.y_a, self.y_b
        junction = {"colp": -self.column_x(4), "coln": self.column_x(4)}
        edge = {"colp": (y_a - RAIL_INNER, -1), "coln": (y_b + RAIL_INNER, 1)}
        cover = STRIP[0] / 2 + 0.1
        for net, xs in points.items():
            xj = junction[net]
            inner, direction = edge[net]

            # Metal5 rail tapered to the units it still has to collect
            ends = sorted(set(xs + [xj]))
            for left, right in zip(ends[:-1], ends[1:]):
                middle = (left + right) / 2
                beyond = sum(1 for x in xs if (x < middle) == (middle < xj) and x != xj)
                width = max(RAIL_MIN, beyond * 1.0 / DENSITY[5])
                core.rect(METAL[5], left, inner, right, inner + direction * width)
            for x in xs:
                core.rect(METAL[5], x - cover, inner, x + cover, inner + direction * RAIL_MIN)

            # TopVia1 pad and a TopMetal1 riser straight to the port at the top edge
            pad = (xj - 1.47, xj + 1.47)
            y1, y2 = sorted((inner, inner + direction * 2.1))
            core.top_via(pad[0], y1, pad[1], y2)
            top = self.y_a + 4.2
            core.rect(METAL[6], xj - TOP_WIDTH / 2, y1, xj + TOP_WIDTH / 2, top)
            core.label(net, 6, xj - TOP_WIDTH / 2, top - TOP_WIDTH, xj + TOP_WIDTH / 2, top)


# --------------------------------------------------------------------------
# Drawing
# --------------------------------------------------------------------------

def draw(path):
    core = Core()

    unit = core.unit_cell("xqfp").bbox()
    pitch = unit.width() / 1000 + UNIT_GAP
    core.plan_columns(COLUMN_INNER)

    # ----------------------------------------------------------------------
    # Quad and lower pair at the top edge
    # ----------------------------------------------------------------------

    doubler = Doubler(core, RF_PITCH, 0.0)
    spans = doubler.draw()
    y_a, y_b, y_l = doubler.y_a, doubler.y_b, doubler.y_l

    # tail node leaves along the lower row on Metal4, half to each side
    et = (y_l - 1.3, y_l + 0.9)
    for side in (-1, 1):
        cx1, cx2 = core.columns[("et", side)]
        x_far = cx2 if side > 0 else cx1
        core.rect(METAL[4], 0, et[0], x_far, et[1])
        core.touch("et", side, et[0], et[1])

    # ----------------------------------------------------------------------
    # R2 halves under the lower pair, lower tap on top
    # ----------------------------------------------------------------------

    half_r2 = core.resistor_cell("xr2p", w=SIZES["xr2p"][1] / 2)
    pins_r2 = core.pins(half_r2, pya.Trans(), (8, 2))
    y0 = y_l - 4.1 - half_r2.bbox().top / 1000
    r2 = {}
    for centre, phase in SHIFT_CENTRES:
        trans = core.place(half_r2, centre - SIZES["xr2p"][1] / 4, y0)
        r2[centre] = core.pins(half_r2, trans, (8, 2))

    # lower taps drop on Metal1 from their tracks to the R2 tops
    for centre, phase in SHIFT_CENTRES:
        net = "l" + phase
        x = (LP_DROP if phase == "p" else LN_DROP) * (1 if centre > 0 else -1)
        track = doubler.tracks[("L", net)]
        top_pin = r2[centre][1]
        core.rect(METAL[1], x - 0.2, top_pin[1], x + 0.2, track[1])
        core.via_array(1, x - 0.2, track[0], x + 0.2, track[1])
        lo, hi = spans[("L", net)]
        spans[("L", net)] = (min(lo, x - 0.2), max(hi, x + 0.2))

    # ----------------------------------------------------------------------
    # R1 halves right under R2, quad tap between them
    # ----------------------------------------------------------------------

    half_r1 = core.resistor_cell("xr1p", w=SIZES["xr1p"][1] / 2)
    r1_top = core.pins(half_r1, pya.Trans(), (8, 2))[1]
    strap_p = (y0 + pins_r2[0][1] - 1.0, y0 + pins_r2[0][1] - 0.6)
    strap_n = (strap_p[0] - 1.8, strap_p[0] - 1.4)
    y1 = strap_n[0] - 0.9 - r1_top[3]
    r1 = {}
    for centre, phase in SHIFT_CENTRES:
        trans = core.place(half_r1, centre - SIZES["xr1p"][1] / 4, y1)
        r1[centre] = core.pins(half_r1, trans, (8, 2))
        low = r1[centre][1][1]
        high = r2[centre][0][3]
        core.rect(METAL[1], centre - 0.5, low, centre + 0.5, high)
        band = strap_p if phase == "p" else strap_n
        core.stack(centre - 0.5, band[0], centre + 0.5, band[1], 1, 4)

    # quad-tap straps, then one Metal3 run up through both quad rows
    for phase, side in (("p", -1), ("n", 1)):
        net = "q" + phase
        band = strap_p if phase == "p" else strap_n
        xs = [c for c, p in SHIFT_CENTRES if p == phase]
        run = side * RUN_X
        core.rect(METAL[4], min(min(xs) - 0.5, run - 0.3), band[0], max(max(xs) + 0.5, run + 0.3), band[1])
        core.via_array(3, run - 0.3, band[0], run + 0.3, band[1])
        top = doubler.tracks[("A", net)]
        core.rect(METAL[3], run - 0.3, band[0], run + 0.3, top[1])
        for row in ("A", "B"):
            track = doubler.tracks[(row, net)]
            core.stack(run - 0.3, track[0], run + 0.3, track[1], 3, QUAD_TRACK)
            lo, hi = spans[(row, net)]
            spans[(row, net)] = (min(lo, run - 0.3), max(hi, run + 0.3))
        bottom = doubler.tracks[("B", net)]
        middle = (band[1] + bottom[0]) / 2
        core.label(net, 3, run - 0.3, middle - 0.5, run + 0.3, middle + 0.5)

    # ----------------------------------------------------------------------
    # C2 beside R2, C1 beyond it, string sink resistor in the gap
    # ----------------------------------------------------------------------

    c2_cell = core.capacitor_cell("xc2p")
    c1_cell = core.capacitor_cell("xc1p")
    sink_cell = core.resistor_cell("xrsspc")
    c_top = y_l - 4.1
    c2_edge = RUN_X + 1.1
    c1_edge = c2_edge + c2_cell.bbox().width() / 1000 + C_GAP
    c1_plates = {}

    def beside(cell, edge, side):
        box = cell.bbox()
        return -edge - box.right / 1000 if side < 0 else edge - box.left / 1000

    for phase, side in (("p", -1), ("n", 1)):
        run = side * RUN_X
        trans = core.place(c2_cell, beside(c2_cell, c2_edge, side), c_top - c2_cell.bbox().top / 1000)
        c2 = core.outline(c2_cell, trans, METAL[5])
        c2_top = core.outline(c2_cell, trans, METAL[6])
        trans = core.place(c1_cell, beside(c1_cell, c1_edge, side), c_top - c1_cell.bbox().top / 1000)
        c1 = core.outline(c1_cell, trans, METAL[5])
        c1_top = core.outline(c1_cell, trans, METAL[6])
        c1_plates[phase] = (c1, c1_top)

        # C2 bottom plate up to the lower-tap track
        tx = side * 20.0
        track = doubler.tracks[("L", "l" + phase)]
        core.stack(tx - 0.4, track[0], tx + 0.4, track[1], 2, 5)
        core.rect(METAL[5], tx - 0.4, c2[3] - 0.3, tx + 0.4, track[1])
        lo, hi = spans[("L", "l" + phase)]
        spans[("L", "l" + phase)] = (min(lo, tx - 0.4), max(hi, tx + 0.4))

        # C2 top plate across to the quad-tap run through a TopVia1
        middle = (c2_top[1] + c2_top[3]) / 2
        pad = (run - 0.63, middle - TOP_WIDTH / 2, run + 0.63, middle + TOP_WIDTH / 2)
        core.top_via(*pad)
        core.stack(pad[0], pad[1], pad[2], pad[3], 4, 5)
        core.via_array(3, run - 0.3, pad[1], run + 0.3, pad[3])
        plate_edge = c2_top[2] if side < 0 else c2_top[0]
        core.rect(METAL[6], plate_edge, pad[1], pad[0] if side > 0 else pad[2], pad[3])

        # C1 bottom plate: a Metal5 tab into the gap, then TopMetal1 onto the C2 top plate
        strip_y = (c2_top[1] + 0.2, c2_top[1] + 0.2 + TOP_WIDTH)
        if side < 0:
            tab = (c1[2], strip_y[0], c2[0] - 0.6, strip_y[1])
            land = (c1_top[2] + 1.7, tab[2] - 0.1)
            bridge = (land[0], strip_y[0], c2_top[0] + 2.0, strip_y[1])
        else:
            tab = (c2[2] + 0.6, strip_y[0], c1[0], strip_y[1])
            land = (tab[0] + 0.1, c1_top[0] - 1.7)
            bridge = (c2_top[2] - 2.0, strip_y[0], land[1], strip_y[1])
        core.rect(METAL[5], *tab)
        core.top_via(land[0], tab[1], land[1], tab[3])
        core.rect(METAL[6], *bridge)

        # string sink resistor in the gap, its collector end above C1 on Metal2
        box = sink_cell.bbox()
        centre = c1[2] + 1.7 if side < 0 else c1[0] - 1.7
        high_pin = core.pins(sink_cell, pya.Trans(), (8, 2))[1]
        trans = core.place(sink_cell, centre - (box.left + box.right) / 2000, c_top + 0.4 - high_pin[1])
        low, high = core.end_pads(sink_cell, trans, (1.0, 0.4))
        core.stack(low[0], low[1], low[2], low[3], 1, 5)
        plate_edge = c2[0] if side < 0 else c2[2]
        core.rect(METAL[5], min(low[0], plate_edge), low[1], max(low[2], plate_edge), low[3])
        core.stack(high[0], high[1], high[2], high[3], 1, 2)
        core.strap("css" + phase, high[1], high[3], (high[0] + high[2]) / 2, side, level=2)

    # ----------------------------------------------------------------------
    # Followers under C1, supply shared between the two rows
    # ----------------------------------------------------------------------

    # Each emitter net gets one Metal4 and one Metal5 track, so ep and en
    # never run side by side on one level along a row.
    y_f1 = c_top - c1_cell.bbox().height() / 1000 - 0.5 - 4.3
    y_f2 = y_f1 - FOLLOWER_STEP
    emitter_tracks = {("F1", "ep"): (y_f1 + 0.46, y_f1 + 1.775), ("F1", "en"): (y_f1 - 1.775, y_f1 - 0.46),
                      ("F2", "ep"): (y_f2 + 0.46, y_f2 + 1.775), ("F2", "en"): (y_f2 - 1.775, y_f2 - 0.46)}
    base_tracks = {("F1", "inp"): (y_f1 + 2.3, y_f1 + 2.9), ("F1", "inn"): (y_f1 + 3.7, y_f1 + 4.3),
                   ("F2", "inn"): (y_f2 - 2.9, y_f2 - 2.3), ("F2", "inp"): (y_f2 - 4.3, y_f2 - 3.7)}
    emitter_level = {("F1", "ep"): 4, ("F1", "en"): 5, ("F2", "ep"): 5, ("F2", "en"): 4}
    emitter_spans = {}
    base_spans = {}
    for name, pattern, y, mirror in (("F1", FOLLOWER_ROWS[0], y_f1, True), ("F2", FOLLOWER_ROWS[1], y_f2, False)):
        # The follower sink resistors land on the F2 emitter tracks beside
        # the row ends, so the F2 dummies strap out on the other side.
        core.dummies("xqfp", pitch, y, mirror, ("B", "C") if name == "F2" else ("C", "C"))
        for j, letter in enumerate(pattern):
            group, collector, base, emitter, _ = UNIT_NETS["follower"][letter]
            x = (j - 3.5) * pitch
            pins = core.unit(group, x, y, mirror)
            s1, s2 = (y + 0.46, y + 0.77) if emitter == "ep" else (y - 0.77, y - 0.46)
            top_level = emitter_level[(name, emitter)]
            for level in range(3, top_level + 1):
                core.rect(METAL[level], x - STRIP[0] / 2, s1, x + STRIP[0] / 2, s2)
            for level in range(2, top_level):
                core.via_array(level, x - STRIP[0] / 2, s1, x + STRIP[0] / 2, s2)
            lo, hi = emitter_spans.get((name, emitter), (x, x))
            emitter_spans[(name, emitter)] = (min(lo, x - STRIP[0] / 2), max(hi, x + STRIP[0] / 2))
            track = base_tracks[(name, base)]
            core.base_stub(x, pins["B"], track, 3)
            lo, hi = base_spans.get((name, base), (x, x))
            base_spans[(name, base)] = (min(lo, x - BASE_WIRE / 2), max(hi, x + BASE_WIRE / 2))

    # supply plate on Metal1 over both rows of collector bars, out on Metal2
    plate_x = 3.5 * pitch + 0.925
    core.rect(METAL[1], -plate_x, y_f2 + PIN_INNER, plate_x, y_f1 - PIN_INNER)
    supply = (y_f1 - 5.5, y_f1 - 2.5)
    for side in (-1, 1):
        end = side * plate_x
        core.via_array(1, end - side * 1.5, supply[0], end, supply[1])
        core.strap("vcc", supply[0], supply[1], end - side * 1.5, side, level=2)

    # emitter bars at the row ends
    for phase, side in (("p", -1), ("n", 1)):
        net = "e" + phase
        c1, c1_top = c1_plates[phase]
        x1, x2 = sorted((side * ES_BAR[0], side * ES_BAR[1]))
        landing = (c1[1] + 0.2, c1_top[1] + 1.7)
        core.rect(METAL[4], x1, emitter_tracks[("F2", net)][0], x2, landing[1])
        for name in ("F1", "F2"):
            lo, hi = emitter_spans[(name, net)]
            emitter_spans[(name, net)] = (min(lo, x1), max(hi, x2))
            if emitter_level[(name, net)] == 5:
                t1, t2 = emitter_tracks[(name, net)]
                core.via_array(4, x1, t1, x2, t2)

        # C1 top plate onto the bar through a TopVia1
        core.top_via(x1 + 0.1 if side < 0 else x1, landing[0], x2 if side < 0 else x2 - 0.1, landing[1])
        core.via_array(4, x1, landing[0], x2, landing[1])
        if side < 0:
            core.rect(METAL[6], c1_top[2] - 1.0, c1_top[1], x2, landing[1])
        else:
            core.rect(METAL[6], x1, c1_top[1], c1_top[0] + 1.0, landing[1])

        # follower sink resistor beside the bar, its emitter end on the F2 track
        cell = core.resistor_cell("xrsf" + phase)
        rbox = cell.bbox()
        high_pin = core.pins(cell, pya.Trans(), (8, 2))[1]
        track = emitter_tracks[("F2", net)]
        rx = x1 - 0.3 - rbox.right / 1000 if side < 0 else x2 + 0.3 - rbox.left / 1000
        trans = core.place(cell, rx, (track[0] + track[1]) / 2 - (high_pin[1] + high_pin[3]) / 2)
        low, high = core.pins(cell, trans, (8, 2))
        # pad clear of the row's own substrate-tie strap along its centre
        pad = (track[0] + 0.14, track[1]) if phase == "p" else (track[0] + 0.2, track[1] - 0.14)
        core.rect(METAL[1], high[0] - 0.1, pad[0], high[2] + 0.1, pad[1])
        core.stack(high[0], pad[0], high[2], pad[1], 1, emitter_level[("F2", net)])
        lo, hi = emitter_spans[("F2", net)]
        emitter_spans[("F2", net)] = (min(lo, high[0]), max(hi, high[2]))
        foot = (low[3] - 2.4, low[3])
        core.rect(METAL[1], low[0] - 0.1, foot[0], low[2] + 0.1, low[3])
        core.stack(low[0], foot[0], low[2], foot[1], 1, 2)
        core.strap("vss", foot[0], foot[1], (low[0] + low[2]) / 2, side, level=2)

    for (name, net), (t1, t2) in emitter_tracks.items():
        lo, hi = emitter_spans[(name, net)]
        core.rect(METAL[emitter_level[(name, net)]], lo, t1, hi, t2)
    for (name, net), (t1, t2) in base_tracks.items():
        lo, hi = base_spans[(name, net)]
        core.track(net, t1, t2, lo, hi, NET_CURRENT[net])

    # R1 ends: ep on Metal4 straight up, en on Metal5 across the ep track
    for centre, phase in SHIFT_CENTRES:
        net = "e" + phase
        pin = r1[centre][0]
        pad = (centre - 1.5, pin[1] - 0.5, centre + 1.5, pin[3])
        core.rect(METAL[1], *pad)
        high = 4 if phase == "p" else 5
        core.stack(pad[0], pad[1], pad[2], pad[3], 1, high)
        track = emitter_tracks[("F1", net)]
        core.rect(METAL[high], centre - 0.5, track[0], centre + 0.5, pad[3])

    # quad and lower-pair base tracks, each only as long as its own units
    for (row, net), (t1, t2) in doubler.tracks.items():
        lo, hi = spans[(row, net)]
        core.rect(METAL[2 if row == "L" else QUAD_TRACK], lo, t1, hi, t2)

    # ----------------------------------------------------------------------
    # Tail and string sinks under the followers
    # ----------------------------------------------------------------------

    y = base_tracks[("F2", "inp")][0] - ROW_GAP
    for kind, rows in (("tail", TAIL_ROWS), ("sink", SINK_ROWS)):
        for i, pattern in enumerate(rows):
            y = core.row(kind, pattern, y, i % 2 == 1) - ROW_GAP
        y -= BAND_GAP - ROW_GAP

    # tail resistor and ground rail, load resistor and supply rail
    vss_band = core.rail_resistor("xrte", y, "vss", "etl")
    vcc_band = core.rail_resistor("xrcm", vss_band[0] - BAND_GAP, "vcc", "cm")

    # ----------------------------------------------------------------------
    # Outer devices beyond the columns
    # ----------------------------------------------------------------------

    outer = max(x2 for x1, x2 in core.columns.values())
    device_inner = outer + 3.0
    for phase, side in (("p", -1), ("n", 1)):
        t = y_f2
        t = core.side_resistor("xrss" + phase + "e", side, device_inner, t, ("vss", "ess" + phase)) - BAND_GAP
        t = core.side_resistor("xrdummy" + phase, side, device_inner, t, ("dummy" + phase, "vcc")) - BAND_GAP

        # coil-foot capacitor at the top corner, port on its top plate
        cell = core.capacitor_cell("xcft" + phase)
        box = cell.bbox()
        x = -device_inner - box.right / 1000 if side < 0 else device_inner - box.left / 1000
        trans = core.place(cell, x, y_a + 4.2 - box.top / 1000)
        plate = core.outline(cell, trans, METAL[5])
        tm1 = core.outline(cell, trans, METAL[6])
        width = width_for(NET_CURRENT["cm"], 5)
        edge = plate[2] if side < 0 else plate[0]
        core.strap("cm", plate[1] + 1.0, plate[1] + 1.0 + width, edge, side)
        core.label("foot" + phase, 6, tm1[0], tm1[3] - TOP_WIDTH, tm1[0] + 4.0, tm1[3])

        # foot resistor under it, foot end up to the top plate on TopMetal1
        cell = core.resistor_cell("xrft" + phase)
        rbox = cell.bbox()
        high_pin = core.pins(cell, pya.Trans(), (8, 2))[1]
        x = -device_inner - rbox.right / 1000 if side < 0 else device_inner - rbox.left / 1000
        trans = core.place(cell, x, plate[1] - 1.0 - 1.0 - high_pin[3])
        pads = core.end_pads(cell, trans, (width, 1.3))
        low, high = pads
        core.stack(high[0], high[1], high[2], high[3], 1, 5)
        core.top_via(*high)
        core.rect(METAL[6], high[0], high[1], high[2], tm1[1] + 1.0)
        core.stack(low[0], low[1], low[2], low[3], 1, 5)
        core.strap("cm", low[1], low[3], (low[0] + low[2]) / 2, side)

    # rails across the whole core
    width = core.top.bbox().right / 1000
    core.rail("vss", vss_band, -width, width)
    core.rail("vcc", vcc_band, -width, width)
    core.draw_columns()

    # ports on the columns
    for net in PORTS:
        if net in ("vcc", "vss"):
            continue
        side = core.sides(net)[0]
        x1, x2 = core.columns[(net, side)]
        y1, y2 = core.reach[(net, side)]
        middle = (y1 + y2) / 2
        core.label(net, 4, x1, middle - 0.5, x2, middle + 0.5)

    core.write(path)


draw(out)

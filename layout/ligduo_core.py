# ==========================================================================
# ligduo_core.py   Ligduo core drawn from SG13_dev PCells
# ==========================================================================

import pya

# --------------------------------------------------------------------------
# Device sizes
# --------------------------------------------------------------------------

# HBT rows name a group of unit instances (xqfp covers xqfp1 to xqfp8).
# Resistor and capacitor rows are whole devices, w and l in um.
SIZES = {
    # instance   kind        w       l       Nx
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
    "xrcm":    ("rppd",     14.0,   4.85,   None),
    "xrftp":   ("rsil",     20.0,   7.0,    None),
    "xrftn":   ("rsil",     20.0,   7.0,    None),
    "xc1p":    ("cmim",     10.0,   10.0,   None),
    "xc1n":    ("cmim",     10.0,   10.0,   None),
    "xc2p":    ("cmim",     20.0,   20.0,   None),
    "xc2n":    ("cmim",     20.0,   20.0,   None),
    "xcftp":   ("cmim",     36.0,   36.0,   None),
    "xcftn":   ("cmim",     36.0,   36.0,   None),
}

# --------------------------------------------------------------------------
# Unit arrays
# --------------------------------------------------------------------------

# One string a row, one letter a unit, read left to right. Mirroring a row
# about the centre line turns every p-phase unit into its n-phase partner.
FOLLOWER_ROWS = ["PNPNPNPN", "NPNPNPNP"]
QUAD_ROWS     = ["12343412", "21434321"]
LOWER_ROWS    = ["56656556"]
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
    "etl":   9.0,
    "inp":   0.2,     # base current only
    "inn":   0.2,
    "vbn":   0.2,
}

BETA    = 50       # base current sized at a fiftieth of the unit's, far above npn13G2's own
DENSITY = {1: 1.0, 2: 2.0, 3: 2.0, 4: 2.0, 5: 2.0, 6: 15.0}   # mA/um
MIN_WIRE = 0.6
COLUMN_MIN = 1.4    # room for a TopVia1 where a MIM top plate lands

# --------------------------------------------------------------------------
# Layers and rules
# --------------------------------------------------------------------------

METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
PIN   = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2), 5: (67, 2), 6: (126, 2)}
VIA   = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}

# via between metal k and k+1: size, space, enclosure
VIA_RULE = {1: (0.19, 0.29, 0.06), 2: (0.19, 0.29, 0.06), 3: (0.19, 0.29, 0.06),
            4: (0.19, 0.29, 0.06), 5: (0.42, 0.42, 0.42)}

UNIT_GAP   = 0.4
COLUMN_GAP = 1.0
TRACK_GAP  = 1.2
ROW_GAP    = 1.5
BAND_GAP   = 3.0
PAD_REACH  = 1.0
RAIL_WIDTH = 4.0

PORTS = ["vcc", "vss", "inp", "inn", "colp", "coln", "footp", "footn", "vbn", "qp", "qn"]
LEFT_NETS  = ["inp", "ep", "qp", "lp", "colp", "footp", "cssp", "essp"]
RIGHT_NETS = ["inn", "en", "qn", "ln", "coln", "footn", "cssn", "essn"]
BOTH_NETS  = ["vcc", "vss", "vbn", "etl", "cm"]

# Metal4 links inside the array, as (net, unit gap counted from the left):
# the quad emitters drop to the lower-pair collectors, and the lower-pair
# emitters to the tail, without leaving the array
LINKS = [("ea", 1), ("eb", 7), ("et", 3), ("et", 5)]

# columns from the array outward, p side on the left and n side mirrored;
# the fast nodes go innermost, and the quad collectors use no column at all
COLUMN_ORDER = ["qp", "lp", "ep", "inp", "etl", "vbn",
                "cssp", "essp", "cm", "footp", "vss", "vcc"]
PARTNER = dict(zip(LEFT_NETS, RIGHT_NETS))


def snap(value):
    return int(round(value * 200)) * 5


def width_for(current, level):
    width = max(MIN_WIRE, current / DENSITY[level])
    return round(width * 10 + 0.499) / 10


class Core:

    def __init__(self, layout):
        self.layout = layout
        self.top = layout.create_cell("ligduo_core")
        self.library = pya.Library.library_by_name("SG13_dev")
        self.cells = {}
        self.columns = {}
        self.reach = {}
        self.rails = {}
        self.bands = {}
        self.busy = []
        self.inner = 0.0

    # ----------------------------------------------------------------------
    # Shapes
    # ----------------------------------------------------------------------

    def layer(self, spec):
        return self.layout.layer(spec[0], spec[1])

    def rect(self, spec, x1, y1, x2, y2):
        box = pya.Box(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layer(spec)).insert(box)

    def via_array(self, level, x1, y1, x2, y2):
        size, space, margin = VIA_RULE[level]
        x1, x2 = min(x1, x2), max(x1, x2)
        y1, y2 = min(y1, y2), max(y1, y2)
        columns = int((x2 - x1 - 2 * margin + space) / (size + space) + 1e-6)
        rows = int((y2 - y1 - 2 * margin + space) / (size + space) + 1e-6)
        if columns < 1 or rows < 1:
            raise ValueError("no room for via%d in %.3f x %.3f um" % (level, x2 - x1, y2 - y1))
        pitch = size + space
        left = (x1 + x2) / 2 - (columns * pitch - space) / 2
        bottom = (y1 + y2) / 2 - (rows * pitch - space) / 2
        for i in range(columns):
            for j in range(rows):
                x = snap(left + i * pitch) / 1000
                y = snap(bottom + j * pitch) / 1000
                self.rect(VIA[level], x, y, x + size, y + size)
        return columns * rows

    def stack(self, x1, y1, x2, y2, low, high):
        for level in range(low, high + 1):
            self.rect(METAL[level], x1, y1, x2, y2)
        for level in range(low, high):
            self.via_array(level, x1, y1, x2, y2)

    def label(self, net, level, x1, y1, x2, y2):
        self.rect(PIN[level], x1, y1, x2, y2)
        text = pya.Text(net, pya.Trans(snap((x1 + x2) / 2), snap((y1 + y2) / 2)))
        self.top.shapes(self.layer(PIN[level])).insert(text)

    # ----------------------------------------------------------------------
    # Kit cells
    # ----------------------------------------------------------------------

    def pcell(self, kind, **values):
        key = (kind, tuple(sorted(values.items())))
        if key not in self.cells:
            declaration = self.library.layout().pcell_declaration(kind)
            params = {p.name: p.default for p in declaration.get_parameters()}
            params.update(values)
            self.cells[key] = self.layout.create_cell(kind, "SG13_dev", params)
        return self.cells[key]

    def place(self, cell, x, y):
        trans = pya.Trans(snap(x), snap(y))
        self.top.insert(pya.CellInstArray(cell.cell_index(), trans))
        return trans

    def pins(self, cell, trans, spec):
        boxes = []
        for shape in cell.shapes(self.layer(spec)).each():
            if shape.is_box() or shape.is_polygon():
                box = shape.bbox().transformed(trans)
                boxes.append((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000))
        return sorted(boxes, key=lambda b: b[1])

    def resistor_cell(self, name, w=None):
        kind, width, length, _ = SIZES[name]
        return self.pcell(kind, w="%gu" % (w or width), l="%gu" % length)

    # ----------------------------------------------------------------------
    # Columns, tracks and straps
    # ----------------------------------------------------------------------

    def plan_columns(self, inner):
        self.inner = inner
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
        self.bands.setdefault(net, []).append((y1, y1 + height, x1, x2))
        if not self.sides(net):
            self.rect(METAL[3], x1, y1, x2, y1 + height)
        for side in self.sides(net):
            cx1, cx2 = self.columns[(net, side)]
            self.rect(METAL[3], min(x1, cx1), y1, max(x2, cx2), y1 + height)
            self.via_array(3, cx1, y1, cx2, y1 + height)
            self.touch(net, side, y1, y1 + height)

    def strap(self, net, y1, y2, x, side, level=5):
        cx1, cx2 = self.columns[(net, side)]
        if abs(x) < self.inner:
            self.busy.append((min(y1, y2), max(y1, y2)))
        self.rect(METAL[level], min(x, cx1), y1, max(x, cx2), y2)
        if level == 6:
            self.stack(cx1, y1, cx2, y2, 5, 6)
        self.via_array(4, cx1, y1, cx2, y2)
        self.touch(net, side, y1, y2)

    def draw_columns(self):
        for (net, side), (x1, x2) in self.columns.items():
            if (net, side) in self.reach:
                y1, y2 = self.reach[(net, side)]
                self.rect(METAL[4], x1, y1, x2, y2)

    # ----------------------------------------------------------------------
    # Unit rows
    # ----------------------------------------------------------------------

    def unit_cell(self, group):
        nx = SIZES[group][3]
        return self.pcell("npn13G2", Nx=nx)

    def row(self, kind, pattern, top, flip_tracks, rail_level=3):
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

        # Metal5 collector rails: the first rides over the units from the
        # collector pins up, the second runs under them, well apart
        pin = self.pin_of(cell, pya.Trans(), "C")
        rails = {}
        rails_top, rails_bottom = body_top, body_bottom - 0.8
        if rail_level == 5:
            height = width_for(current(collectors[0]), 5)
            rails[collectors[0]] = (pin[1], pin[1] + height)
            rails_top = max(body_top, pin[1] + height)
            if len(collectors) > 1:
                height = width_for(current(collectors[1]), 5)
                rails[collectors[1]] = (rails_bottom - height, rails_bottom)
                rails_bottom -= height + TRACK_GAP

        # tracks: emitters then collectors above the units, bases below; with
        # Metal5 rails the emitters go under the bases, away from the rails
        above = emitters + collectors if rail_level == 3 else []
        below = bases if rail_level == 3 else bases + emitters
        y = top
        upper = []
        for net in reversed(above):
            height = width_for(current(net), 3)
            upper.append((net, y - height, y))
            y -= height + TRACK_GAP
        if above:
            centre = y + TRACK_GAP - 0.8 - max(body_top, rails_top)
        else:
            centre = top - max(body_top, rails_top)
        y = centre + rails_bottom
        lower = []
        for net in below:
            height = width_for(current(net), 3)
            lower.append((net, y - height, y))
            y -= height + TRACK_GAP
        bottom = y + TRACK_GAP
        tracks = dict((net, (y1, y2)) for net, y1, y2 in upper + lower)
        tracks.update((net, (centre + y1, centre + y2)) for net, (y1, y2) in rails.items())

        # Stubs carry one unit: a collector 1 um of Metal2 to Metal4 (2 mA) on
        # four vias a level (1.6 mA), an emitter 0.7 um of Metal2 (1.4 mA) with
        # one via a row of its track (0.4 mA each), a base 0.8 um. A unit's
        # current is bounded by the PCell's own single emitter window and
        # contact bars (ICMAX 3.5 mA), not by these wires.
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
                self.short_dummy(x, collector_pin, base_pin, emitter_pin, side, side * (half + pitch / 2 + 1.1))
                continue
            _, collector, base, emitter, _ = units[letter]
            for net in (collector, base, emitter):
                low, high = spans.get(net, (x, x))
                spans[net] = (min(low, x - stub / 2), max(high, x + stub / 2))

            # collector: vias on a short foot at the pin, then narrow metal up to
            # its track or rail, so no Metal1 stub hangs on the node
            y1, y2 = tracks[collector]
            foot = collector_pin[1] + 1.1
            self.rect(METAL[1], x - narrow / 2, collector_pin[1], x + narrow / 2, foot)
            for level in range(1, rail_level - 1):
                self.via_array(level, x - narrow / 2, collector_pin[1], x + narrow / 2, foot)
            if y2 > collector_pin[1]:
                for level in range(2, rail_level):
                    self.rect(METAL[level], x - narrow / 2, collector_pin[1], x + narrow / 2, y2)
            else:
                # down across the unit on Metal4 to the rail underneath
                for level in (2, 3):
                    self.rect(METAL[level], x - narrow / 2, collector_pin[1], x + narrow / 2, foot)
                self.rect(METAL[4], x - narrow / 2, y1, x + narrow / 2, foot)
            self.rect(METAL[rail_level], x - narrow / 2, y1, x + narrow / 2, y2)
            self.via_array(rail_level - 1, x - narrow / 2, y1, x + narrow / 2, y2)

            # emitter jogs aside so it does not ride on the collector stub
            y1, y2 = tracks[emitter]
            self.rect(METAL[2], x, emitter_pin[1], x + 2.0, emitter_pin[3])
            self.rect(METAL[2], x + 1.3, min(emitter_pin[1], y1), x + 2.0, max(emitter_pin[3], y2))
            self.stack(x + 1.3, y1, x + 2.0, y2, 2, 3)
            spans[emitter] = (spans[emitter][0], max(spans[emitter][1], x + 2.0))

            y1, y2 = tracks[base]
            self.rect(METAL[1], x - base_stub / 2, y1, x + base_stub / 2, base_pin[3])
            self.stack(x - base_stub / 2, y1, x + base_stub / 2, y2, 1, 3)

        # tracks sized for the sum of their own units
        for net, (y1, y2) in tracks.items():
            x1, x2 = spans[net]
            if net in collectors and rail_level != 3:
                self.rails.setdefault(net, []).append((y1, y2, x1, x2))
            else:
                self.track(net, y1, y2, x1, x2, current(net))

        # substrate ties at both row ends, on vss, carrying no DC
        edge = half + pitch / 2
        for side in (-1, 1):
            tie = self.pcell("ptap1", w="1u", l="6u")
            self.place(tie, side * (edge + 1.1) - 0.5, centre - 3.0)
            self.strap_vss(side, side * (edge + 1.1), centre)
        return bottom

    def links(self, pitch, count):
        # each link sized for its share of the net, 4.5 mA
        for net, gap in LINKS:
            width = width_for(NET_CURRENT[net] / [n for n, _ in LINKS].count(net), 4)
            middle = (gap + 0.5 - (count - 1) / 2) * pitch
            x1, x2 = middle - width / 2, middle + width / 2
            bands = self.bands[net]
            self.rect(METAL[4], x1, min(b[0] for b in bands), x2, max(b[1] for b in bands))
            for y1, y2, bx1, bx2 in bands:
                self.rect(METAL[3], min(bx1, x1), y1, max(bx2, x2), y2)
                self.via_array(3, x1, y1, x2, y2)

    def collector_bars(self, edge):
        # rails carry 4 mA a row, the bar the whole 8 mA of its coil foot
        for net, rails in self.rails.items():
            side = -1 if net in LEFT_NETS else 1
            width = width_for(NET_CURRENT[net], 5)
            inner = edge + 0.5
            bar = (side * inner, side * (inner + width))
            y1 = min(r[0] for r in rails)
            y2 = max(r[1] for r in rails)
            for ry1, ry2, x1, x2 in rails:
                self.rect(METAL[5], min(x1, *bar), ry1, max(x2, *bar), ry2)
            self.rect(METAL[5], min(bar), y1, max(bar), y2)
            middle = (y1 + y2) / 2
            self.label(net, 5, min(bar), middle - 0.5, max(bar), middle + 0.5)

    def pin_of(self, cell, trans, name):
        texts = {}
        for shape in cell.shapes(self.layer((63, 0))).each():
            if shape.is_text():
                texts[shape.text.string] = shape.text.trans.disp
        spec = (10, 2) if name == "E" else (8, 2)
        point = texts[name]
        for shape in cell.shapes(self.layer(spec)).each():
            if shape.bbox().contains(point):
                box = shape.bbox().transformed(trans)
                return (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)
        raise ValueError("no %s pin in %s" % (name, cell.name))

    def short_dummy(self, x, collector, base, emitter, side, tie):
        # collector, base and emitter joined on the outer side, then out to the tie
        inner = x + side * 1.2
        outer = x + side * 1.6
        self.rect(METAL[1], x, collector[1], outer, collector[3])
        self.rect(METAL[1], x, base[1], outer, base[3])
        self.rect(METAL[1], inner, base[1], outer, collector[3])
        middle = (emitter[1] + emitter[3]) / 2
        self.rect(METAL[2], x, middle - 0.3, outer, middle + 0.3)
        self.via_array(1, inner, middle - 0.3, outer, middle + 0.3)
        self.rect(METAL[1], outer, middle - 0.3, tie, middle + 0.3)

    def strap_vss(self, side, x, y):
        x1, x2 = self.columns[("vss", side)]
        self.rect(METAL[1], min(x, x1), y - 0.3, max(x, x2), y + 0.3)
        self.stack(x1, y - 0.3, x2, y + 0.3, 1, 4)
        self.touch("vss", side, y - 0.3, y + 0.3)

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

    def clear(self, top, height):
        moved = True
        while moved:
            moved = False
            for y1, y2 in self.busy:
                if y1 < top + 1.0 and y2 > top - height - 1.0:
                    top = y1 - 1.0
                    moved = True
        return top

    def side_resistor(self, name, side, x_inner, top, nets):
        cell = self.resistor_cell(name)
        bbox = cell.bbox()
        heights = [max(0.3 + PAD_REACH, width_for(NET_CURRENT[net], 5)) for net in nets]
        low_pin, high_pin = self.pins(cell, pya.Trans(), (8, 2))
        top = self.clear(top, high_pin[1] + heights[1] - low_pin[3] + heights[0])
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

    def free_band(self, low, high, height, upward):
        steps = int((high - low - height) / 0.5) + 1
        for i in range(steps):
            y1 = low + i * 0.5 if upward else high - height - i * 0.5
            if all(y2 < y1 - 1.0 or b1 > y1 + height + 1.0 for b1, y2 in self.busy):
                return y1, y1 + height
        raise ValueError("no free strap band between %.1f and %.1f um" % (low, high))

    def side_capacitor(self, name, side, x_inner, top, top_net, bottom_net):
        _, width, length, _ = SIZES[name]
        cell = self.pcell("cmim", w="%gu" % width, l="%gu" % length)
        bbox = cell.bbox()
        y = top - bbox.top / 1000
        if side < 0:
            x = -x_inner - bbox.right / 1000
        else:
            x = x_inner - bbox.left / 1000
        self.place(cell, x, y)
        plate = bbox.moved(snap(x), snap(y))
        x1, y1, x2, y2 = plate.left / 1000, plate.bottom / 1000, plate.right / 1000, plate.top / 1000
        edge = x2 if side < 0 else x1

        # straps leave where no strap from the centre crosses the columns
        middle = (y1 + y2) / 2
        strap = width_for(NET_CURRENT[bottom_net], 5)
        b1, b2 = self.free_band(y1 + 1.0, middle - 0.5, strap, upward=True)
        self.strap(bottom_net, b1, b2, edge, side)
        # top plate leaves on TopMetal1, landing on Metal5 at its column
        t1, t2 = self.free_band(middle + 0.5, y2 - 1.6, 2.0, upward=False)
        self.strap(top_net, t1, t2, (x1 + x2) / 2, side, level=6)
        return y1

    # ----------------------------------------------------------------------
    # Interleaved level shifts
    # ----------------------------------------------------------------------

    def split_pair(self, name_p, name_n, top, nets_p, nets_n):
        # Each resistor is drawn as two parallel halves of w/2, in the order
        # p n n p, so both phases share one centroid; lvs merges the halves.
        _, width, _, _ = SIZES[name_p]
        cell = self.resistor_cell(name_p, w=width / 2)
        bbox = cell.bbox()
        step = bbox.width() / 1000 + 2.0
        pad = 0.3 + PAD_REACH
        straps = {("p", end): width_for(NET_CURRENT[nets_p[end]], 5) for end in (0, 1)}
        straps.update({("n", end): width_for(NET_CURRENT[nets_n[end]], 5) for end in (0, 1)})

        # strap levels, n outside p at both ends
        levels = {("n", 1): (top - straps[("n", 1)], top)}
        y = levels[("n", 1)][0] - TRACK_GAP
        levels[("p", 1)] = (y - straps[("p", 1)], y)
        y = levels[("p", 1)][0] - TRACK_GAP - pad
        high_pin = self.pins(cell, pya.Trans(), (8, 2))[1]
        origin = y - high_pin[1]
        pads = {"p": [], "n": []}
        for phase, slot in (("p", -1.5), ("n", -0.5), ("n", 0.5), ("p", 1.5)):
            x = slot * step - (bbox.left + bbox.right) / 2000
            trans = self.place(cell, x, origin)
            ends = self.end_pads(cell, trans, (pad, pad))
            for end in ends:
                self.stack(*end, 1, 4)
            pads[phase].append(ends)
        y = min(ends[0][1] for ends in pads["p"]) - TRACK_GAP
        levels[("p", 0)] = (y - straps[("p", 0)], y)
        y = levels[("p", 0)][0] - TRACK_GAP
        levels[("n", 0)] = (y - straps[("n", 0)], y)

        # risers as wide as a half, straps sized for the net
        for phase, nets in (("p", nets_p), ("n", nets_n)):
            side = -1 if phase == "p" else 1
            for end in (0, 1):
                y1, y2 = levels[(phase, end)]
                xs = []
                for ends in pads[phase]:
                    x1, py1, x2, py2 = ends[end]
                    self.rect(METAL[4], x1, min(py1, y1), x2, max(py2, y2))
                    self.via_array(4, x1, y1, x2, y2)
                    xs.append((x1, x2))
                near = min(x[0] for x in xs) if side > 0 else max(x[1] for x in xs)
                far = max(x[1] for x in xs) if side > 0 else min(x[0] for x in xs)
                self.rect(METAL[5], near, y1, far, y2)
                self.strap(nets[end], y1, y2, near, side)
        return levels[("n", 0)][0]

    def centre_resistor(self, name, top, nets, sides):
        cell = self.resistor_cell(name)
        bbox = cell.bbox()
        heights = [max(0.3 + PAD_REACH, width_for(NET_CURRENT[net], 5)) for net in nets]
        y = top - heights[1] - self.pins(cell, pya.Trans(), (8, 2))[1][1]
        trans = self.place(cell, -(bbox.left + bbox.right) / 2000, y)
        pads = self.end_pads(cell, trans, heights)
        for (x1, y1, x2, y2), net, end_sides in zip(pads, nets, sides):
            self.stack(x1, y1, x2, y2, 1, 5)
            for side in end_sides:
                if (net, side) in self.columns:
                    self.strap(net, y1, y2, x1 if side > 0 else x2, side)
                else:
                    # a quad collector: the strap joins its bar with the rails
                    self.rails.setdefault(net, []).append((y1, y2, x1, x2))
        return pads[0][1]

    # ----------------------------------------------------------------------
    # Centre resistors on the rails
    # ----------------------------------------------------------------------

    def rail_resistor(self, name, top, rail_net, other_net, rail_above):
        cell = self.resistor_cell(name)
        bbox = cell.bbox()
        rail = RAIL_WIDTH
        strap = max(0.3 + PAD_REACH, width_for(NET_CURRENT[other_net], 5))
        x = -(bbox.left + bbox.right) / 2000
        high_pin = self.pins(cell, pya.Trans(), (8, 2))[1]
        if rail_above:
            band = (top - rail, top)
            trans = self.place(cell, x, band[0] - BAND_GAP - high_pin[3])
            rail_pin, strap_pin = self.pins(cell, trans, (8, 2))[::-1]
            pad = (strap_pin[0], strap_pin[3] - strap, strap_pin[2], strap_pin[3])
        else:
            trans = self.place(cell, x, top - strap - high_pin[1])
            rail_pin, strap_pin = self.pins(cell, trans, (8, 2))
            band = (rail_pin[1] - BAND_GAP - rail, rail_pin[1] - BAND_GAP)
            pad = (strap_pin[0], strap_pin[1], strap_pin[2], strap_pin[1] + strap)

        # rail end, the full resistor width for 9 mA
        x1, y1, x2, y2 = rail_pin
        self.rect(METAL[1], x1, min(y1, band[0]), x2, max(y2, band[1]))
        self.stack(x1, band[0], x2, band[1], 1, 6)

        # strapped end
        x1, y1, x2, y2 = pad
        self.stack(x1, y1, x2, y2, 1, 5)
        for side in (-1, 1):
            self.strap(other_net, y1, y2, x1 if side > 0 else x2, side)
        return min(band[0], pad[1]), band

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
# Floorplan
# --------------------------------------------------------------------------

def draw(path):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    core = Core(layout)

    unit = core.unit_cell("xqfp").bbox()
    units_wide = len(FOLLOWER_ROWS[0]) + 2
    half = units_wide / 2 * (unit.width() / 1000 + UNIT_GAP)
    bar_edge = half + 0.5 + width_for(max(NET_CURRENT["colp"], NET_CURRENT["coln"]), 5)
    outer = core.plan_columns(bar_edge + 2.0)
    device_inner = outer + 3.0

    # rail and common-mode load
    y = 0.0
    y, vcc_band = core.rail_resistor("xrcm", y, "vcc", "cm", rail_above=True)
    y -= BAND_GAP
    rows_top = y

    # followers, then the level shifts right above the quad
    for i, pattern in enumerate(FOLLOWER_ROWS):
        y = core.row("follower", pattern, y, i % 2 == 1) - ROW_GAP
    y -= BAND_GAP - ROW_GAP
    y = core.split_pair("xr1p", "xr1n", y, ("qp", "ep"), ("qn", "en")) - BAND_GAP
    y = core.split_pair("xr2p", "xr2n", y, ("lp", "qp"), ("ln", "qn")) - BAND_GAP
    if "xrpar" in SIZES:
        y = core.centre_resistor("xrpar", y, ("coln", "colp"), ([1], [-1])) - BAND_GAP

    # quad on Metal5 collector rails, then lower pair, tail and sinks
    for i, pattern in enumerate(QUAD_ROWS):
        y = core.row("quad", pattern, y, i % 2 == 1, rail_level=5) - ROW_GAP
    core.collector_bars(half)
    y -= BAND_GAP - ROW_GAP
    for kind, rows in (("lower", LOWER_ROWS), ("tail", TAIL_ROWS), ("sink", SINK_ROWS)):
        for i, pattern in enumerate(rows):
            y = core.row(kind, pattern, y, i % 2 == 1) - ROW_GAP
        y -= BAND_GAP - ROW_GAP
    core.links(unit.width() / 1000 + UNIT_GAP, units_wide)

    # tail resistor and ground rail
    y, vss_band = core.rail_resistor("xrte", y, "vss", "etl", rail_above=False)

    # side devices, p on the left and n mirrored on the right
    for side in (-1, 1):
        p = "p" if side < 0 else "n"
        t = rows_top
        t = core.side_resistor("xrsf" + p, side, device_inner, t, ("vss", "e" + p)) - BAND_GAP
        t = core.side_capacitor("xc1" + p, side, device_inner, t, "e" + p, "q" + p) - BAND_GAP
        t = core.side_capacitor("xc2" + p, side, device_inner, t, "q" + p, "l" + p) - BAND_GAP
        t = core.side_capacitor("xcft" + p, side, device_inner, t, "foot" + p, "cm") - BAND_GAP
        t = core.side_resistor("xrft" + p, side, device_inner, t, ("cm", "foot" + p)) - BAND_GAP
        t = core.side_resistor("xrss" + p + "c", side, device_inner, t, ("css" + p, "l" + p)) - BAND_GAP
        t = core.side_resistor("xrss" + p + "e", side, device_inner, t, ("vss", "ess" + p)) - BAND_GAP
        if t < vss_band[1] + BAND_GAP:
            raise ValueError("side devices run into the ground rail")

    # rails across the whole core
    width = core.top.bbox().right / 1000
    core.rail("vcc", vcc_band, -width, width)
    core.rail("vss", vss_band, -width, width)
    core.draw_columns()

    # ports on the columns; the quad collectors are labelled on their bars
    for net in PORTS:
        if net in ("vcc", "vss", "colp", "coln"):
            continue
        side = core.sides(net)[0]
        x1, x2 = core.columns[(net, side)]
        y1, y2 = core.reach[(net, side)]
        middle = (y1 + y2) / 2
        core.label(net, 4, x1, middle - 0.5, x2, middle + 0.5)

    layout.write(path)


draw(out)

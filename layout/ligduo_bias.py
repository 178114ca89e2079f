# ==========================================================================
# ligduo_bias.py   Ligduo bias line drawn from SG13_dev PCells
# ==========================================================================

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import METAL, PIN, Canvas, snap, width_for   # noqa: E402

# --------------------------------------------------------------------------
# Device sizes
# --------------------------------------------------------------------------

# w and l in um
SIZES = {
    # instance   kind        w       l
    "xrcref":  ("rppd",     1.0,    19.1),
    "xrref":   ("rppd",     1.0,    7.56),
    "xrhelp":  ("rppd",     1.0,    10.63),
    "xrpull":  ("rppd",     1.0,    8.4),
}

# --------------------------------------------------------------------------
# Wire currents
# --------------------------------------------------------------------------

# Sizing currents in mA, each above the net's worst operating point. The
# helper runs 0.45 to 0.49 mA, of which under 0.05 mA is base current of
# the sinks.
NET_CURRENT = {
    "vcc":   0.6,     # helper collector
    "chelp": 0.6,
    "vbn":   0.6,     # helper emitter into the pull-down and the sink bases
    "vss":   0.7,     # pull-down and reference
    "iref":  0.1,
    "cref":  0.1,
    "eref":  0.1,
}

VIA_CURRENT = 0.4     # Via1 to Via4, mA each

# --------------------------------------------------------------------------
# Floorplan
# --------------------------------------------------------------------------

# Offsets in um. The helper and the reference sit side by side at the
# core's unit pitch with the pull-down under the gap between them, and one
# ring of substrate tap closes round every device of the block.
UNIT_PITCH = 7.1
DEVICE_GAP = 1.0           # unit implant to the outline of a resistor below
TURNED_GAP = 1.5           # unit implant to the collector resistor above
CHANNEL    = (0.42, 1.02)  # iref and cref run, above the unit implant
LINE       = (-5.4, -3.4)  # vbn line on Metal3
LANDING    = 1.0           # drops land in the upper part of the line
HEAD       = 0.18          # resistor pin to the end of its outline
RING_GAP   = 1.0
RING_WIDTH = 1.0
RING_JOIN  = 0.4           # Activ gap at the ring corners, bridged on Metal1
RING_INSET = 0.16          # Metal1 bridge inside the tap's Activ
STRIP      = 1.2           # collector strip, the width of the bar's contact
PAD        = 0.6
LABEL      = 1.0


class Bias(Canvas):

    def __init__(self):
        Canvas.__init__(self, "ligduo_bias")

    def resistor_cell(self, name):
        kind, width, length = SIZES[name]
        return self.resistor(kind, width, length)

    def vias(self, net, level, x1, y1, x2, y2):
        count = self.via_array(level, x1, y1, x2, y2)
        if count * VIA_CURRENT < NET_CURRENT[net]:
            raise ValueError("%d via%d too few for %s" % (count, level, net))

    def drop(self, net, x1, y1, x2, y2, low, high):
        for level in range(low, high + 1):
            self.rect(METAL[level], x1, y1, x2, y2)
        for level in range(low, high):
            self.vias(net, level, x1, y1, x2, y2)

    def ring(self, inner, outer):
        # four ptap1 strips, the corners joined on Metal1
        strips = [(outer[0], outer[1], inner[0], outer[3]),
                  (inner[2], outer[1], outer[2], outer[3]),
                  (inner[0] + RING_JOIN, outer[1], inner[2] - RING_JOIN, inner[1]),
                  (inner[0] + RING_JOIN, inner[3], inner[2] - RING_JOIN, outer[3])]
        for x1, y1, x2, y2 in strips:
            cell = self.pcell("ptap1", w="%gu" % (x2 - x1), l="%gu" % (y2 - y1))
            self.place(cell, x1, y1)
        for y1, y2 in ((outer[1], inner[1]), (inner[3], outer[3])):
            self.rect(METAL[1], outer[0] + RING_INSET, y1 + RING_INSET, outer[2] - RING_INSET, y2 - RING_INSET)


def draw(path):
    bias = Bias()

    # ----------------------------------------------------------------------
    # Helper and reference
    # ----------------------------------------------------------------------

    # The helper is drawn upside down, so its base faces the collector
    # resistor above and its collector the helper resistor below.
    unit = bias.npn(1)
    x_help, x_ref = -UNIT_PITCH / 2, UNIT_PITCH / 2
    helper = bias.unit(unit, x_help, 0.0, mirror=True)
    reference = bias.unit(unit, x_ref, 0.0)
    row_top = max(unit.bbox().top, -unit.bbox().bottom) / 1000

    # ----------------------------------------------------------------------
    # Collector resistor across the top
    # ----------------------------------------------------------------------

    # It only sets the reference's Vce, so it may lie across the units.
    cell = bias.resistor_cell("xrcref")
    length = SIZES["xrcref"][2]
    trans = bias.place(cell, length / 2, row_top + TURNED_GAP - cell.bbox().left / 1000, turn=pya.Trans.R90)
    left, right = sorted(bias.pins(cell, trans, PIN[1]), key=lambda box: box[0])
    turned = cell.bbox().transformed(trans)
    channel = (row_top + CHANNEL[0], row_top + CHANNEL[1])

    # helper base and reference collector out along the channel to its ends
    for net, bar, end, side in (("iref", helper["B"], left, -1), ("cref", reference["C"], right, 1)):
        x = (bar[0] + bar[2]) / 2
        half = (STRIP if net == "cref" else PAD) / 2
        riser = (end[0] - PAD, end[2]) if side < 0 else (end[0], end[2] + PAD)
        bias.rect(METAL[1], x - half, bar[1], x + half, channel[1])
        bias.rect(METAL[1], min(x, riser[0]), channel[0], max(x, riser[1]), channel[1])
        bias.rect(METAL[1], riser[0], channel[0], riser[1], end[3])

    # ----------------------------------------------------------------------
    # Helper resistor, pull-down and emitter resistor under the units
    # ----------------------------------------------------------------------

    # The emitter resistor stands upright and straight, as the sinks'
    # emitter resistors do, because its ratio to theirs sets every sink.
    top_pin = -row_top - DEVICE_GAP - HEAD
    resistors = {}
    for name, x in (("xrhelp", x_help), ("xrpull", 0.0), ("xrref", x_ref)):
        cell = bias.resistor_cell(name)
        high = bias.pins(cell, pya.Trans(), PIN[1])[1]
        trans = bias.place(cell, x - (high[0] + high[2]) / 2, top_pin - high[3])
        resistors[name] = bias.pins(cell, trans, PIN[1])

    # helper collector straight down on Metal1
    bar = helper["C"]
    x = (bar[0] + bar[2]) / 2
    end = resistors["xrhelp"][1]
    bias.rect(METAL[1], x - STRIP / 2, end[1], x + STRIP / 2, bar[3])

    # reference emitter down on Metal2, under the line
    emitter = reference["E"]
    end = resistors["xrref"][1]
    pad = (end[0], end[1], end[2], end[1] + 0.5)
    bias.rect(METAL[1], *pad)
    bias.rect(METAL[2], end[0], pad[1], end[0] + PAD, emitter[3])
    bias.vias("eref", 1, end[0], pad[1], end[0] + PAD, pad[3])

    # ----------------------------------------------------------------------
    # Ring of substrate tap
    # ----------------------------------------------------------------------

    lowest = min(pins[0][1] for pins in resistors.values()) - HEAD
    inner = (min(left[0] - PAD, turned.left / 1000) - RING_GAP,
             lowest - RING_GAP,
             max(right[2] + PAD, turned.right / 1000) + RING_GAP,
             turned.top / 1000 + RING_GAP)
    outer = (inner[0] - RING_WIDTH, inner[1] - RING_WIDTH, inner[2] + RING_WIDTH, inner[3] + RING_WIDTH)
    bias.ring(inner, outer)

    # pull-down and emitter resistor feet straight down to the ring
    for name in ("xrpull", "xrref"):
        end = resistors[name][0]
        bias.rect(METAL[1], end[0], inner[1] - RING_INSET, end[2], end[3])

    # ----------------------------------------------------------------------
    # vbn line
    # ----------------------------------------------------------------------

    # One 2 um line from edge to edge, far above the 0.6 mA it carries,
    # with a port at each end for the core and the output buffer.
    bias.rect(METAL[3], outer[0], LINE[0], outer[2], LINE[1])
    middle = (LINE[0] + LINE[1]) / 2
    bias.label("vbn", 3, outer[0], middle - LABEL / 2, outer[0] + LABEL, middle + LABEL / 2)
    bias.label("vbn", 3, outer[2] - LABEL, middle - LABEL / 2, outer[2], middle + LABEL / 2)
    landing = (LINE[1] - LANDING, LINE[1])

    # helper emitter down on Metal2
    emitter = helper["E"]
    x = (emitter[0] + emitter[2]) / 2
    bias.rect(METAL[2], x - PAD / 2, landing[0], x + PAD / 2, emitter[3])
    bias.vias("vbn", 2, x - PAD / 2, landing[0], x + PAD / 2, landing[1])

    # reference base from the outer end of its bar, clear of the emitter wire
    bar = reference["B"]
    bias.rect(METAL[1], bar[2] - PAD, landing[0], bar[2], bar[3])
    bias.drop("vbn", bar[2] - PAD, landing[0], bar[2], landing[1], 1, 3)

    # pull-down head up into the line
    end = resistors["xrpull"][1]
    bias.drop("vbn", end[0], end[1], end[2], landing[1], 1, 3)

    # ----------------------------------------------------------------------
    # Supply, ground and reference ports
    # ----------------------------------------------------------------------

    # helper resistor foot out across the ring on Metal2
    end = resistors["xrhelp"][0]
    width = width_for(NET_CURRENT["vcc"], 2)
    pad = (end[0], end[3] - 0.8, end[2], end[3])
    bias.drop("vcc", *pad, 1, 2)
    x = (end[0] + end[2]) / 2
    bias.rect(METAL[2], x - width / 2, outer[1], x + width / 2, pad[3])
    bias.label("vcc", 2, x - width / 2, outer[1], x + width / 2, outer[1] + LABEL)

    # iref out across the ring on Metal2
    riser = (left[0] - PAD, left[2])
    bias.drop("iref", riser[0], left[1], riser[1], left[3], 1, 2)
    bias.rect(METAL[2], riser[0], left[1], riser[1], outer[3])
    bias.label("iref", 2, riser[0], outer[3] - LABEL, riser[1], outer[3])

    # ground on the ring's lower edge
    x = (outer[0] + outer[2]) / 2
    bias.label("vss", 1, x - LABEL, outer[1] + RING_INSET, x + LABEL, inner[1] - RING_INSET)

    bias.write(path)


draw(out)

# ==========================================================================
# kit.py   SG13G2 layers, via stacks and PCell calls
# ==========================================================================

import pya

# --------------------------------------------------------------------------
# Layers and rules
# --------------------------------------------------------------------------

METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
PIN   = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2), 5: (67, 2), 6: (126, 2), 7: (134, 2)}
VIA   = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0), 6: (133, 0)}
TEXT  = (63, 0)

# via between metal k and k+1: size, space, enclosure
VIA_RULE = {1: (0.19, 0.29, 0.06), 2: (0.19, 0.29, 0.06), 3: (0.19, 0.29, 0.06),
            4: (0.19, 0.29, 0.06), 5: (0.42, 0.42, 0.42), 6: (0.9, 1.06, 0.5)}

# --------------------------------------------------------------------------
# Current ratings
# --------------------------------------------------------------------------

# mA per um of width, SG13G2 Process Specification, sections 2.15 and 3.1
DENSITY    = {1: 1.0, 2: 2.0, 3: 2.0, 4: 2.0, 5: 2.0, 6: 15.0, 7: 16.0}
MIN_WIRE   = 0.6
TOP_WIDTH  = 1.64   # TopMetal1 minimum, 24 mA


def snap(value):
    return int(round(value * 200)) * 5


def width_for(current, level):
    width = max(MIN_WIRE, current / DENSITY[level])
    return round(width * 10 + 0.499) / 10


# --------------------------------------------------------------------------
# Drawing canvas
# --------------------------------------------------------------------------

class Canvas:

    def __init__(self, name, layout=None):
        if layout is None:
            layout = pya.Layout()
            layout.dbu = 0.001
            layout.technology_name = "sg13g2"
        self.layout = layout
        self.top = layout.create_cell(name)
        self.library = pya.Library.library_by_name("SG13_dev")
        self.cells = {}

    def write(self, path):
        self.layout.write(path)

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

    def top_via(self, x1, y1, x2, y2):
        # TopVia1 landing, Metal5 under TopMetal1
        self.rect(METAL[5], x1, y1, x2, y2)
        self.rect(METAL[6], x1, y1, x2, y2)
        return self.via_array(5, x1, y1, x2, y2)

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

    def npn(self, nx=1):
        return self.pcell("npn13G2", Nx=nx)

    def resistor(self, kind, w, l, bends=0):
        if bends:
            return self.pcell(kind, w="%gu" % w, l="%gu" % l, b="%d" % bends)
        return self.pcell(kind, w="%gu" % w, l="%gu" % l)

    def capacitor(self, w, l):
        return self.pcell("cmim", w="%gu" % w, l="%gu" % l)

    def mos(self, kind, w, l, ng=1):
        return self.pcell(kind, w="%gu" % w, l="%gu" % l, ng="%d" % ng)

    def tap(self, kind, w, l):
        return self.pcell(kind, w="%gu" % w, l="%gu" % l)

    def place(self, cell, x, y, mirror=False, turn=None):
        # turn is a pya.Trans code, R90 or M45 for a resistor on its side
        if turn is not None:
            trans = pya.Trans(turn, snap(x), snap(y))
        elif mirror:
            trans = pya.Trans(pya.Trans.M0, snap(x), snap(y))
        else:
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

    def outline(self, cell, trans, spec):
        box = pya.Box()
        for shape in cell.shapes(self.layer(spec)).each():
            box += shape.bbox()
        box = box.transformed(trans)
        return (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)

    # ----------------------------------------------------------------------
    # npn13G2 units
    # ----------------------------------------------------------------------

    def pin_of(self, cell, trans, name):
        texts = {}
        for shape in cell.shapes(self.layer(TEXT)).each():
            if shape.is_text():
                texts[shape.text.string] = shape.text.trans.disp
        spec = PIN[2] if name == "E" else PIN[1]
        point = texts[name]
        for shape in cell.shapes(self.layer(spec)).each():
            if shape.bbox().contains(point):
                box = shape.bbox().transformed(trans)
                return (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)
        raise ValueError("no %s pin in %s" % (name, cell.name))

    def unit(self, cell, x, y, mirror=False):
        trans = self.place(cell, x, y, mirror)
        return {name: self.pin_of(cell, trans, name) for name in "CBE"}

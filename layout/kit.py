"""Layers of sky130A and the drawing steps that every block's layout script shares."""

import gdstk

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
RPM = (86, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
LABEL_TYPE = 5  # text on the drawing layer's own number

CUT_PITCH = 0.36


def snap(value):
    return round(value / 0.005) * 0.005


class Canvas:
    """Rectangles and via stacks in one cell, drawn through a mirror (sx, sy) that is 1 unless set."""

    line = 0.32  # met2 line width
    rail = 0.5  # met3 rail width

    def __init__(self, cell):
        self.cell = cell
        self.sx = 1
        self.sy = 1

    def rect(self, layer, x0, y0, x1, y1):
        xa, xb = sorted((snap(self.sx * x0), snap(self.sx * x1)))
        ya, yb = sorted((snap(self.sy * y0), snap(self.sy * y1)))
        self.cell.add(gdstk.rectangle((xa, ya), (xb, yb), layer=layer[0], datatype=layer[1]))

    def box(self, layer, x, y, width, height=None):
        height = width if height is None else height
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, text, layer, x, y):
        self.cell.add(gdstk.Label(text, (snap(self.sx * x), snap(self.sy * y)), layer=layer[0], texttype=LABEL_TYPE))

    def hline(self, layer, xa, xb, y, width=None):
        width = self.line if width is None else width
        self.rect(layer, min(xa, xb), y - width / 2, max(xa, xb), y + width / 2)

    def vline(self, layer, x, ya, yb, width=None):
        width = self.rail if width is None else width
        self.rect(layer, x - width / 2, min(ya, yb), x + width / 2, max(ya, yb))

    # VIA STACKS
    def mcon(self, x, y):
        self.box(MCON, x, y, 0.17)
        self.box(LI, x, y, 0.33)
        self.box(MET1, x, y, 0.32)

    def via1(self, x, y):
        self.box(VIA1, x, y, 0.15)
        self.box(MET1, x, y, 0.32)
        self.box(MET2, x, y, 0.32)

    def via2(self, x, y):
        self.box(VIA2, x, y, 0.2)
        self.box(MET2, x, y, 0.37)
        self.box(MET3, x, y, 0.4)

    def poly_contact(self, x, y, via=True):
        self.box(POLY, x, y, 0.37)
        self.box(LICON, x, y, 0.17)
        self.box(NPC, x, y, 0.37)
        self.mcon(x, y)
        if via:
            self.via1(x, y)

    def cuts(self, x, ya, yb):
        """Licon and mcon column centred on x, inside ya..yb of diffusion."""
        count = max(1, int((yb - ya - 0.12 - 0.17) / CUT_PITCH + 1e-9) + 1)
        span = (count - 1) * CUT_PITCH + 0.17
        first = ya + (yb - ya - span) / 2 + 0.085
        for k in range(count):
            self.box(LICON, x, first + k * CUT_PITCH, 0.17)
            self.box(MCON, x, first + k * CUT_PITCH, 0.17)
        return first - 0.085, first + span - 0.085

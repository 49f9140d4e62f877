"""Drawing helpers shared by the block layouts"""

import math

import gdstk

# SKY130 layers
DIFF, TAP, POLY = (65, 20), (65, 44), (66, 20)
LICON, LI, MCON = (66, 44), (67, 20), (67, 44)
MET1, VIA, MET2, VIA2 = (68, 20), (68, 44), (69, 20), (69, 44)
MET3, VIA3, MET4 = (70, 20), (70, 44), (71, 20)
NSDM, PSDM, NPC = (93, 44), (94, 20), (95, 20)
NWELL = (64, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def cuts(self, layer, size, space, x0, y0, x1, y1):
        """Fill a box with as many centred cuts as fit."""
        pitch = size + space
        count_x = max(1, int(math.floor((x1 - x0 - size) / pitch + 1e-9)) + 1)
        count_y = max(1, int(math.floor((y1 - y0 - size) / pitch + 1e-9)) + 1)
        start_x = snap(x0 + (x1 - x0 - (count_x - 1) * pitch - size) / 2)
        start_y = snap(y0 + (y1 - y0 - (count_y - 1) * pitch - size) / 2)
        for i in range(count_x):
            for j in range(count_y):
                x = start_x + i * pitch
                y = start_y + j * pitch
                self.rect(layer, x, y, x + size, y + size)

    def licons(self, x0, y0, x1, y1):
        self.cuts(LICON, 0.17, 0.17, x0, y0, x1, y1)

    def mcons(self, x0, y0, x1, y1):
        self.cuts(MCON, 0.17, 0.19, x0, y0, x1, y1)

    def vias(self, x0, y0, x1, y1):
        self.cuts(VIA, 0.15, 0.17, x0, y0, x1, y1)

    def vias2(self, x0, y0, x1, y1):
        self.cuts(VIA2, 0.20, 0.20, x0, y0, x1, y1)

    def vias3(self, x0, y0, x1, y1):
        self.cuts(VIA3, 0.20, 0.20, x0, y0, x1, y1)

    def strip(self, x0, x1, y0, y1, met_y0, met_y1):
        """Contact strip on diffusion: licons, li, mcons and met1."""
        self.licons(x0 + 0.06, y0, x1 - 0.06, y1)
        self.rect(LI, x0 - 0.02, y0, x1 + 0.02, y1)
        self.mcons(x0 + 0.1, y0, x1 - 0.1, y1)
        self.rect(MET1, x0, met_y0, x1, met_y1)

    def poly_contact(self, x0, y0, x1, y1):
        """Poly contacts under li in a box that the poly already covers."""
        self.licons(x0, y0, x1, y1)
        self.rect(NPC, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
        self.rect(LI, x0 - 0.03, y0 - 0.08, x1 + 0.03, y1 + 0.08)

    def label(self, layer, text, x, y, half=0.25):
        self.rect(PIN[layer], x - half, y - half, x + half, y + half)
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


# PMOS unit stack of the pass device, the DAC and every replica copy
UNIT_W = 1.5
MAIN_L = 1.0
CASCODE_L = 0.5
UNIT_STRIP = 0.30  # diffusion beyond a gate, one row of contacts


def unit_rows(kind):
    """Gate and contact-strip positions of a unit, from the bottom of its diffusion.

    kind is "stack" (main under its cascode), "main" or "cascode". The strips are source, then
    middle for a stack, then drain; each is (y0, y1) of diffusion between the gates.
    """
    lengths = {"stack": (MAIN_L, CASCODE_L), "main": (MAIN_L,), "cascode": (CASCODE_L,)}[kind]
    strips, gates = [], []
    y = 0.0
    for length in lengths:
        strips.append((y, y + UNIT_STRIP))
        y += UNIT_STRIP
        gates.append((y, y + length))
        y += length
    strips.append((y, y + UNIT_STRIP))
    return strips, gates


def unit_height(kind):
    strips, _ = unit_rows(kind)
    return strips[-1][1]


def pmos_unit(draw, x, y, kind="stack", flip=False, metal=True):
    """One unit at its lower left corner, with p+ implant, contacts, li and met1 on every strip.

    flip mirrors the unit about its own horizontal centre, so the source strip is on top.
    The block draws the n-well, joins the gates with poly and ties the strips. Returns the
    strips and gates in absolute y, in the order source first.
    """
    strips, gates = unit_rows(kind)
    height = strips[-1][1]

    def place(y0, y1):
        return (y + height - y1, y + height - y0) if flip else (y + y0, y + y1)

    draw.rect(DIFF, x, y, x + UNIT_W, y + height)
    draw.rect(PSDM, x - 0.125, y - 0.125, x + UNIT_W + 0.125, y + height + 0.125)
    placed_strips = []
    for y0, y1 in strips:
        a, b = place(y0, y1)
        middle = (a + b) / 2
        draw.licons(x + 0.06, middle - 0.085, x + UNIT_W - 0.06, middle + 0.085)
        draw.rect(LI, x, middle - 0.085, x + UNIT_W, middle + 0.085)
        if metal:
            draw.mcons(x + 0.1, middle - 0.085, x + UNIT_W - 0.1, middle + 0.085)
            draw.rect(MET1, x + 0.04, middle - 0.115, x + UNIT_W - 0.04, middle + 0.115)
        placed_strips.append((a, b))
    placed_gates = []
    for y0, y1 in gates:
        a, b = place(y0, y1)
        draw.rect(POLY, x - 0.13, a, x + UNIT_W + 0.13, b)
        placed_gates.append((a, b))
    return placed_strips, placed_gates


def tap_bar(draw, x0, y0, x1, y1, well="n"):
    """A tap bar with contacts, li and met1 over it: n+ in an n-well (VDD) or p+ (VSS)."""
    draw.rect(TAP, x0, y0, x1, y1)
    implant = NSDM if well == "n" else PSDM
    draw.rect(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    draw.rect(LI, x0, y0, x1, y1)
    draw.rect(MET1, x0, y0, x1, y1)
    draw.licons(x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
    draw.mcons(x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)

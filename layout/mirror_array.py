#!/usr/bin/env python3
"""Mirror array layout"""

import argparse
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import (DIFF, LI, MET1, MET2, MET3, MET4, NSDM, POLY, PSDM, TAP, Drawing)  # noqa: E402
from placement import CENTRE, COLUMNS, DUMMY_COLUMNS, cascode_gate_net, drain_net, placement  # noqa: E402

# Column pitch 13 um: a 10 um device with 3 um between columns for the gate contacts and risers
PITCH = 13.0
WIDTH = 10.0
RING = 1.0
MARGIN = 1.5  # ring to the first diffusion, room for the dummy gate contacts

# Mirror row: source bus, source strip, 10 um gate, drain strip, then a p+ tap strip
MIRROR_L = 10.0
STRIP = 0.30  # diffusion beyond the gate, one row of contacts
BUS = 4.3  # source bus height below the source strip, about 0.4 Ohm per column on met1
MIRROR_PITCH = 17.5
TAP_STRIP = (15.9, 16.8)  # above row 0, so no n-diffusion lies 15 um or more from a p-tap (LU.2)

# Cascode row: source, gate, drain, gate, source as two 10 um fingers of L = 1 um
CASCODE_L = 1.0
DRAIN_STRIP = 0.40

# Strap and riser offsets from the column centre, one track for each row
STRAP_DX = (-3.0, -1.0)
RISER_DX = (1.0, 3.0)

# Bus tracks over the cascode array, VSS shields between them so every bus has the same neighbours
TRACKS = ["VSS", "IOUT0", "VSS", "IOUT1", "VSS", "IREF", "VSS", "IOUT2", "VSS", "IOUT3", "VSS"]
TRACK_WIDTH = 1.0
TRACK_PITCH = 1.8


class Geometry:
    """Every coordinate of the array, from the ring's lower left corner."""

    def __init__(self):
        self.left = RING
        self.right = RING + COLUMNS * PITCH
        self.width = self.right + RING
        self.mirror_base = 2 * RING
        self.ring_mid = self.mirror_base + 2 * MIRROR_PITCH + 0.5
        self.cascode_base = self.ring_mid + RING + 3.5
        self.ring_top = self.cascode_base + MIRROR_PITCH + 3.0 + 3.5
        self.height = self.ring_top + RING
        self.axis = self.left + (CENTRE + 0.5) * PITCH

    def column_left(self, column):
        return self.left + column * PITCH + (PITCH - WIDTH) / 2

    def column_centre(self, column):
        return self.left + (column + 0.5) * PITCH

    def mirror_source(self, row):
        return self.mirror_base + row * MIRROR_PITCH + BUS

    def mirror_drain(self, row):
        return self.mirror_source(row) + STRIP + MIRROR_L

    def cascode_row(self, row):
        # the cascode rows keep the mirror's row pitch, so every strap has the same length
        return self.cascode_base + row * MIRROR_PITCH

    def track(self, index):
        return self.cascode_base - 0.5 + index * TRACK_PITCH


def draw_ring(draw, geo):
    """p+ guard ring around both arrays and between them, tied to VSS."""
    bars = [
        (0, 0, geo.width, RING),
        (0, geo.ring_mid, geo.width, geo.ring_mid + RING),
        (0, geo.ring_top, geo.width, geo.height),
        (0, 0, RING, geo.height),
        (geo.width - RING, 0, geo.width, geo.height),
    ]
    # tap strip between the mirror rows, tied to the side rings only
    strip_y0 = geo.mirror_base + TAP_STRIP[0]
    bars.append((RING, strip_y0, geo.width - RING, geo.mirror_base + TAP_STRIP[1]))
    for x0, y0, x1, y1 in bars:
        draw.rect(TAP, x0, y0, x1, y1)
        draw.rect(PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        draw.rect(LI, x0, y0, x1, y1)
        draw.rect(MET1, x0, y0, x1, y1)
    # contacts on the horizontal bars first, then the side bars between them
    for x0, y0, x1, y1 in bars[:3] + bars[5:]:
        draw.licons(x0 + 0.2, y0 + 0.2, x1 - 0.2, y1 - 0.2)
        draw.mcons(x0 + 0.2, y0 + 0.2, x1 - 0.2, y1 - 0.2)
    for x0 in (0, geo.width - RING):
        for y0, y1 in ((RING, strip_y0), (strip_y0 + 0.9, geo.ring_mid), (geo.ring_mid + RING, geo.ring_top)):
            draw.licons(x0 + 0.2, y0 + 0.3, x0 + RING - 0.2, y1 - 0.3)
            draw.mcons(x0 + 0.2, y0 + 0.3, x0 + RING - 0.2, y1 - 0.3)


def draw_mirror_device(draw, geo, row, column, dummy):
    x0 = geo.column_left(column)
    x1 = x0 + WIDTH
    source = geo.mirror_source(row)
    drain = geo.mirror_drain(row)
    draw.rect(DIFF, x0, source, x1, drain + STRIP)
    draw.strip(x0, x1, source + 0.065, source + 0.235, source + 0.035, source + 0.265)
    draw.strip(x0, x1, drain + 0.065, drain + 0.235, drain + 0.035, drain + 0.6)
    if dummy:
        return
    # strap from the drain up to the cascode sources
    strap = geo.column_centre(column) + STRAP_DX[row]
    draw.vias(strap - 0.075, drain + 0.35, strap + 0.075, drain + 0.5)
    top = geo.cascode_row(row) + 3.31
    draw.rect(MET2, strap - 0.25, drain + 0.265, strap + 0.25, top)


def draw_mirror_row(draw, geo, row, places):
    source = geo.mirror_source(row)
    gate = source + STRIP
    first = geo.column_left(DUMMY_COLUMNS)
    last = geo.column_left(COLUMNS - DUMMY_COLUMNS - 1) + WIDTH
    for column in range(COLUMNS):
        draw_mirror_device(draw, geo, row, column, places[(row, column)] == "DUMMY")
    draw.rect(NSDM, geo.column_left(0) - 0.125, source - 0.125,
              geo.column_left(COLUMNS - 1) + WIDTH + 0.125, gate + MIRROR_L + STRIP + 0.125)

    # source bus under the active columns, tapped to VSS only on the axis
    bus_bottom = geo.mirror_base + row * MIRROR_PITCH
    draw.rect(MET1, first - 0.5, bus_bottom, last + 0.5, source + 0.265)

    # IREF gate, one poly plate over every active column with contacts at both ends
    draw.rect(POLY, first - 1.6, gate, last + 1.6, gate + MIRROR_L)
    for x in (first - 1.3, last + 1.13):
        draw.poly_contact(x, gate + 0.5, x + 0.17, gate + MIRROR_L - 0.5)
        draw.mcons(x, gate + 0.5, x + 0.17, gate + MIRROR_L - 0.5)
        draw.rect(MET1, x - 0.1, gate + 0.4, x + 0.27, gate + MIRROR_L - 0.4)
        draw.vias(x + 0.01, gate + 0.6, x + 0.16, gate + MIRROR_L - 0.6)

    # dummy gates, joined over both dummy columns and tied to the ring
    for side in (-1, 1):
        if side < 0:
            poly_x0 = geo.left + 0.5
            poly_x1 = geo.column_left(DUMMY_COLUMNS - 1) + WIDTH + 0.13
            contact = geo.left + 0.65
            ring_x = geo.left - 0.5
        else:
            poly_x0 = geo.column_left(COLUMNS - DUMMY_COLUMNS) - 0.13
            poly_x1 = geo.right - 0.5
            contact = geo.right - 0.82
            ring_x = geo.right + 0.5
        draw.rect(POLY, poly_x0, gate, poly_x1, gate + MIRROR_L)
        draw.poly_contact(contact, gate + 0.5, contact + 0.17, gate + MIRROR_L - 0.5)
        draw.mcons(contact, gate + 0.5, contact + 0.17, gate + MIRROR_L - 0.5)
        draw.rect(MET1, ring_x, gate + 0.4, contact + 0.17 + 0.1 if side < 0 else contact - 0.1,
                  gate + MIRROR_L - 0.4)
        # dummy sources and drains to the ring
        near = geo.column_left(0 if side < 0 else COLUMNS - DUMMY_COLUMNS)
        far = geo.column_left(DUMMY_COLUMNS - 1 if side < 0 else COLUMNS - 1) + WIDTH
        x0, x1 = (ring_x, far) if side < 0 else (near, ring_x)
        draw.rect(MET1, x0, source + 0.035, x1, source + 0.265)
        draw.rect(MET1, x0, gate + MIRROR_L + 0.035, x1, gate + MIRROR_L + 0.265)


def draw_cascode_device(draw, geo, row, column, unit):
    x0 = geo.column_left(column)
    x1 = x0 + WIDTH
    base = geo.cascode_row(row)
    drain = base + STRIP + CASCODE_L
    top = drain + DRAIN_STRIP + CASCODE_L
    draw.rect(DIFF, x0, base, x1, top + STRIP)
    draw.strip(x0, x1, base + 0.065, base + 0.235, base - 0.3, base + 0.265)
    draw.strip(x0, x1, drain + 0.115, drain + 0.285, drain, drain + DRAIN_STRIP)
    draw.strip(x0, x1, top + 0.065, top + 0.235, top + 0.035, top + 0.6)
    if unit == "DUMMY":
        return

    # gate fingers joined by a poly bar in the gap to the left, one bar track for each row
    bar = x0 - 1.2 - 0.75 * row
    draw.rect(POLY, bar, base + STRIP, x1 + 0.13, drain)
    draw.rect(POLY, bar, drain + DRAIN_STRIP, x1 + 0.13, top)
    draw.rect(POLY, bar, base + STRIP, bar + 0.3, top)
    contact = bar + 0.065
    middle = drain + DRAIN_STRIP / 2
    draw.poly_contact(contact, middle - 0.085, contact + 0.17, middle + 0.085)

    # li stub to the VCN or VCNS line between the cascode rows
    line = geo.gate_line[cascode_gate_net(unit)]
    stub_y0, stub_y1 = sorted((middle, line))
    draw.rect(LI, contact - 0.03, stub_y0 - 0.085, contact + 0.2, stub_y1 + 0.085)
    draw.mcons(contact, line - 0.085, contact + 0.17, line + 0.085)

    # strap vias on both sources
    strap = geo.column_centre(column) + STRAP_DX[row]
    draw.vias(strap - 0.075, base - 0.225, strap + 0.075, base - 0.075)
    draw.vias(strap - 0.075, top + 0.375, strap + 0.075, top + 0.525)

    # drain riser to the output bus
    riser = geo.column_centre(column) + RISER_DX[row]
    draw.vias(riser - 0.075, middle - 0.075, riser + 0.075, middle + 0.075)
    draw.rect(MET2, riser - 0.25, middle - 0.16, riser + 0.25, middle + 0.7)
    draw.vias2(riser - 0.1, middle + 0.35, riser + 0.1, middle + 0.55)
    bus = geo.track(TRACKS.index(drain_net(unit))) + TRACK_WIDTH / 2
    y0, y1 = sorted((middle + 0.45, bus))
    y1 = max(y1, y0 + 0.4)  # at least 0.24 um2 of met3 where the bus lies over the drain
    draw.rect(MET3, riser - 0.2, y0 - 0.19, riser + 0.2, y1 + 0.19)
    draw.vias3(riser - 0.1, bus - 0.1, riser + 0.1, bus + 0.1)


def draw_cascode_row(draw, geo, row, places):
    base = geo.cascode_row(row)
    drain = base + STRIP + CASCODE_L
    top = drain + DRAIN_STRIP + CASCODE_L
    for column in range(COLUMNS):
        draw_cascode_device(draw, geo, row, column, places[(row, column)])
    draw.rect(NSDM, geo.column_left(0) - 0.125, base - 0.125,
              geo.column_left(COLUMNS - 1) + WIDTH + 0.125, top + STRIP + 0.125)

    # dummy fingers joined by a bar near the ring, every terminal on the ring
    for side in (-1, 1):
        if side < 0:
            x0, x1 = geo.left + 0.4, geo.column_left(DUMMY_COLUMNS - 1) + WIDTH + 0.13
            bar = x0
            ring_x = geo.left - 0.5
        else:
            x0, x1 = geo.column_left(COLUMNS - DUMMY_COLUMNS) - 0.13, geo.right - 0.4
            bar = x1 - 0.3
            ring_x = geo.right + 0.5
        draw.rect(POLY, x0, base + STRIP, x1, drain)
        draw.rect(POLY, x0, drain + DRAIN_STRIP, x1, top)
        draw.rect(POLY, bar, base + STRIP, bar + 0.3, top)
        middle = drain + DRAIN_STRIP / 2
        draw.poly_contact(bar + 0.065, middle - 0.085, bar + 0.235, middle + 0.085)
        draw.mcons(bar + 0.065, middle - 0.085, bar + 0.235, middle + 0.085)
        near = geo.column_left(0 if side < 0 else COLUMNS - DUMMY_COLUMNS)
        far = geo.column_left(DUMMY_COLUMNS - 1 if side < 0 else COLUMNS - 1) + WIDTH
        left, right = (ring_x, far) if side < 0 else (near, ring_x)
        draw.rect(MET1, left, base - 0.3, right, base + 0.265)
        draw.rect(MET1, left, drain, right, drain + DRAIN_STRIP)
        draw.rect(MET1, left, top + 0.035, right, top + 0.6)


def draw_buses(draw, geo):
    first = geo.column_left(DUMMY_COLUMNS) - 1.215
    last = geo.column_left(COLUMNS - DUMMY_COLUMNS - 1) + WIDTH + 1.215
    for index, net in enumerate(TRACKS):
        y0 = geo.track(index)
        y1 = y0 + TRACK_WIDTH
        if net == "VSS":
            # shields run on to both side rings and drop to them
            draw.rect(MET4, RING / 2 - 0.4, y0, geo.width - RING / 2 + 0.4, y1)
            for x in (RING / 2, geo.width - RING / 2):
                draw.vias(x - 0.075, y0 + 0.425, x + 0.075, y0 + 0.575)
                draw.rect(MET2, x - 0.3, y0 + 0.2, x + 0.3, y1 - 0.2)
                draw.vias2(x - 0.1, y0 + 0.4, x + 0.1, y0 + 0.6)
                draw.rect(MET3, x - 0.3, y0 + 0.2, x + 0.3, y1 - 0.2)
                draw.vias3(x - 0.1, y0 + 0.4, x + 0.1, y0 + 0.6)
        else:
            draw.rect(MET4, first - 0.6, y0, last + 0.6, y1)
            draw.label(MET4, net, first - 0.1, y0 + TRACK_WIDTH / 2)

    # IREF risers from the gate contacts at both ends of the active columns
    iref = geo.track(TRACKS.index("IREF")) + TRACK_WIDTH / 2
    for x in (first, last):
        bottom = geo.mirror_source(0) + STRIP + 0.4
        draw.rect(MET2, x - 0.25, bottom, x + 0.25, iref + 0.3)
        draw.vias2(x - 0.1, iref - 0.1, x + 0.1, iref + 0.1)
        draw.rect(MET3, x - 0.25, iref - 0.3, x + 0.25, iref + 0.3)
        draw.vias3(x - 0.1, iref - 0.1, x + 0.1, iref + 0.1)


def draw_gate_lines(draw, geo):
    first = geo.column_left(DUMMY_COLUMNS) - 2.2
    last = geo.column_left(COLUMNS - DUMMY_COLUMNS - 1) + WIDTH + 0.5
    for net, y in geo.gate_line.items():
        draw.rect(MET1, first, y - 0.25, last, y + 0.25)
        draw.label(MET1, net, first + 0.3, y, half=0.1)


def draw_axis_taps(draw, geo):
    """Tie both source buses to the bottom ring on the axis alone."""
    x0, x1 = geo.axis - 1.0, geo.axis + 1.0
    draw.rect(MET1, x0, RING / 2, x1, geo.mirror_base + 0.5)
    row1_bus = geo.mirror_base + MIRROR_PITCH
    draw.rect(MET2, x0, 0.1, x1, row1_bus + BUS - 0.2)
    draw.vias(x0 + 0.1, row1_bus + 0.3, x1 - 0.1, row1_bus + BUS - 0.3)
    draw.vias(x0 + 0.1, 0.2, x1 - 0.1, RING - 0.2)
    draw.label(MET1, "VSS", geo.axis, RING / 2, half=0.3)


def build(path, places=None):
    library = gdstk.Library("mirror_array", unit=1e-6, precision=1e-9)
    cell = library.new_cell("mirror_array")
    draw = Drawing(cell)
    geo = Geometry()
    middle = geo.cascode_row(0) + 3.0 + (MIRROR_PITCH - 3.0) / 2
    geo.gate_line = {"VCN": middle - 1.0, "VCNS": middle + 1.0}
    places = places or placement()

    draw_ring(draw, geo)
    for row in (0, 1):
        draw_mirror_row(draw, geo, row, places)
        draw_cascode_row(draw, geo, row, places)
    draw_gate_lines(draw, geo)
    draw_buses(draw, geo)
    draw_axis_taps(draw, geo)

    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    print(f"mirror_array: {geo.width:.1f} um x {geo.height:.1f} um, wrote {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default="build/gds/mirror_array.gds")
    arguments = parser.parse_args()
    build(Path(arguments.output))


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""V-to-I stage layout"""

import argparse
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import (DIFF, LI, MET1, MET2, MET3, MET4, NPC, NSDM, NWELL, POLY, PSDM, Drawing,  # noqa: E402
                  pmos_unit, tap_bar, unit_rows)

POLYRES, RPM, CAPM = (66, 13), (86, 20), (89, 44)

# res_high_po as the kit draws it: contact heads 2.08 um long, slot contacts 0.19 x 2.0 at a 0.71 um pitch
HEAD = 2.08
SLOT = 0.19
SLOT_LENGTH = 2.0
SLOT_PITCH = 0.71

# R_SET: three 2.85 x 125.4 segments between two dummies, at the kit's 0.48 um poly space
RSET_W = 2.85
RSET_L = 125.4
RSET_PITCH = RSET_W + 0.48
RSET_ROWS = ["DUMMY", "S3", "S2", "S1", "DUMMY"]  # bottom to top
RZ_W = 1.41
RZ_L = 20.0

# Pass array: 3 x 23 units inside a ring of dummy units, 0.7 um between columns for the gate contacts
PITCH_X = 2.2
PITCH_Y = 2.9
COLUMNS = 25
ROWS = 5
GATE_GAPS = {"VGP": (6, 17), "VCP": (8, 15), "VR": (11, 12)}  # gap after this column, mirrored about the centre

# Start-up detector: 14 units in two rows of seven
DETECTOR_COLUMNS = 7
DETECTOR_ROWS = 2

STRIP = 0.30
RING = 0.5
CLEAR = 1.1  # ring to the nearest diffusion


def res_strip(draw, origin, length, width, vertical=False, implants=True):
    """A res_high_po strip whose POLYRES runs exactly length from origin. Returns both heads' met1 boxes.

    Strips side by side at the poly space share one RPM and one PSDM, which the caller then draws.
    """
    x, y = origin

    def box(layer, u0, v0, u1, v1):
        if vertical:
            draw.rect(layer, x + v0, y + u0, x + v1, y + u1)
        else:
            draw.rect(layer, x + u0, y + v0, x + u1, y + v1)

    def place(u0, v0, u1, v1):
        return (x + v0, y + u0, x + v1, y + u1) if vertical else (x + u0, y + v0, x + u1, y + v1)

    half = width / 2
    box(POLY, -HEAD, -half, length + HEAD, half)
    box(POLYRES, 0, -half, length, half)
    if implants:
        box(RPM, -HEAD - 0.2, -half - 0.2, length + HEAD + 0.2, half + 0.2)
        box(PSDM, -HEAD - 0.11, -half - 0.11, length + HEAD + 0.11, half + 0.11)
    box(NPC, -HEAD - 0.095, -half - 0.095, length + HEAD + 0.095, half + 0.095)
    slots = int((width - 0.5 - SLOT) / SLOT_PITCH + 1e-6) + 1
    heads = []
    for start, sign in ((0.0, -1), (length, 1)):
        # slot contacts run from the body's edge into the head
        u0, u1 = sorted((start, start + sign * SLOT_LENGTH))
        for k in range(slots):
            v = (k - (slots - 1) / 2) * SLOT_PITCH
            box((66, 44), u0, v - SLOT / 2, u1, v + SLOT / 2)
        u0, u1 = sorted((start - sign * 0.08, start + sign * HEAD))
        box(LI, u0, -half, u1, half)
        u0, u1 = sorted((start + sign * 0.01, start + sign * 1.98))
        draw.mcons(*place(u0, -half + 0.08, u1, half - 0.08))
        u0, u1 = sorted((start - sign * 0.025, start + sign * 2.02))
        head = place(u0, -half + 0.02, u1, half - 0.02)
        draw.rect(MET1, *head)
        heads.append(head)
    return heads


def mos(draw, x, y, w, length, implant, gate=True):
    """One finger with its channel along x: left strip, gate, right strip. Returns the strips' centres."""
    right = x + STRIP + length
    draw.rect(DIFF, x, y, right + STRIP, y + w)
    draw.rect(implant, x - 0.125, y - 0.125, right + STRIP + 0.125, y + w + 0.125)
    for x0 in (x, right):
        draw.licons(x0 + 0.065, y + 0.08, x0 + 0.235, y + w - 0.08)
        draw.rect(LI, x0 + 0.065, y, x0 + 0.235, y + w)
        draw.mcons(x0 + 0.065, y + 0.06, x0 + 0.235, y + w - 0.06)
        draw.rect(MET1, x0 + 0.035, y, x0 + 0.265, y + w)
    if gate:
        draw.rect(POLY, x + STRIP, y - 0.13, right, y + w + 0.13)
    return x + STRIP / 2, right + STRIP / 2


def gate_pad(draw, x, y, metal=(0.36, 0.32), via=True):
    """Poly contact centred at (x, y) with li, and optionally met1 and a via to met2."""
    draw.rect(POLY, x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    draw.poly_contact(x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    if metal:
        draw.mcons(x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        via_pad(draw, x, y, metal, via)


def via_pad(draw, x, y, metal=(0.36, 0.26), via=True):
    draw.rect(MET1, x - metal[0] / 2, y - metal[1] / 2, x + metal[0] / 2, y + metal[1] / 2)
    if via:
        draw.vias(x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        draw.rect(MET2, x - 0.18, y - 0.13, x + 0.18, y + 0.13)


def ring(draw, x0, y0, x1, y1, well):
    """Tap ring of RING-wide bars with the box as its outer edge."""
    tap_bar(draw, x0, y0, x1, y0 + RING, well)
    tap_bar(draw, x0, y1 - RING, x1, y1, well)
    tap_bar(draw, x0, y0 + RING, x0 + RING, y1 - RING, well)
    tap_bar(draw, x1 - RING, y0 + RING, x1, y1 - RING, well)


class Geometry:
    """Every block's origin, from the R_SET ring's lower left corner."""

    def __init__(self):
        # R_SET ring, strips and diode
        self.poly_x0 = RING + 1.0
        self.rset_x0 = self.poly_x0 + HEAD
        self.rset_x1 = self.rset_x0 + RSET_L
        self.strip_y = [RING + 1.0 + RSET_W / 2 + k * RSET_PITCH for k in range(len(RSET_ROWS))]
        self.diode_x = self.rset_x1 + HEAD + 1.5
        self.diode_y = self.strip_y[1] - 1.5
        self.rset_width = self.diode_x + 2 * STRIP + 4.0 + 1.0 + RING
        self.rset_height = self.strip_y[-1] + RSET_W / 2 + 1.0 + RING

        # VR bus, then the Miller capacitor, its resistor and the pass array above it
        self.vr_bus = (self.rset_height + 0.8, self.rset_height + 1.4)
        self.cap = (1.5, 22.5, 41.5, 62.5)
        self.rz_x = 46.5
        self.rz_y = 30.0
        self.array_x = 51.3
        self.array_y = 23.6

        # start-up detector and clamps to the right
        self.nmos_x = 112.0
        self.nmos_y = 24.0
        self.detector_x = 111.5
        self.detector_y = 30.8
        self.clamp_x = 114.0
        self.clamp_y = 37.5
        self.injector_x = 126.0

        # buses and pins along the top
        self.vgp_bus = (64.2, 65.2)
        self.vcp_bus = (62.9, 63.5)
        self.en_track = (61.6, 62.2)
        self.vbn_track = (60.3, 60.9)
        self.enb_pin = (59.0, 59.6)
        self.right = self.rset_width

    def unit(self, column, row):
        return self.array_x + column * PITCH_X, self.array_y + row * PITCH_Y

    def gap(self, column):
        return self.array_x + column * PITCH_X + 1.5 + (PITCH_X - 1.5) / 2

    def detector_gap(self, column):
        return self.detector_x + column * PITCH_X + 1.5 + (PITCH_X - 1.5) / 2


def draw_rset(draw, geo):
    ring(draw, 0, 0, geo.rset_width, geo.rset_height, "p")
    heads = [res_strip(draw, (geo.rset_x0, y), RSET_L, RSET_W, implants=False) for y in geo.strip_y]
    for layer, grow in ((RPM, 0.2), (PSDM, 0.11)):
        draw.rect(layer, geo.poly_x0 - grow, geo.strip_y[0] - RSET_W / 2 - grow,
                  geo.rset_x1 + HEAD + grow, geo.strip_y[-1] + RSET_W / 2 + grow)

    # Dummies are full res_high_po strips with both heads on the ring: the outer segments then see
    # the same implant and poly on both sides, and netgen drops a resistor shorted at both ends.
    for x0, y0, x1, y1 in heads[0]:
        draw.rect(MET1, x0 + 0.05, RING / 2, x1 - 0.05, y0 + 0.5)
    for x0, y0, x1, y1 in heads[len(RSET_ROWS) - 1]:
        draw.rect(MET1, x0 + 0.05, y1 - 0.5, x1 - 0.05, geo.rset_height - RING / 2)

    # series links: S1 and S2 on the right (R1), S2 and S3 on the left (R2)
    s3, s2, s1 = 1, 2, 3
    x0, _, x1, _ = heads[s1][1]
    draw.rect(MET1, x0 + 0.05, geo.strip_y[s2], x1 - 0.05, geo.strip_y[s1])
    x0, _, x1, _ = heads[s2][0]
    draw.rect(MET1, x0 + 0.05, geo.strip_y[s3], x1 - 0.05, geo.strip_y[s2])

    # VR from S1's left head up to the bus on met2
    x0, y0, x1, y1 = heads[s1][0]
    draw.vias(x0 + 0.2, y0 + 0.3, x1 - 0.2, y1 - 0.3)
    draw.rect(MET2, x0 + 0.1, y0 + 0.2, x1 - 0.1, geo.vr_bus[1])

    # diode at RD: drain on the left facing S3's head, gate tied to it below the diffusion
    x, y = geo.diode_x, geo.diode_y
    drain, source = mos(draw, x, y, 6.0, 4.0, NSDM, gate=False)
    draw.rect(POLY, x + STRIP, y - 0.7, x + STRIP + 4.0, y + 6.0 + 0.13)
    draw.poly_contact(x + 0.45, y - 0.535, x + STRIP + 4.0 - 0.15, y - 0.365)
    draw.rect(LI, x + 0.065, y - 0.615, x + STRIP + 4.0 - 0.12, y - 0.285)
    draw.rect(LI, x + 0.065, y - 0.615, x + 0.235, y)
    x0, _, x1, _ = heads[s3][1]
    draw.rect(MET1, x1 - 0.1, geo.strip_y[s3] - 1.0, drain + 0.115, geo.strip_y[s3] + 1.0)
    draw.label(MET1, "RD", drain, y + 3.0, half=0.1)
    draw.rect(MET1, source - 0.115, y + 1.0, geo.rset_width - RING / 2, y + 5.0)
    draw.label(MET1, "VSS", geo.rset_width - RING / 2, geo.rset_height / 2, half=0.2)


def draw_miller(draw, geo):
    """Miller capacitor over its own area, with the nulling resistor between it and the pass array."""
    x0, y0, x1, y1 = geo.cap
    draw.rect(CAPM, x0, y0, x1, y1)
    draw.rect(MET3, x0 - 0.2, y0 - 0.2, x1 + 2.8, y1 + 0.2)
    draw.vias3(x0 + 0.3, y0 + 0.3, x1 - 0.3, y1 - 0.3)
    draw.rect(MET4, x0 + 0.195, y0 + 0.195, x1 - 0.195, y1 - 0.195)

    # top plate (VGP) out over the top edge on met4, down to the VGP bus
    draw.rect(MET4, 30.0, y1 - 0.5, 38.0, geo.vgp_bus[1])
    draw.vias3(30.2, geo.vgp_bus[0] + 0.2, 37.8, geo.vgp_bus[1] - 0.2)

    # nulling resistor, VR head at the bottom and CZ head at the top
    bottom, top = res_strip(draw, (geo.rz_x, geo.rz_y), RZ_L, RZ_W, vertical=True)
    hx0, hy0, hx1, hy1 = bottom
    draw.vias(hx0 + 0.1, hy0 + 0.3, hx1 - 0.1, hy1 - 0.3)
    draw.rect(MET2, hx0, geo.vr_bus[0], hx1, hy1 - 0.2)
    hx0, hy0, hx1, hy1 = top
    draw.vias(hx0 + 0.1, hy0 + 0.3, hx1 - 0.1, hy1 - 0.3)
    draw.rect(MET2, x1 + 0.5, hy0 + 0.2, hx1, hy1 - 0.2)
    draw.vias2(x1 + 0.7, hy0 + 0.3, x1 + 2.5, hy1 - 0.3)


def draw_pass_array(draw, geo):
    strips, gates = unit_rows("stack")
    last = COLUMNS - 1
    left, bottom = geo.unit(0, 0)
    right = geo.unit(last, 0)[0] + 1.5
    top = geo.unit(0, ROWS - 1)[1] + strips[-1][1]
    draw.rect(NWELL, left - CLEAR - RING - 0.2, bottom - CLEAR - RING - 0.2,
              right + CLEAR + RING + 0.2, top + CLEAR + RING + 0.2)
    ring(draw, left - CLEAR - RING, bottom - CLEAR - RING, right + CLEAR + RING, top + CLEAR + RING, "n")

    for row in range(ROWS):
        for column in range(COLUMNS):
            x, y = geo.unit(column, row)
            pmos_unit(draw, x, y, "stack")
            if row in (0, ROWS - 1) or column in (0, last):
                # dummy: every strip on VDD
                draw.rect(MET1, x + 0.04, y + strips[0][0] + 0.035, x + 1.46, y + strips[-1][1] - 0.035)

    # p+ implant in one strip a column, clear of the gate contacts between columns
    for column in range(COLUMNS):
        x = geo.unit(column, 0)[0]
        draw.rect(PSDM, x - 0.125, bottom - 0.125, x + 1.625, top + 0.125)

    for row in range(ROWS):
        y = geo.unit(0, row)[1]
        dummy_row = row in (0, ROWS - 1)
        for y0, y1 in gates:
            if dummy_row:
                draw.rect(POLY, left - 0.6, y + y0, right + 0.6, y + y1)
            else:
                draw.rect(POLY, left - 0.6, y + y0, left + 1.63, y + y1)
                draw.rect(POLY, right - 1.63, y + y0, right + 0.6, y + y1)
                draw.rect(POLY, geo.unit(1, 0)[0] - 0.13, y + y0, geo.unit(last - 1, 0)[0] + 1.63, y + y1)

        # dummy gates to their own source or drain strip through li
        for side in (-1, 1):
            x = left - 0.39 if side < 0 else right + 0.39
            edge = left if side < 0 else right
            for (y0, y1), (s0, s1) in zip(gates, (strips[0], strips[-1])):
                middle = y + (y0 + y1) / 2
                strip = y + (s0 + s1) / 2
                gate_pad(draw, x, middle, metal=None)
                draw.rect(LI, x - 0.115, min(middle, strip - 0.085), x + 0.115, max(middle, strip + 0.085))
                draw.rect(LI, min(x, edge), strip - 0.085, max(x, edge), strip + 0.085)

        # source bar to both sides of the ring
        draw.rect(MET1, left - CLEAR - RING, y + strips[0][0] + 0.035, right + CLEAR + RING,
                  y + strips[0][1] - 0.035)
        if dummy_row:
            continue
        drain = y + (strips[-1][0] + strips[-1][1]) / 2
        draw.rect(MET1, geo.unit(1, 0)[0] + 0.04, drain - 0.115, geo.unit(last - 1, 0)[0] + 1.46, drain + 0.115)
        for net, columns in GATE_GAPS.items():
            for column in columns:
                x = geo.gap(column)
                if net == "VGP":
                    gate_pad(draw, x, y + sum(gates[0]) / 2, metal=(0.36, 0.32))
                elif net == "VCP":
                    gate_pad(draw, x, y + sum(gates[1]) / 2, metal=(0.36, 0.26))
                else:
                    via_pad(draw, x, drain)

    # gate lines up to the buses, VR lines down to its bus
    first = geo.unit(0, 1)[1]
    last_row = geo.unit(0, ROWS - 2)[1]
    for column in GATE_GAPS["VGP"]:
        x = geo.gap(column)
        draw.rect(MET2, x - 0.18, first + sum(gates[0]) / 2 - 0.16, x + 0.18, geo.vgp_bus[1] - 0.1)
        draw.vias2(x - 0.1, geo.vgp_bus[0] + 0.4, x + 0.1, geo.vgp_bus[1] - 0.4)
    for column in GATE_GAPS["VCP"]:
        x = geo.gap(column)
        draw.rect(MET2, x - 0.18, first + sum(gates[1]) / 2 - 0.13, x + 0.18, geo.vcp_bus[1] - 0.05)
        draw.vias2(x - 0.1, geo.vcp_bus[0] + 0.2, x + 0.1, geo.vcp_bus[1] - 0.2)
    for column in GATE_GAPS["VR"]:
        x = geo.gap(column)
        drain = last_row + (strips[-1][0] + strips[-1][1]) / 2
        draw.rect(MET2, x - 0.18, geo.vr_bus[0], x + 0.18, drain + 0.13)

    # probes: VR on a drain bar, NP on the first pass unit's middle strip
    x, y = geo.unit(1, 1)
    draw.label(MET1, "NP", x + 0.75, y + sum(strips[1]) / 2, half=0.1)
    draw.label(MET1, "VR", geo.unit(12, 2)[0] + 0.75, geo.unit(12, 2)[1] + sum(strips[-1]) / 2, half=0.1)
    draw.label(MET1, "VDD", left - CLEAR - RING / 2, (bottom + top) / 2, half=0.2)


def draw_startup(draw, geo):
    strips, gates = unit_rows("stack")

    # pull-down chain SU, SPD1, SPD2, SPD3, VSS under one EN gate plate, the VSS end nearest the tap
    x, y = geo.nmos_x, geo.nmos_y
    length = 20.0
    for k in range(4):
        mos(draw, x, y + k, 0.5, length, NSDM, gate=False)
    draw.rect(NSDM, x - 0.125, y - 0.125, x + 2 * STRIP + length + 0.125, y + 3.625)
    draw.rect(POLY, x + STRIP, y - 0.3, x + STRIP + length, y + 3.8)
    outer = x + STRIP + length + STRIP / 2
    draw.rect(MET1, outer - 0.115, y, outer + 0.115, y + 1.5)
    draw.rect(MET1, outer - 0.115, y + 2.0, outer + 0.115, y + 3.5)
    draw.rect(MET1, x + 0.035, y + 1.0, x + 0.265, y + 2.5)
    tap_bar(draw, x - 1.0, y - 1.5, x + 22.0, y - 1.0, "p")
    draw.rect(MET1, x + 0.035, y - 1.25, x + 0.265, y + 0.5)
    draw.rect(MET1, x + 21.0, geo.rset_height - RING / 2, x + 22.0, y - 1.0)

    # EN contact on a tab of the gate plate, straight up to the EN track
    vgp_x, vcp_x, en_x = (geo.detector_gap(column) for column in (1, 4, 5))
    draw.rect(POLY, en_x - 0.3, y + 3.8, en_x + 0.3, y + 4.4)
    gate_pad(draw, en_x, y + 4.1, metal=(0.36, 0.32))
    draw.rect(MET2, en_x - 0.18, y + 3.95, en_x + 0.18, geo.en_track[1] - 0.05)
    draw.vias2(en_x - 0.1, geo.en_track[0] + 0.2, en_x + 0.1, geo.en_track[1] - 0.2)

    # SU from the top device up to the detector drains and the SU clamp
    su_x = x + STRIP / 2
    draw.rect(MET1, su_x - 0.16, y + 3.0, su_x + 0.16, y + 3.5)
    draw.vias(su_x - 0.075, y + 3.175, su_x + 0.075, y + 3.325)
    draw.rect(MET2, su_x - 0.18, y + 3.1, su_x + 0.18, geo.clamp_y + 0.4)

    # detector units in their own n-well with the clamps
    well_x0, well_y0 = geo.detector_x - CLEAR - RING - 0.2, geo.detector_y - CLEAR - RING - 0.2
    well_x1, well_y1 = geo.right - 2.4, geo.clamp_y + 3.4
    draw.rect(NWELL, well_x0, well_y0, well_x1, well_y1)
    tap_bar(draw, well_x0 + 0.2, well_y0 + 0.2, well_x1 - 0.2, well_y0 + 0.2 + RING, "n")
    tap_bar(draw, well_x0 + 0.2, well_y1 - 0.2 - RING, well_x1 - 0.2, well_y1 - 0.2, "n")
    tap_bar(draw, well_x0 + 0.2, well_y0 + 0.2 + RING, well_x0 + 0.2 + RING, well_y1 - 0.2 - RING, "n")
    span = (DETECTOR_COLUMNS - 1) * PITCH_X + 1.5
    top = geo.detector_y + (DETECTOR_ROWS - 1) * PITCH_Y + strips[-1][1]
    for column in range(DETECTOR_COLUMNS):
        x = geo.detector_x + column * PITCH_X
        draw.rect(PSDM, x - 0.125, geo.detector_y - 0.125, x + 1.625, top + 0.125)
    for row in range(DETECTOR_ROWS):
        y = geo.detector_y + row * PITCH_Y
        for column in range(DETECTOR_COLUMNS):
            pmos_unit(draw, geo.detector_x + column * PITCH_X, y, "stack")
        for y0, y1 in gates:
            draw.rect(POLY, geo.detector_x - 0.13, y + y0, geo.detector_x + span + 0.13, y + y1)
        draw.rect(MET1, well_x0 + 0.2, y + strips[0][0] + 0.035, geo.detector_x + span - 0.04,
                  y + strips[0][1] - 0.035)
        drain = y + sum(strips[-1]) / 2
        draw.rect(MET1, geo.detector_x + 0.04, drain - 0.115,
                  geo.detector_x + span + (1.4 if row else -0.04), drain + 0.115)
        via_pad(draw, su_x, drain)
        gate_pad(draw, vgp_x, y + sum(gates[0]) / 2, metal=(0.36, 0.32))
        gate_pad(draw, vcp_x, y + sum(gates[1]) / 2, metal=(0.36, 0.26))
    for gap, gate, bus in ((vgp_x, gates[0], geo.vgp_bus), (vcp_x, gates[1], geo.vcp_bus)):
        draw.rect(MET2, gap - 0.18, geo.detector_y + sum(gate) / 2 - 0.16, gap + 0.18, bus[1] - 0.05)
        draw.vias2(gap - 0.1, bus[0] + 0.2, gap + 0.1, bus[1] - 0.2)

    # VDD from the pass array's ring
    ring_x = geo.array_x + (COLUMNS - 1) * PITCH_X + 1.5 + CLEAR + RING / 2
    draw.rect(MET1, ring_x, geo.detector_y - 0.5, well_x0 + 0.2 + RING / 2, geo.detector_y + 0.5)
    draw.label(MET1, "SU", geo.detector_x + 3 * PITCH_X + 0.75, geo.detector_y + sum(strips[-1]) / 2, half=0.1)

    # clamps and injector, gates below their diffusion on the EN line or SU
    y = geo.clamp_y
    source, drain = mos(draw, su_x - 0.6, y, 0.42, 0.15, PSDM)
    off_gate = su_x - 0.6 + STRIP + 0.075
    draw.rect(POLY, off_gate - 0.075, y - 0.35, off_gate + 0.075, y)
    gate_pad(draw, off_gate, y - 0.35, metal=(0.32, 0.32), via=False)
    draw.rect(MET1, drain - 0.16, y, drain + 0.16, y + 0.42)
    draw.vias(drain - 0.075, y + 0.135, drain + 0.075, y + 0.285)
    draw.rect(MET1, source - 0.115, y, source + 0.115, well_y1 - 0.4)

    source, drain = mos(draw, geo.clamp_x, y, 2.0, 0.15, PSDM)
    clamp_gate = geo.clamp_x + STRIP + 0.075
    draw.rect(POLY, clamp_gate - 0.075, y - 0.35, clamp_gate + 0.075, y)
    gate_pad(draw, clamp_gate, y - 0.35, metal=(0.32, 0.32), via=False)
    draw.rect(MET1, source - 0.115, y, source + 0.115, well_y1 - 0.4)
    draw.rect(MET1, drain - 0.115, y + 0.84, vgp_x + 0.18, y + 1.16)
    via_pad(draw, vgp_x, y + 1.0, metal=(0.36, 0.32))
    draw.rect(MET1, off_gate - 0.16, y - 0.51, en_x + 0.18, y - 0.19)
    via_pad(draw, en_x, y - 0.35, metal=(0.36, 0.32))

    source, drain = mos(draw, geo.injector_x, y, 1.0, 2.0, PSDM)
    injector_gate = geo.injector_x + STRIP + 1.0
    draw.rect(POLY, geo.injector_x + STRIP, y - 0.35, geo.injector_x + STRIP + 2.0, y)
    gate_pad(draw, injector_gate, y - 0.35, metal=(0.32, 0.32), via=False)
    row_drain = geo.detector_y + PITCH_Y + sum(strips[-1]) / 2
    draw.rect(MET1, injector_gate - 0.16, row_drain - 0.115, injector_gate + 0.16, y - 0.35)
    draw.rect(MET1, source - 0.115, y, source + 0.115, well_y1 - 0.4)
    draw.rect(MET1, drain - 0.16, y, drain + 0.16, y + 1.0)
    draw.vias(drain - 0.075, y + 0.425, drain + 0.075, y + 0.575)
    draw.rect(MET2, drain - 0.18, y + 0.3, drain + 0.18, geo.vbn_track[1] - 0.05)
    draw.vias2(drain - 0.1, geo.vbn_track[0] + 0.2, drain + 0.1, geo.vbn_track[1] - 0.2)
    return en_x, drain


def draw_buses(draw, geo, en_x, vbn_x):
    right = geo.right - 0.5
    draw.rect(MET2, 1.8, geo.vr_bus[0], geo.gap(GATE_GAPS["VR"][1]) + 0.18, geo.vr_bus[1])
    draw.rect(MET3, 29.8, geo.vgp_bus[0], right, geo.vgp_bus[1])
    draw.rect(MET3, geo.gap(GATE_GAPS["VCP"][0]) - 0.3, geo.vcp_bus[0], right, geo.vcp_bus[1])
    draw.rect(MET3, en_x - 0.3, geo.en_track[0], right, geo.en_track[1])
    draw.rect(MET3, vbn_x - 0.3, geo.vbn_track[0], right, geo.vbn_track[1])
    draw.rect(MET3, right - 3.0, geo.enb_pin[0], right, geo.enb_pin[1])
    for net, (y0, y1) in (("VGP", geo.vgp_bus), ("VCP", geo.vcp_bus), ("EN", geo.en_track),
                          ("VBN", geo.vbn_track), ("ENB", geo.enb_pin)):
        draw.label(MET3, net, right - 0.4, (y0 + y1) / 2)


def build(path):
    library = gdstk.Library("vi_stage", unit=1e-6, precision=1e-9)
    cell = library.new_cell("vi_stage")
    draw = Drawing(cell)
    geo = Geometry()

    draw_rset(draw, geo)
    draw_miller(draw, geo)
    draw_pass_array(draw, geo)
    en_x, vbn_x = draw_startup(draw, geo)
    draw_buses(draw, geo, en_x, vbn_x)

    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"vi_stage: {x1 - x0:.1f} um x {y1 - y0:.1f} um, wrote {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default="build/gds/vi_stage.gds")
    arguments = parser.parse_args()
    build(Path(arguments.output))


if __name__ == "__main__":
    main()

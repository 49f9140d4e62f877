#!/usr/bin/env python3
"""Trim DAC layout"""

import argparse
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import (DIFF, LI, MET1, MET2, MET3, NPC, NSDM, NWELL, POLY, TAP, UNIT_W,  # noqa: E402
                  Drawing, pmos_unit, tap_bar)

# Unit plan, top row first: B base, 0 to 4 the bits, . a dummy in a unit's place.
# Every bit and 46 base units pair up point-symmetrically about bit 0. The seven dummies sum
# to zero on both axes, so the seven base units facing them do too.
PLAN = """
. 3 B 4 B 4 B B B B B B 4
B B 1 2 B B B 3 B 3 2 B .
. B 4 B 4 B 4 B B 4 B 4 B
B B 3 B B B 0 B B B 3 B .
. 4 B 4 B B 4 B 4 B 4 B B
B B 2 3 B 3 B B B 2 1 B .
4 B B B B B . 4 B 4 B 3 B
"""

NETS = {"B": "IREF", "0": "D0", "1": "D1", "2": "D2", "3": "D3", "4": "D4"}
UNITS = {"B": 53, "0": 1, "1": 2, "2": 4, "3": 8, "4": 16}
ACTIVE_ROWS, ACTIVE_COLUMNS = 7, 13
ROWS, COLUMNS = ACTIVE_ROWS + 2, ACTIVE_COLUMNS + 2
FIRST_BASE = (4, 8)  # its middle node is NBASE, which the function testbench probes

# Array pitch: 1.2 um between units holds a drain jump, or the two gate contacts at a row end
PITCH_X = 2.7
PITCH_Y = 3.45
GAP = PITCH_X - UNIT_W
RING = 0.8
HEIGHT = 2.4  # unit stack, source strip at the bottom

# Strip and gate centres in a unit, from the bottom of its diffusion
SOURCE, MIDDLE, DRAIN = 0.15, 1.45, 2.25
MAIN_GATE, CASCODE_GATE = (0.3, 1.3), (1.6, 2.1)

# n-tap strip and supply rail in the channel above each row
TAP_STRIP = (2.7, 3.15)
RAIL_BOTTOM = 2.62

# Drain tracks over each row on met2, IREF nearest the drains
TRACKS = (2.28, 1.86, 1.44, 1.02, 0.6)
TRACK_ORDER = ["IREF", "D4", "D3", "D2", "D1", "D0"]
JUMP = (1.6, 1.92)

# Gate contacts beside the first and last active column: main gate far, cascode near
FAR, NEAR = (0.59, 0.76), (0.25, 0.42)

# Drain trunks on met3 right of the array
TRUNK_ORDER = ["IREF", "D0", "D1", "D2", "D3", "D4"]
TRUNK_PITCH = 0.8

# Steering switches: width per bit, both of a bit on one diffusion with the bit's node between them
SWITCH_W = [1.25, 2.5, 5.0, 10.0, 20.0]
SWITCH_L = 0.15
STRIP = 0.30
PAIR_PITCH = 2.0
DIODE_W, DIODE_L = 10.0, 10.0
CLAMP_W = 1.0


class PlanError(Exception):
    pass


def parse_plan(text):
    """Return {(row, column): symbol} over the active slots, row 1 at the bottom."""
    lines = [line.split() for line in text.strip().splitlines()]
    if len(lines) != ACTIVE_ROWS or any(len(line) != ACTIVE_COLUMNS for line in lines):
        raise PlanError(f"a plan has {ACTIVE_ROWS} rows of {ACTIVE_COLUMNS} slots")
    plan = {}
    for index, line in enumerate(lines):
        for column, symbol in enumerate(line, 1):
            if symbol not in NETS and symbol != ".":
                raise PlanError(f"unknown slot {symbol!r}")
            plan[(ACTIVE_ROWS - index, column)] = symbol
    for symbol, count in UNITS.items():
        found = sum(1 for value in plan.values() if value == symbol)
        if found != count:
            raise PlanError(f"the plan has {found} units of {NETS[symbol]}, not {count}")
    return plan


def places(plan):
    """Every slot of the array: a net for an active unit, None for a dummy."""
    grid = {}
    for row in range(ROWS):
        for column in range(COLUMNS):
            symbol = plan.get((row, column), ".")
            grid[(row, column)] = NETS.get(symbol)
    return grid


def unit_x(column):
    return RING + GAP + column * PITCH_X


def unit_y(row):
    return RING + 0.3 + row * PITCH_Y


class Geometry:
    def __init__(self):
        self.width = unit_x(COLUMNS - 1) + UNIT_W + GAP + RING
        self.ring_top = unit_y(ROWS - 1) + HEIGHT + 0.3
        self.height = self.ring_top + RING
        self.left_edge = unit_x(1)  # active diffusion edges beside the gate contacts
        self.right_edge = unit_x(ACTIVE_COLUMNS) + UNIT_W

    def trunk_x(self, net):
        return self.width + 1.2 + TRUNK_ORDER.index(net) * TRUNK_PITCH


# Dummy ties: every strip and both gates of a dummy on li, joined to VDD

def tie_comb(draw, centre, y, x0, x1):
    """li comb at centre, over poly contacts on both gates, with li bars on the strips from x0 to x1."""
    for strip in (SOURCE, MIDDLE, DRAIN):
        draw.rect(LI, x0, y + strip - 0.085, x1, y + strip + 0.085)
    draw.rect(LI, centre - 0.115, y + 0.065, centre + 0.115, y + HEIGHT - 0.065)
    for bottom, top in (MAIN_GATE, CASCODE_GATE):
        middle = y + (bottom + top) / 2
        draw.poly_contact(centre - 0.085, middle - 0.085, centre + 0.085, middle + 0.085)


def tie_dummy(draw, x, y, side, ring=None):
    """A comb in the gap to one side of a lone dummy, its strips run on to the ring's li at x = ring."""
    if side == "left":
        centre = x - 0.365
        for bottom, top in (MAIN_GATE, CASCODE_GATE):
            draw.rect(POLY, x - 0.5, y + bottom, x, y + top)
        tie_comb(draw, centre, y, centre - 0.115 if ring is None else ring, x)
    else:
        centre = x + UNIT_W + 0.365
        for bottom, top in (MAIN_GATE, CASCODE_GATE):
            draw.rect(POLY, x + UNIT_W, y + bottom, x + UNIT_W + 0.5, y + top)
        tie_comb(draw, centre, y, x + UNIT_W, centre + 0.115 if ring is None else ring)


def draw_units(draw, geo, grid):
    for (row, column), net in grid.items():
        pmos_unit(draw, unit_x(column), unit_y(row), "stack")

    # join each dummy row with one poly, a comb in every inner gap
    for row in (0, ROWS - 1):
        y = unit_y(row)
        for bottom, top in (MAIN_GATE, CASCODE_GATE):
            draw.rect(POLY, unit_x(1) - 0.13, y + bottom, unit_x(ACTIVE_COLUMNS) + UNIT_W + 0.13, y + top)
        for column in range(1, ACTIVE_COLUMNS):
            x = unit_x(column) + UNIT_W
            tie_comb(draw, x + GAP / 2, y, x, x + GAP)

    # tie the ring columns to the ring
    for row in range(ROWS):
        tie_dummy(draw, unit_x(0), unit_y(row), "left", ring=RING)
        tie_dummy(draw, unit_x(COLUMNS - 1), unit_y(row), "right", ring=geo.width - RING)

    # tie dummies in the active rows into the gap away from the gate contacts
    for row in range(1, ROWS - 1):
        for column in range(1, COLUMNS - 1):
            if grid[(row, column)] is not None:
                continue
            side, beside = ("left", column - 1) if column == ACTIVE_COLUMNS else ("right", column + 1)
            if grid[(row, beside)] is None and 1 <= beside <= ACTIVE_COLUMNS:
                raise PlanError(f"dummies side by side in row {row} would share one gap")
            tie_dummy(draw, unit_x(column), unit_y(row), side)


def draw_gates(draw, geo, grid):
    """Join each run of active units with poly and contact it at the array's sides."""
    for row in range(1, ROWS - 1):
        y = unit_y(row)
        active = [column for column in range(1, COLUMNS - 1) if grid[(row, column)] is not None]
        runs = []
        for column in active:
            if runs and runs[-1][-1] == column - 1:
                runs[-1].append(column)
            else:
                runs.append([column])
        for run in runs:
            first, last = run[0], run[-1]
            if first != 1 and last != ACTIVE_COLUMNS:
                raise PlanError(f"a run of units in row {row} reaches neither side of the array")
            for bottom, top in (MAIN_GATE, CASCODE_GATE):
                draw.rect(POLY, unit_x(first) - 0.13, y + bottom, unit_x(last) + UNIT_W + 0.13, y + top)
            for side, edge in (("left", geo.left_edge), ("right", geo.right_edge)):
                if (side == "left" and first != 1) or (side == "right" and last != ACTIVE_COLUMNS):
                    continue
                sign = -1 if side == "left" else 1
                for (bottom, top), (near, far) in ((MAIN_GATE, FAR), (CASCODE_GATE, NEAR)):
                    draw.rect(POLY, edge, y + bottom, edge + sign * (far + 0.05), y + top)
                    middle = y + (bottom + top) / 2
                    x0, x1 = sorted((edge + sign * near, edge + sign * far))
                    draw.licons(x0, middle - 0.085, x1, middle + 0.085)
                    draw.rect(NPC, x0 - 0.1, middle - 0.185, x1 + 0.1, middle + 0.185)


def draw_gate_lines(draw, geo):
    """li lines over the gate contacts, up to met2 (VGP) and met3 (VCP) in the top dummy row."""
    bottom = unit_y(1) + 0.635
    top_row = unit_y(ROWS - 1)
    lines = {"VGP": [], "VCP": []}
    for edge, sign in ((geo.left_edge, -1), (geo.right_edge, 1)):
        for net, (near, far) in (("VGP", FAR), ("VCP", NEAR)):
            x0, x1 = sorted((edge + sign * near, edge + sign * far))
            draw.rect(LI, x0, bottom, x1, top_row + 1.76)
            lines[net].append((x0 + x1) / 2)

    route_top = geo.height + 0.4
    for net, pad_y in (("VGP", 1.6), ("VCP", 0.7)):
        for x in lines[net]:
            y = top_row + pad_y
            draw.mcons(x - 0.085, y - 0.085, x + 0.085, y + 0.085)
            draw.rect(MET1, x - 0.145, y - 0.16, x + 0.145, y + 0.16)
            draw.vias(x - 0.075, y - 0.075, x + 0.075, y + 0.075)
            if net == "VGP":
                draw.rect(MET2, x - 0.15, y - 0.16, x + 0.15, route_top + 0.3)
            else:
                draw.rect(MET2, x - 0.185, y - 0.2, x + 0.185, y + 0.2)
                draw.vias2(x - 0.1, y - 0.1, x + 0.1, y + 0.1)
                draw.rect(MET3, x - 0.185, y - 0.2, x + 0.185, route_top + 1.2)

    left, right = lines["VGP"]
    draw.rect(MET2, left - 0.15, route_top, right + 0.15, route_top + 0.3)
    draw.label(MET2, "VGP", (left + right) / 2, route_top + 0.15, half=0.1)
    left, right = lines["VCP"]
    draw.rect(MET3, left - 0.185, route_top + 0.8, right + 0.185, route_top + 1.2)
    draw.label(MET3, "VCP", (left + right) / 2, route_top + 1.0, half=0.1)


def draw_supply(draw, geo):
    """n-tap ring, an n-tap strip in every channel, and the VDD rails over them."""
    width, top = geo.width, geo.ring_top
    for box in ((0, 0, width, RING), (0, top, width, geo.height),
                (0, RING, RING, top), (width - RING, RING, width, top)):
        tap_bar(draw, *box, well="n")
    draw.rect(NWELL, -0.3, -0.3, width + 0.3, geo.height + 0.3)

    # the ring's metal reaches the bottom row's sources and the top row's drains
    draw.rect(MET1, 0, 0, width, unit_y(0) + SOURCE + 0.115)
    draw.rect(MET1, 0, unit_y(ROWS - 1) + DRAIN - 0.115, width, geo.height)

    for row in range(ROWS - 1):
        y = unit_y(row)
        y0, y1 = y + TAP_STRIP[0], y + TAP_STRIP[1]
        draw.rect(TAP, RING, y0, width - RING, y1)
        draw.rect(NSDM, RING, y0 - 0.125, width - RING, y1 + 0.125)
        middle = (y0 + y1) / 2
        # li only under the columns, so the gate lines in the gaps pass over the strip
        for column in range(COLUMNS):
            x = unit_x(column)
            draw.rect(LI, x, middle - 0.085, x + UNIT_W, middle + 0.085)
            draw.licons(x + 0.12, middle - 0.085, x + UNIT_W - 0.12, middle + 0.085)
            draw.mcons(x + 0.12, middle - 0.085, x + UNIT_W - 0.12, middle + 0.085)
        draw.rect(MET1, 0, y + RAIL_BOTTOM, width, unit_y(row + 1) + SOURCE + 0.115)
    draw.label(MET1, "VDD", width / 2, RING / 2, half=0.2)


def draw_drains(draw, geo, grid):
    """A jump in the gap right of each unit, down to its net's track, and the tracks to the trunks."""
    reach = {}
    for row in range(1, ROWS - 1):
        y = unit_y(row)
        nets = sorted({net for (r, _), net in grid.items() if r == row and net}, key=TRACK_ORDER.index)
        if len(nets) > len(TRACKS):
            raise PlanError(f"row {row} holds {len(nets)} nets, more than {len(TRACKS)} tracks")
        track = {net: y + TRACKS[index] for index, net in enumerate(nets)}
        for net in nets:
            columns = [c for (r, c), value in grid.items() if r == row and value == net]
            ty = track[net]
            for column in columns:
                x = unit_x(column)
                draw.rect(MET1, x + UNIT_W - 0.1, y + DRAIN - 0.115, x + JUMP[1], y + DRAIN + 0.115)
                draw.rect(MET1, x + JUMP[0], ty - 0.16, x + JUMP[1], y + DRAIN + 0.16)
                draw.vias(x + 1.685, ty - 0.075, x + 1.835, ty + 0.075)
            trunk = geo.trunk_x(net)
            draw.rect(MET2, unit_x(min(columns)) + JUMP[0], ty - 0.14, trunk + 0.2, ty + 0.14)
            draw.vias2(trunk - 0.1, ty - 0.1, trunk + 0.1, ty + 0.1)
            reach[net] = max(reach.get(net, ty), ty)
    return reach


def nmos_strip(draw, x0, x1, middle):
    """Contacts on an n+ strip, with met1 tall enough for a via."""
    draw.licons(x0 + 0.1, middle - 0.085, x1 - 0.1, middle + 0.085)
    draw.rect(LI, x0, middle - 0.085, x1, middle + 0.085)
    draw.mcons(x0 + 0.1, middle - 0.085, x1 - 0.1, middle + 0.085)
    draw.rect(MET1, x0 + 0.04, middle - 0.13, x1 - 0.04, middle + 0.13)


def gate_pad(draw, x_edge, side, bottom, top, net):
    """Poly pad and contact beyond one end of a short gate, with a labelled met1 pad."""
    sign = -1 if side == "left" else 1
    middle = (bottom + top) / 2
    near, far = x_edge + sign * 0.30, x_edge + sign * 0.57
    x0, x1 = sorted((near, far))
    draw.rect(POLY, x_edge, bottom, far, top)
    draw.rect(POLY, x0, middle - 0.165, x1, middle + 0.165)
    draw.poly_contact(x0 + 0.05, middle - 0.085, x1 - 0.05, middle + 0.085)
    draw.mcons(x0 + 0.05, middle - 0.085, x1 - 0.05, middle + 0.085)
    draw.rect(MET1, x0 - 0.02, middle - 0.165, x1 + 0.02, middle + 0.165)
    draw.label(MET1, net, (x0 + x1) / 2, middle, half=0.1)


def draw_switches(draw, geo):
    """Steering pairs, the dump diode and the clamp, in a p-tap ring below the array."""
    ring_top = -1.5
    inner_top = ring_top - RING
    right = geo.width - 1.2
    pair_y = [inner_top - 0.6 - 1.2 - bit * PAIR_PITCH for bit in range(len(SWITCH_W))]
    clamp_y = pair_y[-1] - 1.55
    ring_bottom = clamp_y - 0.6
    outer_right = geo.trunk_x(TRUNK_ORDER[-1]) + 1.2
    for box in ((0, ring_bottom - RING, outer_right, ring_bottom), (0, inner_top, outer_right, ring_top),
                (0, ring_bottom, RING, inner_top), (outer_right - RING, ring_bottom, outer_right, inner_top)):
        tap_bar(draw, *box, well="p")
    draw.label(MET1, "VSS", outer_right / 2, ring_bottom - RING / 2, half=0.2)
    dump_bus = right - SWITCH_W[-1] - 1.3
    lowest = {}

    # pairs: IREF strip, B gate, the bit's node, BB gate, DUMP strip
    for bit, width in enumerate(SWITCH_W):
        y = pair_y[bit]
        x0 = right - width
        height = 3 * STRIP + 2 * SWITCH_L
        draw.rect(DIFF, x0, y, right, y + height)
        draw.rect(NSDM, x0 - 0.125, y - 0.125, right + 0.125, y + height + 0.125)
        strips = [y + STRIP / 2, y + 1.5 * STRIP + SWITCH_L, y + 2.5 * STRIP + 2 * SWITCH_L]
        for middle in strips:
            nmos_strip(draw, x0, right, middle)
        gate_b = (y + STRIP, y + STRIP + SWITCH_L)
        gate_bb = (y + 2 * STRIP + SWITCH_L, y + 2 * STRIP + 2 * SWITCH_L)
        draw.rect(POLY, x0 - 0.13, gate_b[0], right + 0.13, gate_b[1])
        draw.rect(POLY, x0 - 0.13, gate_bb[0], right + 0.13, gate_bb[1])
        gate_pad(draw, x0, "left", *gate_b, f"B{bit}")
        gate_pad(draw, right, "right", *gate_bb, f"BB{bit}")

        # IREF and the bit's node right to their trunks, DUMP left to its bus
        for middle, net in ((strips[0], "IREF"), (strips[1], f"D{bit}")):
            via_x = right - 0.3
            draw.vias(via_x - 0.075, middle - 0.075, via_x + 0.075, middle + 0.075)
            trunk = geo.trunk_x(net)
            draw.rect(MET2, via_x - 0.16, middle - 0.14, trunk + 0.2, middle + 0.14)
            draw.vias2(trunk - 0.1, middle - 0.1, trunk + 0.1, middle + 0.1)
            lowest[net] = min(lowest.get(net, middle), middle)
        via_x = x0 + 0.3
        draw.vias(via_x - 0.075, strips[2] - 0.075, via_x + 0.075, strips[2] + 0.075)
        draw.rect(MET2, dump_bus - 0.15, strips[2] - 0.14, via_x + 0.16, strips[2] + 0.14)

    # clamp: VSS strip, ENB gate, IREF strip
    x0 = right - CLAMP_W
    height = 2 * STRIP + SWITCH_L
    draw.rect(DIFF, x0, clamp_y, right, clamp_y + height)
    draw.rect(NSDM, x0 - 0.125, clamp_y - 0.125, right + 0.125, clamp_y + height + 0.125)
    source, drain = clamp_y + STRIP / 2, clamp_y + 1.5 * STRIP + SWITCH_L
    nmos_strip(draw, x0, right, source)
    nmos_strip(draw, x0, right, drain)
    draw.rect(MET1, x0 + 0.04, ring_bottom - 0.2, right - 0.04, source)
    gate = (clamp_y + STRIP, clamp_y + STRIP + SWITCH_L)
    draw.rect(POLY, x0 - 0.13, gate[0], right + 0.13, gate[1])
    gate_pad(draw, x0, "left", *gate, "ENB")
    via_x = right - 0.3
    draw.vias(via_x - 0.075, drain - 0.075, via_x + 0.075, drain + 0.075)
    trunk = geo.trunk_x("IREF")
    draw.rect(MET2, via_x - 0.16, drain - 0.14, trunk + 0.2, drain + 0.14)
    draw.vias2(trunk - 0.1, drain - 0.1, trunk + 0.1, drain + 0.1)
    lowest["IREF"] = drain

    # dump diode, gate tied to its drain at the top
    xd, yd = RING + 1.5, ring_bottom + 0.6
    top = yd + 2 * STRIP + DIODE_L
    draw.rect(DIFF, xd, yd, xd + DIODE_W, top)
    draw.rect(NSDM, xd - 0.125, yd - 0.125, xd + DIODE_W + 0.125, top + 0.125)
    nmos_strip(draw, xd, xd + DIODE_W, yd + STRIP / 2)
    nmos_strip(draw, xd, xd + DIODE_W, top - STRIP / 2)
    draw.rect(MET1, xd + 0.04, ring_bottom - 0.2, xd + DIODE_W - 0.04, yd + STRIP / 2)
    draw.rect(POLY, xd - 0.6, yd + STRIP, xd + DIODE_W + 0.13, top - STRIP)
    contact = top - STRIP - 0.4
    draw.poly_contact(xd - 0.52, contact - 0.085, xd - 0.35, contact + 0.085)
    draw.rect(LI, xd - 0.55, contact - 0.165, xd - 0.32, top - STRIP / 2 + 0.085)
    draw.rect(LI, xd - 0.55, top - STRIP / 2 - 0.085, xd, top - STRIP / 2 + 0.085)
    drain_y = top - STRIP / 2
    via_x = xd + DIODE_W - 0.3
    draw.vias(via_x - 0.075, drain_y - 0.075, via_x + 0.075, drain_y + 0.075)
    draw.rect(MET2, via_x - 0.16, drain_y - 0.14, dump_bus + 0.15, drain_y + 0.14)
    dump_top = pair_y[0] + 2.5 * STRIP + 2 * SWITCH_L + 0.14
    draw.rect(MET2, dump_bus - 0.15, min(drain_y - 0.14, pair_y[-1]), dump_bus + 0.15, dump_top)
    draw.label(MET2, "DUMP", dump_bus, (drain_y + dump_top) / 2, half=0.1)
    return lowest


def draw_trunks(draw, geo, reach, lowest):
    for net in TRUNK_ORDER:
        x = geo.trunk_x(net)
        y0, y1 = lowest[net] - 0.2, reach[net] + 0.2
        draw.rect(MET3, x - 0.2, y0, x + 0.2, y1)
        draw.label(MET3, net, x, y0 + 0.4, half=0.1)


def build(path, plan_text=None):
    plan = parse_plan(plan_text or PLAN)
    grid = places(plan)
    library = gdstk.Library("trim_dac", unit=1e-6, precision=1e-9)
    cell = library.new_cell("trim_dac")
    draw = Drawing(cell)
    geo = Geometry()

    draw_supply(draw, geo)
    draw_units(draw, geo, grid)
    draw_gates(draw, geo, grid)
    draw_gate_lines(draw, geo)
    reach = draw_drains(draw, geo, grid)
    lowest = draw_switches(draw, geo)
    draw_trunks(draw, geo, reach, lowest)

    # NBASE on the middle strip of one base unit
    row, column = FIRST_BASE
    if grid[(row, column)] != "IREF":
        raise PlanError("the NBASE slot holds no base unit")
    draw.label(MET1, "NBASE", unit_x(column) + UNIT_W / 2, unit_y(row) + MIDDLE, half=0.1)

    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"trim_dac: {x1 - x0:.1f} um x {y1 - y0:.1f} um, wrote {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default="build/gds/trim_dac.gds")
    arguments = parser.parse_args()
    build(Path(arguments.output))


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Folded-cascode OTA layout"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import (END_GAP, LI, MET1, MET2, NSDM, NWELL, RISER_PITCH, SLOT, SPLIT, STUB_OFFSET, TAP_WIDTH,  # noqa: E402
                  UNIT_STRIP, UNIT_W, Channels, Drawing, UnitRow, gate_pad, met1_to_met2, net_label, plain_device, plain_row,
                  riser, tap_bar)

SLOTS = 25
X0 = 6.0  # left edge of slot 0, room for the frame tap and four risers
GAP = 0.8  # between plain devices
PAIR_W, PAIR_L = 10.0, 2.0


def abba(count):
    return [("ABBA" * (count // 4 + 1))[i] for i in range(count)]


def swapped(pattern):
    return ["B" if side == "A" else "A" for side in pattern]


def pmos_rows(draw, lay, y_base):
    """The n-well with the fold cascodes, the stacks, the fold sources and their taps, from y_base upward"""
    rows = {}
    right_edge = X0 + (SLOTS - 1) * SLOT + UNIT_W

    # place the fold cascodes over F1 and F2
    lay.channel("C", y_base, ["F2", "F1"])
    pattern = abba(14)
    y = lay.y("C", "F1") + 0.6
    slots = ["dummy"] * 4 + [("contact", [(0, "VCP", 0.0)])] + [("unit", ("VCP",))] * 14 \
        + [("contact", [(0, "VCP", 0.0)])] + ["dummy"] * 5
    rows["cascode"] = cascode = UnitRow(draw, X0, y, "cascode", False, slots)
    top = y + cascode.height

    # place the bias copies and the fold bias diode
    lay.channel("B", top + 0.6, ["O1", "OUT", "VCP", "VGP", "VBP", "VBN"])
    y = lay.y("B", "VBN") + 0.6
    slots = ["dummy", ("contact", [(0, "VGP", 0.0)])] + [("unit", ("VGP", "VCP"))] * 14 \
        + [("unit", ("VBP", "VCP"))] * 7 + [("contact", [(0, "VBP", -SPLIT), (1, "VCP", SPLIT)]), "dummy"]
    rows["stack"] = stacks = UnitRow(draw, X0, y, "stack", True, slots)
    tap1 = y + stacks.height + 0.4

    # place the fold sources about their channel
    y = tap1 + TAP_WIDTH + 0.4
    slots = ["dummy", ("contact", [(0, "VBP", 0.0)])] + [("unit", ("VBP",))] * 21 \
        + [("contact", [(0, "VBP", 0.0)]), "dummy"]
    rows["lower"] = lower = UnitRow(draw, X0, y, "main", False, slots)
    lay.channel("A", y + lower.height + 0.6, ["F2", "VBP", "F1"])
    y = lay.y("A", "F1") + 0.6
    rows["upper"] = upper = UnitRow(draw, X0, y, "main", True, slots)
    tap0 = y + upper.height + 0.4

    # draw the tap bars, the tap frame and the n-well
    frame_bottom = y_base - 0.1
    tap_bar(draw, X0 - END_GAP, tap1, right_edge + END_GAP, tap1 + TAP_WIDTH)
    tap_bar(draw, X0 - END_GAP, tap0, right_edge + END_GAP, tap0 + TAP_WIDTH)
    left = X0 - END_GAP - TAP_WIDTH
    right = right_edge + END_GAP + TAP_WIDTH
    tap_bar(draw, left, frame_bottom, X0 - END_GAP, tap0 + TAP_WIDTH)
    tap_bar(draw, right_edge + END_GAP, frame_bottom, right, tap0 + TAP_WIDTH)
    draw.rect(NWELL, left - 0.3, frame_bottom - 0.3, right + 0.3, tap0 + TAP_WIDTH + 0.3)

    # wire the fold cascodes
    for unit, side in enumerate(pattern):
        index = 5 + unit
        lay.down(cascode, index, "source", "C", "F1" if side == "A" else "F2")
        lay.up(cascode, index, "drain", "B", "O1" if side == "A" else "OUT")
    lay.contacts(cascode, "B")

    # wire the stacks
    for index in range(2, 23):
        lay.down(stacks, index, "drain", "B", "VBN" if index < 16 else "VBP")
        source_to_tap(draw, stacks, index, tap1)
    lay.contacts(stacks, "B")
    net_label(draw, MET1, "NB1", stacks.centre(2), stacks.strip_middle("middle"))
    net_label(draw, MET1, "NP1", stacks.centre(16), stacks.strip_middle("middle"))

    # wire the fold sources, F1 and F2 in ABBA groups and swapped between the rows
    for unit, (low, high) in enumerate(zip(abba(21), swapped(abba(21)))):
        index = 2 + unit
        lay.up(lower, index, "drain", "A", "F1" if low == "A" else "F2")
        lay.down(upper, index, "drain", "A", "F1" if high == "A" else "F2")
        source_to_tap(draw, lower, index, tap1 + TAP_WIDTH)
        source_to_tap(draw, upper, index, tap0)
    lay.contacts(lower, "A")
    lay.contacts(upper, "A")

    draw.label(MET1, "VDD", (left + right) / 2, tap0 + TAP_WIDTH / 2, half=0.15)
    return rows, left, right, frame_bottom - 0.3, tap0 + TAP_WIDTH + 0.3


def source_to_tap(draw, row, index, tap_edge):
    """Met1 over the whole source strip out to the tap bar's edge"""
    x = row.x(index)
    middle = row.strip_middle("source")
    inside = tap_edge + (0.1 if tap_edge > middle else -0.1)
    draw.rect(MET1, x + 0.04, min(middle, inside), x + UNIT_W - 0.04, max(middle, inside))


def pair_row(draw, lay, x, y):
    """Input pair in ABBA order between two dummies and two p-taps, returning the row's right edge"""
    width = 2 * UNIT_STRIP + PAIR_L
    devices = [("dummy", None), ("A", False), ("B", True), ("B", False), ("A", True), ("dummy", None)]
    tap_left = x
    x += TAP_WIDTH + END_GAP
    for number, (side, mirrored) in enumerate(devices):
        strips, gates = plain_device(draw, x, y, PAIR_W, PAIR_L, NSDM)
        pad = gate_pad(draw, gates[0], y, -1, PAIR_L)
        if side == "dummy":
            draw.poly_contact(gates[0] - 0.085, pad - 0.085, gates[0] + 0.085, pad + 0.085)
            if number == 0:
                draw.rect(LI, tap_left + 0.1, pad - 0.2, x + width - 0.04, y + PAIR_W)
            else:
                draw.rect(LI, x + 0.04, pad - 0.2, x + width + END_GAP + 0.3, y + PAIR_W)
        else:
            drain, source = (strips[1], strips[0]) if mirrored else (strips[0], strips[1])
            gate_net = "INP" if side == "A" else "INN"
            drain_net = "F1" if side == "A" else "F2"
            lay.gate_to_bus(gates[0], pad, "T", gate_net)
            lay.to_bus(source, y + 0.3, "T", "TAIL")
            drain_up(draw, lay, drain, y + PAIR_W, drain_net)
        x += width + (GAP if number < len(devices) - 1 else END_GAP)

    # tie both end taps to the VSS bus
    for tap_x in (tap_left, x):
        tap_bar(draw, tap_x, y, tap_x + TAP_WIDTH, y + PAIR_W, well="p")
        lay.to_bus(tap_x + TAP_WIDTH / 2, y + 0.3, "T", "VSS")
    return x + TAP_WIDTH


def drain_up(draw, lay, x, top, net):
    """Drain strip up, over to the nearest place of a rising stub on the slot grid, and on to F1 or F2"""
    index = round((x + STUB_OFFSET - X0 - UNIT_W / 2) / SLOT)
    target = X0 + index * SLOT + UNIT_W / 2 - STUB_OFFSET
    jog = top + 0.3
    draw.rect(MET1, x - 0.15, top - 0.3, x + 0.15, jog + 0.13)
    draw.rect(MET1, min(x, target) - 0.15, jog - 0.13, max(x, target) + 0.15, jog + 0.13)
    lay.to_bus(target, jog, "C", net, width=0.26)


def mirror_row(draw, lay, x, y):
    """Tail, bias diode, clamp and the two NMOS cascode stacks, with their sources on the bottom tap"""
    tap = y - 0.5
    devices = [
        (0.42, (0.15,), ("tap", "VBN"), ("ENB",), {"jog": -0.6}),
        (2.0, (4.0,), ("tap", "VBP"), ("VBN",), {}),
        (4.0, (4.0,), ("tap", "TAIL"), ("VBN",), {}),
        (4.0, (4.0,), ("tap", "VBN"), ("VBN",), {}),
        (4.0, (4.0,), ("tap", "TAIL"), ("VBN",), {}),
        (4.0, (4.0, 1.0), ("tap", None, "O1"), ("O1", "VCN2"), {"labels": {1: "S1"}}),
        (4.0, (1.0, 4.0), ("OUT", None, "tap"), ("VCN2", "O1"), {"labels": {1: "S2"}, "gap": 0.0}),
    ]
    end = plain_row(draw, lay, x, y, devices, NSDM, "T", 1, tap)

    # draw the bottom p-tap
    tap_bar(draw, x - 0.5, tap - TAP_WIDTH, end + 0.5, tap, well="p")
    return x - 0.5, end + 0.5, tap - TAP_WIDTH


def build(path):
    library = gdstk.Library("ota_fc", unit=1e-6, precision=1e-9)
    cell = library.new_cell("ota_fc")
    draw = Drawing(cell)
    lay = Channels(draw)

    # plan the rows from the bottom tap up
    mirror_y = 0.5 + TAP_WIDTH + 0.5
    channel_t = mirror_y + 4.0 + 0.9
    top_t = lay.channel("T", channel_t, ["VBN", "VBP", "OUT", "O1", "VCN2", "ENB", "TAIL", "INN", "INP", "VSS"])
    pair_y = top_t + 0.9
    pair_top = pair_y + PAIR_W

    rows, well_left, well_right, well_bottom, height = pmos_rows(draw, lay, pair_top + 0.9)
    assert well_bottom >= pair_top + 0.34, "n-well too close to the input pair"

    # centre the NMOS rows under the n-well
    centre = (well_left + well_right) / 2
    pair_width = 2 * (TAP_WIDTH + END_GAP) + 6 * (2 * UNIT_STRIP + PAIR_L) + 5 * GAP
    pair_row(draw, lay, centre - pair_width / 2, pair_y)
    mirror_width = 5 * 2 * UNIT_STRIP + 0.15 + 16.0 + 2 * (3 * UNIT_STRIP + 5.0) + 6 * GAP
    tap_left, tap_right, tap_bottom = mirror_row(draw, lay, centre - mirror_width / 2, mirror_y)

    # join the channels with risers at both sides
    left = [("F1", [("C", "F1"), ("A", "F1")]), ("VBP", [("T", "VBP"), ("B", "VBP"), ("A", "VBP")]),
            ("O1", [("T", "O1"), ("B", "O1")]), ("VSS", [("T", "VSS")])]
    right = [("F2", [("C", "F2"), ("A", "F2")]), ("VBN", [("T", "VBN"), ("B", "VBN")]),
             ("OUT", [("T", "OUT"), ("B", "OUT")])]
    reach = defaultdict(list)
    for side, risers, edge in ((-1, left, well_left), (1, right, well_right)):
        for number, (net, buses) in enumerate(risers):
            x = edge + side * (number + 1) * RISER_PITCH
            ys = [lay.y(*key) for key in buses]
            if net == "VSS":
                # land the VSS riser on the bottom tap too
                tap_y = tap_bottom + TAP_WIDTH / 2
                draw.rect(MET1, x - 0.2, tap_y - 0.3, tap_left + 0.3, tap_y + 0.3)
                met1_to_met2(draw, x, tap_y)
                ys.append(tap_y)
            riser(draw, x, min(ys), max(ys), ys)
            for key in buses:
                reach[key].append(x)
    outer_left = well_left - (len(left) + 1) * RISER_PITCH
    outer_right = well_right + (len(right) + 1) * RISER_PITCH

    # run the port buses out to an edge and pin them
    ports = {("T", "INP"): -1, ("T", "INN"): -1, ("T", "VCN2"): -1, ("T", "ENB"): -1,
             ("B", "VGP"): -1, ("B", "VCP"): 1, ("B", "VBN"): 1, ("B", "VBP"): -1, ("B", "OUT"): 1}
    for (channel, net), side in ports.items():
        x = (outer_left if side < 0 else outer_right) - side * 0.3
        reach[(channel, net)].append(x)
        draw.label(MET2, net, x, lay.y(channel, net), half=0.15)
    lay.buses(reach)

    # name the inner nets that the benches probe
    for channel, net in (("A", "F1"), ("A", "F2"), ("B", "O1"), ("T", "TAIL")):
        net_label(draw, MET2, net, min(lay.taps[(channel, net)]), lay.y(channel, net))
    draw.label(MET1, "VSS", (tap_left + tap_right) / 2, tap_bottom + TAP_WIDTH / 2, half=0.15)

    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    width = outer_right - outer_left
    print(f"ota_fc: {width:.1f} um x {height - tap_bottom:.1f} um, wrote {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default="build/gds/ota_fc.gds")
    arguments = parser.parse_args()
    build(Path(arguments.output))


if __name__ == "__main__":
    main()

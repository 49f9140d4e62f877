#!/usr/bin/env python3
"""Range switch layout"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import (END_GAP, MET1, MET2, NSDM, NWELL, PSDM, RISER_PITCH, SLOT, TAP_WIDTH, UNIT_W,  # noqa: E402
                  Channels, Drawing, UnitRow, net_label, plain_row, riser, tap_bar, unit_height)

X0 = 4.2  # left edge of slot 0, room for the frame tap and two risers
UNITS = 14


def build(path):
    library = gdstk.Library("range_switch", unit=1e-6, precision=1e-9)
    cell = library.new_cell("range_switch")
    draw = Drawing(cell)
    lines = Channels(draw)
    slots = ["dummy", ("contact", [(0, "VGP", 0.0)])] + [("unit", ("VGP", "VCP"))] * UNITS \
        + [("contact", [(1, "VCP", 0.0)]), "dummy"]
    right_edge = X0 + (len(slots) - 1) * SLOT + UNIT_W

    # plan the rows from the bottom tap up
    tap_y = 0.0
    nmos_y = tap_y + TAP_WIDTH + 0.5
    top_n = lines.channel("N", nmos_y + 8.0 + 0.9, ["RNGB_N", "YS", "VCNS_N", "VCNS_S", "VCP", "VGP"])
    row_y = top_n + 0.6
    lines.channel("U", row_y + unit_height("stack") + 0.6, ["NSW", "RNGB_U"])
    tap_u = lines.y("U", "RNGB_U") + 0.6

    # place and wire the replica stacks
    row = UnitRow(draw, X0, row_y, "stack", True, slots)
    for index in range(2, 2 + UNITS):
        lines.down(row, index, "drain", "N", "VCNS_S")
        lines.up(row, index, "source", "U", "NSW")
    lines.contacts(row, "N")
    net_label(draw, MET1, "NR1", row.centre(2), row.strip_middle("middle"))

    # place the supply switch beyond the frame
    left = X0 - END_GAP - TAP_WIDTH
    frame_right = right_edge + END_GAP + TAP_WIDTH
    switch_x = frame_right + END_GAP
    devices = [(2.0, (0.15,), ("tap", "NSW"), ("RNGB_U",), {"jog": 0.6})] * 7 \
        + [(2.0, (0.15,), ("tap", "NSW"), ("RNGB_U",), {"jog": 0.6, "gap": 0.0})]
    switch_end = plain_row(draw, lines, switch_x, row_y, devices, PSDM, "U", 1, tap_u)
    right = switch_end + END_GAP

    # draw the n-taps and the n-well
    tap_bar(draw, left, tap_u, right, tap_u + TAP_WIDTH)
    frame_bottom = row_y - 0.4
    tap_bar(draw, left, frame_bottom, X0 - END_GAP, tap_u)
    tap_bar(draw, right_edge + END_GAP, frame_bottom, frame_right, tap_u)
    draw.rect(NWELL, left - 0.3, frame_bottom - 0.3, right + 0.3, tap_u + TAP_WIDTH + 0.3)
    draw.label(MET1, "VDD", (left + right) / 2, tap_u + TAP_WIDTH / 2, half=0.15)

    # place the VCNS replica and the clamp on the bottom tap
    devices = [
        (1.0, (0.15,), ("tap", "VCNS_N"), ("RNGB_N",), {"jog": -0.6}),
        (1.0, (8.0,), ("tap", "YS"), ("VCNS_N",), {}),
        (8.0, (1.0,), ("YS", "VCNS_N"), ("VCNS_N",), {"gap": 0.0}),
    ]
    nmos_width = sum(0.3 * (len(lengths) + 1) + sum(lengths) for _, lengths, *_ in devices) + 0.8 * (len(devices) - 1)
    nmos_x = (left + frame_right) / 2 - nmos_width / 2
    nmos_end = plain_row(draw, lines, nmos_x, nmos_y, devices, NSDM, "N", 1, tap_y + TAP_WIDTH)
    tap_bar(draw, nmos_x - 0.5, tap_y, nmos_end + 0.5, tap_y + TAP_WIDTH, well="p")
    draw.label(MET1, "VSS", (nmos_x + nmos_end) / 2, tap_y + TAP_WIDTH / 2, half=0.15)

    # join the pieces of each net with risers
    left_risers = [("VCNS", [("N", "VCNS_N"), ("N", "VCNS_S")])]
    right_risers = [("RNGB", [("N", "RNGB_N"), ("U", "RNGB_U")])]
    reach = defaultdict(list)
    for side, risers, edge in ((-1, left_risers, left), (1, right_risers, right)):
        for number, (net, buses) in enumerate(risers):
            x = edge + side * (number + 1) * RISER_PITCH
            ys = [lines.y(*key) for key in buses]
            riser(draw, x, min(ys), max(ys), ys)
            for key in buses:
                reach[key].append(x)
    outer_left = left - (len(left_risers) + 1) * RISER_PITCH
    outer_right = right + (len(right_risers) + 1) * RISER_PITCH

    # run the port buses out to an edge and pin them
    ports = {("N", "VGP"): ("VGP", -1), ("N", "VCP"): ("VCP", -1), ("N", "VCNS_N"): ("VCNS", -1),
             ("N", "RNGB_N"): ("RNGB", 1)}
    for key, (net, side) in ports.items():
        x = (outer_left if side < 0 else outer_right) - side * 0.3
        reach[key].append(x)
        draw.label(MET2, net, x, lines.y(*key), half=0.15)
    lines.buses(reach)

    # Pin RNG on a met2 pad of its own, because no device of the block uses it.
    rng_y = lines.y("N", "RNGB_N") - 0.75
    draw.rect(MET2, outer_right - 0.6, rng_y - 0.2, outer_right, rng_y + 0.2)
    draw.label(MET2, "RNG", outer_right - 0.3, rng_y, half=0.15)

    # name the inner nets that the benches probe
    for key, net in ((("U", "NSW"), "NSW"), (("N", "YS"), "YS")):
        net_label(draw, MET2, net, min(lines.taps[key]), lines.y(*key))

    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    print(f"range_switch: {outer_right - outer_left:.1f} um x {tap_u + TAP_WIDTH + 0.3 - tap_y:.1f} um, wrote {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default="build/gds/range_switch.gds")
    arguments = parser.parse_args()
    build(Path(arguments.output))


if __name__ == "__main__":
    main()

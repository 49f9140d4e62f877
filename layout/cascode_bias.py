#!/usr/bin/env python3
"""Cascode bias generator layout"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import (END_GAP, MET1, MET2, NSDM, NWELL, PSDM, RISER_PITCH, SLOT, SPLIT, TAP_WIDTH,  # noqa: E402
                  UNIT_W, Channels, Drawing, UnitRow, net_label, plain_row, riser, tap_bar, unit_height)

SLOTS = 25
X0 = 5.0  # left edge of slot 0, room for the frame tap and two risers
K_SLOTS = 13


def stack_row(draw, lines, y):
    """The 14 VCN replica copies and 7 VCN2 replica copies, with their sources up to the tap above"""
    slots = ["dummy", ("contact", [(0, "VGP", 0.0)])] + [("unit", ("VGP", "VCP_S"))] * 14 \
        + [("unit", ("VBP", "VCP_S"))] * 7 + [("contact", [(0, "VBP", -SPLIT), (1, "VCP_S", SPLIT)]), "dummy"]
    row = UnitRow(draw, X0, y, "stack", True, slots)
    tap = y + row.height + 0.4
    for index in range(2, 23):
        lines.down(row, index, "drain", "N", "VCN_S" if index < 16 else "VCN2_S")
        source = row.strip_middle("source")
        draw.rect(MET1, row.x(index) + 0.04, source, row.x(index) + UNIT_W - 0.04, tap + 0.1)
    lines.contacts(row, "N")
    return row, tap


def replica_band(draw, lines, y):
    """The VCP replica's 7 diode-connected cascode units, which sit beside the triode XMPT and the clamp"""
    slots = ["dummy"] * 2 + [("contact", [(0, "VCP", 0.0)])] + [("unit", ("VCP",))] * 7 \
        + [("contact", [(0, "VCP", 0.0)])] + ["dummy"] * 2
    row = UnitRow(draw, X0, y, "cascode", True, slots)
    for index in range(3, 10):
        lines.down(row, index, "drain", "K", "VCP")
        lines.up(row, index, "source", "P", "YP")
    lines.contacts(row, "K")

    # leave room for the tap beside the last dummy
    tap_x = row.x(K_SLOTS - 1) + UNIT_W + END_GAP
    return row, tap_x


def build(path):
    library = gdstk.Library("cascode_bias", unit=1e-6, precision=1e-9)
    cell = library.new_cell("cascode_bias")
    draw = Drawing(cell)
    lines = Channels(draw)
    right_edge = X0 + (SLOTS - 1) * SLOT + UNIT_W

    # plan the rows from the bottom tap up
    tap_y = 0.0
    nmos_y = tap_y + TAP_WIDTH + 0.5
    channel_n = nmos_y + 8.0 + 0.9
    top_n = lines.channel("N", channel_n, ["ENB", "VBN", "YN", "YN2", "VCP_N", "VCN2_N", "VCN_N",
                                           "VCP_S", "VBP", "VGP", "VCN2_S", "VCN_S"])
    stacks, tap_m = stack_row(draw, lines, top_n + 0.6)
    channel_k = tap_m + TAP_WIDTH + 0.6
    top_k = lines.channel("K", channel_k, ["EN", "YP", "VCP"])
    band_y = top_k + 0.6
    lines.channel("P", band_y + unit_height("cascode") + 0.6, ["YP"])
    replica, tap_x = replica_band(draw, lines, band_y)

    # place the triode and the clamp beside the replica
    devices = [
        (4.0, (2.0,), ("tap", "YP"), ("VCP",), {}),
        (0.42, (0.15,), ("tap", "VCP"), ("EN",), {"jog": 0.6}),
    ]
    x = tap_x + TAP_WIDTH + END_GAP + 0.5
    plain_end = plain_row(draw, lines, x, band_y, devices, PSDM, "K", -1, tap_m + TAP_WIDTH)
    plain_top = band_y + 4.0

    # draw the n-taps and the n-well
    frame_bottom = stacks.y - 0.4
    frame_top = max(lines.y("P", "YP") + 0.6, plain_top + 0.4)
    left = X0 - END_GAP - TAP_WIDTH
    right = right_edge + END_GAP + TAP_WIDTH
    assert plain_end < right_edge, "the triode and clamp run past the frame"
    tap_bar(draw, X0 - END_GAP, tap_m, right_edge + END_GAP, tap_m + TAP_WIDTH)
    tap_bar(draw, left, frame_bottom, X0 - END_GAP, frame_top)
    tap_bar(draw, right_edge + END_GAP, frame_bottom, right, frame_top)
    tap_bar(draw, tap_x, tap_m + TAP_WIDTH, tap_x + TAP_WIDTH, band_y + replica.height)
    draw.rect(NWELL, left - 0.3, frame_bottom - 0.3, right + 0.3, frame_top + 0.3)
    draw.label(MET1, "VDD", (left + right) / 2, tap_m + TAP_WIDTH / 2, half=0.15)

    # place the NMOS replicas and clamps on the bottom tap
    devices = [
        (0.42, (0.15,), ("tap", "VCN_N"), ("ENB",), {"jog": -0.6}),
        (1.0, (8.0,), ("tap", "YN"), ("VCN_N",), {}),
        (8.0, (1.0,), ("YN", "VCN_N"), ("VCN_N",), {}),
        (2.0, (4.0,), ("tap", "VCP_N"), ("VBN",), {}),
        (4.0, (1.0,), ("YN2", "VCN2_N"), ("VCN2_N",), {}),
        (1.0, (5.0,), ("tap", "YN2"), ("VCN2_N",), {}),
        (0.42, (0.15,), ("tap", "VCN2_N"), ("ENB",), {"jog": -0.6, "gap": 0.0}),
    ]
    nmos_width = sum(0.3 * (len(lengths) + 1) + sum(lengths) for _, lengths, *_ in devices) + 0.8 * (len(devices) - 1)
    nmos_x = (left + right) / 2 - nmos_width / 2
    nmos_end = plain_row(draw, lines, nmos_x, nmos_y, devices, NSDM, "N", 1, tap_y + TAP_WIDTH)
    tap_bar(draw, nmos_x - 0.5, tap_y, nmos_end + 0.5, tap_y + TAP_WIDTH, well="p")
    draw.label(MET1, "VSS", (nmos_x + nmos_end) / 2, tap_y + TAP_WIDTH / 2, half=0.15)

    # join the pieces of each net with risers
    left_risers = [("VCP", [("N", "VCP_N"), ("N", "VCP_S"), ("K", "VCP")]), ("YP", [("K", "YP"), ("P", "YP")])]
    right_risers = [("VCN", [("N", "VCN_N"), ("N", "VCN_S")]), ("VCN2", [("N", "VCN2_N"), ("N", "VCN2_S")])]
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
    ports = {("N", "ENB"): ("ENB", -1), ("N", "VBN"): ("VBN", -1), ("N", "VGP"): ("VGP", -1),
             ("N", "VBP"): ("VBP", -1), ("N", "VCP_S"): ("VCP", -1), ("N", "VCN_N"): ("VCN", 1),
             ("N", "VCN2_N"): ("VCN2", 1), ("K", "EN"): ("EN", 1)}
    for key, (net, side) in ports.items():
        x = (outer_left if side < 0 else outer_right) - side * 0.3
        reach[key].append(x)
        draw.label(MET2, net, x, lines.y(*key), half=0.15)
    lines.buses(reach)

    # name the inner nets that the benches probe
    for key, net in ((("K", "YP"), "YP"), (("N", "YN"), "YN"), (("N", "YN2"), "YN2")):
        net_label(draw, MET2, net, min(lines.taps[key]), lines.y(*key))

    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    print(f"cascode_bias: {outer_right - outer_left:.1f} um x {frame_top + 0.3 - tap_y:.1f} um, wrote {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default="build/gds/cascode_bias.gds")
    arguments = parser.parse_args()
    build(Path(arguments.output))


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Bias distributor macro layout"""

import argparse
import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import LABEL, MET1, MET2, MET3, MET4, PIN, VIA, VIA2, VIA3, Drawing, snap  # noqa: E402
from vi_stage import Geometry as StageGeometry  # noqa: E402

MET5, VIA4 = (72, 20), (71, 44)
METALS = [MET1, MET2, MET3, MET4, MET5]
CUTS = {  # cut below each metal: layer, size, space, enclosure below, enclosure above
    MET2: (VIA, 0.15, 0.17, 0.085, 0.085),
    MET3: (VIA2, 0.20, 0.20, 0.085, 0.065),
    MET4: (VIA3, 0.20, 0.20, 0.09, 0.065),
    MET5: (VIA4, 0.80, 0.80, 0.19, 0.31),
}
WIRE = {MET1: 0.3, MET2: 0.3, MET3: 0.3, MET4: 0.3, MET5: 2.0}
PAD = {MET1: 0.4, MET2: 0.4, MET3: 0.5, MET4: 0.5, MET5: 1.6}

ROUTED = "build/flow/results/sky130hd/bias_ctrl/base/6_final.gds"
TOP = "bias_distributor"
WIDTH, HEIGHT = 293.25, 196.0

# Supply rings on met5: VSS outside, VDD inside, as distances from the boundary
VSS_RING = (1.0, 3.4)
VDD_RING = (5.0, 7.4)

# Blocks: GDS, where the block's own (0, 0) lands, and whether it is mirrored left to right
BLOCKS = {
    "mirror_array": ("build/gds/mirror_array.gds", (9.125, 9.125), False),
    "vi_stage": ("build/gds/vi_stage.gds", (284.075, 79.125), True),
    "trim_dac": ("build/gds/trim_dac.gds", (15.3, 94.175), False),
    "bias_ctrl": (ROUTED, (15.0, 137.0), False),
    "cascode_bias": ("build/gds/cascode_bias.gds", (76.75, 79.125), False),
    "range_switch": ("build/gds/range_switch.gds", (136.25, 113.125), True),
    "ota_fc": ("build/gds/ota_fc.gds", (135.65, 136.925), True),
}

# Top-level nets of the blocks' pins, where they differ from the pin's own name
PIN_NETS = {
    ("ota_fc", "INP"): "VR",
    ("ota_fc", "INN"): "VREF",
    ("ota_fc", "OUT"): "VGP",
    ("trim_dac", "IREF"): "VGN",
    ("mirror_array", "IREF"): "VGN",
    ("bias_ctrl", "en"): "EN",
    ("bias_ctrl", "en_b"): "ENB",
    ("bias_ctrl", "rng"): "RNG",
    ("bias_ctrl", "rng_b"): "RNGB",
    ("bias_ctrl", "pd"): "PD",
    ("bias_ctrl", "range_sel"): "RANGE",
    **{("bias_ctrl", f"trim[{k}]"): f"TRIM{k}" for k in range(5)},
    **{("bias_ctrl", f"bits[{k}]"): f"B{k}" for k in range(5)},
    **{("bias_ctrl", f"bits_b[{k}]"): f"BB{k}" for k in range(5)},
}

# Vertical tracks beside the blocks, on met4 unless named otherwise
CH0 = {"B1": 9.4, "B3": 10.2, "B2": 11.0, "BB1": 11.8, "BB2": 12.6, "BB3": 13.4, "EN": 14.2}
CH1 = {"ENB": 65.6, "PD": 65.6, "VBP": 66.4, "TRIM4": 66.4, "EN": 67.2, "TRIM0": 67.2, "BB0": 68.0,
       "RANGE": 68.0, "BB4": 68.8, "B4": 69.6, "B0": 70.4, "RNG": 71.2, "RNGB": 72.0, "VGP": 72.8,
       "VCP": 73.6, "VBN": 74.4}
CH2 = {"EN": 136.2, "VCN2": 137.0, "VCN": 138.8, "VCNS": 139.35, "VGP": 140.2, "VCP": 141.0, "VBN": 141.8,
       "ENB": 142.6, "VBP": 143.4}

# Horizontal rows between the DAC and the logic (HC0), and between range_switch and the OTA (HC1)
ROW = [128.6 + 0.8 * k for k in range(11)]
HC0 = {"EN": 0, "BB0": 1, "BB4": 2, "B4": 3, "B0": 4, "B1": 5, "B2": 6, "B3": 7, "BB1": 8, "BB2": 9, "BB3": 10}
HC1 = {"VBP": 6, "VGP": 7, "VCP": 8, "VBN": 9, "ENB": 10}
HC2 = 110.9  # EN between cascode_bias and range_switch

# The DAC's steering pads: bits rise straight up, complements step right first
DAC_RISE = {"B0": None, "B1": None, "B2": None, "B3": None, "B4": None,
            "BB0": 57.8, "BB1": 58.6, "BB2": 59.4, "BB3": 60.2, "BB4": 61.0}
COMPLEMENT_LIFT = 0.375
WEST = ("B1", "B2", "B3", "BB1", "BB2", "BB3")  # to the logic's left side, the rest to its right

# Mirror taps: VCN and VCNS rise on met2 between columns 9 and 10, IREF on met3 between 3 and 4
MIRROR_GAP_IREF = 62.125
VR_X = 285.0  # VR rises on met3 right of vi_stage
IREF_JOG = 77.6  # IREF steps right on met4 below the DAC

# Pins on the top side, from the logic's right side, and the VDD pin
TOP_PINS = ["PD", "TRIM4", "TRIM0", "RANGE"]
VDD_PIN_X = (200.0, 204.0)


class Pin:
    def __init__(self, block, name, layer, box):
        self.block, self.name, self.layer = block, name, layer
        self.box = box  # (x0, y0, x1, y1) in the macro
        self.net = PIN_NETS.get((block, name), name)

    @property
    def y(self):
        return (self.box[1] + self.box[3]) / 2

    @property
    def x(self):
        return (self.box[0] + self.box[2]) / 2


class Macro:
    def __init__(self, root):
        self.library = gdstk.Library(TOP, unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell(TOP)
        self.draw = Drawing(self.cell)
        self.pins = {}
        self.shapes = {}  # block: {layer: [macro boxes]}
        self.tracks = []  # (net, layer, box, start, end)
        self.stacks = []
        for block, (path, origin, flip) in BLOCKS.items():
            self.place(block, root / path, origin, flip)

    def place(self, block, path, origin, flip):
        """Place one block and read its pins from the labels in its top cell."""
        source = gdstk.read_gds(str(path))
        top = next(cell for cell in source.top_level() if cell.name == block)
        names = {cell.name for cell in self.library.cells}
        for cell in source.cells:
            if cell.name not in names:
                self.library.add(cell)
        self.cell.add(gdstk.Reference(top, origin, rotation=math.pi if flip else 0, x_reflection=flip))

        def place_box(box):
            (x0, y0), (x1, y1) = box
            if flip:
                x0, x1 = -x1, -x0
            return (x0 + origin[0], y0 + origin[1], x1 + origin[0], y1 + origin[1])

        # The routed logic marks its pins on the pin datatype; the drawn blocks label a metal shape.
        shapes = {}
        for polygon in top.get_polygons(depth=0 if block == "bias_ctrl" else None):
            shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
        self.shapes[block] = {layer: [place_box(polygon.bounding_box()) for polygon in polygons]
                              for layer, polygons in shapes.items()}
        for label in top.get_labels(depth=0):
            metal = (label.layer, 20)
            if metal not in METALS:
                continue
            layer = (label.layer, 16) if block == "bias_ctrl" else metal
            found = [polygon for polygon in shapes.get(layer, []) if polygon.contain(label.origin)]
            if not found:
                raise SystemExit(f"macro: no shape under {block} {label.text}")
            box = min(found, key=lambda polygon: polygon.area()).bounding_box()
            self.pins[(block, label.text)] = Pin(block, label.text, metal, place_box(box))

    def pin(self, block, name):
        return self.pins[(block, name)]

    def net_pins(self, net):
        return [pin for pin in self.pins.values() if pin.net == net]

    # Tracks

    def track(self, net, layer, x0, y0, x1, y1, width=None):
        # square ends, so that two tracks meeting at a corner leave no notch
        half = (width or WIRE[layer]) / 2
        if x0 == x1:
            box = (x0 - half, max(0.0, min(y0, y1) - half), x1 + half, min(HEIGHT, max(y0, y1) + half))
        else:
            box = (max(0.0, min(x0, x1) - half), y0 - half, min(WIDTH, max(x0, x1) + half), y1 + half)
        self.tracks.append((net, layer, box, (x0, y0), (x1, y1)))

    def vertical(self, net, x, y0, y1, layer=MET4):
        self.track(net, layer, x, y0, x, y1)

    def horizontal(self, net, y, x0, x1, layer=MET3):
        self.track(net, layer, x0, y, x1, y)

    def stub(self, block, name, x, layer=None):
        """From a pin at a block's side out to the track at x, on the pin's own metal unless given"""
        pin = self.pin(block, name)
        edge = pin.box[0] if abs(pin.box[0] - x) < abs(pin.box[2] - x) else pin.box[2]
        depth = 0.9 if block == "bias_ctrl" else 0.4  # the logic's pin metal starts 0.46 um in from its side
        inside = edge + (depth if edge == pin.box[0] else -depth)
        self.horizontal(pin.net, pin.y, inside, x, layer or pin.layer)

    # Vias

    def stack(self, x, y, low, high, size=None):
        """A via stack centred at (x, y) from metal low to metal high"""
        levels = METALS[METALS.index(low):METALS.index(high) + 1]
        for metal in levels:
            side = size or PAD[metal]
            if metal == MET1 and size is None:
                self.draw.rect(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
            else:
                self.draw.rect(metal, x - side / 2, y - side / 2, x + side / 2, y + side / 2)
        for metal in levels[1:]:
            cut, width, space, _, _ = CUTS[metal]
            self.draw.cuts(cut, width, space, x - width / 2, y - width / 2, x + width / 2, y + width / 2)

    def supply_stack(self, box, low, high, upper=None):
        """A via stack over a block's supply metal. upper widens the levels from met4 up, for via4."""
        levels = METALS[METALS.index(low):METALS.index(high) + 1]
        for index, metal in enumerate(levels):
            area = upper if upper and metal in (MET4, MET5) else box
            if index:
                cut, width, space, below, above = CUTS[metal]
                inner = upper if metal == MET5 and upper else box
                margin = max(below, above)
                self.draw.cuts(cut, width, space, inner[0] + margin, inner[1] + margin, inner[2] - margin,
                               inner[3] - margin)
            self.draw.rect(metal, *area)
            if metal == MET4 and upper:
                self.draw.rect(MET4, *box)

    def join(self):
        """Put a via stack wherever a track ends on a pin or on a track of its net on another metal."""
        for net, layer, box, *ends in self.tracks:
            for x, y in ends:
                others = [(other_layer, other_box) for other_net, other_layer, other_box, *_ in self.tracks
                          if other_net == net and other_layer != layer]
                others += [(pin.layer, pin.box) for pin in self.net_pins(net) if pin.layer != layer]
                for other_layer, other_box in others:
                    if other_box[0] - 1e-6 <= x <= other_box[2] + 1e-6 and other_box[1] - 1e-6 <= y <= other_box[3] + 1e-6:
                        low, high = sorted((layer, other_layer), key=METALS.index)
                        key = (round(x, 3), round(y, 3), low, high)
                        if key not in self.stacks:
                            self.stacks.append(key)
                            self.stack(x, y, low, high)

    def draw_tracks(self):
        for _, layer, box, *_ in self.tracks:
            self.draw.rect(layer, *box)

    def label(self, layer, text, box):
        self.draw.rect(PIN[layer], *box)
        x, y = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def rings(macro):
    draw = macro.draw
    for (inner, outer) in (VSS_RING, VDD_RING):
        draw.rect(MET5, inner, inner, WIDTH - inner, outer)
        draw.rect(MET5, inner, HEIGHT - outer, WIDTH - inner, HEIGHT - inner)
        draw.rect(MET5, inner, inner, outer, HEIGHT - inner)
        draw.rect(MET5, WIDTH - outer, inner, WIDTH - inner, HEIGHT - inner)


def ring_drop(macro, x0, x1, y, ring):
    """Via4 cuts from a met4 strap at x0..x1 into the ring band that crosses it at y"""
    inner, outer = ring
    low, high = (inner, outer) if y < HEIGHT / 2 else (HEIGHT - outer, HEIGHT - inner)
    macro.draw.cuts(VIA4, 0.8, 0.8, x0 + 0.31, low + 0.31, x1 - 0.31, high - 0.31)


def vss_down(macro, x0, x1, y):
    """A block's VSS on met5 down to the bottom ring, under the VDD ring on met4"""
    floor = VDD_RING[1] + 1.6
    macro.draw.rect(MET5, x0, floor, x1, y)
    macro.draw.rect(MET4, x0, VSS_RING[0], x1, floor + 1.6)
    macro.draw.cuts(VIA4, 0.8, 0.8, x0 + 0.31, floor + 0.31, x1 - 0.31, floor + 1.6 - 0.31)
    ring_drop(macro, x0, x1, 2.0, VSS_RING)


def vdd_up(macro, x0, x1, y):
    """A block's VDD on met5 up to the top VDD ring"""
    macro.draw.rect(MET5, x0, y, x1, HEIGHT - VDD_RING[0])


def supplies(macro):
    draw, pin = macro.draw, macro.pin
    rings(macro)

    # mirror array: its own strap from the axis tap down to the VSS pin
    tap = pin("mirror_array", "VSS")
    axis = tap.x
    macro.supply_stack((axis - 0.85, tap.box[1] + 0.3, axis + 0.85, tap.box[1] + 4.4), MET2, MET4)
    draw.rect(MET4, axis - 2.0, 0.0, axis + 2.0, tap.box[1] + 4.5)

    # vi_stage: the diode's ground on its own strap to the VSS pin, clear of the output current
    x0, y0, x1, y1 = pin("vi_stage", "VSS").box
    x0, y0, x1, y1 = x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1
    macro.supply_stack((x0, y0, x1, y1), MET1, MET5, upper=(x0 - 0.2, y0, x1 + 0.2, y1))
    draw.rect(MET5, x0 - 0.2, 12.6, x1 + 0.2, y1)
    draw.rect(MET5, 140.5, 12.6, x1 + 0.2, 14.6)
    draw.cuts(VIA4, 0.8, 0.8, 140.81, 12.91, 142.19, 14.29)
    draw.rect(MET4, 140.5, 0.0, 142.5, 14.6)

    # VSS pin, where the ring, the mirror strap and the diode strap meet
    draw.rect(MET4, 140.5, 0.0, axis + 2.0, VSS_RING[1])
    ring_drop(macro, 140.5, axis + 2.0, 2.0, VSS_RING)
    macro.label(MET4, "VSS", (140.5, 0.0, axis + 2.0, 1.0))

    # vi_stage VDD from the side of the pass array's ring
    x0, y0, x1, y1 = pin("vi_stage", "VDD").box
    middle, centre = (y0 + y1) / 2, (x0 + x1) / 2
    macro.supply_stack((x0 + 0.03, middle - 1.5, x1 - 0.03, middle + 1.5), MET1, MET5,
                       upper=(centre - 1.0, middle - 1.5, centre + 1.0, middle + 1.5))
    vdd_up(macro, centre - 1.0, centre + 1.0, middle - 1.5)

    # DAC: VDD west to the ring, VSS down
    vdd, vss = pin("trim_dac", "VDD"), pin("trim_dac", "VSS")
    macro.supply_stack((17.0, vdd.box[1] + 0.08, 19.0, vdd.box[3] - 0.08), MET1, MET5,
                       upper=(17.0, vdd.y - 1.0, 19.0, vdd.y + 1.0))
    draw.rect(MET5, VDD_RING[0], vdd.y - 1.0, 19.0, vdd.y + 1.0)
    macro.supply_stack((17.0, vss.box[1] + 0.08, 19.0, vss.box[3] - 0.08), MET1, MET5,
                       upper=(17.0, vss.y - 1.0, 19.0, vss.y + 1.0))
    vss_down(macro, 17.0, 19.0, vss.y + 1.0)

    # cascode_bias, range_switch and the OTA: VDD up, VSS down, each from its own place on the bar
    for block, x in (("cascode_bias", 82.0), ("range_switch", 95.0), ("ota_fc", 120.0)):
        y = pin(block, "VDD").y
        macro.supply_stack((x, y - 0.22, x + 2.0, y + 0.22), MET1, MET5, upper=(x, y - 1.0, x + 2.0, y + 1.0))
        vdd_up(macro, x, x + 2.0, y - 1.0)
    for block, x in (("cascode_bias", 100.0), ("range_switch", 110.0), ("ota_fc", 114.0)):
        y = pin(block, "VSS").y
        macro.supply_stack((x, y - 0.22, x + 2.0, y + 0.22), MET1, MET5, upper=(x, y - 1.0, x + 2.0, y + 1.0))
        vss_down(macro, x, x + 2.0, y + 1.0)

    # logic: its own met4 straps carried up to the rings
    draw.rect(MET4, 46.4, 177.0, 48.0, HEIGHT - VDD_RING[0])
    ring_drop(macro, 46.4, 48.0, HEIGHT - 6.2, VDD_RING)
    draw.rect(MET4, 32.83, 179.0, 34.43, HEIGHT - VSS_RING[0])
    ring_drop(macro, 32.83, 34.43, HEIGHT - 2.2, VSS_RING)

    # VDD pin
    draw.rect(MET4, VDD_PIN_X[0], HEIGHT - VDD_RING[1], VDD_PIN_X[1], HEIGHT)
    ring_drop(macro, *VDD_PIN_X, HEIGHT - 6.2, VDD_RING)
    macro.label(MET4, "VDD", (VDD_PIN_X[0], HEIGHT - 1.0, VDD_PIN_X[1], HEIGHT))


def net_table(macro):
    """Every signal track by net, layer and position"""
    m, pin = macro, macro.pin

    # outputs: the mirror's buses straight out to the left side, all of equal length
    for k in range(4):
        bus = pin("mirror_array", f"IOUT{k}")
        m.track(f"IOUT{k}", MET4, 0.0, bus.y, bus.box[0] + 0.5, bus.y, width=bus.box[3] - bus.box[1])

    # mirror reference from the DAC, and the cascode gates from cascode_bias and range_switch
    iref = pin("mirror_array", "IREF")
    dac = pin("trim_dac", "IREF")
    m.vertical("VGN", dac.x, dac.box[1] + 0.2, IREF_JOG, MET3)
    m.horizontal("VGN", IREF_JOG, dac.x, MIRROR_GAP_IREF, MET4)
    m.vertical("VGN", MIRROR_GAP_IREF, IREF_JOG, iref.y, MET3)
    for net in ("VCN", "VCNS"):
        line = pin("mirror_array", net)
        m.vertical(net, CH2[net], line.y, pin("cascode_bias" if net == "VCN" else "range_switch", net).y, MET2)
    m.stub("cascode_bias", "VCN", CH2["VCN"])
    m.stub("range_switch", "VCNS", CH2["VCNS"])

    # DAC steering pads up to the rows under the logic. The complement pads sit over their bit's
    # node on met2, so their met1 is carried up clear of it before the via.
    for net, rise in DAC_RISE.items():
        pad = pin("trim_dac", net)
        x, y = rise or pad.x, pad.y
        if rise:
            y = pad.y + COMPLEMENT_LIFT
            m.draw.rect(MET1, pad.box[0], pad.y, pad.box[2], y + 0.16)
            m.horizontal(net, y, pad.x, x, MET4)
            m.stack(pad.x, y, MET1, MET4)
        m.vertical(net, x, y, ROW[HC0[net]])
        if net in WEST:
            m.horizontal(net, ROW[HC0[net]], CH0[net], x, MET2)
            m.vertical(net, CH0[net], ROW[HC0[net]], logic_pin(macro, net).y)
            m.stub("bias_ctrl", logic_name(net), CH0[net])
        else:
            m.horizontal(net, ROW[HC0[net]], x, CH1[net])
            m.vertical(net, CH1[net], ROW[HC0[net]], logic_pin(macro, net).y)
            m.stub("bias_ctrl", logic_name(net), CH1[net])
    enb = pin("trim_dac", "ENB")
    m.horizontal("ENB", enb.y, enb.x, CH1["ENB"], MET4)

    # EN from the logic's left side round to cascode_bias and vi_stage
    en = pin("bias_ctrl", "en")
    m.stub("bias_ctrl", "en", CH0["EN"])
    m.vertical("EN", CH0["EN"], ROW[HC0["EN"]], en.y)
    m.horizontal("EN", ROW[HC0["EN"]], CH0["EN"], CH1["EN"])
    m.vertical("EN", CH1["EN"], HC2, ROW[HC0["EN"]])
    m.horizontal("EN", HC2, CH1["EN"], CH2["EN"])
    m.stub("cascode_bias", "EN", CH2["EN"])
    m.stub("vi_stage", "EN", CH2["EN"])
    m.vertical("EN", CH2["EN"], pin("cascode_bias", "EN").y, pin("vi_stage", "EN").y)

    # ENB from the DAC up the logic's right side, over to the OTA and vi_stage
    m.stub("bias_ctrl", "en_b", CH1["ENB"])
    m.stub("cascode_bias", "ENB", CH1["ENB"])
    m.vertical("ENB", CH1["ENB"], enb.y, pin("bias_ctrl", "en_b").y)
    m.horizontal("ENB", ROW[HC1["ENB"]], CH1["ENB"], CH2["ENB"])
    m.stub("ota_fc", "ENB", CH2["ENB"])
    m.stub("vi_stage", "ENB", CH2["ENB"])
    m.vertical("ENB", CH2["ENB"], ROW[HC1["ENB"]], pin("ota_fc", "ENB").y)

    # bias lines: left sides of cascode_bias and the OTA on CH1, right sides on CH2, joined over range_switch
    for net in ("VGP", "VCP", "VBN", "VBP"):
        m.stub("cascode_bias", net, CH1[net])
    m.stub("ota_fc", "OUT", CH1["VGP"])
    m.stub("ota_fc", "VCP", CH1["VCP"])
    m.stub("ota_fc", "VBN", CH1["VBN"])
    m.vertical("VGP", CH1["VGP"], pin("cascode_bias", "VGP").y, pin("ota_fc", "OUT").y)
    m.vertical("VCP", CH1["VCP"], pin("cascode_bias", "VCP").y, pin("ota_fc", "VCP").y)
    m.vertical("VBN", CH1["VBN"], pin("cascode_bias", "VBN").y, pin("ota_fc", "VBN").y)
    m.vertical("VBP", CH1["VBP"], pin("cascode_bias", "VBP").y, ROW[HC1["VBP"]])
    vgp, vcp = pin("trim_dac", "VGP"), pin("trim_dac", "VCP")
    m.horizontal("VGP", vgp.y, vgp.box[2] - 0.4, CH1["VGP"], MET2)
    m.horizontal("VCP", vcp.y, vcp.box[2] - 0.4, CH1["VCP"], MET3)
    for net in ("VGP", "VCP", "VBN", "VBP"):
        m.horizontal(net, ROW[HC1[net]], CH1[net], CH2[net])
    m.stub("range_switch", "VGP", CH2["VGP"])
    m.stub("range_switch", "VCP", CH2["VCP"])
    m.stub("ota_fc", "VGP", CH2["VGP"])
    m.stub("ota_fc", "VBP", CH2["VBP"])
    for net in ("VGP", "VCP", "VBN"):
        m.stub("vi_stage", net, CH2[net])
    m.vertical("VGP", CH2["VGP"], pin("range_switch", "VGP").y, pin("ota_fc", "VGP").y)
    m.vertical("VCP", CH2["VCP"], pin("range_switch", "VCP").y, pin("vi_stage", "VCP").y)
    m.vertical("VBN", CH2["VBN"], ROW[HC1["VBN"]], pin("vi_stage", "VBN").y)
    m.vertical("VBP", CH2["VBP"], ROW[HC1["VBP"]], pin("ota_fc", "VBP").y)

    # OTA tail cascode bias
    m.stub("cascode_bias", "VCN2", CH2["VCN2"])
    m.stub("ota_fc", "VCN2", CH2["VCN2"])
    m.vertical("VCN2", CH2["VCN2"], pin("cascode_bias", "VCN2").y, pin("ota_fc", "VCN2").y)

    # range control
    for net, name in (("RNG", "rng"), ("RNGB", "rng_b")):
        m.stub("bias_ctrl", name, CH1[net])
        m.stub("range_switch", net, CH1[net])
        m.vertical(net, CH1[net], pin("range_switch", net).y, pin("bias_ctrl", name).y)

    # VR from the right end of the V-to-I stage over to the OTA, and VREF out to the right side
    low, high = (BLOCKS["vi_stage"][1][1] + y for y in StageGeometry().vr_bus)
    bus = next(box for box in macro.shapes["vi_stage"][MET2] if abs(box[1] - low) < 1e-3 and abs(box[3] - high) < 1e-3)
    m.horizontal("VR", (low + high) / 2, bus[2] - 0.5, VR_X, MET2)
    m.vertical("VR", VR_X, (low + high) / 2, pin("ota_fc", "INP").y, MET3)
    m.stub("ota_fc", "INP", VR_X)
    m.stub("ota_fc", "INN", WIDTH)

    # logic inputs: trim bits 1 to 3 out to the left side, the rest up to the top
    for k in (1, 2, 3):
        m.stub("bias_ctrl", f"trim[{k}]", 0.0)
    for net, name in (("PD", "pd"), ("TRIM4", "trim[4]"), ("TRIM0", "trim[0]"), ("RANGE", "range_sel")):
        m.stub("bias_ctrl", name, CH1[net])
        m.vertical(net, CH1[net], pin("bias_ctrl", name).y, HEIGHT)


def logic_name(net):
    return {"B": "bits[{}]", "BB": "bits_b[{}]"}[net.rstrip("01234")].format(net[-1])


def logic_pin(macro, net):
    return macro.pin("bias_ctrl", logic_name(net))


def pins(macro):
    """Labels of the boundary pins, on the track that reaches each one"""
    for k in range(4):
        bus = macro.pin("mirror_array", f"IOUT{k}")
        macro.label(MET4, f"IOUT{k}", (0.0, bus.box[1], 1.0, bus.box[3]))
    for k in (1, 2, 3):
        y = macro.pin("bias_ctrl", f"trim[{k}]").y
        macro.label(MET3, f"TRIM{k}", (0.0, y - 0.15, 1.0, y + 0.15))
    for net in TOP_PINS:
        macro.label(MET4, net, (CH1[net] - 0.15, HEIGHT - 1.0, CH1[net] + 0.15, HEIGHT))
    y = macro.pin("ota_fc", "INN").y
    macro.label(MET2, "VREF", (WIDTH - 1.0, y - 0.15, WIDTH, y + 0.15))


def build(path, root):
    macro = Macro(root)
    supplies(macro)
    net_table(macro)
    macro.join()
    macro.draw_tracks()
    pins(macro)
    path.parent.mkdir(parents=True, exist_ok=True)
    macro.library.write_gds(str(path))
    print(f"macro: {WIDTH:g} um x {HEIGHT:g} um = {WIDTH * HEIGHT / 1e6:.4f} mm2, wrote {path}")
    return macro


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default="build/gds/macro.gds")
    arguments = parser.parse_args()
    build(Path(arguments.output), Path(__file__).resolve().parent.parent)


if __name__ == "__main__":
    main()

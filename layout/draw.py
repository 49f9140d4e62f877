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


# Replica rows, channels and plain devices of ota_fc, cascode_bias and range_switch
SLOT = 2.0  # unit pitch along a row, 0.5 um between diffusions
STUB_WIDTH = 0.26
STUB_OFFSET = 0.45  # stubs rise left of a slot centre and drop right of it, so two rows can share a channel
BUS_WIDTH = 0.4
BUS_PITCH = 0.75
RISER_PITCH = 0.8
TAP_WIDTH = 0.6
END_GAP = 0.75  # end dummy diffusion to the tap beside it
SPLIT = 0.4  # two gate contacts in one slot sit this far either side of its centre


def slot_centre(x0, index):
    return x0 + index * SLOT + UNIT_W / 2


def via1(draw, x, y):
    draw.vias(x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def bus(draw, x0, x1, y):
    draw.rect(MET2, x0, y - BUS_WIDTH / 2, x1, y + BUS_WIDTH / 2)


def stub(draw, x, y_from, y_to, width=STUB_WIDTH):
    """Met1 from a strip at y_from to the met2 bus centred at y_to, with one via on the bus"""
    draw.rect(MET1, x - width / 2, min(y_from, y_to - 0.16), x + width / 2, max(y_from, y_to + 0.16))
    via1(draw, x, y_to)


def gate_contact(draw, x, y_gate, y_to, x_to=None):
    """Poly contact at (x, y_gate) with an li run to the bus at y_to, landing on it through mcon, met1 and via.

    The poly must already cover the contact with 0.08 um to spare. x_to moves the landing
    along the bus, for a short gate whose own strip stub runs too close to it.
    """
    draw.poly_contact(x - 0.085, y_gate - 0.085, x + 0.085, y_gate + 0.085)
    low, high = sorted((y_gate, y_to))
    draw.rect(LI, x - 0.115, low - 0.165, x + 0.115, high + 0.165)
    land = x if x_to is None else x_to
    if x_to is not None:
        draw.rect(LI, min(x, land) - 0.115, y_to - 0.165, max(x, land) + 0.115, y_to + 0.165)
    draw.mcons(land - 0.085, y_to - 0.085, land + 0.085, y_to + 0.085)
    draw.rect(MET1, land - 0.17, y_to - 0.2, land + 0.17, y_to + 0.2)
    via1(draw, land, y_to)


def riser(draw, x, y0, y1, taps):
    """Vertical met3 line with a via2 onto every bus it serves"""
    draw.rect(MET3, x - 0.2, y0 - 0.2, x + 0.2, y1 + 0.2)
    for y in taps:
        draw.vias2(x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def met1_to_met2(draw, x, y):
    """Via1 and a met2 pad under a riser's via2, for a met1 shape that the riser must reach"""
    via1(draw, x, y)
    draw.rect(MET2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def net_label(draw, layer, text, x, y):
    """Text alone on a metal, which names an inner net without making it a port"""
    draw.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


class UnitRow:
    """A row of PMOS units on the slot pitch, with dummies at both ends tied to the end taps.

    Each slot is "dummy", ("unit", gate nets by level) or ("contact", [(level, net, dx), ...]),
    where level 0 is the gate next to the source. Gates of one level and net are joined by poly
    across neighbouring slots, and a contact slot carries that poly to its contacts. Dummies sit
    only at the row's ends, and the block draws the taps beside them.
    """

    def __init__(self, draw, x0, y, kind, flip, slots):
        self.draw, self.x0, self.y, self.kind, self.flip = draw, x0, y, kind, flip
        self.slots = slots
        self.height = unit_height(kind)
        self.units = {}
        for index, slot in enumerate(slots):
            if slot == "dummy" or slot[0] == "unit":
                strips, gates = pmos_unit(draw, self.x(index), y, kind, flip, metal=slot != "dummy")
                self.units[index] = strips
                self.strips, self.gates = strips, gates
        last = len(slots) - 1
        draw.rect(PSDM, self.x(0) - 0.125, y - 0.125, self.x(last) + UNIT_W + 0.125, y + self.height + 0.125)
        self.join_gates()
        self.tie_dummies()

    def x(self, index):
        return self.x0 + index * SLOT

    def centre(self, index):
        return slot_centre(self.x0, index)

    def gate_middle(self, level):
        low, high = self.gates[level]
        return (low + high) / 2

    def strip_middle(self, which):
        """Centre of the "source", "middle" or "drain" strip"""
        order = {"source": 0, "middle": 1, "drain": -1}[which]
        low, high = self.strips[order]
        return (low + high) / 2

    def net(self, index, level):
        slot = self.slots[index]
        if slot == "dummy":
            return "dummy"
        if slot[0] == "unit":
            return slot[1][level]
        for contact_level, net, _ in slot[1]:
            if contact_level == level:
                return net
        return None

    def extent(self, index, level):
        slot = self.slots[index]
        if slot == "dummy" or slot[0] == "unit":
            return self.x(index) - 0.13, self.x(index) + UNIT_W + 0.13
        for contact_level, _, dx in slot[1]:
            if contact_level == level:
                middle = self.centre(index) + dx
                return middle - 0.165, middle + 0.165
        raise ValueError("slot has no contact on this level")

    def join_gates(self):
        for level, (low, high) in enumerate(self.gates):
            run = []
            for index in range(len(self.slots) + 1):
                net = self.net(index, level) if index < len(self.slots) else None
                if run and net != self.net(run[-1], level):
                    left = min(self.extent(i, level)[0] for i in run)
                    right = max(self.extent(i, level)[1] for i in run)
                    self.draw.rect(POLY, left, low, right, high)
                    run = []
                if net is not None:
                    run.append(index)

    def tie_dummies(self):
        """Tie every dummy terminal to the end tap's li, the gates through their own contacts"""
        draw = self.draw
        count = len(self.slots)
        left = [i for i in range(count) if all(self.slots[j] == "dummy" for j in range(i + 1))]
        right = [i for i in range(count) if all(self.slots[j] == "dummy" for j in range(i, count))]
        for group, side in ((left, -1), (right, 1)):
            if not group:
                continue
            first, last = min(group), max(group)
            edge = self.x(first) if side < 0 else self.x(last) + UNIT_W
            outer = edge + side * (END_GAP + 0.3)
            for level, (low, high) in enumerate(self.gates):
                middle = (low + high) / 2
                contact = edge + side * 0.415
                tip = edge + side * 0.6
                draw.rect(POLY, tip, low, self.x(last) + UNIT_W + 0.13 if side < 0 else self.x(first) - 0.13, high)
                draw.licons(contact - 0.085, middle - 0.085, contact + 0.085, middle + 0.085)
                draw.rect(NPC, contact - 0.185, middle - 0.185, contact + 0.185, middle + 0.185)
            draw.rect(LI, outer, self.y, edge + side * 0.2, self.y + self.height)
            for low, high in self.strips:
                middle = (low + high) / 2
                draw.rect(LI, edge + side * 0.2, middle - 0.085,
                          self.x(last) + UNIT_W if side < 0 else self.x(first), middle + 0.085)


def plain_device(draw, x, y, width, length, implant, gates=1, lengths=None):
    """A transistor with its gates running up the page and a contact strip beside each gate.

    width is the channel width, drawn upward from y, and lengths lists the gates of a stack
    from the left. Returns the strip centres and the gate centres in x. The gate poly stops
    0.13 um beyond the diffusion, and gate_pad carries it on to a contact.
    """
    lengths = lengths or [length] * gates
    total = UNIT_STRIP * (len(lengths) + 1) + sum(lengths)
    draw.rect(DIFF, x, y, x + total, y + width)
    draw.rect(implant, x - 0.125, y - 0.125, x + total + 0.125, y + width + 0.125)
    strips, centres = [], []
    left = x
    for index in range(len(lengths) + 1):
        middle = left + UNIT_STRIP / 2
        draw.licons(middle - 0.085, y + 0.1, middle + 0.085, y + width - 0.1)
        draw.rect(LI, middle - 0.11, y, middle + 0.11, y + width)
        draw.mcons(middle - 0.085, y + 0.1, middle + 0.085, y + width - 0.1)
        draw.rect(MET1, middle - 0.115, y, middle + 0.115, y + width)
        strips.append(middle)
        left += UNIT_STRIP
        if index < len(lengths):
            draw.rect(POLY, left, y - 0.13, left + lengths[index], y + width + 0.13)
            centres.append(left + lengths[index] / 2)
            left += lengths[index]
    return strips, centres


def gate_pad(draw, x, y_edge, side, length):
    """Poly from a gate's end at y_edge out to one contact, whose y it returns.

    side is +1 above the diffusion and -1 below it. A gate narrower than the contact's poly is
    widened 0.1 um clear of the diffusion. The contact stands 0.36 um off, so that its li keeps
    0.17 um from the strips' li.
    """
    y_contact = y_edge + side * 0.36
    low, high = sorted((y_edge, y_contact + side * 0.165))
    draw.rect(POLY, x - length / 2, low, x + length / 2, high)
    if length < 0.33:
        low, high = sorted((y_edge + side * 0.1, y_contact + side * 0.165))
        draw.rect(POLY, x - 0.165, low, x + 0.165, high)
    return y_contact


class Channels:
    """Horizontal met2 buses by channel and net, drawn last from every via that lands on them"""

    def __init__(self, draw):
        self.draw = draw
        self.bus_y = {}
        self.taps = {}  # (channel, net): x of every via onto that bus
        self.landings = {}  # (channel, net): (x, half width) of the met1 there

    def channel(self, name, y, nets):
        """Place the buses of one channel from y upward and return the top bus's y"""
        for index, net in enumerate(nets):
            self.bus_y[(name, net)] = y + index * BUS_PITCH
        return y + (len(nets) - 1) * BUS_PITCH

    def y(self, channel, net):
        return self.bus_y[(channel, net)]

    def land(self, channel, net, x, half):
        self.taps.setdefault((channel, net), []).append(x)
        self.landings.setdefault((channel, net), []).append((x, half))

    def up(self, row, index, which, channel, net):
        """Take a row's strip to a bus above it, left of the slot centre"""
        self.to_bus(row.centre(index) - STUB_OFFSET, row.strip_middle(which), channel, net, STUB_WIDTH)

    def down(self, row, index, which, channel, net):
        """Take a row's strip to a bus below it, right of the slot centre"""
        self.to_bus(row.centre(index) + STUB_OFFSET, row.strip_middle(which), channel, net, STUB_WIDTH)

    def contacts(self, row, channel):
        """Take every gate contact of the row's contact slots to its bus"""
        for index, slot in enumerate(row.slots):
            if slot != "dummy" and slot[0] == "contact":
                for level, net, dx in slot[1]:
                    self.gate_to_bus(row.centre(index) + dx, row.gate_middle(level), channel, net)

    def to_bus(self, x, y_from, channel, net, width=0.3):
        stub(self.draw, x, y_from, self.y(channel, net), width)
        self.land(channel, net, x, width / 2)

    def gate_to_bus(self, x, y_contact, channel, net, x_to=None):
        gate_contact(self.draw, x, y_contact, self.y(channel, net), x_to)
        self.land(channel, net, x if x_to is None else x_to, 0.17)

    def buses(self, reach=None):
        """Draw every bus from its first via to its last, or on to the x given in reach"""
        reach = reach or {}
        for (channel, net), xs in self.taps.items():
            xs = xs + reach.get((channel, net), [])
            bus(self.draw, min(xs) - 0.3, max(xs) + 0.3, self.y(channel, net))

        # Join landings of one net that meet from above and below closer than the met1 spacing.
        for (channel, net), landings in self.landings.items():
            y = self.y(channel, net)
            landings = sorted(set(landings))
            for (x0, half0), (x1, half1) in zip(landings, landings[1:]):
                if (x1 - half1) - (x0 + half0) < 0.3:
                    self.draw.rect(MET1, x0 - half0, y - 0.16, x1 + half1, y + 0.16)


def plain_row(draw, lines, x, y, devices, implant, channel, side, tap_edge, gap=0.8):
    """Plain devices from x rightward, each with its bottom at y and its gates running up the page.

    Each device is (width, gate lengths, strip nets, gate nets, options). A strip on "tap" is
    carried to the tap's edge at tap_edge, one on None is left alone, and any other goes to its
    bus in channel, on the side (+1 above, -1 below) where the gate contacts go too. The options
    "jog" (moves the gate landing along the bus), "labels" (inner net names by strip index) and
    "gap" (room after the device) are optional. Returns the x after the last device.
    """
    for width, lengths, strip_nets, gate_nets, options in devices:
        strips, gates = plain_device(draw, x, y, width, 0.0, implant, lengths=list(lengths))
        edge = y + width if side > 0 else y
        inner = y + width - 0.3 if side > 0 else y + 0.3
        for strip, net in zip(strips, strip_nets):
            if net == "tap":
                toward = y + 0.3 if tap_edge < y else y + width - 0.3
                beyond = tap_edge + (0.1 if tap_edge > y else -0.1)
                draw.rect(MET1, strip - 0.15, min(toward, beyond), strip + 0.15, max(toward, beyond))
            elif net is not None:
                lines.to_bus(strip, inner, channel, net)
        jog = options.get("jog")
        for gate, length, net in zip(gates, lengths, gate_nets):
            pad = gate_pad(draw, gate, edge, side, length)
            lines.gate_to_bus(gate, pad, channel, net, None if jog is None else gate + jog)
        for index, name in options.get("labels", {}).items():
            net_label(draw, MET1, name, strips[index], y + width / 2)
        x += UNIT_STRIP * (len(lengths) + 1) + sum(lengths) + options.get("gap", gap)
    return x

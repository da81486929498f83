"""Layout of bias: the master sink, the mirrors, both dividers, the vclamp follower, the precharge hold and the decoupling."""

import sys
from pathlib import Path

import gdstk

import kit
from kit import (CAPM, DIFF, LI, LICON, LVTN, MCON, MET1, MET2, MET3, MET4, NPC, NSDM, NWELL, POLY, POLY_RES,
                 PSDM, RPM, TAP, VIA3)

# MOS RULES
SD = 0.34  # source and drain region between gates
GAP = 0.35  # diffusion to gate bar, leaves 0.21 to the fingers of the other bar
BAR = 0.37
PAD = 0.5  # diffusion end to gate contact
FIRST = 0.85  # gate bar to first track
TRACK = 0.7
RING = 0.4
MARGIN = 0.6  # devices to guard ring

# RESISTORS
# Every unit is one straight res_high_po_0p35 bar with the kit's contact head, a 2 um licon slot
# on poly that runs 2.08 um past the body. The floor resistors of the schematic are drawn in 6.5 um
# units, the longest unit that puts both taps on a unit boundary. Series units merge in LVS.
BAR_PITCH = 0.8
HEAD = 2.08
RES_TRACK = 0.6
FLOOR_UNIT = 6.5  # 108 units, taps after 55 and 100
VCLAMP_UNIT = 13.0  # 27 units, tap after 10
VBN_UNIT = 12.5  # 8 units in series

# CAPACITORS
UNIT_CAP = 22.2
DECOUPLING = 100.0
CAP_GAP = 2.5
PLATE_INSET = 0.2  # capm to top plate
VIA3_PITCH = 2.0

# BUS
RAILS = ["VSS", "VDD", "ibias", "vbn", "vcn", "vbp", "clamp", "clamp_b", "vfloor", "floor_low", "floor_high",
         "vdiv", "vsense", "vclamp", "fold", "tail", "vcn_mid", "sample", "gateb", "track", "track_b", "vpre"]
PORTS = ["VDD", "VSS", "ibias", "clamp", "sample", "gateb", "vbn", "vcn", "vbp", "vclamp", "vpre", "vfloor", "vsense"]
RAIL_PITCH = 1.0


class Canvas(kit.Canvas):
    def __init__(self, cell):
        super().__init__(cell)
        self.attach = []  # (net, y, x) where a met2 line leaves for its rail
        self.drops = []  # (net, y, x) where a met4 line leaves for its rail

    def via3(self, x, y):
        self.box(VIA3, x, y, 0.2)
        self.box(MET3, x, y, 0.4)
        self.box(MET4, x, y, 0.4)

    # TRANSISTOR STRIP
    def strip(self, x0, y0, width, fingers, regions, sides, kind, lvt=False):
        """One diffusion with vertical gates. Each net leaves on a met2 line above or below, as sides says.
        The gates of one net join on a poly bar on their side, with the contact beyond the right end.
        A region named None is a shared node with no contact."""
        edges = [x0]
        for _, length in fingers:
            edges += [edges[-1] + SD, edges[-1] + SD + length]
        x1 = edges[-1] + SD
        y1 = y0 + width
        self.rect(DIFF, x0, y0, x1, y1)
        self.rect(NSDM if kind == "n" else PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        if lvt:
            self.rect(LVTN, x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
        bar = {"up": y1 + GAP + BAR / 2, "down": y0 - GAP - BAR / 2}
        sign = {"up": 1, "down": -1}
        pad = x1 + PAD

        # GATES
        for index, (net, _) in enumerate(fingers):
            left, right = edges[2 * index + 1], edges[2 * index + 2]
            if sides[net] == "up":
                self.rect(POLY, left, y0 - 0.13, right, bar["up"] + BAR / 2)
            else:
                self.rect(POLY, left, bar["down"] - BAR / 2, right, y1 + 0.13)
        for side in ("up", "down"):
            nets = {net for net, _ in fingers if sides[net] == side}
            assert len(nets) <= 1, nets
            for net in nets:
                first = min(edges[2 * index + 1] for index, (name, _) in enumerate(fingers) if name == net)
                y = bar[side]
                self.rect(POLY, first, y - BAR / 2, pad + 0.185, y + BAR / 2)
                self.poly_contact(pad, y)
                self.attach.append((net, y, pad))

        # SOURCE AND DRAIN
        tracks = {}
        for index, net in enumerate(regions):
            if net is None:
                continue
            side = sides[net]
            if (net, side) not in tracks:
                count = sum(1 for key in tracks if key[1] == side)
                tracks[(net, side)] = [bar[side] + sign[side] * (FIRST + count * TRACK), x1]
            y = tracks[(net, side)][0]
            x = edges[2 * index] + SD / 2
            low, high = self.cuts(x, y0, y1)
            self.rect(LI, x - 0.085, low - 0.1, x + 0.085, high + 0.1)
            if side == "up":
                self.rect(MET1, x - 0.13, low - 0.06, x + 0.13, y + 0.16)
            else:
                self.rect(MET1, x - 0.13, y - 0.16, x + 0.13, high + 0.06)
            self.via1(x, y)
            tracks[(net, side)][1] = min(tracks[(net, side)][1], x)
        for (net, _), (y, x) in tracks.items():
            self.attach.append((net, y, x))
        return x1 + PAD + 0.185

    def ring(self, xa, ya, xb, yb, kind, net):
        """Tap ring on li around the inner box, tied to its rail from the lower right corner."""
        implant = PSDM if kind == "p" else NSDM
        outer = (xa - RING, ya - RING, xb + RING, yb + RING)
        for x0, y0, x1, y1 in (
            (outer[0], outer[1], outer[2], ya),
            (outer[0], yb, outer[2], outer[3]),
            (outer[0], ya, xa, yb),
            (xb, ya, outer[2], yb),
        ):
            self.rect(TAP, x0, y0, x1, y1)
            self.rect(LI, x0, y0, x1, y1)
            self.rect(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        for y in (ya - RING / 2, yb + RING / 2):
            for k in range(int((outer[2] - outer[0] - 0.3) / 0.5)):
                self.box(LICON, outer[0] + 0.335 + k * 0.5, y, 0.17)
        for x in (xa - RING / 2, xb + RING / 2):
            for k in range(int((yb - ya - 0.3) / 0.5)):
                self.box(LICON, x, ya + 0.335 + k * 0.5, 0.17)
        x, y = xb + RING / 2, ya - RING / 2
        self.box(MCON, x, y, 0.17)
        self.via1(x, y)
        self.attach.append((net, y, x))
        return outer

    # RESISTOR BAR
    def resistor(self, x, y, length):
        """Body from y to y + length, heads below and above."""
        self.rect(POLY, x - 0.175, y - HEAD, x + 0.175, y + length + HEAD)
        self.rect(POLY_RES, x - 0.175, y, x + 0.175, y + length)
        for base, direction in ((y, -1), (y + length, 1)):
            self.rect(LICON, x - 0.095, base, x + 0.095, base + direction * 2.0)
            self.rect(LI, x - 0.175, base - direction * 0.08, x + 0.175, base + direction * HEAD)
            for k in range(6):
                self.box(MCON, x, base + direction * (0.1 + k * 0.36), 0.17)
            self.rect(MET1, x - 0.13, base - direction * 0.055, x + 0.13, base + direction * (HEAD - 0.025))

    # MIM CAPACITOR
    def capacitor(self, x, y, width, height):
        """capm with its met4 top plate and via3 array. The met3 bottom plate is the shared ground sheet."""
        self.rect(CAPM, x, y, x + width, y + height)
        self.rect(MET4, x + PLATE_INSET, y + PLATE_INSET, x + width - PLATE_INSET, y + height - PLATE_INSET)
        columns = int((width - 1.0) / VIA3_PITCH) + 1
        rows = int((height - 1.0) / VIA3_PITCH) + 1
        left = x + (width - (columns - 1) * VIA3_PITCH) / 2
        bottom = y + (height - (rows - 1) * VIA3_PITCH) / 2
        for column in range(columns):
            for row in range(rows):
                self.box(VIA3, left + column * VIA3_PITCH, bottom + row * VIA3_PITCH, 0.2)


# RESISTOR ROWS
def chain(prefix, count, start, end, taps):
    """(bottom net, top net) of each unit along a series string, whose current turns at every unit."""
    nodes = [start] + [taps.get(k, f"{prefix}{k}") for k in range(1, count)] + [end]
    return [(nodes[k], nodes[k + 1]) if k % 2 == 0 else (nodes[k + 1], nodes[k]) for k in range(count)]


def vclamp_order():
    """Positions 1 to 27 of the vclamp units in string order. The ten lower units sit symmetric about
    the centre among the seventeen upper ones, so a linear gradient leaves the ratio alone."""
    lower = [2, 5, 8, 11, 13, 15, 17, 20, 23, 26]
    upper = [p for p in range(1, 28) if p not in lower]
    return lower + upper[::-1]


def floor_order():
    """Positions 1 to 108 of the floor units in string order: 55 to floor_low, 45 to floor_high, 8 to VDD.
    The top eight are spread symmetric, and the rest are dealt out in mirrored pairs from the ends inwards."""
    top = [9, 22, 35, 48, 61, 74, 87, 100]
    rest = [p for p in range(1, 109) if p not in top]
    low, middle = [], []
    for index in range(49):
        pair = [rest[index], rest[99 - index]]
        if len(low) < round((index + 1) * 54 / 49):
            low += pair
        else:
            middle += pair
    low.append(rest[49])
    middle.append(rest[50])
    return sorted(low) + sorted(middle, reverse=True) + sorted(top)


def resistor_row(canvas, x0, y0, bars, external):
    """bars hold (position, length, bottom net, top net). The heads join on met2 tracks below and above
    the row, each net on a track of its own, and the nets in external run on to their rails."""
    terminals = {"down": {}, "up": {}}
    tallest = max(length for _, length, _, _ in bars)
    for position, length, bottom, top in bars:
        x = x0 + position * BAR_PITCH
        canvas.resistor(x, y0, length)
        terminals["down"].setdefault(bottom, []).append((x, y0 - 1.0))
        terminals["up"].setdefault(top, []).append((x, y0 + length + 1.0))
    left = x0 + min(p for p, _, _, _ in bars) * BAR_PITCH
    right = x0 + max(p for p, _, _, _ in bars) * BAR_PITCH
    canvas.rect(NPC, left - 0.27, y0 - HEAD - 0.095, right + 0.27, y0 + tallest + HEAD + 0.095)
    canvas.rect(PSDM, left - 0.285, y0 - HEAD - 0.11, right + 0.285, y0 + tallest + HEAD + 0.11)
    canvas.rect(RPM, left - 0.635, y0 - HEAD - 0.2, right + 0.635, y0 + tallest + HEAD + 0.2)

    # TRACK ASSIGNMENT
    # Left-edge packing: a track takes the next net that starts clear of the last one on it.
    extent = {}
    for side, sign, base in (("down", -1, y0 - HEAD), ("up", 1, y0 + tallest + HEAD)):
        spans = sorted((min(x for x, _ in points), net) for net, points in terminals[side].items())
        ends = []
        for start, net in spans:
            points = terminals[side][net]
            stop = float("inf") if net in external else max(x for x, _ in points)
            slot = next((k for k, end in enumerate(ends) if start - end > 0.5), None)
            if slot is None:
                slot = len(ends)
                ends.append(stop)
            ends[slot] = stop
            y = base + sign * (RES_TRACK + slot * RES_TRACK)
            for x, head in points:
                canvas.vline(MET1, x, head, y, 0.26)
                canvas.via1(x, y)
            if net in external:
                canvas.attach.append((net, y, start))
            else:
                canvas.hline(MET2, start - 0.16, stop + 0.16, y)
        extent[side] = base + sign * (len(ends) * RES_TRACK + 0.16)
    return extent["down"], extent["up"], right + 0.635


def draw_resistors(canvas, x0, y0):
    external = {"VSS", "VDD", "vdiv", "floor_low", "floor_high", "ibias", "vbn"}

    # FLOOR DIVIDER
    units = chain("floor", 108, "VSS", "VDD", {55: "floor_low", 100: "floor_high"})
    bars = [(0, FLOOR_UNIT, "VSS", "VSS"), (109, FLOOR_UNIT, "VSS", "VSS")]
    bars += [(position, FLOOR_UNIT) + unit for position, unit in zip(floor_order(), units)]
    body = y0 + MARGIN + 6 * RES_TRACK + HEAD
    bottom, top, right_a = resistor_row(canvas, x0 + MARGIN + 1.0, body, bars, external)

    # VBN FILTER AND VCLAMP DIVIDER
    # One row: the filter string, then the divider between dummies.
    units = chain("vbn", 8, "ibias", "vbn", {})
    bars = [(0, VBN_UNIT, "VSS", "VSS"), (9, VCLAMP_UNIT, "VSS", "VSS"), (37, VCLAMP_UNIT, "VSS", "VSS")]
    bars += [(1 + k, VBN_UNIT) + unit for k, unit in enumerate(units)]
    units = chain("div", 27, "VSS", "VDD", {10: "vdiv"})
    bars += [(9 + position, VCLAMP_UNIT) + unit for position, unit in zip(vclamp_order(), units)]
    body = top + 7 * RES_TRACK + HEAD
    _, top, right_b = resistor_row(canvas, x0 + MARGIN + 1.0, body, bars, external)

    ring = canvas.ring(x0 + MARGIN, bottom - MARGIN, max(right_a, right_b) + 1.0, top + MARGIN, "p", "VSS")
    return ring


# MOS GROUPS
def draw_group(canvas, x0, y0, strips, kind, net):
    """Strips stacked upwards inside one guard ring; returns the top of the group."""
    inner_x = x0 + RING
    y = y0 + RING + MARGIN
    right = inner_x
    for width, fingers, regions, sides, lvt in strips:
        reach = {}
        for side in ("up", "down"):
            count = len({region for region in regions if region and sides[region] == side})
            reach[side] = GAP + BAR + (FIRST - BAR / 2 + (count - 1) * TRACK + 0.16 if count else 0)
        right = max(right, canvas.strip(inner_x + MARGIN + 0.2, y + reach["down"], width, fingers, regions, sides,
                                        kind, lvt))
        y += reach["down"] + width + reach["up"] + 0.6
    outer = canvas.ring(inner_x, y0 + RING, right + MARGIN, y - 0.6 + MARGIN, "n" if kind == "p" else "p", net)
    if kind == "p":
        canvas.rect(NWELL, outer[0] - 0.2, outer[1] - 0.2, outer[2] + 0.2, outer[3] + 0.2)
        return outer[3] + 0.2
    return outer[3]


def pair_regions():
    drains = ["fold", "vclamp", "vclamp", "fold"]
    regions = ["tail"]
    for drain in drains:
        regions += [drain, "tail"]
    gates = {"fold": "vdiv", "vclamp": "vsense"}
    fingers = []
    for drain in drains:
        fingers += [(gates[drain], 0.5), (gates[drain], 0.5)]
    return fingers, regions


def draw_devices(canvas, x0, y0):
    # N GROUP
    nmos = [
        (0.42, [("track", 0.15)], ["vclamp", "vpre"], {"track": "down", "vclamp": "up", "vpre": "down"}, False),
        (0.42, [("track_b", 0.15)], ["track", "VSS"], {"track_b": "down", "track": "up", "VSS": "down"}, False),
        (0.42, [("sample", 0.15), ("gateb", 0.15)], ["VSS", "track_b", "VSS"],
         {"sample": "down", "gateb": "up", "VSS": "down", "track_b": "up"}, False),
        (0.42, [("clamp", 0.15), ("clamp_b", 0.15)], ["floor_high", "vfloor", "floor_low"],
         {"clamp": "down", "clamp_b": "up", "floor_high": "down", "vfloor": "up", "floor_low": "down"}, False),
        (0.42, [("clamp", 0.15)], ["clamp_b", "VSS"], {"clamp": "down", "clamp_b": "up", "VSS": "down"}, False),
        (0.42, [("vcn", 1.0)], ["vcn_mid", "VSS"], {"vcn": "up", "vcn_mid": "up", "VSS": "down"}, False),
        (1.0, [("vcn", 1.0)], ["vcn", "vcn_mid"], {"vcn": "down", "vcn_mid": "up"}, False),
        (2.0, [("ibias", 4.0), ("vcn", 1.0)], ["VSS", None, "ibias"],
         {"ibias": "down", "vcn": "up", "VSS": "down"}, False),
        (2.0, [("vbn", 4.0)], ["vbp", "VSS"], {"vbn": "down", "vbp": "up", "VSS": "down"}, False),
        (2.0, [("fold", 2.0)] * 4, ["fold", "VSS", "vclamp", "VSS", "fold"],
         {"fold": "down", "VSS": "down", "vclamp": "up"}, False),
    ]
    top = draw_group(canvas, x0, y0, nmos, "n", "VSS")

    # P GROUP ON VDD
    pmos = [
        (0.84, [("track_b", 0.15)], ["vclamp", "vpre"], {"track_b": "down", "vclamp": "up", "vpre": "down"}, False),
        (0.84, [("track_b", 0.15)], ["VDD", "track"], {"track_b": "down", "VDD": "down", "track": "up"}, False),
        (0.84, [("sample", 0.15), ("gateb", 0.15)], ["VDD", None, "track_b"],
         {"sample": "down", "gateb": "up", "VDD": "down", "track_b": "up"}, False),
        (0.84, [("clamp_b", 0.15), ("clamp", 0.15)], ["floor_high", "vfloor", "floor_low"],
         {"clamp": "down", "clamp_b": "up", "floor_high": "down", "vfloor": "up", "floor_low": "down"}, False),
        (0.84, [("clamp", 0.15)], ["VDD", "clamp_b"], {"clamp": "down", "clamp_b": "up", "VDD": "down"}, False),
        (2.0, [("vbp", 1.0)], ["VDD", "vcn"], {"vbp": "down", "VDD": "down", "vcn": "up"}, False),
        (4.0, [("vbp", 1.0)] * 5, ["VDD", "tail", "VDD", "tail", "VDD", "vbp"],
         {"vbp": "down", "VDD": "down", "tail": "up"}, False),
    ]
    top = draw_group(canvas, x0, top + 1.5, pmos, "p", "VDD")

    # INPUT PAIR IN ITS OWN WELL ON THE TAIL
    fingers, regions = pair_regions()
    sides = {"vdiv": "down", "vsense": "up", "tail": "up", "fold": "down", "vclamp": "down"}
    pair = [(10.0, fingers, regions, sides, True)]
    return draw_group(canvas, x0, top + 2.0, pair, "p", "tail")


# CAPACITORS
def draw_capacitors(canvas, x0, y0):
    """The decoupling with a column of 1 pF units on its right, a row above it and the precharge hold
    above that, all on one met3 ground sheet. Top plates leave on met4 to the right, through the gaps
    between units."""
    step = UNIT_CAP + CAP_GAP
    canvas.capacitor(x0, y0, DECOUPLING, DECOUPLING)
    canvas.drops.append(("vclamp", y0 + 2 * step - CAP_GAP / 2, x0 + DECOUPLING - PLATE_INSET))

    # COLUMN
    column_x = x0 + DECOUPLING + CAP_GAP
    for k, net in enumerate(["vdiv", "vdiv", "vbn", "vcn"]):
        canvas.capacitor(column_x, y0 + k * step, UNIT_CAP, UNIT_CAP)
        canvas.drops.append((net, y0 + k * step + UNIT_CAP / 2, column_x + UNIT_CAP - PLATE_INSET))

    # ROW
    row_y = y0 + DECOUPLING + CAP_GAP
    middle = row_y + UNIT_CAP / 2
    for k in range(4):
        canvas.capacitor(x0 + k * step, row_y, UNIT_CAP, UNIT_CAP)
    for k in (0, 2):
        canvas.hline(MET4, x0 + k * step + UNIT_CAP - 1.0, x0 + (k + 1) * step + 1.0, middle, 2.0)
    canvas.drops.append(("floor_high", middle, x0 + 3 * step + UNIT_CAP - PLATE_INSET))
    channel = row_y + UNIT_CAP + 2.0
    canvas.vline(MET4, x0 + step + UNIT_CAP / 2, middle, channel + 0.75, 2.0)
    canvas.drops.append(("floor_low", channel, x0 + step + UNIT_CAP / 2))

    # PRECHARGE HOLD
    hold_y = channel + 0.75 + CAP_GAP
    canvas.capacitor(x0, hold_y, DECOUPLING, DECOUPLING)
    canvas.drops.append(("vpre", hold_y + DECOUPLING / 2, x0 + DECOUPLING - PLATE_INSET))

    return hold_y + DECOUPLING + 1.0


def draw_bus(canvas, x0, top):
    """Vertical met3 rails, one a net. VSS comes first and joins the ground sheet, which runs from the
    origin to the bus and up to top."""
    rails = {net: x0 + index * RAIL_PITCH for index, net in enumerate(RAILS)}
    canvas.rect(MET3, 0, 0, x0, top)
    levels = {net: [] for net in RAILS}
    for net, y, x in canvas.attach:
        canvas.hline(MET2, x - 0.16, rails[net] + 0.2, y)
        canvas.via2(rails[net], y)
        levels[net].append(y)
    for net, y, x in canvas.drops:
        canvas.hline(MET4, x, rails[net] + 0.2, y, 1.5)
        canvas.via3(rails[net], y)
        levels[net].append(y)
    levels["VSS"] += [0, top]
    for net, x in rails.items():
        low, high = min(levels[net]), max(levels[net])
        canvas.vline(MET3, x, low - 0.2, max(high, low + 1.0) + 0.2)
        if net in PORTS:
            canvas.label(net, MET3, x, low)


def build():
    library = gdstk.Library("bias")
    cell = library.new_cell("bias")
    canvas = Canvas(cell)
    ring = draw_resistors(canvas, 0, 0)
    draw_devices(canvas, 0, ring[3] + 1.5)
    top = draw_capacitors(canvas, 1.0, 1.0)
    (_, _), (right, _) = cell.bounding_box()
    draw_bus(canvas, right + 1.0, top)
    return library


def main():
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/bias.gds")
    output.parent.mkdir(parents=True, exist_ok=True)
    library = build()
    library.write_gds(output)
    (x0, y0), (x1, y1) = library["bias"].bounding_box()
    print(f"{output}: {x1 - x0:.2f} um x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()

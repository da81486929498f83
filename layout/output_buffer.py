"""Layout of output_buffer: the two-stage Miller follower, its bias filter and the bus precharge gate."""

import sys
from pathlib import Path

import gdstk

import kit
from kit import (CAPM, DIFF, LI, LICON, LVTN, MCON, MET1, MET2, MET3, MET4, NPC, NSDM, NWELL, POLY, POLY_RES,
                 PSDM, RPM, TAP, VIA2, VIA3)

# RULE-DRIVEN DIMENSIONS
SD = 0.34  # source and drain region between gates
PAD = 0.40  # gate contact centre beyond the diffusion
TRACK = 0.32  # met2 track width
RAIL = 0.4  # met3 rail width
RING = 0.4  # guard ring tap width
MARGIN = 1.0  # diffusion to the inside of its guard ring
RES_PITCH = 0.83  # poly resistor bars side by side
RES_HEAD = 2.08  # poly beyond the resistor body at each end, contact included
MIM_ENCLOSURE = 0.2  # met3 bottom plate around capm

# DEVICE SIZES
PAIR_W, PAIR_L = 7.5, 0.7  # finger of the input pair, four a side
SINK_W = 7.5  # finger of a folding sink, four a side
CASCODE_W = 7.5  # finger of an nfet cascode, two a device
SINK_DIODE_W = 2.3
LOAD_W = 6.0  # finger of the load mirror, two a device
LOAD_L, LOAD_CASCODE_L = 2.0, 1.0
BIAS_W, BIAS_L = 1.0, 2.0  # sink and cascode bias sources
DRIVE_W, DRIVE_L = 10.0, 1.0  # one finger a drive unit
SOURCE_W, SOURCE_L = 4.0, 1.0  # one finger a source or tail unit
NULL_L = 3.0
BAR_L = 25.0  # every 50 um and 150 um resistor in straight bars of this length
FILTER_CAP = 32.0
MILLER_CAP = 22.0
SINK_CAP = 22.0

# FLOOR PLAN
# The first stage is a column on the left: sinks and nfet cascodes at the bottom, the pair above
# them and the load mirror under the bias filter capacitor, whose plate keeps met3 out of that
# area. Its resistors stand in a column further left. The second stage is in the middle, the Miller
# capacitor on the right with the sink filter capacitor above it.
ROW_X, SINK_X, RIGHT_X = 0.58, 4.10, 15.66  # pair, load and diode side cascode; sinks; other cascode
SINK_Y, DIODE_Y, PAIR_Y, LOAD_Y = 0.0, 8.9, 14.8, 28.07
BIAS_Y = LOAD_Y + LOAD_W + 1.33
SINK_RING_X1 = 19.5  # right inside edge of the sink ring
SINK_RING_Y1 = DIODE_Y + SINK_DIODE_W + PAD + 0.6  # top inside edge, above the sink diode's gate
LOAD_BIAS_RISER = -1.2  # met3, then met2, between the resistor column and the pair's well
RESISTOR_LINK_Y = 10.6
DRIVE_X = 23.88
ISLAND_GAP = 0.5
SOURCE_X, SOURCE_Y = 22.54, 13.8
RESISTOR_Y = -5.46
NULL_X = 37.0
STAGE_RESISTOR_X, STAGE_RESISTOR_Y = -4.98, 24.8
MILLER_X = 41.7
SINK_CAP_X, SINK_CAP_Y = 41.7, 24.0
FILTER_X, FILTER_Y = -7.6, 20.0
CHAIN_X, CHAIN_Y = 30.5, 35.5
BIAS_VIA_X = 29.6  # filtered bias up to met4, clear of the filter capacitor
INVERTER_X, PRECHARGE_X = -7.6, -5.6
PRECHARGE_N_Y, PRECHARGE_P_Y = 2.0, 6.0
FOLD_TRACKS = (1.0, 2.0)  # met2 over the sinks and over the pair, by fold
CASCODE_TRACK, MIDDLE_TRACK = 3.0, DIODE_Y + 0.4  # met2 over the cascodes and over the bias diodes
FEEDBACK_RAIL, VDD_RAIL, FIRST_RAIL, SINK_BIAS_RAIL, CASCODE_BIAS_RAIL = 20.0, 20.8, 21.6, 22.4, 23.2  # by x
HANDOFF_Y = 18.3  # met3 rails end here, their via pads 1.34 um clear of the filter capacitor
VDD_HANDOFF_Y = 19.0
SINK_GATE_STACK_X, SINK_GATE_Y, SINK_GATE_RISER_X = 4.77, 12.0, 40.5  # met4 route to the sink capacitor
TAIL_Y = 17.4  # one met2 line from the pair to the tail units
IN_VIA_STEP = 0.6  # in lands on the pair's gate bar right of the mirror line
OUT_RAIL, SUPPLY_RAIL = 39.6, -6.0
GROUND_Y = 4.4
FOLDS = ("fold1", "fold2")


class Canvas(kit.Canvas):
    rail = RAIL

    # VIAS
    def via2(self, x, y):
        self.box(VIA2, x, y, 0.2)
        self.box(MET2, x, y, 0.37)
        self.box(MET3, x, y, 0.4, 0.6)

    def via3(self, x, y):
        self.box(VIA3, x, y, 0.2)
        self.box(MET3, x, y, 0.4, 0.6)
        self.box(MET4, x, y, 0.5, 0.5)

    def stack(self, x, y, top=MET3):
        """Vias from met1 up to top, all at one point."""
        self.via1(x, y)
        self.via2(x, y)
        if top == MET4:
            self.via3(x, y)

    # GUARD RING
    def ring(self, xa, ya, xb, yb, kind, skip=()):
        """Tap ring on li around the inner box xa..xb by ya..yb; an n ring gets its well. A side in
        skip is left out where the ring abuts the side of another ring, which stands in for it."""
        implant = PSDM if kind == "p" else NSDM
        outer = (xa - RING, ya - RING, xb + RING, yb + RING)
        left = xa if "left" in skip else outer[0]
        right = xb if "right" in skip else outer[2]
        low = ya if "bottom" in skip else outer[1]
        high = yb if "top" in skip else outer[3]
        sides = {
            "bottom": (left, outer[1], right, ya),
            "top": (left, yb, right, outer[3]),
            "left": (outer[0], low, xa, high),
            "right": (xb, low, outer[2], high),
        }
        for name, (x0, y0, x1, y1) in sides.items():
            if name in skip:
                continue
            self.rect(TAP, x0, y0, x1, y1)
            self.rect(LI, x0, y0, x1, y1)
            self.rect(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
            if name in ("bottom", "top"):
                for k in range(int((x1 - x0 - 0.3) / 0.5)):
                    self.box(LICON, x0 + 0.335 + k * 0.5, (y0 + y1) / 2, 0.17)
            else:
                for k in range(int((yb - ya - 0.3) / 0.5)):
                    self.box(LICON, (x0 + x1) / 2, ya + 0.335 + k * 0.5, 0.17)
        if kind == "n":
            self.rect(NWELL, outer[0] - 0.2, outer[1] - 0.2, outer[2] + 0.2, outer[3] + 0.2)
        return outer

    def ring_tie(self, x, y):
        """Ring to a met2 track that crosses it."""
        self.box(MCON, x, y, 0.17)
        self.via1(x, y)


class Row:
    """One diffusion with vertical gates. Every gate net has its contacts on one side, joined by a
    met1 bar; source and drain leave on met2 tracks laid over the diffusion. Gates named in tied
    are shorted dummies, tied on li to the outer region beside them. The length is one value or one
    value a gate. Regions of the nets in light keep li alone over their length and get met1 only
    where a via lands."""

    def __init__(self, canvas, x0, y0, width, length, gates, regions, sides, kind, lvt=False, tied=(), light=()):
        self.canvas = canvas
        self.y0, self.y1 = y0, y0 + width
        self.regions = []
        lengths = length if isinstance(length, (list, tuple)) else [length] * len(gates)
        spans = []
        x = x0
        for index, net in enumerate(regions):
            self.regions.append((net, x + SD / 2))
            if index < len(gates):
                spans.append((gates[index], x + SD, x + SD + lengths[index]))
                x += SD + lengths[index]
        self.x0, self.x1 = x0, x + SD
        canvas.rect(DIFF, self.x0, self.y0, self.x1, self.y1)
        canvas.rect(NSDM if kind == "n" else PSDM, self.x0 - 0.125, self.y0 - 0.125, self.x1 + 0.125, self.y1 + 0.125)
        if lvt:
            canvas.rect(LVTN, self.x0 - 0.18, self.y0 - 0.18, self.x1 + 0.18, self.y1 + 0.18)

        # SOURCE AND DRAIN
        self.strips = {}
        for net, x in self.regions:
            if net in light:
                count = max(1, int((width - 0.12 - 0.17) / kit.CUT_PITCH + 1e-9) + 1)
                low = self.y0 + (width - (count - 1) * kit.CUT_PITCH - 0.17) / 2
                for k in range(count):
                    canvas.box(LICON, x, low + 0.085 + k * kit.CUT_PITCH, 0.17)
                canvas.rect(LI, x - 0.085, low - 0.08, x + 0.085, low + (count - 1) * kit.CUT_PITCH + 0.25)
                self.strips[x] = None
                continue
            low, high = canvas.cuts(x, self.y0, self.y1)
            canvas.rect(LI, x - 0.085, low - 0.08, x + 0.085, high + 0.08)
            self.strips[x] = [low - 0.06, high + 0.06]
            canvas.rect(MET1, x - 0.13, low - 0.06, x + 0.13, high + 0.06)

        # GATES
        self.bars = {}
        for index, (net, left, right) in enumerate(spans):
            top = sides.get(net, "top") == "top"
            edge = self.y1 if top else self.y0
            y = edge + PAD if top else edge - PAD
            centre = (left + right) / 2
            canvas.rect(POLY, left, self.y0 - 0.13, right, self.y1 + 0.13)
            canvas.rect(POLY, left, edge, right, y)
            canvas.box(POLY, centre, y, max(right - left, 0.37), 0.33)
            canvas.box(LICON, centre, y, 0.17)
            canvas.box(NPC, centre, y, 0.37)
            canvas.box(LI, centre, y, 0.33)
            if index in tied:
                region = self.regions[0][1] if index == 0 else self.regions[-1][1]
                canvas.rect(LI, region - 0.085, edge - (0.3 if top else -0.3), region + 0.085, y)
                canvas.rect(LI, min(region, centre) - 0.085, y - 0.165, max(region, centre) + 0.085, y + 0.165)
                continue
            canvas.box(MCON, centre, y, 0.17)
            bar = self.bars.setdefault(net, [centre, centre, y])
            bar[0], bar[1] = min(bar[0], centre), max(bar[1], centre)
        for net, (xa, xb, y) in self.bars.items():
            canvas.hline(MET1, xa - 0.16, xb + 0.16, y)

    def xs(self, net):
        return [x for name, x in self.regions if name == net]

    def via(self, x, y):
        """Via1 on the region at x, its met1 strip stretched to reach y."""
        self.canvas.via1(x, y)
        if self.strips[x] is None:
            self.canvas.box(MCON, x, y, 0.17)
            self.canvas.box(MET1, x, y, 0.26, 0.5)
            return
        strip = self.strips[x]
        strip[0], strip[1] = min(strip[0], y - 0.16), max(strip[1], y + 0.16)
        self.canvas.rect(MET1, x - 0.13, strip[0], x + 0.13, strip[1])

    def strap(self, x, y):
        """The met1 strip of the region at x stretched to y, with no via."""
        strip = self.strips[x]
        strip[0], strip[1] = min(strip[0], y - 0.16), max(strip[1], y + 0.16)
        self.canvas.rect(MET1, x - 0.13, strip[0], x + 0.13, strip[1])

    def to_ring(self, x, y):
        """Li from the region at x straight out to a ring edge at y."""
        self.canvas.rect(LI, x - 0.085, min(self.y0, y), x + 0.085, max(self.y1, y))

    def bar(self, net, reach):
        """The gate bar of net, stretched to x = reach."""
        xa, xb, y = self.bars[net]
        self.canvas.hline(MET1, min(xa, reach) - 0.16, max(xb, reach) + 0.16, y)
        return y

    def guard(self, kind, side=0.8, end=MARGIN):
        return self.canvas.ring(self.x0 - side, self.y0 - end, self.x1 + side, self.y1 + end, kind)


def track(rows, net, y, reach=(), width=TRACK):
    """Met2 track at y with a via on every region of net in rows, stretched to the x values in reach."""
    xs = []
    for row in rows:
        for x in row.xs(net):
            row.via(x, y)
            xs.append(x)
    span = xs + list(reach)
    rows[0].canvas.hline(MET2, min(span) - 0.16, max(span) + 0.16, y, width)
    return y


class Resistors:
    """Straight res_high_po_0p35 bars side by side, with their implants and a p tap ring."""

    def __init__(self, canvas, x0, y_centre, length, count, skip=()):
        self.canvas = canvas
        self.xs = [x0 + k * RES_PITCH for k in range(count)]
        half = length / 2
        self.top_y = y_centre + half + 1.0  # on the met1 of each head
        self.bottom_y = y_centre - half - 1.0
        for x in self.xs:
            canvas.rect(POLY, x - 0.175, y_centre - half - RES_HEAD, x + 0.175, y_centre + half + RES_HEAD)
            canvas.rect(POLY_RES, x - 0.175, y_centre - half, x + 0.175, y_centre + half)
            canvas.rect(NPC, x - 0.27, y_centre - half - 2.175, x + 0.27, y_centre + half + 2.175)
            for sign in (-1, 1):
                inner = y_centre + sign * half
                outer = y_centre + sign * (half + 2.0)
                canvas.rect(LICON, x - 0.095, inner, x + 0.095, outer)
                canvas.rect(LI, x - 0.175, inner - sign * 0.08, x + 0.175, y_centre + sign * (half + RES_HEAD))
                canvas.rect(MET1, x - 0.125, inner - sign * 0.055, x + 0.125, y_centre + sign * (half + 2.05))
                for k in range(6):
                    canvas.box(MCON, x, inner + sign * (0.095 + k * 0.36), 0.17)
        xa, xb = self.xs[0] - 0.175 - 0.46, self.xs[-1] + 0.175 + 0.46
        ya, yb = y_centre - half - RES_HEAD - 0.2, y_centre + half + RES_HEAD + 0.2
        canvas.rect(RPM, xa, ya, xb, yb)
        self.outer = canvas.ring(xa - 0.02, ya - 0.28, xb + 0.02, yb + 0.28, "p", skip)
        canvas.rect(PSDM, self.outer[0] - 0.125, self.outer[1] - 0.125, self.outer[2] + 0.125, self.outer[3] + 0.125)

    def join(self, a, b, end):
        """Met1 between the heads of bars a and b at the top or the bottom end."""
        y = self.top_y if end == "top" else self.bottom_y
        self.canvas.hline(MET1, self.xs[a], self.xs[b], y, 0.5)

    def head(self, index, end):
        """Met1 point on the head of bar index at the top or the bottom end."""
        return self.xs[index], self.top_y if end == "top" else self.bottom_y

    def to_ring(self, index, end):
        """Head of bar index to the tap ring on li."""
        x = self.xs[index]
        y = self.outer[3] if end == "top" else self.outer[1]
        head = self.top_y if end == "top" else self.bottom_y
        self.canvas.rect(LI, x - 0.175, head, x + 0.175, y)


def mim(canvas, x0, y0, side):
    """cap_mim_m3_1 of side x side um with its lower left capm corner at x0, y0: met3 bottom plate,
    via3 over the whole capm and a met4 top plate. Returns the met3 plate."""
    canvas.rect(CAPM, x0, y0, x0 + side, y0 + side)
    plate = (x0 - MIM_ENCLOSURE, y0 - MIM_ENCLOSURE, x0 + side + MIM_ENCLOSURE, y0 + side + MIM_ENCLOSURE)
    canvas.rect(MET3, *plate)
    canvas.rect(MET4, x0 + 0.2, y0 + 0.2, x0 + side - 0.2, y0 + side - 0.2)
    count = int((side - 0.6) / 0.4)
    start = (side - (count - 1) * 0.4) / 2
    for i in range(count):
        for j in range(count):
            canvas.box(VIA3, x0 + start + i * 0.4, y0 + start + j * 0.4, 0.2)
    return plate


def build():
    library = gdstk.Library("output_buffer")
    top = library.new_cell("output_buffer")
    canvas = Canvas(top)

    # FOLDING SINKS
    # Four fingers a side in pairs on shared drains as A B B A, so each fold has two inner drain
    # regions. Fingers of 7.5 um keep the sinks in the model bin of the 30 um device. Fold regions
    # here, on the cascodes and on the pair carry met1 only at their vias, because the fold
    # capacitance sets the non-dominant poles. The gates are contacted below the row to leave its
    # top edge to the cascode bias line.
    sink = Row(canvas, SINK_X, SINK_Y, SINK_W, 1.0, ["sink_gate"] * 8,
               ["VSS", "fold1", "VSS", "fold2", "VSS", "fold2", "VSS", "fold1", "VSS"],
               {"sink_gate": "bottom"}, "n", light=FOLDS)

    # NFET CASCODES AND BIAS DIODES
    # Each cascode is two 7.5 um fingers around its fold region, in the bin of the 15 um device, at
    # either end of the sink row. The diode side cascode is on the left, next to the load resistor,
    # because its drain (load_bias) is the most sensitive node of the stage. The bias diodes sit
    # above the sinks in the same ring.
    islands = {}
    for name, x, regions in (("cascode1", ROW_X, ["load_bias", "fold1", "load_bias"]),
                             ("cascode2", RIGHT_X, ["first", "fold2", "first"])):
        islands[name] = Row(canvas, x, SINK_Y, CASCODE_W, 1.0, ["cas_bias"] * 2, regions, {}, "n", light=regions)
    canvas.rect(NSDM, ROW_X - 0.125, SINK_Y - 0.125, islands["cascode2"].x1 + 0.125, SINK_Y + SINK_W + 0.125)
    x = SINK_X
    for name, width, length, gates, regions, sides in (
            ("sink_diode", SINK_DIODE_W, 1.0, ["sink_bias"], ["VSS", "sink_bias"], {}),
            ("cascode_diode", 2.0, 1.0, ["cas_bias"], ["cas_mid", "cas_bias"], {"cas_bias": "bottom"}),
            ("cascode_triode", 0.42, 1.2, ["cas_bias"], ["cas_mid", "VSS"], {"cas_bias": "bottom"})):
        islands[name] = Row(canvas, x, DIODE_Y, width, length, gates, regions, sides, "n")
        x = islands[name].x1 + ISLAND_GAP
    canvas.rect(NSDM, SINK_X - 0.125, DIODE_Y - 0.125, x - ISLAND_GAP + 0.125, DIODE_Y + SINK_DIODE_W + 0.125)
    triode = islands["cascode_triode"]
    triode.strap(triode.xs("VSS")[0], MIDDLE_TRACK)
    sink_ring = canvas.ring(ROW_X - 0.8, SINK_Y - MARGIN, SINK_RING_X1, SINK_RING_Y1, "p")

    # INPUT PAIR
    # A (gate on out) and B (gate on in) in pairs of fingers as A B B A, with shorted dummies on
    # tail at the ends, in a well of their own on tail. Fingers of 7.5 um keep the pair in the model
    # bin of the 30 um device.
    pair_gates = ["tail", "out", "out", "in", "in", "in", "in", "out", "out", "tail"]
    pair_regions = ["tail", "tail", "fold1", "tail", "fold2", "tail", "fold2", "tail", "fold1", "tail", "tail"]
    pair = Row(canvas, ROW_X, PAIR_Y, PAIR_W, PAIR_L, pair_gates, pair_regions, {"out": "bottom"}, "p", lvt=True,
               tied=(0, 9), light=FOLDS)
    pair_ring = pair.guard("n")

    # LOAD MIRROR AND BIAS SOURCES
    # Each load device and its cascode share a diffusion, two fingers a side as A B B A. The split
    # leaves the model bin: a 6 um finger simulates with the 5 to 7 um lvt models, while the 12 um
    # schematic devices use the 7 um and wider ones. Both sides move together, so the mirror stays
    # matched. The sink and cascode bias sources sit in the same VDD well above.
    load = Row(canvas, ROW_X, LOAD_Y, LOAD_W,
               [LOAD_CASCODE_L, LOAD_L, LOAD_L, LOAD_CASCODE_L, LOAD_CASCODE_L, LOAD_L, LOAD_L, LOAD_CASCODE_L],
               ["load_bias", "mirror", "mirror", "load_bias", "load_bias", "mirror", "mirror", "load_bias"],
               ["mirror", "load1", "VDD", "load2", "first", "load2", "VDD", "load1", "mirror"],
               {"load_bias": "bottom"}, "p", lvt=True, light=("load1", "load2", "first"))
    bias = Row(canvas, ROW_X, BIAS_Y, BIAS_W, BIAS_L, ["vbp_filtered"] * 2, ["sink_bias", "VDD", "cas_bias"], {}, "p")
    load_ring = canvas.ring(load.x0 - 0.8, LOAD_Y - MARGIN, load.x1 + 0.8, BIAS_Y + BIAS_W + MARGIN, "n")

    # DRIVE UNITS
    drive_gates = ["VSS"] + ["first"] * 8 + ["VSS"]
    drive_regions = ["VSS"] + ["VSS" if index % 2 == 0 else "out" for index in range(9)] + ["VSS"]
    drive = Row(canvas, DRIVE_X, 0.0, DRIVE_W, DRIVE_L, drive_gates, drive_regions, {"first": "bottom"}, "n",
                tied=(0, 9))
    drive_ring = drive.guard("p")

    # TAIL AND SOURCE UNITS
    # One row on the filtered bias: the two tail units next to the pair, then the eight source units.
    source_gates = ["VDD"] + ["vbp_filtered"] * 10 + ["VDD"]
    source_regions = ["VDD", "VDD", "tail", "VDD"] + ["out" if index % 2 == 0 else "VDD" for index in range(8)]
    source = Row(canvas, SOURCE_X, SOURCE_Y, SOURCE_W, SOURCE_L, source_gates, source_regions + ["VDD"],
                 {"VDD": "bottom"}, "p", tied=(0, 11))
    source_ring = source.guard("n")

    # FOLDS
    # Each fold has one met2 track over the sinks and its cascode and one over the pair, joined by
    # a met3 rail at the pair's drain of that fold nearest its cascode.
    for net, offset, island, end in (("fold1", FOLD_TRACKS[0], "cascode1", 0),
                                     ("fold2", FOLD_TRACKS[1], "cascode2", -1)):
        rail = pair.xs(net)[end]
        rows_y = [track([sink, islands[island]], net, SINK_Y + offset, [rail]), track([pair], net, PAIR_Y + offset)]
        for y in rows_y:
            canvas.via2(rail, y)
        canvas.vline(MET3, rail, rows_y[0], rows_y[-1])

    # TAIL
    tail_ties = [pair_ring[0] + RING / 2, pair_ring[2] - RING / 2]
    track([pair, source], "tail", TAIL_Y, tail_ties)
    for x in tail_ties:
        canvas.ring_tie(x, TAIL_Y)

    # GROUND
    # One met2 line ties the sink and drive rings, the sinks and the drive sources. The resistor
    # and precharge rings abut or strap to these two.
    track([sink], "VSS", GROUND_Y)
    track([drive], "VSS", 1.2, [drive_ring[0] + RING / 2, drive_ring[2] - RING / 2])
    track([drive], "VSS", GROUND_Y)
    for x in (drive_ring[0] + RING / 2, drive_ring[2] - RING / 2):
        canvas.ring_tie(x, 1.2)
        canvas.ring_tie(x, GROUND_Y)
    for x in (sink_ring[0] + RING / 2, sink_ring[2] - RING / 2):
        canvas.ring_tie(x, GROUND_Y)
    canvas.hline(MET2, sink_ring[0] + RING / 2, drive_ring[2] - RING / 2, GROUND_Y)
    canvas.label("VSS", MET2, (sink_ring[2] + drive_ring[0]) / 2, GROUND_Y)
    for row in (islands["sink_diode"], islands["cascode_triode"]):
        row.to_ring(row.xs("VSS")[0], sink_ring[3] - RING)

    # CASCODE BIAS
    # A met2 line above the sinks joins both cascode gates, the diode gates and the rail.
    cascode_gate_y = islands["cascode1"].bars["cas_bias"][2]
    diode = islands["cascode_diode"]
    diode_gate_y = diode.bars["cas_bias"][2]
    gate_xs = [islands[name].bars["cas_bias"][0] for name in ("cascode1", "cascode2")]
    for x in gate_xs:
        canvas.via1(x, cascode_gate_y)
    canvas.hline(MET2, gate_xs[0], CASCODE_BIAS_RAIL, cascode_gate_y)
    canvas.hline(MET1, diode.bars["cas_bias"][0] - 0.16, triode.bars["cas_bias"][1] + 0.16, diode_gate_y)
    canvas.via1(diode.bars["cas_bias"][0], diode_gate_y)
    canvas.vline(MET2, diode.bars["cas_bias"][0], cascode_gate_y, diode_gate_y, TRACK)
    diode.strap(diode.xs("cas_bias")[0], diode_gate_y)
    track([diode, triode], "cas_mid", MIDDLE_TRACK)
    canvas.via2(CASCODE_BIAS_RAIL, cascode_gate_y)
    canvas.vline(MET3, CASCODE_BIAS_RAIL, cascode_gate_y, HANDOFF_Y)

    # SINK BIAS
    sink_diode = islands["sink_diode"]
    sink_bias_y = sink_diode.bar("sink_bias", sink_diode.xs("sink_bias")[0])
    sink_diode.via(sink_diode.xs("sink_bias")[0], sink_bias_y)
    canvas.via2(SINK_BIAS_RAIL, sink_bias_y)
    canvas.vline(MET3, SINK_BIAS_RAIL, sink_bias_y, HANDOFF_Y)

    # FIRST STAGE OUTPUT
    # The met3 rail runs from the drive gates up to the handoff, and met2 carries it on under the
    # filter capacitor to the load cascode.
    first_y = track([islands["cascode2"]], "first", CASCODE_TRACK, [FIRST_RAIL])
    canvas.via2(FIRST_RAIL, first_y)
    canvas.stack(FIRST_RAIL, -PAD)
    canvas.hline(MET1, FIRST_RAIL, drive.bars["first"][0], -PAD)
    canvas.vline(MET3, FIRST_RAIL, -PAD, HANDOFF_Y)

    # RAILS UNDER THE FILTER CAPACITOR
    for x in (FIRST_RAIL, SINK_BIAS_RAIL, CASCODE_BIAS_RAIL):
        canvas.via2(x, HANDOFF_Y)
    load_first_y = track([load], "first", LOAD_Y + 1.5, [FIRST_RAIL])
    canvas.vline(MET2, FIRST_RAIL, HANDOFF_Y, load_first_y, TRACK)
    bias_sink_y = track([bias], "sink_bias", BIAS_Y + 0.25, [SINK_BIAS_RAIL])
    bias_cascode_y = track([bias], "cas_bias", BIAS_Y + 0.75, [CASCODE_BIAS_RAIL])
    canvas.vline(MET2, SINK_BIAS_RAIL, HANDOFF_Y, bias_sink_y, TRACK)
    canvas.vline(MET2, CASCODE_BIAS_RAIL, HANDOFF_Y, bias_cascode_y, TRACK)

    # LOAD MIRROR WIRING
    track([load], "load1", LOAD_Y + 0.5)
    track([load], "load2", LOAD_Y + 1.0)
    mirror_y = load.bar("mirror", load.xs("mirror")[0])
    load.bar("mirror", load.xs("mirror")[-1])
    for x in load.xs("mirror"):
        load.strap(x, mirror_y)
    for x in load.xs("VDD"):
        load.to_ring(x, load_ring[1] + RING)
    bias.to_ring(bias.xs("VDD")[0], load_ring[3] - RING)

    # OUTPUT
    # The output leaves both rows on wide tracks to a short met3 strap, joined to the Miller
    # capacitor's bottom plate. Only the feedback to the pair runs back to the left.
    drive_out = [track([drive], "out", dy, [OUT_RAIL], 0.6) for dy in (6.6, 8.6)]
    source_out = track([source], "out", 0.9 + source.y0, [FEEDBACK_RAIL, OUT_RAIL], 0.6)
    for y in drive_out + [source_out]:
        canvas.via2(OUT_RAIL, y)
    feedback_y = pair.bar("out", FEEDBACK_RAIL)
    canvas.via1(FEEDBACK_RAIL, feedback_y)
    canvas.vline(MET2, FEEDBACK_RAIL, feedback_y, source_out, TRACK)

    # MILLER CAPACITOR AND NULLING RESISTOR
    miller = mim(canvas, MILLER_X, 0.0, MILLER_CAP)
    canvas.rect(MET3, OUT_RAIL - 0.5, drive_out[0] - 0.3, OUT_RAIL + 0.5, source_out + 0.3)
    canvas.rect(MET3, OUT_RAIL, drive_out[0] - 0.3, miller[0], source_out + 0.3)
    canvas.label("out", MET3, OUT_RAIL, (drive_out[1] + source_out) / 2)

    null = Resistors(canvas, NULL_X, RESISTOR_Y, NULL_L, 1, skip=("top",))
    canvas.hline(MET1, drive.bars["first"][1], null.xs[0], -PAD)
    canvas.vline(MET1, null.xs[0], -PAD, null.top_y, 0.3)
    canvas.stack(null.xs[0], null.bottom_y, MET4)
    canvas.hline(MET4, null.xs[0], miller[0] + 1.0, null.bottom_y, 0.8)
    canvas.vline(MET4, miller[0] + 1.0, null.bottom_y - 0.4, miller[1] + 1.5, 0.8)

    # LOAD AND SINK FILTER RESISTORS
    # Two bars make the 50 um load resistor and two the 50 um sink gate filter. All four ends
    # are at the bottom, next to the cascodes. Each extracted bar carries the model's contact
    # resistance of about 0.6 kOhm, so the load resistor simulates about 1% above the schematic.
    stage = Resistors(canvas, STAGE_RESISTOR_X, STAGE_RESISTOR_Y, BAR_L, 4)
    for a, b in ((0, 1), (2, 3)):
        stage.join(a, b, "top")
    canvas.rect(LI, stage.outer[2] - RING, stage.outer[1] + 0.1, sink_ring[0] + RING, stage.outer[1] + 0.3)

    x, y = stage.head(0, "bottom")
    canvas.vline(MET1, x, y, mirror_y, 0.3)
    canvas.hline(MET1, x, load.bars["mirror"][0], mirror_y)

    # The load_bias riser climbs on met3 from the cascode to the handoff and on met2 to the load.
    x, y = stage.head(1, "bottom")
    canvas.via1(x, RESISTOR_LINK_Y)
    canvas.hline(MET2, x, LOAD_BIAS_RISER, RESISTOR_LINK_Y)
    track([islands["cascode1"]], "load_bias", CASCODE_TRACK, [LOAD_BIAS_RISER])
    load_bias_y = load.bar("load_bias", LOAD_BIAS_RISER)
    for y in (CASCODE_TRACK, RESISTOR_LINK_Y, HANDOFF_Y):
        canvas.via2(LOAD_BIAS_RISER, y)
    canvas.vline(MET3, LOAD_BIAS_RISER, CASCODE_TRACK, HANDOFF_Y)
    canvas.via1(LOAD_BIAS_RISER, load_bias_y)
    canvas.vline(MET2, LOAD_BIAS_RISER, HANDOFF_Y, load_bias_y, TRACK)

    x, y = stage.head(2, "bottom")
    canvas.via1(x, y)
    canvas.vline(MET2, x, sink_bias_y, y, TRACK)
    canvas.hline(MET2, x, SINK_BIAS_RAIL, sink_bias_y)

    x, y = stage.head(3, "bottom")
    sink_gate_y = sink.bar("sink_gate", x)
    canvas.vline(MET1, x, sink_gate_y, y, 0.3)

    # SINK GATE CAPACITOR
    # It is placed above the Miller capacitor. Its bottom plate meets the bias filter's resistor
    # ring, and the sink gates reach its top plate on met4.
    sink.bar("sink_gate", SINK_GATE_STACK_X)
    canvas.stack(SINK_GATE_STACK_X, sink_gate_y, MET4)
    sink_plate = mim(canvas, SINK_CAP_X, SINK_CAP_Y, SINK_CAP)
    canvas.vline(MET4, SINK_GATE_STACK_X, sink_gate_y - 0.25, SINK_GATE_Y + 0.4, 0.8)
    canvas.hline(MET4, SINK_GATE_STACK_X - 0.4, SINK_GATE_RISER_X + 0.4, SINK_GATE_Y, 0.8)
    canvas.vline(MET4, SINK_GATE_RISER_X, SINK_GATE_Y - 0.4, SINK_CAP_Y + 1.3, 0.8)
    canvas.hline(MET4, SINK_GATE_RISER_X - 0.4, SINK_CAP_X + 1.0, SINK_CAP_Y + 1.0, 0.8)

    # SUPPLY
    vdd_y = track([source], "VDD", 2.0 + source.y0, [VDD_RAIL, source_ring[0] + RING / 2, source_ring[2] - RING / 2])
    for x in (source_ring[0] + RING / 2, source_ring[2] - RING / 2):
        canvas.ring_tie(x, vdd_y)
    canvas.via2(VDD_RAIL, vdd_y)
    load_tie = (load_ring[2] - RING / 2, LOAD_Y + 0.2)
    canvas.ring_tie(*load_tie)
    canvas.hline(MET2, load_tie[0], VDD_RAIL, load_tie[1])
    canvas.via2(VDD_RAIL, VDD_HANDOFF_Y)
    canvas.vline(MET2, VDD_RAIL, VDD_HANDOFF_Y, load_tie[1], TRACK)

    # BIAS FILTER
    # The capacitor's bottom plate is VDD, the reference of the pfet gates it holds.
    filter_plate = mim(canvas, FILTER_X, FILTER_Y, FILTER_CAP)
    canvas.vline(MET3, VDD_RAIL, vdd_y, filter_plate[1] + 0.5)
    canvas.label("VDD", MET3, VDD_RAIL, (vdd_y + filter_plate[1]) / 2)

    chain = Resistors(canvas, CHAIN_X, CHAIN_Y, BAR_L, 8)
    for a in range(7):
        chain.join(a, a + 1, "top" if a % 2 == 0 else "bottom")
    bias_y = source.bars["vbp_filtered"][2]
    canvas.vline(MET1, chain.xs[0], bias_y, chain.bottom_y, 0.3)
    canvas.stack(BIAS_VIA_X, bias_y, MET4)
    canvas.vline(MET4, BIAS_VIA_X, bias_y - 0.25, filter_plate[1] + 1.7, 0.8)
    canvas.hline(MET4, filter_plate[2] - 1.0, BIAS_VIA_X + 0.4, filter_plate[1] + 1.3, 0.8)
    canvas.label("vbp", MET1, chain.xs[-1], chain.bottom_y)
    ring_x = chain.outer[2] - 0.5
    for y in (chain.outer[1] + RING / 2, drive_ring[3] - RING / 2):
        canvas.ring_tie(ring_x, y)
        canvas.via2(ring_x, y)
    canvas.vline(MET3, ring_x, drive_ring[3] - RING / 2, chain.outer[1] + RING / 2)

    # The bias sources take the filtered bias from the met4 line beside the capacitor.
    bias_gate_y = bias.bar("vbp_filtered", BIAS_VIA_X)
    canvas.stack(BIAS_VIA_X, bias_gate_y, MET4)
    canvas.vline(MET4, BIAS_VIA_X, filter_plate[1] + 1.0, bias_gate_y + 0.25, 0.8)

    # The sink capacitor's bottom plate meets the chain ring's right side.
    plate_tie = (chain.outer[2] - RING / 2, SINK_CAP_Y + SINK_CAP / 2)
    canvas.ring_tie(*plate_tie)
    canvas.via2(*plate_tie)
    canvas.hline(MET3, plate_tie[0], sink_plate[0] + 0.5, plate_tie[1], 0.6)

    # PRECHARGE GATE AND ITS INVERTER
    # The pfet side sits in a VDD well of its own, far enough from the pair's well on tail.
    invn = Row(canvas, INVERTER_X, PRECHARGE_N_Y, 0.42, 0.15, ["pre"], ["VSS", "preb"], {}, "n")
    pren = Row(canvas, PRECHARGE_X, PRECHARGE_N_Y, 0.42, 0.35, ["pre"], ["vpre", "in"], {}, "n", lvt=True)
    invp = Row(canvas, INVERTER_X, PRECHARGE_P_Y, 0.84, 0.15, ["pre"], ["VDD", "preb"], {"pre": "bottom"}, "p")
    prep = Row(canvas, PRECHARGE_X, PRECHARGE_P_Y, 0.42, 0.35, ["preb"], ["vpre", "in"], {}, "p", lvt=True)
    n_ring = canvas.ring(invn.x0 - 0.8, invn.y0 - MARGIN, sink_ring[0], pren.y1 + MARGIN, "p", skip=("right",))
    p_ring = canvas.ring(invp.x0 - 0.8, invp.y0 - MARGIN, prep.x1 + 0.8, invp.y1 + MARGIN, "n")

    pre_y = invn.bars["pre"][2]
    canvas.hline(MET1, invn.bars["pre"][0] - 0.16, pren.bars["pre"][1] + 0.16, pre_y)
    canvas.vline(MET1, invn.bars["pre"][0], pre_y, invp.bars["pre"][2], 0.32)
    canvas.label("pre", MET1, invn.bars["pre"][0], (pre_y + invp.bars["pre"][2]) / 2)

    middle_n = invn.y0 + 0.21
    middle_p = {row: row.y0 + (row.y1 - row.y0) / 2 for row in (invp, prep)}
    for net in ("preb", "VSS"):
        invn.via(invn.xs(net)[0], middle_n)
    invp.via(invp.xs("preb")[0], middle_p[invp])
    invp.via(invp.xs("VDD")[0], middle_p[invp])
    canvas.vline(MET2, invn.xs("preb")[0], middle_n, middle_p[invp], 0.32)
    canvas.hline(MET1, invp.xs("preb")[0] - 0.16, prep.bars["preb"][1] + 0.16, prep.bars["preb"][2])
    canvas.vline(MET1, invp.xs("preb")[0], middle_p[invp], prep.bars["preb"][2], 0.32)

    for net in ("vpre", "in"):
        x = pren.xs(net)[0]
        pren.via(x, middle_n)
        prep.via(x, middle_p[prep])
    canvas.vline(MET2, pren.xs("vpre")[0], middle_n, middle_p[prep], 0.32)
    canvas.label("vpre", MET2, pren.xs("vpre")[0], (middle_n + middle_p[prep]) / 2)
    in_x = pren.xs("in")[0]
    in_y = pair.bar("in", in_x + IN_VIA_STEP)
    canvas.vline(MET2, in_x, middle_n, in_y, 0.32)
    canvas.hline(MET2, in_x - 0.16, in_x + IN_VIA_STEP, in_y)
    canvas.via1(in_x + IN_VIA_STEP, in_y)
    canvas.label("in", MET2, in_x, (middle_p[prep] + in_y) / 2)

    canvas.hline(MET2, n_ring[0] + RING / 2, invn.xs("VSS")[0], middle_n)
    canvas.ring_tie(n_ring[0] + RING / 2, middle_n)
    canvas.hline(MET2, p_ring[0] + RING / 2, invp.xs("VDD")[0], middle_p[invp])
    canvas.ring_tie(p_ring[0] + RING / 2, middle_p[invp])
    canvas.ring_tie(SUPPLY_RAIL, p_ring[3] - RING / 2)
    canvas.via2(SUPPLY_RAIL, p_ring[3] - RING / 2)
    canvas.vline(MET3, SUPPLY_RAIL, p_ring[3] - RING / 2, filter_plate[1] + 0.5)
    return library


def main():
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/output_buffer.gds")
    output.parent.mkdir(parents=True, exist_ok=True)
    library = build()
    library.write_gds(output)
    (x0, y0), (x1, y1) = library["output_buffer"].bounding_box()
    print(f"{output}: {x1 - x0:.2f} um x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()

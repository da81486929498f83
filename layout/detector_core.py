"""Layout of detector_core: four photodiode quadrants, their pixel devices and the column sinks."""

import os
import sys
from pathlib import Path

import gdstk

import kit
from kit import (CUT_PITCH, DIFF, LI, LICON, LVTN, MCON, MET1, MET2, MET3, NSDM, NWELL, POLY, PSDM, TAP,
                 snap)

# DEVICE SIZES
FOLLOWER_W, FOLLOWER_L, FOLLOWER_NF = 20.0, 1.0, 4
COL_FLOOR_W, COL_FLOOR_L, COL_FLOOR_NF = 20.0, 1.0, 4
PD_FLOOR_W, PD_FLOOR_L, PD_FLOOR_NF = 8.0, 0.5, 4
RESET_W, RESET_L, RESET_NF = 0.42, 0.5, 1
GATE_W, GATE_L, GATE_NF = 1.0, 0.15, 1
SINK_W, SINK_L = 2.0, 4.0
CASCODE_W, CASCODE_L = 2.0, 1.0
DIODES = 8  # cells per side of a quadrant

PNP_NAME = "sky130_fd_pr__pnp_05v5_W0p68L0p68"
PNP_GDS = "sky130A/libs.tech/klayout/pymacros/cells/fixed_devices/bjt/pnp/" + PNP_NAME + ".gds"
PNP_PITCH = 3.72  # outline of the kit cell, rings abut
PNP_OFFSET = 0.13  # outline corner in the kit cell

# RULE-DRIVEN DIMENSIONS
SD = 0.34  # source and drain region between gates
GAP = 0.30  # diffusion to gate bar
BAR = 0.37  # gate bar height
RING = 0.4  # guard ring tap width

# FLOOR PLAN
PD_BAR_X = 30.4
DRAIN_RAIL_X = 31.0
STRIP_X = 33.0
RAIL_X0 = 46.8
RAIL_PITCH = 1.0
RAILS = ["col_top", "col_bottom", "vfloor", "gateb", "rstb", "VDD", "VSS"]


class Canvas(kit.Canvas):
    """Draws into the top cell through a mirror, so that every quadrant is an exact image of Q1."""

    def row_cuts(self, xa, xb, y):
        """Licon and mcon row centred on y, inside xa..xb of diffusion or tap."""
        count = max(1, int((xb - xa - 0.12 - 0.17) / CUT_PITCH + 1e-9) + 1)
        span = (count - 1) * CUT_PITCH + 0.17
        first = xa + (xb - xa - span) / 2 + 0.085
        for k in range(count):
            self.box(LICON, first + k * CUT_PITCH, y, 0.17)
            self.box(MCON, first + k * CUT_PITCH, y, 0.17)

    # TRANSISTOR STRIP
    def strip(self, x0, y0, width, lengths, gates, regions, up, pads, kind, lvt):
        """One diffusion with vertical gates. Nets in up leave on a met2 bar above the diffusion,
        the other regions on a bar below the gate bar; each gate net has its contact at the side in pads."""
        edges = [x0]
        for length in lengths:
            edges += [edges[-1] + SD, edges[-1] + SD + length]
        x1 = edges[-1] + SD
        y1 = y0 + width
        self.rect(DIFF, x0, y0, x1, y1)
        self.rect(NSDM if kind == "n" else PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        if lvt:
            self.rect(LVTN, x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
        levels = {"up": y1 + 0.5, "gate": y0 - GAP - BAR / 2, "down": y0 - GAP - BAR - 0.66}
        bars = {}

        # SOURCE AND DRAIN
        for index, net in enumerate(regions):
            x = edges[2 * index] + SD / 2
            low, high = self.cuts(x, y0, y1)
            self.rect(LI, x - 0.085, low - 0.1, x + 0.085, high + 0.1)
            side = "up" if net in up else "down"
            y = levels[side]
            if side == "up":
                self.rect(MET1, x - 0.13, low - 0.06, x + 0.13, y + 0.16)
            else:
                self.rect(MET1, x - 0.13, y - 0.16, x + 0.13, high + 0.06)
            self.via1(x, y)
            span = bars.setdefault((net, side), [x, x, y])
            span[0], span[1] = min(span[0], x), max(span[1], x)

        # GATES
        groups = []
        for index, net in enumerate(gates):
            left, right = edges[2 * index + 1], edges[2 * index + 2]
            self.rect(POLY, left, levels["gate"] - BAR / 2, right, y1 + 0.13)
            if groups and groups[-1][0] == net:
                groups[-1][2] = right
            else:
                groups.append([net, left, right])
        for net, left, right in groups:
            y = levels["gate"]
            pad = x0 - 0.5 if pads[net] == "left" else x1 + 0.5
            self.rect(POLY, min(left, pad - 0.185), y - BAR / 2, max(right, pad + 0.185), y + BAR / 2)
            self.poly_contact(pad, y)
            bars[(net, "gate")] = [pad, pad, y]
        for (net, _), span in bars.items():
            self.hline(MET2, span[0] - 0.16, span[1] + 0.16, span[2])
        return {"bars": bars, "x1": x1, "bottom": levels["down"] - 0.16, "top": levels["up"] + 0.16}

    def ring(self, xa, ya, xb, yb, kind):
        """Tap ring on li, inner box xa..xb by ya..yb."""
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
        self.row_licons(outer[0], outer[2], ya - RING / 2)
        self.row_licons(outer[0], outer[2], yb + RING / 2)
        self.column_licons(xa - RING / 2, ya, yb)
        self.column_licons(xb + RING / 2, ya, yb)
        return outer

    def row_licons(self, xa, xb, y):
        count = int((xb - xa - 0.3) / 0.5)
        for k in range(count):
            self.box(LICON, xa + 0.25 + k * 0.5 + 0.085, y, 0.17)

    def column_licons(self, x, ya, yb):
        count = int((yb - ya - 0.3) / 0.5)
        for k in range(count):
            self.box(LICON, x, ya + 0.25 + k * 0.5 + 0.085, 0.17)


def load_pnp(library):
    source = gdstk.read_gds(Path(os.environ["PDK_ROOT"]) / PNP_GDS)
    cell = source[PNP_NAME]
    # Drop the kit cell's text and its terminal labels, which would name all four photodiodes alike.
    cell.remove(*cell.labels)
    cell.filter([(83, 44)], remove=True)
    library.add(cell)
    return cell


def draw_quadrant(canvas, pnp, sx, sy, col_rail_x):
    """Q1 in its own coordinates (upper right); the mirrors give Q2, Q3 and Q4."""
    canvas.sx, canvas.sy = sx, sy
    rotation = 3.141592653589793 if sx < 0 else 0
    reflect = (sx < 0) != (sy < 0)

    # PHOTODIODE CELLS
    for column in range(DIODES):
        for row in range(DIODES):
            x = column * PNP_PITCH - PNP_OFFSET
            y = row * PNP_PITCH - PNP_OFFSET
            canvas.cell.add(gdstk.Reference(pnp, (snap(sx * x), snap(sy * y)), rotation=rotation, x_reflection=reflect))
            # base ring to emitter, on li
            canvas.rect(LI, x + 1.905, y + 2.385, x + 2.075, y + 2.675)

    # PD WIRING
    for row in range(DIODES):
        y = row * PNP_PITCH + PNP_PITCH / 2
        canvas.hline(MET1, 1.445, PD_BAR_X + 0.2, y, 0.4)
    pd_low = PNP_PITCH / 2 - 0.2
    pd_high = (DIODES - 0.5) * PNP_PITCH + 0.2
    canvas.vline(MET1, PD_BAR_X, pd_low, pd_high, 0.4)

    # PIXEL DEVICES
    attach = []
    left = []

    def route(strip, net, side, target):
        span = strip["bars"][(net, side)]
        if target == "pd":
            canvas.hline(MET2, PD_BAR_X, span[0], span[2])
            canvas.via1(PD_BAR_X, span[2])
        elif target == "drain":
            canvas.hline(MET2, DRAIN_RAIL_X, span[0], span[2])
            canvas.via2(DRAIN_RAIL_X, span[2])
            left.append(span[2])
        else:
            x = col_rail_x if net == "col" else rail_x(net)
            canvas.hline(MET2, span[1], x + 0.2, span[2])
            canvas.via2(x, span[2])
            attach.append((net, span[2]))

    pads = {"pd": "left", "vfloor": "right", "rstb": "right", "gateb": "right"}

    # P STACK
    reset = canvas.strip(STRIP_X, 3.9, RESET_W / RESET_NF, [RESET_L] * RESET_NF, ["rstb"] * RESET_NF,
                         alternate("pd", "VDD", RESET_NF), {"pd"}, pads, "p", False)
    gate = canvas.strip(STRIP_X, reset["top"] + 2.0, GATE_W / GATE_NF, [GATE_L] * GATE_NF, ["gateb"] * GATE_NF,
                        alternate("drain", "VDD", GATE_NF), {"drain"}, pads, "p", False)
    p_ring = canvas.ring(STRIP_X - 1.2, reset["bottom"] - 0.5, max(reset["x1"], gate["x1"]) + 1.2, gate["top"] + 0.5, "n")
    canvas.rect(NWELL, p_ring[0] - 0.2, p_ring[1] - 0.2, p_ring[2] + 0.2, p_ring[3] + 0.2)
    route(reset, "pd", "up", "pd")
    route(reset, "VDD", "down", None)
    route(reset, "rstb", "gate", None)
    route(gate, "drain", "up", "drain")
    route(gate, "VDD", "down", None)
    route(gate, "gateb", "gate", None)
    ring_stub(canvas, p_ring, "VDD", attach)

    # N STACK
    base = p_ring[3] + 0.2 + 1.0 + RING + 0.5 + 1.49
    floor = canvas.strip(STRIP_X, base, PD_FLOOR_W / PD_FLOOR_NF, [PD_FLOOR_L] * PD_FLOOR_NF, ["vfloor"] * PD_FLOOR_NF,
                         alternate("pd", "VDD", PD_FLOOR_NF), {"pd"}, pads, "n", True)
    # The follower and the column floor share drain and source, so they share one diffusion.
    # Their fingers must be equally wide: choose COL_FLOOR_NF to match after a size change.
    finger = FOLLOWER_W / FOLLOWER_NF
    if abs(COL_FLOOR_W / COL_FLOOR_NF - finger) > 1e-9:
        raise ValueError(f"column floor fingers of {COL_FLOOR_W / COL_FLOOR_NF} um, follower fingers of {finger} um")
    follower_gates = ["pd"] * FOLLOWER_NF + ["vfloor"] * COL_FLOOR_NF
    follower_lengths = [FOLLOWER_L] * FOLLOWER_NF + [COL_FLOOR_L] * COL_FLOOR_NF
    follower = canvas.strip(STRIP_X, floor["top"] + 2.0, finger, follower_lengths, follower_gates,
                            alternate("col", "drain", FOLLOWER_NF + COL_FLOOR_NF), {"col"}, pads, "n", True)
    n_ring = canvas.ring(STRIP_X - 1.2, floor["bottom"] - 0.5, follower["x1"] + 1.2, follower["top"] + 0.5, "p")
    route(floor, "pd", "up", "pd")
    route(floor, "VDD", "down", None)
    route(floor, "vfloor", "gate", None)
    route(follower, "pd", "gate", "pd")
    route(follower, "vfloor", "gate", None)
    route(follower, "drain", "down", "drain")
    route(follower, "col", "up", None)
    ring_stub(canvas, n_ring, "VSS", attach)
    canvas.vline(MET3, DRAIN_RAIL_X, min(left) - 0.2, max(left) + 0.2)
    canvas.label(f"pd{quadrant_number(sx, sy)}", MET1, PD_BAR_X, (pd_low + pd_high) / 2)
    return attach


def alternate(first, second, fingers):
    return [first if index % 2 == 0 else second for index in range(fingers + 1)]


def ring_stub(canvas, ring, net, attach):
    """Ring to its rail, along the bottom side of the ring."""
    y = ring[1] + RING / 2
    x = ring[2] - RING / 2
    canvas.box(MCON, x, y, 0.17)
    canvas.box(MET1, x, y, 0.32)
    canvas.via1(x, y)
    canvas.hline(MET2, x, rail_x(net) + 0.2, y)
    canvas.via2(rail_x(net), y)
    attach.append((net, y))


def rail_x(net):
    return RAIL_X0 + RAILS.index(net) * RAIL_PITCH


def quadrant_number(sx, sy):
    return {(1, 1): 1, (-1, 1): 2, (-1, -1): 3, (1, -1): 4}[(sx, sy)]


def draw_sinks(canvas, bottom):
    """Lower devices in one row and cascodes in one row above them, a column a quadrant, with a dummy at each end.
    Each column stacks the lower gate and the cascode gate on one diffusion, so the tail needs no contact."""
    canvas.sx = canvas.sy = 1
    order = [None, 2, 3, 4, 1, None]
    space = 1.2  # room for the gate contacts between the dummies and the row
    pitch = SINK_W + space
    half = len(order) * pitch / 2 - space / 2
    assert SINK_W == CASCODE_W
    lower = (bottom + SD, bottom + SD + SINK_L)
    upper = (lower[1] + SD, lower[1] + SD + CASCODE_L)
    top = upper[1] + SD
    drops = {}
    for index, quadrant in enumerate(order):
        x0 = -half + index * pitch
        x1 = x0 + SINK_W
        canvas.rect(DIFF, x0, bottom, x1, top)
        for y in (bottom + SD / 2, top - SD / 2) + ((lower[1] + SD / 2,) if quadrant is None else ()):
            canvas.row_cuts(x0, x1, y)
            canvas.rect(LI, x0, y - 0.085, x1, y + 0.085)
            canvas.rect(MET1, x0 - 0.03, y - 0.145, x1 + 0.03, y + 0.145)
        if quadrant is None:
            # dummy gates, drain and tail to ground, on the outer edge
            outer, sign = (x0, -1) if index == 0 else (x1, 1)
            canvas.rect(MET1, outer, bottom + 0.025, outer - sign * 0.3, top - 0.025)
            for ya, yb in (lower, upper):
                canvas.rect(POLY, x0 - 0.13 if sign > 0 else x0 - 0.685, ya, x1 + 0.685 if sign > 0 else x1 + 0.13, yb)
                pad = outer + sign * 0.5
                canvas.poly_contact(pad, (ya + yb) / 2, via=False)
                canvas.rect(MET1, pad, (ya + yb) / 2 - 0.16, outer, (ya + yb) / 2 + 0.16)
        else:
            x = (x0 + x1) / 2
            canvas.via1(x, top - SD / 2)
            canvas.via2(x, top - SD / 2)
            drops[quadrant] = (x, top - SD / 2)
    canvas.rect(NSDM, -half - 0.125, bottom - 0.125, half + 0.125, top + 0.125)
    ring = canvas.ring(-half - 1.2, bottom - 0.7, half + 1.2, top + 0.7, "p")
    canvas.rect(MET1, ring[0], bottom + SD / 2 - 0.145, ring[2], bottom + SD / 2 + 0.145)
    for sign in (-1, 1):
        canvas.box(MCON, sign * (ring[2] - RING / 2), bottom + SD / 2, 0.17)

    # GATE LINES
    inner = half - pitch
    for (ya, yb), net in ((lower, "vbn"), (upper, "vcn")):
        y = (ya + yb) / 2
        canvas.rect(POLY, -inner - 0.685, ya, inner + 0.685, yb)
        for sign in (-1, 1):
            canvas.poly_contact(sign * (inner + 0.5), y)
        canvas.hline(MET2, -ring[2] - 0.5, ring[2] + 0.5, y)
        canvas.label(net, MET2, -ring[2] - 0.3, y)
    return ring, drops


def build():
    library = gdstk.Library("detector_core")
    pnp = load_pnp(library)
    top = library.new_cell("detector_core")
    canvas = Canvas(top)

    # QUADRANTS
    attach = {}
    for sx, sy in ((1, 1), (-1, 1), (-1, -1), (1, -1)):
        col_rail = rail_x("col_top" if sy > 0 else "col_bottom")
        for net, y in draw_quadrant(canvas, pnp, sx, sy, col_rail):
            name = net if net != "col" else ("col_top" if sy > 0 else "col_bottom")
            attach.setdefault(name, set()).add(snap(sy * y))
    canvas.sx = canvas.sy = 1
    edge = DIODES * PNP_PITCH

    # ARRAY GROUND
    for y in (edge - 0.2525, -edge + 0.2525):
        canvas.hline(MET1, -edge, edge, y, 0.3)
        for k in range(int(2 * edge / 0.5)):
            canvas.box(MCON, -edge + 0.25 + k * 0.5, y, 0.17)
        for sign in (-1, 1):
            canvas.hline(MET1, sign * edge, sign * rail_x("VSS"), y, 0.3)
            canvas.via1(sign * rail_x("VSS"), y)
            canvas.via2(sign * rail_x("VSS"), y)
        attach["VSS"].add(snap(y))

    # QUADRANT SEAMS
    # The first pd rows of vertically neighbouring quadrants face each other on met1 across the
    # seam, which coupled pd1 to pd4 and pd2 to pd3 by 0.41 fF. A ground line on met1 over the
    # shared substrate rings of each seam, tied to them, stands between the rows.
    canvas.hline(MET1, -edge, edge, 0.0, 0.3)
    canvas.vline(MET1, 0.0, -edge, edge, 0.3)
    for k in range(int(2 * edge / 0.5)):
        position = -edge + 0.25 + k * 0.5
        if 0.3 < abs(position) < edge - 0.6:
            canvas.box(MCON, position, 0.0, 0.17)
            canvas.box(MCON, 0.0, position, 0.17)
    canvas.box(MCON, 0.0, 0.0, 0.17)

    # ARRAY SHIELD
    # A ground line on met2 runs along the top and the bottom edge of the array, so that the column
    # lines below it couple to no photodiode and the upper quadrants see the same edge as the lower ones.
    shield = edge + 1.0
    canvas.hline(MET2, -rail_x("VSS") - 0.2, rail_x("VSS") + 0.2, shield)
    for sign in (-1, 1):
        canvas.via2(sign * rail_x("VSS"), shield)
    attach["VSS"].add(snap(shield))

    # BUSES BELOW THE ARRAY
    col_level = {"col_top": -shield - 0.8, "col_bottom": -shield - 1.6}
    joins = ["VDD", "rstb", "gateb", "vfloor"]
    join_level = {"VSS": -shield}
    join_level.update({net: -shield - 2.4 - 0.8 * index for index, net in enumerate(joins)})
    sink_bottom = min(join_level.values()) - 1.6 - 6.2
    ring, drops = draw_sinks(canvas, sink_bottom)

    # RAILS
    for sign in (-1, 1):
        canvas.sx = sign
        for net in RAILS:
            levels = attach[net]
            low = col_level[net] if net in col_level else join_level[net]
            canvas.vline(MET3, rail_x(net), low - 0.2, max(levels) + 0.2)
            canvas.via2(rail_x(net), low)
            if sign > 0:
                text = {"col_top": "col1", "col_bottom": "col4"}.get(net, net)
            else:
                text = {"col_top": "col2", "col_bottom": "col3"}.get(net)
            if text:
                canvas.label(text, MET3, rail_x(net), low)
    canvas.sx = 1
    for net, y in join_level.items():
        canvas.hline(MET2, -rail_x(net) - 0.2, rail_x(net) + 0.2, y)
    for quadrant, (x, y) in drops.items():
        net = "col_top" if quadrant in (1, 2) else "col_bottom"
        rail = rail_x(net) * (1 if quadrant in (1, 4) else -1)
        level = col_level[net]
        canvas.hline(MET2, rail, x, level)
        canvas.via2(x, level)
        canvas.vline(MET3, x, y, level, 0.4)

    # SINK GROUND
    for sign in (-1, 1):
        x = sign * (ring[2] - RING / 2)
        y = ring[3] - RING / 2
        canvas.box(MCON, x, y, 0.17)
        canvas.box(MET1, x, y, 0.32)
        canvas.via1(x, y)
        canvas.via2(x, y)
        canvas.vline(MET3, x, y, join_level["VSS"], 0.4)
        canvas.via2(x, join_level["VSS"])
    return library


def main():
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/detector_core.gds")
    output.parent.mkdir(parents=True, exist_ok=True)
    library = build()
    library.write_gds(output)
    (x0, y0), (x1, y1) = library["detector_core"].bounding_box()
    print(f"{output}: {x1 - x0:.2f} um x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()

"""Layout of cds_clamp: the capacitor array of one quadrant above its switches, gates and feed resistor."""

import sys
from pathlib import Path

import gdstk

import kit
from kit import (CAPM, DIFF, LI, LICON, LVTN, MCON, MET1, MET2, MET3, MET4, NPC, NSDM, NWELL, POLY, POLY_RES,
                 PSDM, RPM, TAP, VIA3)

# UNIT CAPACITOR
CAP = 22.2  # capm side, 1 pF
GAP = 2.0  # capm to capm
PITCH = CAP + GAP
PLATE_INSET = 0.195  # met4 top plate inside capm
PLATE_MARGIN = 0.2  # met3 bottom plate beyond capm
EDGE = 1.2  # ground plate beyond the outer units
ISLAND_SPACE = 1.2  # between bottom plates of different nets
CLEAR4 = 0.45  # met4 wire to a top plate of another net

# ARRAY
# Inner units from the top row down: R reference, A and B coupling (two groups of three, each
# on its own bottom plate), H hold, D dummy. H sits at the centroid of the six coupling units.
# The inner array is ringed by dummies.
INNER = ["RRR", "RRR", "RRR", "RBB", "AHB", "AAD"]
COLUMNS = len(INNER[0]) + 2
ROWS = len(INNER) + 2

# CHANNELS
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.3
# Light arriving during a read-out moves col, X, vcr and vclamp while h and the bus must hold
# still. h and the bus therefore run in their own channel below the devices, and h crosses the
# upper channel on met4 over grounded met3.
TRACKS = ["vcr", "VSS", "x", "VDD", "vclamp", "feed_node", "read", "read_b", "sample", "sample_b",
          "clamp", "clamp_b", "rstb", "feed", "feed_b"]
LOWER_TRACKS = ["h", "bus"]
LOWER_SPACE = 1.2  # the bus runs clear of h, because the other three clamps hang on it too
PORTS = ["VSS", "VDD", "bus", "vclamp", "read", "sample", "clamp", "rstb"]
SHARED = ["VSS", "VDD", "bus", "vclamp", "sample", "clamp", "rstb"]  # run to both edges, for the clamp beside
TRACK_TOP = -3.3
LANDING = -2.3  # via3 landings of the array's wires, below the ground plate's edge

# HOLD SHIELD
# Every neighbour of the hold unit is a coupling unit. A grounded met4 ring stands in the gaps
# around it, nearer the coupling units than the hold plate, and h leaves at the lower right
# corner and drops beside the dummy column behind a ground strip.
SHIELD = 0.4
SHIELD_NARROW = 0.345  # below the hold unit, where the gap also holds the hold tab
HOLD_WIRE = 0.4
HOLD_DROP = 2 * PITCH + CAP - PLATE_INSET + 2 * CLEAR4 + SHIELD_NARROW + HOLD_WIRE / 2
DROP_SHIELD = 1.0  # met3 ground on each side of the h drop below the array

# DEVICES
# Each terminal leaves on its own met1 stub to the channel, so neighbouring stubs and gate pads
# sit at least 0.5 um apart.
TERMINAL_PITCH = 0.5
DEVICE_SPACE = 0.6
RING = 0.4
RING_MARGIN = 0.6
GATE_PAD = 0.5  # gate contact above the diffusion

NMOS = [
    ("clamp_b", ("clamp", 0.15), "VSS", 0.42, False),
    ("sample_b", ("sample", 0.15), "VSS", 0.42, False),
    ("read_b", ("read", 0.15), "VSS", 0.42, False),
    ("feed_b", ("feed", 0.15), "VSS", 0.42, False),
    ("feed", ("rstb", 0.15), None, ("clamp", 0.15), "VSS", 0.42, False),
    ("vclamp", ("feed", 0.15), "feed_node", 2.0, False),
    ("x", ("clamp", 0.35), "vcr", 2.0, True),
    ("x", ("sample", 0.35), "h", 1.0, True),
    ("h", ("read", 0.35), "bus", 0.42, True),
]
# The pfet row is drawn mirrored, so that both rows' hold and bus terminals face the h drop.
PMOS = [
    ("bus", ("read_b", 0.35), "h", 0.42, True),
    ("h", ("sample_b", 0.35), "x", 1.0, True),
    ("vcr", ("clamp_b", 0.35), "x", 2.0, True),
    ("feed_node", ("feed_b", 0.15), "vclamp", 2.0, False),
    ("VDD", ("clamp", 0.15), "feed", ("rstb", 0.15), "VDD", 0.42, False),
    ("VDD", ("feed", 0.15), "feed_b", 0.84, False),
    ("VDD", ("read", 0.15), "read_b", 0.84, False),
    ("VDD", ("sample", 0.15), "sample_b", 0.84, False),
    ("VDD", ("clamp", 0.15), "clamp_b", 0.84, False),
]
ROW_GAP = 2.05  # ring to the h drop

# FEED RESISTOR
# res_high_po_0p35 as the kit draws it, laid horizontally: body l = 15 um, heads with 0.19 um slot contacts
RES_BODY = 15.0
RES_HEAD = 2.08


class Canvas(kit.Canvas):
    def via3_array(self, x, y, columns, rows, pitch=0.4):
        for column in range(columns):
            for row in range(rows):
                self.box(VIA3, x + (column - (columns - 1) / 2) * pitch, y + (row - (rows - 1) / 2) * pitch, 0.2)

    def ring(self, xa, ya, xb, yb, kind):
        """Tap ring on li around the inner box xa..xb by ya..yb."""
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
        return outer


# CAPACITOR ARRAY

def unit_kind(column, row):
    inner_column, inner_row = column - 1, row - 1
    if 0 <= inner_column < COLUMNS - 2 and 0 <= inner_row < ROWS - 2:
        return INNER[len(INNER) - 1 - inner_row][inner_column]
    return "D"


def capm_box(column, row):
    x, y = column * PITCH, row * PITCH
    return x, y, x + CAP, y + CAP


def build_unit(library):
    """One 1 pF cap_mim_m3_1 with its via3 field, as the kit's own generator spaces it."""
    cell = library.new_cell("cds_clamp_mim_unit")
    canvas = Canvas(cell)
    canvas.rect(CAPM, 0, 0, CAP, CAP)
    canvas.rect(MET3, -PLATE_MARGIN, -PLATE_MARGIN, CAP + PLATE_MARGIN, CAP + PLATE_MARGIN)
    canvas.rect(MET4, PLATE_INSET, PLATE_INSET, CAP - PLATE_INSET, CAP - PLATE_INSET)
    count = int((CAP - 0.8 - 0.2) / 0.4 + 1e-9) + 1
    canvas.via3_array(CAP / 2, CAP / 2, count, count)
    return cell


def bottom_plates(canvas):
    """Coupling groups and the hold unit on islands of met3, everything else on one ground plate."""
    islands = {"A": [], "B": [], "H": []}
    for column in range(COLUMNS):
        for row in range(ROWS):
            kind = unit_kind(column, row)
            if kind not in islands:
                continue
            x0, y0, x1, y1 = capm_box(column, row)
            islands[kind].append(gdstk.rectangle((x0 - PLATE_MARGIN, y0 - PLATE_MARGIN), (x1 + PLATE_MARGIN, y1 + PLATE_MARGIN)))
            if unit_kind(column + 1, row) == kind:
                islands[kind].append(gdstk.rectangle((x1, y0 - PLATE_MARGIN), (x1 + GAP, y1 + PLATE_MARGIN)))
            if unit_kind(column, row + 1) == kind:
                islands[kind].append(gdstk.rectangle((x0 - PLATE_MARGIN, y1), (x1 + PLATE_MARGIN, y1 + GAP)))
            if kind == "H":
                # a tab on the right for the via2 that grounds the hold plate
                islands[kind].append(gdstk.rectangle((x1, y0 + CAP / 2 - 1.0), (x1 + 0.45, y0 + CAP / 2 + 1.0)))
    shapes = [shape for group in islands.values() for shape in group]
    merged = gdstk.boolean(shapes, [], "or", layer=MET3[0], datatype=MET3[1])
    canvas.cell.add(*merged)

    width = COLUMNS * PITCH - GAP
    height = ROWS * PITCH - GAP
    plate = gdstk.rectangle((-EDGE, -EDGE), (width + EDGE, height + EDGE))
    keep_out = gdstk.offset(merged, ISLAND_SPACE, join="miter")
    ground = gdstk.boolean(plate, keep_out, "not", layer=MET3[0], datatype=MET3[1])
    canvas.cell.add(*ground)


def strap(canvas, first, second, span=4.0):
    """met4 bridge between the top plates of two neighbouring units."""
    (c0, r0), (c1, r1) = first, second
    x0, y0, x1, y1 = capm_box(c0, r0)
    if r0 == r1:
        canvas.rect(MET4, x1 - PLATE_INSET - 0.5, (y0 + y1) / 2 - span / 2, x1 + GAP + PLATE_INSET + 0.5, (y0 + y1) / 2 + span / 2)
    else:
        canvas.rect(MET4, (x0 + x1) / 2 - span / 2, y1 - PLATE_INSET - 0.5, (x0 + x1) / 2 + span / 2, y1 + GAP + PLATE_INSET + 0.5)


def ground_dummy(canvas, column, row):
    """Dummy top plate to the ground plate through via3 beside the unit."""
    x0, y0, x1, y1 = capm_box(column, row)
    xm, ym = (x0 + x1) / 2, (y0 + y1) / 2
    if row == 0:
        canvas.rect(MET4, xm - 2, y0 - 0.8, xm + 2, y0 + PLATE_INSET + 0.5)
        canvas.via3_array(xm, y0 - 0.5, 7, 1, 0.6)
    elif row == ROWS - 1:
        canvas.rect(MET4, xm - 2, y1 - PLATE_INSET - 0.5, xm + 2, y1 + 0.8)
        canvas.via3_array(xm, y1 + 0.5, 7, 1, 0.6)
    elif column == 0:
        canvas.rect(MET4, x0 - 0.8, ym - 2, x0 + PLATE_INSET + 0.5, ym + 2)
        canvas.via3_array(x0 - 0.5, ym, 1, 7, 0.6)
    else:
        # the outer column, and the inner dummy whose right-hand gap is free
        canvas.rect(MET4, x1 - PLATE_INSET - 0.5, ym - 2, x1 + 1.3, ym + 2)
        canvas.via3_array(x1 + 1.0 if column < COLUMNS - 1 else x1 + 0.5, ym, 1, 7, 0.6)


def draw_array(canvas, unit):
    for column in range(COLUMNS):
        for row in range(ROWS):
            x0, y0, _, _ = capm_box(column, row)
            canvas.cell.add(gdstk.Reference(unit, (x0, y0)))
    bottom_plates(canvas)

    # TOP PLATES
    for column in range(COLUMNS):
        for row in range(ROWS):
            kind = unit_kind(column, row)
            if kind == "D":
                ground_dummy(canvas, column, row)
            for neighbour in ((column + 1, row), (column, row + 1)):
                if kind in "ABR" and unit_kind(*neighbour) == kind:
                    strap(canvas, (column, row), neighbour)

    # COUPLING GROUPS JOINED AT THE HOLD UNIT'S UPPER LEFT CORNER
    # The joint hugs the reference unit above it and leaves room for the hold shield below it.
    x_left, x_right = PITCH + CAP, 2 * PITCH
    y_low, y_high = 2 * PITCH + CAP, 3 * PITCH
    joint_top = y_high + PLATE_INSET - CLEAR4
    joint_bottom = y_low - PLATE_INSET + CLEAR4 + SHIELD + CLEAR4
    canvas.rect(MET4, x_left - 1.0, y_low - PLATE_INSET - 0.5, x_left - PLATE_INSET, joint_top)
    canvas.rect(MET4, x_left - 1.0, joint_bottom, x_right + 1.0, joint_top)
    canvas.rect(MET4, x_right + PLATE_INSET, joint_bottom, x_right + 1.0, y_high + PLATE_INSET + 0.5)

    hold_shield(canvas)

    # WIRES DOWN TO THE SWITCHES
    wires = {}
    # X leaves between the first two coupling units
    x = PITCH + CAP + GAP / 2
    canvas.rect(MET4, x - 0.5, LANDING - 0.4, x + 0.5, PITCH + CAP / 2)
    wires["x"] = x
    # vcr runs down beside the ring, from the lowest reference unit
    x_left = CAP - PLATE_INSET + CLEAR4
    y_mid = 3 * PITCH + CAP / 2
    canvas.rect(MET4, x_left, LANDING - 0.4, x_left + 0.6, y_mid + 1.5)
    canvas.rect(MET4, x_left, y_mid - 1.5, PITCH + PLATE_INSET + 0.5, y_mid + 1.5)
    wires["vcr"] = x_left + 0.3
    for net, x in wires.items():
        canvas.rect(MET4, x - 0.4, LANDING - 0.4, x + 0.4, LANDING + 0.4)
        canvas.via3_array(x, LANDING, 2, 2)
        canvas.rect(MET3, x - 0.4, LANDING - 0.4, x + 0.4, LANDING + 0.4)

    # COLUMN AND HOLD GROUND ON MET2
    # col reaches both coupling groups under the array, through via2 in their own gaps.
    col_b = (2 * PITCH + CAP + GAP / 2, 3 * PITCH + CAP / 2)
    col_a = (PITCH + CAP + GAP / 2, PITCH + CAP / 2)
    top = ROWS * PITCH - GAP + EDGE + 1.0
    for x, y in (col_a, col_b):
        for dy in (-0.5, 0.5):
            canvas.via2(x, y + dy)
    canvas.rect(MET2, col_b[0] - 0.2, col_b[1] - 0.7, col_b[0] + 0.2, top)
    canvas.rect(MET2, col_a[0] - 0.2, col_b[1] - 0.2, col_b[0] + 0.2, col_b[1] + 0.2)
    canvas.rect(MET2, col_a[0] - 0.2, col_a[1] - 0.7, col_a[0] + 0.2, col_b[1] + 0.2)
    canvas.label("col", MET2, col_b[0], top - 0.3)
    hold = (2 * PITCH + CAP + 0.25, 2 * PITCH + CAP / 2)
    dummy = (3 * PITCH - 0.3, PITCH + CAP / 2)
    canvas.via2(*hold)
    canvas.via2(*dummy)
    canvas.rect(MET2, hold[0] - 0.2, dummy[1] - 0.2, hold[0] + 0.2, hold[1])
    canvas.rect(MET2, hold[0] - 0.2, dummy[1] - 0.2, dummy[0], dummy[1] + 0.2)
    return wires


def hold_shield(canvas):
    """Ground ring on met4 around the hold unit, and h from its lower right corner down past the array."""
    x0, y0, x1, y1 = capm_box(2, 2)
    plate_right = x1 - PLATE_INSET
    plate_bottom, plate_top = y0 + PLATE_INSET, y1 - PLATE_INSET
    outer_left, outer_right = x0 - GAP - PLATE_INSET + CLEAR4, x1 + GAP + PLATE_INSET - CLEAR4
    outer_bottom, outer_top = y0 - GAP - PLATE_INSET + CLEAR4, y1 + GAP + PLATE_INSET - CLEAR4
    drop_left, drop_right = HOLD_DROP - HOLD_WIRE / 2, HOLD_DROP + HOLD_WIRE / 2

    # HOLD TAB AND DROP
    tab_bottom = outer_bottom + SHIELD_NARROW + CLEAR4
    tab_top = plate_bottom + 0.305
    canvas.rect(MET4, plate_right - 0.405, tab_bottom, drop_right, tab_top)
    canvas.rect(MET4, drop_left, LANDING, drop_right, tab_bottom)

    # RING
    # Below the joint the ring steps down to pass between it and the hold plate.
    low_top = plate_top + CLEAR4 + SHIELD
    step = x0 + 1.0 + CLEAR4
    canvas.rect(MET4, outer_left, outer_bottom, outer_left + SHIELD, low_top)
    canvas.rect(MET4, outer_left, plate_top + CLEAR4, step + SHIELD, low_top)
    canvas.rect(MET4, step, plate_top + CLEAR4, step + SHIELD, outer_top)
    canvas.rect(MET4, step, outer_top - SHIELD, outer_right, outer_top)
    canvas.rect(MET4, outer_right - SHIELD, tab_top + CLEAR4, outer_right, outer_top)
    shield_right = drop_left - CLEAR4
    canvas.rect(MET4, outer_left, outer_bottom, shield_right, outer_bottom + SHIELD_NARROW)

    # SHIELD BESIDE THE DROP
    # It runs between h and the coupling unit below the hold unit, and is grounded on the ground
    # plate beside the row 0 dummies.
    shield_left = plate_right + CLEAR4
    canvas.rect(MET4, shield_left, 1.0, shield_right, outer_bottom)
    canvas.via3_array((shield_left + shield_right) / 2, CAP / 2, 1, 16, 1.0)


# DEVICES

def region_width(lengths):
    return max(0.34, 2 * TERMINAL_PITCH - min(lengths))


def segment_edges(x0, segments):
    edges = []
    x = x0
    for index, item in enumerate(segments):
        if isinstance(item, tuple):
            edges.append((item, x, x + item[1]))
            x += item[1]
        else:
            neighbours = [segments[k][1] for k in (index - 1, index + 1) if 0 <= k < len(segments)]
            size = region_width(neighbours) if item else max(0.21, 0.6 - min(neighbours))
            edges.append((item, x, x + size))
            x += size
    return edges, x


def device(canvas, x0, ytop, segments, width, terminals):
    """One diffusion with vertical gates; contacted regions and gates each add a terminal (net, x, y)."""
    edges, x1 = segment_edges(x0, segments)
    ybottom = ytop - width
    canvas.rect(DIFF, x0, ybottom, x1, ytop)
    # one npc over all gate contacts, because two of them sit closer than its spacing
    gates = [(left + right) / 2 for item, left, right in edges if isinstance(item, tuple)]
    canvas.rect(NPC, gates[0] - 0.185, ytop + GATE_PAD - 0.185, gates[-1] + 0.185, ytop + GATE_PAD + 0.185)
    for item, left, right in edges:
        centre = (left + right) / 2
        if isinstance(item, tuple):
            pad = ytop + GATE_PAD
            canvas.rect(POLY, left, ybottom - 0.13, right, pad)
            canvas.box(POLY, centre, pad, 0.33)
            canvas.box(LICON, centre, pad, 0.17)
            canvas.mcon(centre, pad)
            terminals.append((item[0], centre, pad))
        elif item:
            count = max(1, int((width - 0.12 - 0.17) / 0.36 + 1e-9) + 1)
            span = (count - 1) * 0.36 + 0.17
            first = ybottom + (width - span) / 2 + 0.085
            for k in range(count):
                canvas.box(LICON, centre, first + k * 0.36, 0.17)
                canvas.box(MCON, centre, first + k * 0.36, 0.17)
            canvas.rect(LI, centre - 0.085, first - 0.165, centre + 0.085, first + span - 0.005)
            if item in LOWER_TRACKS:
                canvas.rect(MET1, centre - 0.13, ybottom, centre + 0.13, first + span - 0.025)
                terminals.append((item, centre, ybottom))
            else:
                canvas.rect(MET1, centre - 0.13, first - 0.085 - 0.06, centre + 0.13, ytop)
                terminals.append((item, centre, ytop))
    return x1


def row_places(x0, rows):
    """Left edge of each device, with 0.6 um more where the row changes between lvt and standard."""
    places = []
    x = x0
    for index, row in enumerate(rows):
        if index and row[-1] != rows[index - 1][-1]:
            x += 0.6
        places.append(x)
        x = segment_edges(x, row[:-2])[1] + DEVICE_SPACE
    return places, x - DEVICE_SPACE


def ring_extent(x0, rows):
    """Outer left and right edges of a row's tap ring."""
    end = row_places(x0, rows)[1]
    return x0 - RING_MARGIN - RING, end + RING_MARGIN + RING


def device_row(canvas, x0, ytop, rows, kind, terminals):
    """Devices side by side in one tap ring; returns the ring's outer box."""
    places, end = row_places(x0, rows)
    lvt = []
    deepest = max(row[-2] for row in rows)
    for x, row in zip(places, rows):
        *segments, width, low_threshold = row
        right = device(canvas, x, ytop, segments, width, terminals)
        if low_threshold:
            lvt += [x, right]
    canvas.rect(NSDM if kind == "n" else PSDM, x0 - 0.125, ytop - deepest - 0.125, end + 0.125, ytop + 0.125)
    canvas.rect(LVTN, min(lvt) - 0.18, ytop - deepest - 0.18, max(lvt) + 0.18, ytop + 0.18)
    inner = (x0 - RING_MARGIN, ytop - deepest - 0.13 - RING_MARGIN, end + RING_MARGIN, ytop + GATE_PAD + 0.185 + 0.4)
    outer = canvas.ring(*inner, "p" if kind == "n" else "n")
    supply = "VSS" if kind == "n" else "VDD"
    stub = inner[0] - RING / 2
    canvas.mcon(stub, inner[3] + RING / 2)
    terminals.append((supply, stub, inner[3] + RING / 2))
    if kind == "p":
        canvas.rect(NWELL, outer[0] - 0.2, outer[1] - 0.2, outer[2] + 0.2, outer[3] + 0.2)
    return outer


def feed_resistor(canvas, x0, y, terminals):
    """res_high_po_0p35 from feed_node on the left to vcr on the right, in its own tap ring."""
    half = RES_BODY / 2
    xc = x0 + half + RES_HEAD + 0.2
    canvas.rect(POLY, xc - half - RES_HEAD, y - 0.175, xc + half + RES_HEAD, y + 0.175)
    canvas.rect(POLY_RES, xc - half, y - 0.175, xc + half, y + 0.175)
    canvas.rect(RPM, xc - half - RES_HEAD - 0.2, y - 0.635, xc + half + RES_HEAD + 0.2, y + 0.635)
    canvas.rect(PSDM, xc - half - RES_HEAD - 0.11, y - 0.285, xc + half + RES_HEAD + 0.11, y + 0.285)
    canvas.rect(NPC, xc - half - RES_HEAD - 0.095, y - 0.27, xc + half + RES_HEAD + 0.095, y + 0.27)
    for sign, net in ((-1, "feed_node"), (1, "vcr")):
        near, far = xc + sign * half, xc + sign * (half + 2.0)
        canvas.rect(LICON, near, y - 0.095, far, y + 0.095)
        canvas.rect(LI, xc + sign * (half - 0.08), y - 0.175, xc + sign * (half + RES_HEAD), y + 0.175)
        for k in range(6):
            canvas.box(MCON, xc + sign * (half + 0.095 + k * 0.36), y, 0.17)
        canvas.rect(MET1, xc + sign * (half - 0.055), y - 0.125, xc + sign * (half + 2.05), y + 0.125)
        terminals.append((net, xc + sign * (half + 1.0), y))
    inner = (xc - half - RES_HEAD - 1.0, y - 1.6, xc + half + RES_HEAD + 1.0, y + 1.6)
    canvas.ring(*inner, "p")
    stub = inner[0] - RING / 2
    canvas.mcon(stub, inner[3] + RING / 2)
    terminals.append(("VSS", stub, inner[3] + RING / 2))


def draw_strip(canvas, wires, left, right):
    terminals = []
    track_y = {net: TRACK_TOP - index * TRACK_PITCH for index, net in enumerate(TRACKS)}
    ytop = track_y[TRACKS[-1]] - TRACK_WIDTH / 2 - 0.5 - RING - 0.4 - 0.185 - GATE_PAD

    # SWITCHES, GATES AND FEED
    # The nfet row ends left of the h drop and the mirrored pfet row starts right of it.
    nmos_x = HOLD_DROP - HOLD_WIRE / 2 - ROW_GAP - ring_extent(0, NMOS)[1]
    nmos = device_row(canvas, nmos_x, ytop, NMOS, "n", terminals)
    pmos_x = HOLD_DROP + HOLD_WIRE / 2 + ROW_GAP - ring_extent(0, PMOS)[0]
    pmos = device_row(canvas, pmos_x, ytop, PMOS, "p", terminals)
    resistor_ring = 2 * (RES_BODY / 2 + RES_HEAD) + 1.6
    feed_resistor(canvas, nmos[0] - 2.0 - resistor_ring, ytop - 1.0, terminals)

    # LOWER CHANNEL
    floor = min(nmos[1], pmos[1]) - 0.2  # the pfet row's n-well
    track_y["h"] = floor - 0.5 - TRACK_WIDTH / 2
    track_y["bus"] = track_y["h"] - LOWER_SPACE

    # STUBS TO THE CHANNELS
    spans = {net: [x, x] for net, x in wires.items()}
    spans["h"] = [HOLD_DROP, HOLD_DROP]
    for net, x, y in terminals:
        lower = net in LOWER_TRACKS
        canvas.rect(MET1, x - 0.13, y, x + 0.13, track_y[net] - 0.16 if lower else track_y[net] + 0.16)
        canvas.via1(x, track_y[net])
        span = spans.setdefault(net, [x, x])
        span[0], span[1] = min(span[0], x), max(span[1], x)

    # ARRAY WIRES AND GROUND PLATE
    for net, x in wires.items():
        canvas.rect(MET3, x - 0.2, track_y[net], x + 0.2, LANDING)
        canvas.via2(x, track_y[net])
    for x in (CAP / 2, (COLUMNS - 1) * PITCH + CAP / 2):
        canvas.rect(MET3, x - 0.5, track_y["VSS"] - 0.2, x + 0.5, -EDGE)
        canvas.via2(x, track_y["VSS"])

    # H DROP
    # met4 from the array to the lower channel, over met3 ground joined to the ground plate
    landing = track_y["h"] + 1.0
    canvas.rect(MET4, HOLD_DROP - HOLD_WIRE / 2, landing - 0.4, HOLD_DROP + HOLD_WIRE / 2, LANDING)
    canvas.rect(MET4, HOLD_DROP - 0.4, landing - 0.4, HOLD_DROP + 0.4, landing + 0.4)
    canvas.via3_array(HOLD_DROP, landing, 2, 2)
    canvas.rect(MET3, HOLD_DROP - 0.4, landing - 0.4, HOLD_DROP + 0.4, landing + 0.4)
    canvas.rect(MET3, HOLD_DROP - 0.2, track_y["h"], HOLD_DROP + 0.2, landing)
    canvas.via2(HOLD_DROP, track_y["h"])
    canvas.rect(MET3, HOLD_DROP - DROP_SHIELD, landing + 0.9, HOLD_DROP + DROP_SHIELD, -EDGE + 0.5)
    canvas.via2(HOLD_DROP, track_y["VSS"])

    # TRACKS
    for net in TRACKS + LOWER_TRACKS:
        xa, xb = (left, right) if net in SHARED else (spans[net][0] - 0.16, spans[net][1] + 0.16)
        y = track_y[net]
        width = 0.2 if net == "bus" else TRACK_WIDTH
        canvas.rect(MET2, xa, y - width / 2, xb, y + width / 2)
        if net in PORTS:
            canvas.label(net, MET2, xa + 0.3, y)


def build():
    library = gdstk.Library("cds_clamp")
    unit = build_unit(library)
    top = library.new_cell("cds_clamp")
    canvas = Canvas(top)
    wires = draw_array(canvas, unit)
    draw_strip(canvas, wires, -EDGE, COLUMNS * PITCH - GAP + EDGE)
    return library


def main():
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/cds_clamp.gds")
    output.parent.mkdir(parents=True, exist_ok=True)
    library = build()
    library.write_gds(output)
    (x0, y0), (x1, y1) = library["cds_clamp"].bounding_box()
    print(f"{output}: {x1 - x0:.2f} um x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()

import os
import sys

import klayout.db as db

# UNIT AND ARRAY
STACK = 4                      # PMOS devices in series in one 1 uA unit
UNIT_W = 2.0
UNIT_L = 20.0
CAS_W, CAS_L = 1.0, 1.0        # unit cascode
STEER_W, STEER_L = 0.5, 2.0    # steering pair
TREE_W, TREE_L = 1.0, 0.5      # trim tree switch
FINGER_W, FINGER_L = 20.0, 20.0
FINGER_SERIES = 2              # NMOS devices in series in one mirror finger
MCAS_W, MCAS_L = 10.0, 1.0     # mirror cascode finger
NCB_W, NCB_L = 0.84, 1.0       # XNCB, diode of the cascode bias
NCA_W, NCA_L = 0.42, 17.0      # XNCA, triode under it
DUMP_W, DUMP_L = 12.0, 4.0     # XND
KEEP_W, KEEP_L = 0.42, 20.0    # XNDK, standing current of XND
RES_W, RES_L = 2.85, 42.6      # res_high_po unit, 5 kOhm
ROWS, COLUMNS = 3, 21          # inner PMOS array, a ring of dummies around it

# LAYERS
NWELL, DIFF, TAP, POLY = (64, 20), (65, 20), (65, 44), (66, 20)
LICON, LI, MCON, MET1 = (66, 44), (67, 20), (67, 44), (68, 20)
VIA1, MET2, VIA2, MET3 = (68, 44), (69, 20), (69, 44), (70, 20)
VIA3, MET4 = (70, 44), (71, 20)
NSDM, PSDM, NPC, HVI, HVNTM = (93, 44), (94, 20), (95, 20), (75, 20), (125, 20)
RPM, POLYRES = (86, 20), (66, 13)
TEXT = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

SD = 0.45                      # source or drain length beside a gate, one contact row
TRACK = 0.8                    # pitch of met2 and met3 tracks

layout = db.Layout()
layout.dbu = 0.001


def nm(value):
    return 5 * int(round(value * 200))              # 5 nm grid


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(
        db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def text(cell, layer, name, x, y):
    cell.shapes(layout.layer(*TEXT[layer])).insert(db.Text(name, db.Trans(nm(x), nm(y))))


def cuts(cell, layer, x1, y1, x2, y2, size, space):
    # Centre as many cuts as fit in the box, at least one.
    pitch = size + space
    nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    x0 = (x1 + x2 - (nx - 1) * pitch - size) / 2
    y0 = (y1 + y2 - (ny - 1) * pitch - size) / 2
    for i in range(nx):
        for j in range(ny):
            box(cell, layer, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)


def diff_contacts(cell, x1, y1, x2, y2):
    # licon row inside a source or drain, with li over it
    cuts(cell, LICON, x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06, 0.17, 0.19)
    box(cell, LI, x1, (y1 + y2) / 2 - 0.165, x2, (y1 + y2) / 2 + 0.165)


def poly_contact(cell, x, y):
    box(cell, POLY, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    box(cell, NPC, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    box(cell, LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(cell, LI, x - 0.165, y - 0.165, x + 0.165, y + 0.165)


LEVELS = [LI, MET1, MET2, MET3, MET4]
CUT = {LI: (MCON, 0.17), MET1: (VIA1, 0.15), MET2: (VIA2, 0.2), MET3: (VIA3, 0.2)}
PAD = {LI: 0.33, MET1: 0.32, MET2: 0.4, MET3: 0.5, MET4: 0.5}


def via(cell, x, y, low, high):
    # Stack of cuts from layer low up to layer high, with a landing pad on each level.
    first, last = sorted((LEVELS.index(low), LEVELS.index(high)))
    for level in LEVELS[first:last + 1]:
        pad = PAD[level]
        if level == MET1 and first < 1 < last:
            pad = 0.36
        if level == MET2 and first < 2 < last:
            pad = 0.4
        box(cell, level, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
    for level in LEVELS[first:last]:
        layer, size = CUT[level]
        box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


WIDTH = {LI: 0.33, MET1: 0.3, MET2: 0.3, MET3: 0.4, MET4: 0.4}


def wire(cell, layer, points, width=None):
    # Manhattan path through the points
    half = (width or WIDTH[layer]) / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        box(cell, layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def tap_strip(cell, x1, y1, x2, y2, kind, metal=False):
    # kind "n" (VIN in the well) or "p" (VSS on the substrate)
    box(cell, TAP, x1, y1, x2, y2)
    box(cell, NSDM if kind == "n" else PSDM, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    if x2 - x1 < y2 - y1:
        cuts(cell, LICON, x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, 0.17, 0.43)
        centre = (x1 + x2) / 2
        box(cell, LI, centre - 0.165, y1, centre + 0.165, y2)
        if metal:
            cuts(cell, MCON, centre - 0.085, y1 + 0.2, centre + 0.085, y2 - 0.2, 0.17, 0.83)
            box(cell, MET1, centre - 0.165, y1, centre + 0.165, y2)
    else:
        cuts(cell, LICON, x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, 0.17, 0.43)
        centre = (y1 + y2) / 2
        box(cell, LI, x1, centre - 0.165, x2, centre + 0.165)
        if metal:
            cuts(cell, MCON, x1 + 0.2, centre - 0.085, x2 - 0.2, centre + 0.085, 0.17, 0.83)
            box(cell, MET1, x1, centre - 0.165, x2, centre + 0.165)


def mos_column(cell, x, y, w, gates, kind):
    """Vertical diffusion of width w from y, with gates of the given lengths stacked on it.

    Returns the y ranges of the contact rows, from the bottom, one more than the gates.
    """
    rows = []
    top = y
    for length in gates:
        rows.append((top, top + SD))
        top += SD + length
    rows.append((top, top + SD))
    box(cell, DIFF, x, y, x + w, top + SD)
    box(cell, PSDM if kind == "p" else NSDM, x - 0.125, y - 0.125, x + w + 0.125, top + SD + 0.125)
    for y1, y2 in rows:
        diff_contacts(cell, x, y1, x + w, y2)
    return rows


# PMOS UNIT CELL
STRIP_GAP = 0.7
TAP_X1, TAP_X2 = 0.3, 0.83


def strip_x(i):
    return 1.4 + i * (UNIT_W + STRIP_GAP)


STRIP_RIGHT = strip_x(STACK - 1) + UNIT_W
GATE_X = STRIP_RIGHT + 0.6                      # gate contact column
CELL_W = STRIP_RIGHT + 1.2
STRIP_Y = 0.6
STRIP_TOP = STRIP_Y + 2 * SD + UNIT_L
CAS_X = strip_x(STACK - 1) + (UNIT_W - CAS_W) / 2
CAS_Y = STRIP_TOP + 0.6
CAS_GATE_Y = CAS_Y + SD + CAS_L / 2
CAS_DRAIN_Y = CAS_Y + 1.5 * SD + CAS_L
CELL_H = CAS_Y + 2 * SD + CAS_L + 0.6
VIN_Y, PBIAS_Y = 4.0, 12.0                       # met2 row buses; PCAS runs at CAS_GATE_Y
BOTTOM_ROW_Y = STRIP_Y + SD / 2
TOP_ROW_Y = STRIP_TOP - SD / 2


def junctions():
    # Side ("top" or "bottom") of each strip-to-strip link and of the VIN end of strip 0.
    links = ["bottom" if (STACK - 2 - j) % 2 == 0 else "top" for j in range(STACK - 1)]
    if STACK == 1:
        source = "bottom"
    else:
        source = "top" if links[0] == "bottom" else "bottom"
    return links, source


def li_row(cell, x1, x2, y):
    box(cell, LI, x1, y - 0.165, x2, y + 0.165)


def pmos_cell(kind):
    """One 1 uA unit: the stack and its cascode. kind is unit, m0 or dummy."""
    cell = layout.create_cell("pmos_" + kind)

    tap_strip(cell, TAP_X1, 0, TAP_X2, CELL_H, "n", metal=True)
    tap_centre = (TAP_X1 + TAP_X2) / 2
    via(cell, tap_centre, VIN_Y, MET1, MET2)

    for i in range(STACK):
        mos_column(cell, strip_x(i), STRIP_Y, UNIT_W, [UNIT_L], "p")
    box(cell, POLY, strip_x(0) - 0.3, STRIP_Y + SD, GATE_X + 0.25, STRIP_Y + SD + UNIT_L)
    mos_column(cell, CAS_X, CAS_Y, CAS_W, [CAS_L], "p")
    box(cell, PSDM, strip_x(0) - 0.125, STRIP_Y - 0.125, STRIP_RIGHT + 0.125, CELL_H - 0.475)
    box(cell, POLY, CAS_X - 0.3, CAS_Y + SD, GATE_X + 0.25, CAS_Y + SD + CAS_L)
    poly_contact(cell, GATE_X, CAS_GATE_Y)

    links, source = junctions()
    row_y = {"top": TOP_ROW_Y, "bottom": BOTTOM_ROW_Y}
    cas_source_y = CAS_Y + SD / 2
    if kind == "dummy":
        # Every node of a dummy goes to VIN so that LVS drops it.
        li_row(cell, tap_centre, GATE_X + 0.165, TOP_ROW_Y)
        li_row(cell, tap_centre, STRIP_RIGHT, BOTTOM_ROW_Y)
        poly_contact(cell, GATE_X, TOP_ROW_Y - 1.0)
        box(cell, LI, GATE_X - 0.165, TOP_ROW_Y - 1.0, GATE_X + 0.165, TOP_ROW_Y)
        box(cell, LI, CAS_X, TOP_ROW_Y, CAS_X + CAS_W, CAS_DRAIN_Y + 0.165)
        li_row(cell, CAS_X, GATE_X + 0.165, CAS_GATE_Y)
        return cell

    for j, side in enumerate(links):
        li_row(cell, strip_x(j), strip_x(j + 1) + UNIT_W, row_y[side])
    li_row(cell, tap_centre, strip_x(0) + UNIT_W, row_y[source])
    poly_contact(cell, GATE_X, PBIAS_Y)
    via(cell, GATE_X, PBIAS_Y, LI, MET2)

    if kind == "m0":
        # diode: the stack drain goes to its own gate, the cascode is a VIN dummy
        li_row(cell, strip_x(STACK - 1), GATE_X + 0.165, TOP_ROW_Y)
        poly_contact(cell, GATE_X, TOP_ROW_Y - 1.0)
        box(cell, LI, GATE_X - 0.165, TOP_ROW_Y - 1.0, GATE_X + 0.165, TOP_ROW_Y)
        box(cell, LI, CAS_X, cas_source_y - 0.165, CAS_X + CAS_W, CAS_DRAIN_Y + 0.165)
        li_row(cell, CAS_X, GATE_X + 0.165, CAS_GATE_Y)
        li_row(cell, tap_centre, CAS_X + CAS_W, CAS_DRAIN_Y)
        return cell

    box(cell, LI, CAS_X + 0.2, TOP_ROW_Y, CAS_X + CAS_W - 0.2, cas_source_y)
    via(cell, GATE_X, CAS_GATE_Y, LI, MET2)
    via(cell, CAS_X + CAS_W / 2, CAS_DRAIN_Y, LI, MET2)
    return cell


def pair_cell(name, w, length):
    """Two NMOS on one diffusion with a shared middle node.

    Bottom contact, lower gate (pad on the left), middle contact, upper gate (pad on the right),
    top contact. Returns the cell and its terminal points.
    """
    cell = layout.create_cell(name)
    rows = mos_column(cell, 0, 0, w, [length, length], "n")
    lower = rows[0][1] + length / 2
    upper = rows[1][1] + length / 2
    box(cell, POLY, -0.95, rows[0][1], w + 0.25, rows[0][1] + length)
    box(cell, POLY, -0.25, rows[1][1], w + 0.95, rows[1][1] + length)
    poly_contact(cell, -0.7, lower)
    poly_contact(cell, w + 0.7, upper)
    points = {
        "bottom": (w / 2, (rows[0][0] + rows[0][1]) / 2),
        "middle": (w / 2, (rows[1][0] + rows[1][1]) / 2),
        "top": (w / 2, (rows[2][0] + rows[2][1]) / 2),
        "lower": (-0.7, lower),
        "upper": (w + 0.7, upper),
        "height": rows[2][1],
    }
    return cell, points


# RESISTOR UNIT
RES_HEAD = 2.08                 # contact head beyond the body, as in the kit's own cell
RES_LENGTH = RES_L + 2 * RES_HEAD
RES_PITCH = 3.33


def resistor_cell():
    cell = layout.create_cell("res_unit")
    box(cell, POLY, 0, 0, RES_W, RES_LENGTH)
    box(cell, POLYRES, 0, RES_HEAD, RES_W, RES_HEAD + RES_L)
    box(cell, NPC, -0.095, -0.095, RES_W + 0.095, RES_LENGTH + 0.095)
    for y in (0.0, RES_HEAD + RES_L):
        for x in (0.265, 0.975, 1.685, 2.395):
            box(cell, LICON, x, y + 0.08, x + 0.19, y + 2.08)
        box(cell, LI, 0, y, RES_W, y + 2.16)
        cuts(cell, MCON, 0.1, y + 0.12, RES_W - 0.1, y + 2.04, 0.17, 0.19)
        box(cell, MET1, 0.02, y + 0.06, RES_W - 0.02, y + 2.105)
    return cell


def horizontal_mos(cell, x, y, w, length):
    """NMOS with its current along x: source contact, gate, drain contact.

    Returns the centres of the left and right contacts and the gate.
    """
    right = x + 2 * SD + length
    box(cell, DIFF, x, y, right, y + w)
    box(cell, NSDM, x - 0.125, y - 0.125, right + 0.125, y + w + 0.125)
    for x1 in (x, right - SD):
        cuts(cell, LICON, x1 + 0.06, y + 0.06, x1 + SD - 0.06, y + w - 0.06, 0.17, 0.19)
        box(cell, LI, x1 + SD / 2 - 0.165, y, x1 + SD / 2 + 0.165, y + w)
    box(cell, POLY, x + SD, y - 0.25, x + SD + length, y + w + 0.25)
    return (x + SD / 2, y + w / 2), (right - SD / 2, y + w / 2), (x + SD + length / 2, y + w / 2)


def place(top, cell, x, y):
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(nm(x), nm(y))))


def stub(top, points, low, high, layer):
    # Wire on one layer with a via stack down to low at the first point and to high at the last.
    via(top, *points[0], low, layer)
    wire(top, layer, points)
    via(top, *points[-1], layer, high)


# ARRAY PLAN
GROUPS = [("m0", 5), ("fixed", 8), ("bit4", 8), ("bit3", 4), ("bit2", 2), ("bit1", 1)]
GATES = {"fixed": ("VIN", "VSS"), "bit4": ("B4", "BB4"), "bit3": ("B3", "BB3"),
         "bit2": ("B2", "BB2"), "bit1": ("B1", "BB1"), "bit0": ("B0", "BB0")}


def array_plan():
    """Group of every inner cell (column, row), both counted from 1 inside the dummy ring.

    Cells go in pairs about the centre, so every group has its centroid there, and bit 0
    takes the centre itself. The pairs are dealt out nearest first in proportion to the group
    sizes, so that each group spans every radius.
    """
    centre = ((COLUMNS + 1) // 2, (ROWS + 1) // 2)
    inner = [(c, r) for r in range(1, ROWS + 1) for c in range(1, COLUMNS + 1)]
    half = [(c, r) for c, r in inner if (r, c) < (centre[1], centre[0])]

    def radius(cell):
        dx, dy = (cell[0] - centre[0]) * CELL_W, (cell[1] - centre[1]) * CELL_H
        return (dx * dx + dy * dy, cell[0])

    half.sort(key=radius)
    pairs = sum(count for _, count in GROUPS)
    plan = {centre: "bit0"}
    dealt = {name: 0 for name, _ in GROUPS}
    for k, cell in enumerate(half[:pairs]):
        name = max(GROUPS, key=lambda g: (g[1] * (k + 1) / pairs - dealt[g[0]], g[1]))[0]
        dealt[name] += 1
        plan[cell] = plan[(2 * centre[0] - cell[0], 2 * centre[1] - cell[1])] = name
    # The mirror-cascode bias is a single unit and sits at a far corner with a dummy opposite.
    for k, cell in enumerate(sorted(half[pairs:], key=lambda cell: cell[0])):
        plan[cell] = "xuc" if k == 0 else "dummy"
        plan[(2 * centre[0] - cell[0], 2 * centre[1] - cell[1])] = "dummy"
    for name, count in GROUPS + [("bit0", 0)]:
        cells = [cell for cell, group in plan.items() if group == name]
        assert sum(c for c, _ in cells) == centre[0] * len(cells)
        assert sum(r for _, r in cells) == centre[1] * len(cells)
    return plan


def track_x(row):
    # met3 drain track of an inner row, and the steering pair under it
    return 2.25 + (row - 1) * 2.2


# FLOOR PLAN
# y = 0 is the bottom of the PMOS array; the steering band, the mirror and the resistors
# lie below it in that order. The spine of met3 lines left of x = 0 joins the blocks.
SPINE = {"VIN": -1.6, "PBIAS": -2.4, "PCAS": -3.2, "nin": -4.0, "VSS": -5.6, "FB": -6.4}
ARRAY_COLUMNS, ARRAY_ROWS = COLUMNS + 2, ROWS + 2
ARRAY_RIGHT = ARRAY_COLUMNS * CELL_W + TAP_X2 + 0.6
KEEP_X = ARRAY_COLUMNS * CELL_W + TAP_X2 + 0.8    # standing-current source of the dump diode
WELL_RIGHT = KEEP_X + KEEP_W + 1.28
ON_BUSES = ["B4", "B3", "B2", "B1", "B0", "VIN"]
OFF_BUSES = ["BB4", "BB3", "BB2", "BB1", "BB0", "VSS"]


def draw_pmos(top, plan, spine):
    cells = {kind: pmos_cell(kind) for kind in ("unit", "m0", "dummy")}
    drains = {}
    for c in range(ARRAY_COLUMNS):
        for r in range(ARRAY_ROWS):
            group = plan.get((c, r), "dummy")
            kind = "m0" if group == "m0" else "dummy" if group == "dummy" else "unit"
            x, y = c * CELL_W, r * CELL_H
            place(top, cells[kind], x, y)
            if kind == "unit":
                xt = x + track_x(r)
                wire(top, MET2, [(x + CAS_X + CAS_W / 2, y + CAS_DRAIN_Y), (xt, y + CAS_DRAIN_Y)])
                via(top, xt, y + CAS_DRAIN_Y, MET2, MET3)
                drains[(c, r)] = (xt, y + CAS_DRAIN_Y)

    # edge tap, well and row buses
    x = ARRAY_COLUMNS * CELL_W
    tap_strip(top, x + TAP_X1, 0, x + TAP_X2, ARRAY_ROWS * CELL_H, "n", metal=True)
    for r in range(ARRAY_ROWS):
        via(top, x + (TAP_X1 + TAP_X2) / 2, r * CELL_H + VIN_Y, MET1, MET2)
    box(top, NWELL, -0.6, -0.6, WELL_RIGHT, ARRAY_ROWS * CELL_H + 0.6)
    for r in range(ARRAY_ROWS):
        buses = [("VIN", VIN_Y)]
        if 1 <= r <= ROWS:
            buses += [("PBIAS", PBIAS_Y), ("PCAS", CAS_GATE_Y)]
        for net, y in buses:
            wire(top, MET2, [(SPINE[net], r * CELL_H + y), (ARRAY_RIGHT, r * CELL_H + y)])
            via(top, SPINE[net], r * CELL_H + y, MET2, MET3)
            spine[net].append(r * CELL_H + y)
    return drains


def draw_steering(top, plan, drains, spine, y0):
    """Steering pairs under the array, one under each drain track. Returns the ndump bus y."""
    pair, points = pair_cell("steer_pair", STEER_W, STEER_L)
    height = points["height"]
    on_y = {net: y0 - 1.0 - k * TRACK for k, net in enumerate(ON_BUSES)}
    nin_y = on_y["VIN"] - TRACK
    pair_top = nin_y - 1.0
    pair_y = pair_top - height
    ndump_y = pair_y - 1.0
    off_y = {net: ndump_y - (k + 1) * TRACK for k, net in enumerate(OFF_BUSES)}
    tap_y = off_y["VSS"] - 1.0

    for (c, r), (xt, yt) in drains.items():
        if plan[(c, r)] == "xuc":
            continue
        on, off = GATES[plan[(c, r)]]
        px = xt - STEER_W / 2
        place(top, pair, px, pair_y)

        def at(name):
            return px + points[name][0], pair_y + points[name][1]

        wire(top, MET3, [(xt, yt), at("middle")])
        via(top, *at("middle"), LI, MET3)
        for name, y in (("top", nin_y), ("upper", on_y[on]), ("bottom", ndump_y), ("lower", off_y[off])):
            x1, y1 = at(name)
            stub(top, [(x1, y1), (x1, y)], LI, MET2, MET1)

    right = ARRAY_RIGHT
    for net, y in list(on_y.items()) + list(off_y.items()) + [("nin", nin_y), ("ndump", ndump_y)]:
        left = SPINE.get(net, -0.5) if net in ("VIN", "VSS", "nin") else -0.5
        wire(top, MET2, [(left, y), (right, y)])
        if net in ("VIN", "VSS", "nin"):
            via(top, left, y, MET2, MET3)
            spine[net].append(y)
        elif net != "ndump":
            text(top, MET2, net, -0.4, y)
    text(top, MET2, "ndump", -0.4, ndump_y)
    box(top, HVNTM, 0.5, pair_y - 0.5, right - 0.5, pair_top + 0.5)
    p_tap(top, tap_y, right, spine)
    return ndump_y, tap_y


def p_tap(top, y, right, spine, left=-0.8):
    # horizontal VSS tap strip, li only, joined to the spine at its left end
    tap_strip(top, left, y - 0.265, right, y + 0.265, "p")
    stub(top, [(left + 0.3, y), (SPINE["VSS"], y)], LI, MET3, MET1)
    spine["VSS"].append(y)


def draw_dump_source(top, ndump_y):
    # XNDK, in the array well beside the edge tap, gate on the PBIAS bus of the first inner row
    y = CELL_H + STRIP_Y
    rows = mos_column(top, KEEP_X, y, KEEP_W, [KEEP_L], "p")
    box(top, POLY, KEEP_X - 0.25, y + SD, KEEP_X + KEEP_W + 0.95, y + SD + KEEP_L)
    pad = (KEEP_X + KEEP_W + 0.7, CELL_H + PBIAS_Y)
    poly_contact(top, *pad)
    via(top, *pad, LI, MET2)
    wire(top, MET2, [(ARRAY_RIGHT, pad[1]), pad])
    li_row(top, ARRAY_COLUMNS * CELL_W + (TAP_X1 + TAP_X2) / 2, KEEP_X + KEEP_W, (rows[1][0] + rows[1][1]) / 2)
    drain = (KEEP_X + KEEP_W / 2, (rows[0][0] + rows[0][1]) / 2)
    stub(top, [drain, (drain[0], ndump_y)], LI, MET2, MET1)
    wire(top, MET2, [(ARRAY_RIGHT, ndump_y), (drain[0], ndump_y)])


# MIRROR
FINGER_PITCH = FINGER_W + 1.0
FINGER_ORDER = "D" + "ABBA" * 3 + "D"             # A input (x1), B output (x2)
MCAS_PITCH = MCAS_W + 1.0
MCAS_ORDER = "D" + "ABBA" * 2 + "D"
LEVEL_H = 2 * SD + FINGER_L
BAND_RIGHT = max(ARRAY_RIGHT, 1.0 + len(FINGER_ORDER) * FINGER_PITCH + 0.5)
TAP_GAP = 0.6 + 0.265                             # tap centre to the nearest diffusion


def li_strap(top, x, y1, y2):
    box(top, LI, x - 0.165, min(y1, y2), x + 0.165, max(y1, y2))


def gate_band(top, xs, width, y, length, order, contact_y):
    """Poly over a row of devices: one band over the active ones, and one piece for each dummy
    with a contact pad on its outer side. Returns the pad points of the dummies and the
    contact points in the gaps between active devices."""
    active = [x for x, kind in zip(xs, order) if kind != "D"]
    box(top, POLY, active[0] - 0.3, y, active[-1] + width + 0.3, y + length)
    gaps = [x + width + (xs[1] - xs[0] - width) / 2 for x in active[:-1]]
    for x in gaps:
        poly_contact(top, x, contact_y)
    pads = []
    for k, (x, kind) in enumerate(zip(xs, order)):
        if kind == "D":
            outer = x - 0.7 if k == 0 else x + width + 0.7
            box(top, POLY, min(x - 0.3, outer - 0.25), y, max(x + width + 0.3, outer + 0.25), y + length)
            poly_contact(top, outer, contact_y)
            pads.append((outer, contact_y))
    return pads, gaps


def draw_mirror(top, spine, tap_above, ncas, ndump_y):
    """Cascode row with the bias and dump devices, then the series levels of the mirror.

    Returns the y of the last tap strip and the y of the FB bus."""
    right = BAND_RIGHT
    nin_y = tap_above - 1.2
    fb_y = nin_y - TRACK
    tap1 = fb_y - 1.2
    p_tap(top, tap1, right, spine)

    # cascode row
    cas_top = tap1 - TAP_GAP
    cas_y = cas_top - (2 * SD + MCAS_L)
    gate_mid = cas_y + SD + MCAS_L / 2
    xs = [1.0 + k * MCAS_PITCH for k in range(len(MCAS_ORDER))]
    for x in xs:
        mos_column(top, x, cas_y, MCAS_W, [MCAS_L], "n")
    pads, gaps = gate_band(top, xs, MCAS_W, cas_y + SD, MCAS_L, MCAS_ORDER, gate_mid)

    # bias branch and dump diode
    xb = xs[-1] + MCAS_W + 3.0                    # XNCB, diode on ncas
    mos_column(top, xb, cas_y, NCB_W, [NCB_L], "n")
    box(top, POLY, xb - 0.25, cas_y + SD, xb + NCB_W + 0.95, cas_y + SD + NCB_L)
    poly_contact(top, xb + NCB_W + 0.7, gate_mid)
    li_strap(top, xb + NCB_W + 0.7, gate_mid, cas_top - SD / 2)
    box(top, LI, xb, cas_top - SD / 2 - 0.165, xb + NCB_W + 0.865, cas_top - SD / 2 + 0.165)
    xa = xb + NCB_W + 2.5                         # XNCA, triode, current along x
    ya = gate_mid - 1.5 - NCA_W
    source, drain, gate = horizontal_mos(top, xa, ya, NCA_W, NCA_L)
    box(top, POLY, gate[0] - 0.25, ya + NCA_W, gate[0] + 0.25, gate_mid)
    poly_contact(top, gate[0], gate_mid)
    via(top, gate[0], gate_mid, LI, MET1)
    stub(top, [(xb + NCB_W / 2, cas_y + SD / 2), (xb + NCB_W / 2, drain[1]), drain], LI, LI, MET1)
    xd = xa + 2 * SD + NCA_L + 2.0                # XND, dump diode
    dump_y = cas_top - (2 * SD + DUMP_L)
    mos_column(top, xd, dump_y, DUMP_W, [DUMP_L], "n")
    box(top, POLY, xd - 0.3, dump_y + SD, xd + DUMP_W + 0.95, dump_y + SD + DUMP_L)
    poly_contact(top, xd + DUMP_W + 0.7, dump_y + SD + DUMP_L / 2)
    li_strap(top, xd + DUMP_W + 0.7, dump_y + SD + DUMP_L / 2, cas_top - SD / 2)
    box(top, LI, xd, cas_top - SD / 2 - 0.165, xd + DUMP_W + 0.865, cas_top - SD / 2 + 0.165)
    xr = xd + 1.0                                # riser clear of the steering pairs
    while not 8.0 <= xr % CELL_W <= 12.0:
        xr += 0.5
    assert xd + 0.5 < xr < xd + DUMP_W - 0.5, "the dump riser must land on the diode"
    stub(top, [(xr, cas_top - SD / 2), (xr, ndump_y)], LI, MET2, MET1)

    # x buses and the tap below the row
    low = min(dump_y, ya) - 1.0
    x1_y, x2_y = low, low - TRACK
    tap2 = x2_y - 1.2
    wire(top, MET2, [(-0.5, x1_y), (right - 0.5, x1_y)])
    wire(top, MET2, [(-0.5, x2_y), (right - 0.5, x2_y)])
    text(top, MET2, "x1", -0.4, x1_y)
    text(top, MET2, "x2", -0.4, x2_y)
    p_tap(top, tap2, right, spine)

    # cascode connections
    wire(top, MET1, [(0.5, gate_mid), (gate[0], gate_mid)])
    via(top, xb + NCB_W + 0.7, gate_mid, LI, MET1)
    for x in gaps:
        via(top, x, gate_mid, LI, MET1)
    wire(top, MET3, [ncas, (ncas[0], gate_mid)])
    via(top, ncas[0], gate_mid, MET1, MET3)
    text(top, MET3, "ncas", ncas[0], gate_mid)
    for x, kind in zip(xs, MCAS_ORDER):
        centre = x + MCAS_W / 2
        if kind == "D":
            for k in (1.0, MCAS_W - 1.0):
                li_strap(top, x + k, cas_top - SD / 2, tap1)
                li_strap(top, x + k, cas_y + SD / 2, tap2)
            continue
        stub(top, [(centre, cas_top - SD / 2), (centre, nin_y if kind == "A" else fb_y)], LI, MET2, MET1)
        stub(top, [(centre, cas_y + SD / 2), (centre, x1_y if kind == "A" else x2_y)], LI, MET2, MET1)
    for x, y in pads:
        li_strap(top, x, y, tap1)
    li_strap(top, source[0], source[1], tap2)
    for k in (1.0, DUMP_W / 2, DUMP_W - 1.0):
        li_strap(top, xd + k, dump_y + SD / 2, tap2)
    for net, y in (("nin", nin_y), ("FB", fb_y)):
        wire(top, MET2, [(SPINE[net], y), (xs[-1] + MCAS_W, y)])
        via(top, SPINE[net], y, MET2, MET3)
        spine[net].append(y)
    box(top, HVNTM, 0.5, low + 0.5, xd + DUMP_W + 0.5, cas_top + 0.5)

    # series levels from the drains down to VSS, ABBA in each
    xs = [1.0 + k * FINGER_PITCH for k in range(len(FINGER_ORDER))]
    levels = []
    above = tap2
    for k in range(FINGER_SERIES):
        y = above - TAP_GAP - LEVEL_H
        below = y - TAP_GAP
        p_tap(top, below, right, spine)
        levels.append((y, above, below))
        above = below
    for k, (y, above, below) in enumerate(levels):
        bottom_row, top_row = y + SD / 2, y + LEVEL_H - SD / 2
        lowest = k == FINGER_SERIES - 1
        for x in xs:
            mos_column(top, x, y, FINGER_W, [FINGER_L], "n")
        middle = y + SD + FINGER_L / 2
        pads, gaps = gate_band(top, xs, FINGER_W, y + SD, FINGER_L, FINGER_ORDER, middle)
        for x in gaps:
            via(top, x, middle, LI, MET1)
        wire(top, MET1, [(SPINE["nin"], middle), (gaps[-1], middle)])
        via(top, SPINE["nin"], middle, MET1, MET3)
        spine["nin"].append(middle)
        for x, ypad in pads:
            li_strap(top, x, ypad, below)
        for x, kind in zip(xs, FINGER_ORDER):
            centre = x + FINGER_W / 2
            if kind == "D" or lowest:
                for offset in (1.0, FINGER_W / 2 - 3.0, FINGER_W - 1.0):
                    li_strap(top, x + offset, bottom_row, below)
            if kind == "D":
                for offset in (1.0, FINGER_W / 2 - 3.0, FINGER_W - 1.0):
                    li_strap(top, x + offset, top_row, above)
                continue
            if k == 0:
                stub(top, [(centre, top_row), (centre, x1_y if kind == "A" else x2_y)], LI, MET2, MET1)
            if not lowest:
                next_top = levels[k + 1][0] + LEVEL_H - SD / 2
                stub(top, [(centre, bottom_row), (centre, next_top)], LI, LI, MET1)
        box(top, HVNTM, 0.5, y - 0.5, right - 0.5, y + LEVEL_H + 0.5)
    return levels[-1][2], fb_y


# RESISTOR ARRAY
TRIM_STEPS, TRIM_PARALLEL = 15, 4
R0_UNITS, R1_UNITS = 22, 10


def resistor_plan():
    """Role and end nets of every strip, left to right, dummies at both ends.

    The trim steps fill the outer strips in mirrored pairs, and R1 is interleaved through
    R0 in the middle, so R1, R0 and every trim step have their centroid at the array centre.
    """
    half = TRIM_STEPS * TRIM_PARALLEL // 2 + (R0_UNITS + R1_UNITS) // 2
    left = []
    for p in range(TRIM_STEPS * TRIM_PARALLEL // 2):
        left.append(("trim", TRIM_STEPS - p // (TRIM_PARALLEL // 2)))
    middle = (R0_UNITS + R1_UNITS) // 2
    every = middle / (R1_UNITS // 2)
    r1_slots = {int(every * k + every / 2) for k in range(R1_UNITS // 2)}
    left += [("r1" if q in r1_slots else "r0", 0) for q in range(middle)]
    assert len(left) == half
    roles = [("dummy", 0)] + left + left[::-1] + [("dummy", 0)]

    def net(name, j, last, port_last):
        if j == 0:
            return {"r0": "VSS", "r1": "VFB"}[name]
        return port_last if j == last else "%s_%d" % (name, j)

    def tap(j):
        return "VTOP" if j == TRIM_STEPS else "tap%d" % j

    strips = []
    r0 = [p for p, role in enumerate(roles) if role[0] == "r0"]
    r1 = [p for p, role in enumerate(roles) if role[0] == "r1"][::-1]
    for p, (role, step) in enumerate(roles):
        if role == "dummy":
            strips.append(("dummy", "VSS", "VSS"))
            continue
        if role == "trim":
            low, high = step - 1, step
            ends = {high % 2: tap(high), low % 2: tap(low)}
        elif role == "r0":
            k = r0.index(p) + 1
            ends = {k % 2: net("r0", k, R0_UNITS, "tap0"), (k - 1) % 2: net("r0", k - 1, R0_UNITS, "tap0")}
        else:
            k = r1.index(p) + 1
            ends = {(k + 1) % 2: net("r1", k, R1_UNITS, "FB"), k % 2: net("r1", k - 1, R1_UNITS, "FB")}
        strips.append((role, ends[1], ends[0]))        # (role, top net, bottom net)
    return strips


def channel_track(net, side):
    # met2 track of a net in the channel above (top) or below (bottom) the strips
    if net.startswith("r0_"):
        return 0
    if net.startswith("r1_") or net in ("VFB", "FB"):
        return 1
    if side == "bottom" and net == "VSS":
        return 2
    index = TRIM_STEPS if net == "VTOP" else int(net[3:])
    return 2 + (index - 1) // 2 if side == "top" else 3 + index // 2


def draw_resistors(top, spine, y_top):
    """Strip array with its two channels, and the trim tree at its right end."""
    unit = resistor_cell()
    strips = resistor_plan()
    top_tracks = 2 + (TRIM_STEPS + 1) // 2
    strip_top = y_top - 1.2 - top_tracks * TRACK
    y0 = strip_top - RES_LENGTH
    x0 = 1.0
    track_y = {"top": lambda t: strip_top + 1.0 + t * TRACK, "bottom": lambda t: y0 - 1.0 - t * TRACK}
    head_y = {"top": strip_top - 1.0, "bottom": y0 + 1.0}
    spans = {}
    for p, (role, top_net, bottom_net) in enumerate(strips):
        x = x0 + p * RES_PITCH
        place(top, unit, x, y0)
        centre = x + RES_W / 2
        for side, net in (("top", top_net), ("bottom", bottom_net)):
            if role == "dummy":
                continue
            t = channel_track(net, side)
            stub(top, [(centre, head_y[side]), (centre, track_y[side](t))], MET1, MET2, MET1)
            spans.setdefault((side, net), []).append(centre)
        if role == "dummy":
            # both ends on VSS through a line beside the strip
            outer = x - 0.8 if p == 0 else x + RES_W + 0.8
            wire(top, MET1, [(outer, head_y["top"]), (outer, head_y["bottom"])])
            for side in ("top", "bottom"):
                wire(top, MET1, [(outer, head_y[side]), (centre, head_y[side])])
            stub(top, [(centre, head_y["bottom"]), (centre, track_y["bottom"](2))], MET1, MET2, MET1)
            spans.setdefault(("bottom", "VSS"), []).append(centre)
    x_end = x0 + len(strips) * RES_PITCH
    box(top, PSDM, x0 - 0.11, y0 - 0.11, x_end - RES_PITCH + RES_W + 0.11, strip_top + 0.11)
    box(top, RPM, x0 - 0.2, y0 - 0.2, x_end - RES_PITCH + RES_W + 0.2, strip_top + 0.2)

    # tree: one column of pairs a level, the taps arriving on met3 lines from the left
    tap_line = {}
    tree_x = x_end + 3.0
    for j in range(TRIM_STEPS + 1):
        tap_line["VTOP" if j == TRIM_STEPS else "tap%d" % j] = tree_x + j * TRACK
    ends = {"FB": [SPINE["FB"]], "VFB": [x_end + 1.0]}
    ends["VSS"] = [SPINE["VSS"], max(tap_line.values()) + 1.4]
    ends.update({net: [x] for net, x in tap_line.items()})
    for (side, net), xs in spans.items():
        y = track_y[side](channel_track(net, side))
        xs = xs + ends.get(net, [])
        wire(top, MET2, [(min(xs), y), (max(xs), y)])
    via(top, SPINE["FB"], track_y["top"](1), MET2, MET3)
    via(top, SPINE["VSS"], track_y["bottom"](2), MET2, MET3)
    spine["FB"].append(track_y["top"](1))
    spine["VSS"].append(track_y["bottom"](2))
    text(top, MET2, "VFB", x_end + 0.8, track_y["top"](1))
    text(top, MET2, "VTOP", tap_line["VTOP"] - 0.3, track_y["top"](channel_track("VTOP", "top")))
    draw_tree(top, tap_line, track_y, y0, strip_top)
    return track_y["bottom"](2)


def draw_tree(top, tap_line, track_y, y0, y1):
    pair, points = pair_cell("tree_pair", TREE_W, TREE_L)
    x = max(tap_line.values()) + 2.0
    sources = {}                                   # net -> (x, y) where its met3 line starts
    for net, xl in tap_line.items():
        side = "top" if net == "VTOP" or int(net[3:]) % 2 else "bottom"
        yt = track_y[side](channel_track(net, side))
        via(top, xl, yt, MET2, MET3)
        if net != "VTOP":
            text(top, MET2, net, xl, yt)
        sources[net] = (xl, yt)
    pitch = round((y1 - y0 - 6.0) / 8, 1)
    rows = [round(y0 + 3.0 + k * pitch, 1) for k in range(8)]   # middle contact y of the first level
    middle = points["middle"][1]
    taps = ["tap%d" % j for j in range(TRIM_STEPS)] + ["VTOP"]
    inputs = taps
    tap_x = []
    for level in range(4):
        lines = {}
        outputs = []
        for k in range(len(rows)):
            px = x
            py = rows[k] - middle
            place(top, pair, px, py)

            def at(name):
                return px + points[name][0], py + points[name][1]

            for name, net in (("bottom", inputs[2 * k]), ("top", inputs[2 * k + 1])):
                xs, ys = sources[net]
                xc, yc = at(name)
                wire(top, MET3, [(xs, ys), (xs, yc)])
                stub(top, [(xc, yc), (xs, yc)], LI, MET3, MET2)
            out = "VTAP" if level == 3 else "s%d_%d" % (level, k)
            outputs.append(out)
            xo = x + 2.5 + k * TRACK
            stub(top, [at("middle"), (xo, rows[k])], LI, MET3, MET4)
            sources[out] = (xo, rows[k])
            for name, gate in (("lower", "TB%d" % level), ("upper", "T%d" % level)):
                via(top, *at(name), LI, MET1)
                lines.setdefault(gate, []).append(at(name))
        for gate, pads in lines.items():
            xg = pads[0][0]
            y_low, y_high = min(p[1] for p in pads) - 1.0, max(p[1] for p in pads) + 1.0
            wire(top, MET1, [(xg, y_low), (xg, y_high)])
            text(top, MET1, gate, xg, y_low + 0.2)
        span = (min(rows) - middle - 1.0, max(rows) - middle + points["height"] + 1.0)
        box(top, HVNTM, x - 0.3, span[0], x + TREE_W + 0.3, span[1])
        tap_x.append(x - 1.6)
        inputs = outputs
        rows = [(rows[2 * k] + rows[2 * k + 1]) / 2 for k in range(len(rows) // 2)]
        x += 2.5 + len(outputs) * TRACK + 1.5
    xo, yo = sources["VTAP"]
    text(top, MET3, "VTAP", xo, yo)

    # taps left of every column, joined by a strip under the tree and tied to the VSS track
    bottom = y0 + 0.6
    for xt in tap_x:
        tap_strip(top, xt - 0.265, bottom, xt + 0.265, y1 - 0.6, "p")
        li_strap(top, xt, bottom - 0.265, bottom + 0.3)
    tap_strip(top, tap_x[0] - 0.265, bottom - 0.53, x, bottom, "p")
    stub(top, [(tap_x[0], bottom - 0.265), (tap_x[0], track_y["bottom"](2))], LI, MET2, MET1)
    box(top, HVI, tap_x[0] - 1.0, bottom - 1.5, x + 0.5, y1)


# TOP
def draw_core():
    top = layout.create_cell("ldo_core")
    spine = {net: [] for net in SPINE}
    plan = array_plan()
    drains = draw_pmos(top, plan, spine)
    ndump_y, tap_y = draw_steering(top, plan, drains, spine, -0.6)
    xuc = [point for cell, point in drains.items() if plan[cell] == "xuc"][0]
    last_tap = draw_mirror(top, spine, tap_y, xuc, ndump_y)[0]
    draw_dump_source(top, ndump_y)
    box(top, HVI, -1.2, last_tap - 1.2, max(WELL_RIGHT, BAND_RIGHT) + 0.5, ARRAY_ROWS * CELL_H + 1.0)
    draw_resistors(top, spine, last_tap - 1.2)
    for net, ys in spine.items():
        wire(top, MET3, [(SPINE[net], min(ys)), (SPINE[net], max(ys))])
        text(top, MET3, net, SPINE[net], max(ys))
    return top


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ldo_core.gds"
    top = draw_core()
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    layout.write(output)
    bbox = top.dbbox()
    print("%s: %.1f x %.1f um, %.0f um2" % (output, bbox.width(), bbox.height(), bbox.width() * bbox.height()))


if __name__ == "__main__":
    main()

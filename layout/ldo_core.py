import os
import sys

import klayout.db as db

# UNIT AND ARRAY
STACK = 4                      # PMOS devices in series in one 1 uA unit
UNIT_W = 2.3
UNIT_L = 20.0
CAS_W, CAS_L = 1.0, 1.0        # unit cascode
STEER_W, STEER_L = 0.5, 2.0    # steering pair
SENSE_W, SENSE_L = 1.0, 0.5    # sense tree switch, carries no current
FORCE_W, FORCE_L = 10.0, 0.5   # force tree switch, carries I_R0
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
CUT = {LI: (MCON, 0.17, 0.19), MET1: (VIA1, 0.15, 0.17), MET2: (VIA2, 0.2, 0.2), MET3: (VIA3, 0.2, 0.2)}
PAD = {LI: 0.33, MET1: 0.32, MET2: 0.4, MET3: 0.5, MET4: 0.5}


def via(cell, x, y, low, high, count=1):
    """Stack of cuts from layer low up to layer high, with a landing pad on each level.

    count cuts side by side along x on every cut layer, for wires that carry current."""
    first, last = sorted((LEVELS.index(low), LEVELS.index(high)))
    for k, level in enumerate(LEVELS[first:last + 1], first):
        pad = PAD[level]
        if level == MET1 and first < 1 < last:
            pad = 0.36
        width = pad
        for neighbour in (k - 1, k):
            if first <= neighbour < last:
                _, size, space = CUT[LEVELS[neighbour]]
                width = max(width, count * size + (count - 1) * space + 0.2)
        box(cell, level, x - width / 2, y - pad / 2, x + width / 2, y + pad / 2)
    for level in LEVELS[first:last]:
        layer, size, space = CUT[level]
        left = x - (count * size + (count - 1) * space) / 2
        for i in range(count):
            x1 = left + i * (size + space)
            box(cell, layer, x1, y - size / 2, x1 + size, y + size / 2)


WIDTH = {LI: 0.33, MET1: 0.3, MET2: 0.3, MET3: 0.4, MET4: 0.4}


def wire(cell, layer, points, width=None):
    # Manhattan path through the points
    half = (width or WIDTH[layer]) / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        box(cell, layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def tap_strip(cell, x1, y1, x2, y2, kind):
    """Tap strip with li and a met1 strap along its whole length.

    kind "n" (VIN in the well) or "p" (VSS on the substrate)."""
    box(cell, TAP, x1, y1, x2, y2)
    box(cell, NSDM if kind == "n" else PSDM, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    cuts(cell, LICON, x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, 0.17, 0.43)
    if x2 - x1 < y2 - y1:
        centre = (x1 + x2) / 2
        box(cell, LI, centre - 0.165, y1, centre + 0.165, y2)
        cuts(cell, MCON, centre - 0.085, y1 + 0.2, centre + 0.085, y2 - 0.2, 0.17, 0.83)
        box(cell, MET1, centre - 0.165, y1, centre + 0.165, y2)
    else:
        centre = (y1 + y2) / 2
        box(cell, LI, x1, centre - 0.165, x2, centre + 0.165)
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


def li_row(cell, x1, x2, y):
    box(cell, LI, x1, y - 0.165, x2, y + 0.165)


def li_strap(top, x, y1, y2):
    box(top, LI, x - 0.165, min(y1, y2), x + 0.165, max(y1, y2))


def place(top, cell, x, y):
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(nm(x), nm(y))))


def stub(top, points, low, high, layer, width=None, count=1):
    # Wire on one layer with a via stack down to low at the first point and to high at the last.
    via(top, *points[0], low, layer, count)
    wire(top, layer, points, width)
    via(top, *points[-1], layer, high, count)


# PMOS UNIT CELL
# From the left: the drain channel of the column (a VSS line and the drain tracks over a met1
# VSS shield), the n-tap strip, the strips with the cascode over the last one, the gate
# contacts under the PBIAS line, the PCAS line, and a VIN line that parts PCAS from the next
# channel. The tap and the VIN line keep the gate plates and the bias lines away from the drains.
SHIELD_X = 0.5                                    # VSS line at the outer side of the channel
DRAIN_PITCH = 0.6


def drain_x(row):
    # drain track of an inner row, the lowest row nearest the strips
    return SHIELD_X + 0.6 + (ROWS - row) * DRAIN_PITCH


SHIELD_RIGHT = drain_x(1) + 0.3
TAP_X1 = SHIELD_RIGHT + 0.5
TAP_X2 = TAP_X1 + 0.53
TAP_X = (TAP_X1 + TAP_X2) / 2
STRIP_GAP = 0.7


def strip_x(i):
    return TAP_X2 + 0.57 + i * (UNIT_W + STRIP_GAP)


STRIP_RIGHT = strip_x(STACK - 1) + UNIT_W
GATE_X = STRIP_RIGHT + 0.6                        # gate contacts and the PBIAS line
PCAS_X = GATE_X + 0.8                             # cascode gate contacts and the PCAS line
VIN_X = PCAS_X + 0.8
CELL_W = VIN_X + 0.5
STRIP_Y = 0.6
STRIP_TOP = STRIP_Y + 2 * SD + UNIT_L
CAS_X = strip_x(STACK - 1) + (UNIT_W - CAS_W) / 2
CAS_Y = STRIP_TOP + 0.6
CAS_GATE_Y = CAS_Y + SD + CAS_L / 2
CAS_DRAIN_Y = CAS_Y + 1.5 * SD + CAS_L
CELL_H = CAS_Y + 2 * SD + CAS_L + 0.6
PBIAS_Y = 12.0                                    # gate contact of the stack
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


def pmos_cell(kind):
    """One 1 uA unit: the stack and its cascode. kind is unit, xuc, m0 or dummy."""
    cell = layout.create_cell("pmos_" + kind)

    tap_strip(cell, TAP_X1, 0, TAP_X2, CELL_H, "n")
    for i in range(STACK):
        mos_column(cell, strip_x(i), STRIP_Y, UNIT_W, [UNIT_L], "p")
    box(cell, POLY, strip_x(0) - 0.3, STRIP_Y + SD, GATE_X + 0.25, STRIP_Y + SD + UNIT_L)
    mos_column(cell, CAS_X, CAS_Y, CAS_W, [CAS_L], "p")
    box(cell, PSDM, strip_x(0) - 0.125, STRIP_Y - 0.125, STRIP_RIGHT + 0.125, CELL_H - 0.475)
    box(cell, POLY, CAS_X - 0.3, CAS_Y + SD, PCAS_X + 0.25, CAS_Y + SD + CAS_L)
    poly_contact(cell, PCAS_X, CAS_GATE_Y)

    links, source = junctions()
    row_y = {"top": TOP_ROW_Y, "bottom": BOTTOM_ROW_Y}
    cas_source_y = CAS_Y + SD / 2
    if kind == "dummy":
        # Every node of a dummy goes to VIN so that LVS drops it.
        li_row(cell, TAP_X, GATE_X + 0.165, TOP_ROW_Y)
        li_row(cell, TAP_X, STRIP_RIGHT, BOTTOM_ROW_Y)
        poly_contact(cell, GATE_X, TOP_ROW_Y - 1.0)
        box(cell, LI, GATE_X - 0.165, TOP_ROW_Y - 1.0, GATE_X + 0.165, TOP_ROW_Y)
        box(cell, LI, CAS_X, TOP_ROW_Y, CAS_X + CAS_W, CAS_DRAIN_Y + 0.165)
        li_row(cell, CAS_X, PCAS_X + 0.165, CAS_GATE_Y)
        return cell

    for j, side in enumerate(links):
        li_row(cell, strip_x(j), strip_x(j + 1) + UNIT_W, row_y[side])
    li_row(cell, TAP_X, strip_x(0) + UNIT_W, row_y[source])
    poly_contact(cell, GATE_X, PBIAS_Y)
    via(cell, GATE_X, PBIAS_Y, LI, MET2)

    if kind == "m0":
        # Diode. The stack drain goes to the PBIAS line in metal, because I_R0 led through the
        # gate poly to the line raised the M0 gates against the unit gates.
        stub(cell, [(strip_x(STACK - 1) + UNIT_W / 2, TOP_ROW_Y), (GATE_X, TOP_ROW_Y)], LI, MET2, MET1)
        box(cell, LI, CAS_X, cas_source_y - 0.165, CAS_X + CAS_W, CAS_DRAIN_Y + 0.165)
        li_row(cell, CAS_X, PCAS_X + 0.165, CAS_GATE_Y)
        li_row(cell, TAP_X, CAS_X + CAS_W, CAS_DRAIN_Y)
        return cell

    box(cell, LI, CAS_X + 0.2, TOP_ROW_Y, CAS_X + CAS_W - 0.2, cas_source_y)
    if kind == "xuc":
        # XUCK is a closed switch. Its gate runs in met1 under the PCAS and VIN lines to the
        # VSS shield of the next column.
        via(cell, PCAS_X, CAS_GATE_Y, LI, MET1)
        wire(cell, MET1, [(PCAS_X, CAS_GATE_Y), (CELL_W + SHIELD_X, CAS_GATE_Y)])
    else:
        via(cell, PCAS_X, CAS_GATE_Y, LI, MET2)
    via(cell, CAS_X + CAS_W / 2, CAS_DRAIN_Y, LI, MET2)
    return cell


def pair_cell(name, w, length, strap=False):
    """Two NMOS on one diffusion with a shared middle node.

    Bottom contact, lower gate (pad on the left), middle contact, upper gate (pad on the right),
    top contact. With strap, met1 runs along every contact row. Returns the cell and its
    terminal points.
    """
    cell = layout.create_cell(name)
    rows = mos_column(cell, 0, 0, w, [length, length], "n")
    lower = rows[0][1] + length / 2
    upper = rows[1][1] + length / 2
    box(cell, POLY, -0.95, rows[0][1], w + 0.25, rows[0][1] + length)
    box(cell, POLY, -0.25, rows[1][1], w + 0.95, rows[1][1] + length)
    poly_contact(cell, -0.7, lower)
    poly_contact(cell, w + 0.7, upper)
    if strap:
        for y1, y2 in rows:
            centre = (y1 + y2) / 2
            cuts(cell, MCON, 0.1, centre - 0.085, w - 0.1, centre + 0.085, 0.17, 0.36)
            box(cell, MET1, 0, centre - 0.18, w, centre + 0.18)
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
    # Both heads as in the kit's cell: the licon slots abut the body and end 0.08 inside the
    # poly, so npc encloses them by 0.175. The upper head is the lower one mirrored.
    for flip in (False, True):
        def head(y1, y2):
            return (RES_LENGTH - y2, RES_LENGTH - y1) if flip else (y1, y2)
        for x in (0.265, 0.975, 1.685, 2.395):
            box(cell, LICON, x, head(0.08, 2.08)[0], x + 0.19, head(0.08, 2.08)[1])
        box(cell, LI, 0, head(0.0, 2.16)[0], RES_W, head(0.0, 2.16)[1])
        cuts(cell, MCON, 0.1, head(0.12, 2.04)[0], RES_W - 0.1, head(0.12, 2.04)[1], 0.17, 0.19)
        box(cell, MET1, 0.02, head(0.06, 2.105)[0], RES_W - 0.02, head(0.06, 2.105)[1])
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
    return plan


# FLOOR PLAN
# y = 0 is the bottom of the PMOS array. The bias buses lie above it; the steering band, the
# mirror and the resistors below it in that order. The spine of met3 lines left of x = 0
# joins the blocks.
SPINE = {"VSS": -2.8, "nin": -4.4, "shield": -5.2, "FB": -6.0, "VIN": -7.6}
SPINE_VSS_W = 1.6
ARRAY_COLUMNS, ARRAY_ROWS = COLUMNS + 2, ROWS + 2
ARRAY_TOP = ARRAY_ROWS * CELL_H
ARRAY_RIGHT = ARRAY_COLUMNS * CELL_W
EDGE_TAP = (ARRAY_RIGHT + 0.3, ARRAY_RIGHT + 0.83)  # n-tap strip along the right edge, for XNDK
KEEP_X = EDGE_TAP[1] + 0.57                       # standing-current source of the dump diode
KEEP_GATE_X = KEEP_X + KEEP_W + 0.7
WELL_RIGHT = KEEP_GATE_X + 0.8 + 1.3
BOTTOM_VIN_Y, BOTTOM_VSS_Y = -1.0, -2.2           # rails under the array
TOP_VIN_Y = ARRAY_TOP + 1.0
BIAS_BUSES = [("VIN", 2.2), ("PBIAS", 3.2), ("VIN", 4.2), ("PCAS", 5.2), ("VIN", 6.2)]
FAN_Y = {1: -3.2, 2: -3.8, 3: -4.4}               # drain jogs under the rails
SLOT = {1: 13.5, 2: 9.0, 3: 4.5}                  # steering pair under each column, by row
ON_BUSES = ["B4", "B3", "B2", "B1", "B0", "VIN"]
OFF_BUSES = ["BB4", "BB3", "BB2", "BB1", "BB0", "VSS"]
RIGHT = WELL_RIGHT + 0.5                          # right end of the bands
RIGHT_SPINE = RIGHT + 1.5                         # VSS line down the right side


class Checks:
    """What the script asserts once everything is drawn."""

    def __init__(self):
        self.groups = {}                          # PMOS group -> cell centres
        self.fingers = []                         # (row name, kind, x centre)
        self.strips = []                          # (role, step, x centre)


checks = Checks()


def draw_pmos(top, plan):
    cells = {kind: pmos_cell(kind) for kind in ("unit", "xuc", "m0", "dummy")}
    drains = {}
    for c in range(ARRAY_COLUMNS):
        x = c * CELL_W
        for r in range(ARRAY_ROWS):
            group = plan.get((c, r), "dummy")
            kind = group if group in ("m0", "xuc", "dummy") else "unit"
            y = r * CELL_H
            place(top, cells[kind], x, y)
            checks.groups.setdefault(group, []).append((x + CELL_W / 2, y + CELL_H / 2))
            if kind in ("unit", "xuc"):
                xt = x + drain_x(r)
                wire(top, MET2, [(x + CAS_X + CAS_W / 2, y + CAS_DRAIN_Y), (xt, y + CAS_DRAIN_Y)])
                drains[(c, r)] = (xt, y + CAS_DRAIN_Y)

        # drain channel over its VSS shield
        box(top, MET1, x + SHIELD_X - 0.15, 0.3, x + SHIELD_RIGHT, (ROWS + 1) * CELL_H)
        wire(top, MET2, [(x + SHIELD_X, BOTTOM_VSS_Y), (x + SHIELD_X, (ROWS + 1) * CELL_H - 0.2)])
        for r in range(ROWS + 2):
            via(top, x + SHIELD_X, min(r * CELL_H + 0.5, (ROWS + 1) * CELL_H - 0.2), MET1, MET2)
        via(top, x + SHIELD_X, BOTTOM_VSS_Y, MET2, MET3)

        # bias lines, tap strap and VIN line
        wire(top, MET2, [(x + GATE_X, 0.3), (x + GATE_X, TOP_VIN_Y + BIAS_BUSES[1][1])], 0.4)
        wire(top, MET2, [(x + PCAS_X, 0.3), (x + PCAS_X, TOP_VIN_Y + BIAS_BUSES[3][1])], 0.4)
        via(top, x + GATE_X, TOP_VIN_Y + BIAS_BUSES[1][1], MET2, MET3)
        via(top, x + PCAS_X, TOP_VIN_Y + BIAS_BUSES[3][1], MET2, MET3)
        tap_line(top, x + TAP_X)
        vin_line(top, x + VIN_X)

    # right edge tap, the well and the rails
    tap_strip(top, EDGE_TAP[0], 0, EDGE_TAP[1], ARRAY_TOP, "n")
    tap_line(top, sum(EDGE_TAP) / 2)
    box(top, NWELL, -0.6, -0.6, WELL_RIGHT, TOP_VIN_Y + BIAS_BUSES[-1][1] + 1.0)
    wire(top, MET1, [(SPINE["VIN"], BOTTOM_VIN_Y), (WELL_RIGHT - 0.5, BOTTOM_VIN_Y)], 0.8)
    wire(top, MET1, [(0.0, TOP_VIN_Y), (WELL_RIGHT - 0.5, TOP_VIN_Y)], 0.8)
    wire(top, MET3, [(SPINE["VSS"], BOTTOM_VSS_Y), (RIGHT_SPINE, BOTTOM_VSS_Y)], 0.8)
    for net, dy in BIAS_BUSES:
        wire(top, MET3, [(0.0, TOP_VIN_Y + dy), (WELL_RIGHT - 0.5, TOP_VIN_Y + dy)], 0.6)
    # VIN over the bias buses
    cover = (TOP_VIN_Y + BIAS_BUSES[0][1] - 0.3, TOP_VIN_Y + BIAS_BUSES[-1][1] + 0.3)
    box(top, MET4, 0.0, cover[0], WELL_RIGHT - 0.5, cover[1])
    for c in range(ARRAY_COLUMNS + 1):
        for net, dy in BIAS_BUSES:
            if net == "VIN":
                via(top, c * CELL_W + 8.0 if c < ARRAY_COLUMNS else WELL_RIGHT - 1.0, TOP_VIN_Y + dy, MET3, MET4)
    centre = ARRAY_RIGHT / 2
    text(top, MET3, "VIN", centre, TOP_VIN_Y + BIAS_BUSES[0][1])
    text(top, MET3, "PBIAS", centre, TOP_VIN_Y + BIAS_BUSES[1][1])
    text(top, MET3, "PCAS", centre, TOP_VIN_Y + BIAS_BUSES[3][1])
    return drains


def tap_line(top, x):
    # strap of an n-tap strip carried on to both VIN rails, and up to the VIN buses
    wire(top, MET1, [(x, BOTTOM_VIN_Y), (x, TOP_VIN_Y)], 0.33)
    via(top, x, TOP_VIN_Y, MET1, MET2)
    wire(top, MET2, [(x, TOP_VIN_Y), (x, TOP_VIN_Y + BIAS_BUSES[-1][1])])
    for net, dy in BIAS_BUSES:
        if net == "VIN":
            via(top, x, TOP_VIN_Y + dy, MET2, MET3)


def vin_line(top, x):
    # met2 VIN shield beside a bias line, tied to both rails and the VIN buses
    wire(top, MET2, [(x, BOTTOM_VIN_Y), (x, TOP_VIN_Y + BIAS_BUSES[-1][1])])
    for y in (BOTTOM_VIN_Y, TOP_VIN_Y):
        via(top, x, y, MET1, MET2)
    for net, dy in BIAS_BUSES:
        if net == "VIN":
            via(top, x, TOP_VIN_Y + dy, MET2, MET3)


def draw_dump_source(top, ndump_y):
    # XNDK, in the array well beside the last tap, with its own PBIAS line up to the bus
    y = CELL_H + STRIP_Y
    rows = mos_column(top, KEEP_X, y, KEEP_W, [KEEP_L], "p")
    box(top, POLY, KEEP_X - 0.25, y + SD, KEEP_X + KEEP_W + 0.95, y + SD + KEEP_L)
    pad = (KEEP_GATE_X, CELL_H + PBIAS_Y)
    poly_contact(top, *pad)
    via(top, *pad, LI, MET2)
    bus = TOP_VIN_Y + BIAS_BUSES[1][1]
    wire(top, MET2, [pad, (pad[0], bus)], 0.4)
    via(top, pad[0], bus, MET2, MET3)
    vin_line(top, pad[0] + 0.8)
    li_row(top, sum(EDGE_TAP) / 2, KEEP_X + KEEP_W, (rows[1][0] + rows[1][1]) / 2)
    drain = (KEEP_X + KEEP_W / 2, (rows[0][0] + rows[0][1]) / 2)
    bend = FAN_Y[3] - 0.4
    stub(top, [drain, (drain[0], bend)], LI, MET3, MET2)
    stub(top, [(drain[0], bend), (drain[0], ndump_y)], MET3, MET2, MET3)
    box(top, HVI, KEEP_X - 1.0, y - 1.0, WELL_RIGHT, y + KEEP_L + 2.0)


def draw_steering(top, plan, drains, spine):
    """Drain fan-out under the array and the steering pairs. Returns the bus rows."""
    pair, points = pair_cell("steer_pair", STEER_W, STEER_L)
    height = points["height"]
    y = FAN_Y[3] - 1.0
    buses = {"VSS_top": y}
    for net in ON_BUSES:
        y -= TRACK
        buses[net] = y
    buses["VSS_on"] = y - TRACK
    buses["nin"] = y - 2 * TRACK
    pair_top = buses["nin"] - 1.0
    pair_y = pair_top - height
    buses["ndump"] = pair_y - 1.0
    buses["VSS_off"] = buses["ndump"] - TRACK
    y = buses["VSS_off"]
    for net in OFF_BUSES:
        y -= TRACK
        buses[net if net != "VSS" else "VSS_gate"] = y
    tap_y = y - 1.0
    off = {net: buses[net if net != "VSS" else "VSS_gate"] for net in OFF_BUSES}

    slots = {}
    for (c, r), (xt, yt) in drains.items():
        xs = c * CELL_W + SLOT[r]
        wire(top, MET2, [(xt, yt), (xt, FAN_Y[r]), (xs, FAN_Y[r])])
        via(top, xs, FAN_Y[r], MET2, MET3)
        slots[(c, r)] = (xs, FAN_Y[r])
        if plan[(c, r)] == "xuc":
            continue
        on, off_net = GATES[plan[(c, r)]]
        px = xs - STEER_W / 2
        place(top, pair, px, pair_y)

        def at(name):
            return px + points[name][0], pair_y + points[name][1]

        wire(top, MET3, [(xs, FAN_Y[r]), at("middle")])
        via(top, *at("middle"), LI, MET3)
        for name, y in (("top", buses["nin"]), ("upper", buses[on]), ("bottom", buses["ndump"]),
                        ("lower", off[off_net])):
            x1, y1 = at(name)
            stub(top, [(x1, y1), (x1, y)], LI, MET2, MET1)

    for net, y in buses.items():
        name = "VSS" if net.startswith("VSS") else net
        if name in ("VIN", "VSS", "nin"):
            left = SPINE[name]
            via(top, left, y, MET2, MET3)
            spine[name].append(y)
        else:
            left = -0.5
        wire(top, MET2, [(left, y), (RIGHT - 0.5, y)])
        if name not in ("VIN", "VSS", "nin"):
            text(top, MET2, net, -0.4, y)
    box(top, HVNTM, 0.5, pair_y - 0.5, ARRAY_RIGHT - 0.5, pair_top + 0.5)
    p_tap(top, tap_y, spine)
    return buses, tap_y, slots


def p_tap(top, y, spine, left=-0.8, right=None):
    # horizontal VSS tap strip, its met1 strap joined to the spines at both ends
    right = right or RIGHT
    tap_strip(top, left, y - 0.265, right, y + 0.265, "p")
    wire(top, MET1, [(SPINE["VSS"], y), (RIGHT_SPINE, y)], 0.33)
    via(top, SPINE["VSS"], y, MET1, MET3)
    via(top, RIGHT_SPINE, y, MET1, MET3)
    spine["VSS"].append(y)
    spine["right"].append(y)


# MIRROR
FINGER_PITCH = FINGER_W + 1.0
FINGER_ORDER = "D" + "ABBA" * 3 + "D"             # A input (x1), B output (x2)
MCAS_PITCH = MCAS_W + 1.0
MCAS_ORDER = "D" + "ABBA" * 2 + "D"
LEVEL_H = 2 * SD + FINGER_L
TAP_GAP = 0.6 + 0.265                             # tap centre to the nearest diffusion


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


def dump_riser_x(xd, slots):
    # A point on the dump diode clear of every steering pair and of the ncas line.
    taken = [x for x, _ in slots.values()]
    x = xd + 1.0
    while any(abs(x - xs) < 2.0 for xs in taken):
        x += 0.5
    assert x < xd + DUMP_W - 0.5, "the dump riser must land on the diode"
    return x


def draw_mirror(top, spine, tap_above, ncas, ndump_y, slots):
    """Cascode row with the bias and dump devices, then the series levels of the mirror.

    Returns the y of the last tap strip and the y of the FB bus."""
    nin_y = tap_above - 1.2
    shield_y = nin_y - TRACK
    fb_y = shield_y - TRACK
    tap1 = fb_y - 1.2
    p_tap(top, tap1, spine)
    wire(top, MET1, [(SPINE["shield"], tap1), (SPINE["VSS"], tap1)], 0.33)
    via(top, SPINE["shield"], tap1, MET1, MET3)

    # cascode row
    cas_top = tap1 - TAP_GAP
    cas_y = cas_top - (2 * SD + MCAS_L)
    gate_mid = cas_y + SD + MCAS_L / 2
    xs = [1.0 + k * MCAS_PITCH for k in range(len(MCAS_ORDER))]
    for x in xs:
        mos_column(top, x, cas_y, MCAS_W, [MCAS_L], "n")
    pads, gaps = gate_band(top, xs, MCAS_W, cas_y + SD, MCAS_L, MCAS_ORDER, gate_mid)
    for x, kind in zip(xs, MCAS_ORDER):
        if kind != "D":
            checks.fingers.append(("cascode", kind, x + MCAS_W / 2))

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
    xr = dump_riser_x(xd, slots)
    stub(top, [(xr, cas_top - SD / 2), (xr, ndump_y)], LI, MET2, MET3)

    # x buses and the tap below the row
    low = min(dump_y, ya) - 1.0
    x1_y, x2_y = low, low - TRACK
    tap2 = x2_y - 1.2
    right = xs[-1] + MCAS_W
    finger_right = 1.0 + len(FINGER_ORDER) * FINGER_PITCH
    for net, y in (("x1", x1_y), ("x2", x2_y)):
        wire(top, MET2, [(-0.5, y), (finger_right, y)])
        text(top, MET2, net, -0.4, y)
    p_tap(top, tap2, spine)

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
        stub(top, [(centre, cas_top - SD / 2), (centre, nin_y if kind == "A" else fb_y)], LI, MET2, MET3)
        stub(top, [(centre, cas_y + SD / 2), (centre, x1_y if kind == "A" else x2_y)], LI, MET2, MET1)
    for x, y in pads:
        li_strap(top, x, y, tap1)
    li_strap(top, source[0], source[1], tap2)
    for k in (1.0, DUMP_W / 2, DUMP_W - 1.0):
        li_strap(top, xd + k, dump_y + SD / 2, tap2)
    wire(top, MET2, [(SPINE["nin"], nin_y), (right, nin_y)])
    via(top, SPINE["nin"], nin_y, MET2, MET3)
    spine["nin"].append(nin_y)
    wire(top, MET2, [(SPINE["VSS"], shield_y), (right, shield_y)])
    via(top, SPINE["VSS"], shield_y, MET2, MET3)
    wire(top, MET2, [(SPINE["FB"], fb_y), (right, fb_y)])
    via(top, SPINE["FB"], fb_y, MET2, MET3)
    spine["FB"].append(fb_y)
    spine["shield"].append(fb_y + 0.4)
    box(top, HVNTM, 0.5, low + 0.5, xd + DUMP_W + 0.5, cas_top + 0.5)

    # series levels from the drains down to VSS, ABBA in each
    xs = [1.0 + k * FINGER_PITCH for k in range(len(FINGER_ORDER))]
    levels = []
    above = tap2
    for k in range(FINGER_SERIES):
        y = above - TAP_GAP - LEVEL_H
        below = y - TAP_GAP
        levels.append((y, above, below))
        above = below
    # The lowest sources return on a bus of their own, and the tap under them moves down to
    # make room for it. That tap carries no current.
    levels[-1] = (levels[-1][0], levels[-1][1], levels[-1][2] - 1.2)
    for y, above, below in levels:
        p_tap(top, below, spine)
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
            if kind != "D":
                checks.fingers.append(("level%d" % k, kind, centre))
            if kind == "D":
                for offset in (1.0, FINGER_W / 2 - 3.0, FINGER_W - 1.0):
                    li_strap(top, x + offset, bottom_row, below)
                    li_strap(top, x + offset, top_row, above)
                continue
            if lowest:
                box(top, MET1, x, bottom_row - 0.18, x + FINGER_W, bottom_row + 0.18)
                cuts(top, MCON, x + 0.1, bottom_row - 0.085, x + FINGER_W - 0.1, bottom_row + 0.085, 0.17, 0.36)
                cuts(top, VIA1, x + 0.3, bottom_row - 0.075, x + FINGER_W - 0.3, bottom_row + 0.075, 0.15, 0.85)
            if k == 0:
                stub(top, [(centre, top_row), (centre, x1_y if kind == "A" else x2_y)], LI, MET2, MET3)
            if not lowest:
                next_top = levels[k + 1][0] + LEVEL_H - SD / 2
                stub(top, [(centre, bottom_row), (centre, next_top)], LI, LI, MET2)
        box(top, HVNTM, 0.5, y - 0.5, finger_right - 0.5, y + LEVEL_H + 0.5)

    # source bus, joined to the spines at both ends
    bus_y = levels[-1][0] + SD / 2 - 0.35
    box(top, MET2, SPINE["VSS"], bus_y - 0.6, RIGHT_SPINE, levels[-1][0] + SD / 2 + 0.3)
    for x in (SPINE["VSS"], RIGHT_SPINE):
        via(top, x, bus_y, MET2, MET3, 3)
    spine["VSS"].append(bus_y)
    spine["right"].append(bus_y)
    return levels[-1][2], fb_y


# RESISTOR ARRAY
TRIM_STEPS, TRIM_PARALLEL = 15, 4
R0_UNITS, R1_UNITS = 22, 10
TAP_WIDTH = 1.0                                   # met3 tap tracks
TAP_PITCH = 1.6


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

    strips = []
    r0 = [p for p, role in enumerate(roles) if role[0] == "r0"]
    r1 = [p for p, role in enumerate(roles) if role[0] == "r1"][::-1]
    for p, (role, step) in enumerate(roles):
        if role == "dummy":
            strips.append(("dummy", 0, "VSS", "VSS"))
            continue
        if role == "trim":
            low, high = step - 1, step
            ends = {high % 2: "tap%d" % high, low % 2: "tap%d" % low}
        elif role == "r0":
            k = r0.index(p) + 1
            ends = {k % 2: net("r0", k, R0_UNITS, "tap0"), (k - 1) % 2: net("r0", k - 1, R0_UNITS, "tap0")}
        else:
            k = r1.index(p) + 1
            ends = {(k + 1) % 2: net("r1", k, R1_UNITS, "FB"), k % 2: net("r1", k - 1, R1_UNITS, "FB")}
        strips.append((role, step, ends[1], ends[0]))        # (role, step, top net, bottom net)
    return strips


def channel_tracks():
    """Track of every net in the channels above (top) and below (bottom) the strips.

    Returns {(side, net): (offset from the strip ends, layer, width)}. The odd taps end at the
    top and the even ones at the bottom, one met3 track each, nearest first.
    """
    tracks = {}
    for side in ("top", "bottom"):
        tracks[(side, "r0")] = (1.0, MET2, 0.3)
        tracks[(side, "r1")] = (1.8, MET2, 0.3)
    tracks[("bottom", "VSS")] = (2.6, MET2, 0.3)
    tracks[("bottom", "R0")] = (3.9, MET3, 1.6)    # R0's own line to the VSS port
    first = {"top": 3.2, "bottom": 5.5}
    for j in range(TRIM_STEPS + 1):
        side = "top" if j % 2 else "bottom"
        tracks[(side, "tap%d" % j)] = (first[side] + (j // 2) * TAP_PITCH, MET3, TAP_WIDTH)
    return tracks


def track_key(side, net, role):
    if net.startswith("tap"):
        return (side, net)
    if net == "VSS":
        return (side, "R0" if role == "r0" else "VSS")
    if net.startswith("r0_"):
        return (side, "r0")
    return (side, "r1")


def draw_resistors(top, spine, y_top):
    """Strip array with its two channels, and the force and sense trees at its right end."""
    unit = resistor_cell()
    strips = resistor_plan()
    tracks = channel_tracks()
    top_depth = max(offset for (side, _), (offset, _, _) in tracks.items() if side == "top") + 1.2
    bottom_depth = max(offset for (side, _), (offset, _, _) in tracks.items() if side == "bottom") + 1.2
    strip_top = y_top - top_depth
    y0 = strip_top - RES_LENGTH
    x0 = 1.0

    def track_y(key):
        offset = tracks[key][0]
        return strip_top + offset if key[0] == "top" else y0 - offset

    head_y = {"top": strip_top - 1.0, "bottom": y0 + 1.0}
    spans = {}
    heads = {}
    for p, (role, step, top_net, bottom_net) in enumerate(strips):
        x = x0 + p * RES_PITCH
        place(top, unit, x, y0)
        centre = x + RES_W / 2
        checks.strips.append((role, step, centre))
        if role == "dummy":
            # both ends on VSS through a line beside the strip
            outer = x - 0.8 if p == 0 else x + RES_W + 0.8
            wire(top, MET1, [(outer, head_y["top"]), (outer, head_y["bottom"])])
            for side in ("top", "bottom"):
                wire(top, MET1, [(outer, head_y[side]), (centre, head_y[side])])
            key = ("bottom", "VSS")
            stub(top, [(centre, head_y["bottom"]), (centre, track_y(key))], MET1, MET2, MET1)
            spans.setdefault(key + ("VSS",), []).append(centre)
            continue
        for side, net in (("top", top_net), ("bottom", bottom_net)):
            key = track_key(side, net, role)
            layer, width = tracks[key][1], tracks[key][2]
            count = 2 if layer == MET3 else 1
            stub(top, [(centre, head_y[side]), (centre, track_y(key))], MET1, layer, MET1, count=count)
            spans.setdefault(key + (net,), []).append(centre)
            heads[net] = (centre, head_y[side])
    x_end = x0 + len(strips) * RES_PITCH
    box(top, PSDM, x0 - 0.11, y0 - 0.11, x_end - RES_PITCH + RES_W + 0.11, strip_top + 0.11)
    box(top, RPM, x0 - 0.2, y0 - 0.2, x_end - RES_PITCH + RES_W + 0.2, strip_top + 0.2)

    # sense points at the heads of R1, R0's own line to the VSS port
    text(top, MET1, "FB", *heads["FB"])
    text(top, MET1, "VFB", *heads["VFB"])
    r0_line = track_y(("bottom", "R0"))

    # trees: the force tree grows left from the tap lines, the sense tree right
    rows_y = [round(y0 + 3.0 + k * 5.1, 1) for k in range(8)]
    force_right = x_end + 3.0 + tree_width(FORCE_W)
    line_x = {"tap%d" % j: force_right + 1.5 + j * TAP_PITCH for j in range(TRIM_STEPS + 1)}
    sense_left = max(line_x.values()) + 2.5

    ends = {"FB": [SPINE["FB"]], "VFB": [x_end + 1.0], "R0": [SPINE["VSS"] - SPINE_VSS_W / 2]}
    ends["VSS"] = [SPINE["VSS"], sense_left + tree_width(SENSE_W) + 1.0]
    tree_ends = {}
    for (side, name, net), xs in spans.items():
        key = (side, name)
        layer, width = tracks[key][1], tracks[key][2]
        y = track_y(key)
        extra = ends.get(name if name in ("R0", "VSS") else net, [])
        if net in line_x:
            extra = [line_x[net]]
            tree_ends[net] = (line_x[net], y)
        xs = xs + extra
        wire(top, layer, [(min(xs), y), (max(xs), y)], width)
    via(top, SPINE["FB"], track_y(("top", "r1")), MET2, MET3)
    via(top, SPINE["VSS"], track_y(("bottom", "VSS")), MET2, MET3)
    spine["FB"].append(track_y(("top", "r1")))
    spine["shield"].append(track_y(("top", "r1")) - 0.8)
    spine["VSS"].append(r0_line)
    text(top, MET3, "VSS", SPINE["VSS"], r0_line)

    # the tap lines, from the channel tracks to the first level of both trees
    for net, (x, y) in tree_ends.items():
        text(top, MET3, net, x, y)
    bars = (y0 + 0.8, strip_top - 0.8)
    vss_y = track_y(("bottom", "VSS"))
    trim_y = {}
    for k, net in enumerate(["T3", "T2", "T1", "T0", "TB3", "TB2", "TB1", "TB0"]):
        trim_y[net] = y0 - bottom_depth - 0.4 - k * TRACK
    force = draw_tree(top, "f", "VTOP", FORCE_W, FORCE_L, tree_ends, force_right - FORCE_W - 2.2, rows_y, -1,
                      0.8, 2, bars, vss_y)
    sense = draw_tree(top, "s", "VTAP", SENSE_W, SENSE_L, tree_ends, sense_left, rows_y, 1, 0.4, 1, bars, vss_y)
    gate_lines = force + sense
    left = min(x for _, x, _ in gate_lines) - 0.5
    right = max(x for _, x, _ in gate_lines) + 0.5
    for net, y in trim_y.items():
        wire(top, MET2, [(left, y), (right, y)])
        text(top, MET2, net, left + 0.2, y)
    for net, x, y_low in gate_lines:
        wire(top, MET1, [(x, y_low), (x, trim_y[net])])
        via(top, x, trim_y[net], MET1, MET2)
    box(top, HVI, x_end + 1.0, y0 - 0.5, right + 1.0, strip_top + 0.5)
    return r0_line


def tree_width(w):
    # x span of a tree from the first column's pad side to the far side of its last one
    span = 0.0
    outputs = 8
    for level in range(4):
        span += w + 1.5 + 0.95 + 1.6 + (outputs - 1) * (1.6 if w > 2 else TRACK) + 2.5
        outputs //= 2
    return span


def draw_tree(top, prefix, root, w, length, sources, x_first, rows, step, width, count, bars, vss_y):
    """One switch tree from the tap lines (sources) to its root.

    step is 1 for a tree that grows right of its first column and -1 for one that grows left.
    Returns its gate lines as (net, x, lowest y)."""
    pair, points = pair_cell(prefix + "_pair", w, length, strap=count > 1)
    middle = points["middle"][1]
    pitch = 1.6 if w > 2 else TRACK
    low = MET1 if count > 1 else LI               # a strapped pair has its own mcons
    # The force tree keeps its outputs on met2, two via layers fewer than met4 on the way to
    # the next level, and lands on its contact rows with four cuts.
    output = MET2 if count > 1 else MET4
    landing = 2 * count if count > 1 else 1
    inputs = ["tap%d" % j for j in range(TRIM_STEPS + 1)]
    sources = dict(sources)
    x = x_first
    gate_lines = []
    taps = []
    for level in range(4):
        lines = {}
        outputs = []
        for k in range(len(rows)):
            py = rows[k] - middle
            place(top, pair, x, py)

            def at(name):
                return x + points[name][0], py + points[name][1]

            for name, net in (("bottom", inputs[2 * k]), ("top", inputs[2 * k + 1])):
                xs, ys = sources[net]
                xc, yc = at(name)
                wire(top, MET3, [(xs, ys), (xs, yc)], width)
                via(top, xc, yc, low, MET2, landing)
                wire(top, MET2, [(xc, yc), (xs, yc)], width)
                # Both trees land on a tap line at the same point, so its via is drawn alike.
                via(top, xs, yc, MET2, MET3, 2 if level == 0 else count)
            out = root if level == 3 else "%s%d_%d" % (prefix, level, k)
            outputs.append(out)
            if step > 0:
                xo = x + w + 1.5 + k * pitch
            else:
                xo = x - 1.5 - k * pitch
            via(top, *at("middle"), low, output, landing)
            wire(top, output, [at("middle"), (xo, rows[k])], width)
            via(top, xo, rows[k], output, MET3, count)
            sources[out] = (xo, rows[k])
            for name, gate in (("lower", "TB%d" % level), ("upper", "T%d" % level)):
                via(top, *at(name), LI, MET1)
                lines.setdefault(gate, []).append(at(name))
        for gate, pads in lines.items():
            xg = pads[0][0]
            wire(top, MET1, [(xg, min(p[1] for p in pads)), (xg, max(p[1] for p in pads) + 1.0)])
            gate_lines.append((gate, xg, min(p[1] for p in pads)))
        span = (min(rows) - middle - 1.0, max(rows) - middle + points["height"] + 1.0)
        box(top, HVNTM, x - 0.3, span[0], x + w + 0.3, span[1])
        taps.append(x - 1.6 if step > 0 else x + w + 1.6)
        rows = [(rows[2 * k] + rows[2 * k + 1]) / 2 for k in range(len(rows) // 2)]
        inputs = outputs
        if step > 0:
            x = x + w + 1.5 + (len(outputs) - 1) * pitch + 2.5 + 1.6
        else:
            x = x - 1.5 - (len(outputs) - 1) * pitch - 2.5 - 1.6 - w
    xo, yo = sources[root]
    text(top, MET3, root, xo, yo)

    # taps beside every column, joined at both ends by met2 bars, the lower one to VSS
    for xt in taps:
        tap_strip(top, xt - 0.265, bars[0] - 0.3, xt + 0.265, bars[1] + 0.3, "p")
        for y in bars:
            via(top, xt, y, MET1, MET2)
    for y in bars:
        wire(top, MET2, [(min(taps), y), (max(taps), y)])
    drop = min(taps) + 0.8 if step > 0 else max(taps) - 0.8
    wire(top, MET2, [(drop, bars[0]), (drop, vss_y)])
    box(top, HVI, min(taps) - 1.0, bars[0] - 1.5, max(taps) + 1.0, bars[1] + 1.5)
    return gate_lines


# CHECKS
def centroid(points):
    return sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points)


def check_centroids():
    centre = ((ARRAY_COLUMNS * CELL_W) / 2, (ARRAY_ROWS * CELL_H) / 2)
    for group in ("m0", "fixed", "bit4", "bit3", "bit2", "bit1", "bit0"):
        x, y = centroid(checks.groups[group])
        assert abs(x - centre[0]) < 1e-6 and abs(y - centre[1]) < 1e-6, "PMOS group %s off centre" % group
    for row in sorted({row for row, _, _ in checks.fingers}):
        a = [x for name, kind, x in checks.fingers if name == row and kind == "A"]
        b = [x for name, kind, x in checks.fingers if name == row and kind == "B"]
        assert len(a) == len(b) and abs(sum(a) / len(a) - sum(b) / len(b)) < 1e-6, "mirror %s unbalanced" % row

    # R1 against R_tap at every trim code, each unit weighted by its share of the resistance
    r1 = [x for role, _, x in checks.strips if role == "r1"]
    assert len(r1) == R1_UNITS
    target = sum(r1) / len(r1)
    for code in range(TRIM_STEPS + 1):
        weighted = [(x, 1.0) for role, _, x in checks.strips if role == "r0"]
        weighted += [(x, 1.0 / TRIM_PARALLEL ** 2) for role, step, x in checks.strips
                     if role == "trim" and step <= code]
        total = sum(weight for _, weight in weighted)
        x = sum(x * weight for x, weight in weighted) / total
        assert abs(x - target) < 1e-6, "R_tap at trim %d off the centroid of R1" % code


def check_straps(top):
    """Every tap strip has met1 along its whole length, leaving it or via'd up at both ends."""
    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()

    taps, met1, via1, mcon = region(TAP), region(MET1), region(VIA1), region(MCON)
    count = 0
    for polygon in taps.each():
        bbox = polygon.bbox()
        assert polygon.is_box(), "tap strip at %s is not a rectangle" % bbox
        vertical = bbox.height() > bbox.width()
        half = 50
        if vertical:
            x = bbox.center().x
            line = db.Box(x - half, bbox.bottom, x + half, bbox.top)
            ends = [db.Box(x - half, bbox.bottom - 300, x + half, bbox.bottom + 600),
                    db.Box(x - half, bbox.top - 600, x + half, bbox.top + 300)]
            beyond = [db.Box(x - half, bbox.bottom - 300, x + half, bbox.bottom - 200),
                      db.Box(x - half, bbox.top + 200, x + half, bbox.top + 300)]
        else:
            y = bbox.center().y
            line = db.Box(bbox.left, y - half, bbox.right, y + half)
            ends = [db.Box(bbox.left - 300, y - half, bbox.left + 600, y + half),
                    db.Box(bbox.right - 600, y - half, bbox.right + 300, y + half)]
            beyond = [db.Box(bbox.left - 300, y - half, bbox.left - 200, y + half),
                      db.Box(bbox.right + 200, y - half, bbox.right + 300, y + half)]
        assert (db.Region(line) - met1).is_empty(), "tap strip at %s has no metal along it" % bbox
        assert not (db.Region(line) & mcon).is_empty(), "tap strip at %s is not contacted to its strap" % bbox
        for end, out in zip(ends, beyond):
            joined = (db.Region(out) - met1).is_empty() or not (db.Region(end) & via1).is_empty()
            assert joined, "tap strip at %s is not joined at an end" % bbox
        count += 1
    return count


# TOP
def draw_core():
    top = layout.create_cell("ldo_core")
    spine = {net: [] for net in list(SPINE) + ["right"]}
    plan = array_plan()
    drains = draw_pmos(top, plan)
    buses, tap_y, slots = draw_steering(top, plan, drains, spine)
    xuc = [point for cell, point in slots.items() if plan[cell] == "xuc"][0]
    last_tap, fb_y = draw_mirror(top, spine, tap_y, xuc, buses["ndump"], slots)
    draw_dump_source(top, buses["ndump"])
    # one HVI over the array, the bands and the mirror, 1 um past the tap strips at both ends
    box(top, HVI, -1.8, last_tap - 1.2, RIGHT + 1.0, TOP_VIN_Y + BIAS_BUSES[-1][1] + 1.6)
    r0_line = draw_resistors(top, spine, last_tap - 1.2)

    # spines
    spine["VIN"] += [BOTTOM_VIN_Y]
    via(top, SPINE["VIN"], BOTTOM_VIN_Y, MET1, MET3)
    spine["VSS"].append(BOTTOM_VSS_Y)
    spine["right"].append(BOTTOM_VSS_Y)
    for net, ys in spine.items():
        x = RIGHT_SPINE if net == "right" else SPINE[net]
        width = SPINE_VSS_W if net in ("VSS", "right") else None
        wire(top, MET3, [(x, min(ys)), (x, max(ys))], width)
    text(top, MET3, "nin", SPINE["nin"], max(spine["nin"]))

    check_centroids()
    straps = check_straps(top)
    return top, straps


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ldo_core.gds"
    top, straps = draw_core()
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    layout.write(output)
    bbox = top.dbbox()
    print("%s: %.1f x %.1f um, %.0f um2, %d tap strips strapped" % (
        output, bbox.width(), bbox.height(), bbox.width() * bbox.height(), straps))


if __name__ == "__main__":
    main()

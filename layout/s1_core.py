import os
from types import SimpleNamespace

import klayout.db as db

# KEY SIZES
UNIT_CAP = 5.44  # sampling unit, w = l (um)
CC_SIZE = 22.2  # CM loop compensation MIM
LOAD1_UNITS = 13  # first-pair load string, per side
DEGEN1_UNITS = 3
LOAD2_UNITS = 6
DEGEN2_UNITS = 3
SENSE_UNITS = 2  # CM sense string, per side
RES_W, RES_L = 1.41, 5.3  # res_high_po unit
SENSE_W, SENSE_L = 0.35, 108.0
PAIR1 = dict(w=5.0, l=0.5, fingers=4)  # per side, split over two quad islands
PAIR2 = dict(w=8.0, l=0.35, fingers=8)  # per side, split over two islands
TAIL1 = dict(w=4.0, l=1.0, fingers=8)
TAIL2 = dict(w=4.0, l=1.0, fingers=28)
SWITCH = dict(w=8.0, l=0.15, fingers=2)
INJECT = dict(w=10.0, l=2.0, fingers=4)
MIRROR = dict(w=2.0, l=4.0)
ERROR_IN = dict(w=2.0, l=4.0)
ERROR_TAIL = dict(w=3.0, l=2.0)

# ARRAY GRID
PITCH_X, PITCH_Y = 8.0, 7.4
TAB = 0.8  # bottom-plate contact strip beside each unit
COLUMN_SIDE = "PNNPPNNP"  # block columns; top plates join per column
TRACK = 0.55  # bottom-plate wires under a row

OUT = "build/gds/s1_core.gds"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "rpm": (86, 20), "polyres": (66, 13),
}
LABEL = {"met2": (69, 5), "met3": (70, 5)}
PIN = {"met2": (69, 16), "met3": (70, 16)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("s1_core")
layer_index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def grid(value):
    return round(value * 200) * 5


def rect(layer, x1, y1, x2, y2):
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    top.shapes(layer_index[layer]).insert(db.Box(grid(x1), grid(y1), grid(x2), grid(y2)))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def hwire(layer, x1, x2, y, width):
    x1, x2 = sorted((x1, x2))
    rect(layer, x1 - width / 2, y - width / 2, x2 + width / 2, y + width / 2)


def vwire(layer, x, y1, y2, width):
    y1, y2 = sorted((y1, y2))
    rect(layer, x - width / 2, y1 - width / 2, x + width / 2, y2 + width / 2)


def port(layer, x1, y1, x2, y2, name):
    rect(layer, x1, y1, x2, y2)
    top.shapes(layout.layer(*PIN[layer])).insert(db.Box(grid(x1), grid(y1), grid(x2), grid(y2)))
    text = db.Text(name, db.Trans(grid((x1 + x2) / 2), grid((y1 + y2) / 2)))
    top.shapes(layout.layer(*LABEL[layer])).insert(text)


def cuts(layer, x1, y1, x2, y2, size, space):
    """Fill a box with as many cuts as fit, centred."""
    nx = max(1, int((x2 - x1 + space) / (size + space) + 1e-6))
    ny = max(1, int((y2 - y1 + space) / (size + space) + 1e-6))
    x0 = (x1 + x2) / 2 - (nx * size + (nx - 1) * space) / 2
    y0 = (y1 + y2) / 2 - (ny * size + (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            x = x0 + i * (size + space)
            y = y0 + j * (size + space)
            rect(layer, x, y, x + size, y + size)


# VIA STACKS
# One cut per level. Pads are sized for the area rules, which met3 and met4 need most.
STACK = ["li", "met1", "met2", "met3", "met4"]
CUT = {"li": ("mcon", 0.17), "met1": ("via1", 0.15), "met2": ("via2", 0.2), "met3": ("via3", 0.2)}
PAD = {"li": 0.33, "met1": 0.36, "met2": 0.4, "met3": 0.5, "met4": 0.5}


def via(x, y, lower, upper):
    lower, upper = sorted((lower, upper), key=STACK.index)
    levels = STACK[STACK.index(lower):STACK.index(upper) + 1]
    for level in levels:
        square(level, x, y, PAD[level])
    for level in levels[:-1]:
        cut, size = CUT[level]
        square(cut, x, y, size)


# MOS ROW
SD = 0.29  # contacted source or drain strip


def mos_row(x0, y0, pmos, w, l, nets, gate, bar="up", dummy=True, gate_end="right"):
    """Fingers are vertical. nets gives the net of each source or drain strip, left to right.
    With dummy, one finger at each end is tied to the end strip's net."""
    strips = ([nets[0]] + list(nets) + [nets[-1]]) if dummy else list(nets)
    pitch = l + SD
    count = len(strips) - 1
    x1 = x0 + len(strips) * SD + count * l
    y1 = y0 + w
    row = SimpleNamespace()
    row.x0, row.x1, row.y0, row.y1 = x0, x1, y0, y1
    row.x = [x0 + SD / 2 + j * pitch for j in range(len(strips))]
    row.nets = strips
    row.gate_net = gate
    rect("diff", x0, y0, x1, y1)
    rect("psdm" if pmos else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    sign = 1 if bar == "up" else -1
    edge = y1 if bar == "up" else y0
    far = y0 if bar == "up" else y1
    row.bar = edge + sign * 0.575

    # contacts on every strip
    count_licon = max(1, int((w - 0.24 + 0.17) / 0.34 + 1e-6))
    span = count_licon * 0.17 + (count_licon - 1) * 0.17
    first = (y0 + y1) / 2 - span / 2
    for j, x in enumerate(row.x):
        for k in range(count_licon):
            square("licon", x, first + 0.085 + k * 0.34, 0.17)
        rect("li", x - 0.085, first - 0.08, x + 0.085, first + span + 0.08)
        cuts("mcon", x - 0.085, first - 0.08, x + 0.085, first + span + 0.08, 0.17, 0.19)
        rect("met1", x - 0.115, first - 0.14, x + 0.115, first + span + 0.14)

    # gates
    real = range(1, count - 1) if dummy else range(count)
    for i in real:
        xg = x0 + SD + i * pitch
        rect("poly", xg, far - sign * 0.13, xg + l, edge + sign * 0.8)
    gx1 = x0 + SD + real[0] * pitch
    gx2 = x0 + SD + real[-1] * pitch + l
    if gate_end == "right":
        gx2 = x1 + 0.6
        row.gate = (x1 + 0.4, row.bar)
    else:
        gx1 = x0 - 0.6
        row.gate = (x0 - 0.4, row.bar)
    rect("poly", gx1, edge + sign * 0.35, gx2, edge + sign * 0.8)
    square("licon", row.gate[0], row.bar, 0.17)
    square("npc", row.gate[0], row.bar, 0.37)
    via(row.gate[0], row.bar, "li", "met2")

    # dummies, tied to the neighbouring strip through a pad on the far side
    if dummy:
        for i, outer, inner in ((0, 0, 1), (count - 1, count, count - 1)):
            xg = x0 + SD + i * pitch
            xc = xg + l / 2
            half = max(l, 0.5) / 2
            pad = far - sign * 0.575
            rect("poly", xg, edge + sign * 0.13, xg + l, far - sign * 0.35)
            rect("poly", xc - half, far - sign * 0.35, xc + half, far - sign * 0.8)
            square("licon", xc, pad, 0.17)
            square("npc", xc, pad, 0.37)
            xa, xb = sorted((row.x[outer], row.x[inner]))
            rect("li", xa - 0.085, pad - 0.085, xb + 0.085, pad + 0.085)
            for j in (outer, inner):
                rect("li", row.x[j] - 0.085, pad, row.x[j] + 0.085, (y0 + y1) / 2)
    return row


def strip(row, j, y, layer="met2"):
    """Run strip j's met1 out to height y and drop a via there."""
    x = row.x[j]
    vwire("met1", x, (row.y0 + row.y1) / 2, y, 0.23)
    via(x, y, "met1", layer)


# TAP RING
def tap_ring(x1, y1, x2, y2, ntap, met1_sides="lr"):
    """Tap ring whose inner edge is the box given. li runs all round, met1 only on the sides named."""
    t = 0.41
    for bx1, by1, bx2, by2, side in ((x1 - t, y2, x2 + t, y2 + t, "t"), (x1 - t, y1 - t, x2 + t, y1, "b"),
                                     (x1 - t, y1, x1, y2, "l"), (x2, y1, x2 + t, y2, "r")):
        rect("tap", bx1, by1, bx2, by2)
        rect("li", bx1, by1, bx2, by2)
        if side in "tb":
            cuts("licon", bx1 + 0.12, by1 + 0.12, bx2 - 0.12, by2 - 0.12, 0.17, 0.17)
        else:
            cuts("licon", bx1 + 0.12, by1 + 0.2, bx2 - 0.12, by2 - 0.2, 0.17, 0.17)
        if side in met1_sides:
            ext = t if side in "lr" else 0
            rect("met1", bx1, by1 - ext, bx2, by2 + ext)
            cuts("mcon", bx1 + 0.06, by1 - ext + 0.06, bx2 - 0.06, by2 + ext - 0.06, 0.17, 0.19)
    implant = "nsdm" if ntap else "psdm"
    rect(implant, x1 - t - 0.125, y1 - t - 0.125, x2 + t + 0.125, y1 + 0.13)
    rect(implant, x1 - t - 0.125, y2 - 0.13, x2 + t + 0.125, y2 + t + 0.125)
    rect(implant, x1 - t - 0.125, y1 - t, x1 + 0.13, y2 + t)
    rect(implant, x2 - 0.13, y1 - t, x2 + t + 0.125, y2 + t)
    if ntap:
        rect("nwell", x1 - t - 0.18, y1 - t - 0.18, x2 + t + 0.18, y2 + t + 0.18)


# MIM UNIT
def mim(x, y, size, tab="left", dummy=False):
    """Capacitor with its bottom plate widened by a contact strip on one side.
    A dummy has its top plate tied down to the strip."""
    rect("capm", x, y, x + size, y + size)
    if tab == "left":
        rect("met3", x - 0.2 - TAB, y - 0.2, x + size + 0.2, y + size + 0.2)
        tab_x = x - 0.2 - TAB / 2
    else:
        rect("met3", x - 0.2, y - 0.2, x + size + 0.2 + TAB, y + size + 0.2)
        tab_x = x + size + 0.2 + TAB / 2
    cuts("via3", x + 0.25, y + 0.25, x + size - 0.25, y + size - 0.25, 0.2, 0.2)
    rect("met4", x + 0.1, y + 0.1, x + size - 0.1, y + size - 0.1)
    if dummy:
        rect("met4", min(tab_x - 0.3, x + 0.1), y + 0.1, max(tab_x + 0.3, x + size - 0.1), y + size - 0.1)
        cuts("via3", tab_x - 0.1, y + 0.8, tab_x + 0.1, y + size - 0.8, 0.2, 0.2)
    return tab_x


# SAMPLING ARRAY
ARRAY_X, ARRAY_Y = 8.0, 20.0
ROWS, COLUMNS = 6, 10
TRUNK = (4.4, 5.4)  # vss met3 beside the array


def unit_origin(column, row):
    return ARRAY_X + column * PITCH_X, ARRAY_Y + row * PITCH_Y


def placement():
    """Unit k of each side by block column and row. Units 2j-1 and 2j sit point-symmetric about the
    centre, and N unit k is P unit k mirrored in y and moved to the far half in x, so a linear
    gradient cancels over each pair of codes and largely within each code."""
    order = [(4, 2), (5, 3), (1, 3), (8, 2), (4, 3), (5, 2), (1, 2), (8, 3),
             (4, 1), (5, 4), (1, 4), (8, 1), (4, 4), (5, 1), (1, 1), (8, 4)]
    opposite = {1: 7, 4: 6, 5: 3, 8: 2}
    units = {}
    for k, (column, row) in enumerate(order, 1):
        units[f"bp{k}"] = (column, row)
        units[f"bn{k}"] = (opposite[column], ROWS - 1 - row)
    return units


def draw_array():
    units = placement()
    at = {place: name for name, place in units.items()}
    for column in range(COLUMNS):
        for row in range(ROWS):
            x, y = unit_origin(column, row)
            dummy = (column, row) not in at
            tab_x = mim(x, y, UNIT_CAP, "right" if column == COLUMNS - 1 else "left", dummy)

            # bottom plate down to its wire under the row
            if column == 0:
                rect("met3", TRUNK[1] - 0.1, y + 1.0, x - 0.2 - TAB + 0.1, y + UNIT_CAP - 1.0)
                continue
            track = 0 if row in (0, ROWS - 1) else (COLUMNS - 2 if dummy else column - 1)
            ty = y + 0.45 + TRACK * track
            square("via2", tab_x, ty, 0.2)
            square("met2", tab_x, ty, 0.4)
            if dummy and row in (0, ROWS - 1) and column < COLUMNS - 1:
                continue
            end = TRUNK[0] + 0.5 if dummy else 0.0
            hwire("met2", end, tab_x, ty, 0.3)
            if dummy:
                via((TRUNK[0] + TRUNK[1]) / 2, ty, "met2", "met3")
            else:
                port("met2", 0.0, ty - 0.15, 0.6, ty + 0.15, at[(column, row)])
    _, y0 = unit_origin(0, 0)
    _, y5 = unit_origin(0, ROWS - 1)
    rect("met3", TRUNK[0], y0 - 0.2, TRUNK[1], y5 + UNIT_CAP + 0.2)

    # top plates: one met4 strap per column, combs from above (P) and below (N)
    gap = (PITCH_Y - UNIT_CAP) / 2
    spine = {"P": unit_origin(0, ROWS - 2)[1] + UNIT_CAP + gap, "N": unit_origin(0, 1)[1] - gap}
    for block, side in enumerate(COLUMN_SIDE):
        x, _ = unit_origin(block + 1, 0)
        xc = x + UNIT_CAP / 2
        low = unit_origin(0, 1)[1] + UNIT_CAP / 2
        high = unit_origin(0, ROWS - 2)[1] + UNIT_CAP / 2
        if side == "P":
            rect("met4", xc - 0.75, low, xc + 0.75, spine["P"])
        else:
            rect("met4", xc - 0.75, spine["N"], xc + 0.75, high)
    return spine


# PMOS ISLANDS
RING = 0.41


def island(xl, yd, dev, fingers, source, drain, gate, up, gate_end, levels):
    """One PMOS segment in its own n-well and tap ring, body on its source. Strips, gate and ring leave
    towards the outer side on met1 and land on met2 tracks (levels: net -> height)."""
    nets = [source if i % 2 == 0 else drain for i in range(fingers + 1)]
    left = 0.6 if gate_end == "left" else 0.0
    xd = xl + 0.18 + RING + 0.5 + left
    row = mos_row(xd, yd, True, dev["w"], dev["l"], nets, gate, "up" if up else "down", True, gate_end)
    box = (xd - 0.5 - left, yd - 1.2, row.x1 + 0.5 + (0.6 - left), yd + dev["w"] + 1.2)
    tap_ring(*box, ntap=True)
    for j in range(1, len(row.nets) - 1):
        strip(row, j, levels[row.nets[j]])
    vwire("met1", row.gate[0], row.gate[1], levels[gate], 0.23)
    via(row.gate[0], levels[gate], "met1", "met2")
    outer = box[3] + RING if up else box[1] - RING
    for x in (box[0] - RING / 2, box[2] + RING / 2):
        vwire("met1", x, outer, levels[source], 0.41)
        via(x, levels[source], "met1", "met2")
    return (box[0] - RING - 0.18, box[1] - RING - 0.18, box[2] + RING + 0.18, box[3] + RING + 0.18)


def island_width(dev, fingers):
    strips = fingers + 3
    return strips * SD + (fingers + 2) * dev["l"] + 1.6 + 2 * (RING + 0.18)


def track_levels(edge, up, names, first=0):
    sign = 1 if up else -1
    return {name: edge + sign * (0.8 + 0.6 * k) for k, name in enumerate(names, first)}


# FIRST PAIR: CROSS-COUPLED QUAD
def draw_quad(qx, yc):
    """Segments A (P side) at top left and bottom right, B (N side) at top right and bottom left.
    Six met3 verticals in the centre gap join the diagonal segments."""
    dev = PAIR1
    fingers = dev["fingers"] // 2
    width = island_width(dev, fingers)
    xv = [qx + width + 0.8 + 0.8 * i for i in range(6)]
    names = ["tp", "d1p", "s1p", "tn", "d1n", "s1n"]
    vertical = dict(zip(names, xv))
    xr = xv[-1] + 0.8
    y_top = yc + 0.7 + 1.79
    y_bottom = yc - 0.7 - 1.79 - dev["w"]
    edge_top = y_top + dev["w"] + 1.61
    edge_bottom = y_bottom - 1.61
    levels = {
        "TL": track_levels(edge_top, True, ["d1p", "s1p", "tp"]),
        "TR": track_levels(edge_top, True, ["d1n", "s1n", "tn"]),
        "BL": track_levels(edge_bottom, False, ["d1n", "s1n", "tn"]),
        "BR": track_levels(edge_bottom, False, ["d1p", "s1p", "tp"], 3),
    }
    spec = {"TL": (qx, y_top, "s1p", "d1p", "tp", True, "right"),
            "TR": (xr, y_top, "s1n", "d1n", "tn", True, "left"),
            "BL": (qx, y_bottom, "s1n", "d1n", "tn", False, "right"),
            "BR": (xr, y_bottom, "s1p", "d1p", "tp", False, "left")}
    ends = {}
    for name, (xl, yd, source, drain, gate, up, gate_end) in spec.items():
        box = island(xl, yd, dev, fingers, source, drain, gate, up, gate_end, levels[name])
        for net in (source, drain, gate):
            y = levels[name][net]
            far = box[0] if gate_end == "right" else box[2]
            hwire("met2", far, vertical[net], y, 0.3)
            via(vertical[net], y, "met2", "met3")
            ends.setdefault(net, []).append(y)
    for net, x in vertical.items():
        vwire("met3", x, min(ends[net]), max(ends[net]), 0.3)
    span = {net: (min(y), max(y)) for net, y in ends.items()}
    box = (qx, min(low for low, _ in span.values()), xr + width, max(high for _, high in span.values()))
    return vertical, span, box


def route(points, names=("met2", "met3"), width=(0.3, 0.3)):
    """Manhattan path: horizontal runs on the first layer, vertical runs on the second, vias at corners."""
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if abs(ya - yb) < 1e-9:
            hwire(names[0], xa, xb, ya, width[0])
        else:
            vwire(names[1], xa, ya, yb, width[1])
    for x, y in points[1:-1]:
        via(x, y, names[0], names[1])


# SECOND PAIR: FOUR SEGMENTS P N N P, TRACKS BELOW
def draw_pair2(xl, yd):
    dev = PAIR2
    fingers = dev["fingers"] // 2
    width = island_width(dev, fingers)
    y_edge = yd - 1.61
    inner = track_levels(y_edge, False, ["outp", "s2n", "d1n"])
    outer = track_levels(y_edge, False, ["outn", "s2p", "d1p"], 3)
    boxes = []
    for k, side in enumerate("PNNP"):
        x = xl + k * (width + 1.5)
        if side == "P":
            box = island(x, yd, dev, fingers, "s2p", "outn", "d1p", False, "right" if k == 0 else "left", outer)
        else:
            box = island(x, yd, dev, fingers, "s2n", "outp", "d1n", False, "left" if k == 1 else "right", inner)
        boxes.append(box)
    tracks = {}
    for levels, first, last in ((inner, boxes[1], boxes[3]), (outer, boxes[0], boxes[3])):
        for net, y in levels.items():
            hwire("met2", first[0], last[2], y, 0.3)
            tracks[net] = y
            tracks[net + "_start"] = first[0]
    lowest = min(tracks[net] for net in list(inner) + list(outer))
    return tracks, (boxes[0][0], lowest, boxes[3][2], boxes[0][3])


# SWITCHES: MSP AND MSN IN ONE ROW, MIRRORED
def draw_switches(x0, yc, y_tp, y_tn):
    dev = SWITCH
    yd = yc - dev["w"] / 2
    xd = x0 + RING + 0.5
    row = mos_row(xd, yd, False, dev["w"], dev["l"], ["vcmt", "tp", "vcmt", "tn", "vcmt"], "top", "up", True)
    box = (xd - 0.5, yd - 1.2, row.x1 + 1.1, yd + dev["w"] + 1.2)
    tap_ring(*box, ntap=False)
    vwire("met1", row.x[2], yc, y_tp, 0.23)
    via(row.x[2], y_tp, "met1", "met4")
    vwire("met1", row.x[4], yc, y_tn, 0.23)
    via(row.x[4], y_tn, "met1", "met4")
    y_vcmt = box[1] - RING - 0.8
    for j in (1, 3, 5):
        strip(row, j, y_vcmt)
    hwire("met2", row.x[1], row.x[5], y_vcmt, 0.3)
    return row, box, y_vcmt


# TAIL WELL
def interleave(count, first, second):
    """Drain strips ABBA ABBA ... for two matched devices sharing their sources."""
    return [(first, second, second, first)[k % 4] for k in range(count)]


def draw_well(x0, y0, bands):
    """PMOS rows on vdda in one n-well and tap ring. bands lists, bottom to top, the rows side by side:
    (device, drain strips, gate). Sources go up to a vdda track, drains down, gates up."""
    gap_x = 2.0
    heights = [max(dev["w"] for dev, _, _ in band) for band in bands]
    down = [list(dict.fromkeys(n for _, drains, _ in band for n in drains)) for band in bands]
    up = [["vdda"] + sorted({gate for _, _, gate in band}) for band in bands]
    tracks, rows, y = [], [], y0 + 1.3
    inner_y0 = y0
    for b, band in enumerate(bands):
        below = (up[b - 1] if b else []) + down[b]
        levels = {}
        base = y
        for k, net in enumerate(below):
            levels[(b - 1 if k < (len(below) - len(down[b])) else b, net)] = base + 0.6 * k
        y = base + 0.6 * (len(below) - 1) + 1.3 + 0.8
        tracks.append(levels)
        x = x0 + 0.5
        band_rows = []
        for dev, drains, gate in band:
            nets = ["vdda"]
            for d in drains:
                nets += [d, "vdda"]
            row = mos_row(x, y + (heights[b] - dev["w"]) / 2, True, dev["w"], dev["l"], nets, gate, "up", True)
            band_rows.append(row)
            x = row.x1 + 0.6 + gap_x
        rows.append(band_rows)
        y += heights[b] + 0.8 + 1.3
    levels = {}
    for k, net in enumerate(up[-1]):
        levels[(len(bands) - 1, net)] = y + 0.6 * k
    tracks.append(levels)
    y_top = y + 0.6 * (len(up[-1]) - 1) + 0.8
    x_right = max(r.x1 for band_rows in rows for r in band_rows) + 1.1
    tap_ring(x0, inner_y0, x_right, y_top, ntap=True)

    # strips, gates and tracks
    where = {}
    for levels in tracks:
        where.update(levels)
    span = {}
    for b, band_rows in enumerate(rows):
        for row in band_rows:
            for j in range(1, len(row.nets) - 1):
                net = row.nets[j]
                y = where[(b, "vdda")] if net == "vdda" else where[(b, net)]
                strip(row, j, y)
                span.setdefault((b, net), []).append(row.x[j])
            gy = where[(b, row.gate_net)]
            vwire("met1", row.gate[0], row.gate[1], gy, 0.23)
            via(row.gate[0], gy, "met1", "met2")
            span.setdefault((b, row.gate_net), []).append(row.gate[0])
    for key, xs in span.items():
        y = where[key]
        if key[1] == "vdda":
            hwire("met2", x0 - RING / 2, x_right + RING / 2, y, 0.3)
            for x in (x0 - RING / 2, x_right + RING / 2):
                via(x, y, "met1", "met2")
        else:
            hwire("met2", min(xs), max(xs), y, 0.3)
    box = (x0 - RING - 0.18, inner_y0 - RING - 0.18, x_right + RING + 0.18, y_top + RING + 0.18)
    return where, span, box


# RESISTOR ROWS
def draw_res_row(x0, y0, sequence, strings, w, l, pitch, horizontal=False):
    """Unit res_high_po strips side by side, left to right as in sequence ('D' a dummy tied to vss).
    strings: name -> (net at the first unit's top head, net at the last unit's free head). A string's
    units chain left to right, linked alternately at the bottom and top heads on met2 tracks.
    With horizontal, the row is turned so that the units lie along x and stack upwards."""
    head = 2.08
    half = l / 2 + head

    def box(layer, u1, v1, u2, v2):
        if horizontal:
            rect(layer, x0 + v1, y0 + u1, x0 + v2, y0 + u2)
        else:
            rect(layer, x0 + u1, y0 + v1, x0 + u2, y0 + v2)

    def point(u, v):
        return (x0 + v, y0 + u) if horizontal else (x0 + u, y0 + v)

    count = len(sequence)
    total = (count - 1) * pitch
    box("rpm", -w / 2 - 0.2, -half - 0.2, total + w / 2 + 0.2, half + 0.2)
    box("psdm", -w / 2 - 0.11, -half - 0.11, total + w / 2 + 0.11, half + 0.11)
    slots = [0.0] if w < 1 else [-w / 2 + 0.255 + 0.095, w / 2 - 0.255 - 0.095]
    for k in range(count):
        u = k * pitch
        box("poly", u - w / 2, -half, u + w / 2, half)
        box("polyres", u - w / 2, -l / 2, u + w / 2, l / 2)
        box("npc", u - w / 2 - 0.095, -half - 0.095, u + w / 2 + 0.095, half + 0.095)
        for sign in (1, -1):
            v_in, v_out = sign * l / 2, sign * (half - 0.08)
            for s in slots:
                box("licon", u + s - 0.095, v_in, u + s + 0.095, v_out)
            box("li", u - w / 2, sign * (l / 2 - 0.08), u + w / 2, sign * half)
            box("met1", u - w / 2 + 0.05, sign * (l / 2 - 0.055), u + w / 2 - 0.05, sign * (half - 0.03))
            lo, hi = sorted((sign * (l / 2 + 0.1), sign * (half - 0.1)))
            for j in range(int((hi - lo + 0.19) / 0.36)):
                for s in ([0.0] if w < 1 else [-0.36, 0.0, 0.36]):
                    box("mcon", u + s - 0.085, lo + 0.02 + j * 0.36, u + s + 0.085, lo + 0.19 + j * 0.36)

    # chain ends and links
    ends = {"top": [], "bottom": []}
    for name, (first, last) in strings.items():
        units = [k for k, n in enumerate(sequence) if n == name]
        ends["top"].append((units[0], first))
        for a, b in zip(units, units[1:]):
            side = "bottom" if units.index(a) % 2 == 0 else "top"
            ends[side].append(((a, b), name))
        free = "bottom" if len(units) % 2 == 1 else "top"
        ends[free].append((units[-1], last))
    for k, n in enumerate(sequence):
        if n == "D":
            ends["top"].append((k, "vss"))
            ends["bottom"].append((k, "vss"))
    tracks = {}
    for side, sign in (("top", 1), ("bottom", -1)):
        keys = []
        for unit, key in ends[side]:
            if key not in keys:
                keys.append(key)
        links = [k for k in keys if k in strings]
        nets = [k for k in keys if k not in strings]
        level = {key: sign * (half + 0.8 + 0.6 * k) for k, key in enumerate(links + nets)}
        span = {}
        for unit, key in ends[side]:
            group = unit if isinstance(unit, tuple) else (unit,)
            for k in group:
                u = k * pitch
                v = level[key]
                a, b = point(u, sign * (half - 0.3)), point(u, v)
                if horizontal:
                    hwire("met1", a[0], b[0], a[1], 0.3)
                else:
                    vwire("met1", a[0], a[1], b[1], 0.3)
                via(b[0], b[1], "met1", "met2")
            if key in strings:
                span[(key, unit)] = [k * pitch for k in group]
            else:
                span.setdefault(key, []).extend(k * pitch for k in group)
        for key, us in span.items():
            v = level[key[0] if isinstance(key, tuple) else key]
            a, b = point(min(us), v), point(max(us), v)
            if horizontal:
                vwire("met2", a[0], a[1], b[1], 0.3)
            else:
                hwire("met2", a[0], b[0], a[1], 0.3)
            if not isinstance(key, tuple):
                tracks.setdefault(key, []).append((a, b))
    extent = (point(-w / 2 - 0.2, -half - 0.2), point(total + w / 2 + 0.2, half + 0.2))
    return tracks, extent


def pattern(count, first, second):
    """P and N units in pairs PN NP PN ... The two centroids coincide for an even count and lie
    1/count of a pitch apart for an odd one."""
    out = []
    for k in range(count):
        out += [first, second] if k % 2 == 0 else [second, first]
    return out


# CM ERROR AMPLIFIER
def draw_error_amp(x0, y0):
    """NMOS inputs and tail in a p-tap ring, the PMOS mirror above them in its own n-well. Drains meet
    on tracks in the channel between the two rings."""
    y = y0 + RING + 1.3
    w, l = ERROR_IN["w"], ERROR_IN["l"]
    me1 = mos_row(x0 + RING + 1.1, y, False, w, l, ["mirror", "tail"], "cmi", "down", False, "left")
    me2 = mos_row(me1.x1 + 2.0, y, False, w, l, ["tail", "control"], "vcm", "down", False, "right")
    w, l = ERROR_TAIL["w"], ERROR_TAIL["l"]
    met = mos_row(me2.x1 + 2.6, y, False, w, l, ["tail", "vss"], "nbias", "down", False, "right")
    box = (x0 + RING, y0 + RING, met.x1 + 1.1, y + max(ERROR_IN["w"], ERROR_TAIL["w"]) + 1.0)
    tap_ring(*box, ntap=False)
    levels = track_levels(box[3] + RING, True, ["tail", "vss", "mirror", "control"])
    for row in (me1, me2, met):
        for j, net in enumerate(row.nets):
            strip(row, j, levels[net])
    for net in levels:
        xs = [r.x[j] for r in (me1, me2, met) for j, n in enumerate(r.nets) if n == net]
        if net == "vss":
            xs += [box[0] - RING / 2, box[2] + RING / 2]
        hwire("met2", min(xs), max(xs), levels[net], 0.3)
    for x in (box[0] - RING / 2, box[2] + RING / 2):
        vwire("met1", x, box[3] + RING, levels["vss"], 0.41)
        via(x, levels["vss"], "met1", "met2")
    gates = {}
    for row in (me1, me2, met):
        gy = box[1] - RING - 0.8
        vwire("met1", row.gate[0], row.gate[1], gy, 0.23)
        via(row.gate[0], gy, "met1", "met2")
        gates[row.gate_net] = (row.gate[0], gy)

    # mirror load
    # Its control strip stands over ME2's, so that its gate column clears every input strip.
    ym = levels["control"] + 0.8 + 0.18 + RING + 1.2
    mel_x = me2.x[1] - SD / 2 - 2 * (MIRROR["l"] + SD)
    mel = mos_row(mel_x, ym, True, MIRROR["w"], MIRROR["l"], ["mirror", "vdda", "control"], "mirror", "up", False)
    mbox = (mel.x0 - 0.5, ym - 1.2, mel.x1 + 1.1, ym + MIRROR["w"] + 1.2)
    tap_ring(*mbox, ntap=True)
    for j, net in ((0, "mirror"), (2, "control")):
        strip(mel, j, levels[net])
    vwire("met1", mel.gate[0], mel.gate[1], levels["mirror"], 0.23)
    via(mel.gate[0], levels["mirror"], "met1", "met2")
    y_vdda = mbox[3] + RING + 0.8
    strip(mel, 1, y_vdda)
    hwire("met2", min(box[0], mbox[0]) - RING / 2, mbox[2] + RING / 2, y_vdda, 0.3)
    for x in (mbox[0] - RING / 2, mbox[2] + RING / 2):
        vwire("met1", x, mbox[3] + RING, y_vdda, 0.41)
        via(x, y_vdda, "met1", "met2")
    hwire("met2", min(mel.x[0], me1.x[0]), max(mel.gate[0], me1.x[0]), levels["mirror"], 0.3)
    hwire("met2", min(mel.x[2], me2.x[1]), max(mel.x[2], me2.x[1]), levels["control"], 0.3)
    outline = (box[0] - RING, gates["cmi"][1] - 0.3, max(box[2], mbox[2]) + RING + 0.18, y_vdda + 0.3)
    control = (min(mel.x[2], me2.x[1]), max(mel.x[2], me2.x[1]))
    return levels, gates, y_vdda, outline, control


# PLACEMENT
spine = draw_array()
YC = (unit_origin(0, 0)[1] + unit_origin(0, ROWS - 1)[1] + UNIT_CAP) / 2
x_first = unit_origin(1, 0)[0] + UNIT_CAP / 2
EXIT_X = unit_origin(COLUMNS - 1, 0)[0] + UNIT_CAP + 0.2 + TAB + 1.5
switch_row, switch_box, y_vcmt = draw_switches(EXIT_X, YC, spine["P"], spine["N"])
quad_v, quad_span, quad_box = draw_quad(switch_box[2] + RING + 1.5, YC)
pair2_tracks, pair2_box = draw_pair2(quad_box[2] + 3.0, YC - PAIR2["w"] / 2)
well, well_span, well_box = draw_well(quad_box[0], quad_box[3] + 4.0, [
    [(TAIL1, interleave(TAIL1["fingers"], "s1p", "s1n"), "pbias"),
     (TAIL2, interleave(TAIL2["fingers"] // 2, "s2p", "s2n"), "pbias")],
    [(TAIL2, interleave(TAIL2["fingers"] // 2, "s2n", "s2p"), "pbias"),
     (INJECT, interleave(INJECT["fingers"], "outp", "outn"), "control")],
])
r1_x = quad_box[0] + 1.0
r1_y = quad_box[1] - 0.9 - (RES_L / 2 + 2.08 + 0.8 + 0.6 * 6)
load1 = ["D"] + ["RS1"] * DEGEN1_UNITS + pattern(LOAD1_UNITS, "RL1P", "RL1N") + ["D"]
r1, r1_box = draw_res_row(r1_x, r1_y, load1, {"RL1P": ("d1p", "vss"), "RL1N": ("d1n", "vss"),
                                             "RS1": ("s1p", "s1n")}, RES_W, RES_L, 2.0)
r2_x = pair2_box[2] + 5.0
r2_y = max(pair2_tracks[n] for n in ("outp", "outn", "s2p", "s2n", "d1p", "d1n")) + 0.6 \
    + (RES_L / 2 + 2.08 + 0.8 + 0.6 * 4)
load2 = ["D"] + ["RS2"] * DEGEN2_UNITS + pattern(LOAD2_UNITS, "RL2P", "RL2N") + ["D"]
r2, r2_box = draw_res_row(r2_x, r2_y, load2, {"RL2P": ("outp", "vss"), "RL2N": ("outn", "vss"),
                                             "RS2": ("s2p", "s2n")}, RES_W, RES_L, 2.0)
sense = ["D"] + pattern(SENSE_UNITS, "RCP", "RCN") + ["D"]
half_sense = SENSE_L / 2 + 2.08
sense_x = r1_box[1][0] + 2.0 - half_sense
sense, _ = draw_res_row(sense_x, 1.5, sense, {"RCP": ("outp", "cms"), "RCN": ("outn", "cms")},
                        SENSE_W, SENSE_L, 1.0, horizontal=True)
amp_levels, amp_gates, amp_vdda, amp_box, amp_control = draw_error_amp(
    60.0, unit_origin(0, ROWS - 1)[1] + UNIT_CAP + 3.0)
X_RIGHT = r2_box[1][0] + 3.0
Y_VSS = r1_y - (RES_L / 2 + 2.08 + 0.8 + 0.6 * 4) - 0.9


def level(tracks, net, index=0):
    (xa, ya), (xb, yb) = tracks[net][index]
    return xa, xb, ya


# TOP PLATES
for side, net in (("P", "tp"), ("N", "tn")):
    end = quad_span[net][1] if side == "P" else quad_span[net][0]
    hwire("met4", x_first - 0.75, quad_v[net], spine[side], 1.0)
    vwire("met4", quad_v[net], spine[side], end, 1.0)
    via(quad_v[net], end, "met3", "met4")

# FIRST-PAIR OUTPUTS: LOADS AND SECOND-PAIR GATES
for net in ("d1p", "d1n"):
    xa, _, y = level(r1, net)
    route([(xa, y), (quad_v[net], y), (quad_v[net], quad_span[net][0])])
    y2 = pair2_tracks[net]
    xm = pair2_tracks[net + "_start"] + 0.6
    via(quad_v[net], y2, "met3", "met4")
    hwire("met4", quad_v[net], xm, y2, 0.5)
    via(xm, y2, "met2", "met4")

# FIRST-PAIR SOURCES: TAILS AND DEGENERATION
for net in ("s1p", "s1n"):
    xa, _, y = level(r1, net)
    route([(xa, y), (quad_v[net], y), (quad_v[net], well[(0, net)])])
    via(quad_v[net], well[(0, net)], "met2", "met3")

# SECOND-PAIR SOURCES: TAILS AND DEGENERATION
s2_low = max(min(well_span[(band, net)]) for band in (0, 1) for net in ("s2p", "s2n"))
s2_high = min(max(well_span[(band, net)]) for band in (0, 1) for net in ("s2p", "s2n"))
for net, x in (("s2p", s2_low + 0.5), ("s2n", s2_low + 1.7)):
    assert x + 0.5 < s2_high
    vwire("met3", x, pair2_tracks[net], well[(1, net)], 0.3)
    for y in (pair2_tracks[net], well[(0, net)], well[(1, net)]):
        via(x, y, "met2", "met3")
    xa, _, y = level(r2, net)
    hwire("met2", pair2_box[2] - 2.0, xa, pair2_tracks[net], 0.3)
    route([(xa, pair2_tracks[net]), (xa, y)])
    via(xa, pair2_tracks[net], "met2", "met3")
    via(xa, y, "met2", "met3")

# OUTPUTS: SECOND PAIR, LOADS, CM INJECTION, CM SENSE
for k, net in enumerate(("outp", "outn")):
    y = pair2_tracks[net]
    hwire("met2", pair2_box[2] - 2.0, X_RIGHT, y, 0.3)
    port("met2", X_RIGHT - 0.6, y - 0.15, X_RIGHT, y + 0.15, net)
    xa, _, yr = level(r2, net)
    vwire("met3", xa, y, yr, 0.3)
    via(xa, y, "met2", "met3")
    via(xa, yr, "met2", "met3")
    x = pair2_box[2] + 1.0 + 0.8 * k
    vwire("met3", x, y, well[(1, net)], 0.3)
    via(x, y, "met2", "met3")
    via(x, well[(1, net)], "met2", "met3")
    xs, _, ys = level(sense, net)
    turn = 8.6 if net == "outp" else 8.0
    xt = X_RIGHT - (3.0 if net == "outp" else 2.2)
    via(xs, ys, "met2", "met3")
    vwire("met3", xs, ys, turn, 0.3)
    hwire("met3", xs, xt, turn, 0.3)
    vwire("met3", xt, turn, y, 0.3)
    via(xt, y, "met2", "met3")

# VSS
xs = max(level(sense, "vss", end)[0] for end in (0, 1))
hwire("met2", TRUNK[0] + 0.5, xs, Y_VSS, 0.4)
rect("met3", TRUNK[0], Y_VSS - 0.3, TRUNK[1], ARRAY_Y)
via((TRUNK[0] + TRUNK[1]) / 2, Y_VSS, "met2", "met3")
for end in (0, 1):
    xv, _, yv = level(sense, "vss", end)
    vwire("met2", xv, yv, Y_VSS, 0.3)
x_ms = switch_box[0] - RING / 2
vwire("met1", x_ms, switch_box[1], Y_VSS, 0.41)
via(x_ms, Y_VSS, "met1", "met2")
for rows, xv in ((r1, r1_x), (r2, r2_x)):
    ys = [y for (a, b) in rows["vss"] for y in (a[1],)]
    vwire("met3", xv, Y_VSS, max(ys), 0.3)
    for y in ys + [Y_VSS]:
        via(xv, y, "met2", "met3")
hwire("met2", TRUNK[0] + 0.5, amp_box[0] + 1.0, amp_levels["vss"], 0.3)
rect("met3", TRUNK[0], ARRAY_Y, TRUNK[1], amp_levels["vss"] + 0.25)
via((TRUNK[0] + TRUNK[1]) / 2, amp_levels["vss"], "met2", "met3")
port("met2", TRUNK[1] + 0.5, Y_VSS - 0.2, TRUNK[1] + 1.5, Y_VSS + 0.2, "vss")

# VDDA
Y_VDDA = well_box[3] + 1.2
hwire("met2", amp_box[0], well_box[2], Y_VDDA, 0.4)
x_wl = well_box[0] + 0.18 + RING / 2
vwire("met1", x_wl, well_box[3] - 0.5, Y_VDDA, 0.41)
via(x_wl, Y_VDDA, "met1", "met2")
x_av = amp_box[0] + 2.0
vwire("met3", x_av, amp_vdda, Y_VDDA, 0.3)
via(x_av, amp_vdda, "met2", "met3")
via(x_av, Y_VDDA, "met2", "met3")
port("met2", well_box[2] - 1.0, Y_VDDA - 0.2, well_box[2], Y_VDDA + 0.2, "vdda")

# CM CONTROL AND ITS COMPENSATION CAPACITOR
cc_x, cc_y = amp_box[0] - 4.0 - CC_SIZE - TAB, unit_origin(0, ROWS - 1)[1] + UNIT_CAP + 2.2
cc_tab = mim(cc_x, cc_y, CC_SIZE, "right")
rect("met4", cc_x + 0.1, cc_y + CC_SIZE - 1.0, cc_x + 1.1, Y_VDDA + 0.25)
via(cc_x + 0.6, Y_VDDA, "met2", "met4")
hwire("met2", cc_x + 0.6, amp_box[0], Y_VDDA, 0.4)
x_wc = well_box[0] - 0.8
hwire("met2", x_wc, max(well_span[(1, "control")]), well[(1, "control")], 0.3)
route([(x_wc, well[(1, "control")]), (x_wc, amp_levels["control"]),
       (amp_control[1], amp_levels["control"])])
via(x_wc, well[(1, "control")], "met2", "met3")
y_cc = cc_y + CC_SIZE / 2
route([(cc_tab, y_cc), (cc_tab + 1.4, y_cc), (cc_tab + 1.4, amp_levels["control"]),
       (amp_control[0], amp_levels["control"])])
via(cc_tab, y_cc, "met2", "met3")

# TAIL BIAS
x_pb = well_box[2] + 0.6
for band in (0, 1):
    y = well[(band, "pbias")]
    hwire("met2", min(well_span[(band, "pbias")]), x_pb, y, 0.3)
    via(x_pb, y, "met2", "met3")
vwire("met3", x_pb, well[(0, "pbias")], well[(1, "pbias")], 0.3)
port("met3", x_pb - 0.15, well[(1, "pbias")], x_pb + 0.15, well[(1, "pbias")] + 0.6, "pbias")

# REMAINING PORTS
gx, gy = switch_row.gate
hwire("met2", gx, switch_box[2] + RING + 0.9, gy, 0.3)
port("met2", switch_box[2] + RING + 0.3, gy - 0.15, switch_box[2] + RING + 0.9, gy + 0.15, "top")
port("met2", switch_row.x[1] - 0.15, y_vcmt - 0.15, switch_row.x[1] + 0.45, y_vcmt + 0.15, "vcmt")
for net, (x, y) in amp_gates.items():
    port("met2", x - 0.2, y - 0.2, x + 0.2, y + 0.2, net)
xc, _, yc = level(sense, "cms")
port("met2", xc - 0.15, yc - 0.15, xc + 0.15, yc + 0.15, "cms")

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)

# ----------------------------------------------------------------------------
# draw.py  drawing primitives of the hand-drawn blocks
# ----------------------------------------------------------------------------
from dataclasses import dataclass

import klayout.db as db

# ============================================================================
# Layers of the kit
# ============================================================================

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "poly_res": (66, 13),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "rpm": (86, 20), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "capm": (89, 44), "m4": (71, 20),
    "boundary": (235, 4),
}
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

# Cut size, then the pads below and above it as (layer, half width, half
# height). A via's pads are 0.085 over it on two opposite sides only, which
# the rule allows, so that they fit rows and tracks.
CUTS = {
    "mcon": (0.17, ("li", 0.12, 0.12), ("m1", 0.145, 0.145)),
    "via":  (0.15, ("m1", 0.16, 0.13), ("m2", 0.14, 0.16)),
    "via2": (0.20, ("m2", 0.185, 0.185), ("m3", 0.25, 0.25)),
    "via3": (0.20, ("m3", 0.19, 0.19), ("m4", 0.165, 0.165)),
}
LEVELS = ("li", "m1", "m2", "m3", "m4")

# ============================================================================
# Rules of the kit (um)
# ============================================================================

DBU             = 0.001
GRID            = 0.005
LICON           = 0.17
LICON_PITCH     = 0.34
MCON            = 0.17
MCON_PITCH      = 0.36
REGION          = 0.30
DIFF_ENCLOSE    = 0.06
MCON_ENCLOSE    = 0.06
VIA_PAD         = 0.16
TAP_ENCLOSE     = 0.12
LI_ENCLOSE      = 0.08
LI_ROW          = 0.19
LI_WIDTH        = 0.17
M1_ROW          = 0.29
ENDCAP          = 0.15
PAD_OFFSET      = 0.30
PAD             = 0.33
NPC_PAD         = 0.37
DIFF_SPACE      = 0.30
TAP_HEIGHT      = 0.41
TAP_INSET       = 0.30
IMPLANT         = 0.125
IMPLANT_EDGE    = 0.19
LVT_ENCLOSE     = 0.18
RAIL            = 0.48
STRAP           = 0.29
TRACK           = 0.28
EDGE            = 0.07

# ============================================================================
# Shapes
# ============================================================================


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def nm(value):
    return int(round(value / GRID)) * 5


def snap(value):
    return nm(value) / 1000


def shapes(cell, layer):
    return cell.shapes(cell.layout().layer(*LAYERS[layer]))


def box(cell, layer, x0, y0, x1, y1):
    shapes(cell, layer).insert(db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))


def square(cell, layer, x, y, half):
    box(cell, layer, x - half, y - half, x + half, y + half)


def wire(cell, layer, x0, y0, x1, y1, width):
    if x0 == x1:
        box(cell, layer, x0 - width / 2, y0, x0 + width / 2, y1)
    else:
        box(cell, layer, x0, y0 - width / 2, x1, y0 + width / 2)


def strap(cell, y, x0, x1):
    wire(cell, "m1", x0, y, x1, y, STRAP)


def stack(cell, x, y, low, high):
    for cut in ("mcon", "via", "via2", "via3")[LEVELS.index(low):LEVELS.index(high)]:
        size, *pads = CUTS[cut]
        square(cell, cut, x, y, size / 2)
        for layer, half_x, half_y in pads:
            box(cell, layer, x - half_x, y - half_y, x + half_x, y + half_y)


def label(cell, layer, x, y, text):
    cell.shapes(cell.layout().layer(*LABELS[layer])).insert(db.Text(text, nm(x), nm(y)))

# ============================================================================
# Contacts
# ============================================================================


def contacts(cell, x0, x1, y, enclose):
    count = int((x1 - x0 - 2 * enclose - LICON) / LICON_PITCH + 1e-6) + 1
    start = snap((x0 + x1) / 2 - (LICON + (count - 1) * LICON_PITCH) / 2)
    for index in range(count):
        left = start + index * LICON_PITCH
        box(cell, "licon", left, y - LICON / 2, left + LICON, y + LICON / 2)
    return start - LI_ENCLOSE, start + (count - 1) * LICON_PITCH + LICON + LI_ENCLOSE


def mcons(cell, low, high, y):
    if high - low < MCON:
        return
    count = int((high - low - MCON) / MCON_PITCH + 1e-6) + 1
    start = snap((low + high) / 2 - (MCON + (count - 1) * MCON_PITCH) / 2)
    for index in range(count):
        left = start + index * MCON_PITCH
        box(cell, "mcon", left, y - MCON / 2, left + MCON, y + MCON / 2)

# ============================================================================
# Strips of units
# ============================================================================


@dataclass
class Strip:
    x0: float
    x1: float
    top: float
    bottom: float
    rows: list
    gates: list
    li: tuple


def strip(cell, kind, x, top, width, length, regions, lvt=False, region=REGION):
    """Diffusion along y with a contacted row for each net and a poly gate between rows."""
    x0, x1 = x - width / 2, x + width / 2
    rows, gates, y, li = [], [], top, None
    for index, net in enumerate(regions):
        rows.append(y - region / 2)
        if net is not None:
            li = contacts(cell, x0, x1, y - region / 2, DIFF_ENCLOSE)
            box(cell, "li", li[0], y - region / 2 - LI_ROW / 2, li[1], y - region / 2 + LI_ROW / 2)
        y -= region
        if index < len(regions) - 1:
            gates.append(y - length / 2)
            box(cell, "poly", x0 - ENDCAP, y - length, x1 + ENDCAP, y)
            y -= length
    box(cell, "diff", x0, y, x1, top)
    box(cell, "psdm" if kind == "p" else "nsdm", x0 - IMPLANT, y - IMPLANT, x1 + IMPLANT, top + IMPLANT)
    if lvt:
        box(cell, "lvtn", x0 - LVT_ENCLOSE, y - LVT_ENCLOSE, x1 + LVT_ENCLOSE, top + LVT_ENCLOSE)
    return Strip(x0, x1, top, y, rows, gates, li)


def dummy(cell, kind, x, top, width, length, lvt=False):
    """A unit with gate, source and drain tied together in li."""
    device = strip(cell, kind, x, top, width, length, ("rail", "rail"), lvt)
    pad = pad_x(device, "left")
    gate_pad(cell, device, 0, pad, length)
    for index in range(2):
        li_join(cell, device, index, pad)
    li_bar(cell, pad, device.rows[0], device.rows[1])
    return device


def units(cell, kind, x, top, width, length, order, lvt=False):
    """Strips of equal units in the order given, such as ABBA, between a dummy at both ends."""
    first = dummy(cell, kind, x, top, width, length, lvt)
    devices, top = [], first.bottom - DIFF_SPACE
    for regions in order:
        devices.append(strip(cell, kind, x, top, width, length, regions, lvt))
        top = devices[-1].bottom - DIFF_SPACE
    last = dummy(cell, kind, x, top, width, length, lvt)
    implant(cell, "psdm" if kind == "p" else "nsdm", first, last)
    return first, devices, last


def implant(cell, layer, upper, lower):
    """One implant over a strip and its dummies, whose own implants are too close to stand apart."""
    box(cell, layer, upper.x0 - IMPLANT, lower.bottom - IMPLANT, upper.x1 + IMPLANT, upper.top + IMPLANT)

# ============================================================================
# Gates and li
# ============================================================================


def pad_x(device, side):
    reach = PAD_OFFSET + LICON / 2
    return device.x0 - reach if side == "left" else device.x1 + reach


def pad_x_of(x, width, side):
    """pad_x of a strip not yet drawn, from its centre and width."""
    reach = width / 2 + PAD_OFFSET + LICON / 2
    return x - reach if side == "left" else x + reach


def gate_pad(cell, device, index, x, length, npc=True):
    """Poly from the gate's end out to a contact at x, with its li pad."""
    y = device.gates[index]
    edge = device.x0 - ENDCAP if x < device.x0 else device.x1 + ENDCAP
    box(cell, "poly", edge, y - length / 2, x + (PAD / 2 if x > edge else -PAD / 2), y + length / 2)
    square(cell, "poly", x, y, PAD / 2)
    square(cell, "licon", x, y, LICON / 2)
    square(cell, "li", x, y, PAD / 2)
    if npc:
        square(cell, "npc", x, y, NPC_PAD / 2)
    return y


def gate_pads(cell, device, indices, x, length):
    """One contact column at x for several gates of one net, poly and li joined."""
    ys = [gate_pad(cell, device, index, x, length, npc=False) for index in indices]
    box(cell, "poly", x - PAD / 2, min(ys), x + PAD / 2, max(ys))
    box(cell, "li", x - PAD / 2, min(ys), x + PAD / 2, max(ys))
    box(cell, "npc", x - NPC_PAD / 2, min(ys) - NPC_PAD / 2, x + NPC_PAD / 2, max(ys) + NPC_PAD / 2)
    return ys


def gate_link(cell, left, right, index, length):
    y = left.gates[index]
    box(cell, "poly", left.x1, y - length / 2, right.x0, y + length / 2)


def li_bar(cell, x, y0, y1):
    """A vertical li bar whose ends cover the rows or pads that it joins."""
    box(cell, "li", x - LI_WIDTH / 2, min(y0, y1) - LI_ROW / 2, x + LI_WIDTH / 2, max(y0, y1) + LI_ROW / 2)


def li_join(cell, device, index, x):
    """li from a contacted row out over the bar at x."""
    y = device.rows[index]
    if x < device.x0:
        box(cell, "li", x - LI_WIDTH / 2, y - LI_ROW / 2, device.li[0], y + LI_ROW / 2)
    else:
        box(cell, "li", device.li[1], y - LI_ROW / 2, x + LI_WIDTH / 2, y + LI_ROW / 2)

# ============================================================================
# Rows and rails
# ============================================================================


def row_metal(cell, device, index, x0=None, x1=None, track=None, enclose=MCON_ENCLOSE):
    """Metal 1 along a contacted row, mcons where it lies on the row's li, and a via to a track."""
    y = device.rows[index]
    x0 = device.li[0] if x0 is None else x0
    x1 = device.li[1] if x1 is None else x1
    if track is not None:
        x0, x1 = min(x0, track - VIA_PAD), max(x1, track + VIA_PAD)
    box(cell, "m1", x0, y - M1_ROW / 2, x1, y + M1_ROW / 2)
    mcons(cell, max(x0 + enclose, device.li[0]), min(x1 - enclose, device.li[1]), y)
    if track is not None:
        stack(cell, track, y, "m1", "m2")
    return y


def to_rail(cell, device, index, rail_y, enclose=MCON_ENCLOSE):
    """Metal 1 from a contacted row straight onto the rail beside it."""
    y = row_metal(cell, device, index, enclose=enclose)
    box(cell, "m1", device.li[0], y, device.li[1], rail_y)


def tap_row(cell, kind, x0, x1, y, width):
    """Tap along a rail. Its implant runs to both edges, so that it merges with the neighbour's."""
    box(cell, "tap", x0, y - TAP_HEIGHT / 2, x1, y + TAP_HEIGHT / 2)
    box(cell, "nsdm" if kind == "n" else "psdm", 0, y - TAP_HEIGHT / 2 - IMPLANT, width, y + TAP_HEIGHT / 2 + IMPLANT)
    li = contacts(cell, x0, x1, y, TAP_ENCLOSE)
    box(cell, "li", li[0], y - LI_ROW / 2, li[1], y + LI_ROW / 2)
    mcons(cell, li[0], li[1], y)


def rail(cell, kind, y, width):
    """A supply rail across the cell on a tap row of its well."""
    tap_row(cell, kind, TAP_INSET, width - TAP_INSET, y, width)
    wire(cell, "m1", 0, y, width, y, RAIL)

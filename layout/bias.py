# ----------------------------------------------------------------------------
# bias.py  hand-drawn layout of the fessa_bias tail bias
# ----------------------------------------------------------------------------
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# ============================================================================
# Device sizes, equal to the schematic (um)
# ============================================================================

RESISTOR_W      = 0.35
RESISTOR_L      = 195.0
DIODE_W         = 2.00
DIODE_L         = 1.00
DIODE_REGION    = 0.29
CAP_W           = 22.00
CAP_L           = 22.00

# ============================================================================
# Plan (um)
# ============================================================================
# The capacitor fills the left of the cell. The resistor stands to its right
# as a serpentine of vertical fingers, vdd at the top end and vbias at the
# bottom, and the diode sits under it on the vss rail. vbias climbs to the
# top plate on a stack beside the bottom plate.
#
# The bottom plate keeps 0.6 um from the cell's edges, half its 1.2 um
# spacing to other metal 3, and the stack's metal 3 keeps 1.2 um from it.

FINGERS         = 11
FINGER_SPACE    = 0.48
RESISTOR_X      = 26.00
RESISTOR_GAP    = 1.00
DIODE_X         = 26.50
STACK_X         = 24.60
PLATE_EDGE      = 0.60
PLATE_ENCLOSE   = 0.20
PLATE_BOTTOM    = 0.60
CAP_BOTTOM      = 1.20
TOP_PLATE_INSET = 0.195
VIA3_PITCH      = 1.00
PLATE_VIA_PITCH = 2.00
STRAP_M4        = 0.50

# ============================================================================
# Rules of the kit (um)
# ============================================================================

GRID            = 0.005
LICON           = 0.17
LICON_PITCH     = 0.34
MCON            = 0.17
MCON_PITCH      = 0.36
DIFF_ENCLOSE    = 0.06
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
RAIL            = 0.48
TRACK           = 0.28
EDGE            = 0.07

# precision resistor ends and implants
HEAD            = 2.08
HEAD_CONTACT    = 2.00
HEAD_LI         = 2.16
HEAD_M1         = 2.105
HEAD_M1_WIDTH   = 0.25
HEAD_MCONS      = 6
HEAD_ENCLOSE    = 0.08
RPM_ENCLOSE     = 0.20
PSDM_ENCLOSE    = 0.11
NPC_ENCLOSE     = 0.095
RPM_SPACE       = 0.84

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "poly_res": (66, 13), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "rpm": (86, 20), "li": (67, 20),
    "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "capm": (89, 44), "m4": (71, 20), "boundary": (235, 4),
}
LABELS = {"m1": (68, 5), "m4": (71, 5)}

# Cut size, then the pads below and above it as (layer, half width, half
# height), as in slice.py, with via3 added for the top plate.
CUTS = {
    "mcon": (0.17, ("li", 0.12, 0.12), ("m1", 0.145, 0.145)),
    "via":  (0.15, ("m1", 0.16, 0.13), ("m2", 0.14, 0.16)),
    "via2": (0.20, ("m2", 0.185, 0.185), ("m3", 0.25, 0.25)),
    "via3": (0.20, ("m3", 0.19, 0.19), ("m4", 0.165, 0.165)),
}
LEVELS = ("li", "m1", "m2", "m3", "m4")

LAYOUT = db.Layout()
LAYOUT.dbu = 0.001

# ============================================================================
# Drawing functions
# ============================================================================


def nm(value):
    return int(round(value / GRID)) * 5


def snap(value):
    return nm(value) / 1000


def box(cell, layer, x0, y0, x1, y1):
    shape = db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1)))
    cell.shapes(LAYOUT.layer(*LAYERS[layer])).insert(shape)


def square(cell, layer, x, y, half):
    box(cell, layer, x - half, y - half, x + half, y + half)


def wire(cell, layer, x0, y0, x1, y1, width):
    if x0 == x1:
        box(cell, layer, x0 - width / 2, y0, x0 + width / 2, y1)
    else:
        box(cell, layer, x0, y0 - width / 2, x1, y0 + width / 2)


def stack(cell, x, y, low, high):
    for cut in ("mcon", "via", "via2", "via3")[LEVELS.index(low):LEVELS.index(high)]:
        size, *pads = CUTS[cut]
        square(cell, cut, x, y, size / 2)
        for layer, half_x, half_y in pads:
            box(cell, layer, x - half_x, y - half_y, x + half_x, y + half_y)


def label(cell, layer, x, y, text):
    cell.shapes(LAYOUT.layer(*LABELS[layer])).insert(db.Text(text, nm(x), nm(y)))


def merge(cell, layer):
    index = LAYOUT.layer(*LAYERS[layer])
    region = db.Region(cell.shapes(index)).merged()
    cell.shapes(index).clear()
    cell.shapes(index).insert(region)


@dataclass
class Strip:
    x0: float
    x1: float
    top: float
    bottom: float
    rows: list
    gates: list
    li: tuple


def contacts(cell, x0, x1, y, enclose):
    count = int((x1 - x0 - 2 * enclose - LICON) / LICON_PITCH + 1e-6) + 1
    start = snap((x0 + x1) / 2 - (LICON + (count - 1) * LICON_PITCH) / 2)
    for index in range(count):
        left = start + index * LICON_PITCH
        box(cell, "licon", left, y - LICON / 2, left + LICON, y + LICON / 2)
    return start - LI_ENCLOSE, start + (count - 1) * LICON_PITCH + LICON + LI_ENCLOSE


def mcons(cell, low, high, y):
    count = int((high - low - MCON) / MCON_PITCH + 1e-6) + 1
    start = snap((low + high) / 2 - (MCON + (count - 1) * MCON_PITCH) / 2)
    for index in range(count):
        left = start + index * MCON_PITCH
        box(cell, "mcon", left, y - MCON / 2, left + MCON, y + MCON / 2)


def strip(cell, x, top, width, length, regions, region):
    """NMOS diffusion along y with a contacted row for each net and a poly gate between rows."""
    x0, x1 = x - width / 2, x + width / 2
    rows, gates, y, li = [], [], top, None
    for index, net in enumerate(regions):
        rows.append(y - region / 2)
        li = contacts(cell, x0, x1, y - region / 2, DIFF_ENCLOSE)
        box(cell, "li", li[0], y - region / 2 - LI_ROW / 2, li[1], y - region / 2 + LI_ROW / 2)
        y -= region
        if index < len(regions) - 1:
            gates.append(y - length / 2)
            box(cell, "poly", x0 - ENDCAP, y - length, x1 + ENDCAP, y)
            y -= length
    box(cell, "diff", x0, y, x1, top)
    box(cell, "nsdm", x0 - IMPLANT, y - IMPLANT, x1 + IMPLANT, top + IMPLANT)
    return Strip(x0, x1, top, y, rows, gates, li)


def pad_x(device, side):
    reach = PAD_OFFSET + LICON / 2
    return device.x0 - reach if side == "left" else device.x1 + reach


def gate_pad(cell, device, index, x, length):
    """Poly from the gate's end out to a contact at x, with its li pad."""
    y = device.gates[index]
    edge = device.x0 - ENDCAP if x < device.x0 else device.x1 + ENDCAP
    box(cell, "poly", edge, y - length / 2, x + (PAD / 2 if x > edge else -PAD / 2), y + length / 2)
    square(cell, "poly", x, y, PAD / 2)
    square(cell, "licon", x, y, LICON / 2)
    square(cell, "li", x, y, PAD / 2)
    square(cell, "npc", x, y, NPC_PAD / 2)
    return y


def li_bar(cell, x, y0, y1):
    box(cell, "li", x - LI_WIDTH / 2, min(y0, y1) - LI_ROW / 2, x + LI_WIDTH / 2, max(y0, y1) + LI_ROW / 2)


def row_metal(cell, device, index, track=None):
    """Metal 1 along a contacted row, with mcons, reaching out to x = track."""
    y = device.rows[index]
    x0, x1 = device.li
    if track is not None:
        x0, x1 = min(x0, track - CUTS["via"][1][1]), max(x1, track + CUTS["via"][1][1])
    box(cell, "m1", x0, y - M1_ROW / 2, x1, y + M1_ROW / 2)
    mcons(cell, device.li[0], device.li[1], y)
    return y


def rail(cell, y, width):
    """The vss rail across the cell on a substrate tap row."""
    box(cell, "tap", TAP_INSET, y - TAP_HEIGHT / 2, width - TAP_INSET, y + TAP_HEIGHT / 2)
    box(cell, "psdm", 0, y - TAP_HEIGHT / 2 - IMPLANT, width, y + TAP_HEIGHT / 2 + IMPLANT)
    li = contacts(cell, TAP_INSET, width - TAP_INSET, y, TAP_ENCLOSE)
    box(cell, "li", li[0], y - LI_ROW / 2, li[1], y + LI_ROW / 2)
    mcons(cell, li[0], li[1], y)
    wire(cell, "m1", 0, y, width, y, RAIL)

# ============================================================================
# Resistor
# ============================================================================
# Magic takes a bent body's length as its area over its width, less w/2 at
# each corner, so a serpentine of n fingers of height h extracts as
# n h - 2 HEAD + (n - 1)(FINGER_SPACE - w). The finger height is solved from
# that, and l then matches the schematic without the bend allowance.


def finger_height():
    bends = (FINGERS - 1) * (FINGER_SPACE - RESISTOR_W)
    return snap((RESISTOR_L + 2 * HEAD - bends) / FINGERS)


def head(cell, x, end, direction):
    """Contact slot, li and metal 1 of the end whose poly runs from y = end by HEAD into the body."""
    outer = end
    box(cell, "licon", x + HEAD_ENCLOSE, outer + direction * HEAD_ENCLOSE,
        x + RESISTOR_W - HEAD_ENCLOSE, outer + direction * (HEAD_ENCLOSE + HEAD_CONTACT))
    box(cell, "li", x, outer, x + RESISTOR_W, outer + direction * HEAD_LI)
    centre = x + RESISTOR_W / 2
    box(cell, "m1", centre - HEAD_M1_WIDTH / 2, outer + direction * (HEAD_LI - HEAD_M1) / 2,
        centre + HEAD_M1_WIDTH / 2, outer + direction * (HEAD_LI + HEAD_M1) / 2)
    first = (HEAD_LI - (HEAD_MCONS - 1) * MCON_PITCH) / 2
    for index in range(HEAD_MCONS):
        square(cell, "mcon", centre, outer + direction * (first + index * MCON_PITCH), MCON / 2)
    return centre


def resistor(cell, bottom):
    """The serpentine from its vbias end at the bottom left to its vdd end at the top right."""
    height = finger_height()
    top = bottom + height
    pitch = RESISTOR_W + FINGER_SPACE
    for index in range(FINGERS):
        x = RESISTOR_X + index * pitch
        box(cell, "poly", x, bottom, x + RESISTOR_W, top)
        low = bottom + HEAD if index == 0 else bottom
        high = top - HEAD if index == FINGERS - 1 else top
        box(cell, "poly_res", x, low, x + RESISTOR_W, high)
        if index < FINGERS - 1:
            y = top - RESISTOR_W if index % 2 == 0 else bottom
            box(cell, "poly", x, y, x + pitch + RESISTOR_W, y + RESISTOR_W)
            box(cell, "poly_res", x, y, x + pitch + RESISTOR_W, y + RESISTOR_W)
    right = RESISTOR_X + (FINGERS - 1) * pitch + RESISTOR_W
    merge(cell, "poly")
    merge(cell, "poly_res")

    # ends
    vbias_x = head(cell, RESISTOR_X, bottom, 1)
    vdd_x = head(cell, right - RESISTOR_W, top, -1)

    # implants
    for layer, enclose in (("rpm", RPM_ENCLOSE), ("psdm", PSDM_ENCLOSE), ("npc", NPC_ENCLOSE)):
        box(cell, layer, RESISTOR_X - enclose, bottom - enclose, right + enclose, top + enclose)
    return vbias_x, vdd_x, top, right + RPM_ENCLOSE

# ============================================================================
# Capacitor
# ============================================================================
# The bottom plate reaches down over the vss rail, where via2 stacks tie it
# to the rail clear of the top plate.


def capacitor(cell, vss_y):
    x0, y0 = PLATE_EDGE + PLATE_ENCLOSE, CAP_BOTTOM
    x1, y1 = x0 + CAP_W, y0 + CAP_L
    box(cell, "capm", x0, y0, x1, y1)
    box(cell, "m3", PLATE_EDGE, PLATE_BOTTOM, x1 + PLATE_ENCLOSE, y1 + PLATE_ENCLOSE)
    box(cell, "m4", x0 + TOP_PLATE_INSET, y0 + TOP_PLATE_INSET, x1 - TOP_PLATE_INSET, y1 - TOP_PLATE_INSET)

    # top plate contacts
    count = int(CAP_W / VIA3_PITCH)
    for column in range(count):
        for row in range(count):
            square(cell, "via3", x0 + (column + 0.5) * VIA3_PITCH, y0 + (row + 0.5) * VIA3_PITCH, CUTS["via3"][0] / 2)

    # bottom plate to the vss rail
    via_y = PLATE_BOTTOM + CUTS["via2"][2][2]
    x = PLATE_EDGE + PLATE_VIA_PITCH / 2
    while x < x1:
        stack(cell, x, vss_y, "m1", "m2")
        wire(cell, "m2", x, vss_y, x, via_y, TRACK)
        stack(cell, x, via_y, "m2", "m3")
        x += PLATE_VIA_PITCH
    return x1 - TOP_PLATE_INSET, y1 + PLATE_ENCLOSE

# ============================================================================
# Bias
# ============================================================================


def main(path):
    cell = LAYOUT.create_cell("fessa_bias")
    vss_y = IMPLANT_EDGE + IMPLANT + TAP_HEIGHT / 2

    # diode, drain and gate on vbias
    top = vss_y + TAP_HEIGHT / 2 + DIFF_SPACE + 2 * DIODE_REGION + DIODE_L
    diode = strip(cell, DIODE_X, top, DIODE_W, DIODE_L, ("vbias", "vss"), DIODE_REGION)
    vbias_y = row_metal(cell, diode, 0, track=STACK_X)
    source_y = row_metal(cell, diode, 1)
    box(cell, "m1", diode.li[0], source_y, diode.li[1], vss_y)
    pad = pad_x(diode, "right")
    gate_pad(cell, diode, 0, pad, DIODE_L)
    li_bar(cell, pad, diode.gates[0], vbias_y)
    box(cell, "li", diode.li[1], vbias_y - LI_ROW / 2, pad, vbias_y + LI_ROW / 2)

    # resistor
    vbias_x, vdd_x, resistor_top, right = resistor(cell, top + RESISTOR_GAP)
    wire(cell, "m1", vbias_x, vbias_y, vbias_x, top + RESISTOR_GAP + HEAD_LI / 2, HEAD_M1_WIDTH)

    # capacitor and its top plate strap
    plate_x, plate_top = capacitor(cell, vss_y)
    stack(cell, STACK_X, vbias_y, "m1", "m4")
    box(cell, "m4", plate_x - STRAP_M4, vbias_y - STRAP_M4 / 2, STACK_X + CUTS["via3"][2][1], vbias_y + STRAP_M4 / 2)

    # edges, rails and ports
    width = snap(right + RPM_SPACE / 2)
    height = snap(max(plate_top + PLATE_EDGE, resistor_top + RPM_ENCLOSE + RAIL + EDGE))
    vdd_y = height - EDGE - RAIL / 2
    rail(cell, vss_y, width)
    wire(cell, "m1", 0, vdd_y, width, vdd_y, RAIL)
    wire(cell, "m1", vdd_x, resistor_top - HEAD_LI / 2, vdd_x, vdd_y, HEAD_M1_WIDTH)
    box(cell, "boundary", 0, 0, width, height)

    label(cell, "m1", 0.20, vss_y, "vss")
    label(cell, "m1", 0.20, vdd_y, "vdd")
    label(cell, "m1", STACK_X, vbias_y, "vbias")

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    LAYOUT.write(str(path))
    print(f"fessa_bias {width:.3f} um by {height:.3f} um, fingers {FINGERS} of {finger_height():.3f} um")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/fessa_bias.gds")

# ----------------------------------------------------------------------------
# bias.py  hand-drawn layout of the fessa_bias tail bias
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import klayout.db as db

from draw import (CUTS, DIFF_SPACE, EDGE, IMPLANT, IMPLANT_EDGE, LI_ROW, MCON, MCON_PITCH, RAIL, TAP_HEIGHT, TRACK, box,
                  gate_pad, label, li_bar, new_layout, pad_x, rail, row_metal, shapes, snap, square, stack, strip, to_rail,
                  wire)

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
# Rules of the precision resistor (um)
# ============================================================================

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

LAYOUT = new_layout()

# ============================================================================
# Drawing functions
# ============================================================================


def merge(cell, layer):
    found = shapes(cell, layer)
    region = db.Region(found).merged()
    found.clear()
    found.insert(region)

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
    diode = strip(cell, "n", DIODE_X, top, DIODE_W, DIODE_L, ("vbias", "vss"), region=DIODE_REGION)
    # Run the mcons to the ends of the li rows, 0.03 um inside the metal, which the
    # kit allows since the rows enclose them by 0.06 um along their long sides.
    vbias_y = row_metal(cell, diode, 0, track=STACK_X, enclose=0)
    to_rail(cell, diode, 1, vss_y, enclose=0)
    pad = pad_x(diode, "right")
    gate_pad(cell, diode, 0, pad, DIODE_L)
    li_bar(cell, pad, diode.gates[0], vbias_y)
    box(cell, "li", diode.li[1], vbias_y - LI_ROW / 2, pad, vbias_y + LI_ROW / 2)

    # resistor
    vbias_x, vdd_x, resistor_top, right = resistor(cell, top + RESISTOR_GAP)
    wire(cell, "m1", vbias_x, vbias_y, vbias_x, top + RESISTOR_GAP + HEAD_LI / 2, HEAD_M1_WIDTH)

    # capacitor and its top plate strap
    plate_x, plate_top = capacitor(cell, vss_y)
    stack(cell, STACK_X, vbias_y, "m2", "m4")
    box(cell, "m4", plate_x - STRAP_M4, vbias_y - STRAP_M4 / 2, STACK_X + CUTS["via3"][2][1], vbias_y + STRAP_M4 / 2)

    # edges, rails and ports
    width = snap(right + RPM_SPACE / 2)
    height = snap(max(plate_top + PLATE_EDGE, resistor_top + RPM_ENCLOSE + RAIL + EDGE))
    vdd_y = height - EDGE - RAIL / 2
    rail(cell, "p", vss_y, width)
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

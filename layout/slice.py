# ----------------------------------------------------------------------------
# slice.py  hand-drawn layout of the fessa_slice column slice
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import klayout.db as db

from draw import (CUTS, DIFF_SPACE, EDGE, IMPLANT, IMPLANT_EDGE, LABELS, LI_ROW, LVT_ENCLOSE, M1_ROW, NPC_PAD, PAD,
                  RAIL, REGION, STRAP, TAP_HEIGHT, TRACK, VIA_PAD, box, gate_link, gate_pad, gate_pads, implant, label,
                  li_bar, li_join, new_layout, nm, pad_x, pad_x_of, rail, row_metal, shapes, snap, stack, strap, strip,
                  to_rail, units, wire)

# ============================================================================
# Device sizes, equal to the schematics (um)
# ============================================================================

PRECHARGE_W     = 0.42
PRECHARGE_L     = 0.35
MUX_PMOS_W      = 1.00
MUX_PMOS_L      = 0.35
MUX_NMOS_W      = 0.64
MUX_NMOS_L      = 0.15
WRITE_W         = 1.50
WRITE_L         = 0.15
INVERTER_P_W    = 0.84
INVERTER_N_W    = 0.42
INVERTER_L      = 0.15
PAIR_W          = 2.00
PAIR_L          = 1.00
MIRROR_W        = 1.50
MIRROR_L        = 1.00
SWITCH_W        = 3.00
SWITCH_L        = 0.15
TAIL_W          = 2.00
TAIL_L          = 1.00
ENABLE_W        = 0.42
ENABLE_L        = 0.15
EQUALIZER_P_W   = 0.42
EQUALIZER_P_L   = 0.35
EQUALIZER_N_W   = 0.42
EQUALIZER_N_L   = 0.15
BALANCE_W       = 0.42
BALANCE_P_L     = 0.35
BALANCE_N_L     = 0.15
STAGE2_P_W      = 0.50
STAGE2_P_L      = 0.75
STAGE2_N_W      = 0.42
STAGE2_N_L      = 1.50
LOGIC_P_W       = 0.42
LOGIC_N_W       = 0.42
LOGIC_L         = 0.15
LATCH_P_W       = 0.84
LATCH_P_L       = 0.35
RESET_W         = 0.84
KEEPER_W        = 0.42
DRIVER_P_W      = 2.00
DRIVER_N_W      = 1.00
DRIVER_FINGERS  = 2

# ============================================================================
# Matched core of the amplifier
# ============================================================================
# Nets of each strip's sources and drains from top to bottom, and of its
# gates. The pair and the mirror are each two strips, mirror images of one
# another, so the units still run ABBA while mirror and stage1 each get two
# drain rows of their own. A shared middle row would give stage1 half the
# junction of mirror. The tail strip alternates vss and tail_drain, with a
# dummy gate on vss at both ends.

PAIR_HALVES     = (("mirror", "tail", "stage1"), ("stage1", "tail", "mirror"))
PAIR_GATES      = (("dl", "dlb"), ("dlb", "dl"))
MIRROR_HALVES   = (("mirror", "vamp", "stage1"), ("stage1", "vamp", "mirror"))
TAIL_UNITS      = 4

# ============================================================================
# Plan (um)
# ============================================================================
# The slice is two bitcell pitches wide. Vertical tracks are metal 2 at
# these x positions, horizontal rails and enables are metal 1 across the
# whole width. wdata comes up from the bottom edge on metal 3, over the vss
# track at the right edge and then over the axis past the first stage.

WIDTH           = 6.00
COLUMN          = 3.00
BL_X            = 0.75
BLB_X           = 2.25
VPRE_X          = 1.50
DL_X            = 1.25
DLB_X           = 4.75
VDD_X           = 5.25
VSS_X           = 5.75
WDATA_X         = 0.40
WDATA_JOG_Y     = 0.35
WDATA_CROSS     = 0.50
INVERTER_X      = 2.80
MUX_PMOS_EDGE   = 0.35
MUX_NMOS_EDGE   = 0.60
MUX_PAD_SPLIT   = 0.26
CORE_X          = 3.00

# amplifier tracks
# The amplifier is a mirror image about CORE_X wherever a twin net runs:
# dl and dlb, mirror and stage1, balance and latch_in, the two tail tracks
# and the shields beside them. Switching nets run on the axis or outside
# the shields, and sa_en and sa_en_n on mirrored tracks at either side.
# amp_en_n runs at the left edge, below the first stage.
AMP_EN_N_X      = 0.25
DATA_SHIELD_X   = (0.75, 1.70, 4.30)
VBIAS_X         = 1.25
TAIL_VSS_X      = 0.75
SA_EN_X         = 1.25
CORE_SHIELD_X   = (1.70, 4.30)
MIRROR_X        = 2.15
BALANCE_X       = CORE_X - 0.65
TAIL_X          = (2.60, 3.40)
VAMP_X          = 3.00
LATCH_IN_X      = CORE_X + 0.65
STAGE1_X        = 3.85
SA_EN_N_X       = 4.75
Q_X             = 4.80
RESET_VDD_X     = 3.28
HOLD_X          = 4.30
NARROW_NETS     = ("mirror", "stage1", "tail", "vamp", "balance", "latch_in", "sa_en", "sa_en_n", "amp_en_n")

# The amp_en and sa_en lines across the slice are narrower than the straps,
# which widens the gap between them and cuts their coupling to each other.
# The latch's short enable lines keep strap width, since a narrow line
# between its wide pads leaves metal 1 notches under 0.14 um.
ENABLE_LINE     = 0.17

# second-stage pairs, centres either side of the axis
# The drain bars stay on the balance and latch_in tracks. The PMOS split is
# the least that keeps their gate ends 0.21 um apart, and the NMOS sit under
# the drain bars.
STAGE2_P_SPLIT  = 0.505
STAGE2_N_SPLIT  = 0.65
ROW_REACH       = 0.25
WIDE_SPACE      = 0.35
VAMP_REACH      = 0.40

# amplifier strips below the core, by centre
# The latch's left pads fall on the latch_in track and the keeper's right
# pads on hold_n, so these centres move with those tracks. The wider latch
# PMOS keeps its left edge over the NMOS's pad reach.
AMP_INVERTER_X  = 1.10
SA_INVERTER_X   = 4.90
LATCH_X         = 4.455
LATCH_P_X       = 4.665
KEEPER_X        = 1.85
KEEPER_SPLIT    = 0.40
RESET_X         = 3.00
DRIVER_X        = 5.24

# Inner nets take their flat extracted names in the top cell, the form
# that signoff gives a probe of xsa.latch_in.
LATCH_PROBE     = "xsa_latch_in"

# ============================================================================
# Rules of the kit (um)
# ============================================================================

WELL_ENCLOSE    = 0.18
WELL_SPACE      = 0.34
WELL_TAP        = 0.13
WELL_INSET      = 0.635
NARROW_TRACK    = 0.14
M3_TRACK        = 0.30
M1_SPACE        = 0.14
NPC_SPACE       = 0.27
IMPLANT_SPACE   = 0.38
LVT_SPACE       = 0.38

LAYOUT = new_layout()

# ============================================================================
# Cell edges
# ============================================================================


def edge_rail_y():
    """Centre of a rail whose tap implant keeps half its spacing from the cell's top edge."""
    return -(IMPLANT_EDGE + IMPLANT + TAP_HEIGHT / 2)


def boundary(cell, width, bottom):
    box(cell, "boundary", 0, bottom, width, 0)


def finish(cell, bottom):
    """Move a cell drawn downward from y = 0 so that its bottom edge lies on y = 0."""
    cell.transform(db.Trans(0, -nm(bottom)))
    return -bottom

# ============================================================================
# Precharge, one column
# ============================================================================
# One strip, vpre bl blb vpre from the top, so that both precharge devices
# and the equalizer share pre_n gates.


def precharge():
    cell = LAYOUT.create_cell("fessa_precharge")
    tap_y = -(WELL_INSET + WELL_ENCLOSE + TAP_HEIGHT / 2)
    rail(cell, "n", tap_y, COLUMN)
    device = strip(cell, "p", VPRE_X, tap_y - TAP_HEIGHT / 2 - DIFF_SPACE, PRECHARGE_W, PRECHARGE_L,
                   ("vpre", "bl", "blb", "vpre"), lvt=True)

    # sources and drains
    to_rail(cell, device, 0, tap_y)
    row_metal(cell, device, 1, track=BL_X)
    row_metal(cell, device, 2, track=BLB_X)
    row_metal(cell, device, 3, track=VPRE_X)
    stack(cell, VPRE_X, tap_y, "m1", "m2")

    # pre_n gates
    pad = pad_x(device, "left")
    for index in range(3):
        gate_pad(cell, device, index, pad, PRECHARGE_L, npc=False)
    box(cell, "npc", pad - NPC_PAD / 2, device.gates[2] - NPC_PAD / 2, pad + NPC_PAD / 2, device.gates[0] + NPC_PAD / 2)
    strap_y = device.rows[3] - M1_ROW / 2 - M1_SPACE - STRAP / 2
    li_bar(cell, pad, device.gates[0], strap_y)
    stack(cell, pad, strap_y, "li", "m1")
    strap(cell, strap_y, 0, COLUMN)

    # well and tracks
    bottom = strap_y - STRAP / 2 - EDGE
    box(cell, "nwell", 0, -WELL_INSET, COLUMN, bottom)
    for x in (BL_X, BLB_X):
        wire(cell, "m2", x, 0, x, bottom, TRACK)
    wire(cell, "m2", VPRE_X, tap_y, VPRE_X, bottom, TRACK)
    boundary(cell, COLUMN, bottom)

    label(cell, "m2", BL_X, -0.10, "bl")
    label(cell, "m2", BLB_X, -0.10, "blb")
    label(cell, "m1", 0.20, tap_y, "vpre")
    label(cell, "m1", 0.20, strap_y, "pre_n")
    return cell, finish(cell, bottom)

# ============================================================================
# Column mux
# ============================================================================
# Each strip holds the two devices of one data line, bl0 or blb0 above,
# the data line in the middle, bl1 or blb1 below. The gates run across
# both strips and are contacted in the gap between them, where the col and
# col_n li bars drop to their straps.


def colmux():
    cell = LAYOUT.create_cell("fessa_colmux")
    bl0, blb0, bl1, blb1 = BL_X, BLB_X, COLUMN + BL_X, COLUMN + BLB_X
    col_pad, col_n_pad = CORE_X - MUX_PAD_SPLIT, CORE_X + MUX_PAD_SPLIT

    # vpre rail
    vpre_y = edge_rail_y()
    rail(cell, "n", vpre_y, WIDTH)
    for x in (VPRE_X, COLUMN + VPRE_X):
        wire(cell, "m2", x, 0, x, vpre_y, TRACK)
        stack(cell, x, vpre_y, "m1", "m2")

    # PMOS
    top = vpre_y - TAP_HEIGHT / 2 - DIFF_SPACE
    left = strip(cell, "p", MUX_PMOS_EDGE + MUX_PMOS_W / 2, top, MUX_PMOS_W, MUX_PMOS_L, ("bl0", "dl", "bl1"), lvt=True)
    right = strip(cell, "p", WIDTH - MUX_PMOS_EDGE - MUX_PMOS_W / 2, top, MUX_PMOS_W, MUX_PMOS_L, ("blb0", "dlb", "blb1"), lvt=True)
    pmos = (left, right)
    box(cell, "lvtn", 0, left.bottom - LVT_ENCLOSE, WIDTH, top + LVT_ENCLOSE)

    # straps between the wells
    col_y = left.bottom + REGION / 2 - M1_ROW / 2 - M1_SPACE - STRAP / 2
    col_n_y = col_y - STRAP - M1_SPACE
    well_y = (left.bottom - WELL_ENCLOSE + col_n_y) / 2
    nmos_top = min(col_n_y - STRAP / 2 - M1_SPACE + REGION / 2 - M1_ROW / 2, well_y - WELL_SPACE)

    # NMOS
    left_n = strip(cell, "n", MUX_NMOS_EDGE + MUX_NMOS_W / 2, nmos_top, MUX_NMOS_W, MUX_NMOS_L, ("bl0", "dl", "bl1"))
    right_n = strip(cell, "n", WIDTH - MUX_NMOS_EDGE - MUX_NMOS_W / 2, nmos_top, MUX_NMOS_W, MUX_NMOS_L, ("blb0", "dlb", "blb1"))
    nmos = (left_n, right_n)

    # bitlines and data lines
    for device, length in ((pmos, MUX_PMOS_L), (nmos, MUX_NMOS_L)):
        first, second = device
        row_metal(cell, first, 0, x1=min(first.li[1], blb0 - VIA_PAD - M1_SPACE), track=bl0)
        row_metal(cell, second, 0, x0=blb0 - VIA_PAD, track=blb0)
        row_metal(cell, first, 1, track=DL_X)
        row_metal(cell, second, 1, track=DLB_X)
        row_metal(cell, first, 2, x1=bl1 + VIA_PAD, track=bl1)
        row_metal(cell, second, 2, x0=max(second.li[0], bl1 + VIA_PAD + M1_SPACE), track=blb1)
        for index in range(2):
            gate_link(cell, first, second, index, length)
    for x, y in ((bl0, left_n.rows[0]), (blb0, left_n.rows[0]), (bl1, left_n.rows[2]), (blb1, left_n.rows[2])):
        wire(cell, "m2", x, 0, x, y, TRACK)

    # col and col_n
    gate_pad(cell, left, 0, col_pad, MUX_PMOS_L, npc=False)
    gate_pad(cell, left, 1, col_n_pad, MUX_PMOS_L, npc=False)
    gate_pad(cell, left_n, 0, col_n_pad, MUX_NMOS_L, npc=False)
    gate_pad(cell, left_n, 1, col_pad, MUX_NMOS_L, npc=False)
    for device in (left, left_n):
        box(cell, "npc", col_pad - NPC_PAD / 2, device.gates[1] - NPC_PAD / 2, col_n_pad + NPC_PAD / 2, device.gates[0] + NPC_PAD / 2)
    li_bar(cell, col_pad, left.gates[0], left_n.gates[1])
    li_bar(cell, col_n_pad, left.gates[1], left_n.gates[0])
    stack(cell, col_pad, col_y, "li", "m1")
    stack(cell, col_n_pad, col_n_y, "li", "m1")
    strap(cell, col_y, 0, WIDTH)
    strap(cell, col_n_y, 0, WIDTH)

    # vss rail
    tap_y = left_n.bottom - DIFF_SPACE - TAP_HEIGHT / 2
    rail(cell, "p", tap_y, WIDTH)
    bottom = tap_y - TAP_HEIGHT / 2 - IMPLANT - IMPLANT_EDGE
    wire(cell, "m2", VSS_X, tap_y, VSS_X, bottom, TRACK)
    stack(cell, VSS_X, tap_y, "m1", "m2")
    for x in (DL_X, DLB_X):
        wire(cell, "m2", x, left.rows[1], x, bottom, TRACK)

    box(cell, "nwell", 0, 0, WIDTH, well_y)
    boundary(cell, WIDTH, bottom)
    for text, x in (("bl0", bl0), ("blb0", blb0), ("bl1", bl1), ("blb1", blb1)):
        label(cell, "m2", x, -0.10, text)
    label(cell, "m2", DL_X, bottom + 0.10, "dl")
    label(cell, "m2", DLB_X, bottom + 0.10, "dlb")
    label(cell, "m1", 0.20, vpre_y, "vpre")
    label(cell, "m1", 0.20, col_y, "col")
    label(cell, "m1", 0.20, col_n_y, "col_n")
    label(cell, "m1", 0.20, tap_y, "vss")
    return cell, finish(cell, bottom)

# ============================================================================
# Write driver
# ============================================================================
# Two pull-down stacks under the data lines, and the wdata inverter below
# the vss rail. wdata reaches the inverter and the dlb stack on metal 3.


def writedrv():
    cell = LAYOUT.create_cell("fessa_writedrv")

    # pull-down stacks
    enable_y = -(EDGE + STRAP / 2)
    top = enable_y - STRAP / 2 - M1_SPACE + (REGION - M1_ROW) / 2
    left = strip(cell, "n", DL_X, top, WRITE_W, WRITE_L, ("dl", None, "vss"))
    right = strip(cell, "n", DLB_X, top, WRITE_W, WRITE_L, ("dlb", None, "vss"))
    row_metal(cell, left, 0, track=DL_X)
    row_metal(cell, right, 0, track=DLB_X)
    gate_link(cell, left, right, 1, WRITE_L)
    data_n_x, data_x = pad_x(left, "right"), pad_x(right, "left")
    gate_pad(cell, left, 0, data_n_x, WRITE_L, npc=False)
    gate_pad(cell, right, 0, data_x, WRITE_L, npc=False)
    gate_pad(cell, left, 1, CORE_X, WRITE_L, npc=False)
    box(cell, "npc", data_n_x - NPC_PAD / 2, left.gates[1] - NPC_PAD / 2, data_x + NPC_PAD / 2, left.gates[0] + NPC_PAD / 2)

    # wd_en
    strap(cell, enable_y, 0, WIDTH)
    li_bar(cell, CORE_X, left.gates[1], enable_y)
    stack(cell, CORE_X, enable_y, "li", "m1")

    # vss rail
    vss_y = left.bottom - DIFF_SPACE - TAP_HEIGHT / 2
    rail(cell, "p", vss_y, WIDTH)
    to_rail(cell, left, 2, vss_y)
    to_rail(cell, right, 2, vss_y)

    # inverter
    nmos = strip(cell, "n", INVERTER_X, vss_y - TAP_HEIGHT / 2 - DIFF_SPACE, INVERTER_N_W, INVERTER_L, ("vss", "wdata_n"))
    well_y = nmos.bottom - WELL_SPACE
    pmos = strip(cell, "p", INVERTER_X, well_y - WELL_ENCLOSE, INVERTER_P_W, INVERTER_L, ("wdata_n", "vdd"))
    to_rail(cell, nmos, 0, vss_y)
    row_metal(cell, nmos, 1, track=data_n_x)
    row_metal(cell, pmos, 0)
    box(cell, "m1", INVERTER_X - M1_ROW / 2, pmos.rows[0], INVERTER_X + M1_ROW / 2, nmos.rows[1])
    gate_pad(cell, nmos, 0, data_x, INVERTER_L)
    gate_pad(cell, pmos, 0, data_x, INVERTER_L)
    li_bar(cell, data_x, nmos.gates[0], pmos.gates[0])

    # wdata and wdata_n
    stack(cell, data_n_x, left.gates[0], "li", "m2")
    wire(cell, "m2", data_n_x, left.gates[0], data_n_x, nmos.rows[1], TRACK)
    # wdata rises on the axis, midway between the data lines, and reaches each gate by a stub
    for y in (right.gates[0], nmos.gates[0]):
        stack(cell, data_x, y, "li", "m3")
        wire(cell, "m3", CORE_X - M3_TRACK / 2, y, data_x, y, 2 * CUTS["via2"][2][2])

    # vdd rail
    vdd_y = pmos.bottom - DIFF_SPACE - TAP_HEIGHT / 2
    rail(cell, "n", vdd_y, WIDTH)
    to_rail(cell, pmos, 1, vdd_y)
    bottom = vdd_y - TAP_HEIGHT / 2 - IMPLANT - IMPLANT_EDGE
    box(cell, "nwell", 0, well_y, WIDTH, bottom)

    # tracks
    wire(cell, "m3", CORE_X, right.gates[0], CORE_X, bottom, M3_TRACK)
    for x in (DL_X, DLB_X):
        wire(cell, "m2", x, 0, x, bottom, TRACK)
    wire(cell, "m2", VSS_X, 0, VSS_X, bottom, TRACK)
    stack(cell, VSS_X, vss_y, "m1", "m2")
    wire(cell, "m2", VDD_X, vdd_y, VDD_X, bottom, TRACK)
    stack(cell, VDD_X, vdd_y, "m1", "m2")
    boundary(cell, WIDTH, bottom)

    label(cell, "m2", DL_X, -0.10, "dl")
    label(cell, "m2", DLB_X, -0.10, "dlb")
    label(cell, "m3", CORE_X, bottom + 0.10, "wdata")
    label(cell, "m1", 0.20, enable_y, "wd_en")
    label(cell, "m1", 0.20, vss_y, "vss")
    label(cell, "m1", 0.20, vdd_y, "vdd")
    return cell, finish(cell, bottom)

# ============================================================================
# Amplifier, drawing functions
# ============================================================================


class Tracks:
    """Metal 2 tracks, each drawn once from its highest via to its lowest, apart where a net has parts at one x."""

    def __init__(self):
        self.points = {}

    def add(self, net, x, y, part=0):
        self.points.setdefault((net, snap(x), part), []).append(y)

    def align(self, *twins):
        """Run the tracks of twin nets over the same span, so that each passes the same neighbours."""
        keys = [(net, snap(x), 0) for net, x in twins]
        ys = [y for key in keys for y in self.points[key]]
        for key in keys:
            self.points[key] += [min(ys), max(ys)]

    def draw(self, cell):
        for (net, x, part), ys in self.points.items():
            wire(cell, "m2", x, min(ys), x, max(ys), NARROW_TRACK if net in NARROW_NETS else TRACK)


def to_track(cell, tracks, device, index, net, x, x0=None, x1=None):
    y = row_metal(cell, device, index, x0=x0, x1=x1, track=x)
    tracks.add(net, x, y)
    return y


def via_on(cell, tracks, net, x, y, part=0):
    stack(cell, x, y, "m1", "m2")
    tracks.add(net, x, y, part)


def pad_on(cell, tracks, net, x, y):
    """A gate pad stacked up to the metal 2 track that passes over it."""
    stack(cell, x, y, "li", "m2")
    tracks.add(net, x, y)


def drop(cell, x, y0, y1):
    """li from a pad or row at y0 to a corridor line at y1, and its mcon."""
    li_bar(cell, x, y0, y1)
    stack(cell, x, y1, "li", "m1")


def line(cell, y, xs, full=False, width=STRAP):
    """A corridor line of metal 1 over the vias and mcons at xs, or across the cell."""
    x0, x1 = (0, WIDTH) if full else (min(xs) - VIA_PAD, max(xs) + VIA_PAD)
    wire(cell, "m1", x0, y, x1, y, width)


def corridor(bottom, count, gaps=()):
    """Centres of metal 1 lines below strips whose lowest diffusion ends at bottom, gaps between the first lines."""
    ys = [bottom + (REGION - M1_ROW) / 2 - M1_SPACE - STRAP / 2]
    for index in range(1, count):
        ys.append(ys[-1] - STRAP - (gaps[index - 1] if index - 1 < len(gaps) else M1_SPACE))
    return ys


def after_corridor(lines):
    """Top of the strips below a corridor."""
    return lines[-1] - STRAP / 2 - M1_SPACE + (REGION - M1_ROW) / 2


def rail_below(cell, kind, strips):
    y = min(device.bottom for device in strips) - DIFF_SPACE - TAP_HEIGHT / 2
    rail(cell, kind, y, WIDTH)
    stack(cell, VDD_X if kind == "n" else VSS_X, y, "m1", "m2")
    return y


def after_rail(y):
    return y - TAP_HEIGHT / 2 - DIFF_SPACE


def close(cell, layer, space):
    """Fill the gaps below a layer's spacing between neighbouring strips."""
    found = shapes(cell, layer)
    half = nm(space / 2)
    region = db.Region(found).sized(half).sized(-half)
    found.clear()
    found.insert(region)


def join(cell, layer, space):
    """Cover shapes closer than the layer's spacing, also corner to corner, by their bounding box."""
    found = shapes(cell, layer)
    region = db.Region(found).merged()
    limit = nm(space)
    joined = True
    while joined:
        joined = False
        boxes = [polygon.bbox() for polygon in region.each()]
        for position, one in enumerate(boxes):
            for other in boxes[position + 1:]:
                gap_x = max(0, other.left - one.right, one.left - other.right)
                gap_y = max(0, other.bottom - one.top, one.bottom - other.top)
                if gap_x * gap_x + gap_y * gap_y < limit * limit:
                    region.insert(one + other)
                    region.merge()
                    joined = True
                    break
            if joined:
                break
    found.clear()
    found.insert(region)

# ============================================================================
# Amplifier, matched core
# ============================================================================
# The mirror row holds the two mirror strips inside the end dummies, and
# the vamp switch sits with the second stage, beside the amp_en_n inverter.
# Pair and tail each sit between rails with a dummy at both ends. Sources
# and drains go to metal 2 tracks over the strips, which run on into the
# bands below. dl and dlb come down between vdd shields, and every row's
# metal 1 keeps to its own side of the axis.


def mirror_row(cell, tracks):
    vdd_top = edge_rail_y()
    rail(cell, "n", vdd_top, WIDTH)
    stack(cell, VDD_X, vdd_top, "m1", "m2")
    for x in DATA_SHIELD_X:
        via_on(cell, tracks, "vdd", x, vdd_top)

    # dummies and mirror
    upper, halves, lower = units(cell, "p", CORE_X, after_rail(vdd_top), MIRROR_W, MIRROR_L, MIRROR_HALVES, lvt=True)
    to_rail(cell, upper, 0, vdd_top)
    vdd_bottom = lower.bottom - DIFF_SPACE - TAP_HEIGHT / 2
    rail(cell, "n", vdd_bottom, WIDTH)
    stack(cell, VDD_X, vdd_bottom, "m1", "m2")
    for x in DATA_SHIELD_X:
        via_on(cell, tracks, "vdd", x, vdd_bottom)
    to_rail(cell, lower, 1, vdd_bottom)

    # mirror sources, drains and gates, each row's metal on its own side of the axis
    track_x = {"mirror": MIRROR_X, "stage1": STAGE1_X, "vamp": VAMP_X}
    pad = pad_x(halves[0], "left")
    for half, regions in zip(halves, MIRROR_HALVES):
        for index, net in enumerate(regions):
            to_track(cell, tracks, half, index, net, track_x[net], *row_span(net))
        for index in range(len(half.gates)):
            gate_pad(cell, half, index, pad, MIRROR_L)
    li_bar(cell, pad, halves[0].rows[0], halves[-1].gates[-1])
    li_join(cell, halves[0], 0, pad)

    # a stage1 bar that mirrors the gate bar
    pad = pad_x(halves[0], "right")
    li_bar(cell, pad, halves[0].rows[0], halves[-1].gates[-1])
    li_join(cell, halves[-1], 0, pad)

    well_y = vdd_bottom - TAP_HEIGHT / 2 - WELL_ENCLOSE
    box(cell, "nwell", 0, 0, WIDTH, well_y)
    return vdd_bottom, well_y


def row_span(net):
    """Metal 1 reach of a core row: mirror rows left of the axis, stage1 rows right, vamp rows across it."""
    if net == "mirror":
        return None, CORE_X - ROW_REACH
    if net == "stage1":
        return CORE_X + ROW_REACH, None
    return VAMP_X - VAMP_REACH, VAMP_X + VAMP_REACH


def pair_and_tail(cell, tracks, vdd_bottom, well_y):
    # pair
    vss_top = min(well_y - WELL_TAP - TAP_HEIGHT / 2, vdd_bottom - RAIL - M1_SPACE)
    rail(cell, "p", vss_top, WIDTH)
    stack(cell, VSS_X, vss_top, "m1", "m2")
    upper, halves, lower = units(cell, "n", CORE_X, after_rail(vss_top), PAIR_W, PAIR_L, PAIR_HALVES)
    vss_middle = rail_below(cell, "p", [lower])
    to_rail(cell, upper, 0, vss_top)
    to_rail(cell, lower, 1, vss_middle)
    for half, regions, gates in zip(halves, PAIR_HALVES, PAIR_GATES):
        for index, net in enumerate(regions):
            if net == "tail":
                tail_pair(cell, tracks, half, index)
            elif net == "mirror":
                to_track(cell, tracks, half, index, net, MIRROR_X, x1=TAIL_X[0] - VIA_PAD - M1_SPACE / 2)
            else:
                to_track(cell, tracks, half, index, net, STAGE1_X, x0=TAIL_X[1] + VIA_PAD + M1_SPACE / 2)
        for index, net in enumerate(gates):
            side, track = ("left", DL_X) if net == "dl" else ("right", DLB_X)
            y = gate_pad(cell, half, index, pad_x(half, side), PAIR_L)
            stack(cell, pad_x(half, side), y, "li", "m1")
            wire(cell, "m1", pad_x(half, side), y, track, y, M1_ROW)
            stack(cell, track, y, "m1", "m2")
            tracks.add(net, track, 0)
            tracks.add(net, track, y)

    # dlb and the outer shield run on to the end of dl, the inner shields down to the tail
    end = min(halves[-1].gates) - VIA_PAD
    tracks.add("dlb", DLB_X, end)
    tracks.add("vdd", DATA_SHIELD_X[0], end)
    for x in CORE_SHIELD_X:
        tracks.add("vdd", x, vss_middle + VIA_PAD + M1_SPACE + 0.02)

    # tail
    regions = ["vss"] + ["vss", "tail_drain"] * (TAIL_UNITS // 2) + ["vss", "vss"]
    tail = strip(cell, "n", CORE_X, after_rail(vss_middle), TAIL_W, TAIL_L, regions)
    vss_bottom = rail_below(cell, "p", [tail])
    to_rail(cell, tail, 0, vss_middle)
    to_rail(cell, tail, len(regions) - 1, vss_bottom)
    # tail_drain on both shield tracks, vss outside them, so mirror and stage1 see both alike
    for index in range(1, len(regions) - 1):
        if regions[index] == "tail_drain":
            to_track(cell, tracks, tail, index, "tail_drain", CORE_SHIELD_X[0], x1=CORE_SHIELD_X[1] + VIA_PAD)
            via_on(cell, tracks, "tail_drain", CORE_SHIELD_X[1], tail.rows[index])
        else:
            to_track(cell, tracks, tail, index, "vss", TAIL_VSS_X, x1=VSS_X + VIA_PAD)
            stack(cell, VSS_X, tail.rows[index], "m1", "m2")
    for y in (vss_middle, vss_bottom):
        via_on(cell, tracks, "vss", TAIL_VSS_X, y)

    # vss shields between the tail_drain tracks and the vdd shields
    top = max(tail.rows[index] for index, net in enumerate(regions) if net == "tail_drain")
    for x in CORE_SHIELD_X:
        via_on(cell, tracks, "vss", x, vss_middle, part=1)
        tracks.add("vss", x, top + VIA_PAD + M1_SPACE + 0.02, part=1)

    # tail gates, dummies tied to their outer rows on the right
    pad = pad_x(tail, "left")
    for index in range(1, len(tail.gates) - 1):
        gate_pad(cell, tail, index, pad, TAIL_L)
    li_bar(cell, pad, tail.gates[1], tail.gates[-2])
    right = pad_x(tail, "right")
    for index, row in ((0, 0), (len(tail.gates) - 1, len(regions) - 1)):
        gate_pad(cell, tail, index, right, TAIL_L)
        li_bar(cell, right, tail.gates[index], tail.rows[row])
        li_join(cell, tail, row, right)

    # vbias
    vbias_y = vss_bottom - RAIL / 2 - M1_SPACE - STRAP / 2
    line(cell, vbias_y, [], full=True)
    stack(cell, pad, tail.gates[-2], "li", "m1")
    wire(cell, "m1", VBIAS_X, tail.gates[-2], pad, tail.gates[-2], M1_ROW)
    via_on(cell, tracks, "vbias", VBIAS_X, tail.gates[-2])
    via_on(cell, tracks, "vbias", VBIAS_X, vbias_y)
    label(cell, "m1", 0.20, vbias_y, "vbias")
    return vbias_y, vss_bottom, vss_middle


def tail_pair(cell, tracks, device, index):
    """A tail row onto both tail tracks."""
    to_track(cell, tracks, device, index, "tail", TAIL_X[0], x1=TAIL_X[1] + VIA_PAD)
    via_on(cell, tracks, "tail", TAIL_X[1], device.rows[index])

# ============================================================================
# Amplifier, enables and second stage
# ============================================================================
# The enables band holds the NMOS mirror equalizer and the tail enable on
# the axis, and the two enable inverters at
# the edges, amp_en_n on the left and sa_en_n on the right, facing across a
# corridor of amp_en and sa_en. The second stage stacks the vamp switch,
# the PMOS mirror equalizer, the matched pairs and the balance equalizers
# on the axis. Each equalizer gate runs out in
# poly to the sa_en track on the left and the sa_en_n track on the right,
# and each amp_en_n gate out to the amp_en_n track on the left and as far
# on the right, so the twins on either side see both enables alike.
# balance and latch_in join their drains by li bars, as short as the stack
# allows, since at the fast and slow corners each fF on latch_in costs
# about 0.1 ns of the sense pulse.


def enables(cell, tracks, vbias_y, vss_y):
    top = vbias_y - STRAP / 2 - M1_SPACE + (REGION - M1_ROW) / 2

    # NMOS, the mirror equalizer above the tail enable
    equalizer_n = strip(cell, "n", CORE_X, top, EQUALIZER_N_W, EQUALIZER_N_L, ("mirror", "stage1"))
    top = equalizer_n.bottom - DIFF_SPACE
    enable = strip(cell, "n", CORE_X, top, ENABLE_W, ENABLE_L, ("tail_drain", "tail"))
    amp_en_n = strip(cell, "n", AMP_INVERTER_X, top, LOGIC_N_W, LOGIC_L, ("vss", "amp_en_n"))
    sa_en_n = strip(cell, "n", SA_INVERTER_X, top, LOGIC_N_W, LOGIC_L, ("vss", "sa_en_n"))
    to_track(cell, tracks, enable, 0, "tail_drain", CORE_SHIELD_X[0], x1=CORE_SHIELD_X[1] + VIA_PAD)
    via_on(cell, tracks, "tail_drain", CORE_SHIELD_X[1], enable.rows[0])
    tail_pair(cell, tracks, enable, 1)
    to_track(cell, tracks, equalizer_n, 0, "mirror", MIRROR_X)
    to_track(cell, tracks, equalizer_n, 1, "stage1", STAGE1_X)
    enable_gate(cell, tracks, equalizer_n, 0, EQUALIZER_N_L, "sa_en_n")
    # The inverter's vss reaches the rail above in li, under the vbias line, so its gate pad is on the right.
    li_join(cell, amp_en_n, 0, TAIL_VSS_X)
    li_bar(cell, TAIL_VSS_X, amp_en_n.rows[0], vss_y)
    to_track(cell, tracks, amp_en_n, 1, "amp_en_n", AMP_EN_N_X)
    row_metal(cell, sa_en_n, 0, track=VSS_X)
    to_track(cell, tracks, sa_en_n, 1, "sa_en_n", SA_EN_N_X)

    # corridor
    amp_en_y, sa_en_y = corridor(enable.bottom, 2)
    line(cell, amp_en_y, [], full=True, width=ENABLE_LINE)
    line(cell, sa_en_y, [], full=True, width=ENABLE_LINE)
    via_on(cell, tracks, "sa_en", SA_EN_X, sa_en_y)
    label(cell, "m1", 0.20, amp_en_y, "amp_en")
    label(cell, "m1", 0.20, sa_en_y, "sa_en")

    # PMOS
    top = after_corridor([amp_en_y, sa_en_y])
    amp_en_p = strip(cell, "p", AMP_INVERTER_X, top, LOGIC_P_W, LOGIC_L, ("amp_en_n", "vdd"))
    sa_en_p = strip(cell, "p", SA_INVERTER_X, top, LOGIC_P_W, LOGIC_L, ("sa_en_n", "vdd"))
    to_track(cell, tracks, amp_en_p, 0, "amp_en_n", AMP_EN_N_X)
    to_track(cell, tracks, sa_en_p, 0, "sa_en_n", SA_EN_N_X)
    vdd_y = rail_below(cell, "n", [amp_en_p, sa_en_p])
    for device in (amp_en_p, sa_en_p):
        to_rail(cell, device, 1, vdd_y)

    # gates, the tail enable from both sides
    for side in ("left", "right"):
        pad = pad_x(enable, side)
        drop(cell, pad, gate_pad(cell, enable, 0, pad, ENABLE_L), amp_en_y)
    for upper, lower, y in ((amp_en_n, amp_en_p, amp_en_y), (sa_en_n, sa_en_p, sa_en_y)):
        pad = pad_x(lower, "right")
        gate_pad(cell, upper, 0, pad, LOGIC_L)
        gate_pad(cell, lower, 0, pad, LOGIC_L)
        li_bar(cell, pad, upper.gates[0], lower.gates[0])
        stack(cell, pad, y, "li", "m1")

    # the lower shields start below the tail_drain tracks and end with mirror and stage1 in the second stage
    for x in CORE_SHIELD_X:
        tracks.add("vdd", x, enable.rows[0] - VIA_PAD - M1_SPACE - 0.02, part=1)
        via_on(cell, tracks, "vdd", x, vdd_y, part=1)
    return top + WELL_ENCLOSE, vdd_y


def enable_gate(cell, tracks, device, index, length, net):
    """Gate poly out to pads on both enable tracks, stacked onto the track of its own net."""
    for x, track in ((SA_EN_X, "sa_en"), (SA_EN_N_X, "sa_en_n")):
        y = gate_pad(cell, device, index, x, length)
        if track == net:
            pad_on(cell, tracks, net, x, y)


def amp_en_n_gate(cell, tracks, device, index, length):
    """Gate poly out to a pad on the amp_en_n track, and as far on the right."""
    y = gate_pad(cell, device, index, AMP_EN_N_X, length)
    pad_on(cell, tracks, "amp_en_n", AMP_EN_N_X, y)
    box(cell, "poly", device.x1, y - length / 2, WIDTH - AMP_EN_N_X, y + length / 2)


def second_stage(cell, tracks, vdd_y):
    top = after_rail(vdd_y)

    # vamp switch
    switch = strip(cell, "p", CORE_X, top, SWITCH_W, SWITCH_L, ("vdd", "vamp"))
    to_rail(cell, switch, 0, vdd_y)
    to_track(cell, tracks, switch, 1, "vamp", VAMP_X)
    amp_en_n_gate(cell, tracks, switch, 0, SWITCH_L)

    # PMOS mirror equalizer, gate out to both enable tracks
    # Its rows face vamp rows of the switch and the pair, one each.
    equalizer_p = strip(cell, "p", CORE_X, switch.bottom - DIFF_SPACE, EQUALIZER_P_W, EQUALIZER_P_L,
                        ("mirror", "stage1"), lvt=True)
    to_track(cell, tracks, equalizer_p, 0, "mirror", MIRROR_X)
    to_track(cell, tracks, equalizer_p, 1, "stage1", STAGE1_X)
    enable_gate(cell, tracks, equalizer_p, 0, EQUALIZER_P_L, "sa_en")

    # PMOS pair, one vamp row across both
    top = equalizer_p.bottom - DIFF_SPACE
    stage2_b = strip(cell, "p", CORE_X - STAGE2_P_SPLIT, top, STAGE2_P_W, STAGE2_P_L, ("vamp", "balance"), lvt=True)
    stage2_a = strip(cell, "p", CORE_X + STAGE2_P_SPLIT, top, STAGE2_P_W, STAGE2_P_L, ("vamp", "latch_in"), lvt=True)
    to_track(cell, tracks, stage2_b, 0, "vamp", VAMP_X, x0=stage2_b.li[0], x1=stage2_a.li[1])
    row_metal(cell, stage2_a, 0, x0=stage2_b.li[0], x1=stage2_a.li[1])
    for device, side, net, x in ((stage2_b, "left", "mirror", MIRROR_X), (stage2_a, "right", "stage1", STAGE1_X)):
        pad = pad_x(device, side)
        y = gate_pad(cell, device, 0, pad, STAGE2_P_L)
        stack(cell, pad, y, "li", "m1")
        wire(cell, "m1", pad, y, x, y, M1_ROW)
        via_on(cell, tracks, net, x, y)
    shield_end = y - VIA_PAD
    for x in CORE_SHIELD_X:
        tracks.add("vdd", x, shield_end, part=1)

    # equalizers on the axis, each row joined to the drain bar on its side
    balance_p = strip(cell, "p", CORE_X, stage2_b.bottom - DIFF_SPACE, BALANCE_W, BALANCE_P_L, ("balance", "latch_in"),
                      lvt=True)
    p_bottom = balance_p.bottom
    balance_n = strip(cell, "n", CORE_X, p_bottom - WELL_ENCLOSE - WELL_SPACE, BALANCE_W, BALANCE_N_L,
                      ("latch_in", "balance"))
    for device, nets in ((balance_p, ("balance", "latch_in")), (balance_n, ("latch_in", "balance"))):
        for index, net in enumerate(nets):
            li_join(cell, device, index, BALANCE_X if net == "balance" else LATCH_IN_X)
    enable_gate(cell, tracks, balance_p, 0, BALANCE_P_L, "sa_en")
    enable_gate(cell, tracks, balance_n, 0, BALANCE_N_L, "sa_en_n")

    # NMOS pair, gates on balance
    top = balance_n.bottom - DIFF_SPACE
    stage2_nb = strip(cell, "n", CORE_X - STAGE2_N_SPLIT, top, STAGE2_N_W, STAGE2_N_L, ("balance", "vss"))
    stage2_na = strip(cell, "n", CORE_X + STAGE2_N_SPLIT, top, STAGE2_N_W, STAGE2_N_L, ("latch_in", "vss"))
    gate_link(cell, stage2_nb, stage2_na, 0, STAGE2_N_L)
    y = gate_pad(cell, stage2_nb, 0, CORE_X, STAGE2_N_L)
    box(cell, "li", CORE_X - PAD / 2, y, CORE_X + PAD / 2, stage2_nb.rows[0] + LI_ROW / 2)
    li_join(cell, stage2_nb, 0, CORE_X)

    # drains across the corridor
    for x, upper, lower in ((BALANCE_X, stage2_b, stage2_nb), (LATCH_IN_X, stage2_a, stage2_na)):
        li_bar(cell, x, upper.rows[1], lower.rows[0])

    vss_y = rail_below(cell, "p", [stage2_nb, stage2_na])
    to_rail(cell, stage2_nb, 1, vss_y)
    to_rail(cell, stage2_na, 1, vss_y)

    # latch_in leaves for the latch on metal 2, balance beside it as far, both between vss shields
    # that take over from the vdd shields where mirror and stage1 end
    for net, x, device in (("latch_in", LATCH_IN_X, stage2_na), ("balance", BALANCE_X, stage2_nb)):
        stack(cell, x, device.rows[0], "li", "m2")
        tracks.add(net, x, device.rows[0])
    for x in CORE_SHIELD_X:
        via_on(cell, tracks, "vss", x, vss_y, part=2)
        tracks.add("vss", x, shield_end - M1_SPACE - 0.02, part=2)

    # one implant over each group, whose strips stand too close for their own
    for layer, devices in (("psdm", (switch, equalizer_p, stage2_b, stage2_a, balance_p)),
                           ("nsdm", (balance_n, stage2_nb, stage2_na))):
        box(cell, layer, min(d.x0 for d in devices) - IMPLANT, min(d.bottom for d in devices) - IMPLANT,
            max(d.x1 for d in devices) + IMPLANT, max(d.top for d in devices) + IMPLANT)
    return p_bottom - WELL_ENCLOSE, vss_y


# ============================================================================
# Amplifier, latch and output driver
# ============================================================================
# The latch input stage and the keeper share hold in the third pair, and
# the reset gate drives the output inverter in the fourth. Each stage has
# its NMOS and PMOS strips facing across the corridor at one x. Where both
# gates of a stack face the corridor from one side, their pads stand apart
# in x, so that their li bars pass each other. The balance track runs down
# beside latch_in across the latch's lines, so that the two see the same
# lines and carry about the same wiring.


def latch(cell, tracks, vss_y):
    top = after_rail(vss_y)

    # NMOS
    latch_n = strip(cell, "n", LATCH_X, top, LOGIC_N_W, LOGIC_L, ("vss", "pass_n", "hold"))
    keeper_n = strip(cell, "n", KEEPER_X, top, KEEPER_W, LOGIC_L, ("vss", "keep_n", "hold"))
    to_rail(cell, latch_n, 0, vss_y)
    to_rail(cell, keeper_n, 0, vss_y)

    # corridor
    hold_y, sa_en_y, sa_en_n_y = corridor(min(latch_n.bottom, keeper_n.bottom), 3, (WIDE_SPACE,))

    # PMOS
    top = after_corridor([sa_en_n_y])
    latch_p = strip(cell, "p", LATCH_P_X, top, LATCH_P_W, LATCH_P_L, ("hold", "pass_p", "vdd"), lvt=True)
    keeper_p = strip(cell, "p", KEEPER_X, top, KEEPER_W, LOGIC_L, ("hold", "keep_p", "vdd"))
    vdd_y = rail_below(cell, "n", [latch_p, keeper_p])
    to_rail(cell, latch_p, 2, vdd_y)
    to_rail(cell, keeper_p, 2, vdd_y)

    # hold
    for x, upper, lower in ((LATCH_X, latch_n, latch_p), (KEEPER_X, keeper_n, keeper_p)):
        li_bar(cell, x, upper.rows[2], lower.rows[0])
        stack(cell, x, hold_y, "li", "m1")

    # latch input gates, latch_in on the left at its track
    left, right = LATCH_IN_X, pad_x(latch_p, "right")
    gate_pad(cell, latch_n, 0, left, LOGIC_L)
    gate_pad(cell, latch_p, 1, left, LATCH_P_L)
    li_bar(cell, left, latch_n.gates[0], latch_p.gates[1])
    pad_on(cell, tracks, "latch_in", left, latch_n.gates[0])
    for x in CORE_SHIELD_X:
        tracks.add("vss", x, latch_n.gates[0] - VIA_PAD, part=2)
    tracks.add("balance", BALANCE_X, keeper_p.gates[1] + VIA_PAD + 2 * M1_SPACE)
    drop(cell, right, gate_pad(cell, latch_n, 1, right, LOGIC_L), sa_en_y)
    drop(cell, right, gate_pad(cell, latch_p, 0, right, LATCH_P_L), sa_en_n_y)

    # keeper gates, hold_n on the right towards the reset gate
    hold_n_x = pad_x(keeper_p, "right")
    left_n = pad_x(keeper_n, "left")
    left_p = left_n - KEEPER_SPLIT
    gate_pad(cell, keeper_n, 0, hold_n_x, LOGIC_L)
    gate_pad(cell, keeper_p, 1, hold_n_x, LOGIC_L)
    li_bar(cell, hold_n_x, keeper_n.gates[0], keeper_p.gates[1])
    pad_on(cell, tracks, "hold_n", hold_n_x, keeper_p.gates[1])
    drop(cell, left_n, gate_pad(cell, keeper_n, 1, left_n, LOGIC_L), sa_en_n_y)
    drop(cell, left_p, gate_pad(cell, keeper_p, 0, left_p, LOGIC_L), sa_en_y)

    # lines
    line(cell, hold_y, [LATCH_X, KEEPER_X, HOLD_X])
    via_on(cell, tracks, "hold", HOLD_X, hold_y)
    line(cell, sa_en_y, [SA_EN_X, right, left_p])
    via_on(cell, tracks, "sa_en", SA_EN_X, sa_en_y)
    line(cell, sa_en_n_y, [right, left_n, SA_EN_N_X])
    via_on(cell, tracks, "sa_en_n", SA_EN_N_X, sa_en_n_y)
    return top + WELL_ENCLOSE, vdd_y


def output(cell, tracks, vdd_y):
    top = after_rail(vdd_y)

    # PMOS
    reset_p = strip(cell, "p", RESET_X, top, RESET_W, LOGIC_L, ("vdd", "hold_n", "vdd"))
    driver_p = strip(cell, "p", DRIVER_X, top, DRIVER_P_W / DRIVER_FINGERS, LOGIC_L, ("q", "vdd", "q"))
    to_rail(cell, reset_p, 0, vdd_y)
    hold_n_x = pad_x_of(KEEPER_X, KEEPER_W, "right")  # the track under the keeper's hold_n pads
    to_track(cell, tracks, reset_p, 1, "hold_n", hold_n_x)
    to_track(cell, tracks, reset_p, 2, "vdd", RESET_VDD_X)
    via_on(cell, tracks, "vdd", RESET_VDD_X, vdd_y)
    to_track(cell, tracks, driver_p, 0, "q", Q_X)
    row_metal(cell, driver_p, 1, track=VDD_X)
    to_track(cell, tracks, driver_p, 2, "q", Q_X)
    p_bottom = min(reset_p.bottom, driver_p.bottom)

    # corridor
    rst_n_y, hold_n_y = corridor(p_bottom, 2, (WIDE_SPACE,))

    # NMOS
    top = after_corridor([hold_n_y])
    reset_n = strip(cell, "n", RESET_X, top, RESET_W, LOGIC_L, ("hold_n", "reset_mid", "vss"))
    driver_n = strip(cell, "n", DRIVER_X, top, DRIVER_N_W, LOGIC_L, ("q", "vss"))
    to_track(cell, tracks, reset_n, 0, "hold_n", hold_n_x)
    to_track(cell, tracks, driver_n, 0, "q", Q_X)
    vss_y = rail_below(cell, "p", [reset_n, driver_n])
    to_rail(cell, reset_n, 2, vss_y)
    to_rail(cell, driver_n, 1, vss_y)

    # reset gate, hold on the right and rst_n on the left, clear of the hold_n rows
    left, right = pad_x(reset_p, "left"), pad_x(reset_p, "right")
    for index, x in ((0, right), (1, left)):
        gate_pad(cell, reset_p, index, x, LOGIC_L)
        gate_pad(cell, reset_n, index, x, LOGIC_L)
        li_bar(cell, x, reset_p.gates[index], reset_n.gates[index])
    stack(cell, right, reset_p.gates[0], "li", "m1")
    wire(cell, "m1", right, reset_p.gates[0], HOLD_X, reset_p.gates[0], M1_ROW)
    via_on(cell, tracks, "hold", HOLD_X, reset_p.gates[0])
    stack(cell, left, rst_n_y, "li", "m1")

    # driver gates
    pad = pad_x(driver_p, "left")
    gate_pads(cell, driver_p, range(DRIVER_FINGERS), pad, LOGIC_L)
    gate_pad(cell, driver_n, 0, pad, LOGIC_L)
    drop(cell, pad, driver_p.gates[0], hold_n_y)
    li_bar(cell, pad, driver_p.gates[0], driver_n.gates[0])

    # lines
    line(cell, rst_n_y, [], full=True)
    label(cell, "m1", 0.20, rst_n_y, "rst_n")
    line(cell, hold_n_y, [hold_n_x, pad])
    via_on(cell, tracks, "hold_n", hold_n_x, hold_n_y)
    return p_bottom - WELL_ENCLOSE, vss_y


def amplifier():
    cell = LAYOUT.create_cell("fessa_sa")
    tracks = Tracks()
    vdd_bottom, well_y = mirror_row(cell, tracks)
    vbias_y, vss_y, wdata_y = pair_and_tail(cell, tracks, vdd_bottom, well_y)
    well_top, vdd_y = enables(cell, tracks, vbias_y, vss_y)
    well_bottom, vss_y = second_stage(cell, tracks, vdd_y)
    box(cell, "nwell", 0, well_top, WIDTH, well_bottom)
    well_top, vdd_y = latch(cell, tracks, vss_y)
    well_bottom, vss_y = output(cell, tracks, vdd_y)
    box(cell, "nwell", 0, well_top, WIDTH, well_bottom)

    # edge, supplies and q
    bottom = vss_y - TAP_HEIGHT / 2 - IMPLANT - IMPLANT_EDGE
    tracks.add("q", Q_X, bottom)
    tracks.align(("mirror", MIRROR_X), ("stage1", STAGE1_X))
    tracks.draw(cell)
    wire(cell, "m2", VDD_X, 0, VDD_X, bottom, TRACK)
    wire(cell, "m2", VSS_X, 0, VSS_X, bottom, TRACK)
    join(cell, "npc", NPC_SPACE)
    for layer, space in (("nsdm", IMPLANT_SPACE), ("psdm", IMPLANT_SPACE), ("lvtn", LVT_SPACE)):
        close(cell, layer, space)
    boundary(cell, WIDTH, bottom)

    label(cell, "m2", DL_X, -0.10, "dl")
    label(cell, "m2", DLB_X, -0.10, "dlb")
    label(cell, "m1", 0.20, edge_rail_y(), "vdd")
    label(cell, "m1", 0.20, vss_y, "vss")
    label(cell, "m2", Q_X, bottom + 0.10, "q")
    ys = tracks.points[("latch_in", snap(LATCH_IN_X), 0)]
    height = finish(cell, bottom)
    return cell, height, (LATCH_IN_X, (min(ys) + max(ys)) / 2 + height), wdata_y + height

# ============================================================================
# Slice
# ============================================================================


def main(path):
    (charge, charge_height), (mux, mux_height), (write, write_height) = precharge(), colmux(), writedrv()
    sense, sense_height, (latch_x, latch_y), wdata_y = amplifier()
    slice_cell = LAYOUT.create_cell("fessa_slice")
    sense_y = 0
    write_y = sense_y + sense_height
    mux_y = write_y + write_height
    charge_y = mux_y + mux_height
    height = charge_y + charge_height
    for cell, x, y in ((sense, 0, sense_y), (write, 0, write_y), (mux, 0, mux_y), (charge, 0, charge_y), (charge, COLUMN, charge_y)):
        slice_cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(nm(x), nm(y))))
    # wdata rises over the vss track at the right edge, clear of the second stage and the latch,
    # and over the axis past the first stage, where it crosses mirror and stage1 alike
    edge_x = VSS_X
    wire(slice_cell, "m3", WDATA_X, 0, WDATA_X, WDATA_JOG_Y, M3_TRACK)
    wire(slice_cell, "m3", WDATA_X - M3_TRACK / 2, WDATA_JOG_Y, edge_x + M3_TRACK / 2, WDATA_JOG_Y, M3_TRACK)
    wire(slice_cell, "m3", edge_x, WDATA_JOG_Y, edge_x, wdata_y, M3_TRACK)
    wire(slice_cell, "m3", MIRROR_X - WDATA_CROSS, wdata_y, edge_x + M3_TRACK / 2, wdata_y, M3_TRACK)
    wire(slice_cell, "m3", CORE_X, wdata_y, CORE_X, write_y + 0.01, M3_TRACK)
    box(slice_cell, "boundary", 0, 0, WIDTH, height)

    # ports at the edges, and probes
    for text, x in (("bl0", BL_X), ("blb0", BLB_X), ("bl1", COLUMN + BL_X), ("blb1", COLUMN + BLB_X)):
        label(slice_cell, "m2", x, height - 0.10, text)
    label(slice_cell, "m3", WDATA_X, 0.10, "wdata")
    label(slice_cell, "m2", DL_X, write_y + 0.10, "dl")
    label(slice_cell, "m2", DLB_X, write_y + 0.10, "dlb")
    label(slice_cell, "m2", Q_X, 0.10, "q")
    label(slice_cell, "m2", latch_x, sense_y + latch_y, LATCH_PROBE)

    # ports on the rails and enables, each where its first block labels it
    done = set()
    for cell, y in ((charge, charge_y), (mux, mux_y), (write, write_y), (sense, sense_y)):
        for shape in cell.shapes(LAYOUT.layer(*LABELS["m1"])).each():
            text = shape.text
            if text.string not in done:
                done.add(text.string)
                label(slice_cell, "m1", text.x / 1000, y + text.y / 1000, text.string)

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    LAYOUT.write(str(path))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/fessa_slice.gds")

# ============================================================================
# devices.py: kit device geometry for the stage core
# ============================================================================

import math
import os
from collections import namedtuple

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

LAYERS = {
    "nwell":    (64, 20),
    "diff":     (65, 20),
    "tap":      (65, 44),
    "poly":     (66, 20),
    "polyres":  (66, 13),
    "licon":    (66, 44),
    "li1":      (67, 20),
    "mcon":     (67, 44),
    "met1":     (68, 20),
    "via":      (68, 44),
    "met2":     (69, 20),
    "via2":     (69, 44),
    "met3":     (70, 20),
    "via3":     (70, 44),
    "met4":     (71, 20),
    "capm":     (89, 44),
    "rpm":      (86, 20),
    "nsdm":     (93, 44),
    "psdm":     (94, 20),
    "npc":      (95, 20),
    "lvtn":     (125, 44),
    "boundary": (235, 4),
    "subcut":   (81, 53),
}

LABELS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PINS   = {"li1": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

METALS = ["li1", "met1", "met2", "met3", "met4"]
CUTS   = {"li1": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}

GRID = 5

NWELL_WIDTH = 0.84

Mos = namedtuple("Mos", "gate source drain diff bbox")
Terminals = namedtuple("Terminals", "left right gate source drain column")
Tap = namedtuple("Tap", "metal diff bbox")
Mim = namedtuple("Mim", "top bottom capm bbox")
Res = namedtuple("Res", "a b poly bbox")


# ----------------------------------------------------------------------------
# Basic shapes
# ----------------------------------------------------------------------------

def dbu(value):
    """Microns to database units on the 5 nm grid."""
    return int(round(value * 1000.0 / GRID)) * GRID


def um(value):
    return value / 1000.0


def layer(cell, name):
    number, datatype = LAYERS.get(name) or LABELS.get(name)
    return cell.layout().layer(number, datatype)


def box(x1, y1, x2, y2):
    """A box from micron corners, in any order."""
    return db.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2)))


def rect(cell, name, x1, y1, x2, y2):
    """Draws a rectangle in microns and returns it as a klayout box."""
    shape = box(x1, y1, x2, y2)
    cell.shapes(layer(cell, name)).insert(shape)
    return shape


def add_box(cell, name, shape):
    """Draws a klayout box (database units) as it is."""
    cell.shapes(layer(cell, name)).insert(shape)
    return shape


def grow(shape, dx, dy=None):
    dy = dx if dy is None else dy
    return db.Box(shape.left - dbu(dx), shape.bottom - dbu(dy), shape.right + dbu(dx), shape.top + dbu(dy))


def widen(shape, least):
    """Grows a box about its centre to at least least microns each way."""
    dx = max(0, dbu(least) - shape.width())
    dy = max(0, dbu(least) - shape.height())
    dx, dy = (dx + 2 * GRID - 1) // (2 * GRID) * GRID, (dy + 2 * GRID - 1) // (2 * GRID) * GRID
    return db.Box(shape.left - dx, shape.bottom - dy, shape.right + dx, shape.top + dy)


def label(cell, metal, text, x, y, pin=None):
    """Port text on the metal's label datatype, with an optional pin box in microns."""
    number, datatype = LABELS[metal]
    index = cell.layout().layer(number, datatype)
    cell.shapes(index).insert(db.Text(text, db.Trans(db.Point(dbu(x), dbu(y)))))
    if pin is not None:
        number, datatype = PINS[metal]
        cell.shapes(cell.layout().layer(number, datatype)).insert(box(*pin))


def label_box(cell, metal, text, shape):
    """Port text at the centre of a klayout box."""
    center = shape.center()
    label(cell, metal, text, um(center.x), um(center.y))


# ----------------------------------------------------------------------------
# Contacts and via stacks
# ----------------------------------------------------------------------------

CUT_SIZE  = {"licon": 0.17, "mcon": 0.17, "via": 0.15, "via2": 0.20, "via3": 0.20}
CUT_PITCH = {"licon": 0.34, "mcon": 0.36, "via": 0.32, "via2": 0.40, "via3": 0.40}

# Pad margins around a cut array, and the least pad side for minimum area.
# met1 and met2 take the larger of the via enclosures on every side, so no
# side rule needs a direction.
MARGIN   = {("li1", "mcon"): 0.08, ("met1", "mcon"): 0.06, ("met1", "via"): 0.085,
            ("met2", "via"): 0.085, ("met2", "via2"): 0.085, ("met3", "via2"): 0.09,
            ("met3", "via3"): 0.09, ("met4", "via3"): 0.065}
MIN_SIDE = {"li1": 0.33, "met1": 0.32, "met2": 0.37, "met3": 0.50, "met4": 0.50}


def cut_array(cell, cut, x, y, nx=1, ny=1):
    """Centred nx by ny array of one cut layer; returns the array's bounding box."""
    size, pitch = CUT_SIZE[cut], CUT_PITCH[cut]
    width = size + (nx - 1) * pitch
    height = size + (ny - 1) * pitch
    x0 = snap_down(x - width / 2.0)
    y0 = snap_down(y - height / 2.0)
    for i in range(nx):
        for j in range(ny):
            rect(cell, cut, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)
    return box(x0, y0, x0 + width, y0 + height)


def snap_down(value):
    return math.floor(value * 1000.0 / GRID + 1e-6) * GRID / 1000.0


def via_stack(cell, x, y, bottom, top, nx=1, ny=1):
    """Cuts and pads from metal bottom to metal top, centred at (x, y).

    nx and ny count the cuts of each level. Returns a dict of the pad drawn
    on each metal, as klayout boxes.
    """
    first, last = METALS.index(bottom), METALS.index(top)
    arrays = {}
    for level in range(first, last):
        cut = CUTS[METALS[level]]
        arrays[cut] = cut_array(cell, cut, x, y, nx, ny)
    pads = {}
    for level in range(first, last + 1):
        metal = METALS[level]
        pad = None
        for cut, extent in arrays.items():
            margin = MARGIN.get((metal, cut))
            if margin is None:
                continue
            grown = grow(extent, margin)
            pad = grown if pad is None else pad + grown
        half = dbu(MIN_SIDE[metal] / 2.0)
        center = pad.center()
        pad = pad + db.Box(center.x - half, center.y - half, center.x + half, center.y + half)
        pads[metal] = add_box(cell, metal, pad)
    return pads


# A lane via has pads no wider than a met2 lane, so lanes can sit at the met2
# pitch of 0.46 with their vias in line.
LANE = 0.32


def lane_via(cell, x, y, lower=True):
    """via at (x, y) with 0.32 square met2 and, when lower is true, met1 pads."""
    rect(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    if lower:
        rect(cell, "met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    return rect(cell, "met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def lane_via2(cell, x, y):
    """via2 at (x, y) between a met2 lane and a 0.4 met3 track; returns the met3 pad."""
    rect(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, "met2", x - 0.16, y - 0.185, x + 0.16, y + 0.185)
    return rect(cell, "met3", x - 0.165, y - 0.2, x + 0.165, y + 0.2)


# ----------------------------------------------------------------------------
# MOSFET
# ----------------------------------------------------------------------------

MODELS = {
    "nfet_01v8":     ("n", False),
    "nfet_01v8_lvt": ("n", True),
    "pfet_01v8":     ("p", False),
    "pfet_01v8_lvt": ("p", True),
}

CONTACT_GAP = 0.06    # licon to gate
DIFF_END    = 0.06    # diff past the outer licon
ENDCAP      = 0.13    # poly past diff
GATE_ROW    = 0.27    # diff top to gate licon row
STRAP       = 0.29    # source and drain strap width
SOURCE_GAP  = 0.30    # diff bottom to source strap


def mosfet(cell, x, y, model, w, l, nf=1, well=True):
    """A multi-finger MOSFET with its lower diffusion corner at (x, y).

    w is the total width, split evenly over nf fingers. Gates run vertically
    and join in a poly row above the diffusion, contacted on li1, with met1
    pads at both ends. Sources (even columns, both ends) are strapped on met1
    below the device, drains (odd columns) on met1 above the gate row.
    Returns Mos(gate=[left pad, right pad], source, drain, diff, bbox) in
    klayout boxes; the body is left to a tap, and a PMOS gets its n-well
    (diffusion grown 0.18) when well is true.
    """
    kind, low_vt = MODELS[model.replace("sky130_fd_pr__", "")]
    finger = snap_down(w / nf)
    pitch = l + 2 * CONTACT_GAP + CUT_SIZE["licon"]
    length = pitch * nf + 2 * DIFF_END + CUT_SIZE["licon"]
    diff = rect(cell, "diff", x, y, x + length, y + finger)

    # source and drain columns
    count = max(1, int((finger - 2 * DIFF_END - 0.17) / 0.34 + 1e-6) + 1)
    span = 0.17 + (count - 1) * 0.34
    y_licon = y + snap_down((finger - span) / 2.0)
    li_bottom, li_top = y_licon - 0.08, y_licon + span + 0.08
    mcons = max(1, int((li_top - li_bottom - 0.17) / 0.36 + 1e-6) + 1)
    mcon_span = 0.17 + (mcons - 1) * 0.36
    y_mcon = li_bottom + snap_down((li_top - li_bottom - mcon_span) / 2.0)
    m1_bottom, m1_top = y_mcon - 0.06, y_mcon + mcon_span + 0.06

    gate_licon = y + finger + GATE_ROW
    drain_bottom = gate_licon + 0.17 + 0.20
    source_top = y - SOURCE_GAP

    columns = []
    for i in range(nf + 1):
        left = x + DIFF_END + i * pitch
        center = left + 0.085
        for j in range(count):
            rect(cell, "licon", left, y_licon + j * 0.34, left + 0.17, y_licon + j * 0.34 + 0.17)
        rect(cell, "li1", left, li_bottom, left + 0.17, li_top)
        for j in range(mcons):
            rect(cell, "mcon", left, y_mcon + j * 0.36, left + 0.17, y_mcon + j * 0.36 + 0.17)
        if i % 2 == 0:
            rect(cell, "met1", center - 0.115, source_top - STRAP, center + 0.115, m1_top)
        else:
            rect(cell, "met1", center - 0.115, m1_bottom, center + 0.115, drain_bottom + STRAP)
        columns.append(center)

    # straps
    sources = columns[0::2]
    drains = columns[1::2]
    source = rect(cell, "met1", sources[0] - 0.115, source_top - STRAP, sources[-1] + 0.115, source_top)
    drain = rect(cell, "met1", drains[0] - 0.115, drain_bottom, drains[-1] + 0.115, drain_bottom + STRAP)

    # gates and their contact row
    gates = []
    for i in range(nf):
        left = x + DIFF_END + 0.17 + CONTACT_GAP + i * pitch
        rect(cell, "poly", left, y - ENDCAP, left + l, gate_licon)
        center = left + l / 2.0
        rect(cell, "licon", center - 0.085, gate_licon, center + 0.085, gate_licon + 0.17)
        gates.append((left, center))
    poly_left = min(gates[0][0], gates[0][1] - 0.165)
    poly_right = max(gates[-1][0] + l, gates[-1][1] + 0.165)
    rect(cell, "poly", poly_left, gate_licon - 0.08, poly_right, gate_licon + 0.25)
    rect(cell, "npc", poly_left - 0.02, gate_licon - 0.10, poly_right + 0.02, gate_licon + 0.27)

    pad_left = x - 0.62
    pad_right = x + length + 0.62
    rect(cell, "li1", pad_left, gate_licon, pad_right, gate_licon + 0.17)
    pads = []
    for edge in (pad_left, pad_right - 0.35):
        rect(cell, "mcon", edge + 0.09, gate_licon, edge + 0.26, gate_licon + 0.17)
        pads.append(rect(cell, "met1", edge, gate_licon - 0.06, edge + 0.35, gate_licon + 0.23))

    # implants and wells
    rect(cell, "nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, x + length + 0.125, y + finger + 0.125)
    if low_vt:
        rect(cell, "lvtn", gates[0][0] - 0.18, y - 0.18, gates[-1][0] + l + 0.18, y + finger + 0.18)
    if kind == "p" and well:
        add_box(cell, "nwell", widen(grow(diff, 0.18), NWELL_WIDTH))

    bbox = box(pad_left, source_top - STRAP, pad_right, drain_bottom + STRAP)
    return Mos(pads, source, drain, diff, bbox)


def terminals(mos):
    """Terminal centres of a mosfet() in microns.

    left and right are the gate pads, gate the y of the gate row, source and
    drain the y of the straps, column the x of the first drain column.
    """
    pads = [pad.center() for pad in mos.gate]
    return Terminals(um(pads[0].x), um(pads[1].x), um(pads[0].y),
                     um(mos.source.center().y), um(mos.drain.center().y), um(mos.drain.left) + 0.115)


# ----------------------------------------------------------------------------
# Taps
# ----------------------------------------------------------------------------

def tap(cell, x, y, kind, length, vertical=False):
    """A substrate (kind "p") or n-well (kind "n") tap strip from (x, y).

    The strip is 0.41 across and length long, contacted on li1 and met1
    along its length. An n tap brings its own n-well (tap grown 0.18).
    Returns Tap(metal, diff, bbox) as klayout boxes.
    """
    across = 0.41
    count = max(1, int((length - 0.24 - 0.17) / 0.34 + 1e-6) + 1)
    span = 0.17 + (count - 1) * 0.34
    start = snap_down((length - span) / 2.0)
    mcons = max(1, int((span + 0.16 - 0.17) / 0.36 + 1e-6) + 1)
    mcon_span = 0.17 + (mcons - 1) * 0.36
    mcon_start = snap_down((length - mcon_span) / 2.0)

    def place(name, a1, b1, a2, b2):
        if vertical:
            return rect(cell, name, x + b1, y + a1, x + b2, y + a2)
        return rect(cell, name, x + a1, y + b1, x + a2, y + b2)

    diff = place("tap", 0, 0, length, across)
    for i in range(count):
        place("licon", start + i * 0.34, 0.12, start + i * 0.34 + 0.17, 0.29)
    place("li1", start - 0.08, 0.12, start + span + 0.08, 0.29)
    for i in range(mcons):
        place("mcon", mcon_start + i * 0.36, 0.12, mcon_start + i * 0.36 + 0.17, 0.29)
    metal = place("met1", mcon_start - 0.06, 0.06, mcon_start + mcon_span + 0.06, 0.35)
    place("psdm" if kind == "p" else "nsdm", -0.125, -0.125, length + 0.125, across + 0.125)
    bbox = grow(diff, 0.125)
    if kind == "n":
        bbox = add_box(cell, "nwell", widen(grow(diff, 0.18), NWELL_WIDTH))
    return Tap(metal, diff, bbox)


def tap_rail(cell, x, y, kind, length):
    """A horizontal tap() whose met1 runs its whole length, as a rail that devices tie down to."""
    strip = tap(cell, x, y, kind, length)
    metal = rect(cell, "met1", x, y + 0.06, x + length, y + 0.35)
    return Tap(metal, strip.diff, strip.bbox)


# ----------------------------------------------------------------------------
# MIM capacitor
# ----------------------------------------------------------------------------

MIM_RIM   = 0.2
MIM_STRAP = 1.7


def mim_unit(cell, x, y, w=8.5, l=8.5, rim=MIM_RIM, strap=MIM_STRAP, stub=None):
    """A cap_mim_m3_1 with its capm lower-left corner at (x, y).

    The top plate is capm with a via3 column under a vertical met4 strap of
    fixed width through the centre, running stub past both capm edges (by
    default to the edge of the met3 rim), so every unit gets the same met4.
    The met3 bottom plate is capm grown by rim. Returns Mim(top=met4 strap,
    bottom=met3 plate, capm, bbox) as klayout boxes.
    """
    stub = rim if stub is None else stub
    capm = rect(cell, "capm", x, y, x + w, y + l)
    plate = rect(cell, "met3", x - rim, y - rim, x + w + rim, y + l + rim)
    center = x + w / 2.0
    top = rect(cell, "met4", center - strap / 2.0, y - stub, center + strap / 2.0, y + l + stub)

    columns = max(1, int((strap - 2 * 0.065 - 0.2) / 0.4 + 1e-6) + 1)
    rows = max(1, int((l - 2 * 0.14 - 0.2) / 0.4 + 1e-6) + 1)
    cut_array(cell, "via3", center, y + l / 2.0, columns, rows)
    return Mim(top, plate, capm, plate)


# ----------------------------------------------------------------------------
# High-resistance poly resistor
# ----------------------------------------------------------------------------

RES_WIDTH   = 0.69
RES_HEAD    = 2.08    # poly past the 66/13 marker at each end
RES_CONTACT = 2.0


def res_high_po(cell, x, y, l):
    """res_high_po of width 0.69 and length l, poly lower-left at (x, y), vertical.

    Each head carries one 0.19 by 2.0 contact, li1 and met1. Returns
    Res(a=lower met1, b=upper met1, poly, bbox); the third terminal is the
    substrate.
    """
    w = RES_WIDTH
    total = l + 2 * RES_HEAD
    center = x + w / 2.0
    poly = rect(cell, "poly", x, y, x + w, y + total)
    rect(cell, "polyres", x, y + RES_HEAD, x + w, y + RES_HEAD + l)
    rect(cell, "psdm", x - 0.11, y - 0.11, x + w + 0.11, y + total + 0.11)
    rect(cell, "npc", x - 0.095, y - 0.095, x + w + 0.095, y + total + 0.095)
    bbox = rect(cell, "rpm", center - 0.635, y - 0.2, center + 0.635, y + total + 0.2)

    ends = []
    for low, high in ((y + RES_HEAD - RES_CONTACT, y + RES_HEAD),
                      (y + RES_HEAD + l, y + RES_HEAD + l + RES_CONTACT)):
        rect(cell, "licon", center - 0.095, low, center + 0.095, high)
        li_low, li_high = (y, high + 0.08) if low < y + RES_HEAD else (low - 0.08, y + total)
        rect(cell, "li1", x, li_low, x + w, li_high)
        rows = int((li_high - li_low - 0.18 - 0.17) / 0.36 + 1e-6) + 1
        start = li_low + snap_down((li_high - li_low - 0.17 - (rows - 1) * 0.36) / 2.0)
        for i in range(rows):
            for left in (center - 0.265, center + 0.095):
                rect(cell, "mcon", left, start + i * 0.36, left + 0.17, start + i * 0.36 + 0.17)
        ends.append(rect(cell, "met1", center - 0.295, start - 0.06,
                         center + 0.295, start + (rows - 1) * 0.36 + 0.17 + 0.06))
    return Res(ends[0], ends[1], poly, bbox)


# ----------------------------------------------------------------------------
# Stand-alone GDS
# ----------------------------------------------------------------------------

def write_alone(name, draw):
    """Draws one cell into build/layout/NAME.gds and lists its ports (metal, x, y)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    ports = draw(top)
    box = top.dbbox()
    os.makedirs("build/layout", exist_ok=True)
    layout.write(f"build/layout/{name}.gds")
    print(f"{name} {box.width():.2f} x {box.height():.2f} um, origin {box.left:.2f} {box.bottom:.2f}")
    for port in sorted(ports):
        metal, x, y = ports[port]
        print(f"  {port:6s} {metal} {x:8.3f} {y:8.3f}")


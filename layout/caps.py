# ============================================================================
# caps.py: sampling and feedback MIM array of the stage
# ============================================================================

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as dv

# ----------------------------------------------------------------------------
# Array plan
# ----------------------------------------------------------------------------

# Ten columns by four rows of 8.5 um units, the outer ring dummies. Each side
# holds two Cs columns around two Cf columns, so Cs and Cf of a side share
# their centroid, and the N side is the mirror image of the P side about the
# vertical axis.
UNIT    = 8.5
GAP_X   = 1.8
GAP_Y   = 3.6
RIM     = 0.2
TAB     = 0.45
PITCH_X = UNIT + GAP_X
PITCH_Y = UNIT + GAP_Y
COLUMNS = 10
ROWS    = 4
WIDTH   = COLUMNS * UNIT + (COLUMNS - 1) * GAP_X
AXIS    = WIDTH / 2.0

BUS     = 0.8     # summing-node bus
BAR     = 0.6     # top-plate bar beside a plate
BAR_GAP = 0.6
EXIT    = 0.6     # FT exit through the dummy row
SUM     = 0.4     # SUM exits, side by side on the axis
SUM_GAP = 0.6
LINE    = 0.77    # met2 bottom-plate line
VIA2_X  = (1.2, 7.3)

PORT_Y  = -5.0
PORT_LENGTH = dv.dbu(0.4)
TAP_Y   = -4.0
BAR_Y   = -2.0

# P-side core columns (1 to 4) and the bottom plate of each Cs unit by row
TOP_NETS = {1: "SUM", 2: "FT", 3: "FT", 4: "SUM"}
CS_PLATES = {(1, 2): "BA", (4, 2): "BB", (4, 1): "BC", (1, 1): "BD"}


# ----------------------------------------------------------------------------
# Geometry helpers
# ----------------------------------------------------------------------------

class Frame:
    """Array coordinates, optionally mirrored onto the N side."""

    def __init__(self, cell, x0, y0, mirrored=False):
        self.cell, self.x0, self.y0, self.mirrored = cell, x0, y0, mirrored

    def x(self, value):
        return self.x0 + (WIDTH - value if self.mirrored else value)

    def rect(self, name, x1, y1, x2, y2):
        return dv.rect(self.cell, name, self.x(x1), self.y0 + y1, self.x(x2), self.y0 + y2)


def unit_origin(k, j):
    return k * PITCH_X, j * PITCH_Y


def is_dummy(k, j):
    return k in (0, COLUMNS - 1) or j in (0, ROWS - 1)


# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------

def draw_unit(cell, x0, y0, k, j):
    """One unit with the lower met3 tab for its ties and the fixed met4 strap."""
    x, y = unit_origin(k, j)
    x, y = x0 + x, y0 + y
    center = x + UNIT / 2.0
    unit = dv.mim_unit(cell, x, y, UNIT, UNIT, rim=RIM, strap=dv.MIM_STRAP, stub=RIM)
    dv.rect(cell, "met3", x - RIM, y - TAB, x + UNIT + RIM, y - RIM)
    dv.rect(cell, "met4", center - dv.MIM_STRAP / 2.0, y - TAB, center + dv.MIM_STRAP / 2.0, y - RIM)

    # A dummy ties its top plate to its own met3 through via3 in the tab, 0.14
    # clear of capm, so LVS drops it as shorted.
    if is_dummy(k, j):
        dv.cut_array(cell, "via3", center, y - 0.24, 4, 1)
    return unit


# ----------------------------------------------------------------------------
# Dummy ring and substrate tie
# ----------------------------------------------------------------------------

def draw_ring(cell, x0, y0):
    """Joins the dummy plates in met3 and ties them to a substrate tap strip.

    The rows stay open under the FT and SUM exits, so no met3 lies under the
    top-plate wires.
    """
    breaks = {0: (2, COLUMNS - 4), ROWS - 1: (COLUMNS // 2 - 1,)}
    for j in (0, ROWS - 1):
        y = y0 + j * PITCH_Y
        for k in range(COLUMNS - 1):
            if k in breaks[j]:
                continue
            x = x0 + k * PITCH_X
            dv.rect(cell, "met3", x + UNIT + RIM, y - TAB, x + PITCH_X - RIM, y + UNIT + RIM)
    for k in (0, COLUMNS - 1):
        x = x0 + k * PITCH_X
        for j in range(ROWS - 1):
            y = y0 + j * PITCH_Y
            dv.rect(cell, "met3", x - RIM, y + UNIT + RIM, x + UNIT + RIM, y + PITCH_Y - TAB)

    strip = dv.tap(cell, x0 - RIM, y0 + TAP_Y, "p", WIDTH + 2 * RIM)
    y_stack = y0 + TAP_Y + 0.205
    for x in (UNIT / 2.0, AXIS, WIDTH - UNIT / 2.0):
        dv.rect(cell, "met3", x0 + x - 0.25, y_stack - 0.25, x0 + x + 0.25, y0 - TAB)
        dv.via_stack(cell, x0 + x, y_stack, "met1", "met3")
    return strip


# ----------------------------------------------------------------------------
# One side's wiring
# ----------------------------------------------------------------------------

def draw_side(cell, x0, y0, mirrored):
    """Top-plate buses and bottom-plate lines of the P side, or its mirror."""
    side = Frame(cell, x0, y0, mirrored)
    suffix = "N" if mirrored else "P"
    half = dv.MIM_STRAP / 2.0
    ports = {}

    # Every active unit carries a met4 bar of its own top plate BAR_GAP off
    # its met3 edge in both neighbouring channels, so all plates see the same
    # met4 around them and the Cf plates are screened from the summing-node
    # bus. Only the lower Cf bars merge, to reach the FT exit.
    lower = (UNIT + RIM, PITCH_Y - TAB)
    centre = (PITCH_Y + UNIT + RIM, 2 * PITCH_Y - TAB)
    upper = (2 * PITCH_Y + UNIT + RIM, 3 * PITCH_Y - TAB)
    ft = [k for k, net in TOP_NETS.items() if net == "FT"]
    for k, net in TOP_NETS.items():
        left = k * PITCH_X - RIM
        right = k * PITCH_X + UNIT + RIM
        if net == "FT" and k == ft[0]:
            right = ft[-1] * PITCH_X + UNIT + RIM
        if net == "SUM" or k == ft[0]:
            side.rect("met4", left, lower[1] - BAR_GAP - BAR, right, lower[1] - BAR_GAP)
        side.rect("met4", left, centre[0] + BAR_GAP, k * PITCH_X + UNIT + RIM, centre[1] - BAR_GAP)
        side.rect("met4", left, upper[0] + BAR_GAP, k * PITCH_X + UNIT + RIM, upper[0] + BAR_GAP + BAR)

        center = k * PITCH_X + UNIT / 2.0
        side.rect("met4", center - half, lower[1] - BAR_GAP - BAR, center + half, lower[1])
        side.rect("met4", center - half, centre[0], center + half, centre[1])
        side.rect("met4", center - half, upper[0], center + half, upper[0] + BAR_GAP + BAR)

    # summing-node bus along the upper dummy row, out along the axis
    sum_top = upper[1] - 0.3
    sum_y = sum_top - BUS / 2.0
    sum_right = AXIS - SUM_GAP / 2.0
    first = 1 * PITCH_X + UNIT / 2.0 - half
    side.rect("met4", first, sum_top - BUS, sum_right, sum_top)
    for k, net in TOP_NETS.items():
        if net == "SUM":
            center = k * PITCH_X + UNIT / 2.0
            side.rect("met4", center - half, upper[0], center + half, sum_y)
    top = (ROWS - 1) * PITCH_Y + UNIT + RIM + 1.0
    exit_box = side.rect("met4", sum_right - SUM, sum_y, sum_right, top)
    ports["SUM" + suffix] = ("met4", db.Box(exit_box.left, exit_box.top - PORT_LENGTH, exit_box.right, exit_box.top))

    # second exit from the inner lower bar down the axis, toward the switches
    inner = max(k for k, net in TOP_NETS.items() if net == "SUM")
    bar_top = lower[1] - BAR_GAP
    side.rect("met4", inner * PITCH_X + UNIT, bar_top - BAR, sum_right, bar_top)
    exit_box = side.rect("met4", sum_right - SUM, PORT_Y, sum_right, bar_top)
    ports["SUM" + suffix + " foot"] = ("met4", db.Box(exit_box.left, exit_box.bottom,
                                                      exit_box.right, exit_box.bottom + PORT_LENGTH))

    # feedback plate out between the lower dummies
    gap = ft[0] * PITCH_X + UNIT + GAP_X / 2.0
    exit_box = side.rect("met4", gap - EXIT / 2.0, PORT_Y, gap + EXIT / 2.0, lower[1] - BAR_GAP - BAR / 2.0)
    ports["FT" + suffix] = ("met4", db.Box(exit_box.left, exit_box.bottom, exit_box.right, exit_box.bottom + PORT_LENGTH))

    # bottom plates down to the port row, Cf lines onto one bar
    feedback = []
    for k in TOP_NETS:
        for j in (1, 2):
            x = k * PITCH_X + VIA2_X[0 if j == 2 else 1]
            y = j * PITCH_Y
            dv.cut_array(cell, "via2", side.x(x), y0 + y - 0.25, 2, 1)
            plate = CS_PLATES.get((k, j))
            end = PORT_Y if plate else BAR_Y
            line = side.rect("met2", x - LINE / 2.0, end, x + LINE / 2.0, y - 0.065)
            if plate:
                ports[plate + suffix] = ("met2", db.Box(line.left, line.bottom, line.right, line.bottom + PORT_LENGTH))
            else:
                feedback.append(x)
    side.rect("met2", min(feedback) - LINE / 2.0, BAR_Y, max(feedback) + LINE / 2.0, BAR_Y + LINE)
    stub = ft[0] * PITCH_X + UNIT / 2.0
    line = side.rect("met2", stub - LINE / 2.0, PORT_Y, stub + LINE / 2.0, BAR_Y + LINE)
    ports["FB" + suffix] = ("met2", db.Box(line.left, line.bottom, line.right, line.bottom + PORT_LENGTH))
    return ports


# ----------------------------------------------------------------------------
# Array
# ----------------------------------------------------------------------------

def draw_caps(cell, x0=0.0, y0=0.0, labels=True):
    """Draws mdac_caps into cell with the lower-left dummy capm at (x0, y0).

    Returns a dict of port name to (metal, klayout box) at the array's edges:
    SUMP and SUMN on met4 at the top and again ("SUMP foot", "SUMN foot")
    on the axis at the bottom, FTP and FTN on met4 and every bottom plate on
    met2 at the bottom, VSS on the met1 of the tap strip.
    """
    for k in range(COLUMNS):
        for j in range(ROWS):
            draw_unit(cell, x0, y0, k, j)
    strip = draw_ring(cell, x0, y0)
    ports = {"VSS": ("met1", strip.metal)}
    for mirrored in (False, True):
        ports.update(draw_side(cell, x0, y0, mirrored))
    if labels:
        for name, (metal, shape) in ports.items():
            dv.label_box(cell, metal, name.split()[0], shape)
    return ports


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("mdac_caps")
    draw_caps(cell)
    os.makedirs("build/layout", exist_ok=True)
    layout.write("build/layout/mdac_caps.gds")
    print("wrote build/layout/mdac_caps.gds")


if __name__ == "__main__":
    main()

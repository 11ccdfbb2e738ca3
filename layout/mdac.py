# ============================================================================
# mdac.py: stage core, OTA over capacitor and switch arrays
# ============================================================================

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import caps
import devices as dv
import ota
import switches

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# From the south: the switch array with its controls on the south edge, a
# routing channel, the capacitor array, the summing-node crossover and the
# OTA. All three share one vertical axis, and the N half of the channel,
# the outputs and the supplies is the mirror image of the P half. The outputs
# and the supplies run down the outer sides.

# Channel tracks from the switch head up. Both top plates cross the channel
# on met4, FT along the top track and SUM in one short jog, so that no
# top-plate wire runs beside a bottom-plate track and the only crossings are
# plate lines on met2 under met4. FT beside a Cs plate line adds to Cs
# alone. BC lies above the jog, so that its plate line ends before it would
# pass between the FT and SUM lanes of the switches.
CHANNEL      = ["FB", "BA", "BD", "BB", "SUM", "BC", "VCMI", "FT"]
TRACK_PITCH  = 0.8
TRACK_WIDTH  = 0.4
FT_DROP      = 0.6     # FT riser, out from the switch lane away from the BC line
FT_WIDTH     = 0.3
BC_TURN      = 0.6     # BC turns onto met3 this far past the FT riser
HEAD_GAP     = 1.0     # switch head metal to the lowest track
CAPS_GAP     = 0.8     # highest track to the foot of the plate lines

# The OTA's INP is sumn and its INN sump, so the summing nodes cross between
# the arrays and the OTA, each on met3 under the other's met4 exit.
CROSS_LOW    = 2.0     # caps top-plate exit end to the sump track
CROSS_PITCH  = 1.0
CROSS_WIDTH  = 0.5
OTA_GAP      = 1.0     # sumn track to the OTA's bottom edge

OUT_X        = -1.5    # output riser, from the switch array's west edge
OUT_STACK    = 0.95    # output via stack, out from the OTA's side edge
VCMI_X       = -2.35   # VCMI riser, from the OTA's west edge
RISER_WIDTH  = 0.5
VSS_X        = -4.0    # VSS spine, from the switch array's west edge
SPINE_WIDTH  = 1.0
STRAP_WIDTH  = 0.8
TOP_GAP      = 1.2     # OTA top to the VSS strap
STRAP_PITCH  = 1.6

# OTA ports taken out to the cell's side edges on met2
WEST_PORTS   = ["IBIAS", "CSEL0", "CSEL1", "OSH"]
EAST_PORTS   = ["VCM", "CMS", "CMA"]


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

class Top:
    """Top-cell wiring in microns about the stage's axis."""

    def __init__(self, cell, axis):
        self.cell, self.axis = cell, axis

    def rect(self, name, x1, y1, x2, y2):
        return dv.rect(self.cell, name, x1, y1, x2, y2)

    def mirror(self, x):
        return 2 * self.axis - x

    def stack(self, x, y, bottom, top, nx=1, ny=1):
        return dv.via_stack(self.cell, x, y, bottom, top, nx, ny)

    def horizontal(self, name, y, x1, x2, width=TRACK_WIDTH):
        return self.rect(name, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)

    def vertical(self, name, x, y1, y2, width=TRACK_WIDTH):
        return self.rect(name, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def center(shape):
    point = shape.center()
    return dv.um(point.x), dv.um(point.y)


# ----------------------------------------------------------------------------
# Channel between the switch array and the capacitor array
# ----------------------------------------------------------------------------

def draw_channel(top, switch_ports, cap_ports, tracks, head):
    """Bottom plates, feedback plates and both summing-node feeds of one side pair."""
    port_y = tracks[CHANNEL[-1]] + CAPS_GAP
    jog = tracks["SUM"]
    for side, sign in (("P", -1), ("N", 1)):
        drop = switch_ports["FT" + side][1] + sign * FT_DROP

        # plate lines: met2 down from the array, met3 across, met2 down to the switch
        for net in ("BA", "BB", "BC", "BD", "FB"):
            _, shape = cap_ports[net + side]
            upper_x, _ = center(shape)
            _, lower_x, lower_y = switch_ports[net + side]
            y = tracks[net]
            top.rect("met2", dv.um(shape.left), y - 0.185, dv.um(shape.right), port_y + 0.4)
            turn = upper_x
            if net == "BC":
                turn = drop + sign * BC_TURN
                top.horizontal("met2", y, upper_x, turn, 0.37)
            dv.lane_via2(top.cell, turn, y)
            top.horizontal("met3", y, turn, lower_x)
            dv.lane_via2(top.cell, lower_x, y)
            top.vertical("met2", lower_x, y, lower_y, dv.LANE)

        # feedback top plate, all on met4
        _, shape = cap_ports["FT" + side]
        upper_x, _ = center(shape)
        _, lower_x, _ = switch_ports["FT" + side]
        y = tracks["FT"]
        top.rect("met4", dv.um(shape.left), y - 0.2, dv.um(shape.right), port_y + 0.4)
        top.horizontal("met4", y, upper_x + sign * 0.3, drop - sign * 0.15, FT_WIDTH)
        top.vertical("met4", drop, jog - 0.15, y + 0.15, FT_WIDTH)
        top.horizontal("met4", jog, drop + sign * 0.15, lower_x - sign * 0.2, FT_WIDTH)
        top.vertical("met4", lower_x, jog + 0.15, head - 0.55)
        top.stack(lower_x, head - 0.3, "met2", "met4")

        # summing node: met4 down the axis, then over onto the switch lane
        _, shape = cap_ports["SUM" + side + " foot"]
        upper_x, _ = center(shape)
        _, lower_x, _ = switch_ports["SUM" + side]
        top.rect("met4", dv.um(shape.left), jog - 0.2, dv.um(shape.right), port_y + 0.4)
        top.horizontal("met4", jog, min(upper_x, lower_x) - 0.2, max(upper_x, lower_x) + 0.2)
        top.vertical("met4", lower_x, jog + 0.2, head - 0.55)
        top.stack(lower_x, head - 0.3, "met2", "met4")


def draw_vcmi(top, switch_ports, ota_ports, tracks):
    """VCMI from the OTA's west edge down the side and along its track to the axis.

    The track runs on east of the axis as far as it reaches west, so that it
    screens the N half's bottom-plate tracks from FT as it does the P half's.
    """
    metal, shape = ota_ports["VCMI"][0]
    x_ota, y_ota = dv.um(shape.left), dv.um(shape.center().y)
    x = x_ota + VCMI_X
    y = tracks["VCMI"]
    top.horizontal("met2", y_ota, x - 0.2, x_ota + 0.4)
    dv.lane_via2(top.cell, x, y_ota)
    top.vertical("met3", x, y - TRACK_WIDTH / 2, y_ota)
    top.horizontal("met3", y, x - TRACK_WIDTH / 2, top.mirror(x) + TRACK_WIDTH / 2)
    dv.lane_via2(top.cell, top.axis, y)
    top.vertical("met2", top.axis, y, switch_ports["VCMI"][2], dv.LANE)


# ----------------------------------------------------------------------------
# Summing-node crossover and the OTA inputs
# ----------------------------------------------------------------------------

def draw_crossover(top, cap_ports, ota_ports, low, ota_y):
    """sump to the OTA's INN on the east, sumn to its INP on the west.

    Both exits rise on met4 to the upper track; sump turns onto met3 on the
    lower track, sumn on the upper. Each met3 run ends in a riser to its OTA
    port that starts from the lower track, so both risers are alike.
    """
    high = low + CROSS_PITCH
    half = CROSS_WIDTH / 2
    for side, track, port in (("P", low, "INN"), ("N", high, "INP")):
        _, exit_box = cap_ports["SUM" + side]
        x, _ = center(exit_box)
        _, port_box = ota_ports[port][0]
        riser, _ = center(port_box)
        top.rect("met4", dv.um(exit_box.left), dv.um(exit_box.bottom), dv.um(exit_box.right), high + half)
        top.stack(x, track, "met3", "met4")
        top.horizontal("met3", track, x, riser, CROSS_WIDTH)
        top.vertical("met3", riser, low - half, ota_y + 0.5, CROSS_WIDTH)


# ----------------------------------------------------------------------------
# Outputs and side ports of the OTA
# ----------------------------------------------------------------------------

def draw_outputs(top, switch_ports, ota_ports, west):
    """OTA outputs out of the OTA on met2, across on met4 and down the outer sides to the output buses.

    The run across is on met4, above the OTA's side ports on met2.
    """
    for net, sign in (("OUTP", -1), ("OUTN", 1)):
        _, shape = ota_ports[net][0]
        y_ota = dv.um(shape.center().y)
        _, x_bus, y_bus = switch_ports[net]
        x = west + OUT_X if sign < 0 else top.mirror(west + OUT_X)
        edge = dv.um(shape.left) if sign < 0 else dv.um(shape.right)
        stack = edge + sign * OUT_STACK
        top.horizontal("met2", y_ota, stack, edge - sign * 0.4)
        top.stack(stack, y_ota, "met2", "met4")
        top.horizontal("met4", y_ota, x, stack, RISER_WIDTH)
        top.stack(x, y_ota, "met3", "met4")
        top.vertical("met3", x, y_bus - RISER_WIDTH / 2, y_ota, RISER_WIDTH)
        top.horizontal("met3", y_bus, x, x_bus, TRACK_WIDTH)


def draw_side_ports(top, ota_ports, west, east):
    """Control and bias ports of the OTA carried out to the cell's side edges."""
    ports = {}
    for names, edge in ((WEST_PORTS, west), (EAST_PORTS, east)):
        for net in names:
            _, shape = ota_ports[net][0]
            y = dv.um(shape.center().y)
            inner = dv.um(shape.left) + 0.4 if edge < top.axis else dv.um(shape.right) - 0.4
            top.horizontal("met2", y, edge, inner)
            ports[net] = ("met2", edge + (0.4 if edge < top.axis else -0.4), y)
    return ports


# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------

def draw_supplies(top, switch_ports, cap_ports, ota_ports, west, east, ota_top):
    """met4 straps: VSS and VDDA over the OTA, VDDD and VSS across the switch array.

    VSS spines down both outer sides join the two VSS straps and the
    capacitor array's substrate tie.
    """
    ports = {}
    spine = {"P": west + VSS_X, "N": top.mirror(west + VSS_X)}
    left, right = spine["P"] - SPINE_WIDTH / 2, spine["N"] + SPINE_WIDTH / 2

    # straps over the OTA, fed from its met3 rails
    vss_top = ota_top + TOP_GAP + STRAP_WIDTH / 2
    vdda_top = vss_top + STRAP_PITCH
    for net, y in (("VSS", vss_top), ("VDDA", vdda_top)):
        top.horizontal("met4", y, left, right, STRAP_WIDTH)
        ports[net] = ("met4", left + 1.0, y)
        for _, rail in ota_ports[net]:
            x, _ = center(rail)
            top.rect("met3", dv.um(rail.left), ota_top - 0.1, dv.um(rail.right), y + STRAP_WIDTH / 2)
            top.stack(x, y, "met3", "met4", nx=4)

    # straps across the switch array, stacked on its own supply points
    feet = [(x, y) for name, (_, x, y) in switch_ports.items() if name.startswith("VSS ")]
    vss_bottom = feet[0][1]
    top.horizontal("met4", vss_bottom, left, right, STRAP_WIDTH)
    for x, y in feet:
        top.stack(x, y, "met2", "met4")
    ties = [(x, y) for name, (_, x, y) in switch_ports.items() if name.startswith("VDDD ")]
    vddd = ties[0][1]
    top.horizontal("met4", vddd, west + 0.2, east - 0.2, STRAP_WIDTH)
    for x, y in ties:
        top.stack(x, y, "met3", "met4")
    ports["VDDD"] = ("met4", west + 1.0, vddd)

    # spines and the substrate tie of the capacitor array
    for x in spine.values():
        top.vertical("met4", x, vss_bottom - STRAP_WIDTH / 2, vss_top + STRAP_WIDTH / 2, SPINE_WIDTH)
    _, strip = cap_ports["VSS"]
    y = dv.um(strip.center().y)
    top.horizontal("met1", y, spine["P"], dv.um(strip.left) + 0.5, 0.29)
    top.horizontal("met1", y, dv.um(strip.right) - 0.5, spine["N"], 0.29)
    for x in spine.values():
        top.stack(x, y, "met1", "met4")
    return ports


# ----------------------------------------------------------------------------
# Stage core
# ----------------------------------------------------------------------------

def draw(cell):
    """Draws mdac into cell with the switch array's lower-left corner at the origin.

    Returns {port: (metal, x, y)} of every labelled port.
    """
    switch_ports = switches.draw(cell, 0.0, 0.0, labels=False)
    box = cell.dbbox()
    west, east = box.left, box.right
    axis = switch_ports["VCMI"][1]
    top = Top(cell, axis)

    # channel tracks over the switch head
    head = switch_ports["SUMP"][2] + 0.2
    lowest = box.top + HEAD_GAP
    tracks = {net: lowest + index * TRACK_PITCH for index, net in enumerate(CHANNEL)}

    # capacitor array, its plate lines ending CAPS_GAP over the top track
    port_y = tracks[CHANNEL[-1]] + CAPS_GAP
    cap_ports = caps.draw_caps(cell, axis - caps.AXIS, port_y - caps.PORT_Y, labels=False)
    exit_top = max(dv.um(shape.top) for name, (_, shape) in cap_ports.items() if name in ("SUMP", "SUMN"))

    # OTA over the crossover
    low = exit_top + CROSS_LOW
    ota_y = low + CROSS_PITCH + CROSS_WIDTH / 2 + OTA_GAP
    block = cell.layout().create_cell("ota")
    local_ports, size = ota.draw(block, labels=False)
    place = db.Trans(dv.dbu(axis - size[0] / 2.0), dv.dbu(ota_y))
    cell.insert(db.CellInstArray(block.cell_index(), place))
    ota_ports = {net: [(metal, place * shape) for metal, shape in shapes] for net, shapes in local_ports.items()}
    ota_top = ota_y + size[1]

    draw_channel(top, switch_ports, cap_ports, tracks, head)
    draw_vcmi(top, switch_ports, ota_ports, tracks)
    draw_crossover(top, cap_ports, ota_ports, low, ota_y)
    draw_outputs(top, switch_ports, ota_ports, west)
    west_edge = west + VSS_X - SPINE_WIDTH / 2
    east_edge = top.mirror(west_edge)
    ports = draw_side_ports(top, ota_ports, west_edge, east_edge)
    ports.update(draw_supplies(top, switch_ports, cap_ports, ota_ports, west, east, ota_top))

    # switch array ports
    for name in ("INP", "INN", "OUTP", "OUTN", "REFP", "REFN") + tuple(switches.CONTROLS):
        ports[name] = switch_ports[name]
    for name, (metal, x, y) in ports.items():
        dv.label(cell, metal, name, x, y)
    return ports


def main():
    dv.write_alone("mdac", draw)


if __name__ == "__main__":
    main()

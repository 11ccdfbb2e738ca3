# ============================================================================
# switches.py: switch array of one MDAC stage
# ============================================================================

import os
import sys
from collections import namedtuple

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as dv

# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

# Terminals leave a device on a met1 pad through a via1 into a vertical met2
# lane, and lanes meet on horizontal met3 tracks through a via2.
TRACK = 0.40
PITCH = 0.75

Device = namedtuple("Device", "mos x y length finger nets left center right bottom top gate")


class Wires:
    """Vias, lanes and tracks of one cell, drawn in microns."""

    def __init__(self, cell):
        self.cell = cell
        self.reach = {}

    def rect(self, name, x1, y1, x2, y2):
        return dv.rect(self.cell, name, x1, y1, x2, y2)

    def via1(self, x, y, pad=True):
        dv.lane_via(self.cell, x, y, lower=pad)

    def via2(self, net, x, y):
        self.reach.setdefault(net, []).append(x)
        dv.lane_via2(self.cell, x, y)

    def lane(self, x, y1, y2):
        low, high = min(y1, y2), max(y1, y2)
        return self.rect("met2", x - dv.LANE / 2, low - 0.16, x + dv.LANE / 2, high + 0.16)

    def track(self, y, x1, x2):
        return self.rect("met3", min(x1, x2), y - TRACK / 2, max(x1, x2), y + TRACK / 2)

    def span(self, net, y):
        """A track over every via2 that the net has dropped so far."""
        xs = self.reach[net]
        return self.track(y, min(xs) - 0.26, max(xs) + 0.26)

    def drop(self, net, x, y_from, y_track):
        """Via1 at a terminal, a lane, and a via2 onto the net's track."""
        self.via1(x, y_from)
        self.lane(x, y_from, y_track)
        self.via2(net, x, y_track)


def device(wires, spec, x, y):
    """A mosfet() from a table row at (x, y), with its lane positions.

    left and right lie under the gate pads, center over the first drain
    column, bottom and top on the straps.
    """
    model, w, l, nf, bottom, top, gate = spec
    mos = dv.mosfet(wires.cell, x, y, model, w, l, nf, well=False)
    pins = dv.terminals(mos)
    return Device(mos, x, y, dv.um(mos.diff.width()), dv.um(mos.diff.height()),
                  {"bottom": bottom, "top": top, "gate": gate},
                  pins.left, pins.column, pins.right, pins.source, pins.drain, pins.gate)


def strap_left(wires, dev):
    """Carries the bottom strap left under the gate pad to the left lane."""
    source = dev.mos.source
    wires.rect("met1", dev.left - 0.16, dv.um(source.bottom), dv.um(source.left) + 0.23, dv.um(source.top))


def strap_to(wires, dev, x):
    """Carries the bottom strap sideways to x."""
    source = dev.mos.source
    wires.rect("met1", min(x, dv.um(source.left)), dv.um(source.bottom),
               max(x, dv.um(source.right)), dv.um(source.top))


def to_rail(wires, dev):
    """Ties a source strap to the VSS rail at the foot of the cell."""
    source = dev.mos.source
    wires.rect("met1", dv.um(source.left), 0.06, dv.um(source.left) + 0.23, dv.um(source.top))


def rail(cell, x1, x2):
    """Substrate tap with its VSS rail along the foot of a cell."""
    dv.tap_rail(cell, x1, 0.0, "p", x2 - x1)


# ----------------------------------------------------------------------------
# Bootstrapped switch
# ----------------------------------------------------------------------------

BOOT_WIDTH = 17.6
ROW_N      = 1.2
ROW_P      = 10.0
ROW_P_X    = 3.45
TRACK_Y0   = 4.6
BOOT_NETS  = ["bottom", "A", "gate", "lift", "ctrlb", "CTRL", "VDDD"]
LANE_MIM   = 0.5
LANE_CTRL  = 2.695
LANE_B     = 17.2
MIM_X      = 1.2
MIM_Y      = 14.3
STACK_Y    = 12.55
BOOT_TOP   = MIM_Y + 8.9


# Device tables: model, w, l, nf, then the nets of the bottom strap, top
# strap and gate, and the lower diffusion corner x in the cell. An NMOS sits
# on the row at ROW_N, a PMOS on the row at ROW_P.
# name     model              w     l     nf  bottom    top       gate     x
BOOT_DEVICES = {
    "xmbl": ("nfet_01v8",     1.5,  0.15, 1,  "VSS",    "bottom", "ctrlb", 1.0),
    "xmin": ("nfet_01v8",     0.42, 0.5,  1,  "VSS",    "ctrlb",  "CTRL",  3.14),
    "xmlh": ("nfet_01v8",     0.42, 0.5,  1,  "bottom", "lift",   "gate",  5.63),
    "xmls": ("nfet_01v8",     0.84, 0.15, 1,  "bottom", "lift",   "CTRL",  8.12),
    "xmgd": ("nfet_01v8",     3.0,  0.15, 2,  "bottom", "gate",   "lift",  10.26),
    "xmbi": ("nfet_01v8",     0.75, 0.15, 1,  "bottom", "A",      "gate",  12.84),
    "xmsw": ("nfet_01v8",     4.0,  0.15, 2,  "B",      "A",      "gate",  14.98),
    "xmtg": ("pfet_01v8",     1.0,  0.15, 1,  "top",    "gate",   "lift",  ROW_P_X + 1.35),
    "xmtc": ("pfet_01v8",     0.55, 0.15, 1,  "top",    "VDDD",   "gate",  ROW_P_X + 3.49),
    "xmlr": ("pfet_01v8",     2.0,  0.15, 2,  "VDDD",   "lift",   "CTRL",  ROW_P_X + 5.85),
    "xmip": ("pfet_01v8",     0.42, 0.15, 1,  "VDDD",   "ctrlb",  "CTRL",  ROW_P_X + 8.43),
}


def track_y(name):
    return TRACK_Y0 + PITCH * BOOT_NETS.index(name)


def draw_boot(cell):
    wires = Wires(cell)
    rail(cell, 0.0, BOOT_WIDTH)
    devices = {}
    for name, row in BOOT_DEVICES.items():
        y = ROW_N if row[0].startswith("nfet") else ROW_P
        devices[name] = device(wires, row[:7], row[7], y)
    xmbl, xmin, xmlh, xmls, xmgd, xmbi, xmsw, xmtg, xmtc, xmlr, xmip = devices.values()

    # NMOS row
    to_rail(wires, xmbl)
    to_rail(wires, xmin)
    strap_to(wires, xmlh, dv.um(xmbi.mos.source.right))
    strap_left(wires, xmlh)
    wires.drop("bottom", xmlh.left, xmlh.bottom, track_y("bottom"))
    for dev in (xmbl, xmin, xmlh, xmls, xmgd, xmbi, xmsw):
        wires.drop(dev.nets["top"], dev.center, dev.top, track_y(dev.nets["top"]))
        wires.drop(dev.nets["gate"], dev.right, dev.gate, track_y(dev.nets["gate"]))

    # switch output, through the cell from foot to head
    strap_to(wires, xmsw, LANE_B + 0.16)
    wires.via1(LANE_B, xmsw.bottom)
    wires.lane(LANE_B, 0.16, BOOT_TOP - 0.16)

    # control from the foot
    wires.lane(LANE_CTRL, 0.16, track_y("CTRL"))
    wires.via2("CTRL", LANE_CTRL, track_y("CTRL"))

    # PMOS row, top-plate well then VDDD well
    x0 = ROW_P_X
    tap_top = x0 + 0.18
    tap_vdd = x0 + 9.9
    dv.tap(cell, tap_top, ROW_P, "n", 1.0, vertical=True)
    dv.tap(cell, tap_vdd, ROW_P, "n", 1.0, vertical=True)
    dv.rect(cell, "nwell", x0, ROW_P - 0.18, x0 + 4.4, ROW_P + 1.18)
    dv.rect(cell, "nwell", x0 + 5.67, ROW_P - 0.18, tap_vdd + 0.59, ROW_P + 1.18)

    strap_to(wires, xmtc, tap_top + 0.06)
    wires.rect("met1", tap_top + 0.06, ROW_P - 0.59, tap_top + 0.35, STACK_Y + 0.16)
    strap_to(wires, xmlr, tap_vdd + 0.35)
    wires.rect("met1", tap_vdd + 0.06, ROW_P - 0.59, tap_vdd + 0.35, ROW_P + 0.94)
    strap_left(wires, xmlr)
    wires.drop("VDDD", xmlr.left, xmlr.bottom, track_y("VDDD"))
    for dev in (xmtg, xmtc, xmlr, xmip):
        wires.drop(dev.nets["top"], dev.center, dev.top, track_y(dev.nets["top"]))
        wires.drop(dev.nets["gate"], dev.right, dev.gate, track_y(dev.nets["gate"]))

    # bootstrap capacitor, bottom plate down a lane at the left edge
    mim = dv.mim_unit(cell, MIM_X, MIM_Y, 8.5, 8.5)
    wires.rect("met3", LANE_MIM - 0.25, STACK_Y + 0.15, MIM_X + 0.3, MIM_Y - 0.2)
    wires.via2("bottom", LANE_MIM, STACK_Y + 0.4)
    wires.lane(LANE_MIM, STACK_Y + 0.4, track_y("bottom"))
    wires.via2("bottom", LANE_MIM, track_y("bottom"))

    # top plate down to the well tap, a met3 landing kept 1.5 um off capm
    stack_x = tap_top + 0.205
    dv.via_stack(cell, stack_x, STACK_Y, "met1", "met4")
    strap = mim.top
    wires.rect("met4", dv.um(strap.left), STACK_Y - 0.25, dv.um(strap.right), dv.um(strap.bottom))
    wires.rect("met4", min(stack_x - 0.25, dv.um(strap.left)), STACK_Y - 0.25,
               max(stack_x + 0.25, dv.um(strap.right)), STACK_Y + 0.25)

    # tracks
    for net in BOOT_NETS:
        if net == "VDDD":
            wires.track(track_y(net), 0.0, BOOT_WIDTH)
        elif net == "A":
            wires.track(track_y(net), 0.2, BOOT_WIDTH - 0.2)
        else:
            wires.span(net, track_y(net))


# ----------------------------------------------------------------------------
# DAC slice under one sampling unit
# ----------------------------------------------------------------------------

DAC_HEIGHT = 11.0
DAC_ROW_N  = 1.2
DAC_ROW_P  = 7.5
DAC_TRACKS = {"REFN": 3.6, "PLATE": 4.35, "inb": 5.1, "VDDD": 5.85, "REFP": 6.6}
LANE_IN    = 5.175
LANE_NG    = 9.615
LANE_VSS   = 12.0
LANE_VDDD  = 1.0


# name          model             w     l     nf  bottom  top      gate   x    y
DAC_DEVICES = {
    "inverter_n":  ("nfet_01v8",     0.65, 0.15, 1,  "VSS",  "inb",   "IN",  4.0, DAC_ROW_N),
    "refn_switch": ("nfet_01v8",     2.0,  0.15, 2,  "REFN", "PLATE", "NG",  8.0, DAC_ROW_N),
    "inverter_p":  ("pfet_01v8",     1.3,  0.15, 1,  "VDDD", "inb",   "IN",  4.0, DAC_ROW_P),
    "refp_switch": ("pfet_01v8_lvt", 4.0,  0.35, 2,  "REFP", "PLATE", "inb", 7.8, DAC_ROW_P),
}


def draw_dac(cell):
    wires = Wires(cell)
    rail(cell, 0.0, BOOT_WIDTH)

    # inverter and reference switches
    devices = {name: device(wires, row[:7], row[7], row[8]) for name, row in DAC_DEVICES.items()}
    inverter_n, refn_switch, inverter_p, refp_switch = devices.values()
    to_rail(wires, inverter_n)

    # n-well and its tap
    tap_x = 2.55
    dv.tap(cell, tap_x, DAC_ROW_P, "n", 1.0, vertical=True)
    dv.rect(cell, "nwell", tap_x - 0.18, DAC_ROW_P - 0.18,
            refp_switch.x + refp_switch.length + 0.18, DAC_ROW_P + refp_switch.finger + 0.18)
    strap_to(wires, inverter_p, tap_x + 0.06)
    wires.rect("met1", tap_x + 0.06, DAC_ROW_P - 0.59, tap_x + 0.35, DAC_ROW_P + 0.94)
    wires.drop("VDDD", inverter_p.left, inverter_p.bottom, DAC_TRACKS["VDDD"])

    # gates
    wires.via1(LANE_IN, inverter_n.gate)
    wires.via1(LANE_IN, inverter_p.gate)
    wires.lane(LANE_IN, 0.0, inverter_p.gate)
    wires.via1(LANE_NG, refn_switch.gate)
    wires.lane(LANE_NG, 0.0, refn_switch.gate)
    wires.drop("inb", refp_switch.right, refp_switch.gate, DAC_TRACKS["inb"])

    # inverter output and plate
    for net, lower, upper in (("inb", inverter_n, inverter_p), ("PLATE", refn_switch, refp_switch)):
        wires.via1(lower.center, lower.top)
        wires.via1(upper.center, upper.top)
        wires.lane(lower.center, lower.top, upper.top)
        wires.via2(net, lower.center, DAC_TRACKS[net])
    wires.via2("PLATE", LANE_B, DAC_TRACKS["PLATE"])
    wires.lane(LANE_B, DAC_TRACKS["PLATE"], DAC_HEIGHT)

    # references
    strap_left(wires, refn_switch)
    wires.drop("REFN", refn_switch.left, refn_switch.bottom, DAC_TRACKS["REFN"])
    strap_left(wires, refp_switch)
    wires.drop("REFP", refp_switch.left, refp_switch.bottom, DAC_TRACKS["REFP"])

    # control of the switch above, passing through
    wires.lane(LANE_CTRL, 0.0, DAC_HEIGHT)

    # tracks
    for net in ("REFN", "VDDD", "REFP"):
        wires.track(DAC_TRACKS[net], 0.0, BOOT_WIDTH)
    wires.span("PLATE", DAC_TRACKS["PLATE"])
    wires.span("inb", DAC_TRACKS["inb"])


# ----------------------------------------------------------------------------
# Summing node switches of one side
# ----------------------------------------------------------------------------

SUM_WIDTH = 5.8
VCMI_Y    = 4.6
LANE_VCMI = 0.555
LANE_TOP  = 2.615
LANE_FT   = 3.135
LANE_SUM  = 4.165
LANE_CFT  = 5.195


# name        model        w    l     nf  bottom  top    gate   x
SUM_DEVICES = {
    "reset":    ("nfet_01v8", 4.0, 0.15, 2,  "VCMI", "SUM", "TOP", 1.0),
    "feedback": ("nfet_01v8", 4.0, 0.15, 2,  "FT",   "SUM", "CFT", 3.58),
}


def draw_sum(cell):
    wires = Wires(cell)
    rail(cell, 0.0, SUM_WIDTH)
    reset, feedback = (device(wires, row[:7], row[7], ROW_N) for row in SUM_DEVICES.values())

    # summing node and feedback top plate, straight to the head
    wires.rect("met1", reset.center - 0.115, reset.top - 0.145, feedback.center + 0.115, reset.top + 0.145)
    wires.via1(LANE_SUM, feedback.top)
    wires.lane(LANE_SUM, feedback.top, BOOT_TOP - 0.16)
    strap_left(wires, feedback)
    wires.via1(LANE_FT, feedback.bottom)
    wires.lane(LANE_FT, feedback.bottom, BOOT_TOP - 0.16)

    strap_left(wires, reset)
    wires.drop("VCMI", LANE_VCMI, reset.bottom, VCMI_Y)

    # The VCMI lane runs on to the head as a screen. Without it FT faces the
    # BD plate lane across the open band and adds 0.26 fF to that Cs unit.
    wires.lane(LANE_VCMI, VCMI_Y, BOOT_TOP - 0.16)

    # The gate pad alone encloses these vias, to clear the SUM strap above.
    for dev in (reset, feedback):
        wires.via1(dev.right, dev.gate, pad=False)
        wires.lane(dev.right, 0.0, dev.gate)


# ----------------------------------------------------------------------------
# Array
# ----------------------------------------------------------------------------

# P half to the west of the axis, N half mirrored to the east. Each half
# from the outer edge inward: CFO, CFI, then units A to D with their DAC
# slices below, and the summing switches against the axis. The output bus
# on CFO meets its port at the outer edge. The input bus leaves CFI on met4
# down into the empty DAC band and out at the same edge, under the output.
# VCMI comes in from the head on the axis, between the summing-node lanes.
# Controls run on met3 tracks along the south side and leave the block on
# met2 stubs at the south edge, under CFI where no DAC lane runs.
SLICES     = ["CFO", "CFI", "A", "B", "C", "D"]
UNITS      = "ABCD"
CONTROLS   = ["TOP", "CFT", "CFI", "CFO", "INA", "INB", "INC", "IND",
              "DPA", "DPB", "DPC", "DPD", "DNA", "DNB", "DNC", "DND"]
CONTROL_Y0 = -1.2
STUB_X0    = -90.0
STUB_PITCH = 0.8
IN_X       = 1.2
LANE_STRAP = 16.0
IN_Y       = 8.8
CELLS      = {"boot": "bootstrap_switch", "dac": "mdac_switches_dac", "sum": "mdac_switches_sum"}


def control_y(name):
    return CONTROL_Y0 - PITCH * CONTROLS.index(name)


def draw(cell, x0=0.0, y0=0.0, labels=True):
    """Draws the switch array into cell with its lower-left corner at (x0, y0).

    Returns {port: (metal, x, y)} in microns of cell. Names with a space,
    such as "VSS AP", are further points of a supply for straps above. With
    labels false the ports are found but not labelled, for a cell above that
    names its own.
    """
    layout = cell.layout()
    parts = {}
    for key, builder in (("boot", draw_boot), ("dac", draw_dac), ("sum", draw_sum)):
        sub = layout.cell(CELLS[key]) or layout.create_cell(CELLS[key])
        sub.clear_shapes()
        builder(sub)
        parts[key] = sub

    sum_edge = SUM_WIDTH
    half = sum_edge + len(SLICES) * BOOT_WIDTH
    dac_edge = sum_edge + len(UNITS) * BOOT_WIDTH
    head = DAC_HEIGHT + BOOT_TOP
    foot = control_y(CONTROLS[-1]) - 0.6
    dx, dy = x0 + half + 0.125, y0 - foot
    wires = Wires(cell)
    ports = {}

    def place(key, x, y, mirror):
        trans = db.Trans(db.Trans.M90 if mirror else db.Trans.R0, dv.dbu(dx + x), dv.dbu(dy + y))
        cell.insert(db.CellInstArray(parts[key].cell_index(), trans))

    def via1(x, y):
        wires.via1(dx + x, dy + y)

    def via2(net, x, y):
        wires.via2(net, dx + x, dy + y)

    def lane(x, y1, y2):
        wires.lane(dx + x, dy + y1, dy + y2)

    def track(y, x1, x2):
        wires.track(dy + y, dx + x1, dx + x2)

    def port(metal, name, x, y):
        if labels:
            dv.label(cell, metal, name.split()[0], dx + x, dy + y)
        ports[name] = (metal, round(dx + x, 3), round(dy + y, 3))

    controls = []
    bus_y = DAC_HEIGHT + track_y("A")
    edges = {name: sum_edge + (len(SLICES) - 1 - index) * BOOT_WIDTH for index, name in enumerate(SLICES)}
    for side, sign in (("P", -1), ("N", 1)):
        mirror = sign > 0

        def at(name, local):
            """Array x of a slice's local x."""
            outer = edges[name] + BOOT_WIDTH
            return sign * (outer - local)

        # slices
        for name in SLICES:
            place("boot", at(name, 0.0), DAC_HEIGHT, mirror)
            if name not in UNITS:
                controls.append((name, at(name, LANE_CTRL), DAC_HEIGHT))
                continue
            place("dac", at(name, 0.0), 0.0, mirror)
            inverted, direct = ("DP", "DN") if side == "P" else ("DN", "DP")
            controls.append(("IN" + name, at(name, LANE_CTRL), 0.0))
            controls.append((inverted + name, at(name, LANE_IN), 0.0))
            controls.append((direct + name, at(name, LANE_NG), 0.0))
            port("met2", "B" + name + side, at(name, LANE_B), head - 0.2)
            port("met2", f"VSS {name}{side}", at(name, LANE_VSS), 0.205)
            port("met3", f"VDDD {name}{side}", at(name, LANE_STRAP), DAC_HEIGHT + track_y("VDDD"))

            # supplies between the bands
            x = at(name, LANE_VSS)
            via1(x, 0.205)
            via1(x, DAC_HEIGHT + 0.205)
            lane(x, 0.205, DAC_HEIGHT + 0.205)
            x = at(name, LANE_VDDD)
            via2("VDDD", x, DAC_TRACKS["VDDD"])
            via2("VDDD", x, DAC_HEIGHT + track_y("VDDD"))
            lane(x, DAC_TRACKS["VDDD"], DAC_HEIGHT + track_y("VDDD"))

        # feedback plate, joined over the head
        first, second = at("CFI", LANE_B), at("CFO", LANE_B)
        lane(first, head - 0.16, head + 0.3)
        lane(second, head - 0.16, head + 0.3)
        wires.rect("met2", dx + min(first, second) - dv.LANE / 2, dy + head + 0.14,
                   dx + max(first, second) + dv.LANE / 2, dy + head + 0.46)
        port("met2", "FB" + side, (first + second) / 2.0, head + 0.3)

        # summing node switches
        place("sum", sign * sum_edge, DAC_HEIGHT, mirror)

        def local(value):
            return sign * (sum_edge - value)

        controls.append(("TOP", local(LANE_TOP), DAC_HEIGHT))
        controls.append(("CFT", local(LANE_CFT), DAC_HEIGHT))
        port("met2", "SUM" + side, local(LANE_SUM), head - 0.2)
        port("met2", "FT" + side, local(LANE_FT), head - 0.2)

        # output bus from the outer edge, input bus from CFI to D
        outer = at("CFO", 0.0)
        track(bus_y, outer, at("CFO", BOOT_WIDTH - 0.2))
        port("met3", "OUT" + side, outer - sign * 0.4, bus_y)
        track(bus_y, at("CFI", 0.2), at("D", BOOT_WIDTH - 0.2))

        # input over the NMOS row on met4, then out under the output on met3
        x = at("CFI", IN_X)
        dv.via_stack(cell, dx + x, dy + bus_y, "met3", "met4")
        dv.rect(cell, "met4", dx + x - 0.25, dy + IN_Y, dx + x + 0.25, dy + bus_y)
        dv.via_stack(cell, dx + x, dy + IN_Y, "met3", "met4")
        track(IN_Y, outer, x - sign * 0.25)
        port("met3", "IN" + side, outer - sign * 0.4, IN_Y)

        # references out to the edge
        for net in ("REFN", "REFP"):
            track(DAC_TRACKS[net], outer, sign * dac_edge)

    # VCMI from the head down the axis
    vcmi = sum_edge - LANE_VCMI
    track(DAC_HEIGHT + VCMI_Y, -vcmi - 0.3, vcmi + 0.3)
    via2("VCMI", 0.0, DAC_HEIGHT + VCMI_Y)
    lane(0.0, DAC_HEIGHT + VCMI_Y, head - 0.16)
    port("met2", "VCMI", 0.0, head - 0.2)

    # buses across the centre
    track(DAC_HEIGHT + track_y("VDDD"), -sum_edge, sum_edge)
    for net in ("REFN", "REFP"):
        track(DAC_TRACKS[net], -sum_edge - 0.2, sum_edge + 0.2)
    port("met3", "REFP", -half + 0.4, DAC_TRACKS["REFP"])
    port("met3", "REFN", -half + 0.4, DAC_TRACKS["REFN"])
    port("met3", "VDDD", -half + 0.4, DAC_HEIGHT + track_y("VDDD"))
    port("met1", "VSS", -half + 0.4, DAC_HEIGHT + 0.205)

    # control tracks and their stubs at the south edge
    for index, name in enumerate(CONTROLS):
        y = control_y(name)
        stub = STUB_X0 + index * STUB_PITCH
        xs = [x for net, x, _ in controls if net == name] + [stub]
        track(y, min(xs) - 0.26, max(xs) + 0.26)
        via2(name, stub, y)
        lane(stub, y, foot + 0.16)
        port("met2", name, stub, foot + 0.2)
    for name, x, y in controls:
        lane(x, y, control_y(name))
        via2(name, x, control_y(name))
    return ports


# ----------------------------------------------------------------------------
# Stand-alone GDS
# ----------------------------------------------------------------------------

def main():
    dv.write_alone("mdac_switches", draw)


if __name__ == "__main__":
    main()

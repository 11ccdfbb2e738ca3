# ============================================================================
# ota.py: OTA layout, core and CMFB in mirrored bands
# ============================================================================

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as dv

# ----------------------------------------------------------------------------
# Devices, in the netlist's order
# ----------------------------------------------------------------------------

# CMFB nets local to ota_cmfb carry a cmfb_ prefix here. The CMFB reference's
# tail, input and cascode devices have the core's finger widths, so that
# they carry its current densities (design notes, section 5.5).
# name      model            w      l     nf  drain       gate     source      body
MOSFETS = [
    ("xmref",  "nfet_01v8",      4,     1,    2,  "IBIAS",    "IBIAS", "VSS",      "VSS"),
    ("xmnbp",  "nfet_01v8",      4,     1,    2,  "vbp",      "IBIAS", "VSS",      "VSS"),
    ("xmpbp",  "pfet_01v8",      16,    1,    4,  "vbp",      "vbp",   "VDDA",     "VDDA"),
    ("xmncp",  "nfet_01v8",      4,     1,    2,  "vcp",      "IBIAS", "VSS",      "VSS"),
    ("xmpcp",  "pfet_01v8",      1,     2,    1,  "vcp",      "vcp",   "VDDA",     "VDDA"),
    ("xmpcn",  "pfet_01v8",      16,    1,    4,  "vcn",      "vbp",   "VDDA",     "VDDA"),
    ("xmncn",  "nfet_01v8",      1,     2,    1,  "vcn",      "vcn",   "VSS",      "VSS"),
    ("xmri1",  "pfet_01v8",      12,    1,    2,  "ri",       "vbp",   "VDDA",     "VDDA"),
    ("xmri2",  "pfet_01v8",      12,    1,    2,  "ri",       "vbp",   "VDDA",     "VDDA"),
    ("xmrin1", "pfet_01v8_lvt",  12,    1,    2,  "rs",       "VCMI",  "ri",       "ri"),
    ("xmrin2", "pfet_01v8_lvt",  12,    1,    2,  "rs",       "VCMI",  "ri",       "ri"),
    ("xmrs1",  "nfet_01v8",      5,     1,    2,  "rs",       "vsk",   "rss",      "VSS"),
    ("xmrs2",  "nfet_01v8",      5,     1,    2,  "rs",       "vsk",   "rss",      "VSS"),
    ("xmrs3",  "nfet_01v8",      5,     1,    2,  "rs",       "vsk",   "rss",      "VSS"),
    ("xmrc",   "nfet_01v8",      10,    0.5,  2,  "q",        "vcn",   "rs",       "VSS"),
    ("xmrk",   "pfet_01v8",      8,     0.5,  2,  "q",        "vcp",   "rt",       "VDDA"),
    ("xmrd1",  "pfet_01v8",      4,     0.5,  2,  "rt",       "q",     "VDDA",     "VDDA"),
    ("xmrd2",  "pfet_01v8",      4,     0.5,  2,  "rt",       "q",     "VDDA",     "VDDA"),
    ("xmrm",   "pfet_01v8",      8,     1,    4,  "vbref",    "q",     "VDDA",     "VDDA"),
    ("xmnrf",  "nfet_01v8",      10,    2,    4,  "vbref",    "vbref", "VSS",      "VSS"),
    ("xmpsk",  "pfet_01v8",      20,    1,    5,  "vsk",      "vbp",   "VDDA",     "VDDA"),
    ("xmsk",   "nfet_01v8",      5,     1,    2,  "vsk",      "vsk",   "rk",       "VSS"),
    ("xmnbl",  "nfet_01v8",      4,     1,    2,  "vbl",      "IBIAS", "VSS",      "VSS"),
    ("xmpbl",  "pfet_01v8",      10,    0.5,  4,  "vbl",      "vbl",   "VDDA",     "VDDA"),
    ("xmpvx",  "pfet_01v8",      16,    1,    4,  "vx",       "vbp",   "VDDA",     "VDDA"),
    ("xmvxb",  "nfet_01v8_lvt",  12,    1,    4,  "vx",       "vx",    "va",       "VSS"),
    ("xmvxa",  "nfet_01v8_lvt",  2,     1,    2,  "va",       "va",    "VSS",      "VSS"),
    ("xmfb",   "pfet_01v8",      32,    1,    8,  "vy",       "vbp",   "VDDA",     "VDDA"),
    ("xmf1",   "nfet_01v8_lvt",  1.5,   1,    1,  "vy",       "vx",    "VCMI",     "VSS"),
    ("xmf2",   "nfet_01v8",      4,     1,    2,  "VCMI",     "vy",    "VSS",      "VSS"),
    ("xmt1",   "pfet_01v8",      12,    1,    2,  "tail",     "vbp",   "VDDA",     "VDDA"),
    ("xmt2",   "pfet_01v8",      12,    1,    2,  "tail",     "vbp",   "VDDA",     "VDDA"),
    ("xmt3",   "pfet_01v8",      12,    1,    2,  "tail",     "vbp",   "VDDA",     "VDDA"),
    ("xmt4",   "pfet_01v8",      12,    1,    2,  "tail",     "vbp",   "VDDA",     "VDDA"),
    ("xmt5",   "pfet_01v8",      12,    1,    2,  "tail",     "vbp",   "VDDA",     "VDDA"),
    ("xmt6",   "pfet_01v8",      12,    1,    2,  "tail",     "vbp",   "VDDA",     "VDDA"),
    ("xmt7",   "pfet_01v8",      12,    1,    2,  "tail",     "vbp",   "VDDA",     "VDDA"),
    ("xmt8",   "pfet_01v8",      12,    1,    2,  "tail",     "vbp",   "VDDA",     "VDDA"),
    ("xmip1",  "pfet_01v8_lvt",  12,    1,    2,  "fn",       "INP",   "tail",     "tail"),
    ("xmip2",  "pfet_01v8_lvt",  12,    1,    2,  "fn",       "INP",   "tail",     "tail"),
    ("xmip3",  "pfet_01v8_lvt",  12,    1,    2,  "fn",       "INP",   "tail",     "tail"),
    ("xmip4",  "pfet_01v8_lvt",  12,    1,    2,  "fn",       "INP",   "tail",     "tail"),
    ("xmin1",  "pfet_01v8_lvt",  12,    1,    2,  "fp",       "INN",   "tail",     "tail"),
    ("xmin2",  "pfet_01v8_lvt",  12,    1,    2,  "fp",       "INN",   "tail",     "tail"),
    ("xmin3",  "pfet_01v8_lvt",  12,    1,    2,  "fp",       "INN",   "tail",     "tail"),
    ("xmin4",  "pfet_01v8_lvt",  12,    1,    2,  "fp",       "INN",   "tail",     "tail"),
    ("xmsn1",  "nfet_01v8",      5,     1,    2,  "fn",       "vsk",   "sn",       "VSS"),
    ("xmsn2",  "nfet_01v8",      5,     1,    2,  "fn",       "vsk",   "sn",       "VSS"),
    ("xmsn3",  "nfet_01v8",      5,     1,    2,  "fn",       "vsk",   "sn",       "VSS"),
    ("xmsn4",  "nfet_01v8",      5,     1,    2,  "fn",       "vsk",   "sn",       "VSS"),
    ("xmsn5",  "nfet_01v8",      5,     1,    2,  "fn",       "vsk",   "sn",       "VSS"),
    ("xmsn6",  "nfet_01v8",      5,     1,    2,  "fn",       "vsk",   "sn",       "VSS"),
    ("xmsp1",  "nfet_01v8",      5,     1,    2,  "fp",       "vsk",   "sp",       "VSS"),
    ("xmsp2",  "nfet_01v8",      5,     1,    2,  "fp",       "vsk",   "sp",       "VSS"),
    ("xmsp3",  "nfet_01v8",      5,     1,    2,  "fp",       "vsk",   "sp",       "VSS"),
    ("xmsp4",  "nfet_01v8",      5,     1,    2,  "fp",       "vsk",   "sp",       "VSS"),
    ("xmsp5",  "nfet_01v8",      5,     1,    2,  "fp",       "vsk",   "sp",       "VSS"),
    ("xmsp6",  "nfet_01v8",      5,     1,    2,  "fp",       "vsk",   "sp",       "VSS"),
    ("xmcn",   "nfet_01v8",      20,    0.5,  4,  "o1n",      "vcn",   "fn",       "VSS"),
    ("xmcp",   "nfet_01v8",      20,    0.5,  4,  "o1p",      "vcn",   "fp",       "VSS"),
    ("xmkn",   "pfet_01v8",      16,    0.5,  4,  "o1n",      "vcp",   "tn",       "VDDA"),
    ("xmkp",   "pfet_01v8",      16,    0.5,  4,  "o1p",      "vcp",   "tp",       "VDDA"),
    ("xmqn1",  "pfet_01v8",      4,     0.5,  2,  "tn",       "vcmp",  "VDDA",     "VDDA"),
    ("xmqn2",  "pfet_01v8",      4,     0.5,  2,  "tn",       "vcmp",  "VDDA",     "VDDA"),
    ("xmqn3",  "pfet_01v8",      4,     0.5,  2,  "tn",       "q",     "VDDA",     "VDDA"),
    ("xmqn4",  "pfet_01v8",      4,     0.5,  2,  "tn",       "q",     "VDDA",     "VDDA"),
    ("xmqp1",  "pfet_01v8",      4,     0.5,  2,  "tp",       "vcmp",  "VDDA",     "VDDA"),
    ("xmqp2",  "pfet_01v8",      4,     0.5,  2,  "tp",       "vcmp",  "VDDA",     "VDDA"),
    ("xmqp3",  "pfet_01v8",      4,     0.5,  2,  "tp",       "q",     "VDDA",     "VDDA"),
    ("xmqp4",  "pfet_01v8",      4,     0.5,  2,  "tp",       "q",     "VDDA",     "VDDA"),
    ("xmcm1",  "nfet_01v8",      10,    2,    4,  "vcmp",     "cmc",   "VSS",      "VSS"),
    ("xmcm2",  "nfet_01v8",      10,    2,    4,  "vcmp",     "cmc",   "VSS",      "VSS"),
    ("xmcd1",  "pfet_01v8",      8,     1,    4,  "vcmp",     "vcmp",  "VDDA",     "VDDA"),
    ("xmcd2",  "pfet_01v8",      8,     1,    4,  "vcmp",     "vcmp",  "VDDA",     "VDDA"),
    ("xmdp",   "nfet_01v8",      30,    0.25, 6,  "OUTP",     "o1n",   "VSS",      "VSS"),
    ("xmdn",   "nfet_01v8",      30,    0.25, 6,  "OUTN",     "o1p",   "VSS",      "VSS"),
    ("xosh",   "nfet_01v8_lvt",  1,     0.15, 1,  "o1n",      "OSH",   "o1p",      "VSS"),
    ("xosho",  "nfet_01v8_lvt",  2,     0.15, 1,  "OUTP",     "OSH",   "OUTN",     "VSS"),
    ("xmlp",   "pfet_01v8",      160,   0.5,  32, "OUTP",     "vbl",   "VDDA",     "VDDA"),
    ("xmln",   "pfet_01v8",      160,   0.5,  32, "OUTN",     "vbl",   "VDDA",     "VDDA"),
    ("xs0p",   "nfet_01v8_lvt",  4,     0.15, 2,  "zp",       "CSEL0", "s0p",      "VSS"),
    ("xs1p",   "nfet_01v8_lvt",  8,     0.15, 2,  "zp",       "CSEL1", "s1p",      "VSS"),
    ("xs0n",   "nfet_01v8_lvt",  4,     0.15, 2,  "zn",       "CSEL0", "s0n",      "VSS"),
    ("xs1n",   "nfet_01v8_lvt",  8,     0.15, 2,  "zn",       "CSEL1", "s1n",      "VSS"),
    ("xmisn",  "nfet_01v8",      0.42,  0.15, 1,  "cmsb",     "CMS",   "VSS",      "VSS"),
    ("xmisp",  "pfet_01v8",      0.84,  0.15, 1,  "cmsb",     "CMS",   "VDDA",     "VDDA"),
    ("xmian",  "nfet_01v8",      0.42,  0.15, 1,  "cmab",     "CMA",   "VSS",      "VSS"),
    ("xmiap",  "pfet_01v8",      0.84,  0.15, 1,  "cmab",     "CMA",   "VDDA",     "VDDA"),
    ("xsap",   "nfet_01v8_lvt",  0.84,  0.15, 1,  "cmfb_tp",  "CMS",   "VCM",      "VSS"),
    ("xsapp",  "pfet_01v8_lvt",  0.42,  0.35, 1,  "cmfb_tp",  "cmsb",  "VCM",      "VDDA"),
    ("xsbp",   "nfet_01v8_lvt",  0.42,  0.15, 1,  "cmfb_bp",  "CMS",   "vbref",    "VSS"),
    ("xssp",   "nfet_01v8_lvt",  0.84,  0.15, 1,  "cmfb_tp",  "CMA",   "OUTP",     "VSS"),
    ("xsspp",  "pfet_01v8_lvt",  0.42,  0.35, 1,  "cmfb_tp",  "cmab",  "OUTP",     "VDDA"),
    ("xscp",   "nfet_01v8_lvt",  0.42,  0.3,  1,  "cmfb_bp",  "CMA",   "cmc",      "VSS"),
    ("xsan",   "nfet_01v8_lvt",  0.84,  0.15, 1,  "cmfb_tn",  "CMS",   "VCM",      "VSS"),
    ("xsanp",  "pfet_01v8_lvt",  0.42,  0.35, 1,  "cmfb_tn",  "cmsb",  "VCM",      "VDDA"),
    ("xsbn",   "nfet_01v8_lvt",  0.42,  0.15, 1,  "cmfb_bn",  "CMS",   "vbref",    "VSS"),
    ("xssn",   "nfet_01v8_lvt",  0.84,  0.15, 1,  "cmfb_tn",  "CMA",   "OUTN",     "VSS"),
    ("xssnp",  "pfet_01v8_lvt",  0.42,  0.35, 1,  "cmfb_tn",  "cmab",  "OUTN",     "VDDA"),
    ("xscn",   "nfet_01v8_lvt",  0.42,  0.3,  1,  "cmfb_bn",  "CMA",   "cmc",      "VSS"),
    ("xdcp",   "nfet_01v8_lvt",  0.42,  0.15, 1,  "cmc",      "CMS",   "cmc",      "VSS"),
    ("xdcn",   "nfet_01v8_lvt",  0.42,  0.15, 1,  "cmc",      "CMS",   "cmc",      "VSS"),
]

# res_high_po, vertical, body on VSS. The degeneration units of the fold
# sinks lie in the sink band, in two groups that mirror each other about
# the axis with P and N swapped, and those of the reference's sinks lie
# between its fingers in the bias band.
# name     l    lower   upper
RESISTORS = [
    ("xrzp",   6,   "zp",   "o1n"),
    ("xrzn",   6,   "zn",   "o1p"),
    ("xrsn1",  20,  "sn",   "VSS"),
    ("xrsn2",  20,  "sn",   "VSS"),
    ("xrsn3",  20,  "sn",   "VSS"),
    ("xrsn4",  20,  "sn",   "VSS"),
    ("xrsn5",  20,  "sn",   "VSS"),
    ("xrsn6",  20,  "sn",   "VSS"),
    ("xrsp1",  20,  "sp",   "VSS"),
    ("xrsp2",  20,  "sp",   "VSS"),
    ("xrsp3",  20,  "sp",   "VSS"),
    ("xrsp4",  20,  "sp",   "VSS"),
    ("xrsp5",  20,  "sp",   "VSS"),
    ("xrsp6",  20,  "sp",   "VSS"),
    ("xrrs1",  20,  "rss",  "VSS"),
    ("xrrs2",  20,  "rss",  "VSS"),
    ("xrrs3",  20,  "rss",  "VSS"),
    ("xrsk",   20,  "rk",   "VSS"),
]

# cap_mim_m3_1
# name     w     l     top        bottom
MIMS = [
    ("xcbp",   8.5,  8.5,  "zp",      "OUTP"),
    ("xc0p",   8.5,  8.5,  "s0p",     "OUTP"),
    ("xc1p1",  8.5,  8.5,  "s1p",     "OUTP"),
    ("xc1p2",  8.5,  8.5,  "s1p",     "OUTP"),
    ("xcbn",   8.5,  8.5,  "zn",      "OUTN"),
    ("xc0n",   8.5,  8.5,  "s0n",     "OUTN"),
    ("xc1n1",  8.5,  8.5,  "s1n",     "OUTN"),
    ("xc1n2",  8.5,  8.5,  "s1n",     "OUTN"),
    ("xcd1",   25,   25,   "VCMI",    "VSS"),
    ("xcd2",   25,   25,   "VCMI",    "VSS"),
    ("xcd3",   25,   25,   "VCMI",    "VSS"),
    ("xcd4",   25,   25,   "VCMI",    "VSS"),
    ("xcsp",   5,    5,    "OUTP",    "cmc"),
    ("xcsn",   5,    5,    "OUTN",    "cmc"),
    ("xcrp",   7.2,  7.2,  "cmfb_tp", "cmfb_bp"),
    ("xcrn",   7.2,  7.2,  "cmfb_tn", "cmfb_bn"),
    ("xccm",   17,   17,   "cmc",     "VSS"),
]

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# Bands from the input edge up. A device band holds groups of devices on one
# tap strip, and a flipped band faces its gates and drains down. A capacitor
# band holds plates, each a list of unit rows from the bottom. A second row
# must be one net, which leaves through the gap between the first two columns.
# A number in a list is extra space in um, a feed carries a net through the
# band on met3, and a dummy copies a device with every terminal on the tap.
BANDS = [
    ("input",  True,  [("tail", [("dummy", "xmip1"), "xmip1", "xmin1", "xmin2", "xmip2",
                                 "xmip3", "xmin3", "xmin4", "xmip4", ("dummy", "xmip4")])]),
    ("tail",   True,  [("VDDA", [("dummy", "xmt1"), "xmt1", "xmt2", "xmt3", "xmt4",
                                 "xmt5", "xmt6", "xmt7", "xmt8", ("dummy", "xmt8")])]),
    ("sink",   False, [("VSS",  ["xmsk", "xrsk", "xrsn1", "xrsp1", "xrsp2", "xrsn2", "xrsn3", "xrsp3",
                                 ("dummy", "xmsn1"), "xmsn1", "xmsp1", "xmsp2", "xmsn2", "xmsn3", "xmsp3",
                                 "xmsp4", "xmsn4", "xmsn5", "xmsp5", "xmsp6", "xmsn6", ("dummy", "xmsn6"),
                                 "xrsn4", "xrsp4", "xrsp5", "xrsn5", "xrsn6", "xrsp6"])]),
    ("ncasc",  False, [("VSS",  ["xs1p", "xs0p", "xrzp", "xmdp", "xmcn", "xosh", "xosho", "xmcp", "xmdn", "xrzn", "xs0n", "xs1n"])]),
    ("pcasc",  True,  [("VDDA", ["xmlp", "xmkn", "xmkp", "xmln"])]),
    ("top",    True,  [("VDDA", [("dummy", "xmqn1"), "xmqn1", "xmqp1", "xmqp2", "xmqn2", "xmcd1",
                                 ("feed", "vcmp"), "xmcd2", "xmqn3", "xmqp3", "xmqp4", "xmqn4",
                                 ("dummy", "xmqn4")])]),
    ("cmfb",   True,  [("VSS",  ["xmian", "xsap", "xsbp", "xssp", "xscp", "xdcp", "xmcm1"]),
                       ("VDDA", ["xmiap", "xsapp", "xsspp", ("feed", "cmfb_tp"), ("feed", "cmfb_bp"),
                                 ("feed", "cmc"), ("feed", "cmfb_bn"), ("feed", "cmfb_tn"),
                                 "xssnp", "xsanp", "xmisp"]),
                       ("VSS",  ["xmcm2", "xdcn", "xscn", "xssn", "xsbn", "xsan", "xmisn"])]),
    ("sense",  None,  [("VSS",     [["xccm"]]),
                       ("cmfb_bp", [["xcrp"]]),
                       ("cmc",     [["xcsp", "xcsn"]]),
                       ("cmfb_bn", [["xcrn"]]),
                       9.0]),
    ("miller", None,  [("OUTP",    [["xcbp", "xc0p"], ["xc1p1", "xc1p2"]]),
                       20.0,
                       ("OUTN",    [["xc0n", "xcbn"], ["xc1n1", "xc1n2"]])]),
    ("nbias",  False, [("VSS",  ["xmref", "xmnbp", "xmncp", "xmnbl", "xmncn", "xrrs1", "xmrs1", "xrrs2", "xmrs2",
                                 "xrrs3", "xmrs3", "xmrc", "xmnrf", "xmvxb", "xmvxa", "xmf1", "xmf2"])]),
    ("pbias",  True,  [("VDDA", ["xmpsk", "xmpbp", "xmpcp", "xmpcn", "xmpbl", "xmpvx", "xmfb", "xmri1", "xmri2"])]),
    ("pref",   True,  [("VDDA", ["xmrk", "xmrd1", "xmrd2", "xmrm"]),
                       ("ri",   ["xmrin1", "xmrin2"])]),
    ("decap",  None,  [("VSS",     [["xcd1", "xcd2"], ["xcd3", "xcd4"]])]),
]

# unpaired nets trunked on the right
RIGHT = {"q", "ri", "rs", "rt", "vbref", "vcp"}

# ports on a side edge, on their met2 track
SIDE_PORTS = {"OUTP": "left", "OUTN": "right", "IBIAS": "left", "VCMI": "left",
              "CSEL0": "left", "CSEL1": "left", "OSH": "left", "VCM": "right", "CMS": "right", "CMA": "right"}
# inputs at the ends of their tracks, on the bottom edge
BOTTOM_PORTS = {"INP": "left", "INN": "right"}

# nets of the two halves, routed as mirror images
PAIRS = [("INP", "INN"), ("sn", "sp"), ("fn", "fp"), ("o1n", "o1p"), ("tn", "tp"), ("OUTP", "OUTN"),
         ("zp", "zn"), ("s0p", "s0n"), ("s1p", "s1n"), ("cmfb_tp", "cmfb_tn"), ("cmfb_bp", "cmfb_bn")]
POWER = ["VSS", "VDDA"]

# High-impedance nets lie on narrow tracks and drops with a free track beside
# them, and two beside a CMFB clock, because the dummies on cmc cancel only
# the switches' own channel charge and not the wiring's.
QUIET  = {"INP", "INN", "zp", "zn", "cmc", "cmfb_bp", "cmfb_bn"}
CLOCKS = {"CMS", "CMA", "cmsb", "cmab"}

# A quiet net gets three free tracks beside an output. For cmc this is the
# reason: it sums the outputs through 53 fF sense capacitors, so a track of
# one output beside it weighs that output more.
SENSED = {"OUTP", "OUTN"}

# ----------------------------------------------------------------------------
# Pitches and margins (um)
# ----------------------------------------------------------------------------

DEVICE_GAP    = 0.8
RES_GAP       = 0.9    # rpm.2: 0.84 between the implants of two resistors side by side
GROUP_GAP     = 3.0
PLATE_GAP     = 1.6
ROW_GAP       = 0.84
COLUMN_GAP    = 2.0
RIM           = 0.2
TAP_Y         = -1.15
TAP_METAL     = (-1.09, -0.80)
TRACK_PITCH   = 0.6
TRACK_WIDTH   = 0.4
QUIET_TRACK   = 0.2
DROP_WIDTH    = 0.5
QUIET_DROP    = 0.3
TOP_WIDTH     = 0.6
MARGIN        = 0.7
CAP_MARGIN    = 1.9
MIN_CHANNEL   = 2.2
EDGE_CHANNEL  = 0.6
RAIL_WIDTH    = 2.4
RAIL_GAP      = 0.6
TRUNK_PITCH   = 0.8
CORE_GAP      = 2.0
SPACING       = {"met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3}

MODEL = {name: (model, w, l, nf, (drain, gate, source), body)
         for name, model, w, l, nf, drain, gate, source, body in MOSFETS}
RESISTOR = {name: (l, lower, upper) for name, l, lower, upper in RESISTORS}
MIM = {name: (w, l, top, bottom) for name, w, l, top, bottom in MIMS}


# ----------------------------------------------------------------------------
# Bands, drawn in a scratch cell
# ----------------------------------------------------------------------------

class Terminal:
    def __init__(self, net, x, y, up, metal="met1", left=None, right=None):
        self.net, self.x, self.y, self.up, self.metal = net, x, y, up, metal
        self.left, self.right = left, right


def draw_device_band(scratch, groups):
    """Groups left to right from x = 0, diffusion bottom at y = 0."""
    terminals, taps = [], []
    x = 0.0
    for index, (tap_net, names) in enumerate(groups):
        if index:
            x += GROUP_GAP
        start = x
        diffs = []
        first = next(name for name in names if name in MODEL)
        kind = "n" if MODEL[first][0].startswith("nfet") else "p"
        for name, previous in zip(names, [None] + list(names[:-1])):
            if isinstance(name, float):
                x += name
                continue
            if isinstance(name, tuple) and name[0] == "feed":
                for up in (True, False):
                    terminals.append(Terminal(name[1], x + DROP_WIDTH / 2, 0.0, up, metal="met3"))
                x += DROP_WIDTH + DEVICE_GAP
                continue
            if isinstance(name, tuple):
                model, w, l, nf = MODEL[name[1]][:4]
                mos = dv.mosfet(scratch, x + 0.62, 0.0, model, w, l, nf, well=False)
                diffs.append(mos.diff)
                dummy_ties(scratch, mos, outer_left=name is names[0])
                x = dv.um(mos.bbox.right) + DEVICE_GAP
                continue
            if name in RESISTOR:
                l, lower, upper = RESISTOR[name]
                if previous in RESISTOR:
                    x += RES_GAP - DEVICE_GAP
                res = dv.res_high_po(scratch, x + 0.29, 0.0, l)
                for end, net, up in ((res.a, lower, False), (res.b, upper, True)):
                    center = end.center()
                    terminals.append(Terminal(net, dv.um(center.x), dv.um(center.y), up))
                x = dv.um(res.bbox.right) + DEVICE_GAP
                continue
            model, w, l, nf, (drain, gate, source), body = MODEL[name]
            if body != tap_net and not (kind == "n" and body == "VSS"):
                raise ValueError(f"{name} body {body} is not on tap {tap_net}")
            mos = dv.mosfet(scratch, x + 0.62, 0.0, model, w, l, nf, well=False)
            diffs.append(mos.diff)
            pins = dv.terminals(mos)
            terminals.append(Terminal(drain, dv.um(mos.drain.center().x), pins.drain, True))
            single = nf % 2 == 1
            terminals.append(Terminal(gate, pins.left, pins.gate, True,
                                      left=pins.left, right=None if single else pins.right))
            if source == tap_net:
                dv.rect(scratch, "met1", dv.um(mos.source.left), TAP_METAL[0],
                        dv.um(mos.source.right), dv.um(mos.source.top))
            else:
                terminals.append(Terminal(source, dv.um(mos.source.center().x), pins.source, False))
            x = dv.um(mos.bbox.right) + DEVICE_GAP
        end = x - DEVICE_GAP

        strip = dv.tap_rail(scratch, start, TAP_Y, "p" if kind == "n" else "n", end - start)
        metal = strip.metal
        if kind == "p":
            well = strip.diff
            for diff in diffs:
                well = well + diff
            dv.add_box(scratch, "nwell", dv.grow(well, 0.2))
        taps.append((tap_net, metal))
        if tap_net not in POWER or 0 < index < len(groups) - 1:
            for gx in (start + 0.3, end - 0.3):
                terminals.append(Terminal(tap_net, gx, sum(TAP_METAL) / 2, False))
        x = end
    return terminals, taps


def dummy_ties(scratch, mos, outer_left):
    """Ties a dummy's gate, drain and source to the tap strip on met1, on its outer side."""
    pad = mos.gate[0] if outer_left else mos.gate[1]
    left, right = dv.um(pad.left), dv.um(pad.right)
    bar = (left, left + 0.23) if outer_left else (right - 0.23, right)
    dv.rect(scratch, "met1", bar[0], TAP_METAL[0], bar[1], dv.um(mos.drain.top))
    if outer_left:
        dv.rect(scratch, "met1", left, dv.um(mos.drain.bottom), dv.um(mos.drain.right), dv.um(mos.drain.top))
    else:
        dv.rect(scratch, "met1", dv.um(mos.drain.left), dv.um(mos.drain.bottom), right, dv.um(mos.drain.top))
    dv.rect(scratch, "met1", dv.um(mos.source.left), TAP_METAL[0], dv.um(mos.source.right), dv.um(mos.source.top))


def draw_cap_band(scratch, groups):
    """Plates left to right from x = 0 with their bottom at y = 0, all terminals facing down."""
    terminals, plates = [], []
    x = 0.0
    for index, group in enumerate(groups):
        if isinstance(group, float):
            x += group
            continue
        bottom_net, rows = group
        if index:
            x += PLATE_GAP
        widths = [max(MIM[row[c]][0] for row in rows if c < len(row)) for c in range(len(rows[0]))]
        heights = [max(MIM[name][1] for name in row) for row in rows]
        column_gap = COLUMN_GAP if len(rows) > 1 else ROW_GAP
        lefts, cursor = [], x + RIM
        for w in widths:
            lefts.append(cursor)
            cursor += w + column_gap
        right = cursor - column_gap + RIM
        bottoms, cursor = [], RIM
        for h in heights:
            bottoms.append(cursor)
            cursor += h + ROW_GAP
        top = cursor - ROW_GAP + RIM
        dv.rect(scratch, "met3", x, 0.0, right, top)

        straps = []
        for r, row in enumerate(rows):
            for c, name in enumerate(row):
                w, l, net, plate = MIM[name]
                if plate != bottom_net:
                    raise ValueError(f"{name} bottom {plate} is not on plate {bottom_net}")
                unit = dv.mim_unit(scratch, lefts[c], bottoms[r], w, l)
                straps.append((r, net, unit.top))
        for r, net, strap in straps:
            center = dv.um(strap.center().x)
            if r == 0:
                terminals.append(Terminal(net, center, dv.um(strap.bottom) + 0.3, False, metal="met4"))
        upper = [(net, strap) for r, net, strap in straps if r == 1]
        if upper:
            nets = {net for net, strap in upper}
            if len(nets) != 1 or len(widths) < 2:
                raise ValueError(f"second row of plate {bottom_net} needs one net and two columns")
            net = nets.pop()
            bar_low = dv.um(upper[0][1].top) - 0.3
            dv.rect(scratch, "met4", dv.um(upper[0][1].left), bar_low,
                    dv.um(upper[-1][1].right), bar_low + 0.9)
            lane = lefts[1] - COLUMN_GAP / 2.0
            dv.rect(scratch, "met4", lane - TOP_WIDTH / 2, -0.3, lane + TOP_WIDTH / 2, bar_low + 0.9)
            terminals.append(Terminal(net, lane, 0.0, False, metal="met4"))
        plates.append((bottom_net, x, right, len(rows) == 1 and len(widths) % 2 == 0))
        x = right

    # plate tabs at the centre when no strap is there, else at the outer edge
    middle = x / 2.0
    for net, left, right, open_centre in plates:
        if open_centre:
            tab = (left + right) / 2.0
        else:
            tab = left + 0.6 if (left + right) / 2.0 < middle else right - 0.6
        terminals.append(Terminal(net, tab, 0.3, False, metal="met3"))
    return terminals, []


def nested(nets):
    """Pairs nested about the middle with the inputs innermost, the rest between, quiet nets last."""
    nets = set(nets)
    firsts = [a for a, b in reversed(PAIRS) if a in nets]
    seconds = [b for a, b in PAIRS if b in nets]
    rest = sorted(nets - set(firsts) - set(seconds), key=lambda net: (net in QUIET, net))
    return firsts + rest + seconds


def order_tracks(channel):
    """Tracks from the bottom: nets from below, nets from both sides, nets from above.

    A net from both sides whose rising drop meets the falling drop of another
    such net must lie lower, or the two drops cross on met3.
    """
    below, above = channel["below"], channel["above"]
    shared = below & above
    rising = [(t.net, t.gx) for _, t, up in channel["terminals"] if up and t.net in shared]
    falling = [(t.net, t.gx) for _, t, up in channel["terminals"] if not up and t.net in shared]
    lower = {net: set() for net in shared}
    for a, xa in rising:
        for b, xb in falling:
            if a != b and abs(xa - xb) < DROP_WIDTH + SPACING["met3"] + 0.01:
                lower[b].add(a)
    middle = []
    rank = nested(shared)
    while lower:
        ready = sorted((net for net, before in lower.items() if not before - set(middle)), key=rank.index)
        if not ready:
            raise ValueError(f"drops cross between {sorted(lower)}")
        middle.append(ready[0])
        del lower[ready[0]]
    order = nested(below - above) + middle + nested(above - below)

    # a spare track where a rising drop ends just under a falling one
    rising = [(t.net, t.gx) for _, t, up in channel["terminals"] if up]
    falling = [(t.net, t.gx) for _, t, up in channel["terminals"] if not up]
    spaced = order[:1]
    for lower_net, upper_net in zip(order, order[1:]):
        if any(a == lower_net and b == upper_net and abs(xa - xb) < DROP_WIDTH + SPACING["met3"] + 0.01
               for a, xa in rising for b, xb in falling):
            spaced.append(None)
        spaced.append(upper_net)
    return spread(spaced)


def spread(nets):
    """Free places beside the quiet nets, in a list of tracks or trunks."""
    placed = []
    for net in nets:
        if placed and net and placed[-1]:
            pair = {net, placed[-1]}
            if pair & QUIET:
                placed += [None] * (2 if pair & CLOCKS else 3 if pair & SENSED else 1)
        placed.append(net)
    return placed


# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------

class Block:
    def __init__(self, cell, labels=True):
        self.cell = cell
        self.labels = labels
        self.shapes = []
        self.ports = {}
        self.landings = {}

    def label(self, metal, text, x, y):
        if self.labels:
            dv.label(self.cell, metal, text, x, y)

    def add(self, name, net, shape):
        dv.add_box(self.cell, name, shape)
        self.shapes.append((name, net, shape))
        return shape

    def rect(self, name, net, x1, y1, x2, y2):
        return self.add(name, net, dv.box(x1, y1, x2, y2))

    def stack(self, net, x, y, bottom, top, nx=1, ny=1):
        pads = dv.via_stack(self.cell, x, y, bottom, top, nx, ny)
        for metal, pad in pads.items():
            self.shapes.append((metal, net, pad))
        return pads

    def build(self):
        layout = self.cell.layout()

        # bands in scratch cells
        bands = []
        for name, flipped, groups in BANDS:
            scratch = layout.create_cell("ota_scratch_" + name)
            if flipped is None:
                terminals, taps = draw_cap_band(scratch, groups)
                kind = "cap"
            else:
                kind = "device"
                terminals, taps = draw_device_band(scratch, groups)
            bands.append(dict(name=name, flipped=bool(flipped), kind=kind, scratch=scratch,
                              terminals=terminals, taps=taps, bbox=scratch.bbox()))

        # channel membership
        count = len(bands)
        channels = [dict(below=set(), above=set(), terminals=[]) for _ in range(count + 1)]
        for index, band in enumerate(bands):
            for term in band["terminals"]:
                up = term.up != band["flipped"]
                channel = index + 1 if up else index
                side = "below" if up else "above"
                channels[channel][side].add(term.net)
                channels[channel]["terminals"].append((index, term, up))

        # horizontal placement
        core = max(dv.um(band["bbox"].width()) for band in bands)
        left_trunks, right_trunks = self.trunk_nets(channels, bands)
        edge = 2 * RAIL_WIDTH + 2 * RAIL_GAP
        self.core_left = edge + max(len(left_trunks), len(right_trunks)) * TRUNK_PITCH + CORE_GAP
        self.core_right = self.core_left + core
        self.width = self.core_right + self.core_left
        self.axis = (self.core_left + self.core_right) / 2.0
        for band in bands:
            box = band["bbox"]
            dx = dv.dbu(self.axis) - (box.left + box.right) // 2
            band["dx"] = dx // dv.GRID * dv.GRID
            for term in band["terminals"]:
                x = term.x
                if term.right is not None:
                    middle = (term.left + term.right) / 2.0 + dv.um(band["dx"])
                    x = term.left if middle < self.axis else term.right
                term.x = x
                term.gx = x + dv.um(band["dx"])
        for channel in channels:
            channel["nets"] = order_tracks(channel)

        # vertical stack
        y = 0.0
        for index in range(count + 1):
            channel = channels[index]
            lower = bands[index - 1]["kind"] if index > 0 else None
            upper = bands[index]["kind"] if index < count else None
            low_margin = CAP_MARGIN if lower == "cap" else (MARGIN if lower else EDGE_CHANNEL)
            high_margin = CAP_MARGIN if upper == "cap" else (MARGIN if upper else EDGE_CHANNEL)
            tracks = len(channel["nets"])
            if tracks:
                height = max(MIN_CHANNEL if lower and upper else 0,
                             low_margin + high_margin + (tracks - 1) * TRACK_PITCH)
                first = y + low_margin
            else:
                height = MIN_CHANNEL if lower and upper else EDGE_CHANNEL
                first = y
            channel["tracks"] = {net: first + i * TRACK_PITCH for i, net in enumerate(channel["nets"]) if net}
            y += height
            if index == count:
                break
            band = bands[index]
            box = band["bbox"]
            dx = band["dx"]
            if band["flipped"]:
                trans = db.Trans(0, True, dx, dv.dbu(y) + box.top)
            else:
                trans = db.Trans(0, False, dx, dv.dbu(y) - box.bottom)
            band["trans"] = trans
            for li in layout.layer_indexes():
                self.cell.shapes(li).insert(band["scratch"].shapes(li), trans)
            y += dv.um(box.height())
        self.height = y

        self.draw_rails()
        for band in bands:
            self.draw_taps(band)
        self.draw_channels(bands, channels, left_trunks, right_trunks)
        for band in bands:
            layout.delete_cell(band["scratch"].cell_index())
        return self.ports

    # ------------------------------------------------------------------
    def trunk_nets(self, channels, bands):
        """Nets in channels that no feed joins, split into the left and right trunks."""
        seen = {}
        for index, channel in enumerate(channels):
            for net in channel["below"] | channel["above"]:
                seen.setdefault(net, set()).add(index)
        # feeds are the only met3 terminals of a device band
        fed = {}
        for index, band in enumerate(bands):
            for term in band["terminals"]:
                if term.metal == "met3" and band["kind"] == "device":
                    fed.setdefault(term.net, set()).add(index)
        trunks = set()
        for net, where in seen.items():
            reach = {min(where)}
            for index in sorted(where):
                if index - 1 in reach and index - 1 in fed.get(net, ()):
                    reach.add(index)
            if reach != where and net not in POWER:
                trunks.add(net)
        left, right = [], []
        for a, b in PAIRS:
            if a in trunks and b in trunks:
                left.append(a)
                right.append(b)
                trunks -= {a, b}
        seconds = {b for a, b in PAIRS}
        left += sorted(net for net in trunks if net not in RIGHT | seconds)
        right += sorted(net for net in trunks if net in RIGHT | seconds)
        return spread(left), spread(right)

    def point(self, band, x, y):
        p = band["trans"] * db.Point(dv.dbu(x), dv.dbu(y))
        return dv.um(p.x), dv.um(p.y)

    def rail_x(self, net, side):
        outer = RAIL_WIDTH / 2.0 if net == "VSS" else RAIL_WIDTH + RAIL_GAP + RAIL_WIDTH / 2.0
        return outer if side == "left" else self.width - outer

    # ------------------------------------------------------------------
    def draw_rails(self):
        for net in POWER:
            for side in ("left", "right"):
                x = self.rail_x(net, side)
                shape = self.rect("met3", net, x - RAIL_WIDTH / 2, 0.0, x + RAIL_WIDTH / 2, self.height)
                self.label("met3", net, x, self.height - 1.0)
                self.ports.setdefault(net, []).append(("met3", shape))

    def draw_taps(self, band):
        for position, (net, metal) in enumerate(band["taps"]):
            shape = band["trans"] * metal
            self.shapes.append(("met1", net, shape))
            if net not in POWER:
                continue
            sides = []
            if position == 0:
                sides.append("left")
            if position == len(band["taps"]) - 1:
                sides.append("right")
            if not sides:
                continue
            y = dv.um(shape.center().y)
            for side in sides:
                x = self.rail_x(net, side)
                if side == "left":
                    self.rect("met1", net, x - 0.5, dv.um(shape.bottom), dv.um(shape.left) + 0.1, dv.um(shape.top))
                else:
                    self.rect("met1", net, dv.um(shape.right) - 0.1, dv.um(shape.bottom), x + 0.5, dv.um(shape.top))
                self.stack(net, x, y, "met1", "met3", nx=3)

    # ------------------------------------------------------------------
    def draw_channels(self, bands, channels, left_trunks, right_trunks):
        trunk_x = {}
        edge = 2 * RAIL_WIDTH + 2 * RAIL_GAP
        for i, net in enumerate(left_trunks):
            trunk_x.setdefault(net, []).append(edge + (i + 0.5) * TRUNK_PITCH)
        for i, net in enumerate(right_trunks):
            trunk_x.setdefault(net, []).append(self.width - edge - (i + 0.5) * TRUNK_PITCH)

        trunk_span = {}
        for index, channel in enumerate(channels):
            spans = {net: [] for net in channel["nets"] if net}
            for band_index, term, up in channel["terminals"]:
                band = bands[band_index]
                gx, gy = self.point(band, term.x, term.y)
                ty = channel["tracks"][term.net]
                self.drop(term, gx, gy, ty)
                spans[term.net].append(gx)
            for net, xs in spans.items():
                ty = channel["tracks"][net]
                for x in trunk_x.get(net, []):
                    xs.append(x)
                    self.stack(net, x, ty, "met2", "met3")
                    trunk_span.setdefault((net, x), []).append(ty)
                if net in POWER:
                    x = self.rail_x(net, "left")
                    xs.append(x)
                    self.stack(net, x, ty, "met2", "met3", nx=3)
                if net in SIDE_PORTS and net not in self.ports:
                    side = SIDE_PORTS[net]
                    x = 0.0 if side == "left" else self.width
                    xs.append(x)
                    inner = 0.4 if side == "left" else -0.4
                    self.label("met2", net, x + inner, ty)
                    self.ports[net] = [("met2", dv.box(x, ty - TRACK_WIDTH / 2, x + 2 * inner, ty + TRACK_WIDTH / 2))]

            # mirrored pairs get mirrored tracks of one length
            for a, b in PAIRS:
                if a in spans and b in spans:
                    low = min(min(spans[a]), 2 * self.axis - max(spans[b]))
                    high = max(max(spans[a]), 2 * self.axis - min(spans[b]))
                    spans[a] = spans[a] + [low, high]
                    spans[b] = spans[b] + [2 * self.axis - high, 2 * self.axis - low]

            if index == 0:
                for net, side in BOTTOM_PORTS.items():
                    x = min(spans[net]) - 1.0 if side == "left" else max(spans[net]) + 1.0
                    spans[net].append(x)
                    self.bottom_port(net, x, channel["tracks"][net])

            for net, xs in spans.items():
                ty = channel["tracks"][net]
                left = min(xs) - 0.3 if min(xs) > 0.3 else min(xs)
                right = max(xs) + 0.3 if max(xs) < self.width - 0.3 else max(xs)
                half = (QUIET_TRACK if net in QUIET else TRACK_WIDTH) / 2
                self.rect("met2", net, left, ty - half, right, ty + half)
        for (net, x), ys in trunk_span.items():
            half = (QUIET_DROP if net in QUIET else DROP_WIDTH) / 2
            self.rect("met3", net, x - half, min(ys) - 0.25, x + half, max(ys) + 0.25)

    def landing(self, net, x, ty, top):
        """Via down to the track, or a bridge to a landing of the net that is too close."""
        near = self.landings.setdefault((net, round(ty, 3)), [])
        for other, other_top in near:
            if abs(x - other) < DROP_WIDTH + SPACING["met3"] + 0.01:
                if top == "met4" and other_top == "met3":
                    self.stack(net, other, ty, "met3", "met4")
                half = DROP_WIDTH / 2
                self.rect(top, net, min(x, other) - half, ty - half, max(x, other) + half, ty + half)
                return
        near.append((x, top))
        self.stack(net, x, ty, "met2", top)

    def drop(self, term, x, y, ty):
        half = (QUIET_DROP if term.net in QUIET else DROP_WIDTH) / 2
        if term.metal == "met1":
            self.stack(term.net, x, y, "met1", "met3")
            self.landing(term.net, x, ty, "met3")
            self.rect("met3", term.net, x - half, min(y, ty) - 0.25, x + half, max(y, ty) + 0.25)
        elif term.metal == "met3":
            self.landing(term.net, x, ty, "met3")
            self.rect("met3", term.net, x - half, min(y, ty) - 0.25, x + half, max(y, ty) + 0.25)
        else:
            self.landing(term.net, x, ty, "met4")
            self.rect("met4", term.net, x - TOP_WIDTH / 2, min(y, ty) - 0.25, x + TOP_WIDTH / 2, max(y, ty) + 0.25)

    def bottom_port(self, net, x, ty):
        self.stack(net, x, ty, "met2", "met3")
        shape = self.rect("met3", net, x - DROP_WIDTH / 2, 0.0, x + DROP_WIDTH / 2, ty + 0.25)
        self.label("met3", net, x, 0.3)
        self.ports[net] = [("met3", shape)]

    # ------------------------------------------------------------------
    def clashes(self):
        """Pairs of routing shapes of different nets closer than the metal's spacing."""
        found = []
        for metal, spacing in SPACING.items():
            regions = {}
            for name, net, shape in self.shapes:
                if name == metal:
                    regions.setdefault(net, db.Region()).insert(shape)
            nets = sorted(regions)
            for i, a in enumerate(nets):
                grown = regions[a].sized(dv.dbu(spacing) - 1)
                for b in nets[i + 1:]:
                    hit = grown & regions[b]
                    if not hit.is_empty():
                        box = hit.bbox()
                        found.append((metal, a, b, dv.um(box.left), dv.um(box.bottom)))
        return found


# ----------------------------------------------------------------------------
# Entry points
# ----------------------------------------------------------------------------

def draw(cell, x=0.0, y=0.0, labels=True):
    """Draws the OTA into cell with its lower-left corner at (x, y).

    Returns the ports as {net: [(metal, klayout box)]} and the block size.
    With labels false the ports are not labelled, for a cell above that
    names its own nets.
    """
    scratch = cell.layout().create_cell("ota_scratch_block")
    block = Block(scratch, labels)
    ports = block.build()
    clashes = block.clashes()
    if clashes:
        raise ValueError("routing clashes (metal, nets, place): " + "; ".join(
            f"{metal} {a}/{b} at {x:.2f} {y:.2f}" for metal, a, b, x, y in clashes))
    dv.rect(scratch, "boundary", 0.0, 0.0, block.width, block.height)
    trans = db.Trans(dv.dbu(x), dv.dbu(y))
    layout = cell.layout()
    for li in layout.layer_indexes():
        cell.shapes(li).insert(scratch.shapes(li), trans)
    layout.delete_cell(scratch.cell_index())
    moved = {net: [(metal, trans * shape) for metal, shape in shapes] for net, shapes in ports.items()}
    return moved, (block.width, block.height)


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ota")
    ports, size = draw(top)
    os.makedirs("build/layout", exist_ok=True)
    layout.write("build/layout/ota.gds")
    print(f"ota {size[0]:.2f} x {size[1]:.2f} um")
    for net in sorted(ports):
        for metal, shape in ports[net]:
            print(f"{net:6s} {metal} {dv.um(shape.left):8.2f} {dv.um(shape.bottom):8.2f} "
                  f"{dv.um(shape.right):8.2f} {dv.um(shape.top):8.2f}")


if __name__ == "__main__":
    main()

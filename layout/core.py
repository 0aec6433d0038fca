# =============================================================================
# core.py                       drawn converter core on kit PCells
# =============================================================================
import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
PCELLS = os.path.join(KIT, "libs.tech/klayout/python")
sys.path[:0] = [PCELLS, os.path.join(PCELLS, "pycell4klayout-api/source/python")]

import pya                  # noqa: E402
import sg13g2_pycell_lib    # noqa: E402,F401

STDCELL_GDS = os.path.join(KIT, "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")

# -----------------------------------------------------------------------------
# Placement tables
# -----------------------------------------------------------------------------
# Every MOS entry is (name, w um, l um, fingers, drain, gate, source). The
# body is the row's rail, vss for NMOS and vdd for PMOS unless a row names
# another. A dummy has all three terminals on its rail. Rows are listed from
# left to right.

# fine range, 22.5u/1.5u units on pgf, centroid of every group at the row's
# middle: line diode 1 and 8, charge source 2 4 5 7, discharge tap 3 6
FINE_ROW = [
    ("dummy",           22.5, 1.5, 1, "vdd",   "vdd", "vdd"),
    ("xmir.xdiof.1",    22.5, 1.5, 1, "pdf",   "pgf", "vdd"),
    ("xtvc.xichf1",     22.5, 1.5, 1, "srcf",  "pgf", "vdd"),
    ("xmir.xtapf1",     22.5, 1.5, 1, "tapf",  "pgf", "vdd"),
    ("xtvc.xichf2",     22.5, 1.5, 1, "srcf",  "pgf", "vdd"),
    ("xtvc.xichf3",     22.5, 1.5, 1, "srcf",  "pgf", "vdd"),
    ("xmir.xtapf2",     22.5, 1.5, 1, "tapf",  "pgf", "vdd"),
    ("xtvc.xichf4",     22.5, 1.5, 1, "srcf",  "pgf", "vdd"),
    ("xmir.xdiof.2",    22.5, 1.5, 1, "pdf",   "pgf", "vdd"),
    ("dummy",           22.5, 1.5, 1, "vdd",   "vdd", "vdd"),
]

# Coarse range, 15u/2.5u units on pgc. The charge source sits in the middle
# and the four tap units around it. The line diode has five units, an odd
# count like the source, so one inner slot holds a dummy and the diode's
# centroid lies 0.2 unit off the middle. The diode is outside the ratio.
COARSE_ROW = [
    ("dummy",           15.0, 2.5, 1, "vdd",   "vdd", "vdd"),
    ("xmir.xdioc.1",    15.0, 2.5, 1, "pdc",   "pgc", "vdd"),
    ("xmir.xtapc1",     15.0, 2.5, 1, "tapc",  "pgc", "vdd"),
    ("xmir.xdioc.2",    15.0, 2.5, 1, "pdc",   "pgc", "vdd"),
    ("xmir.xtapc2",     15.0, 2.5, 1, "tapc",  "pgc", "vdd"),
    ("xmir.xdioc.3",    15.0, 2.5, 1, "pdc",   "pgc", "vdd"),
    ("xtvc.xichc",      15.0, 2.5, 1, "srcc",  "pgc", "vdd"),
    ("dummy",           15.0, 2.5, 1, "vdd",   "vdd", "vdd"),
    ("xmir.xtapc3",     15.0, 2.5, 1, "tapc",  "pgc", "vdd"),
    ("xmir.xdioc.4",    15.0, 2.5, 1, "pdc",   "pgc", "vdd"),
    ("xmir.xtapc4",     15.0, 2.5, 1, "tapc",  "pgc", "vdd"),
    ("xmir.xdioc.5",    15.0, 2.5, 1, "pdc",   "pgc", "vdd"),
    ("dummy",           15.0, 2.5, 1, "vdd",   "vdd", "vdd"),
]

# NMOS turnaround, 3u/10u units on ngl in three rows of three, the sink in
# the middle of the block
TURNAROUND_BLOCK = [
    [
        ("dummy",            3.0, 10.0, 1, "vss",   "vss", "vss"),
        ("xmir.xnd1",        3.0, 10.0, 1, "nturn", "ngl", "vss"),
        ("xmir.xnd2",        3.0, 10.0, 1, "nturn", "ngl", "vss"),
        ("xmir.xnd3",        3.0, 10.0, 1, "nturn", "ngl", "vss"),
        ("dummy",            3.0, 10.0, 1, "vss",   "vss", "vss"),
    ], [
        ("dummy",            3.0, 10.0, 1, "vss",   "vss", "vss"),
        ("xmir.xnd4",        3.0, 10.0, 1, "nturn", "ngl", "vss"),
        ("xtvc.xsink",       3.0, 10.0, 1, "snk",   "ngl", "vss"),
        ("xmir.xnd5",        3.0, 10.0, 1, "nturn", "ngl", "vss"),
        ("dummy",            3.0, 10.0, 1, "vss",   "vss", "vss"),
    ], [
        ("dummy",            3.0, 10.0, 1, "vss",   "vss", "vss"),
        ("xmir.xnd6",        3.0, 10.0, 1, "nturn", "ngl", "vss"),
        ("xmir.xnd7",        3.0, 10.0, 1, "nturn", "ngl", "vss"),
        ("xmir.xnd8",        3.0, 10.0, 1, "nturn", "ngl", "vss"),
        ("dummy",            3.0, 10.0, 1, "vss",   "vss", "vss"),
    ],
]

# vcap's cascode and reset switch first, above the integration capacitor
TVC_NMOS = [
    ("xtvc.xsnkcc",      2.0, 0.5,  1, "vcap",   "ncas",  "nsc"),
    ("xtvc.xrsw",        3.0, 0.13, 1, "vcap",   "rstd",  "vhold"),
    ("xtvc.xrsdm",       1.5, 0.13, 1, "vcap",   "rstx",  "vcap"),
    ("xtvc.xsnkch",      2.0, 0.5,  1, "vdump",  "ncas",  "nsh"),
    ("xtvc.xswnc",       1.0, 0.13, 1, "nsc",    "gdis",  "snk"),
    ("xtvc.xswnh",       1.0, 0.13, 1, "nsh",    "gnds",  "snk"),
    ("xtvc.xchpn",       1.2, 0.13, 1, "chg",    "vddl",  "chgp"),
    ("xtvc.xdispn",      1.2, 0.13, 1, "dis",    "vddl",  "disp"),
]

MIRROR_NMOS = [
    ("xmir.xref",        4.0, 1.0,  1, "nbias", "nbias", "vss"),
    ("xmir.xpbleg",      4.0, 1.0,  1, "pbleg", "nbias", "vss"),
    ("xmir.xpcleg",     16.0, 1.0,  4, "pcleg", "nbias", "vss"),
    ("xmir.xpre",       32.0, 1.0,  8, "prem",  "nbias", "vss"),
    ("xmir.xrefc",       8.0, 1.0,  1, "iref",  "iref",  "refs"),
    ("xmir.xrefsw",      1.0, 0.13, 1, "refs",  "ena",   "nbias"),
    ("xmir.xrefpk",      0.5, 0.13, 1, "nbias", "enb",   "vss"),
    ("xmir.xpbser",      1.0, 0.13, 1, "pbias", "ena",   "pbleg"),
    ("xmir.xpdleg",      4.0, 1.0,  1, "pdleg", "nbias", "vss"),
    ("xmir.xpdser",      1.0, 0.13, 1, "pdump", "ena",   "pdleg"),
    ("xmir.xphleg",      4.0, 1.0,  1, "phleg", "nbias", "vss"),
    ("xmir.xphser",      1.0, 0.13, 1, "phold", "ena",   "phleg"),
    ("xmir.xpresf",      8.0, 0.13, 8, "prwf",  "fsel",  "prem"),
    ("xmir.xpresc",      8.0, 0.13, 8, "prwc",  "csel",  "prem"),
    ("xmir.xprecf",     64.0, 1.0,  8, "pgf",   "iref",  "prwf"),
    ("xmir.xprecc",     64.0, 1.0,  8, "pgc",   "iref",  "prwc"),
    ("xmir.xnds",        8.0, 0.13, 8, "ndsw",  "vdd",   "nturn"),
    ("xmir.xndc",       16.0, 0.5,  8, "ngl",   "ncas",  "ndsw"),
    ("xmir.xngpk",       0.5, 0.13, 1, "ngl",   "enb",   "vss"),
    ("xmir.xpcser",      2.0, 0.13, 1, "pcas",  "ena",   "pcleg"),
    ("xmir.xpcfsw",      1.0, 0.13, 1, "pcas",  "fsel",  "pcasf"),
    ("xmir.xpccsw",      1.0, 0.13, 1, "pcas",  "csel",  "pcasc"),
    ("xmir.xncdio",      1.0, 8.0,  1, "ncas",  "ncas",  "vss"),
    ("xmir.xncpk",       0.5, 0.13, 1, "ncas",  "enb",   "vss"),
    ("xmir.xvbsw",       2.0, 0.13, 1, "vbot",  "ena",   "vss"),
]

TVC_PMOS = [
    ("xtvc.xcasfc",     10.0, 0.25, 1, "vcap",   "pcasf", "cfc"),
    ("xtvc.xcascc",      1.0, 0.25, 1, "vcap",   "pcasc", "ccc"),
    ("xtvc.xswfc",      12.0, 0.13, 4, "srcf",   "gchg",  "cfc"),
    ("xtvc.xswcc",       1.5, 0.13, 1, "srcc",   "gchg",  "ccc"),
    ("xtvc.xswfh",      12.0, 0.13, 4, "srcf",   "gidl",  "cfh"),
    ("xtvc.xswch",       1.5, 0.13, 1, "srcc",   "gidl",  "cch"),
    ("xtvc.xcasfh",     10.0, 0.25, 1, "vdump",  "pcasf", "cfh"),
    ("xtvc.xcasch",      1.0, 0.25, 1, "vdump",  "pcasc", "cch"),
]

# transmission gates of the driver inputs, bodies on vddl
TVC_GATES = [
    ("xtvc.xchpp",       1.5, 0.13, 1, "chg",    "vss",   "chgp"),
    ("xtvc.xdispp",      1.5, 0.13, 1, "dis",    "vss",   "disp"),
]

MIRROR_PMOS = [
    ("xmir.xpbdio",     12.0, 1.0,  1, "pbias", "pbias", "vdd"),
    ("xmir.xncleg",     12.0, 1.0,  1, "ncas",  "pbias", "vdd"),
    ("xmir.xpbpk",       0.5, 0.13, 1, "pbias", "ena",   "vdd"),
    ("xmir.xpddio",     12.0, 1.0,  1, "pdump", "pdump", "vdd"),
    ("xmir.xpdpk",       0.5, 0.13, 1, "pdump", "ena",   "vdd"),
    ("xmir.xphdio",     12.0, 1.0,  1, "phold", "phold", "vdd"),
    ("xmir.xphpk",       0.5, 0.13, 1, "phold", "ena",   "vdd"),
    ("xmir.xpkf",        1.0, 0.13, 1, "pgf",   "fsel",  "vdd"),
    ("xmir.xpkc",        1.0, 0.13, 1, "pgc",   "csel",  "vdd"),
    ("xmir.xtapfs",      6.0, 0.13, 2, "tapf",  "vss",   "tapfs"),
    ("xmir.xtapfc",      5.0, 0.25, 1, "ngl",   "pcasf", "tapfs"),
    ("xmir.xtapcs",      6.0, 0.13, 4, "tapc",  "vss",   "tapcs"),
    ("xmir.xtapcc",      4.0, 0.25, 4, "ngl",   "pcasc", "tapcs"),
    ("xmir.xdiofs",      6.0, 0.13, 2, "pdf",   "vss",   "pdfs"),
    ("xmir.xdiofc",      5.0, 0.25, 1, "pgf",   "pcasf", "pdfs"),
    ("xmir.xdiocs",      7.5, 0.13, 5, "pdc",   "vss",   "pdcs"),
    ("xmir.xdiocc",      5.0, 0.25, 5, "pgc",   "pcasc", "pdcs"),
    ("xmir.xpcdio",      2.0, 2.0,  2, "pcas",  "pcas",  "vdd"),
    ("xmir.xpcpk",       0.5, 0.13, 1, "pcas",  "ena",   "vdd"),
    ("xmir.xpcfpk",      0.5, 0.13, 1, "pcasf", "fsel",  "vdd"),
    ("xmir.xpccpk",      0.5, 0.13, 1, "pcasc", "csel",  "vdd"),
]

# Hold buffers. Nets in braces are the instance's ports, a leading dot marks
# a net of its own. The input pair is split into halves and cross-coupled.
HOLDBUFS = [
    # instance  vbase    vfb      vhold    pbias    pull
    ("xhold",   "vbase", "vhold", "vhold", "phold", 6),
    ("xdump",   "vbase", "vdump", "vdump", "pdump", 3),
]

HOLDBUF_NMOS = [
    ("xmird",            1.0, 0.5,  1, ".mir",    ".mir",    "vss"),
    ("xmiro",            1.0, 0.5,  1, ".out1",   ".mir",    "vss"),
    ("xo1pk",            0.5, 0.13, 1, ".out1",   "enb",     "vss"),
    ("xsinko",          12.0, 0.5,  1, "{vhold}", ".out1",   "vss"),
]

HOLDBUF_PMOS = [
    ("xtail",           12.0, 1.0,  1, ".tail",   "{pbias}", "vdd"),
    ("dummy",            2.0, 0.5,  1, "vdd",     "vdd",     "vdd"),
    ("xinp.1",           2.0, 0.5,  1, ".out1",   "{vbase}", ".tail"),
    ("xinn.1",           2.0, 0.5,  1, ".mir",    "{vfb}",   ".tail"),
    ("xinn.2",           2.0, 0.5,  1, ".mir",    "{vfb}",   ".tail"),
    ("xinp.2",           2.0, 0.5,  1, ".out1",   "{vbase}", ".tail"),
    ("dummy",            2.0, 0.5,  1, "vdd",     "vdd",     "vdd"),
    ("xpull",           "6*pull", 0.5, "pull", "{vhold}", "{pbias}", "vdd"),
]

# passives: (name, kind, w um, l um, first terminal, second terminal); a
# cap_cmim's first terminal is its top plate
HOLDBUF_LOAD = [
    ("xcl",    "cmim",  18.3, 18.3, "{vhold}", "vss"),
]
HOLDBUF_MILLER = [
    ("xcc",    "cmim",  14.1, 14.1, ".out1",   ".ccm"),
    ("xrz",    "rhigh",  0.5,  2.0, ".ccm",    "{vhold}"),
]
CORE_CAPS = [
    ("xtvc.xcint", "cmim", 25.8, 25.8, "vcap",   "vss"),
]
FILTER_CAPS = [
    ("xmir.xvbc",  "cmim",  8.2,  8.2, "vbase",  "vss"),
]
DIVIDER_TOP = [
    ("xmir.xvbt",  "rhigh", 1.0, 24.0, "vdd",   "vbase"),
]
DIVIDER_BOTTOM = [
    ("xmir.xvbb",  "rhigh", 1.0, 13.0, "vbase", "vbot"),
]

# kit cells: (name, cell, net of each pin)
TVC_CELLS = [
    ("xtvc.xchb",  "sg13g2_inv_1",   {"Y": "chgb", "A": "chg"}),
    ("xtvc.xcht",  "sg13g2_inv_1",   {"Y": "chgt", "A": "chgb"}),
    ("xtvc.xchf",  "sg13g2_inv_1",   {"Y": "chgf", "A": "chgp"}),
    ("xtvc.xgchg", "sg13g2_nor2_2",  {"Y": "gchg", "A": "chgt", "B": "gidl"}),
    ("xtvc.xgidl", "sg13g2_nor2_2",  {"Y": "gidl", "A": "chgf", "B": "gchg"}),
    ("xtvc.xdisb", "sg13g2_inv_1",   {"Y": "disb", "A": "dis"}),
    ("xtvc.xdist", "sg13g2_inv_1",   {"Y": "dist", "A": "disb"}),
    ("xtvc.xdisf", "sg13g2_inv_1",   {"Y": "disf", "A": "disp"}),
    ("xtvc.xgdis", "sg13g2_nand2_2", {"Y": "gdis", "A": "disf", "B": "gnds"}),
    ("xtvc.xgnds", "sg13g2_nand2_2", {"Y": "gnds", "A": "dist", "B": "gdis"}),
    ("xtvc.xrstb", "sg13g2_inv_1",   {"Y": "rstb", "A": "rst"}),
    ("xtvc.xrstd", "sg13g2_inv_1",   {"Y": "rstd", "A": "rstb"}),
    ("xtvc.xrsx",  "sg13g2_inv_1",   {"Y": "rstx", "A": "rstd"}),
]
SELECT_CELLS = [
    ("xcrsb",      "sg13g2_inv_1",   {"Y": "coarseb", "A": "coarse"}),
    ("xfsel",      "sg13g2_nor2_1",  {"Y": "fsel", "A": "enb", "B": "coarse"}),
    ("xcsel",      "sg13g2_nor2_1",  {"Y": "csel", "A": "enb", "B": "coarseb"}),
]

PORTS = ["iref", "ena", "enb", "chg", "dis", "rst", "coarse", "vcap", "vhold",
         "nbias", "pbias", "vddl", "vdd", "vss"]

# -----------------------------------------------------------------------------
# Layers and rule values, nm
# -----------------------------------------------------------------------------
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
LABEL = {3: (30, 25)}
PIN = {3: (30, 2)}

GAP = 700            # activ to activ inside a row
MARGIN = 600         # row contents to the inner edge of its ring
RING = 360           # ring activ width
TRACK = 500          # routing pitch of the channels
CLEAR = 700          # channel edge to its first track
SPINE_GAP = 1500     # leftmost row edge to the first spine

# vcap's spine runs between the two supplies, away from vhold and vdump
SPINES_FIRST = ["vss", "vcap", "vdd"]

# Quiet nets get a vss line on both sides of each track and spine. Unshielded,
# vhold's spine beside vdump's took 44 fF from it and vbase's beside the fine
# source node 7 fF. The couplings of pbias, nbias and ncas to the enable,
# reset and dump nets moved the current ratio by up to 0.7 percent.
SHIELDED = ["vhold", "vbase", "pbias", "nbias", "ncas"]

# The first-stage output and mirror node of each hold buffer join their
# tracks on a spine beside their pins, since the buffers' phase margin falls
# with the capacitance of these nodes and between them.
LOCAL = (".out1", ".mir")


def um(value):
    return int(round(value * 1000))


class Drawing:
    """The top cell and the PCell variants placed in it."""

    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("core")
        self.pcells = {}

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(pya.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        half = size // 2
        self.box(layer, x - half, y - half, x + half, y + half)

    def place(self, cell, x, y, rotation=0):
        self.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(rotation, False, x, y)))

    def pcell(self, kind, **params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(kind, "SG13_dev", params)
        return self.pcells[key]

    def shapes_of(self, cell, layer):
        index = self.layout.layer(*layer)
        return sorted((box for box in pya.Region(cell.begin_shapes_rec(index)).merged().each()),
                      key=lambda b: b.bbox().left)


class Row:
    """Devices side by side; pins go up to the channel above or down below."""

    def __init__(self, name, rail=None):
        self.name = name
        self.rail = rail
        self.shapes = []        # (layer, x0, y0, x1, y1) in row frame
        self.cells = []         # (cell, x, y, rotation)
        self.pins = []          # (net, x, y, "up" or "down")
        self.extent = None      # x0, y0, x1, y1

    def add(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
        self.grow(x0, y0, x1, y1)

    def grow(self, x0, y0, x1, y1):
        box = (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        if self.extent is None:
            self.extent = box
        else:
            e = self.extent
            self.extent = (min(e[0], box[0]), min(e[1], box[1]), max(e[2], box[2]), max(e[3], box[3]))

    def via1(self, x, y):
        self.add(VIA[1], x - 95, y - 95, x + 95, y + 95)


# -----------------------------------------------------------------------------
# Row builders
# -----------------------------------------------------------------------------
def mos_row(drawing, name, kind, entries, body=None):
    row = Row(name, body or ("vss" if kind == "nmos" else "vdd"))
    x = 0
    for _, w, l, fingers, drain, gate, source in entries:
        cell = drawing.pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=fingers)
        activ = pya.Region(cell.begin_shapes_rec(drawing.layout.layer(*ACTIV))).bbox()
        dx = x - activ.left
        row.cells.append((cell, dx, 0, 0))
        bbox = cell.bbox()
        row.grow(bbox.left + dx, bbox.bottom, bbox.right + dx, bbox.top)
        top = activ.top

        # Source and drain columns. The pads are wider than the via needs, so
        # the columns of the narrowest devices keep the Metal1 minimum area.
        columns = [b.bbox() for b in drawing.shapes_of(cell, METAL[1])
                   if b.bbox().top >= top - 10 and b.bbox().bottom <= 10]
        for i, column in enumerate(columns):
            cx = column.center().x + dx
            row.add(METAL[1], cx - 130, max(0, top - 400), cx + 130, top)
            row.via1(cx, top - 145)
            row.pins.append((source if i % 2 == 0 else drain, cx, top - 145, "up"))

        # gate bar below the channel, one contact
        fingers_at = [b.bbox() for b in drawing.shapes_of(cell, GATPOLY)]
        gx = fingers_at[0].center().x + dx
        row.add(GATPOLY, fingers_at[0].left + dx, -550, fingers_at[-1].right + dx, -180)
        row.add(GATPOLY, gx - 150, -550, gx + 150, -180)
        row.add(CONT, gx - 80, -480, gx + 80, -320)
        row.add(METAL[1], gx - 145, -560, gx + 145, -240)
        row.via1(gx, -400)
        row.pins.append((gate, gx, -400, "down"))
        x += activ.width() + GAP
    ring(row, kind)
    return row


def ring(row, kind):
    """Substrate or well ring around the row, tied at its top left corner."""
    x0, y0, x1, y1 = row.extent
    x0, y0, x1, y1 = x0 - MARGIN, y0 - MARGIN, x1 + MARGIN, y1 + MARGIN
    sides = [(x0 - RING, y0 - RING, x1 + RING, y0), (x0 - RING, y1, x1 + RING, y1 + RING),
             (x0 - RING, y0, x0, y1), (x1, y0, x1 + RING, y1)]
    for sx0, sy0, sx1, sy1 in sides:
        row.add(ACTIV, sx0, sy0, sx1, sy1)
        if sx1 - sx0 > sy1 - sy0:
            row.add(METAL[1], sx0 + 50, sy0 + 50, sx1 - 50, sy1 - 50)
            cy = (sy0 + sy1) // 2
            for cx in range(sx0 + 180, sx1 - 179, 400):
                row.add(CONT, cx - 80, cy - 80, cx + 80, cy + 80)
        else:
            row.add(METAL[1], sx0 + 50, sy0 - 50, sx1 - 50, sy1 + 50)
            cx = (sx0 + sx1) // 2
            for cy in range(sy0 + 340, sy1 - 339, 400):
                row.add(CONT, cx - 80, cy - 80, cx + 80, cy + 80)
        if kind == "nmos":
            row.add(PSD, sx0 - 30, sy0 - 30, sx1 + 30, sy1 + 30)
    if kind == "pmos":
        row.add(NWELL, x0 - RING - 300, y0 - RING - 300, x1 + RING + 300, y1 + RING + 300)
    tx, ty = x0 - RING // 2, y1 + RING // 2
    row.add(METAL[1], tx - 145, ty - 145, tx + 145, ty + 145)
    row.via1(tx, ty)
    row.pins.append((row.rail, tx, ty, "up"))


# offsets of the kit cells' pins (nm from the cell's origin) and their side
CELL_PINS = {
    "sg13g2_inv_1":   {"A": (470, 1685, "up"), "Y": (970, 2500, "up")},
    "sg13g2_nor2_1":  {"A": (515, 1685, "up"), "B": (1410, 1685, "down"), "Y": (1410, 2700, "up")},
    "sg13g2_nand2_1": {"A": (1435, 1685, "up"), "B": (475, 1685, "up"), "Y": (960, 2600, "up")},
    "sg13g2_nor2_2":  {"A": (940, 1685, "up"), "B": (1960, 1685, "down"), "Y": (1935, 2550, "up")},
    "sg13g2_nand2_2": {"A": (1980, 1855, "up"), "B": (960, 1670, "up"), "Y": (1440, 2000, "up")},
}


def cell_row(drawing, name, groups, kit):
    """Abutted kit cells; each group has its own rails and supply."""
    row = Row(name)
    x = 0
    for entries, supply in groups:
        x += 1200
        row.add(METAL[1], x - 1200, -220, x, 220)
        row.via1(x - 800, 0)
        row.pins.append(("vss", x - 800, 0, "up"))
        for _, cell_name, pins in entries:
            cell = kit[cell_name]
            row.cells.append((cell, x, 0, 0))
            for pin, net in pins.items():
                px, py, side = CELL_PINS[cell_name][pin]
                row.via1(x + px, py)
                row.pins.append((net, x + px, py, side))
            row.grow(x - 240, -240, x + cell.bbox().right, 4170)
            x += cell.bbox().right - 240
        row.add(METAL[1], x, 3560, x + 1200, 4000)
        row.via1(x + 800, 3780)
        row.pins.append((supply, x + 800, 3780, "up"))

        # wells of different supplies stay 1.8 um apart
        x += 1200 + 1800
    return row


def stack(row, x, y, top):
    """Vias from metal top down to Metal2 at one point."""
    for level in range(top - 1, 1, -1):
        row.add(VIA[level], x - 95, y - 95, x + 95, y + 95)
        row.add(METAL[level], x - 200, y - 200, x + 200, y + 200)


def resistor(drawing, row, x, w, l, first, second):
    cell = drawing.pcell("rhigh", w=f"{w:g}u", l=f"{l:g}u")
    # turned a quarter so the body runs along the row
    turn = pya.Trans(1, False, 0, 0)
    bbox = cell.bbox().transformed(turn)
    dx = x - bbox.left
    row.cells.append((cell, dx, 0, 1))
    row.grow(bbox.left + dx, bbox.bottom, bbox.right + dx, bbox.top)
    pads = sorted((b.bbox().transformed(turn) for b in drawing.shapes_of(cell, METAL[1])),
                  key=lambda b: b.left)
    for pad, net in zip(pads, (second, first)):
        c = pad.center()
        row.via1(c.x + dx, c.y)
        row.pins.append((net, c.x + dx, c.y, "up"))
    return x + bbox.width() + 2 * GAP


def capacitor(drawing, row, x, w, l, top_plate, bottom_plate):
    cell = drawing.pcell("cmim", w=f"{w:g}u", l=f"{l:g}u")
    dx, side = x + 600, um(w)
    row.cells.append((cell, dx, 0, 0))
    row.grow(dx - 600, -600, dx + side + 600, side + 600)

    # bottom plate through a Metal5 tab at the top left corner
    bx, by = dx - 100, side + 1100
    row.add(METAL[5], dx - 600, side + 500, dx + 400, side + 1500)
    stack(row, bx, by, 5)
    row.pins.append((bottom_plate, bx, by, "up"))

    # top plate through a TopMetal1 tab onto its own Metal5 island
    tx = dx + side - 1300
    row.add(METAL[6], tx - 1000, side - 2000, tx + 1000, side + 3100)
    row.add(VIA[5], tx - 210, side + 2090, tx + 210, side + 2510)
    row.add(METAL[5], tx - 310, side + 1990, tx + 310, side + 3300)
    stack(row, tx, side + 3000, 5)
    row.pins.append((top_plate, tx, side + 3000, "up"))
    return x + side + 1200 + 3000


def passive_row(drawing, name, entries):
    row = Row(name)
    x = 0
    for _, kind, w, l, first, second in entries:
        draw = resistor if kind == "rhigh" else capacitor
        x = draw(drawing, row, x, w, l, first, second)
    return row


# -----------------------------------------------------------------------------
# Hold buffer expansion
# -----------------------------------------------------------------------------
def holdbuf(table, instance, ports, params):
    def net(name):
        if name.startswith("."):
            return f"{instance}.{name[1:]}"
        return name.format(**ports)

    def size(value):
        return eval(value, {}, params) if isinstance(value, str) else value

    out = []
    for entry in table:
        if len(entry) == 7:
            name, w, l, fingers, d, g, s = entry
            out.append((f"{instance}.{name}", size(w), l, size(fingers), net(d), net(g), net(s)))
        else:
            name, kind, w, l, a, b = entry
            out.append((f"{instance}.{name}", kind, size(w), size(l), net(a), net(b)))
    return out


def holdbuf_rows(table):
    rows = []
    for instance, vbase, vfb, vhold, pbias, pull in HOLDBUFS:
        ports = {"vbase": vbase, "vfb": vfb, "vhold": vhold, "pbias": pbias}
        rows += holdbuf(table, instance, ports, {"pull": pull})
    return rows


# -----------------------------------------------------------------------------
# Channels and spines
# -----------------------------------------------------------------------------
def local_spines(spans, nets):
    """x of a Metal4 spine for each net, at its leftmost pin, a track apart.

    The buffer rows hold MOS alone, with first and second metal, so a spine
    may cross them; the nets' tracks lie in the channels of those rows."""
    placed = {}
    for net in sorted(nets, key=lambda n: min(spans[k][0] for k in spans if k[0] == n)):
        ys = [ty for (n, ty) in spans if n == net]
        x = min(spans[(net, ty)][0] for ty in ys)
        while any(abs(x - px) < TRACK and min(ys) <= max(pys) and min(pys) <= max(ys)
                  for px, pys in placed.values()):
            x -= TRACK
        placed[net] = (x, ys)
    return {net: x for net, (x, _) in placed.items()}


def assemble(drawing, rows):
    """Stack the rows with a routing channel between each pair."""
    channels = []
    y = 0
    for k in range(len(rows) + 1):
        up = rows[k - 1] if k > 0 else None
        down = rows[k] if k < len(rows) else None
        nets = []
        for row, side in ((up, "up"), (down, "down")):
            if row is None:
                continue
            part = []
            for net, *_rest, pin_side in row.pins:
                if pin_side == side and net not in part:
                    part.append(net)
            for net in part:
                if net in SHIELDED:
                    nets += [("vss", f"shield {net} {side} below"), (net, side),
                             ("vss", f"shield {net} {side} above")]
                else:
                    nets.append((net, side))
        base = y + CLEAR
        tracks = {key: base + TRACK * i for i, key in enumerate(nets)}
        top = base + TRACK * max(len(nets) - 1, 0) + CLEAR
        channels.append((up, down, tracks))
        if down is not None:
            down.offset = top - down.extent[1]
            y = top + down.extent[3] - down.extent[1]
        else:
            y = top

    # pins to their tracks
    spans = {}
    for up, down, tracks in channels:
        for row, side in ((up, "up"), (down, "down")):
            if row is None:
                continue
            for net, x, py, pin_side in row.pins:
                if pin_side != side:
                    continue
                ty = tracks[(net, side)]
                py += row.offset
                if side == "up":
                    drawing.box(METAL[2], x - 100, py - 145, x + 100, ty + 145)
                else:
                    drawing.box(METAL[2], x - 100, ty - 145, x + 100, py + 145)
                drawing.square(VIA[2], x, ty, 190)
                span = spans.setdefault((net, ty), [x, x])
                span[0], span[1] = min(span[0], x), max(span[1], x)

    # shield tracks as long as the track they guard
    for up, down, tracks in channels:
        for (net, side), ty in tracks.items():
            if net != "vss" or not side.startswith("shield"):
                continue
            _, guarded, guarded_side, _ = side.split()
            spans[(net, ty)] = list(spans[(guarded, tracks[(guarded, guarded_side)])])

    # row contents
    for row in rows:
        for layer, x0, y0, x1, y1 in row.shapes:
            drawing.box(layer, x0, y0 + row.offset, x1, y1 + row.offset)
        for cell, x, y, rotation in row.cells:
            drawing.place(cell, x, y + row.offset, rotation)

    # nets on more than one track meet on a Metal4 spine left of the rows,
    # but a buffer's inner nets on one of their own beside their pins
    left = min(row.extent[0] for row in rows) - SPINE_GAP
    count = {}
    for net, _ in spans:
        count[net] = count.get(net, 0) + 1
    spined = [net for net in dict.fromkeys(net for net, _ in spans)
              if count[net] > 1 and not net.endswith(LOCAL)]
    local = local_spines(spans, [net for net in count if count[net] > 1 and net.endswith(LOCAL)])
    spined = [net for net in SPINES_FIRST if net in spined] + [n for n in spined if n not in SPINES_FIRST]
    columns = []
    for net in spined:
        if net in SHIELDED:
            if not columns or columns[-1] is not None:
                columns.append(None)
            columns += [net, None]
        else:
            columns.append(net)
    spine_x = {net: left - TRACK * i for i, net in enumerate(columns) if net is not None}
    shield_x = [left - TRACK * i for i, net in enumerate(columns) if net is None]

    # vss tracks reach over to the shield spines
    for (net, ty), (x0, x1) in spans.items():
        if net in local:
            x0 = min(x0, local[net])
            drawing.square(VIA[3], local[net], ty, 190)
        if net in spine_x:
            x0 = spine_x[net]
        if net == "vss" and shield_x:
            x0 = min(shield_x)
            for sx in shield_x:
                drawing.square(VIA[3], sx, ty, 190)
        x1 = max(x1, x0 + 600)
        drawing.box(METAL[3], x0 - 200, ty - 100, x1 + 200, ty + 100)
        if net in spine_x:
            drawing.square(VIA[3], spine_x[net], ty, 190)
    ys = [ty for (n, ty) in spans]
    for sx in shield_x:
        drawing.box(METAL[4], sx - 100, min(ys) - 145, sx + 100, max(ys) + 145)
    for net, sx in list(spine_x.items()) + list(local.items()):
        ys = [ty for (n, ty) in spans if n == net]
        drawing.box(METAL[4], sx - 100, min(ys) - 145, sx + 100, max(ys) + 145)

    # port labels on their first track
    for net in PORTS:
        ty, (_, x) = next((ty, span) for (n, ty), span in spans.items() if n == net)
        drawing.top.shapes(drawing.layout.layer(*LABEL[3])).insert(pya.Text(net, x, ty))
        drawing.box(PIN[3], x - 100, ty - 100, x + 100, ty + 100)
    return spans


# -----------------------------------------------------------------------------
# Core
# -----------------------------------------------------------------------------
def main(path):
    drawing = Drawing()
    drawing.layout.read(STDCELL_GDS)
    kit = {name: drawing.layout.cell(name) for name in
           ("sg13g2_inv_1", "sg13g2_nor2_1", "sg13g2_nand2_1", "sg13g2_nor2_2", "sg13g2_nand2_2")}

    rows = [
        passive_row(drawing, "miller", holdbuf_rows(HOLDBUF_MILLER)),
        mos_row(drawing, "buffer pmos", "pmos", holdbuf_rows(HOLDBUF_PMOS)),
        mos_row(drawing, "buffer nmos", "nmos", holdbuf_rows(HOLDBUF_NMOS)),
        passive_row(drawing, "caps", CORE_CAPS + holdbuf_rows(HOLDBUF_LOAD)),
        mos_row(drawing, "nmos", "nmos", TVC_NMOS + MIRROR_NMOS),
        *(mos_row(drawing, f"turnaround {i}", "nmos", part) for i, part in enumerate(TURNAROUND_BLOCK)),
        cell_row(drawing, "cells", [(TVC_CELLS, "vddl"), (SELECT_CELLS, "vdd")], kit),
        mos_row(drawing, "gates", "pmos", TVC_GATES, body="vddl"),
        mos_row(drawing, "pmos", "pmos", TVC_PMOS + MIRROR_PMOS),
        mos_row(drawing, "fine", "pmos", FINE_ROW),
        mos_row(drawing, "coarse", "pmos", COARSE_ROW),
        passive_row(drawing, "compensation", FILTER_CAPS),
        passive_row(drawing, "lower divider", DIVIDER_BOTTOM),
        passive_row(drawing, "upper divider", DIVIDER_TOP),
    ]
    assemble(drawing, rows)

    # keep only the kit cells in use
    for cell in drawing.layout.top_cells():
        if cell.cell_index() != drawing.top.cell_index():
            drawing.layout.prune_cell(cell.cell_index(), -1)
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    drawing.layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds")

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# draw_core.py    Drawn bitcell array, replica and precharge row
# ----------------------------------------------------------------------------

import argparse
import os
import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from gen_core import COLUMNS, GROUPS, READ_DEVICE  # noqa: E402

ROWS = 16
GRID = 0.005

# ----------------------------------------------------------------------------
# Kit layers
# ----------------------------------------------------------------------------
# Numbers come from the kit's KLayout layer table, by name.
LAYER_NAMES = {
    "activ": "Activ.drawing", "poly": "GatPoly.drawing", "cont": "Cont.drawing",
    "psd": "pSD.drawing", "nwell": "NWell.drawing",
    "m1": "Metal1.drawing", "v1": "Via1.drawing", "m2": "Metal2.drawing",
    "v2": "Via2.drawing", "m3": "Metal3.drawing",
    "m1pin": "Metal1.pin", "m2pin": "Metal2.pin", "m3pin": "Metal3.pin",
    "m1text": "Metal1.text", "m2text": "Metal2.text", "m3text": "Metal3.text",
    "boundary": "prBoundary.boundary",
}


def kit_layers():
    table = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    text = table.read_text()
    found = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>([^<]*)</name>", block)
        source = re.search(r"<source>(\d+)/(\d+)[^<]*</source>", block)
        if name and source:
            found[name.group(1).strip()] = (int(source.group(1)), int(source.group(2)))
    missing = [kit for kit in LAYER_NAMES.values() if kit not in found]
    if missing:
        raise SystemExit(f"{table}: no layer {', '.join(missing)}")
    return {key: found[kit] for key, kit in LAYER_NAMES.items()}


LAYERS = kit_layers()


def device_size(device):
    width = re.search(r"\bw=([\d.]+)u", device)
    length = re.search(r"\bl=([\d.]+)u", device)
    if not width or not length:
        raise SystemExit(f"cannot read w and l from {device!r}")
    return float(width.group(1)), float(length.group(1))


READ_W, READ_L = device_size(READ_DEVICE)

# ----------------------------------------------------------------------------
# Rules used for placement
# ----------------------------------------------------------------------------
CONT      = 0.16
VIA       = 0.19
CONT_ACT  = 0.07      # Cnt.c
CONT_GATE = 0.11      # Cnt.f
POLY_SP   = 0.18      # Gat.b
ENDCAP    = 0.18      # Gat.c

# ----------------------------------------------------------------------------
# Bitcell frame
# ----------------------------------------------------------------------------
# Column frame: the read stack (E) at x = 0.61, the NMOS column (A) at 1.43,
# the PMOS column (B) at 2.36 to 2.66.  x = 0 is shared with the mirrored
# column on the read side, x = W on the PMOS side.  y = 0 carries the bitline
# contacts and y = H the ground contacts, each shared with the mirrored row.
W = 3.02
H = 2.61
X_READ, X_NMOS, X_PMOS = 0.61, 1.43, 2.51
X_Q_GATE, X_QB_GATE = 1.80, 2.14
TRACK_RBL, TRACK_VSS, TRACK_WBL, TRACK_WBLB, TRACK_VDD = 0.61, 1.02, 1.43, 1.84, 2.51
Y_RWL_M3, Y_VDD_M3, Y_WWL_M3 = 0.565, H / 2, 2.0


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=number, datatype=datatype))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def cont(self, x, y):
        self.square("cont", x, y, CONT)

    def via1(self, x, y):
        self.square("v1", x, y, VIA)

    def via2(self, x, y):
        self.square("v2", x, y, VIA)

    def poly_contact(self, x, y):
        self.square("poly", x, y, 0.30)
        self.cont(x, y)

    def pin(self, metal, text, x0, y0, x1, y1):
        self.box(f"{metal}pin", x0, y0, x1, y1)
        number, datatype = LAYERS[f"{metal}text"]
        self.cell.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                                  layer=number, texttype=datatype))

    def merged(self):
        """The cell with each layer's shapes merged into plain polygons."""
        by_layer = {}
        for polygon in self.cell.polygons:
            by_layer.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
        cell = gdstk.Cell(self.cell.name)
        for (layer, datatype), shapes in sorted(by_layer.items()):
            cell.add(*gdstk.boolean(shapes, [], "or", precision=1e-4, layer=layer, datatype=datatype))
        for label in self.cell.labels:
            cell.add(label)
        for reference in self.cell.references:
            cell.add(reference)
        return cell


# ----------------------------------------------------------------------------
# lvr_bitcell
# ----------------------------------------------------------------------------

def draw_bitcell():
    d = Drawing("lvr_bitcell")
    mid = H / 2

    # diffusion
    d.box("activ", 0.36, -0.15, 0.86, H + 0.15)                     # read stack
    d.box("activ", 1.28, -0.15, 1.58, H + 0.15)                     # access and pull-down
    d.box("activ", 2.36, 0.415, 2.66, 0.715)                        # pull-up drains and source
    d.box("activ", 2.36, mid - 0.15, 2.66, mid + 0.15)
    d.box("activ", 2.36, H - 0.715, 2.66, H - 0.415)
    d.box("activ", 2.36, 0.715, 2.51, H - 0.715)                    # pull-up channels, 0.15 wide
    d.box("activ", W - 0.15, mid - 0.21, W + 0.15, mid + 0.21)      # NWell tie
    d.box("activ", -0.15, H - 0.21, 0.15, H + 0.21)                 # substrate tie

    # implants and well
    d.box("psd", 2.06, 0.235, 2.84, H - 0.235)
    d.box("psd", -0.18, H - 0.35, 0.18, H + 0.35)
    d.box("nwell", 1.97, 0.0, W + 0.5, H)

    # write wordline gates, shared with the mirrored column at x = W
    for y0, y1 in ((0.19, 0.32), (H - 0.32, H - 0.19)):
        d.box("poly", 1.10, y0, W, y1)
        d.poly_contact(W, (y0 + y1) / 2)

    # gate QB: PD_Q on the NMOS column, PU_Q on the PMOS column
    d.box("poly", 1.10, 0.90, 2.0, 1.03)
    d.poly_contact(X_QB_GATE, 1.015)
    d.box("poly", 2.18, 0.785, 2.69, 1.085)

    # gate Q: RD_G, PD_QB and PU_QB
    d.box("poly", 0.18, H - 1.03, 2.0, H - 0.90)
    d.poly_contact(X_Q_GATE, H - 1.015)
    d.box("poly", 1.95, H - 1.085, 2.69, H - 0.785)

    # read wordline gate, shared with the mirrored column at x = 0
    d.box("poly", 0.0, 0.50, 1.04, 0.63)
    d.poly_contact(0.0, Y_RWL_M3)

    # diffusion contacts
    for x, y in ((X_READ, 0.0), (X_READ, H), (X_NMOS, 0.0), (X_NMOS, 0.51), (X_NMOS, mid),
                 (X_NMOS, H - 0.51), (X_NMOS, H), (X_PMOS, 0.565), (X_PMOS, mid),
                 (X_PMOS, H - 0.565), (W, mid), (0.0, H)):
        d.cont(x, y)

    # bitline landings at y = 0
    d.box("m1", X_READ - 0.105, -0.22, X_READ + 0.105, 0.22)
    d.box("m1", X_NMOS - 0.105, -0.22, X_NMOS + 0.105, 0.22)
    d.via1(X_READ, 0.0)
    d.via1(X_NMOS, 0.0)

    # ground bar at y = H, read-stack source and substrate tie
    d.box("m1", -0.13, H - 0.105, TRACK_VSS + 0.145, H + 0.105)
    d.via1(TRACK_VSS, H)

    # WBLB jog at y = H
    d.box("m1", X_NMOS - 0.08, H - 0.13, TRACK_WBLB + 0.145, H + 0.13)
    d.via1(TRACK_WBLB, H)

    # storage nodes, crossed over between the columns
    d.box("m1", 1.30, 0.43, 2.64, 0.645)                            # Q
    d.box("m1", X_Q_GATE - 0.08, 0.645, X_Q_GATE + 0.08, H - 0.885)
    d.box("m1", 1.30, H - 0.645, 2.64, H - 0.43)                    # QB
    d.box("m1", X_QB_GATE - 0.08, 0.885, X_QB_GATE + 0.08, H - 0.645)

    # pull-down source to the ground line
    d.box("m1", TRACK_VSS - 0.145, mid - 0.13, X_NMOS + 0.08, mid + 0.13)
    d.via1(TRACK_VSS, mid)

    # pull-up source and NWell tie
    d.box("m1", X_PMOS - 0.105, mid - 0.145, W + 0.13, mid + 0.145)
    d.via1(TRACK_VDD, mid)

    # wordline landings
    for y in (0.255, H - 0.255):
        d.box("m1", W - 0.15, y - 0.155, W + 0.15, y + 0.155)
        d.via1(W, y)
    d.box("m1", -0.15, Y_RWL_M3 - 0.155, 0.15, Y_RWL_M3 + 0.155)
    d.via1(0.0, Y_RWL_M3)

    # Metal2: bitlines and ground run the whole column
    for track in (TRACK_RBL, TRACK_VSS, TRACK_WBL, TRACK_WBLB):
        d.box("m2", track - 0.1, -0.145, track + 0.1, H + 0.145)
    d.box("m2", TRACK_VDD - 0.1, mid - 0.37, TRACK_VDD + 0.1, mid + 0.37)
    d.box("m2", W - 0.1, 0.11, W + 0.1, H - 0.11)                  # WWL strap
    d.box("m2", -0.1, 0.30, 0.1, 1.04)                              # RWL stub

    d.box("boundary", 0.0, 0.0, W, H)
    return d


def replica_rewiring(d):
    """Shapes that turn a bitcell into a replica cell: WBL and RWL to VSS,
    WBLB and WWL to VDD."""
    d.box("m1", -0.08, Y_RWL_M3 - 0.155, 0.08, H)
    d.box("m2", TRACK_VSS - 0.1, H / 2 - 0.1, TRACK_WBL + 0.1, H / 2 + 0.1)
    d.box("m2", TRACK_WBLB - 0.1, H / 2 - 0.1, W + 0.1, H / 2 + 0.1)


# ----------------------------------------------------------------------------
# lvr_precharge
# ----------------------------------------------------------------------------
# Drawn below row 0 in the column frame, y negative.  The PWell band under
# the array holds the sense NMOS and a substrate tie, and the VDDP NWell
# starts 1.85 um below the array's NWell (NW.b1).
PRE_HEIGHT  = 4.65
PRE_NWELL   = -1.85
Y_VSS_RAIL  = -0.57
Y_VDDP_RAIL = -4.20
Y_PREN_M3   = -3.60
X_SO        = 2.46


def draw_precharge():
    d = Drawing("lvr_precharge")

    # sense NMOS, SO on the right, VSS on the left
    d.box("activ", 1.80, -1.25, 2.61, -0.95)
    d.cont(1.95, -1.10)
    d.cont(X_SO, -1.10)
    d.box("m1", 1.87, -1.23, 2.03, Y_VSS_RAIL)

    # substrate tie on the ground rail
    d.box("activ", 0.87, -0.78, 1.17, -0.36)
    d.box("psd", 0.84, -1.05, 1.20, -0.33)
    d.cont(TRACK_VSS, Y_VSS_RAIL)
    d.via1(TRACK_VSS, Y_VSS_RAIL)
    d.box("m2", TRACK_VSS - 0.1, Y_VSS_RAIL - 0.145, TRACK_VSS + 0.1, 0.0)

    # PMOS strip: VDDP | keeper | RBL | precharge | VDDP | sense | SO
    top = -2.21
    d.box("activ", -0.15, top - 0.30, 0.15, top)
    d.box("activ", 0.15, top - 0.15, 1.29, top)
    d.box("activ", 1.29, top - 1.00, 2.61, top)
    d.box("psd", -0.33, top - 1.30, 2.79, top + 0.30)
    d.cont(0.0, top - 0.15)
    contact_rows = (top - 0.24, top - 0.76)
    for x in (1.44, 1.95, X_SO):
        for y in contact_rows:
            d.cont(x, y)

    # keeper gate, 1.00 long, contact above the strip
    d.box("poly", 0.22, top - 0.15 - ENDCAP, 1.22, top + ENDCAP)
    d.poly_contact(1.0, -1.99)

    # precharge gate, contact below the strip
    d.box("poly", 1.63, -3.60, 1.76, top + ENDCAP)
    d.box("poly", 1.29, -3.75, 1.76, -3.45)
    d.cont(1.44, Y_PREN_M3)

    # sense gate through both devices, contact between them
    d.box("poly", 2.14, top - 1.00 - ENDCAP, 2.27, -0.95 + ENDCAP)
    d.box("poly", 1.80, -1.70, 2.14, -1.40)
    d.cont(1.95, -1.55)

    # RBL: Metal2 down from the array, bar to the sense gate, drop to the drains
    d.box("m2", TRACK_RBL - 0.1, -1.70, TRACK_RBL + 0.1, 0.0)
    d.via1(TRACK_RBL, -1.55)
    d.box("m1", TRACK_RBL - 0.145, -1.655, 2.08, -1.445)
    d.box("m1", 1.36, top - 0.89, 1.52, -1.445)

    # SO: Metal1 down the drains, Metal2 to the keeper gate and the port
    d.box("m1", X_SO - 0.08, top - 0.89, X_SO + 0.08, -0.97)
    d.box("m1", X_SO - 0.105, -1.99 - 0.145, X_SO + 0.105, -1.99 + 0.145)
    d.via1(X_SO, -1.99)
    d.box("m1", 0.85, -2.145, 1.15, -1.835)
    d.via1(1.0, -1.99)
    d.box("m2", 0.855, -2.09, X_SO + 0.1, -1.89)
    d.box("m2", X_SO - 0.1, -PRE_HEIGHT, X_SO + 0.1, -1.84)

    # PRE_N landing
    d.box("m1", 1.29, Y_PREN_M3 - 0.155, 1.59, Y_PREN_M3 + 0.155)
    d.via1(1.44, Y_PREN_M3)
    d.box("m2", 1.34, Y_PREN_M3 - 0.37, 1.54, Y_PREN_M3 + 0.37)
    d.via2(1.44, Y_PREN_M3)

    # VDDP drops to the rail, NWell tie under the rail
    d.box("m1", -0.08, Y_VDDP_RAIL, 0.08, top - 0.02)
    d.box("m1", 1.87, Y_VDDP_RAIL, 2.03, top - 0.11)
    d.box("activ", 0.85, Y_VDDP_RAIL - 0.21, 1.15, Y_VDDP_RAIL + 0.21)
    d.cont(1.0, Y_VDDP_RAIL)

    d.box("boundary", 0.0, -PRE_HEIGHT, W, 0.0)
    return d


# ----------------------------------------------------------------------------
# Dummy row of read-access gates, one column
# ----------------------------------------------------------------------------
BAND_HEIGHT = 2.60
Y_DUMMY_GATES = (0.835, 1.455)
Y_BAND_RAIL = 2.20


def draw_dummy():
    d = Drawing("lvr_dummy")
    half = READ_W / 2

    d.box("activ", X_READ - half, 0.43, X_READ + half, 1.89)
    for y in (0.58, 1.20, 1.74):
        d.cont(X_READ, y)
    d.box("m1", X_READ - 0.08, 0.45, X_READ + 0.08, Y_BAND_RAIL + 0.15)

    for y in Y_DUMMY_GATES:
        d.box("poly", 0.0, y - READ_L / 2, X_READ + half + ENDCAP, y + READ_L / 2)
        d.poly_contact(0.0, y)
        d.box("m1", -0.15, y - 0.155, 0.15, y + 0.155)
        d.via1(0.0, y)
        d.box("m2", -0.19, y - 0.19, 0.19, y + 0.19)
        d.via2(0.0, y)

    # substrate tie under the band's ground rail
    d.box("activ", 1.80, Y_BAND_RAIL - 0.21, 2.10, Y_BAND_RAIL + 0.21)
    d.box("psd", 1.77, Y_BAND_RAIL - 0.35, 2.13, Y_BAND_RAIL + 0.35)
    d.cont(1.95, Y_BAND_RAIL)

    # ground line up to the rail, write bitlines through to the edge
    d.box("m2", TRACK_VSS - 0.1, 0.0, TRACK_VSS + 0.1, Y_BAND_RAIL + 0.145)
    d.via1(TRACK_VSS, Y_BAND_RAIL)
    for track in (TRACK_WBL, TRACK_WBLB):
        d.box("m2", track - 0.1, 0.0, track + 0.1, BAND_HEIGHT)

    d.box("boundary", 0.0, 0.0, W, BAND_HEIGHT)
    return d


# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------
REPLICA_GAP = 2.40


def column_x(column):
    """Left edge and mirroring of a column's frame."""
    if column == COLUMNS:
        return COLUMNS * W + REPLICA_GAP, False
    return (column // 2) * 2 * W + (column % 2) * W, column % 2 == 1


def place(top, cell, x, y, width, height, mirror_x, mirror_y):
    if mirror_x and mirror_y:
        reference = gdstk.Reference(cell, (x + width, y + height), rotation=3.141592653589793)
    elif mirror_x:
        reference = gdstk.Reference(cell, (x + width, y), rotation=3.141592653589793, x_reflection=True)
    elif mirror_y:
        reference = gdstk.Reference(cell, (x, y + height), x_reflection=True)
    else:
        reference = gdstk.Reference(cell, (x, y))
    top.cell.add(reference)


def local_to_global(column, row_y, x, y, mirror_y, height):
    left, mirror_x = column_x(column)
    gx = left + (W - x if mirror_x else x)
    gy = row_y + (height - y if mirror_y else y)
    return gx, gy


def draw_core():
    bitcell = draw_bitcell().merged()
    precharge = draw_precharge().merged()
    dummy = draw_dummy().merged()
    top = Drawing("lvr_core")
    replica_left, _ = column_x(COLUMNS)
    right_edge = replica_left + W
    array_top = ROWS * H
    band_top = array_top + BAND_HEIGHT

    # array, replica column and precharge row
    for column in range(COLUMNS + 1):
        left, mirror_x = column_x(column)
        for row in range(ROWS):
            place(top, bitcell, left, row * H, W, H, mirror_x, row % 2 == 1)
        place(top, precharge, left, 0.0, W, 0.0, mirror_x, False)
        if column < COLUMNS:
            place(top, dummy, left, array_top, W, BAND_HEIGHT, mirror_x, False)

    # wordline, supply and replica taps of each cell
    vias = set()
    for row in range(ROWS):
        mirror_y = row % 2 == 1
        for column in range(COLUMNS + 1):
            taps = [(TRACK_VDD, Y_VDD_M3)]
            if column < COLUMNS:
                taps += [(0.0, Y_RWL_M3), (W, Y_WWL_M3)]
            for x, y in taps:
                vias.add(local_to_global(column, row * H, x, y, mirror_y, H))
    for x, y in sorted(vias):
        top.via2(x, y)

    replica = Drawing("replica_rewiring")
    replica_rewiring(replica)
    replica_cell = replica.merged()
    for row in range(ROWS):
        place(top, replica_cell, replica_left, row * H, W, H, False, row % 2 == 1)

    # row lines on Metal3, ports at the left edge
    for row in range(ROWS):
        mirror_y = row % 2 == 1
        def line_y(y):
            return row * H + (H - y if mirror_y else y)
        for name, y, right in ((f"RWL{row}", Y_RWL_M3, COLUMNS * W + 0.15),
                               (f"WWL{row}", Y_WWL_M3, COLUMNS * W + 0.15),
                               ("VDD", Y_VDD_M3, right_edge)):
            gy = line_y(y)
            top.box("m3", -1.0, gy - 0.1, right, gy + 0.1)
            if name != "VDD":
                top.pin("m3", name, -1.0, gy - 0.1, -0.6, gy + 0.1)
            else:
                top.via2(-0.6, gy)

    # VDD strap joining the row supply lines
    top.box("m2", -0.7, H / 2 - 0.145, -0.5, (ROWS - 1) * H + H / 2 + 0.145)
    top.pin("m2", "VDD", -0.7, H / 2, -0.5, H / 2 + 0.4)

    # precharge rails and well
    top.box("nwell", -0.5, -PRE_HEIGHT, right_edge + 2.0, PRE_NWELL)
    top.box("m1", -0.3, Y_VSS_RAIL - 0.105, right_edge, Y_VSS_RAIL + 0.105)
    top.pin("m1", "VSS", -0.3, Y_VSS_RAIL - 0.105, 0.3, Y_VSS_RAIL + 0.105)
    top.box("m1", -0.3, Y_VDDP_RAIL - 0.15, right_edge + 1.5, Y_VDDP_RAIL + 0.15)
    top.pin("m1", "VDDP", -0.3, Y_VDDP_RAIL - 0.15, 0.3, Y_VDDP_RAIL + 0.15)
    top.box("m3", -1.0, Y_PREN_M3 - 0.1, right_edge, Y_PREN_M3 + 0.1)
    top.pin("m3", "PRE_N", -1.0, Y_PREN_M3 - 0.1, -0.6, Y_PREN_M3 + 0.1)

    # column ports
    for column in range(COLUMNS):
        left, mirror_x = column_x(column)
        def gx(x):
            return left + (W - x if mirror_x else x)
        top.pin("m2", f"RBL{column}", gx(TRACK_RBL) - 0.1, -1.2, gx(TRACK_RBL) + 0.1, -0.8)
        top.pin("m2", f"SO{column}", gx(X_SO) - 0.1, -PRE_HEIGHT, gx(X_SO) + 0.1, -PRE_HEIGHT + 0.4)
        top.pin("m2", f"WBL{column}", gx(TRACK_WBL) - 0.1, band_top - 0.4, gx(TRACK_WBL) + 0.1, band_top)
        top.pin("m2", f"WBLB{column}", gx(TRACK_WBLB) - 0.1, band_top - 0.4, gx(TRACK_WBLB) + 0.1, band_top)

    # band rail, ground of the dummy gates
    top.box("m1", -0.3, array_top + Y_BAND_RAIL - 0.15, right_edge + 6.0, array_top + Y_BAND_RAIL + 0.15)
    top.box("activ", replica_left + 1.80, array_top + Y_BAND_RAIL - 0.21,
            replica_left + 2.10, array_top + Y_BAND_RAIL + 0.21)
    top.box("psd", replica_left + 1.77, array_top + Y_BAND_RAIL - 0.35,
            replica_left + 2.13, array_top + Y_BAND_RAIL + 0.35)
    top.cont(replica_left + 1.95, array_top + Y_BAND_RAIL)
    top.box("m2", replica_left + TRACK_VSS - 0.1, array_top, replica_left + TRACK_VSS + 0.1,
            array_top + Y_BAND_RAIL + 0.145)
    top.via1(replica_left + TRACK_VSS, array_top + Y_BAND_RAIL)

    draw_groups(top, replica_left, array_top)

    library = gdstk.Library("lvr_core", unit=1e-6, precision=1e-9)
    library.add(top.merged(), bitcell, precharge, dummy, replica_cell)
    return library


# ----------------------------------------------------------------------------
# Replica discharge groups, top right
# ----------------------------------------------------------------------------
# Each stack is one strip of READ_DEVICE gates in series, RRBL at the top
# and VSS at the bottom.  The first gate of a group is its replica wordline,
# the others are VDDP, joined by a poly spine between the two groups.
STRIP_PITCH = 0.90
SPINE_GAP   = 1.20
GATE_PITCH  = READ_L + POLY_SP


def draw_groups(top, replica_left, array_top):
    if len(GROUPS) != 2:
        raise SystemExit(f"the layout places two replica groups, gen_core has {len(GROUPS)}")
    (_, _, stacks0, series0), (_, _, stacks1, series1) = (group[:4] for group in GROUPS)
    half = READ_W / 2
    origin = replica_left + W + 1.1 + half
    strips0 = [origin + index * STRIP_PITCH for index in range(stacks0)]
    spine = strips0[-1] + half + SPINE_GAP / 2
    strips1 = [spine + SPINE_GAP / 2 + half + index * STRIP_PITCH for index in range(stacks1)]
    y_top = array_top + 3.40
    y_rrbl = y_top

    def gate_y(index):
        top_edge = y_top - CONT / 2 - CONT_GATE - 0.25 - index * GATE_PITCH
        return top_edge - READ_L, top_edge

    def bottom_contact(series):
        return gate_y(series - 1)[0] - CONT_GATE - CONT / 2

    for strips, series in ((strips0, series0), (strips1, series1)):
        y_bottom = bottom_contact(series)
        for x in strips:
            top.box("activ", x - half, y_bottom - CONT / 2 - CONT_ACT, x + half, y_top + CONT / 2 + CONT_ACT)
            top.cont(x, y_top)
            top.cont(x, y_bottom)
            top.box("m1", x - 0.105, y_top - 0.22, x + 0.105, y_top + 0.22)
            top.via1(x, y_top)
            top.box("m1", x - 0.08, y_bottom - 0.13, x + 0.08, array_top + Y_BAND_RAIL)

    # ground rail under every strip, however many the groups have
    top.box("m1", strips0[0] - 0.3, array_top + Y_BAND_RAIL - 0.15,
            strips1[-1] + 0.3, array_top + Y_BAND_RAIL + 0.15)

    # VDDP gates, through the spine
    for index in range(1, max(series0, series1)):
        y0, y1 = gate_y(index)
        left = strips0[0] - half - ENDCAP if index < series0 else spine - 0.15
        right = strips1[-1] + half + ENDCAP if index < series1 else spine + 0.15
        top.box("poly", left, y0, right, y1)
    y_spine_bottom = gate_y(max(series0, series1) - 1)[0] - 0.45
    top.box("poly", spine - 0.15, y_spine_bottom, spine + 0.15, gate_y(1)[1])
    top.cont(spine, y_spine_bottom + 0.15)
    top.box("m1", spine - 0.105, y_spine_bottom - 0.07, spine + 0.105, y_spine_bottom + 0.37)
    top.via1(spine, y_spine_bottom + 0.15)
    top.box("m2", spine - 0.1, Y_VDDP_RAIL - 0.145, spine + 0.1, y_spine_bottom + 0.295)
    top.box("m1", replica_left + W, Y_VDDP_RAIL - 0.15, spine + 0.15, Y_VDDP_RAIL + 0.15)
    top.via1(spine, Y_VDDP_RAIL)

    # first gates, one replica wordline each
    for wordline, strips, y_line, side in (
            (GROUPS[0][1], strips0, array_top + Y_DUMMY_GATES[0], -1),
            (GROUPS[1][1], strips1, array_top + Y_DUMMY_GATES[1], 1)):
        y0, y1 = gate_y(0)
        x_contact = (strips[0] - half - 0.53) if side < 0 else (strips[-1] + half + 0.53)
        top.box("poly", min(x_contact, strips[0] - half - ENDCAP), y0,
                max(x_contact, strips[-1] + half + ENDCAP), y1)
        y_gate = (y0 + y1) / 2
        top.poly_contact(x_contact, y_gate)
        top.box("m1", x_contact - 0.15, y_gate - 0.155, x_contact + 0.15, y_gate + 0.155)
        top.via1(x_contact, y_gate)
        top.box("m2", x_contact - 0.1, y_line - 0.145, x_contact + 0.1, y_gate + 0.145)
        top.via2(x_contact, y_line)
        top.box("m3", -1.0, y_line - 0.1, x_contact + 0.145, y_line + 0.1)
        top.pin("m3", wordline, -1.0, y_line - 0.1, -0.6, y_line + 0.1)

    # RRBL from the replica column over the strip tops
    top.box("m2", replica_left + TRACK_RBL - 0.1, array_top, replica_left + TRACK_RBL + 0.1, y_rrbl + 0.1)
    top.box("m2", replica_left + TRACK_RBL - 0.1, y_rrbl - 0.1, strips1[-1] + 0.145, y_rrbl + 0.1)
    top.pin("m2", "RRBL", replica_left + TRACK_RBL - 0.1, -1.2, replica_left + TRACK_RBL + 0.1, -0.8)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw lvr_core as GDS.")
    parser.add_argument("-o", "--output", default="build/gds/lvr_core.gds")
    args = parser.parse_args(argv)

    library = draw_core()
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output))
    top = library.top_level()[0]
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"lvr_core: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2; "
          f"bitcell {W:.2f} x {H:.2f} um, {W * H:.2f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())

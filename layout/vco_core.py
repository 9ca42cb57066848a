#!/usr/bin/env python3
###############################################################################
# vco_core.py  drawn VCO core from the kit's PCells
###############################################################################
# Usage: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout $PYTHON_EXE layout/vco_core.py OUT.gds
# Device sizes are read from spice/vco_core.spice, so the drawing follows the schematic; the
# placement and wiring below are written for its topology. Coordinates are in um.

import os
import re
import sys

PDK_PY = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path.insert(0, PDK_PY)
sys.path.insert(0, os.path.join(PDK_PY, "pycell4klayout-api", "source", "python"))

import klayout.db as db      # noqa: E402
import sg13g2_pycell_lib     # noqa: E402,F401  (registers the SG13_dev library)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

#==== layers ==================================================================
LAYERS = {
    "Activ":     1,
    "GatPoly":   5,
    "Cont":      6,
    "Metal1":    8,
    "Metal2":    10,
    "Metal3":    30,
    "NWell":     31,
    "Metal4":    50,
    "Metal5":    67,
    "TopMetal1": 126,
}
PIN_PURPOSE  = 2
TEXT_PURPOSE = 25


def um(value):
    # snap to the kit's 5 nm drawing grid
    return int(round(value * 200)) * 5


#==== sizes from the schematic ================================================
def read_sizes(path):
    sizes = {}
    for line in open(path):
        if not line.startswith("X"):
            continue
        words = line.split()
        params = {}
        for word in words[1:]:
            match = re.fullmatch(r"(w|l|ng)=([0-9.]+)(u?)", word)
            if match:
                params[match.group(1)] = float(match.group(2))
        sizes[words[0]] = params
    return sizes


S = read_sizes(os.path.join(ROOT, "spice", "vco_core.spice"))
PAIR_NG   = 2                                   # unit of the pair: two fingers
PAIR_FW   = S["XMR1"]["w"] / S["XMR1"]["ng"]
PAIR_L    = S["XMR1"]["l"]
PAIR_UNITS = round(S["XM1"]["w"] / S["XMR1"]["w"])
TAIL_NG   = int(S["XMTR"]["ng"])
TAIL_FW   = S["XMTR"]["w"] / S["XMTR"]["ng"]
TAIL_L    = S["XMTR"]["l"]
TAIL_UNITS = round(S["XMT"]["w"] / S["XMTR"]["w"])
SW_FW     = S["XSW0"]["w"] / S["XSW0"]["ng"]
SW_L      = S["XSW0"]["l"]
SW_NG     = [int(S[f"XSW{k}"]["ng"]) for k in range(4)]
MIM_UNIT  = S["XCA0_0"]["w"]
MIM_CC    = S["XCC1"]["w"]
MIM_CT    = S["XCT"]["w"]
MIM_CTR   = S["XCTR"]["w"]
MIM_CREP  = S["XCREP"]["w"]
MIM_CF    = S["XCF"]["w"]
RB        = S["XRB1"]
RP        = S["XRPA0"]
INV_P     = S["XIP0"]
INV_N     = S["XIN0"]
assert PAIR_UNITS == 10 and TAIL_UNITS == 10, "the drawing is written for ten units a side"


#==== drawing helpers =========================================================
class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.cells = {}

    def layer(self, name, purpose=0):
        return self.layout.layer(LAYERS[name], purpose)

    def box(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layer(name)).insert(
            db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def hwire(self, name, x1, x2, y, width):
        x1, x2 = self.least_area(min(x1, x2) - width / 2, max(x1, x2) + width / 2, width)
        self.box(name, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, name, x, y1, y2, width):
        y1, y2 = self.least_area(min(y1, y2) - width / 2, max(y1, y2) + width / 2, width)
        self.box(name, x - width / 2, y1, x + width / 2, y2)

    @staticmethod
    def least_area(a, b, width):
        # a short stub is lengthened about its middle to the metals' minimum area
        need = 0.16 / width
        if b - a < need:
            middle = (a + b) / 2
            a, b = middle - need / 2, middle + need / 2
        return a, b

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"PCell {name} {params} was not created")
            self.cells[key] = cell
        return self.cells[key]

    def place(self, name, params, x, y, rotation=0):
        cell = self.pcell(name, params)
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(rotation, False, um(x), um(y))))

    def via(self, bottom, top, x, y, rotate=False):
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": 1, "vn_rows": 1}
        if top == "TopMetal1":
            params.update({"vt1_columns": 1, "vt1_rows": 1})
        self.place("via_stack", params, x, y, 1 if rotate else 0)
        # intermediate pads of a stack are below the minimum metal area: widen them
        order = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
        if bottom in order:
            first = order.index(bottom) + 1
            last = order.index(top) if top in order else len(order)
            for name in order[first:last]:
                self.box(name, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def label(self, net, metal, x1, y1, x2, y2):
        pin = self.layer(metal, PIN_PURPOSE)
        text = self.layer(metal, TEXT_PURPOSE)
        self.top.shapes(pin).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))
        self.top.shapes(text).insert(db.Text(net, db.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2))))


d = Drawing("vco_core")
TRACK = 0.36         # Metal2 tracks over the fingers
GTRACK = 0.28        # Metal2 gate tracks
RAIL = 0.5           # Metal3 rails
BUS = 0.3            # Metal4 buses and Metal3 bit lines
DUMMY = ("VSS", "VSS", "VSS")


#==== MOS rows ================================================================
def mos_row(x0, y0, finger_w, length, units, slots, gate_slots, tie_y, gap=1.0):
    """Unit transistors in a row, each (ng, drain, gate, source).

    Strips reach Metal2 tracks over the fingers (one a slot), gates a poly bar under the row
    and a Metal1 drop to a Metal2 gate track below it. A dummy (all nets VSS) gets one Metal1
    plate over its strips and gate down to the substrate tie at tie_y. Returns the tracks, as
    {net: [(x1, x2, y), ...]}, and the row's right edge.
    """
    pitch = length + 0.38
    n_slots = max(slots.values()) + 1
    slot_y = [y0 + (k + 0.5) * finger_w / n_slots for k in range(n_slots)]
    gate_y = {k: y0 - 1.0 - 0.6 * k for k in set(gate_slots.values())}
    hits = {}
    x = x0
    for ng, drain, gate, source in units:
        width = ng * pitch + 0.30
        d.place("nmos", {"w": f"{finger_w * ng:.4g}u", "l": f"{length:.4g}u", "ng": str(ng)}, x, y0)
        gx1 = x + 0.34
        gx2 = x + 0.34 + (ng - 1) * pitch + length
        xc = (gx1 + gx2) / 2
        d.box("GatPoly", gx1, y0 - 0.48, gx2, y0 - 0.18)
        d.via("GatPoly", "Metal1", xc, y0 - 0.33)
        if (drain, gate, source) == DUMMY:
            d.box("Metal1", x + 0.07, tie_y - 0.3, x + width - 0.07, y0 + finger_w)
        else:
            for i in range(ng + 1):
                net = source if i % 2 == 0 else drain
                xs = x + 0.15 + i * pitch
                d.via("Metal1", "Metal2", xs, slot_y[slots[net]], rotate=True)
                hits.setdefault(("sd", slots[net]), []).append((xs, net))
            k = gate_slots[gate]
            d.box("Metal1", xc - 0.13, gate_y[k] - 0.15, xc + 0.13, y0 - 0.25)
            d.via("Metal1", "Metal2", xc, gate_y[k], rotate=True)
            hits.setdefault(("g", k), []).append((xc, gate))
        x += width + gap

    tracks = {}
    for (kind, k), points in hits.items():
        y = slot_y[k] if kind == "sd" else gate_y[k]
        points.sort()
        group = [points[0]]
        for point in points[1:] + [None]:
            if point is not None and point[1] == group[0][1]:
                group.append(point)
                continue
            tracks.setdefault(group[0][1], []).append((group[0][0], group[-1][0], y))
            if point is not None:
                group = [point]
    for net, spans in tracks.items():
        for x1, x2, y in spans:
            d.hwire("Metal2", x1, x2 + (0.5 if x2 - x1 < 0.5 else 0), y,
                    TRACK if y > y0 else GTRACK)
    return tracks, x - gap


def extend(spans_y, x_to, width=TRACK):
    # carry a Metal2 track out to a Metal3 rail and drop a via on the rail
    x1, x2, y = spans_y
    d.hwire("Metal2", min(x1, x_to), max(x2, x_to), y, width)
    d.via("Metal2", "Metal3", x_to, y, rotate=True)


def tie(x1, y1, x2, y2):
    d.place("ptap1", {"w": f"{x2 - x1:.4g}u", "l": f"{y2 - y1:.4g}u"}, x1, y1)


def mim(x, y, size):
    # cap_cmim with its MIM's lower left corner at (x, y)
    d.place("cmim", {"w": f"{size:.4g}u", "l": f"{size:.4g}u"}, x, y)


#==== floorplan ================================================================
X0 = 6.0                 # left edge of the tail row
TAIL_Y = 2.0
PAIR_Y = (13.0, 20.5)
TAPS = [(-1.7, -0.7), (7.5, 8.5), (17.0, 18.0), (24.5, 25.5)]

tail_pitch = TAIL_NG * (TAIL_L + 0.38) + 0.30
tail_w = 13 * tail_pitch + 12 * 0.6
XC = X0 + tail_w / 2                         # vertical axis of the whole core
VSS_L, VSS_R = X0 - 2.0, X0 + tail_w + 2.0   # Metal3 VSS rails


def mirror(x):
    return 2 * XC - x


#==== tail: ten MT units, MTR in the middle, a dummy at each end =================
T = (TAIL_NG, "CS", "REP", "VSS")
TR = (TAIL_NG, "CSR", "REP", "VSS")
TD = (TAIL_NG,) + DUMMY
tail, _ = mos_row(X0, TAIL_Y, TAIL_FW, TAIL_L, [TD] + [T] * 5 + [TR] + [T] * 5 + [TD],
                  {"VSS": 0, "CS": 1, "CSR": 2}, {"REP": 0}, TAPS[0][1], gap=0.6)

#==== pair and replica, common centroid in two rows =============================
# A = M1 (TP, GP), B = M2 (TN, GN), R = MR1 or MR2 on REP and CSR, in the middle column
A = (PAIR_NG, "TP", "GP", "CS")
B = (PAIR_NG, "TN", "GN", "CS")
R1 = (PAIR_NG, "REP", "GP", "CSR")
R2 = (PAIR_NG, "REP", "GN", "CSR")
PD = (PAIR_NG,) + DUMMY
PAIR_SLOTS = {"CS": 0, "TP": 1, "TN": 2, "CSR": 3, "REP": 4}
pair_pitch = PAIR_NG * (PAIR_L + 0.38) + 0.30
pair_x0 = XC - (13 * pair_pitch + 12 * 1.0) / 2
pair_x2 = mirror(pair_x0)
rows = [[PD, A, B, A, B, A, R1, B, A, B, A, B, PD],
        [PD, B, A, B, A, B, R2, A, B, A, B, A, PD]]
pair = [mos_row(pair_x0, y, PAIR_FW, PAIR_L, row, PAIR_SLOTS, {"GP": 0, "GN": 1}, tie_y)[0]
        for y, row, tie_y in zip(PAIR_Y, rows, (TAPS[1][1], TAPS[2][1]))]

#==== substrate ties and VSS rails ==============================================
for y1, y2 in TAPS:
    tie(VSS_L - 0.5, y1, VSS_R + 0.5, y2)
    for x in (VSS_L, VSS_R):
        d.via("Metal1", "Metal3", x, (y1 + y2) / 2)
d.label("VSS", "Metal1", X0, TAPS[0][0] + 0.1, X0 + 2, TAPS[0][1] - 0.1)

#==== rails from the pair rows =================================================
# TP and GN leave on the left, TN and GP on the right, CS on both sides.
CS_L, GN_L, TP_L = pair_x0 - 1.0, pair_x0 - 2.2, pair_x0 - 3.4
CS_R, GP_R, TN_R = mirror(CS_L), mirror(GN_L), mirror(TP_L)
for tracks in pair:
    extend(tracks["TP"][0], TP_L)
    extend(tracks["TN"][0], TN_R)
    extend(tracks["CS"][0], CS_L)
    extend(tracks["CS"][0], CS_R)
    extend(tracks["GN"][0], GN_L, GTRACK)
    extend(tracks["GP"][0], GP_R, GTRACK)
extend(tail["VSS"][0], VSS_L)
extend(tail["VSS"][0], VSS_R)
extend(tail["CS"][0], CS_L)
extend(tail["CS"][0], CS_R)
for x in (CS_L, CS_R):
    d.vwire("Metal3", x, tail["CS"][0][2], pair[1]["CS"][0][2], RAIL)
top_pair = pair[1]
d.vwire("Metal3", TP_L, pair[0]["TP"][0][2], 26.6, RAIL)
d.vwire("Metal3", TN_R, pair[0]["TN"][0][2], 26.6, RAIL)
d.vwire("Metal3", GN_L, pair[0]["GN"][0][2], 25.0, RAIL)
d.vwire("Metal3", GP_R, pair[0]["GP"][0][2], 25.0, RAIL)

# REP and CSR: Metal3 lines over the middle column, from the replica units to the tail
rep_x = pair[0]["REP"][0][0]
csr_x = pair[0]["CSR"][0][0]
for tracks in pair:
    d.via("Metal2", "Metal3", rep_x, tracks["REP"][0][2], rotate=True)
    d.via("Metal2", "Metal3", csr_x, tracks["CSR"][0][2], rotate=True)
REP_TOP = 51.0
CSR_TOP = 29.0
d.vwire("Metal3", rep_x, tail["REP"][0][2], REP_TOP, 0.28)
d.vwire("Metal3", csr_x, tail["CSR"][0][2], CSR_TOP, 0.28)
d.via("Metal2", "Metal3", rep_x, tail["REP"][0][2], rotate=True)
d.via("Metal2", "Metal3", csr_x, tail["CSR"][0][2], rotate=True)
d.label("REP", "Metal3", rep_x - 0.14, 10.0, rep_x + 0.14, 11.0)

#==== tail cap CT under the rows ===============================================
CT_Y = -6.4 - MIM_CT
mim(X0, CT_Y, MIM_CT)
for x in (CS_L, CS_R):
    d.vwire("Metal3", x, tail["CS"][0][2], -3.6, RAIL)
    d.via("Metal3", "TopMetal1", x, -3.6)
    d.box("TopMetal1", x - 0.82, -3.6, x + 0.82, -6.6)
for x in (VSS_L, VSS_R):
    d.vwire("Metal3", x, -7.0, 50.0, RAIL)
    d.via("Metal3", "Metal5", x, -7.0)
    d.hwire("Metal5", x, X0 + 1.0 if x < XC else X0 + MIM_CT - 1.0, -7.0, 0.6)

#==== REP and CSR caps, bias resistors ===========================================
CAP_Y = 31.5
CREP_X = XC - 1.25 - MIM_CREP
CTR_X = XC + 1.25
mim(CREP_X, CAP_Y, MIM_CREP)
mim(CTR_X, CAP_Y, MIM_CTR)
# REP: tab up from CREP, over to the REP line, above CTR
d.via("Metal3", "TopMetal1", rep_x, REP_TOP)
d.box("TopMetal1", CREP_X + MIM_CREP - 2.2, CAP_Y + MIM_CREP - 0.5, CREP_X + MIM_CREP, REP_TOP + 0.82)
d.box("TopMetal1", CREP_X + MIM_CREP - 2.2, REP_TOP - 0.82, rep_x + 0.82, REP_TOP + 0.82)
# CSR: pad under the caps, tab right and up into CTR
d.via("Metal3", "TopMetal1", csr_x, CSR_TOP)
d.box("TopMetal1", csr_x - 0.82, CSR_TOP - 0.82, CTR_X + 2.0, CSR_TOP + 0.82)
d.box("TopMetal1", CTR_X + 0.3, CSR_TOP - 0.82, CTR_X + 2.0, CAP_Y + 0.6)
# bottom plates to the VSS rails
for x_plate, x_rail in ((CREP_X + 0.5, VSS_L), (CTR_X + MIM_CTR - 0.5, VSS_R)):
    d.hwire("Metal5", x_plate, x_rail, CAP_Y + 6.5, 0.6)
    d.via("Metal3", "Metal5", x_rail, CAP_Y + 6.5)

# gate-bias resistors, horizontal under the caps: GN/GP at the outer ends, VBIAS in the middle
RB_Y = 27.25
rb2_x = XC - 2.0 - RB["l"]
rb1_x = XC + 2.0
for x in (rb2_x, rb1_x):
    d.place("rppd", {"w": f"{RB['w']:.4g}u", "l": f"{RB['l']:.4g}u"}, x + RB["l"], RB_Y, 1)
pad_gn = rb2_x - 0.28
pad_vb2 = rb2_x + RB["l"] + 0.28
pad_vb1 = rb1_x - 0.28
pad_gp = rb1_x + RB["l"] + 0.28
RB_C = RB_Y + RB["w"] / 2
d.via("Metal1", "Metal4", pad_gn, RB_C)
d.via("Metal1", "Metal4", pad_gp, RB_C)
d.via("Metal1", "Metal4", pad_vb2, RB_C)
d.via("Metal1", "Metal2", pad_vb1, RB_C)
d.hwire("Metal2", pad_vb2, pad_vb1, RB_C, 0.28)
d.label("VBIAS", "Metal2", pad_vb1 - 1.0, RB_C - 0.1, pad_vb1 - 0.6, RB_C + 0.1)

#==== gate coupling caps beside the rows ===========================================
CC_Y = 16.0
CC2_X = X0 - 17.2
CC1_X = mirror(CC2_X) - MIM_CC
mim(CC2_X, CC_Y, MIM_CC)
mim(CC1_X, CC_Y, MIM_CC)
GJOG_Y = 25.0
GN_CC = CC2_X + MIM_CC - 2.0
GP_CC = mirror(GN_CC)
d.via("Metal3", "Metal4", GN_L, GJOG_Y)
d.via("Metal3", "Metal4", GP_R, GJOG_Y)
d.hwire("Metal4", GN_CC, GN_L, GJOG_Y, 0.3)
d.hwire("Metal4", GP_R, GP_CC, GJOG_Y, 0.3)
for x in (GN_CC, GP_CC):
    d.vwire("Metal4", x, GJOG_Y, CC_Y + MIM_CC + 0.3, 0.3)
    d.via("Metal4", "Metal5", x, CC_Y + MIM_CC + 0.3)
d.vwire("Metal4", pad_gn, RB_C, GJOG_Y, 0.3)
d.vwire("Metal4", pad_gp, RB_C, GJOG_Y, 0.3)

# TP and TN: Metal3 rail to TopMetal1, a strip up to the bank, a bridge to the coupling cap
STRIP_L = X0 + 3.24
STRIP_R = mirror(STRIP_L)
ARRAY_Y = 65.5
for rail, strip, cap_edge in ((TP_L, STRIP_L, CC2_X + MIM_CC - 0.5), (TN_R, STRIP_R, CC1_X + 0.5)):
    d.via("Metal3", "TopMetal1", rail, 26.6)
    d.box("TopMetal1", rail, 25.78, strip, 27.42)
    d.box("TopMetal1", strip - 0.82, 19.0, strip + 0.82, ARRAY_Y + 1.0)
    d.box("TopMetal1", cap_edge, 19.0, strip, 21.0)

# VBIAS: Metal4 from the middle of the resistors to the inverters on the left
VB_Y = 28.3
INV_X0 = X0 - 8.0
VB_X = INV_X0 - 10.5
d.vwire("Metal4", pad_vb2, RB_C, VB_Y, 0.3)
d.hwire("Metal4", VB_X, pad_vb2, VB_Y, 0.3)
d.via("Metal3", "Metal4", VB_X, VB_Y)

#==== band switches ==============================================================
SW_Y = 53.5
sw_order = [3, 2, 1, 0]
sw_units = [(SW_NG[k], f"A{k}", f"B{k}", f"BN{k}") for k in sw_order]
sw_slots = {}
for k in range(4):
    sw_slots[f"BN{k}"] = 0
    sw_slots[f"A{k}"] = 1
sw_w = sum(n * (SW_L + 0.38) + 0.30 for n in SW_NG) + 3 * 1.0
switch, _ = mos_row(XC - sw_w / 2, SW_Y, SW_FW, SW_L, sw_units, sw_slots,
                    {f"B{k}": k for k in range(4)}, 0.0)
for y1, y2 in ((49.3, 50.0), (57.5, 58.2)):
    tie(XC - sw_w / 2 - 0.5, y1, XC + sw_w / 2 + 0.5, y2)
d.box("Metal1", VSS_L - 0.3, 49.3, XC - sw_w / 2, 50.0)
d.box("Metal1", VSS_R + 0.3, 49.3, XC + sw_w / 2, 50.0)
d.via("Metal1", "Metal3", VSS_L, 49.65)
d.via("Metal1", "Metal3", VSS_R, 49.65)
d.box("Metal1", XC - sw_w / 2 - 0.5, 49.3, XC - sw_w / 2 - 0.2, 58.2)

#==== bank arrays ================================================================
# 4 x 4 places a side, common centroid by bit; one place is left empty
GRID = [[3, 2, 1, 3],
        [2, 3, 3, 0],
        [None, 3, 3, 2],
        [3, 1, 2, 3]]
PLATE = MIM_UNIT + 1.2
PITCH = PLATE + 1.0
ARR_X = X0 - 3.0
A_BUS = [ARRAY_Y - 0.9 - 0.8 * k for k in range(4)]
BN_BUS = [ARRAY_Y - 4.1 - 0.8 * k for k in range(4)]
bit_lines = []            # x of every Metal3 bit line, for the switch risers

def bank(side):
    xs = {k: [] for k in range(4)}
    for r in range(4):
        for c in range(4):
            k = GRID[r][c]
            if k is None:
                continue
            px = ARR_X + PITCH * c
            py = ARRAY_Y + PITCH * r
            line_x = px + 0.45 + 0.8 * k
            if side == "BN":
                px = mirror(px + PLATE)
                line_x = mirror(line_x)
            mim(px + 0.6, py + 0.6, MIM_UNIT)
            d.via("Metal3", "Metal5", line_x, py + 0.3)
            xs[k].append((line_x, py + 0.3))
    for k, points in xs.items():
        bus_y = A_BUS[k] if side == "A" else BN_BUS[k]
        for x in sorted(set(p[0] for p in points)):
            top = max(p[1] for p in points if p[0] == x)
            d.vwire("Metal3", x, bus_y, top, BUS)
            d.via("Metal3", "Metal4", x, bus_y)
            bit_lines.append(x)
    return {k: [p[0] for p in points] for k, points in xs.items()}

bank_a = bank("A")
bank_bn = bank("BN")
ARR_TOP = ARRAY_Y + 3 * PITCH + PLATE
d.box("TopMetal1", ARR_X, ARRAY_Y, ARR_X + 3 * PITCH + PLATE, ARR_TOP)
d.box("TopMetal1", mirror(ARR_X), ARRAY_Y, mirror(ARR_X + 3 * PITCH + PLATE), ARR_TOP)
d.label("TP", "TopMetal1", ARR_X + 1, ARRAY_Y + 1, ARR_X + 3, ARRAY_Y + 3)
d.label("TN", "TopMetal1", mirror(ARR_X + 3), ARRAY_Y + 1, mirror(ARR_X + 1), ARRAY_Y + 3)


def free_x(x1, x2):
    # a riser position on a switch track, clear of every bit line
    candidates = [x1 + i * 0.05 for i in range(int((x2 - x1) / 0.05) + 1)]
    for x in candidates:
        if all(abs(x - b) >= 0.75 for b in bit_lines):
            return x
    raise RuntimeError(f"no riser place between {x1} and {x2}")


#==== pull resistors and their buses ===============================================
RP_Y = ARRAY_Y - 4.5
BB_Y = [ARR_TOP + MIM_CF + 8.0 + 0.8 * k for k in range(4)]
rpa_x = [INV_X0 - 5.0 - 1.5 * k for k in range(4)]
rpb_x = [mirror(x) - RP["w"] for x in rpa_x]
for k in range(4):
    for x, bus_y, net in ((rpa_x[k], A_BUS[k], "A"), (rpb_x[k], BN_BUS[k], "BN")):
        d.place("rppd", {"w": f"{RP['w']:.4g}u", "l": f"{RP['l']:.4g}u"}, x, RP_Y)
        xm = x + RP["w"] / 2
        d.via("Metal1", "Metal3", xm, RP_Y - 0.28)
        d.vwire("Metal3", xm, RP_Y - 0.28, bus_y, BUS)
        d.via("Metal3", "Metal4", xm, bus_y)
        d.via("Metal1", "Metal3", xm, RP_Y + RP["l"] + 0.28)
        d.vwire("Metal3", xm, RP_Y + RP["l"] + 0.28, BB_Y[k], BUS)
        d.via("Metal3", "Metal4", xm, BB_Y[k])

# switch risers to the buses
for k in range(4):
    a_x1, a_x2, a_y = switch[f"A{k}"][0]
    b_x1, b_x2, b_y = switch[f"BN{k}"][0]
    xa = free_x(a_x1, a_x2)
    xb = free_x(b_x1, b_x2)
    d.via("Metal2", "Metal3", xa, a_y, rotate=True)
    d.via("Metal2", "Metal3", xb, b_y, rotate=True)
    d.vwire("Metal3", xa, a_y, A_BUS[k], BUS)
    d.vwire("Metal3", xb, b_y, BN_BUS[k], BUS)
    d.via("Metal3", "Metal4", xa, A_BUS[k])
    d.via("Metal3", "Metal4", xb, BN_BUS[k])
    a_ends = bank_a[k] + [xa, rpa_x[k] + RP["w"] / 2]
    b_ends = bank_bn[k] + [xb, rpb_x[k] + RP["w"] / 2]
    d.hwire("Metal4", min(a_ends), max(a_ends), A_BUS[k], BUS)
    d.hwire("Metal4", min(b_ends), max(b_ends), BN_BUS[k], BUS)

#==== fixed tank cap above the bank ================================================
CF_Y = ARR_TOP + 4.5
CF_X = XC - MIM_CF / 2
mim(CF_X, CF_Y, MIM_CF)
d.box("TopMetal1", CF_X + 0.05, ARR_TOP - 1.0, CF_X + 2.3, CF_Y + 1.0)
d.box("Metal5", XC + 3.0, CF_Y - 0.3, XC + 4.0, ARR_TOP + 0.8)
d.via("Metal5", "TopMetal1", XC + 3.5, ARR_TOP + 1.1)
d.box("TopMetal1", XC + 2.68, ARR_TOP - 0.5, XC + 4.32, ARR_TOP + 1.92)

#==== band-bit inverters, on VBIAS ==================================================
INV_NY = 47.5
INV_PY = 54.0
inv_x = [INV_X0 - 3.0 * k for k in range(4)]
tie(inv_x[3] - 1.0, 46.0, VSS_L + 0.3, 46.8)
d.via("Metal1", "Metal3", VSS_L, 46.4)
d.box("NWell", inv_x[3] - 2.6, INV_PY - 0.6, inv_x[0] + 1.4, INV_PY + 2.6)
d.place("ntap1", {"w": "1u", "l": "1u"}, inv_x[3] - 2.2, INV_PY + 0.2)
d.box("Metal1", inv_x[3] - 2.15, INV_PY + 0.3, inv_x[3] - 1.25, INV_PY + 2.0)
d.box("Metal1", inv_x[3] - 2.2, INV_PY + 1.4, inv_x[0] + 0.23, INV_PY + 2.0)
d.vwire("Metal3", VB_X, VB_Y, INV_PY + 1.7, 0.28)
d.via("Metal1", "Metal3", VB_X, INV_PY + 1.7)
for k, x in enumerate(inv_x):
    d.place("nmos", {"w": f"{INV_N['w']:.4g}u", "l": f"{INV_N['l']:.4g}u", "ng": "1"}, x, INV_NY)
    d.place("pmos", {"w": f"{INV_P['w']:.4g}u", "l": f"{INV_P['l']:.4g}u", "ng": "1"}, x, INV_PY)
    d.box("GatPoly", x + 0.34, INV_NY + INV_N["w"], x + 0.47, INV_PY)
    g_y = switch[f"B{k}"][0][2]
    d.box("GatPoly", x + 0.005, g_y - 0.15, x + 0.47, g_y + 0.15)
    d.via("GatPoly", "Metal1", x + 0.155, g_y)
    d.via("Metal1", "Metal2", x + 0.155, g_y, rotate=True)
    d.box("Metal1", x + 0.025, g_y - 0.2, x + 0.285, g_y + 0.2)
    d.hwire("Metal2", x + 0.155, switch[f"B{k}"][0][0], g_y, GTRACK)
    d.label(f"B{k}", "Metal2", x + 0.6, g_y - 0.1, x + 1.0, g_y + 0.1)
    # sources to the tie and the VBIAS bar, drains joined for the output
    d.box("Metal1", x + 0.07, 46.5, x + 0.23, INV_NY + 0.2)
    d.box("Metal1", x + 0.07, INV_PY + 0.8, x + 0.23, INV_PY + 1.5)
    d.box("Metal1", x + 0.58, INV_NY + 0.1, x + 0.74, INV_PY + 0.9)
    d.via("Metal1", "Metal3", x + 0.66, 49.2)
    d.vwire("Metal3", x + 0.66, 49.2, BB_Y[k], BUS)
    d.via("Metal3", "Metal4", x + 0.66, BB_Y[k])
    d.hwire("Metal4", rpa_x[k] + RP["w"] / 2, rpb_x[k] + RP["w"] / 2, BB_Y[k], BUS)

# VDD has no device in the core: a labelled stub keeps the port
d.box("Metal2", VSS_L - 4.0, 10.0, VSS_L - 3.0, 10.4)
d.label("VDD", "Metal2", VSS_L - 4.0, 10.0, VSS_L - 3.0, 10.4)

d.layout.write(sys.argv[1] if len(sys.argv) > 1 else "vco_core.gds")

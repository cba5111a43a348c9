#!/usr/bin/env python3
# ----------------------------------------------------------------------
# lv_pga.py  common-centroid layout of the PGA cell
# ----------------------------------------------------------------------
import argparse

import gdstk

LAYER = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}
PIN = {"met1": (68, 16, 5), "met4": (71, 16, 5)}

# ======================================================================
# Rules and pitches (um)
# ======================================================================

W       = 4.0    # finger width, every device
L       = 0.15
SD      = 0.29   # contacted source or drain
P       = SD + L
CUT     = 0.17
ENDCAP  = 0.13
TAPW    = 0.41
GAP_TAP = 0.30   # diffusion to tap, implants abut halfway
GAP_DIF = 0.27
TAP_DUMMY = 0.70   # dummy row to tap row, clears the poly contacts
IMP     = 0.15   # implant beyond diffusion

# gate contact rows, as distance from the diffusion edge
HEAD = {"A": 0.32, "B": 0.86}
HEAD_H = 0.33    # poly head height, licon plus 0.08 each side
HEAD_W = 0.27

# slot frame in x: tap column at 0, island, strip, island
XS      = TAPW + GAP_TAP + 2 * SD + L + GAP_DIF   # strip origin
SLOT_X  = TAPW + 2 * GAP_TAP + 2 * (2 * SD + L) + 2 * GAP_DIF + 8 * P + SD
TAP_LI  = ((TAPW - CUT) / 2, (TAPW + CUT) / 2)      # li of a tap column

# slot frame in y, unflipped: transconductor strip, channel, cascode strip
Y_BOT   = 0.0
Y_MID   = 4.0
Y_TOP   = 6.0
Y_END   = 10.0
D_LINES = [4.35, 4.99, 5.63]

H_GG    = 2.28   # GP/GN channel between two transconductor strips
LINE_P  = 0.64   # met3 gate line pitch
LINE_W  = 0.34
GG_W    = 0.26   # GP and GN lines, narrow against their mutual coupling

# met2 tracks (centre, width); odd rows exchange the two outputs so that
# each output meets the same neighbours over the array
TRACK = {
    "bottom": {"VSSI": (0.80, 1.10), "OUTP": (2.05, 0.50), "OUTN": (2.95, 0.50)},
    "top":    {"OUTP": (6.80, 0.50), "OUTN": (7.70, 0.50),
               "DA": (8.55, 0.30), "DB": (9.20, 0.30)},
}




def track(row, strip, net):
    if row % 2 and net in ("OUTP", "OUTN"):
        net = "OUTN" if net == "OUTP" else "OUTP"
    return TRACK[strip][net]


# ======================================================================
# Floor plan
# ======================================================================

ROWS, COLS = 4, 4
GROUP = {}
for r in range(ROWS):
    for c in range(COLS):
        if (r + c) % 2 == 0:
            GROUP[r, c] = 3
for pos in [(0, 1), (1, 0), (2, 3), (3, 2)]:
    GROUP[pos] = 2
for pos in [(1, 2), (2, 1)]:
    GROUP[pos] = 1
GROUP[0, 3] = 0
GROUP[3, 0] = None   # spare slot, every terminal on VSS

GATE_PORTS = ["P3", "P2", "P1", "P0", "N3", "N2", "N1", "N0",
              "D3", "D2", "D1", "D0"]


def snap(v):
    return round(v / 0.005) * 0.005


class Frame:
    """Maps slot coordinates to the cell, optionally mirrored in y."""

    def __init__(self, x0, y0, flip=False):
        self.x0, self.y0, self.s = x0, y0, (-1 if flip else 1)

    def x(self, v):
        return self.x0 + v

    def y(self, v):
        return self.y0 + self.s * v


class Canvas:
    def __init__(self, name):
        self.lib = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.lib.new_cell(name)

    def box(self, layer, x0, y0, x1, y1, f=None):
        if f is not None:
            x0, x1, y0, y1 = f.x(x0), f.x(x1), f.y(y0), f.y(y1)
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise ValueError(f"empty {layer} box at {x0},{y0}")
        lay, dt = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=lay, datatype=dt))

    def cut(self, layer, xc, yc, size, f=None):
        h = size / 2
        self.box(layer, xc - h, yc - h, xc + h, yc + h, f)

    def cut_row(self, layer, size, space, x0, x1, yc, f=None):
        """Centres as many cuts as fit between x0 and x1."""
        n = max(1, int((x1 - x0 + space) // (size + space)))
        span = n * size + (n - 1) * space
        start = (x0 + x1) / 2 - span / 2 + size / 2
        for k in range(n):
            self.cut(layer, start + k * (size + space), yc, size, f)

    def cut_col(self, layer, size, space, xc, y0, y1, f=None):
        n = max(1, int((y1 - y0 + space) // (size + space)))
        span = n * size + (n - 1) * space
        start = (y0 + y1) / 2 - span / 2 + size / 2
        for k in range(n):
            self.cut(layer, xc, start + k * (size + space), size, f)

    def pin(self, metal, name, x0, y0, x1, y1):
        self.box(metal, x0, y0, x1, y1)
        lay, dt, tt = PIN[metal]
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                      layer=lay, datatype=dt))
        self.cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2),
                                  layer=lay, texttype=tt))

    # ---- stacked contacts --------------------------------------------
    def via1(self, xc, yc, f=None):
        self.box("met1", xc - 0.13, yc - 0.17, xc + 0.13, yc + 0.17, f)
        self.cut("via1", xc, yc, 0.15, f)
        self.box("met2", xc - 0.14, yc - 0.17, xc + 0.14, yc + 0.17, f)

    def mcon_via1(self, xc, yc, f=None):
        self.cut("mcon", xc, yc, CUT, f)
        self.via1(xc, yc, f)

    def via2(self, xc, yc, f=None):
        self.box("met2", xc - 0.14, yc - 0.185, xc + 0.14, yc + 0.185, f)
        self.cut("via2", xc, yc, 0.2, f)
        self.box("met3", xc - 0.17, yc - 0.17, xc + 0.17, yc + 0.17, f)

    def via3(self, xc, yc, f=None):
        self.box("met3", xc - 0.2, yc - 0.17, xc + 0.2, yc + 0.17, f)
        self.cut("via3", xc, yc, 0.2, f)
        self.box("met4", xc - 0.17, yc - 0.17, xc + 0.17, yc + 0.17, f)


# ======================================================================
# Devices
# ======================================================================

def region_x(k):
    """Left edge of source/drain region k of a strip."""
    return XS + k * P


def gate_x(k):
    """Centre of gate k, between regions k-1 and k."""
    return XS + k * P - L / 2


def sd_contacts(cv, f, xl, y0, y1, metal=True):
    """Licons, li and, optionally, mcons and a met1 column on one region."""
    xc = xl + SD / 2
    cv.cut_col("licon", CUT, CUT, xc, y0 + 0.215, y1 - 0.215, f)
    cv.box("li", xc - 0.085, y0 + 0.135, xc + 0.085, y1 - 0.135, f)
    if metal:
        cv.cut_col("mcon", CUT, 0.19, xc, y0 + 0.295, y1 - 0.295, f)
        cv.box("met1", xc - 0.13, y0 + 0.235, xc + 0.13, y1 - 0.235, f)


def head(cv, f, xc, edge, out, row, pad=True):
    """Poly head with its licon at row A or B beyond a diffusion edge."""
    yc = edge + out * HEAD[row]
    cv.box("poly", xc - HEAD_W / 2, yc - HEAD_H / 2, xc + HEAD_W / 2, yc + HEAD_H / 2, f)
    cv.cut("licon", xc, yc, CUT, f)
    if pad:
        cv.box("li", xc - 0.085, yc - 0.175, xc + 0.085, yc + 0.175, f)
    return yc


def gate_poly(cv, f, xc, y0, y1, far0, far1):
    """Gate finger over diffusion y0..y1 with its extensions far0, far1."""
    cv.box("poly", xc - L / 2, y0 - far0, xc + L / 2, y1 + far1, f)


def head_reach(row):
    return HEAD[row] + HEAD_H / 2


def npc_band(cv, f, x0, x1, edge, out, reach):
    cv.box("npc", x0, edge + out * 0.135, x1, edge + out * reach, f)


def island(cv, f, xl, y0, y1, nf, tie_edge, out, tie_x0, tie_x1):
    """Dummy fingers on their own diffusion, every terminal tied to VSS.

    The regions and the gates meet in one li strap at row A beyond
    tie_edge, which runs on to the taps between tie_x0 and tie_x1.
    """
    width = (nf + 1) * SD + nf * L
    cv.box("diff", xl, y0, xl + width, y1, f)
    far = head_reach("A")
    for k in range(nf + 1):
        sd_contacts(cv, f, xl + k * P, y0, y1, metal=False)
        xc = xl + k * P + SD / 2
        if out > 0:
            cv.box("li", xc - 0.085, y1 - 0.2, xc + 0.085, tie_edge + 0.405, f)
        else:
            cv.box("li", xc - 0.085, tie_edge - 0.405, xc + 0.085, y0 + 0.2, f)
    for k in range(1, nf + 1):
        xc = xl + k * P - L / 2
        if out > 0:
            gate_poly(cv, f, xc, y0, y1, ENDCAP, far)
        else:
            gate_poly(cv, f, xc, y0, y1, far, ENDCAP)
    # gates joined by a bar at row A, one licon on each finger
    yc = tie_edge + out * HEAD["A"]
    cv.box("poly", xl + SD - 0.06, yc - HEAD_H / 2, xl + nf * P + 0.06, yc + HEAD_H / 2, f)
    for k in range(1, nf + 1):
        cv.cut("licon", xl + k * P - L / 2, yc, CUT, f)
    npc_band(cv, f, xl + SD - 0.2, xl + nf * P + 0.2, tie_edge, out, HEAD["A"] + 0.185)
    cv.box("li", tie_x0, yc - 0.085, tie_x1, yc + 0.085, f)


# ======================================================================
# Unit slot
# ======================================================================

def gate_net(a, b, cascode):
    pair = {a, b}
    if pair == {"VSSI", "DA"}:
        return "GP"
    if pair == {"VSSI", "DB"}:
        return "GN"
    if not cascode:
        return "LD"
    drain = "DA" if "DA" in pair else "DB"
    out = (pair - {drain}).pop()
    if drain == "DA":
        return "LP" if out == "OUTP" else "LN"
    return "LP" if out == "OUTN" else "LN"


def slot_nets(row, col):
    """Source/drain nets of both strips; columns mirror, rows swap outputs."""
    o1, o2 = ("OUTP", "OUTN") if row % 2 == 0 else ("OUTN", "OUTP")
    bottom = ["VSSI", "DA", o1, "DB", "VSSI", "DA", o2, "DB", "VSSI"]
    top = [o1, "DA", o2, "DB", o1, "DA", o2, "DB", o1]
    if col % 2:
        bottom.reverse()
        top.reverse()
    return bottom, top


class Slot:
    def __init__(self, row, col, frame, flipped):
        self.row, self.col, self.f, self.flipped = row, col, frame, flipped
        self.group = GROUP[row, col]
        self.bottom, self.top = slot_nets(row, col)
        # rows 0 and 1 carry GP at row A, rows 2 and 3 GN
        self.gg_row = {"GP": "A", "GN": "B"} if row < 2 else {"GP": "B", "GN": "A"}
        self.pn_stubs = []

    def net(self, name):
        """Port net of a slot terminal."""
        g = self.group
        if g is None:
            return "VSS"
        return {"LP": f"P{g}", "LN": f"N{g}", "LD": f"D{g}"}.get(name, name)


def draw_slot(cv, s):
    f = s.f
    spare = s.group is None
    xs, xe = XS, XS + 8 * P + SD

    # ---- transconductor strip, end dummies on VSSI -----------------------
    cv.box("diff", xs - P, Y_BOT, xe + P, Y_MID, f)
    cv.box("nsdm", xs - P - IMP, Y_BOT - IMP, xe + P + IMP, Y_MID + IMP, f)
    for k in range(-1, 10):
        sd_contacts(cv, f, region_x(k), Y_BOT, Y_MID)
    bottom_gates = ["VSSI"] + [gate_net(s.bottom[k - 1], s.bottom[k], False)
                              for k in range(1, 9)] + ["VSSI"]

    # ---- cascode strip and its VSS islands -------------------------------
    cv.box("diff", xs, Y_TOP, xe, Y_END, f)
    cv.box("nsdm", TAPW + GAP_TAP - IMP, Y_TOP - IMP,
           SLOT_X - GAP_TAP + IMP, Y_END + IMP, f)
    for k in range(9):
        sd_contacts(cv, f, region_x(k), Y_TOP, Y_END)
    top_gates = [gate_net(s.top[k - 1], s.top[k], True) for k in range(1, 9)]
    left_isl = TAPW + GAP_TAP
    right_isl = xe + GAP_DIF
    island(cv, f, left_isl, Y_TOP, Y_END, 1, Y_END, 1, TAP_LI[0], left_isl + 2 * SD + L)
    island(cv, f, right_isl, Y_TOP, Y_END, 1, Y_END, 1,
           right_isl + 0.2, SLOT_X + TAP_LI[1])

    # drain columns DA and DB run through the channel between the strips
    for k in range(9):
        if s.bottom[k] == s.top[k]:
            xc = region_x(k) + SD / 2
            cv.box("met1", xc - 0.13, Y_MID - 0.3, xc + 0.13, Y_TOP + 0.3, f)

    if spare:
        draw_spare_ties(cv, s)
        return

    # ---- transconductor gates: GP and GN heads toward the pair -----------
    for k in range(1, 9):
        net = bottom_gates[k]
        xc = gate_x(k)
        if net in ("GP", "GN"):
            row = s.gg_row[net]
            gate_poly(cv, f, xc, Y_BOT, Y_MID, head_reach(row), ENDCAP)
            yc = head(cv, f, xc, Y_BOT, -1, row)
            cv.cut("mcon", xc, yc, CUT, f)
            # a channel's first line lies over the upper row's A heads and its
            # second over the lower row's B heads, so the pair sits well apart
            if s.flipped:
                target = -(H_GG - HEAD["A"]) if row == "A" else yc
            else:
                target = yc if row == "A" else -(H_GG - HEAD["B"])
            lo, hi = sorted((yc, target))
            cv.box("met1", xc - 0.13, lo - 0.17, xc + 0.13, hi + 0.17, f)
            cv.cut("via1", xc, target, 0.15, f)
        else:
            gate_poly(cv, f, xc, Y_BOT, Y_MID, ENDCAP, head_reach("A"))
    gx = [gate_x(k) for k in range(1, 9) if bottom_gates[k] in ("GP", "GN")]
    npc_band(cv, f, min(gx) - 0.2, max(gx) + 0.2, Y_BOT, -1, H_GG / 2 + 0.01)

    # ---- dummy cascode gates: bars over the output regions ---------------
    yc = Y_MID + HEAD["A"]
    ld = [k for k in range(1, 9) if bottom_gates[k] == "LD"]
    for a, b in zip(ld[::2], ld[1::2]):
        cv.box("poly", gate_x(a) - L / 2, yc - HEAD_H / 2, gate_x(b) + L / 2,
               yc + HEAD_H / 2, f)
        cv.cut("licon", (gate_x(a) + gate_x(b)) / 2, yc, CUT, f)
    lx0 = (gate_x(ld[0]) + gate_x(ld[1])) / 2
    lx1 = (gate_x(ld[2]) + gate_x(ld[3])) / 2
    cv.box("li", lx0 - 0.165, yc - 0.085, lx1 + 0.165, yc + 0.085, f)
    xc4 = region_x(4) + SD / 2
    cv.mcon_via1(xc4, yc, f)
    line = D_LINES[ROW_D[s.row].index(s.net("LD"))]
    cv.box("met2", xc4 - 0.14, yc - 0.17, xc4 + 0.14, line + 0.185, f)
    cv.via2(xc4, line, f)

    # ---- end dummies: gate and outer region on VSSI ----------------------
    for k, xr in ((0, region_x(-1)), (9, region_x(9))):
        xg = gate_x(k)
        gate_poly(cv, f, xg, Y_BOT, Y_MID, ENDCAP, head_reach("A"))
        head(cv, f, xg, Y_MID, 1, "A", pad=False)
        xm = xr + SD / 2
        cv.box("li", xm - 0.085, Y_MID - 0.2, xm + 0.085, yc + 0.085, f)
        cv.box("li", min(xm - 0.085, xg - 0.165), yc - 0.085,
               max(xm + 0.085, xg + 0.165), yc + 0.085, f)
    npc_band(cv, f, XS - L / 2 - 0.2, gate_x(9) + 0.2, Y_MID, 1, HEAD["A"] + 0.185)

    # ---- cascode gates: LP at row A, LN at row B -------------------------
    for k in range(1, 9):
        xc = gate_x(k)
        row = "A" if top_gates[k - 1] == "LP" else "B"
        gate_poly(cv, f, xc, Y_TOP, Y_END, ENDCAP, head_reach(row))
        head(cv, f, xc, Y_END, 1, row, pad=False)
    x0, x1 = gate_x(1) - 0.165, gate_x(8) + 0.165
    stubs = {"A": 1, "B": 7} if s.flipped else {"A": 3, "B": 5}
    for row, net in (("A", "LP"), ("B", "LN")):
        yc = Y_END + HEAD[row]
        cv.box("li", x0, yc - 0.085, x1, yc + 0.085, f)
        xc = region_x(stubs[row]) + SD / 2
        cv.mcon_via1(xc, yc, f)
        s.pn_stubs.append((s.net(net), f.x(xc), f.y(yc)))
    npc_band(cv, f, left_isl + SD - 0.2, right_isl + SD + L + 0.2, Y_END, 1,
             HEAD["B"] + 0.185)

    # ---- source and drain straps -----------------------------------------
    for k in range(-1, 10):
        net = "VSSI" if k in (-1, 9) else s.bottom[k]
        xc = region_x(k) + SD / 2
        if net in TRACK["bottom"]:
            yc = track(s.row, "bottom", net)[0]
        if net == "VSSI":
            for dy in (-0.32, 0, 0.32):
                cv.cut("via1", xc, yc + dy, 0.15, f)
        elif net in ("OUTP", "OUTN"):
            cv.cut("via1", xc, yc, 0.15, f)
    for k in range(9):
        net = s.top[k]
        yc = track(s.row, "top", net)[0]
        cv.cut("via1", region_x(k) + SD / 2, yc, 0.15, f)
    for net in ("DA", "DB"):
        ks = [k for k in range(9) if s.top[k] == net]
        yc, w = TRACK["top"][net]
        cv.box("met2", region_x(min(ks)) + SD / 2 - 0.16, yc - w / 2,
               region_x(max(ks)) + SD / 2 + 0.16, yc + w / 2, f)


def draw_spare_ties(cv, s):
    """Spare slot: every gate on poly bars, every region on local straps."""
    f = s.f
    yc = Y_BOT - HEAD["A"]
    cv.box("poly", gate_x(0) - L / 2, yc - HEAD_H / 2, gate_x(9) + L / 2, yc + HEAD_H / 2, f)
    for k in range(10):
        xc = gate_x(k)
        gate_poly(cv, f, xc, Y_BOT, Y_MID, head_reach("A"), ENDCAP)
    cv.cut("licon", gate_x(1), yc, CUT, f)
    cv.box("li", TAP_LI[0], yc - 0.085, gate_x(1) + 0.165, yc + 0.085, f)
    npc_band(cv, f, gate_x(1) - 0.2, gate_x(1) + 0.2, Y_BOT, -1, H_GG / 2 + 0.01)

    yc = Y_END + HEAD["A"]
    cv.box("poly", gate_x(1) - L / 2, yc - HEAD_H / 2, gate_x(8) + L / 2, yc + HEAD_H / 2, f)
    for k in range(1, 9):
        gate_poly(cv, f, gate_x(k), Y_TOP, Y_END, ENDCAP, head_reach("A"))
    cv.cut("licon", gate_x(4), yc, CUT, f)
    cv.box("li", TAP_LI[0], yc - 0.085, gate_x(4) + 0.165, yc + 0.085, f)
    npc_band(cv, f, gate_x(4) - 0.2, gate_x(4) + 0.2, Y_END, 1, HEAD["A"] + 0.185)

    # strips tied to the tap column on the left
    for k in range(-1, 10):
        cv.cut("via1", region_x(k) + SD / 2, TRACK["bottom"]["VSSI"][0], 0.15, f)
    for k in range(9):
        cv.cut("via1", region_x(k) + SD / 2, TRACK["top"]["OUTP"][0], 0.15, f)
    for yc, w in (TRACK["bottom"]["VSSI"], TRACK["top"]["OUTP"]):
        cv.box("met2", 0.065, yc - w / 2, region_x(9) + SD / 2 + 0.16, yc + w / 2, f)
        cv.cut("via1", 0.205, yc, 0.15, f)


# ======================================================================
# Array
# ======================================================================

def row_groups(r):
    seen = []
    for c in range(COLS):
        g = GROUP[r, c]
        if g is not None and g not in seen:
            seen.append(g)
    return sorted(seen, reverse=True)


ROW_D = {r: [f"D{g}" for g in row_groups(r)] for r in range(ROWS)}


def build(name="lv_pga"):
    cv = Canvas(name)
    c = cv.cell

    # ---- row origins, top to bottom ------------------------------------
    pn_nets = {}
    pn_nets[0] = [f"{k}{g}" for g in row_groups(0) for k in "PN"]
    pn_nets[12] = [f"{k}{g}" for g in sorted(set(row_groups(1)) | set(row_groups(2)),
                                              reverse=True) for k in "PN"]
    pn_nets[3] = [f"{k}{g}" for g in row_groups(3) for k in "PN"]
    h_pn = {key: max(2.4, len(v) * LINE_P + 0.4) for key, v in pn_nets.items()}

    y = 0.0
    y_tapt = y
    y -= TAP_DUMMY + 1.0                    # top dummy segments
    y_dum_top = y
    y -= 0.5 + h_pn[0]
    y0 = y - Y_END                          # row 0, unflipped
    y1 = y0 - H_GG                          # row 1, flipped
    y2 = y1 - Y_END - h_pn[12] - Y_END      # row 2, unflipped
    y3 = y2 - H_GG                          # row 3, flipped
    y = y3 - Y_END - h_pn[3] - 0.5
    y_dum_bot = y
    y_tapb = y - 1.0 - TAP_DUMMY

    origin = {0: (y0, False), 1: (y1, True), 2: (y2, False), 3: (y3, True)}
    width = COLS * SLOT_X + TAPW
    slots = []
    for r in range(ROWS):
        yr, flip = origin[r]
        for col in range(COLS):
            s = Slot(r, col, Frame(col * SLOT_X, yr, flip), flip)
            draw_slot(cv, s)
            slots.append(s)

    # ---- gate lines on met3 ---------------------------------------------
    spine_x = {}
    for k, net in enumerate(GATE_PORTS):
        spine_x[net] = -2.9 - k * 0.7
    x_left = min(spine_x.values()) - 0.4
    lines = {}

    def gate_line(net, yc, xmax):
        cv.box("met3", spine_x[net] - 0.19, yc - LINE_W / 2, xmax + 0.19, yc + LINE_W / 2)
        cv.via3(spine_x[net], yc)
        lines.setdefault(net, []).append(yc)

    for r in range(ROWS):
        yr, flip = origin[r]
        f = Frame(0, yr, flip)
        for net, ly in zip(ROW_D[r], D_LINES):
            xs = [sl.f.x(region_x(4) + SD / 2) for sl in slots
                  if sl.row == r and sl.group is not None and sl.net("LD") == net]
            gate_line(net, f.y(ly), max(xs))

    channels = {0: (y0 + Y_END, y0 + Y_END + h_pn[0]),
                12: (y2 + Y_END, y1 - Y_END),
                3: (y3 - Y_END - h_pn[3], y3 - Y_END)}
    for key, (lo, hi) in channels.items():
        nets = pn_nets[key]
        mid = (lo + hi) / 2
        ys = {net: mid + (i - (len(nets) - 1) / 2) * LINE_P for i, net in enumerate(nets)}
        stubs = [st for sl in slots for st in sl.pn_stubs if lo < st[2] < hi]
        for net in nets:
            mine = [st for st in stubs if st[0] == net]
            if not mine:
                continue
            gate_line(net, ys[net], max(st[1] for st in mine))
            for _, xc, yc in mine:
                yl = ys[net]
                y_lo, y_hi = sorted((yc, yl))
                cv.box("met2", xc - 0.14, y_lo - 0.185, xc + 0.14, y_hi + 0.185)
                cv.via2(xc, yl)

    y_top_edge = y_tapt + 0.8
    y_bot_edge = y_tapb - TAPW - 0.8
    for net in GATE_PORTS:
        x = spine_x[net]
        cv.box("met4", x - 0.2, min(lines[net]) - 0.2, x + 0.2, y_top_edge - 0.5)
        cv.pin("met4", net, x - 0.2, y_top_edge - 0.5, x + 0.2, y_top_edge)

    # ---- signal spines on met4 ------------------------------------------
    xr = width + 2.18
    # VSSI parts the input pair from the output pair, well clear of both
    sx = {"GP": xr + 0.7, "GN": xr + 1.9, "VSSI": xr + 4.4,
          "OUTP": xr + 6.8, "OUTN": xr + 7.9}
    sw = {"GP": 0.5, "GN": 0.5, "VSSI": 1.2, "OUTP": 0.8, "OUTN": 0.8}
    x_right = sx["OUTN"] + (sx["OUTP"] - sx["VSSI"]) + 1.0
    conn = {k: [] for k in sx}

    def signal_line(net, yc, w, x0, x_end):
        cv.box("met2", x0, yc - w / 2, x_end, yc + w / 2)
        n = 3 if net == "VSSI" else 1
        dys = [(i - (n - 1) / 2) * 0.4 for i in range(n)]
        x = sx[net]
        h = max(w, 0.28) / 2
        cv.box("met2", x - 0.25, yc - h, x + 0.25, yc + h)
        cv.box("met3", x - 0.25, yc + dys[0] - 0.25, x + 0.25, yc + dys[-1] + 0.25)
        cv.box("met4", x - 0.25, yc + dys[0] - 0.25, x + 0.25, yc + dys[-1] + 0.25)
        for dy in dys:
            cv.cut("via2", x, yc + dy, 0.2)
            cv.cut("via3", x, yc + dy, 0.2)
        conn[net].append(yc)

    first_x = {}
    for r in range(ROWS):
        active = [sl for sl in slots if sl.row == r and sl.group is not None]
        first_x[r] = min(sl.f.x(XS - P) for sl in active)
        yr, flip = origin[r]
        f = Frame(0, yr, flip)
        for strip in ("bottom", "top"):
            for net in TRACK[strip]:
                if net in ("DA", "DB"):
                    continue
                yc, w = track(r, strip, net)
                end = {"VSSI": sx["VSSI"] + 0.6}.get(net, sx["OUTN"] + 0.4)
                signal_line(net, f.y(yc), w, first_x[r], end)

    for upper, lower, l1, l2 in ((0, 1, "GP", "GN"), (2, 3, "GN", "GP")):
        yr, _ = origin[upper]
        for net, d in ((l1, HEAD["A"]), (l2, H_GG - HEAD["B"])):
            signal_line(net, yr - d, GG_W, min(first_x[upper], first_x[lower]),
                        sx["GN"] + 0.4)

    for net in ("GP", "GN"):
        x, w = sx[net], sw[net] / 2
        lo, hi = min(conn[net]) - 0.25, max(conn[net]) + 0.25
        cv.box("met4", x - w, lo, x + w, hi)
        mid = (lo + hi) / 2
        cv.pin("met4", net, x - w, mid - 0.5, x + w, mid + 0.5)
    for net in ("OUTP", "OUTN"):
        x, w = sx[net], sw[net] / 2
        cv.box("met4", x - w, min(conn[net]) - 0.25, x + w, y_top_edge - 0.5)
        cv.pin("met4", net, x - w, y_top_edge - 0.5, x + w, y_top_edge)

    # a second VSSI spine beyond OUTN gives both outputs the same neighbours
    x, w = sx["VSSI"], sw["VSSI"] / 2
    x_b = sx["OUTN"] + (sx["OUTP"] - x)
    for xc in (x, x_b):
        cv.box("met4", xc - w, y_bot_edge + 0.5, xc + w, y_top_edge - 0.5)
    cv.box("met4", x - w, y_bot_edge + 0.5, x_b + w, y_bot_edge + 1.1)
    cv.pin("met4", "VSSI", x - w, y_bot_edge, x + w, y_bot_edge + 0.5)

    # ---- taps, ring dummies ---------------------------------------------
    draw_ring(cv, slots, origin, width, y_tapt, y_tapb, y_dum_top, y_dum_bot)

    # keep the lower-left corner at the origin
    dx, dy = -x_left, -y_bot_edge
    for poly in c.polygons:
        poly.translate(dx, dy)
    for lab in c.labels:
        lab.origin = (snap(lab.origin[0] + dx), snap(lab.origin[1] + dy))
    return cv, (x_right - x_left, y_top_edge - y_bot_edge)


def tap_strip(cv, x0, y0, x1, y1, skip=()):
    cv.box("tap", x0, y0, x1, y1)
    cv.box("psdm", x0 - IMP, y0 - IMP, x1 + IMP, y1 + IMP)
    if x1 - x0 > y1 - y0:
        yc = (y0 + y1) / 2
        cv.box("li", x0 + 0.05, yc - 0.085, x1 - 0.05, yc + 0.085)
        cv.box("met1", x0, yc - 0.14, x1, yc + 0.14)
        cv.cut_row("licon", CUT, CUT, x0 + 0.12, x1 - 0.12, yc)
        cv.cut_row("mcon", CUT, 0.19, x0 + 0.12, x1 - 0.12, yc)
    else:
        xc = (x0 + x1) / 2
        cv.box("li", xc - 0.085, y0 + 0.05, xc + 0.085, y1 - 0.05)
        cv.box("met1", xc - 0.14, y0, xc + 0.14, y1)
        cv.cut_col("licon", CUT, CUT, xc, y0 + 0.12 + skip[0], y1 - 0.12 - skip[1])
        cv.cut_col("mcon", CUT, 0.19, xc, y0 + 0.12 + skip[0], y1 - 0.12 - skip[1])


def draw_ring(cv, slots, origin, width, y_tapt, y_tapb, y_dum_top, y_dum_bot):
    x_in0, x_in1 = -1.77, width + 1.77
    x_out0, x_out1 = x_in0 - TAPW, x_in1 + TAPW

    # ---- tap ring and columns --------------------------------------------
    tap_strip(cv, x_out0, y_tapt, x_out1, y_tapt + TAPW)
    tap_strip(cv, x_out0, y_tapb - TAPW, x_out1, y_tapb)
    columns = [x_out0, x_in1] + [col * SLOT_X for col in range(COLS + 1)]
    for x0 in columns:
        tap_strip(cv, x0, y_tapb - TAPW, x0 + TAPW, y_tapt + TAPW,
                  skip=(TAPW + 0.2, TAPW + 0.2))
    yc = y_tapb - TAPW / 2
    cv.pin("met1", "VSS", x_out0, yc - 0.14, x_out0 + 1.0, yc + 0.14)

    # ---- dummy rows above and below the array ---------------------------
    nf = 12
    seg = (nf + 1) * SD + nf * L
    for col in range(COLS):
        xl = col * SLOT_X + (SLOT_X + TAPW) / 2 - seg / 2
        for yd, out in ((y_dum_top, 1), (y_dum_bot, -1)):
            y0, y1 = (yd, yd + 1.0) if out > 0 else (yd - 1.0, yd)
            edge = y1 if out > 0 else y0
            cv.box("nsdm", xl - IMP, y0 - IMP, xl + seg + IMP, y1 + IMP)
            island(cv, None, xl, y0, y1, nf, edge, out, xl, xl + seg)
            yt = y_tapt if out > 0 else y_tapb - TAPW
            yli = edge + out * HEAD["A"]
            cv.box("li", xl + 0.5, min(yli, yt + 0.2), xl + 0.67, max(yli, yt + 0.2))

    # ---- dummy islands beside every strip --------------------------------
    for r in range(ROWS):
        yr, flip = origin[r]
        f = Frame(0, yr, flip)
        wid = 3 * SD + 2 * L
        for xl, tie0, tie1 in ((-GAP_TAP - wid, x_out0 + TAP_LI[0], TAP_LI[1]),
                               (width + GAP_TAP, width - TAP_LI[1], x_in1 + TAP_LI[1])):
            for ya, yb, edge, out in ((Y_BOT, Y_MID, Y_MID, 1), (Y_TOP, Y_END, Y_END, 1)):
                cv.box("nsdm", xl - IMP, ya - IMP, xl + wid + IMP, yb + IMP, f)
                island(cv, f, xl, ya, yb, 2, edge, out, tie0, tie1)


def main():
    ap = argparse.ArgumentParser(description="Write the GDS of lv_pga.")
    ap.add_argument("output")
    args = ap.parse_args()
    cv, (w, h) = build()
    cv.lib.write_gds(args.output)
    print(f"lv_pga: {w:.2f} x {h:.2f} um, {len(cv.cell.polygons)} shapes, {args.output}")


if __name__ == "__main__":
    main()

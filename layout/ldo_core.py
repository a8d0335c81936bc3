#!/usr/bin/env python3
"""Layout of ldo_core, Vismil's error amplifier, drawn from SKY130 layers with klayout.db."""

import argparse
import os

import klayout.db as db

# layer and purpose numbers from the kit's sky130A.map
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "rpm": (86, 20), "polyres": (66, 13),
    "met1.label": (68, 5), "met2.label": (69, 5), "met3.label": (70, 5),
}

GRID = 0.005

# implant and well margins
IMPLANT = 0.125
WELL = 0.18
LVT = 0.18

# cut sizes and pitches
CUT = 0.17
LICON_PITCH = 0.34
MCON_PITCH = 0.36
VIA1 = 0.15
VIA2 = 0.2

# the gate bar sits this far from the diffusion, which keeps its li and met1 0.2 um from the drain strips
GATE_GAP = 0.2
GATE_BAR = 0.33

# floorplan: stage 1 in its substrate ring, with Rc over Cc to its right
RING = (0.3, 0.4, 38.1, 83.81)
PAIR_WELL = (1.0, 14.5, 20.2, 83.2)
PMOS_WELL = (1.0, 14.5, 37.5, 51.3)
RC_RING = (39.15, 53.99, 106.53, 83.81)
RC_X, RC_Y = 42.84, 81.59
CC_RING = (39.15, 0.4)
CC_PITCH = 11.78
DAMP_RING = (39.15, 83.4, 106.53, 98.6)

# trunk columns (met3) and horizontal tracks (met2)
TAIL_Y = 44.9
X_GATE = 39.0
X_RCM = 36.3
X_CCW = 37.1
X_OFF = 30.125
X_OFFB = 31.1
X_SD = 32.325
X_SH = 21.2
X_BIAS = 24.5
X_VB = 23.0
X_PBD = 26.3
Y_X = 81.85
Y_VIN = 82.5
Y_GATE = 1.25

# source/drain strip and bus pitch
SD = 0.45
STRIP = 0.29
BUS = 0.3
BUS_PITCH = 0.65


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.index[layer]).insert(db.DBox(x1, y1, x2, y2))
        return (x1, y1, x2, y2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer + ".label"]).insert(db.DText(text, snap(x), snap(y)))

    def cuts(self, layer, x1, y1, x2, y2, pitch):
        """A centred array of square cuts inside the given box."""
        columns = max(1, int((x2 - x1 - CUT) / pitch + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - CUT) / pitch + 1e-6) + 1)
        left = snap((x1 + x2) / 2 - ((columns - 1) * pitch + CUT) / 2)
        bottom = snap((y1 + y2) / 2 - ((rows - 1) * pitch + CUT) / 2)
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * pitch, bottom + j * pitch
                self.rect(layer, x, y, x + CUT, y + CUT)

    def close(self, layer, gap):
        """Merge a layer across gaps narrower than twice gap, as one implant or well."""
        shapes = self.cell.shapes(self.index[layer])
        grow = round(gap / self.layout.dbu)
        region = db.Region(shapes).sized(grow).sized(-grow).merged()
        shapes.clear()
        shapes.insert(region)


# contacts and vias

def via1(c, x, y):
    c.rect("via1", x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2)
    c.rect("met1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)
    c.rect("met2", x - 0.16, y - 0.15, x + 0.16, y + 0.15)


def via2(c, x, y):
    c.rect("via2", x - VIA2 / 2, y - VIA2 / 2, x + VIA2 / 2, y + VIA2 / 2)
    c.rect("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    c.rect("met3", x - 0.185, y - 0.185, x + 0.185, y + 0.185)


def via12(c, x, y):
    via1(c, x, y)
    via2(c, x, y)


def li_to_met1(c, x1, y1, x2, y2):
    """li and met1 over a box, joined by a row of mcons."""
    c.rect("li", x1, y1, x2, y2)
    c.rect("met1", x1, y1, x2, y2)
    c.cuts("mcon", x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06, MCON_PITCH)


# wires: met1 and met3 run vertically, met2 horizontally

def wire(c, layer, x1, y1, x2, y2, width=None):
    """A straight wire between two points on its axis."""
    width = width or {"met1": 0.29, "met2": BUS, "met3": 0.4, "li": 0.17}[layer]
    if abs(x1 - x2) < 1e-9:
        return c.rect(layer, x1 - width / 2, min(y1, y2) - width / 2, x1 + width / 2, max(y1, y2) + width / 2)
    return c.rect(layer, min(x1, x2) - width / 2, y1 - width / 2, max(x1, x2) + width / 2, y1 + width / 2)


# taps and rings

def tap(c, x1, y1, x2, y2, kind):
    """A contacted tap strip: kind "n" for an n-well tie, "p" for a substrate tie."""
    c.rect("tap", x1, y1, x2, y2)
    c.rect("nsdm" if kind == "n" else "psdm", x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
    c.cuts("licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, LICON_PITCH)
    li_to_met1(c, x1, y1, x2, y2)


def ring(c, x1, y1, x2, y2, kind, width=0.41):
    """A tap ring whose outer edge is the given box."""
    tap(c, x1, y1, x2, y1 + width, kind)
    tap(c, x1, y2 - width, x2, y2, kind)
    tap(c, x1, y1 + width, x1 + width, y2 - width, kind)
    tap(c, x2 - width, y1 + width, x2, y2 - width, kind)
    if kind == "n":
        # 0.22 rather than 0.18 of well each side, since a 0.41 um tap with the least enclosure is under nwell.1
        m = 0.22
        c.rect("nwell", x1 - m, y1 - m, x1 + width + m, y2 + m)
        c.rect("nwell", x2 - width - m, y1 - m, x2 + m, y2 + m)
        c.rect("nwell", x1 - m, y1 - m, x2 + m, y1 + width + m)
        c.rect("nwell", x1 - m, y2 - width - m, x2 + m, y2 + m)


# transistors

class Mos:
    """Where a drawn finger row's terminals are."""

    def __init__(self, **fields):
        self.__dict__.update(fields)


def mos(c, x0, y0, w, l, nf, kind, nets, gate="top", heads=False, tie=False, sd=SD, buses=None, bus_at=None):
    """A row of nf gates on one diffusion, w um wide each; nets lists the nf + 1 source/drain nets.

    The gates meet a poly bar (or separate heads when heads is set) on the gate side, and every
    source/drain strip runs in met1 to a met2 bus of its net on the other side. With tie set, the
    strips join the gate bar instead, which makes a dummy with every terminal on one net.
    """
    width = (nf + 1) * sd + nf * l
    x1, x2, y1, y2 = x0, x0 + width, y0, y0 + w
    c.rect("diff", x1, y1, x2, y2)
    c.rect("psdm" if kind.startswith("p") else "nsdm", x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
    if kind.endswith("lvt"):
        c.rect("lvtn", x1 + sd - LVT, y1 - LVT, x2 - sd + LVT, y2 + LVT)

    up = 1 if gate == "top" else -1
    edge, far = (y2, y1) if up > 0 else (y1, y2)
    bar_near = edge + up * GATE_GAP
    bar_far = bar_near + up * GATE_BAR
    gates = []
    for i in range(nf):
        gx = x1 + sd + i * (l + sd)
        c.rect("poly", gx, far - up * 0.15, gx + l, bar_far if heads else bar_near)
        gates.append((gx, gx + l))

    # one bar for all gates, or a head for each
    gate_rects = []
    for a, b in gates if heads else [(gates[0][0], gates[-1][1])]:
        grow = max(0.0, (GATE_BAR - (b - a)) / 2)
        px1, px2 = a - grow, b + grow
        c.rect("poly", px1, bar_near, px2, bar_far)
        lo, hi = sorted((bar_near, bar_far))
        c.cuts("licon", px1 + 0.08, lo + 0.08, px2 - 0.08, hi - 0.08, LICON_PITCH)
        c.rect("npc", px1 - 0.02, lo - 0.02, px2 + 0.02, hi + 0.02)
        li_to_met1(c, px1, lo, px2, hi)
        gate_rects.append((px1, lo, px2, hi))

    # source and drain strips
    centres = [x1 + sd / 2 + i * (sd + l) for i in range(nf + 1)]
    margin = 0.08 if w >= 0.33 else (w - CUT) / 2
    for xc in centres:
        c.cuts("licon", xc - CUT / 2, y1 + margin, xc + CUT / 2, y2 - margin, LICON_PITCH)
        c.rect("li", xc - CUT / 2, y1, xc + CUT / 2, y2)
        c.cuts("mcon", xc - CUT / 2, y1 + 0.06, xc + CUT / 2, y2 - 0.06, MCON_PITCH)
        c.rect("met1", xc - STRIP / 2, y1, xc + STRIP / 2, y2)

    bus_rects = {}
    if tie:
        for xc in centres:
            c.rect("met1", xc - STRIP / 2, edge, xc + STRIP / 2, bar_far)
        c.rect("met1", centres[0] - STRIP / 2, bar_near, centres[-1] + STRIP / 2, bar_far)
    else:
        order = buses or list(dict.fromkeys(nets))
        for k, net in enumerate(order):
            yb = (far - up * 0.45 if bus_at is None else bus_at) - up * k * BUS_PITCH
            xs = [xc for xc, n in zip(centres, nets) if n == net]
            for xc in xs:
                c.rect("met1", xc - STRIP / 2, far, xc + STRIP / 2, yb)
                via1(c, xc, yb)
            bus_rects[net] = c.rect("met2", x1, yb - BUS / 2, x2, yb + BUS / 2)
    return Mos(x1=x1, x2=x2, y1=y1, y2=y2, centres=centres, nets=nets, gates=gate_rects, buses=bus_rects)


def mos_extent(w, l, nf, sd=SD):
    return (nf + 1) * sd + nf * l


# poly resistors

RES_W = 0.35
RES_SPACE = 0.48
RES_HEAD = 2.0


def resistor_array(c, x0, y0, count, l, horizontal=False):
    """count res_high_po units side by side, body l um, from (x0, y0); returns each unit's two head boxes.

    Upright units step right from x0 with their bodies starting at y0. Horizontal units step down
    from the one whose lower edge is y0, with their bodies starting at x0.
    """
    pitch = RES_W + RES_SPACE

    def put(layer, u1, v1, u2, v2):
        return c.rect(layer, u1, v1, u2, v2) if horizontal else c.rect(layer, v1, u1, v2, u2)

    def cut(layer, u1, v1, u2, v2):
        return c.cuts(layer, u1, v1, u2, v2, MCON_PITCH) if horizontal else c.cuts(layer, v1, u1, v2, u2, MCON_PITCH)

    u0 = x0 if horizontal else y0
    u1 = u0 + l
    heads, vs = [], []
    for i in range(count):
        v = y0 - i * pitch if horizontal else x0 + i * pitch
        vs.append(v)
        put("poly", u0 - RES_HEAD - 0.08, v, u1 + RES_HEAD + 0.08, v + RES_W)
        put("polyres", u0, v, u1, v + RES_W)
        pair = []
        for ua, ub in ((u0 - RES_HEAD, u0), (u1, u1 + RES_HEAD)):
            put("licon", ua, v + 0.08, ub, v + RES_W - 0.08)
            put("li", ua - 0.08, v, ub + 0.08, v + RES_W)
            cut("mcon", ua, v + 0.09, ub, v + RES_W - 0.09)
            pair.append(put("met1", ua - 0.055, v + 0.05, ub + 0.05, v + RES_W - 0.05))
        heads.append(pair)
    v1, v2 = min(vs), max(vs) + RES_W
    put("psdm", u0 - RES_HEAD - 0.19, v1 - 0.11, u1 + RES_HEAD + 0.19, v2 + 0.11)
    put("npc", u0 - RES_HEAD - 0.175, v1 - 0.095, u1 + RES_HEAD + 0.175, v2 + 0.095)
    put("rpm", u0 - RES_HEAD - 0.28, v1 - 0.46, u1 + RES_HEAD + 0.28, v2 + 0.46)
    return heads


def extend(c, box, x1=None, x2=None):
    """Lengthen a horizontal bar (a bus) to x1 on the left or x2 on the right."""
    bx1, by1, bx2, by2 = box
    return c.rect("met2", bx1 if x1 is None else min(bx1, x1), by1, bx2 if x2 is None else max(bx2, x2), by2)


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def mid_y(box):
    return (box[1] + box[3]) / 2


def trunk(c, x, *ys):
    """A met3 trunk at x reaching each y, with a via2 onto the met2 there."""
    wire(c, "met3", x, min(ys), x, max(ys))
    for y in ys:
        via2(c, x, y)


def stage1(c):
    """Input pair and mirror: pair rows ABBA over BAAB, mirror ABBA below them, soft start at a row end."""
    nets = {}

    # NMOS mirror, ABBA with a dummy each end
    my = 3.0
    left = mos(c, 1.5, my, 10, 5, 1, "nfet", ["VSS", "VSS"], tie=True)
    mirror = mos(c, left.x2 + 0.3, my, 10, 5, 4, "nfet", ["d1", "VSS", "X", "VSS", "d1"], buses=["VSS", "d1", "X"])
    right = mos(c, mirror.x2 + 0.3, my, 10, 5, 1, "nfet", ["VSS", "VSS"], tie=True)

    # input pair, ABBA over BAAB, a dummy each end of each row
    # The soft-start device takes the place of row 1's left dummy, so the pair keeps its surroundings
    # and its drain sits beside a d1 strip.
    px = 2.2
    row2_y, row1_y = 17.0, 49.75
    pair = []
    for y, gate, order, buses, soft_nets in (
            (row2_y, "top", ["X", "tail", "d1", "tail", "X"], ["tail", "X", "d1"], None),
            (row1_y, "bottom", ["d1", "tail", "X", "tail", "d1"], ["tail", "d1", "X"], ["tail", "d1"])):
        if soft_nets:
            dl = mos(c, px, y, 30, 2, 1, "pfet_lvt", soft_nets, gate=gate, buses=soft_nets)
        else:
            dl = mos(c, px, y, 30, 2, 1, "pfet_lvt", ["VIN", "VIN"], gate=gate, tie=True)
        main = mos(c, dl.x2 + 0.3, y, 30, 2, 4, "pfet_lvt", order, gate=gate, heads=True, buses=buses)
        dr = mos(c, main.x2 + 0.3, y, 30, 2, 1, "pfet_lvt", ["VIN", "VIN"], gate=gate, tie=True)
        pair.append((dl, main, dr))
    (dl2, row2, dr2), (soft, row1, dr1) = pair

    # gate lines between the rows: VREF below FB
    vref_y, fb_y = row2.y2 + 1.05, row2.y2 + 1.7
    row2_gates = ["FB", "VREF", "VREF", "FB"]
    row1_gates = ["VREF", "FB", "FB", "VREF"]
    for box, net in zip(row2.gates, row2_gates):
        x = box[2] - 0.3
        y = vref_y if net == "VREF" else fb_y
        c.rect("met1", x - 0.145, box[3] - 0.1, x + 0.145, y)
        via1(c, x, y)
    for box, net in zip(row1.gates, row1_gates):
        x = box[0] + 0.3
        y = vref_y if net == "VREF" else fb_y
        c.rect("met1", x - 0.145, y, x + 0.145, box[1] + 0.1)
        via1(c, x, y)
    nets["VREF"] = c.rect("met2", RING[0], vref_y - BUS / 2, row2.x2 - 0.1, vref_y + BUS / 2)
    nets["FB"] = c.rect("met2", RING[0], fb_y - BUS / 2, row2.x2 - 0.1, fb_y + BUS / 2)

    # soft start: row 1's buses run on over it, SS leaves left above FB
    for net in ("tail", "d1"):
        extend(c, row1.buses[net], x1=soft.x1)
    sx, sy = centre(soft.gates[0])
    via1(c, sx, sy)
    nets["SS"] = c.rect("met2", RING[0], sy - BUS / 2, sx + 0.16, sy + BUS / 2)

    # n-well taps either side of the pair, tied to the dummies
    tap_left = (px - 0.96, 15.0, px - 0.55, 83.0)
    tap_right = (dr1.x2 + 0.55, 15.0, dr1.x2 + 0.96, 83.0)
    for box in (tap_left, tap_right):
        tap(c, *box, "n")
    for dummy, box in ((dl2, tap_left), (dr1, tap_right), (dr2, tap_right)):
        xs = dummy.centres[0] if box is tap_left else dummy.centres[-1]
        ym = (dummy.y1 + dummy.y2) / 2
        c.rect("met1", min(box[0], xs), ym - 1.0, max(box[2], xs), ym + 1.0)

    # pair and mirror trunks: d1 and X either side of tail
    centre_x = (row2.x1 + row2.x2) / 2
    x_d1, x_tail, x_x = centre_x - 3.5, centre_x, centre_x + 3.5
    for bus in (mirror.buses["d1"], mirror.buses["X"]):
        extend(c, bus, x1=x_d1 - 0.5)
    trunk(c, x_d1, mid_y(mirror.buses["d1"]), mid_y(row2.buses["d1"]), mid_y(row1.buses["d1"]))
    trunk(c, x_x, mid_y(mirror.buses["X"]), mid_y(row2.buses["X"]), mid_y(row1.buses["X"]))
    trunk(c, x_tail, mid_y(row2.buses["tail"]), TAIL_Y, mid_y(row1.buses["tail"]))
    gy = mid_y(mirror.gates[0])
    via2(c, x_d1, gy)
    c.rect("met2", x_d1 - 0.185, gy - BUS / 2, mirror.gates[0][0] + 0.5, gy + BUS / 2)
    via1(c, mirror.gates[0][0] + 0.3, gy)

    # mirror sources and dummies to the ring
    extend(c, mirror.buses["VSS"], x1=RING[0] + 0.1, x2=RING[2] - 0.1)
    for x in (RING[0] + 0.205, RING[2] - 0.205):
        via1(c, x, mid_y(mirror.buses["VSS"]))
    c.rect("met1", RING[0], my + 4.0, left.centres[0], my + 6.0)
    c.rect("met1", right.centres[-1], my + 4.0, RING[2], my + 6.0)

    # X also leaves the top row for the stage-2 gate
    xb = row1.buses["X"]
    c.rect("met2", xb[2] - 0.3, xb[1], xb[2], Y_X + BUS / 2)
    return dict(nets=nets, mirror=mirror, row1=row1, row2=row2, x_tail=x_tail, tap_right=tap_right,
                tap_left=tap_left)


def pmos_column(c, s1):
    """Bias mirror, boost group, sense device and OFF inverter PMOS, right of the pair in its well."""
    x0 = 20.4
    d = {}

    # sense, OFF inverter and boost clamp
    d["lim"] = mos(c, x0, 16.6, 10, 0.5, 8, "pfet", ["VIN", "vb"] * 4 + ["VIN"], buses=["VIN", "vb"])
    d["invp"] = mos(c, 29.6, 16.6, 1, 0.15, 1, "pfet", ["VIN", "offb"], buses=["VIN", "offb"])
    d["sense"] = mos(c, 31.8, 16.6, 1, 0.15, 1, "pfet", ["VIN", "sd"], buses=["VIN", "sd"])

    # boost mirror and shunt drive, gates on pbd
    d["sh"] = mos(c, x0, 33.0, 1, 2, 1, "pfet", ["vb", "sh"], buses=["vb", "sh"], bus_at=29.55)
    d["pbd"] = mos(c, 23.6, 30.0, 4, 1, 2, "pfet", ["vb", "pbd", "vb"], buses=["vb", "pbd"])
    d["bst"] = mos(c, 27.25, 30.0, 4, 1, 2, "pfet", ["vb", "GATE", "vb"], buses=["vb", "GATE"])
    c.rect("met2", x0, 29.4, d["bst"].x2, 29.7)
    c.rect("met1", d["sh"].gates[0][0], 34.2, d["bst"].gates[0][2], 34.53)

    # bias diode and stage-2 load
    d["bias"] = mos(c, x0, 38.0, 4, 2, 2, "pfet", ["VIN", "IBIAS", "VIN"], buses=["VIN", "IBIAS"])
    d["load"] = mos(c, 26.05, 38.0, 4, 2, 4, "pfet", ["VIN", "GATE", "VIN", "GATE", "VIN"], buses=["VIN", "GATE"])
    c.rect("met1", d["bias"].gates[0][0], 42.2, d["load"].gates[0][2], 42.53)

    # stage-1 tail
    d["tail"] = mos(c, x0, 46.0, 4, 2, 6, "pfet", ["VIN", "tail"] * 3 + ["VIN"], buses=["VIN", "tail"])
    extend(c, d["tail"].buses["tail"], x1=s1["x_tail"] - 0.2)

    # wells, their taps and VIN
    c.rect("nwell", *PAIR_WELL)
    c.rect("nwell", *PMOS_WELL)
    tap_far = (36.85, 15.0, 37.26, PMOS_WELL[3] - 0.4)
    tap(c, *tap_far, "n")
    xl, xr, xf = centre(s1["tap_left"])[0], centre(s1["tap_right"])[0], centre(tap_far)[0]
    for y in (16.15, 37.55, 45.55):
        c.rect("met2", xr - 0.16, y - BUS / 2, xf + 0.16, y + BUS / 2)
        via1(c, xr, y)
        via1(c, xf, y)
    c.rect("met2", xf, 45.4, CC_RING[0] + 0.4, 45.7)
    via1(c, CC_RING[0] + 0.205, 45.55)
    for x in (xl, xr):
        via1(c, x, Y_VIN)

    # IBIAS, vb and pbd trunks
    for dev in ("lim", "bias", "tail"):
        via12(c, X_BIAS, mid_y(d[dev].gates[0]))
    trunk(c, X_BIAS, mid_y(d["bias"].buses["IBIAS"]), mid_y(d["lim"].gates[0]), mid_y(d["tail"].gates[0]))
    trunk(c, X_VB, mid_y(d["lim"].buses["vb"]), 29.55)
    via12(c, X_PBD, 34.365)

    # GATE leaves to the right
    for dev in ("bst", "load"):
        extend(c, d[dev].buses["GATE"], x2=X_GATE + 0.2)
    px, py = centre(d["sense"].gates[0])
    via1(c, px, py)
    c.rect("met2", px - 0.16, py - BUS / 2, X_GATE + 0.2, py + BUS / 2)

    # OFF and offb rise to the NMOS above
    via12(c, X_OFF, centre(d["invp"].gates[0])[1])
    extend(c, d["invp"].buses["offb"], x2=X_OFFB + 0.2)
    return d


def nmos_block(c, s1, p):
    """Stage 2, its OFF switch, the OFF inverter, sense and shunt-drive NMOS, in the substrate above the PMOS well."""
    d = {}

    # lower row: shunt drive and sense mirror, gates up
    d["nd2"] = mos(c, 20.6, 53.0, 2, 0.5, 1, "nfet_lvt", ["sh", "shm"], buses=["sh", "shm"])
    d["nd1"] = mos(c, 22.3, 53.0, 1.5, 0.5, 1, "nfet", ["shm", "VSS"], buses=["VSS", "shm"])
    d["bst"] = mos(c, 24.9, 53.0, 4, 1, 2, "nfet", ["VSS", "pbd", "VSS"], buses=["VSS", "pbd"])
    d["ns"] = mos(c, 28.55, 53.0, 4, 1, 2, "nfet", ["VSS", "sd", "VSS"], buses=["VSS", "sd"])

    # shm joins nd1 and nd2; sh rises from the PMOS and goes on to the shunt
    c.rect("met2", d["nd2"].x1, 51.75, d["nd1"].x2, 52.05)
    x = centre(d["nd1"].gates[0])[0]
    via12(c, x, mid_y(d["nd1"].gates[0]))
    trunk(c, x, mid_y(d["nd1"].gates[0]), 51.9)
    via12(c, X_SH, mid_y(d["nd2"].gates[0]))

    # Rc2 shunt, between the rows, near Rc's middle tap
    d["shunt"] = mos(c, 34.0, 64.0, 1, 0.5, 1, "nfet_lvt", ["rcm", "CCW"], gate="bottom", buses=["rcm", "CCW"])
    sx, sy = centre(d["shunt"].gates[0])
    via1(c, sx, sy)
    c.rect("met2", X_SH - 0.185, sy - BUS / 2, sx + 0.16, sy + BUS / 2)
    trunk(c, X_SH, mid_y(p["sh"].buses["sh"]), mid_y(d["nd2"].buses["sh"]), mid_y(d["nd2"].gates[0]), sy)
    extend(c, d["shunt"].buses["rcm"], x2=X_RCM + 0.2)
    extend(c, d["shunt"].buses["CCW"], x2=X_CCW + 0.2)

    # sense mirror: bars joined, sd and pbd rise from the PMOS
    gy1, gy2 = d["ns"].gates[0][1], d["ns"].gates[0][3]
    c.rect("met1", d["bst"].gates[0][0], gy1, X_SD + 0.2, gy2)
    via12(c, X_SD, (gy1 + gy2) / 2)
    extend(c, d["ns"].buses["sd"], x2=X_SD + 0.2)
    trunk(c, X_SD, mid_y(p["sense"].buses["sd"]), mid_y(d["ns"].buses["sd"]), (gy1 + gy2) / 2)
    trunk(c, X_PBD, mid_y(p["pbd"].buses["pbd"]), 34.365, mid_y(d["bst"].buses["pbd"]))

    # lower row sources to the ring, and a substrate strip above the row
    c.rect("met2", d["nd1"].x1, 52.4, RING[2] - 0.1, 52.7)
    via1(c, RING[2] - 0.205, 52.55)
    tap(c, 20.6, 58.5, RING[2] - 0.41, 58.91, "p")

    # upper row: OFF inverter, OFF switch and stage 2, gates down
    d["inv"] = mos(c, 29.6, 76.0, 0.5, 0.15, 1, "nfet", ["VSS", "offb"], gate="bottom", buses=["VSS", "offb"])
    d["off"] = mos(c, 31.6, 76.0, 4, 0.15, 2, "nfet", ["VSS", "s2", "VSS"], gate="bottom", buses=["VSS", "s2"])
    d["n2"] = mos(c, 33.55, 76.0, 4, 0.5, 3, "nfet", ["s2", "GATE", "s2", "GATE"], gate="bottom", buses=["GATE", "s2"])
    c.rect("met2", d["off"].x1, 80.95, d["n2"].x2, 81.25)

    # current limit left of the OFF inverter, its drain bus on the X line and LIM up to the top edge
    d["lim"] = mos(c, 26.5, 79.0, 1, 1, 1, "nfet", ["X", "VSS"], gate="bottom", buses=["X", "VSS"], bus_at=Y_X)
    xs = d["lim"].centres[-1]
    c.rect("met1", xs - 0.145, Y_X + BUS_PITCH, xs + 0.145, RING[3] - 0.2)
    lx, ly = centre(d["lim"].gates[0])
    via12(c, lx, ly)
    wire(c, "met3", lx, ly, lx, RING[3] - 0.2)

    # OFF and offb
    oy = mid_y(d["inv"].gates[0])
    via12(c, X_OFF, oy)
    trunk(c, X_OFF, centre(p["invp"].gates[0])[1], oy)
    bx1, by1, bx2, by2 = d["off"].gates[0]
    c.rect("met1", X_OFFB - 0.15, by1, bx2, by2)
    via12(c, X_OFFB, (by1 + by2) / 2)
    extend(c, d["inv"].buses["offb"], x2=X_OFFB + 0.2)
    trunk(c, X_OFFB, mid_y(p["invp"].buses["offb"]), (by1 + by2) / 2, mid_y(d["inv"].buses["offb"]))

    # upper row sources rise to the ring
    for dev, x in (("inv", 29.2), ("off", 31.25)):
        bus = d[dev].buses["VSS"]
        extend(c, bus, x1=x - 0.16)
        via1(c, x, mid_y(bus))
        c.rect("met1", x - 0.145, mid_y(bus), x + 0.145, RING[3] - 0.2)

    # X down to the stage-2 gate and on to Rc; GATE out to its trunk
    gx = 35.2
    c.rect("met2", s1["row1"].buses["X"][2] - 0.3, Y_X - BUS / 2, RC_X - 1.0, Y_X + BUS / 2)
    via12(c, gx, mid_y(d["n2"].gates[0]))
    trunk(c, gx, mid_y(d["n2"].gates[0]), Y_X)
    extend(c, d["n2"].buses["GATE"], x2=X_GATE + 0.2)
    trunk(c, X_GATE, Y_GATE, centre(p["sense"].gates[0])[1], 28.9, 36.9, mid_y(d["n2"].buses["GATE"]))
    return d


def compensation_resistor(c, s1, n):
    """Rc1 and Rc2 as one serpentine of 30 horizontal units between two dummies, above Cc."""
    heads = resistor_array(c, RC_X, RC_Y, 32, 60, horizontal=True)
    ring(c, *RC_RING, "p")

    # serpentine: odd units meet the unit below at the right end, even ones at the left
    for k in range(1, 30):
        end = 1 if k % 2 else 0
        a, b = heads[k][end], heads[k + 1][end]
        x1, x2 = (a[2] - 0.55, a[2]) if end else (a[0], a[0] + 0.55)
        c.rect("met1", x1, b[1], x2, a[3])

    # dummies to the ring
    for unit in (0, 31):
        left, right = heads[unit]
        c.rect("met1", RC_RING[0], left[1], left[2], left[3])
        c.rect("met1", right[0], right[1], RC_RING[2], right[3])

    # X into the first unit's left end, from the line along the top
    xa = heads[1][0][0] + 0.6
    ya = mid_y(heads[1][0])
    c.rect("met2", xa - 0.16, ya, xa + 0.16, Y_X + BUS / 2)
    c.rect("met2", xa - 0.16, Y_X - BUS / 2, RC_X - 1.0, Y_X + BUS / 2)
    via1(c, xa, ya)

    # the middle tap and the far end run left to the shunt
    joint = heads[8][0]
    xr, yr = joint[0] + 0.3, (heads[8][0][1] + heads[9][0][3]) / 2
    via1(c, xr, yr)
    c.rect("met2", X_RCM - 0.185, yr - BUS / 2, xr + 0.16, yr + BUS / 2)
    trunk(c, X_RCM, mid_y(n["shunt"].buses["rcm"]), yr)
    xc, yc = heads[30][0][0] + 0.6, mid_y(heads[30][0])
    via1(c, xc, yc)
    ccw = c.rect("met2", X_CCW - 0.185, yc - BUS / 2, xc + 0.16, yc + BUS / 2)

    # this ring's VSS joins the stage-1 ring along the top
    c.rect("met1", RING[2] - 0.2, RING[3] - 0.41, RC_RING[0] + 0.2, RING[3])
    return dict(ccw=ccw, ccw_y=yc, heads=heads)


def compensation_capacitor(c, r, n):
    """Cc: 24 fingers of pfet_01v8 in rows over CCW taps, in a well of its own inside an n-well ring to VIN."""
    margin = 0.41 + 1.4 + 0.22
    well_x1, well_y1 = CC_RING[0] + margin, CC_RING[1] + margin
    x1 = well_x1 + WELL + 0.85
    x2 = x1 + mos_extent(10, 10, 6)
    rows = []
    for k in range(4):
        y = well_y1 + WELL + 0.85 + k * CC_PITCH
        tap(c, x1 - 0.85, y - 0.85, x2 + 0.85, y - 0.44, "n")
        rows.append(mos(c, x1, y, 10, 10, 6, "pfet", ["CCW"] * 7, buses=["CCW"], bus_at=y - 0.645))
        above = rows[-1].gates[0][3] + 0.4
        for xa in (x1 - 0.85, x2 + 0.44):
            tap(c, xa, y - 0.44, xa + 0.41, above, "n")
    top = rows[-1].gates[0][3] + 0.4
    tap(c, x1 - 0.85, top, x2 + 0.85, top + 0.41, "n")
    well = c.rect("nwell", x1 - 0.85 - WELL, well_y1, x2 + 0.85 + WELL, top + 0.41 + WELL)

    # GATE over the rows, fed along the bottom
    trunks = (x1 + 11.0, x1 + 52.0)
    for x in trunks:
        for row in rows:
            via12(c, x, mid_y(row.gates[0]))
        wire(c, "met3", x, Y_GATE, x, mid_y(rows[-1].gates[0]))
        via2(c, x, Y_GATE)
    c.rect("met2", X_GATE - 0.185, Y_GATE - BUS / 2, trunks[-1] + 0.185, Y_GATE + BUS / 2)

    # CCW comes down from Rc and the shunt onto the top tap strip
    yt = top + 0.205
    trunk(c, X_CCW, yt, r["ccw_y"], mid_y(n["shunt"].buses["CCW"]))
    c.rect("met2", X_CCW - 0.185, yt - BUS / 2, x1 - 0.4, yt + BUS / 2)
    via1(c, x1 - 0.645, yt)

    # n-well ring to VIN, 1.4 um outside the Cc well
    outer = (well[0] - margin, well[1] - margin, well[2] + margin, well[3] + margin)
    ring(c, *outer, "n")
    return dict(well=well, vin_ring=outer)


def damper(c, r):
    """The damper on X: two res_high_po units in series into a pfet_01v8 capacitor, in a ring on top of Rc's."""
    ring(c, *DAMP_RING, "p")
    inner = DAMP_RING[1] + 0.41
    upper, lower = resistor_array(c, RC_X, inner + 1.0 + 0.46 + RES_W + RES_SPACE, 2, 32, horizontal=True)
    c.rect("met1", upper[1][2] - 0.55, lower[1][1], upper[1][2], upper[1][3])

    # capacitor: gate on damp, diffusion and well on VSS, tapped along the bottom and both sides
    x1 = upper[1][2] + 0.28 + 1.5 + WELL + 0.85
    y = inner + 1.0 + WELL + 0.85
    x2 = x1 + mos_extent(10, 10, 2)
    cap = mos(c, x1, y, 10, 10, 2, "pfet", ["VSS"] * 3, buses=["VSS"], bus_at=y - 0.645)
    tap(c, x1 - 0.85, y - 0.85, x2 + 0.85, y - 0.44, "n")
    top = cap.gates[0][3]
    for xa in (x1 - 0.85, x2 + 0.44):
        tap(c, xa, y - 0.44, xa + 0.41, top, "n")
    c.rect("nwell", x1 - 0.85 - WELL, y - 0.85 - WELL, x2 + 0.85 + WELL, top + WELL)
    for xa in (x1 - 0.645, x2 + 0.645):
        c.rect("met1", xa - 0.145, DAMP_RING[1] + 0.2, xa + 0.145, y - 0.645)

    # X rises from Rc's first unit across the ring to the lower unit, and damp leaves the upper
    # one over the top to the gate bar
    xa = r["heads"][1][0][0] + 0.6
    via1(c, xa, mid_y(lower[0]))
    c.rect("met2", xa - 0.16, Y_X, xa + 0.16, mid_y(lower[0]) + 0.15)
    gate_x, gate_y = cap.gates[0][0] + 0.3, mid_y(cap.gates[0])
    via1(c, xa, mid_y(upper[0]))
    via1(c, gate_x, gate_y)
    c.rect("met2", xa - 0.16, mid_y(upper[0]) - 0.15, xa + 0.16, gate_y + BUS / 2)
    c.rect("met2", xa - 0.16, gate_y - BUS / 2, gate_x + 0.16, gate_y + BUS / 2)


def build():
    c = Canvas("ldo_core")
    s1 = stage1(c)
    p = pmos_column(c, s1)
    ring(c, *RING, "p")
    n = nmos_block(c, s1, p)
    r = compensation_resistor(c, s1, n)
    compensation_capacitor(c, r, n)
    damper(c, r)

    # VIN across the top of the pair's well
    c.rect("met2", centre(s1["tap_left"])[0] - 0.16, Y_VIN - BUS / 2, centre(s1["tap_right"])[0] + 0.16, Y_VIN + BUS / 2)

    # port labels
    c.label("met2", "VIN", 10.0, Y_VIN)
    c.label("met1", "VSS", RING[0] + 0.205, 10.0)
    c.label("met2", "VREF", RING[0] + 0.2, mid_y(s1["nets"]["VREF"]))
    c.label("met2", "FB", RING[0] + 0.2, mid_y(s1["nets"]["FB"]))
    c.label("met3", "GATE", X_GATE, 10.0)
    c.label("met3", "IBIAS", X_BIAS, 48.0)
    c.label("met3", "OFF", X_OFF, 60.0)
    c.label("met3", "LIM", centre(n["lim"].gates[0])[0], 83.0)
    c.label("met2", "SS", RING[0] + 0.2, mid_y(s1["nets"]["SS"]))
    c.label("met2", "CCW", RC_RING[0] + 0.2, r["ccw_y"])

    # Neighbouring implants and wells are merged, since their gaps would be under the minimum spacing.
    # Every gap between wells of different nets is drawn 1.4 um, wider than the 1.2 um this closes.
    for layer, gap in (("nsdm", 0.19), ("psdm", 0.19), ("lvtn", 0.19), ("nwell", 0.6)):
        c.close(layer, gap)
    return c


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/layout/ldo_core.gds")
    parser.add_argument("--png", help="also write a plan view of the layout here")
    args = parser.parse_args()
    c = build()
    os.makedirs(os.path.dirname(os.path.abspath(args.gds)), exist_ok=True)
    c.layout.write(args.gds)
    box = c.cell.dbbox()
    print(f"wrote {args.gds}: {box.width():.2f} um x {box.height():.2f} um")
    if args.png:
        picture(args.gds, args.png)
        print(f"wrote {args.png}")


def picture(gds, png, pixels=900):
    """A plan view in the kit's colours, tagged in its metadata as generated."""
    import klayout.lay as lay
    import struct
    import zlib

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = round(pixels * box.height() / box.width())
    view.resize(pixels, height)
    view.zoom_fit()
    view.save_image(png, pixels, height)

    with open(png, "rb") as f:
        data = f.read()
    text = b"Comment\0Generated by layout/ldo_core.py (make layout); do not edit."
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
    end_of_header = 8 + 8 + 13 + 4
    with open(png, "wb") as f:
        f.write(data[:end_of_header] + chunk + data[end_of_header:])


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Layout of ldo_core, Vismil's error amplifier, drawn from SKY130 layers with klayout.db."""

import argparse
import math
import os
import sys

import klayout.db as db

# layer and purpose numbers from the kit's sky130A.map
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "rpm": (86, 20), "polyres": (66, 13), "boundary": (235, 4),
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

# floorplan: stage 1 in its substrate ring, then Rc, then Cc, all from y = 0.4
RING = (0.3, 0.4, 38.1, 83.81)
PAIR_WELL = (1.0, 14.5, 20.2, 83.2)
PMOS_WELL = (1.0, 14.5, 37.5, 51.3)
RC_RING = (40.6, 0.4, 69.5, 70.39)
RC_X, RC_Y = 42.0, 6.7
CC_RING_X = 70.0
CC_PITCH = 11.78

# trunk columns (met3) and horizontal tracks (met2)
TAIL_Y = 44.9
X_GATE = 39.0
X_SH_DOWN = 39.9
X_OFF = 30.125
X_OFFB = 31.1
X_SD = 32.325
X_SH = 21.2
X_BIAS = 24.5
X_VB = 23.0
X_PBD = 26.3
Y_SH = 56.0
Y_X = 81.85
Y_VIN = 82.5
Y_GATE = 77.5
GATE_BAR = 0.33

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

    def merged(self, layer):
        """Merge a layer's shapes, so that abutting boxes make one polygon."""
        shapes = self.cell.shapes(self.index[layer])
        region = db.Region(shapes)
        region.merge()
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


def route(c, points, horizontal="met2", vertical="met3"):
    """A Manhattan path through points, with a via2 at every corner."""
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        wire(c, horizontal if abs(y1 - y2) < 1e-9 else vertical, x1, y1, x2, y2)
    for x, y in points[1:-1]:
        via2(c, x, y)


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

    def strip(self, index):
        return self.strips[index]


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

    # gate bar or one head a gate
    pads = [(gx - 0.09 if l < 0.35 else gx, gx + l + 0.09 if l < 0.35 else gx + l) for gx, _ in gates] if heads \
        else [(gates[0][0], gates[-1][1])]
    if not heads and nf == 1 and l < 0.35:
        pads = [(gates[0][0] - 0.09, gates[0][1] + 0.09)]
    gate_rects = []
    for px1, px2 in pads:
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
    return Mos(x1=x1, x2=x2, y1=y1, y2=y2, centres=centres, nets=nets, gates=gate_rects, buses=bus_rects,
               strips=centres, kind=kind)


def mos_extent(w, l, nf, sd=SD):
    return (nf + 1) * sd + nf * l


# poly resistors

RES_W = 0.35
RES_SPACE = 0.48
RES_HEAD = 2.0


def resistor_array(c, x0, y0, count, l):
    """count res_high_po units side by side, body l um; returns each unit's head boxes (bottom, top)."""
    pitch = RES_W + RES_SPACE
    heads = []
    y_top = y0 + l
    for i in range(count):
        x = x0 + i * pitch
        c.rect("poly", x, y0 - RES_HEAD - 0.08, x + RES_W, y_top + RES_HEAD + 0.08)
        c.rect("polyres", x, y0, x + RES_W, y_top)
        pair = []
        for ya, yb in ((y0 - RES_HEAD, y0), (y_top, y_top + RES_HEAD)):
            c.rect("licon", x + 0.08, ya, x + RES_W - 0.08, yb)
            c.rect("li", x, ya - 0.08, x + RES_W, yb + 0.08)
            c.cuts("mcon", x + 0.09, ya, x + RES_W - 0.09, yb, MCON_PITCH)
            pair.append(c.rect("met1", x + 0.05, ya - 0.055, x + RES_W - 0.05, yb + 0.05))
        heads.append(pair)
    x_end = x0 + (count - 1) * pitch + RES_W
    c.rect("psdm", x0 - 0.11, y0 - RES_HEAD - 0.19, x_end + 0.11, y_top + RES_HEAD + 0.19)
    c.rect("npc", x0 - 0.095, y0 - RES_HEAD - 0.175, x_end + 0.095, y_top + RES_HEAD + 0.175)
    c.rect("rpm", x0 - 0.46, y0 - RES_HEAD - 0.28, x_end + 0.46, y_top + RES_HEAD + 0.28)
    return heads


def extend(c, box, x1=None, x2=None):
    """Lengthen a horizontal bar (a bus) to x1 on the left or x2 on the right."""
    bx1, by1, bx2, by2 = box
    layer = "met2"
    return c.rect(layer, min(bx1, x1 if x1 is not None else bx1), by1, max(bx2, x2 if x2 is not None else bx2), by2)


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def mid_y(box):
    return (box[1] + box[3]) / 2


def gate_via(c, box, x=None):
    """Drop from a gate bar's met1 to met2 and met3 at x, and return the point."""
    x = (box[0] + box[2]) / 2 if x is None else x
    y = mid_y(box)
    via12(c, x, y)
    return x, y


def trunk(c, x, *ys):
    """A met3 trunk at x reaching each y, with a via2 onto the met2 there."""
    wire(c, "met3", x, min(ys), x, max(ys))
    for y in ys:
        via2(c, x, y)


def stage1(c):
    """Input pair and mirror: pair rows ABBA over BAAB, mirror ABBA below them."""
    nets = {}

    # NMOS mirror, ABBA with a dummy each end
    my = 3.0
    left = mos(c, 1.5, my, 10, 5, 1, "nfet", ["VSS", "VSS"], tie=True)
    mirror = mos(c, left.x2 + 0.3, my, 10, 5, 4, "nfet", ["d1", "VSS", "X", "VSS", "d1"], buses=["VSS", "d1", "X"])
    right = mos(c, mirror.x2 + 0.3, my, 10, 5, 1, "nfet", ["VSS", "VSS"], tie=True)

    # input pair, ABBA over BAAB, a dummy each end of each row
    px = 2.2
    row2_y, row1_y = 17.0, 49.75
    pair = []
    for y, gate, order, buses in ((row2_y, "top", ["X", "tail", "d1", "tail", "X"], ["tail", "X", "d1"]),
                                  (row1_y, "bottom", ["d1", "tail", "X", "tail", "d1"], ["tail", "d1", "X"])):
        dl = mos(c, px, y, 30, 2, 1, "pfet_lvt", ["VIN", "VIN"], gate=gate, tie=True)
        main = mos(c, dl.x2 + 0.3, y, 30, 2, 4, "pfet_lvt", order, gate=gate, heads=True, buses=buses)
        dr = mos(c, main.x2 + 0.3, y, 30, 2, 1, "pfet_lvt", ["VIN", "VIN"], gate=gate, tie=True)
        pair.append((dl, main, dr))
    (dl2, row2, dr2), (dl1, row1, dr1) = pair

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

    # n-well taps either side of the pair, tied to the dummies
    tap_left = (px - 0.96, 15.0, px - 0.55, 83.0)
    tap_right = (dr1.x2 + 0.55, 15.0, dr1.x2 + 0.96, 83.0)
    for box in (tap_left, tap_right):
        tap(c, *box, "n")
    for dummy, box in ((dl1, tap_left), (dl2, tap_left), (dr1, tap_right), (dr2, tap_right)):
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
    trunk(c, X_SH, mid_y(p["sh"].buses["sh"]), mid_y(d["nd2"].buses["sh"]), mid_y(d["nd2"].gates[0]), Y_SH)
    c.rect("met2", X_SH - 0.185, Y_SH - BUS / 2, X_SH_DOWN + 0.185, Y_SH + BUS / 2)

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

    # X down to the stage-2 gate; GATE out to its trunk
    gx = 35.2
    c.rect("met2", s1["row1"].buses["X"][2] - 0.3, Y_X - BUS / 2, gx + 0.185, Y_X + BUS / 2)
    via12(c, gx, mid_y(d["n2"].gates[0]))
    trunk(c, gx, mid_y(d["n2"].gates[0]), Y_X)
    extend(c, d["n2"].buses["GATE"], x2=X_GATE + 0.2)
    trunk(c, X_GATE, centre(p["sense"].gates[0])[1], 28.9, 36.9, Y_GATE, mid_y(d["n2"].buses["GATE"]))
    return d


def compensation_resistor(c, s1):
    """Rc1 and Rc2 as one serpentine of 30 units between two dummies, with the Rc2 shunt below it."""
    heads = resistor_array(c, RC_X, RC_Y, 32, 60)
    ring(c, *RC_RING, "p")

    # serpentine: odd units meet their right neighbour at the top, even ones at the bottom
    for k in range(1, 30):
        end = 1 if k % 2 else 0
        a, b = heads[k][end], heads[k + 1][end]
        y1, y2 = (a[3] - 0.55, a[3]) if end else (a[1], a[1] + 0.55)
        c.rect("met1", a[0], y1, b[2], y2)

    # dummies to the ring
    for unit, side in ((0, RC_RING[0]), (31, RC_RING[2])):
        for head in heads[unit]:
            c.rect("met1", min(side, head[0]), head[1], max(side, head[2]), head[3])

    # X into the first unit
    xa = (heads[1][0][0] + heads[1][0][2]) / 2
    extend(c, s1["mirror"].buses["X"], x2=xa + 0.16)
    via1(c, xa, mid_y(s1["mirror"].buses["X"]))
    c.rect("met1", xa - 0.145, mid_y(s1["mirror"].buses["X"]), xa + 0.145, heads[1][0][1] + 0.2)

    # shunt across Rc2, gate from the left below the X line
    shunt = mos(c, 48.6, 2.0, 1, 0.5, 1, "nfet_lvt", ["rcm", "CCW"], gate="bottom", buses=["rcm", "CCW"])
    joint = heads[8][0]
    xr = shunt.centres[0]
    c.rect("met1", xr - 0.145, mid_y(shunt.buses["rcm"]), xr + 0.145, joint[1] + 0.3)
    gx, gy = centre(shunt.gates[0])
    ys = 2.2
    c.rect("met1", gx - 0.145, gy, gx + 0.145, ys)
    via1(c, gx, ys)
    c.rect("met2", X_SH_DOWN - 0.185, ys - BUS / 2, gx + 0.16, ys + BUS / 2)
    trunk(c, X_SH_DOWN, ys, Y_SH)

    # CCW leaves the last unit for the shunt and Cc
    xc = (heads[30][0][0] + heads[30][0][2]) / 2
    yc = mid_y(shunt.buses["CCW"])
    via1(c, xc, yc)
    c.rect("met1", xc - 0.145, yc, xc + 0.145, heads[30][0][1] + 0.2)
    ccw = extend(c, shunt.buses["CCW"], x2=CC_RING_X + 2.6)

    # this ring's VSS joins the stage-1 ring along the bottom
    c.rect("met1", RING[2] - 0.2, RING[1], RC_RING[0] + 0.2, RING[1] + 0.41)
    return dict(ccw=ccw, heads=heads)


def compensation_capacitor(c, r):
    """Cc: 24 fingers of pfet_01v8 in rows over CCW taps, in a well of its own inside an n-well ring to VIN."""
    margin = 0.41 + 1.4 + 0.22
    well_x1, well_y1 = CC_RING_X + margin, RC_RING[1] + margin
    x1 = well_x1 + WELL + 0.85
    x2 = x1 + mos_extent(10, 10, 4)
    rows = []
    for k in range(6):
        y = well_y1 + WELL + 0.85 + k * CC_PITCH
        tap(c, x1 - 0.85, y - 0.85, x2 + 0.85, y - 0.44, "n")
        rows.append(mos(c, x1, y, 10, 10, 4, "pfet", ["CCW"] * 5, buses=["CCW"], bus_at=y - 0.645))
        above = rows[-1].gates[0][3] + 0.4
        for xa in (x1 - 0.85, x2 + 0.44):
            tap(c, xa, y - 0.44, xa + 0.41, above, "n")
    top = rows[-1].gates[0][3] + 0.4
    tap(c, x1 - 0.85, top, x2 + 0.85, top + 0.41, "n")
    well = c.rect("nwell", x1 - 0.85 - WELL, well_y1, x2 + 0.85 + WELL, top + 0.41 + WELL)

    # GATE over the rows, fed along the top
    trunks = (x1 + 7.0, x1 + 37.0)
    for x in trunks:
        for row in rows:
            via12(c, x, mid_y(row.gates[0]))
        wire(c, "met3", x, mid_y(rows[0].gates[0]), x, Y_GATE)
        via2(c, x, Y_GATE)
    c.rect("met2", X_GATE - 0.185, Y_GATE - BUS / 2, trunks[-1] + 0.185, Y_GATE + BUS / 2)

    # CCW from Rc lands on the left tap column
    via1(c, x1 - 0.645, mid_y(r["ccw"]))

    # n-well ring to VIN, 1.4 um outside the Cc well
    outer = (well[0] - margin, well[1] - margin, well[2] + margin, well[3] + margin)
    ring(c, *outer, "n")
    return dict(well=well, vin_ring=outer)


def build():
    c = Canvas("ldo_core")
    s1 = stage1(c)
    p = pmos_column(c, s1)
    ring(c, *RING, "p")
    n = nmos_block(c, s1, p)
    r = compensation_resistor(c, s1)
    cc = compensation_capacitor(c, r)

    # VIN along the top to the Cc ring
    xv = cc["vin_ring"][0] + 0.205
    c.rect("met2", centre(s1["tap_left"])[0] - 0.16, Y_VIN - BUS / 2, xv + 0.185, Y_VIN + BUS / 2)
    trunk(c, xv, cc["vin_ring"][3] - 0.205, Y_VIN)
    via1(c, xv, cc["vin_ring"][3] - 0.205)

    # port labels
    c.label("met2", "VIN", 10.0, Y_VIN)
    c.label("met1", "VSS", RING[0] + 0.205, 10.0)
    c.label("met2", "VREF", RING[0] + 0.2, mid_y(s1["nets"]["VREF"]))
    c.label("met2", "FB", RING[0] + 0.2, mid_y(s1["nets"]["FB"]))
    c.label("met3", "GATE", X_GATE, 70.0)
    c.label("met3", "IBIAS", X_BIAS, 48.0)
    c.label("met3", "OFF", X_OFF, 60.0)
    c.label("met2", "CCW", CC_RING_X - 0.2, mid_y(r["ccw"]))

    for layer, gap in (("nsdm", 0.19), ("psdm", 0.19), ("lvtn", 0.19), ("nwell", 0.6)):
        region = db.Region(c.cell.shapes(c.index[layer]))
        grow = int(round(gap * 1000))
        region = region.sized(grow).sized(-grow)
        c.cell.shapes(c.index[layer]).clear()
        c.cell.shapes(c.index[layer]).insert(region.merged())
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

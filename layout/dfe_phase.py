#!/usr/bin/env python3
"""Draws dfe_phase (analog/dfe_phase.spice) in SKY130.

Writes build/layout/dfe_phase.gds and generates the committed picture doc/img/dfe_phase_layout.png.
"""
import os
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]

# device sizes of analog/dfe_phase.spice in um; gate lengths not named here are 0.15
TAIL_SWITCH_W, TAIL_SOURCE_W, TAIL_SOURCE_L = 8.0, 16.0, 0.5  # xswi xswr, xcsi xcsr
PAIR_W, REGEN_W, LOAD_W = 2.0, 1.0, 1.0  # xinp xinn xrfp xrfn, xregp xregn, xload* xrstp xrstn xeqs xeqr
NODE_RESET_W = 2.0  # xrstsp xrstsn, two fingers of LOAD_W
LATCH_W = {"buffer": (0.42, 1.68),  # xb*n and each of the two fingers of xb*p (nmos, pmos)
           "second": (0.42, 0.84),  # xc*n and xc*p
           "set": (1.0, 2.0),  # xsdn, xsup
           "reset": (1.0, 2.0),  # each of the two fingers of xsbdn, xsbup
           "keeper": (0.42, 0.42),  # xk*
           "output": (1.0, 2.0)}  # xqn and each of the two fingers of xqn2, each of the two fingers of xqp
GATE_W = {"force": (0.84, 0.84),  # xf1* xf2*
          "select": (2.0, 2.0),  # xg*n xe*n, and each of the two fingers of xg*p xe*p
          "steer": (2.0, 2.0),  # xsbn, and each of the two fingers of xsbp
          "mux": (1.0, 2.0),  # xm*
          "inverter": (0.42, 0.84),  # xfi* xl1*
          "clock": (2.0, 2.0),  # xckn, and each of the two fingers of xckp
          "output": (1.5, 2.0),  # each of the two fingers of xdn, each of the three fingers of xdp
          "keeper": (0.42, 0.42),  # xl2*
          "clocked": (1.0, 2.0),  # xtin xtdn xtin2 xtdn2, xtip xtdp xtip2 xtdp2
          "feedback": (0.42, 0.42),  # xtfn xtfp
          "buffer": (0.5, 1.0),  # xen1*
          "driver": (2.0, 2.0)}  # xen2n, and each of the two fingers of xen2p
RECHARGE_W, BLEED_W, BLEED_L = 2.0, 0.42, 4.0  # xenp xens, xenl xenz
UNIT_W, UNIT_L, SWITCH_L = 0.42, 1.0, 0.15  # dac units, their enable and steering switches
DAC_BITS, ROW_UNITS = 7, 16
FIXED_UNITS = {"p": 126, "n": 128}  # xmup xmep xmsp, xmun xmen xmsn
BIAS_UNITS = 16  # xtu xte
MIRROR_W, MIRROR_L, MIRROR_COPIES = 1.0, 1.0, 4  # xtp, xtm
DIODE_W, DIODE_L = 1.0, 0.5  # xtd
RESISTOR_LENGTH = 3.13  # xrc* xrp* xrn*
CAP_SIZE = 10.0  # xtc xcp* xcn*

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "rpm": (86, 20), "polyres": (66, 13),
}
LABEL_TYPE = 5
GRID = 0.005


class Drawing:
    """One cell of the layout and the shapes drawn in it, in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        corners = [round(value / GRID) for value in (x1, y1, x2, y2)]
        for value, grid in zip((x1, y1, x2, y2), corners):
            if abs(value / GRID - grid) > 1e-6:
                raise ValueError(f"{layer} edge {value} is off the {GRID} um grid")
        if corners[0] == corners[2] or corners[1] == corners[3]:
            raise ValueError(f"empty {layer} box at {x1}, {y1}")
        step = round(GRID * 1000)
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(
            db.Box(*(value * step for value in corners)))

    def merge_implants(self):
        """Fills the gaps that the rules forbid between implants of one kind and between npc openings."""
        for layer, gap in (("nsdm", 0.38), ("psdm", 0.38), ("npc", 0.27)):
            shapes = self.cell.shapes(self.layout.layer(*LAYERS[layer]))
            half = round(gap * 500)
            region = db.Region(shapes).merged().sized(half).sized(-half)
            shapes.clear()
            shapes.insert(region)

    def label(self, layer, text, x, y):
        number = LAYERS[layer][0]
        self.cell.shapes(self.layout.layer(number, LABEL_TYPE)).insert(db.DText(text, x, y))

    def place(self, child, x=0.0, y=0.0, mirror_x=False, mirror_y=False):
        """Places child with its origin at (x, y); mirror_x swaps left and right, mirror_y top and bottom."""
        rotation, mirror = {(False, False): (0, False), (False, True): (0, True),
                            (True, False): (180, True), (True, True): (180, False)}[mirror_x, mirror_y]
        self.cell.insert(db.DCellInstArray(child.cell.cell_index(), db.DCplxTrans(1, rotation, mirror, x, y)))

    def path(self, layer, points, width):
        """Straight segments through points, each widened to width and extended by half of it at both ends."""
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 != x2 and y1 != y2:
                raise ValueError(f"{layer} segment {x1}, {y1} to {x2}, {y2} is not straight")
            self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def centred(centre, count, pitch):
    """count positions at pitch about centre, on the drawing grid."""
    first = round((centre - (count - 1) * pitch / 2) / GRID) * GRID
    return [round(first + index * pitch, 3) for index in range(count)]


def contacts(d, x, y1, y2, margin=0.06):
    """Licons down a diffusion or tap column [y1, y2] at x, under li, mcons and a met1 bar; returns the bar's ends."""
    count = int((y2 - y1 - 2 * margin - 0.17) / 0.34 + 1e-6) + 1
    licons = centred((y1 + y2) / 2, count, 0.34)
    for y in licons:
        d.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    low, high = licons[0] - 0.17, licons[-1] + 0.17
    d.box("li", x - 0.085, low, x + 0.085, high)
    mcons = centred((low + high) / 2, int((high - low - 0.17) / 0.36 + 1e-6) + 1, 0.36)
    for y in mcons:
        d.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    bottom, top = min(mcons[0] - 0.145, (low + high) / 2 - 0.185), max(mcons[-1] + 0.145, (low + high) / 2 + 0.185)
    bottom, top = round(bottom / GRID) * GRID, round(top / GRID) * GRID
    d.box("met1", x - 0.115, bottom, x + 0.115, top)
    return bottom, top


def gate_contact(d, x, y, across=True, li_across=None):
    """Poly contact head at (x, y), long across x or along y, with npc, li, and a met1 pad."""
    along = not across
    d.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    d.box("poly", x - (0.135 if along else 0.165), y - (0.165 if along else 0.135),
          x + (0.135 if along else 0.165), y + (0.165 if along else 0.135))
    d.box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    li_along = along if li_across is None else not li_across
    d.box("li", x - (0.085 if li_along else 0.17), y - (0.17 if li_along else 0.085),
          x + (0.085 if li_along else 0.17), y + (0.17 if li_along else 0.085))
    mcon(d, x, y)


def mcon(d, x, y):
    d.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    d.box("met1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def via1(d, x, y, across=True):
    """Via from met1 to met2 with pads long across x (or along y)."""
    dx, dy = (0.16, 0.135) if across else (0.135, 0.16)
    d.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    d.box("met1", x - dx, y - dy, x + dx, y + dy)
    d.box("met2", x - dx, y - dy, x + dx, y + dy)


def via2(d, x, y, across=True):
    dx, dy = (0.185, 0.14) if across else (0.14, 0.185)
    d.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    d.box("met2", x - dx, y - dy, x + dx, y + dy)
    d.box("met3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def via3(d, x, y):
    """Via from met3 to met4, with a met3 pad of the least area that met3 allows."""
    d.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    d.box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    d.box("met4", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


class Strip:
    """A row of transistors on one diffusion, gates across it.

    parts alternate source or drain nets and gates, [net, (gate, l), net, ...]; a source or drain may be given
    as (net, length), and a net of None is left without contacts. The gates reach 0.13 beyond the diffusion and the met1 bars cover the contacts; callers extend both.
    """

    def __init__(self, d, x0, y0, width, parts, kind, length=0.29):
        self.y0, self.y1 = y0, round(y0 + width, 3)
        self.sd, self.gates, self.bars = [], [], {}
        x = x0
        for index, part in enumerate(parts):
            if index % 2 == 0:
                net, size = part if isinstance(part, tuple) else (part, length)
                self.sd.append((round(x + size / 2, 3), net))
                x = round(x + size, 3)
            else:
                net, gate_length = part
                self.gates.append((x, round(x + gate_length, 3), net))
                x = round(x + gate_length, 3)
        self.x0, self.x1 = x0, x
        d.box("diff", x0, y0, x, self.y1)
        d.box("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, x + 0.125, self.y1 + 0.125)
        for left, right, _ in self.gates:
            d.box("poly", left, y0 - 0.13, right, self.y1 + 0.13)
        for index, (x, net) in enumerate(self.sd):
            if net is not None:
                self.bars[index] = contacts(d, x, y0, self.y1)

    def gate_x(self, index):
        left, right, _ = self.gates[index]
        return round((left + right) / 2, 3)


def tap(d, x1, y1, x2, y2, kind):
    """Substrate (p) or well (n) tap with its contacts, li and met1 along its length."""
    d.box("tap", x1, y1, x2, y2)
    d.box("psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    if x2 - x1 >= y2 - y1:
        count = int((x2 - x1 - 0.12 - 0.17) / 0.34 + 1e-6) + 1
        y = round((y1 + y2) / 2, 3)
        for x in centred((x1 + x2) / 2, count, 0.34):
            d.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        low, high = centred((x1 + x2) / 2, count, 0.34)[0] - 0.17, centred((x1 + x2) / 2, count, 0.34)[-1] + 0.17
        d.box("li", low, y - 0.085, high, y + 0.085)
        mcons = centred((low + high) / 2, int((high - low - 0.17) / 0.36 + 1e-6) + 1, 0.36)
        for x in mcons:
            d.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        d.box("met1", mcons[0] - 0.145, y - 0.115, mcons[-1] + 0.145, y + 0.115)
    else:
        contacts(d, round((x1 + x2) / 2, 3), y1, y2)


def resistor(d, x, y, length):
    """sky130_fd_pr__res_high_po_0p69 standing at (x, y), the centre of its body; returns the heads' met1 centres."""
    half, head = length / 2, 2.08
    d.box("rpm", x - 0.635, y - half - 2.28, x + 0.635, y + half + 2.28)
    d.box("psdm", x - 0.455, y - half - 2.19, x + 0.455, y + half + 2.19)
    d.box("npc", x - 0.44, y - half - 2.175, x + 0.44, y + half + 2.175)
    d.box("poly", x - 0.345, y - half - head, x + 0.345, y + half + head)
    d.box("polyres", x - 0.345, y - half, x + 0.345, y + half)
    ends = []
    for sign in (1, -1):
        inner, outer = y + sign * half, y + sign * (half + head)
        d.box("licon", x - 0.095, inner + sign * 0.0, x + 0.095, y + sign * (half + 2.0))
        d.box("li", x - 0.345, inner - sign * 0.08, x + 0.345, outer)
        for row in range(6):
            middle = inner + sign * (0.095 + row * 0.36)
            for column in (-0.18, 0.18):
                d.box("mcon", x + column - 0.085, middle - 0.085, x + column + 0.085, middle + 0.085)
        d.box("met1", x - 0.295, inner - sign * 0.055, x + 0.295, outer - sign * 0.03)
        ends.append((x, round(y + sign * (half + head / 2), 3)))
    return ends


def capacitor(d, x, y, size):
    """sky130_fd_pr__cap_mim_m3_1 of size x size um with its lower left corner at (x, y).

    The met3 plate reaches 0.2 um beyond the top plate; the top plate rises to met4 through via3.
    """
    d.box("met3", x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2)
    d.box("capm", x, y, x + size, y + size)
    count = int((size - 0.6 - 0.2) / 0.8) + 1
    for row in centred(y + size / 2, count, 0.8):
        for column in centred(x + size / 2, count, 0.8):
            d.box("via3", column - 0.1, row - 0.1, column + 0.1, row + 0.1)
    d.box("met4", x + 0.2, y + 0.2, x + size - 0.2, y + size - 0.2)


def flag(d, gate, y, x, across=True):
    """Poly from a gate stem (left, right) to a contact head at (x, y)."""
    left, right = gate
    half = 0.135 if across else 0.165
    d.box("poly", min(left, x), y - half, max(right, x), y + half)
    gate_contact(d, x, y, across)


def riser(d, layer, x, y1, y2, width=0.14):
    d.path(layer, [(x, y1), (x, y2)], width)


def run(d, layer, y, x1, x2, width=0.14):
    d.path(layer, [(x1, y), (x2, y)], width)


# strongarm rows, bottom up, in the slicer's own frame with its axis at x = 0
TAIL_W = TAIL_SOURCE_W / 4
if abs(TAIL_SWITCH_W - 2 * TAIL_W) > 1e-9:
    raise ValueError("the tail strip draws the switch as two fingers of a quarter of the source width")
if abs(NODE_RESET_W - 2 * LOAD_W) > 1e-9:
    raise ValueError("the load strip draws each integration-node reset as two fingers")
PAIR_FINGER = PAIR_W / 2
TAIL_Y = 1.1
INPUT_TAIL_Y = round(TAIL_Y + TAIL_W + 0.97, 3)
PAIR_Y = round(INPUT_TAIL_Y + TAIL_W + 1.27, 3)
REGEN_Y = round(PAIR_Y + PAIR_FINGER + 0.86, 3)
LOAD_Y = round(REGEN_Y + REGEN_W + 1.25, 3)
CROSS_Y = (round(REGEN_Y + REGEN_W + 0.3, 3), round(REGEN_Y + REGEN_W + 0.74, 3))
RN_Y = round(REGEN_Y + REGEN_W - 0.14, 3)
EQ_Y = round(LOAD_Y + LOAD_W + 0.95, 3)
SUPPLY_Y = round(EQ_Y + LOAD_W + 0.6, 2)
LATCH_X = 7.1
LATCH_ROWS = 7
BUFFER_X, BUFFER_ROWS = 3.2, 3
JUMP_X = {"rpb": 6.55, "rnb": 7.0}
RESET_EQ_X, RESET_EQ_W = 2.2, 1.0  # xeqr


def tail_strip(d, y, source, tail, bridge_below):
    """Clock switch and current source of one tail: two switches and four source fingers on one diffusion."""
    ck, tb = ("ck", 0.15), ("tb", TAIL_SOURCE_L)
    strip = Strip(d, -2.165, y, TAIL_W, ["vss", ck, source, tb, tail, tb, source, tb, tail, tb, source, ck, "vss"], "n")
    first, last = strip.gates[1][0], strip.gates[4][1]
    top = y + TAIL_W
    if bridge_below:
        d.box("poly", first, y - 0.435, last, y - 0.075)
        gate_contact(d, 0, y - 0.3)
    else:
        d.box("poly", first, top + 0.075, last, top + 0.435)
        gate_contact(d, 0, top + 0.3)
    for index in (0, 5):
        left, right, _ = strip.gates[index]
        if bridge_below:
            d.box("poly", left, top + 0.13, right, top + 0.35)
        else:
            d.box("poly", left, y - 0.35, right, y - 0.13)
    for index in (1, 3, 5):
        via1(d, strip.sd[index][0], y + TAIL_W / 2)
    for index in (2, 4):
        x = strip.sd[index][0]
        d.box("met1", x - 0.115, y, x + 0.115, top)
    run(d, "met2", y + TAIL_W / 2, strip.sd[1][0], strip.sd[5][0])
    return strip


def strongarm(d):
    """The strongarm of one slicer with its buffers and nor latch, axis at x = 0; returns its pins."""
    pins = {}
    tail_top, pair_top = TAIL_Y + TAIL_W, PAIR_Y + PAIR_FINGER

    # tails
    d.box("met1", -3.2, 0.0, 10.4, 0.43)
    tap(d, -3.2, 0.0, 3.2, 0.43, "p")
    tail_strip(d, TAIL_Y, "sr", "tailr", True)
    tail_strip(d, INPUT_TAIL_Y, "si", "tail", False)
    ck_bar = round(tail_top + 0.485, 3)
    d.box("poly", -1.875, ck_bar - 0.135, 1.875, ck_bar + 0.135)
    gate_contact(d, 0, ck_bar)
    for x in (-2.02, 2.02):
        d.box("met1", x - 0.115, 0.2, x + 0.115, INPUT_TAIL_Y + TAIL_W + 0.005)
    for x in (-0.79, 0.79):
        via1(d, x, tail_top - 0.04)
        via1(d, x, INPUT_TAIL_Y + 0.04)
    run(d, "met2", tail_top - 0.04, -3.0, 3.0)
    run(d, "met2", INPUT_TAIL_Y + 0.04, -2.6, 2.6)
    pins["tb"] = [(0, TAIL_Y - 0.3), (0, INPUT_TAIL_Y + TAIL_W + 0.3)]
    pins["ck"] = [(0, ck_bar)]

    # input and reference pairs, interleaved
    pair = Strip(d, -1.905, PAIR_Y, PAIR_FINGER, [
        "tail", ("inp", 0.15), "sp", ("refn", 0.15), "tailr", ("refn", 0.15), "sp", ("inp", 0.15), "tail",
        ("inn", 0.15), "sn", ("refp", 0.15), "tailr", ("refp", 0.15), "sn", ("inn", 0.15), "tail"], "n")
    for first, last, sign in ((0, 3, -1), (4, 7, 1)):
        d.box("poly", pair.gates[first][0], PAIR_Y - 0.62, pair.gates[last][1], PAIR_Y - 0.35)
        for index in (first, last):
            left, right, _ = pair.gates[index]
            d.box("poly", left, PAIR_Y - 0.35, right, PAIR_Y - 0.13)
        gate_contact(d, sign * 0.88, PAIR_Y - 0.485)
        d.box("poly", pair.gates[first + 1][0], pair_top + 0.075, pair.gates[first + 2][1], pair_top + 0.445)
        gate_contact(d, sign * 0.88, pair_top + 0.31)
    pins["inp"], pins["inn"] = [(-0.88, PAIR_Y - 0.485)], [(0.88, PAIR_Y - 0.485)]
    pins["refn"], pins["refp"] = [(-0.88, pair_top + 0.31)], [(0.88, pair_top + 0.31)]
    tracks = {"sp": PAIR_Y + 0.04, "tailr": PAIR_Y + PAIR_FINGER / 2, "tail": pair_top - 0.04}
    for index, (_, net) in enumerate(pair.sd):
        via1(d, pair.sd[index][0], tracks["sp" if net in ("sp", "sn") else net])
    for sign in (-1, 1):
        run(d, "met2", tracks["sp"], sign * 0.44, sign * 1.32)
        riser(d, "met1", sign * 1.32, pair_top - 0.1, LOAD_Y + 0.1)
        d.box("met1", min(sign * 1.32, sign * 0.88), REGEN_Y + REGEN_W / 2 - 0.07, max(sign * 1.32, sign * 0.88),
              REGEN_Y + REGEN_W / 2 + 0.07)
        riser(d, "met1", sign * 2.6, INPUT_TAIL_Y + 0.04, tracks["tail"])
        riser(d, "met1", sign * 3.0, tail_top - 0.04, tracks["tailr"])
        for x, y in ((2.6, tracks["tail"]), (2.6, INPUT_TAIL_Y + 0.04), (3.0, tracks["tailr"]), (3.0, tail_top - 0.04)):
            via1(d, sign * x, y)
    run(d, "met2", tracks["tailr"], -3.0, 3.0)
    run(d, "met2", tracks["tail"], -2.6, 2.6)

    # regeneration pair and loads, each side an inverter whose gate takes the other side's output
    regen = [Strip(d, -1.025, REGEN_Y, REGEN_W, ["sp", ("rn", 0.15), "rp"], "n"),
             Strip(d, 0.295, REGEN_Y, REGEN_W, ["rn", ("rp", 0.15), "sn"], "n")]
    load = Strip(d, -1.905, LOAD_Y, LOAD_W, ["vdd", ("ck", 0.15), "sp", ("ck", 0.15), "vdd", ("rn", 0.15), "rp",
                                             ("ck", 0.15), "vdd", ("ck", 0.15), "rn", ("rp", 0.15), "vdd",
                                             ("ck", 0.15), "sn", ("ck", 0.15), "vdd"], "p")
    load_top = LOAD_Y + LOAD_W
    for sign, strip in ((-1, regen[0]), (1, regen[1])):
        gate = strip.gates[0]
        d.box("poly", gate[0], REGEN_Y + REGEN_W + 0.13, gate[1], LOAD_Y - 0.13)
        d.box("met1", sign * 0.44 - 0.115, REGEN_Y + REGEN_W, sign * 0.44 + 0.115, LOAD_Y)
    flag(d, regen[0].gates[0][:2], CROSS_Y[0], -0.88)
    flag(d, regen[1].gates[0][:2], CROSS_Y[1], 0.88)
    for point in ((0.44, CROSS_Y[0]), (-0.88, CROSS_Y[0]), (-0.44, CROSS_Y[1]), (0.88, CROSS_Y[1]), (0.44, RN_Y)):
        via1(d, *point)
    run(d, "met2", CROSS_Y[0], -0.88, 0.44)
    d.box("poly", -2.465, load_top + 0.35, RESET_EQ_X + 0.44, load_top + 0.62)
    for index in (0, 1, 3, 4, 6, 7):
        left, right, _ = load.gates[index]
        d.box("poly", left, load_top + 0.13, right, load_top + 0.35)
    gate_contact(d, -2.3, load_top + 0.485)
    pins["ck"].append((-2.3, load_top + 0.485))
    for x in (-1.76, -0.88, 0.88, 1.76):
        d.box("met1", x - 0.115, load_top, x + 0.115, SUPPLY_Y + 0.2)
    for x in (-0.88, 0.0, 0.88):
        via1(d, x, LOAD_Y + 0.5)
    run(d, "met2", LOAD_Y + 0.5, -0.88, 0.88)

    # equaliser above the loads, gate dropped onto the clock bar
    equaliser = Strip(d, -0.525, EQ_Y, LOAD_W, [("sp", 0.45), ("ck", 0.15), ("sn", 0.45)], "p")
    d.box("poly", -0.075, load_top + 0.5, 0.075, EQ_Y - 0.13)
    for sign in (-1, 1):
        riser(d, "met1", sign * 1.32, LOAD_Y, EQ_Y + 0.5)
        for x in (sign * 1.32, equaliser.sd[0 if sign < 0 else 1][0]):
            via1(d, x, EQ_Y + 0.5, across=False)
        run(d, "met2", EQ_Y + 0.5, sign * 1.32, equaliser.sd[0 if sign < 0 else 1][0])
    d.box("nwell", -2.75, LOAD_Y - 0.25, 2.75, SUPPLY_Y + 0.7)
    tap(d, -2.5, SUPPLY_Y + 0.05, 2.5, SUPPLY_Y + 0.48, "n")
    d.box("met1", -3.2, SUPPLY_Y, LATCH_X, SUPPLY_Y + 0.53)

    # clock and tail bias lines between the rows
    for x, y in ((0, ck_bar), (-3.55, ck_bar), (-3.55, load_top + 0.485), (-2.3, load_top + 0.485),
                 (0, TAIL_Y - 0.3), (3.55, TAIL_Y - 0.3), (3.55, pins["tb"][1][1]), (0, pins["tb"][1][1])):
        via1(d, x, y)
    d.path("met2", [(0, ck_bar), (-3.55, ck_bar)], 0.14)
    riser(d, "met1", -3.55, ck_bar, load_top + 0.485)
    d.path("met2", [(-3.55, load_top + 0.485), (-2.3, load_top + 0.485)], 0.14)
    d.path("met2", [(0, TAIL_Y - 0.3), (3.55, TAIL_Y - 0.3)], 0.14)
    riser(d, "met1", 3.55, TAIL_Y - 0.3, pins["tb"][1][1])
    d.path("met2", [(3.55, pins["tb"][1][1]), (0, pins["tb"][1][1])], 0.14)

    latch(d, pins)
    return pins


def pair_cell(outputs, gates, widths, p_gates=None):
    """Two devices on one diffusion about a shared supply, outputs at the ends; p_gates differ from gates."""
    n = [(outputs[0], 0.6), (gates[0], 0.15), "vss", (gates[1], 0.15), (outputs[1], 0.6)]
    top = p_gates or gates
    p = [(outputs[0], 0.6), (top[0], 0.15), "vdd", (top[1], 0.15), (outputs[1], 0.6)]
    return (n, p, *widths)


# buffers on rp and rn in a short row beside the regeneration pair. rp arrives on its crossing line (row 1),
# and rn runs below it and rises to row 0 only at its own gate.
BUFFER_CELLS = [(["vss", (gate, 0.15), (out, 0.6)], ["vdd", (gate, 0.15), (out, 0.6), (gate, 0.15), "vdd"],
                 *LATCH_W["buffer"]) for gate, out in (("rp", "rpb"), ("rn", "rnb"))]
BUFFER_FIXED_ROWS = {"rn": 0, "rp": 1, "rnb": 1, "rpb": 2}

# second inverters, drivers of ql and qb, the keeper pair and the output
LATCH_CELLS = [
    pair_cell(("rpc", "rnc"), ("rpb", "rnb"), LATCH_W["second"]),
    ([("ql", 0.6), ("rnb", 0.15), "vss"], [("ql", 0.6), ("rpc", 0.15), "vdd"], *LATCH_W["set"]),
    ([("qb", 0.6), ("rpb", 0.15), ("vss", 0.45), ("rpb", 0.15), ("qb", 0.6)], [("qb", 0.6), ("rnc", 0.15), "vdd"],
     *LATCH_W["reset"]),
    pair_cell(("ql", "qb"), ("qb", "ql"), LATCH_W["keeper"]),
    ([("q", 0.6), ("qb", 0.15), "vss", ("rnb", 0.15), ("q", 0.45), ("rnb", 0.15), "vss"],
     [("q", 0.6), ("qb", 0.15), ("vdd", 0.45), ("qb", 0.15), ("q", 0.6)],
     *LATCH_W["output"]),
]
# a driver's nmos and pmos gates take separate heads, so their rows stand two apart
LATCH_FIXED_ROWS = {"ql": 0, "q": 0, "rpb": 1, "qb": 2, "rnb": 3, "rnc": 4, "rpc": 5}


def row_base(cells, count, rail):
    """Bottom of a logic_row's nmos that puts the lower edge of its vdd rail at rail."""
    wn = max(cell[2] for cell in cells)
    wp = max(cell[3] for cell in cells)
    return round(rail - 0.55 - wp - 0.34 - (count - 1) * ROW_STEP - 0.45 - wn, 2)


def latch(d, pins):
    """Buffers on rp and rn and the sr latch that they set and reset, right of the strongarm."""
    y_n = row_base(LATCH_CELLS, LATCH_ROWS, SUPPLY_Y)
    row = logic_row(d, LATCH_X, y_n, LATCH_CELLS, LATCH_ROWS, LATCH_FIXED_ROWS,
                    {"rpb": JUMP_X["rpb"], "rnb": JUMP_X["rnb"], "q": ("end", 0.6)})
    if abs(row["top"] - 0.5 - SUPPLY_Y) > 1e-6:
        raise ValueError("the latch's vdd rail misses the strongarm's")

    # buffers, rp level with its line over from the regeneration pair
    buffer_y = round(CROSS_Y[1] - BUFFER_FIXED_ROWS["rp"] * ROW_STEP - LATCH_W["buffer"][0] - 0.45, 3)
    buffer = logic_row(d, BUFFER_X, buffer_y, BUFFER_CELLS, BUFFER_ROWS, BUFFER_FIXED_ROWS,
                       {"rpb": JUMP_X["rpb"], "rnb": JUMP_X["rnb"]})
    if buffer["row_y"]["rp"] != CROSS_Y[1] or buffer["x_end"] + 0.11 > JUMP_X["rpb"] + 1e-6:
        raise ValueError("the buffer row misses rp's line or the jumps to the latch")
    # rnb steps to the latch's row on met2, rpb over it on met1
    x = JUMP_X["rnb"]
    riser(d, "met2", x, row["row_y"]["rnb"], buffer["row_y"]["rnb"])
    x = JUMP_X["rpb"]
    for y in (row["row_y"]["rpb"], buffer["row_y"]["rpb"]):
        via1(d, x, y, across=False)
    riser(d, "met1", x, row["row_y"]["rpb"], buffer["row_y"]["rpb"])
    d.path("met2", [(-0.44, CROSS_Y[1]), (buffer["pins"]["rp"][0], CROSS_Y[1])], 0.14)
    x = buffer["pins"]["rn"][0]
    d.path("met2", [(0.44, RN_Y), (x, RN_Y), (x, buffer["row_y"]["rn"])], 0.14)

    # rp-rn equaliser right of the loads
    load_top = LOAD_Y + LOAD_W
    equaliser = Strip(d, RESET_EQ_X, load_top - RESET_EQ_W, RESET_EQ_W, [("rp", 0.29), ("ck", 0.15), ("rn", 0.29)], "p")
    left, right, _ = equaliser.gates[0]
    d.box("poly", left, load_top + 0.13, right, load_top + 0.35)
    d.box("nwell", RESET_EQ_X - 0.3, equaliser.y0 - 0.25, equaliser.x1 + 0.3, load_top + 0.25)
    for (x, _), index, y in ((equaliser.sd[0], 0, CROSS_Y[1]), (equaliser.sd[1], 1, RN_Y)):
        riser(d, "met1", x, y, equaliser.bars[index][0] + 0.1)
        via1(d, x, y, across=False)

    # buffer supplies, vdd from the loads' vdd bar and vss from the latch's rail
    d.box("met1", 1.645, buffer["top"] - 0.5, BUFFER_X, buffer["top"])
    left = round(buffer["x_end"] + 0.05, 3)
    d.box("met1", left, y_n - 1.05, LATCH_X, y_n - 0.55)
    d.box("met1", left, y_n - 1.05, left + 0.25, buffer_y - 0.6)
    d.box("nwell", 2.7, buffer["y_p"] - 0.4, BUFFER_X, buffer["top"] + 0.7)

    # vss rail down to the tails' rail
    right = round(row["x_end"] + 0.3, 3)
    d.box("met1", -3.2, 0.0, right, 0.43)
    d.box("met1", right - 0.4, 0.0, right, y_n - 0.55)
    d.box("nwell", 2.75, row["y_p"] - 0.4, LATCH_X, SUPPLY_Y + 0.7)
    pins["q"] = [(round(row["x_end"] + 0.6, 3), row["row_y"]["q"])]
    pins["vss_y"] = round(y_n - 1.05, 3)


# dac unit cells: one column of diffusion, gates as poly lines along the row, nodes as met1 straps along it
def unit_bands():
    """Gate bands and node heights of a unit cell from its unit and switch lengths, bottom up."""
    ib = (0.29, round(0.29 + UNIT_L, 3))
    en = (round(ib[1] + 0.29, 3), round(ib[1] + 0.29 + SWITCH_L, 3))
    b = (round(en[1] + 0.85, 3), round(en[1] + 0.85 + SWITCH_L, 3))
    bb = (round(b[1] + 0.29, 3), round(b[1] + 0.29 + SWITCH_L, 3))
    nodes = {"vss": 0.145, "c": ib[1] + 0.145, "u1": en[1] + 0.145, "up": b[0] - 0.145, "u": b[1] + 0.145,
             "down": bb[1] + 0.145}
    return ib, en, b, bb, {net: round(y, 3) for net, y in nodes.items()}


IB_GATE, EN_GATE, B_GATE, BB_GATE, NODES = unit_bands()
UNIT_PITCH, ROW_PITCH = round(UNIT_W + 0.27, 3), round(BB_GATE[1] + 0.56, 3)
EDGE = UNIT_W / 2
SLOTS = (round(-EDGE - 0.275, 3), round(-EDGE - 0.875, 3))
LEFT_DUMMY, RIGHT_DUMMY = round(SLOTS[1] - 0.525 - EDGE, 3), round(UNIT_W + 0.48, 3)


def unit_cell(layout, name, fixed=False, dummy=False, tie=False, half=False):
    """One dac unit: unit device, enable switch and steering switches; a fixed unit has no switch to down.

    A dummy has the same diffusion with every node and its own gates tied to vss through a poly bar on its
    left. A tie has the diffusion and contacts of a dummy but no poly, for rows whose gate lines are all vss.
    """
    d = Drawing(layout, name)
    top = NODES["u"] + 0.145 if fixed else NODES["down"] + 0.145
    d.box("diff", -EDGE, 0.0, EDGE, NODES["u1"] + 0.145)
    if not half:
        d.box("diff", -EDGE, NODES["up"] - 0.145, EDGE, top)
    gates = [IB_GATE, EN_GATE] if half else [IB_GATE, EN_GATE, B_GATE] + ([] if fixed else [BB_GATE])
    if not tie:
        for low, high in gates:
            d.box("poly", -EDGE - 0.46 if dummy else -UNIT_PITCH / 2, low, EDGE + 0.13 if dummy else UNIT_PITCH / 2, high)
    nodes = [y for net, y in NODES.items() if not (fixed and net == "down") and not (half and net in ("up", "u", "down"))]
    tied = dummy or tie
    for y in nodes:
        d.box("licon", -0.085, y - 0.085, 0.085, y + 0.085)
        d.box("li", -0.17, y - 0.085, 0.17, y + 0.085)
        if not tied or y == NODES["vss"]:
            d.box("mcon", -0.085, y - 0.085, 0.085, y + 0.085)
    if tied:
        d.box("li", -0.085, nodes[0] - 0.085, 0.085, nodes[-1] + 0.085)
    if dummy:
        bar_tie(d, 0.0, gates[-1][1])
    return d


def bar_tie(d, x, top):
    """Vertical poly bar left of a tied column at x, contacted to the column's li at the u1 node."""
    y, x = NODES["u1"], x - EDGE + 0.21
    d.box("poly", x - 0.67, IB_GATE[0], x - 0.40, max(top, y + 0.165))
    d.box("licon", x - 0.62, y - 0.085, x - 0.45, y + 0.085)
    d.box("npc", x - 0.72, y - 0.185, x - 0.35, y + 0.185)
    d.box("li", x - 0.705, y - 0.085, x + EDGE - 0.21, y + 0.085)


class Cells:
    """The unit cells, drawn once."""

    def __init__(self, layout):
        self.unit = unit_cell(layout, "dac_unit")
        self.fixed = unit_cell(layout, "dac_unit_fixed", fixed=True)
        self.dummy = unit_cell(layout, "dac_dummy", dummy=True)
        self.fixed_dummy = unit_cell(layout, "dac_dummy_fixed", fixed=True, dummy=True)
        self.tie = unit_cell(layout, "dac_tie", tie=True)
        self.half = unit_cell(layout, "bias_unit", half=True)
        self.half_dummy = unit_cell(layout, "bias_dummy", half=True, dummy=True)


# gate channel tracks (met1, left of the units) and source and drain tracks (met2, right of them)
IB_X, EN_X, BB_X, B_X, TRACK_PITCH = -2.9, -3.35, -3.8, -4.25, 0.45
SD_TRACKS = {"c": 0.0, "u": 0.5, "up": 1.0, "down": 1.5}
INVERTER_Y = round(NODES["c"] - 0.235, 3)


def slot_gates(d, y, lines):
    # gate lines of a row contacted in the slots left of it, met2 over to their tracks
    d.box("npc", SLOTS[1] - 0.185, y + sum(IB_GATE) / 2 - 0.185, SLOTS[0] + 0.185, y + lines[-1][1][1] + 0.11)
    for net, (low, high), slot, target in lines:
        x, centre = SLOTS[slot], y + (low + high) / 2
        d.box("poly", x, y + low, -UNIT_PITCH / 2, y + high)
        if net == "ib":
            d.box("poly", x - 0.165, y + low, x, y + high)
            d.box("licon", x - 0.085, centre - 0.085, x + 0.085, centre + 0.085)
            d.box("li", x - 0.085, centre - 0.17, x + 0.085, centre + 0.17)
            mcon(d, x, centre)
        else:
            gate_contact(d, x, centre, li_across=False)
        via1(d, x, centre)
        run(d, "met2", centre, x, target)
        via1(d, target, centre, across=False)


def dac_array(layout, cells, name, rows, fixed=False, swapped=()):
    """A dac array; rows lists (bit, units) bottom up. Returns the drawing and its pins in its own frame.

    Gate lines leave on the left to met1 tracks, where each bit has an inverter from b to bb; node straps
    leave on the right to met2 tracks. The steering gates of a bit in swapped take bb on the up side.
    """
    d = Drawing(layout, name)
    last = (ROW_UNITS - 1) * UNIT_PITCH
    right_end = last + RIGHT_DUMMY
    sd_x = right_end + 1.1
    tap_right = sd_x + 2.1
    bits = sorted({bit for bit, _ in rows})
    b_x = {} if fixed else {bit: B_X - index * TRACK_PITCH for index, bit in enumerate(reversed(bits))}
    tap_left = (min(b_x.values()) if b_x else BB_X) - 0.55
    height = (len(rows) + 2) * ROW_PITCH
    first_row, last_row = {}, {}

    for index, row in enumerate([None] + rows + [None]):
        y = index * ROW_PITCH
        if row is None:
            for x in [LEFT_DUMMY] + [i * UNIT_PITCH for i in range(ROW_UNITS)] + [right_end]:
                d.place(cells.tie, x, y)
            for low, high in (IB_GATE, EN_GATE, B_GATE, BB_GATE):
                d.box("poly", LEFT_DUMMY - 0.67, y + low, right_end + 0.34, y + high)
            bar_tie(Shifted(d, LEFT_DUMMY, y), 0.0, BB_GATE[1])
            strap(d, y + NODES["vss"], LEFT_DUMMY - 0.16, tap_right + 0.115)
            via1(d, LEFT_DUMMY, y + NODES["vss"])
            via1(d, tap_left, y + NODES["vss"])
            run(d, "met2", y + NODES["vss"], tap_left, LEFT_DUMMY)
            continue
        bit, count = row
        first_row.setdefault(bit, y)
        last_row[bit] = y
        unit, dummy = (cells.fixed, cells.fixed_dummy) if fixed else (cells.unit, cells.dummy)
        end = (count - 1) * UNIT_PITCH
        for i in range(count):
            d.place(unit, i * UNIT_PITCH, y)
        d.place(dummy, LEFT_DUMMY, y)
        d.place(dummy, end + RIGHT_DUMMY, y, mirror_x=True)

        # gate lines to contacts at the row's left end, then on met2 to their tracks
        swap = bit in swapped
        lines = [("ib", IB_GATE, 1, IB_X), ("en", EN_GATE, 0, EN_X)]
        if fixed:
            lines.append(("vdd", B_GATE, 0, BB_X))
        else:
            lines += [("b", B_GATE, 0, BB_X if swap else b_x[bit]), ("bb", BB_GATE, 1, b_x[bit] if swap else BB_X)]
        slot_gates(d, y, lines)

        # node straps to the right
        for net in ["c", "u1", "up", "u"] + ([] if fixed else ["down"]):
            track = sd_x + SD_TRACKS["u" if net == "u1" else net]
            strap(d, y + NODES[net], -0.16, track)
            via1(d, track, y + NODES[net])
        strap(d, y + NODES["vss"], LEFT_DUMMY - 0.16, tap_right + 0.115)

    # tracks
    for x in (IB_X, EN_X) + ((BB_X,) if fixed else ()):
        riser(d, "met1", x, 0.0, height)
    for net in ("up", "down"):
        riser(d, "met2", sd_x + SD_TRACKS[net], 0.0, height)
    for bit in bits:
        low, high = first_row[bit], last_row[bit]
        riser(d, "met2", sd_x + SD_TRACKS["c"], low + NODES["c"], high + NODES["c"])
        riser(d, "met2", sd_x + SD_TRACKS["u"], low + NODES["u1"], high + NODES["u"])
        if not fixed:
            riser(d, "met1", b_x[bit], 0.0, high + 3.3)
            riser(d, "met1", BB_X, low + INVERTER_Y + 0.75, high + 3.25)
            inverter(d, tap_left, low + INVERTER_Y, b_x[bit])

    # taps, implant and the inverters' well
    top = height - ROW_PITCH
    d.box("nsdm", LEFT_DUMMY - 0.335, -0.125, right_end + 0.335, top + NODES["down"] + 0.27)
    for x in (tap_left, tap_right):
        tap(d, x - 0.205, 0.0, x + 0.205, height - 0.27, "p")
    well = None
    if not fixed:
        inner = tap_left - 0.69 - 0.55
        outer = tap_left - 0.69 - 1.3 - 0.9
        d.box("nwell", outer - 0.385, -0.3, inner, height)
        tap(d, outer - 0.205, 0.0, outer + 0.205, height - 0.27, "n")
        well = outer
    pins = {"height": height, "sd_x": sd_x, "b_x": b_x, "tap_left": tap_left, "tap_right": tap_right,
            "ntap": well, "first_row": first_row, "last_row": last_row, "right_end": right_end}
    return d, pins


def inverter(d, tap_x, y, b_track):
    """b to bb for one bit, left of the p tap column at tap_x: diffusions along y, gate along x."""
    xn = tap_x - 0.69
    xp = xn - 1.3
    for x, width, kind, supply in ((xn, 0.42, "n", "vss"), (xp, 0.84, "p", "vdd")):
        half = width / 2
        d.box("diff", x - half, y, x + half, y + 0.94)
        d.box("nsdm" if kind == "n" else "psdm", x - half - 0.125, y - 0.125, x + half + 0.125, y + 1.065)
        for row in (0.145, 0.75):
            columns = centred(x, 2 if kind == "p" else 1, 0.34)
            for column in columns:
                d.box("licon", column - 0.085, y + row - 0.085, column + 0.085, y + row + 0.085)
            d.box("li", columns[0] - 0.17, y + row - 0.085, columns[-1] + 0.17, y + row + 0.085)
            marks = centred(x, 2 if kind == "p" else 1, 0.36)
            for column in marks:
                d.box("mcon", column - 0.085, y + row - 0.085, column + 0.085, y + row + 0.085)
        d.box("met1", marks[0] - 0.145, y + 0.03, (tap_x if kind == "n" else marks[-1] + 0.145), y + 0.26)
    d.box("met1", xp - 0.325, y + 0.635, xn + 0.115, y + 0.865)
    d.box("met1", xp - 1.0, y + 0.03, xp, y + 0.26)
    d.box("poly", xp - 0.55, y + 0.29, xn + 0.34, y + 0.44)
    gate = xn - 0.52
    d.box("poly", gate - 0.165, y + 0.165, gate + 0.165, y + 0.44)
    gate_contact(d, gate, y + 0.3)
    via1(d, gate, y + 0.3)
    via1(d, xn, y + 0.75)
    run(d, "met2", y + 0.3, gate, b_track)
    run(d, "met2", y + 0.75, xn, BB_X)
    via1(d, b_track, y + 0.3, across=False)
    via1(d, BB_X, y + 0.75, across=False)


def strap(d, y, x1, x2):
    d.box("met1", x1, y - 0.115, x2, y + 0.115)


class Shifted:
    """A drawing seen through an offset, so that cell-level helpers can draw at row positions."""

    def __init__(self, d, dx, dy):
        self.d, self.dx, self.dy = d, dx, dy

    def box(self, layer, x1, y1, x2, y2):
        self.d.box(layer, x1 + self.dx, y1 + self.dy, x2 + self.dx, y2 + self.dy)


ROW_STEP = 0.5


def logic_row(d, x0, y_n, cells, count, fixed_rows, stubs=None, well_tap=True, jumps=()):
    """CMOS gates side by side: nmos at y_n, pmos above, gate heads and per-net met2 rows between them.

    cells lists (nmos parts, pmos parts, nmos width, pmos width) for Strip. Gates at the same place in both
    strips share one poly; a drain or source at the same place in both is one met1 line through the gap, and a
    net's other drains on a strip join it over that strip. Each net takes one of count met2 rows in the gap,
    the first free one unless fixed_rows names it; a net may be split into pieces named net:piece. A pmos gate
    beside a shared gate of its net is bridged to it. A net in stubs has its row reach out to the x given there,
    where other levels take it. Each jump (net, other, x) joins the rows of two pieces by met1 at x. Without
    well_tap the row leaves its well to a neighbour's tap. Returns the pins of each net and the row heights.
    """
    wn_max = max(cell[2] for cell in cells)
    wp_max = max(cell[3] for cell in cells)
    gap0 = round(y_n + wn_max + 0.45, 3)
    y_p = round(gap0 + (count - 1) * ROW_STEP + 0.34, 2)
    pins, heads, x = {}, [], x0
    for n_parts, p_parts, wn, wp in cells:
        n = Strip(d, x, y_n, wn, n_parts, "n") if n_parts else None
        p = Strip(d, x, y_p, wp, p_parts, "p")
        n_gates = {(left, right): net for left, right, net in (n.gates if n else [])}
        shared = {}
        for left, right, net in p.gates:
            below = n_gates.pop((left, right), None)
            if below == net:
                d.box("poly", left, y_n + wn + 0.13, right, y_p - 0.13)
                heads.append(((left, right), net, None, y_n + wn + 0.13))
                shared[net] = (left, right)
            elif net in shared:
                other = shared[net]
                d.box("poly", min(left, other[0]), y_p - 0.4, max(right, other[1]), y_p - 0.13)
            else:
                heads.append(((left, right), net, "p", None))
                if below:
                    heads.append(((left, right), below, "n", y_n + wn + 0.13))
        heads += [((left, right), net, "n", y_n + wn + 0.13) for (left, right), net in n_gates.items()]
        for strip, other, supply in ((n, p, "vss"), (p, n, "vdd")):
            if strip is None:
                continue
            groups = {}
            for index, (x_sd, net) in enumerate(strip.sd):
                if net == supply:
                    low, high = strip.bars[index]
                    if supply == "vss":
                        d.box("met1", x_sd - 0.115, y_n - 0.6, x_sd + 0.115, high)
                    else:
                        d.box("met1", x_sd - 0.115, low, x_sd + 0.115, y_p + wp_max + 0.6)
                elif net is not None:
                    groups.setdefault(net, []).append(index)
            for net, members in groups.items():
                if strip is n:
                    for i in members:
                        x_sd = strip.sd[i][0]
                        if other and (x_sd, net) in other.sd:
                            j = other.sd.index((x_sd, net))
                            riser(d, "met1", x_sd, strip.bars[i][1] - 0.1, other.bars[j][0] + 0.1)
                            pins.setdefault(net, []).append(x_sd)
                if len(members) > 1:
                    y = (strip.y0 + strip.y1) / 2
                    for i in members:
                        via1(d, strip.sd[i][0], y)
                    run(d, "met2", y, strip.sd[members[0]][0], strip.sd[members[-1]][0])
        x = max(p.x1, n.x1 if n else p.x1) + 0.27
    x_end = round(x - 0.27, 3)
    for (left, right), net, _, _ in heads:
        pins.setdefault(net, []).append(round((left + right) / 2, 3))
    def place(x):
        return round(x_end + x[1], 3) if isinstance(x, tuple) else x

    stubs = {net: place(x) for net, x in (stubs or {}).items()}
    jumps = [(net, other, place(x)) for net, other, x in jumps]
    reach = {net: pins[net] + [x] for net, x in stubs.items()}
    for net, other, x in jumps:
        for name in (net, other):
            reach[name] = reach.get(name, pins[name]) + [x]

    # rows, first fit on padded spans
    rows, taken = dict(fixed_rows), {}
    spans = {net: (min(reach.get(net, xs)) - 0.25, max(reach.get(net, xs)) + 0.25) for net, xs in pins.items()}
    for net, index in rows.items():
        span = spans[net]
        if any(not (span[1] < a or span[0] > b) for a, b in taken.get(index, [])):
            raise ValueError(f"fixed row {index} of {net} overlaps another net")
        taken.setdefault(index, []).append(span)
    for net in sorted(pins, key=lambda name: spans[name][0]):
        if net in rows:
            continue
        span = spans[net]
        index = next(i for i in range(count) if all(span[1] < a or span[0] > b for a, b in taken.get(i, [])))
        rows[net] = index
        taken.setdefault(index, []).append(span)
    row_y = {net: round(gap0 + index * ROW_STEP, 3) for net, index in rows.items()}

    for (left, right), net, side, n_top in heads:
        centre = round((left + right) / 2, 3)
        y = row_y[net]
        if side == "n":
            d.box("poly", centre - 0.075, n_top - 0.01, centre + 0.075, y)
        elif side == "p":
            d.box("poly", centre - 0.075, y, centre + 0.075, y_p - 0.12)
        gate_contact(d, centre, y, across=False)
    for net, xs in pins.items():
        y = row_y[net]
        for x in xs:
            via1(d, x, y, across=False)
        ends = reach.get(net, xs)
        if len(ends) > 1:
            run(d, "met2", y, min(ends), max(ends))
    for net, other, x in jumps:
        low, high = sorted((row_y[net], row_y[other]))
        via1(d, x, low, across=False)
        via1(d, x, high, across=False)
        riser(d, "met1", x, low, high)
    d.box("npc", x0, gap0 - 0.185, x_end, gap0 + (count - 1) * ROW_STEP + 0.185)

    d.box("met1", x0 - 0.3, y_n - 1.05, x_end + 0.3, y_n - 0.55)
    tap(d, x0, y_n - 1.02, x_end, y_n - 0.59, "p")
    top = y_p + wp_max + 0.55
    d.box("met1", x0 - 0.3, top, x_end + 0.3, top + 0.5)
    if well_tap:
        tap(d, x0, top + 0.04, x_end, top + 0.47, "n")
    d.box("nwell", x0 - 0.4, y_p - 0.4, x_end + 0.4, top + 0.7)
    return {"pins": pins, "row_y": row_y, "rows": rows, "y_p": y_p, "x_end": x_end, "top": y_p + wp_max + 1.05,
            "stubs": stubs}


def inverter_cell(a, y, wn, wp):
    return ([(y, 0.6), (a, 0.15), "vss"], [(y, 0.6), (a, 0.15), "vdd"], wn, wp)


def nand_cell(top, bottom, y, widths, double=False):
    """y = nand(top, bottom); top is the nmos next to y. A double nand mirrors a second stack about its vss."""
    if double:
        return ([(y, 0.6), (top, 0.15), None, (bottom, 0.15), ("vss", 0.45), (bottom, 0.15), None, (top, 0.15), (y, 0.6)],
                [(y, 0.6), (top, 0.15), "vdd", (bottom, 0.15), (y, 0.45), (bottom, 0.15), "vdd", (top, 0.15), (y, 0.6)],
                *widths)
    return ([(y, 0.6), (top, 0.15), None, (bottom, 0.15), "vss"],
            [(y, 0.6), (top, 0.15), "vdd", (bottom, 0.15), y], *widths)


def mux_logic(d, y_n):
    """The mux between the two latches, m = qp when s is high, and the clocked input inverter of the retiming latch.

    Each pass gate needs its nmos gate two rows below its pmos gate, so s and sb each run on two rows, joined
    at the ends of the row.
    """
    n, p = GATE_W["clocked"]
    cells = [([("qp", 0.6), ("s:low", 0.15), ("m", 0.6)], [("qp", 0.6), ("sb", 0.15), ("m", 0.6)], *GATE_W["mux"]),
             ([("la", 0.6), ("ckb", 0.15), None, ("m", 0.15), ("vss", 0.45), ("m", 0.15), None, ("ckb", 0.15), ("la", 0.6)],
              [("la", 0.6), ("ck", 0.15), None, ("m", 0.15), ("vdd", 0.45), ("m", 0.15), None, ("ck", 0.15), ("la", 0.6)], n, p),
             ([("m", 0.6), ("sb:low", 0.15), ("qn", 0.6)], [("m", 0.6), ("s", 0.15), ("qn", 0.6)], *GATE_W["mux"])]
    stubs = {"qp": -0.9, "qn": ("end", 0.9), "s": 0.3, "ckb": 1.7, "ck": 2.6, "la": 3.5, "sb": 4.3}
    fixed = {"sb:low": 0, "ckb": 0, "s:low": 1, "ck": 2, "s": 3, "sb": 4, "m": 5}
    jumps = [("s:low", "s", -0.45), ("sb:low", "sb", ("end", 0.45))]
    return logic_row(d, 0.0, y_n, cells, MUX_ROWS, fixed, stubs, jumps=jumps)



MUX_ROWS = LATCH_ROWS
# the control row stands right of the centre, so that the select gates sit over the mux
CONTROL_SHIFT = 3.975
# heads take rows 0 to 6 only, so the eighth row is left free of them
CONTROL_ROWS = 7
CONTROL_CELLS = [
    inverter_cell("force", "forceb", *GATE_W["inverter"]),
    nand_cell("force", "pick", "nf1", GATE_W["force"]),
    nand_cell("sel", "forceb", "ns1", GATE_W["select"], double=True),
    nand_cell("ns1", "nf1", "s", GATE_W["select"], double=True),
    ([("sb", 0.6), ("s", 0.15), "vss"], [("sb", 0.6), ("s", 0.15), "vdd", ("s", 0.15), ("sb", 0.6)], *GATE_W["steer"]),
    ([("ckb", 0.6), ("ck:high", 0.15), "vss"], [("ckb", 0.6), ("ck:high", 0.15), "vdd", ("ck:high", 0.15), ("ckb", 0.6)],
     *GATE_W["clock"]),
    inverter_cell("la", "lb", *GATE_W["inverter"]),
    inverter_cell("lb", "lf", *GATE_W["keeper"]),
    ([("la", 0.6), ("ck:low", 0.15), ("lf", 0.6)], [("la", 0.6), ("ckb", 0.15), ("lf", 0.6)], *GATE_W["feedback"]),
    ([("d", 0.6), ("la", 0.15), ("vss", 0.45), ("la", 0.15), ("d", 0.6)],
     [("d", 0.6), ("la", 0.15), ("vdd", 0.45), ("la", 0.15), ("d", 0.6), ("la", 0.15), "vdd"], *GATE_W["output"]),
    ([("en", 0.6), ("pd", 0.15), "vss", ("ib_dac", BLEED_L), ("en", 0.6)],
     [("en", 0.6), ("pd", 0.15), None, ("ckb", 0.15), "vdd"], BLEED_W, RECHARGE_W),
    inverter_cell("en", "enb", *GATE_W["buffer"]),
    ([("dacen", 0.6), ("enb", 0.15), "vss"], [("dacen", 0.6), ("enb", 0.15), "vdd", ("enb", 0.15), ("dacen", 0.6)],
     *GATE_W["driver"]),
]


def row_width(cells):
    """Width of a logic_row of cells, from their drain and gate lengths."""
    def length(parts):
        return sum(part[1] if isinstance(part, tuple) else 0.29 for part in parts) if parts else 0.0
    return round(sum(max(length(n), length(p)) for n, p, _, _ in cells) + 0.27 * (len(cells) - 1), 3)


def control_logic(d, stubs):
    """Select, retiming latch storage and output, clock inverter and dac enable, drawn at y = 0 to be placed upside down."""
    fixed = {"ck:low": 0, "ckb": 2, "la": 4, "ck:high": 5}
    return logic_row(d, 0.0, 0.0, CONTROL_CELLS, CONTROL_ROWS, fixed, stubs, well_tap=False)


def tail_bias(d, cells):
    """Tail bias: dac units with their enables into a pmos diode, its pmos copies, and the nmos diode.

    Returns the pins, with the units' row at y = 0 and their first unit at x = 0.
    """
    end = (BIAS_UNITS - 1) * UNIT_PITCH
    for i in range(BIAS_UNITS):
        d.place(cells.half, i * UNIT_PITCH, 0)
    d.place(cells.half_dummy, LEFT_DUMMY, 0)
    d.place(cells.half_dummy, end + RIGHT_DUMMY, 0, mirror_x=True)
    d.box("nsdm", LEFT_DUMMY - EDGE - 0.125, -0.125, end + RIGHT_DUMMY + EDGE + 0.125, NODES["u1"] + 0.27)
    slot_gates(d, 0, [("ib", IB_GATE, 1, IB_X), ("en", EN_GATE, 0, EN_X)])
    strap(d, NODES["c"], -0.16, end + 0.16)
    strap(d, NODES["u1"], -0.16, end + 0.16)
    strap(d, NODES["vss"], LEFT_DUMMY - 0.16, end + RIGHT_DUMMY + 0.16)
    tie = round(max(end + RIGHT_DUMMY + 1.02, 12.27), 3)

    # pmos diode and its copies, gates joined below the strip
    y = round(NODES["u1"] + 1.425, 3)
    gate = ("tbg", MIRROR_L)
    parts = ["tbg"]
    for copy in range(MIRROR_COPIES + 1):
        parts += [gate, "vdd" if copy % 2 == 0 else "tb"]
    p = Strip(d, 1.0, y, MIRROR_W, parts, "p")
    d.box("poly", p.gates[0][0], y - 0.55, p.gates[-1][1], y - 0.13)
    gate_contact(d, p.gate_x(0), y - 0.35)
    d.box("met1", p.gate_x(0) - 0.07, NODES["u1"], p.gate_x(0) + 0.07, y - 0.35)
    d.box("met1", p.sd[0][0] - 0.115, NODES["u1"], p.sd[0][0] + 0.115, p.bars[0][1])
    top = round(y + MIRROR_W, 3)
    rail = round(top + 0.95, 3)
    for index, (x, net) in enumerate(p.sd):
        if net == "vdd":
            d.box("met1", x - 0.115, p.bars[index][0], x + 0.115, rail + 0.25)
    d.box("nwell", 0.55, y - 0.4, p.x1 + 0.45, rail + 0.95)
    tap(d, 0.8, rail + 0.05, p.x1 - 0.2, rail + 0.48, "n")

    # nmos diode, its tap joined to the units' tap on the far side of the row
    n = Strip(d, round(p.x1 + 1.26, 3), y, DIODE_W, ["vss", ("tb", DIODE_L), "tb"], "n")
    gate = n.gate_x(0)
    d.box("poly", gate - 0.165, y - 0.5, gate + 0.165, y - 0.13)
    gate_contact(d, gate, y - 0.35)
    d.box("met1", gate, y - 0.495, n.sd[1][0], y - 0.205)
    d.box("met1", n.sd[1][0] - 0.115, y - 0.495, n.sd[1][0] + 0.115, n.bars[1][1])
    low = round(n.y1 + 0.45, 3)
    tap(d, n.x0 - 0.1, low, n.x1 + 0.1, low + 0.43, "p")
    d.box("met1", n.sd[0][0] - 0.115, n.bars[0][0], n.sd[0][0] + 0.115, low + 0.25)
    d.box("met1", n.x1 - 0.2, low + 0.1, tie + 0.23, low + 0.33)
    d.box("met1", tie, -0.9, tie + 0.23, low + 0.33)
    tap(d, LEFT_DUMMY - 0.5, -1.0, tie + 0.23, -0.57, "p")
    d.box("met1", LEFT_DUMMY - 0.3, -0.9, LEFT_DUMMY - 0.06, NODES["vss"])
    supply = round(tie + 1.63, 3)
    d.box("met1", 0.7, rail, supply + 0.2, rail + 0.55)
    level = round(y + MIRROR_W / 2, 3)
    for x in (p.sd[2][0], p.sd[4][0], n.sd[1][0]):
        via1(d, x, level)
    run(d, "met2", level, p.sd[2][0], n.sd[1][0])
    riser(d, "met1", IB_X, -0.3, IB_GATE[0] + 0.5)
    riser(d, "met1", EN_X, -0.3, EN_GATE[1] + 0.2)
    return {"tb": (n.sd[1][0], level), "vdd": (supply, rail + 0.25), "vss": (tie + 0.115, -0.785), "ib": IB_X, "en": EN_X}


class View:
    """The top cell seen as the n half, x > 0; with sign -1 it draws the p half, the mirror image."""

    def __init__(self, d, sign):
        self.d, self.sign = d, sign

    def box(self, layer, x1, y1, x2, y2):
        self.d.box(layer, self.sign * x1, y1, self.sign * x2, y2)

    def label(self, layer, text, x, y):
        self.d.label(layer, text, self.sign * x, y)

    def place(self, child, x, y, mirror_x=False):
        self.d.place(child, self.sign * x, y, mirror_x=mirror_x != (self.sign < 0))

    path = Drawing.path


def stack(d, x, y, top):
    """Vias from met1 at (x, y) up to met2, met3 or met4."""
    via1(d, x, y)
    if top >= 3:
        via2(d, x, y)
    if top >= 4:
        via3(d, x, y)


# heights of the block, bottom up
ARRAY_Y = 4.0
LINE_GAP = {"L1": 0.6, "L2": 1.45, "ib": 2.1, "en": 2.6, "vss": 3.2, "vdd": 3.9}
SLICER_GAP = 5.0
SLICER_OVER_H1 = 3.755
FIXED_UNITS = {"p": 126, "n": 128}


def dac_rows(counts):
    """(bit, units) for each row, bottom up, one bit to a row."""
    rows = []
    for bit, count in enumerate(counts):
        while count > 0:
            rows.append((bit, min(count, ROW_UNITS)))
            count -= ROW_UNITS
    return rows


def build(layout):
    top = Drawing(layout, "dfe_phase")
    cells = Cells(layout)
    dac = [dac_array(layout, cells, name, dac_rows([1 << bit for bit in range(DAC_BITS)]), swapped=swapped)
           for name, swapped in (("dac_h1", ()), ("dac_off", (DAC_BITS - 1,)))]
    fixed = {side: dac_array(layout, cells, f"dac_fixed_{side}", dac_rows([FIXED_UNITS[side]]), fixed=True)
             for side in ("p", "n")}
    for drawing, _ in dac + list(fixed.values()):
        drawing.merge_implants()
    pins = dac[0][1]
    reach_left, reach_right = -(pins["ntap"] - 0.385), pins["tap_right"] + 0.33
    fixed_left = -(fixed["p"][1]["tap_left"] - 0.33)
    y_top = ARRAY_Y + pins["height"]
    line = {name: round(y_top + gap, 3) for name, gap in LINE_GAP.items()}
    base = round(y_top + SLICER_GAP, 3)

    # mux between the latches, and the control row above, upside down so that the supplies meet
    mux_cell = Drawing(layout, "mux")
    latch_y = row_base(LATCH_CELLS, LATCH_ROWS, SUPPLY_Y)
    mux_y = row_base([(None, None, *GATE_W["mux"]), (None, None, *GATE_W["clocked"])], MUX_ROWS, SUPPLY_Y)
    if mux_y != latch_y:
        raise ValueError("the mux rows and rails must line up with the latches'")
    mux = mux_logic(mux_cell, round(base + mux_y, 3))
    mux_cell.merge_implants()
    mux_width = mux["x_end"]
    top.place(mux_cell, -mux_width / 2, 0)
    latch_end = round(LATCH_X + row_width(LATCH_CELLS), 3)
    latch_right = round(latch_end + 0.3, 3)
    # the latch's q stub ends where the mux's qp and qn stubs do
    slicer_x = round(mux_width / 2 + 1.5 + latch_end, 3)
    # the arrays follow the strongarm, so that its reference drops land beside the capacitor rises
    h1_x = max(1.5 + reach_left, round(slicer_x - SLICER_OVER_H1, 3))
    off_x = h1_x + 2 * reach_right + 1.0
    fixed_x = off_x + reach_left + 1.0 + fixed_left
    control_width = row_width(CONTROL_CELLS)
    control_x = round(CONTROL_SHIFT - control_width / 2, 3)
    shared = {net: mux["stubs"][net] - mux_width / 2 for net in ("s", "sb", "la", "ckb")}
    shared["ck:low"] = mux["stubs"]["ck"] - mux_width / 2
    shared.update({"ib_dac": 6.85, "dacen": 9.0})
    stubs = {net: round(x - control_x, 3) for net, x in shared.items()}
    stubs.update({"force": 0.1, "pick": 3.025, "sel": 4.335, "ck:high": 13.25, "d": ("end", -6.0), "pd": ("end", -7.39)})
    control_cell = Drawing(layout, "control")
    control = control_logic(control_cell, stubs)
    control_cell.merge_implants()
    control_y = round(base + SUPPLY_Y + control["top"], 3)
    top.place(control_cell, control_x, control_y, mirror_y=True)
    ck_y = round(control_y + 1.6, 3)
    strongarm_cell = Drawing(layout, "strongarm")
    sa = strongarm(strongarm_cell)
    strongarm_cell.merge_implants()
    bias_cell = Drawing(layout, "tail_bias")
    bias = tail_bias(bias_cell, cells)
    bias_cell.merge_implants()
    bias_x = slicer_x + 13.0
    # inputs, on met3 across the centre just below and above the pairs' gate contacts, and the tail bias below them
    inp_y, inn_y = round(base + sa["inp"][0][1] - 0.655, 3), round(base + sa["inp"][0][1] + 0.645, 3)
    tb_y = round(inp_y - 1.0, 3)
    if not base + 2.6 < tb_y < base + sa["tb"][1][1] - 0.2:
        raise ValueError("the tail bias line finds no room between the resistor contacts and the inputs")

    for side, sign in (("p", -1), ("n", 1)):
        v = View(top, sign)
        l1, l2 = line["L1"], line["L2"]
        # arrays, h1 and fixed differing in which reference line takes up and which down
        first = {"p": {"up": l2, "down": l1}, "n": {"up": l1, "down": l2}}[side]
        placements = [(dac[0], h1_x, False, first), (dac[1], off_x, True, {"up": l2, "down": l1}),
                      (fixed[side], fixed_x, False, {"up": first["up"]})]
        ends = []
        for (drawing, array), x0, mirrored, refs in placements:
            v.place(drawing, x0, ARRAY_Y, mirror_x=mirrored)

            def at(local):
                return round(x0 - local if mirrored else x0 + local, 3)

            high = ARRAY_Y + array["height"]
            for x, name in ((IB_X, "ib"), (EN_X, "en"), (array["tap_left"], "vss"), (array["tap_right"], "vss")):
                riser(v, "met1", at(x), high - 0.5, line[name])
                via1(v, at(x), line[name], across=False)
            supply = array["ntap"] if array["ntap"] is not None else BB_X
            riser(v, "met1", at(supply), high - 0.5, line["vdd"])
            via1(v, at(supply), line["vdd"], across=False)
            for net, y in refs.items():
                x = at(array["sd_x"] + SD_TRACKS[net])
                riser(v, "met2", x, high - 0.5, y)
                via2(v, x, y, across=False)
                ends.append(x)

        # reference caps over the h1 units, one plate below them all on vss
        centre_x, half = h1_x + (ROW_UNITS - 1) * UNIT_PITCH / 2, CAP_SIZE / 2
        caps = [ARRAY_Y + 3.0 + index * (CAP_SIZE + 2.0) for index in range(3)][::-1][:3 if side == "p" else 2]
        if caps[0] + CAP_SIZE + 1.6 > y_top - 0.6 or centre_x + half + 1.9 > h1_x + pins["sd_x"]:
            raise ValueError("the reference capacitors do not fit over the h1 array")
        for y in caps:
            capacitor(v, centre_x - half, y, CAP_SIZE)
        # vias may not stand under capm, so the plate reaches past the caps onto the units' vss straps
        v.box("met3", centre_x - half - 0.2, caps[-1] - 0.2, centre_x + half + 1.2, caps[0] + CAP_SIZE + 0.2)
        for row in range(int(pins["height"] / ROW_PITCH)):
            y = ARRAY_Y + row * ROW_PITCH + NODES["vss"]
            if caps[-1] + 0.5 < y < caps[0] + CAP_SIZE - 0.3:
                stack(v, centre_x + half + 0.7, y, 3)
        v.path("met4", [(centre_x - 1.0, caps[0] + CAP_SIZE - 0.5), (centre_x - 1.0, l2)], 0.6)
        via3(v, centre_x - 1.0, l2)
        middle = caps[1] + half
        v.path("met4", [(centre_x + half - 0.5, middle), (centre_x + half + 0.6, middle), (centre_x + half + 0.6, l1)], 0.6)
        via3(v, centre_x + half + 0.6, l1)
        ends += [centre_x - 1.5, slicer_x - 1.4]
        for name, y in (("L1", l1), ("L2", l2)):
            v.path("met3", [(min(ends), y), (max(ends) + 0.5, y)], 0.4)

        # strongarm, mirrored so that its latch faces the centre
        v.place(strongarm_cell, slicer_x, base, mirror_x=True)

        def local(x):
            return round(slicer_x - x, 3)

        for x in (-2.02, 2.02):
            riser(v, "met1", local(x), base + 0.2, line["vss"])
            via1(v, local(x), line["vss"], across=False)
        for x, y in (sa["refp"][0], sa["refn"][0]):
            stack(v, local(x), base + y, 4)
            v.path("met4", [(local(x), base + y), (local(x), l1 if x > 0 else l2)], 0.6)
            # refn lands on l2 beside the capacitor's rise and shares its via
            if x > 0 or abs(local(x) - (centre_x - 1.0)) > 1.0:
                via3(v, local(x), l1 if x > 0 else l2)
        for (x, y), line_y in ((sa["inp"][0], inp_y), (sa["inn"][0], inn_y)):
            stack(v, local(x), base + y, 3)
            v.path("met3", [(local(x), base + y), (local(x), line_y), (0, line_y)], 0.3)
        stack(v, local(3.55), tb_y, 3)
        v.path("met3", [(local(3.55), tb_y), (0, tb_y)], 0.3)
        riser(v, "met1", local(-3.55), base + sa["ck"][1][1], base + SUPPLY_Y + 1.4)
        stack(v, local(-3.55), base + SUPPLY_Y + 1.4, 4)
        v.path("met4", [(local(-3.55), base + SUPPLY_Y + 1.4), (local(-3.55), ck_y), (0, ck_y)], 0.3)
        via1(v, local(-2.8), base + SUPPLY_Y + 0.27)
        run(v, "met2", base + SUPPLY_Y + 0.27, local(-2.8), local(-4.2))
        via1(v, local(-4.2), base + SUPPLY_Y + 0.27)
        riser(v, "met1", local(-4.2), base + SUPPLY_Y + 0.27, line["vdd"])
        via1(v, local(-4.2), line["vdd"], across=False)
        v.box("met1", mux_width / 2 + 0.2, base + SUPPLY_Y, local(latch_right - 0.1), base + SUPPLY_Y + 0.5)
        v.box("met1", mux_width / 2 + 0.2, base + sa["vss_y"], local(latch_right - 0.1), base + sa["vss_y"] + 0.5)
        v.box("nwell", mux_width / 2 + 0.3, mux["y_p"] - 0.4, local(latch_right), base + SUPPLY_Y + 0.7)

        # latch output into the mux
        q_y = mux["row_y"]["qn" if side == "n" else "qp"]
        q_x = mux_width / 2 + 0.9
        (x, y), = sa["q"]
        run(v, "met2", base + y, local(x), q_x)
        riser(v, "met2", q_x, q_y, base + y)

        # control row supply, out past the strongarm to risers onto the vss line
        outer = slicer_x + 9.2
        edge = control_x + control_width if side == "n" else -control_x
        v.box("met1", edge, control_y + 0.55, outer + 0.07, control_y + 1.05)
        riser(v, "met1", outer, line["vss"], control_y + 0.8)
        via1(v, outer, line["vss"], across=False)

        # reference resistors, tops joined
        middle = round(base + 0.7 + RESISTOR_LENGTH / 2 + 2.28, 3)
        heads = [resistor(v, slicer_x + dx, middle, RESISTOR_LENGTH) for dx in (5.0, 6.6, 8.2)]
        v.box("rpm", slicer_x + 4.365, base + 0.7, slicer_x + 8.835, base + 0.7 + RESISTOR_LENGTH + 4.56)
        joint = middle + RESISTOR_LENGTH / 2 + 0.89
        v.box("met1", slicer_x + 4.7, joint, slicer_x + 8.5, joint + 0.3)
        # the drops end on their vias, because the capacitor's rise to l1 stands below them
        for (x, y), target in ((heads[0][1], l1), (heads[2][1], l2)):
            stack(v, x, y, 4)
            v.box("met4", x - 0.3, target - 0.165, x + 0.3, y + 0.3)
            via3(v, x, target)
        x, y = heads[1][1]
        riser(v, "met1", x, y, line["vdd"])
        via1(v, x, line["vdd"], across=False)

        if side == "p":
            v.place(bias_cell, bias_x, base + 0.5)
            for x, name in ((bias["ib"], "ib"), (bias["en"], "en")):
                riser(v, "met1", bias_x + x, base + 0.3, line[name])
                via1(v, bias_x + x, line[name], across=False)
            for (x, y), name in ((bias["vss"], "vss"), (bias["vdd"], "vdd")):
                riser(v, "met1", bias_x + x, base + 0.5 + y, line[name])
                via1(v, bias_x + x, line[name], across=False)
            x, y = bias["tb"]
            stack(v, bias_x + x, base + 0.5 + y, 3)
            v.path("met3", [(bias_x + x, base + 0.5 + y), (bias_x + x, tb_y), (local(3.55), tb_y)], 0.3)
            low = caps[2] + half
            v.path("met4", [(centre_x + half - 0.5, low), (centre_x + half + 2.8, low), (centre_x + half + 2.8, tb_y)], 0.6)
            via3(v, centre_x + half + 2.8, tb_y)

        # code inputs at the bottom edge; h1 is shared by both halves
        for bit, x in dac[0][1]["b_x"].items():
            y = 0.4 + bit * 0.5
            riser(v, "met1", h1_x + x, y, ARRAY_Y + 0.5)
            via1(v, h1_x + x, y)
            run(v, "met2", y, h1_x + x, 0)
        for bit, x in dac[1][1]["b_x"].items():
            riser(v, "met1", off_x - x, 0.0, ARRAY_Y + 0.5)
            v.label("met1", f"off{side}_{bit}", off_x - x, 0.2)

    # global lines above the arrays and the centre row's links to them
    span = fixed_x + fixed["p"][1]["tap_right"] + 0.4
    for name in ("ib", "en", "vss", "vdd"):
        top.path("met2", [(-span, line[name]), (span, line[name])], 0.4 if name in ("vss", "vdd") else 0.14)
    def at_control(net):
        return round(control["stubs"][net] + control_x, 3), round(control_y - control["row_y"][net], 3)

    def at_mux(net):
        return round(mux["stubs"][net] - mux_width / 2, 3), mux["row_y"][net]

    for net in ("force", "pick", "sel", "d", "pd"):
        x, y = at_control(net)
        via2(top, x, y)
        top.path("met3", [(x, y), (x, control_y + 2.2)], 0.3)
        top.label("met3", net, x, control_y + 2.0)
    for net in ("s", "sb", "la", "ckb"):
        (x, low), (_, high) = at_mux(net), at_control(net)
        via2(top, x, low)
        via2(top, x, high)
        top.path("met3", [(x, low), (x, high)], 0.3)
    (x, low), (_, middle) = at_mux("ck"), at_control("ck:low")
    for y in (low, middle):
        via2(top, x, y)
    top.path("met3", [(x, low), (x, ck_y)], 0.3)
    via3(top, x, ck_y)
    x, y = at_control("ck:high")
    via2(top, x, y)
    top.path("met3", [(x, y), (x, ck_y)], 0.3)
    via3(top, x, ck_y)
    for net, name in (("ib_dac", "ib"), ("dacen", "en")):
        x, y = at_control(net)
        via2(top, x, y)
        via3(top, x, y)
        top.path("met4", [(x, y), (x, line[name])], 0.3)
        via3(top, x, line[name])
        via2(top, x, line[name])
    # ports
    top.label("met3", "inp", 0, inp_y)
    top.label("met3", "inn", 0, inn_y)
    top.label("met4", "ck", 0, ck_y)
    for bit in range(DAC_BITS):
        top.label("met2", f"h1_{bit}", 0, 0.4 + bit * 0.5)
    top.label("met2", "ib_dac", 0, line["ib"])
    top.label("met2", "vdd", 0, line["vdd"])
    top.label("met2", "vss", 0, line["vss"])
    top.merge_implants()
    return top


def picture(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 1200, 620)


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top = build(layout)
    gds = ROOT / "build" / "layout" / "dfe_phase.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    picture(gds, ROOT / "doc" / "img" / "dfe_phase_layout.png")
    box = top.cell.dbbox()
    print(f"{gds.relative_to(ROOT)}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()

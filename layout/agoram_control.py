#!/usr/bin/env python3
"""Draws the AGORAM clock buffer, access pulses and sense timing (cells/agoram_control.sp) under the decoder strip."""

import argparse
from pathlib import Path

import klayout.db as db

from drawing import HALF, Sketch

# Floorplan
#
# Five rows of gates drawn as standard cells are: vertical poly shared by each PMOS and its NMOS,
# a vss tap at one edge and an N+ tap at the other, and rows mirrored in pairs so neighbours share
# their taps. Every gate has its own diffusion and its input contacts in the gap between NMOS and
# PMOS, where a stage's drain reaches the next stage in li. The few long nets take met1 in a gap
# and met2 between rows. vss, vdd and vddp are met3 lanes at the left edge.

HEIGHT = 30.0
X_LEFT = 0.3
X_RIGHT = 11.4
LANES = {"vss": 0.35, "vdd": 1.3, "vddp": 2.25}
LANE_HALF = 0.3


class Row:
    """Local heights u from the vss tap (u = 0) to the N+ tap (u = height); a flipped row runs down."""

    def __init__(self, s, y_vss, n_band, p_band, down):
        self.s, self.y0, self.down = s, y_vss, down
        self.n_top = 0.475 + n_band
        self.a = self.n_top + 0.36
        self.b = self.a + 0.43
        self.c = self.b + 0.43
        self.p_bottom = self.c + 0.36
        self.p_top = self.p_bottom + p_band
        self.rail = self.p_top - 0.145
        self.height = self.p_top + 0.475

    def y(self, u):
        return self.y0 - u if self.down else self.y0 + u

    def box(self, layer, x1, u1, x2, u2):
        self.s.box(layer, x1, self.y(u1), x2, self.y(u2))

    def square(self, layer, x, u, half):
        self.box(layer, x - half, u - half, x + half, u + half)

    mcon = Sketch.mcon

    def via(self, x, u):
        """via with pads long in x, clear of the tracks on the next level."""
        self.square("via", x, u, 0.075)
        self.box("met1", x - 0.16, u - 0.13, x + 0.16, u + 0.13)
        self.box("met2", x - 0.16, u - 0.13, x + 0.16, u + 0.13)

    # rails, taps, wells and implants
    def draw_frame(self):
        x1, x2 = X_LEFT, X_RIGHT
        for u, kind in ((0.0, "p"), (self.height, "n")):
            self.box("tap", x1, u - 0.205, x2, u + 0.205)
            self.box("li", x1 + 0.035, u - HALF, x2 - 0.035, u + HALF)
            x = x1 + 0.2
            while x < x2 - 0.19:
                self.square("licon", x, u, HALF)
                x += 0.34
        self.box("met1", x1, -0.17, x2, 0.17)
        x = x1 + 0.2
        while x < x2 - 0.19:
            self.square("mcon", x, 0.0, HALF)
            x += 0.5
        self.box("met1", x1, self.rail - 0.17, x2, self.rail + 0.17)

        self.box("psdm", x1 - 0.125, -0.34, x2 + 0.125, 0.34)
        self.box("nsdm", x1 - 0.125, 0.34, x2 + 0.125, self.b)
        self.box("psdm", x1 - 0.125, self.b, x2 + 0.125, self.p_top + 0.135)
        self.box("nsdm", x1 - 0.125, self.p_top + 0.135, x2 + 0.125, self.height + 0.34)
        self.box("nwell", x1 - 0.3, self.p_bottom - 0.18, x2 + 0.3, self.height + 0.385)
        self.box("npc", x1 - 0.1, self.a - 0.185, x2 + 0.1, self.c + 0.185)

        # supplies up to the lanes
        for x, u in ((LANES["vss"], 0.0), (LANES["vddp"], self.rail)):
            self.via(x, u)
            self.s.via2(x, self.y(u))
        self.mcon(LANES["vdd"], self.height)
        self.via(LANES["vdd"], self.height)
        self.s.via2(LANES["vdd"], self.y(self.height))

    # devices
    def island(self, cols, gates, wn, wp, length=0.15):
        """One diffusion each for the NMOS and the PMOS, crossed by the gates, contacted on every column.
        Widths are per gate; a zero leaves that device out."""
        last = len(gates) - 1
        for i, x in enumerate(gates):
            left = cols[i] - (0.145 if i == 0 else 0)
            right = cols[i + 1] + (0.145 if i == last else 0)
            if wn[i]:
                self.box("diff", left, self.n_top - wn[i], right, self.n_top)
            if wp[i]:
                self.box("diff", left, self.p_bottom, right, self.p_bottom + wp[i])
            low = self.n_top - wn[i] - 0.13 if wn[i] else self.a
            high = self.p_bottom + wp[i] + 0.13 if wp[i] else self.c
            self.box("poly", x - length / 2, low, x + length / 2, high)
        for k, x in enumerate(cols):
            near = [i for i in (k - 1, k) if 0 <= i <= last]
            for widths, sign, edge in ((wn, -1, self.n_top), (wp, 1, self.p_bottom)):
                w = min(widths[i] for i in near)
                if not w:
                    continue
                count = int((w - 0.29) / 0.34 + 1e-9) + 1
                us = [edge + sign * (0.145 + 0.34 * j) for j in range(count)]
                for u in us:
                    self.square("licon", x, u, HALF)
                self.box("li", x - HALF, min(us) - 0.165, x + HALF, max(us) + 0.165)

    def vss(self, x):
        self.box("li", x - HALF, 0, x + HALF, self.n_top - 0.145)

    def vddp(self, x):
        self.box("li", x - HALF, self.p_bottom + 0.145, x + HALF, self.rail + HALF)
        self.mcon(x, self.rail)

    def cross(self, x):
        """Drain to drain across the gap."""
        self.box("li", x - HALF, self.n_top - 0.145, x + HALF, self.p_bottom + 0.145)

    def gate_contact(self, x, u, wide=True):
        """Poly contact in the gap; wide pads lie along x, at the end column of a diffusion."""
        self.square("licon", x, u, HALF)
        if wide:
            self.box("poly", x - 0.165, u - 0.135, x + 0.165, u + 0.135)
            self.box("li", x - 0.165, u - HALF, x + 0.165, u + HALF)
        else:
            self.box("poly", x - 0.135, u - 0.165, x + 0.135, u + 0.165)
            self.box("li", x - HALF, u - 0.165, x + HALF, u + 0.165)

    # wires
    def li_h(self, x1, x2, u):
        self.box("li", min(x1, x2) - HALF, u - HALF, max(x1, x2) + HALF, u + HALF)

    def li_v(self, x, u1, u2):
        self.box("li", x - HALF, min(u1, u2), x + HALF, max(u1, u2))

    def met1(self, x1, x2, u):
        self.box("met1", min(x1, x2) - 0.115, u - 0.085, max(x1, x2) + 0.115, u + 0.085)

    def poly_bar(self, x1, x2, u):
        self.box("poly", min(x1, x2), u - 0.075, max(x1, x2), u + 0.075)


def met2(s, x, y1, y2):
    s.box("met2", x - 0.07, min(y1, y2), x + 0.07, max(y1, y2))


# Gates
#
# Each helper takes the left edge of its diffusion and returns its input contacts and output
# column. An inverter's input contact sits on its source column, where nothing crosses the gap.

def inverter(row, x, wn, wp, level, mirrored=False, length=0.15):
    span = 0.43 if length == 0.15 else 1.28
    cols = [x + 0.145, x + 0.145 + span]
    row.island(cols, [(cols[0] + cols[1]) / 2], [wn], [wp], length)
    source, drain = (cols[1], cols[0]) if mirrored else cols
    row.vss(source)
    row.vddp(source)
    row.cross(drain)
    row.gate_contact(source, level)
    return source, drain


def driver(row, x, wn, wp, fingers, level, right=False):
    """Folded inverter: supplies on the even columns, the output on the odd ones, gates joined by a
    poly bar at the input level. The input contact is on the first column, or the last if right."""
    cols = [x + 0.145 + 0.43 * k for k in range(fingers + 1)]
    gates = [c + 0.215 for c in cols[:-1]]
    row.island(cols, gates, [wn] * fingers, [wp] * fingers)
    for k, c in enumerate(cols):
        if k % 2:
            row.cross(c)
        else:
            row.vss(c)
            row.vddp(c)
    contact = cols[-1] if right else cols[0]
    row.gate_contact(contact, level)
    row.poly_bar(min(contact, gates[0]), max(contact, gates[-1]), level)
    return contact, cols[1::2]


def nand2(row, x, wn, wp, level):
    """Inputs a (by vss) and b; b is contacted at the right end on the top level."""
    cols = [x + 0.145, x + 0.575, x + 1.005]
    row.island(cols, [x + 0.36, x + 0.79], [wn, wn], [wp, wp])
    row.vss(cols[0])
    row.vddp(cols[0])
    row.vddp(cols[2])
    row.li_v(cols[1], row.a, row.p_bottom + 0.145)
    row.li_h(cols[1], cols[2], row.a)
    row.li_v(cols[2], row.n_top - 0.145, row.a)
    row.gate_contact(cols[0], level)
    row.gate_contact(cols[2], row.c)
    return cols[0], cols[2], cols[1]


def nor2(row, x, wn, wp, level):
    """Inputs a (by vddp) and b; b is contacted at the right end on the bottom level. wn and wp per gate."""
    cols = [x + 0.145, x + 0.575, x + 1.005]
    row.island(cols, [x + 0.36, x + 0.79], wn, wp)
    row.vss(cols[0])
    row.vss(cols[2])
    row.vddp(cols[0])
    row.li_v(cols[1], row.n_top - 0.145, row.c)
    row.li_h(cols[1], cols[2], row.c)
    row.li_v(cols[2], row.c, row.p_bottom + 0.145)
    row.gate_contact(cols[0], level)
    row.gate_contact(cols[2], row.a)
    return cols[0], cols[2], cols[1]


def pin_via(row, x, u):
    """mcon and via stacked on an li contact or drain."""
    row.mcon(x, u)
    row.via(x, u)


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("agoram_control")
    s = Sketch(layout, top)

    # row 0: clock buffer, enables and the first four delay stages
    r0 = Row(s, 0.34, 1.0, 2.0, False)
    r0.draw_frame()
    clkf_in, (clkf_out,) = driver(r0, 0.3, 0.75, 1.5, 2, r0.a, right=True)
    clk_in, ckn = inverter(r0, 1.72, 1.0, 2.0, r0.b, mirrored=True)
    ck_in, ck = inverter(r0, 2.71, 0.65, 1.5, r0.a)
    r0.li_h(clkf_in, ck_in, r0.a)
    ce_in, ceb = inverter(r0, 3.70, 0.42, 0.84, r0.b)
    en_a, en_b, en = nor2(r0, 4.69, [0.42, 0.42], [1.5, 1.5], r0.a)
    r0.li_h(ceb, en_a, r0.a)
    we_in, web = inverter(r0, 6.11, 0.42, 0.84, r0.b)
    d1_in, out = inverter(r0, 7.10, 0.42, 0.84, r0.c)
    r0.mcon(ck, r0.c)
    r0.mcon(d1_in, r0.c)
    r0.met1(ck, d1_in, r0.c)
    for k in range(3):
        stage_in, stage_out = inverter(r0, 8.09 + 0.99 * k, 0.42, 0.84, r0.a)
        r0.li_h(out, stage_in, r0.a)
        out = stage_out
    ckd4 = out

    # bottom pins
    for net, x, u in (("clkf", clkf_out, r0.b), ("clk", clk_in, r0.b), ("ce", ce_in, r0.b),
                      ("we", we_in, r0.b)):
        pin_via(r0, x, u)
        met2(s, x, 0, r0.y(u))
        s.label("met2", net, x, 0.2)
    r0.mcon(en_b, r0.a)
    r0.via(en_b, r0.a)
    met2(s, en_b, 0, HEIGHT)
    s.label("met2", "sleep", en_b, 0.2)
    s.label("met2", "sleep", en_b, HEIGHT - 0.2)

    # supply lanes
    for net, x in LANES.items():
        s.box("met3", x - LANE_HALF, 0, x + LANE_HALF, HEIGHT)
        s.label("met3", net, x, HEIGHT / 2)
    return layout, top


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    args = parser.parse_args()
    layout, _ = build()
    args.gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(args.gds))


if __name__ == "__main__":
    main()

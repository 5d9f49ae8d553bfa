#!/usr/bin/env python3
"""Draws the AGORAM clock, access pulses and sense timing (cells/agoram_control.sp) beside the column periphery."""

import klayout.db as db

from drawing import HALF, Frame, Sketch, write_gds

# Floorplan
#
# The gates stand in five rows, drawn the way standard cells are: one vertical poly for each PMOS
# and its NMOS, a vss tap along one edge of a row and an N+ tap along the other, and rows mirrored
# in pairs so that neighbours share a tap. Each gate has its own diffusion, and its inputs are
# contacted in the gap between NMOS and PMOS, where the previous stage's drain reaches them in li.
# Long nets take met1 on one of the gap's levels and a met2 vertical at a fixed x between rows. The
# supply lanes run in met3 over the left end of the rows, so few x there are free for met2.

HEIGHT = 30.0
X_LEFT = 0.3
X_RIGHT = 11.9
WIDTH = 12.45
LANES = {"vss": 0.25, "vdd": 1.15, "vddp": 1.95}
LANE_HALF = 0.25

# met2 verticals between rows
X_DWL = 4.05
X_WEB = (2.725, 9.83)
X_CK = 3.37
X_CE = 4.45
X_PRE = 4.595
X_CKDB = 5.255
X_EN = 5.7
X_CKD = 6.355
X_DONEB = 7.0
X_WLP = 8.295
X_SLEEP = 8.9
X_WE = 10.31
X_WEND = 11.205
X_SAE = 12.15
PINS_RIGHT = {"sae": 23.305, "wp": 24.64, "pre_b": 29.64}


class Row(Frame):
    """Local heights u from the vss tap (u = 0) to the N+ tap (u = height); a flipped row runs down."""

    def __init__(self, s, y_bottom, n_band, p_band, down, levels=3):
        self.n_top = 0.475 + n_band
        # Only wide pads sit on the outer levels, so the gap keeps just the licon spacing to diffusion.
        self.a = self.n_top + 0.275
        self.b = self.a + 0.43
        self.c = self.b + 0.43
        self.d = self.c + 0.43
        self.p_bottom = (self.a, self.b, self.c, self.d)[levels - 1] + 0.32
        self.p_top = self.p_bottom + p_band
        self.rail = self.p_top - 0.145
        self.height = self.p_top + 0.475
        # poly contacts inside the PMOS band, each with a hole in the band's psdm (licon.9)
        self.psdm_clear = []
        super().__init__(s, y_bottom + self.height if down else y_bottom, down)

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
        # nsdm over the whole gap, and psdm from 0.125 below the PMOS, 0.11 clear of the poly
        # contacts on the gap's top level (licon.9)
        self.box("nsdm", x1 - 0.125, 0.34, x2 + 0.125, self.p_bottom - 0.125)
        low, high, x = self.p_bottom - 0.125, self.p_top + 0.135, x1 - 0.125
        for hx, hu in sorted(self.psdm_clear):
            left, right = hx - HALF - 0.11, hx + HALF + 0.11
            self.box("psdm", x, low, left, high)
            self.box("psdm", left, low, right, hu - HALF - 0.11)
            self.box("psdm", left, hu + HALF + 0.11, right, high)
            x = right
        self.box("psdm", x, low, x2 + 0.125, high)
        self.box("nsdm", x1 - 0.125, self.p_top + 0.135, x2 + 0.125, self.height + 0.34)
        self.box("nwell", x1 - 0.18, self.p_bottom - 0.18, x2 + 0.18, self.height + 0.385)
        # npc 0.1 past the poly contacts on the outer levels (licon.15), and 0.09 clear of the NMOS
        # gates below and 0.135 of the PMOS gates above (npc.4)
        self.box("npc", x1 - 0.1, self.a - 0.185, x2 + 0.1, self.p_bottom - 0.135)

        # supplies up to the lanes
        for x, u in ((LANES["vss"], 0.0), (LANES["vddp"], self.rail)):
            self.via(x, u)
            self.sketch.via2(x, self.y(u))
        self.mcon(LANES["vdd"], self.height)
        self.via(LANES["vdd"], self.height)
        self.sketch.via2(LANES["vdd"], self.y(self.height))

    # devices
    def island(self, cols, gates, wn, wp, length=0.15):
        """One diffusion each for the NMOS and the PMOS, crossed by the gates, contacted on every column.
        Widths are per gate; a zero leaves that device out."""
        last = len(gates) - 1
        for i, x in enumerate(gates):
            for widths, low in ((wn, self.n_top - wn[i]), (wp, self.p_bottom)):
                if not widths[i]:
                    continue
                # a step in width keeps 0.25 of diffusion beyond the wider gate
                left = cols[i] - 0.145 if i == 0 else self.step(cols[i], gates[i - 1], x, widths[i - 1], widths[i])
                right = cols[i + 1] + 0.145 if i == last else self.step(cols[i + 1], x, gates[i + 1], widths[i], widths[i + 1])
                self.box("diff", left, low, right, low + widths[i])
            low = self.n_top - wn[i] - 0.13 if wn[i] else self.a
            high = self.p_bottom + wp[i] + 0.13 if wp[i] else self.c
            if length > 0.15:
                # A long gate narrows to 0.15 along its left edge across the gap, to keep its node light.
                self.box("poly", x - length / 2, low, x + length / 2, self.n_top + 0.13)
                self.box("poly", x - length / 2, self.p_bottom - 0.13, x + length / 2, high)
                self.box("poly", x - length / 2, self.n_top, x - length / 2 + 0.15, self.p_bottom)
            else:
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

    @staticmethod
    def step(col, gate_left, gate_right, width_left, width_right):
        if width_left > width_right:
            return max(col, gate_left + 0.325)
        if width_left < width_right:
            return min(col, gate_right - 0.325)
        return col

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
        self.box("met1", min(x1, x2) - 0.115, u - 0.145, max(x1, x2) + 0.115, u + 0.145)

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


def nand2(row, x, wn, wp, level, b_by_vss=False):
    """Inputs a and b at the ends of the diffusion; b is contacted on the top level. The NMOS of a is
    by vss, or that of b if b_by_vss, and then a may not take the bottom level."""
    cols = [x + 0.145, x + 0.575, x + 1.005]
    row.island(cols, [x + 0.36, x + 0.79], [wn, wn], [wp, wp])
    row.vddp(cols[0])
    row.vddp(cols[2])
    out, ground = (cols[0], cols[2]) if b_by_vss else (cols[2], cols[0])
    row.vss(ground)
    row.li_v(cols[1], row.a, row.p_bottom + 0.145)
    row.li_h(cols[1], out, row.a)
    row.li_v(out, row.n_top - 0.145, row.a)
    row.gate_contact(cols[0], level)
    row.gate_contact(cols[2], row.c)
    return cols[0], cols[2], cols[1]


def nor2(row, x, wn, wp, level, b_level=None, mirrored=False, pitch=0.43):
    """Inputs a (by vddp) and b, each contacted at its end of the diffusion; b may not take the top
    level. wn and wp are per gate, a first. NMOS of unequal width need a pitch of 0.48, so the step
    between them clears both gates."""
    cols = [x + 0.145, x + 0.145 + pitch, x + 0.145 + 2 * pitch]
    gates = [x + 0.145 + pitch / 2, x + 0.145 + 1.5 * pitch]
    if mirrored:
        row.island(cols, gates, wn[::-1], wp[::-1])
        cols = cols[::-1]
    else:
        row.island(cols, gates, wn, wp)
    row.vss(cols[0])
    row.vss(cols[2])
    row.vddp(cols[0])
    row.li_v(cols[1], row.n_top - 0.145, row.c)
    row.li_h(cols[1], cols[2], row.c)
    row.li_v(cols[2], row.c, row.p_bottom + 0.145)
    row.gate_contact(cols[0], level)
    row.gate_contact(cols[2], row.a if b_level is None else b_level)
    return cols[0], cols[2], cols[1]


def nand3(row, x, wn, wp):
    """Inputs a by vss, b in the middle on its gate, c at the right end. The output crosses the gap
    on the second column, so the middle gate keeps 0.34 from it."""
    c0 = x + 0.145
    cols = [c0, c0 + 0.43, c0 + 0.985, c0 + 1.415]
    gates = [c0 + 0.215, c0 + 0.77, c0 + 1.2]
    row.island(cols, gates, [wn] * 3, [wp] * 3)
    row.vss(cols[0])
    row.vddp(cols[0])
    row.vddp(cols[2])
    row.li_v(cols[1], row.a, row.p_bottom + 0.145)
    row.li_h(cols[1], cols[3], row.a)
    row.li_v(cols[3], row.n_top - 0.145, row.a)
    tie = row.p_bottom + 0.145
    row.mcon(cols[1], tie)
    row.mcon(cols[3], tie)
    row.met1(cols[1], cols[3], tie)
    row.gate_contact(cols[0], row.b)
    row.gate_contact(gates[1], row.b, wide=False)
    row.gate_contact(cols[3], row.b)
    return cols[0], gates[1], cols[3], cols[1]


def set_gate(row, x):
    """AOI22 of (web, sae) and (we, wend): contacts sae, web, we and wend (its x and height), and the
    output column. The two middle gates are contacted on different levels and kept 0.48 apart for
    their poly pads."""
    c0 = x + 0.145
    cols = [c0, c0 + 0.43, c0 + 0.86, c0 + 1.465, c0 + 1.895]
    gates = [c0 + 0.215, c0 + 0.645, c0 + 1.125, c0 + 1.68]
    row.island(cols, gates, [0.65] * 4, [1.0] * 4)
    row.vss(cols[0])
    row.vss(cols[4])
    row.vddp(cols[1])
    row.li_v(cols[2], row.n_top - 0.145, row.a)
    row.li_h(cols[2], cols[3], row.a)
    row.li_v(cols[3], row.a, row.p_bottom + 0.145)
    tie = row.p_bottom + 0.145
    for c in (cols[0], cols[2], cols[4]):
        row.mcon(c, tie)
    row.met1(cols[0], cols[4], tie)
    row.gate_contact(cols[0], row.d)
    row.gate_contact(gates[1], row.b, wide=False)
    row.gate_contact(gates[2], row.c, wide=False)
    # wend arrives from the row below, so its gate reaches past the PMOS into the empty part of the
    # band and is contacted there, which halves the wire on the slow l=1 stage's output.
    u = row.p_bottom + 1.4
    row.box("poly", gates[3] - 0.075, row.p_bottom + 1.0, gates[3] + 0.075, u)
    row.gate_contact(gates[3], u, wide=False)
    row.square("npc", gates[3], u, HALF + 0.1)
    row.psdm_clear.append((gates[3], u))
    return cols[0], gates[1], gates[2], (gates[3], u), cols[2]


def sense_gate(row, x):
    """saen = not(ck and web and (dwl or done)) on one strip each: PMOS saen, vddp, saen, sapx, vddp and
    NMOS vss, sax1, sax2, saen, sax2. Returns the web, ck, dwl and done contacts and the output column."""
    c0 = x + 0.145
    cols = [c0, c0 + 0.43, c0 + 0.985, c0 + 1.54, c0 + 1.97]
    gates = [c0 + 0.215, c0 + 0.645, c0 + 1.325, c0 + 1.755]
    row.island(cols, gates, [3.0] * 4, [2.0, 2.0, 3.0, 3.0])
    row.vss(cols[0])
    row.vddp(cols[1])
    row.vddp(cols[4])
    row.li_v(cols[3], row.n_top - 0.145, row.a)
    row.li_h(cols[2], cols[3], row.a)
    row.li_v(cols[2], row.a, row.p_bottom + 0.145)
    for u, pair in ((row.p_bottom + 0.145, (cols[0], cols[2])), (row.n_top - 0.145, (cols[2], cols[4]))):
        for c in pair:
            row.mcon(c, u)
        row.met1(pair[0], pair[1], u)
    row.gate_contact(cols[0], row.c)
    row.gate_contact(gates[1], row.c, wide=False)
    row.gate_contact(gates[2], row.b, wide=False)
    row.gate_contact(cols[4], row.b)
    return cols[0], gates[1], gates[2], cols[4], cols[2]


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
    ck_in, ck = inverter(r0, 2.795, 0.65, 1.5, r0.a)
    r0.li_h(clkf_in, ck_in, r0.a)
    ce_in0, ceb = inverter(r0, 3.785, 0.42, 0.84, r0.b)
    en_a, sleep_in, en = nor2(r0, 4.775, [0.42, 0.42], [1.5, 1.5], r0.a)
    r0.li_h(ceb, en_a, r0.a)
    we_in0, web = inverter(r0, 6.195, 0.42, 0.84, r0.b)
    d1_in, out = inverter(r0, 7.185, 0.42, 0.84, r0.c)
    r0.mcon(ck, r0.c)
    r0.mcon(d1_in, r0.c)
    r0.met1(ck, d1_in, r0.c)
    for k in range(3):
        stage_in, stage_out = inverter(r0, 8.175 + 0.99 * k, 0.42, 0.84, r0.a)
        r0.li_h(out, stage_in, r0.a)
        out = stage_out
    ckd4 = out

    # bottom pins
    for net, x, u in (("clkf", clkf_out, r0.b), ("clk", clk_in, r0.b), ("ce", ce_in0, r0.b),
                      ("we", we_in0, r0.b)):
        pin_via(r0, x, u)
        met2(s, x, 0, r0.y(u))
        s.label("met2", net, x, 0.2)
    pin_via(r0, sleep_in, r0.a)
    met2(s, sleep_in, 0, r0.y(r0.a))
    s.label("met2", "sleep", sleep_in, 0.2)

    # row 1, flipped: delay stages 5 to 12 running left, and the done reset
    r1 = Row(s, r0.y(r0.height), 0.42, 0.84, True)
    r1.draw_frame()
    d5_in, out = inverter(r1, 10.155, 0.42, 0.84, r1.b, mirrored=True)
    for k in range(1, 8):
        stage_in, stage_out = inverter(r1, 10.155 - 0.99 * k, 0.42, 0.84, r1.a, mirrored=True)
        r1.li_h(out, stage_in, r1.a)
        out = stage_out
    ckd = out
    ckdb_in, ckdb = inverter(r1, 2.235, 0.42, 0.84, r1.a, mirrored=True)
    r1.li_h(ckd, ckdb_in, r1.a)
    pin_via(r0, ckd4, r0.b)
    pin_via(r1, d5_in, r1.b)
    met2(s, ckd4, r0.y(r0.b), r1.y(r1.b))
    r1.mcon(ckd, r1.c)
    r1.met1(ckd, X_CKD, r1.c)
    r1.via(X_CKD, r1.c)
    r1.mcon(ckdb, r1.b)
    r1.met1(ckdb, X_CKDB, r1.b)
    r1.via(X_CKDB, r1.b)

    # row 2: dummy wordline buffer and the l=1 write end stages
    r2 = Row(s, r1.y0, 0.42, 0.84, False, levels=2)
    r2.draw_frame()
    s1_in, out = inverter(r2, 0.3, 0.42, 0.84, r2.b)
    for k in range(1, 4):
        stage_in, stage_out = inverter(r2, 0.3 + 0.99 * k, 0.42, 0.84, r2.a)
        r2.li_h(out, stage_in, r2.a)
        out = stage_out
    for k in range(4):
        stage_in, stage_out = inverter(r2, 4.26 + 1.84 * k, 0.42, 0.84, r2.a, length=1.0)
        r2.li_h(out, stage_in, r2.a)
        out = stage_out
    wend = out
    r2.mcon(s1_in, r2.b)
    r2.met1(s1_in, X_DWL, r2.b)
    r2.via(X_DWL, r2.b)
    pin_via(r2, wend, r2.b)

    # row 3, flipped: SAE driver, its gate, the done latch and the end of pulse
    r3 = Row(s, r2.y(r2.height), 3.0, 3.0, True, levels=4)
    saen_in, sae_cols = driver(r3, 0.3, 1.5, 3.0, 4, r3.a, right=True)
    r3.li_h(sae_cols[0], sae_cols[-1], r3.b)
    sense_web, sense_ck, sense_dwl, sense_done, saen = sense_gate(r3, 2.58)
    r3.li_h(saen_in, saen, r3.a)
    reset_in, doneb_in, done = nor2(r3, 5.11, [0.42, 0.42], [1.0, 1.0], r3.c, b_level=r3.b)
    set_in, done_in, doneb = nor2(r3, 6.53, [0.65, 0.42], [1.0, 1.0], r3.c, mirrored=True, pitch=0.48)
    r3.li_h(sense_done, done, r3.b)
    r3.mcon(done, r3.a)
    r3.mcon(done_in, r3.a)
    r3.met1(done, done_in, r3.a)
    r3.li_h(doneb_in, doneb, r3.b)
    setn_in, set_out = inverter(r3, 8.05, 0.42, 0.84, r3.a, mirrored=True)
    r3.li_h(set_out, set_in, r3.c)
    aoi_sae, aoi_web, aoi_we, (x_wend, u_wend), setn = set_gate(r3, 9.04)
    r3.li_h(setn_in, setn, r3.a)
    r3.draw_frame()  # after set_gate, which clears psdm round its wend contact

    r3.mcon(sae_cols[-1], r3.d)
    r3.met1(sae_cols[-1], X_SAE, r3.d)
    r3.mcon(aoi_sae, r3.d)
    r3.via(X_SAE, r3.d)
    for x, u in ((sense_web, r3.c), (sense_ck, r3.c), (reset_in, r3.c), (aoi_web, r3.b), (aoi_we, r3.c)):
        pin_via(r3, x, u)
    pin_via(r3, sense_dwl, r3.b)
    r3.mcon(x_wend, u_wend)
    r3.met1(x_wend, X_WEND, u_wend)
    r3.via(X_WEND, u_wend)
    pin_via(r3, X_DONEB, r3.b)

    # row 4: precharge release, wordline pulse and write pulse with their drivers
    r4 = Row(s, r3.y0, 1.5, 2.0, False)
    r4.draw_frame()
    ce_in, ck_in, pren = nand2(r4, 2.6, 1.0, 0.84, r4.b)
    pren_in, (pre_b,) = driver(r4, 4.02, 1.0, 2.0, 2, r4.a)
    r4.li_h(pren, pren_in, r4.a)
    en_in, ckd_in, doneb_in, wlpn = nand3(r4, 5.44, 1.5, 1.0)
    wlpn_in, (wlp,) = driver(r4, 7.72, 1.0, 2.0, 2, r4.a)
    r4.li_h(wlpn, wlpn_in, r4.a)
    wlp_in, we_in, wpn = nand2(r4, 9.305, 1.5, 1.0, r4.b, b_by_vss=True)
    r4.li_h(wlp, wlp_in, r4.b)
    wpn_in, (wp,) = driver(r4, 10.725, 1.0, 2.0, 2, r4.a)
    r4.li_h(wpn, wpn_in, r4.a)

    r4.mcon(ce_in, r4.b)
    r4.met1(ce_in, X_CE, r4.b)
    r4.via(X_CE, r4.b)
    r4.mcon(ck_in, r4.c)
    r4.met1(X_CK, ck_in, r4.c)
    r4.via(X_CK, r4.c)
    r4.mcon(en_in, r4.b)
    r4.met1(en_in, X_EN, r4.b)
    r4.via(X_EN, r4.b)
    for x, u in ((ckd_in, r4.b), (doneb_in, r4.b), (we_in, r4.c), (pre_b, r4.c), (wlp, r4.b)):
        pin_via(r4, x, u)

    # verticals between rows
    for x, y1, y2 in ((X_CK, r0.y(r0.c), r4.y(r4.c)), (X_CKDB, r1.y(r1.b), r3.y(r3.c)),
                      (X_CKD, r1.y(r1.c), r4.y(r4.b)), (X_DWL, r2.y(r2.b), HEIGHT),
                      (X_WEND, r2.y(r2.b), r3.y(u_wend)), (X_DONEB, r3.y(r3.b), r4.y(r4.b)),
                      (X_WLP, r4.y(r4.b), HEIGHT), (X_PRE, r4.y(r4.c), PINS_RIGHT["pre_b"]),
                      (X_SAE, r3.y(r3.d), PINS_RIGHT["sae"])):
        met2(s, x, y1, y2)

    # Nets from row 0 move to their upper x in met3 doglegs, which lie between row 0's vias and
    # row 1's, around their shared N+ tap. en moves by less than a via2 pitch and jogs in met2.
    pin_via(r0, ck, r0.c)
    pin_via(r0, en, r0.b)
    pin_via(r0, web, r0.a)
    y_tap = r0.y(r0.height)
    for lower, upper, y_jog, y_end in ((ce_in0, X_CE, y_tap + 0.25, r4.y(r4.b)),
                                       (sleep_in, X_SLEEP, y_tap + 0.25, HEIGHT),
                                       (we_in0, X_WE, y_tap + 0.95, r4.y(r4.c)),
                                       (web, X_WEB[0], y_tap - 1.0, r3.y(r3.c)),
                                       (web, X_WEB[1], y_tap - 1.0, r3.y(r3.b))):
        met2(s, lower, r0.y(r0.a), y_jog)
        s.via2(lower, y_jog)
        s.via2(upper, y_jog)
        s.box("met3", min(lower, upper) - 0.2, y_jog - 0.2, max(lower, upper) + 0.2, y_jog + 0.2)
        met2(s, upper, y_jog, y_end)
    y_jog = y_tap + 1.35
    met2(s, en, r0.y(r0.b), y_jog)
    s.box("met2", en - 0.07, y_jog - 0.07, X_EN + 0.07, y_jog + 0.07)
    met2(s, X_EN, y_jog, r4.y(r4.b))

    # pins on the right edge and the top
    for net, x in (("sae", X_SAE), ("wp", wp), ("pre_b", X_PRE)):
        y = PINS_RIGHT[net]
        if net == "wp":
            r4.mcon(x, y - r4.y0)
        else:
            s.square("via", x, y, 0.075)
            s.box("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
        s.box("met1", x - 0.16, y - 0.145, WIDTH, y + 0.145)
        s.label("met1", net, WIDTH - 0.15, y)
    for net, x in (("sleep", X_SLEEP), ("wlp", X_WLP), ("dwl", X_DWL)):
        s.label("met2", net, x, HEIGHT - 0.2)

    # supply lanes
    for net, x in LANES.items():
        s.box("met3", x - LANE_HALF, 0, x + LANE_HALF, HEIGHT)
        s.label("met3", net, x, HEIGHT / 2)
    return layout, top


if __name__ == "__main__":
    write_gds(build, __doc__)

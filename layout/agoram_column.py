#!/usr/bin/env python3
"""Draws the AGORAM column (cells/agoram_column.sp) under the ordinary SKY130 logic rules."""

import klayout.db as db

from drawing import (LAYERS, CONTACT, DIFF_END, EDGE, ENDCAP, GATE_SPACE, HALF, LI_SPACE, OVERHANG, POLY_CONTACT_TO_DIFF,
                     POLY_CONTACT_TO_PDIFF, POLY_SPACE, TAP_HEIGHT, Shifted, Sketch, contacts_across, finger, grid,
                     stack_to_met3, strip, write_gds)

# Bitcell devices, as in cells/agoram_bitcell.sp: (model, W, L) in um
PULL_DOWN = ("sky130_fd_pr__nfet_01v8", 1.26, 0.15)
ACCESS = ("sky130_fd_pr__nfet_01v8", 0.63, 0.15)
PULL_UP = ("sky130_fd_pr__pfet_01v8", 0.63, 0.23)

# Bitcell geometry
#
# Each cell has its NMOS row at the bottom and its PMOS row at the top, and the cell above it is
# its mirror image, so a pair shares one n-well band and the N+ tap under the VDD rail. The access
# gates hang from a poly wordline along the bottom edge, strapped in met1. The two inverter gates
# cross over in the gap between the rows: q reaches its gate through a contact low in the gap and
# qb through one high in the gap, so both ties are drawn in li without a crossing.

class Bitcell:
    def __init__(self, pull_down=PULL_DOWN, access=ACCESS, pull_up=PULL_UP):
        self.pd_model, self.pd_w, self.pd_l = pull_down
        self.pg_model, self.pg_w, self.pg_l = access
        self.pu_model, self.pu_w, self.pu_l = pull_up
        inner = max(self.pd_l, self.pu_l)

        # x: contacts x0 (bl), x1 (q), x2 (vssa, vdd), x3 (qb), x4 (blb) and gates a to d
        self.x0 = EDGE + DIFF_END + HALF
        self.xa = self.x0 + HALF + GATE_SPACE + self.pg_l / 2
        self.x1 = self.xa + self.pg_l / 2 + GATE_SPACE + HALF
        # The q contact sits one li space from the pad on the far inverter gate.
        self.xb = self.x1 + max(HALF + GATE_SPACE + inner / 2, CONTACT + LI_SPACE)
        self.x2 = self.xb + inner / 2 + GATE_SPACE + HALF
        self.xc, self.x3, self.xd, self.x4 = (2 * self.x2 - x for x in (self.xb, self.x1, self.xa, self.x0))
        self.width = 2 * self.x2

        # y: wordline, NMOS row, the gap with the two cross-couple contacts, PMOS row, N+ tap
        self.y_wl = 0.27
        self.y_nmos = self.y_wl + 0.075 + POLY_SPACE + ENDCAP
        self.y_nmos_top = self.y_nmos + self.pd_w
        self.y_low = self.y_nmos_top + POLY_CONTACT_TO_DIFF + HALF
        self.y_high = self.y_low + 2 * HALF + LI_SPACE + 0.08
        self.y_pmos = self.y_high + HALF + POLY_CONTACT_TO_PDIFF
        self.y_pmos_top = self.y_pmos + self.pu_w
        self.height = self.y_pmos_top + 0.27 + TAP_HEIGHT / 2
        self.jog = self.xb - self.pd_l / 2 - OVERHANG

        self.x_vdd = grid((self.x0 + self.x2) / 2)
        self.x_vss = grid((self.x2 + self.x4) / 2)

    def draw(self, s):
        """One cell at the origin; s mirrors it for the upper cell of a pair."""
        w, nb, nt = self.width, self.y_nmos, self.y_nmos_top
        narrow = nt - self.pg_w
        pb, pt = self.y_pmos, self.y_pmos_top
        inner = max(self.pd_l, self.pu_l)

        # NMOS row, the access parts narrower and aligned to the top
        s.box("diff", self.x0 - HALF - DIFF_END, narrow, self.x4 + HALF + DIFF_END, nt)
        s.box("diff", self.jog, nb, w - self.jog, nt)
        s.box("nsdm", 0, nb - 0.125, w, nt + 0.125)

        # PMOS row in the n-well band
        s.box("diff", self.x1 - HALF - DIFF_END, pb, self.x3 + HALF + DIFF_END, pt)
        s.box("psdm", 0, pb - 0.125, w, self.height - TAP_HEIGHT / 2 - 0.135)
        s.box("nwell", 0, pb - 0.18, w, self.height)
        if "hvt" in self.pu_model:
            s.box("hvtp", 0, pb - 0.18, w, self.height)

        # wordline and access gates
        s.box("poly", 0, self.y_wl - 0.075, w, self.y_wl + 0.075)
        for x in (self.xa, self.xd):
            s.box("poly", x - self.pg_l / 2, self.y_wl, x + self.pg_l / 2, nt + ENDCAP)
        for x, gate in ((self.x0, self.xa), (self.x4, self.xd)):
            s.poly_contact(x, self.y_wl)
            s.box("poly", min(x, gate), self.y_wl - HALF - 0.08, max(x, gate), self.y_wl + HALF + 0.08)
            s.mcon(x, self.y_wl)
            # npc runs out to the cell's side, where it merges with the next column's
            s.box("npc", 0 if x < w / 2 else x - HALF - 0.1, 0, x + HALF + 0.1 if x < w / 2 else w, self.y_wl + HALF + 0.1)
        s.box("met1", 0, self.y_wl - HALF - 0.03, w, self.y_wl + HALF + 0.03)

        # inverter gates: b carries qb and takes its contact high, c carries q and takes it low
        for x, y in ((self.xb, self.y_high), (self.xc, self.y_low)):
            s.box("poly", x - self.pd_l / 2, nb - ENDCAP, x + self.pd_l / 2, y)
            s.box("poly", x - self.pu_l / 2, y, x + self.pu_l / 2, pt + ENDCAP)
            s.poly_contact(x, y)
        s.box("npc", self.xb - HALF - 0.1, self.y_low - HALF - 0.1, self.xc + HALF + 0.1, self.y_high + HALF + 0.1)

        # NMOS contacts: bitlines and storage nodes in the narrow band, vssa in the wide part
        y_top = nt - self.pg_w / 2
        for x in (self.x0, self.x1, self.x3, self.x4):
            s.diff_contact(x, y_top)
        y_mid = nb + self.pd_w / 2
        pitch = CONTACT + 0.17
        count = max(1, int((self.pd_w - 2 * 0.06 - CONTACT) / pitch) + 1)
        ys = [y_mid + (k - (count - 1) / 2) * pitch for k in range(count)]
        for y in ys:
            s.square("licon", self.x2, y, HALF)
        # li overlaps this column of contacts at the sides, because overlap at the ends would crowd the q
        # gate contact above it once the pull-down is wide enough for three contacts
        s.box("li", self.x2 - HALF - 0.08, ys[0] - HALF, self.x2 + HALF + 0.08, ys[-1] + HALF)
        s.mcon(self.x2, y_mid)
        s.via(self.x2, y_mid, met2=False)
        for x in (self.x0, self.x4):
            s.mcon(x, y_top)
            s.via(x, y_top, met2=False)

        # PMOS contacts
        y_p = pb + self.pu_w / 2
        for x in (self.x1, self.x2, self.x3):
            s.square("licon", x, y_p, HALF)

        # storage nodes in li: q down the x1 column and across low, qb down x3 and across high
        s.box("li", self.x1 - HALF, y_top - HALF - 0.08, self.x1 + HALF, y_p + HALF + 0.08)
        s.box("li", self.x1 - HALF, self.y_low - HALF, self.xc, self.y_low + HALF)
        s.box("li", self.x3 - HALF, y_top - HALF - 0.08, self.x3 + HALF, y_p + HALF + 0.08)
        s.box("li", self.xb, self.y_high - HALF, self.x3 + HALF, self.y_high + HALF)

        # vdd from the PMOS source up to the tap
        s.box("li", self.x2 - HALF, y_p - HALF - 0.08, self.x2 + HALF, self.height)

    def draw_pair(self, layout, cell, y):
        """A cell and its mirror above, with the shared N+ tap and VDD rail between them."""
        for flip in (None, y + self.height):
            s = Sketch(layout, cell, flip)
            shifted = Shifted(s, 0, y)
            self.draw(shifted)
        s = Shifted(Sketch(layout, cell), 0, y)
        mid = self.height
        s.box("tap", self.x1 - HALF - DIFF_END, mid - TAP_HEIGHT / 2, self.x3 + HALF + DIFF_END, mid + TAP_HEIGHT / 2)
        s.box("nsdm", 0, mid - TAP_HEIGHT / 2 - 0.135, self.width, mid + TAP_HEIGHT / 2 + 0.135)
        for x in (self.x1, self.x2, self.x3):
            s.square("licon", x, mid, HALF)
            s.mcon(x, mid)
        s.box("li", self.x1 - HALF - 0.08, mid - HALF, self.x3 + HALF + 0.08, mid + HALF)
        s.box("met1", 0, mid - 0.17, self.width, mid + 0.17)
        s.via(self.x_vdd, mid, met1=False)
        s.via2(self.x_vdd, mid)

    def draw_tap_row(self, layout, cell, y, height):
        """A P+ substrate tap on VSS between two wordline edges. Its implant stops 0.125 past the tap,
        0.255 clear of the wordline contacts of the cells on either side (licon.9)."""
        s = Shifted(Sketch(layout, cell), 0, y)
        mid = height / 2
        s.box("tap", EDGE, mid - TAP_HEIGHT / 2, self.width - EDGE, mid + TAP_HEIGHT / 2)
        s.box("psdm", 0, mid - TAP_HEIGHT / 2 - 0.125, self.width, mid + TAP_HEIGHT / 2 + 0.125)
        for x in (self.x0, self.x1, self.x2, self.x3, self.x4):
            s.square("licon", x, mid, HALF)
            s.mcon(x, mid)
        s.box("li", self.x0 - HALF - 0.08, mid - HALF, self.x4 + HALF + 0.08, mid + HALF)
        s.box("met1", 0, mid - 0.17, self.width, mid + 0.17)
        s.via(self.x_vss, mid, met1=False)
        s.via2(self.x_vss, mid)


# Periphery
#
# The periphery keeps the array's lanes: bl and blb in met2 over the outer contacts, vdd and vss in
# met3, and vddp in met2 down the middle where the array has vssa. Control lines are met1 across the
# whole width, so sixteen columns side by side join them.

def tap_strip(s, lanes, y, kind):
    """A horizontal N+ (vdd) or P+ (vss) tap across the column, tied up to its met3 lane."""
    # An N+ tap keeps 0.18 inside the n-well edge, which is the column's side
    margin = 0.18 if kind == "n" else EDGE
    s.box("tap", margin, y - TAP_HEIGHT / 2, lanes.width - margin, y + TAP_HEIGHT / 2)
    count = int((lanes.x4 - lanes.x0) / 0.34)
    xs = [grid(lanes.x0 + k * (lanes.x4 - lanes.x0) / count) for k in range(count + 1)]
    for x in xs:
        s.square("licon", x, y, HALF)
    s.box("li", xs[0] - HALF - 0.08, y - HALF, xs[-1] + HALF + 0.08, y + HALF)
    x = lanes.x_vdd if kind == "n" else lanes.x_vss
    s.mcon(x, y)
    stack_to_met3(s, x, y)


class Lanes:
    def __init__(self, bitcell):
        self.width, self.x0, self.xm, self.x4 = bitcell.width, bitcell.x0, bitcell.x2, bitcell.x4
        self.x_vdd, self.x_vss = bitcell.x_vdd, bitcell.x_vss


def draw_precharge(s, lanes):
    """Precharge and equaliser on one PMOS strip: bl, vddp, blb, bl. Returns the height and the pre_b line."""
    x0, xm, x4, width = lanes.x0, lanes.xm, lanes.x4, 0.84
    y_line = 0.4
    spine = xm - width / 2 - ENDCAP - 0.075
    s.poly_contact(spine, y_line)
    s.mcon(spine, y_line)
    s.box("met1", 0, y_line - HALF - 0.03, lanes.width, y_line + HALF + 0.03)

    bottom = y_line + HALF + POLY_CONTACT_TO_PDIFF
    rows, gates, top = strip(s, xm, bottom, width, [0.15] * 3)
    for g in gates:
        finger(s, g, 0.15, spine - 0.075, xm + width / 2 + ENDCAP)
    s.box("poly", spine - 0.075, y_line, spine + 0.075, gates[-1] + 0.075)

    for row in (rows[0], rows[3]):
        s.box("li", x0 - HALF, row - HALF, xm, row + HALF)
        s.mcon(x0, row)
        s.via(x0, row, met2=False)
    s.box("li", xm, rows[2] - HALF, x4 + HALF, rows[2] + HALF)
    s.mcon(x4, rows[2])
    s.via(x4, rows[2], met2=False)
    s.mcon(xm, rows[1])
    s.via(xm, rows[1], met2=False)

    tap = top + 0.27 + TAP_HEIGHT / 2
    tap_strip(s, lanes, tap, "n")
    split = grid((top + tap - TAP_HEIGHT / 2) / 2)
    s.box("psdm", 0, bottom - 0.125, lanes.width, split)
    s.box("nsdm", 0, split, lanes.width, tap + TAP_HEIGHT / 2 + 0.125)
    height = tap + TAP_HEIGHT / 2 + 0.18 + 0.34
    s.box("nwell", 0, 0, lanes.width, tap + TAP_HEIGHT / 2 + 0.18)
    return height, y_line


def draw_write_driver(s, lanes):
    """Both legs on one NMOS row (bl, wp, d_b, vss, d, wp, blb) and the d inverter above them.
    Returns the height and the wp and d lines."""
    x0, xm, x4, w = lanes.x0, lanes.xm, lanes.x4, lanes.width
    leg = 1.5
    reach = HALF + GATE_SPACE + 0.075
    g_wp, g_db = x0 + reach, xm - reach
    g_d, g_wpb = 2 * xm - g_db, 2 * xm - g_wp

    # wp bar under the legs, clear of the other gates' ends
    y_wp = 0.4
    bottom = y_wp + HALF + 0.08 + POLY_SPACE + ENDCAP
    s.box("poly", g_wp - 0.075, y_wp - 0.075, g_wpb + 0.075, y_wp + 0.075)
    s.poly_contact(xm, y_wp)
    s.mcon(xm, y_wp)
    s.box("met1", 0, y_wp - HALF - 0.03, w, y_wp + HALF + 0.03)

    # legs
    top = bottom + leg
    s.box("diff", x0 - HALF - DIFF_END, bottom, x4 + HALF + DIFF_END, top)
    y_mid = bottom + leg / 2
    offsets = contacts_across(leg)
    for x in (x0, xm, x4):
        for dy in offsets:
            s.square("licon", x, y_mid + dy, HALF)
        s.box("li", x - HALF, y_mid + offsets[0] - HALF - 0.08, x + HALF, y_mid + offsets[-1] + HALF + 0.08)
        s.mcon(x, y_mid)
    for x in (x0, x4):
        s.via(x, y_mid, met2=False)
    s.box("met1", xm - 0.115, y_mid - 0.145, lanes.x_vss, y_mid + 0.145)
    stack_to_met3(s, lanes.x_vss, y_mid)
    for g in (g_wp, g_wpb):
        s.box("poly", g - 0.075, y_wp, g + 0.075, top + ENDCAP)

    # d_b gate up to its contact
    y_db = top + POLY_CONTACT_TO_DIFF + HALF
    s.box("poly", g_db - 0.075, bottom - ENDCAP, g_db + 0.075, y_db)
    s.poly_contact(g_db, y_db)

    # inverter NMOS, drain d_b at xm
    y_n = y_db + HALF + POLY_CONTACT_TO_DIFF
    inv = 0.42
    s.box("diff", g_d - 0.36, y_n, g_d + 0.36, y_n + inv)
    y_row = y_n + inv / 2
    x_source = g_d + reach
    s.diff_contact(xm, y_row)
    s.diff_contact(x_source, y_row, wide_x=True)
    s.box("li", g_db - HALF, y_db, g_db + HALF, y_row + HALF)
    s.box("li", g_db - HALF, y_row - HALF - 0.08, xm, y_row + HALF)
    s.mcon(x_source, y_row)
    s.box("met1", x_source - 0.115, y_row - 0.145, lanes.x_vss, y_row + 0.145)
    stack_to_met3(s, lanes.x_vss, y_row)

    # d contact in the gap, off the drain column
    y_d = y_n + inv + POLY_CONTACT_TO_DIFF + HALF
    x_d = lanes.x_vss
    s.box("poly", g_d, y_d - HALF - 0.08, x_d, y_d + HALF + 0.08)
    s.poly_contact(x_d, y_d)
    s.mcon(x_d, y_d)
    s.box("met1", 0, y_d - HALF - 0.03, w, y_d + HALF + 0.03)

    # inverter PMOS, drain d_b at xm
    y_p = y_d + HALF + POLY_CONTACT_TO_PDIFF
    pinv = 0.84
    s.box("diff", g_d - 0.36, y_p, g_d + 0.36, y_p + pinv)
    y_prow = y_p + pinv / 2
    for x in (xm, x_source):
        for dy in contacts_across(pinv):
            s.square("licon", x, y_prow + dy, HALF)
    s.box("li", xm - HALF, y_row - HALF, xm + HALF, y_prow + 0.17 + HALF + 0.08)
    s.box("li", x_source - HALF, y_prow - 0.17 - HALF - 0.08, x_source + HALF, y_prow + 0.17 + HALF + 0.08)
    s.mcon(x_source, y_prow)
    s.box("met1", xm, y_prow - 0.145, x_source + 0.115, y_prow + 0.145)
    s.via(xm, y_prow, met2=False)
    s.box("poly", g_d - 0.075, bottom - ENDCAP, g_d + 0.075, y_p + pinv + ENDCAP)

    # psdm from 0.125 below the PMOS, 0.11 clear of the d contact (licon.9)
    split = y_p - 0.125
    s.box("nsdm", 0, bottom - 0.125, w, split)
    s.box("psdm", 0, split, w, y_p + pinv + 0.125)
    height = y_p + pinv + 0.19
    s.box("nwell", 0, y_p - 0.18, w, height)
    return height, y_wp, y_d



# Sense amplifier
#
# From the bottom: a substrate tap, the SR latch, one n-well with the latch PMOS and the four
# precharge PMOS, the latch NMOS, the input pair, the tail and a second substrate tap.
#
# Matching: the input pair and the latch NMOS are the devices whose threshold mismatch sets the
# offset, so each is split into 1 um fingers along the column. The input pair runs A A B B B B A A
# on one strip and the latch NMOS A A | B B | B B | A A on four islands, both common centroid, so a
# gradient along the column adds the same to both halves. Every latch island has a mid node at both
# ends, so mid_bl and mid_blb carry the same junction. A dummy gate tied to the tail closes each end of the
# input strip, so every input finger has a gate on both sides. bl comes down its own lane on the
# left to the A gates and blb down the mirror lane on the right to the B gates, and both lanes end
# at the same height, so the two inputs see the same wire.

def draw_sense_amp(s, lanes):
    """Returns the height and the sae, dout and vddp connection heights."""
    x0, xm, x4, w = lanes.x0, lanes.xm, lanes.x4, lanes.width
    got = {}

    # substrate tap at the bottom
    y_tap = 0.4
    tap_strip(s, lanes, y_tap, "p")
    s.box("met1", 0, y_tap - 0.17, w, y_tap + 0.17)
    s.box("psdm", 0, y_tap - TAP_HEIGHT / 2 - 0.125, w, y_tap + TAP_HEIGHT / 2 + 0.125)

    # SR latch, NAND pair on one NMOS and one PMOS row with vertical gates:
    # NMOS dout | dout_b | m1 | out_bl | vss | out_blb | m2 | dout | dout_b
    # PMOS vddp | dout_b | dout | out_bl | vddp | out_blb | dout_b | dout | vddp
    pitch = 2 * (HALF + GATE_SPACE) + 0.15
    xs = [xm + (k - 4) * pitch / 2 for k in range(9)]   # regions at even k, gates at odd k
    r0, c1, r1, c2, r2, c3, r3, c4, r4 = xs
    y_in = y_tap + TAP_HEIGHT / 2 + POLY_CONTACT_TO_PDIFF + HALF
    for gate, pad, lane in ((c2, r1, x0), (c3, r3, x4)):
        s.poly_contact(pad, y_in)
        s.box("poly", min(pad, gate), y_in - HALF - 0.08, max(pad, gate), y_in + HALF + 0.08)
        s.mcon(pad, y_in)
        s.box("met1", min(pad, lane) - 0.13, y_in - 0.145, max(pad, lane) + 0.13, y_in + 0.145)
        s.via(lane, y_in, met2=False)
    y_n = y_in + HALF + 0.08 + POLY_SPACE + ENDCAP
    n_w, p_w = 0.42, 0.84
    s.box("diff", r0 - HALF - DIFF_END, y_n, r4 + HALF + DIFF_END, y_n + n_w)
    y_nrow = y_n + n_w / 2
    for x in (r0, r2):
        s.diff_contact(x, y_nrow)
    s.diff_contact(r4, y_nrow, wide_x=True)
    s.mcon(r2, y_nrow)
    s.box("met1", r2 - 0.115, y_nrow - 0.145, lanes.x_vss, y_nrow + 0.145)
    stack_to_met3(s, lanes.x_vss, y_nrow)

    y_low = y_n + n_w + POLY_CONTACT_TO_DIFF + HALF
    y_high = y_low + 2 * HALF + LI_SPACE + 0.08
    y_p = y_high + HALF + POLY_CONTACT_TO_PDIFF
    y_ptop = y_p + p_w
    s.box("diff", r0 - HALF - DIFF_END, y_p, r4 + HALF + DIFF_END, y_ptop)
    y_prow = y_p + p_w / 2
    for x in (r0, r1, r2, r3, r4):
        for dy in (-0.17, 0.17):
            s.square("licon", x, y_prow + dy, HALF)
    for x in (r1, r3):
        s.box("li", x - HALF, y_prow - 0.17 - HALF - 0.08, x + HALF, y_prow + 0.17 + HALF + 0.08)
    y_vddp = y_prow + 0.17 + HALF + 0.08 + LI_SPACE + HALF
    for x in (r0, r2, r4):
        s.box("li", x - HALF, y_prow - 0.17 - HALF - 0.08, x + HALF, y_vddp)
    s.box("li", r0 - HALF, y_vddp - HALF, r4 + HALF, y_vddp + HALF)
    s.mcon(xm, y_vddp)
    s.via(xm, y_vddp, met2=False)
    got["vddp"] = y_vddp

    for x in (c1, c2, c3, c4):
        bottom = y_n - ENDCAP if x in (c1, c4) else y_in
        s.box("poly", x - 0.075, bottom, x + 0.075, y_ptop + ENDCAP)

    # dout: NMOS r0 and PMOS r1, to the c4 gate low in the gap
    s.box("li", r0 - HALF, y_nrow, r0 + HALF, y_low + HALF)
    s.box("li", r0 - HALF, y_low - HALF, c4, y_low + HALF)
    s.box("li", r1 - HALF, y_low - HALF, r1 + HALF, y_prow)
    s.poly_contact(c4, y_low)
    s.mcon(r1, y_low)
    s.box("met1", 0, y_low - 0.115, r1 + 0.115, y_low + 0.115)
    got["dout"] = (r1 / 2, y_low)
    # dout_b: NMOS r4 and PMOS r3, to the c1 gate high in the gap through met1
    s.box("li", r4 - HALF, y_nrow - HALF, x4 + HALF, y_nrow + HALF)
    s.box("li", x4 - HALF, y_nrow - HALF, x4 + HALF, y_high + HALF)
    s.box("li", r3 - HALF, y_high - HALF, x4 + HALF, y_high + HALF)
    s.box("li", r3 - HALF, y_high, r3 + HALF, y_prow)
    s.box("poly", r0, y_high - HALF - 0.08, c1, y_high + HALF + 0.08)
    s.poly_contact(r0, y_high)
    for x in (r0, x4):
        s.mcon(x, y_high)
    s.box("met1", r0 - 0.115, y_high - 0.115, x4 + 0.115, y_high + 0.115)

    # n-well tap above the SR latch
    y_ntap = y_vddp + HALF + LI_SPACE + HALF
    tap_strip(s, lanes, y_ntap, "n")
    split = grid((y_ptop + y_ntap - TAP_HEIGHT / 2) / 2)
    s.box("nsdm", 0, y_tap + TAP_HEIGHT / 2 + 0.125, w, y_n + n_w + 0.125)
    s.box("psdm", 0, y_p - 0.125, w, split)
    s.box("nsdm", 0, split, w, y_ntap + TAP_HEIGHT / 2 + 0.145)
    well_bottom = y_p - 0.18

    # latch PMOS: out_bl | out_blb | vddp | out_bl | out_blb
    width = 0.84
    bottom = y_ntap + TAP_HEIGHT / 2 + 0.27
    rows, gates, top = strip(s, xm, bottom, width, [0.15, 0.15])
    left, right = xm - width / 2, xm + width / 2
    x_left, x_right = left - 0.385, right + 0.385
    finger(s, gates[0], 0.15, left - ENDCAP, x_right)
    finger(s, gates[1], 0.15, x_left, right + ENDCAP)
    s.poly_contact(x_right, gates[0], wide_x=True)
    s.poly_contact(x_left, gates[1], wide_x=True)
    s.box("li", x0 - HALF, rows[0] - HALF, xm, rows[0] + HALF)
    s.box("li", x0 - HALF, rows[0], x0 + HALF, gates[1] + HALF)
    s.box("li", x0 - HALF, gates[1] - HALF, x_left, gates[1] + HALF)
    s.box("li", xm, rows[2] - HALF, x4 + HALF, rows[2] + HALF)
    s.box("li", x4 - HALF, gates[0] - HALF, x4 + HALF, rows[2])
    s.box("li", x_right, gates[0] - HALF, x4 + HALF, gates[0] + HALF)
    for x, y in ((x0, rows[0]), (x4, rows[2])):
        s.mcon(x, y)
        s.via(x, y, met2=False)
    s.mcon(xm, rows[1])
    s.via(xm, rows[1], met2=False)
    psdm_bottom = bottom - 0.125

    # precharge PMOS: out_bl | out_blb, then sae contact, then mid_bl | mid_blb
    width = 0.42
    spine = xm - width / 2 - ENDCAP - 0.075
    rows1, gates1, top1 = strip(s, xm, top + 0.27, width, [0.15, 0.15])
    y_sae = top1 + POLY_CONTACT_TO_PDIFF + HALF
    rows2, gates2, top2 = strip(s, xm, y_sae + HALF + POLY_CONTACT_TO_PDIFF, width, [0.15, 0.15])
    for g in gates1 + gates2:
        finger(s, g, 0.15, spine - 0.075, xm + width / 2 + ENDCAP)
    s.box("poly", spine - 0.075, gates1[0], spine + 0.075, gates2[-1])
    x_sae = spine + 0.1
    s.box("poly", spine, y_sae - HALF - 0.08, x_sae, y_sae + HALF + 0.08)
    s.poly_contact(x_sae, y_sae)
    s.mcon(x_sae, y_sae)
    s.box("met1", lanes.x_vdd - 0.13, y_sae - 0.145, lanes.x_vss + 0.13, y_sae + 0.145)
    for x in (lanes.x_vdd, lanes.x_vss):
        s.via(x, y_sae, met2=False)
    got["sae_low"] = y_sae
    s.box("li", x0 - HALF, rows1[0] - HALF, xm, rows1[0] + HALF)
    s.box("li", xm, rows1[2] - HALF, x4 + HALF, rows1[2] + HALF)
    for x, y in ((x0, rows1[0]), (x4, rows1[2])):
        s.mcon(x, y)
        s.via(x, y, met2=False)
    x_mid_bl, x_mid_blb = xm - 0.385, xm + 0.385
    s.box("li", x_mid_bl - HALF, rows2[0] - HALF, xm, rows2[0] + HALF)
    s.box("li", xm, rows2[2] - HALF, x_mid_blb + HALF, rows2[2] + HALF)
    s.mcon(x_mid_bl, rows2[0])
    s.mcon(x_mid_blb, rows2[2])
    for y in (rows1[1], rows2[1]):
        s.mcon(xm, y)
        s.via(xm, y, met2=False)
    # psdm in two parts, 0.11 clear of the sae contact between them and, below it, narrowed to
    # 0.125 past the strips, 0.175 clear of the latch gate contacts beside them (licon.9)
    s.box("psdm", left - 0.125, psdm_bottom, right + 0.125, y_sae - HALF - 0.11)
    s.box("psdm", 0, y_sae + HALF + 0.11, w, top2 + 0.125)
    well_top = top2 + 0.18
    s.box("nwell", 0, well_bottom, w, well_top)
    mids_bottom = rows2[0]

    # latch NMOS on four islands, A gates (out_blb) from the right, B gates (out_bl) from the left
    width = 1.0
    left, right = xm - width / 2, xm + width / 2
    spine_a, spine_b = right + ENDCAP + 0.075, left - ENDCAP - 0.075
    x_a, x_b = right + POLY_CONTACT_TO_DIFF + HALF, left - POLY_CONTACT_TO_DIFF - HALF
    y = well_top + 0.34
    nsdm_bottom = grid((top2 + 0.125 + y - 0.125) / 2)
    s.box("psdm", 0, top2 + 0.125, w, nsdm_bottom)
    mid_rows = {"a": [], "b": []}
    for island, count in (("a", 2), ("b", 2), ("b", 2), ("a", 2)):
        rows, gates, top = strip(s, xm, y, width, [0.15] * count)
        if island == "a":
            for g in gates:
                finger(s, g, 0.15, left - ENDCAP, spine_a + 0.075)
            s.box("poly", spine_a - 0.075, gates[0], spine_a + 0.075, gates[-1])
            s.poly_contact(x_a, rows[1])
            s.box("poly", spine_a, rows[1] - HALF - 0.08, x_a, rows[1] + HALF + 0.08)
            s.mcon(x_a, rows[1])
            s.box("met1", x_a - 0.115, rows[1] - 0.145, x4, rows[1] + 0.145)
            s.via(x4, rows[1], met2=False)
            s.box("li", x0 - HALF, rows[1] - HALF, xm, rows[1] + HALF)
            s.mcon(x0, rows[1])
            s.via(x0, rows[1], met2=False)
            mid_rows["a"] += [rows[0], rows[2]]
        else:
            for g in gates:
                finger(s, g, 0.15, spine_b - 0.075, right + ENDCAP)
            s.box("poly", spine_b - 0.075, gates[0], spine_b + 0.075, gates[-1])
            for row in rows[1::2]:
                s.poly_contact(x_b, row)
                s.box("poly", x_b, row - HALF - 0.08, spine_b, row + HALF + 0.08)
                s.mcon(x_b, row)
                s.box("met1", x0, row - 0.145, x_b + 0.115, row + 0.145)
                s.via(x0, row, met2=False)
                s.box("li", xm, row - HALF, x4 + HALF, row + HALF)
                s.mcon(x4, row)
                s.via(x4, row, met2=False)
            mid_rows["b"] += rows[0::2]
        y = top + 0.27
    x_mid_a, x_mid_b = xm - 0.385, xm + 0.385
    for x, key in ((x_mid_a, "a"), (x_mid_b, "b")):
        for row in mid_rows[key]:
            s.mcon(x, row)
    lanes_split = top

    # input pair with a dummy at each end: D A A B B B B A A D, tail at both ends of every pair
    rows, gates, top = strip(s, xm, top + 0.27, width, [0.4] * 10)
    spine_a, spine_b = left - ENDCAP - POLY_SPACE - 0.075, right + ENDCAP + POLY_SPACE + 0.075
    kinds = "DAABBBBAAD"
    for g, kind in zip(gates, kinds):
        if kind == "A":
            finger(s, g, 0.4, spine_a - 0.075, right + ENDCAP)
        elif kind == "B":
            finger(s, g, 0.4, left - ENDCAP, spine_b + 0.075)
        else:
            finger(s, g, 0.4, left - ENDCAP, spine_b)
    a_gates = [g for g, kind in zip(gates, kinds) if kind == "A"]
    b_gates = [g for g, kind in zip(gates, kinds) if kind == "B"]
    s.box("poly", spine_a - 0.075, a_gates[0], spine_a + 0.075, a_gates[-1])
    s.box("poly", spine_b - 0.075, b_gates[0], spine_b + 0.075, b_gates[-1])
    nets = ["t", "t", "a", "t", "b", "t", "b", "t", "a", "t", "t"]
    x_of = {"t": xm, "a": x_mid_a, "b": x_mid_b}
    for row, net in zip(rows, nets):
        s.mcon(x_of[net], row)
    inputs = []
    for row, net in zip(rows, nets):
        if net == "a":
            s.poly_contact(spine_a, row)
            s.mcon(spine_a, row)
            s.box("met1", x0 - 0.13, row - 0.17, spine_a + 0.115, row + 0.17)
            s.square("via", x0, row, 0.075)
            inputs.append(row)
        elif net == "b":
            s.poly_contact(spine_b, row)
            s.mcon(spine_b, row)
            s.box("met1", spine_b - 0.115, row - 0.17, x4 + 0.13, row + 0.17)
            s.square("via", x4, row, 0.075)
            inputs.append(row)
    for g, row in ((gates[0], rows[1]), (gates[-1], rows[-2])):
        s.poly_contact(spine_b, g)
        s.box("li", spine_b - HALF, min(g, row) - HALF, spine_b + HALF, max(g, row) + HALF)
        s.box("li", xm, row - HALF, spine_b + HALF, row + HALF)
    # Both mid lanes run to the same height, so neither carries more wire.
    lane_top = max(row for row, net in zip(rows, nets) if net in "ab")
    for x in (x_mid_a, x_mid_b):
        s.box("met1", x - 0.115, mids_bottom - 0.145, x + 0.115, lane_top + 0.145)
    got["inputs"] = min(inputs)
    got["lanes_split"] = grid((lanes_split + rows[0]) / 2)

    # tail device, a short NMOS row with a vertical gate, and the sae line above it
    y_t = top + 0.27
    g_t = xm + HALF + GATE_SPACE + 0.075
    s.box("diff", xm - HALF - DIFF_END, y_t, g_t + 0.075 + GATE_SPACE + CONTACT + DIFF_END, y_t + 0.42)
    y_trow = y_t + 0.21
    x_vss_contact = g_t + 0.075 + GATE_SPACE + HALF
    s.diff_contact(xm, y_trow, wide_x=True)
    s.diff_contact(x_vss_contact, y_trow)
    s.mcon(xm, y_trow)
    s.box("met1", xm - 0.115, rows[0] - 0.145, xm + 0.115, y_trow + 0.145)
    # The tail reaches vss through the top tap's li, which keeps x_vss free for the second sae jumper.
    x_tie = x_vss_contact + HALF + 0.08 + LI_SPACE + HALF
    s.box("li", x_vss_contact, y_trow - HALF, x_tie + HALF, y_trow + HALF)
    y_line = y_t + 0.42 + POLY_CONTACT_TO_DIFF + HALF
    s.box("poly", g_t - 0.075, y_t - ENDCAP, g_t + 0.075, y_line)
    s.poly_contact(g_t, y_line, wide_x=True)
    s.mcon(g_t, y_line)
    s.box("met1", 0, y_line - 0.115, w, y_line + 0.115)
    for x in (lanes.x_vdd, lanes.x_vss):
        s.via(x, y_line, met2=False)
    s.box("met1", g_t - 0.115, y_line - 0.17, lanes.x_vss, y_line + 0.17)
    got["sae"] = y_line
    nsdm_top = y_line + HALF + 0.11     # the tap's psdm 0.11 clear of the sae contact (licon.9)
    s.box("nsdm", 0, nsdm_bottom, w, nsdm_top)

    # substrate tap at the top
    y_tap = y_line + HALF + POLY_CONTACT_TO_DIFF + TAP_HEIGHT / 2 + 0.05
    tap_strip(s, lanes, y_tap, "p")
    s.box("li", x_tie - HALF, y_trow - HALF, x_tie + HALF, y_tap)
    s.box("met1", 0, y_tap - 0.17, w, y_tap + 0.17)
    s.box("psdm", 0, nsdm_top, w, y_tap + TAP_HEIGHT / 2 + 0.125)
    return y_tap + TAP_HEIGHT / 2 + 0.2, got


TAP_ROW = 0.8
GROUP = 4  # cells between substrate tap rows, so every NMOS lies within 15 um of a tap


def draw_array(layout, cell, bitcell, y0, words=16):
    """Tap rows and pairs of cells from y0 up; returns the top and the wordline heights."""
    y, wordlines = y0, []
    for word in range(words):
        if word % GROUP == 0:
            bitcell.draw_tap_row(layout, cell, y, TAP_ROW)
            y += TAP_ROW
        if word % 2 == 0:
            bitcell.draw_pair(layout, cell, y)
            wordlines += [y + bitcell.y_wl, y + 2 * bitcell.height - bitcell.y_wl]
            y += 2 * bitcell.height
    bitcell.draw_tap_row(layout, cell, y, TAP_ROW)
    return y + TAP_ROW, wordlines


VSSA_GAP = 0.34  # met2 from the vssa lane to a bitline lane, so the bitlines gain little coupling


def draw_vssa_lane(layout, cell, lanes, y_bottom, y_top):
    """The array's vssa lane in met2: as wide as the bitline lanes allow, narrowed to 0.26 um where it
    passes the vdd and vss via pads. A word's read current then drops about 2 mV along it, where a
    0.26 um lane lost 7.7 mV at ff_hot."""
    met2 = layout.layer(*LAYERS["met2"])
    pads = db.Region(cell.begin_shapes_rec(met2)) & db.Region(db.Box(
        round((lanes.x0 + 0.13) * 1000), round(y_bottom * 1000), round((lanes.x4 - 0.13) * 1000), round(y_top * 1000)))
    keepout = pads.sized(140)
    wide = db.Region(db.Box(round((lanes.x0 + 0.13 + VSSA_GAP) * 1000), round(y_bottom * 1000),
                            round((lanes.x4 - 0.13 - VSSA_GAP) * 1000), round(y_top * 1000)))
    narrow = db.Region(db.Box(round((lanes.xm - 0.13) * 1000), round(y_bottom * 1000),
                              round((lanes.xm + 0.13) * 1000), round(y_top * 1000)))
    # sizing down and back up drops the slivers left beside the pads at the lane's ends
    cell.shapes(met2).insert(((wide - keepout).sized(-80).sized(80) + narrow).merged())


def build(bitcell=None):
    layout = db.Layout()
    layout.dbu = 0.001
    bitcell = bitcell or Bitcell()
    lanes = Lanes(bitcell)
    top = layout.create_cell("agoram_column")
    s = Sketch(layout, top)
    w = lanes.width

    # periphery from the bottom: sense amplifier, write driver, precharge
    sense_height, sense = draw_sense_amp(s, lanes)
    y = sense_height
    write_height, y_wp, y_d = draw_write_driver(Shifted(s, 0, y), lanes)
    y_write = y
    y += write_height
    pre_height, y_pre = draw_precharge(Shifted(s, 0, y), lanes)
    y_pre += y
    y_array = y + pre_height
    y_top, wordlines = draw_array(layout, top, bitcell, y_array)

    # lanes: bitlines from the array to the input pair, the latch outputs below them, supplies
    y_inputs = sense["inputs"] - 0.3
    s.box("met2", lanes.x0 - 0.13, y_inputs, lanes.x0 + 0.13, y_top)
    s.box("met2", lanes.x4 - 0.13, y_inputs, lanes.x4 + 0.13, y_top)
    y_split = sense["lanes_split"]
    s.box("met2", lanes.x0 - 0.13, 0.5, lanes.x0 + 0.13, y_split)
    s.box("met2", lanes.x4 - 0.13, 0.5, lanes.x4 + 0.13, y_split)
    draw_vssa_lane(layout, top, lanes, y_array, y_top)
    s.box("met2", lanes.xm - 0.13, sense["vddp"] - 0.3, lanes.xm + 0.13, y_array - 0.3)
    # sae climbs the sense amplifier on both sides, so it couples equally into each half of the latch
    for x in (lanes.x_vdd, lanes.x_vss):
        s.box("met2", x - 0.13, sense["sae_low"] - 0.17, x + 0.13, sense["sae"] + 0.17)
    s.box("met3", lanes.x_vdd - 0.2, 0, lanes.x_vdd + 0.2, y_top)
    s.box("met3", lanes.x_vss - 0.2, 0, lanes.x_vss + 0.2, y_top)

    # ports
    for n, y_wl in enumerate(wordlines):
        s.label("met1", "wl%d" % n, w / 2, y_wl)
    s.label("met1", "pre_b", w / 2, y_pre)
    s.label("met1", "wp", w / 2, y_write + y_wp)
    s.label("met1", "d", w / 2, y_write + y_d)
    s.label("met1", "sae", w / 2, sense["sae"])
    s.label("met1", "dout", *sense["dout"])
    s.label("met2", "vddp", lanes.xm, y_array - 1.0)
    s.label("met2", "vssa", lanes.xm, (y_array + y_top) / 2)
    s.label("met3", "vdd", lanes.x_vdd, y_top / 2)
    s.label("met3", "vss", lanes.x_vss, y_top / 2)
    return layout, top


if __name__ == "__main__":
    write_gds(build, __doc__)

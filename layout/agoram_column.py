#!/usr/bin/env python3
"""Draws the AGORAM column (cells/agoram_column.sp) under the ordinary SKY130 logic rules."""

import argparse
from pathlib import Path

import klayout.db as db

# Bitcell devices, as in cells/agoram_bitcell.sp: (model, W, L) in um
PULL_DOWN = ("sky130_fd_pr__nfet_01v8", 0.84, 0.15)
ACCESS = ("sky130_fd_pr__nfet_01v8", 0.42, 0.15)
PULL_UP = ("sky130_fd_pr__pfet_01v8", 0.42, 0.23)

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "hvtp": (78, 44),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

# Rule distances used throughout, in um
CONTACT = 0.17          # licon and mcon
HALF = CONTACT / 2
GATE_SPACE = 0.055      # diffusion contact to gate
DIFF_END = 0.06         # diffusion past a contact at the end of a strip
EDGE = 0.135            # half the diffusion spacing, kept free at the column's sides
OVERHANG = 0.25         # diffusion past a gate
ENDCAP = 0.13           # poly past diffusion
POLY_SPACE = 0.21
LI_SPACE = 0.17
POLY_CONTACT_TO_DIFF = 0.19
POLY_CONTACT_TO_PDIFF = 0.235
TAP_HEIGHT = 0.41       # a tap strip, 0.12 past its contacts


def grid(value):
    return round(value / 0.005) * 0.005


class Sketch:
    """Shapes of one cell in um, drawn through an optional mirror."""

    def __init__(self, layout, cell, flip_y=None):
        self.layout, self.cell, self.flip_y = layout, cell, flip_y

    def box(self, layer, x1, y1, x2, y2):
        if self.flip_y is not None:
            y1, y2 = 2 * self.flip_y - y2, 2 * self.flip_y - y1
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(
            db.Box(round(min(x1, x2) * 1000), round(min(y1, y2) * 1000), round(max(x1, x2) * 1000), round(max(y1, y2) * 1000)))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y):
        if self.flip_y is not None:
            y = 2 * self.flip_y - y
        self.cell.shapes(self.layout.layer(*LABELS[layer])).insert(db.Text(text, round(x * 1000), round(y * 1000)))

    # contacts and vias, each with the least enclosures that the rules allow
    def diff_contact(self, x, y, wide_x=False):
        """licon on diffusion or tap, with its li pad stretched 0.08 along y (or x)."""
        self.square("licon", x, y, HALF)
        if wide_x:
            self.box("li", x - HALF - 0.08, y - HALF, x + HALF + 0.08, y + HALF)
        else:
            self.box("li", x - HALF, y - HALF - 0.08, x + HALF, y + HALF + 0.08)

    def poly_contact(self, x, y, wide_x=False):
        """licon on a poly pad, in npc, with an li pad; the 0.08 enclosures lie along y unless wide_x."""
        self.square("licon", x, y, HALF)
        long, short = HALF + 0.08, HALF + 0.05
        if wide_x:
            self.box("poly", x - long, y - short, x + long, y + short)
            self.box("li", x - long, y - HALF, x + long, y + HALF)
        else:
            self.box("poly", x - short, y - long, x + short, y + long)
            self.box("li", x - HALF, y - long, x + HALF, y + long)
        self.square("npc", x, y, HALF + 0.1)

    def mcon(self, x, y):
        """mcon on li, with a met1 pad."""
        self.square("mcon", x, y, HALF)
        self.box("met1", x - HALF - 0.03, y - HALF - 0.06, x + HALF + 0.03, y + HALF + 0.06)

    def via(self, x, y, met1=True, met2=True):
        self.square("via", x, y, 0.075)
        if met1:
            self.box("met1", x - 0.13, y - 0.17, x + 0.13, y + 0.17)
        if met2:
            self.box("met2", x - 0.13, y - 0.17, x + 0.13, y + 0.17)

    def via2(self, x, y):
        self.square("via2", x, y, 0.1)
        self.box("met2", x - 0.185, y - 0.145, x + 0.185, y + 0.145)
        self.box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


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
        self.y_wl = 0.25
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
            s.box("npc", x - HALF - 0.1, 0, x + HALF + 0.1, self.y_wl)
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
        s.box("li", self.x2 - HALF, ys[0] - HALF - 0.08, self.x2 + HALF, ys[-1] + HALF + 0.08)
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
        """A P+ substrate tap on VSS between two wordline edges."""
        s = Shifted(Sketch(layout, cell), 0, y)
        mid = height / 2
        s.box("tap", EDGE, mid - TAP_HEIGHT / 2, self.width - EDGE, mid + TAP_HEIGHT / 2)
        s.box("psdm", 0, -(self.y_nmos - 0.125), self.width, height + self.y_nmos - 0.125)
        for x in (self.x0, self.x1, self.x2, self.x3, self.x4):
            s.square("licon", x, mid, HALF)
            s.mcon(x, mid)
        s.box("li", self.x0 - HALF - 0.08, mid - HALF, self.x4 + HALF + 0.08, mid + HALF)
        s.box("met1", 0, mid - 0.17, self.width, mid + 0.17)
        s.via(self.x_vss, mid, met1=False)
        s.via2(self.x_vss, mid)


class Shifted:
    """A Sketch moved by (dx, dy)."""

    def __init__(self, sketch, dx, dy):
        self.sketch, self.dx, self.dy = sketch, dx, dy

    def box(self, layer, x1, y1, x2, y2):
        self.sketch.box(layer, x1 + self.dx, y1 + self.dy, x2 + self.dx, y2 + self.dy)

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y):
        self.sketch.label(layer, text, x + self.dx, y + self.dy)

    diff_contact = Sketch.diff_contact
    poly_contact = Sketch.poly_contact
    mcon = Sketch.mcon
    via = Sketch.via
    via2 = Sketch.via2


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


def build(test=None):
    layout = db.Layout()
    layout.dbu = 0.001
    bitcell = Bitcell()
    top = layout.create_cell("agoram_column" if test is None else test)
    s = Sketch(layout, top)
    if test == "agoram_bitcell_pair":
        bitcell.draw_tap_row(layout, top, 0, TAP_ROW)
        bitcell.draw_pair(layout, top, TAP_ROW)
        y_top = TAP_ROW + 2 * bitcell.height
        bitcell.draw_tap_row(layout, top, y_top, TAP_ROW)
        y_top += TAP_ROW
        for x, name in ((bitcell.x0, "bl"), (bitcell.x4, "blb"), (bitcell.x2, "vssa")):
            s.box("met2", x - 0.13, 0, x + 0.13, y_top)
            s.label("met2", name, x, y_top / 2)
        for x, name in ((bitcell.x_vdd, "vdd"), (bitcell.x_vss, "vss")):
            s.box("met3", x - 0.2, 0, x + 0.2, y_top)
            s.label("met3", name, x, y_top / 2)
        s.label("met1", "wl0", bitcell.width / 2, TAP_ROW + bitcell.y_wl)
        s.label("met1", "wl1", bitcell.width / 2, TAP_ROW + 2 * bitcell.height - bitcell.y_wl)
    return layout, top


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("--test", help="draw a named test cell instead of the column")
    args = parser.parse_args()
    layout, top = build(args.test)
    args.gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(args.gds))


if __name__ == "__main__":
    main()

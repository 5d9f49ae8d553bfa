#!/usr/bin/env python3
"""Draws the AGORAM io strip (cells/agoram_io.sp) under the ordinary SKY130 logic rules."""

import argparse
from pathlib import Path

import klayout.db as db

from drawing import ENDCAP, HALF, TAP_HEIGHT, Shifted, Sketch, grid

PITCH = 2.61

# Flop geometry
#
# The flop is drawn turned on its side: its gates run across the pitch, the NMOS sit in a column
# on the left and the PMOS in a column on the right, and each gate line serves one NMOS and one
# PMOS. The pass gates pair up so that every line carries one clock: ckb gates the master's input
# NMOS and its feedback PMOS, ck the other two, and the slave the same way round. Every line then
# runs straight across, and ck and ckb are met1 lines along the whole strip.

X_NDIFF = 0.135
X_NCONTACT = 0.345
X_GATE = 1.06
X_PDIFF = 1.38
X_PCONTACT = 1.59
WELL_LEFT = 1.2
WELL_RIGHT = 2.405

# met2 lanes down the pitch
LANE_VSS, LANE_A, LANE_B, LANE_C, LANE_D, LANE_VDDP = 0.15, 0.55, 0.95, 1.35, 1.75, 2.29

STEP = 0.39          # contact row to gate line
ISLAND_GAP = 0.56    # last row of one island to the first of the next


def mcon(s, x, y):
    """mcon with its met1 pad long in x, so met1 rows can sit 0.39 from the gate lines."""
    s.square("mcon", x, y, HALF)
    s.box("met1", x - HALF - 0.06, y - HALF - 0.03, x + HALF + 0.06, y + HALF + 0.03)


def via(s, x, y, met1=True, met2=True):
    s.square("via", x, y, 0.075)
    if met1:
        s.box("met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    if met2:
        s.box("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def diff_contact(s, x, y):
    s.square("licon", x, y, HALF)
    s.box("li", x - HALF, y - HALF - 0.08, x + HALF, y + HALF + 0.08)


def gate_contact(s, x, y):
    s.poly_contact(x, y, wide_x=True)


def lane(s, x, y1, y2):
    s.box("met2", x - 0.13, min(y1, y2) - 0.16, x + 0.13, max(y1, y2) + 0.16)


def met1_row(s, x1, x2, y):
    s.box("met1", min(x1, x2) - 0.16, y - 0.115, max(x1, x2) + 0.16, y + 0.115)


def li_row(s, x1, x2, y):
    s.box("li", min(x1, x2) - HALF, y - HALF, max(x1, x2) + HALF, y + HALF)


class Island:
    """A run of gate lines over one NMOS and one PMOS diffusion, contacted between every two lines.

    n_widths and p_widths give each gate's W, or None where that side has no device."""

    def __init__(self, s, y, n_widths, p_widths):
        self.rows = [y + 2 * STEP * k for k in range(len(n_widths) + 1)]
        self.gates = [y + STEP + 2 * STEP * k for k in range(len(n_widths))]
        self.top = self.rows[-1]
        self.n_rows, self.p_rows = set(), set()
        for k, (wn, wp) in enumerate(zip(n_widths, p_widths)):
            low, high = self.rows[k] - HALF - 0.06, self.rows[k + 1] + HALF + 0.06
            left = X_GATE - 0.075
            if wn:
                s.box("diff", X_NDIFF, low, X_NDIFF + wn, high)
                self.n_rows |= {k, k + 1}
                left = X_NDIFF - ENDCAP
            if wp:
                s.box("diff", X_PDIFF, low, X_PDIFF + wp, high)
                s.box("nwell", WELL_LEFT, low - 0.18, WELL_RIGHT, high + 0.18)
                self.p_rows |= {k, k + 1}
            right = X_PDIFF + (wp or 0) + ENDCAP
            s.box("poly", left, self.gates[k] - 0.075, right, self.gates[k] + 0.075)
        for k, y_row in enumerate(self.rows):
            if k in self.n_rows:
                diff_contact(s, X_NCONTACT, y_row)
            if k in self.p_rows:
                diff_contact(s, X_PCONTACT, y_row)


def draw_flop(s, y0):
    """One flop from the vss rail at y0 up to its vddp rail. Returns the heights that the strip needs."""
    got = {}

    # substrate tap and vss rail
    y_tap = y0 + 0.4
    s.box("tap", 0, y_tap - TAP_HEIGHT / 2, PITCH, y_tap + TAP_HEIGHT / 2)
    s.box("psdm", 0, y_tap - TAP_HEIGHT / 2 - 0.125, PITCH, y_tap + TAP_HEIGHT / 2 + 0.125)
    for x in (0.345, 0.805, 1.265, 1.725, 2.185):
        s.square("licon", x, y_tap, HALF)
        mcon(s, x, y_tap)
    s.box("li", 0, y_tap - HALF, PITCH, y_tap + HALF)
    s.box("met1", 0, y_tap - 0.17, PITCH, y_tap + 0.17)
    got["vss"] = y_tap

    # input inverter and the master's feedback inverter
    y = y_tap + TAP_HEIGHT / 2 + 0.27 + HALF + 0.06 + 0.1
    i1 = Island(s, y, [0.42, 0.42], [0.84, 0.42])
    # master pass gates, ckb then ck
    i2 = Island(s, i1.top + ISLAND_GAP, [0.42, 0.42], [0.42, 0.42])
    # master inverter and the slave's feedback inverter
    i3 = Island(s, i2.top + ISLAND_GAP, [0.42, 0.42], [0.84, 0.42])
    # slave pass gates, ck then ckb
    i4 = Island(s, i3.top + ISLAND_GAP, [0.42, 0.42], [0.42, 0.42])
    # slave inverter and the output, whose 1.5 um PMOS is two fingers to fit the column
    i5 = Island(s, i4.top + ISLAND_GAP, [0.42, 0.65, None], [0.84, 0.75, 0.75])

    # implants down each column
    n_bottom = i1.rows[0] - HALF - 0.06 - 0.125
    s.box("nsdm", X_NDIFF - 0.125, n_bottom, X_NDIFF + 0.65 + 0.125, i5.rows[2] + HALF + 0.06 + 0.125)
    s.box("psdm", X_PDIFF - 0.125, y_tap, X_PDIFF + 0.84 + 0.125, i5.rows[3] + HALF + 0.06 + 0.125)

    # gate contacts
    for island in (i1, i2, i3, i4, i5):
        for k, y_gate in enumerate(island.gates):
            if island is not i5 or k < 2:
                gate_contact(s, X_GATE, y_gate)
    s.box("poly", X_GATE - 0.075, i5.gates[1], X_GATE + 0.075, i5.gates[2] + 0.075)

    # clock lines
    for name, y_line in (("ckb", i2.gates[0]), ("ck", i2.gates[1]), ("ck", i4.gates[0]), ("ckb", i4.gates[1])):
        mcon(s, X_GATE, y_line)
        s.box("met1", 0, y_line - 0.115, PITCH, y_line + 0.115)
        got.setdefault(name, []).append(y_line)

    # sources
    for island in (i1, i3, i5):
        y_row = island.rows[1]
        mcon(s, X_NCONTACT, y_row)
        via(s, LANE_VSS, y_row, met2=False)
        met1_row(s, LANE_VSS, X_NCONTACT, y_row)
        mcon(s, X_PCONTACT, y_row)
        via(s, LANE_VDDP, y_row, met2=False)
        met1_row(s, X_PCONTACT, LANE_VDDP, y_row)
    mcon(s, X_PCONTACT, i5.rows[3])
    via(s, LANE_VDDP, i5.rows[3], met2=False)
    met1_row(s, X_PCONTACT, LANE_VDDP, i5.rows[3])
    vss_vias = [island.rows[1] for island in (i1, i3, i5)]
    vddp_vias = [island.rows[1] for island in (i1, i3, i5)] + [i5.rows[3]]

    # drains that are one node on both sides
    for island, k in ((i1, 0), (i1, 2), (i2, 1), (i3, 0), (i3, 2), (i4, 1), (i5, 0), (i5, 2)):
        li_row(s, X_NCONTACT, X_PCONTACT, island.rows[k])

    # mf and sf: PMOS up to the next island, NMOS round the left edge in li
    for low, high in ((i1, i2), (i3, i4)):
        s.box("li", X_PCONTACT - HALF, low.rows[2], X_PCONTACT + HALF, high.rows[0])
        s.box("li", -0.08, low.rows[2] - HALF, X_NCONTACT, low.rows[2] + HALF)
        s.box("li", -0.08, high.rows[2] - HALF, X_NCONTACT, high.rows[2] + HALF)
        s.box("li", -0.08, low.rows[2] - HALF, 0.09, high.rows[2] + HALF)

    # d up from the bottom edge to the input gate
    mcon(s, X_GATE, i1.gates[0])
    via(s, LANE_B, i1.gates[0])
    lane(s, LANE_B, y0, i1.gates[0])
    got["d"] = (LANE_B, y0)

    # dn: both drains of the input inverter to the master's pass gates
    s.box("li", X_NCONTACT, i1.rows[0] - HALF, LANE_A + HALF, i1.rows[0] + HALF)
    s.box("li", X_NCONTACT, i2.rows[0] - HALF, LANE_A + HALF, i2.rows[0] + HALF)
    for y_row in (i1.rows[0], i2.rows[0]):
        mcon(s, LANE_A, y_row)
        via(s, LANE_A, y_row)
    mcon(s, X_PCONTACT, i2.rows[2])
    via(s, LANE_A, i2.rows[2])
    met1_row(s, LANE_A, X_PCONTACT, i2.rows[2])
    lane(s, LANE_A, i1.rows[0], i2.rows[2])

    # m to the master inverter
    mcon(s, LANE_C, i2.rows[1])
    via(s, LANE_C, i2.rows[1])
    mcon(s, X_GATE, i3.gates[0])
    via(s, LANE_C, i3.gates[0])
    met1_row(s, X_GATE, LANE_C, i3.gates[0])
    lane(s, LANE_C, i2.rows[1], i3.gates[0])

    # mb from the master inverter to the feedback gate and the slave's pass gates
    mcon(s, X_GATE, i1.gates[1])
    via(s, LANE_D, i1.gates[1])
    met1_row(s, X_GATE, LANE_D, i1.gates[1])
    s.box("li", X_PCONTACT, i3.rows[0] - HALF, LANE_D + HALF, i3.rows[0] + HALF)
    mcon(s, LANE_D, i3.rows[0])
    via(s, LANE_D, i3.rows[0])
    mcon(s, X_NCONTACT, i4.rows[0])
    via(s, LANE_D, i4.rows[0])
    met1_row(s, X_NCONTACT, LANE_D, i4.rows[0])
    mcon(s, X_PCONTACT, i4.rows[2])
    via(s, LANE_D, i4.rows[2])
    met1_row(s, X_PCONTACT, LANE_D, i4.rows[2])
    lane(s, LANE_D, i1.gates[1], i4.rows[2])

    # s to the slave inverter
    mcon(s, LANE_C, i4.rows[1])
    via(s, LANE_C, i4.rows[1])
    mcon(s, X_GATE, i5.gates[0])
    via(s, LANE_C, i5.gates[0])
    met1_row(s, X_GATE, LANE_C, i5.gates[0])
    lane(s, LANE_C, i4.rows[1], i5.gates[0])

    # sb to the slave's feedback gate and the output
    mcon(s, X_GATE, i3.gates[1])
    via(s, LANE_B, i3.gates[1])
    mcon(s, LANE_B, i5.rows[0])
    via(s, LANE_B, i5.rows[0])
    mcon(s, X_GATE, i5.gates[1])
    via(s, LANE_B, i5.gates[1])
    lane(s, LANE_B, i3.gates[1], i5.gates[1])

    # q
    mcon(s, LANE_A, i5.rows[2])
    via(s, LANE_A, i5.rows[2])
    got["q"] = (LANE_A, i5.rows[2])

    # n-well tap on vdd, then the vddp rail
    n_top = i5.rows[2] + HALF + 0.06
    p_top = i5.rows[3] + HALF + 0.06
    well_bottom = n_top + 0.34
    y_ntap = grid(max(well_bottom + 0.18, p_top + 0.27) + TAP_HEIGHT / 2)
    s.box("nwell", 0, well_bottom, PITCH, y_ntap + TAP_HEIGHT / 2 + 0.18)
    s.box("nwell", WELL_LEFT, p_top, WELL_RIGHT, well_bottom)
    s.box("tap", 0, y_ntap - TAP_HEIGHT / 2, PITCH, y_ntap + TAP_HEIGHT / 2)
    s.box("nsdm", 0, y_ntap - TAP_HEIGHT / 2 - 0.125, PITCH, y_ntap + TAP_HEIGHT / 2 + 0.125)
    for x in (0.345, 0.805, 1.265, 1.725, 2.185):
        s.square("licon", x, y_ntap, HALF)
        mcon(s, x, y_ntap)
    s.box("li", 0, y_ntap - HALF, PITCH, y_ntap + HALF)
    s.box("met1", 0, y_ntap - 0.17, PITCH, y_ntap + 0.17)
    got["vdd"] = y_ntap
    y_vddp = y_ntap + 0.17 + 0.14 + 0.17
    s.box("met1", 0, y_vddp - 0.17, PITCH, y_vddp + 0.17)
    via(s, LANE_VDDP, y_vddp)
    got["vddp"] = y_vddp
    got["well_top"] = y_ntap + TAP_HEIGHT / 2 + 0.18

    # supply lanes
    lane(s, LANE_VSS, y_tap, max(vss_vias))
    via(s, LANE_VSS, y_tap, met1=False)
    lane(s, LANE_VDDP, min(vddp_vias), y_vddp)
    for y_via in vss_vias:
        via(s, LANE_VSS, y_via, met1=False)
    for y_via in vddp_vias:
        via(s, LANE_VDDP, y_via, met1=False)
    got["top"] = y_vddp + 0.17
    return got


# Isolation gate
#
# Drawn the usual way up above the flop: a PMOS row in the flop's n-well band, then an NMOS row,
# with vertical gates. The NOR's 2 um PMOS stack would not fit the flop's turned column. Its sleep
# device is hvt, so the stack keeps 0.38 um between its two gates for the hvtp edge and has no
# contact on qx.

X_DOUT, X_SLEEP, X_DOUTB = 0.495, 1.485, 2.015
X_DOUTB_NODE, X_INNER, X_OUTER = 0.28, 0.71, 2.23   # inverter drain, inverter source, NOR's right end
X_NOR_LEFT, X_NOR_MID = 1.27, 1.75


def contacts_up(s, x, bottom, width):
    """A column of licons at 0.34 um up a vertical-gate device, with its li."""
    ys = [bottom + 0.25 + 0.34 * k for k in range(int((width - 0.33) / 0.34) + 1)]
    for y in ys:
        s.square("licon", x, y, HALF)
    s.box("li", x - HALF, ys[0] - HALF - 0.08, x + HALF, ys[-1] + HALF + 0.08)
    return ys


def draw_isolation(s, flop):
    """The NOR and its dout inverter above a flop. Returns the pin heights and the top edge."""
    got = {}
    y_p = flop["vdd"] + TAP_HEIGHT / 2 + 0.27
    inverter_p, nor_p = 0.84, 2.0
    s.box("diff", 0.135, y_p, 0.855, y_p + inverter_p)
    s.box("diff", 1.125, y_p, 2.375, y_p + nor_p)
    s.box("psdm", 0, y_p - 0.125, PITCH, y_p + nor_p + 0.125)
    s.box("nwell", 0, flop["vdd"], PITCH, y_p + nor_p + 0.18)
    s.box("hvtp", 1.0, y_p - 0.2, X_NOR_MID, y_p + nor_p + 0.2)
    for x in (X_DOUTB_NODE, X_INNER):
        contacts_up(s, x, y_p, inverter_p)
    for x in (X_NOR_LEFT, X_OUTER):
        contacts_up(s, x, y_p, nor_p)

    # gap: dout low beside the short inverter, then the sleep line, then the doutb jumper
    y_dout = y_p + inverter_p + 0.235 + HALF
    y_sleep = y_p + nor_p + 0.235 + HALF
    y_doutb = y_sleep + 0.37
    y_n_top = y_doutb + HALF + 0.19 + 0.65
    inverter_n, nor_n = 0.42, 0.65
    s.box("diff", 0.135, y_n_top - inverter_n, 0.855, y_n_top)
    s.box("diff", 1.125, y_n_top - nor_n, 2.375, y_n_top)
    y_n = y_n_top - 0.21
    for x in (X_DOUTB_NODE, X_INNER, X_NOR_LEFT, X_NOR_MID, X_OUTER):
        diff_contact(s, x, y_n)

    for x in (X_DOUT, X_SLEEP, X_DOUTB):
        s.box("poly", x - 0.075, y_p - ENDCAP, x + 0.075, y_n_top + ENDCAP)
    for x, y in ((0.62, y_dout), (X_SLEEP, y_sleep), (X_DOUTB, y_doutb)):
        s.poly_contact(x, y)
    s.box("poly", X_DOUT, y_dout - HALF - 0.08, 0.62, y_dout + HALF + 0.08)
    s.box("npc", X_SLEEP - HALF - 0.1, y_sleep - HALF - 0.1, X_DOUTB + HALF + 0.1, y_doutb + HALF + 0.1)

    # dout up to the top edge
    mcon(s, 0.62, y_dout)
    via(s, LANE_C, y_dout)
    met1_row(s, 0.62, LANE_C, y_dout)
    got["dout"] = (LANE_C, y_dout)

    # sleep line
    mcon(s, X_SLEEP, y_sleep)
    s.box("met1", 0, y_sleep - 0.115, PITCH, y_sleep + 0.115)
    got["sleep"] = y_sleep

    # doutb: both drains up the left, over to the NOR's second gate
    s.box("li", X_DOUTB_NODE - HALF, y_p + 0.25, X_DOUTB_NODE + HALF, y_n)
    mcon(s, X_DOUTB_NODE, y_doutb)
    mcon(s, X_DOUTB, y_doutb)
    met1_row(s, X_DOUTB_NODE, X_DOUTB, y_doutb)

    # supplies: inverter source to the vddp rail, NOR source into the n-well tap, NMOS sources up
    # into the top substrate tap
    mcon(s, X_INNER, y_p + 0.25)
    s.box("met1", X_INNER - 0.145, flop["vddp"], X_INNER + 0.145, y_p + 0.25 + 0.115)
    s.box("li", X_NOR_LEFT - HALF, flop["vdd"], X_NOR_LEFT + HALF, y_p + 0.25)
    y_tap = y_n_top + 0.27 + TAP_HEIGHT / 2
    for x in (X_INNER, X_NOR_MID):
        s.box("li", x - HALF, y_n, x + HALF, y_tap)
    s.box("nsdm", 0, y_n_top - nor_n - 0.125, PITCH, y_n_top + 0.125)
    s.box("tap", 0, y_tap - TAP_HEIGHT / 2, PITCH, y_tap + TAP_HEIGHT / 2)
    s.box("psdm", 0, y_tap - TAP_HEIGHT / 2 - 0.125, PITCH, y_tap + TAP_HEIGHT / 2 + 0.125)
    for x in (0.345, 0.805, 1.265, 1.725, 2.185):
        s.square("licon", x, y_tap, HALF)
        mcon(s, x, y_tap)
    s.box("li", 0, y_tap - HALF, PITCH, y_tap + HALF)
    s.box("met1", 0, y_tap - 0.17, PITCH, y_tap + 0.17)
    got["vss"] = y_tap

    # q: the three drains, then down to the bottom edge in met3
    y_q = y_p + 1.0
    mcon(s, X_NOR_LEFT, y_n)
    mcon(s, X_OUTER, y_n)
    met1_row(s, X_NOR_LEFT, X_OUTER, y_n)
    via(s, X_OUTER, y_n)
    mcon(s, X_OUTER, y_q)
    via(s, X_OUTER, y_q)
    lane(s, X_OUTER, y_q, y_n)
    s.via2(X_OUTER, y_q)
    got["q_top"] = y_q
    got["top"] = y_tap + TAP_HEIGHT / 2 + 0.2
    return got

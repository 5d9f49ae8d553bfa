#!/usr/bin/env python3
"""Draws the AGORAM io strip (cells/agoram_io.sp) under the ordinary SKY130 logic rules."""

import klayout.db as db

from drawing import ENDCAP, HALF, TAP_HEIGHT, Shifted, Sketch, grid, write_gds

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
TAP_END = 0.125      # a tap that ends a run stops this far inside its implant, which ends at the edge (nsd.5b, psd.5b)
ISLAND_GAP = 0.56    # last row of one island to the first of the next


def gate_contact(s, x, y):
    s.poly_contact(x, y, wide_x=True)


def lane(s, x, y1, y2):
    s.box("met2", x - 0.13, min(y1, y2) - 0.16, x + 0.13, max(y1, y2) + 0.16)


def pin_lane(s, x, y_via, y_edge):
    """met2 from a via to the strip's edge, ending on the edge."""
    s.box("met2", x - 0.13, min(y_via - 0.16, y_edge), x + 0.13, max(y_via + 0.16, y_edge))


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
                s.diff_contact(X_NCONTACT, y_row)
            if k in self.p_rows:
                s.diff_contact(X_PCONTACT, y_row)


def draw_flop(s, y0, last=False):
    """One flop from the vss rail at y0 up to its vddp rail. Returns the heights that the strip needs.
    The last flop of the strip ends its taps short of its right edge."""
    tap_right = PITCH - TAP_END * last
    got = {}

    # substrate tap and vss rail
    y_tap = y0 + 0.4
    s.box("tap", 0, y_tap - TAP_HEIGHT / 2, tap_right, y_tap + TAP_HEIGHT / 2)
    s.box("psdm", 0, y_tap - TAP_HEIGHT / 2 - 0.125, PITCH, y_tap + TAP_HEIGHT / 2 + 0.125)
    for x in (0.345, 0.805, 1.265, 1.725, 2.185):
        s.square("licon", x, y_tap, HALF)
        s.mcon(x, y_tap, long_x=True)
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
        s.mcon(X_GATE, y_line, long_x=True)
        s.box("met1", 0, y_line - 0.115, PITCH, y_line + 0.115)
        got.setdefault(name, []).append(y_line)

    # sources
    for island in (i1, i3, i5):
        y_row = island.rows[1]
        s.mcon(X_NCONTACT, y_row, long_x=True)
        s.via(LANE_VSS, y_row, met2=False, long_x=True)
        met1_row(s, LANE_VSS, X_NCONTACT, y_row)
        s.mcon(X_PCONTACT, y_row, long_x=True)
        s.via(LANE_VDDP, y_row, met2=False, long_x=True)
        met1_row(s, X_PCONTACT, LANE_VDDP, y_row)
    s.mcon(X_PCONTACT, i5.rows[3], long_x=True)
    s.via(LANE_VDDP, i5.rows[3], met2=False, long_x=True)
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
    s.mcon(X_GATE, i1.gates[0], long_x=True)
    s.via(LANE_B, i1.gates[0], long_x=True)
    pin_lane(s, LANE_B, i1.gates[0], y0)
    got["d"] = (LANE_B, y0)

    # dn: both drains of the input inverter to the master's pass gates
    s.box("li", X_NCONTACT, i1.rows[0] - HALF, LANE_A + HALF, i1.rows[0] + HALF)
    s.box("li", X_NCONTACT, i2.rows[0] - HALF, LANE_A + HALF, i2.rows[0] + HALF)
    for y_row in (i1.rows[0], i2.rows[0]):
        s.mcon(LANE_A, y_row, long_x=True)
        s.via(LANE_A, y_row, long_x=True)
    s.mcon(X_PCONTACT, i2.rows[2], long_x=True)
    s.via(LANE_A, i2.rows[2], long_x=True)
    met1_row(s, LANE_A, X_PCONTACT, i2.rows[2])
    lane(s, LANE_A, i1.rows[0], i2.rows[2])

    # m to the master inverter
    s.mcon(LANE_C, i2.rows[1], long_x=True)
    s.via(LANE_C, i2.rows[1], long_x=True)
    s.mcon(X_GATE, i3.gates[0], long_x=True)
    s.via(LANE_C, i3.gates[0], long_x=True)
    met1_row(s, X_GATE, LANE_C, i3.gates[0])
    lane(s, LANE_C, i2.rows[1], i3.gates[0])

    # mb from the master inverter to the feedback gate and the slave's pass gates
    s.mcon(X_GATE, i1.gates[1], long_x=True)
    s.via(LANE_D, i1.gates[1], long_x=True)
    met1_row(s, X_GATE, LANE_D, i1.gates[1])
    s.box("li", X_PCONTACT, i3.rows[0] - HALF, LANE_D + HALF, i3.rows[0] + HALF)
    s.mcon(LANE_D, i3.rows[0], long_x=True)
    s.via(LANE_D, i3.rows[0], long_x=True)
    s.mcon(X_NCONTACT, i4.rows[0], long_x=True)
    s.via(LANE_D, i4.rows[0], long_x=True)
    met1_row(s, X_NCONTACT, LANE_D, i4.rows[0])
    s.mcon(X_PCONTACT, i4.rows[2], long_x=True)
    s.via(LANE_D, i4.rows[2], long_x=True)
    met1_row(s, X_PCONTACT, LANE_D, i4.rows[2])
    lane(s, LANE_D, i1.gates[1], i4.rows[2])

    # s to the slave inverter
    s.mcon(LANE_C, i4.rows[1], long_x=True)
    s.via(LANE_C, i4.rows[1], long_x=True)
    s.mcon(X_GATE, i5.gates[0], long_x=True)
    s.via(LANE_C, i5.gates[0], long_x=True)
    met1_row(s, X_GATE, LANE_C, i5.gates[0])
    lane(s, LANE_C, i4.rows[1], i5.gates[0])

    # sb to the slave's feedback gate and the output
    s.mcon(X_GATE, i3.gates[1], long_x=True)
    s.via(LANE_B, i3.gates[1], long_x=True)
    s.mcon(LANE_B, i5.rows[0], long_x=True)
    s.via(LANE_B, i5.rows[0], long_x=True)
    s.mcon(X_GATE, i5.gates[1], long_x=True)
    s.via(LANE_B, i5.gates[1], long_x=True)
    lane(s, LANE_B, i3.gates[1], i5.gates[1])

    # q
    s.mcon(LANE_A, i5.rows[2], long_x=True)
    s.via(LANE_A, i5.rows[2], long_x=True)
    got["q"] = (LANE_A, i5.rows[2])

    # n-well tap on vdd, then the vddp rail
    n_top = i5.rows[2] + HALF + 0.06
    p_top = i5.rows[3] + HALF + 0.06
    well_bottom = n_top + 0.34
    y_ntap = grid(max(well_bottom + 0.18, p_top + 0.27) + TAP_HEIGHT / 2)
    s.box("nwell", 0, well_bottom, PITCH, y_ntap + TAP_HEIGHT / 2 + 0.18)
    s.box("nwell", WELL_LEFT, p_top, WELL_RIGHT, well_bottom)
    s.box("tap", 0, y_ntap - TAP_HEIGHT / 2, tap_right, y_ntap + TAP_HEIGHT / 2)
    s.box("nsdm", 0, y_ntap - TAP_HEIGHT / 2 - 0.125, PITCH, y_ntap + TAP_HEIGHT / 2 + 0.125)
    for x in (0.345, 0.805, 1.265, 1.725, 2.185):
        s.square("licon", x, y_ntap, HALF)
        s.mcon(x, y_ntap, long_x=True)
    s.box("li", 0, y_ntap - HALF, PITCH, y_ntap + HALF)
    s.box("met1", 0, y_ntap - 0.17, PITCH, y_ntap + 0.17)
    got["vdd"] = y_ntap
    y_vddp = y_ntap + 0.17 + 0.14 + 0.17
    s.box("met1", 0, y_vddp - 0.17, PITCH, y_vddp + 0.17)
    s.via(LANE_VDDP, y_vddp, long_x=True)
    got["vddp"] = y_vddp
    got["well_top"] = y_ntap + TAP_HEIGHT / 2 + 0.18
    got["well_bottom"] = well_bottom
    got["i1_row"] = i1.rows[0]

    # supply lanes
    lane(s, LANE_VSS, y_tap, max(vss_vias))
    got["vss_top"] = max(vss_vias)
    s.via(LANE_VSS, y_tap, met1=False, long_x=True)
    lane(s, LANE_VDDP, min(vddp_vias), y_vddp)
    for y_via in vss_vias:
        s.via(LANE_VSS, y_via, met1=False, long_x=True)
    for y_via in vddp_vias:
        s.via(LANE_VDDP, y_via, met1=False, long_x=True)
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


def draw_isolation(s, flop, first=False, last=False):
    """The NOR and its dout inverter above a flop. Returns the pin heights and the top edge. The first
    and last stages of the strip end their top tap short of the strip's ends."""
    got = {}
    y_p = flop["vdd"] + TAP_HEIGHT / 2 + 0.27
    inverter_p, nor_p = 0.84, 2.0
    s.box("diff", 0.135, y_p, 0.855, y_p + inverter_p)
    s.box("diff", 1.125, y_p, 2.375, y_p + nor_p)
    # psdm steps down over the short inverter, 0.11 clear of the dout gate contact above it (licon.9)
    s.box("psdm", 0, y_p - 0.125, 0.98, y_p + inverter_p + 0.125)
    s.box("psdm", 0.98, y_p - 0.125, PITCH, y_p + nor_p + 0.125)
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
        s.diff_contact(x, y_n)

    for x in (X_DOUT, X_SLEEP, X_DOUTB):
        s.box("poly", x - 0.075, y_p - ENDCAP, x + 0.075, y_n_top + ENDCAP)
    for x, y in ((0.62, y_dout), (X_SLEEP, y_sleep), (X_DOUTB, y_doutb)):
        s.poly_contact(x, y)
    s.box("poly", X_DOUT, y_dout - HALF - 0.08, 0.62, y_dout + HALF + 0.08)
    s.box("npc", X_SLEEP - HALF - 0.1, y_sleep - HALF - 0.1, X_DOUTB + HALF + 0.1, y_doutb + HALF + 0.1)

    # dout up to the top edge
    s.mcon(0.62, y_dout, long_x=True)
    s.via(LANE_C, y_dout, long_x=True)
    met1_row(s, 0.62, LANE_C, y_dout)
    got["dout"] = (LANE_C, y_dout)

    # sleep line
    s.mcon(X_SLEEP, y_sleep, long_x=True)
    s.box("met1", 0, y_sleep - 0.115, PITCH, y_sleep + 0.115)
    got["sleep"] = y_sleep

    # doutb: both drains up the left, over to the NOR's second gate
    s.box("li", X_DOUTB_NODE - HALF, y_p + 0.25, X_DOUTB_NODE + HALF, y_n)
    s.mcon(X_DOUTB_NODE, y_doutb, long_x=True)
    s.mcon(X_DOUTB, y_doutb, long_x=True)
    met1_row(s, X_DOUTB_NODE, X_DOUTB, y_doutb)

    # supplies: inverter source to the vddp rail, NOR source into the n-well tap, NMOS sources up
    # into the top substrate tap
    s.mcon(X_INNER, y_p + 0.25, long_x=True)
    s.box("met1", X_INNER - 0.145, flop["vddp"], X_INNER + 0.145, y_p + 0.25 + 0.115)
    s.box("li", X_NOR_LEFT - HALF, flop["vdd"], X_NOR_LEFT + HALF, y_p + 0.25)
    y_tap = y_n_top + 0.27 + TAP_HEIGHT / 2
    for x in (X_INNER, X_NOR_MID):
        s.box("li", x - HALF, y_n, x + HALF, y_tap)
    s.box("nsdm", 0, y_n_top - nor_n - 0.125, PITCH, y_n_top + 0.125)
    s.box("tap", TAP_END * first, y_tap - TAP_HEIGHT / 2, PITCH - TAP_END * last, y_tap + TAP_HEIGHT / 2)
    s.box("psdm", 0, y_tap - TAP_HEIGHT / 2 - 0.125, PITCH, y_tap + TAP_HEIGHT / 2 + 0.125)
    for x in (0.345, 0.805, 1.265, 1.725, 2.185):
        s.square("licon", x, y_tap, HALF)
        s.mcon(x, y_tap, long_x=True)
    s.box("li", 0, y_tap - HALF, PITCH, y_tap + HALF)
    s.box("met1", 0, y_tap - 0.17, PITCH, y_tap + 0.17)
    got["vss"] = y_tap

    # vss lane of the flop on up to this tap, so both rails are one net in metal
    lane(s, LANE_VSS, flop["vss_top"], y_tap)
    s.via(LANE_VSS, y_tap, long_x=True)

    # q: the three drains, then down to the bottom edge in met3
    y_q = y_p + 1.0
    s.mcon(X_NOR_LEFT, y_n, long_x=True)
    s.mcon(X_OUTER, y_n, long_x=True)
    met1_row(s, X_NOR_LEFT, X_OUTER, y_n)
    s.via(X_OUTER, y_n, long_x=True)
    s.mcon(X_OUTER, y_q, long_x=True)
    s.via(X_OUTER, y_q, long_x=True)
    lane(s, X_OUTER, y_q, y_n)
    s.via2(X_OUTER, y_q)
    got["q_top"] = y_q
    got["top"] = y_tap + TAP_HEIGHT / 2 + 0.2
    got["well_top"] = y_p + nor_p + 0.18
    return got


# Local clock stage
#
# Three pitches at the strip's left end, drawn on its side like the flop with 2 um fingers: ckb
# from clkf, then ck from ckb. ck and ckb leave through two met2 lanes in a channel on the right,
# where the flops' clock lines end.

CLOCK_WIDTH = 3 * PITCH
CLOCK_NDIFF, CLOCK_GATE, CLOCK_PDIFF = 0.135, 2.41, 2.73
CLOCK_WELL_LEFT, CLOCK_WELL_RIGHT = 2.5, 4.91
CLOCK_VSS, CLOCK_VDDP, CLOCK_CKB, CLOCK_CK = 0.2, 4.5, 5.5, 6.1


def clock_island(s, y, n_widths, p_widths):
    """Like Island, with wide fingers and a row of contacts across each diffusion."""
    rows = [y + 2 * STEP * k for k in range(len(p_widths) + 1)]
    gates = [y + STEP + 2 * STEP * k for k in range(len(p_widths))]
    for k, (wn, wp) in enumerate(zip(n_widths, p_widths)):
        low, high = rows[k] - HALF - 0.06, rows[k + 1] + HALF + 0.06
        left = CLOCK_GATE - 0.075
        if wn:
            s.box("diff", CLOCK_NDIFF, low, CLOCK_NDIFF + wn, high)
            left = CLOCK_NDIFF - ENDCAP
        s.box("diff", CLOCK_PDIFF, low, CLOCK_PDIFF + wp, high)
        s.box("poly", left, gates[k] - 0.075, CLOCK_PDIFF + wp + ENDCAP, gates[k] + 0.075)
        s.poly_contact(CLOCK_GATE, gates[k], wide_x=True)
        s.mcon(CLOCK_GATE, gates[k], long_x=True)
    s.box("poly", CLOCK_GATE - 0.075, gates[0], CLOCK_GATE + 0.075, gates[-1])
    s.box("met1", CLOCK_GATE - 0.145, gates[0] - 0.115, CLOCK_GATE + 0.145, gates[-1] + 0.115)

    n_width = max(w for w in n_widths if w)
    n_rows = len([w for w in n_widths if w]) + 1
    n_xs = [0.285 + 0.34 * k for k in range(int((n_width - 0.3) / 0.34) + 1)]
    p_xs = [CLOCK_PDIFF + 0.15 + 0.34 * k for k in range(int((max(p_widths) - 0.3) / 0.34) + 1)]
    for k, y_row in enumerate(rows):
        groups = [p_xs] + ([n_xs] if k < n_rows else [])
        if k < n_rows and k % 2 == 0:
            groups = [n_xs + p_xs]
        for xs in groups:
            for x in xs:
                s.square("licon", x, y_row, HALF)
            s.box("li", min(xs) - HALF - 0.08, y_row - HALF, max(xs) + HALF + 0.08, y_row + HALF)
    return rows, gates, n_xs, p_xs


def draw_clock(s, flop):
    """The clock stage left of the first flop (local x from 0 to CLOCK_WIDTH). Returns the clkf pin."""
    y = flop["i1_row"]
    ckb_rows, ckb_gates, n_xs, p_xs = clock_island(s, y, [1.5, 1.5, None], [2.0, 2.0, 2.0])
    # ck's first row sits on the flops' first ck line
    y_ck = flop["ck"][0]
    ck_rows, ck_gates, _, _ = clock_island(s, y_ck, [2.0, 2.0, None, None], [2.0] * 4)
    s.box("nsdm", CLOCK_NDIFF - 0.125, y - HALF - 0.06 - 0.125, CLOCK_NDIFF + 2.0 + 0.125, ck_rows[2] + 0.27)
    s.box("psdm", CLOCK_PDIFF - 0.125, flop["vss"], CLOCK_PDIFF + 2.0 + 0.125, ck_rows[-1] + 0.27)
    s.box("nwell", CLOCK_WELL_LEFT, y - 0.325, CLOCK_WELL_RIGHT, flop["vdd"])

    # sources
    for rows in (ckb_rows, ck_rows):
        y_row = rows[1]
        for x in n_xs[0:3:2]:
            s.mcon(x, y_row, long_x=True)
        s.via(CLOCK_VSS, y_row, long_x=True)
        met1_row(s, CLOCK_VSS, n_xs[2], y_row)
        for y_row in (rows[1], rows[3]):
            for x in p_xs[-3::2]:
                s.mcon(x, y_row, long_x=True)
            s.via(CLOCK_VDDP, y_row, long_x=True)
            met1_row(s, p_xs[-3], p_xs[-1], y_row)
    s.via(CLOCK_VSS, flop["vss"], long_x=True)
    lane(s, CLOCK_VSS, flop["vss"], ck_rows[1])
    s.via(CLOCK_VDDP, flop["vddp"], long_x=True)
    lane(s, CLOCK_VDDP, ckb_rows[1], flop["vddp"])

    # drains to the ckb and ck lanes, and the clock lines from those lanes to the first flop
    for rows, indices, x_lane in ((ckb_rows, (0, 2), CLOCK_CKB), (ck_rows, (0, 2, 4), CLOCK_CK)):
        for k in indices:
            s.mcon(p_xs[-1], rows[k], long_x=True)
            s.via(x_lane, rows[k], long_x=True)
            met1_row(s, p_xs[-1], x_lane, rows[k])
    s.via(CLOCK_CKB, ck_gates[0], long_x=True)
    met1_row(s, CLOCK_GATE, CLOCK_CKB, ck_gates[0])
    for name, x_lane in (("ckb", CLOCK_CKB), ("ck", CLOCK_CK)):
        for y_line in flop[name]:
            s.via(x_lane, y_line, long_x=True)
            s.box("met1", x_lane - 0.16, y_line - 0.115, CLOCK_WIDTH, y_line + 0.115)
    lane(s, CLOCK_CKB, ckb_rows[0], max(flop["ckb"]))
    lane(s, CLOCK_CK, ck_rows[0], max(flop["ck"] + [ck_rows[4]]))
    s.box("met1", CLOCK_CK - 0.16, ck_rows[0], CLOCK_CK + 0.16, max(flop["ck"] + [ck_rows[4]]))

    # clkf up to the top edge
    s.via(CLOCK_GATE, ckb_gates[0], long_x=True)
    return CLOCK_GATE, ckb_gates[0]


def band(s, x1, x2, flop, n_tap_from):
    """Substrate tap, n-well tap and rails of the flop row across a stretch with no flop. Each tap
    starts TAP_END inside its implant, since the stretch is the strip's left end."""
    for y_tap, kind in ((flop["vss"], "p"), (flop["vdd"], "n")):
        start = x1 if kind == "p" else n_tap_from
        s.box("tap", start + TAP_END, y_tap - TAP_HEIGHT / 2, x2, y_tap + TAP_HEIGHT / 2)
        implant = "psdm" if kind == "p" else "nsdm"
        s.box(implant, start, y_tap - TAP_HEIGHT / 2 - 0.125, x2, y_tap + TAP_HEIGHT / 2 + 0.125)
        xs = [start + 0.3 + 0.46 * k for k in range(int((x2 - start - 0.4) / 0.46) + 1)]
        for x in xs:
            s.square("licon", x, y_tap, HALF)
            s.mcon(x, y_tap, long_x=True)
        s.box("li", start, y_tap - HALF, x2, y_tap + HALF)
        s.box("met1", x1, y_tap - 0.17, x2, y_tap + 0.17)
    s.box("met1", x1, flop["vddp"] - 0.17, x2, flop["vddp"] + 0.17)
    s.box("nwell", n_tap_from - 0.18, flop["well_bottom"], x2, flop["well_top"])


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("agoram_io")
    s = Sketch(layout, top)
    controls = ["a0", "a1", "a2", "a3", "ce", "we"]
    outputs = {"a0": "aq0", "a1": "aq1", "a2": "aq2", "a3": "aq3", "ce": "ceq", "we": "weq"}
    x_controls = -len(controls) * PITCH
    x_clock = x_controls - CLOCK_WIDTH

    # control flops at the left end, then the sixteen bits
    flops = []
    for k, name in enumerate(controls):
        flops.append((name, outputs[name], draw_flop(Shifted(s, x_controls + k * PITCH, 0), 0.0), x_controls + k * PITCH))
    bits = []
    for i in range(16):
        shifted = Shifted(s, i * PITCH, 0)
        flop = draw_flop(shifted, 0.0, last=i == 15)
        bits.append((flop, draw_isolation(shifted, flop, first=i == 0, last=i == 15)))
    flop = flops[0][2]
    height = bits[0][1]["top"]

    # clock stage and the stretch of rails over it
    band(s, x_clock, x_controls, flop, x_clock + CLOCK_WELL_LEFT + 0.18)
    x_clkf, y_clkf = draw_clock(Shifted(s, x_clock, 0), flop)
    pin_lane(s, x_clock + x_clkf, y_clkf, height)
    s.label("met2", "clkf", x_clock + x_clkf, height - 0.1)

    # The n-well runs 0.2 um past the last bit to enclose its n-well tap, and past the first bit's
    # isolation PMOS, which sits 0.135 um from its edge.
    right = 16 * PITCH
    s.box("nwell", right, flop["well_bottom"], right + 0.2, bits[0][1]["well_top"])
    s.box("nwell", -0.2, flop["vdd"], 0, bits[0][1]["well_top"])

    # pins
    for name, output, got, x in flops:
        pin_lane(s, x + LANE_A, got["q"][1], height)
        s.label("met2", name, x + got["d"][0], 0.1)
        s.label("met2", output, x + LANE_A, height - 0.1)
    for i, (got, iso) in enumerate(bits):
        x = i * PITCH
        pin_lane(s, x + LANE_A, got["q"][1], height)
        pin_lane(s, x + LANE_C, iso["dout"][1], height)
        s.box("met3", x + X_OUTER - 0.2, 0.2, x + X_OUTER + 0.2, iso["q_top"])
        s.via2(x + X_OUTER, 0.4)
        s.box("met2", x + X_OUTER - 0.13, 0, x + X_OUTER + 0.13, 0.4)
        s.label("met2", "d%d" % i, x + got["d"][0], 0.1)
        s.label("met2", "q%d" % i, x + X_OUTER, 0.1)
        s.label("met2", "dq%d" % i, x + LANE_A, height - 0.1)
        s.label("met2", "dout%d" % i, x + LANE_C, height - 0.1)
    s.label("met1", "sleep", PITCH / 2, bits[0][1]["sleep"])
    s.label("met1", "vss", PITCH / 2, flop["vss"])
    s.label("met1", "vdd", PITCH / 2, flop["vdd"])
    s.label("met1", "vddp", PITCH / 2, flop["vddp"])
    return layout, top


if __name__ == "__main__":
    write_gds(build, __doc__)

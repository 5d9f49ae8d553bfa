#!/usr/bin/env python3
"""Draws the AGORAM row decoder (cells/agoram_row_decoder.sp) as a strip left of the columns, in their y."""

import klayout.db as db

import agoram_column as column
from drawing import ENDCAP, HALF, LABELS, TAP_HEIGHT, Frame, Sketch, finger, grid, strip, write_gds

# Floorplan
#
# Every gate is drawn with horizontal poly: its PMOS strip sits in one n-well running the height of
# the leaf and its NMOS strip to the right of it, at the same height, so one poly line crosses both.
# Inputs arrive in met2 lanes on the left and reach the gates along met1 stubs. vdd, vddp and vss
# are met3 lanes over the devices. The address inverters and the predecoders are stacked below the
# array, and above it each wordline driver sits in its row, mirrored in pairs as the cells are.

LANE_PITCH = 0.4
# met2 lanes of the inputs and predecodes, counted from the left edge; nets that share a lane
# occupy it at different heights
LANE = {"a2": 0, "pb3": 0, "a0b": 1, "a3": 1, "pa2": 1, "a0": 2, "pa3": 2, "a1": 3, "wlp": 4, "a2b": 5, "pb2": 5,
        "a3b": 6, "pb1": 6, "pb0": 7, "a1b": 8, "pa1": 8, "pa0": 9}
LANES = max(LANE.values()) + 1
STAGE_SPACE = 0.27      # diffusion to diffusion or tap
SUPPLY_LANE = 0.6


def via(s, x, y):
    """via with pads long in x, so pads on neighbouring rows 0.43 apart keep their space."""
    s.square("via", x, y, 0.075)
    s.box("met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    s.box("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def supply(s, x, y):
    """li to met3: mcon, via and via2 stacked."""
    s.mcon(x, y)
    via(s, x, y)
    s.via2(x, y)


class Geometry:
    """x positions of every column of the strip, from the number of met2 lanes on the left."""

    def __init__(self, lanes):
        self.x0 = self.lane(lanes - 1) + 0.5             # poly contacts of the inputs
        self.x1 = self.x0 + 0.6
        self.pr = self.x1 + 0.35 + 1.0                   # right edge of every PMOS strip
        self.x_vdd = self.x0 + 0.1
        self.x_vddp = self.pr - 0.84
        self.x_gap = self.pr + 0.34                      # contacts between PMOS and NMOS
        self.nwell = (self.pr - 4.0 - 0.18, self.pr + 0.18)
        # psdm over the 1 um PMOS strips, 0.14 clear of the gate contacts at x1 and 0.13 of those at
        # x_gap (licon.9); wider strips add their own (wide_pmos)
        self.psdm = (self.pr - 1.0 - 0.125, self.pr + 0.125)
        self.n0 = self.pr + 0.68                         # left edge of every NMOS strip
        self.x_vss = self.n0 + 0.4
        self.clamp = self.n0 + 2.47
        self.x_clamp_gate = self.clamp + 0.42 + 0.275
        self.x_sleep = self.x_clamp_gate + 0.4
        self.x_dwl = self.x_sleep + 0.4
        self.width = self.x_dwl + 0.4
        self.n_right = self.clamp + 0.42 + 0.225         # end of the NMOS implant
        self.x_predecode_gate = self.n0 + 1.115
        self.load_spine = self.n0 + 1.6
        self.load_comb = self.n0 + 2.8

    @staticmethod
    def lane(k):
        return 0.16 + LANE_PITCH * k


class Wires:
    """Connections to the met2 lanes, collected while drawing; each lane runs over its stubs."""

    def __init__(self):
        self.stubs = []
        self.pins = set()

    def stub(self, net, y, x):
        self.stubs.append((net, y, x))

    def spans(self):
        spans = {}
        for net, y, _ in self.stubs:
            low, high = spans.get(net, (y, y))
            spans[net] = (min(low, y), max(high, y))
        for net in self.pins:
            spans[net] = (0.0, spans[net][1])
        return spans


def tap(s, x1, x2, y, lane_x):
    """A horizontal tap from x1 to x2, its contacts in li, tied up to the met3 lane at lane_x."""
    s.box("tap", x1, y - TAP_HEIGHT / 2, x2, y + TAP_HEIGHT / 2)
    count = int((x2 - x1 - 0.4) / 0.34)
    xs = [grid(x1 + 0.2 + k * (x2 - x1 - 0.4) / count) for k in range(count + 1)]
    for x in xs:
        s.square("licon", x, y, HALF)
    s.box("li", xs[0] - HALF - 0.08, y - HALF, xs[-1] + HALF + 0.08, y + HALF)
    supply(s, lane_x, y)


def li_to(s, x_from, x_to, y):
    s.box("li", min(x_from, x_to) - HALF, y - HALF, max(x_from, x_to) + HALF, y + HALF)


# Wordline driver
#
# From the wordline edge up: the driver (PMOS 4 um, NMOS 2 um) and the clamp on one band with the
# wordline on the lower contact row, then the NAND3 with wlb on its lowest contact row, next to the
# driver's gate contact in the gap. The pair's n-well tap lies on the top edge.

def draw_wordline(f, g, wires, pa, pb, out_x):
    """One wordline driver in frame f; pa and pb None tie both to vddp (the dummy). Returns the output's y."""
    drive_rows, drive_gates, drive_top = strip(f, g.pr - 2.0, 0.135, 4.0, [0.15])
    wide_pmos(f, g, 4.0, 0, drive_top)
    strip(f, g.n0 + 1.0, 0.135, 2.0, [0.15])
    strip(f, g.clamp + 0.21, 0.135, 0.42, [0.15])
    y_out, y_gate, y_supply = drive_rows[0], drive_gates[0], drive_rows[1]
    finger(f, y_gate, 0.15, g.pr - 4.0 - ENDCAP, g.n0 + 2.0 + ENDCAP)
    f.poly_contact(g.x_gap, y_gate)
    finger(f, y_gate, 0.15, g.clamp - ENDCAP, g.x_clamp_gate)
    f.poly_contact(g.x_clamp_gate, y_gate)

    # NAND3: wlp nearest wlb, then pb, then pa by vss
    rows, gates, _ = strip(f, g.pr - 0.5, 1.125, 1.0, [0.15] * 3)
    strip(f, g.n0 + 0.75, 1.125, 1.5, [0.15] * 3)
    for gate, x in zip(gates, (g.x1, g.x0, g.x1)):
        finger(f, gate, 0.15, x, g.n0 + 1.5 + ENDCAP)
        f.poly_contact(x, gate, wide_x=True)
    f.box("npc", g.x0 - HALF - 0.1, gates[0] - HALF - 0.1, g.x1 + HALF + 0.1, gates[2] + HALF + 0.1)
    f.mcon(g.x1, gates[0])
    wires.stub("wlp", f.y(gates[0]), g.x1)
    if pa is None:
        f.box("li", g.x1 - HALF - 0.08, gates[2] - HALF, g.x1 + HALF + 0.08, rows[3] + HALF)
        f.box("li", g.x0 - HALF, gates[1], g.x0 + HALF, rows[3] + HALF)
        li_to(f, g.x0, g.pr - 0.84, rows[3])
    else:
        for gate, x, net in ((gates[1], g.x0, pb), (gates[2], g.x1, pa)):
            f.mcon(x, gate)
            wires.stub(net, f.y(gate), x)

    # wlb: PMOS rows 0 and 2 in met1, across to the NMOS and down to the driver gate in li
    x_strap = g.pr - 0.16
    for row in (rows[0], rows[2]):
        f.mcon(x_strap, row)
    f.box("met1", x_strap - 0.115, rows[0] - 0.145, x_strap + 0.115, rows[2] + 0.145)
    li_to(f, g.pr - 0.2, g.n0 + 0.3, rows[0])
    f.box("li", g.x_gap - HALF, y_gate, g.x_gap + HALF, rows[0])

    # supplies
    for row in (y_supply, rows[1], rows[3]):
        supply(f, g.x_vddp, row)
    for row in (y_supply, rows[3]):
        supply(f, g.x_vss, row)
    li_to(f, g.n0 + 1.9, g.clamp + 0.21, y_supply)

    # wordline out along the lower contact row
    for x in (g.pr - 0.3, g.n0 + 1.0, g.clamp + 0.21):
        f.mcon(x, y_out)
    f.box("met1", g.pr - 0.415, y_out - 0.145, out_x, y_out + 0.145)

    # sleep up to clear the wordline, then across to its lane
    y_sleep = 1.0
    f.box("li", g.x_clamp_gate - HALF, y_gate, g.x_clamp_gate + HALF, y_sleep + HALF)
    f.mcon(g.x_clamp_gate, y_sleep)
    f.box("met1", g.x_clamp_gate - 0.115, y_sleep - 0.145, g.x_sleep, y_sleep + 0.13)
    via(f, g.x_sleep, y_sleep)
    return y_out


def wide_pmos(f, g, width, bottom, top):
    """psdm over a PMOS strip wider than the band's (1.0 um), from bottom up to 0.125 past its top."""
    f.box("psdm", g.pr - width - 0.125, bottom, g.psdm[0], top + 0.125)


# Address inverters and predecoders

def draw_inverter(f, g, wires, net_in, net_out):
    """Address inverter, 0.84/0.42. Its output leaves 0.3 above the top row, clear of the input stub."""
    rows, gates, top = strip(f, g.pr - 0.42, 0, 0.84, [0.15])
    strip(f, g.n0 + 0.21, 0, 0.42, [0.15])
    finger(f, gates[0], 0.15, g.x1, g.n0 + 0.42 + ENDCAP)
    f.poly_contact(g.x1, gates[0], wide_x=True)
    f.mcon(g.x1, gates[0])
    wires.stub(net_in, f.y(gates[0]), g.x1)
    li_to(f, g.x_vddp, g.pr - 0.6, rows[0])
    supply(f, g.x_vddp, rows[0])
    li_to(f, g.n0 + 0.21, g.x_vss, rows[0])
    supply(f, g.x_vss, rows[0])
    li_to(f, g.pr - 0.2, g.n0 + 0.2, rows[1])
    y_out = rows[1] + 0.3
    f.box("li", g.x_gap - HALF, rows[1], g.x_gap + HALF, y_out + HALF)
    f.mcon(g.x_gap, y_out)
    wires.stub(net_out, f.y(y_out), g.x_gap)


def draw_predecoder(f, g, wires, net_a0, net_a1, net_out):
    """NAND2 (0.84 each) and its inverter (1.5/0.65) above it; the inverter's gate contact is right
    of its NMOS, where the NAND's output climbs in li."""
    # NAND2: PMOS vddp | a0 | pxb | a1 | vddp, NMOS vss | a0 | x | a1 | pxb
    rows, gates, top = strip(f, g.pr - 0.42, 0, 0.84, [0.15, 0.15])
    strip(f, g.n0 + 0.42, 0, 0.84, [0.15, 0.15])
    for gate, x, net in zip(gates, (g.x1, g.x0), (net_a0, net_a1)):
        finger(f, gate, 0.15, x, g.n0 + 0.84 + ENDCAP)
        f.poly_contact(x, gate, wide_x=True)
        f.mcon(x, gate)
        wires.stub(net, f.y(gate), x)
    f.box("npc", g.x0 - HALF - 0.1, gates[0] - HALF - 0.1, g.x1 + HALF + 0.1, gates[1] + HALF + 0.1)
    for row in (rows[0], rows[2]):
        li_to(f, g.x_vddp, g.pr - 0.6, row)
        supply(f, g.x_vddp, row)
    supply(f, g.x_vss, rows[0])

    # pxb: PMOS middle row, down the gap to the NMOS top row, then up the right side
    li_to(f, g.pr - 0.2, g.x_gap, rows[1])
    f.box("li", g.x_gap - HALF, rows[1], g.x_gap + HALF, rows[2])
    li_to(f, g.x_gap, g.n0 + 0.2, rows[2])
    li_to(f, g.n0 + 0.6, g.x_predecode_gate, rows[2])

    # inverter
    base = top + STAGE_SPACE
    inverter_rows, inverter_gates, inverter_top = strip(f, g.pr - 0.75, base, 1.5, [0.15])
    wide_pmos(f, g, 1.5, base - 0.125, inverter_top)
    strip(f, g.n0 + 0.325, base, 0.65, [0.15])
    gate = inverter_gates[0]
    finger(f, gate, 0.15, g.pr - 1.5 - ENDCAP, g.x_predecode_gate)
    f.poly_contact(g.x_predecode_gate, gate, wide_x=True)
    f.box("li", g.x_predecode_gate - HALF, rows[2], g.x_predecode_gate + HALF, gate)
    supply(f, g.x_vddp, inverter_rows[0])
    supply(f, g.x_vss, inverter_rows[0])
    y_out = inverter_rows[1]
    li_to(f, g.pr - 0.2, g.n0 + 0.2, y_out)
    f.mcon(g.pr - 1.26, y_out)
    wires.stub(net_out, f.y(y_out), g.pr - 1.26)
    return inverter_top


def draw_load(f, g, count=32):
    """The dummy wordline's load, one strip of access-sized fingers on vss, gates on a spine."""
    width = column.ACCESS[1]
    x = g.load_spine + 0.075 + ENDCAP + width / 2
    y_contact = 0
    bottom = y_contact + HALF + 0.19
    rows, gates, top = strip(f, x, bottom, width, [column.ACCESS[2]] * count)
    for gate in gates:
        finger(f, gate, column.ACCESS[2], g.load_spine - 0.075, x + width / 2 + ENDCAP)
    f.box("poly", g.load_spine - 0.075, y_contact, g.load_spine + 0.075, gates[-1])
    f.poly_contact(g.load_spine, y_contact)
    f.mcon(g.load_spine, y_contact)
    f.box("met1", g.load_spine - 0.115, y_contact - 0.13, g.x_dwl, y_contact + 0.13)
    via(f, g.x_dwl, y_contact)

    # sources and drains to a comb on the right, up to a second vss lane
    for row in rows:
        li_to(f, x, g.load_comb, row)
    f.box("li", g.load_comb - HALF, rows[0], g.load_comb + HALF, rows[-1])
    ties = [rows[k] for k in (8, 16, 24)]
    for row in ties:
        supply(f, g.load_comb, row)
    f.box("met3", g.load_comb - 0.3, ties[0] - 0.3, g.load_comb + 0.3, ties[-1] + 0.3)
    f.box("met3", g.x_vss, ties[1] - 0.3, g.load_comb, ties[1] + 0.3)
    return f.y(top)


def bands(s, layer, x1, x2, y1, y2, holes):
    """layer over x1..x2 from y1 to y2, except in the holes."""
    y = y1
    for low, high in sorted(holes):
        if low > y:
            s.box(layer, x1, y, x2, low)
        y = max(y, high)
    if y < y2:
        s.box(layer, x1, y, x2, y2)


def draw(layout, cell, lanes):
    s = Sketch(layout, cell)
    g = Geometry(lanes)
    wires = Wires()
    bitcell = column.Bitcell()
    height = bitcell.height
    column_layout, reference = column.build()
    wl0 = next(shape.text.y for shape in reference.shapes(column_layout.layer(*LABELS["met1"]))
               if shape.is_text() and shape.text.string == "wl0") / 1000
    y_array = wl0 - bitcell.y_wl - column.TAP_ROW
    y_top = reference.bbox().height() / 1000
    scratch = column_layout.create_cell("scratch")
    array_top, column_wordlines = column.draw_array(column_layout, scratch, bitcell, y_array)

    # implant holes: N+ taps in the PMOS column, P+ taps in the NMOS column
    n_taps, p_taps, lower_p_taps = [], [], []

    def tap_stage(y):
        tap(s, g.nwell[0] + 0.18, g.nwell[1] - 0.18, y, g.x_vdd)
        tap(s, g.n0 + 0.1, g.n0 + 1.3, y, g.x_vss)
        low = y - 0.33 if y > 1 else 0
        n_taps.append((low, y + 0.33))
        lower_p_taps.append((low, y + 0.33))
        return y + TAP_HEIGHT / 2 + STAGE_SPACE

    # below the array: a3:a2 first, then a1:a0
    y = tap_stage(0.45)
    pa = ["pa%d" % k for k in range(4)]
    pb = ["pb%d" % k for k in range(4)]
    for a_low, a_high, outputs in (("a2", "a3", pb), ("a0", "a1", pa)):
        for net in (a_low, a_high):
            wires.pins.add(net)
            draw_inverter(Frame(s, y), g, wires, net, net + "b")
            y += 1.35
        for k, out in enumerate(outputs):
            low = a_low if k & 1 else a_low + "b"
            high = a_high if k & 2 else a_high + "b"
            y += draw_predecoder(Frame(s, y), g, wires, low, high, out) + STAGE_SPACE
        if outputs is pb:
            y = tap_stage(y + TAP_HEIGHT / 2)
    wires.pins.add("wlp")

    # dummy wordline: its load, then its driver
    load_top = draw_load(Frame(s, lower_p_taps[-1][1] + 0.2), g)
    dummy = Frame(s, load_top + STAGE_SPACE - 0.135)
    y_out = draw_wordline(dummy, g, wires, None, None, g.x_dwl + 0.16)
    via(dummy, g.x_dwl, y_out)
    y_dwl = dummy.y(y_out)
    assert dummy.y(3.0) < y_array, "the periphery runs into the array"

    # wordline drivers, pairs mirrored as in the array
    wordlines = []
    y = y_array
    for word in range(16):
        if word % column.GROUP == 0:
            tap(s, g.n0, g.clamp + 0.42, y + column.TAP_ROW / 2, g.x_vss)
            p_taps.append((y, y + column.TAP_ROW))
            y += column.TAP_ROW
        if word % 2 == 0:
            frame = Frame(s, y)
        else:
            frame = Frame(s, y + height, down=True)
            tap(s, g.nwell[0] + 0.18, g.nwell[1] - 0.18, y, g.x_vdd)
            n_taps.append((y - 0.33, y + 0.33))
        draw_wordline(frame, g, wires, pa[word % 4], pb[word // 4], g.width - 0.3)
        wordlines.append(frame.y(bitcell.y_wl))
        frame.box("met1", g.width - 0.3, bitcell.y_wl - HALF - 0.03, g.width, bitcell.y_wl + HALF + 0.03)
        y += height
    tap(s, g.n0, g.clamp + 0.42, y + column.TAP_ROW / 2, g.x_vss)
    p_taps.append((y, y + column.TAP_ROW))
    assert abs(y + column.TAP_ROW - array_top) < 1e-6
    assert all(abs(a - b) < 1e-6 for a, b in zip(wordlines, column_wordlines))

    # wells and implants
    s.box("nwell", g.nwell[0], 0, g.nwell[1], y_top)
    bands(s, "psdm", g.psdm[0], g.psdm[1], 0, y_top, n_taps)
    for low, high in n_taps:
        s.box("nsdm", g.nwell[0], low, g.nwell[1], high)
    # The P+ implant of a tap stage keeps off the column boundary, where it would meet the N+ tap's
    # implant corner to corner.
    bands(s, "nsdm", g.nwell[1], g.n_right, 0, y_top, p_taps + lower_p_taps)
    for low, high in lower_p_taps:
        s.box("nsdm", g.nwell[1], low, g.nwell[1] + 0.4, high)
        s.box("psdm", g.nwell[1] + 0.4, low, g.n_right, high)
    for low, high in p_taps:
        s.box("psdm", g.psdm[1], low, g.n_right, high)

    # lanes
    track = LANE
    for net, y, x in wires.stubs:
        lane = g.lane(track[net])
        via(s, lane, y)
        s.box("met1", lane - 0.16, y - 0.115, x, y + 0.115)
    for net, (low, high) in wires.spans().items():
        lane = g.lane(track[net])
        s.box("met2", lane - 0.07, low - 0.13 if low > 0 else 0, lane + 0.07, high + 0.13)
    s.box("met2", g.x_sleep - 0.07, 0, g.x_sleep + 0.07, wordlines[-1] + 1.0)
    s.box("met2", g.x_dwl - 0.07, 0, g.x_dwl + 0.07, y_dwl)
    for x in (g.x_vdd, g.x_vddp, g.x_vss):
        s.box("met3", x - SUPPLY_LANE / 2, 0, x + SUPPLY_LANE / 2, y_top)

    # ports
    for word, y in enumerate(wordlines):
        s.label("met1", "wl%d" % word, g.width - 0.15, y)
    for net in sorted(wires.pins):
        s.label("met2", net, g.lane(track[net]), 0.2)
    s.label("met2", "sleep", g.x_sleep, 0.2)
    s.label("met2", "dwl", g.x_dwl, 0.2)
    s.label("met3", "vdd", g.x_vdd, y_top / 2)
    s.label("met3", "vddp", g.x_vddp, y_top / 2)
    s.label("met3", "vss", g.x_vss, y_top / 2)


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("agoram_row_decoder")
    draw(layout, cell, LANES)
    return layout, cell


if __name__ == "__main__":
    write_gds(build, __doc__)

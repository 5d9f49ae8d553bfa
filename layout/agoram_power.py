#!/usr/bin/env python3
"""Draws the AGORAM power switches and sleep buffers (cells/agoram_power.sp) as a strip at the macro's left edge."""

import klayout.db as db

from drawing import DIFF_END, ENDCAP, HALF, TAP_HEIGHT, Sketch, contacts_across, finger, strip, write_gds

# Outline, in the column's y coordinates
HEIGHT = 102.34
WIDTH = 11.0

# Supply lanes in met3 over the whole height, and the met2 buses under them
VSS_LANE = (0.3, 1.9)
VDD_LANE = (2.3, 3.9)
VSS_BUS = (0.5, 1.7)
VDD_BUS = (2.5, 3.7)
SWITCHED_BUS = (9.8, 10.8)      # vddp at the bottom, vssa at the top
SWITCHED_PLATE = (9.7, WIDTH)

# Signal tracks in met2
TRACK = 0.3
X_PDG = 4.195
X_PD = 5.0
X_SLEEP = 5.6
X_SLP = 6.2
X_PDN = 6.8
X_SLPN = 6.8            # below the pd buffer, where pdn has no track yet

# Header and footer banks, gates horizontal and the width along x
BANK_LEFT = 4.405
BANK_WIDTH = 5.0
SPINE = BANK_LEFT - ENDCAP - 0.075
ROW_PITCH = 2 * HALF + 2 * 0.055 + 0.15

# Buffers, each an inverter with its own taps, stacked up the strip
X_GATE = 8.0
STACK_VSS = 1.1
STACK_VDD = 3.1


def via_pads(s, x, y):
    """via between a 0.3 um met2 track and a met1 bar."""
    s.square("via", x, y, 0.075)
    s.box("met1", x - 0.165, y - 0.145, x + 0.165, y + 0.145)
    s.box("met2", x - TRACK / 2, y - 0.165, x + TRACK / 2, y + 0.165)


def track(s, x, y1, y2):
    s.box("met2", x - TRACK / 2, min(y1, y2) - 0.165, x + TRACK / 2, max(y1, y2) + 0.165)


def stack(s, x, y):
    """met1 up to met3, on a lane."""
    s.via(x, y)
    s.via2(x, y)


def row_vias(s, bus, y):
    """Vias from a bank's met1 row into a met2 bus."""
    x = bus[0] + 0.2
    while x + 0.075 <= bus[1] - 0.085:
        s.square("via", x, y, 0.075)
        x += 0.32


def bus_via2s(s, bus, y1, y2):
    """via2 array over a met2 bus, between the heights given."""
    y = y1 + 0.2
    while y + 0.1 <= y2 - 0.085:
        x = bus[0] + 0.2
        while x + 0.1 <= bus[1] - 0.085:
            s.square("via2", x, y, 0.1)
            x += 0.4
        y += 0.4


def tap_row(s, y, left_bus, kind):
    """Horizontal tap across the bank width, tied in met1 to a bus on the left."""
    s.box("tap", BANK_LEFT, y - TAP_HEIGHT / 2, BANK_LEFT + BANK_WIDTH, y + TAP_HEIGHT / 2)
    centre = BANK_LEFT + BANK_WIDTH / 2
    offsets = contacts_across(BANK_WIDTH)
    for dx in offsets:
        s.square("licon", centre + dx, y, HALF)
    s.box("li", centre + offsets[0] - HALF - 0.08, y - HALF, centre + offsets[-1] + HALF + 0.08, y + HALF)
    for x in mcon_positions():
        s.square("mcon", x, y, HALF)
    s.box("met1", left_bus[0], y - 0.17, BANK_LEFT + BANK_WIDTH, y + 0.17)
    row_vias(s, left_bus, y)
    implant = "nsdm" if kind == "n" else "psdm"
    s.box(implant, BANK_LEFT - 0.125, y - TAP_HEIGHT / 2 - 0.135, BANK_LEFT + BANK_WIDTH + 0.125,
          y + TAP_HEIGHT / 2 + 0.135)


def mcon_positions():
    count = int((BANK_WIDTH - 0.5) / 0.36) + 1
    start = BANK_LEFT + (BANK_WIDTH - (count - 1) * 0.36) / 2
    return [start + k * 0.36 for k in range(count)]


def bank(s, y, fingers, left_bus, right_bus, contact_on_top):
    """Fingers of one width on one strip. Even rows go to the left bus and odd rows to the right one.
    Returns the rows, the top and the gate contact."""
    centre = BANK_LEFT + BANK_WIDTH / 2
    rows, gates, top = strip(s, centre, y, BANK_WIDTH, [0.15] * fingers)
    for g in gates:
        finger(s, g, 0.15, SPINE - 0.075, BANK_LEFT + BANK_WIDTH + ENDCAP)
    for k, row in enumerate(rows):
        for x in mcon_positions():
            s.square("mcon", x, row, HALF)
        if k % 2 == 0:
            s.box("met1", left_bus[0], row - 0.145, BANK_LEFT + BANK_WIDTH, row + 0.145)
            row_vias(s, left_bus, row)
        else:
            s.box("met1", BANK_LEFT + 0.1, row - 0.145, right_bus[1], row + 0.145)
            row_vias(s, right_bus, row)

    # gate spine on the left, contacted past the end of the strip: above the header, 0.11 clear of
    # the psdm that ends 0.125 past its diffusion (licon.9)
    y_contact = top + 0.32 if contact_on_top else y - 0.55
    s.box("poly", SPINE - 0.075, min(gates[0], y_contact), SPINE + 0.075, max(gates[-1], y_contact))
    s.poly_contact(SPINE, y_contact)
    s.mcon(SPINE, y_contact)
    via_pads(s, SPINE, y_contact)
    return rows, top, y_contact


def inverter(s, y0, wn, wp):
    """Inverter with a vertical gate, P+ tap below and N+ tap above, both tied to the lanes.
    Returns the input and output heights and the top."""
    xg = X_GATE
    x_source, x_drain = xg - 0.215, xg + 0.215
    half_tap = 0.55

    # substrate tap and vss rail
    y_ptap = y0 + TAP_HEIGHT / 2
    s.box("tap", xg - half_tap, y0, xg + half_tap, y0 + TAP_HEIGHT)
    for dx in (-0.34, 0, 0.34):
        s.square("licon", xg + dx, y_ptap, HALF)
    s.box("li", xg - 0.505, y_ptap - HALF, xg + 0.505, y_ptap + HALF)
    for dx in (-0.18, 0.18):
        s.square("mcon", xg + dx, y_ptap, HALF)
    s.box("met1", STACK_VSS - 0.2, y_ptap - 0.17, xg + half_tap, y_ptap + 0.17)
    stack(s, STACK_VSS, y_ptap)

    # NMOS
    y_nb = y0 + TAP_HEIGHT + 0.27
    y_nt = y_nb + wn
    s.box("diff", xg - 0.36, y_nb, xg + 0.36, y_nt)
    n_offsets = contacts_across(wn)
    y_nmid = y_nb + wn / 2
    for x in (x_source, x_drain):
        for dy in n_offsets:
            s.square("licon", x, y_nmid + dy, HALF)
    s.box("li", x_source - HALF, y_ptap, x_source + HALF, y_nmid + n_offsets[-1] + HALF + 0.08)

    # input contact in the gap, on the source side
    y_pb = y_nt + 0.8
    y_in = y_nt + 0.4
    s.poly_contact(x_source, y_in)
    s.box("poly", x_source, y_in - HALF - 0.08, xg, y_in + HALF + 0.08)
    s.mcon(x_source, y_in)

    # PMOS
    y_pt = y_pb + wp
    s.box("diff", xg - 0.36, y_pb, xg + 0.36, y_pt)
    p_offsets = contacts_across(wp)
    y_pmid = y_pb + wp / 2
    for x in (x_source, x_drain):
        for dy in p_offsets:
            s.square("licon", x, y_pmid + dy, HALF)
    s.box("poly", xg - 0.075, y_nb - ENDCAP, xg + 0.075, y_pt + ENDCAP)

    # drain column joins both devices; the output is taken on the PMOS side
    s.box("li", x_drain - HALF, y_nmid + n_offsets[0] - HALF - 0.08, x_drain + HALF,
          y_pmid + p_offsets[-1] + HALF + 0.08)
    y_out = y_pmid
    s.mcon(x_drain, y_out)

    # well tap and vdd rail
    y_ntap = y_pt + 0.27 + TAP_HEIGHT / 2
    s.box("li", x_source - HALF, y_pmid + p_offsets[0] - HALF - 0.08, x_source + HALF, y_ntap)
    s.box("tap", xg - half_tap, y_ntap - TAP_HEIGHT / 2, xg + half_tap, y_ntap + TAP_HEIGHT / 2)
    for dx in (-0.34, 0, 0.34):
        s.square("licon", xg + dx, y_ntap, HALF)
    s.box("li", xg - 0.505, y_ntap - HALF, xg + 0.505, y_ntap + HALF)
    for dx in (-0.18, 0.18):
        s.square("mcon", xg + dx, y_ntap, HALF)
    s.box("met1", STACK_VDD - 0.2, y_ntap - 0.17, xg + half_tap, y_ntap + 0.17)
    stack(s, STACK_VDD, y_ntap)

    # wells and implants
    top = y_ntap + TAP_HEIGHT / 2 + 0.18
    split_n = y_nb - 0.135
    split_gap = y_pb - 0.125       # the input contact stays in nsdm, 0.19 clear of psdm (licon.9)
    split_p = y_pt + 0.135
    s.box("psdm", xg - 0.675, y0 - 0.125, xg + 0.675, split_n)
    s.box("nsdm", xg - 0.675, split_n, xg + 0.675, split_gap)
    s.box("psdm", xg - 0.675, split_gap, xg + 0.675, split_p)
    s.box("nsdm", xg - 0.675, split_p, xg + 0.675, y_ntap + TAP_HEIGHT / 2 + 0.125)
    s.box("nwell", xg - 0.75, y_pb - 0.18, xg + 0.75, top)
    s.box("hvtp", xg - 0.54, y_pb - 0.18, xg + 0.54, y_pt + 0.18)
    return y_in, y_out, top


def wire(s, x_track, x_pin, y):
    """met1 from a track's via to a device contact at the same height."""
    via_pads(s, x_track, y)
    s.box("met1", min(x_track, x_pin) - 0.115, y - 0.145, max(x_track, x_pin) + 0.115, y + 0.145)


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    top_cell = layout.create_cell("agoram_power")
    s = Sketch(layout, top_cell)

    # headers at the bottom: vdd rows left, vddp rows right
    y_ntap = 0.6
    header_bottom = y_ntap + TAP_HEIGHT / 2 + 0.27
    tap_row(s, y_ntap, VDD_BUS, "n")
    rows, header_top, y_pdg = bank(s, header_bottom, 16, VDD_BUS, SWITCHED_BUS, True)
    s.box("psdm", BANK_LEFT - 0.125, header_bottom - 0.135, BANK_LEFT + BANK_WIDTH + 0.125, header_top + 0.125)
    s.box("nwell", BANK_LEFT - 0.3, y_ntap - TAP_HEIGHT / 2 - 0.18, BANK_LEFT + BANK_WIDTH + 0.3, header_top + 0.18)
    s.box("hvtp", BANK_LEFT - 0.18, header_bottom - 0.18, BANK_LEFT + BANK_WIDTH + 0.18, header_top + 0.18)
    s.box("met2", VDD_BUS[0], y_ntap - 0.2, VDD_BUS[1], rows[-1] + 0.2)
    bus_via2s(s, VDD_BUS, y_ntap - 0.2, rows[-1] + 0.2)
    s.box("met2", SWITCHED_BUS[0], rows[1] - 0.2, SWITCHED_BUS[1], rows[-2] + 0.2)
    bus_via2s(s, SWITCHED_BUS, rows[1] - 0.2, rows[-2] + 0.2)
    s.box("met3", SWITCHED_PLATE[0], rows[1] - 0.3, SWITCHED_PLATE[1], rows[-2] + 0.3)
    y_vddp = (rows[1] + rows[-2]) / 2

    # footer and its tap at the top: vss rows left, vssa rows right
    y_ptap = HEIGHT - 0.44
    footer_top = y_ptap - TAP_HEIGHT / 2 - 0.27
    footer_bottom = footer_top - (2 * (DIFF_END + HALF) + 8 * ROW_PITCH)
    rows, top, y_pdn = bank(s, footer_bottom, 8, VSS_BUS, SWITCHED_BUS, False)
    assert abs(top - footer_top) < 1e-6, (top, footer_top)
    tap_row(s, y_ptap, VSS_BUS, "p")
    s.box("nsdm", BANK_LEFT - 0.125, footer_bottom - 0.125, BANK_LEFT + BANK_WIDTH + 0.125, footer_top + 0.135)

    # diode below the footer, gate on its drain
    x_diode = 8.0
    diode_bottom = footer_bottom - 2.2
    d_rows, d_gates, d_top = strip(s, x_diode, diode_bottom, 1.0, [0.15])
    x_pc = x_diode + 0.5 + 0.3
    finger(s, d_gates[0], 0.15, x_diode - 0.5 - ENDCAP, x_pc)
    s.poly_contact(x_pc, d_gates[0])
    s.box("li", x_pc - HALF, d_gates[0], x_pc + HALF, d_rows[1] + HALF)
    s.box("li", x_diode, d_rows[1] - HALF, x_pc + HALF, d_rows[1] + HALF)
    for row in d_rows:
        s.mcon(x_diode, row)
    s.box("met1", VSS_BUS[0], d_rows[0] - 0.145, x_diode + 0.3, d_rows[0] + 0.145)
    row_vias(s, VSS_BUS, d_rows[0])
    s.box("met1", x_diode - 0.3, d_rows[1] - 0.145, SWITCHED_BUS[1], d_rows[1] + 0.145)
    row_vias(s, SWITCHED_BUS, d_rows[1])
    s.box("nsdm", x_diode - 0.625, diode_bottom - 0.125, x_pc + 0.3, d_top + 0.125)

    # footer buses down to the diode, and the vssa strap
    s.box("met2", VSS_BUS[0], d_rows[0] - 0.2, VSS_BUS[1], y_ptap + 0.2)
    bus_via2s(s, VSS_BUS, d_rows[0] - 0.2, y_ptap + 0.2)
    s.box("met2", SWITCHED_BUS[0], d_rows[1] - 0.2, SWITCHED_BUS[1], rows[-2] + 0.2)
    bus_via2s(s, SWITCHED_BUS, d_rows[1] - 0.2, rows[-2] + 0.2)
    s.box("met3", SWITCHED_PLATE[0], d_rows[1] - 0.3, SWITCHED_PLATE[1], HEIGHT - 0.15)
    y_vssa = HEIGHT - 1.0

    # Both footer nets also rise straight from their rows into interleaved met2 and met3 strips over
    # the bank, so a word's read current never runs the length of a met1 row. The vss strips join a
    # met3 bar under the bank that reaches the vss lane, and the vssa strips a bar over it that
    # reaches the vssa strap.
    strips = [BANK_LEFT + 0.35 + k * 0.64 for k in range(int((BANK_WIDTH - 0.7) / 0.64) + 1)]
    vss_bar = (footer_bottom - 2.5, footer_bottom - 0.4)
    vssa_bar = (footer_top + 0.405, HEIGHT)
    for k, x in enumerate(strips):
        own_rows = rows[0::2] if k % 2 == 0 else rows[1::2]
        for row in own_rows:
            s.square("via", x, row, 0.075)
        s.box("met2", x - 0.15, rows[0] - 0.16, x + 0.15, rows[-1] + 0.16)
        y = rows[0] + 0.2
        while y <= rows[-1] - 0.2:
            s.square("via2", x, y, 0.1)
            y += 0.4
        if k % 2 == 0:
            s.box("met3", x - 0.17, vss_bar[0], x + 0.17, rows[-1] + 0.2)
        else:
            s.box("met3", x - 0.17, rows[0] - 0.2, x + 0.17, vssa_bar[1])
    s.box("met3", VSS_LANE[0], vss_bar[0], strips[-1] + 0.17, vss_bar[1])
    s.box("met3", strips[1] - 0.17, vssa_bar[0], WIDTH, vssa_bar[1])

    # buffers: sleep then pd, each two inverters
    y = 40.0
    y_sleep, y_slpn_out, y = inverter(s, y, 0.5, 1.0)
    y_slpn_in, y_slp, y = inverter(s, y + 0.6, 1.5, 3.0)
    y_pd, y_pdn_out, y = inverter(s, y + 0.6, 1.0, 2.0)
    y_pdn_in, y_pdg_out, y = inverter(s, y + 0.6, 1.0, 2.0)

    x_source, x_drain = X_GATE - 0.215, X_GATE + 0.215
    wire(s, X_SLEEP, x_source, y_sleep)
    track(s, X_SLEEP, 0.165, y_sleep)
    wire(s, X_SLPN, x_drain, y_slpn_out)
    wire(s, X_SLPN, x_source, y_slpn_in)
    track(s, X_SLPN, y_slpn_out, y_slpn_in)
    wire(s, X_SLP, x_drain, y_slp)
    track(s, X_SLP, 0.165, y_slp)
    s.box("met2", X_SLP, y_slp - 0.165, WIDTH, y_slp + 0.165)
    wire(s, X_PD, x_source, y_pd)
    track(s, X_PD, 0.165, y_pd)
    wire(s, X_PDN, x_drain, y_pdn_out)
    wire(s, X_PDN, x_source, y_pdn_in)
    track(s, X_PDN, y_pdn_out, y_pdn)
    s.box("met2", SPINE - TRACK / 2, y_pdn - 0.165, X_PDN + TRACK / 2, y_pdn + 0.165)
    wire(s, X_PDG, x_drain, y_pdg_out)
    track(s, X_PDG, y_pdg, y_pdg_out)

    # supply lanes; vdd stops under the vss bar, having nothing to feed at the top
    s.box("met3", VSS_LANE[0], 0, VSS_LANE[1], HEIGHT)
    s.box("met3", VDD_LANE[0], 0, VDD_LANE[1], d_rows[0] - 0.8)

    # ports
    s.label("met2", "pd", X_PD, 0.3)
    s.label("met2", "sleep", X_SLEEP, 0.3)
    s.label("met2", "slp", X_SLP, 0.3)
    s.label("met2", "slp", WIDTH - 0.3, y_slp)
    s.label("met3", "vddp", (SWITCHED_PLATE[0] + WIDTH) / 2, y_vddp)
    s.label("met3", "vssa", (SWITCHED_PLATE[0] + WIDTH) / 2, y_vssa)
    s.label("met3", "vdd", sum(VDD_LANE) / 2, HEIGHT / 2)
    s.label("met3", "vss", sum(VSS_LANE) / 2, HEIGHT / 2)
    return layout, top_cell


if __name__ == "__main__":
    write_gds(build, __doc__)

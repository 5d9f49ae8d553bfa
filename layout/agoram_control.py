#!/usr/bin/env python3
"""Draws the AGORAM clock buffer, access pulses and sense timing (cells/agoram_control.sp) under the decoder strip."""

import argparse
import itertools
import math
from pathlib import Path

import klayout.db as db

from drawing import HALF, TAP_HEIGHT, Sketch, contacts_across

NETLIST = Path(__file__).resolve().parent.parent / "cells" / "agoram_control.sp"

# Layout
#
# The devices stand in three rows. In each row every PMOS sits above the NMOS that shares its
# gate, so one vertical poly serves both, and the gap between them is a channel of met1 tracks:
# each gate is contacted on its track, and each device's output terminal drops in li onto its net's
# track. Supply and stack-internal terminals leave the other way, to the rails and to short met1
# tracks beside them. Nets that span rows or reach a pin climb in met2 on a grid of verticals.

ROWS = [
    [("mckip", "mckin"), ("mcfp", "mcfn"), ("mckp", "mckn"), ("mcebp", "mcebn"), ("mwebp", "mwebn"),
     ("menp1", "menn1"), ("menp2", "menn2"), ("mpnp2", "mpnn2"), ("mpnp1", "mpnn1"), ("mprp", "mprn"),
     ("md1p", "md1n"), ("md2p", "md2n"), ("md3p", "md3n"), ("md4p", "md4n"), ("md5p", "md5n"),
     ("md6p", "md6n"), ("md7p", "md7n"), ("md8p", "md8n"), ("md9p", "md9n")],
    [("md10p", "md10n"), ("md11p", "md11n"), ("md12p", "md12n"), ("mdrp", "mdrn"), ("mdnp1", "mdnn1"),
     ("mdnp2", "mdnn2"), ("mdbp2", "mdbn2"), ("mdbp1", "mdbn1"), ("msetp", "msetn"), ("msep4", "msen4"),
     ("msep3", "msen3"), ("msep1", "msen1"), ("msep2", "msen2"), ("mw4p", "mw4n"), ("mw3p", "mw3n"),
     ("mw2p", "mw2n"), ("mw1p", "mw1n")],
    [("ms4p", "ms4n"), ("ms3p", "ms3n"), ("ms2p", "ms2n"), ("ms1p", "ms1n"),
     ("mwlp2", "mwln1"), ("mwlp1", "mwln2"), ("mwlp3", "mwln3"), ("mwlpp", "mwlpn"),
     ("mwpnp2", "mwpnn2"), ("mwpnp1", "mwpnn1"), ("mwpp", "mwpn"),
     ("msanp4", "msann4"), ("msanp3", "msann3"), ("msanp1", "msann2"), ("msanp2", "msann1"), ("msaep", "msaen")],
]

# Widest finger in each row type; wider devices are folded
P_FINGER = 2.0
N_FINGER = 1.5

SUPPLIES = ("vddp", "vss")
PINS_BOTTOM = ("clk", "ce", "we", "clkf", "sleep")
PINS_TOP = ("sleep", "wlp", "dwl")
PINS_RIGHT = {"sae": 23.305, "wp": 24.64, "pre_b": 29.64}

# Supply straps in met3 at the left end, and the first device column
STRAPS = {"vss": 0.5, "vdd": 1.4, "vddp": 2.3}
STRAP_HALF = 0.3
X_START = 3.4

TRACK_PITCH = 0.43
VERTICAL_PITCH = 0.5
TAP_SPACE = 0.4         # a row's n-well to the next row's P+ tap


class Device:
    def __init__(self, line):
        fields = line.split()
        self.name = fields[0][1:]
        self.drain, self.gate, self.source, self.body, self.model = fields[1:6]
        values = dict(field.split("=") for field in fields[6:])
        self.w, self.l = float(values["w"]), float(values["l"])
        self.pmos = "pfet" in self.model


def read_devices():
    devices = {}
    for line in NETLIST.read_text().splitlines():
        if line.startswith("xm"):
            device = Device(line)
            devices[device.name] = device
    return devices


def internal_nets(devices):
    """Nets that join only sources and drains of one device type: the inner nodes of stacks."""
    kinds, gated = {}, set()
    for device in devices.values():
        gated.add(device.gate)
        for net in (device.drain, device.source):
            kinds.setdefault(net, set()).add(device.pmos)
    ports = set(PINS_BOTTOM + PINS_TOP) | set(PINS_RIGHT) | {"vdd"}
    return {net for net, kind in kinds.items()
            if len(kind) == 1 and net not in gated and net not in ports and net not in SUPPLIES}


class Half:
    """The PMOS or NMOS part of a group: fingers, their width and the net on each terminal."""

    def __init__(self, device, limit, internal):
        self.device = device
        self.fingers = max(1, math.ceil(device.w / limit - 1e-9))
        self.width = device.w / self.fingers
        terminals = (device.drain, device.source)
        inward = [net for net in terminals if net not in SUPPLIES and net not in internal]
        assert len(inward) <= 1, device.name
        self.inward = inward[0] if inward else None
        if self.inward:
            self.right = self.inward
            self.left = device.source if device.drain == self.inward else device.drain
        else:
            self.left, self.right = terminals

    def net(self, k):
        return self.left if k % 2 == 0 else self.right


class Group:
    def __init__(self, devices, p_name, n_name, internal, x):
        self.p = Half(devices[p_name], P_FINGER, internal)
        self.n = Half(devices[n_name], N_FINGER, internal)
        assert self.p.device.gate == self.n.device.gate and self.p.device.l == self.n.device.l
        self.gate = self.p.device.gate
        self.length = self.p.device.l
        self.step = self.length + 0.28
        self.fingers = max(self.p.fingers, self.n.fingers)
        self.x = [x + k * self.step for k in range(self.fingers + 1)]
        self.right_edge = self.x[-1] + 0.145

    def gates(self, half):
        return [self.x[k] + self.step / 2 for k in range(half.fingers)]


def pack(intervals, gap=0.15):
    """Left-edge packing of (left, right, net) into tracks. Returns each net's track and the track count."""
    ends, track_of = [], {}
    for left, right, net in sorted(intervals):
        for index, end in enumerate(ends):
            if end + gap <= left:
                ends[index] = right
                track_of[net] = index
                break
        else:
            track_of[net] = len(ends)
            ends.append(right)
    return track_of, len(ends)


def span(points, net):
    xs = [x for x, n in points if n == net]
    return min(xs) - 0.2, max(xs) + 0.2


def build(right_order):
    devices = read_devices()
    internal = internal_nets(devices)

    # place the groups along each row
    rows = []
    for names in ROWS:
        x, groups = X_START, []
        for p_name, n_name in names:
            group = Group(devices, p_name, n_name, internal, x)
            groups.append(group)
            x = group.right_edge + 0.27 + 0.145
        rows.append(groups)
    placed = {g.p.device.name for row in rows for g in row} | {g.n.device.name for row in rows for g in row}
    assert placed == set(devices), set(devices) ^ placed
    x_end = max(row[-1].right_edge for row in rows) + 0.3

    # gap points of every net in every row: gate contacts and output terminals
    gap_points = []
    for groups in rows:
        points = []
        for g in groups:
            points.append((g.x[0], g.gate))
            for half in (g.p, g.n):
                if half.inward:
                    points += [(g.x[k], half.inward) for k in range(1, half.fingers + 1, 2)]
        gap_points.append(points)

    # met2 verticals for nets that span rows or reach a pin
    rows_of = {}
    for index, points in enumerate(gap_points):
        for _, net in points:
            rows_of.setdefault(net, set()).add(index)
    vertical_nets = [net for net, found in rows_of.items()
                     if len(found) > 1 or net in PINS_BOTTOM + PINS_TOP or net in PINS_RIGHT]
    reach = {}
    for net in vertical_nets:
        low, high = min(rows_of[net]), max(rows_of[net])
        if net in PINS_BOTTOM:
            low = -1
        if net in PINS_TOP:
            high = len(rows)
        reach[net] = (low, high)
    slots = [X_START + 0.2 + k * VERTICAL_PITCH for k in range(int((x_end - X_START) / VERTICAL_PITCH))]
    right_slots = [x_end + 0.4 + k * 0.6 for k in range(len(PINS_RIGHT))]
    taken = {}
    x_vertical = {}
    order = sorted(vertical_nets, key=lambda net: (net not in PINS_RIGHT, reach[net][0] - reach[net][1]))
    for net in order:
        if net in PINS_RIGHT:
            x_vertical[net] = right_slots[right_order.index(net)]
            continue
        xs = [x for points in gap_points for x, n in points if n == net]
        centre = sum(xs) / len(xs)
        candidates = sorted(slots, key=lambda s: abs(s - centre))
        for slot in candidates:
            low, high = reach[net]
            if all(high < other_low or low > other_high for other_low, other_high in taken.get(slot, [])):
                taken.setdefault(slot, []).append(reach[net])
                x_vertical[net] = slot
                break
        else:
            raise RuntimeError("no vertical for " + net)
    width = (right_slots[-1] + 0.6) if PINS_RIGHT else x_end

    # gap tracks of each row
    gap_tracks = []
    for index, points in enumerate(gap_points):
        extended = list(points)
        for net, x in x_vertical.items():
            if index in rows_of.get(net, ()):
                extended.append((x, net))
        nets = sorted({net for _, net in extended})
        intervals = [span(extended, net) + (net,) for net in nets]
        gap_tracks.append((pack(intervals), {net: span(extended, net) for net in nets}))

    # outer tracks for stack nodes beside the rails
    outer = []
    for groups in rows:
        sides = []
        for which in ("p", "n"):
            points = []
            for g in groups:
                half = getattr(g, which)
                for k in range(half.fingers + 1):
                    if half.net(k) in internal:
                        points.append((g.x[k], half.net(k)))
            nets = sorted({net for _, net in points})
            intervals = [span(points, net) + (net,) for net in nets]
            sides.append((pack(intervals), {net: span(points, net) for net in nets}))
        outer.append(sides)

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("agoram_control")
    s = Sketch(layout, top)
    via_points = {}

    y = 0.0
    for index, groups in enumerate(rows):
        (gap_of, gap_count), gap_spans = gap_tracks[index]
        (p_of, p_count), p_spans = outer[index][0]
        (n_of, n_count), n_spans = outer[index][1]
        n_height = max(g.n.width for g in groups)
        p_height = max(g.p.width for g in groups)

        # heights, from the substrate tap up
        y_ptap = y + 0.2 + TAP_HEIGHT / 2
        y_n_outer = [y_ptap + 0.17 + 0.14 + 0.145 + k * TRACK_PITCH for k in range(n_count)]
        n_bottom = (y_n_outer[-1] + 0.45) if n_count else y_ptap + TAP_HEIGHT / 2 + 0.35
        n_top = n_bottom + n_height
        y_gap = [n_top + 0.45 + k * TRACK_PITCH for k in range(gap_count)]
        p_bottom = y_gap[-1] + 0.45
        p_top = p_bottom + p_height
        y_p_outer = [p_top + 0.45 + k * TRACK_PITCH for k in range(p_count)]
        y_vddp = (y_p_outer[-1] + 0.46) if p_count else p_top + 0.45
        y_ntap = y_vddp + 0.5
        well_top = y_ntap + TAP_HEIGHT / 2 + 0.18
        left, right = X_START - 0.3, x_end

        # substrate tap, vss rail
        s.box("tap", left, y_ptap - TAP_HEIGHT / 2, right, y_ptap + TAP_HEIGHT / 2)
        s.box("li", left + 0.02, y_ptap - HALF, right - 0.02, y_ptap + HALF)
        x = left + 0.2
        while x < right - 0.2:
            s.square("licon", x, y_ptap, HALF)
            x += 0.34
        x = left + 0.25
        while x < right - 0.25:
            s.square("mcon", x, y_ptap, HALF)
            x += 0.5
        s.box("met1", STRAPS["vss"] - 0.2, y_ptap - 0.17, right, y_ptap + 0.17)
        s.via(STRAPS["vss"], y_ptap)
        s.via2(STRAPS["vss"], y_ptap)
        s.box("psdm", left - 0.125, y_ptap - TAP_HEIGHT / 2 - 0.125, right + 0.125, y_ptap + TAP_HEIGHT / 2 + 0.125)

        # well tap, vdd rail, vddp rail
        s.box("tap", left, y_ntap - TAP_HEIGHT / 2, right, y_ntap + TAP_HEIGHT / 2)
        s.box("li", left + 0.02, y_ntap - HALF, right - 0.02, y_ntap + HALF)
        x = left + 0.2
        while x < right - 0.2:
            s.square("licon", x, y_ntap, HALF)
            x += 0.34
        x = left + 0.25
        while x < right - 0.25:
            s.square("mcon", x, y_ntap, HALF)
            x += 0.5
        s.box("met1", STRAPS["vdd"] - 0.2, y_ntap - 0.17, right, y_ntap + 0.17)
        s.via(STRAPS["vdd"], y_ntap)
        s.via2(STRAPS["vdd"], y_ntap)
        s.box("nsdm", left - 0.125, y_ntap - TAP_HEIGHT / 2 - 0.125, right + 0.125, y_ntap + TAP_HEIGHT / 2 + 0.125)
        s.box("met1", STRAPS["vddp"] - 0.2, y_vddp - 0.17, right, y_vddp + 0.17)
        s.via(STRAPS["vddp"], y_vddp)
        s.via2(STRAPS["vddp"], y_vddp)

        # wells and implants
        s.box("nwell", left - 0.3, p_bottom - 0.18, right + 0.3, well_top)
        middle = (n_top + p_bottom) / 2
        s.box("nsdm", left - 0.125, n_bottom - 0.125, right + 0.125, middle)
        s.box("psdm", left - 0.125, middle, right + 0.125, p_top + 0.125)

        # outer and gap tracks
        for spans, track_of, heights in ((p_spans, p_of, y_p_outer), (n_spans, n_of, y_n_outer),
                                         (gap_spans, gap_of, y_gap)):
            for net, (x1, x2) in spans.items():
                s.box("met1", x1, heights[track_of[net]] - 0.145, x2, heights[track_of[net]] + 0.145)
        for net, x in x_vertical.items():
            if net in gap_of:
                y_track = y_gap[gap_of[net]]
                s.square("via", x, y_track, 0.075)
                via_points.setdefault(net, []).append(y_track)

        # devices
        for g in groups:
            y_bar = y_gap[gap_of[g.gate]]
            for half, pmos in ((g.p, True), (g.n, False)):
                w = half.width
                d_low, d_high = (p_bottom, p_bottom + w) if pmos else (n_top - w, n_top)
                s.box("diff", g.x[0] - 0.145, d_low, g.x[half.fingers] + 0.145, d_high)
                offsets = contacts_across(w)
                middle_y = (d_low + d_high) / 2
                c_low, c_high = middle_y + offsets[0] - HALF - 0.08, middle_y + offsets[-1] + HALF + 0.08
                for k in range(half.fingers + 1):
                    x = g.x[k]
                    for dy in offsets:
                        s.square("licon", x, middle_y + dy, HALF)
                    net = half.net(k)
                    if k % 2 == 1 and net == half.inward:
                        y_track = y_gap[gap_of[net]]
                        s.box("li", x - HALF, min(c_low, y_track - HALF), x + HALF, max(c_high, y_track + HALF))
                        s.mcon(x, y_track)
                    elif net == "vddp":
                        s.box("li", x - HALF, c_low, x + HALF, y_vddp + HALF)
                        s.mcon(x, y_vddp)
                    elif net == "vss":
                        s.box("li", x - HALF, y_ptap, x + HALF, c_high)
                    else:
                        heights, track_of = (y_p_outer, p_of) if pmos else (y_n_outer, n_of)
                        y_track = heights[track_of[net]]
                        s.box("li", x - HALF, min(c_low, y_track - HALF), x + HALF, max(c_high, y_track + HALF))
                        s.mcon(x, y_track)
                # gates
                for x_gate in g.gates(half):
                    if pmos:
                        s.box("poly", x_gate - g.length / 2, y_bar, x_gate + g.length / 2, d_high + 0.13)
                    else:
                        s.box("poly", x_gate - g.length / 2, d_low - 0.13, x_gate + g.length / 2, y_bar)
            last_gate = max(g.gates(g.p)[-1], g.gates(g.n)[-1])
            s.box("poly", g.x[0], y_bar - HALF - 0.08, last_gate + g.length / 2, y_bar + HALF + 0.08)
            s.poly_contact(g.x[0], y_bar)
            s.mcon(g.x[0], y_bar)
        y = well_top + TAP_SPACE
    height = max(y - TAP_SPACE + 0.2, max(PINS_RIGHT.values()) + 0.5)

    # A pin's met1 runs from its vertical to the edge, so no later pin's track may cross it.
    for net, y_pin in PINS_RIGHT.items():
        for other, ys in via_points.items():
            if other in PINS_RIGHT and x_vertical[other] > x_vertical[net]:
                if any(abs(y_track - y_pin) < 0.5 for y_track in ys):
                    return None

    # verticals and pins
    for net, x in x_vertical.items():
        ys = list(via_points.get(net, []))
        if net in PINS_BOTTOM:
            ys.append(0.165)
        if net in PINS_TOP:
            ys.append(height - 0.165)
        if net in PINS_RIGHT:
            y_pin = PINS_RIGHT[net]
            ys.append(y_pin)
            s.square("via", x, y_pin, 0.075)
            s.box("met1", x - 0.165, y_pin - 0.145, width, y_pin + 0.145)
            s.label("met1", net, width - 0.2, y_pin)
        s.box("met2", x - 0.15, min(ys) - 0.165, x + 0.15, max(ys) + 0.165)
        if net in PINS_BOTTOM:
            s.label("met2", net, x, 0.3)
        if net in PINS_TOP:
            s.label("met2", net, x, height - 0.3)

    # supply straps
    for net, x in STRAPS.items():
        s.box("met3", x - STRAP_HALF, 0, x + STRAP_HALF, height)
        s.label("met3", net, x, height / 2)
    return layout, top, width, height


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    args = parser.parse_args()
    for order in itertools.permutations(sorted(PINS_RIGHT)):
        built = build(order)
        if built:
            break
    layout, _, width, height = built
    args.gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(args.gds))
    print("agoram_control %.2f x %.2f um" % (width, height))


if __name__ == "__main__":
    main()

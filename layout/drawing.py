"""Rule distances, layers and the few drawing helpers shared by the AGORAM layout scripts."""

import argparse
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "hvtp": (78, 44),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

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

    def mcon(self, x, y, long_x=False):
        """mcon on li, with a met1 pad long in y (or in x)."""
        self.square("mcon", x, y, HALF)
        if long_x:
            self.box("met1", x - HALF - 0.06, y - HALF - 0.03, x + HALF + 0.06, y + HALF + 0.03)
        else:
            self.box("met1", x - HALF - 0.03, y - HALF - 0.06, x + HALF + 0.03, y + HALF + 0.06)

    def via(self, x, y, met1=True, met2=True, long_x=False):
        """via with met1 and met2 pads long in y. long_x lays the met1 pad along x and trims the met2
        pad to 0.32 um."""
        self.square("via", x, y, 0.075)
        if met1:
            if long_x:
                self.box("met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
            else:
                self.box("met1", x - 0.13, y - 0.17, x + 0.13, y + 0.17)
        if met2:
            self.box("met2", x - 0.13, y - 0.17 + 0.01 * long_x, x + 0.13, y + 0.17 - 0.01 * long_x)

    def via2(self, x, y):
        self.square("via2", x, y, 0.1)
        self.box("met2", x - 0.185, y - 0.145, x + 0.185, y + 0.145)
        self.box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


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



class Frame:
    """Local coordinates of one stage or row, drawn upwards from y0 or mirrored downwards from it."""

    def __init__(self, sketch, y0, down=False):
        self.sketch, self.y0, self.down = sketch, y0, down

    def y(self, local):
        return self.y0 - local if self.down else self.y0 + local

    def box(self, layer, x1, y1, x2, y2):
        self.sketch.box(layer, x1, self.y(y1), x2, self.y(y2))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    mcon = Sketch.mcon
    poly_contact = Sketch.poly_contact
    via2 = Sketch.via2


def contacts_across(width):
    """Offsets of the licons that fit across a diffusion of this width, 0.34 um apart."""
    count = max(1, int((width - 2 * 0.04 - CONTACT) / 0.34 + 1e-9) + 1)
    return [(k - (count - 1) / 2) * 0.34 for k in range(count)]


def strip(s, x, y, width, gates):
    """Diffusion centred on x from y up, crossed by horizontal gates of the given lengths, with a
    row of contacts in every region. Returns the region centres, the gate centres and the top."""
    rows, centres = [y + DIFF_END + HALF], []
    for length in gates:
        centres.append(rows[-1] + HALF + GATE_SPACE + length / 2)
        rows.append(centres[-1] + length / 2 + GATE_SPACE + HALF)
    top = rows[-1] + HALF + DIFF_END
    s.box("diff", x - width / 2, y, x + width / 2, top)
    offsets = contacts_across(width)
    for row in rows:
        for dx in offsets:
            s.square("licon", x + dx, row, HALF)
        s.box("li", x + offsets[0] - HALF - 0.08, row - HALF, x + offsets[-1] + HALF + 0.08, row + HALF)
    return rows, centres, top


def finger(s, y, length, x1, x2):
    s.box("poly", x1, y - length / 2, x2, y + length / 2)


def stack_to_met3(s, x, y):
    """met1 to the met3 supply lane above it."""
    s.via(x, y, met1=True, met2=False)
    s.via2(x, y)


def write_gds(build, description):
    """A leaf script's command line: draw the layout and write it to the GDS named."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("gds", type=Path)
    args = parser.parse_args()
    layout, _ = build()
    args.gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(args.gds))

#!/usr/bin/env python3
"""Kit rules that the sign-off command's KLayout deck does not run, checked on drawn AGORAM leaves.

The sign-off command checks DRC with the kit's sky130A_mr.drc and Magic's full rules. The deck has
no check for the four periphery rules below (its licon and implant checks are others), and Magic's
full rules passed leaves that broke them, so this script runs them on each GDS named, with
KLayout's region checks in euclidean metrics, and prints one line a cell and rule:

    CELL/RULE COUNT 'DESCRIPTION' at (X, Y), ... and N more

COUNT is the number of places that break the rule (0 when it holds), in the cell's own um. It
judges nothing: tests/test_kit_rules.py holds the counts against layout/known_issues. This is not
an audit of all that the deck leaves out: only these four rules are run.
"""

import argparse
import sys

import klayout.db as db

from drawing import LAYERS

# Rule names as the SKY130 periphery rules give them, except that nsd.5a and psd.5a here cover tap
# as well as diffusion (the rules split them into 5a for diffusion and 5b for tap, with one value).
RULES = {
    "licon.15": "min. enclosure of a poly contact by npc: 0.1 um",
    "licon.9": "min. spacing, no overlap, of a poly contact to psdm: 0.11 um",
    "nsd.5a": "min. enclosure of diffusion or tap by nsdm, butting edges aside: 0.125 um",
    "psd.5a": "min. enclosure of diffusion or tap by psdm, butting edges aside: 0.125 um",
}
SHOWN = 3


def enclosure(outer, inner, d):
    """Places where inner is enclosed by outer by less than d (dbu), or not inside it at all."""
    pairs = outer.enclosing_check(inner, d, False, db.Region.Euclidian, None, None, None, True,
                                  db.Region.NoOppositeFilter, db.Region.NoRectFilter, False,
                                  db.Region.IgnoreProperties, db.Region.AlwaysIncludeZeroDistance)
    return [p.bbox().center() for p in pairs.each()] + [p.bbox().center() for p in inner.not_inside(outer).each()]


def implant_enclosure(implant, active, butting, d):
    """Places where the implant encloses an active shape that it dopes by less than d, leaving out
    the edges where that shape butts the other kind of active (diffusion against tap)."""
    doped = active.overlapping(implant)
    edges = doped.edges().outside_part(butting.sized(1))
    pairs = implant.edges().enclosing_check(edges, d, False, db.Edges.Euclidian, None, None, None,
                                            db.Edges.AlwaysIncludeZeroDistance)
    return [p.bbox().center() for p in pairs.each()] + [p.bbox().center() for p in doped.not_inside(implant).each()]


def check(path):
    """Returns the cell's name and, for each rule, the places that break it."""
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"{path}: {len(tops)} top cells, one expected")
    top = tops[0]

    def layer(name):
        region = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name])))
        region.merge()
        return region

    diff, tap, poly, licon = layer("diff"), layer("tap"), layer("poly"), layer("licon")
    nsdm, psdm, npc = layer("nsdm"), layer("psdm"), layer("npc")
    if (diff + tap).is_empty() or licon.is_empty():
        raise SystemExit(f"{path}: no diffusion, tap or contacts in {top.name}")
    dbu = layout.dbu

    def um(value):
        return round(value / dbu)

    poly_licon = licon.overlapping(poly)
    near = poly_licon.separation_check(psdm, um(0.11), False, db.Region.Euclidian, None, None, None, True,
                                       db.Region.NoOppositeFilter, db.Region.NoRectFilter, False,
                                       db.Region.IgnoreProperties, db.Region.AlwaysIncludeZeroDistance)
    spaced = poly_licon.interacting(psdm) + poly_licon.interacting(near.first_edges())
    spaced.merge()
    found = {
        "licon.15": enclosure(npc, poly_licon, um(0.1)),
        "licon.9": [p.bbox().center() for p in spaced.each()],
        "nsd.5a": implant_enclosure(nsdm, diff, tap, um(0.125)) + implant_enclosure(nsdm, tap, diff, um(0.125)),
        "psd.5a": implant_enclosure(psdm, diff, tap, um(0.125)) + implant_enclosure(psdm, tap, diff, um(0.125)),
    }
    return top.name, {rule: sorted((p.x * dbu, p.y * dbu) for p in places) for rule, places in found.items()}


def line(cell, rule, places):
    text = f"{cell}/{rule} {len(places)} '{RULES[rule]}'"
    if places:
        text += " at " + ", ".join(f"({x:.3f}, {y:.3f})" for x, y in places[:SHOWN])
        if len(places) > SHOWN:
            text += f" and {len(places) - SHOWN} more"
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args()
    for path in args.gds:
        cell, found = check(path)
        for rule in RULES:
            print(line(cell, rule, found[rule]))
    return 0


if __name__ == "__main__":
    sys.exit(main())

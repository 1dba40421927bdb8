#!/usr/bin/env python3
"""Our own measurement of two SG13G2 rules on a drawn GDS."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# layer, datatype
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

TIE_REACH = 20.0
CIRCLE_POINTS = 256

# rule, layer, space, wider than, run above (um)
WIDE_SPACING = [
    ("M1.e", METAL1, 0.22, 0.3, 1.0),
    ("M1.f", METAL1, 0.6, 10.0, 10.0),
    *[(f"M{n}.{letter}", layer, space, width, run)
      for n, layer in ((2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5))
      for letter, space, width, run in (("e", 0.24, 0.39, 1.0), ("f", 0.6, 10.0, 10.0))],
    ("TM2.bR", TOPMETAL2, 5.0, 5.0, 50.0),
]

GDS_HEADER = b"\x00\x06\x00\x02"


class RuleError(Exception):
    pass


class Design:
    def __init__(self, path, cell_name):
        path = Path(path)
        if not path.is_file():
            raise RuleError(f"{path}: no such file")
        with path.open("rb") as stream:
            if stream.read(4) != GDS_HEADER:
                raise RuleError(f"{path}: not a GDS file")

        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise RuleError(f"{path}: unreadable GDS ({error})") from None

        self.cell = self.layout.cell(cell_name)
        if self.cell is None:
            raise RuleError(f"{path}: no cell named {cell_name}")

    def dbu(self, microns):
        return round(microns / self.layout.dbu)

    def shapes(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index))


def reach_polygon(radius):
    # Truncating toward zero keeps every vertex inside the circle, so the reach
    # is never larger than the rule's and at most 3 nm short of it.
    points = []
    for k in range(CIRCLE_POINTS):
        angle = 2 * math.pi * k / CIRCLE_POINTS
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def latchup_violations(design):
    """N+ pieces outside a well that lie more than 20 um from a substrate tie."""
    activ = design.shapes(ACTIV)
    if activ.is_empty():
        raise RuleError("no Activ (1/0) in the cell, so LU.b cannot be measured")

    # derived as the kit derives nActiv, pActiv and PWell
    well = design.shapes(NWELL) + design.shapes(PWELL_BLOCK)
    psd = design.shapes(PSD)
    nplus = activ - psd - design.shapes(NSD_BLOCK) - well
    ptap = (activ & psd) - well

    # A tap counts as a tie only where a contact lands on it.
    ties = ptap.overlapping(design.shapes(CONT))

    # The rule text asks for any portion of N+ to be in reach, so every piece left
    # outside the reach counts, and an area only partly in reach is not passed.
    reach = ties.minkowski_sum(reach_polygon(design.dbu(TIE_REACH)))
    return (nplus - reach).merged().count()


def projected_length(part, onto):
    direction = onto.d()
    length = direction.length()
    if length == 0:
        return 0.0

    def along(point):
        return ((point.x - onto.p1.x) * direction.x + (point.y - onto.p1.y) * direction.y) / length

    start, end = sorted((along(part.p1), along(part.p2)))
    return max(0.0, min(end, length) - max(start, 0.0))


def wide_spacing_violations(design):
    """Gaps narrower than a wide-line rule allows, one per facing edge pair and rule."""
    metals = {layer: design.shapes(layer) for _, layer, *_ in WIDE_SPACING}
    if all(region.is_empty() for region in metals.values()):
        raise RuleError("no Metal1 to Metal5 or TopMetal2 in the cell, so the spacing rules cannot be measured")

    # The kit's rule text was followed. A line is wider than the limit where the
    # region survives opening by half the limit. The run is the projection of one
    # facing edge onto the other and must be strictly above the limit, and the
    # 10 um rules need both the width and the run above 10 um. No inductor area
    # is exempt on TopMetal2.
    count = 0
    for _, layer, space, width, run in WIDE_SPACING:
        metal = metals[layer]
        if metal.is_empty():
            continue
        half = design.dbu(width) // 2
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue
        min_run = design.dbu(run)

        # A single-layer check shields properly and gives each gap once. A
        # two-layer check of the metal against its own wide part was seen to drop
        # the gap between two wide lines in KLayout 0.30.
        gaps = metal.space_check(design.dbu(space), metrics=db.Metrics.Euclidian)
        for pair in gaps.each():
            for side, other in ((pair.first, pair.second), (pair.second, pair.first)):
                along_wide = db.Edges([side]) & wide
                if any(projected_length(part, other) > min_run for part in along_wide.each()):
                    count += 1
                    break
    return count


CHECKS = {
    "latchup": ("latchup_violations", latchup_violations),
    "spacing": ("wide_spacing_violations", wide_spacing_violations),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Own checks of LU.b and the wide-metal spacing rules.")
    parser.add_argument("check", choices=sorted(CHECKS))
    parser.add_argument("gds")
    parser.add_argument("cell")
    args = parser.parse_args(argv)

    figure, measure = CHECKS[args.check]
    try:
        value = measure(Design(args.gds, args.cell))
    except RuleError as error:
        print(f"rules.py {args.check}: {error}", file=sys.stderr)
        return 2
    print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

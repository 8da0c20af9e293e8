#!/usr/bin/env python3
"""Our own measurement of the SG13G2 latch-up rule LU.b and the wide-metal spacing rules."""

import argparse
import math
import os
import sys
from dataclasses import dataclass

import klayout.db as db

# Layer numbers from the kit's layer map (sg13g2.map and sg13g2.lyp)
ACTIV = (1, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)
METAL1 = (8, 0)

GDS_MAGIC = b"\x00\x06\x00\x02"


@dataclass(frozen=True)
class WideRule:
    name: str
    layer_name: str
    layer: tuple
    width: float
    run: float
    space: float
    exclude: tuple = None


# SG13G2 Layout Rules, sections 5.16 Metal1, 5.17 Metal(n=2-5) and 5.25
# TopMetal2: "Min. space of lines if at least one line is wider than W and the
# parallel run is more than R". TM2.bR is not checked within IND (note 1).
WIDE_RULES = [WideRule("M1.e", "Metal1", METAL1, 0.30, 1.0, 0.22),
              WideRule("M1.f", "Metal1", METAL1, 10.0, 10.0, 0.60)]
for number, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0))):
    WIDE_RULES.append(WideRule(f"M{number}.e", f"Metal{number}", layer, 0.39, 1.0, 0.24))
    WIDE_RULES.append(WideRule(f"M{number}.f", f"Metal{number}", layer, 10.0, 10.0, 0.60))
WIDE_RULES.append(WideRule("TM2.bR", "TopMetal2", (134, 0), 5.0, 50.0, 5.0, exclude=IND))

# SG13G2 Layout Rules, section 7.2.2: max. space from any portion of N+Activ
# inside PWell to a pSD-PWell tie. We measure every portion, so a long N+ area
# with a tie near one end is flagged at its far end.
LATCHUP_RULE = "LU.b"
LATCHUP_DISTANCE = 20.0

# Closest spaces are searched out to this multiple of the rule
SEARCH_FACTOR = 2


class RulesError(Exception):
    pass


@dataclass
class Violation:
    cell: str
    rule: str
    layer: str
    x: float
    y: float
    detail: str

    def __str__(self):
        return (f"VIOLATION {self.cell} {self.rule} {self.layer} "
                f"at ({self.x:.3f}, {self.y:.3f}) um: {self.detail}")


@dataclass
class Summary:
    cell: str
    rule: str
    layer: str
    violations: int
    figure: str

    def __str__(self):
        return f"SUMMARY {self.cell} {self.rule} {self.layer}: {self.violations} violations, {self.figure}"


def load(path):
    """Read one GDS and return its layout and its only top cell."""
    if not os.path.exists(path):
        raise RulesError(f"{path}: no such file")
    try:
        with open(path, "rb") as stream:
            head = stream.read(len(GDS_MAGIC))
    except OSError as error:
        raise RulesError(f"{path}: cannot be opened ({error.strerror})") from error
    if not head:
        raise RulesError(f"{path}: empty file")
    if head != GDS_MAGIC:
        raise RulesError(f"{path}: not a GDS stream file")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RulesError(f"{path}: unreadable GDS ({error})") from error

    tops = list(layout.top_cells())
    if not tops:
        raise RulesError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise RulesError(f"{path}: {len(tops)} top cells ({names}), expected one")
    return layout, tops[0]


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def check_layers(layout, cell):
    """A layout with no Activ or no Metal1 is not a transistor cell in the kit's layer map."""
    for name, layer in (("Activ", ACTIV), ("Metal1", METAL1)):
        if flat(layout, cell, layer).is_empty():
            raise RulesError(f"cell {cell.name} has no shapes on {name} {layer[0]}/{layer[1]}, "
                             f"so it is not an SG13G2 transistor layout")


def to_dbu(layout, value):
    count = value / layout.dbu
    if abs(count - round(count)) > 1e-6:
        raise RulesError(f"database unit {layout.dbu} um does not resolve {value} um")
    return int(round(count))


def center(box, dbu):
    return (box.left + box.right) / 2 * dbu, (box.bottom + box.top) / 2 * dbu


# Wide-metal spacing

def wide_part(metal, width_dbu):
    # An opening by half the width keeps exactly the parts wider than the
    # width, which is how the kit's deck finds wide lines for M1.e and Mn.e.
    half = width_dbu // 2
    if 2 * half != width_dbu:
        raise RulesError(f"wide-line width of {width_dbu} database units is odd")
    return metal.sized(-half).sized(half)


def wide_run(edge, wide_edges):
    """Longest piece of one side of a space that lies on a wide part's boundary."""
    pieces = db.Edges([edge]) & wide_edges
    return max((piece.length() for piece in pieces.each()), default=0)


def measure_wide(layout, cell, rule):
    dbu = layout.dbu
    metal = flat(layout, cell, rule.layer)
    candidates = metal
    if rule.exclude is not None:
        candidates = metal - flat(layout, cell, rule.exclude)
    wide = wide_part(candidates, to_dbu(layout, rule.width))
    space_dbu = to_dbu(layout, rule.space)
    run_dbu = to_dbu(layout, rule.run)

    violations = []
    closest = None
    if not wide.is_empty():
        wide_edges = wide.edges()
        # Every space and notch of the layer with the projection metric, so
        # each pair is two facing edges and their common part is the run.
        pairs = metal.space_check(SEARCH_FACTOR * space_dbu, False, db.Region.Projection,
                                  None, None, None)
        for pair in pairs.each():
            run = max(wide_run(pair.first, wide_edges), wide_run(pair.second, wide_edges))
            if run <= run_dbu:
                continue
            distance = pair.distance()
            if closest is None or distance < closest:
                closest = distance
            if distance < space_dbu:
                x, y = center(pair.bbox(), dbu)
                violations.append(Violation(
                    cell.name, rule.name, rule.layer_name, x, y,
                    f"space {distance * dbu:.3f} um beside a line wider than {rule.width:g} um "
                    f"over a {run * dbu:.3f} um run, rule {rule.space:g} um"))

    if wide.is_empty():
        figure = f"no line wider than {rule.width:g} um"
    elif closest is None:
        figure = (f"no space under {SEARCH_FACTOR * rule.space:g} um beside a line wider than "
                  f"{rule.width:g} um over a run above {rule.run:g} um")
    else:
        figure = f"closest {closest * dbu:.3f} um (rule {rule.space:g} um)"
    summary = Summary(cell.name, rule.name, rule.layer_name, len(violations), figure)
    return violations, summary


# Latch-up

def latchup_areas(layout, cell):
    """N+ areas in PWell and substrate ties, as the kit's layout rules derive them."""
    def layer(number):
        return flat(layout, cell, number)

    # SG13G2 Layout Rules, section 4.2 Special Layer Configuration:
    # PWell = NOT (NWell OR PWell:block) OR PWell:drawing
    # nSD = NOT (pSD OR nSD:block) OR nSD:drawing
    # N+Activ = Activ AND nSD, substrate tie = (Activ AND pSD) inside PWell
    activ = layer(ACTIV)
    outside_pwell = layer(NWELL) + layer(PWELL_BLOCK)
    pwell_drawing = layer(PWELL)

    n_plus = (activ - (layer(PSD) + layer(NSD_BLOCK))) + (activ & layer(NSD))
    p_plus = activ & layer(PSD)

    def in_pwell(region):
        return ((region - outside_pwell) + (region & pwell_drawing)).merged()

    return in_pwell(n_plus), in_pwell(p_plus)


def disk(radius_dbu):
    # Vertices are rounded towards the centre and the sides are short enough to
    # stay within one database unit of the circle, so the disk never reaches
    # beyond the radius and falls short of it by under 3 database units.
    sides = 8
    while radius_dbu * (1 - math.cos(math.pi / sides)) > 1:
        sides *= 2
    points = []
    for step in range(sides):
        angle = 2 * math.pi * step / sides
        points.append(db.Point(math.trunc(radius_dbu * math.cos(angle)),
                               math.trunc(radius_dbu * math.sin(angle))))
    return db.Polygon(points)


def reach(ties, radius_dbu):
    """Everything within the radius of a tie."""
    # Built as the ties, a band either side of every edge and a disk on every
    # vertex, because Region.minkowski_sum took tens of seconds on one guard ring.
    pen = disk(radius_dbu)
    pieces = ties.dup()
    for polygon in ties.each():
        for edge in polygon.each_edge():
            length = edge.length()
            normal = db.Vector(math.trunc(-edge.dy() * radius_dbu / length),
                               math.trunc(edge.dx() * radius_dbu / length))
            pieces.insert(db.Polygon([edge.p1 + normal, edge.p2 + normal,
                                      edge.p2 - normal, edge.p1 - normal]))
            pieces.insert(pen.moved(db.Vector(edge.p1)))
    return pieces.merged()


def beyond(area, ties, radius_dbu):
    """Parts of the area farther than the radius from every tie."""
    if radius_dbu < 1:
        return area - ties
    return (area - reach(ties, radius_dbu)).merged()


def farthest(area, ties, low_dbu, high_dbu, resolution_dbu):
    """Largest distance from a part of the area to the nearest tie, by bisection."""
    while high_dbu - low_dbu > resolution_dbu:
        middle = (low_dbu + high_dbu) // 2
        if beyond(area, ties, middle).is_empty():
            high_dbu = middle
        else:
            low_dbu = middle
    return high_dbu


def measure_latchup(layout, cell):
    dbu = layout.dbu
    n_plus, ties = latchup_areas(layout, cell)
    limit_dbu = to_dbu(layout, LATCHUP_DISTANCE)
    resolution_dbu = max(1, round(0.005 / dbu))

    violations = []
    if n_plus.is_empty():
        return violations, Summary(cell.name, LATCHUP_RULE, "Activ", 0, "no N+ area outside a well")

    if ties.is_empty():
        for polygon in n_plus.each():
            x, y = center(polygon.bbox(), dbu)
            violations.append(Violation(cell.name, LATCHUP_RULE, "Activ", x, y,
                                        "N+ area in PWell and no substrate tie in the cell"))
        return violations, Summary(cell.name, LATCHUP_RULE, "Activ", len(violations),
                                   "no substrate tie in the cell")

    extent = n_plus.bbox() + ties.bbox()
    high_dbu = int(math.ceil(math.hypot(extent.width(), extent.height()))) + 1
    worst = None
    for piece in beyond(n_plus, ties, limit_dbu).each():
        distance = farthest(db.Region(piece), ties, limit_dbu, high_dbu, resolution_dbu)
        worst = distance if worst is None else max(worst, distance)
        box = piece.bbox()
        x, y = center(box, dbu)
        violations.append(Violation(
            cell.name, LATCHUP_RULE, "Activ", x, y,
            f"{box.width() * dbu:.3f} x {box.height() * dbu:.3f} um of N+ farther than "
            f"{LATCHUP_DISTANCE:g} um from a substrate tie, farthest {distance * dbu:.2f} um"))

    if worst is None:
        worst = farthest(n_plus, ties, 0, limit_dbu, resolution_dbu)
    figure = f"farthest N+ {worst * dbu:.2f} um from a substrate tie (rule {LATCHUP_DISTANCE:g} um)"
    return violations, Summary(cell.name, LATCHUP_RULE, "Activ", len(violations), figure)


def measure(layout, cell):
    check_layers(layout, cell)
    violations, summaries = [], []
    found, summary = measure_latchup(layout, cell)
    violations += found
    summaries.append(summary)
    for rule in WIDE_RULES:
        found, summary = measure_wide(layout, cell, rule)
        violations += found
        summaries.append(summary)
    return violations, summaries


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+", help="layout files, each with one top cell")
    args = parser.parse_args(argv)

    failed = False
    violated = False
    for path in args.gds:
        try:
            layout, cell = load(path)
            violations, summaries = measure(layout, cell)
        except RulesError as error:
            print(f"error: {error}", file=sys.stderr)
            failed = True
            continue
        for violation in violations:
            print(violation)
        for summary in summaries:
            print(summary)
        violated = violated or bool(violations)

    if failed:
        return 2
    return 1 if violated else 0


if __name__ == "__main__":
    sys.exit(main())

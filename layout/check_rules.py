#!/usr/bin/env python3
# Latch-up (LU.b) and wide-line spacing rules of SG13G2, measured on flattened GDS

import math
import os
import sys

# one thread, as the machine is shared
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import klayout.db as db
import numpy

LU_B_DISTANCE = 20.0
SEARCH_TOLERANCE = 1.0
PLACE_TOLERANCE = 5.0

# (rule, layer, datatype, wider than, run above, space) in um
SPACING_RULES = [
    ("M1.e", 8, 0, 0.30, 1.0, 0.22),
    ("M1.f", 8, 0, 10.0, 10.0, 0.60),
    ("M2.e", 10, 0, 0.39, 1.0, 0.24),
    ("M2.f", 10, 0, 10.0, 10.0, 0.60),
    ("M3.e", 30, 0, 0.39, 1.0, 0.24),
    ("M3.f", 30, 0, 10.0, 10.0, 0.60),
    ("M4.e", 50, 0, 0.39, 1.0, 0.24),
    ("M4.f", 50, 0, 10.0, 10.0, 0.60),
    ("M5.e", 67, 0, 0.39, 1.0, 0.24),
    ("M5.f", 67, 0, 10.0, 10.0, 0.60),
    ("TM2.bR", 134, 0, 5.0, 50.0, 5.0),
]

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
INDUCTOR = (27, 0)


class InputError(Exception):
    pass


class Flat:
    def __init__(self, path):
        if not os.path.isfile(path):
            raise InputError("no such file")
        with open(path, "rb") as handle:
            head = handle.read(4)
        # KLayout guesses the format and reads some text files as other formats
        if head != b"\x00\x06\x00\x02":
            raise InputError("not a GDSII stream")
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise InputError("unreadable GDS: %s" % str(error).splitlines()[0])
        tops = self.layout.top_cells()
        if len(tops) == 0:
            raise InputError("no top cell")
        if len(tops) > 1:
            raise InputError("%d top cells (%s), expected one"
                             % (len(tops), " ".join(cell.name for cell in tops[:5])))
        self.top = tops[0]
        self.dbu = self.layout.dbu
        shapes = 0
        for index in self.layout.layer_indexes():
            found = self.top.begin_shapes_rec(index)
            found.shape_flags = db.Shapes.SBoxes | db.Shapes.SPolygons | db.Shapes.SPaths
            shapes += sum(1 for _ in found.each())
        if shapes == 0:
            raise InputError("top cell %s has no shapes" % self.top.name)
        self.extent = db.Region(self.top.bbox())

    def region(self, layer, datatype):
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        region = db.Region(self.top.begin_shapes_rec(index))
        region.merge()
        return region

    def um(self, value):
        return value * self.dbu

    def dbu_of(self, value):
        return int(round(value / self.dbu))

    def point(self, point):
        return "(%.3f, %.3f) um" % (self.um(point.x), self.um(point.y))


def edges_of(region):
    rows = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y)
            for polygon in region.each() for edge in polygon.each_edge()]
    return numpy.array(rows, dtype=float).reshape(-1, 4)


def segment_distance(x, y, edges):
    """Distance from each point to the nearest of the segments."""
    nearest = numpy.full(x.shape, numpy.inf)
    for first in range(0, len(x), 2048):
        px, py = x[first:first + 2048, None], y[first:first + 2048, None]
        for start in range(0, len(edges), 256):
            x1, y1, x2, y2 = (edges[start:start + 256, k][None, :] for k in range(4))
            dx, dy = x2 - x1, y2 - y1
            length = numpy.maximum(dx * dx + dy * dy, 1e-12)
            t = numpy.clip(((px - x1) * dx + (py - y1) * dy) / length, 0, 1)
            gap = numpy.hypot(x1 + t * dx - px, y1 + t * dy - py).min(axis=1)
            nearest[first:first + 2048] = numpy.minimum(nearest[first:first + 2048], gap)
    return nearest


def inside(x, y, edges):
    """Even-odd test of each point against the polygon edges."""
    crossings = numpy.zeros(x.shape, dtype=int)
    for x1, y1, x2, y2 in edges:
        if y1 == y2:
            continue
        spans = (y1 > y) != (y2 > y)
        at = x1 + (y - y1) * (x2 - x1) / (y2 - y1)
        crossings += spans & (x < at)
    return crossings % 2 == 1


def farthest(area, ties):
    """Largest distance (dbu) from a point of area to the tie edges, and that point.

    Square cells over the area are split while their centre distance plus their
    half diagonal could still beat the best point found, since distance changes
    no faster than position.
    """
    outline = edges_of(db.Region(area))
    tie_edges = edges_of(ties)

    corners = outline[:, :2]
    best_points = corners
    best_distances = segment_distance(corners[:, 0], corners[:, 1], tie_edges)
    best = best_distances.max()

    box = area.bbox()
    half = max(box.width(), box.height()) / 2.0
    x = numpy.array([box.center().x], dtype=float)
    y = numpy.array([box.center().y], dtype=float)
    while len(x):
        distance = segment_distance(x, y, tie_edges)
        within = inside(x, y, outline)
        if within.any():
            best = max(best, distance[within].max())
            best_points = numpy.vstack([best_points, numpy.column_stack([x, y])[within]])
            best_distances = numpy.concatenate([best_distances, distance[within]])
        reach = half * math.sqrt(2)
        if reach <= SEARCH_TOLERANCE:
            break
        touching = within | (segment_distance(x, y, outline) <= reach)
        keep = touching & (distance + reach > best + SEARCH_TOLERANCE)
        x, y = x[keep], y[keep]
        half /= 2
        x = numpy.concatenate([x - half, x + half, x - half, x + half])
        y = numpy.concatenate([y - half, y - half, y + half, y + half])

    # middle of the farthest points, so a far edge is placed at its centre
    close = best_points[best_distances >= best - PLACE_TOLERANCE]
    middle = (close.min(axis=0) + close.max(axis=0)) / 2
    spot = close[numpy.argmin(((close - middle) ** 2).sum(axis=1))]
    return best, db.Point(int(round(spot[0])), int(round(spot[1])))


def check_latchup(flat):
    activ = flat.region(*ACTIV)
    psd = flat.region(*PSD)
    nwell = flat.region(*NWELL)
    digisub = flat.region(*DIGISUB)

    # substrate as the kit's deck derives it
    pwell = flat.extent - flat.region(*PWELL_BLOCK) - nwell
    pwell -= digisub - digisub.sized(-1)
    nplus = (activ - psd - flat.region(*NSD_BLOCK)) & pwell
    ties = (activ & psd) & pwell

    if nplus.is_empty():
        return True, "no N+ outside a well", []
    areas = list(nplus.each())
    if ties.is_empty():
        places = ["%s: no tie" % flat.point(area.bbox().center()) for area in areas]
        return False, "no substrate tie, %d violating areas of %d" % (len(areas), len(areas)), places

    # only ties that can be nearest to some point of the area
    results = []
    for area in areas:
        box = area.bbox()
        reach = flat.dbu_of(LU_B_DISTANCE / 4)
        while ties.interacting(db.Region(box.enlarged(reach, reach))).is_empty():
            reach *= 2

        # Distance to a convex piece of tie peaks at a corner of the area's box.
        x = numpy.array([box.left, box.right, box.left, box.right], dtype=float)
        y = numpy.array([box.bottom, box.bottom, box.top, box.top], dtype=float)
        nearby = ties.interacting(db.Region(box.enlarged(reach, reach)))
        bound = min(segment_distance(x, y, edges_of(db.Region(piece))).max()
                    for piece in nearby.decompose_convex_to_region().each())
        bound = int(bound) + 2
        local = ties.interacting(db.Region(box.enlarged(bound, bound)))
        results.append(farthest(area, local))

    limit = flat.dbu_of(LU_B_DISTANCE)
    largest = max(distance for distance, _ in results)
    violations = [result for result in results if result[0] > limit]
    violations.sort(key=lambda item: -item[0])
    places = ["%s: %.3f um from a tie" % (flat.point(spot), flat.um(distance))
              for distance, spot in violations]
    plural = "" if len(violations) == 1 else "s"
    figure = "largest distance %.3f um, %d violating area%s of %d" % (
        flat.um(largest), len(violations), plural, len(areas))
    return not violations, figure, places


def edge_key(edge):
    ends = sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)])
    return tuple(ends)


def spaces(metal, wide, space, run):
    """Edge pairs closer than space between metal and its wide part, over a run above run (dbu)."""
    # Shielding is off because it hides the space between two wide lines, whose
    # copies in both inputs coincide.
    pairs = metal.separation_check(wide, space, False, db.Region.Projection,
                                   None, run + 1, None, False)
    unique = {}
    for pair in pairs.each():
        key = tuple(sorted([edge_key(pair.first), edge_key(pair.second)]))
        unique[key] = pair
    return list(unique.values())


def check_spacing(flat, rule):
    name, layer, datatype, width, run, space = rule
    metal = flat.region(layer, datatype)
    if metal.is_empty():
        return True, "no wide lines (layer %d/%d is empty)" % (layer, datatype), []

    lines = metal - flat.region(*INDUCTOR) if name.startswith("TM2") else metal
    half = flat.dbu_of(width / 2)
    wide = lines.sized(-half).sized(half) & lines
    if wide.is_empty():
        return True, "no wide lines", []

    # smallest space where the rule applies
    search = flat.dbu_of(2 * space)
    near = spaces(metal, wide, search, flat.dbu_of(run))
    limit = flat.dbu_of(space)
    close = [pair for pair in near if pair.distance() < limit]

    markers = db.Region()
    for pair in close:
        markers.insert(pair.polygon(1))
    markers.merge()
    violations = []
    for marker in markers.each():
        group = [pair for pair in close
                 if db.Region(pair.polygon(1)).interacting(db.Region(marker)).count()]
        worst = min(group, key=lambda pair: pair.distance())
        violations.append((worst.distance(), worst.bbox().center()))
    violations.sort(key=lambda item: item[0])

    plural = "" if len(violations) == 1 else "s"
    if near:
        smallest = min(pair.distance() for pair in near)
        figure = "%d violation%s, smallest space %.3f um" % (
            len(violations), plural, flat.um(smallest))
    else:
        figure = "%d violations, no space under %.3f um" % (len(violations), 2 * space)
    places = ["%s: space %.3f um" % (flat.point(spot), flat.um(distance))
              for distance, spot in violations]
    return not violations, figure, places


def check_file(path):
    try:
        flat = Flat(path)
    except InputError as error:
        print("%s error %s" % (path, error))
        return 2

    checks = [("LU.b", lambda: check_latchup(flat))]
    for rule in SPACING_RULES:
        checks.append((rule[0], lambda rule=rule: check_spacing(flat, rule)))

    failed = 0
    for name, check in checks:
        passed, figure, places = check()
        print("%s %s %s %s" % (path, name, "pass" if passed else "FAIL", figure))
        for place in places:
            print("%s %s violation at %s" % (path, name, place))
        failed += not passed
    print("%s: %d of %d rules failed in cell %s" % (path, failed, len(checks), flat.top.name))
    return 1 if failed else 0


def main(paths):
    if not paths:
        print("usage: check_rules.py GDS [GDS ...]", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        try:
            status = max(status, check_file(path))
        except Exception as error:
            print("%s error %s: %s" % (path, type(error).__name__, error))
            status = 2
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

#!/usr/bin/env python3
"""LU.b and the wide-metal spacing rules of "SG13G2 Open Source Layout Rules" (5.16, 5.17, 5.25, 7.2.2) on a GDS.

    python3 layout/rules.py GDS [CELL]      exit 1 on a violation, 2 on a file that cannot be read
"""

import math
import sys
from collections import defaultdict
from pathlib import Path

import gdstk

# layers (number, datatype), from the kit's sg13g2.lyp
ACTIV, NSD, NSD_BLOCK, PSD = (1, 0), (7, 0), (7, 21), (14, 0)
NWELL, PWELL, PWELL_BLOCK = (31, 0), (46, 0), (46, 21)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

LATCH_UP_UM = 20.0  # LU.b

# rule, metal, wider than, run over, least space (um)
SPACING = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *[(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)],
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

# spacing is looked at this far beyond the rule, so that the margin is printed where the rule applies
WINDOW_UM = 2.0
EPSILON = 1e-6


class BadLayout(Exception):
    pass


def read(path, name=None):
    path = Path(path)
    if not path.is_file():
        raise BadLayout(f"{path} does not exist")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:  # gdstk raises several kinds on a damaged stream
        raise BadLayout(f"{path} is not a readable GDS file ({error})")
    cells = {cell.name: cell for cell in library.cells}
    if name is not None:
        if name not in cells:
            raise BadLayout(f"{path} has no cell {name}")
        cell = cells[name]
    else:
        tops = library.top_level()
        if len(tops) != 1:
            raise BadLayout(f"{path} has {len(tops)} top cells; name the one to check")
        cell = tops[0]
    polygons = cell.get_polygons()
    if not polygons:
        raise BadLayout(f"{path}: cell {cell.name} holds no shapes")
    layers = defaultdict(list)
    for polygon in polygons:
        layers[polygon.layer, polygon.datatype].append(polygon)
    return cell.name, layers


# LU.b

def union(polygons):
    return gdstk.boolean(polygons, [], "or") if polygons else []


def latch_up(layers):
    """Largest distance in um from N+ Activ in the substrate to a substrate tie; None when there is no such N+."""
    corners = [corner for shapes in layers.values() for p in shapes for corner in p.bounding_box()]
    x0, y0 = min(x for x, _ in corners), min(y for _, y in corners)
    x1, y1 = max(x for x, _ in corners), max(y for _, y in corners)
    margin = 2 * LATCH_UP_UM
    universe = [gdstk.rectangle((x0 - margin, y0 - margin), (x1 + margin, y1 + margin))]

    # derived layers as the rules define them
    pwell = gdstk.boolean(gdstk.boolean(universe, layers[NWELL] + layers[PWELL_BLOCK], "not"), layers[PWELL], "or")
    nsd = gdstk.boolean(gdstk.boolean(universe, layers[PSD] + layers[NSD_BLOCK], "not"), layers[NSD], "or")
    activ = union(layers[ACTIV])
    n_plus = gdstk.boolean(gdstk.boolean(activ, nsd, "and"), pwell, "and")
    ties = gdstk.boolean(gdstk.boolean(activ, union(layers[PSD]), "and"), pwell, "and")
    if not n_plus:
        return None
    if not ties:
        return math.inf

    def uncovered(distance):
        reach = gdstk.offset(ties, distance, join="round", tolerance=1000)
        return sum(p.area() for p in gdstk.boolean(n_plus, reach, "not")) > 1e-6

    low, high = 0.0, 2.0 * LATCH_UP_UM
    while uncovered(high):
        low, high = high, 2 * high
        if high > 1e5:
            return math.inf
    while high - low > 1e-3:
        middle = (low + high) / 2
        if uncovered(middle):
            low = middle
        else:
            high = middle
    return high


# Wide-metal spacing

def rectangles(polygons):
    """Splits Manhattan polygons into rectangles (x0, x1, y0, y1); refuses any other edge."""
    found = []
    for polygon in polygons:
        points = polygon.points
        edges = list(zip(points, list(points[1:]) + [points[0]]))
        for (xa, ya), (xb, yb) in edges:
            if abs(xa - xb) > EPSILON and abs(ya - yb) > EPSILON:
                raise BadLayout(f"an edge from ({xa:.3f}, {ya:.3f}) to ({xb:.3f}, {yb:.3f}) is not Manhattan")
        verticals = [(xa, min(ya, yb), max(ya, yb)) for (xa, ya), (xb, yb) in edges if abs(xa - xb) <= EPSILON]
        levels = sorted({round(y, 6) for _, y in points})
        for bottom, top in zip(levels, levels[1:]):
            middle = (bottom + top) / 2
            crossings = sorted(x for x, low, high in verticals if low < middle < high)
            found += [(left, right, bottom, top) for left, right in zip(crossings[::2], crossings[1::2])
                      if right - left > EPSILON]
    return found


def bands(boxes):
    """Merged x intervals of every horizontal band between the boxes' distinct y values."""
    levels = sorted({round(y, 6) for _, _, y0, y1 in boxes for y in (y0, y1)})
    index = {y: i for i, y in enumerate(levels)}
    spans = defaultdict(list)
    for x0, x1, y0, y1 in boxes:
        for band in range(index[round(y0, 6)], index[round(y1, 6)]):
            spans[band].append((x0, x1))
    merged = {}
    for band, intervals in spans.items():
        intervals.sort()
        joined = [list(intervals[0])]
        for x0, x1 in intervals[1:]:
            if x0 <= joined[-1][1] + EPSILON:
                joined[-1][1] = max(joined[-1][1], x1)
            else:
                joined.append([x0, x1])
        merged[band] = joined
    return levels, merged


def facing_edges(boxes):
    """Vertical boundary edges as (x, y of the lower end, pieces); a piece is (height, depth of the metal behind,
    gap to the metal in front)."""
    levels, merged = bands(boxes)
    pieces = defaultdict(dict)
    for band, intervals in merged.items():
        for k, (x0, x1) in enumerate(intervals):
            to_right = intervals[k + 1][0] - x1 if k + 1 < len(intervals) else math.inf
            to_left = x0 - intervals[k - 1][1] if k > 0 else math.inf
            pieces["right", round(x1, 6)][band] = (x1 - x0, to_right)
            pieces["left", round(x0, 6)][band] = (x1 - x0, to_left)
    edges = []
    for (_, x), side_bands in pieces.items():
        run = []
        for band in sorted(side_bands):
            if run and band != run[-1][0] + 1:
                edges.append((x, levels[run[0][0]], [piece for _, piece in run]))
                run = []
            depth, gap = side_bands[band]
            run.append((band, (levels[band + 1] - levels[band], depth, gap)))
        edges.append((x, levels[run[0][0]], [piece for _, piece in run]))
    return edges


def least_gap(edges, wider, run):
    """Smallest gap g such that some edge of a line wider than `wider` faces metal within g over more than `run`,
    with the place (x, y) where that run starts."""
    best, place = math.inf, None
    for x, y, pieces in edges:
        for limit in sorted({gap for _, depth, gap in pieces if depth > wider + EPSILON and gap < best}):
            length = longest = 0.0
            start = where = y
            level = y
            for height, depth, gap in pieces:
                if depth > wider + EPSILON and gap <= limit + EPSILON:
                    if length == 0.0:
                        start = level
                    length += height
                    if length > longest:
                        longest, where = length, start
                else:
                    length = 0.0
                level += height
            if longest > run + EPSILON:
                best, place = limit, (x, where)
                break
    return best, place


def spacing(layers, metal, wider, run, space):
    """Least gap where the rule applies, looking up to WINDOW_UM beyond it, and its place; None when it applies
    nowhere."""
    boxes = rectangles(union(layers[METALS[metal]]))
    if not boxes:
        return None
    found = []
    for turned in (False, True):
        shown = [(y0, y1, x0, x1) for x0, x1, y0, y1 in boxes] if turned else boxes
        gap, place = least_gap(facing_edges(shown), wider, run)
        if place is not None:
            found.append((gap, place[::-1] if turned else place))
    if not found or min(found)[0] > space + WINDOW_UM:
        return None
    return min(found)


def check(path, name=None):
    """Prints every rule's least margin and returns the number of violations."""
    cell, layers = read(path, name)
    violations = 0
    distance = latch_up(layers)
    if distance is None:
        print(f"LU.b: {cell} has no N+ Activ outside a well")
    else:
        margin = LATCH_UP_UM - distance
        violations += margin < 0
        print(f"LU.b: N+ Activ lies at most {distance:.3f} um from a substrate tie (limit {LATCH_UP_UM:g} um), "
              f"margin {margin:.3f} um{'  VIOLATED' if margin < 0 else ''}")
    for rule, metal, wider, run, space in SPACING:
        found = spacing(layers, metal, wider, run, space)
        if found is None:
            print(f"{rule}: no {metal} line wider than {wider:g} um faces metal within {space + WINDOW_UM:g} um "
                  f"over more than {run:g} um")
            continue
        gap, (x, y) = found
        margin = gap - space
        violations += margin < -EPSILON
        print(f"{rule}: least {metal} space {gap:.3f} um beside a line wider than {wider:g} um over more than "
              f"{run:g} um, at ({x:.3f}, {y:.3f}) (limit {space:g} um), margin {margin:.3f} um"
              f"{'  VIOLATED' if margin < -EPSILON else ''}")
    return violations


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: rules.py GDS [CELL]", file=sys.stderr)
        return 2
    try:
        violations = check(*argv[1:])
    except BadLayout as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 2
    print(f"rules.py: {violations} violation{'s' if violations != 1 else ''}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

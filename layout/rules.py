# ==========================================================================
# rules.py    own figures of LU.b and the wide-metal spacings
# ==========================================================================
"""LU.b distance and wide-line spacings of a GDS, printed as 'name = value'.

    python -m layout.rules GDS [--cell NAME]

Exit status 0 when every rule is met, 1 when a rule is missed or cannot be
measured, 2 when the GDS or the cell cannot be read.
"""

import argparse
import math
import sys
from pathlib import Path

import gdstk
import numpy

ACTIV = (1, 0)
PSD   = (14, 0)
NWELL = (31, 0)

LUB_DISTANCE_UM   = 20.0
LUB_RESOLUTION_UM = 0.001
LUB_LEFT_UM2      = 1e-8

# Round joins follow the arc with chords, so a grown tie falls short of the
# true circle by d (1 - cos(pi / n)) and the distance reads slightly high.
CIRCLE_POINTS = 1024
PRECISION = 1e-4

# Wide-line tiers are (width above, run above, space) in um. A neighbour
# farther than the reach is not looked for.
WIDE_RULES = {
    #  name         layer      reach  tiers
    "metal1":    ((8, 0),     2.4,   ((0.30, 1.0, 0.22), (10.0, 10.0, 0.60))),
    "metal2":    ((10, 0),    2.4,   ((0.39, 1.0, 0.24), (10.0, 10.0, 0.60))),
    "metal3":    ((30, 0),    2.4,   ((0.39, 1.0, 0.24), (10.0, 10.0, 0.60))),
    "metal4":    ((50, 0),    2.4,   ((0.39, 1.0, 0.24), (10.0, 10.0, 0.60))),
    "metal5":    ((67, 0),    2.4,   ((0.39, 1.0, 0.24), (10.0, 10.0, 0.60))),
    "topmetal2": ((134, 0),   20.0,  ((5.0, 50.0, 5.0),)),
}

TOLERANCE = 1e-6


class RulesError(Exception):
    """The GDS or the cell cannot be read."""


class GeometryError(Exception):
    """The geometry holds something the measurement cannot handle."""


# --------------------------------------------------------------------------
# reading
# --------------------------------------------------------------------------

def read_cell(path, name=None):
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"no file {path}")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise RulesError(f"{path} is not a readable GDS file: {error}") from None
    if name is not None:
        cells = [cell for cell in library.cells if cell.name == name]
        if not cells:
            raise RulesError(f"{path} has no cell {name}")
        return cells[0]
    tops = library.top_level()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise RulesError(f"{path} has {len(tops)} top cells ({names}), name one with --cell")
    return tops[0]


def shapes(cell, layer):
    """Every polygon of one layer and datatype, the hierarchy flattened."""
    return cell.get_polygons(layer=layer[0], datatype=layer[1])


def merge(polygons):
    return gdstk.boolean(polygons, [], "or", precision=PRECISION)


def area(polygons):
    return sum(polygon.area() for polygon in polygons)


# --------------------------------------------------------------------------
# LU.b
# --------------------------------------------------------------------------

def nplus_and_ties(cell):
    """N+ Activ and substrate ties, both outside NWell."""
    activ = merge(shapes(cell, ACTIV))
    psd = merge(shapes(cell, PSD))
    nwell = merge(shapes(cell, NWELL))
    outside = gdstk.boolean(activ, nwell, "not", precision=PRECISION)
    nplus = gdstk.boolean(outside, psd, "not", precision=PRECISION)
    ties = gdstk.boolean(outside, psd, "and", precision=PRECISION)
    return nplus, ties


def covered(areas, targets, distance):
    grown = gdstk.offset(targets, distance, join="round", tolerance=CIRCLE_POINTS,
                         precision=PRECISION, use_union=True)
    left = gdstk.boolean(areas, grown, "not", precision=PRECISION)
    return area(left) <= LUB_LEFT_UM2


def farthest_distance(areas, targets):
    """Largest distance from a point of the areas to the nearest target, by bisection.

    The search runs on whole steps of the resolution, so that an area exactly
    at the limit reads the limit and not a fraction of a step above it.
    """
    corners = numpy.array([polygon.bounding_box() for polygon in areas + targets])
    low, high = corners[:, 0].min(axis=0), corners[:, 1].max(axis=0)
    lower = 0
    upper = math.ceil(numpy.hypot(*(high - low)) / LUB_RESOLUTION_UM) + 1
    if not covered(areas, targets, upper * LUB_RESOLUTION_UM):
        raise GeometryError("the grown ties do not cover the bounding box")
    while upper - lower > 1:
        middle = (lower + upper) // 2
        if covered(areas, targets, middle * LUB_RESOLUTION_UM):
            upper = middle
        else:
            lower = middle
    return round(upper * LUB_RESOLUTION_UM, 6)


def lub_figures(cell):
    """(printed lines, passed)"""
    nplus, ties = nplus_and_ties(cell)
    if area(nplus) <= TOLERANCE:
        return ["lub: no N+ area, lub_max_distance_um not applicable"], True
    if area(ties) <= TOLERANCE:
        return ["lub: N+ area but no substrate tie"], False
    distance = farthest_distance(nplus, ties)
    margin = LUB_DISTANCE_UM - distance
    lines = [f"lub_max_distance_um = {distance:.3f}", f"lub_margin_um = {margin:.3f}"]
    return lines, margin >= 0


# --------------------------------------------------------------------------
# wide-line spacing
# --------------------------------------------------------------------------

def opening(polygon, width):
    """The parts of a polygon wider than the width."""
    # Shrink 1 nm past half the width, so that a line exactly at the width
    # leaves no sliver behind and is not taken as wide.
    half = width / 2 + 0.001
    shrunk = gdstk.offset(polygon, -half, join="miter", precision=PRECISION)
    if not shrunk:
        return []
    return gdstk.offset(shrunk, half, join="miter", precision=PRECISION, use_union=True)


def faced_edges(polygon):
    """Boundary of a Manhattan polygon as rows (axis, position, low, high, facing).

    Axis 0 is an edge at constant x, axis 1 one at constant y, and facing is
    the sign of the outward normal. Collinear pieces are joined, and the two
    opposite edges of a keyhole cut, which gdstk draws to link a hole, cancel.
    """
    points = polygon.points
    following = numpy.roll(points, -1, axis=0)
    signed = numpy.sum(points[:, 0] * following[:, 1] - following[:, 0] * points[:, 1])
    turn = 1.0 if signed > 0 else -1.0
    lines = {}
    for start, end in zip(points, following):
        dx, dy = end - start
        if abs(dx) <= TOLERANCE and abs(dy) <= TOLERANCE:
            continue
        if abs(dx) <= TOLERANCE:
            key, span, facing = (0, round(start[0], 6)), (start[1], end[1]), turn * math.copysign(1, dy)
        elif abs(dy) <= TOLERANCE:
            key, span, facing = (1, round(start[1], 6)), (start[0], end[0]), -turn * math.copysign(1, dx)
        else:
            raise GeometryError(f"edge from {tuple(start)} to {tuple(end)} is not Manhattan")
        lines.setdefault(key, []).append((min(span), max(span), facing))

    rows = []
    for (axis, position), pieces in lines.items():
        cuts = sorted({value for low, high, _ in pieces for value in (low, high)})
        run = None
        for low, high in zip(cuts, cuts[1:]):
            net = sum(facing for start, end, facing in pieces if start <= low and high <= end)
            sign = int(numpy.sign(net))
            if run and run[4] == sign and abs(run[3] - low) <= TOLERANCE:
                run[3] = high
                continue
            if run and run[4]:
                rows.append(run)
            run = [axis, position, low, high, sign]
        if run and run[4]:
            rows.append(run)
    return rows


def nearest_facing(edges, others, run_above, reach):
    """Smallest space from the edges to facing edges of others over a run above run_above."""
    smallest = math.inf
    for axis, position, low, high, facing in edges:
        space = (others[:, 1] - position) * facing
        run = numpy.minimum(high, others[:, 3]) - numpy.maximum(low, others[:, 2])
        judged = ((others[:, 0] == axis) & (others[:, 4] == -facing) & (space > TOLERANCE)
                  & (space < reach) & (run > run_above + TOLERANCE))
        if numpy.any(judged):
            smallest = min(smallest, float(space[judged].min()))
    return smallest


def wide_spaces(polygons, tiers, reach):
    """(smallest space, smallest margin) over every wide line, or None without a wide line."""
    merged = merge(polygons)
    rows = [row + [owner] for owner, polygon in enumerate(merged) for row in faced_edges(polygon)]
    edges = numpy.array(rows).reshape(-1, 6)
    space_min, margin_min = math.inf, math.inf
    wide_found = False
    for index, polygon in enumerate(merged):
        others = edges[edges[:, 5] != index]
        for width, run, required in tiers:
            for part in opening(polygon, width):
                wide_found = True
                space = nearest_facing(faced_edges(part), others, run, reach)
                space_min = min(space_min, space)
                margin_min = min(margin_min, space - required)
    if not wide_found:
        return None
    return space_min, margin_min


def wide_figures(cell, name):
    """(printed lines, passed)"""
    layer, reach, tiers = WIDE_RULES[name]
    found = wide_spaces(shapes(cell, layer), tiers, reach)
    if found is None:
        return [f"{name}: no wide line"], True
    space, margin = found
    if math.isinf(space):
        return [f"{name}: no neighbour within {reach:g} um of a wide line"], True
    lines = [f"{name}_wide_space_min_um = {space:.3f}", f"{name}_wide_space_margin_um = {margin:.3f}"]
    return lines, margin >= -TOLERANCE


# --------------------------------------------------------------------------
# command line
# --------------------------------------------------------------------------

def check(cell):
    """(printed lines, names of the rules missed)"""
    layers = [ACTIV, PSD, NWELL] + [rule[0] for rule in WIDE_RULES.values()]
    if not any(shapes(cell, layer) for layer in layers):
        raise RulesError(f"cell {cell.name} holds no shape on any layer these rules read")
    lines, missed = [], []
    for name in ["lub", *WIDE_RULES]:
        try:
            found, passed = lub_figures(cell) if name == "lub" else wide_figures(cell, name)
        except GeometryError as error:
            found, passed = [f"{name}: not measured, {error}"], False
        lines += found
        if not passed:
            missed.append(name)
    return lines, missed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout.rules")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    arguments = parser.parse_args(argv)

    try:
        lines, missed = check(read_cell(arguments.gds, arguments.cell))
    except RulesError as error:
        print(f"rules error: {error}", file=sys.stderr)
        return 2

    for line in lines:
        print(line)
    print(f"rules: FAIL ({', '.join(missed)})" if missed else "rules: PASS")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())

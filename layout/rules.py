#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# rules.py  latch-up tie reach and wide-metal space on a GDS
# ----------------------------------------------------------------------------
"""Checks LU.b and the wide-metal space rules of SG13G2 on the flattened top
cell of a GDS. Prints one line per rule and a verdict, and exits 0 on a pass,
1 on a violation and 2 when the layout cannot be checked."""

import argparse
import math
import sys

import klayout.db as db


class RuleError(Exception):
    pass


# ----------------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------------

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)

TIE_REACH_UM = 20.0
CIRCLE_SIDES = 128

# rule, layer, then (wider than um, space um, run above um) for each tier
WIDE_METAL = [
    ("M1.wide",  (8, 0),   [(0.30, 0.22, 1.0), (10.0, 0.60, 10.0)]),
    ("M2.wide",  (10, 0),  [(0.39, 0.24, 1.0), (10.0, 0.60, 10.0)]),
    ("M3.wide",  (30, 0),  [(0.39, 0.24, 1.0), (10.0, 0.60, 10.0)]),
    ("M4.wide",  (50, 0),  [(0.39, 0.24, 1.0), (10.0, 0.60, 10.0)]),
    ("M5.wide",  (67, 0),  [(0.39, 0.24, 1.0), (10.0, 0.60, 10.0)]),
    ("TM2.wide", (134, 0), [(5.0,  5.0,  50.0)]),
]

GDS_HEADER = b"\x00\x06\x00\x02"


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def read_top(path, top_name=None):
    try:
        with open(path, "rb") as handle:
            start = handle.read(len(GDS_HEADER))
    except OSError as error:
        raise RuleError(f"cannot read {path}: {error.strerror}") from None
    if start != GDS_HEADER:
        raise RuleError(f"{path} is not a GDS stream")

    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise RuleError(f"cannot read {path}: {str(error).splitlines()[0]}") from None

    if top_name is not None:
        top = layout.cell(top_name)
        if top is None:
            raise RuleError(f"{path} has no cell {top_name}")
        return layout, top
    tops = list(layout.each_top_cell())
    if not tops:
        raise RuleError(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(layout.cell(index).name for index in tops))
        raise RuleError(f"{path} has {len(tops)} top cells ({names}), name one with --top")
    return layout, layout.cell(tops[0])


def flat(layout, top, layer):
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def to_dbu(value_um, dbu):
    steps = value_um / dbu
    if abs(steps - round(steps)) > 1e-6:
        raise RuleError(f"{value_um} um is off the {dbu} um grid of the layout")
    return int(round(steps))


def where(x, y, dbu):
    return f"({x * dbu:.3f}, {y * dbu:.3f})"


# ----------------------------------------------------------------------------
# LU.b  substrate tie reach
# ----------------------------------------------------------------------------

def inscribed_circle(radius):
    """Polygon with every vertex inside the circle of the given radius (dbu)."""
    # Vertices are truncated toward the centre, so the polygon lies within the
    # circle and the reach never passes a point farther than the radius. It
    # falls short by less than 8 nm at 20 um, and a point in that band is
    # flagged.
    points = []
    for step in range(CIRCLE_SIDES):
        angle = 2 * math.pi * step / CIRCLE_SIDES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def farthest_from(points, ties):
    """Largest distance from the points to the tie edges, and that point."""
    # numpy is loaded here only, because its start-up costs more than a passing run
    import numpy as np

    segments = np.array([(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y)
                         for polygon in ties.each() for edge in polygon.each_edge()], dtype=float)
    start, span = segments[:, :2], segments[:, 2:] - segments[:, :2]
    length2 = np.maximum((span ** 2).sum(axis=1), 1.0)
    worst, worst_point = -1.0, None
    rows = max(1, 1_000_000 // len(segments))
    for first in range(0, len(points), rows):
        chunk = np.array(points[first:first + rows], dtype=float)
        offset = chunk[:, None, :] - start[None, :, :]
        along = np.clip((offset * span[None]).sum(axis=2) / length2[None], 0.0, 1.0)
        gap = np.sqrt(((offset - along[..., None] * span[None]) ** 2).sum(axis=2)).min(axis=1)
        if gap.max() > worst:
            worst, worst_point = float(gap.max()), tuple(chunk[int(gap.argmax())])
    return worst, worst_point


def tie_reach(layout, top):
    dbu = layout.dbu
    well = flat(layout, top, NWELL)
    activ = flat(layout, top, ACTIV) - well
    psd = flat(layout, top, PSD)
    nplus = activ - psd

    # A tie must cover a whole contact, so a contact that straddles the pSD
    # edge makes no tie.
    ties = (activ & psd).covering(flat(layout, top, CONT))

    reach = ties.minkowski_sum(inscribed_circle(to_dbu(TIE_REACH_UM, dbu))).merged()
    short = nplus - reach
    if short.is_empty():
        return "LU.b", 0, "none"

    # The worst figure is taken at the corners of the N+ left beyond reach,
    # where it peaks for a single convex tie. Between several ties it can
    # peak inside an edge, so it reads low there.
    areas = nplus.interacting(short).count()
    corners = [(point.x, point.y) for polygon in short.each() for point in polygon.each_point_hull()]
    area = short.area() * dbu * dbu
    if ties.is_empty():
        x, y = corners[0]
        return "LU.b", areas, f"unbounded, no substrate tie for {area:.3f} um2 of N+ from {where(x, y, dbu)}"
    distance, (x, y) = farthest_from(corners, ties)
    return "LU.b", areas, (f"{distance * dbu:.3f} um from a tie at {where(x, y, dbu)}, "
                           f"{area:.3f} um2 of N+ beyond {TIE_REACH_UM:g} um")


# ----------------------------------------------------------------------------
# Wide-metal space
# ----------------------------------------------------------------------------

def direction_of(edge):
    dx, dy = edge.dx(), edge.dy()
    scale = math.gcd(dx, dy) or 1
    dx, dy = dx // scale, dy // scale
    return (dx, dy) if (dx, dy) > (0, 0) else (-dx, -dy)


def extent_along(polygon, direction):
    norm = math.hypot(*direction)
    reach = [(point.x * direction[0] + point.y * direction[1]) / norm for point in polygon.each_point_hull()]
    return max(reach) - min(reach)


def close_pairs(metal, wide_um, space_um, dbu):
    # Wide parts are the opening by half the width limit. A part stays only
    # where a square wider than the limit fits into the metal, so a line
    # exactly at the limit drops out.
    half = to_dbu(wide_um / 2, dbu)
    wide = metal.sized(-half).sized(half)

    # Shielding is off because the wide parts share their outer edges with the
    # metal, and those edges would shield every pair. A pair is then measured
    # past a third shape too, which can add a marker but never hide one.
    return wide.separation_check(metal, to_dbu(space_um, dbu), False, db.Metrics.Projection,
                                 None, None, None, False, db.Region.NoOppositeFilter,
                                 db.Region.NoRectFilter, False, db.Region.IgnoreProperties,
                                 db.Region.NeverIncludeZeroDistance)


def long_runs(pairs, run_um, dbu):
    """Markers of the pairs that run alongside for more than run_um."""
    # Pairs that touch along one direction are joined before the run is taken,
    # so a neighbour that jogs within the space still shows its whole run.
    by_direction = {}
    for pair in pairs.each():
        by_direction.setdefault(direction_of(pair.first), db.EdgePairs()).insert(pair)

    run = to_dbu(run_um, dbu)
    markers, found = db.Region(), db.EdgePairs()
    for direction, group in by_direction.items():
        joined = group.polygons().merged()
        long = db.Region([polygon for polygon in joined.each() if extent_along(polygon, direction) > run])
        markers += long
        found += group.interacting(long)
    return markers, found


def wide_space(layout, top, rule, layer, tiers):
    dbu = layout.dbu
    metal = flat(layout, top, layer)
    markers, worst = db.Region(), None
    for wide_um, space_um, run_um in tiers:
        tier_markers, pairs = long_runs(close_pairs(metal, wide_um, space_um, dbu), run_um, dbu)
        markers += tier_markers
        for pair in pairs.each():
            shortfall = to_dbu(space_um, dbu) - pair.distance()
            if worst is None or shortfall > worst[0]:
                worst = (shortfall, pair, space_um)

    count = markers.merged().count()
    if worst is None:
        return rule, count, "none"
    _, pair, space_um = worst
    centre = pair.bbox().center()
    return rule, count, (f"{pair.distance() * dbu:.3f} um where {space_um:.3f} um is needed "
                         f"at {where(centre.x, centre.y, dbu)}")


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def check(path, top_name=None):
    layout, top = read_top(path, top_name)
    results = [tie_reach(layout, top)]
    for rule, layer, tiers in WIDE_METAL:
        results.append(wide_space(layout, top, rule, layer, tiers))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal space of SG13G2 on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, needed when the GDS holds more than one")
    options = parser.parse_args(argv)

    try:
        results = check(options.gds, options.top)
    except RuleError as error:
        print(f"rules: cannot run, {error}")
        return 2
    except Exception as error:
        print(f"rules: cannot run, {type(error).__name__}: {error}")
        return 2

    for rule, count, worst in results:
        print(f"{rule:<9} violations {count:<5} worst {worst}")
    failed = any(count for _, count, _ in results)
    print("rules: fail" if failed else "rules: pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3

import argparse
import math
from collections import defaultdict

import klayout.db as db

from layout_input import (CLEAN, VIOLATED, deep_region, flat_region, kit_layer_table,
                          layer_numbers, open_cell, place, run, to_dbu)

# rule, layer, space, width and parallel run above which the space applies (um)
CLAUSES = [
    ("M1.e", "Metal1.drawing", 0.22, 0.3, 1.0),
    ("M2.e", "Metal2.drawing", 0.24, 0.39, 1.0),
    ("M3.e", "Metal3.drawing", 0.24, 0.39, 1.0),
    ("M4.e", "Metal4.drawing", 0.24, 0.39, 1.0),
    ("M5.e", "Metal5.drawing", 0.24, 0.39, 1.0),
    ("M1.f", "Metal1.drawing", 0.6, 10.0, 10.0),
    ("M2.f", "Metal2.drawing", 0.6, 10.0, 10.0),
    ("M3.f", "Metal3.drawing", 0.6, 10.0, 10.0),
    ("M4.f", "Metal4.drawing", 0.6, 10.0, 10.0),
    ("M5.f", "Metal5.drawing", 0.6, 10.0, 10.0),
    ("TM2.bR", "TopMetal2.drawing", 5.0, 5.0, 50.0),
]

# as in the kit's deck, TopMetal2 under the inductor mark is not taken as a wide line
EXCLUDED = {"TopMetal2.drawing": "IND.drawing"}


def direction(edge):
    """Angle of an edge in degrees, 0 to 180, so both sides of one gap share a key."""
    return round(math.degrees(math.atan2(edge.dy(), edge.dx())) % 180.0, 3) % 180.0


def run_length(polygon, angle):
    unit_x, unit_y = math.cos(math.radians(angle)), math.sin(math.radians(angle))
    along = [point.x * unit_x + point.y * unit_y for point in polygon.each_point_hull()]
    return max(along) - min(along)


def wide_part(region, half_width):
    """Opening by half the width keeps the parts strictly wider than the width."""
    return region.sized(-half_width).sized(half_width)


def gaps_beside_wide(layout, deep_metal, deep_wide, metal, wide, space_um, run_um):
    """Merged gaps under the space beside a wide part over a run above the limit, each
    with its run and least space.

    Shielding is off in the separation check because the wide part's edges lie on the
    metal's own edges and would shield every gap between two wide lines. Metal inside a
    gap is cut out of it afterwards, and only pieces that touch the wide part are kept."""
    pairs = deep_metal.separation_check(deep_wide, to_dbu(layout, space_um), False,
                                        db.Metrics.Projection, None, None, None, False)
    pairs.flatten()
    by_direction = defaultdict(list)
    for pair in pairs.each():
        by_direction[direction(pair.second)].append(pair)

    for angle, group in by_direction.items():
        gaps = db.Region([pair.polygon(0) for pair in group]) - metal
        gaps.min_coherence = True
        gaps.merge()
        for piece in gaps.interacting(wide).each():
            run = run_length(piece, angle)
            if run <= to_dbu(layout, run_um):
                continue
            box, piece_region = piece.bbox(), db.Region(piece)
            least = min(pair.distance() for pair in group
                        if pair.bbox().touches(box)
                        and not (db.Region(pair.polygon(0)) & piece_region).is_empty())
            yield piece, run, least


def check(argv=None):
    parser = argparse.ArgumentParser(
        prog="spacing.py",
        description="space beside wide Metal1 to Metal5 and TopMetal2 lines")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the only top cell)")
    parser.add_argument("--layer-table", help="the kit's .lyp (default: under $PDK_ROOT)")
    args = parser.parse_args(argv)

    names = sorted({clause[1] for clause in CLAUSES} | set(EXCLUDED.values()))
    numbers = layer_numbers(kit_layer_table(args.layer_table), names)
    layout, cell = open_cell(args.gds, args.cell)
    metals = {name: flat_region(layout, cell, numbers[name]) for name in names}

    # The separation check runs on the hierarchy. On a flat region a merged power mesh
    # of thousands of vertices makes it many times slower.
    store = db.DeepShapeStore()
    deep = {name: deep_region(layout, cell, numbers[name], store) for name in names}

    violations = 0
    for rule, name, space, width, run_limit in CLAUSES:
        metal, deep_metal = metals[name], deep[name]
        drawn, deep_drawn = metal, deep_metal
        if name in EXCLUDED:
            drawn = metal - metals[EXCLUDED[name]]
            deep_drawn = deep_metal - deep[EXCLUDED[name]]
        half = to_dbu(layout, width / 2)
        wide = wide_part(drawn, half)
        if wide.is_empty():
            continue

        label = "{} {}/{}".format(name.split(".")[0], *numbers[name])
        deep_wide = wide_part(deep_drawn, half)
        for piece, run, least in gaps_beside_wide(layout, deep_metal, deep_wide, metal, wide,
                                                  space, run_limit):
            violations += 1
            print(f"{rule} {label} {place(layout, piece.bbox())}: space "
                  f"{least * layout.dbu:.3f} um under {space:g} beside a line wider than "
                  f"{width:g} um over a run of {run * layout.dbu:.3f} um")

    shapes = sum(metals[name].count() for name in {clause[1] for clause in CLAUSES})
    print(f"violations = {violations} (metal shapes {shapes})")
    return VIOLATED if violations else CLEAN


if __name__ == "__main__":
    raise SystemExit(run(check))

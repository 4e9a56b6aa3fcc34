#!/usr/bin/env python3

import argparse
import math

import klayout.db as db

from layout_input import (CLEAN, VIOLATED, flat_region, kit_layer_table, layer_numbers,
                          open_cell, place, run, to_dbu)

REACH_UM = 20.0

# 256 vertices on the circle keep the disk within 1.5 nm of the true 20 um radius, and
# inside it, so a point beyond 20 um is never taken as reached
DISK_VERTICES = 256

LAYERS = {
    "activ": "Activ.drawing",
    "psd": "pSD.drawing",
    "nsd_block": "nSD.block",
    "nwell": "NWell.drawing",
    "pwell_block": "PWell.block",
    "digisub": "DigiSub.drawing",
}


def disk(radius):
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / DISK_VERTICES)),
                                round(radius * math.sin(2 * math.pi * k / DISK_VERTICES)))
                       for k in range(DISK_VERTICES)])


def check(argv=None):
    parser = argparse.ArgumentParser(
        prog="lub.py",
        description="LU.b: every part of an N+ area outside an NWell within 20 um of a "
                    "substrate tie")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the only top cell)")
    parser.add_argument("--layer-table", help="the kit's .lyp (default: under $PDK_ROOT)")
    args = parser.parse_args(argv)

    numbers = layer_numbers(kit_layer_table(args.layer_table), LAYERS.values())
    layout, cell = open_cell(args.gds, args.cell)
    layer = {key: flat_region(layout, cell, numbers[name]) for key, name in LAYERS.items()}

    # substrate, N+ and ties derived as in the kit's deck
    digisub_gap = layer["digisub"] - layer["digisub"].sized(-1)
    pwell = db.Region(cell.bbox()) - layer["pwell_block"] - layer["nwell"] - digisub_gap
    n_plus = (layer["activ"] - (layer["psd"] + layer["nsd_block"])) & pwell
    ties = (layer["activ"] & layer["psd"]) & pwell

    # the kit's deck passes an N+ area when any part of it is near a tie. Every point of
    # the area is measured here.
    reach = ties.minkowski_sum(disk(to_dbu(layout, REACH_UM)))
    beyond = n_plus - reach

    activ = "Activ {}/{}".format(*numbers["Activ.drawing"])
    areas = list(n_plus.interacting(beyond).each())
    for area in areas:
        part = beyond & db.Region(area)
        print(f"LU.b {activ} {place(layout, part.bbox())}: N+ beyond {REACH_UM:g} um "
              f"of every substrate tie (area {place(layout, area.bbox())})")
    print(f"violations = {len(areas)} (N+ areas {n_plus.count()}, "
          f"substrate ties {ties.count()})")
    return VIOLATED if areas else CLEAN


if __name__ == "__main__":
    raise SystemExit(run(check))

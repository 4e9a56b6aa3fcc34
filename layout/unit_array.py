#!/usr/bin/env python3
"""Draw the unit array of spice/unit_array.spice: python3 layout/unit_array.py [build/gds/unit_array.gds]"""

import math
import os
import random
import subprocess
import sys

import gdstk

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/unit_array.gds"
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")

ACTIV, GATPOLY, PSD, CONT = (1, 0), (5, 0), (14, 0), (6, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0)}
TEXT = {1: (8, 25), 4: (50, 25)}

# unit and array geometry (um); a unit stands with its channel along y, source at the bottom
UNIT_WIDTH = 1.5
UNIT_HEIGHT = 10.68
SOURCE_Y = 0.15
DRAIN_Y = UNIT_HEIGHT - 0.15
GATE_TAB = 0.37
COLUMN_PITCH = 2.25
ROW_GAP = 0.5
TIE_SPACE = 0.22
TIE_GAP = 2 * TIE_SPACE + 0.3
ACTIVE_ROWS = 8
ACTIVE_COLUMNS = 35
COLUMNS = ACTIVE_COLUMNS + 2
GATE_LINE_Y = 2.0
TRACK_Y = 3.0
TRACK_PITCH = 0.8
EDGE = 1.0

# rows from the bottom; three unit rows between tie rows keep every N+ area within 20 um of a tie
ROWS = ["tie", "dummy", 0, "tie", 1, 2, 3, "tie", 4, 5, 6, "tie", 7, "dummy", "tie"]
NETS = [f"d{bit}" for bit in range(8)] + ["dref"]
BITS = [f"b{bit}" for bit in range(8)]

PCELL = """
import sys, klayout.db as db
sys.path += [sys.argv[1] + "/python", sys.argv[1] + "/python/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib
layout = db.Layout()
layout.create_cell("nmos", "SG13_dev", {"w": "1.5u", "l": "10u", "ng": 1})
layout.write(sys.argv[2])
"""


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def via(cell, level, x, y, pad=0.0):
    box(cell, VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if pad:
        box(cell, METAL[level + 1], x - pad, y - pad, x + pad, y + pad)


def net_of(group):
    return "dref" if group == "ref" else f"d{group[1:]}"


def kit_unit():
    """The kit's nmos PCell, turned so that its channel runs along y, with a gate tab on its left."""
    path = os.path.join(os.path.dirname(OUTPUT), "sg13_lv_nmos_unit.gds")
    subprocess.run([os.environ.get("PYTHON_EXE", "python3"), "-c", PCELL, KIT, path], check=True)
    device = next(cell for cell in gdstk.read_gds(path).cells if cell.name.startswith("nmos"))
    unit = gdstk.Cell("unit_nmos")
    for polygon in device.polygons:
        if polygon.datatype == 0:
            unit.add(polygon.copy().rotate(math.pi / 2).translate(UNIT_WIDTH, 0))
    box(unit, GATPOLY, -GATE_TAB, 0.34, 0, 10.34)
    return unit


# placement

def floor_plan():
    """Lower edge of every row of units (active rows by number, dummy rows as None) and of every tie."""
    top, rows, ties, after_row = -TIE_SPACE, [], [], False
    for kind in ROWS:
        if kind == "tie":
            ties.append(top + TIE_SPACE)
            top += TIE_GAP
            after_row = False
        else:
            top += ROW_GAP if after_row else 0.0
            rows.append((None if kind == "dummy" else kind, top))
            top += UNIT_HEIGHT
            after_row = True
    return rows, ties


def moments(points):
    count = len(points)
    return [sum(value(x, y) for x, y in points) / count
            for value in (lambda x, y: x, lambda x, y: y, lambda x, y: x * x, lambda x, y: y * y, lambda x, y: x * y)]


def place(rows):
    """Group of every active slot (row, column): bit 0, the gate-line diode and the level shift at
    the centre, the other bits in point-symmetric pairs chosen by annealing their second moments."""
    middle = (ACTIVE_COLUMNS + 1) // 2
    group = {(3, middle): "b0", (4, middle): "dummy"}
    for column in range(middle - 5, middle + 6):
        if column != middle:
            group[(3, column)] = group[(4, column)] = "ref"
    for row in (3, 4):
        for column in (middle - 6, middle + 6):
            group[(row, column)] = "shift"

    # unit centres about the centroid of the active units
    origin = dict(row for row in rows if row[0] is not None)
    slots = [(row, column) for row in range(ACTIVE_ROWS) for column in range(1, ACTIVE_COLUMNS + 1)]
    points = {(row, column): (column * COLUMN_PITCH + UNIT_WIDTH / 2, origin[row] + UNIT_HEIGHT / 2)
              for row, column in slots}
    x0, y0, *_ = moments([points[slot] for slot in slots if group.get(slot) != "dummy"])
    points = {slot: (x - x0, y - y0) for slot, (x, y) in points.items()}
    mirror = {(row, column): (ACTIVE_ROWS - 1 - row, ACTIVE_COLUMNS + 1 - column) for row, column in slots}

    # The central diode leaves every bit the same excess of second moment, so the bits are
    # matched to the pool of their own slots, which keeps them equal to one another.
    pairs = [slot for slot in slots if slot not in group and slot < mirror[slot]]
    second = [moments([points[slot]])[2:] for slot in pairs]
    pool = [sum(values[m] for values in second) / len(pairs) for m in range(3)]
    scale = (pool[0], pool[1], math.sqrt(pool[0] * pool[1]))
    sizes = [2 ** bit // 2 for bit in range(8)]
    owner = [bit for bit in range(1, 8) for _ in range(sizes[bit])]
    random.Random(7).shuffle(owner)
    sums = [[sum(second[i][m] for i in range(len(pairs)) if owner[i] == bit) for m in range(3)] for bit in range(8)]

    def cost(bit, total):
        return sizes[bit] * sum(((total[m] / sizes[bit] - pool[m]) / scale[m]) ** 2 for m in range(3))

    # annealing by swaps of two pairs
    draw = random.Random(11)
    temperature = 0.1
    for _ in range(400000):
        i, j = draw.randrange(len(pairs)), draw.randrange(len(pairs))
        a, b = owner[i], owner[j]
        if a != b:
            new_a = [sums[a][m] - second[i][m] + second[j][m] for m in range(3)]
            new_b = [sums[b][m] - second[j][m] + second[i][m] for m in range(3)]
            change = cost(a, new_a) + cost(b, new_b) - cost(a, sums[a]) - cost(b, sums[b])
            if change < 0 or draw.random() < math.exp(-change / temperature):
                owner[i], owner[j], sums[a], sums[b] = b, a, new_a, new_b
        temperature = max(1e-6, temperature * 0.99997)
    for slot, bit in zip(pairs, owner):
        group[slot] = group[mirror[slot]] = f"b{bit}"

    # residuals against the whole active array
    whole = moments([points[slot] for slot in slots if group[slot] != "dummy"])
    print("moment residuals of each group against the active array (x, y in um; x2, y2, xy in um2)")
    print(f"{'group':6} {'units':>5} {'x':>8} {'y':>8} {'x2':>9} {'y2':>9} {'xy':>9}")
    for name in BITS + ["ref", "shift"]:
        mine = [points[slot] for slot in slots if group[slot] == name]
        residual = [value - aim for value, aim in zip(moments(mine), whole)]
        print(f"{name:6} {len(mine):5d} {residual[0]:8.3f} {residual[1]:8.3f} "
              + " ".join(f"{value:9.2f}" for value in residual[2:]))
    return group


# drawing

def draw(unit, rows, ties, group):
    top = gdstk.Cell("unit_array")
    left, right = -EDGE, (COLUMNS - 1) * COLUMN_PITCH + UNIT_WIDTH + EDGE
    first, last = COLUMN_PITCH, ACTIVE_COLUMNS * COLUMN_PITCH + UNIT_WIDTH
    track = {}

    # substrate tie rows
    for y in ties:
        box(top, ACTIV, left + 0.05, y, right - 0.05, y + 0.3)
        box(top, PSD, left + 0.02, y - 0.03, right - 0.02, y + 0.33)
        box(top, METAL[1], left, y + 0.07, right, y + 0.23)
        for step in range(int((right - left - 0.5) / 0.5) + 1):
            box(top, CONT, left + 0.2 + 0.5 * step, y + 0.07, left + 0.36 + 0.5 * step, y + 0.23)

    # vss spines on both sides
    bottom, ceiling = ties[0] + 0.07, ties[-1] + 0.23
    box(top, METAL[1], left, bottom, left + 0.3, ceiling)
    box(top, METAL[1], right - 0.3, bottom, right, ceiling)
    top.add(gdstk.Label("vss", (left + 0.15, (bottom + ceiling) / 2), layer=TEXT[1][0], texttype=TEXT[1][1]))

    for row, y in rows:
        # source line, strapped to a tie row right below
        box(top, METAL[1], left, y + SOURCE_Y - 0.105, right, y + SOURCE_Y + 0.105)
        below = y - TIE_GAP + TIE_SPACE
        if any(abs(below - tie) < 1e-6 for tie in ties):
            for column in range(COLUMNS):
                mid = column * COLUMN_PITCH + UNIT_WIDTH / 2
                box(top, METAL[1], mid - 0.08, below + 0.07, mid + 0.08, y + SOURCE_Y)

        # gate line on Metal1, one Metal3 track a drain net
        if row is not None:
            box(top, METAL[1], first - GATE_TAB, y + GATE_LINE_Y - 0.15, last, y + GATE_LINE_Y + 0.15)
            present = {net_of(group[(row, column)]) for column in range(1, ACTIVE_COLUMNS + 1)
                       if group[(row, column)] not in ("dummy", "shift")}
            for index, net in enumerate(sorted(present, key=NETS.index)):
                track[(row, net)] = y + TRACK_Y + index * TRACK_PITCH
                box(top, METAL[3], first, track[(row, net)] - 0.1, last, track[(row, net)] + 0.1)

        for column in range(COLUMNS):
            x = column * COLUMN_PITCH
            kind = group.get((row, column), "dummy")
            reference = gdstk.Reference(unit, (x, y))
            reference.set_gds_property(1, kind)
            top.add(reference)

            # gate contact on the tab: a dummy's low, to its source line
            mid = x + UNIT_WIDTH / 2
            if kind == "dummy":
                box(top, CONT, x - 0.30, y + 0.41, x - 0.14, y + 0.57)
                box(top, METAL[1], x - 0.30, y + SOURCE_Y, x - 0.14, y + 0.62)
            else:
                box(top, CONT, x - 0.30, y + GATE_LINE_Y - 0.08, x - 0.14, y + GATE_LINE_Y + 0.08)

            # drain stub on Metal2 down to its track, the gate line or the source line
            box(top, METAL[1], mid - 0.145, y + DRAIN_Y - 0.105, mid + 0.145, y + DRAIN_Y + 0.105)
            via(top, 1, mid, y + DRAIN_Y)
            if kind == "dummy":
                end = y + SOURCE_Y
            elif kind == "shift":
                end = y + GATE_LINE_Y
            else:
                end = track[(row, net_of(kind))]
            via(top, 1 if kind in ("dummy", "shift") else 2, mid, end)
            box(top, METAL[2], mid - 0.1, end - 0.145, mid + 0.1, y + DRAIN_Y + 0.145)

    # ports: Metal4 buses over the middle columns, the gate line's through a via stack
    low = min(y for row, y in rows if row is not None) + GATE_LINE_Y - 0.2
    high = ties[-1] + 0.3
    for index, net in enumerate(NETS + ["vg"]):
        x = (COLUMNS // 2 - 5 + index) * COLUMN_PITCH + UNIT_WIDTH + (COLUMN_PITCH - UNIT_WIDTH) / 2
        box(top, METAL[4], x - 0.1, low, x + 0.1, high)
        top.add(gdstk.Label(net, (x, high - 0.15), layer=TEXT[4][0], texttype=TEXT[4][1]))
        for row, y in rows:
            if net == "vg" and row is not None:
                for level in (1, 2, 3):
                    via(top, level, x, y + GATE_LINE_Y, pad=0.19 if level < 3 else 0.0)
            elif (row, net) in track:
                via(top, 3, x, track[(row, net)])
    return top


def main():
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    unit = kit_unit()
    rows, ties = floor_plan()
    top = draw(unit, rows, ties, place(rows))
    library = gdstk.Library("trasink", unit=1e-6, precision=1e-9)
    library.add(top, unit)
    library.write_gds(OUTPUT)
    (x0, y0), (x1, y1) = top.bounding_box()
    devices = COLUMNS * len(rows)
    print(f"{devices} units, {devices - 279} of them dummies; {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()

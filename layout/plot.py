#!/usr/bin/env python3
"""Plot the unit array by group: python3 layout/plot.py [build/gds/unit_array.gds] [doc/unit_array_layout.png]"""

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import Patch, Rectangle

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/gds/unit_array.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/unit_array_layout.png"
ACTIV = (1, 0)
COLOURS = {"b0": "#000000", "b1": "#8c564b", "b2": "#e377c2", "b3": "#bcbd22", "b4": "#17becf",
           "b5": "#9467bd", "b6": "#2ca02c", "b7": "#1f77b4", "ref": "#d62728", "shift": "#ff7f0e",
           "dummy": "#d9d9d9"}

top = next(cell for cell in gdstk.read_gds(GDS).top_level() if cell.name == "unit_array")
figure, axes = plt.subplots(figsize=(6.2, 6.6), dpi=110)

# units by the group stored on each placement
for reference in top.references:
    group = (reference.get_gds_property(1) or "").rstrip("\0")
    if group not in COLOURS:
        sys.exit(f"{GDS}: a unit without a known group ({group})")
    active = gdstk.boolean(reference.cell.get_polygons(layer=ACTIV[0], datatype=ACTIV[1]), [], "or")
    (ax0, ay0), (ax1, ay1) = active[0].bounding_box()
    x, y = reference.origin
    axes.add_patch(Rectangle((x + ax0, y + ay0), ax1 - ax0, ay1 - ay0, color=COLOURS[group], linewidth=0))

# substrate ties
for polygon in top.polygons:
    (x0, y0), (x1, y1) = polygon.bounding_box()
    if (polygon.layer, polygon.datatype) == ACTIV:
        axes.add_patch(Rectangle((x0, y0), x1 - x0, y1 - y0, color="#7f7f7f", linewidth=0))

(x0, y0), (x1, y1) = top.bounding_box()
axes.set_xlim(x0 - 1, x1 + 1)
axes.set_ylim(y0 - 1, y1 + 1)
axes.set_aspect("equal")
axes.set_xlabel("x (um)")
axes.set_ylabel("y (um)")
axes.set_title(f"unit_array, {x1 - x0:.1f} x {y1 - y0:.1f} um", fontsize=10)
handles = [Patch(color=colour, label=group) for group, colour in COLOURS.items()]
handles.append(Patch(color="#7f7f7f", label="tie"))
axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.01, 1), fontsize=8, frameon=False)
figure.tight_layout()
figure.savefig(PNG)

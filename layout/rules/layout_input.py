import os
import re
import sys
import traceback
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

CLEAN, VIOLATED, CANNOT_RUN = 0, 1, 2


class CannotRun(Exception):
    pass


def kit_layer_table(path=None):
    """Layer name (as 'Metal1.drawing') to (layer, datatype), from the kit's .lyp."""
    if path is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise CannotRun("PDK_ROOT is not set, so the kit's layer table cannot be found")
        path = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise CannotRun(f"cannot read the layer table {path}: {error}") from error

    table = {}
    for entry in tree.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        match = re.match(r"\s*(\d+)/(\d+)", entry.findtext("source") or "")
        if name and match:
            table[name] = (int(match[1]), int(match[2]))
    if not table:
        raise CannotRun(f"the layer table {path} names no layer")
    return table


def layer_numbers(table, names):
    missing = [name for name in names if name not in table]
    if missing:
        raise CannotRun("unknown layer, not in the kit's layer table: " + ", ".join(missing))
    return {name: table[name] for name in names}


def open_cell(path, cell_name=None):
    if not Path(path).is_file():
        raise CannotRun(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CannotRun(f"cannot read {path}: {error}") from error

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise CannotRun(f"{path} has no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(sorted(top.name for top in tops)) or "none"
            raise CannotRun(f"{path} has {len(tops)} top cells ({names}): name one with --cell")
        cell = tops[0]

    # an empty cell is taken as a wrong file or cell name, not as a clean layout
    if cell.bbox().empty():
        raise CannotRun(f"cell {cell.name} in {path} holds no shapes")
    return layout, cell


def flat_region(layout, cell, layer_datatype):
    """Every shape of the layer under the cell, flattened and merged."""
    index = layout.find_layer(*layer_datatype)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def deep_region(layout, cell, layer_datatype, store):
    """The same shapes kept in their hierarchy, for KLayout's deep mode."""
    index = layout.layer(*layer_datatype)
    return db.Region(cell.begin_shapes_rec(index), store)


def to_dbu(layout, microns):
    return round(microns / layout.dbu)


def place(layout, box):
    dbu = layout.dbu
    return (f"x {box.left * dbu:.3f}..{box.right * dbu:.3f} "
            f"y {box.bottom * dbu:.3f}..{box.top * dbu:.3f} um")


def run(check, argv=None):
    """Run a check and turn every error into exit code 2, never 0."""
    program = Path(sys.argv[0]).name
    try:
        return check(argv)
    except CannotRun as error:
        print(f"{program}: cannot run: {error}", file=sys.stderr)
    except Exception:
        traceback.print_exc()
        print(f"{program}: cannot run: internal error", file=sys.stderr)
    return CANNOT_RUN

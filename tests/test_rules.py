import json
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "layout" / "rules"
CASES = ROOT / "tests" / "cases" / "rules"
sys.path.insert(0, str(RULES))

import klayout.db as db  # noqa: E402

from layout_input import kit_layer_table  # noqa: E402


def load_cases():
    params = []
    for path in sorted(CASES.glob("*.json")):
        suite = json.loads(path.read_text())
        for case in suite["cases"]:
            marks = []
            if "xfail" in case:
                marks.append(pytest.mark.xfail(reason=case["xfail"], strict=True))
            params.append(pytest.param(suite["script"], case, marks=marks,
                                       id=f"{path.stem}-{case['name']}"))
    return params


def add_shapes(layout, cell, shapes, table):
    for name, boxes in shapes.items():
        index = layout.layer(*table[name])
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))


def write_gds(case, path, table):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    add_shapes(layout, top, case.get("shapes", {}), table)
    if "subcell" in case:
        child = layout.create_cell("CHILD")
        add_shapes(layout, child, case["subcell"]["shapes"], table)
        for x, y in case["subcell"]["at"]:
            top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, y))))
    if case.get("second_top"):
        layout.create_cell("OTHER")
    layout.write(str(path))


def write_table_without(name, path):
    tree = ElementTree.parse(kit_table_path())
    for parent in list(tree.iter()):
        for entry in list(parent):
            if entry.tag == "properties" and (entry.findtext("name") or "").strip() == name:
                parent.remove(entry)
    tree.write(path)


def kit_table_path():
    return (Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout"
            / "tech" / "sg13g2.lyp")


@pytest.mark.parametrize("script, case", load_cases())
def test_rule_case(script, case, tmp_path):
    gds = tmp_path / "case.gds"
    if "garbled" in case:
        gds.write_text(case["garbled"])
    elif not case.get("no_file"):
        write_gds(case, gds, kit_layer_table())

    argv = [sys.executable, str(RULES / script), str(gds)]
    cell = case.get("ask_cell", "TOP")
    if cell is not None:
        argv += ["--cell", cell]
    if "drop_layer" in case:
        table = tmp_path / "table.lyp"
        write_table_without(case["drop_layer"], table)
        argv += ["--layer-table", str(table)]

    done = subprocess.run(argv, cwd=tmp_path, capture_output=True, text=True, timeout=120)
    report = done.stdout + done.stderr
    assert done.returncode == case["exit"], report

    if case["exit"] == 2:
        assert "cannot run: " in done.stderr and case["message"] in done.stderr, report
        assert "violations =" not in done.stdout, report
        return

    lines = done.stdout.strip().splitlines()
    name, _, value = lines[-1].partition(" = ")
    assert name == "violations", report
    assert int(value.split()[0]) == case["count"], report
    assert sorted(line.split()[0] for line in lines[:-1]) == sorted(case["rules"]), report


def test_kit_layer_numbers():
    # the numbers the kit's DRC deck reads (layers_def.drc), so the generator and the
    # scripts cannot agree on a wrong table
    table = kit_layer_table()
    expected = {"Activ.drawing": (1, 0), "pSD.drawing": (14, 0), "nSD.block": (7, 21),
                "NWell.drawing": (31, 0), "PWell.block": (46, 21), "DigiSub.drawing": (60, 0),
                "Metal1.drawing": (8, 0), "Metal2.drawing": (10, 0), "Metal3.drawing": (30, 0),
                "Metal4.drawing": (50, 0), "Metal5.drawing": (67, 0),
                "TopMetal2.drawing": (134, 0), "IND.drawing": (27, 0)}
    assert {name: table.get(name) for name in expected} == expected

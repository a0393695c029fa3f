# ============================================================================
# test_cells.py    template invariants of every built cell
# ============================================================================

import re
import tomllib

import klayout.db as db

from ibslicegen import __main__ as cli
from ibslicegen import flow, netlist

from conftest import ROOT


def regions(gds, name, rule_table):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        found[info.layer, info.datatype] = db.Region(cell.shapes(index))
    return found


def test_outline_is_whole_sites_and_one_row(built, rule_table):
    for name in cli.library_cells():
        shapes = regions(flow.paths(built, name)["draw"], name, rule_table)
        outline = shapes[rule_table.layer("prBoundary", "boundary")].bbox()
        assert outline.left == 0 and outline.bottom == 0
        assert outline.height() == 3780
        assert outline.width() % 480 == 0 and outline.width() > 0


def test_rails_and_pins_are_metal1(built, rule_table):
    for name in cli.library_cells():
        shapes = regions(flow.paths(built, name)["draw"], name, rule_table)
        width = shapes[rule_table.layer("prBoundary", "boundary")].bbox().width()
        pins = shapes[rule_table.layer("Metal1", "pin")]
        for box in (db.Box(0, -220, width, 220), db.Box(0, 3560, width, 4000)):
            assert (db.Region(box) - pins).is_empty(), name
        for layer_name in ("Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"):
            assert rule_table.layer(layer_name) not in shapes, name

        lef = flow.paths(built, name)["lef"].read_text()
        layers = set(re.findall(r"PIN \w+.*?LAYER (\w+) ;", lef, re.S))
        assert layers == {"Metal1"}, name
        cell = netlist.read_cell(flow.paths(built, name)["schematic"], name)
        assert re.findall(r"^  PIN (\w+)$", lef, re.M) == cell.ports


def test_lef_header_states_the_tap_policy(built):
    for name in cli.library_cells():
        lef = flow.paths(built, name)["lef"].read_text()
        assert "Tap policy" in lef
        assert "SYMMETRY X Y ;" in lef and "SITE CoreSite ;" in lef


def test_signoff_lists_every_library_cell():
    config = tomllib.loads((ROOT / "signoff" / "ted.toml").read_text())
    assert sorted(config["library"]["cells"]) == cli.library_cells()

# ============================================================================
# test_cells.py    template invariants of every built cell
# ============================================================================

import json
import os
import re
import shutil
import tomllib

import klayout.db as db
import pytest

from ibslicegen import __main__ as cli
from ibslicegen import flow, lef, netlist

from conftest import ROOT, stale_cells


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


def test_signoff_lists_every_library_cell(built):
    config = tomllib.loads((ROOT / "signoff" / "ted.toml").read_text())
    assert sorted(config["library"]["cells"]) == cli.library_cells()
    ports = {entry["name"]: entry["ports"].split() for entry in config["cell"]}
    for name in cli.library_cells():
        cell = netlist.read_cell(flow.paths(built, name)["schematic"], name)
        assert ports[name] == cell.ports, name


def antenna(lef, port, kind):
    block = re.search(rf"  PIN {port}\n(.*?)  END {port}", lef, re.S).group(1)
    found = re.search(rf"ANTENNA{kind}AREA ([0-9.]+) LAYER Metal1", block)
    return float(found.group(1)) if found else 0.0


def test_antenna_areas_match_hand_calculation(built):
    # gate of A: NOR NMOS 0.30 um and PMOS 1.00 um wide, 0.13 um long
    lef = flow.paths(built, "ted_or4err")["lef"].read_text()
    assert antenna(lef, "A", "GATE") == round((0.30 + 1.00) * 0.13, 4)
    assert antenna(lef, "A", "DIFF") == 0.0

    # X of ted_dly_2 sits at a diffusion end, in a column that the router moved out to
    # 0.41 um from the output gate so that both may carry Metal1 of different nets: 0.41
    # um less half the 0.13 um gate plus the 0.15 um contact reach, on 0.74 um NMOS and
    # 1.00 um PMOS
    routed = json.loads(flow.paths(built, "ted_dly_2")["route"].read_text())
    assert [9, 10] in routed["relaxed"]
    lef = flow.paths(built, "ted_dly_2")["lef"].read_text()
    assert antenna(lef, "X", "DIFF") == round((0.74 + 1.00) * (0.41 - 0.065 + 0.15), 4)
    assert antenna(lef, "X", "GATE") == 0.0


def test_lef_writer_refuses_a_layout_without_outline_or_labels(built, rule_table, tmp_path):
    source = flow.paths(built, "ted_dly_2")
    cell = netlist.read_cell(source["schematic"], "ted_dly_2")
    info = {"ports": cell.ports, "directions": cell.directions, "site": "CoreSite"}
    for layer, purpose, message in (("prBoundary", "boundary", "prBoundary"),
                                    ("Metal1", "text", "labels")):
        layout = db.Layout()
        layout.read(str(source["draw"]))
        number, datatype = rule_table.layer(layer, purpose)
        layout.delete_layer(layout.find_layer(number, datatype))
        damaged = tmp_path / f"no_{purpose}.gds"
        layout.write(str(damaged))
        with pytest.raises(lef.LefError, match=message):
            lef.write_lef(damaged, "ted_dly_2", info, rule_table)


# ----------------------------------------------------------------------------
# The build stage's folder that the tests read
# ----------------------------------------------------------------------------

def test_build_stage_folder_is_fresh(built):
    assert stale_cells(built) == []


def test_missing_or_changed_cell_of_the_build_stage_is_refused(built, tmp_path):
    missing = tmp_path / "missing"
    shutil.copytree(built, missing)
    flow.paths(missing, "ted_dly_2")["draw"].unlink()
    assert [line.split(":")[0] for line in stale_cells(missing)] == ["ted_dly_2"]

    changed = tmp_path / "changed"
    shutil.copytree(built, changed)
    lef = flow.paths(changed, "ted_or4err")["lef"]
    lef.write_text(lef.read_text().replace("SYMMETRY X Y", "SYMMETRY X"))
    problems = stale_cells(changed)
    assert len(problems) == 1 and "differs from what the lef step wrote" in problems[0]


def test_build_older_than_the_code_is_refused(built, tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(built, copy)
    newest = min(path.stat().st_mtime for name in cli.library_cells()
                 for path in flow.paths(copy, name).values())
    source = tmp_path / "geomcheck.py"
    source.write_text("")
    os.utime(source, (newest, newest))
    assert stale_cells(copy, source) == []

    os.utime(source, (newest + 1, newest + 1))
    problems = stale_cells(copy, source)
    assert problems and all(f"is older than {source}" in line for line in problems)


def test_build_of_other_sizes_is_refused(built, tmp_path, monkeypatch):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(flow.SIZES.read_text().replace("wn_nor  = 0.30", "wn_nor  = 0.35"))
    monkeypatch.setattr(flow, "SIZES", sizes)
    problems = stale_cells(built)
    assert [line.split(":")[0] for line in problems] == ["ted_or4err"]
    assert "was made from another sizes of ted_or4err" in problems[0]

# ============================================================================
# test_geomcheck.py    limits, shorts and opens of the geometric check
# ============================================================================

import shutil

import klayout.db as db
import pytest

from ibslicegen import flow, geomcheck


def probe(rule_table, shapes):
    """A scratch cell holding (layer, box in nm) shapes."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    for name, box in shapes:
        number, datatype = rule_table.layer(name)
        cell.shapes(layout.layer(number, datatype)).insert(db.Box(*box))
    return geomcheck.geometry_report(layout, cell, rule_table)


def rules_hit(report):
    return {finding.rule for finding in report.findings}


def metal1_bars(*gaps):
    shapes, x = [], 0
    for gap in (0,) + gaps:
        x += gap
        shapes.append(("Metal1", (x, 0, x + 160, 1000)))
        x += 160
    return shapes


# ----------------------------------------------------------------------------
# Width, space, area
# ----------------------------------------------------------------------------

def test_metal1_width_just_below_limit_fails(rule_table):
    assert "M1.a" in rules_hit(probe(rule_table, [("Metal1", (0, 0, 155, 1000))]))


def test_metal1_width_at_limit_passes(rule_table):
    assert "M1.a" not in rules_hit(probe(rule_table, [("Metal1", (0, 0, 160, 1000))]))


def test_metal1_space_just_below_limit_fails(rule_table):
    assert "M1.b" in rules_hit(probe(rule_table, metal1_bars(175)))


def test_metal1_space_at_limit_passes(rule_table):
    assert "M1.b" not in rules_hit(probe(rule_table, metal1_bars(180)))


def test_least_space_is_found_in_either_order(rule_table):
    first = probe(rule_table, metal1_bars(200, 175))
    second = probe(rule_table, metal1_bars(175, 200))
    assert first.least["M1.b"] == 175
    assert second.least["M1.b"] == 175


def test_metal1_area_limit(rule_table):
    assert "M1.d" in rules_hit(probe(rule_table, [("Metal1", (0, 0, 160, 560))]))
    assert "M1.d" not in rules_hit(probe(rule_table, [("Metal1", (0, 0, 160, 565))]))


# ----------------------------------------------------------------------------
# Enclosure
# ----------------------------------------------------------------------------

def contact_in_activ(margins):
    """One contact per Activ box, enclosed by the given margin on its left side."""
    shapes, x = [], 0
    for margin in margins:
        shapes.append(("Activ", (x, -100, x + margin + 160 + 100, 260)))
        left = x + margin
        shapes.append(("Cont", (left, 0, left + 160, 160)))
        shapes.append(("Metal1", (left, -100, left + 160, 600)))
        x += margin + 160 + 100 + 400
    return shapes


def test_contact_enclosure_just_below_limit_fails(rule_table):
    assert "Cnt.c" in rules_hit(probe(rule_table, contact_in_activ([65])))


def test_contact_enclosure_at_limit_passes(rule_table):
    assert "Cnt.c" not in rules_hit(probe(rule_table, contact_in_activ([70])))


def test_least_enclosure_is_found_in_either_order(rule_table):
    assert probe(rule_table, contact_in_activ([70, 90])).least["Cnt.c"] == 70
    assert probe(rule_table, contact_in_activ([90, 70])).least["Cnt.c"] == 70


def test_via_needs_end_enclosure_on_two_opposite_sides(rule_table):
    base = [("Via1", (0, 0, 190, 190)), ("Metal2", (-5, -50, 195, 800))]
    square = probe(rule_table, base + [("Metal1", (-10, -10, 200, 200))])
    assert "V1.c" in rules_hit(square)
    ended = probe(rule_table, base + [("Metal1", (-10, -50, 200, 800))])
    assert "V1.c" not in rules_hit(ended)


# ----------------------------------------------------------------------------
# Shorts, opens and bad input on a built cell
# ----------------------------------------------------------------------------

def scratch_copy(built, tmp_path, name):
    files = flow.paths(built, name)
    gds = tmp_path / f"{name}.gds"
    shutil.copy(files["draw"], gds)
    return gds, files["schematic"]


def edit(gds, name, rule_table, change):
    layout = db.Layout()
    layout.read(str(gds))
    change(layout, layout.cell(name))
    layout.write(str(gds))


def test_built_cell_is_clean(built, rule_table):
    files = flow.paths(built, "ted_or4err")
    report = geomcheck.check(files["draw"], files["schematic"], "ted_or4err", rule_table)
    assert report.clean, report.text()


def test_short_is_found(built, tmp_path, rule_table):
    gds, schematic = scratch_copy(built, tmp_path, "ted_or4err")

    def bridge(layout, cell):
        number, datatype = rule_table.layer("Metal1")
        width = cell.bbox().width()
        cell.shapes(layout.layer(number, datatype)).insert(db.Box(0, 1600, width, 1760))

    edit(gds, "ted_or4err", rule_table, bridge)
    report = geomcheck.check(gds, schematic, "ted_or4err", rule_table)
    assert "netlist" in rules_hit(report)


def test_open_is_found(built, tmp_path, rule_table):
    gds, schematic = scratch_copy(built, tmp_path, "ted_or4err")

    def cut_vias(layout, cell):
        number, datatype = rule_table.layer("Via1")
        index = layout.find_layer(number, datatype)
        assert index is not None and not cell.shapes(index).is_empty()
        cell.shapes(index).clear()

    edit(gds, "ted_or4err", rule_table, cut_vias)
    report = geomcheck.check(gds, schematic, "ted_or4err", rule_table)
    assert "netlist" in rules_hit(report)


def test_missing_layout_fails(built, tmp_path, rule_table):
    schematic = flow.paths(built, "ted_or4err")["schematic"]
    with pytest.raises(geomcheck.CheckError, match="missing"):
        geomcheck.check(tmp_path / "absent.gds", schematic, "ted_or4err", rule_table)


def test_garbled_layout_fails(built, tmp_path, rule_table):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02garbage that is no stream" * 4)
    schematic = flow.paths(built, "ted_or4err")["schematic"]
    with pytest.raises(geomcheck.CheckError):
        geomcheck.check(gds, schematic, "ted_or4err", rule_table)


def test_garbled_schematic_fails(built, tmp_path, rule_table):
    gds, _ = scratch_copy(built, tmp_path, "ted_or4err")
    schematic = tmp_path / "garbled.cdl"
    schematic.write_text(".SUBCKT ted_or4err A B\nMN0 x y\n")
    with pytest.raises(geomcheck.CheckError):
        geomcheck.check(gds, schematic, "ted_or4err", rule_table)


def test_wrong_cell_name_fails(built, tmp_path, rule_table):
    gds, schematic = scratch_copy(built, tmp_path, "ted_or4err")
    with pytest.raises(geomcheck.CheckError, match="no cell"):
        geomcheck.check(gds, schematic, "ted_dly_2", rule_table)

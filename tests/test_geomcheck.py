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


# ----------------------------------------------------------------------------
# Every other limit, just past it and at it
# ----------------------------------------------------------------------------

def two(layer, width, gap, height=1000):
    return [(layer, (0, 0, width, height)), (layer, (width + gap, 0, 2 * width + gap, height))]


def cut_in_metal(layer, size):
    return [(layer, (0, 0, size, size)), ("Metal1", (-100, -100, size + 100, size + 100))]


def contact_on_poly(enclosure):
    return [("GatPoly", (0, 0, 160 + 2 * enclosure, 160 + 2 * enclosure)),
            ("Cont", (enclosure, enclosure, enclosure + 160, enclosure + 160))]


def contact_beside_gate(gap):
    # contact on Activ at the given gap from a 0.13 um gate
    return [("Activ", (0, 0, 1000, 600)), ("GatPoly", (500, -200, 630, 800)),
            ("Cont", (500 - gap - 160, 220, 500 - gap, 380))]


def poly_contact_beside_activ(gap):
    return [("Activ", (0, 0, 400, 600)),
            ("GatPoly", (400 + gap - 70, 0, 400 + gap + 230, 300)),
            ("Cont", (400 + gap, 70, 400 + gap + 160, 230))]


def contact_end_enclosure(end):
    return [("Cont", (0, 0, 160, 160)), ("Metal1", (0, -end, 160, 160 + end + 400))]


def gate_end_cap(cap):
    return [("Activ", (0, 0, 1000, 600)), ("GatPoly", (400, -cap, 530, 600 + cap))]


def well_around_pmos(enclosure):
    return [("NWell", (0, 0, 2000, 2000)), ("pSD", (0, 0, 2000, 2000)),
            ("Activ", (enclosure, 500, enclosure + 600, 1100))]


def nmos_beside_well(gap):
    return [("NWell", (0, 0, 2000, 2000)), ("Activ", (2000 + gap, 500, 2600 + gap, 1100))]


LIMITS = [
    ("Act.a", lambda d: [("Activ", (0, 0, 150 - d, 1000))]),
    ("Act.b", lambda d: two("Activ", 300, 210 - d)),
    ("Gat.a", lambda d: [("GatPoly", (0, 0, 130 - d, 1000))]),
    ("Gat.b", lambda d: two("GatPoly", 200, 180 - d)),
    ("Cnt.a", lambda d: cut_in_metal("Cont", 160 - d)),
    ("Cnt.b", lambda d: two("Cont", 160, 180 - d, 160)),
    ("V1.a", lambda d: cut_in_metal("Via1", 190 - d)),
    ("V1.b", lambda d: two("Via1", 190, 220 - d, 190)),
    ("M2.a", lambda d: [("Metal2", (0, 0, 200 - d, 2000))]),
    ("M2.b", lambda d: two("Metal2", 200, 210 - d, 2000)),
    ("M2.d", lambda d: [("Metal2", (0, 0, 200, 720 - d))]),
    ("Cnt.d", lambda d: contact_on_poly(70 - d)),
    ("Cnt.f", lambda d: contact_beside_gate(110 - d)),
    ("Cnt.e", lambda d: poly_contact_beside_activ(140 - d)),
    ("M1.c1", lambda d: contact_end_enclosure(50 - d)),
    ("Gat.c", lambda d: gate_end_cap(180 - d)),
    ("NW.c", lambda d: well_around_pmos(310 - d)),
    ("NW.d", lambda d: nmos_beside_well(310 - d)),
]


@pytest.mark.parametrize("rule, shapes", LIMITS, ids=[rule for rule, _ in LIMITS])
def test_each_limit_just_past_fails_and_at_limit_passes(rule_table, rule, shapes):
    assert rule in rules_hit(probe(rule_table, shapes(5)))
    assert rule not in rules_hit(probe(rule_table, shapes(0)))


def test_least_width_is_found_in_either_order(rule_table):
    wide_first = [("Metal1", (0, 0, 200, 1000)), ("Metal1", (600, 0, 760, 1000))]
    narrow_first = [("Metal1", (0, 0, 160, 1000)), ("Metal1", (600, 0, 800, 1000))]
    assert probe(rule_table, wide_first).least["M1.a"] == 160
    assert probe(rule_table, narrow_first).least["M1.a"] == 160

# ============================================================================
# test_geomcheck.py    limits, shorts and opens of the geometric check
# ============================================================================

import shutil

import klayout.db as db
import pytest

from ibslicegen import flow, geomcheck


# far from every probe shape, for probes that give no cell outline of their own
PROBE_OUTLINE = ("prBoundary", "boundary", (-50000, -50000, 50000, 50000))


def probe(rule_table, shapes):
    """A scratch cell holding (layer, box in nm) or (layer, purpose, shape) entries."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    if not any(entry[0] == "prBoundary" for entry in shapes):
        shapes = [*shapes, PROBE_OUTLINE]
    for entry in shapes:
        name, purpose, shape = entry if len(entry) == 3 else (entry[0], "drawing", entry[1])
        number, datatype = rule_table.layer(name, purpose)
        if isinstance(shape, tuple):
            shape = db.Box(*shape)
        cell.shapes(layout.layer(number, datatype)).insert(shape)
    return geomcheck.geometry_report(layout, cell, rule_table)


def findings(report, rule):
    return [finding for finding in report.findings if finding.rule == rule]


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


def poly_beside_activ(gap):
    return [("Activ", (0, 0, 1000, 600)), ("GatPoly", (1000 + gap, 0, 1130 + gap, 600))]


def gate_beside_other_activ(gap):
    # the end cap of a gate over one Activ runs towards a second Activ
    return [("Activ", (0, 0, 1000, 600)), ("GatPoly", (400, -180, 530, 780)),
            ("Activ", (0, 780 + gap, 1000, 1380 + gap))]


def well_around_pmos(enclosure):
    return [("NWell", (0, 0, 2000, 2000)), ("pSD", (0, 0, 2000, 2000)),
            ("Activ", (enclosure, 500, enclosure + 600, 1100))]


def nmos_beside_well(gap):
    return [("NWell", (0, 0, 2000, 2000)), ("Activ", (2000 + gap, 500, 2600 + gap, 1100))]


def implant_around_pmos(enclosure):
    return [("NWell", (-1000, -1000, 3000, 3000)), ("pSD", (0, 0, 2000, 2000)),
            ("Activ", (enclosure, 500, enclosure + 600, 1100))]


def implant_beside_nmos(gap):
    return [("pSD", (0, 0, 2000, 2000)), ("Activ", (2000 + gap, 500, 2600 + gap, 1100))]


def implant_around_tie(enclosure):
    return [("pSD", (0, 0, 2000, 1000)), ("Activ", (enclosure, 300, enclosure + 600, 700))]


CELL_OUTLINE = ("prBoundary", "boundary", (0, 0, 4800, 3780))


def activ_beside_edge(side):
    def shapes(gap):
        left = gap if side == "left" else 4800 - gap - 600
        return [CELL_OUTLINE, ("Activ", (left, 1000, left + 600, 1600))]
    return shapes


def arm_beside_edge(gap):
    # a tie strip on both edges with an arm that stops short of the right one
    return [CELL_OUTLINE, ("Activ", (0, -150, 4800, 150)), ("Activ", (1000, 150, 1300, 1000)),
            ("Activ", (1000, 700, 4800 - gap, 1000))]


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
    ("Gat.d", lambda d: poly_beside_activ(70 - d)),
    ("Gat.d", lambda d: gate_beside_other_activ(70 - d)),
    ("pSD.c", lambda d: implant_around_pmos(180 - d)),
    ("pSD.d", lambda d: implant_beside_nmos(180 - d)),
    ("pSD.c1", lambda d: implant_around_tie(30 - d)),
    ("edge", activ_beside_edge("left")),
    ("edge", activ_beside_edge("right")),
    ("edge", arm_beside_edge),
]


@pytest.mark.parametrize("rule, shapes", LIMITS, ids=[rule for rule, _ in LIMITS])
def test_each_limit_just_past_fails_and_at_limit_passes(rule_table, rule, shapes):
    assert rule in rules_hit(probe(rule_table, shapes(5)))
    assert rule not in rules_hit(probe(rule_table, shapes(0)))


def test_edge_limit_is_half_the_activ_space(rule_table):
    half = rule_nm(rule_table, "Act.b") // 2
    assert findings(probe(rule_table, activ_beside_edge("left")(half - 5)), "edge")
    assert probe(rule_table, activ_beside_edge("left")(half)).least["edge"] == half


def test_least_width_is_found_in_either_order(rule_table):
    wide_first = [("Metal1", (0, 0, 200, 1000)), ("Metal1", (600, 0, 760, 1000))]
    narrow_first = [("Metal1", (0, 0, 160, 1000)), ("Metal1", (600, 0, 800, 1000))]
    assert probe(rule_table, wide_first).least["M1.a"] == 160
    assert probe(rule_table, narrow_first).least["M1.a"] == 160


# ----------------------------------------------------------------------------
# Poly beside diffusion
# ----------------------------------------------------------------------------

def poly_stubs(*gaps):
    """Pairs of Activ and field poly at the given gaps, 2 um apart."""
    shapes = []
    for index, gap in enumerate(gaps):
        x = index * 3000
        shapes.append(("Activ", (x, 0, x + 1000, 600)))
        shapes.append(("GatPoly", (x + 1000 + gap, 0, x + 1130 + gap, 600)))
    return shapes


def test_poly_near_activ_from_review_fails(rule_table):
    report = probe(rule_table, poly_beside_activ(40))
    assert "Gat.d" in rules_hit(report)
    assert report.least["Gat.d"] == 40


def test_least_poly_to_activ_is_found_in_either_order(rule_table):
    assert probe(rule_table, poly_stubs(90, 75)).least["Gat.d"] == 75
    assert probe(rule_table, poly_stubs(75, 90)).least["Gat.d"] == 75


def test_gate_with_end_caps_is_no_poly_spacing_finding(rule_table):
    report = probe(rule_table, gate_end_cap(180) + [
        ("GatPoly", (315, 780, 615, 1080)), ("Cont", (385, 850, 545, 1010))])
    assert "Gat.d" not in rules_hit(report)


# ----------------------------------------------------------------------------
# Pins and labels
# ----------------------------------------------------------------------------

def pin_in_metal(metal, overhang):
    return [(metal, (0, 0, 400, 2000)), (metal, "pin", (0, 0, 400 + overhang, 2000))]


def label_in_pin(metal, x):
    return [(metal, (0, 0, 400, 2000)), (metal, "pin", (0, 0, 400, 2000)),
            (metal, "text", db.Text("A", db.Trans(db.Vector(x, 1000))))]


@pytest.mark.parametrize("metal", ["Metal1", "Metal2"])
def test_pin_past_its_metal_fails(rule_table, metal):
    assert "pin" in rules_hit(probe(rule_table, pin_in_metal(metal, 5)))
    assert "pin" in rules_hit(probe(rule_table, pin_in_metal(metal, 10)))


@pytest.mark.parametrize("metal", ["Metal1", "Metal2"])
def test_pin_flush_with_its_metal_passes(rule_table, metal):
    assert "pin" not in rules_hit(probe(rule_table, pin_in_metal(metal, 0)))


def test_pin_on_the_other_metal_fails(rule_table):
    shapes = [("Metal2", (0, 0, 400, 2000)), ("Metal1", "pin", (0, 0, 400, 2000))]
    assert "pin" in rules_hit(probe(rule_table, shapes))


@pytest.mark.parametrize("metal", ["Metal1", "Metal2"])
def test_label_outside_its_pin_fails(rule_table, metal):
    assert "label" in rules_hit(probe(rule_table, label_in_pin(metal, 405)))


@pytest.mark.parametrize("metal", ["Metal1", "Metal2"])
def test_label_on_its_pin_edge_passes(rule_table, metal):
    assert "label" not in rules_hit(probe(rule_table, label_in_pin(metal, 400)))


# ----------------------------------------------------------------------------
# Layer set
# ----------------------------------------------------------------------------

ABOVE_METAL2 = ["Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopMetal1", "TopMetal2"]


@pytest.mark.parametrize("layer", ABOVE_METAL2)
def test_layer_above_metal2_fails(rule_table, layer):
    report = probe(rule_table, [("Metal1", (0, 0, 400, 2000)), (layer, (0, 0, 200, 200))])
    assert "layers" in rules_hit(report)
    assert layer in findings(report, "layers")[0].text


def test_metal3_pin_and_nsd_fail(rule_table):
    assert "layers" in rules_hit(probe(rule_table, [("Metal3", "pin", (0, 0, 200, 200))]))
    assert "layers" in rules_hit(probe(rule_table, [("nSD", (0, 0, 200, 200))]))


def test_layer_unknown_to_the_rule_table_fails(rule_table):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    cell.shapes(layout.layer(235, 4)).insert(db.Box(0, 0, 200, 200))
    report = geomcheck.geometry_report(layout, cell, rule_table)
    assert "235/4" in findings(report, "layers")[0].text


def test_every_layer_of_the_cells_passes(rule_table):
    shapes = [(name, purpose, (0, 0, 400, 400)) for name, purpose in geomcheck.CELL_LAYERS]
    shapes.append(("Metal1", "text", db.Text("A", db.Trans(db.Vector(200, 200)))))
    report = probe(rule_table, shapes)
    assert "layers" not in rules_hit(report)


def test_empty_layer_passes(rule_table):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    layout.layer(*rule_table.layer("Metal3"))
    assert "layers" not in rules_hit(geomcheck.geometry_report(layout, cell, rule_table))


# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

OFF_GRID = [
    ("drawing", lambda x, y: ("Metal1", (x, y, x + 160, y + 1000))),
    ("pin", lambda x, y: ("Metal1", "pin", (x, y, x + 160, y + 1000))),
    ("text", lambda x, y: ("Metal2", "text", db.Text("A", db.Trans(db.Vector(x, y))))),
    ("boundary", lambda x, y: ("prBoundary", "boundary", (x, y, x + 480, y + 3780))),
    ("polygon", lambda x, y: ("Metal1", db.Polygon([db.Point(0, 0), db.Point(x + 500, 0),
                                                     db.Point(x + 500, y + 500),
                                                     db.Point(0, 500)]))),
]


@pytest.mark.parametrize("shape", [shape for _, shape in OFF_GRID],
                         ids=[name for name, _ in OFF_GRID])
def test_vertex_one_nanometre_off_grid_fails(rule_table, shape):
    assert "grid" in rules_hit(probe(rule_table, [shape(1, 0)]))
    assert "grid" in rules_hit(probe(rule_table, [shape(0, 1)]))


@pytest.mark.parametrize("shape", [shape for _, shape in OFF_GRID],
                         ids=[name for name, _ in OFF_GRID])
def test_vertex_on_grid_passes(rule_table, shape):
    assert "grid" not in rules_hit(probe(rule_table, [shape(5, 0)]))
    assert "grid" not in rules_hit(probe(rule_table, [shape(0, 5)]))


def test_grid_finding_names_layer_and_point(rule_table):
    finding = findings(probe(rule_table, [("Metal1", (1, 0, 161, 1000))]), "grid")[0]
    assert "Metal1 drawing (8/0)" in finding.text
    assert "(0.001, 0.000)" in finding.where


def test_off_grid_instance_fails(rule_table):
    layout = db.Layout()
    layout.dbu = 0.001
    top, child = layout.create_cell("probe"), layout.create_cell("child")
    child.shapes(layout.layer(*rule_table.layer("Metal1"))).insert(db.Box(0, 0, 160, 1000))
    top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(0, 3))))
    assert "grid" in rules_hit(geomcheck.geometry_report(layout, top, rule_table))


@pytest.mark.parametrize("dbu", [0.002, 0.0005])
def test_database_unit_other_than_a_nanometre_fails(rule_table, dbu):
    layout = db.Layout()
    layout.dbu = dbu
    cell = layout.create_cell("probe")
    cell.shapes(layout.layer(*rule_table.layer("Metal1"))).insert(db.Box(0, 0, 80, 500))
    with pytest.raises(geomcheck.CheckError, match="database unit"):
        geomcheck.geometry_report(layout, cell, rule_table)


# ----------------------------------------------------------------------------
# The review's mutants of a built cell
# ----------------------------------------------------------------------------

def grow_a_pin(rule_table):
    def change(layout, cell):
        index = layout.find_layer(*rule_table.layer("Metal1", "pin"))
        shape = next(iter(cell.shapes(index).each()))
        shape.polygon = shape.polygon.sized(10)
    return change


def poly_beside_first_device(rule_table):
    def change(layout, cell):
        activ = layout.find_layer(*rule_table.layer("Activ"))
        boxes = [shape.bbox() for shape in cell.shapes(activ).each()]
        device = min((box for box in boxes if box.width() < cell.bbox().width() / 2),
                     key=lambda box: box.left)
        poly = layout.find_layer(*rule_table.layer("GatPoly"))
        cell.shapes(poly).insert(db.Box(device.left - 170, device.bottom,
                                        device.left - 40, device.top))
    return change


def metal3_inside(rule_table):
    def change(layout, cell):
        box = cell.bbox()
        x, y = box.center().x // 5 * 5, box.center().y // 5 * 5
        cell.shapes(layout.layer(*rule_table.layer("Metal3"))).insert(
            db.Box(x, y, x + 200, y + 200))
    return change


def tie_moved_right(rule_table):
    # mutant 11 of make mutants SEED=5077: the VSS tie Activ moved right by 60 nm
    def change(layout, cell):
        index = layout.find_layer(*rule_table.layer("Activ"))
        tie = next(shape for shape in cell.shapes(index).each() if shape.bbox().bottom < 0)
        tie.polygon = tie.polygon.moved(60, 0)
    return change


REVIEW = [("pin", grow_a_pin), ("Gat.d", poly_beside_first_device), ("layers", metal3_inside),
          ("pSD.c1", tie_moved_right), ("edge", tie_moved_right)]


@pytest.mark.parametrize("rule, mutant", REVIEW, ids=[rule for rule, _ in REVIEW])
def test_review_mutant_is_found(built, tmp_path, rule_table, rule, mutant):
    gds, schematic = scratch_copy(built, tmp_path, "ted_or4err")
    edit(gds, "ted_or4err", rule_table, mutant(rule_table))
    report = geomcheck.check(gds, schematic, "ted_or4err", rule_table)
    assert rule in rules_hit(report), report.text()


@pytest.mark.parametrize("name", ["ted_dly_2", "ted_errlat_1", "ted_dfrbp_1"])
def test_other_built_cells_are_clean(built, rule_table, name):
    files = flow.paths(built, name)
    report = geomcheck.check(files["draw"], files["schematic"], name, rule_table)
    assert report.clean, report.text()


# ----------------------------------------------------------------------------
# Implant around and beside diffusion
# ----------------------------------------------------------------------------

def test_least_implant_enclosure_is_found_in_either_order(rule_table):
    def two_pmos(first, second):
        return [("NWell", (-1000, -1000, 6000, 3000)), ("pSD", (0, 0, 5000, 2000)),
                ("Activ", (first, 500, first + 600, 1100)),
                ("Activ", (5000 - second - 600, 500, 5000 - second, 1100))]

    assert probe(rule_table, two_pmos(200, 190)).least["pSD.c"] == 190
    assert probe(rule_table, two_pmos(190, 200)).least["pSD.c"] == 190


def test_least_implant_space_is_found_in_either_order(rule_table):
    def two_nmos(first, second):
        return [("pSD", (0, 0, 2000, 2000)),
                ("Activ", (-first - 600, 500, -first, 1100)),
                ("Activ", (2000 + second, 500, 2600 + second, 1100))]

    assert probe(rule_table, two_nmos(250, 200)).least["pSD.d"] == 200
    assert probe(rule_table, two_nmos(200, 250)).least["pSD.d"] == 200


def test_tie_running_out_of_its_implant_fails(rule_table):
    shapes = [("pSD", (0, 0, 2000, 1000)), ("Activ", (1800, 300, 2400, 700))]
    assert "not covered" in findings(probe(rule_table, shapes), "pSD.c1")[0].text


def test_pmos_in_the_well_is_not_held_to_the_tie_enclosure(rule_table):
    report = probe(rule_table, implant_around_pmos(30))
    assert "pSD.c" in rules_hit(report)
    assert "pSD.c1" not in rules_hit(report)


# ----------------------------------------------------------------------------
# Activ at the left and right cell edges
# ----------------------------------------------------------------------------

def tie_strip(left, right):
    return [CELL_OUTLINE, ("pSD", (-70, -180, 4870, 180)), ("Activ", (left, -150, right, 150))]


def test_tie_strip_flush_with_both_edges_passes(rule_table):
    report = probe(rule_table, tie_strip(0, 4800))
    assert report.clean, report.text()
    assert "edge" not in report.least


@pytest.mark.parametrize("left, right", [(-5, 4800), (0, 4805)], ids=["left", "right"])
def test_tie_strip_just_past_an_edge_fails(rule_table, left, right):
    assert "past" in findings(probe(rule_table, tie_strip(left, right)), "edge")[0].text


@pytest.mark.parametrize("outline", [
    [],
    [("prBoundary", "boundary", (0, 0, 2400, 3780)),
     ("prBoundary", "boundary", (3000, 0, 4800, 3780))],
    [("prBoundary", "boundary", (0, 0, 4800, 3780)),
     ("prBoundary", "boundary", (0, 3780, 2400, 4000))],
], ids=["none", "two", "not-a-box"])
def test_cell_outline_other_than_one_box_fails(rule_table, outline):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    for name, purpose, box in [*outline, ("Activ", "drawing", (1000, 1000, 1600, 1600))]:
        cell.shapes(layout.layer(*rule_table.layer(name, purpose))).insert(db.Box(*box))
    report = geomcheck.geometry_report(layout, cell, rule_table)
    assert "prBoundary" in findings(report, "edge")[0].text


# ----------------------------------------------------------------------------
# Dense layouts: series gates, split gate columns, Metal2 pieces
# ----------------------------------------------------------------------------

def rule_nm(rule_table, name):
    return geomcheck.nm(rule_table.rule(name))


def grid_nm(rule_table):
    return geomcheck.nm(rule_table.grid)


def via1_in_metal2(rule_table):
    side, end = rule_table.cut("Via1")["enclosure_above"]
    return geomcheck.nm(side), geomcheck.nm(end)


def bars(layer, widths, gaps, length=2000):
    """Vertical bars of the given widths, left to right, with the given gaps between them."""
    shapes, x = [], 0
    for index, width in enumerate(widths):
        if index:
            x += gaps[index - 1]
        shapes.append((layer, (x, 0, x + width, length)))
        x += width
    return shapes


def contact_with_metal1(rule_table, x, y, length=1000):
    cut = rule_nm(rule_table, "Cnt.a")
    below = (length - cut) // 2
    return [("Cont", (x, y, x + cut, y + cut)),
            ("Metal1", (x, y - below, x + cut, y - below + length))]


def gate_stack(rule_table, spaces=(), to_source=None, to_drain=None, height=600):
    """An NMOS stack with contacts only on its outer diffusion."""
    gate, cap = rule_nm(rule_table, "Gat.a"), rule_nm(rule_table, "Gat.c")
    cut, cover = rule_nm(rule_table, "Cnt.a"), rule_nm(rule_table, "Cnt.c")
    to_gate = rule_nm(rule_table, "Cnt.f")
    lefts = [cover + cut + (to_gate if to_source is None else to_source)]
    for space in spaces:
        lefts.append(lefts[-1] + gate + space)
    drain = lefts[-1] + gate + (to_gate if to_drain is None else to_drain)

    shapes = [("Activ", (0, 0, drain + cut + cover, height))]
    shapes += [("GatPoly", (x, -cap, x + gate, height + cap)) for x in lefts]
    for x in (cover, drain):
        shapes += contact_with_metal1(rule_table, x, (height - cut) // 2)
    return shapes


def split_column(rule_table, cut_gap, neighbour_gap=None, line=1000):
    """Two gate lines end to end, each ending at the cut in a poly contact pad."""
    gate, cut = rule_nm(rule_table, "Gat.a"), rule_nm(rule_table, "Cnt.a")
    cover, end = rule_nm(rule_table, "Cnt.d"), rule_nm(rule_table, "M1.c1")
    step = grid_nm(rule_table)
    pad = cut + 2 * cover
    offset = (pad - gate) // (2 * step) * step
    upper = pad + cut_gap

    shapes = []
    for bottom, piece in ((0, (offset, -line, offset + gate, 0)),
                          (upper, (offset, upper + pad, offset + gate, upper + pad + line))):
        shapes.append(("GatPoly", (0, bottom, pad, bottom + pad)))
        shapes.append(("GatPoly", piece))
        shapes.append(("Cont", (cover, bottom + cover, cover + cut, bottom + cover + cut)))
        shapes.append(("Metal1", (cover - 500, bottom + cover, cover + cut + end,
                                  bottom + cover + cut)))

    # neighbour gate line to the right of both pads
    if neighbour_gap is not None:
        x = pad + neighbour_gap
        shapes.append(("GatPoly", (x, -line, x + gate, upper + pad + line)))
    return shapes


def metal2_pieces(rule_table, gap, arrangement, length=2000):
    width = rule_nm(rule_table, "Mn.a")
    if arrangement == "side-by-side":
        return bars("Metal2", (width, width), (gap,), length)

    shapes = [("Metal2", (0, 0, width, length)),
              ("Metal2", (0, length + gap, width, 2 * length + gap))]
    if arrangement == "end-to-end-with-vias":
        via, step = rule_nm(rule_table, "V1.a"), grid_nm(rule_table)
        side, end = rule_nm(rule_table, "V1.c"), rule_nm(rule_table, "V1.c1")
        above = via1_in_metal2(rule_table)[1]
        x = (width - via) // (2 * step) * step
        for bottom in (length - above - via, length + gap + above):
            shapes.append(("Via1", (x, bottom, x + via, bottom + via)))
            shapes.append(("Metal1", (x - 400, bottom - side, x + via + end, bottom + via + side)))
    return shapes


def test_series_gates_at_gate_space_pass(rule_table):
    space = rule_nm(rule_table, "Gat.b")
    report = probe(rule_table, gate_stack(rule_table, (space,)))
    assert report.clean, report.text()
    assert report.least["Gat.b"] == space


def test_series_gates_just_below_gate_space_fail(rule_table):
    space = rule_nm(rule_table, "Gat.b") - grid_nm(rule_table)
    report = probe(rule_table, gate_stack(rule_table, (space,)))
    assert rules_hit(report) == {"Gat.b"}, report.text()
    assert report.least["Gat.b"] == space


def test_split_gate_cut_at_gate_space_passes(rule_table):
    gap = rule_nm(rule_table, "Gat.b")
    report = probe(rule_table, split_column(rule_table, gap))
    assert report.clean, report.text()
    assert report.least["Gat.b"] == gap


def test_split_gate_cut_just_below_gate_space_fails(rule_table):
    gap = rule_nm(rule_table, "Gat.b") - grid_nm(rule_table)
    report = probe(rule_table, split_column(rule_table, gap))
    assert rules_hit(report) == {"Gat.b"}, report.text()
    assert report.least["Gat.b"] == gap


def test_poly_pad_beside_neighbour_gate_at_gate_space_passes(rule_table):
    space = rule_nm(rule_table, "Gat.b")
    report = probe(rule_table, split_column(rule_table, space, neighbour_gap=space))
    assert report.clean, report.text()
    assert report.least["Gat.b"] == space


def test_poly_pad_just_below_gate_space_from_neighbour_gate_fails(rule_table):
    space = rule_nm(rule_table, "Gat.b")
    gap = space - grid_nm(rule_table)
    report = probe(rule_table, split_column(rule_table, space, neighbour_gap=gap))
    assert rules_hit(report) == {"Gat.b"}, report.text()
    assert report.least["Gat.b"] == gap


ARRANGEMENTS = ["side-by-side", "end-to-end", "end-to-end-with-vias"]


@pytest.mark.parametrize("arrangement", ARRANGEMENTS)
def test_metal2_pieces_at_metal2_space_pass(rule_table, arrangement):
    gap = rule_nm(rule_table, "Mn.b")
    report = probe(rule_table, metal2_pieces(rule_table, gap, arrangement))
    assert report.clean, report.text()
    assert report.least["M2.b"] == gap


@pytest.mark.parametrize("arrangement", ARRANGEMENTS)
def test_metal2_pieces_just_below_metal2_space_fail(rule_table, arrangement):
    gap = rule_nm(rule_table, "Mn.b") - grid_nm(rule_table)
    report = probe(rule_table, metal2_pieces(rule_table, gap, arrangement))
    assert rules_hit(report) == {"M2.b"}, report.text()
    assert report.least["M2.b"] == gap


# ----------------------------------------------------------------------------
# Least values in both orders
# ----------------------------------------------------------------------------

def contacts_in_row(rule_table, first, second):
    cut, cover, end = (rule_nm(rule_table, name) for name in ("Cnt.a", "Cnt.c", "M1.c1"))
    lefts = [0, cut + first, 2 * cut + first + second]
    right = lefts[-1] + cut
    return ([("Activ", (-cover, -250, right + cover, cut + 250)),
             ("Metal1", (-end, 0, right + end, cut))]
            + [("Cont", (x, 0, x + cut, cut)) for x in lefts])


def vias_in_row(rule_table, first, second):
    via = rule_nm(rule_table, "V1.a")
    side1, end1 = rule_nm(rule_table, "V1.c"), rule_nm(rule_table, "V1.c1")
    side2, end2 = via1_in_metal2(rule_table)
    lefts = [0, via + first, 2 * via + first + second]
    right = lefts[-1] + via
    return ([("Metal1", (-end1, -side1, right + end1, via + side1)),
             ("Metal2", (-end2, -side2, right + end2, via + side2))]
            + [("Via1", (x, 0, x + via, via)) for x in lefts])


def poly_contacts_beside_activ(rule_table, first, second, width=600):
    cut, cover = rule_nm(rule_table, "Cnt.a"), rule_nm(rule_table, "Cnt.d")
    y = (width - cut) // 2
    shapes = [("Activ", (0, 0, width, width))]
    for x in (-first - cut, width + second):
        shapes.append(("GatPoly", (x - cover, y - cover, x + cut + cover, y + cut + cover)))
        shapes += contact_with_metal1(rule_table, x, y)
    return shapes


def poly_contacts(rule_table, first, second):
    cut, shapes, x = rule_nm(rule_table, "Cnt.a"), [], 0
    for cover in (first, second):
        pad = cut + 2 * cover
        shapes.append(("GatPoly", (x, 0, x + pad, pad)))
        shapes += contact_with_metal1(rule_table, x + cover, cover)
        x += pad + 1000
    return shapes


def contacts_in_activ(rule_table, first, second):
    cut, shapes, x = rule_nm(rule_table, "Cnt.a"), [], 0
    for cover in (first, second):
        shapes.append(("Activ", (x, -250, x + cut + 2 * cover, cut + 250)))
        shapes += contact_with_metal1(rule_table, x + cover, 0)
        x += cut + 2 * cover + 1000
    return shapes


def contacts_under_metal1(rule_table, first, second):
    cut, cover = rule_nm(rule_table, "Cnt.a"), rule_nm(rule_table, "Cnt.d")
    shapes, x = [], 0
    for end in (first, second):
        shapes.append(("GatPoly", (x - cover, -cover, x + cut + cover, cut + cover)))
        shapes.append(("Cont", (x, 0, x + cut, cut)))
        shapes.append(("Metal1", (x - end, -250, x + cut + end, cut + 400)))
        x += cut + 1000
    return shapes


def vias_in_metal1(rule_table, first, second):
    via, end1 = rule_nm(rule_table, "V1.a"), rule_nm(rule_table, "V1.c1")
    side2, end2 = via1_in_metal2(rule_table)
    shapes, x = [], 0
    for margin in (first, second):
        shapes.append(("Via1", (x, 0, x + via, via)))
        shapes.append(("Metal1", (x - margin, -end1, x + via + margin, via + 400)))
        shapes.append(("Metal2", (x - side2, -end2, x + via + side2, via + 800)))
        x += via + 1000
    return shapes


def vias_in_metal2(rule_table, first, second):
    via = rule_nm(rule_table, "V1.a")
    side1, end1 = rule_nm(rule_table, "V1.c"), rule_nm(rule_table, "V1.c1")
    end2 = via1_in_metal2(rule_table)[1]
    shapes, x = [], 0
    for margin in (first, second):
        shapes.append(("Via1", (x, 0, x + via, via)))
        shapes.append(("Metal1", (x - 400, -side1, x + via + end1, via + side1)))
        shapes.append(("Metal2", (x - margin, -end2, x + via + margin, via + 800)))
        x += via + 1000
    return shapes


def poly_on_both_sides_of_activ(rule_table, first, second):
    gate = rule_nm(rule_table, "Gat.a")
    return [("Activ", (0, 0, 1000, 600)), ("GatPoly", (-first - gate, 0, -first, 600)),
            ("GatPoly", (1000 + second, 0, 1000 + second + gate, 600))]


def pmos_pair(well, implant):
    """Two PMOS in one implant, the first at the left edge and the second at the right."""
    def shapes(rule_table, first, second):
        right = first + 600 + 1000 + 600 + second
        return [("NWell", (-well, -well, right + well, 1600 + well)),
                ("pSD", (-implant, -implant, right + implant, 1600 + implant)),
                ("Activ", (first, 500, first + 600, 1100)),
                ("Activ", (right - second - 600, 500, right - second, 1100))]
    return shapes


def nmos_on_both_sides(layer):
    def shapes(rule_table, first, second):
        return [(layer, (0, 0, 2000, 2000)),
                ("Activ", (-first - 600, 500, -first, 1100)),
                ("Activ", (2000 + second, 500, 2600 + second, 1100))]
    return shapes


def ties_in_implant(rule_table, first, second):
    right = first + 600 + 1000 + 600 + second
    return [("pSD", (0, 0, right, 1600)),
            ("Activ", (first, 500, first + 600, 1100)),
            ("Activ", (right - second - 600, 500, right - second, 1100))]


def activ_between_edges(rule_table, first, second):
    return [CELL_OUTLINE, ("Activ", (first, 1000, first + 600, 1600)),
            ("Activ", (4800 - second - 600, 1000, 4800 - second, 1600))]


def series_gates(rule_table, first, second):
    return gate_stack(rule_table, (first, second))


def contacts_around_gate(rule_table, first, second):
    return gate_stack(rule_table, (), first, second)


def widths(layer):
    return lambda rule_table, first, second: bars(layer, (first, second), (1000,))


def spaces(layer, width_rule):
    def shapes(rule_table, first, second):
        width = rule_nm(rule_table, width_rule)
        return bars(layer, (width, width, width), (first, second))
    return shapes


# report rule, table rule, name, two features at unequal distances left to right
ORDERS = [
    ("Act.a",  "Act.a",  "bars",         widths("Activ")),
    ("Gat.a",  "Gat.a",  "bars",         widths("GatPoly")),
    ("M1.a",   "M1.a",   "bars",         widths("Metal1")),
    ("M2.a",   "Mn.a",   "bars",         widths("Metal2")),
    ("Act.b",  "Act.b",  "bars",         spaces("Activ", "Act.a")),
    ("Gat.b",  "Gat.b",  "bars",         spaces("GatPoly", "Gat.a")),
    ("Gat.b",  "Gat.b",  "series-gates", series_gates),
    ("M1.b",   "M1.b",   "bars",         spaces("Metal1", "M1.a")),
    ("M2.b",   "Mn.b",   "bars",         spaces("Metal2", "Mn.a")),
    ("Cnt.b",  "Cnt.b",  "row",          contacts_in_row),
    ("V1.b",   "V1.b",   "row",          vias_in_row),
    ("Cnt.c",  "Cnt.c",  "enclosure",    contacts_in_activ),
    ("Cnt.d",  "Cnt.d",  "enclosure",    poly_contacts),
    ("Cnt.e",  "Cnt.e",  "beside-activ", poly_contacts_beside_activ),
    ("Cnt.f",  "Cnt.f",  "beside-gate",  contacts_around_gate),
    ("M1.c1",  "M1.c1",  "enclosure",    contacts_under_metal1),
    ("V1.c",   "V1.c",   "enclosure",    vias_in_metal1),
    ("M2.c",   None,     "enclosure",    vias_in_metal2),
    ("Gat.d",  "Gat.d",  "beside-activ", poly_on_both_sides_of_activ),
    ("NW.c",   "NW.c",   "enclosure",    pmos_pair(0, 0)),
    ("NW.d",   "NW.d",   "beside-well",  nmos_on_both_sides("NWell")),
    ("pSD.c",  "pSD.c",  "enclosure",    pmos_pair(1000, 0)),
    ("pSD.d",  "pSD.d",  "beside-pSD",   nmos_on_both_sides("pSD")),
    ("pSD.c1", "pSD.c1", "enclosure",    ties_in_implant),
    ("edge",   "Act.b",  "cell-edges",   activ_between_edges),
]


@pytest.mark.parametrize("rule, table_rule, shapes",
                         [(rule, table_rule, shapes) for rule, table_rule, _, shapes in ORDERS],
                         ids=[f"{rule}-{name}" for rule, _, name, _ in ORDERS])
def test_least_value_is_the_same_in_both_orders(rule_table, rule, table_rule, shapes):
    # M2.c takes its side enclosure from the Via1 cut table, as the check does
    if table_rule is None:
        limit = via1_in_metal2(rule_table)[0]
    else:
        limit = rule_nm(rule_table, table_rule)
    step = grid_nm(rule_table)
    near, far = limit + 2 * step, limit + 4 * step
    for first, second in ((near, far), (far, near)):
        report = probe(rule_table, shapes(rule_table, first, second))
        assert report.clean, report.text()
        assert report.least[rule] == near, report.text()


AREAS = [("M1.d", "M1.d", "Metal1", "M1.a"), ("M2.d", "Mn.d", "Metal2", "Mn.a")]


@pytest.mark.parametrize("rule, table_rule, layer, width_rule", AREAS,
                         ids=[rule for rule, *_ in AREAS])
def test_least_area_is_the_same_in_both_orders(rule_table, rule, table_rule, layer, width_rule):
    width, step = rule_nm(rule_table, width_rule), grid_nm(rule_table)
    area = geomcheck.nm(rule_table.rule(table_rule) * 1000)
    shortest = -(-area // width // step) * step
    near, far = shortest + 2 * step, shortest + 4 * step
    for first, second in ((near, far), (far, near)):
        shapes = [(layer, (0, 0, width, first)),
                  (layer, (width + 1000, 0, 2 * width + 1000, second))]
        report = probe(rule_table, shapes)
        assert report.clean, report.text()
        assert report.least[rule] == width * near, report.text()


# ----------------------------------------------------------------------------
# Notch inside one polygon
# ----------------------------------------------------------------------------

def u_shape(layer, width, notch, form, depth=1000):
    outer, top = 2 * width + notch, width + depth
    if form == "boxes":
        return [(layer, (0, 0, width, top)), (layer, (width + notch, 0, outer, top)),
                (layer, (0, 0, outer, width))]
    points = [(0, 0), (outer, 0), (outer, top), (width + notch, top), (width + notch, width),
              (width, width), (width, top), (0, top)]
    return [(layer, db.Polygon([db.Point(x, y) for x, y in points]))]


NOTCHES = [("Metal1", "M1.a", "M1.b", "M1.b"), ("Metal2", "Mn.a", "Mn.b", "M2.b")]


@pytest.mark.parametrize("form", ["polygon", "boxes"])
@pytest.mark.parametrize("layer, width_rule, space_rule, rule", NOTCHES,
                         ids=[layer for layer, *_ in NOTCHES])
def test_notch_just_below_space_fails(rule_table, layer, width_rule, space_rule, rule, form):
    notch = rule_nm(rule_table, space_rule) - grid_nm(rule_table)
    report = probe(rule_table, u_shape(layer, rule_nm(rule_table, width_rule), notch, form))
    assert rules_hit(report) == {rule}, report.text()
    assert report.least[rule] == notch


@pytest.mark.parametrize("form", ["polygon", "boxes"])
@pytest.mark.parametrize("layer, width_rule, space_rule, rule", NOTCHES,
                         ids=[layer for layer, *_ in NOTCHES])
def test_notch_at_space_passes(rule_table, layer, width_rule, space_rule, rule, form):
    notch = rule_nm(rule_table, space_rule)
    report = probe(rule_table, u_shape(layer, rule_nm(rule_table, width_rule), notch, form))
    assert report.clean, report.text()
    assert report.least[rule] == notch

# ============================================================================
# geomcheck.py    independent geometric and connectivity check
# ============================================================================

# This check reads the drawn GDS back and the schematic through KLayout's own
# readers. It must share no code with placement, track assignment or drawing.

import dataclasses
import pathlib

import klayout.db as db

from .rules import LAYERS, PURPOSES, RuleError


class CheckError(Exception):
    pass


@dataclasses.dataclass
class Finding:
    rule: str
    text: str
    where: str = ""


@dataclasses.dataclass
class Report:
    cell: str
    findings: list = dataclasses.field(default_factory=list)
    least: dict = dataclasses.field(default_factory=dict)
    checked: list = dataclasses.field(default_factory=list)

    @property
    def clean(self):
        return not self.findings

    def text(self):
        lines = [f"geometric check of {self.cell}: "
                 f"{'clean' if self.clean else str(len(self.findings)) + ' findings'}"]
        for rule in self.checked:
            value = self.least.get(rule)
            if value is None:
                lines.append(f"  {rule:<8} checked")
            elif rule in AREA_RULES:
                lines.append(f"  {rule:<8} least {value / 1e6:.4f} um2")
            else:
                lines.append(f"  {rule:<8} least {value / 1000:.3f} um")
        for finding in self.findings:
            lines.append(f"  FAIL {finding.rule}: {finding.text} {finding.where}".rstrip())
        return "\n".join(lines) + "\n"


def nm(value):
    return int(round(value * 1000))


# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

class Geometry:
    def __init__(self, layout, cell, rules):
        self.layout = layout
        self.cell = cell
        self.rules = rules

    def region(self, name, purpose="drawing"):
        number, datatype = self.rules.layer(name, purpose)
        index = self.layout.find_layer(number, datatype)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index))

    def texts(self, name):
        number, datatype = self.rules.layer(name, "text")
        index = self.layout.find_layer(number, datatype)
        if index is None:
            return db.Texts()
        return db.Texts(self.cell.begin_shapes_rec(index))


def record(report, rule, pairs_or_edges, limit, what):
    """Note each violation."""
    for item in pairs_or_edges.each():
        box = item.first.bbox() + item.second.bbox()
        report.findings.append(Finding(rule, f"{what} below {limit / 1000:.3f} um",
                                       f"at ({box.center().x / 1000:.3f}, {box.center().y / 1000:.3f})"))


# Least values are reported only for neighbours closer than this
HORIZON = 1000
AREA_RULES = ("M1.d", "M2.d")


def least(pairs):
    values = [pair.distance() for pair in pairs.each()]
    return min(values) if values else None


def check_width(report, rule, region, limit):
    report.checked.append(rule)
    record(report, rule, region.width_check(limit, False, db.Metrics.Euclidian), limit, "width")
    narrowest = least(region.width_check(HORIZON, False, db.Metrics.Projection))
    if narrowest is not None:
        report.least[rule] = narrowest


def check_space(report, rule, region, limit):
    report.checked.append(rule)
    record(report, rule, region.space_check(limit, False, db.Metrics.Euclidian), limit, "space")
    gap = least(region.space_check(HORIZON, False, db.Metrics.Euclidian))
    if gap is not None:
        report.least[rule] = gap


def check_separation(report, rule, region, other, limit):
    report.checked.append(rule)
    record(report, rule, region.separation_check(other, limit, False, db.Metrics.Euclidian),
           limit, "separation")
    gap = least(region.separation_check(other, HORIZON, False, db.Metrics.Euclidian))
    if gap is not None:
        report.least[rule] = gap


def check_enclosure(report, rule, outer, inner, limit, end=None):
    """Every inner shape inside outer by limit, and by end on two opposite sides."""
    report.checked.append(rule)
    outside = inner - outer
    for polygon in outside.each():
        report.findings.append(Finding(rule, "not covered", f"at {polygon.bbox()}"))
    least = None
    for polygon in (inner & outer).merged().each():
        box = polygon.bbox()
        cover = outer.interacting(db.Region(box)).merged()
        margins = [reach(box, cover, side) for side in ((1, 0, 0, 0), (0, 0, 1, 0),
                                                         (0, 1, 0, 0), (0, 0, 0, 1))]
        left, right, bottom, top = margins
        smallest = min(margins)
        least = smallest if least is None else min(least, smallest)
        if smallest < limit:
            report.findings.append(Finding(rule, f"enclosure {smallest / 1000:.3f} below "
                                           f"{limit / 1000:.3f} um", f"at {box}"))
        elif end is not None and not (min(left, right) >= end or min(bottom, top) >= end):
            report.findings.append(Finding(rule, f"no end enclosure of {end / 1000:.3f} um "
                                           f"on two opposite sides", f"at {box}"))
    if least is not None:
        report.least[rule] = least


def reach(box, cover, side, ceiling=2000):
    """Largest growth of box towards one side that stays inside cover, in nm."""
    dx0, dy0, dx1, dy1 = side

    def fits(size):
        grown = db.Box(box.left - dx0 * size, box.bottom - dy0 * size,
                       box.right + dx1 * size, box.top + dy1 * size)
        return (db.Region(grown) - cover).is_empty()

    low, high = 0, ceiling
    if fits(high):
        return high
    while high - low > 1:
        middle = (low + high) // 2
        if fits(middle):
            low = middle
        else:
            high = middle
    return low


def check_area(report, rule, region, limit):
    report.checked.append(rule)
    least = None
    for polygon in region.merged().each():
        area = polygon.area()
        least = area if least is None else min(least, area)
        if area < limit:
            report.findings.append(Finding(rule, f"area {area / 1e6:.4f} um2 below "
                                           f"{limit / 1e6:.4f} um2", f"at {polygon.bbox()}"))
    if least is not None:
        report.least[rule] = least


def check_cut_size(report, rule, region, size):
    report.checked.append(rule)
    for polygon in region.each():
        box = polygon.bbox()
        if not polygon.is_box() or box.width() != size or box.height() != size:
            report.findings.append(Finding(rule, f"cut is not a {size / 1000:.3f} um square",
                                           f"at {box}"))


def check_side_edges(report, activ, boundary, space):
    """Activ between the left and right cell edges, on an edge or half of Act.b from it."""
    report.checked.append("edge")
    outlines = list(boundary.merged().each())
    if len(outlines) != 1 or not outlines[0].is_box():
        report.findings.append(Finding("edge", f"{len(outlines)} prBoundary shapes "
                                       f"where one box is needed"))
        return
    if activ.is_empty():
        return
    outline = outlines[0].bbox()
    span = activ.bbox()
    inside = db.Region(db.Box(outline.left, span.bottom, outline.right, span.top))
    for polygon in (activ - inside).merged().each():
        report.findings.append(Finding("edge", "Activ past the left or right cell edge",
                                       f"at {polygon.bbox()}"))

    # A neighbour keeps its own Activ the same half space from the shared edge,
    # so Act.b holds across the abutment. Activ on the edge is a tie strip that
    # runs on into the neighbour's strip.
    margin = (space + 1) // 2
    closest = None
    for polygon in activ.merged().each():
        for edge in (outline.left, outline.right):
            gaps = [(abs(point.x - edge), point) for point in polygon.each_point_hull()
                    if point.x != edge and outline.left <= point.x <= outline.right]
            if not gaps:
                continue
            gap, point = min(gaps, key=lambda item: item[0])
            closest = gap if closest is None else min(closest, gap)
            if gap < margin:
                report.findings.append(Finding(
                    "edge", f"Activ {gap / 1000:.3f} um from the cell edge, below half "
                            f"of Act.b ({margin / 1000:.3f} um)",
                    f"at ({point.x / 1000:.3f}, {point.y / 1000:.3f})"))
    if closest is not None and closest < HORIZON:
        report.least["edge"] = closest


def check_pins(report, geometry, metal):
    drawn = geometry.region(metal)
    pins = geometry.region(metal, "pin")
    for polygon in (pins - drawn).merged().each():
        report.findings.append(Finding("pin", f"{metal} pin shape outside the {metal} drawing",
                                       f"at {polygon.bbox()}"))
    for label in geometry.texts(metal).not_interacting(pins).each():
        point = label.position()
        report.findings.append(Finding("label", f"{metal} label {label.string} outside every "
                                       f"{metal} pin shape",
                                       f"at ({point.x / 1000:.3f}, {point.y / 1000:.3f})"))


def geometry_checks(report, geometry, rules):
    value = lambda name: nm(rules.rule(name))
    activ = geometry.region("Activ")
    poly = geometry.region("GatPoly")
    cont = geometry.region("Cont")
    metal1 = geometry.region("Metal1")
    via1 = geometry.region("Via1")
    metal2 = geometry.region("Metal2")
    psd = geometry.region("pSD")
    nwell = geometry.region("NWell")

    check_width(report, "Act.a", activ, value("Act.a"))
    check_space(report, "Act.b", activ, value("Act.b"))
    check_width(report, "Gat.a", poly, value("Gat.a"))
    check_space(report, "Gat.b", poly, value("Gat.b"))
    check_cut_size(report, "Cnt.a", cont, value("Cnt.a"))
    check_space(report, "Cnt.b", cont, value("Cnt.b"))
    check_width(report, "M1.a", metal1, value("M1.a"))
    check_space(report, "M1.b", metal1, value("M1.b"))
    check_area(report, "M1.d", metal1, nm(rules.rule("M1.d") * 1000))
    check_cut_size(report, "V1.a", via1, value("V1.a"))
    check_space(report, "V1.b", via1, value("V1.b"))
    if not metal2.is_empty():
        check_width(report, "M2.a", metal2, value("Mn.a"))
        check_space(report, "M2.b", metal2, value("Mn.b"))
        check_area(report, "M2.d", metal2, nm(rules.rule("Mn.d") * 1000))

    # contacts on diffusion and on poly
    on_activ = cont.interacting(activ)
    on_poly = cont.not_interacting(activ)
    gates = poly & activ
    check_enclosure(report, "Cnt.c", activ, on_activ, value("Cnt.c"))
    check_enclosure(report, "Cnt.d", poly, on_poly, value("Cnt.d"))
    check_separation(report, "Cnt.f", on_activ, gates, value("Cnt.f"))
    check_separation(report, "Cnt.e", on_poly, activ, value("Cnt.e"))
    check_enclosure(report, "M1.c1", metal1, cont, 0, value("M1.c1"))
    check_enclosure(report, "V1.c", metal1, via1, value("V1.c"), value("V1.c1"))
    side, end = rules.cut("Via1")["enclosure_above"]
    check_enclosure(report, "M2.c", metal2, via1, nm(side), nm(end))

    # poly end caps
    report.checked.append("Gat.c")
    cap = value("Gat.c")
    for gate in gates.merged().each():
        box = gate.bbox()
        vertical = db.Region(db.Box(box.left, box.bottom - cap, box.right, box.top + cap))
        horizontal = db.Region(db.Box(box.left - cap, box.bottom, box.right + cap, box.top))
        if not (vertical - poly).is_empty() and not (horizontal - poly).is_empty():
            report.findings.append(Finding("Gat.c", f"poly end cap below {cap / 1000:.3f} um",
                                           f"at {box}"))

    # poly beside diffusion
    # Gate edges are removed first because they coincide with the Activ edges
    # at zero distance. End caps meet Activ at right angles and are not paired.
    field_edges = (poly - activ).edges() - activ.edges()
    check_separation(report, "Gat.d", field_edges, activ.edges(), value("Gat.d"))

    # pins and labels
    report.checked += ["pin", "label"]
    for metal in ("Metal1", "Metal2"):
        check_pins(report, geometry, metal)

    # wells and implants around devices
    nmos_diffusion = activ - psd - nwell
    check_enclosure(report, "NW.c", nwell, (activ & psd & nwell), value("NW.c"))
    check_separation(report, "NW.d", nmos_diffusion, nwell, value("NW.d"))
    check_enclosure(report, "pSD.c", psd, (activ & psd & nwell), value("pSD.c"))
    check_separation(report, "pSD.d", psd, nmos_diffusion, value("pSD.d"))

    # The kit's deck takes every Activ shape that reaches into pSD, and then
    # its part outside NWell, so Activ poking out of the implant is found too.
    ties = activ.not_outside(psd) - nwell
    check_enclosure(report, "pSD.c1", psd, ties, value("pSD.c1"))

    # cell edges
    check_side_edges(report, activ, geometry.region("prBoundary", "boundary"), value("Act.b"))


# ----------------------------------------------------------------------------
# Layer set and grid
# ----------------------------------------------------------------------------

# nSD is left out on purpose. The connectivity check takes n diffusion as Activ
# without pSD, so an nSD shape would pass unseen.
CELL_LAYERS = (
    ("Activ",      "drawing"),
    ("GatPoly",    "drawing"),
    ("Cont",       "drawing"),
    ("pSD",        "drawing"),
    ("NWell",      "drawing"),
    ("Metal1",     "drawing"),
    ("Metal1",     "pin"),
    ("Metal1",     "text"),
    ("Via1",       "drawing"),
    ("Metal2",     "drawing"),
    ("Metal2",     "pin"),
    ("Metal2",     "text"),
    ("prBoundary", "boundary"),
)


def layer_names(rules):
    names = {}
    for name in LAYERS:
        for purpose in PURPOSES:
            try:
                names.setdefault(rules.layer(name, purpose), f"{name} {purpose}")
            except RuleError:
                pass
    return names


def layer_label(names, info):
    key = (info.layer, info.datatype)
    if key in names:
        return f"{names[key]} ({info.layer}/{info.datatype})"
    return f"layer {info.layer}/{info.datatype}"


def check_layers(report, layout, cell, rules):
    report.checked.append("layers")
    allowed = {rules.layer(name, purpose) for name, purpose in CELL_LAYERS}
    names = layer_names(rules)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in allowed or cell.begin_shapes_rec(index).at_end():
            continue
        report.findings.append(Finding("layers", f"shapes on {layer_label(names, info)}, "
                                       f"which the cells do not use", f"at {cell.bbox(index)}"))


def vertices(shape, trans):
    if shape.is_text():
        return [shape.text.transformed(trans).position()]
    if shape.is_point():
        return [trans * shape.point]
    if shape.is_edge():
        edge = shape.edge.transformed(trans)
        return [edge.p1, edge.p2]
    if shape.is_box() or shape.is_polygon() or shape.is_simple_polygon() or shape.is_path():
        polygon = shape.polygon.transformed(trans)
        points = list(polygon.each_point_hull())
        for hole in range(polygon.holes()):
            points += list(polygon.each_point_hole(hole))
        return points
    raise CheckError(f"cannot take the vertices of shape {shape}")


def check_grid(report, layout, cell, rules):
    report.checked.append("grid")
    step = nm(rules.grid)
    names = layer_names(rules)
    for index in layout.layer_indexes():
        layer = layer_label(names, layout.get_info(index))
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            off = [point for point in vertices(shapes.shape(), shapes.trans())
                   if point.x % step or point.y % step]
            if off:
                more = f", {len(off) - 1} more in the shape" if len(off) > 1 else ""
                report.findings.append(Finding(
                    "grid", f"vertex off the {rules.grid:.3f} um grid on {layer}",
                    f"at ({off[0].x / 1000:.3f}, {off[0].y / 1000:.3f}){more}"))
            shapes.next()


# ----------------------------------------------------------------------------
# Connectivity against the schematic
# ----------------------------------------------------------------------------

def connectivity_checks(report, layout, cell, rules, schematic_path):
    report.checked.append("netlist")
    lvs = db.LayoutVsSchematic(db.RecursiveShapeIterator(layout, cell, []))
    lvs.threads = 1

    def make(name, purpose="drawing"):
        number, datatype = rules.layer(name, purpose)
        return lvs.make_layer(layout.layer(number, datatype), f"{name}_{purpose}")

    activ, poly, cont = make("Activ"), make("GatPoly"), make("Cont")
    psd, nwell = make("pSD"), make("NWell")
    metal1, via1, metal2 = make("Metal1"), make("Via1"), make("Metal2")
    number, datatype = rules.layer("Metal1", "text")
    metal1_text = lvs.make_text_layer(layout.layer(number, datatype), "metal1_text")

    outline = db.Region(cell.bbox().enlarged(1000, 1000))
    substrate = lvs.make_polygon_layer(layout.layer(), "substrate")
    substrate.insert(outline)
    substrate -= nwell

    pactiv = activ & psd
    nactiv = activ - psd
    pgate = pactiv & poly & nwell
    ngate = nactiv & poly - nwell
    pdiff = (pactiv & nwell) - poly
    ndiff = (nactiv - nwell) - poly
    ptap = (pactiv - nwell) - poly
    ntap = (nactiv & nwell) - poly
    poly_wire = poly

    lvs.extract_devices(db.DeviceExtractorMOS4Transistor("sg13_lv_pmos"),
                        {"SD": pdiff, "G": pgate, "P": poly_wire, "W": nwell})
    lvs.extract_devices(db.DeviceExtractorMOS4Transistor("sg13_lv_nmos"),
                        {"SD": ndiff, "G": ngate, "P": poly_wire, "W": substrate})

    for layer in (pdiff, ndiff, ptap, ntap, poly_wire, cont, metal1, via1, metal2, nwell, substrate):
        lvs.connect(layer)
    for layer in (pdiff, ndiff, ptap, ntap, poly_wire, metal1):
        lvs.connect(cont, layer)
    lvs.connect(metal1, via1)
    lvs.connect(via1, metal2)
    lvs.connect(nwell, ntap)
    lvs.connect(substrate, ptap)
    lvs.connect(metal1, metal1_text)
    lvs.extract_netlist()

    reference = db.Netlist()
    try:
        reference.read(str(schematic_path), db.NetlistSpiceReader())
    except RuntimeError as error:
        raise CheckError(f"cannot read schematic {schematic_path}: {error}")
    for netlist in (lvs.netlist(), reference):
        netlist.combine_devices()
        netlist.make_top_level_pins()
        netlist.purge()
    lvs.reference = reference
    comparer = db.NetlistComparer()
    comparer.max_branch_complexity = 500
    if not lvs.compare(comparer):
        report.findings.append(Finding("netlist", "layout does not match the schematic: "
                                       + mismatch_text(lvs)))
        return

    # the comparer pairs nets by topology alone, so a label on the wrong net passes it
    ports = {pin.name() for circuit in reference.each_circuit() for pin in circuit.each_pin()}
    for circuit_pair in lvs.xref().each_circuit_pair():
        for net_pair in lvs.xref().each_net_pair(circuit_pair):
            layout_name = net_pair.first().name if net_pair.first() else None
            schematic_name = net_pair.second().name if net_pair.second() else None
            if (layout_name in ports or schematic_name in ports) and layout_name != schematic_name:
                report.findings.append(Finding(
                    "netlist", f"label {layout_name} lies on the net of schematic port "
                               f"{schematic_name}"))


def mismatch_text(lvs):
    problems = []
    for circuit_pair in lvs.xref().each_circuit_pair():
        for net_pair in lvs.xref().each_net_pair(circuit_pair):
            if net_pair.status() != db.NetlistCrossReference.Match:
                first = net_pair.first().expanded_name() if net_pair.first() else "-"
                second = net_pair.second().expanded_name() if net_pair.second() else "-"
                problems.append(f"layout net {first} against schematic net {second}")
        for device_pair in lvs.xref().each_device_pair(circuit_pair):
            if device_pair.status() != db.NetlistCrossReference.Match:
                first = device_pair.first().expanded_name() if device_pair.first() else "-"
                second = device_pair.second().expanded_name() if device_pair.second() else "-"
                problems.append(f"layout device {first} against schematic device {second}")
    return "; ".join(problems) if problems else "no pairing found"


# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------

def read_layout(gds_path, name):
    layout = db.Layout()
    if not pathlib.Path(gds_path).is_file():
        raise CheckError(f"layout {gds_path} is missing")
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise CheckError(f"cannot read layout {gds_path}: {error}")
    cell = layout.cell(name)
    if cell is None:
        raise CheckError(f"{gds_path} has no cell {name}")
    return layout, cell


def check(gds_path, schematic_path, name, rules):
    layout, cell = read_layout(gds_path, name)
    if not pathlib.Path(schematic_path).is_file():
        raise CheckError(f"schematic {schematic_path} is missing")
    report = geometry_report(layout, cell, rules)
    connectivity_checks(report, layout, cell, rules, schematic_path)
    return report


def geometry_report(layout, cell, rules):
    # Every limit below is in nanometres, taken as database units.
    if abs(layout.dbu - 0.001) > 1e-9:
        raise CheckError(f"database unit of {cell.name} is {layout.dbu} um, not 0.001 um")
    report = Report(cell.name)
    check_layers(report, layout, cell, rules)
    check_grid(report, layout, cell, rules)
    geometry_checks(report, Geometry(layout, cell, rules), rules)
    return report

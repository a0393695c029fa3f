# ============================================================================
# draw.py    klayout.db drawing of a routed row cell
# ============================================================================

import dataclasses

import klayout.db as db

from . import template as tpl
from .netlist import SUPPLIES


class DrawError(Exception):
    pass


@dataclasses.dataclass
class Drawn:
    layout: db.Layout
    cell: db.Cell
    width: int
    x: list                    # column x positions in nm


def column_margin(t):
    rule = t.rule
    diffusion = rule["Cnt.a"] // 2 + rule["Cnt.c"] + rule["Act.b"] // 2
    metal2 = (rule["V1.a"] // 2 + rule["Mn.c1"] + 10) + rule["Mn.b"] // 2
    metal1 = (rule["V1.a"] // 2 + rule["V1.c"]) + rule["M1.b"] // 2
    return max(diffusion, metal2, metal1)


def column_positions(count, t):
    span = (count - 1) * t.half_pitch
    width = -(-(span + 2 * column_margin(t)) // t.site) * t.site
    start = (width - span) // 2 // t.grid * t.grid
    return width, [start + index * t.half_pitch for index in range(count)]


def box(x0, y0, x1, y1):
    return db.Box(int(x0), int(y0), int(x1), int(y1))


def draw(name, routing, t, rules):
    columns = routing.columns
    rule = t.rule
    width, xs = column_positions(len(columns), t)
    height = t.height

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)

    def layer(layer_name, purpose="drawing"):
        number, datatype = rules.layer(layer_name, purpose)
        return layout.layer(number, datatype)

    activ, poly, cont = layer("Activ"), layer("GatPoly"), layer("Cont")
    psd, nwell = layer("pSD"), layer("NWell")
    metal1, metal1_pin, metal1_text = layer("Metal1"), layer("Metal1", "pin"), layer("Metal1", "text")
    via1, metal2 = layer("Via1"), layer("Metal2")
    boundary = layer("prBoundary", "boundary")

    # outline, rails, ties and wells
    cell.shapes(boundary).insert(box(0, 0, width, height))
    half_rail = tpl.RAIL_WIDTH // 2
    rails = {"VSS": box(0, -half_rail, width, half_rail),
             "VDD": box(0, height - half_rail, width, height + half_rail)}
    for y in (0, height):
        cell.shapes(activ).insert(box(0, y - tpl.TIE_HALF, width, y + tpl.TIE_HALF))
        for x in range(t.site // 2, width, t.site):
            cell.shapes(cont).insert(square(x, y, rule["Cnt.a"]))
    cell.shapes(psd).insert(box(-tpl.PSD_OVERHANG, -tpl.TIE_PSD_HALF,
                                width + tpl.PSD_OVERHANG, tpl.TIE_PSD_HALF))
    cell.shapes(psd).insert(box(-tpl.PSD_OVERHANG, tpl.PSD_BOTTOM,
                                width + tpl.PSD_OVERHANG, tpl.PSD_TOP))
    nwell_top = height + tpl.TIE_HALF + rule["NW.e"]
    cell.shapes(nwell).insert(box(-tpl.NWELL_OVERHANG, tpl.NWELL_BOTTOM,
                                  width + tpl.NWELL_OVERHANG, nwell_top))

    # diffusion
    h = t.half_pitch
    reach = t.contact_reach()
    for index, column in enumerate(columns):
        x = xs[index]
        if column.kind == "gate":
            for side in ("n", "p"):
                device = getattr(column, f"{side}_device")
                if device is None:
                    continue
                low, high = t.device_span(device, side)
                cell.shapes(activ).insert(box(x - h, low, x + h, high))
        elif column.kind == "sd":
            for side in ("n", "p"):
                if getattr(column, side) is None:
                    continue
                low, high = t.shared_span(columns, index, side)
                cell.shapes(activ).insert(box(x - reach, low, x + reach, high))

    # gates
    pad_half = rule["Cnt.a"] // 2 + rule["Cnt.d"]
    for index, column in enumerate(columns):
        if column.kind != "gate":
            continue
        devices = [d for d in (column.n_device, column.p_device) if d is not None]
        lengths = {round(d.length * 1000) for d in devices}
        if len(lengths) != 1:
            raise DrawError(f"gate column {index} ({column.gate}) mixes channel lengths")
        length = lengths.pop()
        if length > t.max_length:
            raise DrawError(f"channel length {length / 1000:.3f} um of {column.gate} exceeds "
                            f"the column limit {t.max_length / 1000:.3f} um")
        x = xs[index]
        y_contact = t.row_y(routing.gate_rows[index])
        low = y_contact - pad_half
        high = y_contact + pad_half
        if column.n_device is not None:
            low = min(low, t.device_span(column.n_device, "n")[0] - rule["Gat.c"])
        if column.p_device is not None:
            high = max(high, t.device_span(column.p_device, "p")[1] + rule["Gat.c"])
        cell.shapes(poly).insert(box(x - length // 2, low, x + length - length // 2, high))
        cell.shapes(poly).insert(box(x - pad_half, y_contact - pad_half,
                                     x + pad_half, y_contact + pad_half))
        cell.shapes(cont).insert(square(x, y_contact, rule["Cnt.a"]))

    # diffusion contacts
    for (index, side), (net, contact_rows) in routing.contacts.items():
        for row in contact_rows:
            cell.shapes(cont).insert(square(xs[index], t.row_y(row), rule["Cnt.a"]))

    # Metal1 by net
    nets = {}

    def add(net, shape):
        nets.setdefault(net, db.Region()).insert(shape)

    wire = rule["M1.a"]
    contact_pad = (rule["Cnt.a"], rule["Cnt.a"] + 2 * rule["M1.c1"])
    via_pad = (rule["V1.a"] + 2 * rule["V1.c"], rule["V1.a"] + 2 * rule["V1.c1"])
    for (c, r), net in routing.metal1.items():
        x, y = xs[c], t.row_y(r)
        add(net, square(x, y, wire))
        for dc, dr in ((1, 0), (0, 1)):
            if routing.metal1.get((c + dc, r + dr)) == net:
                add(net, box(x - wire // 2, y - wire // 2,
                             xs[c + dc] + wire // 2, t.row_y(r + dr) + wire // 2))
    contact_nodes = {(c, row) for (c, _), (_, rows) in routing.contacts.items() for row in rows}
    contact_nodes |= set(routing.gate_rows.items())
    for c, r in contact_nodes:
        add(routing.metal1[c, r], centred(xs[c], t.row_y(r), *contact_pad))
    for c, r in routing.vias:
        add(routing.metal1[c, r], centred(xs[c], t.row_y(r), *via_pad))

    # supply straps to the rails
    for (index, side), (net, contact_rows) in routing.contacts.items():
        x = xs[index]
        if net == "VSS":
            add(net, box(x - wire // 2, 0, x + wire // 2, t.row_y(max(contact_rows))))
        elif net == "VDD":
            add(net, box(x - wire // 2, t.row_y(min(contact_rows)), x + wire // 2, height))
    for net, rail in rails.items():
        add(net, rail)

    for net, region in sorted(nets.items()):
        cell.shapes(metal1).insert(region.merged())

    # Via1 and Metal2
    for c, r in sorted(routing.vias):
        cell.shapes(via1).insert(square(xs[c], t.row_y(r), rule["V1.a"]))
    metal2_region = db.Region()
    wire2 = rule["Mn.a"]
    for (c, r), net in routing.metal2.items():
        x, y = xs[c], t.row_y(r)
        metal2_region.insert(square(x, y, wire2))
        if routing.metal2.get((c, r + 1)) == net:
            metal2_region.insert(box(x - wire2 // 2, y - wire2 // 2,
                                     x + wire2 // 2, t.row_y(r + 1) + wire2 // 2))
    for c, r in routing.vias:
        metal2_region.insert(centred(xs[c], t.row_y(r),
                                     rule["V1.a"] + 2 * (rule["Mn.c1"] + 10),
                                     rule["V1.a"] + 2 * rule["Mn.c"]))
    cell.shapes(metal2).insert(metal2_region.merged())

    # pins and labels
    for net in SUPPLIES:
        cell.shapes(metal1_pin).insert(rails[net])
        y = 0 if net == "VSS" else height
        cell.shapes(metal1_text).insert(db.Text(net, db.Trans(width // 2, y)))
    for port, edge in routing.pins.items():
        cell.shapes(metal1_pin).insert(nets[port].merged())
        (c, r), _ = edge
        cell.shapes(metal1_text).insert(db.Text(port, db.Trans(xs[c], t.row_y(r))))
    return Drawn(layout, cell, width, xs)


def square(x, y, size):
    return box(x - size // 2, y - size // 2, x + size - size // 2, y + size - size // 2)


def centred(x, y, size_x, size_y):
    return box(x - size_x // 2, y - size_y // 2, x + size_x - size_x // 2, y + size_y - size_y // 2)

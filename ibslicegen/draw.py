# ============================================================================
# draw.py    klayout.db drawing of a routed row cell
# ============================================================================

import dataclasses

import klayout.db as db

from . import frame as framing
from . import template as tpl
from . import tracks
from .netlist import SUPPLIES


class DrawError(Exception):
    pass


@dataclasses.dataclass
class Drawn:
    layout: db.Layout
    cell: db.Cell
    width: int
    x: list                    # column x positions in nm


def box(x0, y0, x1, y1):
    return db.Box(int(x0), int(y0), int(x1), int(y1))


class Painter:
    """Shapes of one cell on the layers of the rule table."""

    def __init__(self, name, width, t, rules):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.width = width
        self.t = t
        self.rules = rules

    def layer(self, layer_name, purpose="drawing"):
        number, datatype = self.rules.layer(layer_name, purpose)
        return self.layout.layer(number, datatype)

    def insert(self, layer_name, shape, purpose="drawing"):
        self.cell.shapes(self.layer(layer_name, purpose)).insert(shape)


# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------

def draw_frame(painter):
    """Outline, rails, ties, implant and well."""
    t, width, height = painter.t, painter.width, painter.t.height
    rule = t.rule
    painter.insert("prBoundary", box(0, 0, width, height), "boundary")
    for y in (0, height):
        painter.insert("Activ", box(0, y - tpl.TIE_HALF, width, y + tpl.TIE_HALF))
        for x in range(t.site // 2, width, t.site):
            painter.insert("Cont", square(x, y, rule["Cnt.a"]))
    painter.insert("pSD", box(-tpl.PSD_OVERHANG, -tpl.TIE_PSD_HALF,
                              width + tpl.PSD_OVERHANG, tpl.TIE_PSD_HALF))
    painter.insert("pSD", box(-tpl.PSD_OVERHANG, tpl.PSD_BOTTOM,
                              width + tpl.PSD_OVERHANG, tpl.PSD_TOP))
    nwell_top = height + tpl.TIE_HALF + rule["NW.e"]
    painter.insert("NWell", box(-tpl.NWELL_OVERHANG, tpl.NWELL_BOTTOM,
                                width + tpl.NWELL_OVERHANG, nwell_top))


def draw_diffusion(painter, frame):
    region = db.Region()
    for _, x0, y0, x1, y1 in frame.activ:
        region.insert(box(x0, y0, x1, y1))
    painter.insert("Activ", region.merged())


def poly_span(column, half, y_pad, t):
    """Bottom and top of the poly of one gate column or of one half of a split column."""
    rule = t.rule
    pad_low, pad_high = y_pad - t.pad // 2, y_pad + t.pad - t.pad // 2
    low, high = pad_low, pad_high
    if half in ("g", "n") and column.n_device is not None:
        bottom, top = t.device_span(column.n_device, "n")
        low = min(low, bottom - rule["Gat.c"])
        high = max(high, top + rule["Gat.c"]) if half == "g" else high
    if half in ("g", "p") and column.p_device is not None:
        bottom, top = t.device_span(column.p_device, "p")
        high = max(high, top + rule["Gat.c"])
        low = min(low, bottom - rule["Gat.c"]) if half == "g" else low
    return low, high


def draw_gates(painter, routing, frame):
    t = painter.t
    rule = t.rule
    for index, column in enumerate(routing.columns):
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
        x = frame.xs[index]
        for half, _ in framing.halves(column):
            y_pad = t.row_y(routing.gate_rows[index, half])
            low, high = poly_span(column, half, y_pad, t)
            painter.insert("GatPoly", box(x - length // 2, low, x + length - length // 2, high))
            painter.insert("GatPoly", centred(x, y_pad, t.pad, t.pad))
            painter.insert("Cont", square(x, y_pad, rule["Cnt.a"]))


def draw_contacts(painter, routing, frame):
    for (index, _), (_, contact_rows) in routing.contacts.items():
        for row in contact_rows:
            painter.insert("Cont", square(frame.xs[index], painter.t.row_y(row),
                                          painter.t.rule["Cnt.a"]))


def draw_metal1(painter, routing, frame):
    """Metal1 by net, closed so that no notch of one net is narrower than M1.b."""
    t, xs = painter.t, frame.xs
    rule = t.rule
    nets = {}

    def add(net, shape):
        nets.setdefault(net, db.Region()).insert(shape)

    wire = rule["M1.a"]
    following = dict(zip(frame.grid, frame.grid[1:]))
    for (c, r), net in routing.metal1.items():
        x, y = xs[c], t.row_y(r)
        add(net, square(x, y, wire))
        if c in following and routing.metal1.get((following[c], r)) == net:
            add(net, box(x - wire // 2, y - wire // 2, xs[following[c]] + wire // 2, y + wire // 2))
        if routing.metal1.get((c, r + 1)) == net:
            add(net, box(x - wire // 2, y - wire // 2, x + wire // 2, t.row_y(r + 1) + wire // 2))

    contact_pad = (rule["Cnt.a"], rule["Cnt.a"] + 2 * rule["M1.c1"])
    for (c, _), (_, rows) in routing.contacts.items():
        for r in rows:
            add(routing.metal1[c, r], centred(xs[c], t.row_y(r), *contact_pad))
    for (c, _), r in routing.gate_rows.items():
        add(routing.metal1[c, r], centred(xs[c], t.row_y(r), *t.gate_pad))
    if routing.tracks is None:
        lone = {(c, rows[0]) for (c, _), (_, rows) in routing.contacts.items() if len(rows) == 1}
        for c, r in routing.vias:
            size = t.via_wide if (c, r) in lone else t.via_pad
            add(routing.metal1[c, r], centred(xs[c], t.row_y(r), *size))
    else:
        wide = tracks.wide_landings(t, routing.contacts, routing.vias, routing.metal2,
                                    routing.tracks)
        for c, k in routing.vias:
            add(routing.metal2[c, k], via_landing(routing, c, k, xs, t, (c, k) in wide))

    # supply straps to the rails
    for (index, _), (net, contact_rows) in routing.contacts.items():
        x = xs[index]
        if net == "VSS":
            add(net, box(x - wire // 2, 0, x + wire // 2, t.row_y(max(contact_rows))))
        elif net == "VDD":
            add(net, box(x - wire // 2, t.row_y(min(contact_rows)), x + wire // 2, t.height))
    half_rail = tpl.RAIL_WIDTH // 2
    add("VSS", box(0, -half_rail, painter.width, half_rail))
    add("VDD", box(0, t.height - half_rail, painter.width, t.height + half_rail))

    closing = rule["M1.b"] // 2
    for net in sorted(nets):
        nets[net] = nets[net].merged().sized(closing).sized(-closing)
        painter.insert("Metal1", nets[net])
    return nets


def via_landing(routing, c, k, xs, t, wide=False):
    """Metal1 pad of a via on a Metal2 track, with the wire to the rows of its branch."""
    net, y = routing.metal2[c, k], routing.tracks[k]
    wire = t.rule["M1.a"]
    shape = db.Region(centred(xs[c], y, *(t.via_wide if wide else t.via_pad)))
    below = [r for r in routing.rows if t.row_y(r) <= y]
    above = [r for r in routing.rows if t.row_y(r) >= y]
    for rows in (below[-1:], above[:1]):
        for r in rows:
            if routing.metal1.get((c, r)) == net:
                low, high = sorted((y, t.row_y(r)))
                shape.insert(box(xs[c] - wire // 2, low, xs[c] + wire // 2, high))
    return shape


def draw_metal2(painter, routing, frame):
    """Metal2 by net, closed so that no notch of one net is narrower than Mn.b."""
    t, xs = painter.t, frame.xs
    rule = t.rule
    level_y = t.row_y if routing.tracks is None else routing.tracks.__getitem__
    for c, r in sorted(routing.vias):
        painter.insert("Via1", square(xs[c], level_y(r), rule["V1.a"]))
    nets = {}

    def add(net, shape):
        nets.setdefault(net, db.Region()).insert(shape)

    wire = rule["Mn.a"]
    following = dict(zip(frame.grid, frame.grid[1:]))
    for (c, r), net in routing.metal2.items():
        x, y = xs[c], level_y(r)
        add(net, square(x, y, wire))
        if c in following and routing.metal2.get((following[c], r)) == net:
            add(net, box(x - wire // 2, y - wire // 2, xs[following[c]] + wire // 2, y + wire // 2))
        if routing.metal2.get((c, r + 1)) == net:
            add(net, box(x - wire // 2, y - wire // 2, x + wire // 2, level_y(r + 1) + wire // 2))
    for c, r in routing.vias:
        net = routing.metal1[c, r] if routing.tracks is None else routing.metal2[c, r]
        add(net, centred(xs[c], level_y(r), *t.via_pad_metal2))
    closing = rule["Mn.b"] // 2
    for net in sorted(nets):
        painter.insert("Metal2", nets[net].merged().sized(closing).sized(-closing))


def draw_pins(painter, routing, frame, nets):
    t = painter.t
    half_rail = tpl.RAIL_WIDTH // 2
    rails = {"VSS": box(0, -half_rail, painter.width, half_rail),
             "VDD": box(0, t.height - half_rail, painter.width, t.height + half_rail)}
    for net in SUPPLIES:
        painter.insert("Metal1", rails[net], "pin")
        y = 0 if net == "VSS" else t.height
        painter.insert("Metal1", db.Text(net, db.Trans(painter.width // 2, y)), "text")
    for port, edge in routing.pins.items():
        painter.insert("Metal1", nets[port], "pin")
        (c, r), _ = edge
        painter.insert("Metal1", db.Text(port, db.Trans(frame.xs[c], t.row_y(r))), "text")


def draw(name, routing, t, rules):
    frame = tracks.drawn_frame(routing, t)
    painter = Painter(name, frame.width, t, rules)
    draw_frame(painter)
    draw_diffusion(painter, frame)
    draw_gates(painter, routing, frame)
    draw_contacts(painter, routing, frame)
    nets = draw_metal1(painter, routing, frame)
    draw_metal2(painter, routing, frame)
    draw_pins(painter, routing, frame, nets)
    return Drawn(painter.layout, painter.cell, frame.width, frame.xs)


def square(x, y, size):
    return box(x - size // 2, y - size // 2, x + size - size // 2, y + size - size // 2)


def centred(x, y, size_x, size_y):
    return box(x - size_x // 2, y - size_y // 2, x + size_x - size_x // 2, y + size_y - size_y // 2)

# ============================================================================
# tracks.py    Metal1 and Metal2 track assignment with z3
# ============================================================================

import dataclasses

import z3

from . import frame as framing
from . import interrupt
from .netlist import SUPPLIES
from .template import snap_up

SEED = 1
RLIMIT = 20_000_000
TRACK_RLIMIT = 400_000_000
COST_METAL2 = 3


class TrackError(Exception):
    pass


class Unroutable(TrackError):
    pass


@dataclasses.dataclass
class Routing:
    columns: list
    rows: tuple
    metal1: dict               # (column, row) -> net
    metal2: dict               # (column, row) -> net
    vias: set                  # (column, row)
    gate_rows: dict            # (gate column, half) -> row of its poly pad
    contacts: dict             # (column, side) -> (net, rows)
    pins: dict                 # port -> two neighbouring nodes of its pin
    pieces: dict               # net -> [[first column, last column, row, layer]]
    relaxed: list              # [gate or contact column, next column] spaced apart
    statistics: dict
    tracks: tuple = None       # y of every Metal2 track, or None for Metal2 on the rows


# ----------------------------------------------------------------------------
# Terminals
# ----------------------------------------------------------------------------

def diffusion_uses(columns):
    uses = {}
    for index, column in enumerate(columns):
        if column.kind != "sd":
            continue
        for side in ("n", "p"):
            net = getattr(column, side)
            if net is not None:
                uses.setdefault(net, []).append((index, side))
    return uses


def contact_plan(cell, columns, template):
    uses = diffusion_uses(columns)
    gate_nets = {device.gate for column in columns if column.kind == "gate"
                 for device in (column.n_device, column.p_device) if device is not None}
    ports = set(cell.ports)
    plan = {}
    for net, places in uses.items():
        needed = (net in SUPPLIES or net in ports or net in gate_nets or len(places) > 1)
        if not needed:
            continue
        for index, side in places:
            if net == "VSS" and side == "p" or net == "VDD" and side == "n":
                raise TrackError(f"{net} on the {side.upper()} diffusion of column {index} "
                                 f"is not supported by the row template")
            low, high = template.contact_span(columns, index, side)
            rows = template.contact_rows(low, high)
            if not rows:
                raise TrackError(f"no contact row fits column {index} ({net})")
            plan[index, side] = (net, rows)
    return plan


def layout_frame(cell, columns, template):
    contacts = contact_plan(cell, columns, template)
    try:
        frame = framing.build(columns, template, {index for index, _ in contacts})
    except framing.TemplateError as error:
        raise TrackError(str(error)) from None
    return contacts, frame


@dataclasses.dataclass
class Terminal:
    net: str
    column: int
    kind: str                  # diffusion side of a contact, or half of a poly pad
    rows: list                 # contact rows, or rows the pad may take
    pad: bool = False


def terminals_of(cell, columns, contacts, frame):
    found = {}
    for (index, side), (net, rows) in sorted(contacts.items()):
        if net not in SUPPLIES:
            found.setdefault(net, []).append(Terminal(net, index, side, rows))
    for index, column in enumerate(columns):
        if column.kind == "gate":
            for half, net in framing.halves(column):
                found.setdefault(net, []).append(Terminal(net, index, half,
                                                          frame.pad_rows[index, half], True))
    for port in cell.signal_ports():
        if port not in found:
            raise TrackError(f"port {port} has no terminal in the layout")
    return found


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

class Model:
    """Pieces on Metal1 or Metal2 between the terminal columns of each net, with branches
    down to the terminals on Metal1 or Metal2."""

    description = "Metal2 on the Metal1 rows"
    track_ys = None
    least_wiring = True

    def __init__(self, cell, template, contacts, frame, rlimit, seed):
        self.cell = cell
        self.rows = template.rows
        self.contacts = contacts
        self.frame = frame
        self.template = template
        self.rlimit = rlimit
        self.context = z3.Context()
        self.solver = z3.Optimize(ctx=self.context)
        self.solver.set("rlimit", rlimit)
        # z3 would take SIGINT for itself and give unknown; interrupt.watched takes it
        self.solver.set("ctrl_c", False)
        z3.set_param("smt.random_seed", seed)
        z3.set_param("sat.random_seed", seed)
        self.true = z3.BoolVal(True, self.context)
        self.false = z3.BoolVal(False, self.context)
        nodes = [(c, r) for c in frame.grid for r in self.rows]
        self.metal1 = {node: {} for node in nodes}
        self.metal2 = {node: {} for node in nodes}
        self.pads = {node: {} for node in nodes}
        self.gate_pads = {node: {} for node in nodes}
        self.wides = {node: {} for node in nodes}
        self.vias = {node: {} for node in nodes}
        self.pad_choice = {}       # (column, half) -> {row: bool}
        self.piece_rows = {}       # net -> [(first, last, {row: bool}, on Metal2)]
        self.stub_up = {}          # lone gate net -> bool
        self.pin_options = {}
        self.relaxed = {pair: self.boolean(f"relaxed_{pair[0]}_{pair[1]}")
                        for pair in frame.near}

    def boolean(self, name):
        return z3.Bool(name, self.context)

    def one_of(self, name, rows):
        choice = {r: self.boolean(f"{name}_{r}") for r in rows}
        self.solver.add(z3.PbEq([(v, 1) for v in choice.values()], 1))
        return choice

    def put(self, table, node, net, term):
        interrupt.check()
        if node not in table:
            raise TrackError(f"node {node} lies off the routing grid")
        table[node].setdefault(net, []).append(term)

    def used(self, table, node, net):
        interrupt.check()
        terms = table[node].get(net)
        return z3.Or(terms) if terms else self.false

    def any_used(self, table, node):
        return z3.Or([self.used(table, node, net) for net in table[node]]) \
            if table[node] else self.false

    def columns_between(self, first, last):
        return [c for c in self.frame.grid if first <= c <= last]

    # fixed contacts
    def add_contacts(self):
        for (index, side), (net, rows) in self.contacts.items():
            for row in rows:
                self.put(self.metal1, (index, row), net, self.true)
                self.put(self.pads, (index, row), net, self.true)

    # poly pads
    def add_pads(self, terminals):
        for net, items in terminals.items():
            for terminal in items:
                if terminal.pad:
                    key = (terminal.column, terminal.kind)
                    choice = self.one_of(f"pad_{terminal.column}_{terminal.kind}", terminal.rows)
                    self.pad_choice[key] = choice
                    for row, chosen in choice.items():
                        self.put(self.metal1, (terminal.column, row), net, chosen)
                        self.put(self.gate_pads, (terminal.column, row), net, chosen)

        # close pads, and the two pads of a split column, keep Gat.b between them
        half = self.template.pad // 2
        space = self.template.rule["Gat.b"]
        for a, b, distance in self.frame.pad_pairs:
            for row, chosen in self.pad_choice[a].items():
                for other, other_chosen in self.pad_choice[b].items():
                    rise = abs(self.template.row_y(other) - self.template.row_y(row))
                    upside_down = a[0] == b[0] and other <= row
                    if upside_down or clash(distance, rise, (half, half), (half, half), space):
                        self.solver.add(z3.Not(z3.And(chosen, other_chosen)))

    # pieces and branches
    def add_net(self, net, items):
        columns = sorted({terminal.column for terminal in items})
        if len(items) == 1:
            self.add_lone(net, items[0])
            return
        if len(columns) == 1:
            self.add_column_net(net, items)
            return
        spans = list(zip(columns, columns[1:]))
        pieces = []
        for k, (first, last) in enumerate(spans):
            choice = self.one_of(f"piece_{net}_{k}", self.rows)
            upper = self.boolean(f"piece_{net}_{k}_metal2")
            pieces.append((first, last, choice, upper))
            for c in self.columns_between(first, last):
                for row, chosen in choice.items():
                    self.put(self.metal1, (c, row), net, z3.And(z3.Not(upper), chosen))
                    self.put(self.metal2, (c, row), net, z3.And(upper, chosen))
        self.piece_rows[net] = pieces
        for terminal in items:
            reached = [(choice, upper) for first, last, choice, upper in pieces
                       if terminal.column in (first, last)]
            self.add_branch(net, terminal, reached)

    def add_branch(self, net, terminal, reached):
        column = terminal.column
        if terminal.pad:
            anchors = self.pad_choice[column, terminal.kind]
        else:
            rows = terminal.rows
            anchor = max(rows) if terminal.kind == "n" else min(rows)
            anchors = {anchor: self.true}
        on_metal2 = self.boolean(f"metal2_{column}_{terminal.kind}")
        for choice, piece_upper in reached:
            for r in self.rows:
                inside = z3.Or([z3.And(at, on) for a, at in anchors.items()
                                for t, on in choice.items() if min(a, t) <= r <= max(a, t)]
                               or [self.false])
                self.put(self.metal1, (column, r), net, z3.And(z3.Not(on_metal2), inside))
                self.put(self.metal2, (column, r), net, z3.And(on_metal2, inside))

            # a branch changes layer to its piece through a via, never on its own anchor
            for a, at in anchors.items():
                changes = z3.Or(on_metal2, piece_upper)
                self.solver.add(z3.Implies(z3.And(changes, at), z3.Not(choice[a])))
            for r, on in choice.items():
                self.put(self.vias, (column, r), net, z3.And(z3.Xor(on_metal2, piece_upper), on))

        # a lone contact under a via gets a wide landing, a poly pad a stub, for M1.d
        for a, at in anchors.items():
            self.put(self.vias, (column, a), net, z3.And(on_metal2, at))
            if not terminal.pad and len(terminal.rows) == 1:
                self.put(self.wides, (column, a), net, z3.And(on_metal2, at))
            elif terminal.pad:
                stub = a - 1 if terminal.kind == "p" else a + 1
                if (column, stub) in self.metal1:
                    self.put(self.metal1, (column, stub), net, z3.And(on_metal2, at))
                else:
                    self.solver.add(z3.Not(z3.And(on_metal2, at)))

    def add_column_net(self, net, items):
        """The NMOS and PMOS contacts of one column joined straight, on Metal1 or Metal2."""
        if len(items) != 2 or {terminal.kind for terminal in items} != {"n", "p"}:
            raise TrackError(f"net {net} has terminals in one column that are not one NMOS "
                             f"and one PMOS contact")
        lower, upper = sorted(items, key=lambda terminal: terminal.kind)
        column = lower.column
        low, high = max(lower.rows), min(upper.rows)
        on_metal2 = self.boolean(f"metal2_{column}_column")
        for r in range(low, high + 1):
            self.put(self.metal1, (column, r), net, z3.Not(on_metal2))
            self.put(self.metal2, (column, r), net, on_metal2)
        for anchor, terminal in ((low, lower), (high, upper)):
            self.put(self.vias, (column, anchor), net, on_metal2)
            if len(terminal.rows) == 1:
                self.put(self.wides, (column, anchor), net, on_metal2)
        self.piece_rows[net] = []

    def add_lone(self, net, terminal):
        if not terminal.pad:
            if net in self.cell.ports and len(terminal.rows) < 2:
                raise TrackError(f"port {net} has a single contact row and no other terminal; "
                                 f"this is not supported by the row template")
            return
        column = terminal.column
        choice = self.pad_choice[column, terminal.kind]
        up = self.boolean(f"up_{net}")
        self.stub_up[net] = up
        for row, chosen in choice.items():
            if (column, row + 1) in self.metal1:
                self.put(self.metal1, (column, row + 1), net, z3.And(chosen, up))
            else:
                self.solver.add(z3.Implies(chosen, z3.Not(up)))
            if (column, row - 1) in self.metal1:
                self.put(self.metal1, (column, row - 1), net, z3.And(chosen, z3.Not(up)))
            else:
                self.solver.add(z3.Implies(chosen, up))

    # spacing
    def forbid(self, first, second, different=True):
        """No shapes of two nets (or of any nets) at two nodes, each (table, node)."""
        (table_a, node_a), (table_b, node_b) = first, second
        for net_a in table_a[node_a]:
            for net_b in table_b[node_b]:
                if net_a != net_b or not different:
                    yield z3.Not(z3.And(self.used(table_a, node_a, net_a),
                                        self.used(table_b, node_b, net_b)))

    def node_pairs(self, pairs):
        """Node pairs one row or less apart: (first node, second node, x distance, y distance)."""
        for a, b, distance in pairs:
            for r in self.rows:
                for other in (r - 1, r, r + 1):
                    if other not in self.rows or (a == b and other <= r):
                        continue
                    rise = abs(self.template.row_y(other) - self.template.row_y(r))
                    yield (a, r), (b, other), distance, rise

    def add_spacing(self):
        add = self.solver.add
        t = self.template
        rule = t.rule

        # one net per node on each layer
        for table in (self.metal1, self.metal2):
            for node, owners in table.items():
                if len(owners) > 1:
                    add(z3.AtMost(*[self.used(table, node, net) for net in owners], 1))

        # Metal1 shapes by kind, as half width and half height
        wire = rule["M1.a"] // 2
        metal1 = [(self.metal1, (wire, wire)),
                  (self.pads, (rule["Cnt.a"] // 2, rule["Cnt.a"] // 2 + rule["M1.c1"])),
                  (self.gate_pads, (t.gate_pad[0] // 2, t.gate_pad[1] // 2)),
                  (self.vias, (t.via_pad[0] // 2, t.via_pad[1] // 2)),
                  (self.wides, (t.via_wide[0] // 2, t.via_wide[1] // 2))]
        cut = (rule["V1.a"] // 2, rule["V1.a"] // 2)
        metal2 = [(self.metal2, (rule["Mn.a"] // 2, rule["Mn.a"] // 2)),
                  (self.vias, (t.via_pad_metal2[0] // 2, t.via_pad_metal2[1] // 2))]

        # Metal1 and Via1 in one column and in close columns, unless these are spaced apart
        columns = [(c, c, 0, None) for c in self.frame.grid]
        columns += [(a, b, self.frame.xs[b] - self.frame.xs[a], relaxed)
                    for (a, b), relaxed in self.relaxed.items()]
        for a, b, distance, relaxed in columns:
            terms = []
            for first, second, across, rise in self.node_pairs([(a, b, distance)]):
                for table_a, size_a in metal1:
                    for table_b, size_b in metal1:
                        if clash(across, rise, size_a, size_b, rule["M1.b"]):
                            terms += self.forbid((table_a, first), (table_b, second))
                if clash(across, rise, cut, cut, rule["V1.b"]):
                    terms += self.forbid((self.vias, first), (self.vias, second), different=False)
            for term in terms:
                add(term if relaxed is None else z3.Or(relaxed, term))

        # Metal2 in one column and in close columns
        pairs = [(c, c, 0) for c in self.frame.grid]
        pairs += [(a, b, self.frame.xs[b] - self.frame.xs[a]) for a, b in self.frame.metal2_pairs]
        for first, second, across, rise in self.node_pairs(pairs):
            for table_a, size_a in metal2:
                for table_b, size_b in metal2:
                    if clash(across, rise, size_a, size_b, rule["Mn.b"]):
                        for term in self.forbid((table_a, first), (table_b, second)):
                            add(term)

    # pins: two Metal1 nodes, one above the other or side by side, with no Metal2 near
    def add_pins(self):
        grid = self.frame.grid
        rows = self.rows
        for port in self.cell.signal_ports():
            options = []
            for position, c in enumerate(grid):
                for r in rows:
                    ends = []
                    if r + 1 in rows:
                        ends.append(((c, r + 1), grid[max(0, position - 1):position + 2],
                                     (r, r + 1)))
                    if position + 1 < len(grid):
                        ends.append(((grid[position + 1], r),
                                     grid[max(0, position - 1):position + 3],
                                     [row for row in (r - 1, r, r + 1) if row in rows]))
                    for other, columns, near_rows in ends:
                        if port not in self.metal1[c, r] or port not in self.metal1[other]:
                            continue
                        free = [z3.Not(self.any_used(self.metal2, (k, rr)))
                                for k in columns for rr in self.metal2_near(near_rows)]
                        option = z3.And(self.used(self.metal1, (c, r), port),
                                        self.used(self.metal1, other, port), *free)
                        options.append(([(c, r), other], option))
            if not options:
                raise TrackError(f"port {port} has no place for a pin")
            self.solver.add(z3.Or([option for _, option in options]))
            self.pin_options[port] = options

    def metal2_near(self, rows):
        return rows

    def piece_records(self, items, true):
        return [[first, last, next(r for r, v in choice.items() if true(v)),
                 "Metal2" if true(upper) else "Metal1"] for first, last, choice, upper in items]

    def widening(self):
        return z3.Sum([z3.If(relaxed, 1, 0) for relaxed in self.relaxed.values()]
                      or [z3.IntVal(0, self.context)])

    def cost(self):
        return z3.Sum(
            [z3.If(self.any_used(self.metal1, node), 1, 0)
             for node in self.metal1 if self.metal1[node]] +
            [z3.If(self.any_used(self.metal2, node), COST_METAL2, 0)
             for node in self.metal2 if self.metal2[node]])


# ----------------------------------------------------------------------------
# Model with Metal2 on its own tracks
# ----------------------------------------------------------------------------

def metal2_tracks(template):
    """Metal2 track heights at the Metal2 pitch, as many as fit strictly between the
    outer rows and centred on them, and the indices of the tracks past the outer rows.

    A via on a track past the outer rows would have no room for its Metal1 beside the
    rail, so pieces there are joined by Metal2 from a via on an inner track.
    """
    rule = template.rule
    pitch = snap_up(rule["Mn.a"] + rule["Mn.b"], template.grid)
    low, high = template.ys[0], template.ys[-1]
    count = (high - low - 1) // pitch + 1
    first = (low + high - (count - 1) * pitch) // 2 // template.grid * template.grid
    inner = [first + k * pitch for k in range(count)]
    edge = (rule["Mn.a"] + rule["Mn.b"]) // 2
    below = [inner[0] - pitch] if inner[0] - pitch >= edge else []
    above = [inner[-1] + pitch] if inner[-1] + pitch <= template.height - edge else []
    ys = tuple(below + inner + above)
    outer = {0} if below else set()
    if above:
        outer.add(len(ys) - 1)
    return ys, outer


def landing_fits(t, pad, contact_rows, anchor, track_y):
    """Whether the Metal1 from a poly pad or a contact on the anchor row to a via at a
    track height meets M1.d with a plain via pad."""
    rule = t.rule
    low, high = sorted((t.row_y(anchor), track_y))
    if any(low < t.row_y(r) < high for r in t.rows):
        return True
    if pad:
        height = t.gate_pad[1]
    elif contact_rows == 1:
        height = rule["Cnt.a"] + 2 * rule["M1.c1"]
    else:
        return True
    wire = rule["M1.a"]
    area = (wire * (height // 2 + high - low + t.via_pad[1] // 2)
            + (t.via_pad[0] - wire) * t.via_pad[1])
    return area >= rule["M1.d"]


def wide_landings(t, contacts, vias, metal2, track_ys):
    """Vias on tracks whose lone contact needs the wide via pad to meet M1.d."""
    found = set()
    for (c, _), (net, rows) in contacts.items():
        if len(rows) != 1:
            continue
        for k, y in enumerate(track_ys):
            if (c, k) in vias and metal2.get((c, k)) == net \
                    and not landing_fits(t, False, 1, rows[0], y):
                found.add((c, k))
    return found


def relaxed_space(t):
    """Columns of a relaxed pair in the track model: a via pad beside a plain wire. Pairs
    that would still clash at this space (vias, wide via pads) are never relaxed."""
    return snap_up(t.via_pad[0] / 2 + t.rule["M1.a"] / 2 + t.rule["M1.b"], t.grid)


def drawn_frame(routing, t):
    """The frame of a routed row, with its relaxed pairs spaced apart."""
    apart = None if routing.tracks is None else relaxed_space(t)
    return framing.build(routing.columns, t, {index for index, _ in routing.contacts},
                         routing.relaxed, apart)


class TrackModel(Model):
    """Pieces on a Metal1 row or on a Metal2 track. Metal2 tracks keep the Metal2 pitch
    instead of the Metal1 rows, so more nets can pass a column on Metal2. Branches run on
    Metal1 from each terminal to its piece, and meet a Metal2 piece through a via at the
    height of its track."""

    description = "Metal2 on its own tracks"

    # the least wiring is not sought here: on a full row it costs far more than the
    # widening, and the widening alone sets the width of the cell
    least_wiring = False

    def __init__(self, cell, template, contacts, frame, rlimit, seed):
        super().__init__(cell, template, contacts, frame, rlimit, seed)
        # distances can shrink where other pairs are spaced apart, so the least ones count
        least = frame.least
        self.distance = lambda a, b: least[b] - least[a]
        self.relaxed = {(a, b): self.boolean(f"relaxed_{a}_{b}")
                        for a, b in zip(frame.grid, frame.grid[1:])
                        if self.distance(a, b) < template.near}
        self.metal2_pairs = [(a, b) for i, a in enumerate(frame.grid) for b in frame.grid[i + 1:]
                             if self.distance(a, b) < template.via_pad_metal2[0]
                             + template.rule["Mn.b"]]
        self.track_ys, self.outer = metal2_tracks(template)
        self.tracks = tuple(range(len(self.track_ys)))
        self.inner = [k for k in self.tracks if k not in self.outer]
        nodes = [(c, k) for c in frame.grid for k in self.tracks]
        self.metal2 = {node: {} for node in nodes}
        self.vias = {node: {} for node in nodes}
        self.wides = {node: {} for node in nodes}
        self.stubs = {}

    def add_net(self, net, items):
        columns = sorted({terminal.column for terminal in items})
        if len(items) == 1:
            self.add_lone(net, items[0])
            return
        if len(columns) == 1:
            self.add_column_net(net, items)
            return
        pieces = []
        for k, (first, last) in enumerate(zip(columns, columns[1:])):
            rows = {r: self.boolean(f"piece_{net}_{k}_row_{r}") for r in self.rows}
            tracks = {t: self.boolean(f"piece_{net}_{k}_track_{t}") for t in self.tracks}
            self.solver.add(z3.PbEq([(v, 1) for v in [*rows.values(), *tracks.values()]], 1))
            for c in self.columns_between(first, last):
                for r, chosen in rows.items():
                    self.put(self.metal1, (c, r), net, chosen)
                for t, chosen in tracks.items():
                    self.put(self.metal2, (c, t), net, chosen)
            pieces.append((first, last, rows, tracks))
        self.piece_rows[net] = pieces
        for terminal in items:
            reached = [(rows, tracks) for first, last, rows, tracks in pieces
                       if terminal.column in (first, last)]
            self.add_branch(net, terminal, reached)

    def add_branch(self, net, terminal, reached):
        column = terminal.column
        y = self.template.row_y
        if terminal.pad:
            anchors = self.pad_choice[column, terminal.kind]
        else:
            anchor = max(terminal.rows) if terminal.kind == "n" else min(terminal.rows)
            anchors = {anchor: self.true}
        for index, (rows, tracks) in enumerate(reached):
            landings = []
            for t, on in tracks.items():
                if t not in self.outer:
                    landings.append((t, on))
                    continue

                # an outer track meets its via on an inner track through Metal2
                name = f"landing_{net}_{column}_{terminal.kind}_{index}_{t}"
                choice = {j: self.boolean(f"{name}_{j}") for j in self.inner}
                self.solver.add(z3.PbEq([(v, 1) for v in choice.values()] + [(on, -1)], 0))
                for j, landed in choice.items():
                    landings.append((j, landed))
                    for k in range(min(j, t), max(j, t) + 1):
                        self.put(self.metal2, (column, k), net, landed)
            for r in self.rows:
                inside = [z3.And(at, on) for a, at in anchors.items()
                          for t, on in rows.items() if min(a, t) <= r <= max(a, t)]
                inside += [z3.And(at, on) for a, at in anchors.items() for t, on in landings
                           if min(y(a), self.track_ys[t]) <= y(r) <= max(y(a), self.track_ys[t])]
                if inside:
                    self.put(self.metal1, (column, r), net, z3.Or(inside))
            for t, on in landings:
                self.put(self.vias, (column, t), net, on)
                for a, at in anchors.items():
                    if self.landing_fits(terminal, a, t):
                        continue
                    if terminal.pad:
                        self.add_stub(net, terminal, a, z3.And(at, on))
                    else:
                        self.put(self.wides, (column, t), net, z3.And(at, on))

    def landing_fits(self, terminal, anchor, track):
        return landing_fits(self.template, terminal.pad, len(terminal.rows), anchor,
                            self.track_ys[track])

    def add_stub(self, net, terminal, anchor, needed):
        """Metal1 one row past a poly pad, for M1.d, on a side the solver picks."""
        key = (terminal.column, terminal.kind)
        if key not in self.stubs:
            self.stubs[key] = self.boolean(f"stub_up_{key[0]}_{key[1]}")
        up = self.stubs[key]
        for row, side in ((anchor + 1, up), (anchor - 1, z3.Not(up))):
            if (terminal.column, row) in self.metal1:
                self.put(self.metal1, (terminal.column, row), net, z3.And(needed, side))
            else:
                self.solver.add(z3.Not(z3.And(needed, side)))

    def add_column_net(self, net, items):
        """The NMOS and PMOS contacts of one column joined straight, on Metal1, or on
        Metal2 between the outermost tracks whose vias the contacts can land."""
        if len(items) != 2 or {terminal.kind for terminal in items} != {"n", "p"}:
            raise TrackError(f"net {net} has terminals in one column that are not one NMOS "
                             f"and one PMOS contact")
        lower, upper = sorted(items, key=lambda terminal: terminal.kind)
        column = lower.column
        low, high = max(lower.rows), min(upper.rows)
        y = self.template.row_y
        first = [k for k in self.tracks if y(low) < self.track_ys[k] < y(high)
                 and self.landing_fits(lower, low, k)]
        last = [k for k in self.tracks if y(low) < self.track_ys[k] < y(high)
                and self.landing_fits(upper, high, k)]
        on_metal2 = self.false
        if first and last and first[0] < last[-1]:
            on_metal2 = self.boolean(f"metal2_{column}_column")
            bottom, top = first[0], last[-1]
            for k in range(bottom, top + 1):
                self.put(self.metal2, (column, k), net, on_metal2)
            for k in (bottom, top):
                self.put(self.vias, (column, k), net, on_metal2)
        for r in range(low, high + 1):
            ends = (first and last and first[0] < last[-1]
                    and not y(r) <= self.track_ys[first[0]] and not y(r) >= self.track_ys[last[-1]])
            self.put(self.metal1, (column, r), net, z3.Not(on_metal2) if ends else self.true)
        self.piece_rows[net] = []

    def widening(self):
        """Nanometres that the relaxed pairs add to their present distances."""
        apart = relaxed_space(self.template)
        xs = self.frame.xs
        return z3.Sum([z3.If(relaxed, max(0, apart - (xs[b] - xs[a])), 0)
                       for (a, b), relaxed in self.relaxed.items()]
                      or [z3.IntVal(0, self.context)])

    def metal2_near(self, rows):
        y = self.template.row_y
        reach = self.template.row_pitch // 2
        low, high = min(y(r) for r in rows) - reach, max(y(r) for r in rows) + reach
        return [t for t in self.tracks if low <= self.track_ys[t] <= high]

    def piece_records(self, items, true):
        records = []
        for first, last, rows, tracks in items:
            row = next((r for r, v in rows.items() if true(v)), None)
            if row is not None:
                records.append([first, last, row, "Metal1"])
            else:
                records.append([first, last, next(t for t, v in tracks.items() if true(v)),
                                "Metal2"])
        return records

    def add_spacing(self):
        add = self.solver.add
        t = self.template
        rule = t.rule

        # one net per node on each layer
        for table in (self.metal1, self.metal2):
            for node, owners in table.items():
                if len(owners) > 1:
                    add(z3.AtMost(*[self.used(table, node, net) for net in owners], 1))

        # shapes by kind, as half width and half height, with the heights of their levels
        rows = [(r, t.row_y(r)) for r in self.rows]
        tracks = list(zip(self.tracks, self.track_ys))
        wire = rule["M1.a"] // 2
        metal1 = [(self.metal1, (wire, wire), rows),
                  (self.pads, (rule["Cnt.a"] // 2, rule["Cnt.a"] // 2 + rule["M1.c1"]), rows),
                  (self.gate_pads, (t.gate_pad[0] // 2, t.gate_pad[1] // 2), rows),
                  (self.vias, (t.via_pad[0] // 2, t.via_pad[1] // 2), tracks),
                  (self.wides, (t.via_wide[0] // 2, t.via_wide[1] // 2), tracks)]
        cut = [(self.vias, (rule["V1.a"] // 2, rule["V1.a"] // 2), tracks)]
        metal2 = [(self.metal2, (rule["Mn.a"] // 2, rule["Mn.a"] // 2), tracks),
                  (self.vias, (t.via_pad_metal2[0] // 2, t.via_pad_metal2[1] // 2), tracks)]

        def terms(shapes, a, b, across, space, different=True, apart=None):
            """Forbidden pairs of shapes, and of these the ones that still clash with the
            columns spaced apart."""
            found, kept = [], []
            for i, (table_a, size_a, levels_a) in enumerate(shapes):
                for j, (table_b, size_b, levels_b) in enumerate(shapes):
                    for level_a, y_a in levels_a:
                        for level_b, y_b in levels_b:
                            if a == b and (j, level_b) <= (i, level_a):
                                continue
                            rise = abs(y_a - y_b)
                            if clash(across, rise, size_a, size_b, space):
                                pairs = list(self.forbid((table_a, (a, level_a)),
                                                         (table_b, (b, level_b)), different))
                                found += pairs
                                if apart is not None and clash(apart, rise, size_a, size_b,
                                                               space):
                                    kept += pairs
            return found, kept

        # Metal1 and Via1 in one column and in close columns, unless these are spaced apart
        columns = [(c, c, 0, None) for c in self.frame.grid]
        columns += [(a, b, self.distance(a, b), relaxed)
                    for (a, b), relaxed in self.relaxed.items()]
        # pairs that still clash with the columns spaced apart stay
        for a, b, distance, relaxed in columns:
            found, kept = terms(metal1, a, b, distance, rule["M1.b"],
                                apart=relaxed_space(t))
            more, more_kept = terms(cut, a, b, distance, rule["V1.b"], different=False,
                                    apart=relaxed_space(t))
            kept = {id(term) for term in kept + more_kept}
            for term in found + more:
                add(term if relaxed is None or id(term) in kept else z3.Or(relaxed, term))

        # Metal2 in one column and in close columns
        pairs = [(c, c, 0) for c in self.frame.grid]
        pairs += [(a, b, self.distance(a, b)) for a, b in self.metal2_pairs]
        for a, b, distance in pairs:
            for term in terms(metal2, a, b, distance, rule["Mn.b"])[0]:
                add(term)


def clash(across, rise, first, second, space):
    """Whether two centred rectangles of the given half sizes come closer than space."""
    gap_x = across - first[0] - second[0]
    gap_y = rise - first[1] - second[1]
    if gap_x >= space or gap_y >= space:
        return False
    return gap_x < 0 or gap_y < 0 or gap_x * gap_x + gap_y * gap_y < space * space


# ----------------------------------------------------------------------------
# Solution
# ----------------------------------------------------------------------------

def solve(model, widening, cost):
    model.solver.minimize(widening)
    if model.least_wiring:
        model.solver.minimize(cost)
    with interrupt.solving(model.context.interrupt):
        result = model.solver.check()
    if result == z3.unknown:
        raise TrackError(f"z3 gave unknown ({model.solver.reason_unknown()}) with rlimit "
                         f"{model.rlimit} ({model.description})")
    if result == z3.unsat:
        raise Unroutable(f"no track assignment exists for this placement "
                         f"({model.description})")
    return model.solver.model()


def read_solution(model, solution, widening, cost):
    def true(expression):
        return z3.is_true(solution.eval(expression, model_completion=True))

    metal1, metal2, vias = {}, {}, set()
    for node in model.metal1:
        for net in model.metal1[node]:
            if true(model.used(model.metal1, node, net)):
                metal1[node] = net
    for node in model.metal2:
        for net in model.metal2[node]:
            if true(model.used(model.metal2, node, net)):
                metal2[node] = net
        if any(true(model.used(model.vias, node, net)) for net in model.vias[node]):
            vias.add(node)
    gate_rows = {key: next(r for r, v in choice.items() if true(v))
                 for key, choice in model.pad_choice.items()}
    pins = {}
    for port, options in model.pin_options.items():
        for edge, option in options:
            if true(option):
                pins[port] = edge
                break
    pieces = {net: model.piece_records(items, true)
              for net, items in sorted(model.piece_rows.items())}
    statistics = {key: model.solver.statistics().get_key_value(key)
                  for key in model.solver.statistics().keys()}
    statistics["cost"] = solution.eval(cost).as_long()
    statistics["widened"] = sum(true(chosen) for chosen in model.relaxed.values())
    relaxed = sorted(list(pair) for pair, chosen in model.relaxed.items() if true(chosen))
    statistics["nets"] = len(model.piece_rows) + len(model.stub_up)
    return metal1, metal2, vias, gate_rows, pins, pieces, relaxed, statistics


def route(cell, columns, template, rlimit=RLIMIT, seed=SEED, track_rlimit=TRACK_RLIMIT):
    """Tracks of a placed row, with Metal2 on its own tracks where the rows have no solution."""
    try:
        return route_with(Model, cell, columns, template, rlimit, seed)
    except Unroutable:
        return route_with(TrackModel, cell, columns, template, track_rlimit, seed)


def route_with(kind, cell, columns, template, rlimit=RLIMIT, seed=SEED):
    contacts, frame = layout_frame(cell, columns, template)
    terminals = terminals_of(cell, columns, contacts, frame)

    model = kind(cell, template, contacts, frame, rlimit, seed)
    model.add_contacts()
    model.add_pads(terminals)
    for net in sorted(terminals):
        model.add_net(net, terminals[net])
    model.add_spacing()
    model.add_pins()
    widening = model.widening()
    cost = model.cost()

    solution = solve(model, widening, cost)
    metal1, metal2, vias, gate_rows, pins, pieces, relaxed, statistics = \
        read_solution(model, solution, widening, cost)
    return Routing(columns, template.rows, metal1, metal2, vias, gate_rows, contacts, pins,
                   pieces, relaxed, statistics, model.track_ys)

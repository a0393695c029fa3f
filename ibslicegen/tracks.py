# ============================================================================
# tracks.py    Metal1 and Metal2 track assignment with z3
# ============================================================================

import dataclasses

import z3

from .netlist import SUPPLIES

SEED = 1
RLIMIT = 20_000_000
COST_METAL2 = 3


class TrackError(Exception):
    pass


@dataclasses.dataclass
class Routing:
    columns: list
    rows: tuple
    metal1: dict               # (column, row) -> net
    metal2: dict               # (column, row) -> net
    vias: set                  # (column, row)
    gate_rows: dict            # gate column -> row of its poly contact
    contacts: dict             # (column, side) -> (net, rows)
    pins: dict                 # port -> [(column, row), (column, row + 1)]
    trunks: dict               # net -> row
    statistics: dict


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
    gate_nets = {column.gate for column in columns if column.kind == "gate"}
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
            low, high = template.shared_span(columns, index, side)
            rows = template.contact_rows(low, high)
            if not rows:
                raise TrackError(f"no contact row fits column {index} ({net})")
            plan[index, side] = (net, rows)
    return plan


def gate_rows_of(column, template):
    """Rows where the poly contact of this gate column clears its own diffusion."""
    n_top, p_bottom = template.n_bottom, template.p_top
    if column.n_device is not None:
        n_top = template.device_span(column.n_device, "n")[1]
    if column.p_device is not None:
        p_bottom = template.device_span(column.p_device, "p")[0]
    return template.gate_contact_rows(n_top, p_bottom)


# ----------------------------------------------------------------------------
# Model: one Metal1 trunk per net, branches on Metal1 or Metal2
# ----------------------------------------------------------------------------

def route(cell, columns, template, rlimit=RLIMIT, seed=SEED):
    rows = template.rows
    count = len(columns)
    contacts = contact_plan(cell, columns, template)
    gate_rows = {}
    for index, column in enumerate(columns):
        if column.kind == "gate":
            gate_rows[index] = gate_rows_of(column, template)
            if not gate_rows[index]:
                raise TrackError(f"no row of gate column {index} ({column.gate}) takes a poly contact")

    # terminals of each signal net
    branches = {}              # net -> [(column, side, row at the diffusion)]
    gates = {}                 # net -> [gate columns]
    fixed = {}                 # (column, row) -> net
    for (index, side), (net, contact_rows) in contacts.items():
        for row in contact_rows:
            if fixed.get((index, row), net) != net:
                raise TrackError(f"column {index} row {row} holds two nets")
            fixed[index, row] = net
        if net in SUPPLIES:
            continue
        anchor = max(contact_rows) if side == "n" else min(contact_rows)
        branches.setdefault(net, []).append((index, side, anchor))
    for index, column in enumerate(columns):
        if column.kind == "gate":
            gates.setdefault(column.gate, []).append(index)
    nets = sorted(set(branches) | set(gates))
    for port in cell.signal_ports():
        if port not in nets:
            raise TrackError(f"port {port} has no terminal in the layout")
    lone = [net for net in nets if net not in branches and len(gates[net]) == 1]

    # a context of its own keeps the resource count independent of earlier cells
    context = z3.Context()
    solver = z3.Optimize(ctx=context)
    solver.set("rlimit", rlimit)
    z3.set_param("smt.random_seed", seed)
    z3.set_param("sat.random_seed", seed)
    add = solver.add

    # trunk rows, one-hot
    trunk = {}
    for net in nets:
        if net in lone:
            continue
        trunk[net] = {r: z3.Bool(f"trunk_{net}_{r}", context) for r in rows}
        add(z3.PbEq([(v, 1) for v in trunk[net].values()], 1))
    span = {}
    for net in trunk:
        places = [c for c, _, _ in branches.get(net, [])] + gates.get(net, [])
        span[net] = (min(places), max(places))

    # poly contact row of every gate column on a trunk, one-hot
    contact_row = {}
    for net in trunk:
        for column in gates.get(net, []):
            contact_row[column] = {r: z3.Bool(f"poly_{column}_{r}", context) for r in gate_rows[column]}
            add(z3.PbEq([(v, 1) for v in contact_row[column].values()], 1))

    # lone gates: contact row and a stub above or below
    lone_row = {}
    lone_up = {}
    for net in lone:
        column = gates[net][0]
        lone_row[net] = {r: z3.Bool(f"gate_{net}_{r}", context) for r in gate_rows[column]}
        add(z3.PbEq([(v, 1) for v in lone_row[net].values()], 1))
        lone_up[net] = z3.Bool(f"up_{net}", context)
        if rows[-1] in lone_row[net]:
            add(z3.Implies(lone_row[net][rows[-1]], z3.Not(lone_up[net])))
        if rows[0] in lone_row[net]:
            add(z3.Implies(lone_row[net][rows[0]], lone_up[net]))

    # branch layer: True puts the branch on Metal2
    upper = {}
    for net, items in branches.items():
        for column, side, anchor in items:
            upper[column, side] = z3.Bool(f"metal2_{column}_{side}", context)

    def trunk_at(net, row):
        return trunk[net].get(row, z3.BoolVal(False, context))

    def between(net, anchor, row):
        options = [v for r, v in trunk[net].items() if min(anchor, r) <= row <= max(anchor, r)]
        return z3.Or(options) if options else z3.BoolVal(False, context)

    # occupancy of every node by every net
    occupy1 = {(c, r): {} for c in range(count) for r in rows}
    occupy2 = {(c, r): {} for c in range(count) for r in rows}
    pads = {(c, r): {} for c in range(count) for r in rows}

    def put(table, key, net, term):
        table[key].setdefault(net, []).append(term)

    for (c, r), net in fixed.items():
        put(occupy1, (c, r), net, z3.BoolVal(True, context))
        put(pads, (c, r), net, z3.BoolVal(True, context))
    for net in trunk:
        low, high = span[net]
        for c in range(low, high + 1):
            for r in trunk[net]:
                put(occupy1, (c, r), net, trunk_at(net, r))
        for c in gates.get(net, []):
            for a, chosen in contact_row[c].items():
                put(pads, (c, a), net, chosen)
                for t, on_trunk in trunk[net].items():
                    for r in range(min(a, t), max(a, t) + 1):
                        put(occupy1, (c, r), net, z3.And(chosen, on_trunk))
    for net, items in branches.items():
        for column, side, anchor in items:
            on_metal2 = upper[column, side]
            for r in rows:
                inside = between(net, anchor, r)
                put(occupy1, (column, r), net, z3.And(z3.Not(on_metal2), inside))
                put(occupy2, (column, r), net, z3.And(on_metal2, inside))
            add(z3.Implies(on_metal2, z3.Not(trunk_at(net, anchor))))

            # a lone contact under a via is too small for M1.d, so it gets a stub
            if len(contacts[column, side][1]) == 1:
                stub = anchor + 1 if side == "n" else anchor - 1
                if (column, stub) in occupy1:
                    put(occupy1, (column, stub), net, on_metal2)
                else:
                    add(z3.Not(on_metal2))
            for r in trunk[net]:
                put(pads, (column, r), net, z3.And(on_metal2, trunk_at(net, r)))
            put(pads, (column, anchor), net, on_metal2)
    for net in lone:
        column = gates[net][0]
        for r, chosen in lone_row[net].items():
            put(occupy1, (column, r), net, chosen)
            put(pads, (column, r), net, chosen)
            if (column, r + 1) in occupy1:
                put(occupy1, (column, r + 1), net, z3.And(chosen, lone_up[net]))
            if (column, r - 1) in occupy1:
                put(occupy1, (column, r - 1), net, z3.And(chosen, z3.Not(lone_up[net])))

    def used(table, key, net):
        terms = table[key].get(net)
        return z3.Or(terms) if terms else z3.BoolVal(False, context)

    def any_used(table, key):
        return z3.Or([used(table, key, net) for net in table[key]]) if table[key] else z3.BoolVal(False, context)

    # one net per node on each layer
    for table in (occupy1, occupy2):
        for key, owners in table.items():
            if len(owners) > 1:
                add(z3.AtMost(*[used(table, key, net) for net in owners], 1))

    # Metal2 only on diffusion columns
    for (c, r), owners in occupy2.items():
        if owners and columns[c].kind != "sd":
            raise TrackError(f"Metal2 branch requested on column {c}, which is not a diffusion column")

    # pads of two nets never sit on neighbouring rows
    for c in range(count):
        for r in rows[:-1]:
            for net_a in pads[c, r]:
                for net_b in pads[c, r + 1]:
                    if net_a != net_b:
                        add(z3.Not(z3.And(used(pads, (c, r), net_a), used(pads, (c, r + 1), net_b))))

    # pins: a vertical Metal1 edge with no Metal2 beside it
    pin_options = {}
    for port in cell.signal_ports():
        options = []
        for c in range(count):
            for r in rows[:-1]:
                if port not in occupy1[c, r] or port not in occupy1[c, r + 1]:
                    continue
                free = [z3.Not(any_used(occupy2, (k, rr))) for k in (c - 1, c, c + 1)
                        for rr in (r, r + 1) if (k, rr) in occupy2]
                option = z3.And(used(occupy1, (c, r), port), used(occupy1, (c, r + 1), port), *free)
                options.append(((c, r), option))
        if not options:
            raise TrackError(f"port {port} has no place for a vertical pin")
        add(z3.Or([option for _, option in options]))
        pin_options[port] = options

    # shortest wiring
    cost = z3.Sum([z3.If(any_used(occupy1, key), 1, 0) for key in occupy1 if occupy1[key]] +
                  [z3.If(any_used(occupy2, key), COST_METAL2, 0) for key in occupy2 if occupy2[key]])
    solver.minimize(cost)

    result = solver.check()
    if result == z3.unknown:
        raise TrackError(f"z3 gave unknown ({solver.reason_unknown()}) with rlimit {rlimit}")
    if result == z3.unsat:
        raise TrackError("no track assignment exists for this placement")
    model = solver.model()

    def true(expression):
        return z3.is_true(model.eval(expression, model_completion=True))

    metal1 = {}
    metal2 = {}
    for key in occupy1:
        for net in occupy1[key]:
            if true(used(occupy1, key, net)):
                metal1[key] = net
        for net in occupy2[key]:
            if true(used(occupy2, key, net)):
                metal2[key] = net
    vias = set()
    for net, items in branches.items():
        for column, side, anchor in items:
            if true(upper[column, side]):
                vias.add((column, anchor))
                vias.update((column, r) for r, v in trunk[net].items() if true(v))
    gate_choice = {}
    for net, columns_of_net in gates.items():
        for c in columns_of_net:
            choices = lone_row[net] if net in lone else contact_row[c]
            gate_choice[c] = next(r for r, v in choices.items() if true(v))
    pins = {}
    for port, options in pin_options.items():
        for (c, r), option in options:
            if true(option):
                pins[port] = [(c, r), (c, r + 1)]
                break
    trunks = {net: next(r for r, v in trunk[net].items() if true(v)) for net in trunk}

    statistics = {key: value for key, value in
                  ((k, solver.statistics().get_key_value(k)) for k in solver.statistics().keys())}
    statistics["cost"] = model.eval(cost).as_long()
    return Routing(columns, rows, metal1, metal2, vias, gate_choice, contacts, pins, trunks,
                   statistics)

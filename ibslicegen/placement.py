# ============================================================================
# placement.py    leaf split and CP-SAT transistor ordering
# ============================================================================

import dataclasses
import itertools
import math

from . import interrupt

from .netlist import SUPPLIES, Transistor

SEED = 1
DETERMINISTIC_LIMIT = 20.0
SHARE_WEIGHT = 4
MAX_PAIRS = 12
PROFILE_TOP = 16
PROFILE_FLOOR = 4
EMPTY = (0,) * (PROFILE_TOP - PROFILE_FLOOR + 1)


class PlacementError(Exception):
    pass


class SectionError(PlacementError):
    """A ruled section with more pairs than arrange orders exactly."""

    def __init__(self, devices, count):
        self.devices = devices
        super().__init__(f"a section of {count} gate columns, {devices[0]} to {devices[-1]}, "
                         f"is more than the {MAX_PAIRS} that are arranged exactly; split it "
                         f"into more sections")


@dataclasses.dataclass(frozen=True)
class Pair:
    """One gate column: an NMOS, a PMOS or both; split when their gate nets differ."""
    gate: str
    n: Transistor = None
    p: Transistor = None

    def side(self, kind):
        return self.n if kind == "n" else self.p

    @property
    def split(self):
        return self.n is not None and self.p is not None and self.n.gate != self.p.gate


@dataclasses.dataclass
class Placed:
    pair: Pair
    flip_n: bool
    flip_p: bool

    def ends(self, kind):
        device = self.pair.side(kind)
        if device is None:
            return None, None
        flip = self.flip_n if kind == "n" else self.flip_p
        left, right = device.drain, device.source
        return (right, left) if flip else (left, right)


# ----------------------------------------------------------------------------
# Folding and leaves
# ----------------------------------------------------------------------------

def fold(transistors, max_width, grid):
    """Split wide devices into equal fingers that fit the row."""
    folded = []
    for device in transistors:
        limit = max_width(device.kind)
        count = math.ceil(round(device.width * 1000) / limit)
        if count <= 1:
            folded.append(device)
            continue
        finger = round(device.width * 1000 / count / grid) * grid / 1000
        for index in range(count):
            folded.append(dataclasses.replace(device, name=f"{device.name}_f{index}",
                                              width=finger))
    return folded


def split_leaves(transistors, kept=()):
    """Group devices that share a diffusion net other than a supply."""
    parent = list(range(len(transistors)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    owner = {}
    for index, device in enumerate(transistors):
        for net in device.diffusion_nets():
            if net in SUPPLIES:
                continue
            if net in owner:
                parent[find(index)] = find(owner[net])
            else:
                owner[net] = index

    groups = {}
    for index in range(len(transistors)):
        groups.setdefault(find(index), []).append(transistors[index])
    gates = {device.gate for device in transistors}
    return [pair_up(group, set(kept) | gates) for _, group in sorted(groups.items())]


# ----------------------------------------------------------------------------
# Pairing of NMOS and PMOS into gate columns
# ----------------------------------------------------------------------------

def stacks(devices, kept):
    """Series chains of one kind, joined at nodes that nothing else touches.

    Each chain is (devices in order, net at the first end, net at the last end).
    """
    touches = {}
    for device in devices:
        for net in dict.fromkeys(device.diffusion_nets()):
            touches.setdefault(net, []).append(device)

    def inner(net):
        return net not in SUPPLIES and net not in kept and len(touches[net]) == 2

    def neighbours(device):
        return [(net, next(other for other in touches[net] if other is not device))
                for net in device.diffusion_nets() if inner(net)]

    chains = []
    placed = set()
    for device in devices:
        if device.name in placed:
            continue
        # find one end of this device's chain
        start, previous = device, None
        while True:
            onward = [(net, other) for net, other in neighbours(start)
                      if other is not previous and other is not device]
            if not onward:
                break
            previous, start = start, onward[0][1]
        chain, entry = [start], None
        while True:
            onward = [(net, other) for net, other in neighbours(chain[-1])
                      if net != entry and other not in chain]
            if not onward:
                break
            entry, following = onward[0]
            chain.append(following)
        placed.update(d.name for d in chain)
        if len(chain) == 1:
            first, last = chain[0].drain, chain[0].source
        else:
            first = outer_net(chain[0], chain[1])
            last = outer_net(chain[-1], chain[-2])
        chains.append((chain, first, last))
    return chains


def outer_net(device, neighbour):
    """The diffusion net of device that it does not share with its neighbour in a chain."""
    link = set(device.diffusion_nets()) & set(neighbour.diffusion_nets())
    return next((net for net in device.diffusion_nets() if net not in link), device.drain)


def aligned(n_chain, p_chain):
    """Device pairs of two chains of one length, from a common end, or None."""
    n_devices, n_first, n_last = n_chain
    p_devices, p_first, p_last = p_chain
    if len(n_devices) != len(p_devices):
        return None
    options = []
    for n_order, n_end in ((n_devices, n_first), (n_devices[::-1], n_last)):
        for p_order, p_end in ((p_devices, p_first), (p_devices[::-1], p_last)):
            if n_end == p_end and n_end not in SUPPLIES:
                same = sum(n.gate == p.gate for n, p in zip(n_order, p_order))
                options.append((same, list(zip(n_order, p_order))))
    if not options:
        return None
    return max(options, key=lambda option: (option[0], first_split(option[1])))


def first_split(pairs):
    return next((k for k, (n, p) in enumerate(pairs) if n.gate != p.gate), len(pairs))


def pair_up(devices, kept=()):
    """Columns of one leaf.

    Complementary stacks that meet at a common node are paired device by device from
    that node, so the enable devices of a clocked inverter share a split column. The
    remaining devices are paired by gate net, then left alone.
    """
    n_chains = stacks([d for d in devices if d.kind == "n"], set(kept))
    p_chains = stacks([d for d in devices if d.kind == "p"], set(kept))
    candidates = []
    for i, n_chain in enumerate(n_chains):
        for j, p_chain in enumerate(p_chains):
            match = aligned(n_chain, p_chain)
            if match is None:
                continue
            same, pairs = match
            length = len(pairs)
            whole = same == length

            # a split next to the common node would cross its neighbour's gate nets
            inner = first_split(pairs)
            if whole or (length > 1 and same > 0):
                candidates.append((not whole, -same, -inner, i, j, pairs))
    pairs = []
    used_n, used_p = set(), set()
    for *_, i, j, matched in sorted(candidates, key=lambda item: item[:5]):
        if i in used_n or j in used_p:
            continue
        used_n.add(i)
        used_p.add(j)
        for n, p in matched:
            pairs.append(Pair(n.gate, n, p))

    rest = [d for i, (chain, _, _) in enumerate(n_chains) if i not in used_n for d in chain]
    rest += [d for j, (chain, _, _) in enumerate(p_chains) if j not in used_p for d in chain]
    by_gate = {}
    for device in sorted(rest, key=lambda d: devices.index(d)):
        by_gate.setdefault(device.gate, {"n": [], "p": []})[device.kind].append(device)
    for gate, sides in by_gate.items():
        for n, p in itertools.zip_longest(sides["n"], sides["p"]):
            pairs.append(Pair(gate, n, p))
    return pairs


# ----------------------------------------------------------------------------
# Scoring shared by CP-SAT and the brute-force reference
# ----------------------------------------------------------------------------

def orientations(pair):
    flips_n = (False, True) if pair.n is not None else (False,)
    flips_p = (False, True) if pair.p is not None else (False,)
    return [(fn, fp) for fn in flips_n for fp in flips_p]


def shares(left, right):
    for kind in ("n", "p"):
        a = left.ends(kind)[1]
        b = right.ends(kind)[0]
        if a is not None and b is not None and a != b:
            return False
    return True


def supply_end(placed, side):
    index = 0 if side == "left" else 1
    n = placed.ends("n")[index]
    p = placed.ends("p")[index]
    return n in (None, "VSS") and p in (None, "VDD")


def score(chain):
    total = SHARE_WEIGHT * sum(shares(a, b) for a, b in zip(chain, chain[1:]))
    total += supply_end(chain[0], "left") + supply_end(chain[-1], "right")
    return total


def brute_force(pairs):
    """Best score over every order and flip, by plain enumeration."""
    oriented = []
    for pair in pairs:
        options = []
        for fn, fp in orientations(pair):
            placed = Placed(pair, fn, fp)
            n_left, n_right = placed.ends("n")
            p_left, p_right = placed.ends("p")
            options.append((n_left, n_right, p_left, p_right,
                            supply_end(placed, "left"), supply_end(placed, "right")))
        oriented.append(options)

    def joined(a, b):
        return ((a[1] is None or b[0] is None or a[1] == b[0]) and
                (a[3] is None or b[2] is None or a[3] == b[2]))

    best = None
    for order in itertools.permutations(range(len(pairs))):
        for chain in itertools.product(*(oriented[i] for i in order)):
            value = SHARE_WEIGHT * sum(joined(a, b) for a, b in zip(chain, chain[1:]))
            value += chain[0][4] + chain[-1][5]
            if best is None or value > best:
                best = value
    return best


# ----------------------------------------------------------------------------
# CP-SAT ordering of one leaf
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class LeafResult:
    chain: list
    objective: int
    status: str
    deterministic_time: float
    branches: int
    conflicts: int


def order_leaf(pairs, limit=DETERMINISTIC_LIMIT, seed=SEED):
    # CP-SAT is imported where it solves, because it loads pandas, and that
    # second would delay every command of the generator
    from ortools.sat.python import cp_model

    count = len(pairs)
    if count == 1:
        only = pairs[0]
        best = max((Placed(only, fn, fp) for fn, fp in orientations(only)), key=lambda p: score([p]))
        return LeafResult([best], score([best]), "OPTIMAL", 0.0, 0, 0)

    model = cp_model.CpModel()
    flip = {(i, kind): model.NewBoolVar(f"flip_{kind}{i}") for i in range(count) for kind in "np"}
    arc = {}
    for i in range(count + 1):
        for j in range(count + 1):
            if i != j:
                arc[i, j] = model.NewBoolVar(f"arc_{i}_{j}")
    model.AddCircuit([(i, j, literal) for (i, j), literal in arc.items()])

    def oriented(i, fn, fp):
        return Placed(pairs[i], fn, fp)

    def orientation_literal(i, fn, fp):
        literal = model.NewBoolVar("")
        model.Add(flip[i, "n"] == int(fn)).OnlyEnforceIf(literal)
        model.Add(flip[i, "p"] == int(fp)).OnlyEnforceIf(literal)
        return literal

    literals = {}
    for i in range(count):
        for fn, fp in orientations(pairs[i]):
            literals[i, fn, fp] = orientation_literal(i, fn, fp)
        if pairs[i].n is None:
            model.Add(flip[i, "n"] == 0)
        if pairs[i].p is None:
            model.Add(flip[i, "p"] == 0)

    terms = []
    for (i, j), literal in arc.items():
        if i == 0 or j == 0:
            continue
        options = []
        for (fi_n, fi_p), (fj_n, fj_p) in itertools.product(orientations(pairs[i - 1]),
                                                            orientations(pairs[j - 1])):
            if shares(oriented(i - 1, fi_n, fi_p), oriented(j - 1, fj_n, fj_p)):
                both = model.NewBoolVar("")
                model.AddImplication(both, literals[i - 1, fi_n, fi_p])
                model.AddImplication(both, literals[j - 1, fj_n, fj_p])
                options.append(both)
        if not options:
            continue
        shared = model.NewBoolVar(f"share_{i}_{j}")
        model.AddImplication(shared, literal)
        model.AddBoolOr(options).OnlyEnforceIf(shared)
        terms.append(SHARE_WEIGHT * shared)

    for i in range(count):
        for side, arc_key in (("left", (0, i + 1)), ("right", (i + 1, 0))):
            options = [literals[i, fn, fp] for fn, fp in orientations(pairs[i])
                       if supply_end(oriented(i, fn, fp), side)]
            if not options:
                continue
            bonus = model.NewBoolVar("")
            model.AddImplication(bonus, arc[arc_key])
            model.AddBoolOr(options).OnlyEnforceIf(bonus)
            terms.append(bonus)

    model.Maximize(sum(terms))
    solver = solve(model, limit, seed, f"on a leaf of {count} pairs")
    chain = [Placed(pairs[i], bool(solver.Value(flip[i, "n"])), bool(solver.Value(flip[i, "p"])))
             for i in circuit_order(solver, arc)]
    objective = int(round(solver.ObjectiveValue()))
    if score(chain) != objective:
        raise PlacementError(f"CP-SAT objective {objective} disagrees with its chain's "
                             f"score {score(chain)}")
    return LeafResult(chain, objective, "OPTIMAL", solver.deterministic_time,
                      solver.num_branches, solver.num_conflicts)


def solve(model, limit, seed, what):
    """One worker, a fixed seed and a deterministic limit; anything but OPTIMAL fails."""
    from ortools.sat.python import cp_model

    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = seed
    solver.parameters.max_deterministic_time = limit
    solver.parameters.catch_sigint_signal = False
    with interrupt.solving(solver.StopSearch):
        status = solver.Solve(model)
    if status != cp_model.OPTIMAL:
        raise PlacementError(f"CP-SAT ended {solver.StatusName(status)} {what} "
                             f"(deterministic limit {limit})")
    return solver


def circuit_order(solver, arc):
    """Indices from 0 in the order of a solved circuit through node 0."""
    successor = {i: j for (i, j), literal in arc.items() if solver.Value(literal)}
    order = []
    node = successor[0]
    while node != 0:
        order.append(node - 1)
        node = successor[node]
    return order


# ----------------------------------------------------------------------------
# Leaf order and the column list
# ----------------------------------------------------------------------------

def mirrored(chain):
    return [Placed(p.pair, not p.flip_n if p.pair.n else False,
                   not p.flip_p if p.pair.p else False) for p in reversed(chain)]


def join_leaves(chains, limit=DETERMINISTIC_LIMIT, seed=SEED):
    """Order and mirror whole leaves for the most shared boundaries, then the least wiring.

    Up to six leaves every order is tried. More leaves are joined by CP-SAT for the most
    shared boundaries alone.
    """
    if len(chains) > 6:
        return join_by_cp_sat(chains, limit, seed)
    best = None
    for order in itertools.permutations(range(len(chains))):
        for mirrors in itertools.product((False, True), repeat=len(chains)):
            joined = []
            for index, mirror in zip(order, mirrors):
                chain = chains[index]
                joined.extend(mirrored(chain) if mirror else chain)
            value = (score(joined), -wiring(joined))
            if best is None or value > best[0]:
                best = (value, joined)
    return best[1]


def join_by_cp_sat(chains, limit=DETERMINISTIC_LIMIT, seed=SEED):
    from ortools.sat.python import cp_model

    count = len(chains)
    options = [(chain, mirrored(chain)) for chain in chains]
    model = cp_model.CpModel()
    mirror = [model.NewBoolVar(f"mirror_{i}") for i in range(count)]
    arc = {(i, j): model.NewBoolVar(f"arc_{i}_{j}")
           for i in range(count + 1) for j in range(count + 1) if i != j}
    model.AddCircuit([(i, j, literal) for (i, j), literal in arc.items()])

    def oriented(i, flipped):
        return mirror[i] if flipped else mirror[i].Not()

    terms = []
    for (i, j), literal in arc.items():
        if i == 0 or j == 0:
            continue
        for mi, mj in itertools.product((0, 1), repeat=2):
            if shares(options[i - 1][mi][-1], options[j - 1][mj][0]):
                shared = model.NewBoolVar("")
                model.AddImplication(shared, literal)
                model.AddImplication(shared, oriented(i - 1, mi))
                model.AddImplication(shared, oriented(j - 1, mj))
                terms.append(SHARE_WEIGHT * shared)
    for i in range(count):
        for side, key in (("left", (0, i + 1)), ("right", (i + 1, 0))):
            for m in (0, 1):
                end = options[i][m][0] if side == "left" else options[i][m][-1]
                if supply_end(end, side):
                    bonus = model.NewBoolVar("")
                    model.AddImplication(bonus, arc[key])
                    model.AddImplication(bonus, oriented(i, m))
                    terms.append(bonus)
    model.Maximize(sum(terms))
    solver = solve(model, limit, seed, f"joining {count} leaves")
    blocks = [options[i][solver.Value(mirror[i])] for i in circuit_order(solver, arc)]
    boundaries = SHARE_WEIGHT * sum(shares(a[-1], b[0]) for a, b in zip(blocks, blocks[1:]))
    boundaries += supply_end(blocks[0][0], "left") + supply_end(blocks[-1][-1], "right")
    if boundaries != round(solver.ObjectiveValue()):
        raise PlacementError(f"CP-SAT join objective {solver.ObjectiveValue():.0f} disagrees "
                             f"with its boundaries' score {boundaries}")
    return [placed for block in blocks for placed in block]


def wiring(chain):
    """Sum over signal nets of the distance, in gate columns, between their farthest uses."""
    places = {}
    for index, placed in enumerate(chain):
        for kind in ("n", "p"):
            device = placed.pair.side(kind)
            if device is None:
                continue
            places.setdefault(device.gate, []).append(2 * index + 1)
            left, right = placed.ends(kind)
            places.setdefault(left, []).append(2 * index)
            places.setdefault(right, []).append(2 * index + 2)
    return sum(max(found) - min(found) for net, found in places.items() if net not in SUPPLIES)


@dataclasses.dataclass
class Column:
    kind: str                  # "sd", "gate" or "gap"
    n: str = None              # diffusion net or gate net's NMOS
    p: str = None
    gate: str = None
    n_device: Transistor = None
    p_device: Transistor = None


def columns(chain):
    """Alternate diffusion and gate columns; an unshared boundary costs a gap."""
    result = []
    for index, placed in enumerate(chain):
        left_n, right_n = placed.ends("n")
        left_p, right_p = placed.ends("p")
        if index == 0 or not shares(chain[index - 1], placed):
            if index:
                result.append(Column("gap"))
            result.append(Column("sd", left_n, left_p))
        else:
            previous = result[-1]
            previous.n = previous.n or left_n
            previous.p = previous.p or left_p
        result.append(Column("gate", gate=placed.pair.gate,
                             n_device=placed.pair.n, p_device=placed.pair.p))
        result.append(Column("sd", right_n, right_p))
    return result


def column_nets(column):
    if column.kind == "sd":
        nets = (column.n, column.p)
    elif column.kind == "gate":
        nets = [device.gate for device in (column.n_device, column.p_device) if device]
    else:
        nets = ()
    return {net for net in nets if net and net not in SUPPLIES}


class Bits:
    """Signal nets as bits of an integer."""

    def __init__(self):
        self.index = {}

    def mask(self, nets):
        value = 0
        for net in nets:
            if net is not None and net not in SUPPLIES:
                value |= 1 << self.index.setdefault(net, len(self.index))
        return value


def counted(profile, crossing):
    """A crossing profile, the count of columns at each number of crossing nets from the
    most down, with one more column."""
    if crossing < PROFILE_FLOOR:
        return profile
    index = PROFILE_TOP - min(crossing, PROFILE_TOP)
    return profile[:index] + (profile[index] + 1,) + profile[index + 1:]


def wall(n, p):
    return n is not None and n == p and n not in SUPPLIES


def arrange(pairs, left=(), right=()):
    """Order and flip the pairs of a section for the fewest unshared boundaries, then the
    least crossing profile (the fewest columns crossed by the most nets, then by one net
    fewer, and so on), then the fewest nets passing a column whose NMOS and PMOS contacts
    hold one net, then the fewest crossings in all.

    left and right name the nets that reach in from the rest of the row. Every order is
    covered by a dynamic program over subsets, ending in the last pair and its flips.
    """
    count = len(pairs)
    if count > MAX_PAIRS:
        raise PlacementError(f"a section of {count} gate columns is more than the {MAX_PAIRS} "
                             f"that are arranged exactly; split it into more sections")
    bits = Bits()
    outside_left, outside_right = bits.mask(left), bits.mask(right)
    shapes = []
    for pair in pairs:
        options = []
        for fn, fp in orientations(pair):
            placed = Placed(pair, fn, fp)
            (n_left, n_right), (p_left, p_right) = placed.ends("n"), placed.ends("p")
            gate = [device.gate for device in (pair.n, pair.p) if device is not None]
            options.append((placed, (n_left, p_left), bits.mask(gate), (n_right, p_right)))
        shapes.append(options)
    whole = [bits.mask(column_nets(Column("sd", *options[0][1])) | column_nets(
        Column("sd", *options[0][3])) | {d.gate for d in (pair.n, pair.p) if d})
        for pair, options in zip(pairs, shapes)]
    everything = (1 << count) - 1
    nets_of = [0] * (1 << count)
    for subset in range(1, 1 << count):
        low = subset & -subset
        nets_of[subset] = nets_of[subset ^ low] | whole[low.bit_length() - 1]

    def merged(a, b):
        return tuple(x if x is not None else y for x, y in zip(a, b))

    def sd_cost(before, after, ends):
        crossing = (before & after).bit_count()
        passing = 0
        if wall(*ends):
            passing = (before & after & ~bits.mask(ends[:1])).bit_count()
        return crossing, passing

    def add(value, column):
        gaps, profile, over, total = value
        crossing, passing = column
        return gaps, counted(profile, crossing), over + passing, total + crossing

    # first pair: its left contact column and its gate column
    best, parent = {}, {}
    for j in range(count):
        rest = nets_of[everything & ~(1 << j)] | outside_right
        for o, (_, ends_left, gate, ends_right) in enumerate(shapes[j]):
            left_mask, right_mask = bits.mask(ends_left), bits.mask(ends_right)
            value = add((0, EMPTY, 0, 0), sd_cost(outside_left | left_mask,
                                               rest | gate | right_mask, ends_left))
            value = add(value, (((outside_left | left_mask | gate)
                                 & (rest | right_mask)).bit_count(), 0))
            best[1 << j, j, o] = value
            parent[1 << j, j, o] = None

    # each further pair: the contact column or columns before it, then its gate column
    for subset in range(1, 1 << count):
        interrupt.check()
        for i in range(count):
            if not subset >> i & 1:
                continue
            for oi, (placed_i, _, _, ends_i) in enumerate(shapes[i]):
                key = (subset, i, oi)
                if key not in best:
                    continue
                value = best[key]
                reach = nets_of[subset] | outside_left
                for j in range(count):
                    if subset >> j & 1:
                        continue
                    grown = subset | 1 << j
                    rest = nets_of[everything & ~grown] | outside_right
                    for oj, (placed_j, ends_left, gate, ends_right) in enumerate(shapes[j]):
                        left_mask, right_mask = bits.mask(ends_left), bits.mask(ends_right)
                        after_gate = rest | right_mask
                        if shares(placed_i, placed_j):
                            step = add(value, sd_cost(reach | left_mask, after_gate | gate,
                                                      merged(ends_i, ends_left)))
                        else:
                            gaps, *others = value
                            step = add((gaps + 1, *others),
                                       sd_cost(reach, rest | whole[j], ends_i))
                            step = add(step, sd_cost(reach | left_mask, after_gate | gate,
                                                     ends_left))
                        step = add(step, (((reach | left_mask | gate) & after_gate).bit_count(), 0))
                        target = (grown, j, oj)
                        if target not in best or step < best[target]:
                            best[target] = step
                            parent[target] = key

    # last pair: its right contact column
    final = None
    for i in range(count):
        for oi, (_, _, _, ends_i) in enumerate(shapes[i]):
            key = (everything, i, oi)
            if key not in best:
                continue
            value = add(best[key], sd_cost(nets_of[everything] | outside_left, outside_right,
                                           ends_i))
            if final is None or value < final[0]:
                final = (value, key)
    chain = []
    key = final[1]
    while key is not None:
        chain.append(shapes[key[1]][key[2]][0])
        key = parent[key]
    return chain[::-1], final[0]


def arrange_blocks(blocks):
    """Order and mirror whole sections for the fewest unshared boundaries between them,
    then the least crossing profile, then the fewest crossings in all.

    The columns of each section are counted as the section alone draws them.
    """
    count = len(blocks)
    bits = Bits()
    nets = [bits.mask({net for column in columns(block) for net in column_nets(column)})
            for block in blocks]
    everything = (1 << count) - 1
    nets_of = [0] * (1 << count)
    for subset in range(1, 1 << count):
        low = subset & -subset
        nets_of[subset] = nets_of[subset ^ low] | nets[low.bit_length() - 1]

    shapes = []
    for block in blocks:
        options = []
        for chain in (block, mirrored(block)):
            placed = [column for column in columns(chain) if column.kind != "gap"]
            masks = [bits.mask(column_nets(column)) for column in placed]
            before, seen = [], 0
            for value in masks:
                seen |= value
                before.append(seen)
            after, seen = [], 0
            for value in reversed(masks):
                seen |= value
                after.append(seen)
            options.append((chain, list(zip(before, after[::-1][1:] + [0]))))
        shapes.append(options)

    best, parent = {(0, None, None): (0, EMPTY, 0)}, {}
    for subset in range(1 << count):
        interrupt.check()
        for last in [None] if subset == 0 else range(count):
            for last_mirror in [None] if subset == 0 else (0, 1):
                key = (subset, last, last_mirror)
                if key not in best:
                    continue
                gaps, profile, total = best[key]
                for index in range(count):
                    if subset >> index & 1:
                        continue
                    grown = subset | 1 << index
                    reach_left, reach_right = nets_of[subset], nets_of[everything & ~grown]
                    for mirror, (chain, ends) in enumerate(shapes[index]):
                        crossings = [((reach_left | inside) & (reach_right | outside)).bit_count()
                                     for inside, outside in ends]
                        grown_profile = profile
                        for crossing in crossings:
                            grown_profile = counted(grown_profile, crossing)
                        joined = last is None or shares(shapes[last][last_mirror][0][-1], chain[0])
                        value = (gaps + (not joined), grown_profile, total + sum(crossings))
                        target = (grown, index, mirror)
                        if target not in best or value < best[target]:
                            best[target] = value
                            parent[target] = key
    final = min((value, key) for key, value in best.items() if key[0] == everything)[1]
    order = []
    while final[1] is not None:
        order.append(final[1:])
        final = parent[final]
    return order[::-1]


def section_nets(chain):
    return {net for column in columns(chain) for net in column_nets(column)}


def place_sections(transistors, template, kept, sections):
    """Sections as blocks, ordered along the row, each arranged for the nets around it."""
    by_name = {device.name: device for device in transistors}
    missing = sorted(set(by_name) - {name for section in sections for name in section})
    if missing:
        raise PlacementError(f"devices {' '.join(missing)} lie in no section")
    groups = []
    for section in sections:
        devices = fold([by_name[name] for name in section], template.max_width, template.grid)
        pairs = [pair for leaf in split_leaves(devices, kept) for pair in leaf]
        if len(pairs) > MAX_PAIRS:
            raise SectionError(section, len(pairs))
        groups.append(pairs)

    # alone first, then again between its neighbours once the order is known
    blocks = [arrange(pairs)[0] for pairs in groups]
    order = arrange_blocks(blocks)
    blocks = [mirrored(blocks[index]) if mirror else blocks[index] for index, mirror in order]
    groups = [groups[index] for index, _ in order]
    chain, results = [], []
    for position, pairs in enumerate(groups):
        left = set().union(*map(section_nets, blocks[:position]))
        right = set().union(*map(section_nets, blocks[position + 1:]))
        arranged, _ = arrange(pairs, left, right)
        blocks[position] = arranged
        chain.extend(arranged)
        results.append(LeafResult(arranged, score(arranged), "OPTIMAL", 0.0, 0, 0))
    return chain, results


def place(transistors, template, limit=DETERMINISTIC_LIMIT, kept=(), sections=None):
    """Columns of a row; kept names nets (ports) that a series chain may not pass through.

    sections lists the device names of each ruled section of the template. With more than
    one, the row is placed by place_sections.
    """
    if sections and len(sections) > 1:
        chain, results = place_sections(transistors, template, kept, sections)
        return columns(chain), results
    devices = fold(transistors, template.max_width, template.grid)
    leaves = split_leaves(devices, kept)
    results = [order_leaf(pairs, limit) for pairs in leaves]
    chain = join_leaves([result.chain for result in results])
    return columns(chain), results

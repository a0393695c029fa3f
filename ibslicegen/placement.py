# ============================================================================
# placement.py    leaf split and CP-SAT transistor ordering
# ============================================================================

import dataclasses
import itertools
import math

from ortools.sat.python import cp_model

from .netlist import SUPPLIES, Transistor

SEED = 1
DETERMINISTIC_LIMIT = 20.0
SHARE_WEIGHT = 4


class PlacementError(Exception):
    pass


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
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = seed
    solver.parameters.max_deterministic_time = limit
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


def place(transistors, template, limit=DETERMINISTIC_LIMIT, kept=()):
    """Columns of a row; kept names nets (ports) that a series chain may not pass through."""
    devices = fold(transistors, template.max_width, template.grid)
    leaves = split_leaves(devices, kept)
    results = [order_leaf(pairs, limit) for pairs in leaves]
    chain = join_leaves([result.chain for result in results])
    return columns(chain), results

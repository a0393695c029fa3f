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
    """One gate column: an NMOS, a PMOS or both, on one gate net."""
    gate: str
    n: Transistor = None
    p: Transistor = None

    def side(self, kind):
        return self.n if kind == "n" else self.p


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


def split_leaves(transistors):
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
    return [pair_up(group) for _, group in sorted(groups.items())]


def pair_up(devices):
    by_gate = {}
    for device in devices:
        by_gate.setdefault(device.gate, {"n": [], "p": []})[device.kind].append(device)
    pairs = []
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
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = seed
    solver.parameters.max_deterministic_time = limit
    status = solver.Solve(model)
    name = solver.StatusName(status)
    if status != cp_model.OPTIMAL:
        raise PlacementError(f"CP-SAT ended {name} on a leaf of {count} pairs "
                             f"(deterministic limit {limit})")

    successor = {i: j for (i, j), literal in arc.items() if solver.Value(literal)}
    chain = []
    node = successor[0]
    while node != 0:
        i = node - 1
        chain.append(Placed(pairs[i], bool(solver.Value(flip[i, "n"])),
                            bool(solver.Value(flip[i, "p"]))))
        node = successor[node]
    objective = int(round(solver.ObjectiveValue()))
    if score(chain) != objective:
        raise PlacementError(f"CP-SAT objective {objective} disagrees with its chain's "
                             f"score {score(chain)}")
    return LeafResult(chain, objective, name, solver.deterministic_time, solver.num_branches,
                      solver.num_conflicts)


# ----------------------------------------------------------------------------
# Leaf order and the column list
# ----------------------------------------------------------------------------

def mirrored(chain):
    return [Placed(p.pair, not p.flip_n if p.pair.n else False,
                   not p.flip_p if p.pair.p else False) for p in reversed(chain)]


def join_leaves(chains):
    """Order and mirror whole leaves for the most shared boundaries."""
    if len(chains) > 6:
        raise PlacementError(f"{len(chains)} leaves exceed the exhaustive join of six")
    best = None
    for order in itertools.permutations(range(len(chains))):
        for mirrors in itertools.product((False, True), repeat=len(chains)):
            joined = []
            for index, mirror in zip(order, mirrors):
                chain = chains[index]
                joined.extend(mirrored(chain) if mirror else chain)
            value = score(joined)
            if best is None or value > best[0]:
                best = (value, joined)
    return best[1]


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


def place(transistors, template, limit=DETERMINISTIC_LIMIT):
    devices = fold(transistors, template.max_width, template.grid)
    leaves = split_leaves(devices)
    results = [order_leaf(pairs, limit) for pairs in leaves]
    chain = join_leaves([result.chain for result in results])
    return columns(chain), results

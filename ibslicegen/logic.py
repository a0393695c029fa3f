# ============================================================================
# logic.py    cell functions, sensitising states and unateness
# ============================================================================

import itertools
import pathlib
import re

from . import netlist

# operators from loosest to tightest binding
BINARY = (("|", "or"), ("^", "xor"), ("&", "and"))
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^()]))")


class LogicError(Exception):
    pass


# ----------------------------------------------------------------------------
# Expressions
# ----------------------------------------------------------------------------

def tokenize(text):
    tokens, position = [], 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LogicError(f"cannot read function {text!r} at {text[position:]!r}")
        tokens.append(match.group(1) or match.group(2))
        position = match.end()
    if not tokens:
        raise LogicError("empty function")
    return tokens


def parse(text):
    tokens = tokenize(text)
    tree, rest = _binary(tokens, 0, text)
    if rest:
        raise LogicError(f"cannot read function {text!r} at {' '.join(rest)!r}")
    return tree


def _binary(tokens, level, text):
    if level == len(BINARY):
        return _unary(tokens, text)
    symbol, name = BINARY[level]
    tree, tokens = _binary(tokens, level + 1, text)
    while tokens and tokens[0] == symbol:
        right, tokens = _binary(tokens[1:], level + 1, text)
        tree = (name, tree, right)
    return tree, tokens


def _unary(tokens, text):
    if not tokens:
        raise LogicError(f"function {text!r} ends early")
    head, rest = tokens[0], tokens[1:]
    if head == "!":
        operand, rest = _unary(rest, text)
        return ("not", operand), rest
    if head == "(":
        inner, rest = _binary(rest, 0, text)
        if not rest or rest[0] != ")":
            raise LogicError(f"function {text!r} has an unclosed parenthesis")
        return inner, rest[1:]
    if head in "&|^)":
        raise LogicError(f"function {text!r} has {head!r} where a pin is expected")
    return ("pin", head), rest


def pins(tree):
    if tree[0] == "pin":
        return [tree[1]]
    found = []
    for child in tree[1:]:
        found += [p for p in pins(child) if p not in found]
    return found


def evaluate(tree, values):
    kind = tree[0]
    if kind == "pin":
        return bool(values[tree[1]])
    if kind == "not":
        return not evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"and": left and right, "or": left or right, "xor": left != right}[kind]


def liberty_text(tree, outer=None):
    kind = tree[0]
    if kind == "pin":
        return tree[1]
    if kind == "not":
        inner = liberty_text(tree[1], "not")
        return f"!{inner}"
    symbol = {name: symbol for symbol, name in BINARY}[kind]
    text = f"{liberty_text(tree[1], kind)}{symbol}{liberty_text(tree[2], kind)}"
    return f"({text})" if outer is not None and outer != kind else text


# ----------------------------------------------------------------------------
# Timing senses
# ----------------------------------------------------------------------------

def side_states(tree, inputs, pin):
    """Values of the other inputs under which a change of pin changes the output."""
    others = [name for name in inputs if name != pin]
    states = []
    for values in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, values))
        low = evaluate(tree, {**side, pin: 0})
        high = evaluate(tree, {**side, pin: 1})
        if low != high:
            states.append((side, "positive" if high else "negative"))
    return states


def unateness(senses):
    kinds = set(senses)
    if not kinds:
        raise LogicError("no sensitising state, so the pin has no arc")
    if kinds == {"positive"}:
        return "positive_unate"
    if kinds == {"negative"}:
        return "negative_unate"
    return "non_unate"


def when_text(values):
    return "&".join(name if value else f"!{name}" for name, value in values.items())


# ----------------------------------------------------------------------------
# Function table
# ----------------------------------------------------------------------------

class Function:
    def __init__(self, cell, inputs, outputs):
        self.cell = cell
        self.inputs = list(inputs)
        self.outputs = dict(outputs)

    def arcs(self):
        """(output, input, unateness, [(side state, sense)]) of every timing arc."""
        found = []
        for output, tree in self.outputs.items():
            for pin in self.inputs:
                if pin not in pins(tree):
                    continue
                states = side_states(tree, self.inputs, pin)
                found.append((output, pin, unateness(sense for _, sense in states), states))
        return found

    def states(self):
        return [dict(zip(self.inputs, values))
                for values in itertools.product((0, 1), repeat=len(self.inputs))]


def load(path, cell, inputs, outputs):
    path = pathlib.Path(path)
    table = netlist.read_toml(path, "function table", LogicError)
    entry = table.get(cell)
    if not isinstance(entry, dict):
        raise LogicError(f"{path} has no functions for {cell}")
    if sorted(entry) != sorted(outputs):
        raise LogicError(f"{path}: {cell} gives functions of {', '.join(sorted(entry)) or 'no pin'}"
                         f" but its outputs are {', '.join(sorted(outputs))}")
    trees = {}
    for output in outputs:
        text = entry[output]
        if not isinstance(text, str):
            raise LogicError(f"{path}: function of {cell} {output} must be a string")
        try:
            tree = parse(text)
        except LogicError as error:
            raise LogicError(f"{path}: {cell} {output}: {error}")
        unknown = [name for name in pins(tree) if name not in inputs]
        if unknown:
            raise LogicError(f"{path}: {cell} {output} reads {', '.join(unknown)}, "
                             f"which are not inputs of the schematic")
        trees[output] = tree
    unused = [name for name in inputs if not any(name in pins(t) for t in trees.values())]
    if unused:
        raise LogicError(f"{path}: no function of {cell} reads input {', '.join(unused)}")
    return Function(cell, inputs, trees)

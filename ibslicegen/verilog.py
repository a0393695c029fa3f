# ============================================================================
# verilog.py    Verilog models with specify delays from Liberty
# ============================================================================

from . import liberty, logic, netlist

PRIMITIVES = {"and": "and", "or": "or", "xor": "xor"}
POLARITY = {"positive_unate": "+", "negative_unate": "-", "non_unate": ""}


class VerilogError(Exception):
    pass


def flatten(tree, kind):
    """Operands of a chain of one operator, so A | B | C becomes one or gate."""
    if tree[0] != kind:
        return [tree]
    return flatten(tree[1], kind) + flatten(tree[2], kind)


def gates(tree, output, wires):
    """Primitive instances that drive output from the expression tree."""
    kind = tree[0]
    if kind == "pin":
        return [f"buf ({output}, {tree[1]});"]
    if kind == "not":
        inner = operand(tree[1], wires)
        return inner[1] + [f"not ({output}, {inner[0]});"]
    names, lines = [], []
    for item in flatten(tree, kind):
        name, made = operand(item, wires)
        names.append(name)
        lines += made
    return lines + [f"{PRIMITIVES[kind]} ({output}, {', '.join(names)});"]


def operand(tree, wires):
    if tree[0] == "pin":
        return tree[1], []
    name = f"net_{len(wires)}"
    wires.append(name)
    return name, gates(tree, name, wires)


def delay(value):
    return f"{value:.3f}"


def module(cell, group, ports, directions):
    """One cell's module from its Liberty group and its schematic ports."""
    signals = [port for port in ports if port not in netlist.SUPPLIES]
    outputs = [port for port in signals if directions.get(port) == "O"]
    inputs = [port for port in signals if directions.get(port) == "I"]
    wires, body, paths = [], [], []
    for output in outputs:
        pin = group.child("pin", output)
        try:
            tree = logic.parse(pin.attributes["function"])
        except KeyError:
            raise VerilogError(f"Liberty pin {cell} {output} has no function")
        body += gates(tree, output, wires)
        for timing in pin.children("timing"):
            related = timing.attributes.get("related_pin")
            sense = timing.attributes.get("timing_sense")
            if related not in inputs or sense not in POLARITY:
                raise VerilogError(f"Liberty arc {related} to {cell} {output} has an unknown "
                                   f"pin or timing sense {sense}")
            delays = []
            for kind in ("cell_rise", "cell_fall"):
                tables = timing.children(kind)
                if not tables:
                    raise VerilogError(f"Liberty arc {related} to {cell} {output} has no {kind}")
                delays.append(liberty.table_value(tables[0]))
            rise, fall = delays
            paths.append(f"    ({related} {POLARITY[sense]}=> {output}) = "
                         f"({delay(rise)}, {delay(fall)});")
    lines = [f"module {cell} ({', '.join(signals)});",
             f"  output {', '.join(outputs)};",
             f"  input  {', '.join(inputs)};"]
    if wires:
        lines.append(f"  wire   {', '.join(wires)};")
    lines += [""] + [f"  {line}" for line in body] + ["", "  specify"] + paths
    lines += ["  endspecify", "endmodule"]
    return lines


def check_against(cell, group, function, library_path):
    """Stop unless the Liberty cell has the function and arcs of the function table."""
    for output, tree in function.outputs.items():
        pin = group.child("pin", output)
        text = pin.attributes.get("function")
        if text is None:
            raise VerilogError(f"{library_path}: {cell} {output} has no function")
        try:
            found = logic.parse(text)
        except logic.LogicError as error:
            raise VerilogError(f"{library_path}: {cell} {output} function: {error}")
        strange = [name for name in logic.pins(found) if name not in function.inputs]
        if strange or any(logic.evaluate(found, state) != logic.evaluate(tree, state)
                          for state in function.states()):
            raise VerilogError(f"{library_path}: {cell} {output} = {text} differs from the "
                               f"function table's {logic.liberty_text(tree)}")
        wanted = sorted((pin_name, unate) for arc_output, pin_name, unate, _ in function.arcs()
                        if arc_output == output)
        arcs = sorted((timing.attributes.get("related_pin"), timing.attributes.get("timing_sense"))
                      for timing in pin.children("timing"))
        if arcs != wanted:
            missing = [f"{name} ({sense})" for name, sense in wanted if (name, sense) not in arcs]
            extra = [f"{name} ({sense})" for name, sense in arcs if (name, sense) not in wanted]
            raise VerilogError(f"{library_path}: arcs to {cell} {output} differ from the "
                               f"function table; missing {', '.join(missing) or 'none'}, "
                               f"extra {', '.join(extra) or 'none'}")


def write(cell, library_path, schematic, function):
    """Text of verilog/CELL.v, with path delays from the typical Liberty."""
    group = liberty.read(library_path).child("cell", cell)
    check_against(cell, group, function, library_path)
    header = [
        "// " + "=" * 76,
        f"// {cell}.v    functional model of {cell}",
        "// " + "=" * 76,
        f"// Generated by ibslicegen from {library_path}; do not edit.",
        f"// Path delays are the Liberty cell_rise and cell_fall at "
        f"{liberty.REFERENCE_SLEW * 1000:g} ps input slew",
        f"// and {liberty.REFERENCE_LOAD * 1000:g} fF load.",
        "",
        "`timescale 1ns/1ps",
        "`celldefine",
    ]
    lines = module(cell, group, schematic.ports, schematic.directions)
    return "\n".join(header + lines + ["`endcelldefine", ""])

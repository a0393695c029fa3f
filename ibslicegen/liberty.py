# ============================================================================
# liberty.py    Liberty reader and writer
# ============================================================================

import dataclasses
import json
import pathlib
import re

from . import characterise, rules

# the kit's index points where figures are quoted and specify delays are read
REFERENCE_SLEW = 0.0186
REFERENCE_LOAD = 0.0234

TOKEN = re.compile(r'\s*(?:("(?:[^"\\]|\\.)*")|([A-Za-z0-9_.+\-!&|^\[\]\']+)|([:;(){},]))')
LEF_SIZE = re.compile(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", re.MULTILINE)


class LibertyError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Group:
    kind: str
    args: list
    attributes: dict = dataclasses.field(default_factory=dict)
    groups: list = dataclasses.field(default_factory=list)

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind, name):
        for group in self.children(kind):
            if group.args and group.args[0] == name:
                return group
        raise LibertyError(f"{self.kind} {self.args[0] if self.args else ''} has no "
                           f"{kind} {name}")

    def number(self, name):
        try:
            return float(self.attributes[name])
        except KeyError:
            raise LibertyError(f"{self.kind} {self.args[0] if self.args else ''} has no {name}")
        except ValueError:
            raise LibertyError(f"{self.kind} {self.args[0]}: {name} is not a number")


def tokens(text, source):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL).replace("\\\n", " ")
    found, position = [], 0
    while True:
        while position < len(text) and text[position].isspace():
            position += 1
        if position == len(text):
            return found
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise LibertyError(f"{source}: cannot read line {line} at {text[position:position + 20]!r}")
        found.append(match.group(1) or match.group(2) or match.group(3))
        position = match.end()


def unquote(word):
    return word[1:-1] if word.startswith('"') else word


def parse(text, source="Liberty"):
    words = tokens(text, source)
    group, position = _statement(words, 0, source)
    if not isinstance(group, Group) or group.kind != "library":
        raise LibertyError(f"{source}: no library group")
    if position != len(words):
        raise LibertyError(f"{source}: text after the library group")
    return group


def _statement(words, position, source):
    def expect(index):
        if index >= len(words):
            raise LibertyError(f"{source}: ends inside a statement")
        return words[index]

    name = expect(position)
    mark = expect(position + 1)
    if mark == ":":
        value = expect(position + 2)
        if expect(position + 3) != ";":
            raise LibertyError(f"{source}: missing ';' after {name} : {value}")
        return (name, unquote(value)), position + 4
    if mark != "(":
        raise LibertyError(f"{source}: unexpected {mark!r} after {name}")
    args, position = [], position + 2
    while expect(position) != ")":
        if words[position] != ",":
            args.append(unquote(words[position]))
        position += 1
    position += 1
    if position < len(words) and words[position] == "{":
        group, position = Group(name, args), position + 1
        while expect(position) != "}":
            item, position = _statement(words, position, source)
            if isinstance(item, Group):
                group.groups.append(item)
            else:
                group.attributes[item[0]] = item[1]
        return group, position + 1
    if position < len(words) and words[position] == ";":
        position += 1
    return (name, args), position


def read(path):
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LibertyError(f"Liberty file {path} is missing")
    return parse(text, str(path))


def numbers(text):
    try:
        return [float(word) for word in re.split(r"[,\s]+", text.strip()) if word]
    except ValueError:
        raise LibertyError(f"cannot read numbers in {text!r}")


def table_value(table, slew=REFERENCE_SLEW, load=REFERENCE_LOAD):
    """Entry of a 2-D table at one of its own index points."""
    def listed(name):
        return [numbers(text) for text in table.attributes.get(name, [])]

    index_1 = [value for row in listed("index_1") for value in row]
    index_2 = [value for row in listed("index_2") for value in row]
    rows = listed("values")
    if slew not in index_1 or load not in index_2:
        raise LibertyError(f"{table.kind} has no index point {slew} ns, {load} pF")
    try:
        return rows[index_1.index(slew)][index_2.index(load)]
    except IndexError:
        raise LibertyError(f"{table.kind} has fewer values than indices")


# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------

def lef_area(path):
    path = pathlib.Path(path)
    try:
        match = LEF_SIZE.search(path.read_text())
    except FileNotFoundError:
        raise LibertyError(f"LEF {path} is missing; the area is read from it")
    if not match:
        raise LibertyError(f"LEF {path} has no SIZE statement")
    return float(match.group(1)) * float(match.group(2))


def figure(value):
    return f"{value:.6g}"


def row_text(values):
    return ", ".join(figure(value) for value in values)


def table_lines(kind, template, rows, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{",
             f'{pad}  index_1 ("{row_text(characterise.SLEWS)}");',
             f'{pad}  index_2 ("{row_text(characterise.LOADS)}");',
             f"{pad}  values ( \\"]
    for number, row in enumerate(rows):
        end = ", \\" if number < len(rows) - 1 else " \\"
        lines.append(f'{pad}    "{row_text(row)}"{end}')
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def template_lines(group, name, variable_1):
    return [f"  {group} ({name}) {{",
            f"    variable_1 : {variable_1};",
            "    variable_2 : total_output_net_capacitance;",
            f'    index_1 ("{row_text(characterise.SLEWS)}");',
            f'    index_2 ("{row_text(characterise.LOADS)}");',
            "  }"]


def cell_lines(record, area):
    leakage = record["leakage"]
    average = sum(value for _, value in leakage) / len(leakage)
    lines = [f"  cell ({record['cell']}) {{",
             f"    area : {area:.4f};",
             f"    cell_leakage_power : {figure(average)};"]
    for when, value in leakage:
        lines += ["    leakage_power () {", f"      value : {figure(value)};",
                  f'      when : "{when}";', "    }"]
    for output, function in record["functions"].items():
        lines += [f"    pin ({output}) {{", '      direction : "output";',
                  f'      function : "{function}";',
                  f"      min_capacitance : {figure(characterise.LOADS[0])};",
                  f"      max_capacitance : {figure(characterise.LOADS[-1])};"]
        arcs = [arc for arc in record["arcs"] if arc["output"] == output]
        for arc in arcs:
            lines += ["      timing () {", f'        related_pin : "{arc["pin"]}";',
                      f"        timing_sense : {arc['unate']};",
                      "        timing_type : combinational;"]
            for kind, key in (("cell_rise", "rise_delay"), ("rise_transition", "rise_slew"),
                              ("cell_fall", "fall_delay"), ("fall_transition", "fall_slew")):
                lines += table_lines(kind, "delay_7x7", arc[key], 8)
            lines.append("      }")
        for arc in arcs:
            lines += ["      internal_power () {", f'        related_pin : "{arc["pin"]}";']
            lines += table_lines("rise_power", "energy_7x7", arc["rise_energy"], 8)
            lines += table_lines("fall_power", "energy_7x7", arc["fall_energy"], 8)
            lines.append("      }")
        lines.append("    }")
    for pin, figures in record["pins"].items():
        rise, fall = figures["rise_capacitance"], figures["fall_capacitance"]
        lines += [f"    pin ({pin}) {{", '      direction : "input";',
                  f"      max_transition : {figure(characterise.SLEWS[-1])};",
                  f"      capacitance : {figure(max(rise, fall))};",
                  f"      rise_capacitance : {figure(rise)};",
                  f"      fall_capacitance : {figure(fall)};"]
        for side in ("rise", "fall"):
            low, high = figures[f"{side}_capacitance_range"]
            lines.append(f"      {side}_capacitance_range ({figure(low)}, {figure(high)});")
        lines.append("    }")
    lines.append("  }")
    return lines


def write(corner, records, areas, models):
    name = corner.library()
    if not models:
        raise LibertyError(f"no digests of the kit's model files for the header of {name}")
    low, high = (round(share * 100) for share in characterise.THRESHOLDS["slew"])
    middle = round(characterise.THRESHOLDS["delay"] * 100)
    width = max(len(path) for path in models)
    lines = [
        "/*",
        f" * {name}.lib    TED row cells at {corner.name}, {corner.vdd:g} V, {corner.temp:g} C",
        " * Generated by ibslicegen characterise from ngspice runs on the netlists",
        " * of signoff extract; do not edit.",
        " * Kit model and OSDI files read by ngspice:",
        *(f" *   {path:<{width}}  {digest}" for path, digest in sorted(models.items())),
        " */",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        f"  default_max_transition : {figure(characterise.SLEWS[-1])};",
        f"  default_max_capacitance : {figure(characterise.LOADS[-1])};",
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        "  default_leakage_power_density : 0;",
    ]
    for edge in ("rise", "fall"):
        lines += [f"  input_threshold_pct_{edge} : {middle};",
                  f"  output_threshold_pct_{edge} : {middle};",
                  f"  slew_lower_threshold_pct_{edge} : {low};",
                  f"  slew_upper_threshold_pct_{edge} : {high};"]
    lines += [
        "  slew_derate_from_library : 1;",
        "  nom_process : 1;",
        f"  nom_temperature : {corner.temp:g};",
        f"  nom_voltage : {corner.vdd:g};",
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    temperature : {corner.temp:g};",
        f"    voltage : {corner.vdd:g};",
        "  }",
        f"  default_operating_conditions : {name};",
    ]
    lines += template_lines("lu_table_template", "delay_7x7", "input_net_transition")
    lines += template_lines("power_lut_template", "energy_7x7", "input_transition_time")
    for record in sorted(records, key=lambda r: r["cell"]):
        lines += cell_lines(record, areas[record["cell"]])
    lines.append("}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Records of written Liberty
# ----------------------------------------------------------------------------

def library_path(build, corner):
    return pathlib.Path(build) / "lib" / f"{corner.library()}.lib"


def record_path(build, corner):
    return pathlib.Path(build) / "steps" / f"{corner.library()}.lib.json"


def cell_sources(build, corner, name):
    """Files that one cell's part of a Liberty is made from."""
    build = pathlib.Path(build)
    return {"record": characterise.record_path(build, corner, name),
            "netlist": build / "extracted" / f"{name}.spice",
            "lef": build / "lef" / f"{name}.lef"}


def record_text(build, corner, names, text):
    """Record of the Liberty text of corner, made from the cells names."""
    cells = {name: {label: rules.file_digest(path)
                    for label, path in cell_sources(build, corner, name).items()}
             for name in sorted(names)}
    output = rules.text_digest(text)
    record = {"library": corner.library(), "corner": dataclasses.asdict(corner),
              "output": output, "cells": cells}
    return json.dumps(record, indent=1, sort_keys=True) + "\n"


def check_library(build, corner):
    """The Liberty of corner, if it is what characterise wrote from the files of today."""
    path = library_path(build, corner)
    source = record_path(build, corner)
    hint = f"run characterise --corners {corner.name}"
    if not path.is_file():
        raise LibertyError(f"Liberty file {path} is missing; {hint}")
    try:
        record = json.loads(source.read_text())
        written = record["output"]
        cells = {name: dict(inputs) for name, inputs in record["cells"].items()}
        made_at = record["corner"]
    except (OSError, ValueError, KeyError, TypeError, AttributeError):
        raise LibertyError(f"{path} has no readable record in {source}; {hint}") from None
    if rules.file_digest(path) != written:
        raise LibertyError(f"{path} differs from what characterise wrote; {hint}")
    if made_at != dataclasses.asdict(corner):
        raise LibertyError(f"{path} was made at another {corner.name} corner; {hint}")
    for name, inputs in sorted(cells.items()):
        sources = cell_sources(build, corner, name)
        if sorted(inputs) != sorted(sources):
            raise LibertyError(f"{source} records other inputs of {name} than characterise "
                               f"reads; {hint}")
        for label, file in sources.items():
            try:
                found = rules.file_digest(file)
            except OSError as error:
                raise LibertyError(f"{path} was made from {file}, which cannot be read now "
                                   f"({error.strerror}); {hint}") from None
            if found != inputs[label]:
                raise LibertyError(f"{path} was made from another {file}; {hint}")
        characterise.check_extracted(build, name)
    return path

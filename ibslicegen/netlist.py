# ============================================================================
# netlist.py    CDL templates, subcircuits and transistors
# ============================================================================

import dataclasses
import pathlib
import re
import string
import tomllib

SUPPLIES = ("VDD", "VSS")
DEVICE_KINDS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}


class NetlistError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Transistor:
    name: str
    kind: str          # "n" or "p"
    drain: str
    gate: str
    source: str
    bulk: str
    width: float       # um
    length: float      # um

    def diffusion_nets(self):
        return (self.drain, self.source)


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    directions: dict
    transistors: list

    def inputs(self):
        return [p for p in self.ports if self.directions.get(p) == "I"]

    def outputs(self):
        return [p for p in self.ports if self.directions.get(p) == "O"]

    def signal_ports(self):
        return [p for p in self.ports if p not in SUPPLIES]

    def nets(self):
        found = []
        for device in self.transistors:
            for net in (device.drain, device.gate, device.source):
                if net not in found:
                    found.append(net)
        return found


# ----------------------------------------------------------------------------
# Templates
# ----------------------------------------------------------------------------

def read_toml(path, what, error):
    """One of the project's TOML tables, or error naming what it is and why it failed."""
    path = pathlib.Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise error(f"{what} {path} is missing")
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{what} {path} is not valid TOML: {problem}")


def load_sizes(path, cell, drive, grid=None):
    """Sizes of one cell and drive, each a positive number and, given a grid, on it."""
    path = pathlib.Path(path)
    table = read_toml(path, "size table", NetlistError)
    entry = table.get(cell)
    sizes = entry.get(str(drive)) if isinstance(entry, dict) else None
    if not isinstance(sizes, dict):
        raise NetlistError(f"size table {path} has no drive {drive} of {cell}")
    for key, value in sizes.items():
        where = f"{path}: {cell} drive {drive} {key}"
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise NetlistError(f"{where} = {value!r} is not a positive number of um")
        if grid is not None:
            steps = value / grid
            if abs(steps - round(steps)) > 1e-6:
                raise NetlistError(f"{where} = {value!r} um is off the {grid:g} um "
                                   f"manufacturing grid")
    return sizes


def read_text(path, what):
    try:
        return path.read_text()
    except FileNotFoundError:
        raise NetlistError(f"{what} {path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{what} {path} cannot be read: {error}") from None


def fill_template(template_path, sizes):
    template_path = pathlib.Path(template_path)
    text = read_text(template_path, "schematic template")
    try:
        fields = [field for _, field, _, _ in string.Formatter().parse(text)]
    except ValueError as error:
        raise NetlistError(f"{template_path}: {error}") from None
    if "" in fields:
        raise NetlistError(f"{template_path}: empty placeholder {{}}; every placeholder "
                           f"names a size")
    wanted = {field for field in fields if field}
    odd = sorted(field for field in wanted if not field.isidentifier())
    if odd:
        raise NetlistError(f"{template_path}: placeholder {{{odd[0]}}} is not a size name")
    missing = sorted(wanted - set(sizes))
    if missing:
        raise NetlistError(f"{template_path} needs sizes {', '.join(missing)}")
    unused = sorted(set(sizes) - wanted)
    if unused:
        raise NetlistError(f"{template_path} does not use sizes {', '.join(unused)}")
    values = {key: format_um(value) for key, value in sizes.items()}
    return text.format(**values)


def format_um(value):
    if not isinstance(value, (int, float)) or value <= 0:
        raise NetlistError(f"size {value!r} is not a positive number")
    return f"{value:.3f}".rstrip("0").rstrip(".")


# ----------------------------------------------------------------------------
# CDL reader
# ----------------------------------------------------------------------------

SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}


def parse_length(text, line):
    match = re.fullmatch(r"([0-9.eE+-]+)(u|n|p|m)?", text.strip().lower())
    if not match:
        raise NetlistError(f"cannot read length {text!r} in: {line}")
    value = float(match.group(1))
    unit = match.group(2) or ""
    if unit == "" and value < 1e-3:
        return value * 1e6
    return value * SCALE[unit]


def joined_lines(text):
    """Lines of a SPICE or CDL text with '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def parse_cdl(text, source="CDL"):
    lines = joined_lines(text)
    cells = {}
    current = None
    for line in lines:
        stripped = line.strip()
        upper = stripped.upper()
        if not stripped:
            continue
        if upper.startswith("*.PININFO") and current is not None:
            for item in stripped.split()[1:]:
                pin, _, direction = item.partition(":")
                current.directions[pin] = direction.upper()
            continue
        if stripped.startswith("*"):
            continue
        if upper.startswith(".SUBCKT"):
            words = stripped.split()
            if len(words) < 2:
                raise NetlistError(f"{source}: .SUBCKT without a name")
            if repeated(cells, words[1]):
                raise NetlistError(f"{source}: subcircuit {words[1]} is defined twice")
            for index, port in enumerate(words[2:]):
                if repeated(words[2:index + 2], port):
                    raise NetlistError(f"{source}: port {port} is named twice on .SUBCKT "
                                       f"{words[1]}")
            current = Subcircuit(words[1], words[2:], {}, [])
            continue
        if upper.startswith(".ENDS"):
            if current is None:
                raise NetlistError(f"{source}: .ENDS without .SUBCKT")
            cells[current.name] = current
            current = None
            continue
        if current is None:
            raise NetlistError(f"{source}: line outside a subcircuit: {stripped}")
        if upper[0] != "M":
            raise NetlistError(f"{source}: only MOS devices are read: {stripped}")
        device = parse_mos(stripped, source)
        if repeated([other.name for other in current.transistors], device.name):
            raise NetlistError(f"{source}: device name {device.name} is used twice in "
                               f"{current.name}")
        current.transistors.append(device)
    if current is not None:
        raise NetlistError(f"{source}: {current.name} has no .ENDS")
    if not cells:
        raise NetlistError(f"{source}: no subcircuit found")
    return cells


def repeated(names, name):
    """Whether name is among names. SPICE and CDL names ignore case, so the extractor
    and the simulator take Q and q for one name."""
    return name.casefold() in {other.casefold() for other in names}


def parse_mos(line, source):
    words = line.split()
    if len(words) < 6:
        raise NetlistError(f"{source}: short device line: {line}")
    name, drain, gate, source_net, bulk, model = words[:6]
    if model not in DEVICE_KINDS:
        raise NetlistError(f"{source}: unknown device model {model}: {line}")
    params = {}
    for item in words[6:]:
        key, sep, value = item.partition("=")
        if not sep:
            raise NetlistError(f"{source}: cannot read parameter {item!r}: {line}")
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{source}: device {name} has no {key}")
    for key in ("m", "ng"):
        if params.get(key, "1") != "1":
            raise NetlistError(f"{source}: device {name} must have {key}=1")
    return Transistor(name, DEVICE_KINDS[model], drain, gate, source_net, bulk,
                      parse_length(params["w"], line), parse_length(params["l"], line))


RULE_LINE = re.compile(r"^\*\s*-{20,}\s*$")
DEVICE_LINE = re.compile(r"^(M\S+)\s", re.IGNORECASE)


def sections(text):
    """Device names under each ruled section title of a netlist, in their order.

    A title is a comment line between two ruled comment lines. Devices ahead of the first
    title form a section of their own.
    """
    lines = text.splitlines()
    found = [[]]
    for index, line in enumerate(lines):
        if (RULE_LINE.match(line) and index + 2 < len(lines)
                and lines[index + 1].startswith("*") and RULE_LINE.match(lines[index + 2])):
            found.append([])
        match = DEVICE_LINE.match(line)
        if match:
            found[-1].append(match.group(1))
    return [section for section in found if section]


def template_cell(text, path, cell):
    """The subcircuit of a filled template, which holds exactly the template's own cell."""
    cells = parse_cdl(text, str(path))
    others = sorted(name for name in cells if name != cell)
    if others:
        raise NetlistError(f"{path}: .SUBCKT {others[0]} is not the template's cell {cell}")
    return check_cell(cells[cell], str(path))


def read_cell(path, cell):
    path = pathlib.Path(path)
    cells = parse_cdl(read_text(path, "schematic"), str(path))
    if cell not in cells:
        raise NetlistError(f"{path} has no subcircuit {cell}")
    return check_cell(cells[cell], str(path))


def subckt_ports(path, cell):
    """Ports of the .subckt line of one cell in a SPICE netlist."""
    path = pathlib.Path(path)
    text = read_text(path, "netlist")
    found = []
    for line in joined_lines(text):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            found.append(words[2:])
    if len(found) != 1:
        raise NetlistError(f"{path} holds {len(found)} .subckt lines of {cell}, not one")
    return found[0]


def check_cell(cell, source):
    for supply in SUPPLIES:
        if supply not in cell.ports:
            raise NetlistError(f"{source}: {cell.name} lacks port {supply}")
    for device in cell.transistors:
        expected = "VSS" if device.kind == "n" else "VDD"
        if device.bulk != expected:
            raise NetlistError(f"{source}: bulk of {device.name} must be {expected}")
    used = set(cell.nets())
    for port in cell.signal_ports():
        if port not in used:
            raise NetlistError(f"{source}: port {port} of {cell.name} connects to nothing")
        if cell.directions.get(port) not in ("I", "O", "B"):
            raise NetlistError(f"{source}: port {port} has no direction in *.PININFO")
    check_nets(cell, source)
    return cell


def check_nets(cell, source):
    """No internal net with one terminal, and every gate net driven."""
    terminals = {}
    driven = set(SUPPLIES) | set(cell.inputs())
    for device in cell.transistors:
        for net in (device.drain, device.gate, device.source):
            terminals.setdefault(net, []).append(device.name)
        driven.update(device.diffusion_nets())
    for net, devices in terminals.items():
        if net not in cell.ports and len(devices) == 1:
            raise NetlistError(f"{source}: net {net} of {cell.name} has a single terminal "
                               f"({devices[0]})")
    for device in cell.transistors:
        if device.gate not in driven:
            raise NetlistError(f"{source}: gate net {device.gate} of {device.name} in "
                               f"{cell.name} is driven by nothing")


def check_lengths(cell, shortest, longest, source):
    for device in cell.transistors:
        if not shortest - 1e-9 <= device.length <= longest + 1e-9:
            raise NetlistError(f"{source}: {device.name} has L {device.length:g} um; the row "
                               f"takes {shortest:g} to {longest:g} um")

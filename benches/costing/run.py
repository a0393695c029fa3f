# ============================================================================
# run.py    costing draft of ted_dfrbp_1: limits, pairs and function
# ============================================================================

import argparse
import dataclasses
import importlib.util
import math
import pathlib
import re
import shutil
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from ibslicegen import measure, netlist, rules, spice, template  # noqa: E402

BENCH = pathlib.Path(__file__).resolve().parent
TEMPLATES = ROOT / "cells" / "costing"
SIZES = ROOT / "cells" / "sizes.toml"
BUILD = ROOT / "build" / "costing"
DECK = BENCH / "ted_dfrbp_1_draft.sp"
DETECTOR_DECK = BENCH / "ted_dfrbp_1_draft_detector.sp"
ENERGY_DECK = BENCH / "ted_dfrbp_1_draft_energy.sp"
KIT_DECK = BENCH / "sg13g2_dfrbp_1_energy.sp"
CELL = "ted_dfrbp_1_draft"
KIT_CELL = "sg13g2_dfrbp_1"
KIT_SCHEMATIC = "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
VARIANTS = ("ted_dfrbp_1_draft", "ted_dfrbp_1_nodetector")
DECKS = {"ted_dfrbp_1_draft": (DECK, DETECTOR_DECK, ENERGY_DECK),
         "ted_dfrbp_1_nodetector": (DECK, ENERGY_DECK)}
SUFFIXES = ("_low", "_high", "_delay", "_energy")
VDD = 1.2

DECLARED = re.compile(r"^\s*meas\s+tran\s+(\S+)", re.IGNORECASE | re.MULTILINE)
PRINTED = re.compile(r"^(\w+)\s*=\s*(\S+)", re.MULTILINE)
RULED = re.compile(r"^\*\s*-{20,}\s*$")
INDEX = re.compile(r"^M([NP])(\d+)$", re.IGNORECASE)


class CostingError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Limits:
    grid: float
    width_min: float
    n_max: float
    p_max: float
    n_clocked_max: float
    p_clocked_max: float
    length_min: float
    length_max: float


def row_limits():
    """Limits of the row template, and the draft's own bounds on clocked devices."""
    row = template.build(rules.load())
    return Limits(grid=row.grid / 1000, width_min=0.15,
                  n_max=row.max_width("n") / 1000, p_max=row.max_width("p") / 1000,
                  n_clocked_max=0.56, p_clocked_max=0.98,
                  length_min=row.rule["Gat.a"] / 1000, length_max=row.max_length / 1000)


LIMITS = row_limits()


def load_sizing_runner():
    spec = importlib.util.spec_from_file_location("sizing_run", ROOT / "benches" / "sizing" /
                                                  "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ----------------------------------------------------------------------------
# Schematics
# ----------------------------------------------------------------------------

def filled(cell, templates=TEMPLATES, sizes=SIZES, grid=LIMITS.grid):
    """Template text of one variant with its sizes, and the checked subcircuit."""
    try:
        values = netlist.load_sizes(sizes, cell, 1, grid)
        text = netlist.fill_template(pathlib.Path(templates) / f"{cell}.cdl.tmpl", values)
        cells = netlist.parse_cdl(text, cell)
        if cell not in cells:
            raise CostingError(f"template of {cell} holds no subcircuit {cell}")
        return text, netlist.check_cell(cells[cell], cell)
    except netlist.NetlistError as error:
        raise CostingError(str(error))


def kit_schematic(build, source=None):
    """The kit flop's own schematic as build/spice/sg13g2_dfrbp_1.spice."""
    source = pathlib.Path(source) if source else rules.kit_root() / KIT_SCHEMATIC
    try:
        text = source.read_text()
    except FileNotFoundError:
        raise CostingError(f"kit schematic {source} is missing")
    found = re.findall(rf"^\.SUBCKT {KIT_CELL} .*?^\.ENDS\s*$", text,
                       re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if len(found) != 1:
        raise CostingError(f"{source} holds {len(found)} subcircuits {KIT_CELL}, not one")
    try:
        netlist.parse_cdl(found[0], str(source))
    except netlist.NetlistError as error:
        raise CostingError(str(error))
    return write_schematic(KIT_CELL, found[0] + "\n", build)


def write_schematic(cell, text, build):
    """build/cdl/CELL.cdl and its ngspice copy build/spice/CELL.spice."""
    build = pathlib.Path(build)
    target = build / "cdl" / f"{cell}.cdl"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {cell}.cdl    schematic of {cell} for the costing decks\n" + text)
    sizing = load_sizing_runner()
    try:
        return sizing.prelayout(cell, build)
    except sizing.SizingError as error:
        raise CostingError(str(error))


# ----------------------------------------------------------------------------
# Layout limits
# ----------------------------------------------------------------------------

def columns(cell):
    """Devices by column number, MNk and MPk sharing column k."""
    found = {}
    for device in cell.transistors:
        match = INDEX.match(device.name)
        if not match:
            raise CostingError(f"{cell.name}: device {device.name} is not MNk or MPk")
        side = match.group(1).lower()
        if side != device.kind:
            raise CostingError(f"{cell.name}: {device.name} is not an {side.upper()}MOS")
        column = found.setdefault(int(match.group(2)), {})
        if side in column:
            raise CostingError(f"{cell.name}: column {match.group(2)} holds two "
                               f"{side.upper()}MOS")
        column[side] = device
    return found


def clocked(cell):
    """Names of the devices of transmission gates and clocked inverters.

    A split column (its NMOS and PMOS on different gates) is one of these, and
    so is the device in series with either of its two, through an internal
    net that only the two share.
    """
    diffusion = {}
    for device in cell.transistors:
        for net in device.diffusion_nets():
            diffusion.setdefault(net, []).append(device)
    gates = {device.gate for device in cell.transistors}
    names = set()
    for column in columns(cell).values():
        if len(column) < 2 or column["n"].gate == column["p"].gate:
            continue
        for device in column.values():
            names.add(device.name)
            for net in device.diffusion_nets():
                sharing = diffusion[net]
                if net in cell.ports or net in gates or len(sharing) != 2:
                    continue
                names.update(other.name for other in sharing)
    return names


def limit_problems(cell, limits=LIMITS):
    """One line per device size outside the layout limits of the draft."""
    problems = []
    tight = clocked(cell)
    for device in cell.transistors:
        width, length = device.width, device.length
        if device.name in tight:
            most = limits.n_clocked_max if device.kind == "n" else limits.p_clocked_max
            what = "clocked"
        else:
            most = limits.n_max if device.kind == "n" else limits.p_max
            what = "widest"
        if width > most + 1e-9:
            problems.append(f"{device.name} W {width:g} um is over the {what} "
                            f"{device.kind.upper()}MOS limit of {most:g} um")
        if width < limits.width_min - 1e-9:
            problems.append(f"{device.name} W {width:g} um is under {limits.width_min:g} um")
        if not limits.length_min - 1e-9 <= length <= limits.length_max + 1e-9:
            problems.append(f"{device.name} L {length:g} um is outside "
                            f"{limits.length_min:g} to {limits.length_max:g} um")
        for name, value in (("W", width), ("L", length)):
            steps = value / limits.grid
            if abs(steps - round(steps)) > 1e-6:
                problems.append(f"{device.name} {name} {value:g} um is off the "
                                f"{limits.grid * 1000:g} nm grid")
    return problems


# ----------------------------------------------------------------------------
# Pairs and nets per section
# ----------------------------------------------------------------------------

def sections(text, source):
    """Device names of each ruled section of a template, in order."""
    found = []
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        if RULED.match(lines[index]):
            if index + 2 >= len(lines) or not RULED.match(lines[index + 2]):
                raise CostingError(f"{source}: ruled title at line {index + 1} is not closed")
            title = lines[index + 1].lstrip("*").strip()
            if not title:
                raise CostingError(f"{source}: empty section title at line {index + 2}")
            found.append((title, []))
            index += 3
            continue
        words = lines[index].split()
        if words and words[0][0] in "Mm":
            if not found:
                raise CostingError(f"{source}: device {words[0]} comes before any section")
            found[-1][1].append(words[0])
        index += 1
    if not found:
        raise CostingError(f"{source} has no ruled section")
    return found


@dataclasses.dataclass
class Section:
    title: str
    pairs: int
    nmos: int
    pmos: int
    nets: list


def costing(cell, text, source):
    """Pairs, devices and nets of every section and of the whole cell."""
    devices = {device.name: device for device in cell.transistors}
    columns(cell)
    column_of = {name: int(INDEX.match(name).group(2)) for name in devices}
    rows = []
    section_of = {}
    placed = set()
    for title, names in sections(text, source):
        unknown = [name for name in names if name not in devices]
        if unknown:
            raise CostingError(f"{source}: {unknown[0]} is not a device of {cell.name}")
        nets = []
        for name in names:
            device = devices[name]
            for net in (device.drain, device.gate, device.source):
                if net not in nets and net not in netlist.SUPPLIES:
                    nets.append(net)
            if section_of.setdefault(column_of[name], title) != title:
                raise CostingError(f"{source}: column {column_of[name]} lies in two sections")
        rows.append(Section(title, len({column_of[name] for name in names}),
                            sum(devices[name].kind == "n" for name in names),
                            sum(devices[name].kind == "p" for name in names), nets))
        placed.update(names)
    missing = sorted(set(devices) - placed)
    if missing:
        raise CostingError(f"{source}: {missing[0]} lies in no section")
    return rows


def costing_table(name, rows, cell):
    lines = [f"{name}", f"  {'section':<40}{'pairs':>6}{'NMOS':>6}{'PMOS':>6}"]
    for row in rows:
        lines.append(f"  {row.title:<40}{row.pairs:>6}{row.nmos:>6}{row.pmos:>6}")
    nmos = sum(device.kind == "n" for device in cell.transistors)
    pmos = len(cell.transistors) - nmos
    lines.append(f"  {'total':<40}{sum(row.pairs for row in rows):>6}{nmos:>6}{pmos:>6}")
    lines.append(f"  least columns, any NMOS beside any PMOS: {max(nmos, pmos)}")
    for row in rows:
        lines.append(f"  nets of {row.title}: {' '.join(row.nets)}")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Deck and measures
# ----------------------------------------------------------------------------

def deck_for(text, cell, source):
    """The deck with CELL in place of ted_dfrbp_1_draft in its include and instance lines."""
    include = re.compile(rf"^\.include\s+\.\./spice/{CELL}\.spice\s*$", re.MULTILINE)
    instance = re.compile(rf"^(xdut\s.*\s){CELL}\s*$", re.MULTILINE | re.IGNORECASE)
    for pattern, what in ((include, "include"), (instance, "xdut")):
        if len(pattern.findall(text)) != 1:
            raise CostingError(f"{source} needs exactly one {what} line of {CELL}")
    text = include.sub(f".include ../spice/{cell}.spice", text)
    return instance.sub(rf"\g<1>{cell}", text)


def declared(text, source):
    names = [name.lower() for name in DECLARED.findall(text)]
    if not names:
        raise CostingError(f"{source} measures nothing")
    for name in names:
        if not name.endswith(SUFFIXES):
            raise CostingError(f"{source}: measure {name} ends in none of "
                               f"{', '.join(SUFFIXES)}")
    if len(set(names)) != len(names):
        raise CostingError(f"{source} declares a measure twice")
    return names


def measures(log, names, source):
    """Value of every declared measure, in volts or for delays in ps."""
    try:
        values = measure.printed(log, names, source, PRINTED)
    except measure.MeasureError as error:
        raise CostingError(str(error)) from None
    found = {}
    for name, number in values.items():
        if not math.isfinite(number):
            raise CostingError(f"{source}: measure {name} is {number:g}")
        scale = {"_delay": 1e12, "_energy": 1e15}.get(name[name.rindex("_"):], 1.0)
        found[name] = number * scale
    return found


def judge(values, vdd=VDD):
    """Measures that break their rule, as lines."""
    failed = []
    for name, value in values.items():
        if name.endswith("_low") and not value < 0.1 * vdd:
            failed.append(f"{name} = {value:.3f} V, not below {0.1 * vdd:.2f} V")
        elif name.endswith("_high") and not value > 0.9 * vdd:
            failed.append(f"{name} = {value:.3f} V, not above {0.9 * vdd:.2f} V")
        elif name.endswith("_delay") and not value > 0:
            failed.append(f"{name} = {value:.1f} ps is not a delay")
        elif name.endswith("_energy") and not value > 0:
            failed.append(f"{name} = {value:.2f} fJ is not an energy drawn")
    return failed


def run_variant(cell, build, deck=DECK):
    deck = pathlib.Path(deck)
    try:
        text = deck.read_text()
    except FileNotFoundError:
        raise CostingError(f"deck {deck} is missing")
    if cell != KIT_CELL:
        text = deck_for(text, cell, deck)
    names = declared(text, deck)
    folder = pathlib.Path(build) / f"{cell}.{deck.stem}"
    shutil.rmtree(folder, ignore_errors=True)
    try:
        log = spice.run(text, folder)
    except spice.SpiceError as error:
        raise CostingError(f"{deck.name} on {cell}: {error}")
    return measures(log, names, folder / "ngspice.log")


def measure_table(cell, deck, values):
    lines = [f"{cell}, {pathlib.Path(deck).name}"]
    for name, value in values.items():
        if name.endswith("_delay"):
            lines.append(f"  {name:<34}{value:>9.1f} ps")
        elif name.endswith("_energy"):
            lines.append(f"  {name:<34}{value:>9.2f} fJ")
        else:
            lines.append(f"  {name:<34}{value:>9.3f} V")
    return "\n".join(lines)


def energy_ratios(energies, kit):
    """Idle clock energy of each variant over that of the kit flop, per data state."""
    lines = [f"  {'variant':<26}{'state':<7}{'energy/fJ':>10}{'kit/fJ':>9}{'ratio':>7}"]
    for cell, values in energies.items():
        for name in sorted(kit):
            if not name.endswith("_energy"):
                continue
            if name not in values:
                raise CostingError(f"{cell} has no figure {name} to set beside the kit's")
            if not kit[name] > 0:
                raise CostingError(f"kit figure {name} = {kit[name]} is not an energy drawn")
            state = name.split("_")[1]
            lines.append(f"  {cell:<26}{state:<7}{values[name]:>10.2f}{kit[name]:>9.2f}"
                         f"{values[name] / kit[name]:>7.2f}")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Limits, pairs and pre-layout function of "
                                                 "the ted_dfrbp_1 costing draft.")
    parser.add_argument("variants", nargs="*", default=list(VARIANTS),
                        help=f"templates of cells/costing (default: {' '.join(VARIANTS)})")
    parser.add_argument("--build", type=pathlib.Path, default=BUILD)
    parser.add_argument("--no-simulation", action="store_true",
                        help="check limits and count pairs only")
    args = parser.parse_args(argv)
    failures = []
    energies = {}
    try:
        load_sizing_runner().folder_path(args.build, "--build", CostingError)
        if not args.no_simulation:
            rules.check_models(rules.load(), rules.kit_root())
        for cell in args.variants:
            source = TEMPLATES / f"{cell}.cdl.tmpl"
            text, subcircuit = filled(cell)
            print(costing_table(cell, costing(subcircuit, text, source), subcircuit))
            failures += [f"{cell}: {line}" for line in limit_problems(subcircuit)]
            if args.no_simulation:
                continue
            write_schematic(cell, text, args.build)
            for deck in DECKS[cell]:
                values = run_variant(cell, args.build, deck)
                print(measure_table(cell, deck, values))
                failures += [f"{cell}, {deck.name}: {line}" for line in judge(values)]
                if deck == ENERGY_DECK:
                    energies[cell] = values
        if energies:
            kit_schematic(args.build)
            kit = run_variant(KIT_CELL, args.build, KIT_DECK)
            print(measure_table(KIT_CELL, KIT_DECK, kit))
            failures += [f"{KIT_CELL}: {line}" for line in judge(kit)]
            print("idle clock energy per cycle beside the kit flop")
            print(energy_ratios(energies, kit))
    except (CostingError, rules.KitError, rules.RuleError, OSError) as error:
        print(f"costing: {error}", file=sys.stderr)
        return 1
    for line in failures:
        print(f"costing: {line}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

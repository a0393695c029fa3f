# ============================================================================
# run.py    pre-layout sizing decks through ngspice
# ============================================================================

import argparse
import math
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from ibslicegen import measure, rules, spice  # noqa: E402

DECKS = pathlib.Path(__file__).resolve().parent
BUILD = ROOT / "build" / "sizing"
EDGES = ("rise", "fall")
LEVELS = ("low", "high")
VDD = 1.2

# measure names are pin_output_edge_variant or pin_output_level_variant, and
# ngspice prints them lower-case
DECLARED = re.compile(r"^\s*meas\s+tran\s+(\S+)", re.IGNORECASE | re.MULTILINE)
PRINTED = re.compile(r"^(\w+)\s*=\s*(\S+)\s+targ=", re.MULTILINE)
LEVEL_PRINTED = re.compile(r"^(\w+)\s*=\s*(\S+)(?:\s+at=\s*\S+)?[ \t]*$", re.MULTILINE)


class SizingError(Exception):
    pass


# ----------------------------------------------------------------------------
# Schematics
# ----------------------------------------------------------------------------

def make_schematics(cells, build):
    """The generator's CDL of every cell, and a copy that ngspice can read."""
    command = [sys.executable, "-m", "ibslicegen", "build", *cells, "--steps", "schematic",
               "--build", str(build)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        lines = (result.stderr or result.stdout).strip().splitlines() or ["no message"]
        raise SizingError(f"schematic of {' '.join(cells)} failed: {lines[-1]}")
    for cell in cells:
        prelayout(cell, build)


def prelayout(cell, build):
    # The kit's transistors are subcircuits, and ngspice reads an M line as a
    # built-in MOSFET, so every device is called with X in front of its name.
    build = pathlib.Path(build)
    source = build / "cdl" / f"{cell}.cdl"
    try:
        text = source.read_text()
    except FileNotFoundError:
        raise SizingError(f"schematic {source} is missing")
    text, devices = re.subn(r"^(M)", r"X\1", text, flags=re.IGNORECASE | re.MULTILINE)
    if devices == 0:
        raise SizingError(f"schematic {source} holds no transistor")
    target = build / "spice" / f"{cell}.spice"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {cell}.spice    {cell} from cdl/{cell}.cdl, devices as X calls\n"
                      + text)
    return target


# ----------------------------------------------------------------------------
# Decks and measures
# ----------------------------------------------------------------------------

def declared(text, source):
    names = [name.lower() for name in DECLARED.findall(text)]
    if not names:
        raise SizingError(f"{source} measures nothing")
    for name in names:
        fields = name.split("_")
        if len(fields) != 4 or fields[2] not in EDGES + LEVELS:
            raise SizingError(f"{source}: measure {name} is not pin_output_edge_variant "
                              f"or pin_output_level_variant")
    if len(set(names)) != len(names):
        raise SizingError(f"{source} declares a measure twice")
    return names


def is_level(name):
    return name.split("_")[2] in LEVELS


def measures(log, names, source):
    """Delay in ps or level in V of every declared measure, from the ngspice log."""
    delays = [name for name in names if not is_level(name)]
    levels = [name for name in names if is_level(name)]
    try:
        values = measure.printed(log, delays, source, PRINTED) if delays else {}
        voltages = measure.printed(log, levels, source, LEVEL_PRINTED) if levels else {}
    except measure.MeasureError as error:
        raise SizingError(str(error)) from None
    found = {}
    for name, seconds in values.items():
        if not math.isfinite(seconds) or seconds <= 0:
            raise SizingError(f"{source}: measure {name} is {seconds:g}, not a delay")
        found[name] = seconds * 1e12
    for name, volts in voltages.items():
        if not math.isfinite(volts):
            raise SizingError(f"{source}: measure {name} is {volts:g}, not a level")
        found[name] = volts
    return {name: found[name] for name in names}


def judge(values, vdd=VDD):
    """Level measures outside their band, as lines; a low is under 10 % of VDD."""
    failed = []
    for name, value in values.items():
        level = name.split("_")[2]
        if level == "low" and not value < 0.1 * vdd:
            failed.append(f"{name} = {value:.3f} V, not below {0.1 * vdd:.2f} V")
        elif level == "high" and not value > 0.9 * vdd:
            failed.append(f"{name} = {value:.3f} V, not above {0.9 * vdd:.2f} V")
    return failed


def check_models():
    """Stop unless the kit's model and OSDI files are the ones the rule table records."""
    try:
        rules.check_models(rules.load(), rules.kit_root())
    except (rules.KitError, rules.RuleError) as error:
        raise SizingError(str(error))


def run_deck(deck, build):
    """Rows of cell, arc, edge, variant and delay (ps) of one deck."""
    deck, build = pathlib.Path(deck), pathlib.Path(build)
    try:
        text = deck.read_text()
    except FileNotFoundError:
        raise SizingError(f"deck {deck} is missing")
    names = declared(text, deck)
    folder = build / deck.stem
    shutil.rmtree(folder, ignore_errors=True)
    try:
        log = spice.run(text, folder)
    except spice.SpiceError as error:
        raise SizingError(f"{deck.name}: {error}")
    values = measures(log, names, folder / "ngspice.log")
    failed = judge(values)
    if failed:
        raise SizingError(f"{deck.name}: " + "; ".join(failed))
    rows = []
    for name in names:
        pin, output, edge, variant = name.split("_")
        arc = f"{output.upper()} at {pin.upper()}" if is_level(name) else \
            f"{pin.upper()} to {output.upper()}"
        rows.append((deck.stem, arc, edge, variant, values[name]))
    return rows


def table(rows):
    """Delays in ps and levels in V, one row each."""
    lines = [f"{'cell':<14}{'arc':<18}{'edge':<6}{'variant':<16}{'value':>9}"]
    for cell, arc, edge, variant, value in rows:
        figure = f"{value:>9.3f} V" if edge in LEVELS else f"{value:>9.1f} ps"
        lines.append(f"{cell:<14}{arc:<18}{edge:<6}{variant:<16}{figure}")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Pre-layout delays of the sizing decks.")
    parser.add_argument("decks", nargs="*", type=pathlib.Path,
                        help="decks named after their cells (default: benches/sizing/*.sp)")
    parser.add_argument("--build", type=pathlib.Path, default=BUILD)
    args = parser.parse_args(argv)
    decks = args.decks or sorted(DECKS.glob("*.sp"))
    try:
        if not decks:
            raise SizingError(f"no deck in {DECKS}")
        for deck in decks:
            if not deck.is_file():
                raise SizingError(f"deck {deck} is missing")
        check_models()
        make_schematics(sorted({deck.stem for deck in decks}), args.build)
        rows = [row for deck in decks for row in run_deck(deck, args.build)]
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())

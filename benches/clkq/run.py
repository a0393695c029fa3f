# ============================================================================
# run.py    clock-to-Q of ted_dfrbp_1 beside the kit flop
# ============================================================================

import argparse
import dataclasses
import math
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches.sizing import run as sizing  # noqa: E402
from ibslicegen import characterise, liberty, measure, spice  # noqa: E402

CELL = "ted_dfrbp_1"
KIT_CELL = "sg13g2_dfrbp_1"
KIT_NETLIST = ROOT / "build" / "extracted" / f"{KIT_CELL}.spice"
KIT_LIBRARY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
PORTS = {CELL: ("D", "CLK", "CLKD", "RESET_B", "STROBE", "Q", "Q_N", "ERR", "VDD", "VSS"),
         KIT_CELL: ("Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS")}
PREFIX = {CELL: "ted", KIT_CELL: "kit"}
CLOCKS = {CELL: ("clk", "clkd", "strobe"), KIT_CELL: ("clk",)}

# Liberty grid point of the comparison (ns, pF)
SLEW = liberty.REFERENCE_SLEW
LOAD = liberty.REFERENCE_LOAD

# Cycle plan (s). CLK rises at FIRST + k PERIOD with 50 % duty, and every edge
# of every source is the characteriser's straight ramp for SLEW. D moves at a
# CLK fall, so it is set up and held for 2.5 ns around each CLK rise. CLKD
# follows CLK by the 300 ps of the costing decks and STROBE by 400 ps, after
# the shadow latch has closed. RESET_B is released 0.6 ns ahead of the first
# CLK rise and 15.6 ns ahead of the first measured one.
PERIOD = 5e-9
FIRST = 1e-9
CLKD_DELAY = 300e-12
STROBE_DELAY = 400e-12
RESET_RELEASE = 0.4e-9
D_RISE = 13.5e-9
D_FALL = 28.5e-9
STOP = 34e-9
STEP = 1e-12
MAX_STEP = 5e-12
LEAD = 0.1e-9
AFTER = 2e-9

# measured CLK edges by Q edge, and the idle cycles by the level D holds
EDGES = {"rise": 3, "fall": 6}
IDLE = {"zero": 1, "one": 4}

# Q must lie within this share of VDD of its rail LEAD before each window and
# measured edge, and AFTER each measured edge
SETTLED = 0.1
PRINTED = re.compile(r"^(\w+)\s*=\s*(\S+)", re.MULTILINE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)((?:[^\n]*)(?:\n\+[^\n]*)*)",
                    re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Settings:
    corner: str
    vdd: float
    folder: pathlib.Path
    header: pathlib.Path
    netlist: pathlib.Path


def settings(environ):
    """Corner, supply and files that signoff hands to a command bench."""
    missing = [name for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR",
                                 "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; the bench runs under signoff")
    try:
        vdd = float(environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD {environ['SIGNOFF_VDD']!r} is not a number")
    if not 0.5 <= vdd <= 1.65:
        raise BenchError(f"SIGNOFF_VDD {vdd:g} V is outside 0.5 to 1.65 V")
    found = Settings(environ["SIGNOFF_CORNER"], vdd, pathlib.Path(environ["SIGNOFF_DIR"]),
                     pathlib.Path(environ["SIGNOFF_HEADER"]),
                     pathlib.Path(environ["SIGNOFF_NETLIST"]))
    sizing.file_path(found.header, "signoff's header", BenchError)
    sizing.file_path(found.netlist, "signoff's netlist", BenchError)
    sizing.folder_path(found.folder, "SIGNOFF_DIR", BenchError)
    return found


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def subckt_ports(path, cell):
    """Port names of CELL in a netlist, in the order of its .subckt line."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise BenchError(f"netlist {path} is missing")
    found = [match.group(2).replace("\n+", " ").split()
             for match in SUBCKT.finditer(text) if match.group(1).lower() == cell.lower()]
    if len(found) != 1:
        raise BenchError(f"{path} holds {len(found)} subcircuits {cell}, not one")
    ports = found[0]
    if sorted(ports) != sorted(PORTS[cell]):
        raise BenchError(f"{path}: {cell} has ports {' '.join(ports)}, expected "
                         f"{' '.join(PORTS[cell])} in any order")
    return ports


def kit_netlist(path=KIT_NETLIST):
    path = pathlib.Path(path)
    if path.is_dir():
        raise BenchError(f"--kit-netlist {path} is a folder, not a file")
    if not path.is_file():
        raise BenchError(f"the extracted kit flop {path} is missing; make it with "
                         f"'signoff extract signoff/ted.toml {KIT_CELL}' (make extract)")
    return path


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def edge_time(index, delay=0.0):
    return FIRST + index * PERIOD + delay


def ps(seconds):
    return f"{seconds * 1e12:.6g}p"


def pulse(vdd, delay):
    ramp = characterise.ramp(SLEW)
    width = PERIOD / 2 - ramp
    return f"pulse(0 {vdd:g} {ps(FIRST + delay)} {ps(ramp)} {ps(ramp)} {ps(width)} {ps(PERIOD)})"


def steps(vdd, start, moves):
    """PWL text from start level through a straight ramp at every move time."""
    ramp = characterise.ramp(SLEW)
    level, points = start, [(0.0, start)]
    for moment in moves:
        points += [(moment, level), (moment + ramp, vdd - level)]
        level = vdd - level
    return "pwl(" + " ".join(f"{ps(time)} {value:g}" for time, value in points) + ")"


def instance(cell, ports, prefix):
    nets = {port: port.lower() if port in ("D", "RESET_B") else f"{port.lower()}_{prefix}"
            for port in ports}
    return f"x{prefix} {' '.join(nets[port] for port in ports)} {cell}"


def levels(prefix, vdd):
    """Q level checks as (name, time, expected level) at the edges of every window."""
    checks = []
    for state, cycle in IDLE.items():
        level = vdd if state == "one" else 0.0
        for end, moment in (("start", edge_time(cycle) - LEAD),
                            ("end", edge_time(cycle + 1) - LEAD)):
            checks.append((f"{prefix}_q_{state}_{end}", moment, level))
    for edge, cycle in EDGES.items():
        before, after = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
        checks.append((f"{prefix}_q_{edge}_before", edge_time(cycle) - LEAD, before))
        checks.append((f"{prefix}_q_{edge}_after", edge_time(cycle) + AFTER, after))
    return checks


def measure_names(vdd):
    names = []
    for prefix in PREFIX.values():
        names += [f"{prefix}_{edge}_delay" for edge in EDGES]
        names += [f"{prefix}_{state}_energy" for state in IDLE]
        names += [name for name, _, _ in levels(prefix, vdd)]
    return names


def deck(bench, ted_ports, kit_ports, kit_path):
    vdd = bench.vdd
    middle = characterise.THRESHOLDS["delay"] * vdd
    load = f"{LOAD * 1000:g}f"
    lines = [
        f"clkq  {CELL} beside {KIT_CELL}, clock-to-Q and idle clock energy at {bench.corner}",
        f".include {bench.header.resolve()}",
        f".include {bench.netlist.resolve()}",
        f".include {pathlib.Path(kit_path).resolve()}",
        # integration and tolerances of the characteriser
        ".options method=gear reltol=1e-4 trtol=1",
        "",
        "* Data and reset, shared",
        f"vd d 0 {steps(vdd, 0.0, (D_RISE, D_FALL))}",
        f"vreset reset_b 0 {steps(vdd, 0.0, (RESET_RELEASE,))}",
    ]
    delays = {"clk": 0.0, "clkd": CLKD_DELAY, "strobe": STROBE_DELAY}
    for cell, ports in ((CELL, ted_ports), (KIT_CELL, kit_ports)):
        prefix = PREFIX[cell]
        # Each flop has its own supply and clock sources, with the same waveforms,
        # so that the charge of each is read apart. Q_N and ERR are left open.
        lines += ["", f"* {cell}",
                  f"vdd_{prefix} vdd_{prefix} 0 {vdd:g}", f"vss_{prefix} vss_{prefix} 0 0"]
        lines += [f"v{clock}_{prefix} {clock}_{prefix} 0 {pulse(vdd, delays[clock])}"
                  for clock in CLOCKS[cell]]
        lines += [f"cq_{prefix} q_{prefix} 0 {load}", instance(cell, ports, prefix)]
    lines += [""] + spice.control_start()
    lines += [f"tran {ps(STEP)} {ps(STOP)} 0 {ps(MAX_STEP)}", ""]
    for cell, prefix in PREFIX.items():
        # clock energy of ted_dfrbp_1 counts CLKD and STROBE as well
        drawn = " - ".join([f"{vdd:g} * i(vdd_{prefix})"] +
                           [f"v({clock}_{prefix}) * i(v{clock}_{prefix})"
                            for clock in CLOCKS[cell]])
        lines.append(f"let drawn_{prefix} = -{drawn}")
        for edge, cycle in EDGES.items():
            after = edge_time(cycle) - LEAD
            lines.append(f"meas tran {prefix}_{edge}_delay trig v(clk_{prefix}) val={middle:g} "
                         f"td={ps(after)} rise=1 targ v(q_{prefix}) val={middle:g} td={ps(after)} "
                         f"{edge}=1")
        for state, cycle in IDLE.items():
            lines.append(f"meas tran {prefix}_{state}_energy integ drawn_{prefix} "
                         f"from={ps(edge_time(cycle) - LEAD)} to={ps(edge_time(cycle + 1) - LEAD)}")
        lines += [f"meas tran {name} find v(q_{prefix}) at={ps(moment)}"
                  for name, moment, _ in levels(prefix, vdd)]
    return "\n".join(lines + [".endc", ".end", ""])


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(log, vdd, source="ngspice log"):
    """Delays (ps), energies (fJ) and ratios from the measures of one run."""
    try:
        values = measure.printed(log, measure_names(vdd), source, PRINTED)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None
    for name, value in values.items():
        if not math.isfinite(value):
            raise BenchError(f"{source}: measure {name} is {value:g}")
    for prefix in PREFIX.values():
        for name, moment, level in levels(prefix, vdd):
            if abs(values[name] - level) > SETTLED * vdd:
                raise BenchError(f"{source}: Q of {prefix} is {values[name]:.3f} V at "
                                 f"{moment * 1e9:.1f} ns, not within {SETTLED * vdd:.2f} V "
                                 f"of {level:g} V")
    found = {}
    for cell, prefix in PREFIX.items():
        for edge in EDGES:
            delay = values[f"{prefix}_{edge}_delay"] * 1e12
            if not delay > 0:
                raise BenchError(f"{source}: clock-to-Q of {cell}, Q {edge}, is {delay:g} ps")
            found[f"{cell}_{edge}_ps"] = delay
        for state in IDLE:
            energy = values[f"{prefix}_{state}_energy"] * 1e15
            if not energy > 0:
                raise BenchError(f"{source}: idle clock energy of {cell} at D = {state} is "
                                 f"{energy:g} fJ, not an energy drawn")
            found[f"{cell}_clock_{state}_fj"] = energy
    for edge in EDGES:
        found[f"ratio_dfrbp_{edge}"] = found[f"{CELL}_{edge}_ps"] / found[f"{KIT_CELL}_{edge}_ps"]
    for state in IDLE:
        found[f"clock_energy_ratio_{state}"] = (found[f"{CELL}_clock_{state}_fj"] /
                                                found[f"{KIT_CELL}_clock_{state}_fj"])
    return found


def printout(found):
    """Lines of 'name = number'; the spec row's ratio comes once for each Q edge."""
    lines = [f"ratio_dfrbp = {found[f'ratio_dfrbp_{edge}']:.4f}" for edge in EDGES]
    lines += [f"{name} = {value:.4f}" for name, value in found.items()]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Kit Liberty
# ----------------------------------------------------------------------------

def liberty_clock_to_q(path, cell=KIT_CELL, slew=SLEW, load=LOAD):
    """CLK to Q delay (ps) of each Q edge in a Liberty file, at one of its grid points."""
    library = liberty.read(path)
    pin = library.child("cell", cell).child("pin", "Q")
    arcs = [timing for timing in pin.children("timing")
            if timing.attributes.get("related_pin") == "CLK"
            and timing.attributes.get("timing_type") == "rising_edge"]
    if len(arcs) != 1:
        raise BenchError(f"{path}: {cell} has {len(arcs)} rising CLK to Q arcs, not one")
    found = {}
    for edge, kind in (("rise", "cell_rise"), ("fall", "cell_fall")):
        tables = arcs[0].children(kind)
        if len(tables) != 1:
            raise BenchError(f"{path}: the CLK to Q arc of {cell} has {len(tables)} {kind}")
        found[edge] = liberty.table_value(tables[0], slew, load) * 1000
    return found


def deviations(measured, table):
    """Relative difference of each measured edge from the table's same edge."""
    if sorted(measured) != sorted(table):
        raise BenchError(f"edges {sorted(measured)} and {sorted(table)} differ")
    return {edge: measured[edge] / table[edge] - 1 for edge in table}


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def run(bench, kit_path=KIT_NETLIST):
    kit_path = kit_netlist(kit_path)
    text = deck(bench, subckt_ports(bench.netlist, CELL), subckt_ports(kit_path, KIT_CELL),
                kit_path)
    try:
        log = spice.run(text, bench.folder)
    except spice.SpiceError as error:
        raise BenchError(str(error))
    return figures(log, bench.vdd, bench.folder / "ngspice.log")


def main(argv=None, environ=None):
    parser = argparse.ArgumentParser(description=f"Clock-to-Q and idle clock energy of {CELL} "
                                                 f"beside {KIT_CELL}, under signoff.")
    parser.add_argument("--kit-netlist", type=pathlib.Path, default=KIT_NETLIST)
    args = parser.parse_args(argv)
    try:
        found = run(settings(os.environ if environ is None else environ), args.kit_netlist)
    except (BenchError, spice.SpiceError, liberty.LibertyError, OSError) as error:
        print(f"clkq: {error}", file=sys.stderr)
        return 1
    print(printout(found))
    return 0


if __name__ == "__main__":
    sys.exit(main())

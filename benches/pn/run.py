# ============================================================================
# run.py    P/N ratio sweep of ted_dfrbp_1 through ngspice
# ============================================================================

import argparse
import concurrent.futures
import dataclasses
import importlib.util
import math
import os
import pathlib
import re
import shutil
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from ibslicegen import characterise, measure, netlist, rules, spice  # noqa: E402

BENCH = pathlib.Path(__file__).resolve().parent
DECK = BENCH / "pn.sp"
TEMPLATE = ROOT / "cells" / "ted_dfrbp_1.cdl.tmpl"
SIZES = ROOT / "cells" / "sizes.toml"
CORNERS = ROOT / "cells" / "corners.toml"
BUILD = ROOT / "build" / "pn"
KIT_NETLIST = ROOT / "build" / "extracted" / "sg13g2_dfrbp_1.spice"
CELL = "ted_dfrbp_1"
KIT_CELL = "sg13g2_dfrbp_1"
DRIVE = 1

# Groups of inverters, clocked inverters and transmission gates, whose PMOS
# follows the ratio. The NAND, XOR, err and flag groups keep their sizes.
GROUPS = ("clk", "clkd", "tg", "fb", "fwd", "stg", "out", "qn", "sh")

# wp_out passes the widest PMOS of the row (1.24 um) above a ratio of 1.675,
# so the grid stops at 1.6. At 0.5 the PMOS of clkd, fb and sh are at the
# least width of 0.15 um.
RATIOS = tuple(round(0.5 + 0.1 * step, 2) for step in range(12))

SLEW = 0.0186         # ns, 20 to 80 %
LOAD = 23.4           # fF on Q
PERIOD = 5.0          # ns
WORKERS = 2

INSTANCES = {
    CELL: "xdut    D CLK CLKD RESET_B STROBE Q Q_N ERR VDD VSS ted_dfrbp_1",
    KIT_CELL: "xdut    Q Q_N CLK D RESET_B VDD VSS sg13g2_dfrbp_1",
}
LOADS = {CELL: "cerr    ERR    0 2f", KIT_CELL: ""}
CHECKS = {CELL: "meas tran err_low          max  v(ERR) from=0.6n to=34n", KIT_CELL: ""}

DECLARED = re.compile(r"^\s*meas\s+tran\s+(\S+)", re.IGNORECASE | re.MULTILINE)
PRINTED = re.compile(r"^(\w+)\s*=\s*(\S+)", re.MULTILINE)
FIELD = re.compile(r"\{(\w+)\}")


class PnError(Exception):
    pass


class FunctionError(PnError):
    """A run whose outputs missed a level check; its ratio is listed and not chosen."""


def load_costing_runner():
    spec = importlib.util.spec_from_file_location("costing_run", ROOT / "benches" / "costing" /
                                                  "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


costing = load_costing_runner()
LIMITS = costing.LIMITS


# ----------------------------------------------------------------------------
# Sizes and schematics
# ----------------------------------------------------------------------------

def base_sizes(sizes=SIZES):
    try:
        return netlist.load_sizes(sizes, CELL, DRIVE, LIMITS.grid)
    except netlist.NetlistError as error:
        raise PnError(str(error)) from None


def snapped(value, grid=LIMITS.grid):
    return round(round(value / grid) * grid, 6)


def ratio_sizes(ratio, base, limits=LIMITS):
    """Sizes with every PMOS of GROUPS at ratio times its NMOS, on the grid and in limits."""
    if not ratio > 0:
        raise PnError(f"ratio {ratio!r} is not positive")
    sizes = dict(base)
    problems = []
    for group in GROUPS:
        for side in "np":
            if f"w{side}_{group}" not in base:
                raise PnError(f"sizes of {CELL} have no w{side}_{group}")
        width = snapped(ratio * base[f"wn_{group}"], limits.grid)
        sizes[f"wp_{group}"] = width
        for side, most in (("n", limits.n_max), ("p", limits.p_max)):
            value = sizes[f"w{side}_{group}"]
            if value > most + 1e-9:
                problems.append(f"w{side}_{group} {value:g} um is over the row's widest "
                                f"{side.upper()}MOS of {most:g} um")
            if value < limits.width_min - 1e-9:
                problems.append(f"w{side}_{group} {value:g} um is under the least width of "
                                f"{limits.width_min:g} um")
    if problems:
        raise PnError(f"ratio {ratio:g}: " + "; ".join(problems))
    return sizes


def schematic(sizes, template=TEMPLATE):
    """Filled template text of ted_dfrbp_1, checked."""
    try:
        text = netlist.fill_template(template, sizes)
        cells = netlist.parse_cdl(text, str(template))
        if CELL not in cells:
            raise PnError(f"template {template} holds no subcircuit {CELL}")
        netlist.check_cell(cells[CELL], str(template))
    except netlist.NetlistError as error:
        raise PnError(str(error)) from None
    return text


def write_schematic(name, text, build):
    """build/cdl/NAME.cdl and its ngspice copy build/spice/NAME.spice."""
    build = pathlib.Path(build)
    target = build / "cdl" / f"{name}.cdl"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {name}.cdl    {CELL} for the P/N study\n" + text)
    sizing = costing.load_sizing_runner()
    try:
        return sizing.prelayout(name, build)
    except sizing.SizingError as error:
        raise PnError(str(error)) from None


def ratio_name(ratio):
    return f"{CELL}_r{ratio:.2f}".replace(".", "p")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def models(corner, header=None, pdk_root=None):
    """Model lines of a corner, from signoff's header when given, and the OSDI loads."""
    try:
        library, osdi = spice.kit_files(pdk_root)
    except (spice.SpiceError, rules.KitError) as error:
        raise PnError(str(error)) from None
    if header:
        lines = f".include {header}"
    else:
        lines = f".lib {library} mos_{corner.process}\n.temp {corner.temp:g}"
    return lines, "\n".join(f"pre_osdi {path}" for path in osdi)


def deck(cell, netlist_path, corner, header=None, pdk_root=None, text=None):
    if cell not in INSTANCES:
        raise PnError(f"no instance line for cell {cell}")
    text = DECK.read_text() if text is None else text
    ramp = characterise.ramp(SLEW)
    model_lines, osdi = models(corner, header, pdk_root)
    fields = {
        "cell": cell,
        "corner": f"{corner.name} {corner.vdd:.2f} V {corner.temp:g} C",
        "models": model_lines,
        "netlist": pathlib.Path(netlist_path).resolve(),
        "vdd": f"{corner.vdd:g}",
        "half": f"{corner.vdd / 2:g}",
        "ramp": f"{ramp * 1e12:.4g}p",
        "ramp_ps": f"{ramp * 1e12:.4g}",
        "width": f"{(PERIOD / 2 - ramp * 1e9):.6g}n",
        "d_rise": f"{14.5 + ramp * 1e9:.6g}n",
        "d_fall": f"{29.5 + ramp * 1e9:.6g}n",
        "reset_end": f"{0.5 + ramp * 1e9:.6g}n",
        "loads": LOADS[cell],
        "instance": INSTANCES[cell],
        "checks": CHECKS[cell],
        "osdi": osdi,
    }
    wanted = set(FIELD.findall(text))
    if wanted != set(fields):
        raise PnError(f"deck {DECK} has fields {sorted(wanted)}, expected {sorted(fields)}")
    return FIELD.sub(lambda match: str(fields[match.group(1)]), text)


# ----------------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Result:
    rise: float          # ps
    fall: float          # ps
    energy: float        # fJ per cycle, mean of the two idle states
    vdd_energy: float    # fJ, its part from VDD
    clk_energy: float    # fJ, its part from CLK

    @property
    def delay(self):
        return max(self.rise, self.fall)

    @property
    def product(self):
        """Energy-delay product in fJ ns."""
        return self.energy * self.delay / 1000


def declared(text, source):
    names = [name.lower() for name in DECLARED.findall(text)]
    if not names:
        raise PnError(f"{source} measures nothing")
    if len(set(names)) != len(names):
        raise PnError(f"{source} declares a measure twice")
    return names


def result(log, names, vdd, source):
    """Delays and energies of one run, after its function checks."""
    try:
        values = measure.printed(log, names, source, PRINTED)
    except measure.MeasureError as error:
        raise PnError(str(error)) from None
    for name, value in values.items():
        if not math.isfinite(value):
            raise PnError(f"{source}: measure {name} is {value:g}")
    for name, value in values.items():
        if name.endswith("_low") and not value < 0.1 * vdd:
            raise FunctionError(f"{source}: {name} = {value:.3f} V, "
                                f"not below {0.1 * vdd:.3f} V")
        if name.endswith("_high") and not value > 0.9 * vdd:
            raise FunctionError(f"{source}: {name} = {value:.3f} V, "
                                f"not above {0.9 * vdd:.3f} V")
    for name in ("clk_q_rise_delay", "clk_q_fall_delay", "zero_vdd_energy", "zero_clk_energy",
                 "one_vdd_energy", "one_clk_energy"):
        if name not in values:
            raise PnError(f"{source}: deck declares no measure {name}")
    for name in ("clk_q_rise_delay", "clk_q_fall_delay"):
        if not values[name] > 0:
            raise PnError(f"{source}: {name} = {values[name]:g} s is not a delay")
    vdd_energy = (values["zero_vdd_energy"] + values["one_vdd_energy"]) / 2 * 1e15
    clk_energy = (values["zero_clk_energy"] + values["one_clk_energy"]) / 2 * 1e15
    if not vdd_energy > 0:
        raise PnError(f"{source}: energy from VDD {vdd_energy:g} fJ is not drawn")
    return Result(rise=values["clk_q_rise_delay"] * 1e12, fall=values["clk_q_fall_delay"] * 1e12,
                  energy=vdd_energy + clk_energy, vdd_energy=vdd_energy, clk_energy=clk_energy)


def run_one(cell, netlist_path, corner, folder, header=None, runs=None):
    text = deck(cell, netlist_path, corner, header)
    names = declared(text, DECK)
    folder = pathlib.Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    try:
        log = spice.run(text, folder, runs)
    except spice.SpiceError as error:
        raise PnError(f"{cell} at {corner.name}: {error}") from None
    return result(log, names, corner.vdd, folder / "ngspice.log")


# ----------------------------------------------------------------------------
# Choice
# ----------------------------------------------------------------------------

def choose(rows):
    """Grid ratio whose rising and falling clock-to-Q lie closest together; of equal
    differences, the least energy-delay product, then the smaller ratio. A ratio whose run
    failed its level checks is never chosen."""
    rows = {ratio: found for ratio, found in rows.items() if isinstance(found, Result)}
    if not rows:
        raise PnError("no ratio to choose from")
    return min(sorted(rows), key=lambda ratio: (round(abs(rows[ratio].rise - rows[ratio].fall), 6),
                                                 round(rows[ratio].product, 9)))


def equal_edges(rows):
    """Ratio at which rising and falling clock-to-Q cross, between grid points, or None."""
    ordered = sorted(rows.items())
    for (low, below), (high, above) in zip(ordered, ordered[1:]):
        first, second = below.rise - below.fall, above.rise - above.fall
        if first == 0:
            return low
        if first * second < 0:
            return low + (high - low) * first / (first - second)
    if ordered and ordered[-1][1].rise == ordered[-1][1].fall:
        return ordered[-1][0]
    return None


# ----------------------------------------------------------------------------
# Pool
# ----------------------------------------------------------------------------

def sweep(jobs, workers=WORKERS):
    """Results of (key, cell, netlist, corner, folder, header) jobs, two ngspice runs at once."""
    runs = spice.Runs()
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=workers)
    found = {}
    try:
        futures = {pool.submit(run_one, cell, path, corner, folder, header, runs): key
                   for key, cell, path, corner, folder, header in jobs}
        for future in concurrent.futures.as_completed(futures):
            try:
                found[futures[future]] = future.result()
            except FunctionError as error:
                found[futures[future]] = error
            print(f"pn {len(found):3d} of {len(futures)}  {futures[future]}", file=sys.stderr,
                  flush=True)
    except BaseException:
        pool.shutdown(wait=False, cancel_futures=True)
        runs.stop()
        pool.shutdown(wait=True)
        raise
    pool.shutdown()
    return found


def ratio_jobs(corners, ratios, build, header=None, base=None):
    base = base_sizes() if base is None else base
    build = pathlib.Path(build)
    jobs = []
    for ratio in ratios:
        name = ratio_name(ratio)
        path = write_schematic(name, schematic(ratio_sizes(ratio, base)), build)
        for corner in corners:
            jobs.append(((corner.name, ratio), CELL, path, corner,
                         build / corner.name / name, header))
    return jobs


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def table(corner, rows, chosen, kit=None):
    lines = [f"{corner.name}, {corner.vdd:.2f} V {corner.temp:g} C",
             f"  {'ratio':<8}{'rise/ps':>9}{'fall/ps':>9}{'VDD/fJ':>9}{'CLK/fJ':>9}"
             f"{'energy/fJ':>11}{'EDP/fJ ns':>11}"]

    def line(label, found, mark=""):
        return (f"  {label:<8}{found.rise:>9.1f}{found.fall:>9.1f}{found.vdd_energy:>9.2f}"
                f"{found.clk_energy:>9.2f}{found.energy:>11.2f}{found.product:>11.3f}{mark}")

    for ratio, found in sorted(rows.items()):
        if isinstance(found, FunctionError):
            lines.append(f"  {ratio:<8.2f}fails: {found}")
            continue
        lines.append(line(f"{ratio:.2f}", found, "  chosen" if ratio == chosen else ""))
    if kit is not None:
        lines.append(line("kit", kit))
    return "\n".join(lines)


def widths(ratio, base=None):
    sizes = ratio_sizes(ratio, base_sizes() if base is None else base)
    return "  ".join(f"wp_{group} {sizes[f'wp_{group}']:g}" for group in GROUPS)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def signoff_corner():
    """The corner that signoff names in SIGNOFF_CORNER, _PROCESS, _VDD and _TEMP."""
    try:
        name = os.environ["SIGNOFF_CORNER"]
        process = os.environ["SIGNOFF_PROCESS"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        raise PnError(f"signoff variable {missing.args[0]} is not set") from None
    except ValueError as error:
        raise PnError(f"signoff corner is unreadable: {error}") from None
    return spice.Corner(name, process, vdd, temp)


def signoff_run():
    """One corner for signoff: the sweep on its header, the drawn flop from its netlist."""
    corner = signoff_corner()
    header = os.environ.get("SIGNOFF_HEADER")
    drawn = os.environ.get("SIGNOFF_NETLIST")
    build = os.environ.get("SIGNOFF_DIR")
    if not header or not drawn or not build:
        raise PnError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must all be set")
    sizing = costing.load_sizing_runner()
    sizing.file_path(header, "SIGNOFF_HEADER", PnError)
    sizing.file_path(drawn, "SIGNOFF_NETLIST", PnError)
    sizing.folder_path(build, "SIGNOFF_DIR", PnError)
    jobs = ratio_jobs([corner], RATIOS, build, header)
    jobs.append((("drawn", None), CELL, pathlib.Path(drawn), corner,
                 pathlib.Path(build) / corner.name / "drawn", header))
    found = sweep(jobs)
    rows = {ratio: value for (name, ratio), value in found.items() if name == corner.name}
    chosen = choose(rows)
    flop = found[("drawn", None)]
    if isinstance(flop, FunctionError):
        raise flop
    print(table(corner, rows, chosen), file=sys.stderr)
    print(f"drawn_rise_ps = {flop.rise:.1f}")
    print(f"drawn_fall_ps = {flop.fall:.1f}")
    print(f"drawn_energy_fj = {flop.energy:.2f}")
    print(f"ratio = {chosen:g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="P/N ratio sweep of ted_dfrbp_1.")
    parser.add_argument("--build", type=pathlib.Path, default=BUILD)
    parser.add_argument("--corners", nargs="*", help="names in cells/corners.toml "
                        "(default: tt ss)", default=["tt", "ss"])
    parser.add_argument("--no-kit", action="store_true", help="leave out the kit flop")
    parser.add_argument("--signoff", action="store_true",
                        help="one corner from signoff's variables, printing ratio = X")
    args = parser.parse_args(argv)
    try:
        if not args.signoff:
            costing.load_sizing_runner().folder_path(args.build, "--build", PnError)
        rules.check_models(rules.load(), rules.kit_root())
        if args.signoff:
            signoff_run()
            return 0
        known = spice.load_corners(CORNERS)
        unknown = [name for name in args.corners if name not in known]
        if unknown or not args.corners:
            raise PnError(f"corners {unknown or args.corners} are not in {CORNERS}")
        corners = [known[name] for name in args.corners]
        jobs = ratio_jobs(corners, RATIOS, args.build)
        if not args.no_kit:
            if not KIT_NETLIST.is_file():
                raise PnError(f"{KIT_NETLIST} is missing; run signoff extract "
                              f"signoff/ted.toml {KIT_CELL}")
            jobs += [((corner.name, KIT_CELL), KIT_CELL, KIT_NETLIST, corner,
                      args.build / corner.name / KIT_CELL, None) for corner in corners]
        found = sweep(jobs)
        kits = [value for (_, key), value in found.items() if key == KIT_CELL]
        for value in kits:
            if isinstance(value, FunctionError):
                raise value
        choices = {}
        for corner in corners:
            rows = {key: value for (name, key), value in found.items()
                    if name == corner.name and key != KIT_CELL}
            choices[corner.name] = (rows, choose(rows))
    except (PnError, spice.SpiceError, rules.KitError, rules.RuleError, OSError) as error:
        print(f"pn: {error}", file=sys.stderr)
        return 1
    blocks = []
    for corner in corners:
        rows, chosen = choices[corner.name]
        blocks.append(table(corner, rows, chosen, found.get((corner.name, KIT_CELL))))
        blocks.append(f"  PMOS widths (um) at {chosen:.2f}: {widths(chosen)}")
        equal = equal_edges({ratio: value for ratio, value in rows.items()
                             if isinstance(value, Result)})
        blocks.append("  rising and falling clock-to-Q are equal " +
                      (f"near {equal:.2f}" if equal is not None else "nowhere on the grid"))
        blocks.append(f"{corner.name}: ratio = {chosen:g}")
    text = "\n".join(blocks)
    args.build.mkdir(parents=True, exist_ok=True)
    (args.build / "pn_table.txt").write_text(text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

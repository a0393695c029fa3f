# ============================================================================
# run.py    input capacitance of kit cells against the kit's Liberty
# ============================================================================

import argparse
import concurrent.futures
import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from ibslicegen import characterise, liberty, measure, netlist, rules, spice  # noqa: E402

NETLISTS = ROOT / "build" / "extracted"
BUILD = ROOT / "build" / "capacitance"
KIT_LIBRARY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CORNER = "tt"
WORKERS = 2
TOLERANCE = 0.10
SUPPLIES = ("VDD", "VSS")

# Pins and the side states they are driven in. The flop's D is driven with
# the master open and shut, and its CLK with either D, so that the largest
# state is taken as the characteriser takes it.
PINS = (
    ("sg13g2_or4_1",         "A",   ({"B": 0, "C": 0, "D": 0},)),
    ("sg13g2_or4_1",         "B",   ({"A": 0, "C": 0, "D": 0},)),
    ("sg13g2_or4_1",         "C",   ({"A": 0, "B": 0, "D": 0},)),
    ("sg13g2_or4_1",         "D",   ({"A": 0, "B": 0, "C": 0},)),
    ("sg13g2_dlygate4sd1_1", "A",   ({},)),
    ("sg13g2_inv_1",         "A",   ({},)),
    ("sg13g2_nand2_1",       "A",   ({"B": 1},)),
    ("sg13g2_nand2_1",       "B",   ({"A": 1},)),
    ("sg13g2_dfrbp_1",       "D",   ({"CLK": 0, "RESET_B": 1}, {"CLK": 1, "RESET_B": 1})),
    ("sg13g2_dfrbp_1",       "CLK", ({"D": 0, "RESET_B": 1}, {"D": 1, "RESET_B": 1})),
)


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Kit figures
# ----------------------------------------------------------------------------

def kit_figures(library, cell, pin):
    """rise_capacitance and fall_capacitance of a kit pin, each with its range (pF)."""
    try:
        group = library.child("cell", cell).child("pin", pin)
    except liberty.LibertyError as error:
        raise BenchError(f"kit Liberty: {error}") from None
    figures = {}
    for edge in ("rise", "fall"):
        key = f"{edge}_capacitance"
        try:
            value = group.number(key)
        except liberty.LibertyError as error:
            raise BenchError(f"kit Liberty: {cell} {error}") from None
        words = group.attributes.get(f"{key}_range")
        try:
            low, high = (float(word) for word in words)
        except (TypeError, ValueError):
            raise BenchError(f"kit Liberty: {cell} pin {pin} has no readable {key}_range "
                             f"({words!r})") from None
        numbers = (value, low, high)
        if not all(math.isfinite(number) and number > 0 for number in numbers) \
                or not low <= value <= high:
            raise BenchError(f"kit Liberty: {cell} pin {pin} {key} {value} and its range "
                             f"{low} to {high} are not an ordered set of capacitances")
        figures[edge] = {"value": value, "range": [low, high]}
    return figures


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def directions(library, cell):
    """Input and output pins of a kit cell, from its Liberty."""
    found = {"input": [], "output": []}
    for group in library.child("cell", cell).children("pin"):
        direction = group.attributes.get("direction", "").strip('"')
        if direction not in found:
            raise BenchError(f"kit Liberty: {cell} pin {group.args[0]} has direction "
                             f"{direction!r}")
        found[direction].append(group.args[0])
    return found["input"], found["output"]


def deck(cell, ports, inputs, outputs, pin, held, rows, corner, netlist_path, pdk_root=None):
    vdd = corner.vdd
    source = characterise.source_name(pin)
    lines = spice.header(f"{cell} {pin} input capacitance at {corner.name}", corner,
                         netlist_path, pdk_root)
    lines += [f"vdd VDD 0 {vdd:g}", "vss VSS 0 0"]
    for name in inputs:
        if name == pin:
            lines.append(f"{source} {name} 0 pulse(0 {vdd:g} 0 1p 1p 1n 1)")
        else:
            lines.append(f"{characterise.source_name(name)} {name} 0 dc "
                         f"{vdd if held[name] else 0:g}")
    for name in outputs:
        lines.append(f"{characterise.load_name(name)} {name} 0 {characterise.LOADS[0]:g}p")
    lines.append(f"xdut {' '.join(ports)} {cell}")
    lines += spice.control_start(pdk_root)
    vectors = f"v({pin}) i({source})"
    for i, j in characterise.points(rows):
        slew, load = characterise.SLEWS[i], characterise.LOADS[j]
        edge = characterise.ramp(slew)
        width = characterise.segment(slew, load) - edge
        stop = 2 * (characterise.LEAD + characterise.segment(slew, load))
        lines += [f"alter {characterise.load_name(name)} = {load:g}p" for name in outputs]
        lines += [
            f"alter @{source}[pulse] = [ 0 {vdd:g} {characterise.LEAD!r} {edge!r} {edge!r} "
            f"{width!r} 1 ]",
            f"save {vectors}",
            f"tran 1p {stop!r} 0 {characterise.max_step(load)!r}",
            f"wrdata point_{i}_{j} {vectors}",
            "destroy all",
        ]
    return "\n".join(lines + [".endc", ".end", ""])


# ----------------------------------------------------------------------------
# Readings
# ----------------------------------------------------------------------------

def full_swing(time, source, drive, vdd, start, rising, length, pin):
    """Charge from the edge's start over length, over the whole swing (pF)."""
    return abs(measure.integral(time, drive, start, start + length)) / vdd * 1e12


# Windows of the input charge: the characteriser's own, up to the delay
# threshold, and for comparison the input's whole ramp and the whole edge up
# to the next one.
WINDOWS = {
    "threshold": (characterise.input_capacitance, "ramp"),
    "ramp":      (full_swing, "ramp"),
    "edge":      (full_swing, "segment"),
}

# figure of a pin over the grid: the characteriser's mean, or one grid point
REDUCTIONS = ("mean", "fastest", "slowest")
FASTEST = (0, 0)
SLOWEST = (len(characterise.SLEWS) - 1, 0)


def read_point(path, pin, vdd, slew, load):
    """Capacitance (pF) of each window, rising and falling input edge, at one grid point."""
    names = [f"v({pin})", f"i({characterise.source_name(pin)})"]
    data = spice.read_table(path, names)
    width = characterise.segment(slew, load)
    lengths = {"ramp": characterise.ramp(slew), "segment": width}
    found = {}
    for window, (figure, length) in WINDOWS.items():
        for edge, start in (("rise", characterise.LEAD), ("fall", characterise.LEAD + width)):
            try:
                found.setdefault(window, {})[edge] = figure(
                    data["time"], data[names[0]], data[names[1]], vdd, start, edge == "rise",
                    lengths[length], pin)
            except measure.MeasureError as error:
                raise BenchError(f"{path}: {error}") from None
    return found


def run_case(case, pdk_root=None, runs=None):
    """Grid of one pin, side state and group of slew rows."""
    cell, pin, held, rows, corner, netlist_path, ports, inputs, outputs, folder = case
    spice.run(deck(cell, ports, inputs, outputs, pin, held, rows, corner, netlist_path,
                   pdk_root), folder, runs)
    return {(i, j): read_point(folder / f"point_{i}_{j}", pin, corner.vdd,
                               characterise.SLEWS[i], characterise.LOADS[j])
            for i, j in characterise.points(rows)}


def pin_figures(grids, window="threshold", reduction="mean"):
    """Figure of each input edge, the largest over side states, and its range over
    every state and point; grids holds one {point: {window: {edge: pF}}} for each
    side state."""
    figures = {}
    for edge in ("rise", "fall"):
        chosen, values = [], []
        for grid in grids:
            by_point = {point: found[window][edge] for point, found in grid.items()}
            mean = characterise.grid_mean(by_point, f"{edge} input")
            point = {"fastest": FASTEST, "slowest": SLOWEST}.get(reduction)
            chosen.append(mean if point is None else by_point[point])
            values += by_point.values()
        figures[edge] = {"value": max(chosen), "range": [min(values), max(values)]}
    return figures


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def farthest(rows):
    """The row whose ratio lies farthest from 1, either way; the first one wins a tie."""
    if not rows:
        raise BenchError("no pin to compare")
    worst = rows[0]
    for row in rows[1:]:
        if abs(row["ratio"] - 1) > abs(worst["ratio"] - 1):
            worst = row
    return worst


def within(ratio, tolerance=TOLERANCE):
    return abs(ratio - 1) <= tolerance


def comparison(ours, kit):
    """Rows of cell, pin and edge with both figures and their ratio."""
    rows = []
    for (cell, pin), figures in ours.items():
        for edge in ("rise", "fall"):
            mine, theirs = figures[edge], kit[(cell, pin)][edge]
            rows.append({"cell": cell, "pin": pin, "edge": edge, "ours": mine["value"],
                         "ours_range": mine["range"], "kit": theirs["value"],
                         "kit_range": theirs["range"], "ratio": mine["value"] / theirs["value"]})
    return rows


def pin_table(rows):
    lines = ["| Cell | Pin | Edge | Ours | Ours, range | Kit | Kit, range | Ratio "
             "| Spread ratio |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row, spread in zip(rows, spreads(rows)):
        low, high = (1000 * value for value in row["ours_range"])
        kit_low, kit_high = (1000 * value for value in row["kit_range"])
        lines.append(f"| {row['cell']} | {row['pin']} | {row['edge']} | {1000 * row['ours']:.3f} "
                     f"| {low:.3f} to {high:.3f} | {1000 * row['kit']:.3f} | {kit_low:.3f} to "
                     f"{kit_high:.3f} | {row['ratio']:.2f} | {spread['ratio']:.2f} |")
    return lines


def spreads(rows):
    """Rows whose ratio is how far our range spreads (largest over least) against
    how far the kit's does."""
    return [dict(row, ratio=(row["ours_range"][1] / row["ours_range"][0])
                 / (row["kit_range"][1] / row["kit_range"][0])) for row in rows]


def window_table(results, tolerance=TOLERANCE):
    """One line for each window and grid figure: the farthest ratio of the figures
    and of their spreads over the grid, and the count of figures within."""
    lines = [f"| Window | Grid figure | Farthest ratio | Within {100 * tolerance:.0f} % "
             f"| Farthest spread ratio |",
             "|---|---|---|---|---|"]
    for (window, reduction), rows in results.items():
        inside = sum(within(row["ratio"], tolerance) for row in rows)
        cells = [f"{worst['ratio']:.2f} ({worst['cell']} {worst['pin']} {worst['edge']})"
                 for worst in (farthest(rows), farthest(spreads(rows)))]
        lines.append(f"| {window} | {reduction} | {cells[0]} | {inside} of {len(rows)} "
                     f"| {cells[1]} |")
    return lines


def printout(results, corner, tolerance=TOLERANCE):
    rows = results[("threshold", "mean")]
    return "\n".join(
        [f"Input capacitance at {corner} (fF): the characteriser's figure against the kit's "
         f"Liberty", ""] + pin_table(rows)
        + ["", f"Other windows and grid figures, ratio to the kit's Liberty", ""]
        + window_table(results, tolerance))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def cases(corner, build, netlists, library, pins=PINS):
    found = []
    for cell, pin, states in pins:
        path = pathlib.Path(netlists) / f"{cell}.spice"
        if not path.is_file():
            raise BenchError(f"{path} is missing; run signoff extract signoff/ted.toml {cell}")
        try:
            ports = netlist.subckt_ports(path, cell)
        except netlist.NetlistError as error:
            raise BenchError(str(error)) from None
        inputs, outputs = directions(library, cell)
        if sorted(ports) != sorted(inputs + outputs + list(SUPPLIES)):
            raise BenchError(f"{path} lists the ports of {cell} as {' '.join(ports)}, which "
                             f"are not the kit Liberty's pins and {' and '.join(SUPPLIES)}")
        for index, held in enumerate(states):
            if sorted(held) != sorted(name for name in inputs if name != pin):
                raise BenchError(f"the side state of {cell} pin {pin} holds "
                                 f"{sorted(held)}, not every other input")
            for rows in characterise.ROW_GROUPS:
                label = "".join(str(row) for row in rows)
                folder = pathlib.Path(build) / f"{cell}_{pin}_state{index}_slews{label}"
                found.append((cell, pin, held, rows, corner, path, ports, inputs, outputs,
                              folder))
    return found


def run(corner, build=BUILD, netlists=NETLISTS, workers=WORKERS, pdk_root=None, pins=PINS):
    root = rules.kit_root(rules.DEFAULT_KIT, pdk_root)
    library = liberty.read(root / KIT_LIBRARY)
    kit = {(cell, pin): kit_figures(library, cell, pin) for cell, pin, _ in pins}
    plan = cases(corner, build, netlists, library, pins)
    runs = spice.Runs()
    grids = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_case, case, pdk_root, runs): case for case in plan}
        try:
            for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
                cell, pin, held = futures[future][:3]
                key = (cell, pin, tuple(sorted(held.items())))
                grids.setdefault(key, {}).update(future.result())
                print(f"capacitance {done:4d} of {len(plan)}  {cell}  {pin}  "
                      f"{futures[future][9].name}", flush=True)
        except BaseException:
            pool.shutdown(wait=False, cancel_futures=True)
            runs.stop()
            raise
    states = {}
    for (cell, pin, _), grid in grids.items():
        states.setdefault((cell, pin), []).append(grid)
    results = {}
    for window in WINDOWS:
        for reduction in REDUCTIONS:
            ours = {(cell, pin): pin_figures(states[(cell, pin)], window, reduction)
                    for cell, pin, _ in pins}
            results[(window, reduction)] = comparison(ours, kit)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Input capacitance of kit cells by the "
                                                 "characteriser's measurement, against the "
                                                 "kit's typical Liberty.")
    parser.add_argument("--build", type=pathlib.Path, default=BUILD)
    parser.add_argument("--netlists", type=pathlib.Path, default=NETLISTS)
    parser.add_argument("--jobs", type=int, default=WORKERS)
    args = parser.parse_args(argv)
    table = args.build / "kit_table.md"
    try:
        table.unlink(missing_ok=True)
        if args.jobs < 1:
            raise BenchError(f"--jobs {args.jobs} is not a count of runs")
        corner = spice.load_corners(characterise.CORNERS)[CORNER]
        results = run(corner, args.build, args.netlists, args.jobs)
        text = printout(results, CORNER)
        args.build.mkdir(parents=True, exist_ok=True)
        table.write_text(text + "\n")
    except (BenchError, spice.SpiceError, liberty.LibertyError, characterise.CharacteriseError,
            rules.KitError, OSError) as error:
        print(f"capacitance: {error}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print("capacitance: stopped by SIGINT; no table written", file=sys.stderr)
        return 128 + 2
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

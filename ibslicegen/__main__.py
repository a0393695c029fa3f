# ============================================================================
# __main__.py    command line of the cell generator
# ============================================================================

import argparse
import contextlib
import json
import pathlib
import sys
import time

from . import (block, characterise, compare, flow, geomcheck, interrupt, liberty, logic, measure,
               netlist, placement, rules, spice, template, tracks, verilog)

ERRORS = (block.BlockError, flow.FlowError, geomcheck.CheckError, netlist.NetlistError,
          placement.PlacementError, rules.KitError, rules.RuleError, template.TemplateError,
          tracks.TrackError, characterise.CharacteriseError, liberty.LibertyError,
          logic.LogicError, measure.MeasureError, spice.SpiceError, verilog.VerilogError)

TYPICAL = "tt"

# commands whose solver runs a signal ends
SOLVING = ("build", "bench", "cost")


def library_cells():
    return sorted(path.name[:-len(".cdl.tmpl")] for path in flow.CELLS.glob("*.cdl.tmpl"))


def modelled_cells():
    """Library cells with a combinational function, which the characteriser can model."""
    table = netlist.read_toml(characterise.FUNCTIONS, "function table", logic.LogicError)
    return [name for name in library_cells() if name in table]


def command_cells(args):
    print("\n".join(library_cells()))


def check_kit(args, models=False):
    rule_table = rules.load(args.rules)
    if args.kit != rule_table.kit:
        raise rules.KitError(f"kit {args.kit} is not the rule table's kit {rule_table.kit}")
    root = rules.kit_root(args.kit, args.pdk_root)
    rules.check_sources(rule_table, root)
    if models:
        rules.check_models(rule_table, root)
    return rule_table


def command_build(args):
    check_kit(args)
    cells = chosen_cells(args)
    steps = args.steps.split(",") if args.steps else flow.STEPS
    for step in steps:
        if step not in flow.STEPS:
            raise flow.FlowError(f"unknown step {step}; steps are {', '.join(flow.STEPS)}")
    for name in cells:
        timings = flow.build_cell(name, args.build, steps, args.rules)
        total = sum(timings.values())
        print(f"{name:<14} {total:6.2f} s  " +
              "  ".join(f"{step} {seconds:.2f}" for step, seconds in timings.items()))


def chosen_cells(args, modelled=False):
    cells = args.cells or (modelled_cells() if modelled else library_cells())
    unknown = [name for name in cells if name not in library_cells()]
    if unknown:
        raise flow.FlowError(f"no schematic template for {', '.join(unknown)} in cells/")
    refuse_repeats("cell", cells)
    if modelled:
        sequential = [name for name in cells if name not in modelled_cells()]
        if sequential:
            raise flow.FlowError(f"{', '.join(sequential)} has no combinational function in "
                                 f"{characterise.FUNCTIONS}; sequential cells are not "
                                 f"characterised yet")
    return cells


def refuse_repeats(what, names):
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise flow.FlowError(f"{what} {', '.join(repeated)} given more than once")


def chosen_corners(args):
    table = spice.load_corners(args.corner_table)
    names = args.corners.split(",") if args.corners else list(table)
    unknown = [name for name in names if name not in table]
    if unknown:
        raise spice.SpiceError(f"no corner {', '.join(unknown)} in {args.corner_table}")
    refuse_repeats("corner", names)
    return [table[name] for name in names]


def built_cells(build):
    """Modelled library cells whose schematic this build folder holds."""
    return [name for name in modelled_cells() if (build / "cdl" / f"{name}.cdl").is_file()]


def write_libraries(args, cells, corners, rule_table):
    """Characterise cells at corners; each Liberty also keeps the other built cells."""
    probes = args.build / "char" / "probes.txt"
    for corner in corners:
        liberty.library_path(args.build, corner).unlink(missing_ok=True)
        liberty.record_path(args.build, corner).unlink(missing_ok=True)
    probes.unlink(missing_ok=True)
    others = [name for name in built_cells(args.build) if name not in cells]
    kept = characterise.kept_records(others, corners, args.build, rule_table.models)
    areas = {name: liberty.lef_area(args.build / "lef" / f"{name}.lef")
             for name in [*cells, *others]}
    records = characterise.characterise(cells, corners, args.build, args.jobs, args.pdk_root,
                                        models=rule_table.models)
    files, lines = {}, []
    for corner in corners:
        chosen = [record for record in records + kept if record["corner"]["name"] == corner.name]
        text = liberty.write(corner, chosen, areas, rule_table.models)
        library = liberty.library_path(args.build, corner)
        files[library] = text
        files[liberty.record_path(args.build, corner)] = liberty.record_text(
            args.build, corner, [record["cell"] for record in chosen], text)
        count = sum(record["probes"] for record in records
                    if record["corner"]["name"] == corner.name)
        lines.append(f"{library}  {len(chosen)} cells, {count} probes run")
    write_all(files)
    print("\n".join(lines))
    flow.write_atomic(probes, f"{sum(record['probes'] for record in records)}\n")


def write_all(files):
    """Write every file of a command, or none when one of them fails."""
    try:
        for path, text in files.items():
            flow.write_atomic(path, text)
    except BaseException:
        for path in files:
            path.unlink(missing_ok=True)
        raise


def command_characterise(args):
    rule_table = check_kit(args, models=True)
    write_libraries(args, chosen_cells(args, modelled=True), chosen_corners(args), rule_table)


def command_corner(args):
    rule_table = check_kit(args, models=True)
    corner = spice.new_corner(args.corner_table, args.name, args.process, args.vdd, args.temp)
    cells = built_cells(args.build)
    if not cells:
        raise flow.FlowError(f"{args.build} holds no built cell to characterise")
    write_libraries(args, cells, [corner], rule_table)
    spice.add_corner(args.corner_table, args.name, args.process, args.vdd, args.temp)
    print(f"{args.corner_table}: corner {args.name} added")


def typical_library(args):
    """The typical Liberty, once it is found to be what characterise wrote."""
    table = spice.load_corners(args.corner_table)
    if TYPICAL not in table:
        raise spice.SpiceError(f"{args.corner_table} has no {TYPICAL} corner")
    return liberty.check_library(args.build, table[TYPICAL])


def command_verilog(args):
    cells = chosen_cells(args, modelled=True)
    paths = {name: args.build / "verilog" / f"{name}.v" for name in cells}
    for path in paths.values():
        path.unlink(missing_ok=True)
    library = typical_library(args)
    texts = {}
    for name in cells:
        schematic = netlist.read_cell(args.build / "cdl" / f"{name}.cdl", name)
        function = logic.load(characterise.FUNCTIONS, name, schematic.inputs(),
                              schematic.outputs())
        texts[paths[name]] = verilog.write(name, library, schematic, function)
    write_all(texts)
    print("\n".join(str(path) for path in texts))


def command_compare(args):
    ours = liberty.read(typical_library(args))
    kit = liberty.read(rules.kit_root(rules.DEFAULT_KIT, args.pdk_root) / compare.KIT_LIBRARY)
    print(f"At {liberty.REFERENCE_SLEW * 1000:g} ps input slew and "
          f"{liberty.REFERENCE_LOAD * 1000:g} fF load, typical corner:")
    print(compare.table(ours, kit))


def command_block(args):
    files = block.run_files(args.run, args.top)
    # the block is synthesised against Liberty, so only modelled cells can be in it
    cells = [name for name in block.row_cells(args.config) if name in modelled_cells()]
    counts = block.check_row_cells(files["netlist"], args.top, cells)
    text = block.summary(args.top, counts, block.figures(files["report"]))
    flow.write_atomic(files["summary"], text)
    print(text, end="")


def costing_templates():
    return sorted(path.name[:-len(".cdl.tmpl")] for path in flow.COSTING.glob("*.cdl.tmpl"))


def command_cost(args):
    check_kit(args)
    names = args.cells or costing_templates()
    refuse_repeats("template", names)
    for name in names:
        figures = flow.cost(name, args.rules, route=args.route)
        print(f"{name}: {figures['sites']} sites ({figures['area_um2']:.2f} um2) for "
              f"{figures['columns']} gate columns ({figures['split']} split) of "
              f"{figures['transistors']} transistors, placed and not routed")
        if "route" in figures:
            print(f"  route: {figures['route']}")
        for index, leaf in enumerate(figures["leaves"]):
            print(f"  leaf {index:2d}  {leaf['pairs']:3d} pairs  objective {leaf['objective']:3d}  "
                  f"{leaf['status']}  deterministic time {leaf['deterministic_time']:.5f}  "
                  f"branches {leaf['branches']}  conflicts {leaf['conflicts']}")


def command_bench(args):
    check_kit(args)
    cells = chosen_cells(args)
    rows = []
    for name in cells:
        start = time.perf_counter()
        timings = flow.build_cell(name, args.build, flow.STEPS, args.rules)
        wall = time.perf_counter() - start
        files = flow.paths(args.build, name)
        placed = json.loads(files["place"].read_text())
        routed = json.loads(files["route"].read_text())
        rows.append((name, wall, timings, placed["leaves"], routed["statistics"]))
    costed = [flow.cost(name, args.rules) for name in costing_templates()]

    print("Generation time per cell (s)")
    print(f"  {'cell':<14} {'total':>7} " + " ".join(f"{s:>9}" for s in flow.STEPS))
    for name, wall, timings, _, _ in rows:
        print(f"  {name:<14} {wall:7.2f} " + " ".join(f"{timings[s]:9.3f}" for s in flow.STEPS))
    print()

    # every leaf, the costing templates' too, by size
    leaves = [(name, index, leaf) for name, _, _, found, _ in rows
              for index, leaf in enumerate(found)]
    leaves += [(f"{figures['cell']} (cost)", index, leaf) for figures in costed
               for index, leaf in enumerate(figures["leaves"])]
    print("CP-SAT per leaf, by pairs")
    print(f"  {'pairs':>5} {'cell':<32} {'leaf':>4} {'objective':>9} {'status':>8} "
          f"{'det. time':>9} {'branches':>8} {'conflicts':>9}")
    for name, index, leaf in sorted(leaves, key=lambda item: (item[2]["pairs"], item[0], item[1])):
        print(f"  {leaf['pairs']:5d} {name:<32} {index:4d} {leaf['objective']:9d} "
              f"{leaf['status']:>8} {leaf['deterministic_time']:9.5f} {leaf['branches']:8d} "
              f"{leaf['conflicts']:9d}")
    print()
    print("z3 per cell, by nets")
    print(f"  {'nets':>4} {'cell':<14} {'cost':>5} {'widened':>7} {'rlimit count':>12} "
          f"{'decisions':>9} {'conflicts':>9}")
    for name, _, _, _, stats in sorted(rows, key=lambda item: (item[4]["nets"], item[0])):
        print(f"  {stats['nets']:4d} {name:<14} {stats['cost']:5d} {stats['widened']:7d} "
              f"{stats['rlimit count']:12d} {stats.get('sat decisions', 0):9d} "
              f"{stats.get('sat conflicts', 0):9d}")
    print()
    print("Costing runs, placed and not routed")
    for figures in costed:
        print(f"  {figures['cell']:<26} {figures['sites']:3d} sites, {figures['columns']} gate "
              f"columns ({figures['split']} split), {figures['transistors']} transistors")


def check_options(args):
    jobs = getattr(args, "jobs", None)
    if jobs is not None and jobs < 1:
        raise flow.FlowError(f"--jobs {jobs}: give a count of at least 1")
    route = getattr(args, "route", None)
    if route is not None and route < 1:
        raise flow.FlowError(f"--route {route}: give a resource limit of at least 1")
    build = getattr(args, "build", None)
    if build is not None and build.exists() and not build.is_dir():
        raise flow.FlowError(f"--build {build} is a file, not a folder")


def parser_of():
    parser = argparse.ArgumentParser(prog=".venv/bin/python -m ibslicegen")
    sub = parser.add_subparsers(dest="command", required=True)
    every_cell = "cell names (default: every template in cells/)"

    def kit_options(command):
        command.add_argument("--rules", default=None, type=pathlib.Path,
                             help="rule table file (default: the packaged table)")
        command.add_argument("--kit", default=rules.DEFAULT_KIT,
                             help=f"kit name under PDK_ROOT (default: {rules.DEFAULT_KIT})")
        command.add_argument("--pdk-root", default=None,
                             help="folder that holds the kit (default: $PDK_ROOT)")

    def build_option(command):
        command.add_argument("--build", default="build", type=pathlib.Path,
                             help="build folder (default: build)")

    def corner_table_option(command):
        command.add_argument("--corner-table", default=characterise.CORNERS, type=pathlib.Path,
                             help="corner table file (default: cells/corners.toml)")

    def jobs_option(command):
        command.add_argument("--jobs", default=None, type=int,
                             help="ngspice runs at once, a count (default: one per core)")

    for name, helptext in (("build", "build cells into the build folder"),
                           ("bench", "time every step and report solver statistics")):
        command = sub.add_parser(name, help=helptext)
        command.add_argument("cells", nargs="*", help=every_cell)
        build_option(command)
        kit_options(command)
        if name == "build":
            command.add_argument("--steps", default=None,
                                 help=f"comma-separated step names out of {','.join(flow.STEPS)}"
                                      f" (default: all)")
    sub.add_parser("cells", help="list the cells of the library")
    costing = sub.add_parser("cost", help="place a costing template of cells/costing and "
                                          "report its sites")
    costing.add_argument("cells", nargs="*",
                         help="template names (default: every template of cells/costing)")
    costing.add_argument("--route", type=int, default=None, metavar="RLIMIT",
                         help="also route each placement, with this z3 resource limit "
                              "(a count of z3's resource units, not seconds)")
    kit_options(costing)

    views = sub.add_parser("characterise", help="Liberty of every corner from ngspice runs")
    views.add_argument("cells", nargs="*", help=every_cell)
    views.add_argument("--corners", default=None,
                       help="comma-separated corner names (default: every corner of the table)")
    models = sub.add_parser("verilog", help="Verilog models from the typical Liberty in build/lib")
    models.add_argument("cells", nargs="*", help=every_cell)
    against = sub.add_parser("compare", help="typical figures beside the kit's cells")
    against.add_argument("--pdk-root", default=None,
                         help="folder that holds the kit (default: $PDK_ROOT)")
    corner = sub.add_parser("corner", help="characterise a new corner, then add it to the table")
    corner.add_argument("name", help="corner name, a lower-case word")
    corner.add_argument("--process", required=True, choices=spice.PROCESSES,
                        help="model corner of cornerMOSlv.lib")
    corner.add_argument("--vdd", required=True, type=float, help="supply voltage in V")
    corner.add_argument("--temp", required=True, type=float, help="temperature in degrees C")
    routed = sub.add_parser("block", help="row cells and figures of a routed block")
    routed.add_argument("run", type=pathlib.Path, help="the flow's run folder")
    routed.add_argument("--top", default="ted_pipe_soft",
                        help="top module name (default: ted_pipe_soft)")
    routed.add_argument("--config", default="signoff/ted.toml", type=pathlib.Path,
                        help="sign-off configuration file (default: signoff/ted.toml)")
    for command in (views, models, against, corner):
        build_option(command)
        corner_table_option(command)
    for command in (views, corner):
        jobs_option(command)
        kit_options(command)
    return parser


def main(argv=None):
    args = parser_of().parse_args(argv)
    commands = {"cells": command_cells, "build": command_build, "bench": command_bench,
                "cost": command_cost,
                "characterise": command_characterise, "verilog": command_verilog,
                "corner": command_corner, "compare": command_compare, "block": command_block}
    try:
        check_options(args)
        with interrupt.watched() if args.command in SOLVING else contextlib.nullcontext():
            commands[args.command](args)
    except (characterise.Interrupted, interrupt.Interrupted) as error:
        print(f"ibslicegen: {error}", file=sys.stderr)
        return 128 + error.number
    except (*ERRORS, OSError) as error:
        print(f"ibslicegen: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

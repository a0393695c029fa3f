# ============================================================================
# flow.py    build steps of one row cell
# ============================================================================

import dataclasses
import json
import os
import pathlib
import secrets
import time

import klayout.db as klayout_db

from . import draw, frame, geomcheck, interrupt, lef, netlist, placement, rules, template, tracks
from .netlist import Transistor
from .rules import file_digest, text_digest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
COSTING = CELLS / "costing"
SIZES = CELLS / "sizes.toml"
STEPS = ("schematic", "place", "route", "draw", "check", "lef")

# z3 figures that change from run to run; the rest repeat exactly
VARYING_STATISTICS = ("time", "memory", "max memory", "num allocs")


class FlowError(Exception):
    pass


def paths(build, name):
    build = pathlib.Path(build)
    return {
        "schematic": build / "cdl" / f"{name}.cdl",
        "place": build / "place" / f"{name}.json",
        "route": build / "route" / f"{name}.json",
        "draw": build / "gds" / f"{name}.gds",
        "check": build / "check" / f"{name}.txt",
        "lef": build / "lef" / f"{name}.lef",
    }


def record_path(build, name, step):
    return pathlib.Path(build) / "steps" / f"{name}.{step}.json"


def scratch_for(path, suffix=".part"):
    """A scratch file beside path that no other process or thread can pick."""
    path.parent.mkdir(parents=True, exist_ok=True)

    # mkstemp would fix the mode at 0600, and os.replace keeps it, so the file
    # is made here with the mode that the umask gives
    while True:
        scratch = path.parent / f".{path.name}.{secrets.token_hex(8)}{suffix}"
        try:
            os.close(os.open(scratch, os.O_WRONLY | os.O_CREAT | os.O_EXCL, 0o666))
            return scratch
        except FileExistsError:
            continue


def write_atomic(path, text):
    path = pathlib.Path(path)
    scratch = scratch_for(path)
    try:
        if isinstance(text, bytes):
            scratch.write_bytes(text)
        else:
            scratch.write_text(text)
        os.replace(scratch, path)
    finally:
        scratch.unlink(missing_ok=True)


def need(path, step):
    if not path.exists():
        raise FlowError(f"{path} is missing; run the {step} step first")
    return path


def read_json(path, step):
    try:
        return json.loads(need(path, step).read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise FlowError(f"{path} is not a readable {step} file: {error}") from None


# ----------------------------------------------------------------------------
# Serialised placement and routing
# ----------------------------------------------------------------------------

def device_record(device):
    return None if device is None else dataclasses.asdict(device)


def device_from(record):
    return None if record is None else Transistor(**record)


def columns_to_json(columns, results):
    return {
        "columns": [{"kind": c.kind, "n": c.n, "p": c.p, "gate": c.gate,
                     "n_device": device_record(c.n_device),
                     "p_device": device_record(c.p_device)} for c in columns],
        "leaves": [{"pairs": len(r.chain), "objective": r.objective, "status": r.status,
                    "deterministic_time": round(r.deterministic_time, 6), "branches": r.branches,
                    "conflicts": r.conflicts} for r in results],
    }


def columns_from_json(data, path="placement"):
    try:
        return [placement.Column(c["kind"], c["n"], c["p"], c["gate"],
                                 device_from(c["n_device"]), device_from(c["p_device"]))
                for c in data["columns"]]
    except (KeyError, TypeError, ValueError) as error:
        raise FlowError(f"{path} holds no valid placement ({type(error).__name__} {error})")


def routing_to_json(routing):
    def keyed(table):
        return [[c, r, net] for (c, r), net in sorted(table.items())]
    return {
        "rows": list(routing.rows),
        "metal1": keyed(routing.metal1),
        "metal2": keyed(routing.metal2),
        "vias": sorted([c, r] for c, r in routing.vias),
        "gate_rows": sorted([c, half, r] for (c, half), r in routing.gate_rows.items()),
        "contacts": sorted([c, side, net, rows] for (c, side), (net, rows) in routing.contacts.items()),
        "pins": {port: edge for port, edge in sorted(routing.pins.items())},
        "pieces": dict(sorted(routing.pieces.items())),
        "relaxed": routing.relaxed,
        "statistics": {k: v for k, v in sorted(routing.statistics.items())
                       if k not in VARYING_STATISTICS},
        **({} if routing.tracks is None else {"tracks": list(routing.tracks)}),
    }


def routing_from_json(data, columns, path="routing"):
    try:
        return tracks.Routing(
            columns, tuple(data["rows"]),
            {(c, r): net for c, r, net in data["metal1"]},
            {(c, r): net for c, r, net in data["metal2"]},
            {(c, r) for c, r in data["vias"]},
            {(c, half): r for c, half, r in data["gate_rows"]},
            {(c, side): (net, rows) for c, side, net, rows in data["contacts"]},
            {port: [tuple(node) for node in edge] for port, edge in data["pins"].items()},
            data["pieces"], [tuple(pair) for pair in data["relaxed"]], data["statistics"],
            tuple(data["tracks"]) if "tracks" in data else None)
    except (AttributeError, KeyError, TypeError, ValueError) as error:
        raise FlowError(f"{path} holds no valid routing ({type(error).__name__} {error})")


# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------

def load_context(rule_path=None):
    rule_table = rules.load(rule_path)
    return rule_table, template.build(rule_table)


def step_schematic(name, build, rule_path=None, drive=1):
    rule_table, row = load_context(rule_path)
    template_path = CELLS / f"{name}.cdl.tmpl"
    sizes = netlist.load_sizes(SIZES, name, drive, rule_table.grid)
    text = netlist.fill_template(template_path, sizes)
    header = (f"* {name}.cdl    schematic of {name}, drive {drive}\n"
              f"* Generated by ibslicegen from cells/{name}.cdl.tmpl and cells/sizes.toml.\n")
    cell = netlist.template_cell(text, template_path, name)
    netlist.check_lengths(cell, row.rule["Gat.a"] / 1000, row.max_length / 1000,
                          f"{template_path} with the sizes of {name} in {SIZES}")
    write_atomic(paths(build, name)["schematic"], header + text)


def step_place(name, build, rule_path=None):
    _, row = load_context(rule_path)
    schematic = need(paths(build, name)["schematic"], "schematic")
    cell = netlist.read_cell(schematic, name)
    groups = netlist.sections(netlist.read_text(schematic, "schematic"))
    columns, results = placement.place(cell.transistors, row, kept=cell.ports, sections=groups)
    write_atomic(paths(build, name)["place"], json.dumps(columns_to_json(columns, results), indent=1))


def read_placement(path):
    return columns_from_json(read_json(path, "place"), path)


def read_routing(path, columns):
    return routing_from_json(read_json(path, "route"), columns, path)


def step_route(name, build, rule_path=None):
    _, row = load_context(rule_path)
    files = paths(build, name)
    cell = netlist.read_cell(need(files["schematic"], "schematic"), name)
    routing = tracks.route(cell, read_placement(files["place"]), row)
    write_atomic(files["route"], json.dumps(routing_to_json(routing), indent=1))


def step_draw(name, build, rule_path=None):
    rule_table, row = load_context(rule_path)
    files = paths(build, name)
    routing = read_routing(files["route"], read_placement(files["place"]))
    drawn = draw.draw(name, routing, row, rule_table)
    scratch = scratch_for(files["draw"], ".gds")
    try:
        options = klayout_db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        drawn.layout.write(str(scratch), options)
        os.replace(scratch, files["draw"])
    finally:
        scratch.unlink(missing_ok=True)


def step_check(name, build, rule_path=None):
    rule_table, _ = load_context(rule_path)
    files = paths(build, name)
    report = geomcheck.check(need(files["draw"], "draw"), need(files["schematic"], "schematic"),
                             name, rule_table)
    if not report.clean:
        shown = "; ".join(f"FAIL {finding.rule}: {finding.text} {finding.where}".strip()
                          for finding in report.findings[:3])
        more = len(report.findings) - 3
        raise FlowError(f"geometric check of {files['draw']} found {len(report.findings)} "
                        f"violations: {shown}" + (f"; and {more} more" if more > 0 else ""))
    write_atomic(files["check"], report.text())


def step_lef(name, build, rule_path=None):
    rule_table, _ = load_context(rule_path)
    files = paths(build, name)
    need(files["check"], "check")
    cell = netlist.read_cell(need(files["schematic"], "schematic"), name)
    info = {"ports": cell.ports, "directions": cell.directions, "site": rule_table.site_name}
    write_atomic(files["lef"], lef.write_lef(need(files["draw"], "draw"), name, info, rule_table))


def section_title(text, device):
    """Title of the ruled section that holds a device line."""
    lines = text.splitlines()
    title = None
    for index, line in enumerate(lines):
        if (netlist.RULE_LINE.match(line) and index + 2 < len(lines)
                and netlist.RULE_LINE.match(lines[index + 2])):
            title = lines[index + 1].lstrip("*").strip()
        if line.split()[:1] == [device]:
            return title
    return None


def cost(name, rule_path=None, folder=COSTING, route=None):
    """Placement of a template that is not drawn yet, and the width it needs before routing.

    The width is that of the placed columns at their least spacing; the router may
    widen close pairs of columns, so a drawn cell can come out wider. Given a resource
    limit in route, the placement is also routed and the outcome reported.
    """
    _, row = load_context(rule_path)
    path = pathlib.Path(folder) / f"{name}.cdl.tmpl"
    if not path.is_file():
        raise FlowError(f"no costing template {path}")
    sizes = netlist.load_sizes(SIZES, name, 1, row.grid / 1000)
    text = netlist.fill_template(path, sizes)
    cell = netlist.template_cell(text, path, name)
    try:
        columns, results = placement.place(cell.transistors, row, kept=cell.ports,
                                           sections=netlist.sections(text))
    except placement.SectionError as error:
        title = section_title(text, error.devices[0])
        where = f'section "{title}"' if title else "devices ahead of the first section title"
        raise FlowError(f"{path}, {where}: {error}") from None
    contacts = tracks.contact_plan(cell, columns, row)
    layout = frame.build(columns, row, {index for index, _ in contacts})
    gates = [column for column in columns if column.kind == "gate"]
    figures = {"cell": name, "transistors": len(cell.transistors), "columns": len(gates),
               "split": sum(len(frame.halves(column)) > 1 for column in gates),
               "sites": layout.width // row.site, "width_um": layout.width / 1000,
               "area_um2": layout.width * row.height / 1e6,
               "leaves": columns_to_json(columns, results)["leaves"]}
    if route:
        try:
            routing = tracks.route(cell, columns, row, rlimit=route)
        except tracks.TrackError as error:
            figures["route"] = str(error)
        else:
            drawn = tracks.drawn_frame(routing, row)
            figures["route"] = (f"routed in {drawn.width // row.site} sites, "
                                f"{routing.statistics['widened']} pairs widened, rlimit count "
                                f"{routing.statistics['rlimit count']}")
    return figures


RUNNERS = {"schematic": step_schematic, "place": step_place, "route": step_route,
           "draw": step_draw, "check": step_check, "lef": step_lef}

# outputs of earlier steps that each step reads
READS = {
    "schematic": (),
    "place":     ("schematic",),
    "route":     ("schematic", "place"),
    "draw":      ("place", "route"),
    "check":     ("draw", "schematic"),
    "lef":       ("check", "draw", "schematic"),
}

# what an error of each step is reported against
BLAMED = {"schematic": "template", "place": "schematic", "route": "place", "draw": "route",
          "check": "draw", "lef": "draw"}

STEP_ERRORS = (FlowError, draw.DrawError, geomcheck.CheckError, lef.LefError,
               netlist.NetlistError, placement.PlacementError, rules.KitError, rules.RuleError,
               template.TemplateError, tracks.TrackError)


# ----------------------------------------------------------------------------
# Step records
# ----------------------------------------------------------------------------

class CellBuild:
    """Steps of one cell, each refusing inputs that its earlier steps did not write."""

    def __init__(self, name, build, rule_path=None, drive=1):
        self.name = name
        self.build = pathlib.Path(build)
        self.rule_path = pathlib.Path(rule_path or rules.DEFAULT_TABLE)
        self.drive = drive
        self.files = paths(build, name)
        self.current = {}

    def sources(self, step):
        return ("template", "sizes", "rules") if step == "schematic" else ("rules",)

    def describe(self, label):
        if label in self.files:
            return str(self.files[label])
        if label == "template":
            return str(CELLS / f"{self.name}.cdl.tmpl")
        if label == "sizes":
            return f"sizes of {self.name} in {SIZES}"
        return f"rule table {self.rule_path}"

    def digest(self, label):
        """Digest of an input as it stands now; step outputs are checked back to the sources."""
        if label not in self.current:
            if label in self.files:
                self.verify(label)
            elif label == "template":
                self.current[label] = file_digest(CELLS / f"{self.name}.cdl.tmpl")
            elif label == "sizes":
                sizes = netlist.load_sizes(SIZES, self.name, self.drive)
                self.current[label] = text_digest(json.dumps(sizes, sort_keys=True))
            else:
                self.current[label] = file_digest(self.rule_path)
        return self.current[label]

    def verify(self, step):
        output = need(self.files[step], step)
        path = record_path(self.build, self.name, step)
        try:
            record = json.loads(path.read_text())
            inputs = dict(record["inputs"])
            written = record["output"]
        except (OSError, ValueError, KeyError, TypeError):
            raise FlowError(f"{output} has no readable record in {path}; "
                            f"run the {step} step again") from None
        if sorted(inputs) != sorted(READS[step] + self.sources(step)):
            raise FlowError(f"{path} records other inputs than the {step} step reads; "
                            f"run the {step} step again")
        if file_digest(output) != written:
            raise FlowError(f"{output} differs from what the {step} step wrote; "
                            f"run the {step} step again")
        self.current[step] = written
        for label, digest in inputs.items():
            if self.digest(label) != digest:
                raise FlowError(f"{output} was made from another {self.describe(label)}; "
                                f"run the {step} step again")

    def run(self, step, runner):
        inputs = {label: self.digest(label) for label in READS[step] + self.sources(step)}
        self.current.pop(step, None)
        runner(self.name, self.build, self.rule_path)
        output = self.files[step]
        self.current[step] = file_digest(output)
        record = {"cell": self.name, "step": step, "output": self.current[step],
                  "inputs": inputs}
        write_atomic(record_path(self.build, self.name, step),
                     json.dumps(record, indent=1, sort_keys=True) + "\n")


def remove_outputs(name, build, steps):
    """Drop what a failed build of this cell wrote, so nothing stale looks done."""
    files = paths(build, name)
    for step in steps:
        for path in (record_path(build, name, step), files[step]):
            try:
                path.unlink()
            except (FileNotFoundError, NotADirectoryError):
                pass


def build_cell(name, build, steps=STEPS, rule_path=None):
    """Run the steps of one cell; on any failure remove what they wrote and raise FlowError."""
    cell = CellBuild(name, build, rule_path)
    timings = {}
    try:
        for step in steps:
            interrupt.check()
            start = time.perf_counter()
            cell.run(step, RUNNERS[step])
            timings[step] = time.perf_counter() - start
    except interrupt.Interrupted as error:
        remove_outputs(name, build, steps)
        raise interrupt.Interrupted(error.number, f"{name}, {step} step: {error}; the outputs "
                                                  f"of its steps are removed") from None
    except STEP_ERRORS as error:
        remove_outputs(name, build, steps)
        text = str(error)
        named = any(str(place) in text for place in
                    (f"{CELLS}/", f"{pathlib.Path(build)}/", SIZES, cell.rule_path))
        where = "" if named else f" on {cell.describe(BLAMED[step])}"
        raise FlowError(f"{name}, {step} step{where}: {text}") from None
    except OSError as error:
        remove_outputs(name, build, steps)
        where = error.filename or cell.describe(BLAMED[step])
        raise FlowError(f"{name}, {step} step: cannot use {where}: "
                        f"{error.strerror or error}") from None
    return timings

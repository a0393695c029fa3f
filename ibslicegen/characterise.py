# ============================================================================
# characterise.py    timing, power and leakage tables from ngspice
# ============================================================================

import concurrent.futures
import contextlib
import dataclasses
import json
import os
import pathlib
import shutil
import signal
import threading

from . import logic, measure, netlist, rules, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
FUNCTIONS = ROOT / "cells" / "functions.toml"
CORNERS = ROOT / "cells" / "corners.toml"

# index grids and thresholds of the kit's Liberty (ns, pF, share of VDD)
SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
THRESHOLDS = {"delay": 0.5, "slew": (0.2, 0.8)}

# Each edge starts after LEAD and gets SETTLE plus SETTLE_PER_PF of the load
# to come to rest within SETTLED of its rail before the next edge starts.
LEAD = 0.1e-9
SETTLE = 1.5e-9
SETTLE_PER_PF = 30e-9
SETTLED = 0.01
GAP = 1e-12

# Largest time step: a hundredth of the fastest output ramp that the load
# allows, kept from 1 to 20 ps. The input ramp does not set it, because the
# output stage keeps the output edge short behind a slow input at a light
# load. The fastest edges of the built cells run about 5 ns/pF from 0 to 100 %.
STEP_SHARE = 0.01
OUTPUT_RAMP_PER_PF = 4e-9
STEP_LIMITS = (1e-12, 20e-12)

# slew rows run as separate jobs, so that one arc spreads over the pool
ROW_GROUPS = ((0, 1), (2, 3), (4, 5), (6,))

STOP_SIGNALS = (signal.SIGINT, signal.SIGTERM)

# raised whenever the fields of a record change, so older records are not kept
RECORD_FORMAT = 4

# the command that remakes an extracted netlist
EXTRACT = "signoff extract signoff/ted.toml"


class CharacteriseError(Exception):
    pass


class Interrupted(CharacteriseError):
    def __init__(self, number):
        self.number = number
        super().__init__(f"stopped by {signal.Signals(number).name}; no Liberty written")


@dataclasses.dataclass(frozen=True)
class Job:
    cell: str
    corner: spice.Corner
    kind: str              # "arc" or "leakage"
    ports: tuple
    inputs: tuple
    outputs: tuple
    pin: str = ""
    output: str = ""
    side: tuple = ()       # (input, value) pairs held during the arc
    sense: str = ""        # "positive" or "negative"
    rows: tuple = ()       # slew indices of the grid
    netlist: str = ""
    folder: str = ""

    def label(self):
        if self.kind == "leakage":
            return "leakage"
        held = "".join(f"_{name}{value}" for name, value in self.side)
        rows = "".join(str(i) for i in self.rows)
        return f"{self.output}_from_{self.pin}{held}_slews{rows}"


# ----------------------------------------------------------------------------
# Grid points
# ----------------------------------------------------------------------------

def ramp(slew):
    """Full ramp (s) of a straight input edge whose 20 to 80 % slew is slew (ns)."""
    low, high = THRESHOLDS["slew"]
    return slew * 1e-9 / (high - low)


def segment(slew, load):
    return ramp(slew) + SETTLE + SETTLE_PER_PF * load


def max_step(load):
    low, high = STEP_LIMITS
    return min(max(OUTPUT_RAMP_PER_PF * load * STEP_SHARE, low), high)


def points(rows=None):
    rows = range(len(SLEWS)) if rows is None else rows
    return [(i, j) for i in rows for j in range(len(LOADS))]


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def source_name(pin):
    return f"vin_{pin.lower()}"


def load_name(output):
    return f"cload_{output.lower()}"


def circuit(job, pdk_root=None):
    corner = job.corner
    lines = spice.header(f"{job.cell} {job.label()} at {corner.name}", corner, job.netlist,
                         pdk_root)
    lines += [f"vdd VDD 0 {corner.vdd:g}", "vss VSS 0 0"]
    held = dict(job.side)
    for pin in job.inputs:
        if pin == job.pin:
            lines.append(f"{source_name(pin)} {pin} 0 pulse(0 {corner.vdd:g} 0 1p 1p 1n 1)")
        else:
            level = corner.vdd if held.get(pin) else 0
            lines.append(f"{source_name(pin)} {pin} 0 dc {level:g}")
    for output in job.outputs:
        lines.append(f"{load_name(output)} {output} 0 {LOADS[0]:g}p")
    lines.append(f"xdut {' '.join(job.ports)} {job.cell}")
    return lines


def arc_deck(job, pdk_root=None):
    vdd = job.corner.vdd
    lines = circuit(job, pdk_root) + spice.control_start(pdk_root)
    vectors = f"v({job.pin}) v({job.output}) i(vdd) i({source_name(job.pin)})"
    for i, j in points(job.rows):
        edge, width = ramp(SLEWS[i]), segment(SLEWS[i], LOADS[j]) - ramp(SLEWS[i])
        stop = 2 * (LEAD + segment(SLEWS[i], LOADS[j]))
        lines += [
            f"alter {load_name(job.output)} = {LOADS[j]:g}p",
            f"alter @{source_name(job.pin)}[pulse] = "
            f"[ 0 {vdd:g} {LEAD!r} {edge!r} {edge!r} {width!r} 1 ]",
            f"save {vectors}",
            f"tran 1p {stop!r} 0 {max_step(LOADS[j])!r}",
            f"wrdata point_{i}_{j} {vectors}",
            "destroy all",
        ]
    return "\n".join(lines + [".endc", ".end", ""])


def leakage_deck(job, function, pdk_root=None):
    vdd = job.corner.vdd
    lines = circuit(job, pdk_root) + spice.control_start(pdk_root)
    for index, state in enumerate(function.states()):
        lines += [f"alter {source_name(pin)} dc = {vdd if value else 0:g}"
                  for pin, value in state.items()]
        # inputs held high feed gate and junction leakage too
        sources = ["vdd"] + [source_name(pin) for pin, value in state.items() if value]
        drawn = " + ".join(f"i({name})" for name in sources)
        lines += ["op", f"let power = -{vdd:g} * ({drawn})", f'echo "leakage {index} $&power"',
                  "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

# The window ends at the input's delay threshold, so the figure is the capacitor
# that gives the driving cell the same delay. Later charge, such as the Miller
# charge of a first stage that switches late, does not delay the driver.
def input_capacitance(time, source, drive, vdd, start, rising, length, pin):
    """Capacitance (pF) of an input edge that starts at start and lasts length:
    the charge its source delivers up to the delay threshold, over the swing
    to that threshold."""
    level = THRESHOLDS["delay"] * vdd
    before = 0.0 if rising else vdd
    measure.settled(time, source, before, SETTLED * vdd, start, f"{pin} at the start of its edge")
    try:
        middle = measure.crossing(time, source, level, rising, start, start + length)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{pin} within its ramp: {error}") from None
    return abs(measure.integral(time, drive, start, middle)) / abs(level - before) * 1e12


def measure_point(job, data, slew, load):
    """Figures of the input's rising and falling edge at one grid point."""
    vdd = job.corner.vdd
    time = data["time"]
    source, target = data[f"v({job.pin})"], data[f"v({job.output})"]
    supply, drive = data["i(vdd)"], data[f"i({source_name(job.pin)})"]
    power = -vdd * supply
    width = segment(slew, load)
    follows = job.sense == "positive"
    figures = {}
    for source_rising, start in ((True, LEAD), (False, LEAD + width)):
        stop = start + width
        target_rising = source_rising == follows
        before = 0.0 if target_rising else vdd
        measure.settled(time, target, before, SETTLED * vdd, start,
                        f"{job.output} before the edge")
        measure.settled(time, target, vdd - before, SETTLED * vdd, stop,
                        f"{job.output} at the end of the edge")
        found = measure.edge(time, source, target, vdd, THRESHOLDS, source_rising,
                             target_rising, start, stop)
        # resting power just ahead of this edge and of the next one
        resting = (measure.value_at(time, power, start - GAP)
                   + measure.value_at(time, power, stop - GAP)) / 2
        energy = measure.integral(time, power, start, stop) - resting * (stop - start)
        if target_rising:
            # the supply's share of the charge now held by the load
            swing = measure.value_at(time, target, stop) - measure.value_at(time, target, start)
            energy -= load * 1e-12 * vdd * swing
        found["energy"] = energy * 1e12
        found["capacitance"] = input_capacitance(time, source, drive, vdd, start,
                                                 source_rising, ramp(slew), job.pin)
        found["delay"] *= 1e9
        found["slew"] *= 1e9
        figures["rise" if target_rising else "fall"] = found
    return figures


def run_arc(job, pdk_root=None, runs=None):
    folder = pathlib.Path(job.folder)
    spice.run(arc_deck(job, pdk_root), folder, runs)
    names = [f"v({job.pin})", f"v({job.output})", "i(vdd)", f"i({source_name(job.pin)})"]
    table = {}
    for i, j in points(job.rows):
        path = folder / f"point_{i}_{j}"
        try:
            table[(i, j)] = measure_point(job, spice.read_table(path, names), SLEWS[i], LOADS[j])
        except measure.MeasureError as error:
            raise CharacteriseError(f"{job.cell} {job.label()} at {job.corner.name}, slew "
                                    f"{SLEWS[i]} ns, load {LOADS[j]} pF: {error}")
        path.unlink()
    return {"probes": len(table), "points": table}


def run_leakage(job, function, pdk_root=None, runs=None):
    log = spice.run(leakage_deck(job, function, pdk_root), job.folder, runs)
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "leakage":
            try:
                found[int(words[1])] = float(words[2]) * 1e12
            except ValueError:
                raise CharacteriseError(f"{job.folder}: unreadable leakage line {line!r}")
    states = function.states()
    if sorted(found) != list(range(len(states))):
        raise CharacteriseError(f"{job.folder}: leakage of {len(found)} of {len(states)} "
                                f"states found in the ngspice log")
    return {"probes": len(states),
            "states": [(logic.when_text(state), found[index])
                       for index, state in enumerate(states)]}


def run_job(job, function, pdk_root=None, runs=None):
    if job.kind == "leakage":
        return run_leakage(job, function, pdk_root, runs)
    return run_arc(job, pdk_root, runs)


# ----------------------------------------------------------------------------
# Extracted netlists against their schematics
# ----------------------------------------------------------------------------

def device_widths(devices):
    """Total width of the devices of each kind, gate, diffusion pair, bulk and length.

    Fingers that the layout draws side by side add up to the one schematic device
    they come from.
    """
    widths = {}
    for kind, gate, ends, bulk, length, width in devices:
        key = (kind, gate, tuple(sorted(ends)), bulk, round(length, 4))
        widths[key] = widths.get(key, 0.0) + width
    return {key: round(width, 4) for key, width in widths.items()}


def device_size(params, line):
    """Length and total width (um) of one extracted device, or None."""
    try:
        length = netlist.parse_length(params["l"], line)
        width = netlist.parse_length(params["w"], line)
        count = float(params.get("m", "1"))
    except (KeyError, ValueError, netlist.NetlistError):
        return None
    if min(length, width, count) <= 0:
        return None
    return length, width * count


def extracted_devices(path, name):
    """MOS devices of the subcircuit name in an extracted netlist; parasitics are passed over."""
    devices, inside = [], False
    for line in netlist.joined_lines(netlist.read_text(path, "extracted netlist")):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == name
        elif keyword.startswith(".ends"):
            inside = False
        elif inside and keyword[0] in "xm":
            if len(words) < 6 or words[5] not in netlist.DEVICE_KINDS:
                raise CharacteriseError(f"{path}: {words[0]} is none of the MOS devices "
                                        f"{', '.join(netlist.DEVICE_KINDS)}: {line}")
            size = device_size(dict(word.lower().partition("=")[::2] for word in words[6:]),
                               line)
            if size is None:
                raise CharacteriseError(f"{path}: cannot read the size of {words[0]}: {line}")
            devices.append((netlist.DEVICE_KINDS[words[5]], words[2], (words[1], words[3]),
                            words[4], *size))
        elif inside and keyword[0] not in "cr":
            raise CharacteriseError(f"{path}: cannot read line: {line}")
    return devices


def check_extracted(build, name, schematic=None):
    """The extracted netlist of name, if its ports and devices are those of build/cdl."""
    build = pathlib.Path(build)
    source = build / "cdl" / f"{name}.cdl"
    schematic = schematic or netlist.read_cell(source, name)
    extracted = build / "extracted" / f"{name}.spice"
    if not extracted.is_file():
        raise CharacteriseError(f"{extracted} is missing; run signoff extract first")
    remake = f"run {EXTRACT} {name}"

    # decks instantiate the extracted cell by position
    ports = netlist.subckt_ports(extracted, name)
    if ports != schematic.ports:
        raise CharacteriseError(f"{extracted} lists the ports of {name} as {' '.join(ports)}, "
                                f"but its schematic as {' '.join(schematic.ports)}; {remake}")

    drawn = device_widths(extracted_devices(extracted, name))
    wanted = device_widths((device.kind, device.gate, device.diffusion_nets(), device.bulk,
                            device.length, device.width) for device in schematic.transistors)
    for key in sorted(set(drawn) | set(wanted)):
        if drawn.get(key) != wanted.get(key):
            kind, gate, ends, _, length = key
            raise CharacteriseError(
                f"{extracted} was not extracted from the layout of {source}: {kind} devices "
                f"on gate {gate} between {' and '.join(ends)} with L {length:g} um are "
                f"{wanted.get(key, 0):g} um wide in the schematic and {drawn.get(key, 0):g} um "
                f"in the netlist; {remake}")
    return extracted


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

def cell_jobs(name, corner, build, functions=FUNCTIONS):
    build = pathlib.Path(build)
    schematic = netlist.read_cell(build / "cdl" / f"{name}.cdl", name)
    extracted = check_extracted(build, name, schematic)
    function = logic.load(functions, name, schematic.inputs(), schematic.outputs())
    base = dict(cell=name, corner=corner, ports=tuple(schematic.ports),
                inputs=tuple(schematic.inputs()), outputs=tuple(schematic.outputs()),
                netlist=str(extracted))
    folder = build / "char" / corner.name / name
    jobs = [Job(kind="leakage", folder=str(folder / "leakage"), **base)]
    for output, pin, _, states in function.arcs():
        for side, sense in states:
            for rows in ROW_GROUPS:
                job = Job(kind="arc", pin=pin, output=output, side=tuple(side.items()),
                          sense=sense, rows=rows, **base)
                jobs.append(dataclasses.replace(job, folder=str(folder / job.label())))
    return function, jobs


def tables(job_results):
    """Slowest side state at every grid point, for each output edge; the input
    capacitance of each input edge, the largest mean over the grid of any side
    state, and its range over the grid and side states."""
    states = {}
    for job, result in job_results:
        states.setdefault(job.side, {}).update(result["points"])

    # input capacitance first, which names a grid point that no job holds
    capacitance = {"rise": 0.0, "fall": 0.0}
    spread = {"rise": [], "fall": []}
    grids = {}
    for job, result in job_results:
        for point, figures in result["points"].items():
            for edge, found in figures.items():
                # the input edge that made this output edge
                rising_input = (edge == "rise") == (job.sense == "positive")
                side = "rise" if rising_input else "fall"
                spread[side].append(found["capacitance"])
                grids.setdefault((job.side, side), {})[point] = found["capacitance"]
    for (_, side), grid in grids.items():
        capacitance[side] = max(capacitance[side], grid_mean(grid, f"{side} input"))

    merged = {}
    for edge in ("rise", "fall"):
        for key in ("delay", "slew", "energy"):
            merged[f"{edge}_{key}"] = [[None] * len(LOADS) for _ in SLEWS]
    for point in points():
        i, j = point
        for edge in ("rise", "fall"):
            candidates = [found[point][edge] for found in states.values()]
            chosen = measure.slowest(candidates)
            for key in ("delay", "slew", "energy"):
                merged[f"{edge}_{key}"][i][j] = chosen[key]
    ranges = {side: [min(values), max(values)] for side, values in spread.items()}
    return merged, capacitance, ranges


def grid_mean(grid, what):
    """Mean of a figure over every point of the grid, which must all be there."""
    missing = sorted(set(points()) - set(grid))
    if missing:
        raise CharacteriseError(f"capacitance of the {what} lacks {len(missing)} of "
                                f"{len(points())} grid points, first slew {SLEWS[missing[0][0]]} "
                                f"ns, load {LOADS[missing[0][1]]} pF")
    return sum(grid[point] for point in points()) / len(points())


def assemble(name, corner, function, jobs, results):
    record = {"cell": name, "corner": dataclasses.asdict(corner),
              "slews": list(SLEWS), "loads": list(LOADS),
              "probes": sum(result["probes"] for result in results),
              "leakage": [], "arcs": [], "pins": {}}
    by_arc = {}
    for job, result in zip(jobs, results):
        if job.kind == "leakage":
            record["leakage"] = result["states"]
        else:
            by_arc.setdefault((job.output, job.pin), []).append((job, result))
    for output, pin, unate, _ in function.arcs():
        merged, capacitance, ranges = tables(by_arc[(output, pin)])
        record["arcs"].append({"output": output, "pin": pin, "unate": unate, **merged})
        figures = record["pins"].setdefault(pin, {})
        for side in ("rise", "fall"):
            figures[f"{side}_capacitance"] = max(figures.get(f"{side}_capacitance", 0.0),
                                                 capacitance[side])
            low, high = figures.get(f"{side}_capacitance_range", ranges[side])
            figures[f"{side}_capacitance_range"] = [min(low, ranges[side][0]),
                                                    max(high, ranges[side][1])]
    record["functions"] = {output: logic.liberty_text(tree)
                           for output, tree in function.outputs.items()}
    return record


def record_path(build, corner, name):
    return pathlib.Path(build) / "char" / corner.name / f"{name}.json"


def content_digest(record):
    body = {key: value for key, value in record.items() if key != "digest"}
    return rules.text_digest(json.dumps(body, sort_keys=True))


def seal(record):
    """The record with the digest of its own content, so that an edit shows."""
    return {**record, "digest": content_digest(record)}


def read_record(build, corner, name):
    """One cell's record as characterise wrote it, or CharacteriseError naming the file."""
    path = record_path(build, corner, name)
    hint = f"characterise {name} --corners {corner.name} remakes it"
    try:
        record = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CharacteriseError(f"{path} is not a readable record: {error}; {hint}") from None
    if not isinstance(record, dict) or record.get("format") != RECORD_FORMAT:
        raise CharacteriseError(f"{path} was written by another version of the "
                                f"characteriser; {hint}")
    if record.get("digest") != content_digest(record):
        raise CharacteriseError(f"{path} differs from what characterise wrote; {hint}")
    return record


def kept_records(names, corners, build, models=None):
    """Records of cells left out of this run, made from today's netlist and model files."""
    kept = []
    for corner in corners:
        for name in names:
            path = record_path(build, corner, name)
            hint = f"characterise {name} --corners {corner.name} remakes it"
            if not path.exists():
                raise CharacteriseError(f"the {corner.name} Liberty would lack {name}, which has "
                                        f"no record {path}; {hint}")
            record = read_record(build, corner, name)
            if record.get("corner") != dataclasses.asdict(corner):
                raise CharacteriseError(f"{path} was made at another {corner.name} corner; {hint}")
            extracted = check_extracted(build, name)
            if record.get("netlist") != rules.file_digest(extracted):
                raise CharacteriseError(f"{path} was made from another netlist than {extracted}; "
                                        f"{hint}")
            if record.get("models") != models:
                raise CharacteriseError(f"{path} was made with other model files than the rule "
                                        f"table records; {hint}")
            kept.append(record)
    return kept


@contextlib.contextmanager
def signals_stop():
    """SIGINT and SIGTERM raise Interrupted while the pool runs."""
    def handler(number, frame):
        raise Interrupted(number)

    previous = {}
    if threading.current_thread() is threading.main_thread():
        previous = {number: signal.signal(number, handler) for number in STOP_SIGNALS}
    try:
        yield
    finally:
        for number, action in previous.items():
            signal.signal(number, action)


def stop(pool, runs):
    """Cancel the jobs not started, end the ngspice runs and wait for the threads."""
    if threading.current_thread() is threading.main_thread():
        for number in STOP_SIGNALS:
            signal.signal(number, signal.SIG_IGN)
    pool.shutdown(wait=False, cancel_futures=True)
    runs.stop()
    pool.shutdown(wait=True)


def characterise(cells, corners, build, workers=None, pdk_root=None, functions=FUNCTIONS,
                 models=None):
    """Run every job of every cell and corner in a pool; write one record per cell."""
    build = pathlib.Path(build)
    plan = []
    for corner in corners:
        for name in cells:
            function, jobs = cell_jobs(name, corner, build, functions)
            shutil.rmtree(build / "char" / corner.name / name, ignore_errors=True)
            record_path(build, corner, name).unlink(missing_ok=True)
            plan.append((name, corner, function, jobs))
    workers = workers or len(os.sched_getaffinity(0))

    # Threads suffice, because each job waits on its own ngspice process, and
    # the pool's runs can then be ended together on a signal or a failure.
    runs = spice.Runs()
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=workers)
    submitted = {}
    with signals_stop():
        try:
            for name, corner, function, jobs in plan:
                for job in jobs:
                    submitted[job] = pool.submit(run_job, job, function, pdk_root, runs)
            owner = {future: job for job, future in submitted.items()}
            for count, future in enumerate(concurrent.futures.as_completed(owner), 1):
                if future.exception() is not None:
                    raise future.exception()
                job = owner[future]
                print(f"characterise {count:4d} of {len(owner)}  {job.corner.name}  "
                      f"{job.cell}  {job.label()}", flush=True)
        except BaseException as error:
            stop(pool, runs)
            if isinstance(error, (spice.SpiceError, logic.LogicError, measure.MeasureError)):
                raise CharacteriseError(str(error)) from None
            raise
        pool.shutdown()

    records = []
    for name, corner, function, jobs in plan:
        results = [submitted[job].result() for job in jobs]
        record = assemble(name, corner, function, jobs, results)
        record["format"] = RECORD_FORMAT
        record["netlist"] = rules.file_digest(build / "extracted" / f"{name}.spice")
        record["models"] = models
        record = seal(record)
        record_path(build, corner, name).write_text(json.dumps(record, indent=1))
        records.append(record)
    return records

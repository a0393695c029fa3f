# ============================================================================
# spice.py    corners, kit models and ngspice runs
# ============================================================================

import dataclasses
import os
import pathlib
import re
import shutil
import subprocess
import threading
import tomllib

import numpy

from . import netlist, rules

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
MODELS = rules.KITS[rules.DEFAULT_KIT]["models"]
OSDI = rules.KITS[rules.DEFAULT_KIT]["osdi"]

# ngspice keeps going after most errors, so its log is searched for them
FAULTS = re.compile(r"^\s*(error|fatal|.*\bsimulation\(s\) aborted|.*\bno such vector)",
                    re.IGNORECASE)


class SpiceError(Exception):
    pass


class Stopped(SpiceError):
    pass


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    def library(self):
        """Liberty library name in the kit's pattern, ted_tt_1p20V_25C."""
        volts = f"{self.vdd:.2f}".replace(".", "p")
        degrees = f"{self.temp:g}".replace("-", "m").replace(".", "p")
        return f"ted_{self.name}_{volts}V_{degrees}C"


def load_corners(path):
    path = pathlib.Path(path)
    return corners_of(netlist.read_toml(path, "corner table", SpiceError), path)


def corners_of(table, path):
    corners = {}
    for name, entry in table.items():
        if not re.fullmatch(r"[a-z][a-z0-9]*", name) or not isinstance(entry, dict):
            raise SpiceError(f"{path}: corner {name!r} must be a lower-case word with a table")
        if sorted(entry) != ["process", "temp", "vdd"]:
            raise SpiceError(f"{path}: corner {name} must give exactly process, vdd and temp")
        if entry["process"] not in PROCESSES:
            raise SpiceError(f"{path}: corner {name} has process {entry['process']!r}; "
                             f"known are {', '.join(PROCESSES)}")
        for key, low, high in (("vdd", 0.5, 1.65), ("temp", -55, 175)):
            value = entry[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not low <= value <= high:
                raise SpiceError(f"{path}: corner {name} {key} {value!r} is not a number "
                                 f"from {low} to {high}")
        corners[name] = Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]))
    if not corners:
        raise SpiceError(f"corner table {path} holds no corner")
    return corners


def corner_row(name, process, vdd, temp):
    return f"\n[{name}]\nprocess = \"{process}\"\nvdd     = {vdd:g}\ntemp    = {temp:g}\n"


def new_corner(path, name, process, vdd, temp):
    """The corner that add_corner would append, refused as add_corner would refuse it."""
    path = pathlib.Path(path)
    corners = load_corners(path)
    text = path.read_text()
    if name in corners:
        raise SpiceError(f"{path} already has corner {name}")
    try:
        table = tomllib.loads(text + corner_row(name, process, vdd, temp))
    except tomllib.TOMLDecodeError as problem:
        raise SpiceError(f"{path}: corner {name} does not make a valid table: {problem}")
    return corners_of(table, path)[name]


def add_corner(path, name, process, vdd, temp):
    """Append one corner to the table, refusing a name it has or values it would refuse."""
    path = pathlib.Path(path)
    new_corner(path, name, process, vdd, temp)
    text = path.read_text() + corner_row(name, process, vdd, temp)
    scratch = path.with_name(f"{path.name}.{os.getpid()}.part")
    scratch.write_text(text)
    try:
        os.replace(scratch, path)
    finally:
        scratch.unlink(missing_ok=True)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def kit_files(pdk_root=None):
    """Model library and OSDI files, from PDK_ROOT and the kit's own name."""
    root = rules.kit_root(rules.DEFAULT_KIT, pdk_root)
    models, osdi = root / MODELS, [root / name for name in OSDI]
    for path in (models, *osdi):
        if not path.is_file():
            raise SpiceError(f"kit file {path} is missing")
    return models, osdi


def header(title, corner, extracted, pdk_root=None):
    models, _ = kit_files(pdk_root)
    return [
        f"* {title}",
        f".lib {models} mos_{corner.process}",
        f".include {pathlib.Path(extracted).resolve()}",
        f".temp {corner.temp:g}",
        # Gear integration, because the trapezoidal rule rings in the supply
        # current at coarse steps and moves the integrated energy
        ".options method=gear reltol=1e-4 trtol=1",
    ]


def control_start(pdk_root=None):
    _, osdi = kit_files(pdk_root)
    return [
        ".control",
        *(f"pre_osdi {path}" for path in osdi),
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
    ]


class Runs:
    """ngspice processes of one pool, which stop() ends together."""

    def __init__(self):
        self.lock = threading.Lock()
        self.live = set()
        self.stopped = False

    def start(self, folder, environment):
        with self.lock:
            if self.stopped:
                raise Stopped(f"not started in {folder}: the runs were stopped")
            process = subprocess.Popen(["ngspice", "-b", "-n", "deck.sp"], cwd=folder,
                                       stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                                       text=True, env=environment)
            self.live.add(process)
            return process

    def finish(self, process):
        with self.lock:
            self.live.discard(process)

    def stop(self):
        """Kill every live run and refuse new ones."""
        with self.lock:
            self.stopped = True
            for process in self.live:
                process.kill()


def run(deck, folder, runs=None):
    """Run one deck in its own folder and return the log, failing on any ngspice error."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    runs = runs or Runs()
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    process = runs.start(folder, environment)
    try:
        stdout, stderr = process.communicate()
    finally:
        runs.finish(process)
    if runs.stopped:
        raise Stopped(f"ngspice in {folder} was stopped")
    log = stdout + stderr
    (folder / "ngspice.log").write_text(log)
    faults = [line.strip() for line in log.splitlines() if FAULTS.match(line)]
    if process.returncode != 0 or faults:
        first = faults[0] if faults else f"exit status {process.returncode}"
        raise SpiceError(f"ngspice failed in {folder}: {first}")
    return log


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise SpiceError(f"simulation output {path} is missing")
    if len(lines) < 3:
        raise SpiceError(f"simulation output {path} holds no data")
    columns = lines[0].split()
    expected = ["time", *names]
    if columns != expected:
        raise SpiceError(f"{path} has columns {columns}, expected {expected}")
    rows = [line.split() for line in lines[1:]]
    if any(len(row) != len(expected) for row in rows):
        raise SpiceError(f"{path}: rows of unequal length")
    try:
        data = numpy.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise SpiceError(f"{path}: unreadable number: {error}")
    if not numpy.isfinite(data).all():
        raise SpiceError(f"{path}: non-finite values")
    return {name: data[:, index] for index, name in enumerate(expected)}

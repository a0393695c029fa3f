# ============================================================================
# block.py    row cells and figures of a routed block
# ============================================================================

import json
import math
import pathlib
import re

from .netlist import read_toml


class BlockError(Exception):
    pass


PLATFORM = "ihp-sg13g2"


def run_files(run, top):
    run = pathlib.Path(run)
    return {
        "netlist": run / "results" / PLATFORM / top / "base" / "6_final.v",
        "report": run / "logs" / PLATFORM / top / "base" / "6_report.json",
        "summary": run.parent / f"{top}.txt",
    }


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise BlockError(f"{path}: {error.strerror}") from None


# ----------------------------------------------------------------------------
# Row cells of a sign-off configuration
# ----------------------------------------------------------------------------

def row_cells(config):
    table = read_toml(config, "sign-off configuration", BlockError)
    library = table.get("library")
    cells = library.get("cells") if isinstance(library, dict) else None
    if not isinstance(cells, list) or not cells or not all(isinstance(name, str) for name in cells):
        raise BlockError(f"{config}: [library] lists no cells")
    entries = table.get("cell", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise BlockError(f"{config}: [[cell]] is not a list of tables")
    blocks = {entry.get("name") for entry in entries if entry.get("row") is False}
    return [name for name in cells if name not in blocks]


# ----------------------------------------------------------------------------
# Instances of a structural Verilog netlist
# ----------------------------------------------------------------------------

MODULE = re.compile(r"^\s*module\s+(\w+)", re.MULTILINE)
INSTANCE = re.compile(r"^\s*(\w+)\s+(\\\S+|\w+)\s*\(", re.MULTILINE)
KEYWORDS = {"module", "input", "output", "inout", "wire", "reg", "assign", "endmodule", "supply0",
            "supply1", "tri"}


def instances(netlist, top):
    netlist = pathlib.Path(netlist)
    text = read(netlist)
    starts = {match.group(1): match.start() for match in MODULE.finditer(text)}
    if top not in starts:
        raise BlockError(f"{netlist}: no module {top}")
    body = text[starts[top]:]
    end = body.find("endmodule")
    if end < 0:
        raise BlockError(f"{netlist}: module {top} has no endmodule")
    counts = {}
    for match in INSTANCE.finditer(body[:end]):
        master = match.group(1)
        if master not in KEYWORDS:
            counts[master] = counts.get(master, 0) + 1
    if not counts:
        raise BlockError(f"{netlist}: module {top} has no instances")
    return counts


def check_row_cells(netlist, top, cells):
    counts = instances(netlist, top)
    missing = [name for name in cells if name not in counts]
    if missing:
        raise BlockError(f"{netlist}: {top} has no instance of {', '.join(missing)}")
    return {name: counts[name] for name in cells}


# ----------------------------------------------------------------------------
# Figures of the flow's final report
# ----------------------------------------------------------------------------

FIGURES = (
    ("instances", "finish__design__instance__count__stdcell"),
    ("cell area (um2)", "finish__design__instance__area__stdcell"),
    ("core area (um2)", "finish__design__core__area"),
    ("die area (um2)", "finish__design__die__area"),
    ("utilisation", "finish__design__instance__utilization"),
    ("setup worst slack (ns)", "finish__timing__setup__ws"),
    ("hold worst slack (ns)", "finish__timing__hold__ws"),
)


def figures(report):
    report = pathlib.Path(report)
    try:
        metrics = json.loads(read(report))
    except json.JSONDecodeError as error:
        raise BlockError(f"{report}: not JSON ({error.msg})") from None
    values = {}
    for label, key in FIGURES:
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise BlockError(f"{report}: no figure {key}")
        if not math.isfinite(value):
            raise BlockError(f"{report}: {key} is {value}, not a finite number")
        values[label] = value
    return values


def summary(top, counts, values):
    lines = [f"# {top}: routed block, written by .venv/bin/python -m ibslicegen block", ""]
    lines += [f"{label:<24} {value:g}" for label, value in values.items()]
    lines.append("")
    lines += [f"{'instances of ' + name:<24} {count}" for name, count in counts.items()]
    return "\n".join(lines) + "\n"

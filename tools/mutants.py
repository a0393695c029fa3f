# ============================================================================
# mutants.py    layout mutants of a built cell against geomcheck
# ============================================================================

import argparse
import pathlib
import random
import re
import shutil
import signal
import sys
import tempfile

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ibslicegen import geomcheck, rules  # noqa: E402

# Each mutant draws, in this order and uniformly:
#   layer      Metal1, Activ, GatPoly or Cont (drawing purpose)
#   shape      one shape of that layer, in bounding-box order
#   operation  shrink (pull one side in), move or delete
#   side       left, right, bottom or top (the direction of a move)
#   amount     5 to 100 nm in 5 nm steps
# A delete draws a side and an amount too and ignores them. Amounts stay on the
# 5 nm grid because an off-grid mutant is caught by the grid check alone and
# says nothing about the others.
LAYERS     = ("Metal1", "Activ", "GatPoly", "Cont")
OPERATIONS = ("shrink", "move", "delete")
SIDES      = ("left", "right", "bottom", "top")
STEP       = 5
STEPS      = 20

STOP_SIGNALS = (signal.SIGINT, signal.SIGTERM)


class MutantError(Exception):
    pass


class Stopped(Exception):
    def __init__(self, number):
        self.number = number
        super().__init__(f"stopped by {signal.Signals(number).name}; no mutants kept")


def stop(number, frame):
    raise Stopped(number)


# ----------------------------------------------------------------------------
# Shapes and edits
# ----------------------------------------------------------------------------

def shapes_of(layout, cell, rule_table, layer):
    index = layout.find_layer(*rule_table.layer(layer))
    if index is None:
        return index, []
    shapes = [shape for shape in cell.shapes(index).each()
              if shape.is_box() or shape.is_polygon() or shape.is_simple_polygon()
              or shape.is_path()]
    shapes.sort(key=lambda shape: (shape.bbox().left, shape.bbox().bottom,
                                   shape.bbox().right, shape.bbox().top, str(shape.polygon)))
    return index, shapes


def shrink(polygon, side, amount):
    box = polygon.bbox()
    keep = {"left":   db.Box(box.left + amount, box.bottom, box.right, box.top),
            "right":  db.Box(box.left, box.bottom, box.right - amount, box.top),
            "bottom": db.Box(box.left, box.bottom + amount, box.right, box.top),
            "top":    db.Box(box.left, box.bottom, box.right, box.top - amount)}[side]
    return db.Region(polygon) & db.Region(keep)


def move(polygon, side, amount):
    dx, dy = {"left": (-amount, 0), "right": (amount, 0),
              "bottom": (0, -amount), "top": (0, amount)}[side]
    return db.Region(polygon.moved(dx, dy))


def draw_mutant(rng, counts):
    layer = rng.choice(LAYERS)
    shape = rng.randrange(counts[layer]) if counts[layer] else None
    operation = rng.choice(OPERATIONS)
    side = rng.choice(SIDES)
    amount = STEP * rng.randint(1, STEPS)
    return layer, shape, operation, side, amount


def make_mutant(gds, name, rule_table, mutant, target):
    layer, number, operation, side, amount = mutant
    layout, cell = geomcheck.read_layout(gds, name)
    index, shapes = shapes_of(layout, cell, rule_table, layer)
    shape = shapes[number]
    polygon = shape.polygon
    cell.shapes(index).erase(shape)
    if operation == "shrink":
        cell.shapes(index).insert(shrink(polygon, side, amount))
    elif operation == "move":
        cell.shapes(index).insert(move(polygon, side, amount))
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    try:
        layout.write(str(target), options)
    except RuntimeError as error:
        raise MutantError(f"cannot write {target}: {error}") from None


def describe(mutant):
    layer, number, operation, side, amount = mutant
    if operation == "delete":
        return f"{layer:<8} {number:>3}  {operation:<6} {'-':>12}"
    return f"{layer:<8} {number:>3}  {operation:<6} {side:>6} {amount:>3} nm"


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def run(args):
    rule_table = rules.load()
    gds = pathlib.Path(args.build) / "gds" / f"{args.cell}.gds"
    schematic = pathlib.Path(args.build) / "cdl" / f"{args.cell}.cdl"
    for path in (gds, schematic):
        if not path.is_file():
            raise MutantError(f"{path} is missing, build the cell first")
    out = pathlib.Path(args.out) if args.out else pathlib.Path(args.build) / "mutants"
    folder = out / args.cell
    for path in (out, folder):
        if path.exists() and not path.is_dir():
            raise MutantError(f"{path} is not a folder")

    # Mutants are written to a scratch folder and moved into place only once
    # every one is checked, so a stopped or failed run leaves the earlier
    # results as they were.
    created = [path for path in (out, *out.parents) if not path.exists()]
    scratch = None
    try:
        out.mkdir(parents=True, exist_ok=True)
        scratch = pathlib.Path(tempfile.mkdtemp(prefix=f".{args.cell}.", dir=out))
        survivors = score(args, rule_table, gds, schematic, folder, scratch)
        header = f"# {args.cell} seed {args.seed} count {args.count}\n"
        (scratch / "survivors.txt").write_text(header + "".join(line + "\n"
                                                                for line in survivors))
    except BaseException:
        hold_signals()
        if scratch is not None:
            shutil.rmtree(scratch, ignore_errors=True)
        for path in created:
            try:
                path.rmdir()
            except OSError:
                break
        raise

    hold_signals()
    folder.mkdir(exist_ok=True)
    for old in folder.glob("*.gds"):
        old.unlink()
    for new in scratch.glob("*.gds"):
        new.replace(folder / new.name)
    (scratch / "survivors.txt").replace(out / "survivors.txt")
    scratch.rmdir()


def hold_signals():
    """Ignore further stop signals while files are removed or moved into place."""
    for number in STOP_SIGNALS:
        signal.signal(number, signal.SIG_IGN)


def score(args, rule_table, gds, schematic, folder, scratch):
    """Draw and check each mutant; return the survivor lines."""
    # the cell itself must pass, or no mutant result means anything
    baseline = geomcheck.check(gds, schematic, args.cell, rule_table)
    if not baseline.clean:
        raise MutantError(f"{gds} is not clean before mutation: "
                          f"{'; '.join(finding.rule for finding in baseline.findings)}")

    layout, cell = geomcheck.read_layout(gds, args.cell)
    counts = {layer: len(shapes_of(layout, cell, rule_table, layer)[1]) for layer in LAYERS}
    rng = random.Random(args.seed)
    survivors, caught = [], 0
    for index in range(args.count):
        mutant = draw_mutant(rng, counts)
        if mutant[1] is None:
            raise MutantError(f"{args.cell} has no {mutant[0]} shape to mutate")
        name = f"s{args.seed}_{index:03d}.gds"
        make_mutant(gds, args.cell, rule_table, mutant, scratch / name)
        report = geomcheck.check(scratch / name, schematic, args.cell, rule_table)
        if report.clean:
            line = f"{index:3d}  {describe(mutant)}  survived"
            survivors.append(f"{line}  {folder / name}")
        else:
            caught += 1
            line = f"{index:3d}  {describe(mutant)}  caught    {report.findings[0].rule}"
        print(line, flush=True)

    print(f"caught {caught} of {args.count}")
    return survivors


def check_options(args):
    if args.count < 1:
        raise MutantError(f"--count {args.count}: give a count of at least 1")
    if not re.fullmatch(r"[A-Za-z0-9_]+", args.cell):
        raise MutantError(f"--cell {args.cell!r} is not a cell name")


def main(argv=None):
    parser = argparse.ArgumentParser(description="layout mutants of a built cell")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--count", type=int, default=30)
    parser.add_argument("--cell", default="ted_or4err")
    parser.add_argument("--build", default="build")
    parser.add_argument("--out", help="scratch folder, BUILD/mutants if not given")
    args = parser.parse_args(argv)
    for number in STOP_SIGNALS:
        signal.signal(number, stop)
    try:
        check_options(args)
        run(args)
    except Stopped as error:
        print(f"mutants: {error}", file=sys.stderr)
        return 128 + error.number
    except (MutantError, geomcheck.CheckError, rules.RuleError) as error:
        print(f"mutants: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        where = f" {error.filename}" if error.filename else ""
        print(f"mutants: cannot write{where}: {error.strerror or error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

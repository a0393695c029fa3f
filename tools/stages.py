# ============================================================================
# stages.py    CI stage table and the two-core estimate
# ============================================================================

import sys

# stages whose tools use every core, and stages that use every core in some
# steps and one in others; the rest run on one
PARALLEL = {"characterise", "pytest", "signoff"}
MIXED = {"block"}

# shares of the two-core budget in minutes, and the stages that each one holds
SHARES = (
    ("set-up",           4,  ("apt", "venv")),
    ("build and extract", 3, ("build", "extract")),
    ("characterisation", 14, ("characterise", "verilog")),
    ("pytest",            3, ("pytest",)),
    ("place and route",   8, ("block",)),
    ("signoff",          18, ("signoff",)),
)


def main(path):
    rows = []
    with open(path) as handle:
        for line in handle:
            name, wall, core, code, probes = line.rstrip("\n").split("\t")
            if probes != "-" and not probes.isdigit():
                raise ValueError(f"probe count {probes!r} of stage {name}")
            rows.append((name, float(wall), float(core), int(code), probes))
    if not rows:
        print(f"{path}: no stage was recorded", file=sys.stderr)
        return 1

    print(f"{'stage':<13} {'wall s':>8} {'core s':>8} {'kind':>9} {'counted s':>9} {'probes':>7} "
          f"{'exit':>5}")
    serial = half_core = 0.0
    counted = {}
    for name, wall, core, code, probes in rows:
        kind = "parallel" if name in PARALLEL else "mixed" if name in MIXED else "serial"
        # A mixed stage counts its wall time and half its core time. Its one-core
        # steps take their wall time on two cores too, and the rest at most half
        # their core time, so the sum never falls short.
        part = 0.0
        if kind in ("parallel", "mixed"):
            half_core += core / 2
            part += core / 2
        if kind in ("serial", "mixed"):
            serial += wall
            part += wall
        counted[name] = counted.get(name, 0.0) + part
        print(f"{name:<13} {wall:8.1f} {core:8.1f} {kind:>9} {part:9.1f} {probes:>7} {code:5d}")
    total_wall = sum(row[1] for row in rows)
    total_core = sum(row[2] for row in rows)
    print(f"{'total':<13} {total_wall:8.1f} {total_core:8.1f}")
    estimate = serial + half_core
    print(f"two-core estimate: {serial:.1f} s serial + {half_core:.1f} s half core = "
          f"{estimate / 60:.1f} min of the 50 min budget")
    print()
    print(f"{'share':<18} {'counted s':>9} {'share s':>8}")
    for share, minutes, stages in SHARES:
        part = sum(counted.get(name, 0.0) for name in stages)
        verdict = "past its share" if part > minutes * 60 else ""
        print(f"{share:<18} {part:9.1f} {minutes * 60:8d}  {verdict}".rstrip())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))

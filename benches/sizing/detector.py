# ============================================================================
# detector.py    late-Q edge of ted_dfrbp_1 against its ERR detector
# ============================================================================

import argparse
import importlib.util
import pathlib
import re
import shutil
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from ibslicegen import search, spice  # noqa: E402

BENCH = pathlib.Path(__file__).resolve().parent
DECK = BENCH / "detector" / "ted_dfrbp_1.sp"
CELL = "ted_dfrbp_1"
BUILD = ROOT / "build" / "sizing"

ON_TIME = 500.0         # ps of setup, far from the boundary
LATE = 0.0              # ps, D together with CLK
STEPS = 8
PUSH_OUT = 0.10         # share of the on-time clock-to-Q that Q may lose
EARLIER = 50.0          # ps ahead of the late edge, where ERR must stay low
STROBE = 280.0          # ps, STROBE of ted_dfrbp_1.sp, until the limit is known

Q_DELAY = "clk_q_rise_edge"
ERR = "strobe_err_high_edge"
SAME = "clk_same_low_edge"
MASTER = "strobe_master_high_edge"
SLAVE_B = "clk_slaveb_fall_edge"


def load_sizing_runner():
    spec = importlib.util.spec_from_file_location("sizing_run", BENCH / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


runner = load_sizing_runner()


class DetectorError(Exception):
    pass


# ----------------------------------------------------------------------------
# One edge
# ----------------------------------------------------------------------------

def deck_for(text, arrival, strobe, source):
    """The deck with its arrival and strobe parameters set, both in ps."""
    for name, value in (("arrival", arrival), ("strobe", strobe)):
        pattern = re.compile(rf"^\.param\s+{name}\s*=.*$", re.MULTILINE)
        if len(pattern.findall(text)) != 1:
            raise DetectorError(f"{source} needs exactly one .param {name} line")
        text = pattern.sub(f".param   {name} = {value:.3f}p", text)
    return text


def run_edge(arrival, strobe, build, index, deck=DECK):
    """Q delay in ps and ERR, same and master in V at one D arrival."""
    deck = pathlib.Path(deck)
    try:
        text = deck.read_text()
    except FileNotFoundError:
        raise DetectorError(f"deck {deck} is missing")
    text = deck_for(text, arrival, strobe, deck)
    try:
        names = runner.declared(text, deck)
    except runner.SizingError as error:
        raise DetectorError(str(error))
    missing = [name for name in (Q_DELAY, ERR, SAME, MASTER, SLAVE_B) if name not in names]
    if missing:
        raise DetectorError(f"{deck} declares no measure {', '.join(missing)}")
    folder = pathlib.Path(build) / f"detector_{index}"
    shutil.rmtree(folder, ignore_errors=True)
    try:
        log = spice.run(text, folder)
        return runner.measures(log, names, folder / "ngspice.log")
    except spice.SpiceError as error:
        raise DetectorError(f"{deck.name} at {arrival:g} ps: {error}")
    except runner.SizingError as error:
        raise DetectorError(str(error))


# ----------------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------------

def verdict(late_err, earlier_err, vdd=runner.VDD):
    """Lines that say what the detector missed; none when it works."""
    problems = []
    if not late_err > 0.9 * vdd:
        problems.append(f"ERR is {late_err:.3f} V at the STROBE fall after the late edge, "
                        f"not above {0.9 * vdd:.2f} V")
    if not earlier_err < 0.1 * vdd:
        problems.append(f"ERR is {earlier_err:.3f} V at the STROBE fall after the edge "
                        f"{EARLIER:g} ps earlier, not below {0.1 * vdd:.2f} V")
    return problems


def sweep(build, deck=DECK, steps=STEPS, run=run_edge):
    """Rows of every run, the limit in ps, and the problems found."""
    rows = []

    def edge(arrival, strobe, what):
        values = run(arrival, strobe, build, len(rows), deck)
        rows.append((what, arrival, strobe, values))
        return values

    # The detector sees a rising Q at slave_b, one inverter ahead of Q. STROBE rises
    # halfway between an on-time slave_b and one that puts Q at the limit.
    on_time = edge(ON_TIME, STROBE, "on time")
    limit = on_time[Q_DELAY] * (1 + PUSH_OUT)
    lead = on_time[Q_DELAY] - on_time[SLAVE_B]
    if not 0 < lead < on_time[Q_DELAY]:
        raise DetectorError(f"slave_b falls {on_time[SLAVE_B]:.1f} ps after CLK against "
                            f"{on_time[Q_DELAY]:.1f} ps for Q, which is not ahead of Q")
    strobe = on_time[SLAVE_B] + (limit - on_time[Q_DELAY]) / 2

    def in_time(arrival):
        return not edge(arrival, strobe, "bisection")[Q_DELAY] > limit

    try:
        late = search.bisect(in_time, LATE, ON_TIME, steps).failing
    except search.SearchError as error:
        raise DetectorError(f"late-Q bisection: {error}, so nothing is bracketed") from None
    caught = next(values for what, arrival, _, values in reversed(rows) if arrival == late)
    earlier = edge(late + EARLIER, strobe, "50 ps earlier")
    rows.append(("late edge", late, strobe, caught))
    return rows, limit, verdict(caught[ERR], earlier[ERR])


def table(rows, limit):
    lines = [f"limit {limit:.1f} ps, on-time clock-to-Q plus {PUSH_OUT:.0%}",
             f"{'run':<16}{'setup/ps':>9}{'strobe/ps':>10}{'CLK to Q/ps':>12}"
             f"{'ERR/V':>7}{'same min/V':>11}{'master/V':>9}"]
    for what, arrival, strobe, values in rows:
        lines.append(f"{what:<16}{arrival:>9.2f}{strobe:>10.1f}{values[Q_DELAY]:>12.1f}"
                     f"{values[ERR]:>7.3f}{values[SAME]:>11.3f}{values[MASTER]:>9.3f}")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Bisection of the D edge that leaves Q of "
                                                 "ted_dfrbp_1 late, against ERR.")
    parser.add_argument("--build", type=pathlib.Path, default=BUILD)
    parser.add_argument("--steps", type=int, default=STEPS)
    args = parser.parse_args(argv)
    try:
        runner.file_path(DECK, "deck", DetectorError)
        runner.folder_path(args.build, "--build", DetectorError)
        if args.steps < 1:
            raise DetectorError(f"{args.steps} bisection steps")
        runner.check_models()
        runner.make_schematics([CELL], args.build)
        rows, limit, problems = sweep(args.build, steps=args.steps)
    except (DetectorError, runner.SizingError, OSError) as error:
        print(f"detector: {error}", file=sys.stderr)
        return 1
    print(table(rows, limit))
    for problem in problems:
        print(f"detector: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())

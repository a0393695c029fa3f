# ============================================================================
# test_kit_capacitance.py    input capacitance of kit cells against their Liberty
# ============================================================================

import importlib.util
import os

import numpy
import pytest

from ibslicegen import characterise, liberty, spice

from conftest import ROOT

BENCH = ROOT / "benches" / "capacitance"
CASES = ROOT / "tests" / "cases"
CORNERS = spice.load_corners(characterise.CORNERS)
STEP = 0.1e-12


def load_runner():
    spec = importlib.util.spec_from_file_location("capacitance_run", BENCH / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_runner()


# ----------------------------------------------------------------------------
# Kit Liberty figures
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def cases_library():
    return liberty.read(CASES / "kit_capacitance.lib")


def test_figures_of_a_kit_pin(cases_library):
    assert bench.kit_figures(cases_library, "good", "A") == {
        "rise": {"value": 0.0026, "range": [0.0024, 0.0027]},
        "fall": {"value": 0.0025, "range": [0.0022, 0.0029]}}


@pytest.mark.parametrize("cell, pin, message", [
    ("no_fall", "A", "has no fall_capacitance"),
    ("garbled", "A", "rise_capacitance is not a number"),
    ("no_range", "A", "no readable rise_capacitance_range"),
    ("short_range", "A", "no readable rise_capacitance_range"),
    ("garbled_range", "A", "no readable fall_capacitance_range"),
    ("outside", "A", "not an ordered set"),
    ("negative", "A", "not an ordered set"),
    ("good", "B", "has no pin B"),
    ("other", "A", "has no cell other"),
])
def test_missing_or_garbled_kit_figure_fails(cases_library, cell, pin, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.kit_figures(cases_library, cell, pin)


# ----------------------------------------------------------------------------
# Readings of one grid point
# ----------------------------------------------------------------------------

SLEW, LOAD = characterise.SLEWS[0], characterise.LOADS[0]


def point_table(path, charge=0.6e-15, stretch=1.0):
    """A wrdata table of one grid point of pin A: straight edges, and a pulse of
    charge early in each ramp, drawn from the source on the rise."""
    vdd = CORNERS["tt"].vdd
    width = characterise.segment(SLEW, LOAD)
    ramp = characterise.ramp(SLEW)
    time = numpy.arange(0.0, 2 * (characterise.LEAD + width) + STEP / 2, STEP)
    fall = characterise.LEAD + width
    source = vdd * (numpy.clip((time - characterise.LEAD) / (ramp * stretch), 0, 1)
                    - numpy.clip((time - fall) / (ramp * stretch), 0, 1))
    drive = numpy.zeros_like(time)
    length = ramp / 5
    for start, sign in ((characterise.LEAD, -1), (fall, 1)):
        inside = (time >= start + 1e-12) & (time < start + 1e-12 + length)
        drive[inside] = sign * charge / length
    rows = ["time v(A) i(vin_a)"] + [f"{t:.6e} {v:.6e} {i:.6e}"
                                     for t, v, i in zip(time, source, drive)]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_point_reads_every_window(tmp_path):
    found = bench.read_point(point_table(tmp_path / "point"), "A", CORNERS["tt"].vdd, SLEW, LOAD)
    # 0.6 fC is 1 fF up to the 0.6 V threshold and 0.5 fF over the 1.2 V swing
    for edge in ("rise", "fall"):
        assert found["threshold"][edge] == pytest.approx(0.001, rel=0.01)
        assert found["ramp"][edge] == pytest.approx(0.0005, rel=0.01)
        assert found["edge"][edge] == pytest.approx(0.0005, rel=0.01)


def garble(path, old, new):
    path.write_text(path.read_text().replace(old, new, 1))


@pytest.mark.parametrize("change, error, message", [
    (lambda path: path.unlink(), spice.SpiceError, "is missing"),
    (lambda path: path.write_text("time v(A) i(vin_a)\n"), spice.SpiceError, "holds no data"),
    (lambda path: garble(path, "i(vin_a)", "i(vin_b)"), spice.SpiceError, "has columns"),
    (lambda path: garble(path, "e-", "x-"), spice.SpiceError, "unreadable number"),
    (lambda path: garble(path, "\n1", "\nnan 1"), spice.SpiceError, "unequal length"),
    (lambda path: garble(path, "0.000000e+00 0.000000e+00", "0.000000e+00 nan"), spice.SpiceError,
     "non-finite"),
])
def test_garbled_ngspice_output_fails(tmp_path, change, error, message):
    path = point_table(tmp_path / "point")
    change(path)
    with pytest.raises(error, match=message):
        bench.read_point(path, "A", CORNERS["tt"].vdd, SLEW, LOAD)


def test_input_that_misses_its_threshold_in_the_ramp_fails(tmp_path):
    path = point_table(tmp_path / "point", stretch=2.02)
    with pytest.raises(bench.BenchError, match="A within its ramp"):
        bench.read_point(path, "A", CORNERS["tt"].vdd, SLEW, LOAD)


# ----------------------------------------------------------------------------
# Pin figures and ratios
# ----------------------------------------------------------------------------

def grid(value, fastest=None):
    """Every window and edge at value, with another value at the fastest point."""
    found = {}
    for point in characterise.points():
        figure = fastest if point == bench.FASTEST and fastest is not None else value
        found[point] = {window: {"rise": figure, "fall": 2 * figure} for window in bench.WINDOWS}
    return found


def test_pin_figure_is_the_largest_state_in_both_orders():
    states = [grid(0.002), grid(0.003, fastest=0.001)]
    for order in (states, states[::-1]):
        figures = bench.pin_figures(order)
        mean = (0.003 * 48 + 0.001) / 49
        assert figures["rise"]["value"] == pytest.approx(mean)
        assert figures["rise"]["range"] == [0.001, 0.003]
        assert figures["fall"]["value"] == pytest.approx(2 * mean)
        fastest = bench.pin_figures(order, reduction="fastest")
        assert fastest["rise"]["value"] == 0.002


def test_pin_figure_without_a_grid_point_fails():
    partial = grid(0.002)
    del partial[(6, 6)]
    with pytest.raises(characterise.CharacteriseError, match="lacks 1 of 49"):
        bench.pin_figures([partial])


def rows(*ratios):
    return [{"cell": "c", "pin": f"P{index}", "edge": "rise", "ratio": ratio}
            for index, ratio in enumerate(ratios)]


@pytest.mark.parametrize("ratios, expected", [
    ((0.8, 1.15), 0.8),
    ((1.3, 0.8), 1.3),
    ((0.95, 1.02), 0.95),
])
def test_farthest_ratio_in_both_orders(ratios, expected):
    assert bench.farthest(rows(*ratios))["ratio"] == expected
    assert bench.farthest(rows(*ratios[::-1]))["ratio"] == expected


def test_farthest_of_nothing_fails():
    with pytest.raises(bench.BenchError, match="no pin"):
        bench.farthest([])


def test_spread_ratio_in_both_orders():
    wide = {"cell": "c", "pin": "A", "edge": "rise", "ours_range": [1.0, 2.0],
            "kit_range": [1.0, 1.6], "ratio": 1.0}
    narrow = dict(wide, pin="B", ours_range=[1.0, 1.5])
    for order in ([wide, narrow], [narrow, wide]):
        worst = bench.farthest(bench.spreads(order))
        assert worst["pin"] == "A" and worst["ratio"] == pytest.approx(1.25)


def test_tolerance_just_inside_and_just_past_each_side():
    assert bench.within(1.0999) and bench.within(0.9001)
    assert not bench.within(1.1001) and not bench.within(0.8999)


def test_missing_netlist_fails_with_one_line_and_no_table(tmp_path, capsys):
    out = tmp_path / "out"
    out.mkdir()
    (out / "kit_table.md").write_text("an earlier run's table\n")
    status = bench.main(["--netlists", str(tmp_path / "none"), "--build", str(out)])
    error = capsys.readouterr().err
    assert status == 1
    assert error.startswith("capacitance: ") and error.count("\n") == 1
    assert "sg13g2_or4_1.spice is missing" in error
    assert not (out / "kit_table.md").exists()


# ----------------------------------------------------------------------------
# The kit flop's clock pin through ngspice
# ----------------------------------------------------------------------------

# The kit's range of each pin spans its figure over the grid. The window up to
# the threshold reproduces how far that range spreads. The window over the
# whole ramp takes in the first stage's Miller charge at slow slews, and its
# range spreads 18 % (rise) and 15 % (fall) wider than the kit's on CLK.
SPREAD_BOUND = 0.10


def test_spread_over_the_grid_matches_the_kit_range(tmp_path, capsys):
    netlists = ROOT / "build" / "extracted"
    assert (netlists / "sg13g2_dfrbp_1.spice").is_file(), "run make extract first"
    pins = (("sg13g2_dfrbp_1", "CLK", ({"D": 0, "RESET_B": 1},)),)
    results = bench.run(CORNERS["tt"], tmp_path, netlists, workers=2,
                        pdk_root=os.environ.get("PDK_ROOT"), pins=pins)

    # a line as each ngspice run ends, one run per group of slew rows
    runs = len(characterise.ROW_GROUPS)
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[1:4] for line in lines] == \
        [[str(done), "of", str(runs)] for done in range(1, runs + 1)]
    for row in results[("threshold", "mean")]:
        ours = row["ours_range"][1] / row["ours_range"][0]
        kit = row["kit_range"][1] / row["kit_range"][0]
        assert abs(ours / kit - 1) <= SPREAD_BOUND, \
            f"CLK {row['edge']}: spread {ours:.3f} over the grid against the kit's {kit:.3f}"

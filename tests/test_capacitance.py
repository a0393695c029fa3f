# ============================================================================
# test_capacitance.py    input capacitance window and its AC reading
# ============================================================================

import dataclasses
import math

import numpy
import pytest

from ibslicegen import characterise, liberty, logic, measure, spice

from conftest import ROOT

BUILD = ROOT / "build"
CASES = ROOT / "tests" / "cases"
CORNERS = spice.load_corners(characterise.CORNERS)

# 15 %: the first stage's Miller charge adds about 40 % and a factor of 2 adds 100 %
TOLERANCE = 0.15

# a grid point with a ramp of about 31 ps, so that pulses of 10 ps fit within its first half
POINT = (0, 0)
SLEW, LOAD = characterise.SLEWS[POINT[0]], characterise.LOADS[POINT[1]]
STEP = 0.1e-12


def arc_job(sense="positive", side=()):
    return characterise.Job(cell="ted_dly_2", corner=CORNERS["tt"], kind="arc",
                            ports=("A", "X", "VDD", "VSS"), inputs=("A",), outputs=("X",),
                            pin="A", output="X", side=side, sense=sense)


# ----------------------------------------------------------------------------
# Window of one grid point
# ----------------------------------------------------------------------------

def edge_shape(time, start, length, rising, vdd):
    share = numpy.clip((time - start) / length, 0.0, 1.0)
    return vdd * (share if rising else 1 - share)


def waveforms(pulses, stretch=1.0):
    """One grid point of A to X, with triangular pulses of input current (offset
    from the edge's start, duration, charge) on both input edges; stretch
    lengthens the input ramp against the window."""
    vdd = CORNERS["tt"].vdd
    width = characterise.segment(SLEW, LOAD)
    ramp = characterise.ramp(SLEW) * stretch
    time = numpy.arange(0.0, 2 * (characterise.LEAD + width) + STEP / 2, STEP)
    fall = characterise.LEAD + width
    source = (edge_shape(time, characterise.LEAD, ramp, True, vdd)
              - edge_shape(time, fall, ramp, True, vdd))
    target = (edge_shape(time, characterise.LEAD + 50e-12, 100e-12, True, vdd)
              - edge_shape(time, fall + 50e-12, 100e-12, True, vdd))
    drive = numpy.zeros_like(time)
    for start, sign in ((characterise.LEAD, -1), (fall, 1)):
        for offset, duration, charge in pulses:
            middle, half = start + offset + duration / 2, duration / 2
            peak = charge / half
            drive += sign * peak * numpy.clip(1 - numpy.abs(time - middle) / half, 0.0, None)
    return {"time": time, "v(A)": source, "v(X)": target, "i(vdd)": numpy.zeros_like(time),
            "i(vin_a)": drive}


def capacitance(pulses, stretch=1.0):
    figures = characterise.measure_point(arc_job(), waveforms(pulses, stretch), SLEW, LOAD)
    return figures["rise"]["capacitance"], figures["fall"]["capacitance"]


def test_charge_just_before_the_delay_threshold_is_counted():
    middle = characterise.ramp(SLEW) / 2
    # 0.6 fC over the 0.6 V up to the threshold is 1 fF; the pulse ends 0.5 ps early
    rise, fall = capacitance([(middle - 10.5e-12, 10e-12, 0.6e-15)])
    assert rise == pytest.approx(0.001, rel=1e-3)
    assert fall == pytest.approx(0.001, rel=1e-3)


def test_charge_just_after_the_delay_threshold_is_left_out():
    middle = characterise.ramp(SLEW) / 2
    rise, fall = capacitance([(5e-12, 5e-12, 0.6e-15), (middle + 0.5e-12, 10e-12, 3.6e-15)])
    assert rise == pytest.approx(0.001, rel=1e-3)
    assert fall == pytest.approx(0.001, rel=1e-3)


def test_charge_just_before_the_edge_is_left_out():
    rise, fall = capacitance([(5e-12, 5e-12, 0.6e-15), (-10.5e-12, 10e-12, 3.6e-15)])
    assert rise == pytest.approx(0.001, rel=1e-3)
    assert fall == pytest.approx(0.001, rel=1e-3)


def test_threshold_just_within_the_ramp_is_measured():
    # the threshold comes at 0.995 of the nominal ramp
    assert capacitance([(5e-12, 5e-12, 0.6e-15)], stretch=1.99)[0] == \
        pytest.approx(0.001, rel=1e-3)


def test_threshold_past_the_ramp_fails():
    with pytest.raises(measure.MeasureError, match="A within its ramp"):
        capacitance([(5e-12, 5e-12, 0.6e-15)], stretch=2.02)


def test_input_away_from_its_rail_at_the_start_fails():
    data = waveforms([(5e-12, 5e-12, 0.6e-15)])
    data["v(A)"] = data["v(A)"] + 0.02 * CORNERS["tt"].vdd
    with pytest.raises(measure.MeasureError, match="A at the start of its edge"):
        characterise.measure_point(arc_job(), data, SLEW, LOAD)


# ----------------------------------------------------------------------------
# Figure of the arc
# ----------------------------------------------------------------------------

def arc_results(pair, sense="positive", side=(), left_out=None):
    """Jobs of one arc whose capacitance (rise and fall of the output edge) is pair
    at every grid point but the first and the last, which hold half and one and a
    half times pair, so that the grid's mean is pair. left_out is a grid point
    that no job holds."""
    job = arc_job(sense, side)
    first, last = characterise.points()[0], characterise.points()[-1]
    scale = {first: 0.5, last: 1.5}
    results = []
    for rows in characterise.ROW_GROUPS:
        found = {}
        for point in characterise.points(rows):
            if point == left_out:
                continue
            found[point] = {edge: {"delay": 0.1, "slew": 0.1, "energy": 0.1,
                                   "capacitance": value * scale.get(point, 1.0)}
                            for edge, value in zip(("rise", "fall"), pair)}
        results.append((dataclasses.replace(job, rows=rows),
                        {"probes": len(found), "points": found}))
    return results


def same_figures(found, expected):
    """Figures and ranges equal to expected, to rounding."""
    assert sorted(found) == sorted(expected)
    for key, value in expected.items():
        assert found[key] == pytest.approx(value), key


def test_capacitance_is_the_mean_over_the_grid():
    _, found, ranges = characterise.tables(arc_results((0.002, 0.003)))
    same_figures(found, {"rise": 0.002, "fall": 0.003})
    same_figures(ranges, {"rise": [0.001, 0.003], "fall": [0.0015, 0.0045]})


def test_grid_without_a_point_fails():
    with pytest.raises(characterise.CharacteriseError, match="lacks 1 of 49 grid points"):
        characterise.tables(arc_results((0.002, 0.003), left_out=(3, 4)))


def test_inverting_arc_takes_the_opposite_input_edge():
    _, found, _ = characterise.tables(arc_results((0.002, 0.003), sense="negative"))
    same_figures(found, {"rise": 0.003, "fall": 0.002})


def test_largest_side_state_and_range_in_both_orders():
    first = arc_results((0.002, 0.004), side=(("B", 0),))
    second = arc_results((0.003, 0.001), side=(("B", 1),))
    for results in (first + second, second + first):
        _, found, ranges = characterise.tables(results)
        same_figures(found, {"rise": 0.003, "fall": 0.004})
        same_figures(ranges, {"rise": [0.001, 0.0045], "fall": [0.0005, 0.006]})


def test_pin_figures_span_every_arc_of_the_pin_in_both_orders():
    function = logic.Function("ted_dly_2", ["A"], {"X": logic.parse("A"), "Y": logic.parse("A")})
    values = [(0.004, 0.002), (0.001, 0.003)]
    for first, second in (values, values[::-1]):
        pairs = arc_results(first) + [(dataclasses.replace(job, output="Y"), result)
                                      for job, result in arc_results(second)]
        jobs, results = zip(*pairs)
        record = characterise.assemble("ted_dly_2", CORNERS["tt"], function, jobs, results)
        same_figures(record["pins"]["A"], {
            "rise_capacitance": 0.004, "fall_capacitance": 0.003,
            "rise_capacitance_range": [0.0005, 0.006], "fall_capacitance_range": [0.001, 0.0045]})


# ----------------------------------------------------------------------------
# Small-signal reading
# ----------------------------------------------------------------------------

def readings(log, vdd):
    """Capacitance (pF) with the input low and high, from the deck's echo lines."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != "input":
            continue
        if len(words) != 3:
            raise ValueError(f"unreadable reading {line!r}")
        try:
            level, value = float(words[1]), float(words[2])
        except ValueError:
            raise ValueError(f"unreadable reading {line!r}")
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"reading {value} at {level} V is not a capacitance")
        found[level] = value * 1e12
    if sorted(found) != [0.0, vdd]:
        raise ValueError(f"readings at {sorted(found)} V, expected 0 and {vdd} V")
    return found[0.0], found[vdd]


def agrees(figure, reference):
    return abs(figure - reference) <= TOLERANCE * reference


def ac_readings(cell, corner, folder, netlist=None):
    models, osdi = spice.kit_files()
    netlist = netlist or BUILD / "extracted" / f"{cell}.spice"
    assert netlist.is_file(), f"run make first: {netlist} is missing"
    deck = (CASES / f"{cell}_input_ac.sp").read_text().format(
        models=models, netlist=netlist.resolve(), process=corner.process,
        temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}",
        osdi="\npre_osdi ".join(str(path) for path in osdi))
    return readings(spice.run(deck, folder), corner.vdd)


@pytest.mark.parametrize("cell", ["ted_dly_2", "ted_or4err"])
@pytest.mark.parametrize("name", sorted(CORNERS))
def test_input_capacitance_agrees_with_an_ac_reading(cell, name, tmp_path):
    corner = CORNERS[name]
    low, high = ac_readings(cell, corner, tmp_path)
    reference = (low + high) / 2
    library = BUILD / "lib" / f"{corner.library()}.lib"
    assert library.is_file(), f"run make first: {library} is missing"
    pin = liberty.read(library).child("cell", cell).child("pin", "A")
    for key in ("rise_capacitance", "fall_capacitance"):
        figure = pin.number(key)
        assert agrees(figure, reference), \
            f"{cell} A {key} {figure:.6g} pF at {name}, AC reading {reference:.6g} pF"


def test_agreement_just_inside_and_just_past_the_tolerance():
    assert agrees(1.0 + TOLERANCE - 1e-9, 1.0)
    assert agrees(1.0 - TOLERANCE + 1e-9, 1.0)
    assert not agrees(1.0 + TOLERANCE + 1e-9, 1.0)
    assert not agrees(1.0 - TOLERANCE - 1e-9, 1.0)
    # the whole-edge figure of d7ea78d and a doubled one
    assert not agrees(1.40, 1.0)
    assert not agrees(2.0, 1.0)


def test_readings_in_either_order():
    log = "input 0 1.1E-15\ninput 1.2 1.3E-15\n"
    swapped = "input 1.2 1.3E-15\ninput 0 1.1E-15\n"
    assert readings(log, 1.2) == pytest.approx((0.0011, 0.0013))
    assert readings(swapped, 1.2) == pytest.approx((0.0011, 0.0013))


@pytest.mark.parametrize("log, message", [
    ("", "readings at"),
    ("input 0 1.1E-15\n", "readings at"),
    ("input 0 1.1E-15\ninput 1.08 1.3E-15\n", "readings at"),
    ("input 0 1.1E-15x\ninput 1.2 1.3E-15\n", "unreadable"),
    ("input 0\ninput 1.2 1.3E-15\n", "unreadable"),
    ("input 0 -1.1E-15\ninput 1.2 1.3E-15\n", "not a capacitance"),
    ("input 0 nan\ninput 1.2 1.3E-15\n", "not a capacitance"),
])
def test_missing_or_garbled_reading_fails(log, message):
    with pytest.raises(ValueError, match=message):
        readings(log, 1.2)


def test_deck_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    text = (BUILD / "extracted" / "ted_dly_2.spice").read_text()
    netlist.write_text(text.replace(".subckt ted_dly_2", ".subckt other"))
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        ac_readings("ted_dly_2", CORNERS["tt"], tmp_path / "run", netlist)

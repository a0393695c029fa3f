# ============================================================================
# test_measure.py    crossings, edges, integrals and the slowest pick
# ============================================================================

import re

import numpy
import pytest

from ibslicegen import measure

THRESHOLDS = {"delay": 0.5, "slew": (0.2, 0.8)}


def ramp(start, length, rising=True, vdd=1.2, stop=10.0, points=2001):
    """Straight edge from start over length, flat elsewhere, on a fine grid."""
    time = numpy.linspace(0.0, stop, points)
    share = numpy.clip((time - start) / length, 0.0, 1.0)
    return time, vdd * (share if rising else 1 - share)


# ----------------------------------------------------------------------------
# Crossings at the window's ends
# ----------------------------------------------------------------------------

def test_crossing_just_inside_the_window_is_found():
    time, values = ramp(2.0, 1.0)
    # the 50 % crossing lies at 2.5
    assert measure.crossing(time, values, 0.6, True, 2.5 - 1e-9, 4.0) == pytest.approx(2.5)
    assert measure.crossing(time, values, 0.6, True, 0.0, 2.5 + 1e-9) == pytest.approx(2.5)


def test_crossing_just_outside_the_window_fails():
    time, values = ramp(2.0, 1.0)
    with pytest.raises(measure.MeasureError, match="no rising crossing"):
        measure.crossing(time, values, 0.6, True, 2.5 + 1e-6, 9.0)
    with pytest.raises(measure.MeasureError, match="no rising crossing"):
        measure.crossing(time, values, 0.6, True, 0.0, 2.5 - 1e-6)


def test_crossing_in_the_wrong_direction_fails():
    time, values = ramp(2.0, 1.0, rising=False)
    assert measure.crossing(time, values, 0.6, False, 0.0, 9.0) == pytest.approx(2.5)
    with pytest.raises(measure.MeasureError, match="no rising crossing"):
        measure.crossing(time, values, 0.6, True, 0.0, 9.0)


def test_first_crossing_in_the_window_wins():
    time = numpy.linspace(0, 10, 1001)
    values = 0.6 + 0.6 * numpy.sin(time)
    # rising crossings of 0.6 sit at 0 and 2 pi; the window starts after the first
    assert measure.crossing(time, values, 0.6, True, 1.0, 9.0) == pytest.approx(2 * numpy.pi,
                                                                               abs=1e-6)


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("source_rising, target_rising", [(True, True), (True, False),
                                                          (False, True), (False, False)])
def test_edge_delay_and_slew_of_straight_ramps(source_rising, target_rising):
    time, source = ramp(1.0, 0.5, source_rising)
    _, target = ramp(1.4, 1.0, target_rising)
    found = measure.edge(time, source, target, 1.2, THRESHOLDS, source_rising,
                         target_rising, 0.5, 9.0)
    # midpoints 1.25 and 1.9; 20 to 80 % of a 1.0 ramp is 0.6
    assert found["delay"] == pytest.approx(0.65)
    assert found["slew"] == pytest.approx(0.6)


def test_edge_with_an_output_that_stays_put_fails():
    time, source = ramp(1.0, 0.5)
    target = numpy.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        measure.edge(time, source, target, 1.2, THRESHOLDS, True, True, 0.5, 9.0)


def test_negative_delay_is_kept():
    time, source = ramp(1.0, 4.0)
    _, target = ramp(1.5, 0.1)
    found = measure.edge(time, source, target, 1.2, THRESHOLDS, True, True, 0.5, 9.0)
    assert found["delay"] == pytest.approx(1.55 - 3.0)


# ----------------------------------------------------------------------------
# Integrals and settling
# ----------------------------------------------------------------------------

def test_integral_of_a_ramp_with_interpolated_ends():
    time, values = ramp(2.0, 1.0, stop=4.0, points=401)
    # 1.2 * (1 - 0.25 ** 2) / 2 under the ramp from 2.25 to 3, then 1.2 * 0.5 flat
    expected = 1.2 * (1 - 0.0625) / 2 + 0.6
    assert measure.integral(time, values, 2.25, 3.5) == pytest.approx(expected, rel=1e-4)


def test_empty_window_and_outside_points_fail():
    time, values = ramp(2.0, 1.0)
    with pytest.raises(measure.MeasureError, match="empty"):
        measure.integral(time, values, 3.0, 3.0)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.value_at(time, values, 10.5)


def test_settled_just_inside_and_just_outside():
    time, values = ramp(2.0, 1.0)
    level = measure.value_at(time, values, 2.99)
    measure.settled(time, values, 1.2, 1.2 - level + 1e-9, 2.99, "X")
    with pytest.raises(measure.MeasureError, match="X is"):
        measure.settled(time, values, 1.2, 1.2 - level - 1e-6, 2.99, "X")


# ----------------------------------------------------------------------------
# Slowest side state
# ----------------------------------------------------------------------------

def test_slowest_in_both_orders():
    fast = {"delay": 0.10, "slew": 0.30}
    slow = {"delay": 0.20, "slew": 0.05}
    assert measure.slowest([fast, slow]) is slow
    assert measure.slowest([slow, fast]) is slow


def test_slowest_tie_keeps_the_first_and_nothing_fails():
    first, second = {"delay": 0.1}, {"delay": 0.1}
    assert measure.slowest([first, second]) is first
    with pytest.raises(measure.MeasureError):
        measure.slowest([])


# ----------------------------------------------------------------------------
# Printed measures
# ----------------------------------------------------------------------------

PRINTED = re.compile(r"^(\w+)\s*=\s*(\S+)", re.MULTILINE)


def test_printed_measures_are_read_once_each():
    log = "a_x_rise = 1.5e-10\nother = 3\nA_X_FALL = -2e-10\n"
    assert measure.printed(log, ["a_x_rise", "a_x_fall"], "deck", PRINTED) == \
        {"a_x_rise": 1.5e-10, "a_x_fall": -2e-10}


@pytest.mark.parametrize("log, message", [
    ("a = 1\na = 2\n", "measure a printed twice"),
    ("a = 1.2.3\n", "unreadable value"),
    ("b = 1\n", "no figure for a"),
    ("", "no figure for a"),
])
def test_garbled_or_missing_printed_measure_fails(log, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.printed(log, ["a"], "deck", PRINTED)

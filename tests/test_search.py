# ============================================================================
# test_search.py    bracketed bisection of constraints
# ============================================================================

import pytest

from ibslicegen import search


def setup_probe(boundary, calls):
    """Data launched at offset t before the clock passes when t >= boundary."""
    def passes(offset):
        calls.append(offset)
        return offset >= boundary
    return passes


def hold_probe(boundary):
    """Data held until offset t after the clock passes when t >= boundary, but the
    bracket is read from the other end, so the failing end comes first."""
    return lambda offset: offset <= boundary


def test_boundary_just_inside_the_bracket_is_found():
    calls = []
    found = search.bisect(setup_probe(0.999, calls), 0.0, 1.0, 12)
    assert found.failing < 0.999 <= found.passing <= 1.0
    assert found.passing - found.failing == pytest.approx(1.0 / 2 ** 12)
    assert found.probes == len(calls) == 14


def test_boundary_just_outside_the_bracket_fails():
    with pytest.raises(search.SearchError, match="holds no boundary"):
        search.bisect(setup_probe(1.001, []), 0.0, 1.0, 12)
    with pytest.raises(search.SearchError, match="holds no boundary"):
        search.bisect(setup_probe(-0.001, []), 0.0, 1.0, 12)


def test_both_orders_of_the_probes():
    setup = search.bisect(setup_probe(0.3, []), 0.0, 1.0, 16)
    hold = search.bisect(hold_probe(0.3), 0.0, 1.0, 16)
    # the published value is always on the passing side
    assert setup.passing >= 0.3 > setup.failing
    assert hold.passing <= 0.3 < hold.failing
    assert abs(setup.passing - 0.3) < 1e-4 and abs(hold.passing - 0.3) < 1e-4


def test_bracket_about_the_neighbouring_point():
    found = search.around(setup_probe(0.52, []), 0.5, 0.1, 10)
    assert found.failing < 0.52 <= found.passing
    with pytest.raises(search.SearchError, match="holds no boundary"):
        search.around(setup_probe(0.62, []), 0.5, 0.1, 10)


@pytest.mark.parametrize("low, high, steps", [(1.0, 1.0, 4), (1.0, 0.0, 4), (0.0, 1.0, 0),
                                              (0.0, 1.0, 2.5)])
def test_bad_bracket_or_step_count_fails(low, high, steps):
    with pytest.raises(search.SearchError):
        search.bisect(lambda offset: offset > 0.5, low, high, steps)


def test_width_must_be_positive():
    with pytest.raises(search.SearchError):
        search.around(lambda offset: offset > 0.5, 0.5, 0.0, 4)

# ============================================================================
# search.py    constraint search by bracketed bisection
# ============================================================================

import dataclasses


class SearchError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Boundary:
    passing: float     # last offset that passed, the published constraint
    failing: float     # first offset that failed
    probes: int


def bisect(passes, low, high, steps):
    """Narrow [low, high] to the pass/fail boundary in a fixed number of halvings.

    Exactly one end must pass; which one does not matter, so setup (early data
    passes) and hold (late data passes) use the same search.
    """
    if not isinstance(steps, int) or steps < 1:
        raise SearchError(f"step count {steps!r} must be a positive integer")
    if not low < high:
        raise SearchError(f"bracket {low:g} to {high:g} is empty")
    low_passes, high_passes = bool(passes(low)), bool(passes(high))
    if low_passes == high_passes:
        verdict = "pass" if low_passes else "fail"
        raise SearchError(f"both ends of {low:g} to {high:g} {verdict}, so the bracket "
                          f"holds no boundary")
    good, bad = (low, high) if low_passes else (high, low)
    for _ in range(steps):
        middle = (good + bad) / 2
        if passes(middle):
            good = middle
        else:
            bad = middle
    return Boundary(good, bad, steps + 2)


def around(passes, neighbour, width, steps):
    """Search a bracket of +-width about the constraint found at the neighbouring grid point."""
    if not width > 0:
        raise SearchError(f"bracket width {width!r} must be positive")
    return bisect(passes, neighbour - width, neighbour + width, steps)

# ============================================================================
# measure.py    delays, slews, charge and energy from waveforms
# ============================================================================

import numpy


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Waveform primitives
# ----------------------------------------------------------------------------

def crossing(time, values, level, rising, start, stop):
    """First time in [start, stop] at which values pass level in the given direction."""
    offset = numpy.asarray(values, dtype=float) - level
    time = numpy.asarray(time, dtype=float)
    if rising:
        found = numpy.nonzero((offset[:-1] < 0) & (offset[1:] >= 0))[0]
    else:
        found = numpy.nonzero((offset[:-1] > 0) & (offset[1:] <= 0))[0]
    for index in found:
        if time[index + 1] < start:
            continue
        if time[index] > stop:
            break
        fraction = offset[index] / (offset[index] - offset[index + 1])
        moment = time[index] + fraction * (time[index + 1] - time[index])
        if start <= moment <= stop:
            return float(moment)
    sense = "rising" if rising else "falling"
    raise MeasureError(f"no {sense} crossing of {level:.4g} between {start:.4g} and {stop:.4g}")


def value_at(time, values, moment):
    time = numpy.asarray(time, dtype=float)
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"time {moment:.4g} lies outside the waveform "
                           f"({time[0]:.4g} to {time[-1]:.4g})")
    return float(numpy.interp(moment, time, values))


def integral(time, values, start, stop):
    """Trapezoidal integral over [start, stop], with both ends interpolated."""
    if stop <= start:
        raise MeasureError(f"empty integration window {start:.4g} to {stop:.4g}")
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    inside = (time > start) & (time < stop)
    points = numpy.concatenate(([start], time[inside], [stop]))
    samples = numpy.concatenate(([value_at(time, values, start)], values[inside],
                                 [value_at(time, values, stop)]))
    return float(numpy.sum((points[1:] - points[:-1]) * (samples[1:] + samples[:-1]) / 2))


def settled(time, values, target, tolerance, moment, what):
    level = value_at(time, values, moment)
    if abs(level - target) > tolerance:
        raise MeasureError(f"{what} is {level:.4g} at {moment:.4g}, not within "
                           f"{tolerance:.3g} of {target:.4g}")
    return level


# ----------------------------------------------------------------------------
# Figures of one edge
# ----------------------------------------------------------------------------

def edge(time, source, target, vdd, thresholds, source_rising, target_rising, start, stop):
    """50 % delay from source to target and the 20 to 80 % slew of target."""
    middle = thresholds["delay"] * vdd
    low, high = (share * vdd for share in thresholds["slew"])
    launched = crossing(time, source, middle, source_rising, start, stop)
    arrived = crossing(time, target, middle, target_rising, start, stop)
    if target_rising:
        first = crossing(time, target, low, True, start, stop)
        last = crossing(time, target, high, True, first, stop)
    else:
        first = crossing(time, target, high, False, start, stop)
        last = crossing(time, target, low, False, first, stop)
    return {"delay": arrived - launched, "slew": last - first}


def slowest(candidates):
    """The candidate with the largest delay; the first one wins a tie."""
    if not candidates:
        raise MeasureError("no candidate to pick the slowest from")
    best = candidates[0]
    for candidate in candidates[1:]:
        if candidate["delay"] > best["delay"]:
            best = candidate
    return best


# ----------------------------------------------------------------------------
# Measures printed by an ngspice deck
# ----------------------------------------------------------------------------

def printed(log, names, source, pattern):
    """Value of every declared measure that a log prints, each exactly once.

    pattern finds (name, value) pairs in the log. Values are returned as read, and a
    caller judges their sign and range.
    """
    found = {}
    for name, value in pattern.findall(log):
        name = name.lower()
        if name not in names:
            continue
        if name in found:
            raise MeasureError(f"{source}: measure {name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise MeasureError(f"{source}: measure {name} has unreadable value {value!r}")
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{source}: no figure for {', '.join(missing)}")
    return found

"""Waveform measurements and constraint searches."""

import numpy


class MeasureError(ValueError):
    pass


class SearchError(RuntimeError):
    pass


def crossing(time, values, level, after=0.0, rising=None):
    """First time after `after` that values cross level, or None."""
    time, values = numpy.asarray(time), numpy.asarray(values)
    if time.shape != values.shape or time.ndim != 1 or len(time) < 2:
        raise MeasureError("time and values must be one row each of the same length")
    above = values >= level
    for index in numpy.nonzero(above[1:] != above[:-1])[0]:
        if time[index + 1] <= after:
            continue
        going_up = bool(above[index + 1])
        if rising is not None and going_up != rising:
            continue
        v0, v1 = values[index], values[index + 1]
        t0, t1 = time[index], time[index + 1]
        moment = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if moment > after:
            return float(moment)
    return None


def crossings(time, values, level, after=0.0) -> int:
    """Count the crossings of level after a time."""
    time, values = numpy.asarray(time), numpy.asarray(values)
    above = values[time > after] >= level
    return int(numpy.count_nonzero(above[1:] != above[:-1]))


def delay(time, source, target, vdd, after, source_rising, target_rising):
    """50 % to 50 % delay from the first source edge after a time."""
    start = crossing(time, source, 0.5 * vdd, after, source_rising)
    if start is None:
        raise MeasureError("the input makes no such edge")
    end = crossing(time, target, 0.5 * vdd, start, target_rising)
    return None if end is None else end - start


def transition(time, values, vdd, after, rising, low=0.2, high=0.8):
    """Slew between the library's thresholds, from a time on."""
    first, second = (low, high) if rising else (high, low)
    start = crossing(time, values, first * vdd, after, rising)
    if start is None:
        return None
    end = crossing(time, values, second * vdd, start, rising)
    return None if end is None else end - start


def integral(time, values, start, stop) -> float:
    """Trapezoid integral of values between two times."""
    time, values = numpy.asarray(time), numpy.asarray(values)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    points = numpy.concatenate(([start], time[inside], [stop]))
    samples = numpy.interp(points, time, values)
    return float(numpy.sum(0.5 * (samples[1:] + samples[:-1]) * numpy.diff(points)))


def average(time, values, start, stop) -> float:
    return integral(time, values, start, stop) / (stop - start)


def settled(time, values, vdd, expected: bool, after, margin=0.1) -> bool:
    """True if values stay within margin of the expected rail after a time."""
    time, values = numpy.asarray(time), numpy.asarray(values)
    tail = values[time >= after]
    if len(tail) == 0:
        raise MeasureError("no samples after the settling time")
    rail = vdd if expected else 0.0
    return bool(numpy.all(numpy.abs(tail - rail) <= margin * vdd))


def worst(values, largest=True):
    """Pick the largest (or least) of (value, label) pairs; None values fail."""
    values = list(values)
    if not values:
        raise MeasureError("nothing to pick from")
    for value, label in values:
        if value is None:
            raise MeasureError(f"no value for {label}")
    return (max if largest else min)(values, key=lambda pair: pair[0])


def search(passes, start, step, resolution, limit):
    """Least passing value of a constraint, to within resolution.

    passes(x) must be monotonic, failing below the constraint and passing at
    and above it. The search brackets outward from start with a step that
    doubles, then bisects. It stops with an error when no pass and fail pair
    lies within plus or minus limit.
    """
    if step <= 0 or resolution <= 0 or limit <= 0:
        raise SearchError("step, resolution and limit must be positive")
    if abs(start) > limit:
        raise SearchError(f"start {start:.4g} lies outside plus or minus {limit:.4g}")

    # Bracket from the start point, stepping out with a doubling step
    low = high = None
    if passes(start):
        high = start
    else:
        low = start
    distance = step
    while low is None or high is None:
        if low is None:
            if high <= -limit:
                raise SearchError(f"still passes at {-limit:.4g}, so no bracket within plus or minus {limit:.4g}")
            probe = max(start - distance, -limit)
        else:
            if low >= limit:
                raise SearchError(f"still fails at {limit:.4g}, so no bracket within plus or minus {limit:.4g}")
            probe = min(start + distance, limit)
        if passes(probe):
            high = probe
        else:
            low = probe
        distance *= 2

    # Bisect the bracket
    while high - low > resolution:
        middle = 0.5 * (low + high)
        if passes(middle):
            high = middle
        else:
            low = middle
    return high

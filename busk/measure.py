"""Waveform measurements and constraint searches."""

import math
from dataclasses import dataclass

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


def pushout_margin(delay, reference, pushout):
    """Margin of a capture against a CLK to Q push-out limit, for the secant search.

    It is 1/pushout less reference/(delay - reference): at most 0 where the
    delay lies within the push-out, above 0 beyond it, and None for no
    capture. A push-out that grows as 1/(x - c) towards a cliff at c makes it
    a straight line in x, so secant steps on it land close to the crossing.
    Far from the crossing the push-out does not follow that curve, so a
    push-out under a third or over three times the limit gives minus or plus
    infinity, which the search reads as a pass or a fail with no slope.
    """
    if delay is None:
        return None
    excess = delay / reference - 1
    if excess < pushout / 3:
        return -math.inf
    if excess > 3 * pushout:
        return math.inf
    return 1 / pushout - 1 / excess


@dataclass(frozen=True)
class Bracket:
    """The last pass and fail of a constraint search, and the transients it took."""

    passing: float
    failing: float
    probes: int
    slope: float = None


def converge(margin, start, step, resolution, limit, slope=None, known=None):
    """Least passing value of a constraint, with the failing value next to it.

    margin(x) is at most 0 for a pass and above 0 for a fail, and None for a
    capture that failed outright, as pushout_margin gives it. It must rise as
    x falls. The search probes the start (the neighbouring grid
    point's result), steps towards the other side, and then takes secant
    steps on the margin, aiming each probe just past the estimated crossing so
    that the next probe can close the bracket. After three probes in a row
    that each leave more than half of the bracket, it bisects, so the search
    never takes many more probes than bisection would. It ends with a pass
    and a fail at most resolution apart, and stops with an error when no pass
    and fail pair lies within plus or minus limit. slope, the margin's slope
    at the neighbouring point's crossing, lets the first step from a start
    with a finite margin be a secant step too; the bracket returns the slope
    at its own crossing. known maps values already simulated to their
    margins, which the search uses without simulating them again.
    """
    if step <= 0 or resolution <= 0 or limit <= 0:
        raise SearchError("step, resolution and limit must be positive")
    if abs(start) > limit:
        raise SearchError(f"start {start:.4g} lies outside plus or minus {limit:.4g}")
    seen = dict(known or {})
    simulated = len(seen)

    def probe(x):
        x = min(max(x, -limit), limit)
        if x not in seen:
            seen[x] = margin(x)
        return x

    def passes(x):
        return seen[x] is not None and seen[x] <= 0

    # Bracket outward from the start, with secant steps once two margins lie on one side
    probe(start)
    distance = step
    while True:
        passing = [x for x in seen if passes(x)]
        failing = [x for x in seen if not passes(x)]
        if passing and failing:
            break
        finite = [x for x in seen if seen[x] is not None and math.isfinite(seen[x])]
        if len(seen) == 1 and start in seen and finite and slope is not None and slope < 0:
            # Step from the start along the neighbouring point's slope
            estimate = start - seen[start] / slope
            offset = 0.5 * resolution if passing else -0.5 * resolution
            target = min(max(estimate - offset, start - 4 * distance), start + 4 * distance)
            if abs(target - start) >= resolution:
                probe(target)
                continue
        if passing:
            low = min(passing)
            if low <= -limit:
                raise SearchError(f"still passes at {-limit:.4g}, so no bracket within plus or minus {limit:.4g}")
            target = low - distance
            estimate = _secant(seen, sorted(x for x in passing if math.isfinite(seen[x]))[:2])
            if estimate is not None and estimate < low:
                target = max(estimate - 0.5 * resolution, low - 4 * distance)
        else:
            high = max(failing)
            if high >= limit:
                raise SearchError(f"still fails at {limit:.4g}, so no bracket within plus or minus {limit:.4g}")
            target = high + distance
            estimate = _secant(seen, sorted(x for x in failing if seen[x] is not None and math.isfinite(seen[x]))[-2:])
            if estimate is not None and estimate > high:
                target = min(estimate + 0.5 * resolution, high + 4 * distance)
        probe(target)
        distance *= 2

    # Close the bracket by secant steps, guarded by bisection
    high = min(passing)
    low = max(x for x in seen if not passes(x) and x < high)
    stalls = 0
    while high - low > resolution:
        span = high - low
        target = 0.5 * (low + high)
        estimate = _crossing(seen, low, high) if span > 2 * resolution and stalls < 3 else None
        if estimate is not None:
            # Aim just past the estimate, so that the next probe can close the bracket
            if high - estimate <= 1.5 * resolution:
                target = high - resolution
            elif estimate - low <= 1.5 * resolution:
                target = low + resolution
            else:
                target = estimate + 0.5 * resolution
        x = probe(min(max(target, low + 0.5 * resolution), high - 0.5 * resolution))
        if passes(x):
            high = x
        else:
            low = x
        stalls = stalls + 1 if high - low > 0.5 * span else 0
    return Bracket(high, low, len(seen) - simulated, _slope(seen))


def _secant(seen, pair):
    """Where the line through two margins crosses zero, or None."""
    if len(pair) < 2 or any(seen[x] is None or not math.isfinite(seen[x]) for x in pair):
        return None
    (x0, m0), (x1, m1) = ((x, seen[x]) for x in pair)
    if m0 == m1:
        return None
    return x0 - m0 * (x1 - x0) / (m1 - m0)


def _nearest_zero(seen) -> list:
    """The two values whose finite margins lie nearest zero, or fewer."""
    return [x for _, x in sorted((abs(seen[x]), x) for x in seen if seen[x] is not None and math.isfinite(seen[x]))[:2]]


def _slope(seen):
    """Slope of the margin between the two finite margins nearest zero, or None."""
    pair = _nearest_zero(seen)
    if len(pair) < 2:
        return None
    result = (seen[pair[1]] - seen[pair[0]]) / (pair[1] - pair[0])
    return result if result < 0 else None


def _crossing(seen, low, high):
    """Secant estimate of the crossing inside a bracket, from the two margins nearest zero."""
    estimate = _secant(seen, _nearest_zero(seen))
    if estimate is None or not low < estimate < high:
        return None
    return estimate

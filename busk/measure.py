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
    """The last pass and fail of a constraint search, the transients it took, and where its margin crosses zero."""

    passing: float
    failing: float
    probes: int
    slope: float = None
    crossing: float = None


def converge(margin, start, step, resolution, limit, slope=None, known=None):
    """Least passing value of a constraint on a grid of the resolution, with the failing value next to it.

    margin(x) is at most 0 for a pass and above 0 for a fail, and None for a
    capture that failed outright, as pushout_margin gives it. It must rise as
    x falls. Every probe lies on a multiple of resolution, so the search ends
    with a pass and a fail one resolution apart whose pass is the least
    passing multiple, whatever the path that led there. The search probes
    the grid value just above the start, the predicted crossing, and steps
    towards the other side: by the straight line through two finite margins,
    or from one margin along slope, the margin's slope at a neighbouring
    point's crossing, else by a doubling step. Inside a bracket it aims at
    the grid value on either side of the estimated crossing, so that one
    more probe can close it. After three probes in a row that each leave
    more than half of the bracket, it bisects. It stops with an error when
    no pass and fail pair lies within plus or minus limit. known maps grid
    values already simulated to their margins, which the search uses
    without simulating them again. The bracket returns the slope and the
    crossing by the straight line between its pass and fail, where both
    margins are finite, else the middle of the bracket.
    """
    if step <= 0 or resolution <= 0 or limit <= 0:
        raise SearchError("step, resolution and limit must be positive")
    if abs(start) > limit:
        raise SearchError(f"start {start:.4g} lies outside plus or minus {limit:.4g}")
    bound = math.floor(limit / resolution + 1e-9)
    seen = {round(value / resolution): result for value, result in (known or {}).items()}
    simulated = len(seen)

    def probe(k):
        k = min(max(int(k), -bound), bound)
        if k not in seen:
            seen[k] = margin(k * resolution)
        return k

    def passes(k):
        return seen[k] is not None and seen[k] <= 0

    def finite(k):
        return seen[k] is not None and math.isfinite(seen[k])

    # Probe the grid value just above the predicted crossing
    probe(math.ceil(start / resolution - 1e-9))
    distance = max(1, round(step / resolution))
    unit_slope = slope * resolution if slope is not None and slope < 0 else None
    while True:
        passing = [k for k in seen if passes(k)]
        failing = [k for k in seen if not passes(k) and (not passing or k < min(passing))]
        if passing and failing:
            break
        numbers = sorted(k for k in seen if finite(k))
        estimate = _secant(seen, _nearest_zero(seen)) if len(numbers) >= 2 else None
        if estimate is None and len(numbers) == 1 and unit_slope is not None:
            estimate = numbers[0] - seen[numbers[0]] / unit_slope
        if passing:
            low = min(passing)
            if low <= -bound:
                raise SearchError(f"still passes at {-limit:.4g}, so no bracket within plus or minus {limit:.4g}")
            target = low - distance
            if estimate is not None and estimate < low:
                target = min(max(math.ceil(estimate - 1e-9) - 1, low - 4 * distance), low - 1)
        else:
            high = max(failing)
            if high >= bound:
                raise SearchError(f"still fails at {limit:.4g}, so no bracket within plus or minus {limit:.4g}")
            target = high + distance
            if estimate is not None and estimate > high:
                target = max(min(math.ceil(estimate - 1e-9), high + 4 * distance), high + 1)
        probe(target)
        distance *= 2

    # Close the bracket at the grid values beside the estimated crossing, guarded by bisection
    high = min(passing)
    low = max(failing)
    stalls = 0
    while high - low > 1:
        span = high - low
        target = (low + high) // 2
        estimate = _crossing(seen, low, high) if stalls < 3 else None
        if estimate is not None:
            above = math.ceil(estimate - 1e-9)
            target = above if above - estimate < 0.5 else above - 1
        k = probe(min(max(target, low + 1), high - 1))
        if passes(k):
            high = k
        else:
            low = k
        stalls = stalls + 1 if high - low > 0.5 * span else 0
    crossing = _secant(seen, [low, high])
    if crossing is None or not low <= crossing <= high:
        crossing = 0.5 * (low + high)
    unit = _slope(seen)
    return Bracket(high * resolution, low * resolution, len(seen) - simulated, None if unit is None else unit / resolution, crossing * resolution)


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


# Largest margin, either side of zero, that the slope is fitted over
SLOPE_SPAN = 5.0


def _slope(seen):
    """Slope of the margin by least squares over the finite margins near zero, or between the two nearest, or None.

    A fit over several points averages out the noise of runs one grid step apart.
    """
    near = [x for x in seen if seen[x] is not None and math.isfinite(seen[x]) and abs(seen[x]) <= SLOPE_SPAN]
    if len(near) < 2:
        near = _nearest_zero(seen)
    if len(near) < 2:
        return None
    mean_x = sum(near) / len(near)
    mean_m = sum(seen[x] for x in near) / len(near)
    spread = sum((x - mean_x) ** 2 for x in near)
    result = sum((x - mean_x) * (seen[x] - mean_m) for x in near) / spread
    return result if result < 0 else None


def _crossing(seen, low, high):
    """Secant estimate of the crossing inside a bracket, from the two margins nearest zero."""
    estimate = _secant(seen, _nearest_zero(seen))
    if estimate is None or not low < estimate < high:
        return None
    return estimate

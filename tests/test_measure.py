"""Waveform measurements and constraint searches."""

import math
import random

import numpy
import pytest

from busk import measure
from busk.measure import MeasureError, SearchError


def ramp_wave(start, duration, vdd=1.8, stop=10.0, rising=True):
    time = numpy.array([0.0, start, start + duration, stop])
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    return time, numpy.array([low, low, high, high])


def test_crossing_of_a_straight_ramp():
    print("crossing: 50 % of a ramp from 1 to 2")
    time, values = ramp_wave(1.0, 1.0)
    assert measure.crossing(time, values, 0.9) == pytest.approx(1.5)
    assert measure.crossing(time, values, 0.9, rising=False) is None
    assert measure.crossing(time, values, 0.9, after=1.6) is None


def test_crossing_refuses_rows_of_unequal_length():
    print("crossing: garbled input")
    with pytest.raises(MeasureError):
        measure.crossing([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)


def test_delay_and_transition_by_the_thresholds():
    print("delay and slew: 20 to 80 % of a ramp of 1 unit is 0.6")
    time = numpy.linspace(0.0, 10.0, 1001)
    source = numpy.interp(time, [0, 1, 2, 10], [0, 0, 1.8, 1.8])
    target = numpy.interp(time, [0, 3, 4, 10], [1.8, 1.8, 0, 0])
    assert measure.delay(time, source, target, 1.8, 0.0, True, False) == pytest.approx(2.0)
    assert measure.transition(time, target, 1.8, 0.0, False) == pytest.approx(0.6)
    assert measure.transition(time, target, 1.8, 0.0, True) is None
    with pytest.raises(MeasureError):
        measure.delay(time, source, target, 1.8, 0.0, False, False)


def test_crossings_counts_a_glitch():
    print("crossings: one clean edge, then a glitch")
    time = numpy.arange(7.0)
    assert measure.crossings(time, [0, 0, 1.8, 1.8, 1.8, 1.8, 1.8], 0.9) == 1
    assert measure.crossings(time, [0, 0, 1.8, 0.5, 1.8, 1.8, 1.8], 0.9) == 3


def test_integral_of_a_constant_and_window_limits():
    print("integral: a constant current over part of the window")
    time = numpy.array([0.0, 10.0])
    assert measure.integral(time, [2.0, 2.0], 1.0, 4.0) == pytest.approx(6.0)
    assert measure.average(time, [2.0, 2.0], 1.0, 4.0) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        measure.integral(time, [2.0, 2.0], 1.0, 10.5)


def test_settled_just_inside_and_just_past_the_margin():
    print("settled: 0.179 V off a 1.8 V rail holds, 0.181 V does not")
    time = numpy.arange(4.0)
    assert measure.settled(time, [0, 1.8, 1.621, 1.621], 1.8, True, 1.5)
    assert not measure.settled(time, [0, 1.8, 1.619, 1.8], 1.8, True, 1.5)
    with pytest.raises(MeasureError):
        measure.settled(time, [0, 0, 0, 0], 1.8, False, 5.0)


@pytest.mark.parametrize("values", [[(1.0, "a"), (2.0, "b")], [(2.0, "b"), (1.0, "a")]])
def test_worst_picks_the_largest_and_least_in_either_order(values):
    print(f"worst: {values}")
    assert measure.worst(values) == (2.0, "b")
    assert measure.worst(values, largest=False) == (1.0, "a")


def test_worst_refuses_a_missing_value_and_an_empty_list():
    print("worst: a None value and no values")
    with pytest.raises(MeasureError):
        measure.worst([(1.0, "a"), (None, "b")])
    with pytest.raises(MeasureError):
        measure.worst([])


def threshold(limit, calls=None):
    def passes(value):
        if calls is not None:
            calls.append(value)
        return value >= limit

    return passes


@pytest.mark.parametrize("start", [-500.0, 0.0, 137.0, 900.0])
@pytest.mark.parametrize("constraint", [-1234.5, -3.0, 0.0, 88.8, 2999.0])
def test_search_finds_the_constraint_to_the_resolution(start, constraint):
    print(f"search: constraint {constraint} from {start}")
    found = measure.search(threshold(constraint), start, 20.0, 1.0, 3000.0)
    assert constraint <= found <= constraint + 1.0


def test_search_brackets_outward_from_the_start():
    print("search: the first probes step out from the neighbouring result")
    calls = []
    measure.search(threshold(95.0, calls), 100.0, 20.0, 1.0, 3000.0)
    assert calls[:3] == [100.0, 80.0, 90.0]
    calls = []
    measure.search(threshold(-35.0, calls), 100.0, 20.0, 1.0, 3000.0)
    assert calls[:5] == [100.0, 80.0, 60.0, 20.0, -60.0]


def test_search_stops_just_past_the_limit():
    print("search: a constraint 1 past plus or minus the limit has no bracket")
    with pytest.raises(SearchError, match="still fails at 3000"):
        measure.search(threshold(3001.0), 0.0, 20.0, 1.0, 3000.0)
    with pytest.raises(SearchError, match="still passes at -3000"):
        measure.search(threshold(-3001.0), 0.0, 20.0, 1.0, 3000.0)


def test_search_at_the_limit_itself_is_found():
    print("search: a constraint exactly at plus 3000 is found")
    assert measure.search(threshold(3000.0), 0.0, 20.0, 1.0, 3000.0) == 3000.0


def test_search_refuses_bad_settings():
    print("search: zero step and a start beyond the limit")
    with pytest.raises(SearchError):
        measure.search(threshold(0.0), 0.0, 0.0, 1.0, 3000.0)
    with pytest.raises(SearchError):
        measure.search(threshold(0.0), 3001.0, 20.0, 1.0, 3000.0)


def test_search_does_not_read_an_error_as_a_failing_point():
    print("search: an aborted run stops the search")

    def aborted(value):
        raise RuntimeError("ngspice aborted")

    with pytest.raises(RuntimeError, match="aborted"):
        measure.search(aborted, 0.0, 20.0, 1.0, 3000.0)


def pushout(constraint, cliff_gap=20.0, calls=None, shape="hyperbolic"):
    """Search margin of a capture that slows as the margin shrinks and fails outright at a cliff.

    CLK to Q is 250 before the push-out and 275, 10 % more, at the constraint.
    """
    cliff = constraint - cliff_gap

    def margin(value):
        if calls is not None:
            calls.append(value)
        if value <= cliff:
            return None
        if shape == "hyperbolic":
            delay = 250.0 + 25.0 * cliff_gap / (value - cliff)
        else:
            delay = 250.0 + 25.0 * math.log(1 + 3 * cliff_gap / (value - cliff)) / math.log(4)
        return measure.pushout_margin(delay, 250.0, 0.1)

    return margin


@pytest.mark.parametrize("delay, passes", [(274.9, True), (275.1, False), (250.0, True), (240.0, True)])
def test_pushout_margin_just_inside_and_past_ten_percent(delay, passes):
    print(f"pushout margin: CLK to Q {delay} against 250 and a 10 % push-out")
    assert (measure.pushout_margin(delay, 250.0, 0.1) <= 0) == passes
    assert measure.pushout_margin(None, 250.0, 0.1) is None


@pytest.mark.parametrize("start", [-500.0, 0.0, 137.0, 900.0])
@pytest.mark.parametrize("constraint", [-1234.5, -3.0, 0.0, 88.8, 2999.0])
def test_converge_ends_with_a_pass_and_a_fail_one_resolution_apart(start, constraint):
    print(f"converge: constraint {constraint} from {start}")
    calls = []
    found = measure.converge(pushout(constraint, calls=calls), start, 20.0, 1.0, 3000.0)

    # Allow rounding at the constraint itself, where CLK to Q is 10 % over to the last bit
    assert found.failing < constraint + 1e-9 and constraint - 1e-9 <= found.passing
    assert found.passing - found.failing <= 1.0
    assert found.passing in calls and found.failing in calls
    assert found.probes == len(set(calls))


def test_converge_reads_a_failed_capture_as_a_fail():
    print("converge: a step threshold with no margin values, as a bisection")
    found = measure.converge(lambda value: -1.0 if value >= 88.8 else None, 0.0, 20.0, 1.0, 3000.0)
    assert found.failing < 88.8 <= found.passing <= found.failing + 1.0


@pytest.mark.parametrize("shape", ["hyperbolic", "logarithmic"])
def test_converge_takes_fewer_probes_than_bisection(shape):
    print(f"converge: 200 {shape} push-out curves from a fixed seed, secant against bisection")
    generator = random.Random(7)
    secant = bisection = 0
    for _ in range(200):
        constraint = generator.uniform(-300.0, 900.0)
        gap = generator.uniform(5.0, 60.0)
        start = constraint + generator.uniform(-60.0, 60.0)
        calls = []
        secant += measure.converge(pushout(constraint, gap, shape=shape), start, 20.0, 1.0, 3000.0).probes
        margin = pushout(constraint, gap, calls, shape)

        def passes(value, margin=margin):
            result = margin(value)
            return result is not None and result <= 0

        measure.search(passes, start, 20.0, 1.0, 3000.0)
        bisection += len(calls)
    print(f"converge: {secant / 200:.2f} probes a point against {bisection / 200:.2f} by bisection")
    assert secant < 0.7 * bisection


def test_converge_stops_just_past_the_limit():
    print("converge: a constraint 1 past plus or minus the limit has no bracket")
    with pytest.raises(SearchError, match="still fails at 3000"):
        measure.converge(pushout(3001.0), 0.0, 20.0, 1.0, 3000.0)
    with pytest.raises(SearchError, match="still passes at -3000"):
        measure.converge(pushout(-3001.0, cliff_gap=5000.0), 0.0, 20.0, 1.0, 3000.0)


def test_converge_at_the_limit_itself_is_found():
    print("converge: a constraint exactly at plus 3000 is found")
    assert measure.converge(lambda value: -1.0 if value >= 3000.0 else None, 0.0, 20.0, 1.0, 3000.0).passing == 3000.0


def test_converge_refuses_bad_settings_and_stops_on_an_error():
    print("converge: zero step, a start beyond the limit, and an aborted run")
    with pytest.raises(SearchError):
        measure.converge(pushout(0.0), 0.0, 0.0, 1.0, 3000.0)
    with pytest.raises(SearchError):
        measure.converge(pushout(0.0), 3001.0, 20.0, 1.0, 3000.0)

    def aborted(value):
        raise RuntimeError("ngspice aborted")

    with pytest.raises(RuntimeError, match="aborted"):
        measure.converge(aborted, 0.0, 20.0, 1.0, 3000.0)


def test_converge_uses_known_runs_without_simulating_them_again():
    print("converge: a known pass and a known fail 1 apart need no probe; a known pass alone needs the fail below it")
    calls = []
    found = measure.converge(pushout(88.8, calls=calls), 89.0, 20.0, 1.0, 3000.0, known={89.0: -0.5, 88.0: 0.5})
    assert (found.passing, found.failing, found.probes, calls) == (89.0, 88.0, 0, [])
    found = measure.converge(pushout(88.8, calls=calls), 89.0, 20.0, 1.0, 3000.0, known={89.0: -0.5})
    assert 89.0 not in calls and found.probes == len(calls) and found.failing < 88.8 <= found.passing


def on_grid(value, resolution):
    return abs(value / resolution - round(value / resolution)) < 1e-9


@pytest.mark.parametrize("resolution, passing, failing", [(1.0, 89.0, 88.0), (0.5, 89.0, 88.5), (2.0, 90.0, 88.0)])
@pytest.mark.parametrize("start", [60.0, 88.8, 130.0])
def test_converge_probes_the_grid_and_ends_at_its_least_pass(start, resolution, passing, failing):
    print(f"converge: a crossing at 88.8 from {start} on a grid of {resolution} ends at {passing} and {failing}")
    calls = []
    found = measure.converge(pushout(88.8, calls=calls), start, 20.0, resolution, 3000.0)
    print(f"converge: probes {calls}")
    assert all(on_grid(value, resolution) for value in calls)
    assert (found.passing, found.failing) == (passing, failing)
    assert found.failing <= found.crossing <= found.passing


def test_converge_ends_at_the_least_passing_multiple_whatever_the_path():
    print("converge: 300 push-out curves from a fixed seed, each from three starts, end at the same grid pass")
    generator = random.Random(11)
    for _ in range(300):
        constraint = generator.uniform(-300.0, 900.0) + 0.5
        gap = generator.uniform(5.0, 60.0)
        ends = set()
        for start in (constraint - generator.uniform(1.0, 200.0), constraint, constraint + generator.uniform(1.0, 200.0)):
            found = measure.converge(pushout(constraint, gap), start, 20.0, 1.0, 3000.0)
            ends.add((found.passing, found.failing))
            assert found.failing <= found.crossing <= found.passing
        assert ends == {(math.ceil(constraint), math.ceil(constraint) - 1)}


@pytest.mark.parametrize("start", [60.0, 88.8, 130.0])
def test_converge_gives_the_crossing_and_slope_of_a_straight_margin(start):
    print(f"converge: a margin falling 0.05 a unit through zero at 88.8, from {start}")
    found = measure.converge(lambda value: -0.05 * (value - 88.8), start, 20.0, 1.0, 3000.0)
    assert (found.passing, found.failing) == (89.0, 88.0)
    assert found.crossing == pytest.approx(88.8, abs=1e-9)
    assert found.slope < 0 and found.slope == pytest.approx(-0.05, rel=1e-6)


def test_converge_gives_the_middle_and_no_slope_without_finite_margins():
    print("converge: a pass and fail margin only, so the crossing is the bracket's middle")
    found = measure.converge(lambda value: -math.inf if value >= 88.8 else None, 60.0, 20.0, 1.0, 3000.0)
    assert (found.passing, found.failing, found.crossing, found.slope) == (89.0, 88.0, 88.5, None)


def test_converge_takes_a_known_value_off_the_grid_as_its_neighbour():
    print("converge: known runs at 88.2 and 89.3 stand for 88 and 89, so no probe is needed")
    calls = []
    found = measure.converge(pushout(88.8, calls=calls), 88.8, 20.0, 1.0, 3000.0, known={88.2: 0.5, 89.3: -0.5})
    assert (found.passing, found.failing, found.probes, calls) == (89.0, 88.0, 0, [])
    calls = []
    found = measure.converge(pushout(88.8, calls=calls), 88.8, 20.0, 1.0, 3000.0, known={89.3: -0.5})
    assert 89.0 not in calls and 89.3 not in calls and all(on_grid(value, 1.0) for value in calls)
    assert (found.passing, found.failing, found.probes) == (89.0, 88.0, len(calls))

    # Runs at 87.6 and 89.6 stand for 88 and 90, so only 89 is left to probe
    calls = []
    found = measure.converge(pushout(88.8, calls=calls), 88.8, 20.0, 1.0, 3000.0, known={87.6: 0.5, 89.6: -0.5})
    assert (found.passing, found.failing, calls) == (89.0, 88.0, [89.0])

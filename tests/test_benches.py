"""Bench stimulus, capture rules and table assembly."""

import math
from types import SimpleNamespace

import numpy
import pytest

from busk import benches, characterise
from busk.benches import NS, PS, _Probe
from busk.measure import MeasureError
from busk.spice import Waves
from busk.stimulus import Wave, ramp

VDD = 1.8


def test_side_states_of_each_input():
    print("flop: the side states in which each input steers Q")
    flop = benches.SDFF
    assert list(flop.sensitive("D")) == [{"SI": False, "SE": False}, {"SI": True, "SE": False}]
    assert list(flop.sensitive("SI")) == [{"D": False, "SE": True}, {"D": True, "SE": True}]
    assert list(flop.sensitive("SE")) == [{"D": False, "SI": True}, {"D": True, "SI": False}]


def test_ramp_and_wave_points():
    print("wave: a 40 ps slew is a 66.7 ps ramp, centred on its 50 % time")
    assert ramp(40 * PS) == pytest.approx(66.667 * PS, rel=1e-4)
    wave = Wave(0.0).middle(1 * NS, 0.1 * NS, VDD)
    assert wave.points == [(0.0, 0.0), (0.95 * NS, 0.0), (1.05 * NS, VDD)]
    assert wave.alter("vd").startswith("alter @vd[pwl] = [ 0 0 9.5e-10 0 1.05e-09 1.8")


def test_wave_refuses_an_edge_out_of_order_or_without_a_ramp():
    print("wave: an edge before the last point, and a zero ramp")
    wave = Wave(0.0).edge(1 * NS, 0.1 * NS, VDD)
    with pytest.raises(ValueError, match="does not follow"):
        wave.edge(1.05 * NS, 0.1 * NS, 0.0)
    with pytest.raises(ValueError, match="positive ramp"):
        wave.edge(2 * NS, 0.0, 0.0)


def probe(output_points, stop=4 * NS):
    time = numpy.linspace(0.0, stop, 4001)
    clock = numpy.interp(time, [0, 1 * NS, 1.05 * NS, stop], [0, 0, VDD, VDD])
    output = numpy.interp(time, [point[0] for point in output_points], [point[1] for point in output_points])
    columns = {"v(clk)": clock, "v(q)": output, "i(vvpwr)": numpy.zeros_like(time)}
    return _Probe(Waves(time, columns), VDD, benches.SDFF)


def test_capture_of_a_clean_edge():
    print("capture: Q rises 300 ps after the clock's 50 % point")
    clean = probe([(0, 0), (1.3 * NS, 0), (1.35 * NS, VDD), (4 * NS, VDD)])
    assert clean.capture(1 * NS, True) == pytest.approx(0.3 * PS * 1000, rel=1e-3)


def test_capture_refuses_a_wrong_value_and_a_second_crossing():
    print("capture: Q stays low, or rises and falls back")
    assert probe([(0, 0), (4 * NS, 0)]).capture(1 * NS, True) is None
    bounce = probe([(0, 0), (1.3 * NS, 0), (1.35 * NS, VDD), (1.6 * NS, VDD), (1.65 * NS, 0), (2.0 * NS, 0), (2.05 * NS, VDD), (4 * NS, VDD)])
    assert bounce.capture(1 * NS, True) is None


@pytest.mark.parametrize("dip, captured", [(0.14, True), (0.16, False)])
def test_capture_refuses_a_dip_past_15_percent_after_arrival(dip, captured):
    print(f"capture: a dip of {dip:.0%} of the supply after Q arrived")
    low = VDD * (1 - dip)
    wave = probe([(0, 0), (1.3 * NS, 0), (1.35 * NS, VDD), (2.0 * NS, VDD), (2.05 * NS, low), (2.1 * NS, VDD), (4 * NS, VDD)])
    assert (wave.capture(1 * NS, True) is not None) == captured


class FakeFlopBench:
    """Stands in for FlopBench, with constraints from a table of thresholds."""

    def __init__(self, thresholds, reference=250 * PS, pushout=0.1):
        self.flop = benches.SDFF
        self.thresholds = thresholds
        self.reference = reference
        self.pushout = pushout

    def constraint(self, pin, kind, rising, side, clock_slew, data_slew, value):
        if value >= 3 * NS - 1e-15:
            return self.reference
        threshold = self.thresholds[(pin, kind, rising, side["SI"] if pin == "D" else None)]
        return self.reference if value >= threshold else None


def settings(**changes):
    base = characterise.load_settings()
    values = dict(base.__dict__, constraint_slews=(40 * PS,), **changes)
    return characterise.Settings(**values)


@pytest.mark.parametrize("first, second", [(120 * PS, 180 * PS), (180 * PS, 120 * PS)])
def test_constraint_table_takes_the_worst_side_state_in_either_order(first, second):
    print(f"constraint table: side states at {first / PS:.0f} and {second / PS:.0f} ps")
    thresholds = {}
    for rising in (True, False):
        thresholds[("D", "setup", rising, False)] = first
        thresholds[("D", "setup", rising, True)] = second
    table = characterise.constraint_table(FakeFlopBench(thresholds), settings(), "setup", "D")
    for value in table.values():
        assert 180 * PS <= value <= 181 * PS


def test_constraint_table_stops_without_a_clean_reference():
    print("constraint table: no capture even 3 ns from the clock")
    bench = FakeFlopBench({}, reference=None)
    with pytest.raises(MeasureError, match="no clean capture"):
        characterise.constraint_table(bench, settings(), "setup", "D")


@pytest.mark.parametrize("order", [(300, 280, 310, 290), (310, 290, 300, 280)])
def test_clock_to_q_takes_the_slowest_state_in_either_order(order):
    print(f"clock to Q: four side states with delays {order} ps")
    delays = iter(order * 2)

    def clock_to_output(rise, fall, slew, load):
        value = next(delays) * PS
        return {edge: {"delay": value, "slew": value / 4, "energy": 0.0} for edge in ("rise", "fall")}

    bench = SimpleNamespace(flop=benches.SDFF, clock_to_output=clock_to_output)
    table = characterise.clock_to_q_table(bench, settings(slews=(40 * PS,), loads=(6e-15,)))
    point = table[(40 * PS, 6e-15)]
    assert point["rise"]["delay"] == pytest.approx(310 * PS)
    assert point["rise"]["slew"] == pytest.approx(310 * PS / 4)


def test_constraint_is_the_margin_of_ten_percent_push_out():
    print("constraint table: CLK to Q grows as the margin shrinks, 10 % over at 200 ps")
    reference = 250 * PS

    class PushOut(FakeFlopBench):
        def constraint(self, pin, kind, rising, side, clock_slew, data_slew, value):
            if value <= 0:
                return None
            return reference * (1 + max(0.0, 0.1 * (400 * PS - value) / (200 * PS)))

    table = characterise.constraint_table(PushOut({}, reference=reference), settings(), "setup", "D")
    for value in table.values():
        assert 199.999 * PS <= value <= 201 * PS

    # Just past the limit, 199 ps pushes out by 10.05 %, which fails
    assert PushOut({}).constraint("D", "setup", True, {"SI": False}, 0, 0, 200 * PS) <= reference * 1.1 + 1e-18
    assert PushOut({}).constraint("D", "setup", True, {"SI": False}, 0, 0, 199 * PS) > reference * 1.1


def test_constraint_refuses_a_margin_past_the_bench_limit():
    print("constraint: a margin 1 ps past plus or minus 3 ns is refused before any run")
    bench = benches.FlopBench(None, benches.SDFF, VDD, 0.1)
    for value in (3 * NS + PS, -3 * NS - PS):
        with pytest.raises(MeasureError, match="beyond the bench"):
            bench.constraint("D", "setup", True, {"SI": False, "SE": False}, 40 * PS, 40 * PS, value)


def test_pulse_cases_are_every_edge_that_changes_q():
    print("pulse: twelve data edges, each changing the next state")
    bench = benches.FlopBench(None, benches.SDFF, VDD, 0.1)
    cases = list(bench.pulse_cases())
    assert len(cases) == 12
    for before, after in cases:
        assert benches.SDFF.next_state(before) != benches.SDFF.next_state(after)
        assert sum(before[pin] != after[pin] for pin in before) == 1


class FakePulseBench:
    """Stands in for FlopBench, with one narrowest pulse per captured state."""

    def __init__(self, narrowest, reference=250 * PS):
        self.flop = benches.SDFF
        self.narrowest = narrowest
        self.reference = reference

    def pulse_cases(self):
        return benches.FlopBench.pulse_cases(self)

    def pulse(self, high, slew, width, before, after):
        threshold = self.narrowest.get(tuple(sorted(after.items())), 100 * PS)
        return self.reference if width >= threshold else None


@pytest.mark.parametrize("first, second", [(150 * PS, 210 * PS), (210 * PS, 150 * PS)])
def test_pulse_table_takes_the_widest_case_in_either_order(first, second):
    print(f"pulse table: two cases at {first / PS:.0f} and {second / PS:.0f} ps")
    scan = tuple(sorted({"D": True, "SI": False, "SE": True}.items()))
    data = tuple(sorted({"D": True, "SI": False, "SE": False}.items()))
    table = characterise.pulse_table(FakePulseBench({scan: first, data: second}), settings())
    for value in table.values():
        assert 210 * PS <= value <= 211 * PS


def test_pulse_table_stops_without_a_clean_reference():
    print("pulse table: no capture even with a 3 ns pulse")
    with pytest.raises(MeasureError, match="no clean capture"):
        characterise.pulse_table(FakePulseBench({}, reference=None), settings())


class RecordingBench(FakeFlopBench):
    """FakeFlopBench that keeps every probe short of the reference capture."""

    def __init__(self, thresholds, reference=250 * PS):
        super().__init__(thresholds, reference)
        self.probes = []

    def constraint(self, pin, kind, rising, side, clock_slew, data_slew, value):
        if value < 3 * NS - 1e-15:
            self.probes.append((rising, side["SI"], value))
        return super().constraint(pin, kind, rising, side, clock_slew, data_slew, value)


def first_drive(thresholds):
    """The first drive's outcome of its setup_D table, searched on the fake bench."""
    brackets, search = {}, characterise.Search()
    result = characterise.constraint_table(FakeFlopBench(thresholds), settings(), "setup", "D", brackets, search=search)
    return characterise.Outcome(
        "busk_sdff_1", "lay_tt_025C_1v80", "setup_D", result, 0, 0.0, brackets, [], dict(search.known), search.points, 0.0, dict(search.slopes), dict(search.references)
    )


def run_drive_bench(monkeypatch, bench, first):
    """Run the drive bench of busk_sdff_2 against a first drive's outcome, on a fake bench."""
    monkeypatch.setattr(characterise.benches, "FlopBench", lambda *arguments, **keywords: bench)
    table = first.table
    job = characterise.Job("busk_sdff_2", "sdff", "lay_tt_025C_1v80", table, "", "", settings(), "busk_sdff_1", ("busk_sdff_1", first.corner, table), (), first)
    search = characterise.Search(prior=first.crossings, prior_slopes=first.slopes, prior_references=first.references)
    brackets, lines = {}, []
    result = characterise.drive_bench(None, None, job, VDD, brackets, search, lines)
    for line in lines:
        print(line)
    return result, brackets, search, lines


def setup_thresholds(worst, shift=0.0):
    """Setup of D by edge and SI: the rising edge worst at SI high, the falling edge 100 ps more."""
    values = {}
    for rising, extra in ((True, 0.0), (False, 100 * PS)):
        values[("D", "setup", rising, False)] = worst - 30 * PS + extra + shift
        values[("D", "setup", rising, True)] = worst + extra + shift
    return values


@pytest.mark.parametrize(
    "worst, shift, taken",
    [
        (60.4, 0, True), (60.4, 1, False), (60.4, -1, False),
        (180.4, 0, True), (180.4, 1, True), (180.4, -1, True), (180.4, 2, False), (180.4, -2, False),
        (250.4, 2, True), (250.4, -2, True), (250.4, 3, False), (250.4, -3, False),
    ],
)
def test_a_further_drive_takes_a_constraint_table_only_within_the_tolerance(monkeypatch, worst, shift, taken):
    steps = math.floor(0.01 * math.ceil(worst))
    print(f"drive bench: least entry {worst} ps, tolerance {steps} grid steps, the further drive {shift:+d} ps off")
    first = first_drive(setup_thresholds(worst * PS))
    here = setup_thresholds(worst * PS, shift * PS)
    bench = RecordingBench(here)
    result, brackets, search, lines = run_drive_bench(monkeypatch, bench, first)
    assert lines[0].endswith("the table is taken" if taken else "the table is searched here")

    # Check that only the entry of least magnitude is tried, at its pass and fail moved out by the tolerance
    tried = bench.probes if taken else bench.probes[: 2 if shift > 0 else 4]
    passing = math.ceil(worst)
    assert {(rising, round(value / PS)) for rising, _, value in tried} <= {(True, passing + steps), (True, passing - 1 - steps)}
    if taken:
        assert result == first.result and brackets == first.brackets and search.known == first.crossings
    else:
        for (rising, _, _), value in result.items():
            assert round(value / PS) == math.ceil(here[("D", "setup", rising, True)] / PS)
            assert brackets[(rising, 40 * PS, 40 * PS)][0] == value


@pytest.mark.parametrize("label", [False, True])
@pytest.mark.parametrize("first_value, second_value", [(120.4, 180.4), (180.4, 120.4)])
def test_the_drive_bench_tries_every_side_state_at_the_upper_value_in_either_order(monkeypatch, label, first_value, second_value):
    print(f"drive bench: the first drive's worst side state has SI {'high' if label else 'low'}, the further drive's sides at {first_value} and {second_value} ps")
    first = first_drive({("D", "setup", rising, si): 180.4 * PS if si == label else 120.4 * PS for rising in (True, False) for si in (False, True)})
    assert all(entry[2] == str({"SI": label, "SE": False}) for entry in first.brackets.values())

    # Take equal worst values, whichever side state holds them
    thresholds = {("D", "setup", rising, si): value * PS for rising in (True, False) for si, value in ((False, first_value), (True, second_value))}
    bench = RecordingBench(thresholds)
    _, _, _, lines = run_drive_bench(monkeypatch, bench, first)
    assert lines[0].endswith("the table is taken")
    assert {si for _, si, value in bench.probes if round(value / PS) == 182} == {False, True}

    # Search a side state that fails at the upper value but is not the first drive's worst
    thresholds = {("D", "setup", rising, si): (183.4 if si != label else 180.4) * PS for rising in (True, False) for si in (False, True)}
    result, _, _, lines = run_drive_bench(monkeypatch, RecordingBench(thresholds), first)
    assert lines[0].endswith("the table is searched here")
    assert all(round(value / PS) == 184 for value in result.values())

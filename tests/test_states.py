"""Flop states set by initial conditions, and the simulator's output."""

from pathlib import Path
from types import SimpleNamespace

import numpy
import pytest

from busk import benches, measure, spice
from busk.benches import LEAD, NS, PS, SDFF, SEARCH_STEP, STEP, FlopBench
from busk.measure import MeasureError
from busk.spice import SimulationError, Waves

CASES = Path(__file__).parent / "cases" / "states"
VDD = 1.8
NETS = ["s1", "Master"]

# Clock to Q of the fake flop
DELAY = 300 * PS


def source_wave(settings, source, time):
    """The pwl of one source, as its alter line sets it, sampled at time."""
    line = next(line for line in settings if line.startswith(f"alter @{source}[pwl]"))
    numbers = [float(word) for word in line.split("= [")[1].strip(" ]").split()]
    return numpy.interp(time, numbers[0::2], numbers[1::2])


class FakeSession:
    """Stands in for an ngspice session.

    A run that asks for internal nets is a history and takes the next set
    of levels, each net held flat. Any other run starts Q at start and,
    where end is given, moves it to end DELAY after the clock's first rise.
    """

    def __init__(self, histories=(), start=0.0, end=None):
        self.histories = list(histories)
        self.start = start
        self.end = end
        self.count = 0
        self.runs = []
        self.commands = []

    def transient(self, step, stop, settings, signals, largest=None):
        self.count += 1
        self.runs.append(SimpleNamespace(step=step, stop=stop, signals=list(signals)))
        time = numpy.linspace(0.0, stop, 4001)
        columns = {signal: numpy.zeros_like(time) for signal in signals}
        columns["v(clk)"] = source_wave(settings, "vclk", time)
        nets = [signal for signal in signals if signal.startswith("v(xdut.")]
        if nets:
            # Leave out the column of a net that the history does not name
            levels = self.histories.pop(0)
            for signal in nets:
                name = signal[len("v(xdut.") : -1]
                if name in levels:
                    columns[signal] = numpy.full_like(time, levels[name])
                else:
                    del columns[signal]
            columns["v(q)"] = numpy.full_like(time, levels["q"])
        elif self.end is None:
            columns["v(q)"] = numpy.full_like(time, self.start)
        else:
            edge = measure.crossing(time, columns["v(clk)"], 0.5 * VDD, 0.0, True) + DELAY
            columns["v(q)"] = numpy.interp(time, [0.0, edge - 10 * PS, edge + 10 * PS, stop + 1.0], [self.start, self.start, self.end, self.end])
        return Waves(time, columns)

    def command(self, lines, what="a command"):
        self.commands.append(list(lines))
        return []


def state_bench(histories, start=0.0, end=None):
    plain, state = FakeSession(histories), FakeSession(start=start, end=end)
    return FlopBench(plain, SDFF, VDD, 0.1, 3 * NS, nets=NETS, state=state), plain, state


HIGH = {"s1": VDD, "master": VDD, "q": VDD}
LOW_MASTER = {"s1": VDD, "master": 0.0, "q": VDD}


def test_state_lines_set_every_net_and_q_from_one_parameter_each():
    print("state lines: a parameter at 0 and an initial condition for each net and Q")
    assert benches.state_lines("xdut", NETS, "Q") == [
        ".param busk_ic_s1=0 busk_ic_master=0 busk_ic_q=0",
        ".ic v(xdut.s1)={busk_ic_s1} v(xdut.master)={busk_ic_master} v(q)={busk_ic_q}",
    ]


def test_begin_simulates_each_history_once_and_sends_only_changed_levels():
    print("begin: two ways of clocking in, each simulated once, with only the changed levels sent")
    bench, plain, state = state_bench([HIGH, LOW_MASTER])
    waves = bench.waves({"D": True, "SI": False, "SE": False})
    held = bench.begin("first", waves, 1 * NS)
    assert {pin: wave.points for pin, wave in held.items()} == {pin: [(0.0, level)] for pin, level in {"D": VDD, "SI": 0.0, "SE": 0.0, "CLK": 0.0, "CLKB": VDD}.items()}
    assert state.commands == [["alterparam busk_ic_s1=1.8", "alterparam busk_ic_master=1.8", "alterparam busk_ic_q=1.8", "reset"]]

    # Check that the history ran on the plain deck, at the full step, with the nets' columns
    (history,) = plain.runs
    assert history.step == STEP and history.stop == 1 * NS
    assert history.signals[-2:] == ["v(xdut.s1)", "v(xdut.master)"]

    print("begin: a second way that leaves the master low, then the first again")
    bench.begin("second", bench.waves({"D": True, "SI": False, "SE": False}), 1 * NS)
    assert state.commands[-1] == ["alterparam busk_ic_master=0", "reset"]
    bench.begin("first", bench.waves({"D": True, "SI": False, "SE": False}), 1 * NS)
    assert state.commands[-1] == ["alterparam busk_ic_master=1.8", "reset"]
    assert plain.count == 2 and state.count == 0

    print("begin: the same way twice in a row sends nothing")
    bench.begin("first", bench.waves({"D": True, "SI": False, "SE": False}), 1 * NS)
    assert len(state.commands) == 3 and plain.count == 2


def test_a_history_without_a_net_column_is_an_error():
    print("begin: a history whose waveform lacks the master's column is refused, never read as 0 V")
    bench, plain, state = state_bench([{"s1": VDD, "q": 0.0}])
    with pytest.raises((KeyError, SimulationError), match="master"):
        bench.begin("first", bench.waves({"D": True, "SI": False, "SE": False}), 1 * NS)
    assert state.commands == [] and bench.state == {}


@pytest.mark.parametrize("level, start", [(False, 0.0), (True, VDD), (False, 0.17), (True, VDD - 0.17)])
def test_check_start_passes_q_at_its_rail(level, start):
    print(f"check start: Q at {start:.2f} V where it should start {'high' if level else 'low'}")
    bench, _, _ = state_bench([])
    bench.check_start(SimpleNamespace(output=numpy.array([start, start])), level)


@pytest.mark.parametrize("level, start", [(False, VDD), (True, 0.0), (False, 0.19), (True, VDD - 0.19)])
def test_check_start_refuses_q_off_its_rail(level, start):
    print(f"check start: Q at {start:.2f} V where it should start {'high' if level else 'low'}")
    bench, _, _ = state_bench([])
    with pytest.raises(MeasureError, match="output starts"):
        bench.check_start(SimpleNamespace(output=numpy.array([start, start])), level)


def test_a_constraint_from_a_set_state_runs_at_the_search_step():
    print("constraint: a setup run from a set state takes a 20 ps step and its history one of 10 ps")
    bench, plain, state = state_bench([HIGH], start=0.0, end=VDD)
    side = {"SI": False, "SE": False}
    delay = bench.constraint("D", "setup", True, side, 40 * PS, 40 * PS, 200 * PS)
    assert delay == pytest.approx(DELAY, abs=1 * PS)
    assert [run.step for run in plain.runs] == [STEP]
    assert [run.step for run in state.runs] == [SEARCH_STEP]
    assert not any("xdut" in signal for signal in state.runs[0].signals)

    print("constraint: a second value of the same side state reuses the history")
    bench.constraint("D", "setup", True, side, 40 * PS, 40 * PS, 150 * PS)
    assert plain.count == 1 and state.count == 2 and len(state.commands) == 1


def test_a_constraint_from_the_wrong_state_is_refused():
    print("constraint: Q starts high before a capture of a rising D, so the state was not set")
    bench, _, _ = state_bench([HIGH], start=VDD, end=VDD)
    with pytest.raises(MeasureError, match="output starts at 1.8 V"):
        bench.constraint("D", "setup", True, {"SI": False, "SE": False}, 40 * PS, 40 * PS, 200 * PS)


def test_a_pulse_from_a_set_state_runs_at_the_search_step():
    print("pulse: a high pulse from a set state starts LEAD in and takes a 20 ps step")
    bench, plain, state = state_bench([HIGH], start=0.0, end=VDD)
    before, after = {"D": False, "SI": False, "SE": False}, {"D": True, "SI": False, "SE": False}
    assert bench.pulse(True, 40 * PS, 500 * PS, before, after) == pytest.approx(DELAY, abs=1 * PS)
    assert [run.step for run in plain.runs] == [STEP] and [run.step for run in state.runs] == [SEARCH_STEP]
    assert state.runs[0].stop < 3 * NS and LEAD < state.runs[0].stop


def test_a_bench_without_nets_clocks_its_state_in_itself():
    print("constraint: without nets one run on the plain deck at the full step, and no command")
    plain = FakeSession(start=0.0, end=VDD)
    bench = FlopBench(plain, SDFF, VDD, 0.1, 3 * NS)
    bench.constraint("D", "setup", True, {"SI": False, "SE": False}, 40 * PS, 40 * PS, 200 * PS)
    assert [run.step for run in plain.runs] == [STEP] and plain.commands == []
    assert not any("xdut" in signal for signal in plain.runs[0].signals)


def test_waves_refuse_a_header_without_a_history_column(tmp_path):
    print("waves: a history asked for v(xdut.s1), which the file does not hold")
    (tmp_path / "history.txt").write_text(" time v(clk) v(q)\n 0 0 0\n 1e-9 1.8 0\n")
    with pytest.raises(SimulationError, match="are not"):
        spice.read_waves(tmp_path / "history.txt", ["v(clk)", "v(q)", "v(xdut.s1)"])
    (tmp_path / "short.txt").write_text(" time v(clk) v(q) v(xdut.s1)\n 0 0 0\n 1e-9 1.8 0\n")
    with pytest.raises(SimulationError):
        spice.read_waves(tmp_path / "short.txt", ["v(clk)", "v(q)", "v(xdut.s1)"])


def test_session_reads_the_cpu_time_of_ngspice(tmp_path):
    print("session: one transient of a divider, then the CPU seconds of ngspice at close")
    with spice.Session(CASES / "divider.sp", tmp_path / "run") as session:
        waves = session.transient(1e-11, 1e-9, [], ["v(b)"])
        assert session.cpu == 0.0
    print(f"session: {session.cpu:.3f} CPU-s")
    assert waves["v(b)"][-1] == pytest.approx(0.5)
    assert session.count == 1 and session.cpu > 0


def test_session_refuses_a_net_that_the_deck_lacks(tmp_path):
    print("session: a history column for a net that ngspice does not know is an error")
    with spice.Session(CASES / "divider.sp", tmp_path / "run") as session:
        with pytest.raises(SimulationError, match="no such vector"):
            session.transient(1e-11, 1e-9, [], ["v(b)", "v(xdut.s1)"])

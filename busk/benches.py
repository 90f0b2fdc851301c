"""Characterisation benches of the flop and the clock driver."""

import itertools
from dataclasses import dataclass

from busk import measure
from busk.measure import MeasureError
from busk.stimulus import FAST_RAMP, Wave, ramp

NS = 1e-9
PS = 1e-12

# Settling allowance after an output edge: fixed part and part per pF of load
SETTLE = 1.5 * NS
SETTLE_PER_PF = 40 * NS

# Quiet tail before a leakage reading and its largest step. Leakage-fed
# inner nodes take far longer than a nanosecond to settle.
LEAKAGE_TAIL = 1e-3
LEAKAGE_WINDOW = 1e-4

# Conductance that ngspice puts across junctions in leakage runs, low so
# that it does not swamp the devices' own leakage
LEAKAGE_GMIN = 1e-15

# Time that inputs are given to settle before a clock edge, longer than any setup
INPUT_SETTLE = 2 * NS

# Largest simulation step
STEP = 10 * PS

# Largest step of a constraint search's transients, which decide only a pass
# or a fail; at twice STEP no entry of a setup, hold or pulse table moved
SEARCH_STEP = 20 * PS


@dataclass(frozen=True)
class Flop:
    """A rising-edge flop, clocked by a complementary pair or by one clock."""

    inputs: tuple
    clock: str
    clock_bar: str
    output: str
    select: callable

    def next_state(self, state: dict) -> bool:
        return bool(self.select(state))

    def states(self):
        """Every combination of the data inputs."""
        for levels in itertools.product((False, True), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, levels))

    def sensitive(self, pin: str):
        """Side states in which an edge of pin changes the next state."""
        for state in self.states():
            if not state[pin]:
                flipped = dict(state, **{pin: True})
                if self.next_state(state) != self.next_state(flipped):
                    yield {name: level for name, level in state.items() if name != pin}


SDFF = Flop(("D", "SI", "SE"), "CLK", "CLKB", "Q", lambda state: state["SI"] if state["SE"] else state["D"])

# Time from the start of a transient whose state is set by initial conditions to its first edge
LEAD = 50 * PS

# Time that a state-setting run gives the flop after its last input edge
HISTORY = 2 * NS


def state_parameter(net: str) -> str:
    return f"busk_ic_{net.lower()}"


def state_lines(instance: str, nets, output: str) -> list:
    """Deck lines that set every internal net of a flop and its output from one parameter each, at the start of a transient."""
    names = [*(f"{instance}.{net}" for net in nets), output]
    parameters = [state_parameter(net) for net in (*nets, output)]
    return [f".param {' '.join(f'{parameter}=0' for parameter in parameters)}", f".ic {' '.join(f'v({name.lower()})={{{parameter}}}' for name, parameter in zip(names, parameters))}"]


@dataclass(frozen=True)
class Driver:
    """A clock driver with one true and one inverted output."""

    input: str
    outputs: dict


CLKDRV = Driver("CK", {"CLK": True, "CLKB": False})


def settle(load: float) -> float:
    return SETTLE + SETTLE_PER_PF * load * 1e12


class FlopBench:
    """Transients of one flop in one ngspice session.

    With nets, the internal nets of the flop, and state, a session on a deck
    with state_lines that set them, a transient starts from the state that
    its clocking in leaves. That state is simulated once for each way of
    clocking it in, on the plain deck from its own operating point, every
    net is read at its end, and later transients start from those levels as
    initial conditions in the state session, their first edge LEAD after
    the start. Without, as for a netlist whose nets are not known, each
    transient clocks its state in itself.
    """

    def __init__(self, session, flop: Flop, vdd: float, pushout: float, limit: float = 3 * NS, nets=None, state=None):
        self.session = session
        self.state_session = state
        self.flop = flop
        self.vdd = vdd
        self.pushout = pushout
        self.limit = limit
        self.nets = list(nets or [])
        self.states = bool(self.nets) and state is not None
        self.state = {}
        self.histories = {}
        pins = tuple(pin for pin in (flop.clock, flop.clock_bar, *flop.inputs) if pin)
        self.signals = [f"v({pin})" for pin in pins] + [f"v({flop.output})", "i(vvpwr)"] + [f"i(v{pin})" for pin in pins]
        self.signals = [signal.lower() for signal in self.signals]

    def level(self, value: bool) -> float:
        return self.vdd if value else 0.0

    def waves(self, state: dict, clock: bool = False) -> dict:
        waves = {pin: Wave(self.level(state[pin])) for pin in self.flop.inputs}
        waves[self.flop.clock] = Wave(self.level(clock))
        if self.flop.clock_bar:
            waves[self.flop.clock_bar] = Wave(self.level(not clock))
        return waves

    def clock_edge(self, waves: dict, start: float, duration: float, rising: bool):
        waves[self.flop.clock].edge(start, duration, self.level(rising))
        if self.flop.clock_bar:
            waves[self.flop.clock_bar].edge(start, duration, self.level(not rising))

    def set_inputs(self, waves: dict, state: dict, start: float, duration: float = FAST_RAMP):
        for pin in self.flop.inputs:
            if waves[pin].level != self.level(state[pin]):
                waves[pin].edge(start, duration, self.level(state[pin]))

    def run(self, waves: dict, load: float, stop: float, largest=None, plain=False, nets=False, step=STEP):
        """Run one transient, from a set state unless plain."""
        settings = [wave.alter(f"v{pin.lower()}") for pin, wave in waves.items()]
        settings.append(f"alter cload_{self.flop.output.lower()} = {load:.6g}")
        signals = self.signals + ([f"v(xdut.{net.lower()})" for net in self.nets] if nets else [])
        session = self.state_session if self.states and not plain else self.session
        return _Probe(session.transient(step, stop, settings, signals, largest=largest), self.vdd, self.flop)

    def begin(self, key, waves: dict, until: float) -> dict:
        """Start the next transient from the state that waves leave at until, and return waves that hold their final levels.

        The state is simulated the first time that key is asked for.
        """
        if key not in self.histories:
            probe = self.run(waves, 0.0, until, plain=True, nets=True)
            levels = {net: float(probe.waves[f"v(xdut.{net.lower()})"][-1]) for net in self.nets}
            levels[self.flop.output] = float(probe.output[-1])
            self.histories[key] = levels
        levels = self.histories[key]
        changed = [f"alterparam {state_parameter(net)}={level:.6g}" for net, level in levels.items() if self.state.get(net) != level]
        if changed:
            self.state_session.command([*changed, "reset"], what="setting the flop's state")
            self.state = dict(levels)
        return {pin: Wave(wave.level) for pin, wave in waves.items()}

    def check_start(self, probe, level: bool):
        if abs(float(probe.output[0]) - self.level(level)) > 0.1 * self.vdd:
            raise MeasureError(f"the output starts at {float(probe.output[0]):.3g} V, not at the level that the initial conditions set")

    # Capture edges

    def clock_to_output(self, rise_state: dict, fall_state: dict, slew: float, load: float) -> dict:
        """One rising and one falling output edge, with their VPWR energy."""
        if not self.states:
            return self._clock_to_output_cycles(rise_state, fall_state, slew, load)
        duration = ramp(slew)
        window = duration + settle(load)
        result = {}
        for edge, rising in (("rise", True), ("fall", False)):
            # Clock in the falling state and then the rising one, and give the master the next
            history = self.waves(fall_state)
            self.clock_edge(history, 0.2 * NS, FAST_RAMP, True)
            self.clock_edge(history, 0.6 * NS, FAST_RAMP, False)
            self.set_inputs(history, rise_state, 0.7 * NS)
            until = 0.7 * NS + INPUT_SETTLE
            if not rising:
                self.clock_edge(history, until, FAST_RAMP, True)
                self.clock_edge(history, until + SETTLE, FAST_RAMP, False)
                self.set_inputs(history, fall_state, until + SETTLE + 0.1 * NS)
                until += SETTLE + 0.1 * NS + INPUT_SETTLE
            waves = self.begin(("clock to output", edge, str(rise_state), str(fall_state)), history, until)
            self.clock_edge(waves, LEAD, duration, True)
            probe = self.run(waves, load, LEAD + window)
            self.check_start(probe, not rising)
            result[edge] = self._output_edge(probe, edge, LEAD, LEAD + window, rising, load)
        return result

    def _clock_to_output_cycles(self, rise_state, fall_state, slew, load) -> dict:
        duration = ramp(slew)
        window = settle(load)
        waves = self.waves(fall_state)
        self.clock_edge(waves, 0.2 * NS, FAST_RAMP, True)
        self.clock_edge(waves, 0.6 * NS, FAST_RAMP, False)
        self.set_inputs(waves, rise_state, 0.7 * NS)
        first = 0.7 * NS + INPUT_SETTLE
        self.clock_edge(waves, first, duration, True)
        fall = first + duration + window
        self.clock_edge(waves, fall, duration, False)
        self.set_inputs(waves, fall_state, fall + duration + 0.1 * NS)
        second = fall + duration + 0.1 * NS + INPUT_SETTLE
        self.clock_edge(waves, second, duration, True)
        stop = second + duration + window
        probe = self.run(waves, load, stop)
        return {edge: self._output_edge(probe, edge, start, end, rising, load) for edge, start, end, rising in (("rise", first, fall, True), ("fall", second, stop, False))}

    def _output_edge(self, probe, edge: str, start: float, end: float, rising: bool, load: float) -> dict:
        delay = probe.delay(start, rising)
        slew_out = probe.transition(start, rising)
        if delay is None or slew_out is None:
            raise MeasureError(f"the output made no {edge} edge at the clock edge near {start / NS:.3g} ns")
        energy = probe.energy(start, end) - (load * self.vdd**2 if rising else 0.0)
        return {"delay": delay, "slew": slew_out, "energy": energy}

    def constraint(self, pin: str, kind: str, rising: bool, side: dict, clock_slew: float, data_slew: float, value: float):
        """Delay of a capture with pin's edge at value from the clock edge, or None on failure."""
        clock_ramp, data_ramp = ramp(clock_slew), ramp(data_slew)
        before = {**side, pin: not rising}
        after = {**side, pin: rising}
        if abs(value) > self.limit:
            raise MeasureError(f"{kind} margin {value / NS:.4g} ns lies beyond the bench's {self.limit / NS:g} ns")
        setup = kind == "setup"
        captured = self.flop.next_state(after if setup else before)

        # Start from the opposite output, so the capture is an output edge
        waves = self.waves(before if setup else after)
        self.clock_edge(waves, 0.2 * NS, FAST_RAMP, True)
        self.clock_edge(waves, 0.6 * NS, FAST_RAMP, False)
        if not setup:
            self.set_inputs(waves, before, 0.8 * NS)
        if self.states:
            waves = self.begin((kind, pin, rising, str(side)), waves, 0.8 * NS + HISTORY)
            reference = LEAD + max(0.5 * clock_ramp, (value if setup else -value) + 0.5 * data_ramp)
        else:
            reference = (0.9 if setup else 1.1) * NS + self.limit + data_ramp + 0.5 * clock_ramp
        data_middle = reference - value if setup else reference + value
        self.clock_edge(waves, reference - 0.5 * clock_ramp, clock_ramp, True)
        waves[pin].middle(data_middle, data_ramp, self.level(rising))
        stop = max(reference, data_middle) + clock_ramp + data_ramp + settle(0.0)
        probe = self.run(waves, 0.0, stop, step=SEARCH_STEP if self.states else STEP)
        if self.states:
            self.check_start(probe, not captured)
        return probe.capture(reference - 0.5 * clock_ramp, captured)

    def pulse_cases(self):
        """Each data edge that changes the next state, as the state held before and the one captured."""
        for pin in self.flop.inputs:
            for side in self.flop.sensitive(pin):
                for rising in (True, False):
                    yield {**side, pin: not rising}, {**side, pin: rising}

    def pulse(self, high: bool, slew: float, width: float, before: dict, after: dict):
        """Delay of a capture of after's next state through a clock pulse of this width, or None on failure."""
        duration = ramp(slew)

        # Count a pulse narrower than its own ramps as too short, because it
        # cannot be drawn as two straight edges
        if width <= duration + FAST_RAMP:
            return None
        waves = self.waves(before)
        self.clock_edge(waves, 0.2 * NS, FAST_RAMP, True)
        if high:
            self.clock_edge(waves, 0.6 * NS, FAST_RAMP, False)
            self.set_inputs(waves, after, 0.8 * NS)
            start = 0.8 * NS + INPUT_SETTLE
        else:
            self.set_inputs(waves, after, 0.5 * NS)
            start = 0.5 * NS + INPUT_SETTLE - 0.5 * duration
        if self.states:
            waves = self.begin(("pulse", high, str(before), str(after)), waves, start)
            start = LEAD
        if high:
            edge = start + 0.5 * duration
            self.clock_edge(waves, edge - 0.5 * duration, duration, True)
            self.clock_edge(waves, edge + width - 0.5 * duration, duration, False)
        else:
            self.clock_edge(waves, start, duration, False)
            edge = start + 0.5 * duration + width
            self.clock_edge(waves, edge - 0.5 * duration, duration, True)
        stop = edge + width + 2 * duration + settle(0.0)
        probe = self.run(waves, 0.0, stop, step=SEARCH_STEP if self.states else STEP)
        if self.states:
            self.check_start(probe, self.flop.next_state(before))
        return probe.capture(edge - 0.5 * duration, self.flop.next_state(after))

    # Pins and leakage

    def input_edges(self, pin: str, state: dict, clock: bool, slew: float) -> dict:
        """Charge into pin and VPWR energy on its rise and fall, output held."""
        duration = ramp(slew)
        window = duration + 0.8 * NS
        prepare = dict(state, **{pin: False})
        waves = self.waves(prepare)
        self.clock_edge(waves, 0.2 * NS, FAST_RAMP, True)
        if not clock:
            self.clock_edge(waves, 0.6 * NS, FAST_RAMP, False)
        rise = 1.4 * NS
        waves[pin].edge(rise, duration, self.vdd)
        fall = rise + window
        waves[pin].edge(fall, duration, 0.0)
        stop = fall + window
        probe = self.run(waves, 0.0, stop)
        source = f"i(v{pin.lower()})"
        result = {}
        for edge, start in (("rise", rise), ("fall", fall)):
            result[edge] = {
                "charge": abs(probe.charge(source, start, min(start + window, float(probe.time[-1])))),
                "energy": probe.energy(start, start + window),
            }
        return result

    def clock_edges(self, state: dict, slew: float) -> dict:
        """Charge into the clock pair and VPWR energy with the data held."""
        duration = ramp(slew)
        window = duration + 0.8 * NS
        waves = self.waves(state)
        self.clock_edge(waves, 0.2 * NS, FAST_RAMP, True)
        fall = 1.2 * NS
        self.clock_edge(waves, fall, duration, False)
        rise = fall + window
        self.clock_edge(waves, rise, duration, True)
        stop = rise + window
        probe = self.run(waves, 0.0, stop)
        result = {}
        for edge, start in (("rise", rise), ("fall", fall)):
            end = min(start + window, float(probe.time[-1]))
            result[edge] = {
                "charge": abs(probe.charge(f"i(v{self.flop.clock.lower()})", start, end)),
                "charge_bar": abs(probe.charge(f"i(v{self.flop.clock_bar.lower()})", start, end)) if self.flop.clock_bar else 0.0,
                "energy": probe.energy(start, start + window),
            }
        return result

    def leakage(self, state: dict, clock: bool, output: bool) -> float:
        """VPWR leakage power in a settled state."""
        setter = state if self.flop.next_state(state) == output else next(
            other for other in self.flop.states() if self.flop.next_state(other) == output
        )
        waves = self.waves(setter)
        self.clock_edge(waves, 0.2 * NS, FAST_RAMP, True)
        if not clock:
            self.clock_edge(waves, 0.6 * NS, FAST_RAMP, False)
        self.set_inputs(waves, state, 1.0 * NS)
        stop = 1.0 * NS + LEAKAGE_TAIL
        probe = self.run(waves, 0.0, stop, largest=LEAKAGE_WINDOW, plain=True)
        if not probe.settled(output, stop - LEAKAGE_WINDOW):
            raise MeasureError(f"the output left its state in leakage state {state}")
        return probe.static_power()


class DriverBench:
    """Transients of the clock driver in one ngspice session."""

    def __init__(self, session, driver: Driver, vdd: float):
        self.session = session
        self.driver = driver
        self.vdd = vdd
        names = [driver.input, *driver.outputs]
        self.signals = [f"v({name.lower()})" for name in names] + ["i(vvpwr)", f"i(v{driver.input.lower()})"]

    def run(self, wave: Wave, load: float, stop: float, largest=None):
        settings = [wave.alter(f"v{self.driver.input.lower()}")]
        settings += [f"alter cload_{name.lower()} = {load:.6g}" for name in self.driver.outputs]
        return self.session.transient(STEP, stop, settings, self.signals, largest=largest)

    def toggle(self, slew: float, load: float):
        """One rise and one fall of the input, each given time to settle."""
        duration = ramp(slew)
        window = settle(load) + duration
        wave = Wave(0.0)
        rise = 0.5 * NS
        wave.edge(rise, duration, self.vdd)
        fall = rise + window
        wave.edge(fall, duration, 0.0)
        return self.run(wave, load, fall + window), rise, fall, window

    def arcs(self, slew: float, load: float) -> dict:
        """Delay, slew and energy of each output on both input edges."""
        result, rise, fall, window = self.toggle(slew, load)
        time, source = result.time, result[f"v({self.driver.input.lower()})"]
        arcs = {}
        for edge, start, rising in (("rise", rise, True), ("fall", fall, False)):
            end = min(start + window, float(time[-1]))
            energy = -self.vdd * measure.integral(time, result["i(vvpwr)"], start, end)
            leakage = -self.vdd * measure.average(time, result["i(vvpwr)"], end - 0.25 * NS, end)
            energy -= leakage * (end - start)

            # Charge each rising output's load, then split what is left
            charged = sum(load * self.vdd**2 for sense in self.driver.outputs.values() if sense == rising)
            internal = (energy - charged) / len(self.driver.outputs)
            for name, sense in self.driver.outputs.items():
                target = result[f"v({name.lower()})"]
                out_rising = rising == sense
                delay = measure.delay(time, source, target, self.vdd, start - 1e-15, rising, out_rising)
                slew_out = measure.transition(time, target, self.vdd, start, out_rising)
                if delay is None or slew_out is None:
                    raise MeasureError(f"{name} made no edge after the input {edge}")
                arcs[(name, edge)] = {"delay": delay, "slew": slew_out, "energy": internal}
        return arcs

    def input_edges(self, slew: float, load: float) -> dict:
        result, rise, fall, window = self.toggle(slew, load)
        current = result[f"i(v{self.driver.input.lower()})"]
        return {
            edge: {"charge": abs(measure.integral(result.time, current, start, min(start + window, float(result.time[-1]))))}
            for edge, start in (("rise", rise), ("fall", fall))
        }

    def leakage(self, level: bool) -> float:
        """Power that both sources deliver in a settled state."""
        wave = Wave(0.0)
        if level:
            wave.edge(0.2 * NS, FAST_RAMP, self.vdd)
        stop = 0.5 * NS + LEAKAGE_TAIL
        result = self.run(wave, 0.0, stop, largest=LEAKAGE_WINDOW)
        name = self.driver.input.lower()
        return -self.vdd * float(result["i(vvpwr)"][-1]) - float(result[f"v({name})"][-1]) * float(result[f"i(v{name})"][-1])


class _Probe:
    """Measurements on one flop transient."""

    def __init__(self, waves, vdd: float, flop: Flop):
        self.waves = waves
        self.vdd = vdd
        self.time = waves.time
        self.clock = waves[f"v({flop.clock.lower()})"]
        self.output = waves[f"v({flop.output.lower()})"]
        self.supply = waves["i(vvpwr)"]

    def delay(self, start: float, rising: bool):
        return measure.delay(self.time, self.clock, self.output, self.vdd, start - 1e-15, True, rising)

    def transition(self, start: float, rising: bool):
        return measure.transition(self.time, self.output, self.vdd, start, rising)

    def charge(self, source: str, start: float, stop: float) -> float:
        return measure.integral(self.time, self.waves[source], start, stop)

    def power(self, start: float, stop: float) -> float:
        return -self.vdd * measure.average(self.time, self.supply, start, stop)

    def static_power(self) -> float:
        """Power that every source delivers at the last time point."""
        total = 0.0
        for name, values in self.waves.columns.items():
            if name.startswith("i(v"):
                node = name[3:-1]
                level = self.vdd if node == "vpwr" else float(self.waves.columns.get(f"v({node})", [0.0])[-1])
                total -= level * float(values[-1])
        return total

    def energy(self, start: float, stop: float) -> float:
        """VPWR energy in a window, less the leakage at its settled end."""
        stop = min(stop, float(self.time[-1]))
        leakage = self.power(stop - 0.25 * NS, stop)
        return -self.vdd * measure.integral(self.time, self.supply, start, stop) - leakage * (stop - start)

    def settled(self, level: bool, after: float) -> bool:
        return measure.settled(self.time, self.output, self.vdd, level, after)

    def capture(self, start: float, expected: bool):
        """Clock to output delay of a clean capture, or None."""
        end = float(self.time[-1])
        if not measure.settled(self.time, self.output, self.vdd, expected, end - 0.2 * NS):
            return None
        if measure.crossings(self.time, self.output, 0.5 * self.vdd, start) != 1:
            return None
        delay = self.delay(start, expected)
        if delay is None:
            return None

        # Refuse a glitch once the output has reached its rail
        arrived = measure.crossing(self.time, self.output, (0.9 if expected else 0.1) * self.vdd, start, expected)
        if arrived is None or not measure.settled(self.time, self.output, self.vdd, expected, arrived + 1e-15, margin=0.15):
            return None
        return delay

"""Clock gates and clock energy per bit."""

from dataclasses import dataclass
from pathlib import Path

import numpy

from busk import measure
from busk.benches import NS, STEP
from busk.characterise import CharacterisationError, subcircuit_ports
from busk.corners import Corner, model_lines
from busk.measure import MeasureError
from busk.spice import OPTIONS
from busk.stimulus import Wave, ramp

# Clock period of the energy runs. Inputs change a quarter period after a
# rising edge, which leaves three quarters for the slowest setup at ss.
PERIOD = 4 * NS

# Time of the first rising clock edge
FIRST_EDGE = 0.5 * NS

# Cycles simulated, and the last ones of them that are counted. The first
# cycle sets Q and the second makes its first toggle, so neither is counted.
CYCLES = 4
COUNTED = 2

# Time simulated past the counted cycles, so the last window lies inside the waveform
OVERRUN = 0.1 * NS

# Tail of the window over which leakage is read, as in FlopBench.energy
LEAKAGE_TAIL = 0.25 * NS

# Bit whose CK to Q is timed in the column, the one furthest from the driver
TIMED_BIT = 15

BITS = 16

# Models whose devices are counted as gates
DEVICE_KINDS = ("nfet", "pfet")


class NetlistError(ValueError):
    pass


# Gates on the clock nets


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    model: str

    @property
    def polarity(self) -> str:
        return "nfet" if "nfet" in self.model else "pfet"


def devices(text: str, cell: str) -> list:
    """Transistors of one subcircuit of a SPICE or CDL netlist."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    found, inside = [], False
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if keyword == ".ends":
            if inside:
                break
            continue
        if not inside or keyword[0] not in "mx":
            continue
        model = next((word for word in words[1:] if any(kind in word.lower() for kind in DEVICE_KINDS)), None)
        if model is None:
            continue
        if len(words) < 6 or words[5] != model:
            raise NetlistError(f"{cell}: device line '{line.strip()}' is not name, drain, gate, source, body and model")
        found.append(Device(words[0], words[1], words[2], words[3], model))
    else:
        if not inside:
            raise NetlistError(f"no subcircuit {cell} in the netlist")
        raise NetlistError(f"subcircuit {cell} has no .ends line")
    if not found:
        raise NetlistError(f"subcircuit {cell} holds no transistor")
    return found


def inverted_nets(parts: list, net: str, power: str = "VPWR", ground: str = "VGND") -> list:
    """Nets that an inverter drives from net: a pull-up to power and a pull-down to ground, both gated by it."""
    outputs = {}
    for device in parts:
        if device.gate != net:
            continue
        for rail, other in ((device.drain, device.source), (device.source, device.drain)):
            if device.polarity == "pfet" and rail == power or device.polarity == "nfet" and rail == ground:
                outputs.setdefault(other, set()).add(device.polarity)
    return sorted(output for output, kinds in outputs.items() if kinds == {"nfet", "pfet"} and output not in (power, ground))


def clock_gates(parts: list, clocks) -> dict:
    """Gate count of each clock pin and of each inverted clock net behind it, in order of depth."""
    counts = {}
    queue = list(clocks)
    while queue:
        net = queue.pop(0)
        if net in counts:
            continue
        counts[net] = sum(1 for device in parts if device.gate == net)
        if counts[net] == 0:
            raise NetlistError(f"no gate is connected to {net}")
        queue += inverted_nets(parts, net)
    return counts


# Energy per cycle


def rising_windows(start: float, period: float, cycles: int, offset: float = 0.0) -> list:
    """High half-cycle of a source that rises offset after each cycle's start."""
    return [(start + k * period + offset, start + k * period + offset + 0.5 * period) for k in range(cycles)]


def cycle_energy(time, supply, sources, vdd: float, start: float, period: float, cycles: int, bits: int = 1) -> dict:
    """Energy per cycle and bit from VPWR, less leakage, and from each clock source on its rising edges.

    sources maps a name to the source's current (ngspice's sign, negative
    while it delivers) and the delay of its rising edge after a cycle's start.
    """
    if cycles < 1 or period <= 0 or bits < 1:
        raise MeasureError("cycles, period and bits must be positive")
    stop = start + cycles * period

    # Take VPWR less the leakage of the settled end, as FlopBench.energy does
    total = -vdd * measure.integral(time, supply, start, stop)
    leakage = -vdd * measure.average(time, supply, stop - LEAKAGE_TAIL, stop)
    result = {"vpwr": (total - leakage * (stop - start)) / cycles / bits}

    # Count each source's charge while it is high, never its net energy
    for name, (current, offset) in sources.items():
        charge = -sum(measure.integral(time, current, low, high) for low, high in rising_windows(start, period, cycles, offset))
        result[name] = vdd * charge / cycles / bits
    result["total"] = sum(result.values())
    return result


def check_output(time, output, vdd: float, start: float, period: float, cycles: int, toggling: bool, name: str = "Q") -> None:
    """Stop unless the output held its level, or toggled once in every counted cycle."""
    time, output = numpy.asarray(time), numpy.asarray(output)
    for k in range(cycles):
        low, high = start + k * period, start + (k + 1) * period
        inside = (time >= low) & (time <= high)
        if not numpy.any(inside):
            raise MeasureError(f"cycle {k + 1} of the count lies outside the waveform")
        above = output[inside] >= 0.5 * vdd
        count = int(numpy.count_nonzero(above[1:] != above[:-1]))
        wanted = 1 if toggling else 0
        if count != wanted:
            raise MeasureError(f"{name} crossed mid-swing {count} times in counted cycle {k + 1}, not {wanted}")
        last = output[inside][-1]
        if min(abs(last), abs(last - vdd)) > 0.1 * vdd:
            raise MeasureError(f"{name} ended counted cycle {k + 1} at {last:.3g} V, off both rails")


def clock_times(cycles: int = CYCLES, period: float = PERIOD, first: float = FIRST_EDGE) -> list:
    return [first + k * period for k in range(cycles)]


def counted_start(cycles: int = CYCLES, counted: int = COUNTED, period: float = PERIOD, first: float = FIRST_EDGE) -> float:
    return first + (cycles - counted) * period


# Flop with ideal clock sources


def flop_cycles(bench, toggling: bool, slew: float, load: float) -> dict:
    """Clock energy per cycle of one flop, data held low or D toggling every cycle."""
    flop = bench.flop
    state = {pin: False for pin in flop.inputs}
    data = flop.inputs[0]
    waves = bench.waves(state)
    duration = ramp(slew)
    for k, rise in enumerate(clock_times()):
        bench.clock_edge(waves, rise, duration, True)
        bench.clock_edge(waves, rise + 0.5 * PERIOD, duration, False)
        if toggling:
            waves[data].edge(rise + 0.25 * PERIOD, duration, bench.level(k % 2 == 0))
    probe = bench.run(waves, load, FIRST_EDGE + CYCLES * PERIOD + OVERRUN)
    return flop_energy(probe.waves, flop, bench.vdd, toggling)


def flop_energy(waves, flop, vdd: float, toggling: bool) -> dict:
    """Per-cycle energy of a flop transient from flop_cycles."""
    start = counted_start()
    check_output(waves.time, waves[f"v({flop.output.lower()})"], vdd, start, PERIOD, COUNTED, toggling)
    sources = {flop.clock: (waves[f"i(v{flop.clock.lower()})"], 0.0)}
    if flop.clock_bar:
        sources[flop.clock_bar] = (waves[f"i(v{flop.clock_bar.lower()})"], 0.5 * PERIOD)
    return cycle_energy(waves.time, waves["i(vvpwr)"], sources, vdd, start, PERIOD, COUNTED)


# Column behind its clock driver


COLUMN_FIXED = {"CK": "ck", "SE": "se", "DE": "vpwr", "RESET_B": "vpwr", "SI": "si", "VPWR": "vpwr", "VGND": "vgnd"}


def column_nodes(ports) -> list:
    """Bench node of each column port: D[i] and Q[i] become di and qi, DE and RESET_B are held high."""
    expected = set(COLUMN_FIXED) | {f"{kind}[{bit}]" for kind in "DQ" for bit in range(BITS)}
    names = [port.upper() for port in ports]
    if sorted(names) != sorted(expected):
        missing = sorted(expected - set(names))
        extra = sorted(set(names) - expected) + sorted({name for name in names if names.count(name) > 1})
        raise CharacterisationError(f"the column's ports differ from the bench's: missing {missing or 'none'}, extra or repeated {extra or 'none'}")
    return [COLUMN_FIXED.get(name) or f"{name[0].lower()}{name[2:-1]}" for name in names]


def column_deck(cell: str, netlist: Path, corner: Corner, folder: Path, pdk_root: str, load: float) -> Path:
    """Write the deck of the column driven at CK, with load on every Q."""
    nodes = column_nodes(subcircuit_ports(netlist, cell))
    lines = [f"* busk clock energy of {cell} at {corner.name}"]
    lines += model_lines(corner, pdk_root)
    lines += [f".temp {corner.temperature:g}", f".param vdd={corner.vdd:g}", f".include {Path(netlist).resolve()}"]
    lines += [f"vvpwr vpwr 0 {corner.vdd:g}", "vvgnd vgnd 0 0"]
    for node in ("ck", "se", "si", *(f"d{bit}" for bit in range(BITS))):
        lines.append(f"v{node} {node} 0 pwl(0 0 1 0)")
    lines += [f"cload_q{bit} q{bit} 0 {load:.6g}" for bit in range(BITS)]
    lines.append(f"xdut {' '.join(nodes)} {cell}")
    lines += [OPTIONS, ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "bench.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


COLUMN_SIGNALS = ["v(ck)", f"v(q{TIMED_BIT})", "i(vvpwr)", "i(vck)"]


def column_cycles(session, vdd: float, slew: float, toggled) -> "Waves":
    """Run the column with the D of every bit in toggled toggling each cycle and every other input low."""
    duration = ramp(slew)
    clock = Wave(0.0)
    data = {bit: Wave(0.0) for bit in toggled}
    for k, rise in enumerate(clock_times()):
        clock.edge(rise, duration, vdd)
        clock.edge(rise + 0.5 * PERIOD, duration, 0.0)
        for wave in data.values():
            wave.edge(rise + 0.25 * PERIOD, duration, vdd if k % 2 == 0 else 0.0)
    settings = [clock.alter("vck")]
    settings += [Wave(0.0).alter(f"vd{bit}") for bit in range(BITS) if bit not in data]
    settings += [wave.alter(f"vd{bit}") for bit, wave in data.items()]
    return session.transient(STEP, FIRST_EDGE + CYCLES * PERIOD + OVERRUN, settings, COLUMN_SIGNALS)


def column_energy(waves, vdd: float, toggling: bool) -> dict:
    """Per-cycle energy per bit of a column transient from column_cycles."""
    start = counted_start()
    check_output(waves.time, waves[f"v(q{TIMED_BIT})"], vdd, start, PERIOD, COUNTED, toggling, f"Q[{TIMED_BIT}]")
    return cycle_energy(waves.time, waves["i(vvpwr)"], {"CK": (waves["i(vck)"], 0.0)}, vdd, start, PERIOD, COUNTED, BITS)


def column_clock_to_q(waves, vdd: float) -> dict:
    """CK to Q of the timed bit on its rising and falling edges in the counted cycles."""
    start = counted_start()
    check_output(waves.time, waves[f"v(q{TIMED_BIT})"], vdd, start, PERIOD, COUNTED, True, f"Q[{TIMED_BIT}]")
    result = {}
    for k in range(COUNTED):
        edge = start + k * PERIOD
        rising = float(numpy.interp(edge + PERIOD - 1e-12, waves.time, waves[f"v(q{TIMED_BIT})"])) > 0.5 * vdd
        delay = measure.delay(waves.time, waves["v(ck)"], waves[f"v(q{TIMED_BIT})"], vdd, edge - 1e-15, True, rising)
        if delay is None:
            raise MeasureError(f"Q[{TIMED_BIT}] made no edge after CK rose at {edge / NS:.3g} ns")
        result["rise" if rising else "fall"] = delay
    if set(result) != {"rise", "fall"}:
        raise MeasureError(f"Q[{TIMED_BIT}] did not both rise and fall in the counted cycles")
    return result

"""Clock pin capacitance by integrated charge."""

import argparse
import itertools
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from busk import libread
from busk.repository import REPOSITORY

# The grid's second slew, at which the Liberty's pin capacitance is taken
SLEW_NS = 0.04
RAMP = SLEW_NS * 1e-9 / 0.6

# Edges: a fast clock edge that sets the state, then the two measured edges,
# each followed by a window that the pin's charge settles in
SET_AT = 0.1e-9
SET_RAMP = 20e-12
FIRST_EDGE = 1.0e-9
WINDOW = 1.0e-9

# Load on each output of the clock driver
DRIVER_LOAD = 5e-15

# Agreement with the Liberty, as a ratio
LOWEST = 0.9
HIGHEST = 1.1

CLOCK_PAIR = ("CLK", "CLKB")
CLOCK_INPUT = "CK"
SUPPLIES = {"VPWR": "vpwr", "VGND": "0"}

# Oxide capacitance per area of the tt models, 3.9 eps0 over toxe, for the
# hand sum
EPSILON_OXIDE = 3.9 * 8.854e-12
OXIDE = {
    "sky130_fd_pr__nfet_01v8": EPSILON_OXIDE / 4.148e-9,
    "sky130_fd_pr__pfet_01v8_hvt": EPSILON_OXIDE / 4.23e-9,
}

CORNER = re.compile(r"^[a-z]+_(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d)v(\d\d)$")
MEASURE = re.compile(r"^\s*(charge_\w+)\s*=\s*(\S+)", re.IGNORECASE)
NGSPICE_ERROR = re.compile(
    r"(?im)^.*(\berror\b|simulation\(s\) aborted|timestep too small|singular matrix|could not find a valid modelname|unknown (subckt|model|parameter)|failed!?\s*$).*$"
)


class CapacitanceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Pins:
    switched: tuple
    held: tuple
    outputs: tuple


# Liberty


def liberty_path(corner: str) -> Path:
    if not CORNER.match(corner):
        raise CapacitanceError(f"corner '{corner}' is not named general_process_temperature_supply")
    return REPOSITORY / "lib" / f"busk__{corner.split('_', 1)[1]}.lib"


def cell_pins(library, cell: str) -> Pins:
    """Clock pins to switch, inputs to hold and outputs to leave open, from the Liberty."""
    try:
        group = library.cell(cell)
    except libread.LibertyError as error:
        raise CapacitanceError(str(error)) from None
    directions = {pin.name: pin.attributes.get("direction") for pin in group.all("pin")}
    inputs = [name for name, direction in directions.items() if direction == "input"]
    if set(CLOCK_PAIR) <= set(inputs):
        switched = CLOCK_PAIR
    elif CLOCK_INPUT in inputs:
        switched = (CLOCK_INPUT,)
    else:
        raise CapacitanceError(f"{cell} has no clock input in the Liberty")
    held = tuple(sorted(name for name in inputs if name not in switched))
    outputs = tuple(sorted(name for name, direction in directions.items() if direction == "output"))
    return Pins(switched, held, outputs)


def listed(library, cell: str, pin: str) -> dict:
    """The Liberty's capacitance of a pin, in farads, mean and each edge."""
    attributes = library.cell(cell).pin(pin).attributes
    values = {}
    for key, name in (("capacitance", "mean"), ("rise_capacitance", "rise"), ("fall_capacitance", "fall")):
        try:
            values[name] = float(attributes[key]) * 1e-12
        except (KeyError, ValueError):
            raise CapacitanceError(f"{cell} pin {pin} has no readable {key}") from None
    return values


# Deck


def subcircuit_ports(netlist: Path, cell: str) -> list:
    for words in joined_lines(netlist):
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise CapacitanceError(f"{Path(netlist).name}: no subcircuit {cell}")


def joined_lines(netlist: Path) -> list:
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise CapacitanceError(f"{Path(netlist).name}: {error.strerror}") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line.split() for line in lines]


def edge_times() -> dict:
    # Start the clock low, set it high, then let it fall and rise under measure
    fall = FIRST_EDGE
    rise = FIRST_EDGE + WINDOW
    return {"fall": fall, "rise": rise, "stop": rise + WINDOW}


def clock_source(name: str, node: str, rising_first: bool, vdd: float) -> str:
    """A pin that goes the way of CLK, or the other way when rising_first is False."""
    times = edge_times()
    low, high = (0.0, vdd) if rising_first else (vdd, 0.0)
    points = [(0.0, low), (SET_AT, low), (SET_AT + SET_RAMP, high), (times["fall"], high), (times["fall"] + RAMP, low), (times["rise"], low), (times["rise"] + RAMP, high)]
    return f"v{name} {node} 0 pwl({' '.join(f'{time:.6e} {volts:g}' for time, volts in points)})"


def deck(cell: str, ports: list, pins: Pins, vdd: float, header: list) -> tuple:
    """The deck and the number of copies of the cell, one in each state of the held inputs."""
    lines = [f"* busk clock pin capacitance of {cell} by integrated charge", *header, ".option method=gear reltol=1e-4 abstol=1e-15", ""]
    lines.append(f"vvpwr vpwr 0 {vdd:g}")
    for index, pin in enumerate(pins.switched):
        lines.append(clock_source(pin.lower(), pin.lower(), index == 0, vdd))

    # Place one copy in each state of the held inputs, with its outputs open
    states = list(itertools.product((0, 1), repeat=len(pins.held)))
    for copy, state in enumerate(states):
        levels = dict(zip(pins.held, state))
        nodes = []
        for port in ports:
            if port in SUPPLIES:
                nodes.append(SUPPLIES[port])
            elif port in pins.switched:
                nodes.append(port.lower())
            elif port in levels:
                nodes.append("vpwr" if levels[port] else "0")
            elif port in pins.outputs:
                nodes.append(f"{port.lower()}_{copy}")
            else:
                raise CapacitanceError(f"{cell} port {port} is neither a supply nor a pin of the Liberty")
        lines.append(f"x{copy} {' '.join(nodes)} {cell}")
        for port in pins.outputs:
            if port in CLOCK_PAIR:
                lines.append(f"cload_{port.lower()}_{copy} {port.lower()}_{copy} 0 {DRIVER_LOAD:g}")

    # Integrate the current of each switched pin over each measured edge
    times = edge_times()
    lines.append(f".tran 1p {times['stop']:.6e}")
    for pin in pins.switched:
        for edge in ("fall", "rise"):
            start = times[edge]
            lines.append(f".meas tran charge_{pin.lower()}_{edge} integ i(v{pin.lower()}) from={start:.6e} to={start + WINDOW:.6e}")
    lines.append(".end")
    return "\n".join(lines) + "\n", len(states)


def read_charges(output: str, pins: Pins) -> dict:
    problem = NGSPICE_ERROR.search(output)
    if problem:
        raise CapacitanceError(f"ngspice: {problem.group().strip()}")
    found = {}
    for line in output.splitlines():
        match = MEASURE.match(line)
        if match:
            name = match[1].lower()
            if name in found:
                raise CapacitanceError(f"ngspice printed {name} twice")
            try:
                found[name] = float(match[2])
            except ValueError:
                raise CapacitanceError(f"ngspice printed {match[2]!r} for {name}") from None
            if not math.isfinite(found[name]):
                raise CapacitanceError(f"ngspice printed {match[2]!r} for {name}")
    charges = {}
    for pin in pins.switched:
        for edge in ("fall", "rise"):
            name = f"charge_{pin.lower()}_{edge}"
            if name not in found:
                raise CapacitanceError(f"ngspice printed no {name}")
            charges[(pin, edge)] = found[name]
    return charges


def pin_edges(charges: dict, pins: Pins, copies: int, vdd: float) -> dict:
    """Capacitance of each switched pin on its own rising and falling edge, per copy."""
    result = {}
    for index, pin in enumerate(pins.switched):
        # A pin that goes against CLK rises while CLK falls
        own = {"rise": "rise", "fall": "fall"} if index == 0 else {"rise": "fall", "fall": "rise"}
        result[pin] = {edge: abs(charges[(pin, own[edge])]) / copies / vdd for edge in ("rise", "fall")}
    return result


# Hand sum


def subcircuit_lines(path, cell):
    inside = None
    for words in joined_lines(path):
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            inside = []
        elif inside is not None and words and words[0].lower() == ".ends":
            return inside
        elif inside is not None and words:
            inside.append(words)
    raise CapacitanceError(f"{Path(path).name}: no whole subcircuit {cell}")


def hand_capacitance(path, cell, net, opposite=()):
    """Gate and wiring capacitance on a net, counting wiring to the opposite nets twice."""
    name = Path(path).name
    gate = wiring = 0.0
    for words in subcircuit_lines(path, cell):
        kind = words[0][0].upper()
        if kind == "X":
            if len(words) < 6:
                raise CapacitanceError(f"{name}: unreadable device line: {' '.join(words)}")
            if words[2] != net:
                continue
            model = words[5]
            if model not in OXIDE:
                raise CapacitanceError(f"{name}: {words[0]} is a {model}, whose oxide capacitance is not known")
            sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            try:
                width, length = float(sizes["w"]), float(sizes["l"])
            except (KeyError, ValueError):
                raise CapacitanceError(f"{name}: {words[0]} has no readable w and l") from None

            # Magic writes w and l in um
            gate += width * length * 1e-12 * OXIDE[model]
        elif kind == "C":
            if len(words) < 4:
                raise CapacitanceError(f"{name}: unreadable capacitor line: {' '.join(words)}")
            first, second = words[1:3]
            if net not in (first, second):
                continue
            try:
                value = float(words[3])
            except ValueError:
                raise CapacitanceError(f"{name}: {words[0]} has the value {words[3]!r}") from None
            other = second if first == net else first
            wiring += value * (2 if other in opposite else 1)
    if gate == 0.0 and wiring == 0.0:
        raise CapacitanceError(f"{name}: {cell} has no gate or wiring capacitance on {net}")
    return gate, wiring


# Runs


def simulate(text: str, folder: Path) -> str:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "capacitance.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    try:
        result = subprocess.run(["ngspice", "-b", "capacitance.sp"], cwd=folder, capture_output=True, text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except FileNotFoundError:
        raise CapacitanceError("ngspice is not on the PATH") from None
    output = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(output)
    if result.returncode != 0:
        raise CapacitanceError(f"ngspice exited with status {result.returncode}; see {folder / 'ngspice.log'}")
    return output


def measure(cell: str, corner: str, netlist: Path, header: list, vdd: float, folder: Path, say=print) -> dict:
    """Integrated and listed capacitance of each clock pin of a cell at a corner."""
    path = liberty_path(corner)
    try:
        library = libread.read(path)
    except libread.LibertyError as error:
        raise CapacitanceError(str(error)) from None
    unit = library.root.complex.get("capacitive_load_unit")
    if unit != [["1.0", "pf"]]:
        raise CapacitanceError(f"{path.name}: capacitive_load_unit is {unit!r}, not 1.0 pf")
    pins = cell_pins(library, cell)
    text, copies = deck(cell, subcircuit_ports(netlist, cell), pins, vdd, header + [f".include {Path(netlist).resolve()}"])
    say(f"capacitance: {cell} at {corner}, {', '.join(pins.switched)} switched over {copies} states of {', '.join(pins.held) or 'no input'}")
    measured = pin_edges(read_charges(simulate(text, folder), pins), pins, copies, vdd)
    result = {}
    for pin in pins.switched:
        reference = listed(library, cell, pin)
        mean = (measured[pin]["rise"] + measured[pin]["fall"]) / 2

        # Count wiring to the pin that swings the other way twice
        opposite = tuple(other for other in pins.switched if other != pin)
        hand = sum(hand_capacitance(netlist, cell, pin, opposite))
        result[pin] = {"measured": mean, "listed": reference["mean"], "ratio": mean / reference["mean"], "hand": hand}
        say(
            f"capacitance: {cell} {pin}: {mean * 1e15:.3f} fF integrated (rise {measured[pin]['rise'] * 1e15:.3f}, fall {measured[pin]['fall'] * 1e15:.3f}), "
            f"{reference['mean'] * 1e15:.3f} fF in {path.name} (rise {reference['rise'] * 1e15:.3f}, fall {reference['fall'] * 1e15:.3f}), "
            f"{hand * 1e15:.3f} fF by hand"
        )
    return result


def within(ratio: float) -> bool:
    return LOWEST <= ratio <= HIGHEST


def corner_header(corner: str, pdk_root) -> tuple:
    """Model lines and supply of a run by hand, from the kit's combined library."""
    match = CORNER.match(corner)
    if not match:
        raise CapacitanceError(f"corner '{corner}' is not named general_process_temperature_supply")
    if not pdk_root:
        raise CapacitanceError("PDK_ROOT is not set")
    models = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not models.is_file():
        raise CapacitanceError(f"no model library {models}")
    process, minus, degrees, volts, hundredths = match.groups()
    temperature = -int(degrees) if minus else int(degrees)
    vdd = int(volts) + int(hundredths) / 100
    return [f".lib {models} {process}", f".temp {temperature}"], vdd


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Measure clock pin capacitance by integrated charge and compare it with the Liberty.")
    parser.add_argument("cell", help="slice or clock driver, such as busk_sdff_1")
    parser.add_argument("--signoff", action="store_true", help="take the netlist, models and folder from signoff's SIGNOFF_ variables, and leave the verdict to its rows")
    parser.add_argument("--corner", default="lay_tt_025C_1v80", help="corner of a run by hand (default %(default)s)")
    parser.add_argument("--netlist", type=Path, help="extracted netlist of a run by hand (default build/extracted/CELL.spice)")
    parser.add_argument("--out", type=Path, default=Path("build/clock_capacitance"), help="folder of a run by hand (default %(default)s)")
    arguments = parser.parse_args(argv)

    try:
        if arguments.signoff:
            missing = [name for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER") if not os.environ.get(name)]
            if missing:
                raise CapacitanceError(f"{', '.join(missing)} not set; --signoff runs under signoff")
            corner = os.environ["SIGNOFF_CORNER"]
            netlist = Path(os.environ["SIGNOFF_NETLIST"])
            header = [f".include {os.environ['SIGNOFF_HEADER']}"]
            vdd = float(os.environ["SIGNOFF_VDD"])
            folder = Path(os.environ["SIGNOFF_DIR"])
        else:
            corner = arguments.corner
            netlist = arguments.netlist or REPOSITORY / "build" / "extracted" / f"{arguments.cell}.spice"
            header, vdd = corner_header(corner, os.environ.get("PDK_ROOT"))
            folder = arguments.out / arguments.cell / corner
        result = measure(arguments.cell, corner, netlist, header, vdd, folder)
    except (CapacitanceError, ValueError) as error:
        print(f"capacitance: {error}", file=sys.stderr, flush=True)
        return 2

    # Print the figures for signoff's rows, then the verdict
    worst = []
    for pin, figures in result.items():
        print(f"{pin.lower()}_ff = {figures['measured'] * 1e15:.4f}")
        print(f"{pin.lower()}_ratio = {figures['ratio']:.4f}")
        print(f"{pin.lower()}_hand_ff = {figures['hand'] * 1e15:.4f}")
        print(f"{pin.lower()}_hand_ratio = {figures['hand'] / figures['measured']:.4f}")
        if not within(figures["ratio"]):
            worst.append(pin)
    verdict = "PASS" if not worst else f"FAIL, {', '.join(worst)} outside {LOWEST:g} to {HIGHEST:g} of the Liberty"
    print(f"capacitance: {arguments.cell} at {corner}: {verdict}", flush=True)
    return 0 if arguments.signoff or not worst else 1


if __name__ == "__main__":
    sys.exit(main())

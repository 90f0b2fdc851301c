"""Liberty characterisation from extracted netlists."""

import argparse
import contextlib
import dataclasses
import math
import multiprocessing
import os
import queue
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from busk import benches, circuits, liberty
from busk.benches import NS, PS
from busk.corners import Corner, model_lines
from busk.measure import Bracket, MeasureError, SearchError, converge, pushout_margin, search, worst
from busk.repository import LIBRARY, REPOSITORY, SETTINGS
from busk.spice import OPTIONS, Session, SimulationError

CONFIG = "signoff/busk.toml"

# Transients that one table may run before it is stopped as a runaway search
TRANSIENT_LIMIT = 2000

# Seconds that signoff extract may take for one cell
EXTRACT_TIMEOUT = 600


class CharacterisationError(RuntimeError):
    pass


class GateError(CharacterisationError):
    pass


@dataclass(frozen=True)
class Settings:
    corners: tuple
    slews: tuple
    constraint_slews: tuple
    loads: tuple
    driver_loads: tuple
    resolution: float
    limit: float
    first_step: float
    pushout: float
    workers: int


def load_settings(path=SETTINGS) -> Settings:
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        search_table, runner = data["search"], data["runner"]
        settings = Settings(
            corners=tuple(Corner.parse(name) for name in data["corners"]),
            slews=_grid(data["slews_ns"], NS, "slews_ns"),
            constraint_slews=_grid(data["constraint_slews_ns"], NS, "constraint_slews_ns"),
            loads=_grid(data["loads_pf"], 1e-12, "loads_pf"),
            driver_loads=_grid(data["driver_loads_pf"], 1e-12, "driver_loads_pf"),
            resolution=float(search_table["resolution_ps"]) * PS,
            limit=float(search_table["limit_ps"]) * PS,
            first_step=float(search_table["first_step_ps"]) * PS,
            pushout=float(search_table["pushout"]),
            workers=int(runner["workers"]),
        )
    except OSError as error:
        raise CharacterisationError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CharacterisationError(f"{path}: {error}") from None
    except KeyError as error:
        raise CharacterisationError(f"{path}: missing {error.args[0]}") from None
    except (TypeError, ValueError) as error:
        raise CharacterisationError(f"{path}: {error}") from None
    if settings.workers < 1 or not 0 < settings.pushout < 1:
        raise CharacterisationError(f"{path}: workers must be at least 1 and pushout between 0 and 1")
    return settings


def _grid(values, unit, name) -> tuple:
    if not isinstance(values, list) or not values:
        raise ValueError(f"{name} must be a list of numbers")
    numbers = tuple(float(value) * unit for value in values)
    if any(value <= 0 for value in numbers) or list(numbers) != sorted(set(numbers)):
        raise ValueError(f"{name} must rise and be positive")
    return numbers


# Extraction gate


def extract(cell: str, build: Path, config: str = CONFIG, root: Path = REPOSITORY, command="signoff") -> Path:
    """Run signoff extract for one cell and return its netlist, or stop."""
    netlist = Path(root) / build / "extracted" / f"{cell}.spice"
    if netlist.exists():
        netlist.unlink()
    try:
        result = subprocess.run(
            [command, "extract", config, cell], cwd=root, capture_output=True, text=True, timeout=EXTRACT_TIMEOUT
        )
    except FileNotFoundError:
        raise GateError(f"extraction gate: {command} is not on the PATH, so {cell} is not characterised") from None
    except subprocess.TimeoutExpired:
        raise GateError(f"extraction gate: signoff extract of {cell} ran past {EXTRACT_TIMEOUT} s") from None
    text = (result.stdout + result.stderr).strip()
    if result.returncode != 0 or not netlist.exists() or f"wrote {netlist.relative_to(root)}" not in text:
        reason = text.splitlines()[-1] if text else f"exit status {result.returncode}"
        raise GateError(f"extraction gate: signoff extract did not match {cell} ({reason}), so no figure is written")
    return netlist


# Bench decks


def subcircuit_ports(netlist: Path, cell: str) -> list:
    """Ports of a subcircuit, from its .subckt line and continuations."""
    lines = Path(netlist).read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
            for following in lines[index + 1 :]:
                if not following.startswith("+"):
                    break
                ports += following[1:].split()
            return [port for port in ports if "=" not in port]
    raise CharacterisationError(f"{netlist}: no subcircuit {cell}")


def bind(cell: str, netlist: Path, folder: Path, nodes) -> Path:
    """Write xdut.spi, which connects each port to the bench node of its name."""
    ports = subcircuit_ports(netlist, cell)
    nodes = [node.lower() for node in nodes]
    missing = [port for port in ports if port.lower() not in nodes]
    if missing:
        raise CharacterisationError(f"{cell}: the bench has no node for port {', '.join(missing)}")
    unused = [node for node in nodes if node not in (port.lower() for port in ports)]
    if unused:
        raise CharacterisationError(f"{cell}: the subcircuit has no port for bench node {', '.join(unused)}")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "xdut.spi"
    path.write_text(
        f"* {cell} bound by port name, generated by busk.characterise\n"
        f".include {Path(netlist).resolve()}\n"
        f"xdut {' '.join(port.lower() for port in ports)} {cell}\n"
    )
    return path


def deck(cell: str, corner: Corner, folder: Path, binding: Path, inputs, outputs, levels: dict, pdk_root: str, wells=False, state=(), name="bench.sp") -> Path:
    """Write the bench deck of one cell and corner; state holds the lines that set a flop's nets."""
    lines = [f"* busk characterisation of {cell} at {corner.name}"]
    lines += model_lines(corner, pdk_root)
    lines += [f".temp {corner.temperature:g}", f".param vdd={corner.vdd:g}", f".include {Path(binding).resolve()}", *state]
    lines += [f"vvpwr vpwr 0 {corner.vdd:g}", "vvgnd vgnd 0 0"]
    if wells:
        lines += [f"vvpb vpb 0 {corner.vdd:g}", "vvnb vnb 0 0"]
    for pin in inputs:
        level = levels.get(pin, 0.0)
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 {level:g} 1 {level:g})")
    for pin in outputs:
        lines.append(f"cload_{pin.lower()} {pin.lower()} 0 1f")
    lines += [OPTIONS, ".end"]
    path = folder / name
    path.write_text("\n".join(lines) + "\n")
    return path


def subcircuit_nets(netlist: Path, cell: str) -> set:
    """Every net that a subcircuit's devices or ports name, by the netlist's own spelling."""
    nets, inside = set(), False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) >= 2 and words[1] == cell:
            inside = True
            nets.update(word for word in words[2:] if "=" not in word)
        elif head == ".ends":
            inside = False
        elif inside and head[0] in "xmcr":
            # Take the words before the model name, and for a capacitor or resistor its two nodes
            count = 2 if head[0] in "cr" else len([word for word in words[1:] if "=" not in word]) - 1
            nets.update(words[1 : 1 + count])
    if not nets:
        raise CharacterisationError(f"{netlist}: no subcircuit {cell}")
    return nets


def internal_nets(netlist: Path, cell: str) -> list:
    """The nets of a subcircuit that are not its ports, whose levels set a flop's state."""
    ports = {port.lower() for port in subcircuit_ports(netlist, cell)}
    return sorted(net for net in subcircuit_nets(netlist, cell) if net.lower() not in ports and net != "0")


# Tables


@dataclass
class Job:
    cell: str
    kind: str
    corner: str
    table: str
    deck: str
    folder: str
    settings: Settings
    source: str = ""
    after: tuple = None
    nets: tuple = ()
    first: "Outcome" = None


@dataclass
class Outcome:
    cell: str
    corner: str
    table: str
    result: dict
    transients: int
    seconds: float
    brackets: dict
    lines: list
    crossings: dict = None
    points: int = 0
    cpu: float = 0.0
    slopes: dict = None
    references: dict = None
    cases: int = 0


# Setup and hold tables of a flop
CONSTRAINT_TABLES = tuple(f"{check}_{pin}" for pin in benches.SDFF.inputs for check in ("setup", "hold"))

# Tables that a further drive of a flop kind takes from the kind's first
# drive where the drive bench shows them equal. The pin table is not among
# them: busk_sdff_2's clock pin energies lie 1.2 % from busk_sdff_1's at tt,
# and up to 1.4 % at ss where the bench's one slew was within 1 %.
SHAREABLE = CONSTRAINT_TABLES

# Searched tables, whose searches start from a prior table's crossings
SEARCHED = ("pulse", *CONSTRAINT_TABLES)

# Tables of the first corner that start from a sibling pin's, whose mux path is the same
SIBLINGS = {"setup_SI": "setup_D", "hold_SI": "hold_D"}

# Deck of a flop's transients that start from a set state
STATE_DECK = "bench_state.sp"

# Tables whose transients clock their state in themselves
PLAIN = ("leakage", "pins")

# Largest relative difference of a shared entry, as sign-off's rebuilt check allows
SHARE_TOLERANCE = 0.01

# Least difference of a shared time that is always allowed
SHARE_FLOOR = 0.5 * PS


def jobs_of(cell, kind, corner, folder, deck_path, settings, source="", first_corner=None, nets=()) -> list:
    """One job for each table of a cell at one corner, each naming the table that it waits for.

    A further drive's shared and searched tables wait for the first
    drive's. A first drive's searched table waits for the same table at the
    first corner, or at the first corner for a sibling pin's.
    """
    settings = dataclasses.replace(settings, loads=tuple(load * drive_of(cell) for load in settings.loads))
    first_corner = first_corner or corner.name
    jobs = []
    for table in table_names(cell):
        after = None
        if source and table in SHAREABLE + SEARCHED:
            after = (source, corner.name, table)
        elif not source and table in SEARCHED and corner.name != first_corner:
            after = (cell, first_corner, table)
        elif not source and table in SIBLINGS:
            after = (cell, corner.name, SIBLINGS[table])
        jobs.append(Job(cell, kind, corner.name, table, str(deck_path), str(folder / table), settings, source if after and after[0] == source else "", after, tuple(nets)))
    return jobs


def run_job(job: Job) -> Outcome:
    """Run one table in one ngspice session."""
    try:
        return _run_job(job)
    except (SimulationError, MeasureError, SearchError) as error:
        raise CharacterisationError(f"{job.cell} {job.corner} {job.table}: {error}") from None


def _run_job(job: Job) -> Outcome:
    started, own = time.monotonic(), time.process_time()
    corner = Corner.parse(job.corner)
    brackets, lines = {}, []
    search = Search()
    if job.first is not None:
        scaled = job.first.corner != job.corner
        search = Search(prior=job.first.crossings, prior_slopes=job.first.slopes, prior_references=job.first.references, scaled=scaled)
    with contextlib.ExitStack() as stack:
        session = stack.enter_context(Session(Path(job.deck), Path(job.folder), limit=TRANSIENT_LIMIT))
        sessions = [session]

        # Run the transients that start from a set state on the deck that sets it
        state = None
        if job.nets and job.table not in PLAIN:
            state = stack.enter_context(Session(Path(job.deck).with_name(STATE_DECK), Path(job.folder) / "state", limit=TRANSIENT_LIMIT))
            sessions.append(state)
        if job.first is not None and job.source and job.table in SHAREABLE:
            result = drive_bench(session, state, job, corner.vdd, brackets, search, lines)
        else:
            result = run_table(session, job.kind, job.table, job.settings, corner.vdd, brackets, search=search, nets=job.nets, state=state)
        count = sum(one.count for one in sessions)
    cpu = sum(one.cpu for one in sessions) + time.process_time() - own
    return Outcome(
        job.cell,
        job.corner,
        job.table,
        result,
        count,
        time.monotonic() - started,
        brackets,
        lines,
        dict(search.known),
        search.points,
        cpu,
        dict(search.slopes),
        dict(search.references),
        search.cases,
    )


def run_table(session, kind: str, table: str, settings, vdd: float, brackets=None, method="secant", search=None, nets=(), state=None) -> dict:
    """Run one table of a cell in an open session; brackets, when given, gets each searched point's pass, fail and worst case.

    nets, the flop's internal nets, and state, a session on the deck that
    sets them, let each transient start from its state.
    """
    if kind == "clkdrv":
        return DRIVER_TABLES[table](benches.DriverBench(session, benches.CLKDRV, vdd), settings)
    bench = benches.FlopBench(session, benches.SDFF, vdd, settings.pushout, settings.limit, nets, state)
    check, _, pin = table.partition("_")
    if check in ("setup", "hold"):
        return constraint_table(bench, settings, check, pin, brackets, method, search)
    if check == "pulse":
        return pulse_table(bench, settings, brackets, method, search)
    return FLOP_TABLES[table](bench, settings)


# Drive bench: a further drive's table against the first drive's at one point


def drive_bench(session, state, job: Job, vdd: float, brackets: dict, search, lines: list) -> dict:
    """Take the first drive's table where this drive equals it at one point, else run the table itself.

    A constraint table is tested at its entry of least magnitude, where the
    tolerance is tightest: this drive must pass in every case at the first
    drive's pass moved up by the tolerance, and fail in one at its fail
    moved down by it, which bounds this drive's own entry to within the
    tolerance on the search's grid.
    """
    settings, first = job.settings, job.first
    bench = benches.FlopBench(session, benches.SDFF, vdd, settings.pushout, settings.limit, job.nets, state)
    check, _, pin = job.table.partition("_")
    where = f"{job.cell} {job.corner} {job.table}"

    # Test the entry of least magnitude
    points = first.brackets
    key = min(points, key=lambda point: (abs(points[point][0]), point))
    passing, failing, label = points[key]
    rising, clock_slew, data_slew = key
    allowed = max(SHARE_TOLERANCE * abs(passing), SHARE_FLOOR)
    steps = math.floor(allowed / settings.resolution + 1e-9) * settings.resolution
    references = {}
    cases = [(str(side), constraint_margin(bench, settings, check, pin, rising, side, clock_slew, data_slew, references)) for side in bench.flop.sensitive(pin)]
    cases.sort(key=lambda case: case[0] != label)
    high, low = passing + steps, failing - steps
    at_high = [margin(high) for _, margin in cases]
    passes = all(value is not None and value <= 0 for value in at_high)
    at_low = []
    if passes:
        for _, margin in cases:
            at_low.append(margin(low))
            if at_low[-1] is None or at_low[-1] > 0:
                break
    fails = bool(at_low) and (at_low[-1] is None or at_low[-1] > 0)
    equal = passes and fails
    lines.append(
        f"{where} {'rising' if rising else 'falling'} {pin}, clock {clock_slew / NS:g} ns, data {data_slew / NS:g} ns: "
        f"{job.source} passes at {passing / PS:.0f} ps and fails at {failing / PS:.0f} ps; here at {high / PS:.0f} ps "
        f"{_pushout_text(at_high, settings.pushout)} and at {low / PS:.0f} ps {_pushout_text(at_low, settings.pushout)}, "
        + (f"so within {allowed / PS:.2f} ps and the table is taken" if equal else "so the table is searched here")
    )
    if equal:
        brackets.update(first.brackets)
        search.known.update(first.crossings)
        search.slopes.update(first.slopes)
        search.references.update(first.references)
        return dict(first.result)
    return constraint_table(bench, settings, check, pin, brackets, "secant", search)


def _pushout_text(margins, pushout) -> str:
    """The largest CLK to Q push-out behind some search margins, as a percentage."""
    if not margins:
        return "not run"
    if any(margin is None for margin in margins):
        return "no capture"
    worst = max(margins)

    # Name the growths that the margin clips, past three times or under a third of the push-out
    if worst == math.inf:
        return f"CLK to Q over {3 * pushout:+.0%}"
    if worst == -math.inf:
        return f"CLK to Q under {pushout / 3:+.1%}"
    return f"CLK to Q {1 / (1 / pushout - worst):+.1%}"


def clock_to_q_table(bench, settings) -> dict:
    flop = bench.flop
    rises = [state for state in flop.states() if flop.next_state(state)]
    falls = [state for state in flop.states() if not flop.next_state(state)]
    table = {}
    for slew in settings.slews:
        for load in settings.loads:
            runs = [bench.clock_to_output(rise, fall, slew, load) for rise, fall in zip(rises, falls)]
            point = {}
            for edge in ("rise", "fall"):
                slowest = worst((run[edge]["delay"], index) for index, run in enumerate(runs))[1]
                point[edge] = runs[slowest][edge]
            table[(slew, load)] = point
    return table


# First step from a start that rests on known steps or a prior table
SURE_STEP = 4 * PS


def find(margin, start, settings, method="secant", slope=None, known=True) -> Bracket:
    """Search one constraint by secant steps, or by bisection from the first step for comparison.

    A start that rests on known steps takes a short first step, and one that
    is only a guess four times the settings' first step.
    """
    if method == "secant":
        step = SURE_STEP if known else 4 * settings.first_step
        return converge(margin, start, step, settings.resolution, settings.limit, slope)
    if method != "bisection":
        raise CharacterisationError(f"no search method {method}")
    seen = {}

    def passes(value):
        seen[value] = margin(value)
        return seen[value] is not None and seen[value] <= 0

    found = search(passes, start, settings.first_step, settings.resolution, settings.limit)
    failing = max(value for value, result in seen.items() if value < found and (result is None or result > 0))
    return Bracket(found, failing, len(seen), crossing=0.5 * (found + failing))


def predict(known: dict, point: tuple, fallback: float) -> tuple:
    """Start of a search: a point already found, moved by the steps seen between the levels of each factor that differs.

    known maps tuples of factor levels (edge, side state, slews) to results.
    A step of one factor is the mean over pairs of known points that differ
    in that factor alone. The point chosen is the one with the fewest
    factors whose step is unknown, then the fewest differing factors, and
    of those the latest. It returns the start and whether every step that it
    needed was known.
    """
    best = None
    for key, value in known.items():
        moves = [_step(known, index, key[index], point[index]) for index in range(len(point)) if key[index] != point[index]]
        score = (sum(move is None for move in moves), len(moves))
        if best is None or score <= best[0]:
            best = (score, value + sum(move for move in moves if move is not None))
    return (fallback, False) if best is None else (best[1], best[0][0] == 0)


def _step(known: dict, index: int, source, target):
    steps = [
        known[after] - known[before]
        for before in known
        for after in known
        if before[index] == source and after[index] == target and all(before[i] == after[i] for i in range(len(before)) if i != index)
    ]
    return sum(steps) / len(steps) if steps else None


@dataclass
class Search:
    """What the searches of one table have found so far, and what a prior table found.

    Crossings, slopes and reference delays are kept by point, a tuple of
    factor levels whose second is the case. scaled marks a prior at another
    corner.
    """

    known: dict = dataclasses.field(default_factory=dict)
    prior: dict = None
    slope: float = None
    slopes: dict = dataclasses.field(default_factory=dict)
    prior_slopes: dict = None
    references: dict = dataclasses.field(default_factory=dict)
    prior_references: dict = None
    scaled: bool = False
    searched: int = 0
    tried: int = 0
    points: int = 0
    cases: int = 0


def entries(crossings: dict) -> dict:
    """The worst crossing of each table entry, from crossings by entry and case, whose case is the second factor."""
    result = {}
    for point, value in crossings.items():
        entry = (point[0], *point[2:])
        result[entry] = max(value, result.get(entry, value))
    return result


def start_of(search: Search, point: tuple, fallback: float) -> tuple:
    """Predicted crossing of a point and whether it rests on known steps.

    A prior table, where there is one, gives the entry's worst crossing. The
    same table at the first corner is mapped by a straight line fitted to
    the entries of the same edge or level that both have found (an offset
    from one), or before any by the ratio of the two corners' reference
    captures. A sibling pin's or the first drive's is moved by the mean
    difference of the entries that both have found.
    Without one, the prediction comes from this table's own points.
    """
    prior = entries(search.prior or {})
    entry = (point[0], *point[2:])
    if entry not in prior:
        return predict(search.known, point, fallback)
    found = entries(search.known)
    both = [key for key in found if key in prior]
    if search.scaled:
        # Fit the entries of the same edge or level where there are any
        alike = [key for key in both if key[0] == entry[0]] or both
        if not alike:
            pairs = [(search.references[key], search.prior_references[key]) for key in search.references if key in (search.prior_references or {})]
            scale = sum(own / other for own, other in pairs) / len(pairs) if pairs else 1.0
            return prior[entry] * scale, True
        mean_prior = sum(prior[key] for key in alike) / len(alike)
        mean_found = sum(found[key] for key in alike) / len(alike)
        spread = sum((prior[key] - mean_prior) ** 2 for key in alike)
        slope = 1.0
        if len(alike) >= 2 and spread > 0:
            slope = sum((prior[key] - mean_prior) * (found[key] - mean_found) for key in alike) / spread
            slope = min(max(slope, 0.5), 3.0)
        return mean_found + slope * (prior[entry] - mean_prior), True
    offset = sum(found[key] - prior[key] for key in both) / len(both) if both else 0.0
    return prior[entry] + offset, True


def slope_of(search: Search, point: tuple):
    """The margin's slope at the known point that shares the most factor levels with this one, else at the prior table's entry."""
    best = None
    for key, slope in search.slopes.items():
        score = sum(key[index] == point[index] for index in range(len(point)) if index != 1)
        if best is None or score >= best[0]:
            best = (score, slope)
    if best is not None and best[0] == len(point) - 1:
        return best[1]
    entry = (point[0], *point[2:])
    for key, slope in (search.prior_slopes or {}).items():
        if (key[0], *key[2:]) == entry:
            return slope
    return best[1] if best is not None else search.slope


def worst_case(cases, point, search: Search, settings, method="secant", fallback=0.0) -> tuple:
    """The worst of several cases of one table entry, as its bracket and label.

    The case predicted worst is searched first. Each other case is then run
    once at that case's pass: a pass there means that its own least pass lies
    no higher, so only a case that fails is searched itself, from there.
    The result is the same, to the search's grid, as searching every case.
    """
    search.cases += len(cases)

    # Run one reference first where a prior corner's crossings are scaled by it
    if search.scaled and not search.known and not search.references:
        label, margin = cases[0]
        search.references[point(label)] = margin.reference()
    predictions = {}
    for label, _ in cases:
        start, sure = start_of(search, point(label), fallback)
        predictions[label] = (min(max(start, -settings.limit), settings.limit), sure)

    # Order the cases by the prior's crossings where it has the same cases, else by this table's
    def rank(index):
        label = cases[index][0]
        if search.prior and point(label) in search.prior:
            return -search.prior[point(label)]
        return -predict(search.known, point(label), predictions[label][0])[0]

    order = sorted(range(len(cases)), key=rank)
    worst = None
    for index in order:
        label, margin = cases[index]
        slope = slope_of(search, point(label))
        if worst is None:
            start, sure = predictions[label]
            bracket = find(margin, start, settings, method, slope, sure)
        else:
            value = margin(worst[0].passing)
            search.tried += 1
            if value is not None and value <= 0:
                continue
            bracket = converge(margin, worst[0].passing, SURE_STEP, settings.resolution, settings.limit, slope, known={worst[0].passing: value})
        search.searched += 1
        search.references[point(label)] = margin.reference()
        search.known[point(label)] = bracket.crossing
        if bracket.slope:
            search.slopes[point(label)] = bracket.slope
        search.slope = bracket.slope or search.slope
        if worst is None or bracket.passing > worst[0].passing:
            worst = (bracket, label)
    return worst


def constraint_table(bench, settings, kind: str, pin: str, brackets=None, method="secant", search=None) -> dict:
    """Setup or hold of one pin, worst over its side states; brackets, when given, gets each point's pass, fail and worst case."""
    table = {}
    search = Search() if search is None else search
    references = {}
    for rising in (True, False):
        for clock_slew in settings.constraint_slews:
            for data_slew in settings.constraint_slews:
                cases = [
                    (str(side), constraint_margin(bench, settings, kind, pin, rising, side, clock_slew, data_slew, references))
                    for side in bench.flop.sensitive(pin)
                ]
                bracket, label = worst_case(cases, lambda label: (rising, label, clock_slew, data_slew), search, settings, method)
                table[(rising, clock_slew, data_slew)] = bracket.passing
                if brackets is not None:
                    brackets[(rising, clock_slew, data_slew)] = (bracket.passing, bracket.failing, label)
    search.points += len(table)
    return table


def constraint_margin(bench, settings, kind, pin, rising, side, clock_slew, data_slew, references=None):
    """The push-out margin of one side state, against a capture with the pin's edge at the search limit.

    The reference capture does not depend on the data slew, whose edge lies
    the search limit away from the clock, so references, when given, keeps
    it for the table's other data slews. It is run when first needed.
    """
    key = (kind, pin, rising, str(side), clock_slew)
    cache = {} if references is None else references

    def reference():
        if key not in cache:
            cache[key] = bench.constraint(pin, kind, rising, side, clock_slew, data_slew, settings.limit)
            if cache[key] is None:
                raise MeasureError(f"{kind} of {pin}: no clean capture even {settings.limit / NS:g} ns from the clock")
        return cache[key]

    def margin(value):
        delay = reference()
        return pushout_margin(bench.constraint(pin, kind, rising, side, clock_slew, data_slew, value), delay, settings.pushout)

    margin.reference = reference
    return margin


def pulse_table(bench, settings, brackets=None, method="secant", search=None) -> dict:
    """Narrowest clock pulse of each level and slew, worst over every data edge that changes Q."""
    table = {}
    search = Search() if search is None else search
    for high in (True, False):
        for slew in settings.constraint_slews:
            cases = [(f"{before} to {after}", pulse_margin(bench, settings, high, slew, before, after)) for before, after in bench.pulse_cases()]
            bracket, label = worst_case(cases, lambda label: (high, label, slew), search, settings, method, fallback=0.3 * NS)
            table[(high, slew)] = bracket.passing
            if brackets is not None:
                brackets[(high, slew)] = (bracket.passing, bracket.failing, label)
    search.points += len(table)
    return table


def pulse_margin(bench, settings, high, slew, before, after):
    """The push-out margin of one data edge, against a capture through a pulse as wide as the search limit, run when first needed."""
    cache = []

    def reference():
        if not cache:
            cache.append(bench.pulse(high, slew, settings.limit, before, after))
            if cache[0] is None:
                raise MeasureError(f"no clean capture of {after} with a {settings.limit / NS:g} ns clock pulse")
        return cache[0]

    def margin(width):
        delay = reference()
        return pushout_margin(bench.pulse(high, slew, width, before, after), delay, settings.pushout)

    margin.reference = reference
    return margin


def pins_table(bench, settings) -> dict:
    flop = bench.flop
    vdd = bench.vdd
    table = {}

    # Data pins, in every side state and clock level
    for pin in flop.inputs:
        for slew in settings.slews:
            runs = []
            for clock in (False, True):
                for state in flop.states():
                    if not state[pin]:
                        runs.append(bench.input_edges(pin, state, clock, slew))
            table[(pin, slew)] = _mean_edges(runs, vdd)

    # Clock pair, with the data held
    for slew in settings.slews:
        runs = [bench.clock_edges(state, slew) for state in flop.states()]
        table[(flop.clock, slew)] = _mean_edges(runs, vdd)

        # Name CLKB's edges by its own sense, because it falls while CLK rises
        bar = _mean_edges(runs, vdd, charge="charge_bar")
        table[(flop.clock_bar, slew)] = {"rise": bar["fall"], "fall": bar["rise"]}
    return table


def _mean_edges(runs, vdd, charge="charge") -> dict:
    result = {}
    for edge in ("rise", "fall"):
        result[edge] = {
            "capacitance": sum(run[edge][charge] for run in runs) / len(runs) / vdd,
            "energy": sum(run[edge]["energy"] for run in runs) / len(runs),
        }
    return result


def leakage_table(bench, settings) -> dict:
    flop = bench.flop
    bench.session.command([f"option gmin={benches.LEAKAGE_GMIN:g}"], what="setting gmin")
    table = {}
    for clock in (False, True):
        for state in flop.states():
            for output in (False, True):
                table[(clock, tuple(sorted(state.items())), output)] = bench.leakage(state, clock, output)
    return table


def driver_arcs_table(bench, settings) -> dict:
    return {(slew, load): bench.arcs(slew, load) for slew in settings.slews for load in settings.driver_loads}


def driver_pins_table(bench, settings) -> dict:
    slew = settings.slews[1]
    edges = bench.input_edges(slew, settings.driver_loads[0])
    return {
        "capacitance": {edge: edges[edge]["charge"] / bench.vdd for edge in ("rise", "fall")},
        "leakage": _driver_leakage(bench),
    }


def _driver_leakage(bench) -> dict:
    bench.session.command([f"option gmin={benches.LEAKAGE_GMIN:g}"], what="setting gmin")
    return {level: bench.leakage(level) for level in (False, True)}


FLOP_TABLES = {"clock_to_q": clock_to_q_table, "pins": pins_table, "leakage": leakage_table, "pulse": pulse_table}
DRIVER_TABLES = {"arcs": driver_arcs_table, "pins": driver_pins_table}


# Command line


def _say(line: str) -> None:
    print(line, flush=True)


def library_cells(path=LIBRARY) -> list:
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    return [circuits.cell_name(entry["kind"], entry.get("drive")) for entry in data.get("cell", [])]


def cell_area(cell: str, lef_folder: Path) -> float:
    path = Path(lef_folder) / f"{cell}.lef"
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.M) if path.exists() else None
    if match is None:
        raise CharacterisationError(f"{path}: no SIZE line, so the cell has no area")
    return float(match.group(1)) * float(match.group(2))


def drive_of(cell: str) -> int:
    """The drive of a cell, 1 for a cell without drives."""
    for kind, entry in circuits.SLICES.items():
        for drive in entry.drives:
            if circuits.cell_name(kind, drive) == cell:
                return drive or 1
    raise CharacterisationError(f"{cell} is no cell of the library")


def source_of(cell: str, cells) -> str:
    """The least drive of the cell's flop kind among cells, when the cell is a further drive of it."""
    kind = kind_of(cell)
    if kind in ("clkdrv", "endcap"):
        return ""
    first = min((other for other in cells if kind_of(other) == kind), key=drive_of)
    return "" if first == cell else first


def kind_of(cell: str) -> str:
    for kind, entry in circuits.SLICES.items():
        for drive in entry.drives:
            if circuits.cell_name(kind, drive) == cell:
                return kind
    raise CharacterisationError(f"{cell} is no cell of the library")


def table_names(cell: str) -> list:
    """Tables that characterise one cell; a cell without logic has none."""
    kind = kind_of(cell)
    if kind == "clkdrv":
        return list(DRIVER_TABLES)
    if kind == "endcap":
        return []
    return [*FLOP_TABLES, *CONSTRAINT_TABLES]


def characterise(cells, settings: Settings, build: Path, out: Path, pdk_root: str, say=_say, tables=None) -> list:
    """Characterise cells into Liberty, or run only the named tables and write no Liberty."""
    build = Path(build)

    # Gate every cell with logic before the first simulation
    kinds = {cell: kind_of(cell) for cell in cells}
    netlists = {}
    for cell in cells:
        if kinds[cell] == "endcap":
            continue
        say(f"{cell}: signoff extract")
        netlists[cell] = extract(cell, build)

    # Bind each cell once, then write one deck per corner
    jobs = []
    nets = {cell: internal_nets(netlist, cell) for cell, netlist in netlists.items() if kinds[cell] != "clkdrv"}
    for cell, netlist in netlists.items():
        cell_folder = build / "char" / cell
        if cell_folder.exists():
            shutil.rmtree(cell_folder)
        driver = kinds[cell] == "clkdrv"
        nodes = ["ck", "clk", "clkb", "vpwr", "vgnd"] if driver else ["d", "si", "se", "clk", "clkb", "q", "vpwr", "vgnd"]
        binding = bind(cell, netlist, cell_folder, nodes)
        for corner in settings.corners:
            folder = cell_folder / corner.name
            folder.mkdir(parents=True)
            if driver:
                path = deck(cell, corner, folder, binding, ["CK"], ["CLK", "CLKB"], {}, pdk_root)
            else:
                pins = (["D", "SI", "SE", "CLK", "CLKB"], ["Q"], {"CLKB": corner.vdd}, pdk_root)
                path = deck(cell, corner, folder, binding, *pins)
                deck(cell, corner, folder, binding, *pins, state=benches.state_lines("xdut", nets[cell], benches.SDFF.output), name=STATE_DECK)
            jobs += jobs_of(cell, kinds[cell], corner, folder, path, settings, source_of(cell, list(netlists)), settings.corners[0].name, nets.get(cell, ()))

    # Keep the named tables only
    if tables is not None:
        jobs = [job for job in jobs if job.table in tables]

    # Hold back each table until the table that it starts from is done
    waiting = {}
    for job in jobs:
        if job.after:
            waiting.setdefault(job.after, []).append(job)
    present = {(job.cell, job.corner, job.table) for job in jobs}
    for key, held in list(waiting.items()):
        if key not in present:
            for job in held:
                job.after, job.source = None, ""
            del waiting[key]
    ready = [job for job in jobs if not job.after]

    # Run the tables on a fixed count of workers
    say(f"characterise: {len(jobs)} tables on {settings.workers} workers")
    results = {}
    costs = []
    if jobs:
        context = multiprocessing.get_context("fork")
        finished = queue.SimpleQueue()
        with context.Pool(settings.workers) as pool:
            for job in ready:
                pool.apply_async(run_job, (job,), callback=finished.put, error_callback=finished.put)
            outstanding = len(ready)
            while outstanding:
                outcome = finished.get()
                outstanding -= 1
                if isinstance(outcome, BaseException):
                    pool.terminate()
                    if isinstance(outcome, CharacterisationError):
                        raise CharacterisationError(f"characterisation stopped at {outcome}") from None
                    raise outcome
                results[(outcome.cell, outcome.corner, outcome.table)] = outcome.result
                costs.append(outcome)
                for line in outcome.lines:
                    say(line)
                say(f"{outcome.cell} {outcome.corner} {outcome.table}: {outcome.transients} transients, {outcome.cpu:.1f} CPU-s in {outcome.seconds:.1f} s")

                # Start the further drives that take this table
                for job in waiting.pop((outcome.cell, outcome.corner, outcome.table), []):
                    job.first = outcome
                    pool.apply_async(run_job, (job,), callback=finished.put, error_callback=finished.put)
                    outstanding += 1
        say_costs(costs, say)

    # A library needs every table, so a run of some tables writes none
    if tables is not None:
        say(f"characterise: ran {', '.join(sorted(tables))} only, so no Liberty is written")
        return []

    # Write one library per corner
    written = []
    lef_folder = build / "lef"
    for corner in settings.corners:
        entries = []
        for cell in cells:
            tables = {table: value for (name, corner_name, table), value in results.items() if name == cell and corner_name == corner.name}
            entries.append(liberty.Cell(cell, kinds[cell], cell_area(cell, lef_folder), tables, drive_of(cell)))
        text = liberty.write(corner, entries, settings)
        written.append(write_atomic(Path(out) / f"busk__{corner.liberty_name}.lib", text))
        say(f"liberty: {written[-1]}")
    return written


def say_costs(costs, say=_say) -> None:
    """Print the transients and CPU seconds of each cell, corner and table, and the transients a constraint point.

    A constraint point is one entry of a setup, hold or pulse table, and a
    case one side state or data edge of an entry. A table that a further
    drive takes from the first drive after its drive bench has no points.
    """
    def per_point(transients, points, cases) -> str:
        if not points:
            return ""
        return f", {transients / points:.1f} transients a point over {points}" + (f" ({transients / cases:.1f} a case over {cases})" if cases else "")

    cells = sorted({cost.cell for cost in costs})
    for cell in cells:
        mine = [cost for cost in costs if cost.cell == cell]
        for cost in sorted(mine, key=lambda cost: (cost.corner, cost.table)):
            say(f"cost: {cell} {cost.corner} {cost.table}: {cost.transients} transients, {cost.cpu:.1f} CPU-s{per_point(cost.transients, cost.points, cost.cases)}")
        corners = len({cost.corner for cost in mine})
        say(f"cost: {cell}: {sum(cost.transients for cost in mine)} transients, {sum(cost.cpu for cost in mine):.0f} CPU-s over {corners} corners")
    searched = [cost for cost in costs if cost.points]
    if searched:
        transients = sum(cost.transients for cost in searched)
        points, cases = sum(cost.points for cost in searched), sum(cost.cases for cost in searched)
        say(f"cost: constraint tables: {transients} transients{per_point(transients, points, cases)}")
    say(f"cost: all: {sum(cost.transients for cost in costs)} transients, {sum(cost.cpu for cost in costs):.0f} CPU-s")


def write_atomic(path: Path, text: str) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.partial")
    temporary.write_text(text)
    os.replace(temporary, path)
    return path


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m busk.characterise", description="Characterise busk cells into Liberty.")
    parser.add_argument("--cells", nargs="*", help="cells to characterise (default: every cell of spec/library.toml)")
    parser.add_argument("--build", default="build", help="build folder with gds/ and lef/")
    parser.add_argument("--out", default="build/lib", help="folder for the Liberty files")
    parser.add_argument("--settings", default=str(SETTINGS))
    parser.add_argument("--views", help="folder to copy the finished Liberty files into, such as lib")
    parser.add_argument("--corners", nargs="+", help="corners to run (default: those of the settings)")
    parser.add_argument("--tables", nargs="+", help="run only these tables and write no Liberty, such as leakage")
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise CharacterisationError("PDK_ROOT is not set")
        settings = load_settings(arguments.settings)
        everything = library_cells()
        cells = arguments.cells or everything
        unknown = [cell for cell in cells if cell not in everything]
        if unknown:
            raise CharacterisationError(f"not a cell of spec/library.toml: {', '.join(unknown)}")
        if arguments.views and set(cells) != set(everything):
            raise CharacterisationError("--views copies whole libraries, so it cannot be used with --cells")
        if arguments.views and (arguments.corners or arguments.tables):
            raise CharacterisationError("--views copies whole libraries, so it cannot be used with --corners or --tables")
        if arguments.corners:
            known = {corner.name: corner for corner in settings.corners}
            unknown = [name for name in arguments.corners if name not in known]
            if unknown:
                raise CharacterisationError(f"not a corner of {Path(arguments.settings).name}: {', '.join(unknown)}")
            settings = dataclasses.replace(settings, corners=tuple(known[name] for name in arguments.corners))
        tables = None
        if arguments.tables:
            offered = {table for cell in cells for table in table_names(cell)}
            unknown = [table for table in arguments.tables if table not in offered]
            if unknown:
                raise CharacterisationError(f"no such table of {', '.join(cells)}: {', '.join(unknown)}")
            tables = set(arguments.tables)
        written = characterise(cells, settings, Path(arguments.build), Path(arguments.out), pdk_root, tables=tables)
        if arguments.views:
            for path in written:
                _say(f"views: {write_atomic(Path(arguments.views) / path.name, path.read_text())}")
    except (CharacterisationError, ValueError) as error:
        print(f"busk: {' '.join(str(error).split())}", file=sys.stderr, flush=True)
        return 1
    _say(f"characterise: done in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

"""Liberty characterisation from extracted netlists."""

import argparse
import dataclasses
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


def deck(cell: str, corner: Corner, folder: Path, binding: Path, inputs, outputs, levels: dict, pdk_root: str, wells=False) -> Path:
    """Write the bench deck of one cell and corner."""
    lines = [f"* busk characterisation of {cell} at {corner.name}"]
    lines += model_lines(corner, pdk_root)
    lines += [f".temp {corner.temperature:g}", f".param vdd={corner.vdd:g}", f".include {Path(binding).resolve()}"]
    lines += [f"vvpwr vpwr 0 {corner.vdd:g}", "vvgnd vgnd 0 0"]
    if wells:
        lines += [f"vvpb vpb 0 {corner.vdd:g}", "vvnb vnb 0 0"]
    for pin in inputs:
        level = levels.get(pin, 0.0)
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 {level:g} 1 {level:g})")
    for pin in outputs:
        lines.append(f"cload_{pin.lower()} {pin.lower()} 0 1f")
    lines += [OPTIONS, ".end"]
    path = folder / "bench.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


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
    brackets: dict = None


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


# Tables that a further drive of a flop kind may take from the kind's first drive
SHAREABLE = ("pulse", *(f"{check}_{pin}" for pin in benches.SDFF.inputs for check in ("setup", "hold")))


def jobs_of(cell, kind, corner, folder, deck_path, settings, source="") -> list:
    """One job for each table of a cell at one corner; shareable tables name the drive they may take."""
    settings = dataclasses.replace(settings, loads=tuple(load * drive_of(cell) for load in settings.loads))
    return [
        Job(cell, kind, corner.name, table, str(deck_path), str(folder / table), settings, source if table in SHAREABLE else "")
        for table in table_names(cell)
    ]


def run_job(job: Job) -> Outcome:
    """Run one table in one ngspice session."""
    try:
        return _run_job(job)
    except (SimulationError, MeasureError, SearchError) as error:
        raise CharacterisationError(f"{job.cell} {job.corner} {job.table}: {error}") from None


def _run_job(job: Job) -> Outcome:
    started = time.monotonic()
    corner = Corner.parse(job.corner)
    brackets, lines = {}, []
    with Session(Path(job.deck), Path(job.folder), limit=TRANSIENT_LIMIT) as session:
        if job.brackets is not None:
            bench = benches.FlopBench(session, benches.SDFF, corner.vdd, job.settings.pushout, job.settings.limit)
            result = shared_table(bench, job, lines)
        else:
            result = run_table(session, job.kind, job.table, job.settings, corner.vdd, brackets)
        count = session.count
    return Outcome(job.cell, job.corner, job.table, result, count, time.monotonic() - started, brackets, lines)


def run_table(session, kind: str, table: str, settings, vdd: float, brackets=None, method="secant") -> dict:
    """Run one table of a cell in an open session; brackets, when given, gets each searched point's pass and fail."""
    if kind == "clkdrv":
        return DRIVER_TABLES[table](benches.DriverBench(session, benches.CLKDRV, vdd), settings)
    bench = benches.FlopBench(session, benches.SDFF, vdd, settings.pushout, settings.limit)
    check, _, pin = table.partition("_")
    if check in ("setup", "hold"):
        return constraint_table(bench, settings, check, pin, brackets, method)
    if check == "pulse":
        return pulse_table(bench, settings, brackets, method)
    return FLOP_TABLES[table](bench, settings)


# Drive bench: a further drive at the first drive's last pass and fail


def shared_table(bench, job: Job, lines: list) -> dict:
    """Take the first drive's value at each point where this drive passes at its pass and fails at its fail.

    Elsewhere this drive is searched itself, from the first drive's value.
    """
    settings = job.settings
    table, _, pin = job.table.partition("_")
    result = {}
    for key, (passing, failing, label) in job.brackets.items():
        if table == "pulse":
            high, slew = key
            cases = [(f"{before} to {after}", pulse_margin(bench, settings, high, slew, before, after)) for before, after in bench.pulse_cases()]
            where = f"{'high' if high else 'low'} pulse, clock {slew / NS:g} ns"
        else:
            rising, clock_slew, data_slew = key
            cases = [
                (str(side), constraint_margin(bench, settings, table, pin, rising, side, clock_slew, data_slew))
                for side in bench.flop.sensitive(pin)
            ]
            where = f"{'rising' if rising else 'falling'} {pin}, clock {clock_slew / NS:g} ns, data {data_slew / NS:g} ns"

        # Try the first drive's worst case first at the fail point
        cases.sort(key=lambda case: case[0] != label)
        at_pass = [margin(passing) for _, margin in cases]
        passes = all(value is not None and value <= 0 for value in at_pass)
        at_fail = []
        if passes:
            for _, margin in cases:
                at_fail.append(margin(failing))
                if at_fail[-1] is None or at_fail[-1] > 0:
                    break
        fails = bool(at_fail) and (at_fail[-1] is None or at_fail[-1] > 0)
        if passes and fails:
            result[key] = passing
            verdict = "shared"
        else:
            # Search each case from the first drive's pass, with the runs already made
            found = []
            for index, (_, margin) in enumerate(cases):
                known = {passing: at_pass[index]}
                if index < len(at_fail):
                    known[failing] = at_fail[index]
                found.append(converge(margin, passing, settings.first_step, settings.resolution, settings.limit, known=known))
            result[key] = max(bracket.passing for bracket in found)
            verdict = f"searched itself: {result[key] / PS:.1f} ps"
        lines.append(
            f"{job.cell} {job.corner} {job.table} {where}: {job.source} passes at {passing / PS:.1f} ps and fails at {failing / PS:.1f} ps; "
            f"here at {passing / PS:.1f} ps {_pushout_text(at_pass, settings.pushout)} and at {failing / PS:.1f} ps "
            f"{_pushout_text(at_fail, settings.pushout)}, so {verdict}"
        )
    return result


def _pushout_text(margins, pushout) -> str:
    """The largest CLK to Q push-out behind some search margins, as a percentage."""
    if not margins:
        return "not run"
    if any(margin is None for margin in margins):
        return "no capture"
    return f"CLK to Q {1 / (1 / pushout - max(margins)):+.1%}"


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


def find(margin, start, settings, method="secant", slope=None, known=True) -> Bracket:
    """Search one constraint by secant steps, or by bisection from the first step for comparison.

    A start that is only a guess takes four times the first step.
    """
    if method == "secant":
        step = settings.first_step if known else 4 * settings.first_step
        return converge(margin, start, step, settings.resolution, settings.limit, slope)
    if method != "bisection":
        raise CharacterisationError(f"no search method {method}")
    seen = {}

    def passes(value):
        seen[value] = margin(value)
        return seen[value] is not None and seen[value] <= 0

    found = search(passes, start, settings.first_step, settings.resolution, settings.limit)
    failing = max(value for value, result in seen.items() if value < found and (result is None or result > 0))
    return Bracket(found, failing, len(seen))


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


def constraint_table(bench, settings, kind: str, pin: str, brackets=None, method="secant") -> dict:
    """Setup or hold of one pin, worst over its side states; brackets, when given, gets each point's pass and fail."""
    table = {}
    known = {}
    slope = None
    for rising in (True, False):
        for clock_slew in settings.constraint_slews:
            for data_slew in settings.constraint_slews:
                found = []
                for side in bench.flop.sensitive(pin):
                    margin = constraint_margin(bench, settings, kind, pin, rising, side, clock_slew, data_slew)

                    # Start from the points already found
                    point = (rising, str(side), clock_slew, data_slew)
                    start, sure = predict(known, point, 0.0)
                    bracket = find(margin, start, settings, method, slope, sure)
                    known[point], slope = bracket.passing, bracket.slope or slope
                    found.append((bracket, str(side)))
                index = worst((bracket.passing, number) for number, (bracket, _) in enumerate(found))[1]
                table[(rising, clock_slew, data_slew)] = found[index][0].passing
                if brackets is not None:
                    brackets[(rising, clock_slew, data_slew)] = (found[index][0].passing, found[index][0].failing, found[index][1])
    return table


def constraint_margin(bench, settings, kind, pin, rising, side, clock_slew, data_slew):
    """The push-out margin of one side state, against a capture with the pin's edge at the search limit."""
    reference = bench.constraint(pin, kind, rising, side, clock_slew, data_slew, settings.limit)
    if reference is None:
        raise MeasureError(f"{kind} of {pin}: no clean capture even {settings.limit / NS:g} ns from the clock")

    def margin(value):
        return pushout_margin(bench.constraint(pin, kind, rising, side, clock_slew, data_slew, value), reference, settings.pushout)

    return margin


def pulse_table(bench, settings, brackets=None, method="secant") -> dict:
    """Narrowest clock pulse of each level and slew, worst over every data edge that changes Q."""
    table = {}
    cases = list(bench.pulse_cases())
    known = {}
    slope = None
    for high in (True, False):
        for slew in settings.constraint_slews:
            found = []
            for before, after in cases:
                margin = pulse_margin(bench, settings, high, slew, before, after)

                # Start from the points already found
                point = (high, f"{before} to {after}", slew)
                start, sure = predict(known, point, 0.3 * NS)
                bracket = find(margin, start, settings, method, slope, sure)
                known[point], slope = bracket.passing, bracket.slope or slope
                found.append((bracket, f"{before} to {after}"))
            index = worst((bracket.passing, number) for number, (bracket, _) in enumerate(found))[1]
            table[(high, slew)] = found[index][0].passing
            if brackets is not None:
                brackets[(high, slew)] = (found[index][0].passing, found[index][0].failing, found[index][1])
    return table


def pulse_margin(bench, settings, high, slew, before, after):
    """The push-out margin of one data edge, against a capture through a pulse as wide as the search limit."""
    reference = bench.pulse(high, slew, settings.limit, before, after)
    if reference is None:
        raise MeasureError(f"no clean capture of {after} with a {settings.limit / NS:g} ns clock pulse")

    def margin(width):
        return pushout_margin(bench.pulse(high, slew, width, before, after), reference, settings.pushout)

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
    return [*FLOP_TABLES, *(f"{check}_{pin}" for pin in benches.SDFF.inputs for check in ("setup", "hold"))]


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
                path = deck(cell, corner, folder, binding, ["D", "SI", "SE", "CLK", "CLKB"], ["Q"], {"CLKB": corner.vdd}, pdk_root)
            jobs += jobs_of(cell, kinds[cell], corner, folder, path, settings, source_of(cell, list(netlists)))

    # Keep the named tables only
    if tables is not None:
        jobs = [job for job in jobs if job.table in tables]

    # Hold back each shared table until its first drive's table is done
    waiting = {}
    for job in jobs:
        if job.source:
            waiting.setdefault((job.source, job.corner, job.table), []).append(job)
    searched = {(job.cell, job.corner, job.table) for job in jobs}
    for key, held in list(waiting.items()):
        if key not in searched:
            for job in held:
                job.source = ""
            del waiting[key]
    ready = [job for job in jobs if not job.source]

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
                costs.append((outcome.cell, outcome.corner, outcome.table, outcome.transients, outcome.seconds))
                for line in outcome.lines:
                    say(line)
                say(f"{outcome.cell} {outcome.corner} {outcome.table}: {outcome.transients} transients in {outcome.seconds:.1f} s")

                # Start the further drives that take this table
                for job in waiting.pop((outcome.cell, outcome.corner, outcome.table), []):
                    job.brackets = outcome.brackets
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
    """Print the transients and one-thread seconds of each cell's tables, summed over the corners."""
    cells = sorted({cost[0] for cost in costs})
    for cell in cells:
        mine = [cost for cost in costs if cost[0] == cell]
        corners = len({cost[1] for cost in mine})
        for table in dict.fromkeys(cost[2] for cost in mine):
            rows = [cost for cost in mine if cost[2] == table]
            say(f"cost: {cell} {table}: {sum(row[3] for row in rows)} transients, {sum(row[4] for row in rows):.0f} s over {corners} corners")
        say(f"cost: {cell}: {sum(row[3] for row in mine)} transients, {sum(row[4] for row in mine):.0f} s")
    say(f"cost: all: {sum(cost[3] for cost in costs)} transients, {sum(cost[4] for cost in costs):.0f} s of one-thread sessions")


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

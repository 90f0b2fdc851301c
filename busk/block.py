"""Routed block through OpenROAD-flow-scripts."""

import argparse
import dataclasses
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from busk import template as template_module

CONFIG = Path("block/config.mk")
FACTS_SCRIPT = Path("block/report.tcl")
WORK = Path("build/block")

STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
CLOCK_PAIR = ("CLK", "CLKB")
DRIVER = "busk_clkdrv"
ENDCAP = "busk_endcap"
INPUTS = ("ADDITIONAL_LEFS", "ADDITIONAL_GDS", "ADDITIONAL_LIBS")


class BlockError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Instance:
    name: str
    master: str
    x: float
    y: float
    orient: str


@dataclasses.dataclass(frozen=True)
class NetPin:
    net: str
    instance: str
    master: str
    pin: str
    direction: str


@dataclasses.dataclass(frozen=True)
class Master:
    width: float
    height: float
    kind: str
    count: int


@dataclasses.dataclass
class Facts:
    die: tuple = ()
    core: tuple = ()
    rows: list = dataclasses.field(default_factory=list)
    stripes: list = dataclasses.field(default_factory=list)
    instances: dict = dataclasses.field(default_factory=dict)
    slice_pins: dict = dataclasses.field(default_factory=dict)
    arrivals: dict = dataclasses.field(default_factory=dict)
    masters: dict = dataclasses.field(default_factory=dict)
    net_pins: list = dataclasses.field(default_factory=list)
    net_ports: list = dataclasses.field(default_factory=list)
    capacitance: dict = dataclasses.field(default_factory=dict)
    slack: float = None


@dataclasses.dataclass(frozen=True)
class Skew:
    edge: str
    slice: str
    picoseconds: float


def flow_command(flow_home, root: Path, *targets) -> list:
    return ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={root / CONFIG}", f"WORK_HOME={root / WORK}", *targets]


def flow_variables(flow_home, root: Path, names) -> dict:
    """Ask the flow's make for the values of names, as the flow sees them."""
    command = flow_command(flow_home, root, "-s", *[f"print-{name}" for name in names])
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    if result.returncode != 0:
        raise BlockError(f"block: make could not read {CONFIG}: {last_line(result.stderr or result.stdout)}")
    values = {}
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(": ")
        if separator and name in names:
            values[name] = value.split()
    missing = [name for name in names if name not in values]
    if missing:
        raise BlockError(f"block: the flow gave no value for {', '.join(missing)}")
    return values


def last_line(text: str) -> str:
    lines = [line for line in text.splitlines() if line.strip()]
    return lines[-1].strip() if lines else "no output"


def check_inputs(variables: dict, root: Path):
    # Stop at the first view that the block needs and the build lacks
    for name in INPUTS:
        if not variables.get(name):
            raise BlockError(f"block: {name} names no file in {CONFIG}")
        for path in variables[name]:
            if not Path(path).is_file():
                shown = os.path.relpath(path, root) if Path(path).is_absolute() else path
                raise BlockError(f"block: {shown} is missing ({name} of {CONFIG}); run make first")


def run_stage(stage: str, flow_home, root: Path, log: Path, targets=(), environment=None) -> float:
    """Run the flow's make for stage, or for targets where given, and give its seconds."""
    start = time.monotonic()
    with open(log, "w") as output:
        command = flow_command(flow_home, root, *(targets or (stage,)))
        result = subprocess.run(command, cwd=root, stdout=output, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise BlockError(f"block: stage {stage} failed, see {os.path.relpath(log, root)}")
    return time.monotonic() - start


def _numbers(fields, count):
    if len(fields) != count:
        raise ValueError(f"{count} fields expected, {len(fields)} found")
    return tuple(_finite(value) for value in fields)


def read_facts(text: str) -> Facts:
    """Parse the records that block/report.tcl writes; any other line is an error."""
    facts = Facts()
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if ended:
            raise BlockError(f"block facts line {number}: text after end")
        record, values = fields[0], fields[1:]
        try:
            if record == "die":
                facts.die = _numbers(values, 4)
            elif record == "core":
                facts.core = _numbers(values, 4)
            elif record == "row":
                name, y, orient = values
                facts.rows.append((name, _finite(y), orient))
            elif record == "stripe":
                net, layer, x0, x1 = values
                facts.stripes.append((net, layer, _finite(x0), _finite(x1)))
            elif record == "inst":
                name, master, x, y, orient = values
                facts.instances[name] = Instance(name, master, _finite(x), _finite(y), orient)
            elif record == "slicepin":
                instance, master, pin, net = values
                facts.slice_pins[(instance, pin)] = net
            elif record == "arrival":
                instance, pin, rise, fall = values
                facts.arrivals[(instance, pin)] = (_finite(rise), _finite(fall))
            elif record == "master":
                name, width, height, kind, count = values
                facts.masters[name] = Master(_finite(width), _finite(height), kind, int(count))
            elif record == "netpin":
                facts.net_pins.append(NetPin(*values))
            elif record == "netport":
                net, port = values
                facts.net_ports.append((net, port))
            elif record == "netcap":
                net, farads = values
                facts.capacitance[net] = _finite(farads)
            elif record == "slack":
                (value,) = values
                facts.slack = _finite(value)
            elif record == "end":
                if values:
                    raise ValueError("end takes no fields")
                ended = True
            else:
                raise ValueError(f"unknown record {record}")
        except (TypeError, ValueError) as error:
            raise BlockError(f"block facts line {number}: {error}: {line.strip()}") from None
    if not ended:
        raise BlockError("block facts: no end record, so the report was cut short")
    for name, value in (("die", facts.die), ("core", facts.core), ("slack", facts.slack)):
        if value in ((), None):
            raise BlockError(f"block facts: no {name} record")
    return facts


def _finite(value: str) -> float:
    number = float(value)
    if number != number or number in (float("inf"), float("-inf")):
        raise ValueError(f"{value} is not a finite number")
    return number


def slices(facts: Facts) -> list:
    return sorted(name for name, instance in facts.instances.items() if instance.master not in (DRIVER, ENDCAP))


def check_clock_pair(facts: Facts) -> list:
    """Return what joins CLK or CLKB to anything but the driver's output and slice pins."""
    problems = []
    cells = slices(facts)
    if not cells:
        problems.append("the block holds no slice")
    for net in CLOCK_PAIR:
        pins = [pin for pin in facts.net_pins if pin.net == net]
        if not pins:
            problems.append(f"net {net} is missing or joins nothing")
            continue

        # Accept one driver, the clock driver's output of the same name
        drivers = [pin for pin in pins if pin.direction != "INPUT"]
        good = [pin for pin in drivers if pin.master == DRIVER and pin.pin == net and pin.direction == "OUTPUT"]
        if len(drivers) != 1 or len(good) != 1:
            found = ", ".join(f"{pin.instance}/{pin.pin} ({pin.master})" for pin in drivers) or "nothing"
            problems.append(f"{net} is driven by {found}, not by the {DRIVER} output {net} alone")

        # Accept slice pins of the same name and nothing else
        for pin in pins:
            if pin.direction == "INPUT" and (pin.instance not in cells or pin.pin != net):
                problems.append(f"{net} reaches {pin.instance}/{pin.pin} ({pin.master}), which is no slice {net} pin")
        for port_net, port in facts.net_ports:
            if port_net == net:
                problems.append(f"{net} reaches the block port {port}")

        # Find every slice pin on its own net
        for cell in cells:
            found = facts.slice_pins.get((cell, net))
            if found != net:
                problems.append(f"{cell}/{net} is on net {found or 'none'}, not on {net}")
    return problems


def skews(facts: Facts) -> list:
    """Give the worst CLKB-to-CLK skew of each edge over the slices, in ps.

    The rising skew is CLKB's fall less CLK's rise, and the falling skew is
    CLKB's rise less CLK's fall, so a negative skew means CLKB moves first.
    """
    worst = {}
    for cell in slices(facts):
        try:
            clk_rise, clk_fall = facts.arrivals[(cell, "CLK")]
            clkb_rise, clkb_fall = facts.arrivals[(cell, "CLKB")]
        except KeyError as error:
            raise BlockError(f"block facts: no arrival at {cell}/{error.args[0][1]}") from None
        for edge, value in (("rise", clkb_fall - clk_rise), ("fall", clkb_rise - clk_fall)):
            skew = Skew(edge, cell, round(value * 1000, 1))
            if edge not in worst or abs(skew.picoseconds) > abs(worst[edge].picoseconds):
                worst[edge] = skew
    if not worst:
        raise BlockError("block facts: no slice arrivals")
    return [worst["rise"], worst["fall"]]


def row_of(facts: Facts, y: float) -> int:
    for index, (_, row_y, _) in enumerate(sorted(facts.rows, key=lambda row: row[1])):
        if abs(row_y - y) < 1e-3:
            return index
    raise BlockError(f"block facts: no row at y {y:.3f}")


def width_of(facts: Facts, instance: Instance) -> float:
    if instance.master not in facts.masters:
        raise BlockError(f"block facts: no master record of {instance.master}")
    return facts.masters[instance.master].width


def spines_under_stripes(facts: Facts, instance: Instance, template) -> list:
    """Name each spine of instance whose met2 lies under a met4 stripe."""
    if instance.orient not in ("R0", "MX"):
        raise BlockError(f"block facts: {instance.name} is placed {instance.orient}, and only R0 and MX keep the spine order")
    # Compare in whole nanometres, so that edges that only touch stay apart
    half = round(template.spines.width * 500)
    found = []
    for name in template_module.SPINE_NAMES:
        x = round(instance.x * 1000) + round(template.spine_x(name) * 1000)
        for net, _, x0, x1 in facts.stripes:
            if x - half < round(x1 * 1000) and x + half > round(x0 * 1000):
                found.append(f"{name} ({net} {x0:.2f} to {x1:.2f})")
    return found


def utilisation(facts: Facts) -> float:
    x0, y0, x1, y1 = facts.core
    used = sum(master.width * master.height * master.count for master in facts.masters.values() if master.kind != "CORE_SPACER")
    return 100 * used / ((x1 - x0) * (y1 - y0))


def cell_counts(facts: Facts) -> list:
    groups = {}
    for name, master in facts.masters.items():
        if name.startswith("busk_"):
            kind = name
        elif master.kind == "CORE_WELLTAP":
            kind = "kit taps"
        elif master.kind == "CORE_SPACER":
            kind = "kit fill"
        else:
            kind = "kit logic"
        groups[kind] = groups.get(kind, 0) + master.count
    return sorted(groups.items(), key=lambda item: (not item[0].startswith("busk_"), item[0]))


def report(facts: Facts, times: dict, template, run: str) -> str:
    x0, y0, x1, y1 = facts.die
    cx0, cy0, cx1, cy1 = facts.core
    lines = [
        f"# busk_block, {run}",
        "",
        "| figure | value |",
        "|---|---|",
        f"| die | {x1 - x0:.2f} x {y1 - y0:.2f} um |",
        f"| core | {cx1 - cx0:.2f} x {cy1 - cy0:.2f} um at ({cx0:.2f}, {cy0:.2f}) |",
        f"| utilisation (cells and taps over the core) | {utilisation(facts):.1f} % |",
        f"| worst setup slack at the SDC period | {facts.slack:.3f} ns |",
    ]
    for skew in skews(facts):
        change = "CLKB fall less CLK rise" if skew.edge == "rise" else "CLKB rise less CLK fall"
        lines.append(f"| routed skew, {change}, worst | {skew.picoseconds:.1f} ps at {skew.slice} |")

    # Count the cells by kind
    lines += ["", "| cells | count |", "|---|---|"]
    lines += [f"| {kind} | {count} |" for kind, count in cell_counts(facts)]

    # Place the project's cells by row
    lines += ["", "| instance | cell | row | x (um) | orientation | spines under a met4 stripe |", "|---|---|---|---|---|---|"]
    placed = sorted(facts.instances.values(), key=lambda instance: (instance.y, instance.x))
    for instance in placed:
        under = spines_under_stripes(facts, instance, template)
        lines.append(f"| {instance.name} | {instance.master} | {row_of(facts, instance.y)} | {instance.x:.2f} | {instance.orient} | {', '.join(under) or 'none'} |")

    # Pair the cells that overlap in x in neighbouring rows
    lines += ["", "| lower | upper | x offset (um) |", "|---|---|---|"]
    for lower in placed:
        for upper in placed:
            overlap = upper.x < lower.x + width_of(facts, lower) and lower.x < upper.x + width_of(facts, upper)
            if row_of(facts, upper.y) == row_of(facts, lower.y) + 1 and overlap:
                lines.append(f"| {lower.name} | {upper.name} | {upper.x - lower.x:+.2f} |")

    # Time each stage
    lines += ["", "| stage | time (s) |", "|---|---|"]
    lines += [f"| {stage} | {seconds:.0f} |" for stage, seconds in times.items()]
    return "\n".join(lines) + "\n"


def build(root: Path, flow_home, say=print) -> Facts:
    variables = flow_variables(flow_home, root, INPUTS)
    check_inputs(variables, root)

    # Start from an empty work folder, because the flow does not see a
    # changed LEF or Liberty as a reason to run again
    work = root / WORK
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Run each stage
    times = {}
    for stage in STAGES:
        times[stage] = run_stage(stage, flow_home, root, work / f"{stage}.log")
        say(f"block: {stage} {times[stage]:.0f} s")

    # Read the final database
    facts_path = work / "facts.txt"
    log = work / "report.log"
    targets = ("run", f"RUN_SCRIPT={root / FACTS_SCRIPT}")
    times["report"] = run_stage("report", flow_home, root, log, targets, {**os.environ, "BLOCK_FACTS": str(facts_path)})
    if not facts_path.is_file():
        raise BlockError(f"block: stage report wrote no {facts_path.name}, see {os.path.relpath(log, root)}")
    say(f"block: report {times['report']:.0f} s")
    facts = read_facts(facts_path.read_text())

    # Judge the clock pair, then write the report
    problems = check_clock_pair(facts)
    if problems:
        for problem in problems:
            say(f"block: clock pair: {problem}")
        raise BlockError(f"block: clock pair: {len(problems)} faults on CLK and CLKB in the final database")
    say(f"block: clock pair: CLK and CLKB join {DRIVER} to {len(slices(facts))} slices and nothing else")
    for skew in skews(facts):
        say(f"block: routed {skew.edge} skew {skew.picoseconds:+.1f} ps at {skew.slice}")
    run = f"make block of {time.strftime('%Y-%m-%d')}"
    (work / "report.md").write_text(report(facts, times, template_module.load(), run))
    say(f"block: worst setup slack {facts.slack:.3f} ns; report in {WORK / 'report.md'}")
    return facts


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m busk.block", description="Place and route busk_block with OpenROAD-flow-scripts.")
    parser.add_argument("--root", default=".", help="project folder (default: the current folder)")
    arguments = parser.parse_args(argv)

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        print("block: FLOW_HOME does not name OpenROAD-flow-scripts' flow folder", file=sys.stderr, flush=True)
        return 2
    try:
        build(Path(arguments.root).resolve(), flow_home, say=lambda line: print(line, flush=True))
    except BlockError as error:
        print(error, file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

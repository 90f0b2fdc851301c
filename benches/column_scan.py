"""Column scan test against Icarus Verilog."""

import argparse
import math
import os
import random
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from busk import circuits, cli
from busk.characterise import CharacterisationError, load_settings, subcircuit_ports
from busk.corners import Corner, model_lines
from busk.repository import LIBRARY, REPOSITORY, SETTINGS
from busk.spice import SPICEINIT
from busk.stimulus import ramp

MODELS = REPOSITORY / "verilog"

SEED = 20261221

# Times in ps. A cycle starts with the rising CK ramp, its inputs change
# INPUT_AT after that ramp starts, well past hold and well before the next
# setup, and Q is sampled SAMPLE_LEAD before the next ramp starts.
PERIOD = 8000
FIRST_EDGE = 6000
INPUT_AT = 3000
SAMPLE_LEAD = 100

# Input edges other than CK: full ramps of a 0.15 ns slew by the 20 to 80 %
# thresholds
DATA_RAMP = 250

# The largest time step is the data ramp. Every edge that the bench drives is
# a PWL corner that ngspice steps onto, and the edges inside the column are
# held by its truncation error control, so a step cap below the fastest
# driven ramp only costs time (see doc/columns.rst for the 5 ps comparison).
LARGEST_STEP = DATA_RAMP

# A sample is a 0 at most LOW and a 1 at least HIGH, as a share of the supply
LOW = 0.1
HIGH = 0.9

# Pins that are held inactive when the slice does not use them
HELD = {"DE": 1, "RESET_B": 1}

OPTIONS = ".option method=gear reltol=1e-3 klu"

# Tie every node to ground through 1 Tohm, because a broken layout can leave
# a gate net floating and ngspice then finds no operating point
SHUNT = ".option rshunt=1e12"

MEASURE = re.compile(r"^\s*(q\d+_\d+)\s*=\s*(\S+)", re.IGNORECASE)
SAMPLE = re.compile(r"^sample (\d+) (\S+)$")
NGSPICE_ERROR = re.compile(
    r"(?im)^.*(\berror\b|simulation\(s\) aborted|timestep too small|singular matrix|could not find a valid modelname|unknown (subckt|model|parameter)).*$"
)


class ScanError(RuntimeError):
    pass


@dataclass(frozen=True)
class Cycle:
    phase: str
    inputs: dict


@dataclass(frozen=True)
class Mismatch:
    sample: int
    bit: int
    volts: float
    expected: str
    reason: str


# Stimulus


def stimulus(bits: int, pins, seed: int = SEED) -> list:
    """Input levels of every cycle, D as a list from bit 0 up."""
    draw = random.Random(seed)

    def word():
        return [draw.randint(0, 1) for _ in range(bits)]

    held = {pin: level for pin, level in HELD.items() if pin in pins}
    cycles = []

    # Load a first word, so that every Q is known after the first edge
    cycles.append(Cycle("load", dict(held, SE=0, SI=draw.randint(0, 1), D=word())))

    # Shift a pattern in at SI until its last bit leaves Q[bits-1], with D
    # toggling underneath
    pattern = word()
    for index in range(2 * bits - 1):
        shifted = pattern[index] if index < bits else draw.randint(0, 1)
        cycles.append(Cycle("shift", dict(held, SE=1, SI=shifted, D=word())))

    # Load D in parallel with SE low
    cycles.append(Cycle("load", dict(held, SE=0, SI=draw.randint(0, 1), D=word())))

    # Hold the word with DE low while D toggles
    if "DE" in pins:
        for _ in range(3):
            cycles.append(Cycle("hold", dict(held, DE=0, SE=0, SI=draw.randint(0, 1), D=word())))
        cycles.append(Cycle("load", dict(held, SE=0, SI=draw.randint(0, 1), D=word())))
    return cycles


def stimulus_text(cycles: list, bits: int) -> str:
    names = [name for name in cycles[0].inputs if name != "D"]
    lines = [f"# busk column scan stimulus, seed {SEED}, written by benches/column_scan.py", f"cycle phase {' '.join(names)} D[{bits - 1}:0]"]
    for index, cycle in enumerate(cycles):
        levels = " ".join(str(cycle.inputs[name]) for name in names)
        lines.append(f"{index} {cycle.phase} {levels} {''.join(str(level) for level in reversed(cycle.inputs['D']))}")
    return "\n".join(lines) + "\n"


def edge_start(index: int) -> int:
    return FIRST_EDGE + index * PERIOD


def sample_times(cycles: list) -> list:
    """Time of each sample, one before every rising edge after the first and one after the last."""
    return [edge_start(index) - SAMPLE_LEAD for index in range(1, len(cycles) + 1)]


def input_levels(cycles: list) -> dict:
    """Level of each input node in every cycle."""
    levels = {}
    for cycle in cycles:
        for name, value in cycle.inputs.items():
            if name == "D":
                for bit, level in enumerate(value):
                    levels.setdefault(f"D[{bit}]", []).append(level)
            else:
                levels.setdefault(name, []).append(value)
    return levels


# ngspice deck


def node(port: str) -> str:
    return port.lower().replace("[", "").replace("]", "")


def column_ports(netlist: Path, cell: str) -> list:
    try:
        return subcircuit_ports(netlist, cell)
    except CharacterisationError as error:
        raise ScanError(str(error)) from None


def bind(ports: list, driven, bits: int) -> list:
    """Bench node of each column port, in the subcircuit's order."""
    nodes = []
    for port in ports:
        if port == "VPWR":
            nodes.append("vpwr")
        elif port == "VGND":
            nodes.append("0")
        elif port in driven or port.startswith("Q[") or port == "CK":
            nodes.append(node(port))
        elif port in HELD:
            nodes.append("vpwr" if HELD[port] else "0")
        else:
            raise ScanError(f"column port {port} has no bench node")
    expected = {f"Q[{bit}]" for bit in range(bits)} | {f"D[{bit}]" for bit in range(bits)}
    missing = sorted(expected - set(ports))
    if missing:
        raise ScanError(f"the column has no port {', '.join(missing)}")
    return nodes


def seconds(time_ps: int) -> str:
    return f"{time_ps * 1e-12:.6e}"


def pwl(points) -> str:
    return " ".join(f"{seconds(time_ps)} {volts:.6g}" for time_ps, volts in points)


def ck_points(count: int, ramp: int, vdd: float) -> list:
    points = [(0, 0.0)]
    for index in range(count):
        start = edge_start(index)
        points += [(start, 0.0), (start + ramp, vdd), (start + PERIOD // 2, vdd), (start + PERIOD // 2 + ramp, 0.0)]
    return points


def level_points(levels: list, vdd: float) -> list:
    # Set the first level at the start, then ramp at each change
    points = [(0, levels[0] * vdd)]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            start = edge_start(index - 1) + INPUT_AT
            points += [(start, levels[index - 1] * vdd), (start + DATA_RAMP, levels[index] * vdd)]
    return points


def deck(cell: str, ports: list, cycles: list, bits: int, vdd: float, ramp: int, header: list, step: int = LARGEST_STEP) -> str:
    levels = input_levels(cycles)
    nodes = bind(ports, levels, bits)
    times = sample_times(cycles)
    stop = times[-1] + SAMPLE_LEAD // 2
    lines = [f"* busk column scan test of {cell}", *header, OPTIONS, SHUNT, ""]

    # Drive the supply and the inputs
    lines.append(f"vvpwr vpwr 0 {vdd:g}")
    lines.append(f"vck ck 0 pwl({pwl(ck_points(len(cycles), ramp, vdd))})")
    for name, values in levels.items():
        lines.append(f"v{node(name)} {node(name)} 0 pwl({pwl(level_points(values, vdd))})")
    lines.append(f"xcolumn {' '.join(nodes)} {cell}")
    lines.append("")

    # Sample every Q before each rising edge
    lines.append(f".tran 5p {seconds(stop)} 0 {seconds(step)}")
    for sample, at in enumerate(times, 1):
        for bit in range(bits):
            lines.append(f".meas tran q{bit}_{sample} find v(q{bit}) at={seconds(at)}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def read_samples(output: str, bits: int, count: int) -> list:
    """Volts of every Q at every sample, from ngspice's printed measures."""
    problem = NGSPICE_ERROR.search(output)
    if problem:
        raise ScanError(f"ngspice: {problem.group().strip()}")
    found = {}
    for line in output.splitlines():
        match = MEASURE.match(line)
        if not match:
            continue
        name = match[1].lower()
        if name in found:
            raise ScanError(f"ngspice printed {name} twice")
        try:
            value = float(match[2])
        except ValueError:
            raise ScanError(f"ngspice printed {match[2]!r} for {name}") from None
        if not math.isfinite(value):
            raise ScanError(f"ngspice printed {match[2]!r} for {name}")
        found[name] = value
    samples = []
    for sample in range(1, count + 1):
        row = []
        for bit in range(bits):
            name = f"q{bit}_{sample}"
            if name not in found:
                raise ScanError(f"ngspice printed no value for {name}")
            row.append(found[name])
        samples.append(row)
    extra = set(found) - {f"q{bit}_{sample}" for bit in range(bits) for sample in range(1, count + 1)}
    if extra:
        raise ScanError(f"ngspice printed unexpected samples {', '.join(sorted(extra))}")
    return samples


# Icarus Verilog testbench


def testbench(cell: str, cycles: list, bits: int, ramp: int) -> str:
    levels = input_levels(cycles)
    events = []

    # Switch each input and CK at the middle of its ngspice ramp
    for index in range(len(cycles)):
        start = edge_start(index)
        events.append((start + ramp // 2, f"CK = 1'b1;"))
        events.append((start + PERIOD // 2 + ramp // 2, f"CK = 1'b0;"))
    for name, values in levels.items():
        for index in range(1, len(values)):
            if values[index] != values[index - 1]:
                events.append((edge_start(index - 1) + INPUT_AT + DATA_RAMP // 2, f"{name} = 1'b{values[index]};"))
    for sample, at in enumerate(sample_times(cycles), 1):
        events.append((at, f'$display("sample {sample} %b", Q);'))
    # Keep each sample clear of every change, so that no event order decides it
    changes = {at for at, action in events if not action.startswith("$display")}
    if any(at in changes for at, action in events if action.startswith("$display")):
        raise ScanError("a sample falls at the time of an input change")
    events.sort(key=lambda event: event[0])

    declared = [name for name in levels if not name.startswith("D[")]
    lines = [
        f"// busk column scan test of {cell}, written by benches/column_scan.py",
        "`timescale 1ns/1ps",
        "module scan_bench;",
        "    reg CK = 1'b0;",
        *[f"    reg {name} = 1'b{levels[name][0]};" for name in declared],
        *[f"    reg {name} = 1'b{value};" for name, value in HELD.items() if name not in levels],
        f"    reg [{bits - 1}:0] D = {bits}'b{''.join(str(levels[f'D[{bit}]'][0]) for bit in reversed(range(bits)))};",
        f"    wire [{bits - 1}:0] Q;",
        "",
        f"    {cell} dut (.CK(CK), .SE(SE), .DE(DE), .RESET_B(RESET_B), .SI(SI), .D(D), .Q(Q));",
        "",
        "    initial begin",
    ]
    now = 0
    for at, action in events:
        delay = f"#{(at - now) / 1000:.3f} " if at > now else ""
        lines.append(f"        {delay}{action}")
        now = at
    lines += ["        $finish;", "    end", "endmodule", ""]
    return "\n".join(lines)


def read_icarus(output: str, bits: int, count: int) -> list:
    """Q of every sample as a string from bit 0 up, '0', '1', 'x' or 'z' each."""
    samples = {}
    for line in output.splitlines():
        match = SAMPLE.match(line.strip())
        if not match:
            continue
        index, value = int(match[1]), match[2].lower()
        if len(value) != bits or set(value) - set("01xz"):
            raise ScanError(f"vvp printed {match[2]!r} for sample {index}, not {bits} bits")
        if index in samples:
            raise ScanError(f"vvp printed sample {index} twice")
        samples[index] = value[::-1]
    wanted = list(range(1, count + 1))
    if sorted(samples) != wanted:
        missing = [index for index in wanted if index not in samples]
        raise ScanError(f"vvp printed {len(samples)} of {count} samples" + (f", not sample {missing[0]}" if missing else ""))
    return [samples[index] for index in wanted]


# Verdict


def decide(value: float, vdd: float) -> str:
    """The bit that a sampled level stands for, or undecided between the thresholds."""
    if value >= HIGH * vdd:
        return "1"
    if value <= LOW * vdd:
        return "0"
    return "undecided"


def compare(volts: list, expected: list, vdd: float) -> list:
    """Every bit of every sample that is undecided or differs from Icarus."""
    if len(volts) != len(expected):
        raise ScanError(f"{len(volts)} ngspice samples against {len(expected)} from vvp")
    wrong = []
    for sample, (row, reference) in enumerate(zip(volts, expected), 1):
        if len(row) != len(reference):
            raise ScanError(f"sample {sample} has {len(row)} bits from ngspice and {len(reference)} from vvp")
        for bit, (value, want) in enumerate(zip(row, reference)):
            got = decide(value, vdd)
            if got == "undecided":
                wrong.append(Mismatch(sample, bit, value, want, got))
            elif want not in "01":
                wrong.append(Mismatch(sample, bit, value, want, f"Icarus gave {want}"))
            elif got != want:
                wrong.append(Mismatch(sample, bit, value, want, "differs"))
    return wrong


def read_sample_file(path: Path) -> list:
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ScanError(f"{Path(path).name}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        try:
            if int(words[0]) != number:
                raise ValueError
            rows.append([float(word) for word in words[1:]])
        except (ValueError, IndexError):
            raise ScanError(f"{Path(path).name}:{number}: not a sample line: {line!r}") from None
    if not rows:
        raise ScanError(f"{Path(path).name}: no samples")
    return rows


def compare_runs(volts: list, reference: list, vdd: float) -> tuple:
    """Bits that two runs decide differently, and the largest difference in volts."""
    if len(volts) != len(reference) or any(len(row) != len(other) for row, other in zip(volts, reference)):
        raise ScanError("the two runs have different samples")
    pairs = [(value, other) for row, others in zip(volts, reference) for value, other in zip(row, others)]
    differ = sum(1 for value, other in pairs if decide(value, vdd) != decide(other, vdd))
    return differ, max(abs(value - other) for value, other in pairs)


# Runs


def slowest_ck_ramp(settings: Path = SETTINGS) -> int:
    """Full ramp in ps of the slowest slew of the delay tables."""
    try:
        slews = load_settings(settings).slews
    except CharacterisationError as error:
        raise ScanError(str(error)) from None
    return round(ramp(max(slews)) * 1e12)


def find_column(cell: str):
    for column in cli.load_columns(LIBRARY):
        if column.name == cell:
            return column
    raise ScanError(f"{cell} is not a column of spec/library.toml")


def run_ngspice(text: str, folder: Path) -> tuple:
    (folder / "scan.sp").write_text(text)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    started = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", "scan.sp"], cwd=folder, capture_output=True, text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except FileNotFoundError:
        raise ScanError("ngspice is not on the PATH") from None
    elapsed = time.monotonic() - started
    output = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(output)
    if result.returncode != 0:
        raise ScanError(f"ngspice exited with status {result.returncode}; see {folder / 'ngspice.log'}")
    return output, elapsed


def run_icarus(text: str, column, folder: Path) -> str:
    (folder / "scan_bench.v").write_text(text)
    models = [MODELS / f"{name}.v" for name in (column.name, *column.parts().values())]
    missing = [path for path in models if not path.is_file()]
    if missing:
        raise ScanError(f"no Verilog model {missing[0]}")
    try:
        compiled = subprocess.run(
            ["iverilog", "-g2012", "-gspecify", "-o", "scan_bench.vvp", "scan_bench.v", *map(str, models)], cwd=folder, capture_output=True, text=True
        )
        if compiled.returncode != 0:
            raise ScanError(f"iverilog exited with status {compiled.returncode}: {compiled.stderr.strip()}")
        result = subprocess.run(["vvp", "-n", "scan_bench.vvp"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise ScanError(f"{error.filename} is not on the PATH") from None
    (folder / "vvp.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ScanError(f"vvp exited with status {result.returncode}; see {folder / 'vvp.log'}")
    return result.stdout


def scan(cell: str, netlist: Path, header: list, vdd: float, folder: Path, step: int = LARGEST_STEP, say=print) -> dict:
    folder.mkdir(parents=True, exist_ok=True)
    column = find_column(cell)
    pins = circuits.SLICES[column.kind].ports
    ramp = slowest_ck_ramp()

    say(f"scan: {cell}, stimulus of seed {SEED}")
    cycles = stimulus(column.bits, pins)
    (folder / "stimulus.txt").write_text(stimulus_text(cycles, column.bits))

    say(f"scan: {cell}, Icarus Verilog on the models")
    expected = read_icarus(run_icarus(testbench(cell, cycles, column.bits, ramp), column, folder), column.bits, len(cycles))

    say(f"scan: {cell}, ngspice on {Path(netlist).name}, {len(cycles)} cycles of {PERIOD / 1000:g} ns, CK ramp {ramp} ps, largest step {step} ps")
    text = deck(cell, column_ports(netlist, cell), cycles, column.bits, vdd, ramp, header + [f".include {Path(netlist).resolve()}"], step)
    output, elapsed = run_ngspice(text, folder)
    volts = read_samples(output, column.bits, len(cycles))
    (folder / "samples.txt").write_text("".join(f"{sample} {' '.join(f'{value:.6f}' for value in row)}\n" for sample, row in enumerate(volts, 1)))

    wrong = compare(volts, expected, vdd)
    for mismatch in wrong[:10]:
        say(f"scan: sample {mismatch.sample} Q[{mismatch.bit}] at {mismatch.volts:.3f} V, Icarus {mismatch.expected}: {mismatch.reason}")
    return {
        "samples": len(volts) * column.bits,
        "mismatches": sum(1 for item in wrong if item.reason != "undecided"),
        "undecided": sum(1 for item in wrong if item.reason == "undecided"),
        "seconds": elapsed,
        "cycles": len(cycles),
    }


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Shift a scan pattern through an extracted column and compare it with Icarus Verilog.")
    parser.add_argument("column", help="column cell, such as busk_sdff_1_col16")
    parser.add_argument("--signoff", action="store_true", help="take the netlist, models and folder from signoff's SIGNOFF_ variables, and leave the verdict to its rows")
    parser.add_argument("--corner", default="lay_tt_025C_1v80", help="corner of a run by hand (default %(default)s)")
    parser.add_argument("--netlist", type=Path, help="extracted netlist of a run by hand (default build/extracted/COLUMN.spice)")
    parser.add_argument("--out", type=Path, default=Path("build/scan"), help="folder of a run by hand (default %(default)s)")
    parser.add_argument("--step", type=int, default=LARGEST_STEP, help="largest time step in ps (default %(default)s)")
    parser.add_argument("--against", type=Path, help="samples.txt of an earlier run to compare this run's samples with")
    arguments = parser.parse_args(argv)

    try:
        if arguments.signoff:
            missing = [name for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD") if not os.environ.get(name)]
            if missing:
                raise ScanError(f"{', '.join(missing)} not set; --signoff runs under signoff")
            netlist = Path(os.environ["SIGNOFF_NETLIST"])
            header = [f".include {os.environ['SIGNOFF_HEADER']}"]
            vdd = float(os.environ["SIGNOFF_VDD"])
            folder = Path(os.environ["SIGNOFF_DIR"])
        else:
            corner = Corner.parse(arguments.corner)
            netlist = arguments.netlist or REPOSITORY / "build" / "extracted" / f"{arguments.column}.spice"
            if not netlist.is_file():
                raise ScanError(f"no netlist {netlist}; run signoff extract signoff/busk.toml {arguments.column}")
            header = [".option seed=1", *model_lines(corner, os.environ.get("PDK_ROOT")), f".temp {corner.temperature:g}"]
            vdd = corner.vdd
            folder = arguments.out / arguments.column / corner.name
        figures = scan(arguments.column, netlist, header, vdd, folder, arguments.step)
        if arguments.against:
            differ, largest = compare_runs(read_sample_file(folder / "samples.txt"), read_sample_file(arguments.against), vdd)
            print(f"scan: against {arguments.against}: {differ} of {figures['samples']} bits decided differently, largest difference {largest * 1e3:.3f} mV")
    except (ScanError, cli.LibraryError, ValueError) as error:
        print(f"scan: {error}", file=sys.stderr, flush=True)
        return 2

    # Print the figures for signoff's rows, then the verdict
    for name in ("samples", "mismatches", "undecided", "seconds"):
        print(f"{name} = {figures[name]:.4g}" if name == "seconds" else f"{name} = {figures[name]}")
    failed = figures["mismatches"] + figures["undecided"]
    verdict = "PASS" if not failed else f"FAIL, {failed} of {figures['samples']} sampled bits wrong"
    print(f"scan: {arguments.column}: {verdict}", flush=True)
    return 0 if arguments.signoff or not failed else 1


if __name__ == "__main__":
    sys.exit(main())

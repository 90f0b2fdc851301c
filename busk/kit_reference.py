"""Kit reference and clock report."""

import argparse
import dataclasses
import datetime
import multiprocessing
import os
import queue
import shutil
import subprocess
import sys
import time
from collections import deque
from pathlib import Path

from busk import benches, characterise, clock_report
from busk.benches import NS, PS
from busk.characterise import CharacterisationError, write_atomic
from busk.corners import Corner
from busk.measure import MeasureError, SearchError, worst
from busk.repository import REPOSITORY
from busk.spice import Session, SimulationError

REPORT = REPOSITORY / "doc" / "kit_reference.rst"
CLOCK_REPORT = REPOSITORY / "doc" / "clock_report.rst"

FLOP = "busk_sdff_1"
KIT_FLOP = "sky130_fd_sc_hd__sdfxtp_1"
COLUMN = "busk_sdff_1_col16"
CORNERS = ("lay_tt_025C_1v80", "lay_ss_100C_1v60")

KIT = benches.Flop(("D", "SCD", "SCE"), "CLK", None, "Q", lambda state: state["SCD"] if state["SCE"] else state["D"])

# Each flop with its model, bench nodes, well taps and its names for D, SI and SE
FLOPS = {
    FLOP: (benches.SDFF, ["d", "si", "se", "clk", "clkb", "q", "vpwr", "vgnd"], False, {"D": "D", "SI": "SI", "SE": "SE"}),
    KIT_FLOP: (KIT, ["clk", "d", "scd", "sce", "q", "vpwr", "vgnd", "vpb", "vnb"], True, {"D": "D", "SI": "SCD", "SE": "SCE"}),
}

SLEW = 50 * PS
LOAD = 5e-15
WORKERS = 3

# Targets of setup plus CLK to Q by corner, and of clock energy per bit with data held
TIMING_TARGETS = {"lay_tt_025C_1v80": 420 * PS, "lay_ss_100C_1v60": 720 * PS}
ENERGY_TARGETS = {"lay_tt_025C_1v80": 30e-15}

# Fixed-step check of the setup search: busk_sdff_1, D falling, typical corner.
# The stepped value is the first grid point at or past the constraint and the
# searched one lies within the resolution past it, so the two may differ by
# up to one step plus the resolution.
STEP_CHECK = ("lay_tt_025C_1v80", "D", False)
STEP_SIZE = 5 * PS
STEP_COUNT = 10

# Agreement of busk's clock energy with data held and (C_CLK + C_CLKB) VDD^2.
# The pair's sources charge the clocked gates and their wires, which is what
# the pin capacitance measures, and no node of the slice switches with the
# data held. What may differ is one data state against the mean over every
# state, and the rising edge against the mean of both, each a few percent of
# the transmission gates' channel charge.
ENERGY_TOLERANCE = 0.10

# Largest drift of the kit flop's clock energy in CI's rerun from the report
RERUN_TOLERANCE = 0.02

TRANSIENT_LIMIT = characterise.TRANSIENT_LIMIT

CONSTRAINTS = [f"{kind}_{pin}" for kind in ("setup", "hold") for pin in ("D", "SI", "SE")]
FLOP_TABLES = ["clock_to_q", *CONSTRAINTS, "pins", "energy"]
COLUMN_TABLES = ["energy_held", "energy_toggling", "clock_to_q"]


class CheckError(RuntimeError):
    pass


class ReportError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Job:
    cell: str
    corner: str
    table: str
    deck: str
    folder: str
    settings: characterise.Settings
    searched: float = 0.0


# Benches of one table


def one_point(settings):
    return dataclasses.replace(settings, slews=(SLEW,), loads=(LOAD,), constraint_slews=(SLEW,))


def run_job(job: Job):
    """Run one table in one ngspice session."""
    started = time.monotonic()
    try:
        with Session(Path(job.deck), Path(job.folder), limit=TRANSIENT_LIMIT) as session:
            result = _table(session, job)
            count = session.count
    except (SimulationError, MeasureError, SearchError, CheckError) as error:
        raise CharacterisationError(f"{job.cell} {job.corner} {job.table}: {error}") from None
    return job, result, count, time.monotonic() - started


def _table(session, job: Job):
    corner = Corner.parse(job.corner)
    if job.cell == COLUMN:
        if job.table == "clock_to_q":
            waves = clock_report.column_cycles(session, corner.vdd, SLEW, [clock_report.TIMED_BIT])
            return clock_report.column_clock_to_q(waves, corner.vdd)
        toggling = job.table == "energy_toggling"
        waves = clock_report.column_cycles(session, corner.vdd, SLEW, range(clock_report.BITS) if toggling else [])
        return clock_report.column_energy(waves, corner.vdd, toggling)

    flop, _, _, names = FLOPS[job.cell]
    settings = one_point(job.settings)
    bench = benches.FlopBench(session, flop, corner.vdd, settings.pushout, settings.limit)
    kind, _, pin = job.table.partition("_")
    if job.table == "clock_to_q":
        return characterise.clock_to_q_table(bench, settings)[(SLEW, LOAD)]
    if job.table == "pins":
        return characterise.pins_table(bench, settings)
    if job.table == "energy":
        return {
            "held": clock_report.flop_cycles(bench, False, SLEW, LOAD),
            "toggling": clock_report.flop_cycles(bench, True, SLEW, LOAD),
        }
    if job.table == "setup_steps":
        return setup_steps(bench, settings, names[STEP_CHECK[1]], STEP_CHECK[2], job.searched)
    table = characterise.constraint_table(bench, settings, kind, names[pin])
    return {rising: table[(rising, SLEW, SLEW)] for rising in (True, False)}


# Fixed-step check of the setup search


def stepped_search(passes, centre: float, step: float, count: int) -> tuple:
    """First passing point of a grid of whole steps, count steps either side of centre.

    Returns the point and the failing point just below it, or None in its
    place when the grid's first point already passes, which says only that
    the value lies at or below that point.
    """
    first = (round(centre / step) - count) * step
    points = [first + index * step for index in range(2 * count + 1)]
    for index, point in enumerate(points):
        if passes(point):
            return point, points[index - 1] if index > 0 else None
    raise CheckError(f"no step from {points[0] / PS:.0f} to {points[-1] / PS:.0f} ps passes")


def worst_stepped(results) -> tuple:
    """Greatest stepped value over the side states, with the failing step below it."""
    value, label = worst((value, label) for label, (value, _) in results.items())
    below = results[label][1]
    if below is None:
        raise CheckError(f"the first step already passes in side state {label}, so the window holds no failing step")
    return value, below


def compare_setup(searched: float, stepped: float, step: float, resolution: float) -> float:
    difference = stepped - searched
    if abs(difference) > step + resolution:
        raise CheckError(
            f"the fixed-step setup {stepped / PS:.1f} ps differs from the search's {searched / PS:.1f} ps by "
            f"{difference / PS:+.1f} ps, more than one {step / PS:g} ps step plus the {resolution / PS:g} ps resolution"
        )
    return difference


def setup_steps(bench, settings, pin: str, rising: bool, searched: float) -> dict:
    """Setup of pin found by stepping its edge in fixed steps around the searched value."""
    results = {}
    for side in bench.flop.sensitive(pin):
        reference = bench.constraint(pin, "setup", rising, side, SLEW, SLEW, settings.limit)
        if reference is None:
            raise MeasureError(f"setup of {pin}: no clean capture {settings.limit / NS:g} ns from the clock")
        bound = reference * (1 + settings.pushout)

        def passes(value, side=side, bound=bound):
            delay = bench.constraint(pin, "setup", rising, side, SLEW, SLEW, value)
            return delay is not None and delay <= bound

        results[str(side)] = stepped_search(passes, searched, STEP_SIZE, STEP_COUNT)
    stepped, below = worst_stepped(results)
    return {"stepped": stepped, "below": below, "sides": results}


# Energy check


def compare_energy(energy: float, capacitance: float, vdd: float, tolerance: float) -> float:
    """Ratio of a clock energy to C VDD^2; outside 1 plus or minus tolerance it stops."""
    if capacitance <= 0 or energy <= 0:
        raise CheckError(f"energy {energy * 1e15:.3g} fJ and capacitance {capacitance * 1e15:.3g} fF must be positive")
    ratio = energy / (capacitance * vdd**2)
    if abs(ratio - 1) > tolerance:
        raise CheckError(f"clock energy is {ratio:.3f} times C VDD^2, outside 1 plus or minus {tolerance:g}")
    return ratio


def compare_rerun(reported: float, measured: float, tolerance: float = RERUN_TOLERANCE) -> float:
    """Relative drift of a rerun from the report; past tolerance it stops."""
    if reported <= 0:
        raise CheckError(f"the report gives {reported * 1e15:.3g} fJ, which is no energy")
    drift = measured / reported - 1
    if abs(drift) > tolerance:
        raise CheckError(f"the rerun gives {measured * 1e15:.2f} fJ against {reported * 1e15:.2f} fJ in the report, {drift:+.2%}, past {tolerance:.0%}")
    return drift


def reported_kit_energy(path: Path = REPORT, corner: str = CORNERS[0]) -> float:
    """The kit flop's clock energy with data held, as the committed report gives it."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None
    return read_figure(text, corner, KIT_ENERGY_ROW, "sdfxtp_1") * 1e-15


# Figures


def capacitance(pins: dict, pin: str) -> float:
    """Mean of the rise and fall pin capacitance at the bench's slew."""
    edges = pins[(pin, SLEW)]
    return 0.5 * (edges["rise"]["capacitance"] + edges["fall"]["capacitance"])


def flop_figures(results: dict, cell: str, corner: str) -> dict:
    flop, _, _, names = FLOPS[cell]
    arcs = results[(cell, corner, "clock_to_q")]
    figures = {"clock_to_q_rise": arcs["rise"]["delay"], "clock_to_q_fall": arcs["fall"]["delay"]}
    for table in CONSTRAINTS:
        for rising, edge in ((True, "rise"), (False, "fall")):
            figures[f"{table}_{edge}"] = results[(cell, corner, table)][rising]
    figures["overhead_rise"] = figures["setup_D_rise"] + figures["clock_to_q_rise"]
    figures["overhead_fall"] = figures["setup_D_fall"] + figures["clock_to_q_fall"]
    pins = results[(cell, corner, "pins")]
    for pin in ("D", "SI", "SE"):
        figures[f"capacitance_{pin}"] = capacitance(pins, names[pin])
    figures["capacitance_CLK"] = capacitance(pins, flop.clock)
    if flop.clock_bar:
        figures["capacitance_CLKB"] = capacitance(pins, flop.clock_bar)
    energy = results[(cell, corner, "energy")]
    figures["energy_held"] = energy["held"]["total"]
    figures["energy_toggling"] = energy["toggling"]["total"]
    figures["energy_held_parts"] = energy["held"]
    figures["energy_toggling_parts"] = energy["toggling"]
    return figures


def column_figures(results: dict, corner: str) -> dict:
    arcs = results[(COLUMN, corner, "clock_to_q")]
    held, toggling = results[(COLUMN, corner, "energy_held")], results[(COLUMN, corner, "energy_toggling")]
    return {
        "clock_to_q_rise": arcs["rise"],
        "clock_to_q_fall": arcs["fall"],
        "energy_held": held["total"],
        "energy_toggling": toggling["total"],
        "energy_held_parts": held,
        "energy_toggling_parts": toggling,
    }


# Report tables


def simple_table(header, rows) -> list:
    """Lines of a reStructuredText simple table."""
    cells = [list(header)] + [list(row) for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    border = "  ".join("=" * width for width in widths)
    lines = [border, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), border]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in cells[1:]]
    return lines + [border]


def read_table(text: str, section: str) -> dict:
    """Rows of the first simple table under a section title, by their first cell."""
    lines = text.splitlines()
    try:
        index = next(number for number, line in enumerate(lines[:-1]) if line.strip() == section and set(lines[number + 1].strip()) == {"-"})
    except StopIteration:
        raise ReportError(f"the report has no section {section}") from None
    borders = [number for number in range(index + 2, len(lines)) if lines[number].startswith("=")]
    if len(borders) < 3 or any(lines[number] != lines[borders[0]] for number in borders[:3]):
        raise ReportError(f"section {section} holds no whole table")
    spans, column = [], 0
    for run in lines[borders[0]].split(" "):
        if run:
            if set(run) != {"="}:
                raise ReportError(f"section {section}: a table border holds '{run}'")
            spans.append((column, column + len(run)))
        column += len(run) + 1

    def split(line):
        return [line[start:(end if number < len(spans) - 1 else None)].strip() for number, (start, end) in enumerate(spans)]

    header = split(lines[borders[0] + 1])
    rows = {}
    for line in lines[borders[1] + 1 : borders[2]]:
        row = split(line)
        if not row[0] or row[0] in rows:
            raise ReportError(f"section {section}: the row '{line.strip()}' has no label of its own")
        rows[row[0]] = dict(zip(header, row))
    return rows


def read_figure(text: str, section: str, label: str, column: str) -> float:
    """One number of a report table."""
    rows = read_table(text, section)
    if label not in rows:
        raise ReportError(f"section {section} has no row '{label}'")
    if column not in rows[label]:
        raise ReportError(f"section {section} has no column '{column}'")
    cell = rows[label][column]
    try:
        return float(cell)
    except ValueError:
        raise ReportError(f"section {section}, row '{label}', column '{column}' holds '{cell}', not a number") from None


# Report text

KIT_ENERGY_ROW = "Clock energy per cycle, data held (fJ)"


def _ps(value):
    return f"{value / PS:.0f}"


def _ff(value):
    return f"{value * 1e15:.2f}"


def _fj(value):
    return f"{value * 1e15:.1f}"


def verdict(value: float, target: float) -> str:
    return "pass" if value <= target else "miss"


def corner_rows(corner: str, kit: dict, busk: dict, column: dict) -> list:
    timing_target = TIMING_TARGETS[corner]
    energy_target = ENERGY_TARGETS.get(corner)
    rows = [
        ("CLK to Q, Q rising (ps)", _ps(kit["clock_to_q_rise"]), _ps(busk["clock_to_q_rise"]), "", ""),
        ("CLK to Q, Q falling (ps)", _ps(kit["clock_to_q_fall"]), _ps(busk["clock_to_q_fall"]), "", ""),
    ]
    for kind in ("setup", "hold"):
        for pin in ("D", "SI", "SE"):
            for edge, word in (("rise", "rising"), ("fall", "falling")):
                key = f"{kind}_{pin}_{edge}"
                rows.append((f"{kind.capitalize()} of {pin}, {pin} {word} (ps)", _ps(kit[key]), _ps(busk[key]), "", ""))
    for edge, word in (("rise", "rising"), ("fall", "falling")):
        value = busk[f"overhead_{edge}"]
        rows.append((f"Setup plus CLK to Q, D {word} (ps)", _ps(kit[f"overhead_{edge}"]), _ps(value), f"<= {_ps(timing_target)}", verdict(value, timing_target)))
    for pin in ("D", "SI", "SE", "CLK", "CLKB"):
        key = f"capacitance_{pin}"
        rows.append((f"Capacitance of {pin} (fF)", _ff(kit[key]) if key in kit else "none", _ff(busk[key]), "", ""))
    rows.append((KIT_ENERGY_ROW, _fj(kit["energy_held"]), _fj(busk["energy_held"]), "", ""))
    rows.append(("Clock energy per cycle, D toggling (fJ)", _fj(kit["energy_toggling"]), _fj(busk["energy_toggling"]), "", ""))
    value = column["energy_held"]
    rows.append((
        "Column clock energy per bit, data held (fJ)", _fj(kit["energy_held"]), _fj(value),
        f"<= {_fj(energy_target)}" if energy_target else "", verdict(value, energy_target) if energy_target else "",
    ))
    rows.append(("Column clock energy per bit, D toggling (fJ)", _fj(kit["energy_toggling"]), _fj(column["energy_toggling"]), "", ""))
    bit = clock_report.TIMED_BIT
    rows.append((f"Column CK to Q[{bit}], Q rising (ps)", "none", _ps(column["clock_to_q_rise"]), "", ""))
    rows.append((f"Column CK to Q[{bit}], Q falling (ps)", "none", _ps(column["clock_to_q_fall"]), "", ""))
    return rows


def header_lines(commit: str, date: str) -> list:
    return [
        f".. Generated by busk.kit_reference (make kit-reference) from commit {commit} on {date}.",
        "   Do not edit this file by hand, because the next run writes it again.",
        "",
    ]


def kit_report(commit: str, date: str, figures: dict, checks: dict, run: dict) -> str:
    bit = clock_report.TIMED_BIT
    lines = header_lines(commit, date) + [
        "Kit reference",
        "=============",
        "",
        f"busk_sdff_1 is measured here beside the kit's {KIT_FLOP}. Both cells",
        "come from the netlists that ``signoff extract`` writes, and both run in the",
        "same benches of ``busk.benches`` with the same models, 50 ps clock and data",
        "slews (20 to 80 %) and 5 fF on Q. busk_sdff_1 is driven by an ideal CLK and",
        "CLKB pair, CLKB being the exact complement of CLK with the same ramps. The",
        f"kit flop's SCD and SCE are listed as SI and SE. The column rows come from the",
        f"extracted {COLUMN} driven at its CK pin with a 50 ps slew, so",
        f"busk_clkdrv and the spines are included. Every Q of the column carries 5 fF,",
        f"and bit {bit}, the one furthest from the driver, is timed.",
        "",
        "Setup and hold are the worst over the side states in which the pin decides",
        "the captured value, found by the characteriser's search to 1 ps with a 10 %",
        "push-out of CLK to Q. Pin capacitance is the charge over the swing, the mean",
        "of the rising and falling edges over every data state.",
        "",
        "Clock energy per cycle is the VPWR energy less leakage plus VDD times the",
        "charge that each clock source delivers while it is high, over two steady",
        "cycles after two settling cycles of 4 ns. D, SI and SE are held low, or D",
        "toggles every cycle so that Q toggles too. The 5 fF on Q stays in place and",
        "the charge that it takes from VPWR is counted, which adds half of",
        "5 fF times VDD squared per cycle to the toggling figures. The column's",
        "figures are divided by 16, and there every D toggles at once with SE low.",
        "",
        "The targets are the design's own. The verdict compares busk with its target",
        "only. Kit figures are given for comparison and are never pass marks.",
        "",
    ]
    for corner in CORNERS:
        rows = corner_rows(corner, figures[(KIT_FLOP, corner)], figures[(FLOP, corner)], figures[(COLUMN, corner)])
        lines += [corner, "-" * len(corner), ""]
        lines += simple_table(("Figure", "sdfxtp_1", "busk_sdff_1", "Target", "Verdict"), rows)
        lines.append("")

    # Checks of the figures
    steps = checks["setup_steps"]
    energy = checks["energy"]
    lines += [
        "Checks",
        "------",
        "",
        "The setup search was checked at one point (busk_sdff_1, D falling,",
        f"{STEP_CHECK[0]}) by a second run that steps the data edge over a grid of",
        f"whole {STEP_SIZE / PS:g} ps steps, {STEP_COUNT} steps either side of the searched value, and",
        "takes the first step whose CLK to Q lies within the push-out bound, in every",
        "side state. The two must agree within one step plus the search's resolution.",
        "",
    ]
    lines += simple_table(
        ("Check", "Search", "Last failing step", "First passing step", "Difference", "Limit"),
        [(
            "Setup of D, D falling (ps)", f"{steps['searched'] / PS:.1f}", f"{steps['below'] / PS:.1f}", f"{steps['stepped'] / PS:.1f}",
            f"{steps['difference'] / PS:+.1f}", f"{(STEP_SIZE + steps['resolution']) / PS:.0f}",
        )],
    )
    lines += [
        "",
        "The clock energy with data held was compared with C VDD squared from the",
        "measured pin capacitances: CLK and CLKB together for busk_sdff_1, CLK alone",
        "for the kit flop. busk's sources drive the clocked gates directly, so its",
        f"ratio must lie within {ENERGY_TOLERANCE:.0%} of 1. The kit flop buffers CLK inside the",
        "cell, so its ratio is given and not judged.",
        "",
    ]
    rows = []
    for corner in CORNERS:
        for cell in (FLOP, KIT_FLOP):
            entry = energy[(cell, corner)]
            rows.append((f"{cell} {corner}", _fj(entry["energy"]), _fj(entry["cv2"]), f"{entry['ratio']:.3f}", entry["judged"]))
    lines += simple_table(("Cell and corner", "Energy (fJ)", "C VDD^2 (fJ)", "Ratio", "Judged"), rows)
    lines += [
        "",
        "Run",
        "---",
        "",
        f"The run took {run['seconds']:.0f} s on {run['workers']} workers, each one ngspice session",
        f"with one thread at a time, and ran {run['transients']} transients.",
        "",
    ]
    return "\n".join(lines)


def clock_report_text(commit: str, date: str, figures: dict, gates: dict) -> str:
    busk_gates, kit_gates = gates[FLOP], gates[KIT_FLOP]
    kit_nets = [net for net in kit_gates if net != "CLK"]
    lines = header_lines(commit, date) + [
        "Clock report",
        "============",
        "",
        "busk_sdff_1 takes CLK and CLKB from the column's clock driver and regenerates",
        "neither, so every gate on the clock nets of a bit is a clocked transmission",
        "gate or feedback device. The kit's sdfxtp_1 takes CLK alone and inverts it",
        "twice inside the cell. Gates are counted on the netlist that",
        "``signoff extract`` writes for each cell. For the kit flop they are counted",
        "on CLK and on each net that an inverter drives from a clock net, which are",
        f"{' and '.join(kit_nets)} (CLK inverted once and twice).",
        "",
        "Clock energy per bit is the energy that the extracted 16-bit column, with",
        "busk_clkdrv and the spines, takes from VPWR, plus VDD times the charge that",
        "the CK source delivers on its rising edges, divided by 16. The kit flop's",
        "figure is its VPWR energy plus VDD times the charge that its CLK source",
        "delivers on rising edges. An ideal source's net energy is never used,",
        "because the source takes most of its charge back on the falling edge. Each",
        "figure is taken over two steady cycles of 4 ns after two settling cycles,",
        "less leakage, with 5 fF on every Q. With data held D, SI and SE stay low.",
        "With data toggling every D toggles every cycle, SE low, and the charge of",
        "the Q loads is counted. The pin capacitance is that of the slice alone, with",
        "an ideal CLK and CLKB pair.",
        "",
    ]
    for corner in CORNERS:
        busk, kit, column = figures[(FLOP, corner)], figures[(KIT_FLOP, corner)], figures[(COLUMN, corner)]
        rows = [
            ("Gates on CLK", str(kit_gates["CLK"]), str(busk_gates["CLK"])),
            ("Gates on CLKB", "none", str(busk_gates["CLKB"])),
        ]
        rows += [(f"Gates on {net}", str(kit_gates[net]), "none") for net in kit_nets]
        rows += [
            ("CLK capacitance (fF)", _ff(kit["capacitance_CLK"]), _ff(busk["capacitance_CLK"])),
            ("CLKB capacitance (fF)", "none", _ff(busk["capacitance_CLKB"])),
        ]
        for mode, word in (("held", "data held"), ("toggling", "data toggling")):
            kit_parts, column_parts = kit[f"energy_{mode}_parts"], column[f"energy_{mode}_parts"]
            rows += [
                (f"Clock energy, {word} (fJ)", _fj(kit_parts["total"]), _fj(column_parts["total"])),
                (f"From VPWR, {word} (fJ)", _fj(kit_parts["vpwr"]), _fj(column_parts["vpwr"])),
                (f"From the clock source, {word} (fJ)", _fj(kit_parts["CLK"]), _fj(column_parts["CK"])),
            ]
        lines += [corner, "-" * len(corner), ""]
        lines += simple_table(("Per bit", "sdfxtp_1", "busk_sdff_1"), rows)
        lines.append("")
    return "\n".join(lines)


# Run


def _say(line: str) -> None:
    print(line, flush=True)


def commit_and_date(root: Path = REPOSITORY) -> tuple:
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(
            ["git", "status", "--porcelain", "--", "busk", "spec", "Makefile"], cwd=root, capture_output=True, text=True, check=True
        ).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise CharacterisationError("git cannot name the commit of this run") from None
    return commit + (" with uncommitted changes" if dirty else ""), datetime.date.today().isoformat()


def prepare(build: Path, settings, pdk_root: str, say=_say) -> tuple:
    """Extract and bind the three cells and write one deck per cell and corner."""
    folder = build / "kit_reference"
    if folder.exists():
        shutil.rmtree(folder)
    netlists = {}
    for cell in (COLUMN, FLOP, KIT_FLOP):
        say(f"{cell}: signoff extract")
        netlists[cell] = characterise.extract(cell, build)

    jobs = []
    for name in CORNERS:
        corner = Corner.parse(name)
        deck = clock_report.column_deck(COLUMN, netlists[COLUMN], corner, folder / COLUMN / name, pdk_root, LOAD)
        jobs += [Job(COLUMN, name, table, str(deck), str(folder / COLUMN / name / table), settings) for table in COLUMN_TABLES]
    for cell in (FLOP, KIT_FLOP):
        binding = characterise.bind(cell, netlists[cell], folder / cell, FLOPS[cell][1])
        for name in CORNERS:
            corner_folder = folder / cell / name
            corner_folder.mkdir(parents=True)
            deck = flop_deck(cell, binding, Corner.parse(name), corner_folder, pdk_root)
            jobs += [Job(cell, name, table, str(deck), str(corner_folder / table), settings) for table in FLOP_TABLES]
    return jobs, netlists


def flop_deck(cell: str, binding: Path, corner: Corner, folder: Path, pdk_root: str) -> Path:
    """Bench deck of one flop at one corner, with CLKB held high where there is one."""
    flop, _, wells, _ = FLOPS[cell]
    inputs = [pin for pin in (flop.clock, flop.clock_bar, *flop.inputs) if pin]
    levels = {flop.clock_bar: corner.vdd} if flop.clock_bar else {}
    return characterise.deck(cell, corner, folder, binding, inputs, [flop.output], levels, pdk_root, wells=wells)


def run_jobs(jobs: list, workers: int, say=_say) -> tuple:
    """Run the jobs with at most workers sessions at once, and the setup step check as soon as its search is done."""
    results, transients = {}, 0
    waiting = deque(jobs)
    finished = queue.Queue()
    running = 0
    check_key = (FLOP, STEP_CHECK[0], f"setup_{STEP_CHECK[1]}")
    context = multiprocessing.get_context("fork")
    with context.Pool(workers) as pool:
        try:
            while waiting or running:
                while waiting and running < workers:
                    job = waiting.popleft()
                    pool.apply_async(run_job, (job,), callback=finished.put, error_callback=finished.put)
                    running += 1
                outcome = finished.get()
                running -= 1
                if isinstance(outcome, BaseException):
                    raise outcome
                job, result, count, seconds = outcome
                results[(job.cell, job.corner, job.table)] = result
                transients += count
                say(f"{job.cell} {job.corner} {job.table}: {count} transients in {seconds:.1f} s")

                # Put the step check first in line once the search that it checks is in
                if (job.cell, job.corner, job.table) == check_key:
                    searched = result[STEP_CHECK[2]]
                    waiting.appendleft(dataclasses.replace(job, table="setup_steps", folder=str(Path(job.folder).parent / "setup_steps"), searched=searched))
        except CharacterisationError as error:
            pool.terminate()
            raise CharacterisationError(f"kit reference stopped at {error}") from None
    return results, transients


def check_figures(results: dict, figures: dict, settings, say=_say) -> dict:
    corner, pin, rising = STEP_CHECK
    searched = results[(FLOP, corner, f"setup_{pin}")][rising]
    stepped = results[(FLOP, corner, "setup_steps")]["stepped"]
    below = results[(FLOP, corner, "setup_steps")]["below"]
    say(
        f"check: setup of {pin} {'rising' if rising else 'falling'} at {corner}: search {searched / PS:.1f} ps, "
        f"fixed {STEP_SIZE / PS:g} ps steps fail at {below / PS:.1f} ps and pass at {stepped / PS:.1f} ps"
    )
    difference = compare_setup(searched, stepped, STEP_SIZE, settings.resolution)
    say(f"check: they differ by {difference / PS:+.1f} ps, within {(STEP_SIZE + settings.resolution) / PS:g} ps")
    steps = {"searched": searched, "stepped": stepped, "below": below, "difference": difference, "resolution": settings.resolution}

    energy = {}
    for name in CORNERS:
        vdd = Corner.parse(name).vdd
        for cell in (FLOP, KIT_FLOP):
            entry = figures[(cell, name)]
            clock = entry["capacitance_CLK"] + entry.get("capacitance_CLKB", 0.0)
            cv2 = clock * vdd**2
            if cell == FLOP:
                ratio = compare_energy(entry["energy_held"], clock, vdd, ENERGY_TOLERANCE)
                judged = f"within {ENERGY_TOLERANCE:.0%}"
            else:
                ratio = entry["energy_held"] / cv2
                judged = "no"
            say(f"check: {cell} {name} clock energy, data held, {_fj(entry['energy_held'])} fJ is {ratio:.3f} times C VDD^2 ({_fj(cv2)} fJ), judged: {judged}")
            energy[(cell, name)] = {"energy": entry["energy_held"], "cv2": cv2, "ratio": ratio, "judged": judged}
    return {"setup_steps": steps, "energy": energy}


def count_gates(netlists: dict) -> dict:
    gates = {}
    for cell, clocks in ((FLOP, ("CLK", "CLKB")), (KIT_FLOP, ("CLK",))):
        parts = clock_report.devices(Path(netlists[cell]).read_text(), cell)
        gates[cell] = clock_report.clock_gates(parts, clocks)
    return gates


def rerun_kit_energy(build: Path, corner_name: str = CORNERS[0], pdk_root=None) -> float:
    """Clock energy of the kit flop with data held, from a fresh extraction, as the report gives it."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CharacterisationError("PDK_ROOT is not set")
    build = Path(build)
    folder = build / "kit_reference_rerun" / corner_name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    netlist = characterise.extract(KIT_FLOP, build)
    binding = characterise.bind(KIT_FLOP, netlist, folder, FLOPS[KIT_FLOP][1])
    corner = Corner.parse(corner_name)
    deck = flop_deck(KIT_FLOP, binding, corner, folder, pdk_root)
    settings = characterise.load_settings()
    with Session(deck, folder / "run", limit=TRANSIENT_LIMIT) as session:
        bench = benches.FlopBench(session, FLOPS[KIT_FLOP][0], corner.vdd, settings.pushout, settings.limit)
        return clock_report.flop_cycles(bench, False, SLEW, LOAD)["total"]


def reference(build: Path, settings, workers: int, report: Path, clock: Path, pdk_root: str, say=_say) -> None:
    started = time.monotonic()
    commit, date = commit_and_date()
    jobs, netlists = prepare(build, settings, pdk_root, say)
    gates = count_gates(netlists)
    for cell, counts in gates.items():
        say(f"{cell}: gates on clock nets {', '.join(f'{net} {count}' for net, count in counts.items())}")

    say(f"kit reference: {len(jobs) + 1} tables on {workers} workers")
    results, transients = run_jobs(jobs, workers, say)

    figures = {}
    for corner in CORNERS:
        for cell in (FLOP, KIT_FLOP):
            figures[(cell, corner)] = flop_figures(results, cell, corner)
        figures[(COLUMN, corner)] = column_figures(results, corner)
    checks = check_figures(results, figures, settings, say)

    seconds = time.monotonic() - started
    run = {"seconds": seconds, "workers": workers, "transients": transients}
    say(f"report: {write_atomic(report, kit_report(commit, date, figures, checks, run))}")
    say(f"report: {write_atomic(clock, clock_report_text(commit, date, figures, gates))}")
    for corner in CORNERS:
        for label, kit, busk, target, word in corner_rows(corner, figures[(KIT_FLOP, corner)], figures[(FLOP, corner)], figures[(COLUMN, corner)]):
            say(f"{corner} {label}: kit {kit}, busk {busk}" + (f", target {target}, {word}" if target else ""))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m busk.kit_reference", description="Measure busk_sdff_1 beside the kit flop and write the kit reference and clock report.")
    parser.add_argument("--build", default="build", help="build folder with gds/ and lef/")
    parser.add_argument("--workers", type=int, default=WORKERS, help=f"ngspice sessions at once (default {WORKERS})")
    parser.add_argument("--report", default=str(REPORT))
    parser.add_argument("--clock-report", default=str(CLOCK_REPORT))
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    try:
        if arguments.workers < 1:
            raise CharacterisationError("--workers must be at least 1")
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise CharacterisationError("PDK_ROOT is not set")
        settings = characterise.load_settings()
        reference(Path(arguments.build), settings, arguments.workers, Path(arguments.report), Path(arguments.clock_report), pdk_root)
    except (CharacterisationError, CheckError, clock_report.NetlistError, ValueError) as error:
        print(f"busk: {' '.join(str(error).split())}", file=sys.stderr, flush=True)
        return 1
    _say(f"kit reference: done in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

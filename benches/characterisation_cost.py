"""Model loading and search checks of characterisation.

For one point of each table kind of busk_sdff_1 and busk_clkdrv, this bench
runs the table twice: once with the corner's model files included directly,
as characterisation does, and once with the kit's `.lib ... tt` section. The
figures must be the same. It then runs the setup, hold and pulse point by
the secant search and by the bisection from a 20 ps step that it replaced,
and the two must end within the search's resolution of each other. It prints
the seconds each way of loading the models and the transients each search
took. Run it from the repository's root after make build/built.
"""

import argparse
import dataclasses
import multiprocessing
import os
import sys
import time
from pathlib import Path

from busk import characterise
from busk.benches import PS
from busk.corners import MODEL_LIBRARY, Corner, model_lines
from busk.spice import Session

CELLS = {"busk_sdff_1": "sdff", "busk_clkdrv": "clkdrv"}
FLOP_NODES = ["d", "si", "se", "clk", "clkb", "q", "vpwr", "vgnd"]
DRIVER_NODES = ["ck", "clk", "clkb", "vpwr", "vgnd"]

# One grid point of each table: the first two slews, the second load and the first constraint slew
FLOP_KINDS = ("clock_to_q", "pins", "leakage", "setup_D", "hold_D", "pulse")
DRIVER_KINDS = ("arcs", "pins")
SEARCHED = ("setup_D", "hold_D", "pulse")

# Largest relative difference of a figure between the two ways of loading
SAME = 1e-6


class CostError(RuntimeError):
    pass


@dataclasses.dataclass
class Run:
    cell: str
    table: str
    models: str
    method: str
    deck: str
    folder: str
    settings: characterise.Settings


def one_point(settings):
    """Settings that hold one point of every grid; the driver's pin table reads the second slew, so two slews stay."""
    return dataclasses.replace(
        settings,
        slews=settings.slews[:2],
        loads=(settings.loads[1],),
        driver_loads=(settings.driver_loads[1],),
        constraint_slews=(settings.constraint_slews[0],),
    )


def library_deck(deck: Path, corner: Corner, pdk_root: str) -> Path:
    """The same deck with the kit's .lib section in place of the directly included files."""
    section = set(model_lines(corner, pdk_root))
    kept = [line for line in deck.read_text().splitlines() if line not in section]
    if len(kept) != len(deck.read_text().splitlines()) - len(section):
        raise CostError(f"{deck} does not hold the model lines of {corner.name} once each")
    library = Path(pdk_root) / "sky130A" / MODEL_LIBRARY
    kept.insert(1, f".lib {library} {corner.process}")
    path = deck.with_name("bench_lib.sp")
    path.write_text("\n".join(kept) + "\n")
    return path


def run(job: Run) -> tuple:
    """Load the deck, then run one table at one point; return its figures, load seconds and transients."""
    started = time.monotonic()
    corner = Corner.parse(job.settings.corners[0].name)
    with Session(Path(job.deck), Path(job.folder), limit=characterise.TRANSIENT_LIMIT) as session:
        loaded = time.monotonic() - started
        result = characterise.run_table(session, CELLS[job.cell], job.table, job.settings, corner.vdd, method=job.method)
        count = session.count
    return job, flatten(result), loaded, count


def label(key) -> str:
    """A table key as text: times in ps and loads in fF."""
    if isinstance(key, tuple):
        return ", ".join(label(part) for part in key)
    if isinstance(key, float):
        return f"{key / PS:g} ps" if key >= 1e-12 else f"{key * 1e15:g} fF"
    return str(key)


def flatten(result, prefix="") -> dict:
    """Every number of a table, named by its path of keys."""
    figures = {}
    if isinstance(result, dict):
        for key, value in result.items():
            figures.update(flatten(value, f"{prefix}/{label(key)}" if prefix else label(key)))
    elif isinstance(result, (int, float)) and not isinstance(result, bool):
        figures[prefix] = float(result)
    else:
        raise CostError(f"{prefix}: {result!r} is not a number")
    return figures


def compare_models(included: dict, library: dict, same=SAME) -> list:
    """Figures that differ between the two ways of loading; a figure missing on one side differs."""
    if not included or not library:
        raise CostError("a run gave no figures")
    differing = []
    for name in sorted(set(included) | set(library)):
        if name not in included or name not in library:
            differing.append(f"{name} is missing from one run")
            continue
        one, other = included[name], library[name]
        scale = max(abs(one), abs(other), 1e-30)
        if abs(one - other) > same * scale:
            differing.append(f"{name}: {one:.6g} included, {other:.6g} by .lib")
    return differing


def compare_searches(secant: dict, bisection: dict, resolution: float) -> list:
    """Points where the secant and bisection searches end more than one resolution apart."""
    if set(secant) != set(bisection) or not secant:
        raise CostError("the two searches gave different or no points")
    return [
        f"{name}: {secant[name] / PS:.1f} ps by secant, {bisection[name] / PS:.1f} ps by bisection"
        for name in sorted(secant)
        if abs(secant[name] - bisection[name]) > resolution + 1e-18
    ]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Check model loading and the constraint search at one point of each table kind.")
    parser.add_argument("--build", default="build")
    parser.add_argument("--corner", default="lay_tt_025C_1v80")
    parser.add_argument("--workers", type=int, default=4)
    arguments = parser.parse_args(argv)
    pdk_root = os.environ["PDK_ROOT"]
    settings = characterise.load_settings()
    corner = next(corner for corner in settings.corners if corner.name == arguments.corner)
    settings = dataclasses.replace(one_point(settings), corners=(corner,))
    build = Path(arguments.build)
    folder = build / "characterisation_cost"

    # Extract each cell through the gate, and write both decks
    runs = []
    for cell, kind in CELLS.items():
        print(f"cost: {cell}: signoff extract", flush=True)
        netlist = characterise.extract(cell, build)
        cell_folder = folder / cell
        nodes = DRIVER_NODES if kind == "clkdrv" else FLOP_NODES
        binding = characterise.bind(cell, netlist, cell_folder, nodes)
        if kind == "clkdrv":
            deck = characterise.deck(cell, corner, cell_folder, binding, ["CK"], ["CLK", "CLKB"], {}, pdk_root)
        else:
            deck = characterise.deck(cell, corner, cell_folder, binding, ["D", "SI", "SE", "CLK", "CLKB"], ["Q"], {"CLKB": corner.vdd}, pdk_root)
        decks = {"included": deck, "lib": library_deck(deck, corner, pdk_root)}
        for table in DRIVER_KINDS if kind == "clkdrv" else FLOP_KINDS:
            for models, path in decks.items():
                runs.append(Run(cell, table, models, "secant", str(path), str(cell_folder / f"{table}_{models}_secant"), settings))
            if table in SEARCHED:
                runs.append(Run(cell, table, "included", "bisection", str(deck), str(cell_folder / f"{table}_included_bisection"), settings))

    # Run every table at its point
    print(f"cost: {len(runs)} runs on {arguments.workers} workers", flush=True)
    outcomes = {}
    with multiprocessing.get_context("fork").Pool(arguments.workers) as pool:
        for job, figures, loaded, count in pool.imap_unordered(run, runs):
            outcomes[(job.cell, job.table, job.models, job.method)] = (figures, loaded, count)
            print(f"cost: {job.cell} {job.table} with {job.models} models by {job.method}: loaded in {loaded:.1f} s, {count} transients", flush=True)

    # Compare the two ways of loading, then the two searches
    failures = []
    print("\n| cell | table | figures | load, included (s) | load, .lib (s) | largest difference |")
    print("|---|---|---|---|---|---|")
    for cell, kind in CELLS.items():
        for table in DRIVER_KINDS if kind == "clkdrv" else FLOP_KINDS:
            included, load_included, _ = outcomes[(cell, table, "included", "secant")]
            library, load_library, _ = outcomes[(cell, table, "lib", "secant")]
            differing = compare_models(included, library)
            failures += [f"{cell} {table}: {line}" for line in differing]
            largest = max(abs(included[name] - library[name]) / max(abs(included[name]), 1e-30) for name in included)
            print(f"| {cell} | {table} | {len(included)} | {load_included:.1f} | {load_library:.1f} | {largest:.1e} |")
    print("\n| table | point | secant (ps) | transients | bisection (ps) | transients |")
    print("|---|---|---|---|---|---|")
    for table in SEARCHED:
        secant, _, secant_count = outcomes[("busk_sdff_1", table, "included", "secant")]
        bisection, _, bisection_count = outcomes[("busk_sdff_1", table, "included", "bisection")]
        failures += [f"busk_sdff_1 {table}: {line}" for line in compare_searches(secant, bisection, settings.resolution)]
        for name in sorted(secant):
            print(f"| {table} | {name} | {secant[name] / PS:.1f} | {secant_count} | {bisection[name] / PS:.1f} | {bisection_count} |")
    if failures:
        for line in failures:
            print(f"cost: differs: {line}", file=sys.stderr)
        print(f"cost: FAILED, {len(failures)} figures differ", file=sys.stderr)
        return 1
    print(f"cost: every figure is the same both ways at {corner.name}, and both searches end within {settings.resolution / PS:g} ps", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

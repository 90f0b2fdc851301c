"""Clock driver bench at the skewed corners."""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from busk import characterise
from busk.corners import Corner, model_lines
from busk.spice import SPICEINIT

REPOSITORY = Path(__file__).resolve().parents[1]
CONFIG = REPOSITORY / "signoff" / "busk.toml"
DECK = REPOSITORY / "benches" / "clkdrv.sp"
COLUMN = "busk_sdff_1_col16"
CORNERS = ("lay_sf_025C_1v80", "lay_fs_025C_1v80")
LIMIT_CORNER = "lay_tt_025C_1v80"
WORKERS = 3
TIMEOUT_S = 600
FIGURE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*(\S+)", re.IGNORECASE)
NGSPICE_ERROR = re.compile(r"^\s*error|aborted|singular matrix|could not find|unknown (subckt|model|parameter)", re.IGNORECASE | re.MULTILINE)


class BenchError(RuntimeError):
    pass


def limit_rows(config=CONFIG) -> list:
    """The clkdrv rows that bind at the typical corner, with their CK slews."""
    try:
        data = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{Path(config).name}: {error}") from None
    rows = []
    for row in data.get("spec", []):
        figure = str(row.get("figure", ""))
        if not figure.startswith("clkdrv.") or row.get("stretch") or row.get("corners") != [LIMIT_CORNER]:
            continue
        if "min" not in row and "max" not in row:
            raise BenchError(f"row {row.get('name')} has no limit")
        rows.append(dict(row, figure=figure.split(".", 1)[1]))
    if not rows:
        raise BenchError(f"{Path(config).name} has no clkdrv row at {LIMIT_CORNER}")
    return rows


def deck_text(corner: Corner, netlist: Path, slew: float, pdk_root) -> str:
    # Drop the deck's .end, so the corner's vdd and slew come last and win
    body = [line for line in DECK.read_text().splitlines() if line.strip().lower() != ".end"]
    header = [body[0], ".option seed=1", *model_lines(corner, pdk_root), f".temp {corner.temperature:g}", f".include {netlist}"]
    return "\n".join(header + body[1:] + [f".param vdd={corner.vdd:g}", f".param ck_slew={slew:g}", ".end", ""])


def read_figures(text: str, names) -> dict:
    """Figures printed as name = value, each once and finite."""
    if NGSPICE_ERROR.search(text):
        raise BenchError("ngspice reported an error")
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1].lower() in names:
            try:
                value = float(match[2])
            except ValueError:
                raise BenchError(f"{match[1]} is not a number: {match[2]}") from None
            if not math.isfinite(value):
                raise BenchError(f"{match[1]} is {match[2]}")
            found[match[1].lower()] = value
    missing = sorted(set(names) - set(found))
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing)}")
    return found


def simulate(corner: Corner, netlist: Path, slew: float, names, folder: Path, pdk_root) -> dict:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (folder / "run.sp").write_text(deck_text(corner, netlist, slew, pdk_root))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S, env=environment)
    except FileNotFoundError:
        raise BenchError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{corner.name} ck_slew={slew:g}: ngspice ran past {TIMEOUT_S} s") from None
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{corner.name} ck_slew={slew:g}: ngspice exited with status {result.returncode}")
    try:
        return read_figures(result.stdout, names)
    except BenchError as error:
        raise BenchError(f"{corner.name} ck_slew={slew:g}: {error}") from None


def distance(row, value) -> float:
    """How far a value lies inside its limits, negative outside."""
    sides = []
    if "max" in row:
        sides.append(row["max"] - value)
    if "min" in row:
        sides.append(value - row["min"])
    return min(sides)


def judge(row, values: dict) -> tuple:
    """The worst point of a row over the CK slews, and whether it holds."""
    if not values:
        raise BenchError(f"row {row['name']} has no value")
    slew, value = min(values.items(), key=lambda item: (distance(row, item[1]), item[0]))
    return slew, value, distance(row, value) >= 0


def limits_text(row) -> str:
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Run benches/clkdrv.sp on the extracted column at sf and fs against the typical limits.")
    parser.add_argument("--build", default="build")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    arguments = parser.parse_args(argv)

    try:
        rows = limit_rows()
        slews = sorted({slew for row in rows for slew in row["at"]["ck_slew"]})
        names = {row["figure"] for row in rows}
        corners = [Corner.parse(name) for name in arguments.corners]

        # Extract the column through the match gate
        print(f"clkdrv corners: signoff extract {COLUMN}", flush=True)
        netlist = characterise.extract(COLUMN, Path(arguments.build))

        # Run every corner and slew, three sessions at a time
        folder = REPOSITORY / arguments.build / "clkdrv_corners"
        jobs = [(corner, slew) for corner in corners for slew in slews]

        def run(job):
            corner, slew = job
            figures = simulate(corner, netlist, slew, names, folder / f"{corner.name}_ck_slew_{slew:g}", os.environ.get("PDK_ROOT"))
            print(f"clkdrv corners: {corner.name} ck_slew={slew:g} done", flush=True)
            return figures

        with ThreadPoolExecutor(WORKERS) as pool:
            results = dict(zip(jobs, pool.map(run, jobs)))
    except (BenchError, characterise.GateError, OSError, ValueError) as error:
        print(f"clkdrv corners: {error}", flush=True)
        return 1

    # Judge each row at each corner by its worst slew
    failed = 0
    for corner in corners:
        for row in rows:
            values = {slew: results[(corner, slew)][row["figure"]] for slew in row["at"]["ck_slew"]}
            slew, value, held = judge(row, values)
            verdict = "met" if held else "missed"
            failed += not held
            print(f"{corner.name} {row['figure']}: {verdict}, {value:.1f} {row.get('unit', '')} ({limits_text(row)}) at ck_slew={slew:g}", flush=True)
    print(f"clkdrv corners: {'FAIL' if failed else 'PASS'}, {failed} missed", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

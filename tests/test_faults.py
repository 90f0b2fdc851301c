"""Fault patches against the project's own checks."""

import os
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from busk import template

REPOSITORY = Path(__file__).resolve().parents[1]
FAULTS = sorted((REPOSITORY / "tests" / "faults").glob("*.patch"))


def run(command, cwd):
    # Run with the copy's busk ahead of the installed one
    environment = dict(os.environ, PYTHONPATH=str(cwd))
    print("run:", " ".join(map(str, command)), flush=True)
    result = subprocess.run(command, cwd=cwd, env=environment, capture_output=True, text=True, timeout=900)
    return shown(result)


def shown(result):
    print(result.stdout, end="")
    print(result.stderr, end="", file=sys.stderr)
    return result


def step(result):
    # Print one step that the session ran in the background
    print("ran:", result.command, flush=True)
    return shown(result)


@pytest.mark.parametrize("patch", FAULTS, ids=lambda path: path.stem)
def test_patch_says_it_is_a_test_bug(patch):
    first = patch.read_text().splitlines()[0]
    assert first.startswith("Deliberate test bug:"), first


def test_rail_strap_passes_per_slice_lvs(strapped_copy):
    copy = strapped_copy.copy
    applied, *built, drawn, refused = map(step, strapped_copy.steps)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    # Build each slice, and the column GDS alone from the slices' stick
    # diagrams, because the LEF writer refuses the strapped column
    assert len(built) == 3
    for result in built:
        assert result.returncode == 0
    assert drawn.returncode == 0
    assert refused.returncode == 2 and "is under both VPWR and VGND" in refused.stderr

    # See the strap in the copy's column, beside its right edge
    column = gdstk.read_gds(copy / "build" / "gds" / "busk_sdff_1_col16.gds")
    top = next(cell for cell in column.cells if cell.name == "busk_sdff_1_col16")
    number, datatype = template.layer("boundary")
    (boundary,) = top.get_polygons(layer=number, datatype=datatype, depth=0)
    right = boundary.bounding_box()[1][0]
    number, datatype = template.layer("met1")
    outside = [polygon for polygon in top.get_polygons(layer=number, datatype=datatype, depth=0) if polygon.bounding_box()[0][0] >= right - 1e-6]
    assert len(outside) == 1, "the patched column has no strap"

    # Run the per-slice LVS on the same copy
    result = run([sys.executable, "-m", "busk.lvs", "--build", "build", "--out", "build/lvs"], copy)
    lines = result.stdout.splitlines()
    for cell in ("busk_sdff_1", "busk_clkdrv", "busk_endcap"):
        assert f"{cell} [ LVS OK ]" in lines
    assert result.returncode == 0
    print("rail strap: the per-slice LVS passes on the patched copy, as expected, because the strap exists only in the tiled column; sign-off's flat LVS of the column must catch it")

"""Originality check tests."""

import math
import os
import random
import subprocess
import sys
from pathlib import Path

import gdstk
import numpy as np
import pytest

from busk import original
from busk.original import OriginalityError, compare

REPOSITORY = Path(__file__).resolve().parents[1]
FILL = "sky130_fd_sc_hd__fill_2"
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"

# The kit's tap_1 has the same three layers as tapvpwrvgnd_1, and either name is a right answer
TAP_TWINS = {TAP, "sky130_fd_sc_hd__tap_1"}


@pytest.fixture(scope="module")
def kit():
    print("kit: read the standard-cell libraries")
    cells = {}
    for path in original.kit_libraries():
        for cell in gdstk.read_gds(str(path), unit=1e-6).cells:
            cells[cell.name] = cell
    return cells


def kit_copy(kit, name, **transform):
    copy = kit[name].copy("busk_copy", deep_copy=True, **transform)
    return copy.flatten()


def write(path, *cells):
    library = gdstk.Library("copy", unit=1e-6, precision=1e-9)
    for cell in cells:
        library.add(cell)
    library.write_gds(str(path))
    return path


def move_edge(cell, layer, datatype, axis, whole=False):
    polygon = next(polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (layer, datatype))
    points = polygon.points.copy()
    edge = points[:, axis].max()
    moved = np.full(len(points), True) if whole else np.isclose(points[:, axis], edge)
    points[moved, axis] += 0.005
    cell.remove(polygon)
    cell.add(gdstk.Polygon(points, layer, datatype))
    return cell


def run_original(*arguments):
    command = [sys.executable, "-m", "busk.original", *map(str, arguments)]
    print("run:", " ".join(command[2:]))
    environment = dict(os.environ)
    environment["PYTHONPATH"] = os.pathsep.join(filter(None, [str(REPOSITORY), environment.get("PYTHONPATH")]))
    result = subprocess.run(command, cwd=REPOSITORY, env=environment, capture_output=True, text=True, timeout=300)
    print(result.stdout, end="")
    print(result.stderr, end="", file=sys.stderr)
    return result


# Built cells


def test_endcap_differs(busk, tmp_path, kit):
    out = tmp_path / "build"
    assert busk("--slice", "endcap", "--out", out).returncode == 0
    gds = out / "gds" / "busk_endcap.gds"

    # Compare in this process
    print("endcap: compare with the kit")
    assert compare(gds, "busk_endcap") == (None, len(kit))

    # Compare from the command line
    result = run_original(gds, "busk_endcap")
    assert result.returncode == 0
    assert result.stdout.splitlines()[0] == (
        f"busk_endcap: differs from all {len(kit)} kit cells in diffusion, poly and met1"
    )


# Copies of kit cells


def test_copy_equals(tmp_path, kit):
    print(f"copy: {FILL} under another name")
    gds = write(tmp_path / "copy.gds", kit_copy(kit, FILL))
    assert compare(gds, "busk_copy") == (FILL, len(kit))


def test_tap_copy_equals(tmp_path, kit):
    print(f"copy: {TAP} under another name")
    gds = write(tmp_path / "copy.gds", kit_copy(kit, TAP))
    assert compare(gds, "busk_copy")[0] in TAP_TWINS


@pytest.mark.parametrize(
    "transform",
    [
        dict(translation=(-123.455, 47.32), x_reflection=True),
        dict(translation=(5.005, -0.635), rotation=math.pi / 2),
        dict(translation=(0.46, 2.72), rotation=-math.pi / 2, x_reflection=True),
    ],
    ids=["moved and mirrored", "rotated by 90", "mirrored and rotated by 270"],
)
@pytest.mark.parametrize("name", [FILL, TAP])
def test_turned_copy_equals(tmp_path, kit, name, transform):
    print(f"copy: {name} with {transform}")
    gds = write(tmp_path / "copy.gds", kit_copy(kit, name, **transform))
    expected = TAP_TWINS if name == TAP else {FILL}
    assert compare(gds, "busk_copy")[0] in expected


# Moving a whole tap keeps the areas and the size, so only the exact comparison can tell it apart
@pytest.mark.parametrize(
    "layer, datatype, axis, whole",
    [(68, 20, 0, False), (65, 44, 1, False), (65, 44, 1, True)],
    ids=["met1 right edge", "tap top edge", "whole tap"],
)
def test_edge_moved_by_one_grid_step_differs(tmp_path, kit, layer, datatype, axis, whole):
    print(f"copy: {TAP} with {'one' if whole else 'an edge of one'} {layer}/{datatype} shape moved by 5 nm")
    gds = write(tmp_path / "copy.gds", move_edge(kit_copy(kit, TAP), layer, datatype, axis, whole))
    assert compare(gds, "busk_copy") == (None, len(kit))


def test_command_line_verdicts(tmp_path, kit):
    print("command line: one equal and one moved copy")
    moved = move_edge(kit_copy(kit, TAP), 68, 20, 0)
    moved.name = "busk_moved"
    gds = write(tmp_path / "copy.gds", kit_copy(kit, FILL), moved)
    result = run_original(gds, "busk_copy", "busk_moved")
    assert result.returncode == 1
    assert result.stdout.splitlines()[:2] == [
        f"busk_copy: EQUALS {FILL} in diffusion, poly and met1",
        f"busk_moved: differs from all {len(kit)} kit cells in diffusion, poly and met1",
    ]


# Checks that cannot run


def test_missing_gds(tmp_path):
    print("error: missing GDS")
    gds = tmp_path / "missing.gds"
    with pytest.raises(OriginalityError, match="no such GDS file"):
        compare(gds, "busk_endcap")
    result = run_original(gds, "busk_endcap")
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr == f"original: {gds}: no such GDS file\n"


def test_cell_not_in_file(tmp_path, kit):
    print("error: cell not in the file")
    gds = write(tmp_path / "copy.gds", kit_copy(kit, FILL))
    with pytest.raises(OriginalityError, match="no cell busk_endcap"):
        compare(gds, "busk_endcap")
    result = run_original(gds, "busk_endcap")
    assert result.returncode == 2
    assert result.stderr == f"original: {gds}: no cell busk_endcap\n"


def test_garbled_gds(tmp_path):
    print("error: random bytes")
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(random.Random(0).randbytes(4096))
    with pytest.raises(OriginalityError, match="not a GDS file"):
        compare(gds, "busk_endcap")
    result = run_original(gds, "busk_endcap")
    assert result.returncode == 2
    assert result.stderr == f"original: {gds}: not a GDS file\n"


def test_truncated_gds(tmp_path, kit):
    print("error: GDS cut short")
    whole = write(tmp_path / "whole.gds", kit_copy(kit, FILL))
    gds = tmp_path / "truncated.gds"
    gds.write_bytes(whole.read_bytes()[:200])
    with pytest.raises(OriginalityError, match="broken GDS file"):
        compare(gds, "busk_copy")


def test_cell_without_layers(tmp_path):
    print("error: cell with li1 only")
    cell = gdstk.Cell("busk_li1")
    cell.add(gdstk.rectangle((0, 0), (0.46, 0.17), layer=67, datatype=20))
    gds = write(tmp_path / "li1.gds", cell)
    with pytest.raises(OriginalityError, match="busk_li1: no diffusion, poly or met1 to compare"):
        compare(gds, "busk_li1")


def test_empty_pdk_root(tmp_path, kit, monkeypatch):
    print("error: PDK_ROOT is an empty folder")
    gds = write(tmp_path / "copy.gds", kit_copy(kit, FILL))
    empty = tmp_path / "pdk"
    empty.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(empty))
    with pytest.raises(OriginalityError, match="no standard-cell GDS in"):
        compare(gds, "busk_copy")
    result = run_original(gds, "busk_copy")
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.startswith("original: no standard-cell GDS in ")
    assert len(result.stderr.splitlines()) == 1


def test_unknown_kit(tmp_path, kit):
    print("error: kit nokit")
    gds = write(tmp_path / "copy.gds", kit_copy(kit, FILL))
    with pytest.raises(OriginalityError, match="no standard-cell GDS in .*nokit"):
        compare(gds, "busk_copy", kit="nokit")


def test_pdk_root_not_set(tmp_path, kit, monkeypatch):
    print("error: PDK_ROOT not set")
    gds = write(tmp_path / "copy.gds", kit_copy(kit, FILL))
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(OriginalityError, match="PDK_ROOT is not set"):
        compare(gds, "busk_copy")

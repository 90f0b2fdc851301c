"""Rebuild determinism tests."""

import struct
import tomllib
from pathlib import Path

import pytest

from busk.circuits import cell_name

REPOSITORY = Path(__file__).resolve().parents[1]
BGNLIB = 0x0102


def library_cells():
    with open(REPOSITORY / "spec" / "library.toml", "rb") as file:
        library = tomllib.load(file)
    cells = [cell_name(cell["kind"], cell.get("drive")) for cell in library["cell"]]
    columns = [f"{cell_name(column['kind'], column['drive'])}_col{column['bits']}" for column in library.get("column", [])]
    return cells, columns


def built_files(out):
    return {str(path.relative_to(out)): path.read_bytes() for path in sorted(out.rglob("*")) if path.is_file()}


def gds_times(data):
    # Read the modification and access times from the BGNLIB record
    offset = 0
    while offset + 4 <= len(data):
        length, record = struct.unpack(">HH", data[offset : offset + 4])
        if length < 4:
            break
        if record == BGNLIB:
            return struct.unpack(">12h", data[offset + 4 : offset + 28])
        offset += length
    raise AssertionError("no BGNLIB record in GDS")


def test_rebuild_is_identical(library_build, second_build):
    # Compare the session's two builds, one in a copy of the inputs and one in the repository
    first, second = library_build.build, second_build.build
    for result in (library_build.result, second_build.result):
        assert result.returncode == 0, result.stderr
    files = built_files(first)

    # Expect every view of every library cell
    expected = {"cdl/busk.cdl"}
    cells, columns = library_cells()
    assert columns, "the library lists no column"
    for name in cells:
        expected |= {f"sticks/{name}.sticks", f"svg/{name}.svg", f"gds/{name}.gds", f"lef/{name}.lef", f"verilog/{name}.v"}
    for name in columns:
        expected |= {f"gds/{name}.gds", f"lef/{name}.lef", f"verilog/{name}.v"}
    assert set(files) == expected

    # Compare byte for byte
    again = built_files(second)
    assert set(again) == set(files)
    for name, data in files.items():
        print("compare", name)
        assert again[name] == data, f"{name} differs between two builds"


def test_gds_time_is_fixed(clkdrv_build):
    out, result = clkdrv_build.out, clkdrv_build.result
    assert result.returncode == 0, result.stderr
    times = gds_times((out / "gds" / "busk_clkdrv.gds").read_bytes())
    # GDS counts years from 1900
    assert times == (100, 1, 1, 0, 0, 0) * 2


def test_gds_time_reader():
    header = struct.pack(">HHh", 6, 0x0002, 600)
    bgnlib = struct.pack(">HH12h", 28, BGNLIB, 2000, 1, 1, 0, 0, 0, 2001, 2, 3, 4, 5, 6)
    assert gds_times(header + bgnlib) == (2000, 1, 1, 0, 0, 0, 2001, 2, 3, 4, 5, 6)
    with pytest.raises(AssertionError, match="no BGNLIB"):
        gds_times(header)
    with pytest.raises(AssertionError, match="no BGNLIB"):
        gds_times(b"")

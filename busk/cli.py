"""busk command line."""

import argparse
import datetime
import os
import shutil
import sys
import tempfile
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from busk import cdl, circuits, column as columns_module, layout, lef, verilog
from busk.generator import generate as generate_sticks
from busk.sticks_text import read_text as read_sticks
from busk.sticks_text import write_text as write_sticks
from busk.sticks_svg import to_svg
from busk.repository import LIBRARY, REPOSITORY, TEMPLATE
from busk.template import load as load_template

# Stamp every GDS with one fixed time, because gdstk writes the current time
# by default and a rebuild must give the same bytes
GDS_TIMESTAMP = datetime.datetime(2000, 1, 1, 0, 0, 0)

COMMITTED_FOLDERS = ("cdl", "sticks", "lef", "verilog")
CDL_FILE = "cdl/busk.cdl"


class UsageError(ValueError):
    pass


class LibraryError(ValueError):
    pass


class BuildError(RuntimeError):
    pass


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise UsageError(message)


@dataclass
class Cell:
    kind: str
    drive: int | None
    name: str
    module: object = None
    sticks: object = None
    drawn: object = None
    layout: object = None
    files: dict = field(default_factory=dict)


@dataclass
class ColumnBuild:
    column: object
    module: object = None
    layout: object = None
    files: dict = field(default_factory=dict)


def main(argv=None) -> int:
    try:
        return run(argv)
    except OSError as error:
        print(f"busk: {error}", file=sys.stderr, flush=True)
        return 1
    except Exception as error:
        # Report the project's own errors in one line and let anything else
        # show its traceback, because that is a bug rather than bad input
        if type(error).__module__.partition(".")[0] != "busk":
            raise
        message = " ".join(str(error).split())
        print(f"busk: {message}", file=sys.stderr, flush=True)
        return 2


def run(argv=None) -> int:
    arguments = _parser().parse_args(argv)
    out = Path(arguments.out)
    if out.exists() and not out.is_dir():
        raise UsageError(f"{out}: not a folder")
    if arguments.views and arguments.slice is not None:
        raise UsageError("--views copies the whole library, so it cannot be used with --slice")

    # Load the inputs
    template = _load_template(Path(arguments.template))
    library = load_library(Path(arguments.library))
    columns = load_columns(Path(arguments.library)) if arguments.slice is None else []
    requested = _requested(arguments, library)
    timing = verilog.read_timing()

    # Make sure that every folder to be written takes files
    _prepare_folder(out, "output folder")
    if arguments.views:
        for folder in COMMITTED_FOLDERS:
            _prepare_folder(REPOSITORY / folder, "view folder")

    # Build every view in memory before the first file is written
    cells = [Cell(kind, drive, circuits.cell_name(kind, drive)) for kind, drive in requested]
    for cell in cells:
        _build(cell, template, timing)
    built = [ColumnBuild(column) for column in columns]
    for column in built:
        _build_column(column, {cell.name: cell for cell in cells}, template)
    _say(f"library: cdl of {len(cells)} cells and {len(built)} columns")
    netlist = cdl.write([cell.module for cell in cells] + [column.module for column in built])

    # Write the views
    written = []
    for item in cells + built:
        name = item.column.name if isinstance(item, ColumnBuild) else item.name
        _say(f"{name}: write")
        for relative, text in item.files.items():
            written.append(_write_text(out / relative, text))
        written.append(_write_gds(out / "gds" / f"{name}.gds", item.layout))
    written.append(_write_text(out / CDL_FILE, netlist))
    _say(f"busk: {len(written)} files in {out}")

    # Copy the committed views into the repository
    if arguments.views:
        copied = 0
        for path in written:
            relative = path.relative_to(out)
            if relative.parts[0] in COMMITTED_FOLDERS:
                _replace(REPOSITORY / relative, lambda name, source=path: shutil.copyfile(source, name))
                copied += 1
        _say(f"busk: {copied} views copied into {', '.join(f'{folder}/' for folder in COMMITTED_FOLDERS)} of {REPOSITORY}")
    return 0


def _parser() -> argparse.ArgumentParser:
    parser = _Parser(prog="busk", description="Generate busk bit slices for sky130A.")
    parser.add_argument("--template", default=str(TEMPLATE), help="slice template (default: spec/template.toml of the repository)")
    parser.add_argument("--library", default=str(LIBRARY), help="library cell list (default: spec/library.toml of the repository)")
    parser.add_argument("--out", default="build", help="output folder (default %(default)s)")
    parser.add_argument("--slice", metavar="KIND", help="build this slice only")
    parser.add_argument("--drive", metavar="N", help="drive of --slice, such as 1 or X1 (default: every drive)")
    parser.add_argument("--views", action="store_true", help=f"copy cdl, sticks, lef and verilog views into the repository ({REPOSITORY})")
    return parser


def _load_template(path: Path):
    try:
        return load_template(path)
    except OSError as error:
        raise UsageError(f"{path}: cannot read: {error.strerror or error}") from error
    except (ValueError, KeyError, TypeError) as error:
        message = str(error)
        if not message.startswith(str(path)):
            message = f"{path}: {message}"
        raise UsageError(message) from error


def _read_library(path: Path) -> dict:
    try:
        with open(path, "rb") as file:
            data = tomllib.load(file)
    except OSError as error:
        raise LibraryError(f"{path}: cannot read: {error.strerror or error}") from error
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise LibraryError(f"{path}: not valid TOML: {error}") from error
    unknown = sorted(set(data) - {"cell", "column"})
    if unknown:
        raise LibraryError(f"{path}: unknown key '{unknown[0]}'")
    return data


def load_library(path: Path) -> list:
    data = _read_library(path)
    entries = data.get("cell")
    if not isinstance(entries, list) or not entries:
        raise LibraryError(f"{path}: no [[cell]] tables")

    # Check each cell
    cells = []
    for where, entry in _tables(path, "cell", entries, ("kind", "drive")):
        kind = entry.get("kind")
        drive = entry.get("drive")
        if not isinstance(kind, str):
            raise LibraryError(f"{where}: kind must be a string")
        if drive is not None and (isinstance(drive, bool) or not isinstance(drive, int)):
            raise LibraryError(f"{where}: drive must be a whole number")
        try:
            check_cell(kind, drive)
        except circuits.CircuitError as error:
            raise LibraryError(f"{where}: {error}") from error
        if (kind, drive) in cells:
            raise LibraryError(f"{where}: {circuits.cell_name(kind, drive)} is listed twice")
        cells.append((kind, drive))
    return cells


def load_columns(path: Path) -> list:
    data = _read_library(path)
    cells = {circuits.cell_name(kind, drive) for kind, drive in load_library(path)}
    entries = data.get("column", [])
    if not isinstance(entries, list):
        raise LibraryError(f"{path}: column must be a list of tables")

    # Check each column and the cells it is tiled from
    columns = []
    for where, entry in _tables(path, "column", entries, ("kind", "drive", "bits")):
        missing = [key for key in ("kind", "drive", "bits") if key not in entry]
        if missing:
            raise LibraryError(f"{where}: {missing[0]} is missing")
        column = columns_module.Column(entry["kind"], entry["drive"], entry["bits"])
        try:
            columns_module.check(column)
        except columns_module.ColumnError as error:
            raise LibraryError(f"{where}: {error}") from error
        for needed in column.parts().values():
            if needed not in cells:
                raise LibraryError(f"{where}: {column.name} needs {needed}, which is not a [[cell]] of the library")
        if column in columns:
            raise LibraryError(f"{where}: {column.name} is listed twice")
        columns.append(column)
    return columns


def _tables(path: Path, key: str, entries: list, allowed: tuple):
    for number, entry in enumerate(entries, 1):
        where = f"{path}: {key} {number}"
        if not isinstance(entry, dict):
            raise LibraryError(f"{where}: expected a table, got {entry!r}")
        unknown = sorted(set(entry) - set(allowed))
        if unknown:
            raise LibraryError(f"{where}: unknown key '{unknown[0]}'")
        yield where, entry


def check_cell(kind: str, drive) -> None:
    slice_ = circuits.SLICES.get(kind)
    if slice_ is None:
        raise circuits.CircuitError(f"unknown slice '{kind}'")
    if drive not in slice_.drives:
        if drive is None:
            drives = ", ".join(f"X{value}" for value in slice_.drives)
            raise circuits.CircuitError(f"{kind} needs a drive ({drives})")
        raise circuits.CircuitError(f"{kind} has no drive X{drive}")


def _requested(arguments, library: list) -> list:
    if arguments.slice is None:
        if arguments.drive is not None:
            raise UsageError("--drive needs --slice")
        return library
    kind = arguments.slice
    if kind not in circuits.SLICES:
        raise circuits.CircuitError(f"unknown slice '{kind}'")
    if arguments.drive is None:
        return [(kind, drive) for drive in circuits.SLICES[kind].drives]
    drive = _drive(arguments.drive)
    check_cell(kind, drive)
    return [(kind, drive)]


def _drive(text: str) -> int:
    digits = text[1:] if text[:1] in ("X", "x") else text
    if not digits.isdigit():
        raise UsageError(f"bad drive '{text}', give a number such as 1 or X1")
    return int(digits)


def _build(cell: Cell, template, timing=None) -> None:
    _say(f"{cell.name}: netlist")
    cell.module = circuits.build(cell.kind, cell.drive)

    _say(f"{cell.name}: sticks")
    cell.sticks = generate_sticks(cell.module, template)

    # Draw the layout from the written stick diagram, not from the generator's objects
    _say(f"{cell.name}: layout")
    cell.drawn = read_sticks(write_sticks(cell.sticks), f"sticks/{cell.name}.sticks")
    cell.layout = layout.draw(cell.drawn, template)
    top = _top(cell.layout, cell.name)

    # Write a cell that the typical Liberty does not hold yet without a
    # specify block, so that it can be built and then characterised
    if timing is not None and not timing.holds(cell.name):
        _say(f"{cell.name}: {timing.path} has no {cell.name}, so its model has no specify block")
        timing = None

    _say(f"{cell.name}: views")
    slice_ = circuits.SLICES[cell.kind]
    ports = slice_.ports
    directions = {port: "OUTPUT" for port in slice_.outputs}
    cell.files = {
        f"sticks/{cell.name}.sticks": write_sticks(cell.sticks),
        f"svg/{cell.name}.svg": to_svg(cell.sticks, template),
        f"lef/{cell.name}.lef": lef.write(top, template, ports, directions),
        f"verilog/{cell.name}.v": verilog.write(cell.kind, cell.drive, timing),
    }


def _build_column(build: ColumnBuild, cells: dict, template) -> None:
    column = build.column
    layout_column(build, cells, template)

    _say(f"{column.name}: views")
    top = _top(build.layout, column.name)
    directions = {port: "OUTPUT" for port in column.ports() if port.startswith("Q[")}
    build.files = {
        f"lef/{column.name}.lef": lef.write(top, template, column.ports(), directions, row=False),
        f"verilog/{column.name}.v": verilog.write_column(column),
    }


def layout_column(build: ColumnBuild, cells: dict, template) -> None:
    column = build.column
    parts = {role: cells[name] for role, name in column.parts().items()}

    _say(f"{column.name}: netlist")
    build.module = columns_module.schematic(column, parts["slice"].module, parts["driver"].module, parts["endcap"].module)

    _say(f"{column.name}: layout")
    tops = {role: _top(part.layout, part.name) for role, part in parts.items()}
    build.layout = columns_module.layout(column, tops, {role: part.drawn for role, part in parts.items()}, template)


def _top(library, name: str):
    top = [candidate for candidate in library.cells if candidate.name == name]
    if len(top) != 1:
        raise BuildError(f"layout of {name} has {len(top)} cells named {name}, expected 1")
    return top[0]


def _prepare_folder(folder: Path, role: str) -> None:
    # Create the folder and write a probe file into it, because a mode or a
    # mount can refuse files where os.access says yes, as it does for root
    created = [path for path in (folder, *folder.parents) if not path.exists()]
    try:
        folder.mkdir(parents=True, exist_ok=True)
        handle, probe = tempfile.mkstemp(dir=folder, prefix=".busk-", suffix=".probe")
        os.close(handle)
        os.unlink(probe)
    except OSError as error:
        for path in created:
            try:
                path.rmdir()
            except OSError:
                pass
        raise UsageError(f"{folder}: cannot write the {role}: {error.strerror or error}") from error


def _write_text(path: Path, text: str) -> Path:
    data = text.encode("utf-8")
    return _replace(path, lambda name: Path(name).write_bytes(data))


def _write_gds(path: Path, library) -> Path:
    return _replace(path, lambda name: library.write_gds(name, timestamp=GDS_TIMESTAMP))


def _replace(path: Path, write) -> Path:
    # Write beside the target and rename, so a failure leaves the old file whole
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    os.close(handle)
    try:
        write(temporary)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return path


def _say(line: str) -> None:
    print(line, flush=True)

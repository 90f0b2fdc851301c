"""Originality of cells without devices."""

import argparse
import functools
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import gdstk
import numpy as np

KIT = "sky130A"
LAYERS = {
    "diffusion": ((65, 20), (65, 44)),
    "poly": ((66, 20),),
    "met1": ((68, 20),),
}
LAYER_NAMES = "diffusion, poly and met1"

# Rotations by 0, 90, 180 and 270 degrees, then the same after a mirror about x
ORIENTATIONS = tuple(
    np.array(matrix)
    for matrix in (
        ((1, 0), (0, 1)),
        ((0, -1), (1, 0)),
        ((-1, 0), (0, -1)),
        ((0, 1), (-1, 0)),
        ((1, 0), (0, -1)),
        ((0, 1), (1, 0)),
        ((-1, 0), (0, 1)),
        ((0, -1), (-1, 0)),
    )
)


class OriginalityError(ValueError):
    pass


@dataclass(frozen=True)
class Shape:
    name: str
    layers: tuple
    size: tuple | None
    areas: tuple


def compare(gds, cell_name, kit=KIT):
    library = _read(Path(gds))
    cells = {cell.name: cell for cell in library.cells}
    if cell_name not in cells:
        raise OriginalityError(f"{gds}: no cell {cell_name}")
    shape = _shape(cells[cell_name])
    if shape.size is None:
        raise OriginalityError(f"{cell_name}: no diffusion, poly or met1 to compare")

    # Turn the cell once into each orientation
    turned = [_placed(shape.name, [[points @ matrix.T for points in layer] for layer in shape.layers])
              for matrix in ORIENTATIONS]

    # Compare with the kit, cheapest test first
    kit_shapes = [other for path in kit_libraries(kit) for other in _kit_shapes(str(path))]
    for other in kit_shapes:
        if other.size is None or other.areas != shape.areas or sorted(other.size) != sorted(shape.size):
            continue
        if any(candidate.size == other.size and _same(candidate, other) for candidate in turned):
            return other.name, len(kit_shapes)
    return None, len(kit_shapes)


def kit_libraries(kit=KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise OriginalityError("PDK_ROOT is not set")
    folder = Path(root) / kit / "libs.ref"
    found = sorted(folder.glob("*_sc_*/gds/*.gds"))
    if not found:
        raise OriginalityError(f"no standard-cell GDS in {folder}/*_sc_*/gds")
    return found


@functools.cache
def _kit_shapes(path):
    library = _read(Path(path))
    return [_shape(cell) for cell in sorted(library.cells, key=lambda cell: cell.name)]


def _read(path):
    # Refuse a file without a GDS header before gdstk reads it, because gdstk prints its own errors
    try:
        with path.open("rb") as stream:
            header = stream.read(4)
    except FileNotFoundError:
        raise OriginalityError(f"{path}: no such GDS file") from None
    except OSError as error:
        raise OriginalityError(f"{path}: cannot be read ({error.strerror})") from None
    if len(header) < 4 or header[2:4] != b"\x00\x02":
        raise OriginalityError(f"{path}: not a GDS file")
    try:
        return gdstk.read_gds(str(path), unit=1e-6)
    except OSError:
        raise OriginalityError(f"{path}: broken GDS file") from None


def _shape(cell):
    layers = []
    for pairs in LAYERS.values():
        polygons = []
        for layer, datatype in pairs:
            for polygon in cell.get_polygons(layer=layer, datatype=datatype):
                polygons.append(np.rint(polygon.points * 1000).astype(np.int64))
        layers.append(_merge(polygons))
    return _placed(cell.name, layers)


def _merge(polygons):
    # Merge in whole nanometres, where a precision of 1 keeps every vertex exact
    merged = gdstk.boolean(polygons, [], "or", precision=1)
    return [np.rint(polygon.points).astype(np.int64) for polygon in merged]


def _placed(name, layers):
    # Move the lower-left corner of all three layers to the origin
    polygons = [points for layer in layers for points in layer]
    if not polygons:
        return Shape(name, tuple(layers), None, (0, 0, 0))
    low = np.min([points.min(axis=0) for points in polygons], axis=0)
    high = np.max([points.max(axis=0) for points in polygons], axis=0)
    layers = tuple([points - low for points in layer] for layer in layers)
    size = tuple(int(value) for value in high - low)
    return Shape(name, layers, size, tuple(_twice_area(layer) for layer in layers))


def _twice_area(polygons):
    # Take the magnitude of the sum, so holes count the same either way round and a mirror changes nothing
    total = 0
    for points in polygons:
        x, y = points[:, 0], points[:, 1]
        total += int(np.dot(x, np.roll(y, -1)) - np.dot(y, np.roll(x, -1)))
    return abs(total)


def _same(first, second):
    for ours, theirs in zip(first.layers, second.layers):
        if not ours and not theirs:
            continue
        if not ours or not theirs:
            return False
        if any(polygon.area() > 0 for polygon in gdstk.boolean(ours, theirs, "xor", precision=1)):
            return False
    return True


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m busk.original",
        description=f"Compare cells with every kit standard cell in {LAYER_NAMES}.",
    )
    parser.add_argument("gds", metavar="GDS", help="GDS file of the cells")
    parser.add_argument("cells", nargs="+", metavar="CELL", help="cells to compare")
    arguments = parser.parse_args(argv)

    # Compare each cell
    start = time.monotonic()
    equal = []
    for cell_name in arguments.cells:
        try:
            match, compared = compare(arguments.gds, cell_name)
        except OriginalityError as error:
            print(f"original: {' '.join(str(error).split())}", file=sys.stderr, flush=True)
            return 2
        if match is None:
            print(f"{cell_name}: differs from all {compared} kit cells in {LAYER_NAMES}", flush=True)
        else:
            print(f"{cell_name}: EQUALS {match} in {LAYER_NAMES}", flush=True)
            equal.append(cell_name)

    # Report the verdict
    seconds = time.monotonic() - start
    if equal:
        print(f"original: {len(equal)} of {len(arguments.cells)} cells equal a kit cell, {seconds:.1f} s")
        return 1
    print(f"original: {len(arguments.cells)} of {len(arguments.cells)} cells differ from the kit, {seconds:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

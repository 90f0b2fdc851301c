"""Column layout alone."""

# A fault that shorts two pins of a column is refused by the LEF writer before
# any file is written, so this writes only the GDS of every column, for the
# flat LVS to judge.

import sys
from pathlib import Path

from busk import circuits, cli
from busk.template import load

LIBRARY = Path("spec/library.toml")


def main() -> int:
    template = load(Path("spec/template.toml"))

    # Draw every cell, then tile the columns
    cells = {}
    for kind, drive in cli.load_library(LIBRARY):
        cell = cli.Cell(kind, drive, circuits.cell_name(kind, drive))
        cli._build(cell, template)
        cells[cell.name] = cell
    for column in cli.load_columns(LIBRARY):
        build = cli.ColumnBuild(column)
        cli.layout_column(build, cells, template)
        path = cli._write_gds(Path("build/gds") / f"{column.name}.gds", build.layout)
        print(f"column_layout: wrote {path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

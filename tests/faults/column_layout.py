"""Column layout alone."""

# A fault that shorts two pins of a column is refused by the LEF writer before
# any file is written, so this writes only the GDS of every column, for the
# flat LVS to judge.

import argparse
import sys
from pathlib import Path

from busk import circuits, cli, layout
from busk.template import load

LIBRARY = Path("spec/library.toml")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Write the GDS of every column of the library.")
    parser.add_argument("--sticks", type=Path, help="draw each cell from its stick diagram in this folder, written by a build of the same sources, instead of searching again")
    arguments = parser.parse_args(argv)
    template = load(Path("spec/template.toml"))

    # Draw every cell, then tile the columns
    cells = {}
    for kind, drive in cli.load_library(LIBRARY):
        cell = cli.Cell(kind, drive, circuits.cell_name(kind, drive))
        if arguments.sticks is None:
            cli._build(cell, template)
        else:
            path = arguments.sticks / f"{cell.name}.sticks"
            print(f"column_layout: draw {cell.name} from {path}", flush=True)
            cell.module = circuits.build(kind, drive)
            cell.drawn = cli.read_sticks(path.read_text(), f"sticks/{cell.name}.sticks")
            cell.layout = layout.draw(cell.drawn, template)
        cells[cell.name] = cell
    for column in cli.load_columns(LIBRARY):
        build = cli.ColumnBuild(column)
        cli.layout_column(build, cells, template)
        path = cli._write_gds(Path("build/gds") / f"{column.name}.gds", build.layout)
        print(f"column_layout: wrote {path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Sizing study of the sdff data path."""

import argparse
import contextlib
import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

from busk import benches, characterise, circuits, cli
from busk.benches import NS, PS
from busk.corners import Corner
from busk.spice import Session

CELL = "busk_sdff_1"
NODES = ["d", "si", "se", "clk", "clkb", "q", "vpwr", "vgnd"]
SLEW = 50 * PS
LOAD = 5e-15

# Widths of each variant in um; keys left out take the minimum
MINIMUM = dict.fromkeys(circuits.SDFF_WIDTHS, circuits.MIN_WIDTH)
VARIANTS = {
    "minimum": {},
    "mux pull-ups": {"mux_pfet": 1.0},
    "mux pull-ups, master pfet": {"mux_pfet": 1.0, "master_pfet": 1.0},
    "mux pull-ups, latch pfets 0.7": {"mux_pfet": 1.0, "master_pfet": 0.7, "slave_pfet": 0.7},
    "both latch inverters": {"mux_pfet": 1.0, "master_pfet": 1.0, "master_nfet": 0.6, "slave_pfet": 1.0, "slave_nfet": 0.6},
    "library": dict(circuits.SDFF_WIDTHS),
}

# Sign-off configuration of one variant's build, for signoff extract only
CONFIG = """kind = "cells"
kit = "sky130"

[[corner]]
name = "lay_tt_025C_1v80"
process = "tt"
vdd = 1.80
temp = 25
lib = ["lib/busk__tt_025C_1v80.lib"]

[library]
cells = ["{cell}"]
layout = "{out}/gds/{{cell}}.gds"
schematic = "{out}/cdl/busk.cdl"
lef = ["{out}/lef/{{cell}}.lef"]
verilog = "verilog/{{cell}}.v"
row = true

[[cell]]
name = "{cell}"
ports = "D SI SE CLK CLKB Q VPWR VGND"
legal = "CLK ^ CLKB"
"""


class StudyError(RuntimeError):
    pass


def build(name: str, widths: dict, out: Path) -> tuple:
    """Draw the slice with these widths and return its extracted netlist and width."""
    circuits.SDFF_WIDTHS.update(MINIMUM, **widths)
    with contextlib.redirect_stdout(sys.stderr):
        cli.run(["--out", str(out), "--slice", "sdff", "--drive", "1"])
    size = re.search(r"SIZE\s+([\d.]+)\s+BY", (out / "lef" / f"{CELL}.lef").read_text())
    config = out / "sizing.toml"
    config.write_text(CONFIG.format(cell=CELL, out=out))

    # Extract through sign-off, which refuses a layout that does not match
    result = subprocess.run(["signoff", "extract", str(config), CELL], capture_output=True, text=True)
    extracted = Path("build/extracted") / f"{CELL}.spice"
    if result.returncode != 0 or f"wrote {extracted}" not in result.stdout + result.stderr:
        raise StudyError(f"{name}: signoff extract did not match ({(result.stdout + result.stderr).strip().splitlines()[-1:]})")
    netlist = out / f"{CELL}.spice"
    netlist.write_text(extracted.read_text())
    return netlist, float(size.group(1))


def measure(netlist: Path, corner: Corner, folder: Path, settings) -> dict:
    """CLK to Q, setup of D and clock pin capacitance at 50 ps and 5 fF."""
    binding = characterise.bind(CELL, netlist, folder, NODES)
    deck = characterise.deck(CELL, corner, folder, binding, ["CLK", "CLKB", "D", "SI", "SE"], ["Q"], {"CLKB": corner.vdd}, os.environ["PDK_ROOT"])
    point = dataclasses.replace(settings, slews=(SLEW,), loads=(LOAD,), constraint_slews=(SLEW,))
    with Session(deck, folder / "run") as session:
        bench = benches.FlopBench(session, benches.SDFF, corner.vdd, settings.pushout, settings.limit)
        arcs = characterise.clock_to_q_table(bench, point)[(SLEW, LOAD)]
        setup = characterise.constraint_table(bench, point, "setup", "D")
        pins = characterise.pins_table(bench, point)
    return {
        "clock_to_q": (arcs["rise"]["delay"], arcs["fall"]["delay"]),
        "setup": (setup[(True, SLEW, SLEW)], setup[(False, SLEW, SLEW)]),
        "capacitance": tuple(sum(pins[(pin, SLEW)][edge]["capacitance"] for edge in ("rise", "fall")) / 2 for pin in ("CLK", "CLKB")),
    }


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Draw, extract and time busk_sdff_1 at several data path widths.")
    parser.add_argument("--corners", nargs="+", default=["lay_tt_025C_1v80", "lay_ss_100C_1v60"])
    parser.add_argument("--build", default="build/sizing")
    arguments = parser.parse_args(argv)
    settings = characterise.load_settings()
    corners = [Corner.parse(name) for name in arguments.corners]

    print("| variant | width (sites) | corner | CLK to Q rise / fall (ps) | setup D rise / fall (ps) | setup plus CLK to Q, D rise / fall (ps) | CLK / CLKB (fF) |")
    print("|---|---|---|---|---|---|---|")
    for index, (name, widths) in enumerate(VARIANTS.items()):
        out = Path(arguments.build) / f"variant{index}"
        print(f"sizing: {name}: draw and extract", file=sys.stderr, flush=True)
        netlist, width = build(name, widths, out)
        for corner in corners:
            print(f"sizing: {name}: {corner.name}", file=sys.stderr, flush=True)
            figures = measure(netlist, corner, out / corner.name, settings)
            (rise_q, fall_q), (rise_setup, fall_setup) = figures["clock_to_q"], figures["setup"]
            clk, clkb = figures["capacitance"]
            print(
                f"| {name} | {width / 0.46:.0f} | {corner.name} | {rise_q / PS:.0f} / {fall_q / PS:.0f} | "
                f"{rise_setup / PS:.0f} / {fall_setup / PS:.0f} | {(rise_setup + rise_q) / PS:.0f} / {(fall_setup + fall_q) / PS:.0f} | "
                f"{clk * 1e15:.2f} / {clkb * 1e15:.2f} |",
                flush=True,
            )
    return 0


if __name__ == "__main__":
    sys.exit(main())

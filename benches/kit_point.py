"""Clock to Q and setup beside the kit flop."""

import argparse
import dataclasses
import os
import sys
from pathlib import Path

from busk import benches, characterise
from busk.benches import NS, PS
from busk.corners import Corner
from busk.spice import Session

KIT_FLOP = "sky130_fd_sc_hd__sdfxtp_1"
KIT = benches.Flop(("D", "SCD", "SCE"), "CLK", None, "Q", lambda state: state["SCD"] if state["SCE"] else state["D"])

# Each cell with its flop model, bench nodes and whether it has well taps
CELLS = {
    "busk_sdff_1": (benches.SDFF, ["d", "si", "se", "clk", "clkb", "q", "vpwr", "vgnd"], False),
    KIT_FLOP: (KIT, ["clk", "d", "scd", "sce", "q", "vpwr", "vgnd", "vpb", "vnb"], True),
}


def point(cell: str, corner: Corner, slew: float, load: float, build: Path, settings) -> dict:
    flop, nodes, wells = CELLS[cell]
    folder = build / "kit_point" / cell / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    netlist = characterise.extract(cell, build)
    binding = characterise.bind(cell, netlist, folder, nodes)
    inputs = [pin for pin in (flop.clock, flop.clock_bar, *flop.inputs) if pin]
    levels = {flop.clock_bar: corner.vdd} if flop.clock_bar else {}
    deck = characterise.deck(cell, corner, folder, binding, inputs, [flop.output], levels, os.environ["PDK_ROOT"], wells=wells)
    one_point = dataclasses.replace(settings, slews=(slew,), loads=(load,), constraint_slews=(slew,))
    with Session(deck, folder / "run") as session:
        bench = benches.FlopBench(session, flop, corner.vdd, settings.pushout, settings.limit)
        arcs = characterise.clock_to_q_table(bench, one_point)[(slew, load)]
        setup = characterise.constraint_table(bench, one_point, "setup", flop.inputs[0])
    return {
        "clock_to_q_rise": arcs["rise"]["delay"],
        "clock_to_q_fall": arcs["fall"]["delay"],
        "setup_rise": setup[(True, slew, slew)],
        "setup_fall": setup[(False, slew, slew)],
    }


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Run busk_sdff_1 and the kit flop in the same bench at one grid point.")
    parser.add_argument("--corner", default="lay_tt_025C_1v80")
    parser.add_argument("--slew-ns", type=float, default=0.04)
    parser.add_argument("--load-pf", type=float, default=0.006)
    parser.add_argument("--build", default="build")
    arguments = parser.parse_args(argv)
    settings = characterise.load_settings()
    corner = Corner.parse(arguments.corner)
    slew, load = arguments.slew_ns * NS, arguments.load_pf * 1e-12
    print(f"| cell ({corner.name}, slew {slew / PS:.0f} ps, load {load * 1e15:.0f} fF) | CLK to Q rise | CLK to Q fall | setup D rise | setup D fall | setup plus CLK to Q, rising D | falling D |")
    print("|---|---|---|---|---|---|---|")
    for cell in CELLS:
        figures = point(cell, corner, slew, load, Path(arguments.build), settings)
        rising = figures["setup_rise"] + figures["clock_to_q_rise"]
        falling = figures["setup_fall"] + figures["clock_to_q_fall"]
        print(
            f"| {cell} | {figures['clock_to_q_rise'] / PS:.0f} | {figures['clock_to_q_fall'] / PS:.0f} | "
            f"{figures['setup_rise'] / PS:.0f} | {figures['setup_fall'] / PS:.0f} | {rising / PS:.0f} | {falling / PS:.0f} |",
            flush=True,
        )
    return 0


if __name__ == "__main__":
    sys.exit(main())

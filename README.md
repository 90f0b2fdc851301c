# busk

busk generates scan flip-flop bit slices for register columns on the sky130A PDK. A slice is a row cell on the PDK's `unithd` site, one bit pitch (2.72 um) high, so a column of slices can sit beside a hand-drawn datapath of the same pitch. CLK, CLKB, SE, DE and RESET_B run through every slice on vertical met2 spines. One clock driver per column produces CLK and CLKB, and no bit has a clock inverter of its own.

For each cell, busk writes a transistor netlist in Hdl21 with sky130-hdl21, a stick diagram of that netlist, and the layout drawn from the stick diagram with gdstk. The stick diagram is found by search from the netlist: an annealing search orders the gate columns, and a router puts each net on a met1 track or on li1 between the diffusions. The CDL, LEF and Verilog views are derived from these. busk then characterises every cell with its own ngspice benches on the netlist that `signoff extract` writes, and writes Liberty at `lay_tt_025C_1v80` and `lay_ss_100C_1v60`. The Verilog models take their specify blocks from the typical Liberty.

## Cells

The cells that a full build writes are listed in `spec/library.toml`.

| Cell | Function | Pins |
|---|---|---|
| `busk_sdff_1` | Mux-scan flip-flop at X1 drive. On the rising edge of CLK it captures Q+ = SE ? SI : D. It is clocked by the complementary pair CLK and CLKB from the spines. | D, SI, SE, CLK, CLKB, Q, VPWR, VGND |
| `busk_sdff_2` | The same flop at X2 drive, with an output inverter of two fingers. | D, SI, SE, CLK, CLKB, Q, VPWR, VGND |
| `busk_clkdrv` | Column clock driver. It takes CK and drives CLK and CLKB onto the column's spines. | CK, CLK, CLKB, VPWR, VGND |
| `busk_endcap` | End cap that closes a column at each end, with rails, a tap and the spines, and no device. | VPWR, VGND |
| `busk_sdff_1_col16` | 16-bit register column of `busk_sdff_1`, with a clock driver, two end caps, spine bridges and a scan stitch per bit. It is a block (LEF `CLASS BLOCK`). | CK, SE, DE, RESET_B, SI, D[15:0], Q[15:0], VPWR, VGND |
| `busk_sdff_2_col16` | The same column of `busk_sdff_2`. | CK, SE, DE, RESET_B, SI, D[15:0], Q[15:0], VPWR, VGND |

## Slices and columns

Every cell is drawn and passes the drc, lvs, pex, lef, logic and rebuilt checks of sign-off. The row cells pass abutment, and every cell with devices passes original. `busk_sdff_1`, `busk_sdff_2`, `busk_clkdrv` and `busk_endcap` pass the liberty and arcs checks at both corners. Sign-off's original check does not compare a cell without devices, so the end cap is compared with the kit by the project's own `python -m busk.original`, and that item stays on `signoff/pending` as a `tool:` row. Every row cell also routes in `busk_block` and passes sign-off's routed check (see Routed block). The clock driver misses six slew rows and one skew row in its own bench (see below). These verdicts are from `signoff run signoff/busk.toml` of 2026-12-20 on commit 54c1373, which ended `SIGNOFF OPEN busk (not signed off): 12 passed; open: spec; not applicable: lock, goals`. The areas of `busk_sdff_1` and its column are from the run of 2026-12-20 on commit 8164aa8, after the slice's data path and the driver were sized, those of `busk_sdff_2` and its column from its LEF, and the kit flop's figures from the PDK's LEF and SPICE netlist.

| Cell | Size (um) | Area (um2) | Per bit (um2) | Transistors |
|---|---|---|---|---|
| `busk_sdff_1` | 13.80 x 2.72 | 37.54 | 37.54 | 28 |
| `busk_sdff_2` | 13.80 x 2.72 | 37.54 | 37.54 | 30 |
| `busk_clkdrv` | 13.80 x 2.72 | 37.54 | | 38 |
| `busk_endcap` | 8.74 x 2.72 | 23.77 | | 0 |
| `busk_sdff_1_col16` | 13.80 x 51.68 (drawn shapes 14.18 x 52.16) | 739.63 | 46.23 | 486 |
| `busk_sdff_2_col16` | 13.80 x 51.68 (drawn shapes 14.18 x 52.16) | 739.63 | 46.23 | 518 |
| `sky130_fd_sc_hd__sdfxtp_1` | 9.66 x 2.72 | 26.28 | 26.70 with its tap share | 32 |

`busk_sdff_1` misses the plan's slice target of at most 21 sites (26.3 um2), and that row stays open in `signoff/pending` with what limits it. The search put the sdff in 27 sites and the clock driver in 23, where the earlier hand-written column orders gave 28 and 24. Sizing the sdff's data path for setup and CLK to Q then cost three sites, and the driver was sized to fill the same 30 sites. `doc/characterisation.rst` gives the timing, capacitance and leakage, and `doc/kit_reference.rst` and `doc/clock_report.rst` the slice and its column beside the kit flop in the same benches. The kit flop's count includes the two clock inverters that a busk slice leaves to the column's driver. `doc/slices.rst` describes the template, the ports of each cell, the full results and the stick diagram format, and `doc/columns.rst` the column, its ports, its faults and the per-slice LVS.

Both columns pass the specification's two acceptance benches, which sign-off runs at both corners. The extracted column, with its own driver and CK at the slowest slew of the grid, shifts a 16-bit pattern from SI out of Q[15] and loads D in parallel, and all 528 sampled bits of each run equal Icarus Verilog on the Verilog models (`doc/columns.rst`). The clock pin capacitance of busk_sdff_1, busk_sdff_2 and busk_clkdrv, found again by integrating the charge of a full swing, lies within 0.1 % of the Liberty at both corners against the 10 % allowed (`doc/characterisation.rst`). Both are from the CI run of commit 5972d80 on 8 cores.

busk checks its inputs before it writes anything. A bad option, an unknown slice, a drive that the slice does not have, or a template or library file that does not load makes `busk` exit with status 2 and print one line that starts with `busk:`, and nothing is written.

You can run the installed `busk` command (`.venv/bin/busk`) from any folder. It reads `spec/template.toml`, `spec/library.toml` and `lib/busk__tt_025C_1v80.lib` from the checkout that holds the package (`busk/repository.py` names them), and `--template` and `--library` take other files. `--out` is relative to your current folder, and `--views` copies into the checkout. For one slice:

```sh
mkdir -p build && cd build
../.venv/bin/busk --slice sdff --drive 1 --out sdff_1
```

The output folder is created and a probe file is written into it and removed before any cell is generated. If the folder cannot be created or written, for example because its path runs through a file or it lies in a read-only folder, `busk` prints one line that names the folder (`busk: locked/out: cannot write the output folder: Permission denied`) and exits with status 2, and nothing is written. With `--views`, the four view folders of the checkout are checked in the same way.

### Clock driver bench

Sign-off runs `benches/clkdrv.sp` at both corners over the CK slews of the Liberty grid. The bench drives the CK port of an extracted `busk_sdff_1_col16`, so the driver carries the spines of all 16 slices. It clocks CK for two periods with the data held and reads every figure on the second rising and falling edges, because on the first rising edge every bit changes state and that load slows CLK. The driver is sized within the column's 30 sites. It meets both rise skew rows, the fall skew at ss and the CLKB fall slews, and misses the other slews and the fall skew at tt, which stay open in `signoff/pending`. A driver that met every row was 115 sites wide (see `signoff/pending`). The figures are the worst over the CK slews in `signoff sim signoff/busk.toml clkdrv` at both corners on the build of commit e7257ff. Run by hand on the same build with `busk_sdff_2_col16` in its instance line, the deck gives rise skews of 9.2 to 15.3 ps at tt and 9.9 to 19.4 ps at ss, and fall skews of -27.9 to 6.3 ps at ss.

| Figure | Limit tt / ss | tt | ss |
|---|---|---|---|
| CLK rise slew, 20 to 80 % | 80 / 150 ps | 197.3 ps | 265.4 ps |
| CLK fall slew | 80 / 150 ps | 131.6 ps | 165.2 ps |
| CLKB rise slew | 80 / 150 ps | 173.8 ps | 242.5 ps |
| CLKB fall slew | 80 / 150 ps | 72.5 ps | 107.9 ps |
| skew, CLKB fall to CLK rise | within 25 / 40 ps | 9.1 to 15.2 ps | 9.8 to 19.2 ps |
| skew, CLKB rise to CLK fall | within 25 / 40 ps | 2.9 to 39.4 ps | -28.0 to 6.2 ps |
| CK to CLK, rise / fall, CK slew 0.01 ns | | 224.9 / 295.4 ps | 348.4 / 463.8 ps |

## Routed block

`busk_block` shows the row cells in a real block. It is an 8-bit LFSR (x^8 + x^6 + x^5 + x^4 + 1) with a parallel load, whose next state is built from kit hd cells and feeds the D pins of eight slices, `busk_sdff_1` for bits 0 to 3 and `busk_sdff_2` for bits 4 to 7. The slices form a scan chain from SI to SO, with SE at a block port, and one `busk_clkdrv` drives CLK and CLKB of every slice from the block's clock CK. The slices stand in a column with the driver below them and a `busk_endcap` at each end, under the met4 stripe of VDD. Bits 4 to 7 sit one site to the right of bits 0 to 3, so that bit4's CLK spine lies over bit3's CLKB spine in the row below.

`make block` runs OpenROAD-flow-scripts from `$FLOW_HOME` on its sky130hd platform with the design's own `block/config.mk`, `block/busk_block.v` and `block/busk_block.sdc`. The slices come in from `build/lef/` and `build/gds/` and the typical Liberty from `lib/`. The flow's results are in `build/block/`, and each stage's output is in `build/block/STAGE.log`. `make block` prints one line per stage, and stops with one line that names the file if a LEF, GDS or Liberty file of a busk cell is missing, or names the stage and its log if a stage fails. Sign-off's routed check reads `6_final.odb` and `6_final.gds` from `build/block/results/sky130hd/busk_block/base/`.

The end caps have no logic, so synthesis would remove them. `block/column.tcl` adds them as physical cells and places the column before the taps are inserted, so the taps go around it. Clock tree synthesis must not touch CLK and CLKB, because it would buffer CLK and leave CLKB. The flow gives CTS only the net CK, which has the driver as its one sink, so no tree is built, and CLK and CLKB are marked dont-touch for the resizer. After the flow, `make block` reads the final database and stops unless CLK and CLKB each join the driver's output to slice pins and nothing else. It then writes `build/block/report.md`, with the routed skew between CLK and CLKB at the slices from OpenSTA with the typical Liberty and the parasitics extracted by the flow.

The figures below are from `make block` of 2026-12-21 on the build of commit e7257ff, with bits 4 to 7 at X2. The stage times are from runs on earlier layouts: the 3-core column from `make block` of 2026-12-20 with bits 4 to 7 at X2, while other jobs shared the machine, the 8-core column from the run with eight `busk_sdff_1`, and the 2-core column from the CI run of commit d5d12ce, restricted to two cores with `taskset -c 0,1` and `NUM_CORES=2`. All are within the plan's 5 minutes for the block. The routed skews come from OpenSTA on the driver's Liberty arcs with the routed loads, and they are larger than those of the driver bench, which simulates the extracted column itself. busk_sdff_2 presents the same CLK and CLKB pin capacitance as busk_sdff_1 (4.34 and 4.28 fF in the typical Liberty). Utilisation counts every cell but fill, taps included, over the core. Of the 32 kit logic cells, 20 are the buffers that the flow puts on the block's ports.

| figure | value |
|---|---|
| die | 56.12 x 54.40 um |
| core | 45.08 x 43.52 um at (5.52, 5.44) |
| utilisation (cells and taps over the core) | 37.1 % |
| worst setup slack at the SDC period | 1.749 ns |
| routed skew, CLKB fall less CLK rise, worst | 34.9 ps at bit0 |
| routed skew, CLKB rise less CLK fall, worst | 11.9 ps at bit0 |

| cells | count |
|---|---|
| busk_clkdrv | 1 |
| busk_endcap | 2 |
| busk_sdff_1 | 4 |
| busk_sdff_2 | 4 |
| kit fill | 209 |
| kit logic | 32 |
| kit taps | 23 |

| instance | cell | row | x (um) | orientation | spines under a met4 stripe |
|---|---|---|---|---|---|
| cap_bottom | busk_endcap | 3 | 24.38 | MX | CLK (VDD 31.86 to 33.46), CLKB (VDD 31.86 to 33.46) |
| driver | busk_clkdrv | 4 | 24.38 | R0 | CLK (VDD 31.86 to 33.46), CLKB (VDD 31.86 to 33.46) |
| bit0 | busk_sdff_1 | 5 | 24.38 | MX | CLK (VDD 31.86 to 33.46), CLKB (VDD 31.86 to 33.46) |
| bit1 | busk_sdff_1 | 6 | 24.38 | R0 | CLK (VDD 31.86 to 33.46), CLKB (VDD 31.86 to 33.46) |
| bit2 | busk_sdff_1 | 7 | 24.38 | MX | CLK (VDD 31.86 to 33.46), CLKB (VDD 31.86 to 33.46) |
| bit3 | busk_sdff_1 | 8 | 24.38 | R0 | CLK (VDD 31.86 to 33.46), CLKB (VDD 31.86 to 33.46) |
| bit4 | busk_sdff_2 | 9 | 24.84 | MX | CLK (VDD 31.86 to 33.46), CLKB (VDD 31.86 to 33.46) |
| bit5 | busk_sdff_2 | 10 | 24.84 | R0 | CLK (VDD 31.86 to 33.46), CLKB (VDD 31.86 to 33.46) |
| bit6 | busk_sdff_2 | 11 | 24.84 | MX | CLK (VDD 31.86 to 33.46), CLKB (VDD 31.86 to 33.46) |
| bit7 | busk_sdff_2 | 12 | 24.84 | R0 | CLK (VDD 31.86 to 33.46), CLKB (VDD 31.86 to 33.46) |
| cap_top | busk_endcap | 13 | 24.38 | MX | CLK (VDD 31.86 to 33.46), CLKB (VDD 31.86 to 33.46) |

| lower | upper | x offset (um) |
|---|---|---|
| cap_bottom | driver | +0.00 |
| driver | bit0 | +0.00 |
| bit0 | bit1 | +0.00 |
| bit1 | bit2 | +0.00 |
| bit2 | bit3 | +0.00 |
| bit3 | bit4 | +0.46 |
| bit4 | bit5 | +0.00 |
| bit5 | bit6 | +0.00 |
| bit6 | bit7 | +0.00 |
| bit7 | cap_top | -0.46 |

| Stage | 3 cores, bits 4 to 7 at X2 (s) | 8 cores (s) | 2 cores (s) |
|---|---|---|---|
| synth | 10 | 9 | 11 |
| floorplan | 14 | 12 | 14 |
| place | 16 | 15 | 17 |
| cts | 13 | 8 | 11 |
| route | 31 | 21 | 27 |
| finish | 20 | 18 | 20 |
| report | 2 | 2 | 2 |
| total | 106 | 85 | 104 |

The CLK and CLKB spines of every busk cell in the column lie under the VDD stripe, where the power grid's via stacks land on each rail. The slices' LEF needed no change for the flow other than the shorter spines: the li1 pins D, SI and Q are reached through mcon and met1, and the spines through met2.

## What you need

| Tool | Notes |
|---|---|
| Python 3.11 | Must be on your PATH as `python3.11`, with its `venv` module |
| `signoff` | The sign-off command installed on the machine. Run `signoff help` to read what it checks. |
| Magic, Netgen, KLayout, ngspice | Layout, LVS and simulation tools, on your PATH |
| Icarus Verilog, `patch` | The tests compile the Verilog models with `iverilog` and apply the fault patches with `patch` |
| sky130A PDK | At `$PDK_ROOT/sky130A` |
| OpenROAD-flow-scripts | At `$FLOW_HOME`, with its sky130hd platform, and OpenROAD and Yosys on your PATH, for `make block` |

The Python packages are pinned in `requirements.txt`. The first `make` installs them from PyPI, so it needs network access.

## Building and checking

On a fresh machine you need two commands, run from the repository root:

```sh
make
make check
```

`make` creates the venv in `.venv` with `python3.11 -m venv`, installs `requirements.txt` and then busk itself (editable, without dependencies), builds every cell and column into `build/` with `.venv/bin/python -m busk --out build`, and then characterises every cell into `build/lib/` with `.venv/bin/python -m busk.characterise`. Characterisation runs `signoff extract` for each cell and stops, writing nothing, if the layout does not match its schematic. It took 104 s on 8 cores in the CI run of commit 429718f, with both sdff drives, against 330 s before its levers (`doc/characterisation.rst`). `make check` builds the routed block if it is not built (about 2 minutes on 8 cores), then runs the tests with `.venv/bin/pytest -q`, the per-slice LVS and then `signoff run signoff/busk.toml -v`, which prints every item with its figure, so the scan tests' and the capacitance benches' figures appear in the log. It fails if any of them fails, and it runs each step even after an earlier one failed.

The venv is created again from scratch whenever `requirements.txt` or `pyproject.toml` changes. The build runs again whenever a file in `busk/` or `spec/` changes.

| Target | Action |
|---|---|
| `make` | Create the venv if needed, build every cell into `build/` and characterise it into `build/lib/` |
| `make liberty CELLS=busk_sdff_1` | Characterise only the cells named, from the layout already in `build/`. `CORNERS` and `TABLES` narrow the run to some corners and tables, and then no Liberty is written. |
| `make block` | Build, then place and route `busk_block` in `build/block/` |
| `make check` | Build, characterise and place and route the block, then run the tests, the per-slice LVS and sign-off |
| `make lvs` | Build, then run Magic's hierarchical extraction and netgen with property checking on every slice, one line per cell |
| `make views` | Build and characterise, and copy the committed views into the repository |
| `make bench-generate` | Build the whole library three times and print the median time of the library and of each cell |
| `make bench-characterise` | Characterise every cell into `build/bench-characterise/` and print the transients and CPU seconds of each cell, corner and table, and the transients a constraint point |
| `make kit-reference` | Measure busk_sdff_1, alone and in its column, beside the kit's sdfxtp_1 at both corners, and write the kit reference and the clock report |
| `make clean` | Remove `build/` and `.venv` |

### Sign-off verdict

The last line that sign-off prints is its verdict. Only `SIGNOFF PASS` means that the library is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, one row per item with its reason. Those items are still run and printed, and sign-off exits with 0, so `make check` passes. `SIGNOFF FAIL` and `SIGNOFF ERROR` make `make check` fail. The report of the last run (`report.json`, and the script and log of each tool) is written to `build/signoff/busk/`.

## Folders

| Folder or file | Contents |
|---|---|
| `spec/template.toml` | Slice template: site, tracks, rails, wells, devices and spines |
| `spec/library.toml` | Cells of the library |
| `busk/` | The generator, a Python 3.11 package with the `busk` command, the per-slice LVS (`busk.lvs`), the end cap originality check (`busk.original`) and the Liberty comparison `python -m busk.libdiff BEFORE.lib AFTER.lib`, which prints the largest deviation of each table and fails when an entry lies beyond 1 % or 0.5 ps |
| `magic/`, `netgen/` | Magic extraction template and the netgen setup of the per-slice LVS |
| `sticks/` | Stick diagrams, committed |
| `cdl/`, `lef/`, `verilog/` | CDL, LEF and Verilog views, committed |
| `build/` | Generated and never committed: GDS, SVG of the stick diagrams, a copy of every view, and sign-off reports |
| `signoff/busk.toml` | Sign-off configuration |
| `signoff/pending` | Open items of sign-off |
| `doc/slices.rst` | User guide to the slice template, the cells, their results and the stick diagrams |
| `doc/columns.rst` | User guide to the columns, their ports, faults and results, and the per-slice LVS |
| `doc/characterisation.rst` | User guide to the characteriser, its corners, tables and results, and to `make kit-reference` |
| `doc/kit_reference.rst`, `doc/clock_report.rst` | The slice and its column beside the kit's sdfxtp_1, and the clock report per bit, both written by `make kit-reference` |
| `doc/wiring/` | Wire capacitance of every net of the extracted slices before the placement search, written by `busk.wiring` |
| `spec/characterisation.toml` | Corners, grids, search effort and worker count of the characteriser |
| `lib/` | Liberty files, committed |
| `block/` | The routed block: Verilog, SDC, the flow's design configuration and the Tcl that places the column and reads the final database |
| `benches/` | The benches that sign-off runs: the clock driver bench `clkdrv.sp`, the column scan test `column_scan.py` and the clock capacitance bench `clock_capacitance.py`. Also `clkdrv_corners.py`, which runs the driver bench at sf and fs against the typical limits, `sdff_sizing.py`, which draws, extracts and times the sdff at several data path widths, and `characterisation_cost.py`, which runs one point of each table kind with both ways of loading the models and both searches |
| `doc/design_review.rst` | Findings of the design review and the test or run that covers each |
| `tests/` | pytest tests. Inputs written for them are in `tests/cases/`, files taken from elsewhere in `tests/fixtures/`, and fault patches in `tests/faults/`. |

## Committed views

The views in `cdl/`, `sticks/`, `lef/`, `verilog/` and `lib/` are committed, and every one of them must equal the view that a rebuild writes (Liberty figures within 1 %). When you change the generator, the template or the library, regenerate them with:

```sh
make views
```

This characterises the whole library and copies the Liberty files into `lib/`, then runs `busk --out build --views`, which builds the whole library again and copies the other four folders into the repository. The Verilog models are written after the Liberty, because their specify blocks are read from `lib/busk__tt_025C_1v80.lib`, and the build stops with one line if that file is missing. A new cell that the file does not hold yet is written without a specify block, with one line that says so, so that it can be built and characterised, and `make views` then writes its model again with the new Liberty. Commit the views together with your change.

Generation is deterministic. `tests/test_rebuild.py` builds the library twice and requires every file of the two builds to be byte-identical, GDS included, because the GDS timestamp is fixed. Sign-off's `rebuilt` check compares each committed view that `signoff/busk.toml` names with the one just built.

## CI

CI runs `.ci/run` from a fresh clone. The script first installs `patch` from Debian's packages where it is missing, then checks that `python3.11`, `make`, `timeout`, `patch`, `setpriv` (from util-linux, which the read-only folder tests use to drop root's file permission override), Magic, Netgen, KLayout, ngspice, Icarus Verilog (`iverilog` and `vvp`), Yosys, OpenROAD and `signoff` are on the PATH, that `$PDK_ROOT/sky130A` exists and that `$FLOW_HOME` holds OpenROAD-flow-scripts' Makefile, and stops with one line that names whatever is missing. It then runs `make build/built` (venv and layout build), `make` (characterisation), `make block` (the routed block) and `make check`, prints `signoff/pending`, and prints the time of each step and the total. CI is stopped with an error if it runs past 60 minutes.

A run of commit 7f3a71f, with both sdff drives, both columns, the driver, the end cap, the scan tests and the clock capacitance benches, on a clean clone with an empty HOME, held to cores 0 and 1 of this 8-core machine with `taskset -c 0,1`, took the times below on 2026-12-21 with nothing else running. It passed, and sign-off ended `SIGNOFF OPEN busk (not signed off): 12 passed; open: spec; not applicable: lock, goals`, with pytest at 1177 passed and 1 expected failure (the listed miss `test_halves_joined_at_gate`). The CI run of commit 429718f on all 8 cores passed with the same verdict; it differs from 7f3a71f in that busk_sdff_2 took busk_sdff_1's pin table at ss. The 2-core run of commit 8e1a773, before the characterisation levers, is given for comparison.

| Step | 2 cores, 7f3a71f (s) | 8 cores, 429718f (s) | 2 cores, 8e1a773 (s) | Plan's line for the whole first release, 2 / 8 cores |
|---|---|---|---|---|
| venv and build | 76 | 75 | 89 | 3 / 2 min |
| characterisation | 463 | 104 | 1044 | 19 / 6 min |
| routed block | 107 | 77 | 112 | 2 / 1 min |
| pytest | 184 | 135 | 179 | 3 / 2 min |
| per-slice LVS | 6 | 4 | 6 | |
| sign-off | 1654 | 669 | 1517 | 33 / 14 min |
| total | 2491 | 1064 | 2948 | 60 / 25 min |

Sign-off runs its checks side by side, so their times overlap. On 2 cores they took: spec 1174 s, arcs 1153 s, logic 1006 s, faults 479 s, routed 68 s, abutment 61 s, drc 40 s, and 13 s or less each for the rest. The logic check's time is mostly the two columns. Sign-off writes its own options (KLU, Gear, `reltol`, `trtol`) after `spice.options` in every deck, so an option that it sets cannot be changed there. Sign-off took 9 % longer than in the run of 8e1a773 with the same checks and benches, which points to a slower machine during this run: the same characterisation of commit 007bbc1 took between 1602 and 2242 CPU-s in three runs of the same day.

Characterisation printed 3246 transients and 874 CPU-s in the run of 7f3a71f (busk_sdff_1 477, busk_sdff_2 359, the driver 37), against 4658 transients in the run of 8e1a773. Its levers and their cost, measured in pairs against the earlier version, are in `doc/characterisation.rst` (Time): busk_sdff_1 takes 0.45 and busk_sdff_2 0.34 times the earlier CPU seconds, about 321 and 205 CPU-s on the plan's machine against its lines of 330 and 250. The spec check holds the driver bench, the four scan test runs and the six clock capacitance runs, as in the run of 8e1a773.

### Projection of the whole first release

The first release has eight flop cells (sdff X1, X2 and X4; sedff X1, X2 and X4; edff X1; sdffr X1), the driver, the end cap, the tie slice, four columns with their scan tests at two corners, and every fault. The projection scales each step of the 2-core run of 7f3a71f by the work that the release adds. It is an estimate, not a run, and it is for the machine of that run.

- Generation adds three searched kinds (sedff, edff, sdffr) of about 15 s each, so venv and build take about 150 s.
- Characterisation scales with the CPU seconds of each cell. Counted as in the earlier projection, sedff and sdffr cost twice busk_sdff_1 (more inputs and side states), edff 0.6 times, and a further drive busk_sdff_2's, doubled for sedff. That is 5.6 times busk_sdff_1, 6 times busk_sdff_2 and the driver once, 5.6 times this run: about 2580 s on 2 cores and 580 s on 8.
- Sign-off scales as in the earlier projection from the run of 8e1a773, by this run's 9 % longer sign-off: about 3600 s on 2 cores and 700 s on 8. The scan tests double to eight runs, the capacitance benches grow from three cells to nine, logic grows with the columns, arcs with the flop cells and faults by the sedff D and SI fault.

| Step | 2 cores, 7f3a71f (s) | whole first release, 2 cores (s) | whole first release, 8 cores (s) | Plan's line, 2 / 8 cores (s) |
|---|---|---|---|---|
| venv and build | 76 | 150 | 130 | 180 / 120 |
| characterisation | 463 | 2580 | 580 | 1140 / 360 |
| routed block | 107 | 150 | 120 | 120 / 60 |
| pytest and per-slice LVS | 190 | 240 | 240 | 180 / 120 |
| sign-off | 1654 | 3600 | 700 | 1980 / 840 |
| total | 2491 | 6720, about 1.9 hours | 1770, about 30 minutes | 3600 / 1500 |

The whole first release does not fit CI's 60 minutes on 2 cores. Sign-off is its largest step, 1.8 times its line, mostly from the logic check of the columns, and characterisation is 2.3 times its line, down from 5.3 times before its levers. `release:budget:ci` and `release:budget:characterisation` hold the figures.

Caches are kept in a temporary folder, so the script works with an empty HOME. You can run it the way CI does:

```sh
env -i HOME=$(mktemp -d) PATH=$PATH PDK_ROOT=$PDK_ROOT FLOW_HOME=$FLOW_HOME bash .ci/run
```

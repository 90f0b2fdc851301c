Columns
=======

A busk column stacks one slice kind at one drive into a register of 16 bits,
with the clock driver at the bottom and an end cap at each end. Every row is
one bit pitch high, and each odd row is mirrored about the x axis, so
neighbouring rows share a rail. Two columns are built, ``busk_sdff_1_col16``
from ``busk_sdff_1`` and ``busk_sdff_2_col16`` from ``busk_sdff_2``. They
differ only in the slice of bits 0 to 15. The driver, the end caps, the
spines, the scan stitches and the ports are the same, so what this guide
says of busk_sdff_1_col16 holds for busk_sdff_2_col16 with busk_sdff_2 in
place of busk_sdff_1.

.. list-table:: Rows of busk_sdff_1_col16, bottom to top
   :header-rows: 1
   :widths: 10 30 14 46

   * - Row
     - Cell
     - Mirrored
     - Bottom rail
   * - 0
     - busk_endcap
     - no
     - VGND at y 0
   * - 1
     - busk_clkdrv
     - yes
     - VPWR at y 2.72
   * - 2 to 17
     - busk_sdff_1, bit 0 to bit 15
     - odd bits
     - VGND for even bits, VPWR for odd bits
   * - 18
     - busk_endcap
     - no
     - VGND at y 48.96

The column is 13.80 um wide (the widest rows, the slices and the driver) and 51.68 um high. It is a block
(LEF ``CLASS BLOCK``) with its own schematic, Verilog model and LEF. The
library lists it in ``spec/library.toml`` as a ``[[column]]`` table with the
slice kind, the drive and the number of bits, and ``make`` builds it after its
cells.

Spines and clocks
-----------------

The five met2 spines of every row stop 0.33 um inside the cell edges. The
column draws a met2 bridge over each junction, 0.14 um wide and reaching
0.07 um onto the spine on each side (0.80 um long in all), so SE, DE and
RESET_B run as straight lines from the bottom end cap to the top one.

The clock driver is mirrored, so the CK part of its CLK spine line faces the
bottom end cap. Below the driver the CLK track carries CK, from the bottom end
cap to the driver's input. Above the driver it carries the driver's CLK output
to every bit and the top end cap. The CLKB track is bridged from the driver
upwards only, and the CLKB piece of the bottom end cap is left unconnected.
The generator refuses a column in which a bridge would join two different
nets (CK and CLK, for example).

DE and RESET_B run through the sdff column unconnected, because the sdff slice
uses neither. They are pins of every column, so columns of different kinds
present the same spines.

Scan chain
----------

The scan chain cannot connect by abutment, because a mirrored neighbour
presents the same pin at the same place. The column draws one met2 stitch per
bit instead. Bit i's Q lands on stitch line B (x 1.15) and bit i+1's SI on
stitch line A (x 0.69). The stitch runs on B from Q to the rail that the two
bits share, jogs to A over that rail, and runs on A to SI, so no stitch
crosses another bit's landing. In busk_sdff_1 the Q landing is a via1 on met1
track 4 (y 1.53 in the unmirrored cell) and the SI landing one on track 2
(y 0.85), as the ``via`` lines of ``sticks/busk_sdff_1.sticks`` give them.

Ports
-----

.. list-table:: busk_sdff_1_col16 ports
   :header-rows: 1
   :widths: 14 12 14 60

   * - Pin
     - Direction
     - Layer
     - Description
   * - CK
     - input
     - met2
     - Column clock, on the CLK track of the bottom end cap (x 8.05)
   * - SE
     - input
     - met2
     - Scan enable, on the SE track of the bottom end cap (x 2.53)
   * - DE
     - input
     - met2
     - Data enable line (x 3.45). Unused by sdff.
   * - RESET_B
     - input
     - met2
     - Reset line (x 3.91). Unused by sdff.
   * - SI
     - input
     - li1, met2
     - Scan input of bit 0, on its li1 SI pin and its stitch landing on line A
   * - D[15:0]
     - input
     - li1
     - Data of each bit, at the bit's left edge
   * - Q[15:0]
     - output
     - li1
     - Data output of each bit. Q[15] is also the scan output, with a met2 shape on its stitch landing on line B for the next column's SI.
   * - VPWR
     - inout
     - met1
     - Ten rail stripes, joined outside the column
   * - VGND
     - inout
     - met1
     - Ten rail stripes, joined outside the column

The scan output has no pin of its own, because a second pin name on the Q[15]
net cannot be told apart from it. Magic keeps only one of two port labels on
one net (it warns that the ports are electrically shorted), and a SPICE
subcircuit cannot list one net under two port names, so LVS could never match
a separate SO pin. Connect the next column's SI to Q[15].

The rails stay separate stripes, one on each of the 20 junctions, each as wide
as the wider row beside it. They are joined by the level above, as the rails
of a row are, and the sign-off configuration declares them joined.

Schematic and Verilog
---------------------

The schematic is built by Hdl21 from the slice modules. In ``cdl/busk.cdl``
the column is a subcircuit whose instances are positional calls of the slice
subcircuits, for example::

   Xbit1 D[1] Q[0] SE CLK CLKB Q[1] VPWR VGND busk_sdff_1

Because the calls are positional, a slice subcircuit whose pins are listed in
another order connects the wrong nets, and flat LVS of the column fails. A
lone slice cannot show this, because netgen matches its pins by name.

``verilog/busk_sdff_1_col16.v`` instantiates the models of busk_clkdrv and
busk_sdff_1, so you compile it together with ``verilog/busk_clkdrv.v``,
``verilog/busk_sdff_1.v`` and ``verilog/busk_endcap.v``. For
``verilog/busk_sdff_2_col16.v`` you take ``verilog/busk_sdff_2.v`` instead
of ``verilog/busk_sdff_1.v``.

Verification
------------

Sign-off runs drc, lvs, pex, lef, original, logic and rebuilt on the column.
Its lvs is flat, which is the only run that sees connections between slices.
Each slice is also checked on its own by the project's per-slice LVS:

.. code-block:: sh

   make lvs

For every row cell of the library, Magic extracts ``build/gds/CELL.gds``
hierarchically and netgen compares it with the Hdl21 netlist, with property
checking, through ``netgen/busk_setup.tcl``. That setup sources the kit's
``sky130A_setup.tcl`` and adds nothing. The extracted port list is put into
the schematic's order, and a port that only the layout has (a promoted port,
such as one from floating poly) fails the cell. Each cell prints one line::

   busk_sdff_1 [ LVS OK ]
   busk_sdff_2 [ LVS OK ]
   busk_clkdrv [ LVS OK ]
   busk_endcap [ LVS OK ]

The generated Tcl, the logs and netgen's ``comp.out`` are kept in
``build/lvs/CELL/``. A missing tool, a missing extraction file, netgen output
that cannot be read, or a tool that runs past 300 s fails the cell. netgen
does not compare a cell without devices, so for busk_endcap the verdict rests
on the port check, a device count of zero on both sides and Magic's report of
shorted ports.

Four faults of the column are planted by sign-off in a copy of the project.
Each patch in ``tests/faults/`` says in its first lines that it is a
deliberate test bug. They are planted in busk_sdff_1_col16 only, because the
two columns are tiled by the same code.

.. list-table:: Faults of the column
   :header-rows: 1
   :widths: 14 46 40

   * - Fault
     - Patch
     - Caught by
   * - rail_strap
     - The column generator draws a met1 strap from VPWR to VGND beside bits 7 and 8.
     - Sign-off's flat lvs of the column (VPWR and VGND shorted). The LEF writer of a full build refuses the same column too (fault rail_strap_lef). The per-slice LVS passes on the same copy, as expected, because the strap exists only in the tiled column (``tests/test_faults.py``).
   * - spine_via
     - Bit 5 is a copy of the slice without its CLK spine via.
     - Sign-off's flat lvs of the column (one net more in the layout).
   * - d_si_swap
     - Only the ``.subckt`` line of busk_sdff_1 in the written CDL lists SI where D was and D where SI was.
     - Sign-off's flat lvs of the column. The lone slice still matches, because netgen pairs its pins by name.
   * - scan_stitch
     - The column generator leaves out the met2 stitch from Q of bit 7 to SI of bit 8, in the layout only.
     - The scan test of the column (row ``scan_sdff_1_mismatches``). Flat LVS sees it too: ``signoff extract`` of the patched copy reports that Q[7] lacks two gates and that the layout has one unmatched net.

Scan test
---------

The scan test shifts a pattern through the extracted column in ngspice and
compares every sampled output, bit by bit, with Icarus Verilog run on the
Verilog models. Sign-off runs it as the command benches ``scan_sdff_1`` and
``scan_sdff_2`` of ``signoff/busk.toml``, at ``lay_tt_025C_1v80`` and
``lay_ss_100C_1v60``, on the netlist that it extracts from each column. The
column's own clock driver therefore drives every bit, and CK comes from a
straight ramp at the slowest slew of the delay tables (1.5 ns, a full ramp of
2.5 ns).

``benches/column_scan.py`` draws the stimulus once from a fixed seed
(20261221) and writes it to ``stimulus.txt`` in the run's folder. The PWL
sources of the ngspice deck and the testbench of Icarus Verilog are both
written from it. For a 16-bit column it has 33 cycles:

.. list-table:: Cycles of the stimulus
   :header-rows: 1
   :widths: 14 10 76

   * - Cycle
     - SE
     - Action
   * - 0
     - low
     - Loads a random word from D, so that every Q is known after the first edge.
   * - 1 to 31
     - high
     - Shifts. SI carries a random 16-bit pattern and then random bits, until the pattern's last bit has left Q[15]. D takes a new random word every cycle.
   * - 32
     - low
     - Loads a second random word from D in parallel.

A column whose slice has DE gets three more cycles with DE and SE low while D
toggles, then one more load, so the test also shows that the column holds its
data while DE is low. In the sdff columns DE and RESET_B are tied to VPWR.

.. list-table:: Timing of one cycle
   :header-rows: 1
   :widths: 50 50

   * - Event
     - Time
   * - Cycle length
     - 8 ns
   * - CK rise and fall ramps
     - 2.5 ns each, the fall starting 4 ns after the rise
   * - SE, SI and D change
     - 3 ns after the CK rise starts, with 250 ps ramps
   * - Q sampled
     - 100 ps before the next CK rise starts, and once more after the last cycle

Icarus switches each input and CK at the middle of its ngspice ramp, and runs
with ``-gspecify``, so the delays of the specify blocks apply. Each run
compares 33 samples of 16 bits. A sample at or above 90 % of the supply is a 1,
one at or below 10 % is a 0, and anything between is undecided. The rows
``scan_sdff_1_mismatches`` and ``scan_sdff_1_undecided`` (and those of
``scan_sdff_2``) allow none, and ``scan_sdff_1_samples`` requires all 528
bits to be compared. A bit that Icarus gives as x or z counts as a mismatch.
The bench exits with status 2, and sign-off fails the row, if ngspice,
iverilog or vvp fail or are missing, or if a sample is missing, repeated or
garbled in either output.

The deck runs ``.tran 5p STOP 0 250p``. Every edge that the bench drives is a
PWL corner that ngspice steps onto, and the edges inside the column are held
by its truncation error control, so the largest step is set to the fastest
ramp that the bench drives (250 ps). ngspice's default cap, the 5 ps print
step, made each run about 14 times slower. One run of busk_sdff_1_col16 at
``lay_tt_025C_1v80`` was compared with a run at a 5 ps step:

.. code-block:: sh

   signoff extract signoff/busk.toml busk_sdff_1_col16
   PYTHONPATH=. .venv/bin/python benches/column_scan.py busk_sdff_1_col16 --out build/scan
   PYTHONPATH=. .venv/bin/python benches/column_scan.py busk_sdff_1_col16 --out build/scan5 --step 5 \
       --against build/scan/busk_sdff_1_col16/lay_tt_025C_1v80/samples.txt

The two runs of 2026-12-21 decided all 528 bits alike, and no sample differed
by more than 0.004 mV between them. ngspice took 54.7 s at the 250 ps step and
718.3 s at 5 ps, both on one core while other runs shared the machine.

Without ``--signoff`` the script runs by hand on ``build/extracted/COLUMN.spice``
with the corner's models, prints the same figures and a last line such as
``scan: busk_sdff_1_col16: PASS``, and exits with status 1 when a bit is wrong.
Its decks, logs and samples are kept in ``build/scan/COLUMN/CORNER/``.

.. list-table:: Scan test results, CI run of commit 5972d80 on 8 cores
   :header-rows: 1
   :widths: 34 22 14 14 16

   * - Column
     - Corner
     - Bits compared
     - Bits wrong
     - ngspice (s)
   * - busk_sdff_1_col16
     - lay_tt_025C_1v80
     - 528
     - 0
     - 67.0
   * - busk_sdff_1_col16
     - lay_ss_100C_1v60
     - 528
     - 0
     - 54.0
   * - busk_sdff_2_col16
     - lay_tt_025C_1v80
     - 528
     - 0
     - 72.4
   * - busk_sdff_2_col16
     - lay_ss_100C_1v60
     - 528
     - 0
     - 61.0

Each run is one ngspice process on one thread, and sign-off ran the four
beside its other checks, so the times include some sharing of the machine.
Under the fault ``scan_stitch`` the same test of the patched busk_sdff_1_col16
found 51 wrong bits at each corner, because SI of bit 8 floats and the pattern
stops at bit 7.

Results
-------

The figures below are from ``signoff run signoff/busk.toml`` of 2026-12-20
on commit 8164aa8, after the slice and the driver were sized. The kit flop's area is read from the PDK's LEF.

.. list-table:: Area per bit
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - Area (um2)
     - Per bit (um2)
     - Against the kit flop
   * - busk_sdff_1 slice
     - 37.54
     - 37.54
     - 1.41
   * - busk_sdff_1_col16, 13.80 x 51.68 um boundary
     - 713.18
     - 44.57
     - 1.67
   * - busk_sdff_1_col16, sign-off's area figure
     - 739.63
     - 46.23
     - 1.73
   * - Column overhead (end caps and driver), within the boundary
     - 112.61
     - 7.04
     -
   * - sky130_fd_sc_hd__sdfxtp_1 with its tap share (about 1.6 %)
     - 26.70
     - 26.70
     - 1

Sign-off's lvs figure for the column, ``busk_sdff_1_col16.area_um2=739.63``,
is the box around every drawn shape, 14.18 x 52.16 um. It is larger than the
boundary because the n-well reaches 0.19 um past each side and the met1 rails
reach 0.24 um past the bottom and top edges. The cell table of ``README.md``
gives this figure. The column overhead is three rows (two end caps and the
driver) of the full 13.80 um width, shared by 16 bits.

.. list-table:: Sign-off of busk_sdff_1_col16
   :header-rows: 1
   :widths: 16 14 70

   * - Check
     - Result
     - Notes
   * - drc
     - pass
     - No violation in either deck. Density and antenna rules were not run.
   * - lvs
     - pass
     - 486 devices and 39 ports match, flat, with VPWR and VGND taken as joined
   * - pex
     - pass
     - 307.4 fF of wiring
   * - lef
     - pass
     - 13.80 by 51.68 um, 39 pins, all metal covered
   * - original
     - pass
     - It differs from all 1170 kit cells.
   * - logic
     - pass
     - Extracted column against the Verilog model at tt and ss, on a sample of the input vectors
   * - rebuilt
     - pass
     - Committed LEF and Verilog equal the rebuilt ones.

Sign-off of the column alone took 4 min 32 s on this machine (8 cores), in a
run of a configuration that listed only busk_sdff_1_col16. The logic check
took 271 s of it, drc 7 s, lvs and pex 2 s each. The four faults of
``signoff/busk.toml`` that existed then took 21 s together in a CI run. These
times were measured for commit d1b4a82, on the layouts before the placement
search, and were not measured again.

busk_sdff_2_col16
~~~~~~~~~~~~~~~~~

busk_sdff_2_col16 has the size of busk_sdff_1_col16, 13.80 x 51.68 um,
because busk_sdff_2 keeps the 30 sites of busk_sdff_1. It holds 518
transistors, 30 in each of the 16 bits and 38 in the driver, and its area
per bit is that of busk_sdff_1_col16 in the table above. The figures below
are from a trial run of ``signoff run signoff/busk.toml --only
drc,abutment,lvs,pex,lef,original,logic,routed,liberty,arcs -j 3`` of
2026-12-20, with a Liberty holding busk_sdff_2 in ``lib/``. The whole
``signoff run signoff/busk.toml`` of 2026-12-20 on commit 54c1373, with the
committed Liberty of both drives, passed the same checks.

.. list-table:: Sign-off of busk_sdff_2_col16, trial run
   :header-rows: 1
   :widths: 16 14 70

   * - Check
     - Result
     - Notes
   * - drc
     - pass
     - No violation in either deck
   * - lvs
     - pass
     - 518 devices and 39 ports match, flat, with VPWR and VGND taken as joined. Sign-off's area figure is 739.63 um2.
   * - pex
     - pass
     - 309.6 fF of wiring, against 307.4 fF in busk_sdff_1_col16
   * - lef
     - pass
     - 13.80 by 51.68 um, 39 pins, all metal covered
   * - original
     - pass
     - It differs from all 1170 kit cells.
   * - logic
     - pass
     - Extracted column against the Verilog model at tt and ss, 225 steps on each Q, on a sample of the input vectors
   * - rebuilt
     - pass
     - Committed LEF and Verilog equal the rebuilt ones, in a run with the same Liberty.

The logic check of every cell took 1012 s of that run on three cores, most
of it in the two columns. Each column's logic check costs about the same,
so the second column adds about as much to sign-off's time as the first.

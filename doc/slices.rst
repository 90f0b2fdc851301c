Slices
======

A busk slice is a row cell on the PDK's ``unithd`` site. It is one bit pitch
(2.72 um) high and a whole number of 0.46 um sites wide, so a column of slices
can be placed beside a datapath of the same pitch, and a slice can also sit in
an ordinary row next to sky130_fd_sc_hd cells. VPWR and VGND run along the top
and bottom edges on met1 and are shared with the mirrored neighbour.

Five vertical met2 spines (CLK, CLKB, SE, DE and RESET_B) cross every slice at
the same x, whether the slice uses them or not, so slices of different kinds
can be stacked in one column. The spines stop 0.33 um inside the top and
bottom edges. This avoids shorts between cells of neighbouring rows that are
offset by the distance between two spines, and shorts to the met2 of the
via stacks that a block's power grid drops onto the rails, which reaches
0.185 um from the rail's centre. A column joins them with a met2
bridge over each junction (see ``doc/columns.rst``). CLK and CLKB are
produced once per column by the clock driver, and no slice has a clock
inverter of its own.

Three row cells are built so far: the mux-scan flip-flop ``busk_sdff_1``, the
column clock driver ``busk_clkdrv`` and the end cap ``busk_endcap``. They are
tiled into the column ``busk_sdff_1_col16``, which ``doc/columns.rst``
describes.

Template
--------

Every generator reads its numbers from ``spec/template.toml``. Lengths are in
um, in the coordinates of an unflipped cell with VGND at y = 0.

.. list-table:: Slice template
   :header-rows: 1
   :widths: 22 78

   * - Item
     - Value
   * - Site
     - ``unithd``, 0.46 wide. A cell is a whole number of sites wide.
   * - Bit pitch
     - 2.72, which is eight met1 tracks of 0.34
   * - met1 routing tracks
     - Tracks 1 to 6 at y = 0.17 + 0.34 k (0.51 to 2.21)
   * - li1 and met2 grid
     - x = 0.23 + 0.46 k
   * - VGND rail
     - met1 0.48 wide over li1 0.17 wide, centred on y = 0
   * - VPWR rail
     - met1 0.48 wide over li1 0.17 wide, centred on y = 2.72
   * - nwell
     - y 1.305 to 2.91, extended 0.19 past the left and right edges
   * - nsdm
     - y -0.19 to 1.015
   * - psdm
     - y 1.355 to 2.91. It reaches down to 1.355 only under a 1.0 pfet.
   * - hvtp
     - y 1.25 to 2.72
   * - nfet band
     - Diffusion from y 0.235 upwards, no higher than y 0.965
   * - pfet band
     - Diffusion from y 2.485 downwards, no lower than y 1.485
   * - Devices
     - sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt only, L 0.15, W at least 0.42 (no areaid.standardc)
   * - Gate pitch
     - 0.52 for two gates around one diffusion contact
   * - Stack pitch
     - 0.48 for two gates that share diffusion without a contact
   * - Spines
     - met2, 0.14 wide, from y 0.33 to 2.39, at x 2.53 (SE), 3.45 (DE), 3.91 (RESET_B), 8.05 (CLK) and 8.51 (CLKB)
   * - Stitch lines
     - met2 lines that the slices keep free for the column's scan stitch: A (SI) at x 0.69, B (Q) at x 1.15. busk_sdff_1 lands each on a via1 and met2 pad over its pin, which the LEF also lists as a met2 pin shape.
   * - Data pins
     - li1 rectangles [x0, y0, x1, y1]: D [0.145, 1.02, 0.315, 1.36], SI [0.605, 1.02, 0.775, 1.36], Q [1.065, 1.36, 1.235, 1.70]
   * - Tap
     - One tap column at x 0.23, 0.17 wide: a ptap from y 0.32 to 0.845 (VGND) and an ntap from y 1.525 to 2.40 (VPWR)
   * - Dummy poly
     - None is drawn. Any dummy gate must be tied, to VGND on the nfet side and to VPWR on the pfet side.

If you edit the template, note that busk refuses a file in which:

- the bit pitch is not a whole number of met1 tracks, or differs from the site
  height;
- a rail is not centred on its edge;
- a device name differs from the two above;
- L is under 0.15, W under 0.42, the spine width under 0.14 or the spine end
  inset under 0.33;
- the device bands overlap;
- a spine or stitch line is off the met2 grid or shares a track with another;
- a pin is less than 0.085 inside the left, bottom or top edge.

busk_sdff_1
-----------

The slice is a static mux-scan flip-flop at X1 drive. On the rising edge of
CLK it captures SI while SE is high and D while SE is low. The master latch is
transparent while CLK is low and the slave while CLK is high. Each latch has a
transmission gate at its input and a clocked inverter in its feedback, so the
slice has 8 clocked gates, 4 on CLK and 4 on CLKB. SE is inverted locally.

The 28 transistors are placed left to right in this order: output inverter, SE
inverter, scan mux, master latch and slave latch. The first gate is placed so
that the Q contact lands on stitch line B. Every device is W 0.42 except the
output inverter (nfet 0.65, pfet 1.0). The cell is 12.88 um wide (28 sites)
and has one tap column at its left edge.

.. list-table:: busk_sdff_1 ports
   :header-rows: 1
   :widths: 12 12 14 62

   * - Pin
     - Direction
     - Layer
     - Description
   * - D
     - input
     - li1
     - Data, near the left edge (x 0.145 to 0.315)
   * - SI
     - input
     - li1
     - Scan input, x 0.605 to 0.775, on stitch line A, where the stitch from the previous bit's Q lands
   * - SE
     - input
     - met2
     - Scan enable, SE spine
   * - CLK
     - input
     - met2
     - Clock, CLK spine
   * - CLKB
     - input
     - met2
     - Inverted clock, CLKB spine. It must be the complement of CLK.
   * - Q
     - output
     - li1
     - Data output, x 1.065 to 1.235, on stitch line B
   * - VPWR
     - inout
     - met1
     - Power rail along the top edge
   * - VGND
     - inout
     - met1
     - Ground rail along the bottom edge

The DE and RESET_B spines pass through the slice unconnected.

busk_clkdrv
-----------

The clock driver takes CK and drives CLK (equal to CK) and CLKB (the
complement of CK) onto the column's spines. An input inverter of 2 fingers
first regenerates the CK edge, so the two branches behind it do not depend on
the CK slew. The CLKB branch is two inverters of 2 and 4 fingers. The CLK
branch is an always-on transmission gate of 2 fingers followed by an inverter
of 4 fingers, so each branch has two stages. The pass gate's fingers are
W 0.42 because their gates are split between the rails. Its nfet gates are
tied to VPWR and its pfet gates to VGND, through li1 ties placed on rail
contacts. Every other device is wide (nfet 0.65, pfet 1.0).

The cell has 28 transistors in 24 sites (11.04 um). The CLK spine line is cut
in two. Its upper part carries CK into the driver, and its lower part carries
the driver's CLK output. A column mirrors the driver, so the CK part faces the
bottom end cap and the CLK part faces bit 0.

.. list-table:: busk_clkdrv ports
   :header-rows: 1
   :widths: 12 12 14 62

   * - Pin
     - Direction
     - Layer
     - Description
   * - CK
     - input
     - met2
     - Column clock, on the upper part of the CLK spine line (y 0.92 to 2.39)
   * - CLK
     - output
     - met2
     - Clock to the slices, on the lower part of the CLK spine line (y 0.33 to 0.78)
   * - CLKB
     - output
     - met2
     - Inverted clock to the slices, the whole CLKB spine
   * - VPWR
     - inout
     - met1
     - Power rail along the top edge
   * - VGND
     - inout
     - met1
     - Ground rail along the bottom edge

The SE, DE and RESET_B spines pass through the driver unconnected.

busk_endcap
-----------

The end cap closes a column at each end. It has the rails, one tap column (a
ptap to VGND and an ntap to VPWR), the nwell and the five spines, and no
device. Its spines carry no net of their own, so the column decides what each
one carries. In ``busk_sdff_1_col16`` the bottom end cap holds the CK, SE, DE
and RESET_B pins. The cell is 8.74 um wide (19 sites), the fewest sites that
keep the CLKB spine 0.14 um clear of the right edge. Its only ports are VPWR
and VGND.

Sign-off's original check does not compare a cell without devices, so the
project checks the end cap itself. ``python -m busk.original GDS CELL``
compares the cell with every cell of the kit's standard-cell GDS in diffusion
(diff and tap), poly and met1, in all eight orientations, and exits with 1 if
it equals one of them::

   busk_endcap: differs from all 446 kit cells in diffusion, poly and met1

Results
-------

The areas below are the figures printed by ``signoff run signoff/busk.toml``
of 2026-12-19 (``busk_sdff_1.area_um2=35.034 busk_clkdrv.area_um2=30.029
busk_endcap.area_um2=23.773``), in a CI run on a clean clone. The kit flop's
size and transistor count are read from the PDK's LEF and SPICE netlist under
``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd``.

.. list-table:: Cell size
   :header-rows: 1
   :widths: 34 18 10 16 22

   * - Cell
     - Size (um)
     - Sites
     - Area (um2)
     - Transistors
   * - busk_sdff_1
     - 12.88 x 2.72
     - 28
     - 35.03
     - 28
   * - busk_clkdrv
     - 11.04 x 2.72
     - 24
     - 30.03
     - 28
   * - busk_endcap
     - 8.74 x 2.72
     - 19
     - 23.77
     - 0
   * - sky130_fd_sc_hd__sdfxtp_1
     - 9.66 x 2.72
     - 21
     - 26.28
     - 32

The kit flop's 32 transistors include its own two clock inverters, which a
busk slice leaves to the column's driver. With its share of tap cells (about
1.6 %) the kit flop takes about 26.70 um2, so busk_sdff_1 is about 1.31 times
the kit flop. The plan's target for the slice is 27.1 um2, so the area is an
open item (``release:area:busk_sdff_1`` in ``signoff/pending``). The width
of the slice is set by:

- met1 over the latches, where all six routing tracks are taken over the
  master latch and pads on neighbouring tracks must stand 0.43 um apart;
- the diffusion break after the SE inverter;
- eight of the 18 gate columns, which hold a single device because the pfet
  and nfet stacks of the mux and of the feedback inverters take their gates in
  different orders.

The verdict of ``signoff run signoff/busk.toml`` of 2026-12-20 was
``SIGNOFF OPEN busk (not signed off): 11 passed; open: routed, spec; not
applicable: lock, goals``. ``doc/columns.rst`` gives the column's own results,
and ``doc/characterisation.rst`` the Liberty figures and the driver bench.

.. list-table:: Sign-off checks of the row cells, run of 2026-12-20
   :header-rows: 1
   :widths: 14 13 13 13 47

   * - Check
     - busk_sdff_1
     - busk_clkdrv
     - busk_endcap
     - Notes
   * - drc
     - pass
     - pass
     - pass
     - Density and antenna rules were not run.
   * - abutment
     - pass
     - pass
     - pass
     - 57 side-by-side junctions in 12 rows, and each cell above and below itself and a sample of the others
   * - lvs
     - pass
     - pass
     - pass
     - 28 devices and 8 ports (sdff), 28 devices and 5 ports (clkdrv), 0 devices and 2 ports (endcap), port order as configured
   * - pex
     - pass
     - pass
     - pass
     - Wiring capacitance only, because wire resistance is extracted only where ``parasitics = "rc"``
   * - lef
     - pass
     - pass
     - pass
     - Size, pins, and every piece of metal under a PIN or OBS
   * - original
     - pass
     - pass
     - not judged
     - Sign-off does not compare a cell without devices. ``python -m busk.original`` found busk_endcap different from all 446 kit cells, and ``release:original:busk_endcap`` stays in ``signoff/pending``.
   * - logic
     - pass
     - pass
     - no logic
     - Extracted netlist against the Verilog model at tt and ss, with CLK and CLKB driven as a pair for the flop. The end cap has no output.
   * - rebuilt
     - pass
     - pass
     - pass
     - Committed CDL, LEF, Verilog and sticks equal the rebuilt ones, and the committed Liberty agrees with the one just characterised within 1 %.
   * - routed
     - open
     - open
     - open
     - No routed block exists yet.
   * - liberty
     - pass
     - pass
     - pass
     - OpenSTA and Yosys read both files, and pins, area, conditions, senses and specify values agree with the other views.
   * - arcs
     - pass
     - pass
     - no arcs
     - 92 items at both corners: delays and slews within 5 % or 2 ps, constraints working at their values and failing 30 % short, capacitance, leakage and energy within a factor of 1.35.
   * - spec
     - no bench
     - open
     - no bench
     - The driver bench misses 10 of its 12 rows with the extracted column as its load (``busk:spec`` rows in ``signoff/pending``).

The lock and goals checks had nothing to judge, because there is no lock file
and the configuration has no goal.

Stick diagram
-------------

The layout of each cell is drawn from its stick diagram, which busk builds
from the Hdl21 netlist and a floorplan:

1. The floorplan (``PLANS`` in ``busk/sticks.py``) lists the gate columns from
   left to right, each a pfet instance, an nfet instance or both. Generation
   stops if a device of the netlist is not placed or the floorplan names one
   that the netlist lacks.
2. The source and drain of each device are swapped where that gives its
   diffusion row the fewest breaks.
3. Each diffusion contact is placed 0.26, 0.345 or 0.43 um from the gates
   beside it. Each gap is the narrowest that still lets every net route. The
   result depends on the order in which the gaps are narrowed, so eight fixed
   orders are tried (two sweeps and six shuffles with a fixed seed) and the
   narrowest cell is kept.
4. Each net that meets the devices in more than one place gets one met1 track
   from 1 to 6. A net whose split gates face both rows gets two tracks, joined
   by its p-to-n strap or by its spine. li1 carries every vertical connection
   from a contact, gate or pin to the track. Pads on neighbouring tracks must
   stand 0.43 um apart, because the 0.34 um track pitch leaves less than the
   met1 spacing between two pads.
5. Terminals of one net that stand closer than one mcon pitch (0.36 um) are
   joined by an li1 jumper with one mcon. A gate contact moves 0.085 um away
   from a strap that would stand too close to it, when the other side has
   room.
6. The width is rounded up to a whole number of sites.

The command writes the result as ``sticks/CELL.sticks``, reads that text back
and draws the layout from what it read, adding the rails, wells, implants,
hvtp, npc, tap, pin shapes and labels. The text is therefore the source of the
layout. ``build/svg/CELL.svg`` draws the same diagram.

The text holds one record per line. Lines starting with ``#`` are comments,
lengths are in um with three decimals, and ``-`` stands for an empty field.
Tracks count met1 pitches up from VGND.

.. list-table:: Records of a .sticks file
   :header-rows: 1
   :widths: 12 34 54

   * - Record
     - Fields
     - Meaning
   * - ``cell``
     - ``NAME width W height H``
     - The cell and its size. It is the first record, and there is only one.
   * - ``gate``
     - ``x pfet pnet pwidth ptrack nfet nnet nwidth ntrack padshift``
     - A gate column at x. For each row it gives the instance, its gate net, its width and the track of its gate contact, or four ``-`` for an empty row. ``padshift`` moves the gate contact by 0 or 0.085 either way.
   * - ``contact``
     - ``x row net width track``
     - A diffusion contact in row ``p`` or ``n``. Its width is that of the narrower device beside it. The track is ``-`` on a rail contact or where the net needs no met1.
   * - ``diff``
     - ``row x0 x1 width``
     - A diffusion rectangle in its row's band
   * - ``tie``
     - ``x net track``
     - An li1 tie from the net's rail to the track, which carries the rail to gates
   * - ``pin``
     - ``name x0 y0 x1 y1 track``
     - A data pin from the template and the track that its li1 reaches, or ``-`` when li1 alone joins it to its net
   * - ``wire``
     - ``net track x0 x1``
     - A met1 wire from the first to the last terminal of the net
   * - ``jumper``
     - ``net track x0 y0 x1 y1``
     - An li1 jumper over terminals of one net that stand close together. The track is that of the net's wire.
   * - ``via``
     - ``net spine x track``
     - A via1 from the net's track to the spine
   * - ``spine``
     - ``name net x y0 y1``
     - A met2 segment of the spine, with its net, or ``-`` for a spine that passes through unconnected. A spine line shared by two nets has two records.

The reader stops with the file name and line number on an unknown record, a
wrong number of fields, a length that is not a number, a track outside 1 to 6,
a row other than ``p`` or ``n``, a pad shift other than those above, a gate
without a device, or a record before the ``cell`` line.

Building and checking
---------------------

From the repository root, ``make`` creates the venv and builds every cell of
``spec/library.toml`` into ``build/``, and ``make check`` runs the tests and
sign-off. To build one cell, run for example:

.. code-block:: sh

   .venv/bin/busk --out build --slice sdff --drive 1

A build writes ``gds/``, ``sticks/``, ``svg/``, ``lef/``, ``verilog/`` and
``cdl/busk.cdl`` under the output folder. Generation is deterministic, and the
committed views in ``cdl/``, ``sticks/``, ``lef/`` and ``verilog/`` must equal
the rebuilt ones. After you change the generator, the template or the library,
copy them in with ``make views`` and commit them with your change. To check the
library, run sign-off on a fresh build:

.. code-block:: sh

   signoff run signoff/busk.toml

busk checks its inputs before it writes anything. A bad option, an unknown
slice, a drive that the slice does not have, or a template or library file
that does not load makes it exit with status 2 and print one line that starts
with ``busk:``, with nothing written:

.. code-block:: text

   $ .venv/bin/busk --slice sdff --drive 2 --out build
   busk: sdff has no drive X2

A file that cannot be written makes busk exit with status 1. Each file is
written beside its target and then renamed, so a failed write leaves the
earlier file whole.

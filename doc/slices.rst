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

Four row cells are built so far: the mux-scan flip-flop at X1 and X2 drive
(``busk_sdff_1`` and ``busk_sdff_2``), the column clock driver
``busk_clkdrv`` and the end cap ``busk_endcap``. They are tiled into the
columns ``busk_sdff_1_col16`` and ``busk_sdff_2_col16``, which
``doc/columns.rst`` describes.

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

The placement search puts the 28 transistors in 16 gate columns, left to
right: scan mux with the SE inverter, master latch, slave latch, output
inverter and, at the right edge, the slave inverter. Four columns hold a
single device and one is split. Poly bars join the gates of the two SE
devices beside the mux and of the output inverter and the slave feedback
inverter. The cell is 13.80 um wide (30 sites) and has one tap column at its
left edge. Q runs on met1 from the output inverter to stitch line B.

The clocked devices (both transmission gates and the clocked devices of both
feedback inverters) are W 0.42, because their gates are the clock load. The
data path is wider where it pays for setup and CLK to Q, as the table below
gives. The remaining devices are W 0.42.

.. list-table:: busk_sdff_1 device widths
   :header-rows: 1
   :widths: 40 30 30

   * - Devices
     - nfet W (um)
     - pfet W (um)
   * - scan mux, all eight
     - 0.50
     - 1.00
   * - master inverter (m1 to m2)
     - 0.60
     - 1.00
   * - slave inverter (s1 to s2)
     - 0.60
     - 1.00
   * - output inverter
     - 0.65
     - 1.00
   * - clocked devices, SE inverter, feedback data devices
     - 0.42
     - 0.42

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

busk_sdff_2
-----------

busk_sdff_2 is the same flip-flop at X2 drive. Its output inverter has two
fingers, each an nfet of W 0.65 um and a pfet of W 1.0 um, so the slice has
30 transistors. Every other device, the function and the ports are those of
busk_sdff_1, and its port table above applies unchanged.

The placement search is not run for X2. The generator takes the column order
that the search found for busk_sdff_1 and puts the second output finger in a
new gate column next to the first, then routes and narrows that one order as
it does the best orders of a search. In busk_sdff_1 the output inverter's Q
contact is followed by a diffusion break before the slave inverter. The
second finger shares the Q contact with the first and a rail contact with
the slave inverter, so it fills that break, and the cell keeps the 30 sites
(13.80 um) of busk_sdff_1. A poly bar joins the gates of both fingers to the
s2 gate of the slave feedback inverter, and Q runs on met1 track 5 from the
shared contact to stitch line B, as in busk_sdff_1.

.. list-table:: busk_sdff_2 against busk_sdff_1
   :header-rows: 1
   :widths: 46 27 27

   * - Figure
     - busk_sdff_1
     - busk_sdff_2
   * - Output inverter, nfet / pfet W (um)
     - 0.65 / 1.0
     - 2 x 0.65 / 2 x 1.0
   * - Transistors
     - 28
     - 30
   * - Gate columns
     - 16
     - 17
   * - Sites
     - 30
     - 30
   * - Area (um2)
     - 37.54
     - 37.54
   * - Generation, median of ``make bench-generate``
     - 13.3 s
     - 0.6 s
   * - CLK to Q, rise / fall, 0.04 ns slew and 6 fF, tt
     - 255 / 185 ps
     - 237 / 188 ps
   * - CLK to Q, rise / fall, 0.04 ns slew and twice the X1 load (12 fF), tt
     -
     - 260 / 202 ps
   * - CLK to Q, rise / fall, 0.04 ns slew and 6 fF, ss
     - 413 / 291 ps
     - 389 / 295 ps
   * - CLK and CLKB capacitance, tt
     - 4.34 / 4.28 fF
     - 4.34 / 4.28 fF

The CLK to Q figures are read from the committed Liberty of 2026-12-20
(commit 54c1373). busk_sdff_2's delay tables run at twice the X1 loads, so
its figures at 6 fF are interpolated along the load between its 4 and 12 fF
points. sky130_fd_sc_hd__sdfxtp_2 is 22 sites (10.12 x 2.72 um, 27.53 um2).
busk_sdff_2 takes busk_sdff_1's setup, hold and pulse width at the points
where the drive bench allows (``doc/characterisation.rst``). The X2 falling
edge at 6 fF is 3 ps slower than X1's. busk_sdff_2 was not sized on its own:
its slave inverter, sized for one output finger, drives two, which is the
likely cause, though no run has tried a wider slave inverter.

The placement search run on the X2 netlist itself, at the same effort, finds
no order that routes. In a library build busk_sdff_2 takes the order that
busk_sdff_1's search kept in the same run, so it costs well under a second.
Built alone (``busk --slice sdff --drive 2``) it runs busk_sdff_1's search
first. busk_sdff_1's sticks, GDS and LEF are byte-identical to those of the
build before busk_sdff_2 was added.

busk_clkdrv
-----------

The clock driver takes CK and drives CLK (equal to CK) and CLKB (the
complement of CK) onto the column's spines. An input inverter first
regenerates the CK edge, so the two branches behind it do not depend on the
CK slew. The CLKB branch is two inverters (clkb_pre and clkb). The CLK branch
is an always-on transmission gate (clk_pass) followed by an inverter (clk),
so each branch has two stages. The pass gate's nfet gates are routed to a
VPWR rail contact and its pfet gates to a VGND rail contact. Because those
gates are split between the rails, the pass gate's two widths must leave
1.075 um between its diffusions.

.. list-table:: busk_clkdrv stages
   :header-rows: 1

   * - Stage
     - Fingers
     - nfet W (um)
     - pfet W (um)
   * - in
     - 2
     - 0.65
     - 1.0
   * - clkb_pre
     - 2
     - 0.65
     - 1.0
   * - clkb
     - 5
     - 0.65
     - 1.0
   * - clk_pass
     - 4
     - 0.42
     - 0.6
   * - clk
     - 6
     - 0.5
     - 0.88

The stages are sized to balance the two branches on the extracted column
within the width of busk_sdff_1. The clkb_pre and CLKB nfets are wider than
the CLK nfets, so that CLKB's edges line up with those of CLK, which lag by
the pass gate. The CLK pull-ups are narrower than those of CLKB, because
CLK's rise follows ckb through the pass gate's nfets alone, while CLKB's fall
waits for clkb_pre to rise. The total gate width is 27.2 um.

The cell has 38 transistors in 19 gate columns and 30 sites (13.80 um). The
four pass-gate columns are split, and poly bars join the fingers of each of
the three inverters behind the input stage. The CLK spine line is cut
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
     - Column clock, on the upper part of the CLK spine line (y 1.94 to 2.39)
   * - CLK
     - output
     - met2
     - Clock to the slices, on the lower part of the CLK spine line (y 0.33 to 1.80)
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
of 2026-12-20 on commit 8164aa8, after the sdff's data path and the driver were
sized (``busk_sdff_1.area_um2=37.536 busk_clkdrv.area_um2=37.536
busk_endcap.area_um2=23.773``). The earlier hand-written column orders gave
28 sites for busk_sdff_1 and 24 for busk_clkdrv, and the placement search
with every data device at the minimum width gave 27 and 23. The kit flop's size and
transistor count are read from the PDK's LEF and SPICE netlist under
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
     - 13.80 x 2.72
     - 30
     - 37.54
     - 28
   * - busk_sdff_2
     - 13.80 x 2.72
     - 30
     - 37.54
     - 30
   * - busk_clkdrv
     - 13.80 x 2.72
     - 30
     - 37.54
     - 38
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
1.6 %) the kit flop takes about 26.70 um2, so busk_sdff_1 is about 1.41 times
the kit flop. The target for the slice is at most 21 sites (26.3 um2), so the
area is an open item (``release:area:busk_sdff_1`` in ``signoff/pending``).
The width of the slice is set by the router rather than by the devices:

- each net, or each half of a net, takes one met1 track or one li1 level over
  all of its terminals, so a long net holds its track across the cell;
- a gate contact beside a p-to-n strap of another net needs a contact gap of
  0.345 um, where 0.26 um would do beside a rail contact;
- orders with fewer diffusion breaks split more columns, and of those the
  router finds none that routes at 21 sites. The kit's own cells reach their
  density with bent poly and bent li1, which the stick diagram does not draw.

The verdict of ``signoff run signoff/busk.toml`` of 2026-12-20 on commit
8164aa8 was ``SIGNOFF OPEN busk (not signed off): 12 passed; open: spec; not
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
     - 28 devices and 8 ports (sdff), 38 devices and 5 ports (clkdrv), 0 devices and 2 ports (endcap), port order as configured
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
     - pass
     - pass
     - pass
     - ``busk_block`` uses every row cell as now drawn, and its GDS passes DRC and LVS.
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
     - The driver bench meets 5 of its 12 rows with the extracted column as its load and misses six slew rows and the fall skew at tt (``busk:spec`` rows in ``signoff/pending``).

The lock and goals checks had nothing to judge, because there is no lock file
and the configuration has no goal.

busk_sdff_2 was added after that run. In a trial run of ``signoff run
signoff/busk.toml --only
drc,abutment,lvs,pex,lef,original,logic,routed,liberty,arcs -j 3`` of
2026-12-20, with a Liberty holding busk_sdff_2 in ``lib/``, it passed every
check that it was given, as the table below lists. The whole ``signoff run
signoff/busk.toml`` of 2026-12-20 on commit 54c1373, with the committed
Liberty of both drives, passed the same checks, and the rebuilt and faults
checks too.

.. list-table:: Sign-off checks of busk_sdff_2, trial run of 2026-12-20
   :header-rows: 1
   :widths: 16 14 70

   * - Check
     - Result
     - Notes
   * - drc
     - pass
     - No violation in either deck
   * - abutment
     - pass
     - 84 side-by-side junctions in 14 rows, with busk_sdff_2 among the cells
   * - lvs
     - pass
     - 30 devices and 8 ports, port order as configured. Sign-off's area figure is 37.536 um2.
   * - pex
     - pass
     - 18.71 fF of wiring, against 18.57 fF in busk_sdff_1
   * - lef
     - pass
     - 13.80 by 2.72 um, 8 pins, all metal covered
   * - original
     - pass
     - It differs from all 1170 kit cells.
   * - logic
     - pass
     - 148 steps on Q agree with Liberty and Verilog at tt and ss, with CLK and CLKB driven as a pair
   * - liberty
     - pass
     - Pins, area, senses and specify values agree at both corners.
   * - arcs
     - pass
     - Delays and slews, constraints, capacitance, leakage and energy at both corners, as for busk_sdff_1
   * - rebuilt
     - pass
     - In a run with the same Liberty
   * - routed
     - pass
     - Bits 4 to 7 of ``busk_block`` are busk_sdff_2, and the block's GDS passes DRC and LVS (558 devices).

Sizing
------

The sdff's data path was sized on its extracted layout. ``python
benches/sdff_sizing.py`` draws busk_sdff_1 at each set of widths, extracts it
with ``signoff extract``, and measures it with the characterisation benches
with an ideal CLK and CLKB pair, 50 ps slews and 5 fF on Q. Setup plus CLK to
Q pairs the setup of a rising D with CLK to Q of a rising Q, and the same for
falling. The table is the run of 2026-12-20. Variants not listed give the
minimum width of 0.42 um. The plan's targets are 420 ps at tt and 720 ps at
ss for both data edges.

.. list-table:: Sizing of busk_sdff_1, extracted, ideal clock pair, 50 ps and 5 fF
   :header-rows: 1
   :widths: 30 8 12 14 14 14 8

   * - Widths (um)
     - Sites
     - Corner
     - CLK to Q, rise / fall (ps)
     - Setup of D, rise / fall (ps)
     - Setup plus CLK to Q (ps)
     - CLK / CLKB (fF)
   * - all 0.42
     - 27
     - tt
     - 278 / 253
     - 292 / 745
     - 571 / 998
     - 4.47 / 3.85
   * -
     -
     - ss
     - 485 / 432
     - 539 / 1349
     - 1023 / 1781
     - 4.42 / 3.81
   * - mux pfets 1.0
     - 29
     - tt
     - 286 / 262
     - 319 / 354
     - 606 / 617
     - 4.25 / 4.22
   * -
     -
     - ss
     - 500 / 442
     - 577 / 589
     - 1078 / 1032
     - 4.21 / 4.18
   * - mux pfets and master pfet 1.0
     - 30
     - tt
     - 248 / 258
     - 247 / 367
     - 494 / 625
     - 4.38 / 4.34
   * -
     -
     - ss
     - 407 / 432
     - 443 / 621
     - 850 / 1053
     - 4.34 / 4.30
   * - mux pfets 1.0, master and slave pfets 0.7
     - 29
     - tt
     - 274 / 211
     - 263 / 371
     - 537 / 582
     - 4.36 / 4.23
   * -
     -
     - ss
     - 463 / 339
     - 466 / 620
     - 928 / 959
     - 4.32 / 4.19
   * - mux pfets 1.0, both latch inverters 1.0 and 0.6
     - 30
     - tt
     - 252 / 185
     - 255 / 366
     - 507 / 551
     - 4.38 / 4.35
   * -
     -
     - ss
     - 407 / 290
     - 458 / 602
     - 864 / 892
     - 4.34 / 4.30
   * - as drawn: the same, with mux nfets 0.5
     - 30
     - tt
     - 252 / 185
     - 233 / 372
     - 485 / 557
     - 4.34 / 4.28
   * -
     -
     - ss
     - 407 / 290
     - 401 / 611
     - 808 / 901
     - 4.30 / 4.24

The falling D was the slow edge, because the mux output rose through two
stacked hvt pfets of 0.42 um. Widening them to 1.0 um halved that setup at
both corners. The latch inverters then set CLK to Q and the rising setup.
The clock pin capacitance stayed within 0.2 fF, because every clocked device
stays at 0.42 um. Three further runs of the same day, not in the script,
guided the choice. With the mux nfets at 0.73 um (the band's maximum) and
with the master nfet at 0.73 um, the generator found no placement that
routes.
Widening the master input gate's pfet to 0.7 um gained 4 ps of falling setup
and added 0.16 fF to CLK, so it stays at 0.42 um. The last variant costs
three sites over the minimum widths and still misses both targets. The
falling D's setup of 372 ps at tt is the part that misses, since CLK to Q is
within its 270 ps budget, and ``release:timing:busk_sdff_1`` stays open.

Wire capacitance
----------------

``python -m busk.wiring`` sums, for every net of an extracted slice, the
capacitors that Magic's extraction puts on it, counting a coupling capacitor
in full on both of its nets. Its total over the cell, each capacitor counted
once, is sign-off's ``CELL.wiring_fF``: on the netlists of ``signoff run
signoff/busk.toml`` of 2026-12-20 it gave 18.27 and 13.59 fF, where sign-off
reported ``busk_sdff_1.wiring_fF=18.274`` and ``busk_clkdrv.wiring_fF=13.585``.
These figures and the tables below are from the layouts before the sdff's data
path and the driver were sized. After the sizing, sign-off reported
``busk_sdff_1.wiring_fF=18.567`` and ``busk_clkdrv.wiring_fF=18.298`` (run of
2026-12-20 on commit 8164aa8).
Its tests check each sum against a hand sum of a small netlist in
``tests/cases/wiring/``. The tables compare the extraction
of commit cb63883, whose stick diagrams came from hand-written column orders
(``doc/wiring/before``), with ``signoff extract`` of the layouts that the
placement search draws (build of 2026-12-20). The nets of the spines that
carry no signal are left out.

.. code-block:: sh

   signoff extract signoff/busk.toml busk_sdff_1 busk_clkdrv
   .venv/bin/python -m busk.wiring build/extracted/busk_sdff_1.spice \
       build/extracted/busk_clkdrv.spice --before doc/wiring/before

.. list-table:: Wire capacitance of busk_sdff_1 (fF)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Net
     - Before
     - After
     - Change
   * - CLK
     - 2.36
     - 2.39
     - +0.03
   * - CLKB
     - 1.95
     - 1.78
     - -0.17
   * - D
     - 1.36
     - 1.26
     - -0.10
   * - Q
     - 0.48
     - 1.64
     - +1.16
   * - SE
     - 2.15
     - 1.62
     - -0.53
   * - SI
     - 1.69
     - 0.97
     - -0.72
   * - VGND
     - 7.68
     - 7.28
     - -0.40
   * - VPWR
     - 7.11
     - 7.29
     - +0.18
   * - m1
     - 1.29
     - 1.34
     - +0.05
   * - m2
     - 2.28
     - 0.89
     - -1.39
   * - master_fb_n
     - 0.02
     - 0.88
     - +0.86
   * - master_fb_p
     - 0.03
     - 0.05
     - +0.02
   * - mb
     - 1.61
     - 3.81
     - +2.20
   * - mux_n0
     - 0.02
     - 0.02
     - +0.00
   * - mux_n1
     - 0.05
     - 0.02
     - -0.03
   * - mux_p0
     - 0.05
     - 0.04
     - -0.01
   * - mux_p1
     - 0.02
     - 0.03
     - +0.01
   * - s1
     - 1.10
     - 1.59
     - +0.49
   * - s2
     - 3.43
     - 1.22
     - -2.21
   * - seb
     - 1.58
     - 1.61
     - +0.03
   * - slave_fb_n
     - 0.04
     - 0.04
     - +0.00
   * - slave_fb_p
     - 0.03
     - 0.01
     - -0.02

.. list-table:: Wire capacitance of busk_clkdrv (fF)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Net
     - Before
     - After
     - Change
   * - CK
     - 1.75
     - 2.18
     - +0.43
   * - CLK
     - 2.44
     - 1.34
     - -1.10
   * - CLKB
     - 1.34
     - 1.22
     - -0.12
   * - VGND
     - 7.42
     - 7.44
     - +0.02
   * - VPWR
     - 7.01
     - 6.79
     - -0.22
   * - ckb
     - 2.38
     - 2.06
     - -0.32
   * - clk_pre
     - 2.44
     - 2.12
     - -0.32
   * - clkb_pre
     - 2.08
     - 2.89
     - +0.81

The totals are 18.27 fF for busk_sdff_1 (18.55 fF
before) and 13.59 fF for busk_clkdrv (13.95 fF before).
In busk_sdff_1 the slave latch nodes s2 and m2 lost more than half their
wire, while mb, the master's input, runs from the mux at the left edge to
the master latch at the right and doubled.

Stick diagram
-------------

The layout of each cell is drawn from its stick diagram, which busk builds
from the Hdl21 netlist alone. No slice gives a column order. A slice gives
only hints: the nets to keep short (the clocks and the latch nodes), the x of
each spine, pin and stitch line that a net must reach, and that a row opening
on Q puts its first contact on stitch line B.

1. Placement (``busk/placement.py``) pairs each pfet with an nfet in a gate
   column and orders the columns. A column whose two gates differ is split:
   its poly is cut between the bands and each half has its own gate contact.
   A column may also hold one device where pairing would break the
   diffusion. The source and drain of each device are swapped where that
   gives its row the fewest breaks. Two searches propose orders, both with
   fixed seeds and counts:

   - Simulated annealing, eight times with weights drawn from fixed ranges
     (``PROFILE_RANGES``), 3,000 moves each. A move swaps, moves or reverses
     columns, or exchanges the pfets or nfets of two columns. An order is
     costed by its width (0.48 um a stack, 0.52 um a contact, 1.04 um a
     break), a first contact that is no rail, its split and single-device
     columns, the nets whose split gates face both rows, the nets crowding
     the met1 tracks and li1 levels at any x, and its wire spans, weighted
     three times on the short nets. Neighbouring gates of one net earn a
     bonus, because they share one gate contact. The best ten orders of each
     run are kept.
   - Each row is walked 24 times into chains of shared diffusion, and every
     pfet chain is aligned with every nfet chain by dynamic programming, at a
     cost for each split and each single-device column. The best 15 orders
     are kept.

2. Each kept order is routed with every contact gap at 0.43 um. The first
   contact stands at the tap, or right of the data pins where a strap would
   meet them. The orders that route are ranked by their width at the
   narrowest uniform gap (0.26 or 0.345 um) that still routes. The best four
   are narrowed gap by gap, and the narrowest cell is kept.
3. Routing (``busk/routing.py``) gives each net that meets the devices in
   more than one place a met1 track from 1 to 6, or an li1 level in the band
   between the diffusions. The li1 levels run at half the met1 pitch, from
   y = 0.68 to 2.21 um. li1 carries every vertical connection from a contact,
   gate or pin to its level. A net on a via (a spine or a stitch line) takes
   met1. A net whose split gates face both rows may instead run in two
   halves, one from the pfet side and one from the nfet side, joined at one
   of its straps or at its spine. A gate tied to VPWR or VGND is routed to
   one of the three nearest rail contacts of that supply. The search takes
   the net with the fewest choices left next, striking from the other nets
   every choice that no longer fits.
4. Gates of one net in neighbouring columns share one gate contact. A poly
   bar at the height of that contact joins them, so the other gates of the
   group have no contact and the band beside them stays free.
5. The width is rounded up to a whole number of sites.

A further drive of a slice (busk_sdff_2) has no search of its own, because
the drives differ only in the fingers of the output stage. Each of its
devices is matched by gate, source, drain and width with a device of the
first drive's order, and each finger left over is put in a new column beside
the last column of its stage, or before the first. Those orders are routed
and narrowed as in step 2, and the narrowest is kept. Where none routes, the
further drive is searched as the first drive is.

The rules that placement, routing and drawing share are one table,
``RULES`` in ``busk/rules.py``, each named by the kit's rule name. The
router applies li.3 between li1 of two nets, poly.2 between gate pads, m1.2
on one track and between pads on neighbouring tracks, licon.14 and licon.9
between a gate contact and the diffusion, and npc.2 with licon.4: the npc of
gate contacts closer than 0.27 um is drawn as the bounding box of their
group, which must stand 0.09 um clear of every diffusion licon.

The command writes the result as ``sticks/CELL.sticks``, reads that text back
and draws the layout from what it read, adding the rails, wells, implants,
hvtp, npc, tap, pin shapes and labels. The text is therefore the source of the
layout. ``build/svg/CELL.svg`` draws the same diagram.

The text holds one record per line. Lines starting with ``#`` are comments,
lengths are in um with three decimals, and ``-`` stands for an empty field.
Tracks count met1 pitches up from VGND, and ``liK`` is the li1 level at the
height of met1 track K / 2 (``li7`` is at y = 1.36 um).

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
     - A gate column at x. For each row it gives the instance, its gate net, its width and the track of its gate contact (``-`` where a poly bar serves the gate), or four ``-`` for an empty row. ``padshift`` moves the gate contact by 0 or 0.085 either way.
   * - ``contact``
     - ``x row net width track``
     - A diffusion contact in row ``p`` or ``n``. Its width is that of the narrower device beside it. The track is ``-`` on a rail contact or where the net needs no wire.
   * - ``link``
     - ``net x0 x1 y``
     - A poly bar at height y that joins the gates of one net from x0 to x1. Only one gate of the group has a gate contact.
   * - ``strap``
     - ``x net``
     - An li1 strap that joins the pfet and nfet contacts of the net at x. Contacts at one x without a strap record are drawn apart.
   * - ``diff``
     - ``row x0 x1 width``
     - A diffusion rectangle in its row's band
   * - ``pin``
     - ``name x0 y0 x1 y1 track``
     - A data pin from the template and the track that its li1 reaches, or ``-`` when li1 alone joins it to its net
   * - ``wire``
     - ``net track x0 x1``
     - A wire from the first to the last terminal of the net, on met1 or on an li1 level
   * - ``jumper``
     - ``net track x0 y0 x1 y1``
     - An li1 jumper over terminals of one net that stand close together. The track is that of the net's wire.
   * - ``via``
     - ``net spine x track``
     - A via1 from the net's met1 track to the spine or stitch line
   * - ``spine``
     - ``name net x y0 y1``
     - A met2 segment of the spine, with its net, or ``-`` for a spine that passes through unconnected. A spine line shared by two nets has two records.

The reader stops with the file name and line number on an unknown record, a
wrong number of fields, a length that is not a number, a track outside 1 to 6
or li3 to li12, a via on an li1 level, a gate of one net with two tracks,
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

   $ .venv/bin/busk --slice sdff --drive 4 --out build
   busk: sdff has no drive X4

A file that cannot be written makes busk exit with status 1. Each file is
written beside its target and then renamed, so a failed write leaves the
earlier file whole.

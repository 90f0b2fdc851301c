Characterisation
================

busk characterises its cells with its own ngspice benches and writes one
Liberty file per corner:

.. list-table::
   :header-rows: 1

   * - File
     - Corner
     - Supply
     - Temperature
   * - ``lib/busk__tt_025C_1v80.lib``
     - ``lay_tt_025C_1v80``
     - 1.80 V
     - 25 C
   * - ``lib/busk__ss_100C_1v60.lib``
     - ``lay_ss_100C_1v60``
     - 1.60 V
     - 100 C

Every figure comes from the netlist that ``signoff extract`` writes for the
cell, with the kit's models from ``libs.tech/combined``, so it is the same
netlist and the same models that sign-off simulates again. The Liberty holds
``busk_sdff_1``, ``busk_clkdrv`` and ``busk_endcap`` (area only). The column
has no Liberty of its own.

Running it
----------

``make`` characterises the whole library into ``build/lib`` after the layout
build, and ``make views`` copies the result into ``lib/`` and then writes the
Verilog models again from it. To characterise some cells only, from the GDS
and LEF already in ``build/``, use::

   make liberty CELLS=busk_sdff_1

which runs ``python -m busk.characterise --cells busk_sdff_1``. That run
writes the libraries with only the cells that you name, so use it while you
work on a cell. ``CORNERS`` and ``TABLES`` narrow it to some corners and
tables (for example ``TABLES="setup_D hold_D"``), and such a run writes no
Liberty, because a library needs every table. It also removes the stamp of the last full run, so the next
``make`` characterises the whole library again. The grids, the
corners, the search effort and the worker count are in
``spec/characterisation.toml``.

Each Liberty file is written to a temporary file beside it and renamed into
place, so a run that fails leaves the earlier file as it was.

Corners
-------

A corner name has four positions: general, process, temperature and supply.

.. list-table::
   :header-rows: 1

   * - Position
     - Values
     - Example
   * - general
     - ``sch`` (Hdl21 netlist) or ``lay`` (extracted netlist)
     - ``lay``
   * - process
     - a section of the kit's ``sky130.lib.spice``
     - ``tt``
   * - temperature
     - three digits and C, or n, two digits and C
     - ``025C``, ``n40C``
   * - supply
     - volts, ``v`` and two decimals
     - ``1v80``

A name with a wrong count of positions, an unknown general or process, or a
garbled temperature or supply is refused with one line that names it. The
models of a process are loaded by including each file of its section of
``sky130.lib.spice`` directly, because ngspice reads a ``.lib`` section about
15 times slower (7.7 s against 0.45 s on this machine).

Extraction gate
---------------

For each cell, the characteriser removes ``build/extracted/CELL.spice`` and
runs ``signoff extract signoff/busk.toml CELL``. Unless that command exits with
status 0 and reports that it wrote the netlist, characterisation stops with::

   busk: extraction gate: signoff extract did not match CELL (...), so no figure is written

before any simulation, so no figure is ever taken from a netlist of an earlier
run or from a layout that does not match its schematic. The fault
``dropped_contact_liberty`` of ``signoff/busk.toml`` leaves one licon out of
``busk_sdff_1`` and requires ``make liberty CELLS=busk_sdff_1
CORNERS=lay_tt_025C_1v80 TABLES=leakage`` to stop with that line. Every table
passes the gate first, so one table at one corner shows it, and sign-off's
clean run of the same command, without the patch, costs seconds rather than
a second characterisation of the whole cell.

Benches and runner
------------------

For each cell, ``build/char/CELL/xdut.spi`` includes the extracted netlist and
connects every port of its ``.subckt`` line to the bench node of the same
name. A port without a node, or a node without a port, stops the run. For each
corner, ``build/char/CELL/CORNER/bench.sp`` is the deck with the corner's model
files, temperature and supply, and it includes ``xdut.spi``.

Each table runs in one ngspice session in pipe mode, with one thread and a
folder of its own (``build/char/CELL/CORNER/TABLE/``). The session loads the
models once and then runs its points one after another, changing the sources
and the load with ``alter`` before each transient. A fixed count of sessions
(``workers`` in ``spec/characterisation.toml``) shares the cores. Any error
line from ngspice, a waveform file that is missing or cannot be read, or more
transients than a table may run, stops the table and the whole run. It is never
read as a failing point of a search.

Tables
------

Inputs are straight ramps. The slew of a ramp is its 20 to 80 % time, so the
ramp takes slew / 0.6 from rail to rail. Delays are taken at 50 %, slews from
20 to 80 %, like the library's thresholds.

.. list-table::
   :header-rows: 1
   :widths: 22 56 22

   * - Table
     - Definition
     - Grid
   * - CLK to Q delay and slew
     - slowest of the four side states of D, SI and SE for each output edge
     - 5 CLK slews x 5 loads
   * - setup and hold of D, SI and SE
     - least margin at which the flop captures cleanly, with its CLK to Q at most 10 % over the delay with the data 3 ns away, worst over the side states
     - 2 CLK slews x 2 data slews, each data edge
   * - CLK pulse width, high and low
     - least 50 % to 50 % width with the same capture rule, worst over the 12 data edges that change Q
     - 2 CLK slews
   * - pin capacitance
     - charge into the pin over the swing, mean over the states that hold Q
     - CLK slew 0.04 ns
   * - internal energy
     - VPWR energy less leakage, and less the load's C V\ :sup:`2` on a rising output
     - as the table it belongs to
   * - leakage
     - power of all sources in each of the 32 states of CLK, D, SI, SE and Q, after 1 ms with gmin 1e-15
     - one point per state
   * - CK to CLK and CK to CLKB
     - both outputs loaded alike
     - 5 CK slews x 5 loads

The grids are:

.. list-table::
   :header-rows: 1

   * - Grid
     - Values
   * - input slews
     - 0.01, 0.04, 0.15, 0.5, 1.5 ns
   * - constraint slews
     - 0.04, 0.5 ns
   * - X1 output loads (an X2 slice takes twice each)
     - 0.5, 2, 6, 20, 60 fF
   * - driver output loads
     - 5, 20, 50, 100, 200 fF

A constraint passes where the flop captures cleanly and CLK to Q grows by at
most 10 % over a capture with the data edge 3 ns away. The search works on
the margin ``1/0.1 - 1/e``, where e is that growth as a fraction. A growth
that rises as 1/(x - c) towards the point c where capture fails makes the
margin a straight line in x, so a secant step lands close to the crossing. A
growth under a third or over three times the 10 % counts as a pass or a fail
with no slope, because far from the crossing the growth does not follow that
curve (``busk.measure.pushout_margin``).

The search (``busk.measure.converge``):

1. starts from a prediction: a point of the same table already found, moved by
   the steps seen between the levels of each factor in which it differs (edge,
   side state or data edge, clock slew, data slew). A start whose steps are not
   all known is only a guess, and its first step is 80 ps instead of 20 ps;
2. takes its first step along the slope that the previous search ended with,
   where the start's margin is finite, and otherwise steps outward with a
   doubling step until it has seen a pass and a failure, taking secant steps
   once two finite margins lie on one side;
3. closes the bracket by secant steps on the two finite margins nearest zero,
   aiming each just past the estimate so that the next probe can close it,
   and bisects after three probes in a row that each leave more than half
   of the bracket.

It ends with a pass and a failure at most 1 ps apart, both simulated, and the
Liberty value is the passing end. It stops with an error if it finds no pass
and failure within plus or minus 3 ns.

CLKB is modelled as an input with its own capacitance. In sign-off CLK and
CLKB are declared a complementary pair, and every bench here drives them
together.

Drives that share tables
------------------------

Drives of one flop kind differ only in the output inverter, after the slave
latch, so a further drive may take the first drive's setup, hold and pulse
width tables. busk_sdff_2 takes busk_sdff_1's. Its tables wait for busk_sdff_1's
table of the same name at the same corner, and then the drive bench
(``busk.characterise.shared_table``) runs busk_sdff_2 at each point:

1. one capture with the data edge 3 ns away in each side state (or data
   edge, for the pulse width), which sets the 10 % push-out bound;
2. a capture at busk_sdff_1's last passing value in every side state, which
   must all pass;
3. a capture at busk_sdff_1's last failing value, 1 ps below, starting with
   busk_sdff_1's worst side state, until one fails.

If every capture in step 2 passes and one in step 3 fails, busk_sdff_2's own
search would end with the same pass and failure, so the value is the same to
the search's 1 ps, and it is taken. Otherwise busk_sdff_2 is searched itself
at that point, starting from the runs already made. Sign-off's arcs check
still simulates each drive's own constraints. The bench prints one line for
each point, for example::

   busk_sdff_2 lay_tt_025C_1v80 setup_D rising D, clock 0.04 ns, data 0.04 ns:
   busk_sdff_1 passes at 232.8 ps and fails at 231.8 ps; here at 232.8 ps
   CLK to Q +9.7% and at 231.8 ps no capture, so shared

If busk_sdff_1 is not characterised in the same run, as with ``make liberty
CELLS=busk_sdff_2``, busk_sdff_2 is searched itself at every point. Output
loads scale with the drive: busk_sdff_2's delay tables run at 1, 4, 12, 40 and
120 fF.

Results
-------

The figures below are read from ``lib/`` as written by
``python -m busk.characterise`` in the ``make views`` run of 2026-12-20 after
the slice and the driver were sized (commit 8164aa8). They are taken at the
grid point nearest the plan's 50 ps and 5 fF (0.04 ns slew and 6 fF load,
with setup and hold at 0.04 ns on both pins, and the driver at 50 fF).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - CLK to Q, rise / fall
     - 255 / 185 ps
     - 412 / 291 ps
   * - Q slew, rise / fall
     - 106 / 52 ps
     - 148 / 79 ps
   * - setup of D, rising / falling
     - 233 / 367 ps
     - 401 / 607 ps
   * - hold of D, rising / falling
     - -124 / -202 ps
     - -189 / -314 ps
   * - setup of SE, rising / falling
     - 424 / 377 ps
     - 696 / 623 ps
   * - CLK pulse width, high / low
     - 153 / 204 ps
     - 256 / 356 ps
   * - capacitance of CLK / CLKB
     - 4.34 / 4.28 fF
     - 4.30 / 4.24 fF
   * - capacitance of D / SI / SE
     - 2.51 / 3.17 / 4.20 fF
     - 2.47 / 3.14 / 4.11 fF
   * - leakage, mean of 32 states
     - 14.8 pW
     - 37.5 pW
   * - CK to CLK, rise / fall, 50 fF
     - 200 / 295 ps
     - 311 / 455 ps
   * - CK to CLKB, rise / fall, 50 fF
     - 308 / 235 ps
     - 440 / 357 ps
   * - capacitance of CK
     - 7.19 fF
     - 7.09 fF

The narrowest clock pulse is searched over every data edge that changes Q (12
cases of D, SI and SE), and the widest of them is written. Before the sizing
it was searched for one edge of D only, and sign-off's arcs check found the
low pulse too short when SI was captured: the table gave 146.9 ps at tt and
the cell still failed at 154.2 ps.

Sign-off's arcs check simulated 92 items of these libraries again in
``signoff run signoff/busk.toml`` of 2026-12-20 on commit 8164aa8, and
all passed: each delay and slew within 5 % or 2 ps, each constraint working at
its value and failing 30 % short of it, and capacitance, leakage and energy
within a factor of 1.35.

Cross-checks of the figures
---------------------------

Sign-off simulates delays and slews again within 5 %, but it judges setup,
hold, pulse width, pin capacitance, leakage and internal energy only loosely.
``tests/test_crosscheck.py`` checks one point of each of these figures in the
tt Liberty against a second method, with plain ngspice decks from
``tests/cases/crosscheck/`` that share no code with the characteriser, or
against a hand sum. It runs in pytest in about 20 s on one core, on the
netlists in ``build/extracted``. The table gives the values that
``pytest -s tests/test_crosscheck.py`` printed on the build of 2026-12-20 on
commit 8164aa8, after the slice and the driver were sized, against the
Liberty of the same build.

A constraint passes the check when the flop captures cleanly 5 ps above the
Liberty value in every side state and fails 10 ps below it in at least one.
These margins are far smaller than the 134 ps between the rising and falling
setup of D and than half of any value checked, so a swapped edge, a wrong sign
or a factor of 2 fails the test.

.. list-table::
   :header-rows: 1

   * - Figure
     - Point
     - Liberty
     - Second method
     - Its value
     - Tolerance
   * - setup of D, rising
     - CLK and D slew 0.04 ns
     - 232.5 ps
     - transient, SI low and high
     - clean at +5 ps, late at -10 ps
     - +5 ps pass, -10 ps fail
   * - setup of D, falling
     - CLK and D slew 0.04 ns
     - 366.9 ps
     - the same
     - clean at +5 ps, late at -10 ps
     - +5 ps pass, -10 ps fail
   * - hold of D, rising
     - CLK and D slew 0.04 ns
     - -124.4 ps
     - the same
     - clean at +5 ps, late at -10 ps
     - +5 ps pass, -10 ps fail
   * - CLK pulse width, high
     - CLK slew 0.04 ns
     - 152.5 ps
     - transient
     - clean at +5 ps, late at -10 ps
     - +5 ps pass, -10 ps fail
   * - capacitance of D
     - mean over states
     - 2.510 fF
     - AC at 1 MHz
     - 2.517 fF
     - 20 %
   * - capacitance of D
     - mean over states
     - 2.510 fF
     - hand sum
     - 2.789 fF
     - 25 %
   * - capacitance of CLK
     - mean over states
     - 4.337 fF
     - AC, CLKB in antiphase
     - 4.311 fF
     - 20 %
   * - capacitance of CLK
     - mean over states
     - 4.337 fF
     - hand sum
     - 4.941 fF
     - 25 %
   * - capacitance of CK (busk_clkdrv)
     - both edges
     - 7.187 fF
     - AC
     - 5.806 fF
     - 20 %
   * - capacitance of CK (busk_clkdrv)
     - both edges
     - 7.187 fF
     - hand sum
     - 6.375 fF
     - 25 %
   * - leakage, !CLK&D&!SE&!SI&!Q
     - settled state
     - 14.30 pW
     - DC operating point with .nodeset, gmin 1e-15
     - 14.29 pW
     - 10 %
   * - leakage, !CLK&D&!SE&!SI&Q
     - settled state
     - 10.12 pW
     - the same
     - 10.12 pW
     - 10 %
   * - CLK to Q rise energy
     - 0.04 ns, 2 fF
     - 27.29 fJ
     - transient, VPWR charge less C V\ :sup:`2`
     - 26.92 fJ
     - 10 %

The AC analysis holds the pin's first inner node at a rail, so it leaves out
the Miller charge that a full swing moves through the overlap. At CK that
charge goes to the inverter output ``ckb``. It was about 0.75 fF in the layout
before the placement search and was not measured again for the present one,
whose AC value at CK is 19.2 % under the Liberty, close to the 20 % that the
test allows. The hand sum takes every gate
at W L Cox (8.32 fF/um2 for nfet_01v8 and 8.16 fF/um2 for pfet_01v8_hvt, from
the oxide thickness of the tt models) and adds the extracted wiring on the
net. It leaves out overlap and Miller charge and overstates the clock's pass
gates, whose channel forms for part of the swing only. For these reasons the
AC comparison allows 20 % and the hand sum 25 %, and both still catch a factor
of 2.

Clock capacitance by integrated charge
--------------------------------------

The clock pin capacitance in the Liberty is checked by a second bench,
``benches/clock_capacitance.py``, which sign-off runs as the command benches
``cap_sdff_1``, ``cap_sdff_2`` and ``cap_clkdrv`` of ``signoff/busk.toml`` at
both corners, on the netlists that it extracts. The bench shares no code with
the characteriser. It writes its own deck, lets ngspice integrate the source
current with ``.meas tran ... integ``, and reads the Liberty with
``busk.libread``, which the characteriser does not use.

For a slice, CLK and CLKB are driven together by straight ramps in antiphase,
because the two spines couple and that charge moves through twice the swing.
One copy of the slice is placed for each state of its data inputs (eight for
sdff), with Q open, and all copies share the clock sources. After a fast edge
that sets the state, CLK falls and then rises with the 0.04 ns slew at which
the characteriser takes its pin capacitance. The charge of each source is
integrated over 1 ns from the start of each edge and divided by the swing and
by the number of copies. The driver's CK is switched in the same way, with
5 fF on CLK and on CLKB. Each row compares the mean of the rising and falling
edge with the Liberty's ``capacitance`` and must lie within 10 %.

The bench also sums the gate and wiring capacitance of each clock net from the
extracted netlist, in the same way as the hand sum above, with the wiring to
the opposite clock counted twice. The row ``cap_sdff_1_clk_hand`` holds the
hand sum of busk_sdff_1's CLK within 25 % of the integrated charge.

.. list-table:: Clock pin capacitance, CI run of commit 5972d80 (fF)
   :header-rows: 1
   :widths: 26 10 16 16 14 18

   * - Pin
     - Corner
     - Liberty
     - Integrated
     - Ratio
     - Hand sum
   * - busk_sdff_1 CLK
     - tt
     - 4.337
     - 4.334
     - 0.9993
     - 4.941
   * - busk_sdff_1 CLK
     - ss
     - 4.298
     - 4.295
     - 0.9993
     - 4.941
   * - busk_sdff_1 CLKB
     - tt
     - 4.276
     - 4.273
     - 0.9994
     - 4.878
   * - busk_sdff_1 CLKB
     - ss
     - 4.235
     - 4.232
     - 0.9993
     - 4.878
   * - busk_sdff_2 CLK
     - tt
     - 4.337
     - 4.334
     - 0.9994
     - 4.941
   * - busk_sdff_2 CLK
     - ss
     - 4.298
     - 4.295
     - 0.9993
     - 4.941
   * - busk_sdff_2 CLKB
     - tt
     - 4.276
     - 4.274
     - 0.9994
     - 4.879
   * - busk_sdff_2 CLKB
     - ss
     - 4.235
     - 4.232
     - 0.9994
     - 4.879
   * - busk_clkdrv CK
     - tt
     - 7.187
     - 7.186
     - 0.9998
     - 6.376
   * - busk_clkdrv CK
     - ss
     - 7.086
     - 7.080
     - 0.9991
     - 6.376

Every pin agrees with the Liberty within 0.1 %, far inside the 10 % of the
rows. The hand sum of busk_sdff_1's CLK lies 14.0 % over the integrated charge
at tt and 15.0 % at ss, within the 25 % of ``cap_sdff_1_clk_hand``, and it
uses the typical oxide at both corners. The hand sum of CK lies 11.3 % under,
because it leaves out the Miller charge of the input inverter's overlap.

You can run the bench by hand on the netlist of ``signoff extract``, with the
kit's combined model library loaded by ``.lib``::

   signoff extract signoff/busk.toml busk_sdff_1
   PYTHONPATH=. .venv/bin/python benches/clock_capacitance.py busk_sdff_1 --corner lay_ss_100C_1v60

It prints the integrated, listed and hand-summed figures of each pin and a
last line such as ``capacitance: busk_sdff_1 at lay_ss_100C_1v60: PASS``, and
exits with status 1 when a pin lies outside 10 %.

CLKB moves against CLK, so the charge that CLKB takes while CLK rises belongs
to CLKB's falling edge. The characteriser had filed it under CLKB's rising
edge, which swapped CLKB's ``rise_capacitance`` and ``fall_capacitance`` in
the Liberty by about 0.3 %. The bench's per-edge figures showed the swap in
a run by hand at ``lay_tt_025C_1v80`` on the build of commit 71687a4 (CLKB
rising 4.270 fF and falling 4.277 fF against 4.283 and 4.270 fF listed). The
pins table now names each CLKB edge by its own sense
(``tests/test_characterise.py``), and the Liberty of commit e9f42a3 lists
4.270 and 4.283 fF. A swap this small is far inside the 10 %
rows, so only the per-edge figures that the bench prints show it.

Kit reference and clock report
------------------------------

``make kit-reference`` measures ``busk_sdff_1`` beside
``sky130_fd_sc_hd__sdfxtp_1`` at both corners, with 50 ps slews and 5 fF on Q,
and runs the extracted column ``busk_sdff_1_col16`` behind its clock driver. It
writes two reports, ``doc/kit_reference.rst`` and ``doc/clock_report.rst``,
which are generated and committed and must not be edited by hand. It needs the
layout build and runs three ngspice sessions at once, which you can change with
``WORKERS``:

.. code-block:: sh

   make kit-reference WORKERS=2

Before it writes a report, the run checks two of its own figures and stops with
an error if either disagrees. The setup of D for a falling edge at tt is found
again by stepping the data edge in whole 5 ps steps, and it must agree with the
search within one step plus the search's resolution. busk's clock energy with
data held must lie within 10 % of (C_CLK + C_CLKB) VDD^2 from its measured pin
capacitances. The kit flop's ratio is printed only, because the kit flop
buffers its clock inside the cell.

The table sums up the two reports at 50 ps and 5 fF, before the sizing (the
run on commit 3275905, with every data device of the slice at 0.42 um and the
23-site driver) and after it (the run on commit 335c211). The plan's targets
are 420 ps at tt and 720 ps at ss for setup plus CLK to Q, and 30 fJ per bit
at tt for the column's clock energy with data held.

.. list-table:: busk_sdff_1 and its column beside sdfxtp_1
   :header-rows: 1

   * - Figure
     - sdfxtp_1 tt
     - before, tt
     - after, tt
     - sdfxtp_1 ss
     - before, ss
     - after, ss
   * - setup plus CLK to Q, rising D (ps)
     - 456
     - 571
     - 485
     - 786
     - 1023
     - 808
   * - setup plus CLK to Q, falling D (ps)
     - 529
     - 998
     - 557
     - 881
     - 1781
     - 901
   * - clock energy per bit, data held (fJ)
     - 48.6
     - 40.1
     - 44.4
     - 38.5
     - 31.5
     - 35.0
   * - clock energy per bit, data toggling (fJ)
     - 97.5
     - 99.1
     - 112.1
     - 76.6
     - 74.9
     - 88.0
   * - CK to Q of bit 15 in the column, rise / fall (ps)
     -
     - 558 / 572
     - 540 / 455
     -
     - 914 / 926
     - 854 / 724

The sizing brought setup plus CLK to Q within 7 % of the kit flop's but not
to the targets, and the wider driver raised the column's clock energy. Both
stay open (``release:timing:busk_sdff_1``, ``release:energy:busk_sdff_1``).

CI reruns one point of the report. ``tests/test_kit_reference.py`` measures the
kit flop's clock energy with data held at tt and fails if it lies more than 2 %
from the committed figure, or if the report or the figure is missing or cannot
be read. Run ``make kit-reference`` again and commit both reports whenever the
slice, the driver, the column or the benches change.

Time
----

Every table prints its transients and the seconds of its session when it
ends, and the run ends with the sums per table, per cell and in all::

   busk_sdff_1 lay_tt_025C_1v80 setup_D: 96 transients in 45.8 s
   cost: busk_sdff_1 setup_D: 194 transients, 93 s over 2 corners
   cost: busk_sdff_1: 2619 transients, 1311 s
   cost: all: 4658 transients, 2416 s of one-thread sessions

The table gives both corners of each table in two CI runs on this machine's
8 cores, with 8 workers: before the secant search and the drive bench (commit
9bf913f, which had no busk_sdff_2) and after them (commit bbac814). The seconds
are those of each session while the others ran beside it, so they add up to
more than the core time. The transients are exact.

.. list-table:: Transients and session seconds of each table, both corners together
   :header-rows: 1

   * - Cell
     - Table
     - Before: CI run of 9bf913f
     - After: CI run of bbac814
   * - busk_sdff_1
     - clock_to_q
     - 200, 171 s
     - 200, 168 s
   * - busk_sdff_1
     - pins
     - 320, 103 s
     - 320, 109 s
   * - busk_sdff_1
     - leakage
     - 64, 10 s
     - 64, 11 s
   * - busk_sdff_1
     - pulse
     - 669, 284 s
     - 667, 315 s
   * - busk_sdff_1
     - setup_D
     - 339, 161 s
     - 194, 93 s
   * - busk_sdff_1
     - hold_D
     - 346, 190 s
     - 198, 111 s
   * - busk_sdff_1
     - setup_SI
     - 338, 154 s
     - 198, 94 s
   * - busk_sdff_1
     - hold_SI
     - 348, 178 s
     - 208, 117 s
   * - busk_sdff_1
     - setup_SE
     - 432, 197 s
     - 280, 132 s
   * - busk_sdff_1
     - hold_SE
     - 430, 210 s
     - 290, 161 s
   * - busk_sdff_1
     - all tables
     - 3486, 1658 s
     - 2619, 1311 s
   * - busk_sdff_2
     - clock_to_q
     - not built
     - 200, 182 s
   * - busk_sdff_2
     - pins
     - not built
     - 320, 97 s
   * - busk_sdff_2
     - leakage
     - not built
     - 64, 10 s
   * - busk_sdff_2
     - pulse
     - not built
     - 447, 220 s
   * - busk_sdff_2
     - setup_D
     - not built
     - 130, 71 s
   * - busk_sdff_2
     - hold_D
     - not built
     - 125, 77 s
   * - busk_sdff_2
     - setup_SI
     - not built
     - 125, 70 s
   * - busk_sdff_2
     - hold_SI
     - not built
     - 138, 91 s
   * - busk_sdff_2
     - setup_SE
     - not built
     - 224, 121 s
   * - busk_sdff_2
     - hold_SE
     - not built
     - 210, 131 s
   * - busk_sdff_2
     - all tables
     - not built
     - 1983, 1068 s
   * - busk_clkdrv
     - pins
     - 6, 2 s
     - 6, 3 s
   * - busk_clkdrv
     - arcs
     - 50, 29 s
     - 50, 34 s
   * - busk_clkdrv
     - all tables
     - 56, 31 s
     - 56, 37 s

The secant search took 39 % fewer transients over busk_sdff_1's setup and hold
tables (1368 against 2233). The pulse table is searched over 12 data edges
whose widths differ by up to 50 ps between neighbours, so its starts are poor
and it saves nothing. busk_sdff_2's constraint tables took busk_sdff_1's value
at 39 of 104 points (37 %) and cost 952 transients against busk_sdff_1's 1368;
at the other points busk_sdff_2 passes or fails 1 ps away from busk_sdff_1,
because its stronger output stage loads the slave latch. The delay, pin and
leakage tables, 584 transients a flop, are not shared.

Characterisation took 383 s on 8 cores in the CI run of bbac814 and 1154 s on
2 cores in the CI run of 5e2651e (``taskset -c 0,1``), against 254 s and 605 s
for busk_sdff_1 and the driver alone before. The 1154 s are about 2308 s of
core time, which is over the plan's 18 minutes on 2 cores for the whole release,
so ``release:budget:characterisation`` stays open. The README projects the
whole first release from that run.

Model loading and the two searches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/characterisation_cost.py`` checks the two choices that save most
time, at one point of each table kind of busk_sdff_1 and busk_clkdrv at tt. It
runs each table once with the corner's model files included directly, as
characterisation does, and once with the kit's ``.lib ... tt`` section, and
every figure must be the same. It then runs the setup, hold and pulse point by
the secant search and by the bisection from a 20 ps step that the secant
search replaced, and the two must end within 1 ps. It exits with status 1 and
names each figure that differs. Run it after ``make build/built``::

   PYTHONPATH=. .venv/bin/python benches/characterisation_cost.py --workers 4

The run of 2026-12-20 on commit 8b5c7c7 (4 workers) printed the tables
below and ended with status 0. Every figure was the same to the last printed
digit both ways, and loading the models took under 1 s against 7 to 10 s.

.. list-table:: One point of each table kind, tt, models loaded two ways
   :header-rows: 1

   * - Cell
     - Table
     - Figures
     - Load, files included (s)
     - Load, ``.lib`` section (s)
     - Largest relative difference
   * - busk_sdff_1
     - clock_to_q
     - 12
     - 0.5
     - 7.2
     - 0
   * - busk_sdff_1
     - pins
     - 40
     - 0.6
     - 7.2
     - 0
   * - busk_sdff_1
     - leakage
     - 32
     - 0.6
     - 7.1
     - 0
   * - busk_sdff_1
     - setup_D
     - 2
     - 0.4
     - 7.3
     - 0
   * - busk_sdff_1
     - hold_D
     - 2
     - 0.4
     - 8.3
     - 0
   * - busk_sdff_1
     - pulse
     - 2
     - 0.4
     - 8.1
     - 0
   * - busk_clkdrv
     - arcs
     - 24
     - 0.4
     - 9.5
     - 0
   * - busk_clkdrv
     - pins
     - 4
     - 0.5
     - 7.3
     - 0

.. list-table:: The same points by the secant search and by bisection, tt, 0.04 ns slews
   :header-rows: 1

   * - Table
     - Edge or pulse
     - Secant (ps)
     - Bisection (ps)
     - Transients of the table, secant / bisection
   * - setup_D
     - D rising
     - 232.8
     - 232.5
     - 27 / 44
   * - setup_D
     - D falling
     - 367.6
     - 366.9
     - 27 / 44
   * - hold_D
     - D rising
     - -123.9
     - -124.4
     - 27 / 41
   * - hold_D
     - D falling
     - -201.1
     - -201.9
     - 27 / 41
   * - pulse
     - high
     - 152.8
     - 152.5
     - 195 / 270
   * - pulse
     - low
     - 203.7
     - 203.7
     - 195 / 270

Each search ends with a pass and a failure at most 1 ps apart, so two searches
of the same point may end up to 1 ps apart, as here. Over the whole library
the secant search moved no constraint of busk_sdff_1 by more than 0.92 ps
from the Liberty of commit 9bf913f, and changed no other figure.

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
files, temperature and supply, and it includes ``xdut.spi``. A flop has a
second deck beside it, ``bench_state.sp``, which also sets each internal net of
the extracted netlist and Q at the start of a transient (see Starting states).

Each table runs in one ngspice session in pipe mode, with one thread and a
folder of its own (``build/char/CELL/CORNER/TABLE/``). The session loads the
models once and then runs its points one after another, changing the sources
and the load with ``alter`` before each transient. A fixed count of sessions
(``workers`` in ``spec/characterisation.toml``) shares the cores. Any error
line from ngspice, a waveform file that is missing or cannot be read, or more
transients than a table may run, stops the table and the whole run. It is never
read as a failing point of a search.

Starting states
---------------

Each flop transient starts from the state that clocking it in leaves, and that
state includes the nets that float while the clock holds them, such as the
inner nodes of the clocked inverters and the mux stacks. Their charge depends
on what the flop last did. A transient that started from a plain operating
point, with only the four latch nets set, moved hold by up to 3.8 % and the
energies by up to 2 % in a trial run.

So each way of clocking a state in is simulated once, on ``bench.sp`` from its
own operating point: the fast clock pulse and data edges that set the state,
then 2 ns of rest. The level of every internal net and of Q at its end is kept,
and every transient that starts from that state runs on ``bench_state.sp``,
where ``alterparam`` and ``reset`` load those levels into the deck's ``.ic``
line. The measured edges then start 50 ps after time zero, where before they
followed the same clocking in inside each transient. Every transient checks
that Q starts at the level that was set, and a history whose waveform lacks a
net stops the table.

.. list-table::
   :header-rows: 1

   * - Table
     - State clocked in once
     - Shared by
   * - CLK to Q
     - for a rising Q, the falling state clocked in and the rising state on the open master; for a falling Q, the rising state clocked in after that and the falling state on the open master
     - every slew and load of the state pair
   * - setup and hold
     - the state before the data edge (for hold, after the state that the edge returns to)
     - every slew of the pin, edge and side state
   * - pulse width
     - the state before the pulse, with the master open or closed on the new data
     - both slews of the data edge and level
   * - pin capacitance and energy
     - none: each transient clocks its state in, as before
     -
   * - leakage
     - none: each state runs as before, 1 ms after it is clocked in
     -

The pin table gained nothing from set states, because its windows and not
its 1.4 ns of clocking in take the time: in a pair of runs on 2026-12-21 it
took 104 CPU-s for busk_sdff_1 at both corners against 97 CPU-s before. Running every slew of a state in one transient, after one
clocking in, took a fifth of the transients and about a third less time, but
moved the data pins' rise energy by up to 15 % and the clock pins' energies
by far more, because the floating nets keep the charge of the slew before. So
the pin table runs one transient for each pin, state, clock level and slew, as
before. The leakage table already runs one transient for each state.

The nets are read from the extracted subcircuit (``busk.characterise.internal_nets``),
so the deck follows the layout. A netlist whose nets are not known, such as
the kit flop of ``make kit-reference``, runs the older benches, which clock
the state in inside every transient.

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

Each entry of a setup, hold or pulse table is the worst of its cases: the side
states of the other data pins for setup and hold, and the 12 data edges that
change Q for the pulse width. The case predicted worst is searched first.
Every other case is then run once at that case's pass, and a pass there shows
that its own least pass lies no higher, so only a case that fails there is
searched itself, from that run (``busk.characterise.worst_case``).

The search (``busk.measure.converge``) probes only whole multiples of the 1 ps
resolution, so it ends with the least passing multiple and the failure 1 ps
below it, whatever path led there. It:

1. starts at the multiple just above the predicted crossing;
2. steps towards the other side along the margin's slope at the nearest point
   already found, where the start's margin is finite, or by secant steps once
   two finite margins are known, and otherwise by a doubling step of 4 ps
   (80 ps when the start is only a guess);
3. closes the bracket at the multiples beside the estimated crossing, so that
   one more probe can close it, and bisects after three probes in a row that
   each leave more than half of the bracket.

The prediction comes from a prior table where there is one, and otherwise from
the steps seen between the levels of each factor in the table's own points
(edge, side state, clock slew, data slew). The prior tables are:

.. list-table::
   :header-rows: 1

   * - Table
     - Prior table
     - Prediction
   * - any searched table at the second corner
     - the same table at the first corner
     - a straight line fitted to the entries of the same edge or level found so far (slope held between 0.5 and 3), an offset from one, and before any the ratio of the two corners' references
   * - setup_SI and hold_SI at the first corner
     - setup_D and hold_D, whose mux path is the same
     - the prior's worst crossing moved by the mean difference so far
   * - a further drive's table
     - the first drive's table at the same corner
     - as for a sibling pin

A table waits for its prior table, so setup_SI at ss waits for setup_SI and
setup_D at tt, and busk_sdff_2's tables wait for busk_sdff_1's as well. The crossing of each search is read from the straight line between its
final pass and failure, and each entry keeps its slope for the next. The
reference capture, with the data edge 3 ns from the clock, does not depend on
the data slew, so one reference serves both data slews of a case.

Setup, hold and pulse transients take at most 20 ps per step, against 10 ps
for every other table, because they decide only whether a capture passes. A
run of every table at 20 ps moved CLK to Q energies by up to 1.1 % and the
smallest clock energies by 7 aJ, while no setup, hold or pulse entry moved by
more than the search's 1 ps, so only the searches take the longer step.

A search stops with an error if it finds no pass and failure within plus or
minus 3 ns.

CLKB is modelled as an input with its own capacitance. In sign-off CLK and
CLKB are declared a complementary pair, and every bench here drives them
together.

Drives that share tables
------------------------

Drives of one flop kind differ only in the output inverter, after the slave
latch. A further drive therefore takes the first drive's setup and hold
tables where a drive bench shows them equal at one entry of each table
(``busk.characterise.drive_bench``), and runs its other tables itself. The
tolerance is the one that sign-off's rebuilt check applies to Liberty, 1 %,
with 0.5 ps allowed for any time. busk_sdff_2's setup and hold tables wait for
busk_sdff_1's table of the same name at the same corner, and the bench runs
the entry of least magnitude, where the tolerance is tightest. The tolerance
is rounded down to whole 1 ps steps. busk_sdff_2 must pass in every side state
at busk_sdff_1's pass moved up by it, and fail in one side state at
busk_sdff_1's failure moved down by it. On the search's grid that bounds
busk_sdff_2's own entry to within the tolerance of busk_sdff_1's. Otherwise
busk_sdff_2 searches the table itself, starting from busk_sdff_1's crossings.
The bench runs in every characterisation, so in CI, and prints one line for
each table, for example::

   busk_sdff_2 lay_tt_025C_1v80 setup_D rising D, clock 0.04 ns, data 0.04 ns:
   busk_sdff_1 passes at 233 ps and fails at 232 ps; here at 235 ps CLK to Q
   +9.0% and at 230 ps CLK to Q +10.9%, so within 2.33 ps and the table is taken

In the ``make views`` run of 2026-12-21 that wrote the Liberty of commit
7f3a71f, busk_sdff_2 took all twelve setup and hold tables. The largest
difference from busk_sdff_2's own tables of the earlier version was 2.7 ps
(0.94 %). Sign-off's arcs check still simulates each drive's own constraints
at one grid point.

busk_sdff_2 searches its pulse width table itself, from busk_sdff_1's
crossings, because the output stage loads the slave latch: its high pulse at
0.04 ns is about 9 ps wider than busk_sdff_1's. It also runs its own pin
table. A bench of the pin table at the 0.04 ns slew found busk_sdff_2's clock
energies 1.22 % from busk_sdff_1's at tt and 0.88 % at ss, and where the table
was taken at ss, two clock energies at other slews lay 1.00 % and 1.37 % from
busk_sdff_2's own.

If busk_sdff_1 is not characterised in the same run, as with ``make liberty
CELLS=busk_sdff_2``, busk_sdff_2 characterises every table itself. Output loads
scale with the drive: busk_sdff_2's delay tables run at 1, 4, 12, 40 and 120
fF.

Results
-------

The figures below are read from ``lib/`` as written by
``python -m busk.characterise`` in the ``make views`` run of 2026-12-20 after
the slice and the driver were sized (commit 8164aa8). They are taken at the
grid point nearest the plan's 50 ps and 5 fF (0.04 ns slew and 6 fF load,
with setup and hold at 0.04 ns on both pins, and the driver at 50 fF).
The driver's rows are from the ``make views`` run of 2026-12-21 that wrote the
Liberty of commit e7257ff, after its CLK pull-ups were narrowed to 0.88 um.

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
     - 207 / 289 ps
     - 320 / 445 ps
   * - CK to CLKB, rise / fall, 50 fF
     - 306 / 234 ps
     - 437 / 355 ps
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

Every table prints, when it ends, its transients, its CPU seconds (those of
its ngspice processes, read when each ends, and of its worker) and its
session time. The run ends with the cost of each cell, corner and table, the
transients a point of each constraint table and their sums::

   busk_sdff_1 lay_tt_025C_1v80 setup_D: 84 transients, 16.0 CPU-s in 16.1 s
   cost: busk_sdff_1 lay_tt_025C_1v80 setup_D: 84 transients, 16.0 CPU-s, 10.5 transients a point over 8 (5.2 a case over 16)
   cost: busk_sdff_1: 2043 transients, 385 CPU-s over 2 corners
   cost: constraint tables: 1506 transients, 13.4 transients a point over 112 (3.9 a case over 384)
   cost: all: 3246 transients, 655 CPU-s

A point is one entry of a setup, hold or pulse width table, and a case is one
side state or data edge of an entry. ``make bench-characterise`` characterises
every cell into ``build/bench-characterise/`` and prints only these lines. It
fails only when characterisation fails.

This machine's speed changed by up to 1.4 times within an hour: commit
007bbc1 took 1602, 2192 and 2242 CPU-s for the same transients in three runs
on 2026-12-21. So the table pairs the ``make views`` run that wrote the
Liberty of commit 7f3a71f with a run of 007bbc1 started right after it, with 8
workers each. The earlier version read CPU seconds the same way for that run
and was otherwise unchanged.

.. list-table:: Transients and CPU seconds of each table, both corners together
   :header-rows: 1

   * - Cell
     - Table
     - Before: commit 007bbc1
     - After: this version
     - After, transients a point
   * - busk_sdff_1
     - clock_to_q
     - 200, 100 CPU-s
     - 416, 93 CPU-s
     - 
   * - busk_sdff_1
     - pins
     - 320, 68 CPU-s
     - 320, 73 CPU-s
     - 
   * - busk_sdff_1
     - leakage
     - 64, 7 CPU-s
     - 64, 8 CPU-s
     - 
   * - busk_sdff_1
     - pulse
     - 667, 212 CPU-s
     - 324, 64 CPU-s
     - 40.5
   * - busk_sdff_1
     - setup_D
     - 194, 57 CPU-s
     - 145, 26 CPU-s
     - 9.1
   * - busk_sdff_1
     - hold_D
     - 198, 74 CPU-s
     - 147, 24 CPU-s
     - 9.2
   * - busk_sdff_1
     - setup_SI
     - 198, 62 CPU-s
     - 127, 18 CPU-s
     - 7.9
   * - busk_sdff_1
     - hold_SI
     - 208, 74 CPU-s
     - 123, 19 CPU-s
     - 7.7
   * - busk_sdff_1
     - setup_SE
     - 280, 88 CPU-s
     - 214, 33 CPU-s
     - 13.4
   * - busk_sdff_1
     - hold_SE
     - 290, 110 CPU-s
     - 163, 27 CPU-s
     - 10.2
   * - busk_sdff_1
     - all tables
     - 2619, 852 CPU-s
     - 2043, 385 CPU-s
     - 
   * - busk_sdff_2
     - clock_to_q
     - 200, 128 CPU-s
     - 416, 102 CPU-s
     - 
   * - busk_sdff_2
     - pins
     - 320, 77 CPU-s
     - 320, 71 CPU-s
     - 
   * - busk_sdff_2
     - leakage
     - 64, 9 CPU-s
     - 64, 8 CPU-s
     - 
   * - busk_sdff_2
     - pulse
     - 447, 147 CPU-s
     - 263, 43 CPU-s
     - 32.9
   * - busk_sdff_2
     - setup_D
     - 130, 43 CPU-s
     - 14, 4 CPU-s
     - taken after its drive bench
   * - busk_sdff_2
     - hold_D
     - 125, 48 CPU-s
     - 14, 3 CPU-s
     - taken after its drive bench
   * - busk_sdff_2
     - setup_SI
     - 125, 44 CPU-s
     - 14, 4 CPU-s
     - taken after its drive bench
   * - busk_sdff_2
     - hold_SI
     - 138, 55 CPU-s
     - 14, 4 CPU-s
     - taken after its drive bench
   * - busk_sdff_2
     - setup_SE
     - 224, 80 CPU-s
     - 14, 4 CPU-s
     - taken after its drive bench
   * - busk_sdff_2
     - hold_SE
     - 210, 95 CPU-s
     - 14, 4 CPU-s
     - taken after its drive bench
   * - busk_sdff_2
     - all tables
     - 1983, 726 CPU-s
     - 1147, 246 CPU-s
     - 
   * - busk_clkdrv
     - pins
     - 6, 2 CPU-s
     - 6, 2 CPU-s
     - 
   * - busk_clkdrv
     - arcs
     - 50, 23 CPU-s
     - 50, 22 CPU-s
     - 
   * - busk_clkdrv
     - all tables
     - 56, 25 CPU-s
     - 56, 24 CPU-s
     - 

The tables that run the same benches in both versions (pins, leakage and the
driver's) took 183 CPU-s in the pair's new run against 186 CPU-s in its old
one, so the two runs met the machine at about the same speed, although single
tables differed by up to 19 %. busk_sdff_1 took 0.45 times and busk_sdff_2
0.34 times the CPU seconds of the earlier version. The plan's Budgets section measured 1336 CPU-s for the
earlier version's three cells, and the paired run took 1602 CPU-s, so on the
plan's machine busk_sdff_1 would take about 321 CPU-s against the line of 330
for a flop kind, and busk_sdff_2 about 205 against 250 for a further drive.
The whole characterisation took 104 s on 8 cores in the CI run of commit
429718f and 463 s on 2 cores in the CI run of commit 7f3a71f, against 330 s
and 1044 s before. Every CI run prints these lines again.

Each lever was kept only where the Liberty of both cells at both corners
stayed within 1 % or 0.5 ps of the run before it, by ``python -m busk.libdiff
BEFORE.lib AFTER.lib``, which prints the largest deviation of each table and
exits with status 1 when any entry lies beyond.

.. list-table:: Levers and their largest deviation from the run before
   :header-rows: 1
   :widths: 30 40 30

   * - Lever
     - Largest deviation
     - Kept
   * - grid search, worst case first, predictions from prior tables, one reference for both data slews, drive bench for setup and hold
     - setup 2.4 ps (0.40 %), hold 2.1 ps (0.94 %), pulse 0.6 ps (0.22 %), all in busk_sdff_2's taken tables or within the search's 1 ps
     - yes
   * - drive bench for the pin table
     - busk_sdff_2's clock energies at ss 1.00 % and 1.37 % (4 and 1 aJ)
     - no
   * - set states for CLK to Q, setup, hold and pulse width
     - CLK to Q 0.05 ps, Q slew 0.13 ps (0.26 %), Q energy 0.96 %, setup, hold and pulse 1 ps (0.65 %)
     - yes
   * - set states for the pin table
     - clock energies of 0 to 20 aJ by 1 to 2 aJ, and no time saved
     - no
   * - every slew of a pin table state in one transient
     - data pin rise energy 15 %, clock energies further
     - no
   * - 20 ps largest step for setup, hold and pulse transients
     - 1 ps (0.44 %), nothing else
     - yes
   * - 20 ps largest step for every table
     - Q energy 1.11 %, clock energies 7 aJ
     - no
   * - settling allowance of CLK to Q cut from 1.5 ns and 40 ns/pF to 1.0 ns and 30 ns/pF
     - rise energy 4.4 % at tt and 54 % at ss
     - no

Against the earlier version, every entry of the Liberty of commit 7f3a71f
lies within 1 % or 0.5 ps. The largest deviations are 2.7 ps (0.73 %) in hold, 2.4 ps
(0.39 %) in setup and 0.8 ps (0.51 %) in pulse width, 0.05 ps in CLK to Q,
0.13 ps (0.26 %) in Q slew and 0.96 % in Q energy. Leakage, pin capacitance,
pin energy and the driver are unchanged.

The searches took 3.9 transients a case but 9.6 a setup or hold point and
about 40 a pulse width point. Each setup or hold point runs one reference for
each side state (shared by both data slews), half a state-setting run and one
try of the other side state before the search's own probes, and a search
needs at least two probes and usually three, so a point takes at least 5.5
transients. A pulse width point has 12 data edges, each with its own
reference and state. The line of five transients a point is therefore not met
(``release:budget:search_per_point``).

Model loading and the two searches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/characterisation_cost.py`` checks two choices of an earlier version,
the direct model includes and the secant search, with the benches that clock
their state in, and its figures below are from that version. At one point of
each table kind of busk_sdff_1 and busk_clkdrv at tt, it runs each table once with the corner's model files included directly, as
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

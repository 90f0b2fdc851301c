Design review
=============

Before any cell was drawn, the plan was put through a design review that
looked only for faults it could show with a concrete failing case, worked with
numbers from the kit, ``signoff help`` and small ngspice runs. Each fault was
then fixed in the plan. The table gives you the failing case, its severity, the
fix and the test or run that covers it. Where a later part covers a fault, that
part has a row in ``signoff/pending``, named here exactly. Rows under ``busk``
are open items of ``signoff run``, which still runs and prints them. Rows
under ``release`` are the project's own list of parts that are not built yet.

.. list-table:: Faults found in the plan
   :header-rows: 1
   :widths: 3 32 7 29 29

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Loading the kit models with ``.lib ... tt`` takes 7 to 10 s per ngspice process and one CLK to Q transient takes 0.3 to 1.4 s, so 12,000 one-run processes take about 4 h on 8 cores.
     - high
     - Each worker is one ngspice session for one cell, corner and table. It loads the models once and steps through its points, and a search may simulate several DUT copies in one transient. The budget is set from a run on an extracted slice.
     - ``busk.characterise`` runs each table in one ngspice session in pipe mode, with one thread and a folder of its own, that loads the models once by including the files of the corner's section and then changes sources with ``alter`` before each transient. One DUT is simulated per transient. On an extracted busk_sdff_1 a point costs 0.25 to 0.45 s, and the whole library took 231 s on 8 cores on 2026-12-20 (``doc/characterisation.rst``). ``tests/test_characterise.py`` checks that an aborted transient and a missing simulator are errors.
   * - 2
     - On 2 cores, 8 min of characterisation becomes 32 min and leaves 28 min for every other step. A 16-bit kit scan chain over 40 cycles took 274 s at a 5 ps step, and the scan test needs 16 such runs.
     - high
     - CI has a budget for each step on 2 cores. The kit reference is measured once by ``make kit-reference`` and committed as a short report, and CI reruns one point of it. The dropped contact fault characterises only the damaged cell.
     - ``.ci/run`` prints the time of each step, characterisation as a step of its own. Characterisation of both sdff drives and the driver took 1154 s on 2 cores in the CI run of commit 5e2651e, over the 18 minute line for the whole release, so ``release:budget:characterisation`` stays open. The whole run took 2986 s on 2 cores, within the plan's 50 minutes but over the 30 minutes set for this library (``release:budget:ci``), and the README projects the whole first release from it. The dropped contact fault (``dropped_contact_liberty``) runs ``make liberty CELLS=busk_sdff_1 CORNERS=lay_tt_025C_1v80 TABLES=leakage``, which stops at the extraction gate, so sign-off's clean run of it no longer characterises the whole cell a second time. ``make kit-reference`` measures the kit comparison once and commits it in ``doc/kit_reference.rst``, and ``tests/test_kit_reference.py`` reruns one point of it in CI in about 8 s. The column scan tests run in sign-off, one run of about a minute on one core per column and corner (``doc/columns.rst``).
   * - 3
     - An sdff in row r and an sedff in row r+1, offset by one site, put CLKB of one on CLK of the other at the shared edge. DRC stays clean because the shapes merge, and routed LVS fails.
     - high
     - Spines end inside the top and bottom edges, and the column draws a met2 bridge over each junction. The plan first set the inset to 0.07 um; finding 11 raised it to 0.33 um.
     - The template loader refuses an end inset under 0.33 um (``tests/test_template.py``), and ``tests/test_sticks.py`` requires every drawn spine to end at least that far inside the cell. ``busk_sdff_1_col16`` bridges every junction: ``tests/test_column.py`` finds a bridge on each spine at each of the 18 junctions but CLKB below the driver, and finds SE, DE and RESET_B each one met2 shape from end cap to end cap. Sign-off's flat lvs of the column matched its 476 devices and 39 ports in ``signoff run signoff/busk.toml`` of 2026-12-19. Because DRC stays clean, the shifted rows must be caught by LVS of the routed block. In ``busk_block`` bit4 sits one site (0.46 um) right of bit3 in the row above, so CLK of bit4 lies over CLKB of bit3, and sign-off's routed check matched all 540 devices of the block in ``signoff run signoff/busk.toml`` of 2026-12-20 (``make block`` of the same day).
   * - 4
     - The only met2 ends at the column's bottom edge are the five spines, so CK would land on the CLK track. CK and CLK become one net, the driver's CLK branch becomes a latch, and flat LVS fails on every column.
     - high
     - Below the driver the CLK track carries CK from the bottom end cap to the driver's input. No bridge joins it to the driver's CLK output, and the CLKB track is not bridged there.
     - In ``busk_clkdrv`` the CLK spine line is cut into a CLK part (y 0.33 to 0.78 um) and a CK part (y 0.92 to 2.39 um), and the column mirrors the driver so that the CK part faces the bottom end cap. ``tests/test_column.py`` finds CK one met2 shape from the bottom end cap to the driver's input and apart from CLK, and the CLKB piece of the bottom end cap unbridged, and the generator refuses a bridge that would join CK and CLK. Sign-off's flat lvs of ``busk_sdff_1_col16`` matched CK, CLK and CLKB as separate nets in ``signoff run signoff/busk.toml`` of 2026-12-19.
   * - 5
     - netgen matches pins by name, so a slice whose ``.subckt`` line swaps D and SI still matches. Only the column's positional instance lines expose the swap.
     - medium
     - The fault patches only the ``.subckt`` line of the written CDL. It is added with the column, whose flat LVS must fail.
     - The fault ``d_si_swap`` of ``signoff/busk.toml`` (``tests/faults/d_si_swap.patch``) was caught by sign-off's lvs of ``busk_sdff_1_col16`` in ``signoff run signoff/busk.toml`` of 2026-12-19. The lone slice cannot catch it, because netgen matches the slice's pins by name, so no check of busk_sdff_1 alone is listed for it.
   * - 6
     - Seven halvings to 2 ps cover 256 ps, while the kit's sdfxtp_1 setup at ss_100C_1v60 spans -0.59 to 2.05 ns over the grid. A missed bracket returns its edge as the result.
     - medium
     - Searches bracket outward until a pass and a fail are both seen, stop with an error beyond 3 ns either way, and bisect to 1 ps. An aborted ngspice run is an error, never a failing point.
     - ``busk.measure.search`` brackets outward with a doubling step, bisects to 1 ps and stops with an error when a constraint lies 1 ps past plus or minus 3 ns (``tests/test_measure.py``, which also checks that an exception from a run stops the search). Sign-off's arcs check simulated every setup, hold and pulse width of both libraries at its value and 30 % short of it, and all passed in ``signoff run signoff/busk.toml`` of 2026-12-20.
   * - 7
     - With the transmission gate fed straight from CK, CLKB fall minus CLK rise ranged from -63 to +170 ps at ss over the kit's slew grid. Liberty drives CLK and CLKB together and cannot show the overlap.
     - medium
     - An input inverter regenerates CK's edge before the split. The driver has its own bench with slew and skew limits, and the column scan test runs at the slowest CK slew.
     - ``busk_clkdrv`` has the input inverter, and ``tests/test_cdl.py`` checks that its pass gate is fed from the regenerated edge (``ckb``) rather than from CK. The driver bench ``benches/clkdrv.sp``, run by sign-off at both corners over the Liberty's CK slews with the extracted column as load, found the skew nearly independent of the CK slew (-104 to -111 ps at tt on the rising edge) but far over its limit, so the rows ``busk:spec:rise_skew_tt`` and the others stay open. The column scan test drives CK at the slowest slew of the grid, 1.5 ns, through the column's own driver, and both columns pass it at tt and ss (``doc/columns.rst``).
   * - 8
     - A column is 19 rows (2 end caps, the driver and 16 bits), so its area per bit is 1.19 times the slice. At the kit's densest packing sdff needs 20 sites, or 29.7 um2 per bit in a column, against 27.1 um2 for the kit flop with its tap share.
     - medium
     - Area is budgeted per slice against the kit flop plus its share of tap cells. The column overhead is a separate reported figure.
     - Sign-off's lvs check reports ``busk_sdff_1.area_um2``, which was 37.54 um2 in 30 sites in ``signoff run signoff/busk.toml`` of 2026-12-20, after the placement search and the sizing of the data path (27 sites before the sizing). That misses the target of at most 21 sites (26.3 um2), so ``release:area:busk_sdff_1`` stays open. ``busk_sdff_1_col16`` is 13.80 x 51.68 um, as ``doc/columns.rst`` reports.
   * - 9
     - The kit's CLK to Q is 211 ps, 64 ps of it to its internal clock. A 16-bit column with a 2 to 3 finger driver gave 295 to 341 ps from CK, and 16 fingers still gave 225 ps.
     - medium
     - Kit figures are comparisons only. The slice's setup plus CLK to Q is compared with the kit flop's, and the driver's latency, slew and skew have their own limits.
     - ``make kit-reference`` runs busk_sdff_1 and sdfxtp_1 in the same benches at 50 ps slews and 5 fF (``doc/kit_reference.rst``, run of 2026-12-21 on commit e7257ff). At tt the slice's CLK to Q is 252 and 185 ps against the kit's 323 and 324 ps, and setup plus CLK to Q is 485 and 557 ps against 456 and 529 ps, which leaves ``release:timing:busk_sdff_1`` open. Behind the driver in the extracted column, CK to Q of bit 15 is 547 and 474 ps. The driver's latency, slew and skew are in the driver bench (``busk:spec`` rows).
   * - 10
     - The plan's 22 fJ reference came from the kit's plain SPICE netlist. Extracted from the kit's layout the same cell takes 48.9 fJ, and the plan's own per-bit load is already 20.3 fJ.
     - low
     - Extracted cells are compared with extracted cells in the same bench (kit sdfxtp_1 about 49 fJ at tt).
     - ``make kit-reference`` runs both extracted cells in the same benches, and the kit's sdfxtp_1 takes 48.6 fJ per cycle at tt with data held (``doc/clock_report.rst``, run of 2026-12-21 on commit e7257ff). ``tests/test_kit_reference.py`` reruns that point in CI and fails if it moves by more than 2 %.

Faults found in the changed plan
--------------------------------

The plan changed after the first slice was drawn, and a second review worked
concrete cases through the changed parts: OpenROAD's power grid and detailed
placement on the slice's LEF, and the driver and the sdff from their
schematic netlists. The table gives the five faults it showed.

.. list-table:: Faults found in the changed plan
   :header-rows: 1
   :widths: 3 32 7 29 29

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 11
     - The sky130hd power grid drops met1-to-met4 via stacks onto the rails wherever a met4 stripe crosses them, and their met2 reaches 0.185 um from the rail's centre. A spine from y 0.07 to 2.65 overlaps it by 0.115 um, so CLK and CLKB short to VSS in about 37 % of legal x positions.
     - high
     - Spines run from y 0.33 to 2.39 in ``spec/template.toml``, and no met2 of a slice comes within 0.33 um of the top or bottom edge. The column's bridges grow to 0.80 um.
     - ``tests/test_template.py`` refuses an end inset of 0.07 and 0.329 um and accepts 0.33 um. In ``busk_block`` the VDD stripe at x 31.86 to 33.46 um lies over the CLK and CLKB spines of all eight slices, the driver and both end caps, and sign-off's routed check passed DRC (KLayout and Magic) and LVS of the block in ``signoff run signoff/busk.toml`` of 2026-12-20 (``make block`` of the same day, whose report is in the README).
   * - 12
     - The flow's CTS follows one clocked output of a non-sink cell and counts only register clock pins as sinks, so CLK gets a root buffer and CLKB none. The kit's clkbuf_4 adds 91 to 134 ps, and no timing check sees it, because CLKB carries no check.
     - high
     - CTS leaves CLK and CLKB alone. The block's flow checks on the final database that each joins the driver's output to slice pins only, and reports the routed skew between them.
     - ``block/config.mk`` gives CTS ``-clk_nets CK``, which has one sink and so builds no tree, and ``block/column.tcl`` marks CLK and CLKB dont-touch for the resizer. ``make block`` reads the final database and stops unless each net joins the driver's output to slice pins and nothing else (``busk.block``, ``tests/test_block.py``). The fault ``cts_clock`` lets CTS buffer CLK, and the check stops the flow with "clock pair: CLK reaches clkbuf_0_CLK/A". The routed skew from OpenSTA (-23.5 ps rise, -35.1 ps fall at tt) agrees within 1.2 ps with a transient of the extracted driver into the routed loads (``tests/test_crosscheck.py``).
   * - 13
     - With 40 fF on each output, CLK rises in 115 ps at tt (limit 80) and 160 ps at ss (limit 150), and the falling-edge skew at ss is 56 to 65 ps (limit 40), because CLK's fall passes through the 2 x 0.42 um transmission gate.
     - high
     - The limits stay. The driver is sized to meet them with the extracted column as its load, and its bench also runs at sf and fs.
     - The driver is sized within the column's 30 sites. ``benches/clkdrv.sp`` reads the extracted 16-bit column in the second CK period, after a period with the data held. It meets both rise skew rows (9.1 to 15.2 ps at tt, 9.8 to 19.2 ps at ss) and the fall skew row at ss, and misses the fall skew at tt (39.4 ps against 25 ps, signoff sim of the clkdrv bench on the build of commit e7257ff) and six slew rows (``busk:spec:clk_rise_slew_tt`` and the other ``busk:spec`` rows). ``benches/clkdrv_corners.py`` runs the same bench at sf and fs against the typical limits, and misses 9 of 12 rows there (``release:benches:clkdrv_corners``). A driver of 18 input, 11 and 16 CLKB, 16 pass gate and 27 CLK output fingers met every row at tt and ss on the extracted column, but it is 115 sites wide and fails LU.2 and LU.3 with its one tap, so the slews wait for a wide row cell that can hold tap columns, a driver over more than one row, or a lighter clock load.
   * - 14
     - An ideal clock source takes most of its charge back on the falling edge, so its net energy per cycle is 0.49 fJ on the kit flop's 1.33 fF pin where CV^2 is 4.3 fJ, while busk pays its clock load through the driver's VPWR. A target of 0.6 times the kit figure also makes the kit a pass mark.
     - medium
     - Each clock source is counted as VDD times the charge it delivers on rising edges, for both cells. Every target is an absolute figure from a hand budget (at most 30 fJ per bit at tt).
     - ``make kit-reference`` writes ``doc/clock_report.rst`` by this definition, for busk's extracted column behind its driver and for the kit flop alike (``busk.clock_report``). ``tests/test_clock_report.py`` checks on made-up waveforms that a source's charge is counted only in its own high half-cycles, that VPWR is counted less leakage, and that a missing or garbled output fails. In the run of 2026-12-21 on commit e7257ff the column takes 44.2 fJ per bit at tt with data held, against the kit flop's 48.6 fJ, and misses the 30 fJ target (``release:energy:busk_sdff_1``). The run also checks busk's ideal-pair energy against (C_CLK + C_CLKB) VDD^2 from its pin capacitances and found a ratio of 1.000 at both corners.
   * - 15
     - About 745 runs per flop cell and corner for eight flop cells at two corners is 35 to 72 min on 2 cores against 20 min, before skewed setup and hold runs.
     - high
     - The grid and search effort are set from the cost per point on an extracted slice. Searches start from the neighbouring point, skewed runs cover only the worst arc of each pin, and drives of one kind share setup and hold where a CI bench shows them within 1 ps.
     - Constraint searches start from a point predicted from those already found and take secant steps (``busk.measure.converge``), and busk_sdff_2 takes busk_sdff_1's constraint tables where the drive bench allows (findings 18 and 20). In ``make views`` of 2026-12-20 on commit d50df60, busk_sdff_1 took 2619 transients at both corners against 3486 in the CI run of commit 9bf913f, and busk_sdff_2 took 1983. Each table prints its transients and seconds, and the run prints the sums per cell. The skewed runs are not built yet (``release:review:skew_uncertainty``). Characterisation is still over its line on 2 cores (``release:budget:characterisation``).

The review also worked four cases of the placement by search without
finding a fault. This is where each now stands:

- A split column fits between the diffusions. busk_clkdrv has two, and
  ``tests/test_routing.py`` places and routes a slice whose pfet and nfet
  gates all differ, with a gate contact for each half.
- An li1 strap beside a split column clears only one neighbouring contact.
  The router checks li.3 between the li1 of every two nets from the rule
  table in ``busk/rules.py``, and ``tests/test_routing.py`` holds a pair of
  shapes at the limit and one 5 nm past it, in both orders.
- Each sdff row has four odd-degree diffusion nets, so each needs a
  diffusion break. ``tests/test_placement.py`` checks the breaks of a netlist
  with no single chain against its odd-degree count, and busk_sdff_1 has two
  breaks.
- The sdff fits 19 or 20 sites. The search reaches 27 sites
  (``release:area:busk_sdff_1``), because the router cannot use the narrow
  orders that it finds.

Faults found in the review of the 2-core budgets
------------------------------------------------

The Budgets section was rewritten from a CI run held to two cores, and the
order of work put the second sdff drive and the characterisation budget before
sedff. A third review worked the measured figures through the whole first
release and showed five faults. The plan was fixed as the fourth column says.

.. list-table:: Faults found in the review of the 2-core budgets
   :header-rows: 1
   :widths: 3 32 7 29 29

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 16
     - A scan shift of the extracted 16-bit column over 24 cycles took 236 s at ss on one thread, because its 5 ps print step also capped the time step. Four columns at two corners need about 944 s on 2 cores against 6 minutes.
     - high
     - The scan test sets its largest time step from the edges it must resolve, is compared once with a 5 ps run, and its cost per run is measured and budgeted.
     - ``benches/column_scan.py`` caps the step at its 250 ps data ramp, the fastest edge that the bench drives, and leaves the column's inner edges to ngspice's truncation error control. On 2026-12-21 one run of busk_sdff_1_col16 at tt decided all 528 sampled bits as a run at a 5 ps step did, with at most 0.004 mV between any two samples, in 54.7 s against 718.3 s of ngspice (``doc/columns.rst``). Sign-off runs it for both columns at both corners, and the README's CI section gives its time and budgets it in the projection of the whole first release.
   * - 17
     - Sign-off runs the project's own benches, so a bench put there falls inside sign-off's line. Sign-off less the faults' clean characterisation was 381 s, and the scan tests alone would bring it to about 30 minutes.
     - high
     - One line covers sign-off with every bench and fault that it runs, sized from measured time per check and per cell.
     - The README's CI section gives sign-off's time on 2 cores with the driver bench, the scan tests, the clock capacitance benches and every fault, and the projection of the whole first release from it (``release:budget:ci``).
   * - 18
     - Constraint searches are three quarters of characterisation. Secant steps at four transients a point leave about 175 s per flop, sharing saves nothing when the drive bench repeats the whole constraint grid, and ``.lib ... tt`` costs 7 to 10 s per session.
     - high
     - The drive bench runs the other drive only at the first drive's final pass and fail points. Each session includes the corner's model files directly. The characterisation line is set from the levers' measured result.
     - ``benches/characterisation_cost.py`` ran one point of each table kind of busk_sdff_1 and busk_clkdrv at tt both ways on 2026-12-20 (commit 8b5c7c7): every figure was the same, and loading took 0.4 to 0.6 s against 7.1 to 9.5 s with ``.lib``. At its setup, hold and pulse point the secant search and the bisection ended within 1 ps, with 27 against 44, 27 against 41 and 195 against 270 transients. Over the whole library the secant search moved no constraint of busk_sdff_1 by more than 0.92 ps. The drive bench first ran busk_sdff_2 at busk_sdff_1's pass and fail points only, and took 39 of 104 points in ``make views`` of 2026-12-20. It now decides each setup and hold table at one entry, and took all twelve tables at both corners in the ``make views`` run that wrote the present Liberty (finding 25, ``doc/characterisation.rst``, ``tests/test_benches.py``).
   * - 19
     - After sedff and the scan tests CI would take about 50 minutes on 2 cores, and the X4 drives and sdffr's recovery and removal add about 28 more.
     - medium
     - The budget is checked against a projection of the whole first release at every step that adds cells, and the projection is printed.
     - The README's CI section projects the whole first release from the 2-core run of this library, and ``release:budget:ci`` gives the figure and the largest step.
   * - 20
     - Two searches that each end with a pass and a fail 1 ps apart can put drives 0.3 ps apart 1.1 ps apart, and drives 1.9 ps apart 0.95 ps apart, so sharing is refused when safe and granted when the second drive fails its own setup.
     - medium
     - The other drive must pass at the shared pass point and fail at the shared fail point, which proves its value to the same 1 ps.
     - The two-point test now decides whole tables at one entry each, with the tolerance of sign-off's rebuilt check (finding 25). ``busk.characterise.drive_bench`` takes busk_sdff_1's setup or hold table only where busk_sdff_2 passes in every side state at busk_sdff_1's pass moved up by the tolerance and fails in one at its failure moved down by it, which bounds busk_sdff_2's entry on the search's 1 ps grid. ``tests/test_benches.py`` takes a table within the tolerance and searches it one grid step past it in either direction, and tries every side state in either order.

Faults found in the review of the changed plan
----------------------------------------------

After sdff X2 landed, the plan was changed to make Liberty a committed view
renewed by provenance records, to raise CI's stop to 110 minutes, to route on
a grid and to give the driver two rows. A fourth review worked the changed
parts against the project's measured figures and found five faults. Two of
the changes (findings 22 and 23) were withdrawn, and the rest were fixed as
the fourth column says.

.. list-table:: Faults found in the review of the changed plan
   :header-rows: 1
   :widths: 3 32 7 29 29

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 21
     - CI's stop was raised past the specification's 60 minutes, while the change's own projection put sign-off alone at about 67 minutes on 2 cores.
     - high
     - ``.ci/run`` keeps its stop at 60 minutes. The lines are 60 minutes on 2 cores and 25 on 8, and on 2 cores CI closes the whole first release only if characterisation meets its line.
     - ``.ci/run`` stops itself at 60 minutes (``LIMIT_MINUTES``). The README's CI section gives the clean-clone runs of this library on 8 cores and under ``taskset -c 0,1`` with the time of each step, and projects the whole first release from them (``release:budget:ci``).
   * - 22
     - A committed Liberty with a fixed sample in CI would stop CI from characterising the cells, and a wrong entry in ``lib/`` would be copied into ``build/lib/`` and compared with itself.
     - high
     - Withdrawn: the plan change is dropped.
     - Nothing is built for it. CI characterises every cell in full on every landing (``make``), and sign-off's rebuilt check compares that run with the committed ``lib/``.
   * - 23
     - The fixed sample of finding 22 would have cost about 235 transients per flop and corner, 20 minutes on 2 cores against its 5.
     - medium
     - Withdrawn with finding 22.
     - Nothing is built for it.
   * - 24
     - Two rows cannot hold a driver that meets its limits, and the energy budget left out the driver: the dense column needs 55 to 60 CLK fingers, about 77 sites against 42 in two rows.
     - high
     - The driver takes three to four rows of the column's width, each with its own taps, counted in the column's overhead. The energy budget includes the driver, about 39 fJ per bit, and the 30 fJ target stays, expected unmet.
     - Not built yet: the driver is still one row of 30 sites. The driver bench's open rows (``busk:spec:clk_rise_slew_tt`` and the other ``busk:spec`` rows) and ``release:energy:busk_sdff_1`` hold the figures until the driver over several rows is built.
   * - 25
     - CLK to Q, pin capacitance and leakage took 288 CPU-s per flop at both corners, so eight flops would overrun the characterisation line even with free searches.
     - medium
     - The levers also cover the tables with no search: delay transients cut to the window their edges need with the state set by initial conditions, pins and leakage from as few transients as their states need, and a further drive simulating only the tables its output stage changes. Constraint searches at no more than five transients a point.
     - CLK to Q, setup, hold and pulse width transients start from a state clocked in once and set by initial conditions, searches start from prior tables and try each other case once, the searches take a 20 ps largest step, and busk_sdff_2 takes its setup and hold tables after its drive bench (``doc/characterisation.rst``). Pins and leakage keep one transient for each state, because set states saved nothing there and one transient for every slew moved the pin energies by up to 15 %. ``make bench-characterise`` prints the transients and CPU seconds of every cell, corner and table. In the ``make views`` run of 2026-12-21 that wrote the Liberty of commit 7f3a71f, busk_sdff_1 took 385 CPU-s and busk_sdff_2 246 at both corners, 0.45 and 0.34 times a run of the earlier version right after it, about 321 and 205 CPU-s on the plan's machine against its lines of 330 and 250. The searches took 3.9 transients a case but 9.6 a setup or hold point and about 40 a pulse width point, so that lever stays open (``release:budget:search_per_point``). ``python -m busk.libdiff`` compared the Liberty before and after each lever, and every entry of that Liberty lies within 1 % or 0.5 ps of the earlier version's. ``tests/test_states.py``, ``tests/test_characterise.py``, ``tests/test_benches.py`` and ``tests/test_libdiff.py`` cover the starting states, the predictions, the case order, the drive bench and the comparison.

Cases from a second review of the plan
--------------------------------------

A second pass over the plan found three more cases. Each part must follow the
rule given here when it is built. The driver bench and the clock energy are built so far.

.. list-table:: Cases from a second review of the plan
   :header-rows: 1
   :widths: 30 36 12 22

   * - Case
     - Rule
     - Status
     - Pending row
   * - With CLK and CLKB driven by bench sources, the clock energy per bit leaves out the clock load, the driver and the spines, so a column can miss the 0.6 target that the bench reports as met.
     - Clock energy per bit is the VPWR energy of the extracted column, driver included, plus the energy of the CK source, divided by 16. The kit flop's figure counts the energy of its clock source too.
     - built in ``make kit-reference``; 44.2 fJ per bit at tt against 30 fJ
     - ``release:energy:busk_sdff_1``
   * - The driver's skew limit covers only CLK rise against CLKB fall. The two branches differ, so the other edge can overlap master and slave gates even when the first one is matched.
     - The same skew limits apply to CLK fall against CLKB rise. Both edges are measured with the driver loaded by the extracted 16-bit column.
     - built in ``benches/clkdrv.sp``; met at ss (-28.0 to 6.2 ps), not met at tt (39.4 ps)
     - ``busk:spec:fall_skew_tt``
   * - Liberty setup and hold assume that CLK and CLKB switch together, while the driver may skew them by up to its limit. Timing analysis sees only CLK, so the extra margin is never checked.
     - Setup and hold are simulated at the driver's skew limit in both directions, and the worst increase at each corner is published as a required clock uncertainty.
     - not built yet
     - ``release:review:skew_uncertainty``

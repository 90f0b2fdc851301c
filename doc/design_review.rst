Design review
=============

Before any cell was drawn, the plan was given to reviewers who had no part in
it and who had only the specification and the plan. They worked concrete
failing cases through it with numbers from the kit and small ngspice runs, and
every fault they could show was fixed in the plan. The table gives you each
fault, its fix and the test or run that covers it. Where a later part covers a
fault, that part's row stands in ``signoff/pending``, so ``signoff run`` still
runs it and prints it as open until the part is built.

.. list-table:: Findings of the review of the plan
   :header-rows: 1
   :widths: 3 32 7 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Loading the kit models with ``.lib ... tt`` takes 7 to 10 s per ngspice process and one CLK to Q transient takes 0.3 to 1.4 s, so 12,000 one-run processes take about 4 h on 8 cores.
     - high
     - Each worker is one ngspice session per cell, corner and table that loads the models once and steps through its points (the plan, section Characterisation). The budget is set from a run on an extracted slice.
     - Characterisation, a later part. Its rows ``busk:liberty``, ``busk:arcs`` and ``busk:logic`` stand in ``signoff/pending``.
   * - 2
     - On 2 cores, 8 min of characterisation becomes 32 min and leaves 28 min for every other step. A 16-bit kit scan chain over 40 cycles took 274 s at a 5 ps step, and the scan test needs 16 such runs.
     - high
     - CI has a budget per step for 2 cores (the plan, section Budgets). The kit reference is measured once by ``make kit-reference`` and CI reruns one point of it.
     - ``.ci/run`` prints the time of each step now. The characterisation, bench and kit lines are measured by those later parts, whose rows stand in ``signoff/pending``.
   * - 3
     - An sdff in row r and an sedff in row r+1, offset by one site, put CLKB of one on CLK of the other at the shared edge. DRC stays clean because the shapes merge, and routed LVS fails.
     - high
     - Spines end 0.07 um inside the top and bottom edges, and the column draws a met2 bridge over each junction (the plan, section Column).
     - The inset is in the slice template, whose loader rejects a spine off the met2 grid or two spines on one track (``tests/test_template.py``). The bridges come with the column, a later part (pending row ``busk:*:busk_sdff_1_col16``).
   * - 4
     - The only met2 ends at the column's bottom edge are the five spines, so CK would land on the CLK track. CK and CLK become one net, the driver's CLK branch becomes a latch, and flat LVS fails on every column.
     - high
     - Below the driver the CLK track carries CK from the bottom end cap to the driver's input. No bridge joins it to the driver's CLK output, and the CLKB track is not bridged there.
     - Flat LVS of the column and the fault ``spine_via``, both in the column part (pending rows for the column and the fault).
   * - 5
     - netgen matches pins by name, so a slice whose ``.subckt`` line swaps D and SI still matches. Only the column's positional instance lines expose the swap.
     - medium
     - The fault patches only the ``.subckt`` line of the written CDL and is added with the column, whose flat LVS must fail.
     - The column part with the fault ``d_si_swap`` (pending rows for the column and the fault).
   * - 6
     - Seven halvings to 2 ps cover 256 ps, while the kit's sdfxtp_1 setup at ss_100C_1v60 spans -0.59 to 2.05 ns over the grid. A missed bracket returns its edge as the result.
     - medium
     - Searches bracket outward until a pass and a fail are both seen, stop with an error beyond 3 ns either way, and bisect to 1 ps. An aborted ngspice run is an error, never a failing point.
     - Characterisation, a later part, checked by sign-off's arcs check (pending row ``busk:arcs``).
   * - 7
     - With the transmission gate fed straight from CK, CLKB fall minus CLK rise ranged from -63 to +170 ps at ss over the kit's slew grid. Liberty drives CLK and CLKB together and cannot show the overlap.
     - medium
     - An input inverter regenerates CK's edge before the split. The driver has its own bench with slew and skew limits (the plan, section Circuits), and the column scan test runs at the slowest CK slew.
     - The first slice part builds busk_clkdrv with the input inverter. The driver bench is a later part (pending rows ``busk:spec:clk_slew`` and ``busk:spec:clk_skew``).
   * - 8
     - A column is 19 rows (2 end caps, the driver and 16 bits), so its area per bit is 1.19 times the slice. At the kit's densest packing sdff needs 20 sites, or 29.7 um2 per bit in a column, against 27.1 um2 for the kit flop with its tap share.
     - medium
     - Area is budgeted per slice against the kit flop plus its share of tap cells. The column overhead is a separate reported figure.
     - ``signoff run`` reports ``busk_sdff_1.area_um2`` from its lvs check, against sky130_fd_sc_hd__sdfxtp_1 (26.28 um2) and the 27.1 um2 budget. Column overhead follows with the column (pending row ``busk:*:busk_sdff_1_col16``).
   * - 9
     - The kit's CLK to Q is 211 ps, 64 ps of it to its internal clock. A 16-bit column with a 2 to 3 finger driver gave 295 to 341 ps from CK, and 16 fingers still gave 225 ps.
     - medium
     - Kit figures are comparisons only. The slice's setup plus CLK to Q is compared with the kit flop's, and the driver's latency, slew and skew have their own limits.
     - Characterisation (pending rows ``busk:liberty`` and ``busk:arcs``), the driver bench (``busk:spec:*``) and the kit comparison, all later parts.
   * - 10
     - The plan's 22 fJ reference came from the kit's plain SPICE netlist. Extracted from the kit's layout the same cell takes 48.9 fJ, and the plan's own per-bit load is already 20.3 fJ.
     - low
     - Extracted cells are compared with extracted cells in the same bench (kit sdfxtp_1 about 49 fJ at tt).
     - The clock report and kit comparison, a later part whose rows stand in ``signoff/pending``. CI reruns one kit point.

Cases from the second review
----------------------------

A second review of the plan found three more cases by reading alone. Each
holds for the plan as written, but none can be simulated yet, because the
clock report, the driver bench and Liberty are not built. The rule in the
last column is what the part must follow when it is built.

.. list-table:: Cases from the second review of the plan
   :header-rows: 1
   :widths: 38 14 48

   * - Case
     - Status
     - Covered by
   * - With data held and CLK and CLKB driven by bench sources, the bit's 2.1 fF per phase (about 14 fJ per cycle) and its share of the driver and spines are not counted. The 0.6 target (29 fJ) can then pass while a real column spends 40 fJ per bit.
     - Not built yet, not simulated.
     - The clock report must count clock energy per bit as the VPWR energy of the extracted column with its driver plus the energy from the CK source, divided by 16, and must count the kit flop's clock source energy too. The case stands in ``signoff/pending`` until then.
   * - The skew limit covers only the rising edge. If CLK falls 60 ps before CLKB rises, the master and slave input pfets conduct together and data can reach the slave half a cycle early. The two branches differ, so matching one edge does not match the other.
     - Not built yet, not simulated.
     - The driver bench must apply the same slew and skew limits to the CLK fall against CLKB rise crossing, with the driver loaded by the extracted 16-bit column. The case stands in ``signoff/pending`` under ``busk:spec:*`` until then.
   * - Liberty assumes no CLK to CLKB skew, but the driver may add 25 to 40 ps. With CLKB falling 40 ps after CLK rises at ss, the master input nfet still conducts, so D changing just after the Liberty hold time can disturb the captured value. Timing analysis sees only CLK.
     - Not built yet, not simulated.
     - Characterisation must simulate setup and hold at the driver's skew limit in both directions and publish the worst increase per corner as a required clock setup and hold uncertainty in the datasheet and timing constraints. The case stands in ``signoff/pending`` under ``busk:liberty`` until then.

Design review
=============

Each row below is a failing case that the design review of the plan showed, with the fix that the plan now carries and the test or run that covers it. A row whose part is not built yet says so, and that part stands on ``signoff/pending``. The figures in the failing cases of the first review are those the review gave, and were not run again here. The figures of the second review's cases come from the runs that their rows name.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ``violation_delay_degrade_pct`` is only declared in the tt header. Its value (10) sits in each sequential cell's constraint groups, so reading it from the header stops every constraint job.
     - high
     - Read it from the constraint groups of the cell being characterised. Absent or disagreeing values are an error.
     - ``effort.sequential.degrade_pct`` with its tests on the kit's text (dfxtp_1 gives 10) and on edited copies (a garbled, an absent, a disagreeing and a zero value, a cell with no constraint group, a cell not in the library).
   * - R2
     - A setup bisection probes inside the window, Q never switches, the failed measure raises and the job fails.
     - high
     - In the constraint, pulse-width and D-to-Q decks a missing output edge is the answer "violated" for that probe. Arc decks still extend the window twice and then fail.
     - Arc side built: ``tests/test_measure.py`` (a run that cannot settle raises). Capture probes: ``effort.sequential.capture_violated`` answers "violated" for a probe with no Q edge or one still moving at its end, with tests just inside and past the push-out and on garbled figures; the search's tests (``tests/test_search.py``) cover both bracket orders, an end with no edge, a search that needs 17 probes and a garbled verdict.
   * - R3
     - The fanout-copies check played the fit back at h = N·Cin(input edge), while the copies present the pin's capacitance for the output edge. mux2i_2 A0 fall was 6.2% apart and ebufn_4 TE_B enable 10%, so a correct build would fail.
     - high
     - Play the fit back at h = N·C(pin, output edge)/C(pin, input edge).
     - ``effort.fit.fanout_h`` and its tests. The fanout gate in ``tests/flow/test_effort_gates.py`` runs on every arc state of the first cells, and the planted fault ``summed_input_cap`` is caught by it on mux2i_2 A0. ebufn_4 TE_B enable is the inverting case with unequal rise and fall capacitance: a falling TE_B of C(fall) drives copies whose TE_B rises, so h = N·C(rise)/C(fall). Each full build runs it in the fanout gate; the build log and the results report give its figures.
   * - R4
     - A three-state disable measured 50% to 50% on a capacitor never crosses, because Z only leaks.
     - high
     - Separate enable and disable decks. Disable uses a 10 kΩ pull to the opposite rail and a 10% excursion, and is not effort-fitted.
     - ``effort/decks/enable.sp`` and ``disable.sp``; ``effort.measure.excursion_figures`` with its tests (a move just short of and past 10%, both directions, a garbled fraction). ``tests/flow/test_disable_delay.py`` holds the written disable tables to the hand slope R·ln(V0/(V0 − 0.18 V)) within 5% and to a deck of its own within 2% at a point where the two edges differ by about 40%.
   * - R5
     - OpenSTA adds the driver's own Z capacitance to the net, so an external-only load index reads ebufn_4's tables 24 to 28% slow.
     - high
     - Index ebufn_4's load as total net capacitance and simulate the index less the off-state Z capacitance.
     - ``tests/flow/test_load_index.py`` shows with OpenSTA's ``report_net`` and ``report_dcalc`` on a one-cell netlist that the driver's Z capacitance is added to the net and that each table is looked up at the total. signoff's arcs check applies the index as external capacitance, so its ebufn_4 delay and slew items stand on ``signoff/pending`` as 'tool:' rows, and ``effort standin`` (``make standin`` in CI) re-simulates every point that signoff reported with Z's capacitance out of the external load, within 5% or 2 ps, as an accuracy gate.
   * - R6
     - Refining every midpoint and centre at 1% or 0.5 ps in two rounds costs about 841 points per arc state.
     - high
     - A 10 by 10 grid shared by a cell's arcs, centres only, insertion at 2.5% or 1 ps, one round.
     - ``effort.table.misses`` and ``insert_points`` with their tests. The build log gives the misses and the final grid of every cell.
   * - R7
     - Model loads were undercounted: each deck as its own circuit gives at least 260 loads.
     - medium
     - One session per cell and netlist, swept with ``alterparam`` and ``reset``, and jobs routed to workers that already hold the circuit.
     - The build prints its model loads and transients.
   * - R8
     - The kit median has little margin. inv_1 is bimodal against the kit (rise slow, fall fast), so a two-stage arc can sit near 11%, and a missed median cannot be pending.
     - high
     - Nothing is adjusted to meet it. The median is measured per cell and table kind from signoff's report, and a cell or corner that misses is left out and listed with its measured median.
     - signoff's reference check in CI, and the per-cell medians in ``doc/results/tt_025C_1v80.rst``.
   * - R9
     - The summed-capacitance fault re-simulated every arc of every cell inside signoff.
     - medium
     - The fault's test runs on one pin of a sample cell (mux2i_2 A0, since C2).
     - ``effort check-fanout sky130_fd_sc_hd__mux2i_2 --pin A0`` is the fault's command.
   * - R10
     - A second circuit in the same libngspice loads in 20 s and a third in 42 s, against 7 s for the first.
     - high
     - One circuit per libngspice. A worker that needs another circuit is replaced by a fresh process.
     - ``effort.pool`` replaces such workers, and the build counts the loads.

Second review
-------------

These cases were found by reading the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Where the correct result is that Q keeps its value (removal on sdfbbp_1, a falling DE setup or a rising DE hold on edfxtp_1), the push-out criterion has no reference clock-to-Q, so every good probe is called violated and the bisection settles on the wrong boundary.
     - high
     - Each constraint carries its expected result. Where Q must keep its value, a probe is violated when Q switches or moves past a stated level. Push-out stays for the others.
     - ``effort.logic.constraint_states`` gives each probe of a setup or hold its expected result from next_state: capture where a met edge moves Q, keep where it never does (edfxtp_1's DE falling before the clock and rising after it), and ``effort.sequential`` judges a keep probe by Q's largest excursion past 10% of the supply. ``tests/test_logic.py`` lists the probes of both flops; ``tests/test_probe_waveforms.py`` applies both rules to recorded edfxtp_1 runs, with a case just past the 10% level; ``tests/flow/test_enable_flop_constraints.py`` sweeps the keep-Q setup of DE around its written value. Removal on sdfbbp_1 waits for that cell, which stands on ``signoff/pending``.
   * - S2
     - ebufn_4's load index starts at 0.5 fF while the simulated capacitor is the index less the off-state Z capacitance, so the low columns need a negative capacitor. The case holds: with TE_B high, our extraction of ebufn_4 draws 14.87 fC into Z over a 0 to 1.8 V ramp, which is 8.26 fF (``tests/cases/review/ebufn_4_off_cap.sp`` run with ``ngspice -b`` on ``effort extract sky130_fd_sc_hd__ebufn_4``), so every column of the index below 8.26 fF would need a negative capacitor.
     - high
     - Start ebufn_4's load index at its measured off-state Z capacitance plus 0.5 fF, and raise an error for any negative external load.
     - ``Characteriser.load_index`` and ``external_load``; an index at or below Z's capacitance is an error. ``tests/flow/test_load_index.py`` checks that the written index starts at the written Z capacitance plus 0.5 fF. The full build of 8780923 measures 8.24 fF rising with A low, near the review's 8.26 fF, and 9.76 fF rising with A high; the greater over the states, 9.76 fF rising and 8.83 fF falling, is written, and the results report gives each state.

Review of the full build and the CI sample
------------------------------------------

These cases come from the review of the split of the full build from a fixed CI sample. Their figures are the review's own, except where a row names a run.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The tt sample held one flop of three, so CI had no study figures of edfxtp_1 and sdfbbp_1, and a report written after ``make check`` would have covered four cells over a committed report of eight.
     - high
     - The full build writes a figures file per corner beside the Liberty file, both committed. CI assembles the figures as it assembles the library, and the report and plots read only the figures file. edfxtp_1 and sdfbbp_1 join the sample for their study benches when they are built.
     - ``effort.assemble`` and ``tests/test_assemble.py``; ``make check`` writes the report from the assembled figures and fails when it differs from ``doc/results/tt_025C_1v80.rst`` (target ``report-check``). The flops are not built yet.
   * - C2
     - With a2bb2oi_1 and dfxtp_1 in the sample and every later corner rebuilding a flop, CI on two cores would run near 90 minutes.
     - high
     - mux2i_2 replaces a2bb2oi_1 in the sample and carries the summed-capacitance fault, later corners rebuild only inv_1, and the step follows the measured edge.
     - ``[build.sample]`` in ``effort/cells.toml``; the ``summed_input_cap`` fault runs ``check-fanout`` on mux2i_2 A0; the CI runs pinned to two cores and on all cores in ``doc/results/benchmark.rst``.
   * - C3
     - A change to how a figure is taken from a run leaves the rendered decks as they were, so a warm full build would commit old figures, and tool versions were outside any digest.
     - high
     - The cache key carries a digest of the modules that turn a run into figures (``bench``, ``measure``, ``session``). The library header carries one hash per figure-shaping file, per kit file read and per tool version, and the sample build stops on any difference, naming the files.
     - ``tests/test_cache.py`` (a changed measure module misses the cache, a changed fit module does not) and ``tests/test_digest.py`` (a changed deck template, model file or version string fails by name, a changed report module does not).
   * - C4
     - A cell left out for a miss is absent from the assembled library, so a mapped design that instantiates it by name cannot link, and the timed-path gate fails on every landing.
     - high
     - The design's hard instances are generated from the cells of the written library, and the paths that lost a cell are listed with its measured error.
     - Part not built yet (mapped design); the case stands on ``signoff/pending``.
   * - C5
     - The constraint decks called any probe without an output edge violated, while a probe where Q must keep its value passes exactly when Q has no edge.
     - medium
     - The no-edge rule applies only to probes that expect a capture. A keep-Q probe measures the largest excursion of Q and fails past 10% of the supply. One keep-Q point of edfxtp_1 runs in CI.
     - ``effort.measure.keep_figures`` and ``effort.sequential.keep_violated``, with unit tests on synthetic and recorded waveforms (``tests/test_measure.py``, ``tests/test_sequential.py``, ``tests/test_probe_waveforms.py``). In CI, ``tests/flow/test_enable_flop_constraints.py`` searches edfxtp_1's DE falling setup at the middle of its table afresh from the whole span with the build's own search and holds it to the committed entry within 0.25 ps.

Review of the constraint search
-------------------------------

These cases come from a review of the search on a figure instead of a verdict, which modelled the search in a few lines of Python and ran no simulation. Their figures are the review's own, except where a row names a run.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The new search had to agree with the bisection within 0.5 ps, but the bisection's last bracket was 4000/4096 = 0.98 ps wide, so a correct search would fail on about a third of the entries.
     - high
     - Compare with a bisection continued to the same 0.25 ps.
     - ``effort bisection`` (``effort/bisection.py``, ``tests/test_bisection.py``), run once on every dfxtp_1 entry and on edfxtp_1's DE falling setup (keep Q) of the full build of f9f134d; its figures are in ``doc/method.rst``.
   * - D2
     - False position needs a figure at both ends. From ±2 ns a capture probe has a figure only in a band of a few picoseconds, and a keep probe's excursion is flat and then jumps, so a 10-probe cap stopped a search at a 16 to 63 ps bracket whose passing end lay 12 ps past the crossing, and a lone CI search and a full build that started from a neighbour landed 5.7 ps apart.
     - high
     - Halve until both ends have a figure, and keep and pulse probes to the end; false position only on capture figures; every search to 0.25 ps whatever its start; 16 probes, then the build fails with the entry named.
     - ``effort.search`` with ``tests/test_search.py`` (an end with no edge, a step-shaped keep figure, a figure that never crosses, a search that needs 17 probes, two starts within 0.25 ps). In CI the sample searches the second point of every dfxtp_1 table from the whole span and fails unless it agrees with the committed value within 0.5 ps, and ``tests/flow/test_enable_flop_constraints.py`` does the same for edfxtp_1's keep-Q setup within 0.25 ps.
   * - D4
     - In sdfbbp_1 the inverter that drives Q is a buffer outside any loop, and with the clock high the slave's feedback is off and nothing ties the master's loop to it, so the operating point of a preset or clear arc state with CLK high can settle the master either way. If it settles high, Q rises at time zero and the run sees no edge.
     - high
     - Every flop bench sets both loops by ``.ic``, and a clock state whose Q or Q_N has not left its level on the edge is an error.
     - ``effort.sequential.storage_nodes`` finds, behind a buffer that closes no loop, the slave's node at Q's level, its loop partner, the master's output and its loop partner (``tests/test_sequential.py``: the kit's sdfbbp_1 gives both loops, and a copy without the slave's or the master's feedback fails by name; dfxtp_1 and edfxtp_1 keep their nodes). ``Characteriser.check_held`` reads Q and Q_N in every clock-to-Q run and fails a run where either has not moved from the state's level to the loaded one. The flow test of one CLK-high preset state waits for the preset and clear arcs and stands on ``signoff/pending``.

Found by a check between grid points after the flops landed
-----------------------------------------------------------

A check with a bench and search of its own, apart from the package, drew 12 points off the grid in each setup and hold table of dfxtp_1 and edfxtp_1 and compared the searched constraint with the written table's bilinear interpolation. Its figures are the check's own.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - 84 of 144 off-grid points lay outside 5% or 2 ps, up to 49.6 ps (27%), while every grid entry held within 5 ps. The 3 by 3 grid stepped twelvefold from 122.5 ps to 1.5 ns where the constraint curves.
     - high
     - Constraint and pulse tables start from five points per axis and gain rows and columns through the midpoints and centres that miss half the bound, for at most three rounds; a table that still misses the whole bound after a search is left out and listed.
     - ``effort.refine`` and the refinement in ``effort.sequential`` with ``tests/test_refine.py``. The six worst points are cases in ``tests/cases/constraints/cases.toml``, searched afresh in ``tests/flow/test_constraint_cases.py`` against the written tables: on the full build of f9f134d all six hold, the worst at -10.62 ps (-1.72%, edfxtp_1's low pulse at a 665.3 ps clock). Every grid of dfxtp_1 and edfxtp_1 held its closing check, and no table is left out.
   * - H2
     - dfxtp_1's falling-D hold was 3.3 ps optimistic in clocked use (library of ecb645e), because every probe held D against Q from DC.
     - high
     - Probes start where a clock edge keeps Q, and the deciding input moves 2 ns before the first edge.
     - ``tests/flow/test_clocked_hold.py``
   * - H3
     - Setup tables were up to 5.4 ps optimistic in clocked use (library of d8c8dbc): no clock edge preceded a probe's.
     - high
     - Every setup and hold probe and relaxed run starts after a clock pulse that loads Q.
     - ``tests/flow/test_clocked_setup.py``

Review of the refined grids and the CI confirmation
---------------------------------------------------

These cases come from a review of the refinement and of the CI rules that came with it, which modelled the refinement on the searched points of the check above and ran no simulation. Their figures are the review's own, except where a row names a run.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - Setup and hold bend in opposite directions along the two axes, so at a cell's centre the two errors cancel (+1.22 ps along the clock, -1.27 ps along the data, -0.01 ps at the centre), no line goes through it, and after three rounds a table is left out although its worst error is 1.3 ps against a 2 ps bound.
     - high
     - Each round checks the midpoints along every grid line, axis by axis, and the centres for the cross term; ties within 0.25 ps are searched; half the bound only triggers insertion, and only a searched miss of the whole bound leaves a table out.
     - ``tests/test_refine.py``: a saddle whose centres interpolate exactly fails along both axes; points just inside and just outside half the bound in both axes, at a centre and in the last interval; a tie that a search settles either way; a step that no row follows is left out with its error.
   * - E2
     - The refinement's entries were not in the CI budget: at 9 by 9 with searches of five probes, dfxtp_1's constraints would have put pinned CI past the specification's 60 minutes.
     - high
     - CI confirms each committed search value with two probes in one round and searches only where a verdict differs. Each probe's run ends where its verdict is known and its step follows Q's edge.
     - ``effort.sequential.confirm`` with ``tests/test_refine.py`` (a value confirmed, a value whose short probe passes and is searched again). The pinned clean-clone CI run and its stages are in ``doc/results/benchmark.rst``.
   * - E3
     - A committed pulse entry is the largest of four searches, so a confirmation that started from it for the other three widened to 64 ps and passed the probe limit, failing CI on a clean tree.
     - high
     - The figures file commits every search's own value, each confirmed on its own, and one point per table is searched from the whole span in CI.
     - ``tests/test_refine.py``: the confirmation of a maximum over two searches with unequal values in both orders.
   * - E4
     - Every pool's run folders were build/run/worker-N from N = 0, so two processes in one build folder shared them, and a worker count from ``os.cpu_count()`` gave 8 workers on 2 pinned cores.
     - high
     - A run root per process (build/run/PID/worker-N), Magic's and netgen's folders per process (build/scratch/PID, build/lvs/PID), cache entries and every written netlist, Liberty and figures file written under names of the process before the rename, and the worker count from the cores the process may use, shared among the test processes that run side by side. The Makefile's JOBS comes from the same count: it came from ``nproc``, which also follows OMP_NUM_THREADS, so a sample build started from a shell that had set it to 1 ran one worker on two cores.
     - ``tests/test_workers.py``: two processes in one build folder keep their run folders and cache entries apart, and extract one cell side by side, each in scratch and LVS folders of its own; the worker count and the default ``--jobs`` follow a restricted affinity. Two partial builds of inv_1 started together in one build folder, named in the closing note of the change that made extraction safe for it: the first try failed in netgen, which read the kit netlist while the other build was writing it.

Found by a check of the effort fits, and the review of the weighted fit
-----------------------------------------------------------------------

A check with decks written apart from the package reproduced the committed training delays and ran loads that no fit had seen, among them h = 1.05, 1.1 and 1.2 (G1). A review then refitted the 196 committed fits with numpy and ran no simulation (G2 to G4). The figures are theirs, except where a row names a run.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - inv_1's rising-input fit misses its own training delay at h = 1 by +6.29% (2.49 ps) on the extraction and +10.58% (3.38 ps) on the kit's netlist, and h = 1.05 and 1.1 miss as well. The delay bends below h = 1.5, where playback starts, so nothing in the build saw it.
     - high
     - Each residual is weighted by the inverse of its bound (5% of the delay or 2 ps), a minimax refit follows where a training point still misses, and every training point is gated like a playback point. A fit that still misses is left out of the effort results and stands on ``signoff/pending`` with its error.
     - ``tests/test_fit.py`` (made-up delays that bend below h = 1.5: the unweighted and the weighted line miss, the minimax line holds and equals a linear program's), ``tests/flow/test_effort_gates.py`` (every written fit at its training and playback points, every fit left out on the pending list), and inv_1's two rising-input fits run directly at h = 1.05 and 1.1 (``tests/cases/effort``, ``tests/flow/test_effort_cases.py``).
   * - G2
     - Weighted least squares minimises the sum of squared shares of the bound, not the largest: on the kit's netlist of inv_1 (A rising) it uses 1.18 of the bound at h = 1, while a minimax line holds every point at 0.965.
     - medium
     - Where a training point misses after the weighted fit, lmfit refits the line to the least largest residual over its bound (Nelder-Mead with the maximum as the reduction, restarted from its own end), and the report names that estimator. A minimax line has no standard errors, and the report writes none.
     - ``tests/test_fit.py``: the minimax line of the made-up delays against the linear program (g and p within 1e-5, the largest share within 1e-6); the report's estimator column in ``tests/test_report.py``.
   * - G3
     - τ came from an unweighted slope while the arcs would be weighted, so g of inv_1 would average 1.016, not 1.
     - medium
     - τ is the mean of inv_1's two slopes from the same weighted fit. Its own standard error and each slope's are reported, and the report says that the standard errors of g and p hold for a fixed τ.
     - ``tests/test_fit.py``: τ equals the weighted line's slope, and its standard error a weighted regression written out with numpy. The report's unit-inverter line in ``tests/test_report.py``.
   * - G4
     - New playback loads at h = 1.1 and 7.6 could never decide: over all 196 arcs the share at 1.1 is below the share at h = 1, and at 7.6 below the larger of 7 and 8.
     - medium
     - No new playback loads. The gated training points at h = 1 and 8 stand for the range's ends, and inv_1's two rising-input fits are cases with direct runs at h = 1.05 and 1.1.
     - ``tests/cases/effort`` with ``tests/flow/test_effort_cases.py``.

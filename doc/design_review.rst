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

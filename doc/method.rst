Method
======

Every figure in the written library comes from ngspice runs of the cell's netlist as Magic extracts it from the kit's layout, with every wiring and coupling capacitor kept (``ext2spice cthresh 0``). netgen compares each extraction with the kit's netlist before any simulation, and the ports, device counts and total widths per device model must agree as well.

Bench
-----

Each cell has one general bench (``effort/decks/arc.sp``). Every input is driven by a PWL source whose levels and edge times are ``.param`` values, and every output is loaded by a ``.param`` capacitor. A session loads the bench once with the combined sky130 models and is swept with ``alterparam`` and ``reset``. One libngspice holds one circuit, so the fanout bench (``effort/decks/fanout.sp``), which has another topology, runs in another worker process. A model load takes about 9 s of a core, so a worker that has no job keeps its circuit for a later job of it, up to 16 such workers with the least recently used stopped first, and no more workers than ``--jobs`` run at once. The sample build loads its 17 circuits 22 times on two workers (CI of 3ef3636 pinned to two cores), where replacing every worker that changed circuit loaded them 48 times (a sample build of 256d2e9 on two cores).

An arc run drives one edge of the related pin, with the side inputs held at one arc state, and each edge is a transient of its own. The transient starts from the DC operating point of the input state before the edge, which ngspice solves at time zero, and the sources hold that state until the edge starts at 0.1 ns. The rising and the falling edge of a state are therefore two runs. A table transition S is a straight ramp whose 20% to 80% time is S, so the full ramp takes S/0.6. Thresholds and the slew derate come from the header of the kit's tt Liberty.

Every bench that measures an edge (tables, pin capacitance, FO4 slew, ``max_capacitance``, effort and fanout copies) starts it from DC. Some internal nodes float in the measured state and keep the charge of an earlier edge for tens of microseconds, so an edge that follows the opposite one closely is not the edge of a long-idle input. With both edges in one transient, 1 ns apart, mux2i_2's A0 rise slew came out 8.2% below a DC-start run at 45.6 ps and 0.96 fF (tables of the 8d8d0c8 build against ngspice). DC is the state that signoff's arcs check starts from as well. The history study in the results report measures, for every arc state, how far an edge 0.5 ns after the opposite one moves from the DC figure.

* Delay runs from the input's 50% crossing to the output's 50% crossing.
* Slew runs between the 20% and 80% crossings of the output, divided by the slew derate.
* Each edge has a window sized from the ramp and the expected output slew. An output that has not settled within 2% of its rail by the end of the window is run again with the window doubled, at most twice, and then the build fails. The measured output of the arc state must also end at the level that the cell's function gives after the edge: one that has not left its rail by the end of the window has not started yet, and widens the window in the same way. fa_1's SUM needs this, because its 50% delay (164 to 639 ps over its states at h = 1 in the effort runs of the full build of 8780923) can be longer than the window of a small load; without it the first build with fa_1 stopped with "output did not switch" on B>SUM:A=1,CIN=0 at the least transition of the history study. A three-state output that the edge turns off is not measured at all on that run, because it floats wherever the edge leaves it.
* The largest time step of a transient is a sixtieth of the output edge expected at the point, which is the table's slope (``default_max_transition`` over ``max_capacitance``) times the load or a tenth of the input ramp, whichever is larger, kept between 0.5 ps and 50 ps. ngspice holds one largest step for a whole run, and the measured output edge is what it must resolve. The estimate is often high, for states faster than the slowest and for cells whose last stage is faster than the load suggests, so it is divided finely. Where a measured output edge spans fewer than twenty steps all the same, the point is run once more with a step of a twentieth of that edge.
* ngspice runs with one OpenMP thread per instance (``set num_threads=1``). With its default of two, eight workers on eight cores ran about sixty times slower.

Fine reference of the step
--------------------------

Twelve points over the three cells, among them the greatest transition at the greatest load of each cell, are held to a fine reference run at a quarter of the step that the point used, with ``reltol=1e-5``, within 0.2% or 0.1 ps (``tests/flow/test_step_rule.py``, points in ``tests/cases/step/points.toml``). The table is the test's output on the full build of fa5e647. Two of the twelve points ran a second time with a finer step. The worst figure is 0.129% (mux2i_2 S falling at 1.5 ns into 0.5 fF, a 50 ps output edge).

=========  =======================  ====  ===============  =========  ===============  =========  ======  ========  ==============  =========  ==========
cell       state                    in    transition (ps)  load (fF)  first step (ps)  step (ps)  figure  run (ps)  reference (ps)  error (%)  error (ps)
=========  =======================  ====  ===============  =========  ===============  =========  ======  ========  ==============  =========  ==========
inv_1      A>Y                      rise  10.0             0.50       0.50             0.50       delay   13.710    13.710          -0.003     -0.000    
inv_1      A>Y                      rise  10.0             0.50       0.50             0.50       slew    8.081     8.079           +0.033     +0.003    
inv_1      A>Y                      fall  78.0             9.00       1.59             1.59       delay   119.419   119.420         -0.001     -0.002    
inv_1      A>Y                      fall  78.0             9.00       1.59             1.59       slew    109.370   109.366         +0.004     +0.004    
inv_1      A>Y                      fall  1500.0           141.57     25.00            25.00      delay   1762.563  1762.592        -0.002     -0.029    
inv_1      A>Y                      fall  1500.0           141.57     25.00            25.00      slew    1512.232  1512.089        +0.009     +0.143    
inv_1      A>Y                      rise  1500.0           0.50       4.17             4.17       delay   -22.395   -22.393         +0.012     -0.003    
inv_1      A>Y                      rise  1500.0           0.50       4.17             4.17       slew    142.316   142.299         +0.012     +0.017    
mux2i_2    A0>Y:A1=0,S=0            fall  45.6             0.96       0.50             0.50       delay   73.803    73.803          -0.000     -0.000    
mux2i_2    A0>Y:A1=0,S=0            fall  45.6             0.96       0.50             0.50       slew    95.896    95.896          -0.000     -0.000    
mux2i_2    A0>Y:A1=0,S=0            rise  10.0             135.80     25.00            25.00      delay   397.492   397.702         -0.053     -0.210    
mux2i_2    A0>Y:A1=0,S=0            rise  10.0             135.80     25.00            25.00      slew    511.492   511.314         +0.035     +0.177    
mux2i_2    A1>Y:A0=1,S=1            fall  1500.0           135.80     25.00            25.00      delay   1741.983  1741.997        -0.001     -0.014    
mux2i_2    A1>Y:A0=1,S=1            fall  1500.0           135.80     25.00            25.00      slew    1500.897  1500.784        +0.008     +0.113    
mux2i_2    S>Y:A0=0,A1=1            rise  200.0            20.00      3.68             3.68       delay   147.229   147.232         -0.002     -0.003    
mux2i_2    S>Y:A0=0,A1=1            rise  200.0            20.00      3.68             3.68       slew    106.130   106.091         +0.036     +0.039    
mux2i_2    S>Y:A0=1,A1=0            fall  1500.0           0.50       4.17             2.51       delay   535.537   535.542         -0.001     -0.005    
mux2i_2    S>Y:A0=1,A1=0            fall  1500.0           0.50       4.17             2.51       slew    50.058    49.993          +0.129     +0.064    
a2bb2oi_1  B2>Y:A1_N=1,A2_N=1,B1=1  fall  200.0            0.50       0.56             0.56       delay   149.363   149.363         +0.000     +0.000    
a2bb2oi_1  B2>Y:A1_N=1,A2_N=1,B1=1  fall  200.0            0.50       0.56             0.56       slew    63.612    63.611          +0.001     +0.001    
a2bb2oi_1  A1_N>Y:A2_N=0,B1=0,B2=1  rise  1500.0           69.20      25.00            25.00      delay   1254.176  1253.957        +0.017     +0.219    
a2bb2oi_1  A1_N>Y:A2_N=0,B1=0,B2=1  rise  1500.0           69.20      25.00            25.00      slew    1500.861  1500.779        +0.005     +0.082    
a2bb2oi_1  A2_N>Y:A1_N=0,B1=1,B2=0  fall  30.0             40.00      14.45            9.35       delay   276.715   276.936         -0.080     -0.221    
a2bb2oi_1  A2_N>Y:A1_N=0,B1=1,B2=0  fall  30.0             40.00      14.45            9.35       slew    186.743   186.644         +0.053     +0.099    
=========  =======================  ====  ===============  =========  ===============  =========  ======  ========  ==============  =========  ==========

Pin capacitance
---------------

The capacitance of an input pin is the charge that its source delivers from the start of the edge until the pin crosses the input threshold, divided by that part of the swing (0.9 V at tt). The cell's output is loaded by four times the pin's own settled capacitance, which is the load that the fanout copies carry. The charge over the whole edge, up to a settled output, runs between two DC states and so holds all of the Miller charge that the cell's own output draws after the driver has passed its 50% point. With that figure the fit overestimated the delay into real copies of inv_1 by 7 to 8% and of mux2i_2 by up to 12.6%, and the charge over the ramp alone left misses of up to 5.9% on slow edges (builds of the first cells with each definition, run on 2026-12-19 before this definition was adopted and not kept). The charge to the threshold is the part that sets a driver's 50% delay, and with it every fanout check of the first cells, at the two and four copies that the check runs, is within the bound (``doc/results/tt_025C_1v80.rst``). With more copies of a2bb2oi_1's A2_N or mux2i_2's S, the copies draw Miller charge after the threshold, and the fit fails the bound against them. The settled charge is kept in the effort results for comparison.

The rise and fall capacitance of a pin are taken in its first sensitising state. The figures in every other state are kept in the effort results.

Effort fit
----------

* The FO4 slew is the fixed point of inv_1 driving four real copies of itself, each loaded like the pin capacitance bench, found to 0.5% in at most 10 iterations.
* Each arc state and input edge is driven at the FO4 slew into a load of h·Cin, where Cin is the related pin's capacitance for the input edge. lmfit fits d = τ(g·h + p) at h = 1, 2, 3, 4, 6 and 8, with g > 0 and p ≥ 0, each residual weighted by the inverse of its bound (5% of the delay or 2 ps, whichever is larger).
* Where a training point still misses its bound, the line is fitted again to the least largest residual over its bound: lmfit's Nelder-Mead with the maximum as the reduction, started from the weighted line and restarted twice from its own end, because the largest share has corners. The report names the estimator of each arc. A minimax line has no standard errors. Unweighted, inv_1's rising-input line missed its own delay at h = 1 by 6.3% on the extraction and 10.6% on the kit's netlist, where the delay bends below h = 1.5.
* τ is the slope of inv_1's delay against h, where g = 1 by definition, from the same weighted fit, taken as the mean over the rising and the falling output. Its standard error is half the root sum square of the two slopes' errors. The standard errors of g and p hold for a fixed τ.
* Playback compares the fit with direct runs at h = 1.5, 2.5, 5 and 7. Every training and playback point must be within 5% or 2 ps, whichever is larger. A fit that misses at one of them is left out of the effort results, the report, the datasheets, the wiring share and the clock-to-Q split, and stands on ``signoff/pending`` by name with its error (``kata-effort:effort_fit:CELL/STATE/EDGE/NETLIST``). Its delays are kept in the figures file under ``effort_left_out``.
* The fanout check drives N = 2 and 4 real copies of the arc's own related pin, held in the pin's first sensitising state, and compares the delay with the fit at h = N·C(pin, output edge)/C(pin, input edge), within the same bound. Each output of the cell with arcs from the pin drives a set of copies of its own (fa_1's COUT and SUM), the copies' outputs are nets of their own, the copies' output of that first state carries the load of the pin capacitance bench, and the others the 0.5 fF of an output that is not measured.

Every arc state and edge is fitted twice, on our extraction and on the kit's plain netlist, with the same FO4 slew, τ and h values. Each netlist's own pin capacitance is used in its h. The wiring share of p is p(extracted) less p(plain), and the playback bound holds for both fits. The fit on the extraction is also repeated at each of the grid's ten input transitions, with the training h values only, to show how p takes up the input slope. That repetition is reported and plotted, and its fits are held to the same bound at their training points and left out where they miss.

Three-state outputs
-------------------

ebufn_4's Z is off while TE_B is high (``three_state : "TE_B"``). Three benches of their own serve it, each in its own worker process:

* Off-state capacitance (``effort/decks/off_cap.sp``): with TE_B high, Z is driven like an input through a full swing at 30 ps, once rising and once falling, with A low and with A high. The charge of Z's source up to a settled end over the swing is Z's capacitance in that state, and the greater over the two states is written as Z's ``rise_capacitance`` and ``fall_capacitance``. The figures of both states are in the results report.
* Enable (``effort/decks/enable.sp``): ``.ic`` sets Z at the DC operating point, at the rail opposite to the one that the falling TE_B drives it to. The transient then has one TE_B edge, measured 50% to 50% as an arc is. The same bench gives TE_B's rising-edge pin charge and the disable energy, with ``.ic`` at the level that Z is driven to, so that the operating point agrees with the driver.
* Disable (``effort/decks/disable.sp``): Z is pulled to the opposite rail of its driven level through 10 kΩ, and the transient has one rising TE_B edge. The disable delay runs from TE_B's 50% crossing to the moment Z has moved by 10% of the supply from the level it stood at before the edge. With the pull, that level is off the rail (1.42 V driven high and 0.13 V driven low in the deck of ``tests/flow/test_disable_delay.py`` on the extraction of the full build of 8780923), which is why the excursion is taken from it. The delay grows by R·ln(V0/(V0 − 0.18 V)) per unit of net capacitance, V0 being Z's distance from the pull's rail, once the driver is off. ``tests/flow/test_disable_delay.py`` holds the written disable tables to that hand slope within 5% and to a deck of its own at the least transition and least load within 2%, where the two edges differ by about 40%. On the full build of 8780923 the test gives 31.56 ps (1 to Z) and 50.62 ps (0 to Z) in both the table and the deck, slopes of 1.361 and 1.170 ps/fF against 1.359 and 1.137 ps/fF by hand, and turn-off times of 25.3 and 45.5 ps. The disable group's ``rise_transition`` and ``fall_transition`` are the scalar 0, because a disabled output is not driven; OpenSTA warns of a disable group without them. OpenSTA takes that 0 as Z's least slew, so min paths through Z fail the 10% bound.

OpenSTA adds the driver's own Z capacitance to the net like any other pin (``report_net`` and ``report_dcalc`` in ``tests/flow/test_load_index.py``, on a one-cell netlist). The load index of every ebufn_4 table is therefore the total net capacitance: the grid starts at Z's off-state capacitance plus 0.5 fF, and the capacitor in the bench is the index less Z's capacitance for the output's edge, so the tables are looked up as they were run. An index at or below that capacitance is an error, never a clipped load. In the effort fit of the A and TE_B enable arcs, Cout is the external load, and Z's own capacitance stays in p. Disable arcs are not fitted, because once the driver is off the delay is set by the pull and not by the cell's effort.

Internal energy of the enable edge is the supply's energy over the edge less leakage and, where Z rises, the CV² of the load index. That index holds Z's own capacitance, which OpenSTA counts in the net's switching power. The disable energy, which Liberty keeps in the same group as the other edge of Z, comes from the enable bench without a pull, less leakage only.

The history study runs the arc states only. After a disable edge Z stays where it was driven, so the enable edge that follows has no swing to compare.

Flip-flops
----------

cells.toml gives a flip-flop in Liberty's own terms: ``ff = { state = ["IQ", "IQ_N"], clocked_on = "CLK", next_state = "D" }`` and Q's function ``IQ``; the enable flop edfxtp_1 has ``next_state = "(D&DE) | (IQ&!DE)"``. The written cell carries the ``ff`` group, ``clock : "true"`` on CLK, a ``rising_edge`` group from CLK to Q, ``setup_rising`` and ``hold_rising`` on each data input that next_state reads (D, and DE on edfxtp_1) and ``min_pulse_width`` on CLK.

The scan flop sdfbbp_1 has ``next_state = "(D&!SCE) | (SCD&SCE)"``, ``clear = "!RESET_B"``, ``preset = "!SET_B"``, ``clear_preset_var1 = "H"`` and ``clear_preset_var2 = "L"``, and Q and Q_N take IQ and IQ_N. ``effort.logic`` reads clear and preset as inputs that neither clock nor load the state, with one level of them (SET_B and RESET_B high) at which neither holds: every clock, constraint and pulse state holds them there and names them in its side, and a leakage state where they hold takes the state that they force (both low: IQ high and IQ_N low). SET_B's and RESET_B's capacitance and own energy are taken with the clock low and Q already at the level that the pin forces, so that Q holds through the edge. A leakage state where set or reset holds is the operating point of the general bench with no ``.ic``: both latches are forced, so it has one solution, while an ``.ic`` of the master's complement against the open master's input (the scan mux, with the clock low) left stack nodes charged through the quiet transient (SET_B low, D low, SCE low: 246 nW written on the first full build, against 86 pW at the operating point, which signoff's arcs check found; 136 nA from 1 to 2 ns and 2.7 nA from 10 to 20 ns in a run of that bench). Their preset and clear arcs, recovery, removal, the checks between them and their pulse widths are not built yet and stand on ``signoff/pending``.

A latch's operating point could settle either way, so the flip-flop bench (``effort/decks/flop.sp``) sets the state with ``.ic`` on the two storage nodes behind Q: the inverter input that drives Q, and the other side of the latch that holds it. ``effort.sequential.storage_nodes`` reads them from the netlist. In dfxtp_1 a plain inverter drives the complement from the other side (``a_1059_315#`` and ``a_891_413#`` in both netlists); in edfxtp_1 clocked inverters drive the complement, and the other side is the node that the complement drives through a plain inverter besides Q (``a_1591_413#`` and ``a_791_264#`` in both netlists). With the clock low the slave holds them; with the clock high the master holds the second through the open slave, so both operating points agree with the set state, and every edge starts from it with Q at the level opposite to the data that the edge loads. In sdfbbp_1 the inverter that drives Q (from ``a_2596_47#``) is a buffer outside any loop, and both latches close through the set and reset gates (design review D4). Where the complement of Q drives nothing that comes back to it, ``storage_nodes`` takes the node behind that buffer as the slave's node at Q's level and finds each loop by the two nodes that drive each other (through one device, or a stack of two to a supply): the slave ``a_1887_21#`` and ``a_1714_47#``, and the master's output, which the clocked inverters carry onto ``a_1714_47#``, ``a_1107_21#`` with ``a_931_47#``, in both netlists. All four are set by ``.ic``, the master at the level that it holds (the state with the clock high, next_state with it low, and the forced level where set or reset holds). Every clock-to-Q run measures Q and Q_N, and a run where either has not moved from the level of the state set before the edge to the level that the edge loads is an error, as is a netlist where either loop cannot be found. The leakage of each state of CLK, D and Q is the mean supply current over the second nanosecond of a quiet transient from that operating point.

* Clock-to-Q: the ``rising_edge`` tables on the cell's own grid (clock transition by Q load, with the centre round), each point one rising clock edge with the data inputs held from the start, in each state that moves Q (on edfxtp_1 DE high, with D at either level; with DE low the clock loads IQ back). The tables do not take the history of a recent data edge: with D moved 2 ns before the clock instead, edfxtp_1's clock-to-Q is 0.19 to 0.25% slower for a rising Q and 1.26 to 1.68% slower for a falling Q (runs of the setup probe at 2 ns on the extraction of b15574f, at 10 and 122.5 ps clock transitions and 0.5 and 6.76 fF). The effort fit takes h = Cout/C(CLK, rise), on both netlists, with playback and fanout copies: Q drives N copies of CLK whose D is held low and whose state is set high, so a rising Q makes their Q fall as a capture does. On sdfbbp_1 every level of D, SCD and SCE gives a state of Q and one of Q_N (eight each), so each output edge comes from four states: each state's group carries its own ``when`` and ``sdf_cond`` (``D&RESET_B&!SCD&!SCE&SET_B`` for D loading a 1 with SCE low), and a group without ``when`` holds the slowest state at every point, as for the combinational cells. A flop whose output edge comes from one state (dfxtp_1, edfxtp_1) writes only the group without ``when``. Q_N's fanout copies are CLK pins of copies held in Q's first clock state. The results report splits clock-to-Q at h = 4 into τ·g·h, τ·p(plain) and τ·(p(extracted) − p(plain)).
* Setup and hold: rise and fall constraint tables of clock transition by constrained transition, each the offset between the constrained pin's and the clock's 50% crossings where a probe turns from passing to violated (below). rise_constraint is the constrained pin rising. A setup probe moves the pin to the level that a met constraint leaves at the clock edge; a hold probe has the pin at that level at the clock edge and moves it away after it. Every setup and hold probe, and every relaxed run that a capture is held to, starts as a flop in a clocked design does. ``.ic`` sets Q at its level before the measured edge with the data where a clock edge keeps Q, and a clock pulse from 0.1 ns, with edges of the probe's clock transition and 1 ns at the top, loads that level into Q again (``effort.sequential.history_end``; ``effort/decks/flop_history.sp`` drives the clock pin with the sum of the pulse's source and the measured edge's). The pulse leaves the floating nodes of the master's clocked feedback charged as the last clock edge does in use. From the operating point alone, the node between the two pull-up devices of dfxtp_1's master feedback (``a_561_413#``) stands at the supply, as after a long stop of the clock, and a late capture is faster: with D and Q high and the clock low, it stood at 1.80 V at 4.3 ns from the operating point and at 1.04 V after the pulse. Where the probe's own starting levels would load Q, the first data input in the cell's pin order whose other level keeps Q (D, or SCD with SCE high) stands at that level through the pulse, moves to the probe's level over the data transition 0.5 ns after the pulse ends, and the probe's first edge comes 2 ns after that move (``effort.sequential.probe_history``); otherwise the first edge comes 0.5 ns after the pulse ends. The pulse loads the level that Q already holds, so Q does not move before the measured edge, and a keep probe reads Q's excursion over the whole run. In runs of one dfxtp_1 in a deck of its own (``tests/flow/test_clocked_setup.py``, a 600 ps clock, a 20 ps D transition, 6.76 fF on Q and a pulse with 50 ps edges), the setup of a falling D was -0.57 ps whether the pulse moved Q from low to high or loaded the high level that Q held, and whether the measured edge started 0.5 ns or 3.2 ns after the pulse; at a 1400 ps clock it was -55.32 ps with 50 ps pulse edges and -55.12 ps with 2.33 ns edges. The build's search gave -0.53 ps at the first point, and the library of d8c8dbc, whose probes started from the operating point, wrote -6.04 ps. The hold of a falling D at a 40 ps clock and a 60 ps D transition came out -48.94 ps by the build's search, against -48.90 ps after a clock pulse that loaded Q low with D rising 3 ns before the edge (``tests/flow/test_clocked_hold.py``). All of these are runs on the extraction of efa2dba, not kept beyond the flow tests. The full build of efa2dba writes -0.25 ps and -49.11 ps at these two points (interpolated), and the flow tests, halving around the written values, found -0.64 ps and -48.91 ps in clocked use. ``effort.logic.constraint_states`` takes from next_state, for each pin, group and edge, the side levels and states where the pin's level at the clock decides the next state, and each probe carries its expected result (design review S1):

  * Capture: where a met edge moves Q, only those probes are run, with the data opposite to Q. A capture probe is violated when clock-to-Q passes its relaxed value, a run with the same start and the data at its level at the clock edge to the end, by ``violation_delay_degrade_pct`` (10, read from the cell's own constraint groups in the kit's tt Liberty), or when Q has no edge or is still moving when the probe ends. This covers D on every flop (on edfxtp_1 with DE high, so those groups carry ``when : "DE"`` and ``sdf_cond : "DE == 1'b1"``; on sdfbbp_1 with SCE low, ``when : "RESET_B&!SCE&SET_B"``), a rising DE before the clock and a falling DE after it, SCD with SCE high on sdfbbp_1, and both edges of its select pin SCE, which stores either level (SCD opposite to D, Q opposite to the level that the met edge loads); where probes of other side levels share a table (D over both levels of SCD, SCE over both stored levels), the table holds the largest.
  * Keep: an edge that, met, never moves Q (a falling DE before the clock, a rising DE after it) is probed with D opposite to Q, where a miss would load D. Such a probe waits for no edge: ``effort.measure.keep_figures`` takes the largest excursion of Q from its held level over the whole run, and ``effort.sequential.keep_violated`` calls it violated past 10% of the supply (design review C5).

  Where probes of different side levels share a table (DE with D high and Q low, and with D low and Q high: a select pin storing either level), the table holds the larger. Q carries four times CLK's rise capacitance.
* ``min_pulse_width``: a high and a low clock pulse whose 50% crossings are the width apart, with edges of the table's transition; a pulse narrower than its ramp is a triangle that does not reach the far rail. The data moves from Q's level to the level that the pulse loads 2 ns before the pulse, as in use, where Q changes only after the data has: held against Q from the operating point, it leaves the stack nodes of edfxtp_1's clocked inverters charged as after a long idle time, and the pulse passes narrower (10 ps clock, 6.76 fF on Q: 288.0 ps against 290 to 293 ps; runs of the pulse probe on the extraction of the partial build of b15574f). The table has no load axis, and a light load needs the wider pulse (the same pulse: 302.4 ps fails at 0.5 fF, which signoff's arcs check found on that partial build, and 310 ps passes, in runs of the same probe), so every pulse is probed at the least load of the tables (0.5 fF) and at four times CLK's rise capacitance. A probe is violated unless Q takes the data and settles; the written width is the largest over both data levels and both loads.
* Internal energy: the clock-to-Q arc as an arc's, less the load's CV² on a rising Q; the clock's own energy with Q steady (the mean over every level of the data inputs and the state that next_state keeps: on dfxtp_1 D at Q's level, on edfxtp_1 also DE low with either level) and each data input's own energy with the clock low and the other data inputs at levels where next_state follows it (D with DE high, DE with D high and Q low), each against the input transition, less leakage over the edge.
* Second simulations (``tests/flow/test_flop_constraints.py`` for dfxtp_1, ``tests/flow/test_enable_flop_constraints.py`` for edfxtp_1: the setup of D with DE high, the hold of DE falling and the keep-Q setup of DE falling; ``tests/flow/test_scan_flop_constraints.py`` for sdfbbp_1: SCE's setup, rising and falling, storing either level): at the middle of each table, one ngspice run with one flop per probe and a 1 ps step sweeps the offset (or the width) in quarter-picosecond steps around the written value, five steps either side (one past the bound, so that a crossing further off falls outside the sweep or on its first point and fails, as with a wider sweep), and the crossing of the criterion must lie within 1 ps of it; the other edge (or pulse level) must differ by more than 2 ps, so a swapped table fails. As in the build's probes, the clock of a setup or hold sweep first pulses from 0.1 ns, with edges of its transition and 1 ns at the top, while the data of every flop, its reference included, stand where a clock edge keeps Q; the data then move to their starting levels 0.5 ns after the pulse ends, the earliest probed edge comes 2 ns after that move, and clock-to-Q is read from the measured edge. A pulse sweep's data moves 2 ns before the pulse. The sweeps of 840d4a5 and before reached eight steps either side and put every clock edge at 1 ns, so in sdfbbp_1's falling SCE setup sweep SCE's ramps began before the run did (at -88 ps for the largest offset).
* Clock-to-Q after a clock edge: every clock-to-Q entry starts from the DC operating point of its state. ``Characteriser.flop_history`` runs each clock state at the places of the history study (the FO4 slew with loads of h = 1 and 8, and the least and greatest grid transitions at the least load) once from DC and once after a clock pulse that loaded the opposite level: the operating point holds that opposite level in the slave and the level to load in the master, a pulse high for 2 ns moves Q to the state's level, the data moves 0.5 ns after the pulse falls, and the measured edge comes 2 ns after the data's. ``effort/decks/flop_history.sp`` drives the clock pin with the sum of the pulse's source and the measured edge's, so both stay plain PWL sources of the bench. The results report gives the largest spread per flop, output and edge; it gates nothing. ``tests/flow/test_flop_history.py`` runs edfxtp_1's falling Q again in a deck of its own with one clock source of all the edges, and holds both delays within 0.25% and the spread within 0.4 points. On the full build of fc7f328 the largest spreads are +1.52% for edfxtp_1's falling Q (320.06 ps from DC, 324.93 ps after a pulse, at the least transition), +1.39% for sdfbbp_1's falling Q and +1.65% for its rising Q_N (the same edge of its slave), and within 0.25% for every rising Q, for sdfbbp_1's falling Q_N and for both edges of dfxtp_1; that flow test gave the same 320.06 and 324.93 ps in its own deck.
* The keep-Q point in CI (design review C5): edfxtp_1's tables are carried from the committed library, so ``tests/flow/test_enable_flop_constraints.py`` also searches the DE falling setup at the middle of its table afresh from the whole span with the build's own search, in a cache of its own, and holds it to the written entry within 0.25 ps. sdfbbp_1's tables are carried too, and ``tests/flow/test_scan_flop_constraints.py`` searches SCE's rising setup at the middle of its table afresh in the same way, over both stored levels, and holds it to the written entry within 0.5 ps. On the full build of efa2dba: 337.69 ps written at 428.6 ps and 964.3 ps, 337.73 ps searched afresh (storing 0: 337.73 ps in 12 probes; storing 1: 262.45 ps in 15). Its sweeps cross at 337.69 ps (rising) and 648.84 ps (falling) storing 0, the written entries, and pass at every offset storing 1, whose crossing lies further in. The keep-Q entry of edfxtp_1 at the middle of its table (562.5 ps and 964.3 ps) is 452.26 ps written and 452.39 ps searched afresh.

Constraint search
-----------------

Every constraint and pulse-width entry is the passing end of a search whose last bracket is at most 0.25 ps wide (``effort.search.Search``). A search probes both ends of its first bracket side by side. An end with the wrong verdict moves outwards, by the bracket's width and then three times as far each time, up to the span (the data 2 ns before or after the clock, a pulse of 1 ps to 3 ns). The bracket then narrows. A capture probe has a figure, the logarithm of its push-out over the allowed push-out, which falls nearly linearly with the offset (dfxtp_1's setup curve at the middle of its table: 35.5, 25.4, 6.3 and 0.9 ps of push-out at 70, 76, 104 and 132 ps). Once both ends have a figure, the bracket narrows by false position on it with the Illinois rule, and otherwise by halving: a probe with no Q edge has no figure, and keep and pulse probes are halved to the end. A step that would land within 0.25 ps of an end is placed 0.25 ps from it, so that a good estimate closes the bracket at once. A search that has not closed within 16 probes stops the build and names its entry, and a wide bracket is never written. Sixteen probes take a bisection of the whole ±2 ns span to 0.244 ps.

The first entry of each table is searched from the whole span. Every later entry of the first grid starts from ±20 ps around the value that the entries before it give: the plane through the three entries behind it, or a straight line through the two before it along its row or column (one gives its own value). An entry that a refinement inserts starts from ±20 ps around the table's interpolation there. Every search's own value is kept in the figures file with its probes, not only the largest that a table entry takes.

Once, on the full build of f9f134d, ``effort bisection`` ran a bisection from the whole span to the same 0.25 ps on every entry of dfxtp_1 (630 searches) and on edfxtp_1's DE falling setup (keep Q, 198 searches). On dfxtp_1 the largest difference from the committed value was -0.228 ps (D hold_rising fall_constraint), and the searches took a median of 6 probes over all entries and over the capture entries, against 16 for the bisection. On the keep table the largest difference was -0.237 ps, and both took a median of 10 and 16 probes. Its output is ``build/reports/bisection_CELL.txt``, which is not committed.

Each probe's largest time step is a twentieth of Q's 20% to 80% edge in the relaxed run at the same clock transition and the constraint load, and that relaxed run, which a capture is held to, runs at the same step. The run ends when its verdict is known: the clock-to-Q that the criterion allows (twice the relaxed one for a pulse) and 0.2 ns after the probe's last edge. A capture later than that is violated, as one with no edge is. The earlier of the clock and data edges of a setup or hold probe starts 0.5 ns after its clock pulse ends, or 2 ns after the data's first move where the data moves first. With the data 0.07 to 0.5 ns before a 10 ps clock, moving both edges from 2.1 ns to 0.1 ns after the operating point changed dfxtp_1's clock-to-Q by less than 0.001 fs, and a 3 ps step against a 0.125 ps one by 0.06 ps (runs of the probe on the extraction of bdf64bd, not kept). A pulse probe's verdict reads only where Q ends, so its run is not made finer for Q's edge.

The CI sample does not search dfxtp_1's tables afresh. Each committed search value is confirmed by two probes side by side, at the value, which must pass, and 0.25 ps short of it, which must be violated: these are the last bracket of a search that writes the value, so the confirmation reproduces the entry to the search's resolution. A value whose verdicts differ is searched again from the whole span. One point of every table, the second along each axis, which the full build searched from the entries before it, is also searched from the whole span in CI and must agree with the committed value within 0.5 ps, so a result does not depend on where its search started (design review D2, E2, E3).

Grids of the constraint tables
------------------------------

Each constraint group (setup or hold of a pin, the clock's pulse width) starts from five geometric points per axis, 10 ps to 1.5 ns, and its rise and fall tables share one grid. A check point is the midpoint of every interval along every grid line, axis by axis, and the centre of every cell: setup and hold bend in opposite directions along the two axes, so their errors can cancel at a centre (design review E1). A table holds at a check point when every search of the table passes at its interpolation plus half the bound (2.5% or 1 ps) and one of them is violated at the interpolation less half the bound. A capture probe whose clock-to-Q lies within 0.25 ps of its criterion is a tie, and its point is settled by searching it. A row goes through every failing midpoint along index_1, a column through every failing midpoint along index_2, and a failing centre takes both only where neither passes through it already. Every new grid point is searched. After at most three rounds, a grid that the last round changed is checked once more, every point that still fails is searched, and a table with a searched point outside the whole bound of 5% or 2 ps is left out of the library and listed with its error. Half the bound only triggers insertion.

On the full build of efa2dba every grid held its closing check and no table is left out. It ran 83,431 transients in 7,659 s on eight workers and took 21,414 from the cache of the builds before it on this machine:

=========  ===================  ========  ===============  ========  ========================
cell       group                grid      failed by round  searches  probes from neighbours
=========  ===================  ========  ===============  ========  ========================
dfxtp_1    D setup_rising       14 by 11  33, 43, 13       308       median 6, largest 10
dfxtp_1    D hold_rising        13 by 11  40, 54, 11       286       median 5, largest 12
dfxtp_1    CLK min_pulse_width  8         2, 1, 0          64        median 10, largest 16
edfxtp_1   D setup_rising       8 by 8    28, 9, 0         128       median 7, largest 13
edfxtp_1   D hold_rising        9 by 8    28, 18, 0        144       median 7, largest 11
edfxtp_1   DE setup_rising      10 by 8   22, 7, 2         320       median 10, largest 13
edfxtp_1   DE hold_rising       9 by 10   25, 18, 2        360       median 10, largest 13
edfxtp_1   CLK min_pulse_width  6         1, 0, 0          48        median 11, largest 16
sdfbbp_1   D setup_rising       9 by 8    29, 12, 0        288       median 6, largest 12
sdfbbp_1   D hold_rising        8 by 8    28, 13, 0        256       median 7, largest 11
sdfbbp_1   SCD setup_rising     8 by 6    23, 4, 0         192       median 7, largest 12
sdfbbp_1   SCD hold_rising      8 by 8    23, 7, 0         256       median 7, largest 12
sdfbbp_1   SCE setup_rising     9 by 7    15, 2, 0         252       median 6, largest 13
sdfbbp_1   SCE hold_rising      10 by 11  28, 23, 3        440       median 7, largest 12
sdfbbp_1   CLK min_pulse_width  7         1, 1, 0          224       median 11, largest 16
=========  ===================  ========  ===============  ========  ========================

The capture searches that started from their neighbours took a median of 6 probes on dfxtp_1 (564 searches), 7 on edfxtp_1 (597) and 7 on sdfbbp_1 (1,648); keep probes, halved to the end, a median of 10 (336). sdfbbp_1's tables of D hold the larger over both levels of SCD, and those of SCD and SCE the larger over two levels, so each of its setup and hold entries is two searches, and each entry of its pulse tables the largest over the eight clock states of Q at two loads. Most insertion falls at slow transitions, where the constraint bends most: with every check point of dfxtp_1's first grid searched (a run of the search on the extraction of bdf64bd, not kept), the midpoints between 428.6 ps and 1.5 ns missed by 8 to 20 ps and those between 10 and 35 ps by less than 0.5 ps.

The six points where the 3 by 3 tables missed by 29 to 60 ps (``tests/cases/constraints/cases.toml``) were searched afresh against the written tables on this build (``tests/flow/test_constraint_cases.py``):

====================  ==========  ==========  ================
case                  written     searched    error
====================  ==========  ==========  ================
dfxtp_1 D setup rise  183.06 ps   184.32 ps   -1.26 ps (-0.68%)
dfxtp_1 D hold fall   -221.01 ps  -222.77 ps  +1.76 ps (+0.79%)
edfxtp_1 D setup rise 302.56 ps   303.53 ps   -0.97 ps (-0.32%)
edfxtp_1 D hold fall  -110.57 ps  -109.26 ps  -1.31 ps (-1.20%)
edfxtp_1 DE setup     128.85 ps   126.19 ps   +2.66 ps (+2.11%)
fall (keep Q)
edfxtp_1 low pulse    608.58 ps   619.21 ps   -10.62 ps (-1.72%)
====================  ==========  ==========  ================

Tables
------

Each cell has one grid for every table: 10 input transitions from 10 ps to 1.5 ns (the header's ``default_max_transition``) and 10 loads from 0.5 fF to the cell's ``max_capacitance``, both geometric. ``max_capacitance`` is the load at which the slowest arc state's output slew reaches 1.5 ns at the 10 ps input transition. The centre of every grid cell is then simulated, and where the bilinear interpolation of the grid misses a centre by more than 2.5% or 1 ps, a row and a column are inserted through it. There is one round only.

Each arc state has its own timing group with ``when`` and ``sdf_cond``, and each timing sense has a group without ``when`` that holds, at every table point, the slowest of its states. fa_1's SUM is non-unate in every input, so each of its side states is a group with its own ``when``, and each sense of a pin (positive where the other two inputs are equal, negative where they differ) has its own group without ``when``. The delay and the slew of that group at a point both come from the state with the slowest delay there, which is how signoff reads the group. The slew is therefore not the largest slew of the states: where a faster state has the slower output edge, the group's slew lies below that state's slew. In the build of e4b1b20 this reaches 23.2% on mux2i_2 A0 (fall_transition at 1.5 ns and 0.5 fF) and 21.8% on A1, and stays within 1.2% on a2bb2oi_1. The results report lists the figure of every group. Internal power is the energy drawn from VPWR over the edge's window, less the load's CV² for a rising output. Leakage is the supply current at a DC operating point for each input state, and ``cell_leakage_power`` is the mean over the states.

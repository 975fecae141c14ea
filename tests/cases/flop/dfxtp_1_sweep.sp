* flip-flop constraints, second simulation (tests/flow/test_flop_constraints.py): one dfxtp_1 per probe, each with
* its own data or clock source and its own capacitor on Q, and one reference with the data at its level at the clock
* edge to the end; .ic sets each instance's storage so that Q starts at $previous V
.lib "$models" tt
.include "$netlist"
.temp 25
.options reltol=1e-4
vvpwr vpwr 0 1.8
vvgnd vgnd 0 0
$sources
$instances
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* only the written vectors are kept: on a dfxtp_1 setup sweep the written file came out the same, and the run took
* 7% less
save $vectors
tran $step $stop 0 $step
wrdata sweep.txt $vectors
quit
.endc
.end

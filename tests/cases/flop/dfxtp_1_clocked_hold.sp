* dfxtp_1 hold in clocked use (tests/flow/test_clocked_hold.py): .ic sets Q high, a clock pulse loads Q low with D
* low, D rises well before the measured clock edge and falls $offset s after its 50% point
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
save $vectors
tran $step $stop 0 $step
wrdata probe.txt $vectors
quit
.endc
.end

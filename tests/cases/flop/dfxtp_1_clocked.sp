* dfxtp_1 in clocked use (tests/flow/clocked.py), $label: .ic sets Q at the other level than the clock pulse loads,
* the pulse loads Q, and D moves before the measured clock edge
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

* second simulation: inv_1 supply current at a DC operating point with A low and with A high
.lib "$models" tt
.include "$netlist"
.temp 25
vvpwr vpwr 0 1.8
vvgnd vgnd 0 0
va a 0 dc 0
xdut a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__inv_1
.control
set num_threads=1
op
let low_current = i(vvpwr)
echo "low_current = $$&low_current"
alter va dc = 1.8
op
let high_current = i(vvpwr)
echo "high_current = $$&high_current"
quit
.endc
.end

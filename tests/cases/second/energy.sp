* second simulation: inv_1 supply energy for one rise and one fall of A, and leakage in both states
.lib "$models" tt
.include "$netlist"
.temp 25
.options reltol=1e-4
vvpwr vpwr 0 1.8
vvgnd vgnd 0 0
va a 0 PWL(0 0 0.1n 0 {0.1n+$ramp} 1.8 $second 1.8 {$second+$ramp} 0)
cy y 0 $load
xdut a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__inv_1
.control
set num_threads=1
tran $step $stop 0 $step
meas tran fall_charge integ i(vvpwr) from=0.1n to=$second
meas tran rise_charge integ i(vvpwr) from=$second to=$stop
quit
.endc
.end

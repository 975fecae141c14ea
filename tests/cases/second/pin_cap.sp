* second simulation: charge into inv_1 A up to the input threshold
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
tran 0.5p $stop 0 0.5p
meas tran rise_at when v(a)=0.9 rise=1
meas tran fall_at when v(a)=0.9 fall=1
meas tran rise_charge integ i(va) from=0.1n to=rise_at
meas tran fall_charge integ i(va) from=$second to=fall_at
quit
.endc
.end

* inv_1 driven by a rising ramp at the FO4 slew into loads the effort fit never saw
.lib "$models" tt
.include "$netlist"
.temp 25
.options reltol=1e-4
vvpwr vpwr 0 1.8
vvgnd vgnd 0 0
va a 0 PWL(0 0 0.1n 0 {0.1n+$ramp} 1.8)
x1 a vgnd vgnd vpwr vpwr y1 sky130_fd_sc_hd__inv_1
x2 a vgnd vgnd vpwr vpwr y2 sky130_fd_sc_hd__inv_1
c1 y1 0 $load1
c2 y2 0 $load2
.control
set num_threads=1
tran $step $stop 0 $step
meas tran fall_delay1 trig v(a) val=0.9 rise=1 targ v(y1) val=0.9 fall=1
meas tran fall_delay2 trig v(a) val=0.9 rise=1 targ v(y2) val=0.9 fall=1
quit
.endc
.end

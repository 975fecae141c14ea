* second simulation: six inv_1 driven by one source, each into its own capacitor
.lib "$models" tt
.include "$netlist"
.temp 25
.options reltol=1e-4
vvpwr vpwr 0 1.8
vvgnd vgnd 0 0
va a 0 PWL(0 0 0.1n 0 {0.1n+$ramp} 1.8 $second 1.8 {$second+$ramp} 0)
x1 a vgnd vgnd vpwr vpwr y1 sky130_fd_sc_hd__inv_1
x2 a vgnd vgnd vpwr vpwr y2 sky130_fd_sc_hd__inv_1
x3 a vgnd vgnd vpwr vpwr y3 sky130_fd_sc_hd__inv_1
x4 a vgnd vgnd vpwr vpwr y4 sky130_fd_sc_hd__inv_1
x5 a vgnd vgnd vpwr vpwr y5 sky130_fd_sc_hd__inv_1
x6 a vgnd vgnd vpwr vpwr y6 sky130_fd_sc_hd__inv_1
c1 y1 0 $load1
c2 y2 0 $load2
c3 y3 0 $load3
c4 y4 0 $load4
c5 y5 0 $load5
c6 y6 0 $load6
.control
set num_threads=1
tran $step $stop 0 $step
meas tran rise_delay1 trig v(a) val=0.9 fall=1 targ v(y1) val=0.9 rise=1
meas tran rise_delay2 trig v(a) val=0.9 fall=1 targ v(y2) val=0.9 rise=1
meas tran rise_delay3 trig v(a) val=0.9 fall=1 targ v(y3) val=0.9 rise=1
meas tran rise_delay4 trig v(a) val=0.9 fall=1 targ v(y4) val=0.9 rise=1
meas tran rise_delay5 trig v(a) val=0.9 fall=1 targ v(y5) val=0.9 rise=1
meas tran rise_delay6 trig v(a) val=0.9 fall=1 targ v(y6) val=0.9 rise=1
quit
.endc
.end

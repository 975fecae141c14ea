* second simulation: inv_1 into four copies of itself, driven at the FO4 slew
.lib "$models" tt
.include "$netlist"
.temp 25
.options reltol=1e-4
vvpwr vpwr 0 1.8
vvgnd vgnd 0 0
va a 0 PWL(0 0 0.1n 0 {0.1n+$ramp} 1.8 1.5n 1.8 {1.5n+$ramp} 0)
xdut a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__inv_1
xcopy1 y vgnd vgnd vpwr vpwr out1 sky130_fd_sc_hd__inv_1
xcopy2 y vgnd vgnd vpwr vpwr out2 sky130_fd_sc_hd__inv_1
xcopy3 y vgnd vgnd vpwr vpwr out3 sky130_fd_sc_hd__inv_1
xcopy4 y vgnd vgnd vpwr vpwr out4 sky130_fd_sc_hd__inv_1
cout1 out1 0 $load
cout2 out2 0 $load
cout3 out3 0 $load
cout4 out4 0 $load
.control
set num_threads=1
tran 0.5p 3n 0 0.5p
meas tran fall_high when v(y)=1.44 fall=1
meas tran fall_low when v(y)=0.36 fall=1
meas tran rise_low when v(y)=0.36 rise=1
meas tran rise_high when v(y)=1.44 rise=1
quit
.endc
.end

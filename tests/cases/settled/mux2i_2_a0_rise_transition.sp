* settled case: mux2i_2 A0 falling from DC with A1=0 and S=0, rise_transition of Y at 45.6 ps and 0.96 fF
.lib "$models" tt
.include "$netlist"
.temp 25
.options reltol=1e-4
vvpwr vpwr 0 1.8
vvgnd vgnd 0 0
va0 a0 0 PWL(0 1.8 0.1n 1.8 {0.1n+76p} 0)
va1 a1 0 0
vs s 0 0
xdut a0 a1 s vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__mux2i_2
cy y 0 0.96f
.control
set num_threads=1
tran 0.25p 1.5n 0 0.25p
meas tran low when v(y)=0.36 rise=1
meas tran high when v(y)=1.44 rise=1
let figure = high - low
print figure
quit
.endc
.end

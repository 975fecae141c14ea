* ebufn_4 off-state Z capacitance: Z driven by a ramp with TE_B high (review case S2)
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "build/extracted/sky130_fd_sc_hd__ebufn_4.spice"
.temp 25
vvpwr vpwr 0 1.8
vvgnd vgnd 0 0
vte te_b 0 1.8
va a 0 0
vz z 0 PWL(0 0 0.1n 0 0.23n 1.8 2n 1.8 2.13n 0)
xdut a te_b vgnd vgnd vpwr vpwr z sky130_fd_sc_hd__ebufn_4
.control
set num_threads=1
tran 0.5p 4n 0 0.5p
meas tran qrise integ i(vz) from=0.1n to=1.9n
meas tran qfall integ i(vz) from=2n to=3.9n
quit
.endc
.end

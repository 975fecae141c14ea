* three-state disable, second simulation (tests/flow/test_disable_delay.py): ebufn_4 turned off by a rising TE_B
* while it drives Z high (xhigh, A=1) and low (xlow, A=0); each Z is pulled to the opposite rail through 10 kOhm and
* loaded by its own capacitor; the delay runs from TE_B's 50% crossing to a move of 10% of the supply from the level
* that Z stood at before the edge
.lib "$models" tt
.include "$netlist"
.temp 25
.options reltol=1e-4
vvpwr vpwr 0 1.8
vvgnd vgnd 0 0
vhigh a_high 0 1.8
vlow a_low 0 0
vte te_b 0 PWL(0 0 0.1n 0 {0.1n+$ramp} 1.8)
xhigh a_high te_b vgnd vgnd vpwr vpwr z_high sky130_fd_sc_hd__ebufn_4
xlow a_low te_b vgnd vgnd vpwr vpwr z_low sky130_fd_sc_hd__ebufn_4
chigh z_high 0 $load_high
clow z_low 0 $load_low
rhigh z_high 0 10k
rlow z_low vpwr 10k
.control
set num_threads=1
tran $step $stop 0 $step
meas tran high_start find v(z_high) at=0.09n
meas tran low_start find v(z_low) at=0.09n
let high_level = high_start - 0.18
let low_level = low_start + 0.18
meas tran high_delay trig v(te_b) val=0.9 rise=1 targ v(z_high) val=$$&high_level fall=1
meas tran low_delay trig v(te_b) val=0.9 rise=1 targ v(z_low) val=$$&low_level rise=1
quit
.endc
.end

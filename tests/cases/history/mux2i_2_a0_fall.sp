* history study, second simulation: mux2i_2 A0 falling with A1=0 and S=0, once from DC (xdc) and once
* $gap after the end of a rising A0 edge (xmoved), each into its own capacitor
.lib "$models" tt
.include "$netlist"
.temp 25
.options reltol=1e-4
vvpwr vpwr 0 1.8
vvgnd vgnd 0 0
va1 a1 0 0
vs s 0 0
vdc a0dc 0 PWL(0 1.8 0.1n 1.8 {0.1n+$ramp} 0)
vmoved a0moved 0 PWL(0 0 0.1n 0 {0.1n+$ramp} 1.8 {0.1n+$ramp+$gap} 1.8 {0.1n+2*$ramp+$gap} 0)
xdc a0dc a1 s vgnd vgnd vpwr vpwr ydc sky130_fd_sc_hd__mux2i_2
xmoved a0moved a1 s vgnd vgnd vpwr vpwr ymoved sky130_fd_sc_hd__mux2i_2
cdc ydc 0 $load
cmoved ymoved 0 $load
.control
set num_threads=1
tran $step $stop 0 $step
meas tran dc_delay trig v(a0dc) val=0.9 fall=1 targ v(ydc) val=0.9 rise=1
meas tran dc_low when v(ydc)=0.36 rise=1
meas tran dc_high when v(ydc)=1.44 rise=1
meas tran moved_delay trig v(a0moved) val=0.9 fall=1 targ v(ymoved) val=0.9 rise=1
meas tran moved_low when v(ymoved)=0.36 rise=1
meas tran moved_high when v(ymoved)=1.44 rise=1
quit
.endc
.end

* flip-flop history, second simulation: edfxtp_1's clock edge that loads D=0 with DE=1, so that Q falls, once from
* DC with Q high (xdc) and once after a clock pulse that loaded D=1 (xmoved): one clock source each, as a single PWL
* of all its edges, and .ic on each instance's storage nodes (effort.sequential.storage_nodes, both loops)
.lib "$models" tt
.include "$netlist"
.temp 25
.options reltol=1e-4
vvpwr vpwr 0 1.8
vvgnd vgnd 0 0
vde de 0 1.8
vddc ddc 0 0
vclkdc clkdc 0 PWL(0 0 {$start} 0 {$start+$ramp} 1.8)
* the pulse rises at 0.1 ns and stays high for $high, D falls $gap after it, and the measured edge starts at $start
vclkmoved clkmoved 0 PWL(0 0 0.1n 0 {0.1n+$ramp} 1.8 {0.1n+$ramp+$high} 1.8 {0.1n+2*$ramp+$high} 0 {$start} 0 {$start+$ramp} 1.8)
vdmoved dmoved 0 PWL(0 1.8 {0.1n+2*$ramp+$high+$gap} 1.8 {0.1n+3*$ramp+$high+$gap} 0)
xdc clkdc ddc de vgnd vgnd vpwr vpwr qdc sky130_fd_sc_hd__edfxtp_1
xmoved clkmoved dmoved de vgnd vgnd vpwr vpwr qmoved sky130_fd_sc_hd__edfxtp_1
cdc qdc 0 $load
cmoved qmoved 0 $load
$initial
.control
set num_threads=1
tran $step $stop 0 $step
meas tran dc_delay trig v(clkdc) val=0.9 rise=1 targ v(qdc) val=0.9 fall=1
meas tran moved_delay trig v(clkmoved) val=0.9 rise=2 targ v(qmoved) val=0.9 fall=1
meas tran moved_rise when v(qmoved)=0.9 rise=1
quit
.endc
.end

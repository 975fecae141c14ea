* settled case: a2bb2oi_1 B2 falling from DC with A1_N=1, A2_N=1 and B1=1, cell_rise of Y at 200 ps and 0.50 fF
.lib "$models" tt
.include "$netlist"
.temp 25
.options reltol=1e-4
vvpwr vpwr 0 1.8
vvgnd vgnd 0 0
va1_n a1_n 0 1.8
va2_n a2_n 0 1.8
vb1 b1 0 1.8
vb2 b2 0 PWL(0 1.8 0.1n 1.8 {0.1n+333.333p} 0)
xdut a1_n a2_n b1 b2 vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__a2bb2oi_1
cy y 0 0.5f
.control
set num_threads=1
tran 0.25p 2n 0 0.25p
meas tran figure trig v(b2) val=0.9 fall=1 targ v(y) val=0.9 rise=1
quit
.endc
.end

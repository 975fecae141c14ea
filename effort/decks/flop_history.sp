* effort flip-flop history bench: $cell ($kind netlist, corner $corner)
* The clock pin is driven by the sum of two sources: clk_pulse, an earlier clock pulse that loads the level opposite
* to the measured edge's, and clk, the measured edge. .ic sets the storage nodes at the operating point, before the
* earlier pulse.
.lib "$models" $process
.include "$netlist"
.temp $temp
.options $options

* SUPPLIES
vvpwr vpwr 0 $vdd
vvgnd vgnd 0 0

* PARAMETERS
$params

* STIMULUS
$sources
eclk_dut clk_dut clk_pulse clk 0 1

* LOADS
$loads

* STATE AT THE OPERATING POINT
$initial

xdut $connections $cell
.end

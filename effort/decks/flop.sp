* effort flip-flop bench: $cell ($kind netlist, corner $corner)
* .ic sets the two storage nodes behind the output at the operating point, so the output starts at a chosen level
* and the latch that holds it agrees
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

* LOADS
$loads

* STATE AT THE OPERATING POINT
$initial

xdut $connections $cell
.end

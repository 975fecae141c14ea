* effort off-state capacitance bench: $cell ($kind netlist, corner $corner)
* The driver is off and the three-state output is driven like an input, so the charge of its source over the
* swing is the capacitance of the output pin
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

xdut $connections $cell
.end

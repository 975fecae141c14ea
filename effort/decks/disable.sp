* effort three-state disable bench: $cell ($kind netlist, corner $corner)
* The three-state output is pulled towards the opposite rail, so once the driver is off it moves by more than leakage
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

* PULL TO THE OPPOSITE RAIL
$pulls

xdut $connections $cell
.end

* effort general bench: $cell ($kind netlist, corner $corner)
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

* effort three-state enable bench: $cell ($kind netlist, corner $corner)
* The three-state output starts where .ic sets it: at the rail opposite to the one that the enabling edge drives it
* to, or at its driven level before a disabling edge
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

* OUTPUT LEVELS AT THE OPERATING POINT
$initial

xdut $connections $cell
.end

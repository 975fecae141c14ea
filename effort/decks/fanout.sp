* effort fanout bench: $cell drives $copies copies of its pin $pin ($kind netlist, corner $corner)
.lib "$models" $process
.include "$netlist"
.temp $temp
.options $options

* SUPPLIES
vvpwr vpwr 0 $vdd
vvgnd vgnd 0 0
vvcopy vpwr_copy 0 $vdd

* PARAMETERS
$params

* STIMULUS
$sources

* LOADS
$loads

* OUTPUT LEVELS AT THE OPERATING POINT
$initial

xdut $connections $cell

* COPIES
$copies_lines
.end

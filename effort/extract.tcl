# Extract one sky130_fd_sc_hd cell from its kit layout into an ngspice netlist.
#
# Run in batch from the scratch folder:
#   EFFORT_CELL=<cell> EFFORT_OUT=<scratch folder> [EFFORT_MAG_DIR=<kit mag folder>] \
#     magic -dnull -noconsole -rcfile <kit sky130A.magicrc> extract.tcl
#
# Writes $EFFORT_OUT/<cell>.spice (and the .ext files, all in $EFFORT_OUT).
# Nothing is written next to the kit's .mag files: "extract do local" puts
# every .ext in the working directory, which is set to $EFFORT_OUT, and the
# layout is never saved.
# Any failure prints a line starting with "EFFORT ERROR:" and exits non-zero.

proc effort_fail {message code} {
    puts stderr "EFFORT ERROR: $message"
    flush stderr
    exit $code
}

foreach name {EFFORT_CELL EFFORT_OUT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        effort_fail "environment variable $name is not set" 2
    }
}
set effort_cell $::env(EFFORT_CELL)
set effort_out [file normalize $::env(EFFORT_OUT)]

if {[info exists ::env(EFFORT_MAG_DIR)] && $::env(EFFORT_MAG_DIR) ne ""} {
    set effort_mag_dir [file normalize $::env(EFFORT_MAG_DIR)]
} else {
    set effort_mag_dir [file normalize $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag]
}
set effort_layout [file join $effort_mag_dir $effort_cell.mag]

if {![file isdirectory $effort_out]} {
    effort_fail "output folder $effort_out does not exist" 2
}
if {$effort_out eq $effort_mag_dir} {
    effort_fail "output folder $effort_out is the kit's mag folder" 2
}
# "load" of a missing file would silently create an empty cell
if {![file readable $effort_layout]} {
    effort_fail "layout of $effort_cell not found: $effort_layout" 2
}

if {[catch {
    cd $effort_out
    addpath $effort_mag_dir
    load [file rootname $effort_layout]
    # .ext files go to the working directory (the scratch folder), never next to the .mag
    extract do local
    extract all
    ext2spice format ngspice
    ext2spice subcircuit top on
    # keep every wiring and coupling capacitor
    ext2spice cthresh 0
    ext2spice -o [file join $effort_out $effort_cell.spice]
} err]} {
    effort_fail "extraction of $effort_cell failed: $err" 3
}

if {![file exists [file join $effort_out $effort_cell.spice]]} {
    effort_fail "ext2spice wrote no [file join $effort_out $effort_cell.spice]" 4
}
puts stdout "EFFORT DONE: [file join $effort_out $effort_cell.spice]"
quit -noprompt

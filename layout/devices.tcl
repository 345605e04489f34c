# Draws each distinct device of a cell once with the kit's generators.
# Reads build/gds/$DEVICES.txt (key, generator, parameter pairs; written by the
# cell's layout script) and writes build/gds/$DEVICES.gds, one cell per key.
# DEVICES defaults to devices, the core's list.
#   DEVICES=devices magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/devices.tcl

set name devices
if {[info exists env(DEVICES)]} {set name $env(DEVICES)}
cellname rename (UNNAMED) devices
edit
set f [open build/gds/$name.txt]
set n 0
foreach line [split [read $f] \n] {
    if {[llength $line] < 2} continue
    set key [lindex $line 0]
    box 0 0 0 0
    magic::gencell sky130::[lindex $line 1] i$n {*}[lrange $line 2 end]
    cellname rename [instance list celldef i$n] $key
    incr n
}
close $f
select top cell
gds write build/gds/$name.gds
quit -noprompt

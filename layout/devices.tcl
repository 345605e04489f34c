# Draws each distinct device of almond_drive once with the kit's generators.
# Reads build/gds/devices.txt (key, generator, parameter pairs; written by
# layout/almond_drive.py) and writes build/gds/devices.gds, one cell per key.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/devices.tcl

cellname rename (UNNAMED) devices
edit
set f [open build/gds/devices.txt]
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
gds write build/gds/devices.gds
quit -noprompt

* almond-drive budget operating point: the unity-gain follower at 0.6 V at rest, as the offset and noise benches hold it
* almond/oppoint.py puts the kit and the cells in front, fills in the @FIELDS@ and
* reads the printed figures. Each resistor size of the budgets sits alone at 1 V, so
* its current gives the kit's resistance at the corner.

.param vcm = 0.6

vdd vdd 0 {vdd}
iref vdd ibias 10u

vsrc src 0 {vcm}
rsrc src inp 1k

xdut vdd 0 ibias inp out out 0 almond_drive

cload out 0 5p
rload out 0 20k

@RESISTORS@

.control
op
print v(out) v(inp)
@PRINTS@
.endc
.end

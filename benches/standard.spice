* almond-drive standard network with the amplifier running and its 10 uA reference
* drawn from vdd. The deck defines the supply vdd and the source vsrc from node src
* to ground.

.include network.spice

iref vdd ibias 10u
xdut vdd 0 ibias inp inn out 0 almond_drive

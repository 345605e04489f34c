* almond-drive thd floor: the thd bench with an ideal linear amplifier

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd = 1.62

* Stands in for the amplifier under its own name, so that the thd deck and
* standard.spice run unchanged. Never include it next to the real cells.
.subckt almond_drive vdd vss ibias inp inn out pd
rbias ibias vss 10k
* 100 dB, one pole at 160 Hz, 16 MHz unity gain
gin vss x inp inn 1m
rx x vss 100meg
cx x vss 10p
eout out vss x vss 1
.ends almond_drive

.include thd.spice

* almond-drive PGA power-down: supply current and output-pin leakage of almond_pga
* with pd high, at gain 16, vbot at vss

.include network.spice
.include ../cells/almond_pga.spice

.param iref = 10u
.param rforce = 1e15

vdd vdd 0 pwl(0 0 1u {vdd})
vsrc src 0 {vin_dc}

* The reference has its own supply, so vdd's current is the core's alone.
vref vref 0 {vdd}
iref vref ibias {iref}

* pd high through the supply ramp, low from 11 us, high again from 20 us
vpd pd 0 pwl(0 0 1u {vdd} 11u {vdd} 11.005u 0 20u 0 20.005u {vdd})

* gain 16, the code whose current switch would close without pd
vm2 m2 0 pwl(0 0 1u {vdd})
vm1 m1 0 0
vm0 m0 0 pwl(0 0 1u {vdd})
xdut vdd 0 ibias inp inn pin pd m2 m1 m0 0 almond_pga
vpin out pin 0

* out forced to 0.2 V, then to vdd - 0.2 V, in the last run only
rforce out force {rforce}
vforce force 0 pwl(0 0.2 6u 0.2 6.1u {vdd - 0.2})

* Trapezoidal integration leaves a ringing of about 20 uA in the supply's
* current once every node is clamped, so the deck integrates by Gear.
.option method=gear

.control
save vdd#branch vpin#branch

* supply current 10 us after the ramp, and 1 us and 10 us after pd rises
* The reference is on, then off. Each figure is read at an instant, since pd
* leaves no switching behind.
tran 10n 30u 0 20n
meas tran idd_ramp_on find vdd#branch at=11u
meas tran idd_1us_on find vdd#branch at=21u
meas tran idd_10us_on find vdd#branch at=30u
set ramp_on = $&idd_ramp_on
set on_1us = $&idd_1us_on
set on_10us = $&idd_10us_on

alterparam iref = 0
reset
tran 10n 30u 0 20n
meas tran idd_ramp_off find vdd#branch at=11u
meas tran idd_1us_off find vdd#branch at=21u
meas tran idd_10us_off find vdd#branch at=30u
set ramp_off = $&idd_ramp_off
set off_1us = $&idd_1us_off
set off_10us = $&idd_10us_off

* current into out through vpin, out forced
alterparam iref = 10u
alterparam rforce = 1
reset
tran 10n 11u 0 20n
meas tran ipin_low find vpin#branch at=6u
meas tran ipin_high find vpin#branch at=11u

* The first two runs' figures are kept as variables, since each run opens a new plot.
let ramp_on_ua = -1e6*$ramp_on
let on_1us_ua = -1e6*$on_1us
let on_10us_ua = -1e6*$on_10us
let ramp_off_ua = -1e6*$ramp_off
let off_1us_ua = -1e6*$off_1us
let off_10us_ua = -1e6*$off_10us
print ramp_on_ua on_1us_ua on_10us_ua ramp_off_ua off_1us_ua off_10us_ua
* compose reads "a -b" as one difference, so it gets magnitudes only
let ramp_on_mag = abs(ramp_on_ua)
let on_1us_mag = abs(on_1us_ua)
let on_10us_mag = abs(on_10us_ua)
let ramp_off_mag = abs(ramp_off_ua)
let off_1us_mag = abs(off_1us_ua)
let off_10us_mag = abs(off_10us_ua)
compose currents values $&ramp_on_mag $&on_1us_mag $&on_10us_mag $&ramp_off_mag $&off_1us_mag $&off_10us_mag
let pd_current_ua = vecmax(currents)
let leak_low_ua = 1e6*ipin_low
let leak_high_ua = 1e6*ipin_high
print leak_low_ua leak_high_ua
let leak_low_mag = abs(leak_low_ua)
let leak_high_mag = abs(leak_high_ua)
compose leaks values $&leak_low_mag $&leak_high_mag
let pd_leak_ua = vecmax(leaks)
print pd_current_ua pd_leak_ua
.endc
.end

* almond-drive wake-up: out settling after pd falls, and after the reference arrives with pd low

.include network.spice

* refon = 1: reference on, pd falls at 2 us. refon = 0: pd low, no reference until 2 us.
.param refon = 1

vdd vdd 0 {vdd}
vsrc src 0 {vin_dc}

* The reference has its own supply, so vdd's current is the core's alone.
vref vref 0 {vdd}
iref vref ibias pwl(0 {10u*refon} 2u {10u*refon} 2.005u 10u)
vpd pd 0 pwl(0 {vdd*refon} 2u {vdd*refon} 2.005u 0)

xdut vdd 0 ibias inp inn out pd almond_drive

.control
save out pd xdut.gn xdut.gp vdd#branch

* from the edge at 2 us to out within 0.5 mV of its final value for good. The
* figure is printed only if out has moved less than 0.1 mV in the last 2 us.
tran 10n 14u 0 10n
* the wake-up record of every corner, for the datasheet
set wr_singlescale
set wr_vecnames
wrdata wake.data v(out) v(pd) v(xdut.gn) v(xdut.gp)
meas tran final find v(out) at=14u
meas tran before find v(out) at=12u
let outside = abs(v(out) - final) - 0.5m
meas tran wake trig at=2u targ outside val=0 cross=last
if abs(final - before) < 0.1m
  let wake_up_us = 1e6*wake
  print wake_up_us
else
  echo "wake: out still moves at the end of the run"
end

alterparam refon = 0
reset
tran 10n 14u 0 10n
meas tran idd_noref avg vdd#branch from=1u to=2u
meas tran final_noref find v(out) at=14u
meas tran before_noref find v(out) at=12u
let outside = abs(v(out) - final_noref) - 0.5m
meas tran wake_noref trig at=2u targ outside val=0 cross=last
let noref_current_ua = -1e6*idd_noref
print noref_current_ua
if abs(final_noref - before_noref) < 0.1m
  let noref_wake_us = 1e6*wake_noref
  print noref_wake_us
else
  echo "noref: out still moves at the end of the run"
end
.endc
.end

* almond-drive PGA mode change: from standalone, and from gain 2, to gain 16 at 2 us,
* time to out within 0.5 mV of its final value for good

.include ../cells/almond_pga.spice

* from = 0: standalone, the inn pin taken to out through 20 kOhm outside, so out
* rests at inp. from = 2: gain 2. vbot is gain 16's, which puts out at mid-supply.
.param from = 0
.param vb16 = {(0.5*16 - vdd/2)/15}

vdd vdd 0 {vdd}
iref vdd ibias 10u
vsrc src 0 0.5
rsrc src inp 1k
vvbot vbot 0 {vb16}
vm2 m2 0 pwl(0 0 2u 0 2.005u {vdd})
vm1 m1 0 pwl(0 {from == 2 ? vdd : 0} 2u {from == 2 ? vdd : 0} 2.005u 0)
vm0 m0 0 pwl(0 0 2u 0 2.005u {vdd})
rext out inn 20k
xdut vdd 0 ibias inp inn out 0 m2 m1 m0 vbot almond_pga
cload out 0 5p
rload out 0 20k

.control
save out
tran 5n 10u 0 5n
meas tran start find v(out) at=2u
meas tran final find v(out) at=10u
meas tran before find v(out) at=9u
let outside = abs(v(out) - final) - 0.5m
meas tran change trig at=2u targ outside val=0 cross=last
if abs(final - before) < 0.1m
  let standalone_us = 1e6*change
  print start final standalone_us
  set t_standalone = $&standalone_us
else
  echo "standalone: out still moves at the end of the run"
end

alterparam from = 2
reset
tran 5n 10u 0 5n
meas tran start2 find v(out) at=2u
meas tran final2 find v(out) at=10u
meas tran before2 find v(out) at=9u
let outside = abs(v(out) - final2) - 0.5m
meas tran change2 trig at=2u targ outside val=0 cross=last
if abs(final2 - before2) < 0.1m
  let gain2_us = 1e6*change2
  print start2 final2 gain2_us
else
  echo "gain 2: out still moves at the end of the run"
end
* The first run's figure is kept as a variable, since each run opens a new plot.
let pga_mode_us = max($t_standalone, gain2_us)
print pga_mode_us
.endc
.end

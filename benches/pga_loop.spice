* almond-drive PGA loop: phase margin in follower mode and at each gain, the loop
* broken at ninn by Tian's two-injection method, and the bandwidth at gain 16

* g is the mode: 1 for the follower, 2 to 16 for the gains. The code and vbot
* follow it, vbot putting out at mid-supply with inp at 0.5 V.
.param g = 1
.param vb = {g > 1 ? (0.5*g - vdd/2)/(g - 1) : 0}

vdd vdd 0 {vdd}
iref vdd ibias 10u

* almond_pga's two instances, with the probe between the gain block's ninn and
* the core's inverting input
xcore vdd 0 ibias inp ci out 0 almond_drive
xgain vdd 0 0 m2 m1 m0 out vbot inn ninn almond_gain
vinn inn 0 0.6

vsrc src 0 dc 0.5 ac 0
rsrc src inp 1k
vvbot vbot 0 {vb}
vm2 m2 0 {g >= 8 ? vdd : 0}
vm1 m1 0 {g == 2 || g == 4 ? vdd : 0}
vm0 m0 0 {g == 1 || g == 4 || g == 16 ? vdd : 0}

cload out 0 5p
rload out 0 20k

vprobe ci ninn dc 0 ac 1
iprobe 0 ci dc 0 ac 0

.control
save ci vprobe#branch out src
foreach mode 1 2 4 8 16
  alterparam g = $mode
  reset
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 40 1 1g
  set first = $curplot
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 1 1g
  let v1 = {$first}.v(ci)
  let i1 = {$first}.vprobe#branch
  let v2 = v(ci)
  let i2 = vprobe#branch
* loop gain after Tian, Visvanathan, Hantgan and Kundert, "Striving for small-signal stability"
  let loop = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
  let loop_db = db(loop)
  let margin = 180 + 180/pi*cph(loop)
  meas ac pm_now find margin when loop_db=0
  set pm{$mode} = $&pm_now
end
echo pm_follower_deg = $pm1
echo pm_gain2_deg = $pm2
echo pm_gain4_deg = $pm4
echo pm_gain8_deg = $pm8
echo pm_gain16_deg = $pm16

* closed-loop bandwidth at gain 16, the mode the loop above ended in
alter @iprobe[acmag] = 0
alter @vprobe[acmag] = 0
alter @vsrc[acmag] = 1
ac dec 40 1k 100meg
compose margins values $pm1 $pm2 $pm4 $pm8 $pm16
let pga_pm_deg = vecmin(margins)
print pga_pm_deg
let cl_db = db(v(out)/v(src))
let edge = cl_db[0] - 3
meas ac bw find frequency when cl_db=edge
let pga_bw_mhz = bw/1e6
print pga_bw_mhz
.endc
.end

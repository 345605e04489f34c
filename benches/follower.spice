* almond-drive follower: phase margin of the unity-gain follower at 0.6 V by Tian's two-injection method

.param vcm = 0.6

vdd vdd 0 {vdd}
iref vdd ibias 10u

vsrc src 0 {vcm}
rsrc src inp 1k

xdut vdd 0 ibias inp inn out 0 almond_drive

cload out 0 5p
rload out 0 20k

* loop break at inn
* The probe source and the injected current share the node inn, where v(inn) is read.
vprobe inn out dc 0 ac 1
iprobe 0 inn dc 0 ac 0

.control
save inn vprobe#branch

* voltage injection, then current injection
ac dec 40 1 1g
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1 1g

* loop gain after Tian, Visvanathan, Hantgan and Kundert, "Striving for small-signal stability"
let v1 = ac1.v(inn)
let i1 = ac1.vprobe#branch
let v2 = ac2.v(inn)
let i2 = ac2.vprobe#branch
let loop = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))

let loop_db = db(loop)
let margin = 180 + 180/pi*cph(loop)
let freq_mhz = real(frequency)/1e6
meas ac loop_gain_db find loop_db at=1
meas ac loop_ugb_mhz find freq_mhz when loop_db=0
meas ac pm_deg find margin when loop_db=0
.endc
.end

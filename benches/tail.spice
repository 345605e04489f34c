* almond-drive tail: tail current of the input pair as inn sweeps the input range, open loop

.param vcm = 0.6

vdd vdd 0 {vdd}
iref vdd ibias 10u
vinp inp 0 {vcm}
vinn inn 0 {vcm}

xdut vdd 0 ibias inp inn out 0 almond_drive

cload out 0 5p
rload out 0 20k

.control
save @m.xdut.xfold.xmtail.msky130_fd_pr__pfet_01v8[id]
dc vinn 0.35 0.85 0.005
let itail = abs(@m.xdut.xfold.xmtail.msky130_fd_pr__pfet_01v8[id])
let error = 100*abs(itail - 60u)/60u
let itail_ua = 1e6*itail
meas dc tail_error_pct max error
meas dc tail_min_ua min itail_ua
.endc
.end

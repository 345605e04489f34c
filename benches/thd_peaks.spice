* almond-drive thd_peaks: the output devices at both peaks of the thd bench's sine.
* It probes devices by name, so it runs on the schematic alone.

.include standard.spice

* 0.6 V at the output is 0.63 V at the source, inverted
.param vpeak = {0.6*21/20}

vdd vdd 0 {vdd}
vsrc src 0 sin({vin_dc} {vpeak} 10k)

.control
save out
save @m.xdut.xoutput.xmpo.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xoutput.xmpo.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xoutput.xmpo.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xdut.xoutput.xmpo.msky130_fd_pr__pfet_01v8_lvt[gds]
save @m.xdut.xoutput.xmno.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xoutput.xmno.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xoutput.xmno.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xdut.xoutput.xmno.msky130_fd_pr__nfet_01v8_lvt[gds]
tran 1u 600u 0 1u

* output devices at the two peaks of the last period, top at 575 us and bottom at 525 us
let sat_p = abs(@m.xdut.xoutput.xmpo.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xoutput.xmpo.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_n = @m.xdut.xoutput.xmno.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xoutput.xmno.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let gm2 = @m.xdut.xoutput.xmpo.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xoutput.xmno.msky130_fd_pr__nfet_01v8_lvt[gm]
let gds2 = @m.xdut.xoutput.xmpo.msky130_fd_pr__pfet_01v8_lvt[gds] + @m.xdut.xoutput.xmno.msky130_fd_pr__nfet_01v8_lvt[gds]
* out sees the 20 kOhm load and the 20 kOhm feedback resistor
let a2 = gm2/(gds2 + 1/10k)
let sat_p_mv = 1e3*sat_p
let sat_n_mv = 1e3*sat_n
meas tran top_sat_p_mv find sat_p_mv at=575u
meas tran top_sat_n_mv find sat_n_mv at=575u
meas tran top_a2 find a2 at=575u
meas tran bottom_sat_p_mv find sat_p_mv at=525u
meas tran bottom_sat_n_mv find sat_n_mv at=525u
meas tran bottom_a2 find a2 at=525u
* the device near its rail at each peak, and the lower second-stage gain
let peak_sat_mv = top_sat_p_mv
if bottom_sat_n_mv < peak_sat_mv
  let peak_sat_mv = bottom_sat_n_mv
end
let peak_a2 = top_a2
if bottom_a2 < peak_a2
  let peak_a2 = bottom_a2
end
print peak_sat_mv peak_a2
.endc
.end

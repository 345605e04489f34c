* almond-drive thd: 10 kHz sine, 1.2 Vpp at the output around mid-supply

.include standard.spice

* 0.6 V at the output is 0.63 V at the source, inverted
.param vpeak = {0.6*21/20}

vdd vdd 0 {vdd}
vsrc src 0 sin({vin_dc} {vpeak} 10k)

.control
save out
* 100 points a period. thd_floor.spice reads -175 dBc on an ideal amplifier with this step.
tran 1u 600u 0 1u
set wr_singlescale
set wr_vecnames
wrdata thd.data v(out)
.endc
.end

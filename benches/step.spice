* almond-drive step: 0.5 V output step up and down around mid-supply, slew and 0.1% settling

.include standard.spice

* 0.5 V at the output is 0.525 V at the source, inverted. The edges start at 0.2 us and 2.2 us.
.param vstep = {0.5*21/20}

vdd vdd 0 {vdd}
vsrc src 0 pulse({vin_dc + vstep/2} {vin_dc - vstep/2} 0.2u 5n 5n 1.995u 4u)

.control
save src out xdut.ncasc xdut.pcasc
* 0.5 ns resolves the 0.5 mV band. A step of 0.1 ns moves settle_ns by 0.1%.
tran 0.5n 4.2u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata step.data v(src) v(out)

* largest excursion of each cascode bias line from its level just before either edge
meas tran ncasc_up_v find v(xdut.ncasc) at=0.2u
meas tran ncasc_down_v find v(xdut.ncasc) at=2.2u
let ncasc_up_dev = abs(v(xdut.ncasc) - ncasc_up_v)
let ncasc_down_dev = abs(v(xdut.ncasc) - ncasc_down_v)
meas tran ncasc_up_kick max ncasc_up_dev from=0.2u to=2.2u
meas tran ncasc_down_kick max ncasc_down_dev from=2.2u to=4.2u
let ncasc_kick_mv = 1e3*max(ncasc_up_kick, ncasc_down_kick)
print ncasc_kick_mv

meas tran pcasc_up_v find v(xdut.pcasc) at=0.2u
meas tran pcasc_down_v find v(xdut.pcasc) at=2.2u
let pcasc_up_dev = abs(v(xdut.pcasc) - pcasc_up_v)
let pcasc_down_dev = abs(v(xdut.pcasc) - pcasc_down_v)
meas tran pcasc_up_kick max pcasc_up_dev from=0.2u to=2.2u
meas tran pcasc_down_kick max pcasc_down_dev from=2.2u to=4.2u
let pcasc_kick_mv = 1e3*max(pcasc_up_kick, pcasc_down_kick)
print pcasc_kick_mv
.endc
.end

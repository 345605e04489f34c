* almond-drive PGA input range: Vds - Vdsat of the input pair and the tail over inp,
* in follower mode, where the pair's common mode is inp itself

.include ../cells/almond_pga.spice

vdd vdd 0 {vdd}
iref vdd ibias 10u
vsrc src 0 0.5
rsrc src inp 1k
vvbot vbot 0 0
vm2 m2 0 0
vm1 m1 0 0
vm0 m0 0 {vdd}
vinn inn 0 0.6
xdut vdd 0 ibias inp inn out 0 m2 m1 m0 vbot almond_pga
cload out 0 5p
rload out 0 20k

.control
* the range that the datasheet states
let inp_lo = 0.1
let inp_hi = 0.62
* device figures are vectors over the sweep only when saved
save src inp out @m.xdut.xcore.xfold.xm1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xfold.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xcore.xfold.xm2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xfold.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xcore.xfold.xmtail.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xfold.xmtail.msky130_fd_pr__pfet_01v8[vdsat]
dc vsrc 0 0.8 5m
let m1 = abs(@m.xdut.xcore.xfold.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xfold.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m2 = abs(@m.xdut.xcore.xfold.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xfold.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mt = abs(@m.xdut.xcore.xfold.xmtail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xfold.xmtail.msky130_fd_pr__pfet_01v8[vdsat])
let mp = (m1 + m2 - abs(m1 - m2))/2
let margin = (mp + mt - abs(mp - mt))/2
let follow = abs(v(out) - v(inp))

* at the ends of the stated range, and the least inside it. The sweep's 5 mV
* steps put inp_lo and inp_hi at whole indices.
let ilo = inp_lo/5m
let ihi = inp_hi/5m
let pair_at_lo_mv = 1e3*mp[$&ilo]
let tail_at_hi_mv = 1e3*mt[$&ihi]
let inside = margin[$&ilo,$&ihi]
let range_margin_mv = 1e3*vecmin(inside)
let tracking = follow[$&ilo,$&ihi]
let follow_error_mv = 1e3*vecmax(tracking)
let ends = v(src)
let inp_lo_v = ends[$&ilo]
let inp_hi_v = ends[$&ihi]
print inp_lo_v inp_hi_v pair_at_lo_mv tail_at_hi_mv range_margin_mv follow_error_mv

* vbot's least value at each gain, so that inp stays at inp_lo or above while out
* swings down to 0.2 V: inp = vbot + (out - vbot)/G
let vbot_least_gain2_v = max(0, (inp_lo - 0.2/2)/(1 - 1/2))
let vbot_least_gain4_v = max(0, (inp_lo - 0.2/4)/(1 - 1/4))
let vbot_least_gain8_v = max(0, (inp_lo - 0.2/8)/(1 - 1/8))
let vbot_least_gain16_v = max(0, (inp_lo - 0.2/16)/(1 - 1/16))
print vbot_least_gain2_v vbot_least_gain4_v vbot_least_gain8_v vbot_least_gain16_v

* the lowest and highest inp of the sweep, 0 to 0.8 V, where both are saturated
let sat = margin ge 0
let inp_sat_low_v = vecmin(ends*sat + 10*(1 - sat))
let inp_sat_high_v = vecmax(ends*sat)
print inp_sat_low_v inp_sat_high_v
.endc
.end

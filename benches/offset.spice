* almond-drive offset: input offset of the unity-gain follower at 0.6 V, one mismatch sample a run

* asks for the kit's mismatch models
.param mc_mm_switch = 1

.param vcm = 0.6

* The supply ramps from 0 V, so the run starts from a trivial operating point
* and a wrongly converged .op cannot set the offset.
vdd vdd 0 pwl(0 0 1u {vdd})
iref vdd ibias 10u

vsrc src 0 {vcm}
rsrc src inp 1k

xdut vdd 0 ibias inp out out 0 almond_drive

cload out 0 5p
rload out 0 20k

.control
save inp out
tran 10n 6u 0 20n
let offset = 1000*(v(out) - v(inp))
meas tran offset_mv avg offset from=5.5u to=6u
.endc
.end

* almond-drive PGA gain spread: gain 16 from two DC points, one mismatch sample a run

* asks for the kit's mismatch models
.param mc_mm_switch = 1

.include ../cells/almond_pga.spice

.param vb16 = {(0.5*16 - vdd/2)/15}

* The supply ramps from 0 V, so the run starts from a trivial operating point.
vdd vdd 0 pwl(0 0 1u {vdd})
iref vdd ibias 10u
vsrc src 0 pwl(0 {0.5 - 0.0125} 5u {0.5 - 0.0125} 5.005u {0.5 + 0.0125})
rsrc src inp 1k
vvbot vbot 0 {vb16}
vm2 m2 0 pwl(0 0 1u {vdd})
vm1 m1 0 0
vm0 m0 0 pwl(0 0 1u {vdd})
vinn inn 0 0.6
xdut vdd 0 ibias inp inn out 0 m2 m1 m0 vbot almond_pga
cload out 0 5p
rload out 0 20k

.control
save out
tran 10n 9u 0 20n
meas tran low avg v(out) from=4.5u to=5u
meas tran high avg v(out) from=8.5u to=9u
let gain16_error_pct = 100*((high - low)/0.025/16 - 1)
print gain16_error_pct
.endc
.end

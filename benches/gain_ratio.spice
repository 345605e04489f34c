* almond_gain alone: the ladder's division ratio at gain 16, read at ninn

* vbot and out as in the pga bench at gain 16: out 0.2 V either side of mid-supply
.param vb = {(0.5*16 - vdd/2)/(16 - 1)}
.param lo = {vdd/2 - 0.2}
.param hi = {vdd/2 + 0.2}

vdd vdd 0 {vdd}
vpd pd 0 0

* code 101
vm2 m2 0 {vdd}
vm1 m1 0 0
vm0 m0 0 {vdd}

vout out 0 pwl(0 {lo} 2u {lo} 2.01u {hi})
vvbot vbot 0 {vb}
vinn inn 0 0.6

xdut vdd 0 pd m2 m1 m0 out vbot inn ninn almond_gain

.control
save out vbot ninn
tran 10n 4u
meas tran blo avg v(vbot) from=1.5u to=2u
meas tran olo avg v(out) from=1.5u to=2u
meas tran nlo avg v(ninn) from=1.5u to=2u
meas tran bhi avg v(vbot) from=3.5u to=4u
meas tran ohi avg v(out) from=3.5u to=4u
meas tran nhi avg v(ninn) from=3.5u to=4u
let lo_error_pct = 100*(16*(nlo - blo)/(olo - blo) - 1)
let hi_error_pct = 100*(16*(nhi - bhi)/(ohi - bhi) - 1)
print lo_error_pct hi_error_pct
let elo = abs(lo_error_pct)
let ehi = abs(hi_error_pct)
compose errs values $&elo $&ehi
let ratio_error_pct = vecmax(errs)
print ratio_error_pct
.endc
.end

* almond_gain alone: the ladder's division ratio at gain 16, read at ninn

* vbot and out as in the pga bench at gain 16: out 0.2 V either side of mid-supply
.param vb = {(0.5*16 - vdd/2)/(16 - 1)}
.param lo = {vdd/2 - 0.2}
.param hi = {vdd/2 + 0.2}

vdd vdd 0 {vdd}
vpd pd 0 0

* code 101, then 000 for XCF
vm2 m2 0 {vdd}
vm1 m1 0 0
vm0 m0 0 {vdd}

vout out 0 pwl(0 {lo} 2u {lo} 2.01u {hi})
vvbot vbot 0 {vb}
vinn inn 0 0.6

xdut vdd 0 pd m2 m1 m0 out vbot inn ninn almond_gain

.control
save out vbot ninn xdut.foot vvbot#branch vinn#branch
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

* the ladder's resistance from out to its foot, with the switch's drop left out
meas tran fhi avg v(xdut.foot) from=3.5u to=4u
meas tran ihi avg vvbot#branch from=3.5u to=4u
let r_ladder_ohm = (ohi - fhi)/abs(ihi)
let r_unit_ohm = r_ladder_ohm/16
print r_ladder_ohm r_unit_ohm

* XCF from the charge that out's step pushes into inn through the inn switch
alter vm2 dc = 0
alter vm0 dc = 0
tran 10n 4u
meas tran qstep integ vinn#branch from=1.9u to=2.6u
meas tran slo avg v(out) from=1.5u to=2u
meas tran shi avg v(out) from=3.5u to=4u
let xcf_pf = 1e12*abs(qstep)/(shi - slo)
print xcf_pf
.endc
.end

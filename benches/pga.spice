* almond-drive PGA: gain error at gains 2 to 16 from two DC points each, and power at gain 2

.include ../cells/almond_pga.spice

* vbot puts out at mid-supply with inp at 0.5 V. The last segment repeats gain 16
* with vbot at its least value, 0.1 V, and inp where out sits at mid-supply.
.param vb2 = {(0.5*2 - vdd/2)/(2 - 1)}
.param vb4 = {(0.5*4 - vdd/2)/(4 - 1)}
.param vb8 = {(0.5*8 - vdd/2)/(8 - 1)}
.param vb16 = {(0.5*16 - vdd/2)/(16 - 1)}
.param vbl = 0.1
.param inl = {vbl + (vdd/2 - vbl)/16}
.param hi = {vdd}

vdd vdd 0 pwl(0 0 1u {vdd})
iref vdd ibias 10u

vsrc src 0 pwl(0 0.5 6u 0.5 6.005u {0.5 - 0.1} 10u {0.5 - 0.1} 10.005u {0.5 + 0.1}
+ 14u {0.5 + 0.1} 14.005u {0.5 - 0.05} 18u {0.5 - 0.05} 18.005u {0.5 + 0.05}
+ 22u {0.5 + 0.05} 22.005u {0.5 - 0.025} 26u {0.5 - 0.025} 26.005u {0.5 + 0.025}
+ 30u {0.5 + 0.025} 30.005u {0.5 - 0.0125} 34u {0.5 - 0.0125} 34.005u {0.5 + 0.0125}
+ 38u {0.5 + 0.0125} 38.005u {inl - 0.0125} 42u {inl - 0.0125} 42.005u {inl + 0.0125})
rsrc src inp 1k

vvbot vbot 0 pwl(0 {vb2} 14u {vb2} 14.005u {vb4} 22u {vb4} 22.005u {vb8} 30u {vb8}
+ 30.005u {vb16} 38u {vb16} 38.005u {vbl})

* codes 010, 011, 100, 101, then 101
vm2 m2 0 pwl(0 0 22u 0 22.005u {hi})
vm1 m1 0 pwl(0 {hi} 22u {hi} 22.005u 0)
vm0 m0 0 pwl(0 0 14u 0 14.005u {hi} 22u {hi} 22.005u 0 30u 0 30.005u {hi})
vpd pd 0 0

xdut vdd 0 ibias inp inn out pd m2 m1 m0 vbot almond_pga
vinn inn 0 0.6

cload out 0 5p
rload out 0 20k

.control
save out vdd vdd#branch
tran 10n 46u 0 20n

meas tran idd avg vdd#branch from=5u to=6u
meas tran supply avg v(vdd) from=5u to=6u
let pga_power_mw = -1e3*supply*idd

meas tran o2l avg v(out) from=9.5u to=10u
meas tran o2h avg v(out) from=13.5u to=14u
meas tran o4l avg v(out) from=17.5u to=18u
meas tran o4h avg v(out) from=21.5u to=22u
meas tran o8l avg v(out) from=25.5u to=26u
meas tran o8h avg v(out) from=29.5u to=30u
meas tran o16l avg v(out) from=33.5u to=34u
meas tran o16h avg v(out) from=37.5u to=38u
meas tran olowl avg v(out) from=41.5u to=42u
meas tran olowh avg v(out) from=45.5u to=46u

* each gain's error in percent, signed
let gain2_error_pct = 100*((o2h - o2l)/0.2/2 - 1)
let gain4_error_pct = 100*((o4h - o4l)/0.1/4 - 1)
let gain8_error_pct = 100*((o8h - o8l)/0.05/8 - 1)
let gain16_error_pct = 100*((o16h - o16l)/0.025/16 - 1)
let gain16_vbot_least_error_pct = 100*((olowh - olowl)/0.025/16 - 1)
print gain2_error_pct gain4_error_pct gain8_error_pct gain16_error_pct gain16_vbot_least_error_pct
* compose reads "a -b" as one difference, so it gets magnitudes only
let e2 = abs(gain2_error_pct)
let e4 = abs(gain4_error_pct)
let e8 = abs(gain8_error_pct)
let e16 = abs(gain16_error_pct)
let el = abs(gain16_vbot_least_error_pct)
compose errs values $&e2 $&e4 $&e8 $&e16 $&el
let pga_gain_error_pct = vecmax(errs)
print pga_gain_error_pct pga_power_mw
.endc
.end

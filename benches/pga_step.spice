* almond-drive PGA step: a 0.5 V output step up and down around mid-supply at gain 16,
* 0.1% settling

.include ../cells/almond_pga.spice

* vbot puts out at mid-supply with inp at 0.5 V; 0.5 V at out is 31.25 mV at inp.
.param vb16 = {(0.5*16 - vdd/2)/15}
.param vstep = {0.5/16}

vdd vdd 0 {vdd}
iref vdd ibias 10u
vsrc src 0 pulse({0.5 - vstep/2} {0.5 + vstep/2} 0.2u 5n 5n 3.995u 8u)
rsrc src inp 1k
vvbot vbot 0 {vb16}
vm2 m2 0 {vdd}
vm1 m1 0 0
vm0 m0 0 {vdd}
vinn inn 0 0.6
xdut vdd 0 ibias inp inn out 0 m2 m1 m0 vbot almond_pga
cload out 0 5p
rload out 0 20k

.control
save src out
* 0.5 ns resolves the 0.5 mV band.
tran 0.5n 8.2u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata pga_step.data v(src) v(out)
.endc
.end

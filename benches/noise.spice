* almond-drive noise: input-referred noise density of the unity-gain follower at 100 kHz

.param vcm = 0.6

vdd vdd 0 {vdd}
iref vdd ibias 10u

vsrc src 0 dc {vcm} ac 1
rsrc src inp 1k

xdut vdd 0 ibias inp out out 0 almond_drive

cload out 0 5p
rload out 0 20k

* KLU breaks .noise, so the sparse solver is asked for by name.
.option sparse

.control
* The last 1 lists each device's noise, which the post names the two largest of.
noise v(out) vsrc lin 1 100k 100k 1
setplot noise1
* The figure includes the 4 nV/rtHz of the 1 kOhm source, as the conservative estimate.
let noise_nv = 1e9*inoise_spectrum
print noise_nv
set wr_singlescale
set wr_vecnames
wrdata noise.data all
.endc
.end

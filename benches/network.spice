* almond-drive standard network without the reference and the amplifier: gain of -1
* from 20 kOhm kit resistors, driven through 1 kOhm, loaded with 5 pF in parallel with
* 20 kOhm. The input DC level vin_dc centres the output at mid-supply, counting the
* 1 kOhm in the input leg.

.param vmid = {vdd/2}
.param vcm = 0.6
.param vin_dc = {vcm - (vmid - vcm)*21/20}

vinp inp 0 {vcm}

rsrc src a 1k
* 20 kOhm at typical: 221 Ohm of head and 85.5 um of body at 325 Ohm/sq
xrin a inn 0 sky130_fd_pr__res_high_po w=1.41 l=85.5
xrf inn out 0 sky130_fd_pr__res_high_po w=1.41 l=85.5

cload out 0 5p
rload out 0 20k

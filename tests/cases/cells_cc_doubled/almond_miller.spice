* almond_miller: split Miller compensation with nulling resistors

.subckt almond_miller gp gn out vss

* 3.6 pF each, units of twice the area (test case), bottom plate on out
XCP1 cp out sky130_fd_pr__cap_mim_m3_1 w=21.32 l=21.32
XCP2 cp out sky130_fd_pr__cap_mim_m3_1 w=21.32 l=21.32
XCP3 cp out sky130_fd_pr__cap_mim_m3_1 w=21.32 l=21.32
XCP4 cp out sky130_fd_pr__cap_mim_m3_1 w=21.32 l=21.32
XCN1 cn out sky130_fd_pr__cap_mim_m3_1 w=21.32 l=21.32
XCN2 cn out sky130_fd_pr__cap_mim_m3_1 w=21.32 l=21.32
XCN3 cn out sky130_fd_pr__cap_mim_m3_1 w=21.32 l=21.32
XCN4 cn out sky130_fd_pr__cap_mim_m3_1 w=21.32 l=21.32

* 1.6 kOhm, about three times 1/gm of each output device, so the zero adds phase
* near the GBW. It keeps 55 degrees with res and cap low at ss, 1.62 V, -40 C.
* At 1.41 um the head is still 220 Ohm of it.
XRP gp cp vss sky130_fd_pr__res_high_po w=1.41 l=5.5
XRN gn cn vss sky130_fd_pr__res_high_po w=1.41 l=5.5

.ends almond_miller

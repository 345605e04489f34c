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

* 2.6 kOhm, about five times 1/gm of each output device, so the zero sits below
* the GBW and gives back the phase that the degenerated mirror and the larger pair
* take. With res and cap low at ss, 1.62 V, -40 C the follower keeps 60 degrees at
* this length against 53 at 5.5 um. Longer, the doublet slows the settling at ss_hot.
XRP gp cp vss sky130_fd_pr__res_high_po w=1.41 l=10
XRN gn cn vss sky130_fd_pr__res_high_po w=1.41 l=10

.ends almond_miller

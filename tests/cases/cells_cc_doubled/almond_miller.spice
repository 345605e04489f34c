* almond_miller: split Miller compensation with nulling resistors

.subckt almond_miller gp gn out vss

* 3.6 pF each, twice the cell (test case), bottom plate on out
XCP cp out sky130_fd_pr__cap_mim_m3_1 w=42.49 l=42.49
XCN cn out sky130_fd_pr__cap_mim_m3_1 w=42.49 l=42.49

* 1 kOhm, twice 1/gm of each output device, so the zero adds phase near the GBW.
* At 1.41 um the head is still 220 Ohm of it.
XRP gp cp vss sky130_fd_pr__res_high_po w=1.41 l=3.1
XRN gn cn vss sky130_fd_pr__res_high_po w=1.41 l=3.1

.ends almond_miller
